import importlib.util
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("review_cases", ROOT / "doc" / "review_cases.py")
cases = importlib.util.module_from_spec(spec)
spec.loader.exec_module(cases)

UNIT = np.ones(cases.ORDER)


def test_model_rebuilds_the_denominator():
    # the characteristic polynomial of the state model, scaled to a unit constant term, is D(s)
    matrix, _ = cases.state_model(UNIT)
    polynomial = np.poly(matrix)[::-1]
    assert np.allclose(polynomial / polynomial[0], cases.DENOMINATOR, rtol=1e-9)


def test_model_rebuilds_the_denominator_with_free_weights():
    feedback = np.array([1.0, 0.8, 1.3, 0.6, 0.7, 1.1, 1.0])
    matrix, _ = cases.state_model(feedback)
    polynomial = np.poly(matrix)[::-1]
    assert np.allclose(polynomial / polynomial[0], cases.DENOMINATOR, rtol=1e-9)


def test_cutoff_and_ripple():
    weights = np.zeros(cases.ORDER)
    weights[6] = 1.0
    fc = cases.cutoff(UNIT, weights)
    assert fc == pytest.approx(1.0, abs=1e-3)
    assert 100 * cases.group_delay_ripple(UNIT, weights, fc) == pytest.approx(0.47, abs=0.01)


def test_limiter_by_hand():
    # a hard limiter is linear up to its limit, and gives 4/pi over the amplitude far above it
    assert cases.limiter_gain(1.0) == pytest.approx(1.0)
    assert cases.limiter_gain(100.0) == pytest.approx(4 / np.pi / 100, rel=1e-3)
    assert cases.limiter_amplitude(cases.limiter_gain(1.6)) == pytest.approx(1.6, rel=1e-6)


def test_stability_edge_of_ota_4():
    edge = cases.stability_edge(UNIT, 4, 0.5, 1.0)
    assert edge == pytest.approx(0.7300, abs=1e-4)
    assert cases.stability_edge(UNIT, 4, 0.9, 1.0) is None
