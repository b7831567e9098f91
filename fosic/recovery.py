"""Overload and recovery of the normalised FLF structure with hard-limited OTAs."""

import math
from dataclasses import dataclass

import numpy as np

from fosic import model

# Normalisation: the full-scale input current has amplitude 1, and every OTA has unit Gm
# and a branch current of 1/0.35, so that OTA k clips at i_k = +-1/0.35 and its modulation
# is |i_k| 0.35. A feedback copy scaled by F_k has its branch current scaled with it, so
# the copies clip together with the input pair:
#   tau_1 dV_1/dt = I_in - (F_1 i_1 + ... + F_n i_n)
#   tau_k dV_k/dt = i_(k-1)                   for k = 2 to n
#   i_k           = clip(V_k, -I_b, I_b)
#   I_out         = beta_0 I_in + sum beta_k i_k
# OTA k's linear range is then V_k = +-I_b. A node can swing past it only so far before
# its output devices leave saturation, so each node is clamped at a multiple of that range;
# without the clamp the integrators would wind up without bound. Times are in cut-off
# periods, 2 pi / fc with fc = model.cut_off(synthesis).
MODULATION = 0.35
BRANCH = 1 / MODULATION

# Node clamp
SWING = 5.0  # linear ranges

# Fixed-step RK4
STEP = 1 / 320  # cut-off periods, 0.0196 / fc
MAX_STEP = 1 / 32
MAX_STEPS = 400_000

# Detector and hold
THRESHOLD = 0.85
HOLD = 0.5  # cut-off periods, 5 us at a 100 kHz cut-off

# Settling after the burst
SETTLE = 40.0

# The specification's filter row: below the noise floor of the full scale within 20
# cut-off periods of the reset's release, here 1e-3 of the full-scale input.
DECAY_LEVEL = 1e-3
DECAY_PERIODS = 20.0

# Oscillation measure
OSCILLATION_LEVEL = 0.1  # of the full-scale input
OSCILLATION_PERIODS = 10.0

# Stability edge: a scan from Gm 1 toward the bound, then bisection inside the first
# interval where the stability changes. Two crossings closer than a scan step are missed.
EDGE_BOUND = 0.05
EDGE_SCAN = 100
EDGE_HALVINGS = 50


class RecoveryError(ValueError):
    """A burst, reset, run or search that cannot be used."""


def _positive(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float, np.integer, np.floating)):
        raise RecoveryError(f"{what} is {value!r}; it must be a number")
    if not 0 < value < math.inf:
        raise RecoveryError(f"{what} is {value:g}; it must be positive and finite")
    return float(value)


def _count(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, np.integer)) or value < 1:
        raise RecoveryError(f"{what} is {value!r}; it must be a whole number of 1 or more")
    return int(value)


@dataclass(frozen=True)
class Burst:
    """A sine of the input current from time 0, then zero."""

    frequency: float  # in units of fc
    amplitude: float  # in units of the full-scale input
    cycles: int

    def __post_init__(self):
        _positive(self.frequency, "the burst frequency")
        _positive(self.amplitude, "the burst amplitude")
        _count(self.cycles, "the number of burst cycles")

    @property
    def length(self):
        """In cut-off periods."""
        return self.cycles / self.frequency


@dataclass(frozen=True)
class Reset:
    """Zero every node while any OTA's modulation exceeds the threshold and for hold periods after."""

    threshold: float = THRESHOLD
    hold: float = HOLD  # cut-off periods after the last detection

    def __post_init__(self):
        threshold = _positive(self.threshold, "the detector threshold")
        if threshold >= 1:
            raise RecoveryError(f"the detector threshold is {threshold:g}; it must be below 1, "
                                "since a clipped OTA's modulation never exceeds 1")
        _positive(self.hold, "the hold time")


@dataclass(frozen=True)
class Run:
    """OTA currents and the output current at every step, from the start state on."""

    step: float  # cut-off periods
    currents: np.ndarray  # one row per sample, OTA 1 first
    output: np.ndarray
    input_stop: int  # first sample after the burst
    release: int | None  # sample of the reset's last release
    detections: int

    @property
    def reference(self):
        """The sample from which the decay is timed: the input's stop or the last release."""
        return max(self.input_stop, self.release or 0)


def simulate(synthesis, burst=None, reset=None, start=None, swing=SWING, step=STEP, settle=SETTLE):
    """The structure from the start node voltages (zero if None) through the burst and settle periods.

    Nodes are clamped at swing linear ranges. The burst is rounded up to whole steps."""
    order = synthesis.order
    swing = _positive(swing, "the node swing")
    if swing < 1:
        raise RecoveryError(f"the node swing is {swing:g} linear ranges; it must be 1 or more")
    clamp = swing * BRANCH
    step = _positive(step, "the step")
    if step > MAX_STEP:
        raise RecoveryError(f"the step is {step:g} cut-off periods; it may not exceed {MAX_STEP:g}")
    settle = _positive(settle, "the settling time")
    if burst is not None and not isinstance(burst, Burst):
        raise RecoveryError(f"the burst must be a Burst or None, not {burst!r}")
    if reset is not None and not isinstance(reset, Reset):
        raise RecoveryError(f"the reset must be a Reset or None, not {reset!r}")

    voltage = np.zeros(order)
    if start is not None:
        voltage = np.array(start, dtype=float)
        if voltage.shape != (order,) or not np.all(np.isfinite(voltage)):
            raise RecoveryError(f"the start state must be {order} finite node voltages, V_1 first")
        if np.abs(voltage).max() > clamp:
            raise RecoveryError(f"a start node voltage of {np.abs(voltage).max():g} lies beyond the node clamp "
                                f"of {clamp:g}")

    # step counts
    burst_steps = math.ceil(burst.length / step - 1e-9) if burst is not None else 0
    steps = burst_steps + math.ceil(settle / step - 1e-9)
    if steps > MAX_STEPS:
        raise RecoveryError(f"{steps} steps; a run may take at most {MAX_STEPS}")
    hold_steps = 0
    if reset is not None:
        if reset.hold < step:
            raise RecoveryError(f"the hold time of {reset.hold:g} periods is shorter than the step of {step:g}")
        hold_steps = round(reset.hold / step)

    tau = np.array(synthesis.tau)
    feedback = np.array(synthesis.feedback)
    beta = np.zeros(order)
    for k, weight in synthesis.beta.items():
        if k:
            beta[k - 1] = weight
    interval = step * 2 * math.pi / model.cut_off(synthesis)
    phase_step = 2 * math.pi * burst.frequency * step if burst is not None else 0.0

    def drive(sample, fraction):
        if sample >= burst_steps:
            return 0.0
        return burst.amplitude * math.sin(phase_step * (sample + fraction))

    def slope(state, current_in):
        current = np.minimum(np.maximum(state, -BRANCH), BRANCH)
        change = np.empty(order)
        change[0] = current_in - feedback @ current
        change[1:] = current[:-1]
        change[((state >= clamp) & (change > 0)) | ((state <= -clamp) & (change < 0))] = 0
        return change / tau

    currents = np.zeros((steps + 1, order))
    inputs = np.zeros(steps + 1)
    held = 0
    release = None
    detections = 0
    for sample in range(steps + 1):
        if sample:
            if held:
                held -= 1
                if not held:
                    release = sample
            else:
                # RK4 step
                start_in, middle_in, end_in = drive(sample - 1, 0), drive(sample - 1, 0.5), drive(sample - 1, 1)
                first = slope(voltage, start_in)
                second = slope(voltage + interval / 2 * first, middle_in)
                third = slope(voltage + interval / 2 * second, middle_in)
                fourth = slope(voltage + interval * third, end_in)
                voltage = voltage + interval / 6 * (first + 2 * second + 2 * third + fourth)
                voltage = np.minimum(np.maximum(voltage, -clamp), clamp)

        # detector
        current = np.minimum(np.maximum(voltage, -BRANCH), BRANCH)
        if reset is not None and np.abs(current).max() * MODULATION > reset.threshold:
            detections += 1
            held = hold_steps
            voltage = np.zeros(order)
            current = voltage

        currents[sample] = current
        inputs[sample] = drive(sample, 0)

    output = currents @ beta + synthesis.beta.get(0, 0.0) * inputs
    return Run(step, currents, output, burst_steps, release, detections)


def _last(run, periods):
    if periods is None:
        return slice(None)
    periods = _positive(periods, "the window")
    samples = round(periods / run.step)
    if samples > len(run.currents):
        raise RecoveryError(f"a window of {periods:g} periods is longer than the run")
    return slice(len(run.currents) - samples, None)


def peak_modulation(run, periods=None):
    """Peak modulation of each OTA, over the last periods of the run or the whole run."""
    return np.abs(run.currents[_last(run, periods)]).max(axis=0) * MODULATION


def loudest(modulations):
    """The OTA, counted from 1, with the highest modulation, and that modulation."""
    values = np.asarray(modulations, dtype=float)
    if values.ndim != 1 or values.size == 0:
        raise RecoveryError("the modulations must be one value per OTA, OTA 1 first")
    index = int(np.argmax(values))
    return index + 1, float(values[index])


def _residue(run):
    return np.maximum(np.abs(run.currents).max(axis=1), np.abs(run.output))


def decay_time(run, level=DECAY_LEVEL):
    """Cut-off periods from the run's reference until the output and every OTA current stay below level.

    None if they are still above it at the end of the run."""
    level = _positive(level, "the decay level")
    above = np.flatnonzero(_residue(run)[run.reference:] >= level)
    if not above.size:
        return 0.0
    if run.reference + above[-1] == len(run.currents) - 1:
        return None
    return (above[-1] + 1) * run.step


def decays(run, level=DECAY_LEVEL, within=DECAY_PERIODS):
    """Whether the run falls below level within the given cut-off periods of its reference."""
    within = _positive(within, "the decay window")
    observed = (len(run.currents) - 1 - run.reference) * run.step
    if observed < within:
        raise RecoveryError(f"the run has {observed:.2f} periods after its reference; "
                            f"it cannot show a decay within {within:g}")
    time = decay_time(run, level)
    return time is not None and time <= within


def oscillation(run, level=OSCILLATION_LEVEL, periods=OSCILLATION_PERIODS):
    """Frequency of the output, in units of fc, over the last periods of the run; None if it has died down.

    The run oscillates if the largest OTA current peaks above level in each half of those periods."""
    level = _positive(level, "the oscillation level")
    window = _last(run, periods)
    largest = np.abs(run.currents[window]).max(axis=1)
    halves = np.array_split(largest, 2)
    if min(half.max() for half in halves) <= level:
        return None

    # upward zero crossings of the output
    output = run.output[window]
    rising = np.flatnonzero((output[:-1] < 0) & (output[1:] >= 0))
    if rising.size < 2:
        raise RecoveryError(f"the last {periods:g} periods stay above {level:g} but hold fewer than two "
                            "rising zero crossings of the output; a longer window is needed")
    crossings = rising + output[rising] / (output[rising] - output[rising + 1])
    return float((rising.size - 1) / ((crossings[-1] - crossings[0]) * run.step))


@dataclass(frozen=True)
class Edge:
    gm: float  # factor on every copy of the OTA
    frequency: float  # of the pole pair on the jw axis, in units of the normalised frequency


def _rightmost(synthesis, ota, gm):
    factors = [1.0] * synthesis.order
    factors[ota - 1] = gm
    poles = np.linalg.eigvals(model.state_space(synthesis, gm=factors)[0])
    return poles[np.argmax(poles.real)]


def stability_edge(synthesis, ota, bound=EDGE_BOUND, scan=EDGE_SCAN, halvings=EDGE_HALVINGS):
    """The Gm factor of one OTA, nearest 1 on the way to bound, at which a pole pair crosses the jw axis.

    None if the stability does not change between 1 and bound. The bound may lie on either side of 1."""
    order = synthesis.order
    if isinstance(ota, bool) or not isinstance(ota, (int, np.integer)) or not 1 <= ota <= order:
        raise RecoveryError(f"OTA {ota!r}; the structure has OTAs 1 to {order}")
    bound = _positive(bound, "the bound")
    if bound == 1:
        raise RecoveryError("the bound is 1; it must lie below or above the nominal Gm of 1")
    scan = _count(scan, "the number of scan points")
    halvings = _count(halvings, "the number of halvings")

    def unstable(gm):
        return _rightmost(synthesis, ota, gm).real > 0

    nominal = unstable(1.0)
    previous = 1.0
    for point in range(1, scan + 1):
        gm = 1 + (bound - 1) * point / scan
        if unstable(gm) != nominal:
            break
        previous = gm
    else:
        return None

    near, far = previous, gm
    for _ in range(halvings):
        middle = (near + far) / 2
        if unstable(middle) == nominal:
            near = middle
        else:
            far = middle
    edge = (near + far) / 2
    return Edge(edge, float(abs(_rightmost(synthesis, ota, edge).imag)))


def edges(synthesis, bound=EDGE_BOUND):
    """The stability edge of every OTA toward bound, by OTA number, None where there is none."""
    return {ota: stability_edge(synthesis, ota, bound) for ota in range(1, synthesis.order + 1)}


def highest_edge(found):
    """The OTA whose edge has the highest Gm factor, and that edge; None if no OTA has one.

    Toward a bound below 1, it is the OTA that can lose the least Gm."""
    present = {ota: edge for ota, edge in found.items() if edge is not None}
    if not present:
        return None
    ota = max(present, key=lambda key: present[key].gm)
    return ota, present[ota]
