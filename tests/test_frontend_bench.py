from pathlib import Path

import pytest

from benchdecks import block, kit_deck
from hipvue.spice import parse_figures, require, run

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "frontend.sp"
DIVIDER = Path(__file__).parent / "cases" / "frontend_opening_divider.sp"
CTLE_FIGURES = Path(__file__).parent / "cases" / "frontend_ctle_figures.sp"
CTLE_BLOCK = "* ctle tails against 13.5 times their diode, and the ctle output common mode, at zero input"
HEADROOM_FIGURES = Path(__file__).parent / "cases" / "frontend_headroom_figures.sp"
HEADROOM_BLOCK = "* headroom at zero input: drain-source voltage over Vdsat"
MARGINS = ["pmos_tail_margin_mv", "pmos_pair_margin_mv", "fold_sink_margin_mv", "ctle_tail_margin_mv"]

# blocks of the bench that the divider deck carries word for word
SHARED_BLOCKS = [
    "* pad source",
    "* pad drive",
    "* compression: incremental gain at plus and minus 180 mV at the pad against the gain at zero",
    "* PRBS through the chain",
    "* opening at the best sampling phase",
]
SHARED_LINES = ["dc vdin -4.4 4.4 0.2", "let vpad = v(padp) - v(padn)", "let vout = v(ctp) - v(ctn)"]


def divider_deck(folder, edit=None):
    return kit_deck(folder, DIVIDER, "r3_cmc.osdi", "divider.sp", edit)


@pytest.mark.parametrize("label", SHARED_BLOCKS)
def test_divider_carries_the_bench_block(label):
    assert block(DIVIDER.read_text(), label) == block(BENCH.read_text(), label)


@pytest.mark.parametrize("line", SHARED_LINES)
def test_divider_carries_the_bench_line(line):
    assert line in BENCH.read_text().splitlines()
    assert line in DIVIDER.read_text().splitlines()


def test_opening_on_a_divider_of_one_third(tmp_path):
    figures = require(parse_figures(run(divider_deck(tmp_path))),
                      ["pad_mvppd", "out_mvppd", "lin_ratio"])

    # 100 mVppd at the pad whatever the termination, a third of it at the taps, no compression
    assert figures["pad_mvppd"] == pytest.approx(100, abs=1)
    assert figures["out_mvppd"] == pytest.approx(100 / 3, abs=0.5)
    assert figures["lin_ratio"] == pytest.approx(1, abs=0.01)


def test_opening_of_an_inverted_output_is_negative(tmp_path):
    def swap(text):
        return (text.replace("xr2 ap ctp", "xr2 ap ctx").replace("xr3 ctp mid", "xr3 ctx mid")
                .replace("xr4 mid ctn", "xr4 mid ctp").replace("xr5 ctn an", "xr5 ctp an")
                .replace("xr2 ap ctx", "xr2 ap ctn").replace("xr3 ctx mid", "xr3 ctn mid"))

    figures = require(parse_figures(run(divider_deck(tmp_path, swap))), ["pad_mvppd", "out_mvppd"])
    assert figures["pad_mvppd"] == pytest.approx(100, abs=1)
    assert figures["out_mvppd"] == pytest.approx(-100 / 3, abs=0.5)


def test_open_circuit_drive_is_not_taken_for_the_pad_swing(tmp_path):
    # without the rescaling the sources would put 200 mVppd into the 100 ohm divider
    def unscaled(text):
        return text.replace("alter esrcp gain = $&drive", "").replace("alter esrcn gain = $&drive_neg", "")

    text = DIVIDER.read_text()
    assert "alter esrcp gain = $&drive" in text and "alter esrcn gain = $&drive_neg" in text
    deck = divider_deck(tmp_path, lambda t: unscaled(t).replace(".param vcm=0.6 amp=0.1", ".param vcm=0.6 amp=0.2"))
    figures = require(parse_figures(run(deck)), ["pad_mvppd"])
    assert figures["pad_mvppd"] != pytest.approx(100, abs=5)


def test_missing_sweep_fails(tmp_path):
    deck = divider_deck(tmp_path, lambda text: text.replace("dc vdin -4.4 4.4 0.2", ""))
    with pytest.raises(ValueError):
        require(parse_figures(run(deck)), ["pad_mvppd", "out_mvppd"])


def test_garbled_source_fails(tmp_path):
    deck = divider_deck(tmp_path, lambda text: text.replace("+ 0.0000n 0 0.9000n 0", "+ 0.0000n 0 0.9000n zero"))
    with pytest.raises(ValueError):
        require(parse_figures(run(deck)), ["pad_mvppd", "out_mvppd"])


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    deck = divider_deck(tmp_path)
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(ValueError, match="not on the PATH"):
        run(deck)


def psp_deck(folder, case, edit=None):
    return kit_deck(folder, case, "psp103.osdi", edit=edit)


def ctle_figures_deck(folder, edit=None):
    return psp_deck(folder, CTLE_FIGURES, edit)


def test_ctle_case_carries_the_bench_block():
    assert block(CTLE_FIGURES.read_text(), CTLE_BLOCK) == block(BENCH.read_text(), CTLE_BLOCK)


def test_ctle_tail_ratio_and_common_mode(tmp_path):
    figures = require(parse_figures(run(ctle_figures_deck(tmp_path))), ["ctle_tail_error_pct", "ctle_out_cm"])
    assert figures["ctle_tail_error_pct"] == pytest.approx(0, abs=0.5)
    assert figures["ctle_out_cm"] == pytest.approx(0.85, abs=1e-6)


def test_ctle_tails_at_twice_their_ratio(tmp_path):
    deck = ctle_figures_deck(tmp_path, lambda text: text.replace("ng=2 m=27", "ng=2 m=54"))
    figures = require(parse_figures(run(deck)), ["ctle_tail_error_pct"])
    assert figures["ctle_tail_error_pct"] == pytest.approx(100, abs=1)


def test_ctle_figures_without_the_diode_fail(tmp_path):
    deck = ctle_figures_deck(tmp_path, lambda text: text.replace("xmnd nd nd 0 0", "* xmnd nd nd 0 0"))
    with pytest.raises(ValueError):
        require(parse_figures(run(deck)), ["ctle_tail_error_pct", "ctle_out_cm"])


def test_headroom_case_carries_the_bench_block():
    assert block(HEADROOM_FIGURES.read_text(), HEADROOM_BLOCK) == block(BENCH.read_text(), HEADROOM_BLOCK)


def test_headroom_margins_on_known_drains(tmp_path):
    figures = require(parse_figures(run(psp_deck(tmp_path, HEADROOM_FIGURES))), MARGINS)

    # PMOS pair 0.7 V and tail 0.05 V across at equal drive, sink 0.3 V and ctle tail 0.45 V
    assert figures["pmos_pair_margin_mv"] - figures["pmos_tail_margin_mv"] == pytest.approx(650, abs=2)
    assert figures["ctle_tail_margin_mv"] - figures["fold_sink_margin_mv"] == pytest.approx(150, abs=2)
    assert figures["pmos_tail_margin_mv"] < 0
    for name, drain_mv in zip(MARGINS, [50, 700, 300, 450]):
        assert drain_mv - 250 < figures[name] < drain_mv - 50, name


def test_headroom_without_the_pmos_pair_fails(tmp_path):
    deck = psp_deck(tmp_path, HEADROOM_FIGURES, lambda text: text.replace("xmp1 dpair", "* xmp1 dpair"))
    with pytest.raises(ValueError):
        require(parse_figures(run(deck)), MARGINS)


LOAD_BENCH = ROOT / "benches" / "frontend_load.sp"
LOAD_CASE = Path(__file__).parent / "cases" / "frontend_load_capacitors.sp"
LOAD_FIGURES = ["vcm_applied", "load_ff_code0", "load_ff_code16", "load_ff_code31", "load_ff"]
NMOS_SWITCH = "xms sw trim4 vss vss sg13_lv_nmos w=20u"


def load_deck(folder, edit=None):
    return psp_deck(folder, LOAD_CASE, edit)


def test_load_case_carries_the_bench_measurement():
    bench = LOAD_BENCH.read_text()
    case = LOAD_CASE.read_text()
    assert case[case.index(".control"):] == bench[bench.index(".control"):]
    for line in ["vsrcp srcp 0 dc {vcm} ac 0.5", "vsrcn srcn 0 dc {vcm} ac 0.5 180",
                 "rsp srcp padp 50", "rsn srcn padn 50"]:
        assert line in bench.splitlines() and line in case.splitlines()


def test_load_of_known_capacitors(tmp_path):
    figures = require(parse_figures(run(load_deck(tmp_path))), LOAD_FIGURES)

    # 1.5 fF/um2 and 0.04 fF/um of edge: 296.2 fF on inp, 151.6 fF on inn and as much again at code 16
    assert figures["vcm_applied"] == pytest.approx(0.6, abs=1e-3)
    assert figures["load_ff_code0"] == pytest.approx(296.2, abs=1.5)
    assert figures["load_ff_code16"] == pytest.approx(303.2, abs=3)
    assert figures["load_ff_code31"] == pytest.approx(303.2, abs=3)
    assert figures["load_ff"] == figures["load_ff_code16"]


def test_load_worst_side_and_code_in_the_other_order(tmp_path):
    # the switched capacitor on inp: the larger side moves, code 0 stays the least
    figures = require(parse_figures(run(load_deck(tmp_path, lambda text: text.replace("xcs inn sw", "xcs inp sw")))),
                      LOAD_FIGURES)
    assert figures["load_ff_code16"] == pytest.approx(447.8, abs=4)
    assert figures["load_ff_code0"] < 320
    assert figures["load_ff"] == figures["load_ff_code16"]

    # a PMOS switch closes at code 0 instead, which is then the worst
    pmos = lambda text: text.replace(NMOS_SWITCH, "xms sw trim4 vdd vdd sg13_lv_pmos w=40u")
    figures = require(parse_figures(run(load_deck(tmp_path, pmos))), LOAD_FIGURES)
    assert figures["load_ff_code0"] == pytest.approx(303.2, abs=3)
    assert figures["load_ff_code16"] == pytest.approx(296.2, abs=1.5)
    assert figures["load_ff"] == figures["load_ff_code0"]


def test_load_without_the_ac_run_fails(tmp_path):
    deck = load_deck(tmp_path, lambda text: text.replace("  ac lin 1 1.28e9 1.28e9", ""))
    with pytest.raises(ValueError):
        require(parse_figures(run(deck)), LOAD_FIGURES)


def test_load_with_a_garbled_source_fails(tmp_path):
    deck = load_deck(tmp_path, lambda text: text.replace("rsn srcn padn 50", "rsn srcn padn fifty"))
    with pytest.raises(ValueError):
        require(parse_figures(run(deck)), LOAD_FIGURES)
