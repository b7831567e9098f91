"""ngspice runs of the decks that Fosic writes, each bounded by the iteration limits that its deck sets."""

import os
import re
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

KIT = "ihp-sg13g2"

# Iteration limits of every deck, all counts: Newton iterations of an operating point (itl1), of
# a DC sweep point and of each gmin or source step (itl2), and of a time point before its step
# is cut (itl4). They are ngspice's defaults, set in each deck so that nothing else moves them.
# A stepping count of 1 selects ngspice's adaptive gmin and source stepping, each of whose steps
# is held to itl2 and whose step factor has a floor, so that stepping ends by itself. Fixed
# ladders (counts above 1) leave the OTA's operating point unsolved at most corners.
ITERATION_LIMITS = (("itl1", 100), ("itl2", 50), ("itl4", 10), ("gminsteps", 1), ("srcsteps", 1))

DECK = "run.sp"
LOG = "run.log"

# Lines of ngspice's output that end a run without its result
FAILURES = re.compile(r"error|aborted|timestep too small|no convergence|iteration limit", re.I)


class RunError(Exception):
    """A run that cannot start or that ngspice ended without its result."""


def options():
    """The deck line that sets the iteration limits."""
    return ".options " + " ".join(f"{name}={value}" for name, value in ITERATION_LIMITS)


def check_limits(text, name="the deck"):
    """Fail unless the deck sets every iteration limit, each at its value, on one .options line."""
    expected = dict(ITERATION_LIMITS)
    found = {}
    for line in text.splitlines():
        if re.match(r"\s*\.options?\s", line, re.I):
            for key, value in re.findall(r"(\w+)\s*=\s*(\S+)", line):
                if key.lower() in expected:
                    found[key.lower()] = value
    missing = [key for key in expected if key not in found]
    if missing:
        raise RunError(f"{name} sets no {', '.join(missing)}, so its run has no bound by count")
    wrong = [f"{key}={found[key]}" for key, value in expected.items() if found[key] != str(value)]
    if wrong:
        raise RunError(f"{name} sets {', '.join(wrong)}, not {options()[len('.options '):]}")


def kit_folder(kit=None):
    """The kit's folder: kit, or $PDK_ROOT/ihp-sg13g2; it must hold the kit's ngspice set-up."""
    if kit is None:
        root = os.environ.get("PDK_ROOT")
        if not root:
            raise RunError("PDK_ROOT is not set, so the kit cannot be found")
        kit = Path(root) / KIT
    kit = Path(kit)
    if not (kit / "libs.tech" / "ngspice" / ".spiceinit").is_file():
        raise RunError(f"{kit} holds no libs.tech/ngspice/.spiceinit, so it is not the {KIT} kit")
    return kit


def reason(log):
    """ngspice's first line that tells why a run ended without its result, or None."""
    for line in log.splitlines():
        if FAILURES.search(line):
            return line.strip()
    return None


def run(folder, kit):
    """Run folder/run.sp in batch mode, one thread, with the kit's set-up beside it. The run fails
    with ngspice's reason on a line of FAILURES in its output, and otherwise on an exit status."""
    folder = Path(folder)
    kit = Path(kit)
    if shutil.which("ngspice") is None:
        raise RunError(f"{folder}: ngspice is not on PATH")
    deck = folder / DECK
    if not deck.is_file():
        raise RunError(f"{folder}: no {DECK}")
    check_limits(deck.read_text(), f"{folder}/{DECK}")
    shutil.copy(kit / "libs.tech" / "ngspice" / ".spiceinit", folder)
    environment = dict(os.environ, PDK=KIT, PDK_ROOT=str(kit.parent), OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", DECK], cwd=folder, env=environment, capture_output=True,
                            text=True, stdin=subprocess.DEVNULL)
    log = result.stdout + result.stderr
    (folder / LOG).write_text(log)
    found = reason(log)
    if found is not None:
        raise RunError(f"{folder}: ngspice reported '{found}'; see {LOG}")
    if result.returncode != 0:
        raise RunError(f"{folder}: ngspice exited with status {result.returncode}; see {LOG}")


def check_jobs(jobs):
    if isinstance(jobs, bool) or not isinstance(jobs, int) or jobs < 1:
        raise RunError(f"jobs must be a positive whole number, not {jobs!r}")


def each(run, tasks, jobs, done=None):
    """run(*task) for every task, at most 'jobs' at a time, as a list in the order of tasks.
    done(task, result) is called as each one finishes."""
    check_jobs(jobs)
    tasks = list(tasks)

    def one(task):
        result = run(*task)
        if done is not None:
            done(task, result)
        return result

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = [pool.submit(one, task) for task in tasks]
        try:
            return [future.result() for future in futures]
        except BaseException:
            # cases not yet started are dropped; the running ones finish before the error is raised
            for future in futures:
                future.cancel()
            raise
