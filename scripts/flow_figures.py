#!/usr/bin/env python3
"""Figures of the counter's flow run."""

import json
import math
import re
import sys

CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
SLACK_LINE = re.compile(r"^slack (\w+) (\w+) (\S+)$")
POWER_LINE = re.compile(r"^power (\w+) total_w (\S+) leakage_w (\S+) supply_v (\S+)$")
POWER_CORNERS = ("typical", "leaky")
ROUTE_KEYS = (
    "detailedroute__route__drc_errors",
    "detailedroute__antenna__violating__nets",
)


class FigureError(Exception):
    pass


def parse_violations(text):
    """Return routing DRC errors plus antenna violations from the route metrics."""
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise FigureError(f"route metrics are not JSON: {error}") from error
    total = 0
    for key in ROUTE_KEYS:
        value = metrics.get(key)
        if not isinstance(value, int) or isinstance(value, bool) or value < 0:
            raise FigureError(f"route metric {key} is missing or not a count: {value!r}")
        total += value
    return total


def parse_slacks(lines):
    """Return the worst setup and hold slack over both corners, in ns."""
    slacks = {}
    for line in lines:
        match = SLACK_LINE.match(line.strip())
        if not match:
            continue
        check, corner, text = match.groups()
        if check not in CHECKS or corner not in CORNERS:
            raise FigureError(f"unknown slack line: {line.strip()!r}")
        try:
            value = float(text)
        except ValueError as error:
            raise FigureError(f"garbled slack: {line.strip()!r}") from error
        if not math.isfinite(value) or abs(value) > 1e6:
            raise FigureError(f"no constrained path for {check} at {corner}: {text}")
        if (check, corner) in slacks:
            raise FigureError(f"slack printed twice: {check} at {corner}")
        slacks[check, corner] = value
    missing = [f"{check} at {corner}" for check in CHECKS for corner in CORNERS
               if (check, corner) not in slacks]
    if missing:
        raise FigureError("missing slack: " + ", ".join(missing))
    return {check: min(slacks[check, corner] for corner in CORNERS) for check in CHECKS}


def parse_power(lines):
    """Return the clock-running current at typical and the leakage current at
    the leaky corner, in uA, from the power script's lines."""
    found = {}
    for line in lines:
        match = POWER_LINE.match(line.strip())
        if not match:
            continue
        corner = match[1]
        if corner not in POWER_CORNERS or corner in found:
            raise FigureError(f"unexpected power line: {line.strip()!r}")
        try:
            total, leakage, supply = (float(text) for text in match.groups()[1:])
        except ValueError as error:
            raise FigureError(f"garbled power line: {line.strip()!r}") from error
        if not all(math.isfinite(value) and value >= 0 for value in (total, leakage)) or supply <= 0:
            raise FigureError(f"power out of range: {line.strip()!r}")
        found[corner] = (total / supply * 1e6, leakage / supply * 1e6)
    missing = [corner for corner in POWER_CORNERS if corner not in found]
    if missing:
        raise FigureError("missing power: " + ", ".join(missing))
    return {"active_ua": found["typical"][0], "leakage_ua": found["leaky"][1]}


def main(route_json, slack_log, power_log):
    try:
        with open(route_json) as handle:
            violations = parse_violations(handle.read())
        with open(slack_log) as handle:
            worst = parse_slacks(handle)
        with open(power_log) as handle:
            power = parse_power(handle)
    except (FigureError, OSError) as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    print(f"violations = {violations}")
    print(f"setup_slack_ns = {worst['setup']:.3f}")
    print(f"hold_slack_ns = {worst['hold']:.3f}")
    print(f"counter_active_ua = {power['active_ua']:.4g}")
    print(f"counter_leakage_ua = {power['leakage_ua']:.4g}")
    return 0


if __name__ == "__main__":
    if len(sys.argv) != 4:
        print("usage: flow_figures.py ROUTE_JSON SLACK_LOG POWER_LOG", file=sys.stderr)
        sys.exit(2)
    sys.exit(main(*sys.argv[1:]))
