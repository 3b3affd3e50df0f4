#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# flow_report.py: figures of one ORFS run of the controller
# ------------------------------------------------------------------------------

import argparse
import json
import math
import re
import sys
from pathlib import Path

CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
POWER_CORNER = "fast"

# The flow's own worst slack metric carries six digits, so it must agree with
# the smallest corner slack to within this.
METRIC_AGREEMENT_PS = 0.05


class ReportError(RuntimeError):
    pass


def read_text(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ReportError(f"{path}: {error.strerror}") from None
    if not text.strip():
        raise ReportError(f"{path}: empty")
    return text


def read_metrics(path):
    try:
        metrics = json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise ReportError(f"{path}: not JSON ({error.msg})") from None
    if not isinstance(metrics, dict):
        raise ReportError(f"{path}: not a table of metrics")
    return metrics


def metric(metrics, name, source):
    value = metrics.get(name)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ReportError(f"{source}: no number for {name}")
    return value


# ------------------------------------------------------------------------------
# Slack of each corner
# ------------------------------------------------------------------------------

SLACK_LINE = re.compile(r"^(\w+)\s+(setup|hold)\s+(-?\d+(?:\.\d+)?)$")


def parse_corner_slack(text):
    slack = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        match = SLACK_LINE.match(line.strip())
        if not match:
            raise ReportError(f"corner slack line {number} not understood: {line!r}")
        key = (match[1], match[2])
        if key in slack:
            raise ReportError(f"corner slack: {key[0]} {key[1]} given twice")
        slack[key] = float(match[3])
    for corner in CORNERS:
        for check in CHECKS:
            if (corner, check) not in slack:
                raise ReportError(f"corner slack: no {check} slack at {corner}")
    return slack


def worst(slack, check):
    return min(slack[(corner, check)] for corner in CORNERS)


# ------------------------------------------------------------------------------
# Derate
# ------------------------------------------------------------------------------
# A derate line without a delay type covers cell and net delays alike, and the
# smallest margin over every line is the one applied.

DERATE_LINE = re.compile(r"^set_timing_derate\s+(.*?)\s+(\d+(?:\.\d+)?)(?:\s+\S.*)?$")


def parse_derate(text):
    margins = []
    covered = {("early", "cell"): False, ("early", "net"): False,
               ("late", "cell"): False, ("late", "net"): False}
    for line in text.splitlines():
        line = line.strip()
        if not line.startswith("set_timing_derate"):
            continue
        match = DERATE_LINE.match(line)
        if not match:
            raise ReportError(f"derate line not understood: {line!r}")
        options = match[1].split()
        factor = float(match[2])
        sides = [side for side in ("early", "late") if f"-{side}" in options]
        if len(sides) != 1:
            raise ReportError(f"derate line without one of -early and -late: {line!r}")
        side = sides[0]
        kinds = [kind for kind in ("cell", "net") if f"-{kind}_delay" in options]
        for kind in kinds or ["cell", "net"]:
            covered[(side, kind)] = True
        margins.append((1.0 - factor if side == "early" else factor - 1.0) * 100.0)
    missing = [f"{side} {kind}" for (side, kind), seen in covered.items() if not seen]
    if missing:
        raise ReportError("no derate on " + ", ".join(missing) + " delays")
    return round(min(margins), 6)


# ------------------------------------------------------------------------------
# Power
# ------------------------------------------------------------------------------

POWER_TOTAL = re.compile(r"^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s")


def parse_power(text, corner=POWER_CORNER):
    sections = text.split("report_power\n")
    if len(sections) < 2:
        raise ReportError("final report: no report_power section")
    section = sections[-1]
    found = None
    current = None
    for line in section.splitlines():
        if line.startswith("Corner:"):
            current = line.split(":", 1)[1].strip()
        elif line.startswith("=" * 10):
            break
        elif line.startswith("Total") and current == corner:
            match = POWER_TOTAL.match(line)
            if not match:
                raise ReportError(f"final report: power total not understood: {line!r}")
            try:
                found = float(match[4])
            except ValueError:
                found = math.nan
            if not math.isfinite(found) or found < 0:
                raise ReportError(f"final report: power total not a number: {line!r}")
    if found is None:
        raise ReportError(f"final report: no power total at corner {corner}")
    return found * 1e3


# ------------------------------------------------------------------------------
# Run folder
# ------------------------------------------------------------------------------

def collect(work, design="pll_ctrl", platform="asap7", variant="base"):
    logs = Path(work) / "logs" / platform / design / variant
    reports = Path(work) / "reports" / platform / design / variant
    results = Path(work) / "results" / platform / design / variant

    floorplan_path = logs / "2_1_floorplan.json"
    finish_path = logs / "6_report.json"
    route_path = logs / "5_2_route.json"
    finish = read_metrics(finish_path)
    route = read_metrics(route_path)

    # Only the floorplan's metrics carry the platform's units
    units = read_metrics(floorplan_path).get("run__flow__platform__time_units")
    if units != "1ps":
        raise ReportError(f"{floorplan_path}: time unit {units!r}, not 1ps")

    slack = parse_corner_slack(read_text(reports / "6_corner_slack.rpt"))
    for check in CHECKS:
        flow_worst = metric(finish, f"finish__timing__{check}__ws", finish_path)
        if abs(flow_worst - worst(slack, check)) > METRIC_AGREEMENT_PS:
            raise ReportError(f"worst {check} slack {worst(slack, check)} ps of the corners "
                              f"differs from the flow's {flow_worst} ps")

    figures = {
        "setup_slack_ns": worst(slack, "setup") / 1e3,
        "hold_slack_ns": worst(slack, "hold") / 1e3,
        "derate_pct": parse_derate(read_text(results / "6_final.sdc")),
        "route_violations": metric(route, "detailedroute__route__drc_errors", route_path),
    }
    for corner in CORNERS:
        for check in CHECKS:
            figures[f"{check}_slack_{corner}_ns"] = slack[(corner, check)] / 1e3
    figures["power_mw"] = parse_power(read_text(reports / "6_finish.rpt"))
    figures["cells"] = metric(finish, "finish__design__instance__count__stdcell", finish_path)
    figures["area_um2"] = metric(finish, "finish__design__instance__area__stdcell", finish_path)
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="Print the figures of one ORFS run.")
    parser.add_argument("work", help="the run's WORK_HOME")
    args = parser.parse_args(argv)
    try:
        figures = collect(args.work)
    except ReportError as error:
        print(f"flow_report: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
