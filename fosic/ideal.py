"""The ideal response of the FLF structure, and an ngspice netlist of it with ideal elements."""

import math
import numbers
from pathlib import Path

import numpy as np
import sympy

from . import measure, model, ngspice, noise

s = sympy.Symbol("s")

# Sweep of the netlist's control block, in units of unit_hz, and the file it writes
SWEEP = (1e-3, 10.0)
POINTS_PER_DECADE = 40
OUTPUT = "ideal_ac.txt"

# The integrator nodes have no DC path, so each has a resistor of SHUNT_GAIN / gm to ground
# for the operating point; it limits every integrator's DC gain to SHUNT_GAIN.
SHUNT_GAIN = 1e9

# Noise deck: its sweep, ending on fc, and the files it writes
NOISE_POINTS_PER_DECADE = 100
NOISE_SPECTRUM = "ideal_noise_spectrum.txt"
NOISE_TOTAL = "ideal_noise_total.txt"

# Noise check: the netlist's unit Gm
CHECK_GM = 1e-6

# ngspice's Boltzmann constant, and the deck's temperature in C and in K
BOLTZMANN = 1.38064852e-23
TEMPERATURE_C = 27.0
TEMPERATURE_K = TEMPERATURE_C + 273.15


class CheckError(Exception):
    """A noise check whose ngspice run cannot be made or read."""


def transfer(result, shunt=0):
    """I_out / I_in of the structure, in the normalised s, solved from its node equations.

    shunt is a conductance from every integrator node to ground, in units of the unit Gm."""
    # exact values of the floats, since cancel cannot find the common factors of float polynomials
    tau = [sympy.Rational(value) for value in result.tau]
    feedback = [sympy.Rational(value) for value in result.feedback]
    shunt = sympy.Rational(shunt)

    # node equations for a unit input current
    nodes = sympy.symbols(f"v1:{result.order + 1}")
    returned = sum(weight * node for weight, node in zip(feedback, nodes))
    equations = [(tau[0] * s + shunt) * nodes[0] - (1 - returned)]
    for k in range(1, result.order):
        equations.append((tau[k] * s + shunt) * nodes[k] - nodes[k - 1])
    (solution,) = sympy.linsolve(equations, nodes)

    output = sum(sympy.Rational(weight) * (1 if k == 0 else solution[k - 1])
                 for k, weight in result.beta.items())
    numerator, denominator = (sympy.Poly(part, s) for part in sympy.fraction(sympy.cancel(output)))

    # scaled to a unit constant term of the denominator, as in the synthesis
    constant = denominator.coeff_monomial(1)
    return (numerator / constant).as_expr().evalf() / (denominator / constant).as_expr().evalf()


def evaluate(expression, points):
    """An expression in s at the complex frequencies points, as a numpy array."""
    points = np.asarray(points, dtype=complex)
    function = sympy.lambdify(s, expression, "numpy")
    # a constant expression gives a scalar
    return np.asarray(function(points), dtype=complex) * np.ones_like(points)


def _positive(value, name, unit):
    if isinstance(value, bool) or not isinstance(value, numbers.Real) or not 0 < value < math.inf:
        raise ValueError(f"{name} must be a positive, finite number of {unit}, not {value!r}")
    return float(value)


def _number(value):
    return f"{value:.10g}"


def _structure(result, unit_hz, gm, sensed=None, shunt_noise=""):
    """Element lines of the structure, OTA k's copies sensing node sensed[k - 1] (n1 to nn if left out)."""
    capacitance = [tau * gm / (2 * math.pi * unit_hz) for tau in result.tau]
    shunt = SHUNT_GAIN / gm
    if not all(0 < value < math.inf for value in capacitance + [shunt]):
        raise ValueError(f"gm = {gm:g} S at unit_hz = {unit_hz:g} Hz gives capacitances or shunts "
                         "outside the floating-point range")
    order = result.order
    sensed = sensed or [f"n{k}" for k in range(1, order + 1)]

    lines = ["* input current, sensed into node 1",
             "Iin 0 in dc 0 ac 1",
             "Vin in n1 0",
             "",
             "* integrator nodes and forward copies"]
    for k in range(1, order + 1):
        lines.append(f"C{k} n{k} 0 {_number(capacitance[k - 1])}")
        lines.append(f"Rshunt{k} n{k} 0 {_number(shunt)}{shunt_noise}")
        if k < order:
            lines.append(f"Gforward{k} 0 n{k + 1} {sensed[k - 1]} 0 {_number(gm)}")

    lines += ["", "* feedback copies, out of node 1"]
    for k, weight in enumerate(result.feedback, start=1):
        lines.append(f"Gfeedback{k} n1 0 {sensed[k - 1]} 0 {_number(weight * gm)}")

    lines += ["", "* output copies into the output node, held at 0 V by Vout"]
    for k, weight in result.beta.items():
        if k == 0:
            lines.append(f"Finput 0 out Vin {_number(weight)}")
        else:
            lines.append(f"Goutput{k} 0 out {sensed[k - 1]} 0 {_number(weight * gm)}")
    lines.append("Vout out 0 0")
    return lines


def netlist(result, unit_hz, gm, source):
    """An ngspice deck of the structure with ideal VCCS integrators, s = 1 standing for unit_hz.

    Its control block writes the output current over SWEEP to OUTPUT."""
    unit_hz = _positive(unit_hz, "unit_hz", "Hz")
    gm = _positive(gm, "gm", "S")
    lines = [f"* Ideal FLF filter of order {result.order}, generated by Fosic from {source}; do not edit",
             f"* s = 1 stands for {_number(unit_hz)} Hz, unit Gm {_number(gm)} S",
             "",
             ngspice.options(),
             ""]
    lines += _structure(result, unit_hz, gm)

    low, high = (bound * unit_hz for bound in SWEEP)
    lines += ["",
              ".control",
              "set num_threads=1",
              f"ac dec {POINTS_PER_DECADE} {_number(low)} {_number(high)}",
              f"wrdata {OUTPUT} i(vout)",
              ".endc",
              "",
              ".end"]
    return "\n".join(lines) + "\n"


def read_ac(path):
    """Frequency in Hz and the complex output current from the deck's wrdata file."""
    table = measure.read_table(path, 3)
    if len(table) < 2 or not np.all(np.diff(table[:, 0]) > 0):
        raise measure.MeasureError(f"{Path(path).name}: the frequencies do not rise")
    return table[:, 0], table[:, 1] + 1j * table[:, 2]


def _noise_resistor(name, node, density, gm):
    """A resistor of 1/gm from node to ground whose noise voltage times gm has the density a + b/f.

    Returns its line and the line of its flicker model, None without flicker."""
    white, flicker = density
    # the resistor sits at the temperature at which its thermal noise current, 4 k T gm, is a;
    # af = 0 makes its 1/f current density kf/f whatever its DC current
    kelvin = white / (4 * BOLTZMANN * gm)
    line = f"R{name} {node} 0 {_number(1 / gm)}"
    if flicker:
        line += f" flicker{name}"
    line += f" dtemp={kelvin - TEMPERATURE_K:.15g}"
    flicker_model = f".model flicker{name} r kf={flicker:.15g} af=0" if flicker else None
    return line, flicker_model


def noise_netlist(result, unit_hz, gm, source, shared, own, units=None):
    """An ngspice deck of the structure with the OTAs' noise currents, as model.output_noise takes them.

    OTA k's shared noise is one resistor's noise voltage, added to the voltage that all of
    OTA k's copies sense, so it reaches every copy through that copy's own VCCS. Each copy's
    own noise is a resistor of its own, whose voltage drives a VCCS into the copy's target
    with gm |g| / sqrt(u), g the copy's weight and u its units. The control block runs a
    noise analysis of the output current from 1 Hz to the boost-off cut-off fc, at
    NOISE_POINTS_PER_DECADE points a decade, and writes the spectrum to NOISE_SPECTRUM and
    the rms total to NOISE_TOTAL. The sweep ends on fc, so it starts up to a step below 1 Hz."""
    unit_hz = _positive(unit_hz, "unit_hz", "Hz")
    gm = _positive(gm, "gm", "S")
    order = result.order
    shared = model.densities(shared, order, "shared")
    own = model.densities(own, order, "own")
    units = model.unit_counts(result, units)
    low, high = model.noise_band(result, unit_hz)

    # shared noise
    sensed = [f"n{k}" for k in range(1, order + 1)]
    sources, flicker_models = [], []
    for k in range(1, order + 1):
        if not shared[k - 1].any():
            continue
        sensed[k - 1] = f"s{k}"
        line, flicker_model = _noise_resistor(f"shared{k}", f"x{k}", shared[k - 1], gm)
        sources += [line, f"Eshared{k} s{k} x{k} n{k} 0 1"]
        flicker_models.append(flicker_model)

    # own noise of each copy
    copies = [(k, f"forward{k}", f"0 n{k + 1}", 1.0, units.forward[k - 1]) for k in range(1, order)]
    copies += [(k, f"feedback{k}", "n1 0", weight, units.feedback[k - 1])
               for k, weight in enumerate(result.feedback, start=1)]
    copies += [(k, f"output{k}", "0 out", weight, units.output[k]) for k, weight in result.beta.items() if k != 0]
    own_lines = []
    for k, name, target, weight, count in copies:
        if not own[k - 1].any():
            continue
        line, flicker_model = _noise_resistor(f"own{name}", f"y{name}", own[k - 1], gm)
        own_lines += [line, f"Gown{name} {target} y{name} 0 {_number(gm * abs(weight) / math.sqrt(count))}"]
        flicker_models.append(flicker_model)

    steps = math.ceil(NOISE_POINTS_PER_DECADE * math.log10(high / low))
    start = high / 10 ** (steps / NOISE_POINTS_PER_DECADE)
    lines = [f"* Ideal FLF filter of order {order} with its OTAs' noise, generated by Fosic from {source}; "
             "do not edit",
             f"* s = 1 stands for {_number(unit_hz)} Hz, unit Gm {_number(gm)} S",
             "",
             f".options temp={_number(TEMPERATURE_C)} tnom={_number(TEMPERATURE_C)}",
             ngspice.options(),
             ""]
    lines += _structure(result, unit_hz, gm, sensed, " noisy=0")
    lines += ["", "* output current as a voltage, 1 V per A",
              "Hsense sense 0 Vout 1"]
    lines += ["", "* shared noise of OTA k, added to node k where its copies sense it"] + sources
    lines += ["", "* own noise of each copy, into the copy's target"] + own_lines
    lines += ["", "* flicker models"] + [line for line in flicker_models if line]
    lines += ["",
              ".control",
              "set num_threads=1",
              f"noise v(sense) Iin dec {NOISE_POINTS_PER_DECADE} {_number(start)} {_number(high)}",
              "setplot noise1",
              f"wrdata {NOISE_SPECTRUM} onoise_spectrum",
              "setplot noise2",
              f"wrdata {NOISE_TOTAL} onoise_total",
              ".endc",
              "",
              ".end"]
    return "\n".join(lines) + "\n"


def read_noise_spectrum(path):
    """Frequency in Hz and the output noise density in A^2/Hz from the noise deck's spectrum."""
    table = measure.read_table(path, 2)
    if len(table) < 2 or not np.all(np.diff(table[:, 0]) > 0):
        raise measure.MeasureError(f"{Path(path).name}: the frequencies do not rise")
    if not np.all(table[:, 1] >= 0):
        raise measure.MeasureError(f"{Path(path).name}: a noise density is negative")
    return table[:, 0], table[:, 1] ** 2


def read_noise_total(path):
    """The rms output noise current in A from the noise deck's total."""
    table = measure.read_table(path, 2)
    if table.shape[0] != 1:
        raise measure.MeasureError(f"{Path(path).name} has {table.shape[0]} lines, not one total")
    total = table[0, 1]
    if not total > 0:
        raise measure.MeasureError(f"{Path(path).name}: the total noise is {total:g}, it must be positive")
    return float(total)


def tabulated(pairs, order, name):
    """Each OTA's a + b/f sampled on the OTA noise sweep as a model.Spectrum, a zero pair as it is."""
    frequency = noise.sweep()
    return [model.Spectrum(frequency, white + flicker / frequency) if white or flicker else (white, flicker)
            for white, flicker in model.densities(pairs, order, name)]


def tabulated_noise_check_pct(result, unit_hz, shared, own, units, folder, gm=CHECK_GM, kit=None):
    """The model's rms output noise through tabulated spectra against an ngspice noise run of the
    ideal netlist with the same noise currents, in percent of the latter.

    shared and own are pairs (a, b) as noise_netlist takes them. ngspice gets them as a + b/f,
    and the model gets them sampled on the OTA noise sweep, the path by which the budget
    integrates the simulated spectra. The run is made in folder."""
    order = result.order
    shared_spectra = tabulated(shared, order, "shared")
    own_spectra = tabulated(own, order, "own")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)

    # an earlier run's files would pass for this one's
    for name in (NOISE_SPECTRUM, NOISE_TOTAL):
        (folder / name).unlink(missing_ok=True)
    (folder / ngspice.DECK).write_text(noise_netlist(result, unit_hz, gm, "the noise check", shared, own, units))
    try:
        ngspice.run(folder, ngspice.kit_folder(kit))
        simulated = read_noise_total(folder / NOISE_TOTAL)
    except (ngspice.RunError, measure.MeasureError) as error:
        raise CheckError(f"the noise check in {folder} gave no total: {error}") from None
    summed = model.rms_noise(result, unit_hz, shared_spectra, own_spectra, units, boost=True)
    return 100 * (summed - simulated) / simulated
