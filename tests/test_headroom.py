from pathlib import Path

import numpy as np
import pytest

from fosic import headroom, noise, xschem
from fosic.cli import kit_root
from fosic.headroom import HeadroomError

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "flf7.limits.toml"


@pytest.fixture(scope="module")
def tt_margins(tmp_path_factory, sized_flf7):
    """The first hand sizes at tt, both settings, every vcm and vcp tried, a swing of 0.1 V."""
    folder = tmp_path_factory.mktemp("headroom")
    xschem.write_ota(sized_flf7, folder / "xschem", source="designs/flf7.toml")
    netlist = xschem.netlist(folder / "xschem" / f"{xschem.CELL}.sch", folder / "ota.spice",
                             kit_root(sized_flf7["kit"]))
    tt = [corner for corner in noise.read_corners(LIMITS) if corner.name == "tt"]
    return headroom.run(sized_flf7, netlist, tt, {"tt": 0.1}, folder / "runs", jobs=1), folder


def test_margins_at_rest_against_the_operating_point_bench(tt_margins, sized_flf7):
    # the OTA note's operating point at tt, zero input, vcm 1.5 V and vcp 1.1 V (2.2 V below
    # vdd), from its own bench: tail 0.50 V, PMOS output source 0.25 V, diode cascode 0.21 V,
    # diode unit 0.24 V
    margins, _ = tt_margins
    vcms, vcps = headroom.candidates(sized_flf7)
    names = [device.name for device in headroom.devices(sized_flf7)]
    at_rest = margins["tt"][0, vcms.index(1.5), vcps.index(2.2), headroom.SIGNS.index(0)]
    expected = {"MTAILA1": 0.50, "MPMO1P": 0.25, "MNCA1": 0.21, "MNMA1U0": 0.24}
    for name, margin in expected.items():
        assert at_rest[names.index(name)] == pytest.approx(margin, abs=0.03), name


def test_every_device_and_point_is_read(tt_margins, sized_flf7):
    margins, _ = tt_margins
    vcms, vcps = headroom.candidates(sized_flf7)
    count = len(headroom.devices(sized_flf7))
    assert count == 4 + 4 + 4 + 4 + 8 + 16 + 2
    assert margins["tt"].shape == (2, len(vcms), len(vcps), len(headroom.SIGNS), count)
    assert 1.5 in vcms and 2.2 in vcps


@pytest.mark.parametrize("damage, message", [
    ("missing", "is missing"),
    ("short", "operating points, not"),
    ("garbled", "cannot be read"),
])
def test_damaged_output_fails(tt_margins, sized_flf7, tmp_path, damage, message):
    _, folder = tt_margins
    source = folder / "runs" / "tt" / "low" / headroom.FILE
    lines = source.read_text().splitlines(keepends=True)
    target = tmp_path / headroom.FILE
    if damage == "short":
        target.write_text("".join(lines[:-1]))
    elif damage == "garbled":
        target.write_text("".join(lines[:-1]) + lines[-1].replace("e", "x", 1))
    with pytest.raises(HeadroomError, match=message):
        headroom.margins(tmp_path, sized_flf7)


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


def test_best_bias_avoids_the_tight_pair_and_takes_the_first_of_equals(sized_flf7):
    margins = synthetic(sized_flf7, {"tt": (1.2, 1.9, 0.05), "ss_hot": (1.3, 1.9, 0.05)})
    vcm, vcp, value = headroom.best(margins, sized_flf7)
    assert (vcm, vcp, value) == (1.2, 2.0, 0.5)
