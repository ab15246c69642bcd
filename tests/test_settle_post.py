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


def step_wave(tau_rise, tau_fall, delay=0.0, fast=1, end=1800e-9, codes=(0, 255, 0)):
    """Single-pole steps that start delay after each loading CLK edge."""
    time = wave_cases.grid(end)
    loads = list(zip(EDGES, codes, [fast] * 3))
    out = np.full_like(time, LOW)
    level = LOW
    for edge, code, _ in loads:
        target = LOW + code * 0.4 / 128
        tau = tau_rise if target > level else tau_fall
        start = edge + delay
        after = time >= start
        out[after] = target + (level - target) * np.exp(-(time[after] - start) / tau)
        level = target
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
