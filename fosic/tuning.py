"""Tuning of the filter through the bias cell's replica servo, and the mismatch of the OTA's copies."""

import math
from dataclasses import dataclass

import numpy as np

from . import mismatch, model, sizing
from .weights import units
from .design import CODE_BITS, MIN_LENGTH, MIN_WIDTH
from .tables import TablesError

CODES = 2 ** CODE_BITS

# The margin, in percent, of an item that no follower current in the search reaches
UNREACHED = -100.0

# Three-sigma errors of the replica, and the least overlap of neighbouring codes in percent
SIGMAS = 3.0
OVERLAP_PCT = 10.0

# The cut-off at which the capacitors are sized, with the tt corner's nominal Gm
REFERENCE_HZ = 100e3

# Steps of the VSG derivative of the MR conductance, and of the ripple sensitivities
VSG_STEP = 5e-3
GAIN_STEP = 0.01

# Keys of [tuning]
TUNING_KEYS = ("itune_ua", "fraction", "drive_mv", "replica_segments", "replica_units", "bands_khz",
               "replica_mirror")


class TuningError(Exception):
    """A tuning or a mismatch estimate that cannot be made."""


# The design file's tuning

def check(design):
    """The [tuning] table with every value in range; its bands rise and one is given per code."""
    table = design.get("tuning")
    if not isinstance(table, dict):
        raise TuningError("the [tuning] table is missing")
    unknown = set(table) - set(TUNING_KEYS)
    if unknown:
        raise TuningError(f"[tuning]: unknown keys {sorted(unknown)}")

    def number(key):
        value = table.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not 0 < value < math.inf:
            raise TuningError(f"[tuning]: '{key}' must be a positive number, not {value!r}")
        return float(value)

    itune = table.get("itune_ua")
    if not isinstance(itune, list) or len(itune) != 2:
        raise TuningError("[tuning]: 'itune_ua' must be a list of two currents, low and high")
    low, high = (_positive(value, "itune_ua") for value in itune)
    if not low < high:
        raise TuningError(f"[tuning]: 'itune_ua' must rise, not {itune}")
    number("fraction")
    number("drive_mv")
    for key, top in (("replica_segments", CODES), ("replica_units", None)):
        value = table.get(key)
        if isinstance(value, bool) or not isinstance(value, int) or value < 1 or (top and value > top):
            raise TuningError(f"[tuning]: '{key}' must be a whole number from 1{f' to {top}' if top else ''}, "
                              f"not {value!r}")
    mirror = table.get("replica_mirror")
    if not isinstance(mirror, dict) or set(mirror) != {"w", "l"}:
        raise TuningError("[tuning.replica_mirror] must give the replica mirror's w and l in um")
    for key in ("w", "l"):
        _positive(mirror[key], f"replica_mirror.{key}")
    if mirror["w"] < MIN_WIDTH or mirror["l"] < MIN_LENGTH["sg13_hv_nmos"]:
        raise TuningError(f"[tuning.replica_mirror]: {mirror['w']:g}/{mirror['l']:g} um is below the drawn minimum")
    bands = table.get("bands_khz")
    if not isinstance(bands, list) or len(bands) != CODES + 1:
        raise TuningError(f"[tuning]: 'bands_khz' must list {CODES + 1} edges, one band per code")
    edges = [_positive(value, "bands_khz") for value in bands]
    if any(b <= a for a, b in zip(edges, edges[1:])):
        raise TuningError(f"[tuning]: 'bands_khz' must rise, not {bands}")
    return table


def _positive(value, key):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not 0 < value < math.inf:
        raise TuningError(f"[tuning]: '{key}' holds {value!r}; it must hold positive numbers")
    return float(value)


def band_code(design, cutoff_hz):
    """The code that the design file declares for a cut-off; a shared edge takes the lower code."""
    edges = design["tuning"]["bands_khz"]
    khz = cutoff_hz / 1e3
    for code in range(CODES):
        if edges[code] <= khz <= edges[code + 1]:
            return code
    raise TuningError(f"{khz:g} kHz lies outside the declared bands, {edges[0]:g} to {edges[-1]:g} kHz")


# One-sigma errors of the OTA's devices at one corner

@dataclass(frozen=True)
class Sigmas:
    mirror_unit: float  # current of one degenerated NMOS mirror unit
    copy: float  # gain of one output pair of one unit
    tail: float  # current of one degenerated tail source
    p_source: float  # current of one degenerated PMOS output source
    input_vt: float  # threshold of one input device, in V


def _gm_id(table, size, vgs, vds, vsb):
    point = table.at(size["w"], size["l"], vgs, vds, vsb)
    return point["gm"] / point["id"]


def _resistor(table, parameters, size, gate, drop):
    """One-sigma conductance error of a triode degeneration device, gate at the rail."""
    threshold = table.at(size["w"], size["l"], gate, drop, 0.0)["vth"]
    return parameters.triode(size["w"], size["l"], gate - abs(threshold) - drop / 2)


def device_sigmas(operating, parameters):
    """One-sigma errors of the mirrors, tails and output sources of the sized OTA at its corner."""
    corner, sizes = operating.corner, operating.sizes
    nmos, pmos = corner.nmos, corner.pmos
    n_params, p_params = parameters["sg13_hv_nmos"], parameters["sg13_hv_pmos"]
    branch, vdd = operating.branch, operating.vdd

    # NMOS mirror unit over its degeneration
    unit = branch / 2
    drop_n = operating._drop(nmos, "n_degeneration", unit, vdd)
    mirror = sizes["n_mirror"]
    vgs = operating.diode - drop_n
    gm_id = _gm_id(nmos, mirror, vgs, sizing.SATURATION_VDS, drop_n)
    resistor = _resistor(nmos, n_params, sizes["n_degeneration"], vdd, drop_n)
    mirror_unit = mismatch.degenerated(n_params.vt_sigma(mirror["w"], mirror["l"]),
                                       n_params.current_sigma(mirror["w"], mirror["l"]), gm_id, drop_n, resistor)

    # a unit output copies half of a diode of two units on each of four sides, and its
    # differential gain is the mean of the four ratios
    ratio = mirror_unit * math.sqrt(1 + 1 / 2)
    copy = ratio / 2

    # PMOS tails and output sources, which share their sizes and gate
    drop_p = operating._drop(pmos, "tail_degeneration", branch, vdd)
    tail = sizes["tail"]
    vds = vdd - drop_p - operating.pair_source
    vsg = pmos.vgs_for_current(branch, tail["w"], tail["l"], vds, drop_p)
    resistor_p = _resistor(pmos, p_params, sizes["tail_degeneration"], vdd, drop_p)
    tail_sigma = mismatch.degenerated(p_params.vt_sigma(tail["w"], tail["l"]),
                                      p_params.current_sigma(tail["w"], tail["l"]),
                                      _gm_id(pmos, tail, vsg, vds, drop_p), drop_p, resistor_p)
    source_vds = max(vdd - drop_p - (operating.vcm + 0.5), sizing.SATURATION_VDS / 2)
    source_vsg = pmos.vgs_for_current(branch, tail["w"], tail["l"], source_vds, drop_p)
    p_source = mismatch.degenerated(p_params.vt_sigma(tail["w"], tail["l"]),
                                    p_params.current_sigma(tail["w"], tail["l"]),
                                    _gm_id(pmos, tail, source_vsg, source_vds, drop_p), drop_p, resistor_p)

    size = sizes["input"]
    return Sigmas(mirror_unit, copy, tail_sigma, p_source, p_params.vt_sigma(size["w"], size["l"]))


def mr_log_slope(operating, follower):
    """d ln g / d VSG of an MR half at a follower current, in 1/V."""
    size = operating.sizes["mr"]
    vsg = operating.input_vsg + operating.follower_vgs(follower)
    vsb = operating.vdd - operating.pair_source
    conductance = [operating.corner.pmos.channel_conductance(size["w"], size["l"], vsg + step, vsb)
                   for step in (-VSG_STEP, VSG_STEP)]
    return math.log(conductance[1] / conductance[0]) / (2 * VSG_STEP)


def gm_sigma(operating, parameters, sigmas, code, follower):
    """One-sigma error of the OTA's Gm at a code and follower current, as a fraction.

    Each pair's Gm is 2 / (R + 2/gm_in): the MR's 2(1 + code) halves in parallel and the
    input devices, whose gm follows their tails. The followers shift every MR gate of their
    side in both pairs together; the two pairs' own errors average."""
    n_params, p_params = parameters["sg13_hv_nmos"], parameters["sg13_hv_pmos"]
    sizes = operating.sizes
    slope = mr_log_slope(operating, follower)
    mr = sizes["mr"]
    half = math.hypot(slope * p_params.vt_sigma(mr["w"], mr["l"]), p_params.current_sigma(mr["w"], mr["l"]))
    resistance = half / math.sqrt(2 * (1 + code))

    # follower VGS: its own threshold and its sink's current error
    size, sink = sizes["follower"], sizes["follower_sink"]
    vgs = operating.follower_vgs(follower)
    node = operating.vcm - vgs
    follower_gm_id = _gm_id(operating.corner.nmos, size, vgs, operating.vdd - node, node)
    sink_vgs = operating.corner.nmos.vgs_for_current(follower, sink["w"], sink["l"], node, 0.0)
    sink_sigma = n_params.saturated(sink["w"], sink["l"], _gm_id(operating.corner.nmos, sink, sink_vgs, node, 0.0))
    gate = math.hypot(n_params.vt_sigma(size["w"], size["l"]), sink_sigma / follower_gm_id)
    followers = slope * gate / math.sqrt(2)

    conductance = 2 * operating.half_conductance(follower) * (1 + code)
    share = (1 / conductance) / (1 / conductance + 2 / operating.input_gm)
    pair = math.hypot(share * resistance, (1 - share) * sigmas.tail / math.sqrt(2))
    return math.hypot(pair / math.sqrt(2), share * followers)


# The replica servo

def replica_gm(operating, design, follower):
    """Gm of the replica: its units of one degenerated pair, each with the replica's segments."""
    tuning = design["tuning"]
    return tuning["replica_units"] * operating.gm(tuning["replica_segments"] - 1, follower)


def replica_mirror_sigma(operating, design, parameters):
    """One-sigma ratio error of the replica's NMOS mirror, whose devices carry a side's current."""
    size = design["tuning"]["replica_mirror"]
    current = design["tuning"]["replica_units"] * operating.branch
    nmos = operating.corner.nmos
    vgs = nmos.vgs_for_current(current, size["w"], size["l"], sizing.SATURATION_VDS, 0.0)
    device = parameters["sg13_hv_nmos"].saturated(size["w"], size["l"],
                                                  _gm_id(nmos, size, vgs, sizing.SATURATION_VDS, 0.0))
    return math.sqrt(2) * device


def replica_error(operating, design, parameters, sigmas, itune):
    """Three-sigma relative error of the replica's Gm at an itune, in A: its input offset over
    the drive, and its tail and mirror errors over its differential signal, with the error of
    the copy of itune that it is compared with."""
    tuning = design["tuning"]
    units = tuning["replica_units"]
    drive = tuning["drive_mv"] * 1e-3
    signal = tuning["fraction"] * itune
    offset = math.sqrt(2) * sigmas.input_vt / math.sqrt(units)

    # a tail's error reaches the output through the MR's share of 1/Gm, a mirror's in full
    follower = follower_for_itune(operating, design, itune)
    share = 1.0
    if follower is not None:
        conductance = 2 * operating.half_conductance(follower) * tuning["replica_segments"]
        share = (1 / conductance) / (1 / conductance + 2 / operating.input_gm)
    ratio = replica_mirror_sigma(operating, design, parameters)
    tails = math.sqrt(2) * share * sigmas.tail * operating.branch * math.sqrt(units)
    mirror = ratio * units * operating.branch
    return SIGMAS * math.sqrt((offset / drive) ** 2 + (tails / signal) ** 2 + (mirror / signal) ** 2 + ratio ** 2)


def follower_for_itune(operating, design, itune, scale=1.0):
    """The follower current at which the replica's signal equals its fraction of itune, with its
    Gm scaled by 'scale' to stand for an error; None if no follower current in the search reaches it."""
    tuning = design["tuning"]
    target = tuning["fraction"] * itune / (tuning["drive_mv"] * 1e-3) * scale / tuning["replica_units"]
    return operating.follower_for_gm(tuning["replica_segments"] - 1, target, *sizing.SEARCHED_FOLLOWER)


def cut_off_hz(operating, gm, reference_gm, cap_factor):
    """The filter's cut-off with a unit Gm, capacitors sized for reference_gm at 100 kHz."""
    return REFERENCE_HZ * gm / (reference_gm * cap_factor)


def reach(operating, design, parameters, reference_gm, cap_factor):
    """Per code, the cut-off at both itune ends without and with the replica's errors, and the
    follower currents at the ends; the errors lower the top end and raise the low end."""
    sigmas = device_sigmas(operating, parameters)
    low, high = (value * 1e-6 for value in design["tuning"]["itune_ua"])
    errors = {"low": replica_error(operating, design, parameters, sigmas, low),
              "high": replica_error(operating, design, parameters, sigmas, high)}
    followers = {
        "low": follower_for_itune(operating, design, low),
        "high": follower_for_itune(operating, design, high),
        "low_error": follower_for_itune(operating, design, low, 1 + errors["low"]),
        "high_error": follower_for_itune(operating, design, high, 1 - errors["high"]),
    }
    codes = []
    for code in range(CODES):
        entry = {}
        for key, follower in followers.items():
            entry[key] = None if follower is None else \
                cut_off_hz(operating, operating.gm(code, follower), reference_gm, cap_factor)
        codes.append(entry)

    # the same errors in the other sense take the followers furthest out of their range
    followers["low_outward"] = follower_for_itune(operating, design, low, 1 - errors["low"])
    followers["high_outward"] = follower_for_itune(operating, design, high, 1 + errors["high"])
    return {"errors": errors, "followers_na": {key: None if value is None else value * 1e9
                                               for key, value in followers.items()},
            "codes": codes}


def margins(design, reaches, span_hz):
    """Every item of the tuning as a margin in percent (negative where it fails), by name: each
    code's band, within the span that the specification asks for, reached with the errors,
    neighbouring codes in that span overlapping by 10%, and the follower currents within the
    OTA's range."""
    lowest, highest = span_hz
    edges = [value * 1e3 for value in design["tuning"]["bands_khz"]]
    if edges[0] > lowest or edges[-1] < highest:
        raise TuningError(f"the bands, {edges[0] * 1e-3:g} to {edges[-1] * 1e-3:g} kHz, do not span "
                          f"{lowest * 1e-3:g} to {highest * 1e-3:g} kHz")
    used = [code for code in range(CODES) if edges[code] < highest and edges[code + 1] > lowest]
    floor, top = design["ota"]["follower_range_na"]
    items = {}
    for corner, found in reaches.items():
        codes = found["codes"]
        for code in used:
            bottom, ceiling = max(edges[code], lowest), min(edges[code + 1], highest)
            low, high = codes[code]["low_error"], codes[code]["high_error"]
            items[f"{corner} code {code} reaches {bottom * 1e-3:g} kHz"] = \
                UNREACHED if low is None else 100 * (bottom / low - 1)
            items[f"{corner} code {code} reaches {ceiling * 1e-3:g} kHz"] = \
                UNREACHED if high is None else 100 * (high / ceiling - 1)
        for code, following in zip(used, used[1:]):
            high, low = codes[code]["high_error"], codes[following]["low_error"]
            items[f"{corner} codes {code} and {following} overlap"] = UNREACHED if high is None or low is None else \
                100 * (high / low - 1) - OVERLAP_PCT
        for key, follower in found["followers_na"].items():
            if follower is None:
                items[f"{corner} follower at itune {key}"] = UNREACHED
            else:
                items[f"{corner} follower at itune {key}"] = 100 * min(follower / floor, top / follower) - 100
    return items


def least(items):
    """The name and value of the least margin; the first of equals."""
    if not items:
        raise TuningError("no tuning item to judge")
    name = min(items, key=lambda key: items[key])
    return name, items[name]


# Matching

def copy_parameters(synthesis, weights):
    """Names of the model's copies and OTAs whose gain errors the ripple is sensitive to."""
    order = synthesis.order
    return ([("forward", k) for k in range(1, order)] + [("feedback", k) for k in range(1, order + 1)]
            + [("gm", k) for k in range(1, order + 1)])


def _perturbed(synthesis, parameter, value):
    order = synthesis.order
    forward, feedback, gm = [1.0] * (order - 1), [1.0] * order, [1.0] * order
    kind, index = parameter
    {"forward": forward, "feedback": feedback, "gm": gm}[kind][index - 1] = value
    return model.Copies(forward=tuple(forward), feedback=tuple(feedback)), gm


def ripple(synthesis, parameter=None, value=1.0):
    copies, gm = _perturbed(synthesis, parameter, value) if parameter else (None, None)
    return model.ripple_pct(synthesis, copies=copies, gm=gm, boost=False)


def sensitivities(synthesis, weights):
    """Growth of the ripple, in percent per unit of gain error, of every copy and OTA.

    The ripple grows for an error of either sign about a flat design, so a central difference
    would cancel; the larger of the two one-sided slopes is taken."""
    nominal = ripple(synthesis)
    return {parameter: max(abs(ripple(synthesis, parameter, 1 + sign * GAIN_STEP) - nominal)
                           for sign in (1, -1)) / GAIN_STEP
            for parameter in copy_parameters(synthesis, weights)}


def copy_sigmas(weights, copy, gm):
    """One-sigma gain error of every copy and OTA: a copy of u unit outputs averages u of them."""
    order = len(weights)
    result = {}
    for k in range(1, order):
        result[("forward", k)] = copy / math.sqrt(units(weights[k - 1])[1])
    for k in range(1, order + 1):
        result[("feedback", k)] = copy / math.sqrt(units(weights[k - 1])[0])
        result[("gm", k)] = gm
    return result


def ripple_estimate(synthesis, found_sensitivities, sigmas):
    """The ripple without mismatch and its three-sigma estimate, first order in the errors."""
    missing = set(found_sensitivities) - set(sigmas)
    if missing:
        raise TuningError(f"no sigma for {sorted(missing)}")
    nominal = ripple(synthesis)
    spread = math.sqrt(sum((found_sensitivities[key] * sigmas[key]) ** 2 for key in found_sensitivities))
    return nominal, nominal + SIGMAS * spread


def monte_carlo(synthesis, sigmas, count, seed):
    """Ripple of 'count' draws of every copy and OTA gain, normal with the given sigmas."""
    generator = np.random.default_rng(seed)
    order = synthesis.order
    keys = copy_parameters(synthesis, None)
    results = []
    for _ in range(count):
        draw = {key: 1 + sigmas[key] * generator.standard_normal() for key in keys}
        copies = model.Copies(forward=tuple(draw[("forward", k)] for k in range(1, order)),
                              feedback=tuple(draw[("feedback", k)] for k in range(1, order + 1)))
        gm = [draw[("gm", k)] for k in range(1, order + 1)]
        results.append(model.ripple_pct(synthesis, copies=copies, gm=gm, boost=False))
    return np.array(results)


def operating_point(operating, design, cutoff_hz, reference_gm, cap_factor):
    """The declared code for a cut-off and the follower current that gives it at this corner."""
    code = band_code(design, cutoff_hz)
    needed = reference_gm * cutoff_hz / REFERENCE_HZ * cap_factor
    follower = operating.follower_for_gm(code, needed, *sizing.SEARCHED_FOLLOWER)
    if follower is None:
        raise TuningError(f"at {operating.corner.name} code {code} does not reach {cutoff_hz * 1e-3:g} kHz")
    return code, follower


def matching(operating, design, parameters, synthesis, weights, cutoff_hz, reference_gm, cap_factor, found=None):
    """The one-sigma errors at the corner's operating point for a cut-off, and the ripple estimate;
    found holds the ripple's sensitivities where they are already known."""
    code, follower = operating_point(operating, design, cutoff_hz, reference_gm, cap_factor)
    sigmas = device_sigmas(operating, parameters)
    gm = gm_sigma(operating, parameters, sigmas, code, follower)
    found = found or sensitivities(synthesis, weights)
    per_copy = copy_sigmas(weights, sigmas.copy, gm)
    nominal, estimate = ripple_estimate(synthesis, found, per_copy)
    return {"code": code, "follower_na": follower * 1e9, "copy_sigma_pct": 100 * sigmas.copy,
            "gm_sigma_pct": 100 * gm, "mirror_unit_sigma_pct": 100 * sigmas.mirror_unit,
            "ripple_pct": nominal, "ripple_3sigma_pct": estimate,
            "largest": " ".join(str(part) for part in max(found, key=lambda key: found[key] * per_copy[key]))}


def operating_points(design, corners):
    """Operating of the sized design at every corner."""
    try:
        return {name: sizing.Operating(design, design["ota"], corner) for name, corner in corners.items()}
    except TablesError as error:
        raise TuningError(str(error)) from None
