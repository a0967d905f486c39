import hashlib
import json
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))

import results  # noqa: E402

SPECS = results.limits([ROOT / path for path in results.LIMITS])


def head():
    return subprocess.run(["git", "-C", str(ROOT), "rev-parse", "--short", "HEAD"], capture_output=True, text=True,
                          check=True).stdout.strip()


def test_figure_with_no_row_has_no_limit():
    assert results.judged(SPECS, "settle", "band_code", "tt_0v70_25c", 250e6, "114") == ("", "")


def test_met_and_unmet_against_a_max():
    assert results.judged(SPECS, "loop", "spur_dbc", "tt_0v70_25c", 250e6, "-42.75") == ("at most -35", "met")
    assert results.judged(SPECS, "loop", "spur_dbc", "ss_0v665_125c", 300e6, "-34.23") == ("at most -35", "unmet")


def test_figure_not_printed_is_not_measured():
    limit, mark = results.judged(SPECS, "loop", "offset_ps", "tt_0v70_25c", 300e6, results.NOT_PRINTED)
    assert (limit, mark) == ("at most 3", "not measured")


def test_row_follows_its_corners_and_references():
    assert results.judged(SPECS, "loop", "offset_ps", "tt_0v70_25c", 312.5e6, "1.0") == ("", "")
    assert results.judged(SPECS, "loop", "power_mw", "tt_0v70_25c", 250e6, "0.4") == ("", "")
    assert results.judged(SPECS, "loop", "power_mw", "ss_0v665_125c", 300e6, "0.4") == ("", "")
    assert results.judged(SPECS, "loop", "power_mw", "tt_0v70_25c", 300e6, "0.4") == ("at most 12", "met")
    assert results.judged(SPECS, "ccro_mc", "spacing_err_tq", "ss_0v665_125c", None, "1.3651") == ("at most 0.3", "unmet")


def test_stretch_and_own_rows_are_named():
    assert results.judged(SPECS, "loop", "lock_held", "tt_0v70_25c", 312.5e6, "1") == ("at least 1 (stretch)", "met")
    assert results.judged(SPECS, "loop", "spacing_err_tq", "tt_0v70_25c", 250e6, "0.7") == ("at most 0.3 (stretch)", "unmet")
    assert results.judged(SPECS, "pump", "match_pct", "ff_0v735_m40c", None, "2.36") == ("at most 5 (own row)", "met")


def test_two_rows_on_one_figure():
    limit, mark = results.judged(SPECS, "blocks", "jitter_ps", "tt_0v70_25c", None, "2.7")
    assert limit == "at most 3; at most 2.5 (stretch)"
    assert mark == "met; unmet (stretch)"


def test_changed_input_stops_the_commit():
    digest = hashlib.sha256((ROOT / "bench" / "cell.sp").read_bytes()).hexdigest()
    assert results.run_commit(ROOT, {"inputs": {"bench/cell.sp": digest}}) == head()
    with pytest.raises(SystemExit, match="bench/cell.sp"):
        results.run_commit(ROOT, {"inputs": {"bench/cell.sp": "0" * 64}})


def test_missing_report_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(sys, "argv", ["results.py", "--run", str(tmp_path), "--readme", str(tmp_path / "README.md")])
    with pytest.raises(SystemExit, match="report.json is missing"):
        results.main()


def write_run(folder, skip=()):
    """A run folder in which every bench prints every figure of the table as 1."""
    (folder).mkdir(parents=True, exist_ok=True)
    (folder / "report.json").write_text(json.dumps({"verdict": "OPEN", "inputs": {}}))
    spec = folder / "spec"
    runs = [("settle", f"{results.CORNERS[0]}_fref_250000000.0", "command.log", results.SETTLE)]
    runs += [("cell", corner, "run.log", results.CELL) for corner in results.CORNERS]
    runs += [("blocks", corner, "command.log", results.BLOCKS) for corner in results.CORNERS]
    runs += [("loopgain", corner, "command.log", results.LOOPGAIN) for corner in results.CORNERS]
    runs += [("pump", corner, "command.log", results.PUMP) for corner in results.CORNERS]
    runs += [("ccro_mc", "ss_0v665_125c", "command.log", results.CCRO_MC)]
    runs += [("logic", results.CORNERS[0], "command.log", results.LOGIC)]
    runs += [("flow", results.CORNERS[0], "command.log", results.FLOW)]
    runs += [("loop", f"{corner}_fref_{fref:.1f}", "command.log", results.LOOP) for corner, fref in results.LOOP_RUNS]
    for bench, name, log, figures in runs:
        (spec / bench / name).mkdir(parents=True)
        lines = [f"{figure} = 1" for figure, _, _ in figures if (bench, figure) not in skip]
        (spec / bench / name / log).write_text("\n".join(lines) + "\n")


def readme(folder):
    path = folder / "README.md"
    path.write_text(f"# Wavrix\n\n{results.BEGIN}\nstale table\n{results.END}\n\nafter\n")
    (folder / "datasheet.rst").write_text(f"Datasheet\n\n{results.SHEET_BEGIN}\n\nstale table\n\n{results.SHEET_END}\n\nafter\n")
    return path


def arguments(tmp_path, path):
    return ["results.py", "--run", str(tmp_path / "run"), "--readme", str(path), "--datasheet", str(tmp_path / "datasheet.rst"),
            "--full", str(tmp_path / "results.rst"), "--commit", "HEAD"]


def test_whole_table_names_the_commit(tmp_path, monkeypatch):
    write_run(tmp_path / "run", skip={("loop", "offset_ps")})
    path = readme(tmp_path)
    monkeypatch.chdir(ROOT)
    monkeypatch.setattr(sys, "argv", arguments(tmp_path, path))
    results.main()
    text = (tmp_path / "results.rst").read_text()
    assert f"from the sign-off run of commit {head()} (``make test``), whose verdict was SIGNOFF OPEN." in text
    assert "   * - lock held, fitted settle and transistor periods (1 = yes)\n     - 1\n     -  \n     - at least 1\n     - met\n" \
           "     - loop, tt_0v70_25c, 250 MHz\n" in text
    assert f"     - {results.NOT_PRINTED}\n     - ps\n     - at most 3\n     - not measured\n     - loop, ss_0v665_125c, 300 MHz" in text
    for generated in (path, tmp_path / "datasheet.rst"):
        assert "stale table" not in generated.read_text() and generated.read_text().endswith("after\n")
    for generated in (path, tmp_path / "datasheet.rst", tmp_path / "results.rst"):
        assert results.SPUR_NOTE in generated.read_text()


def test_specification_rows_at_each_corner(tmp_path, monkeypatch):
    write_run(tmp_path / "run", skip={("loop", "offset_ps")})
    (tmp_path / "run" / "spec" / "loop" / "ss_0v665_125c_fref_300000000.0" / "command.log").write_text("spur_dbc = -34.2\n")
    path = readme(tmp_path)
    monkeypatch.chdir(ROOT)
    monkeypatch.setattr(sys, "argv", arguments(tmp_path, path))
    results.main()
    lines = path.read_text().splitlines()
    spur = next(line for line in lines if line.startswith("| ref_spur |"))
    assert spur == ("| ref_spur | schematic | at most -35 | 250 MHz: 1 (unmet), 300 MHz: 1 (unmet) | "
                    "250 MHz: 1 (unmet), 300 MHz: -34.2 (unmet) | 250 MHz: 1 (unmet), 300 MHz: 1 (unmet) |")
    offset = next(line for line in lines if line.startswith("| lock_offset |"))
    assert "250 MHz: not printed (not measured)" in offset
    power = next(line for line in lines if line.startswith("| power |"))
    assert power == "| power | schematic | at most 12 | 300 MHz: 1 (met) |  |  |"
    lock = next(line for line in lines if line.startswith("| lock |"))
    assert "(met)" in lock and "unmet" not in lock
    assert any(line.startswith("| pump_match | schematic | at most 5 (own row) |") for line in lines)
    assert lines.index(spur) < lines.index(next(line for line in lines if line.startswith("| pump_match |")))
    sheet = (tmp_path / "datasheet.rst").read_text()
    assert "   * - ref_spur\n     - schematic\n     - at most -35\n" in sheet


def test_bench_not_run_is_said(tmp_path, monkeypatch):
    write_run(tmp_path / "run")
    (tmp_path / "run" / "spec" / "logic" / results.CORNERS[0] / "command.log").unlink()
    (tmp_path / "run" / "spec" / "logic" / results.CORNERS[0]).rmdir()
    rows = results.spec_table(tmp_path / "run", SPECS)
    logic = next(row for row in rows if row[0] == "logic_bench")
    assert logic[3] == "not run (not measured)"


def test_missing_figure_stops_the_table(tmp_path, monkeypatch):
    write_run(tmp_path / "run", skip={("cell", "eta_err_pct")})
    path = readme(tmp_path)
    monkeypatch.chdir(ROOT)
    monkeypatch.setattr(sys, "argv", arguments(tmp_path, path))
    with pytest.raises(SystemExit, match="printed no eta_err_pct"):
        results.main()
    assert "stale table" in path.read_text()
