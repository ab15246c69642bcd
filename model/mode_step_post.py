#==============================================================================
# mode_step_post.py  settling and disturbance of mode changes
#==============================================================================

import sys

import numpy as np

from model.settle_post import LEVEL_LSB, LSB, ideal, settling_time, step_time
from model.waveform import (GUARD, Load, WaveformError, decode_loads, format_number, hold_ends,
                            run_post, value_at)

WAVE_FILE = "mode_step_wave.txt"


#------------------------------------------------------------------------------
# Loads that change the mode
#------------------------------------------------------------------------------

def disturbance(columns, previous, load, end):
    """Peak distance of OUT from its final level, the time back within the band, and the shift.

    OUT must end near the held code, so a buffer that is off or stuck is
    refused rather than read as undisturbed.
    """
    time, out = columns["time"], columns["out"]
    final = value_at(columns, "out", end)
    if abs(final - ideal(load.code)) > LEVEL_LSB * LSB:
        raise WaveformError(f"OUT ends at {final:.4g} V after the mode change at code {load.code} "
                            f"at {load.time:.4g} s, against {ideal(load.code):.4g} V")
    seconds = settling_time(time, out, load.time, end)
    inside = (time > load.time) & (time <= end)
    peak = float(np.max(np.abs(out[inside] - final)))
    shift = final - value_at(columns, "out", load.time - GUARD)
    return peak, seconds, shift


def mode_changes(columns):
    loads = decode_loads(columns)
    if not loads:
        raise WaveformError("no code was loaded through the register")
    ends = hold_ends(columns, loads)
    previous_loads = [Load(loads[0].time, 0, 0)] + loads

    steps = {"rise": [], "fall": []}
    alone = {"on": [], "off": []}
    for previous, load, end in zip(previous_loads, loads, ends):
        if load.fast == previous.fast:
            continue
        if load.code == previous.code:
            name = "on" if load.fast else "off"
            alone[name].append(disturbance(columns, previous, load, end))
        else:
            name = "rise" if load.fast else "fall"
            seconds, _ = step_time(columns, previous, load, end)
            steps[name].append(seconds)

    for name, found in steps.items():
        if not found:
            raise WaveformError(f"no load changes the code with the mode on the {name} of FAST")
    for name, found in alone.items():
        if not found:
            raise WaveformError(f"no load turns the fast mode {name} at a held code")
    return steps, alone


#------------------------------------------------------------------------------
# Report
#------------------------------------------------------------------------------

def report(steps, alone):
    lines = [f"settle_ns = {format_number(max(steps['rise']) * 1e9)}",
             f"fall_settle_ns = {format_number(max(steps['fall']) * 1e9)}"]
    for name in ("on", "off"):
        peak, seconds, shift = max(alone[name], key=lambda found: found[0])
        lines.append(f"fast_{name}_peak_mv = {format_number(peak * 1e3)}")
        lines.append(f"fast_{name}_recover_ns = {format_number(max(found[1] for found in alone[name]) * 1e9)}")
        lines.append(f"fast_{name}_shift_mv = {format_number(shift * 1e3)}")
    return lines


def figures(columns):
    return report(*mode_changes(columns))


def main(argv=None):
    return run_post("mode_step_post", WAVE_FILE, figures, sys.argv[1:] if argv is None else argv)


if __name__ == "__main__":
    sys.exit(main())
