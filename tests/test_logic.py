import json
import shutil

import pytest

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
              "cal_clk": 1, "cal_swap": 0, "locked": 1, "timeout": 0, "cal_fail": 1, "state": 6}
    assert bench.decode_lane(pack(fields)) == fields
    # one bit at a time lands in one field only
    for name, width in bench.LANE_FIELDS:
        decoded = bench.decode_lane(pack({name: 1 << (width - 1)}))
        assert [n for n, v in decoded.items() if v] == [name]
    assert sum(width for _, width in bench.LANE_FIELDS) == 59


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
    status = 1 | 0 << 1 | 1 << 2 | 5 << 3 | 0b10001 << 6
    fields = bench.status_fields(status)
    assert fields == {"locked": True, "timeout": False, "cal_fail": True, "state": "adapt",
                      "saturated": ["tap1", "thr"], "mode": "short", "trained": []}
    assert bench.status_fields(2 | 7 << 3)["state"] == "locked"
    assert bench.status_fields(2)["timeout"]
    # mode in bit 11, the short-channel bank in bit 12 and the long-channel one in bit 13
    assert bench.status_fields(1 << 11)["mode"] == "long"
    assert bench.status_fields(1 << 12)["trained"] == ["short"]
    assert bench.status_fields(1 << 13)["trained"] == ["long"]
    assert bench.status_fields(3 << 12)["trained"] == ["short", "long"]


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
    for name in ("cable", "flex", "cable25", "pinned"):
        params = LinkParams.load(bench.CASES / f"link_tt_{name}.json")
        assert "link_tt_generate.py" in params.source
        assert len(params.thr_v) == 128 and len(params.tap1_v) == 64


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


def test_train_on_the_cable(tmp_path):
    # one short bring-up: the codes must land near the case file's cursors
    outcome = bench.train(bench.CASES / "link_tt_cable.json", tmp_path, max_cycles=16000)
    assert outcome["locked"] and not outcome["timeout"] and not outcome["cal_fail"]
    assert 20 < outcome["lock_time_us"] < 100
    codes = outcome["codes"]
    assert abs(codes["tap1"] - 20) <= 2          # 90 mV / 4.5 mV
    assert abs(codes["tap2"] - 8) <= 2           # 35 mV / 4.5 mV
    assert outcome["trace"][0][0] == 0
    json.dumps(outcome)
