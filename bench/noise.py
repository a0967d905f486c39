import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy

sys.path.insert(1, str(Path(__file__).resolve().parents[1] / "model"))
import deck  # noqa: E402
import jitter  # noqa: E402
import measure  # noqa: E402

# the budget is taken at 4 GHz, 16 x 250 MHz
REFERENCE_HZ = 250e6
F0 = 16 * REFERENCE_HZ

# the held cell is xstage12 of ring 1, whose OUT takes the kicks
CELL_NETS = {"in": "n6", "c": "n11", "out": "n7"}
KICKED = "n7"
BIAS_POINTS = 16

# kicks: alternating signs so that an error in the fitted period cancels from h_dc
KICKS = 20
DOUBLE_KICKS = 2
KICK_CYCLES = 2
KICK_WIDTH = 4e-15
KICK_SHARE = 0.01
SETTLE_CYCLES = 16
REFERENCE_CYCLES = 4
# edges read only from this far after a kick, once the kicked ring's swing has recovered
SETTLED_AFTER = 1.5
JITTER_STEPS = 200
SETTLED = 1e-3
# the fit must resolve every kick's step
RESOLVED = 0.2

NOISE_SWEEP = "dec 10 1k 10g"
NOISE_FAILURES = deck.OPERATING_POINT_FAILURES + (r"noise simulation\(s\) aborted", r"ac input not found")
# the pump's operating point comes through ngspice's transient fallback once source stepping fails, as in its sweeps
BLOCK_FAILURES = tuple(pattern for pattern in NOISE_FAILURES if pattern != r"source stepping failed")
DENSITY_CHECK = 1e-3


def cell_groups(text):
    """The delay cell's devices by group: main, coupling (gate C) and stack, each NMOS or PMOS."""
    body = re.search(r"(?msi)^\.subckt\s+dcell\b.*?\n(.*?)^\.ends", text)
    if not body:
        raise deck.BenchError("subcircuit dcell not found")
    groups = {}
    for line in body.group(1).splitlines():
        words = line.split()
        if not words or not words[0].lower().startswith("n"):
            continue
        drain, gate, source = (word.lower() for word in words[1:4])
        kind = "pmos" if "pmos" in words[5].lower() else "nmos"
        role = "coupling" if gate == "c" else "main" if drain == "out" and source in ("vr", "vss") else "stack"
        groups.setdefault(f"{role}_{kind}", []).append(f"n.xcell.{words[0].lower()}")
    if not groups:
        raise deck.BenchError("dcell holds no devices")
    return groups


def ring_body(env, ring, kicks):
    """The ring with its taps and their loads, VR and the REF rail held at the ring's level, and a kick source on KICKED.

    VR is held so that the ring settles in a few cycles. From a bias that starts at its operating point, VR
    recovered from the nodes' first charge over about 5 ns at ss, and the period still moved 1 % when the
    kicks began. The bias's own noise enters the budget through df/dI instead.
    """
    text = deck.netlist(env)
    ring_nets = {"vr": "vr", "vref": "vref", "vdd": "vdd", "vss": "0", "ref": "0", "sel": "0", "selb": "vdd", "refr": "refr",
                 "natural": "natural", **{f"n{k}": f"n{k}" for k in range(15)}}
    lines = ["vdd vdd 0 {vdd}", f"vring vr 0 {ring:.5f}", f"vrail vref 0 {ring:.5f}", deck.instance(text, "ccro", "xosc", ring_nets)]
    taps = [(f"n{k}", f"ph{k}") for k in range(15)] + [("n14", "tape"), ("n5", "tapl")]
    for node, out in taps:
        lines.append(deck.instance(text, "tapbuf", f"xtap_{out}", {"in": node, "out": out, "vr": "vr", "vdd": "vdd", "vss": "0"}))
        lines.append(f"c{out} {out} 0 {{2f*wire}}")
    lines += [deck.instance(text, "phload", f"xload{k}", {"in": f"ph{k}", "vdd": "vdd", "vss": "0"}) for k in range(15)]
    lines += [f"c{net} {net} 0 {{2f*wire}}" for net in ("refr", "natural")]
    lines.append(f"ikick 0 {KICKED} pwl({kicks})")
    return "\n".join(lines)


def kick_wave(times, charges):
    words = ["0", "0"]
    for time, charge in zip(times, charges):
        peak = 2 * charge / KICK_WIDTH
        words += [f"{time:.9e}", "0", f"{time + KICK_WIDTH / 2:.9e}", f"{peak:.6e}", f"{time + KICK_WIDTH:.9e}", "0"]
    return " ".join(words)


def kick_plan(period, charge):
    """Times and signed charges of the kicks: KICKS at charge, then DOUBLE_KICKS at twice it.

    Each kick comes KICK_CYCLES and 1/KICKS of a cycle after the one before, so the phases step evenly
    over the cycle and every kick leaves the same settled time before the next. The doubled kicks repeat
    the phases of the last single ones a whole number of cycles later, so that a ring a little off F0
    moves their phase by no more than a few thousandths of a cycle.
    """
    first = (SETTLE_CYCLES + REFERENCE_CYCLES) * period
    count = numpy.arange(KICKS)
    times = first + count * (KICK_CYCLES + 1 / KICKS) * period
    repeats = times[-DOUBLE_KICKS:] + DOUBLE_KICKS * KICK_CYCLES * period
    charges = (-1.0) ** numpy.arange(KICKS + DOUBLE_KICKS) * charge * numpy.where(numpy.arange(KICKS + DOUBLE_KICKS) >= KICKS, 2, 1)
    return numpy.concatenate((times, repeats)), charges


def isf_run(bench, env, point, current):
    """One transient of the ring with the kicks; the ISF at each kick, the bias points and the ring's own frequency."""
    code, control, ring = point
    period = 1 / F0
    # 1 % of the node's charge swing C*VR, with C from the ring's current shared by its 15 nodes
    charge = KICK_SHARE * current / (15 * F0)
    times, charges = kick_plan(period, charge)
    stop = times[-1] + KICK_CYCLES * period
    start = " ".join(f"v(n{k})={ring if k in deck.RING_HIGH else 0:.4f}" for k in range(15))
    name = env["prefix"] + "isf"
    saves = [f"v(n{k})" for k in range(15)] + ["v(vr)"]
    data = None
    for options in ("klu", "klu method=gear"):
        body = ring_body(env, ring, kick_wave(times, charges)) + f"\n.ic {start}"
        text = deck.deck(env, body, deck.transient(stop, period / JITTER_STEPS, " ".join(saves), name, uic=True, options=options),
                         "ring with charge kicks")
        try:
            bench.simulate(env, text, name, deck.FAILURES)
        except deck.BenchError:
            log = (env["folder"] / f"{name}.log").read_text()
            if "Timestep too small" not in log or "gear" in options:
                raise
            continue
        data = deck.table(env, name, saves)
        break
    try:
        return isf_figures(data, times, charges, period)
    except ValueError as error:
        raise deck.BenchError(f"{name}: {error}") from None


def fit_steps(edges, times, period, start):
    """The common phase step each kick leaves, fitted to every settled rising edge of the 15 nodes.

    Each node's edges after start follow their own offset, one period and a slow quadratic drift shared by
    all nodes, plus the sum of the steps of the kicks before them. Edges within SETTLED_AFTER cycles of a
    kick are left out, because the kicked ring's swing is still recovering there.
    """
    rows, targets = [], []
    columns = 15 + 2 + len(times)
    for node, node_edges in enumerate(edges):
        node_edges = numpy.asarray(node_edges)
        node_edges = node_edges[node_edges > start]
        for index, edge in enumerate(node_edges):
            before = numpy.flatnonzero(times < edge)
            if before.size and edge < times[before[-1]] + SETTLED_AFTER * period:
                continue
            row = numpy.zeros(columns)
            row[node] = 1
            row[15], row[16] = index, index ** 2 / 100
            row[17:17 + before.size] = 1
            rows.append(row)
            targets.append(edge - node_edges[0])
    rows, targets = numpy.array(rows), numpy.array(targets)
    counts = rows[:, 17:].sum(axis=0)
    if numpy.any(numpy.diff(counts) >= 0):
        raise ValueError("some kick has no settled edge before the next")
    solution, *_ = numpy.linalg.lstsq(rows, targets, rcond=None)
    residual = targets - rows @ solution
    return {"steps": solution[17:], "residual": float(numpy.sqrt(numpy.mean(residual ** 2)))}


def isf_figures(data, times, charges, period):
    time = data["time"]
    level = float(numpy.mean(data["v(vr)"][time > SETTLE_CYCLES * period])) / 2
    edges = [measure.crossings(time, data[f"v(n{k})"], level, "rise") for k in range(15)]

    # the ring settled before the first kick
    kicked = edges[int(KICKED[1:])]
    before = kicked[(kicked > SETTLE_CYCLES * period) & (kicked < times[0])]
    if before.size < REFERENCE_CYCLES - 2:
        raise ValueError(f"{before.size} edges of {KICKED} before the first kick")
    periods = numpy.diff(before)
    own = float(numpy.mean(periods))
    if numpy.ptp(periods) / own > SETTLED:
        raise ValueError(f"the ring's period still moves by {numpy.ptp(periods) / own * 100:.2f} % before the kicks")

    fit = fit_steps(edges, times, own, SETTLE_CYCLES * period)
    steps, residual = fit["steps"], fit["residual"]
    isf = steps / charges
    if residual > RESOLVED * numpy.sqrt(numpy.mean(steps ** 2)):
        raise ValueError(f"the edges scatter {residual * 1e15:.1f} fs about the fit, against {numpy.sqrt(numpy.mean(steps ** 2)) * 1e15:.1f} fs rms steps")

    # each kick's phase on the kicked node's cycle
    phases = []
    for kick in times:
        rises = kicked[kicked <= kick]
        if not rises.size:
            raise ValueError(f"no edge of {KICKED} before the kick at {kick * 1e9:.4f} ns")
        phases.append(((kick - rises[-1]) / own) % 1.0)
    phases = numpy.array(phases)
    main = slice(0, KICKS)
    twice = slice(KICKS, KICKS + DOUBLE_KICKS)
    profile = jitter.on_grid(phases[main], isf[main], numpy.linspace(0, 1, 256, endpoint=False))
    h_rms, h_dc = float(numpy.sqrt(numpy.mean(profile ** 2))), float(numpy.mean(profile))
    expected = jitter.on_grid(phases[main], isf[main], phases[twice])
    linearity = float(numpy.max(numpy.abs(isf[twice] - expected))) / h_rms

    # bias points on the last whole cycle of the kicked node before the kicks
    rise = before[-2]
    samples = rise + numpy.arange(BIAS_POINTS) / BIAS_POINTS * own
    points = {net: numpy.interp(samples, time, data[f"v({net})"]) for net in (*CELL_NETS.values(), "vr")}
    return {"phases": phases[main], "isf": isf[main], "h_rms": h_rms, "h_dc": h_dc, "linearity": linearity,
            "residual": residual, "frequency": 1 / own,
            "charge": float(numpy.abs(charges[0])), "points": points, "point_phases": numpy.arange(BIAS_POINTS) / BIAS_POINTS}


def cell_noise(bench, env, points):
    """.noise of one held delay cell at each bias point, the short-circuit current into OUT, one table a point."""
    text = deck.netlist(env)
    groups = cell_groups(text)
    devices = [device for group in groups.values() for device in group]
    nets = {"in": "in", "c": "c", "out": "held", "vr": "vr", "vss": "0"}
    first = {net: points[net][0] for net in points}
    lines = [f"vin in 0 dc {first[CELL_NETS['in']]:.5f} ac 1", f"vc c 0 {first[CELL_NETS['c']]:.5f}", f"vring vr 0 {first['vr']:.5f}",
             f"vout out 0 {first[CELL_NETS['out']]:.5f}", "vsense out held 0", "hsense sense 0 vsense 1",
             deck.instance(text, "dcell", "xcell", nets)]
    name = env["prefix"] + "cell_noise"
    vectors = " ".join(["onoise_spectrum"] + [f"onoise_{device}{part}" for device in devices for part in ("", "_1overf")])
    control = ["set wr_singlescale", "set wr_vecnames", "set numdgt=15"]
    for index in range(BIAS_POINTS):
        control += [f"alter vin dc = {points[CELL_NETS['in']][index]:.5f}", f"alter vc dc = {points[CELL_NETS['c']][index]:.5f}",
                    f"alter vring dc = {points['vr'][index]:.5f}", f"alter vout dc = {points[CELL_NETS['out']][index]:.5f}",
                    f"noise v(sense) vin {NOISE_SWEEP} 1", f"setplot noise{2 * index + 1}",
                    f"wrdata cell_noise_{index}.txt {vectors}"]
    bench.simulate(env, deck.deck(env, "\n".join(lines), "\n".join(control), "delay cell noise at the cycle's bias points"),
                   name, NOISE_FAILURES)
    for index in range(BIAS_POINTS):
        check_sum(env, f"cell_noise_{index}.txt", devices)
    return groups


def check_sum(env, table, devices):
    """The devices' densities must add up, in power, to the output's, or the table is not what it claims."""
    try:
        data = jitter.read_noise(env["folder"] / table, ["onoise_spectrum"] + [f"onoise_{device}" for device in devices])
    except ValueError as error:
        raise deck.BenchError(str(error)) from None
    parts = sum(data[f"onoise_{device}"] ** 2 for device in devices)
    error = numpy.max(numpy.abs(parts / data["onoise_spectrum"] ** 2 - 1))
    if error > DENSITY_CHECK:
        raise deck.BenchError(f"{table}: the devices' noise adds up to {error * 100:.2f} % off the output's")


def block_noise(bench, env, point, vmid):
    """.noise of the bias's current into a held VR, and of the pump's current into VCTRL held at VMID, MDLL gear, UP and DN on."""
    code, control, ring = point
    vdd = env["vdd"]
    text = deck.netlist(env)
    nets = {key: key for key in ("up", "upb", "dn", "dnb", "cp_en", "vc_pre", "vmid", "ibp", "ibn", "vctrl", "vdd", "repl_en", "repl_enb")}
    nets.update({"iref": "iref", "vr": "vr", "vss": "0"})
    common = ["vdd vdd 0 {vdd}", "iref vdd iref 10u", f"vring vr 0 {ring:.5f}", deck.instance(text, "bias", "xbias", nets)]
    common += [f"vband{bit} band{bit} 0 {vdd * ((code >> bit) & 1):.4f}" for bit in range(deck.BAND_BITS)]
    control_lines = ["set wr_singlescale", "set wr_vecnames", "set numdgt=15"]

    bias = common + [f"vcontrol vctrl 0 dc {control:.5f} ac 1", "hsense sense 0 vring 1"]
    bias_control = control_lines + [f"noise v(sense) vcontrol {NOISE_SWEEP}", "setplot noise1", "wrdata bias_noise.txt onoise_spectrum"]
    pump = common + [f"vcontrol vctrl 0 dc {vmid:.5f} ac 1", "hsense sense 0 vcontrol 1", deck.instance(text, "cp", "xpump", nets),
                     f"vcp_en cp_en 0 {vdd:.4f}", "vvc_pre vc_pre 0 0", f"vrepl_en repl_en 0 {vdd:.4f}",
                     f"vup up 0 {vdd:.4f}", "vupb upb 0 0", f"vdn dn 0 {vdd:.4f}", "vdnb dnb 0 0"]
    pump_control = control_lines + [f"noise v(sense) vcontrol {NOISE_SWEEP}", "setplot noise1", "wrdata pump_noise.txt onoise_spectrum"]
    decks = [(env["prefix"] + "bias_noise", deck.deck(env, "\n".join(bias), "\n".join(bias_control), "bias output current noise")),
             (env["prefix"] + "pump_noise", deck.deck(env, "\n".join(pump), "\n".join(pump_control), "pump output current noise"))]
    for name, text in decks:
        bench.simulate(env, text, name, BLOCK_FAILURES)


def simulate(bench, env, point, tuning):
    """The kicks transient and the .noise runs at the corner's own temperature, at the point that gives F0."""
    code, control, ring = point
    current = tuning["curve"].bias.current(code, control, ring)
    with ThreadPoolExecutor(2) as pool:
        blocks_job = pool.submit(block_noise, bench, env, point, tuning["vmid"])
        isf = isf_run(bench, env, point, current)
        groups = cell_noise(bench, env, isf["points"])
        blocks_job.result()
    return {"isf": isf, "groups": groups, "point": point, "current": current}


def ring_sensitivities(tuning, point, env):
    """Kv at the point, the ring's df/dI and the VR node's pole, from the tuning fit at that temperature."""
    code, control, ring = point
    curve = tuning["curve"]
    step = 0.01
    kv = (curve.frequency(code, control + step) - curve.frequency(code, control - step)) / (2 * step)
    frequency_fit, ring_fit, single = curve.fits()
    if single is not None:
        raise deck.BenchError("the tuning fit has a single point, so the ring's df/dI is not known")
    current = curve.bias.current(code, control, ring)
    logarithm = math.log(current)
    frequency = math.exp(numpy.polyval(frequency_fit, logarithm))
    per_current = frequency / current * numpy.polyval(numpy.polyder(frequency_fit), logarithm)
    resistance = numpy.polyval(numpy.polyder(ring_fit), logarithm) / current
    capacitance = deck.element_value(deck.netlist(env), "bias", "C2", {"rspread": env["rspread"], "cspread": env["cspread"], "wire": 1.0})
    if resistance <= 0 or kv <= 0 or per_current <= 0:
        raise deck.BenchError(f"the tuning fit gives Kv {kv:.4g} Hz/V, df/dI {per_current:.4g} Hz/A and dVR/dI {resistance:.4g} ohm")
    return kv, per_current, 1 / (2 * math.pi * resistance * capacitance)


def budget(env, measured, tuning, beta, offset, pulse, pump):
    """The jitter budget from the measured sensitivities and noise, its table for the plot and its figures."""
    folder = env["folder"]
    isf = measured["isf"]
    kv, per_current, pole = ring_sensitivities(tuning, measured["point"], env)
    scales = {"rspread": env["rspread"], "cspread": env["cspread"], "wire": 1.0}
    text = deck.netlist(env)
    low_gear = pump[0]
    gear = pump[1]["current"] / low_gear["current"] if pump["geared"] else 1.0
    celsius = env["temperature"]
    parameters = {
        "F0_HZ": F0, "FREF_HZ": REFERENCE_HZ, "BETA": beta, "OFFSET_PS": offset * 1e12, "NODES": 15,
        "KV_HZ_PER_V": kv, "KI_HZ_PER_A": per_current, "VR_POLE_HZ": pole,
        "ICP_A": low_gear["current"], "GEAR": gear,
        "R_OHM": deck.element_value(text, "lf", "R1", scales), "C1_F": deck.element_value(text, "lf", "C1", scales),
        "C2_F": deck.element_value(text, "lf", "C2", scales), "PUMP_SHARE": pulse * REFERENCE_HZ, "TEMPERATURE_C": celsius,
    }
    write_inputs(folder, parameters, isf, measured["groups"])
    result = model(folder)
    figures = {name: f"{value:.4g}" for name, value in jitter.figures(result).items()}
    figures.update({
        "isf_h_rms_s_per_c": f"{isf['h_rms']:.4g}",
        "isf_h_dc_s_per_c": f"{isf['h_dc']:.4g}",
        "isf_linearity_pct": f"{isf['linearity'] * 100:.2f}",
        "isf_fit_residual_fs": f"{isf['residual'] * 1e15:.2f}",
        "isf_kick_charge_ac": f"{isf['charge'] * 1e18:.3f}",
        "isf_ring_ghz": f"{isf['frequency'] / 1e9:.4f}",
        "jitter_band_code": f"{measured['point'][0]}",
        "jitter_vctrl_v": f"{measured['point'][1]:.4f}",
        "jitter_celsius": f"{celsius:g}",
    })
    return figures


def write_inputs(folder, parameters, isf, groups):
    """The model's inputs beside the noise tables: parameters, the ISF, the device groups and the bias points."""
    (folder / "jitter_parameters.svh").write_text("".join(f"localparam real {name} = {value:.9g};\n" for name, value in parameters.items()))
    (folder / "isf.txt").write_text("phase h_s_per_c\n" + "".join(f"{x:.6f} {h:.6e}\n" for x, h in zip(isf["phases"], isf["isf"])))
    (folder / "cell_groups.txt").write_text("".join(f"{group} {' '.join(devices)}\n" for group, devices in groups.items()))
    nets = [CELL_NETS["in"], CELL_NETS["c"], CELL_NETS["out"], "vr"]
    rows = [f"{isf['point_phases'][k]:.6f} " + " ".join(f"{isf['points'][net][k]:.5f}" for net in nets) for k in range(BIAS_POINTS)]
    (folder / "cell_points.txt").write_text("phase in c out vr\n" + "\n".join(rows) + "\n")


def model(folder):
    try:
        inputs = jitter.from_folder(folder)
        result = jitter.budget(*inputs)
        jitter.write_table(folder / "phase_noise.txt", inputs[-1], result)
    except ValueError as error:
        raise deck.BenchError(f"jitter budget: {error}") from None
    return result
