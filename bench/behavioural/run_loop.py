#!/usr/bin/env python3
import argparse
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent))

import measure  # noqa: E402

CYCLES = 16
LOCK_LIMIT = 10e-12
LOCK_PERIODS = 16
SETTLE_TOLERANCE = 1e-12
FAILURES = ("timestep too small", "aborted", "error", "singular matrix")
VECTORS = ["v(ref)", "v(a)", "v(out)", "v(sel)", "v(fb)", "v(up)", "v(dn)", "v(vctrl)"]


def write_deck(run_dir, settings):
    text = (HERE / "loop.spice").read_text()
    for name, value in settings.items():
        text, count = re.subn(rf"(\s{name}=)\S+", rf"\g<1>{value}", text, count=1)
        if count != 1:
            raise ValueError(f"parameter {name} not found in loop.spice")

    # absolute include paths, because the deck runs from the run folder
    def absolute(match):
        return f".include {(HERE / match.group(1)).resolve()}"
    text = re.sub(r"^\.include\s+(\S+)", absolute, text, flags=re.MULTILINE)

    (run_dir / ".spiceinit").write_text("set num_threads=1\n")
    deck = run_dir / "loop.spice"
    deck.write_text(text)
    return deck


def simulate(run_dir, deck):
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=run_dir, capture_output=True, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    log = result.stdout + result.stderr
    (run_dir / "loop.log").write_text(log)
    if result.returncode != 0:
        raise RuntimeError(f"ngspice exited with {result.returncode}, see {run_dir / 'loop.log'}")
    for line in log.lower().splitlines():
        if any(word in line for word in FAILURES):
            raise RuntimeError(f"ngspice reported {line.strip()!r}, see {run_dir / 'loop.log'}")
    return (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)


def edges(table, vdd, fref):
    time = table["time"]
    level = vdd / 2
    period = 1 / fref
    reference = measure.crossings(time, table["v(ref)"], level, "rise")
    return {
        "reference": reference[reference < time[-1] - period / 2],
        "natural": measure.crossings(time, table["v(a)"], level, "rise"),
        "out_rise": measure.crossings(time, table["v(out)"], level, "rise"),
        "out_fall": measure.crossings(time, table["v(out)"], level, "fall"),
    }


def evaluate(edge, errors, counts, fref):
    period = 1 / fref
    ring_period = period / CYCLES
    reference = edge["reference"]
    out_rise = edge["out_rise"]
    locked = measure.lock_judgement(errors, counts, CYCLES, LOCK_LIMIT, LOCK_PERIODS)
    settled = measure.settling_time(reference, errors, SETTLE_TOLERANCE)

    window = reference[-(LOCK_PERIODS + 1):]
    return {
        "lock": locked,
        "settling_ns": (settled - reference[0]) * 1e9,
        "settling_periods": int(round((settled - reference[0]) / period)),
        "final_error_ps": errors[-LOCK_PERIODS:].mean() * 1e12,
        "worst_error_last_ps": np.abs(errors[-LOCK_PERIODS:]).max() * 1e12,
        "offset_period_ps": measure.replaced_period_offset(out_rise, window, CYCLES).mean() * 1e12,
        "offset_direct_ps": measure.direct_offset(out_rise, edge["natural"], window, CYCLES).mean() * 1e12,
        "spur_dbc": measure.spur_dbc(out_rise, window, CYCLES, CYCLES * fref),
        "half_cycle_error_ps": measure.half_cycle_error(out_rise, edge["out_fall"], window, ring_period) * 1e12,
    }


def main():
    parser = argparse.ArgumentParser(description="settle the behavioural loop and judge lock")
    parser.add_argument("--run-dir", type=Path, required=True)
    parser.add_argument("--band", type=int, default=128)
    parser.add_argument("--preset", type=float, default=0.35, help="VCTRL preset in volts")
    parser.add_argument("--error", type=float, default=10e-12, help="initial phase error in seconds")
    parser.add_argument("--periods", type=int, default=40)
    parser.add_argument("--vdd", type=float, default=0.7)
    parser.add_argument("--fref", type=float, default=250e6)
    arguments = parser.parse_args()

    arguments.run_dir.mkdir(parents=True, exist_ok=True)
    settings = {
        "vdd": arguments.vdd,
        "fref": arguments.fref,
        "band": arguments.band,
        "vpreset": arguments.preset,
        "error0": arguments.error,
        "periods": arguments.periods,
    }
    deck = write_deck(arguments.run_dir, settings)
    cpu = simulate(arguments.run_dir, deck)
    table = measure.read_table(arguments.run_dir / "loop.txt", VECTORS)
    edge = edges(table, arguments.vdd, arguments.fref)
    errors = measure.phase_errors(edge["reference"], edge["natural"])
    counts = measure.edges_per_period(edge["reference"], edge["out_rise"], shift=0.5 / (CYCLES * arguments.fref))
    control = np.interp(edge["reference"] + 0.5 / arguments.fref, table["time"], table["v(vctrl)"])

    print(f"{'k':>3} {'t_ref_ns':>9} {'e_k_ps':>8} {'cycles':>6} {'vctrl_v':>8}")
    for k, t_reference in enumerate(edge["reference"]):
        cycles = str(counts[k]) if k < counts.size else "-"
        print(f"{k:3d} {t_reference * 1e9:9.3f} {errors[k] * 1e12:8.3f} {cycles:>6} {control[k]:8.5f}")
    print(f"cpu_s = {cpu:.4g}")

    figures = evaluate(edge, errors, counts, arguments.fref)
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    return 0 if figures["lock"] == 1 else 1


if __name__ == "__main__":
    sys.exit(main())
