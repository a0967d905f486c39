import re
import sys
from pathlib import Path

import numpy
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))

import blocks  # noqa: E402
import deck  # noqa: E402
import fitted  # noqa: E402

FIT = {"code": 114, "vmid": 0.35, "preset": 0.342, "frequency": 4.005e9, "kv": 6.2e8, "band_step": 0.0026,
       "beta": 0.17, "ring": 0.44, "ring_load": 7.1e3}


def environment(tmp_path, fref=250e6):
    return {"header": "* corner\n.temp 25\n", "cells": "", "folder": tmp_path, "vdd": 0.7, "fref": fref}


def test_fitted_deck_puts_the_counted_edge_after_the_first_reference(tmp_path):
    env = environment(tmp_path)
    text, switch = fitted.deck_text(env, FIT, "v(xmdll.vmid)=0.35", 4e-7)
    period = 1 / env["fref"]
    rise = fitted.FIRST_REFERENCE + period / 2
    first = int(re.search(r"divider_behavioural first=(\d+)", text).group(1))
    phase = float(re.search(r"phase0=(\S+)", text).group(1))
    initial = FIT["frequency"] + FIT["kv"] * (FIT["preset"] - FIT["vmid"])
    assert (first - phase) / initial == pytest.approx(rise + fitted.START_ERROR, rel=1e-9)
    assert switch == pytest.approx(rise + (fitted.PLL_PERIODS + 0.5) * period)


def test_fitted_deck_matches_the_detector_inputs_and_drops_the_top_prefix(tmp_path):
    text, _ = fitted.deck_text(environment(tmp_path), FIT, "v(xmdll.vmid)=0.35 v(xmdll.xbias.vbp)=0.41", 4e-7)
    assert "xdivider divided vdd div vdd 0 holdgate" in text
    assert "xdetector ref div " in text
    assert "v(vmid)=0.35 v(xbias.vbp)=0.41" in text
    assert "xmdll" not in text.split(".ic", 1)[1].split("\n", 1)[0]


def test_model_step_without_lock_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(blocks.model_steps, "step", lambda *arguments: ({}, False))
    with pytest.raises(deck.BenchError):
        blocks.model_step(tmp_path, tmp_path / "parameters.svh", 5)


def test_model_step_in_seconds(tmp_path, monkeypatch):
    errors = {k: float(k) for k in range(-4, 5)}
    monkeypatch.setattr(blocks.model_steps, "step", lambda *arguments: (errors, True))
    result = blocks.model_step(tmp_path, tmp_path / "parameters.svh", 5)
    assert result[3] == pytest.approx(3e-12)


def cycles_of(errors, charges, held=1):
    return {"errors": numpy.array(errors) * 1e-12, "charges": numpy.array(charges) * 1e-15, "held": held}


# period 0 is left out: its charge here would move the reading if it were used
READING = cycles_of([5.0, 0.7, 0.3, -0.35, -10.6, -1.9], [-0.1, 0.4, 0.3, 0.2, -2.5, -0.2])


def test_offset_reading_meets_the_charge_zero():
    reading = blocks.offset_reading(READING, -2.5e-12, -2.0e-12)
    assert reading["balance"] == pytest.approx(-1.125e-12, abs=1e-15)
    assert reading["offset"] == reading["balance"]
    assert reading["agreement"] == pytest.approx(0.625e-12, abs=1e-15)


@pytest.mark.parametrize("zero", [-1.0e-12, -4.2e-12])
def test_offset_reading_refuses_a_distant_charge_zero(zero):
    reading = blocks.offset_reading(READING, zero, -2.0e-12)
    assert "offset" not in reading
    assert "from the charge testbench's zero" in reading["reason"]


def test_offset_reading_refuses_one_side_no_zero_and_no_lock():
    one_side = cycles_of([0.0, -2.59, -2.22, -2.04, -1.94, -1.92], [0.0, -0.2, -0.13, -0.09, -0.06, -0.06])
    assert "other side" in blocks.offset_reading(one_side, -2.5e-12, -2.0e-12)["reason"]
    assert "offset" not in blocks.offset_reading(READING, None, -2.0e-12)
    assert "lock" in blocks.offset_reading({**READING, "held": 0}, -2.5e-12, -2.0e-12)["reason"]
    no_skew = blocks.offset_reading(READING, -2.5e-12, None)
    assert "offset" not in no_skew and "skew" in no_skew["reason"]


def free_run(periods, level=0.22, step=0.5e-12):
    edges = 1e-9 + numpy.concatenate([[0], numpy.cumsum(periods)])
    time = numpy.arange(0.8e-9, edges[-1] + 50e-12, step)
    phase = numpy.interp(time, edges, numpy.arange(edges.size), left=-1, right=edges.size)
    return {"data": {"time": time, f"v({deck.OUT})": level + 0.2 * numpy.sin(2 * numpy.pi * phase)}, "level": level}


def test_free_frequency_reads_a_settled_ring():
    frequency, moved = blocks.free_frequency(free_run(numpy.full(40, 208e-12)), "free")
    assert frequency == pytest.approx(1 / 208e-12, rel=2e-5)
    assert abs(moved) < 2e-5


def test_free_frequency_refuses_a_ring_still_settling():
    periods = numpy.concatenate([numpy.full(24, 208e-12), numpy.full(16, 208e-12 * 1.0005)])
    with pytest.raises(deck.BenchError, match="free: the free ring has not settled"):
        blocks.free_frequency(free_run(periods), "free")


def lock_wave(changes, stop=30e-9, vdd=0.7):
    """LOCK at 1 ps samples, starting high and stepping to each (time, level) of changes."""
    time = numpy.arange(0.0, stop, 1e-12)
    lock = numpy.full(time.size, vdd)
    for when, level in changes:
        lock[time >= when] = level * vdd
    return {"time": time, f"v({blocks.LOCK})": lock}


def test_reference_stop_reads_the_fall_in_periods():
    stop = blocks.reference_stop(lock_wave([(25e-9, 0)]), 5e-9, 4e-9, 0.7)
    assert stop["held"] == 1 and stop["fell"] == 1
    assert stop["periods"] == pytest.approx(5.0, abs=1e-3)


def test_reference_stop_without_a_fall():
    stop = blocks.reference_stop(lock_wave([]), 5e-9, 4e-9, 0.7)
    assert stop["held"] == 1 and stop["fell"] == 0


def test_reference_stop_refuses_lock_rising_again():
    stop = blocks.reference_stop(lock_wave([(20e-9, 0), (24e-9, 1)]), 5e-9, 4e-9, 0.7)
    assert stop["fell"] == 0


def test_reference_stop_refuses_lock_low_before_the_stop():
    stop = blocks.reference_stop(lock_wave([(3e-9, 0)]), 5e-9, 4e-9, 0.7)
    assert stop["held"] == 0 and stop["fell"] == 0
