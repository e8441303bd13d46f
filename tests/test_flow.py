"""Stock flow bench: reading its reports and metrics (the flow itself is not run)."""

import importlib.util
import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "flow"

spec = importlib.util.spec_from_file_location("flow_bench", ROOT / "benches" / "flow.py")
flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow)


def work_folder(tmp_path, slack_case, metrics_case="route_metrics.json", final_case="final_setup_slow.json"):
    """A work folder laid out as the flow leaves it, with the given case files."""
    reports = flow.stage_folder(tmp_path, "reports")
    logs = flow.stage_folder(tmp_path, "logs")
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    for case, path in [(slack_case, reports / "6_corner_slack.rpt"), (metrics_case, logs / "5_2_route.json"),
                       (final_case, logs / "6_report.json")]:
        if case:
            shutil.copy(CASES / case, path)
    return tmp_path


# Slow corner: setup is worse; fast corner: hold is worse
def test_figures_setup_worst_at_slow(tmp_path):
    found = flow.figures(work_folder(tmp_path, "slack_setup_slow.rpt"))
    assert found == {"route_violations": 3, "slack_slow_ns": -1.25, "slack_fast_ns": -0.61}


# Slow corner: hold is worse; fast corner: setup is worse; lines in another order
def test_figures_hold_worst_at_slow(tmp_path):
    found = flow.figures(work_folder(tmp_path, "slack_hold_slow.rpt", final_case="final_hold_slow.json"))
    assert found == {"route_violations": 3, "slack_slow_ns": -0.43, "slack_fast_ns": 0.81}


def test_corner_slack_keeps_each_check():
    slack = flow.read_corner_slack(CASES / "slack_setup_slow.rpt")
    assert slack == {("slow", "setup"): -1.25, ("slow", "hold"): 0.37,
                     ("fast", "setup"): 2.5, ("fast", "hold"): -0.61}


def test_route_violations_reads_final_count_not_iterations():
    assert flow.read_route_violations(CASES / "route_metrics.json") == 3


@pytest.mark.parametrize("slack_case, metrics_case, final_case", [
    (None, "route_metrics.json", "final_setup_slow.json"),
    ("slack_setup_slow.rpt", None, "final_setup_slow.json"),
    ("slack_setup_slow.rpt", "route_metrics.json", None),
])
def test_missing_file_fails(tmp_path, slack_case, metrics_case, final_case):
    with pytest.raises(flow.FlowError, match="missing"):
        flow.figures(work_folder(tmp_path, slack_case, metrics_case, final_case))


# The corners' report against the flow's worst slack of another run
def test_corners_disagreeing_with_flow_fail(tmp_path):
    with pytest.raises(flow.FlowError, match="differs"):
        flow.figures(work_folder(tmp_path, "slack_setup_slow.rpt", final_case="final_hold_slow.json"))


@pytest.mark.parametrize("slack_case, metrics_case, says", [
    ("slack_garbled.rpt", "route_metrics.json", "not a number"),
    ("slack_missing_line.rpt", "route_metrics.json", "lacks fast hold"),
    ("slack_setup_slow.rpt", "route_metrics_cut.json", "not readable JSON"),
])
def test_garbled_file_fails(tmp_path, slack_case, metrics_case, says):
    with pytest.raises(flow.FlowError, match=says):
        flow.figures(work_folder(tmp_path, slack_case, metrics_case))


@pytest.mark.parametrize("text, says", [
    ("slow setup 1.0\nslow hold nan\nfast setup 1.0\nfast hold 1.0\n", "not a timed slack"),
    ("slow setup 1.0\nslow hold 1.0\nfast setup 1e+30\nfast hold 1.0\n", "not a timed slack"),
    ("slow setup 1.0\nslow hold 1.0\nslow hold 2.0\nfast setup 1.0\nfast hold 1.0\n", "twice"),
    ("slow setup 1.0\nslow hold 1.0\nfast setup 1.0\nfast hold 1.0\nnokit setup 1.0\n", "unexpected line"),
    ("slow setup 1.0 ns\nslow hold 1.0\nfast setup 1.0\nfast hold 1.0\n", "unexpected line"),
    ("", "lacks"),
])
def test_bad_slack_lines_fail(tmp_path, text, says):
    path = tmp_path / "6_corner_slack.rpt"
    path.write_text(text)
    with pytest.raises(flow.FlowError, match=says):
        flow.read_corner_slack(path)


@pytest.mark.parametrize("text, says", [
    ('{"detailedroute__route__wirelength": 8260}', "has no"),
    ('{"detailedroute__route__drc_errors": "0"}', "not a count"),
    ('{"detailedroute__route__drc_errors": 1.5}', "not a count"),
    ('{"detailedroute__route__drc_errors": -1}', "not a count"),
    ('[0]', "has no"),
])
def test_bad_route_metrics_fail(tmp_path, text, says):
    path = tmp_path / "5_2_route.json"
    path.write_text(text)
    with pytest.raises(flow.FlowError, match=says):
        flow.read_route_violations(path)


@pytest.mark.parametrize("text, says", [
    ('{"finish__timing__setup__ws": 1.0}', "hold__ws is None"),
    ('{"finish__timing__setup__ws": "1.0", "finish__timing__hold__ws": 1.0}', "not a slack"),
    ('{"finish__timing__setup__ws": 1e30, "finish__timing__hold__ws": 1.0}', "not a slack"),
    ('{"finish__timing__setup__ws": 1.0, "finish__timing__hold__ws": NaN}', "not a slack"),
    ('{"finish__timing__setup__ws": 1.0, "finish__timing__hold__ws"', "not readable JSON"),
])
def test_bad_final_metrics_fail(tmp_path, text, says):
    path = tmp_path / "6_report.json"
    path.write_text(text)
    with pytest.raises(flow.FlowError, match=says):
        flow.read_final_slack(path)


def test_flow_without_flow_home_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("FLOW_HOME", str(tmp_path / "nokit"))
    with pytest.raises(flow.FlowError, match="FLOW_HOME"):
        flow.run_flow(tmp_path / "work")
