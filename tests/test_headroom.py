from pathlib import Path

import numpy as np
import pytest

from fosic import headroom, ngspice, noise, ota, runner, tables, xschem
from fosic.tools import kit_root
from fosic.headroom import HeadroomError
from fosic.measure import read_table

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "flf7.limits.toml"


@pytest.fixture(scope="module")
def tt_run(tmp_path_factory, sized_flf7):
    """The first hand sizes at tt, both settings, every vcm and vcp tried, a swing of 0.1 V."""
    folder = tmp_path_factory.mktemp("headroom")
    xschem.write_ota(sized_flf7, folder / "xschem", source="designs/flf7.toml")
    netlist = xschem.netlist(folder / "xschem" / f"{xschem.CELL}.sch", folder / "ota.spice",
                             kit_root(sized_flf7["kit"]))
    tt = [corner for corner in runner.read_corners(LIMITS) if corner.name == "tt"]
    return headroom.run(sized_flf7, netlist, tt, {"tt": 0.1}, folder / "runs", jobs=1), folder


def test_margins_at_rest_against_the_operating_point_bench(tt_run, sized_flf7):
    # the OTA note's operating point at tt, zero input, vcm 1.5 V and vcp 1.1 V (2.2 V below
    # vdd), from its own bench: tail 0.50 V, PMOS output source 0.25 V, diode cascode 0.21 V,
    # diode unit 0.24 V
    (margins, _), _ = tt_run
    vcms, vcps = headroom.candidates(sized_flf7)
    names = [device.name for device in headroom.devices(sized_flf7)]
    at_rest = margins["tt"][0, vcms.index(1.5), vcps.index(2.2), headroom.SIGNS.index(0)]
    expected = {"MTAILA1": 0.50, "MPMO1P": 0.25, "MNCA1": 0.21, "MNMA1U0": 0.24}
    for name, margin in expected.items():
        assert at_rest[names.index(name)] == pytest.approx(margin, abs=0.03), name


def test_every_device_and_point_is_read(tt_run, sized_flf7):
    (margins, currents), _ = tt_run
    vcms, vcps = headroom.candidates(sized_flf7)
    count = len(headroom.devices(sized_flf7))
    assert count == 4 + 4 + 4 + 4 + 8 + 16 + 2
    assert margins["tt"].shape == (2, len(vcms), len(vcps), len(headroom.SIGNS), count)
    assert currents["tt"].shape == (2, len(vcms), len(vcps), len(headroom.SIGNS), len(headroom.OUTPUTS))
    assert 1.5 in vcms and 2.2 in vcps


def test_output_currents_against_the_drain_currents(tt_run, sized_flf7, tmp_path):
    # a copy of the low setting's deck also writes the drain currents of each output's PMOS
    # source and its two NMOS sink units; their difference must be the current read at the port
    _, folder = tt_run
    models = {device.name: device.model for device in ota.devices(sized_flf7)}
    names = []
    for output, sides in ota.OUTPUT_SIDES.items():
        names += [f"MPM{output.upper()}"] + [f"MOM{output.upper()}{side.upper()}" for side in sides]
    vectors = " ".join(f"@n.x1.x{name.lower()}.n{models[name]}[ids]" for name in names)
    deck = (folder / "runs" / "tt" / "low" / "run.sp").read_text()
    written, saved = f"wrdata {headroom.FILE} ", "save vdd "
    assert deck.count(written) == 1 and deck.count(saved) == 1
    lines = [line + f"\nwrdata drains.txt {vectors}" if line.startswith(written)
             else f"{line} {vectors}" if line.startswith(saved) else line
             for line in deck.splitlines()]
    (tmp_path / "run.sp").write_text("\n".join(lines) + "\n")
    ngspice.run(tmp_path, ngspice.kit_folder())

    # the deck's rows run over vcm, sign and then the vcp sweep
    vcms, vcps = headroom.candidates(sized_flf7)
    drains = read_table(tmp_path / "drains.txt", 1 + len(names))[:, 1:]
    drains = np.abs(drains).reshape(len(vcms), len(headroom.SIGNS), len(vcps), len(headroom.OUTPUTS), 3)
    by_hand = drains[vcms.index(1.5), headroom.SIGNS.index(0), vcps.index(2.2)]
    by_hand = by_hand[:, 0] - by_hand[:, 1] - by_hand[:, 2]
    point = (vcms.index(1.5), vcps.index(2.2), headroom.SIGNS.index(0))
    read = headroom.output_currents(folder / "runs" / "tt" / "low", sized_flf7)[point]
    assert np.all(np.abs(by_hand) > 1e-11)
    assert read == pytest.approx(by_hand, rel=0.01, abs=1e-12)


def test_swept_point_against_a_fresh_operating_point(tt_run, sized_flf7, tmp_path):
    # vcp 2.2 V below vdd is the sweep's fourth point, reached from 1.9 V; a copy of the deck
    # solves it afresh, with the swing's positive sign at vcm 1.5 V
    (margins, _), folder = tt_run
    deck = (folder / "runs" / "tt" / "low" / "run.sp").read_text()
    lines = []
    for line in deck.splitlines():
        if line.startswith("foreach vcm "):
            line = "foreach vcm 1.5"
        elif line.startswith("foreach sign "):
            line = "foreach sign 1"
        elif line.startswith("dc vcp "):
            line = "alter @vcp[dc] = 2.2\nop"
        elif line.startswith(f"wrdata {headroom.FILE} "):
            line = line.replace(headroom.FILE, "fresh.txt", 1)
        lines.append(line)
    (tmp_path / "run.sp").write_text("\n".join(lines) + "\n")
    ngspice.run(tmp_path, ngspice.kit_folder())

    count = len(headroom.devices(sized_flf7))
    fresh = read_table(tmp_path / "fresh.txt", 1 + 2 * count + len(headroom.OUTPUTS))
    assert len(fresh) == 1
    values = fresh[0, 1:1 + 2 * count].reshape(count, 2)
    vcms, vcps = headroom.candidates(sized_flf7)
    swept = margins["tt"][0, vcms.index(1.5), vcps.index(2.2), headroom.SIGNS.index(1)]
    assert vcps.index(2.2) == 3
    assert swept == pytest.approx(np.abs(values[:, 0]) - np.abs(values[:, 1]), abs=2e-3)


@pytest.mark.parametrize("vcp, expected", [
    (2.4, [1.9, 2.0, 2.1, 2.2, 2.3, 2.4]),
    (2.25, [1.95, 2.05, 2.15, 2.25, 2.35]),
    (1.9, [1.9, 2.0, 2.1, 2.2, 2.3, 2.4]),
    (2.6, [1.9, 2.0, 2.1, 2.2, 2.3, 2.4, 2.5, 2.6]),
    (1.75, [1.75, 1.85, 1.95, 2.05, 2.15, 2.25, 2.35]),
])
def test_vcp_sweep_steps_from_the_design_value(vcp, expected):
    assert headroom.vcp_values(vcp) == pytest.approx(expected, abs=1e-9)


def test_rows_out_of_the_sweep_order_fail(tt_run, sized_flf7, tmp_path):
    _, folder = tt_run
    lines = (folder / "runs" / "tt" / "low" / headroom.FILE).read_text().splitlines(keepends=True)
    # the first two points of the first sweep swapped
    lines[0], lines[1] = lines[1], lines[0]
    (tmp_path / headroom.FILE).write_text("".join(lines))
    with pytest.raises(HeadroomError, match="vcp values other than"):
        headroom.margins(tmp_path, sized_flf7)


@pytest.mark.parametrize("reader", [headroom.margins, headroom.output_currents])
@pytest.mark.parametrize("damage, message", [
    ("missing", "is missing"),
    ("short", "operating points, not"),
    ("garbled", "cannot be read"),
    ("no currents", "columns, not"),
])
def test_damaged_output_fails(tt_run, sized_flf7, tmp_path, damage, message, reader):
    _, folder = tt_run
    source = folder / "runs" / "tt" / "low" / headroom.FILE
    lines = source.read_text().splitlines(keepends=True)
    target = tmp_path / headroom.FILE
    if damage == "short":
        target.write_text("".join(lines[:-1]))
    elif damage == "garbled":
        target.write_text("".join(lines[:-1]) + lines[-1].replace("e", "x", 1))
    elif damage == "no currents":
        # a table of the deck before the output currents were written
        target.write_text("".join(" ".join(line.split()[:-len(headroom.OUTPUTS)]) + "\n" for line in lines))
    with pytest.raises(HeadroomError, match=message):
        reader(tmp_path, sized_flf7)


def synthetic(design, least_at):
    """Margins of 0.5 V everywhere but one entry per corner."""
    vcms, vcps = headroom.candidates(design)
    count = len(headroom.devices(design))
    result = {}
    for corner, (vcm, vcp, value) in least_at.items():
        values = np.full((2, len(vcms), len(vcps), len(headroom.SIGNS), count), 0.5)
        values[1, vcms.index(vcm), vcps.index(vcp), 2, 3] = value
        result[corner] = values
    return result


@pytest.mark.parametrize("order", [("tt", "ss_hot"), ("ss_hot", "tt")])
def test_worst_corner_in_either_order(sized_flf7, order):
    given = {"tt": (1.5, 2.2, 0.3), "ss_hot": (1.5, 2.2, 0.1)}
    least = headroom.worst(synthetic(sized_flf7, {name: given[name] for name in order}), sized_flf7, 1.5, 2.2)
    assert least["ss_hot"][0] == pytest.approx(0.1) and least["tt"][0] == pytest.approx(0.3)
    assert least["ss_hot"][1] == headroom.devices(sized_flf7)[3].name


@pytest.mark.parametrize("order", [(0.2, 0.3), (0.3, 0.2)])
def test_best_bias_breaks_a_tie_on_the_next_device(sized_flf7, order):
    # one device sits at 0.1 V at every pair, so the second tightest decides
    vcms, vcps = headroom.candidates(sized_flf7)
    count = len(headroom.devices(sized_flf7))
    values = np.full((2, len(vcms), len(vcps), len(headroom.SIGNS), count), 0.5)
    values[..., 0] = 0.1
    values[..., 1] = 0.12
    values[:, vcms.index(1.2), vcps.index(1.9), :, 1] = order[0]
    values[:, vcms.index(1.5), vcps.index(2.4), :, 1] = order[1]
    vcm, vcp, value = headroom.best({"tt": values}, sized_flf7)
    assert value == pytest.approx(0.1)
    assert (vcm, vcp) == ((1.5, 2.4) if order[1] > order[0] else (1.2, 1.9))


def test_best_bias_avoids_the_tight_pair_and_takes_the_first_of_equals(sized_flf7):
    margins = synthetic(sized_flf7, {"tt": (1.2, 1.9, 0.05), "ss_hot": (1.3, 1.9, 0.05)})
    vcm, vcp, value = headroom.best(margins, sized_flf7)
    assert (vcm, vcp, value) == (1.2, 2.0, 0.5)
