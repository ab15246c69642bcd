#==============================================================================
# test_logic.py  logic bench summaries and reset test on known netlists
#==============================================================================

import importlib.util
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT  = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"

spec = importlib.util.spec_from_file_location("logic", ROOT / "benches" / "logic.py")
logic = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic)


def summary(name, fields):
    return logic.parse_summary((CASES / f"logic_{name}.log").read_text(), fields)


def run(tmp_path, *args, env_dir=True):
    env = dict(os.environ)
    env.pop("SIGNOFF_DIR", None)
    if env_dir:
        env["SIGNOFF_DIR"] = str(tmp_path)
    return subprocess.run([sys.executable, str(ROOT / "benches" / "logic.py"), *args],
                          cwd=ROOT, capture_output=True, text=True, env=env)


def figures_of(result):
    figures = {}
    for line in (result.stdout + result.stderr).splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            figures[name] = int(value)
    return figures


#------------------------------------------------------------------------------
# Summary lines
#------------------------------------------------------------------------------

def test_bench_pass():
    assert summary("bench_pass", logic.BENCH_FIELDS) == {"failures": 0, "checks": 8270,
                                                         "pd_edges": 495, "ignored_loads": 918}


def test_bench_failures_counted():
    assert summary("bench_fail", logic.BENCH_FIELDS)["failures"] == 3


def test_reset_unknowns_and_failures_add_up():
    bench = summary("bench_fail", logic.BENCH_FIELDS)
    reset = summary("reset_unknown", logic.RESET_FIELDS)
    assert logic.combine(bench, reset) == {"failures": 5, "unknown_outputs": 1}


def test_reset_pass():
    bench = summary("bench_pass", logic.BENCH_FIELDS)
    reset = summary("reset_pass", logic.RESET_FIELDS)
    assert logic.combine(bench, reset) == {"failures": 0, "unknown_outputs": 0}


@pytest.mark.parametrize("name", ["bench_no_summary", "bench_garbled", "bench_two_summaries",
                                  "bench_no_checks", "bench_without_pd_counts", "bench_no_pd_edges",
                                  "bench_no_ignored_loads"])
def test_bad_bench_summary_fails(name):
    with pytest.raises(logic.LogicError):
        summary(name, logic.BENCH_FIELDS)


def test_reordered_reset_summary_fails():
    with pytest.raises(logic.LogicError):
        summary("reset_reordered", logic.RESET_FIELDS)


# A first sample taken with PD high reads D as a known 0, leaving FASTQ alone unknown
@pytest.mark.parametrize("name", ["reset_known_start", "reset_gated_start"])
def test_reset_that_starts_known_fails(name):
    bench = summary("bench_pass", logic.BENCH_FIELDS)
    reset = summary(name, logic.RESET_FIELDS)
    with pytest.raises(logic.LogicError):
        logic.combine(bench, reset)


#------------------------------------------------------------------------------
# Whole command
#------------------------------------------------------------------------------

def test_clean_netlist(tmp_path):
    result = run(tmp_path, "--netlist", str(CASES / "logic_netlist.v"))
    assert result.returncode == 0, result.stderr
    assert figures_of(result) == {"failures": 0, "unknown_outputs": 0}
    assert result.stdout.splitlines() == ["failures = 0", "unknown_outputs = 0"]


def netlist_variant(tmp_path, name, change):
    """The clean netlist with one change, written beside the run."""
    text = (CASES / "logic_netlist.v").read_text()
    path = tmp_path / name
    path.write_text(change(text))
    return path


def without_reset(text, q):
    """The flop whose Q is q with its reset pin tied high."""
    head, flop = text.split(f".Q({q}),", 1)
    changed = flop.replace(".RESET_B(RST_N)", ".RESET_B(1'b1)", 1)
    if changed == flop:
        raise AssertionError(f"the clean netlist has no reset on the flop of {q}")
    return head + f".Q({q})," + changed


def ungated_outputs(text):
    """Every D gate with its PD input tied low, so the flops show through."""
    changed, count = re.subn(r"(sky130_fd_sc_hd__nor2b_1 \w+ \(\s*)\.A\(PD\)", r"\1.A(1'b0)", text)
    if count != 8:
        raise AssertionError(f"the clean netlist has {count} PD-gated outputs, expected 8")
    return changed


def clock_gate_open(text):
    """The clock gate's enable tied high, so loads in power-down are taken."""
    changed = text.replace(".GATE(clock_enable),", ".GATE(1'b1),")
    if changed == text:
        raise AssertionError("the clean netlist has no clock gate enable")
    return changed


# Each broken netlist with its exact figures: the mode flop without reset
# loads FAST while reset is held, a code flop likewise, and the two PD
# faults each miss a sample taken in or just after power-down
@pytest.mark.parametrize("name, change, figures", [
    ("no_mode_reset.v", lambda text: without_reset(text, "FASTQ"), {"failures": 2, "unknown_outputs": 1}),
    ("no_code_reset.v", lambda text: without_reset(text, "code_q[3]"), {"failures": 2, "unknown_outputs": 1}),
    ("ungated.v", ungated_outputs, {"failures": 1, "unknown_outputs": 0}),
    ("gate_open.v", clock_gate_open, {"failures": 2, "unknown_outputs": 0}),
])
def test_broken_netlist(tmp_path, name, change, figures):
    netlist = netlist_variant(tmp_path, name, change)
    result = run(tmp_path, "--netlist", str(netlist))
    assert result.returncode == 0, result.stderr
    assert figures_of(result) == figures


def test_cut_short_netlist_fails(tmp_path):
    netlist = netlist_variant(tmp_path, "garbled.v", lambda text: text[:text.index("_16_") + 4])
    result = run(tmp_path, "--netlist", str(netlist))
    assert result.returncode != 0
    assert figures_of(result) == {}
    assert "=" not in result.stdout + result.stderr


def test_missing_netlist_fails(tmp_path):
    result = run(tmp_path, "--netlist", str(CASES / "logic_netlist_missing.v"))
    assert result.returncode != 0
    assert figures_of(result) == {}
    assert "=" not in result.stdout + result.stderr


def test_no_signoff_dir_fails(tmp_path):
    result = run(tmp_path, "--netlist", str(CASES / "logic_netlist.v"), env_dir=False)
    assert result.returncode != 0
    assert figures_of(result) == {}
