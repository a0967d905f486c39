#!/usr/bin/env python3
import argparse
import re
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent))
import deck  # noqa: E402
import measure  # noqa: E402
from deck import CONTROL, ROOT  # noqa: E402

TARGET = 4e9
FREQUENCY_STEPS = 50
TIMING_STEPS = 200
SIGMA = 0.02
SEEDS = range(1, 31)
TOLERANCE = 0.01

# cells whose every device takes its own offset: the array, the tap buffers and the PH loads
MATCHED = ("dcell", "repmux", "restorer", "tapbuf", "phload")
PARENTS = ("ccro", "mdll")
UNITS = ("dcell", "repmux")

# the band pick and the nominal run start from the bias operating point and wait for VR to settle;
# the seeds start from the nominal run's last state, so only the offsets' own transient is left
PICK_RUN = 12e-9
NOMINAL_RUN = 6e-9
SEED_RUN = 1.25e-9
READ_CYCLES = 1
PHASES = [f"ph{k}" for k in range(15)]

# the detector, pump, filter, window and counter are idle in a free-running ring with VCTRL held, so
# the bench leaves them out of its mdll to save time and holds SEL low itself; the tap buffers and the
# restorers keep their wire loads, and the counter's gates on them moved the nominal spacing by 0.03 ps
IDLE = ("pfd", "cp", "lf", "vcwin", "selcnt")
SUPPLY = deck.RING_SUPPLY


class Runner:
    def __init__(self, env, jobs):
        self.env = env
        self.jobs = jobs

    def run(self, decks):
        with ThreadPoolExecutor(max_workers=self.jobs) as pool:
            futures = [pool.submit(deck.run, self.env, text, name) for name, text in decks]
            return [future.result() for future in futures]


def blocks(text):
    """Subcircuit definitions of a netlist by lower-case name."""
    found = {}
    for match in re.finditer(r"(?ims)^\.subckt\s+(\S+).*?^\.ends\b[^\n]*", text):
        found[match.group(1).lower()] = match.group(0)
    return found


def mismatched(cells, levels, rng):
    """A copy of a matched cell for each of its instances, every device with its own drawn delvtrand,
    and the parent levels pointing at the copies."""
    definitions = blocks(cells)
    missing = [name for name in MATCHED if name not in definitions]
    if missing:
        raise deck.BenchError("the netlist lacks " + ", ".join(missing))
    copies, rewritten, drawn = [], {}, 0
    for parent in PARENTS:
        lines = []
        for line in levels[parent].splitlines():
            words = line.split()
            if words and words[0][0].lower() == "x" and words[-1].lower() in MATCHED:
                cell = words[-1].lower()
                name = f"{cell}_{len(copies)}"
                body = []
                for device in definitions[cell].splitlines():
                    if device[:1].lower() == "n":
                        device += f" delvtrand={rng.normal(0, SIGMA):.6f}"
                        drawn += 1
                    body.append(device)
                text = "\n".join(body)
                text = re.sub(rf"(?i)^(\.subckt\s+){cell}\b", rf"\g<1>{name}", text)
                copies.append(text)
                line = " ".join(words[:-1] + [name])
            lines.append(line)
        rewritten[parent] = "\n".join(lines)
    return "\n\n".join(copies), rewritten, drawn


def sizes():
    """The global parameters of spice/sizes.spice."""
    text = (ROOT / "spice" / "sizes.spice").read_text()
    return {name.lower(): value for line in text.splitlines() if line.lower().startswith(".param")
            for name, value in re.findall(r"(\w+)=(\S+)", line)}


def unit_view(cells, names, parameters):
    """The cells with every device of the named ones repeated as one-fin devices of the same total fins."""
    definitions = blocks(cells)
    for name in names:
        merged = definitions[name]
        lines = []
        for line in merged.splitlines():
            match = re.search(r"\bnfin=(\{(\w+)\}|\d+)", line)
            if line[:1].lower() != "n" or not match:
                lines.append(line)
                continue
            fins = int(parameters[match.group(2).lower()] if match.group(2) else match.group(1))
            words = line.split()
            for unit in range(fins):
                lines.append(" ".join([f"{words[0]}_{unit}"] + words[1:]).replace(match.group(0), "nfin=1"))
        cells = cells.replace(merged, "\n".join(lines))
    return cells


def level_texts():
    levels = {name: (ROOT / "spice" / f"{name}.spice").read_text() for name in deck.LEVELS}
    levels["mdll"] = without_idle(levels["mdll"])
    return levels


def idle_nets(text):
    """Nets of the mdll that only its idle blocks touch."""
    dropped, nets = set(), set()
    for line in text.splitlines():
        words = line.split()
        if words and words[0][0].lower() == "x":
            (dropped if words[-1].lower() in IDLE else nets).update(word.lower() for word in words[1:-1])
    return dropped - nets


def without_idle(text):
    """The mdll without its idle blocks and without the wire loads of nets that only they touched."""
    alone = idle_nets(text)
    lines = []
    for line in text.splitlines():
        words = line.split()
        if words and words[0][0].lower() == "x" and words[-1].lower() in IDLE:
            continue
        if words[:1] and words[0][0].lower() == "c" and len(words) > 2 and words[1].lower() in alone:
            continue
        lines.append(line)
    return "\n".join(lines)


def assemble(env, cells, levels, body, control, title):
    parts = [f"* {title}", env["header"], cells, *(levels[name] for name in deck.LEVELS), deck.DRIVER, body,
             ".control", control, ".endc", ".end", ""]
    return "\n".join(parts)


def transient(stop, start, steps, vectors, name, uic=True):
    save = f"save {vectors}\n" if vectors != "all" else ""
    return f"""{save}option klu
tran 0.5p {stop:.6e} {start:.6e} {1 / (TARGET * steps):.4e}{' uic' if uic else ''}
set wr_singlescale
set wr_vecnames
set numdgt=15
wrdata {name}.txt {vectors}"""


def bias_point(env, code, control, ring):
    """The bias operating point without the idle blocks' nodes, inner or top-level (such as REPL_ENB)."""
    alone = idle_nets((ROOT / "spice" / "mdll.spice").read_text())
    kept = []
    for point in deck.bias_start(env, code, control, ring).split():
        top = re.match(r"v\(xmdll\.([^.)]+)\)", point)
        if re.match(r"v\(xmdll\.x(pump|window)\.", point) or (top and top.group(1).lower() in alone):
            continue
        kept.append(point)
    return " ".join(kept)


def free_running(env, code, control, start):
    lines = [deck.top(env, code, "0", {}), f"vhold {CONTROL} 0 {control:.5f}"]
    if "selcnt" in IDLE:
        lines += ["vsel sel_source 0 0", "rsel sel_source xmdll.sel 1k", "vselb selb_source 0 {vdd}", "rselb selb_source xmdll.selb 1k"]
    return "\n".join(lines + [f".ic {start}"])


def frequency(env, data):
    """Frequency over the last eight cycles of PH0, which must have stopped moving."""
    edges = measure.crossings(data["time"], data[f"v({PHASES[0]})"], env["vdd"] / 2, "rise")
    if len(edges) < 12:
        raise deck.BenchError(f"the ring gave {len(edges)} rising edges at PH0")
    periods = numpy.diff(edges[-9:])
    early, late = numpy.mean(periods[:4]), numpy.mean(periods[4:])
    if abs(late / early - 1) > 1e-3:
        raise deck.BenchError(f"the ring's period still moves by {abs(late / early - 1) * 100:.2f} % over its last eight cycles")
    return 1 / numpy.mean(periods)


def pick_band(env, runner, levels):
    """Two codes at VMID and the code between them that gives TARGET, with VR interpolated likewise."""
    vmid = env["vdd"] / 2
    middle = 2 ** (deck.BAND_BITS - 1)
    codes = [middle, middle + 2 ** (deck.BAND_BITS - 3)]
    vectors = f"v({PHASES[0]}) v({SUPPLY})"
    decks = []
    for code in codes:
        start = f"{deck.ring_start(deck.RING_GUESS)} {bias_point(env, code, vmid, deck.RING_GUESS)}"
        body = free_running(env, code, vmid, start)
        name = f"pick_{code}"
        decks.append((name, assemble(env, env["cells"], levels, body, transient(PICK_RUN, 0, FREQUENCY_STEPS, vectors, name), "band pick")))
    runner.run(decks)
    points = []
    for code in codes:
        data = deck.table(env, f"pick_{code}", [f"v({PHASES[0]})", f"v({SUPPLY})"])
        points.append((code, frequency(env, data), float(data[f"v({SUPPLY})"][-1])))
    (code_low, f_low, ring_low), (code_high, f_high, ring_high) = points
    if f_high <= f_low:
        raise deck.BenchError("the band code has no positive gain")
    code = round(code_low + (TARGET - f_low) * (code_high - code_low) / (f_high - f_low))
    if not 0 <= code < 2 ** deck.BAND_BITS:
        raise deck.BenchError(f"no band code reaches {TARGET / 1e9:.3f} GHz (code {code} wanted)")
    ring = ring_low + (ring_high - ring_low) * (code - code_low) / (code_high - code_low)
    return code, ring, (f_high - f_low) / (code_high - code_low)


def state(path):
    """Node voltages at the last row of a wrdata table of all vectors, as initial conditions that the
    operating point holds.

    The tap buffers' inner nodes are left free, so that each self-biased stage starts at its own trip
    point: held at the nominal one, a stage with an offset took several cycles to recover through its
    bias resistor.
    """
    lines = path.read_text().splitlines()
    header, last = lines[0].split(), lines[-1].split()
    if len(header) != len(last):
        raise deck.BenchError(f"{path.name}: the last row has {len(last)} columns, the header {len(header)}")
    points = [f"v({name})={float(value):.6f}" for name, value in zip(header, last)
              if name != "time" and "#" not in name and name != CONTROL and not re.match(r"xmdll\.xtap\w*\.", name)]
    if "v(vdd)" not in " ".join(points) or len(points) < 100:
        raise deck.BenchError(f"{path.name}: the supply or most node voltages are missing")
    return " ".join(points)


def spacing(env, name, stop):
    """Worst spacing error of the 30 PH edges over the last READ_CYCLES cycles, and the period."""
    vectors = [f"v({node})" for node in PHASES]
    data = deck.table(env, name, vectors)
    level = env["vdd"] / 2
    edges = [measure.crossings(data["time"], data[vector], level, kind) for vector in vectors for kind in ("rise", "fall")]
    period = 1 / TARGET
    worst, periods = 0.0, []
    for cycle in range(READ_CYCLES):
        start = stop - (READ_CYCLES + 1.2 - cycle) * period
        error, measured = measure.phase_spacing(edges, start)
        worst = max(worst, error)
        periods.append(measured)
    return worst, float(numpy.mean(periods))


def nominal(env, runner, levels, code, ring):
    vmid = env["vdd"] / 2
    start = f"{deck.ring_start(ring)} {bias_point(env, code, vmid, ring)}"
    read = NOMINAL_RUN - (READ_CYCLES + 1.5) / TARGET
    control = transient(NOMINAL_RUN, read, TIMING_STEPS, "all", "nominal")
    runner.run([("nominal", assemble(env, env["cells"], levels, free_running(env, code, vmid, start), control, "nominal"))])
    error, period = spacing(env, "nominal", NOMINAL_RUN)
    return error, period, state(env["folder"] / "nominal.txt")


def seeds(env, runner, levels, code, start, count):
    vmid = env["vdd"] / 2
    vectors = " ".join(f"v({node})" for node in PHASES)
    read = SEED_RUN - (READ_CYCLES + 1.5) / TARGET
    decks, drawn = [], 0
    for seed in SEEDS[:count]:
        copies, rewritten, drawn = mismatched(env["cells"], levels, numpy.random.default_rng(seed))
        name = f"seed_{seed}"
        control = transient(SEED_RUN, read, TIMING_STEPS, vectors, name, uic=False)
        text = assemble(env, env["cells"] + "\n" + copies, {**levels, **rewritten}, free_running(env, code, vmid, start), control,
                        f"mismatch seed {seed}")
        decks.append((name, text))
    runner.run(decks)
    return [spacing(env, name, SEED_RUN) for name, _ in decks], drawn


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--seeds", type=int, default=len(SEEDS))
    parser.add_argument("--view", choices=("unit", "merged"), default="merged")
    arguments = parser.parse_args()
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        env = deck.environment()
        runner = Runner(env, arguments.jobs)
        levels = level_texts()
        finfets = measure.count_finfets(deck.netlist(env), "mdll")
        code, ring, slope = pick_band(env, runner, levels)
        if arguments.view == "unit":
            env = {**env, "cells": unit_view(env["cells"], UNITS, sizes())}
        error, period, start = nominal(env, runner, levels, code, ring)
        if abs(1 / (period * TARGET) - 1) > TOLERANCE:
            code = round(code + (TARGET - 1 / period) / slope)
            error, period, start = nominal(env, runner, levels, code, ring)
            if abs(1 / (period * TARGET) - 1) > TOLERANCE:
                raise deck.BenchError(f"code {code} gives {1e-9 / period:.4f} GHz, more than {TOLERANCE:.0%} off the target")
        results, drawn = seeds(env, runner, levels, code, start, arguments.seeds)
    except (deck.BenchError, ValueError) as failure:
        deck.fail("ccro_mc", str(failure))

    tq = period / 30
    errors = numpy.array([result[0] for result in results]) / tq
    print(f"band_code = {code}")
    print(f"ring_ghz = {1e-9 / period:.4f}")
    print(f"devices_drawn = {drawn}")
    print(f"spacing_err_nominal_tq = {error / tq:.4f}")
    print(f"spacing_err_nominal_ps = {error * 1e12:.3f}")
    for seed, value in zip(SEEDS, errors):
        print(f"spacing_err_seed{seed}_tq = {value:.4f}")
    print(f"spacing_err_median_tq = {numpy.median(errors):.4f}")
    print(f"spacing_err_tq = {numpy.max(errors):.4f}")
    print(f"spacing_err_ps = {numpy.max(errors) * tq * 1e12:.3f}")
    print(f"finfet_count = {finfets}")
    bench_netlist = "\n".join([env["cells"], *levels.values()])
    print(f"bench_devices = {measure.count_finfets(bench_netlist, 'mdll')}")
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_minutes = {(cpu.ru_utime - usage.ru_utime) / 60:.2f}")


if __name__ == "__main__":
    main()
