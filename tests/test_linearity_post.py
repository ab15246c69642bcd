#==============================================================================
# test_linearity_post.py  known answers of the linearity figures
#==============================================================================

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from model import linearity_post as lp

ROOT  = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"


def run(*args, env=None):
    return subprocess.run([sys.executable, "-m", "model.linearity_post", *args],
                          cwd=ROOT, capture_output=True, text=True, env=env)


def figures_of(name):
    result = run("--file", str(CASES / f"linearity_{name}.txt"))
    assert result.returncode == 0, result.stderr
    figures = {}
    for line in result.stdout.splitlines():
        key, value = line.split(" = ")
        figures[key] = float(value)
    return figures


#------------------------------------------------------------------------------
# Known answers
#------------------------------------------------------------------------------

def test_ideal_transfer():
    figures = figures_of("ideal")
    for name in ("offset_lsb", "gain_error_lsb", "dnl_max_lsb", "inl_max_lsb",
                 "dnl_127_128_lsb", "dnl_63_64_lsb"):
        assert figures[name] == pytest.approx(0, abs=1e-6), name
    assert figures["nonmonotonic_steps"] == 0
    assert figures["linear_ok"] == 1
    assert figures["level_low_v"] == pytest.approx(0.4)
    assert figures["level_high_v"] == pytest.approx(1.196875)


def test_planted_carry_steps():
    # +0.2 LSB from code 64 on and -0.4 LSB from code 128 on
    figures = figures_of("carries")
    scale = 255 / 254.8
    assert figures["gain_error_lsb"] == pytest.approx(-0.2, abs=1e-6)
    assert figures["dnl_63_64_lsb"] == pytest.approx(1.2 * scale - 1, abs=1e-5)
    assert figures["dnl_127_128_lsb"] == pytest.approx(0.6 * scale - 1, abs=1e-5)
    assert figures["dnl_max_lsb"] == pytest.approx(1 - 0.6 * scale, abs=1e-5)
    assert figures["inl_max_lsb"] == pytest.approx(127.2 * scale - 127, abs=1e-5)
    assert figures["linear_ok"] == 1


def test_double_slope_is_gain_error_not_dnl():
    figures = figures_of("double_gain")
    assert figures["gain_error_lsb"] == pytest.approx(255, abs=1e-6)
    assert figures["offset_lsb"] == pytest.approx(0, abs=1e-6)
    assert figures["dnl_max_lsb"] == pytest.approx(0, abs=1e-6)


def test_offset_keeps_its_sign():
    figures = figures_of("offset_negative")
    assert figures["offset_lsb"] == pytest.approx(-2, abs=1e-6)
    assert figures["gain_error_lsb"] == pytest.approx(0, abs=1e-6)


@pytest.mark.parametrize("name", ["worst_first", "worst_last"])
def test_worst_code_in_either_order(name):
    # -0.9 LSB at one code and +0.6 LSB at another, placed both ways round
    figures = figures_of(name)
    assert figures["dnl_max_lsb"] == pytest.approx(0.9, abs=1e-6)
    assert figures["inl_max_lsb"] == pytest.approx(0.9, abs=1e-6)
    assert figures["linear_ok"] == 0


def test_bow_inside_inl_limit():
    figures = figures_of("bow_inside")
    assert figures["inl_max_lsb"] == pytest.approx(0.9 * np.sin(np.pi * 127 / 255), abs=1e-5)
    assert figures["dnl_max_lsb"] < 0.02
    assert figures["linear_ok"] == 1


def test_bow_outside_inl_limit():
    figures = figures_of("bow_outside")
    assert figures["inl_max_lsb"] == pytest.approx(1.2 * np.sin(np.pi * 127 / 255), abs=1e-5)
    assert figures["linear_ok"] == 0


def test_drop_and_flat_step_count():
    # a 1.2 LSB fall at the major carry and a flat step at code 200
    figures = figures_of("drops")
    assert figures["nonmonotonic_steps"] == 2
    assert figures["dnl_127_128_lsb"] < -1


def test_reversed_transfer_is_not_linear():
    figures = figures_of("reversed")
    assert figures["nonmonotonic_steps"] == 255
    assert figures["offset_lsb"] == pytest.approx(256, abs=1e-6)
    assert figures["gain_error_lsb"] == pytest.approx(-510, abs=1e-6)
    assert figures["dnl_max_lsb"] == pytest.approx(2, abs=1e-6)
    assert figures["linear_ok"] == 0


def test_mode_shift_and_low_power_offset():
    # low-power levels 1.5 mV under the ideal fast sweep at codes 0 and 128, 1.0 mV at 255
    figures = figures_of("ideal")
    assert figures["offset_low_power_lsb"] == pytest.approx(-1.5 / 3.125, abs=1e-6)
    assert figures["gain_error_low_power_lsb"] == pytest.approx(0.5 / 3.125, abs=1e-6)
    assert figures["mode_shift_code_0_mv"] == pytest.approx(1.5, abs=1e-6)
    assert figures["mode_shift_code_128_mv"] == pytest.approx(1.5, abs=1e-6)
    assert figures["mode_shift_code_255_mv"] == pytest.approx(1.0, abs=1e-6)
    assert figures["mode_shift_mv"] == pytest.approx(1.5, abs=1e-6)
    assert figures["mode_shift_lsb"] == pytest.approx(0.48, abs=1e-6)


@pytest.mark.parametrize("shifts, worst", [((1.0, -2.0, 0.5), -2.0), ((-0.5, 0.25, 2.5), 2.5)])
def test_worst_mode_shift_keeps_its_sign(shifts, worst):
    fast = np.linspace(0.4, 1.196875, 256)
    low_power = fast[list(lp.HELD_CODES)] - np.array(shifts) * 1e-3
    assert lp.mode_figures(fast, low_power)["mode_shift_mv"] == pytest.approx(worst, abs=1e-9)


def test_analyse_rejects_wrong_length():
    with pytest.raises(lp.SweepError):
        lp.analyse(np.linspace(0.4, 1.2, 255))


#------------------------------------------------------------------------------
# Inputs that must fail
#------------------------------------------------------------------------------

@pytest.mark.parametrize("name", ["short", "garbled", "nan", "unsolved", "out_of_order", "empty"])
def test_bad_sweep_fails(name):
    result = run("--file", str(CASES / f"linearity_{name}.txt"))
    assert result.returncode != 0
    assert "linearity_post:" in result.stderr
    assert " = " not in result.stdout


@pytest.mark.parametrize("name", ["wrong_code", "unsolved", "short"])
def test_bad_low_power_levels_fail(name):
    result = run("--file", str(CASES / "linearity_ideal.txt"),
                 "--low-power", str(CASES / f"linearity_low_power_{name}.txt"))
    assert result.returncode != 0
    assert "linearity_post:" in result.stderr
    assert " = " not in result.stdout


def test_missing_low_power_file_fails(tmp_path):
    (tmp_path / "linearity_out.txt").write_text((CASES / "linearity_ideal.txt").read_text())
    result = run("--file", str(tmp_path / "linearity_out.txt"))
    assert result.returncode != 0
    assert result.stdout == ""


def test_missing_file_fails(tmp_path):
    result = run("--file", str(tmp_path / "linearity_out.txt"))
    assert result.returncode != 0
    assert result.stdout == ""


def test_run_folder_from_environment(tmp_path):
    (tmp_path / "linearity_out.txt").write_text((CASES / "linearity_ideal.txt").read_text())
    (tmp_path / "linearity_low_power.txt").write_text((CASES / "linearity_low_power.txt").read_text())
    result = run(env={"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"})
    assert result.returncode == 0, result.stderr
    assert "linear_ok = 1" in result.stdout


def test_no_run_folder_fails():
    result = run(env={"PATH": "/usr/bin:/bin"})
    assert result.returncode != 0
    assert result.stdout == ""
