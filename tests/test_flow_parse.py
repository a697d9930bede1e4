import json
import pathlib
import shutil
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "flow"))
import parse_flow  # noqa: E402

CASE = ROOT / "tests" / "cases" / "seq_flow"


def corner_report(rows):
    text = ""
    for corner, delay, slack in rows:
        text += f"corner {corner} {delay}\nGroup Slack\n-----------\nclk {slack:.4f}\n\n"
    return text


@pytest.fixture
def case(tmp_path):
    for path in CASE.iterdir():
        shutil.copy(path, tmp_path)
    return tmp_path


def test_known_answer():
    figures = parse_flow.collect(CASE, CASE, CASE)
    assert figures == {
        "route_violations": 2,
        "setup_slack_ns": pytest.approx(38.0712),
        "hold_slack_ns": pytest.approx(0.1248),
        "derate_pct": pytest.approx(5.0),
    }
    assert parse_flow.format_figures(figures) == (
        "route_violations = 2\nsetup_slack_ns = 38.0712\nhold_slack_ns = 0.1248\nderate_pct = 5\n"
    )


def test_main_prints_the_four_figures(tmp_path, capsys):
    for kind in ("logs", "reports", "results"):
        shutil.copytree(CASE, tmp_path / kind / parse_flow.DESIGN_PATH)
    assert parse_flow.main([str(tmp_path)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert [line.split(" = ")[0] for line in lines] == [
        "route_violations", "setup_slack_ns", "hold_slack_ns", "derate_pct"]


@pytest.mark.parametrize("slow, fast", [(1.25, 0.5), (0.5, 1.25)])
def test_worst_of_unequal_corners(tmp_path, slow, fast):
    report = tmp_path / "6_corner_slack.rpt"
    report.write_text(corner_report([
        ("slow", "max", slow + 30), ("slow", "min", slow),
        ("fast", "max", fast + 30), ("fast", "min", fast),
    ]))
    slacks = parse_flow.corner_slacks(report)
    assert parse_flow.worst_slack(slacks, "min") == pytest.approx(0.5)
    assert parse_flow.worst_slack(slacks, "max") == pytest.approx(30.5)


@pytest.mark.parametrize("first, second", [(2.5, -0.75), (-0.75, 2.5)])
def test_worst_of_unequal_groups(tmp_path, first, second):
    report = tmp_path / "6_corner_slack.rpt"
    report.write_text(f"corner slow max\nasynchronous {first}\nclk {second}\n")
    assert parse_flow.corner_slacks(report) == {("slow", "max"): pytest.approx(-0.75)}


@pytest.mark.parametrize("name", ["6_corner_slack.rpt", "6_report.json", "5_2_route.json", "6_final.sdc"])
def test_missing_report_fails(case, name):
    (case / name).unlink()
    with pytest.raises(parse_flow.FlowReportError):
        parse_flow.collect(case, case, case)


@pytest.mark.parametrize("name", ["6_corner_slack.rpt", "6_report.json", "5_2_route.json", "6_final.sdc"])
def test_empty_report_fails(case, name):
    (case / name).write_text("\n")
    with pytest.raises(parse_flow.FlowReportError):
        parse_flow.collect(case, case, case)


@pytest.mark.parametrize("text", [
    "corner slow max\nNo paths found.\n",
    "corner slow max\nclk 0.5\ncorner fast max\n",
    "corner slow max\nclk n/a\n",
    "corner slow max\nclk nan\n",
    "corner slow\nclk 0.5\n",
    "clk 0.5\n",
    "corner slow max\nclk 0.5\ncorner slow max\nclk 0.4\n",
])
def test_garbled_corner_report_fails(tmp_path, text):
    report = tmp_path / "6_corner_slack.rpt"
    report.write_text(text)
    with pytest.raises(parse_flow.FlowReportError):
        parse_flow.corner_slacks(report)


def test_missing_corner_fails(case):
    report = case / "6_corner_slack.rpt"
    report.write_text(corner_report([("slow", "max", 40.0), ("slow", "min", 0.5)]))
    with pytest.raises(parse_flow.FlowReportError, match="fast"):
        parse_flow.collect(case, case, case)


def test_corners_against_flow_metric(case):
    metrics = json.loads((case / "6_report.json").read_text())
    metrics["finish__timing__hold__ws"] = 0.3
    (case / "6_report.json").write_text(json.dumps(metrics))
    with pytest.raises(parse_flow.FlowReportError, match="hold"):
        parse_flow.collect(case, case, case)


@pytest.mark.parametrize("text", [
    '{"detailedroute__route__drc_errors": 0',
    '{"detailedroute__route__drc_errors__iter:0": 5}',
    '{"detailedroute__route__drc_errors": "0"}',
    '{"detailedroute__route__drc_errors": -1}',
    '{"detailedroute__route__drc_errors": 1.5}',
    '[0]',
])
def test_garbled_route_metrics_fail(tmp_path, text):
    path = tmp_path / "5_2_route.json"
    path.write_text(text)
    with pytest.raises(parse_flow.FlowReportError):
        parse_flow.route_violations(path)


@pytest.mark.parametrize("lines", [
    ["create_clock -name clk -period 100 [get_ports {clk}]"],
    ["set_timing_derate -cell_delay -early 0.95", "set_timing_derate -cell_delay -late 1.05"],
    ["set_timing_derate -early 0.95"],
    ["set_timing_derate -early 0.95", "set_timing_derate -late"],
    ["set_timing_derate -late 1.05 [get_cells {u1}]", "set_timing_derate -early 0.95 [get_cells {u1}]"],
])
def test_incomplete_derate_fails(tmp_path, lines):
    path = tmp_path / "6_final.sdc"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(parse_flow.FlowReportError):
        parse_flow.derate_pct(path)


def test_later_derate_replaces_earlier(tmp_path):
    path = tmp_path / "6_final.sdc"
    path.write_text("set_timing_derate -early 0.9000\nset_timing_derate -late 1.0500\nset_timing_derate -early 0.9400\n")
    assert parse_flow.derate_pct(path) == pytest.approx(5.0)


def test_least_derate_wins(tmp_path):
    path = tmp_path / "6_final.sdc"
    path.write_text(
        "set_timing_derate -early 0.9000\n"
        "set_timing_derate -late 1.1000\n"
        "set_timing_derate -net_delay -clock -late 1.0300\n"
    )
    assert parse_flow.derate_pct(path) == pytest.approx(3.0)


def test_main_prints_nothing_on_failure(tmp_path, capsys):
    assert parse_flow.main([str(tmp_path)]) == 1
    output = capsys.readouterr()
    assert output.out == ""
    assert "missing" in output.err
