"""The OTA's corners and settings, the header and circuit of its decks, and the runner over them."""

from pathlib import Path

import pytest

from fosic import benches, ngspice, noise, runner, thd
from fosic.noise import NoiseError
from fosic.runner import Corner, RunnerError
from fosic.thd import ThdError

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "flf7.limits.toml"
SOURCE = "designs/flf7.toml"

TT = Corner("tt", "tt", 3.3, 27.0)
HOT = Corner("ss_hot", "ss", 3.0, 125.0)


# Corners

def test_corners_carry_the_supply_of_the_limits():
    corners = {corner.name: corner for corner in runner.read_corners(LIMITS)}
    assert corners["ss_hot"] == HOT
    assert corners["ff_cold"].vdd == 3.6 and corners["tt"].vdd == 3.3


def test_a_corner_without_a_supply_fails(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text('[[corner]]\nname = "tt"\nprocess = "tt"\ntemp = 27\n')
    with pytest.raises(RunnerError, match="has no vdd"):
        runner.read_corners(limits)


def test_a_missing_limits_file_fails(tmp_path):
    with pytest.raises(RunnerError):
        runner.read_corners(tmp_path / "none.toml")


def test_the_header_names_the_models_temperature_supply_and_netlist(tmp_path):
    text = runner.header(HOT, tmp_path / "ota.spice")
    assert text.splitlines() == [".lib cornerMOShv.lib mos_ss", ".temp 125", ".param vdd=3",
                                 f".include {(tmp_path / 'ota.spice').resolve()}"]


# The circuit of the OTA's decks

def test_the_circuit_is_the_characterisation_deck_without_title_or_script(sized_flf7):
    circuit = runner.circuit(sized_flf7, SOURCE)
    assert ".control" not in circuit and not circuit.startswith("* Unit OTA characterisation")
    assert circuit in benches.ota_char(sized_flf7, SOURCE)
    ngspice.check_limits(circuit, "the circuit")
    assert "\n.options noopiter\n" in circuit


def test_a_circuit_without_one_of_its_sources_fails(sized_flf7, monkeypatch):
    text = benches.ota_char(sized_flf7, SOURCE)
    monkeypatch.setattr(benches, "ota_char", lambda design, source: text.replace("\nVid vid", "\nVin vid"))
    with pytest.raises(RunnerError, match="no source Vid"):
        runner.circuit(sized_flf7, SOURCE)
    with pytest.raises(NoiseError, match="no source Vid"):
        noise.deck(sized_flf7, "low", SOURCE)
    with pytest.raises(ThdError, match="no source Vid"):
        thd.deck(sized_flf7, "low", [0.01])


def test_a_circuit_without_a_script_fails(sized_flf7, monkeypatch):
    text = benches.ota_char(sized_flf7, SOURCE)
    monkeypatch.setattr(benches, "ota_char", lambda design, source: text.split("\n.control\n")[0])
    with pytest.raises(RunnerError, match="no .control section"):
        runner.circuit(sized_flf7, SOURCE)


# The runner

def test_by_setting_gives_every_corner_and_setting():
    calls = []

    def run(corner, setting):
        calls.append((corner.name, setting))
        return f"{corner.name} {setting}"

    figures = runner.by_setting(run, [HOT, TT], list(runner.SETTINGS), jobs=2)
    assert list(figures) == ["ss_hot", "tt"]
    assert figures == {"ss_hot": {"low": "ss_hot low", "top": "ss_hot top"},
                       "tt": {"low": "tt low", "top": "tt top"}}
    assert sorted(calls) == [("ss_hot", "low"), ("ss_hot", "top"), ("tt", "low"), ("tt", "top")]


def test_by_setting_takes_one_setting():
    assert runner.by_setting(lambda corner, setting: setting, [TT], ["top"], jobs=1) == {"tt": {"top": "top"}}


@pytest.mark.parametrize("corners, settings, jobs, message", [
    ([], ["low"], 1, "no corners"),
    ([TT], [], 1, "the settings must be some of low, top"),
    ([TT], ["middle"], 1, "the settings must be some of low, top"),
    ([TT], ["low"], 0, "jobs must be a positive whole number"),
])
def test_cases_that_the_runner_cannot_take_fail(corners, settings, jobs, message):
    with pytest.raises(RunnerError, match=message):
        runner.by_setting(lambda corner, setting: None, corners, settings, jobs)


def test_a_failing_case_fails_the_run():
    def run(corner, setting):
        if setting == "top":
            raise NoiseError(f"{corner.name} top stopped")
        return setting

    with pytest.raises(NoiseError, match="tt top stopped"):
        runner.by_setting(run, [TT], list(runner.SETTINGS), jobs=1)
