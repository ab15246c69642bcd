#!/usr/bin/env python3
#==============================================================================
# flow_figures.py  slack and violation figures of the routed register
#==============================================================================

import argparse
import json
import math
import re
import sys

CORNERS = ("slow", "fast")
CHECKS  = ("setup", "hold")
SLACK   = re.compile(r"^SLACK\s+(\S+)\s+(\S+)\s+(\S+)\s*$", re.MULTILINE)

# OpenSTA reports a path-less check as a huge slack
UNCONSTRAINED_NS = 1e6

ROUTE_COUNTS = ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets")

REPORT_CELLS = "finish__design__instance__count__stdcell"
REPORT_DIE   = "finish__design__die__area"
REPORT_GATES = "finish__design__instance__count__class:clock_gate_cell"


class FlowError(Exception):
    pass


#------------------------------------------------------------------------------
# Slack
#------------------------------------------------------------------------------

def parse_slack(text):
    """{(corner, check): ns} from the SLACK lines, exactly one for each pair."""
    found = {}
    for corner, check, value in SLACK.findall(text):
        key = (corner, check)
        if corner not in CORNERS or check not in CHECKS:
            raise FlowError(f"unexpected slack line for {corner} {check}")
        if key in found:
            raise FlowError(f"two slack lines for {corner} {check}")
        try:
            slack = float(value)
        except ValueError:
            raise FlowError(f"slack for {corner} {check} is not a number: {value!r}")
        if not math.isfinite(slack) or abs(slack) >= UNCONSTRAINED_NS:
            raise FlowError(f"no constrained path for {corner} {check}")
        found[key] = slack
    missing = [f"{corner} {check}" for corner in CORNERS for check in CHECKS
               if (corner, check) not in found]
    if missing:
        raise FlowError(f"no slack for {', '.join(missing)}")
    return found


def worst(slacks, check):
    return min(slacks[(corner, check)] for corner in CORNERS)


#------------------------------------------------------------------------------
# Violations
#------------------------------------------------------------------------------

def parse_metrics(text, what):
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise FlowError(f"{what} metrics are not JSON: {error}")
    if not isinstance(metrics, dict):
        raise FlowError(f"{what} metrics are not a JSON object")
    return metrics


def count(metrics, key, what):
    if key not in metrics:
        raise FlowError(f"{what} metrics lack {key}")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, int) or value < 0:
        raise FlowError(f"{what} metric {key} is not a count: {value!r}")
    return value


def parse_route(text):
    """Routing DRC errors plus nets that break the antenna rule."""
    metrics = parse_metrics(text, "route")
    return sum(count(metrics, key, "route") for key in ROUTE_COUNTS)


#------------------------------------------------------------------------------
# Finished design
#------------------------------------------------------------------------------

def parse_report(text):
    """Cells, clock gates and die area of the finished design, which must hold the clock gate."""
    metrics = parse_metrics(text, "final report")
    cells = count(metrics, REPORT_CELLS, "final report")
    die = metrics.get(REPORT_DIE)
    if isinstance(die, bool) or not isinstance(die, (int, float)) or not math.isfinite(die) or die <= 0:
        raise FlowError(f"final report metric {REPORT_DIE} is not an area: {die!r}")

    # The flow leaves out a cell class that it did not place
    gates = count(metrics, REPORT_GATES, "final report") if REPORT_GATES in metrics else 0
    if gates == 0:
        raise FlowError("the routed register holds no clock gate")
    return {"cells": cells, "clock_gates": gates, "die_um2": float(die)}


#------------------------------------------------------------------------------
# Main
#------------------------------------------------------------------------------

def read(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise FlowError(f"cannot read {path}: {error.strerror}")


def figures(slack_text, route_text, report_text):
    slacks = parse_slack(slack_text)
    design = parse_report(report_text)
    values = {"setup_slack_ns": worst(slacks, "setup"),
              "hold_slack_ns": worst(slacks, "hold"),
              "violations": parse_route(route_text)}
    return slacks, design, values


def main(argv=None):
    parser = argparse.ArgumentParser(description="Slack and violation figures of the routed register.")
    parser.add_argument("--slack", required=True, help="log of flow/slack.tcl")
    parser.add_argument("--route", required=True, help="5_2_route.json of the flow")
    parser.add_argument("--report", required=True, help="6_report.json of the flow")
    args = parser.parse_args(argv)

    try:
        slacks, design, values = figures(read(args.slack), read(args.route), read(args.report))
    except FlowError as error:
        print(f"flow: {str(error).replace('=', ':')}", file=sys.stderr)
        return 1

    for corner in CORNERS:
        print(f"flow: {corner} setup {slacks[(corner, 'setup')]:.3f} ns, "
              f"hold {slacks[(corner, 'hold')]:.3f} ns", file=sys.stderr)
    print(f"flow: {design['cells']} cells with {design['clock_gates']} clock gate, "
          f"die {design['die_um2']:g} um2", file=sys.stderr)
    print(f"setup_slack_ns = {values['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {values['hold_slack_ns']:.4f}")
    print(f"violations = {values['violations']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
