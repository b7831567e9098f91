import copy
import math
import shutil
from pathlib import Path

import pytest

from fosic import design, sizing, threshold
from fosic.sizing import SizingError
from fosic.threshold import Leakage, ThresholdError

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "flf7.limits.toml"
CASES = ROOT / "tests" / "cases"
FLF7 = design.load(ROOT / "designs" / "flf7.toml")

# Settings of the tuning ends: code and follower current
LOW = (0, 5e-9)
TOP = (3, 500e-9)

SWITCH = {"threshold": 0.45, "switch_w": 0.5, "switch_l": 2.0}


@pytest.fixture(scope="module")
def corners(reference_tables):
    return sizing.read_corners(LIMITS, reference_tables[0])


@pytest.fixture(scope="module")
def slow(corners, sized_flf7):
    return sizing.Operating(sized_flf7, sized_flf7["ota"], corners["ss_hot"])


def amplitude(point, setting, modulation):
    """The input amplitude that a linear pair would drive to this modulation."""
    return 2 * modulation * point.branch / point.gm(*setting)


def hard_limit(modulation):
    """Describing function of a linear pair clipped at the branch current, driven to a linear modulation above 1."""
    ratio = 1 / modulation
    return 2 / math.pi * (math.asin(ratio) + ratio * math.sqrt(1 - ratio**2))


# Describing function

@pytest.mark.parametrize("setting", [LOW, TOP])
def test_describing_gain_is_near_1_at_small_amplitude(slow, setting):
    signal = amplitude(slow, setting, 0.05)
    gain, modulation = slow.describing(*setting, signal)
    assert gain == pytest.approx(1, abs=0.03)
    # by hand: i = gm v / 2, against the branch current
    assert modulation == pytest.approx(slow.gm(*setting) * signal / 2 / slow.branch, rel=0.03)


def test_describing_gain_falls_with_amplitude(slow):
    gains = [slow.describing(*TOP, amplitude(slow, TOP, modulation))[0] for modulation in (0.05, 0.35, 1.0, 2.0)]
    assert gains == sorted(gains, reverse=True) and gains[-1] < 0.7
    # four times past the clip the pair is a hard limiter
    gain, modulation = slow.describing(*TOP, amplitude(slow, TOP, 4.0))
    assert modulation == 1.0
    assert gain == pytest.approx(hard_limit(4.0), rel=0.03)


def test_describing_leaves_thd_alone(corners, sized_flf7):
    point = sizing.Operating(sized_flf7, sized_flf7["ota"], corners["tt"])
    before = point.thd(*TOP, 0.35)
    point.describing(*LOW, amplitude(point, LOW, 2.0))
    assert point.thd(*TOP, 0.35) == before


def test_pair_current_against_a_plain_bisection(slow):
    # the instant at a quarter period of a sine that drives a modulation of 0.35 at the top setting
    signal = amplitude(slow, TOP, 0.35)
    gain = slow.follower_gain(TOP[1])
    rest = slow.vcm - slow.follower_vgs(TOP[1])
    gates = (rest + signal / 4 * gain, rest - signal / 4 * gain)
    found = slow._pair_current(signal / 2, gates, TOP[0], forward=slow._table_forward)

    inp, inn = slow.vcm + signal / 4, slow.vcm - signal / 4
    low, high = -0.999 * slow.branch, 0.999 * slow.branch
    for _ in range(60):
        middle = (low + high) / 2
        source_a = inp + slow._vsg_curve(slow.branch - middle)
        source_b = inn + slow._vsg_curve(slow.branch + middle)
        flow = sum(slow._half_current(source_a, source_b, gate, slow._table_forward) for gate in gates)
        if (1 + TOP[0]) * flow - middle > 0:
            low = middle
        else:
            high = middle
    assert found > 0.05 * slow.branch
    assert found == pytest.approx((low + high) / 2, rel=1e-9)


def test_pair_current_not_found_in_its_steps_fails(slow, monkeypatch):
    monkeypatch.setattr(sizing, "PAIR_STEPS", 2)
    with pytest.raises(SizingError, match="not found in 2 steps"):
        slow.describing(*TOP, amplitude(slow, TOP, 0.35))


@pytest.mark.parametrize("value", [0.0, -0.1, math.inf, math.nan])
def test_describing_refuses_an_amplitude(slow, value):
    with pytest.raises(SizingError, match="positive, finite amplitude"):
        slow.describing(*TOP, value)


# Stability edge

@pytest.mark.parametrize("edges", [(0.83, 0.70), (0.70, 0.83)])
def test_edge_modulation_rises_as_the_edge_falls(slow, edges):
    found = {edge: threshold.edge_modulation(slow, *TOP, edge) for edge in edges}
    assert 0.5 < found[0.83] < found[0.70] < 1


def test_edge_modulation_past_the_clip_is_full(slow):
    # the low setting expands up to the clip, so its gain falls only with the pair clipped
    assert threshold.edge_modulation(slow, *LOW, 0.83) == 1.0


@pytest.mark.parametrize("edge, message", [(0.0, "between 0 and 1"), (1.0, "between 0 and 1"),
                                           (math.nan, "finite number"), (True, "finite number"),
                                           (0.999, "already at"), (0.001, "stays above")])
def test_edge_modulation_fails_without_a_bracket(slow, edge, message):
    with pytest.raises(ThresholdError, match=message):
        threshold.edge_modulation(slow, *TOP, edge)


@pytest.mark.parametrize("edges", [(1.02, 1.05), (1.05, 1.02)])
def test_rising_edge_modulation_rises_with_the_edge(slow, edges):
    # at the low setting the pair's gain expands before it clips, up to about 1.09 at ss_hot
    # with the first hand sizes (about 1.3 with the sized OTA)
    found = {edge: threshold.rising_edge_modulation(slow, *LOW, edge) for edge in edges}
    assert 0.2 < found[1.02] < found[1.05] < 1


def test_rising_edge_above_the_largest_gain_is_not_reached(slow):
    assert threshold.rising_edge_modulation(slow, *LOW, 1.6) is None
    assert threshold.rising_edge_modulation(slow, *TOP, 1.2) is None


@pytest.mark.parametrize("edge, message", [(1.0, "above 1"), (0.9, "above 1"), (math.inf, "finite number")])
def test_rising_edge_modulation_refuses_an_edge(slow, edge, message):
    with pytest.raises(ThresholdError, match=message):
        threshold.rising_edge_modulation(slow, *LOW, edge)


# The [recovery] table

def with_recovery(**values):
    result = copy.deepcopy(FLF7)
    result["recovery"].update(values)
    return result


def test_design_file_recovery_table():
    assert threshold.check(FLF7) == SWITCH


@pytest.mark.parametrize("values", [{"threshold": 0.9999}, {"threshold": 0.0001}, {"switch_w": 0.5},
                                    {"switch_l": 0.45}])
def test_recovery_just_inside_its_limits(values):
    assert threshold.check(with_recovery(**values))


@pytest.mark.parametrize("values, message", [
    ({"threshold": 1.0}, "between 0 and 1"), ({"threshold": 0.0}, "between 0 and 1"),
    ({"switch_w": 0.49}, "below the 0.5 um"), ({"switch_l": 0.44}, "below the 0.45 um of sg13_hv_nmos"),
    ({"threshold": "0.85"}, "finite number"), ({"switch_w": True}, "finite number"),
    ({"switch_l": math.inf}, "finite number"), ({"hold": 0.5}, "unknown keys"),
])
def test_recovery_past_its_limits_fails(values, message):
    with pytest.raises(ThresholdError, match=message):
        threshold.check(with_recovery(**values))


def test_recovery_table_missing_fails():
    missing = copy.deepcopy(FLF7)
    del missing["recovery"]["switch_l"]
    with pytest.raises(ThresholdError, match="'switch_l' must be a finite number"):
        threshold.check(missing)
    del missing["recovery"]
    with pytest.raises(ThresholdError, match="table is missing"):
        threshold.check(missing)


# Leakage

def test_leakage_output_missing_or_garbled_fails(tmp_path):
    with pytest.raises(ThresholdError, match="leakage.txt is missing"):
        threshold.read(tmp_path)
    shutil.copy(CASES / "threshold_garbled_leakage.txt", tmp_path / threshold.FILE)
    with pytest.raises(ThresholdError, match="cannot be read"):
        threshold.read(tmp_path)
    (tmp_path / threshold.FILE).write_text(" 1.75 -3e-14 -2e-14\n 1.75 -3e-14 -2e-14\n")
    with pytest.raises(ThresholdError, match="2 operating points"):
        threshold.read(tmp_path)


def test_failed_leakage_run_fails(tmp_path):
    with pytest.raises(ThresholdError, match="nokit"):
        threshold.run(SWITCH, "tt", "tt", 27, 1.5, 0.5, tmp_path / "nokit", kit="nokit")
    with pytest.raises(ThresholdError, match="ngspice reported '.*mos_xx not found'"):
        threshold.run(SWITCH, "bad", "xx", 27, 1.5, 0.5, tmp_path / "bad")


def test_leakage_is_higher_hot(tmp_path):
    cold = threshold.run(SWITCH, "tt", "tt", 27, 1.5, 0.5, tmp_path / "tt_cold")
    for process in ("tt", "ff"):
        hot = threshold.run(SWITCH, process, process, 125, 1.5, 0.5, tmp_path / f"{process}_hot")
        assert hot.across > abs(cold.across) > 0, process
        assert hot.high > abs(cold.high) and hot.low > abs(cold.low), process


def test_leakage_of_a_switch_twice_as_wide(tmp_path):
    # junction area grows with W and the perimeter nearly so, so the leakage about doubles
    narrow = threshold.run(SWITCH, "ss_hot", "ss", 125, 1.5, 0.5, tmp_path / "narrow")
    wide = threshold.run(dict(SWITCH, switch_w=2 * SWITCH["switch_w"]), "ss_hot", "ss", 125, 1.5, 0.5, tmp_path / "wide")
    assert 1.5 < wide.high / narrow.high < 2.2
    assert 1.5 < wide.low / narrow.low < 2.2


def test_hot_leakage_runs_the_hot_corner_and_the_fast_hot_bound(tmp_path):
    worst, runs = threshold.hot_leakage(FLF7, LIMITS, 0.5, tmp_path)
    assert [(run.where, run.process, run.temp) for run in runs] == [("ss_hot", "ss", 125.0), ("ff_hot", "ff", 125.0)]
    assert worst == max(runs, key=lambda run: abs(run.across))
    assert (tmp_path / "ss_hot" / "run.sp").read_text().startswith("* ")
    assert "generated by Fosic" in (tmp_path / "ss_hot" / "run.sp").read_text().splitlines()[0]


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0), (1, 0, 2)])
def test_largest_leakage_in_any_order(order):
    runs = [Leakage("ss_hot", "ss", 125.0, 2e-15, 3e-14, 2e-14), Leakage("ff_hot", "ff", 125.0, -5e-15, 1e-14, 2e-14),
            Leakage("tt", "tt", 125.0, 4e-15, 1e-14, 2e-14)]
    assert threshold.largest([runs[index] for index in order]).where == "ff_hot"
    with pytest.raises(ThresholdError, match="no leakage runs"):
        threshold.largest([])


@pytest.mark.parametrize("factor, fails", [(1.001, True), (0.999, False)])
def test_leakage_ratio_just_past_1(factor, fails):
    unit_gm, swing = 0.9e-6, 0.5
    ratio = threshold.leakage_ratio(factor * 1e-3 * unit_gm * swing, unit_gm, swing)
    assert ratio == pytest.approx(factor) and (ratio > 1) is fails


@pytest.mark.parametrize("leak, unit_gm, swing", [(1e-15, 0.0, 0.5), (1e-15, 1e-6, -0.5), (math.nan, 1e-6, 0.5)])
def test_leakage_ratio_refuses_bad_figures(leak, unit_gm, swing):
    with pytest.raises(ThresholdError):
        threshold.leakage_ratio(leak, unit_gm, swing)
