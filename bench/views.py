#!/usr/bin/env python3
import resource
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import ccro_mc  # noqa: E402
import deck  # noqa: E402

RUN = 6e-9


def main():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        env = deck.environment()
        levels = ccro_mc.level_texts()
        code = 2 ** (deck.BAND_BITS - 1)
        vmid = env["vdd"] / 2
        start = f"{deck.ring_start(deck.RING_GUESS)} {ccro_mc.bias_point(env, code, vmid, deck.RING_GUESS)}"
        views = {"merged": env["cells"], "unit": ccro_mc.unit_view(env["cells"], ccro_mc.UNITS, ccro_mc.sizes())}
        vectors = " ".join(f"v({node})" for node in ccro_mc.PHASES)
        read = RUN - (ccro_mc.READ_CYCLES + 1.5) / ccro_mc.TARGET
        decks = []
        for name, cells in views.items():
            control = ccro_mc.transient(RUN, read, ccro_mc.TIMING_STEPS, vectors, name)
            decks.append((name, ccro_mc.assemble(env, cells, levels, ccro_mc.free_running(env, code, vmid, start), control, f"{name} view")))
        ccro_mc.Runner(env, 2).run(decks)
        results = {name: ccro_mc.spacing(env, name, RUN) for name in views}
    except (deck.BenchError, ValueError) as failure:
        deck.fail("views", str(failure))

    (merged_error, merged_period), (unit_error, unit_period) = results["merged"], results["unit"]
    print(f"period_merged_ps = {merged_period * 1e12:.4f}")
    print(f"period_unit_ps = {unit_period * 1e12:.4f}")
    print(f"spacing_err_merged_ps = {merged_error * 1e12:.4f}")
    print(f"spacing_err_unit_ps = {unit_error * 1e12:.4f}")
    print(f"period_diff_ps = {abs(unit_period - merged_period) * 1e12:.4f}")
    print(f"spacing_diff_ps = {abs(unit_error - merged_error) * 1e12:.4f}")
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_minutes = {(cpu.ru_utime - usage.ru_utime) / 60:.2f}")


if __name__ == "__main__":
    main()
