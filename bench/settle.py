#!/usr/bin/env python3
import resource
import sys
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent))
import deck  # noqa: E402
import measure  # noqa: E402
from deck import CONTROL, CYCLES, FEEDBACK, NATURAL, OUT, REFERENCE_SOURCE, REPLACING, RING_SUPPLY, SELECT, SELECT_BAR, START  # noqa: E402

SETTLE_PERIODS = 20
HELD_PERIODS = 16
LOCK_LIMIT = 10e-12
START_ERROR = -10e-12
SETTLE_TOLERANCE = 1e-12
FIRST_CODE = 128
SECOND_CODE_STEP = 32

# PLL mode: the ring's rail settles within 6 ns of the divider's release, then four reference periods are read
PRESET_STEP = 0.02
PRESET_REFERENCE = 2e-9
PRESET_READ = START + 6e-9
PRESET_PERIODS = 4
DETECTOR_INPUT = "xmdll.xdetector.refd"

# MDLL mode from the start, with the divider and pump released together; the window and settle runs share
# these, so that the ring reaches its first window along the same path in both
CONTROLS = {"div_en": [(START, 1)], "cp_en": [(START, 1)], "repl_en": [(0, 1)]}


def pick_band(env):
    """The band code that puts the ring alone at 16 * fref with VCTRL at VMID, from two codes, and VR there."""
    target = CYCLES * env["fref"]
    vmid = env["vdd"] / 2
    f_first, ring_first = deck.ring_frequency(env, FIRST_CODE, vmid, deck.RING_GUESS)
    second = FIRST_CODE + (SECOND_CODE_STEP if f_first < target else -SECOND_CODE_STEP)
    f_second, ring_second = deck.ring_frequency(env, second, vmid, ring_first)
    slope = (f_second - f_first) / (second - FIRST_CODE)
    if slope <= 0:
        raise deck.BenchError("the band code has no positive gain")
    code = round(FIRST_CODE + (target - f_first) / slope)
    if not 0 <= code < 2 ** deck.BAND_BITS:
        raise deck.BenchError(f"no band code reaches {target / 1e9:.3f} GHz (code {code} wanted)")
    return code, ring_first + (ring_second - ring_first) * (code - FIRST_CODE) / (second - FIRST_CODE)


def pll_lock_point(env, code, ring):
    """VCTRL for 16 * fref in the loop deck itself, with REF and the divider running and the replacement and pump off.

    VCTRL floats on the filter with the pump off, so each run reads its own mean VCTRL over the same periods.
    """
    vdd, period = env["vdd"], 1 / env["fref"]
    stop = PRESET_READ + (PRESET_PERIODS + 0.5) * period
    reference = deck.reference_wave(PRESET_REFERENCE, period, round((stop - PRESET_REFERENCE) / period) + 1, vdd)
    saves = [f"v({OUT})", f"v({NATURAL})", f"v({REPLACING})", f"v({FEEDBACK})", f"v({DETECTOR_INPUT})", f"v({CONTROL})",
             f"v({REFERENCE_SOURCE})", f"v({RING_SUPPLY})"]
    controls = [env["vdd"] / 2 - PRESET_STEP, env["vdd"] / 2 + PRESET_STEP]
    decks = [(f"pll_{k}", deck.loop_deck(env, code, control, ring, reference, {"div_en": [(START, 1)]}, stop, saves, f"pll_{k}", "PLL mode"))
             for k, control in enumerate(controls)]
    deck.runs(env, decks)

    points, figures = [], {}
    for k in range(len(controls)):
        data = deck.table(env, f"pll_{k}", saves)
        time = data["time"]
        read = (time >= PRESET_READ) & (time <= PRESET_READ + PRESET_PERIODS * period)
        level = middle(data, read)
        out = measure.crossings(time, data[f"v({OUT})"], level, "rise")
        frequency = measure.frequency(out, PRESET_READ, CYCLES * PRESET_PERIODS)
        points.append((float(numpy.mean(data[f"v({CONTROL})"][read])), frequency))
        if k == 0:
            late = out[out >= PRESET_READ][:CYCLES * PRESET_PERIODS + 1]
            natural = measure.crossings(time, data[f"v({NATURAL})"], level, "rise")
            replacing = measure.crossings(time, data[f"v({REPLACING})"], level, "rise")
            source = measure.crossings(time, data[f"v({REFERENCE_SOURCE})"], vdd / 2, "rise")
            feedback = measure.crossings(time, data[f"v({FEEDBACK})"], vdd / 2, "rise")
            detector = measure.crossings(time, data[f"v({DETECTOR_INPUT})"], vdd / 2, "rise")
            figures = {
                "stretch": measure.cycle_stretch(late),
                "wander": measure.edge_wander(late),
                "delay": measure.path_delay(source[source > PRESET_READ], replacing),
                "skew": measure.path_delay(natural, feedback[feedback > PRESET_READ])
                - measure.path_delay(replacing, detector[detector > PRESET_READ]),
            }
    (v_low, f_low), (v_high, f_high) = points
    if f_high <= f_low:
        raise deck.BenchError(f"PLL mode: the ring does not speed up from {v_low:.4f} to {v_high:.4f} V")
    gain = (f_high - f_low) / (v_high - v_low)
    preset = v_low + (CYCLES * env["fref"] - f_low) / gain
    return preset, gain, figures


def middle(data, inside):
    """Half of VR's mean over the chosen samples, the level at which the mux and the restorers switch."""
    return float(numpy.mean(data[f"v({RING_SUPPLY})"][inside])) / 2


def window(env, code, preset, ring):
    """The first select window at the preset, REF idle: the natural edge at A inside it, and its lead and lag."""
    vdd = env["vdd"]
    stop = START + (CYCLES + 3) / (CYCLES * env["fref"])
    saves = [f"v({NATURAL})", f"v({SELECT})", f"v({SELECT_BAR})", f"v({RING_SUPPLY})"]
    text = deck.loop_deck(env, code, preset, ring, "0", CONTROLS, stop, saves, "window", "select window")
    deck.run(env, text, "window")
    data = deck.table(env, "window", saves)

    # the mux takes REF as SEL rises and returns to A as SELB rises; the other two edges fall where A and B agree
    opened = measure.crossings(data["time"], data[f"v({SELECT})"], vdd / 2, "rise")
    closed = measure.crossings(data["time"], data[f"v({SELECT_BAR})"], vdd / 2, "rise")
    natural = measure.crossings(data["time"], data[f"v({NATURAL})"], middle(data, data["time"] > START), "rise")

    # a start from rest can leave a short SEL glitch before the counter is released, which is no window
    opened = opened[opened > START]
    if not len(opened):
        raise deck.BenchError("the select counter opened no window")
    closed = closed[closed > opened[0]]
    if not len(closed):
        raise deck.BenchError("the select counter closed no window")
    inside = natural[(natural > opened[0]) & (natural < closed[0])]
    if not len(inside):
        raise deck.BenchError("no natural edge inside the first window")
    return inside[0], inside[0] - opened[0], closed[0] - inside[0]


def main():
    if len(sys.argv) == 3 and sys.argv[1] == "--step-ps":
        step = float(sys.argv[2]) * 1e-12
    elif len(sys.argv) == 1:
        step = 1e-12
    else:
        deck.fail("settle", "usage: settle.py [--step-ps PS]")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        env = deck.environment()
        env["step"] = step
        figures = settle(env)
    except (deck.BenchError, ValueError) as error:
        deck.fail("settle", str(error))
    for name, figure in figures.items():
        try:
            print(f"{name} = {figure()}")
        except ValueError as error:
            print(f"settle: {name} not measured: {error}", file=sys.stderr)
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_minutes = {(cpu.ru_utime - usage.ru_utime) / 60:.2f}")


def settle(env):
    vdd, period = env["vdd"], 1 / env["fref"]
    code, ring = pick_band(env)
    preset, gain, pll = pll_lock_point(env, code, ring)
    natural_edge, window_lead, window_lag = window(env, code, preset, ring)

    # the first reference edge reaches B 10 ps after the natural edge at A; the delay runs from the source's midpoint
    first = natural_edge - START_ERROR - pll["delay"] - deck.EDGE / 2

    # the loop itself, in MDLL mode from the first reference edge on
    periods = SETTLE_PERIODS + HELD_PERIODS
    stop = first + periods * period + period / 2
    saves = [f"v({NATURAL})", f"v({REPLACING})", f"v({OUT})", f"v({CONTROL})", f"v({RING_SUPPLY})", "i(vdd)"]
    reference = deck.reference_wave(first, period, periods + 1, vdd)
    deck.run(env, deck.loop_deck(env, code, preset, ring, reference, CONTROLS, stop, saves, "loop", "settle"), "loop")
    data = deck.table(env, "loop", saves)
    time = data["time"]
    level = middle(data, time > first)
    reference = measure.crossings(time, data[f"v({REPLACING})"], level, "rise")
    reference = reference[reference > first]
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

    # the offsets and the spur need exactly 16 cycles a period, so an unlocked run reports them as not measured
    return {
        "band_code": lambda: f"{code}",
        "kv_ghz_per_v": lambda: f"{gain / 1e9:.4f}",
        "vctrl_preset_v": lambda: f"{preset:.4f}",
        "pll_cycle_stretch_ps": lambda: f"{pll['stretch'] * 1e12:.3f}",
        "pll_edge_wander_ps": lambda: f"{pll['wander'] * 1e12:.3f}",
        "detector_skew_ps": lambda: f"{pll['skew'] * 1e12:.3f}",
        "window_lead_ps": lambda: f"{window_lead * 1e12:.2f}",
        "window_lag_ps": lambda: f"{window_lag * 1e12:.2f}",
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
        "half_cycle_error_ps": lambda: f"{measure.half_cycle_error(out_fall, out_rise, reference[-HELD_PERIODS - 1:], period / CYCLES) * 1e12:.3f}",
        "finfet_count": lambda: f"{measure.count_finfets(deck.netlist(env), 'mdll')}",
        "max_step_ps": lambda: f"{env['step'] * 1e12:.3f}",
    }


if __name__ == "__main__":
    main()
