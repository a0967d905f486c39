import os
import re
import resource
import subprocess
import sys
import threading
from pathlib import Path

import numpy

import measure

ROOT = Path.cwd()
LEVELS = ["ccro", "selcnt", "pfd", "bias", "lf", "mdll"]
BAND_BITS = 8
LOGIC_BAND_BITS = 10
CYCLES = 16
EDGE = 20e-12
START = 6e-9
LOGIC_HOLD = 150e-12
LOGIC_RELEASE = START

# probed nets of the top
OUT = "xmdll.n0"
NATURAL = "xmdll.n4"
REPLACING = "xmdll.xosc.b"
REFERENCE = "xmdll.refr"
FEEDBACK = "div"
LOCK = "lock"
SELECT = "xmdll.sel"
SELECT_BAR = "xmdll.selb"
CONTROL = "xmdll.vctrl"
FILTER_ZERO = "xmdll.xfilter.zero"
FILTER_GEAR = "xmdll.xfilter.gear"
RING_SUPPLY = "xmdll.vr"
REFERENCE_SOURCE = "ref_source"

# nets of the top's pins, joined by name as an integrator joins them; the band bits take band{k}
TOP_NETS = {"vdd": "vdd", "vss": "0", **{name: name for name in ("ref_in", "iref", "cp_en", "vc_pre", "div_en", "repl_en", "div",
                                                                 "el", "inwin", "vc_hi", "vc_lo")},
            **{f"ph{k}": f"ph{k}" for k in range(15)}}

# the array starts in its own mode from one state of the 15 nodes, since its operating point is metastable
RING_HIGH = [1, 3, 6, 8, 11, 13, 14]
RING_GUESS = 0.43
RING_RUN = 14e-9
# the blocks testbench's ring runs' step, 50 a cycle at 4.8 GHz
FREQUENCY_STEP = 1 / (50 * 4.8e9)

# ngspice's own ways of saying that a run went wrong, some of them with exit code 0
FAILURES = (r"Timestep too small", r"aborted", r"(?m)^\s*Error", r"error:", r"Undefined parameter",
            r"IC on non-existent node", r"stepping failed", r"singular matrix")

# An operating point may pass through a failed gmin method or a singular step on an idle device's
# thermal node and still converge by the next method. It fails when source stepping, the last method
# before ngspice's transient fallback, fails too.
OPERATING_POINT_FAILURES = (r"Timestep too small", r"aborted", r"(?m)^\s*Error", r"error:", r"Undefined parameter",
                            r"source stepping failed", r"DC solution failed", r"(?i)\bnan\b")

# a transient that starts from its own operating point may pass through failed gmin steps in the same way
HELD_FAILURES = OPERATING_POINT_FAILURES + (r"IC on non-existent node",)

TEMPERATURE_LOG = r"Doing analysis at TEMP = (\S+)"

# transistors of the kit's INVx2 cell, without its layout parasitics
DRIVER = """.subckt refdriver A Y VDD VSS
N1 Y A VSS VSS nmos_rvt l=20n nfin=3
N2 Y A VSS VSS nmos_rvt l=20n nfin=3
N3 Y A VDD VDD pmos_rvt l=20n nfin=3
N4 Y A VDD VDD pmos_rvt l=20n nfin=3
.ends"""


class BenchError(Exception):
    pass


def fail(bench, message):
    print(f"{bench}: {message}", file=sys.stderr)
    sys.exit(1)


def print_figures(figures, usage):
    """Each figure as name = value, then the CPU minutes of the simulators started since usage was taken."""
    for name, value in figures.items():
        print(f"{name} = {value}")
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_minutes = {(cpu.ru_utime + cpu.ru_stime - usage.ru_utime - usage.ru_stime) / 60:.2f}")


def environment():
    needed = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"]
    missing = [name for name in needed if not os.environ.get(name)]
    if missing:
        raise BenchError("missing " + ", ".join(missing))
    folder = Path(os.environ["SIGNOFF_DIR"])
    folder.mkdir(parents=True, exist_ok=True)
    return {
        "header": Path(os.environ["SIGNOFF_HEADER"]).read_text(),
        "cells": Path(os.environ["SIGNOFF_NETLIST"]).read_text(),
        "folder": folder,
        "vdd": float(os.environ["SIGNOFF_VDD"]),
        "fref": float(os.environ.get("SIGNOFF_FREF", "250e6")),
        "corner": os.environ.get("SIGNOFF_CORNER", ""),
        "rspread": float(os.environ.get("SIGNOFF_RSPREAD", "1")),
        "cspread": float(os.environ.get("SIGNOFF_CSPREAD", "1")),
        "step": 1e-12,
    }


def at_temperature(env, celsius):
    """The environment with the header's .temp set to celsius, and a prefix that keeps its run names apart."""
    header, count = re.subn(r"(?mi)^\.temp\s+\S+\s*$", f".temp {celsius:g}", env["header"])
    if count != 1:
        raise BenchError(f"the corner's header holds {count} .temp lines, not one")
    return {**env, "header": header, "temperature": celsius, "prefix": f"{temperature_label(celsius)}_"}


def temperature_label(celsius):
    return f"m{-celsius:g}c" if celsius < 0 else f"{celsius:g}c"


def check_temperature(log, celsius, name):
    found = re.findall(TEMPERATURE_LOG, log)
    if not found:
        raise BenchError(f"{name}: the log names no analysis temperature")
    wrong = [value for value in found if abs(float(value) - celsius) > 1e-6]
    if wrong:
        raise BenchError(f"{name}: ran at {wrong[0]} C, not {celsius:g} C")


def coarse_width():
    """Codes in one coarse band: the top six bits of the band code select the band."""
    if BAND_BITS < 6:
        raise BenchError(f"a band code of {BAND_BITS} bits has no six coarse bits")
    return 2 ** (BAND_BITS - 6)


def subcircuit_ports(text, name):
    match = re.search(rf"(?mi)^\.subckt\s+{re.escape(name)}\s+(.*(?:\n\+.*)*)", text)
    if not match:
        raise BenchError(f"subcircuit {name} not found")
    words = match.group(1).replace("\n+", " ").split()
    return [word for word in words if "=" not in word and word.lower() != "params:"]


def instance(text, subcircuit, name, nets):
    """An instance line of subcircuit whose ports are taken, by name, from nets (a port BANDk takes band{k})."""
    connections = []
    for port in subcircuit_ports(text, subcircuit):
        key = port.lower()
        if key not in nets and re.fullmatch(r"band\d+", key):
            connections.append(key)
        elif key in nets:
            connections.append(nets[key])
        else:
            raise BenchError(f"the bench has no net for port {port} of {subcircuit}")
    return f"{name} {' '.join(connections)} {subcircuit}"


def element_value(text, subcircuit, element, scales):
    """Value of one element of a subcircuit, with its {...} expression of rspread, cspread and wire worked out."""
    body = re.search(rf"(?msi)^\.subckt\s+{re.escape(subcircuit)}\b(.*?)^\.ends", text)
    if not body:
        raise BenchError(f"subcircuit {subcircuit} not found")
    line = re.search(rf"(?mi)^{re.escape(element)}\s+\S+\s+\S+\s+(\S+)", body.group(1))
    if not line:
        raise BenchError(f"{subcircuit} holds no element {element}")
    expression = line.group(1).strip("{}'")
    expression = re.sub(r"(\d+(?:\.\d*)?)(meg|[fpnumk])\b",
                        lambda match: f"({match.group(1)}*{SUFFIXES[match.group(2).lower()]})", expression, flags=re.I)
    try:
        return float(eval(expression, {"__builtins__": {}}, dict(scales)))
    except Exception as error:
        raise BenchError(f"{subcircuit} {element}: cannot read {line.group(1)!r} ({error})") from None


SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}


def levels():
    return "\n".join(f".include {ROOT / 'spice' / (name + '.spice')}" for name in LEVELS)


def netlist(env):
    return "\n".join([env["cells"], *((ROOT / "spice" / f"{name}.spice").read_text() for name in LEVELS)])


def ring_start(ring):
    nodes = " ".join(f"v(xmdll.n{k})={ring if k in RING_HIGH else 0:.4f}" for k in range(15))
    return f"{nodes} v({RING_SUPPLY})={ring:.4f}"


def ramp(points, vdd):
    """A PWL of logic levels from (time, level) pairs, each change a 20 ps edge; a pair at time 0 sets the start."""
    changes, level = list(points), 0
    if changes and changes[0][0] <= 0:
        level = changes.pop(0)[1]
    words = ["0", f"{level * vdd:.4f}"]
    for time, value in changes:
        words += [f"{time:.6e}", f"{level * vdd:.4f}", f"{time + EDGE:.6e}", f"{value * vdd:.4f}"]
        level = value
    return "pwl(" + " ".join(words) + ")"


def reference_wave(first, period, count, vdd):
    points = []
    for k in range(count):
        rise = first + k * period
        points += [(rise, 1), (rise + period / 2, 0)]
    return ramp(points, vdd)


def top(env, code, reference, controls, logic=False):
    """The top with the kit driver on REF_IN and the bench's controls, each through 1 kohm.

    controls maps div_en, vc_pre, cp_en and repl_en to (time, level) pairs. With logic, wavrix_ctrl in
    d_cosim drives the band and the controls instead, from a library built with the band preset, and the
    IP's eight band bits take the logic's top eight.
    """
    vdd = env["vdd"]
    band = " ".join(f"band{bit}" for bit in reversed(range(BAND_BITS)))
    lines = [
        "vdd vdd 0 {vdd}",
        "iref vdd iref 10u",
        instance((ROOT / "spice" / "mdll.spice").read_text(), "mdll", "xmdll", TOP_NETS),
        f"vref {REFERENCE_SOURCE} 0 {reference}",
        f"xdrive1 {REFERENCE_SOURCE} ref_mid vdd 0 refdriver",
        "xdrive2 ref_mid ref_in vdd 0 refdriver",
        "cref ref_in 0 {2f*wire}",
    ]
    if logic:
        fine = " ".join(f"fine{bit}" for bit in reversed(range(LOGIC_BAND_BITS - BAND_BITS)))
        lines += [f".include {ROOT / 'bench' / 'cosim_ctrl.spice'}",
                  f"vreset reset_source 0 {vdd:.4f}",
                  "rreset reset_source reset_n 1k",
                  f"xctrl vdd 0 ref_in {FEEDBACK} reset_n el inwin vc_hi vc_lo {band} {fine} cp_en vc_pre div_en repl_en {LOCK} wavrix_ctrl"]

        # Hold the band and the pump's pins at the preset until the logic's first outputs arrive, because
        # they stand at zero until then and the fingers switched off for 90 ps let VR sag. Hold DIV_EN low
        # against the logic until LOGIC_RELEASE, so that the ring and VR settle from uic before the first
        # window, as in the settle testbench.
        held = {f"band{bit}": (code >> bit) & 1 for bit in range(BAND_BITS)}
        held.update({"cp_en": 1, "vc_pre": 0, "repl_en": 1})
        lines += [f"vstart start 0 pwl(0 {vdd:.4f} {LOGIC_HOLD:.3e} {vdd:.4f} {LOGIC_HOLD + EDGE:.3e} 0)",
                  f"vrelease release 0 pwl(0 {vdd:.4f} {LOGIC_RELEASE:.3e} {vdd:.4f} {LOGIC_RELEASE + EDGE:.3e} 0)",
                  f".model start_switch sw vt={vdd / 2:.4f} vh=0 ron=1k roff=1e12",
                  "vhold_div_en div_en_hold 0 0", "shold_div_en div_en_hold div_en release 0 start_switch"]
        for name, level in held.items():
            lines += [f"vhold_{name} {name}_hold 0 {level * vdd:.4f}", f"shold_{name} {name}_hold {name} start 0 start_switch"]
        return "\n".join(lines)
    for bit in range(BAND_BITS):
        lines.append(f"vband{bit} band{bit}_source 0 {vdd * ((code >> bit) & 1):.4f}")
        lines.append(f"rband{bit} band{bit}_source band{bit} 1k")
    for name in ("div_en", "vc_pre", "cp_en", "repl_en"):
        lines.append(f"v{name} {name}_source 0 {ramp(controls.get(name, []), vdd)}")
        lines.append(f"r{name} {name}_source {name} 1k")
    return "\n".join(lines)


def deck(env, body, control, title):
    return "\n".join([f"* {title}", env["header"], env["cells"], levels(), DRIVER, body, ".control", control, ".endc", ".end", ""])


# every run's CPU seconds in one file of the run's folder, because a retry under the same name overwrites its log
CPU_RECORD = "ngspice_cpu.txt"
CPU_GUARD = threading.Lock()


def runs(env, decks, failures=FAILURES):
    """Run (name, text) decks at once, one ngspice process each, and return their logs by name."""
    folder, started = env["folder"], []
    for name, text in decks:
        path = folder / f"{name}.sp"
        path.write_text(text)
        process = subprocess.Popen(["ngspice", "-b", path.name], cwd=folder, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        started.append((name, process))
    outputs, problems = {}, []
    for name, process in started:
        output = process.stdout.read()
        process.stdout.close()
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
        log = folder / f"{name}.log"
        seconds = usage.ru_utime + usage.ru_stime
        log.write_text(f"{output}\nngspice cpu seconds: {seconds:.1f}\n")
        with CPU_GUARD, open(folder / CPU_RECORD, "a") as record:
            record.write(f"{name} {seconds:.1f}\n")
        failed = [pattern for pattern in failures if re.search(pattern, output)]
        if failed:
            problems.append(f"ngspice run {name} failed ({failed[0]}); see {log}")
        elif process.returncode:
            problems.append(f"ngspice run {name} exited with {process.returncode}; see {log}")
        outputs[name] = output
    if problems:
        raise BenchError("; ".join(problems))
    return outputs


def run(env, text, name, failures=FAILURES):
    return runs(env, [(name, text)], failures)[name]


def table(env, name, vectors):
    try:
        return measure.read_table(env["folder"] / f"{name}.txt", vectors)
    except ValueError as error:
        raise BenchError(f"{name}: {error}") from None


def transient(stop, step, vectors, name, uic=True, options="klu"):
    return f"""save {vectors}
option {options}
tran 0.5p {stop:.6e} 0 {step:.3e}{" uic" if uic else ""}
set wr_singlescale
set wr_vecnames
set numdgt=15
wrdata {name}.txt {vectors}"""


# one lock for each start deck's name, taken by every thread that runs it
START_LOCKS = {}
START_GUARD = threading.Lock()


def bias_start(env, code, control, ring, gear=False):
    """Operating point of the bias, pump and window at the given code and control voltage, as initial conditions.

    The whole loop has no operating point that ngspice can find (the ring's is metastable), and from rest
    the bias's decoupling takes tens of ns to charge, so the loop starts from this point with uic. The
    pump is enabled here, with both currents steered to its dump node, because with CP_EN low the
    nodes between its switches have no DC path and the solver falls through every stepping method.
    The pump's gear follows REPL_EN at the start of the run, because the trim loop settles to a different
    point with the gear on.
    """
    name = f"{env.get('prefix', '')}start_{code}_{round(control * 1000)}_{round(ring * 1000)}_{int(gear)}"

    # Runs at one point share the deck's name, so two threads asking for it at once take turns. Run
    # together, one ngspice read the other's half-written deck and failed (loop, ss and 300 MHz).
    with START_GUARD:
        lock = START_LOCKS.setdefault((str(env["folder"]), name), threading.Lock())
    with lock:
        return start_point(env, code, control, ring, gear, name)


def start_point(env, code, control, ring, gear, name):
    band = " ".join(f"band{bit}" for bit in reversed(range(BAND_BITS)))
    lines = ["vdd vdd 0 {vdd}", "iref vdd iref 10u", f"vring vr 0 {ring:.4f}", f"vcontrol vctrl 0 {control:.5f}",
             f"xbias iref vctrl {band} vr ibp ibn vmid vdd 0 bias",
             "xrail vr ibn vref vdd 0 refrail",
             f"xpump 0 vdd 0 vdd vdd 0 vmid ibp ibn {'vdd' if gear else '0'} vctrl repl_enb vdd 0 cp",
             "xwindow vctrl 0 vc_hi vc_lo vdd 0 vcwin"]
    lines += [f"vband{bit} band{bit} 0 {env['vdd'] * ((code >> bit) & 1):.4f}" for bit in range(BAND_BITS)]
    output = run(env, deck(env, "\n".join(lines), "option itl1=1000\nop\nprint all", "bias operating point"), name,
                 OPERATING_POINT_FAILURES)
    points = []
    for node, value in re.findall(r"(?m)^([\w.#]+) = (\S+)$", output):
        # IREF is the bench's own node, which uic left at zero, stopping runs at -40 C with a time step too small
        if node == "iref":
            points.append(f"v(iref)={float(value):.5f}")
            continue
        if "#" in node or node in ("vdd", "vr", "vctrl") or node.startswith("band") or node.startswith("vc_"):
            continue
        if "." in node:
            block, rest = node.split(".", 1)
            node = {"xbias": "xmdll.xbias.", "xrail": "xmdll.xrail.", "xpump": "xmdll.xpump.", "xwindow": "xmdll.xwindow."}[block] + rest
        else:
            node = "xmdll." + node
        points.append(f"v({node})={float(value):.5f}")
    if not points:
        raise BenchError(f"{name}: no operating point")

    # uic sets a capacitor to VDD from both of its nodes, so VDD must be given too
    return " ".join(points + [f"v(vdd)={env['vdd']}"])


def ring_frequency(env, code, control, ring):
    """The free-running ring at a held control voltage: frequency of its last eight cycles, and VR at the end.

    VR starts from a guess and settles with a time constant of about 1.5 ns, so the run lasts 14 ns.
    """
    name = f"band_{code}_{round(control * 1000)}"
    body = top(env, code, "0", {}) + f"\nvhold {CONTROL} 0 {control:.4f}\n.ic {ring_start(ring)} {bias_start(env, code, control, ring)}"
    vectors = f"v({OUT}) v({RING_SUPPLY})"
    run(env, deck(env, body, transient(RING_RUN, FREQUENCY_STEP, vectors, name), "ring frequency"), name)
    data = table(env, name, [f"v({OUT})", f"v({RING_SUPPLY})"])
    edges = measure.crossings(data["time"], data[f"v({OUT})"], env["vdd"] / 4, "rise")
    if len(edges) < 24:
        raise BenchError(f"{name}: the ring gave {len(edges)} rising edges in {RING_RUN * 1e9:.0f} ns")
    periods = numpy.diff(edges[-9:])
    early, late = numpy.mean(periods[:4]), numpy.mean(periods[4:])
    if abs(late / early - 1) > 1e-3:
        raise BenchError(f"{name}: the ring's period still moves by {abs(late / early - 1) * 100:.2f} % over its last eight cycles")
    return 1 / numpy.mean(periods), float(data[f"v({RING_SUPPLY})"][-1])


def control_hold(node, control, release, vdd):
    """VCTRL held at control through a 10 ohm switch until release.

    The detector's state from uic gives the pump a pulse before the first comparison, which moved VCTRL
    3 mV at tt in the transistor periods and 2 mV in the fitted settle, and the ring then ran off its
    preset for tens of periods. The switch is 10 ohm so that the pulse's charge reaches the hold and not C1.
    """
    return "\n".join([f"vhold_control control_hold 0 {control:.5f}",
                      f"vrelease_control control_release 0 pwl(0 {vdd:.4f} {release:.6e} {vdd:.4f} {release + EDGE:.6e} 0)",
                      f"shold_control control_hold {node} control_release 0 control_switch",
                      f".model control_switch sw vt={vdd / 2:.4f} vh=0 ron=10 roff=1e12"])


def wire_loads(nets):
    """The top's wire loads between blocks (spice/mdll.spice) on the given nets, for a deck that builds the loop itself."""
    loads = {}
    for line in (ROOT / "spice" / "mdll.spice").read_text().splitlines():
        match = re.fullmatch(r"c\w+\s+(\w+)\s+VSS\s+(\{[^}]*\})\s*", line)
        if match:
            loads[match.group(1).lower()] = match.group(2)
    missing = [net for net in nets if net.lower() not in loads]
    if missing:
        raise BenchError(f"the top has no wire load on {', '.join(missing)}")
    return [f"cwire_{net} {net} 0 {loads[net.lower()]}" for net in nets]


def geared_from_start(controls):
    """True when REPL_EN is high from the start, so that the pump's gear is on in the starting point."""
    return any(time <= 0 and level for time, level in controls.get("repl_en", []))


def filter_start(preset):
    return f"v({CONTROL})={preset:.5f} v({FILTER_ZERO})={preset:.5f} v({FILTER_GEAR})={preset:.5f}"


def loop_deck(env, code, preset, ring, reference, controls, stop, saves, name, title):
    """The whole loop from a preset control voltage, with the filter's zero at the same voltage."""
    body = top(env, code, reference, controls)
    gear = geared_from_start(controls)
    body += f"\n.ic {filter_start(preset)} {ring_start(ring)} {bias_start(env, code, preset, ring, gear)}"
    return deck(env, body, transient(stop, env["step"], " ".join(saves), name), title)
