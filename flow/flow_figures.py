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

def parse_route(text):
    """Routing DRC errors plus nets that break the antenna rule."""
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise FlowError(f"route metrics are not JSON: {error}")
    if not isinstance(metrics, dict):
        raise FlowError("route metrics are not a JSON object")
    total = 0
    for key in ROUTE_COUNTS:
        if key not in metrics:
            raise FlowError(f"route metrics lack {key}")
        value = metrics[key]
        if isinstance(value, bool) or not isinstance(value, int) or value < 0:
            raise FlowError(f"route metric {key} is not a count: {value!r}")
        total += value
    return total


#------------------------------------------------------------------------------
# Main
#------------------------------------------------------------------------------

def read(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise FlowError(f"cannot read {path}: {error.strerror}")


def figures(slack_text, route_text):
    slacks = parse_slack(slack_text)
    return slacks, {"setup_slack_ns": worst(slacks, "setup"),
                    "hold_slack_ns": worst(slacks, "hold"),
                    "violations": parse_route(route_text)}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Slack and violation figures of the routed register.")
    parser.add_argument("--slack", required=True, help="log of flow/slack.tcl")
    parser.add_argument("--route", required=True, help="5_2_route.json of the flow")
    args = parser.parse_args(argv)

    try:
        slacks, values = figures(read(args.slack), read(args.route))
    except FlowError as error:
        print(f"flow: {str(error).replace('=', ':')}", file=sys.stderr)
        return 1

    for corner in CORNERS:
        print(f"flow: {corner} setup {slacks[(corner, 'setup')]:.3f} ns, "
              f"hold {slacks[(corner, 'hold')]:.3f} ns", file=sys.stderr)
    print(f"setup_slack_ns = {values['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {values['hold_slack_ns']:.4f}")
    print(f"violations = {values['violations']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
