"""Flow bench: the logic through the stock OpenROAD flow, with its slack at the slow and fast corners."""

import json
import math
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "flow" / "run.sh"
WORK = ROOT / "build" / "flow"

PLATFORM = "ihp-sg13g2"
DESIGN = "rx_logic"
VARIANT = "base"
CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
CLOCKS = {"ck160": "ck160_period_ns", "ck80": "word_clock_period_ns"}

# a slack beyond this means the corner has no constrained path at all
SLACK_LIMIT_NS = 1000.0

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
SLACK_LINE = re.compile(rf"^(\w+)\s+(setup|hold)\s+({NUMBER})$")
CLOCK_LINE = re.compile(rf"^clock\s+(\S+)\s+({NUMBER})$")
DERATE_LINE = re.compile(r"^\s*set_timing_derate\b(.*)$")


class FlowError(RuntimeError):
    pass


def folder(work, kind):
    """The flow's folder of one kind (logs, reports, results) for this design."""
    return Path(work) / kind / PLATFORM / DESIGN / VARIANT


def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"missing report {path}")
    text = path.read_text()
    if not text.strip():
        raise FlowError(f"empty report {path}")
    return text


def read_metrics(path):
    try:
        return json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise FlowError(f"{path}: not JSON ({error})") from None


def metric(metrics, key, kind=float):
    if key not in metrics:
        raise FlowError(f"metric {key} missing")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise FlowError(f"metric {key} is {value!r}, not a number")
    if kind is int and value != int(value):
        raise FlowError(f"metric {key} is {value!r}, not a count")
    if not math.isfinite(value):
        raise FlowError(f"metric {key} is {value!r}")
    return kind(value)


# readers

def corner_slack(text):
    """Worst setup and hold slack of each corner, and the clock periods, in ns.

    Reads the report that flow/corner_slack.tcl writes: one 'CORNER CHECK SLACK' line
    for each corner and check, and one 'clock NAME PERIOD' line for each clock.
    """
    slack = {}
    clocks = {}
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line:
            continue
        match = CLOCK_LINE.match(line)
        if match:
            name, period = match.group(1), float(match.group(2))
            if name in clocks:
                raise FlowError(f"line {number}: clock {name} given twice")
            if not 0 < period < SLACK_LIMIT_NS:
                raise FlowError(f"line {number}: clock {name} period {period}")
            clocks[name] = period
            continue
        match = SLACK_LINE.match(line)
        if not match:
            raise FlowError(f"line {number}: cannot read {line!r}")
        corner, check, value = match.group(1), match.group(2), float(match.group(3))
        if corner not in CORNERS:
            raise FlowError(f"line {number}: unknown corner {corner}")
        if (corner, check) in slack:
            raise FlowError(f"line {number}: {corner} {check} given twice")
        if abs(value) >= SLACK_LIMIT_NS:
            raise FlowError(f"line {number}: {corner} {check} slack {value} ns, no constrained path")
        slack[(corner, check)] = value
    missing = [f"{corner} {check}" for corner in CORNERS for check in CHECKS
               if (corner, check) not in slack]
    if missing:
        raise FlowError(f"no slack for {', '.join(missing)}")
    missing = [name for name in CLOCKS if name not in clocks]
    if missing:
        raise FlowError(f"no period for clock {', '.join(missing)}")
    return slack, clocks


def route_violations(metrics):
    """The detailed router's violation count after its last iteration."""
    count = metric(metrics, "detailedroute__route__drc_errors", int)
    if count < 0:
        raise FlowError(f"negative violation count {count}")
    return count


def design_size(metrics):
    """Cells and their area (um2) of the finished layout, fill left out."""
    cells = metric(metrics, "finish__design__instance__count", int)
    area = metric(metrics, "finish__design__instance__area")
    die = metric(metrics, "finish__design__die__area")
    if cells <= 0 or area <= 0 or die <= 0:
        raise FlowError(f"design of {cells} cells, {area} um2 on {die} um2")
    return cells, area, die


def derates(sdc):
    """The early and late derates of the SDC that the flow finished with.

    Every set_timing_derate line must give one value, and the early and late values
    must each be the same on every line, or the derate has no single value.
    """
    values = {"early": set(), "late": set()}
    for line in sdc.splitlines():
        match = DERATE_LINE.match(line)
        if not match:
            continue
        words = match.group(1).split()
        sides = [word[1:] for word in words if word in ("-early", "-late")]
        numbers = [word for word in words if re.fullmatch(NUMBER, word)]
        if len(sides) != 1 or len(numbers) != 1:
            raise FlowError(f"cannot read {line.strip()!r}")
        values[sides[0]].add(float(numbers[0]))
    for side, found in values.items():
        if len(found) != 1:
            raise FlowError(f"{side} derate: {sorted(found) or 'none'}")
    return values["early"].pop(), values["late"].pop()


def figures(work):
    """Every figure of a finished run in WORK, in print order."""
    logs = folder(work, "logs")
    slack, clocks = corner_slack(read_text(folder(work, "reports") / "6_corner_slack.rpt"))
    violations = route_violations(read_metrics(logs / "5_2_route.json"))
    cells, area, die = design_size(read_metrics(logs / "6_report.json"))
    early, late = derates(read_text(folder(work, "results") / "6_final.sdc"))

    values = {"route_violations": violations}
    for corner in CORNERS:
        for check in CHECKS:
            values[f"{check}_slack_{corner}_ns"] = slack[(corner, check)]
    for clock, name in CLOCKS.items():
        values[name] = clocks[clock]
    values["derate_early"] = early
    values["derate_late"] = late
    values["cells"] = cells
    values["cell_area_um2"] = area
    values["die_area_um2"] = die
    return values


# run

def cpu_seconds():
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return children.ru_utime + children.ru_stime


def run_flow(work, script=SCRIPT):
    """Runs the flow script into WORK; its output goes to WORK/flow.log."""
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    log = work / "flow.log"
    with open(log, "w") as output:
        done = subprocess.run(["bash", str(script), str(work)], stdout=output,
                              stderr=subprocess.STDOUT, cwd=ROOT)
    if done.returncode != 0:
        tail = "\n".join(log.read_text(errors="replace").splitlines()[-20:])
        raise FlowError(f"the flow stopped with exit code {done.returncode} (see {log}):\n{tail}")
    return log


def main(argv):
    work = Path(argv[1]) if len(argv) > 1 else WORK
    start = cpu_seconds()
    try:
        run_flow(work, SCRIPT)
        cpu = cpu_seconds() - start
        values = figures(work)
    except FlowError as error:
        print(f"flowbench: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:g}" if isinstance(value, float) else f"{name} = {value}")
    print(f"CPU time {cpu:.1f} s, user and system of the flow's tools")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
