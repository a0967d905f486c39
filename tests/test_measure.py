import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "bench"))

import measure  # noqa: E402

TREF = 4e-9
CYCLES = 16
PS = 1e-12


def reference(count=8, period=TREF, start=1e-9):
    return start + period * np.arange(count)


def locked_output(ref, ring_period, replaced_delay=0.0, cycles=CYCLES):
    edges = [t + replaced_delay + n * ring_period for t in ref for n in range(cycles)]
    return np.array(edges)


# read_table

def test_read_table_columns_and_names():
    table = measure.read_table(CASES / "table_ok.txt", ["v(out)", "ref", "i(vdd)"])
    assert np.allclose(table["time"], [0, 1e-12, 3e-12], atol=1e-18)
    assert np.allclose(table["v(out)"], [0.7, 0.35, 0.0])
    assert np.allclose(table["ref"], [0.0, 0.35, 0.7])
    assert np.allclose(table["i(vdd)"], [-1e-3, -2e-3, -3e-3])


def test_read_table_vdd_branch_alias():
    table = measure.read_table(CASES / "table_ok.txt", ["vdd#branch"])
    assert table["vdd#branch"][2] == pytest.approx(-3e-3)


@pytest.mark.parametrize("name, message", [
    ("missing.txt", "no such file"),
    ("table_empty.txt", "empty"),
    ("table_header_only.txt", "fewer than two"),
    ("table_text_cell.txt", "non-numeric"),
    ("table_short_row.txt", "columns"),
    ("table_nan.txt", "NaN"),
    ("table_time_back.txt", "time does not increase"),
    ("table_no_header.txt", "not time"),
])
def test_read_table_rejects(name, message):
    with pytest.raises(ValueError, match=message):
        measure.read_table(CASES / name, ["v(ref)"])


def test_read_table_missing_vector():
    with pytest.raises(ValueError, match="v\\(sel\\)"):
        measure.read_table(CASES / "table_ok.txt", ["v(out)", "v(sel)"])


# crossings

def triangle():
    time = np.array([0.0, 10e-12, 20e-12, 30e-12, 40e-12])
    values = np.array([0.0, 0.7, 0.0, 0.7, 0.0])
    return time, values


def test_crossings_rise_and_fall():
    time, values = triangle()
    assert np.allclose(measure.crossings(time, values, 0.175, "rise"), [2.5e-12, 22.5e-12], atol=1e-18)
    assert np.allclose(measure.crossings(time, values, 0.175, "fall"), [17.5e-12, 37.5e-12], atol=1e-18)


def test_crossings_sample_on_level_counts_once():
    time = np.array([0.0, 1e-12, 2e-12, 3e-12])
    values = np.array([0.0, 0.35, 0.35, 0.7])
    assert np.allclose(measure.crossings(time, values, 0.35, "rise"), [1e-12], atol=1e-18)


def test_crossings_rejects():
    time, values = triangle()
    with pytest.raises(ValueError, match="direction"):
        measure.crossings(time, values, 0.35, "up")
    with pytest.raises(ValueError, match="values"):
        measure.crossings(time, values[:-1], 0.35, "rise")
    bad = values.copy()
    bad[2] = np.nan
    with pytest.raises(ValueError, match="non-finite"):
        measure.crossings(time, bad, 0.35, "rise")
    with pytest.raises(ValueError, match="increasing"):
        measure.crossings(time[::-1], values, 0.35, "rise")


# phase_errors

def test_phase_errors_sign_and_nearest():
    ref = reference(4)
    offsets = np.array([3.0, -5.0, 0.5, -0.25]) * PS
    ring = np.concatenate([ref + offsets, ref + 250 * PS, ref - 250 * PS])
    errors = measure.phase_errors(ref, np.sort(ring))
    assert np.allclose(errors, offsets, atol=1e-18)


def test_phase_errors_missing_edge():
    ref = reference(4)
    feedback = np.delete(ref + 2 * PS, 2)
    with pytest.raises(ValueError, match="half a period"):
        measure.phase_errors(ref, feedback)


def test_phase_errors_too_few_reference_edges():
    with pytest.raises(ValueError, match="reference edges"):
        measure.phase_errors([1e-9], [1e-9])


# edges_per_period

def test_edges_per_period_counts():
    ref = reference(4)
    ring = locked_output(ref[:3], TREF / 16)
    ring = np.delete(ring, 20)
    assert list(measure.edges_per_period(ref, ring)) == [16, 15, 16]


def test_edges_per_period_shift_avoids_straddle():
    ref = reference(4)
    sides = np.repeat([-0.5, 0.5, -0.5, -0.5], CYCLES) * PS
    ring = locked_output(ref, TREF / 16) + sides
    assert list(measure.edges_per_period(ref, ring)) == [15, 17, 16]
    assert list(measure.edges_per_period(ref, ring, shift=TREF / 32)) == [16, 16, 16]


# lock_judgement

def test_lock_judgement():
    errors = np.array([40, 20, 9, -9.5, 3, 1]) * PS
    counts = np.array([15, 17, 16, 16, 16])
    assert measure.lock_judgement(errors, counts, 16, 10 * PS, 3) == 1
    assert measure.lock_judgement(errors, counts, 16, 10 * PS, 4) == 0
    assert measure.lock_judgement(-errors, counts, 16, 10 * PS, 3) == 1
    assert measure.lock_judgement(errors, counts, 16, 9 * PS, 3) == 0
    assert measure.lock_judgement(errors, counts, 8, 10 * PS, 3) == 0


def test_lock_judgement_too_few_periods():
    with pytest.raises(ValueError, match="periods"):
        measure.lock_judgement(np.zeros(6), np.full(5, 16), 16, 10 * PS, 6)


# replaced_period_offset

def test_replaced_period_offset_sign_and_size():
    ref = reference(6)
    out = locked_output(ref, 249.5 * PS, replaced_delay=6 * PS)
    offsets = measure.replaced_period_offset(out, ref, CYCLES)
    assert offsets.size == 5
    assert np.allclose(offsets, 8 * PS, atol=1e-16)

    fast = locked_output(ref, 250.5 * PS, replaced_delay=6 * PS)
    assert np.allclose(measure.replaced_period_offset(fast, ref, CYCLES), -8 * PS, atol=1e-16)


def test_replaced_period_offset_wrong_count():
    ref = reference(4)
    out = np.delete(locked_output(ref, 250 * PS), 20)
    with pytest.raises(ValueError, match="output cycles"):
        measure.replaced_period_offset(out, ref, CYCLES)


# direct_offset

def replaced_ring(ref, natural_error, a_to_out, ref_to_out, period=250 * PS):
    a_edges, out_edges = [], []
    for t in ref:
        for n in range(CYCLES):
            a_edges.append(t + natural_error + n * period)
            out_edges.append(t + ref_to_out if n == 0 else a_edges[-1] + a_to_out)
    return np.array(a_edges), np.array(out_edges)


def test_direct_offset_sign_and_size():
    ref = reference(5)
    a_edges, out_edges = replaced_ring(ref, -3 * PS, 6 * PS, 7 * PS)
    offsets = measure.direct_offset(out_edges, a_edges, ref, cycles=CYCLES)
    assert offsets.size == 4
    assert np.allclose(offsets, 4 * PS, atol=1e-16)

    a_edges, out_edges = replaced_ring(ref, 3 * PS, 6 * PS, 5 * PS)
    assert np.allclose(measure.direct_offset(out_edges, a_edges, ref), -4 * PS, atol=1e-16)


def test_direct_offset_wrong_count():
    ref = reference(4)
    a_edges, out_edges = replaced_ring(ref, 0, 6 * PS, 6 * PS)
    with pytest.raises(ValueError, match="output cycles"):
        measure.direct_offset(np.delete(out_edges, 5), a_edges, ref, cycles=CYCLES)


def test_direct_offset_no_output_edge():
    ref = reference(4)
    a_edges, out_edges = replaced_ring(ref, 0, 6 * PS, 6 * PS)
    with pytest.raises(ValueError, match="no output edge"):
        measure.direct_offset(out_edges[out_edges < ref[-1]], a_edges, ref)


# spur_dbc

def sawtooth_edges(ref, slope):
    edges = []
    for k in range(ref.size - 1):
        spacing = (ref[k + 1] - ref[k]) / CYCLES
        edges.extend(ref[k] + n * (spacing + slope) for n in range(CYCLES))
    edges.append(ref[-1])
    return np.array(edges)


def test_spur_dbc_sawtooth():
    fout = 4e9
    slope = 0.1 * PS
    ref = reference(9)
    spur = measure.spur_dbc(sawtooth_edges(ref, slope), ref, CYCLES, fout)
    exact = 20 * math.log10(2 * math.pi * fout * slope / (2 * math.sin(math.pi / CYCLES)))
    assert spur == pytest.approx(exact, abs=0.01)
    peak_to_peak = (CYCLES - 1) * slope
    assert spur == pytest.approx(20 * math.log10(fout * peak_to_peak), abs=1.0)

    double = measure.spur_dbc(sawtooth_edges(ref, 2 * slope), ref, CYCLES, fout)
    assert double - spur == pytest.approx(6.02, abs=0.01)
    negative = measure.spur_dbc(sawtooth_edges(ref, -slope), ref, CYCLES, fout)
    assert negative == pytest.approx(spur, abs=0.01)


def test_spur_dbc_ignores_reference_frequency_offset():
    fout = 4e9
    slope = 0.1 * PS
    nominal = reference(9)
    offset = reference(9, period=TREF * 1.01)
    spur = measure.spur_dbc(sawtooth_edges(nominal, slope), nominal, CYCLES, fout)
    shifted = measure.spur_dbc(sawtooth_edges(offset, slope), offset, CYCLES, fout)
    assert shifted == pytest.approx(spur, abs=0.01)


def test_spur_dbc_rejects():
    ref = reference(5)
    edges = sawtooth_edges(ref, 0.1 * PS)
    with pytest.raises(ValueError, match="output cycles"):
        measure.spur_dbc(np.delete(edges, 3), ref, CYCLES, 4e9)
    with pytest.raises(ValueError, match="fout"):
        measure.spur_dbc(edges, ref, CYCLES, 0.0)


# half_cycle_error

def ring_halves(ref, period, errors):
    rises, falls = [], []
    for t in ref:
        for n in range(CYCLES):
            rises.append(t + n * period)
            falls.append(t + n * period + period / 2 + errors.get(len(falls), 0.0))
    return np.array(rises), np.array(falls)


@pytest.mark.parametrize("first, second", [(0.8, -0.5), (-0.5, 0.8)])
def test_half_cycle_error_picks_worst(first, second):
    ref = reference(3)
    period = TREF / CYCLES
    rises, falls = ring_halves(ref, period, {5: first * PS, 21: second * PS})
    worst = measure.half_cycle_error(rises, falls, ref, period)
    assert worst == pytest.approx(0.8 * PS, abs=1e-16)


def test_half_cycle_error_skips_replaced_cycle():
    ref = reference(3)
    period = TREF / CYCLES
    rises, falls = ring_halves(ref, period, {17: 0.3 * PS})
    rises[16] += 20 * PS
    worst = measure.half_cycle_error(rises, falls, ref, period)
    assert worst == pytest.approx(0.3 * PS, abs=1e-16)


def test_half_cycle_error_rejects():
    ref = reference(3)
    period = TREF / CYCLES
    rises, falls = ring_halves(ref, period, {5: 0.8 * PS})
    with pytest.raises(ValueError, match="alternate"):
        measure.half_cycle_error(rises, np.delete(falls, 7), ref, period)
    with pytest.raises(ValueError, match="reference edges"):
        measure.half_cycle_error(rises, falls, ref[:1], period)


# settling_time

def test_settling_time_decay():
    k = np.arange(40)
    times = k * TREF
    errors = 10 * PS * 0.7 ** k
    assert measure.settling_time(times, errors, 1 * PS) == pytest.approx(7 * TREF)
    assert measure.settling_time(times, -errors + 2 * PS, 1 * PS) == pytest.approx(7 * TREF)


@pytest.mark.parametrize("late", [12, 20])
def test_settling_time_last_excursion(late):
    k = np.arange(40)
    errors = np.zeros(40)
    errors[3] = 5 * PS
    errors[late] = -3 * PS
    assert measure.settling_time(k * TREF, errors, 1 * PS) == pytest.approx((late + 1) * TREF)


def test_settling_time_never_settles():
    k = np.arange(40)
    with pytest.raises(ValueError, match="not settled"):
        measure.settling_time(k * TREF, 5 * PS * (-1.0) ** k, 1 * PS)
    with pytest.raises(ValueError, match="not settled"):
        measure.settling_time(k * TREF, k * PS, 1 * PS)
    with pytest.raises(ValueError, match="times"):
        measure.settling_time(k[:3] * TREF, k[:3] * PS, 1 * PS)


# average_power

def test_average_power():
    time = np.linspace(0, 10e-9, 10001)
    current = -1e-3 * np.sin(2 * math.pi * 1e9 * time)
    power = measure.average_power(time, current, 0.7, 2e-9, 6e-9)
    assert power == pytest.approx(0.7 * 1e-3 * 2 / math.pi, rel=1e-4)
    step = np.where(time < 5e-9, 1e-3, 3e-3)
    assert measure.average_power(time, step, 0.7, 4e-9, 6e-9) == pytest.approx(1.4e-3, rel=1e-3)


def test_average_power_rejects():
    time = np.linspace(0, 10e-9, 101)
    current = np.full(101, 1e-3)
    with pytest.raises(ValueError, match="outside"):
        measure.average_power(time, current, 0.7, 5e-9, 11e-9)
    with pytest.raises(ValueError, match="before stop"):
        measure.average_power(time, current, 0.7, 6e-9, 5e-9)
    current[50] = np.nan
    with pytest.raises(ValueError, match="non-finite"):
        measure.average_power(time, current, 0.7, 1e-9, 9e-9)


# count_finfets

def test_count_devices_tree():
    text = (CASES / "count_tree.spice").read_text()
    assert measure.count_devices(text, "top") == {"N": 12, "M": 4}
    assert measure.count_finfets(text, "TOP") == 16
    assert measure.count_finfets(text, "pair") == 6


def test_count_finfets_rejects():
    with pytest.raises(ValueError, match="leaf_typo"):
        measure.count_finfets((CASES / "count_undefined.spice").read_text(), "top")
    with pytest.raises(ValueError, match="m="):
        measure.count_finfets((CASES / "count_multiplier.spice").read_text(), "top")
    with pytest.raises(ValueError, match="absent"):
        measure.count_finfets((CASES / "count_tree.spice").read_text(), "absent")


def test_count_repeated_child():
    text = (CASES / "count_tree.spice").read_text()
    pair = text[text.lower().index(".subckt pair"):]
    pair = pair[:pair.lower().index(".ends") + len(".ends")]
    assert measure.count_finfets(text + "\n" + pair + "\n", "top") == 16
    changed = pair.replace("nmos_lvt", "pmos_lvt", 1)
    with pytest.raises(ValueError, match="different ways"):
        measure.count_finfets(text + "\n" + changed + "\n", "top")


# frequency, stretch, wander, path delay

def test_frequency_over_whole_cycles():
    edges = 0.5e-9 + 250 * PS * np.arange(80)
    assert measure.frequency(edges, 1e-9, 64) == pytest.approx(4e9, rel=1e-9)


def test_frequency_starts_at_the_first_edge_after_start():
    edges = np.concatenate([200 * PS * np.arange(10), 2e-9 + 250 * PS * np.arange(1, 70)])
    assert measure.frequency(edges, 2e-9, 64) == pytest.approx(4e9, rel=1e-9)


def test_frequency_needs_enough_edges():
    with pytest.raises(ValueError, match="needed"):
        measure.frequency(250 * PS * np.arange(30), 0, 64)


def test_cycle_stretch_is_the_longest_cycle_over_the_mean():
    periods = np.full(16, 250 * PS)
    periods[5] += 4 * PS
    edges = np.concatenate([[0], np.cumsum(periods)])
    assert measure.cycle_stretch(edges) == pytest.approx(3.75 * PS, rel=1e-6)


@pytest.mark.parametrize("first, second", [(4, 2), (2, 4)])
def test_cycle_stretch_picks_the_worst_in_either_order(first, second):
    periods = np.full(16, 250 * PS)
    periods[3] += first * PS
    periods[9] += second * PS
    edges = np.concatenate([[0], np.cumsum(periods)])
    assert measure.cycle_stretch(edges) == pytest.approx(3.625 * PS, rel=1e-6)


def test_edge_wander_of_a_uniform_grid_is_zero():
    assert measure.edge_wander(1e-9 + 250 * PS * np.arange(32)) == pytest.approx(0, abs=1e-18)


def test_edge_wander_of_a_sine_modulation():
    index = np.arange(320)
    edges = 250 * PS * index + 2 * PS * np.sin(2 * np.pi * index / 16)
    assert measure.edge_wander(edges) == pytest.approx(2 * PS, rel=0.02)


def test_path_delay_from_the_latest_input():
    inputs = 1e-9 * np.arange(10)
    outputs = inputs[2:] + 40 * PS
    assert measure.path_delay(inputs, outputs) == pytest.approx(40 * PS, rel=1e-9)


def test_path_delay_sign_follows_the_order():
    early = 1e-9 * np.arange(1, 10)
    late = early + 30 * PS
    assert measure.path_delay(early, late) == pytest.approx(30 * PS, rel=1e-9)
    assert measure.path_delay(late, early) == pytest.approx(1e-9 - 30 * PS, rel=1e-9)


def test_path_delay_without_a_following_output():
    with pytest.raises(ValueError, match="no output edge"):
        measure.path_delay([2e-9], [1e-9])


@pytest.mark.parametrize("edges", [[], [1e-9, np.nan, 3e-9], [2e-9, 1e-9, 3e-9]])
def test_new_edge_measures_reject_garbled_input(edges):
    for call in (lambda: measure.cycle_stretch(edges), lambda: measure.edge_wander(edges),
                 lambda: measure.frequency(edges, 0, 1), lambda: measure.path_delay(edges, [5e-9])):
        with pytest.raises(ValueError):
            call()


# phase_spacing

RING = 250e-12


def phases(offsets=None, cycles=4, start=1e-9, period=RING, count=30):
    """Edge lists of count phases spread evenly over the period, each moved by its offset."""
    offsets = np.zeros(count) if offsets is None else np.asarray(offsets)
    return [start + k * period / count + offsets[k] + period * np.arange(cycles) for k in range(count)]


def test_phase_spacing_even_grid():
    error, period = measure.phase_spacing(phases(), 1e-9)
    assert error == pytest.approx(0, abs=1e-18)
    assert period == pytest.approx(RING)


def test_phase_spacing_one_late_edge():
    offsets = np.zeros(30)
    offsets[7] = 1 * PS
    error, _ = measure.phase_spacing(phases(offsets), 1e-9 - 1 * PS)
    assert error == pytest.approx(1 * PS, rel=1e-6)


def test_phase_spacing_order_of_lists_does_not_matter():
    offsets = np.zeros(30)
    offsets[3] = -0.6 * PS
    edges = phases(offsets)
    forward, _ = measure.phase_spacing(edges, 0.9e-9)
    backward, _ = measure.phase_spacing(edges[::-1], 0.9e-9)
    assert forward == backward == pytest.approx(0.6 * PS, rel=1e-6)


@pytest.mark.parametrize("first, second", [(0.5, -1.2), (-1.2, 0.5)])
def test_phase_spacing_picks_worst(first, second):
    offsets = np.zeros(30)
    offsets[5] = first * PS
    offsets[20] = second * PS
    error, _ = measure.phase_spacing(phases(offsets), 0.9e-9)
    assert error == pytest.approx(1.2 * PS, rel=1e-6)


def test_phase_spacing_wrap_gap():
    offsets = np.zeros(30)
    offsets[29] = 2 * PS
    error, _ = measure.phase_spacing(phases(offsets), 0.9e-9)
    assert error == pytest.approx(2 * PS, rel=1e-6)


def test_phase_spacing_period_follows_the_edges():
    _, period = measure.phase_spacing(phases(period=2 * RING), 0.9e-9)
    assert period == pytest.approx(2 * RING)


def test_phase_spacing_rejects():
    with pytest.raises(ValueError, match="at least 2"):
        measure.phase_spacing(phases()[:1], 0.9e-9)
    with pytest.raises(ValueError, match="no whole cycle"):
        measure.phase_spacing(phases(cycles=2), 1.1e-9)
    garbled = phases()
    garbled[4] = garbled[4].copy()
    garbled[4][1] = np.nan
    with pytest.raises(ValueError, match="non-finite"):
        measure.phase_spacing(garbled, 0.9e-9)
    backwards = phases()
    backwards[2] = backwards[2][::-1]
    with pytest.raises(ValueError, match="increasing"):
        measure.phase_spacing(backwards, 0.9e-9)
    with pytest.raises(ValueError, match="span more than one period"):
        measure.phase_spacing(phases() + [phases(start=1.4e-9)[0]], 0.9e-9)

# window_margins

def test_window_margins_known_lead_and_lag():
    natural = 1e-9 + 250 * PS * np.arange(40)
    opened = natural[[4, 20]] - 55 * PS
    closed = natural[[4, 20]] + 48 * PS
    leads, lags = measure.window_margins(opened, closed, natural)
    assert leads == pytest.approx([55 * PS, 55 * PS], abs=1e-15)
    assert lags == pytest.approx([48 * PS, 48 * PS], abs=1e-15)


def test_window_margins_keeps_each_window_in_order():
    natural = 1e-9 + 250 * PS * np.arange(40)
    opened = np.array([natural[4] - 20 * PS, natural[20] - 60 * PS])
    closed = np.array([natural[4] + 70 * PS, natural[20] + 10 * PS])
    leads, lags = measure.window_margins(opened, closed, natural)
    assert leads == pytest.approx([20 * PS, 60 * PS], abs=1e-15)
    assert lags == pytest.approx([70 * PS, 10 * PS], abs=1e-15)
    assert leads.min() == pytest.approx(20 * PS, abs=1e-15) and lags.min() == pytest.approx(10 * PS, abs=1e-15)


def test_window_margins_skips_a_closing_edge_before_the_first_opening():
    natural = np.array([1.0e-9, 1.25e-9])
    leads, lags = measure.window_margins([1.2e-9], [0.9e-9, 1.3e-9], natural)
    assert leads == pytest.approx([50 * PS], abs=1e-15)
    assert lags == pytest.approx([50 * PS], abs=1e-15)


def test_window_margins_fails_without_a_natural_edge_inside():
    with pytest.raises(ValueError, match="0 natural edges"):
        measure.window_margins([1.0e-9], [1.1e-9], [1.2e-9])


def test_window_margins_fails_on_two_natural_edges_inside():
    with pytest.raises(ValueError, match="2 natural edges"):
        measure.window_margins([1.0e-9], [1.5e-9], [1.1e-9, 1.35e-9])


def test_window_margins_fails_without_a_complete_window():
    with pytest.raises(ValueError, match="no complete window"):
        measure.window_margins([2.0e-9], [1.0e-9], [1.5e-9])


def test_window_margins_fails_on_missing_or_garbled_edges():
    with pytest.raises(ValueError):
        measure.window_margins([], [1.1e-9], [1.05e-9])
    with pytest.raises(ValueError):
        measure.window_margins([1.0e-9], [float("nan")], [1.05e-9])


# step_error_pct

@pytest.mark.parametrize("step", [10 * PS, -10 * PS])
def test_step_error_pct_over_the_step_magnitude(step):
    predicted = step * np.array([0.8, 0.5, 0.3, 0.2, 0.1])
    schematic = predicted + np.array([0.1, -0.3, 0.2, 0.0, 0.05]) * PS
    assert measure.step_error_pct(schematic, predicted, step) == pytest.approx(3.0, rel=1e-9)


@pytest.mark.parametrize("schematic, predicted, step", [
    ([], [], 10 * PS),
    ([PS, np.nan], [PS, PS], 10 * PS),
    ([PS], [PS, 2 * PS], 10 * PS),
    (["x"], [PS], 10 * PS),
    ([[PS]], [[PS]], 10 * PS),
    ([PS], [PS], 0.0),
    ([PS], [PS], np.nan),
])
def test_step_error_pct_rejects(schematic, predicted, step):
    with pytest.raises(ValueError):
        measure.step_error_pct(schematic, predicted, step)


# settling tail

@pytest.mark.parametrize("pole, final, amplitude", [(0.96, 2.5 * PS, 4 * PS), (0.8, -1.5 * PS, -3 * PS)])
def test_slow_pole_and_settled_value_of_a_geometric_tail(pole, final, amplitude):
    errors = final + amplitude * pole ** np.arange(12)
    assert measure.slow_pole(errors) == pytest.approx(pole, abs=1e-4)
    settled, correction = measure.settled_value(errors, pole)
    assert settled == pytest.approx(final, abs=1e-20)
    assert correction == pytest.approx(final - errors[-1], rel=1e-9)


def test_slow_pole_through_noise():
    generator = np.random.default_rng(7)
    errors = 1 * PS + 3 * PS * 0.93 ** np.arange(36) + generator.normal(0, 0.03 * PS, 36)
    assert measure.slow_pole(errors) == pytest.approx(0.93, abs=0.01)


def test_settled_value_of_a_still_tail_needs_no_correction():
    assert measure.settled_value([1 * PS, 2 * PS, 2 * PS], 0.96) == (2 * PS, 0.0)


@pytest.mark.parametrize("errors", [[1.0, 2.0, 4.0, 8.0, 16.0], [1.0, -0.5, 0.25, -0.125, 0.0625], [3.0, 3.0, 3.0, 3.0],
                                    [1.0, 2.0, 1.5], [1.0, float("nan"), 2.0, 2.5], [[1.0, 2.0], [3.0, 4.0]]])
def test_slow_pole_rejects_what_is_not_a_decaying_tail(errors):
    with pytest.raises(ValueError):
        measure.slow_pole(errors)


@pytest.mark.parametrize("values, pole", [([1.0], 0.5), ([1.0, 2.0], 1.0), ([1.0, 2.0], -0.1), ([1.0, float("inf")], 0.5)])
def test_settled_value_rejects(values, pole):
    with pytest.raises(ValueError):
        measure.settled_value(values, pole)


# opening_margins

def test_opening_margins_known_answer():
    falls = 1e-9 + 125 * PS + 250 * PS * np.arange(10)
    openings = 1e-9 + 250 * PS * np.array([4, 7]) - 55 * PS
    assert measure.opening_margins(openings, falls) == pytest.approx([70 * PS, 70 * PS], abs=1e-15)


def test_opening_margins_takes_the_latest_fall_and_keeps_order():
    falls = np.array([1.0e-9, 1.2e-9, 1.5e-9, 1.7e-9])
    margins = measure.opening_margins([1.23e-9, 1.78e-9], falls)
    assert margins == pytest.approx([30 * PS, 80 * PS], abs=1e-15)
    margins = measure.opening_margins([1.28e-9, 1.71e-9], falls)
    assert margins == pytest.approx([80 * PS, 10 * PS], abs=1e-15)
    assert margins.min() == pytest.approx(10 * PS, abs=1e-15)


def test_opening_margins_fails_without_a_fall_before():
    with pytest.raises(ValueError, match="no falling edge before"):
        measure.opening_margins([0.9e-9], [1.0e-9, 1.2e-9])


def test_opening_margins_fails_on_missing_or_garbled_edges():
    with pytest.raises(ValueError):
        measure.opening_margins([], [1.0e-9])
    with pytest.raises(ValueError):
        measure.opening_margins([1.1e-9], [])
    with pytest.raises(ValueError, match="non-finite"):
        measure.opening_margins([1.1e-9], [1.0e-9, np.nan])
    with pytest.raises(ValueError, match="increasing"):
        measure.opening_margins([1.3e-9], [1.2e-9, 1.0e-9])


# rail_move

RING = 250 * PS


def rail_wave(bumps, ripple=2e-3, step=PS, stop=5e-9):
    """A rail at 0.43 V with ripple at the ring's frequency and trapezoidal bumps of (start, height)."""
    time = np.arange(0, stop + step / 2, step)
    rail = 0.43 + ripple * np.sin(2 * np.pi * time / RING)
    for start, height in bumps:
        rail += height * np.interp(time, start + np.array([0, 0.3e-9, 0.8e-9, 1.1e-9]), [0, 1, 1, 0])
    return time, rail


def test_rail_move_known_bump():
    time, rail = rail_wave([(1.2e-9, 3e-3)])
    assert measure.rail_move(time, rail, 1e-9, RING, 4e-9) == pytest.approx(3e-3, abs=2e-5)


def test_rail_move_ignores_the_ring_ripple():
    time, rail = rail_wave([], ripple=5e-3)
    assert abs(measure.rail_move(time, rail, 1e-9, RING, 4e-9)) < 2e-5


@pytest.mark.parametrize("first, second, expected", [(3e-3, -1e-3, 3e-3), (1e-3, -4e-3, -4e-3)])
def test_rail_move_picks_the_largest_in_either_order(first, second, expected):
    time, rail = rail_wave([(1.2e-9, first), (2.6e-9, second)])
    assert measure.rail_move(time, rail, 1e-9, RING, 4.5e-9) == pytest.approx(expected, abs=2e-5)


def test_rail_move_stops_at_until():
    time, rail = rail_wave([(1.2e-9, 1e-3), (3.0e-9, 5e-3)])
    assert measure.rail_move(time, rail, 1e-9, RING, 2.8e-9) == pytest.approx(1e-3, abs=2e-5)


def test_rail_move_fails_on_a_missing_or_garbled_vector():
    with pytest.raises(ValueError, match="not in header"):
        measure.read_table(CASES / "table_ok.txt", ["v(xmdll.vr)"])
    with pytest.raises(ValueError):
        measure.read_table(CASES / "table_text_cell.txt", ["v(out)"])
    time, rail = rail_wave([(1.2e-9, 3e-3)])
    with pytest.raises(ValueError, match="non-finite"):
        measure.rail_move(time, np.where(time > 2e-9, np.nan, rail), 1e-9, RING, 4e-9)
    with pytest.raises(ValueError, match="rail samples"):
        measure.rail_move(time, rail[:-1], 1e-9, RING, 4e-9)
    with pytest.raises(ValueError, match="rail samples"):
        measure.rail_move(time, [], 1e-9, RING, 4e-9)
    with pytest.raises(ValueError, match="increasing"):
        measure.rail_move(time[::-1], rail, 1e-9, RING, 4e-9)


def test_rail_move_fails_without_whole_periods_around_the_opening():
    time, rail = rail_wave([(1.2e-9, 3e-3)])
    with pytest.raises(ValueError, match="before the window"):
        measure.rail_move(time, rail, 0.2e-9, RING, 4e-9)
    with pytest.raises(ValueError, match="after the window"):
        measure.rail_move(time, rail, 1e-9, RING, 1.1e-9)
    with pytest.raises(ValueError, match="after the window"):
        measure.rail_move(time, rail, 1e-9, RING, 6e-9)
    with pytest.raises(ValueError, match="not positive"):
        measure.rail_move(time, rail, 1e-9, 0.0, 4e-9)
