import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "bench"))

import jitter  # noqa: E402
import noise  # noqa: E402

F0 = 4e9
FREF = 250e6
LOW, HIGH = 1e4, 1e8


# integration and the white-noise cases

def test_white_fm_integrates_to_its_closed_form():
    frequency = jitter.analysis_grid()
    level = 3.7e4
    expected = math.sqrt(level * (1 / LOW - 1 / HIGH)) / (2 * math.pi * F0)
    assert jitter.rms_jitter(frequency, level / frequency ** 2, F0) == pytest.approx(expected, rel=1e-9)


def test_power_laws_integrate_exactly_on_a_coarse_grid():
    frequency = np.logspace(3, 10, 8)
    assert jitter.integrate(frequency, 5.0 / frequency ** 3, LOW, HIGH) == pytest.approx(2.5 * (LOW ** -2 - HIGH ** -2), rel=1e-9)
    assert jitter.integrate(frequency, 5.0 / frequency, LOW, HIGH) == pytest.approx(5.0 * math.log(HIGH / LOW), rel=1e-9)


def test_frequency_modulation_of_a_white_source():
    frequency = jitter.analysis_grid()
    gain, density = 2.0e13, 4e-22
    sphi = jitter.frequency_modulation(frequency, gain, np.full_like(frequency, density))
    expected = gain * math.sqrt(density * (1 / LOW - 1 / HIGH)) / (2 * math.pi * F0)
    assert jitter.rms_jitter(frequency, sphi, F0) == pytest.approx(expected, rel=1e-9)


def test_white_current_into_a_constant_isf():
    # the edge time walks as h times the integral of i, so its one-sided PSD is h^2 S / (2 pi f)^2
    frequency = jitter.analysis_grid()
    isf, density, nodes = 6.0e3, 2.5e-24, 15
    sphi = jitter.ring_white(frequency, F0, np.full(64, isf), np.full(64, density), nodes)
    expected = isf * math.sqrt(nodes * density * (1 / LOW - 1 / HIGH)) / (2 * math.pi)
    assert jitter.rms_jitter(frequency, sphi, F0) == pytest.approx(expected, rel=1e-9)


def test_flicker_sees_only_the_isf_dc():
    frequency = np.array([1e4, 1e6])
    grid = np.linspace(0, 1, 64, endpoint=False)
    flicker = np.outer(np.full(64, 1.0), 1e-20 / frequency)
    odd = jitter.ring_flicker(frequency, F0, 5e3 * np.sin(2 * math.pi * grid), flicker)
    even = jitter.ring_flicker(frequency, F0, np.full(64, 5e3), flicker)
    white = jitter.ring_white(frequency, F0, np.full(64, 5e3), flicker[:, 0])
    assert np.all(odd < even * 1e-20)
    assert even[0] == pytest.approx(white[0], rel=1e-12)


def test_isf_interpolation_wraps_around_the_cycle():
    values = jitter.on_grid([0.1, 0.9], [1.0, 3.0], np.array([0.0, 0.5]))
    assert values == pytest.approx([2.0, 2.0])


# injection shaping against the discrete-time loop

def spectrum(response, frequency):
    index = np.arange(response.size)
    return np.array([abs(np.sum(response * np.exp(-2j * math.pi * value / FREF * index))) ** 2 for value in frequency])


@pytest.mark.parametrize("beta", [1 / 3, 0.1])
def test_injection_shaping_matches_the_recursion(beta):
    # e[n+1] = (1 - beta) e[n] + w[n] against the free ring's x[n+1] = x[n] + w[n]
    frequency = np.array([1e5, 3e6, 2e7, 1.1e8])
    impulse = (1 - beta) ** np.arange(4000.0)
    free = np.abs(1 / (1 - np.exp(-2j * math.pi * frequency / FREF))) ** 2
    assert jitter.injection_shaping(frequency, beta, FREF) == pytest.approx(spectrum(impulse, frequency) / free, rel=1e-6)


def test_loop_shaping_without_the_pump_is_the_injection_alone():
    frequency = np.array([1e4, 1e6, 1e8])
    gains = {"p": 0.0, "g": 0.0, "q": 0.0, "a": 0.0}
    assert jitter.loop_shaping(frequency, 0.3, FREF, gains) == pytest.approx(jitter.injection_shaping(frequency, 0.3, FREF), rel=1e-9)


def test_loop_shaping_matches_the_recursion_with_the_pump():
    gains = {"p": 0.07, "g": 0.015, "q": 0.05, "a": 0.3}
    beta = 0.33
    matrix = np.array([[1 - beta - gains["p"], 1.0, -(1 - gains["a"])], [-gains["g"], 1.0, 0.0],
                       [gains["a"] * gains["q"], 0.0, gains["a"]]])
    state, response = np.array([1.0, 0.0, 0.0]), []
    for _ in range(6000):
        response.append(state[0])
        state = matrix @ state
    frequency = np.array([3e5, 4e6, 6e7])
    free = np.abs(1 / (1 - np.exp(-2j * math.pi * frequency / FREF))) ** 2
    assert jitter.loop_shaping(frequency, beta, FREF, gains) == pytest.approx(spectrum(np.array(response), frequency) / free, rel=1e-6)


# budget

def synthetic(offset_ps=0.0, bias=1e-22):
    frequency = jitter.analysis_grid()
    phase = np.linspace(0, 1, 16, endpoint=False)
    parameters = {"F0_HZ": F0, "FREF_HZ": FREF, "BETA": 1 / 3, "OFFSET_PS": offset_ps, "NODES": 15, "KV_HZ_PER_V": 0.6e9,
                  "KI_HZ_PER_A": 2e13, "VR_POLE_HZ": 1e8, "ICP_A": 6e-6, "GEAR": 23, "R_OHM": 72e3, "C1_F": 6.5e-12,
                  "C2_F": 50e-15, "PUMP_SHARE": 0.01, "TEMPERATURE_C": 25}
    isf = (phase, 6e3 * np.cos(2 * math.pi * phase) + 500)
    cell = {"main_nmos": (phase, np.full(16, 1e-24), np.outer(np.full(16, 1.0), 1e-18 / frequency))}
    return parameters, isf, cell, np.full_like(frequency, bias), np.full_like(frequency, 1e-23), frequency


def test_offset_is_printed_apart_and_never_added():
    plain = jitter.budget(*synthetic())
    offset = jitter.budget(*synthetic(offset_ps=-6.0))
    assert offset["jitter"]["total"] == plain["jitter"]["total"]
    assert jitter.figures(offset)["jitter_offset_pp_ps"] == pytest.approx(2.0)


def test_total_is_the_sources_in_power():
    result = jitter.budget(*synthetic())
    parts = math.sqrt(sum(result["jitter"][name] ** 2 for name in jitter.SOURCES))
    assert result["jitter"]["total"] == pytest.approx(parts, rel=1e-9)
    louder = jitter.budget(*synthetic(bias=4e-22))
    assert louder["jitter"]["bias"] == pytest.approx(2 * result["jitter"]["bias"], rel=1e-9)


def test_pll_shaping_follows_the_loop():
    icp, kv, r, c1, c2 = 6e-6, 0.6e9, 72e3, 6.5e-12, 50e-15
    crossover = jitter.loop.pll_mode(icp, kv, r, c1, c2, FREF)["crossover_hz"]
    low, high = crossover / 100, crossover * 30
    shaping = jitter.pll_shaping(np.array([low, 2 * low, high]), icp, kv, r, c1, c2, FREF)
    # type 2: the error falls as f^2 well inside the loop, so its power as f^4
    assert math.log2(shaping[1] / shaping[0]) == pytest.approx(4, abs=0.3)
    assert shaping[2] == pytest.approx(1, abs=0.1)


def test_pll_only_figure_is_the_bias_through_the_plain_loop():
    parameters, isf, cell, bias, pump, frequency = synthetic()
    silent = {"main_nmos": (cell["main_nmos"][0], np.full(16, 1e-40), np.full_like(cell["main_nmos"][2], 1e-40))}
    result = jitter.budget({**parameters, "C1_F": 1e-9}, isf, silent, bias, pump * 1e-20, frequency)
    shaping = jitter.pll_shaping(frequency, 6e-6, 0.6e9, 72e3, 1e-9, 50e-15, FREF)
    free = parameters["KI_HZ_PER_A"] ** 2 * bias / np.abs(1 + 1j * frequency / 1e8) ** 2 / frequency ** 2
    assert result["jitter"]["pll_only"] == pytest.approx(jitter.rms_jitter(frequency, free * shaping), rel=0.02)
    assert jitter.figures(result)["jitter_ps_pll_only"] == pytest.approx(result["jitter"]["pll_only"] * 1e12)


# noise tables

def test_noise_table_reads():
    table = jitter.read_noise(CASES / "jitter_noise_ok.txt", ["onoise_spectrum", "onoise_n.xcell.n1_1overf"])
    assert table["frequency"][0] == 1e3 and table["frequency"][-1] == pytest.approx(1e10)
    assert table["onoise_n.xcell.n1_1overf"][1] == pytest.approx(1.655826911918256e-12)


@pytest.mark.parametrize("name", ["jitter_noise_garbled.txt", "jitter_noise_missing.txt"])
def test_bad_noise_table_fails(name):
    with pytest.raises(ValueError):
        jitter.read_noise(CASES / name, ["onoise_spectrum"])


def test_noise_table_without_the_column_fails():
    with pytest.raises(ValueError, match="no column"):
        jitter.read_noise(CASES / "jitter_noise_ok.txt", ["onoise_n.xcell.n2"])


def test_silent_output_fails(tmp_path):
    path = tmp_path / "silent.txt"
    path.write_text(" frequency onoise_spectrum\n 1e3 0\n 1e6 0\n 1e10 0\n")
    with pytest.raises(ValueError, match="zero"):
        jitter.on_spectrum_table(path, jitter.analysis_grid())


def test_narrow_sweep_fails():
    table = jitter.read_noise(CASES / "jitter_noise_ok.txt", ["onoise_spectrum"])
    with pytest.raises(ValueError, match="analysis band"):
        jitter.on_spectrum(table["frequency"][2:], table["onoise_spectrum"][2:] ** 2, jitter.analysis_grid())


# the kicks' fit in the testbench

def test_kick_fit_recovers_known_steps():
    period = 1 / noise.F0
    times, charges = noise.kick_plan(period, 1e-17)
    steps = 1e-17 * 8e3 * np.cos(2 * math.pi * np.arange(times.size) / noise.KICKS)
    stop = times[-1] + 3 * period
    edges = []
    for node in range(15):
        grid = (node / 15 + np.arange(int(stop / period) + 2)) * period * 1.002
        shift = np.array([np.sum(steps[times < edge]) for edge in grid])
        edges.append(grid + shift * (grid > 0))
    fitted = noise.fit_steps(edges, times, period * 1.002, noise.SETTLE_CYCLES * period)
    assert fitted["steps"] == pytest.approx(steps, abs=1e-18)
