import shutil

import pytest

from hipvue.crossed import main, read_table, read_values, replace_table

CONFIG = """
name = "crossed"
kind = "models"
kit = "ihp-sg13g2"

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.14
temp = -40
res = "wcs"
cap = "wcs"
hbt = "wcs"

[[corner]]
name = "ff_hot_low"
process = "ff"
vdd = 1.14
temp = 105
res = "bcs"
cap = "bcs"
hbt = "bcs"

[[bench]]
name = "frontend"
deck = "benches/frontend.sp"

[[bench]]
name = "ctle"
deck = "benches/ctle.sp"

[[bench]]
name = "deser"
deck = "benches/deser.sp"

[[spec]]
name = "frontend_swing"
figure = "frontend.out_mvppd"
min = 50
unit = "mV"
about = "T: swing"
at = { vcm = [0.2, 1.0] }

[[spec]]
name = "deser_order"
figure = "deser.order_errors"
max = 0
about = "T: order"
"""

HEADER = "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|---|---|---|---|---|---|---|\n"
DOCUMENT = "Crossed corners\n===============\n\n.. crossed table start\n\nstale table\n\n.. crossed table end\n\nAfter.\n"


def write_run(folder, corner, swing, status, ctle_log="gain_dc_b7 = 1.2\npeak_db_b7 = 9.5\nout_cm_b7 = 0.84\n"):
    spec = folder / corner / "spec"
    for vcm in ("0.2", "1.0"):
        run = spec / "frontend" / f"{corner}_vcm_{vcm}"
        run.mkdir(parents=True)
        (run / "run.log").write_text(f"out_mvppd = {swing[vcm]}\n")
    ctle = spec / "ctle" / corner
    ctle.mkdir(parents=True)
    (ctle / "run.log").write_text(ctle_log)
    worst = min(swing.values())
    (spec / "table.md").write_text(HEADER + f"| T: swing | at least 50 | {worst} | mV | {corner} | {worst} | 300 | {status} |\n")
    (spec / "values.csv").write_text(
        "row,where,value,unit,netlist\n"
        + "".join(f"frontend_swing,{corner} vcm={vcm},{value},mV,schematic\n" for vcm, value in swing.items()))


@pytest.fixture
def project(tmp_path):
    (tmp_path / "crossed.toml").write_text(CONFIG)
    (tmp_path / "crossed.rst").write_text(DOCUMENT)
    return tmp_path


def run_main(project):
    return main([str(project / "runs"), str(project / "crossed.rst"),
                 "--config", str(project / "crossed.toml"), "--stamp", "Stamp."])


def table_rows(project):
    text = (project / "crossed.rst").read_text().split(".. crossed table end")[0]
    rows = text.split("   * - ")[2:]
    return [[cell.strip().removeprefix("- ") for cell in row.strip().split("\n     ")] for row in rows]


def test_pass_miss_and_not_run(project):
    runs = project / "runs"
    write_run(runs, "ss_cold", {"0.2": 42.5, "1.0": 300.0}, "missed on the schematic")
    write_run(runs, "ff_hot_low", {"0.2": 250.0, "1.0": 90.0}, "met on the schematic")

    assert run_main(project) == 1
    rows = table_rows(project)
    swing = [row for row in rows if row[3].startswith("frontend_swing")]
    assert [row[2] for row in swing] == ["ss_cold", "ff_hot_low"]
    assert swing[0][3] == "frontend_swing: 0.2 V: 42.5 mV, 1.0 V: 300 mV"
    assert swing[0][4:] == ["at least 50 mV", "miss"]
    assert swing[1][3] == "frontend_swing: 0.2 V: 250 mV, 1.0 V: 90 mV"
    assert swing[1][5] == "pass"

    ctle = [row for row in rows if row[1] == "ctle"]
    assert ctle[0][3] == "gain_dc_b7: 1.2; peak_db_b7: 9.5; out_cm_b7: 0.84"
    assert {row[5] for row in ctle} == {"ran"}

    deser = [row for row in rows if row[1] == "deser"]
    assert [row[5] for row in deser] == ["not run", "not run"]

    text = (project / "crossed.rst").read_text()
    assert "stale table" not in text and text.endswith(".. crossed table end\n\nAfter.\n")


def test_every_row_met(project):
    runs = project / "runs"
    write_run(runs, "ss_cold", {"0.2": 60.0, "1.0": 300.0}, "met on the schematic")
    write_run(runs, "ff_hot_low", {"0.2": 250.0, "1.0": 90.0}, "met on the schematic")
    assert run_main(project) == 0


def test_crashed_bench_fails(project):
    runs = project / "runs"
    write_run(runs, "ss_cold", {"0.2": 60.0, "1.0": 300.0}, "met on the schematic",
              ctle_log="Error: no such vector gain\n")
    write_run(runs, "ff_hot_low", {"0.2": 250.0, "1.0": 90.0}, "met on the schematic")
    assert run_main(project) == 1
    ctle = [row for row in table_rows(project) if row[1] == "ctle"]
    assert [row[5] for row in ctle] == ["no result", "ran"]


def test_row_without_values_fails(project):
    runs = project / "runs"
    write_run(runs, "ss_cold", {"0.2": 60.0, "1.0": 300.0}, "met on the schematic")
    write_run(runs, "ff_hot_low", {"0.2": 250.0, "1.0": 90.0}, "met on the schematic")
    (runs / "ff_hot_low" / "spec" / "values.csv").write_text("row,where,value,unit,netlist\n")
    assert run_main(project) == 1
    swing = [row for row in table_rows(project) if row[3].startswith("frontend_swing")]
    assert [row[5] for row in swing] == ["pass", "no result"]


def test_garbled_inputs(tmp_path):
    table = tmp_path / "table.md"
    table.write_text(HEADER + "| T: swing | at least 50 | 42 |\n")
    with pytest.raises(ValueError):
        read_table(table)
    table.write_text("Row, Limit\n")
    with pytest.raises(ValueError):
        read_table(table)

    values = tmp_path / "values.csv"
    values.write_text("name,number\nfrontend_swing,42\n")
    with pytest.raises(ValueError):
        read_values(values)
    values.write_text("row,where,value,unit,netlist\nfrontend_swing,ss_cold,forty,mV,schematic\n")
    with pytest.raises(ValueError):
        read_values(values)


def test_document_needs_markers(tmp_path):
    document = tmp_path / "crossed.rst"
    document.write_text("Crossed corners\n\n.. crossed table end\n")
    with pytest.raises(ValueError):
        replace_table(document, "table")
    document.write_text(".. crossed table end\n.. crossed table start\n")
    with pytest.raises(ValueError):
        replace_table(document, "table")


def test_missing_runs_fail(project):
    with pytest.raises(SystemExit):
        run_main(project)


def write_deser(folder, corner, errors, status):
    spec = folder / "deser" / corner / "spec"
    run = spec / "deser" / corner
    run.mkdir(parents=True)
    (run / "run.log").write_text(f"order_errors = {errors}\n")
    (spec / "table.md").write_text(HEADER + f"| T: order | at most 0 | {errors} | bits | {corner} | {errors} | {errors} | {status} |\n")
    (spec / "values.csv").write_text(f"row,where,value,unit,netlist\ndeser_order,{corner},{errors},bits,schematic\n")


def test_runs_in_separate_calls(project):
    runs = project / "runs"
    write_run(runs / "blocks", "ss_cold", {"0.2": 60.0, "1.0": 300.0}, "met on the schematic")
    write_run(runs / "blocks", "ff_hot_low", {"0.2": 250.0, "1.0": 90.0}, "met on the schematic")
    write_deser(runs, "ff_hot_low", 3, "missed on the schematic")
    assert run_main(project) == 1
    deser = [row for row in table_rows(project) if row[1] == "deser"]
    assert [row[5] for row in deser] == ["not run", "miss"]
    assert deser[1][3] == "deser_order: 3 bits"

    shutil.copytree(runs / "deser" / "ff_hot_low", runs / "again")
    with pytest.raises(ValueError):
        run_main(project)


PEAKING = """
[[spec]]
name = "ctle_peaking"
figure = "ctle.boost_db_b7"
min = 9
unit = "dB"
about = "T: peaking"
"""


def write_peaking(folder, corner, boost, status):
    spec = folder / corner / "spec"
    (spec / "ctle" / corner / "run.log").write_text(
        f"gain_dc_b7 = 1.2\npeak_db_b7 = {boost + 0.4}\nout_cm_b7 = 0.84\nboost_db_b7 = {boost}\n")
    with (spec / "table.md").open("a") as table:
        table.write(f"| T: peaking | at least 9 | {boost} | dB | {corner} | {boost} | {boost} | {status} |\n")
    with (spec / "values.csv").open("a") as values:
        values.write(f"ctle_peaking,{corner},{boost},dB,schematic\n")


@pytest.mark.parametrize("boosts", [(8.49, 9.52), (9.52, 8.49)])
def test_row_with_printed_figures(project, boosts):
    (project / "crossed.toml").write_text(CONFIG + PEAKING)
    runs = project / "runs"
    for corner, boost in zip(("ss_cold", "ff_hot_low"), boosts):
        write_run(runs, corner, {"0.2": 60.0, "1.0": 300.0}, "met on the schematic")
        write_peaking(runs, corner, boost, "met on the schematic" if boost >= 9 else "missed on the schematic")

    assert run_main(project) == 1
    ctle = [row for row in table_rows(project) if row[1] == "ctle"]
    peaking = [row for row in ctle if row[3].startswith("ctle_peaking")]
    assert [row[3] for row in peaking] == [f"ctle_peaking: {boost} dB" for boost in boosts]
    assert [row[5] for row in peaking] == ["miss" if boost < 9 else "pass" for boost in boosts]
    assert {row[4] for row in peaking} == {"at least 9 dB"}
    printed = [row for row in ctle if row[5] == "printed"]
    assert [row[3] for row in printed] == [f"gain_dc_b7: 1.2; peak_db_b7: {boost + 0.4:.3g}; out_cm_b7: 0.84"
                                           for boost in boosts]
