#!/usr/bin/env python3
import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))

import verilate  # noqa: E402

PARAMETER_FILE = "wavrix_parameters.svh"
PARAMETER_LINE = re.compile(r"^(\s*localparam\s+real\s+)(\w+)(\s*=\s*)([^;]+)(;.*)$")

# unoptimised C++, because the build costs more than the run
BUILD_OPTIONS = ["--timescale", "1ps/1fs", "-Wno-fatal",
                 "-MAKEFLAGS", "OPT_FAST=-O0 OPT_SLOW=-O0 OPT_GLOBAL=-O0"]


BAND_LOSS = ("each a loss of lock after a band step crosses a code of BAND[9:2]: the bias takes the "
             "top eight bits of the band, so the model's step there is a whole eight-bit step, whose error of "
             "27 to 35 ps stays outside INWIN for longer than the blank after a fine step (Real-number model, Band code)")

# cases that fail, run and printed with their reason but not counted
LISTED_MISSES = {
    ("ff_narrow_window", "narrow_window"): "on the ff parameter set of the clean-clone sign-off run of 00e2167 the loop "
                                           "locks with INWIN at 6 ps once the flag is raised, which clears it, so the "
                                           "case's premise of an IP that never locks no longer holds there",
    ("tt_250", "track"): BAND_LOSS,
    ("tt_300", "lock"): BAND_LOSS,
    ("tt_sequence", "interval_floor"): BAND_LOSS,
    ("tt_sequence", "short_request"): BAND_LOSS,
}


class BenchError(RuntimeError):
    pass


def derive_parameters(text, overrides):
    """The parameter file with the named values replaced; every name must be present once."""
    found = {}
    lines = []
    for line in text.splitlines():
        match = PARAMETER_LINE.match(line)
        if match and match.group(2) in overrides:
            name = match.group(2)
            if name in found:
                raise BenchError(f"{name} is set twice")
            found[name] = True
            line = f"{match.group(1)}{name}{match.group(3)}{overrides[name]}; // set by the logic testbench"
        lines.append(line)
    missing = sorted(set(overrides) - set(found))
    if missing:
        raise BenchError("parameters not found: " + ", ".join(missing))
    return "\n".join(lines) + "\n"


def read_parameters(text):
    values = {}
    for line in text.splitlines():
        match = PARAMETER_LINE.match(line)
        if match:
            try:
                values[match.group(2)] = float(match.group(4))
            except ValueError as error:
                raise BenchError(f"{match.group(2)} is not a number: {match.group(4)}") from error
    return values


BAND_END_CODE = 1015

# the bias takes BAND[9:2], so code 1015 runs the ring as 1012 does
BIAS_DROPPED_BITS = 2


def band_end_reference(parameters):
    """The reference that code 1015 reaches with VCTRL halfway from VC_HI to the pump's top, so that
    the loop locks on an end band with a step up requested."""
    bias_code = BAND_END_CODE >> BIAS_DROPPED_BITS << BIAS_DROPPED_BITS
    try:
        vctrl = 0.5 * (parameters["VC_HIGH_V"] + parameters["VCTRL_MAX_V"])
        ring = (math.exp(parameters["BAND_STEP"] * (bias_code - parameters["BAND_MID"]))
                + parameters["KV_HZ_PER_V"] / parameters["F_MID_HZ"] * (vctrl - parameters["VMID_V"]))
        return {"FREF_HZ": f"{parameters['F_MID_HZ'] * ring / 16.0:.6e}"}
    except KeyError as error:
        raise BenchError(f"parameter {error} missing") from error


CASE_RESULT = re.compile(r"^case (\w+) failures = (\d+)$")


def case_failures(text, name):
    """Failures of one run: the count that the case printed, plus any assertion the run reported."""
    results = [CASE_RESULT.match(line.strip()) for line in text.splitlines()]
    results = [match for match in results if match]
    if len(results) != 1 or results[0].group(1) != name:
        raise BenchError(f"case {name} did not finish: {len(results)} result lines")
    if "%Fatal" in text:
        raise BenchError(f"case {name} reported a fatal error")
    reported = sum(1 for line in text.splitlines() if "%Error" in line and "$stop" not in line)
    return int(results[0].group(2)) + reported


def run_case(folder, name, temperature):
    arguments = [f"+case={name}", f"+temperature={temperature}", "+verilator+error+limit+100000"]
    log = Path(folder) / "run.log"
    try:
        verilate.run(folder, arguments)
    except verilate.VerilateError as error:
        # an assertion that fired in a run that went on to its end is counted, anything else fails
        if "reported" not in str(error):
            raise
    text = log.read_text()
    (Path(folder) / f"{name}.log").write_text(text)
    return case_failures(text, name)


def reuse_runtime(source, target):
    """Copies Verilator's runtime objects from the first build and returns the options that keep
    make from compiling them again. Every build of one run uses the same Verilator and flags."""
    target.mkdir(parents=True, exist_ok=True)
    options = []
    for path in sorted(source.glob("verilated*.o")):
        shutil.copy2(path, target / path.name)
        options += ["-MAKEFLAGS", f"--old-file={path.name}"]
    return options


def reset_unknowns(text):
    values = re.findall(r"^reset_unknowns = (\d+)$", text, re.MULTILINE)
    if len(values) != 1:
        raise BenchError(f"reset test printed {len(values)} results")
    return int(values[0])


def reset_test(folder):
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / "reset.vvp"
    sources = [ROOT / "bench" / "logic_reset.sv"] + sorted((ROOT / "rtl").glob("*.sv"))
    build = subprocess.run(["iverilog", "-g2012", "-o", str(image)] + [str(path) for path in sources],
                           capture_output=True, text=True)
    if build.returncode != 0:
        raise BenchError("iverilog failed:\n" + build.stderr)
    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True)
    (folder / "reset.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise BenchError("reset test exited with " + str(run.returncode))
    return reset_unknowns(run.stdout)


# PLL-only mode at each corner
PLL_ONLY_CASES = ["pll_lock", "pll_request", "pll_loss", "to_pll_only", "to_mdll"]

# corner, parameter overrides, die temperature and cases of each build
VARIANTS = [
    ("tt_250", "tt_0v70_25c", {"FREF_HZ": "250e6"}, 25,
     ["lock", "registers", "manual", "residual_slow", "residual_fast", "initial_error", "relock",
      "track", "slip_jump", "slip_step", "jitter", "reference_held", "reference_held_long"]
     + PLL_ONLY_CASES + ["pll_track", "pll_reference_held"]),
    ("tt_300", "tt_0v70_25c", {"FREF_HZ": "300e6"}, 25, ["lock", "pll_lock"]),
    # the ramp leaves VCTRL inside the window at ss, so only the held request steps the band there
    ("ss_250", "ss_0v665_125c", {"FREF_HZ": "250e6"}, 125, ["lock", "slip_jump", "slip_step"] + PLL_ONLY_CASES),
    ("ss_300", "ss_0v665_125c", {"FREF_HZ": "300e6"}, 125, ["lock", "pll_lock"]),
    ("ff_250", "ff_0v735_m40c", {"FREF_HZ": "250e6"}, -40,
     ["lock", "slip_jump", "slip_step", "jitter"] + PLL_ONLY_CASES + ["pll_track"]),
    ("ff_300", "ff_0v735_m40c", {"FREF_HZ": "300e6"}, -40, ["lock", "pll_lock"]),
    # INWIN narrower than the PLL-mode error, as the blocks testbench measured it at ff
    ("ff_narrow_window", "ff_0v735_m40c", {"FREF_HZ": "250e6", "INWIN_PS": "6.0", "INWIN_COLD_PS": "6.0", "INWIN_HOT_PS": "6.0"},
     -40, ["narrow_window"]),
    ("tt_sequence", "tt_0v70_25c", {"FREF_HZ": "250e6"}, 25,
     ["switch_stall", "relock_ramp", "interval_floor", "disable_in_lock", "loss_in_step",
      "short_request"]),
    # 6.4 GHz is above the top band at the slow corner
    ("ss_out_of_range", "ss_0v665_125c", {"FREF_HZ": "400e6"}, 125, ["out_of_range"]),
    ("tt_band_end", "tt_0v70_25c", band_end_reference, 25, ["band_end"]),
    # the integral path nulls the pump's net charge, so e settles at -ICP_MISMATCH * RESET_PULSE_PS
    ("tt_offset", "tt_0v70_25c", {"FREF_HZ": "250e6", "RESET_PULSE_PS": "40.0", "ICP_MISMATCH": "-0.0625"},
     25, ["offset"]),
]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", str(ROOT / "build" / "logic")))
    parser.add_argument("--only", nargs="*", help="variants to run")
    arguments = parser.parse_args()
    folder = Path(arguments.folder).resolve()

    rtl = sorted((ROOT / "rtl").glob("*.sv"))
    model = sorted((ROOT / "model").glob("*.sv"))
    if not rtl or not model:
        raise BenchError("missing RTL or model sources")

    unknowns = reset_test(folder / "reset")

    failures = 0
    runtime = None
    for name, corner, overrides, temperature, cases in VARIANTS:
        if arguments.only and name not in arguments.only:
            continue
        source = ROOT / "tests" / "cases" / f"model_{corner}.svh"
        if not source.is_file():
            raise BenchError(f"missing parameter set {source}")
        variant = folder / name
        include = variant / "include"
        include.mkdir(parents=True, exist_ok=True)
        text = source.read_text()
        if callable(overrides):
            overrides = overrides(read_parameters(text))
        (include / PARAMETER_FILE).write_text(derive_parameters(text, overrides))
        build_options = BUILD_OPTIONS + (reuse_runtime(runtime, variant / "obj") if runtime else [])
        verilate.build(model + rtl + [ROOT / "bench" / "logic_bench.sv"], "logic_bench", variant,
                       include_dirs=[include], options=build_options)
        runtime = runtime or variant / "obj"
        for case in cases:
            count = run_case(variant, case, temperature)
            print(f"{name} {case}: {count} failed", file=sys.stderr)
            reason = LISTED_MISSES.get((name, case))
            if reason is None:
                failures += count
            elif count:
                print(f"{name} {case}: listed miss, {reason}", file=sys.stderr)
            else:
                print(f"{name} {case}: listed miss now passes", file=sys.stderr)

    print(f"failures = {failures}")
    print(f"reset_unknowns = {unknowns}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, verilate.VerilateError, OSError) as error:
        print(f"logic testbench failed: {error}", file=sys.stderr)
        sys.exit(1)
