"""Normalised state model of the FLF structure with output summation."""

import math
from dataclasses import dataclass

import numpy as np
from scipy.integrate import simpson

from fosic import measure

# Sweep of cut_off and ripple_pct, in units of the normalised frequency. The gain is read
# at its first point, a thousandth of fc, as the bench reads it at 100 Hz.
SWEEP = np.logspace(-3, 2, 5001)

# States are V_1 to V_n, then the current of each OTA that has an excess pole, in OTA
# order; outputs are V_1 to V_n, then I_out. OTA k's current is
#   i_k = gm_k G_k(w) V_k / (1 + s/p_k)
# for every one of its copies, G_k being the shape of its Gm against the normalised frequency
# w (1 where none is given), and with the copy gains g:
#   tau_1 s V_1 = I_in - (g_fb,1 F_1 i_1 + ... + g_fb,n F_n i_n)
#   tau_k s V_k = g_fw,(k-1) i_(k-1)                 for k = 2 to n
#   I_out       = g_out,0 beta_0 I_in + sum g_out,k beta_k i_k
# Only OTA k senses V_k, so G_k(w) multiplies column k of A and of the output row of C.


class ModelError(ValueError):
    """Gains, poles or frequencies that the model cannot take."""


@dataclass(frozen=True)
class Copies:
    """Gain on each output copy, multiplying that copy's current; None leaves those copies at 1."""

    forward: tuple | None = None  # OTA 1 to n-1, into node k+1
    feedback: tuple | None = None  # OTA 1 to n, into node 1
    output: dict | None = None  # by the keys of beta, 0 for the input fed forward


def _is_number(value):
    return not isinstance(value, bool) and isinstance(value, (int, float, np.integer, np.floating))


def _positive(value, what):
    if not _is_number(value):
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


def _output_gains(output, beta, name="output gain"):
    gains = dict.fromkeys(beta, 1.0)
    for key, value in (output or {}).items():
        if key not in beta:
            raise ModelError(f"an {name} for copy {key!r}, which the synthesis does not have; "
                             f"its output copies are {sorted(beta)}")
        gains[key] = _positive(value, f"the {name} of copy {key}")
    return gains


def _frequencies(frequency_hz):
    frequency = np.atleast_1d(np.asarray(frequency_hz, dtype=float))
    if frequency.ndim != 1 or frequency.size == 0:
        raise ModelError("the frequencies must be a number or a non-empty one-dimensional list")
    bad = frequency[~((frequency > 0) & np.isfinite(frequency))]
    if bad.size:
        raise ModelError(f"frequency {bad[0]:g} Hz; every frequency must be positive and finite")
    return frequency


def _shape_factors(shapes, order, at):
    """G_1 to G_n at each normalised frequency of 'at', one row per frequency.

    shapes is one callable for every OTA or a list of one per OTA; each takes an array of
    normalised frequencies and gives the complex factor on that OTA's Gm at each."""
    if callable(shapes):
        shapes = [shapes] * order
    if not isinstance(shapes, (list, tuple)) or len(shapes) != order:
        raise ModelError(f"the Gm shapes must be one callable for every OTA or a list of {order}, "
                         f"OTA 1 to {order}, not {shapes!r}")
    if at is None:
        raise ModelError("Gm shapes need the normalised frequencies at which to take them")
    at = np.atleast_1d(np.asarray(at, dtype=float))
    if at.ndim != 1 or at.size == 0 or not np.all((at > 0) & np.isfinite(at)):
        raise ModelError("the normalised frequencies of the Gm shapes must be positive and finite")

    factors = np.empty((len(at), order), complex)
    for k, shape in enumerate(shapes, start=1):
        if not callable(shape):
            raise ModelError(f"the Gm shape of OTA {k} is {shape!r}; it must be callable")
        try:
            values = np.asarray(shape(at), dtype=complex)
        except (TypeError, ValueError) as error:
            raise ModelError(f"the Gm shape of OTA {k} gives no complex values ({error})") from None
        if values.shape != at.shape:
            raise ModelError(f"the Gm shape of OTA {k} gives {values.size} values for {at.size} frequencies")
        if not np.all(np.isfinite(values)) or not np.all(values != 0):
            raise ModelError(f"the Gm shape of OTA {k} is zero or not finite at some frequency")
        factors[:, k - 1] = values
    return factors


def state_space(synthesis, copies=None, gm=None, poles=None, boost=True, shapes=None, at=None):
    """A, B, C and D of the normalised structure, input I_in.

    poles is a single excess pole for every OTA or one per OTA (None for none), in units
    of the normalised frequency. With boost off, only OTA n's output copy is summed. Gm
    shapes, one callable for every OTA or a list of one per OTA, make A and C depend on
    frequency, and they then hold one matrix per normalised frequency of 'at' along a
    first axis."""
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
    if shapes is None:
        return a, b, c, d

    # Gm shapes on the sensing columns
    factors = _shape_factors(shapes, order, at)
    scale = np.ones((len(factors), size), complex)
    scale[:, :order] = factors
    a = a * scale[:, None, :]
    c = np.repeat(c[None].astype(complex), len(scale), axis=0)
    c[:, order] *= scale
    return a, b, c, d


def _states(a, inputs, s):
    """The states at each s for the given input columns; a may hold one matrix per s."""
    return np.linalg.solve(s[:, None, None] * np.eye(a.shape[-1]) - a,
                           np.broadcast_to(inputs, (len(s),) + inputs.shape))


def response(synthesis, frequency_hz, unit_hz, copies=None, gm=None, poles=None, boost=True, shapes=None):
    """V_1 / I_in to V_n / I_in, one row per frequency, and I_out / I_in, with s = 1 at unit_hz.

    shapes take the normalised frequency, frequency_hz / unit_hz."""
    unit_hz = _positive(unit_hz, "unit_hz")
    frequency = _frequencies(frequency_hz)

    a, b, c, d = state_space(synthesis, copies, gm, poles, boost, shapes, frequency / unit_hz)
    s = 1j * frequency / unit_hz
    states = _states(a, b, s)
    outputs = (c @ states)[:, :, 0] + d[:, 0]
    return outputs[:, :-1], outputs[:, -1]


def cut_off(synthesis, copies=None, gm=None, poles=None, shapes=None):
    """The boost-off cut-off, in units of the normalised frequency."""
    _, output = response(synthesis, SWEEP, 1.0, copies, gm, poles, boost=False, shapes=shapes)
    return measure.cut_off_hz(SWEEP, output, reference_hz=SWEEP[0])


def ripple_pct(synthesis, copies=None, gm=None, poles=None, boost=True, shapes=None):
    """Group-delay ripple from fc/100 to fc, fc being the boost-off cut-off of the same case."""
    fc = cut_off(synthesis, copies, gm, poles, shapes)
    _, output = response(synthesis, SWEEP, 1.0, copies, gm, poles, boost, shapes)
    return measure.group_delay_ripple_pct(SWEEP, output, fc)


# Noise
#
# Each noise current of OTA k is a density a + b/f, in A^2/Hz with b in A^2, or a tabulated
# Spectrum, at one unit copy, and adds to the copies' currents after any excess pole. The shared part comes from
# the input pair, the MR and the followers that every copy mirrors, so it enters each copy
# with that copy's gain and sign: forward 1, feedback -F_k, output beta_k. The own part of
# a copy of u units is u times the unit's and independent of every other copy. A copy whose
# gain g differs from its units is taken as its units followed by an ideal mirror of g/u,
# as OTA 5's output copy feeds the boost path, so its own part reaches the target as
# g^2/u times the unit's.

# Band of the integrated noise, from 1 Hz to the boost-off cut-off, integrated by Simpson's
# rule in log frequency. At 100 points a decade the rms noise of the reference, shared and
# own sources with 1/f corners near 1 kHz, is within 5e-7 of a grid of 20000 points a decade,
# where trapezoids would be 1e-4 off.
NOISE_START_HZ = 1.0
NOISE_POINTS_PER_DECADE = 100

# The output sum, as a target of a copy beside nodes 1 to n
OUTPUT_SUM = 0


def _density(pair, what):
    if not isinstance(pair, (list, tuple, np.ndarray)) or len(pair) != 2:
        raise ModelError(f"{what} must be a pair (a, b) of the density a + b/f, not {pair!r}")
    values = []
    for part, value in zip(("white", "flicker"), pair):
        if not _is_number(value):
            raise ModelError(f"the {part} part of {what} is {value!r}; it must be a number")
        if not 0 <= value < math.inf:
            raise ModelError(f"the {part} part of {what} is {value:g}; it must be zero or positive, and finite")
        values.append(float(value))
    return values


def densities(values, order, name):
    """(a, b) of OTA 1 to n as an n by 2 array, from one pair for every OTA or a list of one per OTA."""
    if isinstance(values, (list, tuple, np.ndarray)) and len(values) == 2 and all(map(_is_number, values)):
        return np.tile(_density(values, f"the {name} density"), (order, 1))
    if not isinstance(values, (list, tuple, np.ndarray)) or len(values) != order:
        raise ModelError(f"the {name} density must be one pair (a, b) for every OTA or a list of {order} "
                         f"pairs, OTA 1 to {order}, not {values!r}")
    return np.array([_density(pair, f"the {name} density of OTA {k}") for k, pair in enumerate(values, start=1)])


class Spectrum:
    """A tabulated noise density in A^2/Hz against frequency in Hz, taken between its points
    linearly in log density against log frequency and refused outside them."""

    def __init__(self, frequency, density):
        frequency = _table(frequency, "the spectrum's frequencies")
        density = _table(density, "the spectrum's densities")
        if frequency.shape != density.shape:
            raise ModelError(f"a spectrum of {frequency.size} frequencies and {density.size} densities; "
                             "they must pair up")
        if frequency.size < 2:
            raise ModelError("a spectrum needs at least two points")
        if not np.all((frequency > 0) & np.isfinite(frequency)) or not np.all(np.diff(frequency) > 0):
            raise ModelError("the spectrum's frequencies must be positive, finite and rising")
        if not np.all((density > 0) & np.isfinite(density)):
            where = frequency[np.argmax(~((density > 0) & np.isfinite(density)))]
            raise ModelError(f"the spectrum's density at {where:g} Hz is not positive and finite")
        frequency.setflags(write=False)
        density.setflags(write=False)
        self.frequency = frequency
        self.density = density
        self._log_frequency = np.log(frequency)
        self._log_density = np.log(density)

    def __repr__(self):
        return f"Spectrum({self.frequency.size} points from {self.frequency[0]:g} Hz to {self.frequency[-1]:g} Hz)"

    def scaled(self, factor):
        """The same spectrum times a positive factor."""
        return Spectrum(self.frequency, self.density * _positive(factor, "the spectrum's scale factor"))

    def at(self, frequency_hz, what="the spectrum"):
        """The density at each frequency in Hz."""
        frequency = _frequencies(frequency_hz)
        outside = frequency[(frequency < self.frequency[0]) | (frequency > self.frequency[-1])]
        if outside.size:
            raise ModelError(f"{what} is tabulated from {self.frequency[0]:g} Hz to {self.frequency[-1]:g} Hz, "
                             f"not at {outside[0]:.9g} Hz")
        return np.exp(np.interp(np.log(frequency), self._log_frequency, self._log_density))


def _table(values, what):
    if isinstance(values, (str, bytes)) or not isinstance(values, (list, tuple, np.ndarray)):
        raise ModelError(f"{what} must be a list of numbers, not {values!r}")
    array = np.asarray(values)
    if array.dtype.kind not in "iuf" or array.ndim != 1:
        raise ModelError(f"{what} must be a one-dimensional list of numbers, not {values!r}")
    return array.astype(float)


def _sources(values, order, name):
    """OTA 1 to n's densities, each a Spectrum or a pair [a, b], from one for every OTA or a list
    of one per OTA."""
    single = isinstance(values, Spectrum) or (isinstance(values, (list, tuple, np.ndarray)) and len(values) == 2
                                              and all(map(_is_number, values)))
    if single:
        return [values if isinstance(values, Spectrum) else _density(values, f"the {name} density")] * order
    if not isinstance(values, (list, tuple, np.ndarray)) or len(values) != order:
        raise ModelError(f"the {name} density must be one pair (a, b) or Spectrum for every OTA or a list of "
                         f"{order}, OTA 1 to {order}, not {values!r}")
    return [value if isinstance(value, Spectrum) else _density(value, f"the {name} density of OTA {k}")
            for k, value in enumerate(values, start=1)]


def _source_densities(sources, frequency, name):
    """Each OTA's density at each frequency, one row per frequency."""
    columns = []
    for k, source in enumerate(sources, start=1):
        if isinstance(source, Spectrum):
            columns.append(source.at(frequency, f"the {name} density of OTA {k}"))
        else:
            white, flicker = source
            columns.append(white + flicker / frequency)
    return np.column_stack(columns)


def unit_counts(synthesis, units=None):
    """Unit output devices of every copy, as Copies with every field filled.

    Left out, each forward and feedback copy has as many units as its weight, 1 and F_k,
    and each output copy one; the input fed forward is no OTA copy and has none."""
    order = synthesis.order
    units = units or Copies()
    forward = _vector(units.forward, order - 1, "the forward unit count")
    feedback = (np.array(synthesis.feedback) if units.feedback is None
                else _vector(units.feedback, order, "the feedback unit count"))
    if 0 in (units.output or {}):
        raise ModelError("a unit count for copy 0, the input fed forward, which is no OTA copy")
    output = _output_gains(units.output, synthesis.beta, "output unit count")
    output.pop(0, None)
    return Copies(tuple(forward), tuple(feedback), output)


def _noise_copies(synthesis, units, copies, boost):
    """Every copy as (OTA, target node or OUTPUT_SUM, gain, units)."""
    order = synthesis.order
    copies = copies or Copies()
    forward = _vector(copies.forward, order - 1, "the forward gain")
    feedback = _vector(copies.feedback, order, "the feedback gain")
    output = _output_gains(copies.output, synthesis.beta)
    units = unit_counts(synthesis, units)
    summed = synthesis.beta if boost else {order}

    result = []
    for k in range(1, order + 1):
        if k < order:
            result.append((k, k + 1, forward[k - 1], units.forward[k - 1]))
        result.append((k, 1, -feedback[k - 1] * synthesis.feedback[k - 1], units.feedback[k - 1]))
        if k in summed:
            result.append((k, OUTPUT_SUM, output[k] * synthesis.beta[k], units.output[k]))
    return result


def node_transfer(synthesis, frequency_hz, unit_hz, copies=None, gm=None, poles=None, boost=True, shapes=None):
    """I_out over a current injected into node m, one row per frequency and one column per node from node 1."""
    unit_hz = _positive(unit_hz, "unit_hz")
    frequency = _frequencies(frequency_hz)

    a, _, c, _ = state_space(synthesis, copies, gm, poles, boost, shapes, frequency / unit_hz)
    order = synthesis.order
    injected = np.zeros((a.shape[-1], order))
    injected[:order, :order] = np.diag(1 / np.array(synthesis.tau))
    s = 1j * frequency / unit_hz
    states = _states(a, injected, s)
    return (c[..., -1:, :] @ states)[:, 0]


def output_noise(synthesis, frequency_hz, unit_hz, shared, own, units=None, copies=None, gm=None, poles=None,
                 boost=True):
    """Output noise current density in A^2/Hz at each frequency in Hz, with s = 1 at unit_hz.

    shared and own are each a pair (a, b) of a + b/f or a Spectrum at one unit copy, for
    every OTA, or a list of one per OTA; units is a Copies of unit devices, as unit_counts
    takes it."""
    order = synthesis.order
    shared = _sources(shared, order, "shared")
    own = _sources(own, order, "own")
    taps = _noise_copies(synthesis, units, copies, boost)
    frequency = _frequencies(frequency_hz)
    nodes = node_transfer(synthesis, frequency, unit_hz, copies, gm, poles, boost)

    # the output sum takes a current as it comes
    transfer = np.column_stack((np.ones(len(frequency)), nodes))

    # shared parts add in amplitude, own parts in power
    coherent = np.zeros((len(frequency), order), complex)
    independent = np.zeros((len(frequency), order))
    for k, target, gain, count in taps:
        coherent[:, k - 1] += gain * transfer[:, target]
        independent[:, k - 1] += gain**2 / count * np.abs(transfer[:, target]) ** 2

    shared_density = _source_densities(shared, frequency, "shared")
    own_density = _source_densities(own, frequency, "own")
    return np.sum(shared_density * np.abs(coherent) ** 2 + own_density * independent, axis=1)


def noise_band(synthesis, unit_hz, copies=None, gm=None, poles=None):
    """NOISE_START_HZ and the boost-off cut-off fc, in Hz: the band of the integrated noise."""
    unit_hz = _positive(unit_hz, "unit_hz")
    fc = cut_off(synthesis, copies, gm, poles) * unit_hz
    if not fc > NOISE_START_HZ:
        raise ModelError(f"the cut-off is {fc:g} Hz, not above the {NOISE_START_HZ:g} Hz where the noise band starts")
    return NOISE_START_HZ, fc


def rms_noise(synthesis, unit_hz, shared, own, units=None, copies=None, gm=None, poles=None, boost=True):
    """The rms output noise current in A from 1 Hz to the boost-off cut-off, as output_noise takes its sources."""
    low, high = noise_band(synthesis, unit_hz, copies, gm, poles)
    points = math.ceil(NOISE_POINTS_PER_DECADE * math.log10(high / low)) + 1
    frequency = np.geomspace(low, high, points)
    density = output_noise(synthesis, frequency, unit_hz, shared, own, units, copies, gm, poles, boost)
    return math.sqrt(simpson(density * frequency, x=np.log(frequency)))


def dc_gain(synthesis, copies=None, gm=None, poles=None, boost=True):
    """I_out / I_in at DC."""
    a, b, c, d = state_space(synthesis, copies, gm, poles, boost)
    return float(c[-1] @ np.linalg.solve(-a, b[:, 0]) + d[-1, 0])


def full_scale_rms(synthesis, peak_a, copies=None, gm=None, poles=None, boost=True):
    """The rms output current in A of a low-frequency tone of peak input current peak_a."""
    peak_a = _positive(peak_a, "the full-scale peak input current")
    return abs(dc_gain(synthesis, copies, gm, poles, boost)) * peak_a / math.sqrt(2)


def dynamic_range_db(signal_rms, noise_rms):
    """20 log10 of the rms signal over the rms noise."""
    signal_rms = _positive(signal_rms, "the rms signal")
    noise_rms = _positive(noise_rms, "the rms noise")
    return 20 * math.log10(signal_rms / noise_rms)
