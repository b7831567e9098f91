"""Figures of the second review's cases on the normalised FLF model (Design review, Cases from the second review)."""

import numpy as np
import sympy

ORDER = 7

# reference response, s^0 first
DENOMINATOR = np.array([1, 3.176156, 4.676709, 4.255922, 2.554179, 1.095656, 0.291094, 0.055617])
NUMERATOR = np.array([-1.0, 0.0, 1.0])

MODULATION = 0.35
REPLICA_DRIVE_MV = 30.0
REPLICA_OFFSET_MV = 3.0


def time_constants(feedback):
    """tau_1..tau_n from b_j = F_(n-j) tau_(n-j+1)...tau_n, with F_0 = F_n = 1."""
    weights = np.concatenate(([1.0], feedback))
    products = [DENOMINATOR[j] / weights[ORDER - j] for j in range(ORDER + 1)]
    return np.array([products[ORDER - k + 1] / products[ORDER - k] for k in range(1, ORDER + 1)])


def state_model(feedback, gains=None):
    """Node voltages of the normalised structure: dV/dt = A V + B I_in."""
    gains = np.ones(ORDER) if gains is None else np.asarray(gains)
    tau = time_constants(feedback)
    matrix = np.zeros((ORDER, ORDER))
    matrix[0, :] = -feedback * gains / tau[0]
    for k in range(1, ORDER):
        matrix[k, k - 1] = gains[k - 1] / tau[k]
    source = np.zeros(ORDER)
    source[0] = 1 / tau[0]
    return matrix, source


def node_response(feedback, omega, gains=None):
    """V_k(j omega) / I_in for every node, one row per frequency."""
    matrix, source = state_model(feedback, gains)
    identity = np.eye(ORDER)
    return np.array([np.linalg.solve(1j * w * identity - matrix, source) for w in np.atleast_1d(omega)])


def output_response(feedback, output_weights, omega):
    """I_out / I_in with output weights on nodes 1..n."""
    return node_response(feedback, omega) @ output_weights


def cutoff(feedback, output_weights):
    """-3 dB frequency against the response at a thousandth of the cut-off, by bisection."""
    reference = abs(output_response(feedback, output_weights, 0.001)[0])
    low, high = 0.5, 2.0
    for _ in range(60):
        middle = (low + high) / 2
        if abs(output_response(feedback, output_weights, middle)[0]) > reference / np.sqrt(2):
            low = middle
        else:
            high = middle
    return (low + high) / 2


def group_delay_ripple(feedback, output_weights, fc):
    omega = np.linspace(fc / 100, fc, 4001)
    phase = np.unwrap(np.angle(output_response(feedback, output_weights, omega)))
    delay = -np.gradient(phase, omega)
    return (delay.max() - delay.min()) / delay.min()


def most_unstable_pole(feedback, gains):
    matrix, _ = state_model(feedback, gains)
    poles = np.linalg.eigvals(matrix)
    return poles[np.argmax(poles.real)]


def stability_edge(feedback, ota, low, high):
    """Gain of one OTA between low and high at which a pole pair crosses the jw axis."""
    def unstable(gain):
        gains = np.ones(ORDER)
        gains[ota - 1] = gain
        return most_unstable_pole(feedback, gains).real > 0

    if unstable(low) == unstable(high):
        return None
    for _ in range(60):
        middle = (low + high) / 2
        if unstable(middle) == unstable(low):
            low = middle
        else:
            high = middle
    return (low + high) / 2


def limiter_gain(amplitude):
    """Describing function of a hard limiter, amplitude in units of its limit."""
    inverse = 1 / amplitude
    return 2 / np.pi * (np.arcsin(inverse) + inverse * np.sqrt(1 - inverse**2))


def limiter_amplitude(gain):
    """Amplitude, in units of the limit, at which a hard limiter has this gain."""
    low, high = 1.0, 100.0
    for _ in range(60):
        middle = (low + high) / 2
        if limiter_gain(middle) > gain:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def overload_transient(feedback, omega, cycles, limit, clamp, period, settle=64, window=32, step=0.02):
    """Hard-limited OTAs, clamped nodes, a sine burst of unit amplitude, then zero input.

    Returns the peak node voltage over the last window periods of the settling time, in units
    of the limit, and the strongest frequency at node 5 in that window.
    """
    tau = time_constants(feedback)
    burst = cycles * 2 * np.pi / omega

    def slope(time, voltage):
        current = np.clip(voltage, -limit, limit)
        drive = np.sin(omega * time) if time < burst else 0.0
        change = np.empty(ORDER)
        change[0] = (drive - feedback @ current) / tau[0]
        change[1:] = current[:-1] / tau[1:]
        change[(voltage >= clamp) & (change > 0)] = 0
        change[(voltage <= -clamp) & (change < 0)] = 0
        return change

    # fixed-step RK4, since the limiter makes the slope discontinuous
    time, voltage = 0.0, np.zeros(ORDER)
    history = []
    for _ in range(int((burst + settle * period) / step)):
        k1 = slope(time, voltage)
        k2 = slope(time + step / 2, voltage + step / 2 * k1)
        k3 = slope(time + step / 2, voltage + step / 2 * k2)
        k4 = slope(time + step, voltage + step * k3)
        voltage = np.clip(voltage + step / 6 * (k1 + 2 * k2 + 2 * k3 + k4), -clamp, clamp)
        time += step
        history.append(voltage.copy())

    tail = np.array(history[-int(window * period / step):])
    spectrum = np.abs(np.fft.rfft(tail[:, 4] - tail[:, 4].mean()))
    frequencies = 2 * np.pi * np.fft.rfftfreq(len(tail), step)
    return np.abs(tail).max() / limit, frequencies[np.argmax(spectrum)]


def main():
    unit = np.ones(ORDER)
    tau = time_constants(unit)
    beta = np.zeros(ORDER)
    beta[4] = NUMERATOR[2] / DENOMINATOR[2]
    beta[6] = NUMERATOR[0] / DENOMINATOR[0]
    boost_off = np.zeros(ORDER)
    boost_off[6] = beta[6]
    fc = cutoff(unit, boost_off)

    # structure
    print("structure, unit feedback weights")
    print("  tau1..tau7      " + " ".join(f"{value:.5f}" for value in tau))
    print(f"  beta5, beta7    {beta[4]:+.6f} {beta[6]:+.0f}")
    print(f"  fc, boost off   {fc:.5f} rad/s")
    print(f"  ripple to fc    {100 * group_delay_ripple(unit, boost_off, fc):.2f} %")

    # case 1
    print()
    print("case 1: |Gm V_k / I_in| per output copy, unit weights")
    points = {"0.1 fc": 0.1 * fc, "fc": fc, "1.5 fc": 1.5 * fc}
    ratios = {name: np.abs(node_response(unit, omega)[0]) for name, omega in points.items()}
    passband = np.abs(node_response(unit, np.linspace(0, fc, 2001))).max(axis=0)
    interferer = np.abs(node_response(unit, np.linspace(0, 1.5 * fc, 3001))).max(axis=0)
    print("  OTA  " + "".join(f"{name:>9}" for name in points) + "  peak 0..fc  peak 0..1.5 fc")
    for k in range(ORDER):
        row = "".join(f"{ratios[name][k]:9.3f}" for name in points)
        print(f"  {k + 1:3d}  {row}  {passband[k]:10.3f}  {interferer[k]:14.3f}")
    print(f"  OTA 5 at fc:     ratio {ratios['fc'][4]:.3f}, modulation {MODULATION * ratios['fc'][4]:.3f}")
    print(f"  OTA 4 at 1.5 fc: ratio {ratios['1.5 fc'][3]:.3f}, modulation {MODULATION * ratios['1.5 fc'][3]:.3f}")
    print(f"  full scale lost to keep every OTA at {MODULATION}: "
          f"{20 * np.log10(passband.max()):.1f} dB to fc, {20 * np.log10(interferer.max()):.1f} dB to 1.5 fc")

    # case 2
    print()
    print("case 2: one OTA's Gm scaled, poles reach the jw axis")
    for ota in range(1, ORDER + 1):
        edges = [stability_edge(unit, ota, 0.05, 1.0), stability_edge(unit, ota, 1.0, 5.0)]
        text = []
        for edge in edges:
            if edge is None:
                text.append("none in range")
            else:
                gains = np.ones(ORDER)
                gains[ota - 1] = edge
                pole = most_unstable_pole(unit, gains)
                text.append(f"{edge:.4f} (poles at {abs(pole.imag) / fc:.3f} fc)")
        print(f"  OTA {ota}: below 1 {text[0]:32s} above 1 {text[1]}")
    edge = stability_edge(unit, 4, 0.05, 1.0)
    print(f"  OTA 4: b4..b7 multiplied by {1 / edge:.3f} at the lower edge")
    print(f"  hard limiter: gain {limiter_gain(1.6):.3f} at 1.6 x limit, "
          f"gain {edge:.3f} at {limiter_amplitude(edge):.2f} x limit")
    print("  20 cycles of full scale at 1.5 fc, then 64 cut-off periods at zero input,")
    print("  OTAs limited at the branch current, nodes clamped at a multiple of that limit")
    limit = 1 / MODULATION
    for clamp in (2, 3, 5):
        residue, frequency = overload_transient(unit, 1.5 * fc, 20, limit, clamp * limit, 2 * np.pi / fc)
        print(f"    clamp {clamp} x limit: peak node voltage {residue:.2f} x limit over the last 32 periods"
              + (f", node 5 oscillating at {frequency / fc:.2f} fc" if residue > 0.01 else ""))

    # case 3
    print()
    print("case 3: output weight with a free feedback weight")
    s = sympy.symbols("s")
    taus = sympy.symbols("tau1:8", positive=True)
    weights = list(sympy.symbols("F1:7", positive=True)) + [sympy.Integer(1)]
    beta5, beta7, a2, b2, current = sympy.symbols("beta5 beta7 a2 b2 I_in")
    nodes = sympy.symbols("V1:8")
    equations = [sympy.Eq(taus[0] * s * nodes[0], current - sum(w * v for w, v in zip(weights, nodes)))]
    equations += [sympy.Eq(taus[k] * s * nodes[k], nodes[k - 1]) for k in range(1, ORDER)]
    solution = sympy.solve(equations, nodes, dict=True)[0]
    top, bottom = sympy.fraction(sympy.together((beta5 * solution[nodes[4]] + beta7 * solution[nodes[6]]) / current))
    top = sympy.Poly(sympy.expand(top), s)
    bottom = sympy.Poly(sympy.expand(bottom), s)
    print(f"  N(s) = {top.as_expr()}")
    print(f"  s^2 term of D(s) = {bottom.coeff_monomial(s**2)}")
    weight = sympy.solve(sympy.Eq(top.coeff_monomial(s**2), a2), beta5)[0]
    weight = sympy.simplify(weight.subs(taus[5], b2 / (weights[4] * taus[6])))
    print(f"  beta5 = {weight}")
    for f5, scaled in ((1.0, False), (0.7, False), (0.7, True)):
        feedback = unit.copy()
        feedback[4] = f5
        boosted = beta.copy()
        if scaled:
            boosted[4] *= f5
        gain = abs(output_response(feedback, boosted, fc)[0]) / abs(output_response(feedback, boosted, 0.001)[0])
        ripple = group_delay_ripple(feedback, boosted, fc)
        formula = "F5 a2/b2" if scaled else "a2/b2"
        print(f"  F5 = {f5}, beta5 = {formula:9s} = {boosted[4]:.6f}: gain at fc {20 * np.log10(gain):+.2f} dB, "
              f"ripple to fc {100 * ripple:.2f} %")

    # case 4
    print()
    print("case 4: replica offset")
    factor = REPLICA_DRIVE_MV / (REPLICA_DRIVE_MV + REPLICA_OFFSET_MV)
    opposite = REPLICA_DRIVE_MV / (REPLICA_DRIVE_MV - REPLICA_OFFSET_MV)
    print(f"  V = {REPLICA_DRIVE_MV:.0f} mV, Vos = +{REPLICA_OFFSET_MV:.0f} mV: Gm x {factor:.4f} "
          f"({100 * (factor - 1):+.1f} %), 150 kHz end falls to {150 * factor:.1f} kHz")
    print(f"  V = {REPLICA_DRIVE_MV:.0f} mV, Vos = -{REPLICA_OFFSET_MV:.0f} mV: Gm x {opposite:.4f} "
          f"({100 * (opposite - 1):+.1f} %), 60 kHz end rises to {60 * opposite:.1f} kHz")
    print(f"  ends to reach without the offset: {150 / factor:.1f} kHz and {60 / opposite:.1f} kHz")


if __name__ == "__main__":
    main()
