#==============================================================================
# test_plot_curves.py  datasheet curves from known bench data
#==============================================================================

import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

from model import linearity_post
from model.waveform import GUARD, WaveformError, read_wrdata
from tests import wave_cases

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("plot_curves", ROOT / "doc" / "plot_curves.py")
plot_curves = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(plot_curves)

LSB = 0.4 / 128
LOW, HIGH = 0.4, 0.4 + 255 * LSB
CODES = np.arange(256)
EDGES = [305e-9, 805e-9, 1305e-9]
FREQUENCY = np.logspace(0, 7, 141)
EXTRACTED = "* The cells of bench {bench}\n* wl_ota, extracted by Magic\n.subckt wl_ota A B\n.ends\n"
SCHEMATIC = "* The cells of bench {bench}\n* wl_bias\n* wl_ota\n.subckt wl_ota A B\n.ends\n"


#------------------------------------------------------------------------------
# Synthetic runs
#------------------------------------------------------------------------------

def step_wave(tau, fast=1, delay=0.0, end=1800e-9):
    """Codes 0, 255, 0 with single-pole steps that start delay after each loading edge."""
    time = wave_cases.grid(end)
    loads = [(edge, code, fast) for edge, code in zip(EDGES, (0, 255, 0))]
    out = np.full_like(time, LOW)
    previous = LOW
    for edge, code, _ in loads:
        target = LOW + code * LSB
        after = time >= edge + delay
        out[after] = target + (previous - target) * np.exp(-(time[after] - edge - delay) / tau)
        previous = target
    return time, out, wave_cases.logic(time, loads)


def write_table(path, names, columns, header=None):
    table = np.column_stack(columns)
    np.savetxt(path, table, fmt="%.10e", header=header or " ".join(names), comments="")
    return path


def bench_folder(runs, bench, cells=EXTRACTED):
    folder = runs / "spec" / bench / "tt"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "cells.spice").write_text(cells.format(bench=bench))
    return folder


def make_runs(runs):
    """A run folder of every bench the curves read, as one signoff sim --out leaves it."""
    folder = bench_folder(runs, "linearity")
    write_table(folder / "linearity_out.txt", ["code", "out"], [CODES, LOW + CODES * LSB])

    for bench, fast, tau in (("settle_fast", 1, 10e-9), ("settle_low_power", 0, 40e-9)):
        time, out, columns = step_wave(tau, fast=fast)
        wave_cases.write(bench_folder(runs, bench) / "settle_wave.txt", time, out, columns)

    folder = bench_folder(runs, "loop_gain")
    for fast in (0, 1):
        for code in (0, 255):
            gain = 1e4 / (1 + 1j * FREQUENCY / 1e3)
            write_table(folder / f"loop_gain_fast{fast}_code{code}.txt",
                        ["frequency", "loop_db", "loop_deg"],
                        [FREQUENCY, 20 * np.log10(abs(gain)), np.degrees(np.angle(gain))])

    folder = bench_folder(runs, "noise")
    for fast in (0, 1):
        for code in (0, 128, 255):
            write_table(folder / f"noise_fast{fast}_code{code}.txt", ["frequency", "onoise_spectrum"],
                        [FREQUENCY, 100e-9 * np.sqrt(1 + 1e3 / FREQUENCY)])
    return runs


def png_size(path):
    data = Path(path).read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n"
    return int.from_bytes(data[16:20], "big"), int.from_bytes(data[20:24], "big")


#------------------------------------------------------------------------------
# Linearity
#------------------------------------------------------------------------------

def test_ideal_transfer_has_no_error():
    dnl, inl = plot_curves.linearity(LOW + CODES * LSB)
    assert dnl.shape == (255,) and inl.shape == (256,)
    assert np.max(np.abs(dnl)) < 1e-9
    assert np.max(np.abs(inl)) < 1e-9


def test_one_code_high_by_half_an_lsb():
    levels = LOW + CODES * LSB
    levels[100] += 0.5 * LSB
    dnl, inl = plot_curves.linearity(levels)
    assert inl[100] == pytest.approx(0.5, abs=1e-9)
    assert dnl[99] == pytest.approx(0.5, abs=1e-9)
    assert dnl[100] == pytest.approx(-0.5, abs=1e-9)
    assert np.max(np.abs(np.delete(inl, 100))) < 1e-9


def test_gain_and_offset_are_removed():
    dnl, inl = plot_curves.linearity(0.43 + CODES * 2 * LSB)
    assert np.max(np.abs(dnl)) < 1e-9
    assert np.max(np.abs(inl)) < 1e-9


def test_bow_matches_the_signoff_figures():
    levels = LOW + CODES * LSB + 0.8 * LSB * np.sin(np.pi * CODES / 255) + 0.1 * LSB * (CODES % 2)
    dnl, inl = plot_curves.linearity(levels)
    figures = linearity_post.analyse(levels)
    assert np.max(np.abs(inl)) == pytest.approx(figures["inl_max_lsb"], rel=1e-12)
    assert np.max(np.abs(dnl)) == pytest.approx(figures["dnl_max_lsb"], rel=1e-12)
    assert dnl[127] == pytest.approx(figures["dnl_127_128_lsb"], rel=1e-12)
    assert inl[128] == pytest.approx((128 + 0.8 * math.sin(np.pi * 128 / 255)) * 255 / 255.1 - 128, abs=1e-6)


def test_short_transfer_fails():
    with pytest.raises(plot_curves.PlotError, match="256 levels"):
        plot_curves.linearity(LOW + np.arange(255) * LSB)


#------------------------------------------------------------------------------
# Settling steps
#------------------------------------------------------------------------------

def traces(tmp_path, *args, fast=1, span=plot_curves.SPAN, **options):
    path = wave_cases.write(tmp_path / "settle_wave.txt", *step_wave(*args, fast=fast, **options))
    steps = plot_curves.step_traces(read_wrdata(str(path), required=["out"]), fast, span=span)
    return {step.direction: step for step in steps}


def test_steps_are_timed_from_the_load_edge(tmp_path):
    delay, tau = 3e-9, 10e-9
    steps = traces(tmp_path, tau, delay=delay, end=1900e-9)
    assert sorted(steps) == ["fall", "rise"]

    rise, fall = steps["rise"], steps["fall"]
    assert rise.final == pytest.approx(HIGH, abs=1e-6)
    assert fall.final == pytest.approx(LOW, abs=1e-6)
    assert rise.time[0] == pytest.approx(-plot_curves.LEAD, abs=0.2e-9)
    assert rise.time[-1] == pytest.approx(plot_curves.SPAN, abs=0.2e-9)
    assert fall.time[-1] == pytest.approx(plot_curves.SPAN, abs=0.2e-9)

    # one time constant after the delay, OUT is 1/e of the step short of its end
    at = np.argmin(np.abs(rise.time - (delay + tau)))
    assert rise.out[at] - HIGH == pytest.approx(-(HIGH - LOW) / math.e, rel=0.02)
    at = np.argmin(np.abs(fall.time - (delay + tau)))
    assert fall.out[at] - LOW == pytest.approx((HIGH - LOW) / math.e, rel=0.02)
    assert rise.out[rise.time < delay] == pytest.approx(LOW, abs=1e-6)

    settled = delay + tau * math.log((HIGH - LOW) / 1.6e-3)
    assert rise.seconds == pytest.approx(settled, abs=0.3e-9)
    assert fall.seconds == pytest.approx(settled, abs=0.3e-9)


def test_trace_stops_before_the_next_load(tmp_path):
    steps = traces(tmp_path, 10e-9, span=800e-9, end=2200e-9)
    assert steps["rise"].time[-1] == pytest.approx(EDGES[2] - EDGES[1] - GUARD, abs=0.2e-9)
    assert steps["fall"].time[-1] == pytest.approx(800e-9, abs=0.2e-9)


def test_low_power_run_is_taken_as_low_power(tmp_path):
    steps = traces(tmp_path, 40e-9, fast=0)
    assert {step.fast for step in steps.values()} == {0}


def test_run_in_the_other_mode_fails(tmp_path):
    path = wave_cases.write(tmp_path / "settle_wave.txt", *step_wave(10e-9, fast=1))
    with pytest.raises(plot_curves.PlotError, match="expected fast=0"):
        plot_curves.step_traces(read_wrdata(str(path), required=["out"]), 0)


def test_wave_without_steps_fails(tmp_path):
    time, _, columns = step_wave(10e-9)
    path = wave_cases.write(tmp_path / "settle_wave.txt", time, np.full_like(time, LOW), columns)
    with pytest.raises(WaveformError, match="OUT moves"):
        plot_curves.step_traces(read_wrdata(str(path), required=["out"]), 1)


#------------------------------------------------------------------------------
# Frequency tables
#------------------------------------------------------------------------------

NAMES = ["frequency", "loop_db", "loop_deg"]


def test_table_is_read_by_name(tmp_path):
    path = write_table(tmp_path / "loop.txt", NAMES, [FREQUENCY, -FREQUENCY, 2 * FREQUENCY])
    table = plot_curves.read_table(path, NAMES)
    assert table["frequency"] == pytest.approx(FREQUENCY, rel=1e-9)
    assert table["loop_db"] == pytest.approx(-FREQUENCY, rel=1e-9)
    assert table["loop_deg"] == pytest.approx(2 * FREQUENCY, rel=1e-9)


@pytest.mark.parametrize("garble, message", [
    (lambda lines: ["frequency loop_deg loop_db"] + lines[1:],  "has columns"),
    (lambda lines: lines[:1] + ["1e3 20 x"] + lines[2:],         "line 2 is not numeric"),
    (lambda lines: lines[:5] + [" ".join(lines[5].split()[:2])] + lines[6:], "line 6 has 2 fields"),
    (lambda lines: lines[:3] + ["1e3 nan 0"] + lines[4:],        "not finite"),
    (lambda lines: lines[:1] + lines[1:][::-1],                  "does not increase"),
    (lambda lines: lines[:10],                                   "9 rows"),
    (lambda lines: [],                                           "has columns nothing"),
])
def test_garbled_table_fails(tmp_path, garble, message):
    path = write_table(tmp_path / "loop.txt", NAMES, [FREQUENCY, -FREQUENCY, FREQUENCY])
    lines = path.read_text().splitlines()
    path.write_text("\n".join(garble(lines)) + "\n")
    with pytest.raises(plot_curves.PlotError, match=message):
        plot_curves.read_table(path, NAMES)


def test_missing_table_fails(tmp_path):
    with pytest.raises(plot_curves.PlotError, match="is missing"):
        plot_curves.read_table(tmp_path / "loop.txt", NAMES)


#------------------------------------------------------------------------------
# Whole plots
#------------------------------------------------------------------------------

@pytest.mark.parametrize("plot", ["transfer", "settling", "loop_gain", "noise"])
def test_plot_is_written(tmp_path, plot):
    runs = make_runs(tmp_path / "runs")
    output = tmp_path / f"{plot}.png"
    assert plot_curves.main([str(runs), plot, str(output)]) == 0
    assert png_size(output) == (640, 400)
    assert output.stat().st_size < 100_000
    assert not list(tmp_path.glob("*.partial"))


def test_core_is_named_from_the_run(tmp_path):
    runs = tmp_path / "runs"
    assert plot_curves.core_source(bench_folder(runs, "noise")) == "extracted core"
    assert plot_curves.core_source(bench_folder(runs, "loop_gain", SCHEMATIC)) == "schematic core"
    with pytest.raises(plot_curves.PlotError, match="holds no wl_ota"):
        plot_curves.core_source(bench_folder(runs, "top", "* The cells of bench top\n"))


def test_per_bench_folders_are_found(tmp_path):
    folder = bench_folder(tmp_path / "noise", "noise")
    assert plot_curves.run_folder(tmp_path, "noise", "tt") == folder


@pytest.mark.parametrize("plot, removed", [
    ("transfer",  "spec/linearity/tt/linearity_out.txt"),
    ("transfer",  "spec/linearity/tt/cells.spice"),
    ("settling",  "spec/settle_low_power/tt/settle_wave.txt"),
    ("loop_gain", "spec/loop_gain/tt/loop_gain_fast0_code255.txt"),
    ("noise",     "spec/noise/tt/noise_fast1_code128.txt"),
    ("noise",     "spec/noise"),
])
def test_missing_input_fails_without_a_plot(tmp_path, capsys, plot, removed):
    runs = make_runs(tmp_path / "runs")
    target = runs / removed
    if target.is_dir():
        for path in sorted(target.rglob("*"), reverse=True):
            path.unlink() if path.is_file() else path.rmdir()
        target.rmdir()
    else:
        target.unlink()

    output = tmp_path / f"{plot}.png"
    assert plot_curves.main([str(runs), plot, str(output)]) == 1
    assert not output.exists()
    assert capsys.readouterr().err.startswith(f"plot_curves: {plot}: ")


def test_garbled_sweep_fails_without_a_plot(tmp_path, capsys):
    runs = make_runs(tmp_path / "runs")
    sweep = runs / "spec" / "linearity" / "tt" / "linearity_out.txt"
    sweep.write_text(sweep.read_text().replace("1.2000000000e+02", "1.2O00000000e+02", 1))
    output = tmp_path / "transfer.png"
    assert plot_curves.main([str(runs), "transfer", str(output)]) == 1
    assert not output.exists()
    assert "not a number" in capsys.readouterr().err


def test_negative_noise_density_fails(tmp_path):
    runs = make_runs(tmp_path / "runs")
    path = runs / "spec" / "noise" / "tt" / "noise_fast0_code0.txt"
    write_table(path, ["frequency", "onoise_spectrum"], [FREQUENCY, -1e-7 * np.ones_like(FREQUENCY)])
    assert plot_curves.main([str(runs), "noise", str(tmp_path / "noise.png")]) == 1
    assert not (tmp_path / "noise.png").exists()
