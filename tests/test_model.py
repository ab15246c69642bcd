#==============================================================================
# test_model.py  known answers of the error and noise model
#==============================================================================

import math
import re
import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest
from scipy import signal
from scipy.optimize import brentq

from model import blocks, buffer, dac_model, ladder
from model.buffer import BufferParameters
from model.ladder import Branch, Ladder, LadderError, Switch
from model.settle_post import BAND
from model.spice import (SpiceError, check_log, mismatch_header, parse_device, parse_value,
                         read_subcircuits, read_values)
from model.waveform import WaveformError, read_wrdata
from tests import wave_cases

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "design"))
import hybrid_design as hd  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"

UNIT = 17342.2
VREFH, VREFL = 0.6, 0.2
SPAN = VREFH - VREFL

# Buffer at fast mode, input 0.6 V, from the tt model run
FAST = dict(
    gm1=4.887864e-4,    gm2=7.4954e-4,      gm3=6.129664e-4,    gm4=3.008982e-3,   gm7=2.29449e-4,
    i_tail=6.01912e-5,  i_driver=2.276892e-4, i_fold=4.109178e-5, i_mirror=4.10177e-5,
    c_xa=1.9813774e-13, c_ya=9.713922e-14,  c_v1=1.903307e-13,  c_g=5.929844e-13,  c_out=4.3172095e-12,
    ca=6.9293081e-13,   cs=6.928123e-13,    cm=1.376248e-14,
    f=0.5,              g_out=7.5723962e-5, g_v1=1.16825e-6,
    v_xa=0.266121,      v_ya=1.3717,        v_v1=0.737493,      vdsat2=0.0821862,  vdsat3=0.0704614,
)


#------------------------------------------------------------------------------
# Ladder
#------------------------------------------------------------------------------

def r2r(switch_ohms=1e-3, msb_high_ohms=None, msb_low_ohms=None, reference_ohms=1e-3):
    """The ladder's topology with equal units: a 2R leg per bit, R between taps, 2R termination."""
    units = [Branch(f"RS{bit}", f"tap{bit}", f"tap{bit + 1}" if bit < 6 else "ladder", UNIT)
             for bit in range(7)]
    units += [Branch("RTA", "tap0", "midt", UNIT), Branch("RTB", "midt", "swt", UNIT)]
    for bit in range(8):
        units += [Branch(f"R{bit}B", f"sw{bit}", f"mid{bit}", UNIT),
                  Branch(f"R{bit}A", f"mid{bit}", f"tap{bit}" if bit < 7 else "ladder", UNIT)]

    switches = [Switch("MT", "swt", "vrefl", switch_ohms)]
    for bit in range(8):
        high = msb_high_ohms if bit == 7 and msb_high_ohms else switch_ohms
        low = msb_low_ohms if bit == 7 and msb_low_ohms else switch_ohms
        switches += [Switch(f"MH{bit}", f"sw{bit}", "vrefh", high, bit=bit, on_when=1),
                     Switch(f"ML{bit}", f"sw{bit}", "vrefl", low, bit=bit, on_when=0)]
    references = {"vrefh": (VREFH, reference_ohms), "vrefl": (VREFL, reference_ohms)}
    return Ladder(units, switches, references, "ladder")


def test_ideal_ladder_gives_binary_levels():
    codes = [0, 1, 2, 85, 127, 128, 170, 254, 255]
    levels = ladder.solve(r2r(), codes=codes)[0]
    ideal = VREFL + SPAN * np.array(codes) / 256
    assert np.max(np.abs(levels - ideal)) < 1e-6


@pytest.mark.parametrize("code", [0, 1, 85, 128, 255])
def test_ideal_ladder_output_resistance_is_one_unit(code):
    assert ladder.output_resistance(r2r(), code) == pytest.approx(UNIT, rel=1e-6)


def test_msb_switch_sets_the_midscale_dnl():
    # Only the MSB leg carries the extra resistance, so at code 128 the MSB leg
    # (2R + Rm to VREFH) meets the rest of the ladder (2R from VREFL). Every
    # code with the MSB set is the divider of those two Thevenin sources.
    extra = UNIT / 64
    model = r2r(msb_high_ohms=extra)

    def msb_set(rest):
        return VREFL + SPAN * (2 * UNIT + rest / 128 * (2 * UNIT + extra)) / (4 * UNIT + extra)

    low, below, above, high = VREFL, VREFL + SPAN * 127 / 256, msb_set(0), msb_set(127)
    expected = (above - below) / ((high - low) / 255) - 1
    assert expected == pytest.approx(32895 / 65534 - 1, rel=1e-9)

    figures = ladder.linearity(ladder.solve(model)[0], zero_v=VREFL, lsb_v=SPAN / 256)
    assert figures["dnl"][0, 127] == pytest.approx(expected, abs=1e-4)
    assert figures["dnl"][0, 127] < -0.49
    assert np.argmax(np.abs(figures["dnl"][0])) == 127
    assert figures["nonmonotonic"][0] == 0

    parallel = 2 * UNIT * (2 * UNIT + extra) / (4 * UNIT + extra)
    assert ladder.output_resistance(model, 128) == pytest.approx(parallel, rel=1e-6)
    assert ladder.output_resistance(model, 127) == pytest.approx(UNIT, rel=1e-6)


def test_msb_low_switch_also_shrinks_the_midscale_step():
    extra = UNIT / 64
    model = r2r(msb_low_ohms=extra)
    below = VREFL + SPAN * 127 / 128 * (2 * UNIT + extra) / (4 * UNIT + extra)
    above = VREFL + SPAN / 2
    step = (above - below) / (SPAN * (255 / 256) / 255)
    figures = ladder.linearity(ladder.solve(model)[0], zero_v=VREFL, lsb_v=SPAN / 256)
    assert figures["dnl"][0, 127] == pytest.approx(step - 1, abs=1e-4)
    assert figures["dnl"][0, 127] < -0.45


def test_linearity_of_a_known_transfer():
    offset, gain = 2.0, 1.01
    lsb = ladder.LSB_V * gain
    levels = ladder.ZERO_V + offset * ladder.LSB_V + lsb * np.arange(256)
    levels[100] += 0.5 * lsb
    figures = ladder.linearity(levels)

    dnl = np.zeros(255)
    dnl[99], dnl[100] = 0.5, -0.5
    inl = np.zeros(256)
    inl[100] = 0.5
    assert np.allclose(figures["dnl"][0], dnl, atol=1e-9)
    assert np.allclose(figures["inl"][0], inl, atol=1e-9)
    assert figures["dnl_max"][0] == pytest.approx(0.5, abs=1e-9)
    assert figures["inl_max"][0] == pytest.approx(0.5, abs=1e-9)
    assert figures["offset_lsb"][0] == pytest.approx(offset, abs=1e-9)
    assert figures["gain_error_lsb"][0] == pytest.approx(255 * (gain - 1), abs=1e-9)
    assert figures["nonmonotonic"][0] == 0


def test_linearity_counts_a_missing_code_step():
    levels = ladder.ZERO_V + ladder.LSB_V * np.arange(256.0)
    levels[50] = levels[49]
    figures = ladder.linearity(levels)
    assert figures["nonmonotonic"][0] == 1
    assert figures["dnl"][0, 49] == pytest.approx(-1.0, abs=1e-9)
    assert figures["dnl"][0, 50] == pytest.approx(1.0, abs=1e-9)
    assert not ladder.passes(figures)[0]


@pytest.mark.parametrize("count", [255, 257, 0])
def test_linearity_refuses_a_wrong_number_of_levels(count):
    with pytest.raises(LadderError, match="256 levels"):
        ladder.linearity(np.linspace(0.4, 1.2, count))


def test_solve_refuses_a_ladder_without_its_output():
    model = r2r()
    model.output = "absent"
    with pytest.raises(LadderError, match="no node absent"):
        ladder.solve(model)


#------------------------------------------------------------------------------
# Buffer, small signal
#------------------------------------------------------------------------------

def test_poles_include_the_roots_of_eq1():
    # Eq. 1 of the hybrid cascode paper has no parasitic node capacitance, an
    # ideal mirror and no output conductance.
    p = BufferParameters(**{**FAST, "c_xa": 0.0, "c_ya": 0.0, "cm": 0.0, "c_g": 1e-21,
                            "gm3": FAST["gm2"], "cs": FAST["ca"], "g_v1": 0.0, "g_out": 0.0})
    loop = hd.Loop(p.gm1, p.gm2, p.gm4, p.ca, p.c_v1, p.c_out, p.f)
    found = list(buffer.poles(p))
    for root in loop.poles():
        nearest = min(found, key=lambda pole: abs(pole - root))
        assert abs(nearest - root) < 1e-6 * abs(root)
        found.remove(nearest)

    # Left over: the XA-YA difference, which the loop never excites, and the mirror
    rest = sorted(found, key=abs)
    assert rest[0] == pytest.approx(-p.gm2 / p.ca, rel=1e-6)
    assert rest[1] == pytest.approx(-p.gm7 / p.c_g, rel=1e-3)


def test_poles_refuse_a_node_without_capacitance():
    with pytest.raises(ValueError, match="no capacitance"):
        buffer.poles(BufferParameters(**{**FAST, "c_g": 0.0}))


def test_closed_loop_dc_gain():
    p = BufferParameters(**FAST)
    loop = p.gm1 * p.gm4 / (p.g_v1 * p.g_out)
    expected = 1 / p.f / (1 + 1 / (loop * p.f))
    assert abs(buffer.closed_loop(p, [0.0])[0] - expected) < 1e-9
    assert expected < 2.0 and 2.0 - expected > 1e-4
    assert dac_model.buffer_transfer(p, 0.8)[0] == pytest.approx(expected, rel=1e-12)


def test_phase_margin_of_two_poles():
    # With no capacitance at XA, YA and G and no couplings, the loop gain is
    # f gm1 gm4 / ((g_v1 + s c_v1)(g_out + s c_out)).
    p = BufferParameters(**{**FAST, "gm1": 1e-4, "gm4": 1e-3, "g_v1": 1e-6, "g_out": 1e-4,
                            "c_v1": 1e-11, "c_out": 4e-12 / 3, "c_xa": 0.0, "c_ya": 0.0,
                            "c_g": 0.0, "ca": 0.0, "cs": 0.0, "cm": 0.0})
    first, second = p.g_v1 / p.c_v1, p.g_out / p.c_out
    dc = p.f * p.gm1 * p.gm4 / (p.g_v1 * p.g_out)
    crossing = brentq(lambda w: dc / math.hypot(1, w / first) / math.hypot(1, w / second) - 1,
                      first, 1e3 * second)
    expected = 180 - math.degrees(math.atan(crossing / first) + math.atan(crossing / second))
    assert 55 < expected < 65

    margin, frequency = buffer.phase_margin(p)
    assert margin == pytest.approx(expected, abs=0.3)
    assert frequency == pytest.approx(crossing / (2 * math.pi), rel=0.005)


def test_phase_margin_needs_a_crossing():
    p = BufferParameters(**{**FAST, "gm1": 1e-12})
    with pytest.raises(ValueError, match="does not cross"):
        buffer.phase_margin(p)


#------------------------------------------------------------------------------
# Buffer, steps
#------------------------------------------------------------------------------

def input_step(times, start, edge=5e-9, ramp=0.1e-9):
    """From start to zero in one ramp at edge."""
    return start * np.clip(1 - (times - edge) / ramp, 0.0, 1.0)


def test_small_step_matches_the_linear_system():
    p = BufferParameters(**FAST)
    times = np.linspace(0.0, 60e-9, 601)
    vin = input_step(times, -1e-3)
    out = buffer.step(p, times, vin)

    c = buffer.capacitance(p)
    a, b = buffer.conductance(p)
    inverse = np.linalg.inv(c)
    system = signal.StateSpace(inverse @ a, (inverse @ b)[:, None], np.eye(5)[4:], np.zeros((1, 1)))
    _, linear, _ = signal.lsim(system, vin, times, X0=np.linalg.solve(a, -b * vin[0]))

    assert out[0] == pytest.approx(-2e-3, rel=1e-3)
    assert abs(out[-1]) < 2e-6
    assert np.max(np.abs(out - linear)) < 0.01 * 2e-3


def test_step_starts_from_any_dc_level():
    p = BufferParameters(**FAST)
    times = np.linspace(0.0, 1e-9, 11)
    out = buffer.step(p, times, np.full_like(times, -0.1))
    assert out[0] == pytest.approx(-0.2, rel=1e-3)
    assert np.ptp(out) < 1e-6


@pytest.fixture(scope="module")
def large_steps():
    # A fourfold load puts the rise well below the pair's slew rate
    p = BufferParameters(**{**FAST, "c_out": 4 * FAST["c_out"]})
    times = np.linspace(0.0, 150e-9, 1501)
    return p, times, {amplitude: buffer.step(p, times, input_step(times, -amplitude))
                      for amplitude in (0.4, -0.4)}


def slope(times, out, swing, low, high):
    """Mean slope between two shares of the swing."""
    share = (out - out[0]) / swing
    first, last = np.argmax(share > low), np.argmax(share > high)
    return (out[last] - out[first]) / (times[last] - times[first])


def test_large_steps_end_where_the_input_says(large_steps):
    _, _, outs = large_steps
    for amplitude, out in outs.items():
        assert out[0] == pytest.approx(-2 * amplitude, rel=1e-3)
        assert abs(out[-1]) < 1e-3


def test_fall_slews_at_the_tail_current(large_steps):
    # The pair steers I_T through Ca and Cs while XA and YA hold, and M4 sinks
    # the load current, so OUT falls at I_T / (Ca + Cs).
    p, times, outs = large_steps
    rate = slope(times, outs[-0.4], -0.8, 0.1, 0.4)
    assert rate == pytest.approx(-p.i_tail / (p.ca + p.cs), rel=0.1)


def test_rise_slews_at_the_driver_current(large_steps):
    # M4 turns off, so only its quiescent current I4 from the source charges
    # the load and both compensation capacitors.
    p, times, outs = large_steps
    rise = slope(times, outs[0.4], 0.8, 0.25, 0.75)
    fall = slope(times, outs[-0.4], -0.8, 0.1, 0.4)
    assert rise == pytest.approx(p.i_driver / (p.c_out + p.ca + p.cs), rel=0.06)
    assert rise < p.i_driver / p.c_out
    assert -fall / rise > 2.5


def test_step_needs_the_large_signal_values():
    p = BufferParameters(**{**FAST, "i_fold": 0.0})
    times = np.linspace(0.0, 1e-9, 11)
    with pytest.raises(ValueError, match="fold and mirror"):
        buffer.step(p, times, np.zeros_like(times))


#------------------------------------------------------------------------------
# Settling measurement
#------------------------------------------------------------------------------

@pytest.mark.parametrize("found, worst", [
    ([("rise", 3e-9), ("fall", 2e-9), ("rise", 5e-9), ("fall", 1e-9)], {"rise": 5e-9, "fall": 2e-9}),
    ([("fall", 4e-9), ("rise", 2e-9), ("fall", 6e-9), ("rise", 1e-9)], {"rise": 2e-9, "fall": 6e-9}),
])
def test_worst_by_direction(found, worst):
    assert dac_model.worst_by_direction(found) == worst


@pytest.mark.parametrize("found", [[("rise", 3e-9)], [("fall", 3e-9), ("fall", 4e-9)], []])
def test_worst_by_direction_needs_both_directions(found):
    with pytest.raises(dac_model.ModelError, match="step was found"):
        dac_model.worst_by_direction(found)


@pytest.mark.parametrize("model, transistor, worst, direction", [
    ({"rise": 30e-9, "fall": 36e-9}, {"rise": 40e-9, "fall": 40e-9}, 25.0, "rise"),
    ({"rise": 38e-9, "fall": 30e-9}, {"rise": 40e-9, "fall": 40e-9}, 25.0, "fall"),
    ({"rise": 44e-9, "fall": 21e-9}, {"rise": 40e-9, "fall": 20e-9}, 10.0, "rise"),
])
def test_settle_error_takes_the_worse_direction(model, transistor, worst, direction):
    error, errors = dac_model.settle_error(model, transistor)
    assert error == pytest.approx(worst)
    assert errors[direction] == pytest.approx(worst)
    assert max(errors, key=errors.get) == direction


@pytest.mark.parametrize("seconds", [0.0, -1e-9])
def test_settle_error_refuses_a_non_positive_transistor_time(seconds):
    with pytest.raises(dac_model.ModelError, match="not positive"):
        dac_model.settle_error({"rise": 1e-9, "fall": 1e-9}, {"rise": 1e-9, "fall": seconds})


#------------------------------------------------------------------------------
# Model steps on a synthetic ladder step
#------------------------------------------------------------------------------

LOADS = [(305e-9, 0, 1), (405e-9, 255, 1), (505e-9, 0, 1)]
LADDER_DELAY = 2e-9
LADDER_RAMP = 0.2e-9


def ladder_wave():
    """Codes 0, 255, 0 with 100 ns holds, each LADDER step a short ramp after the clock edge."""
    time = wave_cases.grid(700e-9)
    wave = wave_cases.logic(time, LOADS)
    level = np.full_like(time, VREFL)
    for edge, code, _ in LOADS:
        start = edge + LADDER_DELAY
        target = VREFL + SPAN * code / 256
        share = np.clip((time - start) / LADDER_RAMP, 0.0, 1.0)
        level = level + share * (target - np.interp(start, time, level))
    wave["time"], wave["ladder"] = time, level
    return wave


def single_pole(parameters, times, vin):
    """Gain and one pole in place of the buffer's node equations."""
    system = signal.StateSpace([[-1 / parameters.tau]], [[1 / parameters.tau]], [[parameters.gain]], [[0.0]])
    # lsim takes X0 at zero time, not at times[0]
    _, out, _ = signal.lsim(system, vin, times - times[0], X0=[vin[0]])
    return out


def pole_entry(tau):
    """Time from the CLK crossing until a single pole enters the band on a full-scale step.

    CLK crosses VDD/2 halfway up its edge, and a ramp delays a single pole by half its length."""
    delay = LADDER_DELAY - wave_cases.EDGE / 2 + LADDER_RAMP / 2
    return delay + tau * math.log(2 * SPAN * 255 / 256 / BAND)


@pytest.mark.parametrize("rise_tau, fall_tau", [(8e-9, 4e-9), (4e-9, 8e-9)])
def test_model_steps_of_a_single_pole(monkeypatch, rise_tau, fall_tau):
    monkeypatch.setattr(buffer, "step", single_pole)
    parameters = {"rise": SimpleNamespace(tau=rise_tau, gain=2.0),
                  "fall": SimpleNamespace(tau=fall_tau, gain=2.0)}
    found = dac_model.model_steps(parameters, ladder_wave(), window=300e-9)
    assert found["rise"] == pytest.approx(pole_entry(rise_tau), abs=0.1e-9)
    assert found["fall"] == pytest.approx(pole_entry(fall_tau), abs=0.1e-9)


def test_model_steps_refuses_a_buffer_that_never_settles(monkeypatch):
    monkeypatch.setattr(buffer, "step", single_pole)
    parameters = {"rise": SimpleNamespace(tau=8e-9, gain=2.0), "fall": SimpleNamespace(tau=60e-9, gain=2.0)}
    with pytest.raises(dac_model.ModelError, match="does not settle"):
        dac_model.model_steps(parameters, ladder_wave(), window=300e-9)


@pytest.mark.parametrize("gain", [1.0, 2.2])
def test_model_steps_refuses_a_wrong_step_size(monkeypatch, gain):
    monkeypatch.setattr(buffer, "step", single_pole)
    parameters = {"rise": SimpleNamespace(tau=4e-9, gain=gain), "fall": SimpleNamespace(tau=4e-9, gain=gain)}
    with pytest.raises(dac_model.ModelError, match="moves"):
        dac_model.model_steps(parameters, ladder_wave(), window=300e-9)


#------------------------------------------------------------------------------
# Ladder step file
#------------------------------------------------------------------------------

def test_ladder_wave_rows_are_read():
    wave = read_wrdata(CASES / "model_ladder_wave.txt", required=["ladder"])
    assert set(wave) == {"time", "ladder", "clk", "rst_n", "load", "fast", "vdd"} | set(wave_cases.BITS)
    assert len(wave["time"]) == 7
    assert wave["ladder"][0] == pytest.approx(0.2, abs=1e-9)
    assert wave["ladder"][-1] == pytest.approx(0.5983605, abs=1e-6)


def test_truncated_ladder_wave_fails(tmp_path):
    text = (CASES / "model_ladder_wave.txt").read_text()
    path = tmp_path / "ladder_wave.txt"
    path.write_text(text[:len(text) - 60])
    with pytest.raises(WaveformError, match="fields"):
        read_wrdata(path, required=["ladder"])


@pytest.mark.parametrize("old, new, message", [
    ("5.9812483235e-01", "5.98124x3235e-01", "not numeric"),
    ("5.9812483235e-01", "nan", "not finite"),
    ("v(LADDER)", "v(CLK)", "repeats"),
    ("v(LADDER)", "v(LADDR)", "lacks ladder"),
])
def test_garbled_ladder_wave_fails(tmp_path, old, new, message):
    text = (CASES / "model_ladder_wave.txt").read_text()
    assert old in text
    path = tmp_path / "ladder_wave.txt"
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(WaveformError, match=message):
        read_wrdata(path, required=["ladder"])


#------------------------------------------------------------------------------
# Netlists and ngspice output
#------------------------------------------------------------------------------

@pytest.mark.parametrize("text, value", [
    ("1.5", 1.5), ("2f", 2e-15), ("3.3p", 3.3e-12), ("47n", 47e-9), ("5u", 5e-6), ("6m", 6e-3),
    ("7k", 7e3), ("8meg", 8e6), ("8MEG", 8e6), ("9M", 9e-3), ("1e-3", 1e-3), ("-2.5e+2k", -2.5e5),
    ("10pF", 1e-11), ("0.35", 0.35),
])
def test_parse_value(text, value):
    assert parse_value(text) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["", "abc", "k", "--1", "1.2.3", ".", "1k2"])
def test_parse_value_refuses_a_garbled_number(text):
    with pytest.raises(SpiceError, match="not a number"):
        parse_value(text)


def test_read_subcircuits_follows_include_and_joins_lines(tmp_path):
    (tmp_path / "cells").mkdir()
    (tmp_path / "cells" / "leaf.spice").write_text(
        "* leaf cell\n"
        ".subckt leaf A B\n"
        "X1 A G B VSS sky130_fd_pr__nfet_01v8\n"
        "+ w=2 l=0.15\n"
        "+ ad=0.58 as=0.58\n"
        "C1 A B 1.5f\n"
        ".ends\n")
    (tmp_path / "top.spice").write_text(
        ".include \"cells/leaf.spice\"\n"
        ".subckt TOP IN OUT\n"
        "+ VDD VSS\n"
        "Xa IN OUT leaf\n"
        ".ends TOP\n"
        ".subckt leaf X Y\n"
        ".ends\n")
    circuits = read_subcircuits(tmp_path / "top.spice")

    assert set(circuits) == {"leaf", "top"}
    assert circuits["top"].ports == ["IN", "OUT", "VDD", "VSS"]
    assert circuits["leaf"].ports == ["A", "B"]
    fet, cap = circuits["leaf"].devices
    assert fet.nodes == ["A", "G", "B", "VSS"] and fet.is_fet() and not fet.is_pfet()
    assert fet.params == {"w": "2", "l": "0.15", "ad": "0.58", "as": "0.58"}
    assert cap.model == "C" and parse_value(cap.params["value"]) == pytest.approx(1.5e-15)
    assert circuits["top"].devices[0].model == "leaf"


def test_read_subcircuits_refuses_a_broken_netlist(tmp_path):
    (tmp_path / "open.spice").write_text(".subckt open A\nR1 A 0 1k\n")
    with pytest.raises(SpiceError, match="no .ends"):
        read_subcircuits(tmp_path / "open.spice")
    (tmp_path / "loop.spice").write_text(".include loop.spice\n")
    with pytest.raises(SpiceError, match="includes itself"):
        read_subcircuits(tmp_path / "loop.spice")
    (tmp_path / "lost.spice").write_text(".include absent.spice\n")
    with pytest.raises(SpiceError, match="cannot read"):
        read_subcircuits(tmp_path / "lost.spice")


LOG = """Circuit: model ladder
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
No. of Data Rows : 1
ladder_c0 = 0.2
gds_xmh7_c0 = 2.25331E-15
settle_error_pct = 10.7029
"""


def test_clean_log_passes_and_values_are_read():
    check_log(LOG, "ladder.sp", "ladder.log")
    values = read_values(LOG)
    assert values == {"ladder_c0": 0.2, "gds_xmh7_c0": 2.25331e-15, "settle_error_pct": 10.7029}


@pytest.mark.parametrize("line", [
    "Error: no such vector v(ladr)",
    "Warning: singular matrix:  check node xl.mid3",
    "doAnalyses: TRAN:  Timestep too small; time = 1e-9",
    "Error on line 4 : x1 a b c bogus",
])
def test_check_log_refuses_an_error_line(line):
    with pytest.raises(SpiceError):
        check_log(LOG + line + "\n", "ladder.sp", "ladder.log")


@pytest.mark.parametrize("value, message", [
    ("nan", "not finite"), ("inf", "not finite"), ("-inf", "not finite"), ("1.2.3", "not a number"),
    ("abc", "not a number"),
])
def test_read_values_refuses_a_bad_value(value, message):
    with pytest.raises(SpiceError, match=message):
        read_values(LOG + f"open_loop_gain = {value}\n")


HEADER = """* tt
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.option seed=1 reltol=1e-4
.temp 27
"""


def test_mismatch_header_switches_mismatch_and_seeds(tmp_path):
    path = tmp_path / "header.spice"
    path.write_text(HEADER)
    text = mismatch_header(path, 17)
    assert ".param MC_MM_SWITCH=1\n" in text
    assert ".param MC_PR_SWITCH=0\n" in text
    assert ".option seed=17 reltol=1e-4\n" in text
    assert text.count("seed=") == 1


@pytest.mark.parametrize("old, new, message", [
    (".param MC_MM_SWITCH=0\n", "", "MC_MM_SWITCH 0 times"),
    (".param MC_MM_SWITCH=0\n", ".param MC_MM_SWITCH=0\n.param MC_MM_SWITCH=0\n", "MC_MM_SWITCH 2 times"),
    (".option seed=1 reltol=1e-4\n", ".option reltol=1e-4\n", "no seed"),
])
def test_mismatch_header_refuses_a_header_it_cannot_switch(tmp_path, old, new, message):
    path = tmp_path / "header.spice"
    path.write_text(HEADER.replace(old, new))
    with pytest.raises(SpiceError, match=message):
        mismatch_header(path, 17)


#------------------------------------------------------------------------------
# Buffer core roles and node capacitance
#------------------------------------------------------------------------------

PFET, NFET = "sky130_fd_pr__pfet_01v8_lvt", "sky130_fd_pr__nfet_01v8"
OTA = f"""\
.subckt wl_ota INP INN OUT VBP VBPC VBN VBNC PD KICK VDD VSS
X1 xa INP s VDD {PFET} w=12 l=0.35
X2 s INP xa VDD {PFET} w=12 l=0.35
X3 s INN xb VDD {PFET} w=12 l=0.35
X4 VDD VBP s VDD {PFET} w=12 l=1
X5 xa VBN VSS VSS {NFET} w=10.5 l=2
X6 VSS VBN xb VSS {NFET} w=10.5 l=2
X7 v1 VBNC xa VSS {NFET} w=8 l=0.3
X8 xb VBNC g VSS {NFET} w=8 l=0.3
X9 ya VBPC v1 VDD {PFET} w=12 l=0.35
X10 g VBPC yb VDD {PFET} w=12 l=0.35
X11 VDD g ya VDD {PFET} w=12 l=2
X12 yb g VDD VDD {PFET} w=12 l=2
X13 OUT v1 VSS VSS {NFET} w=4 l=0.5
X14 VDD VBP OUT VDD {PFET} w=8 l=1
X15 xa OUT sky130_fd_pr__cap_mim_m3_1 l=18.4 w=18.4
X16 ya OUT sky130_fd_pr__cap_mim_m3_1 l=18.4 w=18.4
X17 VDD VDD VDD VDD {PFET} w=12 l=0.35
X18 VSS VSS VSS VSS {NFET} w=10.5 l=2
X19 VSS PD v1 VSS {NFET} w=2.2 l=0.3
X20 pdb PD VSS VSS {NFET} w=2.2 l=0.3
X21 pdb PD VDD VDD {PFET} w=2.2 l=0.35
X22 VDD pdb g VDD {PFET} w=2.2 l=0.35
X23 OUT KICK VSS VSS {NFET} w=2.2 l=0.3
C1 xa OUT 1.5f
.ends
"""
ROLE_OF = {"x1": "pair_a", "x2": "pair_a", "x3": "pair_b", "x4": "tail", "x5": "sink_a", "x6": "sink_b",
           "x7": "ncasc_a", "x8": "ncasc_b", "x9": "pcasc_a", "x10": "pcasc_b", "x11": "mirror_a",
           "x12": "mirror_b", "x13": "driver", "x14": "source", "x15": "ca", "x16": "cs",
           "x17": "dummy", "x18": "dummy", "x19": "power_down", "x20": "power_down",
           "x21": "power_down", "x22": "power_down", "x23": "power_down", "c1": "wire"}


def ota_circuit(tmp_path, text=OTA):
    path = tmp_path / "ota.spice"
    path.write_text(text)
    return read_subcircuits(path)["wl_ota"]


def test_roles_of_every_device(tmp_path):
    found = blocks.roles(ota_circuit(tmp_path))
    placed = {device.name.lower(): role for role, devices in found.items() for device in devices}
    assert placed == ROLE_OF


@pytest.mark.parametrize("old, new, message", [
    ("X8 xb VBNC g VSS", "X8 xb VBN g VSS", "X8 .* has no role"),
    ("X13 OUT v1 VSS VSS {nfet}", "X13 OUT v1 VSS VSS {pfet}", "X13 .* has no role"),
    ("X16 ya OUT", "X16 yb OUT", "X16 of wl_ota joins"),
    ("C1 xa OUT 1.5f", "R1 xa OUT 1k", "R1 .* has no role"),
    ("X14 VDD VBP OUT VDD {pfet} w=8 l=1\n", "", "no device for source"),
    ("X1 xa INP s VDD {pfet} w=12 l=0.35\nX2 s INP xa VDD {pfet} w=12 l=0.35\n", "", "no device for pair_a"),
    ("X16 ya OUT sky130_fd_pr__cap_mim_m3_1 l=18.4 w=18.4\n", "", "no device for cs"),
])
def test_roles_refuse_an_unknown_or_missing_device(tmp_path, old, new, message):
    old, new = (item.format(pfet=PFET, nfet=NFET) for item in (old, new))
    assert old in OTA
    circuit = ota_circuit(tmp_path, OTA.replace(old, new))
    with pytest.raises(SpiceError, match=message):
        blocks.roles(circuit)


FINGER_VALUES = ("capbd", "cgdo", "capbs", "cgso", "css", "cdd", "cgg")


def fet_values(name, scale):
    """Distinct values a finger, 1 to 64 fF apart, so that every sum is unique."""
    return {f"{value}_{name}": scale * 2.0 ** number * 1e-15 for number, value in enumerate(FINGER_VALUES)}


def test_node_capacitance_follows_the_physical_source():
    # Cascode M2A has its physical source at XA. One finger is written drain
    # first, the other source first, as extraction leaves them.
    forward = parse_device(f"XF v1 VBNC xa VSS {NFET} w=4 l=0.3")
    reverse = parse_device(f"XR xa VBNC v1 VSS {NFET} w=4 l=0.3")
    values = {**fet_values("xf", 1.0), **fet_values("xr", 3.0)}
    nodes, coupling = blocks.node_capacitance({"ncasc_a": [forward, reverse]}, values)

    femto = 1e-15
    # forward: capbd 1 + cgdo 2 + cdd 32 at V1, capbs 4 + cgso 8 + css 16 at XA
    # reverse: capbd 3 + cgdo 6 + css 48 at XA, capbs 12 + cgso 24 + cdd 96 at V1
    assert nodes["v1"] == pytest.approx((1 + 2 + 32 + 12 + 24 + 96) * femto, rel=1e-12)
    assert nodes["xa"] == pytest.approx((4 + 8 + 16 + 3 + 6 + 48) * femto, rel=1e-12)
    assert sum(nodes.values()) == pytest.approx((127 - 64 + 3 * (127 - 64)) * femto, rel=1e-12)
    assert coupling == {"ca": 0.0, "cs": 0.0, "cm": 0.0}


@pytest.mark.parametrize("line, overlap", [
    (f"XD OUT v1 VSS VSS {NFET} w=4 l=0.5", "cgdo"),
    (f"XD VSS v1 OUT VSS {NFET} w=4 l=0.5", "cgso"),
])
def test_node_capacitance_moves_the_driver_overlap_to_cm(line, overlap):
    values = fet_values("xd", 1.0)
    values["cgdo_xd"] = -values["cgdo_xd"]
    nodes, coupling = blocks.node_capacitance({"driver": [parse_device(line)]}, values)
    moved = abs(values[f"{overlap}_xd"])
    assert coupling["cm"] == pytest.approx(moved, rel=1e-12)
    assert nodes["v1"] == pytest.approx(64e-15, rel=1e-12)
    # OUT is M4's physical drain
    out_side = (1 + 2 + 32) if line.startswith("XD OUT") else (4 + 8 + 32)
    assert nodes["out"] == pytest.approx(out_side * 1e-15 - moved, rel=1e-12)


def test_node_capacitance_sends_wires_to_their_coupling():
    wires = [parse_device(line) for line in (
        "C1 XA OUT 1f", "C2 OUT YA 2f", "C3 V1 OUT 4f", "C4 OUT XA 8f", "C5 xa VSS 16f",
        "C6 V1 G 32f", "C7 ya vdd 64f")]
    mim = [parse_device("X15 xa OUT sky130_fd_pr__cap_mim_m3_1 l=18.4 w=18.4")]
    values = {"capacitance_x15": 600e-15}
    nodes, coupling = blocks.node_capacitance({"wire": wires, "ca": mim}, values)

    femto = 1e-15
    assert coupling["ca"] == pytest.approx((1 + 8 + 600) * femto, rel=1e-12)
    assert coupling["cs"] == pytest.approx(2 * femto, rel=1e-12)
    assert coupling["cm"] == pytest.approx(4 * femto, rel=1e-12)
    assert nodes["xa"] == pytest.approx(16 * femto, rel=1e-12)
    assert nodes["v1"] == pytest.approx(32 * femto, rel=1e-12)
    assert nodes["g"] == pytest.approx(32 * femto, rel=1e-12)
    assert nodes["ya"] == pytest.approx(64 * femto, rel=1e-12)
    assert nodes["out"] == 0.0


#------------------------------------------------------------------------------
# Input noise fit and output noise
#------------------------------------------------------------------------------

def test_noise_fit_recovers_white_flicker_and_exponent():
    frequencies = np.logspace(0, 6, 61)
    density = buffer.input_density(2e-15, 4e-12, 0.85)(frequencies)
    white, flicker, exponent, misfit = buffer.fit_input_noise(frequencies, density)
    assert white == pytest.approx(2e-15, rel=1e-3)
    assert flicker == pytest.approx(4e-12, rel=1e-3)
    assert exponent == pytest.approx(0.85, abs=1e-3)
    assert misfit < 1e-3


@pytest.mark.parametrize("density", [np.zeros(10), -np.ones(10), np.ones(3)])
def test_noise_fit_refuses_an_empty_or_negative_spectrum(density):
    with pytest.raises(ValueError):
        buffer.fit_input_noise(np.logspace(0, 6, density.size), density)


def test_output_noise_of_a_white_input_through_one_pole():
    # gain 2 and one pole: the integral of 4 S / (1 + (f/fc)^2) up to 10 MHz
    parameters = BufferParameters(
        gm1=1e-3, gm2=1.0, gm3=1.0, gm4=1.0, gm7=1.0, i_tail=1e-4, i_driver=1e-3,
        c_xa=1e-18, c_ya=1e-18, c_v1=1e-18, c_g=1e-18, c_out=1e-18, ca=1e-12, cs=1e-12,
        cm=0.0, f=0.5, g_out=1e-9, g_v1=1e-12)
    corner = parameters.gm1 * parameters.f / (2 * math.pi * (parameters.ca + parameters.cs))
    rms, _, _ = buffer.output_noise(parameters, buffer.input_density(1e-16, 0.0, 1.0), 0.0, 27.0,
                                    points=4000)
    expected = math.sqrt(4 * 1e-16 * corner * math.atan(10e6 / corner))
    assert rms == pytest.approx(expected, rel=0.02)


#------------------------------------------------------------------------------
# Flat extracted ladder
#------------------------------------------------------------------------------

FLAT_LADDER = Path(__file__).parent / "cases" / "ladder_flat.spice"
SCHEMATIC_LADDER = Path(__file__).resolve().parents[1] / "spice" / "wl_ladder.spice"
SWITCH_OHMS = {"vrefh": 21.7, "vrefl": 21.8}
UNIT_OHMS = 17.4e3


def ladder_values(corner, units, switches, sizes):
    """What the ladder deck would print: each finger's share of the switch
    conductance, and each switch on where its gate's bit says so."""
    values = {f"unit_ohms_{number}": UNIT_OHMS for number in range(len(sizes))}
    for code in blocks.LADDER_CODES:
        values[f"ladder_c{code}"] = 0.0
        for switch in switches:
            gate = re.search(r"d([pn])(\d)$", switch.gate())
            if gate:
                high = (code >> int(gate.group(2))) & 1
                on = high if gate.group(1) == "p" else not high
            else:
                on = switch.gate() == "vdd"
            values[f"vgs_{switch.name.lower()}_c{code}"] = corner.vdd if on else 0.0
            for finger in switch.fingers:
                values[f"gds_{finger.name.lower()}_c{code}"] = \
                    1 / (SWITCH_OHMS[switch.reference()] * len(switch.fingers))
    return values


def model_of(path, corner):
    units, switches = blocks.ladder_devices(read_subcircuits(path))
    sizes = sorted({blocks.unit_size(unit) for unit in units})
    model, _ = blocks.ladder_model(corner, ladder_values(corner, units, switches, sizes), units, switches, sizes)
    return model, units, switches, sizes


FLAT_CORNER = SimpleNamespace(vdd=1.8, vrefh=0.6, vrefl=0.2)


def test_flat_ladder_keeps_units_and_leg_switches_only():
    _, units, switches, sizes = model_of(FLAT_LADDER, FLAT_CORNER)
    assert len(units) == 25
    assert not {"X0", "X211"} & {unit.name for unit in units}
    assert sizes == [("sky130_fd_pr__res_high_po_2p85", 2.85, 151.0)]
    assert len(switches) == 17
    fingers = sorted((switch.reference(), len(switch.fingers), sum(float(f.params["w"]) for f in switch.fingers))
                     for switch in switches)
    assert fingers == [("vrefh", 3, 150.0)] * 8 + [("vrefl", 1, 45.0)] + [("vrefl", 2, 45.0)] * 8


def test_flat_ladder_merges_fingers_into_one_switch():
    model, _, _, _ = model_of(FLAT_LADDER, FLAT_CORNER)
    ohms = sorted(round(switch.ohms, 6) for switch in model.switches)
    assert ohms == [21.7] * 8 + [21.8] * 9
    bits = sorted((switch.bit, switch.on_when, switch.b if switch.a in blocks.REFERENCE_PORTS else switch.a)
                  for switch in model.switches)
    assert bits[0] == (-1, 1, "x_swt")
    assert [(bit, on) for bit, on, _ in bits[1:]] == [(bit, on) for bit in range(8) for on in (0, 1)]


def test_flat_ladder_solves_as_the_schematic():
    flat, _, _, _ = model_of(FLAT_LADDER, FLAT_CORNER)
    schematic, _, _, _ = model_of(SCHEMATIC_LADDER, FLAT_CORNER)
    flat_levels = ladder.solve(flat)[0]
    assert np.allclose(flat_levels, ladder.solve(schematic)[0], rtol=0, atol=1e-12)
    step = (FLAT_CORNER.vrefh - FLAT_CORNER.vrefl) / 256
    assert np.all(np.diff(flat_levels) > 0.9 * step)
    assert np.all(np.diff(flat_levels) < 1.1 * step)


def test_flat_ladder_with_a_finger_unread_fails():
    units, switches = blocks.ladder_devices(read_subcircuits(FLAT_LADDER))
    sizes = sorted({blocks.unit_size(unit) for unit in units})
    values = ladder_values(FLAT_CORNER, units, switches, sizes)
    finger = switches[1].fingers[2].name.lower()
    for code in blocks.LADDER_CODES:
        del values[f"gds_{finger}_c{code}"]
    with pytest.raises(SpiceError, match="printed no"):
        blocks.ladder_model(FLAT_CORNER, values, units, switches, sizes)


#------------------------------------------------------------------------------
# Bias nodes
#------------------------------------------------------------------------------

# Fast-mode bias nodes as the bias deck measures them at tt
BIAS = dict(c_bp=2.26e-12, g_bp=1.104e-4, cb=4.07e-14, gm5=2.69e-3, gm10=6.61e-4, i_source=2.43e-4,
            gm6=1.08e-3, k_vbn=-0.70, tau_vbn=15.4e-9, k_vbpc=-2.64, tau_vbpc=5.6e-9,
            k_vbnc=-2.43, tau_vbnc=12.5e-9)
FOLLOWING = {"k_vbn": 0.0, "k_vbpc": 0.0, "k_vbnc": 0.0, "tau_vbn": 0.0, "tau_vbpc": 0.0, "tau_vbnc": 0.0}


def test_admittance_fit_recovers_an_rc():
    frequencies = np.array(blocks.BIAS_FREQUENCIES)
    admittance = 40e-6 + 2j * math.pi * frequencies * 1.6e-12
    conductance, capacitance, misfit = blocks.fit_admittance(frequencies, admittance)
    assert conductance == pytest.approx(40e-6, rel=1e-9)
    assert capacitance == pytest.approx(1.6e-12, rel=1e-9)
    assert misfit < 1e-9


def test_admittance_fit_reports_a_second_pole():
    # 1.6 pF behind 20 kohm: the node is no single RC near 5 MHz
    frequencies = np.array(blocks.BIAS_FREQUENCIES)
    s = 2j * math.pi * frequencies
    admittance = 40e-6 + 1 / (20e3 + 1 / (s * 1.6e-12))
    assert blocks.fit_admittance(frequencies, admittance)[2] > blocks.BIAS_MISFIT


@pytest.mark.parametrize("frequencies, admittance", [
    ([1e5, 1e6], [1e-5, 1e-5 + 1e-6j]),
    ([1e5, 1e6, 1e7], [1e-5, np.nan, 1e-5]),
    ([1e5, 1e6, 1e7], [-1e-5 - 1e-7j, -1e-5 - 1e-6j, -1e-5 - 1e-5j]),
])
def test_admittance_fit_refuses_a_bad_series(frequencies, admittance):
    with pytest.raises(SpiceError):
        blocks.fit_admittance(frequencies, admittance)


@pytest.mark.parametrize("gain, tau", [(-0.7, 36e-9), (2.4, 12e-9), (-1.9, 4e-9)])
def test_follower_fit_recovers_gain_and_time_constant(gain, tau):
    frequencies = np.array(blocks.BIAS_FREQUENCIES)
    transfer = gain / (1 + 2j * math.pi * frequencies * tau)
    found, found_tau, misfit = blocks.fit_follower(frequencies, transfer)
    assert found == pytest.approx(gain, rel=1e-9)
    assert found_tau == pytest.approx(tau, rel=1e-9)
    assert misfit < 1e-9


def test_follower_fit_reports_a_second_pole():
    # Two equal poles at 36 ns look like no single pole above 3 MHz
    frequencies = np.array(blocks.BIAS_FREQUENCIES)
    transfer = -0.7 / (1 + 2j * math.pi * frequencies * 36e-9) ** 2
    assert blocks.fit_follower(frequencies, transfer)[2] > blocks.FOLLOWER_MISFIT


@pytest.mark.parametrize("frequencies, transfer", [
    ([1e5, 1e6], [-0.7, -0.6 + 0.1j]),
    ([1e5, 1e6, 1e7], [-0.7, np.nan, -0.1 + 0.2j]),
    ([1e5, 1e6, 1e7], [-0.7, 0.0, -0.1 + 0.2j]),
    # a phase lead, which no lagging pole gives
    ([1e5, 1e6, 1e7], [-0.7 - 0.01j, -0.69 - 0.1j, -0.5 - 0.3j]),
])
def test_follower_fit_refuses_a_bad_series(frequencies, transfer):
    with pytest.raises(SpiceError):
        blocks.fit_follower(frequencies, transfer)


def test_bias_parameters_from_a_known_log():
    values = read_values((CASES / "bias_rc.log").read_text())
    found = blocks.bias_parameters(values, "bias_rc")
    assert found["g_bp"] == pytest.approx(40e-6, rel=1e-6)
    assert found["cb"] == pytest.approx(40e-15, rel=1e-6)
    assert found["c_bp"] == pytest.approx(1.6e-12 - 40e-15, rel=1e-6)
    expected = {"vbn": (-0.7, 36e-9), "vbpc": (-1.9, 11e-9), "vbnc": (-1.6, 23e-9)}
    for node, (gain, tau) in expected.items():
        assert found[f"k_{node}"] == pytest.approx(gain, rel=1e-6)
        assert found[f"tau_{node}"] == pytest.approx(tau, rel=1e-6)


@pytest.mark.parametrize("name, message", [
    ("bias_no_vbnc.log", "printed no bias_vbnc_re_3"),
    ("bias_garbled.log", "not a number"),
])
def test_bias_parameters_refuse_a_short_or_garbled_log(name, message):
    with pytest.raises(SpiceError, match=message):
        blocks.bias_parameters(read_values((CASES / name).read_text()), name)


def test_bias_parameters_refuse_a_level_that_does_not_follow():
    values = read_values((CASES / "bias_rc.log").read_text())
    last = len(blocks.BIAS_FREQUENCIES) - 1
    with pytest.raises(SpiceError, match="VBPC does not follow VBN"):
        blocks.bias_parameters({**values, f"bias_vbpc_re_{last}": 0.5}, "bias_rc")


def test_ekv_current_has_its_gm_at_the_operating_point():
    thermal = 0.0257
    assert buffer.ekv_current(6.75e-5, 1.09e-3, 0.0, thermal) == pytest.approx(0.0, abs=1e-18)
    slope = (buffer.ekv_current(6.75e-5, 1.09e-3, 1e-5, thermal)
             - buffer.ekv_current(6.75e-5, 1.09e-3, -1e-5, thermal)) / 2e-5
    assert slope == pytest.approx(1.09e-3, rel=1e-4)
    # A rising PMOS gate, as VBP moves in a rising step, cuts the current by a
    # little less than gm times the kick, 13.7%
    cut = buffer.ekv_current(6.75e-5, 1.09e-3, -8.5e-3, thermal) / 6.75e-5
    assert -0.137 < cut < -0.11


def test_vanishing_coupling_leaves_the_five_node_model():
    # Without Cb nothing moves VBP, so every bias node is a pole of its own
    # that the input never reaches.
    base = BufferParameters(**FAST)
    held = BufferParameters(**{**FAST, **BIAS, "cb": 0.0})
    assert buffer.states(base) == buffer.STATES[:5] and buffer.states(held) == buffer.STATES
    frequencies = np.logspace(3, 9, 13)
    assert np.allclose(buffer.closed_loop(held, frequencies), buffer.closed_loop(base, frequencies),
                       rtol=1e-12, atol=0)

    poles = list(buffer.poles(held))
    for expected in (-held.g_bp / held.c_bp, -1 / held.tau_vbn, -1 / held.tau_vbpc, -1 / held.tau_vbnc):
        nearest = min(poles, key=lambda pole: abs(pole - expected))
        assert nearest == pytest.approx(expected, rel=1e-9)
        poles.remove(nearest)
    for pole, expected in zip(sorted(poles, key=abs), sorted(buffer.poles(base), key=abs)):
        assert pole == pytest.approx(expected, rel=1e-9)

    times = np.linspace(0.0, 150e-9, 1501)
    vin = input_step(times, -0.4)
    assert np.max(np.abs(buffer.step(held, times, vin) - buffer.step(base, times, vin))) < 1e-6


def test_zero_gains_leave_the_six_node_model():
    six = BufferParameters(**{**FAST, **BIAS, **FOLLOWING})
    assert buffer.states(six) == buffer.STATES[:6]
    # gm6 acts only through VBN, so it changes nothing once VBN is held
    assert np.allclose(buffer.closed_loop(six, [1e6, 3e7]),
                       buffer.closed_loop(BufferParameters(**{**FAST, **BIAS, **FOLLOWING, "gm6": 0.0}),
                                          [1e6, 3e7]), rtol=1e-12, atol=0)


def test_each_level_follows_its_driver_through_one_pole():
    p = BufferParameters(**{**FAST, **BIAS})
    for frequency in (3e5, 3e6, 3e7):
        s = 2j * math.pi * frequency
        level = {node: buffer.closed_loop(p, frequency, node)[0] for node in buffer.STATES[5:]}
        assert level["vbn"] == pytest.approx(p.k_vbn / (1 + s * p.tau_vbn) * level["vbp"], rel=1e-9)
        assert level["vbpc"] == pytest.approx(p.k_vbpc / (1 + s * p.tau_vbpc) * level["vbn"], rel=1e-9)
        assert level["vbnc"] == pytest.approx(p.k_vbnc / (1 + s * p.tau_vbnc) * level["vbp"], rel=1e-9)


def test_bias_levels_act_as_the_node_equations_say():
    # The nine node equations written out and solved at one frequency
    p = BufferParameters(**{**FAST, **BIAS})
    s = 2j * math.pi * 2e6
    n = {"vbn": p.k_vbn / (1 + s * p.tau_vbn), "vbnc": p.k_vbnc / (1 + s * p.tau_vbnc)}
    n["vbpc"] = p.k_vbpc / (1 + s * p.tau_vbpc) * n["vbn"]

    def residual(x, vin=1.0):
        xa, ya, v1, g, out, bp = x
        vbn, vbpc, vbnc = n["vbn"] * bp, n["vbpc"] * bp, n["vbnc"] * bp
        i1, i2, i3 = p.gm1 * (vin - p.f * out), p.gm2 * (vbnc - xa), p.gm3 * (ya - vbpc)
        i4, i5, i6, i7, i10 = p.gm4 * v1, -p.gm5 * bp, p.gm6 * vbn, p.gm7 * g, -p.gm10 * bp
        return np.array([
            -i1 / 2 + i10 / 2 + i2 - i6 - s * (p.c_xa * xa + p.ca * (xa - out)),
            -i7 - i3 - s * (p.c_ya * ya + p.cs * (ya - out)),
            i3 - i2 - p.g_v1 * v1 - s * (p.c_v1 * v1 + p.cm * (v1 - out)),
            i1 / 2 + i10 / 2 - i7 - i6 - s * p.c_g * g,
            -i4 + i5 - p.g_out * out - s * (p.c_out * out + p.ca * (out - xa) + p.cs * (out - ya)
                                            + p.cm * (out - v1) + p.cb * (out - bp)),
            -p.g_bp * bp - s * (p.c_bp * bp + p.cb * (bp - out)),
        ])

    # The residual is linear in the six voltages, so its columns give the system
    matrix = np.column_stack([residual(np.eye(6)[k], 0.0) for k in range(6)])
    x = np.linalg.solve(matrix, -residual(np.zeros(6)))
    assert buffer.closed_loop(p, 2e6)[0] == pytest.approx(x[4], rel=1e-9)
    assert buffer.closed_loop(p, 2e6, "vbp")[0] == pytest.approx(x[5], rel=1e-9)


@pytest.mark.parametrize("change, message", [
    ({"g_bp": 0.0}, "capacitance but no conductance"),
    ({"g_bp": -1e-6}, "negative"),
    ({"g_bp": 0.0, "c_bp": 0.0, "cb": 0.0}, "VBN follows VBP, which is held"),
    ({"tau_vbnc": 0.0}, "VBNC follows VBP with no positive time constant"),
    ({"k_vbn": 0.0}, "VBPC follows VBN, which is held"),
])
def test_bias_nodes_refuse_a_missing_conductance_or_driver(change, message):
    with pytest.raises(ValueError, match=message):
        buffer.capacitance(BufferParameters(**{**FAST, **BIAS, **change}))


def test_step_needs_the_bias_currents():
    p = BufferParameters(**{**FAST, **BIAS, "i_source": 0.0})
    times = np.linspace(0.0, 1e-9, 11)
    with pytest.raises(ValueError, match="gm5, gm10 and the source current"):
        buffer.step(p, times, np.zeros_like(times))
