import re
from pathlib import Path

import pytest

from fosic import cli, design, ota
from fosic.design import DesignError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
FLF7 = (ROOT / "designs" / "flf7.toml").read_text()


def variant(tmp_path, old, new):
    assert old in FLF7
    path = tmp_path / "design.toml"
    path.write_text(FLF7.replace(old, new, 1))
    return path


def test_reference_design():
    loaded = design.load(ROOT / "designs" / "flf7.toml")
    device_list = ota.devices(loaded)
    assert len(device_list) == 100
    assert len({device.name for device in device_list}) == 100
    ports = {name for name, _ in ota.PORTS}
    used = {net for device in device_list for net in device.terminals.values()}
    assert ports <= used


@pytest.mark.parametrize("old, new, message", [
    ('kit = "ihp-sg13g2"', 'kit = "nokit"', "unknown kit 'nokit'"),
    ("[ota.input]\nw = 10.0\n", "[ota.input]\n", "'w' is missing"),
    ("branch_ua = 0.5", 'branch_ua = "half"', "must be a number"),
    ("[ota.switch_n]\nw = 0.5\nl = 0.45", "[ota.switch_n]\nw = 0.5\nl = 0.44", "below the 0.45 um"),
    ("[ota.switch_p]\nw = 0.5\nl = 0.5", "[ota.switch_p]\nw = 0.5\nl = 0.39", "below the 0.4 um"),
    ("[ota.mr]\nw = 0.5", "[ota.mr]\nw = 0.49", "below the 0.5 um"),
    ("[ota.n_mirror]\nw = 1.0", "[ota.n_mirror]\nw = 0.3", "below the 0.5 um"),
    ("segments = 4", "segments = 3", "'segments' must be 4"),
    ("segments = 4", "segments = 5", "'segments' must be 4"),
    ("branch_ua = 0.5", "branch_ua = 0", "'branch_ua' must be positive"),
    ("nominal_follower_na = 5", "nominal_follower_na = 0", "'nominal_follower_na' must be positive"),
    ("nominal_code = 1", "nominal_code = -1", "'nominal_code'"),
    ("[ota.n_cascode]\nw = 2.0", "[ota.n_cascode]\nw = 0.49", "below the 0.5 um"),
    ("nominal_code = 1", "nominal_code = 1\nnominal_cod = 2", "unknown keys"),
    ("nominal_code = 1", "nominal_code = 4", "'nominal_code'"),
    ("[ota.tail]\nw = 1.0\n", "[ota.tail]\nw = 1.0\nm = 2\n", "unknown keys"),
    ("follower_range_na = [1.0, 100.0]", "", "'follower_range_na' must be a list of two"),
    ("follower_range_na = [1.0, 100.0]", "follower_range_na = [1.0]", "list of two"),
    ("follower_range_na = [1.0, 100.0]", "follower_range_na = [1.0, 10.0, 100.0]", "list of two"),
    ("follower_range_na = [1.0, 100.0]", "follower_range_na = 1.0", "list of two"),
    ("follower_range_na = [1.0, 100.0]", 'follower_range_na = [1.0, "high"]', "must be a number"),
    ("follower_range_na = [1.0, 100.0]", "follower_range_na = [1.0, nan]", "finite"),
    ("follower_range_na = [1.0, 100.0]", "follower_range_na = [100.0, 1.0]", "must rise"),
    ("follower_range_na = [1.0, 100.0]", "follower_range_na = [5.0, 5.0]", "must rise"),
    ("follower_range_na = [1.0, 100.0]", "follower_range_na = [0.0, 100.0]", "positive low end"),
    ("follower_range_na = [1.0, 100.0]", "follower_range_na = [0.99, 50.0]", "below the 1 nA floor"),
    ("follower_range_na = [1.0, 100.0]", "follower_range_na = [1.0, 100.1]", "more than two decades"),
    ("follower_range_na = [1.0, 100.0]", "follower_range_na = [3.0, 301.0]", "more than two decades"),
    ("follower_range_na = [1.0, 100.0]", "follower_range_na = [5.01, 100.0]", "outside 'follower_range_na'"),
    ("follower_range_na = [1.0, 100.0]", "follower_range_na = [1.0, 4.99]", "outside 'follower_range_na'"),
    ("vcm = 1.5", "vcm = 3.0", "'vcm' = 3.0 V lies outside"),
    ("vcm = 1.5", "vcm = 0.0", "'vcm' = 0.0 V lies outside"),
    ("vcn = 1.25", "vcn = -0.1", "'vcn' = -0.1 V lies outside"),
    ("vcp_below_vdd = 2.2", "vcp_below_vdd = 3.01", "'vcp_below_vdd' = 3.01 V lies outside"),
    ("vcp_below_vdd = 2.2", "vcp_below_vdd = inf", "finite"),
    ("vcn = 1.25", "", "'vcn' is missing"),
    ("vcn = 1.25", "vcn = 1.25\nvbn = 1.0", r"\[bias\]: unknown keys"),
])
def test_faults(tmp_path, old, new, message):
    with pytest.raises(DesignError, match=message):
        design.load(variant(tmp_path, old, new))


@pytest.mark.parametrize("role", sorted(design.OTA_ROLES))
def test_missing_role(tmp_path, role):
    table = re.search(rf"\[ota\.{role}\]\n(?:[a-z]+ = [0-9.]+\n)+", FLF7)
    path = tmp_path / "design.toml"
    path.write_text(FLF7.replace(table.group(0), ""))
    with pytest.raises(DesignError, match=rf"\[ota\.{role}\] is missing"):
        design.load(path)


def test_limits_themselves_pass(tmp_path):
    # the reference NMOS switch sits at both limits already
    loaded = design.load(ROOT / "designs" / "flf7.toml")
    assert loaded["ota"]["switch_n"] == {"w": design.MIN_WIDTH, "l": design.MIN_LENGTH["sg13_hv_nmos"]}
    loaded = design.load(variant(tmp_path, "[ota.switch_p]\nw = 0.5\nl = 0.5", "[ota.switch_p]\nw = 0.5\nl = 0.4"))
    assert loaded["ota"]["switch_p"]["l"] == 0.4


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
        "incomplete": variant(tmp_path, "[ota.p_mirror]\nw = 1.0\nl = 10.0\n", ""),
    }[case]
    build = tmp_path / "build"
    assert cli.main(["write", str(path), "--build", str(build)]) == 1
    error = capsys.readouterr().err.strip()
    assert error.startswith("fosic: ") and "\n" not in error
    assert not build.exists()


@pytest.mark.parametrize("value", ["nan", "inf", "-inf"])
@pytest.mark.parametrize("old, table, key", [
    ("[ota.input]\nw = 10.0", "[ota.input]", "w"),
    ("[ota.mr]\nw = 0.5\nl = 16.0", "[ota.mr]", "l"),
    ("branch_ua = 0.5", "[ota]", "branch_ua"),
])
def test_numbers_must_be_finite(tmp_path, value, old, table, key):
    head, _, _ = old.rpartition(" = ")
    with pytest.raises(DesignError, match=re.escape(f"{table}: '{key}' must be a finite number")):
        design.load(variant(tmp_path, old, f"{head} = {value}"))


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
        cut = FLF7.index("[ota.n_mirror]\nw = 1.0\n") + len("[ota.n_mirror]\nw = 1.0\n")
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
    assert cli.main(["write", str(path), "--build", str(build)]) == 1
    error = capsys.readouterr().err
    assert error.count("\n") == 1 and error.startswith(f"fosic: {path}: ")
    assert re.search(message, error)
    assert not build.exists()


def test_edges_of_the_ranges_are_accepted(tmp_path):
    text = FLF7.replace("follower_range_na = [1.0, 100.0]", "follower_range_na = [5.0, 5.001]")
    text = text.replace("vcm = 1.5", "vcm = 2.999").replace("vcn = 1.25", "vcn = 0.001")
    path = tmp_path / "design.toml"
    path.write_text(text)
    loaded = design.load(path)
    assert loaded["ota"]["follower_range_na"] == [5.0, 5.001]
    assert loaded["bias"]["vcm"] == 2.999
    # the floor and the span of the follower range, each at its edge
    for edge in ("[1.0, 50.0]", "[3.0, 300.0]"):
        path.write_text(FLF7.replace("follower_range_na = [1.0, 100.0]", f"follower_range_na = {edge}"))
        design.load(path)


def test_missing_bias_table(tmp_path):
    start = FLF7.index("# Bias voltages")
    path = tmp_path / "design.toml"
    path.write_text(FLF7[:start])
    with pytest.raises(DesignError, match=r"the \[bias\] table is missing"):
        design.load(path)
