#!/usr/bin/env python3
"""Figures of the logic's stock flow"""

import argparse
import math
import re
import sys


class ReportError(Exception):
    pass


NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
TIME_UNITS = {"fs": 1e-6, "ps": 1e-3, "ns": 1.0, "us": 1e3}


def read(path):
    try:
        with open(path, encoding="utf-8") as handle:
            return handle.read()
    except OSError as error:
        raise ReportError(f"cannot read {path}: {error.strerror}") from error


def number(text, path, what):
    try:
        value = float(text)
    except ValueError as error:
        raise ReportError(f"{path}: {what} '{text}' is no number") from error
    if not math.isfinite(value):
        raise ReportError(f"{path}: {what} is {text}")
    return value


def route_violations(path):
    """Violations after the detailed router's last iteration"""
    text = read(path)
    if not re.search(r"^\[INFO DRT-0198\] Complete detail routing\.", text, re.M):
        raise ReportError(f"{path}: the detailed router did not complete")
    counts = re.findall(r"^\[INFO DRT-0199\]\s+Number of violations = (\S+?)\.?$", text, re.M)
    if not counts:
        raise ReportError(f"{path}: no violation count")
    value = number(counts[-1], path, "violation count")
    if value < 0 or value != int(value):
        raise ReportError(f"{path}: violation count {counts[-1]} is no count")
    return int(value)


def corner_report(path, corner, with_power=False):
    """Worst setup and hold slack in ns, the cell count and, when asked, the total power in mW"""
    text = read(path)
    found = re.search(r"^corner (\S+)$", text, re.M)
    if not found or found.group(1) != corner:
        raise ReportError(f"{path}: not the report of corner {corner}")
    unit = re.search(r"^\s*time 1(\w+)$", text, re.M)
    if not unit or unit.group(1) not in TIME_UNITS:
        raise ReportError(f"{path}: no time unit")
    scale = TIME_UNITS[unit.group(1)]

    figures = {}
    for side, name in (("max", "setup"), ("min", "hold")):
        lines = re.findall(rf"^worst slack {side} (\S+)$", text, re.M)
        if len(lines) != 1:
            raise ReportError(f"{path}: {len(lines)} lines of worst {side} slack, not one")
        figures[name] = number(lines[0], path, f"worst {side} slack") * scale

    cells = re.findall(r"^cells (\S+)$", text, re.M)
    if len(cells) != 1:
        raise ReportError(f"{path}: no cell count")
    figures["cells"] = int(number(cells[0], path, "cell count"))
    if figures["cells"] <= 0:
        raise ReportError(f"{path}: no cells")

    if with_power:
        if not re.search(r"Power \(Watts\)", text):
            raise ReportError(f"{path}: no power table in Watts")
        total = re.findall(rf"^Total\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+100\.0%$", text, re.M)
        if len(total) != 1:
            raise ReportError(f"{path}: no total power")
        figures["power_mw"] = number(total[0][3], path, "total power") * 1e3
    return figures


def main():
    parser = argparse.ArgumentParser(description="figures of the logic's stock flow")
    parser.add_argument("--route-log", required=True, help="the detailed router's log")
    parser.add_argument("--slow", required=True, help="report of the slow corner")
    parser.add_argument("--fast", required=True, help="report of the fast corner")
    parser.add_argument("--typical", required=True, help="report of the typical corner, for power")
    arguments = parser.parse_args()

    try:
        violations = route_violations(arguments.route_log)
        slow = corner_report(arguments.slow, "slow")
        fast = corner_report(arguments.fast, "fast")
        typical = corner_report(arguments.typical, "typical", with_power=True)
        if len({slow["cells"], fast["cells"], typical["cells"]}) != 1:
            raise ReportError("the corner reports count different cells, so they read different layouts")
    except ReportError as error:
        print(f"flow_report: {error}", file=sys.stderr)
        return 1

    print(f"route_violations = {violations}")
    print(f"setup_slack_slow_ns = {slow['setup']:.4f}")
    print(f"setup_slack_fast_ns = {fast['setup']:.4f}")
    print(f"hold_slack_slow_ns = {slow['hold']:.4f}")
    print(f"hold_slack_fast_ns = {fast['hold']:.4f}")
    print(f"setup_slack_ns = {min(slow['setup'], fast['setup']):.4f}")
    print(f"hold_slack_ns = {min(slow['hold'], fast['hold']):.4f}")
    print(f"setup_slack_typical_ns = {typical['setup']:.4f}")
    print(f"logic_power_mw = {typical['power_mw']:.4f}")
    print(f"cells = {slow['cells']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
