#!/usr/bin/env python3
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(1, str(Path(__file__).resolve().parents[1] / "model"))
import blocks  # noqa: E402
import deck  # noqa: E402
import loop as model_loop  # noqa: E402
import measure  # noqa: E402
from deck import OUT, RING_SUPPLY  # noqa: E402

# the range's ends, each with the reference that gives it
ENDS = {"4g0": 4.0e9, "4g8": 4.8e9}
SPREAD = model_loop.SPREAD

# Kv from ring runs at VMID +-KV_STEP, read over the last eight cycles before each length. At ff the
# 3.5 ns runs read Kv 48 % above 11.5 ns runs at 25 C, so the short reading is printed beside the long one.
READ_CYCLES = 8
SHORT_RUN = 3.5e-9
LONG_RUN = 7e-9
KV_SETTLED = 2e-4
KV_AGREEMENT = 0.05

# filter impedance at VCTRL with the pump, bias and comparator on it, fed its DC level through an inductor
# whose reactance is 2.6e5 times the filter's at the sweep's start
AC_SWEEP = "dec 40 10k 200meg"
FEED_HENRY = 1e9
AC_CODE = 2 ** (deck.BAND_BITS - 1)


def kv_runs(bench, env, code, vmid, curve):
    """Kv at one code from two ring runs at VMID +-KV_STEP, read at SHORT_RUN and at LONG_RUN."""
    controls = [vmid - blocks.KV_STEP, vmid + blocks.KV_STEP]
    with ThreadPoolExecutor(2) as pool:
        jobs = [pool.submit(ring_reads, bench, env, code, control, curve.ring(code, control), curve.frequency(code, control))
                for control in controls]
        reads = [job.result() for job in jobs]
    span = controls[1] - controls[0]
    result = {}
    for length in (SHORT_RUN, LONG_RUN):
        frequencies = [read[length][0] for read in reads]
        result[length] = {"kv": (frequencies[1] - frequencies[0]) / span, "frequency": sum(frequencies) / 2,
                          "move": max(abs(read[length][1]) for read in reads)}
    if result[LONG_RUN]["move"] > KV_SETTLED:
        raise deck.BenchError(f"code {code}: the ring's period still moves by {result[LONG_RUN]['move'] * 100:.3f} % "
                              f"over the {READ_CYCLES} cycles before {LONG_RUN * 1e9:.1f} ns")
    return result


def ring_reads(bench, env, code, control, ring, frequency):
    """The free ring at a held VCTRL, its frequency and period move over the last cycles before each run length."""
    name = f"{env['prefix']}kv_{code}_{round(control * 1e4)}"
    step = 1 / (blocks.FREQUENCY_STEPS * max(frequency, blocks.RANGE_HIGH))
    data = bench.held(env, code, control, ring, [], {}, LONG_RUN, step, [f"v({OUT})", f"v({RING_SUPPLY})"], name,
                      "ring frequency", after_preroll=LONG_RUN)
    edges = measure.crossings(data["time"], data[f"v({OUT})"], bench.vdd / 4, "rise")
    try:
        return {length: measure.frequency_before(edges, length, READ_CYCLES) for length in (SHORT_RUN, LONG_RUN)}
    except ValueError as error:
        raise deck.BenchError(f"{name}: {error}") from None


def impedances(env, vmid, ring):
    """The impedance at VCTRL in PLL mode at each R and C scale, by .ac, as {(r_scale, c_scale): (frequencies, Z)}."""
    text = deck.netlist(env)
    vdd = env["vdd"]
    nets = {"iref": "iref", "vctrl": "vctrl", "vr": "vr", "ibp": "ibp", "ibn": "ibn", "vmid": "vmid", "vdd": "vdd", "vss": "0",
            "up": "0", "upb": "vdd", "dn": "0", "dnb": "vdd", "cp_en": "vdd", "vc_pre": "0", "repl_en": "0",
            "repl_enb": "vdd", "ck": "0", "vc_hi": "vc_hi", "vc_lo": "vc_lo"}
    lines = ["vdd vdd 0 {vdd}", "iref vdd iref 10u", f"vring vr 0 {ring:.4f}",
             deck.instance(text, "bias", "xbias", nets), deck.instance(text, "cp", "xpump", nets),
             deck.instance(text, "lf", "xfilter", nets), deck.instance(text, "vcwin", "xwindow", nets),
             *deck.wire_loads(["vctrl"]),
             f"vfeed feed 0 {vmid:.5f}", f"lfeed feed vctrl {FEED_HENRY:g}", "iprobe 0 vctrl dc 0 ac 1"]
    lines += [f"vband{bit} band{bit} 0 {vdd * ((AC_CODE >> bit) & 1):.4f}" for bit in range(deck.BAND_BITS)]
    cases = [(r_scale, c_scale) for r_scale in SPREAD for c_scale in SPREAD]
    name = env["prefix"] + "filter"
    control = ["set wr_singlescale", "set wr_vecnames", "set numdgt=15"]
    for k, (r_scale, c_scale) in enumerate(cases):
        control += [f"alterparam rspread = {r_scale:g}", f"alterparam cspread = {c_scale:g}", "reset", f"ac {AC_SWEEP}",
                    "let real_part = real(v(vctrl))", "let imaginary_part = imag(v(vctrl))",
                    f"wrdata {name}_{k}.txt real_part imaginary_part"]
    with blocks.SIMULATORS:
        log = deck.run(env, deck.deck(env, "\n".join(lines), "\n".join(control), "filter impedance"), name,
                       deck.OPERATING_POINT_FAILURES)
    deck.check_temperature(log, env["temperature"], name)
    result = {}
    for k, case in enumerate(cases):
        try:
            data = measure.read_table(env["folder"] / f"{name}_{k}.txt", ["real_part", "imaginary_part"], "frequency")
        except ValueError as error:
            raise deck.BenchError(f"{name}: {error}") from None
        result[case] = (data["frequency"], data["real_part"] + 1j * data["imaginary_part"])
    return result


def curve_slope(curve, code, control):
    """df/dVCTRL of the bias table through the ring's fitted f(I), at one code."""
    return (curve.frequency(code, control + blocks.KV_STEP) - curve.frequency(code, control - blocks.KV_STEP)) / (2 * blocks.KV_STEP)


def main():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        env = deck.environment()
        figures = run(env)
    except (deck.BenchError, ValueError) as error:
        deck.fail("loopgain", str(error))
    deck.print_figures(figures, usage)


def run(env):
    celsius = blocks.corner_temperature(env)
    corner = deck.at_temperature(env, celsius)
    bench = blocks.Bench(env, typical=celsius)

    # the curve through mid code at VMID and the top code at the upper tap
    bias, v_low, v_high, curve = bench.first_curve(corner)
    vmid, top = bias.vmid, bench.top_code
    frequency, ring = bench.ring_point(corner, top, v_high, curve.ring(top, v_high), curve.frequency(top, v_high))
    curve.add(top, v_high, frequency, ring)
    codes = {label: curve.code_for(target, vmid, top) for label, target in ENDS.items()}

    # Kv at both ends, the pump in both gears and the filter's impedance
    ring_mid = curve.ring(AC_CODE, vmid)
    with ThreadPoolExecutor(len(codes) + 2) as pool:
        kv_jobs = {label: pool.submit(kv_runs, bench, corner, code, vmid, curve) for label, code in codes.items()}
        pump_job = pool.submit(bench.pump, corner, AC_CODE, ring_mid, (v_low, v_high))
        filter_job = pool.submit(impedances, corner, vmid, ring_mid)
        kvs = {label: job.result() for label, job in kv_jobs.items()}
        pump, filters = pump_job.result(), filter_job.result()
    if not pump["geared"]:
        raise deck.BenchError("the pump has no gear input")
    low_gear, _, gear = blocks.pump_summary(pump)
    icp = low_gear["current"]

    # PLL mode at each end of the range, across the control window and at each R and C scale
    places = {"low": v_low, "mid": vmid, "high": v_high}
    cases, ratios = [], {}
    for label, target in ENDS.items():
        code, kv = codes[label], kvs[label][LONG_RUN]["kv"]
        middle = curve_slope(curve, code, vmid)
        for place, control in places.items():
            ratios[(label, place)] = curve_slope(curve, code, control) / middle
            current = float(numpy.interp(control, pump[0]["controls"], pump[0]["currents"]))
            for (r_scale, c_scale), (frequencies, impedance) in filters.items():
                found = model_loop.pll_measured(frequencies, impedance, current, kv * ratios[(label, place)],
                                                target / deck.CYCLES)
                cases.append({**found, "ghz": target / 1e9, "control": control, "r_scale": r_scale, "c_scale": c_scale})
    worst = model_loop.worst_case(cases)

    figures = {
        "loop_bw_mhz": f"{worst['bandwidth']['bandwidth_hz'] / 1e6:.4f}",
        "loop_pm_deg": f"{worst['margin']['margin_deg']:.3f}",
        "loop_bw_low_mhz": f"{min(case['bandwidth_hz'] for case in cases) / 1e6:.4f}",
        "loop_crossover_low_mhz": f"{min(case['crossover_hz'] for case in cases) / 1e6:.4f}",
        "loop_crossover_high_mhz": f"{max(case['crossover_hz'] for case in cases) / 1e6:.4f}",
    }
    for what in ("margin", "bandwidth"):
        case = worst[what]
        figures.update({f"worst_{what}_ghz": f"{case['ghz']:.1f}", f"worst_{what}_vctrl_v": f"{case['control']:.4f}",
                        f"worst_{what}_r_scale": f"{case['r_scale']:g}", f"worst_{what}_c_scale": f"{case['c_scale']:g}"})
    figures.update({
        "icp_ua_pll": f"{icp * 1e6:.3f}",
        "icp_ua_pll_vc_low": f"{numpy.interp(v_low, pump[0]['controls'], pump[0]['currents']) * 1e6:.3f}",
        "icp_ua_pll_vc_high": f"{numpy.interp(v_high, pump[0]['controls'], pump[0]['currents']) * 1e6:.3f}",
        "icp_ua_mdll": f"{pump[1]['current'] * 1e6:.3f}",
        "pump_gear": f"{gear:.3f}",
        "vc_low_v": f"{v_low:.4f}",
        "vc_high_v": f"{v_high:.4f}",
        "vmid_v": f"{vmid:.4f}",
    })
    worst_agreement = 0.0
    for label, code in codes.items():
        long, short = kvs[label][LONG_RUN], kvs[label][SHORT_RUN]
        agreement = abs(short["kv"] / long["kv"] - 1)
        worst_agreement = max(worst_agreement, agreement)
        figures.update({
            f"band_code_{label}": f"{code}",
            f"ring_ghz_{label}": f"{long['frequency'] / 1e9:.4f}",
            f"kv_ghz_per_v_{label}": f"{long['kv'] / 1e9:.4f}",
            f"kv_short_ghz_per_v_{label}": f"{short['kv'] / 1e9:.4f}",
            f"kv_agreement_pct_{label}": f"{agreement * 100:.2f}",
            f"period_move_pct_{label}": f"{long['move'] * 100:.4f}",
            f"period_move_short_pct_{label}": f"{short['move'] * 100:.4f}",
            f"kv_ratio_vc_low_{label}": f"{ratios[(label, 'low')]:.3f}",
            f"kv_ratio_vc_high_{label}": f"{ratios[(label, 'high')]:.3f}",
        })
    figures["kv_agreement_pct"] = f"{worst_agreement * 100:.2f}"
    if worst_agreement > KV_AGREEMENT:
        print(f"loopgain: Kv at {SHORT_RUN * 1e9:.1f} and {LONG_RUN * 1e9:.1f} ns differ by {worst_agreement * 100:.1f} %",
              file=sys.stderr)
    frequencies, impedance = filters[(1.0, 1.0)]
    figures["filter_kohm_1mhz"] = f"{numpy.interp(6.0, numpy.log10(frequencies), numpy.abs(impedance)) / 1e3:.3f}"
    return figures


if __name__ == "__main__":
    main()
