import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "model"))

import loop  # noqa: E402
import ramp  # noqa: E402
import verilate  # noqa: E402

PRINTED = """ramp_lock_periods = 334
ramp_start_locked = 1
ramp_cycle_slips = 2
ramp_band_steps = 23
ramp_peak_error_ps = 9.606
ramp_inwin_margin_ps = 1.394
ramp_window_margin_ps = -0.25
ramp_lock_losses = 1
ramp_lock_held = 1
"""


def test_parse_reads_the_figures():
    figures = ramp.parse(PRINTED)
    assert figures["ramp_cycle_slips"] == 2
    assert figures["ramp_band_steps"] == 23
    assert figures["ramp_peak_error_ps"] == pytest.approx(9.606)
    assert figures["ramp_inwin_margin_ps"] == pytest.approx(1.394)
    assert figures["ramp_window_margin_ps"] == pytest.approx(-0.25)
    assert figures["ramp_lock_losses"] == 1


@pytest.mark.parametrize("text", [
    PRINTED.replace("ramp_band_steps = 23\n", ""),
    PRINTED.replace("ramp_lock_losses = 1\n", ""),
    PRINTED.replace("ramp_inwin_margin_ps = 1.394\n", ""),
    PRINTED.replace("ramp_window_margin_ps = -0.25\n", ""),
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


def derived_set(folder, name, replacements, source=CASES / "model_tt_0v70_25c.svh"):
    text = source.read_text()
    for parameter, value in replacements.items():
        text, count = re.subn(rf"(?m)^localparam real {parameter} = .*$", f"localparam real {parameter} = {value};", text)
        assert count == 1
    path = Path(folder) / f"{name}.svh"
    path.write_text(text)
    return path


def quarter_step_set(folder, **replacements):
    # a bias four times finer than the circuit's, so that one code of BAND[9:2] is a quarter of the step
    parameters = loop.read_parameters(CASES / "model_tt_0v70_25c.svh")
    return derived_set(folder, "quarter_step", {"BAND_STEP": f"{parameters['BAND_STEP'] / 4:.9g}", **replacements})


def test_quarter_step_ramp_keeps_lock(tmp_path):
    parameters = loop.read_parameters(CASES / "model_tt_0v70_25c.svh")
    inwin = [parameters[name] for name in ("INWIN_COLD_PS", "INWIN_PS", "INWIN_HOT_PS")]
    figures = ramp.ramp(quarter_step_set(tmp_path), tmp_path / "run")
    assert figures["ramp_lock_losses"] == 0 and figures["ramp_cycle_slips"] == 0
    assert figures["ramp_band_steps"] > 0
    # the figures are printed to 0.001 ps
    assert min(inwin) - figures["ramp_peak_error_ps"] - 1e-3 <= figures["ramp_inwin_margin_ps"]
    assert figures["ramp_inwin_margin_ps"] <= max(inwin) - figures["ramp_peak_error_ps"] + 1e-3
    assert 0.0 < figures["ramp_window_margin_ps"] < parameters["WINDOW_LEAD_PS"]


def test_eight_bit_steps_lose_lock_at_tt(tmp_path):
    # each code of BAND[9:2] leaves about 32 ps, outside INWIN for longer than the blank after a fine step
    figures = ramp.ramp(CASES / "model_tt_0v70_25c.svh", tmp_path)
    assert figures["ramp_lock_losses"] > 0
    assert figures["ramp_cycle_slips"] == 0
    assert figures["ramp_inwin_margin_ps"] < 0.0


def test_loss_without_slip_is_counted(tmp_path):
    # a pump mismatch at 125 C that holds the error outside INWIN: lock is lost and found again through the
    # search, which counts no slip
    parameters = quarter_step_set(tmp_path, ICP_MISMATCH_HOT="0.6")
    figures = ramp.ramp(parameters, tmp_path / "run")
    assert figures["ramp_cycle_slips"] == 0
    assert figures["ramp_lock_losses"] > 0
    assert figures["ramp_inwin_margin_ps"] < 0.0
