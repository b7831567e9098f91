"""The OTA's modulation limit from ngspice transients."""

import json
import math
import random
import shutil
import subprocess
import threading
from pathlib import Path

import numpy as np
import pytest

from fosic import benches, design, ngspice, noise, ota_bench, runner, sizing, tables, thd
from fosic.thd import Step, ThdError

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "flf7.limits.toml"
SOURCE = "designs/flf7.toml"
BUILD = ROOT / "build" / "flf7"
BRANCH = 0.5e-6
BOTTOM, TOP = thd.AMPLITUDE_RANGE_V


# Synthetic laws

def power_law(gain, size, exponent=2.0, calls=None):
    """measure() for modulation = gain * amplitude and THD = size * modulation^exponent."""
    def measure(amplitudes):
        if calls is not None:
            calls.append(list(amplitudes))
        return [Step(amplitude, gain * amplitude, size * (gain * amplitude) ** exponent) for amplitude in amplitudes]
    return measure


def ladder(gain):
    return [modulation / gain for modulation in thd.LADDER]


def test_search_finds_the_limit_of_a_square_law():
    # THD = 10% at full modulation, so 0.7% at sqrt(0.07)
    result = thd.search(power_law(1.0, 10.0), ladder(1.0))
    assert result.modulation == pytest.approx(math.sqrt(0.07), rel=1e-6)
    assert result.amplitude == pytest.approx(math.sqrt(0.07), rel=1e-6)
    assert result.law == pytest.approx(2.0, rel=1e-6)
    low, high = result.bracket
    assert low.thd_pct < thd.THD_LIMIT_PCT <= high.thd_pct
    assert high.amplitude / low.amplitude <= thd.BRACKET_RATIO


@pytest.mark.parametrize("exponent", [1.5, 3.0])
def test_search_finds_the_limit_of_a_steeper_and_a_flatter_law(exponent):
    # the search narrows the bracket until the log-log line between its ends holds the limit
    result = thd.search(power_law(2.0, 10.0, exponent), ladder(2.0))
    assert result.modulation == pytest.approx(0.07 ** (1 / exponent), rel=1e-6)
    assert len(result.steps) <= thd.STEPS


def test_search_through_a_kink_in_the_law():
    # square law up to 0.3, then the twelfth power: the first estimate falls short and the
    # bracket's middle joins the later rounds
    def measure(amplitudes):
        return [Step(amplitude, amplitude, 0.5 * (amplitude / 0.3) ** (2 if amplitude < 0.3 else 12))
                for amplitude in amplitudes]
    calls = []
    result = thd.search(lambda amplitudes: calls.append(amplitudes) or measure(amplitudes), ladder(1.0))
    crossing = 0.3 * 1.4 ** (1 / 12)
    low, high = result.bracket
    assert low.modulation < crossing < high.modulation
    assert high.amplitude / low.amplitude <= thd.BRACKET_RATIO
    # the second round's guards both fell short, so the third holds the middle of what they left
    assert max(calls[1]) < crossing
    assert float(f"{math.sqrt(max(calls[1]) * 0.4):.6g}") in calls[2]
    assert result.modulation == pytest.approx(crossing, rel=0.01)


@pytest.mark.parametrize("factor, brackets", [(1 - 1e-3, False), (1 + 1e-3, True)])
def test_thd_just_under_or_over_the_limit_at_the_top_bound(factor, brackets):
    # the THD reaches factor times the limit at the highest amplitude
    size = factor * thd.THD_LIMIT_PCT / TOP**2
    if brackets:
        result = thd.search(power_law(1.0, size), ladder(1.0))
        assert result.bracket[1].amplitude == TOP
        assert result.modulation == pytest.approx(TOP / math.sqrt(factor), rel=1e-6)
    else:
        with pytest.raises(ThdError, match="no bracket .* under it at every step"):
            thd.search(power_law(1.0, size), ladder(1.0))


@pytest.mark.parametrize("factor, brackets", [(1 + 1e-3, False), (1 - 1e-3, True)])
def test_thd_just_over_or_under_the_limit_at_the_bottom_bound(factor, brackets):
    size = factor * thd.THD_LIMIT_PCT / BOTTOM**2
    if brackets:
        result = thd.search(power_law(1.0, size), ladder(1.0))
        assert result.bracket[0].amplitude == BOTTOM
    else:
        with pytest.raises(ThdError, match="no bracket .* over it at every step"):
            thd.search(power_law(1.0, size), ladder(1.0))


@pytest.mark.parametrize("first", [2, 4])
@pytest.mark.parametrize("steps", [3, 7, thd.STEPS])
def test_search_runs_no_more_tones_than_its_bound(steps, first):
    # a law far flatter than the square law keeps each estimate short of the limit
    calls = []
    with pytest.raises(ThdError, match=f"no bracket .* within {steps} tones"):
        thd.search(power_law(1.0, 0.72, 0.05, calls), [0.01 * (1 + index) for index in range(first)], steps=steps)
    assert sum(map(len, calls)) == steps


def test_search_that_brackets_on_its_last_tone_gives_the_limit():
    calls = []
    result = thd.search(power_law(1.0, 10.0, calls=calls), [0.05, 0.9], steps=2)
    assert sum(map(len, calls)) == 2
    assert result.modulation == pytest.approx(math.sqrt(0.07), rel=1e-6)


def test_step_just_below_the_top_bound_leaves_the_bound_to_be_run():
    # the square law's estimate lies beyond the top, within half a guard of the last step
    calls = []
    size = 1.001 * thd.THD_LIMIT_PCT / TOP**2
    result = thd.search(power_law(1.0, size, calls=calls), [0.5, 0.995 * TOP])
    assert TOP in calls[-1]
    assert result.bracket[1].amplitude == TOP


def test_search_without_first_amplitudes_fails():
    with pytest.raises(ThdError, match="no first amplitudes"):
        thd.search(power_law(1.0, 10.0), [])


@pytest.mark.parametrize("steps", [1, 2.5, True])
def test_step_bound_that_is_not_a_whole_number_of_at_least_two_fails(steps):
    with pytest.raises(ThdError, match="whole number of at least 2 steps"):
        thd.search(power_law(1.0, 10.0), ladder(1.0), steps=steps)


def test_modulation_that_does_not_rise_with_the_input_fails():
    def measure(amplitudes):
        return [Step(amplitude, 0.3 - amplitude, 10 * amplitude**2) for amplitude in amplitudes]
    with pytest.raises(ThdError, match="modulation does not rise"):
        thd.search(measure, [0.1, 0.2])


@pytest.mark.parametrize("bad", [math.nan, 0.0, -1.0, math.inf])
def test_step_without_a_positive_thd_fails(bad):
    def measure(amplitudes):
        return [Step(amplitude, amplitude, bad if index == 1 else 1.0) for index, amplitude in enumerate(amplitudes)]
    with pytest.raises(ThdError, match="not a positive modulation and THD"):
        thd.search(measure, [0.1, 0.2, 0.3])


def test_measure_that_returns_fewer_steps_fails():
    with pytest.raises(ThdError, match="3 tones were run and 2 came back"):
        thd.search(lambda amplitudes: power_law(1.0, 10.0)(amplitudes)[:2], [0.1, 0.2, 0.3])


# Bracket and interpolation

STEPS_IN_ORDER = [Step(0.1, 0.1, 0.2), Step(0.2, 0.2, 0.5), Step(0.3, 0.3, 0.9), Step(0.4, 0.4, 0.6),
                  Step(0.5, 0.5, 1.5)]


@pytest.mark.parametrize("order", ["rising", "falling", "shuffled"])
def test_bracket_is_the_first_crossing_in_amplitude(order):
    steps = list(STEPS_IN_ORDER)
    if order == "falling":
        steps.reverse()
    elif order == "shuffled":
        random.Random(7).shuffle(steps)
    low, high = thd.bracket(steps, 0.7)
    assert (low.amplitude, high.amplitude) == (0.2, 0.3)


def test_bracket_names_the_missing_side():
    assert thd.bracket(STEPS_IN_ORDER[:2], 0.7) == (STEPS_IN_ORDER[1], None)
    assert thd.bracket(STEPS_IN_ORDER, 0.1) == (None, STEPS_IN_ORDER[0])


@pytest.mark.parametrize("reverse", [False, True])
def test_thd_between_two_steps_in_log_log(reverse):
    steps = [Step(0.1, 0.1, 0.2), Step(0.2, 0.2, 0.8)]
    if reverse:
        steps.reverse()
    # the square law through both steps
    assert thd.thd_at(steps, math.sqrt(0.02)) == pytest.approx(0.4, rel=1e-9)
    assert thd.thd_at(steps, 0.1) == 0.2
    assert thd.thd_at(steps, 0.2) == 0.8
    assert thd.law(*sorted(steps, key=lambda step: step.modulation)) == pytest.approx(2.0, rel=1e-9)


@pytest.mark.parametrize("modulation", [0.1 * (1 - 1e-9), 0.2 * (1 + 1e-9)])
def test_thd_just_outside_the_steps_fails(modulation):
    with pytest.raises(ThdError, match="lies outside the steps"):
        thd.thd_at([Step(0.1, 0.1, 0.2), Step(0.2, 0.2, 0.8)], modulation)


def test_thd_from_one_step_fails():
    with pytest.raises(ThdError, match="too few"):
        thd.thd_at([Step(0.1, 0.1, 0.2)], 0.1)


# DC transfer

def write_table(path, rows):
    np.savetxt(path, np.asarray(rows), fmt="%.9e")


def transfer_table(folder, positive, negative=None):
    """transfer.txt with i(o1p) - i(o1n) = positive * v on the positive side, negative * v below."""
    negative = positive if negative is None else negative
    start, stop, step = thd.TRANSFER_SWEEP
    sweep = np.linspace(start, stop, round((stop - start) / step) + 1)
    output = np.where(sweep >= 0, positive * sweep, negative * sweep)
    write_table(folder / "transfer.txt", np.column_stack([sweep, output / 2, sweep, -output / 2]))


@pytest.mark.parametrize("positive, negative", [(1e-6, 3e-6), (3e-6, 1e-6)])
def test_first_amplitudes_take_the_mean_of_both_sides(tmp_path, positive, negative):
    transfer_table(tmp_path, positive, negative)
    amplitudes = thd.first_amplitudes(tmp_path, BRANCH, ladder=(0.2,))
    target = 2 * 0.2 * BRANCH
    assert amplitudes == pytest.approx([(target / positive + target / negative) / 2], rel=1e-6)


@pytest.mark.parametrize("factor, reached", [(1 - 1e-3, True), (1 + 1e-3, False)])
def test_ladder_modulation_just_within_or_beyond_the_transfer(tmp_path, factor, reached):
    # the output reaches 2 * branch * 0.4 / factor at 1 V
    transfer_table(tmp_path, 2 * BRANCH * 0.4 / factor)
    amplitude = thd.first_amplitudes(tmp_path, BRANCH, ladder=(0.4,))[0]
    if reached:
        assert amplitude == pytest.approx(factor, rel=1e-6)
    else:
        assert amplitude == TOP


def test_transfer_with_a_large_offset_fails(tmp_path):
    start, stop, step = thd.TRANSFER_SWEEP
    sweep = np.linspace(start, stop, round((stop - start) / step) + 1)
    output = 1e-6 * sweep + 0.5e-6
    write_table(tmp_path / "transfer.txt", np.column_stack([sweep, output / 2, sweep, -output / 2]))
    with pytest.raises(ThdError, match="at zero input"):
        thd.first_amplitudes(tmp_path, BRANCH)


TRANSFER_DAMAGES = {
    "missing": "is missing",
    "garbled": "cannot be read",
    "last line lost": "has 400 points",
    "cut inside a line": "cut off",
}


@pytest.mark.parametrize("damage", list(TRANSFER_DAMAGES))
def test_damaged_transfer_fails(tmp_path, damage):
    transfer_table(tmp_path, 1e-6)
    damage_file(tmp_path / "transfer.txt", damage)
    with pytest.raises(ThdError, match=TRANSFER_DAMAGES[damage]):
        thd.first_amplitudes(tmp_path, BRANCH)


def damage_file(path, damage):
    text = path.read_text()
    lines = text.splitlines(keepends=True)
    if damage == "missing":
        path.unlink()
    elif damage == "garbled":
        path.write_text("".join(lines[:-1]) + lines[-1].replace("e", "x", 1))
    elif damage == "last line lost":
        path.write_text("".join(lines[:-1]))
    elif damage == "cut inside a line":
        path.write_text(text[:-8])
    else:
        raise ValueError(damage)


# Cases without ngspice: runs that write tables from a law

class FakeRuns:
    """Stands for thd._run: writes the transfer and tone tables of modulation = gain * amplitude
    and a third harmonic of size * modulation^2, and damages one tone's table when asked."""

    def __init__(self, gain=3.0, size=8.0, damage=None, damaged_round=2, error=None):
        self.gain, self.size = gain, size
        self.damage, self.damaged_round, self.error = damage, damaged_round, error
        self.rounds = 0

    def __call__(self, design_, netlist_path, corner, setting, folder, kit, source, amplitudes=(), transfer=False,
                 **tone):
        folder.mkdir(parents=True)
        if transfer:
            transfer_table(folder, 2 * BRANCH * self.gain)
            return
        self.rounds += 1
        if self.error and self.rounds == self.damaged_round:
            raise ThdError(self.error)
        steps, periods = thd.TONE_STEPS, thd.TONE_PERIODS
        time = np.arange(periods * steps + 1) / (steps * thd.TONE_HZ)
        for amplitude in amplitudes:
            modulation = self.gain * amplitude
            phase = 2 * math.pi * thd.TONE_HZ * time
            signal = 2 * BRANCH * modulation * (np.cos(phase) + self.size * modulation**2 / 100 * np.cos(3 * phase))
            path = folder / f"tone_{amplitude:.6g}.txt"
            write_table(path, np.column_stack([time, signal / 2, time, -signal / 2]))
        if self.damage and self.rounds == self.damaged_round:
            damage_file(folder / f"tone_{amplitudes[0]:.6g}.txt", self.damage)


@pytest.fixture
def fake(monkeypatch):
    def install(runs):
        monkeypatch.setattr(thd, "_run", runs)
        monkeypatch.setattr(thd, "_kit", lambda kit: Path("kit"))
        monkeypatch.setattr(thd.shutil, "which", lambda name: "/usr/bin/" + name)
        return runs
    return install


def corner_named(name):
    return next(corner for corner in runner.read_corners(LIMITS) if corner.name == name)


def test_case_of_written_tables_gives_the_law(fake, tmp_path, sized_flf7):
    fake(FakeRuns())
    netlist = tmp_path / "ota.spice"
    netlist.write_text(".subckt ota\n.ends\n")
    result = thd.limits(sized_flf7, netlist, [corner_named("tt")], tmp_path / "runs", jobs=2)
    assert list(result) == ["tt"] and list(result["tt"]) == list(runner.SETTINGS)
    for case in result["tt"].values():
        # the peak of cos + h3 cos 3 is 1 + h3, so the modulation comes out that much high
        assert case.modulation == pytest.approx(math.sqrt(0.7 / 8.0), rel=0.01)
        assert case.law == pytest.approx(2.0, abs=0.05)


TONE_DAMAGES = {
    "missing": "is missing",
    "garbled": "cannot be read",
    "last line lost": "has 500 points, not the deck's 501",
    "cut inside a line": "cut off",
}


@pytest.mark.parametrize("damage", list(TONE_DAMAGES))
def test_damaged_tone_table_fails_its_case_alone(fake, tmp_path, sized_flf7, damage):
    runs = fake(FakeRuns(damage=damage))
    netlist = tmp_path / "ota.spice"
    netlist.write_text(".subckt ota\n.ends\n")
    result = thd.limits(sized_flf7, netlist, [corner_named("tt")], tmp_path / "runs", jobs=1,
                        settings=("low",))["tt"]["low"]
    assert isinstance(result, thd.Failure)
    assert result.reason.startswith("tt, low setting: ")
    assert TONE_DAMAGES[damage] in result.reason
    # the first round's steps are kept
    assert len(result.steps) == len(thd.LADDER)
    assert runs.rounds == 2


def test_damaged_tone_of_one_case_leaves_the_others(fake, tmp_path, sized_flf7):
    # the fake counts rounds over all cases, so with one job the second case's first round is damaged
    fake(FakeRuns(damage="garbled", damaged_round=3))
    netlist = tmp_path / "ota.spice"
    netlist.write_text(".subckt ota\n.ends\n")
    result = thd.limits(sized_flf7, netlist, [corner_named("tt")], tmp_path / "runs", jobs=1)["tt"]
    assert isinstance(result["low"], thd.Limit)
    assert isinstance(result["top"], thd.Failure) and result["top"].steps == ()


def test_run_that_fails_gives_a_failure_with_its_reason(fake, tmp_path, sized_flf7):
    fake(FakeRuns(error="ngspice exited with status 1; see run.log"))
    netlist = tmp_path / "ota.spice"
    netlist.write_text(".subckt ota\n.ends\n")
    result = thd.limits(sized_flf7, netlist, [corner_named("tt")], tmp_path / "runs", jobs=1,
                        settings=("top",))["tt"]["top"]
    assert result.reason == "tt, top setting: ngspice exited with status 1; see run.log"


def test_case_without_a_bracket_fails(fake, tmp_path, sized_flf7):
    # THD 0.5% at full modulation, and the modulation stops at 3 at the top amplitude
    fake(FakeRuns(size=0.5))
    netlist = tmp_path / "ota.spice"
    netlist.write_text(".subckt ota\n.ends\n")
    result = thd.limits(sized_flf7, netlist, [corner_named("tt")], tmp_path / "runs", jobs=1,
                        settings=("top",), limit=20.0)["tt"]["top"]
    assert isinstance(result, thd.Failure)
    assert "no bracket of the 20% THD limit" in result.reason


# Arguments

def test_missing_netlist_fails(tmp_path, sized_flf7):
    with pytest.raises(ThdError, match="no netlist at"):
        thd.limits(sized_flf7, tmp_path / "ota.spice", [corner_named("tt")], tmp_path / "runs")


def test_missing_ngspice_fails(tmp_path, monkeypatch, sized_flf7):
    netlist = tmp_path / "ota.spice"
    netlist.write_text(".subckt ota\n.ends\n")
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(ThdError, match="ngspice is not on PATH"):
        thd.limits(sized_flf7, netlist, [corner_named("tt")], tmp_path / "runs")


@pytest.mark.parametrize("jobs", [0, 1.5, True])
def test_jobs_that_are_not_a_positive_whole_number_fail(tmp_path, sized_flf7, jobs):
    with pytest.raises(ThdError, match="jobs must be"):
        thd.limits(sized_flf7, tmp_path / "ota.spice", [corner_named("tt")], tmp_path / "runs", jobs=jobs)


@pytest.mark.parametrize("settings", [("middle",), ()])
def test_unknown_setting_fails(tmp_path, sized_flf7, settings):
    with pytest.raises(ThdError, match="the settings must be some of low, top"):
        thd.limits(sized_flf7, tmp_path / "ota.spice", [corner_named("tt")], tmp_path / "runs", settings=settings)


def test_deck_at_the_top_setting(sized_flf7):
    text = thd.deck(sized_flf7, "top", [0.05, 0.1])
    assert "alter @itune[dc] = 5e-07" in text
    assert "alter @vcs1[dc] = 1 * $supply" in text and "alter @vcs0[dc] = 1 * $supply" in text
    assert "foreach amplitude 0.05 0.1\n" in text
    assert "tran 4e-07 0.0002 0 4e-07" in text
    assert "if 0\n" in text


# One case of the reference build in ngspice

def reference():
    paths = [BUILD / "sizing.json", BUILD / "budget" / "ota.spice"]
    missing = [str(path) for path in paths if not path.is_file()]
    if missing:
        pytest.fail(f"{', '.join(missing)} missing: make builds the reference design first")
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH, so the transients cannot be run")
    return design.sized(design.load(ROOT / SOURCE), sizing.read_devices(paths[0])), paths[1]


@pytest.fixture(scope="module")
def tt_top(tmp_path_factory):
    sized, netlist = reference()
    folder = tmp_path_factory.mktemp("thd_tt")
    result = thd.limits(sized, netlist, [corner_named("tt")], folder, jobs=1, settings=("top",))["tt"]["top"]
    assert isinstance(result, thd.Limit), result.reason
    return sized, netlist, folder, result


def test_found_modulation_gives_the_limit_when_measured_again(tt_top):
    sized, netlist, folder, result = tt_top
    step, = thd.tones(sized, netlist, corner_named("tt"), "top", [result.amplitude], folder / "again")
    assert step.thd_pct == pytest.approx(thd.THD_LIMIT_PCT, rel=0.02)
    assert step.modulation == pytest.approx(result.modulation, rel=0.01)


def test_law_near_the_limit_is_close_to_square(tt_top):
    *_, result = tt_top
    assert 1.6 <= result.law <= 2.4
    assert len(result.steps) <= thd.STEPS


def test_shorter_tone_against_the_bench_steps(tt_top):
    # 250 steps over 2 periods against the bench's 2000 over 3, at the limit
    sized, netlist, folder, result = tt_top
    step, = thd.tones(sized, netlist, corner_named("tt"), "top", [result.amplitude], folder / "bench_steps",
                      tone_steps=benches.OTA_TONE_STEPS, tone_periods=benches.OTA_TONE_PERIODS)
    assert step.thd_pct == pytest.approx(thd.THD_LIMIT_PCT, rel=0.02)


# The extracted cell against the characterisation bench, at ss_hot and the low setting

def test_thd_at_the_bench_modulation_against_the_bench_on_the_extracted_cell(tmp_path):
    sized, _ = reference()
    deck = BUILD / "benches" / "ota_char.spice"
    settings_path = BUILD / "benches" / "ota_char.json"
    for path in (deck, settings_path, ROOT / "build" / "gds" / "ota.gds", ROOT / "build" / "spice" / "ota.spice"):
        if not path.is_file():
            pytest.fail(f"{path} is missing: make builds the reference design first")
    # the bench must be the one of the sizing that this measurement runs on
    assert deck.read_text() == benches.ota_char(sized, SOURCE)

    # extraction, kept out of build/
    extracted = tmp_path / "extracted"
    run = subprocess.run(["signoff", "extract", "signoff/flf7.toml", "ota", "--to", str(extracted),
                          "--out", str(tmp_path / "signoff")], cwd=ROOT, capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    netlist = extracted / "ota.spice"
    corner = corner_named("ss_hot")

    # the bench runs beside the search, two ngspice processes at a time
    bench = tmp_path / "bench"
    bench.mkdir()
    title, body = deck.read_text().split("\n", 1)
    (bench / "run.sp").write_text(f"{title}\n{runner.header(corner, netlist)}{body}")
    failures = []

    def run_bench():
        try:
            ngspice.run(bench, ngspice.kit_folder())
        except ngspice.RunError as error:
            failures.append(error)

    thread = threading.Thread(target=run_bench)
    thread.start()
    try:
        result = thd.limits(sized, netlist, [corner], tmp_path / "thd", jobs=1, settings=("low",))["ss_hot"]["low"]
    finally:
        thread.join()
    assert not failures, failures
    assert isinstance(result, thd.Limit), result.reason
    settings = json.loads(settings_path.read_text())
    figures = ota_bench.figures(settings, bench)

    # at the modulation that the bench's low tone reached
    _, peak = ota_bench.tone(bench / "tone_0.txt", settings["tone_hz"], settings["full_scale_a"],
                             settings["tone_points"])
    modulation = peak * settings["full_scale_a"] / (2 * sized["ota"]["branch_ua"] * 1e-6)
    assert modulation == pytest.approx(benches.OTA_THD_MODULATION, rel=ota_bench.FULL_SCALE_TOLERANCE)
    assert result.thd_at(modulation) == pytest.approx(figures["thd_low_pct"], rel=0.25)
