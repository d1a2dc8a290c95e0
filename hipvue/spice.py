"""Running ngspice in batch mode and reading what it writes."""

import math
import re
import subprocess
from pathlib import Path

import numpy as np

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?|[-+]?(?:nan|inf)"
FIGURE_LINE = re.compile(
    rf"^\s*([A-Za-z_][\w.]*)\s*=\s*({NUMBER})"
    rf"(?:\s+(?:targ|trig|from|to|at)\s*=\s*(?:{NUMBER}))*\s*$",
    re.IGNORECASE,
)

# failed measures, as .meas and as meas in a control section print them
MEASURE_ERROR = re.compile(r"^\s*error:\s*measure\s+(\S+)", re.IGNORECASE)
MEASURE_FAILED = re.compile(r"^\s*\.?meas\w*\s+\w+\s+(\S+)\b.*\bfailed!", re.IGNORECASE)

# lines that void a run
FATAL_LINES = [
    re.compile(r"^\s*error\b(?!\s*=)", re.IGNORECASE),
    re.compile(r"simulation\(s\) aborted", re.IGNORECASE),
    re.compile(r"simulation interrupted", re.IGNORECASE),
    re.compile(r"timestep too small", re.IGNORECASE),
    re.compile(r"no simulations run", re.IGNORECASE),
]
STEP_LIMIT = re.compile(r"condition met: stop\s+after", re.IGNORECASE)


def failed_measures(text):
    names = []
    for line in text.splitlines():
        match = MEASURE_ERROR.match(line) or MEASURE_FAILED.match(line)
        if match and match.group(1).lower() not in names:
            names.append(match.group(1).lower())
    return names


def _with_step_limit(deck, steps):
    # ngspice stops an analysis at a breakpoint set by `stop after N`, so the
    # limit goes into a copy of the deck, first thing in its control section.
    if isinstance(steps, bool) or not isinstance(steps, (int, np.integer)) or steps < 1:
        raise ValueError(f"timeout_steps must be a positive integer, got {steps!r}")
    lines = deck.read_text().splitlines()
    controls = [i for i, line in enumerate(lines) if line.strip().lower() == ".control"]
    if len(controls) != 1:
        raise ValueError(
            f"{deck}: a step limit needs exactly one .control section, found {len(controls)}"
        )
    lines.insert(controls[0] + 1, f"stop after {int(steps)}")
    limited = deck.with_name(deck.stem + ".limited" + deck.suffix)
    limited.write_text("\n".join(lines) + "\n")
    return limited


def run(deck_path, cwd=None, timeout_steps=None, outputs=(), may_fail=(), env=None):
    """Run `ngspice -b` on a deck and return its log.

    The log holds ngspice's stdout followed by its stderr, and is also written
    beside the deck as DECK.log. Files named in `outputs` (relative to cwd)
    are removed before the run and must exist and be non-empty after it.
    `timeout_steps` stops each analysis after that many accepted time points,
    which voids the run. Measures named in `may_fail` may fail without voiding
    the run, and parse_figures leaves them out.
    """
    deck = Path(deck_path)
    if not deck.is_file():
        raise ValueError(f"ngspice deck not found: {deck}")
    workdir = Path(cwd) if cwd is not None else deck.resolve().parent
    if not workdir.is_dir():
        raise ValueError(f"ngspice run folder not found: {workdir}")

    # stale outputs would pass for this run's own
    expected = [workdir / name for name in outputs]
    for path in expected:
        if path.exists():
            path.unlink()

    target = deck if timeout_steps is None else _with_step_limit(deck, timeout_steps)
    # Keep the two streams apart: merged in one pipe, ngspice's buffered
    # stdout gets stderr lines spliced into the middle of its own lines.
    try:
        result = subprocess.run(
            ["ngspice", "-b", str(target.resolve())],
            cwd=workdir,
            capture_output=True,
            text=True,
            errors="replace",
            env=env,
        )
    except FileNotFoundError:
        raise ValueError("ngspice is not on the PATH") from None
    log = _joined(result.stdout, result.stderr)
    deck.with_suffix(".log").write_text(log)

    if result.returncode != 0:
        raise ValueError(f"ngspice exited with {result.returncode} on {deck}:\n{_tail(log)}")
    if STEP_LIMIT.search(log):
        raise ValueError(f"ngspice reached the step limit of {timeout_steps} time points on {deck}")

    allowed = {name.lower() for name in may_fail}
    failed = failed_measures(log)
    unexpected = [name for name in failed if name not in allowed]
    if unexpected:
        raise ValueError(f"measures failed on {deck}: {', '.join(unexpected)}")
    for line in log.splitlines():
        if MEASURE_ERROR.match(line):
            continue
        if any(pattern.search(line) for pattern in FATAL_LINES):
            raise ValueError(f"ngspice reported '{line.strip()}' on {deck}:\n{_tail(log)}")

    for path in expected:
        if not path.is_file() or path.stat().st_size == 0:
            raise ValueError(f"ngspice wrote no {path.name} on {deck}")
    return log


def _joined(*parts):
    return "".join(part if part.endswith("\n") or not part else part + "\n" for part in parts)


def _tail(text, lines=20):
    return "\n".join(text.splitlines()[-lines:])


def read_wrdata(path):
    """Read a wrdata file written with wr_singlescale and wr_vecnames.

    Returns name -> array, scale first (for example 'time').
    """
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"wrdata file not found: {path}")
    lines = [line for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if not lines:
        raise ValueError(f"wrdata file is empty: {path}")

    names = lines[0].split()
    if _is_number(names[0]):
        raise ValueError(f"{path}: no header of vector names (set wr_vecnames before wrdata)")
    duplicates = sorted({name for name in names if names.count(name) > 1})
    if duplicates:
        # complex vectors write two columns under one name, and without
        # wr_singlescale every vector repeats the scale
        raise ValueError(
            f"{path}: duplicated column names {', '.join(duplicates)}"
            " (complex data, or wr_singlescale not set)"
        )
    if len(lines) < 2:
        raise ValueError(f"{path}: header only, no data rows")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise ValueError(
                f"{path}:{number}: {len(fields)} fields where the header names {len(names)}"
            )
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise ValueError(f"{path}:{number}: non-numeric field in '{line.strip()}'") from None
        if not all(math.isfinite(value) for value in values):
            raise ValueError(f"{path}:{number}: non-finite value in '{line.strip()}'")
        rows.append(values)

    table = np.array(rows, dtype=float)
    return {name: table[:, i].copy() for i, name in enumerate(names)}


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def parse_figure_lists(text):
    """Collect every value printed as `name = number`, in order, as name -> list.

    Measures that ngspice reports as failed are left out, because a failed
    meas keeps its old value.
    """
    failed = set(failed_measures(text))
    values = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if match and match.group(1).lower() not in failed:
            values.setdefault(match.group(1), []).append(float(match.group(2)))
    return values


def parse_figures(text):
    """Collect `name = number` lines into name -> float.

    A name printed twice with different values raises, because the figure is
    then ambiguous. parse_figure_lists keeps every value for decks that loop.
    """
    figures = {}
    for name, values in parse_figure_lists(text).items():
        if any(not _same(value, values[0]) for value in values):
            raise ValueError(f"figure {name} printed with different values: {values}")
        figures[name] = values[0]
    return figures


def _same(first, second):
    return first == second or (math.isnan(first) and math.isnan(second))


def require(figures, names):
    """Return the named figures, raising on one that is missing or not finite."""
    if isinstance(names, str):
        names = [names]
    missing = [name for name in names if name not in figures]
    if missing:
        raise ValueError(
            f"figures missing (not printed, or their measure failed): {', '.join(missing)}"
        )
    bad = [name for name in names if not math.isfinite(figures[name])]
    if bad:
        raise ValueError(f"figures not finite: {', '.join(f'{n} = {figures[n]}' for n in bad)}")
    return {name: figures[name] for name in names}
