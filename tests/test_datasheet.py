import json
import shutil
from pathlib import Path

import numpy as np
import pytest

from hipvue import datasheet, lane, plots, prbs
from hipvue.datasheet import Row, corner_cell, limit_cell, parse_limit, worst

CASE = Path(__file__).parent / "cases" / "datasheet"


@pytest.fixture
def case(tmp_path):
    root = tmp_path / "case"
    shutil.copytree(CASE, root)
    return root


def generate(root, output=None):
    output = output or root / "results.rst"
    datasheet.main([str(root / "run"), "--run", "cut-down run", "-o", str(output), "--root", str(root)])
    return output.read_text()


def rows_by_name(root, name="lane"):
    rows, _ = datasheet.load_configuration(root / "run", root, name)
    datasheet.assign_sources(rows, root / "run", name)
    return {row.name: row for row in rows}


def edit_report(root, name, change):
    path = root / "run" / name / "report.json"
    report = json.loads(path.read_text())
    change(report)
    path.write_text(json.dumps(report))


def table_after(text, heading, which=0):
    """Cells of a list-table after HEADING (the first by default), one list a table row."""
    lines = text[text.index(f"\n{heading}\n"):].splitlines()
    start = [index for index, line in enumerate(lines) if line == ".. list-table::"][which]
    rows = []
    for line in lines[start + 4:]:
        if line.startswith("   * - "):
            rows.append([line[7:]])
        elif line.startswith("     - "):
            rows[-1].append(line[7:])
        else:
            break
    return rows


# worst value at a corner

def test_worst_of_a_lower_limit_in_both_orders():
    row = Row("eye_height", "", "specification", "lane_cable", low=40)
    assert worst(row, [("a", 213.978, ""), ("b", 200.427, "")])[0] == "b"
    assert worst(row, [("b", 200.427, ""), ("a", 213.978, "")])[0] == "b"


def test_worst_of_an_upper_limit_in_both_orders():
    row = Row("eye_agreement", "", "specification", "lane_cable", high=20)
    assert worst(row, [("a", 7.8, ""), ("b", 8.8, "")])[0] == "b"
    assert worst(row, [("b", 8.8, ""), ("a", 7.8, "")])[0] == "b"


def test_worst_of_a_window_is_the_nearer_edge():
    row = Row("termination", "", "specification", "termination", low=92, high=108)
    assert worst(row, [("high", 101.67, ""), ("low", 99.1, "")])[0] == "high"
    assert worst(row, [("low", 99.1, ""), ("high", 101.67, "")])[0] == "high"
    assert worst(row, [("mid", 99.2, ""), ("edge", 92.5, "")])[0] == "edge"
    assert worst(row, [("edge", 92.5, ""), ("mid", 99.2, "")])[0] == "edge"


def test_corner_cells_of_the_case(case):
    rows = rows_by_name(case)
    assert corner_cell(rows["eye_height"], "ss_hot") == "200.4 (1.0 V)"
    assert corner_cell(rows["eye_agreement"], "tt") == "8.003 (0.2 V)"
    assert corner_cell(rows["eye_agreement"], "ss_hot") == "8.798 (1.0 V)"
    assert corner_cell(rows["termination"], "tt") == "100.5 (105 C)"
    assert corner_cell(rows["termination"], "ss_hot") == "101.7 (-40 C)"
    assert corner_cell(rows["termination"], "ff_cold") == "92.5 (105 C)"
    assert corner_cell(rows["frontend_swing"], "tt") == "79.2 (-40 C, 0.2 V)"
    assert corner_cell(rows["frontend_swing"], "ff_cold") == "76.5 (105 C, 1.0 V)"
    assert corner_cell(rows["slicer_offset_sigma"], "tt") == "11.82 (sigma of 10 samples)"
    assert corner_cell(rows["adapt_cable"], "ff_cold") == "46.46"


# limits and status

def test_limits_are_not_swapped(case):
    rows = rows_by_name(case)
    assert parse_limit("at least 92, at most 108") == (92, 108)
    assert parse_limit("at most 0") == (None, 0)
    assert limit_cell(rows["termination"]) == "92 to 108 ohm"
    assert limit_cell(rows["eye_height"]) == "at least 40 mV"
    assert limit_cell(rows["adapt_cable"]) == "at most 200 us"


def test_a_missed_row_is_printed_as_not_met(case):
    rows = rows_by_name(case)
    assert rows["summer_offset_range"].status == "not met"
    assert corner_cell(rows["summer_offset_range"], "ss_hot") == "**38.2**"
    assert corner_cell(rows["summer_offset_range"], "tt") == "43.08"
    assert rows["eye_height"].status == "met"


def test_unmeasured_rows_and_corners_are_printed(case):
    text = generate(case)
    rows = rows_by_name(case)
    assert rows["flow_setup_slow"].status == "not measured"
    assert corner_cell(rows["flow_setup_slow"], "tt") == "not measured"
    assert corner_cell(rows["eye_height"], "tt") == "n/a"
    assert corner_cell(rows["frontend_handover"], "tt") == "not in this run"
    for name in ("flow_setup_slow", "frontend_handover", "summer_offset_range", "hmargin"):
        assert f"``{name}``" in text
    assert "met (stretch, gates nothing)" in text


def test_sources(case):
    rows = rows_by_name(case)
    assert rows["lane_cable"].source == "schematic, front end extracted"
    assert rows["termination"].source == "schematic, front end extracted"
    assert rows["eye_agreement"].source == "model against schematic, front end extracted"
    assert rows["summer_offset_range"].source == "schematic"
    assert rows["slicer_offset_sigma"].source == "schematic"
    assert rows["adapt_cable"].source == "model"
    assert rows["logic_bench"].source == "RTL"
    assert rows["flow_setup_slow"].source == "routed logic"
    assert rows_by_name(case, "frontend")["frontend_load"].source == "extracted layout"
    assert rows_by_name(case, "dfe_summer")["summer_tap1_settle"].source == "extracted layout"
    assert rows_by_name(case, "slicer")["slicer_clock_to_q"].source == "extracted layout"


def test_sources_name_every_extracted_block(case):
    netlists = case / "run" / "lane" / "netlists"
    for cell in ("dfe_summer", "slicer"):
        (netlists / f"{cell}.schematic.spice").rename(netlists / f"{cell}.spice")
    rows = rows_by_name(case)
    assert rows["lane_cable"].source == "schematic, front end, DFE summer and slicer extracted"
    assert rows["summer_offset_range"].source == "schematic, DFE summer extracted"
    assert rows["slicer_offset_sigma"].source == "schematic, slicer extracted"
    assert rows["termination"].source == "schematic, front end extracted"


def test_an_unmeasured_block_row_keeps_its_netlist(case):
    path = case / "run" / "slicer" / "spec" / "values.csv"
    path.write_text(path.read_text().splitlines()[0] + "\n")

    table = case / "run" / "slicer" / "spec" / "table.md"
    lines = table.read_text().splitlines()
    cells = lines[2].split("|")
    lines[2] = "|".join(cells[:3] + ["  ", cells[4], "  ", "  ", "  ", " not measured ", ""])
    table.write_text("\n".join(lines) + "\n")

    def unmeasured(report):
        del report["figures"]["spec.slicer_clock_to_q"]
        for item in report["checks"]["spec"]["items"]:
            if item["name"] == "slicer_clock_to_q":
                item["text"] = "1 of 3 runs gave no value"

    edit_report(case, "slicer", unmeasured)
    row = rows_by_name(case, "slicer")["slicer_clock_to_q"]
    assert row.status == "not measured"
    assert row.source == "extracted layout"
    assert corner_cell(row, "ss_hot") == "not measured"


def test_generated_file_names_its_command_and_run(case):
    text = generate(case)
    first = text.splitlines()[0]
    assert first.startswith(".. Generated by `python3 -m hipvue.datasheet ")
    assert "cut-down run" in first and str(case / "run") in first
    assert "27304 um²" in text
    assert "``lane:spec:summer_offset_range``" in text
    assert "``frontend_layout_pair_gates``" in text


# drawn blocks

def test_every_block_has_its_area(case):
    text = generate(case)
    assert table_after(text, "Drawn blocks") == [
        ["Block", "Configuration", "Area"],
        ["Front end", "``frontend``", "27304 um²"],
        ["DFE summer", "``dfe_summer``", "53020 um²"],
        ["Slicer", "``slicer``", "2165 um²"]]


def test_every_verdict_is_in_the_first_paragraph(case):
    paragraph = generate(case).split("\n\n")[1]
    assert ("verdict was OPEN for the lane, PASS for the drawn front end, PASS for the drawn DFE summer "
            "and FAIL for the drawn slicer.") in paragraph
    edit_report(case, "dfe_summer", lambda report: report.update(verdict="OPEN"))
    paragraph = generate(case).split("\n\n")[1]
    assert "PASS for the drawn front end, OPEN for the drawn DFE summer and FAIL" in paragraph


def test_a_missed_block_row_is_printed_as_not_met(case):
    text = generate(case)
    slicer = table_after(text, "Slicer")
    assert slicer[1][0].startswith("``slicer_clock_to_q``")
    assert slicer[1][1:] == ["at most 250 ps", "212.4", "**281.7**", "176.9", "extracted layout", "**not met**"]
    summer = table_after(text, "DFE summer")
    assert summer[1][1:] == ["at most 350 ps", "287.8", "318.4", "262.2", "extracted layout", "met"]
    assert rows_by_name(case, "slicer")["slicer_clock_to_q"].status == "not met"


def test_each_block_has_its_own_checks(case):
    text = generate(case)
    for heading, devices in (("Front end", "86 devices"), ("DFE summer", "150 devices"), ("Slicer", "29 devices")):
        checks = table_after(text, heading, which=1)
        assert [cells[0] for cells in checks[1:]] == ["DRC, the kit's deck", "LVS against the schematic",
                                                      "extraction, capacitance only"]
        assert checks[2][1].startswith(devices)


def test_faults_of_every_configuration_are_listed(case):
    faults = table_after(generate(case), "Planted faults")
    assert [(cells[0], cells[1], cells[2]) for cells in faults[1:]] == [
        ("``summer_tap1_sign_crossed``", "lane", "caught"),
        ("``frontend_layout_pair_gates``", "frontend", "caught"),
        ("``dfe_summer_layout_pair_abab``", "dfe_summer", "caught"),
        ("``slicer_layout_pair_centroid``", "slicer", "caught"),
        ("``slicer_layout_nofill_inside``", "slicer", "caught")]


def test_a_fault_that_was_not_caught_is_printed_in_bold(case):
    edit_report(case, "slicer", lambda report: report["checks"]["faults"]["items"][1].update(status="fail"))
    faults = table_after(generate(case), "Planted faults")
    assert faults[5][:3] == ["``slicer_layout_nofill_inside``", "slicer", "**not caught**"]
    assert faults[4][2] == "caught"


# inputs that must fail

def test_missing_report_fails(case):
    (case / "run" / "lane" / "report.json").unlink()
    with pytest.raises(ValueError, match="report not found"):
        generate(case)


def test_garbled_report_fails(case):
    path = case / "run" / "frontend" / "report.json"
    path.write_text(path.read_text()[:200])
    with pytest.raises(ValueError, match="not JSON"):
        generate(case)


def test_garbled_value_fails(case):
    path = case / "run" / "lane" / "spec" / "values.csv"
    path.write_text(path.read_text().replace("200.427", "2O0.427"))
    with pytest.raises(ValueError, match="not a number"):
        generate(case)


def test_short_line_fails(case):
    path = case / "run" / "lane" / "spec" / "values.csv"
    path.write_text(path.read_text().replace("ss_hot vcm=1.0,200.427,mV,schematic", "ss_hot vcm=1.0,200.427"))
    with pytest.raises(ValueError, match="fields"):
        generate(case)


def test_unknown_row_fails(case):
    path = case / "run" / "lane" / "spec" / "values.csv"
    path.write_text(path.read_text() + "eye_depth,ss_hot vcm=0.2,12.0,mV,schematic\n")
    with pytest.raises(ValueError, match="eye_depth"):
        generate(case)


def test_garbled_table_fails(case):
    path = case / "run" / "lane" / "spec" / "table.md"
    path.write_text(path.read_text().replace("| at least 40 | 200.43 |", "| at least 40 200.43 |"))
    with pytest.raises(ValueError, match="unreadable line"):
        generate(case)


def test_values_that_contradict_the_report_fail(case):
    path = case / "run" / "lane" / "spec" / "values.csv"
    path.write_text(path.read_text().replace("213.978", "21.3978"))
    with pytest.raises(ValueError, match="eye_height"):
        generate(case)


def test_a_status_that_contradicts_the_values_fails(case):
    path = case / "run" / "lane" / "report.json"
    report = json.loads(path.read_text())
    for item in report["checks"]["spec"]["items"]:
        if item["name"] == "eye_height":
            item["status"] = "fail"
    path.write_text(json.dumps(report))
    with pytest.raises(ValueError, match="eye_height is fail in the report"):
        generate(case)


def test_a_bench_without_its_netlist_fails(case):
    shutil.rmtree(case / "run" / "lane" / "spec" / "summer")
    with pytest.raises(ValueError, match="no cells.spice"):
        generate(case)


def test_a_row_of_unknown_source_fails(case):
    path = case / "run" / "lane" / "spec" / "table.md"
    path.write_text(path.read_text().replace("| T: summer output step", "| summer output step"))
    with pytest.raises(ValueError, match="no source known"):
        generate(case)


def test_missing_block_folder_fails(case):
    shutil.rmtree(case / "run" / "dfe_summer")
    with pytest.raises(ValueError, match="configuration dfe_summer not found"):
        generate(case)


def test_missing_block_report_fails(case):
    (case / "run" / "slicer" / "report.json").unlink()
    with pytest.raises(ValueError, match="report not found: .*slicer"):
        generate(case)


def test_missing_block_area_fails(case):
    edit_report(case, "dfe_summer", lambda report: report["figures"].pop("dfe_summer.area_um2"))
    with pytest.raises(ValueError, match="dfe_summer.area_um2"):
        generate(case)


def test_missing_block_check_fails(case):
    edit_report(case, "slicer", lambda report: report["checks"].pop("lvs"))
    with pytest.raises(ValueError, match="slicer: no lvs check"):
        generate(case)


def test_missing_faults_check_fails(case):
    edit_report(case, "dfe_summer", lambda report: report["checks"].pop("faults"))
    with pytest.raises(ValueError, match="dfe_summer: no faults check"):
        generate(case)


def test_missing_block_configuration_fails(case):
    (case / "signoff" / "slicer.toml").unlink()
    with pytest.raises(ValueError, match="configuration not found: .*slicer.toml"):
        generate(case)


def test_missing_pending_list_fails(case):
    (case / "signoff" / "pending").unlink()
    with pytest.raises(ValueError, match="pending list not found"):
        generate(case)


# plots at every corner

def test_bathtubs_at_every_corner(case, tmp_path):
    output = tmp_path / "bathtubs.png"
    plots.corner_bathtubs(case / "run", output, "cut-down case")
    assert 0 < output.stat().st_size < 150_000


def test_bathtubs_fail_without_a_corner(case, tmp_path):
    (case / "run" / "lane" / "spec" / "model" / "ss_hot" / "bathtub.json").unlink()
    with pytest.raises(FileNotFoundError):
        plots.corner_bathtubs(case / "run", tmp_path / "bathtubs.png", "cut-down case")


def write_lane_run(folder, points_per_ui=8):
    """A lane bench folder with a clean two-level eye of 150 mV at both summers."""
    folder.mkdir(parents=True)
    bits = 12 + prbs.PERIOD + 4
    t = np.arange(int((lane.FIRST_BIT / lane.UI + bits) * points_per_ui)) * lane.UI / points_per_ui
    phase = 0.5 * lane.UI
    position = (t - lane.FIRST_BIT - phase) / lane.UI
    ck0 = np.where(np.mod(position, 2) < 1, 1.2, 0.0)
    ck180 = 1.2 - ck0
    level = 0.15 * np.sign(np.sin(np.pi * position / 3 + 0.1))
    columns = {"time": t, "s0": level, "s1": -level, "ck0": ck0, "ck180": ck180}
    lines = [" ".join(columns)] + [" ".join(f"{columns[name][i]:.6e}" for name in columns) for i in range(len(t))]
    (folder / "lane.txt").write_text("\n".join(lines) + "\n")
    (folder / "command.log").write_text(f"sample_phase_ps = {phase * 1e12}\nprefix_bits = 12\n"
                                        "eye_height_mv = 300\neye_width_ui = 0.9\n")


def test_eyes_at_every_corner(tmp_path):
    for bench in ("lane_cable", "lane_flex"):
        for corner in ("tt", "ss_hot", "ff_cold"):
            for vcm in ("0.2", "1.0"):
                write_lane_run(tmp_path / "run" / "lane" / "spec" / bench / f"{corner}_vcm_{vcm}")
    output = tmp_path / "eyes.png"
    plots.corner_eyes(tmp_path / "run", output, "synthetic eyes")
    assert 0 < output.stat().st_size < 150_000


def test_eyes_fail_without_a_common_mode(tmp_path):
    write_lane_run(tmp_path / "run" / "lane" / "spec" / "lane_cable" / "tt_vcm_0.2")
    with pytest.raises(ValueError, match="not found"):
        plots.corner_eyes(tmp_path / "run", tmp_path / "eyes.png", "synthetic eyes")


def test_eyes_need_the_compared_bits(tmp_path):
    folder = tmp_path / "lane_cable"
    write_lane_run(folder)
    log = folder / "command.log"
    log.write_text(log.read_text().replace("prefix_bits = 12", "prefix_bits = 120"))
    with pytest.raises(ValueError, match="sampling instants"):
        plots._eye_traces(folder)


def test_case_reports_are_json():
    for name in ("lane", "frontend", "dfe_summer", "slicer"):
        assert json.loads((CASE / "run" / name / "report.json").read_text())["checks"]["spec"]["items"]
