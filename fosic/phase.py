"""The OTA's simulated Gm against frequency on every OTA of the normalised model, and the capacitor fit."""

import math
from dataclasses import dataclass, replace

import numpy as np
from scipy.interpolate import CubicSpline
from scipy.optimize import least_squares

from fosic import measure, model

# A sweep is referred to DC through its first point, where the phase must still be small
# enough to rise in proportion to f: a single pole's phase departs from that by x^3/3, 4e-5 rad
# at this limit.
START_PHASE_LIMIT = 0.05

# Neighbouring points further apart than this in phase could be unwrapped a turn off
STEP_PHASE_LIMIT = math.pi / 2

LEAST_POINTS = 4

# A sweep must reach this far above the ideal cut-off, past the shaped case's own cut-off,
# because a shape is only held flat above its last point
COVER_FC = 2.0

# Capacitor fit: bounds of the factors on tau_1 to tau_n, trust-region steps at most, and
# points of the band from fc/100 to fc
FIT_BOUNDS = (0.5, 2.0)
FIT_STEPS = 50
FIT_POINTS = 60


class PhaseError(ValueError):
    """An AC sweep, blend or fit that cannot give its shape or figure."""


def _frequencies(frequency_hz, what):
    frequency = np.asarray(frequency_hz, dtype=float)
    if frequency.ndim > 1 or not np.all((frequency > 0) & np.isfinite(frequency)):
        raise PhaseError(f"{what} must be positive and finite frequencies in Hz")
    return frequency


class Shape:
    """Gm(f) of an AC sweep over its magnitude at the first point.

    Log magnitude and unwrapped phase are cubic splines in log f, so their derivatives, and
    with them the group delay, are continuous across the points. The phase keeps its value at
    the first point less whole half turns (the sign of the measured current), because a Gm
    without excess phase is real at DC. Below the first point the magnitude is held and the
    phase falls in proportion to f, a constant delay. Above the last point both are held."""

    def __init__(self, frequency_hz, gm):
        try:
            frequency = np.asarray(frequency_hz, dtype=float)
            gm = np.asarray(gm, dtype=complex)
        except (TypeError, ValueError) as error:
            raise PhaseError(f"the AC sweep cannot be read as numbers ({error})") from None
        if frequency.ndim != 1 or gm.shape != frequency.shape:
            raise PhaseError(f"the AC sweep has {frequency.size} frequencies and {gm.size} values of Gm; "
                             "they must be two lists of equal length")
        if len(frequency) < LEAST_POINTS:
            raise PhaseError(f"the AC sweep has {len(frequency)} points, fewer than {LEAST_POINTS}")
        if not (frequency[0] > 0 and np.all(np.isfinite(frequency)) and np.all(np.diff(frequency) > 0)):
            raise PhaseError("the AC sweep's frequencies must be positive, finite and rising")
        if not (np.all(np.isfinite(gm)) and np.all(gm != 0)):
            raise PhaseError("the Gm of the AC sweep is zero or not finite at some frequency")

        phase = np.angle(gm)
        steps = np.angle(gm[1:] / gm[:-1])
        if np.max(np.abs(steps)) > STEP_PHASE_LIMIT:
            index = int(np.argmax(np.abs(steps)))
            raise PhaseError(f"the phase of Gm moves {math.degrees(steps[index]):.3g} degrees between "
                             f"{frequency[index]:g} Hz and {frequency[index + 1]:g} Hz, too far to unwrap")
        phase = phase[0] + np.concatenate(([0.0], np.cumsum(steps)))
        phase -= math.pi * round(phase[0] / math.pi)
        if abs(phase[0]) > START_PHASE_LIMIT:
            raise PhaseError(f"the phase of Gm at the first point, {frequency[0]:g} Hz, is "
                             f"{math.degrees(phase[0]):.3g} degrees off the real axis, so the sweep does "
                             "not start low enough to refer it to DC")

        self.frequency = frequency
        logs = np.log(frequency)
        self._magnitude = CubicSpline(logs, np.log(np.abs(gm) / abs(gm[0])))
        self._phase = CubicSpline(logs, phase)

    @property
    def start_hz(self):
        return float(self.frequency[0])

    @property
    def stop_hz(self):
        return float(self.frequency[-1])

    def _logs(self, frequency_hz):
        frequency = _frequencies(frequency_hz, "the frequencies of the shape")
        return frequency, np.clip(np.log(frequency), math.log(self.start_hz), math.log(self.stop_hz))

    def log_magnitude(self, frequency_hz):
        _, logs = self._logs(frequency_hz)
        return self._magnitude(logs)

    def phase(self, frequency_hz):
        """Phase in rad, negative for a lag."""
        frequency, logs = self._logs(frequency_hz)
        return np.where(frequency < self.start_hz, self._phase(logs) * frequency / self.start_hz, self._phase(logs))

    def delay(self, frequency_hz):
        """-d(phase)/d(omega) in s, positive for a lag."""
        frequency, logs = self._logs(frequency_hz)
        slope = np.where(frequency < self.start_hz, self._phase(logs) * frequency / self.start_hz,
                         np.where(frequency > self.stop_hz, 0.0, self._phase(logs, 1)))
        return -slope / (2 * math.pi * frequency)

    def __call__(self, frequency_hz):
        return np.exp(self.log_magnitude(frequency_hz) + 1j * self.phase(frequency_hz))


class Blend:
    """Two shapes mixed at a fraction, straight in log magnitude and in phase."""

    def __init__(self, low, top, fraction):
        if not 0 <= fraction <= 1:
            raise PhaseError(f"the fraction of a blend is {fraction!r}; it must lie from 0 to 1")
        self.low, self.top, self.fraction = low, top, float(fraction)

    @property
    def start_hz(self):
        return max(self.low.start_hz, self.top.start_hz)

    @property
    def stop_hz(self):
        return min(self.low.stop_hz, self.top.stop_hz)

    def _mix(self, first, second):
        return (1 - self.fraction) * first + self.fraction * second

    def log_magnitude(self, frequency_hz):
        return self._mix(self.low.log_magnitude(frequency_hz), self.top.log_magnitude(frequency_hz))

    def phase(self, frequency_hz):
        return self._mix(self.low.phase(frequency_hz), self.top.phase(frequency_hz))

    def delay(self, frequency_hz):
        return self._mix(self.low.delay(frequency_hz), self.top.delay(frequency_hz))

    def __call__(self, frequency_hz):
        return np.exp(self.log_magnitude(frequency_hz) + 1j * self.phase(frequency_hz))


def _positive(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float, np.integer, np.floating)) \
            or not 0 < value < math.inf:
        raise PhaseError(f"{what} is {value!r}; it must be a positive, finite number")
    return float(value)


def blend(low, top, low_gm, top_gm, gm):
    """The shape at a Gm between the low and top settings', straight in log Gm; beyond them the
    nearer setting's own."""
    low_gm = _positive(low_gm, "the low setting's Gm")
    top_gm = _positive(top_gm, "the top setting's Gm")
    gm = _positive(gm, "the Gm")
    if not low_gm < top_gm:
        raise PhaseError(f"the low setting's Gm {low_gm:.3g} S is not below the top setting's {top_gm:.3g} S")
    fraction = min(max(math.log(gm / low_gm) / math.log(top_gm / low_gm), 0.0), 1.0)
    if fraction == 0:
        return low
    if fraction == 1:
        return top
    return Blend(low, top, fraction)


def at_gm(results, gm):
    """The shape at a Gm from the noise runs' low and top settings, each with its gm in S,
    ac_frequency in Hz and gm_response in A/V."""
    shapes = {}
    for setting in ("low", "top"):
        result = results.get(setting) if isinstance(results, dict) else None
        if any(getattr(result, name, None) is None for name in ("gm", "ac_frequency", "gm_response")):
            raise PhaseError(f"no AC sweep of Gm at the {setting} setting")
        shapes[setting] = Shape(result.ac_frequency, result.gm_response)
    return blend(shapes["low"], shapes["top"], results["low"].gm, results["top"].gm, gm)


def normalised(shape, unit_hz):
    """The shape as the model takes it, against the normalised frequency, s = 1 at unit_hz."""
    unit_hz = _positive(unit_hz, "unit_hz")
    return lambda frequency: shape(np.asarray(frequency, dtype=float) * unit_hz)


def _model_shapes(synthesis, shapes, unit_hz):
    """One normalised shape per OTA, each sweep reaching past the ideal cut-off."""
    order = synthesis.order
    listed = list(shapes) if isinstance(shapes, (list, tuple)) else [shapes] * order
    if len(listed) != order:
        raise PhaseError(f"{len(listed)} Gm shapes; OTA 1 to {order} need one each, or one for all")
    fc_hz = model.cut_off(synthesis) * _positive(unit_hz, "unit_hz")
    for k, shape in enumerate(listed, start=1):
        if not isinstance(shape, (Shape, Blend)):
            raise PhaseError(f"the Gm shape of OTA {k} is {shape!r}, not a shape of an AC sweep")
        if shape.stop_hz < COVER_FC * fc_hz:
            raise PhaseError(f"the AC sweep of OTA {k} ends at {shape.stop_hz:g} Hz, below {COVER_FC:g} times "
                             f"the cut-off of {fc_hz:g} Hz")
    return [normalised(shape, unit_hz) for shape in listed]


def with_factors(synthesis, factors):
    """The synthesis with tau_k, and so C_k, multiplied by factor k.

    F, beta and the polynomials are left as they were, so the copy serves the model, which reads
    tau, F and beta, but not a new synthesis from its polynomials."""
    order = synthesis.order
    if not isinstance(factors, (list, tuple, np.ndarray)) or len(factors) != order:
        raise PhaseError(f"the capacitor factors must be a list of {order}, OTA 1 to {order}, not {factors!r}")
    factors = [_positive(value, f"the capacitor factor of node {k}") for k, value in enumerate(factors, start=1)]
    return replace(synthesis, tau=tuple(tau * factor for tau, factor in zip(synthesis.tau, factors)))


def ripple_pct(synthesis, shapes, unit_hz, factors=None):
    """Group-delay ripple with the boost off, with the Gm shapes (in Hz) on the OTAs and the
    capacitors scaled by factors, against the case's own cut-off."""
    model_shapes = _model_shapes(synthesis, shapes, unit_hz)
    scaled = synthesis if factors is None else with_factors(synthesis, factors)
    return model.ripple_pct(scaled, shapes=model_shapes, boost=False)


def band_ripple_pct(synthesis, shapes, unit_hz, factors=None):
    """The same ripple from a hundredth of the ideal cut-off to the ideal cut-off, for a response
    that peaks before it falls 3 dB and so has no cut-off of its own."""
    model_shapes = _model_shapes(synthesis, shapes, unit_hz)
    scaled = synthesis if factors is None else with_factors(synthesis, factors)
    _, output = model.response(scaled, model.SWEEP, 1.0, shapes=model_shapes, boost=False)
    return measure.group_delay_ripple_pct(model.SWEEP, output, model.cut_off(synthesis))


def case_ripple_pct(synthesis, shapes, unit_hz, factors=None):
    """The ripple against the case's own cut-off, and whether it had one; without one, over the
    ideal band."""
    try:
        return ripple_pct(synthesis, shapes, unit_hz, factors), True
    except measure.MeasureError:
        return band_ripple_pct(synthesis, shapes, unit_hz, factors), False


@dataclass(frozen=True)
class CapacitorFit:
    factors: tuple  # on tau_1 to tau_n
    evaluations: int  # model responses, the Jacobian's included
    ripple_before: float  # percent, factors 1
    ripple_after: float
    converged: bool


def fit_capacitors(synthesis, shapes, unit_hz, bounds=FIT_BOUNDS, steps=FIT_STEPS):
    """Factors on tau_1 to tau_n that bring the boost-off response with the Gm shapes back to
    the ideal one from fc/100 to fc, by bounded least squares.

    Each step takes one response and a forward-difference Jacobian of n more, so there are at
    most steps times (n + 1) evaluations."""
    order = synthesis.order
    model_shapes = _model_shapes(synthesis, shapes, unit_hz)
    if not isinstance(bounds, (list, tuple)) or len(bounds) != 2:
        raise PhaseError(f"the capacitor factors' bounds must be a pair (low, high), not {bounds!r}")
    low, high = (_positive(value, "a bound of the capacitor factors") for value in bounds)
    if not low < 1 < high:
        raise PhaseError(f"the capacitor factors' bounds {low:g} to {high:g} must hold 1")
    if isinstance(steps, bool) or not isinstance(steps, (int, np.integer)) or steps < 1:
        raise PhaseError(f"the steps of the capacitor fit must be a positive whole number, not {steps!r}")

    # ideal response over the band
    fc = model.cut_off(synthesis)
    band = np.geomspace(fc / 100, fc, FIT_POINTS)
    _, ideal = model.response(synthesis, band, 1.0, boost=False)

    # The complex relative error holds magnitude and phase together, so the cut-off stays put.
    # Fitted on the group delay alone, the cut-off drifts by several percent and more ripple is left.
    count = 0

    def residual(factors):
        nonlocal count
        count += 1
        _, shaped = model.response(with_factors(synthesis, factors), band, 1.0, boost=False, shapes=model_shapes)
        error = shaped / ideal - 1
        return np.concatenate((error.real, error.imag))

    result = least_squares(residual, np.ones(order), bounds=(low, high), method="trf", max_nfev=steps)
    factors = tuple(float(value) for value in result.x)
    return CapacitorFit(factors, count, case_ripple_pct(synthesis, shapes, unit_hz)[0],
                        case_ripple_pct(synthesis, shapes, unit_hz, factors)[0],
                        bool(result.status > 0))
