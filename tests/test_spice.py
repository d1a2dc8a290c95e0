from pathlib import Path

import numpy as np
import pytest

from hipvue.spice import parse_figure_lists, parse_figures, read_wrdata, require, run

CASES = Path(__file__).parent / "cases"

RC_DECK = """rc step for the reader
v1 a 0 pulse(0 1 0 200p 200p 1n 2n)
r1 a b 1k
c1 b 0 1p
.control
tran 100p 1n
set wr_singlescale
set wr_vecnames
wrdata rc.txt v(a) v(b) i(v1)
meas tran t_half when v(b)=0.25 rise=1
{extra}
echo "swing = 0.75"
.endc
.end
"""


def write_deck(folder, extra=""):
    deck = folder / "rc.sp"
    deck.write_text(RC_DECK.format(extra=extra))
    return deck


# wrdata reader

def test_wrdata_columns():
    data = read_wrdata(CASES / "spice_wrdata_tran.txt")
    assert list(data) == ["time", "v(a)", "v(b)", "i(v1)"]
    assert data["time"] == pytest.approx([0, 1e-13, 2e-13, 4e-13, 8e-13, 1.6e-12])
    assert data["v(a)"][-1] == pytest.approx(8e-3)
    assert data["i(v1)"][1] == pytest.approx(-4.99950005e-07)


@pytest.mark.parametrize(
    "name",
    [
        "spice_wrdata_truncated.txt",
        "spice_wrdata_text.txt",
        "spice_wrdata_complex.txt",
        "spice_wrdata_noheader.txt",
        "spice_nonexistent.txt",
    ],
)
def test_wrdata_bad_files_raise(name):
    with pytest.raises(ValueError):
        read_wrdata(CASES / name)


@pytest.mark.parametrize(
    "text",
    ["", "\n \n", " time  v(a) \n", " time v(a)\n 0 nan\n", " time v(a)\n 0 1\n 1 2 3\n"],
)
def test_wrdata_short_or_garbled_raises(tmp_path, text):
    path = tmp_path / "out.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        read_wrdata(path)


# figures

def test_figures_from_a_log():
    figures = parse_figures((CASES / "spice_log_figures.txt").read_text())
    assert figures == {
        "tdiff": pytest.approx(6.936869e-10),
        "vavg": pytest.approx(4.073798e-01),
        "vmax": pytest.approx(7.180936e-01),
        "tw": pytest.approx(2.949840e-09),
        "qq": pytest.approx(-7.17865e-13),
        "errors": 0.0,
        "eye_height_mv": 52.5,
    }


def test_failed_measure_is_missing_even_if_echoed():
    # a failed meas keeps its old value, so an echo of it must not count
    figures = parse_figures((CASES / "spice_log_figures.txt").read_text())
    assert require(figures, ["errors", "tw"]) == {"errors": 0.0, "tw": pytest.approx(2.94984e-9)}
    with pytest.raises(ValueError, match="tbad"):
        require(figures, ["errors", "tbad"])


def test_conflicting_figures_raise():
    with pytest.raises(ValueError):
        parse_figures("errors = 0\nerrors = 3\n")
    assert parse_figures("errors = 0\nerrors = 0.0\n") == {"errors": 0.0}
    assert parse_figure_lists("gdc = 1\ngdc = 2\n") == {"gdc": [1.0, 2.0]}


def test_non_finite_figure_is_refused():
    figures = parse_figures("eye_height_mv = nan\n")
    with pytest.raises(ValueError):
        require(figures, ["eye_height_mv"])


# ngspice runs

def test_run_and_read_back(tmp_path):
    deck = write_deck(tmp_path)
    log = run(deck, outputs=["rc.txt"])
    figures = require(parse_figures(log), ["t_half", "swing"])
    data = read_wrdata(tmp_path / "rc.txt")

    # v(b) reaches 0.25 V as the RC follows the 200 ps ramp and then 1 V
    assert list(data) == ["time", "v(a)", "v(b)", "i(v1)"]
    assert data["time"][-1] == pytest.approx(1e-9)
    assert figures["t_half"] == pytest.approx(np.interp(0.25, data["v(b)"], data["time"]), rel=1e-3)
    assert figures["swing"] == 0.75
    assert np.all(data["i(v1)"][1:] < 0)
    assert (tmp_path / "rc.log").read_text() == log


def test_run_removes_stale_output(tmp_path):
    deck = write_deck(tmp_path, extra="wrdata late.txt v(nosuch)")
    (tmp_path / "late.txt").write_text(" time v(x)\n 0 1\n")
    with pytest.raises(ValueError, match="no such vector"):
        run(deck, outputs=["rc.txt", "late.txt"])
    assert not (tmp_path / "late.txt").exists()


def test_run_missing_output_raises(tmp_path):
    deck = write_deck(tmp_path)
    with pytest.raises(ValueError, match="wrote no"):
        run(deck, outputs=["rc.txt", "never.txt"])


def test_run_failed_measure(tmp_path):
    deck = write_deck(tmp_path, extra="meas tran t_never when v(b)=5 rise=1")
    with pytest.raises(ValueError, match="t_never"):
        run(deck)
    figures = parse_figures(run(deck, may_fail=["t_never"]))
    assert "t_never" not in figures and "t_half" in figures


def test_run_nonzero_exit_raises(tmp_path):
    deck = write_deck(tmp_path)
    deck.write_text(deck.read_text().replace("c1 b 0 1p", "x1 b 0 nosub"))
    with pytest.raises(ValueError, match="exited"):
        run(deck)


def test_run_step_limit_voids_the_run(tmp_path):
    deck = write_deck(tmp_path)
    with pytest.raises(ValueError, match="step limit"):
        run(deck, timeout_steps=20)
    run(deck, timeout_steps=10000)


def test_run_missing_deck_raises(tmp_path):
    with pytest.raises(ValueError):
        run(tmp_path / "absent.sp")
