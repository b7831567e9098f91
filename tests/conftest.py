"""Fixtures that several test files share."""

import json
import os
import re
import shutil
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from fosic import budget, design, sizing, tables

ROOT = Path(__file__).resolve().parents[1]
BUILD = ROOT / "build"
DESIGN = ROOT / "designs" / "flf7.toml"
LIMITS = ROOT / "signoff" / "flf7.limits.toml"

# The first hand sizes of the reference OTA, in the layout that fosic size writes
SIZING = ROOT / "tests" / "cases" / "flf7_sizing.json"

# Candidate OTAs whose budgets the tests write, each a change to the reference design file
CANDIDATES = ("candidate_degeneration", "candidate_followers", "candidate_common_mode")

# fosic size runs on candidates at a time, each with one ngspice run at a time, beside the other tests
CANDIDATE_WORKERS = 2


@pytest.fixture(scope="session")
def sized_flf7():
    """The reference design with the sizes of the case file, as fosic write draws it."""
    return design.sized(design.load(DESIGN), sizing.read_devices(SIZING))


def _built(path, what):
    if not Path(path).exists():
        pytest.fail(f"{path} is missing: the tests read {what} of the reference build, so run make first")
    return Path(path)


@pytest.fixture(scope="session")
def reference_tables():
    """Every table of the specification's corners and widths, from the reference build."""
    folder = _built(BUILD / "tables" / "built", "the gm/ID tables").parent
    corners = tables.read_corners(LIMITS)
    paths = [tables.table_path(folder, device, corner, width)
             for corner in corners for device in tables.DEVICES for width in tables.WIDTHS]
    for path in paths:
        _built(path, "the gm/ID tables")
    return folder, {corner.name: corner for corner in corners}, paths


@pytest.fixture(scope="session")
def reference_budget():
    """The budget that make wrote for the reference design."""
    return budget.read(_built(BUILD / "flf7" / budget.JSON_FILE, "the budget").parent)


def changed_design(text, changes):
    """A design file's text with the keys of a change table replaced in their own tables."""
    def walk(table, path):
        for key, value in table.items():
            if isinstance(value, dict):
                yield from walk(value, path + [key])
            else:
                yield ".".join(path), key, value

    for section, key, value in walk(changes, []):
        header = re.search(rf"^\[{re.escape(section)}\]\s*$", text, re.M)
        if not header:
            raise KeyError(f"the design file has no table [{section}]")
        end = re.search(r"^\[", text[header.end():], re.M)
        stop = header.end() + (end.start() if end else len(text[header.end():]))
        body = text[header.end():stop]
        found = re.search(rf"^{re.escape(key)}\s*=.*$", body, re.M)
        if not found:
            raise KeyError(f"[{section}] has no key {key}")
        written = json.dumps(value)
        body = body[:found.start()] + f"{key} = {written}" + body[found.end():]
        text = text[:header.end()] + body + text[stop:]
    tomllib.loads(text)
    return text


def _size_candidate(name, folder):
    changes = tomllib.loads((ROOT / "tests" / "cases" / f"{name}.toml").read_text())
    path = folder / f"{name}.toml"
    path.write_text(changed_design(DESIGN.read_text(), changes))
    build = folder / "build"
    build.mkdir()
    (build / "tables").symlink_to(BUILD / "tables")
    run = subprocess.run([sys.executable, "-m", "fosic", "size", str(path), "--limits", str(LIMITS),
                          "--config", str(ROOT / "signoff" / "flf7.toml"), "--build", str(build), "--jobs", "1"],
                         cwd=ROOT, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    (folder / "size.out").write_text(run.stdout + run.stderr)
    return path, build, run


def _reads_candidates(item):
    return "candidate_budgets" in getattr(item, "fixturenames", ())


def pytest_collection_modifyitems(session, config, items):
    """The candidates' budgets run in the background from the first test on, so the tests that
    read them go last."""
    items[:] = [item for item in items if not _reads_candidates(item)] + \
        [item for item in items if _reads_candidates(item)]


@pytest.fixture(scope="session", autouse=True)
def candidate_runs(request, tmp_path_factory):
    """fosic size on every candidate, each in its own folder, started with the session's first
    test where a collected test reads them, two at a time: the future of each."""
    if not any(_reads_candidates(item) for item in request.session.items) or \
            not (BUILD / "tables" / "built").exists():
        yield {}
        return
    folders = {name: tmp_path_factory.mktemp(name) for name in CANDIDATES}
    pool = ThreadPoolExecutor(max_workers=CANDIDATE_WORKERS)
    yield {name: pool.submit(_size_candidate, name, folders[name]) for name in CANDIDATES}
    pool.shutdown(wait=True, cancel_futures=True)


@pytest.fixture(scope="session")
def candidate_budgets(reference_tables, candidate_runs):
    """The design file, the build folder and the finished fosic size of every candidate."""
    if set(candidate_runs) != set(CANDIDATES):
        pytest.fail("the candidates' budgets were not started: make builds the reference tables first")
    return {name: candidate_runs[name].result() for name in CANDIDATES}


def run_plain_deck(deck, folder):
    """Run a deck of ideal elements in ngspice in folder; any error or warning fails the test."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH, so the deck cannot be run")
    (folder / "deck.sp").write_text(deck)
    run = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=dict(os.environ, OMP_NUM_THREADS="1"),
                         capture_output=True, text=True)
    log = run.stdout + run.stderr
    (folder / "deck.log").write_text(log)
    assert run.returncode == 0, log[-2000:]
    errors = [line for line in log.splitlines() if "error" in line.lower() or "warning" in line.lower()]
    assert errors == [], errors
