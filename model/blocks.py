#==============================================================================
# blocks.py  block simulations that set the model's parameters
#==============================================================================

import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from model.buffer import FOLLOWERS, BufferParameters
from model.ladder import Branch, Ladder, Switch
from model.spice import Run, SpiceError, mismatch_header, need, parse_value, run_deck, subcircuit

ROOT = Path(__file__).resolve().parents[1]
PARENTS = ("wl_buffer", "wl_dac")
REFERENCE_OHMS = 10.0
LOAD_F = 4e-12
MONTE_CARLO_COPIES = 200
OFFSET_SAMPLES = 32
SEED = 1

LADDER_PORTS = ["D7", "D6", "D5", "D4", "D3", "D2", "D1", "D0", "VREFH", "VREFL", "LADDER", "VDD", "VSS"]
AC_GROUND = {"vdd", "vss", "vbp", "vbn", "vbnc", "vbpc", "0"}


class Corner:
    """Corner values that signoff puts in the environment."""

    def __init__(self, environ):
        try:
            self.name = environ["SIGNOFF_CORNER"]
            self.vdd = float(environ["SIGNOFF_VDD"])
            self.temp = float(environ["SIGNOFF_TEMP"])
            self.vrefh = float(environ["SIGNOFF_VREFH"])
            self.vrefl = float(environ["SIGNOFF_VREFL"])
            self.ibias = float(environ["SIGNOFF_IBIAS"])
        except KeyError as missing:
            raise SpiceError(f"{missing.args[0]} is not set") from None
        except ValueError as error:
            raise SpiceError(f"a corner value is not a number: {error}") from None


def parent_text():
    """wl_buffer and wl_dac as written in spice/, refused if they define or include a leaf."""
    text = ""
    for name in PARENTS:
        body = (ROOT / "spice" / f"{name}.spice").read_text()
        if re.search(r"(?im)^\s*\.include", body):
            raise SpiceError(f"spice/{name}.spice includes a file, which would shadow the netlist")
        defined = re.findall(r"(?im)^\s*\.subckt\s+(\S+)", body)
        if [item.lower() for item in defined] != [name]:
            raise SpiceError(f"spice/{name}.spice must define {name} alone, not {defined}")
        text += body + "\n"
    return text


def deck(title, header, netlist, body, parents=False):
    lines = [title, f".include {header}", f".include {netlist}"]
    if parents:
        lines.append(parent_text())
    lines += [body, ".end", ""]
    return "\n".join(lines)


def device_value(path, device, parameter):
    """ngspice name of a kit device's parameter, path being the instance chain."""
    if device.is_fet():
        return f"@m.{path}.{device.name.lower()}.m{device.kind}[{parameter}]"
    return f"@c.{path}.{device.name.lower()}.c1[{parameter}]"


def echo(name, expression):
    return f"let {name} = {expression}\necho \"{name} = $&{name}\""


#------------------------------------------------------------------------------
# Ladder
#------------------------------------------------------------------------------

REFERENCE_PORTS = ("vrefh", "vrefl")
RAILS = {"vdd", "vss", "0"}


@dataclass
class LegSwitch:
    """One leg switch: the parallel fingers of a transistor, taken as one device."""
    fingers: list

    @property
    def name(self):
        return self.fingers[0].name

    def gate(self):
        return self.fingers[0].gate()

    def ends(self):
        return sorted(self.fingers[0].diffusions())

    def reference(self):
        return next(end for end in self.ends() if end in REFERENCE_PORTS)

    def lines(self):
        """Model and parameters of each finger, as an instance line ends."""
        return tuple(f"{finger.model} " + " ".join(f"{key}={value}" for key, value in sorted(finger.params.items()))
                     for finger in self.fingers)


def leg_switches(devices):
    """Transistors with exactly one diffusion on VREFH or VREFL, parallel fingers merged.

    Drivers and gates, drawn as kit cells or extracted as bare transistors,
    touch neither reference, and a dummy with both diffusions on one
    reference is no switch."""
    groups = {}
    for device in devices:
        if not device.is_fet():
            continue
        ends = (device.nodes[0].lower(), device.nodes[2].lower())
        if sum(end in REFERENCE_PORTS for end in ends) != 1:
            continue
        groups.setdefault((device.kind, device.gate(), frozenset(ends)), []).append(device)
    return [LegSwitch(fingers) for fingers in groups.values()]


def ladder_units(resistors, switches, ports):
    """The ladder's units without its dummies.

    A dummy has both ends on one net or on the rails, or an end that no
    other unit, switch or port reaches. Leaving one out can leave its
    neighbour dangling, so the search repeats until nothing changes."""
    units = list(resistors)
    while True:
        touches = {}
        for unit in units:
            for node in unit.nodes[:2]:
                touches[node.lower()] = touches.get(node.lower(), 0) + 1
        for switch in switches:
            for node in switch.ends():
                touches[node] = touches.get(node, 0) + len(switch.fingers)

        def dummy(unit):
            a, b = (node.lower() for node in unit.nodes[:2])
            if a == b or {a, b} <= RAILS:
                return True
            return any(touches[node] == 1 and node not in ports for node in (a, b))

        kept = [unit for unit in units if not dummy(unit)]
        if len(kept) == len(units):
            return kept
        units = kept


def ladder_devices(circuits):
    ladder = subcircuit(circuits, "wl_ladder")
    if [port.upper() for port in ladder.ports] != LADDER_PORTS:
        raise SpiceError(f"wl_ladder ports are {ladder.ports}, expected {LADDER_PORTS}")
    switches = leg_switches(ladder.devices)
    resistors = [d for d in ladder.devices if "res_high_po" in d.kind]
    units = ladder_units(resistors, switches, {port.lower() for port in ladder.ports})
    if not units or not switches:
        raise SpiceError("wl_ladder holds no res_high_po units or no nfet switches")
    return units, switches


def unit_size(device):
    """Model, width and length of a unit. An extracted unit names its width in the model."""
    fixed = re.search(r"res_high_po_(\d+)p(\d+)$", device.kind)
    try:
        width = float(f"{fixed.group(1)}.{fixed.group(2)}") if fixed else float(device.params["w"])
        return device.kind, width, float(device.params["l"])
    except (KeyError, ValueError):
        raise SpiceError(f"unit {device.name} has no plain w and l") from None


def unit_line(size):
    model, width, length = size
    if re.search(r"res_high_po_\d+p\d+$", model):
        return f"{model} l={length}"
    return f"{model} w={width} l={length}"


LADDER_CODES = [0, 1, 2, 4, 8, 16, 32, 64, 128, 255, 85, 170]


def ladder_deck(corner, header, netlist, units, switches):
    sizes = sorted({unit_size(unit) for unit in units})
    body = [f"Vvdd VDD 0 {corner.vdd}",
            f"Vrh rh 0 {corner.vrefh}", f"Rrh rh VREFH {REFERENCE_OHMS}",
            f"Vrl rl 0 {corner.vrefl}", f"Rrl rl VREFL {REFERENCE_OHMS}"]
    body += [f"Vd{bit} D{bit} 0 0" for bit in range(8)]
    body.append("Xl D7 D6 D5 D4 D3 D2 D1 D0 VREFH VREFL LADDER VDD 0 wl_ladder")
    for number, size in enumerate(sizes):
        body += [f"Vu{number} u{number} 0 0.1", f"Xu{number} u{number} 0 0 {unit_line(size)}"]
    body += [".control", "set num_threads=1"]
    for code in LADDER_CODES:
        for bit in range(8):
            body.append(f"alter vd{bit} dc = {corner.vdd if (code >> bit) & 1 else 0}")
        body.append("op")
        body.append(echo(f"ladder_c{code}", "v(ladder)"))
        for switch in switches:
            for finger in switch.fingers:
                body.append(echo(f"gds_{finger.name.lower()}_c{code}", device_value("xl", finger, "gds")))
            body.append(echo(f"vgs_{switch.name.lower()}_c{code}", device_value("xl", switch.fingers[0], "vgs")))
    for number in range(len(sizes)):
        body.append(echo(f"unit_ohms_{number}", f"0.1/abs(i(vu{number}))"))
    body += [".endc"]
    return deck("model ladder: operating points at single-bit codes", header, netlist, "\n".join(body)), sizes


def spread_deck(corner, header_text, sizes, classes, copies=MONTE_CARLO_COPIES):
    """Seeded mismatch copies of each unit size and each switch kind, biased as in the ladder.

    A switch of several fingers is copied whole, so its sigma is that of
    its fingers in parallel."""
    body = [f"Vvdd VDD 0 {corner.vdd}", "Vu U 0 0.1"]
    for number, size in enumerate(sizes):
        for copy in range(copies):
            body += [f"Vmu{number}_{copy} U u{number}_{copy} 0",
                     f"Xu{number}_{copy} u{number}_{copy} 0 0 {unit_line(size)}"]
    for number, (lines, volts) in enumerate(classes):
        body += [f"Vs{number} s{number} 0 {volts}", f"Vd{number} d{number} 0 {volts + 1e-3}"]
        for copy in range(copies):
            for finger, line in enumerate(lines):
                body.append(f"Xs{number}_{copy}_{finger} d{number} VDD s{number} 0 {line}")
    body += [".control", "set num_threads=1", "op"]
    for number in range(len(sizes)):
        for copy in range(copies):
            body.append(echo(f"r{number}_{copy}", f"0.1/abs(i(vmu{number}_{copy}))"))
    for number, (lines, _) in enumerate(classes):
        for copy in range(copies):
            total = " + ".join(f"@m.xs{number}_{copy}_{finger}.m{line.split()[0].lower()}[gds]"
                               for finger, line in enumerate(lines))
            body.append(echo(f"g{number}_{copy}", total))
    body += [".endc"]
    return "\n".join(["model spread: seeded mismatch of units and switches", header_text,
                      "\n".join(body), ".end", ""])


def ladder_model(corner, values, units, switches, sizes):
    """The ladder as the model solves it, from the values that the ladder deck printed."""
    unit_ohms = dict(zip(sizes, need(values, [f"unit_ohms_{n}" for n in range(len(sizes))], "ladder")))

    # Which bit moves each switch, found from the single-bit codes
    half = corner.vdd / 2
    state = {}
    for code in LADDER_CODES:
        state[code] = np.array(need(values, [f"vgs_{s.name.lower()}_c{code}" for s in switches], "ladder")) > half
    controls = []
    for index, switch in enumerate(switches):
        moved = [bit for bit in range(8) if state[1 << bit][index] != state[0][index]]
        if len(moved) > 1:
            raise SpiceError(f"switch {switch.name} follows more than one bit: {moved}")
        if not moved:
            if not state[0][index]:
                raise SpiceError(f"switch {switch.name} never conducts")
            controls.append((-1, 1))
        else:
            bit = moved[0]
            controls.append((bit, int(state[1 << bit][index])))

    model_switches = []
    for index, switch in enumerate(switches):
        bit, on_when = controls[index]
        on_code = next(code for code in LADDER_CODES if state[code][index])
        gds = sum(need(values, [f"gds_{finger.name.lower()}_c{on_code}" for finger in switch.fingers], "ladder"))
        if gds <= 0:
            raise SpiceError(f"switch {switch.name} has no conductance when on")
        a, b = switch.ends()
        model_switches.append(Switch(switch.name, a, b, 1.0 / gds, bit=bit, on_when=on_when))

    model_units = [Branch(u.name, u.nodes[0].lower(), u.nodes[1].lower(), unit_ohms[unit_size(u)])
                   for u in units]
    ladder = Ladder(model_units, model_switches,
                    {"vrefh": (corner.vrefh, REFERENCE_OHMS), "vrefl": (corner.vrefl, REFERENCE_OHMS)},
                    "ladder")

    # The switch states found above must give every code that was simulated
    for code in LADDER_CODES:
        if not np.array_equal(ladder.closed(code), state[code]):
            raise SpiceError(f"the bit of each switch does not explain the states at code {code}")
    simulated = np.array(need(values, [f"ladder_c{code}" for code in LADDER_CODES], "ladder"))
    return ladder, simulated


def read_ladder(corner, header, netlist, circuits, folder):
    """The ladder as the model solves it, with every resistance from ngspice at the corner."""
    units, switches = ladder_devices(circuits)
    text, sizes = ladder_deck(corner, header, netlist, units, switches)
    values = run_deck(text, folder, "ladder")
    ladder, simulated = ladder_model(corner, values, units, switches, sizes)
    return ladder, simulated, units, switches, sizes


def read_spread(corner, header, ladder, units, switches, sizes, folder):
    """Set the relative sigma of every unit and switch from seeded copies of each kind."""
    classes, kind_of = [], []
    for switch in switches:
        volts = corner.vrefh if switch.reference() == "vrefh" else corner.vrefl
        key = (switch.lines(), volts)
        if key not in classes:
            classes.append(key)
        kind_of.append(classes.index(key))
    text = spread_deck(corner, mismatch_header(header, SEED), sizes, classes)
    values = run_deck(text, folder, "spread")

    def relative(prefix, number):
        names = [f"{prefix}{number}_{copy}" for copy in range(MONTE_CARLO_COPIES)]
        samples = np.array(need(values, names, "spread"))
        if np.std(samples) == 0:
            raise SpiceError("the mismatch copies are all equal, so mismatch was not switched on")
        return float(np.std(samples, ddof=1) / np.mean(samples))

    unit_sigma = {size: relative("r", number) for number, size in enumerate(sizes)}
    switch_sigma = [relative("g", number) for number in range(len(classes))]
    for branch, device in zip(ladder.units, units):
        branch.sigma = unit_sigma[unit_size(device)]
    for branch, kind in zip(ladder.switches, kind_of):
        branch.sigma = switch_sigma[kind]
    return unit_sigma, dict(zip((" + ".join(lines) for lines, _ in classes), switch_sigma))


#------------------------------------------------------------------------------
# Buffer core roles
#------------------------------------------------------------------------------

# (kind, gate, diffusions, physical source) of each role in wl_ota
ROLES = {
    "pair_a":   ("pfet", "inp",  {"s", "xa"},   "s"),
    "pair_b":   ("pfet", "inn",  {"s", "xb"},   "s"),
    "tail":     ("pfet", "vbp",  {"s", "vdd"},  "vdd"),
    "sink_a":   ("nfet", "vbn",  {"xa", "vss"}, "vss"),
    "sink_b":   ("nfet", "vbn",  {"xb", "vss"}, "vss"),
    "ncasc_a":  ("nfet", "vbnc", {"v1", "xa"},  "xa"),
    "ncasc_b":  ("nfet", "vbnc", {"g", "xb"},   "xb"),
    "pcasc_a":  ("pfet", "vbpc", {"v1", "ya"},  "ya"),
    "pcasc_b":  ("pfet", "vbpc", {"g", "yb"},   "yb"),
    "mirror_a": ("pfet", "g",    {"ya", "vdd"}, "vdd"),
    "mirror_b": ("pfet", "g",    {"yb", "vdd"}, "vdd"),
    "driver":   ("nfet", "v1",   {"out", "vss"}, "vss"),
    "source":   ("pfet", "vbp",  {"out", "vdd"}, "vdd"),
}
CAPACITORS = {"ca": {"xa", "out"}, "cs": {"ya", "out"}}


# Gates of the power-down switches and of the OUT hold, which are off whenever
# the buffer runs
POWER_DOWN_GATES = {"pd", "pdb", "kick"}


def roles(ota):
    """Every device of wl_ota by role; dummies (all terminals on one rail), the
    power-down switches and the OUT hold are set apart."""
    found = {name: [] for name in list(ROLES) + list(CAPACITORS) + ["dummy", "power_down", "wire"]}
    for device in ota.devices:
        if device.name[0] in "cC":
            found["wire"].append(device)
            continue
        if "cap_mim" in device.kind:
            plates = {node.lower() for node in device.nodes[:2]}
            name = next((key for key, value in CAPACITORS.items() if value == plates), None)
            if name is None:
                raise SpiceError(f"capacitor {device.name} of wl_ota joins {plates}, no known role")
            found[name].append(device)
            continue
        if not device.is_fet():
            raise SpiceError(f"wl_ota device {device.name} ({device.model}) has no role in the model")
        terminals = {node.lower() for node in device.nodes}
        if len(terminals) == 1 and terminals <= {"vdd", "vss"}:
            found["dummy"].append(device)
            continue
        if device.gate() in POWER_DOWN_GATES:
            found["power_down"].append(device)
            continue
        kind = "pfet" if device.is_pfet() else "nfet"
        name = next((key for key, (k, gate, ends, _) in ROLES.items()
                     if k == kind and gate == device.gate() and ends == device.diffusions()), None)
        if name is None:
            raise SpiceError(f"wl_ota device {device.name} ({kind}, gate {device.gate()}, "
                             f"{sorted(device.diffusions())}) has no role in the model")
        found[name].append(device)
    empty = [name for name in list(ROLES) + list(CAPACITORS) if not found[name]]
    if empty:
        raise SpiceError(f"wl_ota has no device for {', '.join(empty)}")
    return found


FET_VALUES = ("gm", "gds", "id", "vdsat", "cgg", "cdd", "css", "capbd", "capbs", "cgdo", "cgso")
NODES = ("xa", "ya", "v1")


def buffer_deck(corner, header, netlist, found, fast, level, noise):
    body = [f"Vvdd VDD 0 {corner.vdd}", f"Iib 0 IBIAS {corner.ibias}", f"Vfq FQ 0 {fast * corner.vdd}",
            f"Vin IN 0 DC {level} AC 1",
            "Vpd PD 0 0", "Xbuf IN OUT IBIAS FQ PD VDD 0 wl_buffer", f"Cl OUT 0 {LOAD_F}",
            ".control", "set num_threads=1", "op",
            echo("out_v", "v(out)"), echo("fb_v", "v(xbuf.fb)")]
    body += [echo(f"node_{node}", f"v(xbuf.xota.{node})") for node in NODES]
    for role, devices in found.items():
        if role in ("dummy", "power_down", "wire"):
            continue
        for device in devices:
            key = device.name.lower()
            values = ("capacitance",) if role in CAPACITORS else FET_VALUES
            for value in values:
                body.append(echo(f"{value}_{key}", device_value("xbuf.xota", device, value)))
    if noise:
        body += ["noise v(out) vin dec 10 1 10meg 1", "setplot previous",
                 "set wr_singlescale", f"wrdata input_noise_{fast}.txt inoise_spectrum"]
    body += [".endc"]
    return deck(f"model buffer: operating point, fast = {fast}, input {level} V", header, netlist,
                "\n".join(body), parents=True)


def divider_deck(corner, header, netlist, fast, level):
    """Open-loop DC gain with the loop closed at DC only, and the divider alone."""
    body = [f"Vvdd VDD 0 {corner.vdd}", f"Iib 0 IBIAS {corner.ibias}", f"Vfq FQ 0 {fast * corner.vdd}",
            "Vpd PD 0 0", "XBIAS IBIAS FQ PD VBP VBPC VBN VBNC KICK VDD 0 wl_bias",
            "XOTA INP INN OUT VBP VBPC VBN VBNC PD KICK VDD 0 wl_ota",
            "XFB OUT FB 0 wl_feedback", f"CL OUT 0 {LOAD_F}",
            f"VINP INP 0 DC {level} AC 1",
            "LS FB INN 1e9", "CS INN 0 1",
            "Vdo DO 0 DC 0.8 AC 1", "Xdiv DO DFB 0 wl_feedback",
            ".control", "set num_threads=1", "op",
            echo("divider_ratio", "v(dfb)/v(do)"), echo("divider_ohms", "v(do)/abs(i(vdo))"),
            "ac lin 1 1 1", echo("open_loop_gain", "mag(v(out)/(v(inp) - v(inn)))"),
            "ac lin 1 1meg 1meg", echo("divider_f", "abs(imag(i(vdo)))/(2*pi*1e6)"),
            ".endc"]
    return deck(f"model divider: open-loop gain and divider, fast = {fast}", header, netlist, "\n".join(body))


def node_capacitance(found, values):
    """Capacitance of each signal node to AC ground, and the couplings to OUT."""
    nodes = {name: 0.0 for name in ("xa", "ya", "v1", "g", "out", "inp")}
    coupling = {"ca": 0.0, "cs": 0.0, "cm": 0.0}
    pair_to_coupling = {frozenset(("xa", "out")): "ca", frozenset(("ya", "out")): "cs",
                        frozenset(("v1", "out")): "cm"}

    for role, devices in found.items():
        if role in ROLES:
            source_node = ROLES[role][3]
            for device in devices:
                key = device.name.lower()
                get = lambda name: abs(values[f"{name}_{key}"])
                first, gate, second = (node.lower() for node in device.nodes[:3])
                # Junctions and overlaps follow the netlist's terminal order, but
                # ngspice gives the intrinsic cdd and css of the physical drain and
                # source, which an extracted finger often has the other way round.
                caps = {first: get("capbd") + get("cgdo"), second: get("capbs") + get("cgso")}
                drain_node = second if first == source_node else first
                caps[source_node] += get("css")
                caps[drain_node] += get("cdd")
                gate_cap = get("cgg")
                # M4's gate-drain overlap couples V1 to OUT, so it leaves both nodes
                if role == "driver":
                    overlap = get("cgdo") if first == "out" else get("cgso")
                    coupling["cm"] += overlap
                    caps["out"] -= overlap
                for node, cap in ((gate, gate_cap), (first, caps[first]), (second, caps[second])):
                    if node in nodes:
                        nodes[node] += cap
        elif role in CAPACITORS:
            for device in devices:
                coupling[role] += values[f"capacitance_{device.name.lower()}"]
        elif role == "wire":
            for device in devices:
                a, b = (node.lower() for node in device.nodes)
                farads = parse_value(device.params["value"])
                pair = frozenset((a, b))
                if pair in pair_to_coupling:
                    coupling[pair_to_coupling[pair]] += farads
                    continue
                for node in (a, b):
                    if node in nodes:
                        nodes[node] += farads
    return nodes, coupling


#------------------------------------------------------------------------------
# Bias nodes
#------------------------------------------------------------------------------

BIAS_FREQUENCIES = (1e5, 3e5, 1e6, 3e6, 1e7, 3e7)
BIAS_MISFIT = 0.05
FOLLOWER_MISFIT = 0.1


def buffer_wires():
    """wl_buffer's own wire estimates, on the nets that a deck names at top level."""
    body = (ROOT / "spice" / "wl_buffer.spice").read_text()
    lines = []
    for name, first, second, value in re.findall(r"(?im)^\s*(C\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$", body):
        ends = ["0" if node.upper() == "VSS" else node.upper() for node in (first, second)]
        lines.append(f"{name}B {ends[0]} {ends[1]} {value}")
    return lines


def bias_deck(corner, header, netlist, fast, level):
    """Admittance of VBP and the bias levels that follow it, with OUT held at AC
    ground, then VBP driven from OUT.

    The loop is closed at DC only, and a 1 F capacitor holds OUT at AC while
    leaving its DC level to the loop."""
    body = [f"Vvdd VDD 0 {corner.vdd}", f"Iib 0 IBIAS {corner.ibias}", f"Vfq FQ 0 {fast * corner.vdd}",
            "Vpd PD 0 0", "XBIAS IBIAS FQ PD VBP VBPC VBN VBNC KICK VDD 0 wl_bias",
            "XOTA INP INN OUT VBP VBPC VBN VBNC PD KICK VDD 0 wl_ota",
            "XFB OUT FB 0 wl_feedback", f"CL OUT 0 {LOAD_F}", *buffer_wires(),
            f"VINP INP 0 DC {level}",
            "LS FB INN 1e9", "CS INN 0 1",
            "Vho OUT OH DC 0 AC 0", "CH OH 0 1",
            "Ibp 0 VBP DC 0 AC 1",
            ".control", "set num_threads=1", "op"]
    for index, frequency in enumerate(BIAS_FREQUENCIES):
        body += [f"ac lin 1 {frequency:g} {frequency:g}",
                 echo(f"bias_y_re_{index}", "real(1/v(vbp))"), echo(f"bias_y_im_{index}", "imag(1/v(vbp))")]
        for node, driver in FOLLOWERS.items():
            body += [echo(f"bias_{node}_re_{index}", f"real(v({node})/v({driver}))"),
                     echo(f"bias_{node}_im_{index}", f"imag(v({node})/v({driver}))")]
    body += ["alter ibp acmag = 0", "alter vho acmag = 1"]
    for index, frequency in enumerate(BIAS_FREQUENCIES):
        body += [f"ac lin 1 {frequency:g} {frequency:g}",
                 echo(f"bias_h_re_{index}", "real(v(vbp)/v(out))"), echo(f"bias_h_im_{index}", "imag(v(vbp)/v(out))")]
    body += [".endc"]
    return deck(f"model bias: VBP admittance, bias levels and coupling to OUT, fast = {fast}, input {level} V",
                header, netlist, "\n".join(body))


def fit_admittance(frequencies, admittance):
    """Conductance and capacitance of a node taken as one RC, with the worst relative misfit.

    The fit weighs every frequency by its own magnitude, so the conductance
    is set at low frequency and the capacitance at high frequency."""
    frequencies = np.asarray(frequencies, dtype=float)
    admittance = np.asarray(admittance, dtype=complex)
    if frequencies.size < 3 or frequencies.shape != admittance.shape:
        raise SpiceError("the admittance needs three frequencies or more, one value each")
    if not (np.all(np.isfinite(admittance)) and np.all(frequencies > 0)):
        raise SpiceError("the admittance or its frequencies are not finite and positive")
    omega = 2 * math.pi * frequencies
    weight = 1.0 / np.abs(admittance)
    rows = np.concatenate([np.column_stack([weight, 0 * omega]), np.column_stack([0 * omega, weight * omega])])
    target = np.concatenate([weight * admittance.real, weight * admittance.imag])
    (conductance, capacitance), *_ = np.linalg.lstsq(rows, target, rcond=None)
    if conductance <= 0 or capacitance <= 0:
        raise SpiceError(f"the admittance fits no RC ({conductance:.3g} S, {capacitance:.3g} F)")
    misfit = float(np.max(np.abs(conductance + 1j * omega * capacitance - admittance) * weight))
    return float(conductance), float(capacitance), misfit


def fit_follower(frequencies, transfer):
    """Gain k and time constant tau of a node that follows its driver as
    H = k / (1 + j w tau), with the worst misfit relative to |k|.

    1 / H is linear in k and tau. Each point is weighted by |H|^2, so the fit
    minimises the error of H itself, which is what moves the buffer's
    currents, and the small tail above the second pole counts little."""
    frequencies = np.asarray(frequencies, dtype=float)
    transfer = np.asarray(transfer, dtype=complex)
    if frequencies.size < 3 or frequencies.shape != transfer.shape:
        raise SpiceError("the follower needs three frequencies or more, one transfer each")
    if not (np.all(np.isfinite(transfer)) and np.all(transfer != 0) and np.all(frequencies > 0)):
        raise SpiceError("the follower transfer or its frequencies are not finite and nonzero")
    omega = 2 * math.pi * frequencies
    weight = np.abs(transfer) ** 2
    inverse = 1.0 / transfer
    # 1/H = a + j w b with a = 1/k and b = tau/k
    rows = np.concatenate([np.column_stack([weight, 0 * omega]), np.column_stack([0 * omega, weight * omega])])
    target = np.concatenate([weight * inverse.real, weight * inverse.imag])
    (a, b), *_ = np.linalg.lstsq(rows, target, rcond=None)
    if a == 0 or b / a <= 0:
        raise SpiceError(f"the follower fits no single pole (1/k {a:.3g}, tau/k {b:.3g} s)")
    gain, tau = 1.0 / a, b / a
    misfit = float(np.max(np.abs(gain / (1 + 1j * omega * tau) - transfer)) / abs(gain))
    return float(gain), float(tau), misfit


def fit_coupling(frequencies, admittance, transfer):
    """Capacitance from a driven node into one of admittance Y, its transfer being
    H = j w C / Y, with the worst relative misfit."""
    frequencies = np.asarray(frequencies, dtype=float)
    admittance = np.asarray(admittance, dtype=complex)
    transfer = np.asarray(transfer, dtype=complex)
    if not (frequencies.shape == admittance.shape == transfer.shape) or frequencies.size < 3:
        raise SpiceError("the coupling needs three frequencies or more, one transfer each")
    if not np.all(np.isfinite(transfer)):
        raise SpiceError("the coupling transfer is not finite")
    omega = 2 * math.pi * frequencies
    current = transfer * admittance / omega
    capacitance = float(np.mean(current.imag))
    if capacitance <= 0:
        raise SpiceError(f"the coupling capacitance is {capacitance:.3g} F, not positive")
    misfit = float(np.max(np.abs(current - 1j * capacitance)) / capacitance)
    return capacitance, misfit


def bias_parameters(values, source):
    """VBP's RC and coupling to OUT, and the gain and time constant of each bias
    level that follows it, from the values that the bias deck printed."""
    count = len(BIAS_FREQUENCIES)

    def series(name):
        real = need(values, [f"bias_{name}_re_{index}" for index in range(count)], source)
        imaginary = need(values, [f"bias_{name}_im_{index}" for index in range(count)], source)
        return np.array(real) + 1j * np.array(imaginary)

    admittance = series("y")
    g_bp, held, misfit = fit_admittance(BIAS_FREQUENCIES, admittance)
    cb, out_misfit = fit_coupling(BIAS_FREQUENCIES, admittance, series("h"))
    if max(misfit, out_misfit) > BIAS_MISFIT:
        raise SpiceError(f"{source}: VBP is no single RC ({misfit:.1%} admittance, "
                         f"{out_misfit:.1%} coupling misfit)")
    if cb >= held:
        raise SpiceError(f"{source}: the coupling to OUT exceeds the whole VBP capacitance")
    found = {"c_bp": held - cb, "g_bp": g_bp, "cb": cb}
    for node in FOLLOWERS:
        gain, tau, node_misfit = fit_follower(BIAS_FREQUENCIES, series(node))
        if node_misfit > FOLLOWER_MISFIT:
            raise SpiceError(f"{source}: {node.upper()} does not follow {FOLLOWERS[node].upper()} "
                             f"through one pole ({node_misfit:.1%} misfit)")
        found[f"k_{node}"], found[f"tau_{node}"] = gain, tau
    return found


#------------------------------------------------------------------------------
# Buffer parameters
#------------------------------------------------------------------------------

def read_buffer(corner, header, netlist, circuits, folder, fast, level, noise=False):
    """Buffer parameters at one mode and input level, and its input noise if asked."""
    found = roles(subcircuit(circuits, "wl_ota"))
    name = f"{fast}_{str(level).replace('.', 'p')}"
    values = run_deck(buffer_deck(corner, header, netlist, found, fast, level, noise), folder, f"buffer_{name}")
    loop = run_deck(divider_deck(corner, header, netlist, fast, level), folder, f"divider_{name}")
    bias = run_deck(bias_deck(corner, header, netlist, fast, level), folder, f"bias_{name}")

    def total(role, value):
        return sum(abs(values[f"{value}_{device.name.lower()}"]) for device in found[role])

    def mean(role, value):
        return total(role, value) / len(found[role])

    nodes, coupling = node_capacitance(found, values)
    divider_ratio, divider_ohms, gain, divider_f = need(
        loop, ["divider_ratio", "divider_ohms", "open_loop_gain", "divider_f"], f"divider_{name}")
    v_xa, v_ya, v_v1 = need(values, [f"node_{node}" for node in NODES], f"buffer_{name}")
    gm1, gm4 = total("pair_a", "gm"), total("driver", "gm")
    g_out = total("driver", "gds") + total("source", "gds") + 1.0 / divider_ohms
    parameters = BufferParameters(
        gm1=gm1, gm2=total("ncasc_a", "gm"), gm3=total("pcasc_a", "gm"), gm4=gm4,
        gm7=0.5 * (total("mirror_a", "gm") + total("mirror_b", "gm")),
        i_tail=total("tail", "id"), i_driver=total("driver", "id"),
        c_xa=nodes["xa"], c_ya=nodes["ya"], c_v1=nodes["v1"], c_g=nodes["g"],
        c_out=LOAD_F + nodes["out"] + divider_f,
        ca=coupling["ca"], cs=coupling["cs"], cm=coupling["cm"],
        f=divider_ratio, g_out=g_out, g_v1=gm1 * gm4 / (gain * g_out),
        i_fold=0.5 * (total("ncasc_a", "id") + total("pcasc_a", "id")),
        i_mirror=0.5 * (total("mirror_a", "id") + total("mirror_b", "id")),
        v_xa=v_xa, v_ya=v_ya, v_v1=v_v1,
        vdsat2=mean("ncasc_a", "vdsat"), vdsat3=mean("pcasc_a", "vdsat"), temperature_c=corner.temp,
        gm5=total("source", "gm"), gm10=total("tail", "gm"), i_source=total("source", "id"),
        gm6=0.5 * (total("sink_a", "gm") + total("sink_b", "gm")), **bias_parameters(bias, f"bias_{name}"))
    if v_v1 - v_xa < parameters.vdsat2 or v_ya - v_v1 < parameters.vdsat3:
        raise SpiceError(f"a cascode of wl_ota is below Vdsat at fast = {fast}, input {level} V")
    extra = {"open_loop_gain_db": 20 * math.log10(gain), "input_f": nodes["inp"],
             "out_v": values["out_v"], "divider_ohms": divider_ohms}
    spectrum = read_noise(Path(folder) / f"input_noise_{fast}.txt") if noise else None
    return parameters, extra, spectrum


def read_noise(path):
    if not path.is_file():
        raise SpiceError(f"{path} was not written")
    rows = []
    for line in path.read_text().splitlines():
        fields = line.split()
        if not fields:
            continue
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            continue
    table = np.array(rows)
    if table.ndim != 2 or table.shape[0] < 10 or table.shape[1] < 2:
        raise SpiceError(f"{path} holds no noise spectrum")
    return table[:, 0], table[:, 1] ** 2


#------------------------------------------------------------------------------
# Buffer offset and gain spread
#------------------------------------------------------------------------------

def offset_deck(corner, header_text, netlist):
    body = [f"Vvdd VDD 0 {corner.vdd}", f"Vfq FQ 0 {corner.vdd}", "Vin IN 0 0.2",
            f"Iib 0 IB {corner.ibias}", "Vpd PD 0 0", "Xb IN O IB FQ PD VDD 0 wl_buffer",
            ".control", "set num_threads=1", "op", echo("low", "v(o)"),
            "alter vin dc = 0.6", "op", echo("high", "v(o)"), ".endc"]
    return "\n".join(["model offset: one buffer, fast mode, input 0.2 and 0.6 V", header_text,
                      f".include {netlist}", parent_text(), "\n".join(body), ".end", ""])


def read_offset(corner, header, netlist, folder, samples=OFFSET_SAMPLES, parallel=2):
    """Input-referred offset and closed-loop gain of the buffer, one seed a run.

    The operating point of many copies in one deck takes far longer than the
    same copies run one at a time, so each sample is its own small run."""
    runs, low, high = [], [], []
    for sample in range(samples):
        text = offset_deck(corner, mismatch_header(header, SEED + sample), netlist)
        runs.append(Run(text, folder, f"offset_{sample}"))
        if len(runs) == parallel or sample == samples - 1:
            for run in runs:
                values = run.finish()
                low.append(need(values, ["low"], run.deck_path.name)[0])
                high.append(need(values, ["high"], run.deck_path.name)[0])
            runs = []
    low, high = np.array(low), np.array(high)
    gain = (high - low) / 0.4
    offset = low / gain - 0.2
    if np.std(offset) == 0:
        raise SpiceError("every buffer sample is equal, so mismatch was not switched on")
    return offset, gain


#------------------------------------------------------------------------------
# Steps through the register
#------------------------------------------------------------------------------

STEP_FIRST = 300e-9
STEP_HOLD = 300e-9
LADDER_HOLD = 100e-9
CLOCK = 10e-9
EDGE = 0.2e-9


def logic_sources(vdd, first, hold, reset_end, fast=1):
    """Clock, reset, load, mode and a code 0, 255, 0 sequence, each through 100 ohm."""
    ramp = f"PWL(0 0 {first + hold:.6g} 0 {first + hold + EDGE:.6g} {vdd} " \
           f"{first + 2 * hold:.6g} {vdd} {first + 2 * hold + EDGE:.6g} 0)"
    lines = [
        f"Vclk clk_src 0 PULSE(0 {vdd} {CLOCK / 2} {EDGE} {EDGE} {CLOCK / 2 - EDGE} {CLOCK})",
        "Rclk clk_src CLK 100",
        f"Vrst rst_src 0 PWL(0 0 {reset_end} 0 {reset_end + EDGE} {vdd})", "Rrst rst_src RST_N 100",
        f"Vload load_src 0 PULSE(0 {vdd} {first} {EDGE} {EDGE} {CLOCK - EDGE} {hold})",
        "Rload load_src LOAD 100",
        f"Vfast fast_src 0 PWL(0 0 {reset_end} 0 {reset_end + EDGE} {fast * vdd})", "Rfast fast_src FAST 100",
        "Vpd pd_src 0 0", "Rpd pd_src PD 100",
        f"Vcode code_src 0 {ramp}",
    ]
    lines += [f"Rcode{bit} code_src CODE{bit} 100" for bit in range(8)]
    return lines


LOGIC_SAVE = "v(CLK) v(RST_N) v(LOAD) v(FAST) " + " ".join(f"v(CODE{bit})" for bit in range(7, -1, -1)) + " v(VDD)"


def ladder_step_deck(corner, header, netlist, input_f):
    """Register and ladder alone, LADDER loaded by the buffer's input capacitance."""
    first, hold = 20e-9, LADDER_HOLD
    body = [f"Vvdd VDD 0 {corner.vdd}",
            f"Vrh rh 0 {corner.vrefh}", f"Rrh rh VREFH {REFERENCE_OHMS}",
            f"Vrl rl 0 {corner.vrefl}", f"Rrl rl VREFL {REFERENCE_OHMS}"]
    body += logic_sources(corner.vdd, first, hold, reset_end=5e-9)
    body += ["Xreg CLK RST_N LOAD CODE7 CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 FAST PD",
             "+ D7 D6 D5 D4 D3 D2 D1 D0 FASTQ VDD 0 wl_code_reg",
             "Xl D7 D6 D5 D4 D3 D2 D1 D0 VREFH VREFL LADDER VDD 0 wl_ladder",
             f"Cin LADDER 0 {input_f:.6g}",
             ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
             f"tran 0.1n {first + 3 * hold:.6g}",
             f"wrdata ladder_wave.txt v(LADDER) {LOGIC_SAVE}", ".endc"]
    return deck("model ladder step: register and ladder, code 0 to 255 and back", header, netlist,
                "\n".join(body))


def dac_step_deck(corner, header, netlist, fast=1, hold=STEP_HOLD):
    """The whole DAC, code 0 to 255 and back into 4 pF in one mode, from a VDD ramp."""
    first = STEP_FIRST
    name = "fast" if fast else "low_power"
    body = [f"Vvdd VDD 0 PWL(0 0 100n {corner.vdd})",
            f"Vrh rh 0 {corner.vrefh}", f"Rrh rh VREFH {REFERENCE_OHMS}",
            f"Vrl rl 0 {corner.vrefl}", f"Rrl rl VREFL {REFERENCE_OHMS}",
            f"Iib 0 IBIAS {corner.ibias}"]
    body += logic_sources(corner.vdd, first, hold, reset_end=200e-9, fast=fast)
    body += ["Xdac VDD 0 VREFH VREFL IBIAS CLK RST_N LOAD",
             "+ CODE7 CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 FAST PD OUT wl_dac",
             f"Cload OUT 0 {LOAD_F}",
             ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
             f"save OUT CLK RST_N LOAD FAST {' '.join(f'CODE{bit}' for bit in range(7, -1, -1))} VDD",
             f"tran 0.5n {first + 3 * hold:.6g}",
             f"wrdata dac_{name}_wave.txt v(OUT) {LOGIC_SAVE}", ".endc"]
    return deck(f"model step: wl_dac {name} mode, code 0 to 255 and back, 4 pF", header, netlist,
                "\n".join(body), parents=True)
