import re
import sys
import threading
import time
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "bench"))

import deck  # noqa: E402
import measure  # noqa: E402

GHZ = 1e9
PS = 1e-12


# band overlap

def bands(step=0.02, span=0.04, count=40, start=3.0 * GHZ):
    lows = start * (1 + step) ** np.arange(count)
    return lows, lows * (1 + span)


def test_band_overlap_known_share():
    lows, highs = bands()
    share, _ = measure.band_overlap(lows, highs, 4.0 * GHZ, 4.8 * GHZ)
    assert share == pytest.approx(0.5, abs=1e-9)


@pytest.mark.parametrize("gap", [3, 30])
def test_band_overlap_picks_the_worst_pair_in_range(gap):
    lows, highs = bands()
    lows[gap + 1:] *= 1.02
    highs[gap + 1:] *= 1.02
    share, band = measure.band_overlap(lows, highs, 4.0 * GHZ, 4.8 * GHZ)
    inside = lows[gap] <= 4.8 * GHZ and highs[gap + 1] >= 4.0 * GHZ
    if inside:
        assert band == gap
        assert share == pytest.approx((highs[gap] - lows[gap + 1]) / (highs[gap] - lows[gap]))
    else:
        assert share == pytest.approx(0.5, abs=1e-9)


def test_band_overlap_gap_is_negative():
    lows, highs = bands()
    k = int(np.argmin(np.abs(lows - 4.4 * GHZ)))
    lows[k + 1:] *= 1.06
    highs[k + 1:] *= 1.06
    share, band = measure.band_overlap(lows, highs, 4.0 * GHZ, 4.8 * GHZ)
    assert band == k
    assert share < 0


def test_band_overlap_rejects():
    lows, highs = bands()
    with pytest.raises(ValueError, match="does not rise"):
        measure.band_overlap(lows, lows, 4.0 * GHZ, 4.8 * GHZ)
    backwards = lows.copy()
    backwards[10] = backwards[8]
    with pytest.raises(ValueError, match="starts at or below"):
        measure.band_overlap(backwards, backwards * 1.04, 4.0 * GHZ, 4.8 * GHZ)
    with pytest.raises(ValueError, match="reaches into the range"):
        measure.band_overlap(lows, highs, 40 * GHZ, 48 * GHZ)
    with pytest.raises(ValueError, match="non-finite"):
        measure.band_overlap(np.append(lows[:-1], np.nan), highs, 4.0 * GHZ, 4.8 * GHZ)


def test_pair_overlap():
    lows, highs = bands()
    assert measure.pair_overlap(lows, highs, 31) == pytest.approx(0.5, abs=1e-9)
    with pytest.raises(ValueError, match="no band above"):
        measure.pair_overlap(lows, highs, lows.size - 1)


# beta and offset

def test_injection_fit_known_beta_and_offset():
    beta, offset = 0.33, 1.5 * PS
    errors = np.array([10 * PS, -10 * PS])
    shifts = -beta * (errors - offset)
    fitted_beta, fitted_offset = measure.injection_fit(errors, shifts)
    assert fitted_beta == pytest.approx(beta, rel=1e-9)
    assert fitted_offset == pytest.approx(offset, rel=1e-9)


def test_injection_fit_order_does_not_matter():
    errors = np.array([-10 * PS, 10 * PS])
    shifts = -0.25 * (errors + 2 * PS)
    assert measure.injection_fit(errors, shifts) == pytest.approx(measure.injection_fit(errors[::-1], shifts[::-1]))
    assert measure.injection_fit(errors, shifts)[1] == pytest.approx(-2 * PS)


def test_injection_fit_rejects():
    with pytest.raises(ValueError, match="wrong way"):
        measure.injection_fit([10 * PS, -10 * PS], [3 * PS, -3 * PS])
    with pytest.raises(ValueError, match="1 ps apart"):
        measure.injection_fit([10 * PS, 10 * PS], [-3 * PS, -3 * PS])
    with pytest.raises(ValueError, match="at least two"):
        measure.injection_fit([10 * PS], [-3 * PS])


def test_common_shift_mean_and_spread():
    period = 250 * PS
    reference = [np.arange(40) * period + k * period / 15 for k in range(15)]
    shifted = [edges + (-3 * PS if k % 2 else -3.2 * PS) for k, edges in enumerate(reference)]
    mean, spread = measure.common_shift(reference, shifted, 20 * period)
    assert mean == pytest.approx(np.mean([-3 * PS if k % 2 else -3.2 * PS for k in range(15)]))
    assert spread == pytest.approx(0.2 * PS)


def test_common_shift_rejects():
    period = 250 * PS
    reference = [np.arange(40) * period]
    with pytest.raises(ValueError, match="no full cycle"):
        measure.common_shift(reference, reference, 39 * period)
    with pytest.raises(ValueError, match="same nodes"):
        measure.common_shift(reference, reference * 2, period)
    with pytest.raises(ValueError, match="half a cycle"):
        measure.common_shift(reference, [np.array([0.0, 1e-6])], 20 * period)


# comparator trip level

def test_trip_level_both_directions():
    levels = np.linspace(0.20, 0.30, 11)
    assert measure.trip_level(levels, levels > 0.245) == pytest.approx(0.245)
    assert measure.trip_level(levels[::-1], levels[::-1] < 0.255) == pytest.approx(0.255)


def test_trip_level_rejects():
    levels = np.linspace(0.20, 0.30, 11)
    with pytest.raises(ValueError, match="never changes"):
        measure.trip_level(levels, levels > 1)
    with pytest.raises(ValueError, match="changes 3 times"):
        measure.trip_level(levels, [0, 0, 1, 0, 1, 1, 1, 1, 1, 1, 1])


def test_pulse_widths():
    time = np.linspace(0, 100 * PS, 1001)
    values = ((time > 20 * PS) & (time < 35 * PS)) | (time > 90 * PS)
    widths = measure.pulse_widths(time, values.astype(float), 0.5)
    assert widths == pytest.approx([15 * PS], abs=0.2 * PS)


# DC sweeps

def test_read_sweeps_nested():
    sweeps = measure.read_sweeps(CASES / "sweep_nested.txt", "i(vring)")
    assert len(sweeps) == 2
    assert np.allclose(sweeps[1][0], [0.3, 0.4, 0.5])
    assert np.allclose(sweeps[1][1], [1.5e-5, 2.5e-5, 3.5e-5])


@pytest.mark.parametrize("name, message", [
    ("missing.txt", "no such file"),
    ("table_empty.txt", "empty"),
    ("table_ok.txt", "not v-sweep"),
    ("sweep_ragged.txt", "share their points"),
    ("sweep_text_cell.txt", "non-numeric"),
])
def test_read_sweeps_rejects(name, message):
    with pytest.raises(ValueError, match=message):
        measure.read_sweeps(CASES / name, "i(vring)")


def test_read_sweeps_missing_vector():
    with pytest.raises(ValueError, match="i\\(vcontrol\\)"):
        measure.read_sweeps(CASES / "sweep_nested.txt", "i(vcontrol)")


# netlist reading

FILTER = """.subckt lf VCTRL VSS
R1 VCTRL ZERO {10k*rspread}
C1 ZERO VSS {200f*cspread}
C2 VCTRL VSS {20f*cspread}
.ends
"""


def test_element_value_scales():
    scales = {"rspread": 1.2, "cspread": 0.8, "wire": 1}
    assert deck.element_value(FILTER, "lf", "R1", scales) == pytest.approx(12e3)
    assert deck.element_value(FILTER, "lf", "C1", scales) == pytest.approx(160e-15)
    assert deck.element_value(FILTER, "lf", "C2", scales) == pytest.approx(16e-15)


def test_element_value_rejects():
    scales = {"rspread": 1, "cspread": 1, "wire": 1}
    with pytest.raises(deck.BenchError, match="no element R2"):
        deck.element_value(FILTER, "lf", "R2", scales)
    with pytest.raises(deck.BenchError, match="not found"):
        deck.element_value(FILTER, "nokit", "R1", scales)
    with pytest.raises(deck.BenchError, match="cannot read"):
        deck.element_value(FILTER.replace("rspread", "unknown"), "lf", "R1", scales)


def test_instance_maps_ports_by_name():
    text = ".subckt cp UP DN VCTRL VDD VSS\n.ends\n.subckt bias IREF BAND1 BAND0 VR VSS\n.ends\n"
    assert deck.instance(text, "cp", "xpump", {"up": "u", "dn": "d", "vctrl": "v", "vdd": "vdd", "vss": "0"}) == "xpump u d v vdd 0 cp"
    assert deck.instance(text, "bias", "xbias", {"iref": "i", "vr": "vr", "vss": "0"}) == "xbias i band1 band0 vr 0 bias"
    with pytest.raises(deck.BenchError, match="no net for port VR"):
        deck.instance(text, "bias", "xbias", {"iref": "i", "vss": "0"})


def test_temperature_in_header_and_log():
    env = {"header": "* tt\n.temp 125\n.param vdd=0.7\n"}
    cold = deck.at_temperature(env, -40)
    assert ".temp -40" in cold["header"] and ".temp 125" not in cold["header"]
    assert cold["prefix"] == "m40c_"
    deck.check_temperature("Doing analysis at TEMP = -40.000000 and TNOM = 27.000000", -40, "run")
    with pytest.raises(deck.BenchError, match="not -40 C"):
        deck.check_temperature("Doing analysis at TEMP = 125.000000 and TNOM = 27.000000", -40, "run")
    with pytest.raises(deck.BenchError, match="no analysis temperature"):
        deck.check_temperature("no such line", -40, "run")
    with pytest.raises(deck.BenchError, match="not one"):
        deck.at_temperature({"header": "* tt\n"}, 25)


# start decks shared between threads

def test_one_start_deck_runs_one_at_a_time(tmp_path, monkeypatch):
    running, most, calls = [0], [0], []
    guard = threading.Lock()

    def point(env, code, control, ring, gear, name):
        with guard:
            running[0] += 1
            most[0] = max(most[0], running[0])
            calls.append(name)
        time.sleep(0.05)
        with guard:
            running[0] -= 1
        return name

    monkeypatch.setattr(deck, "start_point", point)
    env = {"folder": tmp_path, "prefix": "25c_"}
    threads = [threading.Thread(target=deck.bias_start, args=(env, 241, 0.323, 0.524, True)) for _ in range(3)]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    assert calls == ["25c_start_241_323_524_1"] * 3
    assert most[0] == 1


def test_other_start_decks_run_together(tmp_path, monkeypatch):
    both = threading.Barrier(2, timeout=5)

    def point(env, code, control, ring, gear, name):
        both.wait()
        return name

    monkeypatch.setattr(deck, "start_point", point)
    env = {"folder": tmp_path, "prefix": ""}
    threads = [threading.Thread(target=deck.bias_start, args=(env, code, 0.323, 0.524, True)) for code in (240, 241)]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    assert not both.broken


def detector_trace(up_from=None, down_from=None):
    time = np.linspace(0, 10e-9, 1001)
    up = np.where(time >= up_from, 0.7, 0.0) if up_from is not None else np.zeros_like(time)
    down = np.where(time >= down_from, 0.7, 0.0) if down_from is not None else np.zeros_like(time)
    return time, up, down


def test_detector_idle_passes_when_both_low_in_the_interval():
    time, up, down = detector_trace(up_from=6e-9, down_from=7e-9)
    measure.detector_idle(time, up, down, 0.35, 1e-9, 5.9e-9)


@pytest.mark.parametrize("up_from, down_from, name", [(3e-9, None, "UP"), (None, 2e-9, "DN"), (4e-9, 2e-9, "UP")])
def test_detector_idle_names_the_held_output(up_from, down_from, name):
    time, up, down = detector_trace(up_from, down_from)
    with pytest.raises(ValueError, match=rf"{name} is high at {(up_from or down_from) * 1e9:.3f} ns"):
        measure.detector_idle(time, up, down, 0.35, 1e-9, 5e-9)


def test_detector_idle_catches_a_short_pulse():
    time, up, down = detector_trace()
    down[(time > 4.505e-9) & (time < 4.6e-9)] = 0.7
    with pytest.raises(ValueError, match="DN is high at 4.51"):
        measure.detector_idle(time, up, down, 0.35, 0.0, 5e-9)


def test_detector_idle_rejects():
    time, up, down = detector_trace()
    with pytest.raises(ValueError, match="one length"):
        measure.detector_idle(time, up[:-1], down, 0.35, 0.0, 5e-9)
    with pytest.raises(ValueError, match="non-finite"):
        measure.detector_idle(time, np.where(time > 2e-9, np.nan, up), down, 0.35, 0.0, 5e-9)
    with pytest.raises(ValueError, match="no interval"):
        measure.detector_idle(time, up, down, 0.35, 5e-9, 5e-9)
    with pytest.raises(ValueError, match="fewer than two points"):
        measure.detector_idle(time, up, down, 0.35, 20e-9, 30e-9)


# free ring settling

RING = 208 * PS


def ring_edges(before, last, cycles=8, start=1e-9):
    periods = np.concatenate([np.full(cycles, before), np.full(cycles, last)])
    return start + np.concatenate([[0], np.cumsum(periods)])


def test_settled_frequency_of_a_still_ring():
    frequency, move = measure.settled_frequency(ring_edges(RING, RING), 8, 2e-4)
    assert frequency == pytest.approx(1 / RING, rel=1e-9)
    assert move == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("share", [1e-4, -1e-4])
def test_settled_frequency_known_move_inside_the_limit(share):
    edges = np.concatenate([[0.5e-9], ring_edges(RING, RING * (1 + share))])
    frequency, move = measure.settled_frequency(edges, 8, 2e-4)
    assert frequency == pytest.approx(1 / (RING * (1 + share)), rel=1e-9)
    assert move == pytest.approx(share, rel=1e-6)


@pytest.mark.parametrize("share", [5e-4, -5e-4])
def test_settled_frequency_refuses_a_ring_still_moving(share):
    with pytest.raises(ValueError, match=re.escape(f"moved {share * 100:+.3f} %")):
        measure.settled_frequency(ring_edges(RING, RING * (1 + share)), 8, 2e-4)


def test_settled_frequency_refuses_a_slow_drift():
    periods = RING * (1 - 5e-4 * np.linspace(0, 2, 32))
    edges = 1e-9 + np.concatenate([[0], np.cumsum(periods)])
    with pytest.raises(ValueError, match="moved -0.05"):
        measure.settled_frequency(edges, 16, 2e-4)


def test_settled_frequency_needs_two_spans():
    edges = ring_edges(RING, RING)
    with pytest.raises(ValueError, match="17 needed"):
        measure.settled_frequency(edges[1:], 8, 2e-4)
    with pytest.raises(ValueError, match="at least 1"):
        measure.settled_frequency(edges, 0, 2e-4)
    for garbled in ([], [1e-9, np.nan, 3e-9], edges[::-1]):
        with pytest.raises(ValueError):
            measure.settled_frequency(garbled, 1, 2e-4)
