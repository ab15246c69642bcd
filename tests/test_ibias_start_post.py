#==============================================================================
# test_ibias_start_post.py  late IBIAS figures on synthetic outputs
#==============================================================================

import math
import os

import numpy as np
import pytest

from model import ibias_start_post
from model.waveform import WaveformError, read_wrdata
from tests import wave_cases

LSB = 0.4 / 128
BAND = 1.6e-3
VDD = wave_cases.VDD
LOADS = [(305e-9, 128, 1)]
ARRIVALS = (2100e-9, 4810e-9)
REMOVAL = 3600e-9
SLEEP = 3500e-9
WAKE = 3800e-9
END = 6200e-9
RIPPLE_PERIOD = 300e-9
UNBIASED = (0.25, 0.0)
ABSENT_CURRENT = 57e-6
PRESENT_CURRENT = 420e-6


def level(code):
    return 0.4 + code * LSB


def ramp(time, start, low, high, width=20e-9):
    return low + (high - low) * np.clip((time - start) / width, 0.0, 1.0)


def bias_wave(ripples=(0.0, 0.0), taus=(40e-9, 40e-9), arrivals=ARRIVALS, targets=None, wake=WAKE):
    """OUT sits at an unbiased level with a sine ripple of the given peak to
    peak while IBIAS is absent, rises with a single pole once it arrives and
    falls to 0 V in the power-down."""
    targets = targets or (level(128), level(128))
    time = wave_cases.grid(END, step=0.5e-9)
    out = np.zeros_like(time)
    spans = ((0.0, arrivals[0]), (wake, arrivals[1]))
    for (start, arrival), base, ripple, tau, target in zip(spans, UNBIASED, ripples, taus, targets):
        absent = (time >= start) & (time < arrival)
        out[absent] = base + 0.5 * ripple * np.sin(2 * math.pi * time[absent] / RIPPLE_PERIOD)
        present = time >= arrival
        out[present] = target + (base - target) * np.exp(-(time[present] - arrival) / tau)
    asleep = (time >= SLEEP) & (time < wake)
    out[asleep] = targets[0] * np.exp(-(time[asleep] - SLEEP) / 50e-9)

    columns = wave_cases.logic(time, LOADS)
    columns["pd"] = ramp(time, SLEEP, 0.0, VDD, 0.2e-9) - ramp(time, wake, 0.0, VDD, 0.2e-9)
    columns["ibias_en"] = (ramp(time, arrivals[0], 0.0, 1.0) - ramp(time, REMOVAL, 0.0, 1.0)
                           + ramp(time, arrivals[1], 0.0, 1.0))
    present = columns["ibias_en"] > 0.5
    columns["i(vvdd)"] = -np.where(present, PRESENT_CURRENT, ABSENT_CURRENT)
    return time, out, columns


def write(path, time, out, columns, drop=()):
    names = ["out", "clk", "rst_n", "load", "fast"] + wave_cases.BITS + ["vdd", "pd", "ibias_en"]
    names = [name for name in names if name not in drop]
    labels = ["time"] + [f"v({name})" for name in names]
    table = [time, out] + [columns[name] for name in names[1:]]
    if "i(vvdd)" not in drop:
        labels.append("i(vvdd)")
        table.append(columns["i(vvdd)"])
    np.savetxt(path, np.column_stack(table), fmt="%.9g", header=" ".join(labels), comments="")
    return path


def figures(tmp_path, wave, drop=()):
    path = write(tmp_path / "ibias_start_wave.txt", *wave, drop=drop)
    report = ibias_start_post.figures(read_wrdata(str(path), required=["out"]))
    return {key: float(value) for key, value in (line.split(" = ") for line in report)}


def settle_ns(tau, start, target):
    return tau * math.log(abs(target - start) / BAND) * 1e9


#------------------------------------------------------------------------------
# Known answers
#------------------------------------------------------------------------------

def test_quiet_wait_and_start(tmp_path):
    result = figures(tmp_path, bias_wave(taus=(40e-9, 60e-9)))
    assert result["ripple_mv"] == pytest.approx(0, abs=1e-9)
    assert result["power_up_code"] == 128
    assert result["power_up_fast"] == 1
    assert result["power_down_code"] == 128
    assert result["power_up_settle_ns"] == pytest.approx(settle_ns(40e-9, UNBIASED[0], level(128)), abs=0.6)
    assert result["power_down_settle_ns"] == pytest.approx(settle_ns(60e-9, UNBIASED[1], level(128)), abs=0.6)
    assert result["settle_ns"] == pytest.approx(result["power_down_settle_ns"], abs=1e-6)
    assert result["vdd_ua"] == pytest.approx(ABSENT_CURRENT * 1e6, rel=1e-6)


def test_ripple_of_each_sequence(tmp_path):
    result = figures(tmp_path, bias_wave(ripples=(60e-3, 2e-3)))
    assert result["power_up_ripple_mv"] == pytest.approx(60, rel=1e-3)
    assert result["power_down_ripple_mv"] == pytest.approx(2, rel=1e-3)
    assert result["ripple_mv"] == pytest.approx(60, rel=1e-3)

    result = figures(tmp_path, bias_wave(ripples=(1e-3, 5e-3)))
    assert result["ripple_mv"] == pytest.approx(5, rel=1e-3)


def test_ripple_before_the_last_microsecond_is_not_counted(tmp_path):
    time, out, columns = bias_wave()
    out[(time > 500e-9) & (time < 1000e-9)] += 50e-3
    assert figures(tmp_path, (time, out, columns))["power_up_ripple_mv"] == pytest.approx(0, abs=1e-9)


def test_supply_current_is_averaged_over_the_span(tmp_path):
    time, out, columns = bias_wave()
    half = (time >= 1600e-9) & (time < 2100e-9)
    columns["i(vvdd)"][half] = -3 * ABSENT_CURRENT
    result = figures(tmp_path, (time, out, columns))
    assert result["power_up_vdd_ua"] == pytest.approx(2 * ABSENT_CURRENT * 1e6, rel=1e-3)


#------------------------------------------------------------------------------
# Inputs that must fail
#------------------------------------------------------------------------------

def test_start_that_never_settles_fails(tmp_path):
    with pytest.raises(WaveformError, match="does not settle"):
        figures(tmp_path, bias_wave(taus=(40e-9, 400e-9)))


def test_start_at_the_wrong_level_fails(tmp_path):
    with pytest.raises(WaveformError, match="ends at"):
        figures(tmp_path, bias_wave(targets=(level(128), level(100))))


def test_arrival_too_soon_after_wake_up_fails(tmp_path):
    with pytest.raises(WaveformError, match="changes in the microsecond"):
        figures(tmp_path, bias_wave(wake=4200e-9))


def test_ibias_present_from_the_start_fails(tmp_path):
    time, out, columns = bias_wave()
    columns["ibias_en"][time < ARRIVALS[0]] = 1.0
    with pytest.raises(WaveformError):
        figures(tmp_path, (time, out, columns))


@pytest.mark.parametrize("column", ["ibias_en", "pd", "i(vvdd)"])
def test_missing_column_fails(tmp_path, column):
    with pytest.raises(WaveformError, match=column.replace("(", r"\(").replace(")", r"\)")):
        figures(tmp_path, bias_wave(), drop=(column,))


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "ibias_start_wave.txt"
    path.write_text("time v(out) v(pd)\n0 0.4 0\n1e-9 garbled 0\n2e-9 0.4 0\n")
    assert ibias_start_post.main([str(path)]) == 1


def test_missing_file_fails(tmp_path):
    assert ibias_start_post.main([os.path.join(str(tmp_path), "ibias_start_wave.txt")]) == 1
