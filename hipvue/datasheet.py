"""Results tables of the datasheet, written from a finished signoff run folder."""

import argparse
import csv
import json
import math
import re
import shlex
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

CORNERS = ("tt", "ss_hot", "ff_cold")
TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]

# Items of signoff's spec check that are not rows
NOT_ROWS = {"corners"}

# Sources of rows whose about text does not say T or M
BENCH_SOURCES = {"logic": "RTL", "flow": "routed logic", "model": "model"}

# Drawn blocks, each with its own configuration, and their names in the text
BLOCKS = (("frontend", "front end"), ("dfe_summer", "DFE summer"), ("slicer", "slicer"))
EXTRACTED_NAMES = dict(BLOCKS)
UNITS = {"temp": "C", "vcm": "V"}


@dataclass
class Row:
    name: str
    about: str
    part: str
    bench: str
    low: float | None = None
    high: float | None = None
    unit: str = ""
    stretch: bool = False
    in_run: bool = False
    status: str = ""
    values: list = field(default_factory=list)
    source: str = ""


# configuration

def read_configuration(root, name):
    """Rows of one configuration in order, the locked limits first, with the bench of each."""
    path = root / "signoff" / f"{name}.toml"
    config = _toml(path)
    includes = config.get("include", [])
    includes = [includes] if isinstance(includes, str) else includes
    rows = []
    for include in includes:
        rows += _rows(_toml(root / include), "specification")
    rows += _rows(config, "project" if includes else "block")
    names = [row.name for row in rows]
    repeated = sorted({n for n in names if names.count(n) > 1})
    if repeated:
        raise ValueError(f"{path}: rows named more than once: {', '.join(repeated)}")
    return rows


def _toml(path):
    if not path.is_file():
        raise ValueError(f"configuration not found: {path}")
    with path.open("rb") as handle:
        return tomllib.load(handle)


def _rows(config, part):
    rows = []
    for spec in config.get("spec", []):
        bench, _, figure = spec["figure"].partition(".")
        if not figure:
            raise ValueError(f"row {spec['name']}: figure {spec['figure']!r} names no bench")
        rows.append(Row(name=spec["name"], about=spec.get("about", ""), part=part, bench=bench,
                        low=spec.get("min"), high=spec.get("max"), unit=spec.get("unit", ""),
                        stretch=bool(spec.get("stretch", False))))
    return rows


# run folder

def read_report(path):
    if not path.is_file():
        raise ValueError(f"report not found: {path}")
    try:
        report = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ValueError(f"{path}: not JSON ({error})") from None
    for key in ("verdict", "figures", "checks"):
        if key not in report:
            raise ValueError(f"{path}: no {key}")
    if "spec" not in report["checks"] or "items" not in report["checks"]["spec"]:
        raise ValueError(f"{path}: no spec check")
    return report


def read_values(path):
    """signoff's values.csv as row name -> [(where, value, netlist)], in file order."""
    if not path.is_file():
        raise ValueError(f"values not found: {path}")
    values = {}
    with path.open(newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header != VALUES_HEADER:
            raise ValueError(f"{path}: header {header}, not {VALUES_HEADER}")
        for number, record in enumerate(reader, start=2):
            if len(record) != len(VALUES_HEADER):
                raise ValueError(f"{path}:{number}: {len(record)} fields, not {len(VALUES_HEADER)}")
            name, where, text, _, netlist = record
            try:
                value = float(text)
            except ValueError:
                raise ValueError(f"{path}:{number}: value {text!r} of {name} is not a number") from None
            if not math.isfinite(value):
                raise ValueError(f"{path}:{number}: value {text!r} of {name} is not finite")
            if not where.strip():
                raise ValueError(f"{path}:{number}: {name} has no place")
            values.setdefault(name, []).append((where.strip(), value, netlist.strip()))
    return values


def read_table(path):
    """Rows of signoff's table.md, in order, as lists of its eight cells."""
    if not path.is_file():
        raise ValueError(f"table not found: {path}")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2 or _cells(lines[0]) != TABLE_HEADER:
        raise ValueError(f"{path}: not a signoff table")
    rows = []
    for line in lines[2:]:
        cells = _cells(line)
        if not line.startswith("|") or len(cells) != len(TABLE_HEADER):
            raise ValueError(f"{path}: unreadable line {line!r}")
        rows.append(cells)
    return rows


def _cells(line):
    return [cell.strip() for cell in line.strip().strip("|").split("|")]


def limit_text(low, high):
    parts = []
    if low is not None:
        parts.append(f"at least {low:g}")
    if high is not None:
        parts.append(f"at most {high:g}")
    return ", ".join(parts)


def parse_limit(text):
    low = high = None
    for part in filter(None, (p.strip() for p in text.split(","))):
        match = re.fullmatch(r"at (least|most) ([-+]?[\d.]+(?:e[-+]?\d+)?)", part)
        if not match:
            raise ValueError(f"limit {text!r} not understood")
        if match.group(1) == "least":
            low = float(match.group(2))
        else:
            high = float(match.group(2))
    return low, high


def split_where(where):
    """'ss_hot temp=-40 vcm=0.2' -> ('ss_hot', 'temp=-40 vcm=0.2')."""
    corner, _, condition = where.partition(" ")
    return corner.rstrip(","), condition.strip()


# judging

def worst(row, entries):
    """The entry with the least margin to the row's limits, the first one on a tie."""
    if row.low is None and row.high is None:
        raise ValueError(f"row {row.name} has no limit")

    def margin(entry):
        value = entry[1]
        margins = []
        if row.low is not None:
            margins.append(value - row.low)
        if row.high is not None:
            margins.append(row.high - value)
        return min(margins)

    return min(entries, key=margin)


def within(row, value):
    return (row.low is None or value >= row.low) and (row.high is None or value <= row.high)


def _same(first, second):
    return math.isclose(first, second, rel_tol=1e-9, abs_tol=1e-12)


def load_configuration(run, root, name):
    """Rows of one configuration with their values, status and source from the run."""
    folder = run / name
    if not folder.is_dir():
        raise ValueError(f"run folder of configuration {name} not found: {folder}")
    report = read_report(folder / "report.json")
    values = read_values(folder / "spec" / "values.csv")
    table = read_table(folder / "spec" / "table.md")
    rows = read_configuration(root, name)
    by_name = {row.name: row for row in rows}

    items = {item["name"]: item for item in report["checks"]["spec"]["items"] if item["name"] not in NOT_ROWS}
    items.update(_stretch_items(report["checks"]["spec"].get("notes", [])))
    unknown = sorted(set(items) - set(by_name))
    if unknown:
        raise ValueError(f"{folder}/report.json: rows unknown to signoff/{name}.toml: {', '.join(unknown)}")
    unknown = sorted(set(values) - set(items))
    if unknown:
        raise ValueError(f"{folder}/spec/values.csv: rows the report does not judge: {', '.join(unknown)}")
    judged = [row for row in rows if row.name in items]
    if len(table) != len(judged):
        raise ValueError(f"{folder}/spec/table.md holds {len(table)} rows, the report {len(judged)}")

    # signoff's table follows the configuration's order, which the value checks in _judge confirm
    for row, cells in zip(judged, table):
        item = items[row.name]
        row.in_run = True
        row.about = cells[0]
        low, high = parse_limit(cells[1])
        if (low, high) != (row.low, row.high):
            raise ValueError(f"row {row.name}: the run's limit {cells[1]!r} is not the configuration's "
                             f"{limit_text(row.low, row.high)!r}")
        row.values = values.get(row.name, [])
        _judge(row, item, cells, report["figures"], folder)
    return rows, report


def _stretch_items(notes):
    """Stretch rows, which signoff reports as notes ('stretch row NAME, met ...: TEXT')."""
    items = {}
    for note in notes:
        match = re.match(r"stretch row (\w+), ([^:]+): (.*)", note)
        if match:
            status = "pass" if match.group(2).startswith("met") else "fail"
            items[match.group(1)] = {"name": match.group(1), "status": status, "text": match.group(3)}
    return items


def _judge(row, item, cells, figures, folder):
    status = item.get("status")
    if status not in ("pass", "fail"):
        raise ValueError(f"{folder}/report.json: row {row.name} has status {status!r}")
    counted = re.search(r"; (\d+) values? from", item.get("text", ""))

    if not row.values:
        if status == "pass" or cells[7] != "not measured" or f"spec.{row.name}" in figures:
            raise ValueError(f"{folder}: row {row.name} has no values but is not reported unmeasured")
        row.status = "not measured"
        return

    if (int(counted.group(1)) if counted else 1) != len(row.values):
        raise ValueError(f"{folder}: row {row.name} has {len(row.values)} values, its report item "
                         f"says {item.get('text')!r}")
    for where, _, _ in row.values:
        if split_where(where)[0] not in CORNERS:
            raise ValueError(f"{folder}: row {row.name} has a value at {where!r}, outside the corners")
    overall = worst(row, row.values)
    figure = figures.get(f"spec.{row.name}")
    if figure is None or not _same(figure, overall[1]):
        raise ValueError(f"{folder}: row {row.name}: worst value {overall[1]} at {overall[0]}, "
                         f"the report's figure {figure}")
    if not cells[2] or float(cells[2]) != float(f"{overall[1]:.5g}"):
        raise ValueError(f"{folder}/spec/table.md: row {row.name} shows {cells[2]!r}, not {overall[1]:.5g}")
    met = all(within(row, value) for _, value, _ in row.values)
    if met != (status == "pass"):
        raise ValueError(f"{folder}: row {row.name} is {status} in the report, but its values "
                         f"{'are' if met else 'are not'} within {cells[1]}")
    row.status = "met" if met else "not met"


def assign_sources(rows, run, name):
    """Where each row's figures come from, from the netlists that its bench simulated."""
    folder = run / name
    order = {cell: index for index, cell in enumerate(EXTRACTED_NAMES)}
    extracted = sorted((path.name.removesuffix(".spice") for path in (folder / "netlists").glob("*.spice")
                        if not path.name.endswith(".schematic.spice")),
                       key=lambda cell: (order.get(cell, len(order)), cell))
    for row in rows:
        if row.about.startswith("M:"):
            row.source = "model"
        elif row.values and all(netlist == "layout" for _, _, netlist in row.values):
            row.source = "extracted layout"
        elif row.about.startswith(("T:", "M against T:")):
            row.source = ""
            if row.in_run:
                carried = _bench_cells(folder, row.bench, extracted)
                names = _and([EXTRACTED_NAMES.get(cell, cell) for cell in carried])
                transistors = f"schematic, {names} extracted" if carried else "schematic"
                # Label a block's unmeasured row as signoff labels its measured ones, because
                # both ran on the same extracted netlist
                if name in EXTRACTED_NAMES and carried == (name,):
                    transistors = "extracted layout"
                row.source = ("model against " if row.about.startswith("M against") else "") + transistors
        elif row.bench in BENCH_SOURCES:
            row.source = BENCH_SOURCES[row.bench]
        elif not row.in_run:
            row.source = ""
        else:
            raise ValueError(f"row {row.name}: no source known for bench {row.bench}")


def _and(words):
    return " and ".join(filter(None, [", ".join(words[:-1]), words[-1]])) if words else ""


def _bench_cells(folder, bench, extracted):
    """The extracted cells that every run of BENCH defines in its netlist, or fail if runs differ."""
    netlists = sorted((folder / "spec" / bench).glob("*/cells.spice"))
    if not netlists:
        raise ValueError(f"{folder}/spec/{bench}: no cells.spice, so the netlist is unknown")
    found = set()
    for path in netlists:
        text = path.read_text().lower()
        found.add(tuple(cell for cell in extracted
                        if re.search(rf"^\.subckt\s+{re.escape(cell.lower())}\s", text, re.MULTILINE)))
    if len(found) != 1:
        raise ValueError(f"{folder}/spec/{bench}: runs differ in the extracted cells they hold")
    return found.pop()


# pending list

def read_pending(path):
    if not path.is_file():
        raise ValueError(f"pending list not found: {path}")
    entries = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        parts = line.split(None, 1)
        if len(parts) != 2:
            raise ValueError(f"{path}:{number}: no reason given for {line.strip()!r}")
        entries.append((parts[0], parts[1].strip()))
    return entries


# writing

def number(value):
    if value == 0:
        return "0"
    if abs(value) >= 1e4:
        return f"{value:.0f}"
    text = f"{value:.4g}"
    if "e" in text:
        mantissa, exponent = text.split("e")
        return f"{mantissa}e{int(exponent)}"
    return text


def condition_text(condition):
    """'temp=-40 vcm=0.2 sample 3' -> '-40 C, 0.2 V, sample 3'."""
    parts, words = [], []
    tokens = condition.replace(",", " ").split()
    while tokens:
        token = tokens.pop(0)
        key, equals, value = token.partition("=")
        if equals and key in UNITS:
            parts.append(f"{value} {UNITS[key]}")
        elif token == "sample" and tokens:
            parts.append(f"sample {tokens.pop(0)}")
        else:
            words.append(token)
    return ", ".join(parts + ([" ".join(words)] if words else []))


def corner_cell(row, corner):
    if not row.in_run:
        return "not in this run"
    if not row.values:
        return "not measured"
    here = [entry for entry in row.values if split_where(entry[0])[0] == corner]
    if not here:
        return "n/a"
    where, value, _ = worst(row, here)
    condition = condition_text(split_where(where)[1])
    text = number(value)
    if condition:
        text += f" ({condition})"
    if not within(row, value):
        text = f"**{text}**"
    return text


def limit_cell(row):
    parts = []
    if row.low is not None and row.high is not None:
        parts.append(f"{number(row.low)} to {number(row.high)}")
    elif row.low is not None:
        parts.append(f"at least {number(row.low)}")
    else:
        parts.append(f"at most {number(row.high)}")
    return " ".join(parts + ([row.unit] if row.unit else []))


def status_cell(row):
    if not row.in_run:
        return "not in this run"
    text = row.status
    if row.stretch:
        text += " (stretch, gates nothing)"
    return text if row.status == "met" else f"**{text}**"


def list_table(rows, header, widths):
    lines = [".. list-table::", "   :header-rows: 1", f"   :widths: {' '.join(map(str, widths))}", ""]
    for cells in [header, *rows]:
        for index, cell in enumerate(cells):
            lines.append(("   * - " if index == 0 else "     - ") + (cell or " "))
    return lines + [""]


def results_table(rows):
    header = ["Row", "Limit", "tt", "ss_hot", "ff_cold", "Source", "Status"]
    cells = [[f"``{row.name}``: {_escape(row.about)}", limit_cell(row),
              *(corner_cell(row, corner) for corner in CORNERS), row.source, status_cell(row)]
             for row in rows]
    return list_table(cells, header, [34, 10, 12, 12, 12, 10, 10])


def _escape(text):
    return text.replace("*", r"\*").replace("`", r"\`").replace("|", r"\|")


def title(text, underline):
    return [text, underline * len(text), ""]


def write(run, root, run_name, command, pending_path):
    lane_rows, lane_report = load_configuration(run, root, "lane")
    assign_sources(lane_rows, run, "lane")
    blocks = []
    for name, text in BLOCKS:
        rows, report = load_configuration(run, root, name)
        assign_sources(rows, run, name)
        blocks.append((name, text, rows, report))
    pending = read_pending(pending_path)

    verdicts = [f"{lane_report['verdict']} for the lane"]
    verdicts += [f"{report['verdict']} for the drawn {text}" for _, text, _, report in blocks]
    lines = [f".. Generated by `{command}` from the signoff run folder {run} ({run_name}). Do not edit.", ""]
    lines += [f"Every figure below comes from the signoff run of the {run_name}. signoff's verdict "
              f"was {_and(verdicts)}. Each corner column gives the worst value over that corner's conditions "
              "(common mode, temperature or mismatch sample) and the condition where it falls. n/a marks a corner "
              "that the row does not run, \"not in this run\" a row that the configuration gained after the run, "
              "and a value or status in bold is outside its limit.", ""]

    spec = [row for row in lane_rows if row.part == "specification"]
    project = [row for row in lane_rows if row.part == "project"]
    lines += title("Rows of the specification", "~") + results_table(spec)
    lines += title("Rows of the project", "~") + results_table(project)
    lines += title("Drawn blocks", "~") + _blocks(blocks)
    faults = [("lane", lane_report)] + [(name, report) for name, _, _, report in blocks]
    lines += title("Planted faults", "~") + _faults(faults)
    lines += title("Open items", "~")
    lines += ["The pending list (``signoff/pending``) holds what is not met or not built, with the reason. "
              "While it holds a binding row no release is cut. It is read from the tree that made this page.", ""]
    lines += list_table([[f"``{key}``", _escape(reason)] for key, reason in pending], ["Item", "Reason"], [25, 75])
    return "\n".join(lines).rstrip() + "\n"


def _blocks(blocks):
    lines = ["Every drawn block has a configuration of its own (``signoff/NAME.toml``), whose rows run on "
             "that block's extracted netlist. The area is that of the drawn layout.", ""]
    areas = []
    for name, text, _, report in blocks:
        area = report["figures"].get(f"{name}.area_um2")
        if area is None:
            raise ValueError(f"report of {name}: no figure {name}.area_um2")
        areas.append([text[0].upper() + text[1:], f"``{name}``", f"{number(area)} um²"])
    lines += list_table(areas, ["Block", "Configuration", "Area"], [40, 35, 25])
    for name, text, rows, report in blocks:
        lines += title(text[0].upper() + text[1:], "^") + _block(name, rows, report)
    return lines


def _block(name, rows, report):
    lines = results_table(rows)
    checks = report["checks"]
    cells = []
    for check, label, source in (("drc", "DRC, the kit's deck", "drawn layout"),
                                 ("lvs", "LVS against the schematic", "extracted layout"),
                                 ("pex", "extraction, capacitance only", "extracted layout")):
        if check not in checks or not checks[check].get("items"):
            raise ValueError(f"report of {name}: no {check} check")
        for item in checks[check]["items"]:
            notes = "; ".join(checks[check].get("notes", []))
            text = item["text"] + (f" ({notes})" if notes else "")
            cells.append([label, _escape(text), source, _check_status(item)])
    return lines + list_table(cells, ["Check", "Result", "Source", "Status"], [25, 50, 15, 10])


def _check_status(item):
    if item.get("status") not in ("pass", "fail"):
        raise ValueError(f"check item {item.get('name')} has status {item.get('status')!r}")
    return "passed" if item["status"] == "pass" else "**failed**"


def _faults(reports):
    cells = []
    for name, report in reports:
        if "faults" not in report["checks"]:
            raise ValueError(f"report of {name}: no faults check")
        for item in report["checks"]["faults"].get("items", []):
            caught = "caught" if item.get("status") == "pass" else "**not caught**"
            cells.append([f"``{item['name']}``", name, caught, _escape(item.get("text", ""))])
    if not cells:
        raise ValueError("no planted fault in the reports")
    return list_table(cells, ["Fault", "Configuration", "Result", "How"], [25, 12, 12, 51])


def main(argv=None):
    parser = argparse.ArgumentParser(description="results tables of the datasheet from a signoff run")
    parser.add_argument("run", help="signoff run folder, holding lane/ and a folder for each drawn block")
    parser.add_argument("--run", dest="run_name", required=True, help="what made the run, for the text")
    parser.add_argument("-o", "--output", required=True)
    parser.add_argument("--root", default=".", help="project root with signoff/")
    parser.add_argument("--pending", help="pending list, signoff/pending under the root by default")
    args = parser.parse_args(argv)

    root = Path(args.root)
    pending = Path(args.pending) if args.pending else root / "signoff" / "pending"
    words = ["python3", "-m", "hipvue.datasheet", *(argv if argv is not None else sys.argv[1:])]
    text = write(Path(args.run), root, args.run_name, shlex.join(words), pending)
    Path(args.output).write_text(text)


if __name__ == "__main__":
    main()
