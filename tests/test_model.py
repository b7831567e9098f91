import math
from pathlib import Path

import numpy as np
import pytest

from fosic import design, model, synth
from fosic.model import Copies, ModelError

ROOT = Path(__file__).resolve().parents[1]
FLF7 = design.load_prototype(ROOT / "designs" / "flf7.toml")
PROTOTYPE = FLF7["prototype"]
REFERENCE = synth.from_design(FLF7)
ORDER = REFERENCE.order
UNIT_HZ = 100e3

# fc/10 to 3 fc at a 100 kHz cut-off
CHECK_HZ = np.array([10e3, 50e3, 100e3, 132e3, 300e3])
S = 1j * CHECK_HZ / UNIT_HZ


def ideal(numerator, s=S):
    """numerator / D(s) of the prototype, both from the highest power of s down."""
    return np.polyval(numerator, s) / np.polyval(PROTOTYPE["denominator"], s)


def one(value, k, length=ORDER):
    """Every entry 1 but OTA k's."""
    values = [1.0] * length
    values[k - 1] = value
    return values


def gain_db(frequency, **case):
    _, output = model.response(REFERENCE, frequency, 1.0, boost=False, **case)
    _, reference = model.response(REFERENCE, model.SWEEP[0], 1.0, boost=False, **case)
    return 20 * np.log10(np.abs(output) / np.abs(reference))


# Ideal response

def test_reference_cut_off():
    assert model.cut_off(REFERENCE) == pytest.approx(1.00003, abs=1e-5)


@pytest.mark.parametrize("boost, numerator", [(True, PROTOTYPE["numerator"]), (False, [-1.0])])
def test_output_is_the_prototype(boost, numerator):
    _, output = model.response(REFERENCE, CHECK_HZ, UNIT_HZ, boost=boost)
    assert np.allclose(output, ideal(numerator), rtol=1e-9, atol=0)


@pytest.mark.parametrize("boost, numerator", [(True, PROTOTYPE["numerator"]), (False, [-1.0])])
def test_output_is_the_prototype_with_free_feedback_weights(boost, numerator):
    weights = [1, 1, 1.5, 2.5, 2.5, 2, 1]
    free = synth.synthesise(PROTOTYPE["denominator"], PROTOTYPE["numerator"], weights)
    assert free.tau != REFERENCE.tau
    _, output = model.response(free, CHECK_HZ, UNIT_HZ, boost=boost)
    assert np.allclose(output, ideal(numerator), rtol=1e-9, atol=0)


def test_nodes_follow_the_coefficients():
    # V_k / I_in = (b_(n-k) / F_k) s^(n-k) / D(s)
    weights = [1, 1, 1.5, 2.5, 2.5, 2, 1]
    free = synth.synthesise(PROTOTYPE["denominator"], PROTOTYPE["numerator"], weights)
    nodes, _ = model.response(free, CHECK_HZ, UNIT_HZ)
    for k in range(1, ORDER + 1):
        expected = free.denominator[ORDER - k] / weights[k - 1] * S ** (ORDER - k) * ideal([1.0])
        assert np.allclose(nodes[:, k - 1], expected, rtol=1e-9, atol=0), f"node {k}"


def test_one_pole_on_every_ota_stretches_s():
    # every copy carries Gm V / (1 + s/p), so each integrator sees s (1 + s/p) in place of s
    pole = 30.0
    _, output = model.response(REFERENCE, CHECK_HZ, UNIT_HZ, poles=pole)
    assert np.allclose(output, ideal(PROTOTYPE["numerator"], S * (1 + S / pole)), rtol=1e-9, atol=0)
    a, _, _, _ = model.state_space(REFERENCE, poles=pole)
    assert a.shape == (2 * ORDER, 2 * ORDER)


def test_gains_scale_their_copy_only():
    # OTA 7's output copy alone sets the boost-off gain; its feedback copy is F_7 = b_0
    _, output = model.response(REFERENCE, CHECK_HZ, UNIT_HZ, copies=Copies(output={7: 0.5}), boost=False)
    assert np.allclose(output, ideal([-0.5]), rtol=1e-9, atol=0)
    _, output = model.response(REFERENCE, CHECK_HZ, UNIT_HZ, copies=Copies(feedback=one(0.5, 7)), boost=False)
    denominator = np.array(PROTOTYPE["denominator"])
    denominator[-1] -= 0.5
    assert np.allclose(output, -1 / np.polyval(denominator, S), rtol=1e-9, atol=0)


# Group-delay ripple

def test_ideal_ripple():
    # 0.466%; the zeros at s = +-1 are real and add no phase
    assert model.ripple_pct(REFERENCE) == pytest.approx(0.466, abs=0.001)
    assert model.ripple_pct(REFERENCE, boost=False) == pytest.approx(model.ripple_pct(REFERENCE), abs=1e-6)


def test_ota_5_feedback_copy_one_percent_high():
    # 4.108%, against the case's own fc of 0.956; read at the ideal fc instead it is 4.60%
    copies = Copies(feedback=one(1.01, 5))
    ripple = model.ripple_pct(REFERENCE, copies)
    assert ripple == pytest.approx(4.108, abs=0.005)
    assert 4.1 <= ripple <= 4.6
    assert model.ripple_pct(REFERENCE, copies, boost=False) == pytest.approx(ripple, abs=1e-6)


@pytest.mark.xfail(strict=True, reason="the review gives 4.1% to 4.6% for a 1% error on OTA 5's feedback "
                                       "copy; 1% low gives 5.16% at the case's fc of 1.048 (4.88% at the ideal fc)")
def test_ota_5_feedback_copy_one_percent_low():
    ripple = model.ripple_pct(REFERENCE, Copies(feedback=one(0.99, 5)))
    assert 4.1 <= ripple <= 4.6


def test_excess_pole_of_30_fc_on_every_ota():
    # 3.08% with the boost off, at the case's own fc of 1.192; the boost path's pole makes it
    # 1.56% with the boost on
    poles = 30 * model.cut_off(REFERENCE)
    assert 2.9 <= model.ripple_pct(REFERENCE, poles=poles, boost=False) <= 3.3
    assert model.cut_off(REFERENCE, poles=poles) == pytest.approx(1.192, abs=0.001)


def test_ripple_falls_as_the_excess_pole_rises():
    fc = model.cut_off(REFERENCE)
    ripples = [model.ripple_pct(REFERENCE, poles=multiple * fc, boost=False) for multiple in (30, 40, 1e6)]
    assert ripples[0] > ripples[1] > ripples[2]
    assert ripples[2] == pytest.approx(model.ripple_pct(REFERENCE), abs=1e-4)


# Cut-off under a Gm error

def test_halving_ota_7_gm_lowers_the_cut_off_to_0_217():
    ratio = model.cut_off(REFERENCE, gm=one(0.5, 7)) / model.cut_off(REFERENCE)
    assert ratio == pytest.approx(0.2174, abs=1e-4)


@pytest.mark.xfail(strict=True, reason="cut_off_hz takes the first -3 dB point, 0.905 fc: the cut-off falls. "
                                       "The review's 1.73 fc is the last one, past 8.7 dB of peaking at 1.60 fc, "
                                       "and Gm 0.8 is past OTA 3's stability edge of 0.8245")
def test_ota_3_gm_twenty_percent_low_raises_the_cut_off():
    assert model.cut_off(REFERENCE, gm=one(0.8, 3)) > model.cut_off(REFERENCE)


def test_ota_3_gm_twenty_percent_low_peaks_past_its_stability_edge():
    # the gain dips below -3 dB at 0.905 fc, peaks at 1.60 fc and falls 3 dB for good at 1.73 fc
    gm = one(0.8, 3)
    fc = model.cut_off(REFERENCE)
    assert model.cut_off(REFERENCE, gm=gm) / fc == pytest.approx(0.9045, abs=1e-4)
    assert gain_db(1.60 * fc, gm=gm)[0] == pytest.approx(8.7, abs=0.1)
    assert gain_db(1.72 * fc, gm=gm)[0] > -3 > gain_db(1.74 * fc, gm=gm)[0]
    a, _, _, _ = model.state_space(REFERENCE, gm=gm)
    assert np.linalg.eigvals(a).real.max() > 0
    a, _, _, _ = model.state_space(REFERENCE, gm=one(0.83, 3))
    assert np.linalg.eigvals(a).real.max() < 0


# Limits and bad input

@pytest.mark.parametrize("copies, gm", [
    (Copies(forward=[1.0] * ORDER), None),
    (Copies(forward=[1.0] * (ORDER - 2)), None),
    (Copies(feedback=[1.0] * (ORDER - 1)), None),
    (Copies(feedback=[1.0] * (ORDER + 1)), None),
    (None, [1.0] * (ORDER + 1)),
    (None, 0.5),
])
def test_wrong_lengths(copies, gm):
    with pytest.raises(ModelError, match="OTA 1"):
        model.state_space(REFERENCE, copies=copies, gm=gm)


def test_right_lengths():
    a, b, c, d = model.state_space(REFERENCE, Copies([1.0] * (ORDER - 1), [1.0] * ORDER, {5: 1.0, 7: 1.0}),
                                   gm=np.ones(ORDER))
    assert a.shape == (ORDER, ORDER) and b.shape == (ORDER, 1)
    assert c.shape == (ORDER + 1, ORDER) and d.shape == (ORDER + 1, 1)


@pytest.mark.parametrize("value", [0.0, -0.01, math.inf, math.nan, True, "1"])
def test_gains_that_are_not_positive_numbers(value):
    for case in ({"copies": Copies(forward=one(value, 3, ORDER - 1))}, {"copies": Copies(feedback=one(value, 3))},
                 {"copies": Copies(output={5: value})}, {"gm": one(value, 3)}):
        with pytest.raises(ModelError, match="positive|number"):
            model.state_space(REFERENCE, **case)


def test_gain_just_above_zero():
    model.state_space(REFERENCE, Copies(feedback=one(1e-12, 3)), gm=one(1e-12, 2))


def test_output_gain_for_a_copy_that_is_not_summed():
    with pytest.raises(ModelError, match=r"copy 3.*\[5, 7\]"):
        model.state_space(REFERENCE, Copies(output={3: 1.0}))


@pytest.mark.parametrize("poles", [0.0, -30.0, math.inf, math.nan, one(0.0, 4), one(-1.0, 7), [30.0] * (ORDER - 1)])
def test_bad_poles(poles):
    with pytest.raises(ModelError, match="pole"):
        model.state_space(REFERENCE, poles=poles)


def test_poles_on_some_otas_only():
    a, _, _, _ = model.state_space(REFERENCE, poles=[None, None, 1e-9, None, None, None, 30.0])
    assert a.shape == (ORDER + 2, ORDER + 2)


@pytest.mark.parametrize("frequency", [0.0, -1.0, [1e3, 0.0], [math.nan], [1e3, math.inf], [], [[1e3]]])
def test_frequencies_that_are_not_positive(frequency):
    with pytest.raises(ModelError, match="frequenc"):
        model.response(REFERENCE, frequency, UNIT_HZ)


@pytest.mark.parametrize("unit_hz", [0.0, -100e3, math.inf])
def test_bad_unit_frequency(unit_hz):
    with pytest.raises(ModelError, match="unit_hz"):
        model.response(REFERENCE, CHECK_HZ, unit_hz)


def test_smallest_frequency():
    nodes, output = model.response(REFERENCE, 1e-300, UNIT_HZ)
    assert nodes.shape == (1, ORDER) and output == pytest.approx(-1.0)


def test_boost_off_needs_ota_n_summed():
    # a second-order band-pass sums OTA 1 alone
    band_pass = synth.synthesise([1.0, 1.4, 1.0], [1.0, 0.0], [1.0, 1.0])
    assert sorted(band_pass.beta) == [1]
    model.state_space(band_pass)
    with pytest.raises(ModelError, match="boost off"):
        model.state_space(band_pass, boost=False)


# Gm shapes

def lag(pole):
    return lambda frequency: 1 / (1 + 1j * np.asarray(frequency) / pole)


def test_shape_of_one_pole_is_the_excess_pole():
    pole = 30 * model.cut_off(REFERENCE)
    for boost in (True, False):
        nodes, output = model.response(REFERENCE, CHECK_HZ, UNIT_HZ, poles=pole, boost=boost)
        shaped_nodes, shaped = model.response(REFERENCE, CHECK_HZ, UNIT_HZ, boost=boost, shapes=lag(pole))
        assert np.allclose(shaped, output, rtol=1e-12, atol=0)
        assert np.allclose(shaped_nodes, nodes, rtol=1e-9, atol=0)
    assert np.allclose(model.node_transfer(REFERENCE, CHECK_HZ, UNIT_HZ, shapes=lag(pole)),
                       model.node_transfer(REFERENCE, CHECK_HZ, UNIT_HZ, poles=pole), rtol=1e-12, atol=0)
    assert model.cut_off(REFERENCE, shapes=lag(pole)) == pytest.approx(model.cut_off(REFERENCE, poles=pole), abs=1e-9)
    assert model.ripple_pct(REFERENCE, boost=False, shapes=lag(pole)) == pytest.approx(
        model.ripple_pct(REFERENCE, poles=pole, boost=False), abs=1e-9)


def test_shape_on_one_ota_only():
    shapes = [lambda frequency: np.ones(len(frequency))] * ORDER
    shapes[2] = lag(30.0)
    poles = [None] * ORDER
    poles[2] = 30.0
    _, output = model.response(REFERENCE, CHECK_HZ, UNIT_HZ, poles=poles)
    _, shaped = model.response(REFERENCE, CHECK_HZ, UNIT_HZ, shapes=shapes)
    assert np.allclose(shaped, output, rtol=1e-12, atol=0)
    _, every = model.response(REFERENCE, CHECK_HZ, UNIT_HZ, poles=30.0)
    assert not np.allclose(shaped, every, rtol=1e-3, atol=0)


def test_shape_beside_a_pole():
    # each integrator sees s (1 + s/p)^2
    pole = 30.0
    _, output = model.response(REFERENCE, CHECK_HZ, UNIT_HZ, poles=pole, shapes=lag(pole))
    assert np.allclose(output, ideal(PROTOTYPE["numerator"], S * (1 + S / pole) ** 2), rtol=1e-9, atol=0)


def test_flat_shape_leaves_every_figure():
    def flat(frequency):
        return np.ones(len(frequency))

    _, output = model.response(REFERENCE, CHECK_HZ, UNIT_HZ, shapes=flat)
    assert np.allclose(output, ideal(PROTOTYPE["numerator"]), rtol=1e-9, atol=0)
    assert model.ripple_pct(REFERENCE, shapes=flat) == pytest.approx(model.ripple_pct(REFERENCE), abs=1e-9)


def test_state_space_with_shapes_has_a_matrix_per_frequency():
    at = np.array([0.5, 2.0])
    a, b, c, d = model.state_space(REFERENCE, shapes=lag(30.0), at=at)
    plain, _, plain_c, _ = model.state_space(REFERENCE)
    assert a.shape == (2, ORDER, ORDER) and c.shape == (2, ORDER + 1, ORDER)
    assert np.allclose(a[1], plain * lag(30.0)(at)[1], rtol=1e-12, atol=0)
    assert np.array_equal(c[1, :ORDER], plain_c[:ORDER])
    with pytest.raises(ModelError, match="normalised frequencies"):
        model.state_space(REFERENCE, shapes=lag(30.0))


@pytest.mark.parametrize("shapes", [
    [lag(30.0)] * (ORDER - 1),
    [lag(30.0)] * (ORDER + 1),
    [None] + [lag(30.0)] * (ORDER - 1),
    30.0,
    lambda frequency: np.ones(len(frequency) + 1),
    lambda frequency: np.full(len(frequency), math.nan),
    lambda frequency: np.full(len(frequency), math.inf * 1j),
    lambda frequency: np.zeros(len(frequency)),
    lambda frequency: ["a"] * len(frequency),
])
def test_garbled_shapes(shapes):
    with pytest.raises(ModelError, match="shape"):
        model.response(REFERENCE, CHECK_HZ, UNIT_HZ, shapes=shapes)
