import math

import numpy as np
import pytest

from hipvue import tap1_loop

PERIOD = 1562.5e-12
HALF_PERIOD = PERIOD / 2
FIRST_EDGE = 0.3e-9
SWITCH = FIRST_EDGE + 11 * PERIOD - 250e-12
STOP = SWITCH + 10 * PERIOD
VDD = 1.2
STEP = 1e-12


def ramp(t, at, width):
    """0 before at - width/2, 1 after at + width/2, linear between."""
    return np.clip((t - at) / width + 0.5, 0.0, 1.0)


def clock(t, first):
    phase = np.mod(t - first + PERIOD / 4, PERIOD)
    return VDD * (ramp(phase, PERIOD / 4, 40e-12) - ramp(phase, 3 * PERIOD / 4, 40e-12))


def decision(t, times, values, width=60e-12):
    """CMOS level that moves to each value (+1 or -1) with its 50% point at each time."""
    level = np.full_like(t, VDD * (values[0] > 0))
    for at, old, new in zip(times[1:], values[:-1], values[1:]):
        if new != old:
            level += VDD * (new - old) / 2 * ramp(t, at, width)
    return level


def summer(t, times, values, amplitude, delay, tau):
    """First-order response, -amplitude times each decision, from delay after its 50% point."""
    level = np.full_like(t, -amplitude * values[0])
    for at, old, new in zip(times[1:], values[:-1], values[1:]):
        if new != old:
            start = at + delay
            after = t >= start
            level[after] += -amplitude * (new - old) * (1 - np.exp(-(t[after] - start) / tau))
    return level


def record(cq0_rise=250e-12, cq0_fall=250e-12, cq1_rise=250e-12, cq1_fall=250e-12,
           tau=150e-12, delay=30e-12, amplitude=0.02, stuck=None):
    """A loop that keeps the pattern + - - + on the serial stream (phase 0 takes the even bits).

    The phase left to tap 1 inverts the bit before it, so the pattern moves by one bit when the
    other phase's offset is flipped instead.
    """
    t = np.arange(0.0, STOP, STEP)
    edges = FIRST_EDGE + PERIOD * np.arange(int(STOP / PERIOD) + 2)
    pattern = np.array([1, -1, -1, 1])
    bit = np.arange(2 * edges.size)
    shift = (edges[bit // 2] + (bit % 2) * HALF_PERIOD) > SWITCH
    stream = pattern[(bit - shift) % 4]
    d0_values = stream[0::2].copy()
    d1_values = stream[1::2].copy()
    if stuck is not None:
        d1_values[stuck[0]:stuck[1]] = d1_values[stuck[0] - 1]
    d0_times = edges + np.where(d0_values > 0, cq0_rise, cq0_fall)
    d1_times = edges + HALF_PERIOD + np.where(d1_values > 0, cq1_rise, cq1_fall)
    return {
        "time": t,
        "ck0": clock(t, FIRST_EDGE),
        "ck180": clock(t, FIRST_EDGE + HALF_PERIOD),
        "d0": decision(t, d0_times, d0_values),
        "d1": decision(t, d1_times, d1_values),
        "s1": summer(t, d0_times, d0_values, amplitude, delay, tau),
        "s0": summer(t, d1_times, d1_values, amplitude, delay, tau),
        "flip_phase0": VDD * (1 - ramp(t, SWITCH, 50e-12)),
    }


def expected_margin(cq, tau=150e-12, delay=30e-12):
    return HALF_PERIOD - (cq + delay + tau * math.log(10))


def test_known_margins_on_both_edges_of_both_phases():
    result = tap1_loop.figures(record(cq0_rise=250e-12, cq0_fall=300e-12,
                                      cq1_rise=200e-12, cq1_fall=280e-12))
    assert result["tap1_loop_margin_phase0_rise_ps"] == pytest.approx(expected_margin(250e-12) * 1e12, abs=1)
    assert result["tap1_loop_margin_phase0_fall_ps"] == pytest.approx(expected_margin(300e-12) * 1e12, abs=1)
    assert result["tap1_loop_margin_phase1_rise_ps"] == pytest.approx(expected_margin(200e-12) * 1e12, abs=1)
    assert result["tap1_loop_margin_phase1_fall_ps"] == pytest.approx(expected_margin(280e-12) * 1e12, abs=1)
    assert result["tap1_loop_margin_ps"] == pytest.approx(expected_margin(300e-12) * 1e12, abs=1)
    assert result["tap1_loop_clock_to_90_ps"] == pytest.approx(
        (300e-12 + 30e-12 + 150e-12 * math.log(10)) * 1e12, abs=1)
    assert (result["tap1_loop_worst_phase"], result["tap1_loop_worst_rise"]) == (0, 0)
    assert result["tap1_step_mv"] == pytest.approx(40, abs=0.1)
    assert result["tap1_loop_broken"] == 0
    assert result["tap1_loop_periods"] >= 4 * tap1_loop.LEAST_EDGES


@pytest.mark.parametrize("slow, phase, rise", [
    ({"cq0_rise": 320e-12}, 0, 1),
    ({"cq0_fall": 320e-12}, 0, 0),
    ({"cq1_rise": 320e-12}, 1, 1),
    ({"cq1_fall": 320e-12}, 1, 0),
])
def test_worst_is_the_slow_edge_whichever_it_is(slow, phase, rise):
    result = tap1_loop.figures(record(**slow))
    assert result["tap1_loop_margin_ps"] == pytest.approx(expected_margin(320e-12) * 1e12, abs=1)
    assert (result["tap1_loop_worst_phase"], result["tap1_loop_worst_rise"]) == (phase, rise)


@pytest.mark.parametrize("tau", [80e-12, 160e-12])
def test_settling_follows_the_time_constant(tau):
    # the hold ends 8 time constants after the step at 160 ps, which leaves about 1 ps
    result = tap1_loop.figures(record(tau=tau))
    assert result["tap1_loop_margin_ps"] == pytest.approx(expected_margin(250e-12, tau=tau) * 1e12, abs=1.5)


def test_a_step_that_settles_after_the_capturing_edge_gives_a_negative_margin():
    # 90% 30 ps after the capturing edge at 781 ps: 551 + 30 + 230 ps with tau 100 ps
    late = HALF_PERIOD + 30e-12 - 30e-12 - 100e-12 * math.log(10)
    result = tap1_loop.figures(record(cq0_rise=late, cq0_fall=late, cq1_rise=late, cq1_fall=late,
                                      tau=100e-12))
    assert result["tap1_loop_margin_ps"] == pytest.approx(-30, abs=1)


def test_the_step_size_is_the_settled_one():
    result = tap1_loop.figures(record(amplitude=0.08))
    assert result["tap1_step_mv"] == pytest.approx(160, abs=0.5)


def test_a_broken_pattern_is_counted_and_fails(tmp_path, capsys):
    # phase 1 stops following phase 0 for two periods of the first half
    data = record(stuck=(7, 9))
    result = tap1_loop.figures(data)
    assert result["tap1_loop_broken"] > 0
    path = tmp_path / "tap1_loop.txt"
    write(path, data)
    assert tap1_loop.main([str(path)]) == 1
    assert "tap1_loop_margin_ps" in capsys.readouterr().out


def write(path, data, names=None):
    names = names or ["time"] + list(tap1_loop.COLUMNS)
    rows = np.column_stack([data[name] for name in names])[::5]
    lines = [" ".join(names)] + [" ".join(f"{value:.9e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def test_main_reads_the_run_folder(tmp_path, monkeypatch, capsys):
    write(tmp_path / "tap1_loop.txt", record())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert tap1_loop.main([]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["tap1_loop_margin_ps"]) == pytest.approx(expected_margin(250e-12) * 1e12, abs=1)
    assert float(printed["tap1_step_mv"]) == pytest.approx(40, abs=0.2)


def test_a_missing_column_fails(tmp_path):
    names = ["time"] + [name for name in tap1_loop.COLUMNS if name != "s1"]
    write(tmp_path / "tap1_loop.txt", record(), names)
    with pytest.raises(ValueError, match="no column s1"):
        tap1_loop.main([str(tmp_path / "tap1_loop.txt")])


def test_a_truncated_file_fails(tmp_path):
    path = tmp_path / "tap1_loop.txt"
    write(path, record())
    text = path.read_text()
    path.write_text(text[: len(text) // 2].rsplit(" ", 1)[0] + "\n")
    with pytest.raises(ValueError):
        tap1_loop.main([str(path)])


def test_a_missing_file_fails(tmp_path):
    with pytest.raises(ValueError, match="not found"):
        tap1_loop.main([str(tmp_path / "tap1_loop.txt")])


def test_a_record_without_the_second_half_fails():
    data = record()
    data["flip_phase0"] = np.full_like(data["time"], VDD)
    with pytest.raises(ValueError, match="phase 1 flipped"):
        tap1_loop.figures(data)


def test_a_loop_that_never_toggles_fails():
    data = record()
    data["d0"] = np.full_like(data["time"], VDD)
    data["d1"] = np.zeros_like(data["time"])
    with pytest.raises(ValueError, match="fewer than"):
        tap1_loop.figures(data)


def test_periods_before_the_clock_is_steady_are_left_out():
    # the first ck0 edges come 200 ps early, as while the deskew's delay settles
    data = record()
    early = data["time"] < 3.5e-9
    data["ck0"][early] = clock(data["time"][early], FIRST_EDGE - 200e-12)
    result = tap1_loop.figures(data)
    assert result["tap1_loop_margin_phase0_rise_ps"] == pytest.approx(expected_margin(250e-12) * 1e12, abs=1)
    assert result["tap1_loop_periods"] < tap1_loop.figures(record())["tap1_loop_periods"]
