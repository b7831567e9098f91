import math
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from fosic import budget, design, model, phase, synth
from fosic.measure import MeasureError
from fosic.phase import Blend, PhaseError, Shape

ROOT = Path(__file__).resolve().parents[1]
REFERENCE = synth.from_design(design.load_prototype(ROOT / "designs" / "flf7.toml"))
SYNTHESIS = budget.resynthesise(REFERENCE, [2 / 5, 1, 1, 1, 1, 1, 1])
ORDER = SYNTHESIS.order
FC = model.cut_off(SYNTHESIS)

# the OTA's AC sweep, 1 kHz to 10 MHz at 20 points a decade
GRID = np.logspace(3, 7, 81)
CUTOFF_HZ = 150e3
UNIT_HZ = CUTOFF_HZ / FC
POLE_HZ = 30 * CUTOFF_HZ


def pole(frequency, pole_hz=POLE_HZ):
    return 1 / (1 + 1j * np.asarray(frequency) / pole_hz)


def lag(pole_hz=POLE_HZ):
    return Shape(GRID, pole(GRID, pole_hz))


# Shape of one sweep

def test_single_pole_phase_and_delay():
    # at 1 MHz a 4.5 MHz pole lags 12.53 degrees with a delay of 1/(2 pi p)/(1 + (f/p)^2) = 33.70 ns
    shape = lag()
    assert math.degrees(shape.phase(1e6)) == pytest.approx(-12.529, abs=1e-3)
    assert shape.delay(1e6) == pytest.approx(33.70e-9, rel=1e-3)
    assert abs(shape(1e6)) == pytest.approx(1 / math.hypot(1, 1 / 4.5), rel=1e-6)


def test_delay_is_smooth_between_points():
    # a straight line between points would step the delay by tens of percent at every point
    frequency = np.geomspace(1e3, 1e7, 4001)
    exact = 1 / (2 * math.pi * POLE_HZ) / (1 + (frequency / POLE_HZ) ** 2)
    assert np.max(np.abs(lag().delay(frequency) / exact - 1)) < 1e-3


def test_below_the_sweep_the_delay_is_held():
    shape = lag()
    held = math.atan(1e3 / POLE_HZ) / (2 * math.pi * 1e3)
    assert shape.delay(100.0) == pytest.approx(held, rel=1e-9)
    assert shape.delay(100.0) == pytest.approx(shape.delay(1e3), rel=1e-3)
    assert shape.phase(100.0) == pytest.approx(-100.0 / POLE_HZ, rel=1e-6)
    assert abs(shape(100.0)) == pytest.approx(1.0, abs=1e-12)


def test_above_the_sweep_the_shape_is_held():
    shape = lag()
    assert shape(1e8) == pytest.approx(shape(1e7), rel=1e-12)
    assert shape.delay(1e8) == 0


def test_sign_of_the_measured_current_is_dropped():
    frequency = np.geomspace(1e3, 1e6, 5)
    assert np.allclose(Shape(GRID, -3e-6 * pole(GRID))(frequency), lag()(frequency), rtol=1e-12, atol=0)


def test_lead_has_a_negative_delay():
    lead = Shape(GRID, np.conj(pole(GRID)))
    assert lead.delay(1e6) == pytest.approx(-33.70e-9, rel=1e-3)


@pytest.mark.parametrize("frequency, gm", [
    (GRID, pole(GRID)[:-1]),
    (GRID[:3], pole(GRID[:3])),
    (GRID[::-1], pole(GRID[::-1])),
    (np.concatenate(([0.0], GRID[1:])), pole(GRID)),
    (np.concatenate(([-1e3], GRID[1:])), pole(GRID)),
    (np.concatenate((GRID[:5], GRID[4:-1])), pole(GRID)),
    (np.concatenate((GRID[:-1], [math.nan])), pole(GRID)),
    (GRID, np.concatenate((pole(GRID)[:-1], [math.inf]))),
    (GRID, np.concatenate((pole(GRID)[:-1], [0.0]))),
    (GRID[None, :], pole(GRID)[None, :]),
    (GRID, ["a"] * len(GRID)),
])
def test_garbled_sweeps(frequency, gm):
    with pytest.raises(PhaseError, match="AC sweep|Gm"):
        Shape(frequency, gm)


def test_first_point_just_inside_and_past_the_phase_limit():
    gm = np.ones(len(GRID), complex)
    Shape(GRID, gm * np.exp(-1j * 0.999 * phase.START_PHASE_LIMIT))
    with pytest.raises(PhaseError, match="first point"):
        Shape(GRID, gm * np.exp(-1j * 1.001 * phase.START_PHASE_LIMIT))


def test_phase_step_just_inside_and_past_the_unwrapping_limit():
    steps = np.zeros(len(GRID))
    steps[40:] = 0.999 * phase.STEP_PHASE_LIMIT
    Shape(GRID, np.exp(-1j * np.cumsum(steps)))
    steps[40] = 1.001 * phase.STEP_PHASE_LIMIT
    with pytest.raises(PhaseError, match="too far to unwrap"):
        Shape(GRID, np.exp(-1j * np.cumsum(steps)))


# Blend of the two settings

def test_blend_by_hand_in_both_orders():
    # Gm 1.5 between 1 and 4 is log 1.5 / log 4 = 0.2925 of the way up
    near, far = lag(2e6), lag(8e6)
    fraction = math.log(1.5) / math.log(4)
    for low, top in ((near, far), (far, near)):
        mixed = phase.blend(low, top, 1.0, 4.0, 1.5)
        assert isinstance(mixed, Blend) and mixed.fraction == pytest.approx(fraction)
        expected = (1 - fraction) * low.phase(1e6) + fraction * top.phase(1e6)
        assert mixed.phase(1e6) == pytest.approx(expected, rel=1e-12)
        magnitude = abs(low(1e6)) ** (1 - fraction) * abs(top(1e6)) ** fraction
        assert abs(mixed(1e6)) == pytest.approx(magnitude, rel=1e-12)
    assert (phase.blend(near, far, 1.0, 4.0, 1.5).phase(1e6)
            < phase.blend(far, near, 1.0, 4.0, 1.5).phase(1e6) < 0)


def test_blend_beyond_the_settings_takes_the_nearer():
    low, top = lag(2e6), lag(8e6)
    assert phase.blend(low, top, 1.0, 4.0, 1.0 * (1 - 1e-9)) is low
    assert phase.blend(low, top, 1.0, 4.0, 4.0 * (1 + 1e-9)) is top
    assert isinstance(phase.blend(low, top, 1.0, 4.0, 1.0 * (1 + 1e-6)), Blend)


@pytest.mark.parametrize("low_gm, top_gm, gm", [(4.0, 1.0, 2.0), (2.0, 2.0, 2.0), (0.0, 4.0, 2.0),
                                                (1.0, 4.0, math.nan), (1.0, math.inf, 2.0), (1.0, 4.0, True)])
def test_blend_refuses_settings_that_do_not_rise(low_gm, top_gm, gm):
    with pytest.raises(PhaseError, match="Gm"):
        phase.blend(lag(2e6), lag(8e6), low_gm, top_gm, gm)


def test_at_gm_reads_the_runs():
    runs = {"low": SimpleNamespace(gm=1e-6, ac_frequency=GRID, gm_response=1e-6 * pole(GRID, 2e6)),
            "top": SimpleNamespace(gm=4e-6, ac_frequency=GRID, gm_response=-4e-6 * pole(GRID, 8e6))}
    mixed = phase.at_gm(runs, 2e-6)
    assert mixed.phase(1e6) == pytest.approx((lag(2e6).phase(1e6) + lag(8e6).phase(1e6)) / 2, rel=1e-12)
    runs["top"].gm_response = None
    with pytest.raises(PhaseError, match="top setting"):
        phase.at_gm(runs, 2e-6)
    del runs["top"]
    with pytest.raises(PhaseError, match="top setting"):
        phase.at_gm(runs, 2e-6)


# Group-delay ripple with the shapes

def test_single_pole_shape_gives_the_excess_pole_ripple():
    # the plan's 3.1% for one pole at 30 fc on every OTA; the model gives 3.078% with the pole itself
    ripple = phase.ripple_pct(SYNTHESIS, lag(), UNIT_HZ)
    assert ripple == pytest.approx(model.ripple_pct(SYNTHESIS, poles=30 * FC, boost=False), abs=1e-3)
    assert ripple == pytest.approx(3.078, abs=0.005)
    assert phase.ripple_pct(SYNTHESIS, lag(2 * POLE_HZ), UNIT_HZ) < 2.0


def test_lead_and_lag_of_one_size_differ():
    # A lag turns each integrator's s into s (1 + s/p), a negative loss that raises the
    # cut-off; a lead turns it into s (1 - s/p), a loss that lowers it. The delay errors are
    # opposite, and with the ideal delay and each case's own band the ripples differ.
    lead = Shape(GRID, np.conj(pole(GRID)))
    shapes = phase._model_shapes(SYNTHESIS, lead, UNIT_HZ)
    assert model.cut_off(SYNTHESIS, shapes=shapes) == pytest.approx(0.878, abs=0.001)
    assert model.cut_off(SYNTHESIS, poles=30 * FC) == pytest.approx(1.192, abs=0.001)
    assert phase.ripple_pct(SYNTHESIS, lead, UNIT_HZ) == pytest.approx(1.918, abs=0.005)


def test_flat_shape_leaves_the_ideal_ripple():
    flat = Shape(GRID, np.ones(len(GRID)))
    assert phase.ripple_pct(SYNTHESIS, flat, UNIT_HZ) == pytest.approx(model.ripple_pct(SYNTHESIS), abs=1e-9)
    fit = phase.fit_capacitors(SYNTHESIS, flat, UNIT_HZ)
    assert np.allclose(fit.factors, 1.0, atol=1e-6)


def test_sweep_that_ends_just_below_the_cover():
    short = Shape(GRID[GRID <= 1e6], pole(GRID[GRID <= 1e6], 1e8))
    reach = 1e6 / (phase.COVER_FC * FC)
    phase.ripple_pct(SYNTHESIS, short, 0.999 * reach)
    with pytest.raises(PhaseError, match="ends at"):
        phase.ripple_pct(SYNTHESIS, short, 1.001 * reach)


@pytest.mark.parametrize("shapes", [[None] * ORDER, [model.SWEEP] * ORDER, [phase.normalised(lag(), UNIT_HZ)]])
def test_shapes_that_are_not_sweeps(shapes):
    with pytest.raises(PhaseError, match="shape"):
        phase.ripple_pct(SYNTHESIS, shapes, UNIT_HZ)


def test_one_shape_per_ota():
    shapes = [lag()] * ORDER
    assert phase.ripple_pct(SYNTHESIS, shapes, UNIT_HZ) == pytest.approx(phase.ripple_pct(SYNTHESIS, lag(), UNIT_HZ))
    shapes[3] = Shape(GRID, np.ones(len(GRID)))
    assert phase.ripple_pct(SYNTHESIS, shapes, UNIT_HZ) != pytest.approx(phase.ripple_pct(SYNTHESIS, lag(), UNIT_HZ))


def test_normalised_shape():
    shape = phase.normalised(lag(), UNIT_HZ)
    assert shape(np.array([2.0]))[0] == pytest.approx(pole(2 * UNIT_HZ), rel=1e-6)
    with pytest.raises(PhaseError, match="unit_hz"):
        phase.normalised(lag(), 0.0)


# Capacitor fit

def test_fit_lowers_the_single_pole_ripple():
    fit = phase.fit_capacitors(SYNTHESIS, lag(), UNIT_HZ)
    assert fit.converged
    assert fit.ripple_before == pytest.approx(3.078, abs=0.005)
    assert fit.ripple_after < 0.6
    assert all(phase.FIT_BOUNDS[0] <= factor <= phase.FIT_BOUNDS[1] for factor in fit.factors)
    assert fit.ripple_after == pytest.approx(phase.ripple_pct(SYNTHESIS, lag(), UNIT_HZ, fit.factors), abs=1e-12)
    assert fit.evaluations <= phase.FIT_STEPS * (ORDER + 1)


def test_fit_stays_inside_tight_bounds():
    # the free fit takes tau_1 down to 0.53 and tau_2 to 0.74; held to 0.9, tau_1 goes the other way
    fit = phase.fit_capacitors(SYNTHESIS, lag(), UNIT_HZ, bounds=(0.9, 1.1))
    assert all(0.9 <= factor <= 1.1 for factor in fit.factors)
    assert fit.factors[:3] == pytest.approx((1.1, 0.9, 0.9), abs=1e-6)
    assert fit.ripple_after < fit.ripple_before


def test_fit_is_bounded_by_its_steps():
    fit = phase.fit_capacitors(SYNTHESIS, lag(), UNIT_HZ, steps=2)
    assert fit.evaluations <= 2 * (ORDER + 1)
    assert not fit.converged


@pytest.mark.parametrize("bounds, steps", [((1.0, 2.0), 10), ((0.5, 1.0), 10), ((0.0, 2.0), 10), ((0.5, 2.0), 0),
                                           ((0.5, 2.0), 2.5), ((0.5, 2.0), True), ((0.5,), 10),
                                           ((0.5, 1.5, 2.0), 10), (None, 10)])
def test_bad_fit_settings(bounds, steps):
    with pytest.raises(PhaseError):
        phase.fit_capacitors(SYNTHESIS, lag(), UNIT_HZ, bounds=bounds, steps=steps)


@pytest.mark.parametrize("factors", [[1.0] * (ORDER - 1), [1.0] * (ORDER + 1), [1.0] * (ORDER - 1) + [0.0],
                                     [math.nan] + [1.0] * (ORDER - 1), 1.0])
def test_bad_factors(factors):
    with pytest.raises(PhaseError, match="factor"):
        phase.with_factors(SYNTHESIS, factors)


def test_factors_scale_tau_only():
    scaled = phase.with_factors(SYNTHESIS, [2.0] + [1.0] * (ORDER - 1))
    assert scaled.tau[0] == 2 * SYNTHESIS.tau[0] and scaled.tau[1:] == SYNTHESIS.tau[1:]
    assert scaled.feedback == SYNTHESIS.feedback and scaled.beta == SYNTHESIS.beta


def test_case_ripple_has_its_own_cut_off_where_the_response_falls():
    ripple, own = phase.case_ripple_pct(SYNTHESIS, lag(), UNIT_HZ)
    assert own and ripple == pytest.approx(phase.ripple_pct(SYNTHESIS, lag(), UNIT_HZ))


def test_case_ripple_of_a_peaking_response_is_taken_over_the_ideal_band():
    # a pole at twice the cut-off on every OTA lifts the response before it falls 3 dB
    shape = lag(2 * CUTOFF_HZ)
    with pytest.raises(MeasureError):
        phase.ripple_pct(SYNTHESIS, shape, UNIT_HZ)
    ripple, own = phase.case_ripple_pct(SYNTHESIS, shape, UNIT_HZ)
    assert not own and ripple == pytest.approx(phase.band_ripple_pct(SYNTHESIS, shape, UNIT_HZ))
    assert ripple > phase.ripple_pct(SYNTHESIS, lag(), UNIT_HZ) > 0
