#==============================================================================
# test_top_post.py  whole-DAC function check on synthetic outputs
#==============================================================================

import os

import numpy as np
import pytest

from model import top_post
from model.waveform import WaveformError, read_wrdata
from tests import wave_cases

LSB = 0.4 / 128
FAST_CODES = [255, 0, 127, 128, 64, 255]
SLOW_CODES = [0, 255, 128, 170]
FIRST, FAST_HOLD, SLOW_HOLD = 705e-9, 150e-9, 500e-9
TAU = {1: 5e-9, 0: 20e-9}
POWERED = 0.9 * wave_cases.RAMP
CASES = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "tests", "cases")

# offset and gain of each mode, off the ideal line but inside 16 LSB at the ends
TRANSFER = {1: (0.405, 1.01), 0: (0.397, 0.995)}


def schedule(codes=None):
    """Loads as (clock edge, code, fast) and the end of the last hold."""
    codes = codes or ([(code, 1) for code in FAST_CODES] + [(code, 0) for code in SLOW_CODES]
                      + [(SLOW_CODES[-1], 1), (SLOW_CODES[-1], 0)])
    loads, start = [], FIRST
    for code, fast in codes:
        loads.append((start, code, fast))
        start += FAST_HOLD if fast else SLOW_HOLD
    return loads, start


def dac_wave(errors=None, end=None, stuck=None, reset_level=None, transfer=TRANSFER,
             codes=None, taus=None, powerup_tau=None, reset_drift=None, ring=None):
    """OUT settling to each mode's line, plus errors in LSB by (code, fast).

    taus gives the time constant of a load by its index, powerup_tau an
    exponential rise to the reset level from VDD at 90%, reset_drift a linear
    creep onto the reset level over the 300 ns before the first load, and
    ring a 50 MHz ring of that amplitude over the hold of load 0.
    """
    errors, taus = errors or {}, taus or {}
    loads, stop = schedule(codes)
    time = wave_cases.grid(end or stop, step=0.5e-9)
    offset, _ = transfer[0]
    level = offset if reset_level is None else reset_level
    out = np.full_like(time, level)
    if powerup_tau is not None:
        out = np.where(time < POWERED, 0.0, level * (1 - np.exp(-(time - POWERED) / powerup_tau)))
    if reset_drift is not None:
        creep = (time > FIRST - 301e-9) & (time < FIRST - 1e-9)
        out[creep] += reset_drift * (FIRST - 1e-9 - time[creep]) / 300e-9
    for index, (edge, code, fast) in enumerate(loads):
        offset, gain = transfer[fast]
        target = offset + gain * code * LSB + errors.get((code, fast), 0.0) * LSB
        tau = taus.get(index, TAU[fast])
        after = time >= edge
        out[after] = target + (level - target) * np.exp(-(time[after] - edge) / tau)
        level = target
    if ring is not None:
        hold = (time >= loads[0][0]) & (time < loads[1][0])
        out[hold] += ring * np.sin(2 * np.pi * 50e6 * (time[hold] - loads[0][0]))
    if stuck is not None:
        out[:] = stuck
    return time, out, wave_cases.logic(time, loads)


def settled_ns(tau, start, target):
    return tau * np.log(abs(target - start) / 1.6e-3) * 1e9


def figures(tmp_path, wave):
    path = wave_cases.write(tmp_path / "top_wave.txt", *wave)
    report = top_post.figures(read_wrdata(str(path), required=["out"]))
    return dict(line.split(" = ") for line in report)


#------------------------------------------------------------------------------
# Known answers
#------------------------------------------------------------------------------

def test_offset_and_gain_alone_are_not_wrong(tmp_path):
    result = figures(tmp_path, dac_wave())
    assert result["codes_wrong"] == "0"
    assert result["codes_checked"] == "12"
    assert result["fast_codes_checked"] == "7"
    assert result["low_power_codes_checked"] == "5"
    assert result["mode_changes_wrong"] == "0"
    assert float(result["fast_code_255_out_v"]) == pytest.approx(0.405 + 1.01 * 255 * LSB, abs=1e-5)
    assert float(result["low_power_code_170_out_v"]) == pytest.approx(0.397 + 0.995 * 170 * LSB, abs=1e-5)
    assert result["reset_wrong"] == "0"


@pytest.mark.parametrize("error, wrong", [(0.8, "0"), (1.2, "1"), (-1.2, "1")])
def test_one_lsb_limit_at_the_carry(tmp_path, error, wrong):
    result = figures(tmp_path, dac_wave(errors={(128, 1): error}))
    assert result["codes_wrong"] == wrong
    assert result["fast_code_128_wrong"] == wrong
    assert float(result["fast_code_128_error_lsb"]) == pytest.approx(error, abs=0.01)


def test_error_is_kept_to_its_mode(tmp_path):
    result = figures(tmp_path, dac_wave(errors={(128, 0): 1.5}))
    assert result["low_power_code_128_wrong"] == "1"
    assert result["fast_code_128_wrong"] == "0"
    assert result["codes_wrong"] == "1"


@pytest.mark.parametrize("errors, code", [({(64, 1): 0.3, (127, 1): -0.7}, 127),
                                          ({(64, 1): -0.7, (127, 1): 0.3}, 64)])
def test_worst_error_in_either_order(tmp_path, errors, code):
    result = figures(tmp_path, dac_wave(errors=errors))
    assert float(result["worst_error_lsb"]) == pytest.approx(0.7, abs=0.01)
    assert result["worst_fast"] == "1"
    assert float(result["worst_level_v"]) == pytest.approx(
        float(result[f"fast_code_{code}_out_v"]), abs=1e-9)


#------------------------------------------------------------------------------
# Mode changes on full-scale steps
#------------------------------------------------------------------------------

def test_mode_change_settling_times(tmp_path):
    result = figures(tmp_path, dac_wave())
    high = 0.405 + 1.01 * 255 * LSB
    assert float(result["mode_change_rise_ns"]) == pytest.approx(settled_ns(5e-9, 0.397, high), abs=0.6)
    assert float(result["mode_change_fall_ns"]) == pytest.approx(settled_ns(20e-9, high, 0.397), abs=0.6)


@pytest.mark.parametrize("taus", [{0: 5e-9, 4: 9e-9}, {0: 9e-9, 4: 5e-9}])
def test_slowest_mode_change_in_either_order(tmp_path, taus):
    codes = [(255, 1), (0, 1), (255, 1), (0, 0), (255, 1), (0, 0), (0, 1), (0, 0)]
    result = figures(tmp_path, dac_wave(codes=codes, taus=taus))
    expected = settled_ns(9e-9, 0.397, 0.405 + 1.01 * 255 * LSB)
    assert float(result["mode_change_rise_ns"]) == pytest.approx(expected, abs=0.6)


def test_mode_alone_moves_by_the_transfer_of_each_mode(tmp_path):
    result = figures(tmp_path, dac_wave())
    low_power = 0.397 + 0.995 * 170 * LSB
    fast = 0.405 + 1.01 * 170 * LSB
    assert float(result["mode_only_rise_disturbance_mv"]) == pytest.approx((fast - low_power) * 1e3, abs=1e-3)
    assert float(result["mode_only_fall_disturbance_mv"]) == pytest.approx((low_power - fast) * 1e3, abs=1e-3)
    assert float(result["mode_only_rise_recovery_ns"]) == pytest.approx(settled_ns(5e-9, low_power, fast), abs=0.6)
    assert float(result["mode_only_fall_recovery_ns"]) == pytest.approx(settled_ns(20e-9, fast, low_power), abs=0.6)


@pytest.mark.parametrize("ring, peak", [(4e-3, 4e-3), (-6e-3, -6e-3)])
def test_mode_alone_keeps_the_sign_of_its_largest_excursion(tmp_path, ring, peak):
    # the same transfer in both modes, and a ring on the FAST-only hold
    codes = [(255, 1), (0, 0), (255, 0), (255, 1), (255, 0)]
    transfer = {1: TRANSFER[0], 0: TRANSFER[0]}
    time, out, columns = dac_wave(codes=codes, transfer=transfer)
    loads, _ = schedule(codes)
    start, stop = loads[3][0], loads[4][0]
    hold = (time >= start) & (time < stop)
    out[hold] += ring * np.exp(-(time[hold] - start) / 20e-9) * np.cos(2 * np.pi * 20e6 * (time[hold] - start))
    result = figures(tmp_path, (time, out, columns))
    assert float(result["mode_only_rise_disturbance_mv"]) == pytest.approx(peak * 1e3, rel=0.05)
    assert float(result["mode_only_fall_disturbance_mv"]) == pytest.approx(0, abs=0.01)


def test_schedule_without_a_mode_only_load_fails(tmp_path):
    codes = [(255, 1), (0, 0), (255, 0)]
    with pytest.raises(WaveformError, match="FAST high alone"):
        figures(tmp_path, dac_wave(codes=codes))


def test_unsettled_mode_change_with_right_levels_is_wrong(tmp_path):
    result = figures(tmp_path, dac_wave(ring=2.5e-3))
    assert result["fast_code_255_wrong"] == "0"
    assert result["reset_wrong"] == "0"
    assert result["mode_changes_wrong"] == "1"
    assert "mode_change_rise_ns" not in result
    assert result["codes_wrong"] == "1"


def test_schedule_without_a_falling_mode_change_fails(tmp_path):
    codes = [(255, 1), (0, 1), (0, 0), (255, 0)]
    with pytest.raises(WaveformError, match="fall step"):
        figures(tmp_path, dac_wave(codes=codes))


#------------------------------------------------------------------------------
# Power-up
#------------------------------------------------------------------------------

def test_power_up_runs_from_vdd_at_ninety_percent(tmp_path):
    result = figures(tmp_path, dac_wave(powerup_tau=50e-9))
    assert float(result["powerup_ns"]) == pytest.approx(settled_ns(50e-9, 0.0, 0.397), abs=0.6)
    assert result["reset_wrong"] == "0"


def test_power_up_waits_for_the_last_excursion(tmp_path):
    wave = dac_wave()
    time, out, columns = wave
    # last sample 10 mV low at 409.5 ns, back at 410 ns
    out[(time > 399.9e-9) & (time < 409.9e-9)] -= 10e-3
    result = figures(tmp_path, wave)
    assert float(result["powerup_ns"]) == pytest.approx(409.5 + 0.5 * 8.4 / 10 - 90, abs=0.01)


def test_power_up_late_in_the_window_leaves_the_reset_wrong(tmp_path):
    result = figures(tmp_path, dac_wave(reset_drift=4e-3))
    assert float(result["powerup_ns"]) == pytest.approx(704 - 120 - 90, abs=0.6)
    assert float(result["reset_out_v"]) == pytest.approx(0.397, abs=1e-5)
    assert result["reset_wrong"] == "1"
    assert result["codes_wrong"] == "1"


def test_supply_without_a_ramp_fails(tmp_path):
    time, out, columns = dac_wave()
    columns["vdd"][:] = wave_cases.VDD
    with pytest.raises(WaveformError, match="VDD does not ramp"):
        figures(tmp_path, (time, out, columns))


#------------------------------------------------------------------------------
# Dead, stuck and missing outputs
#------------------------------------------------------------------------------

def test_stuck_output_is_all_wrong(tmp_path):
    result = figures(tmp_path, dac_wave(stuck=0.8))
    assert result["reset_wrong"] == "1"
    assert result["codes_wrong"] == "13"


def test_endpoint_far_from_ideal_fails_its_mode(tmp_path):
    transfer = {1: (0.400, 1.09), 0: TRANSFER[0]}
    result = figures(tmp_path, dac_wave(transfer=transfer))
    assert result["fast_code_255_wrong"] == "1"
    assert result["codes_wrong"] == "7"


def test_short_last_hold_counts_as_missing(tmp_path):
    loads, _ = schedule()
    result = figures(tmp_path, dac_wave(end=loads[-1][0] + 100e-9))
    assert result["low_power_code_170_wrong"] == "1"
    assert result["codes_wrong"] == "1"


def test_reset_state_must_be_code_zero(tmp_path):
    result = figures(tmp_path, dac_wave(reset_level=1.2))
    assert result["reset_wrong"] == "1"
    assert result["codes_wrong"] == "1"


def test_reset_to_code_255_case_is_one_code_wrong():
    # reset level at code 255, then fast 255, 0, 255, low-power 0, 255 and the mode alone
    columns = read_wrdata(os.path.join(CASES, "top_reset_255.txt"), required=["out"])
    result = dict(line.split(" = ") for line in top_post.figures(columns))
    assert float(result["reset_out_v"]) == pytest.approx(0.4 + 255 * LSB, abs=1e-5)
    assert result["reset_wrong"] == "1"
    assert result["mode_changes_wrong"] == "0"
    assert result["codes_wrong"] == "1"


def test_no_load_fails(tmp_path):
    time = wave_cases.grid(1e-6, step=0.5e-9)
    path = wave_cases.write(tmp_path / "top_wave.txt", time, np.full_like(time, 0.4),
                            wave_cases.logic(time, []))
    with pytest.raises(WaveformError, match="no code"):
        top_post.check(read_wrdata(str(path)))


def test_garbled_file_fails():
    assert top_post.main([os.path.join(CASES, "top_garbled.txt")]) == 1


def test_missing_file_fails(tmp_path):
    assert top_post.main([str(tmp_path / "absent.txt")]) == 1
