#==============================================================================
# test_mode_step_post.py  mode-change figures against known responses
#==============================================================================

import math
import os
import subprocess
import sys

import numpy as np
import pytest

from model import mode_step_post
from model.waveform import WaveformError, read_wrdata
from tests import wave_cases

LSB = 0.4 / 128
BAND = 1.6e-3
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")

# the bench's schedule: 255 with FAST high, 0 with FAST low, 128, then FAST
# alone high and low at code 128
SCHEDULE = [(1005e-9, 255, 1), (1305e-9, 0, 0), (2005e-9, 128, 0), (2505e-9, 128, 1),
            (2905e-9, 128, 0)]
END = 3500e-9


def level(code):
    return 0.4 + code * LSB


def wave(loads=SCHEDULE, tau_rise=10e-9, tau_fall=40e-9, kicks=None, shift=1e-3, gain=1.0,
         end=END):
    """Single-pole code steps, and at each FAST-only load a decaying kick on top of a shift.

    kicks holds one (amplitude, time constant) a FAST-only load, in order.
    """
    time = wave_cases.grid(end)
    out = np.full_like(time, level(0))
    previous_level, previous_code, previous_fast = level(0), 0, 0
    kicks = list(kicks or [])
    for edge, code, fast in loads:
        after = time >= edge
        elapsed = time[after] - edge
        if code == previous_code:
            amplitude, tau = kicks.pop(0)
            target = previous_level + (shift if fast else -shift)
            out[after] = target + amplitude * np.exp(-elapsed / tau)
        else:
            target = level(previous_code) + gain * (level(code) - level(previous_code))
            tau = tau_rise if fast else tau_fall
            out[after] = target + (previous_level - target) * np.exp(-elapsed / tau)
        previous_level, previous_code, previous_fast = target, code, fast
    return time, out, wave_cases.logic(time, loads)


def run(tmp_path, time, out, columns, **options):
    path = wave_cases.write(tmp_path / "mode_step_wave.txt", time, out, columns, **options)
    lines = mode_step_post.figures(read_wrdata(str(path), required=["out"]))
    return {name: float(value) for name, value in (line.split(" = ") for line in lines)}


def settle_ns(tau, step=255 * LSB):
    return tau * math.log(step / BAND) * 1e9


def recover_ns(amplitude, tau):
    return tau * math.log(abs(amplitude) / BAND) * 1e9


#------------------------------------------------------------------------------
# Known answers
#------------------------------------------------------------------------------

def test_steps_and_disturbances(tmp_path):
    figures = run(tmp_path, *wave(kicks=[(20e-3, 30e-9), (-8e-3, 60e-9)]))
    assert figures["settle_ns"] == pytest.approx(settle_ns(10e-9), abs=0.3)
    assert figures["fall_settle_ns"] == pytest.approx(settle_ns(40e-9), abs=0.3)
    assert figures["fast_on_peak_mv"] == pytest.approx(20, rel=0.02)
    assert figures["fast_on_recover_ns"] == pytest.approx(recover_ns(20e-3, 30e-9), abs=0.3)
    assert figures["fast_on_shift_mv"] == pytest.approx(1, abs=0.05)
    assert figures["fast_off_peak_mv"] == pytest.approx(8, rel=0.02)
    assert figures["fast_off_recover_ns"] == pytest.approx(recover_ns(8e-3, 60e-9), abs=0.3)
    assert figures["fast_off_shift_mv"] == pytest.approx(-1, abs=0.05)


def test_slow_rise_is_not_taken_from_the_fall(tmp_path):
    figures = run(tmp_path, *wave(tau_rise=25e-9, tau_fall=10e-9,
                                  kicks=[(5e-3, 10e-9), (5e-3, 10e-9)]))
    assert figures["settle_ns"] == pytest.approx(settle_ns(25e-9), abs=0.3)
    assert figures["fall_settle_ns"] == pytest.approx(settle_ns(10e-9), abs=0.3)


def test_undisturbed_change_recovers_at_once(tmp_path):
    figures = run(tmp_path, *wave(kicks=[(0.0, 10e-9), (0.0, 10e-9)], shift=0.5e-3))
    assert figures["fast_on_peak_mv"] == pytest.approx(0, abs=0.01)
    assert figures["fast_on_recover_ns"] == 0
    assert figures["fast_on_shift_mv"] == pytest.approx(0.5, abs=0.01)
    assert figures["fast_off_shift_mv"] == pytest.approx(-0.5, abs=0.01)


# two FAST-only pairs, the larger kick first or second
@pytest.mark.parametrize("kicks", [[(30e-3, 20e-9), (6e-3, 20e-9), (10e-3, 20e-9), (4e-3, 80e-9)],
                                   [(10e-3, 20e-9), (4e-3, 80e-9), (30e-3, 20e-9), (6e-3, 20e-9)]])
def test_worst_change_is_taken_in_either_order(tmp_path, kicks):
    loads = SCHEDULE + [(3505e-9, 128, 1), (3905e-9, 128, 0)]
    figures = run(tmp_path, *wave(loads=loads, kicks=kicks, end=4500e-9))
    assert figures["fast_on_peak_mv"] == pytest.approx(30, rel=0.02)
    assert figures["fast_on_recover_ns"] == pytest.approx(recover_ns(30e-3, 20e-9), abs=0.3)
    assert figures["fast_off_peak_mv"] == pytest.approx(6, rel=0.02)
    assert figures["fast_off_recover_ns"] == pytest.approx(recover_ns(4e-3, 80e-9), abs=0.3)


#------------------------------------------------------------------------------
# Refusals
#------------------------------------------------------------------------------

def test_half_step_is_refused(tmp_path):
    with pytest.raises(WaveformError, match="OUT moves"):
        run(tmp_path, *wave(kicks=[(5e-3, 10e-9)] * 2, gain=0.5))


def test_output_far_from_the_held_code_is_refused(tmp_path):
    time, out, columns = wave(kicks=[(5e-3, 10e-9)] * 2)
    out[time > 2505e-9] = 0.0
    with pytest.raises(WaveformError, match="ends at"):
        run(tmp_path, time, out, columns)


def test_disturbance_that_never_recovers_fails(tmp_path):
    with pytest.raises(WaveformError, match="does not settle"):
        run(tmp_path, *wave(kicks=[(50e-3, 400e-9), (5e-3, 10e-9)]))


def test_absent_fast_only_load_fails(tmp_path):
    with pytest.raises(WaveformError, match="at a held code"):
        run(tmp_path, *wave(loads=SCHEDULE[:4], kicks=[(5e-3, 10e-9)]))


def test_absent_mode_step_fails(tmp_path):
    loads = [(1005e-9, 255, 0), (1305e-9, 0, 0), (2005e-9, 128, 0), (2505e-9, 128, 1),
             (2905e-9, 128, 0)]
    with pytest.raises(WaveformError, match="rise of FAST"):
        run(tmp_path, *wave(loads=loads, kicks=[(5e-3, 10e-9)] * 2))


def test_missing_column_fails(tmp_path):
    with pytest.raises(WaveformError, match="lacks"):
        run(tmp_path, *wave(kicks=[(5e-3, 10e-9)] * 2), drop=("fast",))


def test_garbled_file_fails():
    assert mode_step_post.main([os.path.join(CASES, "mode_step_garbled.txt")]) == 1


def test_missing_file_fails(tmp_path):
    assert mode_step_post.main([str(tmp_path / "absent.txt")]) == 1


def test_module_reads_signoff_dir(tmp_path):
    wave_cases.write(tmp_path / "mode_step_wave.txt", *wave(kicks=[(5e-3, 10e-9)] * 2))
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run([sys.executable, "-m", "model.mode_step_post"], env=environment,
                            capture_output=True, text=True, cwd=ROOT)
    assert result.returncode == 0
    assert "settle_ns = " in result.stdout

    os.remove(tmp_path / "mode_step_wave.txt")
    result = subprocess.run([sys.executable, "-m", "model.mode_step_post"], env=environment,
                            capture_output=True, text=True, cwd=ROOT)
    assert result.returncode != 0
