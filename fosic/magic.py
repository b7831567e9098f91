"""Magic layout writer: devices from the kit's generators, wiring on a track grid."""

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
ROW_WIDTH = 120_000
TRUNK_MARGIN = 2000

GENERATOR_OPTIONS = "nf 1 m 1 guard 1 topc 1 botc 1"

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


def _row_kind(device):
    if device.model == "sg13_hv_nmos":
        return "nmos"
    return "pmos_own" if device.bulk != "vdd" else "pmos"


def _rows(device_list, variants):
    """Fill rows by kind: NMOS at the bottom, the input devices, then PMOS on vdd."""
    rows = []
    for kind in ("nmos", "pmos_own", "pmos"):
        gap = WELL_GAP if kind == "pmos_own" else DEVICE_GAP
        current, width = [], 0
        for device in (d for d in device_list if _row_kind(d) == kind):
            extent = variants[variant_key(device)].extent
            size = extent.x2 - extent.x1 + _bulk_overhang(variants[variant_key(device)])
            if current and width + gap + size > ROW_WIDTH:
                rows.append((kind, current))
                current, width = [], 0
            current.append(device)
            width += size + (gap if len(current) > 1 else 0)
        if current:
            rows.append((kind, current))
    return rows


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


def place_and_route(device_list, variants, ports):
    layout = Layout()
    rows = _rows(device_list, variants)

    # terminal stubs: (net, x, y at the device, channel, side) where side is up or down
    stubs = []
    row_boxes = []
    y = 0
    channel_nets = defaultdict(lambda: {"from_below": set(), "from_above": set()})

    # first pass: row heights, so channels can be sized afterwards
    row_heights = []
    for kind, members in rows:
        extents = [variants[variant_key(d)].extent for d in members]
        row_heights.append(max(e.y2 - e.y1 for e in extents))

    for index, (kind, members) in enumerate(rows):
        for device in members:
            for terminal, net in device.terminals.items():
                channel = index if terminal == "g" else index + 1
                half = "from_above" if terminal == "g" else "from_below"
                channel_nets[channel][half].add(net)

    # channel heights from their track counts
    def channel_height(channel):
        nets = channel_nets[channel]
        tracks = len(nets["from_below"]) + len(nets["from_above"])
        return 2 * CHANNEL_MARGIN + max(tracks, 1) * TRACK_PITCH

    channel_y = {}
    y = 0
    for index, (kind, members) in enumerate(rows):
        channel_y[index] = y
        y += channel_height(index)
        row_boxes.append(y)
        y += row_heights[index]
    channel_y[len(rows)] = y

    # tracks: the lower half takes nets from the row below, the upper half the gates of the row above
    tracks = {}
    for channel, nets in channel_nets.items():
        base = channel_y[channel] + CHANNEL_MARGIN + TRACK_PITCH // 2
        for order, net in enumerate(sorted(nets["from_below"])):
            tracks[(channel, "from_below", net)] = base + order * TRACK_PITCH
        base += len(nets["from_below"]) * TRACK_PITCH
        for order, net in enumerate(sorted(nets["from_above"])):
            tracks[(channel, "from_above", net)] = base + order * TRACK_PITCH

    # devices and their stubs
    right = 0
    for index, (kind, members) in enumerate(rows):
        gap = WELL_GAP if kind == "pmos_own" else DEVICE_GAP
        x = 0
        row_bottom = row_boxes[index]
        well = []
        for device in members:
            variant = variants[variant_key(device)]
            overhang = _bulk_overhang(variant)
            # lower left of the extent, so the fixed box's lower left follows
            dx = _snap(x + overhang - variant.extent.x1)
            dy = _snap(row_bottom - variant.extent.y1)
            layout.placements.append((device, dx + variant.fixed.x1, dy + variant.fixed.y1))
            x = dx + variant.extent.x2 + gap
            right = max(right, dx + variant.extent.x2)
            if kind == "pmos":
                well.append(variant.extent.shifted(dx, dy))

            gate = variant.pads["g"].shifted(dx, dy)

            # the top gate contact stays unwired: give it the metal2 area it needs
            top_pad = variant.pads["gate_top"].shifted(dx, dy)
            height = max(top_pad.y2 - top_pad.y1, _snap(PAD_AREA / (top_pad.x2 - top_pad.x1)) + UNIT_NM)
            layout.shapes.append(("metal2", Rect(top_pad.x1, top_pad.y1, top_pad.x2, top_pad.y1 + height)))
            for terminal in ("d", "s", "g"):
                pad = variant.pads[terminal].shifted(dx, dy)
                net = device.terminals[terminal]
                if terminal == "g":
                    centre = _snap((pad.x1 + pad.x2) / 2)
                    stubs.append((net, centre, pad.y1 + 50, index, "from_above"))
                    continue
                # step away from the gate before rising past the top gate contact
                if pad.x2 <= gate.x1:
                    centre = pad.x2 - JOG - STUB_WIDTH // 2
                    joint = Rect(centre - STUB_WIDTH // 2, pad.y2 - JOIN, pad.x2, pad.y2)
                else:
                    centre = pad.x1 + JOG + STUB_WIDTH // 2
                    joint = Rect(pad.x1, pad.y2 - JOIN, centre + STUB_WIDTH // 2, pad.y2)
                layout.shapes.append(("metal2", joint))
                stubs.append((net, centre, pad.y2 - JOIN, index + 1, "from_below"))

            patch, centre_x, centre_y = _bulk_patch(variant)
            layout.shapes.append(("metal1", patch.shifted(dx, dy)))
            layout.shapes.append(("metal2", Rect(centre_x + dx - 150, centre_y + dy - 150,
                                                 centre_x + dx + 150, centre_y + dy + 150)))
            layout.shapes.append(("via1", Rect(centre_x + dx - VIA_TILE // 2, centre_y + dy - VIA_TILE // 2,
                                               centre_x + dx + VIA_TILE // 2, centre_y + dy + VIA_TILE // 2)))
            stubs.append((device.bulk, centre_x + dx, centre_y + dy, index + 1, "from_below"))
        if well:
            layout.shapes.append(("nwell", _union(well)))

    # stubs to their tracks
    spans = defaultdict(list)
    for net, x, y_pin, channel, half in stubs:
        track = tracks[(channel, half, net)]
        if half == "from_below":
            rect = Rect(x - STUB_WIDTH // 2, y_pin, x + STUB_WIDTH // 2, track + VIA_REACH)
        else:
            rect = Rect(x - STUB_WIDTH // 2, track - VIA_REACH, x + STUB_WIDTH // 2, y_pin)
        layout.shapes.append(("metal2", rect))
        layout.shapes.append(("via2", _via(x, track)))
        spans[(channel, half, net)].append(x)

    # trunks on metal4 for nets on several tracks, and for every port
    port_names = [name for name, _ in ports]
    tracks_of = defaultdict(list)
    for key in spans:
        tracks_of[key[2]].append(key)
    trunk_nets = [net for net in port_names if net in tracks_of]
    trunk_nets += sorted(net for net in tracks_of if net not in trunk_nets and len(tracks_of[net]) > 1)
    missing = [net for net in port_names if net not in tracks_of]
    if missing:
        raise ToolError(f"ports with no device: {missing}")
    # ports on trunks beyond the devices' right edge, where they are labelled; an internal net on a
    # trunk of its own over its devices, at the grid column nearest the middle of its stubs that no
    # trunk of an overlapping height takes
    ports_on_trunks = [net for net in trunk_nets if net in port_names]
    trunk_x = {net: _snap(right + TRUNK_MARGIN + order * TRACK_PITCH) for order, net in enumerate(ports_on_trunks)}
    taken = []
    for net in sorted((net for net in trunk_nets if net not in port_names),
                      key=lambda net: (-len(tracks_of[net]), net)):
        xs = sorted(x for key in tracks_of[net] for x in spans[key])
        ys = [tracks[key] for key in tracks_of[net]]
        low, high = min(ys) - TRACK_PITCH, max(ys) + TRACK_PITCH
        middle = round(xs[len(xs) // 2] / TRACK_PITCH)
        last = (right - TRACK_PITCH) // TRACK_PITCH
        for step in range(2 * last + 1):
            column = middle + (step + 1) // 2 * (1 if step % 2 else -1)
            if 1 <= column <= last and not any(column == other and low <= top and high >= bottom
                                               for other, bottom, top in taken):
                break
        else:
            raise ToolError(f"no free column over the devices for the trunk of {net}")
        taken.append((column, low, high))
        trunk_x[net] = column * TRACK_PITCH

    for key, xs in spans.items():
        net = key[2]
        y_track = tracks[key]
        left = min(xs) - VIA_REACH
        end = max(xs) + VIA_REACH
        if net in trunk_x:
            left = min(left, trunk_x[net] - VIA_REACH)
            end = max(end, trunk_x[net] + VIA_REACH)
            layout.shapes.append(("via3", _via(trunk_x[net], y_track)))
        end = max(end, left + 600)
        layout.shapes.append(("metal3", Rect(left, y_track - TRACK_WIDTH // 2, end, y_track + TRACK_WIDTH // 2)))

    for net, x in trunk_x.items():
        ys = [tracks[key] for key in tracks_of[net]]
        low = min(ys) - VIA_REACH
        high = max(max(ys) + VIA_REACH, low + 600)
        layout.trunks[net] = Rect(x - TRACK_WIDTH // 2, low, x + TRACK_WIDTH // 2, high)
        layout.shapes.append(("metal4", layout.trunks[net]))
        if net in port_names:
            layout.labels.append((net, "metal4", Rect(x - TRACK_WIDTH // 2, high - 300, x + TRACK_WIDTH // 2, high)))
    return layout


def _via(x, y):
    return Rect(x - VIA_TILE // 2, y - VIA_TILE // 2, x + VIA_TILE // 2, y + VIA_TILE // 2)


def draw(device_list, ports, work, gds_path, kit_root, cell, source):
    """Probe the devices, place and route them and write the cell's GDS through Magic, with the
    script and its log in work; the GDS path."""
    work, gds_path = Path(work), Path(gds_path)
    variants = probe(device_list, work / "probe", kit_root)
    layout = place_and_route(device_list, variants, ports)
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
