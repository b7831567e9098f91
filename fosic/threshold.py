"""The recovery cell's detector threshold against the OTA's describing function, and the leakage
of its off reset switches."""

import math
import shutil
from dataclasses import dataclass
from pathlib import Path

from . import ngspice, runner, tables
from .design import MIN_LENGTH, MIN_WIDTH
from .measure import MeasureError, read_table
from .ngspice import RunError
from .runner import RunnerError
from .sizing import SizingError
from .tables import TablesError

SWITCH = "sg13_hv_nmos"
KEYS = ("threshold", "switch_w", "switch_l")

# Edge search: the lowest amplitude tried as a linear modulation, how often the amplitude at a
# linear modulation of 1 may double before the gain must have fallen, and the bisection steps
EDGE_START = 0.05
EDGE_DOUBLINGS = 4
EDGE_STEPS = 16

# A pair whose gain expands before it clips is scanned at these linear modulations for an edge above 1
RISING_SCAN = (0.15, 0.3, 0.45, 0.6, 0.75, 0.9, 1.05, 1.2)

# Leakage runs: the temperature of the hot corners and the process of the fast-hot bound
HOT = 125.0
FAST_PROCESS = "ff"
FAST_HOT = "ff_hot"

# An off switch may leak this share of a node's signal current
LEAKAGE_SHARE = 1e-3

FILE = "leakage.txt"


class ThresholdError(Exception):
    """A recovery table, edge search or leakage run that cannot give its figure."""


def _number(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ThresholdError(f"{what} must be a finite number, not {value!r}")
    return float(value)


def check(design):
    """The design file's [recovery] table, every value a number in range."""
    table = design.get("recovery")
    if not isinstance(table, dict):
        raise ThresholdError("the [recovery] table is missing")
    unknown = set(table) - set(KEYS)
    if unknown:
        raise ThresholdError(f"[recovery]: unknown keys {sorted(unknown)}")
    values = {key: _number(table.get(key), f"[recovery]: '{key}'") for key in KEYS}
    if not 0 < values["threshold"] < 1:
        raise ThresholdError(f"[recovery]: 'threshold' must lie between 0 and 1, not {values['threshold']:g}")
    if values["switch_w"] < MIN_WIDTH:
        raise ThresholdError(f"[recovery]: switch_w = {values['switch_w']:g} um is below the {MIN_WIDTH:g} um "
                             "that Fosic draws")
    if values["switch_l"] < MIN_LENGTH[SWITCH]:
        raise ThresholdError(f"[recovery]: switch_l = {values['switch_l']:g} um is below the "
                             f"{MIN_LENGTH[SWITCH]:g} um of {SWITCH}")
    return values


# Stability edge

def _describer(operating, code, follower):
    """The OTA's describing function at a setting, the amplitude that a linear pair would drive
    to a modulation of 1, and the setting's name for errors."""
    where = f"{operating.corner.name}, code {code}, {follower * 1e9:g} nA"

    def describing(amplitude):
        try:
            return operating.describing(code, follower, amplitude)
        except (SizingError, TablesError) as error:
            raise ThresholdError(f"{where}: no describing function at {amplitude * 1e3:.4g} mV ({error})") from None

    try:
        full = 2 * operating.branch / operating.gm(code, follower)
    except TablesError as error:
        raise ThresholdError(f"{where}: no Gm ({error})") from None
    return describing, full, where


def edge_modulation(operating, code, follower, edge_gain):
    """The peak modulation at which the OTA's describing-function gain falls to edge_gain."""
    edge_gain = _number(edge_gain, "the edge gain")
    if not 0 < edge_gain < 1:
        raise ThresholdError(f"the edge gain must lie between 0 and 1, not {edge_gain:g}")
    describing, full, where = _describer(operating, code, follower)

    # bracket
    low = EDGE_START * full
    if describing(low)[0] <= edge_gain:
        raise ThresholdError(f"{where}: the gain is at or below {edge_gain:g} already at {low * 1e3:.4g} mV")
    high = full
    for _ in range(EDGE_DOUBLINGS + 1):
        if describing(high)[0] < edge_gain:
            break
        low, high = high, 2 * high
    else:
        raise ThresholdError(f"{where}: the gain stays above {edge_gain:g} up to {low * 1e3:.4g} mV")

    # bisection
    for _ in range(EDGE_STEPS):
        middle = (low + high) / 2
        if describing(middle)[0] > edge_gain:
            low = middle
        else:
            high = middle
    return describing((low + high) / 2)[1]


def rising_edge_modulation(operating, code, follower, edge_gain):
    """The peak modulation at which the OTA's describing-function gain first rises to an edge above
    1, or None if it stays below it up to the clip."""
    edge_gain = _number(edge_gain, "the edge gain")
    if not edge_gain > 1:
        raise ThresholdError(f"a rising edge must lie above 1, not {edge_gain:g}")
    describing, full, where = _describer(operating, code, follower)

    # scan up to the clip, then bisect on the first step that reaches the edge
    low = EDGE_START * full
    if describing(low)[0] >= edge_gain:
        raise ThresholdError(f"{where}: the gain is at or above {edge_gain:g} already at {low * 1e3:.4g} mV")
    for modulation in RISING_SCAN:
        high = modulation * full
        if describing(high)[0] >= edge_gain:
            break
        low = high
    else:
        return None
    for _ in range(EDGE_STEPS):
        middle = (low + high) / 2
        if describing(middle)[0] < edge_gain:
            low = middle
        else:
            high = middle
    return describing((low + high) / 2)[1]


# Leakage

@dataclass(frozen=True)
class Leakage:
    """One leakage run, currents in A. across flows from the high node to the low one: half the
    difference of what the two sources deliver, which is the channel current and half the
    imbalance of the junctions. high and low are what each source delivers."""
    where: str
    process: str
    temp: float
    across: float
    high: float
    low: float


def deck(switch, process, temp, vcm, swing):
    """One off reset switch between the nodes of a pair, gate and bulk at vss."""
    lines = ["* Leakage of an off reset switch of the recovery cell, generated by Fosic",
             f".lib cornerMOShv.lib mos_{process}",
             f".temp {temp:g}",
             ngspice.options(),
             f"vhigh high 0 {vcm + swing / 2:.6g}",
             f"vlow low 0 {vcm - swing / 2:.6g}",
             f"xm1 high 0 low 0 {SWITCH} w={switch['switch_w']:g}u l={switch['switch_l']:g}u ng=1 m=1",
             ".control", "set num_threads=1", "set wr_singlescale", "op", f"wrdata {FILE} i(vhigh) i(vlow)",
             ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read(folder):
    """The currents that the high and the low source deliver, in A, from a finished run."""
    try:
        table = read_table(Path(folder) / FILE, 3)
    except MeasureError as error:
        raise ThresholdError(f"{folder}: {error}") from None
    if len(table) != 1:
        raise ThresholdError(f"{folder}: {FILE} holds {len(table)} operating points, not one")

    # ngspice gives a source's current into its positive end
    return -float(table[0, 1]), -float(table[0, 2])


def run(switch, where, process, temp, vcm, swing, folder, kit=None):
    """The leakage of one switch at a process and temperature, run in folder."""
    folder = Path(folder)
    try:
        kit = ngspice.kit_folder(kit)
    except RunError as error:
        raise ThresholdError(str(error)) from None
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / ngspice.DECK).write_text(deck(switch, process, temp, vcm, swing))
    try:
        ngspice.run(folder, kit)
    except RunError as error:
        raise ThresholdError(str(error)) from None
    high, low = read(folder)
    return Leakage(where, process, float(temp), (high - low) / 2, high, low)


def largest(leakages):
    """The run whose current across the switch is largest in size; the first of equals."""
    if not leakages:
        raise ThresholdError("no leakage runs")
    return max(leakages, key=lambda leakage: abs(leakage.across))


def hot_leakage(design, limits_path, swing, folder, kit=None):
    """The largest leakage over the specification's hot corners and the fast-hot bound, and every run."""
    switch = check(design)
    try:
        corners = runner.read_corners(limits_path)
    except RunnerError as error:
        raise ThresholdError(str(error)) from None
    hot = [(corner.name, corner.process) for corner in corners if corner.temp == HOT]
    if not hot:
        raise ThresholdError(f"{limits_path}: no corner at {HOT:g} C")
    if FAST_PROCESS not in [process for _, process in hot]:
        hot.append((FAST_HOT, FAST_PROCESS))
    vcm = design["bias"]["vcm"]
    runs = [run(switch, name, process, HOT, vcm, swing, Path(folder) / name, kit) for name, process in hot]
    return largest(runs), runs


def leakage_ratio(leak_a, unit_gm, swing):
    """Leakage across a switch over its share of the node's signal current, unit_gm * swing, where
    one unit copy reads the node at the lowest Gm; above 1 it fails."""
    leak_a = _number(leak_a, "the leakage")
    unit_gm = _number(unit_gm, "the unit Gm")
    swing = _number(swing, "the swing")
    if not (unit_gm > 0 and swing > 0):
        raise ThresholdError(f"a unit Gm of {unit_gm:g} S and a swing of {swing:g} V give no signal current")
    return abs(leak_a) / (LEAKAGE_SHARE * unit_gm * swing)
