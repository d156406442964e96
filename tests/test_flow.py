import pathlib
import sys

import pytest

from ibamix3 import flow
from ibamix3.flow import FlowError

CASES = pathlib.Path(__file__).parent / "cases"


def test_route_violations_counted():
    assert flow.route_violations(CASES / "flow_route_drc.rpt", CASES / "flow_route.log") == 3


def test_clean_route():
    assert flow.route_violations(CASES / "flow_route_drc_clean.rpt", CASES / "flow_route_clean.log") == 0


def test_report_and_log_disagree():
    with pytest.raises(FlowError, match="log 0"):
        flow.route_violations(CASES / "flow_route_drc.rpt", CASES / "flow_route_clean.log")


def test_missing_route_report():
    with pytest.raises(FlowError, match="missing"):
        flow.route_violations(CASES / "no_such_drc.rpt", CASES / "flow_route.log")


def test_garbled_route_report():
    with pytest.raises(FlowError, match="unreadable"):
        flow.route_violations(CASES / "flow_route_drc_garbled.rpt", CASES / "flow_route.log")


def test_log_without_count():
    with pytest.raises(FlowError, match="no violation count"):
        flow.route_violations(CASES / "flow_route_drc_clean.rpt", CASES / "flow_sta_slow.log")


def test_worst_of_setup_and_hold_at_each_corner():
    figures = flow.figures(CASES / "flow_route_drc_clean.rpt", CASES / "flow_route_clean.log",
                           {"slow": CASES / "flow_sta_slow.log", "fast": CASES / "flow_sta_fast.log"})
    assert figures["slack_slow_ns"] == pytest.approx(0.3995)
    assert figures["slack_fast_ns"] == pytest.approx(-0.0210)
    assert figures["route_violations"] == 0
    assert figures["clock_gate_cells"] == 1
    assert figures["ungated_clock_loads"] == 0


def test_missing_sta_log():
    with pytest.raises(FlowError, match="missing"):
        flow.sta_figures(CASES / "no_such_sta.log")


@pytest.mark.parametrize("case, message", [
    ("flow_sta_garbled.log", "unreadable"),
    ("flow_sta_unconstrained.log", "unconstrained endpoint"),
    ("flow_sta_untimed.log", "nothing was timed"),
    ("flow_route.log", "no setup_slack_ns"),
])
def test_bad_sta_log(case, message):
    with pytest.raises(FlowError, match=message):
        flow.sta_figures(CASES / case)


def test_tool_that_fails(tmp_path):
    with pytest.raises(FlowError, match="exited with 3"):
        flow.run([sys.executable, "-c", "import sys; sys.exit(3)"], tmp_path / "tool.log")
