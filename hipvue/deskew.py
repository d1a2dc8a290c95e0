"""Deskew line: delay, skew and duty at held codes, and edges lost while the code steps."""

import os
import sys
from pathlib import Path

import numpy as np

from hipvue import deck, measure, spice

ROOT = Path(__file__).resolve().parents[1]
PERIOD = 1.5625e-9
BITS = 7
STEPS = 1 << BITS
RUNT_SHARE = 0.4

# An edge belongs to a code when the code stood still from before the edge entered the line
# until ck180 has followed it: 5.1 ns through the line at ss_hot and code 127, after the code
# filters have settled. A bit turns off through its filter resistor alone (time constant up to
# about 1 ns), so every code is held for 9 periods.
TRIP = 10.5e-9
HOLD_PERIODS = 9
AGREE = 5e-12

# the bench's table: every bit alone and the step into every bit
TABLE_CODES = (0, 1, 2, 3, 4, 7, 8, 15, 16, 31, 32, 63, 64, 127)
# The model's table: every sixteenth code, read off the line and joined by straight lines. The
# bits do not add exactly (code 127 reads up to 77 ps more than the bits alone), so the weights of
# single bits would misplace codes by tens of ps, while within sixteen codes the line is even to a
# few ps.
MODEL_CODES = (0, 16, 32, 48, 64, 80, 96, 112, 127)
START = 8e-9
CLOCK_EDGE = 50e-12
CODE_EDGE = 50e-12
WIRES = ("clk_buf_wires.spice", "deskew_wires.spice")
CLOCK_PIN_LOAD = 100e-15


# edges and codes

def codes_at(data, vdd, times):
    """Binary phase code on the phase0..6 traces at each time."""
    t = data["time"]
    code = np.zeros(len(np.atleast_1d(times)), dtype=int)
    for bit in range(BITS):
        name = f"v(phase{bit})"
        if name not in data:
            raise ValueError(f"deskew run: no {name} in its data")
        code |= (measure.sample(t, data[name], times) > vdd / 2).astype(int) << bit
    return code


def code_changes(data, vdd):
    """Times at which any phase bit crosses half the supply."""
    t = data["time"]
    for bit in range(BITS):
        if f"v(phase{bit})" not in data:
            raise ValueError(f"deskew run: no v(phase{bit}) in its data")
    times = [measure.crossings(t, data[f"v(phase{bit})"], vdd / 2, direction)
             for bit in range(BITS) for direction in ("rise", "fall")]
    return np.sort(np.concatenate(times))


def clock_edges(data, vdd):
    for name in ("time", "v(ckp_src)", "v(ck0)", "v(ck180)"):
        if name not in data:
            raise ValueError(f"deskew run: no {name} in its data")
    t = data["time"]
    half = vdd / 2
    edges = {
        "source": measure.crossings(t, data["v(ckp_src)"], half, "rise"),
        "ck0": measure.crossings(t, data["v(ck0)"], half, "rise"),
        "ck0_fall": measure.crossings(t, data["v(ck0)"], half, "fall"),
        "ck180": measure.crossings(t, data["v(ck180)"], half, "rise"),
    }
    if len(edges["source"]) < 2 or len(edges["ck0"]) < 2:
        raise ValueError("deskew run: the clock did not reach ck0")
    return edges


def held(data, vdd, trip=TRIP):
    """Delay, skew and duty of the last edge of each code held through a whole trip.

    ck0 rise k is the source's rise k: the line starts at rest, no edge overtakes another, and
    the held codes only rise, so a code change stretches the clock and never swallows an edge.
    A code held twice must read the same delay both times, or an edge went missing.
    """
    edges = clock_edges(data, vdd)
    source, ck0 = edges["source"], edges["ck0"]
    pairs = min(len(source), len(ck0))
    delays = ck0[:pairs] - source[:pairs]
    if np.any(delays <= 0):
        raise ValueError("deskew run: ck0 rose before the source edge that it belongs to")

    changes = code_changes(data, vdd)
    codes = codes_at(data, vdd, ck0[:pairs])
    slots = {}
    for k in range(pairs):
        rise = ck0[k]
        quiet = ~np.any((changes > rise - trip) & (changes < rise + PERIOD))
        follow = edges["ck180"][edges["ck180"] > rise]
        fall = edges["ck0_fall"][edges["ck0_fall"] > rise]
        if not quiet or not len(follow) or not len(fall) or follow[0] > rise + PERIOD:
            continue
        # the last clean edge of each stretch between code changes
        slot = int(np.searchsorted(changes, rise))
        slots[slot] = (int(codes[k]), {"delay_s": float(delays[k]), "skew_s": float(follow[0] - rise - PERIOD / 2),
                                       "duty": float((fall[0] - rise) / PERIOD)})
    result = {}
    for code, figures in slots.values():
        if code in result and abs(result[code]["delay_s"] - figures["delay_s"]) > AGREE:
            raise ValueError(f"deskew run: code {code}, held twice, read delays "
                             f"{1e12 * abs(result[code]['delay_s'] - figures['delay_s']):.1f} ps apart")
        result[code] = figures
    return result


def table_figures(result, codes=TABLE_CODES):
    """Range, steps at every measured neighbour pair, skew and duty of the table run."""
    missing = [code for code in codes if code not in result]
    if missing:
        raise ValueError(f"deskew run: no clean edge at codes {missing}")
    delay = {code: result[code]["delay_s"] for code in codes}
    steps = [delay[code] - delay[code - 1] for code in codes if code - 1 in delay]
    if not steps:
        raise ValueError("deskew run: no two neighbouring codes were held")
    skews = [result[code]["skew_s"] for code in codes]
    duties = [result[code]["duty"] for code in codes]
    return {"range_ui": (delay[max(codes)] - delay[min(codes)]) / (PERIOD / 2),
            "max_step_ps": 1e12 * max(steps), "min_step_ps": 1e12 * min(steps),
            "skew_ps": 1e12 * max(skews, key=abs), "skew_abs_ps": 1e12 * max(abs(s) for s in skews),
            "duty_min_pct": 100 * min(duties), "duty_max_pct": 100 * max(duties),
            "codes_held": len(codes)}


def additivity(delay):
    """Code 127 less the sum of the bit weights measured alone: how far the bits add."""
    missing = [code for code in (0, STEPS - 1, *(1 << bit for bit in range(BITS))) if code not in delay]
    if missing:
        raise ValueError(f"deskew table: codes {missing} were not measured")
    return delay[STEPS - 1] - delay[0] - sum(delay[1 << bit] - delay[0] for bit in range(BITS))


def delay_table(delay):
    """Delay of every code, straight between the codes that the model's run holds."""
    missing = [code for code in MODEL_CODES if code not in delay]
    if missing:
        raise ValueError(f"deskew table: codes {missing} were not measured")
    return np.interp(np.arange(STEPS), MODEL_CODES, [delay[code] for code in MODEL_CODES])


# stepping run

def glitches(data, vdd):
    """Lost or extra rises of ck0 and pulses under 40% of the period on any clock output."""
    edges = clock_edges(data, vdd)
    intervals = np.diff(edges["ck0"])
    missing = int(np.sum(intervals > 1.5 * PERIOD))
    extra = int(np.sum(intervals < 0.5 * PERIOD))
    t = data["time"]
    runts = 0
    for name in ("v(dck_p)", "v(dck_n)", "v(ck0)", "v(ck180)"):
        if name not in data:
            raise ValueError(f"deskew run: no {name} in its data")
        both = np.sort(np.concatenate([measure.crossings(t, data[name], vdd / 2, "rise"),
                                       measure.crossings(t, data[name], vdd / 2, "fall")]))
        runts += int(np.sum(np.diff(both) < RUNT_SHARE * PERIOD))
    changes = code_changes(data, vdd)
    return {"missing_edges": missing, "extra_edges": extra, "runts": runts,
            "glitches": missing + extra + runts, "code_changes": len(changes)}


# the model's measurement

def table_deck(corner, codes, hold_periods, output="deskew.txt"):
    holds = [hold_periods] * len(codes) if np.isscalar(hold_periods) else list(hold_periods)
    stop = START + sum(holds) * PERIOD
    lines = ["* Hipvue deskew: delay and skew at held codes",
             f".include {corner.header}", f".include {corner.netlist}"]
    lines += [f".include {ROOT / 'spice' / 'wires' / name}" for name in WIRES]
    lines += ["", "vdd vdd 0 {vdd}"] + clock_sources(corner.vdd) + code_sources(corner.vdd, codes, holds)
    lines += ["xdsk ck640_p ck640_n " + " ".join(f"phase{bit}" for bit in range(BITS)) + " dck_p dck_n vdd 0 deskew",
              "xdsk_w dck_p dck_n 0 deskew_wires",
              "xck dck_p dck_n ck0 ck180 vdd 0 clk_buf", "xck_w ck0 ck180 0 clk_buf_wires",
              f"cpin0 ck0 0 {CLOCK_PIN_LOAD:.3g}", f"cpin180 ck180 0 {CLOCK_PIN_LOAD:.3g}",
              "", ".options reltol=3e-3", ".control", "set wr_singlescale", "set wr_vecnames",
              f"tran 10p {stop:.6g} 0 20p",
              f"wrdata {output} v(ckp_src) v(ck0) v(ck180) v(dck_p) v(dck_n) "
              + " ".join(f"v(phase{bit})" for bit in range(BITS)), ".endc", ".end", ""]
    return lines


def clock_sources(vdd, first=0.5e-9):
    width = PERIOD / 2 - CLOCK_EDGE
    return [f"vck_p ckp_src 0 pulse(0 {vdd:.6g} {first:.6g} {CLOCK_EDGE:.3g} {CLOCK_EDGE:.3g} {width:.6g} {PERIOD:.6g})",
            f"vck_n ckn_src 0 pulse({vdd:.6g} 0 {first:.6g} {CLOCK_EDGE:.3g} {CLOCK_EDGE:.3g} {width:.6g} {PERIOD:.6g})",
            "rck_p ckp_src ck640_p 50", "rck_n ckn_src ck640_n 50"]


def code_sources(vdd, codes, holds, start=START):
    """PWL sources that hold each code for its number of periods, one after another, through
    1 kohm each."""
    if np.isscalar(holds):
        holds = [holds] * len(codes)
    if len(holds) != len(codes):
        raise ValueError(f"{len(codes)} codes and {len(holds)} holds")
    starts = start + PERIOD * np.concatenate(([0], np.cumsum(holds)[:-1]))
    lines = []
    for bit in range(BITS):
        points = [(0.0, (codes[0] >> bit) & 1)]
        for index in range(1, len(codes)):
            before, after = (codes[index - 1] >> bit) & 1, (codes[index] >> bit) & 1
            if before != after:
                points += [(starts[index], before), (starts[index] + CODE_EDGE, after)]
        text = " ".join(f"{time:.6g} {vdd * level:.6g}" for time, level in points)
        lines += [f"vcode{bit} code{bit} 0 pwl({text})", f"rcode{bit} code{bit} phase{bit} 1k"]
    return lines


def run_table(corner, codes, name="deskew", hold_periods=HOLD_PERIODS, trip=TRIP):
    """Held codes at the corner through the deck of table_deck; the clean edge of each code."""
    path = Path(corner.dir) / f"{name}.sp"
    path.write_text("\n".join(table_deck(corner, codes, hold_periods, f"{name}.txt")))
    spice.run(path, cwd=corner.dir, outputs=[f"{name}.txt"])
    result = held(spice.read_wrdata(Path(corner.dir) / f"{name}.txt"), corner.vdd, trip)
    missing = [code for code in codes if code not in result]
    if missing:
        raise RuntimeError(f"deskew run: no clean edge at codes {missing}")
    return result


def measure_delays(corner):
    """delay_s and skew_s of each of the 128 steps at the corner, both straight between the
    held codes."""
    result = run_table(corner, MODEL_CODES, "deskew_model")
    table = delay_table({code: result[code]["delay_s"] for code in MODEL_CODES})
    if np.any(np.diff(table) <= 0):
        raise RuntimeError("deskew run: the delay table does not rise with the code")
    skew = np.interp(np.arange(STEPS), MODEL_CODES, [result[code]["skew_s"] for code in MODEL_CODES])
    return {"delay_s": table, "skew_s": skew}


SKEW_CODES = (0, 63, 64, 127)


def main(argv):
    """The deskew benches: `table` and `skew` run their own deck at the corner, `glitch` reads
    what benches/deskew_glitch.sp wrote."""
    if len(argv) != 1 or argv[0] not in ("table", "skew", "glitch"):
        raise SystemExit("usage: python3 -m hipvue.deskew table|skew|glitch, under signoff")

    corner = deck.corner_from_environment()
    corner.dir.mkdir(parents=True, exist_ok=True)
    if argv[0] == "table":
        result = run_table(corner, TABLE_CODES)
        values = table_figures(result)
        values["additivity_ps"] = 1e12 * additivity({code: result[code]["delay_s"] for code in TABLE_CODES})
        values["hold_periods"] = HOLD_PERIODS
    elif argv[0] == "skew":
        values = table_figures(run_table(corner, SKEW_CODES, "deskew_skew"), codes=SKEW_CODES)
        values = {name: values[name] for name in ("skew_ps", "skew_abs_ps", "duty_min_pct", "duty_max_pct",
                                                  "codes_held")}
    else:
        values = glitches(spice.read_wrdata(corner.dir / "deskew_glitch.txt"), corner.vdd)
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
