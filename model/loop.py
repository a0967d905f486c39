#!/usr/bin/env python3
import argparse
import cmath
import math
import re
import sys
from pathlib import Path

import numpy as np

DIVIDE = 16
SPREAD = (0.8, 1.0, 1.2)
GAIN_SPREAD = (0.7, 1.0, 1.4)
LINE = re.compile(r"^localparam\s+real\s+([A-Z][A-Z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*;\s*(//.*)?$")
NEEDED = ("FREF_HZ", "F_MID_HZ", "KV_HZ_PER_V", "BETA", "ICP_A", "GEAR", "R_OHM", "C1_F", "C2_F",
          "F_COLD_RATIO", "F_HOT_RATIO")


def read_parameters(path, needed=NEEDED):
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        text = line.strip()
        if not text or text.startswith("//"):
            continue
        match = LINE.match(text)
        if not match:
            raise ValueError(f"{path}:{number}: not a parameter line: {text}")
        try:
            value = float(match.group(2))
        except ValueError:
            raise ValueError(f"{path}:{number}: not a number: {match.group(2)}") from None
        if not math.isfinite(value):
            raise ValueError(f"{path}:{number}: not finite: {match.group(2)}")
        values[match.group(1)] = value
    missing = [name for name in needed if name not in values]
    if missing:
        raise ValueError(f"{path}: missing " + ", ".join(missing))
    return values


def at_temperature(parameters, name, celsius):
    """A parameter at the die temperature, linear between its -40, 25 and 125 C rows as in wavrix_model."""
    for unit in ("_PS", "_V", ""):
        if name.endswith(unit):
            stem = name[:len(name) - len(unit)]
            break
    cold = parameters.get(f"{stem}_COLD{unit}", parameters[name])
    hot = parameters.get(f"{stem}_HOT{unit}", parameters[name])
    if celsius < 25.0:
        return parameters[name] + (cold - parameters[name]) * (25.0 - celsius) / 65.0
    return parameters[name] + (hot - parameters[name]) * (celsius - 25.0) / 100.0


# PLL mode

def impedance(s, r, c1, c2):
    return (1 + s * r * c1) / (s * (c1 + c2) * (1 + s * r * c1 * c2 / (c1 + c2)))


def open_loop(frequency, icp, kv, r, c1, c2, fref):
    s = 2j * math.pi * frequency
    # the detector samples once a reference period, which costs about half a period of delay
    return icp * kv * impedance(s, r, c1, c2) / (DIVIDE * s) * cmath.exp(-s * 0.5 / fref)


def phase_deg(frequency, r, c1, c2, fref):
    # unwrapped: two integrators, the zero, the pole and the sampling delay
    omega = 2 * math.pi * frequency
    series = r * c1 * c2 / (c1 + c2)
    return -180 + math.degrees(math.atan(omega * r * c1) - math.atan(omega * series) - omega * 0.5 / fref)


def falling_crossing(function, level, low, high):
    if not function(low) > level > function(high):
        raise ValueError(f"no crossing of {level} between {low:g} and {high:g} Hz")
    for _ in range(200):
        middle = math.sqrt(low * high)
        if function(middle) > level:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


def pll_mode(icp, kv, r, c1, c2, fref):
    if min(icp, kv, r, c1, c2, fref) <= 0:
        raise ValueError("Icp, Kv, R, C1, C2 and fref must be positive")
    low, high = 1.0, 0.5 * fref

    def gain(frequency):
        return abs(open_loop(frequency, icp, kv, r, c1, c2, fref))

    def closed(frequency):
        loop = open_loop(frequency, icp, kv, r, c1, c2, fref)
        return abs(loop / (1 + loop))

    crossover = falling_crossing(gain, 1.0, low, high)
    margin = 180 + phase_deg(crossover, r, c1, c2, fref)

    # past any peaking: the highest grid point still above -3 dB, refined to its crossing
    grid = np.logspace(math.log10(low), math.log10(high), 4000)
    above = [frequency for frequency in grid if closed(frequency) >= 1 / math.sqrt(2)]
    if not above or above[-1] == grid[-1]:
        raise ValueError("closed loop never falls 3 dB below fref/2")
    start = above[-1]
    bandwidth = falling_crossing(closed, 1 / math.sqrt(2), start, start * (grid[1] / grid[0]))
    return {"crossover_hz": crossover, "margin_deg": margin, "bandwidth_hz": bandwidth,
            "zero_hz": 1 / (2 * math.pi * r * c1), "pole_hz": (c1 + c2) / (2 * math.pi * r * c1 * c2)}


def pll_spread(icp, kv, r, c1, c2, fref, spread=SPREAD, gain_spread=GAIN_SPREAD):
    cases = []
    for r_scale in spread:
        for c_scale in spread:
            for gain_scale in gain_spread:
                figures = pll_mode(icp * gain_scale, kv, r * r_scale, c1 * c_scale, c2 * c_scale, fref)
                cases.append(dict(figures, r_scale=r_scale, c_scale=c_scale, gain_scale=gain_scale))
    return {"margin_deg": min(case["margin_deg"] for case in cases),
            "bandwidth_high_hz": max(case["bandwidth_hz"] for case in cases),
            "bandwidth_low_hz": min(case["bandwidth_hz"] for case in cases),
            "crossover_high_hz": max(case["crossover_hz"] for case in cases),
            "crossover_low_hz": min(case["crossover_hz"] for case in cases),
            "worst_margin": min(cases, key=lambda case: case["margin_deg"]),
            "worst_bandwidth": max(cases, key=lambda case: case["bandwidth_hz"])}


# PLL mode on a measured impedance

def sampled_impedance(frequencies, impedances):
    """Z(f) between the points of an .ac run, log-linear in magnitude and linear in unwrapped phase against log f."""
    frequencies = np.asarray(frequencies, dtype=float)
    impedances = np.asarray(impedances, dtype=complex)
    if frequencies.ndim != 1 or impedances.shape != frequencies.shape:
        raise ValueError("frequencies and impedances must be one-dimensional and of one length")
    if frequencies.size < 10:
        raise ValueError(f"{frequencies.size} impedance points, at least 10 needed")
    if not (np.all(np.isfinite(frequencies)) and np.all(np.isfinite(impedances))):
        raise ValueError("the impedance holds a non-finite point")
    if frequencies[0] <= 0 or np.any(np.diff(frequencies) <= 0):
        raise ValueError("the frequencies are not positive and strictly increasing")
    if np.any(impedances == 0):
        raise ValueError("the impedance is zero at a point")
    logs = np.log(frequencies)
    magnitudes = np.log(np.abs(impedances))
    phases = np.unwrap(np.angle(impedances))

    def at(frequency):
        if not frequencies[0] <= frequency <= frequencies[-1]:
            raise ValueError(f"{frequency:g} Hz lies outside the impedance's {frequencies[0]:g} to {frequencies[-1]:g} Hz")
        where = math.log(frequency)
        return cmath.exp(np.interp(where, logs, magnitudes) + 1j * np.interp(where, logs, phases))

    def phase(frequency):
        return float(np.interp(math.log(frequency), logs, phases))

    return at, phase


def pll_measured(frequencies, impedances, icp, kv, fref):
    """Crossover, phase margin and closed-loop bandwidth of L(s) = Icp Kv Z(s) / (16 s) exp(-s / (2 fref)) on a sampled Z."""
    if min(icp, kv, fref) <= 0:
        raise ValueError("Icp, Kv and fref must be positive")
    impedance_at, phase_at = sampled_impedance(frequencies, impedances)
    low, high = float(frequencies[0]), min(float(frequencies[-1]), 0.5 * fref)

    def open_loop_at(frequency):
        s = 2j * math.pi * frequency
        return icp * kv * impedance_at(frequency) / (DIVIDE * s) * cmath.exp(-s * 0.5 / fref)

    def closed(frequency):
        loop = open_loop_at(frequency)
        return abs(loop / (1 + loop))

    crossover = falling_crossing(lambda frequency: abs(open_loop_at(frequency)), 1.0, low, high)
    phase = math.degrees(phase_at(crossover)) - 90 - 180 * crossover / fref
    grid = np.logspace(math.log10(low), math.log10(high), 4000)
    above = [frequency for frequency in grid if closed(frequency) >= 1 / math.sqrt(2)]
    if not above or above[-1] == grid[-1]:
        raise ValueError(f"closed loop never falls 3 dB below {high:g} Hz")
    start = above[-1]
    bandwidth = falling_crossing(closed, 1 / math.sqrt(2), start, start * (grid[1] / grid[0]))
    return {"crossover_hz": crossover, "margin_deg": 180 + phase, "bandwidth_hz": bandwidth}


def worst_case(cases):
    """The least margin and the highest bandwidth over cases, each case with its own labels."""
    if not cases:
        raise ValueError("no cases")
    return {"margin": min(cases, key=lambda case: case["margin_deg"]),
            "bandwidth": max(cases, key=lambda case: case["bandwidth_hz"])}


# MDLL mode, per reference period
#   e(k+1) = (1 - beta - p) e(k) + y(k) - (1 - a) w(k)
#   y(k+1) = y(k) - g e(k)
#   w(k+1) = a (w(k) + q e(k))
# y is 16 T0 - Tref from the charge on the filter, w the proportional kick still to come, and a the share
# of a kick that outlasts one period.

def mdll_gains(icp, kv, r, c1, c2, f, fref, gear):
    icp, r = icp * gear, r / gear
    total = c1 + c2
    tail = math.exp(-1 / (fref * r * c1 * c2 / total))
    kick = icp * kv * r * (c1 / total) ** 2 / f
    integral = DIVIDE * icp * kv / (f ** 2 * total)
    # the pulse comes at the start of the period, so the first period of its integral step counts in p
    return {"p": integral + (1 - tail) * kick, "g": integral, "q": kick, "a": tail}


def mdll_matrix(beta, p, g, q=0.0, a=0.0):
    return np.array([[1 - beta - p, 1.0, -(1 - a)],
                     [-g, 1.0, 0.0],
                     [a * q, 0.0, a]])


def mdll_poles(beta, p, g, q=0.0, a=0.0):
    poles = np.linalg.eigvals(mdll_matrix(beta, p, g, q, a))
    return sorted((pole for pole in poles if abs(pole) > 1e-12), key=abs, reverse=True)


def damping(pole):
    if abs(pole) >= 1:
        return 0.0
    logarithm = cmath.log(pole)
    if abs(logarithm.imag) < 1e-12:
        return 1.0
    return -logarithm.real / abs(logarithm)


def mdll_response(beta, p, g, q=0.0, a=0.0, start_ps=10.0, drift_ps=0.0, periods=2000):
    matrix = mdll_matrix(beta, p, g, q, a)
    state = np.array([start_ps, 0.0, 0.0])
    errors = []
    for _ in range(periods):
        errors.append(state[0])
        state = matrix @ state + np.array([drift_ps, drift_ps, 0.0])
    return np.array(errors)


def settling_periods(errors, within_ps=1.0):
    outside = np.nonzero(np.abs(errors) > within_ps)[0]
    if len(outside) == 0:
        return 0
    if outside[-1] == len(errors) - 1:
        raise ValueError(f"error still beyond {within_ps} ps after {len(errors)} periods")
    return int(outside[-1]) + 1


def mdll_mode(beta, p, g, q=0.0, a=0.0, drift_ps=0.0):
    if not 0 < beta < 1 or g <= 0:
        raise ValueError("beta must lie in (0, 1) and g must be positive")
    poles = mdll_poles(beta, p, g, q, a)
    if abs(poles[0]) >= 1:
        raise ValueError(f"unstable: pole at {poles[0]:.4f}")
    step = mdll_response(beta, p, g, q, a)
    ramp = mdll_response(beta, p, g, q, a, start_ps=0.0, drift_ps=drift_ps, periods=20000)
    return {"poles": poles, "damping": min(damping(pole) for pole in poles),
            "slowest_periods": -1 / math.log(abs(poles[0])),
            "step_periods": settling_periods(step), "step_overshoot_ps": max(0.0, -step.min()),
            "ramp_lag_ps": float(np.abs(ramp).max())}


def ramp_drift_ps(parameters, ramp_s=200e-6):
    # the ring's own 16 T0 moves this much a period while the die sweeps the whole range
    fref = parameters["FREF_HZ"]
    swing = abs(1 / parameters["F_HOT_RATIO"] - 1 / parameters["F_COLD_RATIO"])
    return swing / (ramp_s * fref) * 1e12 / fref


def figures(parameters, fref=None, gain_spread=GAIN_SPREAD):
    fref = fref or parameters["FREF_HZ"]
    f = DIVIDE * fref
    icp, kv = parameters["ICP_A"], parameters["KV_HZ_PER_V"]
    r, c1, c2 = parameters["R_OHM"], parameters["C1_F"], parameters["C2_F"]
    pll = pll_spread(icp, kv, r, c1, c2, fref, gain_spread=gain_spread)
    gains = mdll_gains(icp, kv, r, c1, c2, f, fref, parameters["GEAR"])
    mdll = mdll_mode(parameters["BETA"], gains["p"], gains["g"], gains["q"], gains["a"],
                     drift_ps=ramp_drift_ps(parameters))
    return {
        "loop_bw_mhz": pll["bandwidth_high_hz"] / 1e6,
        "loop_bw_low_mhz": pll["bandwidth_low_hz"] / 1e6,
        "loop_pm_deg": pll["margin_deg"],
        "loop_crossover_low_mhz": pll["crossover_low_hz"] / 1e6,
        "loop_crossover_high_mhz": pll["crossover_high_hz"] / 1e6,
        "loop_zero_mhz": 1 / (2 * math.pi * r * c1) / 1e6,
        "mdll_p": gains["p"],
        "mdll_g": gains["g"],
        "mdll_slow_pole": abs(mdll["poles"][0]),
        "mdll_damping": mdll["damping"],
        "mdll_step_periods": mdll["step_periods"],
        "mdll_ramp_lag_ps": mdll["ramp_lag_ps"],
    }


def main():
    parser = argparse.ArgumentParser(description="charge-pump loop in PLL mode and the sampled MDLL loop")
    parser.add_argument("parameters", help="model parameter file (wavrix_parameters.svh format)")
    parser.add_argument("--fref", type=float, help="reference frequency in Hz, FREF_HZ by default")
    parser.add_argument("--gain-spread", type=float, nargs="+", default=list(GAIN_SPREAD),
                        help="factors on Icp*Kv, from the measured spread")
    arguments = parser.parse_args()
    try:
        parameters = read_parameters(arguments.parameters)
        results = figures(parameters, arguments.fref, tuple(arguments.gain_spread))
    except ValueError as error:
        print(f"loop: {error}", file=sys.stderr)
        sys.exit(1)
    for name, value in results.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
