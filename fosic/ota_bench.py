"""Figures of the OTA characterisation bench, from the tables that its deck writes.

Run after each run of the deck, as signoff's post script:
    python -m fosic.ota_bench build/flf7/benches/ota_char.json [RUN_FOLDER]
RUN_FOLDER defaults to $SIGNOFF_DIR. Every figure is printed as 'name = number'.
"""

import json
import math
import os
import sys
from pathlib import Path

import numpy as np

from .measure import MeasureError, harmonics, read_table, thd_percent

CODES = range(4)
ENDS = ("low", "top")

# The deck's DC sweep of v(inp) - v(inn) for Gm: from, to, points
GM_SWEEP = (-10e-3, 10e-3, 21)

# the tone's peak must come out within this fraction of the full-scale current
FULL_SCALE_TOLERANCE = 0.02


def _sweep(table, name):
    """The swept values and the traces of a table whose columns alternate scale and trace."""
    scales = table[:, 0::2]
    if not np.all(scales == scales[:, :1]):
        raise MeasureError(f"{name}: the traces do not share one sweep")
    return scales[:, 0], table[:, 1::2]


# Slope

def slope_at_zero(x, y):
    """dy/dx at x = 0, from a cubic fit over a sweep that spans zero."""
    x = np.asarray(x, float)
    y = np.asarray(y, float)
    if len(x) < 7 or len(y) != len(x):
        raise MeasureError(f"a slope needs at least 7 points, not {len(x)}")
    if not np.all(np.diff(x) > 0):
        raise MeasureError("the sweep does not rise")
    if not x[0] < 0 < x[-1]:
        raise MeasureError("the sweep does not span zero")
    return float(np.polynomial.polynomial.polyfit(x, y, 3)[1])


def transconductance(path):
    """Gm of the first and the second output copy, from a DC sweep of the input difference."""
    x, traces = _sweep(read_table(path, 8), Path(path).name)
    # a table cut at a line end still parses, so its points are counted against the deck's sweep
    start, stop, points = GM_SWEEP
    if len(x) != points or not (math.isclose(x[0], start, abs_tol=1e-9) and math.isclose(x[-1], stop, abs_tol=1e-9)):
        raise MeasureError(f"{Path(path).name} has {len(x)} points from {x[0]:g} V to {x[-1]:g} V, not the deck's "
                           f"{points} from {start:g} V to {stop:g} V")
    first = slope_at_zero(x, traces[:, 0] - traces[:, 1])
    second = slope_at_zero(x, traces[:, 2] - traces[:, 3])
    return first, second


# Distortion

def tone(path, frequency, full_scale, points=None):
    """THD of the first output pair, and its peak over the last period against the full-scale current;
    with points, the table must hold exactly that many, as a table cut at a line end does not."""
    time, traces = _sweep(read_table(path, 4), Path(path).name)
    if points is not None and len(time) != points:
        raise MeasureError(f"{Path(path).name} has {len(time)} points, not the deck's {points:g}")
    signal = traces[:, 0] - traces[:, 1]
    amplitudes = harmonics(time, signal, frequency)
    last = signal[time >= time[-1] - 1 / frequency]
    peak = (last.max() - last.min()) / 2
    return thd_percent(amplitudes), peak / full_scale


# Phase

def phase_lag(frequency, response, at):
    """Phase lag of response at 'at' against its phase at the lowest frequency, in radians;
    negative where the response leads."""
    frequency = np.asarray(frequency, float)
    response = np.asarray(response, complex)
    if len(frequency) < 3 or not np.all(np.diff(frequency) > 0):
        raise MeasureError("the AC sweep does not rise")
    if not frequency[0] <= at / 100 or not frequency[-1] >= at:
        raise MeasureError(f"the AC sweep does not reach from {at / 100:g} Hz to {at:g} Hz")
    phase = np.unwrap(np.angle(response))
    # a cubic through the four sweep points nearest 'at', in log frequency; a straight line
    # between two points of a 20-a-decade sweep is 0.01 degree off at a 6 MHz pole
    index = min(max(int(np.searchsorted(frequency, at)), 2), len(frequency) - 2)
    near = slice(index - 2, index + 2)
    fit = np.polynomial.polynomial.polyfit(np.log(frequency[near] / at), phase[near], 3)
    lag = phase[0] - fit[0]
    if not abs(lag) < math.pi / 2:
        raise MeasureError(f"the phase at {at:g} Hz is {math.degrees(lag):.3g} degrees off, "
                           "beyond what one pole can give")
    return lag


def excess_pole(lag, at):
    """The single pole whose phase at 'at' has the size of this lag. A lead is taken by its size
    too, because an excess phase of either sign moves the filter's response."""
    if lag == 0:
        return math.inf
    return at / math.tan(abs(lag))


def ac_lag(path, at):
    """Phase lag of the first output pair's Gm, from an AC table of two complex traces."""
    table = read_table(path, 6)
    if not np.all(table[:, 0] == table[:, 3]):
        raise MeasureError(f"{Path(path).name}: the traces do not share one sweep")
    response = (table[:, 1] + 1j * table[:, 2]) - (table[:, 4] + 1j * table[:, 5])
    return phase_lag(table[:, 0], response, at)


# The bench

SETTINGS = ("tone_hz", "full_scale_a", "pole_at_hz", "tone_points")


def check_settings(settings):
    if not isinstance(settings, dict):
        raise MeasureError("the settings are not a JSON object")
    for key in SETTINGS:
        if key not in settings:
            raise MeasureError(f"the settings hold no '{key}'")
        value = settings[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not 0 < value < math.inf:
            raise MeasureError(f"the settings' '{key}' must be a positive number, not {value!r}")


def figures(settings, folder):
    """Every figure of one run of the deck, in SI units."""
    check_settings(settings)
    folder = Path(folder)
    result = {}

    copies = {(end, code): transconductance(folder / f"gm_{index}_{code}.txt")
              for index, end in enumerate(ENDS) for code in CODES}
    first = [gm for gm, _ in copies.values()]
    result["gm_min_us"] = min(first) * 1e6
    result["gm_max_us"] = max(first) * 1e6
    result["gm_nominal_us"], second = transconductance(folder / "gm_nominal.txt")
    result["gm_nominal_us"] *= 1e6
    result["gm_copy_ratio"] = second * 1e6 / result["gm_nominal_us"]

    supply = read_table(folder / "supply_top.txt", 2)
    if supply.shape[0] != 1:
        raise MeasureError("supply_top.txt should hold one operating point")
    if not supply[0, 1] > 0:
        raise MeasureError(f"the OTA draws no current from its supply ({supply[0, 1]:.3g} A)")
    result["idd_ua"] = supply[0, 1] * 1e6

    thds, poles = [], []
    for index, end in enumerate(ENDS):
        thd, peak = tone(folder / f"tone_{index}.txt", settings["tone_hz"], settings["full_scale_a"],
                         settings["tone_points"])
        if abs(peak - 1) > FULL_SCALE_TOLERANCE:
            raise MeasureError(f"the {end} tone peaked at {peak:.3f} of the full-scale current")
        lag = ac_lag(folder / f"ac_{index}.txt", settings["pole_at_hz"])
        pole = excess_pole(lag, settings["pole_at_hz"])
        result[f"thd_{end}_pct"] = thd
        result[f"phase_lag_{end}_deg"] = math.degrees(lag)
        result[f"pole_{end}_mhz"] = pole * 1e-6
        thds.append(thd)
        poles.append(pole)
    result["thd_pct"] = max(thds)
    result["pole_mhz"] = min(poles) * 1e-6
    return result


def main(argv=None):
    arguments = sys.argv[1:] if argv is None else argv
    if len(arguments) not in (1, 2):
        print("usage: python -m fosic.ota_bench SETTINGS [RUN_FOLDER]", file=sys.stderr)
        return 2
    folder = arguments[1] if len(arguments) == 2 else os.environ.get("SIGNOFF_DIR")
    try:
        if not folder:
            raise MeasureError("no run folder given and SIGNOFF_DIR is not set")
        try:
            settings = json.loads(Path(arguments[0]).read_text())
        except (OSError, ValueError) as error:
            raise MeasureError(f"cannot read the settings {arguments[0]} ({error})") from None
        result = figures(settings, folder)
    except MeasureError as error:
        print(f"ota_bench: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
