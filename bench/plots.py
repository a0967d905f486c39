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


if __name__ == "__main__":
    plots = {"tuning": tuning, "settle": settle}
    if len(sys.argv) < 2 or any(name not in plots for name in sys.argv[1:]):
        sys.exit("usage: plots.py tuning|settle ...")
    for name in sys.argv[1:]:
        plots[name]()
