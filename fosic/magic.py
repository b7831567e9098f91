"""Magic layout writer: devices from the kit's generators, placed by a floor plan of rows and
segments, wiring on a track grid."""

import os
import re
import shutil
import subprocess
from collections import defaultdict
from dataclasses import dataclass, field
from pathlib import Path

from .tools import ToolError

UNIT_NM = 5  # one Magic internal unit of the IHP technology

# Wiring rules in nm, with margin over the kit's minimums
STUB_WIDTH = 260
TRACK_WIDTH = 300
TRACK_PITCH = 700
VIA_TILE = 200
VIA_REACH = 150  # wire end beyond a via's centre
JOG = 300  # from a drain or source pad's inner edge to its stub
JOIN = 300
BULK_OFFSET = 300  # from the guard ring to the bulk via
PAD_AREA = 200_000  # nm2, over the 0.144 um2 minimum of Metal2
DEVICE_GAP = 1000
WELL_GAP = 2600  # between n-wells on different nets
CHANNEL_MARGIN = 1000
TRUNK_MARGIN = 2000

# One finger in a guard ring, with both gate contacts (without the top one the kit's implant
# rules fail), and contact and metal only where the wiring needs them: poly contacts and gate vias
# over the middle fifth of the gate, drain and source vias over the top 60% of the strip, and the
# ring's metal only over its contacts, which cover half of its top and bottom and 60% of its sides
GENERATOR_OPTIONS = ("nf 1 m 1 guard 1 topc 1 botc 1 polycov 20 viagate 20 full_metal 0 tbcov 50 rlcov 60 "
                     "viasrc -60 viadrn -60")

MAGICRC = "libs.tech/magic/ihp-sg13g2.magicrc"


@dataclass
class Rect:
    x1: int
    y1: int
    x2: int
    y2: int

    def shifted(self, dx, dy):
        return Rect(self.x1 + dx, self.y1 + dy, self.x2 + dx, self.y2 + dy)

    def contains(self, x, y):
        return self.x1 <= x <= self.x2 and self.y1 <= y <= self.y2


@dataclass
class Variant:
    """Geometry of one generated device, in nm about its own origin."""

    fixed: Rect
    extent: Rect
    pads: dict  # terminal -> metal2 pad for d, s and g
    ring: Rect  # the guard ring's left side, on metal1


@dataclass
class Layout:
    placements: list = field(default_factory=list)  # (device, x, y) of the fixed box's lower left
    shapes: list = field(default_factory=list)  # (layer, Rect)
    labels: list = field(default_factory=list)  # (text, layer, Rect)
    trunks: dict = field(default_factory=dict)  # net -> its metal4 trunk
    wires: dict = field(default_factory=lambda: defaultdict(list))  # net -> (layer, Rect) of its wiring
    extents: dict = field(default_factory=dict)  # device name -> its extent where placed
    groups: dict = field(default_factory=dict)  # layout group -> the box of its devices and channels


def variant_key(device):
    return (device.model, device.w, device.l)


def _number(value):
    text = f"{value:.3f}".rstrip("0").rstrip(".")
    return text or "0"


def _um(nm):
    return f"{nm / 1000:.3f}um"


# Magic's .mag files

_CONTACTS = {
    "metal1": ("metal1", "via1", "polycont", "hvpdiffc", "hvndiffc", "hvpsubdiffcont", "hvnsubdiffcont"),
    "metal2": ("metal2", "via1", "via2"),
}


def parse_mag(text):
    """Rectangles by layer, labels and properties of a .mag file, in nm."""
    layers = defaultdict(list)
    labels = {}
    properties = {}
    scale = None
    layer = None
    for number, line in enumerate(text.splitlines(), start=1):
        words = line.split()
        if not words or words[0] in ("magic", "tech", "timestamp", "port", "use", "transform", "box"):
            continue
        kind = words[0]
        try:
            if kind == "magscale":
                scale = UNIT_NM * int(words[2]) // (2 * int(words[1]))
            elif kind == "<<" and len(words) == 3:
                layer = words[1]
            elif kind == "rect" and layer is not None and len(words) == 5:
                if layer != "checkpaint":
                    layers[layer].append(Rect(*(int(word) * (scale or UNIT_NM) for word in words[1:5])))
            elif kind == "rlabel" and len(words) >= 8:
                rect = Rect(*(int(word) * (scale or UNIT_NM) for word in words[2:6]))
                labels[words[-1]] = (words[1], rect)
            elif kind == "string" and len(words) >= 3:
                properties[words[1]] = words[2:]
            else:
                raise ValueError
        except (ValueError, IndexError, ZeroDivisionError):
            raise ToolError(f"cannot read line {number} of a generated device: {line!r}") from None
    if scale is None:
        raise ToolError("a generated device has no magscale line")
    return layers, labels, properties


def _union(rects):
    return Rect(min(r.x1 for r in rects), min(r.y1 for r in rects),
                max(r.x2 for r in rects), max(r.y2 for r in rects))


def _metal(layers, metal):
    return [rect for name in _CONTACTS[metal] for rect in layers.get(name, [])]


def _pad(pieces, x, y):
    """The metal2 pad under a label: every piece that touches the piece holding the point."""
    seed = [rect for rect in pieces if rect.contains(x, y)]
    if not seed:
        raise ToolError(f"no metal2 under the terminal at ({x}, {y}) nm")
    pad = seed
    grown = True
    while grown:
        box = _union(pad)
        more = [rect for rect in pieces if rect not in pad
                and rect.x1 <= box.x2 and rect.x2 >= box.x1 and rect.y1 <= box.y2 and rect.y2 >= box.y1]
        pad += more
        grown = bool(more)
    return _union(pad)


def variant_from_mag(text):
    layers, labels, properties = parse_mag(text)
    if "FIXED_BBOX" not in properties:
        raise ToolError("a generated device has no FIXED_BBOX")
    # FIXED_BBOX is in the file's own units, as the rectangles are
    magscale = re.search(r"^magscale (\d+) (\d+)", text, re.M)
    scale = UNIT_NM * int(magscale.group(2)) // (2 * int(magscale.group(1)))
    try:
        fixed = Rect(*(int(word) * scale for word in properties["FIXED_BBOX"][:4]))
    except (TypeError, ValueError):
        raise ToolError("a generated device has a garbled FIXED_BBOX") from None
    extent = _union([rect for name, rects in layers.items() for rect in rects])

    metal2 = _metal(layers, "metal2")
    pads = {}
    for terminal, label in (("d", "D"), ("s", "S"), ("g", "G")):
        if label not in labels:
            raise ToolError(f"a generated device has no {label} label")
        _, point = labels[label]
        pads[terminal] = _pad(metal2, point.x1, point.y1)

    # the gate label sits on the top contact; the stub leaves from the bottom one
    pads["gate_top"] = pads["g"]
    gate_pieces = [rect for rect in metal2 if rect.x1 >= pads["d"].x2 and rect.x2 <= pads["s"].x1]
    bottom = min(rect.y1 for rect in gate_pieces)
    pads["g"] = _pad(gate_pieces, (pads["g"].x1 + pads["g"].x2) // 2, bottom)

    # left side of the guard ring: the leftmost contact column
    ring_layer = "hvnsubdiffcont" if "hvnsubdiffcont" in layers else "hvpsubdiffcont"
    if ring_layer not in layers:
        raise ToolError("a generated device has no guard ring")
    left = min(rect.x1 for rect in layers[ring_layer])
    sides = [rect for rect in layers[ring_layer] if rect.x1 == left]
    ring = _union(sides)
    return Variant(fixed, extent, pads, ring)


# Running Magic

def _magic_command(kit_root):
    magic = shutil.which("magic")
    if magic is None:
        raise ToolError("magic is not on PATH")
    rc = Path(kit_root) / MAGICRC
    if not rc.is_file():
        raise ToolError(f"the kit's magicrc is missing: {rc}")
    return [magic, "-dnull", "-noconsole", "-rcfile", str(rc)]


# What Magic prints on every good run of our scripts: start-up, box reports, generator and GDS progress
ROUTINE = [
    r"Magic \d+\.\d+ revision \d+ - Compiled on .*",
    r"Starting magic under Tcl interpreter",
    r"Using the terminal as the console\.",
    r"Using NULL graphics device\.",
    r"Processing system \.magicrc file",
    r"Switching to \w+ tool\.",
    r"Sourcing design \.magicrc for technology ihp-sg13g2 \.\.\.",
    r"\d+ Magic internal units = 1 Lambda",
    r"Input style sg13g2\(\): scaleFactor=\d+, multiplier=\d+",
    r"The following types are not handled by extraction and will be treated as non-electrical types:",
    r"    [a-z0-9 ]+",
    r"Scaled tech values by \d+ / \d+ to match internal grid scaling",
    r"Loading ihp-sg13g2 Device Generator Menu \.\.\.",
    r'Loading ".*" from command line\.',
    r'Using technology "ihp-sg13g2", version [\d.]+',
    r"Creating new cell",
    r"Root cell box:",
    r"\s*width x height\s+\(\s*llx,\s*lly\s*\),\s*\(\s*urx,\s*ury\s*\)(\s+area \(units\^2\))?",
    r"\s*(microns|lambda|internal):[-\d.x(), ]+",
    r'Moving label "\w+" from \w+ to \w+ in cell \w+\.',
    r"\s*Generating output for cell \w+",
    r"Writing '\w+'",
    r"VARIANT \d+ \w+",
]

# Lines that read like errors but are not. Each is (line, the line that must come just
# before it on the same stream or None, reason); {cell} is the cell that the script draws.
HARMLESS = [
    (r"WARNING: RLIMIT_NOFILE is above 1024 and Tcl_Version<9 this may cause runtime issues \[rlim_cur=\d+\]",
     None, "Tcl 8 warns of a high open-file limit at start-up, and our scripts open few files"),
    (r"Cell {cell} couldn't be read", None,
     "the script loads the cell that it is about to draw, which has no file yet, so Magic creates it"),
    (r"No such file or directory", r"Cell {cell} couldn't be read",
     "the reason that Magic gives for the line before"),
    (r"Can't write file named '\(UNNAMED\)'", None,
     "writeall force in the probe also offers Magic's empty start-up cell, which has no name"),
    (r"Writing '\(UNNAMED\)'", None, "the same empty start-up cell"),
    (r"Must specify name for cell \(UNNAMED\)\.", r"Writing '\(UNNAMED\)'", "the same empty start-up cell"),
]


def _unexpected(output, cell):
    """The first line of one output stream that is neither routine nor known to be harmless."""
    routine = re.compile("|".join(f"(?:{pattern})" for pattern in ROUTINE))
    harmless = [(re.compile(line.format(cell=re.escape(cell))),
                 re.compile(before.format(cell=re.escape(cell))) if before else None)
                for line, before, _ in HARMLESS]
    previous = ""
    for line in output.splitlines():
        if not line.strip():
            continue
        known = routine.fullmatch(line) or any(
            pattern.fullmatch(line) and (before is None or before.fullmatch(previous))
            for pattern, before in harmless)
        if not known:
            return line
        previous = line
    return None


def run_magic(script, folder, kit_root, cell):
    """Run a Magic script; fail on an exit code or on any line that is not known to be harmless."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    command = _magic_command(kit_root) + [str(Path(script).resolve())]
    environment = dict(os.environ, PDK_ROOT=str(Path(kit_root).parent), PDK="ihp-sg13g2")
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True, stdin=subprocess.DEVNULL,
                            env=environment)
    log = folder / "magic.out"
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise ToolError(f"magic failed on {script} (exit {result.returncode}); see {log}")

    # Magic exits 0 after a Tcl error in the script, so its output is read line by line
    for stream in (result.stderr, result.stdout):
        line = _unexpected(stream, cell)
        if line is not None:
            raise ToolError(f"magic reported '{line.strip()}' on {script}; see {log}")
    return result.stdout


def probe(device_list, folder, kit_root):
    """Generate each distinct device once and read its geometry back."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    keys = sorted({variant_key(device) for device in device_list})
    lines = ["drc off", "load probe", "box 0 0 0 0"]
    for index, (model, width, length) in enumerate(keys):
        lines.append(f"set cell [magic::gencell sg13g2::{model} v{index} "
                     f"w {_number(width)} l {_number(length)} {GENERATOR_OPTIONS}]")
        lines.append(f'puts "VARIANT {index} [instance list celldef v{index}]"')
    lines += ["writeall force", "quit -noprompt"]
    script = folder / "probe.tcl"
    script.write_text("\n".join(lines) + "\n")
    output = run_magic(script, folder, kit_root, "probe")

    found = dict(re.findall(r"^VARIANT (\d+) (\S+)$", output, re.M))
    variants = {}
    for index, key in enumerate(keys):
        name = found.get(str(index))
        path = folder / f"{name}.mag"
        if name is None or not path.is_file():
            raise ToolError(f"magic did not generate {key[0]} w={key[1]} l={key[2]}")
        variants[key] = variant_from_mag(path.read_text())
    return variants


# Placement and wiring

def _snap(nm):
    return UNIT_NM * round(nm / UNIT_NM)


def _bulk_overhang(variant):
    """How far the bulk contact's metal1 patch reaches left of the device's extent."""
    return max(0, variant.extent.x1 - (variant.ring.x1 - BULK_OFFSET - 250))


def _bulk_patch(variant):
    """Metal1 patch, via1 tile and metal2 pad left of the ring, in device coordinates."""
    ring = variant.ring
    top = ring.y2
    patch = Rect(ring.x1 - BULK_OFFSET - 150, top - 400, ring.x2, top)
    centre_x = _snap(ring.x1 - BULK_OFFSET)
    centre_y = _snap(top - 200)
    return patch, centre_x, centre_y


def _tied(device):
    """A device whose four terminals are on one net, as a dummy's are; its gate leaves upward,
    from the top contact."""
    return len(set(device.terminals.values())) == 1


def _well(device):
    """The well that a device sits in: the substrate, the shared vdd n-well, or a well of its own."""
    if device.model == "sg13_hv_nmos":
        return "substrate"
    return "vdd" if device.bulk == "vdd" else f"own {device.name}"


def _gap(left, right):
    """Space between two neighbours: wells on different nets, or a well beside the substrate's
    devices, keep the well gap."""
    same = _well(left) == _well(right) and not _well(left).startswith("own")
    return DEVICE_GAP if same else WELL_GAP


def _size(device, variants):
    variant = variants[variant_key(device)]
    return variant.extent.x2 - variant.extent.x1 + _bulk_overhang(variant)


def _segment_width(segment, variants):
    devices = segment.devices
    return (sum(_size(device, variants) for device in devices)
            + sum(_gap(a, b) for a, b in zip(devices, devices[1:])))


def column_pitch(rows, variants):
    """The least column pitch at which every row's segments keep the well gap between them and
    stay right of the cell's left edge."""
    pitch = 0.0
    for segments in rows:
        ordered = sorted(segments, key=lambda segment: segment.anchor)
        widths = [_segment_width(segment, variants) for segment in ordered]
        if ordered and ordered[0].anchor <= 0:
            raise ToolError(f"a segment's anchor {ordered[0].anchor} is not right of the cell's left edge")
        if ordered:
            pitch = max(pitch, widths[0] / 2 / ordered[0].anchor)
        for (first, width), (second, other) in zip(zip(ordered, widths), list(zip(ordered, widths))[1:]):
            if second.anchor <= first.anchor:
                raise ToolError(f"two segments of a row share the anchor {first.anchor}")
            pitch = max(pitch, ((width + other) / 2 + WELL_GAP) / (second.anchor - first.anchor))
    return pitch


def _trunk_column(net, xs, channels, taken, low_x, high_x):
    """The free grid column nearest the middle of a net's stubs, between low_x and high_x, that
    no trunk over an overlapping run of channels takes."""
    first, last = -(-low_x // TRACK_PITCH), high_x // TRACK_PITCH
    middle = min(max(round(xs[len(xs) // 2] / TRACK_PITCH), first), last)
    for step in range(2 * (last - first) + 1):
        column = middle + (step + 1) // 2 * (1 if step % 2 else -1)
        if first <= column <= last and not any(column == other and channels[0] <= top and channels[1] >= bottom
                                               for other, bottom, top in taken):
            taken.append((column, channels[0], channels[1]))
            return column * TRACK_PITCH
    raise ToolError(f"no free column between {low_x} and {high_x} nm for the trunk of {net}")


def _pack(intervals, weights):
    """A track for each interval, counted from the row that its stubs come from. The intervals
    with the most stubs are placed first, each on the nearest track where it keeps a track's
    spacing from the intervals already there, so that the busiest nets have the shortest stubs."""
    tracks = []  # per track, the intervals on it
    order = {}
    gap = TRACK_PITCH - TRACK_WIDTH
    for key, (left, right) in sorted(intervals.items(), key=lambda item: (-weights[item[0]], item[1][0], item[0])):
        for index, taken in enumerate(tracks):
            if all(right + gap <= first or last + gap <= left for first, last in taken):
                taken.append((left, right))
                order[key] = index
                break
        else:
            order[key] = len(tracks)
            tracks.append([(left, right)])
    return order, len(tracks)


def place_and_route(rows, variants, ports, groups=None):
    """Place the floor plan's rows from the bottom and wire them. Each terminal leaves its device
    by a metal2 stub, down into the channel below its row for the gate and up into the channel
    above for the drain, source and bulk, onto a metal3 track; a net on tracks in more than one
    channel, and every port, gets a metal4 trunk. groups maps a device's name to its layout
    group; a net whose terminals all lie in one group keeps its trunk over that group's devices."""
    layout = Layout()
    groups = groups or {}
    pitch = column_pitch(rows, variants)

    # x of every device
    placed = []  # (row, device, dx, at the row's top)
    segment_of = {}
    for index, segments in enumerate(rows):
        for number, segment in enumerate(segments):
            x = segment.anchor * pitch - _segment_width(segment, variants) / 2
            previous = None
            for device in segment.devices:
                variant = variants[variant_key(device)]
                if previous is not None:
                    x += _gap(previous, device)
                dx = _snap(x + _bulk_overhang(variant) - variant.extent.x1)
                placed.append((index, device, dx, segment.top))
                segment_of[device.name] = (index, number)
                x = dx + variant.extent.x2
                previous = device
    if not placed:
        raise ToolError("the floor plan has no devices")
    right = max(dx + variants[variant_key(device)].extent.x2 for _, device, dx, _ in placed)

    def stub_x(device, dx, terminal):
        variant = variants[variant_key(device)]
        if terminal == "b":
            return _bulk_patch(variant)[1] + dx
        pad = variant.pads["gate_top" if terminal == "g" and _tied(device) else terminal].shifted(dx, 0)
        if terminal == "g":
            return _snap((pad.x1 + pad.x2) / 2)
        gate = variant.pads["g"].shifted(dx, 0)
        # step away from the gate before rising past the top gate contact
        return pad.x2 - JOG - STUB_WIDTH // 2 if pad.x2 <= gate.x1 else pad.x1 + JOG + STUB_WIDTH // 2

    spans = defaultdict(list)  # (channel, half, net) -> stub xs
    for index, device, dx, _ in placed:
        for terminal in ("d", "s", "g", "b"):
            net = device.terminals[terminal]
            if terminal == "g" and not _tied(device):
                spans[(index, "from_above", net)].append(stub_x(device, dx, terminal))
            else:
                spans[(index + 1, "from_below", net)].append(stub_x(device, dx, terminal))

    # the group that holds every terminal of a net, if one does
    members = defaultdict(set)
    for _, device, _, _ in placed:
        for net in device.terminals.values():
            members[net].add(groups.get(device.name))
    group_x = defaultdict(lambda: [None, None])
    for _, device, dx, _ in placed:
        name = groups.get(device.name)
        if name is not None:
            extent = variants[variant_key(device)].extent.shifted(dx, 0)
            low, high = group_x[name]
            group_x[name] = [extent.x1 if low is None else min(low, extent.x1),
                             extent.x2 if high is None else max(high, extent.x2)]

    # trunks: ports beyond the devices' right edge, where they are labelled, and internal nets
    # over their own devices, at the free column nearest the middle of their stubs
    port_names = [name for name, _ in ports]
    keys_of = defaultdict(list)
    for key in spans:
        keys_of[key[2]].append(key)
    missing = [net for net in port_names if net not in keys_of]
    if missing:
        raise ToolError(f"ports with no device: {missing}")
    trunk_x = {net: _snap(right + TRUNK_MARGIN + order * TRACK_PITCH) for order, net in enumerate(port_names)}
    taken = []
    internal = sorted((net for net in keys_of if net not in trunk_x and len(keys_of[net]) > 1),
                      key=lambda net: (-len(keys_of[net]), net))
    for net in internal:
        xs = sorted(x for key in keys_of[net] for x in spans[key])
        channels = (min(key[0] for key in keys_of[net]), max(key[0] for key in keys_of[net]))
        owners = members[net]
        if len(owners) == 1 and None not in owners:
            low, high = group_x[next(iter(owners))]
        else:
            low, high = TRACK_PITCH, right - TRACK_PITCH
        trunk_x[net] = _trunk_column(net, xs, channels, taken, low, high)

    # metal3 tracks: each reaches from its stubs to its trunk, packed into as few tracks as the
    # channel's nets allow
    intervals = {}
    for key, xs in spans.items():
        ends = xs + ([trunk_x[key[2]]] if key[2] in trunk_x else [])
        left, end = min(ends) - VIA_REACH, max(ends) + VIA_REACH
        intervals[key] = (left, max(end, left + 600))
    channel_count = len(rows) + 1
    track_of, counts = {}, {}
    for channel in range(channel_count):
        for half in ("from_below", "from_above"):
            subset = {key: value for key, value in intervals.items() if key[0] == channel and key[1] == half}
            order, count = _pack(subset, {key: len(spans[key]) for key in subset})
            track_of.update(order)
            counts[(channel, half)] = count

    # heights: each channel from its tracks, each row from its tallest device
    row_heights = [max(variants[variant_key(device)].extent.y2 - variants[variant_key(device)].extent.y1
                       for segment in segments for device in segment.devices) for segments in rows]
    channel_y, channel_height, row_y = [], [], []
    y = 0
    for channel in range(channel_count):
        channel_y.append(y)
        tracks = counts[(channel, "from_below")] + counts[(channel, "from_above")]
        channel_height.append(2 * CHANNEL_MARGIN + max(tracks, 1) * TRACK_PITCH)
        y += channel_height[-1]
        if channel < len(rows):
            row_y.append(y)
            y += row_heights[channel]
    track_y = {}
    for key, order in track_of.items():
        channel, half, _ = key
        # the lower half counts up from the row below, the upper half down from the row above
        if half == "from_below":
            track_y[key] = channel_y[channel] + CHANNEL_MARGIN + TRACK_PITCH // 2 + order * TRACK_PITCH
        else:
            top = channel_y[channel] + channel_height[channel]
            track_y[key] = top - CHANNEL_MARGIN - TRACK_PITCH // 2 - order * TRACK_PITCH

    def wire(net, layer, rect):
        layout.shapes.append((layer, rect))
        layout.wires[net].append((layer, rect))

    # devices, pads and stubs
    wells = defaultdict(list)  # (row, segment, run) -> extents of neighbouring devices in the vdd well
    run = 0
    previous = None
    for index, device, dx, top in placed:
        variant = variants[variant_key(device)]
        bottom = row_y[index] + (row_heights[index] - (variant.extent.y2 - variant.extent.y1) if top else 0)
        dy = _snap(bottom - variant.extent.y1)
        layout.placements.append((device, dx + variant.fixed.x1, dy + variant.fixed.y1))
        extent = variant.extent.shifted(dx, dy)
        layout.extents[device.name] = extent
        if _well(device) == "vdd":
            if previous is None or _well(previous) != "vdd" or segment_of[previous.name] != segment_of[device.name]:
                run += 1
            wells[segment_of[device.name] + (run,)].append(extent)
        previous = device

        gate = variant.pads["g"].shifted(dx, dy)
        # the gate contact that stays unwired gets the metal2 area that it needs: the top one, or
        # the bottom one of a device whose terminals are all on one net, whose gate rises
        spare = variant.pads["g" if _tied(device) else "gate_top"].shifted(dx, dy)
        height = max(spare.y2 - spare.y1, _snap(PAD_AREA / (spare.x2 - spare.x1)) + UNIT_NM)
        if _tied(device):
            layout.shapes.append(("metal2", Rect(spare.x1, spare.y2 - height, spare.x2, spare.y2)))
        else:
            layout.shapes.append(("metal2", Rect(spare.x1, spare.y1, spare.x2, spare.y1 + height)))
        for terminal in ("d", "s", "g"):
            net = device.terminals[terminal]
            x = stub_x(device, dx, terminal)
            if terminal == "g":
                if _tied(device):
                    pad = variant.pads["gate_top"].shifted(dx, dy)
                    track = track_y[(index + 1, "from_below", net)]
                    wire(net, "metal2", Rect(x - STUB_WIDTH // 2, pad.y2 - 50, x + STUB_WIDTH // 2, track + VIA_REACH))
                else:
                    pad = variant.pads["g"].shifted(dx, dy)
                    track = track_y[(index, "from_above", net)]
                    wire(net, "metal2", Rect(x - STUB_WIDTH // 2, track - VIA_REACH, x + STUB_WIDTH // 2, pad.y1 + 50))
                wire(net, "via2", _via(x, track))
                continue
            pad = variant.pads[terminal].shifted(dx, dy)
            if pad.x2 <= gate.x1:
                joint = Rect(x - STUB_WIDTH // 2, pad.y2 - JOIN, pad.x2, pad.y2)
            else:
                joint = Rect(pad.x1, pad.y2 - JOIN, x + STUB_WIDTH // 2, pad.y2)
            wire(net, "metal2", joint)
            track = track_y[(index + 1, "from_below", net)]
            wire(net, "metal2", Rect(x - STUB_WIDTH // 2, pad.y2 - JOIN, x + STUB_WIDTH // 2, track + VIA_REACH))
            wire(net, "via2", _via(x, track))

        patch, centre_x, centre_y = _bulk_patch(variant)
        bulk = device.bulk
        wire(bulk, "metal1", patch.shifted(dx, dy))
        wire(bulk, "metal2", Rect(centre_x + dx - 150, centre_y + dy - 150, centre_x + dx + 150, centre_y + dy + 150))
        wire(bulk, "via1", _via(centre_x + dx, centre_y + dy))
        track = track_y[(index + 1, "from_below", bulk)]
        wire(bulk, "metal2", Rect(centre_x + dx - STUB_WIDTH // 2, centre_y + dy, centre_x + dx + STUB_WIDTH // 2,
                                  track + VIA_REACH))
        wire(bulk, "via2", _via(centre_x + dx, track))
    for extents in wells.values():
        layout.shapes.append(("nwell", _union(extents)))

    # tracks, and trunks with their vias
    for key, (left, end) in intervals.items():
        net = key[2]
        wire(net, "metal3", Rect(_snap(left), track_y[key] - TRACK_WIDTH // 2, _snap(end), track_y[key] + TRACK_WIDTH // 2))
        if net in trunk_x:
            wire(net, "via3", _via(trunk_x[net], track_y[key]))
    for net, x in trunk_x.items():
        ys = [track_y[key] for key in keys_of[net]]
        low = min(ys) - VIA_REACH
        high = max(max(ys) + VIA_REACH, low + 600)
        layout.trunks[net] = Rect(x - TRACK_WIDTH // 2, low, x + TRACK_WIDTH // 2, high)
        wire(net, "metal4", layout.trunks[net])
        if net in port_names:
            layout.labels.append((net, "metal4", Rect(x - TRACK_WIDTH // 2, high - 300, x + TRACK_WIDTH // 2, high)))

    # group boxes: the group's devices with the channels just below and above its rows
    for name in {groups[device.name] for _, device, _, _ in placed if device.name in groups}:
        indices = [index for index, device, _, _ in placed if groups.get(device.name) == name]
        low, high = group_x[name]
        top = channel_y[max(indices) + 1] + channel_height[max(indices) + 1]
        layout.groups[name] = Rect(low, channel_y[min(indices)], high, top)
    return layout


def _via(x, y):
    return Rect(x - VIA_TILE // 2, y - VIA_TILE // 2, x + VIA_TILE // 2, y + VIA_TILE // 2)


def draw(rows, ports, work, gds_path, kit_root, cell, source, groups=None):
    """Probe the floor plan's devices, place and route them and write the cell's GDS through
    Magic, with the script and its log in work; the GDS path."""
    work, gds_path = Path(work), Path(gds_path)
    device_list = [device for segments in rows for segment in segments for device in segment.devices]
    variants = probe(device_list, work / "probe", kit_root)
    layout = place_and_route(rows, variants, ports, groups)
    gds_path.parent.mkdir(parents=True, exist_ok=True)
    script_path = work / f"{cell}.tcl"
    script_path.write_text(script(cell, layout, os.path.relpath(gds_path, work), source))
    run_magic(script_path, work, kit_root, cell)
    if not gds_path.is_file():
        raise ToolError(f"magic wrote no GDS for {cell}; see {work / 'magic.out'}")
    return gds_path


# The script

def _box(rect):
    return f"box {_um(rect.x1)} {_um(rect.y1)} {_um(rect.x2)} {_um(rect.y2)}"


def script(cell, layout, gds_path, source):
    lines = [
        f"# Generated by fosic write from {source}; do not edit",
        "drc off",
        "snap internal",
        f"load {cell}",
        "",
        "# devices",
    ]
    for device, x, y in layout.placements:
        lines.append(f"box {_um(x)} {_um(y)} {_um(x)} {_um(y)}")
        lines.append(f"magic::gencell sg13g2::{device.model} {device.name} "
                     f"w {_number(device.w)} l {_number(device.l)} {GENERATOR_OPTIONS}")
    lines += ["", "# wiring"]
    order = ("nwell", "metal1", "metal2", "metal3", "metal4", "via1", "via2", "via3")
    for layer in order:
        for name, rect in layout.shapes:
            if name == layer:
                lines.append(f"{_box(rect)}; paint {layer}")
    lines += ["", "# ports"]
    for number, (text, layer, rect) in enumerate(layout.labels, start=1):
        lines.append(f"{_box(rect)}; label {{{text}}} c {layer}")
        lines.append(f"port make {number}")
        lines.append(f"port use {'power' if text == 'vdd' else 'ground' if text == 'vss' else 'signal'}")
    lines += [
        "",
        "select top cell",
        "save",
        f"gds write {gds_path}",
        "quit -noprompt",
    ]
    return "\n".join(lines) + "\n"
