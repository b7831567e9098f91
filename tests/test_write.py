"""fosic write moves its views into place only when every tool has succeeded."""

import json
import os
import re
import shutil
from pathlib import Path

import pytest

from fosic import cli, magic, sizing, xschem
from fosic.tools import ToolError

ROOT = Path(__file__).resolve().parents[1]
DESIGN = ROOT / "designs" / "flf7.toml"
SIZING = ROOT / "tests" / "cases" / "flf7_sizing.json"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"

# the first lines of every Magic run, as this kit's Magic prints them
START = """Magic 8.3 revision 629 - Compiled on Thu Jan  1 00:00:01 UTC 1970.
Starting magic under Tcl interpreter
Using NULL graphics device.
Processing system .magicrc file
Loading "probe.tcl" from command line.
"""


def stand_in(folder, tool, output="", status=0):
    """A tool on PATH that prints output and exits with status."""
    folder.mkdir(exist_ok=True)
    path = folder / tool
    path.write_text(f"#!/bin/sh\ncat <<'OUTPUT'\n{output}OUTPUT\nexit {status}\n")
    path.chmod(0o755)
    return folder


def snapshot(build):
    return {path.relative_to(build): (path.read_bytes(), path.stat().st_mtime_ns)
            for path in sorted(build.rglob("*")) if path.is_file() and cli.FAILED not in path.parts}


@pytest.fixture(scope="module")
def earlier(tmp_path_factory):
    # the sizing where fosic size writes it, which the write takes by default
    build = tmp_path_factory.mktemp("earlier") / "build"
    (build / "flf7").mkdir(parents=True)
    shutil.copyfile(SIZING, build / "flf7" / sizing.FILE)
    cli.write(DESIGN, build)
    return build


@pytest.fixture
def build(earlier, tmp_path):
    copy = tmp_path / "build"
    shutil.copytree(earlier, copy)
    return copy


def test_write_makes_every_view(earlier):
    build = earlier
    views = snapshot(build)
    names = {path.as_posix() for path in views}
    assert {"flf7/xschem/ota.sch", "flf7/xschem/ota.sym", "spice/ota.spice", "flf7/magic/ota.tcl",
            "gds/ota.gds"} <= names
    # nothing of the staging folder is left, and the netlist names the schematic where it now lies
    assert sorted(path.name for path in build.iterdir()) == ["flf7", "gds", "spice"]
    assert f"sch_path: {build / 'flf7/xschem/ota.sch'}" in (build / "spice/ota.spice").read_text()
    # the sizing stays beside the views, as it was
    assert (build / "flf7" / sizing.FILE).read_bytes() == SIZING.read_bytes()


def test_write_draws_the_sizing_it_is_given(tmp_path):
    devices = json.loads(SIZING.read_text())["devices"]
    devices["follower_sink"]["w"] = 1.5
    given = tmp_path / "given.json"
    given.write_text(json.dumps({"devices": devices}))
    build = tmp_path / "build"
    views = cli.write(DESIGN, build, given)
    assert not (build / "flf7" / sizing.FILE).exists()
    _, instances = xschem.read_subckt(views["netlist"], "ota")
    sinks = [item for item in instances if item.name.removeprefix("X").startswith("MFS")]
    assert len(instances) == 108 and len(sinks) == 2
    assert all((item.params["w"], item.params["l"]) == (1.5, 4.0) for item in sinks)


def test_write_without_a_sizing_writes_nothing(tmp_path, capsys):
    build = tmp_path / "build"
    assert cli.main(["write", str(DESIGN), "--build", str(build)]) == 1
    error = capsys.readouterr().err
    assert error == f"fosic: {build / 'flf7' / sizing.FILE}: no sizing; run fosic size first\n"
    assert not build.exists()


def test_write_without_a_sizing_leaves_earlier_views(build, capsys):
    (build / "flf7" / sizing.FILE).unlink()
    before = snapshot(build)
    assert len(before) > 5
    assert cli.main(["write", str(DESIGN), "--build", str(build)]) == 1
    assert capsys.readouterr().err == f"fosic: {build / 'flf7' / sizing.FILE}: no sizing; run fosic size first\n"
    assert snapshot(build) == before
    assert sorted(path.name for path in build.iterdir()) == ["flf7", "gds", "spice"]


@pytest.mark.parametrize("case, message", [
    ("garbled", "cannot read the sizing"),
    ("no devices", "the sizing holds no 'devices' table"),
    ("incomplete", "the sizing of p_mirror is missing"),
    ("narrow", "the sizing of input: w = 0.3 um is below the 0.5 um"),
])
def test_bad_sizing_is_one_error_line(tmp_path, capsys, case, message):
    devices = json.loads(SIZING.read_text())["devices"]
    record = {"devices": devices}
    if case == "no devices":
        record = {"sizes": devices}
    elif case == "incomplete":
        del devices["p_mirror"]
    elif case == "narrow":
        devices["input"]["w"] = 0.3
    path = tmp_path / "sizing.json"
    path.write_text(SIZING.read_text()[:200] if case == "garbled" else json.dumps(record))
    build = tmp_path / "build"
    assert cli.main(["write", str(DESIGN), "--build", str(build), "--sizing", str(path)]) == 1
    error = capsys.readouterr().err
    assert error.count("\n") == 1 and error.startswith(f"fosic: {path}: ")
    assert message in error
    assert not build.exists()


@pytest.mark.parametrize("tool, output", [
    ("xschem", "xschem: cannot open display\n"),
    ("magic", START + "Segmentation fault\n"),
])
def test_failing_tool_leaves_earlier_views(build, tmp_path, monkeypatch, capsys, tool, output):
    before = snapshot(build)
    folder = stand_in(tmp_path / "bin", tool, output, status=1)
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")
    assert cli.main(["write", str(DESIGN), "--build", str(build), "--sizing", str(SIZING)]) == 1
    error = capsys.readouterr().err
    assert error.count("\n") == 1 and f"{tool} failed" in error
    assert snapshot(build) == before
    assert sorted(path.name for path in build.iterdir()) == [cli.FAILED, "flf7", "gds", "spice"]


def test_magic_error_line_leaves_earlier_views(build, tmp_path, monkeypatch, capsys):
    # a stand-in magic that exits 0 after a Tcl error, as Magic does
    before = snapshot(build)
    folder = stand_in(tmp_path / "bin", "magic", START + 'Error parsing "probe.tcl": invalid command name "x"\n')
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")
    assert cli.main(["write", str(DESIGN), "--build", str(build), "--sizing", str(SIZING)]) == 1
    assert "magic reported 'Error parsing" in capsys.readouterr().err
    assert snapshot(build) == before


def test_tcl_error_fails_the_layout(tmp_path):
    script = tmp_path / "broken.tcl"
    script.write_text("drc off\nload broken\nbox 0 0 1um 1um\npaint metal1\nnosuchcommand\n"
                      f"gds write {tmp_path / 'broken.gds'}\nquit -noprompt\n")
    with pytest.raises(ToolError, match="magic reported 'Error parsing .*invalid command name"):
        magic.run_magic(script, tmp_path, KIT, "broken")


def test_bad_layer_fails_the_layout(tmp_path):
    # Magic carries on after an unknown layer, and only says so
    script = tmp_path / "layer.tcl"
    script.write_text("drc off\nload layer\nbox 0 0 1um 1um\npaint nosuchlayer\nquit -noprompt\n")
    with pytest.raises(ToolError, match="magic reported 'Unrecognized layer: nosuchlayer'"):
        magic.run_magic(script, tmp_path, KIT, "layer")


def test_clean_script_passes(tmp_path):
    script = tmp_path / "clean.tcl"
    script.write_text(f"drc off\nload clean\nbox 0 0 1um 1um\npaint metal1\nsave\n"
                      f"gds write {tmp_path / 'clean.gds'}\nquit -noprompt\n")
    magic.run_magic(script, tmp_path, KIT, "clean")
    assert (tmp_path / "clean.gds").is_file()


# each harmless line as Magic prints it, after the line that must come before it
PRINTED = [
    ["WARNING: RLIMIT_NOFILE is above 1024 and Tcl_Version<9 this may cause runtime issues [rlim_cur=20000]"],
    ["Cell probe couldn't be read"],
    ["Cell probe couldn't be read", "No such file or directory"],
    ["Can't write file named '(UNNAMED)'"],
    ["Writing '(UNNAMED)'"],
    ["Writing '(UNNAMED)'", "Must specify name for cell (UNNAMED)."],
]


@pytest.mark.parametrize("number", range(len(PRINTED)))
def test_each_harmless_line_alone_passes(tmp_path, monkeypatch, number):
    assert len(PRINTED) == len(magic.HARMLESS)
    line, _, _ = magic.HARMLESS[number]
    assert re.fullmatch(line.format(cell="probe"), PRINTED[number][-1])
    folder = stand_in(tmp_path / "bin", "magic", START + "\n".join(PRINTED[number]) + "\n")
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")
    magic.run_magic(tmp_path / "probe.tcl", tmp_path, KIT, "probe")


@pytest.mark.parametrize("lines", [
    ["No such file or directory"],
    ["Cell other couldn't be read", "No such file or directory"],
    ["Cell probe couldn't be read", "No such file or directory", "Unknown layer: metal9"],
    ["Writing 'probe'", "Must specify name for cell (UNNAMED)."],
])
def test_harmless_only_where_it_belongs(tmp_path, monkeypatch, lines):
    folder = stand_in(tmp_path / "bin", "magic", START + "\n".join(lines) + "\n")
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")
    with pytest.raises(ToolError, match="magic reported"):
        magic.run_magic(tmp_path / "probe.tcl", tmp_path, KIT, "probe")


def test_every_harmless_line_has_a_reason():
    assert len(magic.HARMLESS) == 6
    assert all(len(reason.split()) >= 4 for _, _, reason in magic.HARMLESS)
