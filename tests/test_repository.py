"""Rules that hold for every file of the repository."""

import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

# A run bounded by seconds: a time-out on a subprocess, or a wait of a number of seconds on one
SECONDS = re.compile(r"\btimeout\b|TimeoutExpired|\.wait\(\s*\d|communicate\([^)]*\d")


def tracked():
    result = subprocess.run(["git", "ls-files", "-z"], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    files = [ROOT / name for name in result.stdout.split("\0") if name]
    assert len(files) > 20
    return files


def test_no_file_names_an_issue():
    # the tracker's numbers mean nothing to a reader of the files; say what the case is instead
    pattern = re.compile(r"\b(issue|ticket)s?\s+(no\.\s*)?#?\d", re.I)
    hits = []
    for path in tracked():
        if path.suffix in (".gds", ".mag"):
            continue
        for number, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
            if pattern.search(line):
                hits.append(f"{path.relative_to(ROOT)}:{number}: {line.strip()}")
    assert not hits


def test_no_run_is_bounded_by_seconds():
    # runs end by the counts that their decks and tools set, never by the load of the machine
    hits = []
    for path in sorted((ROOT / "fosic").rglob("*.py")) + sorted((ROOT / "tests").glob("*.py")):
        if path.name == "test_repository.py":
            continue
        for number, line in enumerate(path.read_text().splitlines(), start=1):
            if SECONDS.search(line):
                hits.append(f"{path.relative_to(ROOT)}:{number}: {line.strip()}")
    assert not hits


def test_the_check_of_seconds_finds_a_time_out():
    for line in ('subprocess.run(["ngspice", "-b", "run.sp"], timeout=300)', "except subprocess.TimeoutExpired:",
                 "process.wait(60)", "process.communicate(input, 30)"):
        assert SECONDS.search(line), line
    assert not SECONDS.search('subprocess.run(["ngspice", "-b", "run.sp"], stdin=subprocess.DEVNULL)')
