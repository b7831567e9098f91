"""The filter's closed budget, one function per line, on the sized OTA's ngspice runs."""

import json
import math
import shutil
import tomllib
from dataclasses import dataclass, field
from fractions import Fraction
from pathlib import Path
from types import SimpleNamespace

import numpy as np

from . import (common_mode, design as designs, headroom, ideal, magic, mismatch, model, noise, ota, parasitics, phase,
               recovery, runner, sizing, synth, tables, thd, threshold, tuning, xschem)
from .common_mode import CommonModeError
from .headroom import HeadroomError
from .measure import MeasureError
from .mismatch import MismatchError
from .model import ModelError
from .ngspice import RunError
from .noise import NoiseError
from .runner import RunnerError
from .sizing import SizingError
from .tables import TablesError
from .threshold import ThresholdError
from .tools import ToolError, kit_root
from .tuning import TuningError
from .weights import LARGEST_UNITS, WeightError, as_fractions, forward_units, ratios, units

FILE = "budget.md"
JSON_FILE = "budget.json"

# The OTA's internal wiring capacitances from its extracted layout, which every budget deck carries

# Coordinate passes of the weight search, each trying every ratio on every free weight
SEARCH_PASSES = 2

# Frequencies at which the passband peaks are sought, from DC to fc and out to 1.5 fc
PEAK_POINTS = 400
OUT_OF_BAND = 1.5

# Limits of the lines that the specification does not give: the ripple that the excess phase may
# take, so that nominal ripple and mismatch share the specification's 5%, the headroom, the output
# conductance on node 1 in percent of Gm, and the kit's MIM capacitance per area (cap_cmim, typical)
EXCESS_RIPPLE_PCT = 2.0
HEADROOM_V = 0.2
OUTPUT_CONDUCTANCE_PCT = 1.0
MIM_F_PER_UM2 = 1.5e-15

# Stability edges above 1 are sought up to this Gm factor, for a pair whose gain expands
UPPER_EDGE_BOUND = 2.0

# The capacitor fit's case, kept at every corner and cut-off
FIT_CORNER = "tt"
FIT_CUTOFF_HZ = 100e3

# The cases of the matching line: corner and cut-off
MATCHING_CASES = (("tt", 100e3), ("ff_cold", 60e3))

# What stops one line or one case of a line, but never the whole budget
STOPS = (RunError, RunnerError, TablesError, SizingError, NoiseError, HeadroomError, TuningError, MismatchError,
         CommonModeError, ThresholdError, ModelError, WeightError, MeasureError)


class BudgetError(Exception):
    """A budget that cannot be computed from its inputs."""


def _quiet(message):
    pass


# Lines

def line(name, value, limit, sense, unit, note="", stopped=None):
    """One line; it holds when its value meets its limit and nothing under it stopped."""
    if sense not in ("at least", "at most"):
        raise BudgetError(f"a line is 'at least' or 'at most', not {sense!r}")
    stopped = dict(stopped or {})
    holds = value is not None and (value >= limit if sense == "at least" else value <= limit)
    if stopped:
        note = "; ".join(filter(None, [note, "stopped: " + "; ".join(f"{case}: {reason}"
                                                                       for case, reason in stopped.items())]))
    return {"name": name, "value": value, "limit": limit, "sense": sense, "unit": unit,
            "pass": bool(holds) and not stopped, "note": note, "stopped": stopped}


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


def spec_limit(limits, name, key):
    """A limit of the specification's row, by the row's name."""
    for row in limits.get("spec", []):
        if row.get("name") == name:
            value = row.get(key)
            if isinstance(value, bool) or not isinstance(value, (int, float)):
                raise BudgetError(f"the specification's row {name} has no number '{key}'")
            return float(value)
    raise BudgetError(f"the specification has no row {name}")


def cap_factors(limits):
    """The MIM capacitance of each corner over its typical value."""
    factors = {"wcs": 1.1, "bcs": 0.9}
    return {corner["name"]: factors.get(corner.get("cap"), 1.0) for corner in limits.get("corner", [])}


# Weights, swings and noise of the structure

def resynthesise(prototype, weights):
    """The synthesis of the prototype with these feedback weights."""
    return synth.synthesise(prototype.denominator[::-1], prototype.numerator[::-1], [float(w) for w in weights])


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


def out_of_band_modulation(synthesis, weights, full_scale, branch):
    """Each OTA's modulation at 1.5 fc for a full-scale input."""
    frequency = OUT_OF_BAND * model.cut_off(synthesis)
    nodes, _ = model.response(synthesis, [frequency], 1.0, boost=True)
    return [float(abs(nodes[0, index])) / (units(w)[1] if index < len(weights) - 1 else units(w)[0])
            * full_scale / branch for index, w in enumerate(weights)]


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


def capacitors_pf(synthesis, weights, unit_gm, unit_hz):
    """C_k of every node, in pF, with OTA k's forward copy of m_k units of Gm unit_gm.

    Node k's voltage is scaled by the units of the OTA that senses it, so that the model's unit
    Gm is every forward copy's: C_k = tau_k m_k Gm / (2 pi unit_hz), with OTA n counted by its
    feedback units."""
    forward = forward_units(weights)
    gms = [forward[k] * unit_gm if forward[k] else units(weights[k])[0] * unit_gm for k in range(len(weights))]
    return [tau * gm / (2 * math.pi * unit_hz) * 1e12 for tau, gm in zip(synthesis.tau, gms)]


def noise_sources(weights, shared, own):
    """The model's shared and own densities per OTA, and its unit counts, from one unit copy's,
    each a model.Spectrum or a pair (a, b) of a + b/f.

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

    def scaled(density, scale):
        if isinstance(density, model.Spectrum):
            return density.scaled(scale)
        return scale * density[0], scale * density[1]

    return ([scaled(shared, scale) for scale in scales], [scaled(own, scale) for scale in scales],
            model.Copies(forward=tuple(forward), feedback=tuple(feedback)))


def unit_spectra(results, gm):
    """The shared and own spectra of one unit copy at a Gm, between the corner's two settings, and
    whether the Gm lies between them."""
    frequency, shared, own, inside = noise.spectra_at(results, gm)
    return model.Spectrum(frequency, shared), model.Spectrum(frequency, own), inside


def node_loading(weights, results):
    """The conductance of every feedback unit on node 1 over OTA 1's forward Gm, per corner and
    setting: each unit is one output pair, so one output's conductance on each side."""
    feedback_units = sum(units(weight)[0] for weight in weights)
    forward = units(weights[0])[1]
    return {(name, setting): feedback_units * figure.output_conductance / (forward * figure.gm)
            for name, settings in results.items() for setting, figure in settings.items()}


def mim_area_um2(capacitors):
    """The MIM area of a capacitor of each value on each side of its node."""
    return 2 * sum(capacitors) * 1e-12 / MIM_F_PER_UM2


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
    noise_rms = model.rms_noise(synthesis, cutoff_hz / fc, shared_pairs, own_pairs, counts, boost=True)
    signal = model.full_scale_rms(synthesis, full_scale, boost=True)
    return model.dynamic_range_db(signal, noise_rms) - allowance_db


# The weight search

def evaluate(prototype, weights, context):
    """Full scale, supply, capacitors and the dynamic range at the search's case for one set of weights."""
    synthesis = resynthesise(prototype, weights)
    peaks = peak_modulation(synthesis, weights, 1.0, context["branch"])
    full_scale = context["modulation_limit"] / max(peaks)
    supply, _ = supply_ua(context["design"], weights, context["follower_top_na"])
    capacitors = capacitors_pf(synthesis, weights, context["unit_gm"], context["unit_hz"])
    dr = None
    if context["search_noise"] is not None:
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
    if best["dr_db"] is None:
        return best, count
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


# What the budget reads

@dataclass
class Evidence:
    """Everything the lines read: the design, its sizing and the runs of the sized OTA, by corner.
    A run that stopped leaves its reason in 'stopped' under (kind, corner) instead of a figure."""
    design: dict
    prototype: synth.Synthesis
    record: dict
    limits: dict
    corners: list
    noise: dict = field(default_factory=dict)
    thd: dict = field(default_factory=dict)
    margins: dict = field(default_factory=dict)
    currents: dict = field(default_factory=dict)
    operating: dict = field(default_factory=dict)
    parameters: dict | None = None
    leakage: object = None
    swing: float | None = None
    stopped: dict = field(default_factory=dict)

    def reasons(self, kind):
        """The corners at which runs of one kind stopped, with their reasons."""
        return {corner: reason for (found, corner), reason in self.stopped.items() if found == kind}


@dataclass
class Choice:
    """The weights and full scale that every line shares."""
    weights: list
    synthesis: synth.Synthesis
    modulation_limit: float
    modulation_cases: dict
    chosen: dict
    unit: dict
    trials: int
    nominal_gm: float
    unit_hz: float
    needed_gm: object
    stopped: dict
    fit: object = None  # the capacitor fit, or the reason that it stopped


def choose(evidence):
    """The modulation limit, and the feedback weights searched at the design file's case."""
    design, record = evidence.design, evidence.record
    ota, budget = design["ota"], design["budget"]
    corners = record["corners"]
    stopped = {}
    if "stopped" in corners.get("tt", {"stopped": "no tt corner"}):
        raise BudgetError(f"the sizing has no figures at tt ({corners.get('tt', {}).get('stopped', 'missing')}), "
                          "so no unit Gm for the capacitors")
    nominal_gm = corners["tt"]["gm_nominal_us"] * 1e-6
    capacitance = cap_factors(evidence.limits)

    def needed_gm(corner, cutoff):
        return nominal_gm * cutoff / 100e3 * capacitance.get(corner, 1.0)

    # modulation limit from the transients of every corner and setting
    cases = {}
    for name in evidence.corners:
        for setting in runner.SETTINGS:
            found = evidence.thd.get(name, {}).get(setting)
            if isinstance(found, thd.Limit):
                cases[f"{name} {setting}"] = found.modulation
            else:
                stopped[f"THD at {name} {setting}"] = evidence.stopped.get(("thd", name), "no transient") \
                    if found is None else found.reason
    if not cases:
        raise BudgetError("no corner or setting gives a modulation limit: "
                          + "; ".join(f"{case}: {reason}" for case, reason in stopped.items()))
    limit = min(cases.values())

    search_corner, search_cutoff = budget["search_corner"], budget["search_cutoff_khz"] * 1e3
    search_noise = None
    if search_corner in evidence.noise:
        shared, own, _ = unit_spectra(evidence.noise[search_corner], needed_gm(search_corner, search_cutoff))
        search_noise = (shared, own)
    else:
        stopped[f"weight search at {search_corner}"] = evidence.stopped.get(("noise", search_corner),
                                                                           "no noise run")
    fc = model.cut_off(evidence.prototype)
    context = {
        "design": design, "branch": ota["branch_ua"] * 1e-6, "modulation_limit": limit,
        "follower_top_na": ota["follower_range_na"][1], "unit_gm": nominal_gm, "unit_hz": 100e3 / fc,
        "search_noise": search_noise, "search_cutoff_hz": search_cutoff, "allowance_db": budget["noise_allowance_db"],
        "supply_limit_ua": budget["supply_ua"], "parasitic_pf": budget["node_parasitic_pf"],
        "parasitic_share": budget["parasitic_share"],
    }
    unit = evaluate(evidence.prototype, [Fraction(1)] * evidence.prototype.order, context)
    chosen, trials = search(evidence.prototype, context)
    return Choice(chosen["weights"], chosen["synthesis"], limit, cases, chosen, unit, trials, nominal_gm,
                  context["unit_hz"], needed_gm, stopped)


# One function per line; each returns the line and the details that the report prints

def supply_line(evidence, choice):
    design = evidence.design
    supply, parts = supply_ua(design, choice.weights, design["ota"]["follower_range_na"][1])
    note = "allowances for the cells not built yet: " + ", ".join(f"{k} {v:g} uA" for k, v in
                                                                  design["budget"]["allowances_ua"].items())
    return line("supply", supply, design["budget"]["supply_ua"], "at most", "uA", note), \
        {"idd_ua": supply, "idd_parts_ua": parts}


def full_scale_line(evidence, choice):
    declared = evidence.design["filter"]["full_scale_na"]
    tightest = worst(choice.modulation_cases)
    return line("full_scale", declared, choice.chosen["full_scale"] * 1e9, "at most", "nA",
                f"declared against what the modulation limit {choice.modulation_limit:.3f} ({tightest}) allows",
                choice.stopped), {}


def feedback_weights_line(evidence, choice):
    declared = evidence.design["filter"]["full_scale_na"] * 1e-9
    branch = evidence.design["ota"]["branch_ua"] * 1e-6
    unit_peaks = peak_modulation(evidence.prototype, [Fraction(1)] * evidence.prototype.order, 1.0, branch)
    equalised = choice.modulation_limit / unit_peaks[-1]
    return line("feedback_weights", 20 * math.log10(equalised / declared), 3.0, "at most", "dB",
                "declared full scale below the equalised weights' one"), {}


def dynamic_range_line(evidence, choice):
    design = evidence.design
    declared = design["filter"]["full_scale_na"] * 1e-9
    cutoffs = [value * 1e3 for value in design["filter"]["cutoffs_khz"]]
    stopped = evidence.reasons("noise")
    dr, outside = {}, []
    for name in evidence.corners:
        if name not in evidence.noise:
            continue
        dr[name] = {}
        for cutoff in cutoffs:
            try:
                shared, own, inside = unit_spectra(evidence.noise[name], choice.needed_gm(name, cutoff))
                if not inside:
                    outside.append(f"{name} at {cutoff * 1e-3:g} kHz")
                dr[name][f"{cutoff * 1e-3:g}"] = dynamic_range(choice.synthesis, choice.weights, declared, shared,
                                                               own, cutoff, design["budget"]["noise_allowance_db"])
            except STOPS as error:
                stopped[f"{name} at {cutoff * 1e-3:g} kHz"] = str(error)
    cases = {(name, key): value for name, values in dr.items() for key, value in values.items()}
    if not cases:
        return line("dynamic_range", None, design["budget"]["dynamic_range_db"], "at least", "dB", "", stopped), \
            {"dr_db": dr}
    name, key = worst(cases)
    return line("dynamic_range", cases[name, key], design["budget"]["dynamic_range_db"], "at least", "dB",
                f"worst at {name} and {key} kHz"
                + (f"; noise taken at the nearer tuning end for {', '.join(outside)}" if outside else ""),
                stopped), {"dr_db": dr}


def capacitor_fit(evidence, choice):
    """The capacitors fitted at tt and 100 kHz with the OTA's simulated Gm on every OTA, kept at
    every corner and cut-off."""
    if FIT_CORNER not in evidence.noise:
        raise BudgetError(f"no capacitor fit: {evidence.stopped.get(('noise', FIT_CORNER), 'no noise run')} "
                          f"at {FIT_CORNER}")
    shape = phase.at_gm(evidence.noise[FIT_CORNER], choice.needed_gm(FIT_CORNER, FIT_CUTOFF_HZ))
    return phase.fit_capacitors(choice.synthesis, shape, FIT_CUTOFF_HZ / model.cut_off(choice.synthesis))


def excess_phase_line(evidence, choice):
    cutoffs = [value * 1e3 for value in evidence.design["filter"]["cutoffs_khz"]]
    stopped = evidence.reasons("noise")
    fit = choice.fit
    if isinstance(fit, str):
        return line("excess_phase", None, EXCESS_RIPPLE_PCT, "at most", "%", "", {"capacitor fit": fit}), {}
    ripples, peaked = {}, []
    for name in evidence.corners:
        if name not in evidence.noise:
            continue
        for cutoff in cutoffs:
            case = f"{name} {cutoff * 1e-3:g}"
            try:
                shape = phase.at_gm(evidence.noise[name], choice.needed_gm(name, cutoff))
                ripples[case], own = phase.case_ripple_pct(choice.synthesis, shape,
                                                           cutoff / model.cut_off(choice.synthesis), fit.factors)
            except (phase.PhaseError,) + STOPS as error:
                stopped[case] = str(error)
                continue
            if not own:
                peaked.append(case)
    if not ripples:
        return line("excess_phase", None, EXCESS_RIPPLE_PCT, "at most", "%", "", stopped), {}
    case = largest(ripples)
    note = (f"group-delay ripple with the simulated Gm on every OTA, worst at {case} kHz, after the capacitor fit at "
            f"{FIT_CORNER} and {FIT_CUTOFF_HZ * 1e-3:g} kHz (from {fit.ripple_before:.2f}% to {fit.ripple_after:.2f}% "
            "there)")
    if peaked:
        note += (f"; the response peaks before it falls 3 dB at {', '.join(peaked)} kHz, so their ripple is taken "
                 "up to the ideal cut-off")
    return line("excess_phase", ripples[case], EXCESS_RIPPLE_PCT, "at most", "%", note, stopped), \
        {"excess_phase_ripple_pct": ripples, "excess_phase_peaked": peaked,
         "capacitor_fit": {"factors": list(fit.factors), "evaluations": fit.evaluations,
                           "ripple_before_pct": fit.ripple_before, "ripple_after_pct": fit.ripple_after,
                           "converged": fit.converged}}


def output_conductance_line(evidence, choice):
    stopped = evidence.reasons("noise")
    loading = node_loading(choice.weights, evidence.noise)
    if not loading:
        return line("output_conductance", None, OUTPUT_CONDUCTANCE_PCT, "at most", "%", "", stopped), {}
    name, setting = largest(loading)
    feedback_units = sum(units(weight)[0] for weight in choice.weights)
    return line("output_conductance", 100 * loading[name, setting], OUTPUT_CONDUCTANCE_PCT, "at most", "%",
                f"{feedback_units} feedback units on node 1 against OTA 1's Gm, worst at {name}, {setting} setting",
                stopped), {"output_conductance_pct": 100 * loading[name, setting]}


def headroom_line(evidence, choice):
    design = evidence.design
    bias = design["bias"]
    stopped = evidence.reasons("headroom")
    if not evidence.margins:
        return line("headroom", None, HEADROOM_V, "at least", "V", "", stopped), {"vcm_v": bias["vcm"]}
    least = headroom.worst(evidence.margins, design, bias["vcm"], bias["vcp_below_vdd"])
    tightest = worst({name: value for name, (value, _) in least.items()})
    best_vcm, best_vcp, best_margin = headroom.best(evidence.margins, design)
    return line("headroom", least[tightest][0], HEADROOM_V, "at least", "V",
                f"{least[tightest][1]} at {tightest}, vcm {bias['vcm']:g} V, vcp {bias['vcp_below_vdd']:g} V below "
                f"vdd; vcm {best_vcm:g} V and vcp {best_vcp:g} V below vdd would give {best_margin:.3f} V",
                stopped), \
        {"headroom_v": {name: value for name, (value, _) in least.items()}, "vcm_v": bias["vcm"],
         "best_bias_v": {"vcm": best_vcm, "vcp_below_vdd": best_vcp, "headroom": best_margin}}


def capacitors_line(evidence, choice):
    budget = evidence.design["budget"]
    capacitors = capacitors_pf(choice.synthesis, choice.weights, choice.nominal_gm, choice.unit_hz)
    stopped = {}
    if isinstance(choice.fit, str):
        stopped["capacitor fit"] = choice.fit
    else:
        capacitors = [value * factor for value, factor in zip(capacitors, choice.fit.factors)]
    area = mim_area_um2(capacitors)
    return line("capacitors", budget["node_parasitic_pf"] / min(capacitors), budget["parasitic_share"], "at most",
                "", f"node parasitic allowance over the smallest C_k ({min(capacitors):.3g} pF, after the capacitor "
                    f"fit); MIM area {area:.0f} um^2", stopped), {"capacitors_pf": capacitors, "mim_area_um2": area}


def tuning_line(evidence, choice):
    design, limits = evidence.design, evidence.limits
    capacitance = cap_factors(limits)
    stopped = evidence.reasons("operating")
    reaches = {}
    for name in evidence.corners:
        if name not in evidence.operating:
            continue
        try:
            reaches[name] = tuning.reach(evidence.operating[name], design, evidence.parameters, choice.nominal_gm,
                                         capacitance.get(name, 1.0))
        except STOPS as error:
            stopped[name] = str(error)
    span = (spec_limit(limits, "fc_low_khz", "max") * 1e3, spec_limit(limits, "fc_high_khz", "min") * 1e3)
    if not reaches:
        return line("tuning", None, 0.0, "at least", "%", "", stopped), {"tuning": {}}
    items = tuning.margins(design, reaches, span)
    tightest, margin = tuning.least(items)

    def khz(value):
        return None if value is None else value * 1e-3

    details = {}
    for name, found in reaches.items():
        codes = found["codes"]
        details[name] = {
            "ends_khz": {"fc_low_khz": khz(codes[0]["low"]), "fc_high_khz": khz(codes[-1]["high"]),
                         "fc_low_error_khz": khz(codes[0]["low_error"]),
                         "fc_high_error_khz": khz(codes[-1]["high_error"])},
            "codes_khz": [{key: khz(value) for key, value in code.items()} for code in codes],
            "followers_na": found["followers_na"],
            "replica_error_pct": {key: 100 * value for key, value in found["errors"].items()},
            "failing": sorted(item for item, value in items.items() if value < 0 and item.startswith(f"{name} "))}
    return line("tuning", margin, 0.0, "at least", "%",
                f"least margin of the bands, overlaps of {tuning.OVERLAP_PCT:g}% and follower range, with the "
                f"replica's three-sigma errors: {tightest}; "
                f"{sum(value < 0 for value in items.values())} of {len(items)} items fail", stopped), \
        {"tuning": details}


def matching_line(evidence, choice):
    limit = spec_limit(evidence.limits, "gd_ripple_mc_pct", "max")
    capacitance = cap_factors(evidence.limits)
    slopes = tuning.sensitivities(choice.synthesis, choice.weights)
    matched, stopped = {}, {}
    for name, cutoff in MATCHING_CASES:
        key = f"{name} {cutoff * 1e-3:g}"
        if name not in evidence.operating:
            stopped[key] = evidence.stopped.get(("operating", name), "no operating point")
            continue
        try:
            matched[key] = tuning.matching(evidence.operating[name], evidence.design, evidence.parameters,
                                           choice.synthesis, choice.weights, cutoff, choice.nominal_gm,
                                           capacitance.get(name, 1.0), slopes)
        except STOPS as error:
            stopped[key] = str(error)
    if not matched:
        return line("matching", None, limit, "at most", "%", "", stopped), {"matching": {}}
    case = largest({key: found["ripple_3sigma_pct"] for key, found in matched.items()})
    found = matched[case]
    return line("matching", found["ripple_3sigma_pct"], limit, "at most", "%",
                f"three-sigma ripple estimate at {case} kHz, {found['copy_sigma_pct']:.2f}% per copy and "
                f"{found['gm_sigma_pct']:.2f}% per Gm (one sigma); most from {found['largest']}", stopped), \
        {"matching": matched}


def common_mode_line(evidence, choice):
    design = evidence.design
    bias = design["bias"]
    branch = design["ota"]["branch_ua"] * 1e-6
    stopped = {**evidence.reasons("headroom"), **evidence.reasons("operating")}
    per_node = common_mode.node_units(choice.weights)
    present = {name: evidence.currents[name] for name in evidence.corners
               if name in evidence.currents and name in evidence.operating}
    if not present:
        return line("common_mode_range", None, 2.0, "at least", "", "", stopped), {"common_mode_na": {}}
    imbalance = common_mode.systematic(present, design, bias["vcm"], bias["vcp_below_vdd"])
    needed = {}
    for name in present:
        try:
            sigmas = tuning.device_sigmas(evidence.operating[name], evidence.parameters)
        except STOPS as error:
            stopped[name] = str(error)
            continue
        sigma = common_mode.random_sigma(sigmas.p_source, sigmas.mirror_unit, branch)
        needed[name] = [common_mode.required_range(count, imbalance[name], sigma) for count in per_node]
    if not needed:
        return line("common_mode_range", None, 2.0, "at least", "", "", stopped), {"common_mode_na": {}}
    name, node = largest({(name, node): value for name, values in needed.items()
                          for node, value in enumerate(values, start=1)})
    cmfb_range = design["budget"]["cmfb_range_na"] * 1e-9
    return line("common_mode_range", cmfb_range / needed[name][node - 1], 2.0, "at least", "",
                f"each CMFB's {design['budget']['cmfb_range_na']:g} nA a side over the summed imbalance of node "
                f"{node} at {name}, {needed[name][node - 1] * 1e9:.3g} nA ({per_node[node - 1]} unit output pairs, "
                f"{imbalance[name] * 1e9:+.3g} nA each at rest and three sigma of mismatch)", stopped), \
        {"common_mode_na": {name: {"imbalance_per_pair": imbalance[name] * 1e9,
                                   "required_per_node": [value * 1e9 for value in needed[name]]} for name in needed}}


def recovery_line(evidence, choice):
    design = evidence.design
    declared = design["filter"]["full_scale_na"] * 1e-9
    branch = design["ota"]["branch_ua"] * 1e-6
    cutoffs = [value * 1e3 for value in design["filter"]["cutoffs_khz"]]
    stopped = dict(evidence.reasons("operating"))
    peaks = peak_modulation(choice.synthesis, choice.weights, declared, branch)
    out_of_band = out_of_band_modulation(choice.synthesis, choice.weights, declared, branch)
    detector = threshold.check(design)["threshold"]

    # stability edges, below and above the nominal Gm
    found = recovery.edges(choice.synthesis)
    upper = {ota: edge for ota, edge in recovery.edges(choice.synthesis, bound=UPPER_EDGE_BOUND).items() if edge}
    falling = recovery.highest_edge(found)
    rising = min(upper.items(), key=lambda item: item[1].gm) if upper else None

    # the modulation at which the describing function reaches an edge, at both settings of every corner
    floor, top = (value * 1e-9 for value in design["ota"]["follower_range_na"])
    settings = {"low": (0, floor), "top": (tuning.CODES - 1, top)}
    crossings = {}
    for name in evidence.corners:
        if name not in evidence.operating:
            continue
        for setting, (code, follower) in settings.items():
            try:
                if falling:
                    crossings[f"{name} {setting}, OTA {falling[0]} falling to {falling[1].gm:.3f}"] = \
                        threshold.edge_modulation(evidence.operating[name], code, follower, falling[1].gm)
                if rising:
                    crossing = threshold.rising_edge_modulation(evidence.operating[name], code, follower,
                                                                rising[1].gm)
                    if crossing is not None:
                        crossings[f"{name} {setting}, OTA {rising[0]} rising to {rising[1].gm:.3f}"] = crossing
            except STOPS as error:
                stopped[f"{name} {setting}"] = str(error)

    # switch leakage against a node's signal current at the lowest Gm
    factors = {"full scale": detector / max(peaks), "full scale at 1.5 fc": detector / max(out_of_band)}
    leakage_share = None
    if evidence.leakage is None:
        stopped["switch leakage"] = evidence.stopped.get(("leakage", "hot"), "no leakage run")
    else:
        lowest_gm = min(choice.needed_gm(name, min(cutoffs)) for name in evidence.corners)
        leakage_share = threshold.leakage_ratio(evidence.leakage.across, lowest_gm, evidence.swing)
        factors["switch leakage"] = 1 / leakage_share if leakage_share > 0 else math.inf
    first = None
    if crossings:
        first = worst(crossings)
        factors[f"edge at {first}"] = crossings[first] / detector
    tightest = worst(factors)
    note = (f"least factor, {tightest}: threshold {detector:g} over the full scale's peak modulation "
            f"{max(peaks):.3f} up to fc and {max(out_of_band):.3f} at 1.5 fc; "
            + (f"least edge modulation {crossings[first]:.3f} ({first}); " if first else "no edge reached; "))
    if evidence.leakage is not None:
        note += (f"leakage {abs(evidence.leakage.across) * 1e15:.3g} fA at {evidence.leakage.where}, "
                 f"{leakage_share:.2g} of 0.1% of the node's signal current")
    details = {"threshold": detector, "edge_modulation": crossings,
               "upper_edge": [upper[ota].gm if ota in upper else None for ota in range(1, len(choice.weights) + 1)],
               "leakage_fa": None if evidence.leakage is None else evidence.leakage.across * 1e15,
               "leakage_at": None if evidence.leakage is None else evidence.leakage.where,
               "leakage_share": leakage_share}
    return line("recovery_threshold", factors[tightest], 1.0, "at least", "", note, stopped), {"recovery": details}


LINES = (("supply", "at most", "uA", supply_line), ("full_scale", "at most", "nA", full_scale_line),
         ("feedback_weights", "at most", "dB", feedback_weights_line),
         ("dynamic_range", "at least", "dB", dynamic_range_line),
         ("excess_phase", "at most", "%", excess_phase_line),
         ("output_conductance", "at most", "%", output_conductance_line),
         ("headroom", "at least", "V", headroom_line), ("capacitors", "at most", "", capacitors_line),
         ("tuning", "at least", "%", tuning_line), ("matching", "at most", "%", matching_line),
         ("common_mode_range", "at least", "", common_mode_line),
         ("recovery_threshold", "at least", "", recovery_line))


def _thd_at(case, modulation):
    """THD at a modulation between the steps of a case; None where no two steps span it."""
    try:
        return case.thd_at(modulation)
    except thd.ThdError:
        return None


def choice_details(evidence, choice):
    """The weights, the full scale and each OTA's swing and stability edge."""
    declared = evidence.design["filter"]["full_scale_na"] * 1e-9
    branch = evidence.design["ota"]["branch_ua"] * 1e-6
    found = recovery.edges(choice.synthesis)
    return {"feedback": [float(w) for w in choice.weights],
            "feedback_units": [list(units(w)) for w in choice.weights],
            "full_scale_na": declared * 1e9, "full_scale_allowed_na": choice.chosen["full_scale"] * 1e9,
            "modulation_limit": choice.modulation_limit, "modulation_cases": choice.modulation_cases,
            "peak_modulation": peak_modulation(choice.synthesis, choice.weights, declared, branch),
            "peak_modulation_oob": out_of_band_modulation(choice.synthesis, choice.weights, declared, branch),
            "stability_edge": [edge.gm if edge else None for _, edge in sorted(found.items())],
            "unit_weights": {"full_scale_allowed_na": choice.unit["full_scale"] * 1e9, "dr_db": choice.unit["dr_db"],
                             "supply_ua": choice.unit["supply_ua"], "smallest_pf": choice.unit["smallest_pf"]},
            "chosen_search_dr_db": choice.chosen["dr_db"],
            "search": {"corner": evidence.design["budget"]["search_corner"],
                       "cutoff_khz": evidence.design["budget"]["search_cutoff_khz"], "trials": choice.trials}}


def compute(evidence):
    """Every line of the budget, as the JSON object that fosic budget prints. A line that cannot be
    computed at all is written as failing with no value and the reason it stopped."""
    choice = choose(evidence)
    try:
        choice.fit = capacitor_fit(evidence, choice)
    except (BudgetError, phase.PhaseError) + STOPS as error:
        choice.fit = str(error)
    result = choice_details(evidence, choice)
    result["stopped_runs"] = {f"{kind} at {corner}": reason for (kind, corner), reason in evidence.stopped.items()}
    result["thd"] = {name: {setting: ({"modulation_limit": case.modulation, "thd_at_035_pct": _thd_at(case, 0.35),
                                       "law": case.law, "tones": len(case.steps),
                                       "quasi_static_at_035_pct": evidence.record["corners"].get(name, {})
                                       .get(f"thd_{'low' if setting == 'low' else 'top'}_pct")}
                                      if isinstance(case, thd.Limit) else {"stopped": case.reason})
                            for setting, case in settings.items()} for name, settings in evidence.thd.items()}
    result["noise_fits"] = {name: {setting: {"white_a2_hz": found.shared.white + found.own.white,
                                             "corner_hz": found.corner_hz,
                                             "residual_shared": found.shared.residual,
                                             "residual_own": found.own.residual,
                                             "white_over_thermal": found.white_over_thermal, "gm_us": found.gm * 1e6}
                                   for setting, found in settings.items()}
                            for name, settings in evidence.noise.items()}
    result["lines"] = []
    for name, sense, unit, function in LINES:
        try:
            found, details = function(evidence, choice)
        except (BudgetError,) + STOPS as error:
            found, details = {"name": name, "value": None, "limit": None, "sense": sense, "unit": unit,
                              "pass": False, "note": f"stopped: {error}", "stopped": {"line": str(error)}}, {}
        result["lines"].append(found)
        result.update(details)
    return result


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


def noise_check(evidence, budget, folder):
    """The noise sum at the search case against ngspice, and the spectra's rms over the fits'.

    ngspice's ideal netlist takes each OTA's noise as a + b/f, so the check feeds the fits of the
    spectra to both, the model's side sampled on the noise sweep as the spectra are; the second
    figure is what the fits would have missed of the spectra."""
    search = budget["search"]
    corner, cutoff = search["corner"], search["cutoff_khz"] * 1e3
    weights = as_fractions(budget["feedback"])
    synthesis = resynthesise(evidence.prototype, weights)
    gm = evidence.record["corners"]["tt"]["gm_nominal_us"] * 1e-6 * cutoff / 100e3 \
        * cap_factors(evidence.limits).get(corner, 1.0)
    unit_hz = cutoff / model.cut_off(synthesis)
    shared, own, _ = density_at(evidence.noise[corner], gm)
    shared_pairs, own_pairs, counts = noise_sources(weights, shared, own)
    try:
        check_pct = ideal.tabulated_noise_check_pct(synthesis, unit_hz, shared_pairs, own_pairs, counts, folder)
    except ideal.CheckError as error:
        raise BudgetError(f"the noise check did not run: {error}") from None
    fitted = model.rms_noise(synthesis, unit_hz, shared_pairs, own_pairs, counts, boost=True)
    spectra = noise_sources(weights, *unit_spectra(evidence.noise[corner], gm)[:2])
    simulated = model.rms_noise(synthesis, unit_hz, spectra[0], spectra[1], spectra[2], boost=True)
    return check_pct, 100 * (simulated / fitted - 1)


# Runs of the sized OTA

# A setting whose simulated Gm falls below this share of the tables' does not work as an OTA
WORKING_SHARE = 0.1


def not_working(results, entry):
    """Why a corner's OTA does not work, from its simulated Gm at each setting against the
    sizing's Gm from the tables; None when both settings give at least a tenth of it."""
    reasons = []
    for setting, key in (("low", "gm_min_us"), ("top", "gm_max_us")):
        expected = entry.get(key)
        if expected is None:
            continue
        found = results[setting].gm
        if not found >= WORKING_SHARE * expected * 1e-6:
            reasons.append(f"its Gm at the {setting} setting is {found:.3g} S in ngspice against "
                           f"{expected:.4g} uS from the tables")
    return "; ".join(reasons) or None


def stopped_gm(folder, entry):
    """not_working() from the Gm that the noise runs of a corner wrote before they stopped; None
    where a setting's Gm cannot be read."""
    try:
        results = {setting: SimpleNamespace(gm=noise.transconductance(Path(folder) / setting)[0])
                   for setting in runner.SETTINGS}
    except NoiseError:
        return None
    return not_working(results, entry)


def own_wiring(sized, kit, folder, config_path, schematic, source):
    """The sized OTA's layout drawn in folder/layout, extracted through signoff into
    folder/extracted, and the schematic netlist with that layout's wiring written to
    folder/ota.spice; its path and the wiring."""
    folder = Path(folder)
    views = folder / "layout"
    (views / "spice").mkdir(parents=True, exist_ok=True)
    shutil.copy(schematic, views / "spice" / f"{xschem.CELL}.spice")
    device_list = ota.devices(sized)
    magic.draw(ota.floorplan(device_list), ota.PORTS, views / "magic", views / "gds" / f"{xschem.CELL}.gds",
               kit, xschem.CELL, source, groups={device.name: ota.group(device) for device in device_list})
    extracted = parasitics.extract(config_path, folder / "extracted", folder / "signoff", build=views)
    wiring = parasitics.measure(schematic, extracted)
    netlist = folder / "ota.spice"
    label = f"{extracted.parent.name}/{extracted.name}, the extraction of this sizing's own layout"
    netlist.write_text(parasitics.annotate(Path(schematic).read_text(), wiring, source=label))
    return netlist, wiring


def gather(design_path, build, limits_path, config_path, jobs=2, progress=_quiet):
    """The sizing and every ngspice run of the sized OTA that the lines read. A run that stops
    leaves its reason at its corner; the budget goes on without it."""
    loaded = designs.load(design_path)
    check(loaded)
    prototype = synth.from_design(designs.load_prototype(design_path))
    build = Path(build)
    source = Path(design_path).as_posix()
    sizing_path = build / loaded["name"] / sizing.FILE
    try:
        record = json.loads(sizing_path.read_text())
    except (OSError, ValueError) as error:
        raise BudgetError(f"{sizing_path}: no sizing to budget ({error}); run fosic size first") from None
    sized = designs.sized(loaded, sizing.read_devices(sizing_path))
    with open(limits_path, "rb") as handle:
        limits = tomllib.load(handle)
    kit = kit_root(loaded["kit"])
    corners = runner.read_corners(limits_path)
    evidence = Evidence(sized, prototype, record, limits, [corner.name for corner in corners])

    # the OTA's schematic netlist
    folder = build / loaded["name"] / "budget"
    if folder.exists():
        shutil.rmtree(folder)
    # the OTA's schematic netlist, with the wiring capacitances of its own extracted layout
    progress("budget: schematic, layout and extracted wiring of the sized OTA")
    xschem.write_ota(sized, folder / "xschem", source=source)
    schematic = xschem.netlist(folder / "xschem" / f"{xschem.CELL}.sch", folder / "ota_schematic.spice", kit)
    unwired = None
    try:
        netlist, _ = own_wiring(sized, kit, folder, config_path, schematic, source)
    except (ToolError, parasitics.ParasiticsError, OSError) as error:
        netlist, unwired = None, f"no wiring of the OTA's own layout: {error}"

    # noise, Gm phase and output conductance
    dead = {}
    for corner in corners:
        if unwired:
            evidence.stopped["noise", corner.name] = unwired
            continue
        progress(f"budget: OTA noise and Gm at {corner.name}")
        try:
            results = noise.ota_noise(sized, netlist, [corner], folder / "noise", jobs=jobs, source=source)
        except NoiseError as error:
            # a run that stopped on its spectra may still show an OTA that does not work
            evidence.stopped["noise", corner.name] = str(error)
            reason = stopped_gm(folder / "noise" / corner.name, record["corners"].get(corner.name, {}))
            if reason:
                evidence.stopped["noise", corner.name] = f"the OTA does not work: {reason}"
                dead[corner.name] = reason
            continue
        reason = not_working(results[corner.name], record["corners"].get(corner.name, {}))
        if reason:
            evidence.stopped["noise", corner.name] = f"the OTA does not work: {reason}"
            dead[corner.name] = reason
        else:
            evidence.noise.update(results)

    # operating points from the tables
    try:
        evidence.parameters = mismatch.read_parameters(kit)
    except MismatchError as error:
        raise BudgetError(str(error)) from None
    tables_by_corner = sizing.read_corners(limits_path, build / "tables")
    for name, corner in tables_by_corner.items():
        try:
            evidence.operating[name] = sizing.Operating(sized, sized["ota"], corner)
        except STOPS as error:
            evidence.stopped["operating", name] = str(error)

    # THD against the modulation of the output pair, by transients
    for corner in corners:
        if unwired:
            evidence.stopped["thd", corner.name] = unwired
            continue
        if corner.name in dead:
            evidence.stopped["thd", corner.name] = f"the OTA does not work: {dead[corner.name]}"
            continue
        progress(f"budget: THD transients at {corner.name}")
        try:
            evidence.thd.update(thd.limits(sized, netlist, [corner], folder / "thd", jobs=jobs, source=source))
        except thd.ThdError as error:
            evidence.stopped["thd", corner.name] = str(error)
    found = [case.modulation for settings in evidence.thd.values() for case in settings.values()
             if isinstance(case, thd.Limit)]

    # headroom with every node swinging by the full scale that the modulation limit allows
    limit = min(found) if found else loaded["ota"]["full_scale_modulation"]
    branch = loaded["ota"]["branch_ua"] * 1e-6
    swings = {}
    for corner in corners:
        if corner.name in evidence.noise:
            swings[corner.name] = limit * branch / evidence.noise[corner.name]["low"].gm
        elif record["corners"].get(corner.name, {}).get("gm_min_us"):
            swings[corner.name] = limit * branch / (record["corners"][corner.name]["gm_min_us"] * 1e-6)
    for corner in corners:
        if corner.name not in swings:
            evidence.stopped["headroom", corner.name] = "no Gm to set the full-scale swing from"
            continue
        progress(f"budget: headroom at {corner.name}")
        # operating points, for which the wiring's capacitors are open
        try:
            margins, currents = headroom.run(sized, schematic, [corner], swings, folder / "headroom", jobs=jobs,
                                             source=source)
            evidence.margins.update(margins)
            evidence.currents.update(currents)
        except HeadroomError as error:
            evidence.stopped["headroom", corner.name] = str(error)
    evidence.swing = max(swings.values()) if swings else None

    # leakage of the off reset switches at 125 C
    progress("budget: reset switch leakage at 125 C")
    if evidence.swing is None:
        evidence.stopped["leakage", "hot"] = "no full-scale swing"
    else:
        try:
            evidence.leakage, _ = threshold.hot_leakage(sized, limits_path, evidence.swing, folder / "leakage", kit=kit)
        except ThresholdError as error:
            evidence.stopped["leakage", "hot"] = str(error)
    return evidence, folder


def run(design_path, build, limits_path, config_path, jobs=2, progress=_quiet):
    """The budget of a design from its sizing in build: the OTA's runs on its own extracted
    layout, the weight search, every line, and the check of the noise sum in ngspice."""
    evidence, folder = gather(design_path, build, limits_path, config_path, jobs, progress)
    progress("budget: weights and lines")
    budget = compute(evidence)

    # noise sum against ngspice at the search case
    budget["noise_check_pct"] = budget["spectra_over_fits_pct"] = None
    if budget["search"]["corner"] in evidence.noise:
        progress("budget: noise sum against ngspice")
        budget["noise_check_pct"], budget["spectra_over_fits_pct"] = noise_check(evidence, budget,
                                                                                folder / "noise_check")
    return budget


def write(budget, folder):
    """The budget's report and its JSON, side by side."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / FILE).write_text(table(budget))
    (folder / JSON_FILE).write_text(as_json(budget) + "\n")
    return folder / FILE, folder / JSON_FILE


def read(folder):
    """The budget that fosic size wrote into a build's design folder."""
    path = Path(folder) / JSON_FILE
    try:
        budget = json.loads(path.read_text())
    except FileNotFoundError:
        raise BudgetError(f"{path}: no budget; run fosic size first") from None
    except (OSError, ValueError) as error:
        raise BudgetError(f"{path}: cannot read the budget ({error})") from None
    if not isinstance(budget, dict) or not isinstance(budget.get("lines"), list):
        raise BudgetError(f"{path}: the budget holds no list of lines")
    return budget


# The report

def _figure(value, digits=4):
    return "none" if value is None else f"{value:.{digits}g}"


def table(budget):
    """The budget as a Markdown report."""
    lines = ["# Budget of the filter", "", "Generated by fosic size; do not edit.", "",
             "| line | value | limit | holds | note |", "|---|---|---|---|---|"]
    for item in budget["lines"]:
        limit = "" if item["limit"] is None else f"{item['sense']} {item['limit']:.4g} {item['unit']}"
        lines.append(f"| {item['name']} | {_figure(item['value'])} {item['unit']} | {limit} | "
                     f"{'yes' if item['pass'] else 'no'} | {item['note']} |")
    if budget.get("stopped_runs"):
        lines += ["", "| run that stopped | reason |", "|---|---|"]
        lines += [f"| {case} | {reason} |" for case, reason in budget["stopped_runs"].items()]

    weights = ", ".join(f"{n}/{m}" for n, m in budget["feedback_units"])
    unit = budget["unit_weights"]
    check = budget.get("noise_check_pct")
    lines += ["", f"Feedback weights F1 to F7: {weights} (feedback units over forward units), from "
              f"{budget['search']['trials']} trials at {budget['search']['corner']} and "
              f"{budget['search']['cutoff_khz']:g} kHz.", "",
              "| weights | full scale allowed (nA) | DR at the search case (dB) | supply (uA) | smallest C (pF) |",
              "|---|---|---|---|---|",
              f"| unit | {unit['full_scale_allowed_na']:.4g} | {_figure(unit['dr_db'])} | {unit['supply_ua']:.4g} | "
              f"{unit['smallest_pf']:.3g} |",
              f"| chosen | {budget['full_scale_allowed_na']:.4g} | {_figure(budget['chosen_search_dr_db'])} | "
              f"{_figure(budget.get('idd_ua'))} | {_figure(min(budget['capacitors_pf']) if 'capacitors_pf' in budget else None, 3)} |",
              "",
              f"Modulation limit {budget['modulation_limit']:.3f}; declared full scale {budget['full_scale_na']:.4g} nA; "
              + ("noise sum not checked against ngspice." if check is None else
                 f"noise sum against ngspice {check:+.2f}%, simulated spectra over their white plus 1/f fits "
                 f"{budget['spectra_over_fits_pct']:+.2f}%."), "",
              "| OTA | peak modulation, DC to fc | at 1.5 fc | stability edge (Gm factor) |",
              "|---|---|---|---|"]
    for index, (peak, outside, edge) in enumerate(zip(budget["peak_modulation"], budget["peak_modulation_oob"],
                                                      budget["stability_edge"]), start=1):
        lines.append(f"| {index} | {peak:.3f} | {outside:.3f} | {'none' if edge is None else f'{edge:.4f}'} |")

    if budget.get("thd"):
        lines += ["", "| corner | setting | modulation at 0.7% THD | THD at 0.35 (%) | quasi-static estimate at 0.35 (%) |",
                  "|---|---|---|---|---|"]
        for corner, settings in budget["thd"].items():
            for setting, case in settings.items():
                if "stopped" in case:
                    lines.append(f"| {corner} | {setting} | stopped: {case['stopped']} | | |")
                else:
                    lines.append(f"| {corner} | {setting} | {case['modulation_limit']:.3f} | "
                                 f"{_figure(case['thd_at_035_pct'], 3)} | {_figure(case['quasi_static_at_035_pct'], 3)} |")

    if budget.get("capacitors_pf"):
        lines += ["", "| node | C (pF) |", "|---|---|"]
        lines += [f"| {index} | {value:.3g} |" for index, value in enumerate(budget["capacitors_pf"], start=1)]

    if budget.get("dr_db"):
        cutoffs = sorted({key for values in budget["dr_db"].values() for key in values}, key=float)
        lines += ["", "| corner | " + " | ".join(f"DR at {key} kHz (dB)" for key in cutoffs) + " |",
                  "|---|" + "---|" * len(cutoffs)]
        for corner, values in budget["dr_db"].items():
            lines.append(f"| {corner} | " + " | ".join(_figure(values.get(key), 3) for key in cutoffs) + " |")

    def khz(value):
        return "none" if value is None else f"{value:.1f}"

    if budget.get("tuning"):
        lines += ["", "| corner | lowest fc (kHz) | with errors | highest fc (kHz) | with errors | "
                  "follower at itune ends (nA) | replica error, three sigma (%) |", "|---|---|---|---|---|---|---|"]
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
    if budget.get("matching"):
        lines += ["", "| matching case | code | follower (nA) | mirror unit (%) | copy (%) | Gm (%) | ripple (%) | "
                  "three-sigma ripple (%) |", "|---|---|---|---|---|---|---|---|"]
        for case, found in budget["matching"].items():
            lines.append(f"| {case} kHz | {found['code']} | {found['follower_na']:.3g} | "
                         f"{found['mirror_unit_sigma_pct']:.2f} | {found['copy_sigma_pct']:.2f} | "
                         f"{found['gm_sigma_pct']:.2f} | {found['ripple_pct']:.2f} | {found['ripple_3sigma_pct']:.1f} |")
    if budget.get("common_mode_na"):
        order = len(budget["feedback"])
        lines += ["", "| corner | imbalance of one output pair at rest (nA) | "
                  + " | ".join(f"node {index} (nA)" for index in range(1, order + 1)) + " |",
                  "|---|---|" + "---|" * order]
        for corner, found in budget["common_mode_na"].items():
            lines.append(f"| {corner} | {found['imbalance_per_pair']:+.3g} | "
                         + " | ".join(f"{value:.3g}" for value in found["required_per_node"]) + " |")
    found = budget.get("recovery")
    if found:
        leakage = ("no leakage run" if found["leakage_fa"] is None else
                   f"off reset switch leakage {found['leakage_fa']:.3g} fA at {found['leakage_at']}, "
                   f"{found['leakage_share']:.2g} of its allowance")
        lines += ["", f"Detector threshold {found['threshold']:g}; {leakage}.", "",
                  "| case | modulation at the edge |", "|---|---|"]
        lines += [f"| {case} | {value:.3f} |" for case, value in found["edge_modulation"].items()]
    if budget.get("idd_parts_ua"):
        lines += ["", "| supply part | uA |", "|---|---|"]
        lines += [f"| {name} | {value:.4g} |" for name, value in budget["idd_parts_ua"].items()]
    return "\n".join(lines) + "\n"


def as_json(budget):
    keys = ("feedback", "feedback_units", "full_scale_na", "modulation_limit", "peak_modulation",
            "peak_modulation_oob", "stability_edge", "dr_db", "idd_ua", "noise_check_pct", "lines")
    return json.dumps({key: budget.get(key) for key in keys} | {key: value for key, value in budget.items()
                                                               if key not in keys})
