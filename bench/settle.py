#!/usr/bin/env python3
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402

ROOT = Path.cwd()
LEVELS = ["ccro", "selcnt", "pfd", "bias", "lf", "mdll"]
BAND_BITS = 8
CYCLES = 16
SETTLE_PERIODS = 24
HELD_PERIODS = 16
LOCK_LIMIT = 10e-12
START_ERROR = -10e-12
SETTLE_TOLERANCE = 1e-12
MAX_STEP = 1e-12
EDGE = 20e-12
START = 6e-9
KV_STEP = 0.05

# probed nets of the top
OUT = "xmdll.n0"
NATURAL = "xmdll.n4"
REPLACING = "xmdll.xosc.b"
REFERENCE = "xmdll.refr"
FEEDBACK = "xmdll.div"
CONTROL = "xmdll.vctrl"
FILTER_ZERO = "xmdll.xfilter.zero"
RING_SUPPLY = "xmdll.vr"

# the array starts in its own mode from one state of the 15 nodes, since its operating point is metastable
RING_HIGH = [1, 3, 6, 8, 11, 13, 14]
RING_GUESS = 0.43
RING_RUN = 14e-9
FIRST_CODE = 128
SECOND_CODE_STEP = 32


def ring_start(ring):
    return " ".join(f"v(xmdll.n{k})={ring if k in RING_HIGH else 0:.4f}" for k in range(15)) + f" v({RING_SUPPLY})={ring:.4f}"


def fail(message):
    print(f"settle: {message}", file=sys.stderr)
    sys.exit(1)


def environment():
    needed = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"]
    missing = [name for name in needed if not os.environ.get(name)]
    if missing:
        fail("missing " + ", ".join(missing))
    folder = Path(os.environ["SIGNOFF_DIR"])
    folder.mkdir(parents=True, exist_ok=True)
    return {
        "header": Path(os.environ["SIGNOFF_HEADER"]).read_text(),
        "cells": Path(os.environ["SIGNOFF_NETLIST"]).read_text(),
        "folder": folder,
        "vdd": float(os.environ["SIGNOFF_VDD"]),
        "fref": float(os.environ.get("SIGNOFF_FREF", "250e6")),
    }


def levels():
    return "\n".join(f".include {ROOT / 'spice' / (name + '.spice')}" for name in LEVELS)


# transistors of the kit's INVx2 cell, without its layout parasitics
DRIVER = """.subckt refdriver A Y VDD VSS
N1 Y A VSS VSS nmos_rvt l=20n nfin=3
N2 Y A VSS VSS nmos_rvt l=20n nfin=3
N3 Y A VDD VDD pmos_rvt l=20n nfin=3
N4 Y A VDD VDD pmos_rvt l=20n nfin=3
.ends"""


def ramp(points, vdd):
    """A PWL of logic levels from (time, level) pairs, each change a 20 ps edge."""
    words, level = ["0", "0"], 0
    for time, value in points:
        words += [f"{time:.6e}", f"{level * vdd:.4f}", f"{time + EDGE:.6e}", f"{value * vdd:.4f}"]
        level = value
    return "pwl(" + " ".join(words) + ")"


def reference_wave(first, period, count, vdd):
    points = []
    for k in range(count):
        rise = first + k * period
        points += [(rise, 1), (rise + period / 2, 0)]
    return ramp(points, vdd)


def top(env, code, reference, enable, precharge, pump):
    vdd = env["vdd"]
    ports = " ".join(f"ph{k}" for k in range(15))
    band = " ".join(f"band{bit}" for bit in reversed(range(BAND_BITS)))
    lines = [
        "vdd vdd 0 {vdd}",
        "iref vdd iref 10u",
        f"xmdll vdd 0 ref_in iref {ports} {band} cp_en vc_pre div_en el inwin vc_hi vc_lo mdll",
        f"vref ref_source 0 {reference}",
        "xdrive1 ref_source ref_mid vdd 0 refdriver",
        "xdrive2 ref_mid ref_in vdd 0 refdriver",
        "cref ref_in 0 {2f*wire}",
    ]

    # bench controls through a real source impedance
    for bit in range(BAND_BITS):
        lines.append(f"vband{bit} band{bit}_source 0 {vdd * ((code >> bit) & 1):.4f}")
        lines.append(f"rband{bit} band{bit}_source band{bit} 1k")
    for name, wave in (("div_en", enable), ("vc_pre", precharge), ("cp_en", pump)):
        lines.append(f"v{name} {name}_source 0 {ramp(wave, vdd)}")
        lines.append(f"r{name} {name}_source {name} 1k")
    return "\n".join(lines)


def deck(env, body, control, title):
    return "\n".join([f"* {title}", env["header"], env["cells"], levels(), DRIVER, body, ".control", control, ".endc", ".end", ""])


def run(text, name, env):
    folder = env["folder"]
    path = folder / f"{name}.sp"
    path.write_text(text)
    log = folder / f"{name}.log"
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    log.write_text(done.stdout + done.stderr)
    output = log.read_text()
    for pattern in (r"Timestep too small", r"aborted", r"(?m)^\s*Error", r"error:", r"Undefined parameter", r"IC on non-existent node"):
        if re.search(pattern, output):
            fail(f"ngspice run {name} failed ({pattern}); see {log}")
    if done.returncode:
        fail(f"ngspice run {name} exited with {done.returncode}; see {log}")
    return output


def table(env, name, vectors):
    path = env["folder"] / f"{name}.txt"
    try:
        return measure.read_table(path, vectors)
    except ValueError as error:
        fail(f"{name}: {error}")


def bias_start(env, code, control, ring):
    """Operating point of the bias, pump and window at the given code and control voltage, as initial conditions.

    The whole loop has no operating point that ngspice can find (the ring's is metastable), and from rest
    the bias's decoupling takes tens of ns to charge, so the loop starts from this point with uic.
    """
    name = f"start_{code}_{round(control * 1000)}"
    band = " ".join(f"band{bit}" for bit in reversed(range(BAND_BITS)))
    lines = ["vdd vdd 0 {vdd}", "iref vdd iref 10u", f"vring vr 0 {ring:.4f}", f"vcontrol vctrl 0 {control:.5f}",
             f"xbias iref vctrl {band} vr ibp ibn vmid vdd 0 bias",
             "xpump 0 vdd 0 vdd 0 0 vmid ibp ibn vctrl vdd 0 cp",
             "xwindow vctrl 0 vc_hi vc_lo vdd 0 vcwin"]
    lines += [f"vband{bit} band{bit} 0 {env['vdd'] * ((code >> bit) & 1):.4f}" for bit in range(BAND_BITS)]
    output = run(deck(env, "\n".join(lines), "op\nprint all", "bias operating point"), name, env)
    points = []
    for node, value in re.findall(r"(?m)^([\w.]+) = (\S+)$", output):
        if node in ("vdd", "vr", "vctrl", "iref") or node.startswith("band") or node.startswith("vc_"):
            continue
        if "." in node:
            block, rest = node.split(".", 1)
            node = {"xbias": "xmdll.xbias.", "xpump": "xmdll.xpump.", "xwindow": "xmdll.xwindow."}[block] + rest
        else:
            node = "xmdll." + node
        points.append(f"v({node})={float(value):.5f}")
    if not points:
        fail(f"{name}: no operating point")

    # uic sets a capacitor to VDD from both of its nodes, so VDD must be given too
    return " ".join(points + [f"v(vdd)={env['vdd']}"])


def ring_frequency(env, code, control, ring):
    """The free-running ring at a held control voltage: frequency of its last eight cycles, and VR at the end.

    VR starts from a guess and settles with a time constant of about 1.5 ns, so the run lasts 14 ns.
    """
    name = f"band_{code}_{round(control * 1000)}"
    body = top(env, code, "0", [], [], []) + f"\nvhold {CONTROL} 0 {control:.4f}\n.ic {ring_start(ring)} {bias_start(env, code, control, ring)}"
    vectors = f"v({OUT}) v({RING_SUPPLY})"
    control_lines = f"""save {vectors}
tran 0.5p {RING_RUN:.3e} 0 {MAX_STEP} uic
set wr_singlescale
set wr_vecnames
set numdgt=15
wrdata {name}.txt {vectors}"""
    run(deck(env, body, control_lines, "ring frequency"), name, env)
    data = table(env, name, [f"v({OUT})", f"v({RING_SUPPLY})"])
    edges = measure.crossings(data["time"], data[f"v({OUT})"], env["vdd"] / 4, "rise")
    if len(edges) < 24:
        fail(f"{name}: the ring gave {len(edges)} rising edges in {RING_RUN * 1e9:.0f} ns")
    periods = numpy.diff(edges[-9:])
    early, late = numpy.mean(periods[:4]), numpy.mean(periods[4:])
    if abs(late / early - 1) > 1e-3:
        fail(f"{name}: the ring's period still moves by {abs(late / early - 1) * 100:.2f} % over its last eight cycles")
    return 1 / numpy.mean(periods), float(data[f"v({RING_SUPPLY})"][-1])


def pick_band(env):
    """Measure the ring at VCTRL = VMID for two codes, interpolate to the target, then read the gain there."""
    target = CYCLES * env["fref"]
    vmid = env["vdd"] / 2
    f_first, ring_first = ring_frequency(env, FIRST_CODE, vmid, RING_GUESS)
    second = FIRST_CODE + (SECOND_CODE_STEP if f_first < target else -SECOND_CODE_STEP)
    f_second, ring_second = ring_frequency(env, second, vmid, ring_first)
    slope = (f_second - f_first) / (second - FIRST_CODE)
    if slope <= 0:
        fail("the band code has no positive gain")
    code = round(FIRST_CODE + (target - f_first) / slope)
    if not 0 <= code < 2 ** BAND_BITS:
        fail(f"no band code reaches {target / 1e9:.3f} GHz (code {code} wanted)")
    ring = ring_first + (ring_second - ring_first) * (code - FIRST_CODE) / (second - FIRST_CODE)
    f_code, ring = ring_frequency(env, code, vmid, ring)
    gain = (ring_frequency(env, code, vmid + KV_STEP, ring)[0] - f_code) / KV_STEP
    if gain <= 0:
        fail("the control voltage has no positive gain")
    return code, vmid + (target - f_code) / gain, gain, ring


def loop_deck(env, code, preset, ring, first_reference, periods, stop, saves, name):
    """The whole loop from preset codes and voltages: the divider is released at START, the pump closes at the first reference edge."""
    vdd, period = env["vdd"], 1 / env["fref"]
    reference = reference_wave(first_reference, period, periods, vdd) if first_reference else "0"
    body = top(env, code, reference, [(START, 1)], [], [(first_reference - period / 4, 1)] if first_reference else [])
    body += f"\n.ic v({CONTROL})={preset:.5f} v({FILTER_ZERO})={preset:.5f} {ring_start(ring)} {bias_start(env, code, preset, ring)}"
    vectors = " ".join(saves)
    control = f"""save {vectors}
option klu
tran 0.5p {stop:.6e} 0 {MAX_STEP} uic
set wr_singlescale
set wr_vecnames
set numdgt=15
wrdata {name}.txt {vectors}"""
    return deck(env, body, control, "settle")


def main():
    global MAX_STEP
    if len(sys.argv) == 3 and sys.argv[1] == "--step-ps":
        MAX_STEP = float(sys.argv[2]) * 1e-12
    elif len(sys.argv) != 1:
        fail("usage: settle.py [--step-ps PS]")
    env = environment()
    vdd, period = env["vdd"], 1 / env["fref"]
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)

    code, preset, gain, ring = pick_band(env)

    # natural edge of the first window, then the reference path's delay
    edges = [f"v({NATURAL})", f"v({REPLACING})", f"v({OUT})"]
    stop = START + (CYCLES + 3) / (CYCLES * env["fref"])
    run(loop_deck(env, code, preset, ring, None, 0, stop, edges + ["v(xmdll.sel)"], "window"), "window", env)
    data = table(env, "window", edges + ["v(xmdll.sel)"])
    opened = measure.crossings(data["time"], data["v(xmdll.sel)"], vdd / 2, "rise")
    natural = measure.crossings(data["time"], data[f"v({NATURAL})"], vdd / 4, "rise")
    if not len(opened):
        fail("the select counter opened no window")
    inside = natural[natural > opened[0]]
    if not len(inside):
        fail("no natural edge followed the first window")
    window_lead = inside[0] - opened[0]
    target = inside[0] - START_ERROR
    guess = target - 60e-12
    stop = inside[0] + 100e-12
    run(loop_deck(env, code, preset, ring, guess, 1, stop, edges, "delay"), "delay", env)
    data = table(env, "delay", edges)
    replacing = measure.crossings(data["time"], data[f"v({REPLACING})"], vdd / 4, "rise")
    replacing = replacing[replacing > guess]
    if not len(replacing):
        fail("the reference edge never reached the mux")
    first = guess + (target - replacing[0])

    # the loop itself
    periods = SETTLE_PERIODS + HELD_PERIODS
    stop = first + periods * period + period / 2
    saves = edges + [f"v({REFERENCE})", f"v({FEEDBACK})", f"v({CONTROL})", "i(vdd)"]
    run(loop_deck(env, code, preset, ring, first, periods + 1, stop, saves, "loop"), "loop", env)
    data = table(env, "loop", saves)
    time = data["time"]
    level = vdd / 4
    reference = measure.crossings(time, data[f"v({REPLACING})"], level, "rise")
    reference = reference[reference > first - 1e-12]
    natural = measure.crossings(time, data[f"v({NATURAL})"], level, "rise")
    out_rise = measure.crossings(time, data[f"v({OUT})"], level, "rise")
    out_fall = measure.crossings(time, data[f"v({OUT})"], level, "fall")
    errors = measure.phase_errors(reference, natural)
    out_edges = numpy.sort(numpy.concatenate([out_rise, out_fall]))
    half_period = period / CYCLES / 2
    counts = measure.edges_per_period(reference, out_fall, half_period)
    edge_counts = measure.edges_per_period(reference, out_edges, half_period)
    held = slice(-HELD_PERIODS, None)
    lock = measure.lock_judgement(errors[:-1], counts, CYCLES, LOCK_LIMIT, HELD_PERIODS)
    numpy.savetxt(env["folder"] / "errors.csv", numpy.column_stack([reference[:len(errors)], errors]), delimiter=",", header="time_s,error_s")
    held_start = reference[-HELD_PERIODS - 1]
    netlist = "\n".join([env["cells"], *(Path(ROOT / "spice" / f"{n}.spice").read_text() for n in LEVELS)])

    # the offsets and the spur need exactly 16 cycles a period, so an unlocked run reports them as not measured
    figures = {
        "band_code": lambda: f"{code}",
        "kv_ghz_per_v": lambda: f"{gain / 1e9:.4f}",
        "vctrl_preset_v": lambda: f"{preset:.4f}",
        "window_lead_ps": lambda: f"{window_lead * 1e12:.2f}",
        "initial_error_ps": lambda: f"{errors[0] * 1e12:.3f}",
        "final_error_ps": lambda: f"{numpy.mean(errors[held]) * 1e12:.3f}",
        "lock_held": lambda: f"{lock}",
        "offset_ps": lambda: f"{abs(numpy.mean(measure.direct_offset(out_fall, natural, reference, CYCLES)[held])) * 1e12:.3f}",
        "offset_period_ps": lambda: f"{abs(numpy.mean(measure.replaced_period_offset(out_fall, reference, CYCLES)[held])) * 1e12:.3f}",
        "spur_dbc": lambda: f"{measure.spur_dbc(out_fall[out_fall > held_start], reference[-HELD_PERIODS - 1:], CYCLES, CYCLES * env['fref']):.2f}",
        "power_mw": lambda: f"{measure.average_power(time, data['i(vdd)'], vdd, held_start, reference[-1]) * 1e3:.4f}",
        "settle_time_ns": lambda: f"{(measure.settling_time(reference[:-1], errors[:-1], SETTLE_TOLERANCE) - first) * 1e9:.2f}",
        "ring_edges_min": lambda: f"{int(min(edge_counts[held]))}",
        "ring_edges_max": lambda: f"{int(max(edge_counts[held]))}",
        "half_cycle_error_ps": lambda: f"{measure.half_cycle_error(out_rise, out_fall, reference[-HELD_PERIODS - 1:], period / CYCLES) * 1e12:.3f}",
        "finfet_count": lambda: f"{measure.count_finfets(netlist, 'mdll')}",
        "max_step_ps": lambda: f"{MAX_STEP * 1e12:.3f}",
    }
    for name, figure in figures.items():
        try:
            print(f"{name} = {figure()}")
        except ValueError as error:
            print(f"settle: {name} not measured: {error}", file=sys.stderr)
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_minutes = {(cpu.ru_utime - usage.ru_utime) / 60:.2f}")

if __name__ == "__main__":
    main()
