#==============================================================================
# test_hybrid_design.py  known answers of the hybrid cascode procedure
#==============================================================================

import sys
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest
from scipy import signal

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "design"))
import hybrid_design as hd  # noqa: E402

# Review case R1: alpha 1, zeta 0.9, wn 2e8, f 0.5, Ca = Cs = 0.7 pF, CL 4.3 pF, CB 0.3 pF
REVIEW = dict(alpha=1.0, zeta=0.9, wn=2e8, ca=0.7e-12, cb=0.3e-12, cl=4.3e-12, f=0.5)


#------------------------------------------------------------------------------
# Eq. 3
#------------------------------------------------------------------------------

@pytest.mark.parametrize("alpha, zeta", [(1.0, 0.9), (0.6, 0.7), (1.8, 0.95)])
def test_eq3_matches_third_order_step(alpha, zeta):
    wn = 1.0
    pole = alpha * zeta * wn
    system = signal.lti([pole * wn**2], np.polymul([1, pole], [1, 2 * zeta * wn, wn**2]))
    times = np.linspace(0, 20, 2001)
    _, response = signal.step(system, T=times)
    assert np.max(np.abs((1 - response) - hd.settling_error(alpha, zeta, times))) < 1e-6


def test_normalised_settling_time_at_paper_point():
    assert hd.normalised_settling_time(1.0, 0.9) == pytest.approx(9.03, abs=0.02)


def test_tighter_error_takes_longer():
    loose = hd.normalised_settling_time(1.0, 0.9, error=0.002)
    tight = hd.normalised_settling_time(1.0, 0.9, error=0.00002)
    assert tight > loose + 2


#------------------------------------------------------------------------------
# Eq. 7, 15 to 17
#------------------------------------------------------------------------------

def test_third_order_optimum_review_case():
    gm1, gm2, gm4 = hd.third_order_optimum(**REVIEW)
    assert gm1 == pytest.approx(192e-6, rel=0.01)
    assert gm4 == pytest.approx(227e-6, rel=0.02)
    assert gm2 > gm1


def test_compensation_total_known_answer():
    # 2kT / (3 f v^2) at 300 K, f 0.5, 150 uV, times the eq. 7 shape 3 * 2.62 / 3.43
    expected = 2 * 1.380649e-23 * 300 / (3 * 0.5 * 150e-6**2) * (3 * 2.62 / 3.43)
    found = hd.compensation_total(1.0, 0.9, 0.5, 150e-6, 0.0, 0.0, temperature=300)
    assert found == pytest.approx(expected, rel=1e-3)
    assert hd.compensation_total(1.0, 0.9, 0.5, 150e-6, 1.0, 0.0, temperature=300) == pytest.approx(2 * found)


#------------------------------------------------------------------------------
# Eq. 1 pole solver
#------------------------------------------------------------------------------

def review_loop(gm4):
    gm1, gm2, _ = hd.third_order_optimum(**REVIEW)
    return hd.Loop(gm1, gm2, gm4, REVIEW["ca"], REVIEW["cb"], REVIEW["cl"], REVIEW["f"])


def test_class_a_gm4_leaves_one_slow_real_pole():
    loop = review_loop(2.7e-3)
    assert loop.slow_pole() == pytest.approx(0.5 * 192e-6 / 1.4e-12, rel=0.05)
    assert 86e-9 <= hd.linear_settling_time(loop) <= 90e-9


def test_third_order_optimum_settles_faster():
    optimum = review_loop(hd.third_order_optimum(**REVIEW)[2])
    slow = review_loop(2.7e-3)
    assert hd.linear_settling_time(optimum) < 0.7 * hd.linear_settling_time(slow)


def test_raise_gm1_reaches_target_and_settles():
    sized = hd.raise_gm1(review_loop(2.7e-3))
    assert sized.slow_pole() >= hd.SLOW_POLE_RAD_S
    assert sized.gm1 == pytest.approx(hd.SLOW_POLE_RAD_S * 1.4e-12 / 0.5, rel=0.1)
    assert hd.linear_settling_time(sized) < 50e-9


def test_raise_gm1_refuses_an_unreachable_target():
    weak = replace(review_loop(2.7e-3), gm2=40e-6)
    with pytest.raises(ValueError):
        hd.raise_gm1(weak)


#------------------------------------------------------------------------------
# Operating point input
#------------------------------------------------------------------------------

GOOD = "gm1 = 4.8e-4\ngm2 = 3.1e-4\ngm3 = 2.9e-4\ngm4 = 2.2e-3\ngm6 = 3.0e-4\ngm7 = 1.5e-4\ncb = 2.1e-13\n"


def test_operating_point_read():
    found = hd.read_operating_point("fast = 1\n" + GOOD)
    assert found["gm1"] == pytest.approx(4.8e-4)
    assert found["cb"] == pytest.approx(2.1e-13)


def test_operating_point_missing_value_fails():
    with pytest.raises(ValueError):
        hd.read_operating_point(GOOD.replace("cb = 2.1e-13\n", ""))


def test_operating_point_garbled_value_fails():
    with pytest.raises(ValueError):
        hd.read_operating_point(GOOD.replace("2.2e-3", "2.2e-3x"))


def test_operating_point_negative_value_fails():
    with pytest.raises(ValueError):
        hd.read_operating_point(GOOD.replace("gm4 = 2.2e-3", "gm4 = -2.2e-3"))


#------------------------------------------------------------------------------
# Built capacitors
#------------------------------------------------------------------------------

CASES = Path(__file__).resolve().parent / "cases"


def test_built_compensation_from_netlist():
    assert hd.built_compensation(CASES / "mim_pair.spice") == pytest.approx(10.15 * 20.15 * 2e-15)


def test_built_compensation_refuses_unequal_pair():
    with pytest.raises(ValueError):
        hd.built_compensation(CASES / "mim_unequal.spice")


def test_built_compensation_refuses_missing_capacitor(tmp_path):
    lone = tmp_path / "lone.spice"
    lone.write_text((CASES / "mim_pair.spice").read_text().replace("XCS", "* XCS"))
    with pytest.raises(ValueError):
        hd.built_compensation(lone)
