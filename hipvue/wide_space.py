"""The kit's wide-line space rules on a drawn block: M1.e, M1.f, Mn.e and Mn.f of IHP SG13G2.

Each rule: two Metal(n) edges that face each other closer than `space` over a parallel run of
more than `run`, where at least one of the two lines is wider than `width`, break it.
The values are the kit's own, read from its KLayout rule deck's table (RULES below).

The kit's deck checks these as the space from a metal to its own wide part (the metal opened by
half the width); two wide lines close to each other give no marker there. This check takes every
space under `space` over a run of more than `run`, and keeps each pair that has an edge on a wide
line, so a pair of wide lines is judged too.

    python3 -m hipvue.wide_space build/layout/frontend.gds [--cell frontend]

prints one line per marker and exits 1 if there is any.
"""

import argparse
import json
import os
import sys
from pathlib import Path

import klayout.db as db

RULES = Path("ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json")

# GDS layer of each metal's drawing (the kit's layer table)
METALS = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0)}


def kit_rules(path=None):
    """The rules as {name: (metal, space, width, run)} in um, from the kit's rule table."""
    if path is None:
        root = os.environ.get("PDK_ROOT")
        if not root:
            raise RuntimeError("PDK_ROOT is not set, so the kit's rule table can't be read")
        path = Path(root) / RULES
    table = json.loads(Path(path).read_text())
    if not isinstance(table.get("drc_rules"), dict):
        raise RuntimeError(f"{path}: no drc_rules table")
    values = table["drc_rules"]
    rules = {}
    for metal in METALS:
        prefix = "M1" if metal == 1 else "Mn"
        for letter in ("e", "f"):
            key = f"{prefix}_{letter}"
            try:
                rule = (metal, float(values[key]), float(values[key + "_w"]), float(values[key + "_cr"]))
            except KeyError as missing:
                raise RuntimeError(f"{path}: no value {missing} in the kit's rule table") from None
            rules[f"M{metal}.{letter}"] = rule
    return rules


def markers(region, space, width, run, dbu):
    """Edge pairs of `region` (merged, in database units) that break one rule, as a list of
    (x, y) centres in um."""
    half = int(round(width / dbu / 2))
    wide = region.sized(-half).sized(half)
    if wide.is_empty():
        return []
    wide_edges = wide.edges()
    pairs = region.space_check(int(round(space / dbu)), False, db.Metrics.Euclidian, None,
                               int(round(run / dbu)) + 1, None)
    found = []
    for pair in pairs.each():
        on_wide = any(not (db.Edges([edge]) & wide_edges).is_empty() for edge in (pair.first, pair.second))
        if on_wide:
            centre = pair.bbox().center()
            found.append((round(centre.x * dbu, 3), round(centre.y * dbu, 3)))
    return sorted(found)


def check(gds, cell=None, rules=None):
    """{rule: [(x, y), ...]} for every rule on the top cell (or `cell`) of `gds`."""
    if not Path(gds).is_file():
        raise FileNotFoundError(f"{gds}: no such layout")
    rules = rules or kit_rules()
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.cell(cell) if cell else layout.top_cell()
    if top is None:
        raise RuntimeError(f"{gds}: no cell {cell}")
    result = {}
    for name, (metal, space, width, run) in sorted(rules.items()):
        index = layout.find_layer(*METALS[metal])
        region = db.Region() if index is None else db.Region(top.begin_shapes_rec(index))
        region.merge()
        result[name] = markers(region, space, width, run, layout.dbu)
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("gds")
    parser.add_argument("--cell")
    args = parser.parse_args(argv)
    result = check(args.gds, args.cell)
    count = 0
    for name, found in result.items():
        for x, y in found:
            print(f"{name} at ({x}, {y})")
        count += len(found)
    print(f"{args.gds}: {count} markers of {len(result)} wide-line space rules")
    return 1 if count else 0


if __name__ == "__main__":
    sys.exit(main())
