#==============================================================================
# ladder.py  nodal R-2R ladder with unit and switch mismatch
#==============================================================================

from dataclasses import dataclass

import numpy as np

CODES = 256
BITS = 8
LSB_V = 3.125e-3
ZERO_V = 0.4
DNL_LIMIT = 0.5
INL_LIMIT = 1.0


class LadderError(Exception):
    pass


@dataclass
class Branch:
    name: str
    a: str
    b: str
    ohms: float
    sigma: float = 0.0          # relative, one unit or one switch


@dataclass
class Switch(Branch):
    bit: int = -1               # -1: always on
    on_when: int = 1            # bit level that closes it


@dataclass
class Ladder:
    """Units and switches of the ladder, with the reference sources and their 10 ohm."""

    units: list
    switches: list
    references: dict            # port: (volts, source ohms)
    output: str

    def nodes(self):
        names = set()
        for branch in self.units + self.switches:
            names.update((branch.a, branch.b))
        for port in self.references:
            names.add(port)
        return sorted(names)

    def closed(self, code):
        """Which switches conduct at one code."""
        states = []
        for switch in self.switches:
            if switch.bit < 0:
                states.append(True)
            else:
                states.append(((code >> switch.bit) & 1) == switch.on_when)
        return np.array(states)


#------------------------------------------------------------------------------
# Nodal solution
#------------------------------------------------------------------------------

def solve(ladder, unit_scale=None, switch_scale=None, codes=range(CODES), chunk=64):
    """LADDER voltage for each sample and code, shape (samples, codes).

    unit_scale and switch_scale multiply every unit and switch resistance,
    one row a sample. Every reference port is a node behind its source
    resistance, so the reference current drawn at each code is included."""
    nodes = ladder.nodes()
    index = {name: number for number, name in enumerate(nodes)}
    if ladder.output not in index:
        raise LadderError(f"the ladder has no node {ladder.output}")
    codes = list(codes)
    unit_scale = np.ones((1, len(ladder.units))) if unit_scale is None else np.atleast_2d(unit_scale)
    switch_scale = (np.ones((1, len(ladder.switches))) if switch_scale is None
                    else np.atleast_2d(switch_scale))
    samples = max(len(unit_scale), len(switch_scale))
    if len(unit_scale) == 1:
        unit_scale = np.repeat(unit_scale, samples, axis=0)
    if len(switch_scale) == 1:
        switch_scale = np.repeat(switch_scale, samples, axis=0)

    size = len(nodes)
    unit_a = np.array([index[unit.a] for unit in ladder.units])
    unit_b = np.array([index[unit.b] for unit in ladder.units])
    unit_g = 1.0 / (np.array([unit.ohms for unit in ladder.units]) * unit_scale)
    switch_a = np.array([index[switch.a] for switch in ladder.switches])
    switch_b = np.array([index[switch.b] for switch in ladder.switches])
    closed = np.array([ladder.closed(code) for code in codes])                # (codes, switches)

    # Fixed part: units and reference sources
    fixed = np.zeros((samples, size, size))
    stamp(fixed, unit_a, unit_b, unit_g)
    rhs = np.zeros((size,))
    for port, (volts, ohms) in ladder.references.items():
        fixed[:, index[port], index[port]] += 1.0 / ohms
        rhs[index[port]] += volts / ohms

    out = np.empty((samples, len(codes)))
    for start in range(0, samples, chunk):
        stop = min(start + chunk, samples)
        switch_g = 1.0 / (np.array([s.ohms for s in ladder.switches]) * switch_scale[start:stop])
        matrix = np.repeat(fixed[start:stop, None], len(codes), axis=1)     # (n, codes, size, size)
        conduct = switch_g[:, None, :] * closed[None, :, :]                  # (n, codes, switches)
        flat = matrix.reshape(-1, size, size)
        stamp(flat, switch_a, switch_b, conduct.reshape(-1, len(ladder.switches)))
        voltages = np.linalg.solve(flat, np.broadcast_to(rhs, (flat.shape[0], size))[..., None])
        out[start:stop] = voltages[:, index[ladder.output], 0].reshape(stop - start, len(codes))
    return out


def stamp(matrix, a, b, conductance):
    """Add conductances between node lists a and b, one row of conductance a matrix."""
    rows = np.arange(matrix.shape[0])[:, None]
    conductance = np.broadcast_to(conductance, (matrix.shape[0], len(a)))
    np.add.at(matrix, (rows, a[None, :], a[None, :]), conductance)
    np.add.at(matrix, (rows, b[None, :], b[None, :]), conductance)
    np.add.at(matrix, (rows, a[None, :], b[None, :]), -conductance)
    np.add.at(matrix, (rows, b[None, :], a[None, :]), -conductance)


def output_resistance(ladder, code):
    """Thevenin resistance at the output at one code, from a 1 uA test current."""
    nodes = ladder.nodes()
    index = {name: number for number, name in enumerate(nodes)}
    matrix = np.zeros((1, len(nodes), len(nodes)))
    stamp(matrix, np.array([index[u.a] for u in ladder.units]), np.array([index[u.b] for u in ladder.units]),
          1.0 / np.array([u.ohms for u in ladder.units]))
    closed = ladder.closed(code)
    switches = [s for s, on in zip(ladder.switches, closed) if on]
    stamp(matrix, np.array([index[s.a] for s in switches]), np.array([index[s.b] for s in switches]),
          1.0 / np.array([s.ohms for s in switches]))
    for port, (_, ohms) in ladder.references.items():
        matrix[0, index[port], index[port]] += 1.0 / ohms
    current = np.zeros(len(nodes))
    current[index[ladder.output]] = 1e-6
    return float(np.linalg.solve(matrix[0], current)[index[ladder.output]] / 1e-6)


#------------------------------------------------------------------------------
# Linearity
#------------------------------------------------------------------------------

def linearity(levels, zero_v=ZERO_V, lsb_v=LSB_V):
    """Endpoint DNL and INL of each sample, with offset and gain error before trim.

    levels has one row of 256 output levels a sample."""
    levels = np.atleast_2d(np.asarray(levels, dtype=float))
    if levels.shape[1] != CODES:
        raise LadderError(f"expected {CODES} levels a sample, got {levels.shape[1]}")
    span = levels[:, -1] - levels[:, 0]
    endpoint = np.where(span > 0, span / (CODES - 1), lsb_v)
    dnl = np.diff(levels, axis=1) / endpoint[:, None] - 1.0
    inl = (levels - levels[:, :1]) / endpoint[:, None] - np.arange(CODES)[None, :]
    return {
        "dnl": dnl,
        "inl": inl,
        "dnl_max": np.max(np.abs(dnl), axis=1),
        "inl_max": np.max(np.abs(inl), axis=1),
        "offset_lsb": (levels[:, 0] - zero_v) / lsb_v,
        "gain_error_lsb": span / lsb_v - (CODES - 1),
        "nonmonotonic": np.count_nonzero(np.diff(levels, axis=1) <= 0, axis=1),
    }


def passes(figures):
    return (figures["dnl_max"] <= DNL_LIMIT) & (figures["inl_max"] <= INL_LIMIT)


#------------------------------------------------------------------------------
# Monte Carlo
#------------------------------------------------------------------------------

def draw(ladder, samples, rng):
    """Relative scale factors of every unit and switch, one row a sample."""
    unit_sigma = np.array([unit.sigma for unit in ladder.units])
    switch_sigma = np.array([switch.sigma for switch in ladder.switches])
    units = 1.0 + unit_sigma[None, :] * rng.standard_normal((samples, len(ladder.units)))
    switches = 1.0 + switch_sigma[None, :] * rng.standard_normal((samples, len(ladder.switches)))
    return units, switches
