import json
import math
import re
from pathlib import Path

import pytest

from fosic import cli, design, ota, sizing
from fosic.design import DesignError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
FLF7 = (ROOT / "designs" / "flf7.toml").read_text()
SIZING = CASES / "flf7_sizing.json"


def variant(tmp_path, old, new):
    assert old in FLF7
    path = tmp_path / "design.toml"
    path.write_text(FLF7.replace(old, new, 1))
    return path


def test_reference_design(sized_flf7):
    device_list = ota.devices(sized_flf7)
    # 100 devices and the 8 dummies at the ends of the mirror units' rows
    assert len(device_list) == 108
    assert len({device.name for device in device_list}) == 108
    ports = {name for name, _ in ota.PORTS}
    used = {net for device in device_list for net in device.terminals.values()}
    assert ports <= used


@pytest.mark.parametrize("old, new, message", [
    ('kit = "ihp-sg13g2"', 'kit = "nokit"', "unknown kit 'nokit'"),
    ("[ota.input]\ngm_id = 19.4\n", "[ota.input]\n", r"\[ota.input\]: 'gm_id' is missing"),
    ("[ota.input]\ngm_id = 19.4\nl = 1.0\n", "[ota.input]\ngm_id = 19.4\n", r"\[ota.input\]: 'l' is missing"),
    ("[ota.mr]\nw = 0.5\n", "[ota.mr]\n", r"\[ota.mr\]: 'w' is missing"),
    ("[ota.n_degeneration]\ndrop_v = 0.07\n", "[ota.n_degeneration]\n", "'drop_v' is missing"),
    ("branch_ua = 0.5", 'branch_ua = "half"', "must be a number"),
    ("[ota.switch_n]\nw = 0.5\nl = 0.45", "[ota.switch_n]\nw = 0.5\nl = 0.44", "below the 0.45 um"),
    ("[ota.switch_p]\nw = 0.5\nl = 0.5", "[ota.switch_p]\nw = 0.5\nl = 0.39", "below the 0.4 um"),
    ("[ota.mr]\nw = 0.5", "[ota.mr]\nw = 0.49", "below the 0.5 um"),
    ("[ota.follower]\nw = 0.5", "[ota.follower]\nw = 0.49", r"\[ota.follower\]: w = 0.49 um is below the 0.5 um"),
    ("[ota.tail_degeneration]\ndrop_v = 0.26\nw = 0.5", "[ota.tail_degeneration]\ndrop_v = 0.26\nw = 0.49",
     "below the 0.5 um"),
    # saturated devices: gm/ID and length
    ("[ota.input]\ngm_id = 19.4\nl = 1.0", "[ota.input]\ngm_id = 19.4\nl = 0.39",
     r"\[ota.input\]: l = 0.39 um is below the 0.4 um of sg13_hv_pmos"),
    ("[ota.n_cascode]\ngm_id = 20.8\nl = 1.0", "[ota.n_cascode]\ngm_id = 20.8\nl = 0.44",
     r"\[ota.n_cascode\]: l = 0.44 um is below the 0.45 um of sg13_hv_nmos"),
    ("[ota.input]\ngm_id = 19.4", "[ota.input]\ngm_id = 0", r"\[ota.input\]: 'gm_id' must be positive"),
    ("[ota.input]\ngm_id = 19.4", "[ota.input]\ngm_id = -19.4", "'gm_id' must be positive"),
    ("[ota.input]\ngm_id = 19.4", '[ota.input]\ngm_id = "high"', "'gm_id' must be a number"),
    ("[ota.tail]\ngm_id = 3.3\n", "[ota.tail]\ngm_id = 3.3\nw = 1.0\n",
     r"\[ota.tail\]: unknown keys \['w'\]; a saturated device takes gm_id and l"),
    ("[ota.tail]\ngm_id = 3.3\n", "[ota.tail]\ngm_id = 3.3\nm = 2\n", "unknown keys"),
    # triode degeneration: drop and width
    ("drop_v = 0.26", "drop_v = 0", r"\[ota.tail_degeneration\]: 'drop_v' must lie between 0 and the 3.0 V"),
    ("drop_v = 0.07", "drop_v = 3.0", r"\[ota.n_degeneration\]: 'drop_v' must lie between 0 and the 3.0 V"),
    ("drop_v = 0.07", "drop_v = -0.07", "'drop_v' must lie between"),
    ("[ota.n_degeneration]\ndrop_v = 0.07\n", "[ota.n_degeneration]\ndrop_v = 0.07\nl = 40.0\n",
     r"unknown keys \['l'\]; a resistor device takes drop_v and w"),
    # the MR: width and the lengths to search
    ("lengths = [8.0, 64.0]", "lengths = [64.0, 8.0]", r"\[ota.mr\]: 'lengths' must rise"),
    ("lengths = [8.0, 64.0]", "lengths = [8.0, 8.0]", "'lengths' must rise"),
    ("lengths = [8.0, 64.0]", "lengths = [0.0, 64.0]", "'lengths' must rise from a positive low end"),
    ("lengths = [8.0, 64.0]", "lengths = [0.39, 64.0]", "'lengths' starts at 0.39 um, below the 0.4 um"),
    ("lengths = [8.0, 64.0]", "lengths = [8.0]", "'lengths' must be a list of two"),
    ("lengths = [8.0, 64.0]", "lengths = 16.0", "'lengths' must be a list of two"),
    ("lengths = [8.0, 64.0]", 'lengths = [8.0, "long"]', "'lengths' must be a number"),
    ("lengths = [8.0, 64.0]", "l = 16.0", r"unknown keys \['l'\]; a mr device takes w and lengths"),
    ("[ota.follower]\nw = 0.5\n", "[ota.follower]\nw = 0.5\ngm_id = 20.0\n",
     r"unknown keys \['gm_id'\]; a fixed device takes w and l"),
    ("segments = 4", "segments = 3", "'segments' must be 4"),
    ("segments = 4", "segments = 5", "'segments' must be 4"),
    ("branch_ua = 0.5", "branch_ua = 0", "'branch_ua' must be positive"),
    ("nominal_follower_na = 10", "nominal_follower_na = 0", "'nominal_follower_na' must be positive"),
    ("nominal_code = 1", "nominal_code = -1", "'nominal_code'"),
    ("nominal_code = 1", "nominal_code = 1\nnominal_cod = 2", "unknown keys"),
    ("nominal_code = 1", "nominal_code = 4", "'nominal_code'"),
    ("full_scale_modulation = 0.35", "full_scale_modulation = 0", "'full_scale_modulation' must lie between 0 and 1"),
    ("full_scale_modulation = 0.35", "full_scale_modulation = 1", "'full_scale_modulation' must lie between 0 and 1"),
    ("full_scale_modulation = 0.35", "full_scale_modulation = -0.35", "must lie between 0 and 1"),
    ("full_scale_modulation = 0.35", "", "'full_scale_modulation' is missing"),
    ("full_scale_modulation = 0.35", 'full_scale_modulation = "full"', "must be a number"),
    ("follower_range_na = [5.0, 500.0]", "", "'follower_range_na' must be a list of two"),
    ("follower_range_na = [5.0, 500.0]", "follower_range_na = [3.0]", "list of two"),
    ("follower_range_na = [5.0, 500.0]", "follower_range_na = [3.0, 30.0, 300.0]", "list of two"),
    ("follower_range_na = [5.0, 500.0]", "follower_range_na = 3.0", "list of two"),
    ("follower_range_na = [5.0, 500.0]", 'follower_range_na = [3.0, "high"]', "must be a number"),
    ("follower_range_na = [5.0, 500.0]", "follower_range_na = [3.0, nan]", "finite"),
    ("follower_range_na = [5.0, 500.0]", "follower_range_na = [300.0, 3.0]", "must rise"),
    ("follower_range_na = [5.0, 500.0]", "follower_range_na = [10.0, 10.0]", "must rise"),
    ("follower_range_na = [5.0, 500.0]", "follower_range_na = [0.0, 100.0]", "positive low end"),
    ("follower_range_na = [5.0, 500.0]", "follower_range_na = [0.99, 50.0]", "below the 1 nA floor"),
    ("follower_range_na = [5.0, 500.0]", "follower_range_na = [1.0, 100.1]", "more than two decades"),
    ("follower_range_na = [5.0, 500.0]", "follower_range_na = [3.0, 300.3]", "spans 100.1 times"),
    ("follower_range_na = [5.0, 500.0]", "follower_range_na = [10.01, 300.0]", "outside 'follower_range_na'"),
    ("follower_range_na = [5.0, 500.0]", "follower_range_na = [3.0, 9.99]", "outside 'follower_range_na'"),
    ("vcm = 1.5", "vcm = 3.0", "'vcm' = 3.0 V lies outside"),
    ("vcm = 1.5", "vcm = 0.0", "'vcm' = 0.0 V lies outside"),
    ("vcn = 1.25", "vcn = -0.1", "'vcn' = -0.1 V lies outside"),
    ("vcp_below_vdd = 2.4", "vcp_below_vdd = 3.01", "'vcp_below_vdd' = 3.01 V lies outside"),
    ("vcp_below_vdd = 2.4", "vcp_below_vdd = inf", "finite"),
    ("vcn = 1.25", "", "'vcn' is missing"),
    ("vcn = 1.25", "vcn = 1.25\nvbn = 1.0", r"\[bias\]: unknown keys"),
])
def test_faults(tmp_path, old, new, message):
    with pytest.raises(DesignError, match=message):
        design.load(variant(tmp_path, old, new))


# every role with a table of its own in the design file
TABLED_ROLES = sorted(set(design.OTA_ROLES) - set(design.COPIED_FROM))


def test_tabled_roles():
    assert len(TABLED_ROLES) == 12
    assert sorted(re.findall(r"^\[ota\.([a-z_]+)\]$", FLF7, re.M)) == TABLED_ROLES


@pytest.mark.parametrize("role", TABLED_ROLES)
def test_missing_role(tmp_path, role):
    table = re.search(rf"\[ota\.{role}\]\n(?:[a-z_]+ = [^\n]+\n)+", FLF7)
    assert table
    path = tmp_path / "design.toml"
    path.write_text(FLF7.replace(table.group(0), ""))
    with pytest.raises(DesignError, match=rf"\[ota\.{role}\] is missing"):
        design.load(path)


@pytest.mark.parametrize("body", ["w = 1.0\nl = 10.0\n", ""])
@pytest.mark.parametrize("role, source", [("p_mirror", "tail"), ("p_degeneration", "tail_degeneration")])
def test_copied_role_takes_no_table(tmp_path, role, source, body):
    assert design.COPIED_FROM[role] == source
    path = tmp_path / "design.toml"
    path.write_text(FLF7.replace("[bias]", f"[ota.{role}]\n{body}\n[bias]", 1))
    message = rf"\[ota.{role}\]: the role takes its size from \[ota.{source}\] and has no table"
    with pytest.raises(DesignError, match=message):
        design.load(path)


def test_limits_themselves_pass(tmp_path):
    # the reference NMOS switch sits at both limits already
    loaded = design.load(ROOT / "designs" / "flf7.toml")
    assert loaded["ota"]["switch_n"] == {"w": design.MIN_WIDTH, "l": design.MIN_LENGTH["sg13_hv_nmos"]}
    loaded = design.load(variant(tmp_path, "[ota.switch_p]\nw = 0.5\nl = 0.5", "[ota.switch_p]\nw = 0.5\nl = 0.4"))
    assert loaded["ota"]["switch_p"]["l"] == 0.4
    loaded = design.load(variant(tmp_path, "[ota.input]\ngm_id = 19.4\nl = 1.0", "[ota.input]\ngm_id = 19.4\nl = 0.4"))
    assert loaded["ota"]["input"]["l"] == 0.4
    loaded = design.load(variant(tmp_path, "[ota.n_cascode]\ngm_id = 20.8\nl = 1.0",
                                 "[ota.n_cascode]\ngm_id = 20.8\nl = 0.45"))
    assert loaded["ota"]["n_cascode"]["l"] == 0.45
    loaded = design.load(variant(tmp_path, "lengths = [8.0, 64.0]", "lengths = [0.4, 64.0]"))
    assert loaded["ota"]["mr"]["lengths"] == [0.4, 64.0]
    # the reference follower and degeneration devices are drawn at the minimum width
    assert loaded["ota"]["follower"]["w"] == loaded["ota"]["tail_degeneration"]["w"] == design.MIN_WIDTH


def test_garbled_and_missing_files():
    with pytest.raises(DesignError, match="not valid TOML"):
        design.load(CASES / "design_garbled.toml")
    with pytest.raises(DesignError, match="cannot read"):
        design.load(CASES / "absent.toml")


@pytest.mark.parametrize("case", ["garbled", "nokit", "incomplete"])
def test_command_writes_nothing(tmp_path, capsys, case):
    path = {
        "garbled": CASES / "design_garbled.toml",
        "nokit": variant(tmp_path, 'kit = "ihp-sg13g2"', 'kit = "nokit"'),
        "incomplete": variant(tmp_path, "[ota.p_cascode]\ngm_id = 7.1\nl = 2.0\n", ""),
    }[case]
    build = tmp_path / "build"
    # a good sizing, so that the design file is the only fault
    assert cli.main(["write", str(path), "--build", str(build), "--sizing", str(SIZING)]) == 1
    error = capsys.readouterr().err.strip()
    assert error.startswith(f"fosic: {path}: ") and "\n" not in error
    assert not build.exists()


@pytest.mark.parametrize("value", ["nan", "inf", "-inf"])
@pytest.mark.parametrize("old, new, table, key", [
    ("[ota.input]\ngm_id = 19.4", "[ota.input]\ngm_id = {}", "[ota.input]", "gm_id"),
    ("[ota.follower]\nw = 0.5\nl = 16.0", "[ota.follower]\nw = 0.5\nl = {}", "[ota.follower]", "l"),
    ("lengths = [8.0, 64.0]", "lengths = [8.0, {}]", "[ota.mr]", "lengths"),
    ("drop_v = 0.07", "drop_v = {}", "[ota.n_degeneration]", "drop_v"),
    ("full_scale_modulation = 0.35", "full_scale_modulation = {}", "[ota]", "full_scale_modulation"),
    ("branch_ua = 0.5", "branch_ua = {}", "[ota]", "branch_ua"),
])
def test_numbers_must_be_finite(tmp_path, value, old, new, table, key):
    with pytest.raises(DesignError, match=re.escape(f"{table}: '{key}' must be a finite number")):
        design.load(variant(tmp_path, old, new.format(value)))


def test_ota_must_be_a_table(tmp_path):
    path = tmp_path / "design.toml"
    path.write_text('name = "flf7"\nkit = "ihp-sg13g2"\nota = 3\n')
    with pytest.raises(DesignError, match=r"\[ota\] must be a table"):
        design.load(path)


def unreadable(tmp_path, case):
    """A design path that cannot be used, written into tmp_path."""
    path = tmp_path / "design.toml"
    if case == "latin-1":
        path.write_bytes(FLF7.replace("Seventh-order", "Seventh-order \u00e9tude").encode("latin-1"))
    elif case == "folder":
        path.mkdir()
    elif case == "empty":
        path.write_text("")
    elif case == "cut inside a table":
        cut = FLF7.index("[ota.n_mirror]\ngm_id = 10.8\n") + len("[ota.n_mirror]\ngm_id = 10.8\n")
        path.write_text(FLF7[:cut])
    elif case == "cut inside a value":
        path.write_text(FLF7[:FLF7.index("l = 4.0") + len("l = ")])
    return path


@pytest.mark.parametrize("case, message", [
    ("latin-1", "not UTF-8"),
    ("folder", "cannot read"),
    ("empty", "the file is empty"),
    ("cut inside a table", r"\[ota.n_mirror\]: 'l' is missing"),
    ("cut inside a value", "not valid TOML"),
])
def test_unreadable_file_is_one_error_line(tmp_path, capsys, case, message):
    path = unreadable(tmp_path, case)
    build = tmp_path / "build"
    assert cli.main(["write", str(path), "--build", str(build), "--sizing", str(SIZING)]) == 1
    error = capsys.readouterr().err
    assert error.count("\n") == 1 and error.startswith(f"fosic: {path}: ")
    assert re.search(message, error)
    assert not build.exists()


def test_edges_of_the_ranges_are_accepted(tmp_path):
    text = FLF7.replace("follower_range_na = [5.0, 500.0]", "follower_range_na = [10.0, 10.001]")
    text = text.replace("vcm = 1.5", "vcm = 2.999").replace("vcn = 1.25", "vcn = 0.001")
    text = text.replace("full_scale_modulation = 0.35", "full_scale_modulation = 0.999")
    text = text.replace("drop_v = 0.26", "drop_v = 2.999").replace("drop_v = 0.07", "drop_v = 0.001")
    text = text.replace("gm_id = 19.4", "gm_id = 0.001")
    path = tmp_path / "design.toml"
    path.write_text(text)
    loaded = design.load(path)
    assert loaded["ota"]["follower_range_na"] == [10.0, 10.001]
    assert loaded["ota"]["full_scale_modulation"] == 0.999
    assert loaded["ota"]["tail_degeneration"]["drop_v"] == 2.999
    assert loaded["ota"]["n_degeneration"]["drop_v"] == 0.001
    assert loaded["ota"]["input"]["gm_id"] == 0.001
    assert loaded["bias"]["vcm"] == 2.999
    path.write_text(FLF7.replace("full_scale_modulation = 0.35", "full_scale_modulation = 0.001"))
    assert design.load(path)["ota"]["full_scale_modulation"] == 0.001
    # the floor and the span of the follower range, and the nominal at each end, each at its edge
    for edge in ("[1.0, 50.0]", "[1.0, 100.0]", "[5.0, 500.0]", "[10.0, 300.0]", "[3.0, 10.0]"):
        path.write_text(FLF7.replace("follower_range_na = [5.0, 500.0]", f"follower_range_na = {edge}"))
        assert design.load(path)["ota"]["follower_range_na"] == json.loads(edge)


def test_missing_bias_table(tmp_path):
    start = FLF7.index("# Bias voltages")
    path = tmp_path / "design.toml"
    path.write_text(FLF7[:start])
    with pytest.raises(DesignError, match=r"the \[bias\] table is missing"):
        design.load(path)


# Sizes from a sizing file

def test_sizing_gives_every_role_its_size():
    choices = design.load(ROOT / "designs" / "flf7.toml")
    devices = sizing.read_devices(SIZING)
    assert len(devices) == len(design.OTA_ROLES) == 14
    loaded = design.sized(choices, devices)
    roles = {key: value for key, value in loaded["ota"].items() if key not in design.OTA_SETTINGS}
    assert sorted(roles) == sorted(design.OTA_ROLES)
    for role, size in roles.items():
        assert size == {"w": devices[role]["w"], "l": devices[role]["l"]}, role
    # the settings and the rest of the design stay, and the choices are left as they were
    assert {key: loaded["ota"][key] for key in design.OTA_SETTINGS} == {
        key: choices["ota"][key] for key in design.OTA_SETTINGS}
    assert loaded["bias"] == choices["bias"] and loaded["name"] == "flf7"
    assert choices["ota"]["input"] == {"gm_id": 19.4, "l": 1.0}
    assert "p_mirror" not in choices["ota"]


def sized_with(role, size):
    """The reference design sized from the case file, with one role's size replaced."""
    devices = json.loads(SIZING.read_text())["devices"]
    devices[role] = size
    return design.sized(design.load(ROOT / "designs" / "flf7.toml"), devices)


@pytest.mark.parametrize("role", sorted(design.OTA_ROLES))
def test_sizing_without_a_role(role):
    devices = json.loads(SIZING.read_text())["devices"]
    del devices[role]
    with pytest.raises(DesignError, match=f"the sizing of {role} is missing"):
        design.sized(design.load(ROOT / "designs" / "flf7.toml"), devices)


@pytest.mark.parametrize("role, size, message", [
    ("mr", {"w": math.nan, "l": 16.0}, "the sizing of mr: 'w' must be a finite number"),
    ("input", {"w": 10.0, "l": math.inf}, "the sizing of input: 'l' must be a finite number"),
    ("input", {"w": 10.0, "l": -math.inf}, "the sizing of input: 'l' must be a finite number"),
    ("mr", {"l": 16.0}, "the sizing of mr: 'w' is missing"),
    ("tail", {"w": 1.0}, "the sizing of tail: 'l' is missing"),
    ("tail", {"w": "wide", "l": 10.0}, "the sizing of tail: 'w' must be a number"),
    ("follower", [0.5, 16.0], "the sizing of follower must be a table of w and l"),
    ("p_mirror", {"w": 0.49, "l": 10.0}, "the sizing of p_mirror: w = 0.49 um is below the 0.5 um"),
    ("p_mirror", {"w": 1.05, "l": 10.0}, "the sizing of p_mirror must equal that of tail"),
    ("p_degeneration", {"w": 0.5, "l": 24.05}, "the sizing of p_degeneration must equal that of tail_degeneration"),
    ("n_mirror", {"w": 0.0, "l": 4.0}, "the sizing of n_mirror: w = 0.0 um is below the 0.5 um"),
    ("input", {"w": 10.0, "l": 0.39}, "the sizing of input: l = 0.39 um is below the 0.4 um of sg13_hv_pmos"),
    ("switch_n", {"w": 0.5, "l": 0.44}, "the sizing of switch_n: l = 0.44 um is below the 0.45 um of sg13_hv_nmos"),
])
def test_sizing_faults(role, size, message):
    with pytest.raises(DesignError, match=message):
        sized_with(role, size)


def test_sizing_limits_themselves_pass():
    assert sized_with("input", {"w": 10.0, "l": 0.4})["ota"]["input"] == {"w": 10.0, "l": 0.4}
    assert sized_with("switch_n", {"w": 0.5, "l": 0.45})["ota"]["switch_n"] == {"w": 0.5, "l": 0.45}
    assert sized_with("n_mirror", {"w": 0.5, "l": 4.0})["ota"]["n_mirror"] == {"w": 0.5, "l": 4.0}
