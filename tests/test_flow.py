import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "flow"))

import run  # noqa: E402


def case(name):
    return (CASES / name).read_text()


def test_slacks_known_report():
    slacks = run.parse_slacks(case("flow_timing_fast.txt"))
    assert slacks == {"setup": pytest.approx(0.7109), "hold": pytest.approx(-0.0144)}


def test_slacks_garbled_line_fails():
    with pytest.raises(run.FlowError, match="not a number"):
        run.parse_slacks(case("flow_timing_garbled.txt"))


def test_slacks_missing_hold_fails():
    with pytest.raises(run.FlowError, match="hold"):
        run.parse_slacks(case("flow_timing_no_hold.txt"))


def test_slacks_without_timed_path_fail():
    with pytest.raises(run.FlowError, match="not finite"):
        run.parse_slacks(case("flow_timing_unconstrained.txt"))


def test_slacks_reported_twice_fail():
    with pytest.raises(run.FlowError, match="twice"):
        run.parse_slacks(case("flow_timing_fast.txt") + "worst slack min 0.2000\n")


@pytest.mark.parametrize("values", [{"slow": -0.1, "fast": 0.2}, {"fast": 0.2, "slow": -0.1}])
def test_worst_picks_lowest_slow(values):
    assert run.worst(values) == ("slow", -0.1)


@pytest.mark.parametrize("values", [{"slow": 0.5, "fast": 0.3}, {"fast": 0.3, "slow": 0.5}])
def test_worst_picks_lowest_fast(values):
    assert run.worst(values) == ("fast", 0.3)


def test_worst_of_nothing_fails():
    with pytest.raises(run.FlowError):
        run.worst({})


def test_drc_report_known_count():
    assert run.count_drc_report(case("flow_drc_three.rpt")) == 3


def test_drc_report_empty_is_clean():
    assert run.count_drc_report("") == 0


def test_drc_report_garbled_fails():
    with pytest.raises(run.FlowError, match="unparsed"):
        run.count_drc_report(case("flow_drc_garbled.rpt"))


def test_route_log_last_count():
    assert run.final_violation_count(case("flow_route_three.log")) == 3


def test_route_log_garbled_count_fails():
    with pytest.raises(run.FlowError, match="whole number"):
        run.final_violation_count(case("flow_route_garbled.log"))


def test_route_log_without_count_fails():
    with pytest.raises(run.FlowError, match="no violation count"):
        run.final_violation_count("[INFO DRT-0198] Complete detail routing.\n")


def test_drc_report_and_log_agree():
    assert run.drc_violations(CASES / "flow_drc_three.rpt", CASES / "flow_route_three.log") == 3


def test_drc_report_and_log_disagree(tmp_path):
    report = tmp_path / "5_route_drc.rpt"
    report.write_text("")
    with pytest.raises(run.FlowError, match="lists 0"):
        run.drc_violations(report, CASES / "flow_route_three.log")


def test_drc_missing_report_fails(tmp_path):
    with pytest.raises(run.FlowError, match="missing DRC report"):
        run.drc_violations(tmp_path / "5_route_drc.rpt", CASES / "flow_route_three.log")


def test_layout_figures_missing_metric_fails():
    with pytest.raises(run.FlowError, match="finish__design__core__area"):
        run.layout_figures({"finish__design__instance__count__stdcell": 1521,
                            "finish__design__instance__area__stdcell": 171.5},
                           {"detailedroute__route__wirelength": 3275})


def test_core_count_capped():
    assert run.core_count({"NUM_CORES": "8"}) == 2
    assert run.core_count({"NUM_CORES": "1"}) == 1


def test_core_count_garbled_fails():
    with pytest.raises(run.FlowError):
        run.core_count({"NUM_CORES": "two"})


def test_untimed_none():
    assert run.untimed_items(case("flow_timing_fast.txt")) == []


def test_untimed_listed():
    items = run.untimed_items(case("flow_timing_untimed.txt"))
    assert len(items) == 3
    assert items[1:] == ["band[0]", "band[1]"]


def test_untimed_without_section_fails():
    with pytest.raises(run.FlowError, match="no check_setup"):
        run.untimed_items(case("flow_timing_no_hold.txt"))
