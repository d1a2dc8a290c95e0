import numpy as np
import pytest

from hipvue import blocks, lane


def test_flip_point_of_a_clean_ramp():
    levels = np.arange(-30, 31) * 1e-3
    decisions = (levels > 7.2e-3).astype(int)
    assert blocks.flip_point(levels, decisions) == pytest.approx(7.5e-3)
    # a falling ramp gives the same point
    assert blocks.flip_point(levels[::-1], decisions[::-1]) == pytest.approx(7.5e-3)


def test_flip_point_pools_interleaved_halves():
    rise = np.arange(-30, 31, 2) * 1e-3
    fall = rise[::-1] + 1e-3
    levels = np.concatenate([rise, fall])
    assert blocks.flip_point(levels, (levels > -4.5e-3).astype(int)) == pytest.approx(-4.5e-3)


def test_flip_point_takes_alternating_decisions_near_the_flip():
    levels = np.arange(0, 40) * 1e-3
    decisions = (levels > 20e-3).astype(int)
    decisions[19], decisions[22] = 1, 0
    assert 18e-3 <= blocks.flip_point(levels, decisions) <= 22e-3


def test_flip_point_refuses_what_it_cannot_read():
    levels = np.arange(10) * 1e-3
    with pytest.raises(blocks.FlipOutsideRamp, match="never flipped"):
        blocks.flip_point(levels, np.zeros(10, dtype=int))
    with pytest.raises(blocks.FlipOutsideRamp, match="end of the ramp"):
        blocks.flip_point(levels, np.array([1] + [0] * 9))
    with pytest.raises(ValueError, match="not monotonic"):
        blocks.flip_point(np.arange(40) * 1e-3, np.tile([0, 1], 20))
    with pytest.raises(ValueError):
        blocks.flip_point(levels, np.full(10, 2))
    with pytest.raises(ValueError):
        blocks.flip_point(levels[:5], np.zeros(6, dtype=int))


def test_slicer_offsets_keep_phases_and_slicers_apart():
    levels = np.linspace(-0.06, 0.06, 12)
    decisions = {}
    for phase, (data_flip, error_flip) in enumerate(((3e-3, -8e-3), (-12e-3, 20e-3))):
        for half, shown in (("rise", levels), ("fall", levels[::-1] + 5e-3)):
            decisions[phase, half] = (shown, (shown > data_flip).astype(int), (shown > error_flip).astype(int))
    data, error = blocks.slicer_offsets(decisions)
    # pooled halves step by 5 mV or less, so each flip is found within half a step
    assert data[0] == pytest.approx(3e-3, abs=2.6e-3)
    assert data[1] == pytest.approx(-12e-3, abs=2.6e-3)
    assert error[0] == pytest.approx(-8e-3, abs=2.6e-3)
    assert error[1] == pytest.approx(20e-3, abs=2.6e-3)


def ramp_decisions(swing, flips):
    """Decisions of a clean ramp over +-swing; flips[phase] = (data flip, error flip)."""
    levels = np.linspace(-swing, swing, 12)
    result = {}
    for phase, (data_flip, error_flip) in enumerate(flips):
        for half, shown in (("rise", levels), ("fall", levels[::-1] + swing / 24)):
            result[phase, half] = (shown, (shown > data_flip).astype(int), (shown > error_flip).astype(int))
    return result


def test_a_flip_outside_the_ramp_sends_one_wider_run(monkeypatch):
    runs = []
    flips = ((-8e-3, 1e-3), (55e-3, -2e-3))       # phase 1's data slicer beyond 40 mV

    def run_ramp(corner, dc_gain, swing, half_ui, name):
        runs.append((swing, half_ui, name))
        return ramp_decisions(swing, flips), [1e-3, -1e-3]

    monkeypatch.setattr(blocks, "run_ramp", run_ramp)
    data, error, squelched = blocks.measure_slicers(None, 1.4)
    assert runs == [(blocks.RAMP_SUMMER_V, blocks.RAMP_UI, "blocks_ramp"),
                    (2 * blocks.RAMP_SUMMER_V, 2 * blocks.RAMP_UI, "blocks_ramp_wide")]
    # the wider run keeps the slope, so its levels are as fine as the first run's
    assert runs[1][0] / runs[1][1] == pytest.approx(runs[0][0] / runs[0][1])
    assert data[1] == pytest.approx(55e-3, abs=8e-3) and error[1] == pytest.approx(-2e-3, abs=8e-3)
    assert squelched == [1e-3, -1e-3]


def test_flips_inside_the_ramp_take_one_run(monkeypatch):
    runs = []

    def run_ramp(corner, dc_gain, swing, half_ui, name):
        runs.append(name)
        return ramp_decisions(swing, ((-8e-3, 1e-3), (3e-3, -2e-3))), [0.0, 0.0]

    monkeypatch.setattr(blocks, "run_ramp", run_ramp)
    data, error, _ = blocks.measure_slicers(None, 1.4)
    assert runs == ["blocks_ramp"]
    assert data[0] == pytest.approx(-8e-3, abs=4e-3) and error[0] == pytest.approx(1e-3, abs=4e-3)


def test_a_flip_outside_the_wider_ramp_fails(monkeypatch):
    def run_ramp(corner, dc_gain, swing, half_ui, name):
        return ramp_decisions(swing, ((-8e-3, 1e-3), (0.2, -2e-3))), [0.0, 0.0]

    monkeypatch.setattr(blocks, "run_ramp", run_ramp)
    with pytest.raises(blocks.FlipOutsideRamp):
        blocks.measure_slicers(None, 1.4)


def test_garbled_decisions_are_not_widened(monkeypatch):
    runs = []

    def run_ramp(corner, dc_gain, swing, half_ui, name):
        runs.append(name)
        decisions = ramp_decisions(swing, ((-8e-3, 1e-3), (3e-3, -2e-3)))
        levels, data, error = decisions[0, "rise"]
        decisions[0, "rise"] = (levels, np.tile([0, 1], 6), error)
        decisions[0, "fall"] = (decisions[0, "fall"][0], np.tile([1, 0], 6), decisions[0, "fall"][2])
        return decisions, [0.0, 0.0]

    monkeypatch.setattr(blocks, "run_ramp", run_ramp)
    with pytest.raises(ValueError, match="not monotonic"):
        blocks.measure_slicers(None, 1.4)
    assert runs == ["blocks_ramp"]


def test_sign_magnitude_table():
    bits = [1e-3, 2e-3, 4e-3, 8e-3, 16e-3]
    table = blocks.sign_magnitude_table(bits, 6, 31e-3, -62e-3 * 0.5, "tap")
    assert len(table) == 64
    assert table[5] == pytest.approx(5e-3)
    assert table[31] == pytest.approx(31e-3)
    # sign bit set: the measured negative full scale, the same bits
    assert table[32 + 5] == pytest.approx(-5e-3)
    assert table[63] == pytest.approx(-31e-3)


def test_crossed_sign_gives_a_table_of_the_other_sign():
    bits = [-1e-3, -2e-3, -4e-3, -8e-3, -16e-3]
    table = blocks.sign_magnitude_table(bits, 6, -31e-3, 31e-3, "tap")
    assert table[5] == pytest.approx(-5e-3)
    assert table[32 + 5] == pytest.approx(5e-3)


def test_nearest_signed_code_reads_the_measured_table():
    table = blocks.sign_magnitude_table([1e-3, 2e-3, 4e-3, 8e-3, 16e-3], 6, 31e-3, -31e-3, "tap")
    assert blocks.nearest_signed_code(0.0102, table) == 10
    assert blocks.nearest_signed_code(-0.0102, table) == 32 + 10
    crossed = [-v for v in table]
    assert blocks.nearest_signed_code(0.0102, crossed) == 32 + 10


def test_sign_magnitude_table_refuses_a_bad_dac():
    bits = [1e-3, 2e-3, 4e-3, 8e-3, 16e-3]
    with pytest.raises(ValueError, match="same way"):
        blocks.sign_magnitude_table([1e-3, -2e-3, 4e-3, 8e-3, 16e-3], 6, 27e-3, -27e-3, "tap")
    with pytest.raises(ValueError, match="full scale"):
        blocks.sign_magnitude_table(bits, 6, 62e-3, -31e-3, "tap")
    with pytest.raises(ValueError, match="sign set"):
        blocks.sign_magnitude_table(bits, 6, 31e-3, 31e-3, "tap")
    with pytest.raises(ValueError):
        blocks.sign_magnitude_table(bits[:4], 6, 15e-3, -15e-3, "tap")


def test_unsigned_table():
    table = blocks.unsigned_table([2.5e-3 * (1 << b) for b in range(7)], 317.5e-3, "thr")
    assert len(table) == 128
    assert table[40] == pytest.approx(100e-3)
    with pytest.raises(ValueError):
        blocks.unsigned_table([2.5e-3 * (1 << b) for b in range(7)], 158e-3, "thr")


def test_static_transfer_of_a_tanh_stage():
    vin = np.linspace(-0.6, 0.6, 121)
    vout = 0.3 * np.tanh(vin / 0.25) + 0.004
    linear, out = blocks.static_transfer(vin, vout)
    assert out[60] == pytest.approx(0.0, abs=1e-12)
    assert linear[-1] == pytest.approx(1.2 * 0.6, rel=0.01)
    assert out[-1] == pytest.approx(0.3 * np.tanh(2.4), rel=1e-6)
    with pytest.raises(ValueError):
        blocks.static_transfer(vin, -vout)


class FakeCorner:
    def __init__(self, folder):
        self.dir = folder
        self.header = "header.spice"
        self.netlist = "cells.spice"
        self.vdd = 1.2
        self.vcm = 0.6
        self.iref_scale = 1.0


def test_decks_instantiate_the_equaliser_before_any_other_device(tmp_path):
    # ngspice draws mismatch in netlist order, so rx_eq must be the first instance that draws
    corner = FakeCorner(tmp_path)
    for lines in (blocks.equaliser_deck(corner), blocks.noise_deck(corner, [7]), blocks.ramp_deck(corner, 1.4)[0]):
        instances = [line.split()[0] for line in lines if line[:1].lower() == "x"]
        assert instances[0] == "xeq"
        assert lines[0].startswith("* Hipvue")
        # straight to source stepping, and no nodeset cards
        assert blocks.SOURCE_STEPPING in lines
        assert not any(line.startswith(".nodeset") for line in lines)


def test_ramp_deck_caps_its_step_under_the_regeneration(tmp_path):
    lines = blocks.ramp_deck(FakeCorner(tmp_path), 1.4)[0]
    assert blocks.RAMP_OPTIONS in lines
    tran = next(line for line in lines if line.startswith("tran "))
    assert float(tran.split()[4]) == pytest.approx(blocks.RAMP_STEP) and blocks.RAMP_STEP <= 40e-12


def test_time_average_weights_by_time_not_by_points():
    # a 1 V pulse over the second quarter, sampled finely around its edges only
    t = np.concatenate((np.linspace(0, 0.24, 3), np.linspace(0.25, 0.5, 200), np.linspace(0.51, 1.0, 3)))
    v = np.where((t >= 0.25) & (t <= 0.5), 1.0, 0.0)
    assert np.mean(v) > 0.9
    assert blocks.time_average(t, v, 0.0, 1.0) == pytest.approx(0.25, abs=0.02)
    # a window inside the pulse, and one before it
    assert blocks.time_average(t, v, 0.3, 0.45) == pytest.approx(1.0)
    assert blocks.time_average(t, v, 0.0, 0.2) == pytest.approx(0.0)
    # a ramp averages to its midpoint
    assert blocks.time_average([0.0, 2.0], [1.0, 3.0], 0.5, 1.5) == pytest.approx(2.0)


def test_time_average_refuses_garbled_input():
    t = np.linspace(0, 1, 11)
    with pytest.raises(ValueError):
        blocks.time_average(t, np.ones(11), 0.5, 1.5)
    with pytest.raises(ValueError):
        blocks.time_average(t, np.ones(11), 0.6, 0.4)
    with pytest.raises(ValueError):
        blocks.time_average(t[::-1], np.ones(11), 0.2, 0.4)
    with pytest.raises(ValueError):
        blocks.time_average(t, np.ones(10), 0.2, 0.4)
    bad = np.ones(11)
    bad[3] = np.nan
    with pytest.raises(ValueError):
        blocks.time_average(t, bad, 0.2, 0.4)


def test_ramp_deck_spans_the_summer_range(tmp_path):
    lines, top, end, stop = blocks.ramp_deck(FakeCorner(tmp_path), 2.0)
    ramp = next(line for line in lines if line.startswith("vramp"))
    assert f"{blocks.RAMP_SUMMER_V / 2.0:.6g}" in ramp
    assert top - blocks.RAMP_START == pytest.approx(blocks.RAMP_UI * lane.UI)
    assert end < stop
    # a wider run: twice the swing at the pads over twice the time
    lines, top, end, stop = blocks.ramp_deck(FakeCorner(tmp_path), 2.0, 0.08, 38)
    ramp = next(line for line in lines if line.startswith("vramp"))
    assert " 0.04 " in ramp and " -0.04 " in ramp
    assert end - top == pytest.approx(38 * lane.UI)


def flat_blocks(noise_codes, gains=None):
    """Blocks whose CTLE code b gives a flat response of gain 0.1 (b + 1), linear DAC tables."""
    f = np.logspace(6, 10, 41)
    gains = gains or [0.1 * (b + 1) for b in range(8)]
    steps = [0.005 * m for m in range(32)]
    return blocks.Blocks(
        corner="tt", vcm=0.6, ctle_cm_v=0.85, summer_cm_v=0.85, dc_gain=0.8,
        responses=[(f, np.full(f.size, gain, dtype=complex)) for gain in gains],
        noise_rms_v=[1e-3 if b in noise_codes else float("nan") for b in range(8)],
        summer_offset_v=[0.0, 0.0], squelch_offset_v=[0.0, 0.0],
        ofs_v=[[0.001 * m for m in range(32)] + [-0.001 * m for m in range(32)]] * 2,
        thr_v=[0.0025 * m for m in range(128)],
        dtrim_v=[[0.002 * m for m in range(16)] + [-0.002 * m for m in range(16)]] * 2,
        tap1_v=steps + [-v for v in steps], tap2_v=steps + [-v for v in steps], linear_v=10.0,
        data_slicer_offset_v=[0.0, 0.0], error_slicer_offset_v=[0.0, 0.0])


def test_mode_codes_of_the_channels():
    assert blocks.mode_boost("flex") == 2
    assert blocks.mode_boost("cable") == 7
    assert blocks.mode_boost("cable25") == 7
    with pytest.raises(ValueError):
        blocks.mode_boost("pinned")


def test_link_params_take_the_mode_code_not_the_best_one():
    flex, info = blocks.link_params("flex", flat_blocks((2,)))
    # the widest eye is at the highest gain, code 7, but the short-channel mode applies 2
    assert info["best_boost"] == 7
    assert info["boost"] == flex.boost == 2
    assert info["excursion_v"] == pytest.approx(info["excursions_v"][2])
    # the cursors are those of code 2's gain, 0.3, not 0.8
    _, unit = blocks.link_params("flex", flat_blocks((2,), [1.0] * 8))
    assert info["main_v"] == pytest.approx(0.3 * unit["main_v"], rel=1e-6)
    cable, _ = blocks.link_params("cable", flat_blocks((7,)))
    assert cable.boost == 7
    # no noise at the mode's code is refused
    with pytest.raises(ValueError, match="no noise"):
        blocks.link_params("flex", flat_blocks((7,)))
