#==============================================================================
# bench_control.py  a bench's control section on a known circuit
#==============================================================================

import os
import re
import subprocess

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
FIGURE = re.compile(r"^(\w+) += +(\S+)$", re.MULTILINE)


def control_section(bench):
    with open(os.path.join(ROOT, "benches", bench)) as handle:
        text = handle.read()
    return text[text.index(".csparam"):text.index(".endc") + len(".endc")]


def run_control(tmp_path, bench, circuit, title, params):
    """Run the bench's control section on circuit; return ngspice's code and figures."""
    line = " ".join(f"{name}={value}" for name, value in params.items())
    deck = tmp_path / "control.spice"
    deck.write_text(f"{title}\n.param {line}\n.include {circuit}\n"
                    f"{control_section(bench)}\n.end\n")
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True)
    figures = {}
    for name, value in FIGURE.findall(result.stdout):
        figures.setdefault(name, []).append(float(value))
    return result.returncode, figures
