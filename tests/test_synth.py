import json
import math
import re
from pathlib import Path

import pytest

from fosic import cli, design, synth
from fosic.synth import SynthesisError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
FLF7 = (ROOT / "designs" / "flf7.toml").read_text()

# "A CMOS current-mode FLF seventh-order linear phase filter", section III, equation (8)
REFERENCE_TAU = [0.19106, 0.26568, 0.42897, 0.60015, 0.91002, 1.47244, 3.17616]
REFERENCE_BETA5 = 0.21383
DENOMINATOR = [0.055617, 0.291094, 1.095656, 2.554179, 4.255922, 4.676709, 3.176156, 1.0]


def run_synth(capsys, *arguments):
    status = cli.main(["synth", *map(str, arguments)])
    captured = capsys.readouterr()
    return status, captured.out, captured.err


def variant(tmp_path, old, new):
    assert old in FLF7
    path = tmp_path / "design.toml"
    path.write_text(FLF7.replace(old, new, 1))
    return path


# The reference filter

def test_reference_time_constants_and_weights():
    result = synth.from_design(design.load_prototype(ROOT / "designs" / "flf7.toml"))
    assert [round(tau, 5) for tau in result.tau] == REFERENCE_TAU
    assert round(abs(result.beta[5]), 5) == REFERENCE_BETA5
    assert result.beta[7] == pytest.approx(-1.0)
    assert result.beta[5] * result.beta[7] < 0
    assert sorted(result.beta) == [5, 7]


def test_synth_json_gives_the_reference(capsys):
    status, out, err = run_synth(capsys, ROOT / "designs" / "flf7.toml", "--json")
    assert status == 0 and err == ""
    printed = json.loads(out)
    assert set(printed) == {"tau", "feedback", "beta"}
    assert [round(tau, 5) for tau in printed["tau"]] == REFERENCE_TAU
    assert printed["feedback"] == [1.0] * 7
    assert set(printed["beta"]) == {"5", "7"}
    assert round(printed["beta"]["5"], 5) == REFERENCE_BETA5
    assert printed["beta"]["7"] == pytest.approx(-1.0)


def test_synth_table_has_a_line_per_ota(capsys):
    status, out, _ = run_synth(capsys, ROOT / "designs" / "flf7.toml")
    lines = out.splitlines()
    assert status == 0 and len(lines) == 1 + 7
    assert lines[0].split() == ["k", "tau_k", "F_k", "beta_k"]
    assert lines[5].split() == ["5", "0.910025", "1", "0.213826"]
    assert lines[7].split() == ["7", "3.17616", "1", "-1"]
    assert lines[1].split() == ["1", "0.191062", "1"]


def test_other_feedback_weights_change_tau_and_beta():
    # beta_k = F_k a_(n-k) / b_(n-k): the weight of OTA 5 scales its output weight
    weights = [1, 1, 1.5, 2.5, 2.5, 2, 1]
    result = synth.synthesise(DENOMINATOR, [1, 0, -1], weights)
    unit = synth.synthesise(DENOMINATOR, [1, 0, -1], [1] * 7)
    assert result.beta[5] == pytest.approx(2.5 * unit.beta[5])
    assert result.beta[7] == pytest.approx(-1.0)
    assert result.tau[6] == pytest.approx(unit.tau[6] / 2)
    # b_j = F_(n-j) tau_(n-j+1) ... tau_n, with F_0 = 1
    leading = [1.0] + weights
    for j in range(1, 8):
        assert leading[7 - j] * math.prod(result.tau[7 - j:]) == pytest.approx(DENOMINATOR[7 - j], rel=1e-12)


# "Reconfigurable third-order FLF-OS filters"

def test_third_order_case_gives_the_section_4_transconductances():
    result = synth.from_design(design.load_prototype(CASES / "flf3_butterworth.toml"))
    capacitance = 1e-9
    gm = [capacitance * 2 * math.pi * 100e3 / tau for tau in result.tau]
    assert gm == pytest.approx([1.26e-3, 628e-6, 314e-6], rel=1e-3)
    assert result.beta == pytest.approx({3: 1.0})


# Table 1: the transfer functions and the magnitudes of the gains B1 to B4, B1 on the
# input current and B2 to B4 on the output copies of OTAs 1 to 3; the fully
# differential realisation halves each gain
B0, B1, B2 = 2.4846e17, 7.9128e11, 1.2600e6
TABLE_1 = {
    "LP 3rd-order": ([B0], (0, 0, 0, 1)),
    "HP 3rd-order": ([1.0, 0.0, 0.0, 0.0], (1, 1, 1, 1)),
    "BP 3rd-order A": ([B2, 0.0, 0.0], (0, 1, 0, 0)),
    "BP 3rd-order B": ([B1, 0.0], (0, 0, 1, 0)),
    "BP 2nd-order": ([B2, B1, 0.0], (0, 1, 1, 0)),
}


@pytest.mark.parametrize("name", TABLE_1)
def test_third_order_case_gives_the_weights_of_table_1(name):
    numerator, gains = TABLE_1[name]
    result = synth.synthesise([1.0, B2, B1, B0], numerator, [1, 1, 1], normalised_at_hz=100e3)
    magnitudes = tuple(abs(result.beta.get(index, 0.0)) for index in range(4))
    assert magnitudes == pytest.approx(gains, abs=1e-9)
    assert tuple(value / 2 for value in magnitudes) == pytest.approx(tuple(gain / 2 for gain in gains))


def test_high_pass_feeds_the_input_forward_against_the_node_copies():
    # s^3 b_3 / D = 1 - (b_2 s^2 + b_1 s + 1) / D
    result = synth.synthesise([1.0, B2, B1, B0], [1.0, 0.0, 0.0, 0.0], [1, 1, 1], normalised_at_hz=100e3)
    assert result.beta[0] == pytest.approx(1.0)
    assert [result.beta[index] for index in (1, 2, 3)] == pytest.approx([-1.0, -1.0, -1.0])


# Bad input: one error line, naming what is wrong

@pytest.mark.parametrize("old, new, message", [
    ("3.176156, 1.0]", "3.176156, 0.0]", r"the s\^0 coefficient of the denominator is 0"),
    ("4.676709, 3.176156", "4.676709, -3.176156", r"the s coefficient of the denominator is -3.17616"),
    ("[0.055617,", "[0.0,", r"the s\^7 coefficient of the denominator is 0"),
    ("2.554179, 4.255922", "-2.554179, 4.255922", r"the s\^4 coefficient of the denominator is -2.55418"),
    ("numerator = [1.0, 0.0, -1.0]", "numerator = [1.0, 0, 0, 0, 0, 0, 0, 0, -1.0]", "degree 8, above the denominator's 7"),
    ("numerator = [1.0, 0.0, -1.0]", "numerator = [0.0, 0.0]", "the numerator is zero"),
    ("feedback = [1.0, 1.0, 1.0, 1.0, 1.0, 1.0, 1.0]", "feedback = [1.0, 1.0, 1.0, 1.0, 1.0, 1.0]", "6 feedback weights for a filter of order 7"),
    ("feedback = [1.0, 1.0, 1.0, 1.0, 1.0, 1.0, 1.0]", "feedback = [1.0, 1.0, 1.0, 1.0, 1.0, 1.0, 1.0001]", "F_7 is 1.0001; the last one must be 1"),
    ("feedback = [1.0, 1.0, 1.0, 1.0, 1.0, 1.0, 1.0]", "feedback = [1.0, 1.0, 0.0, 1.0, 1.0, 1.0, 1.0]", "F_3 is 0; it must be positive"),
    ("feedback = [1.0, 1.0, 1.0, 1.0, 1.0, 1.0, 1.0]", "feedback = [1.0, 1.0, 1.0, -2.0, 1.0, 1.0, 1.0]", "F_4 is -2; it must be positive"),
    ("numerator = [1.0, 0.0, -1.0]\n", "", r"\[prototype\]: 'numerator' must be a list of numbers"),
    ("numerator = [1.0, 0.0, -1.0]", "numerator = []", r"'numerator' must be a list of numbers"),
    ("numerator = [1.0, 0.0, -1.0]", 'numerator = [1.0, "zero", -1.0]', "'numerator' must be a number"),
    ("numerator = [1.0, 0.0, -1.0]", "numerator = [1.0, nan, -1.0]", "must be a finite number"),
    ("4.676709, 3.176156", "4.676709, inf", "must be a finite number"),
    ("feedback = [1.0, 1.0, 1.0, 1.0, 1.0, 1.0, 1.0]", "feedback = 1.0", "'feedback' must be a list of numbers"),
    ("feedback = [1.0", "zeros = [1.0]\nfeedback = [1.0", r"\[prototype\]: unknown keys \['zeros'\]"),
    ("[prototype]\n", "[prototype]\nnormalised_at_hz = 0.0\n", "'normalised_at_hz' must be positive"),
    ('kit = "ihp-sg13g2"', 'kit = "nokit"', "unknown kit 'nokit'"),
    ("[prototype]\ndenominator", "[prototype\ndenominator", "not valid TOML"),
])
def test_bad_prototype_ends_in_one_error_line(tmp_path, capsys, old, new, message):
    path = variant(tmp_path, old, new)
    status, out, err = run_synth(capsys, path)
    assert status == 1 and out == ""
    assert err.count("\n") == 1 and err.startswith(f"fosic: {path}: ")
    assert re.search(message, err), err


def test_missing_prototype_table(tmp_path, capsys):
    start = FLF7.index("# Prototype")
    end = FLF7.index("# Unit OTA")
    path = tmp_path / "design.toml"
    path.write_text(FLF7[:start] + FLF7[end:])
    status, _, err = run_synth(capsys, path)
    assert status == 1 and err == f"fosic: {path}: the [prototype] table is missing\n"


@pytest.mark.parametrize("name", ["design_garbled.toml", "missing.toml"])
def test_garbled_or_missing_file(capsys, name):
    status, out, err = run_synth(capsys, CASES / name)
    assert status == 1 and out == "" and err.count("\n") == 1
    assert err.startswith(f"fosic: {CASES / name}: ")


def test_garbled_prototype_also_stops_fosic_write(tmp_path, capsys):
    path = variant(tmp_path, "numerator = [1.0, 0.0, -1.0]", 'numerator = "s^2 - 1"')
    assert cli.main(["write", str(path), "--build", str(tmp_path / "build")]) == 1
    assert "'numerator' must be a list of numbers" in capsys.readouterr().err


# Just inside each limit

def test_numerator_of_the_denominators_degree_is_fed_forward():
    result = synth.synthesise([1.0, 2.0, 2.0, 1.0], [1.0, 0.0, 0.0, 0.0], [1, 1, 1])
    assert result.beta[0] == pytest.approx(1.0)


def test_leading_zeros_of_the_numerator_do_not_count_as_degree():
    result = synth.synthesise([1.0, 2.0, 2.0, 1.0], [0.0, 0.0, 0.0, 0.0, 1.0], [1, 1, 1])
    assert result.beta == pytest.approx({3: 1.0})


def test_a_small_positive_coefficient_is_accepted():
    result = synth.synthesise([1.0, 1e-12, 2.0, 1.0], [1.0], [1, 1, 1])
    assert all(tau > 0 for tau in result.tau)


@pytest.mark.parametrize("denominator, message", [
    ([1.0], "first order or higher"),
    ([2.0, 1.0, 0.0], r"s\^0 coefficient"),
])
def test_synthesise_refuses_a_degenerate_denominator(denominator, message):
    with pytest.raises(SynthesisError, match=message):
        synth.synthesise(denominator, [1.0], [1.0] * (len(denominator) - 1))
