import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "model"))

import loop  # noqa: E402

# the design review's filter of DR-23
ICP = 10e-6
KV = 0.65e9
R = 50e3
C1 = 10e-12
C2 = 100e-15
FREF = 250e6


def test_dr1_poles_and_damping():
    poles = loop.mdll_poles(1 / 3, 0.0, 0.2)
    assert len(poles) == 2
    assert sorted(pole.imag for pole in poles) == pytest.approx([-0.41, 0.41], abs=0.01)
    assert [pole.real for pole in poles] == pytest.approx([0.83, 0.83], abs=0.01)
    assert min(loop.damping(pole) for pole in poles) == pytest.approx(0.15, abs=0.01)


def test_dr23_filter_over_the_spread():
    worst = loop.pll_spread(ICP, KV, R, C1, C2, FREF)
    assert 70.0 <= worst["margin_deg"] <= 71.5
    assert worst["bandwidth_low_hz"] == pytest.approx(2.3e6, abs=0.1e6)
    assert worst["bandwidth_high_hz"] == pytest.approx(7.8e6, abs=0.1e6)
    assert worst["crossover_low_hz"] == pytest.approx(1.8e6, abs=0.1e6)
    assert worst["crossover_high_hz"] == pytest.approx(5.3e6, abs=0.1e6)


def test_dr13_first_cut_filter():
    figures = loop.pll_mode(ICP, KV, 10e3, 200e-15, 20e-15, FREF)
    assert figures["zero_hz"] == pytest.approx(80e6, rel=0.01)
    assert figures["margin_deg"] < 5


def test_sampling_delay_costs_margin():
    base = loop.pll_mode(ICP, KV, R, C1, C2, FREF)
    fast = loop.pll_mode(ICP, KV, R, C1, C2, 1e15)
    assert fast["margin_deg"] - base["margin_deg"] == pytest.approx(360 * base["crossover_hz"] * 0.5 / FREF, rel=1e-3)


def test_worst_case_in_both_orders():
    forward = loop.pll_spread(ICP, KV, R, C1, C2, FREF, spread=(0.8, 1.2), gain_spread=(0.7, 1.4))
    backward = loop.pll_spread(ICP, KV, R, C1, C2, FREF, spread=(1.2, 0.8), gain_spread=(1.4, 0.7))
    for name in ("margin_deg", "bandwidth_high_hz", "bandwidth_low_hz"):
        assert forward[name] == pytest.approx(backward[name])
    assert forward["worst_bandwidth"]["gain_scale"] == 1.4
    assert backward["worst_bandwidth"]["gain_scale"] == 1.4


def test_geared_gains_match_the_plan():
    gains = loop.mdll_gains(ICP, KV, R, C1, C2, 16 * FREF, FREF, 25)
    assert gains["q"] == pytest.approx(0.075, rel=0.1)
    assert gains["g"] == pytest.approx(0.015, rel=0.1)
    assert gains["a"] < 1e-6
    ungeared = loop.mdll_gains(ICP, KV, R, C1, C2, 16 * FREF, FREF, 1)
    assert ungeared["q"] == pytest.approx(gains["q"])
    assert gains["g"] / ungeared["g"] == pytest.approx(25)


def test_dr21_ramp_lag_is_drift_over_g():
    slow = loop.mdll_mode(1 / 3, 0.075, 0.001, drift_ps=0.0117)
    geared = loop.mdll_mode(1 / 3, 0.075, 0.015, drift_ps=0.0117)
    assert slow["ramp_lag_ps"] == pytest.approx(11.7, rel=0.01)
    assert geared["ramp_lag_ps"] == pytest.approx(0.78, rel=0.01)
    assert slow["slowest_periods"] > 10 * geared["slowest_periods"]


def test_step_settles_faster_with_more_beta():
    weak = loop.mdll_mode(0.1, 0.075, 0.015)
    strong = loop.mdll_mode(0.3, 0.075, 0.015)
    assert strong["step_periods"] < weak["step_periods"]
    assert loop.mdll_mode(0.3, 0.0, 1e-9)["step_periods"] == 7


def test_unstable_or_wrong_sign_fails():
    with pytest.raises(ValueError, match="unstable"):
        loop.mdll_mode(0.9, 1.5, 0.2)
    with pytest.raises(ValueError):
        loop.mdll_mode(0.3, 0.075, -0.015)


@pytest.mark.parametrize("name, message", [
    ("model_garbled.svh", "not a parameter line"),
    ("model_not_a_number.svh", "not a parameter line|not a number"),
    ("model_incomplete.svh", "missing"),
    ("model_nothing.svh", "no such file"),
])
def test_bad_parameter_files(name, message):
    with pytest.raises(ValueError, match=message):
        loop.read_parameters(CASES / name)


def test_command_fails_on_garbled_input():
    result = subprocess.run([sys.executable, str(ROOT / "model" / "loop.py"), str(CASES / "model_garbled.svh")],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "not a parameter line" in result.stderr


def test_command_prints_figures_for_typical():
    result = subprocess.run([sys.executable, str(ROOT / "model" / "loop.py"), str(CASES / "model_tt_0v70_25c.svh")],
                            capture_output=True, text=True, check=True)
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figures["loop_pm_deg"]) >= 60
    assert float(figures["loop_bw_mhz"]) <= 10
