#!/usr/bin/env python3
"""Route violations from the detailed router's report and worst slack over the timing runs."""

import argparse
import math
import re
import sys

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
RECORD = [
    re.compile(r"^  violation type: \S.*$"),
    re.compile(r"^    srcs: .*$"),
    re.compile(r"^    bbox = \( (%s), (%s) \) - \( (%s), (%s) \) on Layer \S+$" % ((NUMBER,) * 4)),
]
SLACK = re.compile(r"^(setup|hold)_slack_ns = (%s)$" % NUMBER)

# OpenSTA reports a slack of 1e30 where no path is constrained
NO_PATH_NS = 1e6


class ReportError(Exception):
    pass


def route_violations(text):
    lines = text.splitlines()
    if len(lines) % len(RECORD):
        raise ReportError(f"route report has {len(lines)} lines, not whole violation records")
    for number, line in enumerate(lines):
        if not RECORD[number % len(RECORD)].match(line):
            raise ReportError(f"route report line {number + 1} is not understood: {line!r}")
    return len(lines) // len(RECORD)


def corner_slacks(text, corner):
    found = {}
    for line in text.splitlines():
        if "slack_ns" not in line:
            continue
        match = SLACK.match(line.strip())
        if not match:
            raise ReportError(f"{corner}: slack line not understood: {line!r}")
        kind, value = match.group(1), float(match.group(2))
        if kind in found:
            raise ReportError(f"{corner}: {kind} slack given twice")
        if not math.isfinite(value) or abs(value) >= NO_PATH_NS:
            raise ReportError(f"{corner}: {kind} slack {value} means no constrained path")
        found[kind] = value
    for kind in ("setup", "hold"):
        if kind not in found:
            raise ReportError(f"{corner}: no {kind} slack")
    return found


def worst_slacks(corners):
    if not corners:
        raise ReportError("no timing corner")
    slacks = {corner: corner_slacks(text, corner) for corner, text in corners.items()}
    return {kind: min(values[kind] for values in slacks.values()) for kind in ("setup", "hold")}


def read(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise ReportError(f"cannot read {path}: {error.strerror}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--route", required=True, help="detailed router's violation report")
    parser.add_argument("--timing", nargs=2, action="append", required=True, metavar=("CORNER", "LOG"))
    args = parser.parse_args(argv)

    try:
        violations = route_violations(read(args.route))
        worst = worst_slacks({corner: read(path) for corner, path in args.timing})
    except ReportError as error:
        print(f"flow_figures: {error}", file=sys.stderr)
        return 1

    print(f"route_violations = {violations}")
    print(f"setup_slack_ns = {worst['setup']:.4f}")
    print(f"hold_slack_ns = {worst['hold']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
