"""The OTA's noise deck on the schematic of the first hand sizes, its split and its fits."""

import math
import shutil
from pathlib import Path

import numpy as np
import pytest
from scipy import optimize

from fosic import benches, noise, tables, xschem
from fosic.cli import kit_root
from fosic.measure import read_table
from fosic.noise import NoiseError

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "flf7.limits.toml"
SOURCE = "designs/flf7.toml"
SWEEP = np.logspace(0, 6, 61)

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
    return folder, noise.ota_noise(sized_flf7, netlist, noise.read_corners(LIMITS), folder, jobs=2)


def tt():
    return next(corner for corner in noise.read_corners(LIMITS) if corner.name == "tt")


def parts(folder):
    frequency, copy1, _, difference = noise.spectra(folder)
    shared, own = noise.split(copy1, difference)
    return frequency, {"shared": shared, "own": own}


def test_every_corner_runs_at_both_settings(runs):
    _, figures = runs
    assert list(figures) == [corner.name for corner in noise.read_corners(LIMITS)]
    for corner, settings in figures.items():
        assert list(settings) == list(noise.SETTINGS), corner
        assert settings["low"].gm < settings["top"].gm, corner


@pytest.mark.parametrize("frequency", [10.0, 100e3])
@pytest.mark.parametrize("part", ["shared", "own"])
@pytest.mark.parametrize("setting", list(noise.SETTINGS))
def test_fit_against_the_spectrum_at_tt(runs, setting, part, frequency):
    folder, figures = runs
    sweep, spectra = parts(folder / "tt" / setting)
    index = int(np.argmin(np.abs(np.log(sweep / frequency))))
    assert sweep[index] == pytest.approx(frequency, rel=1e-6)
    fitted = getattr(figures["tt"][setting], part)
    assert fitted.density(frequency) == pytest.approx(spectra[part][index], rel=FIT_TOLERANCE)


@pytest.mark.parametrize("setting", list(noise.SETTINGS))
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
    (folder / "run.sp").write_text(f"{title}\n{noise.header(tt(), netlist)}{body.replace(marker, probe + marker)}")
    tables.run_ngspice(folder, tables.kit_folder())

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


def test_corners_carry_the_supply_of_the_limits():
    corners = {corner.name: corner for corner in noise.read_corners(LIMITS)}
    assert corners["ss_hot"] == noise.Corner("ss_hot", "ss", 3.0, 125.0)
    assert corners["ff_cold"].vdd == 3.6 and corners["tt"].vdd == 3.3


def test_corner_without_a_supply_fails(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text('[[corner]]\nname = "tt"\nprocess = "tt"\ntemp = 27\n')
    with pytest.raises(NoiseError, match="has no vdd"):
        noise.read_corners(limits)


# The fit

def test_fit_gives_back_known_white_and_flicker():
    fitted = noise.fit(SWEEP, 1.2e-25 + 8.4e-22 / SWEEP)
    assert fitted.white == pytest.approx(1.2e-25, rel=1e-9)
    assert fitted.flicker == pytest.approx(8.4e-22, rel=1e-9)
    assert fitted.corner_hz == pytest.approx(7000, rel=1e-9)
    assert fitted.residual < 1e-9


def test_negative_flicker_fails():
    with pytest.raises(NoiseError, match="flicker coefficient of -1e-26"):
        noise.fit(SWEEP, 1e-25 - 1e-26 / SWEEP)


def test_negative_white_fails():
    with pytest.raises(NoiseError, match="white density of -1e-28"):
        noise.fit(SWEEP, 1e-21 / SWEEP - 1e-28)


def test_spectrum_of_another_shape_fails():
    # 1/f^2 below a 10 kHz corner
    with pytest.raises(NoiseError, match="rms deviation of .* above the 25% allowed"):
        noise.fit(SWEEP, 1e-25 * (1 + (1e4 / SWEEP) ** 2))


def test_part_that_is_not_positive_fails():
    density = 1e-25 + 1e-21 / SWEEP
    density[40] = -1e-27
    with pytest.raises(NoiseError, match="shared part: the density is not positive at 10000 Hz"):
        noise.fit(SWEEP, density, part="shared part")


def test_sweep_short_of_the_band_fails():
    with pytest.raises(NoiseError, match="does not reach from 1 Hz to 1e\\+06 Hz"):
        noise.fit(SWEEP[:-1], 1e-25 + 1e-21 / SWEEP[:-1])


def ripple(depth):
    """White and 1/f with a ripple that alternates from point to point, which no fit takes up."""
    return (1e-25 + 1e-21 / SWEEP) * (1 + depth * (-1) ** np.arange(len(SWEEP)))


@pytest.mark.parametrize("step, passes", [(0.999, True), (1.001, False)])
def test_residual_just_inside_and_just_past_the_bound(step, passes):
    depth = optimize.brentq(lambda depth: noise.fit(SWEEP, ripple(depth), limit=math.inf).residual
                            - noise.FIT_RESIDUAL_LIMIT, 0.01, 0.9, xtol=1e-12)
    if passes:
        assert noise.fit(SWEEP, ripple(depth * step)).residual < noise.FIT_RESIDUAL_LIMIT
    else:
        with pytest.raises(NoiseError, match="above the 25% allowed"):
            noise.fit(SWEEP, ripple(depth * step))


# Output files

SHARED = 1.4e-25 + 1.3e-21 / SWEEP
OWN = 1.2e-25 + 1.0e-21 / SWEEP


def write_run(folder, copy2=None, gm=2e-6):
    """A run's tables as wrdata writes them, from known parts; amplitudes, not powers."""
    copy1 = SHARED + OWN
    copy2 = copy1 if copy2 is None else copy2
    folder.mkdir(parents=True, exist_ok=True)
    for name, density in ((noise.FILES["copy1"], copy1), (noise.FILES["copy2"], copy2),
                          (noise.FILES["difference"], 2 * OWN)):
        rows = [f" {frequency:.17e}  {math.sqrt(value):.17e} \n" for frequency, value in zip(SWEEP, density)]
        (folder / name).write_text("".join(rows))
    (folder / "gm.txt").write_text(f" 1e3 {gm:.17e} -1e-10 1e3 {gm:.17e} -1e-10 \n")

    # Gm with one pole at 6 MHz, half on each output, and an output conductance of 1 nS
    frequency = np.logspace(3, 7, 81)
    response = gm / 2 / (1 + 1j * frequency / 6e6)
    rows = [f" {f:.17e} {r.real:.17e} {r.imag:.17e} {f:.17e} {-r.real:.17e} {-r.imag:.17e} \n"
            for f, r in zip(frequency, response)]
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
