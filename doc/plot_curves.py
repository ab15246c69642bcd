#!/usr/bin/env python3
#==============================================================================
# plot_curves.py  datasheet curves from sign-off bench runs
#==============================================================================

import argparse
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

# The model package sits at the project root, which is not on the path when
# the script is run from doc/.
ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from model import ladder, linearity_post, settle_post
from model.linearity_post import SweepError
from model.waveform import WaveformError, decode_loads, hold_ends, read_wrdata

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

WIDTH_IN     = 6.4
HEIGHT_IN    = 4.0
DPI          = 100
LSB_V        = linearity_post.LSB_V
BAND_V       = settle_post.BAND
SPAN         = 300e-9       # shown after each load edge
LEAD         = 20e-9        # shown before it
ERROR_RANGE  = 8e-3         # settling error axis, either side
MIN_POINTS   = 20
MODES        = {1: "fast", 0: "low-power"}
COLOURS      = {1: "tab:blue", 0: "tab:orange"}
LOOP_CODES   = (0, 255)
NOISE_CODES  = (0, 128, 255)
LINE_STYLES  = ["-", "--", ":"]


class PlotError(Exception):
    pass


@dataclass
class Step:
    direction: str
    fast: int
    time: np.ndarray
    out: np.ndarray
    final: float
    seconds: float


#------------------------------------------------------------------------------
# Run folders
#------------------------------------------------------------------------------

def run_folder(runs, bench, corner):
    """Folder of one bench run, from a shared or a per-bench --out of signoff sim."""
    runs = Path(runs)
    candidates = [runs / "spec" / bench / corner, runs / bench / "spec" / bench / corner]
    for folder in candidates:
        if folder.is_dir():
            return folder
    raise PlotError(f"no run of {bench} at {corner} in {' or '.join(map(str, candidates))}")


def core_source(folder):
    """Whether the run simulated the extracted wl_ota or its schematic."""
    cells = Path(folder) / "cells.spice"
    if not cells.is_file():
        raise PlotError(f"{cells} is missing")
    lines = [line.strip() for line in cells.read_text().splitlines()]
    if any(line.startswith("* wl_ota, extracted") for line in lines):
        return "extracted core"
    if "* wl_ota" in lines:
        return "schematic core"
    raise PlotError(f"{cells} holds no wl_ota")


def read_table(path, names):
    """Columns of a wrdata file whose header is exactly names, scale first."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path} is missing")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines or lines[0] != list(names):
        found = " ".join(lines[0]) if lines else "nothing"
        raise PlotError(f"{path} has columns {found}, expected {' '.join(names)}")
    if len(lines) - 1 < MIN_POINTS:
        raise PlotError(f"{path} has {len(lines) - 1} rows, expected at least {MIN_POINTS}")

    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(names):
            raise PlotError(f"{path} line {number} has {len(fields)} fields, expected {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise PlotError(f"{path} line {number} is not numeric") from None

    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise PlotError(f"{path} holds a value that is not finite")
    if np.any(np.diff(table[:, 0]) <= 0):
        raise PlotError(f"{path} {names[0]} does not increase")
    return {name: table[:, index] for index, name in enumerate(names)}


#------------------------------------------------------------------------------
# Figures from the data
#------------------------------------------------------------------------------

def linearity(levels):
    """Endpoint-corrected DNL and INL in LSB, as the linearity bench defines them."""
    levels = np.asarray(levels, dtype=float)
    if levels.shape != (linearity_post.CODES,):
        raise PlotError(f"expected {linearity_post.CODES} levels, got shape {levels.shape}")
    figures = ladder.linearity(levels, lsb_v=LSB_V)
    return figures["dnl"][0], figures["inl"][0]


def step_traces(columns, fast, span=SPAN, lead=LEAD):
    """Every code step of a settling run, timed from its loading CLK edge."""
    loads = decode_loads(columns)
    if len(loads) < 2:
        raise PlotError("fewer than two codes were loaded")
    modes = {load.fast for load in loads}
    if modes != {fast}:
        raise PlotError(f"the run is in mode fast={sorted(modes)}, expected fast={fast}")

    time, out = columns["time"], columns["out"]
    steps = []
    for previous, load, end in zip(loads, loads[1:], hold_ends(columns, loads)[1:]):
        seconds, final = settle_post.step_time(columns, previous, load, end)
        shown = (time >= load.time - lead) & (time <= min(end, load.time + max(span, 1.25 * seconds)))
        direction = "rise" if load.code > previous.code else "fall"
        steps.append(Step(direction, load.fast, time[shown] - load.time, out[shown], final, seconds))

    for direction in ("rise", "fall"):
        if not any(step.direction == direction for step in steps):
            raise PlotError(f"no {direction} step was found")
    return steps


#------------------------------------------------------------------------------
# Plots
#------------------------------------------------------------------------------

def new_figure(rows, columns, title, **options):
    figure, axes = plt.subplots(rows, columns, figsize=(WIDTH_IN, HEIGHT_IN), dpi=DPI,
                                squeeze=False, **options)
    figure.suptitle(title, fontsize=10)
    for axis in axes.flat:
        axis.tick_params(labelsize=8)
        axis.grid(True, which="major", linewidth=0.4, alpha=0.6)
    return figure, axes


def plot_transfer(runs, corner):
    folder = run_folder(runs, "linearity", corner)
    levels = linearity_post.read_sweep(folder / linearity_post.SWEEP_FILE)
    dnl, inl = linearity(levels)
    codes = np.arange(linearity_post.CODES)

    figure, axes = new_figure(1, 2, f"linearity, {corner}, {core_source(folder)}, fast mode")
    transfer, error = axes[0]

    transfer.plot(codes, levels, color="tab:blue", linewidth=1.2)
    transfer.set_xlabel("code", fontsize=9)
    transfer.set_ylabel("OUT (V)", fontsize=9)
    transfer.set_xlim(0, 255)

    error.plot(codes, inl, color="tab:blue", linewidth=1.0, label="INL", zorder=3)
    error.step(codes[1:], dnl, where="mid", color="tab:orange", linewidth=0.8, label="DNL")
    error.axhline(0, color="black", linewidth=0.5)
    error.set_xlabel("code", fontsize=9)
    error.set_ylabel("INL, DNL (LSB)", fontsize=9)
    error.set_xlim(0, 255)
    largest = max(np.max(np.abs(inl)), np.max(np.abs(dnl)))
    error.set_ylim(-max(0.1, 1.2 * largest), max(0.1, 1.2 * largest))
    error.legend(fontsize=8, loc="best")
    return figure


def plot_settling(runs, corner):
    found = []
    sources = set()
    for bench, fast in (("settle_fast", 1), ("settle_low_power", 0)):
        folder = run_folder(runs, bench, corner)
        sources.add(core_source(folder))
        columns = read_wrdata(folder / settle_post.WAVE_FILE, required=["out"])
        found += step_traces(columns, fast)
    if len(sources) != 1:
        raise PlotError("the settling runs used different cores")

    title = f"settle_fast and settle_low_power, {corner}, {sources.pop()}, 4 pF"
    figure, axes = new_figure(2, 2, title, sharex="col", height_ratios=[3, 2])
    for column, direction in enumerate(("rise", "fall")):
        level, error = axes[0][column], axes[1][column]
        for step in (step for step in found if step.direction == direction):
            colour = COLOURS[step.fast]
            label = f"{MODES[step.fast]}, {step.seconds * 1e9:.0f} ns"
            level.plot(step.time * 1e9, step.out, color=colour, linewidth=1.0, label=label)
            error.plot(step.time * 1e9, (step.out - step.final) * 1e3, color=colour, linewidth=1.0)
            error.axvline(step.seconds * 1e9, color=colour, linewidth=0.8, linestyle="--")

        error.axhspan(-BAND_V * 1e3, BAND_V * 1e3, color="tab:green", alpha=0.2, linewidth=0,
                      label=f"\u00b1{BAND_V * 1e3:g} mV")
        error.set_ylim(-ERROR_RANGE * 1e3, ERROR_RANGE * 1e3)
        error.set_xlabel("time from load edge (ns)", fontsize=9)
        level.set_title(f"code {'0 to 255' if direction == 'rise' else '255 to 0'}", fontsize=9)
        level.legend(fontsize=7, loc="center right")
    axes[1][1].plot([], [], color="grey", linewidth=0.8, linestyle="--", label="settled")
    axes[1][1].legend(fontsize=7, loc="upper right")
    axes[0][0].set_ylabel("OUT (V)", fontsize=9)
    axes[1][0].set_ylabel("OUT - final (mV)", fontsize=9)
    return figure


def plot_loop_gain(runs, corner):
    folder = run_folder(runs, "loop_gain", corner)
    figure, axes = new_figure(2, 1, f"loop_gain, {corner}, {core_source(folder)}, 4 pF", sharex=True)
    magnitude, phase = axes[0][0], axes[1][0]

    for fast in MODES:
        for code, style in zip(LOOP_CODES, LINE_STYLES):
            table = read_table(folder / f"loop_gain_fast{fast}_code{code}.txt",
                               ["frequency", "loop_db", "loop_deg"])
            label = f"{MODES[fast]}, code {code}"
            options = dict(color=COLOURS[fast], linestyle=style, linewidth=1.0)
            magnitude.semilogx(table["frequency"], table["loop_db"], label=label, **options)
            phase.semilogx(table["frequency"], table["loop_deg"], **options)

    magnitude.axhline(0, color="black", linewidth=0.5)
    phase.axhline(-180, color="black", linewidth=0.5)
    magnitude.set_ylabel("loop gain (dB)", fontsize=9)
    phase.set_ylabel("phase (deg)", fontsize=9)
    phase.set_xlabel("frequency (Hz)", fontsize=9)
    phase.set_yticks(np.arange(-270, 1, 45))
    magnitude.legend(fontsize=7, loc="lower left")
    return figure


def plot_noise(runs, corner):
    folder = run_folder(runs, "noise", corner)
    figure, axes = new_figure(1, 1, f"noise, {corner}, {core_source(folder)}, OUT into 4 pF")
    axis = axes[0][0]

    for fast in MODES:
        for code, style in zip(NOISE_CODES, LINE_STYLES):
            table = read_table(folder / f"noise_fast{fast}_code{code}.txt",
                               ["frequency", "onoise_spectrum"])
            if np.any(table["onoise_spectrum"] <= 0):
                raise PlotError(f"noise density of fast={fast}, code {code} is not positive")
            axis.loglog(table["frequency"], table["onoise_spectrum"] * 1e9, color=COLOURS[fast],
                        linestyle=style, linewidth=1.0, label=f"{MODES[fast]}, code {code}")

    axis.grid(True, which="minor", linewidth=0.2, alpha=0.4)
    axis.set_xlabel("frequency (Hz)", fontsize=9)
    axis.set_ylabel("output noise (nV/\u221aHz)", fontsize=9)
    axis.legend(fontsize=7, ncol=2, loc="upper right")
    return figure


PLOTS = {
    "transfer":  plot_transfer,
    "settling":  plot_settling,
    "loop_gain": plot_loop_gain,
    "noise":     plot_noise,
}


#------------------------------------------------------------------------------
# Command line
#------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="datasheet curves from signoff sim runs")
    parser.add_argument("runs", help="--out folder of signoff sim")
    parser.add_argument("plot", choices=sorted(PLOTS))
    parser.add_argument("output", help="PNG to write")
    parser.add_argument("--corner", default="tt")
    args = parser.parse_args(argv)

    try:
        figure = PLOTS[args.plot](args.runs, args.corner)
    except (PlotError, SweepError, WaveformError) as error:
        print(f"plot_curves: {args.plot}: {error}", file=sys.stderr)
        return 1

    # Write beside the target and rename, so a failed write never leaves a PNG
    # that make takes as up to date.
    figure.tight_layout()
    partial = f"{args.output}.partial"
    figure.savefig(partial, format="png", dpi=DPI, metadata={"Software": None})
    plt.close(figure)
    os.replace(partial, args.output)
    return 0


if __name__ == "__main__":
    sys.exit(main())
