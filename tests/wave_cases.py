#==============================================================================
# wave_cases.py  synthetic DAC waveforms in ngspice wrdata form
#==============================================================================

import os
import sys

import numpy as np

VDD = 1.8
LSB = 0.4 / 128
PERIOD = 10e-9
EDGE = 0.2e-9
STEP = 0.1e-9
RELEASE = 200e-9
RAMP = 100e-9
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
        "vdd": VDD * np.clip(time / RAMP, 0.0, 1.0),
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


def sparse_grid(end):
    """Samples at every logic breakpoint and every 5 ns, for case files kept in the tree."""
    coarse = np.arange(0.0, end, PERIOD / 2)
    return np.unique(np.concatenate((coarse, coarse + EDGE)))


def write(path, time, out, columns, drop=(), digits=9, extra=()):
    names = ["out", "clk", "rst_n", "load", "fast"] + BITS + ["vdd"] + list(extra)
    names = [name for name in names if name not in drop]
    table = np.column_stack([time, out] + [columns[name] for name in names[1:]])
    header = " ".join(["time"] + [f"v({name})" for name in names])
    np.savetxt(path, table, fmt=f"%.{digits}g", header=header, comments="")
    return path


#------------------------------------------------------------------------------
# Case files
#------------------------------------------------------------------------------

def steps(time, loads, start, level_of, taus):
    """Single-pole steps from start to level_of(code) at each load."""
    out = np.full_like(time, start)
    level = start
    for (edge, code, _), tau in zip(loads, taus):
        target = level_of(code)
        after = time >= edge
        out[after] = target + (level - target) * np.exp(-(time[after] - edge) / tau)
        level = target
    return out


def write_cases(folder):
    # codes 0, 255 and 0 in fast mode with 100 ns holds
    loads = [(305e-9, 0, 1), (405e-9, 255, 1), (505e-9, 0, 1)]
    time = sparse_grid(605e-9)
    columns = logic(time, loads)
    write(os.path.join(folder, "settle_flat_low.txt"), time, np.full_like(time, 0.4), columns, digits=6)
    write(os.path.join(folder, "settle_flat_rail.txt"), time, np.full_like(time, VDD), columns, digits=6)
    half = steps(time, loads, 0.4, lambda code: 0.4 + code * LSB / 2, [10e-9] * 3)
    write(os.path.join(folder, "settle_half_step.txt"), time, half, columns, digits=6)

    # reset level at code 255, then fast 255, 0, 255, low-power 0, 255 and
    # the mode alone at code 255, high and back
    loads, start = [], 705e-9
    for code, fast in [(255, 1), (0, 1), (255, 1), (0, 0), (255, 0), (255, 1), (255, 0)]:
        loads.append((start, code, fast))
        start += 150e-9 if fast else 500e-9
    time = sparse_grid(start)
    out = steps(time, loads, 0.4 + 255 * LSB, lambda code: 0.4 + code * LSB,
                [5e-9 if fast else 20e-9 for *_, fast in loads])
    write(os.path.join(folder, "top_reset_255.txt"), time, out, logic(time, loads), digits=6)


if __name__ == "__main__":
    write_cases(sys.argv[1])
