"""The OTA characterisation deck, run by ngspice on the schematic netlist at tt, against the
hand calculation of the OTA's design note (Transconductance, code 1: 2.127 uS)."""

import json
import os
import shutil
import subprocess
from pathlib import Path

import pytest

from fosic import benches, design, ota_bench, xschem
from fosic.cli import kit_root

ROOT = Path(__file__).resolve().parents[1]
HAND_GM_US = 2.127

# models and conditions of tt, as signoff's header gives them for this cell
HEADER = """\
.lib cornerMOShv.lib mos_tt
.temp 27
.param vdd=3.3
.include ota.spice
"""


@pytest.fixture(scope="module")
def tt_run(tmp_path_factory):
    """One run of the deck at tt on the schematic, and the figures its script gives."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH, so the deck cannot be checked")
    loaded = design.load(ROOT / "designs" / "flf7.toml")
    kit = kit_root(loaded["kit"])
    folder = tmp_path_factory.mktemp("ota_char")
    xschem.write_ota(loaded, folder / "xschem", source="designs/flf7.toml")
    xschem.netlist(folder / "xschem" / f"{xschem.CELL}.sch", folder / "ota.spice", kit)

    title, body = benches.ota_char(loaded, "designs/flf7.toml").split("\n", 1)
    (folder / "run.sp").write_text(f"{title}\n{HEADER}{body}")
    shutil.copy(kit / "libs.tech" / "ngspice" / ".spiceinit", folder)
    environment = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(kit.parent), OMP_NUM_THREADS="1")
    run = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=environment,
                         capture_output=True, text=True, timeout=900)
    log = run.stdout + run.stderr
    (folder / "run.log").write_text(log)
    assert run.returncode == 0, log[-2000:]
    errors = [line for line in log.splitlines() if "error" in line.lower() or "failed" in line.lower()]
    assert errors == [], errors

    settings = json.loads(benches.ota_settings(loaded, "designs/flf7.toml"))
    return ota_bench.figures(settings, folder)


def test_gm_at_the_nominal_setting_against_the_hand_calculation(tt_run):
    # within 10%: a factor of two in either the deck or the slope would fall far outside
    assert tt_run["gm_nominal_us"] == pytest.approx(HAND_GM_US, rel=0.10)


def test_both_output_copies_carry_the_same_gm(tt_run):
    assert tt_run["gm_copy_ratio"] == pytest.approx(1.0, abs=0.01)


def test_gm_range_brackets_the_nominal_setting(tt_run):
    assert tt_run["gm_min_us"] < tt_run["gm_nominal_us"] < tt_run["gm_max_us"]


def test_supply_current_against_the_hand_sum(tt_run):
    # at the top setting: four tails and four PMOS output sources of one branch current each,
    # and two followers at the top of the follower range; the bench's bias legs are fed
    # from outside the OTA's supply
    loaded = design.load(ROOT / "designs" / "flf7.toml")
    branch = loaded["ota"]["branch_ua"]
    follower = loaded["ota"]["follower_range_na"][1] * 1e-3
    assert tt_run["idd_ua"] == pytest.approx(8 * branch + 2 * follower, rel=0.05)
