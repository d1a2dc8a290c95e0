from pathlib import Path

import pytest

from benchdecks import block, kit_deck
from hipvue.spice import parse_figure_lists, parse_figures, require, run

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
LOAD_FIGURES = ["rdiff_target_ohm", "code_applied", "rdiff_cal_ohm", "vcm_applied", "route_ff", "load_ff_cal",
                "load_ff_below", "load_ff"]
ROUTE_LINES = [".include spice/wires/routes.spice", "xroutep padp 0 pad_route", "xrouten padn 0 pad_route",
               "vfep padp fe_inp 0", "vfen padn fe_inn 0"]
TRIM_BLOCK = "* trim code, set in the control section"
LOAD_PARAMS = ".param vdd=1.2 vcm=0.6 rref_tol=0"
NMOS_SWITCH = "xms sw trim0 vss vss sg13_lv_nmos w=20u"
PMOS_SWITCH = "xms sw trim0 vdd vdd sg13_lv_pmos w=40u"

# 1.5 fF/um2 and 0.04 fF/um of edge: 14 um square on inp, 10 um square on inn and one more behind
# the switch
INP_FF = 296.2
INN_SWITCHED_FF = 303.2


def load_deck(folder, edit=None):
    # the case runs in its own folder, so it reads the project's route file by its full path
    def local(text):
        text = text.replace(".include spice/wires/routes.spice", f".include {ROOT / 'spice' / 'wires' / 'routes.spice'}")
        return edit(text) if edit else text

    return psp_deck(folder, LOAD_CASE, local)


def load_figures(folder, edit=None):
    return require(parse_figures(run(load_deck(folder, edit))), LOAD_FIGURES)


def test_load_case_carries_the_bench_measurement():
    bench = LOAD_BENCH.read_text()
    case = LOAD_CASE.read_text()
    assert case[case.index(".control"):] == bench[bench.index(".control"):]
    assert block(case, TRIM_BLOCK) == block(bench, TRIM_BLOCK)
    for line in ["vsrcp srcp 0 dc {vcm} ac 0.5", "vsrcn srcn 0 dc {vcm} ac 0.5 180",
                 "rsp srcp padp 50", "rsn srcn padn 50", "vtarget target 0 {100*(1+rref_tol)}"] + ROUTE_LINES:
        assert line in bench.splitlines() and line in case.splitlines()
    assert "frontend_wires" not in bench


def test_trim_levels_of_every_code(tmp_path):
    lines = block(LOAD_BENCH.read_text(), TRIM_BLOCK)
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    deck = tmp_path / "trim.sp"
    deck.write_text("\n".join(["trim levels", ".param vdd=1.2"] + lines + [
        ".control",
        "dc vcode 0 31 1",
        "let word = (v(trim0) + 10 * v(trim1) + 100 * v(trim2) + 1000 * v(trim3) + 10000 * v(trim4)) / v(hi)",
        "let k = 0",
        "while k < 32",
        "  let w = word[k]",
        '  echo "word = $&w"',
        "  let k = k + 1",
        "end",
        ".endc",
        ".end", ""]))
    words = parse_figure_lists(run(deck))["word"]
    assert words == [int(f"{code:b}") for code in range(32)]


def test_load_at_the_calibrated_code(tmp_path):
    figures = load_figures(tmp_path)

    # 1/120 S + 1e-4 S a code: 100.67 ohm at 16 and 99.67 ohm at 17, which is nearer 100 ohm
    assert figures["rdiff_target_ohm"] == pytest.approx(100, abs=1e-3)
    assert figures["code_applied"] == 17
    assert figures["rdiff_cal_ohm"] == pytest.approx(99.668, abs=0.02)
    assert figures["vcm_applied"] == pytest.approx(0.6, abs=1e-3)

    # the route's 20 fF sits on the pad node beside the front end and stays out of its load
    assert figures["route_ff"] == pytest.approx(20, abs=0.5)

    # the switch on trim0 is closed at code 17 only, so the found code is the worse
    assert figures["load_ff_cal"] == pytest.approx(INN_SWITCHED_FF, abs=3)
    assert figures["load_ff_below"] == pytest.approx(INP_FF, abs=1.5)
    assert figures["load_ff"] == figures["load_ff_cal"]


def test_load_at_the_code_below_when_it_is_worse(tmp_path):
    # a PMOS switch closes at code 16 instead
    figures = load_figures(tmp_path, lambda text: text.replace(NMOS_SWITCH, PMOS_SWITCH))
    assert figures["code_applied"] == 17
    assert figures["load_ff_cal"] == pytest.approx(INP_FF, abs=1.5)
    assert figures["load_ff_below"] == pytest.approx(INN_SWITCHED_FF, abs=3)
    assert figures["load_ff"] == figures["load_ff_below"]


def test_load_follows_the_reference_error(tmp_path):
    # 101 ohm: code 16 (100.67 ohm) beats 15 (101.69 ohm). With the switch on trim4 it is closed
    # at 16 and 17 but open at 15, so only the code below reads the lesser load.
    def edit(text):
        return (text.replace(LOAD_PARAMS, ".param vdd=1.2 vcm=0.6 rref_tol=0.01")
                .replace(NMOS_SWITCH, "xms sw trim4 vss vss sg13_lv_nmos w=20u"))

    figures = load_figures(tmp_path, edit)
    assert figures["rdiff_target_ohm"] == pytest.approx(101, abs=1e-3)
    assert figures["code_applied"] == 16
    assert figures["rdiff_cal_ohm"] == pytest.approx(100.671, abs=0.02)
    assert figures["load_ff_cal"] == pytest.approx(INN_SWITCHED_FF, abs=3)
    assert figures["load_ff_below"] == pytest.approx(INP_FF, abs=1.5)
    assert figures["load_ff"] == figures["load_ff_cal"]


def test_load_code_is_found_at_the_replica_common_mode(tmp_path):
    # at 1.0 V the termination gains 2e-4 S and code 15 would be nearest; the search stays at 0.6 V
    figures = load_figures(tmp_path, lambda text: text.replace(LOAD_PARAMS, ".param vdd=1.2 vcm=1.0 rref_tol=0"))
    assert figures["code_applied"] == 17
    assert figures["rdiff_cal_ohm"] == pytest.approx(99.668, abs=0.02)
    assert figures["vcm_applied"] == pytest.approx(1.0, abs=1e-3)


def test_load_below_code_zero_stays_at_zero(tmp_path):
    # 130 ohm is above the whole range, so code 0 is found and nothing lies below it
    figures = load_figures(tmp_path, lambda text: text.replace(LOAD_PARAMS, ".param vdd=1.2 vcm=0.6 rref_tol=0.3"))
    assert figures["code_applied"] == 0
    assert figures["rdiff_cal_ohm"] == pytest.approx(120, abs=0.05)
    assert figures["load_ff_below"] == figures["load_ff_cal"] == pytest.approx(INP_FF, abs=1.5)


def test_load_worst_side(tmp_path):
    # the switched capacitor on inp: the larger side moves
    figures = load_figures(tmp_path, lambda text: text.replace("xcs inn sw", "xcs inp sw"))
    assert figures["load_ff_cal"] == pytest.approx(447.8, abs=4)
    assert figures["load_ff_below"] < 320
    assert figures["load_ff"] == figures["load_ff_cal"]


def test_load_leaves_out_what_else_hangs_on_the_pad(tmp_path):
    # a second route on inp doubles what lies beside the front end and leaves its load alone
    figures = load_figures(tmp_path, lambda text: text.replace("xroutep padp 0 pad_route",
                                                               "xroutep padp 0 pad_route\nxroutep2 padp 0 pad_route"))
    assert figures["route_ff"] == pytest.approx(40, abs=1)
    assert figures["load_ff"] == pytest.approx(INN_SWITCHED_FF, abs=3)


def test_load_without_the_target_fails(tmp_path):
    deck = load_deck(tmp_path, lambda text: text.replace("vtarget target 0 {100*(1+rref_tol)}", ""))
    with pytest.raises(ValueError):
        require(parse_figures(run(deck)), LOAD_FIGURES)


def test_load_without_the_ac_run_fails(tmp_path):
    deck = load_deck(tmp_path, lambda text: text.replace("  ac lin 1 1.28e9 1.28e9", ""))
    with pytest.raises(ValueError):
        require(parse_figures(run(deck)), LOAD_FIGURES)


def test_load_with_a_garbled_source_fails(tmp_path):
    deck = load_deck(tmp_path, lambda text: text.replace("rsn srcn padn 50", "rsn srcn padn fifty"))
    with pytest.raises(ValueError):
        require(parse_figures(run(deck)), LOAD_FIGURES)
