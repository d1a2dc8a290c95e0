import numpy as np
import pytest

from benchdecks import link_params as params
from hipvue import lane, link, prbs




def test_save_and_load_keep_every_field(tmp_path):
    original = params([0.1, 0.02], boost=5, sample_s=1.2e-9, source="test")
    original.save(tmp_path / "link.json")
    loaded = link.LinkParams.load(tmp_path / "link.json")
    assert loaded == original
    assert loaded.boost == 5


def test_old_files_without_the_new_fields_still_load(tmp_path):
    original = params([0.1])
    text = original.__dict__.copy()
    del text["boost"], text["sample_s"]
    loaded = link.LinkParams(**text)
    assert loaded.boost == 7 and loaded.sample_s == 0.0


def test_levels_of_a_clean_channel_are_the_main_cursor():
    sent, levels = link.pattern_levels(params([0.1]), lane.default_codes())
    assert np.allclose(np.abs(levels), 0.1)
    assert np.all((levels > 0) == (sent == 1))
    # the bits come in PRBS7 order
    pattern = prbs.prbs7(prbs.PERIOD)
    start = int(np.argmax([np.array_equal(np.roll(pattern, -i)[:20], sent[:20]) for i in range(prbs.PERIOD)]))
    assert np.array_equal(np.roll(pattern, -start)[:len(sent)], sent[:prbs.PERIOD])


def test_tap_cancels_its_postcursor_with_its_own_sign():
    codes = lane.default_codes()
    codes["tap1"] = 6                      # +30 mV subtracts the last decision
    _, levels = link.pattern_levels(params([0.1, 0.03]), codes)
    assert np.allclose(np.abs(levels), 0.1)
    codes["tap1"] = 32 | 6                 # sign set: adds it, so the postcursor doubles
    _, levels = link.pattern_levels(params([0.1, 0.03]), codes)
    assert np.allclose(sorted(set(np.round(np.abs(levels), 6))), [0.04, 0.16])


def test_precursor_counts_from_the_newest_symbol():
    _, levels = link.pattern_levels(params([0.02, 0.1], pre=1), lane.default_codes())
    assert sorted(set(np.round(np.abs(levels), 6))) == [0.08, 0.12]


def test_compression_follows_the_summer_transfer():
    clipped = params([0.3], transfer_linear_v=[-1.0, -0.1, 0.1, 1.0], transfer_out_v=[-0.1, -0.1, 0.1, 0.1])
    _, levels = link.pattern_levels(clipped, lane.default_codes())
    assert np.allclose(np.abs(levels), 0.1)
    # taps add after the compression, as their currents go straight to the load
    codes = lane.default_codes()
    codes["tap2"] = 4
    _, levels = link.pattern_levels(clipped, codes)
    assert sorted(set(np.round(np.abs(levels), 6))) == [0.08, 0.12]


def test_word_of_static_lines():
    assert link.BitLane(params([0.1]), pattern="ones").word(lane.default_codes()) == (0xFF, 0xFF)
    assert link.BitLane(params([0.1]), pattern="zeros").word(lane.default_codes()) == (0x00, 0x00)


def test_offsets_move_the_decisions():
    codes = lane.default_codes()
    # a data slicer whose decision point sits above the level reads a one as a zero
    high = params([0.1], data_slicer_offset_v=[0.15, 0.0])
    data, _ = link.BitLane(high, pattern="ones").word(codes)
    assert data == 0b10101010
    # the phase's offset DAC lifts the summer back above it
    codes["ofs0"] = 31
    codes["dtrim0"] = 16 | 15
    data, _ = link.BitLane(high, pattern="ones").word(codes)
    assert data == 0xFF


def test_error_slicer_follows_thr_and_its_sign():
    codes = lane.default_codes()
    codes["thr"] = 20                      # 50 mV, below the 100 mV level
    lane_model = link.BitLane(params([0.1]), pattern="ones")
    assert lane_model.word(codes) == (0xFF, 0xFF)
    codes["thr"] = 60                      # 150 mV, above it
    assert lane_model.word(codes) == (0xFF, 0x00)


def test_unknown_pattern_fails():
    with pytest.raises(ValueError):
        link.BitLane(params([0.1]), pattern="prbs9").word(lane.default_codes())
