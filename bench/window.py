#!/usr/bin/env python3
import os
import re
import resource
import sys
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent))
import deck  # noqa: E402
import measure  # noqa: E402

TEMPERATURES = (-40, 125)
RELEASE = 2e-9
RUN_CYCLES = 44
RING_STEP = 0.02
# first guess of the ring supply for 16 * fref at -40 C, and its rise with temperature
RING_FIRST = {"tt": 0.445, "ss": 0.47, "ff": 0.42}
RING_SLOPE = 0.3e-3
ATTEMPTS = 3

# the ring, its taps and the select counter, copied from the top so that the bench follows it
KEPT = re.compile(r"(?i)^(xosc|xtap\d+|xtapearly|xtaplate|xselect)\s")
NETS = {"ref", "sel", "selb", "natural", "tape", "tapl", "div", "vr", "vref"} | {f"ph{k}" for k in range(15)}


def top_lines():
    text = (deck.ROOT / "spice" / "mdll.spice").read_text()
    lines = []
    for line in text.splitlines():
        words = line.split()
        if KEPT.match(line):
            lines.append(line)
        elif words and words[0].lower().startswith("c") and words[1].lower() in NETS:
            lines.append(line)
    if not any(line.lower().startswith("xselect") for line in lines):
        raise deck.BenchError("no select counter in spice/mdll.spice")
    return lines


def window_deck(env, temperature, ring, name):
    vdd = env["vdd"]
    header = re.sub(r"(?m)^\.temp .*$", f".temp {temperature}", env["header"])
    if f".temp {temperature}" not in header:
        raise deck.BenchError("the corner header sets no temperature")
    stop = RELEASE + RUN_CYCLES / (deck.CYCLES * env["fref"])
    high = " ".join(f"v(n{k})={ring if k in deck.RING_HIGH else 0:.4f}" for k in range(15))
    body = [
        "vvss vss 0 0",
        f"vvdd vdd 0 {vdd}",
        f"vring vr 0 {ring:.4f}",
        "rrail vr vref 1",
        f"vreference ref_source 0 {vdd}",
        "rreference ref_source ref 1k",
        f"vdiv div_en_source 0 {deck.ramp([(RELEASE, 1)], vdd)}",
        "rdiv div_en_source div_en 1k",
        f"vrepl repl_en_source 0 {vdd}",
        "rrepl repl_en_source repl_en 1k",
        *top_lines(),
        f".ic {high}",
    ]
    vectors = "v(n4) v(sel) v(selb) v(div)"
    text = "\n".join([f"* select window at {temperature} C", header, env["cells"], deck.levels(), "\n".join(body),
                      ".control", deck.transient(stop, env["step"], vectors, name), ".endc", ".end", ""])
    return name, text


def figures(env, name, ring):
    data = deck.table(env, name, ["v(n4)", "v(sel)", "v(selb)", "v(div)"])
    time, vdd = data["time"], env["vdd"]
    late = time > RELEASE
    natural = measure.crossings(time, data["v(n4)"], ring / 2, "rise")
    natural = natural[natural > RELEASE]
    opened = measure.crossings(time, data["v(sel)"], vdd / 2, "rise")
    opened = opened[opened > RELEASE]
    closed = measure.crossings(time, data["v(selb)"], vdd / 2, "rise")
    selected = measure.crossings(time, data["v(sel)"], vdd / 2, "fall")
    leads, lags = measure.window_margins(opened, closed, natural)
    _, sel_lags = measure.window_margins(opened, selected, natural)
    divided = measure.crossings(time[late], data["v(div)"][late], vdd / 2, "rise")
    if not leads.size <= divided.size <= opened.size:
        raise deck.BenchError(f"{name}: {divided.size} divider edges for {leads.size} windows")
    frequency = measure.frequency(natural, natural[2], natural.size - 3)
    return frequency, {"lead": leads.min(), "lag": lags.min(), "sel_lag": sel_lags.min()}


def at_target(env, temperature, ring):
    """Window figures at 16 * fref, interpolated between two ring supplies that straddle it or nearly so."""
    target = deck.CYCLES * env["fref"]
    for attempt in range(ATTEMPTS):
        supplies = [ring, ring + RING_STEP]
        names = [f"window_{temperature}_{attempt}_{k}" for k in range(2)]
        deck.runs(env, [window_deck(env, temperature, supply, name) for supply, name in zip(supplies, names)])
        (f_low, low), (f_high, high) = [figures(env, name, supply) for name, supply in zip(names, supplies)]
        if f_high <= f_low:
            raise deck.BenchError(f"the ring does not speed up with its supply at {temperature} C")
        share = (target - f_low) / (f_high - f_low)
        if -0.5 <= share <= 1.5:
            return {key: low[key] + share * (high[key] - low[key]) for key in low}, ring + share * RING_STEP
        ring += (share - 0.5) * RING_STEP
    raise deck.BenchError(f"{temperature} C: the ring did not reach {target / 1e9:.3f} GHz in {ATTEMPTS} attempts "
                          f"({f_low / 1e9:.3f} and {f_high / 1e9:.3f} GHz last)")


def main():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        env = deck.environment()
        corner = int(float(re.search(r"(?m)^\.temp (\S+)", env["header"]).group(1)))
        temperatures = sorted({corner, *TEMPERATURES})
        ring = RING_FIRST.get(os.environ.get("SIGNOFF_PROCESS", "").lower(), RING_FIRST["tt"]) + RING_SLOPE * (temperatures[0] + 40)
        rows, previous = {}, temperatures[0]
        for temperature in temperatures:
            rows[temperature], ring = at_target(env, temperature, ring + RING_SLOPE * (temperature - previous))
            previous = temperature
    except (deck.BenchError, ValueError, AttributeError) as error:
        deck.fail("window", str(error))
    for temperature, row in rows.items():
        tag = f"m{-temperature}c" if temperature < 0 else f"{temperature}c"
        for key, value in row.items():
            print(f"window_{key}_{tag}_ps = {value * 1e12:.1f}")
    print(f"window_lead_min_ps = {min(row['lead'] for row in rows.values()) * 1e12:.1f}")
    print(f"window_lag_min_ps = {min(row['lag'] for row in rows.values()) * 1e12:.1f}")
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_minutes = {(cpu.ru_utime - usage.ru_utime) / 60:.2f}")


if __name__ == "__main__":
    main()
