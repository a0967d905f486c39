#!/usr/bin/env python3
import argparse
import os
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import cosim  # noqa: E402
import measure  # noqa: E402

DECK = cosim.ROOT / "bench" / "cosim_smoke.sp"
CORNERS = {
    "tt_0v70_25c": ("TT", 0.70, 25),
    "ss_0v665_125c": ("SS", 0.665, 125),
    "ff_0v735_m40c": ("FF", 0.735, -40),
}
BAND_BITS = 10
VECTORS = (["v(ref)", "v(inwin)"] + [f"v(band{bit})" for bit in reversed(range(BAND_BITS))]
           + ["v(cp_en)", "v(vc_pre)", "v(div_en)", "v(repl_en)", "v(lock)"])

# the search as the deck's EL steers it: each bit's trial band, then the result
EXPECTED_BANDS = [512, 768, 640, 704, 736, 720, 728]
DECIDE_PERIODS = 4
SETTLE_PERIODS = 8

# the switch waits for 64 periods of INWIN, and the synchroniser and the output stage add up to 4 more
HELD_PERIODS = 64
SWITCH_LATENCY_PERIODS = 4
TOLERANCE_PERIODS = 0.05


def edges(data, name, vdd, direction):
    return measure.crossings(data["time"], data[f"v({name})"], vdd / 2, direction)


def levels(data, name, vdd, times):
    return np.interp(times, data["time"], data[f"v({name})"]) > vdd / 2


def phases(times, first_rise, period):
    """Where each time falls in the REF period, 0 at a rising edge and 0.5 at a falling one."""
    return np.mod(np.asarray(times) - first_rise, period) / period


def judge(data, vdd):
    """Figures of the start-up sequence read from the waveform."""
    rises = edges(data, "ref", vdd, "rise")
    if len(rises) < 3:
        raise ValueError(f"REF has {len(rises)} rising edges")
    period = float(np.median(np.diff(rises)))

    pre_rises = edges(data, "vc_pre", vdd, "rise")
    pre_falls = edges(data, "vc_pre", vdd, "fall")
    cp_rises = edges(data, "cp_en", vdd, "rise")
    div_rises = edges(data, "div_en", vdd, "rise")
    div_falls = edges(data, "div_en", vdd, "fall")
    if not len(pre_rises) or not len(pre_falls) or not len(cp_rises) or not len(div_rises) or not len(div_falls):
        raise ValueError("VC_PRE, CP_EN or DIV_EN never moved")

    # the band moves on falling edges of REF, so it is read on the rising ones after reset
    read = rises[rises > pre_rises[0]]
    codes = np.zeros(len(read), dtype=int)
    for bit in range(BAND_BITS):
        codes += levels(data, f"band{bit}", vdd, read).astype(int) << bit
    sequence = [int(codes[0])] + [int(code) for previous, code in zip(codes, codes[1:]) if code != previous]
    band_edges = np.sort(np.concatenate([edges(data, f"band{bit}", vdd, direction)
                                         for bit in range(BAND_BITS) for direction in ("rise", "fall")]))
    band_edges = band_edges[band_edges > pre_rises[0]]
    if not len(band_edges):
        raise ValueError("the band never moved after reset")

    # each search bit holds the divider, restarts it and reads EL; the last restart runs on into PLL mode
    pulses = min(len(div_rises), len(div_falls))
    gaps = min(len(div_falls), len(div_rises) - 1)
    high = (div_falls[:pulses] - div_rises[:pulses]) / period
    low = (div_rises[1:gaps + 1] - div_falls[:gaps]) / period
    if div_falls[0] < div_rises[0] or not gaps:
        raise ValueError("DIV_EN does not start low and pulse")

    # the switch to MDLL mode, once INWIN has held
    inwin_rises = edges(data, "inwin", vdd, "rise")
    repl_rises = edges(data, "repl_en", vdd, "rise")
    if not len(inwin_rises) or not len(repl_rises):
        raise ValueError("INWIN or REPL_EN never rose")

    band_phase = phases(band_edges, rises[0], period)
    div_phase = phases(np.concatenate([div_rises, div_falls]), rises[0], period)
    return {
        "band_sequence": sequence,
        "band_after_reset": sequence[0],
        "band_final": sequence[-1],
        "band_edge_phase_min": float(band_phase.min()),
        "band_edge_phase_max": float(band_phase.max()),
        "vc_pre_falls": len(pre_falls),
        "vc_pre_fall_ns": float(pre_falls[0] * 1e9),
        "last_band_edge_ns": float(band_edges[-1] * 1e9),
        "cp_en_rise_ns": float(cp_rises[0] * 1e9),
        "div_en_rises": len(div_rises),
        "div_en_falls": len(div_falls),
        "div_en_high_periods_min": float(high.min()),
        "div_en_high_periods_max": float(high.max()),
        "div_en_low_periods_min": float(low.min()),
        "div_en_low_periods_max": float(low.max()),
        "div_en_edge_phase_max": float(div_phase.max()),
        "repl_en_rises": len(repl_rises),
        "repl_en_periods_after_inwin": float((repl_rises[0] - inwin_rises[0]) / period),
        "repl_en_phase": float(phases(repl_rises[:1], rises[0], period)[0]),
    }


def misses(figures):
    """What differs from the sequencer's first states: precharge, a six-bit search, PLL mode, the switch."""
    bits = len(EXPECTED_BANDS) - 1
    found = []
    if figures["band_sequence"] != EXPECTED_BANDS:
        found.append(f"band went {figures['band_sequence']}, expected {EXPECTED_BANDS}")
    if not 0.5 < figures["band_edge_phase_min"] <= figures["band_edge_phase_max"] < 1:
        found.append("a band edge left the low half of REF")
    if figures["vc_pre_falls"] != 1:
        found.append(f"VC_PRE fell {figures['vc_pre_falls']} times")
    if abs(figures["vc_pre_fall_ns"] - figures["last_band_edge_ns"]) > 0.1:
        found.append("VC_PRE did not fall with the last band change")
    if abs(figures["cp_en_rise_ns"] - figures["vc_pre_fall_ns"]) > 0.1:
        found.append("CP_EN did not rise as VC_PRE fell")
    if figures["div_en_rises"] != bits or figures["div_en_falls"] != bits - 1:
        found.append(f"DIV_EN rose {figures['div_en_rises']} and fell {figures['div_en_falls']} times for {bits} bits")
    for name, periods in (("high", DECIDE_PERIODS), ("low", SETTLE_PERIODS)):
        for end in ("min", "max"):
            if abs(figures[f"div_en_{name}_periods_{end}"] - periods) > TOLERANCE_PERIODS:
                found.append(f"DIV_EN {name} for {figures[f'div_en_{name}_periods_{end}']:.2f} periods, {periods} expected")
    if figures["div_en_edge_phase_max"] >= 0.5:
        found.append("a DIV_EN edge left the high half of REF")
    if figures["repl_en_rises"] != 1 or not 0.5 < figures["repl_en_phase"] < 1:
        found.append("REPL_EN did not rise once, in the low half of REF")
    if not HELD_PERIODS <= figures["repl_en_periods_after_inwin"] <= HELD_PERIODS + SWITCH_LATENCY_PERIODS:
        found.append(f"REPL_EN rose {figures['repl_en_periods_after_inwin']:.2f} periods after INWIN")
    return found


def corner_file(name):
    process, vdd, temperature = CORNERS[name]
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    return (f".include {pdk}/asap7/models/ngspice/7nm_{process}.pm\n.temp {temperature}\n"
            f".param vdd={vdd}\n.include {cosim.ROOT / 'signoff' / 'wire1.spice'}\n"), vdd


def startup_file():
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    return f"set num_threads=1\nset ng_nomodcheck\nosdi {pdk}/asap7/models/osdi/bsimcmg.osdi\n"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--run-dir", required=True)
    parser.add_argument("--corner", default="tt_0v70_25c", choices=sorted(CORNERS))
    arguments = parser.parse_args()
    folder = Path(arguments.run_dir).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    start = resource.getrusage(resource.RUSAGE_CHILDREN)

    try:
        cosim.build(folder)
        text, vdd = corner_file(arguments.corner)
        (folder / "corner.spice").write_text(text)
        (folder / ".spiceinit").write_text(startup_file())
        (folder / "cosim_smoke.txt").unlink(missing_ok=True)
        environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
        result = subprocess.run(["ngspice", "-b", str(DECK)], cwd=folder, env=environment, capture_output=True, text=True)
        log = result.stdout + result.stderr
        (folder / "cosim_smoke.log").write_text(log)
        if result.returncode:
            raise cosim.CosimError(f"ngspice exited with {result.returncode}")
        cosim.check_log(log, "cosim_smoke")
        figures = judge(measure.read_table(folder / "cosim_smoke.txt", VECTORS), vdd)
    except (cosim.CosimError, ValueError) as error:
        print(f"cosim_smoke: {error}; see {folder}", file=sys.stderr)
        sys.exit(1)

    for name, value in figures.items():
        if isinstance(value, list):
            shown = " ".join(str(code) for code in value)
        else:
            shown = f"{value:.4f}" if isinstance(value, float) else value
        print(f"{name} = {shown}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_minutes = {(usage.ru_utime - start.ru_utime) / 60:.2f}")
    found = misses(figures)
    for message in found:
        print(f"cosim_smoke: {message}", file=sys.stderr)
    sys.exit(1 if found else 0)


if __name__ == "__main__":
    main()
