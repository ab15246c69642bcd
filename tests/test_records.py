#==============================================================================
# test_records.py  known answers of the model's long records
#==============================================================================

import copy
import json
import math
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from model import dac_model, records
from model.records import RecordError

CASES   = Path(__file__).resolve().parent / "cases"
RECORD  = CASES / "records_tt.json"
LIMITS  = Path(__file__).resolve().parents[1] / "signoff" / "wicker_ladder.limits.toml"
SAMPLES = 200
BATCH   = 100


def real():
    return json.loads(RECORD.read_text())


def write(folder, data, corner="tt"):
    path = Path(folder) / "spec" / "model" / corner / "model_record.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(data))
    return path


def with_sigmas(data, unit, switch, gain=0.0, offset=0.0):
    data = copy.deepcopy(data)
    for row in data["ladder"]["units"]:
        row["sigma"] = unit
    for row in data["ladder"]["switches"]:
        row["sigma"] = switch
    data["buffer_gain_sigma"] = gain
    data["buffer_offset_sigma_v"] = offset
    return data


def load(tmp_path, data):
    return records.read_record(write(tmp_path, data))


def small_run(tmp_path, data, samples=BATCH):
    """The record with its own Monte Carlo figures remade at a short sample count."""
    data = copy.deepcopy(data)
    record = records.read_record(write(tmp_path / "source", data))
    _, nominal, spread = dac_model.static_figures(record.ladder, record.gain, record.offset, record.gain_sigma,
                                                  record.offset_sigma, samples=samples, seed=dac_model.SEED)
    data["figures"].update({
        "model_samples":     samples,
        "model_yield":       float(np.mean((spread["dnl_max"] <= 0.5) & (spread["inl_max"] <= 1.0))),
        "model_dnl_p50_lsb": float(np.percentile(spread["dnl_max"], 50)),
        "model_dnl_p99_lsb": float(np.percentile(spread["dnl_max"], 99)),
        "model_inl_p50_lsb": float(np.percentile(spread["inl_max"], 50)),
        "model_inl_p99_lsb": float(np.percentile(spread["inl_max"], 99)),
    })
    return data


#------------------------------------------------------------------------------
# Known answers
#------------------------------------------------------------------------------

def test_no_mismatch_gives_the_nominal_transfer(tmp_path):
    data = real()
    record = load(tmp_path, with_sigmas(data, 0.0, 0.0))
    found = records.monte_carlo(record, SAMPLES, BATCH)
    assert found.passed == SAMPLES
    assert records.binomial_interval(found.passed, found.samples)[1] == 1.0
    assert found.nominal_dnl == pytest.approx(data["figures"]["model_dnl_lsb"], rel=1e-9)
    assert found.nominal_inl == pytest.approx(data["figures"]["model_inl_lsb"], rel=1e-9)
    assert np.allclose(found.dnl, found.nominal_dnl, rtol=1e-9)
    assert np.allclose(found.inl, found.nominal_inl, rtol=1e-9)


def test_large_sigma_lowers_the_yield(tmp_path):
    data = real()
    small = records.monte_carlo(load(tmp_path, with_sigmas(data, 0.01, 0.01)), SAMPLES, BATCH)
    large = records.monte_carlo(load(tmp_path, with_sigmas(data, 0.02, 0.02)), SAMPLES, BATCH)
    assert large.passed < small.passed
    assert large.passed < SAMPLES // 2

    # Same draws at twice the sigma, so the spread doubles with it
    ratio = np.median(large.dnl) / np.median(small.dnl)
    assert ratio == pytest.approx(2.0, rel=0.05)


def test_noise_repeats_the_run(tmp_path):
    data = real()
    noise = records.output_noise(load(tmp_path, data))
    assert noise["fast"].rms * 1e6 == pytest.approx(data["figures"]["model_noise_fast_uv"], rel=1e-9)
    assert noise["low_power"].rms * 1e6 == pytest.approx(data["figures"]["model_noise_low_power_uv"],
                                                         rel=1e-9)
    assert noise["low_power"].rms > noise["fast"].rms


@pytest.mark.parametrize("passed, samples, low, high", [
    (0, 10, 0.0, 1 - 0.025 ** 0.1),
    (10, 10, 0.025 ** 0.1, 1.0),
    (5, 10, 0.187086, 0.812914),
])
def test_binomial_interval(passed, samples, low, high):
    found = records.binomial_interval(passed, samples)
    assert found == pytest.approx((low, high), abs=2e-6)


def binomial_tail(passed, samples, share, upper):
    counts = range(passed, samples + 1) if upper else range(0, passed + 1)
    return sum(math.comb(samples, k) * share**k * (1 - share)**(samples - k) for k in counts)


def test_binomial_interval_holds_each_tail_at_two_and_a_half_percent():
    low, high = records.binomial_interval(61, 64)
    assert binomial_tail(61, 64, low, upper=True) == pytest.approx(0.025, rel=1e-6)
    assert binomial_tail(61, 64, high, upper=False) == pytest.approx(0.025, rel=1e-6)
    assert low < 61 / 64 < high


@pytest.mark.parametrize("passed, samples", [(11, 10), (-1, 10), (0, 0)])
def test_binomial_interval_refuses_a_bad_count(passed, samples):
    with pytest.raises(RecordError):
        records.binomial_interval(passed, samples)


#------------------------------------------------------------------------------
# Worst in either order
#------------------------------------------------------------------------------

@pytest.mark.parametrize("worst", [[0.7, 0.1, 0.2, 0.3], [0.3, 0.2, 0.1, 0.7]])
def test_largest_in_either_order(worst):
    assert records.spread_figures(worst)["worst"] == 0.7
    assert records.spread_figures(worst)["p50"] == pytest.approx(0.25)


def outcome(corner, passed, noise_uv):
    record = SimpleNamespace(corner=corner)
    linearity = SimpleNamespace(passed=passed, samples=64)
    noise = {mode: SimpleNamespace(rms=noise_uv * 1e-6) for mode in records.MODES}
    return record, linearity, noise


@pytest.mark.parametrize("order", [("tt", "slow_cold"), ("slow_cold", "tt")])
def test_a_miss_is_named_in_either_order(order):
    limits = records.read_limits(LIMITS)
    cases = {"tt": outcome("tt", 64, 250.0), "slow_cold": outcome("slow_cold", 60, 310.0)}
    found = records.misses([cases[corner][0] for corner in order],
                           {corner: cases[corner][1] for corner in order},
                           {corner: cases[corner][2] for corner in order}, limits)
    assert len(found) == 3
    assert all(sentence.startswith("At slow_cold") for sentence in found)
    assert "61 of 64" in found[0]


def test_the_share_is_met_at_exactly_61_of_64():
    limits = records.read_limits(LIMITS)
    record, linearity, noise = outcome("slow_cold", 61, 300.0)
    assert records.misses([record], {"slow_cold": linearity}, {"slow_cold": noise}, limits) == []


#------------------------------------------------------------------------------
# Whole command
#------------------------------------------------------------------------------

def run_main(tmp_path, *extra):
    output = tmp_path / "doc" / "records.rst"
    output.parent.mkdir(exist_ok=True)
    code = records.main([str(tmp_path / "runs"), "--corners", "tt", "--samples", str(SAMPLES),
                         "--limits", str(LIMITS), "-o", str(output), *extra])
    return code, output


def test_command_writes_page_and_pictures(tmp_path):
    write(tmp_path / "runs", small_run(tmp_path, real()))
    code, output = run_main(tmp_path)
    assert code == 0
    text = output.read_text()
    assert "Generated by model/records.py through make model-records" in text.splitlines()[3]
    assert f"{SAMPLES:,}" in text and "1 to 2" in text
    for name in ("model_linearity.png", "model_noise.png"):
        picture = output.with_name(name)
        assert picture.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
        assert picture.stat().st_size < 100_000


def test_a_miss_is_written_and_not_a_failure(tmp_path):
    data = small_run(tmp_path, with_sigmas(real(), 0.02, 0.02))
    write(tmp_path / "runs", data)
    code, output = run_main(tmp_path)
    assert code == 0
    assert "so the yield record misses" in " ".join(output.read_text().split())


@pytest.mark.parametrize("change", [
    lambda data: data["ladder"]["units"][3].update(sigma=1.01 * data["ladder"]["units"][3]["sigma"]),
    lambda data: data["buffer_low_power"].update(gm1=1.01 * data["buffer_low_power"]["gm1"]),
])
def test_parameters_that_miss_the_run_fail(tmp_path, change):
    data = small_run(tmp_path, real())
    change(data)
    write(tmp_path / "runs", data)
    code, output = run_main(tmp_path)
    assert code == 1
    assert not output.exists()


#------------------------------------------------------------------------------
# Missing and garbled records
#------------------------------------------------------------------------------

def drop(data, *keys):
    data = copy.deepcopy(data)
    table = data
    for key in keys[:-1]:
        table = table[key]
    del table[keys[-1]]
    return data


@pytest.mark.parametrize("keys", [("buffer_gain",), ("figures", "model_yield"), ("ladder", "units"),
                                  ("noise_fit", "low_power"), ("buffer_fast", "gm1"), ("corner",)])
def test_missing_key_fails(tmp_path, keys):
    with pytest.raises(RecordError):
        load(tmp_path, drop(real(), *keys))


@pytest.mark.parametrize("change", [
    lambda data: data.update(buffer_gain="2"),
    lambda data: data.update(ladder_ohms=None),
    lambda data: data["ladder"]["units"][0].update(sigma=-0.01),
    lambda data: data["ladder"]["units"][0].update(width=3),
    lambda data: data["ladder"]["switches"][0].update(b=7),
    lambda data: data["ladder"].update(output="nowhere"),
    lambda data: data["figures"].update(model_samples=0.5),
])
def test_garbled_value_fails(tmp_path, change):
    data = real()
    change(data)
    with pytest.raises(RecordError):
        load(tmp_path, data)


def test_not_a_number_fails(tmp_path):
    path = write(tmp_path, real())
    path.write_text(path.read_text().replace('"buffer_gain": ', '"buffer_gain": NaN, "x": ', 1))
    with pytest.raises(RecordError):
        records.read_record(path)


def test_truncated_record_fails():
    with pytest.raises(RecordError, match="not JSON"):
        records.read_record(CASES / "records_truncated.json")


def test_absent_record_fails(tmp_path):
    with pytest.raises(RecordError):
        records.read_record(tmp_path / "model_record.json")
    code, output = run_main(tmp_path)
    assert code == 1
    assert not output.exists()


def test_record_of_another_corner_fails(tmp_path):
    write(tmp_path / "runs", real(), corner="slow_cold")
    with pytest.raises(RecordError, match="holds corner tt"):
        records.read_corner(tmp_path / "runs", "slow_cold")


def test_sample_count_must_fill_whole_batches(tmp_path):
    with pytest.raises(RecordError):
        records.monte_carlo(load(tmp_path, real()), 150, BATCH)
