#==============================================================================
# mode_ratio.py  fast to low-power ratio of the buffer's branch currents
#==============================================================================

import os
import sys

from model import blocks
from model.spice import SpiceError, need, read_subcircuits, run_deck, signoff_paths, subcircuit

CODE = 128
LOOP_TOLERANCE = 0.02            # V at OUT, against twice LADDER
LEAST_CURRENT = 0.1e-6           # A in every branch, either mode

# wl_ota roles summed into each branch
BRANCHES = {
    "tail":   ("tail",),
    "sink":   ("sink_a", "sink_b"),
    "fold":   ("ncasc_a", "ncasc_b"),
    "output": ("source",),
}
MODES = {1: "fast", 0: "low_power"}


#------------------------------------------------------------------------------
# Deck
#------------------------------------------------------------------------------

def ratio_deck(corner, header, netlist, found, fast):
    """Ladder at the code, buffer as wl_dac has it, one operating point."""
    body = [f"Vvdd VDD 0 {corner.vdd}",
            f"Vrh rh 0 {corner.vrefh}", f"Rrh rh VREFH {blocks.REFERENCE_OHMS}",
            f"Vrl rl 0 {corner.vrefl}", f"Rrl rl VREFL {blocks.REFERENCE_OHMS}",
            f"Iib 0 IBIAS {corner.ibias}",
            f"Vfq fq_src 0 {fast * corner.vdd:g}", "Rfq fq_src FASTQ 100",
            "Vpd pd_src 0 0", "Rpd pd_src PD 100"]
    for bit in range(8):
        level = corner.vdd * ((CODE >> bit) & 1)
        body += [f"Vd{bit} d{bit}_src 0 {level:g}", f"Rd{bit} d{bit}_src D{bit} 100"]
    body += ["Xl D7 D6 D5 D4 D3 D2 D1 D0 VREFH VREFL LADDER VDD 0 wl_ladder",
             "Xbuf LADDER OUT IBIAS FASTQ PD VDD 0 wl_buffer",
             f"Cl OUT 0 {blocks.LOAD_F}",
             ".control", "set num_threads=1", "op",
             blocks.echo("ladder_v", "v(ladder)"), blocks.echo("out_v", "v(out)")]
    for roles in BRANCHES.values():
        for role in roles:
            for device in found[role]:
                body.append(blocks.echo(f"id_{device.name.lower()}",
                                        blocks.device_value("xbuf.xota", device, "id")))
    body.append(".endc")
    return blocks.deck(f"mode ratio: ladder at code {CODE} and buffer, {MODES[fast]} mode",
                       header, netlist, "\n".join(body), parents=True)


#------------------------------------------------------------------------------
# Currents and ratios
#------------------------------------------------------------------------------

def branch_currents(values, found, source):
    """Current of each branch in A, the magnitudes of its devices' drain currents summed."""
    currents = {}
    for branch, roles in BRANCHES.items():
        names = [f"id_{device.name.lower()}" for role in roles for device in found[role]]
        if not names:
            raise SpiceError(f"{source}: wl_ota has no device for the {branch} branch")
        currents[branch] = sum(abs(value) for value in need(values, names, source))
        if currents[branch] < LEAST_CURRENT:
            raise SpiceError(f"{source}: the {branch} branch carries {currents[branch]:.3g} A")
    return currents


def check_loop(values, source):
    """The loop must hold OUT at twice LADDER, or the point is not the buffer's."""
    ladder, out = need(values, ["ladder_v", "out_v"], source)
    if abs(out - 2 * ladder) > LOOP_TOLERANCE:
        raise SpiceError(f"{source}: OUT is {out:.4f} V with LADDER at {ladder:.4f} V")


def ratios(fast, low_power):
    """Fast over low-power current of each branch."""
    if set(fast) != set(low_power):
        raise SpiceError(f"the modes have different branches: {sorted(fast)} and {sorted(low_power)}")
    for branch in fast:
        if fast[branch] <= 0 or low_power[branch] <= 0:
            raise SpiceError(f"the {branch} branch has no current in one mode")
    return {branch: fast[branch] / low_power[branch] for branch in fast}


def spread(found):
    """Largest ratio over the smallest, with the two branches."""
    if not found:
        raise SpiceError("no branch ratio to compare")
    high = max(found, key=found.get)
    low = min(found, key=found.get)
    return found[high] / found[low], high, low


#------------------------------------------------------------------------------
# Run
#------------------------------------------------------------------------------

def run(environ):
    corner = blocks.Corner(environ)
    header, netlist, folder = signoff_paths()
    found = blocks.roles(subcircuit(read_subcircuits(netlist), "wl_ota"))
    currents = {}
    for fast, mode in MODES.items():
        name = f"mode_ratio_{mode}"
        values = run_deck(ratio_deck(corner, header, netlist, found, fast), folder, name)
        check_loop(values, name)
        currents[mode] = branch_currents(values, found, name)

    found_ratios = ratios(currents["fast"], currents["low_power"])
    figures = {}
    for branch, ratio in found_ratios.items():
        figures[f"{branch}_fast_ua"] = currents["fast"][branch] * 1e6
        figures[f"{branch}_low_power_ua"] = currents["low_power"][branch] * 1e6
        figures[f"{branch}_ratio"] = ratio
    figures["ratio_spread"], high, low = spread(found_ratios)
    return figures, high, low


def main():
    try:
        figures, high, low = run(os.environ)
    except (SpiceError, ValueError) as error:
        print(f"mode_ratio: {error}", file=sys.stderr)
        return 1
    print(f"largest ratio: {high}, smallest: {low}", file=sys.stderr)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
