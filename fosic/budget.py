"""The filter's closed budget: feedback weights, full scale, supply current and dynamic range."""

import json
import math
import shutil
from fractions import Fraction
from pathlib import Path

import numpy as np

from . import common_mode, headroom, ideal, mismatch, model, recovery, synth, tables, threshold, tuning

FILE = "budget.md"

# Feedback weights are ratios n/m of unit output devices
LARGEST_UNITS = 8

# Coordinate passes of the weight search, each trying every ratio on every free weight
SEARCH_PASSES = 2

# Frequencies at which the passband peaks are sought, from DC to fc and out to 1.5 fc
PEAK_POINTS = 400
OUT_OF_BAND = 1.5

# The THD of an output pair grows as the square of its modulation, since the third harmonic leads
THD_LIMIT_PCT = 0.7

# Limits of the second part of the budget: the excess pole in cut-offs, the output conductance on
# node 1 in percent of Gm, and the kit's MIM capacitance per area (cap_cmim, typical)
EXCESS_POLE_FC = 40
HEADROOM_V = 0.2
OUTPUT_CONDUCTANCE_PCT = 1.0
MIM_F_PER_UM2 = 1.5e-15

# Stability edges above 1 are sought up to this Gm factor, for a pair whose gain expands
UPPER_EDGE_BOUND = 2.0

# The cases of the matching line: corner and cut-off
MATCHING_CASES = (("tt", 100e3), ("ff_cold", 60e3))

# The noise check: the ideal netlist's unit Gm, and its run's guard in s
NOISE_CHECK_GM = 1e-6
NOISE_CHECK_LIMIT = 300


class BudgetError(Exception):
    """A budget that cannot be computed from its inputs."""


def ratios():
    """Every ratio n/m of unit devices with 1 <= n, m <= 8, once each, rising."""
    return sorted({Fraction(n, m) for n in range(1, LARGEST_UNITS + 1) for m in range(1, LARGEST_UNITS + 1)})


def units(weight):
    """Feedback and forward units (n, m) of a weight n/m in its lowest terms."""
    fraction = Fraction(weight).limit_denominator(LARGEST_UNITS)
    if fraction <= 0 or fraction.numerator > LARGEST_UNITS or fraction.denominator > LARGEST_UNITS:
        raise BudgetError(f"the feedback weight {weight} is no ratio of at most {LARGEST_UNITS} unit devices")
    if abs(float(fraction) - float(weight)) > 1e-9:
        raise BudgetError(f"the feedback weight {weight} is no ratio of at most {LARGEST_UNITS} unit devices")
    return fraction.numerator, fraction.denominator


def resynthesise(prototype, weights):
    """The synthesis of the prototype with these feedback weights."""
    return synth.synthesise(prototype.denominator[::-1], prototype.numerator[::-1], [float(w) for w in weights])


def forward_units(weights):
    """Units of each OTA's forward copy; OTA n has no forward copy."""
    return [units(weight)[1] for weight in weights[:-1]] + [0]


def peak_modulation(synthesis, weights, full_scale, branch, upper=1.0):
    """Each OTA's peak output-pair modulation from DC to upper times fc, for a full-scale input.

    The node voltage drives m forward units, so one unit's current is the normalised node
    voltage over m; OTA n drives its feedback copy alone, of n units."""
    fc = model.cut_off(synthesis)
    frequency = np.linspace(fc * 1e-3, upper * fc, PEAK_POINTS)
    nodes, _ = model.response(synthesis, frequency, 1.0, boost=True)
    result = []
    for index, weight in enumerate(weights):
        feedback, forward = units(weight)
        per_unit = forward if index < len(weights) - 1 else feedback
        result.append(float(np.abs(nodes[:, index]).max()) / per_unit * full_scale / branch)
    return result


def supply_ua(design, weights, follower_top_na):
    """Supply current of the filter at the top tuning current, with the allowances of the design file."""
    ota = design["ota"]
    allowances = design["budget"]["allowances_ua"]
    branch = ota["branch_ua"]
    cores = 4 * branch + 2 * follower_top_na * 1e-3
    outputs = sum(sum(units(weight)) for weight in weights[:-1]) + units(weights[-1])[0] + 1
    boost = cores + 2 * 2 * branch
    integrators = len(weights) * cores + 2 * branch * outputs
    return integrators + boost + sum(allowances.values()), {"integrators": integrators, "boost": boost,
                                                            **{f"{name} (allowance)": value
                                                               for name, value in allowances.items()}}


def modulation_limit(thd_pct, modulation=0.35):
    """The modulation at which THD reaches its limit, from THD at a modulation, worst of every end given."""
    if not thd_pct:
        raise BudgetError("no THD estimate to set the modulation limit from")
    worst = max(thd_pct)
    if not worst > 0:
        raise BudgetError(f"a THD of {worst!r} cannot set a modulation limit")
    return modulation * math.sqrt(THD_LIMIT_PCT / worst)


def line(name, value, limit, sense, unit, note=""):
    if sense not in ("at least", "at most"):
        raise BudgetError(f"a line is 'at least' or 'at most', not {sense!r}")
    holds = value >= limit if sense == "at least" else value <= limit
    return {"name": name, "value": value, "limit": limit, "sense": sense, "unit": unit, "pass": bool(holds),
            "note": note}


def worst(values):
    """The key of the least value of a mapping; the first of equals."""
    if not values:
        raise BudgetError("nothing to pick the worst of")
    return min(values, key=lambda key: values[key])


def largest(values):
    """The key of the greatest value of a mapping; the first of equals."""
    if not values:
        raise BudgetError("nothing to pick the largest of")
    return max(values, key=lambda key: values[key])


# Capacitors and noise of a set of weights

def capacitors_pf(synthesis, weights, unit_gm, unit_hz):
    """C_k of every node, in pF, with OTA k's forward copy of m_k units of Gm unit_gm.

    Node k's voltage is scaled by the units of the OTA that senses it, so that the model's unit
    Gm is every forward copy's: C_k = tau_k m_k Gm / (2 pi unit_hz), with OTA n counted by its
    feedback units."""
    forward = forward_units(weights)
    gms = [forward[k] * unit_gm if forward[k] else units(weights[k])[0] * unit_gm for k in range(len(weights))]
    return [tau * gm / (2 * math.pi * unit_hz) * 1e12 for tau, gm in zip(synthesis.tau, gms)]


def noise_sources(weights, shared, own):
    """The model's shared and own densities per OTA, and its unit counts, from one unit copy's.

    The normalised forward copy of OTA k is m_k units, so a unit's current is 1/m_k of it:
    shared and own densities in the model's units are m_k squared times a unit's."""
    order = len(weights)
    scales, forward, feedback = [], [], []
    for index, weight in enumerate(weights):
        n, m = units(weight)
        per_unit = m if index < order - 1 else n
        scales.append(per_unit ** 2)
        feedback.append(n)
        if index < order - 1:
            forward.append(m)
    shared_pairs = [(scale * shared[0], scale * shared[1]) for scale in scales]
    own_pairs = [(scale * own[0], scale * own[1]) for scale in scales]
    return shared_pairs, own_pairs, model.Copies(forward=tuple(forward), feedback=tuple(feedback))


def node_loading(weights, results):
    """The conductance of every feedback unit on node 1 over OTA 1's forward Gm, per corner and
    setting: each unit is one output pair, so one output's conductance on each side."""
    feedback_units = sum(units(weight)[0] for weight in weights)
    forward = units(weights[0])[1]
    return {(name, setting): feedback_units * figure.output_conductance / (forward * figure.gm)
            for name, settings in results.items() for setting, figure in settings.items()}


def mim_area_um2(capacitors_pf):
    """The MIM area of a capacitor of each value on each side of its node."""
    return 2 * sum(capacitors_pf) * 1e-12 / MIM_F_PER_UM2


def between(results, gm, name):
    """A figure of the OTA at a Gm, in log-log between the low and top settings, the nearer beyond them."""
    low, top = results["low"], results["top"]
    if not low.gm < top.gm:
        raise BudgetError(f"the low setting's Gm {low.gm:.3g} S is not below the top setting's {top.gm:.3g} S")
    fraction = min(max(math.log(gm / low.gm) / math.log(top.gm / low.gm), 0.0), 1.0)
    first, second = getattr(low, name), getattr(top, name)
    if not (0 < first < math.inf and 0 < second < math.inf):
        return first if fraction < 0.5 else second
    return math.exp((1 - fraction) * math.log(first) + fraction * math.log(second))


def density_at(results, gm):
    """White and flicker of the shared and own parts at a Gm, between the low and top settings in
    log-log; beyond them the nearer setting stands, and the second value says so."""
    low, top = results["low"], results["top"]
    if not low.gm < top.gm:
        raise BudgetError(f"the low setting's Gm {low.gm:.3g} S is not below the top setting's {top.gm:.3g} S")
    inside = low.gm <= gm <= top.gm
    fraction = min(max(math.log(gm / low.gm) / math.log(top.gm / low.gm), 0.0), 1.0)

    def blend(a, b):
        if a <= 0 or b <= 0:
            return (1 - fraction) * a + fraction * b
        return math.exp((1 - fraction) * math.log(a) + fraction * math.log(b))

    shared = (blend(low.shared.white, top.shared.white), blend(low.shared.flicker, top.shared.flicker))
    own = (blend(low.own.white, top.own.white), blend(low.own.flicker, top.own.flicker))
    return shared, own, inside


def dynamic_range(synthesis, weights, full_scale, shared, own, cutoff_hz, allowance_db):
    """DR in dB of a full-scale input over the output noise from 1 Hz to the cut-off, boost on,
    less the noise allowance of the cells not built yet."""
    fc = model.cut_off(synthesis)
    shared_pairs, own_pairs, counts = noise_sources(weights, shared, own)
    noise = model.rms_noise(synthesis, cutoff_hz / fc, shared_pairs, own_pairs, counts, boost=True)
    signal = model.full_scale_rms(synthesis, full_scale, boost=True)
    return model.dynamic_range_db(signal, noise) - allowance_db


# The weight search

def evaluate(prototype, weights, context):
    """Full scale, supply, capacitors and the dynamic range at the search's case for one set of weights."""
    synthesis = resynthesise(prototype, weights)
    peaks = peak_modulation(synthesis, weights, 1.0, context["branch"])
    full_scale = context["modulation_limit"] / max(peaks)
    supply, _ = supply_ua(context["design"], weights, context["follower_top_na"])
    capacitors = capacitors_pf(synthesis, weights, context["unit_gm"], context["unit_hz"])
    shared, own = context["search_noise"]
    dr = dynamic_range(synthesis, weights, full_scale, shared, own, context["search_cutoff_hz"],
                       context["allowance_db"])
    return {"weights": list(weights), "synthesis": synthesis, "full_scale": full_scale, "supply_ua": supply,
            "smallest_pf": min(capacitors), "dr_db": dr, "peaks": peaks}


def acceptable(trial, context):
    return (trial["supply_ua"] <= context["supply_limit_ua"]
            and trial["smallest_pf"] >= context["parasitic_pf"] / context["parasitic_share"])


def search(prototype, context, passes=SEARCH_PASSES):
    """Weights F_1 to F_(n-1) from ratios of unit devices, F_n = 1, in coordinate passes: each free
    weight in turn takes the ratio that gives the highest dynamic range within the supply and the
    capacitor limit. Returns the best trial and the number of trials."""
    order = len(prototype.tau)
    best = evaluate(prototype, [Fraction(1)] * order, context)
    if not acceptable(best, context):
        best["refused"] = True
    count = 1
    candidates = ratios()
    for _ in range(passes):
        for index in range(order - 1):
            for value in candidates:
                if value == best["weights"][index]:
                    continue
                weights = list(best["weights"])
                weights[index] = value
                trial = evaluate(prototype, weights, context)
                count += 1
                if acceptable(trial, context) and (best.get("refused") or trial["dr_db"] > best["dr_db"]):
                    best = trial
    return best, count


# The budget

def cap_factors(limits):
    """The MIM capacitance of each corner over its typical value."""
    factors = {"wcs": 1.1, "bcs": 0.9}
    return {corner["name"]: factors.get(corner.get("cap"), 1.0) for corner in limits.get("corner", [])}


def spec_limit(limits, name, key):
    """A limit of the specification's row, by the row's name."""
    for row in limits.get("spec", []):
        if row.get("name") == name:
            value = row.get(key)
            if isinstance(value, bool) or not isinstance(value, (int, float)):
                raise BudgetError(f"the specification's row {name} has no number '{key}'")
            return float(value)
    raise BudgetError(f"the specification has no row {name}")


def compute(design, prototype, sizing_record, noise_results, limits, headroom_margins, operating, parameters,
            output_currents, leakage, swing):
    """Every line of the budget, as the JSON object that fosic budget prints. operating holds the
    sized OTA at every corner, parameters the kit's mismatch parameters, output_currents the
    headroom runs' currents out of each output, and leakage the hottest run of an off reset
    switch across the full-scale swing in V."""
    ota = design["ota"]
    budget = design["budget"]
    declared = design["filter"]["full_scale_na"] * 1e-9
    cutoffs = [value * 1e3 for value in design["filter"]["cutoffs_khz"]]
    corners = sizing_record["corners"]
    thd = [corners[name][f"thd_{end}_pct"] for name in corners for end in ("low", "top")]
    if any(value is None for value in thd):
        raise BudgetError("the sizing has no THD estimate at some corner, so no modulation limit")
    nominal_gm = corners["tt"]["gm_nominal_us"] * 1e-6
    fc = model.cut_off(prototype)
    capacitance = cap_factors(limits)
    missing = sorted(set(corners) - set(noise_results))
    if missing:
        raise BudgetError(f"no noise runs at {', '.join(missing)}")

    def needed_gm(corner, cutoff):
        return nominal_gm * cutoff / 100e3 * capacitance.get(corner, 1.0)

    search_corner, search_cutoff = budget["search_corner"], budget["search_cutoff_khz"] * 1e3
    shared, own, _ = density_at(noise_results[search_corner], needed_gm(search_corner, search_cutoff))
    context = {
        "design": design, "branch": ota["branch_ua"] * 1e-6,
        "modulation_limit": modulation_limit(thd, ota["full_scale_modulation"]),
        "follower_top_na": ota["follower_range_na"][1],
        "unit_gm": nominal_gm, "unit_hz": 100e3 / fc,
        "search_noise": (shared, own), "search_cutoff_hz": search_cutoff,
        "allowance_db": budget["noise_allowance_db"],
        "supply_limit_ua": budget["supply_ua"],
        "parasitic_pf": budget["node_parasitic_pf"], "parasitic_share": budget["parasitic_share"],
    }

    # unit weights beside the chosen ones
    unit = evaluate(prototype, [Fraction(1)] * prototype.order, context)
    chosen, trials = search(prototype, context)
    weights = chosen["weights"]
    synthesis = chosen["synthesis"]

    # full scale against the passband peaks, and the equalised weights' full scale
    peaks = peak_modulation(synthesis, weights, declared, context["branch"])
    unit_peaks = peak_modulation(prototype, [Fraction(1)] * prototype.order, 1.0, context["branch"])
    equalised = context["modulation_limit"] / unit_peaks[-1]
    frequency = OUT_OF_BAND * model.cut_off(synthesis)
    nodes, _ = model.response(synthesis, [frequency], 1.0, boost=True)
    out_of_band = [float(abs(nodes[0, index])) / (units(w)[1] if index < len(weights) - 1 else units(w)[0])
                   * declared / context["branch"] for index, w in enumerate(weights)]

    # dynamic range at every corner and cut-off
    dr = {}
    outside = []
    for name in corners:
        dr[name] = {}
        for cutoff in cutoffs:
            shared, own, inside = density_at(noise_results[name], needed_gm(name, cutoff))
            if not inside:
                outside.append(f"{name} at {cutoff * 1e-3:g} kHz")
            dr[name][f"{cutoff * 1e-3:g}"] = dynamic_range(synthesis, weights, declared, shared, own, cutoff,
                                                           budget["noise_allowance_db"])
    worst_case = {(name, key): value for name, values in dr.items() for key, value in values.items()}
    worst_name, worst_key = worst(worst_case)

    # excess phase at the search case, from the OTA's poles at the two settings
    pole_hz = between(noise_results[search_corner], needed_gm(search_corner, search_cutoff), "pole_hz")
    pole_limit = EXCESS_POLE_FC * search_cutoff
    unit_hz = search_cutoff / model.cut_off(synthesis)
    excess_ripple = model.ripple_pct(synthesis, poles=pole_hz / unit_hz, boost=False)

    # output conductance on node 1, and the capacitors' MIM area
    loading = node_loading(weights, noise_results)
    loaded_name, loaded_setting = max(loading, key=loading.get)
    feedback_units = sum(units(weight)[0] for weight in weights)
    capacitors = capacitors_pf(synthesis, weights, nominal_gm, context["unit_hz"])
    mim_area = mim_area_um2(capacitors)

    # headroom at the design file's vcm and vcp, and the pair that would give the most
    bias = design["bias"]
    least = headroom.worst(headroom_margins, design, bias["vcm"], bias["vcp_below_vdd"])
    tightest = min(least, key=lambda name: least[name][0])
    best_vcm, best_vcp, best_margin = headroom.best(headroom_margins, design)

    # tuning through the replica servo at every corner
    missing = sorted(set(corners) - set(operating))
    if missing:
        raise BudgetError(f"no operating point of the OTA at {', '.join(missing)}")
    try:
        reaches = {name: tuning.reach(operating[name], design, parameters, nominal_gm, capacitance.get(name, 1.0))
                   for name in corners}
        span = (spec_limit(limits, "fc_low_khz", "max") * 1e3, spec_limit(limits, "fc_high_khz", "min") * 1e3)
        tuning_items = tuning.margins(design, reaches, span)
        tightest_item, tuning_margin = tuning.least(tuning_items)
    except (tuning.TuningError, mismatch.MismatchError) as error:
        raise BudgetError(f"tuning: {error}") from None
    ends = {name: {"fc_low_khz": found["codes"][0]["low"], "fc_high_khz": found["codes"][-1]["high"],
                   "fc_low_error_khz": found["codes"][0]["low_error"],
                   "fc_high_error_khz": found["codes"][-1]["high_error"]} for name, found in reaches.items()}
    ends = {name: {key: None if value is None else value * 1e-3 for key, value in values.items()}
            for name, values in ends.items()}

    # ripple under mismatch at the matching cases
    ripple_limit = spec_limit(limits, "gd_ripple_mc_pct", "max")
    slopes = tuning.sensitivities(synthesis, weights)
    matched = {}
    try:
        for name, cutoff in MATCHING_CASES:
            matched[f"{name} {cutoff * 1e-3:g}"] = tuning.matching(operating[name], design, parameters, synthesis,
                                                                   weights, cutoff, nominal_gm,
                                                                   capacitance.get(name, 1.0), slopes)
    except (tuning.TuningError, mismatch.MismatchError) as error:
        raise BudgetError(f"matching: {error}") from None
    worst_match = largest({key: found["ripple_3sigma_pct"] for key, found in matched.items()})

    # common-mode range of each node's CMFB against the imbalance of the outputs on the node
    try:
        imbalance = common_mode.systematic(output_currents, design, bias["vcm"], bias["vcp_below_vdd"])
        per_node = common_mode.node_units(weights)
        needed = {}
        for name in corners:
            sigmas = tuning.device_sigmas(operating[name], parameters)
            sigma = common_mode.random_sigma(sigmas.p_source, sigmas.mirror_unit, context["branch"])
            needed[name] = [common_mode.required_range(count, imbalance[name], sigma) for count in per_node]
    except (common_mode.CommonModeError, mismatch.MismatchError) as error:
        raise BudgetError(f"common-mode range: {error}") from None
    cmfb_range = budget["cmfb_range_na"] * 1e-9
    widest_name, widest_node = largest({(name, node): value for name, values in needed.items()
                                        for node, value in enumerate(values, start=1)})

    # recovery threshold against the full scale, the stability edges and the switch leakage
    found = recovery.edges(synthesis)
    upper = {ota: edge for ota, edge in recovery.edges(synthesis, bound=UPPER_EDGE_BOUND).items() if edge}
    falling = recovery.highest_edge(found)
    rising = min(upper.items(), key=lambda item: item[1].gm) if upper else None
    floor, top = (value * 1e-9 for value in ota["follower_range_na"])
    settings = {"low": (0, floor), "top": (tuning.CODES - 1, top)}
    try:
        detector = threshold.check(design)["threshold"]
        crossings = {}
        for name in corners:
            for setting, (code, follower) in settings.items():
                if falling:
                    crossings[f"{name} {setting}, OTA {falling[0]} falling to {falling[1].gm:.3f}"] = \
                        threshold.edge_modulation(operating[name], code, follower, falling[1].gm)
                if rising:
                    crossing = threshold.rising_edge_modulation(operating[name], code, follower, rising[1].gm)
                    if crossing is not None:
                        crossings[f"{name} {setting}, OTA {rising[0]} rising to {rising[1].gm:.3f}"] = crossing
        lowest_gm = min(needed_gm(name, min(cutoffs)) for name in corners)
        leakage_share = threshold.leakage_ratio(leakage.across, lowest_gm, swing)
    except threshold.ThresholdError as error:
        raise BudgetError(f"recovery threshold: {error}") from None
    factors = {"full scale": detector / max(peaks), "full scale at 1.5 fc": detector / max(out_of_band),
               "switch leakage": 1 / leakage_share}
    if crossings:
        first = worst(crossings)
        factors[f"edge at {first}"] = crossings[first] / detector
    tightest_factor = worst(factors)

    supply, parts = supply_ua(design, weights, ota["follower_range_na"][1])
    lines = [
        line("supply", supply, budget["supply_ua"], "at most", "uA",
             "allowances for the cells not built yet: " + ", ".join(f"{k} {v:g} uA" for k, v in
                                                                     design["budget"]["allowances_ua"].items())),
        line("full_scale", declared * 1e9, chosen["full_scale"] * 1e9, "at most", "nA",
             f"declared against what the modulation limit {context['modulation_limit']:.3f} allows"),
        line("feedback_weights", 20 * math.log10(equalised / declared), 3.0, "at most", "dB",
             "declared full scale below the equalised weights' one"),
        line("dynamic_range", worst_case[worst_name, worst_key], budget["dynamic_range_db"], "at least", "dB",
             f"worst at {worst_name} and {worst_key} kHz"
             + (f"; noise taken at the nearer tuning end for {', '.join(outside)}" if outside else "")),
        line("excess_phase", pole_hz * 1e-6, pole_limit * 1e-6, "at least", "MHz",
             f"OTA schematic at {search_corner} and {search_cutoff * 1e-3:g} kHz, between the two settings; "
             f"{excess_ripple:.2f}% ripple in the model with that pole"),
        line("output_conductance", 100 * loading[loaded_name, loaded_setting], OUTPUT_CONDUCTANCE_PCT, "at most", "%",
             f"{feedback_units} feedback units on node 1 against OTA 1's Gm, worst at {loaded_name}, "
             f"{loaded_setting} setting"),
        line("headroom", least[tightest][0], HEADROOM_V, "at least", "V",
             f"{least[tightest][1]} at {tightest}, vcm {bias['vcm']:g} V, vcp {bias['vcp_below_vdd']:g} V below vdd; "
             f"vcm {best_vcm:g} V and vcp {best_vcp:g} V below vdd would give {best_margin:.3f} V"),
        line("capacitors", budget["node_parasitic_pf"] / min(capacitors), budget["parasitic_share"], "at most", "",
             f"node parasitic allowance over the smallest C_k ({min(capacitors):.3g} pF); "
             f"MIM area {mim_area:.0f} um^2"),
        line("tuning", tuning_margin, 0.0, "at least", "%",
             f"least margin of the bands, overlaps of {tuning.OVERLAP_PCT:g}% and follower range, with the "
             f"replica's three-sigma errors: {tightest_item}; "
             f"{sum(value < 0 for value in tuning_items.values())} of {len(tuning_items)} items fail"),
        line("matching", matched[worst_match]["ripple_3sigma_pct"], ripple_limit, "at most", "%",
             f"three-sigma ripple estimate at {worst_match} kHz, {matched[worst_match]['copy_sigma_pct']:.2f}% "
             f"per copy and {matched[worst_match]['gm_sigma_pct']:.2f}% per Gm (one sigma); most from "
             f"{matched[worst_match]['largest']}"),
        line("common_mode_range", cmfb_range / needed[widest_name][widest_node - 1], 2.0, "at least", "",
             f"each CMFB's {budget['cmfb_range_na']:g} nA a side over the summed imbalance of node {widest_node} at "
             f"{widest_name}, {needed[widest_name][widest_node - 1] * 1e9:.3g} nA ({per_node[widest_node - 1]} unit output pairs, "
             f"{imbalance[widest_name] * 1e9:+.3g} nA each at rest and three sigma of mismatch)"),
        line("recovery_threshold", factors[tightest_factor], 1.0, "at least", "",
             f"least factor, {tightest_factor}: threshold {detector:g} over the full scale's peak modulation "
             f"{max(peaks):.3f} up to fc and {max(out_of_band):.3f} at 1.5 fc; "
             + (f"least edge modulation {crossings[first]:.3f} ({first}); " if crossings else "no edge reached; ")
             + f"leakage {abs(leakage.across) * 1e15:.3g} fA at {leakage.where}, {leakage_share:.2g} of 0.1% "
               f"of the node's signal current"),
    ]
    return {
        "feedback": [float(w) for w in weights],
        "feedback_units": [list(units(w)) for w in weights],
        "full_scale_na": declared * 1e9,
        "full_scale_allowed_na": chosen["full_scale"] * 1e9,
        "modulation_limit": context["modulation_limit"],
        "peak_modulation": peaks,
        "peak_modulation_oob": out_of_band,
        "stability_edge": [edge.gm if edge else None for _, edge in sorted(found.items())],
        "dr_db": dr,
        "idd_ua": supply,
        "idd_parts_ua": parts,
        "capacitors_pf": capacitors,
        "mim_area_um2": mim_area,
        "excess_pole_mhz": pole_hz * 1e-6,
        "excess_phase_ripple_pct": excess_ripple,
        "output_conductance_pct": 100 * loading[loaded_name, loaded_setting],
        "headroom_v": {name: value for name, (value, _) in least.items()},
        "vcm_v": bias["vcm"],
        "best_bias_v": {"vcm": best_vcm, "vcp_below_vdd": best_vcp, "headroom": best_margin},
        "tuning": {name: {"ends_khz": ends[name],
                          "codes_khz": [{key: None if value is None else value * 1e-3 for key, value in code.items()}
                                        for code in found_reach["codes"]],
                          "followers_na": found_reach["followers_na"],
                          "replica_error_pct": {key: 100 * value for key, value in found_reach["errors"].items()},
                          "failing": sorted(item for item, value in tuning_items.items()
                                            if value < 0 and item.startswith(f"{name} "))}
                   for name, found_reach in reaches.items()},
        "matching": matched,
        "recovery": {"threshold": detector, "edge_modulation": crossings,
                     "upper_edge": [upper[ota].gm if ota in upper else None for ota in range(1, len(weights) + 1)],
                     "leakage_fa": leakage.across * 1e15, "leakage_at": leakage.where,
                     "leakage_share": leakage_share},
        "common_mode_na": {name: {"imbalance_per_pair": imbalance[name] * 1e9,
                                  "required_per_node": [value * 1e9 for value in needed[name]]} for name in needed},
        "unit_weights": {"full_scale_allowed_na": unit["full_scale"] * 1e9, "dr_db": unit["dr_db"],
                         "supply_ua": unit["supply_ua"], "smallest_pf": unit["smallest_pf"]},
        "chosen_search_dr_db": chosen["dr_db"],
        "search": {"corner": search_corner, "cutoff_khz": search_cutoff * 1e-3, "trials": trials},
        "lines": lines,
    }


# Inputs

BUDGET_KEYS = {"supply_ua": "positive", "dynamic_range_db": "positive", "noise_allowance_db": "non-negative",
               "cmfb_range_na": "positive",
               "node_parasitic_pf": "non-negative", "parasitic_share": "fraction", "search_cutoff_khz": "positive"}


def check(design):
    """The design file's [filter] and [budget] tables, with every value in range."""
    def number(table, key, where, kind):
        value = table.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise BudgetError(f"{where}: '{key}' must be a finite number, not {value!r}")
        if (kind == "positive" and not value > 0) or (kind == "non-negative" and not value >= 0) \
                or (kind == "fraction" and not 0 < value <= 1):
            raise BudgetError(f"{where}: '{key}' = {value} must be {kind.replace('fraction', 'above 0 and at most 1')}")
        return float(value)

    filter_table, budget = design.get("filter"), design.get("budget")
    if not isinstance(filter_table, dict):
        raise BudgetError("the [filter] table is missing")
    if not isinstance(budget, dict):
        raise BudgetError("the [budget] table is missing")
    number(filter_table, "full_scale_na", "[filter]", "positive")
    cutoffs = filter_table.get("cutoffs_khz")
    if not isinstance(cutoffs, list) or not cutoffs:
        raise BudgetError("[filter]: 'cutoffs_khz' must be a list of cut-offs")
    for value in cutoffs:
        number({"cutoffs_khz": value}, "cutoffs_khz", "[filter]", "positive")
    for key, kind in BUDGET_KEYS.items():
        number(budget, key, "[budget]", kind)
    if not isinstance(budget.get("search_corner"), str):
        raise BudgetError("[budget]: 'search_corner' must name a corner")
    allowances = budget.get("allowances_ua")
    if not isinstance(allowances, dict) or not allowances:
        raise BudgetError("[budget.allowances_ua] must list the allowances of the cells not built yet")
    for key in allowances:
        number(allowances, key, "[budget.allowances_ua]", "non-negative")
    try:
        tuning.check(design)
        threshold.check(design)
    except (tuning.TuningError, threshold.ThresholdError) as error:
        raise BudgetError(str(error)) from None


def noise_check_pct(synthesis, weights, shared, own, cutoff_hz, folder):
    """The model's rms output noise against an ngspice noise run of the ideal netlist with the
    same noise currents, in percent of the latter."""
    fc = model.cut_off(synthesis)
    shared_pairs, own_pairs, counts = noise_sources(weights, shared, own)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(ideal.noise_netlist(synthesis, cutoff_hz / fc, NOISE_CHECK_GM, "the budget",
                                                       shared_pairs, own_pairs, counts))
    try:
        tables.run_ngspice(folder, tables.kit_folder(), limit=NOISE_CHECK_LIMIT)
    except tables.TablesError as error:
        raise BudgetError(f"the noise check did not run: {error}") from None
    simulated = ideal.read_noise_total(folder / ideal.NOISE_TOTAL)
    summed = model.rms_noise(synthesis, cutoff_hz / fc, shared_pairs, own_pairs, counts, boost=True)
    return 100 * (summed - simulated) / simulated


# Runs and the report

def run(design_path, build, limits_path, jobs=2):
    """The budget of a design from its sizing in build: OTA noise at every corner, the weight
    search, every line, and the check of the noise sum in ngspice."""
    import tomllib
    from . import design as designs, noise, sizing, xschem
    from .cli import kit_root

    loaded = designs.load(design_path)
    check(loaded)
    prototype = synth.from_design(designs.load_prototype(design_path))
    build = Path(build)
    sizing_path = build / loaded["name"] / sizing.FILE
    try:
        record = json.loads(sizing_path.read_text())
    except (OSError, ValueError) as error:
        raise BudgetError(f"{sizing_path}: no sizing to budget ({error}); run fosic size first") from None
    sized = designs.sized(loaded, sizing.read_devices(sizing_path))
    with open(limits_path, "rb") as handle:
        limits = tomllib.load(handle)

    # the OTA's noise, on the netlist of its schematic
    folder = build / loaded["name"] / "budget"
    if folder.exists():
        shutil.rmtree(folder)
    xschem.write_ota(sized, folder / "xschem", source=Path(design_path).as_posix())
    netlist = xschem.netlist(folder / "xschem" / f"{xschem.CELL}.sch", folder / "ota.spice", kit_root(loaded["kit"]))
    corners = noise.read_corners(limits_path)
    results = noise.ota_noise(sized, netlist, corners, folder / "noise", jobs=jobs, source=Path(design_path).as_posix())

    # headroom with every node swinging by the full scale that the modulation limit allows
    thd = [entry[f"thd_{end}_pct"] for entry in record["corners"].values() for end in ("low", "top")]
    if any(value is None for value in thd):
        raise BudgetError("the sizing has no THD estimate at some corner, so no modulation limit")
    limit = modulation_limit(thd, loaded["ota"]["full_scale_modulation"])
    swings = {corner.name: limit * loaded["ota"]["branch_ua"] * 1e-6 / results[corner.name]["low"].gm
              for corner in corners}
    margins, currents = headroom.run(sized, netlist, corners, swings, folder / "headroom", jobs=jobs,
                                     source=Path(design_path).as_posix())

    try:
        parameters = mismatch.read_parameters(kit_root(loaded["kit"]))
        operating = tuning.operating_points(sized, sizing.read_corners(limits_path, build / "tables"))
    except (mismatch.MismatchError, tuning.TuningError, sizing.SizingError) as error:
        raise BudgetError(str(error)) from None
    try:
        leakage, _ = threshold.hot_leakage(sized, limits_path, max(swings.values()), folder / "leakage",
                                           kit=kit_root(loaded["kit"]))
    except threshold.ThresholdError as error:
        raise BudgetError(f"recovery threshold: {error}") from None
    budget = compute(sized, prototype, record, results, limits, margins, operating, parameters, currents,
                     leakage, max(swings.values()))
    search = budget["search"]
    weights = [Fraction(value).limit_denominator(LARGEST_UNITS) for value in budget["feedback"]]
    nominal = record["corners"]["tt"]["gm_nominal_us"] * 1e-6
    gm = nominal * search["cutoff_khz"] / 100 * cap_factors(limits).get(search["corner"], 1.0)
    shared, own, _ = density_at(results[search["corner"]], gm)
    budget["noise_check_pct"] = noise_check_pct(resynthesise(prototype, weights), weights, shared, own,
                                                search["cutoff_khz"] * 1e3, folder / "noise_check")
    return budget


def table(budget):
    """The budget as a Markdown report."""
    weights = ", ".join(f"{n}/{m}" for n, m in budget["feedback_units"])
    unit = budget["unit_weights"]
    lines = ["# Budget of the filter", "",
             "Generated by fosic size; do not edit.", "",
             "| line | value | limit | holds | note |", "|---|---|---|---|---|"]
    for item in budget["lines"]:
        lines.append(f"| {item['name']} | {item['value']:.4g} {item['unit']} | {item['sense']} {item['limit']:.4g} "
                     f"{item['unit']} | {'yes' if item['pass'] else 'no'} | {item['note']} |")
    lines += ["", f"Feedback weights F1 to F7: {weights} (feedback units over forward units), from "
              f"{budget['search']['trials']} trials at {budget['search']['corner']} and "
              f"{budget['search']['cutoff_khz']:g} kHz.", "",
              "| weights | full scale allowed (nA) | DR at the search case (dB) | supply (uA) | smallest C (pF) |",
              "|---|---|---|---|---|",
              f"| unit | {unit['full_scale_allowed_na']:.4g} | {unit['dr_db']:.4g} | {unit['supply_ua']:.4g} | "
              f"{unit['smallest_pf']:.3g} |",
              f"| chosen | {budget['full_scale_allowed_na']:.4g} | {budget['chosen_search_dr_db']:.4g} | "
              f"{budget['idd_ua']:.4g} | {min(budget['capacitors_pf']):.3g} |", "",
              f"Modulation limit {budget['modulation_limit']:.3f}; declared full scale {budget['full_scale_na']:.4g} nA; "
              f"noise sum against ngspice {budget['noise_check_pct']:+.2f}%.", "",
              "| OTA | peak modulation, DC to fc | at 1.5 fc | stability edge (Gm factor) | C (pF) |",
              "|---|---|---|---|---|"]
    for index, (peak, outside, edge, capacitor) in enumerate(zip(budget["peak_modulation"],
                                                                 budget["peak_modulation_oob"],
                                                                 budget["stability_edge"],
                                                                 budget["capacitors_pf"]), start=1):
        lines.append(f"| {index} | {peak:.3f} | {outside:.3f} | {'none' if edge is None else f'{edge:.4f}'} | "
                     f"{capacitor:.3g} |")
    cutoffs = list(next(iter(budget["dr_db"].values())))
    lines += ["", "| corner | " + " | ".join(f"DR at {key} kHz (dB)" for key in cutoffs) + " |",
              "|---|" + "---|" * len(cutoffs)]
    for corner, values in budget["dr_db"].items():
        lines.append(f"| {corner} | " + " | ".join(f"{values[key]:.1f}" for key in cutoffs) + " |")

    def khz(value):
        return "none" if value is None else f"{value:.1f}"

    lines += ["", "| corner | lowest fc (kHz) | with errors | highest fc (kHz) | with errors | follower at itune ends (nA) "
              "| replica error, three sigma (%) |", "|---|---|---|---|---|---|---|"]
    for corner, found in budget["tuning"].items():
        ends, followers, errors = found["ends_khz"], found["followers_na"], found["replica_error_pct"]
        lines.append(f"| {corner} | {khz(ends['fc_low_khz'])} | {khz(ends['fc_low_error_khz'])} | "
                     f"{khz(ends['fc_high_khz'])} | {khz(ends['fc_high_error_khz'])} | "
                     f"{khz(followers['low'])} to {khz(followers['high'])} | "
                     f"{errors['low']:.1f} to {errors['high']:.1f} |")
    lines += ["", "| corner | " + " | ".join(f"code {code} (kHz)" for code in range(tuning.CODES)) + " |",
              "|---|" + "---|" * tuning.CODES]
    for corner, found in budget["tuning"].items():
        lines.append(f"| {corner} | " + " | ".join(f"{khz(code['low_error'])} to {khz(code['high_error'])}"
                                                   for code in found["codes_khz"]) + " |")
    lines += ["", "| matching case | code | follower (nA) | mirror unit (%) | copy (%) | Gm (%) | ripple (%) | "
              "three-sigma ripple (%) |", "|---|---|---|---|---|---|---|---|"]
    for case, found in budget["matching"].items():
        lines.append(f"| {case} kHz | {found['code']} | {found['follower_na']:.3g} | "
                     f"{found['mirror_unit_sigma_pct']:.2f} | {found['copy_sigma_pct']:.2f} | "
                     f"{found['gm_sigma_pct']:.2f} | {found['ripple_pct']:.2f} | {found['ripple_3sigma_pct']:.1f} |")
    lines += ["", "| corner | imbalance of one output pair at rest (nA) | "
              + " | ".join(f"node {index} (nA)" for index in range(1, len(budget["feedback"]) + 1)) + " |",
              "|---|---|" + "---|" * len(budget["feedback"])]
    for corner, found in budget["common_mode_na"].items():
        lines.append(f"| {corner} | {found['imbalance_per_pair']:+.3g} | "
                     + " | ".join(f"{value:.3g}" for value in found["required_per_node"]) + " |")
    found = budget["recovery"]
    lines += ["", f"Detector threshold {found['threshold']:g}; off reset switch leakage {found['leakage_fa']:.3g} fA at "
              f"{found['leakage_at']}, {found['leakage_share']:.2g} of its allowance.", "",
              "| case | modulation at the edge |", "|---|---|"]
    lines += [f"| {case} | {value:.3f} |" for case, value in found["edge_modulation"].items()]
    lines += ["", "| supply part | uA |", "|---|---|"]
    lines += [f"| {name} | {value:.4g} |" for name, value in budget["idd_parts_ua"].items()]
    return "\n".join(lines) + "\n"


def as_json(budget):
    keys = ("feedback", "feedback_units", "full_scale_na", "modulation_limit", "peak_modulation",
            "peak_modulation_oob", "stability_edge", "dr_db", "idd_ua", "noise_check_pct", "lines")
    return json.dumps({key: budget[key] for key in keys} | {key: value for key, value in budget.items()
                                                           if key not in keys})
