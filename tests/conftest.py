"""Fixtures that several test files share."""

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
