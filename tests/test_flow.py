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
    assert figures["unclocked_registers"] == 0


def test_unclocked_registers_worst_corner():
    figures = flow.figures(CASES / "flow_route_drc_clean.rpt", CASES / "flow_route_clean.log",
                           {"slow": CASES / "flow_sta_slow.log", "fast": CASES / "flow_sta_fast_unclocked.log"})
    assert figures["unclocked_registers"] == 9


def test_missing_sta_log():
    with pytest.raises(FlowError, match="missing"):
        flow.sta_figures(CASES / "no_such_sta.log")


@pytest.mark.parametrize("case, message", [
    ("flow_sta_garbled.log", "unreadable"),
    ("flow_sta_unconstrained.log", "unconstrained endpoint"),
    ("flow_sta_untimed.log", "untimed"),
    ("flow_route.log", "no setup_slack_ns"),
    ("flow_sta_no_unclocked.log", "no unclocked_registers"),
    ("flow_sta_unclocked_garbled.log", "not a count"),
])
def test_bad_sta_log(case, message):
    with pytest.raises(FlowError, match=message):
        flow.sta_figures(CASES / case)


def test_tool_that_fails(tmp_path):
    with pytest.raises(FlowError, match="exited with 3"):
        flow.run([sys.executable, "-c", "import sys; sys.exit(3)"], tmp_path / "tool.log")


# gate level
BENCH_PASS = CASES / "seq_tb_pass.log"
RESET_PASS = CASES / "seq_reset_tb_pass.log"
ROOT = pathlib.Path(__file__).parent.parent
RTL = ROOT / "rtl/ibamix3_seq.sv"
PARAMETERS = {"BufDelay": 2, "MixDelay": 1, "ReadyDelay": 1}


def test_gate_figures_from_passing_logs():
    assert flow.gate_figures(BENCH_PASS, RESET_PASS) == {
        "gate_cases": 1333, "gate_checks": 175327, "gate_samples": 2157, "gate_failures": 0, "gate_unknown_outputs": 0}


def test_gate_failures_of_both_testbenches_add_up():
    figures = flow.gate_figures(CASES / "seq_tb_failures.log", CASES / "seq_reset_tb_unknown.log")
    assert figures["gate_failures"] == 5
    assert figures["gate_unknown_outputs"] == 12


@pytest.mark.parametrize("bench, reset, message", [
    ("seq_tb_truncated.log", "seq_reset_tb_pass.log", "'failures = N'"),
    ("seq_tb_garbled.log", "seq_reset_tb_pass.log", "not a count"),
    ("seq_tb_pass.log", "seq_reset_tb_reordered.log", "last figure"),
    ("seq_tb_pass.log", "no_such_reset_tb.log", "no_such_reset_tb.log"),
])
def test_bad_gate_log(bench, reset, message):
    with pytest.raises(FlowError, match=message):
        flow.gate_figures(CASES / bench, CASES / reset)


def test_parameters_are_the_rtl_defaults():
    assert flow.synthesis_parameters(RTL, ROOT / "flow/config.mk") == PARAMETERS


def test_parameter_that_is_not_a_plain_integer():
    with pytest.raises(FlowError, match="MixDelay"):
        flow.synthesis_parameters(CASES / "seq_rtl_expression.sv", ROOT / "flow/config.mk")


def test_parameters_overridden_in_the_flow(tmp_path):
    config = tmp_path / "config.mk"
    config.write_text("export VERILOG_TOP_PARAMS = BufDelay 3\n")
    with pytest.raises(FlowError, match="VERILOG_TOP_PARAMS"):
        flow.synthesis_parameters(RTL, config)


def test_netlist_with_stuck_outputs_fails_the_testbenches(tmp_path):
    figures = flow.gate_level(tmp_path, CASES / "seq_netlist_stuck.v", CASES / "cell_models", PARAMETERS)
    assert figures["gate_failures"] > 0
    assert figures["gate_checks"] > 0


@pytest.mark.parametrize("netlist, message", [
    ("seq_netlist_unknown_cell.v", "does not compile"),
    ("seq_netlist_width.v", "expects 1 bit"),
])
def test_netlist_that_does_not_compile_cleanly(tmp_path, netlist, message):
    with pytest.raises(FlowError, match=message):
        flow.gate_level(tmp_path, CASES / netlist, CASES / "cell_models", PARAMETERS)


def test_unclocked_design_keeps_its_counts_and_drops_the_untimed_slack():
    figures = flow.figures(CASES / "flow_route_drc_clean.rpt", CASES / "flow_route_clean.log",
                           {"slow": CASES / "flow_sta_slow.log", "fast": CASES / "flow_sta_unclocked_untimed.log"})
    assert figures["unclocked_registers"] == 9
    assert "slack_fast_ns" not in figures
    assert figures["slack_slow_ns"] == pytest.approx(flow.sta_figures(CASES / "flow_sta_slow.log")["hold_slack_ns"])


def test_unclocked_warning_must_match_the_count():
    with pytest.raises(FlowError, match="warns of 9 unclocked"):
        flow.sta_figures(CASES / "flow_sta_unclocked_mismatch.log")


def test_unconstrained_endpoints_with_every_register_clocked_fail():
    with pytest.raises(FlowError, match="unconstrained endpoints"):
        flow.sta_figures(CASES / "flow_sta_unconstrained_only.log")
