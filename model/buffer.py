#==============================================================================
# buffer.py  hybrid cascode buffer, small and large signal
#==============================================================================
"""Node equations of the gain-of-two buffer.

States are the signal voltages of the folding node XA, the cascode node YA,
the second-stage gate V1, the mirror gate G, OUT, the bias node VBP and the
levels that wl_bias derives from it: VBN, VBPC and VBNC. With the mirror
ideal, no parasitic capacitance at XA, YA or across M4, gm2 = gm3, Ca = Cs
and every bias node at AC ground, they reduce to the third-order loop of the
hybrid cascode paper, eq. 1.

    XA   C_XA vxa' + Ca (vxa' - vout')          = -i1/2 + i10/2 + i2 - i6
    YA   C_YA vya' + Cs (vya' - vout')          = -i7 - i3
    V1   CB v1' + Cm (v1' - vout')              = i3 - i2 - g_v1 v1
    G    C_G vg'                                = i1/2 + i10/2 - i7 - i6
    OUT  C_OUT vout' + Ca (vout' - vxa')
         + Cs (vout' - vya') + Cm (vout' - v1')
         + Cb (vout' - vbp')                    = -i4 + i5 - g_out vout
    VBP  C_BP vbp' + Cb (vbp' - vout')          = -g_bp vbp
    VBN  tau_N vbn'                             = k_N vbp - vbn
    VBPC tau_PC vbpc'                           = k_PC vbn - vbpc
    VBNC tau_NC vbnc'                           = k_NC vbp - vbnc

Small signal, i1 = gm1 (vin - f vout), i2 = gm2 (vbnc - vxa),
i3 = gm3 (vya - vbpc), i7 = gm7 vg, i4 = gm4 v1, i6 = gm6 vbn, and the tail
and source currents i10 = -gm10 vbp and i5 = -gm5 vbp. Cb is the gate-drain
capacitance of M5, through which a slewing OUT kicks VBP. VBP is held only
by its diode, so in low-power mode the kick lasts long enough to cut M5 and
the tail for most of the slew. VBN follows VBP through its mirror, VBPC
follows VBN, and VBNC follows VBP, each with one gain and one time constant
of wl_bias. M6 then moves the current of both folding nodes, and the
cascodes M2A and M3A see their gates move. A bias level whose gain is zero
is held at AC ground and is no state, and without a VBP conductance
(g_bp = 0) VBP and every level below it are held, which leaves the first five
states alone.

In a large step the pair gives i1 = I_T' tanh(gm1 vd / I_T), so it slews
at the tail current I_T', which VBP sets. The mirror M7 and the cascodes
M2A and M3A are square-law devices that stop at zero current, and the
cascodes enter triode as V1 comes within Vdsat of XA or YA. M4, M5 and the
tail follow an EKV-style law, so M4's current falls off below threshold
and OUT rises at most at I5 / C_OUT. The bias levels move by millivolts
and stay linear.
"""


import functools
import math
from dataclasses import asdict, dataclass

import numpy as np

BOLTZMANN = 1.380649e-23
ELECTRON = 1.602176634e-19
SLOPE_FACTOR = 1.3          # subthreshold slope factor n assumed for M4
STATES = ("xa", "ya", "v1", "g", "out", "vbp", "vbn", "vbpc", "vbnc")
# Each bias level below VBP and the node that drives it through wl_bias
FOLLOWERS = {"vbn": "vbp", "vbpc": "vbn", "vbnc": "vbp"}


@dataclass
class BufferParameters:
    gm1: float          # pair, one side
    gm2: float          # NMOS cascode, signal side
    gm3: float          # PMOS cascode, signal side
    gm4: float          # second stage
    gm7: float          # mirror
    i_tail: float
    i_driver: float     # quiescent M4 current
    c_xa: float
    c_ya: float
    c_v1: float         # CB, no Miller part
    c_g: float
    c_out: float        # load, divider and OUT wiring
    ca: float
    cs: float
    cm: float           # V1 to OUT
    f: float            # feedback factor
    g_out: float
    g_v1: float
    i_fold: float = 0.0     # quiescent M2A and M3A current
    i_mirror: float = 0.0   # quiescent M7 current
    v_xa: float = 0.0       # operating point
    v_ya: float = 0.0
    v_v1: float = 0.0
    vdsat2: float = 0.0
    vdsat3: float = 0.0
    temperature_c: float = 27.0
    c_bp: float = 0.0       # VBP to AC ground, Cb excluded
    g_bp: float = 0.0       # VBP diode and loads; zero holds VBP at AC ground
    cb: float = 0.0         # VBP to OUT, M5 gate-drain
    gm5: float = 0.0        # source
    gm10: float = 0.0       # tail
    i_source: float = 0.0   # quiescent M5 current
    gm6: float = 0.0        # folding sink, one side
    k_vbn: float = 0.0      # VBN over VBP at DC
    tau_vbn: float = 0.0
    k_vbpc: float = 0.0     # VBPC over VBN at DC
    tau_vbpc: float = 0.0
    k_vbnc: float = 0.0     # VBNC over VBP at DC
    tau_vbnc: float = 0.0

    def as_dict(self):
        return asdict(self)


#------------------------------------------------------------------------------
# Matrices
#------------------------------------------------------------------------------

def states(p):
    """The states that the parameters need: VBP only where it has a conductance,
    and a bias level only where it follows its driver."""
    if p.g_bp < 0:
        raise ValueError("the VBP conductance is negative")
    if p.g_bp == 0 and (p.cb or p.c_bp):
        raise ValueError("VBP has capacitance but no conductance")
    found = list(STATES[:6] if p.g_bp > 0 else STATES[:5])
    for node, driver in FOLLOWERS.items():
        gain, tau = getattr(p, f"k_{node}"), getattr(p, f"tau_{node}")
        if gain == 0:
            continue
        if driver not in found:
            raise ValueError(f"{node.upper()} follows {driver.upper()}, which is held at AC ground")
        if tau <= 0:
            raise ValueError(f"{node.upper()} follows {driver.upper()} with no positive time constant")
        found.append(node)
    return tuple(found)


def capacitance(p):
    names = states(p)
    index = {name: number for number, name in enumerate(names)}
    xa, ya, v1, g, out = range(5)
    c = np.zeros((len(names), len(names)))
    c[xa, xa] = p.c_xa + p.ca
    c[xa, out] = -p.ca
    c[ya, ya] = p.c_ya + p.cs
    c[ya, out] = -p.cs
    c[v1, v1] = p.c_v1 + p.cm
    c[v1, out] = -p.cm
    c[g, g] = p.c_g
    c[out, out] = p.c_out + p.ca + p.cs + p.cm
    c[out, xa] = -p.ca
    c[out, ya] = -p.cs
    c[out, v1] = -p.cm
    if "vbp" in index:
        bp = index["vbp"]
        c[out, out] += p.cb
        c[out, bp] = c[bp, out] = -p.cb
        c[bp, bp] = p.c_bp + p.cb
    # A follower row is scaled by g_bp, so that it is of the size of the others
    for node in FOLLOWERS:
        if node in index:
            c[index[node], index[node]] = p.g_bp * getattr(p, f"tau_{node}")
    return c


def conductance(p):
    """Linear right-hand side, d/dt(C x) = A x + b vin, with the pair at gm1."""
    names = states(p)
    index = {name: number for number, name in enumerate(names)}
    xa, ya, v1, g, out = range(5)
    a = np.zeros((len(names), len(names)))
    a[xa, xa] = -p.gm2
    a[xa, out] = p.gm1 * p.f / 2
    a[ya, ya] = -p.gm3
    a[ya, g] = -p.gm7
    a[v1, xa] = p.gm2
    a[v1, ya] = p.gm3
    a[v1, v1] = -p.g_v1
    a[g, g] = -p.gm7
    a[g, out] = -p.gm1 * p.f / 2
    a[out, v1] = -p.gm4
    a[out, out] = -p.g_out
    if "vbp" in index:
        bp = index["vbp"]
        a[xa, bp] = a[g, bp] = -p.gm10 / 2
        a[out, bp] = -p.gm5
        a[bp, bp] = -p.g_bp
    for node, driver in FOLLOWERS.items():
        if node in index:
            a[index[node], index[node]] = -p.g_bp
            a[index[node], index[driver]] = p.g_bp * getattr(p, f"k_{node}")
    if "vbn" in index:
        a[xa, index["vbn"]] = a[g, index["vbn"]] = -p.gm6
    if "vbnc" in index:
        a[xa, index["vbnc"]] = p.gm2
        a[v1, index["vbnc"]] = -p.gm2
    if "vbpc" in index:
        a[ya, index["vbpc"]] = p.gm3
        a[v1, index["vbpc"]] = -p.gm3
    b = np.zeros(len(names))
    b[xa] = -p.gm1 / 2
    b[g] = p.gm1 / 2
    return a, b


def closed_loop(p, frequencies, node="out"):
    """A node over vin at each frequency (Hz), OUT unless named."""
    c = capacitance(p)
    a, b = conductance(p)
    row = states(p).index(node)
    response = []
    for frequency in np.atleast_1d(frequencies):
        s = 2j * math.pi * frequency
        x = np.linalg.solve(s * c - a, b)
        response.append(x[row])
    return np.array(response)


def poles(p):
    """Closed-loop poles (rad/s), from det(s C - A) = 0."""
    c = capacitance(p)
    a, _ = conductance(p)
    singular = np.linalg.matrix_rank(c) < len(c)
    if singular:
        raise ValueError("a node has no capacitance, so the system has fewer states")
    return np.linalg.eigvals(np.linalg.solve(c, a))


def loop_gain(p, frequencies):
    """Loop gain f*OUT/vd with the loop opened at the pair input."""
    broken = BufferParameters(**{**p.as_dict(), "f": 0.0})
    return p.f * closed_loop(broken, frequencies)


def phase_margin(p, low=1e3, high=1e10, points=4000):
    frequencies = np.logspace(math.log10(low), math.log10(high), points)
    gain = loop_gain(p, frequencies)
    magnitude = np.abs(gain)
    below = np.nonzero(magnitude < 1.0)[0]
    if below.size == 0 or magnitude[0] < 1.0:
        raise ValueError("the loop gain does not cross unity in the range")
    crossing = below[0]
    return 180.0 + math.degrees(np.angle(gain[crossing])), frequencies[crossing]


#------------------------------------------------------------------------------
# Large signal
#------------------------------------------------------------------------------

def pair_current(p, vd, tail):
    """Differential pair current at a tail current that VBP may have moved.

    The pair runs near weak inversion, so its gm scales with the tail."""
    return tail * np.tanh(p.gm1 * vd / p.i_tail)


def driver_current(p, v1):
    """Signal current of M4 about its quiescent current."""
    return ekv_current(p.i_driver, p.gm4, v1, thermal_voltage(p))


def ekv_current(current, gm, signal, thermal):
    """Change of a device's current for a gate signal that raises it.

    The device runs in moderate inversion, so it is an EKV-style device: the
    current follows ln(1 + e^u)^2, which is square law well above threshold
    and falls off exponentially below it. The two constants match the
    current and gm at the operating point."""
    scale, start = _ekv_shape(gm, current, thermal)
    u = start + signal / (2 * SLOPE_FACTOR * thermal)
    return current * ((np.logaddexp(0.0, u) / scale) ** 2 - 1.0)


def driver_shape(p):
    """ln(1 + e^u0) and u0 of M4 at the operating point, from gm4 / I4."""
    return _ekv_shape(p.gm4, p.i_driver, thermal_voltage(p))


@functools.lru_cache(maxsize=64)
def _ekv_shape(gm, current, thermal):
    from scipy.optimize import brentq

    target = gm / current * SLOPE_FACTOR * thermal
    if not 0 < target < 1:
        raise ValueError(f"gm / I of {gm / current:.3g} per volt is beyond weak inversion")

    def ratio(u):
        return 1.0 / (1.0 + np.exp(-u)) / np.logaddexp(0.0, u) - target

    start = brentq(ratio, -40.0, 1e4)
    return np.logaddexp(0.0, start), start


def thermal_voltage(p):
    return BOLTZMANN * (p.temperature_c + 273.15) / ELECTRON


def triode(vds, vdsat):
    """Share of the saturated current left at vds, square law."""
    if vds >= vdsat:
        return 1.0
    if vds <= 0:
        return 0.0
    return 1.0 - (1.0 - vds / vdsat) ** 2


def square_law(current, gm, signal):
    """Change of a square-law device's current for a gate signal that raises it."""
    overdrive = 2 * current / gm
    return current * (np.maximum(1.0 + signal / overdrive, 0.0) ** 2 - 1.0)


def cascode_currents(p, x, vbnc=0.0, vbpc=0.0):
    """Signal currents of M2A (V1 to XA), M3A (YA to V1) and M7 (down for a rising G)."""
    xa, ya, v1, g = x[0], x[1], x[2], x[3]
    m2 = p.i_fold + square_law(p.i_fold, p.gm2, vbnc - xa)
    m3 = p.i_fold + square_law(p.i_fold, p.gm3, ya - vbpc)
    m2 *= triode((p.v_v1 + v1) - (p.v_xa + xa), p.vdsat2)
    m3 *= triode((p.v_ya + ya) - (p.v_v1 + v1), p.vdsat3)
    m7 = -square_law(p.i_mirror, p.gm7, -g)
    return m2 - p.i_fold, m3 - p.i_fold, m7


def bias_currents(p, vbp):
    """Tail and source currents for a VBP signal, which lowers both as it rises."""
    if "vbp" not in states(p):
        return p.i_tail, 0.0
    thermal = thermal_voltage(p)
    tail = p.i_tail + ekv_current(p.i_tail, p.gm10, -vbp, thermal)
    return tail, ekv_current(p.i_source, p.gm5, -vbp, thermal)


def large_signal(p):
    """d/dt of the states as a function of the states and the input, and the
    currents alone, whose zero is a DC solution."""
    names = states(p)
    index = {name: number for number, name in enumerate(names)}
    if "vbp" in index and min(p.gm5, p.gm10, p.i_source) <= 0:
        raise ValueError("the large-signal step needs gm5, gm10 and the source current with VBP")
    c_inverse = np.linalg.inv(capacitance(p))
    a, _ = conductance(p)
    linear = a.copy()

    # pair, cascodes, mirror, M4, M5 and the tail are put back as large-signal currents
    linear[0, 4] = linear[3, 4] = 0.0
    linear[0, 0] = linear[1, 1] = 0.0
    linear[2, 0] = linear[2, 1] = 0.0
    linear[1, 3] = linear[3, 3] = 0.0
    linear[4, 2] = 0.0
    if "vbp" in index:
        linear[0, index["vbp"]] = linear[3, index["vbp"]] = linear[4, index["vbp"]] = 0.0
    if "vbnc" in index:
        linear[0, index["vbnc"]] = linear[2, index["vbnc"]] = 0.0
    if "vbpc" in index:
        linear[1, index["vbpc"]] = linear[2, index["vbpc"]] = 0.0

    def level(x, node):
        return x[index[node]] if node in index else 0.0

    def currents(x, vin):
        tail, source = bias_currents(p, level(x, "vbp"))
        i1 = pair_current(p, vin - p.f * x[4], tail)
        i2, i3, i7 = cascode_currents(p, x, level(x, "vbnc"), level(x, "vbpc"))
        current = linear @ x
        current[0] += -i1 / 2 + (tail - p.i_tail) / 2 + i2
        current[1] -= i7 + i3
        current[2] += i3 - i2
        current[3] += i1 / 2 + (tail - p.i_tail) / 2 - i7
        current[4] += source - driver_current(p, x[2])
        return current

    return c_inverse, currents


def step(p, times, vin):
    """OUT for an input vin(t) on the same time points, both about the operating
    point that the parameters were taken at, so vin ends near zero.

    The run starts from the DC solution at vin(0), because the conductances
    belong to the end of the step and not to its start."""
    from scipy.integrate import solve_ivp
    from scipy.optimize import fsolve

    if min(p.i_fold, p.i_mirror, p.vdsat2, p.vdsat3) <= 0:
        raise ValueError("the large-signal step needs the fold and mirror currents and the cascode Vdsat")
    c_inverse, currents = large_signal(p)

    a, b = conductance(p)
    guess = np.linalg.solve(a, -b * vin[0])
    # fsolve reports no progress when the guess is already the solution, so
    # only the residual current decides
    start, _, _, message = fsolve(lambda x: currents(x, vin[0]), guess, full_output=True, xtol=1e-12)
    if np.max(np.abs(currents(start, vin[0]))) > 1e-9:
        raise ValueError(f"no DC solution at the start of the step: {message}")

    def derivative(t, x):
        return c_inverse @ currents(x, np.interp(t, times, vin))

    solution = solve_ivp(derivative, (times[0], times[-1]), start, t_eval=times,
                         method="Radau", rtol=1e-7, atol=1e-10, max_step=(times[-1] - times[0]) / 2000)
    if not solution.success:
        raise ValueError(f"the step did not integrate: {solution.message}")
    return solution.y[4]


#------------------------------------------------------------------------------
# Noise
#------------------------------------------------------------------------------

def output_noise(p, input_density, ladder_ohms, temperature_c, low=1.0, high=10e6, points=400):
    """Output noise (V rms) and its density: the buffer's input-referred density and
    the ladder's thermal noise, both shaped by the closed loop."""
    frequencies = np.logspace(math.log10(low), math.log10(high), points)
    thermal = 4 * BOLTZMANN * (temperature_c + 273.15) * ladder_ohms
    density = (input_density(frequencies) + thermal) * np.abs(closed_loop(p, frequencies))**2
    return math.sqrt(np.trapezoid(density, frequencies)), frequencies, density


def input_density(white, flicker, exponent):
    """Input-referred density S(f) = white + flicker / f^exponent, V^2/Hz."""
    return lambda frequency: white + flicker / np.asarray(frequency, dtype=float) ** exponent


def fit_input_noise(frequencies, density):
    """White level, flicker coefficient and flicker exponent of the input-referred
    density, fitted on log error, with the worst log error left."""
    from scipy.optimize import least_squares

    frequencies = np.asarray(frequencies, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequencies.size < 4 or np.any(density <= 0) or np.any(frequencies <= 0):
        raise ValueError("the input noise spectrum is empty or not positive")
    white = float(np.min(density))
    flicker = float(max(density[0] - white, white) * frequencies[0])

    def error(x):
        return np.log(input_density(np.exp(x[0]), np.exp(x[1]), x[2])(frequencies) / density)

    fit = least_squares(error, [math.log(white), math.log(flicker), 1.0], bounds=([-np.inf, -np.inf, 0.5],
                                                                               [np.inf, np.inf, 1.5]))
    if not fit.success:
        raise ValueError(f"the input noise fit failed: {fit.message}")
    worst = float(np.max(np.abs(fit.fun)))
    return math.exp(fit.x[0]), math.exp(fit.x[1]), float(fit.x[2]), worst
