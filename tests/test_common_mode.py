import math
from fractions import Fraction

import numpy as np
import pytest

from fosic import common_mode, headroom, noise, runner
from fosic.common_mode import CommonModeError

CHOSEN = [Fraction(2, 5)] + [Fraction(1)] * 6


def currents(design, entries):
    """Output currents of 1 nA everywhere but the given (setting, vcm, vcp, sign, output) entries."""
    vcms, vcps = headroom.candidates(design)
    values = np.full((len(runner.SETTINGS), len(vcms), len(vcps), len(headroom.SIGNS), len(headroom.OUTPUTS)), 1e-9)
    for (setting, vcm, vcp, sign, output), value in entries.items():
        values[setting, vcms.index(vcm), vcps.index(vcp), headroom.SIGNS.index(sign),
               headroom.OUTPUTS.index(output)] = value
    return values


def test_systematic_averages_each_pair_at_rest(sized_flf7):
    # o2p and o2n at -5 nA and -3 nA give -4 nA; an entry off rest or at another vcp is ignored
    found = common_mode.systematic({"tt": currents(sized_flf7, {
        (0, 1.5, 2.2, 0, "o2p"): -5e-9, (0, 1.5, 2.2, 0, "o2n"): -3e-9,
        (1, 1.5, 2.2, 1, "o1p"): 50e-9, (1, 1.5, 2.0, 0, "o1n"): 70e-9})}, sized_flf7, 1.5, 2.2)
    assert found["tt"] == pytest.approx(-4e-9)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_systematic_takes_the_larger_magnitude_of_the_settings(sized_flf7, order):
    small, large = order
    entries = {(small, 1.5, 2.2, 0, "o1p"): 3e-9, (small, 1.5, 2.2, 0, "o1n"): 3e-9,
               (large, 1.5, 2.2, 0, "o1p"): -6e-9, (large, 1.5, 2.2, 0, "o1n"): -6e-9}
    found = common_mode.systematic({"tt": currents(sized_flf7, entries)}, sized_flf7, 1.5, 2.2)
    assert found["tt"] == pytest.approx(-6e-9)


@pytest.mark.parametrize("order", [("o1", "o2"), ("o2", "o1")])
def test_systematic_takes_the_larger_magnitude_of_the_pairs(sized_flf7, order):
    small, large = order
    entries = {(1, 1.5, 2.2, 0, f"{small}p"): 4e-9, (1, 1.5, 2.2, 0, f"{small}n"): 4e-9,
               (1, 1.5, 2.2, 0, f"{large}p"): 9e-9, (1, 1.5, 2.2, 0, f"{large}n"): 7e-9}
    found = common_mode.systematic({"tt": currents(sized_flf7, entries)}, sized_flf7, 1.5, 2.2)
    assert found["tt"] == pytest.approx(8e-9)


@pytest.mark.parametrize("order", [("tt", "ss_hot"), ("ss_hot", "tt")])
def test_systematic_keeps_each_corner(sized_flf7, order):
    given = {"tt": currents(sized_flf7, {(0, 1.2, 1.9, 0, "o1p"): -2e-9, (0, 1.2, 1.9, 0, "o1n"): -2e-9}),
             "ss_hot": currents(sized_flf7, {(0, 1.2, 1.9, 0, "o1p"): 12e-9, (0, 1.2, 1.9, 0, "o1n"): 10e-9})}
    found = common_mode.systematic({name: given[name] for name in order}, sized_flf7, 1.2, 1.9)
    assert found == pytest.approx({"tt": -2e-9, "ss_hot": 11e-9})
    assert list(found) == list(order)


def test_random_sigma_by_hand():
    # source 2% of 500 nA = 10 nA; sink two units of 3% of 250 nA = 7.5 nA each, so 10.607 nA;
    # an output 14.577 nA, and the pair's mean 10.308 nA
    sink = math.sqrt(2 * 7.5 ** 2)
    assert common_mode.random_sigma(0.02, 0.03, 500e-9) == pytest.approx(math.hypot(10, sink) / math.sqrt(2) * 1e-9)
    assert common_mode.random_sigma(0.02, 0.03, 500e-9) == pytest.approx(10.308e-9, rel=1e-4)


def test_required_range_by_hand():
    # 9 pairs: 9 x 2 nA plus 3 x 3 x 4 nA
    assert common_mode.required_range(9, -2e-9, 4e-9) == pytest.approx(54e-9)
    assert common_mode.required_range(1, 5e-9, 1e-9, sigmas=2.0) == pytest.approx(7e-9)
    assert common_mode.required_range(4, 0.0, 1e-9) == pytest.approx(6e-9)


def test_node_units_for_the_chosen_weights():
    assert common_mode.node_units(CHOSEN) == [9, 5, 1, 1, 1, 1, 1]


def test_node_units_for_unit_weights():
    assert common_mode.node_units([Fraction(1)] * 7) == [8, 1, 1, 1, 1, 1, 1]


@pytest.mark.parametrize("vcm, vcp, message", [(1.45, 2.2, "vcm = 1.45"), (1.5, 2.25, "vcp = 2.25")])
def test_systematic_refuses_a_bias_not_run(sized_flf7, vcm, vcp, message):
    with pytest.raises(CommonModeError, match=message):
        common_mode.systematic({"tt": currents(sized_flf7, {})}, sized_flf7, vcm, vcp)


@pytest.mark.parametrize("damage", ["one setting", "no outputs axis", "not finite", "no corner"])
def test_systematic_refuses_garbled_currents(sized_flf7, damage):
    values = currents(sized_flf7, {})
    if damage == "one setting":
        given = {"tt": values[:1]}
    elif damage == "no outputs axis":
        given = {"tt": values[..., 0]}
    elif damage == "not finite":
        values[1, 0, 0, 0, 2] = np.nan
        given = {"tt": values}
    else:
        given = {}
    with pytest.raises(CommonModeError):
        common_mode.systematic(given, sized_flf7, 1.5, 2.2)


@pytest.mark.parametrize("arguments", [(-0.01, 0.02, 500e-9), (0.01, math.nan, 500e-9), (0.01, 0.02, 0.0),
                                       (0.01, "0.02", 500e-9)])
def test_random_sigma_refuses_garbled_inputs(arguments):
    with pytest.raises(CommonModeError):
        common_mode.random_sigma(*arguments)


@pytest.mark.parametrize("arguments", [(0, 1e-9, 1e-9), (2.5, 1e-9, 1e-9), (True, 1e-9, 1e-9),
                                       (4, math.inf, 1e-9), (4, 1e-9, -1e-9), (4, None, 1e-9)])
def test_required_range_refuses_garbled_inputs(arguments):
    with pytest.raises(CommonModeError):
        common_mode.required_range(*arguments)


@pytest.mark.parametrize("weights", [[], [Fraction(9)], [Fraction(0)], [Fraction(1, 9)]])
def test_node_units_refuses_weights_of_no_units(weights):
    with pytest.raises(CommonModeError):
        common_mode.node_units(weights)
