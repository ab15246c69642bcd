#==============================================================================
# test_hybrid_design.py  known answers of the hybrid cascode procedure
#==============================================================================

import sys
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest
from scipy import signal
from scipy.optimize import brentq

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
    assert found["gm1"] == pytest.approx(4.8e-4, rel=1e-9, abs=0)
    assert found["cb"] == pytest.approx(2.1e-13, rel=1e-9, abs=0)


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
    expected = 10.15 * 20.15 * 2e-15
    assert hd.built_compensation(CASES / "mim_pair.spice") == pytest.approx(expected, rel=1e-9, abs=0)


def test_built_compensation_refuses_unequal_pair():
    with pytest.raises(ValueError):
        hd.built_compensation(CASES / "mim_unequal.spice")


def test_built_compensation_refuses_missing_capacitor(tmp_path):
    lone = tmp_path / "lone.spice"
    lone.write_text((CASES / "mim_pair.spice").read_text().replace("XCS", "* XCS"))
    with pytest.raises(ValueError):
        hd.built_compensation(lone)


#------------------------------------------------------------------------------
# Node model
#------------------------------------------------------------------------------

# wl_ota at tt, rounded: gm1 of one side, gm2, gm3, gm4, gm7 (S) and Ca, CB, CL (F)
NODE = dict(gm1=500e-6, gm2=740e-6, gm3=600e-6, gm4=3.2e-3, ca=0.69e-12, cs=0.69e-12, cb=0.2e-12,
            cl=4.3e-12, f=0.5)


def weighted_poles(network):
    poles, weights = network.modes()
    return np.sort_complex(poles[np.abs(weights) > 1e-9])


def test_network_is_eq1_when_symmetric():
    loop = hd.Loop(500e-6, 740e-6, 3.2e-3, 0.69e-12, 0.2e-12, 4.3e-12, 0.5)
    network = hd.Network(**dict(NODE, gm3=740e-6))
    assert np.allclose(weighted_poles(network), np.sort_complex(loop.poles()), rtol=1e-9)
    assert network.slow_pole() == pytest.approx(loop.slow_pole(), rel=1e-9, abs=0)
    assert network.linear_settling_time() == pytest.approx(hd.linear_settling_time(loop), abs=1e-11)


def test_network_takes_gm3_and_cs():
    # quartic of the four nodes with half the signal at XA and half at YA
    gm1, gm2, gm3, gm4, f = 500e-6, 740e-6, 600e-6, 3.2e-3, 0.5
    ca, cs, cb, cl = 0.69e-12, 0.5e-12, 0.2e-12, 4.3e-12
    quartic = [cb * cl * ca * cs,
               cb * (cl * ca * gm3 + cl * cs * gm2 - ca * cs * f * gm1 + ca * cs * gm2 + ca * cs * gm3),
               (2 * cb * cl * gm2 * gm3 - cb * ca * f * gm1 * gm3 + 2 * cb * ca * gm2 * gm3
                - cb * cs * f * gm1 * gm2 + 2 * cb * cs * gm2 * gm3 + 2 * ca * cs * gm2 * gm4
                + 2 * ca * cs * gm3 * gm4) / 2,
               gm4 * (ca * f * gm1 * gm3 + 2 * ca * gm2 * gm3 + cs * f * gm1 * gm2 + 2 * cs * gm2 * gm3) / 2,
               f * gm1 * gm2 * gm3 * gm4]
    network = hd.Network(gm1, gm2, gm3, gm4, ca, cs, cb, cl, f)
    assert np.allclose(np.sort_complex(network.poles()), np.sort_complex(np.roots(quartic)), rtol=1e-9)


def test_network_node_and_miller_capacitance():
    # equal node capacitance cx at XA and YA, and cgd from V1 to OUT: the
    # odd mode of XA and YA drops out at -gm2 / (Ca + cx), the rest is a cubic
    gm1, gm2, gm4, ca, cb, cl, f = 500e-6, 740e-6, 3.2e-3, 0.69e-12, 0.2e-12, 4.3e-12, 0.5
    cx, cgd = 0.15e-12, 12e-15
    cubic = [cb * cl * ca + cb * cl * cx + cb * ca * cgd + 2 * cb * ca * cx + cb * cgd * cx
             + cl * ca * cgd + cl * cgd * cx + 2 * ca * cgd * cx,
             cb * cl * gm2 - cb * ca * f * gm1 + 2 * cb * ca * gm2 + cb * cgd * gm2 + cl * cgd * gm2
             - ca * cgd * f * gm1 + ca * cgd * gm4 + cgd * cx * gm4,
             gm2 * (2 * ca * gm4 - cgd * f * gm1 + cgd * gm4),
             f * gm1 * gm2 * gm4]
    network = hd.Network(gm1, gm2, gm2, gm4, ca, ca, cb, cl, f, cxa=cx, cya=cx, cgd4=cgd)
    assert np.allclose(weighted_poles(network), np.sort_complex(np.roots(cubic)), rtol=1e-9)
    poles, weights = network.modes()
    odd = np.argmin(np.abs(poles + gm2 / (ca + cx)))
    assert poles[odd].real == pytest.approx(-gm2 / (ca + cx), rel=1e-9, abs=0)
    assert abs(weights[odd]) < 1e-9


def test_network_mirror_node():
    # symmetric core with the mirror node G (cg, gm7): a quartic
    gm1, gm2, gm4, gm7, f = 500e-6, 740e-6, 3.2e-3, 230e-6, 0.5
    ca, cb, cl, cg = 0.69e-12, 0.2e-12, 4.3e-12, 0.6e-12
    quartic = [2 * cb * cl * ca * cg,
               2 * cb * cl * ca * gm7 + 2 * cb * cl * cg * gm2 - cb * ca * cg * f * gm1
               + 4 * cb * ca * cg * gm2,
               2 * cb * cl * gm2 * gm7 - 2 * cb * ca * f * gm1 * gm7 + 4 * cb * ca * gm2 * gm7
               + 4 * ca * cg * gm2 * gm4,
               4 * ca * gm2 * gm4 * gm7 + cg * f * gm1 * gm2 * gm4,
               2 * f * gm1 * gm2 * gm4 * gm7]
    network = hd.Network(gm1, gm2, gm2, gm4, ca, ca, cb, cl, f, gm7=gm7, cg=cg)
    assert np.allclose(weighted_poles(network), np.sort_complex(np.roots(quartic)), rtol=1e-9)


def test_network_step_starts_at_zero_and_ends_at_one_over_f():
    network = hd.Network(**NODE, cxa=0.2e-12, cya=0.1e-12, cgd4=12e-15, gm7=230e-6, cg=0.6e-12)
    _, weights = network.modes()
    assert weights.sum().real == pytest.approx(1.0, abs=1e-9)
    y, _, b = network.matrices()
    assert np.linalg.solve(y, b)[hd.OUT] == pytest.approx(1 / NODE["f"], rel=1e-9, abs=0)


def test_network_refuses_bad_values():
    with pytest.raises(ValueError):
        hd.Network(**dict(NODE, gm3=0.0)).poles()
    with pytest.raises(ValueError):
        hd.Network(**NODE, cxa=-1e-15).poles()
    with pytest.raises(ValueError):
        hd.Network(**NODE, cg=0.6e-12).poles()


def test_raise_for_settling_takes_the_first_gm1_that_settles():
    start = hd.Network(**dict(NODE, gm1=200e-6), cxa=0.2e-12, cya=0.1e-12, gm7=230e-6, cg=0.6e-12)
    sized = hd.raise_for_settling(start, ceiling=1e-3, target=45e-9)
    assert sized.linear_settling_time() <= 45e-9
    assert replace(sized, gm1=sized.gm1 / 1.005).linear_settling_time() > 45e-9
    with pytest.raises(ValueError):
        hd.raise_for_settling(start, ceiling=250e-6, target=45e-9)


def test_noise_floor_fills_the_built_capacitance():
    unit = hd.compensation_total(1.1, 0.67, 0.5, 226e-6, 0.0, 0.0)
    gm1 = hd.noise_floor(1082e-6, 228e-6, 0.69e-12, unit)
    total = hd.compensation_total(1.1, 0.67, 0.5, 226e-6, 1082e-6 / gm1, 228e-6 / gm1)
    assert total == pytest.approx(2 * 0.69e-12, rel=1e-9, abs=0)
    with pytest.raises(ValueError):
        hd.noise_floor(1082e-6, 228e-6, 0.4 * unit, unit)


#------------------------------------------------------------------------------
# Node capacitances and wiring
#------------------------------------------------------------------------------

def test_node_point_read():
    point = hd.read_node_point((CASES / "design_ota_op.log").read_text())
    assert point["gm3"] == pytest.approx(603.817e-6, rel=1e-9, abs=0)
    assert point["id1"] == pytest.approx(30.844e-6, rel=1e-9, abs=0)
    assert point["cxa"] == pytest.approx(160.131e-15, rel=1e-9, abs=0)
    assert point["cb_core"] == pytest.approx(187.37e-15, rel=1e-9, abs=0)
    assert point["cgd4"] == pytest.approx(11.7558e-15, rel=1e-9, abs=0)
    assert point["ca"] == pytest.approx(688.205e-15, rel=1e-9, abs=0)


def test_node_point_missing_capacitance_fails():
    text = (CASES / "design_ota_op.log").read_text().replace("cxa_ff = 160.131\n", "")
    with pytest.raises(ValueError):
        hd.read_node_point(text)


def test_node_point_empty_capacitance_fails():
    text = (CASES / "design_ota_op.log").read_text().replace("cya_ff = 74.7646", "cya_ff = ")
    with pytest.raises(ValueError):
        hd.read_node_point(text)


def test_node_point_disagreeing_transient_fails():
    text = (CASES / "design_ota_op.log").read_text().replace("id2_ua = 40.3924", "id2_ua = 24.6")
    with pytest.raises(ValueError):
        hd.read_node_point(text)


def test_wiring_known_answer():
    wiring = hd.read_wiring((CASES / "design_wiring.spice").read_text())
    assert wiring["xa"] == pytest.approx((4e-15, 10e-15), rel=1e-9, abs=0)
    assert wiring["ya"] == pytest.approx((3e-15, 5e-15), rel=1e-9, abs=0)
    assert wiring["v1"] == pytest.approx((1e-15, 6.5e-15), rel=1e-9, abs=0)
    assert wiring["g"] == pytest.approx((0.0, 7.5e-15), rel=1e-9, abs=1e-30)


def test_wiring_missing_node_fails():
    text = (CASES / "design_wiring.spice").read_text()
    text = text.replace("Cw3 OUT ya 3e-15\n", "").replace("Cw4 ya VDD 5e-15\n", "")
    with pytest.raises(ValueError):
        hd.read_wiring(text)


def test_wiring_garbled_value_fails():
    text = (CASES / "design_wiring.spice").read_text().replace("8e-15", "8f")
    with pytest.raises(ValueError):
        hd.read_wiring(text)


def test_wiring_without_core_fails():
    text = (CASES / "design_wiring.spice").read_text().replace("wl_ota", "other")
    with pytest.raises(ValueError):
        hd.read_wiring(text)


#------------------------------------------------------------------------------
# Widths and trial netlists
#------------------------------------------------------------------------------

UT = 0.025865


def test_inversion_coefficient_known_answer():
    # gm/Id = 2 / (n Ut (1 + sqrt(1 + 4 IC))) is 1 / (2 n Ut) at IC = 2
    assert hd.inversion_coefficient(1 / (2 * 1.3 * UT), UT) == pytest.approx(2.0)
    with pytest.raises(ValueError):
        hd.inversion_coefficient(1 / (1.3 * UT), UT)


def test_resize_known_answer():
    # IC 2 to IC 4 at the same current halves the width
    current = 40e-6
    gm_at_ic4 = current * 2 / (1.3 * UT * (1 + np.sqrt(17)))
    assert hd.resize(10.0, current / (2 * 1.3 * UT), current, gm_at_ic4, UT) == pytest.approx(5.0)
    with pytest.raises(ValueError):
        hd.resize(10.0, current / (2 * 1.3 * UT), current, 0.99 * current / (1.3 * UT), UT)


def test_trial_netlist_round_trip():
    text = (CASES / "design_ota.spice").read_text()
    assert hd.read_widths(text) == {"M1": 48.0, "M2": 16.0, "M3": 96.0, "M4": 48.0}
    trial = hd.write_trial(text, {"M1": 14.08, "M2": 16.0, "M3": 98.77, "M4": 22.19})
    assert hd.read_widths(trial) == {"M1": 14.08, "M2": 16.0, "M3": 98.77, "M4": 22.19}
    assert "XM4   OUT  V1   VSS  VSS  sky130_fd_pr__nfet_01v8 w=22.19 l=0.5\n" in trial
    assert "+ ad=6.435 as=6.435 pd=44.96 ps=44.96\n" in trial
    assert "XM6A  XA   VBN  VSS  VSS  sky130_fd_pr__nfet_01v8 w=12 l=2 m=7\n" in trial


def test_trial_netlist_missing_instance_fails():
    text = (CASES / "design_ota.spice").read_text().replace("XM2B ", "XM2C ")
    with pytest.raises(ValueError):
        hd.write_trial(text, {"M1": 14.0, "M2": 16.0, "M3": 96.0, "M4": 22.0})
    with pytest.raises(ValueError):
        hd.read_widths(text)


def test_trial_netlist_unequal_pair_fails():
    text = (CASES / "design_ota.spice").read_text().replace("VBPC YB   VDD  sky130_fd_pr__pfet_01v8_lvt w=96",
                                                            "VBPC YB   VDD  sky130_fd_pr__pfet_01v8_lvt w=90")
    with pytest.raises(ValueError):
        hd.read_widths(text)


#------------------------------------------------------------------------------
# Refinement loop
#------------------------------------------------------------------------------

def test_refine_that_never_settles_fails(tmp_path, monkeypatch):
    point = hd.read_node_point((CASES / "design_ota_op.log").read_text())
    runs = []

    def simulate(netlist, out):
        runs.append(netlist)
        swing = dict(point, cb_core=point["cb_core"] * (1.3 if len(runs) % 2 else 1.0))
        return {"tt": swing, "slow": swing}

    monkeypatch.setattr(hd, "BUILD", tmp_path)
    wiring = hd.read_wiring((CASES / "design_wiring.spice").read_text())
    monkeypatch.setattr(hd, "extract_wiring", lambda out: wiring)
    monkeypatch.setattr(hd, "simulate_core", simulate)
    _, _, start = hd.paper_rows(ca=0.6882e-12)
    with pytest.raises(RuntimeError):
        hd.refine(start, limit=2, log=None)
    assert len(runs) == 3
    assert (tmp_path / "pass2" / "wl_ota.spice").is_file()


#------------------------------------------------------------------------------
# Sign-off settling figures
#------------------------------------------------------------------------------

VALUES_HEADER = "row,where,value,unit,netlist\n"


def signoff_run(folder, rows, extracted=True):
    (folder / "spec").mkdir(parents=True)
    (folder / "spec" / "values.csv").write_text(VALUES_HEADER + rows)
    (folder / "netlists").mkdir()
    title = "* wl_ota, extracted by Magic" if extracted else "* wl_ota schematic"
    (folder / "netlists" / "wl_ota.spice").write_text(title + "\n.subckt wl_ota\n.ends\n")
    return folder


def test_signoff_settling_reads_the_named_run(tmp_path):
    run = signoff_run(tmp_path / "run", "fast_settling,tt,39.5727,ns,schematic\n"
                                        "fast_settling_stretch,tt,39.5727,ns,schematic\n"
                                        "fast_settling,slow,47.9,ns,schematic\n"
                                        "low_power_settling,slow,160.2,ns,schematic\n")
    found, note = hd.signoff_settling(run)
    assert found == {"tt": 39.5727, "slow": 47.9}
    assert str(run) in note and "extracted" in note


def test_signoff_settling_names_a_schematic_core(tmp_path):
    run = signoff_run(tmp_path / "run", "fast_settling,tt,41.0,ns,schematic\n", extracted=False)
    found, note = hd.signoff_settling(run)
    assert found == {"tt": 41.0}
    assert "wl_ota schematic" in note


@pytest.mark.parametrize("run", [None, "missing"])
def test_signoff_settling_without_a_run_gives_none(tmp_path, run):
    found, note = hd.signoff_settling(None if run is None else tmp_path / run)
    assert found == {}
    assert "not shown" in note


@pytest.mark.parametrize("text", ["fast_settling,tt,fast,ns,schematic\n", "fast_settling\n"])
def test_signoff_settling_refuses_a_garbled_file(tmp_path, text):
    run = signoff_run(tmp_path / "run", text)
    with pytest.raises(ValueError):
        hd.signoff_settling(run)


def test_signoff_settling_refuses_a_file_without_header(tmp_path):
    run = signoff_run(tmp_path / "run", "")
    (run / "spec" / "values.csv").write_text("fast_settling,tt,39.2,ns,schematic\n")
    with pytest.raises(ValueError):
        hd.signoff_settling(run)


def settle_fast_line(text):
    lines = [line for line in text.splitlines() if line.startswith("settle_fast ns")]
    assert len(lines) == 1
    return lines[0].split()[2:]


@pytest.fixture
def quick_design(tmp_path, monkeypatch):
    """simulated_design with the ngspice runs replaced by one recorded operating point."""
    point = hd.read_node_point((CASES / "design_ota_op.log").read_text())
    monkeypatch.setattr(hd, "BUILD", tmp_path / "build")
    wiring = hd.read_wiring((CASES / "design_wiring.spice").read_text())
    monkeypatch.setattr(hd, "extract_wiring", lambda out: wiring)
    committed = hd.read_widths((hd.ROOT / "spice" / "wl_ota.spice").read_text())

    ut = hd.BOLTZMANN * hd.TT_KELVIN / hd.ELECTRON_CHARGE

    # Each sized gm follows its width at a fixed current, as the script's own
    # inversion-coefficient fit has it, so the passes settle
    def simulate(netlist, out):
        widths = hd.read_widths(Path(netlist).read_text())
        scaled = dict(point)
        for device, (gm, current, _) in hd.SIZED.items():
            level = hd.inversion_coefficient(point[gm] / point[current], ut) * committed[device] / widths[device]
            ceiling = 1 / (hd.SLOPE_FACTOR * ut)
            scaled[gm] = point[current] * brentq(lambda ratio: hd.inversion_coefficient(ratio, ut) - level,
                                                 1e-3 * ceiling, ceiling * (1 - 1e-9))
        return {"tt": scaled, "slow": scaled}

    monkeypatch.setattr(hd, "simulate_core", simulate)
    monkeypatch.setattr(hd, "simulate_headroom", lambda netlist, out: {})
    return tmp_path


def test_table_without_a_run_shows_no_settling(quick_design):
    text = hd.simulated_design(run=None)
    assert settle_fast_line(text) == []
    assert "No sign-off run was named" in " ".join(text.split())


def test_table_without_values_shows_no_settling(quick_design):
    text = hd.simulated_design(run=quick_design / "empty_run")
    assert settle_fast_line(text) == []


def test_table_takes_settling_from_the_run(quick_design):
    run = signoff_run(quick_design / "run", "fast_settling,tt,39.57,ns,schematic\n"
                                            "fast_settling,slow,48.12,ns,schematic\n")
    assert settle_fast_line(hd.simulated_design(run=run)) == ["39.57", "48.12"]
