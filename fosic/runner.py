"""The corners and settings at which the OTA's decks run, and the runner that spreads cases over them."""

import re
from dataclasses import dataclass
from pathlib import Path

from . import benches, ngspice, sizing, tables
from .ngspice import RunError
from .sizing import SizingError
from .tables import TablesError

# Code and end of the follower range of each setting
SETTINGS = {"low": (0, 0), "top": (3, 1)}

# Sources that the decks built on the characterisation circuit set
SOURCES = ("Vid", "Itune", "Vcs1", "Vcs0", "Vo1p", "Vo1n", "Vo2p", "Vo2n")


class RunnerError(Exception):
    """Corners, a circuit or cases that the runner cannot take."""


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


def read_corners(limits_path):
    """Name, process, supply and temperature of every [[corner]] of a limits file."""
    try:
        listed = tables.read_corners(limits_path)
        supplies = sizing._supplies(limits_path)
    except (TablesError, SizingError) as error:
        raise RunnerError(str(error)) from None
    return [Corner(corner.name, corner.process, supplies[corner.name], corner.temp) for corner in listed]


def header(corner, netlist_path):
    """Models, temperature, supply and the OTA's netlist, for the line after a deck's title."""
    return (f".lib cornerMOShv.lib mos_{corner.process}\n.temp {corner.temp:g}\n.param vdd={corner.vdd:g}\n"
            f".include {Path(netlist_path).resolve()}\n")


def circuit(design, source):
    """The characterisation deck's circuit, without its title, note and script."""
    text = benches.ota_char(design, source)
    found, marker, _ = text.partition("\n.control\n")
    _, blank, found = found.partition("\n\n")
    if not marker or not blank:
        raise RunnerError("the characterisation deck has no blank line after its title or no .control section")
    for name in SOURCES:
        if not re.search(rf"^{name}\s", found, re.M):
            raise RunnerError(f"the characterisation deck's circuit has no source {name}")
    return found


def check_cases(corners, settings, jobs):
    """Fail unless there are corners, known settings and a positive whole number of jobs."""
    try:
        ngspice.check_jobs(jobs)
    except RunError as error:
        raise RunnerError(str(error)) from None
    if not corners:
        raise RunnerError("no corners to run")
    unknown = [setting for setting in settings if setting not in SETTINGS]
    if unknown or not settings:
        raise RunnerError(f"the settings must be some of {', '.join(SETTINGS)}, not {list(settings)}")


def by_setting(run, corners, settings, jobs):
    """run(corner, setting) for every corner and setting, at most 'jobs' at a time, as
    {corner name: {setting: result}}."""
    check_cases(corners, settings, jobs)
    tasks = [(corner, setting) for corner in corners for setting in settings]
    figures = {}
    for (corner, setting), figure in zip(tasks, ngspice.each(run, tasks, jobs)):
        figures.setdefault(corner.name, {})[setting] = figure
    return figures
