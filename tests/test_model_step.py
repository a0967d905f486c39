import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "model"))

import loop  # noqa: E402
import step  # noqa: E402
import verilate  # noqa: E402

PERIODS = 30

PRINTED = """step_temperature_c = 25.000
step_ps = 10.000000
step_lock_periods = 227
step_start_locked = 1
step_error_ps_m4 = -8.051116
step_error_ps_m3 = -8.051116
step_error_ps_m2 = -8.051116
step_error_ps_m1 = -8.051116
step_error_ps_0 = -18.051116
step_error_ps_1 = -15.680493
step_error_ps_2 = -13.758905
step_band_changes = 0
step_cycle_slips = 0
step_lock_losses = 0
step_lock_held = 1
"""


def test_parse_reads_the_figures():
    errors, figures = step.parse(PRINTED, 3)
    assert sorted(errors) == [-4, -3, -2, -1, 0, 1, 2]
    assert errors[-1] == pytest.approx(-8.051116)
    assert errors[0] == pytest.approx(-18.051116)
    assert figures["step_start_locked"] == 1
    assert figures["step_lock_held"] == 1


@pytest.mark.parametrize("text", [
    PRINTED.replace("step_error_ps_1 = -15.680493\n", ""),
    PRINTED.replace("step_error_ps_m2 = -8.051116\n", ""),
    PRINTED.replace("step_cycle_slips = 0\n", ""),
    PRINTED.replace("step_error_ps_2 = -13.758905\n", ""),
])
def test_parse_rejects_missing_lines(text):
    with pytest.raises(ValueError, match="printed no"):
        step.parse(text, 3)


@pytest.mark.parametrize("text", [
    PRINTED.replace("step_error_ps_1 = -15.680493", "step_error_ps_1 = minus fifteen"),
    PRINTED.replace("step_error_ps_1 = -15.680493", "step_error_ps_1 = -15.68.0493"),
    PRINTED.replace("step_error_ps_1 = -15.680493", "step_error_ps_1 = nan"),
    PRINTED.replace("step_error_ps_m3 =", "step_error_ps_-3 ="),
    PRINTED.replace("step_error_ps_2 = -13.758905", "step_error_ps_2 = -13.758905 ps"),
    PRINTED.replace("step_lock_held = 1", "step_lock_held ="),
])
def test_parse_rejects_garbled_lines(text):
    with pytest.raises(ValueError, match="garbled"):
        step.parse(text, 3)


def test_parse_rejects_a_repeated_line():
    with pytest.raises(ValueError, match="twice"):
        step.parse(PRINTED + "step_error_ps_0 = -18.0\n", 3)


def test_parse_rejects_periods_not_asked_for():
    with pytest.raises(ValueError, match="unasked"):
        step.parse(PRINTED, 2)


def test_parse_without_lock_reads_no_step():
    errors, figures = step.parse("step_lock_periods = 20000\nstep_start_locked = 0\n", 3)
    assert errors == {}
    assert figures["step_start_locked"] == 0


def test_parse_needs_the_lock_line():
    with pytest.raises(ValueError, match="printed no step_start_locked"):
        step.parse(PRINTED.replace("step_start_locked = 1\n", ""), 3)


def test_command_fails_without_parameters(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "model" / "step.py"), str(CASES / "model_nothing.svh"),
                             str(tmp_path)], capture_output=True, text=True)
    assert result.returncode != 0
    assert "missing parameter file" in result.stderr


def test_command_fails_on_garbled_output(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(step, "build", lambda parameter_file, folder: Path(folder))
    monkeypatch.setattr(verilate, "run", lambda folder, arguments: PRINTED.replace("-13.758905", "-13.7x"))
    monkeypatch.setattr(sys, "argv", ["step.py", str(CASES / "model_tt_0v70_25c.svh"), str(tmp_path), "--periods", "3"])
    with pytest.raises(SystemExit) as stop:
        step.main()
    assert stop.value.code == 1
    assert "garbled" in capsys.readouterr().err


def test_command_prints_the_figures(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(step, "build", lambda parameter_file, folder: Path(folder))
    monkeypatch.setattr(verilate, "run", lambda folder, arguments: PRINTED)
    monkeypatch.setattr(sys, "argv", ["step.py", str(CASES / "model_tt_0v70_25c.svh"), str(tmp_path), "--periods", "3"])
    step.main()
    printed = capsys.readouterr().out
    assert "step_start_locked = 1\n" in printed
    assert "step_error_ps_m1 = -8.051116\n" in printed
    assert "step_error_ps_0 = -18.051116\n" in printed


def test_garbled_parameters_fail(tmp_path):
    with pytest.raises(verilate.VerilateError):
        step.step(CASES / "model_garbled.svh", tmp_path, 25.0, 10.0, PERIODS)


@pytest.fixture(scope="module")
def typical(tmp_path_factory):
    return step.build(CASES / "model_tt_0v70_25c.svh", tmp_path_factory.mktemp("step_tt"))


@pytest.mark.parametrize("step_ps", [10.0, -10.0])
def test_typical_step_drops_by_the_step_and_decays(typical, step_ps):
    errors, figures = step.run(typical, 25.0, step_ps, PERIODS)
    assert figures["step_start_locked"] == 1
    assert figures["step_lock_held"] == 1
    assert figures["step_band_changes"] == 0
    assert figures["step_cycle_slips"] == 0
    before = errors[-1]
    assert [errors[k] for k in range(-4, 0)] == pytest.approx([before] * 4, abs=1e-3)
    change = [errors[k] - before for k in range(PERIODS)]
    # a later reference makes the ring early by the whole step at once
    assert change[0] == pytest.approx(-step_ps, abs=0.01)
    # then back toward the error before, past a small overshoot
    assert abs(change[1]) < abs(change[0])
    assert all(abs(value) < 0.2 * abs(step_ps) for value in change[8:])
    assert abs(change[-1]) < 0.1 * abs(step_ps)


def test_typical_step_follows_the_sampled_loop(typical):
    errors, _ = step.run(typical, 25.0, 10.0, PERIODS)
    parameters = loop.read_parameters(CASES / "model_tt_0v70_25c.svh")
    expected = step.loop_step(parameters, 25.0, 10.0, PERIODS, errors[-1])
    assert [errors[k] - errors[-1] for k in range(PERIODS)] == pytest.approx(list(expected), abs=0.01)


def test_known_answers_are_the_sampled_loop(tmp_path):
    # no pump mismatch and no offset: the error sits at zero, and the step is loop.py's response as it is
    errors, locked = step.step(CASES / "model_known_answers.svh", tmp_path, 25.0, 10.0, PERIODS)
    assert locked
    assert errors[-1] == pytest.approx(0.0, abs=1e-3)
    parameters = loop.read_parameters(CASES / "model_known_answers.svh")
    gains = loop.mdll_gains(parameters["ICP_A"], parameters["KV_HZ_PER_V"], parameters["R_OHM"],
                            parameters["C1_F"], parameters["C2_F"], 16 * parameters["FREF_HZ"],
                            parameters["FREF_HZ"], parameters["GEAR"])
    expected = loop.mdll_response(parameters["BETA"], gains["p"], gains["g"], gains["q"], gains["a"],
                                  start_ps=-10.0, periods=PERIODS)
    assert [errors[k] for k in range(PERIODS)] == pytest.approx(list(expected), abs=0.01)
