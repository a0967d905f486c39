#!/usr/bin/env python3
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(1, str(Path(__file__).resolve().parents[1] / "model"))
import blocks  # noqa: E402
import deck  # noqa: E402

# the bias at mid band and the ring's usual level, which set the pump's reference currents
CODE = 2 ** (deck.BAND_BITS - 1)


def measure_at(bench, env):
    window = bench.thresholds(env)
    return bench.pump(env, CODE, deck.RING_GUESS, window), window


def main():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        env = deck.environment()
        bench = blocks.Bench(env)
        envs = {celsius: deck.at_temperature(env, celsius) for celsius in blocks.TEMPERATURES}
        with ThreadPoolExecutor(len(envs)) as pool:
            jobs = {celsius: pool.submit(measure_at, bench, at) for celsius, at in envs.items()}
            results = {celsius: job.result() for celsius, job in jobs.items()}
    except (deck.BenchError, ValueError) as error:
        deck.fail("pump", str(error))
    figures = {}
    worst = 0.0
    for celsius, (pump, (v_low, v_high)) in results.items():
        tag = deck.temperature_label(celsius)
        if not pump["geared"]:
            deck.fail("pump", "the pump has no gear input")
        figures[f"vc_low_v_{tag}"] = f"{v_low:.4f}"
        figures[f"vc_high_v_{tag}"] = f"{v_high:.4f}"
        for gear, label in ((0, "pll"), (1, "mdll")):
            figures[f"match_pct_{label}_{tag}"] = f"{pump[gear]['match'] * 100:.2f}"
            figures[f"icp_ua_{label}_{tag}"] = f"{pump[gear]['current'] * 1e6:.3f}"
            worst = max(worst, pump[gear]["match"])
        figures[f"gear_{tag}"] = f"{pump[1]['current'] / pump[0]['current']:.3f}"
    figures["match_pct"] = f"{worst * 100:.2f}"
    deck.print_figures(figures, usage)


if __name__ == "__main__":
    main()
