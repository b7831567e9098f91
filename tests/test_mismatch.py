import math
import re
import shutil

import numpy as np
import pytest

from fosic import mismatch, ngspice, tables
from fosic.mismatch import MismatchError, Parameters

NMOS, PMOS = "sg13_hv_nmos", "sg13_hv_pmos"

# The kit's mismatch parameters, in the units of Parameters
KIT_VALUES = {NMOS: (0.007, 0.005, 0.003, 0.003), PMOS: (0.0045, 0.004, 0.003, 0.003)}

# Unequal W and L errors, so that a swap of W and L shows
UNEQUAL = Parameters(vt=0.007, beta=0.005, dw=0.004, dl=0.002)

# Monte Carlo of a pair: draws, seed, and the factor within which its sigma must meet the
# prediction. With 200 draws a sample sigma is within about 5% of the true one.
DRAWS = 200
SEED = 7
MC_FACTOR = 1.3
DRAIN_V = 1.5


# Kit parameters

@pytest.fixture(scope="module")
def kit():
    return ngspice.kit_folder()


def test_kit_parameters(kit):
    found = mismatch.read_parameters(kit)
    assert sorted(found) == [NMOS, PMOS]
    for model, values in KIT_VALUES.items():
        parameters = found[model]
        assert (parameters.vt, parameters.beta, parameters.dw, parameters.dl) == pytest.approx(values, rel=1e-12)


def copied_kit(folder, text):
    target = folder / mismatch.PARAMETER_FILE
    target.parent.mkdir(parents=True)
    target.write_text(text)
    return folder


def edited(kit, name, value):
    """The kit file with one parameter's line given a new value, or taken out with None."""
    line = re.compile(rf"^\.param {name}\s*=.*$", re.M)
    replacement = "" if value is None else f".param {name} = {value}"
    text, count = line.subn(replacement, (kit / mismatch.PARAMETER_FILE).read_text())
    assert count == 1
    return text


def test_an_unchanged_copy_of_the_kit_file_reads(kit, tmp_path):
    text = (kit / mismatch.PARAMETER_FILE).read_text()
    assert mismatch.read_parameters(copied_kit(tmp_path, text)) == mismatch.read_parameters(kit)


@pytest.mark.parametrize("name, value, message", [
    ("sg13g2_hv_pmos_factuo_mm", None, "no parameter sg13g2_hv_pmos_factuo_mm"),
    ("sg13g2_hv_nmos_dl_mm", None, "no parameter sg13g2_hv_nmos_dl_mm"),
    ("sg13g2_hv_nmos_delvto_mm", "0.0o7", "'0.0o7' is not a number"),
    ("sg13g2_hv_pmos_dw_mm", "3n", "'3n' is not a number"),
    ("sg13g2_hv_pmos_delvto_mm", "0", "must be positive"),
    ("sg13g2_hv_nmos_factuo_mm", "-0.005", "must be positive"),
])
def test_a_damaged_kit_file_fails(kit, tmp_path, name, value, message):
    folder = copied_kit(tmp_path, edited(kit, name, value))
    with pytest.raises(MismatchError, match=re.escape(message)):
        mismatch.read_parameters(folder)


def test_an_empty_kit_file_fails(kit, tmp_path):
    with pytest.raises(MismatchError, match="no parameter"):
        mismatch.read_parameters(copied_kit(tmp_path, ""))


def test_a_folder_without_the_kit_file_fails(tmp_path):
    (tmp_path / mismatch.PARAMETER_FILE).parent.mkdir(parents=True)
    with pytest.raises(MismatchError, match="cannot read the kit's mismatch parameters"):
        mismatch.read_parameters(tmp_path)


# One device

def test_sigmas_against_hand_numbers():
    # W = 2 um, L = 4 um: sqrt(W L) = 2.828 um
    assert UNEQUAL.vt_sigma(2.0, 4.0) == pytest.approx(2.4749e-3, rel=1e-4)
    # beta 1.7678e-3, W 2.0e-3, L 0.5e-3; swapped, W and L 1.0e-3 each
    assert UNEQUAL.current_sigma(2.0, 4.0) == pytest.approx(2.7157e-3, rel=1e-4)
    assert UNEQUAL.current_sigma(4.0, 2.0) == pytest.approx(2.2638e-3, rel=1e-4)
    # at gm/ID 10, VT gives 2.4749e-2
    assert UNEQUAL.saturated(2.0, 4.0, 10.0) == pytest.approx(2.4897e-2, rel=1e-4)
    # at 0.5 V overdrive, VT gives 4.9497e-3
    assert UNEQUAL.triode(2.0, 4.0, 0.5) == pytest.approx(5.6458e-3, rel=1e-4)


def test_a_larger_device_matches_better():
    assert UNEQUAL.vt_sigma(4.0, 4.0) == pytest.approx(UNEQUAL.vt_sigma(2.0, 4.0) / math.sqrt(2))
    assert UNEQUAL.saturated(4.0, 8.0, 10.0) < UNEQUAL.saturated(2.0, 4.0, 10.0)
    assert UNEQUAL.saturated(2.0, 4.0, 20.0) > UNEQUAL.saturated(2.0, 4.0, 10.0)
    assert UNEQUAL.triode(2.0, 4.0, 1.0) < UNEQUAL.triode(2.0, 4.0, 0.5)


@pytest.mark.parametrize("value", [0, -1.0, math.nan, math.inf, True, "1", None])
def test_a_size_that_is_no_positive_number_fails(value):
    with pytest.raises(MismatchError, match="W ="):
        UNEQUAL.vt_sigma(value, 4.0)
    with pytest.raises(MismatchError, match="L ="):
        UNEQUAL.current_sigma(2.0, value)


@pytest.mark.parametrize("value", [0, -1.0, math.nan])
def test_a_gm_id_or_overdrive_that_is_not_positive_fails(value):
    with pytest.raises(MismatchError, match="gm/ID"):
        UNEQUAL.saturated(2.0, 4.0, value)
    with pytest.raises(MismatchError, match="overdrive"):
        UNEQUAL.triode(2.0, 4.0, value)


# Degenerated device

def test_degenerated_against_hand_numbers():
    # gm R = 20 * 0.1 = 2: sqrt(0.04^2 + 0.001^2 + 0.02^2) / 3
    assert mismatch.degenerated(2e-3, 1e-3, 20.0, 0.1, 0.01) == pytest.approx(1.4911e-2, rel=1e-4)


def test_degenerated_without_a_drop_is_the_plain_device():
    plain = UNEQUAL.saturated(2.0, 4.0, 12.0)
    assert mismatch.degenerated(UNEQUAL.vt_sigma(2.0, 4.0), UNEQUAL.current_sigma(2.0, 4.0), 12.0, 0.0,
                                0.05) == pytest.approx(plain, rel=1e-12)


def test_a_larger_drop_moves_the_error_to_the_resistor():
    shares = [mismatch.degenerated(2e-3, 1e-3, 20.0, drop, 0.0) for drop in (0.0, 0.05, 0.1, 0.2)]
    assert all(b < a for a, b in zip(shares, shares[1:]))
    assert shares[2] == pytest.approx(shares[0] / 3, rel=1e-12)
    # with a deep drop the resistor's error alone is left
    assert mismatch.degenerated(2e-3, 1e-3, 20.0, 100.0, 0.01) == pytest.approx(0.01, rel=1e-3)


@pytest.mark.parametrize("gm_id, drop", [(0.0, 0.1), (-5.0, 0.1), (math.nan, 0.1), (20.0, -0.01), (20.0, math.nan)])
def test_degenerated_with_a_bad_gm_id_or_drop_fails(gm_id, drop):
    with pytest.raises(MismatchError, match="degenerated device"):
        mismatch.degenerated(2e-3, 1e-3, gm_id, drop, 0.01)


# Monte Carlo of a pair in ngspice

PRINTED = re.compile(r"(i\(v[12]\)|@n\.xm1\.n\w+\[\w+\]) = (\S+)")


def read_samples(log, device, count):
    """Both drain currents of every draw, and gm/ID of the first, from the printed lines of the run."""
    values = {}
    for line in log.splitlines():
        line = line.strip()
        if not line.startswith(("i(v", "@n.")):
            continue
        match = PRINTED.fullmatch(line)
        if not match:
            raise ValueError(f"unparsed line {line!r}")
        values.setdefault(match.group(1), []).append(float(match.group(2)))
    gm, ids = f"@n.xm1.n{device}[gm]", f"@n.xm1.n{device}[ids]"
    expected = {"i(v1)": count, "i(v2)": count, gm: 1, ids: 1}
    found = {name: len(items) for name, items in values.items()}
    if found != expected:
        raise ValueError(f"printed lines {found}, not {expected}")
    return np.array(values["i(v1)"]), np.array(values["i(v2)"]), values[gm][0] / values[ids][0]


# ngspice draws the netlist's first sample while it reads the deck, before setseed runs, so the
# deck redraws once after setseed; otherwise the first draw changes from run to run.
def pair_deck(device, w, l, vgs, seed, count):
    sign = 1 if device == NMOS else -1
    source = 0.0 if device == NMOS else 3.3
    return f"""\
* Generated by Fosic: current mismatch of a pair of {device}
.lib cornerMOShv.lib mos_tt_mismatch
{ngspice.options()}
vs s 0 {source:g}
vg g 0 {source + sign * vgs:g}
vd d 0 {DRAIN_V:g}
v1 d1 d 0
v2 d2 d 0
xm1 d1 g s s {device} w={w:g}u l={l:g}u ng=1 m=1
xm2 d2 g s s {device} w={w:g}u l={l:g}u ng=1 m=1
.control
set num_threads=1
setseed {seed}
mc_source
op
print @n.xm1.n{device}[gm] @n.xm1.n{device}[ids]
repeat {count}
op
print i(v1) i(v2)
mc_source
end
.endc
.end
"""


# the OTA's tail and its NMOS mirror unit, each near its current
@pytest.mark.parametrize("device, w, l, vgs", [(PMOS, 1.05, 10.0, 1.3), (NMOS, 1.05, 4.0, 0.75)])
def test_pair_mismatch_against_a_monte_carlo(kit, tmp_path, device, w, l, vgs):
    (tmp_path / "run.sp").write_text(pair_deck(device, w, l, vgs, SEED, DRAWS))
    ngspice.run(tmp_path, kit)
    first, second, gm_id = read_samples((tmp_path / "run.log").read_text(), device, DRAWS)

    # mismatch is really on, and every draw is new
    assert np.all(first != second)
    assert len(set(first.tolist())) == DRAWS
    assert np.all(np.sign(first) == np.sign(first[0]))
    assert 1.0 < gm_id < 40.0

    difference = (first - second) / ((first + second) / 2)
    measured = float(np.std(difference, ddof=1))
    predicted = math.sqrt(2) * mismatch.read_parameters(kit)[device].saturated(w, l, gm_id)
    print(f"{device} {w:g}/{l:g} um at gm/ID {gm_id:.3g}: Monte Carlo {100 * measured:.3f}%, "
          f"predicted {100 * predicted:.3f}%")
    assert 1 / MC_FACTOR < measured / predicted < MC_FACTOR


def test_a_seed_gives_the_same_draws(kit, tmp_path):
    runs = []
    for name in ("first", "second"):
        folder = tmp_path / name
        folder.mkdir()
        (folder / "run.sp").write_text(pair_deck(PMOS, 1.05, 10.0, 1.3, SEED, 20))
        ngspice.run(folder, kit)
        runs.append(read_samples((folder / "run.log").read_text(), PMOS, 20))
    assert runs[0][0].tolist() == runs[1][0].tolist() and runs[0][1].tolist() == runs[1][1].tolist()


GOOD_LOG = """\
@n.xm1.nsg13_hv_pmos[gm] = 7.0e-07
@n.xm1.nsg13_hv_pmos[ids] = 1.0e-07
i(v1) = 9.850348e-08
i(v2) = 9.875423e-08
i(v1) = 9.723353e-08
i(v2) = 9.673088e-08
"""


def test_reader_of_the_printed_lines():
    first, second, gm_id = read_samples(GOOD_LOG, PMOS, 2)
    assert first.tolist() == [9.850348e-08, 9.723353e-08]
    assert second.tolist() == [9.875423e-08, 9.673088e-08]
    assert gm_id == pytest.approx(7.0)


@pytest.mark.parametrize("damage", [
    lambda text: text.replace("i(v2) = 9.673088e-08\n", ""),
    lambda text: text.replace("9.723353e-08", "9.72x353e-08"),
    lambda text: text.replace("i(v1) = 9.723353e-08", "i(v1) = "),
    lambda text: text.replace("@n.xm1.nsg13_hv_pmos[ids] = 1.0e-07\n", ""),
    lambda text: text + "i(v1) = 1e-07 extra\n",
])
def test_reader_of_the_printed_lines_rejects_a_damaged_log(damage):
    with pytest.raises(ValueError):
        read_samples(damage(GOOD_LOG), PMOS, 2)
