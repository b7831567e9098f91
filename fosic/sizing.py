"""Sizing of the unit OTA from the gm/ID tables."""

import json
import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy import optimize

from . import measure, tables
from .design import MIN_WIDTH, OTA_ROLES
from .tables import TablesError

FILE = "sizing.json"

# Sizes are drawn on this grid, in um; a width or length is rounded up to it
GRID = 0.05

# The corner at which the devices are sized, and the corners of the tuning ends
SIZING_CORNER = "tt"
SLOW_CORNER = "ss_hot"
FAST_CORNER = "ff_cold"

# MR lengths tried between the design file's 'lengths', evenly in log L
MR_CANDIDATES = 25

# Fixed-point passes for the bias voltages that depend on each other, and bisection steps
BIAS_PASSES = 6
BISECTION_STEPS = 40

# The pair's MR current at one instant: Brent's root search to this part of the branch current,
# as fine as the bisection steps above, in at most this many steps
PAIR_TOLERANCE = 1e-12
PAIR_STEPS = 100

# Tone of the THD estimate, samples a period and the passes that set its amplitude
TONE_HZ = 10e3
TONE_SAMPLES = 32
TONE_PASSES = 4

# Samples a period of the describing function; a multiple of 4
DESCRIBING_SAMPLES = 64

# Follower currents searched for a target Gm, in A, and how often the top may step down by 30%
# to stay on the tables
SEARCHED_FOLLOWER = (0.1e-9, 2e-6)
SEARCH_RETREATS = 12

# Fits of the large-signal model: the least span of the MR's VSG and of the input current about
# their bias, the points across it, and the drain voltage at which the MR's forward current is read
FIT_SPAN = 0.5
FIT_ORDER = 6
VSG_FIT_SPAN = 0.6
FIT_POINTS = 25
SATURATED_MR_VDS = 1.5

# A role's drain-source voltage where the topology does not fix it, in V
SATURATION_VDS = 0.5


class SizingError(Exception):
    """A sizing that cannot be made or read."""


def _round_up(value):
    return round(math.ceil(value / GRID - 1e-9) * GRID, 4)


@dataclass(frozen=True)
class Corner:
    name: str
    vdd: float
    temp: float
    nmos: tables.Device
    pmos: tables.Device


def read_corners(limits_path, tables_folder):
    """Every corner of the specification with its supply and its two tables."""
    try:
        listed = tables.read_corners(limits_path)
    except TablesError as error:
        raise SizingError(str(error)) from None
    vdd = _supplies(limits_path)
    result = {}
    for corner in listed:
        try:
            nmos = tables.Device.load(tables_folder, "sg13_hv_nmos", corner)
            pmos = tables.Device.load(tables_folder, "sg13_hv_pmos", corner)
        except TablesError as error:
            raise SizingError(f"{error}; run fosic tables first") from None
        result[corner.name] = Corner(corner.name, vdd[corner.name], corner.temp, nmos, pmos)
    for name in (SIZING_CORNER, SLOW_CORNER, FAST_CORNER):
        if name not in result:
            raise SizingError(f"{limits_path}: the specification has no corner {name}")
    return result


def _supplies(limits_path):
    with open(limits_path, "rb") as handle:
        corners = tomllib.load(handle).get("corner", [])
    supplies = {}
    for corner in corners:
        if not isinstance(corner.get("vdd"), (int, float)):
            raise SizingError(f"{limits_path}: corner {corner.get('name')!r} has no vdd")
        supplies[corner["name"]] = float(corner["vdd"])
    return supplies


# Sizes at the sizing corner

def size_devices(design, corner):
    """W and L of every role, and the bias voltages that the sizing assumed."""
    ota = design["ota"]
    bias = design["bias"]
    branch = ota["branch_ua"] * 1e-6
    unit = branch / 2
    follower = ota["nominal_follower_na"] * 1e-9
    vdd, vcm = corner.vdd, bias["vcm"]
    vcn, vcp = bias["vcn"], vdd - bias["vcp_below_vdd"]
    nmos, pmos = corner.nmos, corner.pmos
    sizes = {}

    def fixed(role):
        sizes[role] = {"w": ota[role]["w"], "l": ota[role]["l"]}

    for role in ("follower", "switch_n", "switch_p"):
        fixed(role)

    # triode degeneration, gate at the rail
    def resistor(role, table, current):
        choice = ota[role]
        length = table.length_for_current(current, choice["w"], vdd, choice["drop_v"], 0.0)
        sizes[role] = {"w": choice["w"], "l": _round_up(length)}

    resistor("n_degeneration", nmos, unit)
    resistor("tail_degeneration", pmos, branch)
    sizes["p_degeneration"] = dict(sizes["tail_degeneration"])
    drop_n = ota["n_degeneration"]["drop_v"]
    drop_p = ota["tail_degeneration"]["drop_v"]

    def saturated(role, table, current, vds, vsb):
        choice = ota[role]
        width = table.width(choice["gm_id"], choice["l"], current, vds, vsb)
        sizes[role] = {"w": max(_round_up(width), MIN_WIDTH), "l": choice["l"]}

    # NMOS side: the mirror unit and the cascode hold each other's drain voltages
    cascode_source = vcn - 0.8
    for _ in range(BIAS_PASSES):
        mirror_vds = max(cascode_source - drop_n, 0.05)
        saturated("n_mirror", nmos, unit, mirror_vds, drop_n)
        mirror = sizes["n_mirror"]
        diode = drop_n + nmos.vgs_for_current(unit, mirror["w"], mirror["l"], mirror_vds, drop_n)
        saturated("n_cascode", nmos, branch, max(diode - cascode_source, 0.05), cascode_source)
        cascode = sizes["n_cascode"]
        cascode_source = vcn - nmos.vgs_for_current(branch, cascode["w"], cascode["l"],
                                                    max(diode - cascode_source, 0.05), cascode_source)

    # PMOS side: input device, tail and the output sources, which copy the tail
    pair_source = vcm + 0.65
    for _ in range(BIAS_PASSES):
        saturated("input", pmos, branch, pair_source - diode, 0.0)
        size = sizes["input"]
        pair_source = vcm + pmos.vgs_for_current(branch, size["w"], size["l"], pair_source - diode, 0.0)
    saturated("tail", pmos, branch, vdd - drop_p - pair_source, drop_p)
    sizes["p_mirror"] = dict(sizes["tail"])
    tail_vsg = pmos.vgs_for_current(branch, sizes["tail"]["w"], sizes["tail"]["l"],
                                    vdd - drop_p - pair_source, drop_p)
    gate_bias = vdd - drop_p - tail_vsg

    # PMOS cascode, its source above vcp by its own VSG
    top_cascode = vcp + 1.2
    for _ in range(BIAS_PASSES):
        saturated("p_cascode", pmos, branch, max(top_cascode - vcm, 0.05), vdd - top_cascode)
        size = sizes["p_cascode"]
        top_cascode = vcp + pmos.vgs_for_current(branch, size["w"], size["l"], max(top_cascode - vcm, 0.05),
                                                 vdd - top_cascode)

    # follower sink, at the nominal follower current
    gate_node = vcm - nmos.vgs_for_current(follower, sizes["follower"]["w"], sizes["follower"]["l"],
                                           vdd - vcm + 0.8, vcm - 0.8)
    saturated("follower_sink", nmos, follower, gate_node, 0.0)

    assumed = {"vd_v": diode, "vc_v": cascode_source, "vs_v": pair_source, "vbp_v": gate_bias, "vp_v": top_cascode}
    return sizes, assumed


# The OTA at a corner

class Operating:
    """Operating point and transconductance of the sized OTA at one corner, outputs at vcm."""

    def __init__(self, design, sizes, corner):
        self.design, self.sizes, self.corner = design, sizes, corner
        ota = design["ota"]
        self.branch = ota["branch_ua"] * 1e-6
        self.vcm = design["bias"]["vcm"]
        self.vdd = corner.vdd
        self.segments = ota["segments"]
        self._follower_vgs = {}

        # NMOS diode at the input drains, then the input device at the branch current
        nmos = corner.nmos
        drop_n = self._drop(nmos, "n_degeneration", self.branch / 2, corner.vdd)
        mirror = sizes["n_mirror"]
        self.diode = drop_n + nmos.vgs_for_current(self.branch / 2, mirror["w"], mirror["l"], SATURATION_VDS, drop_n)
        self.input_vsg = self._input_vsg(self.branch)
        self.pair_source = self.vcm + self.input_vsg
        size = sizes["input"]
        point = corner.pmos.at(size["w"], size["l"], self.input_vsg, self.pair_source - self.diode, 0.0)
        self.input_gm = point["gm"] * size["w"]

    def _drop(self, table, role, current, gate):
        size = self.sizes[role]
        low, high = 1e-3, 1.5
        for _ in range(BISECTION_STEPS):
            middle = (low + high) / 2
            if table.current(size["w"], size["l"], gate, middle, 0.0) < current:
                low = middle
            else:
                high = middle
        return (low + high) / 2

    def _input_vsg(self, current):
        """VSG of an input device; its drain sits at the diode node, and its VSD follows VSG."""
        size = self.sizes["input"]
        vsg = 0.6
        for _ in range(BIAS_PASSES):
            vsg = self.corner.pmos.vgs_for_current(current, size["w"], size["l"],
                                                   max(self.vcm + vsg - self.diode, 0.05), 0.0)
        return vsg

    def follower_vgs(self, current):
        """VGS of the follower at its current, its source at the MR gate node."""
        if current not in self._follower_vgs:
            size = self.sizes["follower"]
            node = self.vcm - 0.8
            for _ in range(BIAS_PASSES):
                vgs = self.corner.nmos.vgs_for_current(current, size["w"], size["l"], self.vdd - node, node)
                node = self.vcm - vgs
            self._follower_vgs[current] = vgs
        return self._follower_vgs[current]

    def half_conductance(self, follower):
        size = self.sizes["mr"]
        vsg = self.input_vsg + self.follower_vgs(follower)
        return self.corner.pmos.channel_conductance(size["w"], size["l"], vsg, self.vdd - self.pair_source)

    def gm(self, code, follower):
        """(i(o1p) - i(o1n)) / (v(inp) - v(inn)) at zero input."""
        resistance = 1 / (2 * self.half_conductance(follower) * (1 + code))
        return 2 / (resistance + 2 / self.input_gm)

    def follower_for_gm(self, code, target, low, high):
        """The follower current at which the code gives the target Gm, in log-spaced bisection."""
        # a follower current so high that the MR gate node would fall below vss is off the tables
        for _ in range(SEARCH_RETREATS):
            try:
                top = self.gm(code, high)
                break
            except TablesError:
                high *= 0.7
        else:
            return None
        if not self.gm(code, low) <= target <= top:
            return None
        low, high = math.log(low), math.log(high)
        for _ in range(BISECTION_STEPS):
            middle = (low + high) / 2
            if self.gm(code, math.exp(middle)) < target:
                low = middle
            else:
                high = middle
        return math.exp((low + high) / 2)

    # Large signal

    # The large-signal model must be smooth: a kink of the tables' straight-line interpolation
    # within the swing reads as distortion. So each MR half is the difference of its forward and
    # reverse currents, F(VSG at one end) - F(VSG at the other), with log F a polynomial fitted to
    # the table's saturation current around the bias, and each input device's VSG a polynomial
    # in log I.

    def _forward_fit(self):
        if not hasattr(self, "_forward"):
            size = self.sizes["mr"]
            vsg = self.input_vsg + self.follower_vgs(self._large_signal_follower)
            vsb = self.vdd - self.pair_source
            span = max(FIT_SPAN, 1.2 * self._large_signal_amplitude)
            gates = vsg + np.linspace(-span, span, FIT_POINTS)
            bulks = vsb + np.array([-0.1, 0.0, 0.1])
            rows, values = [], []
            for gate in gates:
                for bulk in bulks:
                    rows.append(self._terms(gate - vsg, bulk - vsb))
                    values.append(math.log(self.corner.pmos.current(size["w"], size["l"], gate, SATURATED_MR_VDS, bulk)))
            self._forward = (vsg, vsb, np.linalg.lstsq(np.array(rows), np.array(values), rcond=None)[0])
        return self._forward

    @staticmethod
    def _terms(gate, bulk):
        powers = [gate ** order for order in range(FIT_ORDER + 1)]
        return powers + [bulk * power for power in powers[:3]]

    def _forward_current(self, vsg, vsb):
        centre, bulk, fit = self._forward_fit()
        return math.exp(float(np.dot(fit, self._terms(vsg - centre, vsb - bulk))))

    def _half_current(self, end_a, end_b, gate, forward=None):
        """Current of one MR half from end a to end b."""
        forward = forward or self._forward_current
        return forward(end_a - gate, self.vdd - end_a) - forward(end_b - gate, self.vdd - end_b)

    def _pair_current(self, signal, gates, code, clip=False, forward=None):
        """The MR current i at one instant, from s_a to s_b, by a root search over -branch to +branch.

        With clip, a signal that would drive i past that range turns one input device off, and i is
        the whole branch current. The MR's forward current comes from the fit unless given."""
        inp, inn = self.vcm + signal / 2, self.vcm - signal / 2
        gate_p, gate_n = gates

        def mismatch(current):
            source_a = inp + self._vsg_curve(self.branch - current)
            source_b = inn + self._vsg_curve(self.branch + current)
            flow = (self._half_current(source_a, source_b, gate_p, forward)
                    + self._half_current(source_a, source_b, gate_n, forward))
            return (1 + code) * flow - current

        low, high = -0.999 * self.branch, 0.999 * self.branch
        above, below = mismatch(high) > 0, mismatch(low) < 0
        if clip and above != below:
            return self.branch if above else -self.branch
        if above or below:
            raise SizingError(f"at {self.corner.name} the pair leaves its linear range at {signal:g} V")
        current, result = optimize.brentq(mismatch, low, high, xtol=PAIR_TOLERANCE * self.branch,
                                          maxiter=PAIR_STEPS, full_output=True, disp=False)
        if not result.converged:
            raise SizingError(f"at {self.corner.name} the pair's current at {signal:g} V is not found in "
                              f"{PAIR_STEPS} steps")
        return float(current)

    def _vsg_curve(self, current):
        if not hasattr(self, "_vsg_fit"):
            currents = np.linspace(1 - VSG_FIT_SPAN, 1 + VSG_FIT_SPAN, FIT_POINTS) * self.branch
            voltages = [self._input_vsg(value) for value in currents]
            self._vsg_fit = np.polynomial.polynomial.polyfit(np.log(currents / self.branch), voltages, 3)
        return float(np.polynomial.polynomial.polyval(math.log(current / self.branch), self._vsg_fit))

    def follower_gain(self, follower):
        """Small-signal gain of a follower, gm / (gm + gmb + gds), its bulk at vss."""
        size = self.sizes["follower"]
        vgs = self.follower_vgs(follower)
        node = self.vcm - vgs
        point = self.corner.nmos.at(size["w"], size["l"], vgs, self.vdd - node, node)
        return point["gm"] / (point["gm"] + point["gmb"] + point["gds"])

    def follower_pole_hz(self, code, follower):
        """Pole of a follower with the MR gates that it drives at this code."""
        size, mr = self.sizes["follower"], self.sizes["mr"]
        vgs = self.follower_vgs(follower)
        node = self.vcm - vgs
        gm = self.corner.nmos.at(size["w"], size["l"], vgs, self.vdd - node, node)["gm"] * size["w"]
        halves = 2 * (1 + code)
        vsg = self.input_vsg + vgs
        gate = self.corner.pmos.at(mr["w"], mr["l"], vsg, 0.0, self.vdd - self.pair_source)["cgg"] * mr["w"]
        return gm / (2 * math.pi * halves * gate), halves * gate

    def thd(self, code, follower, modulation):
        """THD estimate of the output pair for a tone that modulates it to 'modulation', with each
        MR gate lagging the input through its follower's pole. Returns THD in percent, the input
        amplitude and the follower's slew ratio (its current over the peak charging current)."""
        pole, capacitance = self.follower_pole_hz(code, follower)
        lag = 1 / (1 + 1j * TONE_HZ / pole)
        self._large_signal_follower = follower
        gain = self.follower_gain(follower)
        phase = 2 * math.pi * np.arange(TONE_SAMPLES) / TONE_SAMPLES
        rest = self.vcm - self.follower_vgs(follower)
        target = modulation * self.branch
        amplitude = 2 * target / self.gm(code, follower)
        for _ in range(TONE_PASSES):
            # the MR's VSG swings by up to the input amplitude, so the fit must span it
            self._large_signal_amplitude = amplitude
            self.__dict__.pop("_forward", None)
            currents = []
            for angle in phase:
                signal = amplitude * math.sin(angle)
                swing = amplitude / 2 * gain * abs(lag) * math.sin(angle + np.angle(lag))
                currents.append(self._pair_current(signal, (rest + swing, rest - swing), code))
            currents = np.array(currents)
            amplitude *= 2 * target / (currents.max() - currents.min())
        periods = np.tile(currents, 2)
        samples = np.append(periods, currents[0])
        time = np.arange(len(samples)) / (TONE_SAMPLES * TONE_HZ)
        thd = measure.thd_percent(measure.harmonics(time, samples, TONE_HZ))
        slew = follower / (capacitance * 2 * math.pi * TONE_HZ * amplitude / 2)
        return thd, amplitude, slew

    def _table_forward(self, vsg, vsb):
        """The MR's forward current read from the tables, with VSG and VSB held on their grid."""
        size = self.sizes["mr"]
        axes = self.corner.pmos.tables[0].axes
        vsg = min(max(vsg, axes["vgs"][0]), axes["vgs"][-1])
        vsb = min(max(vsb, axes["vsb"][0]), axes["vsb"][-1])
        return self.corner.pmos.current(size["w"], size["l"], vsg, SATURATED_MR_VDS, vsb)

    def describing(self, code, follower, amplitude):
        """Describing-function gain of the output pair for a sine of this peak differential input,
        in V, over the small-signal Gm, and the peak modulation that the sine drives. The MR gates
        follow the input through the followers without lag, and an input device that turns off
        clips i at the branch current."""
        if isinstance(amplitude, bool) or not 0 < amplitude < math.inf:
            raise SizingError(f"a describing function needs a positive, finite amplitude, not {amplitude!r}")

        # The fit of thd() cannot serve here: it would have to span the swing up to the clip, and
        # over that span it misreads the slope at the bias by a third or more. The tables serve
        # instead, since their kinks hardly move a fundamental. Past the clip the ends of an MR half
        # leave the grid, the reverse end where the device is off, so they are held on its edge.
        gain = self.follower_gain(follower)
        rest = self.vcm - self.follower_vgs(follower)
        quarter = DESCRIBING_SAMPLES // 4
        rising = []
        for index in range(quarter + 1):
            signal = amplitude * math.sin(2 * math.pi * index / DESCRIBING_SAMPLES)
            swing = signal / 2 * gain
            rising.append(self._pair_current(signal, (rest + swing, rest - swing), code, clip=True,
                                             forward=self._table_forward))

        # the pair is odd and has no memory, so the first quarter gives the period
        half = np.array(rising + rising[-2::-1])
        currents = np.concatenate((half, -half[1:-1]))
        phase = 2 * math.pi * np.arange(DESCRIBING_SAMPLES) / DESCRIBING_SAMPLES

        # i is half the differential output current, so a linear pair gives gm * amplitude / 2
        fundamental = 2 * float(np.mean(currents * np.sin(phase)))
        linear = self.gm(code, follower) * amplitude / 2
        return fundamental / linear, float(np.abs(currents).max()) / self.branch


# The sizing

def read_targets(config_path):
    """The Gm range that the OTA's rows ask for, from the project's signoff configuration."""
    try:
        with open(config_path, "rb") as handle:
            rows = {row.get("name"): row for row in tomllib.load(handle).get("spec", [])}
    except (OSError, ValueError) as error:
        raise SizingError(f"{config_path}: cannot read the OTA's rows ({error})") from None
    try:
        return {"gm_min_us": float(rows["ota_gm_min_us"]["max"]), "gm_max_us": float(rows["ota_gm_max_us"]["min"])}
    except (KeyError, TypeError, ValueError):
        raise SizingError(f"{config_path}: rows ota_gm_min_us (max) and ota_gm_max_us (min) are needed") from None


def requirement(name, corner, setting, value, limit, sense):
    """One requirement of the sizing; its margin is the factor by which it holds, below 1 where it fails."""
    if sense not in ("at least", "at most"):
        raise SizingError(f"a requirement is 'at least' or 'at most', not {sense!r}")
    if not (value > 0 and limit > 0):
        raise SizingError(f"{name}: a value of {value!r} against a limit of {limit!r}")
    margin = value / limit if sense == "at least" else limit / value
    return {"name": name, "corner": corner, "setting": setting, "value": value, "limit": limit,
            "sense": sense, "holds": margin >= 1, "margin": margin}


def best_trial(trials):
    """The trial whose worst requirement holds by the largest factor; the first of equals."""
    if not trials:
        raise SizingError("no MR length to try")
    return max(trials, key=lambda trial: min(item["margin"] for item in trial[1]))


def size(design, corners, targets):
    """The sizing record: W and L of every role, and the report of every corner."""
    ota = design["ota"]
    low, high = (value * 1e-9 for value in ota["follower_range_na"])
    top_code = 2 ** 2 - 1
    sizes, assumed = size_devices(design, corners[SIZING_CORNER])

    # MR length: the candidate whose follower currents for both ends sit furthest inside the range
    mr = ota["mr"]
    shortest, longest = mr["lengths"]
    candidates = sorted({_round_up(shortest * (longest / shortest) ** (index / (MR_CANDIDATES - 1)))
                         for index in range(MR_CANDIDATES)})
    trials = []
    for length in candidates:
        sizes["mr"] = {"w": mr["w"], "l": length}
        trials.append((length, [_end_requirement("gm_max_us", design, sizes, corners[SLOW_CORNER], top_code, high,
                                                 targets["gm_max_us"], "at least"),
                                _end_requirement("gm_min_us", design, sizes, corners[FAST_CORNER], 0, low,
                                                 targets["gm_min_us"], "at most")]))
    length, requirements = best_trial(trials)
    sizes["mr"] = {"w": mr["w"], "l": length}

    # a corner whose operating point leaves the tables is reported with its reason
    report = {}
    for name, corner in corners.items():
        try:
            report[name] = corner_report(design, sizes, corner, targets)
        except (SizingError, TablesError) as error:
            report[name] = {"vdd_v": corner.vdd, "stopped": str(error)}

    return {"devices": {role: sizes[role] for role in OTA_ROLES}, "assumed_v": assumed,
            "requirements": requirements, "corners": report}


def _end_requirement(name, design, sizes, corner, code, follower, target, sense):
    """A tuning end's requirement; one whose operating point leaves the tables holds by a factor 0."""
    setting = f"code {code}, {follower * 1e9:g} nA"
    try:
        value = Operating(design, sizes, corner).gm(code, follower) * 1e6
    except (SizingError, TablesError) as error:
        return {"name": name, "corner": corner.name, "setting": setting, "value": None, "limit": target,
                "sense": sense, "holds": False, "margin": 0.0, "stopped": str(error)}
    return requirement(name, corner.name, setting, value, target, sense)


def corner_report(design, sizes, corner, targets):
    """Gm at the tuning ends, the follower currents that the targets need and the THD estimate at
    one corner. A figure whose operating point leaves the tables is None, with its reason in 'why'."""
    ota = design["ota"]
    low, high = (value * 1e-9 for value in ota["follower_range_na"])
    top_code = 2 ** 2 - 1
    point = Operating(design, sizes, corner)
    entry = {"vdd_v": corner.vdd, "follower_range_na": list(ota["follower_range_na"]),
             "input_gm_us": point.input_gm * 1e6}
    why = {}

    def attempt(key, function):
        try:
            entry[key] = function()
        except (SizingError, TablesError) as error:
            entry[key] = None
            why[key] = str(error)

    def follower(code, target):
        found = point.follower_for_gm(code, target * 1e-6, *SEARCHED_FOLLOWER)
        return found * 1e9 if found else None

    attempt("gm_min_us", lambda: point.gm(0, low) * 1e6)
    attempt("gm_max_us", lambda: point.gm(top_code, high) * 1e6)
    attempt("gm_nominal_us", lambda: point.gm(ota["nominal_code"], ota["nominal_follower_na"] * 1e-9) * 1e6)
    attempt("follower_for_gm_max_na", lambda: follower(top_code, targets["gm_max_us"]))
    attempt("follower_for_gm_min_na", lambda: follower(0, targets["gm_min_us"]))
    for end, (code, current) in {"low": (0, low), "top": (top_code, high)}.items():
        attempt(f"follower_pole_{end}_khz", lambda: point.follower_pole_hz(code, current)[0] * 1e-3)
        try:
            thd, amplitude, slew = point.thd(code, current, ota["full_scale_modulation"])
        except (SizingError, TablesError) as error:
            # a full scale that drives the pair off its tables has no estimate, and says why
            entry[f"thd_{end}_pct"] = entry[f"input_{end}_mv"] = entry[f"follower_slew_{end}"] = None
            entry[f"thd_{end}_why"] = str(error)
            continue
        entry[f"thd_{end}_pct"] = thd
        entry[f"input_{end}_mv"] = amplitude * 1e3
        entry[f"follower_slew_{end}"] = slew
    if why:
        entry["why"] = why
    return entry


def write(record, path, source):
    record = {"note": f"Generated by fosic size from {source}; do not edit", **record}
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(record, indent=2) + "\n")


def read_devices(path):
    """W and L of every role from a sizing file."""
    path = Path(path)
    try:
        record = json.loads(path.read_text())
    except FileNotFoundError:
        raise SizingError(f"{path}: no sizing; run fosic size first") from None
    except (OSError, UnicodeDecodeError, ValueError) as error:
        raise SizingError(f"{path}: cannot read the sizing ({error})") from None
    devices = record.get("devices") if isinstance(record, dict) else None
    if not isinstance(devices, dict):
        raise SizingError(f"{path}: the sizing holds no 'devices' table")
    return devices


def report_lines(record):
    """The sizing report, a line per corner and one per requirement."""
    lines = [f"{'corner':<8} {'Gm min':>8} {'Gm max':>8} {'Gm nom':>8} {'THD low':>8} {'THD top':>8} "
             f"{'pole low':>9} {'slew low':>9}",
             f"{'':<8} {'uS':>8} {'uS':>8} {'uS':>8} {'%':>8} {'%':>8} {'kHz':>9} {'':>9}"]
    def cell(value, width, digits):
        return f"{'none':>{width}}" if value is None else f"{value:>{width}.{digits}g}"

    for name, entry in record["corners"].items():
        if "stopped" in entry:
            lines.append(f"{name:<8} stopped: {entry['stopped']}")
            continue
        lines.append(f"{name:<8} {cell(entry['gm_min_us'], 8, 4)} {cell(entry['gm_max_us'], 8, 4)} "
                     f"{cell(entry['gm_nominal_us'], 8, 4)} "
                     f"{cell(entry['thd_low_pct'], 8, 3)} {cell(entry['thd_top_pct'], 8, 3)} "
                     f"{cell(entry['follower_pole_low_khz'], 9, 4)} {cell(entry['follower_slew_low'], 9, 3)}")
    for name, entry in record["corners"].items():
        for key, reason in entry.get("why", {}).items():
            lines.append(f"{name}: no {key}: {reason}")
    for name, entry in record["corners"].items():
        for end in ("low", "top"):
            if entry.get(f"thd_{end}_why"):
                lines.append(f"{name}: no THD estimate at the {end} end: {entry[f'thd_{end}_why']}")
    lines.append(f"{'corner':<8} {'follower for Gm max at code 3':>30} {'follower for Gm min at code 0':>30}")
    for name, entry in record["corners"].items():
        if "stopped" in entry:
            continue
        cells = [f"{entry[key]:.4g} nA" if entry[key] else "out of reach"
                 for key in ("follower_for_gm_max_na", "follower_for_gm_min_na")]
        lines.append(f"{name:<8} {cells[0]:>30} {cells[1]:>30}")
    for item in record["requirements"]:
        if item.get("stopped"):
            lines.append(f"{item['name']} at {item['corner']} ({item['setting']}): stopped: {item['stopped']}")
            continue
        state = "holds" if item["holds"] else "fails"
        lines.append(f"{item['name']} at {item['corner']} ({item['setting']}): {item['value']:.4g} uS, "
                     f"{item['sense']} {item['limit']:g}: {state} by a factor {item['margin']:.3f}")
    return lines
