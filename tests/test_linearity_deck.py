#==============================================================================
# test_linearity_deck.py  code inputs of the linearity sweep
#==============================================================================

import subprocess
from pathlib import Path

import numpy as np

ROOT  = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "linearity.spice"
BITS  = 8


def code_inputs():
    lines = [line for line in BENCH.read_text().splitlines()
             if line.split()[:1] and (line.startswith("VCODE") or line.startswith("BD"))]
    assert len(lines) == BITS + 1
    return lines


def sweep_bits(tmp_path, stop, step, start=0):
    """Sweep the bench's own code sources with VDD at 1 V and return the
    swept levels and the eight bit levels."""
    loads = [f"RL{bit} S{bit} 0 1k" for bit in range(BITS)]
    names = " ".join(f"v(s{bit})" for bit in range(BITS))
    deck = tmp_path / "code_inputs.spice"
    deck.write_text("\n".join([
        "* linearity code inputs",
        ".param vdd=1",
        *code_inputs(),
        *loads,
        ".control",
        "set wr_singlescale",
        f"dc vcode {start} {stop} {step}",
        f"wrdata bits.txt {names}",
        ".endc",
        ".end",
        "",
    ]))
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    table = np.loadtxt(tmp_path / "bits.txt", ndmin=2)
    return table[:, 0], table[:, 1:]


def expected_bits(codes):
    return np.array([[(code >> bit) & 1 for bit in range(BITS)] for code in codes], dtype=float)


#------------------------------------------------------------------------------
# Fast-mode sweep
#------------------------------------------------------------------------------

def test_every_code_drives_its_own_bits(tmp_path):
    levels, bits = sweep_bits(tmp_path, 255, 1)
    assert levels.tolist() == list(range(256))
    np.testing.assert_array_equal(bits, expected_bits(range(256)))


#------------------------------------------------------------------------------
# Rounding
#------------------------------------------------------------------------------

def test_levels_near_a_code_drive_that_code(tmp_path):
    levels, bits = sweep_bits(tmp_path, 255.4, 0.2, start=-0.4)
    codes = np.clip(np.rint(levels), 0, 255).astype(int)
    np.testing.assert_array_equal(bits, expected_bits(codes))
