#!/usr/bin/env python3

import argparse
import json
import math
import os
import re
import sys

PLATFORM = "sky130hd"
DESIGN = "denlog_seq"
VARIANT = "base"
CORNERS = ("slow", "fast")
CHECKS = {"max_delay/setup": "setup", "min_delay/hold": "hold"}

# Metrics that the stock flow counts as violations, by the log that holds them
VIOLATION_METRICS = {
    "5_2_route.json": [
        "detailedroute__route__drc_errors",
        "detailedroute__antenna__violating__nets",
    ],
    "6_report.json": [
        "finish__timing__drv__max_slew",
        "finish__timing__drv__max_cap",
        "finish__timing__drv__max_fanout",
    ],
}

REPORT_END = "end of report"
SLACK_ROW = re.compile(r"\s(-?\d+(?:\.\d+)?)\s+\((MET|VIOLATED)\)\s*$")


class FigureError(Exception):
    pass


def read_text(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise FigureError(f"{path}: {error.strerror}") from None


# SIMULATOR LOGS

def read_summary(path, fields):
    """The integer FIELDS of the one SUMMARY line of a testbench log."""
    lines = [line for line in read_text(path).splitlines() if line.startswith("SUMMARY ")]
    if len(lines) != 1:
        raise FigureError(f"{path}: {len(lines)} SUMMARY lines, expected one")
    words = lines[0].split()[1:]
    if len(words) % 2:
        raise FigureError(f"{path}: cannot read '{lines[0]}'")
    summary = {}
    for name, value in zip(words[::2], words[1::2]):
        if not value.isdigit():
            raise FigureError(f"{path}: {name} is '{value}', not a count")
        summary[name] = int(value)
    for name in fields:
        if name not in summary:
            raise FigureError(f"{path}: the SUMMARY line has no {name}")
    return summary


def seq_figures(check_logs, reset_logs):
    """Failures of the self-checking runs and unknown output bits of the reset runs, summed."""
    if not check_logs or not reset_logs:
        raise FigureError("both the self-checking and the reset logs are needed")
    failures = 0
    for path in check_logs:
        summary = read_summary(path, ("checks", "failures"))
        if summary["checks"] == 0:
            raise FigureError(f"{path}: no check ran")
        failures += summary["failures"]
    unknowns = 0
    for path in reset_logs:
        summary = read_summary(path, ("samples", "unknowns", "start"))
        if summary["samples"] == 0:
            raise FigureError(f"{path}: no output was sampled")
        if summary["start"] == 0:
            raise FigureError(f"{path}: the outputs were known before reset, so the test shows nothing")
        unknowns += summary["unknowns"]
    return {"failures": failures, "unknowns": unknowns}


# FLOW REPORTS

def read_metrics(path):
    try:
        metrics = json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise FigureError(f"{path}: not JSON ({error.msg})") from None
    if not isinstance(metrics, dict):
        raise FigureError(f"{path}: not a table of metrics")
    return metrics


def count_violations(log_dir):
    """Sum of the violation counts that the flow's metrics hold."""
    total = 0
    for name, keys in VIOLATION_METRICS.items():
        path = os.path.join(log_dir, name)
        metrics = read_metrics(path)
        for key in keys:
            value = metrics.get(key)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or value < 0 or value != int(value):
                raise FigureError(f"{path}: {key} is {value!r}, not a count")
            total += int(value)
    return total


def corner_slacks(path):
    """Worst setup and hold slack in ns of each corner, from the per-corner report_checks listing."""
    lines = read_text(path).rstrip().splitlines()
    if not lines or lines[-1] != REPORT_END:
        raise FigureError(f"{path}: cut short, no '{REPORT_END}' line")
    worst = {}
    corner = check = None
    for number, line in enumerate(lines, 1):
        words = line.split()
        if len(words) == 2 and words[0] == "corner":
            corner, check = words[1], None
            continue
        if len(words) == 3 and words[1] == "group" and words[0] in CHECKS:
            check = CHECKS[words[0]]
            continue
        match = SLACK_ROW.search(line)
        if not match:
            continue
        if corner is None or check is None:
            raise FigureError(f"{path}:{number}: slack outside a corner and group")
        slack = float(match.group(1))
        if (slack < 0) != (match.group(2) == "VIOLATED"):
            raise FigureError(f"{path}:{number}: slack {slack} marked {match.group(2)}")
        key = (corner, check)
        worst[key] = min(slack, worst.get(key, math.inf))
    for corner in CORNERS:
        for check in CHECKS.values():
            if (corner, check) not in worst:
                raise FigureError(f"{path}: no {check} path at the {corner} corner")
    return worst


def flow_figures(work_home):
    log_dir = os.path.join(work_home, "logs", PLATFORM, DESIGN, VARIANT)
    report_dir = os.path.join(work_home, "reports", PLATFORM, DESIGN, VARIANT)
    figures = {"violations": count_violations(log_dir)}
    slacks = corner_slacks(os.path.join(report_dir, "6_corner_slack.rpt"))
    for corner in CORNERS:
        for check in CHECKS.values():
            figures[f"{check}_slack_{corner}_ns"] = slacks[(corner, check)]
    return figures


# COMMAND LINE

def main(argv=None):
    parser = argparse.ArgumentParser(description="figures of the sequencer's testbenches and flow")
    commands = parser.add_subparsers(dest="command", required=True)
    seq = commands.add_parser("seq", help="failures and unknowns from the Icarus logs")
    seq.add_argument("--check", nargs="+", required=True, help="self-checking testbench logs")
    seq.add_argument("--reset", nargs="+", required=True, help="reset test logs")
    flow = commands.add_parser("flow", help="violations and slacks from the stock flow's reports")
    flow.add_argument("work_home", help="WORK_HOME of the flow run")
    args = parser.parse_args(argv)

    try:
        if args.command == "seq":
            figures = seq_figures(args.check, args.reset)
        else:
            figures = flow_figures(args.work_home)
    except FigureError as error:
        print(f"seq_figures: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
