from pathlib import Path

import pytest

from hipvue.spice import parse_figures, require, run

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "deser.sp"
STAND_IN = Path(__file__).parent / "cases" / "deser_div_rst_pulses.sp"
FIRST = "    let held = v(xdes.rst_div) gt $vh"
LAST = "    let div_result[1] = div_free - div_set"


def block(text):
    lines = text.splitlines()
    return lines[lines.index(FIRST):lines.index(LAST) + 1]


def pulses(folder, **values):
    text = STAND_IN.read_text()
    old = ".param vdd=1.2 tdiv=5n first=1n width=4.6875n second=0 on=1"
    assert old in text
    settings = dict(width="4.6875n", second="0", on="1")
    settings.update(values)
    deck = folder / "pulses.sp"
    deck.write_text(text.replace(old, ".param vdd=1.2 tdiv=5n first=1n " + " ".join(
        f"{name}={value}" for name, value in settings.items())))
    return require(parse_figures(run(deck)), ["resets", "pulse_ns"])


def test_stand_in_carries_the_bench_block():
    assert block(STAND_IN.read_text()) == block(BENCH.read_text())


@pytest.mark.parametrize("width, expected", [("4.6875n", 4.6875), ("3.125n", 3.125)])
def test_one_reset_and_its_width(tmp_path, width, expected):
    # the first release at 1 ns comes before div_rst and is not counted
    figures = pulses(tmp_path, width=width)
    assert figures["resets"] == 1
    assert figures["pulse_ns"] == pytest.approx(expected, abs=0.05)


def test_a_second_reset_is_counted(tmp_path):
    figures = pulses(tmp_path, second="1n")
    assert figures["resets"] == 2
    assert figures["pulse_ns"] == pytest.approx(4.6875, abs=0.05)


def test_no_reset_fails(tmp_path):
    # with no pulse the release is never found, and that measure fails the run
    with pytest.raises(ValueError):
        pulses(tmp_path, on="0")
