#==============================================================================
# top_post.py  whole-DAC function check from the top waveform
#==============================================================================

import sys

from model.waveform import (GUARD, WaveformError, decode_loads, format_number, hold_ends,
                            rising_crossings, run_post, supply_level, value_at)

LSB = 0.4 / 128
ZERO_LEVEL = 0.4
ENDPOINT_LSB = 16
LINE_LSB = 1
MIN_HOLD = {1: 100e-9, 0: 400e-9}
MODE_NAME = {1: "fast", 0: "low_power"}
WAVE_FILE = "top_wave.txt"


def ideal(code):
    return ZERO_LEVEL + code * LSB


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


#------------------------------------------------------------------------------
# Report
#------------------------------------------------------------------------------

def report(results, reset):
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
    value, wrong = reset
    lines.append(f"reset_out_v = {format_number(value)}")
    lines.append(f"reset_wrong = {int(wrong)}")
    lines.append(f"codes_wrong = {sum(1 for *_, wrong in results if wrong)}")
    return lines


def figures(columns):
    loads, _, lines, results = check(columns)
    return report(results, check_reset(columns, loads, lines))


def main(argv=None):
    return run_post("top_post", WAVE_FILE, figures, sys.argv[1:] if argv is None else argv)


if __name__ == "__main__":
    sys.exit(main())
