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


def test_settled_offset_extrapolates_a_slow_tail():
    pole, final = 0.96, 2.0e-12
    offsets = final + 0.3e-12 * pole ** numpy.arange(20, 25)
    settled = blocks.settled_reading(offsets, pole)
    assert offsets[-1] - final > 0.1e-12
    assert settled == pytest.approx(final, abs=0.005e-12)


@pytest.mark.parametrize("step", [0.02e-12, -0.02e-12])
def test_settled_offset_refuses_a_moving_offset(step):
    offsets = 2.0e-12 + step * numpy.arange(5)
    with pytest.raises(ValueError, match="not settled"):
        blocks.settled_reading(offsets, 0.96)


def test_settled_offset_needs_a_pole_and_enough_periods():
    with pytest.raises(ValueError):
        blocks.settled_reading([1e-12] * 5, None)
    with pytest.raises(ValueError):
        blocks.settled_reading([1e-12] * 3, 0.96)
