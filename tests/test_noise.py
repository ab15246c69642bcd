#==============================================================================
# test_noise.py  noise control section on poly units of known noise
#==============================================================================

import math
import os

import pytest

from tests.bench_control import ROOT, run_control

CIRCUIT = os.path.join(ROOT, "tests", "cases", "noise_units.spice")
VDD = 1.8
BOLTZMANN = 1.380649e-23
KELVIN = 300.15
BAND = 10e6 - 1
UNIT = 5e3
DIVIDER_UNITS, LADDER_UNITS = 16, 25


def simulate(tmp_path, km=0, kc=0, divider_noisy=1, ladder_noisy=1):
    params = dict(vdd=VDD, km=km, kc=kc, divider_noisy=divider_noisy, ladder_noisy=ladder_noisy)
    return run_control(tmp_path, "noise.spice", CIRCUIT, "noise of known units", params)


def noise_uv(units, gain):
    return gain * math.sqrt(4 * BOLTZMANN * KELVIN * UNIT * BAND * units) * 1e6


#------------------------------------------------------------------------------
# Known answers
#------------------------------------------------------------------------------

def test_unit_noise_sums_at_the_output(tmp_path):
    code, figures = simulate(tmp_path)
    assert code == 0
    assert figures["divider_noise_uv"][0] == pytest.approx(noise_uv(DIVIDER_UNITS, 2), rel=0.002)
    assert figures["ladder_noise_uv"][0] == pytest.approx(noise_uv(LADDER_UNITS, 2), rel=0.002)
    assert figures["noise_uv"][0] == pytest.approx(noise_uv(DIVIDER_UNITS + LADDER_UNITS, 2), rel=0.002)
    assert figures["fast"] == [1, 1, 1, 0, 0, 0]
    assert figures["code"] == [0, 128, 255, 0, 128, 255]
    assert figures["level_v"] == pytest.approx([0.4, 0.8, 1.196875] * 2, abs=1e-5)


@pytest.mark.parametrize("km, kc, fast, code", [(1, 0.2, 1, 255), (1, -0.2, 1, 0),
                                                (-0.5, 0.2, 0, 255), (-0.5, -0.2, 0, 0)])
def test_worst_case_in_either_order(tmp_path, km, kc, fast, code):
    result, figures = simulate(tmp_path, km=km, kc=kc)
    assert result == 0
    gain = (2 + km * fast) * (1 + kc * code / 255)
    assert figures["noise_worst_uv"][0] == pytest.approx(noise_uv(DIVIDER_UNITS + LADDER_UNITS, gain), rel=0.002)
    assert figures["noise_worst_fast"] == [fast]
    assert figures["noise_worst_level_v"][0] == pytest.approx(0.4 + code * 0.4 / 128, abs=1e-5)


#------------------------------------------------------------------------------
# Silent units
#------------------------------------------------------------------------------

@pytest.mark.parametrize("divider, ladder", [(0, 1), (1, 0)])
def test_silent_units_fail(tmp_path, divider, ladder):
    code, figures = simulate(tmp_path, divider_noisy=divider, ladder_noisy=ladder)
    assert code != 0
    assert "noise_uv" not in figures
