import json
import subprocess
from pathlib import Path

import klayout.db as db
import pytest

from hipvue import wide_space

ROOT = Path(__file__).resolve().parents[1]
M1, M2 = (8, 0), (10, 0)


def gds(folder, boxes, name="case.gds"):
    """A layout of one cell with `boxes` as (layer, x1, y1, x2, y2) in um."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("case")
    for layer, *box in boxes:
        top.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    path = folder / name
    layout.write(str(path))
    return path


def found(folder, boxes):
    return {name: spots for name, spots in wide_space.check(gds(folder, boxes)).items() if spots}


def test_rules_are_the_kits():
    rules = wide_space.kit_rules()
    assert rules["M1.e"] == (1, 0.22, 0.3, 1.0)
    assert rules["M2.e"] == (2, 0.24, 0.39, 1.0)
    assert rules["M5.f"] == (5, 0.6, 10.0, 10.0)
    assert len(rules) == 10


def test_two_wide_lines_too_close_give_one_marker_between_them(tmp_path):
    boxes = [(M2, 0, 0, 5, 1), (M2, 0, 1.23, 5, 2.23)]
    assert found(tmp_path, boxes) == {"M2.e": [(2.5, 1.115)]}


@pytest.mark.parametrize("space", [0.24, 0.3, 0.47])
def test_two_wide_lines_at_the_rule_or_further_are_clean(tmp_path, space):
    assert found(tmp_path, [(M2, 0, 0, 5, 1), (M2, 0, 1 + space, 5, 2 + space)]) == {}


def test_a_wide_line_beside_a_narrow_one_is_judged_on_either_side(tmp_path):
    narrow_above = [(M2, 0, 0, 5, 1), (M2, 0, 1.23, 5, 1.53)]
    narrow_below = [(M2, 0, 0, 5, 0.3), (M2, 0, 0.53, 5, 1.53)]
    assert list(found(tmp_path, narrow_above)) == ["M2.e"]
    assert list(found(tmp_path, narrow_below)) == ["M2.e"]


def test_two_narrow_lines_are_not_this_rule(tmp_path):
    # 0.35 um lines 0.22 apart: within M2.b's 0.21, and neither is wider than 0.39
    assert found(tmp_path, [(M2, 0, 0, 5, 0.35), (M2, 0, 0.57, 5, 0.92)]) == {}


def test_only_a_parallel_run_of_more_than_the_rule_counts(tmp_path):
    short = [(M2, 0, 0, 5, 1), (M2, 4.1, 1.235, 9, 2.235)]
    long = [(M2, 0, 0, 5, 1), (M2, 3.8, 1.235, 9, 2.235)]
    assert found(tmp_path, short) == {}
    assert list(found(tmp_path, long)) == ["M2.e"]


def test_metal1_has_its_own_values(tmp_path):
    # 0.35 um lines 0.21 apart: wider than M1.e's 0.3 and closer than its 0.22, but not M2's
    pair = [(0, 0, 5, 0.35), (0, 0.56, 5, 0.91)]
    assert list(found(tmp_path, [(M1, *box) for box in pair])) == ["M1.e"]
    assert found(tmp_path, [(M2, *box) for box in pair]) == {}


def test_very_wide_lines_need_the_f_rule(tmp_path):
    boxes = [(M2, 0, 0, 20, 11), (M2, 0, 11.5, 20, 22.5)]
    assert list(found(tmp_path, boxes)) == ["M2.f"]


def test_a_notch_in_one_wide_shape_counts(tmp_path):
    # a U of 1 um arms with a 0.23 um slot between them, joined at the bottom
    boxes = [(M2, 0, 0, 1, 5), (M2, 1.23, 0, 2.23, 5), (M2, 0, 0, 2.23, 1)]
    assert list(found(tmp_path, boxes)) == ["M2.e"]


def test_a_missing_layout_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        wide_space.check(tmp_path / "none.gds")


def test_a_garbled_layout_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_text("not a layout\n")
    with pytest.raises(RuntimeError):
        wide_space.check(path)


def test_a_rule_table_without_a_value_fails(tmp_path):
    path = tmp_path / "rules.json"
    path.write_text(json.dumps({"drc_rules": {"M1_e": 0.22, "M1_e_w": 0.3}}))
    with pytest.raises(RuntimeError, match="M1_e_cr"):
        wide_space.kit_rules(path)


def test_a_rule_file_without_its_table_fails(tmp_path):
    path = tmp_path / "rules.json"
    path.write_text(json.dumps({"M2_e": 0.24}))
    with pytest.raises(RuntimeError, match="drc_rules"):
        wide_space.kit_rules(path)


def test_without_the_kit_the_rules_cannot_be_read(monkeypatch):
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(RuntimeError, match="PDK_ROOT"):
        wide_space.kit_rules()


def test_the_command_exits_1_on_a_marker(tmp_path, capsys):
    path = gds(tmp_path, [(M2, 0, 0, 5, 1), (M2, 0, 1.23, 5, 2.23)])
    assert wide_space.main([str(path)]) == 1
    assert "M2.e at (2.5, 1.115)" in capsys.readouterr().out


@pytest.mark.parametrize("block", ["frontend", "dfe_summer", "slicer"])
def test_the_drawn_blocks_keep_the_wide_line_spaces(tmp_path, block):
    path = tmp_path / f"{block}.gds"
    subprocess.run(["klayout", "-b", "-r", str(ROOT / "layout" / f"{block}.py"), "-rd", f"gds={path}"],
                   cwd=ROOT, check=True, capture_output=True)
    result = wide_space.check(path, block)
    spots = [f"{name} at {spot}" for name, found in result.items() for spot in found]
    assert not spots, f"{block}: " + ", ".join(spots)
