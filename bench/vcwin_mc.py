#!/usr/bin/env python3
import argparse
import os
import re
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent))
import blocks  # noqa: E402
import ccro_mc  # noqa: E402
import deck  # noqa: E402
import measure  # noqa: E402

SIGMA = 0.02
SEEDS = range(1, 31)
JOBS = 2
MATCHED = ("vcwin", "bandfingers")

# trip search: one decision a run, taken on CK's first rise from the held operating point
BRACKET = 0.15
HALVINGS = 14
CLOCK_RISE = 0.5e-9
DECISION_RUN = 1.0e-9

# the nominal trips are checked with the clock running, because each decision's kickback is still on
# SENSE (20 ns) and the ladder taps at the next one, and dithers the outputs near the trip
CLOCKED_CYCLES = 10
CLOCKED_OFFSET = 0.002

# At -40 C in the unit view some operating points are found only by ngspice's transient fallback
# after source stepping fails, which is a valid start; a fallback that fails too stops the run.
WINDOW_FAILURES = tuple(pattern for pattern in deck.HELD_FAILURES if pattern != r"source stepping failed") + (r"Transient op failed",)

IREF = 10e-6
SUPERPOSITION = 0.02


# netlist copies
def with_offsets(cells, rng, view):
    """The cells with every device of vcwin and bandfingers given its own delvtrand, and the count drawn.

    In the unit view each device is first split into one-fin devices, so that each fin draws its own offset.
    """
    if view == "unit":
        cells = ccro_mc.unit_view(cells, MATCHED, ccro_mc.sizes())
    definitions = ccro_mc.blocks(cells)
    missing = [name for name in MATCHED if name not in definitions]
    if missing:
        raise deck.BenchError("the netlist lacks " + ", ".join(missing))
    drawn = 0
    for name in MATCHED:
        lines = []
        for line in definitions[name].splitlines():
            if line[:1].lower() == "n":
                if "delvtrand" in line.lower():
                    raise deck.BenchError(f"{name} already sets delvtrand: {line}")
                line += f" delvtrand={rng.normal(0, SIGMA):.6f}"
                drawn += 1
            lines.append(line)
        cells = cells.replace(definitions[name], "\n".join(lines))
    return cells, drawn


# decks
def bisection(name, output, below, above, above_decision, half, step):
    """Control lines that bisect VCTRL for one comparator output, printing each level and its decision.

    The two ends are tried first, then HALVINGS midpoints. The vectors are made before any analysis so
    that they live in the const plot, which destroy all leaves alone.
    """
    return f"""let {name}_below = {below:.6f}
let {name}_above = {above:.6f}
let {name}_level = 0
let {name}_decision = 0
let index = 0
while index < {HALVINGS + 2}
  if index eq 0
    let {name}_level = {name}_below
  else
    if index eq 1
      let {name}_level = {name}_above
    else
      let {name}_level = ({name}_below + {name}_above) / 2
    end
  end
  alter vcontrol dc = {name}_level
  tran {step:.3e} {DECISION_RUN:.4e}
  let {name}_decision = v({output})[length(v({output})) - 1] gt {half:.4f}
  print {name}_level {name}_decision
  if index gt 1
    if {name}_decision eq {above_decision}
      let {name}_above = {name}_level
    else
      let {name}_below = {name}_level
    end
  end
  destroy all
  let index = index + 1
end"""


def window_deck(env, cells, taps, step, title):
    vdd = env["vdd"]
    period = 1 / env["fref"]
    low, high = taps
    lines = ["vdd vdd 0 {vdd}", f"vcontrol vctrl 0 {high:.5f}",
             f"vclock ck 0 pulse(0 {vdd:.4f} {CLOCK_RISE:.3e} 20p 20p {period / 2 - 20e-12:.4e} {period:.4e})",
             "xwindow vctrl ck vc_hi vc_lo vdd 0 vcwin", "chigh vc_hi 0 {2f*wire}", "clow vc_lo 0 {2f*wire}"]
    control = "\n".join([bisection("high", "vc_hi", high - BRACKET, high + BRACKET, 1, vdd / 2, step),
                         bisection("low", "vc_lo", low - BRACKET, low + BRACKET, 0, vdd / 2, step)])
    return "\n".join([f"* {title}", env["header"], cells, "\n".join(lines), ".control", control, ".endc", ".end", ""])


def fingers_deck(env, cells, control, ring, bits, title):
    vdd = env["vdd"]
    nets = {"iref": "iref", "vctrl": "vctrl", "vr": "vr", "ibp": "ibp", "ibn": "ibn", "vmid": "vmid", "vdd": "vdd", "vss": "0"}
    text = "\n".join([cells, *((deck.ROOT / "spice" / f"{name}.spice").read_text() for name in deck.LEVELS)])
    lines = ["vdd vdd 0 {vdd}", f"iref vdd iref {IREF:.3e}", f"vring vr 0 {ring:.5f}", f"vcontrol vctrl 0 {control:.5f}",
             deck.instance(text, "bias", "xbias", nets)]
    lines += [f"vband{bit} band{bit} 0 0" for bit in range(bits)]
    steps = ["op", "let current_base = i(vring)", "print current_base", "destroy all"]
    for bit in range(bits):
        steps += [f"alter vband{bit} dc = {vdd:.4f}", "op", f"let current_bit{bit} = i(vring)", f"print current_bit{bit}",
                  "destroy all", f"alter vband{bit} dc = 0"]
    steps += [f"alter vband{bit} dc = {vdd:.4f}" for bit in range(bits)]
    steps += ["op", "let current_ones = i(vring)", "print current_ones"]
    return "\n".join([f"* {title}", env["header"], text, "\n".join(lines), ".control", "\n".join(steps), ".endc", ".end", ""])


def clocked_deck(env, cells, trips, step, name):
    """Four nominal comparators, each held a little beyond one side of one trip, clocked CLOCKED_CYCLES times."""
    vdd = env["vdd"]
    period = 1 / env["fref"]
    lines = ["vdd vdd 0 {vdd}", f"vclock ck 0 pulse(0 {vdd:.4f} {CLOCK_RISE:.3e} 20p 20p {period / 2 - 20e-12:.4e} {period:.4e})"]
    outputs = []
    for comparator, trip in zip(("low", "high"), trips):
        for side, sign in (("below", -1), ("above", 1)):
            tag = f"{comparator}_{side}"
            lines += [f"vcontrol_{tag} vctrl_{tag} 0 {trip + sign * CLOCKED_OFFSET:.6f}",
                      f"xwindow_{tag} vctrl_{tag} ck hi_{tag} lo_{tag} vdd 0 vcwin",
                      f"chigh_{tag} hi_{tag} 0 {{2f*wire}}", f"clow_{tag} lo_{tag} 0 {{2f*wire}}"]
            outputs.append(f"v({'lo' if comparator == 'low' else 'hi'}_{tag})")
    stop = CLOCK_RISE + CLOCKED_CYCLES * period
    control = deck.transient(stop, step, " ".join(outputs), name, uic=False, options="method=trap")
    text = "\n".join([f"* {name}", env["header"], cells, "\n".join(lines), ".control", control, ".endc", ".end", ""])
    return text, outputs


# parsing
def decisions(log, name):
    """The (level, decision) pairs that a bisection printed, in the order run."""
    pairs = re.findall(rf"(?m)^(?:\w+\.)?{name}_level = (\S+)\s*\n(?:\w+\.)?{name}_decision = (\S+)", log)
    if len(pairs) != HALVINGS + 2:
        raise ValueError(f"{len(pairs)} decisions of {name} printed, {HALVINGS + 2} expected")
    result = []
    for level, decision in pairs:
        value = float(decision)
        if value not in (0.0, 1.0):
            raise ValueError(f"decision of {name} at {level} reads {decision}")
        result.append((float(level), bool(value)))
    return result


def trip(pairs, bracket=2 * BRACKET, halvings=HALVINGS):
    """Trip level from a bisection's pairs: the midpoint of the last bracket, which must hold one change."""
    if pairs[0][1] == pairs[1][1]:
        raise ValueError(f"the decision is the same at both ends of {pairs[0][0]:.4f} to {pairs[1][0]:.4f} V")
    ordered = sorted(pairs)
    levels = [level for level, _ in ordered]
    value = measure.trip_level(levels, [decision for _, decision in ordered])
    nearest = [level for level in levels if abs(level - value) <= bracket / 2 ** halvings]
    if len(nearest) != 2:
        raise ValueError(f"the bisection did not close on {value:.6f} V")
    return value


def currents(log, bits):
    found = dict(re.findall(r"(?m)^(?:\w+\.)?current_(\w+) = (\S+)", log))
    names = ["base", *(f"bit{bit}" for bit in range(bits)), "ones"]
    missing = [name for name in names if name not in found]
    if missing:
        raise ValueError("no current printed for " + ", ".join(missing))
    values = {name: float(found[name]) for name in names}
    if not all(numpy.isfinite(value) for value in values.values()):
        raise ValueError("a printed current is not finite")
    return values


def fingers(values, bits):
    """Each finger's current into VR, and the error of their sum against the run with every bit set."""
    steps = numpy.array([values[f"bit{bit}"] - values["base"] for bit in range(bits)])
    if numpy.any(steps <= 0):
        raise ValueError("a finger adds no current into VR")
    error = abs((values["base"] + steps.sum()) / values["ones"] - 1)
    return steps, error


# statistics
def band_step_errors(samples, nominal, width):
    """Error of every coarse step (code c to c + width, c a multiple of width) in nominal band steps.

    samples holds one row of finger currents a sample; the result one row a sample, one column a step.
    """
    samples, nominal = numpy.atleast_2d(samples), numpy.asarray(nominal)
    bits = nominal.size
    codes = numpy.arange(0, 2 ** bits - width, width)
    toggled = numpy.array([[((code + width) >> bit & 1) - (code >> bit & 1) for bit in range(bits)] for code in codes])
    band = nominal[int(numpy.log2(width))]
    return (samples - nominal) @ toggled.T / band, codes


def spread(values):
    values = numpy.asarray(values, dtype=float)
    if values.size < 2 or not numpy.all(numpy.isfinite(values)):
        raise ValueError("a spread needs two finite values at least")
    return float(values.mean()), float(values.std(ddof=1))


def margin(width, span, width_sigma, step_sigma_bands):
    """Window width less two band spans, 3 sigma of the threshold difference and 3 sigma of a band step, in volts."""
    return width - (2 * span + 3 * width_sigma + 3 * step_sigma_bands * span)


# runs
class Runner:
    def __init__(self, env):
        self.env = env

    def run(self, decks, failures):
        with ThreadPoolExecutor(JOBS) as pool:
            jobs = {name: pool.submit(self.one, text, name, failures) for name, text in decks}
            return {name: job.result() for name, job in jobs.items()}

    def one(self, text, name, failures):
        log = deck.run(self.env, text, name, failures)
        deck.check_temperature(log, self.env["temperature"], name)
        return log


def ring(env, bench):
    """Band code nearest 16*fref at VMID, Kv there, the frequency of one coarse band step, and VR at the code."""
    width = deck.coarse_width()
    with ThreadPoolExecutor(JOBS) as pool:
        bias_job = pool.submit(bench.bias_table, env)
        taps_job = pool.submit(bench.thresholds, env)
        bias, taps = bias_job.result(), taps_job.result()
    vmid = bias.vmid
    curve = blocks.Curve(bias)
    first = 2 ** (deck.BAND_BITS - 1)
    frequency, level = bench.ring_point(env, first, vmid, deck.RING_GUESS, bench.target, blocks.FIRST_RUN)
    curve.add(first, vmid, frequency, level)
    code = curve.code_for(bench.target, vmid, bench.top_code - width)

    points = [(code, vmid - blocks.KV_STEP), (code, vmid + blocks.KV_STEP), (code, vmid), (code + width, vmid)]
    measured = []
    for pair in (points[:2], points[2:]):
        with ThreadPoolExecutor(JOBS) as pool:
            jobs = [pool.submit(bench.ring_point, env, c, v, curve.ring(c, v), curve.frequency(c, v)) for c, v in pair]
            measured += [job.result() for job in jobs]
    (f_down, _), (f_up, _), (f_code, vr), (f_next, _) = measured
    kv = (f_up - f_down) / (2 * blocks.KV_STEP)
    if kv <= 0 or f_next <= f_code:
        raise deck.BenchError(f"code {code}: Kv {kv / 1e9:.4f} GHz/V and band step {(f_next - f_code) / 1e6:.1f} MHz, not both positive")
    return {"code": code, "vmid": vmid, "vr": vr, "kv": kv, "frequency": f_code, "band_hz": f_next - f_code, "taps": taps}


def window_trips(log):
    return trip(decisions(log, "low")), trip(decisions(log, "high"))


def clocked_check(env, runner, cells, trips, step):
    name = f"{env['prefix']}clocked"
    text, outputs = clocked_deck(env, cells, trips, step, name)
    runner.run([(name, text)], WINDOW_FAILURES)
    data = deck.table(env, name, outputs)
    period = 1 / env["fref"]
    times = CLOCK_RISE + period / 2 - 50e-12 + period * numpy.arange(CLOCKED_CYCLES)
    expected = {"low_below": True, "low_above": False, "high_below": False, "high_above": True}
    for output, (tag, wanted) in zip(outputs, expected.items()):
        read = numpy.interp(times, data["time"], data[output]) > env["vdd"] / 2
        wrong = int(numpy.sum(read != wanted))
        if wrong:
            raise deck.BenchError(f"{name}: {tag.replace('_', ' ')} the trip by {CLOCKED_OFFSET * 1e3:.0f} mV, "
                                  f"{wrong} of {CLOCKED_CYCLES} clocked decisions disagree with the bisection")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--seeds", type=int, default=len(SEEDS))
    parser.add_argument("--view", choices=("merged", "unit"), default="merged")
    parser.add_argument("--step-ps", type=float, default=1.0)
    arguments = parser.parse_args()
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    bits = deck.BAND_BITS
    width = deck.coarse_width()
    step = arguments.step_ps * 1e-12
    try:
        if arguments.seeds < 2:
            raise deck.BenchError("at least two seeds are needed for a spread")
        env = deck.environment()
        env = deck.at_temperature(env, float(os.environ.get("SIGNOFF_TEMP", "")))
        runner = Runner(env)
        bench = blocks.Bench(env)
        point = ring(env, bench)
        vmid, vr = point["vmid"], point["vr"]

        # nominal and seeded decks, two at a time
        base = ccro_mc.unit_view(env["cells"], MATCHED, ccro_mc.sizes()) if arguments.view == "unit" else env["cells"]
        samples = {"nominal": base}
        drawn = 0
        for seed in SEEDS[:arguments.seeds]:
            samples[f"seed{seed}"], drawn = with_offsets(env["cells"], numpy.random.default_rng(seed), arguments.view)
        window_decks = [(f"window_{name}", window_deck(env, cells, point["taps"], step, f"vcwin trips, {name}")) for name, cells in samples.items()]
        finger_decks = [(f"fingers_{name}", fingers_deck(env, cells, vmid, vr, bits, f"band fingers, {name}")) for name, cells in samples.items()]
        logs = runner.run(window_decks, WINDOW_FAILURES)
        logs.update(runner.run(finger_decks, deck.OPERATING_POINT_FAILURES))

        trips, steps = {}, {}
        for name in samples:
            try:
                trips[name] = window_trips(logs[f"window_{name}"])
                steps[name], error = fingers(currents(logs[f"fingers_{name}"], bits), bits)
            except ValueError as failure:
                raise deck.BenchError(f"{name}: {failure}") from None
            if error > SUPERPOSITION:
                raise deck.BenchError(f"{name}: the fingers do not add up ({error * 100:.1f} % off with every bit set)")
        clocked_check(env, runner, base, trips["nominal"], step)
    except (deck.BenchError, ValueError) as failure:
        deck.fail("vcwin_mc", str(failure))

    seeded = [name for name in samples if name != "nominal"]
    lows = numpy.array([trips[name][0] for name in seeded])
    highs = numpy.array([trips[name][1] for name in seeded])
    (low_mean, low_sigma), (high_mean, high_sigma) = spread(lows), spread(highs)
    width_mean, width_sigma = spread(highs - lows)
    nominal_low, nominal_high = trips["nominal"]
    nominal_width = nominal_high - nominal_low
    nominal_steps = steps["nominal"]
    errors, codes = band_step_errors(numpy.array([steps[name] for name in seeded]), nominal_steps, width)
    step_sigmas = errors.std(axis=0, ddof=1)
    worst = int(numpy.argmax(step_sigmas))
    span = point["band_hz"] / point["kv"]
    slack = margin(nominal_width, span, width_sigma, step_sigmas[worst])
    here = step_sigmas[min(point["code"] // width, len(codes) - 1)]
    finger_errors = (numpy.array([steps[name] for name in seeded]) - nominal_steps) / nominal_steps

    figures = {
        "samples": len(seeded),
        "devices_drawn": drawn,
        "band_code": point["code"],
        "ring_ghz": f"{point['frequency'] / 1e9:.4f}",
        "vmid_v": f"{vmid:.4f}",
        "vr_v": f"{vr:.4f}",
        "kv_ghz_per_v": f"{point['kv'] / 1e9:.4f}",
        "band_step_mhz": f"{point['band_hz'] / 1e6:.2f}",
        "band_span_mv": f"{span * 1e3:.2f}",
        "tap_low_v": f"{point['taps'][0]:.4f}",
        "tap_high_v": f"{point['taps'][1]:.4f}",
        "vc_low_v_nominal": f"{nominal_low:.5f}",
        "vc_high_v_nominal": f"{nominal_high:.5f}",
        "width_mv_nominal": f"{nominal_width * 1e3:.2f}",
    }
    for name, (low, high) in zip(seeded, zip(lows, highs)):
        figures[f"vc_low_v_{name}"] = f"{low:.5f}"
        figures[f"vc_high_v_{name}"] = f"{high:.5f}"
    figures.update({
        "vc_low_mean_v": f"{low_mean:.5f}",
        "vc_low_sigma_mv": f"{low_sigma * 1e3:.2f}",
        "vc_high_mean_v": f"{high_mean:.5f}",
        "vc_high_sigma_mv": f"{high_sigma * 1e3:.2f}",
        "width_mean_mv": f"{width_mean * 1e3:.2f}",
        "width_sigma_mv": f"{width_sigma * 1e3:.2f}",
        "width_min_mv": f"{numpy.min(highs - lows) * 1e3:.2f}",
    })
    for bit in range(bits):
        figures[f"finger{bit}_nominal_ua"] = f"{nominal_steps[bit] * 1e6:.4f}"
        figures[f"finger{bit}_sigma_pct"] = f"{finger_errors[:, bit].std(ddof=1) * 100:.2f}"
    figures.update({
        "band_step_sigma_bands": f"{step_sigmas[worst]:.4f}",
        "band_step_worst_code": f"{codes[worst]}",
        "band_step_sigma_bands_at_code": f"{here:.4f}",
        "finger_step_3sigma_mv": f"{3 * step_sigmas[worst] * span * 1e3:.2f}",
        "threshold_difference_3sigma_mv": f"{3 * width_sigma * 1e3:.2f}",
        "window_needed_mv": f"{(nominal_width - slack) * 1e3:.2f}",
        "dr9_margin_mv": f"{slack * 1e3:.2f}",
        "dr9_margin_at_code_mv": f"{margin(nominal_width, span, width_sigma, here) * 1e3:.2f}",
    })
    deck.print_figures(figures, usage)


if __name__ == "__main__":
    main()
