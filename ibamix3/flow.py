"""Sequencer flow bench: the stock OpenROAD flow, its route check, timing at the Liberty corners and the
sequencer's testbenches on the routed netlist."""

import argparse
import math
import os
import pathlib
import re
import subprocess
import sys

from ibamix3 import sequencer

ROOT = pathlib.Path(__file__).resolve().parent.parent
LIBERTY = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
STA_FIGURES = ("setup_slack_ns", "hold_slack_ns", "clock_gate_cells", "ungated_clock_loads", "unclocked_registers",
               "cells", "area_um2")
STA_COUNTS = ("clock_gate_cells", "ungated_clock_loads", "unclocked_registers", "cells")
CELL_MODELS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"

# Icarus says this once for every edge-sensitive ifnone path in the kit's specify
# blocks. Without -gspecify it ignores specify blocks anyway, and their delays are zero.
CELL_MODEL_NOTICE = re.compile(r"\S*/sg13g2_stdcell\.v:\d+: sorry: ifnone with an edge-sensitive path is not supported\.")

DRC_LINES = (
    re.compile(r"violation type: \S.*"),
    re.compile(r"srcs: .*"),
    re.compile(r"bbox = \(\s*[-\d.]+,\s*[-\d.]+\s*\) - \(\s*[-\d.]+,\s*[-\d.]+\s*\) on Layer \S+"),
)
ROUTER_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
FIGURE = re.compile(r"([a-z][a-z0-9_]*) = (\S+)")
UNCLOCKED_WARNING = re.compile(r"Warning: There (?:are|is) (\d+) unclocked register/latch pins?\.")
UNCONSTRAINED_WARNING = re.compile(r"Warning: There (?:are|is) \d+ unconstrained endpoints?\.")


class FlowError(Exception):
    pass


def read(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise FlowError(f"{path}: missing")
    return path.read_text()


def route_violations(report_path, log_path):
    """Violations in the detailed router's report, which must agree with its log's last count."""
    report = read(report_path)
    lines = [line.strip() for line in report.splitlines() if line.strip()]
    if len(lines) % 3:
        raise FlowError(f"{report_path}: {len(lines)} lines, not whole violations")
    for number, line in enumerate(lines):
        if not DRC_LINES[number % 3].fullmatch(line):
            raise FlowError(f"{report_path}: unreadable line {line[:60]!r}")
    violations = len(lines) // 3

    counts = ROUTER_COUNT.findall(read(log_path))
    if not counts:
        raise FlowError(f"{log_path}: no violation count from the detailed router")
    if int(counts[-1]) != violations:
        raise FlowError(f"{report_path} lists {violations} violations, the router's log {counts[-1]}")
    return violations


def sta_figures(log_path):
    """Figures printed by flow/sta.tcl. A warning, an error or a missing figure fails, except
    OpenSTA's warning of unclocked registers, whose count is a figure of its own. Their paths
    are not timed, so with unclocked registers the warning of unconstrained endpoints is
    taken, and a slack that timed nothing is left out and its row stays unmet."""
    figures = {}
    warned = 0
    untimed = []
    for line in read(log_path).splitlines():
        unclocked = UNCLOCKED_WARNING.fullmatch(line.strip())
        if unclocked:
            warned = int(unclocked.group(1))
            continue
        if UNCONSTRAINED_WARNING.fullmatch(line.strip()):
            untimed.append(line.strip())
            continue
        if re.match(r"\s*(Warning|Error)", line):
            raise FlowError(f"{log_path}: {line.strip()}")
        match = FIGURE.fullmatch(line.strip())
        if not match or match.group(1) not in STA_FIGURES:
            continue
        if match.group(1) in STA_COUNTS and not re.fullmatch(r"\d+", match.group(2)):
            raise FlowError(f"{log_path}: {line.strip()!r} is not a count")
        try:
            value = float(match.group(2))
        except ValueError:
            raise FlowError(f"{log_path}: unreadable figure {line.strip()!r}") from None
        # OpenSTA reports a huge slack where no path was timed
        if not math.isfinite(value) or abs(value) > 1e6:
            if match.group(1) in ("setup_slack_ns", "hold_slack_ns"):
                untimed.append(match.group(1))
                continue
            raise FlowError(f"{log_path}: {match.group(1)} is {match.group(2)}, nothing was timed")
        figures[match.group(1)] = value
    missing = [name for name in STA_FIGURES if name not in figures and name not in untimed]
    if missing:
        raise FlowError(f"{log_path}: no {', '.join(missing)}")
    if warned != figures["unclocked_registers"]:
        raise FlowError(f"{log_path}: OpenSTA warns of {warned} unclocked register pins, "
                        f"the count is {figures['unclocked_registers']:.0f}")
    if untimed and not figures["unclocked_registers"]:
        raise FlowError(f"{log_path}: untimed ({', '.join(untimed)}) with every register clocked")
    return figures


def figures(route_report, route_log, sta_logs):
    """Bench figures from the route report and log and one STA log a corner."""
    result = {"route_violations": route_violations(route_report, route_log)}
    corners = {corner: sta_figures(path) for corner, path in sta_logs.items()}
    for corner, values in corners.items():
        if "setup_slack_ns" in values and "hold_slack_ns" in values:
            result[f"slack_{corner}_ns"] = min(values["setup_slack_ns"], values["hold_slack_ns"])
    first = next(iter(corners.values()))
    for name in ("clock_gate_cells", "ungated_clock_loads", "cells", "area_um2"):
        result[name] = first[name]
    result["unclocked_registers"] = max(values["unclocked_registers"] for values in corners.values())
    return result


def synthesis_parameters(rtl_path, config_path):
    """The sequencer's parameters as the flow synthesises them, which are the RTL's defaults."""
    if "VERILOG_TOP_PARAMS" in read(config_path) or "VERILOG_TOP_PARAMS" in os.environ:
        raise FlowError("VERILOG_TOP_PARAMS overrides the RTL's parameters, which the gate-level run does not follow")
    header = re.search(r"module\s+ibamix3_seq\s*#\((.*?)\)\s*\(", read(rtl_path), re.S)
    if not header:
        raise FlowError(f"{rtl_path}: no parameter list in the header of ibamix3_seq")
    parameters = {}
    for entry in header.group(1).split(","):
        match = re.fullmatch(r"\s*parameter\s+int\s+(\w+)\s*=\s*(\d+)\s*", entry)
        if not match:
            raise FlowError(f"{rtl_path}: {entry.strip()!r} is not an integer parameter with a plain default")
        parameters[match.group(1)] = int(match.group(2))
    return parameters


def gate_figures(bench_log, reset_log):
    """Gate-level figures from the logs of the sequencer's testbench and reset test."""
    try:
        bench = sequencer.read_log(bench_log, sequencer.TESTS["seq_tb"][1])
        reset = sequencer.read_log(reset_log, sequencer.TESTS["seq_reset_tb"][1])
    except sequencer.LogError as error:
        raise FlowError(f"gate level: {error}") from error
    if bench["checks"] == 0 or reset["samples"] == 0:
        raise FlowError("gate level: a testbench finished without checking anything")
    return {
        "gate_cases": bench["cases"],
        "gate_checks": bench["checks"],
        "gate_samples": reset["samples"],
        "gate_failures": bench["failures"] + reset["failures"],
        "gate_unknown_outputs": reset["unknown_outputs"],
    }


def gate_level(folder, netlist, models, parameters):
    """The sequencer's testbench and reset test in Icarus on the routed netlist and the kit's cell models."""
    folder.mkdir(parents=True, exist_ok=True)
    options = ["-DGATE_LEVEL", "-l", str(models / "sg13g2_stdcell.v"), "-l", str(models / "sg13g2_udp.v")]
    settings = [option for name, value in parameters.items() for option in ("-P", f"ibamix3_seq_tb.{name}={value}")]
    try:
        bench = sequencer.simulate(folder, "seq_tb", [netlist, ROOT / sequencer.TESTS["seq_tb"][0]],
                                   options + settings, CELL_MODEL_NOTICE)
        reset = sequencer.simulate(folder, "seq_reset_tb", [netlist, ROOT / sequencer.TESTS["seq_reset_tb"][0]],
                                   options, CELL_MODEL_NOTICE)
    except sequencer.LogError as error:
        raise FlowError(f"gate level: {error}") from error
    return gate_figures(bench, reset)


def run(command, log, **environment):
    with open(log, "w") as output:
        status = subprocess.run(command, stdout=output, stderr=subprocess.STDOUT,
                                env={**os.environ, **environment}).returncode
    if status:
        raise FlowError(f"{' '.join(map(str, command))} exited with {status}, see {log}")


def report(values):
    for name, value in values.items():
        print(f"{name} = {value:.4f}" if name.endswith("_ns") or name.endswith("_um2") else f"{name} = {value:.0f}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--work", default=os.environ.get("SIGNOFF_DIR", "build/flow"),
                        help="folder for the flow and its logs")
    args = parser.parse_args(argv)

    work = pathlib.Path(args.work).resolve()
    design = work / "flow"
    results = design / "results/ihp-sg13g2/ibamix3_seq/base"
    values = {}
    try:
        flow_home = os.environ.get("FLOW_HOME")
        if not flow_home:
            raise FlowError("FLOW_HOME is not set")
        pdk_root = os.environ.get("PDK_ROOT")
        if not pdk_root:
            raise FlowError("PDK_ROOT is not set")
        parameters = synthesis_parameters(ROOT / sequencer.RTL, ROOT / "flow/config.mk")
        work.mkdir(parents=True, exist_ok=True)
        run(["bash", str(ROOT / "flow/run.sh"), str(design)], work / "flow.log")

        # Gate level first, so that its figures are printed when timing cannot be read.
        values.update(gate_level(work / "gate", results / "6_final.v", pathlib.Path(pdk_root) / CELL_MODELS,
                                 parameters))

        sta_logs = {}
        for corner, liberty in LIBERTY.items():
            sta_logs[corner] = work / f"sta_{corner}.log"
            run(["sta", "-no_splash", "-exit", str(ROOT / "flow/sta.tcl")], sta_logs[corner],
                LIBERTY=f"{flow_home}/platforms/ihp-sg13g2/lib/{liberty}",
                NETLIST=str(results / "6_final.v"), SPEF=str(results / "6_final.spef"),
                SDC=str(ROOT / "flow/constraint.sdc"))

        values = {**figures(design / "reports/ihp-sg13g2/ibamix3_seq/base/5_route_drc.rpt",
                            design / "logs/ihp-sg13g2/ibamix3_seq/base/5_2_route.log", sta_logs), **values}
    except (FlowError, OSError) as error:
        report(values)
        print(f"flow: {error}", file=sys.stderr)
        return 1

    report(values)
    return 0


if __name__ == "__main__":
    sys.exit(main())
