import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "bench"))

import deck  # noqa: E402
import vcwin_mc  # noqa: E402

CELLS = """.subckt vcwin VCTRL CK VC_HI VC_LO VDD VSS
N1 TAIL CK VSS VSS nmos_lvt l=20n nfin=4
N2 OUT SENSE TAIL VSS nmos_slvt l=20n nfin=2
R1 VDD THRESHOLD 100k
.ends
.subckt bandfingers BAND0 VBP VR VDD VSS
N1 VR GATE0 VDD VDD pmos_rvt l=30n nfin=3
C1 GATE0 VSS 0.15f
.ends
"""


def bisection(trip, above_decision, ends=(0.3, 0.6)):
    """A log of the pairs that the deck's bisection prints for a comparator with the given trip."""
    below, above = ends
    lines = []
    for index in range(vcwin_mc.HALVINGS + 2):
        level = (below, above)[index] if index < 2 else (below + above) / 2
        decision = (level > trip) == bool(above_decision)
        lines += [f"high_level = {level:.10e}", f"tran{index}.high_decision = {float(decision):.10e}"]
        if index > 1:
            if level > trip:
                above = level
            else:
                below = level
    return "\n".join(lines) + "\n"


def test_trips_from_recorded_log():
    low, high = vcwin_mc.window_trips((CASES / "vcwin_bisection.txt").read_text())
    assert low == pytest.approx(0.274187, abs=2e-5)
    assert high == pytest.approx(0.469618, abs=2e-5)


def test_trip_within_resolution():
    pairs = vcwin_mc.decisions(bisection(0.4567, 1), "high")
    assert vcwin_mc.trip(pairs) == pytest.approx(0.4567, abs=0.3 / 2 ** vcwin_mc.HALVINGS)


def test_trip_rejects_equal_ends():
    pairs = vcwin_mc.decisions(bisection(0.7, 1), "high")
    with pytest.raises(ValueError, match="both ends"):
        vcwin_mc.trip(pairs)


def test_trip_rejects_two_changes():
    pairs = vcwin_mc.decisions(bisection(0.4567, 1), "high")
    pairs[5] = (pairs[5][0], not pairs[5][1])
    with pytest.raises(ValueError):
        vcwin_mc.trip(pairs)


def test_decisions_reject_short_log():
    with pytest.raises(ValueError, match="decisions of low"):
        vcwin_mc.window_trips((CASES / "vcwin_bisection_short.txt").read_text())


def test_decisions_reject_half_level():
    text = bisection(0.4567, 1).replace("high_decision = 1.0000000000e+00", "high_decision = 5.0000000000e-01", 1)
    with pytest.raises(ValueError, match="reads"):
        vcwin_mc.decisions(text, "high")


def test_fingers_from_recorded_log():
    values = vcwin_mc.currents((CASES / "fingers_currents.txt").read_text(), 8)
    steps, error = vcwin_mc.fingers(values, 8)
    assert steps[7] / steps[2] == pytest.approx(32, rel=0.01)
    assert error < vcwin_mc.SUPERPOSITION


def test_fingers_reject_missing_bit():
    with pytest.raises(ValueError, match="bit5"):
        vcwin_mc.currents((CASES / "fingers_missing.txt").read_text(), 8)


def test_band_step_errors_at_carry():
    nominal = 2.0 ** np.arange(8)
    sample = nominal.copy()
    sample[7] *= 1.1
    errors, codes = vcwin_mc.band_step_errors(sample, nominal, 4)
    assert len(codes) == 63
    carry = list(codes).index(124)
    assert errors[0, carry] == pytest.approx(128 * 0.1 / 4)
    assert np.count_nonzero(errors) == 1


def test_band_step_errors_cancel_when_fingers_scale():
    nominal = 2.0 ** np.arange(8)
    errors, _ = vcwin_mc.band_step_errors(np.vstack([nominal, nominal * 1.05]), nominal, 4)
    assert np.allclose(errors[0], 0)
    assert np.allclose(errors[1], 0.05)


def test_spread_and_margin():
    mean, sigma = vcwin_mc.spread([1.0, 2.0, 3.0])
    assert (mean, sigma) == (2.0, 1.0)
    with pytest.raises(ValueError):
        vcwin_mc.spread([1.0, np.nan])
    assert vcwin_mc.margin(0.2, 0.05, 0.01, 0.5) == pytest.approx(0.2 - 0.1 - 0.03 - 0.075)


def test_offsets_one_per_device_and_seeded():
    text, drawn = vcwin_mc.with_offsets(CELLS, np.random.default_rng(7), "merged")
    assert drawn == 3
    offsets = [float(value) for value in re.findall(r"delvtrand=(\S+)", text)]
    assert np.allclose(offsets, np.random.default_rng(7).normal(0, 0.02, 3), atol=1e-6)
    assert "R1 VDD THRESHOLD 100k" in text
    assert vcwin_mc.with_offsets(CELLS, np.random.default_rng(7), "merged")[0] == text


def test_offsets_per_fin_in_unit_view():
    text, drawn = vcwin_mc.with_offsets(CELLS, np.random.default_rng(7), "unit")
    assert drawn == 4 + 2 + 3
    assert text.count("delvtrand=") == 9


def test_offsets_reject_missing_cell():
    with pytest.raises(deck.BenchError, match="bandfingers"):
        vcwin_mc.with_offsets(CELLS.split(".subckt bandfingers")[0], np.random.default_rng(1), "merged")


def test_window_failures_take_the_transient_fallback():
    fallback = "Warning: source stepping failed\nNote: Transient op started\nNote: Transient op finished successfully\n"
    assert not any(re.search(pattern, fallback) for pattern in vcwin_mc.WINDOW_FAILURES)
    assert any(re.search(pattern, "Warning: Transient op failed\n") for pattern in vcwin_mc.WINDOW_FAILURES)
    assert any(re.search(pattern, "Error: Timestep too small\n") for pattern in vcwin_mc.WINDOW_FAILURES)
