from concurrent.futures import ThreadPoolExecutor

import numpy

import deck
import measure

# one pair of edges a slot after a first pair at zero skew, FB moved against REF by the skew
# The skews between 1 and 6 ps are left out, since the window must be wider than 8 ps and one narrower
# than 7 ps then reads 3.5 ps. So are 19 to 21 ps, which only a window wider than the widest seen
# (12.5 ps) would need.
SKEWS = numpy.concatenate([[-22.0], numpy.arange(-18, -6.5, 1.0), [0.0], numpy.arange(7, 18.5, 1.0), [22.0]]) * 1e-12
# a 0.35 ns slot left INWIN between levels at ss, 125 C and 4.0 GHz
SLOT = 0.5e-9
FIRST_EDGE = 0.5e-9
REFERENCE_WIDTH = 0.25e-9
READ_BEFORE_NEXT = 0.15e-9
STEP = 2e-12
DETECTOR_REFERENCE = "xdetector.refd"

# The kit models can stall the time step at the bias's IREF node; Gear gets through where trap stops.
METHODS = ("klu", "klu method=gear")


def deck_text(env, point, start, skews, name, options, fref):
    """The detector with its real loads and its own REF rail, two kit drivers on each input.

    The bias and the REF rail run at the operating point (band code, VCTRL, VR held) that puts the ring
    at 16·fref at the run's temperature, and start from the bias's operating point there. The pump in PLL
    mode loads UP and DN. FB passes a hold gate, as DIV does, and stays high for half a ring period.
    """
    code, control, ring = point
    vdd = env["vdd"]
    feedback_width = 0.5 / (deck.CYCLES * fref)
    reference, feedback = [], []
    for index, skew in enumerate([0.0, *skews]):
        rise = FIRST_EDGE + index * SLOT
        reference += [(rise, 1), (rise + REFERENCE_WIDTH, 0)]
        feedback += [(rise + skew, 1), (rise + skew + feedback_width, 0)]
    text = deck.netlist(env)
    nets = {key: key for key in ("iref", "vctrl", "vr", "ibp", "ibn", "vmid", "vref", "up", "upb", "dn", "dnb", "el", "inwin",
                                 "vdd", "cp_en", "vc_pre", "repl_en", "repl_enb", "ref", "fb")}
    nets["vss"] = "0"
    lines = ["vdd vdd 0 {vdd}", "iref vdd iref 10u", f"vring vr 0 {ring:.4f}", f"vcontrol vctrl 0 {control:.5f}",
             f"vcp_en cp_en 0 {vdd:.4f}", "vvc_pre vc_pre 0 0", "vrepl_en repl_en 0 0",
             deck.instance(text, "bias", "xbias", nets), deck.instance(text, "refrail", "xrail", nets),
             deck.instance(text, "cp", "xpump", nets), deck.instance(text, "pfd", "xdetector", nets)]
    lines += [f"vband{bit} band{bit} 0 {vdd * ((code >> bit) & 1):.4f}" for bit in range(deck.BAND_BITS)]

    # drivers, and the wires and the logic input of the top
    for net, edges, output in (("ref", reference, "ref"), ("fb", feedback, "fb_in")):
        lines += [f"v{net} {net}_source 0 {deck.ramp(edges, vdd)}", f"x{net}1 {net}_source {net}_mid vdd 0 refdriver",
                  f"x{net}2 {net}_mid {output} vdd 0 refdriver"]
    lines += ["cfb_in fb_in 0 {2f*wire}", "xfb_gate fb_in vdd fb vdd 0 holdgate"]
    lines += [f"c{net} {net} 0 {{2f*wire}}" for net in ("ref", "fb", "up", "upb", "dn", "dnb", "el", "inwin", "vref")]
    lines.append("xlogic inwin inwin_load vdd 0 refdriver")

    # the bias's operating point, without the window comparator that the top's start holds
    held = [word.replace("xmdll.", "") for word in start.split() if not word.startswith("v(xmdll.xwindow.")]
    lines.append(".ic " + " ".join(held))

    vectors = [f"v({DETECTOR_REFERENCE})", "v(fb)", "v(inwin)"]
    stop = FIRST_EDGE + (len(skews) + 1) * SLOT
    control = deck.transient(stop, STEP, " ".join(vectors), name, options=options)
    return deck.deck(env, "\n".join(lines), control, "window detector"), vectors


def measure_window(bench, env, point, fref, label="inwin"):
    """INWIN's half-width for FB early and FB late at one temperature and reference, in seconds."""
    name = env["prefix"] + label
    start = bench.start(env, *point)
    for options in METHODS:
        text, vectors = deck_text(env, point, start, SKEWS, name, options, fref)
        try:
            bench.simulate(env, text, name, deck.HELD_FAILURES)
            break
        except deck.BenchError as error:
            if "Timestep too small" not in str(error) or options == METHODS[-1]:
                raise
    data = deck.table(env, name, vectors)
    starts = FIRST_EDGE + SLOT * numpy.arange(1, len(SKEWS) + 1)
    errors, inside = read_pairs(data["time"], data[f"v({DETECTOR_REFERENCE})"], data["v(fb)"], data["v(inwin)"], starts,
                                SLOT, env["vdd"], name)
    return half_widths(errors, inside, name)


def measure_windows(bench, envs, points, labels):
    """Half-widths by (fref, celsius), each run at that reference's operating point and named by its label."""
    with ThreadPoolExecutor(len(points)) as pool:
        jobs = {(fref, celsius): pool.submit(measure_window, bench, envs[celsius], point, fref, f"inwin_{labels[fref]}")
                for (fref, celsius), point in points.items()}
        return {key: job.result() for key, job in jobs.items()}


def figures(windows, labels, own):
    """Printed figures in ps: the smaller sign at each temperature and reference, and the least over temperature.

    The unlabelled figures, and the least and largest of either sign, are at the bench's own reference.
    """
    result = {}
    for (fref, celsius), pair in windows.items():
        if fref == own:
            result[f"inwin_ps_{deck.temperature_label(celsius)}"] = f"{min(pair) * 1e12:.2f}"
    ours = [pair for (fref, _), pair in windows.items() if fref == own]
    result["inwin_min_ps"] = f"{min(min(pair) for pair in ours) * 1e12:.2f}"
    result["inwin_max_ps"] = f"{max(max(pair) for pair in ours) * 1e12:.2f}"
    for fref, label in labels.items():
        chosen = {celsius: pair for (frequency, celsius), pair in windows.items() if frequency == fref}
        for celsius, pair in chosen.items():
            result[f"inwin_ps_{label}_{deck.temperature_label(celsius)}"] = f"{min(pair) * 1e12:.2f}"
        result[f"inwin_ps_{label}"] = f"{min(min(pair) for pair in chosen.values()) * 1e12:.2f}"
    return result


def zero_ratio(zeros, pairs):
    """The worst |zero| over INWIN's half-width on the zero's own side, the late one for a positive zero.

    zeros are charge zeros (FB less REF), pairs the (early, late) half-widths it must fit, the least of
    each side taken over all of them.
    """
    zeros, pairs = list(zeros), list(pairs)
    if not zeros or not pairs:
        raise ValueError("no zero or no window to compare")
    values = [float(value) for value in zeros] + [float(side) for pair in pairs for side in pair]
    if not all(numpy.isfinite(values)) or any(len(pair) != 2 for pair in pairs):
        raise ValueError("a zero or a half-width is not a number")
    early, late = min(pair[0] for pair in pairs), min(pair[1] for pair in pairs)
    if early <= 0 or late <= 0:
        raise ValueError("a half-width is not positive")
    return max(abs(zero) / (late if zero > 0 else early) for zero in zeros)


def read_pairs(time, reference, feedback, inwin, starts, slot, vdd, name="inwin"):
    """The error (FB rise less REF rise at the flip-flops) and INWIN read just before the next pair, slot by slot.

    A slot begins 0.2 ns before its REF edge, so that an FB edge up to 0.2 ns early still falls in it.
    """
    time, reference, feedback, inwin = (numpy.asarray(values, dtype=float) for values in (time, reference, feedback, inwin))
    if not time.size == reference.size == feedback.size == inwin.size or time.size < 2:
        raise deck.BenchError(f"{name}: the waveforms differ in length or are empty")
    if not numpy.all(numpy.isfinite(inwin)):
        raise deck.BenchError(f"{name}: INWIN is not a number")
    reference_edges = measure.crossings(time, reference, vdd / 2, "rise")
    feedback_edges = measure.crossings(time, feedback, vdd / 2, "rise")
    errors, inside = [], []
    for start in starts:
        low, high = start - 0.2e-9, start + slot - 0.2e-9
        rising = reference_edges[(reference_edges > low) & (reference_edges < high)]
        late = feedback_edges[(feedback_edges > low) & (feedback_edges < high)]
        if len(rising) != 1 or len(late) != 1:
            raise deck.BenchError(f"{name}: the slot at {start * 1e9:.3f} ns holds {len(rising)} REF and {len(late)} FB edges")
        reading = start + slot - READ_BEFORE_NEXT
        if reading > time[-1]:
            raise deck.BenchError(f"{name}: the run ends before INWIN is read at {reading * 1e9:.3f} ns")
        level = float(numpy.interp(reading, time, inwin))
        if vdd / 4 < level < 3 * vdd / 4:
            raise deck.BenchError(f"{name}: INWIN at {level:.3f} V is not a logic level at {reading * 1e9:.3f} ns")
        errors.append(late[0] - rising[0])
        inside.append(level > vdd / 2)
    return numpy.array(errors), numpy.array(inside)


def half_widths(errors, inside, name="inwin"):
    """Half-widths (FB early, FB late) as magnitudes, each halfway between the last error inside and the first outside.

    The errors inside must form one run about zero with errors outside on both sides of it.
    """
    errors, inside = numpy.asarray(errors, dtype=float), numpy.asarray(inside, dtype=bool)
    if errors.size != inside.size or errors.size < 3:
        raise deck.BenchError(f"{name}: {errors.size} errors against {inside.size} readings")
    if not numpy.all(numpy.isfinite(errors)):
        raise deck.BenchError(f"{name}: an error is not a number")
    order = numpy.argsort(errors)
    errors, inside = errors[order], inside[order]
    if not inside.any():
        raise deck.BenchError(f"{name}: INWIN never rose")
    first, last = numpy.flatnonzero(inside)[[0, -1]]
    if not inside[first:last + 1].all():
        raise deck.BenchError(f"{name}: INWIN rose for more than one run of errors")
    if first == 0 or last == errors.size - 1:
        raise deck.BenchError(f"{name}: INWIN held at the end of the sweep, so the window is wider than it")
    if not errors[first] <= 0 <= errors[last]:
        raise deck.BenchError(f"{name}: the window {errors[first] * 1e12:.2f} to {errors[last] * 1e12:.2f} ps does not hold zero")
    early = -(errors[first] + errors[first - 1]) / 2
    late = (errors[last] + errors[last + 1]) / 2
    return early, late
