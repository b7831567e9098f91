"""The OTA's wiring capacitances: pairing the extraction's nets with the schematic's, their sums
per net and per pair of nets, the committed file and its check, the annotated netlist, and the
excess pole that it gives."""

import math
import shutil
from pathlib import Path

import pytest

from fosic import cli, design, ngspice, noise, parasitics, runner, sizing, tables
from fosic.parasitics import ParasiticsError

ROOT = Path(__file__).resolve().parents[1]
BUILD = ROOT / "build"
CONFIG = ROOT / "signoff" / "flf7.toml"
COMMITTED = ROOT / "designs" / parasitics.FILE
LIMITS = ROOT / "signoff" / "flf7.limits.toml"

# Two pairs, A and B, on the same inputs, which only their names tell apart
SCHEMATIC = """\
* two pairs
.subckt ota inp inn out vdd vss
XMA1 da1 inp sa vss sg13_hv_nmos w=1u l=1u ng=1 m=1
XMA2 da2 inn sa vss sg13_hv_nmos w=1u l=1u ng=1 m=1
XMTA sa vss vss vss sg13_hv_nmos w=2u l=4u ng=1 m=1
XMLA1 da1 da1 vdd vdd sg13_hv_pmos w=1u l=2u ng=1 m=1
XMLA2 da2 da2 vdd vdd sg13_hv_pmos w=1u l=2u ng=1 m=1
XMB1 db1 inp sb vss sg13_hv_nmos w=1u l=1u ng=1 m=1
XMB2 db2 inn sb vss sg13_hv_nmos w=1u l=1u ng=1 m=1
XMTB sb vss vss vss sg13_hv_nmos w=2u l=4u ng=1 m=1
XMLB1 db1 db1 vdd vdd sg13_hv_pmos w=1u l=2u ng=1 m=1
XMLB2 db2 db2 vdd vdd sg13_hv_pmos w=1u l=2u ng=1 m=1
XMOA out da2 vdd vdd sg13_hv_pmos w=1u l=2u ng=1 m=1
XMOB out db2 vdd vdd sg13_hv_pmos w=1u l=2u ng=1 m=1
.ends
"""

# The same circuit as Magic names it, devices reordered and some drains and sources swapped;
# A's nets lie at y = 1 and B's at y = 9
EXTRACTED = """\
* ota, extracted by Magic
.subckt ota inp inn out vdd vss
X0 net_3_00_9_00 vss vss vss sg13_hv_nmos ad=0.68p w=2u l=4u pre_layout=0
X1 net_1_00_9_00 inp net_3_00_9_00 vss sg13_hv_nmos w=1u l=1u pre_layout=0
X2 net_3_00_9_00 inn net_2_00_9_00 vss sg13_hv_nmos w=1u l=1u pre_layout=0
X3 vdd net_1_00_9_00 net_1_00_9_00 vdd sg13_hv_pmos w=1u l=2u pre_layout=0
X4 net_2_00_9_00 net_2_00_9_00 vdd vdd sg13_hv_pmos w=1u l=2u pre_layout=0
X5 net_1_00_1_00 inp net_3_00_1_00 vss sg13_hv_nmos w=1u l=1u pre_layout=0
X6 net_2_00_1_00 inn net_3_00_1_00 vss sg13_hv_nmos w=1u l=1u pre_layout=0
X7 vss vss net_3_00_1_00 vss sg13_hv_nmos w=2u l=4u pre_layout=0
X8 net_1_00_1_00 net_1_00_1_00 vdd vdd sg13_hv_pmos w=1u l=2u pre_layout=0
X9 vdd net_2_00_1_00 net_2_00_1_00 vdd sg13_hv_pmos w=1u l=2u pre_layout=0
X10 out net_2_00_9_00 vdd vdd sg13_hv_pmos w=1u l=2u pre_layout=0
X11 vdd net_2_00_1_00 out vdd sg13_hv_pmos w=1u l=2u pre_layout=0
Cw0 net_1_00_1_00 vss 1e-14
Cw1 net_1_00_1_00 net_2_00_1_00 5f
Cw2 net_2_00_1_00 inp 0.002p
Cw3 net_3_00_1_00 net_3_00_1_00 7f
Cw4 net_1_00_9_00 vdd 30f
Cw5 vdd vss 100f
.ends ota
"""

# By hand from the capacitors above: A's drains 10 + 5 and 5 + 2 fF, B's 30 fF, the self-capacitor
# adds nothing and vdd to vss is no internal net's
HAND_FF = {"da1": 15.0, "da2": 7.0, "sa": 0.0, "db1": 30.0, "db2": 0.0, "sb": 0.0}
HAND_COUPLINGS_FF = {("da1", "da2"): 5.0, ("da1", "vss"): 10.0, ("da2", "inp"): 2.0, ("db1", "vdd"): 30.0}
HAND = parasitics.Parasitics(HAND_FF, HAND_COUPLINGS_FF)

# At ss_hot on the reference build, ngspice-45, the schematic alone gives 2.23 MHz at the low setting
# and 9.71 MHz at the top, the annotated copy 26.7 and 2.06 MHz, and the extracted cell 27.8 and
# 2.07 MHz. With every net's total to ground instead, the copy gave 9.20 and 2.49 MHz.
POLE_TOLERANCE = 0.20


def write(folder, name, text):
    path = Path(folder) / name
    path.write_text(text)
    return path


def built(path):
    if not Path(path).is_file():
        pytest.fail(f"{path} is missing: the test reads the reference build, so run make first")
    return Path(path)


# Pairing and sums

def test_pairs_follow_the_extracted_names_in_order(tmp_path):
    schematic = parasitics.read(write(tmp_path, "schematic.spice", SCHEMATIC))
    extracted = parasitics.read(write(tmp_path, "extracted.spice", EXTRACTED))
    pairing = parasitics.correspondence(schematic, extracted)
    assert {net: pairing[net] for net in ("da1", "da2", "sa", "db1", "db2", "sb")} == {
        "da1": "net_1_00_1_00", "da2": "net_2_00_1_00", "sa": "net_3_00_1_00",
        "db1": "net_1_00_9_00", "db2": "net_2_00_9_00", "sb": "net_3_00_9_00"}
    assert all(pairing[port] == port for port in schematic.ports)


def test_pairs_hold_together_in_the_other_order(tmp_path):
    # B's nets now sort first, so pair A takes them, each net with its own side's
    swapped = EXTRACTED.replace("_9_00", "_0_50")
    schematic = parasitics.read(write(tmp_path, "schematic.spice", SCHEMATIC))
    extracted = parasitics.read(write(tmp_path, "extracted.spice", swapped))
    pairing = parasitics.correspondence(schematic, extracted)
    assert {net: pairing[net] for net in ("da1", "da2", "sa", "db1", "db2", "sb")} == {
        "da1": "net_1_00_0_50", "da2": "net_2_00_0_50", "sa": "net_3_00_0_50",
        "db1": "net_1_00_1_00", "db2": "net_2_00_1_00", "sb": "net_3_00_1_00"}


def test_capacitance_of_each_net_and_pair_against_the_hand_sum(tmp_path):
    measured = parasitics.measure(write(tmp_path, "schematic.spice", SCHEMATIC),
                                  write(tmp_path, "extracted.spice", EXTRACTED))
    assert measured.totals == pytest.approx(HAND_FF, abs=1e-9)
    assert measured.couplings == pytest.approx(HAND_COUPLINGS_FF, abs=1e-9)
    assert list(measured.couplings) == sorted(HAND_COUPLINGS_FF)


@pytest.mark.parametrize("change, named", [
    (("X10 out net_2_00_9_00", "X10 out net_1_00_9_00"), "db2"),
    (("X4 net_2_00_9_00 net_2_00_9_00 vdd vdd sg13_hv_pmos w=1u l=2u", "X4 vdd vdd vdd vdd sg13_hv_pmos w=1u l=2u"),
     "db2"),
])
def test_a_net_that_the_extraction_lacks_is_named(tmp_path, change, named):
    schematic = write(tmp_path, "schematic.spice", SCHEMATIC)
    extracted = write(tmp_path, "extracted.spice", EXTRACTED.replace(*change))
    with pytest.raises(ParasiticsError, match=named):
        parasitics.measure(schematic, extracted)


def test_a_device_of_another_size_fails(tmp_path):
    schematic = write(tmp_path, "schematic.spice", SCHEMATIC)
    extracted = write(tmp_path, "extracted.spice", EXTRACTED.replace("X7 vss vss net_3_00_1_00 vss sg13_hv_nmos w=2u",
                                                                     "X7 vss vss net_3_00_1_00 vss sg13_hv_nmos w=3u"))
    with pytest.raises(ParasiticsError, match="no net of the extraction matches"):
        parasitics.measure(schematic, extracted)


@pytest.mark.parametrize("change, message", [
    (("Cw5 vdd vss 100f", "Rw0 vdd vss 100"), "cannot read element Rw0"),
    (("Cw5 vdd vss 100f", "Cw5 vdd vss many"), "not a capacitance"),
    (("Cw5 vdd vss 100f", "Cw5 vdd vss -100f"), "not a finite, non-negative"),
    (("Cw5 vdd vss 100f", "vdd vss 100f"), "cannot read"),
    ((".subckt ota inp inn out vdd vss", ".subckt ota inn inp out vdd vss"), "ports"),
    (("X11 vdd", "X11 vdd vdd"), "no device of"),
    ((".ends ota\n", ""), "no .ends"),
    (("Cw5 vdd vss 100f", "Cw5 vdd fill 100f"), "ends on fill"),
])
def test_a_garbled_extraction_fails(tmp_path, change, message):
    schematic = write(tmp_path, "schematic.spice", SCHEMATIC)
    extracted = write(tmp_path, "extracted.spice", EXTRACTED.replace(*change))
    with pytest.raises(ParasiticsError, match=message):
        parasitics.measure(schematic, extracted)


def test_a_missing_extraction_fails(tmp_path):
    with pytest.raises(ParasiticsError, match="no netlist"):
        parasitics.measure(write(tmp_path, "schematic.spice", SCHEMATIC), tmp_path / "absent.spice")


# The committed file

def test_file_reads_back_and_says_that_it_is_generated(tmp_path):
    text = parasitics.document(HAND, "fosic parasitics --write designs/flf7.toml", "build/spice/ota.spice",
                               "build/gds/ota.gds", "signoff/flf7.toml")
    assert text.startswith("# Generated by fosic parasitics --write designs/flf7.toml from build/spice/ota.spice "
                           "and build/gds/ota.gds")
    assert "do not edit" in text.splitlines()[1]
    assert '"da2 inp" = 2.000' in text.splitlines()
    assert parasitics.load(write(tmp_path, parasitics.FILE, text)) == HAND


GOOD = 'cell = "ota"\n\n[wiring_ff]\nda1 = 15.0\n\n[coupling_ff]\n"da1 vss" = 10.0\n"inp da1" = 5.0\n'


@pytest.mark.parametrize("text", [
    "cell = ota\n[wiring_ff]\nda1 = 15.0\n",
    'cell = "ota"\n',
    'cell = "ota"\n\n[wiring_ff]\n\n[coupling_ff]\n',
    GOOD.replace('"ota"', '"other"'),
    GOOD.replace("15.0", '"15 fF"'),
    GOOD.replace("15.0", "-0.5"),
    GOOD.replace("15.0", "inf"),
    GOOD.replace("15.0", "nan"),
    GOOD.replace("15.0", "true"),
    GOOD + "[other]\nx = 1\n",
    GOOD[:GOOD.index("15.0")],
])
def test_a_garbled_file_fails(tmp_path, text):
    with pytest.raises(ParasiticsError):
        parasitics.load(write(tmp_path, parasitics.FILE, text))


@pytest.mark.parametrize("text, message", [
    (GOOD[:GOOD.index("\n[coupling_ff]")], r"exactly 'cell', \[wiring_ff\] and \[coupling_ff\]"),
    ('cell = "ota"\ncoupling_ff = 15.0\n\n[wiring_ff]\nda1 = 15.0\n', "no table"),
    (GOOD.replace('"da1 vss"', '"da1"'), "'da1' does not name two nets"),
    (GOOD.replace('"da1 vss"', '"da1 vss vdd"'), "'da1 vss vdd' does not name two nets"),
    (GOOD.replace('"da1 vss"', '"da1 da1"'), "'da1 da1' does not name two nets"),
    (GOOD.replace('"da1 vss"', '"vdd vss"'), "'vdd vss' does not name two nets"),
    (GOOD.replace('"inp da1"', '"vss da1"'), "da1 and vss is given twice"),
    (GOOD.replace("10.0", '"10 fF"'), "da1 vss has '10 fF'"),
    (GOOD.replace("10.0", "-0.5"), "not a finite, non-negative"),
    (GOOD.replace("10.0", "nan"), "not a finite, non-negative"),
    (GOOD.replace("10.0", "true"), "not a finite, non-negative"),
    (GOOD.replace("10.0", "12.0"), "net da1 has 15.000 fF, but its 2 couplings add up to 17.000 fF"),
])
def test_a_garbled_coupling_table_fails(tmp_path, text, message):
    with pytest.raises(ParasiticsError, match=message):
        parasitics.load(write(tmp_path, parasitics.FILE, text))


# Two couplings leave the total 0.005 fF and 2 x 0.0005 fF of rounding
@pytest.mark.parametrize("total, holds", [(15.007, False), (15.005, True), (14.993, False), (14.995, True)])
def test_a_total_just_past_the_rounding_of_its_couplings_fails(tmp_path, total, holds):
    path = write(tmp_path, parasitics.FILE, GOOD.replace("15.0", f"{total}"))
    if holds:
        assert parasitics.load(path).totals == {"da1": total}
    else:
        with pytest.raises(ParasiticsError, match="add up to 15.000 fF"):
            parasitics.load(path)


def test_a_missing_file_fails(tmp_path):
    with pytest.raises(ParasiticsError, match="no parasitics file"):
        parasitics.load(tmp_path / parasitics.FILE)


def test_the_good_case_of_the_garbled_files_reads(tmp_path):
    assert parasitics.load(write(tmp_path, parasitics.FILE, GOOD)) == parasitics.Parasitics(
        {"da1": 15.0}, {("da1", "inp"): 5.0, ("da1", "vss"): 10.0})


@pytest.mark.parametrize("totals, couplings, message", [
    ({"da1": -1.0}, {}, "net da1 has -1.0"),
    ({"da1": 5.0}, {("inp", "da1"): 5.0}, "no pair of nets led by an internal one"),
    ({"da1": 5.0}, {("da1", "inp", "vss"): 5.0}, "no pair of nets"),
    ({"da1": 5.0, "da2": 5.0}, {("da2", "da1"): 5.0}, "no pair of nets"),
    ({"da1": 5.0}, {("da1", "inp"): math.inf}, "the coupling da1 inp has inf"),
    ({"da1": 5.0, "sa": 1.0}, {("da1", "inp"): 5.0}, "net sa has 1.000 fF, but its 0 couplings"),
])
def test_parasitics_that_do_not_add_up_fail(totals, couplings, message):
    with pytest.raises(ParasiticsError, match=message):
        parasitics.Parasitics(totals, couplings)


# The check

@pytest.mark.parametrize("committed, measured, holds", [
    # 10% of 200 fF is 20 fF, above 10 fF
    (200.0, 220.2, False), (200.0, 219.8, True), (200.0, 179.8, False), (200.0, 180.2, True),
    # 10% of 50 fF is 5 fF, so 10 fF stands
    (50.0, 60.2, False), (50.0, 59.8, True), (50.0, 39.8, False), (50.0, 40.2, True),
])
def test_a_net_just_past_its_tolerance_fails(committed, measured, holds):
    comparison = parasitics.compare({"da1": committed, "sa": 20.0}, {"da1": measured, "sa": 20.0})
    assert comparison.holds is holds
    assert [line.split(":")[0] for line in comparison.failures] == ([] if holds else ["da1"])
    assert comparison.worst == "da1"


@pytest.mark.parametrize("reverse", [False, True])
def test_the_worst_net_is_the_same_in_both_orders(reverse):
    committed = {"da1": 100.0, "db1": 100.0, "sa": 300.0}
    measured = {"da1": 105.0, "db1": 112.0, "sa": 320.0}
    if reverse:
        committed, measured = dict(reversed(committed.items())), dict(reversed(measured.items()))
    comparison = parasitics.compare(committed, measured)
    assert comparison.worst == "db1"
    assert comparison.worst_share == pytest.approx(1.2)
    assert [line.split(":")[0] for line in comparison.failures] == ["db1"]


@pytest.mark.parametrize("committed, measured, named", [
    ({"da1": 100.0, "sa": 20.0}, {"da1": 100.0}, "sa"),
    ({"da1": 100.0}, {"da1": 100.0, "sa": 20.0}, "sa"),
])
def test_a_net_missing_on_either_side_fails(committed, measured, named):
    comparison = parasitics.compare(committed, measured)
    assert not comparison.holds
    assert [line.split(":")[0] for line in comparison.failures] == [named]


@pytest.mark.parametrize("committed, measured, holds", [
    (200.0, 220.2, False), (200.0, 219.8, True), (200.0, 179.8, False), (200.0, 180.2, True),
    (50.0, 60.2, False), (50.0, 59.8, True), (50.0, 39.8, False), (50.0, 40.2, True),
])
def test_a_coupling_just_past_its_tolerance_fails(committed, measured, holds):
    pair, other = ("sa1", "sa2"), ("sa1", "vdd")
    comparison = parasitics.compare_couplings({pair: committed, other: 20.0}, {pair: measured, other: 20.0})
    assert comparison.holds is holds
    assert [line.split(":")[0] for line in comparison.failures] == ([] if holds else ["sa1 sa2"])
    assert comparison.worst == "sa1 sa2"
    assert comparison.compared == 2


# A pair that one side lacks counts there as 0 fF, against 10 fF allowed
@pytest.mark.parametrize("committed, measured, holds", [
    ({("sa1", "sa2"): 10.2}, {}, False), ({("sa1", "sa2"): 9.8}, {}, True),
    ({}, {("sa1", "sa2"): 10.2}, False), ({}, {("sa1", "sa2"): 9.8}, True),
])
def test_a_coupling_missing_on_either_side_counts_as_none(committed, measured, holds):
    comparison = parasitics.compare_couplings(committed, measured)
    assert comparison.holds is holds
    assert comparison.worst == "sa1 sa2"


@pytest.mark.parametrize("reverse", [False, True])
def test_the_worst_coupling_is_the_same_in_both_orders(reverse):
    committed = {("da1", "da2"): 100.0, ("sa1", "sa2"): 100.0, ("sa1", "vdd"): 3.0}
    measured = {("da1", "da2"): 105.0, ("sa1", "sa2"): 112.0, ("sa1", "vdd"): 14.0}
    if reverse:
        committed, measured = dict(reversed(committed.items())), dict(reversed(measured.items()))
    comparison = parasitics.compare_couplings(committed, measured)
    assert comparison.worst == "sa1 sa2"
    assert comparison.worst_share == pytest.approx(1.2)
    assert [line.split(":")[0] for line in comparison.failures] == ["sa1 sa2", "sa1 vdd"]


# Annotation

DECK = "* a deck around the cell\n" + SCHEMATIC + ".subckt other a b\nXM1 a b n1 b sg13_hv_nmos w=1u l=1u\n.ends\n"


def test_annotation_puts_each_coupling_between_its_nets(tmp_path):
    text = parasitics.annotate(DECK, HAND)
    circuit = parasitics.read(write(tmp_path, "annotated.spice", text))
    assert {(first, second): value for first, second, value in circuit.capacitors} == pytest.approx(
        HAND_COUPLINGS_FF, abs=1e-9)
    assert len(circuit.capacitors) == len(HAND_COUPLINGS_FF)
    assert all(line.startswith(parasitics.PREFIX) for line in text.splitlines() if line.startswith("C"))

    # every net carries its total, the supplies by their ports
    totals = parasitics.wiring(circuit)
    assert {net: totals[net] for net in HAND_FF} == pytest.approx(HAND_FF, abs=1e-9)
    assert "0" not in totals and totals["vss"] == pytest.approx(10.0) and totals["vdd"] == pytest.approx(30.0)

    # the rest of the deck as it was
    kept = [line for line in text.splitlines() if not line.startswith(parasitics.PREFIX) and "wiring" not in line]
    assert kept == DECK.splitlines()
    assert parasitics.read(write(tmp_path, "other.spice", text), "other").capacitors == ()


@pytest.mark.parametrize("totals, couplings, message", [
    ({net: value for net, value in HAND_FF.items() if net != "sb"}, HAND_COUPLINGS_FF,
     "no capacitance for the internal nets sb"),
    (dict(HAND_FF, inp=2.0), HAND_COUPLINGS_FF, "inp, no internal net"),
    (HAND_FF, {**{pair: value for pair, value in HAND_COUPLINGS_FF.items() if pair != ("da1", "vss")},
               ("da1", "gnd"): 10.0}, "the coupling da1 gnd names gnd, no net of .subckt ota"),
])
def test_annotation_needs_every_internal_net_and_no_other(totals, couplings, message):
    with pytest.raises(ParasiticsError, match=message):
        parasitics.annotate(DECK, parasitics.Parasitics(totals, couplings))


def test_annotating_twice_fails():
    with pytest.raises(ParasiticsError, match="Cwiring_"):
        parasitics.annotate(parasitics.annotate(DECK, HAND), HAND)


def test_annotating_a_netlist_without_the_cell_fails():
    with pytest.raises(ParasiticsError, match="0 .subckt ota"):
        parasitics.annotate(DECK.replace(".subckt ota", ".subckt amp"), HAND)


# The command, failing before it extracts

@pytest.mark.parametrize("text", [None, "cell = \n"])
def test_check_command_fails_on_a_missing_or_garbled_file(tmp_path, capsys, text):
    path = tmp_path / parasitics.FILE
    if text is not None:
        path.write_text(text)
    assert cli.main(["parasitics", str(ROOT / "designs" / "flf7.toml"), "--check", "--file", str(path)]) == 1
    assert str(path) in capsys.readouterr().err


# The reference build

# Paths of the signoff configuration

def configuration(tmp_path, layout):
    path = tmp_path / "flf7.toml"
    path.write_text(f'[vars]\nbuild = "build"\n\n[library]\nlayout = "{layout}"\n'
                    'schematic = "$build/spice/{cell}.spice"\n')
    return path


def test_library_paths_take_the_build_variable(tmp_path):
    config = configuration(tmp_path, "$build/gds/{cell}.gds")
    assert parasitics._library_path(config, "layout", "ota") == Path("build/gds/ota.gds")
    assert parasitics._library_path(config, "layout", "ota", {"build": "/tmp/other"}) == Path("/tmp/other/gds/ota.gds")


def test_a_library_path_with_a_variable_that_vars_lacks_fails(tmp_path):
    config = configuration(tmp_path, "$place/gds/{cell}.gds")
    with pytest.raises(ParasiticsError, match="names a variable"):
        parasitics._library_path(config, "layout", "ota")


@pytest.fixture(scope="module")
def extraction(tmp_path_factory):
    """A fresh extraction of the reference layout, in a folder of its own."""
    if shutil.which("signoff") is None:
        pytest.fail("signoff is not on PATH, so the layout cannot be extracted")
    built(BUILD / "gds" / "ota.gds")
    folder = tmp_path_factory.mktemp("extracted")
    return parasitics.extract(CONFIG, folder, folder / "logs", root=ROOT)


def test_every_internal_net_of_the_reference_is_measured(extraction):
    schematic = parasitics.read(built(BUILD / "spice" / "ota.spice"))
    measured = parasitics.measure(BUILD / "spice" / "ota.spice", extraction)
    assert sorted(measured.totals) == sorted(schematic.internal)
    assert sorted(parasitics.load(COMMITTED).totals) == sorted(schematic.internal)


def _current_ff(folder, extracted, drive, sense=None):
    """ngspice's capacitance from the extracted net drive, with 1 V at 1 MHz on it and every other net
    grounded: to all of them, or through a source of its own to the net sense alone."""
    lines = []
    for index, (first, second, value) in enumerate(extracted.capacitors):
        if (first == drive) != (second == drive):
            other = second if first == drive else first
            lines.append(f"C{index} drive {'sense' if other == sense else 0} {value:.9g}f")
    probe = "vsense" if sense else "vdrive"
    deck = "\n".join(["* capacitors of the extracted net", ngspice.options(), "Vdrive drive 0 dc 0 ac 1", "Vsense sense 0 dc 0", *lines,
                      ".control", "ac lin 1 1meg 1meg", f"wrdata current.txt i({probe})", ".endc", ".end", ""])
    (folder / "run.sp").write_text(deck)
    ngspice.run(folder, ngspice.kit_folder())
    frequency, real, imaginary = map(float, (folder / "current.txt").read_text().split())
    return abs(complex(real, imaginary)) / (2 * math.pi * frequency) * 1e15


def test_the_largest_net_against_an_ngspice_run_of_the_capacitors(extraction, tmp_path):
    schematic = parasitics.read(built(BUILD / "spice" / "ota.spice"))
    extracted = parasitics.read(extraction)
    pairing = parasitics.correspondence(schematic, extracted)
    totals = parasitics.measure(BUILD / "spice" / "ota.spice", extraction).totals
    net = max(sorted(totals), key=totals.get)
    assert _current_ff(tmp_path, extracted, pairing[net]) == pytest.approx(totals[net], rel=1e-3)


def test_the_largest_coupling_against_an_ngspice_run_of_the_capacitors(extraction, tmp_path):
    schematic = parasitics.read(built(BUILD / "spice" / "ota.spice"))
    extracted = parasitics.read(extraction)
    pairing = parasitics.correspondence(schematic, extracted)
    couplings = parasitics.measure(BUILD / "spice" / "ota.spice", extraction).couplings
    first, second = max(sorted(couplings), key=couplings.get)
    assert _current_ff(tmp_path, extracted, pairing[first], pairing[second]) == pytest.approx(
        couplings[first, second], rel=1e-3)


def test_the_annotated_reference_carries_the_committed_network(tmp_path):
    committed = parasitics.load(COMMITTED)
    path = parasitics.annotated(built(BUILD / "spice" / "ota.spice"), COMMITTED, tmp_path / "annotated.spice")
    circuit = parasitics.read(path)
    assert {(first, second): value for first, second, value in circuit.capacitors} == committed.couplings
    assert len(circuit.capacitors) == len(committed.couplings)

    # totals to within the rounding of the file
    totals = parasitics.wiring(circuit)
    counts = {net: sum(net in pair for pair in committed.couplings) for net in committed.totals}
    for net, total in committed.totals.items():
        assert totals[net] == pytest.approx(total, abs=parasitics.rounding(counts[net])), net


def test_check_command_holds_the_committed_file(capsys, monkeypatch):
    built(BUILD / "gds" / "ota.gds")
    monkeypatch.chdir(ROOT)
    assert cli.main(["parasitics", str(ROOT / "designs" / "flf7.toml"), "--check", "--build", str(BUILD),
                     "--config", str(CONFIG), "--file", str(COMMITTED)]) == 0, capsys.readouterr().err
    assert "within 10% or 10 fF" in capsys.readouterr().out


def test_check_command_fails_a_coupling_moved_to_the_rails(tmp_path, capsys, monkeypatch):
    # the largest coupling between two internal nets goes to the rails, which keeps every total
    committed = parasitics.load(COMMITTED)
    couplings = dict(committed.couplings)
    first, second = max((pair for pair in couplings if set(pair) <= set(committed.totals)), key=couplings.get)
    moved = couplings.pop((first, second))
    assert moved > parasitics.tolerance(moved)
    for pair in ((first, "vdd"), (second, "vss")):
        couplings[pair] = couplings.get(pair, 0.0) + moved
    path = tmp_path / parasitics.FILE
    path.write_text(parasitics.document(parasitics.Parasitics(committed.totals, couplings), "a test", "schematic",
                                        "layout", "config"))
    built(BUILD / "gds" / "ota.gds")
    monkeypatch.chdir(ROOT)
    assert cli.main(["parasitics", str(ROOT / "designs" / "flf7.toml"), "--check", "--build", str(BUILD),
                     "--config", str(CONFIG), "--file", str(path)]) == 1
    output = capsys.readouterr()
    assert [line.split(":")[0] for line in output.out.splitlines()] == \
        sorted([f"{first} {second}", f"{first} vdd", f"{second} vss"])
    assert "0 nets and 3 couplings" in output.err


@pytest.fixture(scope="module")
def poles(extraction, tmp_path_factory):
    """The excess pole of the schematic alone, of the annotated schematic and of the extraction at
    ss_hot, both settings."""
    loaded = design.sized(design.load(ROOT / "designs" / "flf7.toml"),
                          sizing.read_devices(built(BUILD / "flf7" / sizing.FILE)))
    folder = tmp_path_factory.mktemp("poles")
    schematic = built(BUILD / "spice" / "ota.spice")
    annotated = parasitics.annotated(schematic, COMMITTED, folder / "annotated.spice")
    corner = [corner for corner in runner.read_corners(LIMITS) if corner.name == "ss_hot"]
    figures = {name: noise.ota_noise(loaded, netlist, corner, folder / name, jobs=2)["ss_hot"]
               for name, netlist in (("schematic", schematic), ("annotated", annotated), ("extracted", extraction))}

    # a run without a pole is no miss
    for name, settings in figures.items():
        for setting, result in settings.items():
            if not 0 < result.pole_hz < math.inf:
                pytest.fail(f"the {name} cell gives no excess pole at the {setting} setting")
    return figures


@pytest.mark.parametrize("setting", list(runner.SETTINGS))
def test_excess_pole_of_the_annotated_schematic_against_the_extraction(poles, setting):
    annotated, extracted = poles["annotated"][setting].pole_hz, poles["extracted"][setting].pole_hz
    assert annotated == pytest.approx(extracted, rel=POLE_TOLERANCE)


@pytest.mark.parametrize("setting", list(runner.SETTINGS))
def test_the_schematic_alone_misses_the_extracted_pole(poles, setting):
    # without the wiring the comparison above would have nothing to find
    alone, extracted = poles["schematic"][setting].pole_hz, poles["extracted"][setting].pole_hz
    assert alone != pytest.approx(extracted, rel=POLE_TOLERANCE)


# The layout's wiring targets (design note Unit OTA, Layout by function), on the committed record
# of the reference OTA, which fosic parasitics --check holds to a fresh extraction
OPPOSITE = {"da1": ("da2", "db2"), "db1": ("da2", "db2"), "da2": ("da1", "db1"), "db2": ("da1", "db1")}


def test_committed_wiring_meets_the_layout_targets():
    committed = parasitics.load(COMMITTED)
    totals, couplings = committed.totals, committed.couplings
    for net, opposite in OPPOSITE.items():
        # the couplings to the opposite-phase drains count twice in the differential mode
        differential = totals[net] + sum(couplings.get((net, other), 0.0) + couplings.get((other, net), 0.0)
                                         for other in opposite)
        assert differential <= 15.0, (net, differential)
    gates = [net for net in totals if net.startswith(("ga", "gb", "vg"))]
    sources = [net for net in totals if net in ("sa1", "sa2", "sb1", "sb2")]
    assert len(gates) == 10 and len(sources) == 4
    assert all(value <= 40.0 for value in totals.values()), max(totals.items(), key=lambda item: item[1])
