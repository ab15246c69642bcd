#==============================================================================
# test_settle_post.py  settling time against known step responses
#==============================================================================

import math
import os
import subprocess
import sys

import numpy as np
import pytest

from model import settle_post
from model.waveform import WaveformError, read_wrdata
from tests import wave_cases

LOW, HIGH = 0.4, 0.4 + 255 * 0.4 / 128
HOLD = 500e-9
EDGES = [305e-9, 805e-9, 1305e-9]
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")


def expected_ns(tau, delay=0.0):
    return (delay + tau * math.log((HIGH - LOW) / 1.6e-3)) * 1e9


def step_wave(tau_rise, tau_fall, delay=0.0, fast=1, end=1800e-9, codes=(0, 255, 0),
              level=lambda code: LOW + code * 0.4 / 128, start=LOW):
    """Single-pole steps to level(code) that start delay after each loading CLK edge."""
    time = wave_cases.grid(end)
    loads = list(zip(EDGES, codes, [fast] * 3))
    out = np.full_like(time, start)
    previous = start
    for edge, code, _ in loads:
        target = level(code)
        tau = tau_rise if target > previous else tau_fall
        after = time >= edge + delay
        out[after] = target + (previous - target) * np.exp(-(time[after] - edge - delay) / tau)
        previous = target
    return time, out, wave_cases.logic(time, loads)


def run(tmp_path, time, out, columns, **options):
    path = wave_cases.write(tmp_path / "settle_wave.txt", time, out, columns, **options)
    fast, found = settle_post.steps(read_wrdata(str(path), required=["out"]))
    return dict(line.split(" = ") for line in settle_post.report(fast, found))


#------------------------------------------------------------------------------
# Known answers
#------------------------------------------------------------------------------

def test_single_pole_rise_and_fall(tmp_path):
    figures = run(tmp_path, *step_wave(10e-9, 5e-9))
    assert float(figures["settle_rise_ns"]) == pytest.approx(expected_ns(10e-9), abs=0.3)
    assert float(figures["settle_fall_ns"]) == pytest.approx(expected_ns(5e-9), abs=0.3)
    assert float(figures["settle_ns"]) == pytest.approx(expected_ns(10e-9), abs=0.3)
    assert float(figures["rise_level_v"]) == pytest.approx(HIGH, abs=1e-4)
    assert float(figures["fall_level_v"]) == pytest.approx(LOW, abs=1e-4)
    assert figures["fast"] == "1"


def test_worst_is_the_fall_when_the_fall_is_slower(tmp_path):
    figures = run(tmp_path, *step_wave(5e-9, 10e-9))
    assert float(figures["settle_rise_ns"]) == pytest.approx(expected_ns(5e-9), abs=0.3)
    assert float(figures["settle_fall_ns"]) == pytest.approx(expected_ns(10e-9), abs=0.3)
    assert float(figures["settle_ns"]) == pytest.approx(expected_ns(10e-9), abs=0.3)


def test_time_runs_from_the_clock_edge(tmp_path):
    figures = run(tmp_path, *step_wave(10e-9, 10e-9, delay=3e-9))
    assert float(figures["settle_ns"]) == pytest.approx(expected_ns(10e-9, 3e-9), abs=0.3)


def test_low_power_mode_is_reported(tmp_path):
    time, out, columns = step_wave(20e-9, 20e-9, fast=0)
    assert run(tmp_path, time, out, columns)["fast"] == "0"


@pytest.mark.parametrize("gain", [0.96, 1.04])
def test_step_within_five_percent_passes(tmp_path, gain):
    figures = run(tmp_path, *step_wave(10e-9, 10e-9, level=lambda code: LOW + gain * code * 0.4 / 128))
    assert float(figures["rise_level_v"]) == pytest.approx(LOW + gain * (HIGH - LOW), abs=1e-4)


def test_offset_within_sixteen_lsb_passes(tmp_path):
    offset = 15 * 0.4 / 128
    figures = run(tmp_path, *step_wave(10e-9, 10e-9, start=LOW + offset,
                                       level=lambda code: LOW + offset + code * 0.4 / 128))
    assert float(figures["fall_level_v"]) == pytest.approx(LOW + offset, abs=1e-4)


#------------------------------------------------------------------------------
# Steps that OUT does not make
#------------------------------------------------------------------------------

# OUT flat at 0.4 V, flat at VDD, and moving half the code step
@pytest.mark.parametrize("name", ["settle_flat_low", "settle_flat_rail", "settle_half_step"])
def test_case_without_the_code_step_fails(name):
    columns = read_wrdata(os.path.join(CASES, f"{name}.txt"), required=["out"])
    with pytest.raises(WaveformError, match="OUT moves"):
        settle_post.steps(columns)
    assert settle_post.main([os.path.join(CASES, f"{name}.txt")]) == 1


@pytest.mark.parametrize("gain", [0.94, 1.06, 0.5])
def test_step_off_by_more_than_five_percent_fails(tmp_path, gain):
    with pytest.raises(WaveformError, match="OUT moves"):
        run(tmp_path, *step_wave(10e-9, 10e-9, level=lambda code: LOW + gain * code * 0.4 / 128))


def test_step_of_the_wrong_sign_fails(tmp_path):
    with pytest.raises(WaveformError, match="OUT moves"):
        run(tmp_path, *step_wave(10e-9, 10e-9, start=HIGH, level=lambda code: HIGH - code * 0.4 / 128))


def test_offset_beyond_sixteen_lsb_fails(tmp_path):
    offset = 17 * 0.4 / 128
    with pytest.raises(WaveformError, match="ends at"):
        run(tmp_path, *step_wave(10e-9, 10e-9, start=LOW + offset,
                                 level=lambda code: LOW + offset + code * 0.4 / 128))


#------------------------------------------------------------------------------
# Failures
#------------------------------------------------------------------------------

def test_never_settling_wave_fails(tmp_path):
    with pytest.raises(WaveformError, match="does not settle"):
        run(tmp_path, *step_wave(10e-9, 300e-9))


def test_absent_fall_step_fails(tmp_path):
    with pytest.raises(WaveformError, match="no fall step"):
        run(tmp_path, *step_wave(10e-9, 10e-9, codes=(0, 255, 255)))


def test_missing_column_fails(tmp_path):
    with pytest.raises(WaveformError, match="lacks"):
        run(tmp_path, *step_wave(10e-9, 10e-9), drop=("clk",))


def test_garbled_file_fails():
    assert settle_post.main([os.path.join(CASES, "settle_garbled.txt")]) == 1


def test_missing_file_fails(tmp_path):
    assert settle_post.main([str(tmp_path / "absent.txt")]) == 1


def test_module_reads_signoff_dir(tmp_path):
    wave_cases.write(tmp_path / "settle_wave.txt", *step_wave(10e-9, 5e-9))
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run([sys.executable, "-m", "model.settle_post"], env=environment,
                            capture_output=True, text=True, cwd=ROOT)
    assert result.returncode == 0
    assert "settle_ns = " in result.stdout

    os.remove(tmp_path / "settle_wave.txt")
    result = subprocess.run([sys.executable, "-m", "model.settle_post"], env=environment,
                            capture_output=True, text=True, cwd=ROOT)
    assert result.returncode != 0
