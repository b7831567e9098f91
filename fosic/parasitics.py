"""Wiring capacitances of the unit OTA's internal nets from its extracted layout, and the copy of
the schematic's netlist that carries them for the budget's decks."""

import math
import re
import shutil
import subprocess
import tomllib
from collections import Counter
from dataclasses import dataclass
from pathlib import Path

from . import xschem
from .tools import ToolError

CELL = xschem.CELL
FILE = "ota_parasitics.toml"
TABLE = "wiring_ff"
COUPLINGS = "coupling_ff"

# Digits after the point in the file
TOTAL_DECIMALS = 2
COUPLING_DECIMALS = 3

# The check allows the larger of the two
RELATIVE_TOLERANCE = 0.10
ABSOLUTE_TOLERANCE_FF = 10.0

# Annotated capacitors, numbered; no element of the schematic starts so
PREFIX = "Cwiring_"


TERMINALS = 4
SCALES = {"t": 12, "g": 9, "meg": 6, "k": 3, "m": -3, "u": -6, "n": -9, "p": -12, "f": -15, "a": -18}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?[a-z]*", re.I)


class ParasiticsError(Exception):
    """An extraction, a netlist or a parasitics file that cannot give the OTA's net capacitances."""


# Netlists

@dataclass(frozen=True)
class Circuit:
    """Ports, MOS devices as (kind, drain, gate, source, bulk), and capacitors as (net, net, fF)."""
    ports: tuple
    devices: tuple
    capacitors: tuple

    @property
    def nets(self):
        return set(self.ports) | {net for device in self.devices for net in device[1:]}

    @property
    def internal(self):
        return self.nets - set(self.ports)


def _femtofarads(text, where):
    match = NUMBER.fullmatch(text)
    if not match:
        raise ParasiticsError(f"{where}: '{text}' is not a capacitance")
    value = float(match.group(1)) * 10.0 ** ((SCALES[match.group(2).lower()] if match.group(2) else 0) + 15)
    if not (math.isfinite(value) and value >= 0):
        raise ParasiticsError(f"{where}: {text} is not a finite, non-negative capacitance")
    return value


def _kind(instance, where):
    if len(instance.nodes) != TERMINALS or instance.model not in xschem.SYMBOLS:
        raise ParasiticsError(f"{where}: {instance.name} is no device of {', '.join(xschem.SYMBOLS)}")
    try:
        size = tuple(round(instance.params[key] * 1000) for key in ("w", "l"))
        multiple = tuple(int(float(instance.params.get(key, 1))) for key in ("ng", "m"))
    except (KeyError, TypeError, ValueError):
        raise ParasiticsError(f"{where}: {instance.name} lacks a numeric w, l, ng or m") from None
    return (instance.model, *size, *multiple)


def read(path, cell=CELL):
    """The MOS devices and capacitor elements of a netlist's .subckt cell; any other element fails."""
    path = Path(path)
    try:
        ports, instances = xschem.read_subckt(path, cell)
    except ToolError as error:
        raise ParasiticsError(str(error)) from None
    where = f"{path}: .subckt {cell}"
    devices, capacitors = [], []
    for instance in instances:
        letter = instance.name[0].lower()
        if letter == "x":
            devices.append((_kind(instance, where), *instance.nodes))
        elif letter == "c" and len(instance.nodes) == 2 and not instance.params:
            capacitors.append((*instance.nodes, _femtofarads(instance.model, f"{where}: {instance.name}")))
        else:
            raise ParasiticsError(f"{where}: cannot read element {instance.name}")
    if not devices:
        raise ParasiticsError(f"{where} holds no device")
    return Circuit(tuple(ports), tuple(devices), tuple(capacitors))


# Correspondence of the nets

def _signature(device, colour):
    kind, drain, gate, source, bulk = device
    return kind, colour[gate], colour[bulk], tuple(sorted((colour[drain], colour[source])))


def _connections(devices):
    return Counter(_signature(device, {net: net for net in device[1:]}) for device in devices)


def _refine(circuits, colours):
    """Colour refinement of both circuits together, until the classes stop splitting."""
    count = len(set().union(*(colour.values() for colour in colours)))
    while True:
        signatures = []
        for circuit, colour in zip(circuits, colours):
            touching = {net: [] for net in colour}
            for device in circuit.devices:
                signature = _signature(device, colour)
                _, drain, gate, source, bulk = device
                for net, role in ((drain, "channel"), (source, "channel"), (gate, "gate"), (bulk, "bulk")):
                    touching[net].append((role, signature))
            signatures.append({net: (colour[net], tuple(sorted(found))) for net, found in touching.items()})
        order = {signature: index for index, signature in
                 enumerate(sorted(set().union(*(found.values() for found in signatures))))}
        colours = [{net: order[signature] for net, signature in found.items()} for found in signatures]
        if len(order) == count:
            return colours
        count = len(order)


def _classes(colours):
    classes = {}
    for side, colour in enumerate(colours):
        for net, value in colour.items():
            classes.setdefault(value, ([], []))[side].append(net)
    return [tuple(sorted(members) for members in pair) for pair in classes.values()]


def _search(circuits, colours):
    """The first consistent pairing, trying the extracted nets of a tied class in name order."""
    colours = _refine(circuits, colours)
    classes = _classes(colours)
    if any(len(schematic) != len(extracted) for schematic, extracted in classes):
        return None
    tied = [pair for pair in classes if len(pair[0]) > 1]
    if not tied:
        return {schematic[0]: extracted[0] for schematic, extracted in classes}
    schematic, extracted = min(tied)
    fresh = 1 + max(max(colour.values()) for colour in colours)
    for candidate in extracted:
        found = _search(circuits, [dict(colours[0], **{schematic[0]: fresh}),
                                   dict(colours[1], **{candidate: fresh})])
        if found is not None:
            return found
    return None


def correspondence(schematic, extracted):
    """The extracted net of every net of the schematic, as {schematic net: extracted net}.

    Ports, and internal nets that carry one name on both sides, are paired by name, and the rest
    by colour refinement over the devices, with drain and source alike. signoff names only the
    nets that LVS pairs without a symmetry. The two input pairs (A and B, with their mirrors, MR
    gates and degeneration) are such a symmetry, so their 36 nets keep Magic's names, and we pair
    them in the order of those names. Either way the annotated circuit is the same, because the
    symmetry maps the schematic onto itself with its ports in place.
    """
    if schematic.ports != extracted.ports:
        raise ParasiticsError(f"the extraction's ports {' '.join(extracted.ports)} are not the schematic's "
                              f"{' '.join(schematic.ports)}")
    named = sorted(set(schematic.ports) | (schematic.internal & extracted.internal))
    circuits = (schematic, extracted)
    colours = [{net: (1 + named.index(net) if net in named else 0) for net in circuit.nets} for circuit in circuits]
    pairing = _search(circuits, colours)
    if pairing is None:
        unmatched = sorted(net for schematic_nets, extracted_nets in _classes(_refine(circuits, colours))
                           if len(schematic_nets) != len(extracted_nets) for net in schematic_nets)
        raise ParasiticsError("no net of the extraction matches the schematic's "
                              f"{', '.join(unmatched or sorted(schematic.internal))}")

    # every device must land on one of the extraction
    mapped = [(kind, *(pairing[net] for net in nets)) for kind, *nets in schematic.devices]
    if _connections(mapped) != _connections(extracted.devices):
        raise ParasiticsError("the extraction's devices do not connect the paired nets as the schematic's do")
    return pairing


# Measurement

def _capacitance(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not 0 <= value < math.inf:
        raise ParasiticsError(f"{what} has {value!r}, not a finite, non-negative capacitance")
    return float(value)


def _pair(first, second, internal):
    """The two nets as a coupling's key, the internal net that sorts first leading; None within
    one net or between two nets that are not internal."""
    if first == second or (first not in internal and second not in internal):
        return None
    if second in internal and (first not in internal or second < first):
        return second, first
    return first, second


def _sums(couplings, internal):
    """Each internal net's total and the number of couplings in it."""
    totals, counts = {net: 0.0 for net in sorted(internal)}, dict.fromkeys(internal, 0)
    for pair, value in couplings.items():
        for net in pair:
            if net in internal:
                totals[net] += value
                counts[net] += 1
    return totals, counts


def rounding(count):
    """What rounding the file's figures leaves between a net's total and the sum of its count
    couplings, in fF. The last term keeps a sum that lands on the bound from failing on float error."""
    return 0.5 * 10.0 ** -TOTAL_DECIMALS + count * 0.5 * 10.0 ** -COUPLING_DECIMALS + 1e-9


@dataclass(frozen=True)
class Parasitics:
    """Wiring of a cell's internal nets in fF: each net's total, and the capacitance between each
    pair of nets with at least one of them internal, keyed (internal net, other net). A net's
    couplings add up to its total, to within the rounding of the file."""
    totals: dict
    couplings: dict

    def __post_init__(self):
        internal = set(self.totals)
        for net, value in self.totals.items():
            _capacitance(value, f"net {net}")
        for pair, value in self.couplings.items():
            if not (isinstance(pair, tuple) and len(pair) == 2 and _pair(*pair, internal) == pair):
                raise ParasiticsError(f"the coupling {pair!r} is no pair of nets led by an internal one")
            _capacitance(value, f"the coupling {' '.join(pair)}")
        sums, counts = _sums(self.couplings, internal)
        for net in sorted(internal):
            if abs(sums[net] - self.totals[net]) > rounding(counts[net]):
                raise ParasiticsError(f"net {net} has {self.totals[net]:.3f} fF, but its {counts[net]} couplings "
                                      f"add up to {sums[net]:.3f} fF")


def wiring(circuit):
    """Capacitance of each net in fF: the sum of the capacitor elements on it, to ground and to every
    other net. A capacitor between two points of one net adds nothing."""
    total = {net: 0.0 for net in circuit.nets}
    for first, second, value in circuit.capacitors:
        if first != second:
            for net in (first, second):
                total[net] = total.get(net, 0.0) + value
    return total


def measure(schematic_path, extracted_path, cell=CELL):
    """Wiring of every internal net of the schematic's .subckt cell, from the extracted netlist of
    its layout, named by the schematic's nets.

    The extraction holds the devices, with the junction areas that the kit's models take from W
    on the schematic, and Magic's capacitor elements for the wiring, which is what the schematic
    lacks. The elements between two nets, at least one of them internal, are summed per pair of
    nets, and a net's total is the sum of its pairs. Elements within one net or between two ports
    are left out.
    """
    schematic = read(schematic_path, cell)
    if schematic.capacitors:
        raise ParasiticsError(f"{schematic_path}: the schematic already holds capacitor elements")
    extracted = read(extracted_path, cell)
    name = {extracted_net: net for net, extracted_net in correspondence(schematic, extracted).items()}
    internal = schematic.internal
    couplings = {}
    for first, second, value in extracted.capacitors:
        stray = sorted({first, second} - set(name))
        if stray:
            raise ParasiticsError(f"{extracted_path}: a capacitor ends on {stray[0]}, which no device or port "
                                  f"of .subckt {cell} reaches")
        pair = _pair(name[first], name[second], internal)
        if pair:
            couplings[pair] = couplings.get(pair, 0.0) + value
    return Parasitics(_sums(couplings, internal)[0], dict(sorted(couplings.items())))


# Extraction

def _library_path(config, key, cell, variables=None):
    """A path of the configuration's [library], with the cell's name and its [vars] at their
    defaults or at the values given."""
    try:
        with open(config, "rb") as handle:
            content = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ParasiticsError(f"cannot read {config}: {error}") from None
    library, variables = content.get("library", {}), {**content.get("vars", {}), **(variables or {})}
    if not isinstance(library.get(key), str):
        raise ParasiticsError(f"{config} gives no {key} in [library]")
    path = library[key].replace("{cell}", cell)
    for name in sorted(variables, key=len, reverse=True):
        path = path.replace(f"${name}", str(variables[name]))
    if "$" in path:
        raise ParasiticsError(f"{config}: the {key} {library[key]!r} names a variable that [vars] does not give")
    return Path(path)


def sources(config, build, cell=CELL, root="."):
    """The schematic netlist and the layout that a signoff configuration names, relative to the
    project's root; both must lie in build."""
    paths = {key: Path(root) / _library_path(config, key, cell, {"build": str(build)})
             for key in ("schematic", "layout")}
    for key, path in paths.items():
        if not path.resolve().is_relative_to((Path(root) / build).resolve()):
            raise ParasiticsError(f"{config} takes the {key} from {path}, which is not in {build}")
        if not path.is_file():
            raise ParasiticsError(f"no {key} at {path}; make builds it")
    return paths


def extract(config, target, logs, cell=CELL, root=".", build=None):
    """target/CELL.spice, the netlist that signoff extract takes from the layout, run from the
    project's root; its logs go to logs. With build, the layout and schematic are those of that
    folder (the configuration's build variable) instead of the project's build."""
    program = shutil.which("signoff")
    if program is None:
        raise ParasiticsError("signoff is not on PATH, so the layout cannot be extracted")
    out_path = Path(root) / target / f"{cell}.spice"
    out_path.unlink(missing_ok=True)
    command = [program, "extract", str(config), cell, "--to", str(target), "--out", str(logs)]
    if build is not None:
        command += ["-D", f"build={Path(build).resolve()}"]
    result = subprocess.run(command, cwd=root, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    if result.returncode != 0:
        log = (result.stdout + result.stderr).strip()
        raise ParasiticsError(f"signoff extract failed (exit {result.returncode}): {log[-500:]}")
    if not out_path.is_file():
        raise ParasiticsError(f"signoff extract wrote no {out_path}")
    return out_path


def run(config, build, cell=CELL):
    """Extract the layout into build/extracted and measure every internal net; the Parasitics and
    the schematic and layout that they come from."""
    paths = sources(config, build, cell)
    extracted = extract(config, Path(build) / "extracted", Path(build) / "signoff" / "parasitics", cell, build=build)
    return measure(paths["schematic"], extracted, cell), paths


# Parasitics file

def document(parasitics, command, schematic, layout, config, cell=CELL):
    lines = [f"# Generated by {command} from {schematic} and {layout},",
             f"# as signoff extract {config} {cell} extracts them; do not edit",
             f"# Wiring capacitance of every internal net of the {cell} cell in fF, the sum of its couplings",
             f'cell = "{cell}"', "", f"[{TABLE}]"]
    lines += [f'"{net}" = {value:.{TOTAL_DECIMALS}f}' for net, value in sorted(parasitics.totals.items())]
    lines += ["", "# Capacitance in fF between two nets, at least one of them internal, each pair once",
              "# under its internal net that sorts first", f"[{COUPLINGS}]"]
    lines += [f'"{first} {second}" = {value:.{COUPLING_DECIMALS}f}'
              for (first, second), value in sorted(parasitics.couplings.items())]
    return "\n".join(lines) + "\n"


def load(path, cell=CELL):
    """The Parasitics of a parasitics file; a missing, garbled or foreign file fails, and so does one
    whose couplings do not add up to its totals."""
    path = Path(path)
    if not path.is_file():
        raise ParasiticsError(f"no parasitics file at {path}; fosic parasitics --write makes it")
    try:
        with open(path, "rb") as handle:
            content = tomllib.load(handle)
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise ParasiticsError(f"{path} cannot be read: {error}") from None
    if set(content) != {"cell", TABLE, COUPLINGS}:
        raise ParasiticsError(f"{path} must hold exactly 'cell', [{TABLE}] and [{COUPLINGS}], "
                              f"not {', '.join(sorted(content))}")
    if content["cell"] != cell:
        raise ParasiticsError(f"{path} is for cell {content['cell']!r}, not {cell!r}")
    totals, couplings = content[TABLE], content[COUPLINGS]
    if not isinstance(totals, dict) or not totals:
        raise ParasiticsError(f"{path}: [{TABLE}] lists no net")
    if not isinstance(couplings, dict):
        raise ParasiticsError(f"{path}: [{COUPLINGS}] is no table")

    try:
        totals = {net: _capacitance(value, f"net {net}") for net, value in totals.items()}
        pairs = {}
        for key, value in couplings.items():
            names = key.split()
            pair = _pair(*names, totals) if len(names) == 2 else None
            if pair is None:
                raise ParasiticsError(f"the coupling '{key}' does not name two nets, at least one of them in "
                                      f"[{TABLE}]")
            if pair in pairs:
                raise ParasiticsError(f"the coupling of {' and '.join(pair)} is given twice")
            pairs[pair] = _capacitance(value, f"the coupling {key}")
        return Parasitics(totals, dict(sorted(pairs.items())))
    except ParasiticsError as error:
        raise ParasiticsError(f"{path}: {error}") from None


# Check

@dataclass(frozen=True)
class Comparison:
    """The lines of the nets or couplings that fail, and the one whose difference takes the largest
    share of its tolerance."""
    failures: tuple
    worst: str
    worst_share: float
    compared: int

    @property
    def holds(self):
        return not self.failures


def tolerance(committed_ff):
    return max(RELATIVE_TOLERANCE * committed_ff, ABSOLUTE_TOLERANCE_FF)


def compare(committed, measured):
    """The measured capacitance of every net against the committed one, both in fF."""
    failures = [f"{net}: {committed[net]:.2f} fF committed, not an internal net of the extraction"
                for net in sorted(set(committed) - set(measured))]
    failures += [f"{net}: {measured[net]:.2f} fF extracted, not in the committed file"
                 for net in sorted(set(measured) - set(committed))]
    shares = {net: abs(measured[net] - committed[net]) / tolerance(committed[net])
              for net in set(committed) & set(measured)}
    failures += [f"{net}: {measured[net]:.2f} fF extracted against {committed[net]:.2f} fF committed, "
                 f"beyond the {tolerance(committed[net]):.2f} fF allowed" for net in sorted(shares) if shares[net] > 1]
    worst = max(sorted(shares), key=shares.get, default="")
    return Comparison(tuple(failures), worst, shares.get(worst, math.nan), len(shares))


def compare_couplings(committed, measured):
    """The measured capacitance of every pair of nets against the committed one, both in fF and
    keyed as in Parasitics.

    A pair that one side lacks counts there as 0 fF, so a coupling that comes or goes fails only
    when it is larger than the tolerance. The totals cannot see a coupling that moves from a rail
    to the other half of a differential pair, which loads that pair twice as much.
    """
    pairs = sorted(set(committed) | set(measured))
    found = {pair: (committed.get(pair, 0.0), measured.get(pair, 0.0)) for pair in pairs}
    shares = {pair: abs(extracted - kept) / tolerance(kept) for pair, (kept, extracted) in found.items()}
    failures = [f"{' '.join(pair)}: {found[pair][1]:.3f} fF extracted against {found[pair][0]:.3f} fF committed, "
                f"beyond the {tolerance(found[pair][0]):.2f} fF allowed" for pair in pairs if shares[pair] > 1]
    worst = max(pairs, key=shares.get, default=None)
    return Comparison(tuple(failures), " ".join(worst or ()), shares.get(worst, math.nan), len(pairs))


# Annotation

def annotate(netlist_text, parasitics, cell=CELL, source=FILE):
    """The netlist with the extraction's capacitor network in .subckt cell, just before its .ends:
    one capacitor for each coupling of a Parasitics, between the two nets themselves, a port or
    supply by its port's name. Every internal net must have a total and every total must name an
    internal net."""
    lines = netlist_text.splitlines()
    starts = [index for index, line in enumerate(lines)
              if re.match(rf"\s*\.subckt\s+{re.escape(cell)}(\s|$)", line, re.I)]
    if len(starts) != 1:
        raise ParasiticsError(f"the netlist holds {len(starts)} .subckt {cell}, not one")
    start = starts[0]
    end = next((index for index in range(start + 1, len(lines)) if re.match(r"\s*\.ends\b", lines[index], re.I)),
               None)
    if end is None:
        raise ParasiticsError(f".subckt {cell} has no .ends")

    # nets of the instances, continuation lines joined
    body = re.sub(r"\n\s*\+", " ", "\n".join(lines[start:end])).splitlines()
    ports = [token for token in body[0].split()[2:] if "=" not in token]
    nets = set()
    for line in body[1:]:
        tokens = line.split()
        if not tokens or tokens[0].startswith("*") or tokens[0].startswith("."):
            continue
        if not tokens[0].lower().startswith("x"):
            raise ParasiticsError(f".subckt {cell} holds {tokens[0]}, which is no subcircuit instance")
        nets.update([token for token in tokens[1:] if "=" not in token][:-1])
    internal = nets - set(ports)
    missing, foreign = sorted(internal - set(parasitics.totals)), sorted(set(parasitics.totals) - internal)
    if missing:
        raise ParasiticsError(f"no capacitance for the internal nets {', '.join(missing)}")
    if foreign:
        raise ParasiticsError(f"the capacitances name {', '.join(foreign)}, no internal net of .subckt {cell}")
    known = nets | set(ports)
    for pair in parasitics.couplings:
        if pair[1] not in known:
            raise ParasiticsError(f"the coupling {' '.join(pair)} names {pair[1]}, no net of .subckt {cell}")

    added = [f"* wiring of the extracted layout, from {source}; not part of the cell"]
    added += [f"{PREFIX}{index} {first} {second} {value:.6g}f"
              for index, ((first, second), value) in enumerate(sorted(parasitics.couplings.items()))]
    return "\n".join(lines[:end] + added + lines[end:]) + "\n"


def annotated(netlist_path, parasitics_path, out_path, cell=CELL):
    """Write the netlist at netlist_path to out_path, annotated from a parasitics file; out_path."""
    netlist_path = Path(netlist_path)
    if not netlist_path.is_file():
        raise ParasiticsError(f"no netlist at {netlist_path}")
    text = annotate(netlist_path.read_text(), load(parasitics_path, cell), cell, Path(parasitics_path).as_posix())
    Path(out_path).write_text(text)
    return Path(out_path)
