from pathlib import Path

import pytest

from tools import flow

CASES = Path(__file__).parent / "cases"


def case(name):
    return (CASES / name).read_text()


@pytest.mark.parametrize("name", ["flow_slack_slow_first.rpt", "flow_slack_fast_first.rpt"])
def test_worst_slack_in_both_orders(name):
    slacks = flow.corner_slacks(case(name))
    assert slacks["slow"] == {"setup": 15249.1225, "hold": 0.4184}
    assert slacks["fast"] == {"setup": 15249.6491, "hold": 0.1699}
    # setup is worst at slow and hold at fast, so each order puts one worst value first and one last
    assert flow.worst(slacks) == (15249.1225, 0.1699)


def test_negative_slack():
    assert flow.worst(flow.corner_slacks(case("flow_slack_negative.rpt"))) == (-0.25, -0.052)


@pytest.mark.parametrize("name", ["flow_slack_one_corner.rpt", "flow_slack_no_hold.rpt", "flow_slack_garbled.rpt",
                                  "flow_slack_untimed.rpt", "flow_slack_stray_line.rpt"])
def test_bad_slack_report_fails(name):
    with pytest.raises(flow.FlowError):
        flow.corner_slacks(case(name))


def test_empty_slack_report_fails():
    with pytest.raises(flow.FlowError):
        flow.corner_slacks("")


def test_route_violations():
    assert flow.route_violations(case("flow_route_clean.json")) == 0
    assert flow.route_violations(case("flow_route_violations.json")) == 5


@pytest.mark.parametrize("name", ["flow_route_no_count.json", "flow_route_truncated.json"])
def test_bad_route_metrics_fail(name):
    with pytest.raises(flow.FlowError):
        flow.route_violations(case(name))


def test_slack_against_the_flow_metrics():
    metrics = case("flow_final_metrics.json")
    flow.check_metrics(15249.1225, 0.1699, metrics)
    with pytest.raises(flow.FlowError):
        flow.check_metrics(15249.1225, 0.4184, metrics)
    with pytest.raises(flow.FlowError):
        flow.check_metrics(15249.1225, 0.1699, case("flow_route_clean.json"))


def test_missing_report_fails(tmp_path):
    with pytest.raises(flow.FlowError):
        flow.read(tmp_path / "6_corner_slack.rpt")
