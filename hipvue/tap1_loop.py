"""Tap 1 loop timing from the waveforms of the tap1_loop bench."""

import os
import sys
from pathlib import Path

import numpy as np

from hipvue import measure, spice

COLUMNS = ("ck0", "ck180", "d0", "d1", "s0", "s1", "flip_phase0")
SETTLE_PERIODS = 2
GUARD = 20e-12
SETTLED_FRACTION = 0.9
LEAST_STEP = 5e-3
LEAST_EDGES = 2
STEADY_SHARE = 0.02

# launching phase: its clock, its decision, the summer it steers, the capturing clock and decision
PATHS = {
    "phase0": ("ck0", "d0", "s1", "ck180", "d1"),
    "phase1": ("ck180", "d1", "s0", "ck0", "d0"),
}


def load(path):
    """Columns of the bench's wrdata file, each checked for the same length and finite values."""
    data = spice.read_wrdata(path)
    missing = [name for name in ("time",) + COLUMNS if name not in data]
    if missing:
        raise ValueError(f"{path}: no column {', '.join(missing)}")
    return data


def halves(t, flip_phase0, half_supply):
    """(start, stop) of the time in which each phase's offset is flipped."""
    flipped = flip_phase0 > half_supply
    if not flipped[0] or flipped[-1]:
        raise ValueError("the record must start with phase 0 flipped and end with phase 1 flipped")
    switch = measure.crossings(t, flip_phase0, half_supply, "fall")
    if switch.size != 1:
        raise ValueError(f"the flipped phase changed {switch.size} times, not once")
    return {"phase0": (t[0], switch[0]), "phase1": (switch[0], t[-1])}


def steady(edges):
    """(period, first edge after which the spacing stays within STEADY_SHARE of the period)."""
    if edges.size < 3:
        raise ValueError(f"a clock rose {edges.size} times, too few for a period")
    spacing = np.diff(edges)
    period = float(np.median(spacing))
    uneven = np.flatnonzero(np.abs(spacing - period) > STEADY_SHARE * period)
    return period, float(edges[uneven[-1] + 1] if uneven.size else edges[0])


def steps(data, path, start, stop, half_supply):
    """Every period of one half once the clock is steady and the loop has taken up its pattern.

    Each period runs from one edge of the launching clock to the next. The summer's level is
    read at the end of each hold, just before the next launching edge, and the step's 90%
    point is the last crossing of that level's 90% before the capturing edge (or the first one
    after it, which gives a negative margin). A period whose launching decision did not
    change, or whose capturing decision was not the inverse of it, breaks the pattern.
    """
    launch_clock, launch, summer, capture_clock, capture = PATHS[path]
    t = data["time"]
    edges = measure.crossings(t, data[launch_clock], half_supply, "rise")
    captures = measure.crossings(t, data[capture_clock], half_supply, "rise")
    period, settled = steady(edges)
    edges = edges[(edges >= max(start, settled) + SETTLE_PERIODS * period) & (edges < stop)]
    found = []
    for first, second in zip(edges[:-1], edges[1:]):
        later = captures[captures > first]
        if later.size < 2 or later[1] > t[-1] - GUARD:
            break
        capture_at, next_capture = later[0], later[1]
        if capture_at >= second:
            raise ValueError(f"{path}: no capturing edge between launching edges at {first:.4g} s")
        before, after = measure.sample(t, data[launch], [first - GUARD, second - GUARD]) > half_supply
        captured = measure.sample(t, data[capture], [next_capture - GUARD])[0] > half_supply
        level_before, level_after = measure.sample(t, data[summer], [first - GUARD, second - GUARD])
        step = {"path": path, "launch": first, "capture": capture_at,
                "edge": "rise" if after else "fall", "step_v": level_after - level_before,
                "kept": bool(before != after and captured != after)}
        if step["kept"] and abs(step["step_v"]) >= LEAST_STEP:
            step["settled"] = settled_at(t, data[summer], first, capture_at, second - GUARD,
                                         level_before + SETTLED_FRACTION * step["step_v"],
                                         "rise" if step["step_v"] > 0 else "fall")
        else:
            step["kept"] = False
        found.append(step)
    return found


def settled_at(t, summer, launch, capture, end, level, direction):
    """Last crossing of level before the capturing edge when the summer is past it there,
    else the first crossing after it."""
    window = (t >= launch) & (t <= end)
    times = measure.crossings(t[window], summer[window], level, direction)
    sign = 1 if direction == "rise" else -1
    past = sign * (measure.sample(t, summer, [capture])[0] - level) >= 0
    chosen = times[times <= capture] if past else times[times > capture]
    if not chosen.size:
        raise ValueError(f"the summer never crossed {level * 1e3:.1f} mV after the edge at {launch:.4g} s")
    return float(chosen[-1] if past else chosen[0])


def figures(data):
    """The bench's figures: margins, clock to 90%, the step and the periods kept."""
    half_supply = float(np.max(data["ck0"])) / 2
    if half_supply <= 0:
        raise ValueError("ck0 never rose")
    found = []
    for path, (start, stop) in halves(data["time"], data["flip_phase0"], half_supply).items():
        found += steps(data, path, start, stop, half_supply)
    kept = [step for step in found if step["kept"]]
    result = {"tap1_loop_periods": len(kept), "tap1_loop_broken": len(found) - len(kept)}
    for path in PATHS:
        for edge in ("rise", "fall"):
            count = sum(1 for step in kept if step["path"] == path and step["edge"] == edge)
            if count < LEAST_EDGES:
                raise ValueError(f"{path}: {count} kept periods with a {edge} of its decision, "
                                 f"fewer than {LEAST_EDGES}")
    for step in kept:
        step["margin"] = step["capture"] - step["settled"]
        step["clock_to_90"] = step["settled"] - step["launch"]
    worst = min(kept, key=lambda step: step["margin"])
    result["tap1_loop_margin_ps"] = worst["margin"] * 1e12
    result["tap1_loop_clock_to_90_ps"] = max(step["clock_to_90"] for step in kept) * 1e12
    for path in PATHS:
        for edge in ("rise", "fall"):
            chosen = [step["margin"] for step in kept if step["path"] == path and step["edge"] == edge]
            result[f"tap1_loop_margin_{path}_{edge}_ps"] = min(chosen) * 1e12
    result["tap1_loop_worst_phase"] = 0 if worst["path"] == "phase0" else 1
    result["tap1_loop_worst_rise"] = 1 if worst["edge"] == "rise" else 0
    result["tap1_step_mv"] = float(np.mean([abs(step["step_v"]) for step in kept])) * 1e3
    return result


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv:
        path = Path(argv[0])
    elif "SIGNOFF_DIR" in os.environ:
        path = Path(os.environ["SIGNOFF_DIR"]) / "tap1_loop.txt"
    else:
        print("usage: python3 -m hipvue.tap1_loop [tap1_loop.txt], or SIGNOFF_DIR set", file=sys.stderr)
        return 2
    result = figures(load(path))
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    if result["tap1_loop_broken"]:
        print(f"the loop broke its pattern in {result['tap1_loop_broken']} periods", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
