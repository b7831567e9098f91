"""The OTA's noise deck on the schematic of the first hand sizes, its split and its fits."""

import math
import re
import shutil
from pathlib import Path

import numpy as np
import pytest
from scipy import optimize

from fosic import benches, design, ngspice, noise, runner, sizing, tables, xschem
from fosic.cli import kit_root
from fosic.measure import read_table
from fosic.noise import Fit, NoiseError, Result

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "flf7.limits.toml"
SOURCE = "designs/flf7.toml"
SWEEP = np.logspace(0, 6, 61)
AC_SWEEP = np.logspace(3, 7, 81)

# Tolerances

# The kit's PMOS flicker falls as 1/f^1.152, so white + 1/f sits up to 16% below the shared
# part at 10 Hz at the top setting; a factor of two lies far outside
FIT_TOLERANCE = 0.20

# The hand sums below put each device's own noise from the operating point through the circuit;
# they came within 1% of the simulation
HAND_TOLERANCE = 0.05


# Runs

def require_ngspice():
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH, so the noise deck cannot be checked")


@pytest.fixture(scope="module")
def netlist(tmp_path_factory, sized_flf7):
    require_ngspice()
    folder = tmp_path_factory.mktemp("noise_netlist")
    xschem.write_ota(sized_flf7, folder / "xschem", source=SOURCE)
    return xschem.netlist(folder / "xschem" / f"{xschem.CELL}.sch", folder / "ota.spice",
                          kit_root(sized_flf7["kit"]))


@pytest.fixture(scope="module")
def runs(tmp_path_factory, sized_flf7, netlist):
    """Every corner of the specification at both settings, and the folder that holds the runs."""
    folder = tmp_path_factory.mktemp("noise")
    return folder, noise.ota_noise(sized_flf7, netlist, runner.read_corners(LIMITS), folder, jobs=2)


def tt():
    return next(corner for corner in runner.read_corners(LIMITS) if corner.name == "tt")


# The low setting's Gm at 100 kHz against 1 kHz, on the reference build's budget deck at tt
# (code 0, 5 nA, with the extracted wiring), as the design note Unit OTA gives it under
# Off segments gated to vdd and Layout by function: a lead of 0.66 degrees with the layout placed
# in groups; 1.61 with each internal net's trunk over its devices in rows by kind, 5.71 with every
# trunk at the cell's edge, 19.4 with the off gates on the pair sources
LOW_LEAD_DEG = 0.66


def test_low_setting_lead_at_tt_against_the_ota_note():
    folder = ROOT / "build" / "flf7" / "budget" / "noise" / "tt" / "low"
    if not folder.is_dir():
        pytest.fail(f"{folder} is missing: make builds the reference design first")
    frequency, response = noise.gm_sweep(folder)
    at = int(np.argmin(np.abs(frequency - 100e3)))
    assert frequency[0] == pytest.approx(1e3) and frequency[at] == pytest.approx(100e3)
    lead = math.degrees(np.angle(response[at] / response[0]))
    assert lead == pytest.approx(LOW_LEAD_DEG, abs=1.0)


def parts(folder):
    frequency, copy1, _, difference = noise.spectra(folder)
    shared, own = noise.split(copy1, difference)
    return frequency, {"shared": shared, "own": own}


def test_every_corner_runs_at_both_settings(runs):
    _, figures = runs
    assert list(figures) == [corner.name for corner in runner.read_corners(LIMITS)]
    for corner, settings in figures.items():
        assert list(settings) == list(runner.SETTINGS), corner
        assert settings["low"].gm < settings["top"].gm, corner


@pytest.mark.parametrize("frequency", [10.0, 100e3])
@pytest.mark.parametrize("part", ["shared", "own"])
@pytest.mark.parametrize("setting", list(runner.SETTINGS))
def test_fit_against_the_spectrum_at_tt(runs, setting, part, frequency):
    folder, figures = runs
    sweep, spectra = parts(folder / "tt" / setting)
    index = int(np.argmin(np.abs(np.log(sweep / frequency))))
    assert sweep[index] == pytest.approx(frequency, rel=1e-6)
    fitted = getattr(figures["tt"][setting], part)
    assert fitted.density(frequency) == pytest.approx(spectra[part][index], rel=FIT_TOLERANCE)


@pytest.mark.parametrize("setting", list(runner.SETTINGS))
def test_second_copy_alone_gives_the_first_copys_density(runs, setting):
    # the schematic is symmetric, so the copies agree to the last digit that wrdata writes
    folder, figures = runs
    _, copy1, copy2, _ = noise.spectra(folder / "tt" / setting)
    assert np.max(np.abs(copy2 / copy1 - 1)) < 1e-6
    assert figures["tt"][setting].copy_difference < 1e-6


def test_output_conductance_against_the_gm(runs):
    # a cascoded output: its conductance is a small fraction of Gm at every corner and setting
    _, figures = runs
    assert len(figures) == 5
    for name, settings in figures.items():
        for setting, figure in settings.items():
            assert 0 < figure.output_conductance < 1e-3 * figure.gm, (name, setting)


def test_gm_of_the_copies_at_tt(runs):
    # the poly sources read i(o1p) - i(o1n) with the characterisation bench's sign; Gm rises
    # from code 0 at 5 nA to code 3 at 500 nA (the OTA note has 1.236 uS at code 0 and 5 nA)
    folder, figures = runs
    first, second = noise.transconductance(folder / "tt" / "low")
    assert first == pytest.approx(1.236e-6, rel=0.02)
    assert second == pytest.approx(first, rel=1e-6)
    assert figures["tt"]["top"].gm > 4 * first


# The hand calculation

ROLES = {
    "input": ("xmina1", "pmos", ("gm", "sid")),
    "tail": ("xmtaila1", "pmos", ("gm", "gmb", "sid")),
    "tail_degeneration": ("xmtdega1", "pmos", ("gds", "sid")),
    "diode": ("xmnma1u0", "nmos", ("gm", "gmb", "sid")),
    "diode_degeneration": ("xmnda1u0", "nmos", ("gds", "sid")),
    "output": ("xmomo1pa1", "nmos", ("gm", "gmb", "sid")),
    "output_degeneration": ("xmodo1pa1", "nmos", ("gds", "sid")),
    "source": ("xmpmo1p", "pmos", ("gm", "gmb", "sid")),
    "source_degeneration": ("xmpdo1p", "pmos", ("gds", "sid")),
}
ROLES.update({f"mr_{segment}{side}": (f"xmr1s{segment}{side}", "pmos", ("gds", "sid"))
              for segment in range(4) for side in "pn"})


@pytest.fixture(scope="module")
def operating_point(tmp_path_factory, sized_flf7, netlist):
    """gm, gmb, gds and the thermal noise density sid of one device of each role, at tt and the
    top setting, from the noise deck with an op inserted before its analyses."""
    folder = tmp_path_factory.mktemp("noise_op")
    vectors = [(role, quantity, f"@n.x1.{device}.nsg13_hv_{model}[{quantity}]")
               for role, (device, model, quantities) in ROLES.items() for quantity in quantities]
    title, body = noise.deck(sized_flf7, "top", SOURCE).split("\n", 1)
    marker = "* Gm of each copy\n"
    assert marker in body
    probe = "op\nwrdata op.txt " + " ".join(vector for *_, vector in vectors) + "\n"
    (folder / "run.sp").write_text(f"{title}\n{runner.header(tt(), netlist)}{body.replace(marker, probe + marker)}")
    ngspice.run(folder, ngspice.kit_folder())

    # wrdata pairs each value with the op's scale
    values = read_table(folder / "op.txt", 2 * len(vectors))[0, 1::2]
    point = {}
    for (role, quantity, _), value in zip(vectors, values):
        point.setdefault(role, {})[quantity] = float(value)
    return point


def degenerated(device, degeneration):
    """Drain noise of a saturated device over a degeneration to a rail: the device's own noise
    through the divider of the degeneration's conductance, the degeneration's through gm + gmb."""
    drive = device["gm"] + device["gmb"]
    conductance = degeneration["gds"]
    return ((conductance ** 2 * device["sid"] + drive ** 2 * degeneration["sid"])
            / (conductance + drive) ** 2)


def hand_figures(point):
    """Gm and the white shared and own densities of the first copy, in A^2/Hz.

    Pair: the tails feed the sources, the MR of conductance G joins them, and x = 2 G / gm. The
    difference of a pair's drains is (i_tail1 - i_tail2 - 2 i_MR + x (i_in1 - i_in2)) / (1 + x),
    and a copy takes half of each pair's difference, so the pairs give
    (S_tail + 2 S_MR + x^2 S_in) / (1 + x)^2 and Gm = gm x / (1 + x). A diode of two units
    turns its noise into a gate voltage that each one-unit output copies at half, so its four
    diodes give 2 S_unit to each copy. Own: four output units and two PMOS sources, directly.
    """
    conductance = sum(point[f"mr_{segment}{side}"]["gds"] for segment in range(4) for side in "pn")
    resistor = sum(point[f"mr_{segment}{side}"]["sid"] for segment in range(4) for side in "pn")
    gm = point["input"]["gm"]
    ratio = 2 * conductance / gm
    tail = degenerated(point["tail"], point["tail_degeneration"])
    pair = (tail + 2 * resistor + ratio ** 2 * point["input"]["sid"]) / (1 + ratio) ** 2
    diode = degenerated(point["diode"], point["diode_degeneration"])
    output = degenerated(point["output"], point["output_degeneration"])
    source = degenerated(point["source"], point["source_degeneration"])
    return gm * ratio / (1 + ratio), pair + 2 * diode, 4 * output + 2 * source


def test_gm_at_the_top_setting_against_the_hand_calculation(runs, operating_point):
    # 5.839 uS by hand, 5.827 uS simulated
    gm, _, _ = hand_figures(operating_point)
    assert runs[1]["tt"]["top"].gm == pytest.approx(gm, rel=0.02)


@pytest.mark.parametrize("part, index", [("shared", 1), ("own", 2)])
def test_white_noise_at_the_top_setting_against_the_hand_calculation(runs, operating_point, part, index):
    # At 1 MHz, the top of the sweep, the flicker of every device is below 1% of its thermal
    # noise. By hand 1.373e-25 (shared) and 1.245e-25 A^2/Hz (own), simulated 1.363e-25 and
    # 1.258e-25; the fitted white lies 10% (shared) and 3% (own) below, see FIT_TOLERANCE.
    # 4kT gm of one input device alone is 1.59e-25.
    folder, _ = runs
    _, spectra = parts(folder / "tt" / "top")
    assert spectra[part][-1] == pytest.approx(hand_figures(operating_point)[index], rel=HAND_TOLERANCE)


# The deck

def test_deck_starts_with_its_title_and_holds_the_characterisation_circuit(sized_flf7):
    text = noise.deck(sized_flf7, "top", SOURCE)
    title = text.splitlines()[0]
    assert title.startswith("* ") and "generated by Fosic" in title
    characterisation = benches.ota_char(sized_flf7, SOURCE)
    circuit = characterisation.split("\n\n", 1)[1].split("\n.control\n")[0]
    assert circuit in text


@pytest.mark.parametrize("setting, follower, bit", [("low", "5e-09", 0), ("top", "5e-07", 1)])
def test_deck_sets_the_code_and_the_follower_current(sized_flf7, setting, follower, bit):
    text = noise.deck(sized_flf7, setting, SOURCE)
    assert f"alter @itune[dc] = {follower}\n" in text
    assert f"alter @vcs1[dc] = {bit} * $supply\n" in text
    assert f"alter @vcs0[dc] = {bit} * $supply\n" in text
    assert text.count("noise v(") == 3 and f"dec {noise.POINTS_PER_DECADE} 1 1e+06" in text


def test_unknown_setting_fails(sized_flf7):
    with pytest.raises(NoiseError, match="no setting 'middle'"):
        noise.deck(sized_flf7, "middle", SOURCE)


# The fit

def test_fit_gives_back_known_white_and_flicker():
    fitted = noise.fit(SWEEP, 1.2e-25 + 8.4e-22 / SWEEP)
    assert fitted.white == pytest.approx(1.2e-25, rel=1e-9)
    assert fitted.flicker == pytest.approx(8.4e-22, rel=1e-9)
    assert fitted.corner_hz == pytest.approx(7000, rel=1e-9)
    assert fitted.residual < 1e-9


def relative_deviation(fitted, density):
    return math.sqrt(np.mean((fitted.density(SWEEP) / density - 1) ** 2))


def test_fit_against_unconstrained_least_squares():
    # 1/f^1.15 with a corner at 10 kHz, which no white plus 1/f follows; where both terms come
    # out positive the non-negative fit is the plain least squares one
    density = 1e-25 * (1 + (1e4 / SWEEP) ** 1.15)
    rows = np.column_stack((1 / density, 1 / (SWEEP * density)))
    (white, flicker), *_ = np.linalg.lstsq(rows, np.ones_like(density), rcond=None)
    fitted = noise.fit(SWEEP, density)
    assert fitted.white == pytest.approx(white, rel=1e-9)
    assert fitted.flicker == pytest.approx(flicker, rel=1e-9)
    assert fitted.residual == pytest.approx(relative_deviation(fitted, density), rel=1e-12)


def test_flicker_that_would_be_negative_is_zero():
    # with no flicker term the best white is sum(1/d) / sum(1/d^2)
    density = 1e-25 - 1e-26 / SWEEP
    fitted = noise.fit(SWEEP, density)
    assert fitted.flicker == 0.0
    assert fitted.white == pytest.approx(np.sum(1 / density) / np.sum(1 / density**2), rel=1e-9)
    assert fitted.residual == pytest.approx(relative_deviation(fitted, density), rel=1e-12)


def test_white_that_would_be_negative_is_zero():
    # with no white term the best flicker is sum(1/(f d)) / sum(1/(f d)^2)
    density = 1e-21 / SWEEP - 1e-28
    fitted = noise.fit(SWEEP, density)
    assert fitted.white == 0.0 and fitted.corner_hz == math.inf
    assert fitted.flicker == pytest.approx(np.sum(1 / (SWEEP * density)) / np.sum(1 / (SWEEP * density) ** 2),
                                           rel=1e-9)


def test_spectrum_of_another_shape_is_reported():
    # 1/f^2 below a 10 kHz corner
    density = 1e-25 * (1 + (1e4 / SWEEP) ** 2)
    fitted = noise.fit(SWEEP, density)
    assert fitted.residual > 0.5
    assert fitted.residual == pytest.approx(relative_deviation(fitted, density), rel=1e-12)


@pytest.mark.parametrize("value", [-1e-27, 0.0, math.nan])
def test_part_that_is_not_positive_fails(value):
    density = 1e-25 + 1e-21 / SWEEP
    density[40] = value
    with pytest.raises(NoiseError, match="shared part: the density is not positive at 10000 Hz"):
        noise.fit(SWEEP, density, part="shared part")


def test_sweep_short_of_the_band_fails():
    with pytest.raises(NoiseError, match="does not reach from 1 Hz to 1e\\+06 Hz"):
        noise.fit(SWEEP[:-1], 1e-25 + 1e-21 / SWEEP[:-1])


def ripple(depth):
    """White and 1/f with a ripple that alternates from point to point, which no fit takes up."""
    return (1e-25 + 1e-21 / SWEEP) * (1 + depth * (-1) ** np.arange(len(SWEEP)))


def test_deviation_of_40_percent_is_reported():
    depth = optimize.brentq(lambda depth: noise.fit(SWEEP, ripple(depth)).residual - 0.40, 0.01, 0.9, xtol=1e-12)
    fitted = noise.fit(SWEEP, ripple(depth))
    assert fitted.residual == pytest.approx(0.40, rel=1e-9)
    assert fitted.residual == pytest.approx(relative_deviation(fitted, ripple(depth)), rel=1e-12)


# Output files

SHARED = 1.4e-25 + 1.3e-21 / SWEEP
OWN = 1.2e-25 + 1.0e-21 / SWEEP


def one_pole(gm, pole_hz=6e6):
    return lambda frequency: gm / (1 + 1j * frequency / pole_hz)


def write_run(folder, copy2=None, gm=2e-6, response=None):
    """A run's tables as wrdata writes them, from known parts; amplitudes, not powers. Gm has one
    pole at 6 MHz unless response gives it against frequency."""
    copy1 = SHARED + OWN
    copy2 = copy1 if copy2 is None else copy2
    folder.mkdir(parents=True, exist_ok=True)
    for name, density in ((noise.FILES["copy1"], copy1), (noise.FILES["copy2"], copy2),
                          (noise.FILES["difference"], 2 * OWN)):
        rows = [f" {frequency:.17e}  {math.sqrt(value):.17e} \n" for frequency, value in zip(SWEEP, density)]
        (folder / name).write_text("".join(rows))
    (folder / "gm.txt").write_text(f" 1e3 {gm:.17e} -1e-10 1e3 {gm:.17e} -1e-10 \n")

    # Gm half on each output, and an output conductance of 1 nS
    response = (response or one_pole(gm))(AC_SWEEP) / 2
    rows = [f" {f:.17e} {r.real:.17e} {r.imag:.17e} {f:.17e} {-r.real:.17e} {-r.imag:.17e} \n"
            for f, r in zip(AC_SWEEP, response)]
    (folder / "gm_phase.txt").write_text("".join(rows))
    (folder / "output.txt").write_text(" 1e3 -1e-09 0 \n")
    return folder


def test_result_of_known_parts(tmp_path):
    figures = noise.result(write_run(tmp_path), 27.0)
    # the lag is read against 1 kHz, which takes 0.07% off the pole
    assert figures.pole_hz == pytest.approx(6e6, rel=2e-3)
    assert figures.output_conductance == pytest.approx(1e-9)
    assert figures.shared.white == pytest.approx(1.4e-25, rel=1e-9)
    assert figures.shared.flicker == pytest.approx(1.3e-21, rel=1e-9)
    assert figures.own.white == pytest.approx(1.2e-25, rel=1e-9)
    assert figures.own.flicker == pytest.approx(1.0e-21, rel=1e-9)
    assert figures.gm == pytest.approx(2e-6, rel=1e-6)
    assert figures.thermal == pytest.approx(4 * 1.380649e-23 * 300.15 * 2e-6, rel=1e-6)
    assert figures.white_over_thermal == pytest.approx(2.6e-25 / figures.thermal, rel=1e-9)
    assert figures.corner_hz == pytest.approx(2.3e-21 / 2.6e-25, rel=1e-9)


def test_result_carries_the_spectra_and_the_gm_sweep(tmp_path):
    # wrdata's amplitudes are written with 17 digits here
    figures = noise.result(write_run(tmp_path), 27.0)
    assert np.allclose(figures.frequency, SWEEP, rtol=1e-15, atol=0)
    assert np.allclose(figures.shared_density, SHARED, rtol=1e-12, atol=0)
    assert np.allclose(figures.own_density, OWN, rtol=1e-12, atol=0)
    assert np.allclose(figures.ac_frequency, AC_SWEEP, rtol=1e-15, atol=0)
    assert np.allclose(figures.gm_response, one_pole(2e-6)(AC_SWEEP), rtol=1e-12, atol=0)
    assert figures.pole_reason == ""
    with pytest.raises(ValueError):
        figures.shared_density[0] = 0.0


def test_result_made_from_figures_alone_has_no_spectra():
    fitted = Fit(1e-25, 1e-21, 0.0)
    figures = Result(fitted, fitted, 1e-6, 1.0, 0.0, 5e6, 1e-9)
    assert figures.pole_hz == 5e6 and figures.output_conductance == 1e-9
    assert figures.frequency is None and figures.gm_response is None and figures.pole_reason == ""


def equal_poles(count, lag_degrees):
    """Gm with count equal poles that lag by lag_degrees at the phase frequency against 1 kHz."""
    def lag(pole):
        return count * (math.atan(noise.PHASE_AT_HZ / pole) - math.atan(noise.AC_START_HZ / pole))

    pole = optimize.brentq(lambda pole: math.degrees(lag(pole)) - lag_degrees, 1e4, 1e8, xtol=1e-6)
    return lambda frequency: 2e-6 / (1 + 1j * frequency / pole) ** count


@pytest.mark.parametrize("count, lag", [(2, 89.0), (2, 91.0), (3, 214.0)])
def test_phase_beyond_one_pole_leaves_no_pole_and_says_why(tmp_path, count, lag):
    # one pole gives at most 90 degrees; the phase is read to 0.01 degree near 1.5 MHz
    response = equal_poles(count, lag)
    figures = noise.result(write_run(tmp_path, response=response), 27.0)
    if lag < 90:
        assert figures.pole_hz == pytest.approx(noise.PHASE_AT_HZ / math.tan(math.radians(lag)), rel=2e-3)
        assert figures.pole_reason == ""
    else:
        assert math.isnan(figures.pole_hz)
        assert figures.pole_reason == (f"the phase at 1.5e+06 Hz is {lag:.3g} degrees off, "
                                       "beyond what one pole can give")
    assert np.allclose(figures.gm_response, response(AC_SWEEP), rtol=1e-12, atol=0)


@pytest.mark.parametrize("sweep, message", [
    (AC_SWEEP * 2, "is not a rising sweep from 1000 Hz to 1e\\+07 Hz"),
    (AC_SWEEP[::-1], "is not a rising sweep"),
    (np.where(np.arange(81) == 40, AC_SWEEP[39], AC_SWEEP), "is not a rising sweep"),
])
def test_gm_sweep_off_its_frequencies_fails(tmp_path, sweep, message):
    folder = write_run(tmp_path)
    path = folder / "gm_phase.txt"
    rows = [line.split() for line in path.read_text().splitlines()]
    path.write_text("".join(f" {f:.17e} {row[1]} {row[2]} {f:.17e} {row[4]} {row[5]} \n"
                            for f, row in zip(sweep, rows)))
    with pytest.raises(NoiseError, match=message):
        noise.result(folder, 27.0)


def test_gm_traces_on_two_sweeps_fail(tmp_path):
    folder = write_run(tmp_path)
    path = folder / "gm_phase.txt"
    rows = path.read_text().splitlines(keepends=True)
    fields = rows[10].split()
    fields[3] = f"{float(fields[3]) * 1.01:.17e}"
    rows[10] = " " + " ".join(fields) + " \n"
    path.write_text("".join(rows))
    with pytest.raises(NoiseError, match="the traces do not share one sweep"):
        noise.result(folder, 27.0)


# Between the settings

def figures_with(gm, shared, own, sweep=SWEEP):
    fitted = Fit(1e-25, 1e-21, 0.0)
    return Result(fitted, fitted, gm, 1.0, 0.0, frequency=sweep, shared_density=shared, own_density=own)


# The low setting's shared part is above the top's below 1 kHz and below it above, and the own
# parts the other way round, so a blend that takes the wrong setting shows at either end
LOW_SHARED = 4e-25 + 4e-21 / SWEEP
TOP_SHARED = 9e-25 + 1e-22 / SWEEP
LOW_OWN = 2e-25 + 1e-23 / SWEEP
TOP_OWN = 1e-25 + 1e-22 / SWEEP
SETTINGS_AT = {"low": figures_with(1e-6, LOW_SHARED, LOW_OWN), "top": figures_with(4e-6, TOP_SHARED, TOP_OWN)}


def test_spectra_between_the_settings():
    # half-way in log Gm the geometric mean of the two settings at every point
    assert np.any(LOW_SHARED > TOP_SHARED) and np.any(LOW_SHARED < TOP_SHARED)
    assert np.any(LOW_OWN > TOP_OWN) and np.any(LOW_OWN < TOP_OWN)
    frequency, shared, own, inside = noise.spectra_at(SETTINGS_AT, 2e-6)
    assert inside and np.array_equal(frequency, SWEEP)
    assert np.allclose(shared, np.sqrt(LOW_SHARED * TOP_SHARED), rtol=1e-12, atol=0)
    assert np.allclose(own, np.sqrt(LOW_OWN * TOP_OWN), rtol=1e-12, atol=0)

    # a quarter of the way
    _, shared, _, _ = noise.spectra_at(SETTINGS_AT, math.sqrt(2) * 1e-6)
    assert np.allclose(shared, LOW_SHARED ** 0.75 * TOP_SHARED ** 0.25, rtol=1e-12, atol=0)


@pytest.mark.parametrize("gm, setting, inside", [
    (1e-6, "low", True), (4e-6, "top", True),
    (1e-6 * (1 - 1e-9), "low", False), (4e-6 * (1 + 1e-9), "top", False),
    (0.1e-6, "low", False), (40e-6, "top", False),
])
def test_spectra_at_and_beyond_the_settings(gm, setting, inside):
    _, shared, own, found = noise.spectra_at(SETTINGS_AT, gm)
    assert found is inside
    assert np.array_equal(shared, SETTINGS_AT[setting].shared_density)
    assert np.array_equal(own, SETTINGS_AT[setting].own_density)


@pytest.mark.parametrize("top_gm", [1e-6, 0.5e-6])
def test_settings_swapped_or_equal_fail(top_gm):
    results = {"low": SETTINGS_AT["low"], "top": figures_with(top_gm, TOP_SHARED, TOP_OWN)}
    with pytest.raises(NoiseError, match="is not below the top setting's"):
        noise.spectra_at(results, 1e-6)
    with pytest.raises(NoiseError, match="is not below the top setting's"):
        noise.spectra_at({"low": SETTINGS_AT["top"], "top": SETTINGS_AT["low"]}, 2e-6)


@pytest.mark.parametrize("top, message", [
    (figures_with(4e-6, None, None), "the top setting carries no spectra"),
    (figures_with(4e-6, TOP_SHARED, TOP_OWN, SWEEP * (1 + 1e-6)), "not on one sweep"),
    (figures_with(4e-6, TOP_SHARED[:-1], TOP_OWN[:-1], SWEEP[:-1]), "not on one sweep"),
    (figures_with(4e-6, np.where(np.arange(61) == 30, 0.0, TOP_SHARED), TOP_OWN), "spectra are not positive"),
    (figures_with(4e-6, TOP_SHARED, -TOP_OWN), "the top setting's spectra are not positive"),
])
def test_spectra_that_cannot_be_blended_fail(top, message):
    with pytest.raises(NoiseError, match=message):
        noise.spectra_at({"low": SETTINGS_AT["low"], "top": top}, 2e-6)


@pytest.mark.parametrize("gm", [0.0, -1e-6, math.inf, math.nan, True, "2e-6", None])
def test_gm_that_is_not_positive_fails(gm):
    with pytest.raises(NoiseError, match="the Gm must be a positive, finite number"):
        noise.spectra_at(SETTINGS_AT, gm)


def test_noise_sweep():
    frequency = noise.sweep()
    assert len(frequency) == 61 and frequency[0] == 1.0 and frequency[-1] == 1e6
    assert np.allclose(frequency, SWEEP, rtol=1e-12, atol=0)


@pytest.mark.parametrize("first, last, passes", [
    (0.5, 0.999, True), (0.999, 0.5, True), (0.5, 1.001, False), (1.001, 0.5, False),
    (-0.5, -1.001, False), (-1.001, -0.5, False), (-0.999, 0.5, True),
])
def test_second_copy_just_inside_and_just_past_the_tolerance(tmp_path, first, last, passes):
    copy2 = SHARED + OWN
    copy2[0] *= 1 + first * noise.COPY_TOLERANCE
    copy2[-1] *= 1 + last * noise.COPY_TOLERANCE
    folder = write_run(tmp_path, copy2=copy2)
    worst = max(abs(first), abs(last)) * noise.COPY_TOLERANCE
    if passes:
        assert noise.result(folder, 27.0).copy_difference == pytest.approx(worst, rel=1e-6)
    else:
        with pytest.raises(NoiseError, match="so the split does not hold"):
            noise.result(folder, 27.0)


def test_own_part_above_the_copy_fails(tmp_path):
    folder = write_run(tmp_path)
    path = folder / noise.FILES["difference"]
    rows = path.read_text().splitlines(keepends=True)
    frequency, _ = rows[30].split()
    rows[30] = f" {frequency}  {math.sqrt(2.2 * (SHARED + OWN)[30]):.17e} \n"
    path.write_text("".join(rows))
    with pytest.raises(NoiseError, match="shared part: the density is not positive at 1000 Hz"):
        noise.result(folder, 27.0)


DAMAGES = {
    "missing": "is missing",
    "empty": "is empty",
    "cut inside a line": "cut off",
    # gm.txt holds one line
    "last line lost": "has 60 points, not the 61 of the sweep|gm.txt is empty|output.txt is empty|"
                      "does not hold the 81 points",
    "garbled": "cannot be read",
    "not finite": "not finite",
}


@pytest.mark.parametrize("damage", list(DAMAGES))
@pytest.mark.parametrize("name", list(noise.FILES.values()) + ["gm.txt", "gm_phase.txt", "output.txt"])
def test_damaged_output_fails(runs, tmp_path, name, damage):
    folder, _ = runs
    copy = tmp_path / "run"
    shutil.copytree(folder / "tt" / "top", copy)
    path = copy / name
    text = path.read_text()
    lines = text.splitlines(keepends=True)
    if damage == "missing":
        path.unlink()
    elif damage == "empty":
        path.write_text("")
    elif damage == "cut inside a line":
        path.write_text(text[:-8])
    elif damage == "last line lost":
        path.write_text("".join(lines[:-1]))
    elif damage == "garbled":
        path.write_text("".join(lines[:-1]) + lines[-1].replace("e", "x", 1))
    else:
        path.write_text("".join(lines[:-1]) + lines[-1].rsplit(None, 1)[0] + " nan \n")
    with pytest.raises(NoiseError, match=DAMAGES[damage]) as caught:
        noise.result(copy, 27.0)
    assert str(copy) in str(caught.value)


def test_other_frequencies_in_one_file_fail(runs, tmp_path):
    folder, _ = runs
    copy = tmp_path / "run"
    shutil.copytree(folder / "tt" / "top", copy)
    path = copy / noise.FILES["difference"]
    lines = path.read_text().splitlines(keepends=True)
    path.write_text("".join(lines[1:] + lines[:1]))
    with pytest.raises(NoiseError, match="other frequencies"):
        noise.result(copy, 27.0)


# Runs that cannot be made

def test_missing_ngspice_fails(tmp_path, monkeypatch, sized_flf7):
    netlist = tmp_path / "ota.spice"
    netlist.write_text(".subckt ota\n.ends\n")
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(NoiseError, match="ngspice is not on PATH"):
        noise.ota_noise(sized_flf7, netlist, [tt()], tmp_path / "runs", jobs=1)


def test_netlist_without_the_ota_fails(tmp_path, sized_flf7):
    require_ngspice()
    netlist = tmp_path / "ota.spice"
    netlist.write_text((ROOT / "tests" / "cases" / "inverter.spice").read_text())
    with pytest.raises(NoiseError, match=str(tmp_path / "runs" / "tt" / "low")):
        noise.ota_noise(sized_flf7, netlist, [tt()], tmp_path / "runs", jobs=1)


def test_missing_netlist_fails(tmp_path, sized_flf7):
    with pytest.raises(NoiseError, match="no netlist at"):
        noise.ota_noise(sized_flf7, tmp_path / "ota.spice", [tt()], tmp_path / "runs")


@pytest.mark.parametrize("jobs", [0, 1.5, True])
def test_jobs_that_are_not_a_positive_whole_number_fail(tmp_path, sized_flf7, jobs):
    with pytest.raises(NoiseError, match="jobs must be"):
        noise.ota_noise(sized_flf7, tmp_path / "ota.spice", [tt()], tmp_path / "runs", jobs=jobs)


# A candidate that the former fit limit of 25% refused

FORMER_FIT_LIMIT = 0.25


@pytest.fixture(scope="module")
def candidate(tmp_path_factory):
    """The reference design with the NMOS mirror degeneration at 0.45 V, sized from the reference
    build's tables, its netlist, and its folder."""
    require_ngspice()
    folder = tmp_path_factory.mktemp("degenerated")
    text, count = re.subn(r"^(\[ota\.n_degeneration\]\ndrop_v = )[0-9.]+$", r"\g<1>0.45",
                          (ROOT / SOURCE).read_text(), flags=re.M)
    assert count == 1
    path = folder / "flf7.toml"
    path.write_text(text)
    loaded = design.load(path)
    tables_folder = ROOT / "build" / "tables"
    if not tables_folder.is_dir():
        pytest.fail(f"{tables_folder} is missing: the candidate is sized from the reference build's tables")
    targets = sizing.read_targets(ROOT / "signoff" / "flf7.toml")
    record = sizing.size(loaded, sizing.read_corners(LIMITS, tables_folder), targets)
    sized = design.sized(loaded, record["devices"])
    xschem.write_ota(sized, folder / "xschem", source=str(path))
    netlist = xschem.netlist(folder / "xschem" / f"{xschem.CELL}.sch", folder / "ota.spice", kit_root(sized["kit"]))
    return sized, netlist, folder


def corner_named(name):
    return next(corner for corner in runner.read_corners(LIMITS) if corner.name == name)


def test_candidate_reports_its_fit_at_tt(candidate):
    # the shared part leaves 39% at the low setting and 38% at the top one
    sized, netlist, folder = candidate
    figures = noise.ota_noise(sized, netlist, [corner_named("tt")], folder / "runs", jobs=2)["tt"]
    assert max(figures[setting].shared.residual for setting in runner.SETTINGS) > FORMER_FIT_LIMIT
    for setting, figure in figures.items():
        frequency, copy1, _, difference = noise.spectra(folder / "runs" / "tt" / setting)
        shared, own = noise.split(copy1, difference)
        assert np.array_equal(figure.frequency, frequency) and len(frequency) == 61
        assert np.array_equal(figure.shared_density, shared) and np.array_equal(figure.own_density, own)
        assert figure.shared.residual == pytest.approx(
            math.sqrt(np.mean((figure.shared.density(frequency) / shared - 1) ** 2)), rel=1e-12)

        # the AC sweep's first point against the Gm of its own AC point
        assert len(figure.ac_frequency) == 81 and figure.ac_frequency[0] == pytest.approx(1e3, rel=1e-9)
        assert abs(figure.gm_response[0]) == pytest.approx(figure.gm, rel=1e-6)


def test_candidate_without_gm_at_ss_hot_fails(candidate):
    # At ss_hot the candidate's OTA has a Gm of a few pS at both settings, so each copy's noise
    # is its own alone and the shared part is zero to the nine digits that wrdata writes.
    sized, netlist, folder = candidate
    with pytest.raises(NoiseError, match="shared part: the density is not positive"):
        noise.ota_noise(sized, netlist, [corner_named("ss_hot")], folder / "runs", jobs=2)
