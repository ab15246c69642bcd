#!/usr/bin/env python3
#==============================================================================
# hybrid_design.py  hybrid cascode sizing of the wl_ota buffer
#==============================================================================
"""Runs the third-order procedure of the hybrid cascode paper for the fast
mode, then sizes trial wl_ota cores for the class-A output stage that slewing
forces, until the first-stage output capacitance CB settles.

    python3 design/hybrid_design.py                 equations only, CB guessed
    python3 design/hybrid_design.py --simulate      trial cores sized through ngspice
"""

import argparse
import math
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

BOLTZMANN = 1.380649e-23
ELECTRON_CHARGE = 1.602176634e-19
ROOT = Path(__file__).resolve().parents[1]
BUILD = ROOT / "build" / "design"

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
LINEAR_SETTLE_S  = 45e-9
MIM_F_PER_UM2    = 2.0e-15   # cap_mim_m3_1 at nominal, 0.15 um edge growth
MIM_GROWTH_UM    = 0.15
M4_CURRENT_A     = 250e-6    # class-A pull-up: CL*SR plus divider current
M4_OVERDRIVE_V   = 0.22
VEFF1_V          = 0.12      # input pair, 2 Id / gm at the chosen gm/Id
CB_GUESS_F       = 0.3e-12

#------------------------------------------------------------------------------
# Refinement
#------------------------------------------------------------------------------

PASS_LIMIT       = 8
CB_TOLERANCE     = 0.05      # CB move that ends the loop
GM_TOLERANCE     = 0.05      # and every sized gm this close to its target
SLOPE_FACTOR     = 1.3       # n of the gm/Id fit, an estimate the passes correct
TT_KELVIN        = 300.15
WIDTH_GRID_UM    = 0.01
WIDTH_RANGE_UM   = (0.42, 400.0)
DIFFUSION_UM     = 0.29      # ad = 0.29 W, pd = 2 W + 0.58, as drawn in wl_ota
CURRENT_MATCH    = 0.05      # trial and transient currents against wl_ota
CORNERS          = ("tt", "slow")

# Fast settling of the committed core comes from a sign-off run named by --run
SETTLE_ROW       = "fast_settling"

# Sized devices: gm and current names of ota_op, and their wl_ota instances
SIZED = {
    "M1": ("gm1", "id1", ("XM1A1", "XM1B1", "XM1B2", "XM1A2")),
    "M2": ("gm2", "id2", ("XM2A", "XM2B")),
    "M3": ("gm3", "id3", ("XM3A", "XM3B")),
    "M4": ("gm4", "id4", ("XM4",)),
}

# Why the committed wl_ota differs from the final trial
DIFFERENCES = {
    "M1": "wl_ota was sized for the real pole f gm1 / (Ca + Cs) of eq. 1 at "
          "1.4e8 rad/s at slow, with an ideal mirror. In the node model that pole "
          "pairs with the M7 mirror pole at G and settles sooner, so the trial "
          "needs less gm1 and the two limits above set it. The wider pair keeps "
          "the input offset and flicker noise down, which this script does not size.",
    "M2": "Kept at the committed gm/Id. Eq. 16 asks for about 250 uS, and at the "
          "fixed branch current that overdrive takes M6 out of saturation with "
          "the VBNC of wl_bias.",
    "M3": "Kept at the committed gm/Id, as M2. The 96 um keeps M3B saturated at "
          "fs, 1.62 V and 85 C (design review, R16).",
    "M4": "wl_ota draws M4 for a Vdsat near 0.14 V rather than the 0.22 V "
          "overdrive of the slewing estimate. The extra width adds most of the "
          "CB difference and buys output headroom at slow (headroom_op below) "
          "against the 150 mV rule of the crossings.",
}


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
# Node model with the folding, cascode and mirror nodes
#------------------------------------------------------------------------------

XA, YA, V1, OUT, G = range(5)


@dataclass(frozen=True)
class Network:
    """Closed loop of wl_ota at XA, YA, V1 and OUT, and at the mirror node G
    when cg is given. gm1 belongs to one side of the pair. Half the signal
    enters XA and half reaches YA through the M7 mirror. With gm2 = gm3,
    Ca = Cs and no node, Miller or mirror capacitance this is eq. 1."""

    gm1: float
    gm2: float
    gm3: float
    gm4: float
    ca: float
    cs: float
    cb: float
    cl: float
    f: float
    cxa: float = 0.0
    cya: float = 0.0
    cgd4: float = 0.0
    gm7: float = 0.0
    cg: float = 0.0

    def matrices(self):
        """Conductance, capacitance and input vectors of (Y + sC) v = b vin."""
        values = [self.gm1, self.gm2, self.gm3, self.gm4, self.ca, self.cs, self.cb, self.cl, self.f]
        if any(not math.isfinite(value) or value <= 0 for value in values):
            raise ValueError(f"the node model needs positive gm, Ca, Cs, CB, CL and f: {self}")
        if min(self.cxa, self.cya, self.cgd4, self.cg) < 0:
            raise ValueError(f"a node capacitance is negative: {self}")
        mirror = self.cg > 0
        if mirror and self.gm7 <= 0:
            raise ValueError("the mirror node needs gm7")

        size = 5 if mirror else 4
        y, c, b = np.zeros((size, size)), np.zeros((size, size)), np.zeros(size)
        half = self.gm1 / 2

        # first stage and output stage
        y[XA, XA], y[XA, OUT], b[XA] = self.gm2, -half * self.f, -half
        y[YA, YA] = self.gm3
        if mirror:
            y[YA, G] = -self.gm7
            y[G, G], y[G, OUT], b[G] = self.gm7, -half * self.f, -half
            c[G, G] = self.cg
        else:
            y[YA, OUT], b[YA] = -half * self.f, -half
        y[V1, XA], y[V1, YA] = -self.gm2, -self.gm3
        y[OUT, V1] = self.gm4

        # capacitances
        for node, other, cap in ((XA, OUT, self.ca), (YA, OUT, self.cs), (V1, OUT, self.cgd4)):
            c[node, node] += cap
            c[other, other] += cap
            c[node, other] -= cap
            c[other, node] -= cap
        for node, cap in ((XA, self.cxa), (YA, self.cya), (V1, self.cb), (OUT, self.cl)):
            c[node, node] += cap
        return y, c, b

    def modes(self):
        """Poles and their weights in the normalised step error, which is
        minus the sum of weight * exp(pole * t) and starts at -1."""
        y, c, b = self.matrices()
        state = -np.linalg.solve(c, y)
        drive = np.linalg.solve(c, b)
        poles, vectors = np.linalg.eig(state)
        final = -np.linalg.solve(state, drive)
        weights = vectors[OUT, :] * np.linalg.solve(vectors, final) / final[OUT]
        return poles, weights

    def poles(self):
        return self.modes()[0]

    def slow_pole(self, error=SETTLING_ERROR):
        """Magnitude of the slowest pole that moves the step by more than half
        the settling error. A pole that a zero cancels carries no weight, and
        the bare root list would report it."""
        poles, weights = self.modes()
        counted = [abs(pole.real) for pole, weight in zip(poles, weights) if abs(weight) > error / 2]
        return float(min(counted))

    def linear_settling_time(self, error=SETTLING_ERROR, span=1e-6, points=200001):
        """Time after which the step stays within error of its final value,
        on the time grid of linear_settling_time for eq. 1."""
        poles, weights = self.modes()
        if max(poles.real) >= 0:
            raise ValueError(f"the node model has a pole in the right half plane: {poles}")

        # The sum of the mode envelopes bounds the error, so the grid can end
        # where that bound falls inside the band.
        def bound(time):
            return float(np.sum(np.abs(weights) * np.exp(poles.real * time)))

        end = 1 / min(-poles.real)
        while bound(end) > error:
            end *= 1.5
            if end > span:
                raise ValueError("the step of the node model does not settle within the span")
        step = span / (points - 1)
        times = np.arange(math.ceil(end / step) + 1) * step
        deviation = -(weights[:, None] * np.exp(np.outer(poles, times))).real.sum(axis=0)
        outside = np.nonzero(np.abs(deviation) > error)[0]
        if outside.size == 0:
            return 0.0
        return float(times[outside[-1] + 1])


#------------------------------------------------------------------------------
# Operating points
#------------------------------------------------------------------------------

OP_NAMES = ("gm1", "gm2", "gm3", "gm4", "gm6", "gm7", "cb")
NODE_NAMES = ("id1_ua", "id2_ua", "id3_ua", "id4_ua", "i_tail_ua", "i_branch_ua", "i_m4_ua",
              "cb_core_ff", "cgd4_ff", "cxa_ff", "cya_ff", "cg_ff", "ca_ff", "cs_ff")


def read_operating_point(text, names=OP_NAMES, positive=True):
    """The lines 'name = number' of a bench log for names."""
    found = {}
    for name, value in re.findall(r"(?m)^[ \t]*(\w+)[ \t]*=[ \t]*(\S+)", text):
        if name.lower() in names:
            found[name.lower()] = float(value)
    missing = [name for name in names if name not in found]
    if missing:
        raise ValueError(f"the operating point lacks {', '.join(missing)}")
    if any(not math.isfinite(value) or (positive and value <= 0) for value in found.values()):
        raise ValueError(f"the operating point holds a value that is not positive: {found}")
    return found


def read_node_point(text):
    """gm, drain currents (A) and node capacitances (F) of one ota_op log."""
    point = read_operating_point(text)
    extra = read_operating_point(text, NODE_NAMES)

    # A failed operating point turns silently into a transient one, so its
    # currents must agree with the transient's averages.
    for op_name, tran_name, share in (("id1_ua", "i_tail_ua", 0.5), ("id2_ua", "i_branch_ua", 1.0),
                                      ("id4_ua", "i_m4_ua", 1.0)):
        expected = extra[tran_name] * share
        if abs(extra[op_name] - expected) > CURRENT_MATCH * expected:
            raise ValueError(f"{op_name} = {extra[op_name]:.4g} uA at the operating point against "
                             f"{expected:.4g} uA in the transient")

    point.update({f"id{index}": extra[f"id{index}_ua"] * 1e-6 for index in range(1, 5)})
    for name in ("cb_core", "cgd4", "cxa", "cya", "cg", "ca", "cs"):
        point[name] = extra[f"{name}_ff"] * 1e-15
    return point


def read_wiring(text, nodes=("xa", "ya", "v1", "g")):
    """Extracted wire capacitance of wl_ota at each node, split into the part
    to OUT and the part to every other net, in F."""
    body = re.search(r"(?ims)^\.subckt\s+wl_ota\b(.*?)^\.ends", text)
    if not body:
        raise ValueError("the extracted netlist holds no wl_ota")
    wiring = {node: [0.0, 0.0] for node in nodes}
    seen = set()
    for line in body.group(1).splitlines():
        if not re.match(r"(?i)c\w*\s", line):
            continue
        fields = line.split()
        if len(fields) != 4:
            raise ValueError(f"unread capacitor line: {line}")
        first, second, value = fields[1].lower(), fields[2].lower(), float(fields[3])
        if not math.isfinite(value) or value < 0:
            raise ValueError(f"capacitor value out of range: {line}")
        for node, other in ((first, second), (second, first)):
            if node in wiring:
                wiring[node][0 if other == "out" else 1] += value
                seen.add(node)
    missing = [node for node in nodes if node not in seen]
    if missing:
        raise ValueError(f"the extracted netlist has no wire capacitance at {', '.join(missing)}")
    return {node: tuple(parts) for node, parts in wiring.items()}


def node_network(point, wiring, f=0.5):
    """Network of one operating point, with the drawn core's wire capacitance.
    The wire values are Magic's at nominal, at every corner."""
    return Network(gm1=point["gm1"], gm2=point["gm2"], gm3=point["gm3"], gm4=point["gm4"],
                   ca=point["ca"] + wiring["xa"][0], cs=point["cs"] + wiring["ya"][0],
                   cb=point["cb_core"] + wiring["v1"][1], cl=LOAD_F, f=f,
                   cxa=point["cxa"] + wiring["xa"][1], cya=point["cya"] + wiring["ya"][1],
                   cgd4=point["cgd4"] + wiring["v1"][0],
                   gm7=point["gm7"], cg=point["cg"] + sum(wiring["g"]))


def built_compensation(path=None):
    """Ca of wl_ota at nominal, from its cap_mim_m3_1 size; Cs must equal it."""
    path = path or ROOT / "spice" / "wl_ota.spice"
    sizes = {}
    for name, w, l in re.findall(r"(?im)^(XC[AS])\s.*cap_mim_m3_1\s+w=(\S+)\s+l=(\S+)", path.read_text()):
        sizes[name.upper()] = (float(w) + MIM_GROWTH_UM) * (float(l) + MIM_GROWTH_UM) * MIM_F_PER_UM2
    if set(sizes) != {"XCA", "XCS"}:
        raise ValueError(f"{path} must hold one Ca (XCA) and one Cs (XCS) of cap_mim_m3_1")
    if abs(sizes["XCA"] - sizes["XCS"]) > 1e-3 * sizes["XCA"]:
        raise ValueError("Ca and Cs of wl_ota differ, which eq. 1 does not cover")
    return sizes["XCA"]


#------------------------------------------------------------------------------
# Widths
#------------------------------------------------------------------------------

def inversion_coefficient(gm_id, ut, n=SLOPE_FACTOR):
    """Inversion coefficient of the EKV fit gm/Id = 2 / (n Ut (1 + sqrt(1 + 4 IC)))."""
    root = 2 / (n * ut * gm_id) - 1
    if not math.isfinite(root) or root <= 1:
        raise ValueError(f"gm/Id = {gm_id:.3g} /V lies beyond weak inversion for n = {n}")
    return (root * root - 1) / 4


def resize(width, gm, current, target, ut=BOLTZMANN * TT_KELVIN / ELECTRON_CHARGE):
    """Width that moves gm to target at the same current and length."""
    scaled = width * inversion_coefficient(gm / current, ut) / inversion_coefficient(target / current, ut)
    rounded = round(scaled / WIDTH_GRID_UM) * WIDTH_GRID_UM
    if not WIDTH_RANGE_UM[0] <= rounded <= WIDTH_RANGE_UM[1]:
        raise ValueError(f"a width of {scaled:.3g} um for gm {target * 1e6:.0f} uS at "
                         f"{current * 1e6:.1f} uA lies outside {WIDTH_RANGE_UM} um")
    return round(rounded, 2)


def read_widths(text):
    """Width of each sized device of a wl_ota netlist; its instances must agree."""
    widths = {}
    for device, (_, _, instances) in SIZED.items():
        found = set()
        for instance in instances:
            match = re.findall(rf"(?m)^{instance}\s.*\bw=(\S+)", text)
            if len(match) != 1:
                raise ValueError(f"wl_ota must hold {instance} once with a width")
            found.add(float(match[0]))
        if len(found) != 1:
            raise ValueError(f"the instances of {device} differ in width: {sorted(found)}")
        widths[device] = found.pop()
    return widths


def write_trial(text, widths):
    """wl_ota netlist with new widths and the matching diffusion areas."""
    owner = {instance: device for device, (_, _, instances) in SIZED.items() for instance in instances}
    lines, pending, done = [], None, set()
    for line in text.splitlines():
        name = line.split()[0] if line.strip() else ""
        if name in owner:
            width = widths[owner[name]]
            line = re.sub(r"\bw=\S+", f"w={width:g}", line)
            pending = width
            done.add(name)
        elif pending is not None:
            if not line.startswith("+"):
                raise ValueError(f"a sized instance lacks its ad, as, pd, ps line: {line}")
            area, perimeter = pending * DIFFUSION_UM, 2 * (pending + DIFFUSION_UM)
            line = (f"+ ad={area:.4g} as={area:.4g} pd={perimeter:.4g} ps={perimeter:.4g}")
            pending = None
        lines.append(line)
    if done != set(owner):
        raise ValueError(f"wl_ota lacks {', '.join(sorted(set(owner) - done))}")
    return "\n".join(lines) + "\n"


#------------------------------------------------------------------------------
# Simulation
#------------------------------------------------------------------------------

def run(command, what):
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    if done.returncode != 0:
        raise RuntimeError(f"{what} failed:\n{done.stdout}{done.stderr}")


def simulate_core(netlist, out):
    """ota_op at tt and slow on one wl_ota netlist, on the schematic."""
    run(["signoff", "sim", "review/design.toml", "ota_op", "--corner", ",".join(CORNERS), "-j", "2",
         "--schematic", "-D", f"ota={netlist.relative_to(ROOT)}", "--out", str(out)],
        f"signoff sim ota_op on {netlist}")
    points = {}
    for corner in CORNERS:
        log = out / "spec" / "ota_op" / corner / "run.log"
        if not log.is_file():
            raise RuntimeError(f"no ota_op log at {log}")
        points[corner] = read_node_point(log.read_text())
    return points


def simulate_headroom(netlist, out):
    """Device and output headroom at slow, from headroom_op on the schematic."""
    run(["signoff", "sim", "review/design.toml", "headroom_op", "--corner", "slow", "--schematic",
         "-D", f"ota={netlist.relative_to(ROOT)}", "--out", str(out)],
        f"signoff sim headroom_op on {netlist}")
    log = out / "spec" / "headroom_op" / "slow" / "run.log"
    if not log.is_file():
        raise RuntimeError(f"no headroom_op log at {log}")
    return {"slow": read_operating_point(log.read_text(), ("headroom_min_mv", "output_headroom_min_mv"),
                                        positive=False)}


def extract_wiring(out):
    """Wire capacitance of the drawn core, from the netlist that signoff
    extracts for any bench with the layout key. feedback_ac is the shortest."""
    run(["signoff", "sim", "review/crossings.toml", "feedback_ac", "--corner", "tt", "--out", str(out)],
        "the extraction of wl_ota")
    netlist = out / "netlists" / "wl_ota.spice"
    if not netlist.is_file():
        raise RuntimeError(f"signoff left no extracted wl_ota at {netlist}")
    return read_wiring(netlist.read_text())


#------------------------------------------------------------------------------
# Targets
#------------------------------------------------------------------------------

def raise_for_settling(network, ceiling, target=LINEAR_SETTLE_S, step=1.005):
    """Smallest gm1, walking up from the given one, whose linear settling
    meets target. The settling time is not monotonic in gm1 once the real
    pole meets the mirror pole, so the walk takes the first gm1 that meets it."""
    while network.gm1 <= ceiling:
        try:
            if network.linear_settling_time() <= target:
                return network
        except ValueError:
            pass
        network = replace(network, gm1=network.gm1 * step)
    raise ValueError(f"no gm1 up to {ceiling * 1e6:.0f} uS settles within {target * 1e9:.0f} ns")


def noise_floor(gm6, gm7, ca, unit):
    """Least gm1 at which eq. 7 fits within Ca + Cs = 2 Ca, unit being eq. 7
    with gm6 and gm7 left out."""
    spare = 2 * ca / unit - 1
    if spare <= 0:
        raise ValueError(f"no gm1 meets eq. 7 with Ca = Cs = {ca * 1e12:.3g} pF")
    return (gm6 + gm7) / spare


def slow_targets(tt, slow, committed, wiring, start, f=0.5):
    """gm targets at tt for the next trial, and the two limits on gm1.

    gm4 follows from the M4 current and overdrive. gm2 and gm3 take eq. 16
    or the committed gm/Id at the trial's current, whichever is higher,
    because wl_bias sets VBNC and VBPC for the committed cascodes and a
    higher overdrive pushes M6 and M7 out of saturation. gm1 is raised from
    eq. 15 until the linear settling at slow meets 45 ns, and to the eq. 7
    noise floor at the built Ca + Cs if that is higher. The slow values are
    the tt values times the slow-to-tt ratios of the last trial."""
    ratio = {name: slow[name] / tt[name] for name in ("gm1", "gm2", "gm3", "gm4")}
    floor = {name: committed[name] / committed[current] * tt[current]
             for name, current in (("gm2", "id2"), ("gm3", "id3"))}
    targets = {"gm2": max(start["gm2"], floor["gm2"]), "gm3": max(start["gm2"], floor["gm3"]),
               "gm4": 2 * tt["id4"] / M4_OVERDRIVE_V}

    ut = BOLTZMANN * TT_KELVIN / ELECTRON_CHARGE
    ceiling = 0.9 * tt["id1"] / (SLOPE_FACTOR * ut)
    network = replace(node_network(slow, wiring, f), gm1=start["gm1"] * ratio["gm1"],
                      **{name: targets[name] * ratio[name] for name in ("gm2", "gm3", "gm4")})
    settling = raise_for_settling(network, ceiling * ratio["gm1"]).gm1 / ratio["gm1"]

    noise = noise_floor(tt["gm6"], tt["gm7"], start["ca"], start["noise_unit"])
    targets["gm1"] = max(settling, noise)
    return targets, {"settling": settling, "noise": noise}


#------------------------------------------------------------------------------
# Refinement
#------------------------------------------------------------------------------

@dataclass
class Trial:
    number: int
    netlist: Path
    folder: Path
    widths: dict
    points: dict
    cb: float
    targets: dict = None
    limits: dict = None


def refine(start, limit=PASS_LIMIT, log=sys.stderr):
    """Size, write and simulate trial cores until CB moves by less than 5 %
    and every sized gm lies within 5 % of its target.

    The committed wl_ota gives the first operating point. CB is compared
    between trials only, so a first trial close to the committed CB does not
    stop the loop."""
    BUILD.mkdir(parents=True, exist_ok=True)
    for stale in BUILD.glob("pass*"):
        shutil.rmtree(stale)
    wiring = extract_wiring(BUILD / "wiring")

    source = ROOT / "spice" / "wl_ota.spice"
    template = source.read_text()
    points = simulate_core(source, BUILD / "committed" / "ota_op")
    committed = Trial(0, source, BUILD / "committed", read_widths(template), points,
                      node_network(points["tt"], wiring).cb)
    print(f"wl_ota: CB {committed.cb * 1e15:.1f} fF, {shown_widths(committed.widths)}", file=log)

    trials = [committed]
    for number in range(1, limit + 1):
        last = trials[-1]
        tt = last.points["tt"]
        targets, limits = slow_targets(tt, last.points["slow"], committed.points["tt"], wiring, start)
        widths = {device: resize(last.widths[device], tt[gm], tt[current], targets[gm])
                  for device, (gm, current, _) in SIZED.items()}

        folder = BUILD / f"pass{number}"
        folder.mkdir(parents=True)
        netlist = folder / "wl_ota.spice"
        netlist.write_text(f"* trial {number} of design/hybrid_design.py: M1 to M4 resized, and the comments\n"
                           "* below still describe the committed wl_ota\n" + write_trial(template, widths))
        points = simulate_core(netlist, folder / "ota_op")
        check_bias(points, committed.points, number)
        trial = Trial(number, netlist, folder, widths, points, node_network(points["tt"], wiring).cb,
                      targets, limits)
        trials.append(trial)

        moved = abs(trial.cb - last.cb) / last.cb
        missed = max(abs(points["tt"][name] / target - 1) for name, target in targets.items())
        print(f"pass {number}: CB {trial.cb * 1e15:.1f} fF, moved {moved:.1%}, gm within {missed:.1%} "
              f"of target, {shown_widths(widths)}", file=log)
        if number > 1 and moved < CB_TOLERANCE and missed < GM_TOLERANCE:
            return trials, wiring
    raise RuntimeError(f"CB or gm did not settle in {limit} passes, CB "
                       + ", ".join(f"{trial.cb * 1e15:.1f}" for trial in trials) + " fF")


def shown_widths(widths):
    return ", ".join(f"{device} {width:g} um" for device, width in widths.items())


def check_bias(points, committed, number):
    """Widths are sized at fixed currents, so a trial whose branch currents
    moved has a device out of saturation."""
    for corner in CORNERS:
        for name in ("id1", "id2", "id3", "id4"):
            now, before = points[corner][name], committed[corner][name]
            if abs(now - before) > CURRENT_MATCH * before:
                raise RuntimeError(f"trial {number} carries {now * 1e6:.1f} uA in {name} at {corner} against "
                                   f"{before * 1e6:.1f} uA in wl_ota")


#------------------------------------------------------------------------------
# Procedure
#------------------------------------------------------------------------------

def paper_rows(ca=None, cb=CB_GUESS_F, operating=None, f=0.5):
    """Eq. 3 to 17 and eq. 1 as rows of (name, value, unit), and the values
    that the sizing starts from."""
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
    gm1, gm2, gm4 = third_order_optimum(alpha, zeta, wn, ca, cb, LOAD_F, f)
    rows += [("tss from eq. 13", tss * 1e9, "ns"), ("wn", wn, "rad/s"), ("CB", cb * 1e15, "fF"),
             ("gm1 third-order (eq. 15)", gm1 * 1e6, "uS"), ("gm2 = gm3 (eq. 16)", gm2 * 1e6, "uS"),
             ("gm4 third-order (eq. 17)", gm4 * 1e6, "uS")]

    gm4_real = 2 * M4_CURRENT_A / M4_OVERDRIVE_V
    real = Loop(gm1, gm2, gm4_real, ca, cb, LOAD_F, f)
    rows += [("gm4 from slewing", gm4_real * 1e6, "uS"),
             ("slow pole, eq. 15 gm1", real.slow_pole(), "rad/s"),
             ("linear settling, eq. 15 gm1", linear_settling_time(real) * 1e9, "ns")]
    start = {"gm1": gm1, "gm2": gm2, "ca": ca,
             "noise_unit": compensation_total(alpha, zeta, f, NOISE_OTA_V, 0.0, 0.0)}
    return rows, real, start


def design(f=0.5):
    """The procedure on equations alone, with CB guessed."""
    rows, real, _ = paper_rows(f=f)
    sized = raise_gm1(real)
    rows += [("gm1 for the slow-pole target", sized.gm1 * 1e6, "uS"),
             ("slow pole, raised gm1", sized.slow_pole(), "rad/s"),
             ("linear settling, raised gm1", linear_settling_time(sized) * 1e9, "ns")]
    return table(rows)


#------------------------------------------------------------------------------
# Sign-off settling figures
#------------------------------------------------------------------------------

def signoff_settling(run):
    """fast_settling of a sign-off run by corner, and a note naming its source.

    No run, or a run without values.csv, gives no figures. A values.csv that
    cannot be read is an error, never an empty column."""
    if run is None:
        return {}, "No sign-off run was named (--run), so settle_fast is not shown."
    values = Path(run) / "spec" / "values.csv"
    if not values.is_file():
        return {}, f"{values} does not exist, so settle_fast is not shown."
    found = {}
    lines = values.read_text().splitlines()
    if not lines or lines[0].split(",")[:3] != ["row", "where", "value"]:
        raise ValueError(f"{values} has no row,where,value header")
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split(",")
        if len(fields) < 3:
            raise ValueError(f"{values} line {number} is not understood: {line!r}")
        if fields[0] != SETTLE_ROW:
            continue
        try:
            found[fields[1]] = float(fields[2])
        except ValueError:
            raise ValueError(f"{values} line {number} has no number: {line!r}") from None
    ota = Path(run) / "netlists" / "wl_ota.spice"
    source = "extracted" if ota.is_file() and "extracted" in ota.read_text().split("\n", 1)[0] else "schematic"
    shown = ", ".join(sorted(found)) or "no corner"
    return found, (f"settle_fast is the full-scale step with slewing, row {SETTLE_ROW} of the sign-off run "
                   f"in {run} ({shown}, wl_ota {source}).")


def simulated_design(f=0.5, run=None):
    """The procedure with trial cores sized through ngspice."""
    settling, settling_note = signoff_settling(run)
    ca = built_compensation()
    _, _, start = paper_rows(ca=ca, f=f)
    trials, wiring = refine(start)
    committed, final = trials[0], trials[-1]
    headroom = {trial.number: simulate_headroom(trial.netlist, trial.folder / "headroom_op")
                for trial in (committed, final)}

    rows, _, _ = paper_rows(ca=ca, cb=final.cb, operating=final.points["tt"], f=f)
    sections = [table(rows)]

    # passes
    header = ["", "CB", "M1", "M2", "M3", "M4", "gm1", "gm2", "gm3", "gm4"]
    units = ["", "fF", "um", "um", "um", "um", "uS", "uS", "uS", "uS"]
    lines = []
    for trial in trials:
        tt = trial.points["tt"]
        lines.append(["wl_ota" if trial.number == 0 else f"pass {trial.number}", trial.cb * 1e15]
                     + [trial.widths[device] for device in SIZED]
                     + [tt[gm] * 1e6 for gm, _, _ in SIZED.values()])
    sections.append("Trial cores at tt, CB without the Miller Cgd of M4\n" + grid(header, units, lines))

    # devices
    header = ["", "designed", "wl_ota", "target", "trial", "wl_ota"]
    units = ["", "W um", "W um", "gm uS", "gm uS", "gm uS"]
    lines = [[device, final.widths[device], committed.widths[device], final.targets[gm] * 1e6,
              final.points["tt"][gm] * 1e6, committed.points["tt"][gm] * 1e6]
             for device, (gm, _, _) in SIZED.items()]
    notes = [f"gm1 for {LINEAR_SETTLE_S * 1e9:.0f} ns at slow {final.limits['settling'] * 1e6:.0f} uS, "
             f"for eq. 7 noise {final.limits['noise'] * 1e6:.0f} uS"]
    notes += [f"{device}: {reason}" for device, reason in DIFFERENCES.items()]
    sections.append(f"Final trial (pass {final.number}) against wl_ota at tt\n" + grid(header, units, lines)
                    + "\n" + "\n".join(wrap(note) for note in notes))

    # settling
    columns = [(f"{label} {corner}", trial, corner) for corner in CORNERS
               for label, trial in (("trial", final), ("wl_ota", committed))]
    networks = [node_network(trial.points[corner], wiring, f) for _, trial, corner in columns]
    lines = [["CB fF"] + [network.cb * 1e15 for network in networks],
             ["C at XA fF"] + [network.cxa * 1e15 for network in networks],
             ["C at YA fF"] + [network.cya * 1e15 for network in networks],
             ["C at G fF"] + [network.cg * 1e15 for network in networks],
             ["Ca fF"] + [network.ca * 1e15 for network in networks],
             ["slow pole Mrad/s"] + [network.slow_pole() * 1e-6 for network in networks],
             ["linear settling ns"] + [network.linear_settling_time() * 1e9 for network in networks],
             ["settle_fast ns"] + [settling.get(corner) if trial is committed else None
                                   for _, trial, corner in columns]]
    for name in ("headroom_min", "output_headroom_min"):
        lines.append([f"{name} mV"] + [headroom[trial.number].get(corner, {}).get(f"{name}_mv")
                                       for _, trial, corner in columns])
    sections.append("Node model against the sign-off settling\n"
                    + grid([""] + [title for title, _, _ in columns], None, lines) + "\n"
                    + wrap(f"{settling_note} headroom_op runs at slow only."))
    return "\n\n".join(sections)


#------------------------------------------------------------------------------
# Output
#------------------------------------------------------------------------------

def shown(value):
    if value is None:
        return ""
    if isinstance(value, (int, float)) and not isinstance(value, bool):
        return f"{value:.4g}"
    return str(value)


def table(rows):
    width = max(len(name) for name, _, _ in rows)
    return "\n".join(f"{name:<{width}}  {shown(value):>10}  {unit}".rstrip() for name, value, unit in rows)


def grid(header, units, lines):
    cells = [header] + ([units] if units else []) + [[shown(value) for value in line] for line in lines]
    widths = [max(len(row[column]) for row in cells) for column in range(len(header))]
    return "\n".join("  ".join(row[0].ljust(widths[0]) if column == 0 else row[column].rjust(widths[column])
                                for column in range(len(row))).rstrip()
                      for row in cells)


def wrap(text, width=78):
    words, lines, line = text.split(), [], ""
    for word in words:
        if line and len(line) + 1 + len(word) > width:
            lines.append(line)
            line = word
        else:
            line = f"{line} {word}" if line else word
    return "\n".join(lines + [line])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    parser.add_argument("--simulate", action="store_true", help="size trial cores through ngspice")
    parser.add_argument("--run", help="sign-off run folder whose spec/values.csv gives settle_fast")
    args = parser.parse_args(argv)
    try:
        print(simulated_design(run=args.run) if args.simulate else design())
    except (RuntimeError, ValueError) as error:
        print(f"hybrid_design: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
