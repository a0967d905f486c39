import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "bench"))
sys.path.insert(1, str(ROOT / "model"))

import blocks  # noqa: E402
import verilate  # noqa: E402

ENV = {"fref": 250e6, "vdd": 0.7, "rspread": 1.0, "cspread": 1.0}
ENDS = ["BETA", "OFFSET_PS", "WINDOW_LEAD_PS", "WINDOW_LAG_PS", "ICP_MISMATCH", "RESET_PULSE_PS", "INWIN_PS",
        "VCTRL_MIN_V", "VCTRL_MAX_V"]
PARAMETER = re.compile(r"^localparam real (\w+) = ([-+0-9.eE]+);  // (.*)$")


def pump(mismatch, minimum, maximum):
    return {"geared": True, 0: {"current": 6e-6, "mismatch": mismatch, "minimum": minimum, "maximum": maximum},
            1: {"current": 1.4e-4, "mismatch": mismatch / 2, "minimum": minimum, "maximum": maximum}}


def measured(**extra):
    typical = {"vmid": 0.35, "f_mid": 4.0e9, "code": 114, "kv": 6.2e8, "v_high": 0.47, "v_low": 0.27}
    return {"typical": typical, "band_step": 6.5e-4, "beta": 0.18, "offset": 1.35e-12, "pump": pump(0.005, 0.16, 0.61),
            "pulse": 13.8e-12, "lead": 64.5e-12, "lag": 70.8e-12, "window_note": "window run at 25 C",
            "cold": 0.98, "cold_note": "cold", "hot": 1.03, "hot_note": "hot", **extra}


@pytest.fixture
def no_netlist(monkeypatch):
    monkeypatch.setattr(blocks.deck, "netlist", lambda env: "")
    monkeypatch.setattr(blocks.deck, "element_value", lambda text, cell, name, scales: 1.0)


def read(rows):
    values = {}
    for line in blocks.parameters_file(rows).splitlines():
        name, value, note = PARAMETER.match(line).groups()
        values[name] = (float(value), note)
    return values


def test_end_names_keep_the_unit_last():
    assert blocks.end_name("BETA", "COLD") == "BETA_COLD"
    assert blocks.end_name("INWIN_PS", "HOT") == "INWIN_HOT_PS"
    assert blocks.end_name("VCTRL_MIN_V", "COLD") == "VCTRL_MIN_COLD_V"
    assert blocks.end_name("ICP_MISMATCH", "HOT") == "ICP_MISMATCH_HOT"


def test_blocks_rows_carry_the_cold_and_hot_measurements(no_netlist):
    temperatures = {-40: {"lead": 66.0e-12, "lag": 68.8e-12, "inwin": 10.4e-12, "pump": pump(0.0037, 0.185, 0.62)},
                    125: {"lead": 62.6e-12, "lag": 73.3e-12, "inwin": 10.6e-12, "pump": pump(0.0173, 0.15, 0.60)}}
    rows = blocks.model_rows(ENV, measured(inwin=10.5e-12, inwin_note="skew steps, 25 C", temperatures=temperatures),
                             "blocks bench, tt", "25 C")
    values = read(rows)
    assert values["WINDOW_LEAD_PS"][0] == pytest.approx(64.5)
    assert values["WINDOW_LEAD_COLD_PS"][0] == pytest.approx(66.0)
    assert values["WINDOW_LAG_HOT_PS"][0] == pytest.approx(73.3)
    assert values["INWIN_COLD_PS"][0] == pytest.approx(10.4)
    assert values["INWIN_HOT_PS"][0] == pytest.approx(10.6)
    assert values["ICP_MISMATCH_HOT"][0] == pytest.approx(0.0173)
    assert values["VCTRL_MIN_COLD_V"][0] == pytest.approx(0.185)
    assert values["VCTRL_MAX_HOT_V"][0] == pytest.approx(0.60)
    assert values["INWIN_HOT_PS"][1].endswith("125 C")

    # the replacement runs are at 25 C alone, so their rows hold that value and say so
    assert values["BETA_COLD"][0] == values["BETA_HOT"][0] == pytest.approx(0.18)
    assert "not measured at -40 C" in values["BETA_COLD"][1]
    assert values["RESET_PULSE_HOT_PS"][0] == pytest.approx(13.8)


def test_loop_rows_hold_the_corner_value(no_netlist):
    values = read(blocks.model_rows(ENV, measured(), "loop bench, ss", "125 C"))
    for name in ENDS:
        assert values[blocks.end_name(name, "COLD")][0] == values[name][0]
        assert values[blocks.end_name(name, "HOT")][0] == values[name][0]
    assert values["INWIN_PS"][0] == blocks.PLAN_INWIN_PS
    assert "plan value" in values["INWIN_HOT_PS"][1]
    assert "the 125 C value" in values["BETA_HOT"][1]


@pytest.mark.parametrize("corner", ["tt_0v70_25c", "ss_0v665_125c", "ff_0v735_m40c"])
def test_committed_sets_have_every_end(corner):
    text = (CASES / f"model_{corner}.svh").read_text()
    names = re.findall(r"(?m)^localparam real (\w+) =", text)
    assert len(names) == len(set(names))
    for name in ENDS:
        assert blocks.end_name(name, "COLD") in names and blocks.end_name(name, "HOT") in names


# the model's own values at the die temperature
TEMPERATURE_BENCH = """`timescale 1ps / 1fs
module temperature_bench;
  logic ref_clock, div_clock, el, inwin, vc_hi, vc_lo;
  logic [9:0] band = 10'd512;
  logic cp_en = 1'b0, vc_pre = 1'b1, div_en = 1'b0, repl_en = 1'b0;
  real temperature_c, reference_shift_ps = 0.0, error_ps, vctrl_v;
  int slips;
  real points[5] = '{-40.0, -7.5, 25.0, 75.0, 125.0};

  wavrix_model model (.*);

  initial begin
    foreach (points[k]) begin
      temperature_c = points[k];
      #1;
      $display("at %g %g %g %g %g %g %g %g %g %g", temperature_c, model.beta, model.offset_ps, model.window_lead_ps,
               model.window_lag_ps, model.inwin_ps, model.reset_pulse_ps, model.icp_mismatch, model.vctrl_min_v,
               model.vctrl_max_v);
    end
    $finish;
  end
endmodule
"""

COLD = {"BETA": 0.2, "OFFSET_PS": -2.0, "WINDOW_LEAD_PS": 50.0, "WINDOW_LAG_PS": 70.0, "INWIN_PS": 8.0,
        "RESET_PULSE_PS": 16.0, "ICP_MISMATCH": 0.01, "VCTRL_MIN_V": 0.15, "VCTRL_MAX_V": 0.65}
HOT = {"BETA": 0.3, "OFFSET_PS": 4.0, "WINDOW_LEAD_PS": 30.0, "WINDOW_LAG_PS": 50.0, "INWIN_PS": 14.0,
       "RESET_PULSE_PS": 30.0, "ICP_MISMATCH": 0.05, "VCTRL_MIN_V": 0.2, "VCTRL_MAX_V": 0.55}


@pytest.fixture(scope="module")
def followed(tmp_path_factory):
    folder = tmp_path_factory.mktemp("temperature")
    text = (CASES / "model_known_answers.svh").read_text()
    for name in ENDS:
        for end, values in (("COLD", COLD), ("HOT", HOT)):
            wanted = blocks.end_name(name, end)
            text, count = re.subn(rf"(?m)^localparam real {wanted} = .*$", f"localparam real {wanted} = {values[name]};", text)
            assert count == 1, wanted
    parameters = folder / "parameters.svh"
    parameters.write_text(text)
    bench = folder / "temperature_bench.sv"
    bench.write_text(TEMPERATURE_BENCH)
    include = verilate.stage_parameters(parameters, folder)
    verilate.build(verilate.MODEL_SOURCES + [bench], "temperature_bench", folder / "build", [include])
    rows = [[float(field) for field in line.split()[1:]] for line in verilate.run(folder / "build").splitlines()
            if line.startswith("at ")]
    assert len(rows) == 5
    typical = {"BETA": 0.25, "OFFSET_PS": 0.0, "WINDOW_LEAD_PS": 40.0, "WINDOW_LAG_PS": 60.0, "INWIN_PS": 10.0,
               "RESET_PULSE_PS": 20.0, "ICP_MISMATCH": 0.0, "VCTRL_MIN_V": 0.10, "VCTRL_MAX_V": 0.60}
    return {row[0]: dict(zip(["BETA", "OFFSET_PS", "WINDOW_LEAD_PS", "WINDOW_LAG_PS", "INWIN_PS", "RESET_PULSE_PS",
                              "ICP_MISMATCH", "VCTRL_MIN_V", "VCTRL_MAX_V"], row[1:])) for row in rows}, typical


@pytest.mark.parametrize("name", ENDS)
def test_model_follows_temperature(followed, name):
    values, typical = followed
    assert values[-40.0][name] == pytest.approx(COLD[name])
    assert values[25.0][name] == pytest.approx(typical[name])
    assert values[125.0][name] == pytest.approx(HOT[name])
    assert values[-7.5][name] == pytest.approx(0.5 * (COLD[name] + typical[name]))
    assert values[75.0][name] == pytest.approx(0.5 * (HOT[name] + typical[name]))
