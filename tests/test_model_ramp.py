import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "model"))

import ramp  # noqa: E402
import verilate  # noqa: E402

PRINTED = """ramp_lock_periods = 334
ramp_start_locked = 1
ramp_cycle_slips = 2
ramp_band_steps = 23
ramp_peak_error_ps = 9.606
"""


def test_parse_reads_the_figures():
    figures = ramp.parse(PRINTED)
    assert figures["ramp_cycle_slips"] == 2
    assert figures["ramp_band_steps"] == 23
    assert figures["ramp_peak_error_ps"] == pytest.approx(9.606)


@pytest.mark.parametrize("text", [
    PRINTED.replace("ramp_band_steps = 23\n", ""),
    PRINTED.replace("ramp_cycle_slips = 2", "ramp_cycle_slips = two"),
    "",
])
def test_parse_rejects_missing_figures(text):
    with pytest.raises(ValueError, match="printed no"):
        ramp.parse(text)


def test_parse_without_lock_reads_no_ramp():
    figures = ramp.parse("ramp_lock_periods = 20000\nramp_start_locked = 0\n")
    assert figures["ramp_start_locked"] == 0
    assert not set(ramp.FIGURES) & set(figures)


def test_parse_needs_the_lock_line():
    with pytest.raises(ValueError, match="printed no ramp_start_locked"):
        ramp.parse(PRINTED.replace("ramp_start_locked = 1\n", ""))


def test_garbled_parameters_fail(tmp_path):
    with pytest.raises(verilate.VerilateError):
        ramp.ramp(CASES / "model_garbled.svh", tmp_path)


def test_command_fails_without_parameters(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "model" / "ramp.py"), str(CASES / "model_nothing.svh"),
                             str(tmp_path)], capture_output=True, text=True)
    assert result.returncode != 0
    assert "missing parameter file" in result.stderr


def test_narrow_window_counts_slips(tmp_path):
    figures = ramp.ramp(CASES / "model_narrow_window.svh", tmp_path)
    assert figures["ramp_cycle_slips"] > 0
    assert figures["ramp_peak_error_ps"] > 4.0
