"""Fixtures that several test files share."""

import os
import shutil
import subprocess
from pathlib import Path

import pytest

from fosic import design, sizing, tables

ROOT = Path(__file__).resolve().parents[1]

# The first hand sizes of the reference OTA, in the layout that fosic size writes
SIZING = ROOT / "tests" / "cases" / "flf7_sizing.json"


@pytest.fixture(scope="session")
def sized_flf7():
    """The reference design with the sizes of the case file, as fosic write draws it."""
    return design.sized(design.load(ROOT / "designs" / "flf7.toml"), sizing.read_devices(SIZING))


@pytest.fixture(scope="session")
def reference_tables(tmp_path_factory):
    """Every table of the specification's corners and widths, built once for the session."""
    folder = tmp_path_factory.mktemp("tables")
    corners = tables.read_corners(ROOT / "signoff" / "flf7.limits.toml")
    paths = tables.build_tables(folder, corners, jobs=2)
    return folder, {corner.name: corner for corner in corners}, paths


def run_plain_deck(deck, folder):
    """Run a deck of ideal elements in ngspice in folder; any error or warning fails the test."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH, so the deck cannot be run")
    (folder / "deck.sp").write_text(deck)
    run = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=dict(os.environ, OMP_NUM_THREADS="1"),
                         capture_output=True, text=True, timeout=120)
    log = run.stdout + run.stderr
    (folder / "deck.log").write_text(log)
    assert run.returncode == 0, log[-2000:]
    errors = [line for line in log.splitlines() if "error" in line.lower() or "warning" in line.lower()]
    assert errors == [], errors
