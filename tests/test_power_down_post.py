#==============================================================================
# test_power_down_post.py  wake-up and stored state on synthetic outputs
#==============================================================================

import math
import os

import numpy as np
import pytest

from model import power_down_post
from model.waveform import WaveformError, read_wrdata
from tests import wave_cases

LSB = 0.4 / 128
BAND = 1.6e-3
WAKES = (300e-9, 2500e-9, 4700e-9)
SLEEPS = (2000e-9, 4300e-9)
END = 6100e-9
DELAY = 40e-9
TAU = {1: 25e-9, 0: 60e-9}

# Loads as (clock edge, code, fast); the second and fourth come while PD is high
LOADS = [(255e-9, 170, 1), (1705e-9, 200, 1), (2205e-9, 55, 0), (3905e-9, 255, 0)]


def level(code, fast):
    return 0.4 + code * LSB + (1.2e-3 if fast else -0.6e-3)


def pd_column(time, wakes=WAKES, sleeps=SLEEPS):
    """PD high from power-up, so it follows the VDD ramp, then a cycle at each sleep."""
    high = time < wakes[0]
    for sleep, wake in zip(sleeps, wakes[1:]):
        high |= (time >= sleep) & (time < wake)
    return np.where(high, np.minimum(wave_cases.VDD * time / wave_cases.RAMP, wave_cases.VDD), 0.0)


def dac_wave(taken=(1, 3), states=None, taus=None, delay=DELAY):
    """OUT falls to 0 V in each power-down and rises to the stored state
    after each wake-up, a delay and then a single pole."""
    taus = taus or {}
    states = states or [(0, 0), (200, 1), (255, 0)]
    time = wave_cases.grid(END, step=0.5e-9)
    out = np.zeros_like(time)
    held = 0.0
    for index, wake in enumerate(WAKES):
        code, fast = states[index]
        target = level(code, fast)
        tau = taus.get(index, TAU[fast])
        after = time >= wake + delay
        out[after] = target + (held - target) * np.exp(-(time[after] - wake - delay) / tau)
        held = target
        for edge, load_code, load_fast in LOADS:
            if index < len(WAKES) - 1 and wake < edge < SLEEPS[index]:
                step = time >= edge
                new = level(load_code, load_fast)
                out[step] = new + (held - new) * np.exp(-(time[step] - edge) / 5e-9)
                held = new
        if index < len(SLEEPS):
            asleep = time >= SLEEPS[index]
            out[asleep] = held * np.exp(-(time[asleep] - SLEEPS[index]) / 50e-9)
            held = 0.0
    columns = wave_cases.logic(time, LOADS)
    columns["pd"] = pd_column(time)
    return time, out, columns


def wake_ns(tau, start, target, delay=DELAY):
    return (delay + tau * math.log(abs(target - start) / BAND)) * 1e9


def figures(tmp_path, wave):
    time, out, columns = wave
    path = wave_cases.write(tmp_path / "power_down_wave.txt", time, out, columns, extra=("pd",))
    report = power_down_post.figures(read_wrdata(str(path), required=["out"]))
    return {key: float(value) for key, value in (line.split(" = ") for line in report)}


#------------------------------------------------------------------------------
# Known answers
#------------------------------------------------------------------------------

def test_stored_state_returns_after_each_power_down(tmp_path):
    result = figures(tmp_path, dac_wave())
    assert result["codes_wrong"] == 0
    assert [result[f"wake{n}_code"] for n in (1, 2, 3)] == [0, 200, 255]
    assert [result[f"wake{n}_fast"] for n in (1, 2, 3)] == [0, 1, 0]
    assert [result[f"wake{n}_from_power_up"] for n in (1, 2, 3)] == [1, 0, 0]
    assert result["wake2_out_v"] == pytest.approx(level(200, 1), abs=1e-5)
    assert result["wake1_error_lsb"] == pytest.approx(-0.6e-3 / LSB, abs=1e-3)
    assert result["wake2_error_lsb"] == pytest.approx(0, abs=1e-3)


def test_wake_up_times_of_each_mode(tmp_path):
    result = figures(tmp_path, dac_wave())
    assert result["wake_fast_ns"] == pytest.approx(wake_ns(25e-9, 0.0, level(200, 1)), abs=0.6)
    low_power = max(wake_ns(60e-9, 0.0, level(0, 0)), wake_ns(60e-9, 0.0, level(255, 0)))
    assert result["wake_low_power_ns"] == pytest.approx(low_power, abs=0.6)


@pytest.mark.parametrize("taus, slow", [({0: 150e-9}, 1), ({2: 150e-9}, 3)])
def test_slowest_low_power_wake_in_either_order(tmp_path, taus, slow):
    result = figures(tmp_path, dac_wave(taus=taus))
    target = level(0, 0) if slow == 1 else level(255, 0)
    assert result["wake_low_power_ns"] == pytest.approx(wake_ns(150e-9, 0.0, target), rel=0.02)
    assert result["wake_low_power_ns"] == pytest.approx(result[f"wake{slow}_ns"], abs=1e-6)


def test_load_taken_during_power_down_is_wrong(tmp_path):
    # the register took code 55 in the low-power mode while PD was high
    result = figures(tmp_path, dac_wave(states=[(0, 0), (55, 0), (255, 0)]))
    assert result["wake2_wrong"] == 1
    assert result["codes_wrong"] == 1
    assert result["wake2_error_lsb"] == pytest.approx((level(55, 0) - level(200, 1)) / LSB, abs=1e-3)


def test_reset_state_lost_in_power_down_is_wrong(tmp_path):
    # the first wake-up brings the load of 170 that came while PD was high
    result = figures(tmp_path, dac_wave(states=[(170, 1), (200, 1), (255, 0)]))
    assert result["wake1_wrong"] == 1
    assert result["codes_wrong"] == 1


def test_half_lsb_off_after_a_cycle_is_not_wrong(tmp_path):
    time, out, columns = dac_wave()
    out[time >= WAKES[1]] += 0.5 * LSB
    result = figures(tmp_path, (time, out, columns))
    assert result["wake2_wrong"] == 0
    assert result["wake2_error_lsb"] == pytest.approx(0.5, abs=1e-3)


def test_wake_up_that_does_not_settle_in_its_window_is_wrong(tmp_path):
    result = figures(tmp_path, dac_wave(taus={1: 400e-9}))
    assert result["wake2_wrong"] == 1
    assert result["codes_wrong"] == 1
    assert result["wake_fast_ns"] > 1000


#------------------------------------------------------------------------------
# Inputs that must fail
#------------------------------------------------------------------------------

def test_waveform_without_pd_fails(tmp_path):
    time, out, columns = dac_wave()
    path = wave_cases.write(tmp_path / "power_down_wave.txt", time, out, columns)
    with pytest.raises(WaveformError, match="PD"):
        power_down_post.figures(read_wrdata(str(path), required=["out"]))


def test_pd_high_at_the_end_fails(tmp_path):
    time, out, columns = dac_wave()
    columns["pd"][time > 5500e-9] = wave_cases.VDD
    with pytest.raises(WaveformError, match="still high"):
        figures(tmp_path, (time, out, columns))


def test_run_without_a_fast_wake_up_fails(tmp_path):
    time, out, columns = dac_wave()
    columns["fast"][:] = 0.0
    with pytest.raises(WaveformError, match="fast mode"):
        figures(tmp_path, (time, out, columns))


def test_pd_low_from_power_up_fails(tmp_path):
    time, out, columns = dac_wave()
    columns["pd"][time < WAKES[0]] = 0.0
    with pytest.raises(WaveformError):
        figures(tmp_path, (time, out, columns))


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "power_down_wave.txt"
    path.write_text("time v(out) v(pd)\n0 0.4 0\n1e-9 garbled 0\n2e-9 0.4 0\n")
    assert power_down_post.main([str(path)]) == 1


def test_missing_file_fails(tmp_path):
    assert power_down_post.main([os.path.join(str(tmp_path), "power_down_wave.txt")]) == 1
