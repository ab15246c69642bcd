#==============================================================================
# test_datasheet_results.py  datasheet tables from a made-up run
#==============================================================================

import importlib.util
import json
import os

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SPEC = importlib.util.spec_from_file_location("datasheet_results",
                                              os.path.join(ROOT, "doc", "datasheet_results.py"))
results = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(results)

CORNERS = results.CORNERS


def write_run(folder, rows=None, logs=None):
    """A run folder with every row and printed figure the page needs, each at
    a value that names its row and corner, so a value in the wrong cell shows."""
    spec = folder / "spec"
    spec.mkdir(parents=True)
    (folder / "report.json").write_text(json.dumps({"verdict": "PASS"}))
    lines = ["row,where,value,unit,netlist"]
    for number, (key, *_) in enumerate(results.ROWS):
        for index, corner in enumerate(CORNERS):
            value = (rows or {}).get((key, corner), 100 * number + index + 0.5)
            if value is not None:
                lines.append(f"{key},{corner},{value},,schematic")
    (spec / "values.csv").write_text("\n".join(lines) + "\n")

    printed = {}
    for bench, key, *_ in results.EXTRA + results.STANDBY:
        printed.setdefault(bench, []).append(key)
    printed["model"] = [key for key, *_ in results.MODEL]
    for bench, key, *_ in results.LOGIC:
        printed.setdefault(bench, []).append(key)
    for bench, keys in printed.items():
        for index, corner in enumerate(CORNERS):
            folder_of = spec / bench / corner
            folder_of.mkdir(parents=True)
            text = "".join(f"{key} = {index + 1}.5\n" for key in keys)
            text += (logs or {}).get((bench, corner), "")
            name = "command.log" if bench in ("model", "logic", "flow") else "run.log"
            (folder_of / name).write_text(text)
    return folder


#------------------------------------------------------------------------------
# Known answers
#------------------------------------------------------------------------------

def test_rows_land_in_their_corner_columns(tmp_path):
    text = results.page(write_run(tmp_path), "run X")
    fast_settling = text.split("Settling to 1.6 mV, fast mode")[1].split("* -")[0]
    cells = [line.strip()[2:] for line in fast_settling.splitlines() if line.strip().startswith("- ")]
    assert cells[:5] == ["<= 100", "0.5", "1.5", "2.5", "3.5"]
    assert "run X" in text and "PASS" in text


def test_printed_figures_land_in_their_corner_columns(tmp_path):
    text = results.page(write_run(tmp_path), "run X")
    powerup = text.split("Power-up, VDD at 90%")[1].split("* -")[0]
    cells = [line.strip()[2:] for line in powerup.splitlines() if line.strip().startswith("- ")]
    assert cells[:4] == ["1.5", "2.5", "3.5", "4.5"]


def test_a_row_run_at_one_corner_leaves_the_others_empty(tmp_path):
    rows = {("dc_gain", corner): None for corner in ("tt", "fast")}
    text = results.page(write_run(tmp_path, rows=rows), "run X")
    dc_gain = text.split("Open-loop DC gain")[1].split("* -")[0]
    cells = [line.strip()[1:].strip() for line in dc_gain.splitlines() if line.strip().startswith("-")]
    assert cells[1] == "" and cells[4] == ""
    assert cells[2] == "401.5" and cells[3] == "402.5"


#------------------------------------------------------------------------------
# Missing and garbled input
#------------------------------------------------------------------------------

def test_a_row_with_no_value_fails(tmp_path):
    rows = {("power_fast", corner): None for corner in CORNERS}
    with pytest.raises(results.ResultsError, match="power_fast"):
        results.page(write_run(tmp_path, rows=rows), "run X")


def test_a_figure_printed_twice_with_two_values_fails(tmp_path):
    logs = {("top", "slow"): "powerup_ns = 9\n"}
    with pytest.raises(results.ResultsError, match="powerup_ns"):
        results.page(write_run(tmp_path, logs=logs), "run X")


def test_a_missing_bench_folder_fails(tmp_path):
    run = write_run(tmp_path)
    for path in (run / "spec" / "model" / "fast").iterdir():
        path.unlink()
    with pytest.raises(results.ResultsError, match="no log"):
        results.page(run, "run X")


def test_a_garbled_values_file_fails(tmp_path):
    run = write_run(tmp_path)
    (run / "spec" / "values.csv").write_text("row,where,value\nfast_settling,tt,abc\n")
    with pytest.raises(results.ResultsError, match="not understood"):
        results.page(run, "run X")


def test_a_run_without_a_verdict_fails(tmp_path):
    run = write_run(tmp_path)
    (run / "report.json").write_text("{}")
    with pytest.raises(results.ResultsError, match="verdict"):
        results.page(run, "run X")


def test_a_row_shows_its_worst_value_in_both_orders(tmp_path):
    run = write_run(tmp_path)
    path = run / "spec" / "values.csv"
    text = path.read_text()
    text += "phase_margin_fast,tt,61.5,deg,schematic\nphase_margin_fast,tt,90.5,deg,schematic\n"
    text += "output_noise,slow,5000.5,uV,schematic\noutput_noise,slow,10.5,uV,schematic\n"
    path.write_text(text)
    page = results.page(run, "run X")
    margin = page.split("Phase margin, fast mode")[1].split("* -")[0]
    noise = page.split("Output noise 1 Hz")[1].split("* -")[0]
    assert "- 61.5" in margin and "- 90.5" not in margin
    assert "- 5000.5" in noise and "- 10.5" not in noise


def test_a_reported_row_with_two_values_fails(tmp_path):
    run = write_run(tmp_path)
    path = run / "spec" / "values.csv"
    path.write_text(path.read_text() + "offset,tt,9.5,LSB,schematic\n")
    with pytest.raises(results.ResultsError, match="offset"):
        results.page(run, "run X")
