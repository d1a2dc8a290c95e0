import json
import math
import subprocess
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "slicer.py"
NOFILL = {"poly": 5, "m1": 8, "m2": 10, "m3": 30, "m4": 50, "m5": 67, "tm1": 126, "tm2": 134}


def centroid(units, gate):
    chosen = [unit for unit in units if unit["gate"] == gate]
    if not chosen:
        raise ValueError(f"no transistor has its gate on {gate}")
    total = sum(unit["fingers"] for unit in chosen)
    return (sum(unit["x"] * unit["fingers"] for unit in chosen) / total,
            sum(unit["y"] * unit["fingers"] for unit in chosen) / total)


def offset(units, a, b):
    (xa, ya), (xb, yb) = centroid(units, a), centroid(units, b)
    return math.hypot(xa - xb, ya - yb)


def unmirrored(units, twin=None):
    """The transistors that have no twin across the axis x = 0 of the same kind and finger count,
    with every net swapped for its own twin in `twin` (nets not in it stay)."""
    if not units:
        raise ValueError("no transistors in the placement")
    twin = twin or {}

    def key(one, side):
        nets = one["nets"] if side > 0 else [twin.get(net, net) for net in one["nets"]]
        gate = one["gate"] if side > 0 else twin.get(one["gate"], one["gate"])
        return one["kind"], one["fingers"], round(side * one["x"], 2), round(one["y"], 2), gate, tuple(sorted(set(nets)))

    drawn = {key(one, 1) for one in units}
    return [one for one in units if key(one, -1) not in drawn]


def unit(gate, x, fingers=2, y=0.0):
    return {"kind": "nmos", "gate": gate, "nets": [], "fingers": fingers, "x": x, "y": y}


@pytest.fixture(scope="module")
def made(tmp_path_factory):
    folder = tmp_path_factory.mktemp("slicer")
    subprocess.run(["klayout", "-b", "-r", str(SCRIPT), "-rd", f"gds={folder / 'slicer.gds'}",
                    "-rd", f"placement={folder / 'units.json'}"], cwd=ROOT, check=True, capture_output=True)
    return folder


@pytest.fixture(scope="module")
def drawn(made):
    return json.loads((made / "units.json").read_text())


def markers(gds):
    """{layer name: [box]} of the no-fill shapes (purpose 23) in a GDS, and the outline of its
    drawing, in um."""
    if not gds.is_file():
        raise FileNotFoundError(gds)
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    found = {}
    for name, number in NOFILL.items():
        index = layout.find_layer(number, 23)
        if index is None:
            continue
        shapes = db.Region(top.begin_shapes_rec(index))
        if not shapes.is_empty():
            found[name] = [shape.bbox().to_dtype(layout.dbu) for shape in shapes.each_merged()]
    drawing = db.DBox()
    for index in layout.layer_indexes():
        if layout.get_info(index).datatype == 0:
            drawing += top.dbbox_per_layer(index)
    return found, drawing


# the offset on hand-made placements
def test_abba_shares_its_centroid():
    assert offset([unit("a", 0), unit("b", 5), unit("b", 10), unit("a", 15)], "a", "b") == pytest.approx(0)


@pytest.mark.parametrize("a, b", [("a", "b"), ("b", "a")])
def test_abab_is_one_unit_off_in_either_order(a, b):
    assert offset([unit("a", 0), unit("b", 5), unit("a", 10), unit("b", 15)], a, b) == pytest.approx(5)


def test_fingers_weight_the_centroid():
    # a at (0 * 3 + 15 * 2) / 5 = 6 um, b at (5 * 2 + 10 * 3) / 5 = 8 um
    units = [unit("a", 0, 3), unit("b", 5, 2), unit("b", 10, 3), unit("a", 15, 2)]
    assert offset(units, "a", "b") == pytest.approx(2.0)


def test_rows_count_too():
    assert offset([unit("a", 0, y=0), unit("b", 0, y=3)], "a", "b") == pytest.approx(3.0)


def test_a_missing_gate_fails():
    with pytest.raises(ValueError, match="no transistor"):
        centroid([unit("a", 0)], "b")


def test_a_mirrored_pair_has_its_twin():
    assert unmirrored([unit("a", -3), unit("a", 3), unit("c", 0)]) == []


@pytest.mark.parametrize("moved", [0, 1])
def test_a_moved_unit_loses_its_twin_either_side(moved):
    units = [unit("a", -3), unit("a", 3)]
    units[moved]["x"] += 0.5 if moved else -0.5
    assert len(unmirrored(units)) == 2


def test_a_twin_with_fewer_fingers_does_not_count():
    assert unmirrored([unit("a", -3, fingers=2), unit("b", 3, fingers=1)], {"a": "b", "b": "a"}) != []


@pytest.mark.parametrize("left, right", [("a", "b"), ("b", "a")])
def test_twins_must_carry_the_twin_nets(left, right):
    twin = {"a": "b", "b": "a"}
    assert unmirrored([unit(left, -3), unit(right, 3)], twin) == []
    assert len(unmirrored([unit(left, -3), unit(left, 3)], twin)) == 2


def test_an_empty_placement_fails():
    with pytest.raises(ValueError, match="no transistors"):
        unmirrored([])


# the drawn slicer
@pytest.mark.parametrize("a, b", [("inp", "inn"), ("gn", "gp")])
def test_pairs_share_their_centroid(drawn, a, b):
    apart = offset(drawn, a, b)
    assert apart < 0.01, f"the centroid of the {a} units lies {apart:.3f} um from that of {b}"


def test_latch_devices_mirror_each_other(drawn):
    left = [unit for unit in drawn if unit["gate"] == "op" and "xa" in unit["nets"]]
    right = [unit for unit in drawn if unit["gate"] == "om" and "xb" in unit["nets"]]
    assert left and right, "the latch NMOS are missing from the placement"
    (xl, yl), (xr, yr) = centroid(left, "op"), centroid(right, "om")
    assert xl == pytest.approx(-xr, abs=0.01) and yl == pytest.approx(yr, abs=0.01)


# The pairs are common-centroid instead, so their units are left out.
def test_latch_and_sr_stage_mirror_each_other(drawn):
    twin = {"xa": "xb", "xb": "xa", "om": "op", "op": "om", "dp": "dn", "dn": "dp", "q": "qb", "qb": "q"}
    latch = [one for one in drawn if one["gate"] not in ("inp", "inn", "gn", "gp", "vss")]
    lone = unmirrored(latch, twin)
    assert not lone, f"{len(lone)} transistors have no twin across the axis: {lone[:3]}"


# no-fill markers, which Magic would read as obstructions over the wiring
def write(folder, boxes):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("block")
    top.shapes(layout.layer(8, 0)).insert(db.DBox(0, 0, 10, 20))
    for number, box in boxes:
        top.shapes(layout.layer(number, 23)).insert(box)
    gds = folder / "block.gds"
    layout.write(str(gds))
    return gds


def test_markers_are_read_by_layer(tmp_path):
    found, drawing = markers(write(tmp_path, [(10, db.DBox(-1, -1, 11, 21)), (67, db.DBox(0, 0, 5, 5))]))
    assert set(found) == {"m2", "m5"}
    assert found["m2"][0].width() == pytest.approx(12) and found["m5"][0].height() == pytest.approx(5)
    assert drawing.width() == pytest.approx(10) and drawing.height() == pytest.approx(20)


def test_a_missing_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        markers(tmp_path / "slicer_nofill.gds")


def test_the_block_carries_no_markers(made):
    found, _ = markers(made / "slicer.gds")
    assert not found, f"no-fill markers inside the slicer on {sorted(found)}"


def test_the_companion_covers_the_block(made):
    _, outline = markers(made / "slicer.gds")
    found, _ = markers(made / "slicer_nofill.gds")
    assert set(found) == set(NOFILL), f"no-fill markers missing on {sorted(set(NOFILL) - set(found))}"
    for name, boxes in found.items():
        assert any(box.contains(outline.p1) and box.contains(outline.p2) for box in boxes), \
            f"the {name} marker leaves part of the slicer ({outline}) uncovered"
