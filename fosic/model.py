"""Normalised state model of the FLF structure with output summation."""

import math
from dataclasses import dataclass

import numpy as np

from fosic import measure

# Sweep of cut_off and ripple_pct, in units of the normalised frequency. The gain is read
# at its first point, a thousandth of fc, as the bench reads it at 100 Hz.
SWEEP = np.logspace(-3, 2, 5001)

# States are V_1 to V_n, then the current of each OTA that has an excess pole, in OTA
# order; outputs are V_1 to V_n, then I_out. OTA k's current is
#   i_k = gm_k V_k / (1 + s/p_k)
# for every one of its copies, and with the copy gains g:
#   tau_1 s V_1 = I_in - (g_fb,1 F_1 i_1 + ... + g_fb,n F_n i_n)
#   tau_k s V_k = g_fw,(k-1) i_(k-1)                 for k = 2 to n
#   I_out       = g_out,0 beta_0 I_in + sum g_out,k beta_k i_k


class ModelError(ValueError):
    """Gains, poles or frequencies that the model cannot take."""


@dataclass(frozen=True)
class Copies:
    """Gain on each output copy, multiplying that copy's current; None leaves those copies at 1."""

    forward: tuple | None = None  # OTA 1 to n-1, into node k+1
    feedback: tuple | None = None  # OTA 1 to n, into node 1
    output: dict | None = None  # by the keys of beta, 0 for the input fed forward


def _positive(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float, np.integer, np.floating)):
        raise ModelError(f"{what} is {value!r}; it must be a number")
    if not 0 < value < math.inf:
        raise ModelError(f"{what} is {value:g}; it must be positive and finite")
    return float(value)


def _vector(values, length, name):
    if values is None:
        return np.ones(length)
    if not isinstance(values, (list, tuple, np.ndarray)):
        raise ModelError(f"{name} must be a list of {length} values, OTA 1 first, not {values!r}")
    if len(values) != length:
        raise ModelError(f"{len(values)} values of {name}; OTA 1 to {length} need one each")
    return np.array([_positive(value, f"{name} of OTA {k}") for k, value in enumerate(values, start=1)])


def _poles(poles, order):
    """p_1 to p_n, None where an OTA has no excess pole."""
    if poles is None:
        return [None] * order
    if not isinstance(poles, (list, tuple, np.ndarray)):
        return [_positive(poles, "the excess pole")] * order
    if len(poles) != order:
        raise ModelError(f"{len(poles)} excess poles; OTA 1 to {order} need one each, or None")
    return [None if pole is None else _positive(pole, f"the excess pole of OTA {k}")
            for k, pole in enumerate(poles, start=1)]


def _output_gains(output, beta):
    gains = dict.fromkeys(beta, 1.0)
    for key, value in (output or {}).items():
        if key not in beta:
            raise ModelError(f"an output gain for copy {key!r}, which the synthesis does not have; "
                             f"its output copies are {sorted(beta)}")
        gains[key] = _positive(value, f"the output gain of copy {key}")
    return gains


def state_space(synthesis, copies=None, gm=None, poles=None, boost=True):
    """A, B, C and D of the normalised structure, input I_in.

    poles is a single excess pole for every OTA or one per OTA (None for none), in units
    of the normalised frequency. With boost off, only OTA n's output copy is summed."""
    order = synthesis.order
    copies = copies or Copies()
    forward = _vector(copies.forward, order - 1, "the forward gain")
    feedback = _vector(copies.feedback, order, "the feedback gain")
    gm = _vector(gm, order, "the Gm factor")
    pole_list = _poles(poles, order)
    output_gain = _output_gains(copies.output, synthesis.beta)

    beta = dict(synthesis.beta)
    if not boost:
        if order not in beta:
            raise ModelError(f"boost off sums OTA {order}'s output copy alone, and this synthesis has none")
        beta = {order: beta[order]}

    # one extra state per excess pole
    pole_states = {k: order + index for index, k in
                   enumerate(k for k in range(1, order + 1) if pole_list[k - 1] is not None)}
    size = order + len(pole_states)

    # row k is OTA k's current over the states
    current = np.zeros((order + 1, size))
    for k in range(1, order + 1):
        if k in pole_states:
            current[k, pole_states[k]] = 1.0
        else:
            current[k, k - 1] = gm[k - 1]

    # node equations
    tau = synthesis.tau
    a = np.zeros((size, size))
    a[0] = -sum(feedback[k - 1] * synthesis.feedback[k - 1] * current[k] for k in range(1, order + 1)) / tau[0]
    for k in range(2, order + 1):
        a[k - 1] = forward[k - 2] * current[k - 1] / tau[k - 1]
    for k, state in pole_states.items():
        pole = pole_list[k - 1]
        a[state, k - 1] = pole * gm[k - 1]
        a[state, state] = -pole
    b = np.zeros((size, 1))
    b[0, 0] = 1 / tau[0]

    # nodes and output sum
    c = np.zeros((order + 1, size))
    c[:order, :order] = np.eye(order)
    d = np.zeros((order + 1, 1))
    for k, weight in beta.items():
        if k == 0:
            d[order, 0] = output_gain[0] * weight
        else:
            c[order] += output_gain[k] * weight * current[k]
    return a, b, c, d


def response(synthesis, frequency_hz, unit_hz, copies=None, gm=None, poles=None, boost=True):
    """V_1 / I_in to V_n / I_in, one row per frequency, and I_out / I_in, with s = 1 at unit_hz."""
    unit_hz = _positive(unit_hz, "unit_hz")
    frequency = np.atleast_1d(np.asarray(frequency_hz, dtype=float))
    if frequency.ndim != 1 or frequency.size == 0:
        raise ModelError("the frequencies must be a number or a non-empty one-dimensional list")
    bad = frequency[~((frequency > 0) & np.isfinite(frequency))]
    if bad.size:
        raise ModelError(f"frequency {bad[0]:g} Hz; every frequency must be positive and finite")

    a, b, c, d = state_space(synthesis, copies, gm, poles, boost)
    s = 1j * frequency / unit_hz
    states = np.linalg.solve(s[:, None, None] * np.eye(len(a)) - a, np.broadcast_to(b, (len(s),) + b.shape))
    outputs = states[:, :, 0] @ c.T + d[:, 0]
    return outputs[:, :-1], outputs[:, -1]


def cut_off(synthesis, copies=None, gm=None, poles=None):
    """The boost-off cut-off, in units of the normalised frequency."""
    _, output = response(synthesis, SWEEP, 1.0, copies, gm, poles, boost=False)
    return measure.cut_off_hz(SWEEP, output, reference_hz=SWEEP[0])


def ripple_pct(synthesis, copies=None, gm=None, poles=None, boost=True):
    """Group-delay ripple from fc/100 to fc, fc being the boost-off cut-off of the same case."""
    fc = cut_off(synthesis, copies, gm, poles)
    _, output = response(synthesis, SWEEP, 1.0, copies, gm, poles, boost)
    return measure.group_delay_ripple_pct(SWEEP, output, fc)
