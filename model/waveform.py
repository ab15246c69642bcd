#==============================================================================
# waveform.py  wrdata reading and register load decoding
#==============================================================================

import math
import os
import sys
from dataclasses import dataclass

import numpy as np

CODE_BITS = ["code7", "code6", "code5", "code4", "code3", "code2", "code1", "code0"]
LOGIC_SIGNALS = ["clk", "rst_n", "load", "fast"] + CODE_BITS

# Holds are judged up to 1 ns before the next loading edge, ahead of any
# response to that edge.
GUARD = 1e-9


class WaveformError(Exception):
    pass


@dataclass
class Load:
    time: float
    code: int
    fast: int


#------------------------------------------------------------------------------
# Reading
#------------------------------------------------------------------------------

def column_name(label):
    """v(out) and V(OUT) both give out; currents keep their i(...) form."""
    name = label.strip().lower()
    if name.startswith("v(") and name.endswith(")"):
        name = name[2:-1]
    return name


def read_wrdata(path, required=()):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    if not os.path.isfile(path):
        raise WaveformError(f"{path} is missing")
    with open(path) as handle:
        lines = [line for line in handle.read().splitlines() if line.strip()]
    if len(lines) < 3:
        raise WaveformError(f"{path} holds no waveform")

    names = [column_name(label) for label in lines[0].split()]
    if not names or names[0] != "time":
        raise WaveformError(f"{path} does not start with a time column")
    if len(set(names)) != len(names):
        raise WaveformError(f"{path} repeats a column name")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise WaveformError(f"{path} line {number} has {len(fields)} fields, expected {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise WaveformError(f"{path} line {number} is not numeric")

    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise WaveformError(f"{path} holds a value that is not finite")
    time = table[:, 0]
    if np.any(np.diff(time) < 0) or time[-1] <= time[0]:
        raise WaveformError(f"{path} time does not increase")

    columns = {name: table[:, index] for index, name in enumerate(names)}
    missing = [name for name in required if name not in columns]
    if missing:
        raise WaveformError(f"{path} lacks {', '.join(missing)}")
    return columns


#------------------------------------------------------------------------------
# Sampling
#------------------------------------------------------------------------------

def value_at(columns, name, when):
    time = columns["time"]
    if when < time[0] or when > time[-1]:
        raise WaveformError(f"{name} has no sample at {when:.4g} s")
    return float(np.interp(when, time, columns[name]))


def rising_crossings(time, signal, level):
    """Times at which the signal rises through level, linearly interpolated."""
    below = signal < level
    index = np.nonzero(below[:-1] & ~below[1:])[0]
    times = []
    for i in index:
        span = signal[i + 1] - signal[i]
        fraction = (level - signal[i]) / span if span else 0.0
        times.append(time[i] + fraction * (time[i + 1] - time[i]))
    return times


def falling_crossings(time, signal, level):
    """Times at which the signal falls through level, linearly interpolated."""
    return rising_crossings(time, -signal, -level)


def supply_level(columns):
    vdd = float(np.max(columns["vdd"]))
    if vdd < 1.0:
        raise WaveformError(f"VDD never rises above 1 V (highest {vdd:.3g} V)")
    return vdd


def decode_loads(columns):
    """Codes and modes taken at each rising CLK edge with LOAD high and RST_N released.

    Repeated loads of the same code and mode merge into the first, so a hold
    is the time from a load until the code or mode next changes.
    """
    missing = [name for name in LOGIC_SIGNALS + ["vdd"] if name not in columns]
    if missing:
        raise WaveformError(f"waveform lacks {', '.join(missing)}")

    half = 0.5 * supply_level(columns)
    loads = []
    for edge in rising_crossings(columns["time"], columns["clk"], half):
        if value_at(columns, "rst_n", edge) < half or value_at(columns, "load", edge) < half:
            continue
        code = 0
        for name in CODE_BITS:
            code = 2 * code + int(value_at(columns, name, edge) > half)
        fast = int(value_at(columns, "fast", edge) > half)
        if loads and loads[-1].code == code and loads[-1].fast == fast:
            continue
        loads.append(Load(edge, code, fast))
    return loads


def hold_ends(columns, loads):
    """End of each hold: just before the next load, or the end of the run."""
    ends = [load.time - GUARD for load in loads[1:]]
    ends.append(float(columns["time"][-1]))
    return ends


def signoff_file(name):
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise WaveformError("SIGNOFF_DIR is not set")
    return os.path.join(folder, name)


def format_number(value):
    if isinstance(value, int):
        return str(value)
    if math.isnan(value):
        raise WaveformError("a figure is not a number")
    return f"{value:.6g}"


def run_post(tool, wave_file, lines_of, argv):
    """Print the figures that lines_of makes from the run's waveform; 1 on any fault."""
    try:
        path = argv[0] if argv else signoff_file(wave_file)
        for line in lines_of(read_wrdata(path, required=["out"])):
            print(line)
    except WaveformError as error:
        print(f"{tool}: {error}", file=sys.stderr)
        return 1
    return 0
