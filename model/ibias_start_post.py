#==============================================================================
# ibias_start_post.py  OUT and VDD current while IBIAS is absent
#==============================================================================

import sys

import numpy as np

from model.settle_post import LEVEL_LSB, LSB, SETTLED_SHARE, entry_time, ideal
from model.waveform import (GUARD, Load, WaveformError, decode_loads, falling_crossings, format_number,
                            rising_crossings, run_post, supply_level, value_at)

ABSENT_SPAN = 1e-6
PRESENT = 0.01
POWERED = 0.9
WAVE_FILE = "ibias_start_wave.txt"
SUPPLY_CURRENT = "i(vvdd)"
SEQUENCE_NAME = {True: "power_up", False: "power_down"}


#------------------------------------------------------------------------------
# Events
#------------------------------------------------------------------------------

def events(columns):
    """VDD up, IBIAS arrivals and removals, and PD rises and falls.

    IBIAS_EN scales the bench's IBIAS source from 0 to 1. IBIAS counts as
    present from 1% of its current, so its ramp is part of the start.
    """
    for name in ("pd", "ibias_en", SUPPLY_CURRENT):
        if name not in columns:
            raise WaveformError(f"the waveform has no {name} column")
    time = columns["time"]
    powered = rising_crossings(time, columns["vdd"], POWERED * columns["vdd"][-1])
    if not powered:
        raise WaveformError("VDD does not reach 90% of its final value")
    half = 0.5 * supply_level(columns)
    return {
        "powered": powered[0],
        "arrivals": rising_crossings(time, columns["ibias_en"], PRESENT),
        "removals": falling_crossings(time, columns["ibias_en"], PRESENT),
        "sleeps": rising_crossings(time, columns["pd"], half),
        "wakes": falling_crossings(time, columns["pd"], half),
    }


def stored_state(loads, when):
    before = [load for load in loads if load.time < when]
    return before[-1] if before else Load(0.0, 0, 0)


#------------------------------------------------------------------------------
# Spans without IBIAS
#------------------------------------------------------------------------------

def absent_span(columns, found, arrival):
    """The last microsecond before an arrival, which must be powered, awake
    and without IBIAS throughout."""
    start = arrival - ABSENT_SPAN
    if start < found["powered"]:
        raise WaveformError(f"IBIAS arrives at {arrival:.4g} s, less than 1 us after VDD is up")
    if any(start <= when <= arrival for when in found["removals"] + found["sleeps"] + found["wakes"]):
        raise WaveformError(f"IBIAS or PD changes in the microsecond before IBIAS arrives at {arrival:.4g} s")
    time = columns["time"]
    inside = (time >= start) & (time <= arrival)
    if np.count_nonzero(inside) < 3:
        raise WaveformError(f"the span before {arrival:.4g} s has too few samples")
    if np.max(columns["ibias_en"][inside]) > PRESENT or np.max(columns["pd"][inside]) > 0.1 * columns["vdd"][-1]:
        raise WaveformError(f"IBIAS is present or PD is high in the microsecond before {arrival:.4g} s")
    return start, inside


def ripple(columns, inside):
    out = columns["out"][inside]
    return float(np.max(out) - np.min(out))


def mean_supply_current(columns, start, end):
    """Average VDD current over a span. The source's current is negative
    when it supplies the DAC."""
    time = columns["time"]
    inside = (time > start) & (time < end)
    sample_time = np.concatenate(([start], time[inside], [end]))
    current = -np.interp(sample_time, time, columns[SUPPLY_CURRENT])
    return float(np.trapezoid(current, sample_time) / (end - start))


#------------------------------------------------------------------------------
# Arrivals
#------------------------------------------------------------------------------

def arrivals(columns):
    found = events(columns)
    if not found["arrivals"]:
        raise WaveformError("IBIAS never arrives")
    if columns["ibias_en"][0] > PRESENT:
        raise WaveformError("IBIAS is present from the start")
    time = columns["time"]
    loads = decode_loads(columns)
    later_events = found["removals"] + found["sleeps"] + found["arrivals"]

    results = []
    for arrival in found["arrivals"]:
        start, inside = absent_span(columns, found, arrival)
        after_power_up = not any(when < arrival for when in found["wakes"])
        later = [when for when in later_events if when > arrival]
        end = min(later) - GUARD if later else float(time[-1])

        state = stored_state(loads, arrival)
        seconds = entry_time(time, columns["out"], arrival, end)
        if seconds > SETTLED_SHARE * (end - arrival):
            raise WaveformError(f"OUT does not settle after IBIAS arrives at {arrival:.4g} s")
        level = value_at(columns, "out", end)
        if abs(level - ideal(state.code)) > LEVEL_LSB * LSB:
            raise WaveformError(f"OUT ends at {level:.4g} V after IBIAS arrives at {arrival:.4g} s, "
                                f"against {ideal(state.code):.4g} V for code {state.code}")
        results.append({
            "name": SEQUENCE_NAME[after_power_up],
            "state": state,
            "ripple": ripple(columns, inside),
            "settle": seconds,
            "current": mean_supply_current(columns, start, arrival),
        })

    for name in SEQUENCE_NAME.values():
        if sum(result["name"] == name for result in results) != 1:
            raise WaveformError(f"the run needs exactly one arrival of IBIAS in the {name.replace('_', '-')} sequence")
    return results


#------------------------------------------------------------------------------
# Report
#------------------------------------------------------------------------------

def figures(columns):
    results = arrivals(columns)
    lines = []
    for result in results:
        name = result["name"]
        lines += [f"{name}_code = {result['state'].code}",
                  f"{name}_fast = {result['state'].fast}",
                  f"{name}_ripple_mv = {format_number(result['ripple'] * 1e3)}",
                  f"{name}_settle_ns = {format_number(result['settle'] * 1e9)}",
                  f"{name}_vdd_ua = {format_number(result['current'] * 1e6)}"]
    lines += [f"ripple_mv = {format_number(max(result['ripple'] for result in results) * 1e3)}",
              f"settle_ns = {format_number(max(result['settle'] for result in results) * 1e9)}",
              f"vdd_ua = {format_number(max(result['current'] for result in results) * 1e6)}"]
    return lines


def main(argv=None):
    return run_post("ibias_start_post", WAVE_FILE, figures, sys.argv[1:] if argv is None else argv)


if __name__ == "__main__":
    sys.exit(main())
