#==============================================================================
# linearity_post.py  static linearity of a 256-code sweep
#==============================================================================

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

from model import ladder
from model.ladder import CODES, DNL_LIMIT, INL_LIMIT, LSB_V, ZERO_V

SWEEP_FILE = "linearity_out.txt"
LOW_POWER_FILE = "linearity_low_power.txt"
HELD_CODES = (0, 128, 255)


class SweepError(Exception):
    pass


#------------------------------------------------------------------------------
# Reading
#------------------------------------------------------------------------------

def _number(text, path, line_number):
    try:
        value = float(text)
    except ValueError:
        raise SweepError(f"{path}:{line_number}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise SweepError(f"{path}:{line_number}: '{text}' is not finite")
    return value


def read_sweep(path, codes=range(CODES)):
    """Return the output levels of a wrdata file (code, level), which must
    hold exactly the given codes in order."""
    path = Path(path)
    if not path.is_file():
        raise SweepError(f"{path}: no sweep file")
    codes = list(codes)

    lines = [line.split() for line in path.read_text().splitlines()]
    rows = [(number, fields) for number, fields in enumerate(lines, 1) if fields]
    if rows and rows[0][1] == ["code", "out"]:
        rows = rows[1:]

    if len(rows) != len(codes):
        raise SweepError(f"{path}: {len(rows)} codes, expected {len(codes)}")

    levels = np.empty(len(codes))
    for index, (number, fields) in enumerate(rows):
        if len(fields) != 2:
            raise SweepError(f"{path}:{number}: expected code and level, got {' '.join(fields)}")
        code = _number(fields[0], path, number)
        if code != codes[index]:
            raise SweepError(f"{path}:{number}: code {fields[0]} out of order, expected {codes[index]}")
        levels[index] = _number(fields[1], path, number)

    # The deck presets every level to -1 V, so a code whose operating point
    # failed shows up here instead of passing as a plausible voltage.
    unsolved = np.flatnonzero(levels < 0)
    if unsolved.size:
        raise SweepError(f"{path}: no operating point at codes {unsolved.tolist()}")
    return levels


#------------------------------------------------------------------------------
# Figures
#------------------------------------------------------------------------------

def analyse(levels, zero_v=ZERO_V, lsb_v=LSB_V):
    """Figures of one sweep. A falling or flat transfer has no endpoint LSB,
    so the ideal LSB keeps DNL and INL honest instead of mirroring the curve."""
    levels = np.asarray(levels, dtype=float)
    if levels.shape != (CODES,):
        raise SweepError(f"expected {CODES} levels, got shape {levels.shape}")

    figures = ladder.linearity(levels, zero_v, lsb_v)
    dnl, inl = figures["dnl"][0], figures["inl"][0]
    dnl_max, inl_max = float(figures["dnl_max"][0]), float(figures["inl_max"][0])

    return {
        "nonmonotonic_steps": int(figures["nonmonotonic"][0]),
        "offset_lsb":         float(figures["offset_lsb"][0]),
        "gain_error_lsb":     float(figures["gain_error_lsb"][0]),
        "dnl_max_lsb":        dnl_max,
        "inl_max_lsb":        inl_max,
        "dnl_127_128_lsb":    float(dnl[127]),
        "dnl_63_64_lsb":      float(dnl[63]),
        "linear_ok":          int(dnl_max <= DNL_LIMIT and inl_max <= INL_LIMIT),
    }


def mode_figures(levels, low_power, zero_v=ZERO_V, lsb_v=LSB_V):
    """Low-power offset and gain error, and the shift from low-power to fast
    mode at each held code, from the fast sweep and the low-power levels."""
    fast = np.asarray(levels, dtype=float)[list(HELD_CODES)]
    low_power = np.asarray(low_power, dtype=float)
    if low_power.shape != fast.shape:
        raise SweepError(f"expected {len(HELD_CODES)} low-power levels, got shape {low_power.shape}")
    shift = (fast - low_power) * 1e3
    figures = {
        "offset_low_power_lsb":     float((low_power[0] - zero_v) / lsb_v),
        "gain_error_low_power_lsb": float((low_power[-1] - low_power[0]) / lsb_v - (CODES - 1)),
    }
    for code, value in zip(HELD_CODES, shift):
        figures[f"mode_shift_code_{code}_mv"] = float(value)
    worst = int(np.argmax(np.abs(shift)))
    figures["mode_shift_mv"] = float(shift[worst])
    figures["mode_shift_lsb"] = float(shift[worst] / (lsb_v * 1e3))
    return figures


#------------------------------------------------------------------------------
# Command line
#------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="static linearity of a code sweep")
    parser.add_argument("--file", help=f"sweep file (default: $SIGNOFF_DIR/{SWEEP_FILE})")
    parser.add_argument("--zero", type=float, default=ZERO_V, help="ideal level at code 0 (V)")
    parser.add_argument("--lsb", type=float, default=LSB_V, help="ideal step (V)")
    parser.add_argument("--low-power", help=f"low-power levels (default: {LOW_POWER_FILE} beside the sweep)")
    args = parser.parse_args(argv)

    if args.file:
        path = Path(args.file)
    elif os.environ.get("SIGNOFF_DIR"):
        path = Path(os.environ["SIGNOFF_DIR"]) / SWEEP_FILE
    else:
        print("linearity_post: no --file and no SIGNOFF_DIR", file=sys.stderr)
        return 2
    low_power_path = Path(args.low_power) if args.low_power else path.with_name(LOW_POWER_FILE)

    try:
        levels = read_sweep(path)
        figures = analyse(levels, args.zero, args.lsb)
        low_power = read_sweep(low_power_path, HELD_CODES)
        if np.any(low_power < 0):
            raise SweepError(f"{low_power_path}: no operating point at a low-power code")
        figures.update(mode_figures(levels, low_power, args.zero, args.lsb))
    except SweepError as error:
        print(f"linearity_post: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.7g}" if isinstance(value, float) else f"{name} = {value}")
    print(f"level_low_v = {levels[0]:.7g}")
    print(f"level_high_v = {levels[-1]:.7g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
