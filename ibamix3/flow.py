"""Sequencer flow bench: the stock OpenROAD flow, its route check and timing at the Liberty corners."""

import argparse
import math
import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
LIBERTY = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
STA_FIGURES = ("setup_slack_ns", "hold_slack_ns", "clock_gate_cells", "ungated_clock_loads", "cells", "area_um2")

DRC_LINES = (
    re.compile(r"violation type: \S.*"),
    re.compile(r"srcs: .*"),
    re.compile(r"bbox = \(\s*[-\d.]+,\s*[-\d.]+\s*\) - \(\s*[-\d.]+,\s*[-\d.]+\s*\) on Layer \S+"),
)
ROUTER_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
FIGURE = re.compile(r"([a-z][a-z0-9_]*) = (\S+)")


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
    """Figures printed by flow/sta.tcl. A warning, an error or a missing figure fails."""
    figures = {}
    for line in read(log_path).splitlines():
        if re.match(r"\s*(Warning|Error)", line):
            raise FlowError(f"{log_path}: {line.strip()}")
        match = FIGURE.fullmatch(line.strip())
        if not match or match.group(1) not in STA_FIGURES:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            raise FlowError(f"{log_path}: unreadable figure {line.strip()!r}") from None
        # OpenSTA reports a huge slack where no path was timed
        if not math.isfinite(value) or abs(value) > 1e6:
            raise FlowError(f"{log_path}: {match.group(1)} is {match.group(2)}, nothing was timed")
        figures[match.group(1)] = value
    missing = [name for name in STA_FIGURES if name not in figures]
    if missing:
        raise FlowError(f"{log_path}: no {', '.join(missing)}")
    return figures


def figures(route_report, route_log, sta_logs):
    """Bench figures from the route report and log and one STA log a corner."""
    result = {"route_violations": route_violations(route_report, route_log)}
    corners = {corner: sta_figures(path) for corner, path in sta_logs.items()}
    for corner, values in corners.items():
        result[f"slack_{corner}_ns"] = min(values["setup_slack_ns"], values["hold_slack_ns"])
    first = next(iter(corners.values()))
    for name in ("clock_gate_cells", "ungated_clock_loads", "cells", "area_um2"):
        result[name] = first[name]
    return result


def run(command, log, **environment):
    with open(log, "w") as output:
        status = subprocess.run(command, stdout=output, stderr=subprocess.STDOUT,
                                env={**os.environ, **environment}).returncode
    if status:
        raise FlowError(f"{' '.join(map(str, command))} exited with {status}, see {log}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--work", default=os.environ.get("SIGNOFF_DIR", "build/flow"),
                        help="folder for the flow and its logs")
    args = parser.parse_args(argv)

    work = pathlib.Path(args.work).resolve()
    design = work / "flow"
    results = design / "results/ihp-sg13g2/ibamix3_seq/base"
    try:
        flow_home = os.environ.get("FLOW_HOME")
        if not flow_home:
            raise FlowError("FLOW_HOME is not set")
        work.mkdir(parents=True, exist_ok=True)
        run(["bash", str(ROOT / "flow/run.sh"), str(design)], work / "flow.log")

        sta_logs = {}
        for corner, liberty in LIBERTY.items():
            sta_logs[corner] = work / f"sta_{corner}.log"
            run(["sta", "-no_splash", "-exit", str(ROOT / "flow/sta.tcl")], sta_logs[corner],
                LIBERTY=f"{flow_home}/platforms/ihp-sg13g2/lib/{liberty}",
                NETLIST=str(results / "6_final.v"), SPEF=str(results / "6_final.spef"),
                SDC=str(ROOT / "flow/constraint.sdc"))

        values = figures(design / "reports/ihp-sg13g2/ibamix3_seq/base/5_route_drc.rpt",
                         design / "logs/ihp-sg13g2/ibamix3_seq/base/5_2_route.log", sta_logs)
    except (FlowError, OSError) as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    for name, value in values.items():
        print(f"{name} = {value:.4f}" if name.endswith("_ns") or name.endswith("_um2") else f"{name} = {value:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
