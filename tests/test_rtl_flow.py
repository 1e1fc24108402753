from pathlib import Path

import pytest

from vouch_notch import flow_bench

CASES = Path(__file__).parent / "cases"


# ROUTE
@pytest.mark.parametrize("report, log, count", [
    ("flow_route_drc_empty.rpt", "flow_route_log_clean.log", 0),
    ("flow_route_drc_two.rpt", "flow_route_log_clean.log", 2),
    ("flow_route_drc_empty.rpt", "flow_route_log_three.log", 3),
    ("flow_route_drc_two.rpt", "flow_route_log_three.log", 3),
])
def test_route_violations(report, log, count):
    assert flow_bench.route_violations(CASES / report, CASES / log) == count


@pytest.mark.parametrize("report, log", [
    ("missing.rpt", "flow_route_log_clean.log"),
    ("flow_route_drc_empty.rpt", "missing.log"),
    ("flow_route_drc_empty.rpt", "flow_route_log_cut.log"),
])
def test_route_report_missing_or_cut(report, log):
    with pytest.raises(flow_bench.FlowError):
        flow_bench.route_violations(CASES / report, CASES / log)


# SLACK
@pytest.mark.parametrize("text, setup, hold", [
    ("setup_slack_ns = 36.3689\nhold_slack_ns = 0.4482\n", 36.3689, 0.4482),
    ("hold_slack_ns = -0.0120\nsetup_slack_ns = 2.5000\n", 2.5, -0.012),
])
def test_slack_read(text, setup, hold):
    assert flow_bench.slack(text, "setup_slack_ns") == setup
    assert flow_bench.slack(text, "hold_slack_ns") == hold


@pytest.mark.parametrize("text", [
    "hold_slack_ns = 0.1\n",
    "setup_slack_ns = 1.0\nsetup_slack_ns = 2.0\n",
    "setup_slack_ns = nan\n",
    "setup_slack_ns = 1e+30\n",
    "setup_slack_ns = INF\n",
    "setup_slack_ns = 1.0 ns\n",
])
def test_slack_missing_garbled_or_unconstrained(text):
    with pytest.raises(flow_bench.FlowError):
        flow_bench.slack(text, "setup_slack_ns")
