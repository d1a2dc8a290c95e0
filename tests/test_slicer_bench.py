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
