import copy
import json
import math
from pathlib import Path

import pytest

from fosic import cli, design, sizing
from fosic.design import OTA_ROLES
from fosic.sizing import SizingError

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "flf7.limits.toml"
CONFIG = ROOT / "signoff" / "flf7.toml"
FLF7 = design.load(ROOT / "designs" / "flf7.toml")


@pytest.fixture(scope="module")
def corners(reference_tables):
    return sizing.read_corners(LIMITS, reference_tables[0])


@pytest.fixture(scope="module")
def record(corners):
    return sizing.size(FLF7, corners, sizing.read_targets(CONFIG))


# The reference sizing

def test_every_role_is_sized_on_the_grid(record):
    devices = record["devices"]
    assert sorted(devices) == sorted(OTA_ROLES)
    for role, size in devices.items():
        for key in ("w", "l"):
            assert size[key] / sizing.GRID == pytest.approx(round(size[key] / sizing.GRID), abs=1e-6), role
    assert devices["p_mirror"] == devices["tail"]
    assert devices["p_degeneration"] == devices["tail_degeneration"]
    assert devices["follower"] == FLF7["ota"]["follower"]


def test_both_tuning_ends_hold(record):
    assert [item["name"] for item in record["requirements"]] == ["gm_max_us", "gm_min_us"]
    assert all(item["holds"] and item["margin"] > 1 for item in record["requirements"])
    slow, fast = record["corners"]["ss_hot"], record["corners"]["ff_cold"]
    assert slow["gm_max_us"] >= 3.3 and fast["gm_min_us"] <= 1.08


def test_report_has_every_corner(record):
    assert sorted(record["corners"]) == ["ff_cold", "fs", "sf", "ss_hot", "tt"]
    for name, entry in record["corners"].items():
        assert entry["gm_min_us"] < entry["gm_nominal_us"] < entry["gm_max_us"], name
        assert entry["follower_range_na"] == FLF7["ota"]["follower_range_na"]
        for key in ("thd_low_pct", "thd_top_pct", "follower_pole_low_khz", "follower_slew_low"):
            assert math.isfinite(entry[key]) and entry[key] > 0, (name, key)


def test_follower_for_a_target_inverts_the_gm(corners, record):
    point = sizing.Operating(FLF7, record["devices"], corners["ss_hot"])
    current = point.follower_for_gm(3, 3.3e-6, *sizing.SEARCHED_FOLLOWER)
    assert point.gm(3, current) == pytest.approx(3.3e-6, rel=1e-6)
    assert current == pytest.approx(record["corners"]["ss_hot"]["follower_for_gm_max_na"] * 1e-9, rel=1e-9)
    # a target beyond every follower current of the search
    assert point.follower_for_gm(0, 1e-3, *sizing.SEARCHED_FOLLOWER) is None


def test_longer_mr_lowers_the_gm(corners, record):
    point = sizing.Operating(FLF7, record["devices"], corners["tt"])
    longer = copy.deepcopy(record["devices"])
    longer["mr"]["l"] *= 2
    assert sizing.Operating(FLF7, longer, corners["tt"]).gm(1, 10e-9) < point.gm(1, 10e-9)


def test_an_unreachable_end_is_reported_with_its_shortfall(corners):
    record = sizing.size(FLF7, corners, {"gm_min_us": 0.01, "gm_max_us": 3.3})
    low_end = record["requirements"][1]
    assert not low_end["holds"] and low_end["margin"] < 1
    lines = "\n".join(sizing.report_lines(record))
    assert "fails by a factor" in lines
    # at such a low Gm the full scale drives the pair off the tables, which the report says
    estimates = [entry[f"thd_{end}_pct"] for entry in record["corners"].values() for end in ("low", "top")]
    assert all(value is None or value > 0 for value in estimates)
    assert estimates.count(None) == lines.count("no THD estimate")


# Requirements and the length search

@pytest.mark.parametrize("value, sense, holds", [
    (3.3, "at least", True), (3.2999, "at least", False), (3.3001, "at least", True),
    (1.08, "at most", True), (1.0801, "at most", False), (1.0799, "at most", True),
])
def test_requirement_just_past_its_limit(value, sense, holds):
    limit = 3.3 if sense == "at least" else 1.08
    item = sizing.requirement("gm", "tt", "", value, limit, sense)
    assert item["holds"] is holds
    assert (item["margin"] >= 1) is holds


@pytest.mark.parametrize("value, limit, sense", [(0.0, 1.0, "at least"), (1.0, -1.0, "at most"),
                                                 (1.0, 1.0, "about")])
def test_requirement_refuses_bad_figures(value, limit, sense):
    with pytest.raises(SizingError):
        sizing.requirement("gm", "tt", "", value, limit, sense)


def trial(length, top, bottom):
    return (length, [{"margin": top}, {"margin": bottom}])


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0), (1, 2, 0)])
def test_length_search_takes_the_best_worst_margin_in_any_order(order):
    trials = [trial(10.0, 1.5, 0.9), trial(20.0, 1.2, 1.1), trial(40.0, 0.8, 1.6)]
    assert sizing.best_trial([trials[index] for index in order])[0] == 20.0


def test_length_search_takes_the_first_of_equals():
    assert sizing.best_trial([trial(10.0, 1.1, 1.2), trial(20.0, 1.2, 1.1)])[0] == 10.0
    with pytest.raises(SizingError, match="no MR length"):
        sizing.best_trial([])


# Inputs that must fail

def test_missing_tables_fail(tmp_path):
    with pytest.raises(SizingError, match="run fosic tables first"):
        sizing.read_corners(LIMITS, tmp_path)


def test_limits_without_a_tuning_corner_fail(tmp_path, reference_tables):
    text = LIMITS.read_text()
    start = text.index('name = "ff_cold"')
    start = text.rindex("[[corner]]", 0, start)
    end = text.index("[[corner]]", start + 1)
    limits = tmp_path / "limits.toml"
    limits.write_text(text[:start] + text[end:])
    with pytest.raises(SizingError, match="no corner ff_cold"):
        sizing.read_corners(limits, reference_tables[0])


@pytest.mark.parametrize("text, message", [
    ("", "rows ota_gm_min_us"),
    ('[[spec]]\nname = "ota_gm_min_us"\nmax = 1.08\n', "rows ota_gm_min_us"),
    ('[[spec]]\nname = "ota_gm_min_us"\nmax = 1.08\n[[spec]]\nname = "ota_gm_max_us"\nmax = 3.3\n', "(min)"),
    ("[[spec\n", "cannot read"),
])
def test_config_without_the_gm_rows_fails(tmp_path, text, message):
    path = tmp_path / "config.toml"
    path.write_text(text)
    with pytest.raises(SizingError, match=message):
        sizing.read_targets(path)


def test_build_holds_the_sizing_and_its_report(record):
    # make's fosic size wrote the same sizing that the tables give here
    path = ROOT / "build" / "flf7" / sizing.FILE
    written = json.loads(path.read_text())
    assert written["note"].startswith("Generated by fosic size")
    assert sizing.read_devices(path) == written["devices"] == record["devices"]
    lines = sizing.report_lines(written)
    assert any(line.startswith("gm_max_us at ss_hot") for line in lines)
    assert any(line.startswith("gm_min_us at ff_cold") for line in lines)


def test_corner_off_the_tables_is_reported_with_its_reason(corners):
    # vcm at 1.3 V with a 0.45 V mirror degeneration puts a follower's source below vss at ss_hot
    changed = copy.deepcopy(FLF7)
    changed["bias"]["vcm"] = 1.3
    changed["ota"]["n_degeneration"]["drop_v"] = 0.45
    found = sizing.size(changed, corners, sizing.read_targets(CONFIG))
    for name in ("tt", "ss_hot"):
        entry = found["corners"][name]
        assert entry["gm_max_us"] is None and "lies outside" in entry["why"]["gm_max_us"]
        assert entry["gm_min_us"] > 0 and entry["gm_nominal_us"] > 0
    assert any(line.startswith("ss_hot: no gm_max_us: ") for line in sizing.report_lines(found))


def test_command_without_tables_is_one_error_line(tmp_path, capsys):
    assert cli.main(["size", str(ROOT / "designs" / "flf7.toml"), "--limits", str(LIMITS),
                     "--build", str(tmp_path)]) == 1
    error = capsys.readouterr().err
    assert error.count("\n") == 1 and "run fosic tables first" in error
