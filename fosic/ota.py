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
            gates = (follower, f"g{pair}1{half}", f"g{pair}2{half}", f"g{pair}2{half}")
            for segment, gate in enumerate(gates):
                add(f"MR{index}S{segment}{half.upper()}", "mr", f"s{pair}2", gate, f"s{pair}1", "vdd")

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


# Function groups of the layout, each kind's rows filled outward from the input devices' row:
# the NMOS groups downward, the PMOS groups on vdd upward. The followers and their switches sit
# next to the input row and the MR segments just above it, so the MR gate nets and the pair
# sources stay within a few rows; the diodes at the input drains come before the output units.
NMOS_GROUPS = ("followers", "diodes", "outputs")
PMOS_GROUPS = ("mr", "tails", "sources")


def group(device):
    """The layout group of one of the OTA's devices."""
    if device.role in ("follower", "follower_sink", "switch_n"):
        return "followers"
    if device.role in ("mr", "switch_p"):
        return "mr"
    if device.role in ("tail", "tail_degeneration"):
        return "tails"
    if device.role in ("p_cascode", "p_mirror", "p_degeneration"):
        return "sources"
    if device.role == "input":
        return "input"
    # NMOS cascodes, mirror units and their degeneration: at an input drain, or at an output
    return "outputs" if device.name.startswith(("MOC", "MOM", "MOD")) else "diodes"


def layout_order(device_list):
    """The devices in the order that the layout fills its rows from the bottom: the NMOS groups
    from the farthest from the input row, then the input devices, then the PMOS groups."""
    order = list(reversed(NMOS_GROUPS)) + ["input"] + list(PMOS_GROUPS)
    return sorted(device_list, key=lambda device: order.index(group(device)))


def nets(device_list):
    """Every net name, ports first."""
    names = [name for name, _ in PORTS]
    for device in device_list:
        for net in device.terminals.values():
            if net not in names:
                names.append(net)
    return names
