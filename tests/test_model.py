import math
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "model"))

import loop  # noqa: E402
import verilate  # noqa: E402

TREF = 4e-9
F0 = 4e9
BETA = 0.25
ICP = 10e-6
KV = 1e9
R = 50e3
C1 = 10e-12
C2 = 100e-15
GEAR = 10.0


def proportional(icp, resistance, periods=1.0):
    # ring time gained from one pulse of the proportional path, as a share of the error
    tau = resistance * C1 * C2 / (C1 + C2)
    return icp * KV * resistance * (C1 / (C1 + C2)) ** 2 / F0 * (1 - math.exp(-periods * TREF / tau))


def integral(icp):
    return 16 * icp * KV / (F0 ** 2 * (C1 + C2))


@pytest.fixture(scope="module")
def known(tmp_path_factory):
    folder = tmp_path_factory.mktemp("known")
    include = verilate.stage_parameters(CASES / "model_known_answers.svh", folder)
    verilate.build(verilate.MODEL_SOURCES + [CASES / "model_known_bench.sv"], "model_known_bench", folder, [include])
    rows = {}
    for line in verilate.run(folder).splitlines():
        fields = line.split()
        if len(fields) != 9 or fields[0] == "settle":
            continue
        phase, period, error, vctrl, el, inwin, high, low, slips = fields
        rows.setdefault(phase, []).append({"period": int(period), "error": float(error), "vctrl": float(vctrl),
                                           "el": el == "1", "inwin": inwin == "1", "high": high == "1",
                                           "low": low == "1", "slips": int(slips)})
    return rows


def test_replacement_keeps_one_minus_beta(known):
    errors = [row["error"] for row in known["replace"][1:]]
    assert errors[0] == pytest.approx(-10.0, abs=1e-6)
    for before, after in zip(errors, errors[1:]):
        assert after / before == pytest.approx(1 - BETA, abs=1e-6)


def test_later_reference_lowers_the_error(known):
    rows = known["step"]
    assert rows[1]["error"] - (1 - BETA) * rows[0]["error"] == pytest.approx(-20.0, abs=1e-6)
    assert not rows[1]["inwin"] and rows[-1]["inwin"]


def test_edge_outside_the_window_is_clipped_and_counted(known):
    rows = known["clip"]
    assert rows[1]["error"] > 40.0 and rows[1]["el"]
    assert rows[2]["error"] - rows[1]["error"] == pytest.approx(-BETA * 40.0, abs=1e-6)
    assert rows[2]["slips"] == rows[0]["slips"] + 1
    assert rows[0]["slips"] == 0


def test_geared_pump_adds_its_gains(known):
    rows = known["gear"]
    expected = 1 - BETA - proportional(ICP * GEAR, R / GEAR) - integral(ICP * GEAR)
    assert rows[2]["error"] / rows[1]["error"] == pytest.approx(expected, rel=2e-3)


def test_step_follows_the_sampled_recursion(known):
    errors = [row["error"] for row in known["gear"][1:]]
    gains = loop.mdll_gains(ICP, KV, R, C1, C2, F0, 1 / TREF, GEAR)
    expected = loop.mdll_response(BETA, gains["p"], gains["g"], gains["q"], gains["a"], start_ps=errors[0],
                                  periods=len(errors))
    assert errors == pytest.approx(list(expected), abs=0.01)
    assert min(errors) < -9.9 and max(errors) > 0.1


def test_pll_mode_has_no_replacement(known):
    rows = known["pll"]
    expected = 1 - proportional(ICP, R) - integral(ICP)
    assert rows[2]["error"] / rows[1]["error"] == pytest.approx(expected, rel=2e-3)


def test_fast_band_locks_low_and_sets_vc_lo(known):
    row = known["window"][-1]
    assert row["vctrl"] == pytest.approx(0.35 - F0 * (math.exp(40 * 0.001) - 1) / KV, abs=1e-4)
    assert row["low"] and not row["high"]
    assert row["error"] == pytest.approx(0.0, abs=0.05)


# the bias takes BAND[9:2]: 4 * BAND_STEP per code of it in the known-answer set
EIGHT_BIT_STEP = 4 * 0.001


def band_frequencies(parameters, folder):
    include = verilate.stage_parameters(parameters, folder)
    verilate.build(verilate.MODEL_SOURCES + [CASES / "model_band_bench.sv"], "model_band_bench", folder, [include])
    rows = []
    for line in verilate.run(folder).splitlines():
        fields = line.split()
        if len(fields) == 4 and fields[0] == "band":
            rows.append((int(fields[1]), 1e12 / float(fields[2]), float(fields[3])))
    return rows


@pytest.fixture(scope="module")
def band_rows(tmp_path_factory):
    rows = band_frequencies(CASES / "model_known_answers.svh", tmp_path_factory.mktemp("band"))
    assert [code for code, _, _ in rows] == [512, 513, 515, 516, 519, 515, 512, 511, 508, 512]
    assert all(vctrl == pytest.approx(0.35, abs=1e-12) for _, _, vctrl in rows)
    return rows


def test_band_at_mid_runs_at_f_mid(band_rows):
    assert band_rows[0][1] == pytest.approx(4.0e9, rel=1e-9)


@pytest.mark.parametrize("before, after", [(0, 1), (1, 2), (3, 4), (5, 6), (7, 8)],
                         ids=["512_513", "513_515", "516_519", "515_512", "511_508"])
def test_low_bits_change_nothing(band_rows, before, after):
    assert band_rows[after][1] == band_rows[before][1]


@pytest.mark.parametrize("before, after, steps", [(2, 3, 1), (4, 5, -1), (6, 7, -1), (8, 9, 1)],
                         ids=["515_516", "519_515", "512_511", "508_512"])
def test_eight_bit_code_steps_by_the_measured_step(band_rows, before, after, steps):
    ratio = band_rows[after][1] / band_rows[before][1]
    assert ratio == pytest.approx(math.exp(steps * EIGHT_BIT_STEP), rel=1e-9)


def test_band_mid_off_the_eight_bit_codes_fails(tmp_path):
    text = (CASES / "model_known_answers.svh").read_text()
    text, count = re.subn(r"(?m)^localparam real BAND_MID = .*$", "localparam real BAND_MID = 514.0;", text)
    assert count == 1
    parameters = tmp_path / "band_mid_514.svh"
    parameters.write_text(text)
    with pytest.raises(verilate.VerilateError, match="BAND_MID"):
        band_frequencies(parameters, tmp_path / "run")


def test_garbled_parameters_fail_the_build(tmp_path):
    include = verilate.stage_parameters(CASES / "model_garbled.svh", tmp_path)
    with pytest.raises(verilate.VerilateError):
        verilate.build(verilate.MODEL_SOURCES, "wavrix_model", tmp_path, [include])


def test_missing_parameter_file(tmp_path):
    with pytest.raises(verilate.VerilateError, match="missing parameter file"):
        verilate.stage_parameters(CASES / "model_nothing.svh", tmp_path)


# the build helpers

def write(folder, name, text):
    path = Path(folder) / name
    path.write_text(text)
    return path


def test_build_and_run_print(tmp_path):
    source = write(tmp_path, "hello.sv", 'module hello; initial begin $display("figure = %0d", 7 * 6); $finish; end endmodule\n')
    verilate.build([source], "hello", tmp_path / "build")
    assert "figure = 42" in verilate.run(tmp_path / "build")


def test_syntax_error_raises(tmp_path):
    source = write(tmp_path, "broken.sv", "module broken; initial begin $display(\"x\") end endmodule\n")
    with pytest.raises(verilate.VerilateError, match="verilator failed"):
        verilate.build([source], "broken", tmp_path / "build")
    with pytest.raises(verilate.VerilateError, match="nothing built"):
        verilate.run(tmp_path / "build")


def test_failed_assertion_raises(tmp_path):
    source = write(tmp_path, "checks.sv", "module checks; initial begin assert (1 == 2) else $error(\"wrong\"); $finish; end endmodule\n")
    verilate.build([source], "checks", tmp_path / "build")
    with pytest.raises(verilate.VerilateError):
        verilate.run(tmp_path / "build")


def test_fatal_raises_in_icarus(tmp_path):
    source = write(tmp_path, "stops.sv", "module stops; initial $fatal(1, \"stopped\"); endmodule\n")
    verilate.build([source], "stops", tmp_path / "build", simulator="icarus")
    with pytest.raises(verilate.VerilateError):
        verilate.run(tmp_path / "build")


def test_missing_source_raises(tmp_path):
    with pytest.raises(verilate.VerilateError, match="missing source"):
        verilate.build([tmp_path / "absent.sv"], "absent", tmp_path / "build")
