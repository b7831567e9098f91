import math
from pathlib import Path

import numpy as np
import pytest
from scipy import optimize, signal, special

from fosic import measure
from fosic.measure import MeasureError

CASES = Path(__file__).parent / "cases"
FC = 100e3
POLE = 2 * math.pi * FC

# reference response, highest power first
DENOMINATOR = [0.055617, 0.291094, 1.095656, 2.554179, 4.255922, 4.676709, 3.176156, 1]

# beta5 = 1/4.676709, beta7 = -1
BOOST = [1, 0, -1]


def sweep(start=10.0, stop=1e7, per_decade=1000):
    """A log sweep whose points miss 100 Hz, fc/100 and fc, so that every figure is interpolated."""
    shift = 0.37 / per_decade
    count = round(per_decade * math.log10(stop / start)) + 1
    return np.logspace(math.log10(start) + shift, math.log10(stop) + shift, count)


def reference(frequency, numerator=(1,), scale=FC):
    """The reference filter with 1 rad/s of its normalised response at 'scale' Hz."""
    return signal.freqs(numerator, DENOMINATOR, np.asarray(frequency) / scale)[1]


def half_power(response, low, high):
    """Where |response| is 1/sqrt(2) of its value at 100 Hz, by a root search on the response itself."""
    level = abs(response(np.array([100.0]))[0]) / math.sqrt(2)
    return optimize.brentq(lambda f: abs(response(np.array([f]))[0]) - level, low, high, xtol=1e-6)


def magnitude(points):
    """A sweep with the given gains in dB, as (Hz, dB) pairs."""
    frequency, gain = np.array(points).T
    return frequency, 10 ** (gain / 20)


# Cut-off

@pytest.mark.parametrize("order", [2, 7])
def test_cut_off_of_a_butterworth(order):
    numerator, denominator = signal.butter(order, POLE, analog=True)
    frequency = sweep()
    response = signal.freqs(numerator, denominator, 2 * math.pi * frequency)[1]
    assert measure.cut_off_hz(frequency, response) == pytest.approx(FC, rel=1e-5)


def test_cut_off_of_the_reference_with_the_boost_off():
    frequency = sweep()
    expected = half_power(reference, 0.5 * FC, 2 * FC)
    assert expected == pytest.approx(1.00003 * FC, rel=1e-5)
    assert measure.cut_off_hz(frequency, reference(frequency)) == pytest.approx(expected, rel=1e-5)


@pytest.mark.parametrize("stop", [1e7, 1.5 * FC])
def test_boosted_reference_is_refused(stop):
    frequency = sweep(stop=stop)

    def boosted(f):
        return reference(f, BOOST)

    # a plain -3 dB search
    assert half_power(boosted, 1.5 * FC, 4 * FC) == pytest.approx(2.33 * FC, rel=2e-3)
    with pytest.raises(MeasureError, match="it is boosted, and the cut-off must be measured with the boost off"):
        measure.cut_off_hz(frequency, boosted(frequency))


@pytest.mark.parametrize("rise, passes", [(0.49, True), (0.51, False)])
def test_rise_just_inside_and_past_the_margin(rise, passes):
    frequency, response = magnitude([(100, 0), (1e3, 0), (1e4, 0), (5e4, rise), (1e5, -1), (2e5, -10)])
    if passes:
        expected = 1e5 * 2 ** ((measure.CUT_OFF_DROP_DB - 1) / 9)
        assert measure.cut_off_hz(frequency, response) == pytest.approx(expected, rel=1e-12)
    else:
        with pytest.raises(MeasureError, match="rises 0.51 dB above its gain at 100 Hz"):
            measure.cut_off_hz(frequency, response)


def test_reference_gain_between_sweep_points():
    # 100 Hz lies halfway from 50 Hz to 200 Hz in log frequency, so its gain is 0 dB
    frequency, response = magnitude([(50, 1), (200, -1), (1e4, -1), (1e5, -10)])
    expected = 1e4 * 10 ** ((measure.CUT_OFF_DROP_DB - 1) / 9)
    assert measure.cut_off_hz(frequency, response) == pytest.approx(expected, rel=1e-12)


@pytest.mark.parametrize("start, passes", [(100.0, True), (100.01, False)])
def test_sweep_must_reach_down_to_100_hz(start, passes):
    frequency = np.geomspace(start, 1e7, 1001)
    if passes:
        assert measure.cut_off_hz(frequency, reference(frequency)) == pytest.approx(1.00003 * FC, rel=1e-4)
    else:
        with pytest.raises(MeasureError, match="starts at 100.01 Hz, above the reference 100 Hz"):
            measure.cut_off_hz(frequency, reference(frequency))


@pytest.mark.parametrize("frequency, response, message", [
    (sweep(stop=0.9 * FC), None, "does not fall 3 dB below its gain at 100 Hz up to"),
    (sweep()[::-1], None, "not a rising sweep"),
    (sweep()[:2], None, "at least 3"),
    (sweep(), np.zeros(6001), "zero or not finite"),
    (sweep(), np.ones(100), "differ in length"),
])
def test_sweep_that_cannot_give_a_cut_off(frequency, response, message):
    response = reference(frequency) if response is None else response
    with pytest.raises(MeasureError, match=message):
        measure.cut_off_hz(frequency, response)


# Group delay

def test_pure_delay_has_no_ripple():
    frequency = sweep(stop=1e6, per_decade=100)
    response = np.exp(-2j * math.pi * frequency * 1e-6)
    assert measure.group_delay(frequency, response) == pytest.approx(np.full(len(frequency), 1e-6), rel=1e-9)
    assert measure.group_delay_ripple_pct(frequency, response, FC) == pytest.approx(0, abs=1e-7)


@pytest.mark.parametrize("response, delay", [
    # least delay at fc
    (lambda s: 1 / (1 + s / POLE), lambda omega: POLE / (POLE**2 + omega**2)),
    # least delay at fc/100
    (lambda s: np.exp(-2 * s / POLE) * (1 + s / POLE), lambda omega: 2 / POLE - POLE / (POLE**2 + omega**2)),
])
def test_ripple_of_a_known_delay(response, delay):
    frequency = sweep(stop=1e6)
    ends = [delay(POLE / 100), delay(POLE)]
    expected = 100 * (max(ends) - min(ends)) / min(ends)
    ripple = measure.group_delay_ripple_pct(frequency, response(2j * math.pi * frequency), FC)
    assert ripple == pytest.approx(expected, rel=1e-5)


def bumped_delay(frequency, at, size, delay=1e-6, width=0.25):
    """A pure delay whose group delay is raised by 'size' times a Gaussian in log omega, centred on 'at' Hz."""
    omega = 2 * math.pi * frequency
    centre = math.log(2 * math.pi * at)
    # integral over omega of the delay: exp(u - (u - centre)^2 / width^2) in u = ln omega
    area = size * delay * width * math.sqrt(math.pi) / 2 * math.exp(centre + width**2 / 4)
    phase = delay * omega + area * special.erf((np.log(omega) - centre - width**2 / 2) / width)
    return np.exp(-1j * phase)


@pytest.mark.parametrize("at", [10**3.5, 10**4.5])
@pytest.mark.parametrize("size", [0.04, -0.04])
def test_bump_and_dip_early_and_late_in_the_band(at, size):
    frequency = np.logspace(2, 6, 4001)
    ripple = measure.group_delay_ripple_pct(frequency, bumped_delay(frequency, at, size), FC)
    assert ripple == pytest.approx(100 * abs(size) / (1 - max(-size, 0)), rel=1e-4)


def test_ripple_of_the_reference_filter():
    fc = 1.00003 * FC
    dense = measure.group_delay_ripple_pct(sweep(), reference(sweep()), fc)
    assert dense == pytest.approx(0.466, abs=1e-3)
    coarse = sweep(per_decade=20)
    assert measure.group_delay_ripple_pct(coarse, reference(coarse), fc) == pytest.approx(dense, abs=0.02)
    # s^2 - 1 is real on the j omega axis, so the boost leaves the delay as it is
    assert measure.group_delay_ripple_pct(sweep(), reference(sweep(), BOOST), fc) == pytest.approx(dense, rel=1e-9)


@pytest.mark.parametrize("frequency, message", [
    (np.geomspace(1e2, 0.999 * FC, 201), "does not reach from 1000 Hz to 100000 Hz"),
    (np.geomspace(1.001e3, 1e6, 201), "does not reach from 1000 Hz to 100000 Hz"),
    (np.geomspace(FC / 100, FC, measure.RIPPLE_POINTS - 1), f"fewer than {measure.RIPPLE_POINTS}"),
    (np.geomspace(1e6, 1e2, 201), "not a rising sweep"),
])
def test_band_that_cannot_give_a_ripple(frequency, message):
    with pytest.raises(MeasureError, match=message):
        measure.group_delay_ripple_pct(frequency, 1 / (1 + 2j * math.pi * frequency / POLE), FC)


def test_fewest_points_in_the_band():
    frequency = np.geomspace(FC / 100, FC, measure.RIPPLE_POINTS)
    assert measure.group_delay_ripple_pct(frequency, 1 / (1 + 2j * math.pi * frequency / POLE), FC) > 0


def test_delay_must_stay_positive():
    frequency = sweep(stop=1e6, per_decade=100)
    with pytest.raises(MeasureError, match="must stay positive"):
        measure.group_delay_ripple_pct(frequency, np.exp(2j * math.pi * frequency * 1e-6), FC)


# Distortion

TONE_HZ = 10e3


def cubic_tone(amplitude, cubic, periods=3, steps=2000):
    time = np.arange(periods * steps + 1) / (steps * TONE_HZ)
    linear = amplitude * np.sin(2 * math.pi * TONE_HZ * time)
    return time, linear + cubic * linear**3


@pytest.mark.parametrize("periods", [1, 2])
def test_thd_of_a_cubic(periods):
    # sin^3 = (3 sin - sin 3x)/4: a fundamental of A + 3cA^3/4 and a third harmonic of cA^3/4
    amplitude, cubic = 0.35, 0.2
    expected = 100 * (cubic * amplitude**3 / 4) / (amplitude + 3 * cubic * amplitude**3 / 4)
    amplitudes = measure.harmonics(*cubic_tone(amplitude, cubic), TONE_HZ, periods)
    assert measure.thd_percent(amplitudes) == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize("periods, message", [
    (3, "no whole period before its last 3"),
    (0, "positive whole number"),
    (1.5, "positive whole number"),
])
def test_periods_that_the_tone_cannot_give(periods, message):
    with pytest.raises(MeasureError, match=message):
        measure.harmonics(*cubic_tone(1.0, 0.1), TONE_HZ, periods)


# Tuning

def square_root_law(setting):
    return 60e3 * math.sqrt(setting / 1e-9)


def counted(law):
    calls = []

    def measure_at(setting):
        calls.append(setting)
        return law(setting)
    return measure_at, calls


def test_tune_converges_within_the_bound():
    measure_at, calls = counted(square_root_law)
    setting, cut_off, runs = measure.tune(measure_at, 100e3, 1e-9, 10e-9, 14)
    assert runs == len(calls) == 14
    assert calls[:2] == [1e-9, 10e-9]
    # twelve halvings after the ends
    assert abs(setting - (100 / 60) ** 2 * 1e-9) <= 9e-9 / 2**12
    assert cut_off == square_root_law(setting)


def test_tune_stops_within_its_tolerance():
    # first middle within 1%
    def linear(setting):
        return 1e13 * setting

    assert measure.tune(linear, 101e3, 2e-9, 18e-9, 14, tolerance=0.01) == (10e-9, 100e3, 3)
    assert measure.tune(linear, 101e3, 2e-9, 18e-9, 14)[2] == 14


@pytest.mark.parametrize("target, passes", [
    (60e3 * (1 - 1e-9), False), (60e3 * (1 + 1e-9), True),
    (60e3 * math.sqrt(10) * (1 + 1e-9), False), (60e3 * math.sqrt(10) * (1 - 1e-9), True),
])
def test_tune_target_at_the_ends(target, passes):
    if passes:
        assert measure.tune(square_root_law, target, 1e-9, 10e-9, 14)[1] == pytest.approx(target, rel=1e-3)
    else:
        with pytest.raises(MeasureError, match="lies outside what the ends give"):
            measure.tune(square_root_law, target, 1e-9, 10e-9, 14)


@pytest.mark.parametrize("law, steps, message", [
    (lambda setting: 1e5 / setting, 14, "does not rise with the setting"),
    # first middle above the top
    (lambda setting: 1e5 * (1 + setting / 10 + 3 * math.exp(-(setting - 5.5) ** 2)), 14,
     "does not rise with the setting: .* at 5.5 lies outside"),
    (square_root_law, 0, "whole number of runs"),
    (square_root_law, 1, "at least 2"),
    (square_root_law, 2.5, "whole number of runs"),
    (square_root_law, True, "whole number of runs"),
])
def test_tune_refuses(law, steps, message):
    with pytest.raises(MeasureError, match=message):
        measure.tune(law, 1.2e5, 1, 10, steps)


def test_tune_on_a_filter_family_with_its_boost():
    frequency = sweep(per_decade=200)

    def scale(setting):
        return 60e3 * math.sqrt(setting / 1e-9)

    def boost_off(setting):
        return measure.cut_off_hz(frequency, reference(frequency, scale=scale(setting)))

    def boost_on(setting):
        return measure.cut_off_hz(frequency, reference(frequency, BOOST, scale(setting)))

    setting, cut_off, runs = measure.tune(boost_off, 100e3, 1e-9, 10e-9, 14)
    assert cut_off == pytest.approx(100e3, rel=1e-3) and runs <= 14
    # a plain -3 dB search on the boosted run of that setting would read 2.33 times the target
    boosted = half_power(lambda f: reference(f, BOOST, scale(setting)), 150e3, 400e3)
    assert boosted == pytest.approx(2.33 * 100e3, rel=2e-3)
    with pytest.raises(MeasureError, match="boosted"):
        measure.tune(boost_on, 100e3, 1e-9, 10e-9, 14)


# Simulator output that must fail

@pytest.mark.parametrize("text, message", [
    (None, "ac.txt is missing"),
    ("", "ac.txt is empty"),
    (" 1.0e+03 2.0e-07\n 1.1e+03 2.0e-O7\n", "ac.txt cannot be read"),
])
def test_table_that_must_fail(tmp_path, text, message):
    if text is not None:
        (tmp_path / "ac.txt").write_text(text)
    with pytest.raises(MeasureError, match=message):
        measure.read_table(tmp_path / "ac.txt", 2)


def test_table_cut_off_mid_row():
    # ngspice AC table cut mid-row
    with pytest.raises(MeasureError, match="measure_ac_cut_off.txt cannot be read"):
        measure.read_table(CASES / "measure_ac_cut_off.txt", 6)


def test_table_cut_off_inside_its_last_number(tmp_path):
    # the rows still parse, but the file has lost its last digits and its newline
    (tmp_path / "ac.txt").write_text(" 1.0e+03 2.0e-07\n 1.1e+03 2.0e-0")
    with pytest.raises(MeasureError, match="ac.txt ends inside a line"):
        measure.read_table(tmp_path / "ac.txt", 2)
    (tmp_path / "ac.txt").write_text(" 1.0e+03 2.0e-07\n 1.1e+03 2.0e-07\n")
    assert measure.read_table(tmp_path / "ac.txt", 2).shape == (2, 2)
