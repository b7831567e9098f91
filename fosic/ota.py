"""Unit OTA: the device list that every writer draws from."""

from dataclasses import dataclass

from .design import OTA_ROLES

PORTS = (
    ("inp", "in"), ("inn", "in"),
    ("o1p", "out"), ("o1n", "out"), ("o2p", "out"), ("o2n", "out"),
    ("vtune", "in"), ("cs[1]", "in"), ("cs[0]", "in"),
    ("vbp", "in"), ("vcp", "in"), ("vcn", "in"),
    ("vdd", "inout"), ("vss", "inout"),
)

# Input sides: pair a and pair b, device 1 on inp and device 2 on inn
SIDES = ("a1", "a2", "b1", "b2")
GATE_OF_SIDE = {"1": "inp", "2": "inn"}

# MR halves: the follower node that gates them
HALVES = {"p": "vgp", "n": "vgn"}

# Each output sinks half from each pair, from the sides whose gate is named
OUTPUT_SIDES = {"o1p": ("a1", "b1"), "o1n": ("a2", "b2"), "o2p": ("a1", "b1"), "o2n": ("a2", "b2")}


@dataclass(frozen=True)
class Device:
    name: str
    role: str
    model: str
    drain: str
    gate: str
    source: str
    bulk: str
    w: float
    l: float

    @property
    def terminals(self):
        return {"d": self.drain, "g": self.gate, "s": self.source, "b": self.bulk}


def devices(design):
    """Every transistor of the OTA, in drawing order."""
    ota = design["ota"]
    result = []

    def add(name, role, drain, gate, source, bulk):
        result.append(Device(name, role, OTA_ROLES[role], drain, gate, source, bulk,
                             float(ota[role]["w"]), float(ota[role]["l"])))

    # input pairs, each device in its own well
    for side in SIDES:
        add(f"MIN{side.upper()}", "input", f"d{side}", GATE_OF_SIDE[side[1]], f"s{side}", f"s{side}")

    # degenerated tail sources
    for side in SIDES:
        add(f"MTAIL{side.upper()}", "tail", f"s{side}", "vbp", f"t{side}", "vdd")
        add(f"MTDEG{side.upper()}", "tail_degeneration", f"t{side}", "vss", "vdd", "vdd")

    # MR segments, one always on, one on cs[0] and two on cs[1]. Each segment is two halves
    # in parallel, gated from the inp and the inn follower, so that the conductance follows
    # the average of the two gates, which is the input common mode.
    for index, pair in enumerate("ab", start=1):
        for half, follower in HALVES.items():
            # the drain is the half's left end in the layout, which faces the pair's left input device
            # (floor plan below)
            drain, source = (f"s{pair}1", f"s{pair}2") if pair == "a" else (f"s{pair}2", f"s{pair}1")
            gates = (follower, f"g{pair}1{half}", f"g{pair}2{half}", f"g{pair}2{half}")
            for segment, gate in enumerate(gates):
                add(f"MR{index}S{segment}{half.upper()}", "mr", drain, gate, source, "vdd")

            # an off half has its gate pulled to vdd, so that no gate net hangs on a pair source
            for bit in (0, 1):
                group = f"g{pair}{bit + 1}{half}"
                tag = f"{pair.upper()}{bit}{half.upper()}"
                add(f"MSN{tag}", "switch_n", group, f"cs[{bit}]", follower, "vss")
                add(f"MSP{tag}", "switch_p", group, f"cs[{bit}]", "vdd", "vdd")

    # a follower and its own sink for each input
    for half, follower in HALVES.items():
        add(f"MF{half.upper()}", "follower", "vdd", f"in{half}", follower, "vss")
        add(f"MFS{half.upper()}", "follower_sink", follower, "vtune", "vss", "vss")

    # cascoded, degenerated NMOS diodes at the input drains, two mirror units each
    for side in SIDES:
        tag = side.upper()
        add(f"MNC{tag}", "n_cascode", f"d{side}", "vcn", f"c{side}", "vss")
        for unit in (0, 1):
            add(f"MNM{tag}U{unit}", "n_mirror", f"c{side}", f"d{side}", f"r{side}", "vss")
            add(f"MND{tag}U{unit}", "n_degeneration", f"r{side}", "vdd", "vss", "vss")

    # a dummy unit at each end of each diode's row of mirror units, so that every unit has a
    # unit on either side; all four terminals on vss
    for side in SIDES:
        for end in ("L", "R"):
            result.append(Device(f"MDN{side.upper()}{end}", "n_dummy", OTA_ROLES["n_mirror"], "vss", "vss", "vss",
                                 "vss", float(ota["n_mirror"]["w"]), float(ota["n_mirror"]["l"])))

    # NMOS output sinks, one mirror unit from each pair
    for output, sides in OUTPUT_SIDES.items():
        tag = output.upper()
        add(f"MOC{tag}", "n_cascode", output, "vcn", f"c{output}", "vss")
        for side in sides:
            add(f"MOM{tag}{side.upper()}", "n_mirror", f"c{output}", f"d{side}", f"r{output}{side}", "vss")
            add(f"MOD{tag}{side.upper()}", "n_degeneration", f"r{output}{side}", "vdd", "vss", "vss")

    # PMOS output sources
    for output in OUTPUT_SIDES:
        tag = output.upper()
        add(f"MPC{tag}", "p_cascode", output, "vcp", f"p{output}", "vdd")
        add(f"MPM{tag}", "p_mirror", f"p{output}", "vbp", f"q{output}", "vdd")
        add(f"MPD{tag}", "p_degeneration", f"q{output}", "vss", "vdd", "vdd")

    return result


# The layout's floor plan. Four side columns hold a1, a2, b2 and b1 from the left, so that the
# two inp devices stand outside the two inn devices and both inputs share a centroid. Each column
# has, from the bottom, the PMOS source of one output with its cascode, the tail of its side, its
# input device beside its diode's cascode, and above them the diode's mirror units in one row
# (a dummy at each end, the diode's two units outside the two output units that copy it, so that
# diode and copies share a centroid), one output cascode, and the units' degeneration devices in
# rows of their own in the same order. Between the tails and the input row each pair's MR halves
# stack near the middle of its two columns, those gated from the inp follower below those gated
# from the inn follower, and under each stack of four a row holds the four switches of each pair
# and the follower that feeds them, so that the follower's node meets the switches' sources and
# the always-on halves' gates in one channel.
COLUMNS = ("a1", "a2", "b2", "b1")
OUTPUT_OF_COLUMN = {"a1": "o1p", "a2": "o1n", "b2": "o2n", "b1": "o2p"}
PAIR_ANCHORS = {"a": 1.3, "b": 2.7}
FOLLOWER_ANCHOR = 2.0
# the outer input devices a little nearer their pair's MR stack than their columns' middle
INPUT_ANCHORS = {"a1": 0.6, "a2": 1.5, "b2": 2.5, "b1": 3.4}
# the rows of one MR half-stack from the bottom: the switches' row, then the segments
MR_STACK = ("switches", "S0", "S1", "S2", "S3")


@dataclass(frozen=True)
class Segment:
    """A run of devices, left to right, centred at an anchor counted in column pitches from
    the cell's left edge, each at the bottom of its row or, with top, at the top."""
    anchor: float
    devices: tuple
    top: bool = False


def mirror_units(side):
    """The mirror units of one side's diode in their row: the diode's two outside, the output
    units that copy it inside, so that the copies and the diode share a centroid."""
    outputs = [output for output, sides in OUTPUT_SIDES.items() if side in sides]
    tag = side.upper()
    return ([f"MNM{tag}U0"] + [f"MOM{output.upper()}{tag}" for output in outputs] + [f"MNM{tag}U1"])


def degeneration_of(unit):
    """The degeneration device in series with a mirror unit."""
    return unit.replace("MNM", "MND", 1).replace("MOM", "MOD", 1)


def floorplan(device_list):
    """The rows of the layout from the bottom, each a list of segments."""
    by_name = {device.name: device for device in device_list}

    def pick(*names):
        return tuple(by_name[name] for name in names)

    def column(index, *names, top=False):
        return Segment(index + 0.5, pick(*names), top)

    rows = []
    # PMOS output sources, each chained from the output to vdd
    rows.append([column(index, *(f"M{kind}{OUTPUT_OF_COLUMN[side].upper()}" for kind in ("PC", "PM", "PD")))
                 for index, side in enumerate(COLUMNS)])
    # tails, mirrored about the middle: each tail's drain on the side of the MR pad that its net
    # reaches, to the right in pair a's columns and to the left in pair b's
    rows.append([column(index, *((f"MTDEG{side.upper()}", f"MTAIL{side.upper()}") if side[0] == "a"
                                 else (f"MTAIL{side.upper()}", f"MTDEG{side.upper()}")))
                 for index, side in enumerate(COLUMNS)])
    # for each follower, its switches with the follower in the middle, then its MR halves
    for half in HALVES:
        tag = half.upper()
        for place in MR_STACK:
            segments = []
            for index, pair in enumerate("ab", start=1):
                if place == "switches":
                    names = [f"MS{kind}{pair.upper()}{bit}{tag}" for kind in ("P", "N") for bit in (0, 1)]
                else:
                    names = [f"MR{index}{place}{tag}"]
                segments.append(Segment(PAIR_ANCHORS[pair], pick(*(names if pair == "a" else reversed(names)))))
            if place == "switches":
                segments.insert(1, Segment(FOLLOWER_ANCHOR, pick(f"MF{tag}", f"MFS{tag}")))
            rows.append(segments)
    # input devices, each with the cascode of its diode to its right, whose drains meet in the
    # channel above, at the row's top, since the cascode is the shorter
    rows.append([Segment(INPUT_ANCHORS[side], pick(f"MIN{side.upper()}", f"MNC{side.upper()}"), True)
                 for side in COLUMNS])
    # the mirror units of each diode, then the output cascodes
    rows.append([column(index, f"MDN{side.upper()}L", *mirror_units(side), f"MDN{side.upper()}R")
                 for index, side in enumerate(COLUMNS)])
    rows.append([column(index, f"MOC{OUTPUT_OF_COLUMN[side].upper()}") for index, side in enumerate(COLUMNS)])
    # the units' degeneration, one row for each unit's place in the mirror row
    for place in range(4):
        rows.append([column(index, degeneration_of(mirror_units(side)[place])) for index, side in enumerate(COLUMNS)])

    placed = [device.name for segments in rows for segment in segments for device in segment.devices]
    missing = sorted(set(by_name) - set(placed))
    if missing or len(placed) != len(set(placed)):
        raise ValueError(f"the floor plan leaves out {missing} or places a device twice")
    return rows


def group(device):
    """The layout group of one of the OTA's devices: each input pair with its MR segments and
    tails, the followers, each side's diode with the output units that copy it, the output
    cascodes, and each output's PMOS source with its cascode."""
    name = device.name
    if device.role in ("input", "tail", "tail_degeneration"):
        return f"pair {name[-2].lower()}"
    if device.role in ("mr", "switch_n", "switch_p"):
        return "pair a" if name.startswith(("MR1", "MSNA", "MSPA")) else "pair b"
    if device.role in ("follower", "follower_sink"):
        return "followers"
    if device.role in ("p_cascode", "p_mirror", "p_degeneration"):
        return f"source {name[3:].lower()}"
    if name.startswith("MOC"):
        return "output cascodes"
    # diode devices and the output units that copy a side, by that side
    return f"diode {name[-2:].lower()}" if name.startswith(("MOM", "MOD")) else f"diode {name[3:5].lower()}"


def nets(device_list):
    """Every net name, ports first."""
    names = [name for name, _ in PORTS]
    for device in device_list:
        for net in device.terminals.values():
            if net not in names:
                names.append(net)
    return names
