#==============================================================================
# test_loop_gain.py  loop_gain control section on loops of known gain
#==============================================================================

import os

import numpy as np
import pytest

from tests.bench_control import ROOT, run_control

CIRCUIT = os.path.join(ROOT, "tests", "cases", "loop_synthetic.spice")
VDD = 1.8

# three poles, no peak in the sweep: 60 dB, unity near 9.5 MHz
PLAIN = dict(a0=2000, km=0, kc=0, f1=10e3, f2=30e6, f3=100e6, f0=100e9, q=0.5)
# the same with a peak at 60 MHz, above 0 dB at double gain only
PEAK = dict(PLAIN, f2=1e9, f3=2e9, f0=60e6, q=4)


def simulate(tmp_path, circuit=CIRCUIT, **values):
    return run_control(tmp_path, "loop_gain.spice", circuit, "loop gain of a known loop",
                       dict(vdd=VDD, **values))


def loop(values, mode, code, frequency):
    gain = values["a0"] * (1 + values["km"] * mode) * (1 + values["kc"] * (code == 255)) / 2
    s = 2j * np.pi * frequency
    poles = (1 + s / (2 * np.pi * values["f1"])) * (1 + s / (2 * np.pi * values["f2"])) \
        * (1 + s / (2 * np.pi * values["f3"]))
    w0 = 2 * np.pi * values["f0"]
    peak = 1 / (1 + s / (w0 * values["q"]) + (s / w0) ** 2)
    return gain * peak / poles


def expected(values, mode, code):
    """Unity crossings, phase margin, -180 degree crossings and gain margin, on a fine grid."""
    frequency = np.logspace(3, np.log10(2e9), 400001)
    gain = loop(values, mode, code, frequency)
    magnitude, phase = np.abs(gain), np.degrees(np.unwrap(np.angle(gain)))
    above, beyond = magnitude > 1, phase < -180
    unity = np.nonzero(above[:-1] != above[1:])[0]
    turns = np.nonzero(beyond[:-1] != beyond[1:])[0]
    margins = [-20 * np.log10(magnitude[index]) for index in turns]
    return dict(unity=len(unity), pm=180 + phase[unity[0]], ugf=frequency[unity[0]],
                phase_180=len(turns), margin=min(margins) if margins else None)


#------------------------------------------------------------------------------
# Known answers
#------------------------------------------------------------------------------

def test_three_pole_loop(tmp_path):
    code, figures = simulate(tmp_path, **PLAIN)
    assert code == 0
    answer = expected(PLAIN, 1, 0)
    assert figures["pm_fast_deg"][0] == pytest.approx(answer["pm"], abs=0.3)
    assert figures["ugf_fast_mhz"][0] == pytest.approx(answer["ugf"] / 1e6, rel=0.01)
    assert figures["gain_margin_db"][0] == pytest.approx(answer["margin"], abs=0.2)
    assert figures["unity_crossings"] == [1, 1, 1, 1]
    assert figures["phase_180_crossings"] == [1, 1, 1, 1]
    assert figures["loop_1khz_db"][0] == pytest.approx(20 * np.log10(abs(loop(PLAIN, 1, 0, 1e3))), abs=0.01)
    assert figures["code"] == [0, 255, 0, 255]
    assert figures["level_v"] == pytest.approx([0.4, 1.196875, 0.4, 1.196875], abs=1e-5)


def test_peak_above_unity_gives_three_crossings(tmp_path):
    values = dict(PEAK, km=1)
    code, figures = simulate(tmp_path, **values)
    assert code == 0
    fast, low_power = expected(values, 1, 0), expected(values, 0, 0)
    assert (fast["unity"], low_power["unity"]) == (3, 1)
    assert figures["unity_crossings"] == [3, 3, 1, 1]
    assert figures["unity_crossings_worst"] == [3]
    assert figures["pm_fast_deg"][0] == pytest.approx(fast["pm"], abs=0.3)
    assert figures["gain_margin_worst_db"][0] == pytest.approx(fast["margin"], abs=0.3)
    assert fast["margin"] < 0


@pytest.mark.parametrize("km, kc, worst", [(1, 0, (1, 0)), (-0.5, 0, (0, 0)),
                                          (0, 1, (1, 255)), (0, -0.5, (1, 0))])
def test_worst_gain_margin_in_either_order(tmp_path, km, kc, worst):
    values = dict(PLAIN, km=km, kc=kc)
    code, figures = simulate(tmp_path, **values)
    assert code == 0
    answer = expected(values, *worst)
    assert figures["gain_margin_worst_db"][0] == pytest.approx(answer["margin"], abs=0.2)
    assert figures["gain_margin_worst_db"][0] == pytest.approx(min(figures["gain_margin_db"]), abs=1e-3)


@pytest.mark.parametrize("km, a0", [(1, 2000), (-0.5, 4000)])
def test_worst_crossings_in_either_order(tmp_path, km, a0):
    code, figures = simulate(tmp_path, **dict(PEAK, km=km, a0=a0))
    assert code == 0
    assert figures["unity_crossings_worst"] == [3]
    assert sorted(figures["unity_crossings"]) == [1, 1, 3, 3]


def test_no_phase_crossing_is_stated(tmp_path):
    values = dict(PLAIN, f2=1e9, f3=100e9)
    code, figures = simulate(tmp_path, **values)
    assert code == 0
    assert figures["phase_180_crossings"] == [0, 0, 0, 0]
    assert "gain_margin_db" not in figures
    assert "gain_margin_worst_db" not in figures


#------------------------------------------------------------------------------
# Loops that cannot be read
#------------------------------------------------------------------------------

def test_loop_below_unity_fails(tmp_path):
    code, figures = simulate(tmp_path, **dict(PLAIN, a0=1))
    assert code != 0
    assert "pm_fast_deg" not in figures


def test_circuit_without_injection_fails(tmp_path):
    with open(CIRCUIT) as handle:
        text = handle.read().replace("VINJ  INN   FB     DC 0 AC 1", "RINJ  INN   FB     1m")
    broken = tmp_path / "broken.spice"
    broken.write_text(text)
    code, figures = simulate(tmp_path, circuit=broken, **PLAIN)
    assert code != 0
    assert "pm_fast_deg" not in figures
