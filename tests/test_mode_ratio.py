#==============================================================================
# test_mode_ratio.py  branch currents and ratios of the speed bit bench
#==============================================================================

from types import SimpleNamespace

import pytest

from model import blocks, mode_ratio
from model.spice import SpiceError, read_subcircuits
from tests.test_model import OTA

CORNER = SimpleNamespace(name="tt", vdd=1.8, temp=27, vrefh=0.6, vrefl=0.2, ibias=20e-6)

# Drain currents by device of the test core: X1 and X2 are pair A, X4 the tail,
# X5 and X6 the sinks, X7 and X8 the folded branches, X14 the output stage
FAST = {"id_x4": -60e-6, "id_x5": 70e-6, "id_x6": 71e-6, "id_x7": 40e-6, "id_x8": 41e-6,
        "id_x14": -260e-6, "ladder_v": 0.4, "out_v": 0.801}
LOW_POWER = {"id_x4": -15e-6, "id_x5": 17.5e-6, "id_x6": 17.75e-6, "id_x7": 8e-6, "id_x8": 8.2e-6,
             "id_x14": -65e-6, "ladder_v": 0.4, "out_v": 0.7995}


@pytest.fixture
def found(tmp_path):
    path = tmp_path / "ota.spice"
    path.write_text(OTA)
    return blocks.roles(read_subcircuits(path)["wl_ota"])


#------------------------------------------------------------------------------
# Branch currents
#------------------------------------------------------------------------------

def test_branch_currents_sum_both_halves(found):
    currents = mode_ratio.branch_currents(FAST, found, "fast")
    assert currents["tail"] == pytest.approx(60e-6)
    assert currents["sink"] == pytest.approx(141e-6)
    assert currents["fold"] == pytest.approx(81e-6)
    assert currents["output"] == pytest.approx(260e-6)


def test_branch_currents_refuse_a_missing_device(found):
    values = dict(FAST)
    del values["id_x8"]
    with pytest.raises(SpiceError, match="printed no id_x8"):
        mode_ratio.branch_currents(values, found, "fast")


def test_branch_currents_refuse_a_dead_branch(found):
    values = dict(FAST, id_x14=-1e-9)
    with pytest.raises(SpiceError, match="output branch carries"):
        mode_ratio.branch_currents(values, found, "fast")


def test_branch_currents_refuse_a_core_without_a_branch(found):
    found = dict(found, source=[])
    with pytest.raises(SpiceError, match="no device for the output branch"):
        mode_ratio.branch_currents(FAST, found, "fast")


#------------------------------------------------------------------------------
# Loop check
#------------------------------------------------------------------------------

@pytest.mark.parametrize("out_v", [0.801, 0.785, 0.815])
def test_check_loop_passes_a_closed_loop(out_v):
    mode_ratio.check_loop({"ladder_v": 0.4, "out_v": out_v}, "fast")


@pytest.mark.parametrize("values, message", [
    ({"ladder_v": 0.4, "out_v": 0.4}, "OUT is 0.4000 V"),
    ({"ladder_v": 0.4, "out_v": 0.0}, "OUT is 0.0000 V"),
    ({"ladder_v": 0.4}, "printed no out_v"),
])
def test_check_loop_refuses_an_open_loop_or_missing_level(values, message):
    with pytest.raises(SpiceError, match=message):
        mode_ratio.check_loop(values, "fast")


#------------------------------------------------------------------------------
# Ratios and spread
#------------------------------------------------------------------------------

def test_ratios_of_known_currents(found):
    fast = mode_ratio.branch_currents(FAST, found, "fast")
    low_power = mode_ratio.branch_currents(LOW_POWER, found, "low_power")
    found_ratios = mode_ratio.ratios(fast, low_power)
    assert found_ratios["tail"] == pytest.approx(4.0)
    assert found_ratios["sink"] == pytest.approx(141 / 35.25)
    assert found_ratios["fold"] == pytest.approx(81 / 16.2)
    assert found_ratios["output"] == pytest.approx(4.0)


def test_ratios_are_fast_over_low_power_not_the_inverse():
    assert mode_ratio.ratios({"tail": 4.0}, {"tail": 1.0}) == {"tail": 4.0}


@pytest.mark.parametrize("fast, low_power, message", [
    ({"tail": 4.0, "sink": 4.0}, {"tail": 1.0}, "different branches"),
    ({"tail": 4.0}, {"tail": 0.0}, "no current"),
    ({"tail": -4.0}, {"tail": 1.0}, "no current"),
])
def test_ratios_refuse_missing_or_empty_branches(fast, low_power, message):
    with pytest.raises(SpiceError, match=message):
        mode_ratio.ratios(fast, low_power)


@pytest.mark.parametrize("found_ratios", [
    {"tail": 3.71, "sink": 3.34, "fold": 3.10, "output": 3.74},
    {"output": 3.74, "fold": 3.10, "sink": 3.34, "tail": 3.71},
])
def test_spread_takes_largest_over_smallest_in_either_order(found_ratios):
    value, high, low = mode_ratio.spread(found_ratios)
    assert value == pytest.approx(3.74 / 3.10)
    assert (high, low) == ("output", "fold")


def test_spread_of_equal_ratios_is_one_and_of_a_halved_ratio_two():
    assert mode_ratio.spread({"tail": 4.0, "sink": 4.0})[0] == pytest.approx(1.0)
    assert mode_ratio.spread({"tail": 4.0, "sink": 2.0})[0] == pytest.approx(2.0)


def test_spread_refuses_no_ratios():
    with pytest.raises(SpiceError, match="no branch ratio"):
        mode_ratio.spread({})


#------------------------------------------------------------------------------
# Deck
#------------------------------------------------------------------------------

@pytest.mark.parametrize("fast, level", [(1, "1.8"), (0, "0")])
def test_deck_loads_code_128_and_the_mode(found, tmp_path, fast, level):
    text = mode_ratio.ratio_deck(CORNER, tmp_path / "header.spice", tmp_path / "cells.spice", found, fast)
    assert f"Vfq fq_src 0 {level}\n" in text
    assert "Vd7 d7_src 0 1.8\n" in text
    for bit in range(7):
        assert f"Vd{bit} d{bit}_src 0 0\n" in text
    assert "Xbuf LADDER OUT IBIAS FASTQ PD VDD 0 wl_buffer" in text
    for name in ("x4", "x5", "x6", "x7", "x8", "x14"):
        assert f"@m.xbuf.xota.{name}.m" in text
    assert "@m.xbuf.xota.x1." not in text
