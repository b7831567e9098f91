"""The OTA's connections against the plan's description of the cell, net by net."""

import pytest

from fosic import design, ota

RAILS = {"vdd", "vss"}


@pytest.fixture(scope="module")
def device_list(sized_flf7):
    return ota.devices(sized_flf7)


def by_role(device_list, role):
    return [device for device in device_list if device.role == role]


def channel(device):
    return {device.drain, device.source}


def test_input_devices_in_their_own_wells(device_list):
    inputs = by_role(device_list, "input")
    assert len(inputs) == 4
    assert all(device.model == "sg13_hv_pmos" and device.bulk == device.source for device in inputs)
    assert len({device.source for device in inputs}) == 4
    assert sorted(device.gate for device in inputs) == ["inn", "inn", "inp", "inp"]


def test_tails_degenerated_from_vdd(device_list):
    inputs = by_role(device_list, "input")
    assert len(inputs) == 4
    for device in inputs:
        tail = [other for other in by_role(device_list, "tail") if other.drain == device.source]
        assert len(tail) == 1 and tail[0].gate == "vbp"
        degeneration = [other for other in by_role(device_list, "tail_degeneration") if other.drain == tail[0].source]
        assert len(degeneration) == 1 and degeneration[0].source == "vdd"


def test_degeneration_gates_at_the_rail(device_list):
    degenerations = [device for device in device_list if device.role.endswith("degeneration")]
    # four tails, two units in each of four diodes and eight output units, four PMOS sources
    assert len(degenerations) == 4 + 8 + 8 + 4
    for device in degenerations:
        on = "vss" if device.model == "sg13_hv_pmos" else "vdd"
        assert device.gate == on, device.name
        assert device.l >= 20 * design.MIN_LENGTH[device.model], device.name


def test_mr_joins_the_sources_of_one_pair(device_list):
    inputs = {device.source: device for device in by_role(device_list, "input")}
    segments = by_role(device_list, "mr")
    assert len(inputs) == 4 and len(segments) == 2 * 2 * design.SEGMENTS
    for device in segments:
        ends = channel(device)
        assert ends <= set(inputs), device.name
        assert sorted(inputs[end].gate for end in ends) == ["inn", "inp"], device.name
        assert device.bulk == "vdd"


def conducting(device_list, node, code):
    """Devices among the switches that connect to node, and conduct at this code."""
    result = []
    for device in device_list:
        if device.role not in ("switch_n", "switch_p") or node not in channel(device):
            continue
        bit = (code >> int(device.gate[3])) & 1
        if (device.role == "switch_n") == bool(bit):
            result.append(device)
    return result


@pytest.mark.parametrize("code", range(4))
def test_code_sets_the_segments(device_list, code):
    followers = {device.source for device in by_role(device_list, "follower")}
    on = {"a": [], "b": []}
    off = {"a": [], "b": []}
    segments = by_role(device_list, "mr")
    assert len(segments) == 2 * 2 * design.SEGMENTS
    for device in segments:
        if device.gate in followers:
            gate = device.gate
        else:
            # a switched gate has exactly one switch on at every code
            switches = conducting(device_list, device.gate, code)
            assert len(switches) == 1, (device.name, code)
            gate = (channel(switches[0]) - {device.gate}).pop()
        if gate in followers:
            on[device.source[1]].append(gate)
        else:
            # off: the gate is pulled to vdd, above both ends of the MR
            assert gate == "vdd", (device.name, code)
            off[device.source[1]].append(gate)
    for pair in "ab":
        assert len(on[pair]) == 2 * (1 + code)
        assert on[pair].count("vgp") == on[pair].count("vgn")
        assert len(off[pair]) == 2 * (design.SEGMENTS - 1 - code)


def test_no_switch_joins_a_gate_net_to_a_pair_source(device_list):
    # at code 0 every switched MR gate net hangs on its PMOS switch; neither switch may lead to
    # a pair source, whose capacitance would then carry the gate net's
    sources = {device.source for device in by_role(device_list, "input")}
    switches = by_role(device_list, "switch_n") + by_role(device_list, "switch_p")
    assert len(switches) == 2 * 2 * 2 * 2
    assert all(not channel(device) & sources for device in switches)


def test_followers_track_each_input(device_list):
    followers = by_role(device_list, "follower")
    assert {(device.gate, device.source, device.drain) for device in followers} == {
        ("inp", "vgp", "vdd"), ("inn", "vgn", "vdd")}
    sinks = by_role(device_list, "follower_sink")
    assert {(device.drain, device.gate, device.source) for device in sinks} == {
        ("vgp", "vtune", "vss"), ("vgn", "vtune", "vss")}


def test_diodes_and_output_mirrors(device_list):
    inputs = {device.drain: device for device in by_role(device_list, "input")}
    cascodes = {device.drain: device for device in by_role(device_list, "n_cascode")}
    mirrors = by_role(device_list, "n_mirror")
    assert len(inputs) == 4 and len(cascodes) == 8 and len(mirrors) == 16
    for drain in inputs:
        # cascoded diode: the mirror gate is the input drain, on top of the cascode
        assert cascodes[drain].gate == "vcn"
        units = [device for device in mirrors if device.gate == drain and device.drain == cascodes[drain].source]
        assert len(units) == 2
    for output in ("o1p", "o1n", "o2p", "o2n"):
        units = [device for device in mirrors if device.drain == cascodes[output].source]
        pairs = sorted(inputs[device.gate].source[1] for device in units)
        sides = {inputs[device.gate].gate for device in units}
        assert pairs == ["a", "b"], output
        assert sides == {"inp" if output.endswith("p") else "inn"}, output
    # every mirror device is the same unit
    assert len({(device.w, device.l) for device in mirrors}) == 1


def test_pmos_output_sources(device_list):
    for output in ("o1p", "o1n", "o2p", "o2n"):
        cascode = [device for device in by_role(device_list, "p_cascode") if device.drain == output]
        assert len(cascode) == 1 and cascode[0].gate == "vcp"
        source = [device for device in by_role(device_list, "p_mirror") if device.drain == cascode[0].source]
        assert len(source) == 1 and source[0].gate == "vbp"


def test_nothing_floats(device_list):
    terminals = {}
    for device in device_list:
        for net in device.terminals.values():
            terminals[net] = terminals.get(net, 0) + 1
    ports = {name for name, _ in ota.PORTS}
    inner = {net for net in terminals if net not in ports}
    # pair sources, drains and tails, switched gates, followers, NMOS diodes and outputs, PMOS sources
    assert len(inner) == 4 * 3 + 8 + 2 + 4 * 2 + 4 + 8 + 4 * 2
    # an inner net that only one terminal touches is open
    assert not [net for net in inner if terminals[net] < 2]
    assert not [net for net in inner if all(net in {device.gate, device.bulk} for device in device_list
                                            if net in device.terminals.values())]


def test_dummies_are_mirror_units_on_vss(device_list, sized_flf7):
    dummies = by_role(device_list, "n_dummy")
    # one at each end of each diode's row of units
    assert len(dummies) == 8
    unit = sized_flf7["ota"]["n_mirror"]
    for device in dummies:
        assert set(device.terminals.values()) == {"vss"}, device.name
        assert (device.model, device.w, device.l) == ("sg13_hv_nmos", unit["w"], unit["l"]), device.name
