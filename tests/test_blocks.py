import numpy as np
import pytest

from hipvue import blocks, deck, lane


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


def test_summer_deck_loads_the_summer_with_its_routes(tmp_path):
    lines = blocks.summer_deck(FakeCorner(tmp_path), 0.6)
    routes = [line.split() for line in lines if line.split()[-1:] == ["summer_routes"]]
    ports = blocks.subckt_ports(deck.ROOT / "spice" / "wires" / "routes.spice", "summer_routes")
    assert ports == ["inp", "inn", "fbo_p", "fbo_n", "fbs_p", "fbs_n", "outp", "outn", "vss"]
    assert [route[1:-1] for route in routes] == [["in_p", "in_n", "fo_p", "fo_n", "fs_p", "fs_n", "out_p", "out_n", "0"]]
    assert not any(line.split()[-1:] == ["dfe_summer_wires"] for line in lines)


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
        data_slicer_offset_v=[0.0, 0.0], error_slicer_offset_v=[0.0, 0.0],
        deskew_delay_s=[300e-12 + 20e-12 * n for n in range(128)], deskew_skew_s=[2e-12] * 128,
        deser_latency_s=10.5e-9)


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


def test_link_params_carry_the_pulse_the_deskew_and_the_latency():
    from hipvue import model
    measured = flat_blocks((2,))
    flex, info = blocks.link_params("flex", measured, skew_s=123e-12)
    assert flex.skew_s == 123e-12 and flex.latency_words == 2
    assert flex.clock_delay_s == measured.deskew_delay_s
    assert flex.pulse_dt_s == pytest.approx(model.PULSE_DT)
    # the pulse read at the eye centre gives the cursors of the eye centre, and covers the span
    k = np.arange(len(flex.cursors)) - flex.pre
    read = model.sampled_pulse(flex.pulse_v, flex.pulse_t0_s, flex.pulse_dt_s, flex.sample_s + k * UI)
    assert read == pytest.approx(flex.cursors, abs=1e-9)
    assert flex.pulse_t0_s <= flex.sample_s - (flex.pre + 0.5) * UI
    with pytest.raises(ValueError):
        blocks.link_params("flex", measured, skew_s=float("nan"))


def test_link_params_from_one_measured_code_leave_the_choice_out():
    measured = flat_blocks((2,))
    measured.responses = [None, None, measured.responses[2], None, None, None, None, None]
    flex, info = blocks.link_params("flex", measured)
    assert flex.boost == 2 and info["best_boost"] is None
    assert info["excursion_v"] == pytest.approx(blocks.link_params("flex", flat_blocks((2,)))[1]["excursion_v"])
    # the cable's code has its noise but no response
    measured.noise_rms_v[7] = 1e-3
    with pytest.raises(ValueError, match="no ac response"):
        blocks.link_params("cable", measured)


# deskew, deserialiser latency, the run's netlists

UI = blocks.UI


def timed_link(main=0.2, post1=0.062, post2=0.032, centre_step=40, **changes):
    """A link whose pulse runs linearly between cursors one UI apart, the main one 1 UI after
    the launch, with deskew steps of UI/40 from 300 ps and the skew that puts step centre_step
    on the eye centre."""
    from benchdecks import link_params
    centre = UI
    dt = UI / 64
    t0 = -3 * UI
    times = t0 + dt * np.arange(int(round(48 * UI / dt)))
    knots = centre + UI * np.arange(-2, 44)
    values = np.zeros(knots.size)
    values[2:5] = (main, post1, post2)
    delay = [300e-12 + n * UI / 40 for n in range(128)]
    fields = dict(pulse_v=[float(v) for v in np.interp(times, knots, values)], pulse_t0_s=t0, pulse_dt_s=dt,
                  clock_delay_s=delay, skew_s=centre - delay[centre_step], sample_s=centre, latency_words=2)
    fields.update(changes)
    return link_params([0.0, 0.0, main, post1, post2] + [0.0] * 38, pre=2, **fields)


def test_deskew_tables_pass_when_every_step_rises():
    delay = 300e-12 + 20e-12 * np.arange(128)
    checked, skew = blocks.check_deskew(delay, np.full(128, 3e-12))
    assert checked[5] == pytest.approx(400e-12) and len(skew) == 128


@pytest.mark.parametrize("garble", ["short", "flat", "falling", "nan", "negative"])
def test_deskew_tables_that_cannot_be_sampled_fail(garble):
    delay = 300e-12 + 20e-12 * np.arange(128)
    skew = np.zeros(128)
    if garble == "short":
        delay = delay[:127]
    elif garble == "flat":
        delay[70] = delay[69]
    elif garble == "falling":
        delay = delay[::-1]
    elif garble == "nan":
        skew[3] = np.nan
    else:
        delay = delay - 400e-12
    with pytest.raises(ValueError):
        blocks.check_deskew(delay, skew)


def test_subckt_ports_join_continuation_lines(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text("* cells\n.subckt other a b\n.ends\n.subckt deser d0 e0 ck0\n+ rst div_rst\n+ ck160 vdd vss\n.ends\n")
    assert blocks.subckt_ports(path, "deser") == ["d0", "e0", "ck0", "rst", "div_rst", "ck160", "vdd", "vss"]
    with pytest.raises(ValueError, match="no subcircuit"):
        blocks.subckt_ports(path, "deskew")


def test_slicer_output_changes_after_each_edge_of_its_phase():
    points = blocks.slicer_output([1, 0, 1, 1, 0, 1], parity=0, vdd=1.2)
    # phase 0 holds bits 0, 2, 4: 1, 1, 0, so it rises after edge 0 and falls after edge 4
    rise = blocks.DESER_FIRST_EDGE + blocks.DESER_SLICER_DELAY
    fall = rise + 4 * UI
    edge = blocks.DESER_EDGE / 2
    assert points == [(0.0, 0.0), (pytest.approx(rise - edge), 0.0), (pytest.approx(rise + edge), 1.2),
                      (pytest.approx(fall - edge), 1.2), (pytest.approx(fall + edge), 0.0)]
    odd = blocks.slicer_output([1, 0, 1, 1, 0, 1], parity=1, vdd=1.2)
    assert odd[1][0] == pytest.approx(rise + 3 * UI - edge)


def presented(sent, first, latency, count, first_sample=0.5e-9):
    edges = first_sample + (first + 8 * np.arange(count)) * UI + latency
    words = np.array([sent[first + 8 * w:first + 8 * w + 8] for w in range(count)])
    return edges, words


def test_word_alignment_finds_the_first_bit_and_the_latency():
    from hipvue import prbs
    sent = prbs.prbs7(prbs.PERIOD)[:48]
    for first, latency in ((16, 10.52e-9), (17, 6.3e-9)):
        edges, words = presented(sent, first, latency, 3)
        found, measured = blocks.word_alignment(edges, words, sent, 0.5e-9)
        assert found == first and measured == pytest.approx(latency, abs=1e-15)


def test_word_alignment_refuses_what_it_cannot_place():
    from hipvue import prbs
    sent = prbs.prbs7(prbs.PERIOD)[:48]
    edges, words = presented(sent, 16, 10.5e-9, 3)
    wrong = words.copy()
    wrong[1, 3] ^= 1
    with pytest.raises(ValueError, match="0 alignments"):
        blocks.word_alignment(edges, wrong, sent, 0.5e-9)
    with pytest.raises(ValueError, match="alignments"):
        blocks.word_alignment(edges, np.zeros((3, 8), dtype=int), np.zeros(48, dtype=int), 0.5e-9)
    moved = edges.copy()
    moved[2] += UI
    with pytest.raises(ValueError, match="moves"):
        blocks.word_alignment(moved, words, sent, 0.5e-9)
    with pytest.raises(ValueError):
        blocks.word_alignment(edges[:2], words[:2], sent, 0.5e-9)


def test_latency_in_whole_words_rounds_up():
    word = 8 * UI
    assert blocks.latency_words(10.52e-9) == 2
    assert blocks.latency_words(word) == 1
    assert blocks.latency_words(1.01 * word) == 2
    assert blocks.latency_words(0.2e-9) == 1
    for wrong in (0.0, -1e-9, float("nan")):
        with pytest.raises(ValueError):
            blocks.latency_words(wrong)


CELLS = """* The cells of bench model
* frontend, extracted by the project
* frontend
.subckt frontend inp inn
.ends frontend

* ctle
.subckt ctle inp inn
.ends ctle
"""


def test_an_extracted_cell_changes_the_label(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(CELLS)
    assert blocks.netlist_label(path) == "frontend extracted, every other block schematic"
    path.write_text(CELLS.replace("* frontend, extracted by the project\n", ""))
    assert blocks.netlist_label(path) == "schematic netlists"
    path.write_text(CELLS.replace("* ctle\n", "* ctle, extracted by the project\n"))
    assert blocks.netlist_label(path) == "extracted netlists"
    path.write_text("* nothing\n")
    with pytest.raises(ValueError):
        blocks.netlist_label(path)
    with pytest.raises(FileNotFoundError):
        blocks.netlist_label(tmp_path / "missing.spice")


def test_the_lane_and_model_records_carry_the_label(tmp_path):
    from hipvue import modelbench
    path = tmp_path / "cells.spice"
    path.write_text(CELLS)

    class Corner:
        vcm = 0.2
        netlist = path
    environ = {"SIGNOFF_CORNER": "tt"}
    assert lane.run_record(Corner, "cable", environ).endswith("vcm 0.2 V, frontend extracted, every other block schematic")
    path.write_text(CELLS.replace("* frontend, extracted by the project\n", ""))
    assert lane.run_record(Corner, "cable", environ).endswith("schematic netlists")
    assert modelbench.run_record(Corner).endswith("schematic netlists")


def test_instant_of_a_step_is_the_skew_plus_its_delay():
    params = timed_link()
    assert blocks.sampling_instant(params, 40) == pytest.approx(UI)
    assert blocks.sampling_instant(params, 50) == pytest.approx(1.25 * UI)
    for wrong in (-1, 128, 40.0, True):
        with pytest.raises(ValueError):
            blocks.sampling_instant(params, wrong)


def test_phase_error_is_taken_modulo_one_ui():
    params = timed_link()
    assert blocks.phase_error_ui(params, 40, UI) == pytest.approx(0.0, abs=1e-9)
    assert blocks.phase_error_ui(params, 50, UI) == pytest.approx(0.25)
    assert blocks.phase_error_ui(params, 30, UI) == pytest.approx(0.25)
    assert blocks.phase_error_ui(params, 80, UI) == pytest.approx(0.0, abs=1e-9)
    assert blocks.phase_error_ui(params, 84, UI) == pytest.approx(0.1)
    assert blocks.phase_error_ui(params, 60, UI) == pytest.approx(0.5)
    assert blocks.phase_error_ui(params, 50, 1.1 * UI) == pytest.approx(0.15)


def test_eye_centre_of_a_lone_cursor_is_its_peak_and_moves_with_it():
    params = timed_link(post1=0.0, post2=0.0)
    assert blocks.eye_centre(params) == pytest.approx(UI, abs=UI / 100)
    assert blocks.phase_error_ui(params, 40) == pytest.approx(0.0, abs=0.01)
    later = timed_link(post1=0.0, post2=0.0, pulse_t0_s=-3 * UI + 0.2 * UI)
    assert blocks.eye_centre(later) == pytest.approx(1.2 * UI, abs=UI / 100)
    assert blocks.phase_error_ui(later, 40) == pytest.approx(0.2, abs=0.01)


def test_cursors_at_an_instant_come_from_the_pulse_there():
    params = timed_link()
    k, c = blocks.cursors_at(params, blocks.sampling_instant(params, 50))
    assert c[k == 0][0] == pytest.approx(0.2 * 0.75 + 0.062 * 0.25)
    assert c[k == 1][0] == pytest.approx(0.062 * 0.75 + 0.032 * 0.25)
    assert c[k == 2][0] == pytest.approx(0.032 * 0.75)
    # one UI later the same copy of the pulse is read
    _, later = blocks.cursors_at(params, blocks.sampling_instant(params, 90))
    assert later == pytest.approx(c)
    moved = blocks.at_instant(params, blocks.sampling_instant(params, 50))
    assert moved.cursors == pytest.approx(list(c)) and moved.skew_s == params.skew_s


def test_zero_forcing_and_tap_errors_at_the_trained_instant():
    params = timed_link()
    # 62 and 32 mV at the centre on 5 mV steps; 54 and 24 mV a quarter UI later
    assert blocks.zero_forcing(params, blocks.sampling_instant(params, 40)) == (12, 6)
    assert blocks.zero_forcing(params, blocks.sampling_instant(params, 50)) == (11, 5)
    at_centre = blocks.sampling_instant(params, 40)
    assert blocks.tap_errors(params, at_centre, {"tap1": 12, "tap2": 6}) == (0, 0)
    assert blocks.tap_errors(params, at_centre, {"tap1": 14, "tap2": 6}) == (2, 0)
    assert blocks.tap_errors(params, at_centre, {"tap1": 10, "tap2": 7}) == (2, 1)
    # a tap of the wrong sign is its magnitude and the code's apart
    assert blocks.tap_errors(params, at_centre, {"tap1": 32 | 2, "tap2": 6}) == (14, 0)


def test_a_pulse_too_short_for_the_instant_fails():
    params = timed_link()
    params.pulse_v = params.pulse_v[:200]
    with pytest.raises(ValueError, match="outside the pulse"):
        blocks.cursors_at(params, blocks.sampling_instant(params, 40))


def test_an_instant_late_in_the_eye_reads_its_own_bit():
    params = timed_link(sample_s=0.7 * UI)
    late = blocks.sampling_instant(params, 56)          # 0.4 UI after the eye's middle at 1 UI
    k, c = blocks.cursors_at(params, late, centre_s=UI)
    assert c[k == 0][0] == pytest.approx(0.2 * 0.6 + 0.062 * 0.4)
    # folded about the early instant of the widest opening, it would read the bit before
    k, early = blocks.cursors_at(params, late, centre_s=0.7 * UI)
    assert early[k == 0][0] == pytest.approx(0.2 * 0.4)


def test_link_params_at_a_code_written_in_place_of_the_modes():
    cable, info = blocks.link_params("cable", flat_blocks((3,)), boost=3)
    assert cable.boost == info["boost"] == 3
    assert info["main_v"] == pytest.approx(0.4 * blocks.link_params("cable", flat_blocks((3,), [1.0] * 8), boost=3)[1]["main_v"])
    with pytest.raises(ValueError, match="no noise"):
        blocks.link_params("cable", flat_blocks((3,)))
