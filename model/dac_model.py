#==============================================================================
# dac_model.py  error and noise model of the DAC at one corner
#==============================================================================

import json
import os
import sys

import numpy as np

from model import blocks, buffer, ladder
from model.settle_post import BAND, SETTLED_SHARE, STEP_TOLERANCE, entry_time, steps
from model.spice import Run, SpiceError, read_subcircuits, signoff_paths
from model.waveform import WaveformError, decode_loads, hold_ends, read_wrdata

SAMPLES = 10000
SEED = 1
LEVEL_TOLERANCE_LSB = 0.05       # model ladder against ngspice, at OUT
NOISE_CODE = 128
NOISE_LEVEL = 0.4
STEP_LEVELS = (0.2, 0.4, 0.6)
LOW_POWER_WINDOW = 600e-9


class ModelError(Exception):
    pass


#------------------------------------------------------------------------------
# Static accuracy
#------------------------------------------------------------------------------

def buffer_transfer(parameters, out_v, level_in=0.4):
    """Closed-loop gain with finite open-loop gain, and the systematic input offset."""
    loop = parameters.gm1 * parameters.gm4 / (parameters.g_v1 * parameters.g_out) * parameters.f
    gain = 1.0 / parameters.f / (1.0 + 1.0 / loop)
    return gain, out_v / gain - level_in


def static_figures(ladder_model, gain, offset, gain_sigma, offset_sigma, samples=SAMPLES, seed=SEED):
    """Nominal transfer and a seeded Monte Carlo of ladder, switches and buffer."""
    nominal_levels = gain * (ladder.solve(ladder_model)[0] + offset)
    nominal = ladder.linearity(nominal_levels)

    rng = np.random.default_rng(seed)
    units, switches = ladder.draw(ladder_model, samples, rng)
    gains = gain * (1.0 + gain_sigma * rng.standard_normal(samples))
    offsets = offset + offset_sigma * rng.standard_normal(samples)
    levels = gains[:, None] * (ladder.solve(ladder_model, units, switches) + offsets[:, None])
    spread = ladder.linearity(levels)
    return nominal_levels, nominal, spread


#------------------------------------------------------------------------------
# Settling
#------------------------------------------------------------------------------

def model_steps(parameters, wave, window):
    """Model settling time of each code step, driven by the simulated ladder step.

    parameters holds the buffer at the end level of the rise and of the fall."""
    loads = decode_loads(wave)
    ends = hold_ends(wave, loads)
    found = []
    for previous, load, end in zip(loads, loads[1:], ends[1:]):
        if load.code == previous.code:
            continue
        direction = "rise" if load.code > previous.code else "fall"
        stop = load.time + window
        times = np.linspace(load.time, stop, 4001)
        level = np.interp(np.minimum(times, end), wave["time"], wave["ladder"])
        out = buffer.step(parameters[direction], times, level - level[-1])
        seconds = entry_time(times, out, load.time, stop)
        if seconds > SETTLED_SHARE * (stop - load.time):
            raise ModelError(f"the model does not settle within the hold from {load.time:.4g} s")
        expected = (load.code - previous.code) * ladder.LSB_V
        if abs(out[-1] - out[0] - expected) > STEP_TOLERANCE * abs(expected):
            raise ModelError(f"the model moves {out[-1] - out[0]:.4g} V on the step from code "
                             f"{previous.code} to {load.code}, against {expected:.4g} V")
        found.append((direction, seconds))
    return worst_by_direction(found)


def ladder_steps(wave):
    """Settling of LADDER alone to half the output band, each code step."""
    loads = decode_loads(wave)
    ends = hold_ends(wave, loads)
    found = []
    for previous, load, end in zip(loads, loads[1:], ends[1:]):
        if load.code != previous.code:
            seconds = entry_time(wave["time"], wave["ladder"], load.time, end, band=BAND / 2)
            found.append(("rise" if load.code > previous.code else "fall", seconds))
    return worst_by_direction(found)


def worst_by_direction(found):
    worst = {}
    for direction, seconds in found:
        worst[direction] = max(seconds, worst.get(direction, 0.0))
    missing = {"rise", "fall"} - set(worst)
    if missing:
        raise ModelError(f"no {' or '.join(sorted(missing))} step was found")
    return worst


def settle_error(model, transistor):
    """Worst relative error of the model's settling time over both directions, in %."""
    errors = {}
    for direction in ("rise", "fall"):
        if transistor[direction] <= 0:
            raise ModelError(f"the transistor {direction} settling time is not positive")
        errors[direction] = 100.0 * abs(model[direction] - transistor[direction]) / transistor[direction]
    return max(errors.values()), errors


#------------------------------------------------------------------------------
# Run
#------------------------------------------------------------------------------

def run(environ):
    header, netlist, folder = signoff_paths()
    corner = blocks.Corner(environ)
    circuits = read_subcircuits(netlist)

    # The whole DAC steps are the longest runs, so they go first, in the background
    dac = {1: Run(blocks.dac_step_deck(corner, header, netlist, fast=1), folder, "dac_step_fast"),
           0: Run(blocks.dac_step_deck(corner, header, netlist, fast=0, hold=LOW_POWER_WINDOW), folder,
                  "dac_step_low_power")}

    ladder_model, simulated, units, switches, sizes = blocks.read_ladder(corner, header, netlist, circuits, folder)
    solved = ladder.solve(ladder_model, codes=blocks.LADDER_CODES)[0]
    ladder_error = float(np.max(np.abs(solved - simulated)) / (ladder.LSB_V / 2))
    if ladder_error > LEVEL_TOLERANCE_LSB:
        raise ModelError(f"the nodal ladder misses ngspice by {ladder_error:.3g} LSB")
    unit_sigma, switch_sigma = blocks.read_spread(corner, header, ladder_model, units, switches, sizes, folder)

    # Each step settles about its final level, so each end has its own parameters
    buffers = {}
    for mode in (1, 0):
        for level in STEP_LEVELS:
            buffers[mode, level] = blocks.read_buffer(corner, header, netlist, circuits, folder, mode, level,
                                                      noise=(level == NOISE_LEVEL))
    fast, fast_extra, fast_noise = buffers[1, NOISE_LEVEL]
    slow, slow_extra, slow_noise = buffers[0, NOISE_LEVEL]
    offsets, gains = blocks.read_offset(corner, header, netlist, folder)

    step_wave = folder / "ladder_wave.txt"
    blocks_step = Run(blocks.ladder_step_deck(corner, header, netlist, fast_extra["input_f"]), folder,
                      "ladder_step")
    blocks_step.finish()

    # Static accuracy
    gain, offset = buffer_transfer(fast, fast_extra["out_v"])
    gain_sigma = float(np.std(gains, ddof=1) / np.mean(gains))
    offset_sigma = float(np.std(offsets, ddof=1))
    nominal_levels, nominal, spread = static_figures(ladder_model, gain, offset, gain_sigma, offset_sigma)
    good = ladder.passes(spread)

    # Settling
    wave = read_wrdata(step_wave, required=["ladder"])
    ladder_alone = ladder_steps(wave)
    model_fast = model_steps({"rise": buffers[1, 0.6][0], "fall": buffers[1, 0.2][0]}, wave,
                             window=blocks.STEP_HOLD)
    model_low = model_steps({"rise": buffers[0, 0.6][0], "fall": buffers[0, 0.2][0]}, wave,
                            window=LOW_POWER_WINDOW)
    transistor = {}
    for fast_mode, name in ((1, "fast"), (0, "low_power")):
        dac[fast_mode].finish()
        mode, found = steps(read_wrdata(folder / f"dac_{name}_wave.txt", required=["out"]))
        if mode != fast_mode:
            raise ModelError(f"the transistor step did not run in {name.replace('_', '-')} mode")
        transistor[name] = worst_by_direction([(direction, seconds) for direction, seconds, _ in found])
    error, errors = settle_error(model_fast, transistor["fast"])
    error_low, errors_low = settle_error(model_low, transistor["low_power"])

    # Transfer of the buffer in each mode, at the ladder's mid level
    transfer = {name: buffer_transfer(parameters, extra["out_v"])
                for name, parameters, extra in (("fast", fast, fast_extra), ("low_power", slow, slow_extra))}

    # Noise, both modes, ladder at mid code
    ladder_ohms = ladder.output_resistance(ladder_model, NOISE_CODE)
    noise = {}
    fits = {}
    for name, parameters, spectrum in (("fast", fast, fast_noise), ("low_power", slow, slow_noise)):
        frequencies, density = spectrum
        band = frequencies <= 1e6
        white, flicker, exponent, misfit = buffer.fit_input_noise(frequencies[band], density[band])
        fits[name] = {"white": white, "flicker": flicker, "exponent": exponent, "misfit": misfit}
        noise[name], _, _ = buffer.output_noise(parameters, buffer.input_density(white, flicker, exponent),
                                                ladder_ohms, corner.temp)

    pm_fast, _ = buffer.phase_margin(fast)
    pm_low, _ = buffer.phase_margin(slow)

    figures = {
        "settle_error_pct":          error,
        "settle_error_rise_pct":     errors["rise"],
        "settle_error_fall_pct":     errors["fall"],
        "transistor_settle_ns":      max(transistor["fast"].values()) * 1e9,
        "transistor_rise_ns":        transistor["fast"]["rise"] * 1e9,
        "transistor_fall_ns":        transistor["fast"]["fall"] * 1e9,
        "model_settle_ns":           max(model_fast.values()) * 1e9,
        "model_rise_ns":             model_fast["rise"] * 1e9,
        "model_fall_ns":             model_fast["fall"] * 1e9,
        "settle_error_low_power_pct":      error_low,
        "settle_error_low_power_rise_pct": errors_low["rise"],
        "settle_error_low_power_fall_pct": errors_low["fall"],
        "transistor_low_power_ns":         max(transistor["low_power"].values()) * 1e9,
        "transistor_low_power_rise_ns":    transistor["low_power"]["rise"] * 1e9,
        "transistor_low_power_fall_ns":    transistor["low_power"]["fall"] * 1e9,
        "model_low_power_ns":              max(model_low.values()) * 1e9,
        "model_low_power_rise_ns":         model_low["rise"] * 1e9,
        "model_low_power_fall_ns":         model_low["fall"] * 1e9,
        "model_buffer_gain_fast":          transfer["fast"][0],
        "model_buffer_gain_low_power":     transfer["low_power"][0],
        "model_buffer_offset_fast_mv":     transfer["fast"][1] * 1e3,
        "model_buffer_offset_low_power_mv": transfer["low_power"][1] * 1e3,
        "buffer_mode_shift_mv":            (fast_extra["out_v"] - slow_extra["out_v"]) * 1e3,
        "ladder_settle_ns":          max(ladder_alone.values()) * 1e9,
        "model_pm_fast_deg":         pm_fast,
        "model_pm_low_power_deg":    pm_low,
        "model_yield":               float(np.mean(good)),
        "model_samples":             SAMPLES,
        "model_dnl_lsb":             float(nominal["dnl_max"][0]),
        "model_inl_lsb":             float(nominal["inl_max"][0]),
        "model_dnl_p50_lsb":         float(np.percentile(spread["dnl_max"], 50)),
        "model_dnl_p99_lsb":         float(np.percentile(spread["dnl_max"], 99)),
        "model_inl_p50_lsb":         float(np.percentile(spread["inl_max"], 50)),
        "model_inl_p99_lsb":         float(np.percentile(spread["inl_max"], 99)),
        "model_offset_lsb":          float(nominal["offset_lsb"][0]),
        "model_offset_sigma_lsb":    float(np.std(spread["offset_lsb"])),
        "model_gain_error_lsb":      float(nominal["gain_error_lsb"][0]),
        "model_gain_error_sigma_lsb": float(np.std(spread["gain_error_lsb"])),
        "model_nonmonotonic":        int(np.max(spread["nonmonotonic"])),
        "model_noise_uv":            max(noise.values()) * 1e6,
        "model_noise_fast_uv":       noise["fast"] * 1e6,
        "model_noise_low_power_uv":  noise["low_power"] * 1e6,
        "ladder_check_lsb":          ladder_error,
    }
    record = {
        "corner": corner.name, "figures": figures,
        "buffer_fast": fast.as_dict(), "buffer_low_power": slow.as_dict(),
        "buffer_fast_extra": fast_extra, "buffer_low_power_extra": slow_extra,
        "buffer_levels": {f"{'fast' if mode else 'low_power'}_{level}": value[0].as_dict()
                          for (mode, level), value in buffers.items()},
        "buffer_gain": gain, "buffer_offset_v": offset,
        "buffer_transfer": {name: {"gain": value[0], "offset_v": value[1]} for name, value in transfer.items()},
        "buffer_gain_sigma": gain_sigma, "buffer_offset_sigma_v": offset_sigma,
        "unit_sigma": {f"{w}x{l}": value for (_, w, l), value in unit_sigma.items()},
        "switch_sigma": switch_sigma,
        "ladder": {"units": [vars(u) for u in ladder_model.units],
                   "switches": [vars(s) for s in ladder_model.switches],
                   "references": ladder_model.references, "output": ladder_model.output},
        "ladder_ohms": ladder_ohms, "noise_fit": fits, "temperature_c": corner.temp,
    }
    (folder / "model_record.json").write_text(json.dumps(record, indent=1))
    return figures, record


def show_parameters(record):
    """Parameters go to stderr with a colon, so signoff takes none of them as figures."""
    for mode in ("buffer_fast", "buffer_low_power"):
        for name, value in record[mode].items():
            print(f"{mode} {name}: {value:.5g}", file=sys.stderr)
    for name, value in record["unit_sigma"].items():
        print(f"unit {name} sigma: {value:.4g}", file=sys.stderr)
    for name, value in record["switch_sigma"].items():
        print(f"switch {name} sigma: {value:.4g}", file=sys.stderr)


def main():
    try:
        figures, record = run(os.environ)
    except (SpiceError, ModelError, WaveformError, ladder.LadderError, ValueError) as error:
        print(f"dac_model: {error}", file=sys.stderr)
        return 1
    show_parameters(record)
    for name, value in figures.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
