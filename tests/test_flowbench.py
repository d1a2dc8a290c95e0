import shutil
from pathlib import Path

import pytest

from hipvue import flowbench as bench
from hipvue.spice import parse_figures

CASES = Path(__file__).parent / "cases" / "flow"


def case(name):
    return (CASES / name).read_text()


# per-corner slack

def test_corner_slack_known_answer():
    slack, clocks = bench.corner_slack(case("corner_slack.rpt"))
    assert slack == {("slow", "setup"): -0.2140, ("slow", "hold"): 0.1331,
                     ("fast", "setup"): 1.6029, ("fast", "hold"): 0.0952}
    assert clocks == {"ck160": 6.25, "ck80": 12.5}


def test_negative_slack_reads_negative():
    slack, _ = bench.corner_slack(case("corner_slack.rpt"))
    assert slack[("slow", "setup")] < 0


def test_corners_and_checks_keep_their_own_values_in_either_order():
    # fast is listed first here, and slow is the better corner for hold
    slack, clocks = bench.corner_slack(case("corner_slack_fast_first.rpt"))
    assert slack[("fast", "setup")] == 2.41
    assert slack[("fast", "hold")] == 0.031
    assert slack[("slow", "setup")] == 0.552
    assert slack[("slow", "hold")] == 0.287
    assert clocks["ck160"] == 6.25 and clocks["ck80"] == 12.5

    # in the first report slow has the worse setup and fast the worse hold
    slack, _ = bench.corner_slack(case("corner_slack.rpt"))
    assert slack[("slow", "setup")] < slack[("fast", "setup")]
    assert slack[("fast", "hold")] < slack[("slow", "hold")]


def test_missing_corner_fails():
    with pytest.raises(bench.FlowError, match="fast setup"):
        bench.corner_slack(case("corner_slack_no_fast.rpt"))


def test_garbled_line_fails():
    with pytest.raises(bench.FlowError, match="line 2"):
        bench.corner_slack(case("corner_slack_garbled.rpt"))


def test_unconstrained_corner_fails():
    with pytest.raises(bench.FlowError, match="no constrained path"):
        bench.corner_slack(case("corner_slack_unconstrained.rpt"))


def test_repeated_or_unknown_lines_fail():
    text = case("corner_slack.rpt")
    with pytest.raises(bench.FlowError, match="twice"):
        bench.corner_slack(text + "slow setup 0.5000\n")
    with pytest.raises(bench.FlowError, match="unknown corner"):
        bench.corner_slack(text + "typical setup 0.5000\n")
    with pytest.raises(bench.FlowError, match="clock ck80"):
        bench.corner_slack(text.replace("clock ck80 12.5000", ""))


# router, design and derate

def test_route_violations():
    assert bench.route_violations(bench.read_metrics(CASES / "route_clean.json")) == 0
    assert bench.route_violations(bench.read_metrics(CASES / "route_three.json")) == 3


def test_route_violations_missing_or_garbled_fails():
    with pytest.raises(bench.FlowError, match="drc_errors missing"):
        bench.route_violations(bench.read_metrics(CASES / "route_no_count.json"))
    with pytest.raises(bench.FlowError, match="not a number"):
        bench.route_violations({"detailedroute__route__drc_errors": "0"})
    with pytest.raises(bench.FlowError, match="not a count"):
        bench.route_violations({"detailedroute__route__drc_errors": 2.5})


def test_design_size():
    cells, area, die = bench.design_size(bench.read_metrics(CASES / "report.json"))
    assert (cells, area, die) == (6939, 95949.1, 233521)


def test_derates():
    assert bench.derates(case("final.sdc")) == (0.95, 1.05)
    assert bench.derates(case("split_derate.sdc")) == (0.95, 1.05)


def test_derates_unequal_or_missing_fail():
    with pytest.raises(bench.FlowError, match="early derate"):
        bench.derates(case("unequal_derate.sdc"))
    with pytest.raises(bench.FlowError, match="late derate"):
        bench.derates(case("no_late_derate.sdc"))


# a whole run folder

def fill_run(work):
    """A run folder laid out as the flow leaves it, from the cases."""
    reports = bench.folder(work, "reports")
    logs = bench.folder(work, "logs")
    results = bench.folder(work, "results")
    for path in (reports, logs, results):
        path.mkdir(parents=True)
    shutil.copy(CASES / "corner_slack.rpt", reports / "6_corner_slack.rpt")
    shutil.copy(CASES / "route_clean.json", logs / "5_2_route.json")
    shutil.copy(CASES / "report.json", logs / "6_report.json")
    shutil.copy(CASES / "final.sdc", results / "6_final.sdc")


def test_figures_of_a_run(tmp_path):
    fill_run(tmp_path)
    values = bench.figures(tmp_path)
    assert values["route_violations"] == 0
    assert values["setup_slack_slow_ns"] == -0.214
    assert values["hold_slack_slow_ns"] == 0.1331
    assert values["setup_slack_fast_ns"] == 1.6029
    assert values["hold_slack_fast_ns"] == 0.0952
    assert values["ck160_period_ns"] == 6.25
    assert values["word_clock_period_ns"] == 12.5
    assert (values["derate_early"], values["derate_late"]) == (0.95, 1.05)
    assert values["cells"] == 6939


@pytest.mark.parametrize("missing", ["reports/6_corner_slack.rpt", "logs/5_2_route.json",
                                     "logs/6_report.json", "results/6_final.sdc"])
def test_missing_report_fails(tmp_path, missing):
    fill_run(tmp_path)
    kind, name = missing.split("/")
    (bench.folder(tmp_path, kind) / name).unlink()
    with pytest.raises(bench.FlowError, match="missing report"):
        bench.figures(tmp_path)


def test_empty_report_fails(tmp_path):
    fill_run(tmp_path)
    (bench.folder(tmp_path, "reports") / "6_corner_slack.rpt").write_text("")
    with pytest.raises(bench.FlowError, match="empty report"):
        bench.figures(tmp_path)


# the bench as signoff runs it

def write_script(path, body):
    path.write_text("#!/usr/bin/env bash\nset -e\n" + body)
    return path


def test_flow_that_stops_prints_no_figure(tmp_path, monkeypatch, capsys):
    script = write_script(tmp_path / "stops.sh", "echo 'placement failed'\nexit 3\n")
    monkeypatch.setattr(bench, "SCRIPT", script)
    assert bench.main(["flowbench", str(tmp_path / "work")]) == 1
    captured = capsys.readouterr()
    assert parse_figures(captured.out) == {}
    assert "exit code 3" in captured.err and "placement failed" in captured.err


def test_flow_that_leaves_no_reports_prints_no_figure(tmp_path, monkeypatch, capsys):
    script = write_script(tmp_path / "quiet.sh", "true\n")
    monkeypatch.setattr(bench, "SCRIPT", script)
    assert bench.main(["flowbench", str(tmp_path / "work")]) == 1
    captured = capsys.readouterr()
    assert parse_figures(captured.out) == {}
    assert "missing report" in captured.err


def test_bench_prints_figures_that_signoff_reads(tmp_path, monkeypatch, capsys):
    work = tmp_path / "work"
    fill_run(work)
    script = write_script(tmp_path / "done.sh", "test -d \"$1/reports\"\n")
    monkeypatch.setattr(bench, "SCRIPT", script)
    assert bench.main(["flowbench", str(work)]) == 0
    out = capsys.readouterr().out
    printed = parse_figures(out)
    assert printed["setup_slack_slow_ns"] == -0.214
    assert printed["hold_slack_fast_ns"] == 0.0952
    assert printed["route_violations"] == 0
    assert printed["word_clock_period_ns"] == 12.5
    assert printed["derate_late"] == 1.05
    assert "CPU time" in out
