"""cocotb tests of the logic, run by hipvue.logicbench inside Icarus."""

import json
import os
from pathlib import Path

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import ClockCycles, Event, FallingEdge, First, RisingEdge, Timer

from hipvue import link
from hipvue import logicbench as bench
from hipvue.link import BitLane, LinkParams

CODE_MASK = (1 << bench.CODE_BITS) - 1
UNKNOWN_AS_ZERO = str.maketrans("xXzZuUwW-", "000000000")
RESET_WORDS = 8                     # word clocks from reset release to the first bus access
RESET_CYCLES = 8                    # ck160 cycles of reset before each bring-up


def config():
    return json.loads(Path(os.environ["LOGICBENCH_CONFIG"]).read_text())


def report(result):
    Path(os.environ["LOGICBENCH_RESULT"]).write_text(json.dumps(result, indent=1) + "\n")


class Bus:
    """Register accesses on the word clock, driven at its falling edge."""

    def __init__(self, dut):
        self.dut = dut

    def idle(self):
        self.dut.reg_addr.value = 0
        self.dut.reg_write.value = 0
        self.dut.reg_wdata.value = 0

    async def write(self, address, value):
        await FallingEdge(self.dut.ck80)
        self.dut.reg_addr.value = address
        self.dut.reg_wdata.value = value
        self.dut.reg_write.value = 1
        await FallingEdge(self.dut.ck80)
        self.dut.reg_write.value = 0

    async def read(self, address):
        await FallingEdge(self.dut.ck80)
        self.dut.reg_addr.value = address
        self.dut.reg_write.value = 0
        await FallingEdge(self.dut.ck80)
        return self.dut.reg_rdata.value.to_unsigned()


def register_writes(registers):
    """Bus writes for the bench's register names (step as a dict of tap, ofs, thr)."""
    writes = []
    for name, value in registers.items():
        if name == "step" and isinstance(value, dict):
            value = value["tap"] | value["ofs"] << 4 | value["thr"] << 8
        writes.append((bench.REGISTERS[name], int(value)))
    return writes


class Lane:
    """Closes the loop: once a ck160 cycle, codes out of the logic, a word of the model in."""

    def __init__(self, dut, settings):
        self.dut = dut
        self.pattern = settings["pattern"]
        self.seed = settings["seed"]
        self.dividers_apart = settings.get("dividers_apart", False)
        self.drift = settings.get("drift")
        self.use_link(settings["params"])
        self.cal_stuck = settings["cal_out"]
        self.trace_words = settings["trace_words"]
        self.cycle = 0
        self.lock_cycle = None
        self.lock_boost = None
        self.lock_step = None
        self.timeout_cycle = None
        self.fields = None
        self.trace = []
        self.lock_event = Event()
        self.done_event = Event()
        self.stop = False
        self.was_locked = False
        self.was_timeout = False
        self.unlocks = 0
        self.changes = None
        self.ctle_codes = None
        self.phase_changes = []
        self.div_rst_changes = []
        self.states = []
        self.probe = None
        self.unresolved = 0
        self._previous = None
        self._value = None
        self._codes = None

    def use_link(self, params):
        """Another channel from the next bit on, as when the host is switched."""
        self.params = LinkParams(**params)
        self.lane = BitLane(self.params, self.pattern, self.seed)
        self.lane.dividers_apart = self.dividers_apart

    def rearm(self):
        """Lock and time-out are looked for afresh, and code changes are kept until the scan."""
        self.lock_cycle = None
        self.lock_boost = None
        self.lock_step = None
        self.timeout_cycle = None
        self.lock_event = Event()
        self.ctle_codes = None
        self.changes = []
        self._previous = dict(self._codes)

    def step(self):
        return self.fields["phase"]

    def instant_s(self):
        """Sampling instant of the present step after the launch, drift included (None without a pulse)."""
        if not self.params.pulse_v:
            return None
        return float(link.instants(self.params)[self.step()] + self.lane.drift_s)

    def watch(self, codes):
        state = bench.STATES[self.fields["state"]]
        if state == "ctle":
            self.ctle_codes = dict(codes)
        if self._previous is None:
            return
        if state in ("scan", "adapt"):
            self._previous = None
            return
        for name in bench.WATCHED_CODES:
            if codes[name] != self._previous[name]:
                self.changes.append((self.cycle, name))
                self._previous[name] = codes[name]

    def decode(self, value):
        """Fields and codes of lane_out, decoded only when it changes."""
        if value == self._value:
            return
        previous, previous_value = self.fields, self._value
        self._value = value
        self.fields = bench.decode_lane(value)
        if previous is None or (value ^ previous_value) & CODE_MASK:
            self._codes = {name: self.fields[name] for name in bench.CODE_NAMES}
        for name, changes in (("phase", self.phase_changes), ("div_rst", self.div_rst_changes)):
            if previous is None or previous[name] != self.fields[name]:
                changes.append((self.cycle, self.fields[name]))
        if previous is None or previous["state"] != self.fields["state"]:
            self.states.append((self.cycle, bench.STATES[self.fields["state"]]))

    async def run(self, cycles, stop=None):
        dut = self.dut
        lane_out = dut.lane_out
        cal_clk = 0
        for _ in range(cycles):
            await FallingEdge(dut.ck160)
            if self.probe is not None:
                self.probe()
            raw = lane_out.value
            try:
                value = raw.to_unsigned()
            except ValueError:
                # the reset test counts unknown outputs, so the lane reads them as 0 and goes on
                self.unresolved += 1
                value = int(str(raw).translate(UNKNOWN_AS_ZERO), 2)
            self.decode(value)
            fields, codes = self.fields, self._codes

            # comparator decides on the rising edge of cal_clk
            if fields["cal_clk"] and not cal_clk:
                if self.cal_stuck is None:
                    dut.cal_out.value = self.lane.cal_out(codes["trim"], fields["cal_swap"])
                else:
                    dut.cal_out.value = self.cal_stuck
            cal_clk = fields["cal_clk"]
            if fields["div_rst"]:
                self.lane.reset_dividers()

            data, err = self.lane.word(codes)
            dut.lane_in.value = err << 8 | data

            locked, timeout = fields["locked"], fields["timeout"]
            if locked and not self.was_locked and self.lock_cycle is None:
                self.lock_cycle = self.cycle
                self.lock_boost = fields["boost"]
                self.lock_step = self.step()
                if self.drift:
                    self.lane.start_drift(self.drift["total_s"], self.drift["words"])
                self.lock_event.set()
            self.unlocks += self.was_locked and not locked
            if timeout and not self.was_timeout and self.timeout_cycle is None:
                self.timeout_cycle = self.cycle
            self.was_locked, self.was_timeout = locked, timeout
            self.watch(codes)
            if self.cycle % (bench.WORD_CYCLES * self.trace_words) == 0:
                self.trace.append((round(bench.cycles_to_us(self.cycle), 4), dict(codes)))
            self.cycle += 1
            if self.stop:
                break
            if stop is not None and not self.done_event.is_set() and stop(self):
                self.done_event.set()

    def record(self):
        """What every test reports about the phase, div_rst and the sequencer."""
        return {
            "phase_step": self.step(),
            "lock_step": self.lock_step,
            "instant_s": self.instant_s(),
            "drift_s": self.lane.drift_s,
            "skew_s": self.params.skew_s,
            "phase_faults": bench.phase_faults(self.phase_changes),
            "div_rst_pulses": bench.pulses(self.div_rst_changes, self.cycle),
            "adapt_dwells": bench.adapt_dwells(self.states),
            "unresolved_cycles": self.unresolved,
            "states": self.states[-40:],
        }


async def reset_pulse(dut, bus):
    """Reset of eight ck160 cycles with the inputs at rest; returns at its release."""
    dut.rst_n.value = 0
    dut.lane_in.value = 0
    dut.cal_out.value = 0
    bus.idle()
    for _ in range(RESET_CYCLES):
        await FallingEdge(dut.ck160)
    dut.rst_n.value = 1


async def start(dut):
    """Clock and a first reset; returns the bus at the reset release."""
    Clock(dut.ck160, bench.CK160_PS, unit="ps", impl="gpi").start()
    bus = Bus(dut)
    await reset_pulse(dut, bus)
    return bus


async def scan_counts(bus):
    counts = []
    for step in range(link.PHASE_STEPS):
        await bus.write(bench.REGISTERS["scan_index"], step)
        counts.append(await bus.read(bench.REGISTERS["scan_count"]) & 15)
    return counts


async def bring_up(dut, bus, settings):
    lane = Lane(dut, settings)
    after_lock = settings["after_lock_words"] * bench.WORD_CYCLES
    after_timeout = settings["after_timeout_words"] * bench.WORD_CYCLES

    def done(state):
        if state.lock_cycle is not None and state.cycle >= state.lock_cycle + after_lock:
            return True
        return state.timeout_cycle is not None and state.cycle >= state.timeout_cycle + after_timeout

    # registers go in during the bias wait, once the word clock's reset has been released
    runner = cocotb.start_soon(lane.run(settings["max_cycles"], done))
    await ClockCycles(dut.ck80, RESET_WORDS)
    for address, value in register_writes(settings["registers"]):
        await bus.write(address, value)

    # the error count restarts at lock, so that it holds errors in lock only
    await First(runner.complete, lane.lock_event.wait())
    if lane.lock_cycle is not None:
        await bus.write(bench.REGISTERS["errors"], 0)

    # status is read while the lane still runs, because a stopped lane is a static line
    await First(runner.complete, lane.done_event.wait())
    status = await bus.read(bench.REGISTERS["status"])
    errors = await bus.read(bench.REGISTERS["errors"])
    scan = bench.scan_fields(await bus.read(bench.REGISTERS["scan"]))
    phase_read = await bus.read(bench.REGISTERS["phase"]) & 127
    counts = await scan_counts(bus) if settings.get("scan_counts", True) else None
    lane.stop = True
    await runner
    fields = bench.status_fields(status)
    result = {
        "locked": fields["locked"],
        "lock_time_us": bench.cycles_to_us(lane.lock_cycle),
        "timeout": fields["timeout"],
        "timeout_time_us": bench.cycles_to_us(lane.timeout_cycle),
        "cal_fail": fields["cal_fail"],
        "codes": {name: lane.fields[name] for name in bench.CODE_NAMES},
        "lock_boost": lane.lock_boost,
        "link_boost": lane.params.boost,
        "mode": fields["mode"],
        "saturated": fields["saturated"],
        "state": fields["state"],
        "no_usable_step": fields["no_usable_step"],
        "errors": errors,
        "unlocks": lane.unlocks,
        "cycles": lane.cycle,
        "scan_step": scan["step"],
        "scan_usable": scan["usable"],
        "phase_read": phase_read,
        "scan_counts": counts,
        "trace": lane.trace,
    }
    result.update(lane.record())
    return result


@cocotb.test()
async def bringup(dut):
    settings = config()
    bus = await start(dut)
    report(await bring_up(dut, bus, settings))


@cocotb.test()
async def skews(dut):
    """One bring-up from reset at each skew, the clock and the build shared."""
    settings = config()
    bus = await start(dut)
    results = []
    for index, skew in enumerate(settings["skews_s"]):
        if index:
            await reset_pulse(dut, bus)
        results.append(await bring_up(dut, bus, dict(settings, params=dict(settings["params"], skew_s=skew))))
    report({"results": results})


def output_values(dut):
    return {name: str(getattr(dut, name).value) for name in bench.OUTPUTS}


class OutputProbe:
    """Every output bit that is ever X or Z, looked at once a ck160 cycle."""

    def __init__(self, dut):
        self.dut = dut
        self.handles = [(name, getattr(dut, name)) for name in bench.OUTPUTS]
        self.unknown = set()
        self.samples = 0

    def __call__(self):
        self.samples += 1
        for name, handle in self.handles:
            value = handle.value
            if not value.is_resolvable:
                self.unknown |= bench.unknown_bits({name: str(value)})

    def all(self):
        self.unknown |= bench.unknown_bits(output_values(self.dut))


async def traffic(bus, settings):
    """Writes of the bring-up's settings, then reads of every register in turn, and again."""
    for address, value in register_writes(settings["registers"]):
        await bus.write(address, value)
    addresses = sorted(set(bench.REGISTERS.values()))
    while True:
        for address in addresses:
            await bus.read(address)
        await bus.write(bench.REGISTERS["scan_index"], 64)
        await bus.write(bench.REGISTERS["mode"], settings["registers"].get("mode", 0))


@cocotb.test()
async def reset(dut):
    """Outputs known while reset is held, with and without a clock, then on every ck160 cycle
    of a bring-up to lock with register traffic, and when reset is asserted again."""
    settings = config()
    probe = OutputProbe(dut)
    dut.rst_n.value = 0
    dut.lane_in.value = 0
    dut.cal_out.value = 0
    bus = Bus(dut)
    bus.idle()
    await Timer(1, unit="ns")
    probe.all()

    Clock(dut.ck160, bench.CK160_PS, unit="ps", impl="gpi").start()
    for _ in range(RESET_CYCLES):
        await FallingEdge(dut.ck160)
        probe()
    dut.rst_n.value = 1

    lane = Lane(dut, settings)
    lane.probe = probe
    after_lock = settings["after_lock_words"] * bench.WORD_CYCLES

    def done(state):
        return state.lock_cycle is not None and state.cycle >= state.lock_cycle + after_lock

    runner = cocotb.start_soon(lane.run(settings["max_cycles"], done))
    await ClockCycles(dut.ck80, RESET_WORDS)
    bus_traffic = cocotb.start_soon(traffic(bus, settings))
    await First(runner.complete, lane.done_event.wait())
    bus_traffic.cancel()
    bus.idle()

    # asserted again mid-run, between clock edges
    await Timer(1000, unit="ps")
    dut.rst_n.value = 0
    await Timer(1, unit="ps")
    probe.all()
    lane.stop = True
    await runner
    report({"unknown_outputs": len(probe.unknown),
            "unknown": sorted(f"{n}[{i}]" for n, i in probe.unknown),
            "samples": probe.samples, "locked": lane.lock_cycle is not None,
            "lock_time_us": bench.cycles_to_us(lane.lock_cycle),
            "states": sorted({state for _, state in lane.states}),
            "div_rst_seen": [level for _, level in lane.div_rst_changes]})


@cocotb.test()
async def registers(dut):
    """Reset values, read back, code overrides and their release, hold, error count clear."""
    settings = config()
    bus = await start(dut)
    lane = Lane(dut, settings)
    runner = cocotb.start_soon(lane.run(settings["max_cycles"]))
    await ClockCycles(dut.ck80, RESET_WORDS)
    checks = []

    def check(what, got, want):
        checks.append((what, got, want))

    # reset values
    for name, want in bench.RESET_VALUES.items():
        check(f"{name} after reset", await bus.read(bench.REGISTERS[name]), want)

    status = bench.status_fields(await bus.read(bench.REGISTERS["status"]))
    check("mode in status after reset", status["mode"], "short")
    check("banks trained after reset", status["trained"], [])

    # settings read back; the long-channel mode is chosen during the calibrations
    for name, value in (("ctle", 0x61), ("timeout_us", 150), ("lock_k", 0x9A), ("step", 0x456),
                        ("scan_words", 0x5A3), ("track", 0x3000), ("scan_index", 77),
                        ("mode", bench.MODES["long"])):
        await bus.write(bench.REGISTERS[name], value)
        check(f"{name} read back", await bus.read(bench.REGISTERS[name]), value)
    for name in ("step", "lock_k", "scan_words", "track", "scan_index"):
        await bus.write(bench.REGISTERS[name], bench.RESET_VALUES[name])

    # hold keeps the sequencer in reset
    await bus.write(bench.REGISTERS["control"], 1)
    status = await bus.read(bench.REGISTERS["status"])
    check("state while held", bench.status_fields(status)["state"], "reset")
    await bus.write(bench.REGISTERS["control"], 0)
    status = await bus.read(bench.REGISTERS["status"])
    check("state after hold", bench.status_fields(status)["state"], "bias")

    # run to lock
    while lane.lock_cycle is None and not runner.done():
        await RisingEdge(dut.ck80)
    check("locked", lane.lock_cycle is not None, True)
    check("boost applied", lane.fields["boost"], 6)
    status = bench.status_fields(await bus.read(bench.REGISTERS["status"]))
    check("mode in status", status["mode"], "long")
    check("banks trained at the first lock", status["trained"], [])
    scan = bench.scan_fields(await bus.read(bench.REGISTERS["scan"]))
    check("scan found an error-free run", scan["usable"], True)
    check("phase read as the step at the pins", await bus.read(bench.REGISTERS["phase"]), lane.step())

    # a new CTLE code waits for the next CTLE state, and the same mode again keeps lock
    unlocks = lane.unlocks
    await bus.write(bench.REGISTERS["ctle"], 0x51)
    await bus.write(bench.REGISTERS["mode"], bench.MODES["long"])
    await ClockCycles(dut.ck80, 4)
    check("boost held after a CTLE write", lane.fields["boost"], 6)
    check("lock kept after the same mode", (lane.unlocks, lane.fields["locked"]), (unlocks, 1))

    # live codes read as they leave the logic
    for name in ("trim", "tap1", "tap2", "ofs0", "ofs1", "dtrim0", "dtrim1"):
        check(f"{name} read", await bus.read(bench.REGISTERS[name]), lane.fields[name])
    thr_read = await bus.read(bench.REGISTERS["thr"])
    check("thr read", thr_read & 0x7F, lane.fields["thr"])

    # overrides, one code at a time
    for name, value in (("trim", 7), ("tap1", 0x25), ("tap2", 0x03), ("ofs0", 0x22),
                        ("ofs1", 0x04), ("dtrim0", 0x13), ("dtrim1", 0x05), ("thr", 99)):
        await bus.write(bench.REGISTERS[name], value)
        await RisingEdge(dut.ck80)
        await RisingEdge(dut.ck80)
        check(f"{name} override out", lane.fields[name], value)
        read = await bus.read(bench.REGISTERS[name])
        check(f"{name} override read", read & (0x7F if name == "thr" else 0x3F), value)

    # the phase override walks to its step one step a word
    start_step = lane.step()
    target = (start_step + 10) % 128
    await bus.write(bench.REGISTERS["phase"], target)
    await ClockCycles(dut.ck80, 3)
    check("phase walks one step a word", abs(lane.step() - start_step) <= 4, True)
    await ClockCycles(dut.ck80, abs(target - start_step) + 2)
    check("phase override out", lane.step(), target)
    check("phase override read", await bus.read(bench.REGISTERS["phase"]) & 127, target)
    check("override flags", await bus.read(bench.REGISTERS["override"]), 0x1FF)

    # a switch under override retrains with the new CTLE code, keeps the overrides at the pins
    # and leaves the bank of the mode it leaves untrained
    await bus.write(bench.REGISTERS["mode"], bench.MODES["short"])
    await ClockCycles(dut.ck80, 3)
    check("boost after a switch", lane.fields["boost"], 1)
    check("lock dropped by a switch", lane.fields["locked"], 0)
    check("tap1 override kept by a switch", lane.fields["tap1"], 0x25)
    check("phase override kept by a switch", lane.step(), target)
    status = bench.status_fields(await bus.read(bench.REGISTERS["status"]))
    check("mode after a switch", status["mode"], "short")
    check("no bank saved under override", status["trained"], [])

    # release: codes return to the logic's own
    await bus.write(bench.REGISTERS["override"], 0)
    await RisingEdge(dut.ck80)
    await RisingEdge(dut.ck80)
    check("trim released", lane.fields["trim"] != 7, True)
    check("override flags released", await bus.read(bench.REGISTERS["override"]), 0)

    # the error count clears on a write
    await bus.write(bench.REGISTERS["errors"], 0)
    check("errors cleared", await bus.read(bench.REGISTERS["errors"]), 0)

    lane.stop = True
    await runner
    misses = [f"{what}: {got!r}, expected {want!r}" for what, got, want in checks if got != want]
    misses += lane.record()["phase_faults"]
    if lane.unresolved:
        misses.append(f"codes or status X or Z on {lane.unresolved} ck160 cycles")
    report({"checks": len(checks), "misses": misses})


async def wait_for(dut, lane, runner, condition, limit_cycles):
    deadline = lane.cycle + limit_cycles
    while not condition() and lane.cycle < deadline and not runner.done():
        await RisingEdge(dut.ck80)
    return condition()


@cocotb.test()
async def scan_demand(dut):
    """Lock, then a scan on demand with TIMEOUT already shorter than the time since reset."""
    settings = config()
    bus = await start(dut)
    lane = Lane(dut, settings)
    runner = cocotb.start_soon(lane.run(settings["max_cycles"]))
    await ClockCycles(dut.ck80, RESET_WORDS)
    for address, value in register_writes(settings["registers"]):
        await bus.write(address, value)
    limit = int(settings["relock_limit_us"] / bench.US_PER_CYCLE)

    first = await wait_for(dut, lane, runner, lambda: lane.lock_cycle is not None, settings["max_cycles"])
    record = {"first_lock_us": bench.cycles_to_us(lane.lock_cycle), "first_step": lane.step()}
    if first:
        await ClockCycles(dut.ck80, settings["after_lock_words"])
        await bus.write(bench.REGISTERS["timeout_us"], settings["timeout_us"])
        lane.rearm()
        unlocks = lane.unlocks
        request = lane.cycle
        record["request_us"] = bench.cycles_to_us(request)
        changes = len(lane.phase_changes)
        await bus.write(bench.REGISTERS["scan"], 1)
        await wait_for(dut, lane, runner, lambda: lane.unlocks > unlocks, 8 * bench.WORD_CYCLES)
        record["unlock_words"] = ((lane.cycle - request) / bench.WORD_CYCLES
                                  if lane.unlocks > unlocks else None)
        await wait_for(dut, lane, runner, lambda: lane.lock_cycle is not None, limit)
        record["relock_us"] = (None if lane.lock_cycle is None
                               else bench.cycles_to_us(lane.lock_cycle - request))
        record["steps_visited"] = len({code for _, code in lane.phase_changes[changes:]})
        if lane.lock_cycle is not None:
            await bus.write(bench.REGISTERS["errors"], 0)
            await ClockCycles(dut.ck80, settings["after_lock_words"])
            record["errors"] = await bus.read(bench.REGISTERS["errors"])
        record["status"] = bench.status_fields(await bus.read(bench.REGISTERS["status"]))
        record["timeout_seen"] = lane.timeout_cycle is not None
    lane.stop = True
    await runner
    record.update(lane.record())
    record["locked"] = first
    report(record)


@cocotb.test()
async def modes(dut):
    """Lock in one mode, then switches of channel and mode, each to a new lock or time-out."""
    settings = config()
    bus = await start(dut)
    lane = Lane(dut, settings)
    runner = cocotb.start_soon(lane.run(settings["max_cycles"]))
    await ClockCycles(dut.ck80, RESET_WORDS)
    for address, value in register_writes(settings["registers"]):
        await bus.write(address, value)

    plan = [{"channel": settings["channel"], "mode": settings["registers"]["mode"], "timeout_us": None}]
    plan += settings["steps"]
    after_timeout = settings["after_timeout_words"] * bench.WORD_CYCLES
    steps = []
    for index, step in enumerate(plan):
        start_cycle = 0
        if index:
            if step["timeout_us"] is not None:
                await bus.write(bench.REGISTERS["timeout_us"], step["timeout_us"])
            lane.use_link(step["params"])
            lane.rearm()
            start_cycle = lane.cycle
            await bus.write(bench.REGISTERS["mode"], step["mode"])

        # lock, or a time-out and a while after it to see that no lock follows
        deadline = start_cycle + settings["step_cycles"]
        while lane.lock_cycle is None and lane.cycle < deadline and not runner.done():
            if lane.timeout_cycle is not None and lane.cycle >= lane.timeout_cycle + after_timeout:
                break
            await RisingEdge(dut.ck80)

        record = {
            "channel": step["channel"], "mode": step["mode"],
            "start_us": bench.cycles_to_us(start_cycle),
            "lock_us": None if lane.lock_cycle is None else bench.cycles_to_us(lane.lock_cycle - start_cycle),
            "timeout_us": (None if lane.timeout_cycle is None
                           else bench.cycles_to_us(lane.timeout_cycle - start_cycle)),
            "lock_boost": lane.lock_boost, "link_boost": lane.params.boost,
            "ctle_codes": lane.ctle_codes, "changes": lane.changes,
            "lock_codes": None, "kept_lock": None, "errors": None,
        }

        # errors in lock, with a write of the mode it is in, which must not disturb it
        if lane.lock_cycle is not None:
            record["lock_codes"] = {name: lane.fields[name] for name in bench.CODE_NAMES}
            await bus.write(bench.REGISTERS["errors"], 0)
            unlocks = lane.unlocks
            await bus.write(bench.REGISTERS["mode"], step["mode"])
            await ClockCycles(dut.ck80, settings["after_lock_words"])
            record["kept_lock"] = lane.unlocks == unlocks and bool(lane.fields["locked"])
            record["errors"] = await bus.read(bench.REGISTERS["errors"])
        record["status"] = bench.status_fields(await bus.read(bench.REGISTERS["status"]))
        steps.append(record)

        # every step but the last must lock, and the later ones would only repeat the miss
        if lane.lock_cycle is None:
            break

    lane.stop = True
    await runner
    record = lane.record()
    report({"steps": steps, "cycles": lane.cycle, "phase_faults": record["phase_faults"],
            "unresolved_cycles": record["unresolved_cycles"]})
