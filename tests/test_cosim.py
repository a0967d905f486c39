import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "bench"))

import cosim  # noqa: E402
import cosim_smoke  # noqa: E402
import measure  # noqa: E402

VDD = 0.7
PERIOD = 4e-9
FIRST_RISE = 2e-9
EDGE = 20e-12
STEP = 10e-12
DELAY = 70e-12


def wave(time, changes, start=0):
    """Logic levels from (time, level) changes, each a linear edge of EDGE."""
    values = np.full(len(time), start * VDD)
    level = start
    for when, value in changes:
        ramp = np.clip((time - when) / EDGE, 0, 1)
        values = values + (value - level) * VDD * ramp
        level = value
    return values


def sequence(bands=cosim_smoke.EXPECTED_BANDS, high=4, low=8, band_phase=0.5, bit_order=range(10), switch=66,
             switch_phase=0.5):
    """A start-up as the sequencer runs it: reset, precharge, one restart per search bit, PLL mode, the switch."""
    stop = FIRST_RISE + 300 * PERIOD
    time = np.arange(0, stop, STEP)
    rises = FIRST_RISE + PERIOD * np.arange(300)
    reference = [(t, 1) for t in rises] + [(t + PERIOD / 2, 0) for t in rises]
    data = {"time": time, "v(ref)": wave(time, sorted(reference))}

    # band and VC_PRE on falling edges, DIV_EN on rising ones
    reset = rises[0] + PERIOD * band_phase + DELAY
    search = rises[60]
    changes = [(reset, bands[0])]
    div = []
    restart = search + low * PERIOD
    for code in bands[1:]:
        div.append((restart + DELAY, 1))
        decide = restart + high * PERIOD
        if code != bands[-1]:
            div.append((decide + DELAY, 0))
        changes.append((decide + PERIOD * band_phase + DELAY, code))
        restart = decide + low * PERIOD
    pll = changes[-1][0]

    for bit, name in zip(bit_order, range(10)):
        events, level = [], 0
        for when, code in changes:
            value = (code >> bit) & 1
            if value != level:
                events.append((when, value))
                level = value
        data[f"v(band{name})"] = wave(time, events)
    data["v(vc_pre)"] = wave(time, [(reset, 1), (pll, 0)])
    data["v(cp_en)"] = wave(time, [(pll, 1)])
    data["v(div_en)"] = wave(time, div)
    inwin = pll + 6 * PERIOD
    data["v(inwin)"] = wave(time, [(inwin, 1)])
    data["v(repl_en)"] = wave(time, [(inwin + (switch + switch_phase - 0.5) * PERIOD, 1)])
    data["v(lock)"] = wave(time, [])
    return data


def test_known_start_up():
    figures = cosim_smoke.judge(sequence(), VDD)
    assert figures["band_sequence"] == [512, 768, 640, 704, 736, 720, 728]
    assert figures["div_en_rises"] == 6 and figures["div_en_falls"] == 5
    assert figures["div_en_high_periods_min"] == pytest.approx(4, abs=0.01)
    assert figures["div_en_low_periods_max"] == pytest.approx(8, abs=0.01)
    assert figures["band_edge_phase_min"] == pytest.approx(0.5 + (DELAY + EDGE / 2) / PERIOD, abs=0.005)
    assert figures["vc_pre_fall_ns"] == pytest.approx(figures["last_band_edge_ns"], abs=0.01)
    assert figures["repl_en_periods_after_inwin"] == pytest.approx(66, abs=0.01)
    assert figures["repl_en_phase"] == pytest.approx(figures["band_edge_phase_min"], abs=0.005)
    assert cosim_smoke.misses(figures) == []


def test_swapped_band_bits_fail():
    figures = cosim_smoke.judge(sequence(bit_order=reversed(range(10))), VDD)
    assert figures["band_sequence"] != cosim_smoke.EXPECTED_BANDS
    assert any("band went" in message for message in cosim_smoke.misses(figures))


def test_band_on_rising_edge_fails():
    figures = cosim_smoke.judge(sequence(band_phase=0), VDD)
    assert any("low half" in message for message in cosim_smoke.misses(figures))


@pytest.mark.parametrize("high, low", [(2, 8), (4, 16), (8, 8)])
def test_wrong_divider_timing_fails(high, low):
    figures = cosim_smoke.judge(sequence(high=high, low=low), VDD)
    assert any("DIV_EN" in message for message in cosim_smoke.misses(figures))


@pytest.mark.parametrize("position", [0, -1])
def test_one_short_pulse_fails_in_either_place(position):
    data = sequence()
    rises = measure.crossings(data["time"], data["v(div_en)"], VDD / 2, "rise")
    falls = measure.crossings(data["time"], data["v(div_en)"], VDD / 2, "fall")
    events = [(t - EDGE / 2, 1) for t in rises] + [(t - EDGE / 2, 0) for t in falls]
    events.remove((falls[position] - EDGE / 2, 0))
    events.append((falls[position] - EDGE / 2 - PERIOD, 0))
    data["v(div_en)"] = wave(data["time"], sorted(events))
    figures = cosim_smoke.judge(data, VDD)
    assert figures["div_en_high_periods_min"] == pytest.approx(3, abs=0.01)
    assert figures["div_en_high_periods_max"] == pytest.approx(4, abs=0.01)
    assert cosim_smoke.misses(figures)


@pytest.mark.parametrize("switch, switch_phase", [(33, 0.5), (132, 0.5), (66, 0)])
def test_early_late_or_rising_switch_fails(switch, switch_phase):
    figures = cosim_smoke.judge(sequence(switch=switch, switch_phase=switch_phase), VDD)
    assert any("REPL_EN" in message for message in cosim_smoke.misses(figures))


def test_vc_pre_that_never_falls_raises():
    data = sequence()
    data["v(vc_pre)"] = wave(data["time"], [(3e-9, 1)])
    with pytest.raises(ValueError):
        cosim_smoke.judge(data, VDD)


def test_missing_and_garbled_tables_fail():
    with pytest.raises(ValueError):
        measure.read_table(CASES / "cosim_smoke_missing.txt", cosim_smoke.VECTORS)
    with pytest.raises(ValueError):
        measure.read_table(CASES / "cosim_smoke_garbled.txt", cosim_smoke.VECTORS)
    with pytest.raises(ValueError):
        measure.read_table(CASES / "no_such_table.txt", cosim_smoke.VECTORS)


@pytest.mark.parametrize("line", ["doAnalyses: TRAN:  Timestep too small", "Cannot open shared library ./wavrix_ctrl_cosim.so",
                                  "WARNING: output scheduled with impossible delay (-1e-12) at 2e-09/2e-09."])
def test_failed_runs_are_caught(line):
    with pytest.raises(cosim.CosimError):
        cosim.check_log(f"Circuit: smoke\n{line}\nngspice-45 done\n", "smoke")
    cosim.check_log("Circuit: smoke\nngspice-45 done\n", "smoke")


def test_failed_build_raises(tmp_path, monkeypatch):
    broken = tmp_path / "broken.sv"
    broken.write_text("module wavrix_ctrl_cosim (input logic [24:0] inputs, output logic [30:0] outputs);\n  assign outputs = ;\nendmodule\n")
    monkeypatch.setattr(cosim, "TOP", broken)
    with pytest.raises(cosim.CosimError):
        cosim.build(tmp_path / "run")
    assert not (tmp_path / "run" / cosim.LIBRARY).exists()


def test_preset_band_reaches_verilator(tmp_path, monkeypatch):
    commands = []

    def fake_run(command, cwd, capture_output, text):
        commands.append(command)
        (Path(cwd) / cosim.LIBRARY).write_text("")
        return subprocess.CompletedProcess(command, 0, "", "")

    monkeypatch.setattr(cosim.subprocess, "run", fake_run)
    cosim.build(tmp_path / "preset", 456)
    cosim.build(tmp_path / "reset")
    assert "-DPRESET_BAND=456" in commands[0]
    assert not any(word.startswith("-DPRESET_BAND") for word in commands[1])


def test_loop_deck_joins_the_logic_to_the_top_by_pins():
    sys.path.insert(0, str(ROOT / "bench"))
    import deck
    text = deck.top({"vdd": VDD}, 100, "0", {}, logic=True)
    lines = text.splitlines()
    logic_line = next(line for line in lines if line.startswith("xctrl "))
    top_line = next(line for line in lines if line.startswith("xmdll "))
    logic_ports = deck.subcircuit_ports((ROOT / "bench" / "cosim_ctrl.spice").read_text(), "wavrix_ctrl")
    top_ports = deck.subcircuit_ports((ROOT / "spice" / "mdll.spice").read_text(), "mdll")
    logic = dict(zip(logic_ports, logic_line.split()[1:-1]))
    top = dict(zip(top_ports, top_line.split()[1:-1]))
    assert len(logic_line.split()) - 2 == len(logic_ports) and len(top_line.split()) - 2 == len(top_ports)
    assert logic["REF"] == top["REF_IN"]
    for pin in ("DIV", "EL", "INWIN", "VC_HI", "VC_LO", "CP_EN", "VC_PRE", "DIV_EN", "REPL_EN"):
        assert logic[pin] == top[pin], pin
    for bit in range(8):
        assert logic[f"BAND{bit + 2}"] == top[f"BAND{bit}"]
    assert not any("." in net for net in logic.values())
    assert deck.FEEDBACK == top["DIV"]
