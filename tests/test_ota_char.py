"""The OTA characterisation deck, run by ngspice on the schematic netlist at tt: the first hand
sizes against the hand calculation of the OTA's design note (code 1 at 5 nA: 2.127 uS), and the
sized OTA against what fosic size predicts."""

import copy
import json
import shutil
from pathlib import Path

import pytest

from fosic import benches, design, ngspice, noise, ota_bench, runner, sizing, tables, xschem
from fosic.tools import kit_root

ROOT = Path(__file__).resolve().parents[1]
HAND_GM_US = 2.127
HAND_FOLLOWER_NA = 5

# models and conditions of tt, as signoff's header gives them for this cell
HEADER = """\
.lib cornerMOShv.lib mos_tt
.temp 27
.param vdd=3.3
.include ota.spice
"""


def run_deck(loaded, folder):
    """One run of the deck at tt on the schematic of a sized design, and the figures its script gives."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH, so the deck cannot be checked")
    kit = kit_root(loaded["kit"])
    xschem.write_ota(loaded, folder / "xschem", source="designs/flf7.toml")
    xschem.netlist(folder / "xschem" / f"{xschem.CELL}.sch", folder / "ota.spice", kit)

    title, body = benches.ota_char(loaded, "designs/flf7.toml").split("\n", 1)
    (folder / "run.sp").write_text(f"{title}\n{HEADER}{body}")
    ngspice.run(folder, kit)
    # a measurement that ngspice could not make is reported as failed, not as an error
    failed = [line for line in (folder / "run.log").read_text().splitlines() if "failed" in line.lower()]
    assert failed == [], failed

    settings = json.loads(benches.ota_settings(loaded, "designs/flf7.toml"))
    return ota_bench.figures(settings, folder)


@pytest.fixture(scope="module")
def hand_run(tmp_path_factory, sized_flf7):
    """The first hand sizes at the setting of the hand calculation: code 1 and 5 nA."""
    loaded = copy.deepcopy(sized_flf7)
    loaded["ota"]["nominal_follower_na"] = HAND_FOLLOWER_NA
    folder = tmp_path_factory.mktemp("hand")
    return loaded, run_deck(loaded, folder), folder


@pytest.fixture(scope="module")
def sizing_record(reference_tables):
    corners = sizing.read_corners(ROOT / "signoff" / "flf7.limits.toml", reference_tables[0])
    return sizing.size(design.load(ROOT / "designs" / "flf7.toml"), corners,
                       sizing.read_targets(ROOT / "signoff" / "flf7.toml"))


@pytest.fixture(scope="module")
def sized_run(tmp_path_factory, sizing_record):
    """The OTA as fosic size sizes it, at the design file's nominal setting."""
    loaded = design.sized(design.load(ROOT / "designs" / "flf7.toml"), sizing_record["devices"])
    return run_deck(loaded, tmp_path_factory.mktemp("sized"))


# The hand calculation

def test_gm_at_the_nominal_setting_against_the_hand_calculation(hand_run):
    # within 10%: a factor of two in either the deck or the slope would fall far outside
    assert hand_run[1]["gm_nominal_us"] == pytest.approx(HAND_GM_US, rel=0.10)


def test_both_output_copies_carry_the_same_gm(hand_run):
    assert hand_run[1]["gm_copy_ratio"] == pytest.approx(1.0, abs=0.01)


def test_gm_range_brackets_the_nominal_setting(hand_run):
    figures = hand_run[1]
    assert figures["gm_min_us"] < figures["gm_nominal_us"] < figures["gm_max_us"]


def test_supply_current_against_the_hand_sum(hand_run):
    # at the top setting: four tails and four PMOS output sources of one branch current each,
    # and two followers at the top of the follower range; the bench's bias legs are fed
    # from outside the OTA's supply
    loaded, figures, _ = hand_run
    branch = loaded["ota"]["branch_ua"]
    follower = loaded["ota"]["follower_range_na"][1] * 1e-3
    assert figures["idd_ua"] == pytest.approx(8 * branch + 2 * follower, rel=0.05)


def test_excess_pole_of_the_noise_deck_against_the_bench(hand_run, tmp_path):
    # the budget takes the OTA's excess pole from the noise deck's AC sweep; at tt and the top
    # setting it must read the bench's phase
    loaded, figures, folder = hand_run
    tt = [corner for corner in runner.read_corners(ROOT / "signoff" / "flf7.limits.toml") if corner.name == "tt"]
    result = noise.ota_noise(loaded, folder / "ota.spice", tt, tmp_path, jobs=1)["tt"]["top"]
    assert result.pole_hz * 1e-6 == pytest.approx(figures["pole_top_mhz"], rel=0.01)


# The sizing's predictions against the bench

@pytest.mark.parametrize("figure", ["gm_nominal_us", "gm_min_us", "gm_max_us"])
def test_gm_that_the_sizing_predicts(sized_run, sizing_record, figure):
    assert sized_run[figure] == pytest.approx(sizing_record["corners"]["tt"][figure], rel=0.10)


@pytest.mark.parametrize("end", ["low", "top"])
def test_thd_that_the_sizing_estimates(sized_run, sizing_record, end):
    # the estimate is quasi-static, with a linear lag for each follower; within 35% of the
    # bench, which a factor of two would not be
    estimate = sizing_record["corners"]["tt"][f"thd_{end}_pct"]
    assert sized_run[f"thd_{end}_pct"] == pytest.approx(estimate, rel=0.35)
