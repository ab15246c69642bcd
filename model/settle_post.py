#==============================================================================
# settle_post.py  full-scale settling time from the step waveform
#==============================================================================

import sys

import numpy as np

from model.waveform import (GUARD, WaveformError, decode_loads, format_number, hold_ends,
                            run_post, value_at)

BAND = 1.6e-3
LSB = 0.4 / 128
ZERO_LEVEL = 0.4
STEP_TOLERANCE = 0.05
LEVEL_LSB = 16
WAVE_FILE = "settle_wave.txt"

# A step counts as settled only when OUT has been inside the band for the
# last quarter of its hold at least. Otherwise a slow drift that ends inside
# the band at the end of the hold would pass as settled.
SETTLED_SHARE = 0.75


#------------------------------------------------------------------------------
# Settling
#------------------------------------------------------------------------------

def ideal(code):
    return ZERO_LEVEL + code * LSB


def entry_time(time, out, start, end, band=BAND):
    """Time from start until OUT last enters the band around its value at end."""
    if end <= start:
        raise WaveformError("a hold has no length")
    inside = (time > start) & (time <= end)
    if np.count_nonzero(inside) < 3:
        raise WaveformError(f"the hold from {start:.4g} s has too few samples")

    window_time = np.concatenate(([start], time[inside]))
    window_out = np.concatenate(([np.interp(start, time, out)], out[inside]))
    final = window_out[-1]
    outside = np.abs(window_out - final) > band
    if not np.any(outside):
        return 0.0

    last = int(np.nonzero(outside)[0][-1])
    before, after = abs(window_out[last] - final), abs(window_out[last + 1] - final)
    fraction = (before - band) / (before - after) if before != after else 1.0
    entered = window_time[last] + fraction * (window_time[last + 1] - window_time[last])
    return entered - start


def settling_time(time, out, start, end):
    seconds = entry_time(time, out, start, end)
    if seconds > SETTLED_SHARE * (end - start):
        raise WaveformError(f"OUT does not settle within the hold from {start:.4g} s")
    return seconds


def step_time(columns, previous, load, end):
    """Settling time and final level of one code step.

    A stuck buffer or a ladder that never switches stays inside the band and
    would settle at once, so the step is refused unless OUT moves by the code
    step and ends near the ideal level of its code.
    """
    expected = (load.code - previous.code) * LSB
    if expected == 0:
        raise WaveformError(f"the load at {load.time:.4g} s does not change the code")
    seconds = settling_time(columns["time"], columns["out"], load.time, end)
    final = value_at(columns, "out", end)
    moved = final - value_at(columns, "out", load.time - GUARD)
    if abs(moved - expected) > STEP_TOLERANCE * abs(expected):
        raise WaveformError(f"OUT moves {moved:.4g} V on the step from code {previous.code} "
                            f"to {load.code} at {load.time:.4g} s, against {expected:.4g} V")
    if abs(final - ideal(load.code)) > LEVEL_LSB * LSB:
        raise WaveformError(f"OUT ends at {final:.4g} V after the load of code {load.code} "
                            f"at {load.time:.4g} s, against {ideal(load.code):.4g} V")
    return seconds, final


def steps(columns):
    loads = decode_loads(columns)
    if len(loads) < 2:
        raise WaveformError("fewer than two codes were loaded")
    modes = {load.fast for load in loads}
    if len(modes) != 1:
        raise WaveformError("the mode changes during the steps")

    ends = hold_ends(columns, loads)
    found = []
    for previous, load, end in zip(loads, loads[1:], ends[1:]):
        if load.code == previous.code:
            continue
        direction = "rise" if load.code > previous.code else "fall"
        seconds, level = step_time(columns, previous, load, end)
        found.append((direction, seconds, level))

    for direction in ("rise", "fall"):
        if not any(step[0] == direction for step in found):
            raise WaveformError(f"no {direction} step was found")
    return modes.pop(), found


#------------------------------------------------------------------------------
# Report
#------------------------------------------------------------------------------

def report(fast, found):
    lines = [f"fast = {fast}"]
    worst = {}
    for direction, seconds, level in found:
        if direction not in worst or seconds > worst[direction][0]:
            worst[direction] = (seconds, level)
    for direction in ("rise", "fall"):
        seconds, level = worst[direction]
        lines.append(f"settle_{direction}_ns = {format_number(seconds * 1e9)}")
        lines.append(f"{direction}_level_v = {format_number(level)}")
    lines.append(f"settle_ns = {format_number(max(worst['rise'][0], worst['fall'][0]) * 1e9)}")
    return lines


def main(argv=None):
    return run_post("settle_post", WAVE_FILE, lambda columns: report(*steps(columns)),
                    sys.argv[1:] if argv is None else argv)


if __name__ == "__main__":
    sys.exit(main())
