import re
from pathlib import Path

import pytest

from hipvue.spice import parse_figures, require, run

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "term_cal.sp"
CELLS = Path(__file__).parent / "cases" / "term_cal_ideal_cells.sp"
FRONTEND = ROOT / "xschem" / "frontend.sch"
TERM_CAL = ROOT / "xschem" / "term_cal.sch"
FIGURES = ["code_applied", "rref_ohm", "rdiff_ohm", "replica_ohm", "drop_mv", "centre_v", "cal_current_ua",
           "trip_direct_ohm", "trip_swapped_ohm", "replica_trip_ohm", "offset_direct_pct", "offset_swapped_pct",
           "residual_signed_pct", "residual_pct", "tracking_pct", "tracking_codes_pct", "sequence_errors",
           "decision_ns", "cal_current_avg_ua", "off_current_ua"]
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}


# bench on ideal cells

def bench(folder, **changes):
    """The term_cal bench as it stands, on the ideal cells with some of their parameters changed."""
    cells = CELLS.read_text()
    for name, value in changes.items():
        cells, count = re.subn(rf"(?m)^(\.param .*\b{name}=)\S+", rf"\g<1>{value}", cells)
        assert count == 1, f"no parameter {name} in {CELLS.name}"
    lines = BENCH.read_text().splitlines()
    body = [line for line in lines[1:] if not line.startswith(".include spice/wires/")]
    header = [".param vdd=1.2", ".param iref_scale=1.0", ".param rref_tol=0.0", ".temp 27"]
    deck = folder / "term_cal.sp"
    deck.write_text("\n".join([lines[0], *header, cells, *body]) + "\n")
    return require(parse_figures(run(deck)), FIGURES)


def test_known_trip_points(tmp_path):
    figures = bench(tmp_path)

    # 0.4 mA into 1 kohm: 2 mV of offset is 10 ohm, below rref directly and above it swapped
    assert figures["drop_mv"] == pytest.approx(400, abs=0.1)
    assert figures["centre_v"] == pytest.approx(0.6, abs=1e-3)
    assert figures["cal_current_ua"] == pytest.approx(400, abs=0.5)
    assert figures["replica_ohm"] == pytest.approx(1000, abs=0.01)
    assert figures["trip_direct_ohm"] == pytest.approx(990, abs=0.1)
    assert figures["trip_swapped_ohm"] == pytest.approx(1010, abs=0.1)
    assert figures["offset_direct_pct"] == pytest.approx(-1.0, abs=0.01)
    assert figures["offset_swapped_pct"] == pytest.approx(1.0, abs=0.01)
    assert figures["residual_pct"] == pytest.approx(0, abs=0.01)
    assert figures["rdiff_ohm"] == pytest.approx(100 / 1.001, abs=0.01)
    assert figures["tracking_pct"] == pytest.approx(0.1, abs=1e-3)
    assert figures["sequence_errors"] == 0


def test_offset_sign_follows_the_comparator(tmp_path):
    figures = bench(tmp_path, voff="-3m")
    assert figures["trip_direct_ohm"] == pytest.approx(1015, abs=0.1)
    assert figures["trip_swapped_ohm"] == pytest.approx(985, abs=0.1)
    assert figures["offset_direct_pct"] == pytest.approx(1.5, abs=0.01)
    assert figures["residual_pct"] == pytest.approx(0, abs=0.01)


@pytest.mark.parametrize("ratio, residual", [(0.501, 0.4008), (0.499, -0.3992)])
def test_divider_error_stays_in_the_residual(tmp_path, ratio, residual):
    # the swap cancels the comparator, not the divider: the mean trip is ratio/(1 - ratio) of the replica
    figures = bench(tmp_path, ratio=ratio)
    assert figures["residual_signed_pct"] == pytest.approx(residual, abs=0.01)
    assert figures["residual_pct"] == pytest.approx(abs(residual), abs=0.01)


@pytest.mark.parametrize("changes, worst", [
    ({"track31": 0.004}, 0.4),
    ({"track0": -0.005}, -0.5),
    ({"track0": 0.004, "track31": -0.003}, 0.4),
    ({"track0": -0.003, "track31": 0.004}, 0.4),
    ({"track8": 0.002, "track24": -0.0025}, -0.25),
])
def test_tracking_takes_the_worst_code(tmp_path, changes, worst):
    figures = bench(tmp_path, **changes)
    assert figures["tracking_pct"] == pytest.approx(0.1, abs=1e-3)
    assert figures["tracking_codes_pct"] == pytest.approx(worst, abs=1e-3)


@pytest.mark.parametrize("tau, decision", [("1n", 0.72), ("2n", 1.41)])
def test_decision_time_follows_the_output(tmp_path, tau, decision):
    # ln 2 of the output's time constant, plus the clock's own crossing
    figures = bench(tmp_path, tau=tau)
    assert figures["decision_ns"] == pytest.approx(decision, abs=0.05)


def test_off_current_is_what_stays_on(tmp_path):
    figures = bench(tmp_path, leak="2u")
    assert figures["off_current_ua"] == pytest.approx(2, abs=0.01)
    assert figures["cal_current_avg_ua"] == pytest.approx(401.5, abs=1)


def test_a_comparator_that_never_flips_fails(tmp_path):
    # 40 mV is 20% of the replica: the search pins, and so does every later decision
    with pytest.raises(ValueError):
        bench(tmp_path, voff="40m")
    assert "did not flip" in (tmp_path / "term_cal.log").read_text()


def test_a_replica_that_settles_late_fails(tmp_path):
    # trim reaches the replica 100 ns late, so the second decision is still 1 and an edge goes missing
    with pytest.raises(ValueError, match="measures failed"):
        bench(tmp_path, trim_tau="100n")


# replica sizes against the front end

def components(path):
    """name -> attributes of every component in an xschem schematic."""
    text = Path(path).read_text()
    found = {}
    for attributes in re.findall(r"(?m)^C \{[^}]*\} \S+ \S+ \S+ \S+ \{(.*?)\}", text, re.S):
        pairs = dict(re.findall(r'(\w+)=("[^"]*"|\S+)', attributes))
        if "name" in pairs:
            found[pairs["name"]] = {key: value.strip('"') for key, value in pairs.items()}
    return found


def number(text):
    match = re.fullmatch(r"([-+0-9.eE]+)(meg|[fpnumk])?", text.strip())
    if not match:
        raise ValueError(f"not a number: {text}")
    return float(match[1]) * SCALE.get(match[2], 1.0)


def replica_sizes(path):
    """The replica's .param values in term_cal's sizes block, as numbers."""
    block = components(path).get("replica_sizes")
    if block is None or "value" not in block:
        raise ValueError(f"{path}: no replica_sizes block")
    return {name: number(value) for name, value in re.findall(r"(\w+)=(\S+)", block["value"])}


def check_replica(frontend, term_cal):
    front = components(frontend)
    replica = components(term_cal)
    sizes = replica_sizes(term_cal)

    # ten front-end resistors in series for each one
    pairs = [("RF", "rep_fix")] + [(f"RL{k}{half}", f"rep_leg{k}") for k in range(5) for half in "AB"]
    for name, prefix in pairs:
        device = replica[f"{name}[9:0]"]
        assert (device["w"], device["l"]) == (f"{prefix}_w", f"{prefix}_l"), name
        assert sizes[f"{prefix}_w"] == pytest.approx(number(front[name]["w"]), rel=1e-9), name
        assert sizes[f"{prefix}_l"] == pytest.approx(number(front[name]["l"]), rel=1e-9), name

    # gates at W/10, the same L and, from ten fingers up, the same finger width
    for k in range(5):
        for kind in "NP":
            gate, device = front[f"MT{k}{kind}"], replica[f"MT{k}{kind}"]
            assert (device["w"], device["l"], device["ng"]) == (f"rep_gate{k}_w", "rep_gate_l", f"rep_gate{k}_ng")
            assert sizes[f"rep_gate{k}_w"] == pytest.approx(number(gate["w"]) / 10, rel=1e-9), gate["name"]
            assert sizes["rep_gate_l"] == pytest.approx(number(gate["l"]), rel=1e-9), gate["name"]
            fingers = int(gate["ng"])
            assert sizes[f"rep_gate{k}_ng"] == (fingers // 10 if fingers >= 10 else 1), gate["name"]


def test_replica_follows_the_front_end():
    check_replica(FRONTEND, TERM_CAL)


def test_a_front_end_resize_is_caught(tmp_path):
    resized = tmp_path / "frontend.sch"
    text = FRONTEND.read_text()
    resized.write_text(re.sub(r"(name=RL2B\nw=\S+\nl=)(\S+)", lambda m: m[1] + "9.99u", text))
    assert resized.read_text() != text
    with pytest.raises(AssertionError, match="RL2B"):
        check_replica(resized, TERM_CAL)


def test_a_schematic_without_sizes_fails(tmp_path):
    bare = tmp_path / "term_cal.sch"
    bare.write_text(TERM_CAL.read_text().replace("name=replica_sizes", "name=other_block"))
    with pytest.raises(ValueError, match="replica_sizes"):
        check_replica(FRONTEND, bare)
