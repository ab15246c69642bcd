#==============================================================================
# top_post.py  whole-DAC function check from the top waveform
#==============================================================================

import sys

import numpy as np

from model.settle_post import LSB, SETTLED_SHARE, entry_time, ideal, step_time
from model.waveform import (GUARD, Load, WaveformError, decode_loads, format_number, hold_ends,
                            rising_crossings, run_post, supply_level, value_at)

ENDPOINT_LSB = 16
LINE_LSB = 1
MIN_HOLD = {1: 100e-9, 0: 400e-9}
MODE_NAME = {1: "fast", 0: "low_power"}
POWERED = 0.9
WAVE_FILE = "top_wave.txt"


#------------------------------------------------------------------------------
# Checks
#------------------------------------------------------------------------------

def settled_samples(columns, loads):
    """Output at the end of each hold, or None where the hold is too short to judge."""
    samples = []
    for load, end in zip(loads, hold_ends(columns, loads)):
        if end - load.time < MIN_HOLD[load.fast]:
            samples.append(None)
        else:
            samples.append(value_at(columns, "out", end))
    return samples


def endpoint_line(loads, samples, fast):
    """Slope and offset through this mode's outputs at codes 0 and 255, or None."""
    ends = {}
    for load, value in zip(loads, samples):
        if load.fast != fast or load.code not in (0, 255) or value is None:
            continue
        if abs(value - ideal(load.code)) > ENDPOINT_LSB * LSB:
            continue
        ends.setdefault(load.code, value)
    if 0 not in ends or 255 not in ends:
        return None
    return ends[0], (ends[255] - ends[0]) / 255


def check(columns):
    loads = decode_loads(columns)
    if not loads:
        raise WaveformError("no code was loaded through the register")
    samples = settled_samples(columns, loads)
    lines = {fast: endpoint_line(loads, samples, fast) for fast in (0, 1)}

    results = []
    for load, value in zip(loads, samples):
        line = lines[load.fast]
        if value is None or line is None:
            results.append((load, value, None, True))
            continue
        offset, slope = line
        error = (value - (offset + slope * load.code)) / LSB
        wrong = abs(error) > LINE_LSB
        if load.code in (0, 255) and abs(value - ideal(load.code)) > ENDPOINT_LSB * LSB:
            wrong = True
        results.append((load, value, error, wrong))
    return loads, samples, lines, results


def check_reset(columns, loads, lines):
    """Output just before the first load, which must be code 0 in the low-power mode."""
    half = 0.5 * supply_level(columns)
    releases = rising_crossings(columns["time"], columns["rst_n"], half)
    if not releases or releases[0] >= loads[0].time:
        raise WaveformError("RST_N is not released before the first load")
    value = value_at(columns, "out", loads[0].time - GUARD)
    if loads[0].time - releases[0] < MIN_HOLD[0]:
        return value, True
    line = lines[0]
    if line is None:
        return value, abs(value - ideal(0)) > ENDPOINT_LSB * LSB
    return value, abs(value - line[0]) > LINE_LSB * LSB


def power_up(columns, loads):
    """Time from VDD at 90% of its final value until OUT stays at its reset level.

    The reset level is OUT just before the first load. A power-up that ends
    in the last quarter of that window leaves the reset state unjudged, so it
    is returned as unsettled.
    """
    time, vdd = columns["time"], columns["vdd"]
    threshold = POWERED * vdd[-1]
    if vdd[0] >= threshold:
        raise WaveformError("VDD does not ramp up from below 90% of its final value")
    powered = rising_crossings(time, vdd, threshold)
    end = loads[0].time - GUARD
    if not powered or powered[0] >= end:
        raise WaveformError("VDD does not reach 90% of its final value before the first load")
    seconds = entry_time(time, columns["out"], powered[0], end)
    return seconds, seconds > SETTLED_SHARE * (end - powered[0])


def mode_changes(columns, loads, results, reset_wrong):
    """Settling of each load that changes the mode and the code together.

    A step that settle_post refuses is counted wrong unless a level that it
    starts or ends at is already counted, so a fault is counted once.
    """
    ends = hold_ends(columns, loads)
    wrong_before = [reset_wrong] + [wrong for *_, wrong in results]
    previous_loads = [Load(loads[0].time, 0, 0)] + loads
    found = []
    for index, (load, end) in enumerate(zip(loads, ends)):
        previous = previous_loads[index]
        if load.fast == previous.fast or load.code == previous.code:
            continue
        direction = "rise" if load.code > previous.code else "fall"
        try:
            seconds, _ = step_time(columns, previous, load, end)
            found.append((direction, seconds, False))
        except WaveformError as error:
            counted = wrong_before[index] or results[index][3]
            found.append((direction, None, not counted))
            print(f"top_post: mode change refused, {error}", file=sys.stderr)

    for direction in ("rise", "fall"):
        if not any(step[0] == direction for step in found):
            raise WaveformError(f"no load changes the mode on a {direction} step")
    return found


def mode_only(columns, loads):
    """Disturbance of OUT after each load that changes the mode alone.

    The disturbance is the largest excursion from the level held before the
    load, with its sign, and the recovery is the time until OUT stays within
    1.6 mV of its level at the end of the hold."""
    ends = hold_ends(columns, loads)
    found = []
    for previous, load, end in zip(loads, loads[1:], ends[1:]):
        if load.code != previous.code or load.fast == previous.fast:
            continue
        held = value_at(columns, "out", load.time - GUARD)
        window = (columns["time"] >= load.time) & (columns["time"] <= end)
        if np.count_nonzero(window) < 3:
            raise WaveformError(f"the hold from {load.time:.4g} s has too few samples")
        excursion = columns["out"][window] - held
        peak = float(excursion[np.argmax(np.abs(excursion))])
        recovery = entry_time(columns["time"], columns["out"], load.time, end)
        found.append(("rise" if load.fast else "fall", peak, recovery))

    for direction in ("rise", "fall"):
        if not any(step[0] == direction for step in found):
            raise WaveformError(f"no load sets FAST {'high' if direction == 'rise' else 'low'} alone")
    return found


#------------------------------------------------------------------------------
# Report
#------------------------------------------------------------------------------

def report(results, reset, powerup, changes, alone):
    lines = []
    worst = None
    for load, value, error, wrong in results:
        prefix = f"{MODE_NAME[load.fast]}_code_{load.code}"
        if value is not None:
            lines.append(f"{prefix}_out_v = {format_number(value)}")
        if error is not None:
            lines.append(f"{prefix}_error_lsb = {format_number(error)}")
            if worst is None or abs(error) > abs(worst[2]):
                worst = (load, value, error)
        lines.append(f"{prefix}_wrong = {int(wrong)}")

    for fast in (1, 0):
        count = sum(1 for load, *_ in results if load.fast == fast)
        lines.append(f"{MODE_NAME[fast]}_codes_checked = {count}")
    lines.append(f"codes_checked = {len(results)}")
    if worst is not None:
        load, value, error = worst
        lines.append(f"worst_error_lsb = {format_number(abs(error))}")
        lines.append(f"worst_fast = {load.fast}")
        lines.append(f"worst_level_v = {format_number(value)}")

    value, reset_wrong = reset
    seconds, unsettled = powerup
    reset_wrong = reset_wrong or unsettled
    lines.append(f"reset_out_v = {format_number(value)}")
    lines.append(f"powerup_ns = {format_number(seconds * 1e9)}")
    lines.append(f"reset_wrong = {int(reset_wrong)}")

    for direction in ("rise", "fall"):
        times = [seconds for name, seconds, _ in changes if name == direction and seconds is not None]
        if times:
            lines.append(f"mode_change_{direction}_ns = {format_number(max(times) * 1e9)}")
    refused = sum(1 for *_, wrong in changes if wrong)
    lines.append(f"mode_changes_wrong = {refused}")

    for direction in ("rise", "fall"):
        steps = [(peak, seconds) for name, peak, seconds in alone if name == direction]
        peak = max((peak for peak, _ in steps), key=abs)
        lines.append(f"mode_only_{direction}_disturbance_mv = {format_number(peak * 1e3)}")
        lines.append(f"mode_only_{direction}_recovery_ns = {format_number(max(s for _, s in steps) * 1e9)}")

    wrong = sum(1 for *_, wrong in results if wrong) + int(reset_wrong) + refused
    lines.append(f"codes_wrong = {wrong}")
    return lines


def figures(columns):
    loads, _, lines, results = check(columns)
    reset = check_reset(columns, loads, lines)
    powerup = power_up(columns, loads)
    changes = mode_changes(columns, loads, results, reset[1] or powerup[1])
    alone = mode_only(columns, loads)
    return report(results, reset, powerup, changes, alone)


def main(argv=None):
    return run_post("top_post", WAVE_FILE, figures, sys.argv[1:] if argv is None else argv)


if __name__ == "__main__":
    sys.exit(main())
