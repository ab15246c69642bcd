#==============================================================================
# crossings_table.py  datasheet of the corner-crossing runs
#==============================================================================

import argparse
import csv
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "review/crossings.toml"
TOP = "top"

# Each bench must print these at every corner, or the page is not written.
EXPECTED = {
    "ladder_step": ["ladder_settle_ns", "ladder_tau_ns"],
    "linearity": ["nonmonotonic_steps", "offset_lsb", "gain_error_lsb", "dnl_127_128_lsb", "dnl_63_64_lsb"],
    "headroom_op": ["headroom_min_mv", "output_headroom_min_mv"],
    "open_loop": ["gain_fast_db", "gain_low_power_db", "dc_gain_db"],
    "feedback_ac": ["fb_gain_error_worst_pct", "fb_phase_worst_deg"],
    "loop_gain": ["pm_fast_deg", "pm_low_power_deg"],
    "settle_fast": ["settle_ns"],
    "settle_low_power": ["settle_ns"],
    "register_step": ["register_wrong"],
    "mode_step": ["settle_ns", "fall_settle_ns", "fast_on_peak_mv"],
    "top": ["codes_wrong"],
}

BLOCKS = {
    "ladder_step": "ladder",
    "linearity": "ladder",
    "headroom_op": "bias and OTA",
    "open_loop": "bias and OTA",
    "feedback_ac": "divider",
    "loop_gain": "buffer",
    "settle_fast": "buffer",
    "settle_low_power": "buffer",
    "register_step": "register",
    "mode_step": "whole DAC",
    "top": "whole DAC",
}

PASSIVES = {None: "typical", "high": "high", "low": "low"}

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)")
CHUNK = 7


class RunError(Exception):
    pass


#------------------------------------------------------------------------------
# Configuration
#------------------------------------------------------------------------------

def load_config(path):
    """Corners and rows of a configuration and its includes; a corner of the
    named file itself is a crossing, an included one is locked."""
    corners, rows = [], []
    with open(ROOT / path, "rb") as handle:
        data = tomllib.load(handle)
    if "include" in data:
        corners, rows = load_config(data["include"])
        for corner in corners:
            corner["kind"] = "locked"
    corners += [dict(corner, kind="crossing") for corner in data.get("corner", [])]
    rows += data.get("spec", [])
    return corners, rows


#------------------------------------------------------------------------------
# Runs
#------------------------------------------------------------------------------

def bench_output(folder):
    """Lines 'name = number' that a bench's deck and post script printed."""
    values = {}
    for name in ("run.log", "post.log"):
        path = folder / name
        if not path.is_file():
            continue
        for line in path.read_text(errors="replace").splitlines():
            match = FIGURE.match(line)
            if match:
                try:
                    number = float(match.group(2))
                except ValueError:
                    continue
                values.setdefault(match.group(1).lower(), []).append(number)
    return values


def shown(numbers):
    low, high = min(numbers), max(numbers)
    return f"{low:.5g}" if low == high else f"{low:.5g} to {high:.5g}"


def read_figures(log, folder, bench, corner):
    """The figures of one bench at one corner. signoff's summary line names at
    most about thirty, so the rest are taken from the bench's own output, and
    both must agree in names and count."""
    pattern = re.compile(r"^%s %s: (.*)$" % (re.escape(bench), re.escape(corner)), re.M)
    found = pattern.findall(log)
    if len(found) != 1:
        raise RunError(f"{bench} printed no figures at {corner}")
    summary, more = found[0], 0
    tail = re.search(r" and (\d+) more$", summary)
    if tail:
        summary, more = summary[:tail.start()], int(tail.group(1))

    printed = {}
    for item in summary.split(", "):
        name, separator, value = item.partition("=")
        if not separator:
            raise RunError(f"{bench} at {corner}: cannot read '{item}'")
        printed[name] = value.replace("..", " to ")

    # values.csv says schematic even for an extracted block, so the cells
    # that signoff handed to the bench are read as well
    run = folder / "spec" / bench / corner
    cells = run / "cells.spice"
    if not cells.is_file():
        raise RunError(f"{cells} is missing")
    if re.search(r"(?m)^\*.*\bextracted\b", cells.read_text(errors="replace")):
        raise RunError(f"{bench} at {corner} ran an extracted block")

    output = bench_output(run)
    absent = [name for name in printed if name not in output]
    if absent or len(output) != len(printed) + more:
        raise RunError(f"{bench} at {corner}: the run's output and signoff's summary differ")
    figures = {name: printed.get(name, shown(numbers)) for name, numbers in output.items()}

    missing = [name for name in EXPECTED[bench] if name not in figures]
    if missing:
        raise RunError(f"{bench} at {corner} lacks {', '.join(missing)}")
    return figures


def read_rows(folder, abouts):
    """Rows that signoff judged in one run folder: name, value, unit, limit and status."""
    table_path, values_path = folder / "spec" / "table.md", folder / "spec" / "values.csv"
    for path in (table_path, values_path):
        if not path.is_file():
            raise RunError(f"{path} is missing")
    lines = [line for line in table_path.read_text().splitlines() if line.startswith("|")][2:]
    table = [[cell.strip() for cell in line.strip("|").split("|")] for line in lines]
    with open(values_path, newline="") as handle:
        values = list(csv.DictReader(handle))
    names = list(dict.fromkeys(value["row"] for value in values))
    if len(table) != len(names):
        raise RunError(f"{folder}: table.md and values.csv hold different rows")
    judged_on = {value["netlist"] for value in values}
    if judged_on != {"schematic"}:
        raise RunError(f"{folder}: rows were judged on the {', '.join(sorted(judged_on))}")

    rows = []
    for cells, name in zip(table, names):
        about, limit, worst, unit, where, _, _, status = cells
        if abouts.get(name) != about:
            raise RunError(f"{folder}: row {name} does not match '{about}'")
        rows.append({"name": name, "where": where, "value": worst, "unit": unit, "limit": limit,
                     "status": status})
    return rows


def collect(runs, corners, benches, abouts):
    figures, rows = {}, {}
    for corner in corners:
        groups = [("blocks", [bench for bench in benches if bench != TOP])]
        if TOP in benches:
            groups.append(("top", [TOP]))
        for group, members in groups:
            folder = runs / f"{group}-{corner}"
            log_path = runs / f"{group}-{corner}.log"
            if not log_path.is_file():
                raise RunError(f"{log_path} is missing")
            log = log_path.read_text()
            for bench in members:
                figures[bench, corner] = read_figures(log, folder, bench, corner)
            for row in read_rows(folder, abouts):
                if row["where"] != corner:
                    raise RunError(f"{folder}: row {row['name']} was judged at {row['where']}")
                rows[row["name"], corner] = row
    return figures, rows


#------------------------------------------------------------------------------
# Page
#------------------------------------------------------------------------------

def list_table(header, body, widths=None):
    lines = [".. list-table::", "   :header-rows: 1"]
    if widths:
        lines.append("   :widths: " + " ".join(str(width) for width in widths))
    lines.append("")
    for row in [header] + body:
        for index, cell in enumerate(row):
            lines.append(("   * - " if index == 0 else "     - ") + (str(cell) if str(cell) else " "))
    return lines + [""]


def heading(text, rule):
    return [text, rule * len(text), ""]


def corner_table(corners, names):
    body = []
    for corner in corners:
        entry = names[corner]
        passives = PASSIVES[entry.get("res")]
        body.append([corner, entry["kind"], entry["process"], f"{entry['vdd']:.2f} V", f"{entry['temp']} C",
                     passives])
    return list_table(["Corner", "Kind", "Process", "VDD", "Temperature", "Resistors and capacitors"], body)


def row_summary(corners, rows, order, abouts):
    body = []
    for name in order:
        judged = [rows[name, corner] for corner in corners if (name, corner) in rows]
        if not judged:
            continue
        missed = [row["where"] for row in judged if row["status"].startswith("missed")]
        statuses = {row["status"].split(" on ")[0] for row in judged}
        verdict = "missed at " + ", ".join(missed) if missed else " and ".join(sorted(statuses))
        body.append([f"``{name}``", abouts[name], judged[0]["limit"], judged[0]["unit"], f"{len(judged)}",
                     verdict])
    return list_table(["Row", "Description", "Limit", "Unit", "Corners", "Result"], body,
                      [16, 34, 10, 6, 7, 27])


def misses(corners, rows, order, abouts):
    body = []
    for corner in corners:
        for name in order:
            row = rows.get((name, corner))
            if row and row["status"].startswith("missed"):
                body.append([corner, f"``{name}``", f"{row['value']} {row['unit']}", row["limit"]])
    return body


def bench_tables(bench, corners, figures):
    """A figure a line, seven corners a table."""
    names = []
    for corner in corners:
        names += [name for name in figures[bench, corner] if name not in names]
    lines = []
    for first in range(0, len(corners), CHUNK):
        group = corners[first:first + CHUNK]
        body = [[name] + [figures[bench, corner].get(name, "") for corner in group] for name in names]
        lines += list_table(["Figure"] + group, body)
    return lines


def page(corners, names, benches, figures, rows, order, abouts):
    locked = sum(names[corner]["kind"] == "locked" for corner in corners)
    params = names[corners[0]].get("params", {})
    crossings = len(corners) - locked
    whole = ", and the whole DAC," if TOP in benches else ""
    lines = [
        ".. Generated by review/crossings_table.py from the runs of make crossings; do not edit.",
        ".. " + "=" * 76,
        ".. crossings.rst  block benches at the corner crossings",
        ".. " + "=" * 76,
        "",
        "================",
        "Corner crossings",
        "================",
        "",
        f"Each block's shortest benches{whole} were run once on the schematic",
        f"netlists at {locked} locked corners and at {crossings} crossings of process, supply,",
        "temperature and passives inside the specification's ranges. VREFH is",
        f"{params['vrefh']:g} V, VREFL {params['vrefl']:g} V and IBIAS {params['ibias'] * 1e6:g} uA at every corner. Each",
        "row below was judged by ``signoff sim`` at each corner on its own, from",
        f"``{CONFIG}``, which holds the locked rows and rows of its own.",
        "",
    ]

    lines += heading("1 Corners", "=")
    lines += ["The corners that were run are listed below.", ""]
    lines += corner_table(corners, names)

    lines += heading("2 Rows", "=")
    lines += ["The table below gives each judged row with the corners at which it was missed.", ""]
    lines += row_summary(corners, rows, order, abouts)

    lines += heading("3 Misses", "=")
    missed = misses(corners, rows, order, abouts)
    if missed:
        lines += ["Each row missed at a corner is listed below with its figure.", ""]
        lines += list_table(["Corner", "Row", "Figure", "Limit"], missed, [25, 25, 25, 25])
    else:
        lines += ["No row was missed at any corner.", ""]

    lines += heading("4 Figures", "=")
    lines += ["Every figure that each bench printed is given below, at every corner. A",
              "figure printed more than once in a run (one for each mode, code or output",
              "level) is given as its range. The mode and level of each figure are in the",
              "run logs.", ""]
    for index, bench in enumerate(benches, start=1):
        lines += heading(f"4.{index} {bench}", "-")
        lines += [f"The figures of ``{bench}`` ({BLOCKS[bench]}) are listed below.", ""]
        lines += bench_tables(bench, corners, figures)
    return "\n".join(lines).rstrip() + "\n"


#------------------------------------------------------------------------------
# Entry point
#------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the crossings page from the runs of make crossings.")
    parser.add_argument("runs", type=Path, help="folder holding the blocks-CORNER and top-CORNER runs")
    parser.add_argument("--corners", required=True, help="corners, separated by spaces")
    parser.add_argument("--benches", required=True, help="benches, separated by spaces")
    parser.add_argument("-o", "--output", type=Path, required=True)
    args = parser.parse_args(argv)

    corners, benches = args.corners.split(), args.benches.split()
    unknown = [bench for bench in benches if bench not in EXPECTED]
    if unknown:
        print(f"crossings_table: no expected figures for {', '.join(unknown)}", file=sys.stderr)
        return 1

    defined, specs = load_config(CONFIG)
    names = {entry["name"]: entry for entry in defined}
    absent = [corner for corner in corners if corner not in names]
    if absent:
        print(f"crossings_table: {CONFIG} defines no corner {', '.join(absent)}", file=sys.stderr)
        return 1
    sets = {tuple(sorted(names[corner].get("params", {}).items())) for corner in corners}
    if len(sets) != 1 or not {"vrefh", "vrefl", "ibias"} <= dict(next(iter(sets))).keys():
        print("crossings_table: the corners differ in VREFH, VREFL or IBIAS", file=sys.stderr)
        return 1
    abouts = {spec["name"]: spec.get("about", spec["name"]) for spec in specs}
    order = [spec["name"] for spec in specs]

    try:
        figures, rows = collect(args.runs, corners, benches, abouts)
    except RunError as error:
        print(f"crossings_table: {error}", file=sys.stderr)
        return 1

    args.output.write_text(page(corners, names, benches, figures, rows, order, abouts))
    return 0


if __name__ == "__main__":
    sys.exit(main())
