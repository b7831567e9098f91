"""Range that each node's CMFB cell needs: the summed common-mode imbalance of the unit outputs on the node."""

import math

import numpy as np

from . import headroom, runner, weights


class CommonModeError(Exception):
    """Inputs that cannot give a common-mode imbalance."""


def _finite(value, name, least=0.0):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not least <= value < math.inf:
        raise CommonModeError(f"{name} = {value!r}, not a finite number of at least {least:g}")
    return float(value)


def systematic(currents_by_corner, design, vcm, vcp):
    """The worst common-mode imbalance of one unit output pair at rest, per corner, in A, signed:
    the (i_p + i_n) / 2 of the pair and setting with the largest magnitude. The currents are
    those of headroom.run(), positive out of the OTA into the node."""
    vcms, vcps = headroom.candidates(design)
    if vcm not in vcms:
        raise CommonModeError(f"vcm = {vcm!r} V is not among the headroom run's {vcms}")
    if vcp not in vcps:
        raise CommonModeError(f"vcp = {vcp!r} V below vdd is not among the headroom run's {vcps}")
    if not currents_by_corner:
        raise CommonModeError("no corner to take the common-mode imbalance of")
    shape = (len(runner.SETTINGS), len(vcms), len(vcps), len(headroom.SIGNS), len(headroom.OUTPUTS))
    i, j, rest = vcms.index(vcm), vcps.index(vcp), headroom.SIGNS.index(0)

    worst = {}
    for corner, values in currents_by_corner.items():
        values = np.asarray(values, float)
        if values.shape != shape:
            raise CommonModeError(f"{corner}: output currents of shape {values.shape}, not {shape}")
        if not np.all(np.isfinite(values)):
            raise CommonModeError(f"{corner}: output currents that are not finite")

        # settings by pair, each pair's two outputs averaged
        pairs = values[:, i, j, rest, :].reshape(len(runner.SETTINGS), len(headroom.OUTPUTS) // 2, 2).mean(axis=2)
        index = np.unravel_index(np.argmax(np.abs(pairs)), pairs.shape)
        worst[corner] = float(pairs[index])
    return worst


def random_sigma(p_source_sigma, mirror_unit_sigma, branch):
    """One-sigma random common-mode imbalance of one unit output pair, in A, from the relative
    sigma of the PMOS output source, which carries the branch current, and of each of the two
    NMOS mirror units of the sink, which carry half of it each."""
    p_source_sigma = _finite(p_source_sigma, "the PMOS output source's relative sigma")
    mirror_unit_sigma = _finite(mirror_unit_sigma, "a mirror unit's relative sigma")
    branch = _finite(branch, "the branch current")
    if branch == 0:
        raise CommonModeError("a branch current of 0 A")

    source = p_source_sigma * branch
    unit = mirror_unit_sigma * branch / 2
    output = math.sqrt(source ** 2 + 2 * unit ** 2)

    # the pair's two outputs are independent and the common mode is their mean
    return output / math.sqrt(2)


def required_range(units, systematic_a, sigma_a, sigmas=3.0):
    """The correction range, in A, that covers the imbalance of `units` unit output pairs on one
    node: their systematic parts add and their random parts add in power."""
    if isinstance(units, bool) or not isinstance(units, int) or units < 1:
        raise CommonModeError(f"{units!r} unit output pairs on a node")
    if isinstance(systematic_a, bool) or not isinstance(systematic_a, (int, float)) or not math.isfinite(systematic_a):
        raise CommonModeError(f"a systematic imbalance of {systematic_a!r} A")
    sigma_a = _finite(sigma_a, "the random imbalance's sigma")
    sigmas = _finite(sigmas, "the number of sigmas")
    return abs(units * systematic_a) + sigmas * math.sqrt(units) * sigma_a


def node_units(feedback):
    """The unit output pairs on each node, node 1 first. Node 1 takes every feedback unit and the
    input, counted as one unit pair; node k+1 takes the forward units of OTA k."""
    if not feedback:
        raise CommonModeError("no feedback weights to count the units of")
    try:
        found = [weights.units(weight) for weight in feedback]
    except weights.WeightError as error:
        raise CommonModeError(str(error)) from None
    return [sum(back for back, _ in found) + 1] + [forward for _, forward in found[:-1]]
