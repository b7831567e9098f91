import functools
from pathlib import Path

import numpy as np
import pytest

from fosic import design, model, recovery, synth
from fosic.recovery import Burst, Edge, RecoveryError, Reset

ROOT = Path(__file__).resolve().parents[1]
PROTOTYPE = design.load_prototype(ROOT / "designs" / "flf7.toml")["prototype"]
UNIT = synth.synthesise(PROTOTYPE["denominator"], PROTOTYPE["numerator"], [1] * 7)
PLAN = synth.synthesise(PROTOTYPE["denominator"], PROTOTYPE["numerator"], [1, 1, 1.5, 2.5, 2.5, 2, 1])
FC = model.cut_off(UNIT)

# Four times full scale for ten cut-off periods
BURSTS = {"fc": Burst(1.0, 4.0, 10), "1.5 fc": Burst(1.5, 4.0, 15)}

# Random start states: 20 draws, every node within 5 times the OTA's linear range
SEED = 20240611
STARTS = 20
START_RANGE = 5.0

# Halving the step moves the decay time by less than this, in cut-off periods
STEP_TOLERANCE = 0.02


@functools.cache
def run(weights, burst, reset=None, swing=recovery.SWING, step=recovery.STEP):
    synthesis = {"unit": UNIT, "plan": PLAN}[weights]
    return recovery.simulate(synthesis, BURSTS[burst], reset, swing=swing, step=step)


def unstable(synthesis, gm_4):
    gm = [1.0] * 7
    gm[3] = gm_4
    return np.linalg.eigvals(model.state_space(synthesis, gm=gm)[0]).real.max() > 0


def scaled_ota_4(factor):
    """The reference with OTA 4's Gm at factor built in: b_0 to b_3 of D(s) scaled."""
    denominator = list(PROTOTYPE["denominator"])
    denominator[4:] = [factor * value for value in denominator[4:]]
    return synth.synthesise(denominator, [1.0], [1] * 7)


# Recovery with the plan's weights

@pytest.mark.parametrize("swing", [2.0, 5.0])
@pytest.mark.parametrize("burst", BURSTS)
def test_reset_recovers_from_a_burst(burst, swing):
    result = run("plan", burst, Reset(), swing)
    assert result.detections > 0
    assert recovery.decays(result)
    assert recovery.oscillation(result) is None


def test_decay_times_after_a_burst():
    # at fc the last release comes before the input stops, and the ringing takes 2.2 periods;
    # at 1.5 fc the reset releases after the input stops, with every node at zero
    at_fc = run("plan", "fc", Reset())
    assert at_fc.release < at_fc.input_stop
    assert recovery.decay_time(at_fc) == pytest.approx(2.18, abs=0.01)
    above = run("plan", "1.5 fc", Reset())
    assert above.release > above.input_stop
    assert recovery.decay_time(above) == 0.0


def random_starts():
    generator = np.random.default_rng(SEED)
    bound = START_RANGE * recovery.BRANCH
    return [generator.uniform(-bound, bound, PLAN.order) for _ in range(STARTS)]


def test_reset_recovers_from_random_start_states():
    # every draw has a node past the threshold, so the detector fires on the start state itself
    for start in random_starts():
        result = recovery.simulate(PLAN, reset=Reset(), start=start, settle=21.0)
        assert result.detections == 1
        assert recovery.decays(result), f"start state {np.round(start, 3)}"


def test_random_start_states_oscillate_without_reset():
    for start in random_starts():
        result = recovery.simulate(PLAN, start=start, settle=30.0)
        assert recovery.oscillation(result) is not None, f"start state {np.round(start, 3)}"


@pytest.mark.parametrize("swing, frequency", [(2.0, 0.595), (3.0, 0.416), (5.0, 0.267)])
def test_without_reset_a_burst_at_fc_leaves_an_oscillation(swing, frequency):
    result = run("plan", "fc", swing=swing)
    assert result.detections == 0
    assert recovery.oscillation(result) == pytest.approx(frequency, abs=0.005)
    assert recovery.peak_modulation(result, recovery.OSCILLATION_PERIODS)[6] == pytest.approx(1.0)
    assert not recovery.decays(result)


def test_halving_the_step_keeps_the_decay_time():
    coarse = run("plan", "fc", Reset())
    fine = run("plan", "fc", Reset(), step=recovery.STEP / 2)
    assert recovery.decay_time(fine) == pytest.approx(recovery.decay_time(coarse), abs=STEP_TOLERANCE)


# Detector threshold

def test_detector_fires_just_above_its_threshold():
    # below the threshold the structure is linear, so the peak modulation scales with the amplitude
    probe = Burst(1.0, 0.5, 10)
    linear = recovery.simulate(PLAN, probe, settle=10.0)
    _, peak = recovery.loudest(recovery.peak_modulation(linear))
    assert peak < recovery.THRESHOLD
    for margin, fires in ((0.999, False), (1.001, True)):
        burst = Burst(1.0, probe.amplitude * margin * recovery.THRESHOLD / peak, 10)
        result = recovery.simulate(PLAN, burst, Reset(), settle=10.0)
        assert (result.detections > 0) == fires, f"amplitude {burst.amplitude:.4f}"


@pytest.mark.parametrize("modulations, expected", [([0.2, 0.9, 0.5], (2, 0.9)), ([0.9, 0.2, 0.5], (1, 0.9))])
def test_loudest_picks_the_highest_modulation(modulations, expected):
    assert recovery.loudest(modulations) == expected


# Stability edges

@pytest.mark.parametrize("ota, gm", [(2, 0.8317), (3, 0.8245), (4, 0.7300)])
def test_edges_of_the_review(ota, gm):
    assert recovery.stability_edge(UNIT, ota).gm == pytest.approx(gm, abs=1e-3)


def test_pole_frequency_at_the_edge_of_ota_4():
    assert recovery.stability_edge(UNIT, 4).frequency / FC == pytest.approx(1.148, abs=1e-3)


def test_edges_do_not_depend_on_the_feedback_weights():
    # a Gm factor scales the same coefficients of D(s) whatever the weights
    for ota in range(1, 8):
        unit, plan = recovery.stability_edge(UNIT, ota), recovery.stability_edge(PLAN, ota)
        assert (unit is None) == (plan is None)
        if unit:
            assert plan.gm == pytest.approx(unit.gm, abs=1e-9)


def test_edge_nearest_one_on_either_side():
    assert recovery.stability_edge(UNIT, 3, 0.05).gm == pytest.approx(0.8245, abs=1e-3)
    assert recovery.stability_edge(UNIT, 3, 2.0).gm == pytest.approx(1.3719, abs=1e-3)


@pytest.mark.parametrize("nominal, bound, first, second", [(1.25, 0.3, 1.1751, 0.7300), (0.5, 3.0, 0.7300, 1.1751)])
def test_edge_takes_the_first_of_two_crossings(nominal, bound, first, second):
    # unstable at its own Gm of 1, the scaled structure turns stable, then unstable again
    scaled = scaled_ota_4(nominal)
    between = (first + second) / 2 / nominal
    past = second / nominal + (bound - second / nominal) / 2
    assert [unstable(scaled, gm) for gm in (1.0, between, past)] == [True, False, True]
    edge = recovery.stability_edge(scaled, 4, bound)
    assert edge.gm == pytest.approx(first / nominal, abs=1e-3)


@pytest.mark.parametrize("ota", [6, 7])
def test_no_edge_down_to_the_bound(ota):
    assert recovery.stability_edge(UNIT, ota) is None


def test_ota_with_the_highest_edge():
    ota, edge = recovery.highest_edge(recovery.edges(UNIT))
    assert ota == 2
    assert edge.gm == pytest.approx(0.8317, abs=1e-3)


@pytest.mark.parametrize("gms, expected", [((0.83, 0.82), 2), ((0.82, 0.83), 3)])
def test_highest_edge_in_both_orders(gms, expected):
    found = {1: None, 2: Edge(gms[0], 2.1), 3: Edge(gms[1], 1.6)}
    assert recovery.highest_edge(found)[0] == expected


def test_highest_edge_of_none():
    assert recovery.highest_edge({6: None, 7: None}) is None


# Limits and bad input

@pytest.mark.parametrize("threshold", [-0.5, 0.0, 1.0, float("nan")])
def test_bad_threshold(threshold):
    with pytest.raises(RecoveryError, match="threshold"):
        Reset(threshold=threshold)


def test_threshold_just_below_one():
    assert Reset(threshold=0.999).threshold == 0.999


@pytest.mark.parametrize("hold", [0.0, -1.0, float("inf")])
def test_bad_hold(hold):
    with pytest.raises(RecoveryError, match="hold"):
        Reset(hold=hold)


def test_hold_just_shorter_than_a_step():
    with pytest.raises(RecoveryError, match="shorter than the step"):
        recovery.simulate(PLAN, reset=Reset(hold=recovery.STEP * 0.999), settle=1.0)
    assert recovery.simulate(PLAN, reset=Reset(hold=recovery.STEP), settle=1.0).detections == 0


@pytest.mark.parametrize("step", [0.0, -recovery.STEP, recovery.MAX_STEP * 1.001])
def test_bad_step(step):
    with pytest.raises(RecoveryError, match="step"):
        recovery.simulate(PLAN, step=step, settle=1.0)


def test_step_at_its_limit():
    result = recovery.simulate(PLAN, BURSTS["fc"], step=recovery.MAX_STEP, settle=1.0)
    assert len(result.currents) == 11 * 32 + 1


def test_steps_just_past_their_count():
    settle = (recovery.MAX_STEPS + 1) * recovery.STEP
    with pytest.raises(RecoveryError, match=f"at most {recovery.MAX_STEPS}"):
        recovery.simulate(PLAN, settle=settle)


def test_swing_just_below_the_linear_range():
    with pytest.raises(RecoveryError, match="node swing"):
        recovery.simulate(PLAN, swing=0.999, settle=1.0)
    assert recovery.simulate(PLAN, swing=1.0, settle=1.0).detections == 0


def test_start_state_just_past_the_clamp():
    clamp = 2.0 * recovery.BRANCH
    with pytest.raises(RecoveryError, match="beyond the node clamp"):
        recovery.simulate(PLAN, start=[clamp * 1.001] + [0.0] * 6, swing=2.0, settle=1.0)
    assert recovery.simulate(PLAN, start=[clamp] + [0.0] * 6, swing=2.0, settle=1.0).detections == 0


@pytest.mark.parametrize("start", [[0.0] * 6, [0.0] * 6 + [float("nan")]])
def test_bad_start_state(start):
    with pytest.raises(RecoveryError, match="start state"):
        recovery.simulate(PLAN, start=start, settle=1.0)


@pytest.mark.parametrize("frequency, amplitude, cycles", [(0.0, 1.0, 1), (1.0, -1.0, 1), (1.0, 1.0, 0), (1.0, 1.0, 1.5)])
def test_bad_burst(frequency, amplitude, cycles):
    with pytest.raises(RecoveryError, match="burst"):
        Burst(frequency, amplitude, cycles)


def test_decay_needs_twenty_periods_after_the_reference():
    with pytest.raises(RecoveryError, match="cannot show a decay within 20"):
        recovery.decays(recovery.simulate(PLAN, BURSTS["fc"], settle=19.9))


@pytest.mark.parametrize("ota, bound", [(0, 0.05), (8, 0.05), (4, 1.0), (4, -0.5)])
def test_bad_edge_search(ota, bound):
    with pytest.raises(RecoveryError, match="OTA|bound"):
        recovery.stability_edge(UNIT, ota, bound)


@pytest.mark.parametrize("scan, halvings", [(0, 50), (100, 0), (2.5, 50)])
def test_bad_edge_counts(scan, halvings):
    with pytest.raises(RecoveryError, match="scan points|halvings"):
        recovery.stability_edge(UNIT, 4, scan=scan, halvings=halvings)


@pytest.mark.parametrize("modulations", [[], [[0.2, 0.9]]])
def test_bad_modulations(modulations):
    with pytest.raises(RecoveryError, match="one value per OTA"):
        recovery.loudest(modulations)


def test_window_just_longer_than_the_run():
    result = recovery.simulate(PLAN, settle=1.0)
    assert recovery.peak_modulation(result, 1.0).shape == (7,)
    with pytest.raises(RecoveryError, match="longer than the run"):
        recovery.peak_modulation(result, 1.01)
