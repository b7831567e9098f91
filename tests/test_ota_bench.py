import json
import math

import numpy as np
import pytest

from fosic import ota_bench
from fosic.ota_bench import MeasureError

TONE_HZ = 1e4
FULL_SCALE = 0.35e-6
PHASE_AT = 1.5e6
SETTINGS = {"tone_hz": TONE_HZ, "full_scale_a": FULL_SCALE, "pole_at_hz": PHASE_AT, "tone_points": 6001}


# Synthetic tables in the layout that ngspice's wrdata gives

def write_table(path, rows):
    np.savetxt(path, np.asarray(rows), fmt="%.9e")


def gm_table(path, gm, second=None, cubic=0.0):
    sweep = np.linspace(-10e-3, 10e-3, 21)
    second = gm if second is None else second
    first_half = gm / 2 * sweep + cubic * sweep**3
    second_half = second / 2 * sweep
    write_table(path, np.column_stack([sweep, first_half, sweep, -first_half,
                                       sweep, second_half, sweep, -second_half]))


def tone_table(path, amplitude, harmonic_amplitudes=(), periods=3, steps=2000):
    time = np.arange(periods * steps + 1) / (steps * TONE_HZ)
    signal = amplitude * np.sin(2 * math.pi * TONE_HZ * time)
    for order, size in harmonic_amplitudes:
        signal += size * amplitude * np.sin(2 * math.pi * order * TONE_HZ * time + 0.3 * order)
    write_table(path, np.column_stack([time, signal / 2, time, -signal / 2]))


def ac_table(path, response):
    frequency = np.logspace(3, 7, 81)
    value = response(frequency) / 2
    write_table(path, np.column_stack([frequency, value.real, value.imag,
                                       frequency, -value.real, -value.imag]))


def single_pole(pole_hz):
    return lambda frequency: 2e-6 / (1 + 1j * frequency / pole_hz)


def single_zero(zero_hz):
    return lambda frequency: 2e-6 * (1 + 1j * frequency / zero_hz)


def run_folder(folder, gm=None, idd=4.2e-6, thd=None, peak=(1.0, 1.0), poles=(10e6, 10e6)):
    """A run folder of the deck with chosen figures; thd gives the second harmonic per end."""
    gm = gm or {(end, code): 1e-6 * (1 + code + 0.5 * end) for end in (0, 1) for code in range(4)}
    for (end, code), value in gm.items():
        gm_table(folder / f"gm_{end}_{code}.txt", value)
    gm_table(folder / "gm_nominal.txt", 2.1e-6)
    write_table(folder / "supply_top.txt", [[3.3, idd]])
    thd = thd or (0.005, 0.004)
    for end in (0, 1):
        tone_table(folder / f"tone_{end}.txt", peak[end] * FULL_SCALE, [(2, thd[end])])
        ac_table(folder / f"ac_{end}.txt", single_pole(poles[end]))
    return folder


# Slope

def test_slope_of_a_cubic():
    x = np.linspace(-10e-3, 10e-3, 21)
    y = 2e-6 * x + 5e-6 * x**3 + 1e-9 + 3e-8 * x**2
    assert ota_bench.slope_at_zero(x, y) == pytest.approx(2e-6, rel=1e-9)


@pytest.mark.parametrize("x, message", [
    (np.linspace(-1, 1, 6), "at least 7 points"),
    (np.linspace(1, -1, 21), "does not rise"),
    (np.linspace(0, 1, 21), "does not span zero"),
    (np.linspace(-1, 0, 21), "does not span zero"),
])
def test_slope_refuses_a_bad_sweep(x, message):
    with pytest.raises(MeasureError, match=message):
        ota_bench.slope_at_zero(x, 2 * x)


@pytest.mark.parametrize("keep", [slice(0, 20), slice(1, 21)])
def test_gm_table_one_line_short_fails(tmp_path, keep):
    gm_table(tmp_path / "gm.txt", 2e-6)
    lines = (tmp_path / "gm.txt").read_text().splitlines()
    (tmp_path / "gm.txt").write_text("\n".join(lines[keep]) + "\n")
    with pytest.raises(MeasureError, match="has 20 points"):
        ota_bench.transconductance(tmp_path / "gm.txt")


def test_transconductance_reads_both_copies(tmp_path):
    gm_table(tmp_path / "gm.txt", 2.127e-6, second=2.0e-6, cubic=1e-5)
    first, second = ota_bench.transconductance(tmp_path / "gm.txt")
    assert first == pytest.approx(2.127e-6, rel=1e-6)
    assert second == pytest.approx(2.0e-6, rel=1e-6)


# Simulator output that must fail

def test_missing_table(tmp_path):
    with pytest.raises(MeasureError, match="gm.txt is missing"):
        ota_bench.transconductance(tmp_path / "gm.txt")


@pytest.mark.parametrize("text, message", [
    ("", "is empty"),
    (" 1.0 2.0 x 4.0 5.0 6.0 7.0 8.0\n", "cannot be read"),
    (" 1.0 2.0 3.0 4.0 5.0 6.0 7.0\n", "has 7 columns, not 8"),
    (" 1.0 2.0 3.0 4.0 5.0 6.0 7.0 8.0\n 1.0 2.0 3.0\n", "cannot be read"),
    (" 1.0 nan 1.0 4.0 1.0 6.0 1.0 8.0\n", "not finite"),
    (" 1.0 2.0 1.5 4.0 1.0 6.0 1.0 8.0\n", "do not share one sweep"),
])
def test_garbled_table(tmp_path, text, message):
    (tmp_path / "gm.txt").write_text(text)
    with pytest.raises(MeasureError, match=message):
        ota_bench.transconductance(tmp_path / "gm.txt")


def test_cut_off_gm_table_fails(tmp_path):
    gm_table(tmp_path / "gm.txt", 2e-6)
    lines = (tmp_path / "gm.txt").read_text().splitlines()
    (tmp_path / "gm.txt").write_text("\n".join(lines[:8]) + "\n")
    with pytest.raises(MeasureError, match="has 8 points from -0.01 V to -0.003 V, not the deck's 21"):
        ota_bench.transconductance(tmp_path / "gm.txt")


# Distortion

def test_thd_of_known_harmonics(tmp_path):
    # 1% second and 0.5% third harmonic: sqrt(1e-4 + 2.5e-5) = 1.1180%
    tone_table(tmp_path / "tone.txt", FULL_SCALE, [(2, 0.01), (3, 0.005)])
    thd, peak = ota_bench.tone(tmp_path / "tone.txt", TONE_HZ, FULL_SCALE)
    assert thd == pytest.approx(100 * math.sqrt(0.01**2 + 0.005**2), rel=1e-4)
    assert peak == pytest.approx(1.0, abs=0.02)


@pytest.mark.parametrize("keep, passes", [(slice(0, 6001), True), (slice(0, 6000), False), (slice(1, 6001), False)])
def test_tone_table_one_line_short_fails(tmp_path, keep, passes):
    tone_table(tmp_path / "tone.txt", FULL_SCALE)
    lines = (tmp_path / "tone.txt").read_text().splitlines()
    (tmp_path / "tone.txt").write_text("\n".join(lines[keep]) + "\n")
    if passes:
        ota_bench.tone(tmp_path / "tone.txt", TONE_HZ, FULL_SCALE, 6001)
    else:
        with pytest.raises(MeasureError, match="has 6000 points, not the deck's 6001"):
            ota_bench.tone(tmp_path / "tone.txt", TONE_HZ, FULL_SCALE, 6001)


def test_thd_counts_the_ninth_and_not_the_tenth(tmp_path):
    tone_table(tmp_path / "ninth.txt", FULL_SCALE, [(9, 0.01)])
    tone_table(tmp_path / "tenth.txt", FULL_SCALE, [(10, 0.01)])
    assert ota_bench.tone(tmp_path / "ninth.txt", TONE_HZ, FULL_SCALE)[0] == pytest.approx(1.0, rel=1e-3)
    assert ota_bench.tone(tmp_path / "tenth.txt", TONE_HZ, FULL_SCALE)[0] < 1e-6


def test_pure_tone_has_no_distortion(tmp_path):
    tone_table(tmp_path / "tone.txt", FULL_SCALE)
    assert ota_bench.tone(tmp_path / "tone.txt", TONE_HZ, FULL_SCALE)[0] < 1e-6


@pytest.mark.parametrize("change, message", [
    (lambda time, signal: (time[:50], signal[:50]), "at least 64 points"),
    (lambda time, signal: (time[::-1], signal), "rising time series"),
    (lambda time, signal: (time * (1 + 1e-3 * np.sin(time * 1e4)), signal), "not sampled uniformly"),
    (lambda time, signal: (time * 1.0003, signal), "does not divide the period"),
    (lambda time, signal: (time[:3000], signal[:3000]), "shorter than two periods"),
    (lambda time, signal: (time, 0 * signal), "no fundamental"),
])
def test_tone_that_cannot_give_a_thd(change, message):
    time = np.arange(6001) / (2000 * TONE_HZ)
    signal = np.sin(2 * math.pi * TONE_HZ * time)
    with pytest.raises(MeasureError, match=message):
        ota_bench.thd_percent(ota_bench.harmonics(*change(time, signal), TONE_HZ))


@pytest.mark.parametrize("samples, passes", [(18, False), (19, True)])
def test_ninth_harmonic_must_lie_below_the_nyquist_bin(samples, passes):
    time = np.arange(5 * samples + 1) / (samples * TONE_HZ)
    signal = np.sin(2 * math.pi * TONE_HZ * time) + 0.01 * np.sin(2 * math.pi * 9 * TONE_HZ * time)
    if passes:
        thd = ota_bench.thd_percent(ota_bench.harmonics(time, signal, TONE_HZ))
        assert thd == pytest.approx(1.0, rel=1e-6)
    else:
        with pytest.raises(MeasureError, match="18 samples a period are too few"):
            ota_bench.harmonics(time, signal, TONE_HZ)


# Phase

@pytest.mark.parametrize("pole_hz", [6e6, 5.99e6, 2.5e6])
def test_excess_pole_of_a_single_pole(pole_hz, tmp_path):
    ac_table(tmp_path / "ac.txt", single_pole(pole_hz))
    lag = ota_bench.ac_lag(tmp_path / "ac.txt", PHASE_AT)
    # the lag is taken against the phase at the sweep's lowest frequency, 1 kHz
    expected = math.atan(PHASE_AT / pole_hz) - math.atan(1e3 / pole_hz)
    assert math.degrees(lag) == pytest.approx(math.degrees(expected), abs=1e-3)
    pole = ota_bench.excess_pole(lag, PHASE_AT)
    assert pole == pytest.approx(pole_hz, rel=2e-3)
    # the specification's 6 MHz: a pole just below it reads below it
    assert (pole >= 6e6) == (pole_hz >= 6e6)


def test_a_lead_is_negative_and_counts_by_its_size(tmp_path):
    ac_table(tmp_path / "ac.txt", single_zero(5e6))
    lag = ota_bench.ac_lag(tmp_path / "ac.txt", PHASE_AT)
    assert lag < 0
    assert ota_bench.excess_pole(lag, PHASE_AT) == pytest.approx(5e6, rel=1e-3)


def test_no_phase_is_no_pole():
    assert ota_bench.excess_pole(0.0, PHASE_AT) == math.inf


def test_phase_beyond_one_pole_fails(tmp_path):
    ac_table(tmp_path / "ac.txt", lambda frequency: single_pole(0.5e6)(frequency) / (1 + 1j * frequency / 0.5e6))
    with pytest.raises(MeasureError, match="beyond what one pole can give"):
        ota_bench.ac_lag(tmp_path / "ac.txt", PHASE_AT)


@pytest.mark.parametrize("frequency, message", [
    (np.logspace(5, 7, 41), "does not reach"),
    (np.logspace(3, 6, 41), "does not reach"),
    (np.logspace(7, 3, 41), "does not rise"),
])
def test_ac_sweep_that_cannot_give_the_phase(frequency, message):
    with pytest.raises(MeasureError, match=message):
        ota_bench.phase_lag(frequency, single_pole(6e6)(frequency), PHASE_AT)


# The figures of one run

def test_figures_of_a_run(tmp_path):
    result = ota_bench.figures(SETTINGS, run_folder(tmp_path, thd=(0.006, 0.0071), poles=(6.1e6, 5.9e6)))
    assert result["gm_min_us"] == pytest.approx(1.0)
    assert result["gm_max_us"] == pytest.approx(4.5)
    assert result["gm_nominal_us"] == pytest.approx(2.1)
    assert result["gm_copy_ratio"] == pytest.approx(1.0)
    assert result["idd_ua"] == pytest.approx(4.2)
    assert result["thd_pct"] == pytest.approx(0.71, rel=1e-3)
    assert result["pole_mhz"] == pytest.approx(5.9, rel=1e-3)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_end_is_taken_in_either_order(tmp_path, order):
    thd = (0.002, 0.009)
    poles = (3e6, 8e6)
    result = ota_bench.figures(SETTINGS, run_folder(tmp_path, thd=[thd[index] for index in order],
                                                    poles=[poles[index] for index in order]))
    assert result["thd_pct"] == pytest.approx(0.9, rel=1e-3)
    assert result["pole_mhz"] == pytest.approx(3.0, rel=1e-3)
    assert result[f"thd_{ota_bench.ENDS[order.index(1)]}_pct"] == pytest.approx(0.9, rel=1e-3)


@pytest.mark.parametrize("low, high", [((0, 3), (1, 0)), ((1, 0), (0, 3))])
def test_gm_extremes_are_found_wherever_they_lie(tmp_path, low, high):
    gm = {(end, code): 2e-6 for end in (0, 1) for code in range(4)}
    gm[low] = 0.9e-6
    gm[high] = 5e-6
    result = ota_bench.figures(SETTINGS, run_folder(tmp_path, gm=gm))
    assert result["gm_min_us"] == pytest.approx(0.9)
    assert result["gm_max_us"] == pytest.approx(5.0)


@pytest.mark.parametrize("peak, passes", [(1.019, True), (1.021, False), (0.981, True), (0.979, False)])
def test_tone_must_reach_the_full_scale(tmp_path, peak, passes):
    folder = run_folder(tmp_path, peak=(1.0, peak))
    if passes:
        ota_bench.figures(SETTINGS, folder)
    else:
        with pytest.raises(MeasureError, match="top tone peaked at"):
            ota_bench.figures(SETTINGS, folder)


@pytest.mark.parametrize("name", ["gm_1_3.txt", "gm_nominal.txt", "supply_top.txt", "tone_0.txt", "ac_1.txt"])
def test_a_missing_table_fails_the_run(tmp_path, name):
    folder = run_folder(tmp_path)
    (folder / name).unlink()
    with pytest.raises(MeasureError, match=f"{name} is missing"):
        ota_bench.figures(SETTINGS, folder)


@pytest.mark.parametrize("rows, message", [
    ([[3.3, 4.2e-6], [3.3, 4.2e-6]], "one operating point"),
    ([[3.3, -4.2e-6]], "draws no current"),
    ([[3.3, 0.0]], "draws no current"),
])
def test_supply_table_must_hold_one_current(tmp_path, rows, message):
    folder = run_folder(tmp_path)
    write_table(folder / "supply_top.txt", rows)
    with pytest.raises(MeasureError, match=message):
        ota_bench.figures(SETTINGS, folder)


# The script

def test_script_prints_every_figure(tmp_path, capsys):
    (tmp_path / "settings.json").write_text(json.dumps(SETTINGS))
    (tmp_path / "run").mkdir()
    folder = run_folder(tmp_path / "run", thd=(0.00701, 0.001))
    assert ota_bench.main([str(tmp_path / "settings.json"), str(folder)]) == 0
    lines = capsys.readouterr().out.splitlines()
    printed = dict(line.split(" = ") for line in lines)
    assert len(lines) == len(printed) == 13
    # a figure just past its limit still prints past it
    assert printed["thd_pct"] == "0.701"
    assert float(printed["idd_ua"]) == pytest.approx(4.2)


def test_script_reads_the_run_folder_from_signoff(tmp_path, capsys, monkeypatch):
    (tmp_path / "settings.json").write_text(json.dumps(SETTINGS))
    monkeypatch.setenv("SIGNOFF_DIR", str(run_folder(tmp_path)))
    assert ota_bench.main([str(tmp_path / "settings.json")]) == 0
    assert "gm_min_us = 1\n" in capsys.readouterr().out


@pytest.mark.parametrize("settings, message", [
    (None, "cannot read the settings"),
    ("{", "cannot read the settings"),
    ("{}", "hold no 'tone_hz'"),
    ('{"tone_hz": 1e4, "full_scale_a": 0, "pole_at_hz": 1.5e6}', "'full_scale_a' must be a positive number"),
    ('{"tone_hz": "1e4", "full_scale_a": 3.5e-7, "pole_at_hz": 1.5e6}', "'tone_hz' must be a positive number"),
])
def test_script_fails_on_bad_settings(tmp_path, capsys, settings, message):
    if settings is not None:
        (tmp_path / "settings.json").write_text(settings)
    assert ota_bench.main([str(tmp_path / "settings.json"), str(run_folder(tmp_path))]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert message in captured.err


def test_script_fails_without_a_run_folder(tmp_path, capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    (tmp_path / "settings.json").write_text(json.dumps(SETTINGS))
    assert ota_bench.main([str(tmp_path / "settings.json")]) == 1
    assert "SIGNOFF_DIR is not set" in capsys.readouterr().err
    assert ota_bench.main([]) == 2


def test_script_prints_nothing_when_one_table_is_bad(tmp_path, capsys):
    (tmp_path / "settings.json").write_text(json.dumps(SETTINGS))
    folder = run_folder(tmp_path)
    (folder / "ac_0.txt").write_text("garbled\n")
    assert ota_bench.main([str(tmp_path / "settings.json"), str(folder)]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "ac_0.txt cannot be read" in captured.err
