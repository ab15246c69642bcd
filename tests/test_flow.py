#==============================================================================
# test_flow.py  flow slack and violation figures on known reports
#==============================================================================

import importlib.util
import subprocess
import sys
from pathlib import Path

import pytest

ROOT  = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"

spec = importlib.util.spec_from_file_location("flow_figures", ROOT / "flow" / "flow_figures.py")
flow_figures = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow_figures)


def case(name):
    return (CASES / f"flow_{name}").read_text()


def run(slack, route, report="report_clean.json"):
    return subprocess.run([sys.executable, str(ROOT / "flow" / "flow_figures.py"),
                           "--slack", str(CASES / f"flow_{slack}"), "--route", str(CASES / f"flow_{route}"),
                           "--report", str(CASES / f"flow_{report}")],
                          cwd=ROOT, capture_output=True, text=True)


#------------------------------------------------------------------------------
# Worst corner
#------------------------------------------------------------------------------

def test_setup_slow_worse_hold_fast_worse():
    slacks, _, values = flow_figures.figures(case("slack_slow_setup.log"), case("route_clean.json"),
                                            case("report_clean.json"))
    assert slacks[("slow", "hold")] == pytest.approx(0.987345)
    assert values["setup_slack_ns"] == pytest.approx(6.206439)
    assert values["hold_slack_ns"] == pytest.approx(0.305114)


def test_setup_fast_worse_hold_slow_worse():
    slacks, _, values = flow_figures.figures(case("slack_fast_setup.log"), case("route_clean.json"),
                                            case("report_clean.json"))
    assert slacks[("fast", "setup")] == pytest.approx(6.206439)
    assert values["setup_slack_ns"] == pytest.approx(6.206439)
    assert values["hold_slack_ns"] == pytest.approx(0.305114)


def test_negative_slack_is_kept():
    _, _, values = flow_figures.figures(case("slack_negative.log"), case("route_clean.json"),
                                           case("report_clean.json"))
    assert values["hold_slack_ns"] == pytest.approx(-0.042)


#------------------------------------------------------------------------------
# Violations
#------------------------------------------------------------------------------

def test_clean_route():
    assert flow_figures.parse_route(case("route_clean.json")) == 0


def test_drc_and_antenna_add_up():
    assert flow_figures.parse_route(case("route_violations.json")) == 5


#------------------------------------------------------------------------------
# Finished design
#------------------------------------------------------------------------------

def test_final_report_counts():
    assert flow_figures.parse_report(case("report_clean.json")) == {"cells": 70, "clock_gates": 1,
                                                                    "die_um2": 3600.0}


@pytest.mark.parametrize("name", ["report_no_gate.json", "report_no_die.json", "report_garbled.json",
                                  "route_clean.json"])
def test_bad_final_report_fails(name):
    with pytest.raises(flow_figures.FlowError):
        flow_figures.parse_report(case(name))


#------------------------------------------------------------------------------
# Bad reports
#------------------------------------------------------------------------------

@pytest.mark.parametrize("name", ["slack_missing.log", "slack_garbled.log", "slack_unconstrained.log",
                                  "route_clean.json"])
def test_bad_slack_report_fails(name):
    with pytest.raises(flow_figures.FlowError):
        flow_figures.parse_slack(case(name))


def test_repeated_slack_line_fails():
    with pytest.raises(flow_figures.FlowError):
        flow_figures.parse_slack(case("slack_slow_setup.log") + "SLACK slow setup 9.0\n")


@pytest.mark.parametrize("name", ["route_missing.json", "route_garbled.json"])
def test_bad_route_report_fails(name):
    with pytest.raises(flow_figures.FlowError):
        flow_figures.parse_route(case(name))


#------------------------------------------------------------------------------
# Command
#------------------------------------------------------------------------------

def test_command_prints_three_figures():
    result = run("slack_fast_setup.log", "route_violations.json")
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == ["setup_slack_ns = 6.2064", "hold_slack_ns = 0.3051",
                                          "violations = 5"]
    assert "70 cells with 1 clock gate, die 3600 um2" in result.stderr
    assert "=" not in result.stderr


@pytest.mark.parametrize("slack, route, report", [
    ("slack_garbled.log", "route_clean.json", "report_clean.json"),
    ("slack_slow_setup.log", "route_missing.json", "report_clean.json"),
    ("slack_absent.log", "route_clean.json", "report_clean.json"),
    ("slack_slow_setup.log", "route_clean.json", "report_no_gate.json"),
    ("slack_slow_setup.log", "route_clean.json", "report_absent.json"),
])
def test_command_fails_without_figures(slack, route, report):
    result = run(slack, route, report)
    assert result.returncode != 0
    assert "=" not in result.stdout + result.stderr
