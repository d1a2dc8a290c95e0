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
                      "saturated": ["tap1", "thr"]}
    assert bench.status_fields(2 | 7 << 3)["state"] == "locked"
    assert bench.status_fields(2)["timeout"]


def result(**changes):
    base = {"locked": True, "lock_time_us": 40.0, "timeout": False, "cal_fail": False,
            "codes": {"trim": 17}, "saturated": [], "errors": 0}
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
