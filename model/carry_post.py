#==============================================================================
# carry_post.py  glitch impulse and peak of the major carry
#==============================================================================

"""Glitch of the major carry, 127 to 128 and back, at OUT.

The span of a carry is the range between OUT's old level (1 ns before the
loading CLK edge) and its new level (at the end of the hold). The glitch
impulse is the area of OUT outside that span, counted positive on either
side, from the loading edge until OUT is back within 1.6 mV of its new level
for good. The peak is OUT's largest distance outside the span, positive above
it and negative below it.
"""

import sys

import numpy as np

from model.settle_post import BAND, LEVEL_LSB, LSB, SETTLED_SHARE, entry_time, ideal
from model.waveform import (GUARD, WaveformError, decode_loads, falling_crossings, format_number, hold_ends,
                            rising_crossings, run_post, value_at)

LOW_CODE = 127
HIGH_CODE = 128
STEP_TOLERANCE_LSB = 0.5
WAVE_FILE = "carry_wave.txt"


#------------------------------------------------------------------------------
# Glitch of one carry
#------------------------------------------------------------------------------

def excursion(out, old, new):
    """Distance of OUT outside the span from old to new, signed by side."""
    low, high = min(old, new), max(old, new)
    return np.where(out > high, out - high, np.where(out < low, out - low, 0.0))


def glitch(time, out, start, end, expected, band=BAND):
    """Impulse (V s), peak (V) and settling time (s) of the step at start.

    OUT must move by the expected step within half an LSB, so a stuck buffer
    or a carry that never happened cannot pass as a clean one.
    """
    old = float(np.interp(start - GUARD, time, out))
    new = float(np.interp(end, time, out))
    if abs(new - old - expected) > STEP_TOLERANCE_LSB * LSB:
        raise WaveformError(f"OUT moves {new - old:.4g} V on the carry at {start:.4g} s, against {expected:.4g} V")

    seconds = entry_time(time, out, start, end, band)
    if seconds > SETTLED_SHARE * (end - start):
        raise WaveformError(f"OUT does not settle after the carry at {start:.4g} s")
    stop = start + seconds
    inside = (time > start) & (time < stop)
    window_time = np.concatenate(([start], time[inside], [stop]))
    window_out = np.interp(window_time, time, out)

    # Points where OUT crosses an edge of the span are added, so the area is
    # exact for OUT linear between samples
    edges = []
    for edge in (old, new):
        edges += rising_crossings(window_time, window_out, edge) + falling_crossings(window_time, window_out, edge)
    points_time = np.unique(np.concatenate((window_time, edges)))
    points_distance = excursion(np.interp(points_time, time, out), old, new)

    impulse = float(np.trapezoid(np.abs(points_distance), points_time))
    peak = float(points_distance[np.argmax(np.abs(points_distance))])
    return impulse, peak, seconds


#------------------------------------------------------------------------------
# Carries of the run
#------------------------------------------------------------------------------

def carries(columns):
    loads = decode_loads(columns)
    if not loads:
        raise WaveformError("no code was loaded through the register")
    ends = hold_ends(columns, loads)
    time, out = columns["time"], columns["out"]

    found = {}
    for previous, load, end in zip(loads, loads[1:], ends[1:]):
        pair = (previous.code, load.code)
        if pair == (LOW_CODE, HIGH_CODE):
            name = "rise"
        elif pair == (HIGH_CODE, LOW_CODE):
            name = "fall"
        else:
            continue
        if not (previous.fast and load.fast):
            raise WaveformError(f"the carry at {load.time:.4g} s is not in fast mode")
        level = value_at(columns, "out", end)
        if abs(level - ideal(load.code)) > LEVEL_LSB * LSB:
            raise WaveformError(f"OUT ends at {level:.4g} V after the load of code {load.code}, "
                                f"against {ideal(load.code):.4g} V")
        if name in found:
            raise WaveformError(f"the run holds more than one {name} of the major carry")
        found[name] = glitch(time, out, load.time, end, (load.code - previous.code) * LSB)

    for name in ("rise", "fall"):
        if name not in found:
            raise WaveformError(f"no {name} of the major carry was loaded")
    return found


#------------------------------------------------------------------------------
# Report
#------------------------------------------------------------------------------

def figures(columns):
    lines = []
    for name, (impulse, peak, seconds) in carries(columns).items():
        lines += [f"{name}_impulse_nvs = {format_number(impulse * 1e9)}",
                  f"{name}_peak_mv = {format_number(peak * 1e3)}",
                  f"{name}_settle_ns = {format_number(seconds * 1e9)}"]
    return lines


def main(argv=None):
    return run_post("carry_post", WAVE_FILE, figures, sys.argv[1:] if argv is None else argv)


if __name__ == "__main__":
    sys.exit(main())
