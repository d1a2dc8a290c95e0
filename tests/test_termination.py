import math
import os
import subprocess
import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from hipvue import deck, spice, termination

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
STANDIN = CASES / "term_cal_standin.spice"
VDD = 1.2


# kit set-up: models at tt, the bias cell, and the stand-in comparator where asked

def cell_text(name):
    """A netlisted leaf cell with the subcircuit lines that xschem comments out."""
    lines = []
    for line in (ROOT / "build" / "xschem" / f"{name}.spice").read_text().splitlines():
        if line.startswith("**.subckt") or line.startswith("**.ends"):
            line = line[2:]
        if line.strip() != ".end":
            lines.append(line)
    return "\n".join(lines) + "\n"


def kit_corner(folder, monkeypatch, offset=None):
    pdk = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    osdi = sorted((pdk / "osdi").glob("*.osdi"))
    assert osdi, f"no OSDI models under {pdk}"
    (folder / ".spiceinit").write_text(
        "set num_threads=1\nset ng_nomodcheck\n" + "".join(f"osdi {path}\n" for path in osdi))
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(folder))
    models = pdk / "models"
    header = folder / "header.spice"
    header.write_text("\n".join([
        "* tt", f".lib {models / 'cornerMOSlv.lib'} mos_tt", f".lib {models / 'cornerRES.lib'} res_typ",
        f".lib {models / 'cornerCAP.lib'} cap_typ", ".option seed=1", ".temp 27", f".param vdd={VDD}",
        ".param iref_scale=1.0", ".param rref_tol=0.0", ""]))
    netlist = folder / "cells.spice"
    text = cell_text("bias")
    if offset is not None:
        standin = STANDIN.read_text()
        assert "+ offset=0\n" in standin
        text += standin.replace("+ offset=0\n", f"+ offset={offset}\n")
    netlist.write_text(text)
    return termination.Corner(name="tt", dir=str(folder), header=str(header), netlist=str(netlist),
                              vdd=VDD, iref_scale=1.0, rref_tol=0.0)


def test_corner_of_the_lane_bench_carries_its_reference_resistor():
    environ = {"SIGNOFF_DIR": "/tmp", "SIGNOFF_HEADER": "h.spice", "SIGNOFF_NETLIST": "n.spice",
               "SIGNOFF_VDD": "1.14", "SIGNOFF_VCM": "0.2", "SIGNOFF_IREF_SCALE": "0.95",
               "SIGNOFF_CORNER": "ss_hot", "SIGNOFF_RREF_TOL": "0.01"}
    corner = termination.corner_of(deck.Corner(environ))
    assert corner.rref_ohm == pytest.approx(1010)
    assert (corner.name, corner.vdd, corner.iref_scale) == ("ss_hot", 1.14, 0.95)
    environ["SIGNOFF_RREF_TOL"] = "-0.01"
    assert termination.corner_of(deck.Corner(environ)).rref_ohm == pytest.approx(990)
    del environ["SIGNOFF_RREF_TOL"]
    with pytest.raises(SystemExit, match="SIGNOFF_RREF_TOL"):
        deck.Corner(environ)


# decisions

def test_decision_reader_on_a_known_cal_out_waveform():
    # cal_out rises at 40 ns and falls at 120 ns, 200 ps edges
    path = CASES / "termination_cal_out.txt"
    assert termination.read_decision(path, 100e-9, VDD) == 1
    assert termination.read_decision(path, 30e-9, VDD) == 0
    assert termination.read_decision(path, 140e-9, VDD) == 0
    with pytest.raises(ValueError):
        termination.read_decision(path, 40.1e-9, VDD)       # mid-edge
    with pytest.raises(ValueError):
        termination.read_decision(path, 200e-9, VDD)        # past the record


def test_decision_reader_refuses_a_record_without_cal_out(tmp_path):
    with pytest.raises(ValueError):
        termination.read_decision(CASES / "termination_cal_out_garbled.txt", 100e-9, VDD)
    with pytest.raises(ValueError):
        termination.read_decision(tmp_path / "missing.txt", 100e-9, VDD)


def test_levels_follow_the_supply():
    t = np.array([0.0, 1e-9])
    assert termination.decision(t, np.array([1.0, 1.0]), 0.5e-9, 1.1) == 1
    with pytest.raises(ValueError):
        termination.decision(t, np.array([1.0, 1.0]), 0.5e-9, 1.26)


def test_mean_current_through_ringing_and_on_a_ramp():
    # trapezoidal ringing of 0.8 uA either way around a settled 1 uA
    t = np.arange(401) * 0.5e-9
    ringing = 1e-6 + 0.8e-6 * (-1.0) ** np.arange(401)
    assert termination.mean_current(t, ringing, 0.0, 200e-9) == pytest.approx(1e-6, rel=0.01)
    ramp = t * 1e3                                          # 0 to 200 uA
    assert termination.mean_current(t, ramp, 100e-9, 200e-9) == pytest.approx(150e-6, rel=1e-9)
    assert termination.mean_current(t, ramp, 100.25e-9, 100.75e-9) == pytest.approx(100.5e-6)
    with pytest.raises(ValueError):
        termination.mean_current(t, ramp, 100e-9, 100e-9)
    with pytest.raises(ValueError):
        termination.mean_current(t, ramp, 150e-9, 250e-9)


def test_waveforms_from_the_logic_events():
    ns = 1e-9
    base = {"trim": 16, "cal_swap": 0, "cal_en": 0, "cal_clk": 0}
    events = [(0.0, base), (10 * ns, dict(base, cal_en=1)), (20 * ns, dict(base, cal_en=1, trim=24)),
              (30 * ns, dict(base, cal_en=1, trim=24, cal_clk=1)),
              (90 * ns, dict(base, cal_en=1, trim=24, cal_clk=0, cal_swap=1))]
    waves = termination.logic_waveforms(events, 5 * ns, 80 * ns, VDD, edge=0.1 * ns)

    def flat(points):
        return [value for point in points for value in point]

    assert waves["trim4"] == [(0.0, VDD)]
    assert flat(waves["trim3"]) == pytest.approx(flat([(0, 0), (15 * ns, 0), (15.1 * ns, VDD)]))
    assert flat(waves["cal_en"]) == pytest.approx(flat([(0, 0), (5 * ns, 0), (5.1 * ns, VDD)]))
    assert flat(waves["cal_clk"]) == pytest.approx(flat([(0, 0), (25 * ns, 0), (25.1 * ns, VDD)]))
    assert waves["cal_swap"] == [(0.0, 0.0)]                # its change comes after the stop
    assert waves["trim0"] == [(0.0, 0.0)]

    # the level at the start is the last one set before it
    later = termination.logic_waveforms(events, 25 * ns, 80 * ns, VDD)
    assert later["trim3"] == [(0.0, VDD)] and later["cal_en"] == [(0.0, VDD)]
    with pytest.raises(ValueError):
        termination.logic_waveforms(events[1:], 5 * ns, 80 * ns, VDD)


def test_mean_code_rounds_up_in_either_order():
    assert termination.mean_code(16, 17) == 17
    assert termination.mean_code(17, 16) == 17
    assert termination.mean_code(14, 19) == 17
    assert termination.mean_code(20, 20) == 20


# pad measurements

def sweep(vd, current):
    return {"vd": np.array(vd), "id": np.array(current)}


def test_rdiff_from_two_steps():
    plus = sweep([0.005, 0.0051], [50e-6, 48e-6])
    minus = sweep([-0.005, -0.0049], [-50e-6, -52e-6])
    assert termination.rdiff_ohm(plus, minus) == pytest.approx([100.0, 100.0])


def test_rdiff_refuses_garbled_sweeps():
    good = sweep([0.005], [50e-6])
    with pytest.raises(ValueError):
        termination.rdiff_ohm({"vd": np.array([0.005])}, good)
    with pytest.raises(ValueError):
        termination.rdiff_ohm(sweep([-0.005], [-50e-6]), good)     # steps swapped
    with pytest.raises(ValueError):
        termination.rdiff_ohm(good, sweep([-0.005], [50e-6]))      # current against the step
    with pytest.raises(ValueError):
        termination.rdiff_ohm(good, sweep([-0.005, 0.0], [-50e-6, 0.0]))


def test_return_loss_and_side_capacitance_of_a_known_load():
    # 100 ohm across the pads with 750 fF from each pad to ground, at 1.28 GHz:
    # Y = 1/100 + j w C / 2 and S11 = (Y0 - Y) / (Y0 + Y) with Y0 = 1/100, so
    # |S11| = (w C / 2) / sqrt((2 / 100)^2 + (w C / 2)^2) = 0.149, 16.53 dB
    w = 2 * math.pi * 1.28e9
    c = 750e-15
    z = 1 / (1 / 100 + 1j * w * c / 2)
    gamma = (w * c / 2) / math.sqrt((2 / 100) ** 2 + (w * c / 2) ** 2)
    assert termination.return_loss_db([z])[0] == pytest.approx(-20 * math.log10(gamma), abs=1e-6)
    assert termination.return_loss_db([z])[0] == pytest.approx(16.53, abs=0.01)
    assert termination.side_capacitance_f([1.28e9], [z])[0] == pytest.approx(c, rel=1e-9)

    # 108 ohm and 750 fF give 16 dB, 850 fF give 15 dB
    for farads, db in ((750e-15, 15.96), (850e-15, 14.95)):
        z = 1 / (1 / 108 + 1j * w * farads / 2)
        assert termination.return_loss_db([z])[0] == pytest.approx(db, abs=0.01)


def test_impedance_refuses_a_missing_column():
    record = {"frequency": np.array([1e7]), "vd_re": np.array([1.0]), "vd_im": np.array([0.0]),
              "id_re": np.array([0.01])}
    with pytest.raises(ValueError):
        termination.impedance(record)
    record["id_im"] = np.array([0.0])
    f, z = termination.impedance(record)
    assert z[0] == pytest.approx(100.0)


def test_worst_in_both_orders():
    def distance(r):
        return abs(r - 100)

    assert termination.worst({0.2: 101.0, 0.6: 95.0}, distance) == 0.6
    assert termination.worst({0.6: 95.0, 0.2: 101.0}, distance) == 0.6
    assert termination.worst({0.2: 106.0, 1.0: 97.0}, distance) == 0.2
    assert termination.worst({1.0: 97.0, 0.2: 106.0}, distance) == 0.2

    def lowest(rl):
        return -float(np.min(rl))

    low, high = np.array([30.0, 18.0, 15.5]), np.array([30.0, 19.0, 16.5])
    assert termination.worst({0.2: low, 0.4: high}, lowest) == 0.2
    assert termination.worst({0.4: high, 0.2: low}, lowest) == 0.2
    with pytest.raises(ValueError):
        termination.worst({}, lowest)
    with pytest.raises(ValueError):
        termination.worst({0.2: float("nan")}, distance)


# pad bench on known loads in ngspice

def test_pads_of_a_known_resistor_and_capacitance(tmp_path, monkeypatch):
    # 150 ohm in parallel with 300 ohm is 100 ohm; 400 fF from each pad to ground, and the
    # route's 20 fF on each pad node beside it
    corner = kit_corner(tmp_path, monkeypatch)
    dut = ["r1 pad_p pad_n 150", "r2 pad_p pad_n 300", "c1 pad_p 0 400f", "c2 pad_n 0 400f"]
    pads = termination.measure_pads(corner, 16, dut=dut)
    assert list(pads["rdiff_ohm"]) == list(termination.COMMON_MODES)
    assert all(r == pytest.approx(100.0, rel=1e-4) for r in pads["rdiff_ohm"].values())
    assert pads["step_mv"] == pytest.approx(10.0, rel=1e-3)

    w = 2 * math.pi * 1.28e9
    gamma = (w * 420e-15 / 2) / math.sqrt((2 / 100) ** 2 + (w * 420e-15 / 2) ** 2)
    assert pads["rl_db"] == pytest.approx(-20 * math.log10(gamma), abs=0.01)
    assert pads["rl_worst_mhz"] == pytest.approx(1280)
    assert pads["pad_node_ff"] == pytest.approx(420, rel=1e-3)
    assert pads["rl_worst_vcm"] == 0.2                      # every common mode the same


def test_pad_deck_carries_the_route_on_both_pads(tmp_path, monkeypatch):
    corner = kit_corner(tmp_path, monkeypatch)
    for dut in (None, ["c1 pad_p 0 400f", "c2 pad_n 0 400f"]):
        lines = termination.pad_deck(corner, 16, dut)
        assert f".include {termination.ROUTES}" in lines
        assert "xpad_p_r pad_p 0 pad_route" in lines and "xpad_n_r pad_n 0 pad_route" in lines


def test_pads_without_the_route_read_it_missing(tmp_path, monkeypatch):
    # the same load with the route's lines taken out reads 20 fF less
    corner = kit_corner(tmp_path, monkeypatch)
    dut = ["r1 pad_p pad_n 100", "c1 pad_p 0 400f", "c2 pad_n 0 400f"]
    full = termination.pad_deck(corner, 16, dut)
    monkeypatch.setattr(termination, "pad_deck", lambda *args: [line for line in full if "pad_route" not in line])
    pads = termination.measure_pads(corner, 16, dut=dut)
    assert pads["pad_node_ff"] == pytest.approx(400, rel=1e-3)


def test_pads_of_an_rppd_network_against_its_own_dc_run(tmp_path, monkeypatch):
    corner = kit_corner(tmp_path, monkeypatch)
    network = ["xr1 pad_p mid 0 rppd w=4u l=2.2u m=1 b=0", "xr2 mid pad_n 0 rppd w=4u l=2.2u m=1 b=0",
               "xr3 pad_p pad_n 0 rppd w=8u l=3.6u m=1 b=0"]
    deck = tmp_path / "network.sp"
    deck.write_text("\n".join(["* rppd network alone", f".include {corner.header}"] + network + [
        "vp pad_p 0 0.605", "vn pad_n 0 0.595", ".control", "op",
        "let r = (v(pad_p) - v(pad_n)) / -i(vp)", "echo \"network_ohm = $&r\"", ".endc", ".end", ""]))
    expected = spice.require(spice.parse_figures(spice.run(deck)), "network_ohm")["network_ohm"]
    assert 60 < expected < 160

    pads = termination.measure_pads(corner, 16, dut=network)
    for vcm, value in pads["rdiff_ohm"].items():
        assert value == pytest.approx(expected, rel=2e-3), f"at {vcm} V"


def test_pads_fail_on_an_ngspice_error(tmp_path, monkeypatch):
    corner = kit_corner(tmp_path, monkeypatch)
    with pytest.raises(ValueError):
        termination.measure_pads(corner, 16, dut=["xr1 pad_p pad_n 0 nokit_resistor w=1u l=1u"])


# the calibration loop: the logic in Icarus on the stand-in comparator

def search(keep):
    code = 0
    for bit in range(4, -1, -1):
        if keep(code | 1 << bit):
            code |= 1 << bit
    return code


def standin_margins(corner, folder):
    """Replica drop less the reference drop of the stand-in at each code, from its operating points."""
    lines = termination.preamble(corner, "* stand-in replica at every code")
    lines += [f"vc_trim{bit} trim{bit} 0 0" for bit in range(5)]
    lines += [f"ven cal_en 0 {VDD}", "vsw cal_swap 0 0", "vck cal_clk 0 0", "rref rref 0 1000",
              "xtc trim0 trim1 trim2 trim3 trim4 rref cal_clk cal_swap cal_en cal_out nbias vdd 0 term_cal",
              ".control"]
    for code in range(32):
        lines += [f"alter vc_trim{bit} dc={VDD * (code >> bit & 1)}" for bit in range(5)]
        lines += ["op", "let m = v(xtc.rp) - v(xtc.rn) - v(rref)", f"echo \"margin_{code} = $&m\""]
    log = termination.run_deck(folder, "margins", lines + [".endc"])
    figures = spice.require(spice.parse_figures(log), [f"margin_{code}" for code in range(32)])
    return [figures[f"margin_{code}"] for code in range(32)]


def test_calibration_loop_on_the_standin_comparator(tmp_path, monkeypatch):
    # 20 mV of comparator offset, about six codes each way, which the swapped pass cancels
    offset = 0.02
    corner = kit_corner(tmp_path, monkeypatch, offset=offset)
    margins = standin_margins(corner, tmp_path)
    assert all(a > b for a, b in zip(margins, margins[1:])), "the replica must fall as trim rises"

    direct = search(lambda code: margins[code] + offset > 0)
    swapped = search(lambda code: not (-margins[code] + offset > 0))
    visited = [margins[code] + sign * offset for code in range(32) for sign in (1, -1)]
    assert min(abs(v) for v in visited) > 0.5e-3, "a decision of this case sits on its threshold"
    assert direct - swapped >= 6

    result = termination.calibrate(corner, tmp_path / "calibration")
    assert (result["direct"], result["swapped"]) == (direct, swapped)
    assert result["trim"] == termination.mean_code(direct, swapped)
    assert result["cal_fail"] == 0
    assert len(result["decisions"]) == 10
    assert [d["cal_swap"] for d in result["decisions"]] == [0] * 5 + [1] * 5
    assert result["decisions"][0]["trim"] == 16 and result["decisions"][5]["trim"] == 16
    assert result["state"] == "slicer_cal"
    # ten decisions of 13 words and the start, 12.5 ns a word
    assert result["cal_en_us"] == pytest.approx(131 * 12.5e-3, abs=0.03)

    # the stand-in draws 300 uA into the replica and 300 uA into the reference, and none when idle
    assert result["on_ua"] == pytest.approx(600, rel=0.01)
    assert abs(result["off_ua"]) < 1


def test_bench_exits_non_zero_when_a_decision_fails(tmp_path, monkeypatch):
    corner = kit_corner(tmp_path, monkeypatch)                 # no term_cal in the netlist
    env = dict(os.environ, SIGNOFF_CORNER="tt", SIGNOFF_DIR=str(tmp_path), SIGNOFF_HEADER=corner.header,
               SIGNOFF_NETLIST=corner.netlist, SIGNOFF_VDD=str(VDD), SIGNOFF_IREF_SCALE="1",
               SIGNOFF_RREF_TOL="0")
    done = subprocess.run([sys.executable, "-m", "hipvue.termination"], cwd=ROOT, env=env,
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert "rdiff_ohm" not in done.stdout
