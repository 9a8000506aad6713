#!/usr/bin/env python3
"""Figures of the routed logic from OpenSTA's reports and the detailed router's DRC report."""

import argparse
import re
import sys

LIBERTY = {"slow": "ss_100C_1v60", "fast": "ff_n40C_1v95"}

PATH_TYPE = re.compile(r"^Path Type: (max|min)$")
SLACK = re.compile(r"^(-?\d+(?:\.\d+)?)\s+slack \((MET|VIOLATED)\)$")


class ReportError(Exception):
    pass


def worst(values):
    if not values:
        raise ReportError("no value to pick from")
    return min(values)


def path_slacks(text):
    """Slacks of every path in an OpenSTA report_checks listing, as {"max": [...], "min": [...]}."""
    slacks = {"max": [], "min": []}
    path_type = None
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        match = PATH_TYPE.match(line)
        if match:
            if path_type is not None:
                raise ReportError(f"line {number}: path without a slack")
            path_type = match.group(1)
            continue
        if "slack" in line and path_type is not None:
            match = SLACK.match(line)
            if not match:
                raise ReportError(f"line {number}: slack line not understood: {line!r}")
            value = float(match.group(1))
            if (match.group(2) == "MET") != (value >= 0):
                raise ReportError(f"line {number}: slack {value} marked {match.group(2)}")
            slacks[path_type].append(value)
            path_type = None
    if path_type is not None:
        raise ReportError("last path has no slack")
    return slacks


def corner_slacks(text, corner):
    """Worst setup and hold slack of one corner's report, checking that it loaded that corner's Liberty."""
    libraries = re.findall(r"^liberty: (\S+)$", text, re.MULTILINE)
    if len(libraries) != 1 or LIBERTY[corner] not in libraries[0]:
        raise ReportError(f"{corner}: report is not for {LIBERTY[corner]} alone ({libraries})")
    if re.search(r"^\[?ERROR", text, re.MULTILINE):
        raise ReportError(f"{corner}: OpenSTA reported an error")
    slacks = path_slacks(text)
    for path_type, name in (("max", "setup"), ("min", "hold")):
        if not slacks[path_type]:
            raise ReportError(f"{corner}: no {name} path in the report")
    return worst(slacks["max"]), worst(slacks["min"])


def drc_violations(report_text, route_log_text):
    """Violations left in the detailed router's report, once the route log shows a finished route."""
    if "Complete detail routing" not in route_log_text:
        raise ReportError("the detailed route did not finish")
    count = sum(1 for line in report_text.splitlines() if line.startswith("violation type:"))
    logged = re.findall(r"Number of violations = (\d+)\.", route_log_text)
    if not logged:
        raise ReportError("route log gives no violation count")
    if int(logged[-1]) != count:
        raise ReportError(f"route report lists {count} violations, its log {logged[-1]}")
    return count


def read(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise ReportError(f"can't read {path}: {error.strerror}") from error


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--slow", required=True, help="OpenSTA log of the slow corner")
    parser.add_argument("--fast", required=True, help="OpenSTA log of the fast corner")
    parser.add_argument("--drc", required=True, help="detailed router's DRC report")
    parser.add_argument("--route-log", required=True, help="detailed router's log")
    args = parser.parse_args(argv)

    try:
        figures = {}
        for corner in ("slow", "fast"):
            setup, hold = corner_slacks(read(getattr(args, corner)), corner)
            figures[f"setup_slack_{corner}_ns"] = setup
            figures[f"hold_slack_{corner}_ns"] = hold
        figures["drc_violations"] = drc_violations(read(args.drc), read(args.route_log))
    except ReportError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    for name in ("setup_slack_slow_ns", "setup_slack_fast_ns", "hold_slack_slow_ns",
                 "hold_slack_fast_ns"):
        print(f"{name} = {figures[name]:.4f}")
    print(f"drc_violations = {figures['drc_violations']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
