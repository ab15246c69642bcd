#==============================================================================
# wave_cases.py  synthetic DAC waveforms in ngspice wrdata form
#==============================================================================

import numpy as np

VDD = 1.8
PERIOD = 10e-9
EDGE = 0.2e-9
STEP = 0.1e-9
RELEASE = 200e-9
BITS = ["code7", "code6", "code5", "code4", "code3", "code2", "code1", "code0"]


def ramp(time, start, low, high):
    return low + (high - low) * np.clip((time - start) / EDGE, 0.0, 1.0)


def clock(time):
    """Rising edges at 5 ns past each multiple of 10 ns, as in the benches."""
    phase = (time - PERIOD / 2) % PERIOD
    rising = np.clip(phase / EDGE, 0.0, 1.0)
    falling = np.clip(1.0 - (phase - PERIOD / 2) / EDGE, 0.0, 1.0)
    return VDD * np.where(phase < PERIOD / 2, rising, falling)


def logic(time, loads):
    """Logic columns for loads given as (clock edge time, code, fast)."""
    columns = {
        "clk": clock(time),
        "rst_n": ramp(time, RELEASE, 0.0, VDD),
        "load": np.zeros_like(time),
        "fast": np.zeros_like(time),
        "vdd": np.full_like(time, VDD),
    }
    for name in BITS:
        columns[name] = np.zeros_like(time)

    for edge, code, fast in loads:
        change = edge - PERIOD / 2
        columns["load"] += ramp(time, change, 0.0, VDD) - ramp(time, change + PERIOD, 0.0, VDD)
        after = time >= change
        columns["fast"][after] = VDD * fast
        for index, name in enumerate(BITS):
            columns[name][after] = VDD * ((code >> (7 - index)) & 1)
    return columns


def grid(end, step=STEP):
    return np.arange(0.0, end, step)


def write(path, time, out, columns, drop=()):
    names = ["out", "clk", "rst_n", "load", "fast"] + BITS + ["vdd"]
    names = [name for name in names if name not in drop]
    table = np.column_stack([time, out] + [columns[name] for name in names[1:]])
    header = " ".join(["time"] + [f"v({name})" for name in names])
    np.savetxt(path, table, fmt="%.8e", header=header, comments="")
    return path
