"""Termination bench: the logic calibrates term_cal on transistors, then the pads are measured at the code found."""

import json
import math
import os
import resource
import sys
from dataclasses import asdict, dataclass
from pathlib import Path

import cocotb
import numpy as np
from cocotb.triggers import Event, FallingEdge, First, ReadOnly, RisingEdge, Timer
from cocotb.types import Logic
from cocotb.utils import get_sim_time

from hipvue import logicbench, measure, spice

ROOT = Path(__file__).resolve().parents[1]
WIRES = ROOT / "spice" / "wires"
ROUTES = WIRES / "routes.spice"

COMMON_MODES = (0.2, 0.4, 0.6, 0.8, 1.0)
RREF_OHM = 1000.0
IREF_UA = 50.0
SOURCE_OHM = 50.0           # host back termination, each side
REFERENCE_OHM = 100.0       # differential reference of the return loss
STEP_V = 0.01               # open-circuit differential step of the dc runs, each way
RL_START_HZ = 10e6
RL_STOP_HZ = 1.28e9
RL_POINTS = 128             # 10 MHz apart, both ends included
BOOST = 7                   # the cable's CTLE code, as in the lane
TARGET_OHM = 100.0

# the logic's outputs reach term_cal through a driver's resistance with real edges
DRIVE_OHM = 50.0
EDGE = 100e-12
TRAN_MAX_STEP = 0.5e-9

# A decision deck starts one word ahead of the settle time before cal_clk rises, so that the
# code's or cal_en's last change and the settling after it are simulated, not assumed.
WORD_S = 2 * logicbench.CK160_PS * 1e-12
LOOKBACK = 5 * WORD_S
ANSWER_LEAD_PS = 1000       # cal_out is set this long before the logic reads it
IDLE_WAIT = 1e-6            # idle current read this long after cal_en falls
IDLE_WINDOW = 200e-9        # and averaged over this long before
READ_WINDOW = 10e-9         # supply current averaged over this long before each read
MAX_CYCLES = 4000           # ck160 cycles from reset release to the end of term_cal
TERM_CAL_STATE = logicbench.STATES.index("term_cal")

LOGIC_PORTS = ["trim0", "trim1", "trim2", "trim3", "trim4", "cal_swap", "cal_en", "cal_clk"]


@dataclass
class Corner:
    name: str
    dir: str
    header: str
    netlist: str
    vdd: float
    iref_scale: float
    rref_tol: float

    @classmethod
    def from_environment(cls, environ=os.environ):
        try:
            return cls(name=environ["SIGNOFF_CORNER"], dir=environ["SIGNOFF_DIR"],
                       header=environ["SIGNOFF_HEADER"], netlist=environ["SIGNOFF_NETLIST"],
                       vdd=float(environ["SIGNOFF_VDD"]),
                       iref_scale=float(environ["SIGNOFF_IREF_SCALE"]),
                       rref_tol=float(environ["SIGNOFF_RREF_TOL"]))
        except KeyError as missing:
            raise SystemExit(f"termination bench: {missing} is not set (run it through signoff)")

    @property
    def rref_ohm(self):
        return RREF_OHM * (1 + self.rref_tol)


def corner_of(corner):
    """A Corner from any object with its fields, such as the lane bench's."""
    if isinstance(corner, Corner):
        return corner
    return Corner(name=corner.name, dir=str(corner.dir), header=str(corner.header),
                  netlist=str(corner.netlist), vdd=float(corner.vdd),
                  iref_scale=float(corner.iref_scale), rref_tol=float(corner.rref_tol))


# measurements

def decision(t, v, at, vdd):
    """The comparator's answer on cal_out at time `at`: 1 above 90% of vdd, 0 below 10%."""
    level = float(measure.sample(t, v, [at])[0])
    if level >= 0.9 * vdd:
        return 1
    if level <= 0.1 * vdd:
        return 0
    raise ValueError(f"cal_out is {level:.3f} V at {at * 1e9:.2f} ns, neither 0 nor 1 "
                     f"(vdd {vdd:.3g} V)")


def read_decision(path, at, vdd):
    """decision() on the cal_out column of a wrdata record."""
    data = spice.read_wrdata(path)
    for key in ("time", "v(cal_out)"):
        if key not in data:
            raise ValueError(f"{path} holds no {key}")
    return decision(data["time"], data["v(cal_out)"], at, vdd)


def rdiff_ohm(plus, minus):
    """Differential resistance at each sweep point from two dc sweeps of opposite steps.

    Each sweep holds the differential voltage `vd` and current `id` at the pads, where id is
    half of the current into pad_p less the current into pad_n.
    """
    columns = []
    for name, sweep in (("plus", plus), ("minus", minus)):
        for key in ("vd", "id"):
            if key not in sweep:
                raise ValueError(f"rdiff: the {name} sweep holds no {key}")
            columns.append(np.asarray(sweep[key], dtype=float))
    if not columns[0].size or any(c.ndim != 1 or c.shape != columns[0].shape for c in columns):
        raise ValueError("rdiff: the sweeps differ in length or are empty")
    vd = columns[0] - columns[2]
    current = columns[1] - columns[3]
    if np.any(vd <= 0):
        raise ValueError(f"rdiff: the plus step is not above the minus step: {vd}")
    if np.any(current <= 0):
        raise ValueError(f"rdiff: the pads draw no current that follows the step: {current}")
    return vd / current


def impedance(data):
    """Frequency and differential impedance vd/id from an ac record of their real and imaginary parts."""
    for key in ("frequency", "vd_re", "vd_im", "id_re", "id_im"):
        if key not in data:
            raise ValueError(f"ac record holds no {key}")
    vd = np.asarray(data["vd_re"]) + 1j * np.asarray(data["vd_im"])
    current = np.asarray(data["id_re"]) + 1j * np.asarray(data["id_im"])
    if np.any(np.abs(current) == 0):
        raise ValueError("ac record: no differential current at some frequency")
    return np.asarray(data["frequency"], dtype=float), vd / current


def return_loss_db(z, reference=REFERENCE_OHM):
    """-20 log10 |S11| of impedance z against a real reference."""
    z = np.asarray(z, dtype=complex)
    gamma = np.abs((z - reference) / (z + reference))
    if np.any(gamma == 0):
        raise ValueError("return loss: a perfect match has no finite return loss")
    return -20 * np.log10(gamma)


def side_capacitance_f(frequency, z):
    """Capacitance per side to ground that gives the differential susceptance of z.

    Two equal sides in series make the differential capacitance half of one side.
    """
    frequency = np.asarray(frequency, dtype=float)
    if np.any(frequency <= 0):
        raise ValueError("capacitance: frequencies must be positive")
    return 2 * np.imag(1 / np.asarray(z, dtype=complex)) / (2 * math.pi * frequency)


def worst(values, badness):
    """Key of the worst value in a mapping, by badness(value); ties go to the first key."""
    if not values:
        raise ValueError("worst: no values")
    keys = list(values)
    scores = [badness(values[key]) for key in keys]
    if not all(math.isfinite(score) for score in scores):
        raise ValueError(f"worst: a value is not finite: {values}")
    return keys[int(np.argmax(scores))]


def mean_code(direct, swapped):
    """The logic's result from its two passes: their mean, rounded up."""
    return (direct + swapped + 1) >> 1


# decks

def preamble(corner, title, wires=("bias",), routes=False):
    lines = [title, f".include {corner.header}", f".include {corner.netlist}"]
    lines += [f".include {WIRES / f'{cell}_wires.spice'}" for cell in wires]
    if routes:
        lines.append(f".include {ROUTES}")
    lines += ["", "vdd vdd 0 {vdd}", f"iref vdd iref {IREF_UA * corner.iref_scale:.6g}u",
              "xbias iref nbias pbias vdd 0 bias", "xbias_w nbias pbias 0 bias_wires"]
    return lines


def port_level(fields, port):
    if port.startswith("trim"):
        return (fields["trim"] >> int(port[4:])) & 1
    return fields[port]


def logic_waveforms(events, start, stop, vdd, edge=EDGE):
    """PWL points of each logic port over [start, stop] in deck time, from the logic's events.

    events is a time-ordered list of (time in s, fields) with the fields trim, cal_swap, cal_en
    and cal_clk as they changed. The level at `start` comes from the last event at or before it.
    """
    if not events or events[0][0] > start:
        raise ValueError("logic waveforms: no event at or before the start of the deck")
    times = [time for time, _ in events]
    if any(later < earlier for earlier, later in zip(times, times[1:])):
        raise ValueError("logic waveforms: events out of order")
    initial = [fields for time, fields in events if time <= start][-1]
    waves = {}
    for port in LOGIC_PORTS:
        level = port_level(initial, port)
        points = [(0.0, level * vdd)]
        for time, fields in events:
            if start < time <= stop and port_level(fields, port) != level:
                if time - start < points[-1][0] + edge:
                    raise ValueError(f"logic waveforms: {port} changes twice within one edge")
                points.append((time - start, level * vdd))
                level = port_level(fields, port)
                points.append((time - start + edge, level * vdd))
        waves[port] = points
    return waves


def decision_deck(corner, waves, read):
    """One comparator decision: term_cal with the bias cell and the reference, run to `read`."""
    lines = preamble(corner, "* Hipvue termination calibration: one comparator decision")
    lines += ["", "* logic outputs through their drivers"]
    for port, points in waves.items():
        pwl = " ".join(f"{t:.6g} {v:.6g}" for t, v in points)
        lines += [f"vl_{port} {port}_drive 0 pwl({pwl})", f"rl_{port} {port}_drive {port} {DRIVE_OHM:g}"]
    lines += ["", "* board reference resistor",
              f"rref rref 0 {corner.rref_ohm:.6g}",
              "", "* comparator on its own supply source, and its load, one logic input",
              "vdd_tc vdd_tc 0 {vdd}",
              "xtc trim0 trim1 trim2 trim3 trim4 rref cal_clk cal_swap cal_en cal_out nbias vdd_tc 0 term_cal",
              "xmload_n cal_out_b cal_out 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1",
              "xmload_p cal_out_b cal_out vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1",
              "", ".control", "set wr_singlescale", "set wr_vecnames",
              f"tran 20p {read + 1e-9:.6g} 0 {TRAN_MAX_STEP:.3g}",
              "let supply = -i(vdd_tc)", "wrdata decision.txt v(cal_out) supply", ".endc"]
    return lines


def code_sources(name, code, width, vdd):
    return [f"vc_{name}{bit} {name}{bit} 0 {vdd * ((code >> bit) & 1):.6g}" for bit in range(width)]


def pad_deck(corner, code, dut=None):
    """dc and ac at the pads for every common mode. dut replaces pads, front end and CTLE, and
    the route from the ESD pair to the front end stays on both pad nodes."""
    lines = preamble(corner, "* Hipvue termination at the pads", ("bias", "pad_esd", "ctle"), routes=True)
    if dut is None:
        lines += ["", "* trim and boost"] + code_sources("trim", code, 5, corner.vdd)
        lines += code_sources("boost", BOOST, 3, corner.vdd)
        lines += ["", "* pads, front end and CTLE as in the lane",
                  "xpad_p pad_p vdd 0 pad_esd", "xpad_n pad_n vdd 0 pad_esd",
                  "xpad_p_w pad_p 0 pad_esd_wires", "xpad_n_w pad_n 0 pad_esd_wires",
                  "xfe pad_p pad_n trim0 trim1 trim2 trim3 trim4 fe_p fe_n nbias pbias vdd 0 frontend",
                  "xctle fe_p fe_n boost0 boost1 boost2 ct_p ct_n nbias vdd 0 ctle",
                  "xctle_w fe_p fe_n ct_p ct_n 0 ctle_wires"]
    else:
        lines += ["", "* device under test"] + list(dut)
    lines += ["", "* route from the ESD pair to the front end, outside every drawn block",
              "xpad_p_r pad_p 0 pad_route", "xpad_n_r pad_n 0 pad_route"]
    lines += ["", "* host: common mode and a differential source, 50 ohm a side",
              f"vcm cm 0 {COMMON_MODES[0]}",
              "vdp src_p cm dc 0 ac 0.5", "vdn src_n cm dc 0 ac 0.5 180",
              f"rs_p src_p pad_p {SOURCE_OHM:g}", f"rs_n src_n pad_n {SOURCE_OHM:g}"]
    step = COMMON_MODES[1] - COMMON_MODES[0]
    lines += ["", ".control", "set wr_singlescale", "set wr_vecnames"]
    for name, sign in (("plus", 1), ("minus", -1)):
        lines += [f"alter vdp dc={sign * STEP_V / 2:.6g}", f"alter vdn dc={-sign * STEP_V / 2:.6g}",
                  f"dc vcm {COMMON_MODES[0]} {COMMON_MODES[-1]} {step:.6g}",
                  "let vd = v(pad_p) - v(pad_n)", "let id = (i(vdn) - i(vdp)) / 2",
                  f"wrdata dc_{name}.txt vd id"]
    lines += ["alter vdp dc=0", "alter vdn dc=0"]
    for index, vcm in enumerate(COMMON_MODES):
        lines += [f"alter vcm dc={vcm}", f"ac lin {RL_POINTS} {RL_START_HZ:g} {RL_STOP_HZ:g}",
                  "let vd_re = real(v(pad_p) - v(pad_n))", "let vd_im = imag(v(pad_p) - v(pad_n))",
                  "let id_re = real((i(vdn) - i(vdp)) / 2)", "let id_im = imag((i(vdn) - i(vdp)) / 2)",
                  f"wrdata ac_{index}.txt vd_re vd_im id_re id_im"]
    return lines + [".endc"]


def run_deck(folder, name, lines, outputs=()):
    path = Path(folder) / f"{name}.sp"
    path.write_text("\n".join(lines + [".end", ""]))
    return spice.run(path, cwd=folder, outputs=outputs)


# pads at the calibrated code

def measure_pads(corner, code, folder=None, dut=None):
    """rdiff at each common mode, return loss over frequency and the pad node capacitance."""
    folder = Path(folder or corner.dir)
    outputs = ["dc_plus.txt", "dc_minus.txt"] + [f"ac_{i}.txt" for i in range(len(COMMON_MODES))]
    run_deck(folder, "pads", pad_deck(corner, code, dut), outputs)

    plus = spice.read_wrdata(folder / "dc_plus.txt")
    minus = spice.read_wrdata(folder / "dc_minus.txt")
    for sweep in (plus, minus):
        points = sweep.get("v-sweep")
        if points is None or not np.allclose(points, COMMON_MODES, atol=1e-6):
            raise ValueError(f"dc sweep points {points} are not the common modes {COMMON_MODES}")
    rdiff = dict(zip(COMMON_MODES, (float(r) for r in rdiff_ohm(plus, minus))))
    step_mv = 1000 * float(np.mean(np.asarray(plus["vd"]) - np.asarray(minus["vd"])))

    return_loss, capacitance, frequencies = {}, {}, None
    for index, vcm in enumerate(COMMON_MODES):
        frequency, z = impedance(spice.read_wrdata(folder / f"ac_{index}.txt"))
        expected = np.linspace(RL_START_HZ, RL_STOP_HZ, RL_POINTS)
        if frequency.shape != expected.shape or not np.allclose(frequency, expected, rtol=1e-6):
            raise ValueError(f"ac record {index} does not run from {RL_START_HZ:g} to {RL_STOP_HZ:g} Hz")
        return_loss[vcm] = return_loss_db(z)
        capacitance[vcm] = side_capacitance_f(frequency, z)
        frequencies = frequency

    rdiff_vcm = worst(rdiff, lambda r: abs(r - TARGET_OHM))
    rl_vcm = worst(return_loss, lambda rl: -float(np.min(rl)))
    rl_index = int(np.argmin(return_loss[rl_vcm]))
    return {
        "step_mv": step_mv, "rdiff_ohm": rdiff, "rdiff_worst_ohm": rdiff[rdiff_vcm],
        "rdiff_worst_vcm": rdiff_vcm, "rl_db": float(return_loss[rl_vcm][rl_index]), "rl_worst_vcm": rl_vcm,
        "rl_worst_mhz": float(frequencies[rl_index] / 1e6),
        "pad_node_ff": float(capacitance[rl_vcm][-1] * 1e15),
    }


# calibration: the logic in Icarus, each decision from ngspice

class Recorder:
    """The logic's calibration outputs at every ck160 edge, kept where they change."""

    def __init__(self, dut):
        self.dut = dut
        self.events = []
        self.cycles = 0
        self.failure = None
        self.entered = False
        self.left = Event()

    def fields(self):
        dut = self.dut
        state = logicbench.decode_lane(dut.lane_out.value.to_unsigned())["state"]
        return state, {"trim": dut.trim.value.to_unsigned(), "cal_swap": int(dut.cal_swap.value),
                       "cal_en": int(dut.cal_en.value), "cal_clk": int(dut.cal_clk.value)}

    async def run(self):
        try:
            while self.cycles < MAX_CYCLES:
                await RisingEdge(self.dut.ck160)
                await ReadOnly()
                now = round(get_sim_time("ps"))
                state, fields = self.fields()
                if not self.events or fields != self.events[-1][1]:
                    self.events.append((now, fields))
                self.cycles += 1
                if state == TERM_CAL_STATE:
                    self.entered = True
                elif self.entered:
                    break
            else:
                self.failure = f"the sequencer did not leave term_cal within {MAX_CYCLES} ck160 cycles"
        except ValueError as error:
            self.failure = f"unknown logic output: {error}"
        self.left.set()

    def at(self, time_ps):
        return [fields for t, fields in self.events if t <= time_ps][-1]

    def changed(self, port, after_ps, until_ps):
        level = self.at(after_ps)[port]
        return any(after_ps < t <= until_ps and fields[port] != level for t, fields in self.events)

    def in_seconds(self):
        return [(t * 1e-12, fields) for t, fields in self.events]


def replay(corner, folder, name, events, start, read):
    """term_cal under the logic's waveforms from `start` to `read`; returns its record and read time."""
    waves = logic_waveforms(events, start, read, corner.vdd)
    run_deck(folder, name, decision_deck(corner, waves, read - start), ["decision.txt"])
    record = Path(folder) / f"{name}.txt"
    (Path(folder) / "decision.txt").replace(record)
    return record, read - start


def mean_current(t, i, start, stop):
    """Mean of a current over [start, stop] from its charge.

    The charge is immune to the trapezoidal ringing that a settled capacitive node shows from
    one time step to the next.
    """
    if not stop > start:
        raise ValueError(f"mean current: the window [{start:.4g}, {stop:.4g}] s is empty")
    measure.sample(t, i, [start, stop])
    inside = (t > start) & (t < stop)
    times = np.concatenate([[start], t[inside], [stop]])
    values = np.interp(times, t, i)
    charge = np.sum(np.diff(times) * (values[1:] + values[:-1]) / 2)
    return float(charge / (stop - start))


def supply_ua(record, at, window):
    data = spice.read_wrdata(record)
    if "supply" not in data:
        raise ValueError(f"{record} holds no supply current")
    return 1e6 * mean_current(data["time"], data["supply"], at - window, at)


def run_decision(corner, folder, number, events, rise, read):
    """cal_out of one decision and term_cal's supply current at its read."""
    record, at = replay(corner, folder, f"decision_{number:02d}", events, rise - LOOKBACK, read)
    return {"cal_out": read_decision(record, at, corner.vdd),
            "read_ua": supply_ua(record, at, READ_WINDOW)}


@cocotb.test()
async def calibration(dut):
    """Bring-up from reset to the end of term_cal, cal_out from a transient of term_cal each time."""
    from hipvue import logic_tb

    settings = json.loads(Path(os.environ["TERMINATION_CONFIG"]).read_text())
    corner = Corner(**settings["corner"])
    folder = settings["folder"]
    bus = await logic_tb.start(dut)
    recorder = Recorder(dut)
    cocotb.start_soon(recorder.run())

    decisions = []
    while True:
        rising = RisingEdge(dut.cal_clk)
        if await First(rising, recorder.left.wait()) is not rising:
            break
        rise_ps = round(get_sim_time("ps"))
        dut.cal_out.value = Logic("X")
        await FallingEdge(dut.cal_clk)
        read_ps = rise_ps + 2 * (round(get_sim_time("ps")) - rise_ps)
        presented = recorder.at(rise_ps)
        if not presented["cal_en"]:
            raise AssertionError(f"cal_en is low at the comparator clock of {rise_ps / 1e6:.3f} us")
        run = run_decision(corner, folder, len(decisions), recorder.in_seconds(),
                           rise_ps * 1e-12, read_ps * 1e-12)
        await Timer(read_ps - ANSWER_LEAD_PS - round(get_sim_time("ps")), unit="ps")
        dut.cal_out.value = run["cal_out"]
        decisions.append(dict(run, time_us=rise_ps / 1e6, rise_ps=rise_ps, read_ps=read_ps,
                              trim=presented["trim"], cal_swap=presented["cal_swap"]))

    await recorder.left.wait()
    if recorder.failure:
        raise AssertionError(recorder.failure)

    # each decision stands for the code and swap that were held until it was read
    for item in decisions:
        for port in ("trim", "cal_swap", "cal_en"):
            if recorder.changed(port, item["rise_ps"], item["read_ps"]):
                raise AssertionError(f"{port} changed before the comparator was read at "
                                     f"{item['read_ps'] / 1e6:.3f} us")

    # results, with cal_en checked after the sequencer has moved on
    codes = await bus.read(logicbench.REGISTERS["term_codes"])
    status = logicbench.status_fields(await bus.read(logicbench.REGISTERS["status"]))
    trim = await bus.read(logicbench.REGISTERS["trim"]) & 31
    enabled = [(t, fields["cal_en"]) for t, fields in recorder.events]
    rises = [t for (t, level), (_, before) in zip(enabled[1:], enabled) if level and not before]
    falls = [t for (t, level), (_, before) in zip(enabled[1:], enabled) if before and not level]
    if len(rises) != 1 or len(falls) != 1 or int(dut.cal_en.value):
        raise AssertionError(f"cal_en rose at {rises} ps and fell at {falls} ps, once each expected")

    # Idle current once cal_en has fallen, from a replay of the last decision on. An operating
    # point with cal_en low can leave the comparator's latch at its metastable point, which
    # draws a crowbar current that the cell never sees after a decision.
    last = decisions[-1]["rise_ps"] * 1e-12
    record, at = replay(corner, folder, "idle", recorder.in_seconds(), last - LOOKBACK,
                        falls[0] * 1e-12 + IDLE_WAIT)
    idle_ua = supply_ua(record, at, IDLE_WINDOW)
    Path(os.environ["TERMINATION_RESULT"]).write_text(json.dumps({
        "decisions": decisions, "trim": trim, "direct": codes & 31,
        "swapped": codes >> 5 & 31, "cal_fail": int(status["cal_fail"]),
        "cal_en_us": (falls[0] - rises[0]) / 1e6, "state": status["state"],
        "off_ua": idle_ua, "on_ua": float(np.mean([item["read_ua"] for item in decisions])),
    }, indent=1) + "\n")


def calibrate(corner, folder):
    """The logic's termination calibration on term_cal at this corner.

    Returns trim (the code the logic leaves), direct and swapped (its two passes), cal_fail,
    decisions (each with its time, trim, cal_swap and cal_out), cal_en_us, rref_ohm, and
    term_cal's supply current after cal_en has fallen (off_ua) and at the reads (on_ua).
    """
    from cocotb_tools.runner import get_results

    corner = corner_of(corner)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    runner = logicbench.build(folder / "logic")
    config_path = folder / "calibration.json"
    result_path = folder / "calibration_result.json"
    result_path.unlink(missing_ok=True)
    config_path.write_text(json.dumps({"corner": asdict(corner), "folder": str(folder.resolve())}, indent=1))
    # cocotb's runner hands this process's sys.path to the simulator as its PYTHONPATH
    if str(ROOT) not in sys.path:
        sys.path.append(str(ROOT))
    env = {
        "TERMINATION_CONFIG": str(config_path.resolve()),
        "TERMINATION_RESULT": str(result_path.resolve()),
        "OMP_NUM_THREADS": "1",
    }
    xml = runner.test(test_module="hipvue.termination", hdl_toplevel=logicbench.TOP,
                      testcase="calibration", build_dir=folder / "logic" / "sim_build",
                      test_dir=folder, extra_env=env, results_xml=str(folder / "results.xml"),
                      seed=1, log_file=folder / "calibration.log")
    tests, failed = get_results(xml)
    if tests != 1 or failed or not result_path.exists():
        raise RuntimeError(f"the calibration did not finish (see {folder / 'calibration.log'})")
    result = json.loads(result_path.read_text())
    result["rref_ohm"] = corner.rref_ohm
    if not result["decisions"]:
        raise RuntimeError("the logic asked for no comparator decision")
    return result


# bench

def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def figures(calibration, pads):
    lines = [f"rref_ohm = {calibration['rref_ohm']:.6g}",
             f"trim_code = {calibration['trim']}",
             f"direct_code = {calibration['direct']}",
             f"swapped_code = {calibration['swapped']}",
             f"cal_fail = {calibration['cal_fail']}",
             f"decisions = {len(calibration['decisions'])}",
             f"cal_en_us = {calibration['cal_en_us']:.4g}",
             f"cal_off_na = {1000 * calibration['off_ua']:.4g}",
             f"cal_on_ua = {calibration['on_ua']:.4g}",
             f"pad_step_mv = {pads['step_mv']:.4g}"]
    for vcm, value in pads["rdiff_ohm"].items():
        lines += [f"common_mode_v = {vcm:g}", f"rdiff_ohm = {value:.5g}"]
    lines += [f"rdiff_worst_ohm = {pads['rdiff_worst_ohm']:.5g}",
              f"rdiff_worst_vcm = {pads['rdiff_worst_vcm']:g}",
              f"rl_db = {pads['rl_db']:.4g}",
              f"rl_worst_vcm = {pads['rl_worst_vcm']:g}",
              f"rl_worst_mhz = {pads['rl_worst_mhz']:.5g}",
              f"pad_node_ff = {pads['pad_node_ff']:.4g}"]
    return lines


def main():
    corner = Corner.from_environment()
    folder = Path(corner.dir)
    start = cpu_seconds()
    try:
        calibration = calibrate(corner, folder / "calibration")
        for item in calibration["decisions"]:
            print(f"decision at {item['time_us']:.3f} us: trim {item['trim']}, "
                  f"cal_swap {item['cal_swap']}, cal_out {item['cal_out']}")
        calibrated = cpu_seconds()
        pads = measure_pads(corner, calibration["trim"], folder)
    except (RuntimeError, ValueError) as failure:
        print(f"termination bench: {failure}", file=sys.stderr)
        return 1
    for line in figures(calibration, pads):
        print(line)
    end = cpu_seconds()
    print(f"calibration_cpu_s = {calibrated - start:.3g}")
    print(f"pads_cpu_s = {end - calibrated:.3g}")
    print(f"cpu_s = {end - start:.3g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
