import math
from pathlib import Path

import pytest

from benchdecks import block, kit_deck
from hipvue.spice import parse_figures, require, run

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "summer.sp"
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
