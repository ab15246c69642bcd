#==============================================================================
# test_carry_post.py  major-carry glitch on synthetic outputs
#==============================================================================

import math
import os

import numpy as np
import pytest

from model import carry_post
from model.waveform import WaveformError, read_wrdata
from tests import wave_cases

LSB = 0.4 / 128
BAND = 1.6e-3
RISE, FALL = 705e-9, 855e-9
LOADS = [(505e-9, 127, 1), (RISE, 128, 1), (FALL, 127, 1)]
END = 1000e-9

# decode_loads times a load at the middle of its CLK edge, 0.1 ns after the
# step in these waveforms
EDGE_MIDDLE = 0.5 * wave_cases.EDGE


def level(code):
    return 0.4 + code * LSB


def triangle(time, start, peak, rise, fall):
    """Zero outside start to start + rise + fall, peak at start + rise."""
    elapsed = time - start
    up = np.clip(elapsed / rise, 0.0, 1.0)
    down = np.clip(1.0 - (elapsed - rise) / fall, 0.0, 1.0)
    return peak * np.where(elapsed < rise, up, down) * (elapsed >= 0)


def carry_wave(loads=LOADS, bumps=(), tau=0.0):
    """OUT steps to each new level at its load edge, with a single pole of
    tau or at once, and the bumps (edge, peak, rise, fall) added on top."""
    time = wave_cases.grid(END)
    out = np.full_like(time, level(0))
    previous = level(0)
    for edge, code, _ in loads:
        after = time >= edge
        target = level(code)
        out[after] = target + ((previous - target) * np.exp(-(time[after] - edge) / tau) if tau else 0.0)
        previous = target
    for edge, peak, rise, fall in bumps:
        out += triangle(time, edge, peak, rise, fall)
    return time, out, wave_cases.logic(time, loads)


def figures(tmp_path, wave):
    time, out, columns = wave
    path = wave_cases.write(tmp_path / "carry_wave.txt", time, out, columns)
    report = carry_post.figures(read_wrdata(str(path), required=["out"]))
    return {key: float(value) for key, value in (line.split(" = ") for line in report)}


def triangle_impulse(peak, rise, fall):
    """Area of a triangle above the band, up to where its falling side
    enters the band for good."""
    peak = abs(peak)
    tail = fall * BAND / peak
    return 0.5 * peak * (rise + fall) - 0.5 * BAND * tail


#------------------------------------------------------------------------------
# Known answers
#------------------------------------------------------------------------------

def test_triangle_glitches(tmp_path):
    result = figures(tmp_path, carry_wave(bumps=[(RISE, 48e-3, 2e-9, 20e-9), (FALL, -74e-3, 3e-9, 25e-9)]))
    assert result["rise_peak_mv"] == pytest.approx(48, rel=1e-3)
    assert result["fall_peak_mv"] == pytest.approx(-74, rel=1e-3)
    assert result["rise_impulse_nvs"] == pytest.approx(triangle_impulse(48e-3, 2e-9, 20e-9) * 1e9, rel=1e-3)
    assert result["fall_impulse_nvs"] == pytest.approx(triangle_impulse(74e-3, 3e-9, 25e-9) * 1e9, rel=1e-3)
    assert result["rise_settle_ns"] == pytest.approx((2e-9 + 20e-9 * (1 - BAND / 48e-3) - EDGE_MIDDLE) * 1e9, abs=0.01)


def test_clean_step_has_no_glitch(tmp_path):
    result = figures(tmp_path, carry_wave(tau=5e-9))
    for name in ("rise", "fall"):
        assert result[f"{name}_impulse_nvs"] == pytest.approx(0, abs=1e-12)
        assert result[f"{name}_peak_mv"] == pytest.approx(0, abs=1e-9)
        assert result[f"{name}_settle_ns"] == pytest.approx((5e-9 * math.log(LSB / BAND) - EDGE_MIDDLE) * 1e9, abs=0.01)


def test_area_inside_the_span_is_not_counted(tmp_path):
    # a single pole from the old level stays inside the span, and only the
    # bump beyond the new level counts
    plain = figures(tmp_path, carry_wave(tau=5e-9))
    bumped = figures(tmp_path, carry_wave(tau=5e-9, bumps=[(RISE + 30e-9, 10e-3, 1e-9, 10e-9)]))
    assert plain["rise_impulse_nvs"] == pytest.approx(0, abs=1e-12)
    assert bumped["rise_impulse_nvs"] == pytest.approx(triangle_impulse(10e-3, 1e-9, 10e-9) * 1e9, rel=0.01)


def test_both_sides_of_the_span_count(tmp_path):
    # the falling carry first kicks up past the old level, then dips below the new one
    bumps = [(FALL, 20e-3, 1e-9, 4e-9), (FALL + 5e-9, -40e-3, 2e-9, 20e-9)]
    result = figures(tmp_path, carry_wave(bumps=bumps))
    kick = 0.5 * (20e-3 - LSB) ** 2 / 20e-3 * 5e-9
    assert result["fall_peak_mv"] == pytest.approx(-40, rel=1e-3)
    assert result["fall_impulse_nvs"] == pytest.approx((kick + triangle_impulse(40e-3, 2e-9, 20e-9)) * 1e9, rel=2e-3)


#------------------------------------------------------------------------------
# Inputs that must fail
#------------------------------------------------------------------------------

def test_stuck_output_fails(tmp_path):
    time, out, columns = carry_wave()
    out[time >= 600e-9] = level(127)
    with pytest.raises(WaveformError, match="moves"):
        figures(tmp_path, (time, out, columns))


def test_run_without_the_falling_carry_fails(tmp_path):
    with pytest.raises(WaveformError, match="no fall"):
        figures(tmp_path, carry_wave(loads=LOADS[:2]))


def test_carry_in_low_power_mode_fails(tmp_path):
    loads = [(edge, code, 0) for edge, code, _ in LOADS]
    with pytest.raises(WaveformError, match="fast mode"):
        figures(tmp_path, carry_wave(loads=loads))


def test_glitch_that_does_not_settle_fails(tmp_path):
    with pytest.raises(WaveformError, match="does not settle"):
        figures(tmp_path, carry_wave(bumps=[(RISE, 20e-3, 1e-9, 140e-9)]))


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "carry_wave.txt"
    path.write_text("time v(out)\n0 0.4\n1e-9 garbled\n2e-9 0.4\n")
    assert carry_post.main([str(path)]) == 1


def test_missing_file_fails(tmp_path):
    assert carry_post.main([os.path.join(str(tmp_path), "carry_wave.txt")]) == 1
