import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))

import measure  # noqa: E402

CONTROLS = np.arange(0.0, 0.701, 0.005)


def test_known_match_inside_the_window():
    up = np.full(CONTROLS.size, 6e-6)
    down = 6e-6 * (1 + 0.5 * (CONTROLS - 0.35))
    match, where = measure.pump_match(CONTROLS, up, down, 0.2499, 0.4501)
    assert where == pytest.approx(0.25)
    assert match == pytest.approx(0.05 / 0.975, rel=1e-6)


def test_points_outside_the_window_are_left_out():
    up = np.full(CONTROLS.size, 6e-6)
    down = up.copy()
    down[CONTROLS < 0.2] = 3e-6
    match, _ = measure.pump_match(CONTROLS, up, down, 0.27, 0.47)
    assert match == pytest.approx(0.0)


@pytest.mark.parametrize("swap", [False, True])
def test_worst_of_unequal_errors_in_both_orders(swap):
    up = np.full(CONTROLS.size, 6e-6)
    down = up.copy()
    low, high = np.argmin(abs(CONTROLS - 0.3)), np.argmin(abs(CONTROLS - 0.45))
    down[low], down[high] = (6.6e-6, 6.12e-6) if not swap else (6.12e-6, 6.6e-6)
    if swap:
        up, down = down, up
    match, where = measure.pump_match(CONTROLS, up, down, 0.27, 0.47)
    assert match == pytest.approx(0.6 / 6.3, rel=1e-9)
    assert where == pytest.approx(0.45 if swap else 0.3)


@pytest.mark.parametrize("change", ["nan", "short", "sink", "window"])
def test_bad_sweeps_fail(change):
    up, down, low, high = np.full(CONTROLS.size, 6e-6), np.full(CONTROLS.size, 6e-6), 0.27, 0.47
    if change == "nan":
        up[10] = float("nan")
    elif change == "short":
        down = down[:-1]
    elif change == "sink":
        down[CONTROLS > 0.4] = -1e-6
    else:
        low, high = 0.8, 0.9
    with pytest.raises(ValueError):
        measure.pump_match(CONTROLS, up, down, low, high)
