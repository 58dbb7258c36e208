#!/usr/bin/env python3
# ==============================================================================
# figures.py  Slack and route figures from the flow's reports
# ==============================================================================
"""Read a finished flow's reports and print its three figures.

Usage: figures.py WORK, where WORK is the flow's WORK_HOME. Exits non-zero,
and prints none of the figures, when a report is missing or cannot be read.
"""

import json
import re
import sys
from pathlib import Path

STAGE = Path("ihp-sg13g2") / "cal_sar" / "base"
CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
DERATES = {"early": 0.95, "late": 1.05}
ROUTE_METRIC = "detailedroute__route__drc_errors"

NUMBER = r"-?\d+(?:\.\d+)?"


class CannotJudge(Exception):
    pass


# ------------------------------------------------------------------------------
# Slack of each corner
# ------------------------------------------------------------------------------

def corner_slack(text):
    """{(corner, check): worst slack in ns over the path groups} of corner_slack.tcl's report."""
    slacks, section, rows = {}, None, 0

    def close():
        if section is not None and rows == 0:
            raise CannotJudge(f"no slack under corner {section[0]} {section[1]}")

    for line in text.splitlines():
        words = line.strip()
        if not words:
            continue
        heading = re.fullmatch(r"== corner (\S+) (\S+)", words)
        if heading:
            close()
            section, rows = (heading[1], heading[2]), 0
            if section[1] not in CHECKS:
                raise CannotJudge(f"unknown check in {words!r}")
            if section in slacks:
                raise CannotJudge(f"corner {section[0]} {section[1]} given twice")
            continue
        if section is None:
            raise CannotJudge(f"line before the first corner: {words!r}")
        if re.fullmatch(r"Group\s+Slack|-+", words):
            continue
        row = re.fullmatch(rf"(\S+)\s+({NUMBER})", words)
        if not row:
            raise CannotJudge(f"unreadable line under corner {section[0]} {section[1]}: {words!r}")
        slack = float(row[2])
        slacks[section] = min(slack, slacks.get(section, slack))
        rows += 1
    close()
    return slacks


def worst_slack(slacks):
    """(setup, hold): the worst of each check over the corners; both corners must be there."""
    for corner in CORNERS:
        for check in CHECKS:
            if (corner, check) not in slacks:
                raise CannotJudge(f"corner {corner} has no {check} slack")
    return tuple(min(slack for (_, kind), slack in slacks.items() if kind == check)
                 for check in CHECKS)


# ------------------------------------------------------------------------------
# Derate in the final constraints
# ------------------------------------------------------------------------------

def check_derate(sdc):
    """Fail unless the final SDC sets the global early and late derates."""
    for side, factor in DERATES.items():
        found = [float(match[1]) for match in
                 re.finditer(rf"^set_timing_derate -{side} ({NUMBER})\s*$", sdc, re.MULTILINE)]
        if found != [factor]:
            raise CannotJudge(f"the final SDC sets no single {side} derate of {factor}")


# ------------------------------------------------------------------------------
# Detailed-route violations
# ------------------------------------------------------------------------------

def route_violations(metrics, drc_report):
    """Violations left by the detailed router; its metric and its report must agree."""
    try:
        count = json.loads(metrics)[ROUTE_METRIC]
    except (ValueError, KeyError, TypeError):
        raise CannotJudge(f"no {ROUTE_METRIC} in the route metrics") from None
    if type(count) is not int or count < 0:
        raise CannotJudge(f"{ROUTE_METRIC} is {count!r}")
    listed = sum(1 for line in drc_report.splitlines() if line.startswith("violation type:"))
    if listed != count:
        raise CannotJudge(f"the route report lists {listed} violations and the metric says {count}")
    return count


# ------------------------------------------------------------------------------
# Whole run
# ------------------------------------------------------------------------------

def read(path):
    try:
        return path.read_text()
    except OSError as problem:
        raise CannotJudge(f"cannot read {path}: {problem.strerror}") from None


def figures(work):
    work = Path(work)
    reports, logs, results = (work / folder / STAGE for folder in ("reports", "logs", "results"))
    slacks = corner_slack(read(reports / "6_corner_slack.rpt"))
    setup, hold = worst_slack(slacks)
    check_derate(read(results / "6_final.sdc"))
    violations = route_violations(read(logs / "5_2_route.json"), read(reports / "5_route_drc.rpt"))
    for (corner, check), slack in sorted(slacks.items()):
        print(f"flow: {corner} {check} slack {slack:.4f} ns", file=sys.stderr)
    return {"setup_slack_ns": setup, "hold_slack_ns": hold, "route_violations": violations}


def main(arguments):
    if len(arguments) != 1:
        print("usage: figures.py WORK", file=sys.stderr)
        return 2
    try:
        found = figures(arguments[0])
    except CannotJudge as problem:
        print(f"flow: {problem}", file=sys.stderr)
        return 1
    print(f"setup_slack_ns = {found['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {found['hold_slack_ns']:.4f}")
    print(f"route_violations = {found['route_violations']}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
