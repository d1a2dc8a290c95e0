"""Table of the crossed-corner runs of `make crossed`, written into its document."""

import argparse
import csv
import datetime
import subprocess
import sys
import tomllib
from pathlib import Path

from hipvue.spice import parse_figure_lists

START = ".. crossed table start"
END = ".. crossed table end"

BLOCKS = {
    "pad_esd": "pad and ESD",
    "frontend": "front end and CTLE",
    "ctle": "CTLE",
    "summer": "summer",
    "slicer": "slicer and DACs",
    "deser": "deserialiser",
    "tap1_loop": "tap 1 loop",
    "model": "model, logic trained on it",
}

# Figures shown beside the rows. They have no limit of their own, so they are printed and not
# judged. A bench without rows counts as run only when it prints every figure listed here.
# The lock check needs cable_trained_margin above lock_k.
SHOWN = {
    "ctle": ["gain_dc_b7", "peak_db_b7", "out_cm_b7"],
    "summer": ["output_cm_v", "tap1_settle_step_mv"],
    "slicer": ["thr_fs_mv", "dtrim_fs_mv", "thr_gain"],
    "model": ["cable_trained_margin", "lock_k", "cable_boost", "flex_trained_margin"],
}


def read_table(path):
    """Rows of signoff's table.md as about -> (limit, status)."""
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2 or not lines[0].startswith("| Row | Limit |"):
        raise ValueError(f"{path}: not a signoff table")
    rows = {}
    for line in lines[2:]:
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if not line.startswith("|") or len(cells) != 8:
            raise ValueError(f"{path}: unreadable line {line!r}")
        rows[cells[0]] = (cells[1], cells[7])
    return rows


def read_values(path):
    """signoff's values.csv as row name -> [(where, value, unit)]."""
    values = {}
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value", "unit"} <= set(reader.fieldnames):
            raise ValueError(f"{path}: not a signoff values file")
        for record in reader:
            values.setdefault(record["row"], []).append(
                (record["where"], float(record["value"]), record["unit"]))
    return values


def number(value):
    return f"{value:.3g}" if abs(value) < 100 else f"{value:.0f}"


def figure_text(entries, corner):
    """Values of one row at one crossing, labelled by common mode where there are several."""
    parts = []
    for where, value, unit in entries:
        condition = where.removeprefix(corner).strip()
        if condition.startswith("vcm="):
            condition = condition.removeprefix("vcm=") + " V"
        label = f"{condition}: " if condition else ""
        parts.append(f"{label}{number(value)} {unit}".strip())
    return ", ".join(parts)


def find_runs(folder, bench, corner):
    """The spec folder of the signoff call that ran BENCH at CORNER, or None."""
    found = []
    for spec in [*folder.glob("spec"), *folder.glob("*/spec"), *folder.glob("*/*/spec")]:
        runs = spec / bench
        if runs.is_dir() and any(run.name == corner or run.name.startswith(corner + "_")
                                 for run in runs.iterdir()):
            found.append(spec)
    if len(found) > 1:
        raise ValueError(f"{bench} at {corner} was run more than once: {found}")
    return found[0] if found else None


def bench_rows(config, bench, corner, folder):
    """Table rows of one bench at one crossing, and whether any of them fails the sweep."""
    name = corner["name"]
    spec_folder = find_runs(folder, bench, name)
    runs = spec_folder / bench if spec_folder else folder / "none"
    specs = [spec for spec in config.get("spec", []) if spec["figure"].split(".")[0] == bench]
    crossing = name
    block = BLOCKS.get(bench, bench)
    if not runs.is_dir():
        return [[block, bench, crossing, "", "", "not run"]], False

    logs = sorted(runs.glob("*/run.log"))
    figures = {}
    for log in logs:
        for key, listed in parse_figure_lists(log.read_text(errors="replace")).items():
            figures.setdefault(key, []).extend(listed)

    table = runs.parent / "table.md"
    values = runs.parent / "values.csv"
    judged = read_table(table) if specs and table.exists() else {}
    measured = read_values(values) if specs and values.exists() else {}

    rows = []
    failed = False
    for spec in specs:
        limit, status = judged.get(spec["about"], ("", ""))
        if limit and spec.get("unit"):
            limit = f"{limit} {spec['unit']}"
        entries = measured.get(spec["name"], [])
        if not entries:
            result = "no result"
        elif status.startswith("met"):
            result = "pass"
        else:
            result = "miss"
        failed |= result != "pass"
        shown = f"{spec['name']}: {figure_text(entries, name)}" if entries else spec["name"]
        rows.append([block, bench, crossing, shown, limit, result])

    extra = [f"{key}: " + ", ".join(number(value) for value in figures[key])
             for key in SHOWN.get(bench, []) if key in figures]
    if not specs:
        ran = bool(logs) and all(key in figures for key in SHOWN.get(bench, []))
        failed |= not ran
        rows.append([block, bench, crossing, "; ".join(extra), "none (printed only)",
                     "ran" if ran else "no result"])
    elif extra:
        rows.append([block, bench, crossing, "; ".join(extra), "none (printed only)", "printed"])
    return rows, failed


def git(*arguments):
    return subprocess.run(["git", *arguments], capture_output=True, text=True, check=True).stdout.strip()


def render(rows, stamp):
    lines = [
        "..",
        "   Generated by `make crossed` (hipvue/crossed.py). Do not edit by hand.",
        "",
        stamp,
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
    ]
    for row in [["Block", "Bench", "Crossing", "Figures", "Limit", "Result"], *rows]:
        lines.append(f"   * - {row[0]}")
        lines.extend(f"     - {cell}" if cell else "     -" for cell in row[1:])
    return "\n".join(lines)


def replace_table(document, table):
    text = document.read_text()
    if text.count(START) != 1 or text.count(END) != 1 or text.index(START) > text.index(END):
        raise ValueError(f"{document}: needs one '{START}' line and one '{END}' line after it")
    head, rest = text.split(START, 1)
    tail = rest.split(END, 1)[1]
    document.write_text(f"{head}{START}\n\n{table}\n\n{END}{tail}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", type=Path, help="build/signoff/crossed")
    parser.add_argument("document", type=Path, help="the .rst that holds the table")
    parser.add_argument("--config", type=Path, default=Path("corners/crossed.toml"))
    parser.add_argument("--stamp", help="the line above the table (default: date and commit)")
    arguments = parser.parse_args(argv)

    config = tomllib.loads(arguments.config.read_text())
    if not arguments.folder.is_dir():
        raise SystemExit(f"{arguments.folder}: no runs")

    rows = []
    failed = False
    for bench in [bench["name"] for bench in config["bench"]]:
        for corner in config["corner"]:
            bench_table, bench_failed = bench_rows(config, bench, corner, arguments.folder)
            rows.extend(bench_table)
            failed |= bench_failed

    stamp = arguments.stamp
    if stamp is None:
        dirty = " (with uncommitted changes in the tree)" if git("status", "--porcelain") else ""
        drawn = [cell["name"] for cell in config.get("cell", []) if cell.get("layout")]
        named = ", ".join(drawn[:-1]) + " and " + drawn[-1] if len(drawn) > 1 else "".join(drawn)
        netlists = f"Schematic, the {named} extracted" if drawn else "Schematic"
        stamp = (f"{netlists}, run on {datetime.date.today().isoformat()} "
                 f"at commit {git('rev-parse', '--short', 'HEAD')}{dirty}.")
    replace_table(arguments.document, render(rows, stamp))
    print(f"{arguments.document}: {len(rows)} rows, {'some missed' if failed else 'every row met'}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
