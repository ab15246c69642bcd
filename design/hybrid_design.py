#!/usr/bin/env python3
#==============================================================================
# hybrid_design.py  hybrid cascode sizing of the wl_ota buffer
#==============================================================================
"""Runs the third-order procedure of the hybrid cascode paper for the fast
mode, then re-solves the closed-loop poles of its eq. 1 with the class-A
output stage that slewing forces, and raises gm1 until the slow real pole
meets the slow-corner target.

    python3 design/hybrid_design.py                 equations only, CB guessed
    python3 design/hybrid_design.py --simulate      CB and gm from ngspice
"""

import argparse
import math
import re
import subprocess
import sys
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

BOLTZMANN = 1.380649e-23

#------------------------------------------------------------------------------
# Requirements
#------------------------------------------------------------------------------

SETTLING_ERROR   = 0.002     # 1.6 mV of a 0.797 V step
STEP_V           = 0.797     # full-scale step at OUT
SETTLE_S         = 70e-9     # tt target, the stretch row
LOAD_F           = 4.3e-12   # 4 pF line plus M4/M5 drains and the divider
NOISE_OTA_V      = 226e-6    # 300 uV less ladder 120, divider 120, flicker 100
TEMPERATURE_K    = 358.15    # noise sized at 85 C
SLOW_POLE_RAD_S  = 1.4e8     # linear settling to 0.2 % within 45 ns at slow
MIM_F_PER_UM2    = 2.0e-15   # cap_mim_m3_1 at nominal, 0.15 um edge growth
MIM_GROWTH_UM    = 0.15
M4_CURRENT_A     = 250e-6    # class-A pull-up: CL*SR plus divider current
M4_OVERDRIVE_V   = 0.22
VEFF1_V          = 0.12      # input pair, 2 Id / gm at the chosen gm/Id
CB_GUESS_F       = 0.3e-12


@dataclass(frozen=True)
class Loop:
    """Small-signal values of eq. 1, with gm2 = gm3 and Ca = Cs."""

    gm1: float
    gm2: float
    gm4: float
    ca: float
    cb: float
    cl: float
    f: float

    @property
    def denominator(self):
        cs, gm3 = self.ca, self.gm2
        d3 = self.cb * self.ca * self.cl
        d2 = self.cb * self.gm2 * (self.ca + cs + self.cl) - self.f * self.gm1 * self.cb * self.ca
        d1 = self.gm4 * (self.gm2 * self.ca + gm3 * cs)
        d0 = self.f * self.gm1 * self.gm2 * self.gm4
        return [d3, d2, d1, d0]

    @property
    def numerator(self):
        return [-self.ca * self.cb, 0.0, self.gm2 * self.gm4]

    def poles(self):
        return np.roots(self.denominator)

    def slow_pole(self):
        """Magnitude of the slowest pole, rad/s."""
        return float(min(abs(pole.real) for pole in self.poles()))


#------------------------------------------------------------------------------
# Eq. 3: third-order settling error
#------------------------------------------------------------------------------

def settling_error(alpha, zeta, wt):
    """Normalised error of the unit step response at wn*t, the paper's eq. 3."""
    denominator = 1 - 2 * alpha * zeta**2 + alpha**2 * zeta**2
    wd = np.sqrt(1 - zeta**2)
    real = np.exp(-alpha * zeta * wt) / denominator
    ringing = alpha * zeta * np.exp(-zeta * wt) / denominator
    return (real
            + ringing * (-2 * zeta + alpha * zeta) * np.cos(wt * wd)
            + ringing * (1 - 2 * zeta**2 + alpha * zeta**2) / wd * np.sin(wt * wd))


def normalised_settling_time(alpha, zeta, error=SETTLING_ERROR, span=40.0, points=40001):
    """Smallest wn*t after which |eq. 3| stays within error."""
    wt = np.linspace(0.0, span, points)
    outside = np.nonzero(np.abs(settling_error(alpha, zeta, wt)) > error)[0]
    if outside.size == 0:
        return 0.0
    if outside[-1] == points - 1:
        raise ValueError(f"no settling within wn*t = {span} at alpha {alpha}, zeta {zeta}")
    return float(wt[outside[-1] + 1])


def choose_system(error=SETTLING_ERROR):
    """Pole ratio and damping that give the shortest normalised settling time."""
    best = None
    for alpha in np.arange(0.5, 2.01, 0.05):
        for zeta in np.arange(0.60, 0.991, 0.01):
            wt = normalised_settling_time(alpha, zeta, error)
            if best is None or wt < best[2] - 1e-9:
                best = (round(float(alpha), 3), round(float(zeta), 3), wt)
    return best


#------------------------------------------------------------------------------
# Eq. 7, 13, 15 to 17
#------------------------------------------------------------------------------

def compensation_total(alpha, zeta, f, noise_v, gm6_gm1, gm7_gm1, temperature=TEMPERATURE_K):
    """Ca + Cs that meets the output thermal noise, eq. 7 solved for the capacitance."""
    shape = (2 + alpha) * (1 + 2 * alpha * zeta**2) / (1 + 2 * alpha * zeta**2 + alpha**2 * zeta**2)
    return 2 * BOLTZMANN * temperature / (3 * f * noise_v**2) * (1 + gm6_gm1 + gm7_gm1) * shape


def linear_share(alpha, zeta, wt, f, step, veff1):
    """Fraction of the settling time left for linear settling, eq. 13."""
    core = alpha * zeta * wt * veff1
    return core / (f * step * (1 + 2 * alpha * zeta**2) + core)


def third_order_optimum(alpha, zeta, wn, ca, cb, cl, f):
    """gm1, gm2 = gm3 and gm4 of eq. 15 to 17 (Ca = Cs)."""
    cs = ca
    shape = 1 + 2 * alpha * zeta**2
    gm1 = 2 * ca / f * alpha * zeta * wn / shape
    gm2 = ca * zeta * wn * (cl * (2 + alpha) * shape + 2 * ca * alpha) / (shape * (ca + cs + cl))
    gm4 = ((ca + cs + cl) / 2 * cb * cl * wn * shape**2
           / ((2 + alpha) * shape * zeta * ca * cl + 2 * ca**2 * alpha * zeta))
    return gm1, gm2, gm4


#------------------------------------------------------------------------------
# Eq. 1 with real gm values
#------------------------------------------------------------------------------

def step_response(loop, times):
    """Closed-loop unit step of eq. 1, normalised to its final value."""
    from scipy import signal
    system = signal.lti(loop.numerator, loop.denominator)
    _, response = signal.step(system, T=times)
    return response / response[-1]


def linear_settling_time(loop, error=SETTLING_ERROR, span=1e-6, points=200001):
    """Time after which the eq. 1 step stays within error of its final value."""
    times = np.linspace(0.0, span, points)
    response = step_response(loop, times)
    outside = np.nonzero(np.abs(response - 1.0) > error)[0]
    if outside.size == 0:
        return 0.0
    if outside[-1] == points - 1:
        raise ValueError("the step of eq. 1 does not settle within the span")
    return float(times[outside[-1] + 1])


def raise_gm1(loop, target=SLOW_POLE_RAD_S, step=1.005):
    """Smallest gm1 whose slowest closed-loop pole reaches target.

    Past a point more gm1 pulls the complex pair towards the right half
    plane, so the search walks up from the given gm1 and gives up once the
    slowest pole starts to fall again."""
    best = loop.slow_pole()
    while best < target:
        trial = replace(loop, gm1=loop.gm1 * step)
        if max(pole.real for pole in trial.poles()) >= 0 or trial.slow_pole() < best:
            raise ValueError(f"the slowest pole peaks at {best:.3g} rad/s near gm1 = {loop.gm1 * 1e6:.0f} uS, "
                             f"short of {target:.3g} rad/s")
        loop, best = trial, trial.slow_pole()
    return loop


#------------------------------------------------------------------------------
# Operating points
#------------------------------------------------------------------------------

OP_NAMES = ("gm1", "gm2", "gm3", "gm4", "gm6", "gm7", "cb")


def read_operating_point(text):
    """The lines 'name = number' of the ota_op bench for OP_NAMES."""
    found = {}
    for name, value in re.findall(r"(?m)^\s*(\w+)\s*=\s*(\S+)", text):
        if name.lower() in OP_NAMES:
            found[name.lower()] = float(value)
    missing = [name for name in OP_NAMES if name not in found]
    if missing:
        raise ValueError(f"the operating point lacks {', '.join(missing)}")
    if any(not math.isfinite(value) or value <= 0 for value in found.values()):
        raise ValueError(f"the operating point holds a value that is not positive: {found}")
    return found


def built_compensation(path=None):
    """Ca of wl_ota at nominal, from its cap_mim_m3_1 size; Cs must equal it."""
    path = path or Path(__file__).resolve().parents[1] / "spice" / "wl_ota.spice"
    sizes = {}
    for name, w, l in re.findall(r"(?im)^(XC[AS])\s.*cap_mim_m3_1\s+w=(\S+)\s+l=(\S+)", path.read_text()):
        sizes[name.upper()] = (float(w) + MIM_GROWTH_UM) * (float(l) + MIM_GROWTH_UM) * MIM_F_PER_UM2
    if set(sizes) != {"XCA", "XCS"}:
        raise ValueError(f"{path} must hold one Ca (XCA) and one Cs (XCS) of cap_mim_m3_1")
    if abs(sizes["XCA"] - sizes["XCS"]) > 1e-3 * sizes["XCA"]:
        raise ValueError("Ca and Cs of wl_ota differ, which eq. 1 does not cover")
    return sizes["XCA"]


def simulate_operating_point(corner):
    root = Path(__file__).resolve().parents[1]
    out = root / "build" / "design" / corner
    done = subprocess.run(["signoff", "sim", "review/crossings.toml", "ota_op", "--corner", corner,
                           "--schematic", "--out", str(out)], cwd=root, capture_output=True, text=True)
    if done.returncode != 0:
        raise RuntimeError(f"signoff sim ota_op failed at {corner}:\n{done.stdout}{done.stderr}")
    logs = sorted(out.glob("spec/ota_op/*/run.log"))
    if not logs:
        raise RuntimeError(f"no ota_op log under {out}")
    return read_operating_point(logs[0].read_text())


#------------------------------------------------------------------------------
# Procedure
#------------------------------------------------------------------------------

def design(operating=None, slow=None, ca=None, f=0.5):
    """Every step of the procedure, as rows of (name, value, unit)."""
    rows = []
    alpha, zeta, wt = choose_system()
    rows += [("alpha (pole ratio)", alpha, ""), ("zeta (damping)", zeta, ""), ("wn*tss", wt, "")]

    gm6_gm1 = operating["gm6"] / operating["gm1"] if operating else 1.0
    gm7_gm1 = operating["gm7"] / operating["gm1"] if operating else 0.4
    total = compensation_total(alpha, zeta, f, NOISE_OTA_V, gm6_gm1, gm7_gm1)
    ca = ca or total / 2
    rows += [("Ca + Cs from eq. 7", total * 1e12, "pF"), ("Ca = Cs used", ca * 1e12, "pF"),
             ("Ca + Cs meets eq. 7", "yes" if 2 * ca >= total else "no", "")]

    tss = linear_share(alpha, zeta, wt, f, STEP_V, VEFF1_V) * SETTLE_S
    wn = wt / tss
    cb = operating["cb"] if operating else CB_GUESS_F
    gm1, gm2, gm4 = third_order_optimum(alpha, zeta, wn, ca, cb, LOAD_F, f)
    rows += [("tss from eq. 13", tss * 1e9, "ns"), ("wn", wn, "rad/s"), ("CB", cb * 1e15, "fF"),
             ("gm1 third-order (eq. 15)", gm1 * 1e6, "uS"), ("gm2 = gm3 (eq. 16)", gm2 * 1e6, "uS"),
             ("gm4 third-order (eq. 17)", gm4 * 1e6, "uS")]

    gm4_real = operating["gm4"] if operating else 2 * M4_CURRENT_A / M4_OVERDRIVE_V
    real = replace(Loop(gm1, gm2, gm4, ca, cb, LOAD_F, f), gm4=gm4_real)
    rows += [("gm4 from slewing", gm4_real * 1e6, "uS"),
             ("slow pole, eq. 15 gm1", real.slow_pole(), "rad/s"),
             ("linear settling, eq. 15 gm1", linear_settling_time(real) * 1e9, "ns")]

    # The slow corner is the one that must reach the pole target.
    if slow:
        real = replace(real, gm2=slow["gm2"], gm4=slow["gm4"], cb=slow["cb"])
    sized = raise_gm1(real)
    rows += [("gm1 for the slow-pole target", sized.gm1 * 1e6, "uS"),
             ("slow pole, raised gm1", sized.slow_pole(), "rad/s"),
             ("linear settling, raised gm1", linear_settling_time(sized) * 1e9, "ns")]

    for corner, point in (("tt", operating), ("slow", slow)):
        if point:
            built = Loop(point["gm1"], point["gm2"], point["gm4"], ca, point["cb"], LOAD_F, f)
            rows += [(f"gm1 of wl_ota, {corner}", point["gm1"] * 1e6, "uS"),
                     (f"slow pole of wl_ota, {corner}", built.slow_pole(), "rad/s"),
                     (f"linear settling of wl_ota, {corner}", linear_settling_time(built) * 1e9, "ns")]
    return rows


def refine(limit=5):
    """Repeat with CB from ngspice until it moves by less than 5 %."""
    cb_before, operating = CB_GUESS_F, None
    for _ in range(limit):
        operating = simulate_operating_point("tt")
        if abs(operating["cb"] - cb_before) < 0.05 * cb_before:
            break
        cb_before = operating["cb"]
    else:
        raise RuntimeError("CB did not settle within 5 % in the allowed passes")
    return operating, simulate_operating_point("slow")


def table(rows):
    width = max(len(name) for name, _, _ in rows)
    lines = []
    for name, value, unit in rows:
        shown = f"{value:.4g}" if isinstance(value, (int, float)) and not isinstance(value, bool) else str(value)
        lines.append(f"{name:<{width}}  {shown:>10}  {unit}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    parser.add_argument("--simulate", action="store_true", help="take CB and gm from ngspice operating points")
    args = parser.parse_args(argv)
    operating, slow = refine() if args.simulate else (None, None)
    print(table(design(operating, slow, built_compensation() if args.simulate else None)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
