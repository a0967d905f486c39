import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "bench"))

import charge  # noqa: E402
import measure  # noqa: E402

PS = 1e-12
PERIOD = 4e-9
SKEWS = (-20 * PS, -10 * PS, -5 * PS, -2 * PS, 0.0, 2 * PS, 5 * PS, 10 * PS, 20 * PS)


def starts(count):
    return [1e-9 + k * PERIOD - PERIOD / 4 for k in range(1, count + 1)]


# one period's charge

def test_period_charges_known_pulses():
    data = measure.read_table(CASES / "charge_pulses.txt", ["i(vhold)"])
    result = charge.period_charges(data["time"], data["i(vhold)"], starts(2), PERIOD)
    assert result == pytest.approx([60e-18, -30e-18], rel=1e-3)


def test_period_charges_outside_the_run():
    time = np.array([0.0, 1e-9, 2e-9])
    with pytest.raises(ValueError, match="outside"):
        charge.period_charges(time, np.zeros(3), [1.5e-9], 1e-9)


# zero of the charge curve

@pytest.mark.parametrize("name, zero", [("charge_rising.txt", 3.2 * PS), ("charge_falling.txt", -6.5 * PS)])
def test_zero_of_known_lines(name, zero):
    charges = charge.charges_from_table(CASES / name, "i(vhold)", starts(len(SKEWS)), PERIOD)
    found = charge.zero_crossing(SKEWS, charges)
    assert found == pytest.approx(zero, abs=0.01 * PS)
    assert np.all(np.diff(charges) > 0) == (name == "charge_rising.txt")


def test_zero_between_unequal_steps():
    assert charge.zero_crossing([-10 * PS, 0.0, 30 * PS], [-2.0, -1.0, 2.0]) == pytest.approx(10 * PS)
    assert charge.zero_crossing([-10 * PS, 0.0, 30 * PS], [2.0, 1.0, -2.0]) == pytest.approx(10 * PS)


def test_no_zero_crossing_fails():
    with pytest.raises(ValueError, match="0 times"):
        charge.zero_crossing(SKEWS, charge.charges_from_table(CASES / "charge_no_zero.txt", "i(vhold)", starts(len(SKEWS)), PERIOD))


def test_two_zero_crossings_fail():
    with pytest.raises(ValueError, match="2 times"):
        charge.zero_crossing([-10 * PS, 0.0, 10 * PS], [-1.0, 1.0, -1.0])


@pytest.mark.parametrize("skews, charges", [
    ([0.0, 1 * PS], [1.0]),
    ([0.0, 1 * PS], [-1.0, float("nan")]),
    ([1 * PS, 0.0], [-1.0, 1.0]),
    ([0.0], [0.0]),
])
def test_bad_curves_fail(skews, charges):
    with pytest.raises(ValueError):
        charge.zero_crossing(skews, charges)


@pytest.mark.parametrize("name", ["charge_garbled.txt", "charge_missing.txt"])
def test_garbled_or_missing_table_fails(name):
    with pytest.raises(ValueError):
        charge.charges_from_table(CASES / name, "i(vhold)", starts(len(SKEWS)), PERIOD)


def test_periods_must_pair_with_skews():
    charges = charge.charges_from_table(CASES / "charge_rising.txt", "i(vhold)", starts(3), PERIOD)
    with pytest.raises(ValueError, match="pair"):
        charge.zero_crossing(SKEWS, charges)


def test_falling_edge_charge_stays_in_its_period():
    time = np.array([0.0, 2.999999e-9, 3e-9, 3.01e-9, 3.010001e-9, 10e-9])
    current = np.array([0.0, 0.0, 1e-6, 1e-6, 0.0, 0.0])
    result = charge.period_charges(time, current, [1e-9 - PERIOD / 4, 1e-9 + 3 * PERIOD / 4], PERIOD)
    assert result == pytest.approx([10e-18, 0.0], abs=1e-20)


# printed figures

def test_figures_name_each_point_and_the_worst():
    offsets = {("pll", "mid"): {"zero": 2.5 * PS}, ("mdll", "low"): {"zero": -3.25 * PS}}
    result = charge.figures(offsets)
    assert result["charge_zero_ps_pll_mid"] == "2.500"
    assert result["charge_zero_ps_mdll_low"] == "-3.250"
    assert result["charge_zero_ps_worst"] == "3.250"
    assert result["charge_zero_missing"] == "0"


def test_figures_leave_out_a_point_without_a_zero_and_the_worst():
    offsets = {("pll", "mid"): {"zero": 2.5 * PS}, ("pll", "low"): {"zero": None}}
    result = charge.figures(offsets)
    assert "charge_zero_ps_pll_low" not in result
    assert "charge_zero_ps_worst" not in result
    assert result["charge_zero_missing"] == "1"


# retries after a failed run

def test_collapse_inside_the_run_skips_to_a_smaller_step():
    log = (CASES / "charge_log_collapse.txt").read_text()
    assert charge.SOLVERS[0][1] > charge.SOLVERS[3][1]
    assert charge.next_attempt(log, 0) == 3
    assert charge.next_attempt(log, 2) == 3
    assert charge.next_attempt(log, 3) is None


def test_failed_start_tries_the_next_options():
    log = (CASES / "charge_log_start.txt").read_text()
    assert charge.next_attempt(log, 0) == 1
    assert charge.next_attempt(log, 1) == 2
    assert charge.next_attempt(log, 3) is None


@pytest.mark.parametrize("log", ["", (CASES / "charge_log_other.txt").read_text()])
def test_other_failures_are_not_retried(log):
    assert charge.next_attempt(log, 0) is None
