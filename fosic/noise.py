"""Output noise of the unit OTA per corner and setting, split into the copies' shared and own parts."""

import math
import re
import shutil
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from importlib import resources
from pathlib import Path

import numpy as np

from . import benches, ota_bench, sizing, tables
from .measure import MeasureError, read_table
from .tables import TablesError

BOLTZMANN = 1.380649e-23
ZERO_CELSIUS = 273.15

# Noise sweep, in Hz
POINTS_PER_DECADE = 10
START_HZ = 1.0
STOP_HZ = 1e6

# Gm and the output conductance are read well below the OTA's poles
GM_AT_HZ = 1e3

# AC sweep for the phase of Gm, and the frequency at which the characterisation bench reads it
AC_POINTS_PER_DECADE = 20
AC_START_HZ = 1e3
AC_STOP_HZ = 1e7
PHASE_AT_HZ = benches.OTA_PHASE_AT_HZ

# Code and end of the follower range of each setting
SETTINGS = {"low": (0, 0), "top": (3, 1)}

# White plus flicker is fitted over the whole sweep, which holds the filter's noise band of 1 Hz
# to its cut-off. The kit's PMOS flicker falls as 1/f^1.152, not 1/f: a PMOS device alone with its
# corner at 10 kHz leaves an rms deviation of 28% over the sweep, and the parts that the input pair
# leads leave up to 21%. A 1/f^1.3 slope, or a pole at 300 kHz, leaves more than 35%.
FIT_BAND_HZ = (START_HZ, STOP_HZ)
FIT_RESIDUAL_LIMIT = 0.25

# The second copy alone must give the density of the first within this fraction at every point
COPY_TOLERANCE = 0.01

FILES = {"copy1": "noise_copy1.txt", "copy2": "noise_copy2.txt", "difference": "noise_difference.txt"}

# Guard on one run, in s
RUN_LIMIT = 300


class NoiseError(Exception):
    """A noise run, split or fit that cannot give its figure."""


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


@dataclass(frozen=True)
class Fit:
    """white + flicker / f in A^2/Hz, and the rms relative deviation of the spectrum from it."""
    white: float
    flicker: float
    residual: float

    @property
    def corner_hz(self):
        return self.flicker / self.white

    def density(self, frequency):
        return self.white + self.flicker / np.asarray(frequency, float)


@dataclass(frozen=True)
class Result:
    """One corner and setting: the fitted parts of the first copy's output noise, its Gm in S,
    4kT Gm in A^2/Hz, and the greatest relative difference of the second copy's density."""
    shared: Fit
    own: Fit
    gm: float
    thermal: float
    copy_difference: float
    pole_hz: float = math.inf  # equivalent excess pole from the phase of Gm
    output_conductance: float = 0.0  # of one output to the AC ground, in S

    @property
    def white_over_thermal(self):
        return (self.shared.white + self.own.white) / self.thermal

    @property
    def corner_hz(self):
        return (self.shared.flicker + self.own.flicker) / (self.shared.white + self.own.white)


def read_corners(limits_path):
    """Name, process, supply and temperature of every [[corner]] of a limits file."""
    try:
        listed = tables.read_corners(limits_path)
        supplies = sizing._supplies(limits_path)
    except (TablesError, sizing.SizingError) as error:
        raise NoiseError(str(error)) from None
    return [Corner(corner.name, corner.process, supplies[corner.name], corner.temp) for corner in listed]


# Deck

def _circuit(design, source):
    """The characterisation deck's circuit, without its title, note and script."""
    text = benches.ota_char(design, source)
    circuit, found, _ = text.partition("\n.control\n")
    _, blank, circuit = circuit.partition("\n\n")
    if not found or not blank:
        raise NoiseError("the characterisation deck has no blank line after its title or no .control section")
    for name in ("Vid", "Itune", "Vcs1", "Vcs0", "Vo1p", "Vo1n", "Vo2p", "Vo2n"):
        if not re.search(rf"^{name}\s", circuit, re.M):
            raise NoiseError(f"the characterisation deck's circuit has no source {name}")
    return circuit


def deck(design, setting, source=None):
    """The noise deck of the OTA at the 'low' or 'top' setting; ota.spice and the models come
    from a header after the title line."""
    if setting not in SETTINGS:
        raise NoiseError(f"no setting {setting!r}; the settings are {', '.join(SETTINGS)}")
    source = source or f"designs/{design['name']}.toml"
    code, end = SETTINGS[setting]
    follower = design["ota"]["follower_range_na"][end]
    values = {
        "note": f"From {source}, {setting} setting: code {code}, {follower:g} nA in each follower; do not edit",
        "circuit": _circuit(design, source),
        "follower": f"{follower * 1e-9:.6g}",
        "bit1": code >> 1,
        "bit0": code & 1,
        "gm_at_hz": f"{GM_AT_HZ:g}",
        "points": POINTS_PER_DECADE,
        "start": f"{START_HZ:g}",
        "stop": f"{STOP_HZ:g}",
        "ac_points": AC_POINTS_PER_DECADE,
        "ac_start": f"{AC_START_HZ:g}",
        "ac_stop": f"{AC_STOP_HZ:g}",
    }
    template = resources.files("fosic").joinpath("templates/ota_noise.spice").read_text()
    return benches.fill(template, values)


def header(corner, netlist_path):
    return (f".lib cornerMOShv.lib mos_{corner.process}\n.temp {corner.temp:g}\n.param vdd={corner.vdd:g}\n"
            f".include {Path(netlist_path).resolve()}\n")


# Figures of a run

def spectra(folder):
    """Frequency and the power densities, in A^2/Hz, of the first copy, the second and their difference."""
    folder = Path(folder)
    count = round(POINTS_PER_DECADE * math.log10(STOP_HZ / START_HZ)) + 1
    densities = {}
    frequency = None
    for part, name in FILES.items():
        try:
            table = read_table(folder / name, 2)
        except MeasureError as error:
            raise NoiseError(f"{folder}: {error}") from None
        if len(table) != count:
            raise NoiseError(f"{folder}: {name} has {len(table)} points, not the {count} of the sweep")
        if frequency is None:
            frequency = table[:, 0]
            if not (np.all(np.diff(frequency) > 0) and math.isclose(frequency[0], START_HZ, rel_tol=1e-6)
                    and math.isclose(frequency[-1], STOP_HZ, rel_tol=1e-6)):
                raise NoiseError(f"{folder}: {name} is not a rising sweep from {START_HZ:g} Hz to {STOP_HZ:g} Hz")
        elif not np.allclose(table[:, 0], frequency, rtol=1e-9, atol=0):
            raise NoiseError(f"{folder}: {name} has other frequencies than {FILES['copy1']}")
        if not np.all(table[:, 1] >= 0):
            raise NoiseError(f"{folder}: {name} holds a negative noise amplitude")
        densities[part] = table[:, 1] ** 2
    return frequency, densities["copy1"], densities["copy2"], densities["difference"]


def split(copy, difference):
    """Shared and own parts of a copy's density: the difference of the copies holds twice the own part."""
    own = np.asarray(difference, float) / 2
    return np.asarray(copy, float) - own, own


def transconductance(folder):
    """Gm of the first and the second copy, in S, from the AC point."""
    path = Path(folder) / "gm.txt"
    try:
        table = read_table(path, 6)
    except MeasureError as error:
        raise NoiseError(f"{folder}: {error}") from None
    if len(table) != 1 or not math.isclose(table[0, 0], GM_AT_HZ, rel_tol=1e-6):
        raise NoiseError(f"{path} does not hold the one point at {GM_AT_HZ:g} Hz")
    first, second = np.hypot(table[0, 1], table[0, 2]), np.hypot(table[0, 4], table[0, 5])
    if not (first > 0 and second > 0):
        raise NoiseError(f"{path} gives no Gm")
    return float(first), float(second)


def fit(frequency, density, band=FIT_BAND_HZ, limit=FIT_RESIDUAL_LIMIT, part="the spectrum"):
    """white + flicker / f by least squares on the relative deviation at the sweep points within
    the band, so that each point counts alike in a log plot."""
    frequency = np.asarray(frequency, float)
    density = np.asarray(density, float)
    low, high = band
    if frequency.shape != density.shape or frequency.ndim != 1:
        raise NoiseError(f"{part}: frequencies and densities differ in length")
    if not (frequency[0] <= low * (1 + 1e-9) and frequency[-1] >= high * (1 - 1e-9)):
        raise NoiseError(f"{part}: the sweep does not reach from {low:g} Hz to {high:g} Hz")
    inside = (frequency >= low * (1 - 1e-9)) & (frequency <= high * (1 + 1e-9))
    frequency, density = frequency[inside], density[inside]
    if len(frequency) < 4:
        raise NoiseError(f"{part}: {len(frequency)} points from {low:g} Hz to {high:g} Hz are too few for a fit")
    if not np.all(density > 0):
        where = frequency[np.argmax(~(density > 0))]
        raise NoiseError(f"{part}: the density is not positive at {where:g} Hz")

    # least squares
    rows = np.column_stack((1 / density, 1 / (frequency * density)))
    (white, flicker), *_ = np.linalg.lstsq(rows, np.ones_like(density), rcond=None)
    if not white > 0:
        raise NoiseError(f"{part}: the fit gives a white density of {white:.3g} A^2/Hz, not a positive one")
    if not flicker >= 0:
        raise NoiseError(f"{part}: the fit gives a flicker coefficient of {flicker:.3g} A^2, a negative one")

    # deviation
    residual = math.sqrt(np.mean(((white + flicker / frequency) / density - 1) ** 2))
    if residual > limit:
        raise NoiseError(f"{part}: white plus 1/f leaves an rms deviation of {100 * residual:.1f}% from "
                         f"{low:g} Hz to {high:g} Hz, above the {100 * limit:g}% allowed")
    return Fit(float(white), float(flicker), residual)


def result(folder, temp):
    """The figures of one finished run at a temperature in degrees C."""
    frequency, copy1, copy2, difference = spectra(folder)
    deviation = float(np.max(np.abs(copy2 / copy1 - 1)))
    if deviation > COPY_TOLERANCE:
        raise NoiseError(f"{folder}: the second copy's density differs from the first's by up to "
                         f"{100 * deviation:.2g}%, above {100 * COPY_TOLERANCE:g}%, so the split does not hold")
    shared, own = split(copy1, difference)
    gm = transconductance(folder)[0]
    return Result(fit(frequency, shared, part=f"{folder}: shared part"),
                  fit(frequency, own, part=f"{folder}: own part"),
                  gm, 4 * BOLTZMANN * (temp + ZERO_CELSIUS) * gm, deviation, excess_pole(folder),
                  output_conductance(folder))


def excess_pole(folder):
    """The single pole whose phase at PHASE_AT_HZ has the size of the first copy's, in Hz."""
    path = Path(folder) / "gm_phase.txt"
    points = round(AC_POINTS_PER_DECADE * math.log10(AC_STOP_HZ / AC_START_HZ)) + 1
    try:
        if len(read_table(path, 6)) != points:
            raise NoiseError(f"{path} does not hold the {points} points of the sweep")
        return ota_bench.excess_pole(ota_bench.ac_lag(path, PHASE_AT_HZ), PHASE_AT_HZ)
    except MeasureError as error:
        raise NoiseError(f"{folder}: {error}") from None


def output_conductance(folder):
    """The conductance of output o1p to the AC ground, in S, from its test voltage's current."""
    path = Path(folder) / "output.txt"
    try:
        table = read_table(path, 3)
    except MeasureError as error:
        raise NoiseError(f"{folder}: {error}") from None
    if len(table) != 1 or not math.isclose(table[0, 0], GM_AT_HZ, rel_tol=1e-6):
        raise NoiseError(f"{path} does not hold the one point at {GM_AT_HZ:g} Hz")
    return abs(float(table[0, 1]))


# Runs

def _run(design, netlist_path, corner, setting, folder, kit, source):
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    title, body = deck(design, setting, source).split("\n", 1)
    (folder / "run.sp").write_text(f"{title}\n{header(corner, netlist_path)}{body}")
    try:
        tables.run_ngspice(folder, kit, limit=RUN_LIMIT)
    except TablesError as error:
        raise NoiseError(str(error)) from None
    return result(folder, corner.temp)


def ota_noise(design, netlist_path, corners, folder, jobs=2, kit=None, source=None):
    """Fitted noise of the OTA netlist at every corner and both settings, as
    {corner name: {setting: Result}}.

    Each run has its own folder, folder/CORNER/SETTING, and at most 'jobs' ngspice processes run
    at a time. The kit defaults to $PDK_ROOT/ihp-sg13g2.
    """
    if isinstance(jobs, bool) or not isinstance(jobs, int) or jobs < 1:
        raise NoiseError(f"jobs must be a positive whole number, not {jobs!r}")
    if not corners:
        raise NoiseError("no corners to run")
    netlist_path = Path(netlist_path)
    if not netlist_path.is_file():
        raise NoiseError(f"no netlist at {netlist_path}")
    try:
        kit = tables.kit_folder(kit)
    except TablesError as error:
        raise NoiseError(str(error)) from None
    folder = Path(folder)

    # one run per corner and setting
    tasks = [(corner, setting) for corner in corners for setting in SETTINGS]
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = [pool.submit(_run, design, netlist_path, corner, setting, folder / corner.name / setting, kit,
                               source) for corner, setting in tasks]
        try:
            results = [future.result() for future in futures]
        except BaseException:
            # runs not yet started are dropped; the running ones finish before the error is raised
            for future in futures:
                future.cancel()
            raise
    figures = {}
    for (corner, setting), figure in zip(tasks, results):
        figures.setdefault(corner.name, {})[setting] = figure
    return figures
