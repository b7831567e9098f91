"""Figures that the bench scripts take from ngspice's tables."""

import math
import numbers
import warnings
from pathlib import Path

import numpy as np

HARMONICS = range(2, 10)
REFERENCE_HZ = 100.0

# -3 dB is taken as half power, 3.0103 dB down; the reference filter's fc of 1.00003 rad/s is that point
CUT_OFF_DROP_DB = 10 * math.log10(2)

# The boost lifts the gain 3.4 dB near 1.32 fc, while the boost-off reference falls from DC on;
# a rise above this before the cut-off means the boost was left on
BOOST_MARGIN_DB = 0.5

# Sweep points from fc/100 to fc. A sweep of 20 points a decade has 40 of them and reads the
# reference filter's ripple of 0.466% as about 0.45%.
RIPPLE_POINTS = 40


class MeasureError(Exception):
    """Simulator output that is missing, garbled or cannot give the figure."""


# Tables

def read_table(path, columns):
    """A wrdata table with the given number of columns, every value finite."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path.name} is missing")
    try:
        with warnings.catch_warnings():
            # an empty file is reported below, as an error
            warnings.simplefilter("ignore", UserWarning)
            table = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise MeasureError(f"{path.name} cannot be read ({error})") from None
    if table.size == 0:
        raise MeasureError(f"{path.name} is empty")
    # wrdata ends every line, so a file cut off inside its last number still parses but has no newline
    with open(path, "rb") as handle:
        handle.seek(-1, 2)
        if handle.read(1) != b"\n":
            raise MeasureError(f"{path.name} ends inside a line, so it was cut off")
    if table.shape[1] != columns:
        raise MeasureError(f"{path.name} has {table.shape[1]} columns, not {columns}")
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path.name} holds values that are not finite")
    return table


# AC sweeps

def _ac_sweep(frequency, response):
    frequency = np.asarray(frequency, float)
    response = np.asarray(response, complex)
    if frequency.ndim != 1 or response.shape != frequency.shape:
        raise MeasureError("the AC sweep and its response differ in length")
    if len(frequency) < 3 or not np.all(np.diff(frequency) > 0) or not frequency[0] > 0:
        raise MeasureError("the AC sweep is not a rising sweep of at least 3 positive frequencies")
    if not np.all(np.isfinite(response)) or not np.all(np.abs(response) > 0):
        raise MeasureError("the response is zero or not finite at some frequency")
    return frequency, response


# Cut-off

def cut_off_hz(frequency, response, reference_hz=REFERENCE_HZ):
    """The first frequency above reference_hz where the gain is 3 dB below the gain there.

    The response may be complex or its magnitude. Between sweep points the gain is taken as
    straight in dB against log frequency, which reads the reference filter's cut-off up to
    0.3% low at 20 points a decade and 0.012% at 100. A boosted response is refused, since its
    -3 dB point lies near 2.33 fc.
    """
    frequency, response = _ac_sweep(frequency, response)
    if not frequency[0] <= reference_hz:
        raise MeasureError(f"the AC sweep starts at {frequency[0]:g} Hz, above the reference {reference_hz:g} Hz")

    # gain at the reference
    logs = np.log(frequency)
    gain = 20 * np.log10(np.abs(response))
    reference = np.interp(math.log(reference_hz), logs, gain)

    # first fall of 3 dB
    above = frequency > reference_hz
    logs = np.concatenate(([math.log(reference_hz)], logs[above]))
    drop = np.concatenate(([0.0], gain[above] - reference))
    fallen = np.flatnonzero(drop <= -CUT_OFF_DROP_DB)
    end = fallen[0] if fallen.size else len(drop)

    # no rise before it
    rise = drop[:end].max()
    if rise > BOOST_MARGIN_DB:
        raise MeasureError(f"the response rises {rise:.2f} dB above its gain at {reference_hz:g} Hz before "
                           "it falls 3 dB: it is boosted, and the cut-off must be measured with the boost off")
    if not fallen.size:
        raise MeasureError(f"the response does not fall 3 dB below its gain at {reference_hz:g} Hz "
                           f"up to {frequency[-1]:g} Hz")

    # crossing in log frequency
    fraction = (-CUT_OFF_DROP_DB - drop[end - 1]) / (drop[end] - drop[end - 1])
    return float(math.exp(logs[end - 1] + fraction * (logs[end] - logs[end - 1])))


# Group delay

def group_delay(frequency, response):
    """-d(phase)/d(omega) at every sweep point, in seconds."""
    frequency, response = _ac_sweep(frequency, response)
    # unwrapping reads the phase right only if it moves less than half a turn between points
    phase = np.unwrap(np.angle(response))
    return -np.gradient(phase, 2 * math.pi * frequency, edge_order=2)


def group_delay_ripple_pct(frequency, response, fc_hz):
    """(max - min)/min of the group delay from fc/100 to fc, in percent."""
    if not 0 < fc_hz < math.inf:
        raise MeasureError(f"the cut-off must be a positive frequency, not {fc_hz!r}")
    delay = group_delay(frequency, response)

    # band from fc/100 to fc
    frequency = np.asarray(frequency, float)
    start = fc_hz / 100
    if not (frequency[0] <= start and frequency[-1] >= fc_hz):
        raise MeasureError(f"the AC sweep does not reach from {start:g} Hz to {fc_hz:g} Hz")
    inside = (frequency >= start) & (frequency <= fc_hz)
    if np.count_nonzero(inside) < RIPPLE_POINTS:
        raise MeasureError(f"the AC sweep has {np.count_nonzero(inside)} points from {start:g} Hz to "
                           f"{fc_hz:g} Hz, fewer than {RIPPLE_POINTS}")

    # delay at the band ends
    ends = np.interp(np.log([start, fc_hz]), np.log(frequency), delay)
    band = np.concatenate((ends, delay[inside]))
    if not band.min() > 0:
        raise MeasureError(f"the group delay falls to {band.min():.3g} s in the band, it must stay positive")
    return float(100 * (band.max() - band.min()) / band.min())


# Distortion

def harmonics(time, signal, frequency, periods=1):
    """Amplitudes of harmonics 1 to 9 over the last whole periods of a uniformly sampled tone."""
    if isinstance(periods, bool) or not isinstance(periods, numbers.Integral) or periods < 1:
        raise MeasureError(f"the periods to analyse must be a positive whole number, not {periods!r}")
    time = np.asarray(time, float)
    signal = np.asarray(signal, float)
    period = 1 / frequency
    steps = np.diff(time)
    if len(time) < 64 or not np.all(steps > 0):
        raise MeasureError("the tone is not a rising time series of at least 64 points")
    if np.ptp(steps) > 1e-6 * steps.mean():
        raise MeasureError("the tone is not sampled uniformly")
    samples = int(round(period / steps.mean()))
    if abs(samples * steps.mean() - period) > 1e-6 * period:
        raise MeasureError("the sampling step does not divide the period")

    # one period to settle first
    span = time[-1] - time[0] + steps.mean() / 2
    if span < 2 * period:
        raise MeasureError("the tone is shorter than two periods")
    if span < (periods + 1) * period:
        raise MeasureError(f"the tone holds no whole period before its last {periods}")

    # the ninth harmonic must lie below the Nyquist bin, whose 2/N scaling would be wrong
    if samples <= 2 * max(HARMONICS):
        raise MeasureError(f"{samples} samples a period are too few for the ninth harmonic")

    # last whole periods
    count = periods * samples
    spectrum = np.fft.rfft(signal[-count - 1:-1]) * 2 / count
    return np.abs(spectrum[periods:periods * max(HARMONICS) + 1:periods])


def thd_percent(amplitudes):
    """THD of harmonics 2 to 9 over the fundamental, in percent."""
    fundamental = amplitudes[0]
    if fundamental <= 0:
        raise MeasureError("the tone has no fundamental")
    return 100 * math.sqrt(sum(amplitudes[k - 1] ** 2 for k in HARMONICS)) / fundamental


# Tuning

def tune(measure, target_hz, low, high, steps, tolerance=0.0):
    """The setting from low to high whose cut-off comes nearest target_hz, in at most 'steps' runs.

    measure(setting) runs the filter at the setting with the boost off and returns its cut-off
    in Hz, as cut_off_hz gives it; the boosted response of the same setting falls 3 dB only near
    2.33 times that cut-off, and cut_off_hz refuses it. The cut-off must rise with the setting.
    Both ends are run first, and the bisection stops early at a run within 'tolerance' of the
    target, relative. Returns the setting, its cut-off and the number of runs.
    """
    if isinstance(steps, bool) or not isinstance(steps, numbers.Integral) or steps < 2:
        raise MeasureError(f"the tuning needs a whole number of runs, at least 2 for its two ends, not {steps!r}")
    if not low < high:
        raise MeasureError(f"the tuning range from {low!r} to {high!r} does not rise")
    runs = []

    def run(setting):
        cut_off = float(measure(setting))
        if not 0 < cut_off < math.inf:
            raise MeasureError(f"the cut-off at setting {setting:g} is {cut_off!r}")
        runs.append((setting, cut_off))
        return cut_off

    def error(pair):
        return abs(pair[1] - target_hz)

    # both ends first
    bottom, top = run(low), run(high)
    if not bottom < top:
        raise MeasureError(f"the cut-off does not rise with the setting: {bottom:g} Hz at {low:g}, "
                           f"{top:g} Hz at {high:g}")
    if not bottom <= target_hz <= top:
        raise MeasureError(f"the target {target_hz:g} Hz lies outside what the ends give, "
                           f"{bottom:g} Hz at {low:g} to {top:g} Hz at {high:g}")

    # bisection
    while len(runs) < steps and min(map(error, runs)) > tolerance * target_hz:
        middle = (low + high) / 2
        cut_off = run(middle)
        if not bottom <= cut_off <= top:
            raise MeasureError(f"the cut-off does not rise with the setting: {cut_off:g} Hz at {middle:g} lies "
                               f"outside {bottom:g} Hz at {low:g} to {top:g} Hz at {high:g}")
        if cut_off < target_hz:
            low, bottom = middle, cut_off
        else:
            high, top = middle, cut_off
    setting, cut_off = min(runs, key=error)
    return setting, cut_off, len(runs)
