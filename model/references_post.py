#==============================================================================
# references_post.py  reference charge, peaks and droop of full-scale steps
#==============================================================================

import sys

import numpy as np

from model.waveform import (GUARD, WaveformError, decode_loads, format_number, hold_ends,
                            run_post, value_at)

WAVE_FILE = "references_wave.txt"
WINDOW = 20e-9
FULL_SCALE = 255
EQUAL_TOLERANCE = 5e-3

# The register resets to code 0, so the first load steps from there.
RESET_CODE = 0

PINS = {
    "vrefh": ("vrefh", "i(vvrefh)", "equalh", "i(vequalh)"),
    "vrefl": ("vrefl", "i(vvrefl)", "equall", "i(vequall)"),
}
REQUIRED = [name for columns in PINS.values() for name in columns]

# Current counts positive out of the VREFH source into the DAC and out of
# the DAC into the VREFL source, the way overlap current flows. ngspice gives
# a source's current into its positive terminal, hence the signs.
SIGN = {"vrefh": -1.0, "vrefl": 1.0}

# Each step is measured at the pin whose switches turn off: VREFH on the
# falling step, VREFL on the rising one.
MEASURED = {"fall": "vrefh", "rise": "vrefl"}


#------------------------------------------------------------------------------
# Waveform pieces
#------------------------------------------------------------------------------

def window(time, signal, start, stop):
    """Samples from start to stop, with both ends interpolated."""
    if start < time[0] or stop > time[-1]:
        raise WaveformError(f"the window {start:.4g} to {stop:.4g} s is outside the run")
    inside = (time > start) & (time < stop)
    if np.count_nonzero(inside) < 3:
        raise WaveformError(f"the window from {start:.4g} s has too few samples")
    times = np.concatenate(([start], time[inside], [stop]))
    values = np.concatenate(([np.interp(start, time, signal)], signal[inside],
                             [np.interp(stop, time, signal)]))
    return times, values


def integral(time, signal, start, stop):
    times, values = window(time, signal, start, stop)
    return float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(times)))


def current(columns, pin, equal=False):
    _, name, _, equal_name = PINS[pin]
    return SIGN[pin] * columns[equal_name if equal else name]


#------------------------------------------------------------------------------
# Steps
#------------------------------------------------------------------------------

def full_scale_steps(columns):
    """Load time and hold end of the rising and the falling full-scale step."""
    missing = [name for name in REQUIRED if name not in columns]
    if missing:
        raise WaveformError(f"waveform lacks {', '.join(missing)}")
    loads = decode_loads(columns)
    ends = hold_ends(columns, loads)
    found = {}
    previous = RESET_CODE
    for load, end in zip(loads, ends):
        step = {(0, FULL_SCALE): "rise", (FULL_SCALE, 0): "fall"}.get((previous, load.code))
        previous = load.code
        if step is None:
            continue
        if step in found:
            raise WaveformError(f"more than one {step} step was loaded")
        if end - load.time < 2 * WINDOW + GUARD:
            raise WaveformError(f"the {step} step at {load.time:.4g} s is held under {2 * WINDOW:.3g} s")
        found[step] = (load.time, end)
    for step in ("rise", "fall"):
        if step not in found:
            raise WaveformError(f"no full-scale {step} step was loaded")
    return found


def check_equal(columns, step, edge):
    """The equal run's references must sit together at the measured pin's level."""
    pin = MEASURED[step]
    level = value_at(columns, pin, edge - GUARD)
    for name in ("equalh", "equall"):
        seen = value_at(columns, name, edge - GUARD)
        if abs(seen - level) > EQUAL_TOLERANCE:
            raise WaveformError(f"{name} is {seen:.4g} V at the {step} step, "
                                f"against {pin} at {level:.4g} V")


def step_figures(columns, step, edge, end):
    time = columns["time"]
    pin = MEASURED[step]
    check_equal(columns, step, edge)

    raw = integral(time, current(columns, pin), edge, edge + WINDOW)
    equal = integral(time, current(columns, pin, equal=True), edge, edge + WINDOW)
    static = integral(time, current(columns, pin), end - WINDOW, end) / WINDOW
    figures = {
        "overlap": raw - static * WINDOW - equal,
        "raw": raw,
        "equal": equal,
        "static": static,
    }
    for other in PINS:
        _, values = window(time, current(columns, other), edge, edge + WINDOW)
        figures[f"peak_{other}"] = float(np.max(np.abs(values)))
    _, high = window(time, columns["vrefh"], edge, edge + WINDOW)
    _, low = window(time, columns["vrefl"], edge, edge + WINDOW)
    figures["vrefh_min"] = float(np.min(high))
    figures["vrefl_max"] = float(np.max(low))
    return figures


#------------------------------------------------------------------------------
# Report
#------------------------------------------------------------------------------

def report(columns):
    lines = []
    found = full_scale_steps(columns)
    for step in ("fall", "rise"):
        figures = step_figures(columns, step, *found[step])
        lines += [
            f"overlap_{step}_pc = {format_number(figures['overlap'] * 1e12)}",
            f"raw_{step}_pc = {format_number(figures['raw'] * 1e12)}",
            f"equal_{step}_pc = {format_number(figures['equal'] * 1e12)}",
            f"static_{step}_ua = {format_number(figures['static'] * 1e6)}",
            f"peak_vrefh_{step}_ma = {format_number(figures['peak_vrefh'] * 1e3)}",
            f"peak_vrefl_{step}_ma = {format_number(figures['peak_vrefl'] * 1e3)}",
            f"vrefh_min_{step}_v = {format_number(figures['vrefh_min'])}",
            f"vrefl_max_{step}_v = {format_number(figures['vrefl_max'])}",
        ]
    return lines


def main(argv=None):
    return run_post("references_post", WAVE_FILE, report, sys.argv[1:] if argv is None else argv)


if __name__ == "__main__":
    sys.exit(main())
