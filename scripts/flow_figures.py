#!/usr/bin/env python3
"""Figures of the counter's flow run."""

import json
import math
import re
import sys

CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
SLACK_LINE = re.compile(r"^slack (\w+) (\w+) (\S+)$")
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


def main(route_json, slack_log):
    try:
        with open(route_json) as handle:
            violations = parse_violations(handle.read())
        with open(slack_log) as handle:
            worst = parse_slacks(handle)
    except (FigureError, OSError) as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    print(f"violations = {violations}")
    print(f"setup_slack_ns = {worst['setup']:.3f}")
    print(f"hold_slack_ns = {worst['hold']:.3f}")
    return 0


if __name__ == "__main__":
    if len(sys.argv) != 3:
        print("usage: flow_figures.py ROUTE_JSON SLACK_LOG", file=sys.stderr)
        sys.exit(2)
    sys.exit(main(sys.argv[1], sys.argv[2]))
