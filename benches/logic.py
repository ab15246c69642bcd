#!/usr/bin/env python3
#==============================================================================
# logic.py  Icarus register testbench and reset test figures
#==============================================================================

import argparse
import os
import re
import shutil
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

RTL          = "rtl/wl_code_reg.sv"
BENCH        = "benches/wl_code_reg_tb.sv"
RESET_BENCH  = "benches/wl_code_reg_reset_tb.sv"
NETLIST      = "build/wl_code_reg.v"
KIT_VERILOG  = ("primitives.v", "sky130_fd_sc_hd.v")
KIT_DEFINES  = ("-DFUNCTIONAL", "-DUNIT_DELAY=#1")
TIMEOUT_S    = 120

OUTPUT_BITS  = 9

BENCH_FIELDS = ("failures", "checks", "pd_edges", "ignored_loads")
RESET_FIELDS = ("unknown_outputs", "failures", "initial_unknowns", "checks")
SUMMARY      = re.compile(r"^SUMMARY\b.*$", re.MULTILINE)


class LogicError(Exception):
    pass


#------------------------------------------------------------------------------
# Summary lines
#------------------------------------------------------------------------------

def parse_summary(text, fields):
    """Counts from the one SUMMARY line, which must hold exactly fields, in order."""
    lines = SUMMARY.findall(text)
    if len(lines) != 1:
        raise LogicError(f"expected one summary line, found {len(lines)}")
    words = lines[0].split()[1:]
    names, values = words[0::2], words[1::2]
    if tuple(names) != fields or len(values) != len(fields):
        raise LogicError(f"summary line not understood: {lines[0]!r}")
    counts = {}
    for name, value in zip(names, values):
        if not value.isdigit():
            raise LogicError(f"summary count {name} is not a number: {value!r}")
        counts[name] = int(value)
    if counts["checks"] == 0:
        raise LogicError("the testbench made no checks")
    for name in ("pd_edges", "ignored_loads"):
        if name in counts and counts[name] == 0:
            raise LogicError(f"the testbench counted no {name.replace('_', ' ')}")
    return counts


def combine(bench, reset):
    """The two figures; an output known before reset could hide a missing reset."""
    if reset["initial_unknowns"] != OUTPUT_BITS:
        raise LogicError(f"{reset['initial_unknowns']} of {OUTPUT_BITS} outputs were unknown before reset, "
                         "so the reset test cannot prove every reset")
    return {"failures": bench["failures"] + reset["failures"],
            "unknown_outputs": reset["unknown_outputs"]}


#------------------------------------------------------------------------------
# Icarus runs
#------------------------------------------------------------------------------

def plain(text):
    """Log text with every equals sign removed, so it never reads as a figure."""
    return text.replace("=", ":")


def run(command, log, workdir):
    try:
        result = subprocess.run(command, cwd=workdir, capture_output=True, text=True, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise LogicError(f"{command[0]} timed out after {TIMEOUT_S} s, see {log}")
    except OSError as error:
        raise LogicError(f"{command[0]} could not start: {error}")
    with open(log, "w") as handle:
        handle.write(result.stdout)
        handle.write(result.stderr)
    if result.returncode != 0:
        tail = "\n".join((result.stdout + result.stderr).strip().splitlines()[-5:])
        raise LogicError(f"{command[0]} exited with code {result.returncode}, see {log}\n{plain(tail)}")
    return result.stdout


def simulate(name, sources, defines, workdir):
    image = os.path.join(workdir, f"{name}.vvp")
    run(["iverilog", "-g2012", *defines, "-o", image, *sources],
        os.path.join(workdir, f"{name}_compile.log"), workdir)
    return run(["vvp", "-n", image], os.path.join(workdir, f"{name}.log"), workdir)


def kit_files():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise LogicError("PDK_ROOT is not set")
    folder = os.path.join(root, "sky130A", "libs.ref", "sky130_fd_sc_hd", "verilog")
    return [os.path.join(folder, name) for name in KIT_VERILOG]


def require(paths):
    for path in paths:
        if not os.path.isfile(path):
            raise LogicError(f"missing file {path}")
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise LogicError(f"{tool} is not on the path")


def measure(netlist, workdir):
    # The RTL instantiates the kit's clock gate, so both runs read the kit's models
    kit = kit_files()
    rtl = kit + [os.path.join(ROOT, path) for path in (RTL, BENCH)]
    gates = kit + [netlist, os.path.join(ROOT, RESET_BENCH)]
    require(rtl + gates)
    bench = parse_summary(simulate("rtl_bench", rtl, KIT_DEFINES, workdir), BENCH_FIELDS)
    reset = parse_summary(simulate("reset_test", gates, KIT_DEFINES, workdir), RESET_FIELDS)
    return combine(bench, reset)


#------------------------------------------------------------------------------
# Main
#------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Register testbench and reset test in Icarus.")
    parser.add_argument("--netlist", default=NETLIST, help="synthesised netlist (Verilog)")
    args = parser.parse_args(argv)

    try:
        workdir = os.environ.get("SIGNOFF_DIR")
        if not workdir or not os.path.isdir(workdir):
            raise LogicError("SIGNOFF_DIR must name an existing folder")
        figures = measure(os.path.abspath(args.netlist), os.path.abspath(workdir))
    except LogicError as error:
        print(f"logic: {plain(str(error))}", file=sys.stderr)
        return 1

    print(f"failures = {figures['failures']}")
    print(f"unknown_outputs = {figures['unknown_outputs']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
