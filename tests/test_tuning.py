import copy
import math
from fractions import Fraction
from pathlib import Path

import numpy as np
import pytest

from fosic import design, mismatch, model, ngspice, sizing, synth, tables, tuning
from fosic.mismatch import Parameters
from fosic.tuning import Sigmas, TuningError

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "flf7.limits.toml"
DESIGN = ROOT / "designs" / "flf7.toml"
FLF7 = design.load(DESIGN)
SYNTHESIS = synth.from_design(design.load_prototype(DESIGN))
WEIGHTS = [Fraction(value) for value in ("1", "1", "3/2", "5/2", "5/2", "2", "1")]
NMOS, PMOS = "sg13_hv_nmos", "sg13_hv_pmos"
NO_MISMATCH = Parameters(0.0, 0.0, 0.0, 0.0)
MISSING = object()

# A tuning of known values, so that the limit cases and hand numbers hold whatever the design file chooses
TUNING = {"itune_ua": [0.35, 0.49], "fraction": 0.5, "drive_mv": 50.0, "replica_segments": 2, "replica_units": 2,
          "bands_khz": [60.0, 75.0, 95.0, 120.0, 150.0], "replica_mirror": {"w": 2.0, "l": 40.0}}
FOLLOWER_RANGE_NA = [5.0, 500.0]
SPAN_HZ = (60e3, 150e3)

# Monte Carlo of the ripple: draws, seed, one-sigma gain error of every copy and Gm, and the
# factor within which its spread must meet the first-order estimate
DRAWS = 200
SEED = 5
GAIN_SIGMA = 0.003
MC_FACTOR = 1.3


def known(loaded):
    """A copy of a design with the known tuning and follower range."""
    result = copy.deepcopy(loaded)
    result["tuning"] = copy.deepcopy(TUNING)
    result["ota"]["follower_range_na"] = list(FOLLOWER_RANGE_NA)
    return result


KNOWN = known(FLF7)


def edited(changes):
    """The known tuning with values replaced, or taken out with MISSING."""
    result = known(FLF7)
    for key, value in changes.items():
        if value is MISSING:
            del result["tuning"][key]
        else:
            result["tuning"][key] = value
    return result


# The design file's tuning

def test_the_design_file_passes():
    assert tuning.check(FLF7) is FLF7["tuning"]
    assert tuning.check(KNOWN) is KNOWN["tuning"]


@pytest.mark.parametrize("changes", [
    {"replica_segments": 1}, {"replica_segments": 4}, {"replica_units": 1},
    {"itune_ua": [0.35, 0.3501]}, {"bands_khz": [60.0, 75.0, 75.01, 120.0, 150.0]},
    {"replica_mirror": {"w": 0.5, "l": 0.45}},
])
def test_values_just_inside_pass(changes):
    tuning.check(edited(changes))


@pytest.mark.parametrize("changes, message", [
    ({"itune_ua": [0.49, 0.49]}, "'itune_ua' must rise"),
    ({"itune_ua": [0.49, 0.35]}, "'itune_ua' must rise"),
    ({"itune_ua": [0.35]}, "list of two currents"),
    ({"itune_ua": 0.35}, "list of two currents"),
    ({"itune_ua": [0.0, 0.49]}, "positive numbers"),
    ({"itune_ua": [0.35, "0.49"]}, "positive numbers"),
    ({"bands_khz": [60.0, 75.0, 75.0, 120.0, 150.0]}, "'bands_khz' must rise"),
    ({"bands_khz": [60.0, 95.0, 75.0, 120.0, 150.0]}, "'bands_khz' must rise"),
    ({"bands_khz": [60.0, 75.0, 95.0, 120.0]}, "must list 5 edges"),
    ({"bands_khz": [60.0, 75.0, 95.0, 120.0, 150.0, 180.0]}, "must list 5 edges"),
    ({"bands_khz": [60.0, 75.0, "95", 120.0, 150.0]}, "positive numbers"),
    ({"bands_khz": [-60.0, 75.0, 95.0, 120.0, 150.0]}, "positive numbers"),
    ({"replica_segments": 0}, "'replica_segments' must be a whole number from 1 to 4"),
    ({"replica_segments": 5}, "'replica_segments' must be a whole number from 1 to 4"),
    ({"replica_segments": 2.0}, "'replica_segments' must be a whole number"),
    ({"replica_segments": True}, "'replica_segments' must be a whole number"),
    ({"replica_units": 0}, "'replica_units' must be a whole number from 1,"),
    ({"replica_units": "2"}, "'replica_units' must be a whole number"),
    ({"fraction": "0.5"}, "'fraction' must be a positive number"),
    ({"fraction": 0.0}, "'fraction' must be a positive number"),
    ({"fraction": math.inf}, "'fraction' must be a positive number"),
    ({"fraction": MISSING}, "'fraction' must be a positive number"),
    ({"drive_mv": True}, "'drive_mv' must be a positive number"),
    ({"drive_mv": math.nan}, "'drive_mv' must be a positive number"),
    ({"gain": 1.0}, "unknown keys \\['gain'\\]"),
    ({"replica_mirror": {"w": 0.49, "l": 40.0}}, "below the drawn minimum"),
    ({"replica_mirror": {"w": 2.0, "l": 0.44}}, "below the drawn minimum"),
    ({"replica_mirror": {"w": 2.0}}, "must give the replica mirror's w and l"),
    ({"replica_mirror": {"w": 2.0, "l": 40.0, "m": 2}}, "must give the replica mirror's w and l"),
    ({"replica_mirror": {"w": "2", "l": 40.0}}, "positive numbers"),
    ({"replica_mirror": MISSING}, "must give the replica mirror's w and l"),
])
def test_a_value_just_past_its_limit_fails(changes, message):
    with pytest.raises(TuningError, match=message):
        tuning.check(edited(changes))


def test_a_design_without_tuning_fails():
    loaded = known(FLF7)
    del loaded["tuning"]
    with pytest.raises(TuningError, match="table is missing"):
        tuning.check(loaded)


@pytest.mark.parametrize("cutoff_hz, code", [(60e3, 0), (75e3, 0), (75.1e3, 1), (95e3, 1), (100e3, 2), (150e3, 3)])
def test_band_code(cutoff_hz, code):
    assert tuning.band_code(KNOWN, cutoff_hz) == code


def test_a_fractional_shared_edge_takes_the_lower_code():
    fractional = edited({"bands_khz": [60.0, 75.1, 95.0, 120.0, 150.0]})
    assert tuning.band_code(fractional, 75.1e3) == 0


@pytest.mark.parametrize("cutoff_hz", [59.9e3, 150.1e3])
def test_a_cut_off_outside_the_bands_fails(cutoff_hz):
    with pytest.raises(TuningError, match="outside the declared bands, 60 to 150 kHz"):
        tuning.band_code(KNOWN, cutoff_hz)


# Margins

def test_least_in_both_orders():
    assert tuning.least({"a": 1.0, "b": -2.0}) == ("b", -2.0)
    assert tuning.least({"b": -2.0, "a": 1.0}) == ("b", -2.0)
    assert tuning.least({"a": 3.0, "b": 3.0}) == ("a", 3.0)
    assert tuning.least({"a": -math.inf, "b": 0.0}) == ("a", -math.inf)


def test_least_of_nothing_fails():
    with pytest.raises(TuningError, match="no tuning item"):
        tuning.least({})


def comfortable():
    """A reach whose every item holds: each band passed by 10% at both ends, followers at 50 nA."""
    edges = [value * 1e3 for value in TUNING["bands_khz"]]
    codes = [{"low": edges[code] * 0.8, "high": edges[code + 1] * 1.2,
              "low_error": edges[code] * 0.9, "high_error": edges[code + 1] * 1.1} for code in range(tuning.CODES)]
    return {"codes": codes, "followers_na": dict.fromkeys(("low", "high", "low_error", "high_error"), 50.0)}


def test_margins_of_a_comfortable_reach():
    items = tuning.margins(KNOWN, {"tt": comfortable(), "ss_hot": comfortable()}, SPAN_HZ)
    assert len(items) == 2 * (2 * tuning.CODES + tuning.CODES - 1 + 4)
    assert all(value > 0 for value in items.values())
    assert items["tt code 0 reaches 60 kHz"] == pytest.approx(100 / 0.9 - 100)
    assert items["tt code 3 reaches 150 kHz"] == pytest.approx(10.0)
    # 95 * 1.1 over 95 * 0.9
    assert items["ss_hot codes 1 and 2 overlap"] == pytest.approx(100 * 1.1 / 0.9 - 100 - 10)
    # 50 nA against 5 to 500 nA
    assert items["tt follower at itune low"] == pytest.approx(900.0)


@pytest.mark.parametrize("where, value, item, expected", [
    ("low_error 0", 60e3 / 1.001, "code 0 reaches 60 kHz", 0.1),
    ("low_error 0", 60e3 * 1.001, "code 0 reaches 60 kHz", 100 / 1.001 - 100),
    ("high_error 3", 150e3 * 1.001, "code 3 reaches 150 kHz", 0.1),
    ("high_error 3", 150e3 * 0.999, "code 3 reaches 150 kHz", -0.1),
    ("low_error 2", 95e3 * 1.1 / 1.101, "codes 1 and 2 overlap", 0.1),
    ("low_error 2", 95e3 * 1.1 / 1.099, "codes 1 and 2 overlap", -0.1),
    ("follower low", 5.05, "follower at itune low", 1.0),
    ("follower low", 4.95, "follower at itune low", -1.0),
    ("follower high_error", 495.0, "follower at itune high_error", 100 * 500 / 495 - 100),
    ("follower high_error", 505.0, "follower at itune high_error", 100 * 500 / 505 - 100),
])
def test_an_item_just_either_side_of_its_limit(where, value, item, expected):
    found = comfortable()
    kind, index = where.split()
    if kind == "follower":
        found["followers_na"][index] = value
    else:
        found["codes"][int(index)][kind] = value
    items = tuning.margins(KNOWN, {"tt": found}, SPAN_HZ)
    assert items[f"tt {item}"] == pytest.approx(expected, rel=1e-6)
    assert (min(items.values()) < 0) is (expected < 0)
    if expected < 0:
        assert tuning.least(items)[0] == f"tt {item}"


def test_an_unreachable_end_has_no_margin():
    found = comfortable()
    found["codes"][2]["low_error"] = None
    found["followers_na"]["high"] = None
    items = tuning.margins(KNOWN, {"tt": found}, SPAN_HZ)
    missing = sorted(name for name, value in items.items() if value == tuning.UNREACHED)
    assert missing == ["tt code 2 reaches 95 kHz", "tt codes 1 and 2 overlap", "tt follower at itune high"]


@pytest.mark.parametrize("span_hz, codes, names", [
    ((60e3, 110e3), [0, 1, 2], ["code 2 reaches 110 kHz", "codes 1 and 2 overlap"]),
    ((80e3, 150e3), [1, 2, 3], ["code 1 reaches 80 kHz", "codes 2 and 3 overlap"]),
    ((75e3, 120e3), [1, 2], ["code 1 reaches 75 kHz", "code 2 reaches 120 kHz"]),
])
def test_only_the_codes_within_the_span_count(span_hz, codes, names):
    items = tuning.margins(KNOWN, {"tt": comfortable()}, span_hz)
    used = sorted({int(name.split()[2]) for name in items if name.startswith("tt code ")})
    assert used == codes
    assert len(items) == 2 * len(codes) + len(codes) - 1 + 4
    for name in names:
        assert f"tt {name}" in items
    # 110 kHz against 120 x 1.1
    if span_hz[1] == 110e3:
        assert items["tt code 2 reaches 110 kHz"] == pytest.approx(100 * 132 / 110 - 100)


@pytest.mark.parametrize("span_hz", [(59.9e3, 150e3), (60e3, 150.1e3)])
def test_bands_short_of_the_span_fail(span_hz):
    with pytest.raises(TuningError, match="do not span"):
        tuning.margins(KNOWN, {"tt": comfortable()}, span_hz)


# Ripple under mismatch

def hand_ripple(kind, index, gain):
    forward, feedback, gm = [1.0] * 6, [1.0] * 7, [1.0] * 7
    {"forward": forward, "feedback": feedback, "gm": gm}[kind][index - 1] = gain
    return model.ripple_pct(SYNTHESIS, copies=model.Copies(forward=tuple(forward), feedback=tuple(feedback)),
                            gm=gm, boost=False)


@pytest.fixture(scope="module")
def found():
    return tuning.sensitivities(SYNTHESIS, WEIGHTS)


def test_every_copy_and_ota_has_a_sensitivity(found):
    assert list(found) == tuning.copy_parameters(SYNTHESIS, WEIGHTS)
    assert len(found) == 6 + 7 + 7
    assert all(math.isfinite(value) and value > 0 for value in found.values())


@pytest.mark.parametrize("parameter", [("feedback", 5), ("forward", 2), ("gm", 1), ("gm", 7)])
def test_sensitivity_against_the_model(found, parameter):
    nominal = model.ripple_pct(SYNTHESIS, boost=False)
    steps = [abs(hand_ripple(*parameter, 1 + sign * 0.01) - nominal) for sign in (1, -1)]
    assert found[parameter] == pytest.approx(max(steps) / 0.01, rel=1e-9)


def test_the_ripple_grows_for_an_error_of_either_sign(found):
    nominal = model.ripple_pct(SYNTHESIS, boost=False)
    above, below = hand_ripple("forward", 2, 1.01), hand_ripple("forward", 2, 0.99)
    assert above > nominal and below > nominal
    # a central difference would nearly cancel
    central = (above - below) / 0.02
    assert abs(central) < 0.2 * found["forward", 2]


def test_copy_sigmas_average_the_units():
    sigmas = tuning.copy_sigmas(WEIGHTS, 0.01, 0.005)
    assert sorted(sigmas) == sorted(tuning.copy_parameters(SYNTHESIS, WEIGHTS))
    # F_4 = 5/2: five feedback units, two forward units
    assert sigmas["feedback", 4] == pytest.approx(0.01 / math.sqrt(5))
    assert sigmas["forward", 4] == pytest.approx(0.01 / math.sqrt(2))
    assert sigmas["forward", 3] == pytest.approx(0.01 / math.sqrt(2))
    assert sigmas["feedback", 6] == pytest.approx(0.01 / math.sqrt(2))
    assert sigmas["forward", 6] == pytest.approx(0.01)
    assert sigmas["feedback", 1] == pytest.approx(0.01)
    assert all(sigmas["gm", k] == 0.005 for k in range(1, 8))


def test_ripple_estimate_by_hand():
    sensitivity = {("gm", 1): 100.0, ("gm", 2): 200.0}
    sigmas = {("gm", 1): 0.01, ("gm", 2): 0.02, ("gm", 3): 1.0}
    nominal, estimate = tuning.ripple_estimate(SYNTHESIS, sensitivity, sigmas)
    assert nominal == pytest.approx(model.ripple_pct(SYNTHESIS, boost=False), rel=1e-12)
    # 1% and 4% in quadrature, three times
    assert estimate - nominal == pytest.approx(3 * math.sqrt(17), rel=1e-12)


def test_ripple_estimate_without_a_sigma_fails(found):
    sigmas = dict.fromkeys(found, GAIN_SIGMA)
    del sigmas["feedback", 3]
    with pytest.raises(TuningError, match="no sigma for \\[\\('feedback', 3\\)\\]"):
        tuning.ripple_estimate(SYNTHESIS, found, sigmas)


def test_monte_carlo_against_the_estimate(found):
    sigmas = dict.fromkeys(found, GAIN_SIGMA)
    nominal, estimate = tuning.ripple_estimate(SYNTHESIS, found, sigmas)
    ripples = tuning.monte_carlo(SYNTHESIS, sigmas, DRAWS, SEED)
    assert ripples.shape == (DRAWS,) and len(set(ripples.tolist())) == DRAWS
    spread = math.sqrt(np.mean((ripples - nominal) ** 2))
    predicted = (estimate - nominal) / tuning.SIGMAS
    print(f"ripple {nominal:.3f}%: rms spread over {DRAWS} draws {spread:.3f}%, first-order estimate {predicted:.3f}%")
    assert 1 / MC_FACTOR < spread / predicted < MC_FACTOR


def test_monte_carlo_without_a_sigma_fails(found):
    sigmas = dict.fromkeys(found, GAIN_SIGMA)
    del sigmas["gm", 7]
    with pytest.raises((KeyError, TuningError)):
        tuning.monte_carlo(SYNTHESIS, sigmas, 2, SEED)


def test_monte_carlo_repeats_with_its_seed(found):
    sigmas = dict.fromkeys(found, GAIN_SIGMA)
    first = tuning.monte_carlo(SYNTHESIS, sigmas, 3, SEED)
    assert tuning.monte_carlo(SYNTHESIS, sigmas, 3, SEED).tolist() == first.tolist()
    assert tuning.monte_carlo(SYNTHESIS, sigmas, 3, SEED + 1).tolist() != first.tolist()
    still = tuning.monte_carlo(SYNTHESIS, dict.fromkeys(found, 0.0), 2, SEED)
    assert still.tolist() == pytest.approx([model.ripple_pct(SYNTHESIS, boost=False)] * 2, rel=1e-12)


# The sized OTA at its corners

@pytest.fixture(scope="module")
def operating(reference_tables, sized_flf7):
    corners = sizing.read_corners(LIMITS, reference_tables[0])
    return tuning.operating_points(sized_flf7, corners)


@pytest.fixture(scope="module")
def sized(sized_flf7):
    return known(sized_flf7)


@pytest.fixture(scope="module")
def parameters():
    return mismatch.read_parameters(ngspice.kit_folder())


@pytest.fixture(scope="module")
def reference_gm(operating):
    ota = FLF7["ota"]
    return operating["tt"].gm(ota["nominal_code"], ota["nominal_follower_na"] * 1e-9)


def test_device_sigmas_at_every_corner(operating, parameters):
    assert sorted(operating) == ["ff_cold", "fs", "sf", "ss_hot", "tt"]
    for name, point in operating.items():
        sigmas = tuning.device_sigmas(point, parameters)
        for key, value in vars(sigmas).items():
            assert math.isfinite(value) and value > 0, (name, key)
        assert sigmas.copy == pytest.approx(sigmas.mirror_unit * math.sqrt(1.5) / 2, rel=1e-12)
        # 4.5 mV um over sqrt(10 um x 1 um)
        assert sigmas.input_vt == pytest.approx(1.4230e-3, rel=1e-4)


def test_mirror_unit_sigma_by_hand(operating, parameters, sized_flf7):
    point = operating["tt"]
    nmos, vdd = point.corner.nmos, point.vdd
    mirror, resistor = sized_flf7["ota"]["n_mirror"], sized_flf7["ota"]["n_degeneration"]
    assert (mirror, resistor) == ({"w": 1.0, "l": 4.0}, {"w": 0.5, "l": 40.0})
    unit = 0.25e-6

    # the degeneration's drop at half the branch current, gate at vdd
    low, high = 0.0, 1.0
    for _ in range(60):
        middle = (low + high) / 2
        if nmos.current(resistor["w"], resistor["l"], vdd, middle, 0.0) < unit:
            low = middle
        else:
            high = middle
    drop = (low + high) / 2

    vgs = nmos.vgs_for_current(unit, mirror["w"], mirror["l"], 0.5, drop)
    at = nmos.at(mirror["w"], mirror["l"], vgs, 0.5, drop)
    gm_id = at["gm"] / at["id"]
    threshold = nmos.at(resistor["w"], resistor["l"], vdd, drop, 0.0)["vth"]

    # 1/4 um mirror, 0.5/40 um resistor
    vt = 0.007 / 2
    current = math.sqrt((0.005 / 2) ** 2 + (0.003 / 1) ** 2 + (0.003 / 4) ** 2)
    triode = math.hypot(0.007 / math.sqrt(20) / (vdd - threshold - drop / 2),
                        math.sqrt((0.005 / math.sqrt(20)) ** 2 + (0.003 / 0.5) ** 2 + (0.003 / 40) ** 2))
    loop = gm_id * drop
    expected = math.sqrt((gm_id * vt) ** 2 + current ** 2 + (loop * triode) ** 2) / (1 + loop)
    assert tuning.device_sigmas(point, parameters).mirror_unit == pytest.approx(expected, rel=1e-3)


def test_gm_sigma_falls_as_the_code_rises(operating, parameters):
    point = operating["tt"]
    sigmas = tuning.device_sigmas(point, parameters)
    for follower in (10e-9, 50e-9):
        values = [tuning.gm_sigma(point, parameters, sigmas, code, follower) for code in range(tuning.CODES)]
        assert all(math.isfinite(value) and value > 0 for value in values)
        assert all(b < a for a, b in zip(values, values[1:])), values
    slope = tuning.mr_log_slope(point, 10e-9)
    assert math.isfinite(slope) and slope > 0


def test_gm_sigma_without_mismatch_is_nil(operating):
    point = operating["tt"]
    quiet = {NMOS: NO_MISMATCH, PMOS: NO_MISMATCH}
    assert tuning.gm_sigma(point, quiet, Sigmas(0.0, 0.0, 0.0, 0.0, 0.0), 1, 10e-9) == 0.0


# The replica servo

def test_replica_offset_alone(operating):
    quiet = {NMOS: NO_MISMATCH, PMOS: NO_MISMATCH}
    # 1 mV per input device: sqrt(2) mV a pair, averaged over two units, on 50 mV, three times
    error = tuning.replica_error(operating["tt"], KNOWN, quiet, Sigmas(0.0, 0.0, 0.0, 0.0, 1e-3), 0.42e-6)
    assert error == pytest.approx(0.06, rel=1e-12)


def test_replica_tail_alone(operating, sized):
    point = operating["tt"]
    quiet = {NMOS: NO_MISMATCH, PMOS: NO_MISMATCH}
    error = tuning.replica_error(point, sized, quiet, Sigmas(0.0, 0.0, 0.01, 0.0, 0.0), 0.42e-6)

    # each unit at 0.5 x 0.42 uA / 50 mV / 2 units = 2.1 uS, of which the MR takes 1 - Gm / gm_in
    share = 1 - 2.1e-6 / point.input_gm
    tails = math.sqrt(2) * share * 0.01 * 0.5e-6 * math.sqrt(2)
    assert error == pytest.approx(3 * tails / 0.21e-6, rel=1e-6)


def test_replica_mirror_alone(operating, parameters, sized):
    point = operating["tt"]
    nmos = point.corner.nmos
    only_mirror = {NMOS: parameters[NMOS], PMOS: NO_MISMATCH}
    error = tuning.replica_error(point, sized, only_mirror, Sigmas(0.0, 0.0, 0.0, 0.0, 0.0), 0.42e-6)

    # a 2/40 um device a side at two units' branch current, 1 uA
    vgs = nmos.vgs_for_current(1e-6, 2.0, 40.0, 0.5, 0.0)
    at = nmos.at(2.0, 40.0, vgs, 0.5, 0.0)
    device = math.hypot(at["gm"] / at["id"] * 0.007 / math.sqrt(80),
                        math.sqrt((0.005 / math.sqrt(80)) ** 2 + (0.003 / 2) ** 2 + (0.003 / 40) ** 2))
    ratio = math.sqrt(2) * device
    assert tuning.replica_mirror_sigma(point, sized, parameters) == pytest.approx(ratio, rel=1e-9)
    # against a signal of 0.21 uA, and the copy of itune itself
    assert error == pytest.approx(3 * ratio * math.hypot(1e-6 / 0.21e-6, 1), rel=1e-9)


def test_replica_terms_add_in_power(operating, parameters, sized):
    point = operating["tt"]
    sigmas = tuning.device_sigmas(point, parameters)
    quiet = {NMOS: NO_MISMATCH, PMOS: NO_MISMATCH}
    only_mirror = {NMOS: parameters[NMOS], PMOS: NO_MISMATCH}
    itune = 0.42e-6
    terms = [tuning.replica_error(point, sized, quiet, Sigmas(0.0, 0.0, 0.0, 0.0, sigmas.input_vt), itune),
             tuning.replica_error(point, sized, quiet, Sigmas(0.0, 0.0, sigmas.tail, 0.0, 0.0), itune),
             tuning.replica_error(point, sized, only_mirror, Sigmas(0.0, 0.0, 0.0, 0.0, 0.0), itune)]
    whole = tuning.replica_error(point, sized, parameters, sigmas, itune)
    assert whole == pytest.approx(math.sqrt(sum(term ** 2 for term in terms)), rel=1e-9)


def test_replica_error_falls_as_the_signal_grows(operating, parameters, sized):
    point = operating["tt"]
    sigmas = tuning.device_sigmas(point, parameters)
    errors = [tuning.replica_error(point, sized, parameters, sigmas, itune)
              for itune in (0.2e-6, 0.35e-6, 0.49e-6, 1e-6)]
    assert all(b < a for a, b in zip(errors, errors[1:])), errors

    errors = []
    for drive in (25.0, 50.0, 100.0):
        driven = copy.deepcopy(sized)
        driven["tuning"]["drive_mv"] = drive
        errors.append(tuning.replica_error(point, driven, parameters, sigmas, 0.42e-6))
    assert all(b < a for a, b in zip(errors, errors[1:])), errors


@pytest.fixture(scope="module")
def tt_reach(operating, parameters, sized, reference_gm):
    return tuning.reach(operating["tt"], sized, parameters, reference_gm, 1.0)


def test_reach_at_tt(tt_reach, operating, sized, reference_gm):
    point = operating["tt"]
    errors, followers, codes = tt_reach["errors"], tt_reach["followers_na"], tt_reach["codes"]
    assert 0 < errors["high"] < errors["low"] < 1

    # the errors raise the low end and lower the top
    for entry in codes:
        assert entry["low_error"] > entry["low"] and entry["high_error"] < entry["high"]
        assert entry["low"] < entry["high"]
    for key in ("low", "high", "low_error", "high_error"):
        assert all(b[key] > a[key] for a, b in zip(codes, codes[1:])), key

    # the follower gives the replica its signal: 0.5 x 0.35 uA over 50 mV, scaled by the error
    assert tuning.replica_gm(point, sized, followers["low"] * 1e-9) == pytest.approx(3.5e-6, rel=1e-6)
    assert tuning.replica_gm(point, sized, followers["low_error"] * 1e-9) == \
        pytest.approx(3.5e-6 * (1 + errors["low"]), rel=1e-6)
    assert tuning.replica_gm(point, sized, followers["high_error"] * 1e-9) == \
        pytest.approx(4.9e-6 * (1 - errors["high"]), rel=1e-6)

    # cut-offs scale with the unit's Gm from 100 kHz at the nominal setting
    for code, entry in enumerate(codes):
        assert entry["high"] == pytest.approx(100e3 * point.gm(code, followers["high"] * 1e-9) / reference_gm, rel=1e-9)
    assert tuning.cut_off_hz(point, reference_gm, reference_gm, 1.0) == 100e3


def test_follower_range_is_checked_with_the_errors_pushing_outward(tt_reach, operating, sized):
    point = operating["tt"]
    errors = tt_reach["errors"]
    lowest = tuning.follower_for_itune(point, sized, 0.35e-6, 1 - errors["low"])
    highest = tuning.follower_for_itune(point, sized, 0.49e-6, 1 + errors["high"])
    assert lowest < tt_reach["followers_na"]["low"] * 1e-9 and highest > tt_reach["followers_na"]["high"] * 1e-9
    floor, top = FOLLOWER_RANGE_NA
    worst = min(100 * lowest * 1e9 / floor - 100, 100 * top / (highest * 1e9) - 100)
    items = tuning.margins(sized, {"tt": tt_reach}, SPAN_HZ)
    assert min(value for name, value in items.items() if "follower" in name) <= worst


def test_larger_capacitors_lower_the_reach(tt_reach, operating, parameters, sized, reference_gm):
    larger = tuning.reach(operating["tt"], sized, parameters, reference_gm, 1.1)
    assert larger["followers_na"] == tt_reach["followers_na"]
    for entry, scaled in zip(tt_reach["codes"], larger["codes"]):
        for key, value in entry.items():
            assert scaled[key] == pytest.approx(value / 1.1, rel=1e-12)


# Matching at an operating point

def test_operating_point_gives_the_needed_gm(operating, sized, reference_gm):
    point = operating["ss_hot"]
    code, follower = tuning.operating_point(point, sized, 100e3, reference_gm, 1.1)
    assert code == 2
    assert point.gm(code, follower) == pytest.approx(reference_gm * 1.1, rel=1e-6)


def test_operating_point_out_of_reach_fails(operating, sized, reference_gm):
    with pytest.raises(TuningError, match="at tt code 0 does not reach 60 kHz"):
        tuning.operating_point(operating["tt"], sized, 60e3, reference_gm, 1e-3)
    with pytest.raises(TuningError, match="outside the declared bands"):
        tuning.operating_point(operating["tt"], sized, 200e3, reference_gm, 1.0)


def test_matching_at_tt(operating, parameters, sized, reference_gm, found):
    point = operating["tt"]
    result = tuning.matching(point, sized, parameters, SYNTHESIS, WEIGHTS, 100e3, reference_gm, 1.0, found)
    sigmas = tuning.device_sigmas(point, parameters)
    gm = tuning.gm_sigma(point, parameters, sigmas, 2, result["follower_na"] * 1e-9)
    assert result["code"] == 2
    assert result["copy_sigma_pct"] == pytest.approx(100 * sigmas.copy)
    assert result["gm_sigma_pct"] == pytest.approx(100 * gm)
    nominal, estimate = tuning.ripple_estimate(SYNTHESIS, found, tuning.copy_sigmas(WEIGHTS, sigmas.copy, gm))
    assert (result["ripple_pct"], result["ripple_3sigma_pct"]) == pytest.approx((nominal, estimate))
    per_copy = tuning.copy_sigmas(WEIGHTS, sigmas.copy, gm)
    largest = max(found, key=lambda key: found[key] * per_copy[key])
    assert result["largest"] == f"{largest[0]} {largest[1]}"


def test_operating_points_off_the_tables_fail(reference_tables, sized_flf7):
    corners = sizing.read_corners(LIMITS, reference_tables[0])
    longer = copy.deepcopy(sized_flf7)
    longer["ota"]["input"] = {"w": 10.0, "l": 1000.0}
    with pytest.raises(TuningError, match="l = 1000.0 lies outside the 0.4 to 256"):
        tuning.operating_points(longer, corners)
