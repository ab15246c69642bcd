#==============================================================================
# power_down_post.py  wake-up and stored state after each power-down
#==============================================================================

import sys

from model.settle_post import LEVEL_LSB, LSB, SETTLED_SHARE, entry_time, ideal
from model.waveform import (GUARD, Load, WaveformError, decode_loads, falling_crossings, format_number,
                            rising_crossings, run_post, supply_level, value_at)

LINE_LSB = 1
MODE_NAME = {1: "fast", 0: "low_power"}
POWERED = 0.9
WAVE_FILE = "power_down_wave.txt"


#------------------------------------------------------------------------------
# Events
#------------------------------------------------------------------------------

def power_downs(columns):
    """(PD rise, PD fall) of each power-down. A rise before VDD is up is PD
    high from power-up."""
    if "pd" not in columns:
        raise WaveformError("the waveform has no PD column")
    time = columns["time"]
    half = 0.5 * supply_level(columns)
    rises = rising_crossings(time, columns["pd"], half)
    falls = falling_crossings(time, columns["pd"], half)
    if columns["pd"][-1] >= half:
        raise WaveformError("PD is still high at the end of the run")
    if not falls:
        raise WaveformError("PD never falls")
    if len(rises) != len(falls) or any(fall <= rise for rise, fall in zip(rises, falls)):
        raise WaveformError("PD rises and falls out of turn")
    return list(zip(rises, falls))


def accepted_loads(columns, cycles):
    """Loads taken while PD is low; those during a power-down must be ignored."""
    loads = decode_loads(columns)
    return [load for load in loads if not any(rise <= load.time <= fall for rise, fall in cycles)]


def stored_state(loads, when):
    """Code and mode that the register must hold at a time: the last load
    before it, or the reset state."""
    before = [load for load in loads if load.time < when]
    return before[-1] if before else Load(0.0, 0, 0)


#------------------------------------------------------------------------------
# Checks
#------------------------------------------------------------------------------

def wake_ups(columns):
    time = columns["time"]
    powered = rising_crossings(time, columns["vdd"], POWERED * columns["vdd"][-1])
    if not powered:
        raise WaveformError("VDD does not reach 90% of its final value")
    cycles = power_downs(columns)
    loads = accepted_loads(columns, cycles)

    found = []
    for index, (rise, fall) in enumerate(cycles):
        state = stored_state(loads, fall)
        later = [load.time for load in loads if load.time > fall] + [rise for rise, _ in cycles[index + 1:]]
        end = min(later) - GUARD if later else float(time[-1])
        seconds = entry_time(time, columns["out"], fall, end)
        level = value_at(columns, "out", end)

        # The level held before the power-down is the reference, and the
        # reset state from power-up is judged against the ideal line
        if rise < powered[0]:
            reference, limit = ideal(state.code), LEVEL_LSB * LSB
        else:
            reference, limit = value_at(columns, "out", rise - GUARD), LINE_LSB * LSB
        error = (level - reference) / LSB
        unsettled = seconds > SETTLED_SHARE * (end - fall)
        wrong = unsettled or abs(level - reference) > limit
        found.append((state, rise < powered[0], seconds, level, error, wrong))

    for fast in (1, 0):
        if not any(state.fast == fast for state, *_ in found):
            raise WaveformError(f"no power-down ends in the {MODE_NAME[fast].replace('_', '-')} mode")
    if not any(from_power_up for _, from_power_up, *_ in found):
        raise WaveformError("PD is not high from power-up")
    return found


#------------------------------------------------------------------------------
# Report
#------------------------------------------------------------------------------

def figures(columns):
    found = wake_ups(columns)
    lines = []
    for number, (state, from_power_up, seconds, level, error, wrong) in enumerate(found, start=1):
        prefix = f"wake{number}"
        lines += [f"{prefix}_code = {state.code}", f"{prefix}_fast = {state.fast}",
                  f"{prefix}_from_power_up = {int(from_power_up)}",
                  f"{prefix}_ns = {format_number(seconds * 1e9)}",
                  f"{prefix}_out_v = {format_number(level)}",
                  f"{prefix}_error_lsb = {format_number(error)}",
                  f"{prefix}_wrong = {int(wrong)}"]
    for fast in (1, 0):
        worst = max(seconds for state, _, seconds, *_ in found if state.fast == fast)
        lines.append(f"wake_{MODE_NAME[fast]}_ns = {format_number(worst * 1e9)}")
    lines.append(f"codes_wrong = {sum(1 for *_, wrong in found if wrong)}")
    return lines


def main(argv=None):
    return run_post("power_down_post", WAVE_FILE, figures, sys.argv[1:] if argv is None else argv)


if __name__ == "__main__":
    sys.exit(main())
