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
FAST_CODES = [0, 255, 127, 128, 64]
SLOW_CODES = [255, 0, 128, 170]
FIRST, FAST_HOLD, SLOW_HOLD = 705e-9, 150e-9, 500e-9
CASES = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "tests", "cases")

# offset and gain of each mode, off the ideal line but inside 16 LSB at the ends
TRANSFER = {1: (0.405, 1.01), 0: (0.397, 0.995)}


def schedule():
    loads = [(FIRST + k * FAST_HOLD, code, 1) for k, code in enumerate(FAST_CODES)]
    start = FIRST + len(FAST_CODES) * FAST_HOLD
    loads += [(start + k * SLOW_HOLD, code, 0) for k, code in enumerate(SLOW_CODES)]
    return loads, start + len(SLOW_CODES) * SLOW_HOLD


def dac_wave(errors=None, end=None, stuck=None, reset_level=None, transfer=TRANSFER):
    """OUT settling with 5 or 20 ns to each mode's line, plus errors in LSB by (code, fast)."""
    errors = errors or {}
    loads, stop = schedule()
    time = wave_cases.grid(end or stop, step=0.5e-9)
    offset, _ = transfer[0]
    level = offset if reset_level is None else reset_level
    out = np.full_like(time, level)
    for edge, code, fast in loads:
        offset, gain = transfer[fast]
        target = offset + gain * code * LSB + errors.get((code, fast), 0.0) * LSB
        tau = 5e-9 if fast else 20e-9
        after = time >= edge
        out[after] = target + (level - target) * np.exp(-(time[after] - edge) / tau)
        level = target
    if stuck is not None:
        out[:] = stuck
    return time, out, wave_cases.logic(time, loads)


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
    assert result["codes_checked"] == "9"
    assert result["fast_codes_checked"] == "5"
    assert result["low_power_codes_checked"] == "4"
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
# Dead, stuck and missing outputs
#------------------------------------------------------------------------------

def test_stuck_output_is_all_wrong(tmp_path):
    result = figures(tmp_path, dac_wave(stuck=0.8))
    assert result["codes_wrong"] == "9"


def test_endpoint_far_from_ideal_fails_its_mode(tmp_path):
    transfer = {1: (0.400, 1.09), 0: TRANSFER[0]}
    result = figures(tmp_path, dac_wave(transfer=transfer))
    assert result["fast_code_255_wrong"] == "1"
    assert result["codes_wrong"] == "5"


def test_short_last_hold_counts_as_missing(tmp_path):
    loads, _ = schedule()
    result = figures(tmp_path, dac_wave(end=loads[-1][0] + 100e-9))
    assert result["low_power_code_170_wrong"] == "1"
    assert result["codes_wrong"] == "1"


def test_reset_state_must_be_code_zero(tmp_path):
    result = figures(tmp_path, dac_wave(reset_level=1.2))
    assert result["reset_wrong"] == "1"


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
