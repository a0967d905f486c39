import sys

import numpy

import deck
import measure
from deck import CYCLES

# PLL mode, switch and MDLL mode
FIRST_REFERENCE = 1e-9
START_ERROR = 30e-12
PLL_PERIODS = 32
INWIN_PERIODS = 16
MDLL_PERIODS = 24
HELD_PERIODS = 16
# first MDLL-mode period of the slow pole fit, after the switch's own step
TAIL_START = 4
LOCK_LIMIT = 10e-12
# Rerun with the next step and method after a time step too small, which struck at random at tt and
# just after a REF edge at ff and -40 C.
ATTEMPTS = ((6e-12, "trap"), (3e-12, "trap"), (1.5e-12, "trap"), (1.5e-12, "gear"), (1e-12, "gear"))

# Use a smooth reference squared by the kit drivers, because a PWL source's corners stopped the run
# where they met the divider's events.
REFERENCE_SHARPNESS = 12
WINDOW_CYCLES = 0.2
MUX_DELAY = 4e-12
WIRED = ("iref", "ref", "sel", "selb", "tape", "tapl", "div", "up", "upb", "dn", "dnb", "vctrl", "vr", "ibp", "ibn", "vmid",
         "repl_enb", "el", "inwin", "vc_hi", "vc_lo", "vref")
VECTORS = ["v(ref)", "v(a)", "v(out)", "v(vctrl)", "v(inwin)", "v(div)", "v(xdetector.refd)"]


def deck_text(env, fit, start, stop, step=ATTEMPTS[0][0], method=ATTEMPTS[0][1]):
    """The loop with the ring and the select counter behavioural, fitted at the corner, and every other block in transistors.

    fit holds the band code, VMID, the ring's frequency there, Kv, the band step per code, beta, the preset
    and the resistance that stands for the ring on VR.
    """
    vdd, period = env["vdd"], 1 / env["fref"]
    code = fit["code"]
    target = CYCLES * env["fref"]

    # aim natural edge "first" START_ERROR after the source's first fall, which reaches REF about 26 ps later
    initial = fit["frequency"] + fit["kv"] * (fit["preset"] - fit["vmid"])
    rise = FIRST_REFERENCE + period / 2
    first = int(numpy.floor(initial * (rise + START_ERROR) + 0.5))
    phase = first - initial * (rise + START_ERROR)

    band = " ".join(f"band{bit}" for bit in reversed(range(deck.BAND_BITS)))
    switch = rise + PLL_PERIODS * period + period / 2
    controls = {"div_en": [(0, 1)], "cp_en": [(0, 1)], "vc_pre": [], "repl_en": [(switch, 1)]}
    lines = [
        f".include {deck.ROOT / 'spice' / 'osc_behavioural.spice'}",
        f".include {deck.ROOT / 'spice' / 'divider_behavioural.spice'}",
        "vdd vdd 0 {vdd}",
        "iref vdd iref 10u",
        f"bref ref_source 0 v = {vdd / 2:.4f}*(1 + tanh({REFERENCE_SHARPNESS}*sin(2*pi*{env['fref']:.6e}*(time - {FIRST_REFERENCE:.3e}))))",
        "xdrive1 ref_source ref_mid vdd 0 refdriver",
        "xdrive2 ref_mid ref_in vdd 0 refdriver",
        "cref ref_in 0 {2f*wire}",
        "xreference ref_in ref vdd 0 refbuf",
        f"xosc vctrl {band} ref sel a out tape tapl vdd 0 osc_behavioural f0={fit['frequency']:.6e} code0={code}"
        f" kband={fit['band_step']:.6e} kv={fit['kv']:.6e} vmid={fit['vmid']:.5f} beta={fit['beta']:.4f}"
        f" fnom={target:.6e} phase0={phase:.6f} window={WINDOW_CYCLES} mux_delay={MUX_DELAY:.3e}",
        f"xselect a tape tapl div_en repl_en sel selb divided vdd 0 divider_behavioural first={first} threshold={vdd / 2:.4f}",
        "xdivider divided vdd div vdd 0 holdgate",
        "xdetector ref div vref up upb dn dnb el inwin vdd 0 pfd",
        "xpump up upb dn dnb cp_en vc_pre vmid ibp ibn repl_en vctrl repl_enb vdd 0 cp",
        "xfilter vctrl repl_en repl_enb vdd 0 lf",
        f"xbias iref vctrl {band} vr ibp ibn vmid vdd 0 bias",
        "xrail vr ibn vref vdd 0 refrail",
        f"rring vr 0 {fit['ring_load']:.1f}",
        "xwindow vctrl ref vc_hi vc_lo vdd 0 vcwin",
    ]

    # the top's wire loads, without which DIV led REFD by 7 ps
    lines += deck.wire_loads(WIRED)
    for bit in range(deck.BAND_BITS):
        lines.append(f"vband{bit} band{bit}_source 0 {vdd * ((code >> bit) & 1):.4f}")
        lines.append(f"rband{bit} band{bit}_source band{bit} 1k")
    for name, changes in controls.items():
        lines.append(f"v{name} {name}_source 0 {deck.ramp(changes, vdd)}")
        lines.append(f"r{name} {name}_source {name} 1k")

    # Hold VCTRL at the preset through the first comparison, which clears the detector's state from uic.
    preset = fit["preset"]
    lines.append(deck.control_hold("vctrl", preset, rise + period / 4, vdd))
    start = start.replace("xmdll.", "")
    lines.append(f".ic v(vctrl)={preset:.5f} v(xfilter.zero)={preset:.5f} v(xfilter.gear)={preset:.5f} v(vr)={fit['ring']:.4f} {start}")
    return deck.deck(env, "\n".join(lines), deck.transient(stop, step, " ".join(VECTORS), "fitted", options=f"klu rshunt=1e12 method={method}"), "fitted settle"), switch


def settle(env, fit):
    """Settle on the fitted ring and counter, and the figures of PLL mode, the switch and MDLL mode."""
    vdd, period = env["vdd"], 1 / env["fref"]
    start = deck.bias_start(env, fit["code"], fit["preset"], fit["ring"])
    stop = FIRST_REFERENCE + (PLL_PERIODS + MDLL_PERIODS + 1) * period
    for attempt, (step, method) in enumerate(ATTEMPTS):
        text, switch = deck_text(env, fit, start, stop, step, method)
        try:
            deck.run(env, text, "fitted")
            break
        except deck.BenchError as error:
            if "Timestep too small" not in str(error) or attempt == len(ATTEMPTS) - 1:
                raise
    data = deck.table(env, "fitted", VECTORS)
    time = data["time"]

    reference = measure.crossings(time, data["v(ref)"], vdd / 2, "rise")
    reference = reference[reference > FIRST_REFERENCE]
    natural = measure.crossings(time, data["v(a)"], vdd / 2, "rise")
    out_rise = measure.crossings(time, data["v(out)"], vdd / 2, "rise")
    errors = measure.phase_errors(reference, natural)

    # detector error, DIV against REFD
    detector_reference = measure.crossings(time, data["v(xdetector.refd)"], vdd / 2, "rise")
    detector_reference = detector_reference[detector_reference > FIRST_REFERENCE]
    detector = measure.phase_errors(detector_reference, measure.crossings(time, data["v(div)"], vdd / 2, "rise"))

    # INWIN late in each period before the switch
    before = reference[reference < switch][-INWIN_PERIODS:]
    inwin = numpy.interp(before + 0.9 * period, time, data["v(inwin)"]) > vdd / 2
    after = reference > switch
    counts = measure.edges_per_period(reference[after], out_rise, period / CYCLES / 2)
    lock = measure.lock_judgement(errors[after][:-1], counts, CYCLES, LOCK_LIMIT, HELD_PERIODS)
    figures = {
        "fitted_start_error_ps": errors[0] * 1e12,
        "fitted_switch_error_ps": errors[reference < switch][-1] * 1e12,
        "fitted_switch_detector_error_ps": detector[detector_reference < switch][-1] * 1e12,
        "fitted_inwin_held": int(numpy.all(inwin)),
        "fitted_final_error_ps": float(numpy.mean(errors[after][-HELD_PERIODS:])) * 1e12,
        "fitted_final_detector_error_ps": float(numpy.mean(detector[detector_reference > switch][-HELD_PERIODS - 1:-1])) * 1e12,
        "fitted_lock_held": int(lock and numpy.all(inwin)),
    }

    # Fit the slow pole on the behavioural ring's clean edges, because the detector's edges wander by
    # 0.3 ps at this step. Its settled error is the mux's plus their mean skew.
    tail = errors[after][:-1][TAIL_START:]
    try:
        pole = measure.slow_pole(tail)
    except ValueError as error:
        print(f"fitted settle: no slow pole: {error}", file=sys.stderr)
    else:
        skew = numpy.mean(detector[detector_reference > switch][-HELD_PERIODS - 1:-1] - errors[after][-HELD_PERIODS - 1:-1])
        figures["fitted_slow_pole"] = pole
        figures["fitted_settled_detector_error_ps"] = (measure.settled_value(tail, pole)[0] + skew) * 1e12
    return figures
