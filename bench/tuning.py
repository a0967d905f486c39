#!/usr/bin/env python3
import os
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import deck  # noqa: E402

# codes at the range's ends, all at VMID; Kv at 25 C near the typical corner's 4 GHz band
END_CODES = [0, 2 ** deck.BAND_BITS - 1]
KV_CODE = 224
KV_STEP = 0.1
TEMPERATURES = [-40.0, 25.0, 125.0]

# two ngspice runs at a time
WORKERS = 2

# After VR's start-up bump the ring with this bias still slows by up to about 1 % over the last eight cycles
# of the 14 ns run, so the movement of every point is printed beside it.
TOLERANCE = 0.015


def ring_guess(code):
    """VR rises from about 0.40 V at code 0 to 0.54 V at the top code at ss, 125 C."""
    return 0.40 + 0.14 * code / (2 ** deck.BAND_BITS - 1)


def points(env):
    """(label, environment, code, control) for every run at this corner.

    The slow corner sets the range's high end and the fast corner its low end, so each visits both
    temperature ends at its own end of the code, and the slow corner also reads code 0. The typical
    corner gives Kv.
    """
    process = os.environ.get("SIGNOFF_PROCESS", "")
    corner = float(os.environ.get("SIGNOFF_TEMP", "25"))
    vmid = env["vdd"] / 2
    codes = {"ss": END_CODES, "ff": END_CODES[:1]}.get(process, [])
    chosen = []
    for temperature in (TEMPERATURES[0], TEMPERATURES[-1]):
        other = env if temperature == corner else deck.at_temperature(env, temperature)
        label = "" if temperature == corner else f"_t{round(temperature)}".replace("-", "m")
        chosen += [(label, other, code, vmid) for code in codes]
    if process == "tt":
        chosen += [("_kv", env, KV_CODE, vmid - KV_STEP), ("_kv", env, KV_CODE, vmid + KV_STEP)]
    if not chosen:
        raise deck.BenchError(f"no tuning points for process {process!r}")
    return chosen


def main():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        env = deck.environment()
        chosen = points(env)
        with ThreadPoolExecutor(WORKERS) as pool:
            drifts = [[] for _ in chosen]
            runs = [pool.submit(deck.ring_frequency, other, code, control, ring_guess(code), TOLERANCE, drift)
                    for (_, other, code, control), drift in zip(chosen, drifts)]
            results = [run.result() for run in runs]
    except deck.BenchError as error:
        deck.fail("tuning", str(error))
    rows = [(label, code, control, frequency, ring) for (label, _, code, control), (frequency, ring) in zip(chosen, results)]
    for (label, code, control, frequency, ring), [drift] in zip(rows, drifts):
        print(f"f_{code}_{round(control * 1000)}{label}_ghz = {frequency / 1e9:.4f}")
        print(f"vr_{code}_{round(control * 1000)}{label}_v = {ring:.4f}")
        print(f"drift_{code}_{round(control * 1000)}{label}_pct = {drift * 100:.3f}")
    kv = [frequency for label, _, _, frequency, _ in rows if label == "_kv"]
    if kv:
        print(f"kv_ghz_per_v = {(kv[1] - kv[0]) / (2 * KV_STEP) / 1e9:.4f}")
    lines = ["label,code,vctrl_v,frequency_ghz,vr_v"]
    lines += [f"{label.lstrip('_') or 'corner'},{code},{control:.3f},{frequency / 1e9:.5f},{ring:.4f}" for label, code, control, frequency, ring in rows]
    (env["folder"] / "tuning.csv").write_text("\n".join(lines) + "\n")
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_minutes = {(cpu.ru_utime - usage.ru_utime) / 60:.2f}")


if __name__ == "__main__":
    main()
