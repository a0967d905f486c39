#!/usr/bin/env python3
import argparse
import math
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import loop  # noqa: E402
import verilate  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "model" / "benches" / "step.sv"
BEFORE = 4
START = "step_start_locked"
FIGURES = ("step_band_changes", "step_cycle_slips", "step_lock_losses", "step_lock_held")
NUMBER = r"-?[0-9]+(?:\.[0-9]+)?"
LINE = re.compile(rf"^(step_[a-z_]+) = ({NUMBER})$")
ERROR = re.compile(rf"^step_error_ps_(m?)([0-9]+) = ({NUMBER})$")


def name(k):
    return f"step_error_ps_m{-k}" if k < 0 else f"step_error_ps_{k}"


def parse(output, periods=None):
    """The bench's output as ({k: error_ps}, {figure: value}); any step_ line out of form fails."""
    errors, figures = {}, {}
    for line in output.splitlines():
        text = line.strip()
        if not text.startswith("step_"):
            continue
        match = ERROR.match(text)
        if match:
            k = -int(match.group(2)) if match.group(1) else int(match.group(2))
            if match.group(1) and k == 0:
                raise ValueError(f"step printed a garbled line: {text}")
            if k in errors:
                raise ValueError(f"step printed {name(k)} twice")
            errors[k] = float(match.group(3))
            continue
        match = LINE.match(text)
        if not match or match.group(1).startswith("step_error_ps"):
            raise ValueError(f"step printed a garbled line: {text}")
        if match.group(1) in figures:
            raise ValueError(f"step printed {match.group(1)} twice")
        figures[match.group(1)] = float(match.group(2))
    if START not in figures:
        raise ValueError(f"step printed no {START}")
    if not figures[START]:
        if errors:
            raise ValueError("step printed errors without lock")
        return errors, figures
    missing = [figure for figure in FIGURES if figure not in figures]
    after = periods if periods is not None else max((k for k in errors if k >= 0), default=-1) + 1
    missing += [name(k) for k in range(-BEFORE, max(after, 1)) if k not in errors]
    if missing:
        raise ValueError("step printed no " + ", ".join(missing))
    extra = [name(k) for k in errors if not -BEFORE <= k < after]
    if extra:
        raise ValueError("step printed unasked " + ", ".join(extra))
    if not all(math.isfinite(value) for value in errors.values()):
        raise ValueError("step printed an error that is not finite")
    return errors, figures


def build(parameter_file, folder):
    return verilate.build_model_bench(parameter_file, folder, BENCH, "step")


def run(build_folder, temperature=25.0, step_ps=10.0, periods=40):
    """Runs a built bench; returns ({k: error_ps}, figures)."""
    if not -40.0 <= temperature <= 125.0:
        raise ValueError(f"die temperature {temperature:g} C outside -40 to 125 C")
    if periods < 1:
        raise ValueError(f"{periods} periods after the step, at least 1 needed")
    arguments = [f"+temperature_c={temperature!r}", f"+step_ps={step_ps!r}", f"+periods={int(periods)}"]
    return parse(verilate.run(build_folder, arguments), periods)


def simulate(parameter_file, folder, temperature=25.0, step_ps=10.0, periods=40):
    return run(build(parameter_file, folder), temperature, step_ps, periods)


def step(parameter_file, folder, temperature=25.0, step_ps=10.0, periods=40):
    """error_ps by period, k = 0 the first moved reference edge and k < 0 before it, and the lock flag.

    Without lock at the step the dictionary is empty.
    """
    errors, figures = simulate(parameter_file, folder, temperature, step_ps, periods)
    return errors, bool(figures[START])


def temperature_scale(parameters, celsius):
    # the ring's frequency over 25 C, as in ccro_model
    if celsius < 25.0:
        return 1.0 + (parameters["F_COLD_RATIO"] - 1.0) * (25.0 - celsius) / 65.0
    return 1.0 + (parameters["F_HOT_RATIO"] - 1.0) * (celsius - 25.0) / 100.0


def loop_step(parameters, temperature=25.0, step_ps=10.0, periods=40, error_before_ps=0.0):
    """loop.mdll_response to the step, as e(k) - e(-1) for k = 0 on, with the gains the model has there.

    Those are Kv times the ring's temperature scale, R and C times the corner's spread, and the pump
    current on the side of error_before_ps (DN below zero, UP above), which a change of e lengthens.
    """
    mismatch = loop.at_temperature(parameters, "ICP_MISMATCH", temperature) if "ICP_MISMATCH" in parameters else 0.0
    side = -1.0 if error_before_ps < 0.0 else 1.0 if error_before_ps > 0.0 else 0.0
    icp = parameters["ICP_A"] * (1.0 + 0.5 * side * mismatch)
    kv = parameters["KV_HZ_PER_V"] * temperature_scale(parameters, temperature)
    r = parameters["R_OHM"] * parameters.get("RSPREAD", 1.0)
    c1, c2 = (parameters[name] * parameters.get("CSPREAD", 1.0) for name in ("C1_F", "C2_F"))
    fref = parameters["FREF_HZ"]
    gains = loop.mdll_gains(icp, kv, r, c1, c2, loop.DIVIDE * fref, fref, parameters["GEAR"])
    return loop.mdll_response(loop.at_temperature(parameters, "BETA", temperature), gains["p"], gains["g"], gains["q"], gains["a"],
                              start_ps=-step_ps, periods=periods)


def main():
    parser = argparse.ArgumentParser(description="reference phase step of wavrix_ctrl around the real-number model")
    parser.add_argument("parameters", help="model parameter file")
    parser.add_argument("folder", help="run folder")
    parser.add_argument("--temperature", type=float, default=25.0, help="die temperature in C, 25 by default")
    parser.add_argument("--step-ps", type=float, default=10.0, help="reference step in ps, positive later")
    parser.add_argument("--periods", type=int, default=40, help="periods recorded from the step on")
    arguments = parser.parse_args()
    try:
        errors, figures = simulate(arguments.parameters, arguments.folder, arguments.temperature,
                                   arguments.step_ps, arguments.periods)
    except (verilate.VerilateError, ValueError, OSError) as error:
        print(f"step: {error}", file=sys.stderr)
        sys.exit(1)
    for figure, value in figures.items():
        print(f"{figure} = {value:g}")
    for k in sorted(errors):
        print(f"{name(k)} = {errors[k]:.6f}")


if __name__ == "__main__":
    main()
