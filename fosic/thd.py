"""Modulation of the unit OTA's output pair at which its THD reaches the limit, from ngspice transients."""

import math
import numbers
import shutil
from dataclasses import dataclass
from importlib import resources
from pathlib import Path

import numpy as np

from . import benches, ngspice, ota_bench, runner
from .measure import MeasureError, read_table
from .ngspice import RunError
from .runner import SETTINGS, RunnerError

THD_LIMIT_PCT = 0.7

# Tone. The bench takes 2000 steps a period over 3 periods. 250 steps over 2 periods read THD
# within 0.6% of that at three amplitudes of each of ss_hot low, ss_hot top and ff_cold top, and
# at the limit of tt top and ss_hot low, in a seventh of the time.
TONE_HZ = benches.OTA_TONE_HZ
TONE_STEPS = 250
TONE_PERIODS = 2

# DC transfer for the first amplitudes: from, to and step of v(inp) - v(inn), in V
TRANSFER_SWEEP = (-1.0, 1.0, 5e-3)

# First amplitudes, as modulations on the DC transfer. They hold the bench's modulation of 0.35,
# so the THD there can be read between steps.
LADDER = (0.12, 0.18, 0.27, 0.4)

# Search bounds: input amplitudes and tones per case
AMPLITUDE_RANGE_V = (2e-3, 1.0)
STEPS = 12

# Each round places two steps this far either side of the square law's estimate, and the search
# ends once its bracket spans this ratio of amplitudes or less. The ratio takes in both guards
# and a step already run within half a guard of one of them.
GUARD = 0.03
BRACKET_RATIO = 1.08


class ThdError(Exception):
    """A search or table that cannot give the modulation limit."""


@dataclass(frozen=True)
class Step:
    """One tone: peak of v(inp) - v(inn) in V, peak of the output pair over twice its branch
    current, and THD of harmonics 2 to 9 in percent."""
    amplitude: float
    modulation: float
    thd_pct: float


@dataclass(frozen=True)
class Limit:
    """The modulation and input amplitude at which the THD reaches the limit, between the two
    steps of the bracket, every step in the order run and the number of ngspice runs of tones."""
    modulation: float
    amplitude: float
    bracket: tuple
    steps: tuple
    rounds: int

    @property
    def law(self):
        return law(*self.bracket)

    def thd_at(self, modulation):
        return thd_at(self.steps, modulation)


@dataclass(frozen=True)
class Failure:
    """A case that gives no limit, why, and the steps that were run before it stopped."""
    reason: str
    steps: tuple = ()


# Interpolation

def _loglog(x, x_low, x_high, y_low, y_high):
    fraction = math.log(x / x_low) / math.log(x_high / x_low)
    return math.exp(math.log(y_low) + fraction * math.log(y_high / y_low))


def law(low, high):
    """The exponent of THD against modulation between two steps."""
    return math.log(high.thd_pct / low.thd_pct) / math.log(high.modulation / low.modulation)


def thd_at(steps, modulation):
    """THD in percent at a modulation, in log-log between the two steps around it."""
    ordered = sorted(steps, key=lambda step: step.modulation)
    if len(ordered) < 2:
        raise ThdError(f"{len(ordered)} steps are too few to read the THD between")
    if not ordered[0].modulation <= modulation <= ordered[-1].modulation:
        raise ThdError(f"a modulation of {modulation:.4g} lies outside the steps, from "
                       f"{ordered[0].modulation:.4g} to {ordered[-1].modulation:.4g}")
    for low, high in zip(ordered, ordered[1:]):
        if low.modulation <= modulation <= high.modulation:
            if modulation == low.modulation:
                return low.thd_pct
            if modulation == high.modulation:
                return high.thd_pct
            return _loglog(modulation, low.modulation, high.modulation, low.thd_pct, high.thd_pct)


# Search

def _rounded(amplitude):
    # the deck writes six digits, and the step records what the deck applied
    return float(f"{amplitude:.6g}")


def bracket(steps, limit):
    """The first crossing of the limit in amplitude: the step below it and the lowest step at or
    above it; None for the one that is missing."""
    ordered = sorted(steps, key=lambda step: step.amplitude)
    for index, step in enumerate(ordered):
        if step.thd_pct >= limit:
            return (ordered[index - 1] if index else None), step
    return ordered[-1], None


def search(measure, first, limit=THD_LIMIT_PCT, steps=STEPS, bounds=AMPLITUDE_RANGE_V):
    """The modulation at which the THD reaches 'limit', by a bracketing search on the input amplitude.

    measure(amplitudes) runs a tone at each amplitude, in one ngspice run, and returns their Steps.
    The first round runs the 'first' amplitudes. Each later round places two steps just either
    side of the estimate that the square law gives in log-log, from the bracket or, without one,
    from the end step nearest the limit; a step at the bracket's middle in log joins them
    whenever the last round did not halve the bracket. At most 'steps' tones are run in all,
    within the amplitude bounds. Returns a Limit.
    """
    if isinstance(steps, bool) or not isinstance(steps, numbers.Integral) or steps < 2:
        raise ThdError(f"the search needs a whole number of at least 2 steps, not {steps!r}")
    if not 0 < limit < math.inf:
        raise ThdError(f"the THD limit must be a positive percentage, not {limit!r}")
    bottom, top = bounds
    if not 0 < bottom < top < math.inf:
        raise ThdError(f"the amplitude bounds from {bottom!r} V to {top!r} V do not rise")
    taken = []
    rounds = 0

    def run(amplitudes):
        nonlocal rounds
        # a step already run within half a guard of a new one stands for it, except at a bound
        done = {step.amplitude for step in taken}
        chosen = []
        for value in sorted({_rounded(min(max(value, bottom), top)) for value in amplitudes}):
            near = any(abs(math.log(value / amplitude)) <= GUARD / 2 for amplitude in done)
            if value not in done and (value in (bottom, top) or not near):
                chosen.append(value)
        chosen = chosen[:steps - len(taken)]
        if not chosen:
            return False
        results = list(measure(chosen))
        rounds += 1
        if len(results) != len(chosen):
            raise ThdError(f"{len(chosen)} tones were run and {len(results)} came back")
        for amplitude, step in zip(chosen, results):
            if not (step.amplitude == amplitude and 0 < step.modulation < math.inf and 0 < step.thd_pct < math.inf):
                raise ThdError(f"the tone at {amplitude:g} V gives {step}, not a positive modulation and THD")
        taken.extend(results)

        # modulation must rise with the input
        ordered = sorted(taken, key=lambda step: step.amplitude)
        for low, high in zip(ordered, ordered[1:]):
            if not high.modulation > low.modulation:
                raise ThdError(f"the modulation does not rise with the input: {low.modulation:.4g} at "
                               f"{low.amplitude:g} V and {high.modulation:.4g} at {high.amplitude:g} V")
        return True

    if not run(first):
        raise ThdError("no first amplitudes to start the search from")
    width = None
    while len(taken) < steps:
        low, high = bracket(taken, limit)
        if low and high:
            if high.amplitude / low.amplitude <= BRACKET_RATIO:
                break
            estimate = _loglog(limit, low.thd_pct, high.thd_pct, low.amplitude, high.amplitude)
            candidates = [estimate * (1 - GUARD), estimate * (1 + GUARD)]
            if width is not None and math.log(high.amplitude / low.amplitude) > width / 2:
                candidates.append(math.sqrt(low.amplitude * high.amplitude))
            width = math.log(high.amplitude / low.amplitude)
            margin = math.exp(GUARD / 2)
            inside = [value for value in candidates
                      if low.amplitude * margin < _rounded(value) < high.amplitude / margin]
            candidates = inside or [math.sqrt(low.amplitude * high.amplitude)]
        else:
            # square law from the end step nearest the limit
            end = low or high
            if end.amplitude >= top and end.thd_pct < limit:
                break
            if end.amplitude <= bottom and end.thd_pct >= limit:
                break
            estimate = end.amplitude * math.sqrt(limit / end.thd_pct)
            candidates = [estimate * (1 - GUARD), estimate * (1 + GUARD)]
        if not run(candidates):
            break

    low, high = bracket(taken, limit)
    if not (low and high):
        ordered = sorted(taken, key=lambda step: step.amplitude)
        span = (f"{ordered[0].thd_pct:.3g}% at {ordered[0].amplitude:g} V to "
                f"{ordered[-1].thd_pct:.3g}% at {ordered[-1].amplitude:g} V")
        side = "under" if low else "over"
        raise ThdError(f"no bracket of the {limit:g}% THD limit within {steps} tones and {bottom:g} V to "
                       f"{top:g} V: the THD is {side} it at every step, {span}")
    return Limit(_loglog(limit, low.thd_pct, high.thd_pct, low.modulation, high.modulation),
                 _loglog(limit, low.thd_pct, high.thd_pct, low.amplitude, high.amplitude),
                 (low, high), tuple(taken), rounds)


# Deck

def _spice(value):
    return f"{value:.6g}"


def deck(design, setting, amplitudes=(), transfer=False, source=None, tone_steps=TONE_STEPS,
         tone_periods=TONE_PERIODS):
    """The THD deck of the OTA at the 'low' or 'top' setting, with a tone at each amplitude in V
    and, with transfer, the DC transfer first; ota.spice and the models come from a header after
    the title line."""
    if setting not in SETTINGS:
        raise ThdError(f"no setting {setting!r}; the settings are {', '.join(SETTINGS)}")
    source = source or f"designs/{design['name']}.toml"
    code, end = SETTINGS[setting]
    follower = design["ota"]["follower_range_na"][end]
    period = 1 / TONE_HZ
    start, stop, step = TRANSFER_SWEEP
    try:
        circuit = runner.circuit(design, source)
    except RunnerError as error:
        raise ThdError(str(error)) from None
    values = {
        "note": f"From {source}, {setting} setting: code {code}, {follower:g} nA in each follower; do not edit",
        "circuit": circuit,
        "follower": _spice(follower * 1e-9),
        "bit1": code >> 1,
        "bit0": code & 1,
        "transfer": int(bool(transfer)),
        "transfer_sweep": f"{_spice(start)} {_spice(stop)} {_spice(step)}",
        "amplitudes": " ".join(_spice(amplitude) for amplitude in amplitudes),
        "tone_hz": _spice(TONE_HZ),
        "tone_step": _spice(period / tone_steps),
        "tone_stop": _spice(period * tone_periods),
    }
    template = resources.files("fosic").joinpath("templates/ota_thd.spice").read_text()
    return benches.fill(template, values)


# Figures of a run

def first_amplitudes(folder, branch, ladder=LADDER, bounds=AMPLITUDE_RANGE_V):
    """The input amplitudes at which the DC transfer reaches each modulation of the ladder, the
    mean of both sides as the characterisation deck takes it; the top bound where it does not."""
    path = Path(folder) / "transfer.txt"
    start, stop, step = TRANSFER_SWEEP
    count = round((stop - start) / step) + 1
    try:
        sweep, traces = ota_bench._sweep(read_table(path, 4), path.name)
    except MeasureError as error:
        raise ThdError(f"{folder}: {error}") from None
    if len(sweep) != count or not (math.isclose(sweep[0], start, abs_tol=1e-9)
                                   and math.isclose(sweep[-1], stop, abs_tol=1e-9)):
        raise ThdError(f"{path} has {len(sweep)} points from {sweep[0]:g} V to {sweep[-1]:g} V, not the "
                       f"{count} from {start:g} V to {stop:g} V of the sweep")
    output = np.abs(traces[:, 0] - traces[:, 1])
    sides = [(sweep[sweep >= 0], output[sweep >= 0]), (-sweep[sweep <= 0][::-1], output[sweep <= 0][::-1])]
    amplitudes = []
    for modulation in ladder:
        target = 2 * modulation * branch
        reached = []
        for inputs, currents in sides:
            over = np.flatnonzero(currents >= target)
            if not over.size:
                reached.append(bounds[1])
            elif over[0] == 0:
                raise ThdError(f"{path}: the output is {currents[0]:.3g} A at zero input, above the "
                               f"{target:.3g} A of a modulation of {modulation:g}")
            else:
                index = over[0]
                reached.append(float(np.interp(target, currents[index - 1:index + 1], inputs[index - 1:index + 1])))
        amplitudes.append(min(max(sum(reached) / 2, bounds[0]), bounds[1]))
    return amplitudes


def tone(folder, amplitude, branch, tone_steps=TONE_STEPS, tone_periods=TONE_PERIODS):
    """The Step of the tone at an amplitude, from its table, with the bench's THD and peak."""
    path = Path(folder) / f"tone_{_spice(amplitude)}.txt"
    try:
        distortion, modulation = ota_bench.tone(path, TONE_HZ, 2 * branch, tone_periods * tone_steps + 1)
    except MeasureError as error:
        raise ThdError(f"{folder}: {error}") from None
    return Step(amplitude, float(modulation), float(distortion))


# Runs

def _run(design, netlist_path, corner, setting, folder, kit, source, amplitudes=(), transfer=False, **lengths):
    folder.mkdir(parents=True)
    title, body = deck(design, setting, amplitudes, transfer, source, **lengths).split("\n", 1)
    (folder / ngspice.DECK).write_text(f"{title}\n{runner.header(corner, netlist_path)}{body}")
    try:
        ngspice.run(folder, kit)
    except RunError as error:
        raise ThdError(str(error)) from None


def tones(design, netlist_path, corner, setting, amplitudes, folder, kit=None, source=None,
          tone_steps=TONE_STEPS, tone_periods=TONE_PERIODS):
    """The Steps of one run with a tone at each amplitude, in V, in its own folder."""
    folder = Path(folder)
    amplitudes = [_rounded(amplitude) for amplitude in amplitudes]
    if folder.exists():
        shutil.rmtree(folder)
    kit = _kit(kit)
    branch = design["ota"]["branch_ua"] * 1e-6
    _run(design, Path(netlist_path), corner, setting, folder, kit, source, amplitudes,
         tone_steps=tone_steps, tone_periods=tone_periods)
    return [tone(folder, amplitude, branch, tone_steps, tone_periods) for amplitude in amplitudes]


def _case(design, netlist_path, corner, setting, folder, kit, source, limit, steps):
    """One corner and setting: a Limit, or a Failure with its reason."""
    if folder.exists():
        shutil.rmtree(folder)
    branch = design["ota"]["branch_ua"] * 1e-6
    taken = []
    rounds = 0

    def measure(amplitudes):
        nonlocal rounds
        rounds += 1
        place = folder / f"round_{rounds}"
        _run(design, netlist_path, corner, setting, place, kit, source, amplitudes)
        results = [tone(place, amplitude, branch) for amplitude in amplitudes]
        taken.extend(results)
        return results

    try:
        _run(design, netlist_path, corner, setting, folder / "transfer", kit, source, transfer=True)
        first = first_amplitudes(folder / "transfer", branch)
        return search(measure, first, limit, steps)
    except ThdError as error:
        return Failure(f"{corner.name}, {setting} setting: {error}", tuple(taken))


def _kit(kit):
    try:
        return ngspice.kit_folder(kit)
    except RunError as error:
        raise ThdError(str(error)) from None


def limits(design, netlist_path, corners, folder, jobs=2, source=None, kit=None, limit=THD_LIMIT_PCT,
           steps=STEPS, settings=tuple(SETTINGS)):
    """The modulation limit of the OTA netlist at every corner and setting, as
    {corner name: {setting: Limit or Failure}}.

    Each case has its own folder, folder/CORNER/SETTING, with one subfolder a run, and at most
    'jobs' ngspice processes run at a time. The kit defaults to $PDK_ROOT/ihp-sg13g2.
    """
    try:
        runner.check_cases(corners, settings, jobs)
    except RunnerError as error:
        raise ThdError(str(error)) from None
    netlist_path = Path(netlist_path)
    if not netlist_path.is_file():
        raise ThdError(f"no netlist at {netlist_path}")
    if shutil.which("ngspice") is None:
        raise ThdError("ngspice is not on PATH")
    kit = _kit(kit)
    folder = Path(folder)

    try:
        return runner.by_setting(lambda corner, setting: _case(design, netlist_path, corner, setting,
                                                               folder / corner.name / setting, kit, source, limit,
                                                               steps),
                                 corners, settings, jobs)
    except RunnerError as error:
        raise ThdError(str(error)) from None
