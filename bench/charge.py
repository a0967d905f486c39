#!/usr/bin/env python3
import os
import re
import resource
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent))
import deck  # noqa: E402
import measure  # noqa: E402

# FB against REF, after a first period at zero that sets the detector's state
SKEWS = (-20e-12, -10e-12, -5e-12, -2e-12, 0.0, 2e-12, 5e-12, 10e-12, 20e-12)
FIRST_EDGE = 1e-9
# 1 ps moved the zero by 0.06 ps at twice the CPU time
STEP = 2e-12
GEARS = {"pll": 0, "mdll": 1}
HOLD = "vhold"
FAILURES = deck.OPERATING_POINT_FAILURES

# Retry a failed start with the next options, because the operating point comes and goes with them. The
# last also takes 1.5 ps, since every 2 ps run at tt and 312.5 MHz stopped where FB followed REF by 5 ps.
SOLVERS = (("klu", STEP), ("klu rshunt=1e10", STEP), ("rshunt=1e10", STEP), ("klu", 1.5e-12))
START_FAILURE = "initial timepoint"
# retried like a failed start
RETRIED = (START_FAILURE, "Timestep too small")
# A time step that collapses inside the run goes straight to a smaller step. In the loop runs of the
# sign-off run of 6dbfd99 every 2 ps attempt stopped at the same time, whatever the solver options.
COLLAPSE = re.compile(r"TRAN:\s+Timestep too small; time =")


def zero_crossing(skews, charges):
    """The skew at which the net charge crosses zero, interpolated between the two points around it.

    The curve must cross zero exactly once; a curve that stays on one side, or crosses more than once,
    has no static offset to give.
    """
    skews, charges = numpy.asarray(skews, dtype=float), numpy.asarray(charges, dtype=float)
    if skews.ndim != 1 or skews.shape != charges.shape:
        raise ValueError(f"{skews.size} skews and {charges.size} charges do not pair up")
    if skews.size < 2:
        raise ValueError("a charge curve needs at least two points")
    if not (numpy.all(numpy.isfinite(skews)) and numpy.all(numpy.isfinite(charges))):
        raise ValueError("the charge curve holds a non-finite value")
    if numpy.any(numpy.diff(skews) <= 0):
        raise ValueError("the skews are not strictly increasing")
    signs = numpy.sign(charges)
    zeros = [float(skews[k]) for k in range(skews.size) if signs[k] == 0]
    zeros += [float(skews[k] - charges[k] * (skews[k + 1] - skews[k]) / (charges[k + 1] - charges[k]))
              for k in range(skews.size - 1) if signs[k] * signs[k + 1] < 0]
    if len(zeros) != 1:
        raise ValueError(f"the charge curve crosses zero {len(zeros)} times, not once")
    return zeros[0]


def period_charges(time, current, starts, period):
    """Charge of current over one period from each of starts, by the trapezoid rule on the run's own points."""
    time, current = numpy.asarray(time, dtype=float), numpy.asarray(current, dtype=float)
    if time.ndim != 1 or time.shape != current.shape or time.size < 2:
        raise ValueError("time and current must be equal one-dimensional arrays")
    if numpy.any(numpy.diff(time) <= 0):
        raise ValueError("time is not strictly increasing")
    charges = []
    for start in starts:
        stop = start + period
        if start < time[0] or stop > time[-1]:
            raise ValueError(f"the period from {start:.4e} s lies outside the run")
        inside = (time > start) & (time < stop)
        grid = numpy.concatenate(([start], time[inside], [stop]))
        values = numpy.interp(grid, time, current)
        charges.append(float(numpy.sum((values[1:] + values[:-1]) * numpy.diff(grid)) / 2))
    return numpy.array(charges)


def charges_from_table(path, vector, starts, period):
    """Charges of one period from each start, read from a wrdata table."""
    data = measure.read_table(path, [vector])
    return period_charges(data["time"], data[vector], starts, period)


def edges(first, period, skews, shift):
    """Rising edges one a period, each moved by shift(skew), with a first edge at zero skew."""
    return [first + period * k + shift(skew) for k, skew in enumerate((0.0,) + tuple(skews))]


def source(name, node, rises, period, vdd):
    points = []
    for rise in rises:
        points += [(rise, 1), (rise + period / 2, 0)]
    return f"v{name} {node}_source 0 {deck.ramp(points, vdd)}"


def testbench(env, code, ring, control, gear, period, skews=SKEWS):
    """PFD and pump with the kit driver on each input, the pump into VCTRL held by a source that reads its current.

    FB passes through the divider's output gate with its enable held high, as DIV does in the loop,
    because the PFD delays REF through a replica of that gate.
    """
    vdd = env["vdd"]
    text = deck.netlist(env)
    nets = {key: key for key in ("up", "upb", "dn", "dnb", "cp_en", "vc_pre", "vmid", "ibp", "ibn", "vctrl", "vdd", "repl_en", "repl_enb")}
    nets.update({"iref": "iref", "vr": "vr", "vss": "0", "ref": "ref", "fb": "fb", "el": "el", "inwin": "inwin", "vref": "vref"})
    references = edges(FIRST_EDGE, period, skews, lambda skew: 0.0)
    feedbacks = edges(FIRST_EDGE, period, skews, lambda skew: skew)
    lines = ["vdd vdd 0 {vdd}", "iref vdd iref 10u", f"vring vr 0 {ring:.4f}", f"{HOLD} vctrl 0 {control:.5f}",
             deck.instance(text, "bias", "xbias", nets), deck.instance(text, "refrail", "xrail", nets),
             deck.instance(text, "pfd", "xdetector", nets), deck.instance(text, "cp", "xpump", nets),
             f"vcp_en cp_en_source 0 {vdd:.4f}", "rcp_en cp_en_source cp_en 1k",
             "vvc_pre vc_pre_source 0 0", "rvc_pre vc_pre_source vc_pre 1k",
             f"vrepl_en repl_en_source 0 {gear * vdd:.4f}", "rrepl_en repl_en_source repl_en 1k",
             source("ref", "ref", references, period, vdd), source("fb", "fb", feedbacks, period, vdd),
             "xref1 ref_source ref_mid vdd 0 refdriver", "xref2 ref_mid ref vdd 0 refdriver",
             "xfb1 fb_source fb_mid vdd 0 refdriver", "xfb2 fb_mid fb_gate vdd 0 refdriver",
             "xdivider fb_gate vdd fb vdd 0 holdgate"]
    lines += [f"vband{bit} band{bit} 0 {vdd * ((code >> bit) & 1):.4f}" for bit in range(deck.BAND_BITS)]

    # wires between blocks
    lines += [f"c{net} {net} 0 {{2f*wire}}" for net in ("ref", "fb", "fb_gate", "up", "upb", "dn", "dnb", "el", "inwin", "repl_enb", "vmid")]
    stop = references[-1] + period
    return "\n".join(lines), references, stop


def start_point(env, code, ring, control, gear, name, simulators):
    """Operating point of the bias and the idle pump, as node sets for the charge run's own."""
    vdd = env["vdd"]
    text = deck.netlist(env)
    nets = {key: key for key in ("ibp", "ibn", "vmid", "vctrl", "vdd", "repl_en", "repl_enb", "iref", "vr")}
    nets.update({"up": "0", "upb": "vdd", "dn": "0", "dnb": "vdd", "cp_en": "vdd", "vc_pre": "0", "vss": "0"})
    lines = ["vdd vdd 0 {vdd}", "iref vdd iref 10u", f"vring vr 0 {ring:.4f}", f"{HOLD} vctrl 0 {control:.5f}",
             f"vrepl_en repl_en 0 {gear * vdd:.4f}", deck.instance(text, "bias", "xbias", nets), deck.instance(text, "cp", "xpump", nets)]
    lines += [f"vband{bit} band{bit} 0 {vdd * ((code >> bit) & 1):.4f}" for bit in range(deck.BAND_BITS)]
    with simulators:
        log = deck.run(env, deck.deck(env, "\n".join(lines), "option itl1=1000\nop\nprint all", "bias and pump operating point"),
                       name, deck.OPERATING_POINT_FAILURES)
    points = [f"v({node})={float(value):.5f}" for node, value in re.findall(r"(?m)^([\w.]+) = (\S+)$", log)
              if node.startswith(("xbias.", "xpump.")) or node in ("ibp", "ibn", "vmid", "iref")]
    if not points:
        raise deck.BenchError(f"{name}: no operating point")
    points += [f"v({node})={level * vdd:.4f}" for node, level in (("up", 0), ("upb", 1), ("dn", 0), ("dnb", 1))]
    return " ".join(points)


def next_attempt(log, attempt):
    """The index in SOLVERS to run after a failed attempt, or None where the failure is not retried or none is left."""
    if not any(failure in log for failure in RETRIED):
        return None
    later = range(attempt + 1, len(SOLVERS))
    if COLLAPSE.search(log):
        later = [index for index in later if SOLVERS[index][1] < SOLVERS[attempt][1]]
    return next(iter(later), None)


def charge_curve(env, code, ring, control, gear, label, simulators, period=None, skews=SKEWS):
    period = period or 1 / env["fref"]
    name = f"{env.get('prefix', '')}charge_{label}"
    body, references, stop = testbench(env, code, ring, control, gear, period, skews)
    body += "\n.nodeset " + start_point(env, code, ring, control, gear, name + "_start", simulators)
    vectors = f"i({HOLD})"
    attempt = 0
    while True:
        options, step = SOLVERS[attempt]
        run = f"{name}_{attempt}"
        control_text = f"""save {vectors}
option {options}
tran 0.5p {stop:.6e} 0 {step:.3e}
set wr_singlescale
set wr_vecnames
set numdgt=15
wrdata {run}.txt {vectors}"""
        try:
            with simulators:
                log = deck.run(env, deck.deck(env, body, control_text, "detector and pump charge against input skew"), run, FAILURES)
            break
        except deck.BenchError:
            log_path = env["folder"] / f"{run}.log"
            following = next_attempt(log_path.read_text() if log_path.is_file() else "", attempt)
            if following is None:
                raise
            attempt = following
    if "temperature" in env:
        deck.check_temperature(log, env["temperature"], run)
    starts = [edge - period / 4 for edge in references[1:]]
    try:
        charges = charges_from_table(env["folder"] / f"{run}.txt", vectors, starts, period)
    except ValueError as error:
        raise deck.BenchError(f"{run}: {error}") from None

    # Leave out a curve without a single zero, so that a pump fault still lets the other rows be measured.
    try:
        zero = zero_crossing(skews, charges)
    except ValueError as error:
        print(f"charge: {run}: {error}", file=sys.stderr)
        zero = None
    return {"skews": list(skews), "charges": charges.tolist(), "zero": zero, "run": run}


def static_offsets(env, code, ring, window, simulators=None):
    """Zero of the net charge against input skew, in each gear at VMID and at the window's two ends."""
    simulators = simulators or threading.Semaphore(2)
    low, high = window
    controls = {"low": low, "mid": env["vdd"] / 2, "high": high}
    points = [(gear, place) for gear in GEARS for place in controls]
    with ThreadPoolExecutor(len(points)) as pool:
        jobs = {(gear, place): pool.submit(charge_curve, env, code, ring, controls[place], GEARS[gear], f"{gear}_{place}", simulators)
                for gear, place in points}
        return {key: job.result() for key, job in jobs.items()}


def figures(offsets):
    """Each point's zero in ps, signed, the count of points without one, and the largest magnitude when every point has one."""
    result = {f"charge_zero_ps_{gear}_{place}": f"{curve['zero'] * 1e12:.3f}"
              for (gear, place), curve in offsets.items() if curve["zero"] is not None}
    missing = sum(curve["zero"] is None for curve in offsets.values())
    result["charge_zero_missing"] = f"{missing}"
    if offsets and not missing:
        result["charge_zero_ps_worst"] = f"{max(abs(curve['zero']) for curve in offsets.values()) * 1e12:.3f}"
    return result


def main():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        env = deck.environment()
        if "SIGNOFF_TEMP" not in os.environ:
            raise deck.BenchError("missing SIGNOFF_TEMP")
        corner = deck.at_temperature(env, float(os.environ["SIGNOFF_TEMP"]))

        # the band the ring alone takes at VMID, and the window comparator's ladder taps
        import blocks
        import settle
        code, ring = settle.pick_band(corner)
        window = blocks.Bench(env).thresholds(corner)
        offsets = static_offsets(corner, code, ring, window)
    except (deck.BenchError, ValueError) as error:
        deck.fail("charge", str(error))
    deck.print_figures({"band_code": code, **figures(offsets)}, usage)


if __name__ == "__main__":
    main()
