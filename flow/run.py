#!/usr/bin/env python3
import argparse
import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
CONFIG = FLOW / "config.mk"
TIMING_SCRIPT = FLOW / "timing.tcl"
SDC = FLOW / "constraint.sdc"
DESIGN = "wavrix_ctrl"
PLATFORM = "asap7"
CORNERS = ("slow", "fast")
SEED = 1
# two threads at most, the count that the bench's CPU time was measured at
MAX_CORES = 2
FLOW_FOLDERS = ("logs", "objects", "reports", "results")

SLACK_LINE = re.compile(r"^worst slack (max|min) (\S+)\s*$")
VIOLATION_TYPE = re.compile(r"^\s*violation type: \S")
NUMBER = r"-?\d+(?:\.\d*)?"
VIOLATION_BOX = re.compile(rf"^\s*bbox = \( {NUMBER}, {NUMBER} \) - \( {NUMBER}, {NUMBER} \) on Layer \S+")
VIOLATION_DETAIL = re.compile(r"^\s+(srcs:|comment:|congestion information:)")
VIOLATION_COUNT = re.compile(r"Number of violations\s*=\s*([^\s.]*)")


class FlowError(RuntimeError):
    pass


def core_count(environment):
    text = environment.get("NUM_CORES", "").strip()
    if text:
        try:
            cores = int(text)
        except ValueError as error:
            raise FlowError(f"NUM_CORES is not a whole number: {text!r}") from error
        if cores < 1:
            raise FlowError(f"NUM_CORES must be at least 1, not {cores}")
    else:
        cores = os.cpu_count() or 1
    return min(cores, MAX_CORES)


def parse_slacks(text):
    """Worst setup and hold slack in ns from report_worst_slack -max and -min, each exactly once."""
    found = {}
    for line in text.splitlines():
        if not line.startswith("worst slack"):
            continue
        match = SLACK_LINE.match(line)
        if not match:
            raise FlowError(f"unparsed slack line: {line!r}")
        kind = "setup" if match.group(1) == "max" else "hold"
        if kind in found:
            raise FlowError(f"{kind} slack reported twice")
        try:
            value = float(match.group(2))
        except ValueError as error:
            raise FlowError(f"{kind} slack is not a number: {line!r}") from error
        if value != value or abs(value) == float("inf"):
            raise FlowError(f"{kind} slack is not finite (no timed path): {line!r}")
        found[kind] = value
    missing = [kind for kind in ("setup", "hold") if kind not in found]
    if missing:
        raise FlowError("no worst slack for " + ", ".join(missing))
    return found


def untimed_items(text):
    """What check_setup lists between the timing script's markers: unclocked registers,
    unconstrained endpoints, loops."""
    lines = text.splitlines()
    try:
        begin = lines.index("check_setup begin")
        end = lines.index("check_setup end")
    except ValueError as error:
        raise FlowError("the timing output has no check_setup section") from error
    if end < begin:
        raise FlowError("the timing output's check_setup section is out of order")
    return [line.strip() for line in lines[begin + 1:end] if line.strip()]


def worst(values):
    """The lowest value and the name that gave it, from a mapping of name to value."""
    if not values:
        raise FlowError("no values to pick the worst from")
    name = min(values, key=values.get)
    return name, values[name]


def count_drc_report(text):
    """Violations listed in the detailed router's DRC report, each a type line and a box line;
    an empty report is a clean route."""
    count = 0
    boxes = 0
    for line in text.splitlines():
        if not line.strip():
            continue
        if VIOLATION_TYPE.match(line):
            count += 1
        elif VIOLATION_BOX.match(line):
            boxes += 1
        elif not VIOLATION_DETAIL.match(line):
            raise FlowError(f"unparsed line in the DRC report: {line!r}")
    if boxes != count:
        raise FlowError(f"the DRC report has {count} violation types but {boxes} boxes")
    return count


def final_violation_count(log_text):
    """The router's last 'Number of violations' line in its log."""
    counts = VIOLATION_COUNT.findall(log_text)
    if not counts:
        raise FlowError("the detailed router's log gives no violation count")
    try:
        return int(counts[-1])
    except ValueError as error:
        raise FlowError(f"violation count is not a whole number: {counts[-1]!r}") from error


def drc_violations(report_path, log_path):
    if not report_path.is_file():
        raise FlowError(f"missing DRC report {report_path}")
    if not log_path.is_file():
        raise FlowError(f"missing router log {log_path}")
    listed = count_drc_report(report_path.read_text())
    logged = final_violation_count(log_path.read_text())
    if listed != logged:
        raise FlowError(f"the DRC report lists {listed} violations but the router's log ends at {logged}")
    return listed


def read_metric(metrics, key):
    if key not in metrics:
        raise FlowError(f"metric {key} missing")
    try:
        return float(metrics[key])
    except (TypeError, ValueError) as error:
        raise FlowError(f"metric {key} is not a number: {metrics[key]!r}") from error


def layout_figures(final_metrics, route_metrics):
    return {
        "cell_count": read_metric(final_metrics, "finish__design__instance__count__stdcell"),
        "cell_area_um2": read_metric(final_metrics, "finish__design__instance__area__stdcell"),
        "core_area_um2": read_metric(final_metrics, "finish__design__core__area"),
        "utilisation_pct": 100.0 * read_metric(final_metrics, "finish__design__instance__utilization"),
        "wire_length_um": read_metric(route_metrics, "detailedroute__route__wirelength"),
    }


def read_json(path):
    if not path.is_file():
        raise FlowError(f"missing {path}")
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise FlowError(f"{path} is not JSON: {error}") from error


def tail(path, lines=30):
    if not path.is_file():
        return ""
    return "\n".join(path.read_text(errors="replace").splitlines()[-lines:])


def make_command(work, cores, *targets):
    return ["make", "-f", str(Path(os.environ["FLOW_HOME"]) / "Makefile"),
            f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}",
            f"NUM_CORES={cores}", f"OR_SEED={SEED}", *targets]


def flow_environment():
    environment = dict(os.environ)
    # Yosys's abc hangs with a long TMPDIR, which the work folder under SIGNOFF_DIR would give
    environment["TMPDIR"] = "/tmp"
    environment.setdefault("TERM", "xterm")
    # idle OpenMP threads sleep instead of spinning, which took a third more CPU in global routing here
    environment["OMP_WAIT_POLICY"] = "PASSIVE"
    return environment


def run_flow(work, cores):
    log = work / "flow.log"
    with log.open("w") as stream:
        result = subprocess.run(make_command(work, cores, "finish"), cwd=work, env=flow_environment(),
                                stdout=stream, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise FlowError(f"the flow failed (exit {result.returncode}); the end of {log}:\n{tail(log)}")


def library_files(work, cores):
    names = [f"{corner.upper()}_LIB_FILES" for corner in CORNERS]
    result = subprocess.run(make_command(work, cores, *[f"print-{name}" for name in names]), cwd=work,
                            env=flow_environment(), capture_output=True, text=True)
    if result.returncode != 0:
        raise FlowError(f"could not read the Liberty lists from the flow:\n{result.stderr}")
    files = {}
    for line in result.stdout.splitlines():
        name, separator, value = line.partition(":")
        if separator and name.strip() in names:
            files[name.strip()] = value.split()
    for name in names:
        if not files.get(name):
            raise FlowError(f"the flow gives no {name}")
        for path in files[name]:
            if not Path(path).is_file():
                raise FlowError(f"{name} names a missing file {path}")
    return {corner: files[f"{corner.upper()}_LIB_FILES"] for corner in CORNERS}


def time_corner(work, results, corner, libraries):
    environment = dict(os.environ)
    environment.update({
        "TIMING_LIBERTY": " ".join(libraries),
        "TIMING_NETLIST": str(results / "6_final.v"),
        "TIMING_SPEF": str(results / "6_final.spef"),
        "TIMING_SDC": str(SDC),
        "TIMING_TOP": DESIGN,
    })
    for name in ("6_final.v", "6_final.spef"):
        if not (results / name).is_file():
            raise FlowError(f"missing {results / name}")
    log = work / f"timing_{corner}.log"
    result = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(TIMING_SCRIPT)], cwd=work,
                            env=environment, capture_output=True, text=True)
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0 or re.search(r"^Error", result.stdout + result.stderr, re.MULTILINE):
        raise FlowError(f"OpenSTA failed at the {corner} corner (exit {result.returncode}); "
                        f"the end of {log}:\n{tail(log)}")
    untimed = untimed_items(result.stdout + result.stderr)
    if untimed:
        raise FlowError(f"{len(untimed)} untimed items at the {corner} corner, first {untimed[0]!r}; see {log}")
    return parse_slacks(result.stdout)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--work", type=Path,
                        help="work folder (default: $SIGNOFF_DIR/flow, else build/flow)")
    arguments = parser.parse_args()

    if not os.environ.get("FLOW_HOME"):
        raise FlowError("FLOW_HOME is not set")
    if arguments.work:
        work = arguments.work.resolve()
    elif os.environ.get("SIGNOFF_DIR"):
        work = Path(os.environ["SIGNOFF_DIR"]).resolve() / "flow"
    else:
        work = ROOT / "build" / "flow"
    # a stale step would make the flow resume instead of starting over
    for name in FLOW_FOLDERS:
        if (work / name).exists():
            shutil.rmtree(work / name)
    work.mkdir(parents=True, exist_ok=True)
    cores = core_count(os.environ)

    run_flow(work, cores)
    results = work / "results" / PLATFORM / DESIGN / "base"
    reports = work / "reports" / PLATFORM / DESIGN / "base"
    logs = work / "logs" / PLATFORM / DESIGN / "base"

    libraries = library_files(work, cores)
    setup = {}
    hold = {}
    for corner in CORNERS:
        slacks = time_corner(work, results, corner, libraries[corner])
        setup[corner] = slacks["setup"]
        hold[corner] = slacks["hold"]

    violations = drc_violations(reports / "5_route_drc.rpt", logs / "5_2_route.log")
    layout = layout_figures(read_json(logs / "6_report.json"), read_json(logs / "5_2_route.json"))

    print(f"setup_slack_ns = {worst(setup)[1]:.4f}")
    print(f"hold_slack_ns = {worst(hold)[1]:.4f}")
    for corner in CORNERS:
        print(f"setup_slack_ns_{corner} = {setup[corner]:.4f}")
    for corner in CORNERS:
        print(f"hold_slack_ns_{corner} = {hold[corner]:.4f}")
    print(f"drc_violations = {violations}")
    print(f"cell_count = {layout['cell_count']:.0f}")
    print(f"cell_area_um2 = {layout['cell_area_um2']:.2f}")
    print(f"core_area_um2 = {layout['core_area_um2']:.2f}")
    print(f"utilisation_pct = {layout['utilisation_pct']:.1f}")
    print(f"wire_length_um = {layout['wire_length_um']:.0f}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
