#!/usr/bin/env python3
#==============================================================================
# datasheet_results.py  datasheet result tables from a sign-off run
#==============================================================================

import argparse
import csv
import json
import math
import re
import sys
import textwrap
from pathlib import Path

CORNERS = ["tt", "slow", "slow_cold", "fast"]
FIGURE = re.compile(r"(?m)^\s*([a-z_][a-z0-9_]*)\s*=\s*(\S+)\s*$")


class ResultsError(Exception):
    pass


#------------------------------------------------------------------------------
# Tables of the datasheet
#------------------------------------------------------------------------------

# row of the configuration, shown name, limit, unit, where it comes from
ROWS = [
    ("fast_settling",          "Settling to 1.6 mV, fast mode",             "<= 100",  "ns",  "extracted"),
    ("low_power_settling",     "Settling to 1.6 mV, low-power mode",        "<= 400",  "ns",  "extracted"),
    ("phase_margin_fast",      "Phase margin, fast mode",                   ">= 60",   "deg", "extracted"),
    ("phase_margin_low_power", "Phase margin, low-power mode",              ">= 60",   "deg", "extracted"),
    ("dc_gain",                "Open-loop DC gain, 0.4 to 1.2 V",           ">= 60",   "dB",  "extracted"),
    ("monotonic",              "Non-monotonic code steps",                  "0",       "",    "extracted"),
    ("mismatch_yield",         "Mismatch yield, 64 samples",                ">= 0.953", "share", "extracted"),
    ("offset",                 "Offset at code 0, before trim",             "reported", "LSB", "extracted"),
    ("gain_error",             "Full-scale gain error, before trim",        "reported", "LSB", "extracted"),
    ("power_fast",             "VDD power, fast mode",                      "<= 1.8",  "mW",  "extracted"),
    ("power_low_power",        "VDD power, low-power mode",                 "<= 0.5",  "mW",  "extracted"),
    ("output_noise",           "Output noise 1 Hz to 10 MHz (estimate)",    "<= 300",  "uV",  "extracted"),
    ("function_corners",       "Codes wrong through the register",          "0",       "",    "extracted"),
    ("model_agreement",        "Model against transistors, fast settling",  "<= 15",   "%",   "model"),
    ("model_agreement_low_power", "Model against transistors, low-power settling", "<= 15", "%", "model"),
    ("model_mismatch_yield",   "Model yield, 10,000 samples",               ">= 0.953", "share", "model"),
    ("mode_change_settling",   "0 to 255 with FAST 0 to 1, settling",       "<= 100",  "ns",  "extracted"),
    ("mode_change_fall_settling", "255 to 0 with FAST 1 to 0, settling",    "<= 400",  "ns",  "extracted"),
    ("mode_shift",             "Fast less low-power mode, held code",       "reported", "LSB", "extracted"),
    ("overlap_charge_fall",    "Overlap charge, falling step, VREFH",       "<= 0.5",  "pC",  "extracted"),
    ("overlap_charge_rise",    "Overlap charge, rising step, VREFL",        "<= 0.5",  "pC",  "extracted"),
    ("standby_current_corners", "VDD current, PD high, CLK stopped",        "<= 1 at tt", "uA", "extracted"),
    ("standby_vrefh_corners",  "VREFH current, PD high",                    "<= 10 at tt", "nA", "extracted"),
    ("wake_up_fast",           "Wake-up to 1.6 mV, fast mode",              "<= 1000", "ns",  "extracted"),
    ("wake_up_low_power",      "Wake-up to 1.6 mV, low-power mode",         "<= 1000", "ns",  "extracted"),
    ("power_down_codes_wrong", "Stored states missed after power-down",     "0",       "",    "extracted"),
    ("pd_out_current",         "OUT current in PD less the divider's",      "<= 1",    "uA",  "extracted"),
    ("ibias_absent_ripple",    "OUT peak to peak without IBIAS",            "<= 3.125", "mV", "extracted"),
    ("ibias_arrival_settling_power_up", "IBIAS late after power-up, code 128 in fast mode, to 1.6 mV", "<= 1000", "ns", "extracted"),
    ("ibias_arrival_settling_power_down", "IBIAS back after power-down to 1.6 mV", "<= 1000", "ns", "extracted"),
    ("mode_current_ratio_spread", "Spread of the branch currents' mode ratios", "<= 1.05", "", "extracted"),
]

# bench, printed figure, shown name, unit, where it comes from
EXTRA = [
    ("top",       "powerup_ns",            "Power-up, VDD at 90% to OUT within 1.6 mV",   "ns",  "extracted"),
    ("top",       "mode_change_rise_ns",   "0 to 255 with FAST 0 to 1, settling",          "ns",  "extracted"),
    ("top",       "mode_change_fall_ns",   "255 to 0 with FAST 1 to 0, settling",          "ns",  "extracted"),
    ("loop_gain", "gain_margin_worst_db",  "Gain margin, worst of modes and codes",       "dB",  "extracted"),
    ("mode_step", "fast_on_peak_mv",       "FAST 0 to 1 alone at code 128, peak",         "mV",  "extracted"),
    ("mode_step", "fast_on_recover_ns",    "FAST 0 to 1 alone at code 128, recovery",     "ns",  "extracted"),
    ("mode_step", "fast_off_peak_mv",      "FAST 1 to 0 alone at code 128, peak",         "mV",  "extracted"),
    ("mode_step", "fast_off_recover_ns",   "FAST 1 to 0 alone at code 128, recovery",     "ns",  "extracted"),
]

# Power-down and reference pins, by bench: printed figure, shown name, unit
STANDBY = [
    ("standby",    "standby_ua",          "VDD current, PD high, CLK stopped",            "uA"),
    ("standby",    "standby_clock_ua",    "VDD current, PD high, CLK at 100 MHz",         "uA"),
    ("standby",    "vrefh_standby_na",    "VREFH current, PD high",                       "nA"),
    ("power_down", "wake_fast_ns",        "Wake-up to 1.6 mV, fast mode",                 "ns"),
    ("power_down", "wake_low_power_ns",   "Wake-up to 1.6 mV, low-power mode",            "ns"),
    ("references", "overlap_fall_pc",     "Overlap charge, falling step, VREFH",          "pC"),
    ("references", "overlap_rise_pc",     "Overlap charge, rising step, VREFL",           "pC"),
    ("references", "raw_fall_pc",         "Charge through VREFH, falling step",           "pC"),
    ("references", "peak_vrefh_fall_ma",  "Peak VREFH current, falling step",             "mA"),
    ("references", "peak_vrefl_rise_ma",  "Peak VREFL current, rising step",              "mA"),
    ("references", "vrefh_min_fall_v",    "Lowest VREFH at the pin, falling step",        "V"),
    ("references", "vrefl_max_fall_v",    "Highest VREFL at the pin, falling step",       "V"),
    ("pd_out",     "pd_divider_low_ua",   "Divider's own current at 0.4 V",               "uA"),
    ("pd_out",     "pd_divider_high_ua",  "Divider's own current at 1.2 V",               "uA"),
    ("pd_out",     "pd_excess_ua",        "OUT current in PD less the divider's",         "uA"),
    ("ibias_start", "vdd_ua",             "VDD current without IBIAS",                    "uA"),
    ("carry",      "rise_impulse_nvs",    "Major carry 127 to 128, glitch impulse",       "nV s"),
    ("carry",      "rise_peak_mv",        "Major carry 127 to 128, peak",                 "mV"),
    ("carry",      "fall_impulse_nvs",    "Major carry 128 to 127, glitch impulse",       "nV s"),
    ("carry",      "fall_peak_mv",        "Major carry 128 to 127, peak",                 "mV"),
]

MODEL = [
    ("transistor_rise_ns",        "Fast step 0 to 255, transistors",             "ns"),
    ("model_rise_ns",             "Fast step 0 to 255, model",                   "ns"),
    ("transistor_fall_ns",        "Fast step 255 to 0, transistors",             "ns"),
    ("model_fall_ns",             "Fast step 255 to 0, model",                   "ns"),
    ("settle_error_pct",          "Settling error, worse step",                  "%"),
    ("transistor_low_power_ns",   "Low-power settling, transistors",             "ns"),
    ("model_low_power_ns",        "Low-power settling, model",                   "ns"),
    ("settle_error_low_power_pct", "Low-power settling error, worse step",       "%"),
    ("ladder_settle_ns",          "LADDER alone to 0.8 mV, register and ladder", "ns"),
    ("model_pm_fast_deg",         "Phase margin, fast mode, model",              "deg"),
    ("model_pm_low_power_deg",    "Phase margin, low-power mode, model",         "deg"),
    ("model_dnl_lsb",             "DNL, nominal",                                "LSB"),
    ("model_inl_lsb",             "INL, nominal",                                "LSB"),
    ("model_dnl_p99_lsb",         "Worst DNL of a sample, 99th percentile",      "LSB"),
    ("model_inl_p99_lsb",         "Worst INL of a sample, 99th percentile",      "LSB"),
    ("model_yield",               "Yield of 10,000 samples",                     "share"),
    ("model_offset_lsb",          "Offset, nominal",                             "LSB"),
    ("model_offset_sigma_lsb",    "Offset, sigma",                               "LSB"),
    ("model_gain_error_lsb",      "Gain error, nominal",                         "LSB"),
    ("model_gain_error_sigma_lsb", "Gain error, sigma",                          "LSB"),
    ("model_noise_fast_uv",       "Output noise, fast mode",                     "uV"),
    ("model_noise_low_power_uv",  "Output noise, low-power mode",                "uV"),
    ("model_buffer_offset_fast_mv", "Buffer offset at the input, fast mode",     "mV"),
    ("model_buffer_offset_low_power_mv", "Buffer offset at the input, low-power mode", "mV"),
    ("buffer_mode_shift_mv",      "Buffer OUT, fast less low-power mode",        "mV"),
]

LOGIC = [
    ("logic", "failures",        "Register testbench mismatches (Icarus)",      ""),
    ("logic", "unknown_outputs", "Outputs unknown after reset (Icarus)",        ""),
    ("flow",  "setup_slack_ns",  "Worst setup slack at 10 ns, slow and fast",   "ns"),
    ("flow",  "hold_slack_ns",   "Worst hold slack, slow and fast",             "ns"),
    ("flow",  "violations",      "Routing DRC and antenna violations",          ""),
]


#------------------------------------------------------------------------------
# Reading the run
#------------------------------------------------------------------------------

def read_rows(run):
    """Every value of each row of the run by (row, corner), from spec/values.csv.

    A bench that prints a figure once a mode or code gives a row several
    values at one corner."""
    path = run / "spec" / "values.csv"
    if not path.is_file():
        raise ResultsError(f"{path} is missing")
    values = {}
    with open(path) as handle:
        for record in csv.DictReader(handle):
            try:
                corner = record["where"].split(",")[0].strip()
                values.setdefault((record["row"], corner), []).append(float(record["value"]))
            except (KeyError, ValueError, AttributeError):
                raise ResultsError(f"{path}: row not understood: {record}") from None
    return values


def worst(values, limit, where):
    """The value that the limit judges: the lowest against a minimum, the highest
    against a maximum, and the only one of a reported row."""
    if limit.startswith(">="):
        return min(values)
    if limit.startswith("<=") or limit == "0":
        return max(values)
    if len(set(values)) != 1:
        raise ResultsError(f"{where} has several values {values} and no limit to pick one")
    return values[0]


def read_figures(run, bench, corner):
    """Every 'name = number' line that a bench printed at one corner.

    A name printed more than once (one line a mode or code) is kept as a list."""
    folder = run / "spec" / bench / corner
    logs = [path for name in ("run.log", "post.log", "command.log") if (path := folder / name).is_file()]
    if not logs:
        raise ResultsError(f"{folder} holds no log")
    found = {}
    for path in logs:
        for name, text in FIGURE.findall(path.read_text()):
            try:
                value = float(text)
            except ValueError:
                continue
            found.setdefault(name, []).append(value)
    return found


def single(found, name, where):
    if name not in found:
        raise ResultsError(f"{where} printed no {name}")
    values = found[name]
    if len(set(values)) != 1 or not math.isfinite(values[0]):
        raise ResultsError(f"{where} printed {name} as {values}, not one value")
    return values[0]


def verdict(run):
    path = run / "report.json"
    try:
        report = json.loads(path.read_text())
        return report["verdict"]
    except (OSError, ValueError, KeyError):
        raise ResultsError(f"{path} holds no verdict") from None


#------------------------------------------------------------------------------
# Writing
#------------------------------------------------------------------------------

DECIMALS = {"ns": 1, "deg": 1, "dB": 1, "uV": 1, "%": 1, "LSB": 2, "mW": 3, "mV": 1, "mA": 2,
            "uA": 3, "nA": 3, "pC": 3, "V": 3}


def number(value, unit="", decimals=None):
    """Fixed decimals for each unit; counts as integers, shares to four places."""
    if decimals is not None or unit in DECIMALS:
        return f"{value:.{decimals if decimals is not None else DECIMALS[unit]}f}"
    if value == int(value) and abs(value) < 1e6 and unit != "share":
        return str(int(value))
    return f"{value:.4f}"


def shown(unit):
    return "" if unit == "share" else unit


def paragraph(text):
    return textwrap.wrap(text, 78) + [""]


def table(header, rows, widths):
    lines = [".. list-table::", "   :header-rows: 1", f"   :widths: {' '.join(map(str, widths))}", ""]
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return lines + [""]


def section(title, level="="):
    return [title, level * len(title), ""]


def page(run, label):
    rows = read_rows(run)
    state = verdict(run)
    lines = [".. " + "=" * 76,
             ".. datasheet_results.rst  result tables of the datasheet",
             ".. " + "=" * 76,
             f".. Generated by doc/datasheet_results.py from {label}; do not edit.", ""]

    # Electrical characteristics
    lines += section("5 Electrical characteristics")
    lines += paragraph(f"The figures below come from one sign-off run, {label}, whose verdict was "
                       f"SIGNOFF {state}. A row's limit applies at the corners where a figure is "
                       "given, and each figure is the worst over the modes and codes of its "
                       "bench. Extracted means the buffer core as extracted from its layout "
                       "(capacitance only) with the other blocks from their SPICE netlists, and "
                       "model means the error and noise model with its parameters from block "
                       "simulations at the same corner. A share is the passing fraction of the "
                       "mismatch samples.")
    body = []
    for key, name, limit, unit, source in ROWS:
        cells = [number(worst(rows[key, corner], limit, f"row {key} at {corner}"), unit)
                 if (key, corner) in rows else "" for corner in CORNERS]
        if not any(cells):
            raise ResultsError(f"the run has no value of row {key}")
        body.append([name, limit, *cells, shown(unit), source])
    lines += table(["Figure", "Limit", *CORNERS, "Unit", "Source"], body, [34, 10, 9, 9, 9, 9, 6, 10])

    # Power-up and mode change
    lines += section("6 Power-up and mode change")
    lines += paragraph("The top bench starts from a 100 ns VDD ramp with RST_N low, loads codes "
                       "through the register and changes the mode together with a full-scale step. "
                       "Its codes are judged 250 ns after each load. The figures below come from "
                       "the same run, and no limit of the specification holds them.")
    body = []
    for bench, key, name, unit, source in EXTRA:
        cells = [number(single(read_figures(run, bench, corner), key, f"{bench} at {corner}"), unit)
                 for corner in CORNERS]
        body.append([name, *cells, unit, source])
    lines += table(["Figure", *CORNERS, "Unit", "Source"], body, [44, 9, 9, 9, 9, 6, 10])

    # Power-down and reference pins
    lines += section("7 Power-down, start-up, reference pins and carries")
    lines += paragraph("The standby bench loads code 255 in fast mode, raises PD and averages the "
                       "VDD and VREFH currents from 2 us after PD rises, first with CLK running at "
                       "100 MHz and then with it stopped. The power-down bench starts with PD high "
                       "from power-up and holds a code through two power-downs, each with a load "
                       "that must be ignored, and times each wake-up from PD falling. The "
                       "references bench steps the code 0 to 255 and back through the register "
                       "with each reference through 10 ohm. The OUT bench raises PD after a load of "
                       "code 200 and drives OUT to 0.4 and 1.2 V through 1 kohm beside a divider of "
                       "its own. The IBIAS bench loads code 128 in fast mode and then runs without "
                       "IBIAS for 2 us, and the carry bench loads 127, 128 and 127 through the "
                       "register in fast mode. The figures come from the same run.")
    body = []
    for bench, key, name, unit in STANDBY:
        cells = [number(single(read_figures(run, bench, corner), key, f"{bench} at {corner}"), unit)
                 for corner in CORNERS]
        body.append([name, *cells, unit])
    lines += table(["Figure", *CORNERS, "Unit"], body, [46, 10, 10, 10, 10, 6])

    # Model
    lines += section("8 Error and noise model")
    lines += paragraph("The model (``model/dac_model.py``) solves the ladder's 25 units and 17 switches "
              "nodally with their mismatch, takes the buffer's offset, gain and finite open-loop "
              "gain, and steps a large-signal form of the hybrid cascode loop with slewing. Its "
              "parameters come from block simulations that it makes at each corner, and it "
              "simulates the extracted fast step of the whole DAC itself to compare. Its noise "
              "is the buffer's fitted input-referred noise and the ladder's thermal noise through "
              "the model's closed loop. The table gives the run's figures, where transistors "
              "means the whole DAC with the extracted core.")
    body = []
    for key, name, unit in MODEL:
        cells = [number(single(read_figures(run, "model", corner), key, f"model at {corner}"), unit)
                 for corner in CORNERS]
        body.append([name, *cells, shown(unit)])
    lines += table(["Figure", *CORNERS, "Unit"], body, [46, 10, 10, 10, 10, 6])

    # Register
    lines += section("9 Register verification and timing")
    lines += paragraph("The register is checked in Icarus against a reference model, the synthesised kit-cell "
              "netlist passes a reset test, and the stock OpenROAD flow places and routes it for "
              "a 10 ns clock, timed at the kit's slow and fast Liberty corners with a 5% derate. "
              "The figures come from the same run.")
    body = []
    for bench, key, name, unit in LOGIC:
        value = single(read_figures(run, bench, "tt"), key, bench)
        body.append([name, number(value, unit, 3 if unit == "ns" else None), unit])
    lines += table(["Figure", "Value", "Unit"], body, [60, 20, 20])
    return "\n".join(lines).rstrip() + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="datasheet result tables from a sign-off run")
    parser.add_argument("run", type=Path, help="the run's folder, e.g. build/signoff/wicker_ladder")
    parser.add_argument("--label", required=True, help="how the datasheet names the run")
    parser.add_argument("-o", "--output", type=Path, required=True)
    args = parser.parse_args(argv)
    try:
        text = page(args.run, args.label)
    except ResultsError as error:
        print(f"datasheet_results: {error}", file=sys.stderr)
        return 1
    args.output.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
