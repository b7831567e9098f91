import math
import os
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from fosic import design, ideal, model, noise, synth
from fosic.measure import MeasureError
from fosic.model import Copies, ModelError, Spectrum

from conftest import run_plain_deck

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
FLF7 = design.load_prototype(ROOT / "designs" / "flf7.toml")
PROTOTYPE = FLF7["prototype"]
REFERENCE = synth.from_design(FLF7)
WEIGHTS = [1, 1, 1.5, 2.5, 2.5, 2, 1]
FREE = synth.synthesise(PROTOTYPE["denominator"], PROTOTYPE["numerator"], WEIGHTS)
ORDER = REFERENCE.order
UNIT_HZ = 100e3
GM = 1e-6
TOLERANCE = 0.05

# Densities at one unit copy, unequal from OTA to OTA so that a mixed-up index shows, with
# 1/f corners from 0.9 kHz to 3 kHz
SHARED = [(4e-25 * (0.6 + 0.1 * k), 8e-22 * (1.3 - 0.1 * k)) for k in range(1, ORDER + 1)]
OWN = [(2e-25 * (1.25 - 0.05 * k), 2e-22 * (0.8 + 0.05 * k)) for k in range(1, ORDER + 1)]
NONE = (0.0, 0.0)
WHITE = 5e-25


def only(k, density):
    """density on OTA k, none on the others."""
    return [density if index == k else NONE for index in range(1, ORDER + 1)]


CASES_RUN = {
    "reference": (REFERENCE, SHARED, OWN, None),
    "free weights": (FREE, SHARED, OWN, None),
    "free weights, one unit a copy": (FREE, SHARED, OWN, Copies(feedback=[1.0] * ORDER)),
    "shared only": (REFERENCE, SHARED, NONE, None),
    "own only": (REFERENCE, NONE, OWN, None),
    "OTA 7 shared only": (REFERENCE, only(7, (WHITE, 5e-22)), NONE, None),
    "OTA 7 own only": (REFERENCE, NONE, only(7, (WHITE, 5e-22)), None),
    "OTA 6 white own only": (REFERENCE, NONE, only(6, (WHITE, 0.0)), None),
    "OTA 5 flicker shared only": (REFERENCE, only(5, (0.0, 5e-22)), NONE, None),
}


def run_noise(deck, folder):
    run_plain_deck(deck, folder)
    frequency, density = ideal.read_noise_spectrum(folder / ideal.NOISE_SPECTRUM)
    return frequency, density, ideal.read_noise_total(folder / ideal.NOISE_TOTAL)


@pytest.fixture(scope="module")
def ngspice_runs(tmp_path_factory):
    """Spectrum and rms total of every case's noise netlist, each run in its own folder."""
    runs = {}
    for name, (result, shared, own, units) in CASES_RUN.items():
        folder = tmp_path_factory.mktemp("noise")
        runs[name] = run_noise(ideal.noise_netlist(result, UNIT_HZ, GM, name, shared, own, units), folder)
    return runs


# Model against ngspice

@pytest.mark.parametrize("name", CASES_RUN)
def test_integrated_noise_follows_ngspice(name, ngspice_runs):
    # ngspice's sweep starts up to a step below 1 Hz, so that it ends on fc
    result, shared, own, units = CASES_RUN[name]
    _, _, total = ngspice_runs[name]
    assert model.rms_noise(result, UNIT_HZ, shared, own, units) == pytest.approx(total, rel=TOLERANCE)


@pytest.mark.parametrize("name", CASES_RUN)
def test_noise_density_follows_ngspice(name, ngspice_runs):
    # wrdata writes nine digits
    result, shared, own, units = CASES_RUN[name]
    frequency, density, _ = ngspice_runs[name]
    expected = model.output_noise(result, frequency, UNIT_HZ, shared, own, units)
    assert np.allclose(density, expected, rtol=1e-6, atol=0)


def test_shared_noise_adds_in_amplitude_and_own_noise_in_power(ngspice_runs):
    # OTA 7's feedback copy, -F_7 into node 1, and its output copy, beta_7 = -1 into the sum.
    # At DC node 1 passes beta_7 / F_7 = -1, so the shared source gives -F_7 (-1) - 1 = 0
    # and the own sources 1 + 1 = 2 times the white density. Near fc they add nearly in phase.
    frequency, shared, _ = ngspice_runs["OTA 7 shared only"]
    _, own, _ = ngspice_runs["OTA 7 own only"]
    low = frequency >= 1.0
    assert own[low][0] == pytest.approx(2 * (WHITE + 5e-22 / frequency[low][0]), rel=1e-4)
    assert shared[low][0] < 1e-6 * own[low][0]
    assert shared[-1] > 1.9 * own[-1]
    for case in ngspice_runs["OTA 7 shared only"], ngspice_runs["OTA 7 own only"]:
        assert np.allclose(case[0], frequency)


# Hand checks at DC

@pytest.mark.parametrize("result, hand", [(REFERENCE, -1.0), (FREE, -2.0)], ids=["unit weights", "free weights"])
def test_current_into_node_7_at_dc(result, hand):
    # With the node equations at DC and a current I into node 7 alone, nodes 2 to 6 hold
    # V_1 to V_5 at 0 and node 7 holds V_6 = -I. Node 1 then needs F_6 V_6 + F_7 V_7 = 0,
    # so V_7 = F_6 I / F_7 and I_out = beta_7 V_7 = beta_7 F_6 / F_7 I: -1 with unit weights,
    # -F_6 = -2 with the free ones. A white density a at node 7 gives a or 4 a at the output.
    transfer = model.node_transfer(result, 1.0, UNIT_HZ)[0, 6]
    assert transfer == pytest.approx(hand, abs=1e-4)
    assert WHITE * abs(transfer) ** 2 == pytest.approx(WHITE * hand**2, rel=1e-4)


def test_every_node_at_dc():
    # a current into node m > 1 gives beta_7 F_(m-1) / F_7, less beta_(m-1) where OTA m-1 has
    # an output copy; into node 1 it is the filter's own DC gain, beta_7 / F_7
    for result in REFERENCE, FREE:
        transfer = model.node_transfer(result, 1.0, UNIT_HZ)[0]
        hand = [result.beta[7] / result.feedback[6]]
        hand += [result.beta[7] * result.feedback[m - 2] / result.feedback[6] - result.beta.get(m - 1, 0.0)
                 for m in range(2, ORDER + 1)]
        assert np.allclose(transfer, hand, rtol=0, atol=1e-4)


def test_ota_6_own_noise_at_dc_in_ngspice(ngspice_runs):
    # OTA 6's forward copy into node 7 gives beta_7 F_6 / F_7 = -1, its feedback copy F_6
    # into node 1 gives F_6 beta_7 / F_7 = -1: 2 times the white density at DC
    frequency, density, _ = ngspice_runs["OTA 6 white own only"]
    assert density[frequency >= 1.0][0] == pytest.approx(2 * WHITE, rel=1e-4)


@pytest.mark.parametrize("result, units, hand", [
    # forward copy into node 5: beta_7 F_4 / F_7 = -2.5, squared over one unit; feedback
    # copy of F_4 = 2.5 units into node 1: 2.5^2 / 2.5 times (beta_7 / F_7)^2 = 1
    (FREE, None, 6.25 + 2.5),
    # the same copy of one unit mirrored up 2.5 times
    (FREE, Copies(feedback=[1.0] * ORDER), 6.25 + 6.25),
    (REFERENCE, None, 1 + 1),
], ids=["F_4 units", "one unit", "unit weights"])
def test_own_noise_of_ota_4_at_dc(result, units, hand):
    density = model.output_noise(result, 1.0, UNIT_HZ, NONE, only(4, (WHITE, 0.0)), units)
    assert density[0] == pytest.approx(hand * WHITE, rel=1e-4)


def test_boost_path_takes_ota_5_output_copy_as_one_unit():
    # forward copy into node 6: beta_7 F_5 / F_7 - beta_5; feedback copy into node 1:
    # beta_7 / F_7 = -1; output copy: one unit through the boost mirror of beta_5. With
    # the boost off the output copy is not summed and node 6 loses beta_5.
    beta_5 = REFERENCE.beta[5]
    on = model.output_noise(REFERENCE, 1.0, UNIT_HZ, NONE, only(5, (WHITE, 0.0)))
    off = model.output_noise(REFERENCE, 1.0, UNIT_HZ, NONE, only(5, (WHITE, 0.0)), boost=False)
    assert on[0] == pytest.approx(((1 + beta_5) ** 2 + 1 + beta_5**2) * WHITE, rel=1e-4)
    assert off[0] == pytest.approx(2 * WHITE, rel=1e-4)


def test_own_noise_falls_as_the_units_rise():
    # every copy at twice the units of its gain halves the own part
    units = Copies([2.0] * (ORDER - 1), [2 * weight for weight in WEIGHTS], {5: 2.0, 7: 2.0})
    frequency = np.geomspace(1, 3e5, 30)
    single = model.output_noise(FREE, frequency, UNIT_HZ, NONE, OWN)
    double = model.output_noise(FREE, frequency, UNIT_HZ, NONE, OWN, units)
    assert np.allclose(double, single / 2, rtol=1e-12, atol=0)


def test_one_pair_stands_for_every_ota():
    frequency = np.geomspace(1, 3e5, 30)
    assert np.array_equal(model.output_noise(REFERENCE, frequency, UNIT_HZ, SHARED[2], OWN[4]),
                          model.output_noise(REFERENCE, frequency, UNIT_HZ, [SHARED[2]] * ORDER, [OWN[4]] * ORDER))


# Integration, band and dynamic range

def test_noise_band_ends_on_the_boost_off_cut_off():
    low, high = model.noise_band(REFERENCE, UNIT_HZ)
    assert low == 1.0
    assert high == pytest.approx(1.00003 * UNIT_HZ, rel=1e-5)


def test_integration_grid(monkeypatch):
    # 100 points a decade against 20000
    coarse = model.rms_noise(FREE, UNIT_HZ, SHARED, OWN)
    monkeypatch.setattr(model, "NOISE_POINTS_PER_DECADE", 20000)
    assert coarse == pytest.approx(model.rms_noise(FREE, UNIT_HZ, SHARED, OWN), rel=1e-6)


def test_white_noise_at_the_output_alone():
    # OTA 7's own white noise on every copy but the feedback one, whose units are so many
    # that its part vanishes: the output copy gives a fc - a over the band
    units = Copies(feedback=[1e30] * ORDER)
    low, high = model.noise_band(REFERENCE, UNIT_HZ)
    rms = model.rms_noise(REFERENCE, UNIT_HZ, NONE, only(7, (WHITE, 0.0)), units)
    assert rms == pytest.approx(math.sqrt(WHITE * (high - low)), rel=1e-8)


def test_flicker_noise_at_the_output_alone():
    # b ln(fc / 1 Hz)
    units = Copies(feedback=[1e30] * ORDER)
    _, high = model.noise_band(REFERENCE, UNIT_HZ)
    rms = model.rms_noise(REFERENCE, UNIT_HZ, NONE, only(7, (0.0, 5e-22)), units)
    assert rms == pytest.approx(math.sqrt(5e-22 * math.log(high)), rel=1e-9)


def test_full_scale_and_dynamic_range():
    # |H(0)| = 1 for the reference with either set of weights
    assert model.dc_gain(REFERENCE) == pytest.approx(-1.0, abs=1e-12)
    assert model.dc_gain(FREE, boost=False) == pytest.approx(-1.0, abs=1e-12)
    assert model.full_scale_rms(REFERENCE, 2e-6) == pytest.approx(2e-6 / math.sqrt(2), rel=1e-12)
    assert model.full_scale_rms(REFERENCE, 2e-6, Copies(output={7: 0.5}), boost=False) == \
        pytest.approx(1e-6 / math.sqrt(2), rel=1e-12)
    assert model.dynamic_range_db(1e-6, 1e-9) == pytest.approx(60.0, abs=1e-12)
    noise = model.rms_noise(REFERENCE, UNIT_HZ, SHARED, OWN)
    signal = model.full_scale_rms(REFERENCE, 1e-6)
    assert model.dynamic_range_db(signal, noise) == pytest.approx(20 * math.log10(signal / noise), abs=1e-12)


# Bad input

@pytest.mark.parametrize("value", [-1e-25, -5e-324, math.inf, math.nan, True, "1e-25", None])
@pytest.mark.parametrize("where", ["shared white", "shared flicker", "own white", "own flicker"])
def test_densities_that_are_not_zero_or_positive(where, value):
    pair = (value, 0.0) if where.endswith("white") else (0.0, value)
    sources = {"shared": only(3, pair), "own": NONE} if where.startswith("shared") else \
        {"shared": NONE, "own": only(3, pair)}
    with pytest.raises(ModelError, match=f"{where.split()[1]} part of the {where.split()[0]} density of OTA 3"):
        model.output_noise(REFERENCE, 1e3, UNIT_HZ, **sources)
    with pytest.raises(ModelError, match="OTA 3"):
        ideal.noise_netlist(REFERENCE, UNIT_HZ, GM, "bad", **sources)


def test_densities_at_zero_and_just_above():
    model.output_noise(REFERENCE, 1e3, UNIT_HZ, only(3, (5e-324, 0.0)), only(2, (0.0, 5e-324)))
    assert model.output_noise(REFERENCE, 1e3, UNIT_HZ, NONE, NONE)[0] == 0.0


@pytest.mark.parametrize("shared", [
    SHARED[:-1], SHARED + [NONE], [], (1e-25,), (1e-25, 0.0, 0.0), 1e-25, SHARED[:-1] + [(1e-25,)],
    SHARED[:-1] + [(1e-25, 0.0, 0.0)], "1e-25",
])
def test_wrong_lengths_of_densities(shared):
    with pytest.raises(ModelError, match="shared density"):
        model.output_noise(REFERENCE, 1e3, UNIT_HZ, shared, OWN)
    with pytest.raises(ModelError, match="shared density"):
        ideal.noise_netlist(REFERENCE, UNIT_HZ, GM, "bad", shared, OWN)


@pytest.mark.parametrize("units, message", [
    (Copies(forward=[1.0] * ORDER), "forward unit count"),
    (Copies(forward=[1.0] * (ORDER - 2)), "forward unit count"),
    (Copies(feedback=[1.0] * (ORDER - 1)), "feedback unit count"),
    (Copies(feedback=[1.0] * (ORDER + 1)), "feedback unit count"),
    (Copies(feedback=[1.0, 1.0, 0.0, 1.0, 1.0, 1.0, 1.0]), "feedback unit count of OTA 3"),
    (Copies(feedback=[1.0, 1.0, -1.0, 1.0, 1.0, 1.0, 1.0]), "feedback unit count of OTA 3"),
    (Copies(output={3: 1.0}), r"copy 3.*\[5, 7\]"),
    (Copies(output={0: 1.0}), "copy 0"),
    (Copies(output={7: math.inf}), "output unit count of copy 7"),
])
def test_bad_units(units, message):
    with pytest.raises(ModelError, match=message):
        model.output_noise(REFERENCE, 1e3, UNIT_HZ, SHARED, OWN, units)
    with pytest.raises(ModelError, match=message):
        ideal.noise_netlist(REFERENCE, UNIT_HZ, GM, "bad", SHARED, OWN, units)


def test_units_just_above_zero():
    model.output_noise(REFERENCE, 1e3, UNIT_HZ, SHARED, OWN, Copies(feedback=[1e-12] * ORDER))


@pytest.mark.parametrize("frequency", [0.0, -1.0, [1e3, math.nan], [], [[1e3]]])
def test_bad_frequencies(frequency):
    with pytest.raises(ModelError, match="frequenc"):
        model.output_noise(REFERENCE, frequency, UNIT_HZ, SHARED, OWN)


def test_cut_off_just_above_and_below_1_hz():
    fc = model.cut_off(REFERENCE)
    assert model.noise_band(REFERENCE, 1.0001 / fc)[1] == pytest.approx(1.0001, rel=1e-12)
    with pytest.raises(ModelError, match="not above the 1 Hz"):
        model.noise_band(REFERENCE, 0.9999 / fc)


@pytest.mark.parametrize("value", [0.0, -1e-6, math.inf, math.nan])
def test_bad_full_scale_and_rms(value):
    with pytest.raises(ModelError, match="full-scale"):
        model.full_scale_rms(REFERENCE, value)
    with pytest.raises(ModelError, match="rms signal"):
        model.dynamic_range_db(value, 1e-9)
    with pytest.raises(ModelError, match="rms noise"):
        model.dynamic_range_db(1e-6, value)


# Missing or garbled ngspice output

def test_noise_spectrum_that_is_missing_or_garbled(tmp_path):
    with pytest.raises(MeasureError, match="is missing"):
        ideal.read_noise_spectrum(tmp_path / ideal.NOISE_SPECTRUM)
    with pytest.raises(MeasureError, match="cannot be read"):
        ideal.read_noise_spectrum(CASES / "model_noise_garbled_spectrum.txt")
    for text, message in [("", "is empty"), ("1 2e-11 0\n2 2e-11 0\n", "has 3 columns, not 2"),
                          ("1 2e-11\n2 nan\n", "not finite"), ("2 2e-11\n1 2e-11\n", "do not rise"),
                          ("1 2e-11\n", "do not rise"), ("1 2e-11\n2 -2e-11\n", "negative"),
                          ("1 2e-11\n2 2e-11", "ends inside a line")]:
        (tmp_path / "spectrum.txt").write_text(text)
        with pytest.raises(MeasureError, match=message):
            ideal.read_noise_spectrum(tmp_path / "spectrum.txt")


def test_noise_total_that_is_missing_or_garbled(tmp_path):
    with pytest.raises(MeasureError, match="is missing"):
        ideal.read_noise_total(tmp_path / ideal.NOISE_TOTAL)
    for text, message in [("", "is empty"), ("7.9e-10 7.9e-10 7.9e-10\n", "has 3 columns, not 2"),
                          ("7.9e-10 7.9e-10\n7.9e-10 7.9e-10\n", "2 lines, not one total"),
                          ("0 0\n", "must be positive"), ("7.9e-10 inf\n", "not finite"),
                          ("7.9e-10 7.9e-1", "ends inside a line"), ("7.9e-10 7.9e-1x\n", "cannot be read")]:
        (tmp_path / "total.txt").write_text(text)
        with pytest.raises(MeasureError, match=message):
            ideal.read_noise_total(tmp_path / "total.txt")


def test_deck_that_writes_no_noise_fails(tmp_path):
    # the deck without its noise analysis leaves both files unwritten
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH, so the noise netlist cannot be checked")
    deck = ideal.noise_netlist(REFERENCE, UNIT_HZ, GM, "designs/flf7.toml", SHARED, OWN)
    (tmp_path / "deck.sp").write_text("".join(line for line in deck.splitlines(keepends=True)
                                              if not line.startswith("noise ")))
    subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, env=dict(os.environ, OMP_NUM_THREADS="1"),
                   capture_output=True, text=True)
    with pytest.raises(MeasureError, match="is missing"):
        ideal.read_noise_spectrum(tmp_path / ideal.NOISE_SPECTRUM)
    with pytest.raises(MeasureError, match="is missing"):
        ideal.read_noise_total(tmp_path / ideal.NOISE_TOTAL)


# The deck

def test_noise_deck_title_and_sources():
    deck = ideal.noise_netlist(REFERENCE, UNIT_HZ, GM, "designs/flf7.toml", only(7, (WHITE, 5e-22)),
                               only(5, (0.0, 5e-22)))
    lines = deck.splitlines()
    assert lines[0] == ("* Ideal FLF filter of order 7 with its OTAs' noise, generated by Fosic from "
                        "designs/flf7.toml; do not edit")
    elements = {line.split()[0]: line.split() for line in lines if line[:1].isalpha()}

    # OTA 7's copies sense node 7 with its shared noise added, the others node k itself
    assert elements["Eshared7"][1:6] == ["s7", "x7", "n7", "0", "1"]
    assert elements["Gfeedback7"][3] == "s7" and elements["Goutput7"][3] == "s7"
    assert elements["Gfeedback6"][3] == "n6" and "Eshared6" not in elements

    # a resistor of 1/gm at the temperature whose thermal noise gives the white part, and none
    # for a flicker part alone
    kelvin = float(elements["Rshared7"][5].split("=")[1]) + ideal.TEMPERATURE_K
    assert float(elements["Rshared7"][3]) == pytest.approx(1 / GM)
    assert 4 * ideal.BOLTZMANN * kelvin * GM == pytest.approx(WHITE, rel=1e-12)
    assert float(elements["Rownoutput5"][5].split("=")[1]) == -ideal.TEMPERATURE_K

    # one own source on each of OTA 5's copies, the output one at beta_5 over one unit
    assert sorted(name for name in elements if name.startswith("Gown")) == \
        ["Gownfeedback5", "Gownforward5", "Gownoutput5"]
    assert float(elements["Gownoutput5"][5]) == pytest.approx(GM * REFERENCE.beta[5], rel=1e-9)
    assert all(line.endswith("noisy=0") for line in lines if line.startswith("Rshunt"))


# Tabulated spectra

# Linear interpolation in log density against log frequency between points a tenth of a decade
# apart puts a + b/f at most (ln 10 / 10)^2 / 32 = 0.166% high, at its corner, and never low
INTERPOLATION_BOUND = math.log(10) ** 2 / 100 / 32


def tabulate(pairs):
    """a + b/f of each OTA on the OTA noise sweep, a pair of zeros as it is."""
    frequency = noise.sweep()
    return [Spectrum(frequency, white + flicker / frequency) if white or flicker else (white, flicker)
            for white, flicker in pairs]


def test_tabulated_density_against_the_pair_path():
    table_points = noise.sweep()[noise.sweep() <= 2e5]
    between = np.geomspace(1, 2e5, 2001)
    for points, exact in ((table_points, True), (between, False)):
        pairs = model.output_noise(FREE, points, UNIT_HZ, SHARED, OWN)
        tabulated = model.output_noise(FREE, points, UNIT_HZ, tabulate(SHARED), tabulate(OWN))
        if exact:
            assert np.allclose(tabulated, pairs, rtol=1e-12, atol=0)
        else:
            assert np.all(tabulated >= pairs * (1 - 1e-12))
            assert np.all(tabulated <= pairs * (1 + INTERPOLATION_BOUND))


@pytest.mark.parametrize("name", ["reference", "free weights", "own only", "OTA 7 shared only"])
def test_tabulated_rms_noise_against_the_pair_path(name):
    # within 0.009% for these sources
    result, shared, own, units = CASES_RUN[name]
    shared_tables = tabulate(shared if isinstance(shared, list) else [shared] * ORDER)
    own_tables = tabulate(own if isinstance(own, list) else [own] * ORDER)
    assert model.rms_noise(result, UNIT_HZ, shared_tables, own_tables, units) == \
        pytest.approx(model.rms_noise(result, UNIT_HZ, shared, own, units), rel=1.5e-4)


def test_one_spectrum_stands_for_every_ota():
    frequency = np.geomspace(1, 3e5, 30)
    (table,) = tabulate([SHARED[2]])
    assert np.array_equal(model.output_noise(REFERENCE, frequency, UNIT_HZ, table, OWN),
                          model.output_noise(REFERENCE, frequency, UNIT_HZ, [table] * ORDER, OWN))


def test_spectra_and_pairs_mix():
    # OTA 3 tabulated, the others as pairs, against OTA 3's part alone
    frequency = noise.sweep()[:50]
    mixed = [SHARED[index] if index != 2 else tabulate([SHARED[2]])[0] for index in range(ORDER)]
    third = only(3, SHARED[2])
    others = [NONE if index == 2 else SHARED[index] for index in range(ORDER)]
    expected = (model.output_noise(REFERENCE, frequency, UNIT_HZ, third, NONE)
                + model.output_noise(REFERENCE, frequency, UNIT_HZ, others, NONE))
    assert np.allclose(model.output_noise(REFERENCE, frequency, UNIT_HZ, mixed, NONE), expected, rtol=1e-12, atol=0)


def test_spectrum_scaled():
    table = Spectrum([1.0, 10.0, 100.0], [4e-24, 1e-24, 2e-25])
    doubled = table.scaled(2)
    assert np.array_equal(doubled.frequency, table.frequency)
    assert np.array_equal(doubled.density, 2 * table.density)
    assert table.density[0] == 4e-24
    # half-way in log frequency the geometric mean
    assert table.at(math.sqrt(10))[0] == pytest.approx(2e-24, rel=1e-12)
    assert doubled.at([3.0, 30.0]) == pytest.approx(2 * table.at([3.0, 30.0]), rel=1e-12)


@pytest.mark.parametrize("frequency, passes", [
    (1.0, True), (1e6, True), (1.0 * (1 - 1e-12), False), (1e6 * (1 + 1e-12), False), ([1e3, 2e6], False),
])
def test_spectrum_at_and_just_outside_its_span(frequency, passes):
    (table,) = tabulate([SHARED[0]])
    if passes:
        assert table.at(frequency)[0] == pytest.approx(SHARED[0][0] + SHARED[0][1] / frequency, rel=1e-12)
    else:
        with pytest.raises(ModelError, match="the spectrum is tabulated from 1 Hz to 1e\\+06 Hz, not at"):
            table.at(frequency)


def test_band_outside_the_table_is_refused():
    # a table from 1.01 Hz, and a cut-off above the sweep's 1 MHz
    frequency = noise.sweep()
    late = Spectrum(frequency * 1.01, SHARED[0][0] + SHARED[0][1] / frequency)
    with pytest.raises(ModelError, match="the shared density of OTA 4 is tabulated from 1.01 Hz .* not at 1 Hz"):
        model.rms_noise(REFERENCE, UNIT_HZ, [SHARED[0]] * 3 + [late] + [SHARED[0]] * 3, OWN)
    (table,) = tabulate([OWN[0]])
    with pytest.raises(ModelError, match="the own density of OTA 1 is tabulated from 1 Hz to 1e\\+06 Hz"):
        model.rms_noise(REFERENCE, 20 * UNIT_HZ, SHARED, table)


@pytest.mark.parametrize("frequency, density, message", [
    ([1.0, 10.0], [1e-24], "2 frequencies and 1 densities"),
    ([1.0], [1e-24], "at least two points"),
    ([], [], "at least two points"),
    ([1.0, 1.0, 10.0], [1e-24] * 3, "positive, finite and rising"),
    ([10.0, 1.0], [1e-24] * 2, "positive, finite and rising"),
    ([0.0, 1.0], [1e-24] * 2, "positive, finite and rising"),
    ([1.0, math.inf], [1e-24] * 2, "positive, finite and rising"),
    ([1.0, math.nan], [1e-24] * 2, "positive, finite and rising"),
    ([1.0, 10.0], [1e-24, 0.0], "density at 10 Hz is not positive"),
    ([1.0, 10.0], [-1e-24, 1e-24], "density at 1 Hz is not positive"),
    ([1.0, 10.0], [1e-24, math.nan], "density at 10 Hz is not positive"),
    ([1.0, 10.0], [math.inf, 1e-24], "density at 1 Hz is not positive"),
    ([1.0, 10.0], ["1e-24", "1e-24"], "list of numbers"),
    ([1.0, 10.0], [True, True], "list of numbers"),
    ([[1.0, 10.0]], [[1e-24, 1e-24]], "one-dimensional"),
    ("1 10", [1e-24, 1e-24], "list of numbers"),
    (None, [1e-24, 1e-24], "list of numbers"),
    ([1.0, 10.0], 1e-24, "list of numbers"),
])
def test_garbled_spectrum_is_refused(frequency, density, message):
    with pytest.raises(ModelError, match=message):
        Spectrum(frequency, density)


@pytest.mark.parametrize("factor", [0.0, -1.0, math.inf, math.nan, True, "2"])
def test_spectrum_scaled_by_what_is_not_positive(factor):
    with pytest.raises(ModelError, match="scale factor"):
        Spectrum([1.0, 10.0], [1e-24, 1e-25]).scaled(factor)


def test_netlist_takes_no_spectrum():
    (table,) = tabulate([SHARED[0]])
    with pytest.raises(ModelError, match="shared density"):
        ideal.noise_netlist(REFERENCE, UNIT_HZ, GM, "bad", table, OWN)


# The check of the tabulated path against ngspice

@pytest.mark.parametrize("name", ["free weights", "OTA 5 flicker shared only"])
def test_tabulated_noise_check(name, tmp_path):
    # 0.002% and 0.0007%
    result, shared, own, units = CASES_RUN[name]
    assert abs(ideal.tabulated_noise_check_pct(result, UNIT_HZ, shared, own, units, tmp_path)) < 100 * TOLERANCE


def test_noise_check_sees_a_doubled_density(tmp_path, monkeypatch):
    # every density twice what ngspice gets gives sqrt(2) - 1 = 41.4% too much
    tabulated = ideal.tabulated
    monkeypatch.setattr(ideal, "tabulated", lambda pairs, order, name: [
        source.scaled(2) for source in tabulated(pairs, order, name)])
    assert ideal.tabulated_noise_check_pct(REFERENCE, UNIT_HZ, SHARED, OWN, None, tmp_path) == \
        pytest.approx(100 * (math.sqrt(2) - 1), abs=0.05)


def test_noise_check_that_cannot_run_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(ideal.CheckError, match="ngspice is not on PATH"):
        ideal.tabulated_noise_check_pct(REFERENCE, UNIT_HZ, SHARED, OWN, None, tmp_path / "run")


def test_noise_check_without_its_total_fails(tmp_path, monkeypatch):
    # a deck that writes its spectrum but not its total, after a finished check has left both
    # files in the folder
    ideal.tabulated_noise_check_pct(REFERENCE, UNIT_HZ, SHARED, OWN, None, tmp_path)
    netlist = ideal.noise_netlist
    monkeypatch.setattr(ideal, "noise_netlist", lambda *arguments: "".join(
        line for line in netlist(*arguments).splitlines(keepends=True)
        if line not in ("setplot noise2\n", f"wrdata {ideal.NOISE_TOTAL} onoise_total\n")))
    with pytest.raises(ideal.CheckError, match="ideal_noise_total.txt is missing"):
        ideal.tabulated_noise_check_pct(REFERENCE, UNIT_HZ, SHARED, OWN, None, tmp_path)
