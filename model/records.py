#==============================================================================
# records.py  long linearity and noise records of the model
#==============================================================================

import argparse
import json
import math
import os
import sys
import textwrap
import tomllib
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.stats import beta

from model import buffer, dac_model, ladder

BENCH        = "model"
RECORD_FILE  = "model_record.json"
LIMITS_FILE  = "signoff/wicker_ladder.limits.toml"
YIELD_ROW    = "mismatch_yield"
NOISE_ROW    = "output_noise"
SAMPLES      = 100000
SEED         = dac_model.SEED
CONFIDENCE   = 0.95
PERCENTILES  = (50, 99, 99.9)
AGREEMENT    = 1e-9         # relative, parameters against the run's own figures
MODES        = ("fast", "low_power")
MODE_NAMES   = {"fast": "fast", "low_power": "low-power"}
WIDTH_IN     = 6.4
HEIGHT_IN    = 4.0
DPI          = 100
BINS         = 60
COLOURS      = {"tt": "tab:blue", "slow": "tab:red", "slow_cold": "tab:purple", "fast": "tab:green"}
STYLES       = {"fast": "-", "low_power": "--"}

RUN_FIGURES = ("model_samples", "model_yield", "model_dnl_lsb", "model_inl_lsb",
               "model_dnl_p50_lsb", "model_dnl_p99_lsb", "model_inl_p50_lsb", "model_inl_p99_lsb",
               "model_noise_fast_uv", "model_noise_low_power_uv")
NUMBERS = ("buffer_gain", "buffer_offset_v", "buffer_gain_sigma", "buffer_offset_sigma_v",
           "ladder_ohms", "temperature_c")


class RecordError(Exception):
    pass


@dataclass
class Record:
    corner: str
    path: Path
    ladder: ladder.Ladder
    gain: float
    offset: float
    gain_sigma: float
    offset_sigma: float
    buffers: dict               # mode: BufferParameters at the noise level
    fits: dict                  # mode: (white V^2/Hz, flicker, flicker exponent)
    ladder_ohms: float
    temperature_c: float
    figures: dict


@dataclass
class Linearity:
    samples: int
    batch: int
    seeds: range
    passed: int
    dnl: np.ndarray             # worst |DNL| of each sample, LSB
    inl: np.ndarray             # worst |INL| of each sample, LSB
    nominal_dnl: float
    nominal_inl: float
    first: dict                 # figures of the first batch alone


@dataclass
class Noise:
    rms: float
    frequencies: np.ndarray
    density: np.ndarray         # V^2/Hz at OUT


@dataclass
class Limits:
    share: float
    share_samples: int
    noise_uv: float


#------------------------------------------------------------------------------
# Reading
#------------------------------------------------------------------------------

def number(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise RecordError(f"{where} is {value!r}, not a finite number")
    return float(value)


def field(table, key, where, kind=dict):
    if not isinstance(table, dict) or key not in table:
        raise RecordError(f"{where} has no {key}")
    if not isinstance(table[key], kind):
        names = " or ".join(each.__name__ for each in (kind if isinstance(kind, tuple) else (kind,)))
        raise RecordError(f"{where} {key} is not a {names}")
    return table[key]


def branches(rows, kind, where):
    found = []
    for index, row in enumerate(rows):
        try:
            branch = kind(**row)
        except TypeError as error:
            raise RecordError(f"{where} entry {index} does not fit: {error}") from None
        if not all(isinstance(name, str) for name in (branch.name, branch.a, branch.b)):
            raise RecordError(f"{where} entry {index} has a name or node that is not text")
        number(branch.ohms, f"{where} {branch.name} ohms")
        number(branch.sigma, f"{where} {branch.name} sigma")
        if branch.ohms <= 0 or branch.sigma < 0:
            raise RecordError(f"{where} {branch.name} has {branch.ohms} ohm and sigma {branch.sigma}")
        found.append(branch)
    if not found:
        raise RecordError(f"{where} is empty")
    return found


def read_record(path):
    """One model_record.json, with every parameter the long records use."""
    path = Path(path)
    try:
        data = json.loads(path.read_text())
    except OSError as error:
        raise RecordError(f"{path} cannot be read: {error.strerror}") from None
    except json.JSONDecodeError as error:
        raise RecordError(f"{path} is not JSON: {error}") from None
    where = str(path)

    corner = field(data, "corner", where, str)
    figures = field(data, "figures", where)
    for name in RUN_FIGURES:
        number(field(figures, name, f"{where} figures", (int, float)), f"{where} figures {name}")
    if not isinstance(figures["model_samples"], int) or figures["model_samples"] < 1:
        raise RecordError(f"{where} model_samples is {figures['model_samples']!r}")
    values = {name: number(field(data, name, where, (int, float)), f"{where} {name}") for name in NUMBERS}

    # Ladder
    table = field(data, "ladder", where)
    units = branches(field(table, "units", f"{where} ladder", list), ladder.Branch, f"{where} ladder units")
    switches = branches(field(table, "switches", f"{where} ladder", list), ladder.Switch,
                        f"{where} ladder switches")
    references = {}
    for port, source in field(table, "references", f"{where} ladder").items():
        if not isinstance(source, list) or len(source) != 2:
            raise RecordError(f"{where} reference {port} is not a pair of volts and ohms")
        volts, ohms = (number(value, f"{where} reference {port}") for value in source)
        if ohms <= 0:
            raise RecordError(f"{where} reference {port} has {ohms} ohm")
        references[port] = (volts, ohms)
    output = field(table, "output", f"{where} ladder", str)
    model = ladder.Ladder(units, switches, references, output)
    if output not in model.nodes():
        raise RecordError(f"{where} ladder has no node {output}")

    # Buffer and noise fit, both modes
    buffers, fits = {}, {}
    for mode in MODES:
        parameters = field(data, f"buffer_{mode}", where)
        for name, value in parameters.items():
            number(value, f"{where} buffer_{mode} {name}")
        try:
            buffers[mode] = buffer.BufferParameters(**parameters)
        except TypeError as error:
            raise RecordError(f"{where} buffer_{mode} does not fit: {error}") from None
        fit = field(field(data, "noise_fit", where), mode, f"{where} noise_fit")
        white, flicker, exponent = (number(field(fit, name, f"{where} noise_fit {mode}", (int, float)),
                                           f"{where} noise_fit {mode} {name}")
                                    for name in ("white", "flicker", "exponent"))
        if white <= 0 or flicker < 0 or exponent <= 0:
            raise RecordError(f"{where} noise_fit {mode} is not positive")
        fits[mode] = (white, flicker, exponent)

    if values["buffer_gain"] <= 0 or values["ladder_ohms"] <= 0:
        raise RecordError(f"{where} buffer_gain or ladder_ohms is not positive")
    if values["buffer_gain_sigma"] < 0 or values["buffer_offset_sigma_v"] < 0:
        raise RecordError(f"{where} a buffer sigma is negative")
    return Record(corner, path, model, values["buffer_gain"], values["buffer_offset_v"],
                  values["buffer_gain_sigma"], values["buffer_offset_sigma_v"], buffers, fits,
                  values["ladder_ohms"], values["temperature_c"], figures)


def record_path(runs, corner):
    """Record of one corner, from a per-corner or a shared --out of signoff sim."""
    runs = Path(runs)
    candidates = [runs / corner / "spec" / BENCH / corner / RECORD_FILE,
                  runs / "spec" / BENCH / corner / RECORD_FILE]
    for path in candidates:
        if path.is_file():
            return path
    raise RecordError(f"no {RECORD_FILE} at {corner} in {' or '.join(map(str, candidates))}")


def read_corner(runs, corner):
    record = read_record(record_path(runs, corner))
    if record.corner != corner:
        raise RecordError(f"{record.path} holds corner {record.corner}, expected {corner}")
    return record


def read_limits(path):
    """The yield share and the noise limit, from the locked limits."""
    try:
        table = tomllib.loads(Path(path).read_text())
    except OSError as error:
        raise RecordError(f"{path} cannot be read: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise RecordError(f"{path} is not TOML: {error}") from None
    rows = {row.get("name"): row for row in table.get("spec", []) if isinstance(row, dict)}
    share = number(field(field(rows, YIELD_ROW, path), "min", f"{path} {YIELD_ROW}", (int, float)),
                   f"{path} {YIELD_ROW} min")
    samples = field(rows[YIELD_ROW], "samples", f"{path} {YIELD_ROW}", int)
    noise_uv = number(field(field(rows, NOISE_ROW, path), "max", f"{path} {NOISE_ROW}", (int, float)),
                      f"{path} {NOISE_ROW} max")
    return Limits(share, samples, noise_uv)


#------------------------------------------------------------------------------
# Monte Carlo
#------------------------------------------------------------------------------

def run_batch(record, samples, seed):
    """One seeded batch through the model's own static Monte Carlo."""
    _, nominal, spread = dac_model.static_figures(record.ladder, record.gain, record.offset,
                                                  record.gain_sigma, record.offset_sigma,
                                                  samples=samples, seed=seed)
    return float(nominal["dnl_max"][0]), float(nominal["inl_max"][0]), spread["dnl_max"], spread["inl_max"]


def batch_plan(samples, batch, seed=SEED):
    if batch < 1 or samples < batch or samples % batch:
        raise RecordError(f"{samples} samples are not a whole number of batches of {batch}")
    return range(seed, seed + samples // batch)


def combine(record, samples, batch, seeds, results):
    """Linearity record from the batches, in seed order."""
    nominal_dnl, nominal_inl = results[0][0], results[0][1]
    dnl = np.concatenate([result[2] for result in results])
    inl = np.concatenate([result[3] for result in results])
    if dnl.shape != (samples,) or inl.shape != (samples,):
        raise RecordError(f"{record.corner}: the batches hold {dnl.size} samples, expected {samples}")
    if not (np.all(np.isfinite(dnl)) and np.all(np.isfinite(inl))):
        raise RecordError(f"{record.corner}: a sample has no finite DNL or INL")
    first_dnl, first_inl = results[0][2], results[0][3]
    first = {
        "model_yield":       float(np.mean(ladder.passes({"dnl_max": first_dnl, "inl_max": first_inl}))),
        "model_dnl_p50_lsb": float(np.percentile(first_dnl, 50)),
        "model_dnl_p99_lsb": float(np.percentile(first_dnl, 99)),
        "model_inl_p50_lsb": float(np.percentile(first_inl, 50)),
        "model_inl_p99_lsb": float(np.percentile(first_inl, 99)),
    }
    passed = int(np.count_nonzero(ladder.passes({"dnl_max": dnl, "inl_max": inl})))
    return Linearity(samples, batch, seeds, passed, dnl, inl, nominal_dnl, nominal_inl, first)


def monte_carlo(record, samples, batch, seed=SEED):
    seeds = batch_plan(samples, batch, seed)
    results = [run_batch(record, batch, each) for each in seeds]
    return combine(record, samples, batch, seeds, results)


def monte_carlo_all(records, samples, jobs=1):
    """Every corner's Monte Carlo, with batches of the run's own sample count.

    The first batch uses the model's seed, so it repeats the run's own Monte
    Carlo exactly and can be held against the run's figures."""
    plans = {record.corner: batch_plan(samples, record.figures["model_samples"]) for record in records}
    tasks = [(record, record.figures["model_samples"], seed) for record in records
             for seed in plans[record.corner]]
    if jobs > 1:
        with ProcessPoolExecutor(max_workers=jobs) as pool:
            results = list(pool.map(run_batch, *zip(*tasks)))
    else:
        results = [run_batch(*task) for task in tasks]

    found = {}
    for record in records:
        count = len(plans[record.corner])
        mine, results = results[:count], results[count:]
        found[record.corner] = combine(record, samples, record.figures["model_samples"],
                                       plans[record.corner], mine)
    return found


def binomial_interval(passed, samples, confidence=CONFIDENCE):
    """Two-sided Clopper-Pearson interval of a share of passing samples."""
    if samples < 1 or not 0 <= passed <= samples:
        raise RecordError(f"{passed} passing of {samples} samples is not a share")
    tail = (1.0 - confidence) / 2
    low = 0.0 if passed == 0 else float(beta.ppf(tail, passed, samples - passed + 1))
    high = 1.0 if passed == samples else float(beta.ppf(1.0 - tail, passed + 1, samples - passed))
    return low, high


def spread_figures(worst):
    """Percentiles and largest of the worst error per sample."""
    worst = np.asarray(worst, dtype=float)
    if worst.size == 0 or not np.all(np.isfinite(worst)):
        raise RecordError("no finite samples to summarize")
    figures = {f"p{percentile:g}": float(np.percentile(worst, percentile)) for percentile in PERCENTILES}
    figures["worst"] = float(np.max(worst))
    return figures


#------------------------------------------------------------------------------
# Noise
#------------------------------------------------------------------------------

def output_noise(record):
    """Output noise of both modes, fitted buffer noise and the ladder at mid code."""
    found = {}
    for mode in MODES:
        rms, frequencies, density = buffer.output_noise(
            record.buffers[mode], buffer.input_density(*record.fits[mode]), record.ladder_ohms,
            record.temperature_c)
        if not math.isfinite(rms) or rms <= 0:
            raise RecordError(f"{record.corner}: the {mode} output noise is {rms}")
        found[mode] = Noise(rms, frequencies, density)
    return found


#------------------------------------------------------------------------------
# Agreement with the run
#------------------------------------------------------------------------------

def check_against_run(record, linearity, noise):
    """Raise when the parameters do not give the run's own figures back.

    A difference means that the model code changed after the run, or that
    the record was damaged, and either way the long records would not belong
    to the run they name."""
    if linearity.batch != record.figures["model_samples"] or linearity.seeds[0] != SEED:
        raise RecordError(f"{record.corner}: the first batch is not the run's own Monte Carlo")
    found = dict(linearity.first)
    found["model_dnl_lsb"] = linearity.nominal_dnl
    found["model_inl_lsb"] = linearity.nominal_inl
    for mode in MODES:
        found[f"model_noise_{mode}_uv"] = noise[mode].rms * 1e6
    for name, value in found.items():
        expected = record.figures[name]
        if not math.isclose(value, expected, rel_tol=AGREEMENT, abs_tol=1e-12):
            raise RecordError(f"{record.path}: {name} comes out at {value:.9g} from the parameters, "
                              f"against {expected:.9g} in the run")


#------------------------------------------------------------------------------
# Report
#------------------------------------------------------------------------------

def misses(records, linearity, noise, limits):
    """Plain sentences for every record that misses a limit."""
    found = []
    for record in records:
        corner = record.corner
        share = linearity[corner].passed / linearity[corner].samples
        if share < limits.share:
            found.append(f"At {corner} the yield of {share:.5f} is under the share of "
                         f"{round(limits.share * limits.share_samples)} of {limits.share_samples} "
                         f"({limits.share:.5f}), so the yield record misses.")
        for mode in MODES:
            microvolts = noise[corner][mode].rms * 1e6
            if microvolts > limits.noise_uv:
                found.append(f"At {corner} the {MODE_NAMES[mode]} output noise of {microvolts:.1f} uV rms is "
                             f"over the {limits.noise_uv:g} uV stretch limit, so the noise record misses.")
    return found


def table(header, rows):
    widths = [max(len(str(row[column])) for row in [header] + rows) for column in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    lines = ["   " + rule,
             "   " + "  ".join(f"{text:<{width}}" for text, width in zip(header, widths)).rstrip(),
             "   " + rule]
    for row in rows:
        lines.append("   " + "  ".join(f"{str(text):<{width}}" for text, width in zip(row, widths)).rstrip())
    lines.append("   " + rule)
    return lines


def corner_rows(record, linearity, noise, limits):
    low, high = binomial_interval(linearity.passed, linearity.samples)
    dnl = spread_figures(linearity.dnl)
    inl = spread_figures(linearity.inl)
    verdict = "met" if linearity.passed / linearity.samples >= limits.share else "missed"
    rows = [
        ("samples", f"{linearity.samples:,}", ""),
        ("seeds", f"{linearity.seeds[0]} to {linearity.seeds[-1]}", f"batches of {linearity.batch:,}"),
        ("yield", f"{linearity.passed / linearity.samples:.5f}",
         f"{linearity.passed:,} passing, share {verdict}"),
        (f"yield, {CONFIDENCE:.0%} interval", f"{low:.5f} to {high:.5f}", "Clopper-Pearson"),
        ("nominal \\|DNL\\|", f"{linearity.nominal_dnl:.4f}", "LSB, no mismatch"),
        ("nominal \\|INL\\|", f"{linearity.nominal_inl:.4f}", "LSB, no mismatch"),
    ]
    for name, figures in (("DNL", dnl), ("INL", inl)):
        for key in [f"p{percentile:g}" for percentile in PERCENTILES] + ["worst"]:
            label = "largest" if key == "worst" else f"{key[1:]}th percentile"
            rows.append((f"worst \\|{name}\\|, {label}", f"{figures[key]:.4f}", "LSB"))
    for mode in MODES:
        rows.append((f"output noise, {MODE_NAMES[mode]}", f"{noise[mode].rms * 1e6:.1f}", "uV rms, 1 Hz to 10 MHz"))
    return [list(row) for row in rows]


def paragraph(text):
    """Wrapped lines of a paragraph, with no break inside an inline literal."""
    pieces = text.split("``")
    pieces[1::2] = [piece.replace(" ", "\0") for piece in pieces[1::2]]
    lines = textwrap.wrap("``".join(pieces), width=78, break_on_hyphens=False)
    return [line.replace("\0", " ") for line in lines] + [""]


def write_report(path, runs, records, linearity, noise, limits, pictures):
    path = Path(path)
    corners = [record.corner for record in records]
    samples = linearity[corners[0]].samples
    batches = ", ".join(f"{batch:,}" for batch in sorted({linearity[corner].batch for corner in corners}))
    share = f"{round(limits.share * limits.share_samples)} of {limits.share_samples}"
    lines = [
        ".. " + "=" * 76,
        f".. {path.name}  long linearity and noise records of the model",
        ".. " + "=" * 76,
        ".. Generated by model/records.py through make model-records, do not edit.",
        f".. Runs of the model bench in {runs}, corners {', '.join(corners)}.",
        "",
        "=============",
        "Model records",
        "=============",
        "",
    ]
    lines += paragraph(
        "The error and noise model of the DAC takes its parameters from block simulations at one "
        "corner, which the command bench ``model`` (``python3 -m model.dac_model``) makes and keeps in "
        f"its record. The records below repeat its static Monte Carlo with {samples:,} samples a corner "
        "and integrate its output noise in both modes, from those parameters alone and without "
        "ngspice. They were generated by ``model/records.py`` through ``make model-records`` from the "
        f"runs in ``{runs}``.")
    lines += ["1 Method", "========", ""]
    lines += paragraph(
        "Each sample draws every ladder unit and leg switch at its own relative sigma and the buffer "
        "gain and offset at their spread, then solves the nodal ladder at all 256 codes through the "
        "buffer. DNL and INL are endpoint-corrected. A sample passes when its worst \\|DNL\\| is at "
        f"most {ladder.DNL_LIMIT:g} LSB and its worst \\|INL\\| at most {ladder.INL_LIMIT:g} LSB. "
        f"The samples are drawn in batches of {batches} with consecutive seeds.")
    lines += paragraph(
        "The first batch is the run's own Monte Carlo. Its yield and percentiles, the nominal DNL and "
        "INL and the noise of both modes must reproduce the run's figures to one part in a billion, "
        "so the parameters are known to be read exactly as the run used them. The yield interval is "
        f"the two-sided {CONFIDENCE:.0%} Clopper-Pearson interval.")
    lines += paragraph(
        "The output noise is the fitted input-referred noise of the buffer (white and flicker with a fitted exponent) with "
        "the thermal noise of the ladder's output resistance at mid code, shaped by the closed loop "
        "and integrated from 1 Hz to 10 MHz. Like every noise figure of the design, it is an "
        "estimate from .noise.")
    lines += ["2 Records", "=========", ""]
    for index, record in enumerate(records, start=1):
        corner = record.corner
        title = f"2.{index} {corner}"
        lines += [title, "-" * len(title), ""]
        lines += paragraph(f"The records at {corner} ({record.temperature_c:g} C) are given below. "
                           f"Their run is ``{record.path.parent}``.")
        lines += [f".. table:: Model records at {corner}", ""]
        lines += table(["Record", "Value", "Note"], corner_rows(record, linearity[corner], noise[corner], limits))
        lines.append("")

    lines += ["3 Limits", "========", ""]
    lines += paragraph(
        "Among the binding rows of the wicker-ladder specification, the mismatch yield asks for "
        f"{share} samples within both limits at slow_cold, judged on transistors by the "
        f"linearity_mc bench. These records hold the model to the same share ({limits.share:.5f}) at "
        f"every corner. The output noise stretch row allows {limits.noise_uv:g} uV rms and gates "
        "nothing. It is judged by the noise bench at codes 0, 128 and 255, while the model gives "
        "mid code only.")
    found = misses(records, linearity, noise, limits)
    for sentence in found or ["Every record meets the yield share and the noise stretch limit at "
                              "every corner."]:
        lines += paragraph(sentence)

    lines += ["4 Figures", "=========", ""]
    captions = {
        "linearity": f"Worst \\|DNL\\| and \\|INL\\| per sample, {samples:,} samples a corner, "
                     f"from the model runs in ``{runs}``.",
        "noise": f"Output noise density in both modes at mid code, from the model runs in ``{runs}``.",
    }
    for name, picture in pictures.items():
        lines += [f".. figure:: {os.path.relpath(picture, path.parent)}", ""]
        lines += ["   " + line for line in textwrap.wrap(captions[name], width=75)] + [""]
    return "\n".join(lines).rstrip() + "\n"


#------------------------------------------------------------------------------
# Plots
#------------------------------------------------------------------------------

def new_figure(columns, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(1, columns, figsize=(WIDTH_IN, HEIGHT_IN), dpi=DPI, squeeze=False)
    figure.suptitle(title, fontsize=10)
    for axis in axes.flat:
        axis.tick_params(labelsize=8)
        axis.grid(True, which="major", linewidth=0.4, alpha=0.6)
    return figure, axes[0]


def colour(corner, index):
    return COLOURS.get(corner, f"C{index}")


def plot_linearity(runs, records, linearity):
    samples = linearity[records[0].corner].samples
    figure, axes = new_figure(2, f"model Monte Carlo, {samples:,} samples a corner, runs in {runs}")
    for axis, name, limit in ((axes[0], "DNL", ladder.DNL_LIMIT), (axes[1], "INL", ladder.INL_LIMIT)):
        largest = max(np.max(getattr(linearity[record.corner], name.lower())) for record in records)
        edges = np.linspace(0.0, max(1.25 * limit, 1.05 * largest), BINS + 1)
        for index, record in enumerate(records):
            values = getattr(linearity[record.corner], name.lower())
            axis.hist(values, bins=edges, histtype="step", linewidth=1.0,
                      color=colour(record.corner, index), label=record.corner)
        axis.axvline(limit, color="black", linewidth=0.8, linestyle="--", label=f"{limit:g} LSB limit")
        axis.set_yscale("log")
        axis.set_xlabel(f"worst |{name}| of a sample (LSB)", fontsize=9)
        axis.set_xlim(0.0, edges[-1])
    axes[0].set_ylabel("samples", fontsize=9)
    axes[1].legend(fontsize=7, loc="upper right")
    return figure


def plot_noise(runs, records, noise):
    figure, axes = new_figure(1, f"model output noise at mid code, runs in {runs}")
    axis = axes[0]
    for index, record in enumerate(records):
        for mode in MODES:
            found = noise[record.corner][mode]
            axis.loglog(found.frequencies, np.sqrt(found.density) * 1e9, color=colour(record.corner, index),
                        linestyle=STYLES[mode], linewidth=1.0,
                        label=f"{record.corner}, {MODE_NAMES[mode]} mode, {found.rms * 1e6:.0f} uV")
    axis.grid(True, which="minor", linewidth=0.2, alpha=0.4)
    axis.set_xlabel("frequency (Hz)", fontsize=9)
    axis.set_ylabel("output noise (nV/\u221aHz)", fontsize=9)
    axis.legend(fontsize=7, loc="upper right")
    return figure


def save(figure, path):
    import matplotlib.pyplot as plt

    figure.tight_layout()
    partial = f"{path}.partial"
    figure.savefig(partial, format="png", dpi=DPI, metadata={"Software": None})
    plt.close(figure)
    return partial


#------------------------------------------------------------------------------
# Command line
#------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="long linearity and noise records of the model")
    parser.add_argument("runs", help="--out folder of signoff sim, one subfolder a corner or shared")
    parser.add_argument("--corners", nargs="+", required=True)
    parser.add_argument("-o", "--output", required=True, help="reStructuredText page to write")
    parser.add_argument("--linearity-png", help="default model_linearity.png beside the page")
    parser.add_argument("--noise-png", help="default model_noise.png beside the page")
    parser.add_argument("--samples", type=int, default=SAMPLES)
    parser.add_argument("--jobs", type=int, default=1)
    parser.add_argument("--limits", default=LIMITS_FILE)
    args = parser.parse_args(argv)

    output = Path(args.output)
    pictures = {"linearity": Path(args.linearity_png or output.with_name("model_linearity.png")),
                "noise": Path(args.noise_png or output.with_name("model_noise.png"))}
    try:
        if len(set(args.corners)) != len(args.corners):
            raise RecordError("a corner is named twice")
        limits = read_limits(args.limits)
        records = [read_corner(args.runs, corner) for corner in args.corners]
        noise = {record.corner: output_noise(record) for record in records}
        linearity = monte_carlo_all(records, args.samples, max(1, args.jobs))
        for record in records:
            check_against_run(record, linearity[record.corner], noise[record.corner])
        text = write_report(output, args.runs, records, linearity, noise, limits, pictures)
    except (RecordError, ladder.LadderError, ValueError) as error:
        print(f"records: {error}", file=sys.stderr)
        return 1

    # Write beside the targets and rename at the end, so a failed run leaves
    # no page or picture that make takes as up to date.
    partials = {pictures["linearity"]: save(plot_linearity(args.runs, records, linearity),
                                            pictures["linearity"]),
                pictures["noise"]: save(plot_noise(args.runs, records, noise), pictures["noise"])}
    partials[output] = f"{output}.partial"
    Path(partials[output]).write_text(text)
    for target, partial in partials.items():
        os.replace(partial, target)

    for line in misses(records, linearity, noise, limits):
        print(f"records: {line}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
