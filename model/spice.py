#==============================================================================
# spice.py  netlist reading and ngspice runs for the model
#==============================================================================

import math
import os
import re
import subprocess
from dataclasses import dataclass, field
from pathlib import Path


class SpiceError(Exception):
    pass


@dataclass
class Device:
    name: str
    nodes: list
    model: str
    params: dict = field(default_factory=dict)

    @property
    def kind(self):
        return self.model.lower()

    def is_fet(self):
        return "fet" in self.kind

    def is_pfet(self):
        return "pfet" in self.kind

    def diffusions(self):
        return {self.nodes[0].lower(), self.nodes[2].lower()}

    def gate(self):
        return self.nodes[1].lower()


@dataclass
class Subcircuit:
    name: str
    ports: list
    devices: list
    text: str


#------------------------------------------------------------------------------
# Netlist reading
#------------------------------------------------------------------------------

def joined_lines(path, parents=()):
    """Lines of a netlist with continuations joined and .include lines followed."""
    path = Path(path)
    if path.resolve() in parents:
        raise SpiceError(f"{path} includes itself")
    parents = parents + (path.resolve(),)
    try:
        raw = path.read_text().splitlines()
    except OSError as error:
        raise SpiceError(f"cannot read {path}: {error}") from None

    lines = []
    for text in raw:
        if text.startswith("+") and lines:
            lines[-1] += " " + text[1:].strip()
            continue
        included = re.match(r"(?i)^\s*\.include\s+\"?([^\"\s]+)\"?", text)
        if included:
            target = Path(included.group(1))
            if not target.is_absolute():
                target = path.parent / target
            lines.extend(joined_lines(target, parents))
            continue
        lines.append(text.strip())
    return lines


def parse_value(text):
    """A SPICE number with an optional scale suffix."""
    match = re.fullmatch(r"(?i)([-+]?[0-9.]+(?:e[-+]?\d+)?)(meg|[fpnumkgt])?[a-z]*", text.strip())
    if not match:
        raise SpiceError(f"'{text}' is not a number")
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3,
             "meg": 1e6, "g": 1e9, "t": 1e12}
    suffix = (match.group(2) or "").lower()
    try:
        return float(match.group(1)) * scale.get(suffix, 1.0)
    except ValueError:
        raise SpiceError(f"'{text}' is not a number") from None


def parse_device(line):
    fields = line.split()
    name = fields[0]
    params = {}
    positional = []
    for item in fields[1:]:
        if "=" in item:
            key, value = item.split("=", 1)
            params[key.lower()] = value
        else:
            positional.append(item)
    if name[0] in "xX":
        return Device(name, positional[:-1], positional[-1], params)
    if name[0] in "cCrR":
        return Device(name, positional[:2], name[0].upper(), {"value": positional[2], **params})
    return Device(name, positional, name[0].upper(), params)


def read_subcircuits(path):
    """Every .subckt of a netlist, by lower-case name. A repeated name keeps the first."""
    found = {}
    current = None
    for line in joined_lines(path):
        if not line or line.startswith("*"):
            continue
        lower = line.lower()
        if lower.startswith(".subckt"):
            fields = line.split()
            ports = [item for item in fields[2:] if "=" not in item]
            current = Subcircuit(fields[1].lower(), ports, [], line + "\n")
            continue
        if current is None:
            continue
        current.text += line + "\n"
        if lower.startswith(".ends"):
            found.setdefault(current.name, current)
            current = None
        elif not line.startswith("."):
            current.devices.append(parse_device(line))
    if current is not None:
        raise SpiceError(f"{path}: .subckt {current.name} has no .ends")
    return found


def subcircuit(circuits, name):
    try:
        return circuits[name.lower()]
    except KeyError:
        raise SpiceError(f"the netlist holds no subcircuit {name}") from None


#------------------------------------------------------------------------------
# Header variants
#------------------------------------------------------------------------------

def mismatch_header(header_path, seed):
    """The corner's header with device mismatch switched on and a fixed seed."""
    text = Path(header_path).read_text()
    switched, count = re.subn(r"(?im)^\.param\s+MC_MM_SWITCH\s*=\s*\S+", ".param MC_MM_SWITCH=1", text)
    if count != 1:
        raise SpiceError(f"{header_path} sets MC_MM_SWITCH {count} times, expected once")
    switched, count = re.subn(r"(?im)^(\.option.*\bseed\s*=\s*)\d+", rf"\g<1>{seed}", switched)
    if count != 1:
        raise SpiceError(f"{header_path} sets no seed option")
    return switched


#------------------------------------------------------------------------------
# Runs
#------------------------------------------------------------------------------

class Run:
    """One ngspice run in the background; finish() waits and reads it."""

    def __init__(self, deck, folder, name):
        self.folder = Path(folder)
        self.deck_path = self.folder / f"{name}.sp"
        self.log_path = self.folder / f"{name}.log"
        self.error_path = self.folder / f"{name}.err"
        self.deck_path.write_text(deck)
        # Messages go to their own file, since they can land inside a printed line
        try:
            self.process = subprocess.Popen(["ngspice", "-b", self.deck_path.name], cwd=self.folder,
                                            stdout=open(self.log_path, "w"), stderr=open(self.error_path, "w"))
        except FileNotFoundError:
            raise SpiceError("ngspice is not on PATH") from None

    def finish(self, timeout=1800):
        try:
            code = self.process.wait(timeout=timeout)
        except subprocess.TimeoutExpired:
            self.process.kill()
            raise SpiceError(f"{self.deck_path} ran past {timeout} s") from None
        log = self.log_path.read_text()
        if code != 0:
            raise SpiceError(f"ngspice failed on {self.deck_path} (exit {code}), see {self.error_path}")
        check_log(self.error_path.read_text(), self.deck_path, self.error_path)
        check_log(log, self.deck_path, self.log_path)
        return read_values(log, self.log_path)


def run_deck(deck, folder, name, timeout=1800):
    """Run one deck with ngspice in folder; the printed 'name = value' lines by name."""
    return Run(deck, folder, name).finish(timeout)


def check_log(log, deck_path, log_path):
    """ngspice -b exits 0 after many failures, so its log is searched for error
    lines as well, and a value that is not finite is refused."""
    bad = [line for line in log.splitlines()
           if re.search(r"(?i)\berror\b|no such vector|singular matrix|timestep too small"
                        r"|is not a valid|not found|doAnalyses", line)]
    if bad:
        raise SpiceError(f"ngspice reported '{bad[0].strip()}' on {deck_path}, see {log_path}")


def read_values(log, source="log"):
    values = {}
    for match in re.finditer(r"(?m)^\s*([a-z_][a-z0-9_]*)\s*=\s*(\S+)\s*$", log):
        name, text = match.group(1), match.group(2)
        try:
            value = float(text)
        except ValueError:
            raise SpiceError(f"{source}: {name} is '{text}', not a number") from None
        if not math.isfinite(value):
            raise SpiceError(f"{source}: {name} is not finite")
        values[name] = value
    return values


def need(values, names, source):
    missing = [name for name in names if name not in values]
    if missing:
        raise SpiceError(f"{source} printed no {', '.join(missing)}")
    return [values[name] for name in names]


def signoff_paths():
    try:
        return (Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]),
                Path(os.environ["SIGNOFF_DIR"]))
    except KeyError as missing:
        raise SpiceError(f"{missing.args[0]} is not set; the model runs under signoff") from None
