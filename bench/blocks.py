#!/usr/bin/env python3
import math
import os
import re
import resource
import subprocess
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(1, str(Path(__file__).resolve().parents[1] / "model"))
import charge  # noqa: E402
import cosim  # noqa: E402
import deck  # noqa: E402
import fitted  # noqa: E402
import measure  # noqa: E402
import noise  # noqa: E402
import step as model_steps  # noqa: E402
import verilate  # noqa: E402
import window_detector  # noqa: E402
from deck import CONTROL, CYCLES, FEEDBACK, LOCK, NATURAL, OUT, REFERENCE_SOURCE, REPLACING, RING_SUPPLY, SELECT, SELECT_BAR  # noqa: E402

TEMPERATURES = (-40, 25, 125)
TYPICAL = 25
WINDOW_REFERENCES = (250e6, 300e6)
RANGE_LOW = 4.0e9
RANGE_HIGH = 4.8e9
SIMULATORS = threading.Semaphore(3)

# ring runs start from an operating point with the ring nodes and VR held, so they settle within a few cycles
FIRST_RUN = 8e-9
PREROLL = 8e-9
# the last start takes at most this step: at ff and -40 C a uic ring run stopped at IREF 0.37 ns in at
# 4.2 ps, trapezoidal and Gear both, and ran through at 1 ps
FINE_STEP = 1e-12
RING_CYCLES = 14
RING_RUN = 3e-9
SETTLED = 1e-3
# Slow rings keep the step of a 4.8 GHz ring, because at 9 ps the kit models stalled the time step at code 0.
FREQUENCY_STEPS = 50
# 100 steps a cycle moved the loop testbench's errors by at most 0.19 ps and its spur by 0.22 dB against
# 150 (Loop testbench, Time steps)
TIMING_STEPS = 100
KV_STEP = 0.02
VR_EXPONENT = 0.3

# timing runs: divider released just after the start, one replacement read 15 cycles later
RELEASE = 0.2e-9
COMMON_CYCLES = 15
# VR's move through a window is read over the two ring cycles from SEL's opening, which hold the whole window
RAIL_CYCLES = 2
BETA_ERRORS = (10e-12, -10e-12)
REFERENCE_START = 0.3e-9
# The replacements are aimed with the delay of the first REF edge after the start, which at tt read
# 0.2 ps above the mean of the stretch run's two edges.
PATH_RUN = 0.2e-9
# the loop bench aims its replacements with this source-to-B delay (37 to 49 ps over the corners) and
# reads the real one from them
REFERENCE_DELAY = 45e-12
DETECTOR_INPUT = "xmdll.xdetector.refd"
PUMP_UP = "xmdll.up"
PUMP_DOWN = "xmdll.dn"
# The counter's uic start passes a DIV pulse that sets DN, which then holds until the window and kicks the
# pump's bias lines and VR as it falls. Runs that take the preroll clear the detector there: two REF edges
# leave UP held from any state, and one counted window with REF idle clears it. The counter is reset
# again before its own release.
CLEAR_REFERENCES = (1.5e-9, 2.5e-9)
CLEAR_WIDTH = 0.4e-9
CLEAR_RELEASE = 2.8e-9
# DIV_EN falls this long after a reference period from its rise, about 0.8 ns after the counted window.
# A reset 1.4 ns after it at 4.8 GHz opened one more window, which set DN again.
CLEAR_RESET = 0.9e-9

# bias and pump sweeps
# The pump's first point is found by ngspice's transient fallback after source stepping fails, and the
# sweeps then run, so only a sweep that stops or a short table counts as a failure.
SWEEP_FAILURES = tuple(pattern for pattern in deck.OPERATING_POINT_FAILURES if pattern != r"source stepping failed")
VR_SWEEP = (0.20, 0.05, 0.0025)
CONTROL_SWEEP = 0.01
SUPERPOSITION = 0.02
COMPLIANCE = 0.1

# loop runs: ten reference periods in transistors, started in lock, the reference moved 10 ps from the sixth edge on
LOOP_PERIODS = 10
STEP_EDGE = 6
REFERENCE_STEP = 10e-12
LOCK_LIMIT = 10e-12
STEP_REFERENCE_HZ = 250e6
# The preset is read over the free ring's last FREE_CYCLES cycles, and refused unless their mean period lies
# within FREE_SETTLED of the cycles before them. The clearing's counted window stretches ring 0 with REF idle,
# and at ff, -40 C and 300 MHz the ring then settled with a time constant of about 9 ns, so a cleared free
# run in the loop bench goes on FREE_TAIL longer. A run from the operating point still moved 0.021 % over the
# first two spans of its start at tt and 300 MHz, so it goes on FREE_POINT_TAIL longer.
FREE_CYCLES = 16
FREE_SETTLED = 2e-4
FREE_TAIL = 22e-9
FREE_POINT_TAIL = 2e-9
FILTER_ZERO = "xmdll.xfilter.zero"
# At the typical corner and 250 MHz the reference periods go on with REF stopped after its last edge.
# The reference-loss monitor flags on the fifth divider output after that edge (the falling edge's count
# through two flops, then two outputs without a move), so LOCK falls a period before the run ends.
STOP_PROCESS = "tt"
STOP_PERIODS = 6
# the loop's own zero of net charge must meet the charge testbench's within this
ZERO_AGREEMENT = 1e-12
# Away from the model's reference the first error is set this much later than the charge zero, so that
# the periods before the step lie above zero net charge and those after it below. Started at the zero,
# VCTRL fell in all ten periods at ss and 300 MHz.
SEED_LEAD = 4e-12
# the charge testbench's skews in the loop bench, whose zeros lie within 2 ps of zero skew
LOOP_SKEWS = (-5e-12, -2e-12, 0.0, 2e-12, 5e-12)

# The blocks bench's charge curves run at a 1.5 ns period, which at tt and VMID read the zero 0.12 ps
# below a 4 ns period for half its CPU time; 2 and 3 ns stopped on a time step too small at tt.
CHARGE_PERIOD = 1.5e-9

# the model's parameters that follow temperature, and how each is measured
PLAN_INWIN_PS = 12.0
INWIN_NOTE = "1 ps skew steps read at the flip-flops, the smaller sign"
FOLLOWING = {
    "BETA": "single replacements at +-10 ps",
    "OFFSET_PS": "the same replacements at zero detector error",
    "WINDOW_LEAD_PS": "window run",
    "WINDOW_LAG_PS": "window run",
    "ICP_MISMATCH": "pump DC sweep, worst across the vcwin window",
    "RESET_PULSE_PS": "shortest UP or DN pulse in the replacement runs",
    "INWIN_PS": INWIN_NOTE,
    "VCTRL_MIN_V": "pump currents within 10 % of VMID's",
    "VCTRL_MAX_V": "pump currents within 10 % of VMID's",
}


# window comparator ladder taps
THRESHOLD_LOW = "xwindow.thresholdlow"
THRESHOLD_HIGH = "xwindow.thresholdhigh"


class Bench:
    def __init__(self, env, typical=TYPICAL):
        self.vdd = env["vdd"]
        self.typical = typical
        self.fref = env["fref"]
        self.target = CYCLES * self.fref
        self.bits = deck.BAND_BITS
        self.width = deck.coarse_width()
        self.top_code = 2 ** self.bits - 1
        self.typical_code = None
        self.typical_ready = threading.Event()
        self.without_point = set()
        self.failed_temperatures = set()

    def simulate(self, env, text, name, failures=deck.HELD_FAILURES):
        with SIMULATORS:
            log = deck.run(env, text, name, failures)
        deck.check_temperature(log, env["temperature"], name)
        return log

    def start(self, env, code, control, ring, gear=False):
        with SIMULATORS:
            return deck.bias_start(env, code, control, ring, gear)

    # bias currents into a held VR
    def bias_table(self, env):
        vdd = self.vdd
        name = env["prefix"] + "bias"
        low, high, step = VR_SWEEP[0], vdd - VR_SWEEP[1], VR_SWEEP[2]
        nets = {"iref": "iref", "vctrl": "vctrl", "vr": "vr", "ibp": "ibp", "ibn": "ibn", "vmid": "vmid", "vdd": "vdd", "vss": "0"}
        lines = ["vdd vdd 0 {vdd}", "iref vdd iref 10u", f"vring vr 0 {low:.4f}", f"vcontrol vctrl 0 {vdd / 2:.4f}",
                 deck.instance(deck.netlist(env), "bias", "xbias", nets)]
        lines += [f"vband{bit} band{bit} 0 0" for bit in range(self.bits)]
        sweep = f"dc vring {low:.4f} {high:.4f} {step:.4f}"
        control = ["set wr_singlescale", "set wr_vecnames", "set numdgt=15", "op", "print v(vmid)",
                   f"{sweep} vcontrol 0 {vdd:.4f} {CONTROL_SWEEP}", f"wrdata {name}_base.txt i(vring)",
                   f"alter vcontrol dc = {vdd / 2:.5f}", sweep, f"wrdata {name}_middle.txt i(vring)"]
        for bit in range(self.bits):
            control += [f"alter vband{bit} dc = {vdd:.4f}", sweep, f"wrdata {name}_bit{bit}.txt i(vring)",
                        f"alter vband{bit} dc = 0"]
        control += [f"alter vband{bit} dc = {vdd:.4f}" for bit in range(self.bits)]
        control += [sweep, f"wrdata {name}_ones.txt i(vring)"]
        log = self.simulate(env, deck.deck(env, "\n".join(lines), "\n".join(control), "bias currents"), name,
                            deck.OPERATING_POINT_FAILURES)
        vmid = read_value(log, "v(vmid)", name)

        sweeps = read_sweeps(env, f"{name}_base", "i(vring)")
        ring_levels = sweeps[0][0]
        controls = CONTROL_SWEEP * numpy.arange(len(sweeps))
        if controls[-1] > vdd + 1e-9 or controls[-1] < vdd - CONTROL_SWEEP - 1e-9:
            raise deck.BenchError(f"{name}: {len(sweeps)} control steps do not reach VDD")
        base = numpy.array([current for _, current in sweeps]).T
        middle = single_sweep(env, f"{name}_middle", ring_levels)
        fingers = [single_sweep(env, f"{name}_bit{bit}", ring_levels) - middle for bit in range(self.bits)]
        ones = single_sweep(env, f"{name}_ones", ring_levels)
        if numpy.any(base <= 0) or numpy.any(numpy.array(fingers) <= 0):
            raise deck.BenchError(f"{name}: a bias current runs out of VR")
        table = BiasTable(ring_levels, controls, base, fingers, vmid)
        error = numpy.max(numpy.abs(table.curve(self.top_code, vmid) / ones - 1))
        if error > SUPERPOSITION:
            raise deck.BenchError(f"{name}: the fingers do not add up ({error * 100:.1f} % off with every bit set)")
        return table

    # window comparator thresholds
    def thresholds(self, env):
        """The two threshold taps of the window comparator's ladder, from its operating point with CK low.

        A transient ramp through the clocked comparator stopped with a collapsing time step at its latch, so
        the comparator's own offset is not part of these figures.
        """
        name = env["prefix"] + "vcwin"
        nets = {"vctrl": "vctrl", "ck": "0", "vc_hi": "vc_hi", "vc_lo": "vc_lo", "vdd": "vdd", "vss": "0"}
        lines = ["vdd vdd 0 {vdd}", f"vcontrol vctrl 0 {self.vdd / 2:.4f}", "chigh vc_hi 0 {2f*wire}", "clow vc_lo 0 {2f*wire}",
                 deck.instance(deck.netlist(env), "vcwin", "xwindow", nets)]
        control = f"op\nprint v({THRESHOLD_LOW}) v({THRESHOLD_HIGH})"
        log = self.simulate(env, deck.deck(env, "\n".join(lines), control, "window comparator thresholds"), name,
                            deck.OPERATING_POINT_FAILURES)
        low, high = read_value(log, f"v({THRESHOLD_LOW})", name), read_value(log, f"v({THRESHOLD_HIGH})", name)
        if not 0 < low < high < self.vdd:
            raise deck.BenchError(f"{name}: thresholds {low:.4f} and {high:.4f} V are not a window")
        return low, high

    # free-running ring at a held VCTRL
    def ring_point(self, env, code, control, ring, frequency, stop=None):
        shortest = max(RING_RUN, RING_CYCLES / frequency)
        stop = stop or shortest
        for attempt in range(2):
            name = f"{env['prefix']}ring_{code}_{round(control * 1e4)}_{attempt}"
            data = self.held(env, code, control, ring, [], {}, stop, 1 / (FREQUENCY_STEPS * max(frequency, RANGE_HIGH)),
                             [f"v({OUT})", f"v({RING_SUPPLY})"], name, "ring frequency", after_preroll=shortest)
            time = data["time"]
            edges = measure.crossings(time, data[f"v({OUT})"], self.vdd / 4, "rise")
            if len(edges) < 12:
                raise deck.BenchError(f"{name}: the ring gave {len(edges)} rising edges")
            periods = numpy.diff(edges[-9:])
            moving = abs(numpy.mean(periods[4:]) / numpy.mean(periods[:4]) - 1)
            inside = time >= edges[-9]
            level = float(numpy.mean(data[f"v({RING_SUPPLY})"][inside]))
            if moving <= SETTLED:
                return 1 / numpy.mean(periods), level
            ring, frequency = level, 1 / numpy.mean(periods)
            stop = max(RING_RUN, RING_CYCLES / frequency)
        raise deck.BenchError(f"{name}: the ring's period still moves by {moving * 100:.2f} % over its last eight cycles")

    def held(self, env, code, control, ring, references, controls, stop, step, saves, name, title, free=False, logic=False,
             after_preroll=None, clear=False, tail=0.0, point_tail=0.0):
        """A run of the top at a held VCTRL, with REF rising at the given times and the controls' (time, level) changes.

        The run starts from its operating point with the ring nodes and VR held, taken with the pump's gear on
        when REPL_EN is high from the start. With free set, VCTRL and the filter's nodes only start at control
        and the pump moves them. With logic, wavrix_ctrl in d_cosim, built into the run's folder, drives the
        band and the controls.

        Where no operating point of the top is found (at -40 C the solver stalls on the bias's IREF node,
        and at tt and 25 C at band code 0), the run takes uic from the bias's operating point and the held
        ring nodes, and every stimulus and
        the returned time axis are moved by PREROLL while VR recovers from charging the nodes that uic
        leaves at zero. A start from rest instead would leave the ring to start up from its metastable
        point, whose phase then differs from run to run with the reference's breakpoints.

        No operating point of the top with the logic converges (the output bridges run away), so a run
        with the logic takes uic in the same way, without the preroll, which the logic's own release of
        the counter covers. A run given after_preroll stops that long after a preroll, since the
        preroll has already settled VR. With clear, a preroll also clears the detector (CLEAR_REFERENCES),
        and a cleared run goes on for tail longer. A run from the operating point goes on for point_tail longer.
        """
        starts = [("klu gminsteps=0", 0.0, False, step), ("klu", 0.0, False, step), ("klu", PREROLL, True, step),
                  ("klu method=gear", PREROLL, True, step), ("klu method=gear", PREROLL, True, min(step, FINE_STEP))]
        gear = deck.geared_from_start(controls)
        # the operating point is remembered by point, since one that fails at one band code took every run
        # at that temperature onto the preroll, which doubles a timing run
        point = (env["temperature"], code, round(control, 5))
        if logic:
            starts = [("klu", 0.0, True, step)]
        elif point in self.without_point:
            starts = starts[-3:]
        elif env["temperature"] in self.failed_temperatures:
            starts = starts[:1] + starts[-3:]
        for attempt, (options, offset, uic, largest) in enumerate(starts):
            changes = shifted({"cp_en": [(0, 1)], **controls}, offset)
            clearing = clear and offset > 0 and not logic
            if clearing:
                reset = CLEAR_RELEASE + 1 / self.fref + CLEAR_RESET
                changes["div_en"] = [(CLEAR_RELEASE, 1), (reset, 0)] + changes.get("div_en", [])
            reference = self.reference(references, offset, CLEAR_REFERENCES if clearing else ())
            body = deck.top(env, code, reference, changes, logic)
            if free:
                body += f"\n.ic {deck.filter_start(control)} {deck.ring_start(ring)} {self.start(env, code, control, ring, gear)}"
                if references:
                    body += "\n" + deck.control_hold(CONTROL, control, references[0] + offset - 0.25 / self.fref, self.vdd)
            else:
                body += f"\nvhold {CONTROL} 0 {control:.5f}\n.ic {deck.ring_start(ring)} {self.start(env, code, control, ring, gear)}"
            length = min(stop, after_preroll) if offset and after_preroll else stop
            if clearing:
                length += tail
            elif not offset:
                length += point_tail
            text = deck.deck(env, body, deck.transient(length + offset, largest, " ".join(saves), name, uic=uic, options=options), title)
            try:
                self.simulate(env, text, name, deck.HELD_FAILURES + (cosim.FAILURES if logic else ()))
                break
            except deck.BenchError:
                # a uic start can stop at the bias's IREF node as VR dips, which Gear integration runs through
                log = (env["folder"] / f"{name}.log").read_text()
                retry = "Timestep too small" in log if uic else "Transient op failed" in log
                if not retry or attempt == len(starts) - 1:
                    raise
                if not uic:
                    self.failed_temperatures.add(env["temperature"])
                    if starts[attempt + 1][2]:
                        self.without_point.add(point)
        data = deck.table(env, name, saves)
        data["time"] = data["time"] - offset
        return data

    def reference(self, references, offset, clearing=()):
        if not references and not clearing:
            return "0"
        pulses = [(rise, CLEAR_WIDTH) for rise in clearing] + [(rise + offset, 0.5 / self.fref) for rise in references]
        return deck.ramp([(time, level) for rise, width in pulses for time, level in ((rise, 1), (rise + width, 0))], self.vdd)

    def idle(self, data, stop, name):
        """UP and DN low from the run's start (after any preroll) to stop."""
        try:
            measure.detector_idle(data["time"], data[f"v({PUMP_UP})"], data[f"v({PUMP_DOWN})"], self.vdd / 2, 0.0, stop)
        except ValueError as error:
            raise deck.BenchError(f"{name}: the detector is not idle before the window: {error}") from None

    # tuning at one temperature
    def tuning(self, env):
        try:
            return self.tuning_at(env)
        finally:
            if env["temperature"] == self.typical:
                self.typical_ready.set()

    def first_curve(self, env):
        """The bias, the window comparator's taps, and a curve through the first ring run at mid code and VMID."""
        with ThreadPoolExecutor(2) as pool:
            bias_job = pool.submit(self.bias_table, env)
            window_job = pool.submit(self.thresholds, env)
            bias, (v_low, v_high) = bias_job.result(), window_job.result()
        curve = Curve(bias)
        first_code = 2 ** (self.bits - 1)
        frequency, ring = self.ring_point(env, first_code, bias.vmid, deck.RING_GUESS, self.target, FIRST_RUN)
        curve.add(first_code, bias.vmid, frequency, ring)
        return bias, v_low, v_high, curve

    def tuning_at(self, env):
        celsius = env["temperature"]
        vdd = self.vdd
        bias, v_low, v_high, curve = self.first_curve(env)
        vmid = bias.vmid

        ends = [(0, v_low), (self.top_code, v_high)]
        with ThreadPoolExecutor(2) as pool:
            jobs = [pool.submit(self.ring_point, env, code, control, curve.ring(code, control), curve.frequency(code, control))
                    for code, control in ends]
            measured = [job.result() for job in jobs]
        for (code, control), (frequency, ring) in zip(ends, measured):
            curve.add(code, control, frequency, ring)
        low, high = measured[0][0], measured[1][0]

        result = {"v_low": v_low, "v_high": v_high, "vmid": vmid, "low": low, "high": high, "curve": curve}
        if celsius == self.typical:
            code = curve.code_for(self.target, vmid, self.top_code)
            self.typical_code = code
            self.typical_ready.set()
            controls = [vmid - KV_STEP, vmid + KV_STEP]
            predicted = [curve.frequency(code, control) for control in controls]
            with ThreadPoolExecutor(2) as pool:
                jobs = [pool.submit(self.ring_point, env, code, control, curve.ring(code, control), frequency)
                        for control, frequency in zip(controls, predicted)]
                pair = [job.result() for job in jobs]
            for control, (frequency, ring) in zip(controls, pair):
                curve.add(code, control, frequency, ring)
            result["fit_error"] = max(abs(p / m[0] - 1) for p, m in zip(predicted, pair))
            result["kv"] = (pair[1][0] - pair[0][0]) / (controls[1] - controls[0])
            result["f_mid"] = (pair[0][0] + pair[1][0]) / 2
            result["code"] = code
        else:
            if not self.typical_ready.wait(timeout=3600) or self.typical_code is None:
                raise deck.BenchError(f"{celsius:g} C: no band code from the typical temperature")
            code = self.typical_code
            frequency, ring = self.ring_point(env, code, vmid, curve.ring(code, vmid), curve.frequency(code, vmid))
            curve.add(code, vmid, frequency, ring)
            result["f_fixed"] = frequency
        result["bands"] = self.bands(curve, v_low, v_high)
        return result

    def band_step(self, curve, code, control):
        """Relative frequency step of one code, from the coarse band above code."""
        return (curve.frequency(code + self.width, control) / curve.frequency(code, control) - 1) / self.width

    def bands(self, curve, v_low, v_high):
        codes = numpy.arange(0, 2 ** self.bits, self.width)
        lows = numpy.array([curve.frequency(code, v_low) for code in codes])
        highs = numpy.array([curve.frequency(code, v_high) for code in codes])
        return lows, highs

    # timing at one temperature, ring at 16 * fref
    def operating_point(self, env, result):
        curve = result["curve"]
        code = curve.code_for(self.target, result["vmid"], self.top_code)
        if "kv" in result:
            slope = result["kv"]
        else:
            slope = (curve.frequency(code, result["vmid"] + KV_STEP) - curve.frequency(code, result["vmid"] - KV_STEP)) / (2 * KV_STEP)
        control = result["vmid"] + (self.target - curve.frequency(code, result["vmid"])) / slope
        if not 0 < control < self.vdd:
            raise deck.BenchError(f"{env['temperature']:g} C: no VCTRL puts code {code} at {self.target / 1e9:.3f} GHz")
        return code, control, curve.ring(code, control)

    def timing_saves(self):
        nodes = [f"v(xmdll.n{k})" for k in range(15)]
        return nodes + [f"v({SELECT})", f"v({SELECT_BAR})", f"v({RING_SUPPLY})", f"v({FEEDBACK})", f"v({DETECTOR_INPUT})", f"v({REPLACING})",
                        f"v({REFERENCE_SOURCE})", f"v({PUMP_UP})", f"v({PUMP_DOWN})"]

    def window_run(self, env, point, reference, cycles, name, logic=False, plain_from=None):
        code, control, ring = point
        period = 1 / self.target
        stop = release(logic) + (CYCLES + 2 + cycles) * period
        repl_en = [(0, 1)] + ([(plain_from, 0)] if plain_from is not None else [])
        controls = {"div_en": [(RELEASE, 1)], "repl_en": repl_en}
        step = period / TIMING_STEPS
        return self.held(env, code, control, ring, reference, controls, stop, step, self.timing_saves(), name, "select window",
                         logic=logic, clear=True)

    def free(self, env, point, tail=0.0, point_tail=0.0):
        """The ring with REPL_EN high and the counter held in reset, the reference for the replacement runs.

        With REF idle and the counter running the open window passes B's static level, which moves the
        ring's edge to the window's opening, so that run cannot serve as the free ring. The pump's gear
        stays on as in the replacement runs: a free run with it off drifted tens of ps from them after a uic
        start, and 1 ps after a start from the operating point at tt and 25 C.
        """
        name = env["prefix"] + "free"
        code, control, ring = point
        period = 1 / self.target
        stop = RELEASE + (CYCLES + 2 + COMMON_CYCLES + 2) * period
        data = self.held(env, code, control, ring, [], {"repl_en": [(0, 1)]}, stop, period / TIMING_STEPS, self.timing_saves(),
                         name, "free ring, counter held", clear=True, tail=tail, point_tail=point_tail)
        self.idle(data, data["time"][-1], name)
        return {"data": data, "level": float(numpy.mean(data[f"v({RING_SUPPLY})"])) / 2}

    def window(self, env, point, label="window", logic=False, divider=True):
        """The first select window with REF idle, and with divider set and without the logic a second one in PLL mode.

        The lead and lag are read at A. The opening margin runs from A's falling edge before the window to
        SEL's rise or SELB's fall, whichever comes first, since either one lets B take the mux while A is
        still high. The window closes at SELB's rise, or at SEL's fall if that comes first. Without the
        logic, REPL_EN falls between the two windows, SEL must stay low in the second, and DIV must rise
        once in each, exactly CYCLES natural edges apart.
        """
        name = env["prefix"] + label
        period = 1 / self.target
        start = release(logic)
        check = divider and not logic
        plain = start + (CYCLES + CYCLES // 2) * period if check else None
        data = self.window_run(env, point, [], CYCLES if check else RAIL_CYCLES, name, logic=logic, plain_from=plain)
        time, vdd = data["time"], self.vdd
        level = float(numpy.mean(data[f"v({RING_SUPPLY})"])) / 2

        # a start from rest can leave a short SEL glitch before the counter is released, which is no window
        opened = measure.crossings(time, data[f"v({SELECT})"], vdd / 2, "rise")
        opened = opened[opened > start]
        if not len(opened):
            raise deck.BenchError(f"{name}: the select counter opened no window")
        first = opened[0]
        returned = measure.crossings(time, data[f"v({SELECT_BAR})"], vdd / 2, "rise")
        fell = measure.crossings(time, data[f"v({SELECT})"], vdd / 2, "fall")
        later = [edges[edges > first] for edges in (returned, fell)]
        if not all(len(edges) for edges in later):
            raise deck.BenchError(f"{name}: the select counter closed no window")
        closing = min(edges[0] for edges in later)
        try:
            rail_move = measure.rail_move(time, data[f"v({RING_SUPPLY})"], first, period, first + RAIL_CYCLES * period)
        except ValueError as error:
            raise deck.BenchError(f"{name}: VR through the window: {error}") from None
        natural = measure.crossings(time, data[f"v({NATURAL})"], level, "rise")
        try:
            (lead,), (lag,) = measure.window_margins([first], [closing], natural)
        except ValueError as error:
            raise deck.BenchError(f"{name}: {error}") from None
        edge = first + lead
        if not logic:
            self.idle(data, edge - 0.5 * period, name)

        # SELB must be low at the natural edge, or a late reference is clipped there
        selb_fell = measure.crossings(time, data[f"v({SELECT_BAR})"], vdd / 2, "fall")
        selb_fell = selb_fell[(selb_fell > first - period / 2) & (selb_fell < edge)]
        if not len(selb_fell):
            raise deck.BenchError(f"{name}: SELB is still high at the natural edge")
        opening = min(first, selb_fell[-1])
        try:
            (margin,) = measure.opening_margins([opening], measure.crossings(time, data[f"v({NATURAL})"], level, "fall"))
        except ValueError as error:
            raise deck.BenchError(f"{name}: {error}") from None
        result = {"natural": edge, "lead": lead, "lag": lag, "margin": margin, "level": level, "rail_move": rail_move,
                  "frequency": 1 / float(numpy.mean(numpy.diff(natural[natural < first])[-4:]))}
        if not check:
            return result

        # PLL mode after the first window: no SEL, and one natural edge through DIV every CYCLES
        if numpy.any(opened > plain):
            raise deck.BenchError(f"{name}: SEL opened with REPL_EN low")
        divided = measure.crossings(time, data[f"v({FEEDBACK})"], vdd / 2, "rise")
        divided = divided[divided > start]
        if len(divided) != 2 or not edge < divided[0] < edge + period / 2:
            raise deck.BenchError(f"{name}: DIV rose {len(divided)} times, not once in each of two windows")
        counts = measure.edges_per_period(divided, natural, -period / 2)
        if counts[0] != CYCLES:
            raise deck.BenchError(f"{name}: DIV passed one natural edge in {counts[0]}, not in {CYCLES}")
        return result

    def stretch(self, env, point):
        code, control, ring = point
        name = env["prefix"] + "stretch"
        period = 1 / self.fref
        stop = REFERENCE_START + 1.5 * period
        references = [REFERENCE_START, REFERENCE_START + period]
        data = self.held(env, code, control, ring, references, {"div_en": [(RELEASE, 1)]}, stop, 1 / (self.target * TIMING_STEPS),
                         [f"v({OUT})", f"v({REPLACING})", f"v({REFERENCE_SOURCE})", f"v({RING_SUPPLY})"], name, "ring with REF running")
        time = data["time"]
        level = float(numpy.mean(data[f"v({RING_SUPPLY})"])) / 2
        out = measure.crossings(time, data[f"v({OUT})"], level, "rise")
        out = out[out > REFERENCE_START + 0.5 * period]
        source = measure.crossings(time, data[f"v({REFERENCE_SOURCE})"], self.vdd / 2, "rise")
        replacing = measure.crossings(time, data[f"v({REPLACING})"], level, "rise")
        return {"stretch": measure.cycle_stretch(out), "wander": measure.edge_wander(out),
                "delay": measure.path_delay(source, replacing)}

    def reference_delay(self, env, point):
        """REF's delay from its source to B, from one edge shortly after a start with REPL_EN low."""
        code, control, ring = point
        name = env["prefix"] + "reference_path"
        data = self.held(env, code, control, ring, [REFERENCE_START], {"div_en": [(RELEASE, 1)]}, REFERENCE_START + PATH_RUN,
                         1 / (self.target * TIMING_STEPS), [f"v({REPLACING})", f"v({REFERENCE_SOURCE})", f"v({RING_SUPPLY})"],
                         name, "reference path")
        time = data["time"]
        level = float(numpy.mean(data[f"v({RING_SUPPLY})"])) / 2
        source = measure.crossings(time, data[f"v({REFERENCE_SOURCE})"], self.vdd / 2, "rise")
        replacing = measure.crossings(time, data[f"v({REPLACING})"], level, "rise")
        try:
            return measure.path_delay(source, replacing)
        except ValueError as error:
            raise deck.BenchError(f"{name}: {error}") from None

    def replacement(self, env, point, window, free, delay, error):
        name = f"{env['prefix']}replace_{'late' if error > 0 else 'early'}"
        first = window["natural"] - error - delay - deck.EDGE / 2
        data = self.window_run(env, point, [first], COMMON_CYCLES + 2, name)
        time, vdd, level = data["time"], self.vdd, free["level"]
        self.idle(data, window["natural"] - 0.5 / self.target, name)
        natural = nearest(measure.crossings(time, data[f"v({NATURAL})"], level, "rise"), window["natural"], name, "A")
        replacing = nearest(measure.crossings(time, data[f"v({REPLACING})"], level, "rise"), window["natural"] - error, name, "B")
        feedback = nearest(measure.crossings(time, data[f"v({FEEDBACK})"], vdd / 2, "rise"), natural, name, "DIV")
        detector = nearest(measure.crossings(time, data[f"v({DETECTOR_INPUT})"], vdd / 2, "rise"), replacing, name, "REFD")
        after = window["natural"] + COMMON_CYCLES / self.target
        reference_edges = [measure.crossings(free["data"]["time"], free["data"][f"v(xmdll.n{k})"], level, "rise") for k in range(15)]
        shifted_edges = [measure.crossings(time, data[f"v(xmdll.n{k})"], level, "rise") for k in range(15)]
        shift, spread = measure.common_shift(reference_edges, shifted_edges, after)
        # the preroll's clearing pulses left out
        started = time >= 0
        pulses = numpy.concatenate([measure.pulse_widths(time[started], data[f"v({net})"][started], vdd / 2)
                                    for net in (PUMP_UP, PUMP_DOWN)])
        source = measure.crossings(time, data[f"v({REFERENCE_SOURCE})"], vdd / 2, "rise")
        return {"error": feedback - detector, "mux_error": natural - replacing, "shift": shift, "spread": spread,
                "delay": measure.path_delay(source, [replacing]),
                "skew": (feedback - natural) - (detector - replacing), "pulse": float(pulses.min()) if pulses.size else math.nan}

    def cycles(self, env, point, window, delay, logic=False, error=0.0, capacitors=None, stopped=False):
        """The whole loop over LOOP_PERIODS reference periods, from the first window on, VCTRL and the pump free.

        The first reference edge reaches B the given error ahead of the natural edge at A, and REF moves
        later by REFERENCE_STEP from edge STEP_EDGE on. The run ends a period after the last source edge, so
        that the last period's charge is read over a whole period. With stopped, REF stays low after its
        last edge for STOP_PERIODS in all, and LOCK is read there; the periods' figures are read up to the
        run's usual end.
        """
        code, control, ring = point
        period = 1 / self.fref
        first = window["natural"] - error - delay - deck.EDGE / 2
        sources = [first + k * period + (REFERENCE_STEP if k >= STEP_EDGE else 0.0) for k in range(LOOP_PERIODS + 1)]
        stop = sources[-1] + period
        saves = ([f"v({net})" for net in (OUT, NATURAL, REPLACING, CONTROL, RING_SUPPLY, FILTER_ZERO, FEEDBACK, DETECTOR_INPUT)]
                 + [f"v(ph{k})" for k in range(15)] + ["i(vdd)", f"v({PUMP_UP})", f"v({PUMP_DOWN})"])
        if stopped:
            saves.append(f"v({LOCK})")
        controls = {"div_en": [(RELEASE, 1)], "repl_en": [(0, 1)]}
        name = env["prefix"] + "cycles"
        data = self.held(env, code, control, ring, sources, controls, sources[-1] + (STOP_PERIODS if stopped else 1) * period,
                         1 / (self.target * TIMING_STEPS), saves, name, "reference cycles in lock", free=True, logic=logic)
        read = {vector: values[data["time"] <= stop] for vector, values in data.items()} if stopped else data
        figures = cycle_figures(read, sources, self.vdd, self.fref, name, capacitors)
        if stopped:
            figures["stop"] = reference_stop(data, sources[-1] + deck.EDGE / 2, period, self.vdd)

        # The logic's uic start is not cleared, so the detector's state before the first window is
        # reported rather than enforced.
        try:
            self.idle(data, window["natural"] - 0.5 / self.target, name)
            figures["idle"] = 1
        except deck.BenchError as error:
            print(f"loop: {error}", file=sys.stderr)
            figures["idle"] = 0
        return figures

    # charge pump currents into a held VCTRL
    def pump(self, env, code, ring, window):
        vdd = self.vdd
        name = env["prefix"] + "pump"
        text = deck.netlist(env)
        ports = [port.lower() for port in deck.subcircuit_ports(text, "cp")]
        geared = "repl_en" in ports
        nets = {key: key for key in ("up", "upb", "dn", "dnb", "cp_en", "vc_pre", "vmid", "ibp", "ibn", "vctrl", "vdd", "repl_en", "repl_enb")}
        nets.update({"iref": "iref", "vr": "vr", "vss": "0"})
        lines = ["vdd vdd 0 {vdd}", "iref vdd iref 10u", f"vring vr 0 {ring:.4f}", f"vcontrol vctrl 0 {vdd / 2:.4f}",
                 deck.instance(text, "bias", "xbias", nets), deck.instance(text, "cp", "xpump", nets),
                 f"vcp_en cp_en 0 {vdd:.4f}", "vvc_pre vc_pre 0 0", "vrepl_en repl_en 0 0"]
        lines += [f"vband{bit} band{bit} 0 {vdd * ((code >> bit) & 1):.4f}" for bit in range(self.bits)]
        lines += ["vup up 0 0", f"vupb upb 0 {vdd:.4f}", "vdn dn 0 0", f"vdnb dnb 0 {vdd:.4f}"]
        states = {"up": (1, 0), "down": (0, 1), "both": (1, 1)}
        control = ["set wr_singlescale", "set wr_vecnames", "set numdgt=15"]
        gears = (0, 1) if geared else (0,)
        for gear in gears:
            control.append(f"alter vrepl_en dc = {gear * vdd:.4f}")
            for state, (up, down) in states.items():
                control += [f"alter vup dc = {up * vdd:.4f}", f"alter vupb dc = {(1 - up) * vdd:.4f}",
                            f"alter vdn dc = {down * vdd:.4f}", f"alter vdnb dc = {(1 - down) * vdd:.4f}",
                            f"dc vcontrol 0 {vdd:.4f} 0.005", f"wrdata {name}_{gear}_{state}.txt i(vcontrol)"]
        self.simulate(env, deck.deck(env, "\n".join(lines), "\n".join(control), "charge pump currents"), name, SWEEP_FAILURES)
        controls = read_sweeps(env, f"{name}_0_up", "i(vcontrol)")[0][0]
        v_low, v_high = window
        result = {"geared": geared}
        for gear in gears:
            up = single_sweep(env, f"{name}_{gear}_up", controls, "i(vcontrol)")
            down = -single_sweep(env, f"{name}_{gear}_down", controls, "i(vcontrol)")
            both = single_sweep(env, f"{name}_{gear}_both", controls, "i(vcontrol)")
            middle = int(numpy.argmin(numpy.abs(controls - vdd / 2)))
            if up[middle] <= 0 or down[middle] <= 0:
                raise deck.BenchError(f"{name}: the pump does not source and sink at VMID (gear {gear})")
            current = (up[middle] + down[middle]) / 2
            inside = (controls >= v_low) & (controls <= v_high)
            try:
                match, _ = measure.pump_match(controls, up, down, v_low, v_high)
            except ValueError as error:
                raise deck.BenchError(f"{name}: gear {gear}: {error}") from None
            keep = (numpy.abs(up / up[middle] - 1) <= COMPLIANCE) & (numpy.abs(down / down[middle] - 1) <= COMPLIANCE)
            low_end, high_end = middle, middle
            while low_end > 0 and keep[low_end - 1]:
                low_end -= 1
            while high_end < controls.size - 1 and keep[high_end + 1]:
                high_end += 1
            result[gear] = {"current": current, "mismatch": float(numpy.max(numpy.abs(both[inside]))) / current,
                            "match": match, "minimum": controls[low_end], "maximum": controls[high_end],
                            "controls": controls, "currents": (up + down) / 2}
        return result


class BiasTable:
    """Bias current into VR from DC sweeps, with the fingers added one by one."""

    def __init__(self, ring_levels, controls, base, fingers, vmid):
        self.ring_levels, self.controls, self.base = ring_levels, controls, base
        self.fingers, self.vmid = fingers, vmid
        self.columns = {}

    def curve(self, code, control):
        """Current against the ring levels at one code and control voltage."""
        key = round(control, 9)
        if key not in self.columns:
            self.columns[key] = numpy.array([numpy.interp(control, self.controls, row) for row in self.base])
        total = self.columns[key].copy()
        for bit, finger in enumerate(self.fingers):
            if (code >> bit) & 1:
                total += finger
        return total

    def current(self, code, control, ring):
        return float(numpy.interp(ring, self.ring_levels, self.curve(code, control)))


class Curve:
    """The ring's measured frequency and VR against its bias current, and the band edges that follow from them."""

    def __init__(self, bias):
        self.bias, self.points, self.cache = bias, [], None

    def add(self, code, control, frequency, ring):
        current = self.bias.current(code, control, ring)
        self.points.append((math.log(current), math.log(frequency), ring))
        self.cache = None

    def fits(self):
        if self.cache is None:
            x = numpy.array([p[0] for p in self.points])
            degree = min(2, len(self.points) - 1)
            if degree == 0:
                x0, f0, r0 = self.points[0]
                self.cache = (numpy.array([1.0, f0 - x0]), None, (x0, r0))
            else:
                self.cache = (numpy.polyfit(x, [p[1] for p in self.points], degree),
                              numpy.polyfit(x, [p[2] for p in self.points], degree), None)
        return self.cache

    def solve(self, code, control):
        """Frequency and VR where the bias current meets the ring's own VR against current."""
        frequency, ring, single = self.fits()
        levels = self.bias.ring_levels
        currents = self.bias.curve(code, control)
        logs = numpy.log(currents)
        wanted = single[1] * numpy.exp(VR_EXPONENT * (logs - single[0])) if single else numpy.polyval(ring, logs)
        difference = wanted - levels
        change = numpy.flatnonzero((difference[:-1] > 0) & (difference[1:] <= 0))
        if change.size == 0:
            raise deck.BenchError(f"code {code} at {control:.4f} V: no VR within {levels[0]:.3f} to {levels[-1]:.3f} V meets the ring")
        k = change[0]
        share = difference[k] / (difference[k] - difference[k + 1])
        level = levels[k] + share * (levels[k + 1] - levels[k])
        log_current = logs[k] + share * (logs[k + 1] - logs[k])
        return math.exp(numpy.polyval(frequency, log_current)), float(level)

    def frequency(self, code, control):
        return self.solve(code, control)[0]

    def ring(self, code, control):
        return self.solve(code, control)[1]

    def code_for(self, target, control, top):
        frequencies = numpy.array([self.frequency(code, control) for code in range(top + 1)])
        return int(numpy.argmin(numpy.abs(frequencies - target)))


def release(logic):
    """When the select counter starts: at RELEASE from the bench's DIV_EN, at LOGIC_RELEASE with the logic."""
    return deck.LOGIC_RELEASE if logic else RELEASE


def shifted(controls, offset):
    return {name: [(time + offset if time > 0 else time, level) for time, level in changes] for name, changes in controls.items()}


def read_sweeps(env, name, vector="i(vring)"):
    try:
        return measure.read_sweeps(env["folder"] / f"{name}.txt", vector)
    except ValueError as error:
        raise deck.BenchError(f"{name}: {error}") from None


def single_sweep(env, name, points, vector="i(vring)"):
    sweeps = read_sweeps(env, name, vector)
    if len(sweeps) != 1 or sweeps[0][0].size != len(points) or not numpy.allclose(sweeps[0][0], points):
        raise deck.BenchError(f"{name}: the sweep does not match the first one")
    return sweeps[0][1]


def read_value(log, vector, name):
    match = re.search(rf"(?m)^{re.escape(vector)}\s*=\s*(\S+)", log)
    if not match:
        raise deck.BenchError(f"{name}: {vector} not printed")
    return float(match.group(1))


def nearest(edges, time, name, what):
    if not len(edges):
        raise deck.BenchError(f"{name}: no edge at {what}")
    found = edges[numpy.argmin(numpy.abs(edges - time))]
    if abs(found - time) > 100e-12:
        raise deck.BenchError(f"{name}: no edge at {what} within 100 ps of {time * 1e9:.4f} ns")
    return float(found)


def loop_figures(folder, parameters):
    """Loop and ramp figures from the model's own scripts, once they are part of the project."""
    scripts = [deck.ROOT / "model" / "loop.py", deck.ROOT / "model" / "ramp.py"]
    present = [script.is_file() for script in scripts]
    if not any(present):
        return {}
    if not all(present):
        raise deck.BenchError("model/loop.py and model/ramp.py must come together")
    figures = {}
    ramp_folder = folder / "ramp"
    ramp_folder.mkdir(exist_ok=True)
    for script, extra in zip(scripts, ([], [str(ramp_folder)])):
        result = subprocess.run([sys.executable, str(script), str(parameters), *extra], cwd=deck.ROOT, capture_output=True, text=True)

        # A ramp that rejects the parameters leaves its figures out, so that the loop analysis of a
        # broken pump (a gear of 1 or less) is still printed and its rows fail as measured.
        if result.returncode and script.name == "ramp.py" and "loop_bw_mhz" in figures:
            print(f"blocks: ramp.py exited with {result.returncode}: {result.stderr.strip()[-400:]}", file=sys.stderr)
            return figures
        if result.returncode:
            raise deck.BenchError(f"{script.name} exited with {result.returncode}: {result.stderr.strip()[-400:]}")
        for line in result.stdout.splitlines():
            if " = " in line:
                key, value = line.split(" = ", 1)
                figures[key.strip()] = float(value)
    # a ramp that never locked prints no slips or band steps, so the rows that read them stay unmeasured
    needed = ["loop_bw_mhz", "loop_pm_deg", "ramp_start_locked"]
    if figures.get("ramp_start_locked"):
        needed += ["ramp_cycle_slips", "ramp_band_steps"]
    for key in needed:
        if key not in figures:
            raise deck.BenchError(f"the model printed no {key}")
    return figures


def parameters_file(rows):
    return "".join(f"localparam real {name} = {value:.6g};  // {note}\n" for name, value, note in rows)


def main():
    modes = {(): "blocks", ("--loop",): "loop", ("--sweep",): "blocks_sweep"}
    if tuple(sys.argv[1:]) not in modes:
        deck.fail("blocks", "usage: blocks.py [--loop | --sweep]")
    bench = modes[tuple(sys.argv[1:])]
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        env = deck.environment()
        if bench == "loop":
            figures = loop(env)
        elif bench == "blocks_sweep":
            figures = sweep(env)
        else:
            figures, parameters = run(env)
            path = env["folder"] / "wavrix_parameters.svh"
            path.write_text(parameters)
            figures.update({key: f"{value:g}" for key, value in loop_figures(env["folder"], path).items()})
    except (deck.BenchError, cosim.CosimError, ValueError) as error:
        deck.fail(bench, str(error))
    deck.print_figures(figures, usage)


def run(env):
    return finish(env, *tune(env))


def tune(env):
    bench = Bench(env)
    envs = {celsius: deck.at_temperature(env, celsius) for celsius in TEMPERATURES}

    # tuning at the three temperatures
    with ThreadPoolExecutor(len(TEMPERATURES)) as pool:
        jobs = {celsius: pool.submit(bench.tuning, envs[celsius]) for celsius in TEMPERATURES}
        tuning = {celsius: job.result() for celsius, job in jobs.items()}
    return bench, envs, tuning


def finish(env, bench, envs, tuning):
    typical = tuning[TYPICAL]

    # band overlap, the worst coarse carry at every temperature included
    carry = 2 ** 5 - 1
    overlaps, carries = {}, {}
    for celsius, result in tuning.items():
        lows, highs = result["bands"]
        overlaps[celsius] = measure.band_overlap(lows, highs, RANGE_LOW, RANGE_HIGH)
        carries[celsius] = measure.pair_overlap(lows, highs, carry)

    # timing at the three temperatures, beta and the offset at the typical one
    points = {celsius: bench.operating_point(envs[celsius], tuning[celsius]) for celsius in TEMPERATURES}
    own = corner_temperature(env)
    _, noise_points = reference_points(env, bench, envs, tuning, points, [noise.REFERENCE_HZ])

    # select window at the bench's own reference only; the other references are blocks_sweep's
    references = [bench.fref]
    window_points = {(bench.fref, celsius): points[celsius] for celsius in TEMPERATURES}
    with ThreadPoolExecutor(len(TEMPERATURES) + 2) as pool:
        jobs = {celsius: pool.submit(bench.window, envs[celsius], points[celsius], "window", False, False) for celsius in TEMPERATURES}
        delay_job = pool.submit(bench.reference_delay, envs[TYPICAL], points[TYPICAL])
        free_job = pool.submit(bench.free, envs[TYPICAL], points[TYPICAL])
        windows = {celsius: job.result() for celsius, job in jobs.items()}
        delay, free = delay_job.result(), free_job.result()
    all_windows = {(bench.fref, celsius): window for celsius, window in windows.items()}
    with ThreadPoolExecutor(len(BETA_ERRORS) + len(TEMPERATURES) + 1) as pool:
        jobs = [pool.submit(bench.replacement, envs[TYPICAL], points[TYPICAL], windows[TYPICAL], free, delay, error)
                for error in BETA_ERRORS]
        noise_job = pool.submit(noise.simulate, bench, envs[own], noise_points[(noise.REFERENCE_HZ, own)], tuning[own])
        pump_jobs = {celsius: pool.submit(bench.pump, envs[celsius], points[celsius][0], points[celsius][2],
                                          (tuning[celsius]["v_low"], tuning[celsius]["v_high"])) for celsius in TEMPERATURES}
        replacements = [job.result() for job in jobs]
        pumps = {celsius: job.result() for celsius, job in pump_jobs.items()}
    pump = pumps[TYPICAL]
    labels = {fref: reference_label(fref) for fref in references}
    inwin = window_detector.measure_windows(bench, envs, window_points, labels)
    beta, offset = measure.injection_fit([r["error"] for r in replacements], [r["shift"] for r in replacements])
    mux_errors = [r["mux_error"] for r in replacements]
    skew = float(numpy.interp(0, sorted(mux_errors), [r["skew"] for r in sorted(replacements, key=lambda r: r["mux_error"])]))

    figures = {
        "ccro_low_ghz": f"{max(r['low'] for r in tuning.values()) / 1e9:.4f}",
        "ccro_high_ghz": f"{min(r['high'] for r in tuning.values()) / 1e9:.4f}",
        "ccro_overlap_pct": f"{min(min(s for s, _ in overlaps.values()), min(carries.values())) * 100:.2f}",
        "ccro_carry_overlap_pct": f"{min(carries.values()) * 100:.2f}",
    }
    for celsius in TEMPERATURES:
        tag = deck.temperature_label(celsius)
        share, band = overlaps[celsius]
        figures.update({
            f"low_ghz_{tag}": f"{tuning[celsius]['low'] / 1e9:.4f}",
            f"high_ghz_{tag}": f"{tuning[celsius]['high'] / 1e9:.4f}",
            f"overlap_pct_{tag}": f"{share * 100:.2f}",
            f"overlap_band_{tag}": f"{band}",
            f"carry_overlap_pct_{tag}": f"{carries[celsius] * 100:.2f}",
            f"vc_low_v_{tag}": f"{tuning[celsius]['v_low']:.4f}",
            f"vc_high_v_{tag}": f"{tuning[celsius]['v_high']:.4f}",
            f"vctrl_window_margin_mv_{tag}": f"{min(points[celsius][1] - tuning[celsius]['v_low'], tuning[celsius]['v_high'] - points[celsius][1]) * 1e3:.1f}",
            f"pump_match_pct_pll_{tag}": f"{pumps[celsius][0]['match'] * 100:.2f}",
        })
        if pumps[celsius]["geared"]:
            figures[f"pump_match_pct_mdll_{tag}"] = f"{pumps[celsius][1]['match'] * 100:.2f}"
    figures.update(window_figures(windows, all_windows, window_points, references, bench.fref))
    f_mid = typical["f_mid"]
    curve = typical["curve"]
    step = bench.band_step(curve, typical["code"], typical["vmid"])
    scale = 2 ** (10 - bench.bits)
    cold, hot = tuning[-40]["f_fixed"] / f_mid, tuning[125]["f_fixed"] / f_mid
    low_gear, mismatch, gear = pump_summary(pump)
    pulse = min(r["pulse"] for r in replacements)
    figures.update({
        "band_code": f"{typical['code']}",
        "f_mid_ghz": f"{f_mid / 1e9:.4f}",
        "kv_ghz_per_v": f"{typical['kv'] / 1e9:.4f}",
        "band_step_pct": f"{step * 100:.3f}",
        "tuning_fit_err_pct": f"{typical['fit_error'] * 100:.3f}",
        "f_cold_ratio": f"{cold:.4f}",
        "f_hot_ratio": f"{hot:.4f}",
        "beta": f"{beta:.4f}",
        "offset_ps": f"{offset * 1e12:.3f}",
        "common_spread_ps": f"{max(r['spread'] for r in replacements) * 1e12:.3f}",
        "detector_skew_ps": f"{skew * 1e12:.3f}",
        "reset_pulse_ps": f"{pulse * 1e12:.2f}",
        "icp_ua": f"{low_gear['current'] * 1e6:.3f}",
        "icp_mismatch_pct": f"{mismatch * 100:.2f}",
        "pump_gear": f"{gear:.3f}",
        "vctrl_min_v": f"{low_gear['minimum']:.3f}",
        "vctrl_max_v": f"{low_gear['maximum']:.3f}",
        "pump_match_pct_pll": f"{max(p[0]['match'] for p in pumps.values()) * 100:.2f}",
    })
    figures.update(window_detector.figures(inwin, labels, bench.fref))
    figures.update(noise.budget(envs[own], noise_job.result(), tuning[own], beta, offset, pulse, pumps[own]))
    if pump["geared"]:
        figures["pump_match_pct_mdll"] = f"{max(p[1]['match'] for p in pumps.values()) * 100:.2f}"

    # model parameters
    where = f"blocks bench, {env['corner']}"
    measured = {"typical": typical, "band_step": step / scale, "beta": beta, "offset": offset, "pump": pump, "pulse": pulse,
                "lead": windows[TYPICAL]["lead"], "lag": windows[TYPICAL]["lag"], "window_note": "window run at 25 C",
                "cold": cold, "cold_note": "ring runs at BAND_MID and VMID, -40 C over 25 C",
                "hot": hot, "hot_note": "ring runs at BAND_MID and VMID, 125 C over 25 C",
                "inwin": min(inwin[(bench.fref, TYPICAL)]), "inwin_note": INWIN_NOTE + ", 25 C",
                "temperatures": {celsius: {"lead": windows[celsius]["lead"], "lag": windows[celsius]["lag"],
                                           "inwin": min(inwin[(bench.fref, celsius)]), "pump": pumps[celsius]}
                                 for celsius in TEMPERATURES if celsius != TYPICAL}}
    rows = model_rows(env, measured, where, "25 C")
    return figures, parameters_file(rows)


def sweep(env):
    """The blocks figures that no row reads, on the same tuning as the blocks bench.

    The select window and INWIN at 4.0 and 4.8 GHz at -40, 25 and 125 C with the divider's PLL-mode
    check at the bench's own reference and 25 C, the ring with REF running, and the PLL-mode charge
    zeros where the band pick leaves VCTRL and at the window comparator's taps.
    """
    bench, envs, tuning = tune(env)
    points = {celsius: bench.operating_point(envs[celsius], tuning[celsius]) for celsius in TEMPERATURES}
    references = sorted({*WINDOW_REFERENCES, bench.fref})
    window_benches, window_points = reference_points(env, bench, envs, tuning, points, references)
    with ThreadPoolExecutor(len(window_points) + 1) as pool:
        jobs = {(fref, celsius): pool.submit(window_benches[fref].window, envs[celsius], point,
                                             "window" if fref == bench.fref else f"window_{reference_label(fref)}", False,
                                             fref == bench.fref and celsius == TYPICAL)
                for (fref, celsius), point in window_points.items()}
        stretch_job = pool.submit(bench.stretch, envs[TYPICAL], points[TYPICAL])
        all_windows = {key: job.result() for key, job in jobs.items()}
        stretch = stretch_job.result()
    windows = {celsius: all_windows[(bench.fref, celsius)] for celsius in TEMPERATURES}

    # the PLL-mode static error where the band pick leaves VCTRL and at the walk's thresholds, against INWIN there
    own = corner_temperature(env)
    code, control, _ = points[own]
    walk = {"low": tuning[own]["v_low"], "mid": control, "high": tuning[own]["v_high"]}
    with ThreadPoolExecutor(len(walk)) as pool:
        charge_jobs = {place: pool.submit(pll_charge, envs[own], code, tuning[own]["curve"].ring(code, level), level, place)
                       for place, level in walk.items()}
        zeros = {place: job.result() for place, job in charge_jobs.items()}
    labels = {fref: reference_label(fref) for fref in references}
    inwin = window_detector.measure_windows(bench, envs, window_points, labels)

    figures = window_figures(windows, all_windows, window_points, references, bench.fref)
    figures["vr_window_move_mv"] = f"{max(abs(w['rail_move']) for w in all_windows.values()) * 1e3:.3f}"
    figures["pll_divider_checked"] = "1"
    figures.update({"cycle_stretch_ps": f"{stretch['stretch'] * 1e12:.3f}", "edge_wander_ps": f"{stretch['wander'] * 1e12:.3f}"})
    figures.update(window_detector.figures(inwin, labels, bench.fref))
    if zeros["mid"] is not None:
        figures["pll_static_error_ps"] = f"{zeros['mid'] * 1e12:.3f}"
    for place in ("low", "high"):
        if zeros[place] is not None:
            figures[f"pll_zero_ps_{place}"] = f"{zeros[place] * 1e12:.3f}"
    found = [zero for zero in zeros.values() if zero is not None]
    if found:
        windows_here = [pair for (_, celsius), pair in inwin.items() if celsius == own]
        figures["pll_zero_inwin_ratio"] = f"{window_detector.zero_ratio(found, windows_here):.3f}"
    return figures


def reference_points(env, bench, envs, tuning, points, references):
    """A bench for each reference, and the operating point by (fref, celsius) that puts the ring at 16 * fref.

    Every reference takes the same tuning, and the benches share the record of points without an
    operating point.
    """
    benches = {fref: bench if fref == bench.fref else Bench({**env, "fref": fref}) for fref in references}
    for other in benches.values():
        other.without_point = bench.without_point
        other.failed_temperatures = bench.failed_temperatures
    found = {(fref, celsius): points[celsius] if fref == bench.fref else benches[fref].operating_point(envs[celsius], tuning[celsius])
             for fref in references for celsius in TEMPERATURES}
    return benches, found


def pll_charge(env, code, ring, control, place):
    """The PLL-mode charge zero at one VCTRL, or None where it has none, the curve judging no row.

    The curve runs at CHARGE_PERIOD, and where every solver setting stops there, at the reference's own
    period, because the time step collapses only where the sources' corners line up.
    """
    for period in (CHARGE_PERIOD, 1 / env["fref"]):
        try:
            return charge.charge_curve(env, code, ring, control, charge.GEARS["pll"], f"pll_{place}", SIMULATORS, period)["zero"]
        except deck.BenchError:
            print(f"blocks: charge curve at {place} not measured at {period * 1e9:.2f} ns; its runs' logs are "
                  f"{env.get('prefix', '')}charge_pll_{place}_*.log in the run's folder", file=sys.stderr)
    return None


def reference_label(fref):
    """The ring's frequency at 16 * fref in GHz, as in 4g8."""
    return f"{CYCLES * fref / 1e9:.1f}".replace(".", "g")


def window_figures(windows, all_windows, points, references, own):
    """Lead, lag and opening margin at each temperature, and the least of each over temperature.

    The unlabelled figures are at the bench's own reference, the labelled ones at 16 * fref.
    """
    def at(suffix, window, point):
        code, control, _ = point
        return {f"window_lead_ps_{suffix}": f"{window['lead'] * 1e12:.2f}",
                f"window_lag_ps_{suffix}": f"{window['lag'] * 1e12:.2f}",
                f"window_open_margin_ps_{suffix}": f"{window['margin'] * 1e12:.2f}",
                f"vr_window_move_mv_{suffix}": f"{abs(window['rail_move']) * 1e3:.3f}",
                f"window_code_{suffix}": f"{code}",
                f"window_vctrl_v_{suffix}": f"{control:.4f}"}

    figures = {}
    for celsius, window in windows.items():
        figures.update(at(deck.temperature_label(celsius), window, points[(own, celsius)]))
    for fref in references:
        label = reference_label(fref)
        chosen = {celsius: window for (frequency, celsius), window in all_windows.items() if frequency == fref}
        for celsius, window in chosen.items():
            suffix = f"{label}_{deck.temperature_label(celsius)}"
            figures.update(at(suffix, window, points[(fref, celsius)]))
            figures[f"window_ring_ghz_{suffix}"] = f"{window['frequency'] / 1e9:.4f}"
        figures.update({f"window_lead_ps_{label}": f"{min(w['lead'] for w in chosen.values()) * 1e12:.2f}",
                        f"window_open_margin_ps_{label}": f"{min(w['margin'] for w in chosen.values()) * 1e12:.2f}",
                        f"window_lag_ps_{label}": f"{min(w['lag'] for w in chosen.values()) * 1e12:.2f}",
                        f"vr_window_move_mv_{label}": f"{max(abs(w['rail_move']) for w in chosen.values()) * 1e3:.3f}"})
    return figures


def cycle_figures(data, sources, vdd, fref, name, capacitors=None):
    """Lock, spur, power and spacing before the step, and the error and the filter's net charge of every period.

    A period's charge is read from a quarter period before its reference edge at B to a quarter period
    before the next, so that the pump's pulse lies well inside it.
    """
    time = data["time"]
    period = 1 / fref
    level = float(numpy.mean(data[f"v({RING_SUPPLY})"][time > sources[0]])) / 2
    reference = measure.crossings(time, data[f"v({REPLACING})"], level, "rise")
    reference = reference[reference > sources[0]]
    if len(reference) != len(sources):
        raise deck.BenchError(f"{name}: {len(reference)} reference edges at B for {len(sources)} at the source")
    natural = measure.crossings(time, data[f"v({NATURAL})"], level, "rise")
    out_fall = measure.crossings(time, data[f"v({OUT})"], level, "fall")
    errors = measure.phase_errors(reference, natural)
    counts = measure.edges_per_period(reference, out_fall, period / CYCLES / 2)

    # lock: sixteen cycles in every period, the error inside the limit before the step and at the end,
    # and the step's error corrected in its own direction
    steady = reference[:STEP_EDGE]
    before = errors[:STEP_EDGE]
    after = errors[STEP_EDGE:]
    corrected = (after[-1] - after[0]) * REFERENCE_STEP > 0
    held = (numpy.all(counts == CYCLES) and numpy.all(numpy.abs(before) < LOCK_LIMIT)
            and abs(after[-1]) < LOCK_LIMIT and corrected)

    # net charge into the filter
    charges = None
    if capacitors is not None:
        marks = numpy.append(reference - period / 4, reference[-1] + 3 * period / 4)
        try:
            charges = measure.filter_charges(time, data[f"v({FILTER_ZERO})"], data[f"v({CONTROL})"], *capacitors, marks)
        except ValueError as error:
            raise deck.BenchError(f"{name}: {error}") from None

    # the detector's own error, DIV against REFD, where both inputs were saved
    detector_errors = None
    if f"v({DETECTOR_INPUT})" in data and f"v({FEEDBACK})" in data:
        detector_reference = measure.crossings(time, data[f"v({DETECTOR_INPUT})"], vdd / 2, "rise")
        detector_reference = detector_reference[detector_reference > reference[0] - period / 2]
        try:
            if len(detector_reference) != len(reference):
                raise ValueError(f"{len(detector_reference)} REFD edges for {len(reference)} at B")
            detector_errors = measure.phase_errors(detector_reference, measure.crossings(time, data[f"v({FEEDBACK})"], vdd / 2, "rise"))
        except ValueError as error:
            print(f"loop: the periods' detector errors not measured: {error}", file=sys.stderr)

    phases = [measure.crossings(time, data[f"v(ph{k})"], vdd / 2, kind) for k in range(15) for kind in ("rise", "fall")]
    ring_period = period / CYCLES

    # these need 16 cycles a period and whole phases, so an unlocked run reports them as not measured
    measured = {
        "spur_dbc": lambda: f"{measure.spur_dbc(out_fall[out_fall > steady[0]], steady, CYCLES, CYCLES * fref):.2f}",
        "power_mw": lambda: f"{measure.average_power(time, data['i(vdd)'], vdd, steady[0], steady[-1]) * 1e3:.4f}",
        "spacing_err_tq": lambda: f"{max(measure.phase_spacing(phases, steady[-2] + (cycle + 0.2) * ring_period)[0] for cycle in range(CYCLES)) / (ring_period / 30):.4f}",
    }
    return {
        "errors": errors,
        "detector_errors": detector_errors,
        "charges": charges,
        "held": int(held),
        "corrected": int(corrected),
        "counts": counts,
        "measured": measured,
        "control": float(numpy.interp(steady[-1], time, data[f"v({CONTROL})"])),
    }


def reference_stop(data, last, period, vdd):
    """LOCK with REF stopped after its edge at last: high at that edge, and its first fall after it, in periods.

    It has fallen when it is low from that fall to the run's end.
    """
    time, lock = data["time"], data[f"v({LOCK})"]
    held = int(numpy.interp(last, time, lock) > vdd / 2)
    falls = measure.crossings(time, lock, vdd / 2, "fall")
    falls = falls[falls > last]
    fell = int(held and len(falls) > 0 and bool(numpy.all(lock[time >= falls[0] + deck.EDGE] < vdd / 2)))
    return {"held": held, "fell": fell, "periods": (falls[0] - last) / period if fell else math.nan}


def model_step(folder, parameters, periods):
    """The model's error at each reference edge around a REFERENCE_STEP step, by edge index, in seconds."""
    step_folder = folder / "step"
    step_folder.mkdir(exist_ok=True)
    try:
        errors, locked = model_steps.step(parameters, step_folder, TYPICAL, REFERENCE_STEP * 1e12, periods)
    except (verilate.VerilateError, OSError) as error:
        raise deck.BenchError(f"model step: {error}") from None
    if not locked:
        raise deck.BenchError("model step: the model did not lock before the step")
    return {k: value * 1e-12 for k, value in errors.items()}


def loop(env):
    """The loop bench: the blocks it needs measured again at the corner's own temperature, then the cycles."""
    if "SIGNOFF_TEMP" not in os.environ:
        raise deck.BenchError("missing SIGNOFF_TEMP")
    celsius = float(os.environ["SIGNOFF_TEMP"])
    corner = deck.at_temperature(env, celsius)
    bench = Bench(env, typical=celsius)
    typical = loop_tuning(bench, corner)
    code = typical["code"]
    point = (code, typical["preset"], typical["curve"].ring(code, typical["preset"]))
    # blocks_sweep checks the divider's PLL-mode window, so the window run here stops after the first
    with ThreadPoolExecutor(2) as pool:
        window_job = pool.submit(bench.window, corner, point, divider=False)
        free_job = pool.submit(bench.free, corner, point, FREE_TAIL, FREE_POINT_TAIL)
        window, free = window_job.result(), free_job.result()

    # the preset moved onto 16 fref as the ring ran with the counter's loads, since the held runs at
    # VMID +-20 mV put it 0.08 % fast at tt and 300 MHz and the pump takes tens of periods to mend that
    code, control, ring = point
    running, moved = free_frequency(free, corner["prefix"] + "free")
    locked = (code, control + (bench.target - running) / typical["kv"], ring)
    # the logic joins the locked runs in LOCKED on this band, the IP taking its top eight bits
    cosim.build(env["folder"], code << (deck.LOGIC_BAND_BITS - deck.BAND_BITS))
    with ThreadPoolExecutor(len(BETA_ERRORS) + 2) as pool:
        jobs = [pool.submit(bench.replacement, corner, point, window, free, REFERENCE_DELAY, error) for error in BETA_ERRORS]
        pump_job = pool.submit(bench.pump, corner, code, ring, (typical["v_low"], typical["v_high"]))
        locked_window_job = pool.submit(bench.window, corner, locked, "locked_window", True)
        replacements, pump, locked_window = [job.result() for job in jobs], pump_job.result(), locked_window_job.result()
    beta, offset = measure.injection_fit([r["error"] for r in replacements], [r["shift"] for r in replacements])

    # the settle on the ring and counter fitted here, from the fitted ring's own lock point with the ring's
    # load on VR, beside the cycles in transistors
    # From VMID, the 0.12 % left by the band code at tt holds the PLL-mode error near 70 ps, and the
    # filter's zero at 0.34 MHz takes about 120 periods to remove it, past this run's budget.
    curve = typical["curve"]
    step = bench.band_step(curve, code, typical["vmid"])
    preset = typical["vmid"] + (bench.target - typical["f_mid"]) / typical["kv"]
    start = curve.ring(code, preset)
    fit = {"code": code, "vmid": typical["vmid"], "preset": preset, "frequency": typical["f_mid"],
           "kv": typical["kv"], "band_step": step, "beta": beta, "ring": start,
           "ring_load": start / curve.bias.current(code, preset, start)}
    with ThreadPoolExecutor(2) as pool:
        settled_job = pool.submit(fitted.settle, corner, fit)
        charge_job = pool.submit(charge.charge_curve, corner, code, ring, locked[1], charge.GEARS["mdll"], "mdll", SIMULATORS,
                                 skews=LOOP_SKEWS)
        settled = settled_job.result()

        # the charge curve seeds and checks the periods but judges no row, so a failed one leaves its figures out
        try:
            curve_mdll = charge_job.result()
        except deck.BenchError:
            print(f"loop: charge curve not measured; its runs' logs are {corner.get('prefix', '')}charge_mdll_*.log in the run's folder",
                  file=sys.stderr)
            curve_mdll = {"zero": None}

    # The transistor periods start where MDLL mode settles: the detector's error at the PFD and pump's
    # charge zero, or where that curve has none at the fitted settle's settled error, and the ring running
    # slow by what the replacement takes back each period, beta times that error less o.
    mux_errors = [r["mux_error"] for r in replacements]
    skew = float(numpy.interp(0, sorted(mux_errors), [r["skew"] for r in sorted(replacements, key=lambda r: r["mux_error"])]))
    zero = curve_mdll["zero"]
    if zero is None:
        zero = settled.get("fitted_settled_detector_error_ps", settled["fitted_final_detector_error_ps"]) * 1e-12
    seeded_frequency = CYCLES / (1 / env["fref"] + beta * (zero - offset))
    seeded = (code, locked[1] + (seeded_frequency - bench.target) / typical["kv"], ring)
    delay = float(numpy.mean([r["delay"] for r in replacements]))
    stepped = abs(env["fref"] - STEP_REFERENCE_HZ) < 1
    lead = 0.0 if stepped else SEED_LEAD

    # the window run's natural edge moved to the seeded VCTRL, where the ring runs off 16 fref from the
    # start; aimed at the locked run's edge, the first error was -0.9 to -11.3 ps (sign-off run of dd25c80)
    running = locked_window["frequency"] + seeded_frequency - bench.target
    aim = {**locked_window, "natural": locked_window["natural"] * locked_window["frequency"] / running}
    stopped = stepped and os.environ.get("SIGNOFF_PROCESS") == STOP_PROCESS
    cycles = bench.cycles(corner, seeded, aim, delay, True, zero - skew + lead, filter_capacitors(env), stopped)

    errors = cycles["errors"]
    figures = {f"{name}": f"{value:.4f}" if name == "fitted_slow_pole" else f"{value:.3f}" if isinstance(value, float) else f"{value}"
               for name, value in settled.items()}
    figures.update({
        "band_code": f"{typical['code']}",
        "kv_ghz_per_v": f"{typical['kv'] / 1e9:.4f}",
        "beta": f"{beta:.4f}",
        "injection_offset_ps": f"{offset * 1e12:.3f}",
        "window_lead_ps": f"{window['lead'] * 1e12:.2f}",
        "window_lag_ps": f"{window['lag'] * 1e12:.2f}",
        "vr_window_move_mv": f"{abs(window['rail_move']) * 1e3:.3f}",
        "cycles_lock_held": f"{cycles['held']}",
        "cycles_detector_idle": f"{cycles['idle']}",
        "lock_held": f"{int(cycles['held'] and settled['fitted_lock_held'])}",
        "step_corrected": f"{cycles['corrected']}",
        "ring_cycles_min": f"{int(cycles['counts'].min())}",
        "ring_cycles_max": f"{int(cycles['counts'].max())}",
        "initial_error_ps": f"{errors[0] * 1e12:.3f}",
        "steady_error_ps": f"{numpy.mean(errors[STEP_EDGE - 2:STEP_EDGE]) * 1e12:.3f}",
        "free_ghz": f"{running / 1e9:.4f}",
        "free_period_move_pct": f"{abs(moved) * 100:.4f}",
        "vctrl_preset_v": f"{locked[1]:.4f}",
        "vctrl_seeded_v": f"{seeded[1]:.5f}",
        "vctrl_v": f"{cycles['control']:.4f}",
    })

    # The charge zero is referred to the mux by the detector-input skew of the periods themselves, since the
    # replacement runs' skew differed from the locked loop's by 0.5 to 0.6 ps at tt and ss (design note
    # Offset not settled in the transistor periods).
    detector_errors = cycles["detector_errors"]
    loop_skew = None if detector_errors is None else float(numpy.mean((detector_errors - errors)[1:STEP_EDGE]))
    figures["detector_skew_ps"] = f"{skew * 1e12:.3f}"
    figures["seed_lead_ps"] = f"{lead * 1e12:.1f}"
    if curve_mdll["zero"] is not None:
        figures["charge_zero_ps_mdll"] = f"{curve_mdll['zero'] * 1e12:.3f}"
        figures["beta_correction_charge_ps"] = f"{beta * (curve_mdll['zero'] - offset) * 1e12:.3f}"
        if loop_skew is not None:
            figures["charge_zero_mux_ps"] = f"{(curve_mdll['zero'] - loop_skew) * 1e12:.3f}"
    for k, charge_fc in enumerate(cycles["charges"] * 1e15):
        figures[f"cycle_charge_fc_{k}"] = f"{charge_fc:.4f}"
    balance = offset_reading(cycles, curve_mdll["zero"], loop_skew)
    if "balance" in balance:
        figures["balance_error_ps"] = f"{balance['balance'] * 1e12:.3f}"
        if loop_skew is not None:
            figures["beta_correction_ps"] = f"{beta * (balance['balance'] + loop_skew - offset) * 1e12:.3f}"
    if "agreement" in balance:
        figures["zero_agreement_ps"] = f"{balance['agreement'] * 1e12:.3f}"

    # the same reading at the detector
    if detector_errors is not None:
        figures["cycles_detector_skew_ps"] = f"{loop_skew * 1e12:.3f}"
        try:
            figures["balance_detector_error_ps"] = f"{measure.zero_charge_error(detector_errors[1:], cycles['charges'][1:]) * 1e12:.3f}"
        except ValueError as error:
            print(f"loop: balance_detector_error_ps not measured: {error}", file=sys.stderr)
    if "offset" in balance:
        figures["offset_ps"] = f"{abs(balance['offset']) * 1e12:.3f}"
    else:
        print(f"loop: offset_ps not measured: not settled: {balance['reason']}", file=sys.stderr)
    for name, figure in cycles["measured"].items():
        try:
            figures[name] = figure()
        except ValueError as error:
            print(f"loop: {name} not measured: {error}", file=sys.stderr)
    for k, error in enumerate(errors):
        figures[f"cycle_error_ps_{k}"] = f"{error * 1e12:.3f}"
    if stopped:
        stop = cycles["stop"]
        figures["reference_stop_lock_held"] = f"{stop['held']}"
        figures["reference_stop_lock_fell"] = f"{stop['fell']}"
        if stop["fell"]:
            figures["reference_stop_lock_fall_periods"] = f"{stop['periods']:.3f}"

    # the model on this run's own measurements, the temperature ratios being one at the corner's temperature
    pulses = [r["pulse"] for r in replacements if not math.isnan(r["pulse"])]
    if stepped and not pulses:
        print("loop: model_step_err_pct not measured: no whole UP or DN pulse after the start in the replacement runs",
              file=sys.stderr)
    elif stepped:
        measured = {"typical": typical, "band_step": step / 2 ** (10 - bench.bits), "beta": beta, "offset": offset,
                    "pump": pump, "pulse": min(pulses), "lead": window["lead"], "lag": window["lag"],
                    "window_note": f"window run at {celsius:g} C",
                    "cold": 1.0, "cold_note": "one: the loop bench measures at the corner's temperature only",
                    "hot": 1.0, "hot_note": "one: the loop bench measures at the corner's temperature only"}
        path = env["folder"] / "wavrix_parameters.svh"
        path.write_text(parameters_file(model_rows(env, measured, f"loop bench, {env['corner']}", f"{celsius:g} C")))
        periods = len(errors) - STEP_EDGE
        try:
            model = model_step(env["folder"], path, periods)
        except deck.BenchError as error:
            print(f"loop: model_step_err_pct not measured: {error}", file=sys.stderr)
            return figures
        schematic = errors[STEP_EDGE:] - numpy.mean(errors[STEP_EDGE - 2:STEP_EDGE])
        predicted = numpy.array([model[k] for k in range(periods)]) - model[-1]
        for k, value in enumerate(predicted):
            figures[f"model_step_error_ps_{k}"] = f"{value * 1e12:.3f}"
        try:
            figures["model_step_err_pct"] = f"{measure.step_error_pct(schematic, predicted, REFERENCE_STEP):.2f}"
        except ValueError as error:
            print(f"loop: model_step_err_pct not measured: {error}", file=sys.stderr)
    return figures


def free_frequency(free, name):
    """The free ring's frequency over its last FREE_CYCLES cycles, and their period's move from the cycles before."""
    data = free["data"]
    edges = measure.crossings(data["time"], data[f"v({OUT})"], free["level"], "rise")
    try:
        return measure.settled_frequency(edges, FREE_CYCLES, FREE_SETTLED)
    except ValueError as error:
        raise deck.BenchError(f"{name}: the free ring has not settled: {error}") from None


def offset_reading(cycles, zero, skew):
    """The periods' error at zero net charge into the filter, and the offset where it meets the charge testbench's zero.

    Period 0 is left out, because the hold on VCTRL lets go a quarter period before its edge. A reading
    that cannot be made or checked gives a reason instead of the offset.
    """
    if not cycles["held"]:
        return {"reason": "the transistor periods did not hold lock"}
    try:
        balance = measure.zero_charge_error(cycles["errors"][1:], cycles["charges"][1:])
    except ValueError as error:
        return {"reason": str(error)}
    result = {"balance": balance}
    if zero is None:
        result["reason"] = "the charge testbench gave no zero to check it against"
        return result
    if skew is None:
        result["reason"] = "the periods gave no detector-input skew to refer the charge zero to the mux"
        return result
    result["agreement"] = abs(balance - (zero - skew))
    if result["agreement"] > ZERO_AGREEMENT:
        result["reason"] = (f"the error at zero net charge, {balance * 1e12:.3f} ps, is {result['agreement'] * 1e12:.3f} ps "
                            f"from the charge testbench's zero at the mux, {(zero - skew) * 1e12:.3f} ps")
        return result
    result["offset"] = balance
    return result


def filter_capacitors(env):
    """C1 and C2 of the loop filter with the corner's spread."""
    text = deck.netlist(env)
    scales = {"rspread": env["rspread"], "cspread": env["cspread"]}
    return deck.element_value(text, "lf", "C1", scales), deck.element_value(text, "lf", "C2", scales)


def loop_tuning(bench, env):
    """The bias, the window comparator's taps and the ring at the code nearest 16 fref, with Kv there.

    Two ring runs, at code 128 at VMID and at the top code at the upper tap, placed the code within
    three codes of the five-run curve's pick in every loop run of the sign-off run of 8b427d3. The pair
    of runs at the code refines the curve, and a pair is run again where the refined pick is more than
    one code away, because one code moves the preset by about a tenth of the window (20 mV at tt).
    """
    bias, v_low, v_high, curve = bench.first_curve(env)
    vmid = bias.vmid
    top = bench.top_code
    frequency, ring = bench.ring_point(env, top, v_high, curve.ring(top, v_high), curve.frequency(top, v_high))
    curve.add(top, v_high, frequency, ring)

    code = curve.code_for(bench.target, vmid, top)
    controls = [vmid - KV_STEP, vmid + KV_STEP]
    for attempt in range(2):
        with ThreadPoolExecutor(2) as pool:
            jobs = [pool.submit(bench.ring_point, env, code, control, curve.ring(code, control), curve.frequency(code, control))
                    for control in controls]
            pair = [job.result() for job in jobs]
        for control, (frequency, ring) in zip(controls, pair):
            curve.add(code, control, frequency, ring)
        refined = curve.code_for(bench.target, vmid, top)
        if abs(refined - code) <= 1:
            break
        print(f"loop: the Kv runs moved the code nearest 16 fref from {code} to {refined}", file=sys.stderr)
        if attempt == 0:
            code = refined
    kv = (pair[1][0] - pair[0][0]) / (controls[1] - controls[0])
    f_mid = (pair[0][0] + pair[1][0]) / 2
    preset = vmid + (bench.target - f_mid) / kv
    if not v_low < preset < v_high:
        raise deck.BenchError(f"{env['temperature']:g} C: code {code} needs VCTRL at {preset:.4f} V, outside the window")
    return {"v_low": v_low, "v_high": v_high, "vmid": vmid, "curve": curve, "code": code, "kv": kv, "f_mid": f_mid,
            "preset": preset}


def corner_temperature(env):
    found = re.findall(r"(?mi)^\.temp\s+(\S+)\s*$", env["header"])
    if len(found) != 1 or float(found[0]) not in TEMPERATURES:
        raise deck.BenchError(f"the corner's header gives no temperature among {TEMPERATURES}")
    return float(found[0])


def pump_summary(pump):
    """The low gear's figures, the worst mismatch of either gear, and the gear's current ratio."""
    low_gear = pump[0]
    mismatch = max(pump[gear]["mismatch"] for gear in pump if gear != "geared")
    gear = pump[1]["current"] / low_gear["current"] if pump["geared"] else 1.0
    return low_gear, mismatch, gear


def model_rows(env, measured, where, temperature):
    """The model's parameter rows, each with the run it comes from.

    R and C are nominal, with the corner's spread as parameters of their own, because the loop analysis
    spreads them again. The parameters that follow temperature have a row at -40 and at 125 C as well,
    which holds the run's own value where the run has no measurement there.
    """
    scales = {"rspread": 1.0, "cspread": 1.0, "wire": 1.0}
    filter_text = deck.netlist(env)
    resistance = deck.element_value(filter_text, "lf", "R1", scales)
    c1 = deck.element_value(filter_text, "lf", "C1", scales)
    c2 = deck.element_value(filter_text, "lf", "C2", scales)
    scale = 2 ** (10 - deck.BAND_BITS)
    typical, pump = measured["typical"], measured["pump"]
    low_gear, _, gear = pump_summary(pump)
    values = {"INWIN_PS": PLAN_INWIN_PS, **following_values(measured)}
    rows = [
        ("FREF_HZ", env["fref"], f"{where}, reference of the run"),
        ("VDD_V", env["vdd"], f"{where}, corner supply"),
        ("VMID_V", typical["vmid"], f"{where}, bias ladder at {temperature}"),
        ("F_MID_HZ", typical["f_mid"], f"{where}, ring runs at VMID +-{KV_STEP * 1e3:.0f} mV, {temperature}"),
        ("BAND_MID", typical["code"] * scale, f"{where}, code nearest 16*fref at VMID, {temperature}"),
        ("BAND_STEP", measured["band_step"], f"{where}, DC finger currents through the ring's measured f(I), {temperature}"),
        ("KV_HZ_PER_V", typical["kv"], f"{where}, ring runs at VMID +-{KV_STEP * 1e3:.0f} mV, {temperature}"),
        ("F_COLD_RATIO", measured["cold"], f"{where}, {measured['cold_note']}"),
        ("F_HOT_RATIO", measured["hot"], f"{where}, {measured['hot_note']}"),
        ("BETA", values["BETA"], f"{where}, single replacements at +-10 ps, {temperature}"),
        ("OFFSET_PS", values["OFFSET_PS"], f"{where}, the same replacements at zero detector error, {temperature}"),
        ("WINDOW_LEAD_PS", values["WINDOW_LEAD_PS"], f"{where}, {measured['window_note']}"),
        ("WINDOW_LAG_PS", values["WINDOW_LAG_PS"], f"{where}, {measured['window_note']}"),
        ("ICP_A", low_gear["current"], f"{where}, pump DC sweep at VMID, {temperature}"),
        ("ICP_MISMATCH", values["ICP_MISMATCH"], f"{where}, pump DC sweep, worst across the vcwin window, {temperature}"),
        ("GEAR", gear, f"{where}, pump DC sweep" + ("" if pump["geared"] else ", the pump has no gear yet")),
        ("R_OHM", resistance, f"{where}, lf R1, nominal"),
        ("C1_F", c1, f"{where}, lf C1, nominal"),
        ("C2_F", c2, f"{where}, lf C2, nominal"),
        ("RSPREAD", env["rspread"], f"{where}, the corner's rspread"),
        ("CSPREAD", env["cspread"], f"{where}, the corner's cspread"),
        ("RESET_PULSE_PS", values["RESET_PULSE_PS"], f"{where}, shortest UP or DN pulse in the replacement runs, {temperature}"),
        ("INWIN_PS", values["INWIN_PS"], inwin_note(measured, where)),
        ("VC_HIGH_V", typical["v_high"], f"{where}, vcwin ladder tap at its operating point, {temperature}"),
        ("VC_LOW_V", typical["v_low"], f"{where}, vcwin ladder tap at its operating point, {temperature}"),
        ("VCTRL_MIN_V", values["VCTRL_MIN_V"], f"{where}, pump currents within 10 % of VMID's, {temperature}"),
        ("VCTRL_MAX_V", values["VCTRL_MAX_V"], f"{where}, pump currents within 10 % of VMID's, {temperature}"),
    ]
    ends = {celsius: following_values(at) for celsius, at in measured.get("temperatures", {}).items()}
    with_ends = []
    for name, value, note in rows:
        with_ends.append((name, value, note))
        if name not in FOLLOWING:
            continue
        for celsius, end in ((-40, "COLD"), (125, "HOT")):
            at = ends.get(celsius, {})
            if name in at:
                with_ends.append((end_name(name, end), at[name], f"{where}, {FOLLOWING[name]}, {celsius} C"))
            elif name == "INWIN_PS" and "inwin" not in measured:
                with_ends.append((end_name(name, end), value, note))
            else:
                with_ends.append((end_name(name, end), value, f"{where}, the {temperature} value, not measured at {celsius} C in this run"))
    return with_ends


def following_values(measured):
    """The parameters that follow temperature, in the model's units, from what one temperature's runs measured."""
    values = {}
    if "beta" in measured:
        values["BETA"] = measured["beta"]
    if "offset" in measured:
        values["OFFSET_PS"] = measured["offset"] * 1e12
    if "pulse" in measured:
        values["RESET_PULSE_PS"] = measured["pulse"] * 1e12
    if "lead" in measured:
        values["WINDOW_LEAD_PS"] = measured["lead"] * 1e12
        values["WINDOW_LAG_PS"] = measured["lag"] * 1e12
    if "inwin" in measured:
        values["INWIN_PS"] = measured["inwin"] * 1e12
    if "pump" in measured:
        low_gear, mismatch, _ = pump_summary(measured["pump"])
        values.update({"ICP_MISMATCH": mismatch, "VCTRL_MIN_V": low_gear["minimum"], "VCTRL_MAX_V": low_gear["maximum"]})
    return values


def end_name(name, end):
    """BETA_COLD, INWIN_COLD_PS: the end's name before the unit."""
    for unit in ("_PS", "_V"):
        if name.endswith(unit):
            return f"{name[:-len(unit)]}_{end}{unit}"
    return f"{name}_{end}"


def inwin_note(measured, where):
    """The loop bench does not run the window detector and keeps the plan value."""
    if "inwin" not in measured:
        return "plan value, not measured in this bench"
    return f"{where}, {measured['inwin_note']}"


if __name__ == "__main__":
    main()
