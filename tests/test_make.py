"""The README's two commands set up their own Python."""

import re
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


def dry_run(target, venv):
    result = subprocess.run(["make", "-n", "-C", str(ROOT), target, f"VENV={venv}"],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    return result.stdout.splitlines()


@pytest.mark.parametrize("target", ["all", "check"])
def test_commands_make_the_venv_first(tmp_path, target):
    venv = tmp_path / "venv"
    lines = dry_run(target, venv)
    made = [number for number, line in enumerate(lines) if line.endswith(f"-m venv {venv}")]
    installs = [number for number, line in enumerate(lines) if f"{venv}/bin/python -m pip install" in line]
    runs = [number for number, line in enumerate(lines) if " -m fosic " in line or " -m pytest" in line]
    assert len(made) == 1 and len(installs) == 1
    assert runs and made[0] < installs[0] < min(runs)
    # every Python step runs in the venv
    assert all(lines[number].startswith(f"{venv}/bin/python ") for number in runs)


def test_views_are_sized_from_the_tables_before_the_write(tmp_path):
    lines = dry_run("views", tmp_path / "venv")
    steps = [line.split(" -m fosic ", 1)[1].split() for line in lines if " -m fosic " in line]
    assert [step[0] for step in steps] == ["tables", "size", "write"]
    # size and write of the same design, in the same build folder, so the write finds the sizing
    _, size, write = steps
    assert size[1] == write[1] == "designs/flf7.toml"
    assert not {"--build", "--sizing"} & set(size + write)


def test_venv_gets_what_pyproject_lists(tmp_path):
    venv = tmp_path / "venv"
    listing = next(line for line in dry_run("venv", venv) if "requirements.txt" in line and "tomllib" in line)
    command = listing.rsplit(" > ", 1)[0].replace(f"{venv}/bin/python", sys.executable, 1)
    result = subprocess.run(command, shell=True, cwd=ROOT, capture_output=True, text=True)
    project = tomllib.loads((ROOT / "pyproject.toml").read_text())["project"]
    assert result.stdout.split() == project["dependencies"] + project["optional-dependencies"]["test"]


def test_an_existing_venv_is_kept(tmp_path):
    venv = tmp_path / "venv"
    venv.mkdir()
    (venv / "installed").touch()
    assert not [line for line in dry_run("check", venv) if "-m venv" in line or "pip install" in line]


def test_ci_calls_make_check_as_the_readme_gives_it():
    readme = (ROOT / "README.md").read_text()
    assert "| `make check` |" in readme and "| `make` |" in readme
    calls = re.findall(r"^\s*make\b.*$", (ROOT / ".ci" / "run").read_text(), re.M)
    assert [call.split("|")[0].split("2>&1")[0].strip() for call in calls] == ["make check"]


def test_check_builds_then_tests_then_signs_off(tmp_path):
    lines = dry_run("check", tmp_path / "venv")

    def first(text):
        return next(number for number, line in enumerate(lines) if text in line)

    # the tests read the build's tables and budget, and the parasitic check follows the extraction
    assert first(" -m fosic size ") < first(" -m fosic write ") < first(" -m pytest") < first("signoff run ") \
        < first(" -m fosic parasitics ")
    assert sum(" -m fosic size " in line for line in lines) == 1
