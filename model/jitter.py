#!/usr/bin/env python3
import argparse
import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import loop  # noqa: E402

BOLTZMANN = 1.380649e-23
F0 = 4.0e9
LOW = 1e4
HIGH = 1e8
POINTS = 400
NODES = 15
SOURCES = ("ring_thermal", "ring_flicker", "bias", "pump", "filter")
NEEDED = ("F0_HZ", "FREF_HZ", "BETA", "OFFSET_PS", "NODES", "KV_HZ_PER_V", "KI_HZ_PER_A", "VR_POLE_HZ",
          "ICP_A", "GEAR", "R_OHM", "C1_F", "C2_F", "PUMP_SHARE", "TEMPERATURE_C")


# tables

def read_noise(path, columns):
    """Noise densities (A/sqrt(Hz)) of an ngspice .noise wrdata table by vector name, plus "frequency"."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise ValueError(f"{path}: empty file")
    header = [name.lower() for name in lines[0].split()]
    if not header or header[0] != "frequency":
        raise ValueError(f"{path}: first column is not frequency (header {lines[0].strip()!r})")
    missing = [name for name in columns if name.lower() not in header]
    if missing:
        raise ValueError(f"{path}: no column {', '.join(missing)}")
    if len(lines) < 3:
        raise ValueError(f"{path}: fewer than two data rows")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        cells = line.split()
        if len(cells) != len(header):
            raise ValueError(f"{path}:{number}: {len(cells)} columns, header has {len(header)}")
        try:
            rows.append([float(cell) for cell in cells])
        except ValueError:
            raise ValueError(f"{path}:{number}: non-numeric cell in {line.strip()!r}") from None
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise ValueError(f"{path}: NaN or infinite value")
    if np.any(table < 0):
        raise ValueError(f"{path}: negative noise density or frequency")
    frequency = table[:, 0]
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise ValueError(f"{path}: frequency does not rise from above zero")
    result = {"frequency": frequency}
    for name in columns:
        result[name] = table[:, header.index(name.lower())]
    return result


def read_parameters(path):
    return loop.read_parameters(path, NEEDED)


def read_numbers(path, least, what):
    """The rows of a whitespace table below its header line, at least least of them, all finite."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    try:
        table = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as error:
        raise ValueError(f"{path}: {error}") from None
    if table.shape[0] < least or not np.all(np.isfinite(table)):
        raise ValueError(f"{path}: need {least} finite rows of {what} or more")
    return table


def read_isf(path):
    """Phase (cycles) and h (s/C) of each kick, from a two-column table with a header."""
    table = read_numbers(path, 8, "kicks")
    if table.shape[1] != 2:
        raise ValueError(f"{path}: need phase and h columns")
    phase, isf = table[:, 0] % 1.0, table[:, 1]
    order = np.argsort(phase)
    return phase[order], isf[order]


def on_grid(phase, values, grid):
    """Periodic linear interpolation of values at phase (cycles) onto grid."""
    phase, values = np.asarray(phase, dtype=float), np.asarray(values, dtype=float)
    order = np.argsort(phase)
    phase, values = phase[order], values[order]
    return np.interp(grid, np.concatenate((phase - 1, phase, phase + 1)), np.tile(values, 3))


# free-running ring, one-sided Sphi in rad^2/Hz

def ring_white(frequency, f0, isf, white, nodes=NODES):
    """Cyclostationary white current noise white(x) (A^2/Hz) at every node, through the ISF isf(x) (s/C)."""
    return nodes * f0 ** 2 * np.mean(np.asarray(isf) ** 2 * np.asarray(white)) / np.asarray(frequency) ** 2


def ring_flicker(frequency, f0, isf, flicker, nodes=NODES):
    """Flicker through the DC part of the effective ISF: flicker[x, f] in A^2/Hz at each phase and frequency."""
    effective = np.mean(np.asarray(isf)[:, None] * np.sqrt(np.asarray(flicker)), axis=0)
    return nodes * f0 ** 2 * effective ** 2 / np.asarray(frequency) ** 2


def frequency_modulation(frequency, gain, density):
    """Sphi of a frequency deviation gain * n(t), with n's one-sided PSD density."""
    return gain ** 2 * np.asarray(density) / np.asarray(frequency) ** 2


def filter_impedance(frequency, resistance, c1, c2):
    s = 2j * math.pi * np.asarray(frequency)
    return loop.impedance(s, resistance, c1, c2)


def resistor_at_control(frequency, resistance, c1, c2, celsius):
    """4kTR of the filter's resistor at VCTRL, divided by C1 and C2 (V^2/Hz)."""
    s = 2j * math.pi * np.asarray(frequency)
    divider = (1 / (s * c2)) / (resistance + 1 / (s * c1) + 1 / (s * c2))
    return 4 * BOLTZMANN * (celsius + 273.15) * resistance * np.abs(divider) ** 2


# injection

def injection_shaping(frequency, beta, fref):
    """|1 - z^-1|^2 / |1 - (1 - beta) z^-1|^2, the replacement's error transfer on the free ring's phase."""
    z = np.exp(2j * math.pi * np.asarray(frequency) / fref)
    return np.abs(1 - 1 / z) ** 2 / np.abs(1 - (1 - beta) / z) ** 2


def loop_shaping(frequency, beta, fref, gains):
    """The same with the pump's proportional and integral paths of MDLL mode, as model/loop.py has them."""
    matrix = loop.mdll_matrix(beta, gains["p"], gains["g"], gains["q"], gains["a"])
    shaping = []
    for value in np.asarray(frequency, dtype=float):
        z = np.exp(2j * math.pi * value / fref)
        error = np.linalg.solve(z * np.eye(3) - matrix, np.array([1.0, 0.0, 0.0]))[0]
        shaping.append(abs((z - 1) * error) ** 2)
    return np.array(shaping)


def pll_shaping(frequency, icp, kv, resistance, c1, c2, fref):
    """|1 / (1 + G)|^2, the charge-pump PLL's error transfer on the free ring's phase, with no replacement."""
    return np.array([abs(1 / (1 + loop.open_loop(value, icp, kv, resistance, c1, c2, fref))) ** 2
                     for value in np.asarray(frequency, dtype=float)])


# integration

def integrate(frequency, density, low=LOW, high=HIGH):
    """Integral of density from low to high, exact for a power law between neighbouring points."""
    frequency, density = np.asarray(frequency, dtype=float), np.asarray(density, dtype=float)
    if frequency[0] > low * (1 + 1e-9) or frequency[-1] < high * (1 - 1e-9):
        raise ValueError(f"the spectrum covers {frequency[0]:g} to {frequency[-1]:g} Hz, not {low:g} to {high:g} Hz")
    if np.any(density <= 0):
        raise ValueError("the spectrum holds a value at or below zero")
    total = 0.0
    for start, stop, first, last in zip(frequency[:-1], frequency[1:], density[:-1], density[1:]):
        slope = math.log(last / first) / math.log(stop / start)
        begin, end = max(start, low), min(stop, high)
        if end <= begin:
            continue
        value = first * (begin / start) ** slope
        if abs(slope + 1) < 1e-9:
            total += value * begin * math.log(end / begin)
        else:
            total += value * begin / (slope + 1) * ((end / begin) ** (slope + 1) - 1)
    return total


def rms_jitter(frequency, sphi, f0=F0, low=LOW, high=HIGH):
    return math.sqrt(integrate(frequency, sphi, low, high)) / (2 * math.pi * f0)


def dbc(sphi):
    """L(f) in dBc/Hz from a one-sided Sphi."""
    return 10 * math.log10(sphi / 2)


# budget

def sources(parameters, isf, cell, bias, pump, frequency):
    """Free-running Sphi of each source on frequency.

    isf is (phase, h); cell maps each device group to (phase, white[x], flicker[x, f]) on the grid of
    frequency; bias and pump are one-sided PSDs (A^2/Hz) on frequency.
    """
    f0 = parameters["F0_HZ"]
    nodes = int(parameters["NODES"])
    grid = np.linspace(0, 1, 256, endpoint=False)
    h = on_grid(*isf, grid)
    thermal = np.zeros_like(frequency)
    flicker = np.zeros_like(frequency)
    for phase, white, flicker_density in cell.values():
        thermal += ring_white(frequency, f0, h, on_grid(phase, white, grid), nodes)
        on_phases = np.array([on_grid(phase, column, grid) for column in np.asarray(flicker_density).T]).T
        flicker += ring_flicker(frequency, f0, h, on_phases, nodes)

    # VR is fed through the ring's own resistance against the bias's decoupling
    vr = 1 / np.abs(1 + 1j * frequency / parameters["VR_POLE_HZ"]) ** 2
    resistance = parameters["R_OHM"] / parameters["GEAR"]
    impedance = np.abs(filter_impedance(frequency, resistance, parameters["C1_F"], parameters["C2_F"])) ** 2
    return {
        "ring_thermal": thermal,
        "ring_flicker": flicker,
        "bias": frequency_modulation(frequency, parameters["KI_HZ_PER_A"], bias * vr),
        "pump": frequency_modulation(frequency, parameters["KV_HZ_PER_V"], pump * parameters["PUMP_SHARE"] * impedance),
        "filter": frequency_modulation(frequency, parameters["KV_HZ_PER_V"],
                                       resistor_at_control(frequency, resistance, parameters["C1_F"], parameters["C2_F"],
                                                           parameters["TEMPERATURE_C"])),
    }


def budget(parameters, isf, cell, bias, pump, frequency):
    """Free and injected Sphi by source, each source's and the total's rms jitter, and the offset's pattern."""
    f0, fref, beta = parameters["F0_HZ"], parameters["FREF_HZ"], parameters["BETA"]
    free = sources(parameters, isf, cell, bias, pump, frequency)
    free["total"] = sum(free[name] for name in SOURCES)
    gains = loop.mdll_gains(parameters["ICP_A"], parameters["KV_HZ_PER_V"], parameters["R_OHM"], parameters["C1_F"],
                            parameters["C2_F"], f0, fref, parameters["GEAR"])
    shaping = loop_shaping(frequency, beta, fref, gains)
    locked = {name: values * shaping for name, values in free.items()}
    jitter = {name: rms_jitter(frequency, locked[name], f0) for name in (*SOURCES, "total")}

    # PLL-only mode: the low gear's pump and whole R, and no replacement
    # The low gear carries 1/GEAR of the pump's current, and its noise power is taken to scale with it.
    gear, r, c1, c2 = parameters["GEAR"], parameters["R_OHM"], parameters["C1_F"], parameters["C2_F"]
    low_gear = {**parameters, "GEAR": 1.0}
    plain = sources(low_gear, isf, cell, bias, pump / gear, frequency)
    plain_total = sum(plain[name] for name in SOURCES)
    plain_shaping = pll_shaping(frequency, parameters["ICP_A"], parameters["KV_HZ_PER_V"], r, c1, c2, fref)
    jitter["pll_only"] = rms_jitter(frequency, plain_total * plain_shaping, f0)
    at_megahertz = float(np.exp(np.interp(math.log(1e6), np.log(frequency), np.log(free["total"]))))
    return {"free": free, "locked": locked, "shaping": shaping, "jitter": jitter, "gains": gains,
            "free_dbc_1mhz": dbc(at_megahertz),
            "offset_pp": abs(beta * parameters["OFFSET_PS"] * 1e-12)}


def write_table(path, frequency, result):
    names = [f"free_{name}" for name in (*SOURCES, "total")] + [f"locked_{name}" for name in (*SOURCES, "total")]
    columns = [result["free"][name] for name in (*SOURCES, "total")] + [result["locked"][name] for name in (*SOURCES, "total")]
    lines = [" ".join(["frequency", *names])]
    for k, value in enumerate(frequency):
        lines.append(" ".join(f"{number:.6e}" for number in [value, *(column[k] for column in columns)]))
    Path(path).write_text("\n".join(lines) + "\n")


def figures(result):
    values = {"jitter_ps": result["jitter"]["total"] * 1e12}
    values.update({f"jitter_ps_{name}": result["jitter"][name] * 1e12 for name in SOURCES})
    values["jitter_ps_pll_only"] = result["jitter"]["pll_only"] * 1e12
    values.update({"ring_phase_noise_dbc_1mhz": result["free_dbc_1mhz"],
                   "jitter_offset_pp_ps": result["offset_pp"] * 1e12})
    return values


# the run's folder

def analysis_grid():
    return np.logspace(math.log10(LOW), math.log10(HIGH), POINTS)


def from_folder(folder):
    """The budget from the tables that the blocks testbench leaves in its run's folder."""
    folder = Path(folder)
    parameters = read_parameters(folder / "jitter_parameters.svh")
    isf = read_isf(folder / "isf.txt")
    frequency = analysis_grid()
    groups = read_groups(folder / "cell_groups.txt")
    points = read_points(folder / "cell_points.txt")
    cell = {}
    for group, devices in groups.items():
        white, flicker = [], []
        for index in range(len(points)):
            table = read_noise(folder / f"cell_noise_{index}.txt", [f"onoise_{device}{part}" for device in devices for part in ("", "_1overf")])
            total = sum(table[f"onoise_{device}"] ** 2 for device in devices)
            slow = sum(table[f"onoise_{device}_1overf"] ** 2 for device in devices)
            white.append(white_level(table["frequency"], total - slow, parameters["F0_HZ"]))
            flicker.append(on_spectrum(table["frequency"], slow, frequency))
        cell[group] = (points, np.array(white), np.array(flicker))
    bias = on_spectrum_table(folder / "bias_noise.txt", frequency)
    pump = on_spectrum_table(folder / "pump_noise.txt", frequency)
    return parameters, isf, cell, bias, pump, frequency


def read_groups(path):
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    groups = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if len(words) < 2:
            raise ValueError(f"{path}:{number}: a group needs a name and its devices")
        groups[words[0]] = words[1:]
    if not groups:
        raise ValueError(f"{path}: no device groups")
    return groups


def read_points(path):
    return read_numbers(path, 8, "bias points")[:, 0]


def white_level(frequency, density, f0):
    """The median of the white part between f0/10 and f0, where it folds down from the carrier."""
    inside = (frequency >= f0 / 10) & (frequency <= f0)
    if np.count_nonzero(inside) < 3:
        raise ValueError(f"the noise table has fewer than three points between {f0 / 10:g} and {f0:g} Hz")
    return float(np.median(np.clip(density[inside], 0, None)))


def on_spectrum(frequency, density, grid):
    """density (A^2/Hz) interpolated log-log onto grid, which it must cover."""
    if frequency[0] > grid[0] * (1 + 1e-9) or frequency[-1] < grid[-1] * (1 - 1e-9):
        raise ValueError(f"the noise table covers {frequency[0]:g} to {frequency[-1]:g} Hz, not the analysis band")
    floor = np.max(density) * 1e-30
    return np.exp(np.interp(np.log(grid), np.log(frequency), np.log(np.clip(density, floor, None))))


def on_spectrum_table(path, grid):
    table = read_noise(path, ["onoise_spectrum"])
    if np.all(table["onoise_spectrum"] == 0):
        raise ValueError(f"{path}: the output noise is zero everywhere")
    return on_spectrum(table["frequency"], table["onoise_spectrum"] ** 2, grid)


def main():
    parser = argparse.ArgumentParser(description="jitter budget from the blocks testbench's noise tables and ISF")
    parser.add_argument("folder", help="the blocks testbench's run folder")
    arguments = parser.parse_args()
    try:
        inputs = from_folder(arguments.folder)
        result = budget(*inputs)
        write_table(Path(arguments.folder) / "phase_noise.txt", inputs[-1], result)
    except ValueError as error:
        print(f"jitter: {error}", file=sys.stderr)
        sys.exit(1)
    for name, value in figures(result).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
