import json
import shutil

import pytest

from hipvue import link
from hipvue import logicbench as bench
from hipvue.link import LinkParams


def pack(fields):
    value = 0
    shift = 0
    for name, width in bench.LANE_FIELDS:
        value |= fields.get(name, 0) << shift
        shift += width
    return value


def test_decode_lane_places_every_field():
    fields = {"trim": 0x13, "boost": 5, "tap1": 0x25, "tap2": 0x03, "ofs0": 0x22, "ofs1": 0x04,
              "dtrim0": 0x13, "dtrim1": 0x05, "thr": 99, "thr_neg": 1, "squelch": 0,
              "phase": 0x45, "cal_clk": 1, "cal_swap": 0, "locked": 1, "timeout": 0, "cal_fail": 1,
              "state": 8, "div_rst": 1}
    assert bench.decode_lane(pack(fields)) == fields
    # one bit at a time lands in one field only
    for name, width in bench.LANE_FIELDS:
        decoded = bench.decode_lane(pack({name: 1 << (width - 1)}))
        assert [n for n, v in decoded.items() if v] == [name]
    assert sum(width for _, width in bench.LANE_FIELDS) == 68
    # the codes, phase last, fill the low bits that the bench's code cache looks at
    code_bits = sum(width for name, width in bench.LANE_FIELDS if name in bench.CODE_NAMES)
    assert code_bits == bench.CODE_BITS
    assert bench.decode_lane(1 << 57)["phase"] == 64


def test_unknown_bits_counts_x_and_z_by_bit():
    values = {"tap1": "0x10z1", "locked": "0", "thr": "1111111"}
    assert bench.unknown_bits(values) == {("tap1", 4), ("tap1", 1)}
    assert bench.unknown_bits({"a": "01", "b": "1"}) == set()
    assert len(bench.unknown_bits({"a": "xx", "b": "Z"})) == 3


def test_unknown_bits_refuses_garbled_values():
    with pytest.raises(ValueError):
        bench.unknown_bits({"tap1": ""})
    with pytest.raises(ValueError):
        bench.unknown_bits({"tap1": "01q1"})


def test_lock_time_from_cycles():
    # ck160 is 6.25 ns: 16000 cycles are 100 us, not 50 or 200
    assert bench.cycles_to_us(16000) == pytest.approx(100.0)
    assert bench.cycles_to_us(0) == 0
    assert bench.cycles_to_us(None) is None
    with pytest.raises(ValueError):
        bench.cycles_to_us(-1)


def test_first_rise_needs_a_low_before():
    assert bench.first_rise([0, 0, 1, 1, 0, 1]) == 2
    assert bench.first_rise([1, 1, 0, 1]) == 3
    assert bench.first_rise([0, 0, 0]) is None
    with pytest.raises(ValueError):
        bench.first_rise([0, None, 1])


def test_status_fields():
    status = 1 | 0 << 1 | 1 << 2 | 6 << 3 | 0b10001 << 7
    fields = bench.status_fields(status)
    assert fields == {"locked": True, "timeout": False, "cal_fail": True, "state": "adapt",
                      "saturated": ["tap1", "thr"], "mode": "short", "trained": [],
                      "no_usable_step": False}
    assert bench.status_fields(2 | 8 << 3)["state"] == "locked"
    assert bench.status_fields(5 << 3)["state"] == "scan"
    assert bench.status_fields(2)["timeout"]
    # mode in bit 12, the short-channel bank in bit 13 and the long-channel one in bit 14
    assert bench.status_fields(1 << 12)["mode"] == "long"
    assert bench.status_fields(1 << 13)["trained"] == ["short"]
    assert bench.status_fields(1 << 14)["trained"] == ["long"]
    assert bench.status_fields(3 << 13)["trained"] == ["short", "long"]
    assert bench.status_fields(1 << 15)["no_usable_step"]
    # states 9 to 15 do not exist
    with pytest.raises(ValueError):
        bench.status_fields(9 << 3)


def test_scan_fields():
    assert bench.scan_fields(0x100 | 93) == {"step": 93, "usable": True}
    assert bench.scan_fields(93) == {"step": 93, "usable": False}


def step_run(steps, start=0, spacing=2):
    return [(start + spacing * i, step) for i, step in enumerate(steps)]


def test_phase_faults_passes_one_step_a_word():
    assert bench.phase_faults(step_run([0, 1, 2, 3, 2, 1])) == []
    assert bench.phase_faults(step_run([5])) == []
    # the first sample is where the record starts, not a change
    assert bench.phase_faults([(0, 0), (1, 1), (3, 2)]) == []


def test_phase_faults_names_each_kind_of_miss():
    # two steps at once, in both directions
    assert any("2 steps" in r for r in bench.phase_faults(step_run([4, 6])))
    assert any("2 steps" in r for r in bench.phase_faults(step_run([6, 4])))
    # a carry flips several bits and is still one step
    assert bench.phase_faults([(0, 63), (2, 64), (4, 63)]) == []
    # two changes one ck160 cycle apart
    assert any("one word" in r for r in bench.phase_faults([(0, 0), (2, 1), (3, 2)]))
    with pytest.raises(ValueError):
        bench.phase_faults([(4, 0), (4, 1)])


def test_pulses_and_their_widths():
    assert bench.pulses([(0, 0), (100, 1), (101, 0)], 500) == [(100, 1)]
    assert bench.pulses([(0, 0), (100, 1), (103, 0), (200, 1)], 210) == [(100, 3), (200, 10)]
    assert bench.pulses([(0, 0)], 50) == []
    with pytest.raises(ValueError):
        bench.pulses([(0, 0), (5, 2)], 10)


def test_adapt_dwells_after_failed_checks_only():
    states = [(0, "ctle"), (10, "adapt"), (500, "check"), (600, "adapt"), (602, "check"),
              (700, "adapt"), (900, "check"), (1000, "locked")]
    # the adapt from ctle is not after a failed check; 2 and 200 ck160 cycles are 1 and 100 words
    assert bench.adapt_dwells(states) == [1.0, 100.0]
    assert bench.judge_r21({"adapt_dwells": [1.0, 100.0]})
    assert bench.judge_r21({"adapt_dwells": [100.0, 1.0]})
    assert bench.judge_r21({"adapt_dwells": [100.0, 50.0]}) == []
    assert bench.judge_r21({"adapt_dwells": []})


def test_channel_modes_and_their_reset_codes():
    assert bench.mode_registers("flex") == {"mode": 0}
    assert bench.mode_registers("cable") == {"mode": 1}
    assert bench.mode_registers("cable25") == {"mode": 1}
    # CTLE holds the short-channel code in [2:0] and the long-channel code in [6:4]
    assert bench.RESET_VALUES["ctle"] == 0x72
    assert bench.RESET_VALUES["mode"] == 0
    with pytest.raises(ValueError):
        bench.channel_mode("pinned")


def result(**changes):
    base = {"locked": True, "lock_time_us": 40.0, "timeout": False, "cal_fail": False,
            "codes": {"trim": 17}, "saturated": [], "errors": 0, "mode": "long",
            "lock_boost": 7, "link_boost": 7}
    base.update(changes)
    return base


def test_judge_each_kind_in_both_outcomes():
    assert bench.judge("locks", result()) == []
    assert bench.judge("locks", result(locked=False, lock_time_us=None))
    assert bench.judge("locks", result(errors=3))
    assert bench.judge("locks", result(saturated=["thr"]))
    assert bench.judge("locks", result(cal_fail=True))
    assert bench.judge("cal_fail_locks", result(cal_fail=True, codes={"trim": 16})) == []
    assert bench.judge("cal_fail_locks", result(cal_fail=True, codes={"trim": 17}))
    assert bench.judge("cal_fail_locks", result(codes={"trim": 16}))
    timed_out = result(locked=False, lock_time_us=None, timeout=True)
    assert bench.judge("times_out", timed_out) == []
    assert bench.judge("times_out", result(timeout=True))
    assert bench.judge("times_out", result(locked=False, lock_time_us=None))
    assert bench.judge("thr_pinned", dict(timed_out, saturated=["thr"])) == []
    assert bench.judge("thr_pinned", timed_out)


def test_judge_wants_the_code_of_the_mode_at_lock():
    short = result(mode="short", lock_boost=2, link_boost=2)
    assert bench.judge("locks", short) == []
    # the long-channel code in the short-channel mode, and the reverse
    assert bench.judge("locks", result(mode="short", lock_boost=7, link_boost=2))
    assert bench.judge("locks", result(mode="long", lock_boost=2, link_boost=7))
    # a link made at another code than the mode applies
    assert bench.judge("locks", result(mode="short", lock_boost=2, link_boost=3))


CODES = {"trim": 17, "boost": 2, "tap1": 34, "tap2": 1, "ofs0": 33, "ofs1": 0, "dtrim0": 1,
         "dtrim1": 1, "thr": 49, "thr_neg": 0, "squelch": 0}


def mode_step(channel, mode, lock_us=30.0, trained=(), **changes):
    code = bench.CTLE_CODES["long" if mode else "short"]
    step = {"channel": channel, "mode": mode, "lock_us": lock_us, "timeout_us": None,
            "lock_boost": code, "link_boost": code, "ctle_codes": dict(CODES, boost=code),
            "changes": [[100, "boost"], [100, "tap1"]], "lock_codes": dict(CODES, boost=code),
            "kept_lock": True, "errors": 0,
            "status": {"locked": True, "timeout": False, "cal_fail": False, "state": "locked",
                       "saturated": [], "mode": "long" if mode else "short",
                       "trained": list(trained)}}
    step.update(changes)
    return step


def mode_run(changes=None):
    # the flex locks from reset, the cable after a switch, the flex again from its bank
    # (thr 74 adapted shows as 49 in lock at K = 172), and the 25 dB cable times out
    steps = [mode_step("flex", 0, 60.0, changes=None),
             mode_step("cable", 1, 45.0, ["short"]),
             mode_step("flex", 0, 27.0, ["short", "long"], ctle_codes=dict(CODES, thr=74)),
             mode_step("cable25", 1, None, ["short", "long"], timeout_us=40.05, lock_codes=None,
                       kept_lock=None, errors=None)]
    steps[3]["status"].update(locked=False, timeout=True, state="adapt")
    for (index, key), value in (changes or {}).items():
        steps[index][key] = value
    return {"steps": steps}


def test_judge_modes_passes_a_good_run_and_names_each_miss():
    assert bench.judge_modes(mode_run()) == {"mode_switch": [], "mode_switch_back": [],
                                             "mode_timeout": []}
    missed = {
        (1, "lock_us"): None,                                   # the cable never relocked
        (1, "lock_boost"): 2,                                   # the short-channel code kept
        (1, "kept_lock"): False,                                # the same mode dropped lock
        (2, "ctle_codes"): dict(CODES, tap1=35, thr=74),        # another tap 1 loaded
        (2, "lock_us"): 61.0,                                   # no faster than from reset
        (2, "changes"): [[100, "boost"], [102, "tap1"]],        # codes on two edges
        (3, "timeout_us"): 0.1,                                 # the time-out not restarted
        (3, "lock_us"): 20.0,                                   # the 25 dB cable locked
    }
    case = {1: "mode_switch", 2: "mode_switch_back", 3: "mode_timeout"}
    for (index, key), value in missed.items():
        verdicts = bench.judge_modes(mode_run({(index, key): value}))
        assert verdicts[case[index]], (index, key)
        assert not any(v for name, v in verdicts.items() if name != case[index]), (index, key)
    with pytest.raises(ValueError):
        bench.judge_modes({"steps": mode_run()["steps"][:3]})


def test_judge_modes_after_a_step_that_never_locked():
    # the cable never relocks, so the test stopped there and the later cases never ran
    steps = mode_run({(1, "lock_us"): None})["steps"][:2]
    verdicts = bench.judge_modes({"steps": steps})
    assert all(verdicts[name] for name in ("mode_switch", "mode_switch_back", "mode_timeout"))
    assert "not run" in verdicts["mode_timeout"][0]
    # the flex never locks from reset
    verdicts = bench.judge_modes({"steps": mode_run({(0, "lock_us"): None})["steps"][:1]})
    assert all(verdicts.values())
    assert set(bench.modes_summary({"steps": steps})) == set(verdicts)


def test_restored_scales_thr_as_the_lock_check_shows_it():
    # 74 * 172 / 256 = 49.7, shown as 49; 75 would show as 50
    assert bench.restored(CODES, dict(CODES, thr=74), 172) == []
    assert bench.restored(CODES, dict(CODES, thr=75), 172)
    assert bench.restored(CODES, dict(CODES, ofs1=32, thr=74), 172)
    assert bench.restored(None, CODES, 200)


def test_switch_edges_in_both_orders():
    assert bench.switch_edges([[7, "boost"], [7, "thr"]]) == []
    assert bench.switch_edges([[7, "boost"], [9, "thr"]])
    assert bench.switch_edges([[9, "thr"], [7, "boost"]])
    assert bench.switch_edges([[7, "thr"], [7, "thr"]])
    assert bench.switch_edges([[7, "boost"], [7, "trim"]])
    assert bench.switch_edges(None)


def test_bringup_config_refuses_unknown_register(tmp_path):
    params = bench.CASES / "link_tt_cable.json"
    with pytest.raises(ValueError):
        bench.bringup_config(params, registers={"k": 100})
    config = bench.bringup_config(params, registers={"lock_k": 100})
    assert config["registers"] == {"lock_k": 100}
    with pytest.raises(FileNotFoundError):
        bench.bringup_config(tmp_path / "missing.json")


def test_case_files_load_and_name_their_source():
    for name in ("cable", "flex", "cable25", "pinned", "dfe"):
        params = LinkParams.load(bench.CASES / f"link_tt_{name}.json")
        assert "link_tt_generate.py" in params.source
        assert len(params.thr_v) == 128 and len(params.tap1_v) == 64
        assert len(params.clock_delay_s) == 128 and params.pulse_v and params.latency_words == 2


def test_simulator_is_present():
    # the bench must fail, never skip, without its simulator and cocotb
    assert shutil.which("iverilog") and shutil.which("vvp")
    import cocotb  # noqa: F401
    import cocotb_tools.runner  # noqa: F401


def test_simulate_fails_when_the_test_does_not_finish(tmp_path, monkeypatch):
    class Runner:
        def test(self, **kwargs):
            xml = tmp_path / "results.xml"
            xml.write_text('<testsuites><testsuite name="x"><testcase name="bringup" '
                           'classname="hipvue.logic_tb"><failure/></testcase></testsuite></testsuites>')
            return xml

    with pytest.raises(RuntimeError):
        bench.simulate(Runner(), tmp_path, "case", "bringup", {})


def locked_result(**changes):
    values = dict(phase_error_ui=0.02, phase_faults=[], div_rst_pulses=[], phase_step=30,
                  lock_step=30, no_usable_step=False, unlocks=0)
    values.update(changes)
    return result(**values)


def test_judge_wants_the_trained_instant_near_the_eye_centre():
    assert bench.judge("locks", locked_result()) == []
    assert bench.judge("locks", locked_result(phase_error_ui=0.12))
    assert bench.judge("locks", locked_result(phase_error_ui=-0.12))
    assert bench.judge("skew", locked_result(phase_error_ui=-0.09)) == []
    # a link without a pulse has no instant to judge
    assert bench.judge("locks", locked_result(phase_error_ui=None)) == []


def test_judge_wants_one_step_a_word_and_no_div_rst_in_a_plain_lock():
    assert bench.judge("locks", locked_result(phase_faults=["cycle 9: 2 steps at once"]))
    assert bench.judge("locks", locked_result(div_rst_pulses=[[900, 1]]))
    assert bench.judge("locks", locked_result(unresolved_cycles=3))
    assert bench.judge("times_out", locked_result(locked=False, lock_time_us=None, timeout=True,
                                                  unresolved_cycles=1))


def test_judge_divider_slip_wants_one_short_pulse_before_lock():
    # lock at 40 us is cycle 6400
    assert bench.judge("div_rst", locked_result(div_rst_pulses=[[5000, 1]])) == []
    assert bench.judge("div_rst", locked_result(div_rst_pulses=[]))
    assert bench.judge("div_rst", locked_result(div_rst_pulses=[[5000, 1], [5600, 1]]))
    assert bench.judge("div_rst", locked_result(div_rst_pulses=[[5000, 2]]))
    assert bench.judge("div_rst", locked_result(div_rst_pulses=[[7000, 1]]))


def test_judge_static_line_wants_the_time_out_and_at_most_one_pulse():
    timed_out = locked_result(locked=False, lock_time_us=None, timeout=True, no_usable_step=True,
                              div_rst_pulses=[[9000, 1]])
    assert bench.judge("static", timed_out) == []
    # adaptation on a static line need not settle, so the repeat scan and its pulse may not come
    assert bench.judge("static", dict(timed_out, div_rst_pulses=[])) == []
    assert bench.judge("static", dict(timed_out, div_rst_pulses=[[9000, 1], [12000, 1]]))
    assert bench.judge("static", dict(timed_out, div_rst_pulses=[[9000, 3]]))
    assert bench.judge("static", dict(timed_out, no_usable_step=False))
    assert bench.judge("static", dict(timed_out, timeout=False))
    # the 25 dB cable's repeat scan finds no step clear of the lock check's threshold either
    assert bench.judge("times_out", dict(timed_out, div_rst_pulses=[])) == []
    assert bench.judge("times_out", timed_out) == []
    assert bench.judge("times_out", dict(timed_out, div_rst_pulses=[[9000, 1], [12000, 1]]))


def test_judge_dfe_wants_both_taps_within_one_lsb_of_zero_forcing():
    trained = locked_result(codes={"trim": 17, "tap1": 22, "tap2": 13},
                            zero_forcing={"tap1": 21, "tap2": 13})
    assert bench.judge("dfe", trained) == []
    assert bench.judge("dfe", dict(trained, zero_forcing={"tap1": 20, "tap2": 13}))
    assert bench.judge("dfe", dict(trained, zero_forcing={"tap1": 22, "tap2": 11}))
    # sign and magnitude: -1 against +1 is two LSBs apart
    assert bench.judge("dfe", dict(trained, codes={"trim": 17, "tap1": 22, "tap2": 33},
                                   zero_forcing={"tap1": 22, "tap2": 1}))
    assert bench.judge("dfe", dict(trained, zero_forcing=None))


def test_judge_drift_wants_the_levels_clear_of_the_threshold_after_it():
    drifted = locked_result(clearance_v={"final": 0.004, "untracked": -0.02, "noise": 0.002})
    assert bench.judge("drift", drifted) == []
    # within the noise of the threshold the tracker cannot tell the steps apart
    assert bench.judge("drift", dict(drifted, clearance_v={"final": -0.0015, "untracked": -0.02,
                                                           "noise": 0.002})) == []
    assert bench.judge("drift", dict(drifted, clearance_v={"final": -0.003, "untracked": -0.02,
                                                           "noise": 0.002}))
    # a drift that the step of lock would have survived tests nothing
    assert bench.judge("drift", dict(drifted, clearance_v={"final": 0.004, "untracked": -0.004,
                                                           "noise": 0.002}))
    assert bench.judge("drift", dict(drifted, unlocks=1))
    assert bench.judge("drift", dict(drifted, clearance_v=None))


def test_lock_clearance_of_the_cable_at_and_away_from_its_centre():
    params = LinkParams.load(bench.CASES / "link_tt_cable.json")
    # taps at zero forcing (20, 8) and thr at 0.672 of the 200 mV level, as in lock
    codes = {"trim": 16, "boost": 7, "tap1": 20, "tap2": 8, "ofs0": 0, "ofs1": 0, "dtrim0": 0,
             "dtrim1": 0, "thr": 54, "thr_neg": 0, "squelch": 0}
    centred = bench.lock_clearance_v(params, codes, 64, 0.0)
    # 200 mV less 20 mV of precursor and 17 mV of tail less 135 mV is 28 mV at the cursors' own
    # instant; the eye centre lies 20 ps later and the summer offsets take a few mV
    assert 0.015 < centred < 0.03
    # a third of a UI late the same step no longer clears it, twelve steps earlier it does
    assert bench.lock_clearance_v(params, codes, 64, 0.33 * link.UI_S) < -0.05
    assert bench.lock_clearance_v(params, codes, 52, 0.33 * link.UI_S) > 0


def demand(**changes):
    values = {"locked": True, "first_lock_us": 90.0, "request_us": 95.0, "unlock_words": 2.0,
              "relock_us": 40.0, "errors": 0, "timeout_seen": False,
              "status": {"timeout": False}, "steps_visited": 128, "phase_error_ui": 0.03,
              "phase_faults": [], "div_rst_pulses": []}
    values.update(changes)
    return values


def test_judge_scan_on_demand():
    assert bench.judge_scan_demand(demand()) == []
    assert bench.judge_scan_demand(demand(unlock_words=None))
    assert bench.judge_scan_demand(demand(unlock_words=7.0))
    assert bench.judge_scan_demand(demand(timeout_seen=True))
    assert bench.judge_scan_demand(demand(request_us=50.0))
    assert bench.judge_scan_demand(demand(relock_us=None))
    assert bench.judge_scan_demand(demand(errors=2))
    assert bench.judge_scan_demand(demand(steps_visited=20))
    assert bench.judge_scan_demand(demand(phase_error_ui=0.3))
    assert bench.judge_scan_demand(demand(locked=False))


def test_annotate_measures_the_instant_against_the_eye_centre():
    params = LinkParams.load(bench.CASES / "link_tt_cable.json")
    centre = link.eye_centre_s(params)
    at_centre = bench.annotate({"instant_s": centre, "lock_step": 64, "phase_step": 60}, params)
    assert at_centre["phase_error_ui"] == pytest.approx(0.0, abs=1e-9)
    # four steps of 20 ps lower is 80 ps less delay taken up
    assert at_centre["moved_s"] == pytest.approx(80e-12)
    late = bench.annotate({"instant_s": centre + 1.2 * link.UI_S}, params)
    assert late["phase_error_ui"] == pytest.approx(0.2)
    early = bench.annotate({"instant_s": centre - 0.2 * link.UI_S}, params)
    assert early["phase_error_ui"] == pytest.approx(-0.2)
    # 90 and 35 mV of postcursor in 4.5 mV steps
    assert at_centre["zero_forcing"] == {"tap1": 20, "tap2": 8}
    assert bench.annotate({"instant_s": None}, params)["phase_error_ui"] is None


def test_skews_put_the_eye_centre_across_the_ui_and_at_both_ends():
    params = LinkParams.load(bench.CASES / "link_tt_cable.json")
    centre = link.eye_centre_s(params)
    delay = params.clock_delay_s
    skews = bench.skews_s(params)
    assert len(skews) == 4
    instants = [centre - skew for skew in skews]
    assert (instants[0] - delay[0]) / link.UI_S == pytest.approx(0.05)
    assert (instants[2] - delay[0]) / link.UI_S == pytest.approx(0.71)
    assert (delay[-1] - instants[3]) / link.UI_S == pytest.approx(0.05)


def test_links_without_a_pulse_get_one_through_their_cursors():
    params, note = bench.load_link("cable25")
    bare = LinkParams.load(bench.CASES / "model_tt_cable25.json")
    if bare.pulse_v:
        assert note == "pulse and deskew from the file"
        return
    assert "hand-set" in note and len(params.clock_delay_s) == 128
    main = (bare.pre + 1) * link.UI_S
    assert link.sample_pulse(params, main) == pytest.approx(bare.cursors[bare.pre])
    params, note = bench.load_link("dfe")
    assert note == "pulse and deskew from the file"


def test_train_on_the_cable(tmp_path):
    # one short bring-up: the codes must land near the case file's cursors, the step at its eye
    params = LinkParams.load(bench.CASES / "link_tt_cable.json")
    outcome = bench.train(params, tmp_path, max_cycles=24000)
    assert outcome["locked"] and not outcome["timeout"] and not outcome["cal_fail"]
    assert 20 < outcome["lock_time_us"] < 140
    codes = outcome["codes"]
    assert abs(codes["tap1"] - 20) <= 2          # 90 mV / 4.5 mV
    assert abs(codes["tap2"] - 8) <= 2           # 35 mV / 4.5 mV
    assert abs(link.phase_error_ui(params, outcome["phase_step"])) < bench.PHASE_LIMIT_UI
    assert codes["phase"] == outcome["phase_step"] == outcome["phase_read"]
    assert len(outcome["scan_counts"]) == 128 and outcome["scan_usable"]
    assert outcome["trace"][0][0] == 0
    json.dumps(outcome)


def test_train_skews_runs_one_bring_up_a_skew(tmp_path):
    # too short to lock: each result must still carry its own skew, in order
    params = LinkParams.load(bench.CASES / "link_tt_cable.json")
    results = bench.train_skews(params, [1e-10, -2e-10], tmp_path, max_cycles=1500)
    assert [r["skew_s"] for r in results] == [1e-10, -2e-10]
    assert all(not r["locked"] and r["cycles"] == 1500 for r in results)
    with pytest.raises(ValueError):
        bench.train_skews(params, [], tmp_path)


def test_verdicts_name_a_case_for_each_skew_and_the_r21_case(monkeypatch):
    monkeypatch.setattr(bench, "summary", lambda name, kind, result: "")
    params = LinkParams.load(bench.CASES / "link_tt_cable.json")
    settings = bench.bringup_config(params)
    settings["skews_s"] = bench.skews_s(params)
    centre = link.eye_centre_s(params)
    results = [locked_result(instant_s=centre + 0.02 * link.UI_S, lock_step=None),
               locked_result(instant_s=centre + 0.3 * link.UI_S, lock_step=None),
               locked_result(locked=False, lock_time_us=None, timeout=True, lock_step=None),
               locked_result(instant_s=centre - 1.04 * link.UI_S, lock_step=None)]
    verdicts = bench.verdicts("cable_centre", "skew", {"results": results}, settings)
    assert [name for name, _, _ in verdicts] == [f"cable_centre_{label}" for label in bench.SKEW_LABELS]
    assert [bool(reasons) for _, reasons, _ in verdicts] == [False, True, True, False]
    timed_out = locked_result(locked=False, lock_time_us=None, timeout=True, lock_step=None,
                              instant_s=None, adapt_dwells=[1.0])
    names = [name for name, _, _ in bench.verdicts("cable25_times_out", "times_out", timed_out, settings)]
    assert names == ["cable25_times_out", "adapt_dwell_after_check"]
