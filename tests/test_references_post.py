#==============================================================================
# test_references_post.py  reference charge against known pin currents
#==============================================================================

import os
import subprocess
import sys

import numpy as np
import pytest

from model import references_post
from model.waveform import WaveformError, read_wrdata
from tests import wave_cases

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")

VREFH, VREFL = 0.6, 0.2
SOURCE_OHMS = 10
RISE_EDGE, FALL_EDGE, END = 305e-9, 455e-9, 605e-9
STEP = 0.05e-9
PC, UA = 1e-12, 1e-6

CHARGES = dict(overlap_fall=2.0 * PC, overlap_rise=0.3 * PC, gate_high=0.9 * PC,
               gate_low=-0.5 * PC, ladder=0.8 * PC, static_rise=8 * UA, static_fall=1 * UA)


def triangle(time, start, width, area):
    """A pulse of the given area, rising for width/2 and falling for width/2."""
    peak = 2 * area / width
    middle = start + width / 2
    return peak * np.clip(1 - np.abs(time - middle) / (width / 2), 0.0, None)


def pin_currents(time, values, overlap_fall_at=FALL_EDGE + 2e-9, overlap_rise_at=RISE_EDGE + 2e-9):
    """VREFH current out of its source and VREFL current into its source, both DACs."""
    high = triangle(time, RISE_EDGE + 1e-9, 1e-9, values["ladder"])
    high += values["static_rise"] * ((time >= RISE_EDGE + 1e-9) & (time < FALL_EDGE + 1e-9))
    high += triangle(time, FALL_EDGE + 0.5e-9, 1e-9, values["gate_high"])
    high += triangle(time, overlap_fall_at, 1e-9, values["overlap_fall"])
    high += values["static_fall"] * (time >= FALL_EDGE + 5e-9)

    low = triangle(time, RISE_EDGE + 0.5e-9, 1e-9, values["gate_low"])
    low += triangle(time, overlap_rise_at, 1e-9, values["overlap_rise"])
    low += values["static_rise"] * ((time >= RISE_EDGE + 1e-9) & (time < FALL_EDGE + 1e-9))

    equal_high = triangle(time, FALL_EDGE + 0.5e-9, 1e-9, values["gate_high"])
    equal_low = triangle(time, RISE_EDGE + 0.5e-9, 1e-9, values["gate_low"])
    return high, low, equal_high, equal_low


def wave(tmp_path, values=CHARGES, loads=((RISE_EDGE, 255, 1), (FALL_EDGE, 0, 1)), end=END,
         equal_moves=True, drop=(), **pulses):
    time = wave_cases.grid(end, STEP)
    logic = wave_cases.logic(time, list(loads))
    high, low, equal_high, equal_low = pin_currents(time, values, **pulses)
    equal_level = VREFL + (VREFH - VREFL) * np.clip((time - 360e-9) / 40e-9, 0.0, 1.0)
    if not equal_moves:
        equal_level = np.full_like(time, VREFL)
    columns = {
        "v(out)": np.full_like(time, 0.4),
        **{f"v({name})": logic[name] for name in ["clk", "rst_n", "load", "fast"] + wave_cases.BITS + ["vdd"]},
        "v(vrefh)": VREFH - SOURCE_OHMS * high,
        "v(vrefl)": VREFL + SOURCE_OHMS * low,
        "v(equalh)": equal_level - SOURCE_OHMS * equal_high,
        "v(equall)": equal_level + SOURCE_OHMS * equal_low,
        "i(vvrefh)": -high,
        "i(vvrefl)": low,
        "i(vequalh)": -equal_high,
        "i(vequall)": equal_low,
    }
    names = [name for name in columns if name not in drop]
    path = tmp_path / "references_wave.txt"
    np.savetxt(path, np.column_stack([time] + [columns[name] for name in names]), fmt="%.10g",
               header=" ".join(["time"] + names), comments="")
    return str(path)


def figures_of(path):
    lines = references_post.report(read_wrdata(path, required=["out"]))
    return {name: float(value) for name, value in (line.split(" = ") for line in lines)}


#------------------------------------------------------------------------------
# Known answers
#------------------------------------------------------------------------------

def test_overlap_is_the_charge_left_after_static_and_gate_charge(tmp_path):
    figures = figures_of(wave(tmp_path))
    # static currents that the 20 ns windows hold: 8 uA from 1 ns after the
    # rising edge, 8 uA for 0.9 ns and 1 uA for 15.1 ns after the falling one
    edge = wave_cases.EDGE / 2
    rise_static = 8 * UA * (20e-9 + edge - 1e-9)
    fall_static = 8 * UA * (1e-9 - edge) + 1 * UA * (20e-9 + edge - 5e-9)
    assert figures["raw_fall_pc"] == pytest.approx((2.9 * PC + fall_static) / PC, abs=2e-3)
    assert figures["raw_rise_pc"] == pytest.approx((-0.2 * PC + rise_static) / PC, abs=2e-3)
    assert figures["equal_fall_pc"] == pytest.approx(0.9, abs=2e-3)
    assert figures["equal_rise_pc"] == pytest.approx(-0.5, abs=2e-3)
    assert figures["overlap_fall_pc"] == pytest.approx((2.0 * PC + fall_static - 20e-9 * UA) / PC, abs=2e-3)
    assert figures["overlap_rise_pc"] == pytest.approx((0.3 * PC + rise_static - 160e-9 * UA) / PC, abs=2e-3)
    assert figures["static_fall_ua"] == pytest.approx(1.0, rel=1e-3)
    assert figures["static_rise_ua"] == pytest.approx(8.0, rel=1e-3)


def test_peaks_and_droop_at_the_pins(tmp_path):
    figures = figures_of(wave(tmp_path))
    overlap_peak = 2 * 2.0 * PC / 1e-9
    gate_peak = 2 * 0.5 * PC / 1e-9
    assert figures["peak_vrefh_fall_ma"] == pytest.approx(overlap_peak * 1e3, rel=0.01)
    assert figures["vrefh_min_fall_v"] == pytest.approx(VREFH - SOURCE_OHMS * overlap_peak, abs=1e-4)
    assert figures["peak_vrefl_rise_ma"] == pytest.approx(gate_peak * 1e3, rel=0.01)
    assert figures["vrefl_max_rise_v"] == pytest.approx(VREFL + SOURCE_OHMS * (2 * 0.3 * PC / 1e-9 + 8 * UA),
                                                        abs=2e-5)
    assert figures["peak_vrefh_rise_ma"] == pytest.approx(2 * 0.8 * PC / 1e-9 * 1e3, rel=0.01)


def test_overlap_scales_with_the_overlap_current(tmp_path):
    double = dict(CHARGES, overlap_fall=4.0 * PC, overlap_rise=0.6 * PC)
    figures = figures_of(wave(tmp_path, values=double))
    assert figures["overlap_fall_pc"] == pytest.approx(4.0, abs=0.01)
    assert figures["overlap_rise_pc"] == pytest.approx(0.6, abs=0.01)


def test_charge_into_the_vrefh_source_reads_negative(tmp_path):
    figures = figures_of(wave(tmp_path, values=dict(CHARGES, overlap_fall=-1.0 * PC)))
    assert figures["overlap_fall_pc"] == pytest.approx(-1.0, abs=0.01)


@pytest.mark.parametrize("first, second", [(3.0, -5.0), (-5.0, 3.0)])
def test_peak_is_the_largest_magnitude_in_either_order(tmp_path, first, second):
    values = dict(CHARGES, overlap_fall=first * PC, static_fall=0.0)
    path = wave(tmp_path, values=values)
    columns = read_wrdata(path, required=["out"])
    time = columns["time"]
    extra = triangle(time, FALL_EDGE + 8e-9, 1e-9, second * PC)
    columns["i(vvrefh)"] = columns["i(vvrefh)"] - extra
    figures = references_post.step_figures(columns, "fall", FALL_EDGE, float(time[-1]))
    assert figures["peak_vrefh"] == pytest.approx(2 * 5.0 * PC / 1e-9, rel=0.01)


#------------------------------------------------------------------------------
# Windows and edges
#------------------------------------------------------------------------------

@pytest.mark.parametrize("offset", [-3e-9, 21e-9])
def test_charge_outside_the_window_is_left_out(tmp_path, offset):
    figures = figures_of(wave(tmp_path, overlap_fall_at=FALL_EDGE + offset))
    assert figures["overlap_fall_pc"] == pytest.approx(0.0, abs=0.01)


def test_overlap_on_the_other_edge_is_not_counted(tmp_path):
    figures = figures_of(wave(tmp_path, overlap_fall_at=RISE_EDGE + 2e-9,
                              overlap_rise_at=FALL_EDGE + 2e-9))
    assert figures["overlap_fall_pc"] == pytest.approx(0.0, abs=0.01)
    assert figures["overlap_rise_pc"] == pytest.approx(0.0, abs=0.01)


def test_steps_are_found_at_their_clock_edges(tmp_path):
    columns = read_wrdata(wave(tmp_path), required=["out"])
    found = references_post.full_scale_steps(columns)
    assert found["rise"][0] == pytest.approx(RISE_EDGE + wave_cases.EDGE / 2, abs=0.05e-9)
    assert found["fall"][0] == pytest.approx(FALL_EDGE + wave_cases.EDGE / 2, abs=0.05e-9)
    assert found["fall"][1] == pytest.approx(END - STEP, abs=1e-12)


#------------------------------------------------------------------------------
# Runs that cannot be judged
#------------------------------------------------------------------------------

def test_equal_run_at_the_wrong_level_fails(tmp_path):
    with pytest.raises(WaveformError, match="equalh"):
        figures_of(wave(tmp_path, equal_moves=False))


def test_missing_equal_current_fails(tmp_path):
    with pytest.raises(WaveformError, match="i\\(vequalh\\)"):
        figures_of(wave(tmp_path, drop=["i(vequalh)"]))


def test_missing_fall_step_fails(tmp_path):
    with pytest.raises(WaveformError, match="fall"):
        figures_of(wave(tmp_path, loads=((RISE_EDGE, 255, 1),)))


def test_short_hold_fails(tmp_path):
    with pytest.raises(WaveformError, match="held under"):
        figures_of(wave(tmp_path, end=FALL_EDGE + 30e-9))


@pytest.mark.parametrize("path", [os.path.join(CASES, "references_garbled.txt"),
                                  os.path.join(CASES, "references_absent.txt")])
def test_unreadable_waveform_fails(path):
    result = subprocess.run([sys.executable, "-m", "model.references_post", path], cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert " = " not in result.stdout


def test_command_prints_every_figure(tmp_path):
    result = subprocess.run([sys.executable, "-m", "model.references_post", wave(tmp_path)], cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode == 0
    names = [line.split(" = ")[0] for line in result.stdout.splitlines()]
    assert len(names) == 16
    assert {"overlap_fall_pc", "overlap_rise_pc", "peak_vrefh_fall_ma", "vrefl_max_rise_v"} <= set(names)
