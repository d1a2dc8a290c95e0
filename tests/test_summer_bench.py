import math
import subprocess
from pathlib import Path

import klayout.db as db
import pytest

from benchdecks import block, kit_deck
from hipvue.spice import parse_figures, require, run

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "summer.sp"
TAP1 = ROOT / "benches" / "summer_tap1.sp"
STAND_IN = Path(__file__).parent / "cases" / "summer_settle_rc.sp"
LABEL = "* tap 1 settling: 90% of the way to where the output sits at the end of each two-period hold"
FIGURES = ["tau_ps", "tap1_settle_fall_ps", "tap1_settle_rise_ps", "tap1_settle_ps", "tap1_settle_step_mv"]


def stand_in(folder, edit=None):
    return kit_deck(folder, STAND_IN, "r3_cmc.osdi", "settle.sp", edit)


def late_step(which):
    # the output's step 100 ps after one edge of fbo_p, which delays only that step's settling
    def edit(text):
        old = {"rise": "{tstep} 0 {tstep+5p} 1", "fall": "{tstep+2*period} 1 {tstep+2*period+5p} 0"}[which]
        new = {"rise": "{tstep+100p} 0 {tstep+105p} 1",
               "fall": "{tstep+2*period+100p} 1 {tstep+2*period+105p} 0"}[which]
        assert old in text
        return text.replace(old, new)
    return edit


def test_stand_in_carries_the_bench_block():
    assert block(STAND_IN.read_text(), LABEL) == block(BENCH.read_text(), LABEL)


def test_tap1_deck_carries_the_bench_block():
    assert block(TAP1.read_text(), LABEL) == block(BENCH.read_text(), LABEL)


def test_tap1_deck_turns_its_code_into_bits():
    # bit k of code1 on tap1_k, so the block's code 31 sets all five
    lines = [line for line in TAP1.read_text().splitlines() if line.startswith("bctap1_")]
    assert len(lines) == 5
    for k, line in enumerate(lines):
        assert line.startswith(f"bctap1_{k} tap1_{k}_drive 0 ")
        assert f"floor((v(code1)+0.5)/{2 ** k}) - 2*floor((v(code1)+0.5)/{2 ** (k + 1)})" in line


def test_settling_of_a_first_order_output(tmp_path):
    figures = require(parse_figures(run(stand_in(tmp_path))), FIGURES)

    # 90% of a step through one pole takes ln(10) time constants; the 100 mV a side step gives 200 mV
    expected = math.log(10) * figures["tau_ps"]
    assert 150 < figures["tau_ps"] < 190
    assert figures["tap1_settle_fall_ps"] == pytest.approx(expected, rel=0.03)
    assert figures["tap1_settle_rise_ps"] == pytest.approx(expected, rel=0.03)
    assert figures["tap1_settle_step_mv"] == pytest.approx(200, rel=0.01)


@pytest.mark.parametrize("which", ["rise", "fall"])
def test_the_slower_edge_counts(tmp_path, which):
    figures = require(parse_figures(run(stand_in(tmp_path, late_step(which)))), FIGURES)

    # fbo_p rising makes the output fall
    slow, fast = ("tap1_settle_fall_ps", "tap1_settle_rise_ps") if which == "rise" else (
        "tap1_settle_rise_ps", "tap1_settle_fall_ps")
    assert figures[slow] == pytest.approx(figures[fast] + 100, abs=5)
    assert figures["tap1_settle_ps"] == figures[slow]


def test_no_step_fails(tmp_path):
    def flat(text):
        old = "{tstep} 0 {tstep+5p} {vdd}"
        assert old in text
        return text.replace(old, "{tstep} 0 {tstep+5p} 0")

    with pytest.raises(ValueError):
        run(stand_in(tmp_path, flat))


# linear range and squelch

TANH = Path(__file__).parent / "cases" / "summer_linear_tanh.sp"
LINEAR_LABEL = "* linear range and squelch at both ends of the input common mode"


def linear_block(text):
    lines = text.splitlines()
    return lines[lines.index(LINEAR_LABEL):lines.index(".endc")]


def tanh_stage(folder, high=0.5, low=0.5, squelch=0.002, edit=None):
    text = TANH.read_text()
    old = ".param incm=0.85 scale_high=0.5 scale_low=0.5 squelch_gain=0.002"
    assert old in text
    text = text.replace(old, f".param incm=0.85 scale_high={high} scale_low={low} squelch_gain={squelch}")
    if edit:
        text = edit(text)
    deck = folder / "tanh.sp"
    deck.write_text(text)
    return run(deck)


def test_tanh_stand_in_carries_the_bench_block():
    assert linear_block(TANH.read_text()) == linear_block(BENCH.read_text())


def test_linear_range_of_a_tanh_stage(tmp_path):
    figures = require(parse_figures(tanh_stage(tmp_path)),
                      ["linear_mv_cm80", "linear_mv_cm95", "gain_cm80", "squelch_leak_pct_cm80",
                       "output_cm_cm80", "output_cm_cm95"])

    # the incremental gain of s*tanh(x/s) is 10% down where tanh = sqrt(0.1)
    expected = 1000 * 0.5 * math.sqrt(0.1)
    assert figures["linear_mv_cm80"] == pytest.approx(expected, abs=1)
    assert figures["linear_mv_cm95"] == pytest.approx(expected, abs=1)
    assert figures["gain_cm80"] == pytest.approx(1, abs=0.01)
    assert figures["output_cm_cm80"] == pytest.approx(0.75, abs=1e-3)
    assert figures["output_cm_cm95"] == pytest.approx(0.90, abs=1e-3)
    # 0.2% of gain, read over +-0.2 V where tanh has lost 5% of its slope on average
    assert figures["squelch_leak_pct_cm80"] == pytest.approx(0.19, abs=0.01)


@pytest.mark.parametrize("high, low", [(0.8, 0.5), (0.5, 0.8)])
def test_linear_range_takes_the_smaller_side(tmp_path, high, low):
    figures = require(parse_figures(tanh_stage(tmp_path, high, low)), ["linear_mv_cm80"])
    assert figures["linear_mv_cm80"] == pytest.approx(1000 * 0.5 * math.sqrt(0.1), abs=1)


def test_a_stage_that_never_compresses_fails(tmp_path):
    def straight(text):
        old = "bcore core 0 v = v(diff) > 0 ? {scale_high}*tanh(v(diff)/{scale_high}) : {scale_low}*tanh(v(diff)/{scale_low})"
        assert old in text
        return text.replace(old, "bcore core 0 v = v(diff)")

    with pytest.raises(ValueError):
        tanh_stage(tmp_path, edit=straight)


# the drawn pairs

LAYOUT = ROOT / "layout" / "dfe_summer.py"
MATCHED = {
    "main pair": {("inp", "outn"): 24, ("inn", "outp"): 24},
    "tap 1": {("fbo_p", "outp"): 4, ("fbo_n", "outn"): 4, ("fbo_p", "outn"): 4, ("fbo_n", "outp"): 4},
    "tap 2": {("fbs_p", "outp"): 4, ("fbs_n", "outn"): 4, ("fbs_p", "outn"): 4, ("fbs_n", "outp"): 4},
}


def draw(folder, edit=None):
    script = LAYOUT.read_text()
    if edit:
        script = edit(script)
    (folder / "dfe_summer.py").write_text(script)
    gds = folder / "dfe_summer.gds"
    subprocess.run(["klayout", "-b", "-r", str(folder / "dfe_summer.py"), "-rd", f"gds={gds}"], check=True, cwd=ROOT)
    return gds


def gates(gds):
    """{(gate, output): [(width, x, y)]} for every NMOS finger between a labelled gate and outp or outn."""
    if not gds.is_file():
        raise FileNotFoundError(gds)
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    activ, poly, nwell = (l2n.make_layer(layout.layer(number, 0), name)
                          for name, number in (("activ", 1), ("poly", 5), ("nwell", 31)))
    stack = [l2n.make_layer(layout.layer(number, 0), name) for name, number in (
        ("cont", 6), ("m1", 8), ("via1", 19), ("m2", 10), ("via2", 29), ("m3", 30), ("via3", 49), ("m4", 50),
        ("via4", 66), ("m5", 67))]
    sd = activ - poly - nwell
    l2n.register(sd, "sd")
    l2n.extract_devices(db.DeviceExtractorMOS3Transistor("NMOS"), {"SD": sd, "G": activ & poly - nwell, "P": poly})
    for shapes in [poly, sd] + stack:
        l2n.connect(shapes)
    l2n.connect(poly, stack[0])
    l2n.connect(sd, stack[0])
    for lower, upper in zip(stack, stack[1:]):
        l2n.connect(lower, upper)
    for metal, number in ((stack[7], 50), (stack[9], 67)):
        l2n.connect(metal, l2n.make_text_layer(layout.layer(number, 25), f"text{number}"))
    l2n.extract_netlist()
    l2n.netlist().flatten()

    found = {}
    for device in l2n.netlist().circuit_by_name(top.name).each_device():
        gate = device.net_for_terminal("G").name
        outputs = {device.net_for_terminal(end).name for end in "SD"} & {"outp", "outn"}
        if gate and len(outputs) == 1:
            where = device.trans.disp
            found.setdefault((gate, outputs.pop()), []).append((device.parameter("W"), where.x, where.y))
    return found


def spread(found, group):
    """Largest distance between the centroids of a matched group, each device checked for its width."""
    centres = []
    for key, width in MATCHED[group].items():
        fingers = found.get(key)
        if not fingers:
            raise ValueError(f"{group}: no device on {key}")
        total = sum(w for w, _, _ in fingers)
        if abs(total - width) > 0.01 * width:
            raise ValueError(f"{group}: {key} is {total} um wide, not {width}")
        centres.append((sum(w * x for w, x, _ in fingers) / total, sum(w * y for w, _, y in fingers) / total))
    return max(math.dist(a, b) for a in centres for b in centres)


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    return gates(draw(tmp_path_factory.mktemp("drawn")))


@pytest.mark.parametrize("group", list(MATCHED))
def test_pairs_are_common_centroid(drawn, group):
    distance = spread(drawn, group)
    assert distance < 0.05, f"{group}: centroids {distance:.2f} um apart"


def test_a_pair_drawn_abab_is_found(tmp_path):
    def abab(text):
        old = '''("source_n", "outp", "inn"), ("source_p", "outn", "inp")],'''
        assert old in text
        return text.replace(old, '''("source_p", "outn", "inp"), ("source_n", "outp", "inn")],''')

    # units A B A B: the two centroids a unit pitch apart
    assert spread(gates(draw(tmp_path, abab)), "main pair") > 1.0


def test_a_device_left_out_fails(drawn):
    found = dict(drawn)
    del found["fbo_n", "outp"]
    with pytest.raises(ValueError):
        spread(found, "tap 1")


def test_a_device_of_the_wrong_width_fails(drawn):
    found = dict(drawn)
    found["inp", "outn"] = found["inp", "outn"][:2]
    with pytest.raises(ValueError):
        spread(found, "main pair")


def test_no_layout_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        gates(tmp_path / "none.gds")
