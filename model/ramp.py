#!/usr/bin/env python3
import argparse
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import verilate  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "model" / "benches" / "ramp.sv"
FIGURES = ("ramp_cycle_slips", "ramp_lock_losses", "ramp_band_steps", "ramp_peak_error_ps", "ramp_inwin_margin_ps",
           "ramp_window_margin_ps")
START = "ramp_start_locked"
LINE = re.compile(r"^(ramp_[a-z_]+) = (-?[0-9.]+)$")


def parse(output):
    figures = {}
    for line in output.splitlines():
        match = LINE.match(line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    if START not in figures:
        raise ValueError(f"ramp printed no {START}")
    if not figures[START]:
        return figures
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        raise ValueError("ramp printed no " + ", ".join(missing))
    return figures


def ramp(parameter_file, folder):
    return parse(verilate.run(verilate.build_model_bench(parameter_file, folder, BENCH, "ramp")))


def main():
    parser = argparse.ArgumentParser(description="temperature ramp of wavrix_ctrl around the real-number model")
    parser.add_argument("parameters", help="model parameter file")
    parser.add_argument("folder", help="run folder")
    arguments = parser.parse_args()
    try:
        figures = ramp(arguments.parameters, arguments.folder)
    except (verilate.VerilateError, ValueError, OSError) as error:
        print(f"ramp: {error}", file=sys.stderr)
        sys.exit(1)
    for name, value in figures.items():
        print(f"{name} = {value:g}")


if __name__ == "__main__":
    main()
