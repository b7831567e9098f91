"""ngspice runs: the iteration limits of every deck, runs that ngspice ends without their result,
and the pool that spreads runs over workers."""

import re
import shutil
import threading
import time
from pathlib import Path

import pytest

from fosic import ngspice
from fosic.ngspice import RunError

ROOT = Path(__file__).resolve().parents[1]
BUILD = ROOT / "build"
CASES = ROOT / "tests" / "cases"


def deck_in(folder, case):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(CASES / case, folder / ngspice.DECK)
    return folder


# The limits line

def test_the_options_line_sets_every_limit():
    line = ngspice.options()
    assert line.startswith(".options ")
    for name, value in ngspice.ITERATION_LIMITS:
        assert f" {name}={value}" in line
    ngspice.check_limits(line)


def test_a_deck_without_limits_fails():
    with pytest.raises(RunError, match="sets no itl1, itl2, itl4, gminsteps, srcsteps"):
        ngspice.check_limits((CASES / "no_limits.spice").read_text(), "no_limits.spice")


@pytest.mark.parametrize("name", [name for name, _ in ngspice.ITERATION_LIMITS])
def test_a_deck_without_one_limit_fails(name):
    line = re.sub(rf" {name}=\S+", "", ngspice.options())
    with pytest.raises(RunError, match=f"sets no {name}, so"):
        ngspice.check_limits(f"* deck\n{line}\n.end\n")


@pytest.mark.parametrize("value", ["101", "99", "1e2", "many", ""])
def test_a_limit_at_another_value_fails(value):
    line = ngspice.options().replace(" itl1=100", f" itl1={value}" if value else " itl1=")
    with pytest.raises(RunError):
        ngspice.check_limits(f"* deck\n{line}\n.end\n")


def test_limits_may_share_the_line_of_other_options_or_take_two_lines():
    names = dict(ngspice.ITERATION_LIMITS)
    first = " ".join(f"{name}={names[name]}" for name in ("itl1", "itl2"))
    second = " ".join(f"{name}={names[name]}" for name in ("itl4", "gminsteps", "srcsteps"))
    ngspice.check_limits(f"* deck\n.options temp=27 {first}\n.option {second}\n.end\n")


def test_a_later_line_that_changes_a_limit_fails():
    with pytest.raises(RunError, match="itl2=500"):
        ngspice.check_limits(f"* deck\n{ngspice.options()}\n.options itl2=500\n.end\n")


def test_a_limit_in_a_comment_does_not_count():
    with pytest.raises(RunError, match="sets no"):
        ngspice.check_limits(f"* deck\n* {ngspice.options()}\n.end\n")


def test_a_run_without_limits_fails_before_ngspice_starts(tmp_path):
    folder = deck_in(tmp_path / "run", "no_limits.spice")
    with pytest.raises(RunError, match="has no bound by count"):
        ngspice.run(folder, ngspice.kit_folder())
    assert not (folder / ngspice.LOG).exists()


def test_the_case_decks_carry_the_limits():
    for case in ("unsolvable_op.spice", "runaway_transient.spice"):
        ngspice.check_limits((CASES / case).read_text(), case)


# Runs that ngspice ends without their result

def test_an_operating_point_that_cannot_be_solved_fails_with_ngspice_reason(tmp_path):
    folder = deck_in(tmp_path / "run", "unsolvable_op.spice")
    with pytest.raises(RunError, match="(?i)ngspice reported '.*timestep too small") as caught:
        ngspice.run(folder, ngspice.kit_folder())
    assert str(folder) in str(caught.value)
    assert not (folder / "op.txt").exists()
    log = (folder / ngspice.LOG).read_text()
    assert "source stepping failed" in log and "op simulation(s) aborted" in log


def test_a_transient_that_runs_away_fails_with_ngspice_reason(tmp_path):
    folder = deck_in(tmp_path / "run", "runaway_transient.spice")
    with pytest.raises(RunError, match="(?i)TRAN: +Timestep too small; time = 1.56") as caught:
        ngspice.run(folder, ngspice.kit_folder())
    assert str(folder) in str(caught.value)


def test_an_error_in_the_log_fails(tmp_path):
    (tmp_path / ngspice.DECK).write_text(f"* a deck whose control block fails\n{ngspice.options()}\n"
                                         "vg g 0 1\nr1 g 0 1k\n.control\nop\nwrdata op.txt v(none)\n.endc\n.end\n")
    with pytest.raises(RunError, match="reported 'Error: no such vector none'") as caught:
        ngspice.run(tmp_path, ngspice.kit_folder())
    assert str(tmp_path) in str(caught.value)


def test_an_exit_status_without_a_reason_fails(tmp_path):
    (tmp_path / ngspice.DECK).write_text(f"* a deck that quits with a status\n{ngspice.options()}\n"
                                         "v1 a 0 1\nr1 a 0 1k\n.control\nop\nquit 3\n.endc\n.end\n")
    with pytest.raises(RunError, match="ngspice exited with status 3"):
        ngspice.run(tmp_path, ngspice.kit_folder())


def test_a_clean_run_passes(tmp_path):
    (tmp_path / ngspice.DECK).write_text(f"* divider\n{ngspice.options()}\n"
                                         "v1 a 0 1\nr1 a b 1k\nr2 b 0 1k\n.control\nop\nwrdata op.txt v(b)\n.endc\n.end\n")
    ngspice.run(tmp_path, ngspice.kit_folder())
    assert float((tmp_path / "op.txt").read_text().split()[1]) == pytest.approx(0.5)


@pytest.mark.parametrize("log, expected", [
    ("Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n", None),
    ("Warning: singular matrix\nError: Transient op failed, timestep too small\nop simulation(s) aborted\n",
     "Error: Transient op failed, timestep too small"),
    ("doAnalyses: TRAN:  Timestep too small; time = 1e-06\ntran simulation(s) aborted\n",
     "doAnalyses: TRAN:  Timestep too small; time = 1e-06"),
    ("dc simulation(s) aborted\nError: no such vector v(a)\n", "dc simulation(s) aborted"),
])
def test_the_reason_is_the_first_line_that_ends_a_run(log, expected):
    assert ngspice.reason(log) == expected


def test_a_missing_deck_fails(tmp_path):
    with pytest.raises(RunError, match="no run.sp"):
        ngspice.run(tmp_path, ngspice.kit_folder())


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    deck_in(tmp_path, "unsolvable_op.spice")
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(RunError, match="ngspice is not on PATH"):
        ngspice.run(tmp_path, ngspice.kit_folder())


def test_a_missing_or_wrong_kit_fails(tmp_path, monkeypatch):
    with pytest.raises(RunError, match="holds no libs.tech/ngspice/.spiceinit"):
        ngspice.kit_folder(tmp_path / "nokit")
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(RunError, match="PDK_ROOT is not set"):
        ngspice.kit_folder()


# Decks of the build

def decks(build):
    """Every deck under build that Fosic wrote: the run decks, and the benches that hold an
    analysis script."""
    found = sorted(build.rglob(ngspice.DECK))
    found += [path for path in sorted(build.glob("*/benches/*.spice")) if "\n.control\n" in path.read_text()]
    return found


def test_every_deck_of_the_build_sets_the_limits():
    if not (BUILD / "tables" / "built").exists() or not (BUILD / "flf7" / "budget").is_dir():
        pytest.fail("build/ holds no tables or budget: run make first")
    found = decks(BUILD)
    kinds = {path.relative_to(BUILD).parts[:3] for path in found}
    for kind in [("tables", "runs"), ("flf7", "budget", "noise"), ("flf7", "budget", "thd"),
                 ("flf7", "budget", "headroom"), ("flf7", "budget", "leakage"), ("flf7", "benches", "ota_char.spice")]:
        assert any(parts[:len(kind)] == kind for parts in kinds), f"no deck of {'/'.join(kind)} in build/"
    for path in found:
        ngspice.check_limits(path.read_text(), str(path.relative_to(ROOT)))


def test_the_build_check_fails_on_a_deck_without_limits(tmp_path):
    bench = tmp_path / "flf7" / "benches"
    bench.mkdir(parents=True)
    shutil.copy(CASES / "no_limits.spice", bench / "divider.spice")
    deck_in(tmp_path / "flf7" / "budget" / "noise" / "tt" / "low", "unsolvable_op.spice")
    found = decks(tmp_path)
    assert len(found) == 2
    with pytest.raises(RunError, match="divider.spice sets no itl1"):
        for path in found:
            ngspice.check_limits(path.read_text(), path.name)


# The pool

def test_each_returns_the_results_in_the_order_of_the_tasks():
    # the first task ends last, and the second first
    delays = {"a": 0.2, "b": 0.0, "c": 0.1}
    finished = []
    lock = threading.Lock()

    def run(name, value):
        time.sleep(delays[name])
        return name, 2 * value

    def done(task, result):
        with lock:
            finished.append(task[0])

    results = ngspice.each(run, [("a", 1), ("b", 2), ("c", 3)], jobs=3, done=done)
    assert results == [("a", 2), ("b", 4), ("c", 6)]
    assert sorted(finished) == ["a", "b", "c"] and finished[0] == "b"


def test_each_raises_the_first_failure_and_drops_the_tasks_not_started():
    # one worker: the third task is running when the second one's failure is read
    started = []

    def run(index):
        started.append(index)
        if index == 1:
            raise RunError("second task")
        time.sleep(0.2)
        return index

    with pytest.raises(RunError, match="second task"):
        ngspice.each(run, [(index,) for index in range(6)], jobs=1)
    assert started == [0, 1, 2]


@pytest.mark.parametrize("jobs", [0, -1, 1.5, True, "2"])
def test_jobs_that_are_not_a_positive_whole_number_fail(jobs):
    with pytest.raises(RunError, match="jobs must be a positive whole number"):
        ngspice.each(lambda: None, [()], jobs)


def test_the_benches_run_by_hand_set_the_limits():
    # ota_gm_tt and ota_op_tt take theirs from ota_tt, which they include
    bench = ROOT / "benches" / "ota_gm_tt"
    for name in ("ota_tt.spice", "hv_devices_tt.spice"):
        ngspice.check_limits((bench / name).read_text(), name)
    for name in ("ota_gm_tt.spice", "ota_op_tt.spice"):
        assert ".include ota_tt.spice" in (bench / name).read_text()
