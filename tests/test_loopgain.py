import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))
sys.path.insert(1, str(ROOT / "model"))

import loop  # noqa: E402
import measure  # noqa: E402

# the filter of the design review's DR-23
ICP = 10e-6
KV = 0.65e9
R = 50e3
C1 = 10e-12
C2 = 100e-15
FREF = 250e6
FREQUENCIES = np.logspace(4, math.log10(200e6), 174)


def sampled(r=R, c1=C1, c2=C2, frequencies=FREQUENCIES):
    return frequencies, np.array([loop.impedance(2j * math.pi * f, r, c1, c2) for f in frequencies])


# loop figures on a sampled impedance

@pytest.mark.parametrize("r_scale, c_scale", [(1.0, 1.0), (0.8, 1.2), (1.2, 0.8)])
def test_sampled_filter_matches_the_closed_form(r_scale, c_scale):
    frequencies, impedance = sampled(R * r_scale, C1 * c_scale, C2 * c_scale)
    found = loop.pll_measured(frequencies, impedance, ICP, KV, FREF)
    exact = loop.pll_mode(ICP, KV, R * r_scale, C1 * c_scale, C2 * c_scale, FREF)
    assert found["crossover_hz"] == pytest.approx(exact["crossover_hz"], rel=2e-3)
    assert found["margin_deg"] == pytest.approx(exact["margin_deg"], abs=0.1)
    assert found["bandwidth_hz"] == pytest.approx(exact["bandwidth_hz"], rel=2e-3)


def test_double_gain_moves_the_crossover():
    frequencies, impedance = sampled()
    single = loop.pll_measured(frequencies, impedance, ICP, KV, FREF)
    double = loop.pll_measured(frequencies, impedance, 2 * ICP, KV, FREF)
    assert double["crossover_hz"] / single["crossover_hz"] == pytest.approx(1.75, abs=0.25)
    assert double["bandwidth_hz"] > 1.5 * single["bandwidth_hz"]


def test_capacitor_in_femtofarads_loses_the_margin():
    frequencies, impedance = sampled(c1=C1 * 1e-3)
    assert loop.pll_measured(frequencies, impedance, ICP, KV, FREF)["margin_deg"] < 20


def test_sampling_delay_is_half_a_period():
    frequencies, impedance = sampled()
    base = loop.pll_measured(frequencies, impedance, ICP, KV, FREF)
    fast = loop.pll_measured(frequencies, impedance, ICP, KV, 1e15)
    assert fast["margin_deg"] - base["margin_deg"] == pytest.approx(180 * base["crossover_hz"] / FREF, rel=1e-2)


@pytest.mark.parametrize("flip", [False, True])
def test_worst_case_in_both_orders(flip):
    cases = [{"margin_deg": 71.0, "bandwidth_hz": 7.8e6, "name": "a"}, {"margin_deg": 64.0, "bandwidth_hz": 2.3e6, "name": "b"}]
    worst = loop.worst_case(cases[::-1] if flip else cases)
    assert worst["margin"]["name"] == "b"
    assert worst["bandwidth"]["name"] == "a"


@pytest.mark.parametrize("change", ["nan", "short", "order", "zero", "shape", "outside"])
def test_bad_impedance_fails(change):
    frequencies, impedance = sampled()
    frequencies, impedance = frequencies.copy(), impedance.copy()
    fref = FREF
    if change == "nan":
        impedance[40] = complex("nan")
    elif change == "short":
        frequencies, impedance = frequencies[:9], impedance[:9]
    elif change == "order":
        frequencies[[30, 31]] = frequencies[[31, 30]]
    elif change == "zero":
        impedance[50] = 0
    elif change == "shape":
        impedance = impedance[:-1]
    else:
        frequencies, impedance = sampled(frequencies=np.logspace(4, 5, 40))
    with pytest.raises(ValueError):
        loop.pll_measured(frequencies, impedance, ICP, KV, fref)


def test_no_cases_fails():
    with pytest.raises(ValueError):
        loop.worst_case([])


# a ring's frequency over its last cycles before a time

def test_frequency_before_known_answer():
    edges = np.arange(30) * 200e-12
    frequency, move = measure.frequency_before(edges, 3.0e-9, 8)
    assert frequency == pytest.approx(5e9)
    assert move == pytest.approx(0.0, abs=1e-12)


def test_frequency_before_reads_before_the_end():
    periods = np.r_[np.full(15, 250e-12), np.full(15, 200e-12)]
    edges = np.r_[0.0, np.cumsum(periods)]
    assert measure.frequency_before(edges, edges[15], 8)[0] == pytest.approx(4e9)
    assert measure.frequency_before(edges, edges[-1], 8)[0] == pytest.approx(5e9)


@pytest.mark.parametrize("sign", [1, -1])
def test_frequency_before_move_has_its_sign(sign):
    periods = np.r_[np.full(4, 200e-12), np.full(4, 200e-12 * (1 + sign * 5e-4))]
    edges = np.r_[0.0, np.cumsum(periods)]
    _, move = measure.frequency_before(edges, edges[-1], 8)
    assert move == pytest.approx(sign * 5e-4, rel=1e-6)


@pytest.mark.parametrize("edges, end, cycles", [
    (np.arange(8) * 200e-12, 2e-9, 8),
    (np.arange(30) * 200e-12, 1.0e-9, 8),
    (np.arange(30) * 200e-12, 5e-9, 7),
    (np.r_[0.0, 2e-10, 1e-10, 3e-10], 1e-9, 2),
])
def test_frequency_before_fails_without_enough_cycles(edges, end, cycles):
    with pytest.raises(ValueError):
        measure.frequency_before(edges, end, cycles)


# the .ac table

def test_frequency_table_reads_by_its_scale():
    table = measure.read_table(ROOT / "tests" / "cases" / "ac_impedance.txt", ["real_part", "imaginary_part"], "frequency")
    assert table["frequency"][1] == pytest.approx(1.059268330986805e4)
    assert table["imaginary_part"][0] == pytest.approx(-2.989012991892110e6)


def test_frequency_table_is_not_a_time_table():
    with pytest.raises(ValueError, match="not time"):
        measure.read_table(ROOT / "tests" / "cases" / "ac_impedance.txt", ["real_part"])
