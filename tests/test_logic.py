import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "bench"))

import logic  # noqa: E402


# derive_parameters

def test_derive_replaces_named_values_only():
    text = (CASES / "logic_parameters.svh").read_text()
    derived = logic.derive_parameters(text, {"FREF_HZ": "300e6", "OFFSET_PS": "2.5"})
    lines = derived.splitlines()
    assert lines[0] == "// reference"
    assert lines[1].startswith("localparam real FREF_HZ = 300e6;")
    assert lines[2].startswith("localparam real OFFSET_PS = 2.5;")
    assert lines[3] == "localparam real INWIN_PS = 12.0;"


def test_derive_without_overrides_keeps_the_text():
    text = (CASES / "logic_parameters.svh").read_text()
    assert logic.derive_parameters(text, {}) == text


def test_derive_missing_name_fails():
    text = (CASES / "logic_parameters.svh").read_text()
    with pytest.raises(logic.BenchError, match="ICP_MISMATCH"):
        logic.derive_parameters(text, {"FREF_HZ": "300e6", "ICP_MISMATCH": "0.1"})


def test_derive_name_set_twice_fails():
    text = (CASES / "logic_parameters.svh").read_text()
    with pytest.raises(logic.BenchError, match="twice"):
        logic.derive_parameters(text + "localparam real FREF_HZ = 1e6;\n", {"FREF_HZ": "300e6"})


def test_derive_empty_file_fails():
    with pytest.raises(logic.BenchError):
        logic.derive_parameters("", {"FREF_HZ": "300e6"})


# case_failures

def test_failures_are_the_printed_count():
    assert logic.case_failures((CASES / "logic_run_ok.txt").read_text(), "lock") == 2


def test_each_assertion_counts_once():
    assert logic.case_failures((CASES / "logic_run_assertion.txt").read_text(), "lock") == 2


def test_run_without_result_fails():
    with pytest.raises(logic.BenchError, match="did not finish"):
        logic.case_failures((CASES / "logic_run_crashed.txt").read_text(), "lock")


def test_result_of_another_case_fails():
    with pytest.raises(logic.BenchError):
        logic.case_failures((CASES / "logic_run_ok.txt").read_text(), "relock")


def test_two_results_fail():
    with pytest.raises(logic.BenchError):
        logic.case_failures((CASES / "logic_run_twice.txt").read_text(), "lock")


def test_fatal_fails():
    with pytest.raises(logic.BenchError, match="fatal"):
        logic.case_failures((CASES / "logic_run_fatal.txt").read_text(), "relock")


def test_empty_log_fails():
    with pytest.raises(logic.BenchError):
        logic.case_failures("", "lock")


# reset_unknowns

def test_reset_count_is_read():
    assert logic.reset_unknowns("unknown output bits in reset: 3\nreset_unknowns = 3\n") == 3


def test_reset_without_count_fails():
    with pytest.raises(logic.BenchError):
        logic.reset_unknowns("unknown output bits in reset: 3\n")


def test_reset_count_twice_fails():
    with pytest.raises(logic.BenchError):
        logic.reset_unknowns("reset_unknowns = 0\nreset_unknowns = 0\n")


# read_parameters and band_end_reference

def test_parameters_are_read_as_numbers():
    values = logic.read_parameters((CASES / "logic_parameters.svh").read_text())
    assert values == {"FREF_HZ": 250e6, "OFFSET_PS": 1.46, "INWIN_PS": 12.0}


def test_garbled_parameter_fails():
    with pytest.raises(logic.BenchError, match="OFFSET_PS"):
        logic.read_parameters("localparam real OFFSET_PS = 1.4.6;\n")


BAND_END_SET = {"F_MID_HZ": 4.0e9, "BAND_MID": 452.0, "BAND_STEP": 0.0, "KV_HZ_PER_V": 0.8e9,
                "VMID_V": 0.35, "VC_HIGH_V": 0.45, "VCTRL_MAX_V": 0.55}


def test_band_end_reference_known_answer():
    # ring current 1 + 0.2 * 0.15 at VCTRL 0.5 V, over 16
    frequency = float(logic.band_end_reference(BAND_END_SET)["FREF_HZ"])
    assert frequency == pytest.approx(4.0e9 * 1.03 / 16.0, rel=1e-6)


def test_band_end_reference_follows_the_code_step():
    # code 1015 runs the ring as 1012, the bias taking BAND[9:2]
    parameters = dict(BAND_END_SET, BAND_STEP=math.log(2.0) / (1012 - 452), KV_HZ_PER_V=0.0)
    frequency = float(logic.band_end_reference(parameters)["FREF_HZ"])
    assert frequency == pytest.approx(2.0 * 4.0e9 / 16.0, rel=1e-6)


def test_band_end_reference_missing_parameter_fails():
    parameters = dict(BAND_END_SET)
    del parameters["VC_HIGH_V"]
    with pytest.raises(logic.BenchError, match="VC_HIGH_V"):
        logic.band_end_reference(parameters)


# VARIANTS

def test_every_variant_names_a_parameter_set_and_its_values():
    for name, corner, overrides, temperature, cases in logic.VARIANTS:
        text = (CASES / f"model_{corner}.svh").read_text()
        if callable(overrides):
            overrides = overrides(logic.read_parameters(text))
        derived = logic.read_parameters(logic.derive_parameters(text, overrides))
        for key, value in overrides.items():
            assert derived[key] == pytest.approx(float(value)), (name, key)
        assert cases and -40 <= temperature <= 125, name


def test_variant_names_are_unique():
    names = [variant[0] for variant in logic.VARIANTS]
    assert len(names) == len(set(names))


def test_narrow_window_variant_is_the_fast_corner_at_six_ps():
    variants = {variant[0]: variant for variant in logic.VARIANTS}
    name, corner, overrides, temperature, cases = variants["ff_narrow_window"]
    assert corner == "ff_0v735_m40c" and float(overrides["INWIN_PS"]) == 6.0
    assert cases == ["narrow_window"]


def test_pll_only_cases_run_at_every_corner():
    variants = {variant[0]: variant for variant in logic.VARIANTS}
    for name in ("tt_250", "ss_250", "ff_250"):
        assert set(logic.PLL_ONLY_CASES) <= set(variants[name][4]), name
    for name in ("tt_300", "ss_300", "ff_300"):
        assert "pll_lock" in variants[name][4], name
