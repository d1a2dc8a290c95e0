from pathlib import Path

import pytest

from hipvue.spice import parse_figures, require, run

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "slicer.sp"
STAND_IN = Path(__file__).parent / "cases" / "slicer_search_comparators.sp"
FIRST = "* Decision points by bisection: each step is one evaluation from rest, and an"
LAST = "print thr_trip_mv thr_gain"
FIGURES = ["offset_data_mv", "offset_error_mv", "offset_ramp_mv", "offset_diff_mv", "dtrim_margin_mv",
           "thr_trip_mv", "thr_gain"]


def block(text):
    lines = text.splitlines()
    return lines[lines.index(FIRST):lines.index(LAST) + 1]


def search(folder, data=0.0123, error=-0.0071, ramp=0.005):
    text = STAND_IN.read_text()
    old = ".param point_d=0.0123 point_e=-0.0071 point_r=0.005"
    assert old in text
    deck = folder / "search.sp"
    deck.write_text(text.replace(old, f".param point_d={data} point_e={error} point_r={ramp}"))
    return require(parse_figures(run(deck)), FIGURES)


def test_stand_in_carries_the_bench_block():
    assert block(STAND_IN.read_text()) == block(BENCH.read_text())


def test_known_decision_points(tmp_path):
    figures = search(tmp_path)

    # 0.25 mV steps for the offsets; thr code 20 is 50 mV here, so xr trips at 55 mV
    assert figures["offset_data_mv"] == pytest.approx(12.3, abs=0.3)
    assert figures["offset_error_mv"] == pytest.approx(-7.1, abs=0.3)
    assert figures["offset_ramp_mv"] == pytest.approx(5.0, abs=0.3)
    assert figures["offset_diff_mv"] == pytest.approx(19.4, abs=0.5)
    assert figures["dtrim_margin_mv"] == pytest.approx(64 - 19.4, abs=0.5)
    assert figures["thr_trip_mv"] == pytest.approx(55.0, abs=0.1)
    assert figures["thr_gain"] == pytest.approx(1.0, abs=0.01)


def test_difference_takes_the_sign_of_data_less_error(tmp_path):
    # the same two points the other way round
    figures = search(tmp_path, data=-0.0071, error=0.0123)
    assert figures["offset_data_mv"] == pytest.approx(-7.1, abs=0.3)
    assert figures["offset_diff_mv"] == pytest.approx(-19.4, abs=0.5)
    assert figures["dtrim_margin_mv"] == pytest.approx(64 - 19.4, abs=0.5)


@pytest.mark.parametrize("ramp", [0.02, -0.02])
def test_threshold_search_follows_the_offset(tmp_path, ramp):
    # the threshold pass starts from code 20 plus xr's own offset
    figures = search(tmp_path, ramp=ramp)
    assert figures["offset_ramp_mv"] == pytest.approx(1000 * ramp, abs=0.3)
    assert figures["thr_trip_mv"] == pytest.approx(50 + 1000 * ramp, abs=0.3)
    assert figures["thr_gain"] == pytest.approx(1.0, abs=0.01)


@pytest.mark.parametrize("point", [{"data": 0.1}, {"error": -0.1}, {"ramp": 0.07}])
def test_a_slicer_that_never_flips_fails(tmp_path, point):
    with pytest.raises(ValueError, match="did not flip"):
        search(tmp_path, **point)


# clock to q: the bench's timing lines on sources with known edges
EDGES = Path(__file__).parent / "cases" / "slicer_timing_edges.sp"
TIMING_FIRST = "let vh = v(vdd)[0]/2"
TIMING_LAST = "print clkq_10mv_ps clkq_10mv_rise_ps clkq_10mv_fall_ps input_mv clkq_large_ps clk_rise_ps slicer_ua"
TIMING = ["clkq_10mv_ps", "clkq_10mv_rise_ps", "clkq_10mv_fall_ps", "input_mv", "clkq_large_ps",
          "clk_rise_ps", "slicer_ua"]


def timing_block(text):
    lines = text.splitlines()
    return lines[lines.index(TIMING_FIRST):lines.index(TIMING_LAST) + 1]


def edges(folder, **delays_ps):
    text = EDGES.read_text()
    old = ".param q_rise=200p q_fall=300p qb_rise=210p qb_fall=290p e_rise=120p"
    assert old in text
    values = dict(q_rise=200, q_fall=300, qb_rise=210, qb_fall=290, e_rise=120)
    values.update(delays_ps)
    deck = folder / "edges.sp"
    deck.write_text(text.replace(old, ".param " + " ".join(f"{k}={v}p" for k, v in values.items())))
    return require(parse_figures(run(deck)), TIMING)


def test_edges_stand_in_carries_the_bench_timing_block():
    assert timing_block(EDGES.read_text()) == timing_block(BENCH.read_text())


def test_known_clock_to_q(tmp_path):
    figures = edges(tmp_path)
    assert figures["clkq_10mv_rise_ps"] == pytest.approx(210, abs=1)
    assert figures["clkq_10mv_fall_ps"] == pytest.approx(300, abs=1)
    assert figures["clkq_10mv_ps"] == pytest.approx(300, abs=1)
    assert figures["clkq_large_ps"] == pytest.approx(120, abs=1)
    assert figures["input_mv"] == pytest.approx(10, abs=0.05)
    assert figures["clk_rise_ps"] == pytest.approx(24, abs=1)
    assert figures["slicer_ua"] == pytest.approx(120, abs=0.5)


@pytest.mark.parametrize("delays, worst", [
    ({"q_rise": 330}, 330), ({"qb_rise": 330}, 330),
    ({"q_fall": 180, "qb_fall": 310}, 310), ({"q_fall": 310, "qb_fall": 180}, 310),
])
def test_the_worst_edge_is_taken_whichever_it_is(tmp_path, delays, worst):
    assert edges(tmp_path, **delays)["clkq_10mv_ps"] == pytest.approx(worst, abs=1)


def test_an_output_that_never_falls_fails(tmp_path):
    # q falls after the end of the run, so its measure fails and the figure is not printed
    with pytest.raises(ValueError):
        edges(tmp_path, q_fall=9000)


# the drawn slicer's own configuration reads clock to q with the same lines
CLKQ = ROOT / "benches" / "slicer_clkq.sp"


def test_clkq_bench_carries_the_timing_block():
    assert timing_block(CLKQ.read_text()) == timing_block(BENCH.read_text())
