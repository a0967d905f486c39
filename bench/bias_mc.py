#!/usr/bin/env python3
import math
import re
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent))
import deck  # noqa: E402
import units  # noqa: E402

SEEDS = list(range(30))
SIGMA = 0.02
CELLS = ["biasref", "bandfingers", "vtoi"]
CODE = 256
SLOPE_STEP = 64

# codes read on every die: the fixed code, both sides of the two largest coarse transitions and of the
# largest fine transition
CODES = [CODE, 240, 496, 512, CODE + 7, CODE + 8]
TRANSITIONS = {"coarse_15_16": (1, 0), "coarse_31_32": (2, 3), "fine_7_8": (4, 5)}
WORKERS = 2

# the spread is a ratio of two runs that slow alike after VR's start-up bump, so the ring runs may still
# move by this much over their last eight cycles
TOLERANCE = 0.015


def offsets(seed):
    generator = numpy.random.default_rng(seed)
    while True:
        yield float(generator.normal(0.0, SIGMA))


def ring_currents(env, codes, ring, name):
    """Currents that one bias drives into VR held at the ring's level, one instance a code, VCTRL at VMID.

    The instances share their subcircuits, so in a seeded view they share every offset, as the codes of one
    die do.
    """
    lines = ["vdd vdd 0 {vdd}", f"vcontrol vctrl 0 {env['vdd'] / 2:.4f}"]
    for index, code in enumerate(codes):
        band = " ".join(f"band{index}_{bit}" for bit in reversed(range(deck.BAND_BITS)))
        lines += [f"iref{index} vdd iref{index} 10u", f"vring{index} vr{index} 0 {ring:.4f}",
                  f"xbias{index} iref{index} vctrl {band} vr{index} ibp{index} ibn{index} vmid{index} vdd 0 bias"]
        lines += [f"vband{index}_{bit} band{index}_{bit} 0 {env['vdd'] * ((code >> bit) & 1):.4f}" for bit in range(deck.BAND_BITS)]
    control = "option itl1=1000\nop\n" + "\n".join(f"print i(vring{index})" for index in range(len(codes)))
    return deck.deck(env, "\n".join(lines), control, "bias currents"), name, len(codes)


def read_currents(output, name, count):
    values = []
    for index in range(count):
        match = re.search(rf"(?m)^i\(vring{index}\) = (\S+)$", output)
        if not match:
            raise deck.BenchError(f"{name}: no VR current for instance {index} in the log")
        value = float(match.group(1))
        if not math.isfinite(value) or value <= 0:
            raise deck.BenchError(f"{name}: VR current {value} for instance {index}")
        values.append(value)
    return values


def currents(env, decks):
    """Run the operating points two at a time and read their currents in order."""
    values = []
    for first in range(0, len(decks), WORKERS):
        batch = decks[first:first + WORKERS]
        outputs = deck.runs(env, [(name, text) for text, name, _ in batch], deck.OPERATING_POINT_FAILURES)
        values += [read_currents(outputs[name], name, count) for _, name, count in batch]
    return values


def main():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        env = deck.environment()
        vmid = env["vdd"] / 2

        # nominal frequency and its slope against the bias current, two codes apart
        drifts = []
        with ThreadPoolExecutor(WORKERS) as pool:
            low = pool.submit(deck.ring_frequency, env, CODE, vmid, deck.RING_GUESS, TOLERANCE, drifts)
            high = pool.submit(deck.ring_frequency, env, CODE + SLOPE_STEP, vmid, deck.RING_GUESS, TOLERANCE, drifts)
            (f_low, ring_low), (f_high, ring_high) = low.result(), high.result()

        unit_view = {**env, "cells": units.split_units(env["cells"], CELLS)}
        decks = [ring_currents(env, [CODE], ring_low, "merged"), ring_currents(unit_view, CODES, ring_low, "units"),
                 ring_currents(unit_view, [CODE + SLOPE_STEP], ring_high, "units_high")]
        for seed in SEEDS:
            seeded = {**env, "cells": units.split_units(env["cells"], CELLS, offsets(seed))}
            decks.append(ring_currents(seeded, CODES, ring_low, f"seed_{seed}"))
        [merged], nominal, [nominal_high], *dies = currents(env, decks)
    except (deck.BenchError, ValueError) as error:
        deck.fail("bias_mc", str(error))

    slope = math.log(f_high / f_low) / math.log(nominal_high / nominal[0])
    if not 0 < slope < 2:
        deck.fail("bias_mc", f"frequency against bias current has a slope of {slope:.3f}")
    dies = numpy.array(dies)
    ratios = dies[:, 0] / nominal[0]
    spread = ratios ** slope - 1
    coarse = (nominal[3] - nominal[0]) / 16
    print(f"code = {CODE}")
    print(f"f_nominal_ghz = {f_low / 1e9:.4f}")
    print(f"vr_nominal_v = {ring_low:.4f}")
    print(f"drift_pct = {max(drifts) * 100:.3f}")
    print(f"current_nominal_ua = {nominal[0] * 1e6:.3f}")
    print(f"coarse_step_ua = {coarse * 1e6:.4f}")
    print(f"unit_view_error_pct = {abs(nominal[0] / merged - 1) * 100:.4f}")
    print(f"frequency_per_current = {slope:.4f}")
    print(f"current_sigma_pct = {numpy.std(ratios, ddof=1) * 100:.3f}")
    print(f"frequency_sigma_pct = {numpy.std(spread, ddof=1) * 100:.3f}")
    print(f"frequency_low_pct = {abs(min(spread.min(), 0)) * 100:.3f}")
    print(f"frequency_high_pct = {max(spread.max(), 0) * 100:.3f}")

    # steps in units of their nominal size, a negative one is a band that goes backwards
    for name, (lower, upper) in TRANSITIONS.items():
        size = coarse / 16 if name.startswith("fine") else coarse
        steps = (dies[:, upper] - dies[:, lower]) / size
        print(f"{name}_nominal = {(nominal[upper] - nominal[lower]) / size:.3f}")
        print(f"{name}_smallest = {steps.min():.3f}")
        print(f"{name}_reversed = {int(numpy.sum(steps <= 0))}")
    rows = ["seed,current_ua,frequency_ghz"] + [f"{seed},{die[0] * 1e6:.4f},{f_low * (1 + change) / 1e9:.5f}"
                                                 for seed, die, change in zip(SEEDS, dies, spread)]
    (env["folder"] / "bias_mc.csv").write_text("\n".join(rows) + "\n")
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_minutes = {(cpu.ru_utime - usage.ru_utime) / 60:.2f}")


if __name__ == "__main__":
    main()
