import copy
import json
import math
import tomllib
from fractions import Fraction
from pathlib import Path
from types import SimpleNamespace

import pytest

from fosic import budget, cli, design, model, parasitics, runner, sizing, synth, weights, xschem
from fosic.tools import kit_root
from fosic.budget import BudgetError
from fosic.tables import TablesError
from fosic.noise import Fit, Result

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "flf7.limits.toml"
DESIGN = ROOT / "designs" / "flf7.toml"
PROTOTYPE = synth.from_design(design.load_prototype(DESIGN))
UNIT = [Fraction(1)] * 7


def flf7():
    loaded = design.load(DESIGN)
    raw = tomllib.loads(DESIGN.read_text())
    loaded["filter"], loaded["budget"] = raw["filter"], raw["budget"]
    return loaded


# Ratios of unit devices

def test_ratios_are_every_ratio_of_at_most_eight_units():
    values = weights.ratios()
    assert values[0] == Fraction(1, 8) and values[-1] == Fraction(8, 1)
    assert len(values) == len(set(values)) and Fraction(5, 2) in values and Fraction(9, 2) not in values


@pytest.mark.parametrize("weight, expected", [(1, (1, 1)), (2.5, (5, 2)), (0.4, (2, 5)), (8, (8, 1)), (0.125, (1, 8))])
def test_units_of_a_weight(weight, expected):
    assert weights.units(weight) == expected


@pytest.mark.parametrize("weight", [9, 1 / 9, 0.3, 0, -1])
def test_a_weight_that_units_cannot_make_fails(weight):
    with pytest.raises(weights.WeightError, match="no ratio of at most 8"):
        weights.units(weight)


# Lines and the worst case

@pytest.mark.parametrize("value, sense, holds", [
    (54.0, "at most", True), (54.001, "at most", False), (53.999, "at most", True),
    (45.0, "at least", True), (44.999, "at least", False), (45.001, "at least", True),
])
def test_line_just_past_its_limit(value, sense, holds):
    limit = 54.0 if sense == "at most" else 45.0
    assert budget.line("x", value, limit, sense, "")["pass"] is holds


def test_line_with_an_unknown_sense_fails():
    with pytest.raises(BudgetError, match="'at least' or 'at most'"):
        budget.line("x", 1.0, 1.0, "about", "")


@pytest.mark.parametrize("values, expected", [
    ({("tt", "60"): 33.0, ("ff_cold", "150"): 30.2}, ("ff_cold", "150")),
    ({("ff_cold", "150"): 30.2, ("tt", "60"): 33.0}, ("ff_cold", "150")),
    ({("tt", "60"): 30.2, ("ff_cold", "150"): 30.2}, ("tt", "60")),
])
def test_worst_case_in_either_order(values, expected):
    assert budget.worst(values) == expected


@pytest.mark.parametrize("values, expected", [({"tt 100": 32.2, "ff_cold 60": 42.3}, "ff_cold 60"),
                                             ({"ff_cold 60": 42.3, "tt 100": 32.2}, "ff_cold 60"),
                                             ({("tt", 1): 5.0, ("ss_hot", 1): 5.0}, ("tt", 1))])
def test_largest_in_either_order(values, expected):
    assert budget.largest(values) == expected


def test_largest_of_nothing_fails():
    with pytest.raises(BudgetError, match="nothing to pick the largest"):
        budget.largest({})


def test_spec_limit_reads_a_row_and_fails_without_it():
    limits = {"spec": [{"name": "gd_ripple_mc_pct", "max": 5}, {"name": "fc_low_khz", "max": "60"}]}
    assert budget.spec_limit(limits, "gd_ripple_mc_pct", "max") == 5.0
    with pytest.raises(BudgetError, match="no row fc_high_khz"):
        budget.spec_limit(limits, "fc_high_khz", "min")
    with pytest.raises(BudgetError, match="no number 'max'"):
        budget.spec_limit(limits, "fc_low_khz", "max")
    with pytest.raises(BudgetError, match="no number 'min'"):
        budget.spec_limit(limits, "gd_ripple_mc_pct", "min")


def test_worst_of_nothing_fails():
    with pytest.raises(BudgetError, match="nothing to pick"):
        budget.worst({})


# Figures against hand calculations

def test_peak_modulation_of_ota_5_with_unit_weights():
    # the second review's case 1: OTA 5 carries 3.307 times the input at fc, its peak up to fc;
    # with a full scale of 0.35 times the branch current it is modulated to 1.157
    peaks = budget.peak_modulation(PROTOTYPE, UNIT, 0.35, 1.0)
    assert max(peaks) == pytest.approx(peaks[4])
    assert peaks[4] == pytest.approx(1.157, abs=0.002)


def test_raising_a_weight_divides_that_ota_swing():
    weights = list(UNIT)
    weights[4] = Fraction(5, 2)
    raised = budget.peak_modulation(budget.resynthesise(PROTOTYPE, weights), weights, 0.35, 1.0)
    unit = budget.peak_modulation(PROTOTYPE, UNIT, 0.35, 1.0)
    # F_5 = 5/2 is five feedback units over two forward units: the node swings 2.5 times less,
    # and each of the two forward units carries half of it
    assert raised[4] == pytest.approx(unit[4] / 2.5 / 2, rel=1e-3)
    assert raised[3] == pytest.approx(unit[3], rel=1e-3)


def test_supply_against_the_hand_sum():
    # each OTA: four tails and two followers at 500 nA; each output unit two PMOS sources of
    # 0.5 uA; unit weights give OTAs 1 to 6 two units and OTA 7 two; the boost OTA two
    loaded = flf7()
    supply, parts = budget.supply_ua(loaded, UNIT, 500.0)
    cores = 4 * 0.5 + 2 * 0.5
    assert parts["integrators"] == pytest.approx(7 * cores + 14 * 2 * 0.5)
    assert parts["boost"] == pytest.approx(cores + 2 * 2 * 0.5)
    assert supply == pytest.approx(35 + 5 + sum(loaded["budget"]["allowances_ua"].values()))


def test_capacitors_against_the_hand_formula():
    # C_7 = tau_7 Gm / (2 pi unit_hz); a forward copy of two units doubles its node's C
    unit_hz = 100e3
    capacitors = budget.capacitors_pf(PROTOTYPE, UNIT, 2e-6, unit_hz)
    assert capacitors[6] == pytest.approx(3.17616 * 2e-6 / (2 * math.pi * unit_hz) * 1e12, rel=1e-5)
    weights = list(UNIT)
    weights[2] = Fraction(1, 2)
    doubled = budget.capacitors_pf(budget.resynthesise(PROTOTYPE, weights), weights, 2e-6, unit_hz)
    assert doubled[2] == pytest.approx(2 * budget.resynthesise(PROTOTYPE, weights).tau[2] * 2e-6
                                       / (2 * math.pi * unit_hz) * 1e12, rel=1e-9)


def test_noise_sources_scale_with_the_forward_units():
    weights = list(UNIT)
    weights[1] = Fraction(3, 2)
    shared, own, counts = budget.noise_sources(weights, (1.0, 2.0), (3.0, 4.0))
    assert shared[1] == (4.0, 8.0) and own[1] == (12.0, 16.0)
    assert shared[0] == (1.0, 2.0) and counts.forward[1] == 2 and counts.feedback[1] == 3


# Noise between the tuning ends

def result(gm, white):
    fit = Fit(white, white * 1e4, 0.0)
    return Result(fit, fit, gm, 1.0, 0.0)


def test_density_between_the_tuning_ends():
    results = {"low": result(1e-6, 1e-25), "top": result(4e-6, 4e-25)}
    shared, own, inside = budget.density_at(results, 2e-6)
    assert inside and shared[0] == pytest.approx(2e-25) and own[1] == pytest.approx(2e-21)
    shared, _, inside = budget.density_at(results, 5e-6)
    assert not inside and shared[0] == pytest.approx(4e-25)
    shared, _, inside = budget.density_at(results, 0.5e-6)
    assert not inside and shared[0] == pytest.approx(1e-25)


def test_density_with_the_settings_swapped_fails():
    with pytest.raises(BudgetError, match="not below the top setting"):
        budget.density_at({"low": result(4e-6, 1e-25), "top": result(1e-6, 4e-25)}, 2e-6)


def test_dynamic_range_against_a_hand_sum():
    # white noise alone, a at one unit copy of every OTA: the model's noise sum, and the DR
    # 20 log10 of (I_fs / sqrt 2) over it, less the allowance
    shared, own = (1e-25, 0.0), (1e-25, 0.0)
    fc = model.cut_off(PROTOTYPE)
    pairs, own_pairs, counts = budget.noise_sources(UNIT, shared, own)
    noise = model.rms_noise(PROTOTYPE, 100e3 / fc, pairs, own_pairs, counts)
    expected = 20 * math.log10(30e-9 / math.sqrt(2) / noise) - 0.5
    assert budget.dynamic_range(PROTOTYPE, UNIT, 30e-9, shared, own, 100e3, 0.5) == pytest.approx(expected)
    # four times the noise power takes 6.02 dB
    quadrupled = budget.dynamic_range(PROTOTYPE, UNIT, 30e-9, (4e-25, 0.0), (4e-25, 0.0), 100e3, 0.5)
    assert expected - quadrupled == pytest.approx(6.0206, abs=1e-3)


# The weight search

def test_search_is_bounded_and_keeps_what_it_may():
    context = {"design": flf7(), "branch": 0.5e-6, "modulation_limit": 0.2, "follower_top_na": 500.0,
               "unit_gm": 1.7e-6, "unit_hz": 100e3, "search_noise": ((1e-25, 1e-21), (1e-25, 1e-21)),
               "search_cutoff_hz": 150e3, "allowance_db": 0.5, "supply_limit_ua": 54.0,
               "parasitic_pf": 0.2, "parasitic_share": 0.3}
    best, trials = budget.search(PROTOTYPE, context, passes=1)
    assert trials <= 1 + 6 * len(weights.ratios())
    assert best["supply_ua"] <= 54.0 and best["smallest_pf"] >= 0.2 / 0.3
    tight = dict(context, supply_limit_ua=40.0)
    best, _ = budget.search(PROTOTYPE, tight, passes=1)
    assert best.get("refused") and best["weights"] == UNIT


# The design file's tables

@pytest.mark.parametrize("change, message", [
    (lambda d: d.pop("filter"), r"\[filter\] table is missing"),
    (lambda d: d.pop("budget"), r"\[budget\] table is missing"),
    (lambda d: d["filter"].update(full_scale_na=0.0), "'full_scale_na' = 0.0 must be positive"),
    (lambda d: d["filter"].update(full_scale_na=math.nan), "must be a finite number"),
    (lambda d: d["filter"].update(cutoffs_khz=[]), "'cutoffs_khz' must be a list"),
    (lambda d: d["budget"].update(parasitic_share=1.001), "above 0 and at most 1"),
    (lambda d: d["budget"].update(noise_allowance_db=-0.1), "must be non-negative"),
    (lambda d: d["budget"].pop("supply_ua"), "'supply_ua' must be a finite number"),
    (lambda d: d["budget"].update(search_corner=3), "'search_corner' must name a corner"),
    (lambda d: d["budget"].update(allowances_ua={}), "must list the allowances"),
    (lambda d: d["budget"]["allowances_ua"].update(cmfb=-1.0), "must be non-negative"),
])
def test_bad_budget_tables_fail(change, message):
    loaded = copy.deepcopy(flf7())
    change(loaded)
    with pytest.raises(BudgetError, match=message):
        budget.check(loaded)


def test_limits_of_the_budget_tables_pass():
    loaded = copy.deepcopy(flf7())
    loaded["budget"].update(parasitic_share=1.0, noise_allowance_db=0.0)
    budget.check(loaded)


# The command

LINES = ["supply", "full_scale", "feedback_weights", "dynamic_range", "excess_phase", "output_conductance", "headroom",
         "capacitors", "tuning", "matching", "common_mode_range", "recovery_threshold"]
CORNERS = ["ff_cold", "fs", "sf", "ss_hot", "tt"]


def test_size_writes_the_budget(reference_budget):
    text = (ROOT / "build" / "flf7" / budget.FILE).read_text()
    assert text.startswith("# Budget of the filter\n\nGenerated by fosic size")
    for name in LINES:
        assert f"| {name} |" in text


def test_budget_json_has_every_key(reference_budget, capsys):
    capsys.readouterr()
    assert cli.main(["budget", str(DESIGN), "--json", "--build", str(ROOT / "build")]) == 0
    printed = json.loads(capsys.readouterr().out)
    assert printed == json.loads(budget.as_json(reference_budget))
    for key in ("feedback", "feedback_units", "full_scale_na", "modulation_limit", "peak_modulation",
                "peak_modulation_oob", "stability_edge", "dr_db", "idd_ua", "noise_check_pct", "lines"):
        assert key in printed, key
    assert len(printed["feedback"]) == len(printed["feedback_units"]) == len(printed["stability_edge"]) == 7
    assert sorted(printed["dr_db"]) == CORNERS
    assert all(sorted(values) == ["100", "150", "60"] for values in printed["dr_db"].values())
    assert abs(printed["noise_check_pct"]) < 5
    assert [item["name"] for item in printed["lines"]] == LINES
    assert all(math.isfinite(item["value"]) for item in printed["lines"])
    assert sorted(printed["headroom_v"]) == CORNERS
    assert printed["vcm_v"] == 1.5
    assert sorted(printed["tuning"]) == sorted(printed["common_mode_na"]) == CORNERS
    assert sorted(printed["matching"]) == ["ff_cold 60", "tt 100"]

    # the design file holds the vcm and vcp that the headroom line finds best
    assert (printed["best_bias_v"]["vcm"], printed["best_bias_v"]["vcp_below_vdd"]) == (1.5, 2.4)


def test_budget_without_a_sizing_is_one_error_line(tmp_path, capsys):
    assert cli.main(["budget", str(DESIGN), "--build", str(tmp_path)]) == 1
    error = capsys.readouterr().err
    assert error.count("\n") == 1 and "run fosic size first" in error


@pytest.mark.parametrize("text, message", [("", "cannot read the budget"), ("{}", "no list of lines"),
                                           ('{"lines": 3}', "no list of lines")])
def test_garbled_budget_fails(tmp_path, text, message):
    (tmp_path / budget.JSON_FILE).write_text(text)
    with pytest.raises(BudgetError, match=message):
        budget.read(tmp_path)


# Candidates that stopped the budget before

@pytest.mark.parametrize("name", ["candidate_degeneration", "candidate_followers", "candidate_common_mode"])
def test_candidate_budget_has_every_line(candidate_budgets, name, capsys):
    path, build, run = candidate_budgets[name]
    assert run.returncode == 0, (run.stdout + run.stderr)[-3000:]
    capsys.readouterr()
    assert cli.main(["budget", str(path), "--json", "--build", str(build)]) == 0
    printed = json.loads(capsys.readouterr().out)
    assert [item["name"] for item in printed["lines"]] == LINES
    missing = [item["name"] for item in printed["lines"] if item["value"] is None]
    assert missing == [], [item["note"] for item in printed["lines"] if item["value"] is None]
    assert all(math.isfinite(item["value"]) for item in printed["lines"])


# Lines of the second part

def figures(gm, pole, conductance):
    fit = Fit(1e-25, 1e-21, 0.0)
    return Result(fit, fit, gm, 1.0, 0.0, pole, conductance)


def test_noise_sources_scale_a_spectrum_as_a_pair():
    weights = list(UNIT)
    weights[1] = Fraction(3, 2)
    frequency = [1.0, 10.0, 100.0]
    spectrum = model.Spectrum(frequency, [3e-24, 4e-25, 1.3e-25])
    shared, own, counts = budget.noise_sources(weights, spectrum, spectrum)
    assert list(shared[1].density) == pytest.approx([4 * 3e-24, 4 * 4e-25, 4 * 1.3e-25])
    assert list(own[0].density) == pytest.approx(list(spectrum.density)) and counts.forward[1] == 2


@pytest.mark.parametrize("low, top, stops", [
    (0.1001e-6, 0.4001e-6, False), (0.0999e-6, 0.4001e-6, True), (0.1001e-6, 0.3999e-6, True),
])
def test_an_ota_just_past_a_tenth_of_its_gm_does_not_work(low, top, stops):
    results = {"low": figures(low, 2e6, 1e-10), "top": figures(top, 8e6, 1e-10)}
    reason = budget.not_working(results, {"gm_min_us": 1.0, "gm_max_us": 4.0})
    assert (reason is not None) is stops
    if stops:
        assert "does not" not in reason and ("low setting" in reason) is (low < 0.1e-6)


def test_an_ota_without_a_tables_figure_is_judged_on_the_other():
    results = {"low": figures(1e-12, 2e6, 1e-10), "top": figures(4e-6, 8e6, 1e-10)}
    assert budget.not_working(results, {"gm_min_us": None, "gm_max_us": 4.0}) is None
    assert "low setting" in budget.not_working(results, {"gm_min_us": 1.0, "gm_max_us": None})


@pytest.mark.parametrize("order", [("low", "top"), ("top", "low")])
def test_node_loading_finds_the_worst_setting_in_either_order(order):
    # F = 1 everywhere: seven feedback units against one forward unit of OTA 1
    given = {"low": figures(1e-6, 2e6, 2e-10), "top": figures(4e-6, 8e6, 1e-10)}
    results = {"tt": {name: given[name] for name in order}}
    loading = budget.node_loading(UNIT, results)
    assert loading["tt", "low"] == pytest.approx(7 * 2e-10 / 1e-6)
    assert max(loading, key=loading.get) == ("tt", "low")


def test_mim_area_against_the_kit_density():
    # 1.5 fF per um^2 of cap_cmim, a capacitor on each side of each node
    assert budget.mim_area_um2([1.5, 3.0]) == pytest.approx(2 * 4.5e-12 / 1.5e-15)


# Lines that stop

def test_line_with_a_stopped_case_fails_and_says_why():
    found = budget.line("dynamic_range", 50.0, 45.0, "at least", "dB", "worst at tt", {"ss_hot": "no noise run"})
    assert not found["pass"] and found["value"] == 50.0
    assert found["note"] == "worst at tt; stopped: ss_hot: no noise run"
    assert budget.line("dynamic_range", 50.0, 45.0, "at least", "dB")["pass"]


def test_line_without_a_value_fails():
    assert not budget.line("tuning", None, 0.0, "at least", "%")["pass"]


def test_a_line_that_stops_is_written_failing_with_its_reason(monkeypatch):
    def stops(evidence, choice):
        raise TablesError("vsb = -0.1366 lies outside the 0 to 2 of the table of sg13_hv_nmos at ss_hot")

    def holds(evidence, choice):
        return budget.line("supply", 1.0, 2.0, "at most", "uA"), {"idd_ua": 1.0}

    monkeypatch.setattr(budget, "LINES", (("tuning", "at least", "%", stops), ("supply", "at most", "uA", holds)))
    monkeypatch.setattr(budget, "choose", lambda evidence: SimpleNamespace(fit=None))
    monkeypatch.setattr(budget, "capacitor_fit", lambda evidence, choice: None)
    monkeypatch.setattr(budget, "choice_details", lambda evidence, choice: {})
    result = budget.compute(budget.Evidence({}, None, {}, {}, []))
    tuning, supply = result["lines"]
    assert tuning["value"] is None and not tuning["pass"] and "vsb = -0.1366 lies outside" in tuning["note"]
    assert supply["pass"] and result["idd_ua"] == 1.0


def write_gm(folder, setting, gm):
    (folder / setting).mkdir(parents=True)
    (folder / setting / "gm.txt").write_text(f" 1.0e+03 {gm:.6e} 0 1.0e+03 {gm:.6e} 0\n")


def test_a_stopped_noise_run_still_shows_an_ota_that_does_not_work(tmp_path):
    write_gm(tmp_path, "low", 1.64e-10)
    write_gm(tmp_path, "top", 4e-6)
    reason = budget.stopped_gm(tmp_path, {"gm_min_us": 0.7, "gm_max_us": 4.0})
    assert reason.startswith("its Gm at the low setting is 1.64e-10 S")


@pytest.mark.parametrize("text", [None, "garbled\n"])
def test_a_stopped_noise_run_without_its_gm_says_nothing(tmp_path, text):
    write_gm(tmp_path, "low", 1.64e-10)
    (tmp_path / "top").mkdir()
    if text:
        (tmp_path / "top" / "gm.txt").write_text(text)
    assert budget.stopped_gm(tmp_path, {"gm_min_us": 0.7, "gm_max_us": 4.0}) is None


# Each sizing's own layout and wiring

CONFIG = ROOT / "signoff" / "flf7.toml"
BUILD = ROOT / "build"


def reference_sized():
    path = BUILD / "flf7" / "sizing.json"
    if not path.is_file():
        pytest.fail(f"{path} is missing: make builds the reference design first")
    return design.sized(design.load(DESIGN), sizing.read_devices(path))


def schematic_of(sized, folder):
    xschem.write_ota(sized, folder / "xschem", source="designs/flf7.toml")
    return xschem.netlist(folder / "xschem" / f"{xschem.CELL}.sch", folder / "ota_schematic.spice",
                          kit_root(sized["kit"]))


def mr_gate_wiring(wiring):
    return {net: value for net, value in wiring.totals.items() if net in ("vgp", "vgn") or net[0] == "g"}


def test_two_mr_lengths_give_their_own_mr_gate_wiring(sized_flf7, tmp_path):
    # the first hand sizes have 0.5/16 um MR halves, drawn and extracted here; the reference's
    # sizing has longer ones, and its deck is the one that make's budget ran
    netlist, wiring = budget.own_wiring(sized_flf7, kit_root(sized_flf7["kit"]), tmp_path, CONFIG,
                                        schematic_of(sized_flf7, tmp_path), "designs/flf7.toml")
    text = netlist.read_text()
    assert text.count("Cwiring_") == len(wiring.couplings) and "own layout" in text
    hand = mr_gate_wiring(wiring)

    folder = BUILD / "flf7" / "budget"
    reference = mr_gate_wiring(parasitics.measure(folder / "ota_schematic.spice", folder / "extracted" / "ota.spice"))
    assert "own layout" in (folder / "ota.spice").read_text()
    assert sized_flf7["ota"]["mr"]["l"] < reference_sized()["ota"]["mr"]["l"]
    assert set(hand) == set(reference) and len(hand) == 2 + 8
    # a longer MR half is a taller device, and its gate net runs further
    assert sum(reference.values()) > 1.05 * sum(hand.values())


@pytest.mark.parametrize("damage, message", [("missing", "no netlist at"), ("garbled", "has no .ends")])
def test_missing_or_garbled_extraction_fails_the_wiring(sized_flf7, tmp_path, monkeypatch, damage, message):
    def extract(config, target, logs, cell="ota", root=".", build=None):
        path = Path(target) / f"{cell}.spice"
        path.parent.mkdir(parents=True, exist_ok=True)
        if damage == "garbled":
            # cut off after its first device
            path.write_text(".subckt ota inp inn o1p o1n o2p o2n vtune cs[1] cs[0] vbp vcp vcn vdd vss\n"
                            "XMINA1 da1 inp sa1 sa1 sg13_hv_pmos w=10.65u l=1u\n")
        return path

    monkeypatch.setattr(parasitics, "extract", extract)
    with pytest.raises(parasitics.ParasiticsError, match=message):
        budget.own_wiring(sized_flf7, kit_root(sized_flf7["kit"]), tmp_path, CONFIG,
                          schematic_of(sized_flf7, tmp_path), "designs/flf7.toml")


def test_garbled_extraction_stops_the_runs_that_need_the_wiring(tmp_path, monkeypatch):
    # the reference's sizing in a build of its own, with an extraction that no netlist reader takes
    build = tmp_path / "build"
    (build / "flf7").mkdir(parents=True)
    (build / "tables").symlink_to(BUILD / "tables")
    (build / "flf7" / "sizing.json").write_text((BUILD / "flf7" / "sizing.json").read_text())

    def extract(config, target, logs, cell="ota", root=".", build=None):
        path = Path(target) / f"{cell}.spice"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text("* nothing of the cell\n")
        return path

    # the operating points need no wiring: each corner's run is recorded, not made
    netlists = []

    def operating_points(design, netlist, corners, swings, folder, jobs=2, kit=None, source=""):
        netlists.append(Path(netlist))
        return {}, {}

    monkeypatch.setattr(parasitics, "extract", extract)
    monkeypatch.setattr(budget.headroom, "run", operating_points)
    evidence, _ = budget.gather(DESIGN, build, LIMITS, CONFIG, jobs=2)
    corners = [corner.name for corner in runner.read_corners(LIMITS)]
    for kind in ("noise", "thd"):
        for name in corners:
            assert evidence.stopped[kind, name].startswith("no wiring of the OTA's own layout"), (kind, name)
            assert "has no .subckt ota" in evidence.stopped[kind, name]
    assert not evidence.noise and not evidence.thd
    assert netlists == [build / "flf7" / "budget" / "ota_schematic.spice"] * len(corners)
