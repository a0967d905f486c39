import sys
from pathlib import Path

import numpy
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench"))

import measure  # noqa: E402

PS = 1e-12
# charge of a period against its error at the mux: 0.26 fC a ps, zero at -1.2 ps
SLOPE = 0.26e-15 / PS
ZERO = -1.2 * PS
# steady periods drifting down from above the zero, then a 10 ps step recovering from below
ERRORS = numpy.array([0.7, 0.3, 0.08, -0.15, -0.35, -10.6, -7.1, -4.8, -3.2, -1.9]) * PS


def charges_of(errors):
    return SLOPE * (numpy.asarray(errors) - ZERO)


def test_zero_charge_error_of_a_line():
    assert measure.zero_charge_error(ERRORS, charges_of(ERRORS)) == pytest.approx(ZERO, abs=1e-4 * PS)


def test_zero_charge_error_in_either_order():
    forward = measure.zero_charge_error(ERRORS, charges_of(ERRORS))
    backward = measure.zero_charge_error(ERRORS[::-1], charges_of(ERRORS)[::-1])
    assert forward == pytest.approx(ZERO, abs=1e-4 * PS)
    assert backward == pytest.approx(ZERO, abs=1e-4 * PS)


def test_zero_charge_error_interpolates_between_the_periods_nearest_zero():
    # a curved charge: only the two periods around zero count, the far ones would pull a line fit away
    errors = numpy.array([3.0, 0.5, -2.0, -9.0]) * PS
    charges = numpy.array([40.0, 10.0, -30.0, -900.0]) * 1e-18
    assert measure.zero_charge_error(errors, charges) == pytest.approx(-0.125 * PS, abs=1e-6 * PS)
    assert measure.zero_charge_error(errors[::-1], charges[::-1]) == pytest.approx(-0.125 * PS, abs=1e-6 * PS)


def test_zero_charge_error_picks_the_nearest_on_each_side_in_both_orders():
    errors = numpy.array([2.0, 1.0, -1.0, -4.0]) * PS
    charges = numpy.array([20.0, 5.0, -15.0, -50.0]) * 1e-18
    for order in (slice(None), slice(None, None, -1)):
        assert measure.zero_charge_error(errors[order], charges[order]) == pytest.approx(0.5 * PS, abs=1e-6 * PS)


@pytest.mark.parametrize("side", [1, -1])
def test_zero_charge_error_refuses_one_side(side):
    errors = numpy.array([-2.59, -2.22, -2.04, -1.94, -1.92]) * PS
    charges = side * numpy.array([20.7, 13.5, 8.9, 6.0, 5.8]) * 1e-18
    with pytest.raises(ValueError, match="other side"):
        measure.zero_charge_error(errors, charges)


def test_zero_charge_error_refuses_a_charge_falling_with_the_error():
    with pytest.raises(ValueError, match="falls"):
        measure.zero_charge_error(ERRORS, -charges_of(ERRORS))


@pytest.mark.parametrize("errors, charges", [
    ([1 * PS, numpy.nan, -1 * PS], [1e-17, 0.0, -1e-17]),
    ([1 * PS, 0.0, -1 * PS], [1e-17, numpy.inf, -1e-17]),
    ([1 * PS, -1 * PS], [1e-17, 0.0, -1e-17]),
    ([[1 * PS, -1 * PS]], [[1e-17, -1e-17]]),
    ([1 * PS], [1e-17]),
    ("garbled", "input"),
])
def test_zero_charge_error_refuses_garbled_input(errors, charges):
    with pytest.raises(ValueError):
        measure.zero_charge_error(errors, charges)


def test_filter_charges_of_known_ramps():
    time = numpy.linspace(0, 4e-9, 401)
    zero = 0.30 + 1e-3 * time / 1e-9
    control = 0.30 + 2e-3 * time / 1e-9
    marks = [0.5e-9, 1.5e-9, 3.5e-9]
    charges = measure.filter_charges(time, zero, control, 6.5e-12, 50e-15, marks)
    expected = numpy.array([1.0, 2.0]) * (6.5e-12 * 1e-3 + 50e-15 * 2e-3)
    assert charges == pytest.approx(expected, rel=1e-9)


def test_filter_charges_sign_follows_the_zero_node():
    time = numpy.linspace(0, 2e-9, 101)
    falling = measure.filter_charges(time, 0.3 - 1e-3 * time / 1e-9, numpy.full(time.size, 0.3), 6.5e-12, 50e-15, [0, 2e-9])
    assert falling[0] == pytest.approx(-2 * 6.5e-12 * 1e-3, rel=1e-9)


@pytest.mark.parametrize("case", ["outside", "nan", "short", "capacitor", "marks"])
def test_filter_charges_refuses_bad_input(case):
    time = numpy.linspace(0, 2e-9, 101)
    zero, control = numpy.full(time.size, 0.3), numpy.full(time.size, 0.3)
    marks, c1 = [0.5e-9, 1.5e-9], 6.5e-12
    if case == "outside":
        marks = [0.5e-9, 2.5e-9]
    elif case == "nan":
        zero = zero.copy()
        zero[10] = numpy.nan
    elif case == "short":
        control = control[:-1]
    elif case == "capacitor":
        c1 = -6.5e-12
    elif case == "marks":
        marks = [1.5e-9, 0.5e-9]
    with pytest.raises(ValueError):
        measure.filter_charges(time, zero, control, c1, 50e-15, marks)
