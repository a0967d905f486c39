import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))

import deck  # noqa: E402
import window_detector  # noqa: E402

PS = 1e-12
VDD = 0.7


# half_widths

def readings(early, late, step=1.0):
    errors = np.arange(-30, 30 + step / 2, step) * PS
    return errors, (errors >= -early * PS) & (errors <= late * PS)


def test_half_widths_known_answer():
    errors, inside = readings(12, 12)
    early, late = window_detector.half_widths(errors, inside)
    assert early == pytest.approx(12.5 * PS)
    assert late == pytest.approx(12.5 * PS)


@pytest.mark.parametrize("early, late", [(6, 14), (14, 6)])
def test_half_widths_keep_each_sign(early, late):
    errors, inside = readings(early, late)
    found = window_detector.half_widths(errors, inside)
    assert found == pytest.approx(((early + 0.5) * PS, (late + 0.5) * PS))


def test_half_widths_in_any_order():
    errors, inside = readings(8, 16)
    order = np.random.default_rng(1).permutation(errors.size)
    assert window_detector.half_widths(errors[order], inside[order]) == pytest.approx((8.5 * PS, 16.5 * PS))


def test_window_wider_than_the_sweep_fails():
    errors, inside = readings(40, 12)
    with pytest.raises(deck.BenchError, match="wider"):
        window_detector.half_widths(errors, inside)


def test_window_in_two_runs_fails():
    errors, inside = readings(12, 12)
    inside[errors == 0] = False
    with pytest.raises(deck.BenchError, match="more than one run"):
        window_detector.half_widths(errors, inside)


def test_window_never_asserted_fails():
    errors, _ = readings(12, 12)
    with pytest.raises(deck.BenchError, match="never"):
        window_detector.half_widths(errors, np.zeros(errors.size, dtype=bool))


def test_window_off_zero_fails():
    errors, _ = readings(12, 12)
    with pytest.raises(deck.BenchError, match="does not hold zero"):
        window_detector.half_widths(errors, (errors > 2 * PS) & (errors < 20 * PS))


@pytest.mark.parametrize("errors, inside", [([], []), ([0.0, 1e-12], [True]), ([np.nan, 0.0, 1e-12], [False, True, False])])
def test_half_widths_garbled_input_fails(errors, inside):
    with pytest.raises(deck.BenchError):
        window_detector.half_widths(errors, inside)


# read_pairs

def edge(time, at, rising=True):
    step = np.clip((time - at) / (20 * PS) + 0.5, 0, 1)
    return VDD * (step if rising else 1 - step)


def pairs(skews, window):
    """REF, FB and an INWIN that follows |skew| <= window after each pair, on a 0.1 ps grid."""
    slot = window_detector.SLOT
    starts = window_detector.FIRST_EDGE + slot * np.arange(len(skews))
    time = np.arange(0, starts[-1] + slot, 0.1 * PS)
    reference, feedback, inwin = np.zeros_like(time), np.zeros_like(time), np.zeros_like(time)
    for start, skew in zip(starts, skews):
        reference += edge(time, start) * (time < start + window_detector.REFERENCE_WIDTH)
        feedback += edge(time, start + skew) * (time < start + 0.1e-9)
        inwin = np.where(time > start + 0.1e-9, VDD * (abs(skew) <= window), inwin)
    return time, reference, feedback, inwin, starts


def test_read_pairs_known_answer():
    skews = np.array([-20, -5, 0, 7, 25]) * PS
    time, reference, feedback, inwin, starts = pairs(skews, 10 * PS)
    errors, inside = window_detector.read_pairs(time, reference, feedback, inwin, starts, window_detector.SLOT, VDD)
    assert errors == pytest.approx(skews, abs=0.05 * PS)
    assert list(inside) == [False, True, True, True, False]


def test_read_pairs_swapped_inputs_change_the_sign():
    skews = np.array([-20, 7]) * PS
    time, reference, feedback, inwin, starts = pairs(skews, 10 * PS)
    errors, _ = window_detector.read_pairs(time, feedback, reference, inwin, starts, window_detector.SLOT, VDD)
    assert errors == pytest.approx(-skews, abs=0.05 * PS)


def test_read_pairs_missing_edge_fails():
    skews = np.array([-5, 0, 5]) * PS
    time, reference, feedback, inwin, starts = pairs(skews, 10 * PS)
    feedback[time > starts[1] - 0.1e-9] = 0
    with pytest.raises(deck.BenchError, match="FB edges"):
        window_detector.read_pairs(time, reference, feedback, inwin, starts, window_detector.SLOT, VDD)


def test_read_pairs_half_level_fails():
    skews = np.array([-5, 0, 5]) * PS
    time, reference, feedback, inwin, starts = pairs(skews, 10 * PS)
    inwin[:] = VDD / 2
    with pytest.raises(deck.BenchError, match="logic level"):
        window_detector.read_pairs(time, reference, feedback, inwin, starts, window_detector.SLOT, VDD)


def test_read_pairs_short_run_fails():
    skews = np.array([-5, 0, 5]) * PS
    time, reference, feedback, inwin, starts = pairs(skews, 10 * PS)
    keep = time < starts[-1] + window_detector.SLOT - window_detector.READ_BEFORE_NEXT - 0.05e-9
    with pytest.raises(deck.BenchError, match="ends before"):
        window_detector.read_pairs(time[keep], reference[keep], feedback[keep], inwin[keep], starts, window_detector.SLOT, VDD)


def test_read_pairs_garbled_waveform_fails():
    skews = np.array([-5, 0, 5]) * PS
    time, reference, feedback, inwin, starts = pairs(skews, 10 * PS)
    inwin[5] = np.nan
    with pytest.raises(deck.BenchError, match="not a number"):
        window_detector.read_pairs(time, reference, feedback, inwin, starts, window_detector.SLOT, VDD)


def test_figures_take_the_smaller_sign_and_the_extremes():
    own = {(250e6, -40): (13e-12, 11e-12), (250e6, 25): (12e-12, 12.5e-12), (250e6, 125): (9e-12, 15e-12)}
    other = {(300e6, -40): (8e-12, 9.5e-12), (300e6, 25): (10e-12, 7e-12), (300e6, 125): (16e-12, 8.5e-12)}
    printed = window_detector.figures({**own, **other}, {250e6: "4g0", 300e6: "4g8"}, 250e6)
    assert printed == {"inwin_ps_m40c": "11.00", "inwin_ps_25c": "12.00", "inwin_ps_125c": "9.00",
                       "inwin_min_ps": "9.00", "inwin_max_ps": "15.00",
                       "inwin_ps_4g0_m40c": "11.00", "inwin_ps_4g0_25c": "12.00", "inwin_ps_4g0_125c": "9.00", "inwin_ps_4g0": "9.00",
                       "inwin_ps_4g8_m40c": "8.00", "inwin_ps_4g8_25c": "7.00", "inwin_ps_4g8_125c": "8.50", "inwin_ps_4g8": "7.00"}


def test_figures_at_the_other_reference_as_own():
    windows = {(250e6, 25): (12e-12, 12.5e-12), (300e6, 25): (10e-12, 7e-12)}
    printed = window_detector.figures(windows, {250e6: "4g0", 300e6: "4g8"}, 300e6)
    assert printed["inwin_ps_25c"] == "7.00"
    assert printed["inwin_max_ps"] == "10.00"


# the PLL-mode zero against INWIN

def test_zero_ratio_takes_the_side_of_each_zero():
    pairs = [(10e-12, 8e-12), (9e-12, 12e-12)]
    assert window_detector.zero_ratio([4e-12], pairs) == pytest.approx(0.5)
    assert window_detector.zero_ratio([-4e-12], pairs) == pytest.approx(4 / 9)


@pytest.mark.parametrize("zeros", [[6e-12, -3e-12], [-3e-12, 6e-12]])
def test_zero_ratio_worst_in_either_order(zeros):
    assert window_detector.zero_ratio(zeros, [(12e-12, 8e-12)]) == pytest.approx(0.75)


@pytest.mark.parametrize("zeros, pairs", [([], [(1e-11, 1e-11)]), ([1e-12], []), ([np.nan], [(1e-11, 1e-11)]),
                                          ([1e-12], [(1e-11,)]), ([1e-12], [(0.0, 1e-11)])])
def test_zero_ratio_garbled_input_fails(zeros, pairs):
    with pytest.raises(ValueError):
        window_detector.zero_ratio(zeros, pairs)
