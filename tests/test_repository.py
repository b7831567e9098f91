"""Rules that hold for every file of the repository."""

import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def tracked():
    result = subprocess.run(["git", "ls-files", "-z"], cwd=ROOT, capture_output=True, text=True, timeout=60)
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
