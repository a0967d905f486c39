#!/usr/bin/env python3
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402

RUNS = Path("build/signoff")
SETTLE = RUNS / "wavrix/spec/settle/tt_0v70_25c_fref_250000000.0"
TUNING = RUNS / "wavrix.sim.tuning/spec/tuning/tt_0v70_25c"
NOISE = RUNS / "wavrix.sim.blocks/spec/blocks/ff_0v735_m40c"
SOURCES = ("ring_thermal", "ring_flicker", "bias", "pump", "filter", "total")
DOC = Path("doc")


def need(path):
    if not path.exists():
        sys.exit(f"plots: {path} is missing; run the bench that makes it first")
    return path


def tuning():
    rows = numpy.genfromtxt(need(TUNING / "tuning.csv"), delimiter=",", names=True)
    figure, axis = plt.subplots(figsize=(5.5, 3.6))
    for code in numpy.unique(rows["code"]):
        chosen = rows[rows["code"] == code]
        axis.plot(chosen["vctrl_v"], chosen["frequency_ghz"], marker="o", label=f"code {int(code)}")
    axis.axhspan(4.0, 4.8, color="0.9", zorder=0)
    axis.set_xlabel("VCTRL (V)")
    axis.set_ylabel("ring frequency (GHz)")
    axis.set_title("CCRO tuning, schematic, tt 0.70 V 25 C (make tuning)", fontsize=9)
    axis.legend(fontsize=6, ncol=3)
    figure.tight_layout()
    figure.savefig(DOC / "ccro_tuning.png", dpi=110)


def settle():
    data = measure.read_table(need(SETTLE / "loop.txt"), ["v(xmdll.vctrl)"])
    errors = numpy.genfromtxt(need(SETTLE / "errors.csv"), delimiter=",")
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(5.5, 4.4), sharex=True)
    upper.plot(data["time"] * 1e9, data["v(xmdll.vctrl)"] * 1e3, linewidth=0.8)
    upper.set_ylabel("VCTRL (mV)")
    upper.set_title("settle, schematic, tt 0.70 V 25 C, 250 MHz (sign-off run of make test)", fontsize=9)
    lower.plot(errors[:, 0] * 1e9, errors[:, 1] * 1e12, marker="o", markersize=3)
    lower.axhline(0, color="0.6", linewidth=0.6)
    lower.set_ylabel("e_k (ps)")
    lower.set_xlabel("time (ns)")
    figure.tight_layout()
    figure.savefig(DOC / "settle.png", dpi=110)


def phase_noise():
    rows = numpy.genfromtxt(need(NOISE / "phase_noise.txt"), names=True)
    figure, axes = plt.subplots(1, 2, figsize=(7.5, 3.4), sharey=True)
    colours = dict(zip(SOURCES, ("C0", "C1", "C2", "C3", "C4", "k")))
    for axis, state in zip(axes, ("free", "locked")):
        for source in SOURCES:
            axis.semilogx(rows["frequency"], 10 * numpy.log10(rows[f"{state}_{source}"] / 2), color=colours[source],
                          linestyle="--" if source == "total" else "-", linewidth=1.2 if source == "total" else 0.9,
                          label=source.replace("_", " "))
        axis.set_xlabel("offset from 4 GHz (Hz)")
        axis.set_title("free-running ring" if state == "free" else "after the injection, MDLL mode", fontsize=8)
        axis.grid(True, which="major", linewidth=0.3)
    axes[0].set_ylabel("L(f) (dBc/Hz)")
    axes[0].set_ylim(-160, 0)
    axes[1].legend(fontsize=6, loc="lower left")
    figure.suptitle("phase noise estimate, schematic, ff 0.735 V -40 C (make blocks CORNER=ff_0v735_m40c)", fontsize=8)
    figure.tight_layout()
    figure.savefig(DOC / "phase_noise.png", dpi=90)


if __name__ == "__main__":
    plots = {"tuning": tuning, "settle": settle, "phase_noise": phase_noise}
    if len(sys.argv) < 2 or any(name not in plots for name in sys.argv[1:]):
        sys.exit("usage: plots.py tuning|settle|phase_noise ...")
    for name in sys.argv[1:]:
        plots[name]()
