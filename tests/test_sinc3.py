# ============================================================================
# test_sinc3.py   Parsing of the decimator bench and its flow script
# ============================================================================

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "flow"))

import sinc3
import sinc3_flow
from measure.data import MeasureError

MAIN = ("checks", "failures")
RESET = ("checks", "failures", "unknown_outputs")


def case(name):
    return (CASES / name).read_text()


# ----------------------------------------------------------------------------
# Testbench output
# ----------------------------------------------------------------------------

def test_main_testbench_pass():
    assert sinc3.figures(case("sinc3_tb_pass.txt"), MAIN) == {"checks": 36896, "failures": 0}


def test_reset_testbench_pass():
    assert sinc3.figures(case("sinc3_reset_tb_pass.txt"), RESET) == {
        "checks": 3738, "failures": 0, "unknown_outputs": 0}


def test_failures_of_both_testbenches_add():
    main = sinc3.figures(case("sinc3_tb_fail.txt"), MAIN)
    reset = sinc3.figures(case("sinc3_reset_tb_fail.txt"), RESET)
    assert sinc3.combine(main, reset) == {"failures": 9, "unknown_outputs": 26}


def test_unknown_outputs_come_from_the_reset_testbench():
    main = {"checks": 10, "failures": 2}
    reset = {"checks": 10, "failures": 0, "unknown_outputs": 5}
    assert sinc3.combine(main, reset) == {"failures": 2, "unknown_outputs": 5}


@pytest.mark.parametrize("name, names, match", [
    ("sinc3_tb_missing.txt",      MAIN,  "0 lines of 'failures'"),
    ("sinc3_tb_garbled.txt",      MAIN,  "garbled"),
    ("sinc3_tb_no_checks.txt",    MAIN,  "no checks"),
    ("sinc3_reset_tb_twice.txt",  RESET, "2 lines of 'unknown_outputs'"),
    ("sinc3_tb_pass.txt",         RESET, "0 lines of 'unknown_outputs'"),
])
def test_bad_testbench_output_fails(name, names, match):
    with pytest.raises(MeasureError, match=match):
        sinc3.figures(case(name), names)


def test_empty_output_fails():
    with pytest.raises(MeasureError):
        sinc3.figures("", MAIN)


def test_missing_source_fails(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        sinc3.simulate(tmp_path, "ts_sinc3_tb", (tmp_path / "absent.sv",))


# ----------------------------------------------------------------------------
# Timing reports
# ----------------------------------------------------------------------------

def test_hold_is_worse():
    assert sinc3_flow.worst_slack(case("sinc3_sta_hold_worse.log")) == pytest.approx(0.1121, abs=1e-6)


def test_setup_is_worse():
    assert sinc3_flow.worst_slack(case("sinc3_sta_setup_worse.log")) == pytest.approx(-0.4210, abs=1e-6)


def test_dummy_loads_are_not_unannotated():
    assert sinc3_flow.unannotated(case("sinc3_sta_hold_worse.log")) == []


@pytest.mark.parametrize("name, match", [
    ("sinc3_sta_missing_hold.log", "hold"),
    ("sinc3_sta_garbled.log",      "not a finite number"),
    ("sinc3_sta_ps.log",           "1ps"),
    ("sinc3_sta_unannotated.log",  "_1093_/Y"),
])
def test_bad_timing_report_fails(name, match):
    with pytest.raises(MeasureError, match=match):
        sinc3_flow.worst_slack(case(name))


def test_empty_timing_report_fails():
    with pytest.raises(MeasureError):
        sinc3_flow.worst_slack("")


# ----------------------------------------------------------------------------
# Routing and cell count
# ----------------------------------------------------------------------------

def test_clean_route_counts_last_iteration():
    assert sinc3_flow.route_violations(case("sinc3_route_clean.log"), "") == 0


def test_violations_left():
    assert sinc3_flow.route_violations(case("sinc3_route_left.log"), case("sinc3_route_left.rpt")) == 3


@pytest.mark.parametrize("log, drc, match", [
    ("sinc3_route_incomplete.log", "",                    "did not complete"),
    ("sinc3_route_garbled.log",    "",                    "garbled"),
    ("sinc3_route_left.log",       "",                    "lists 0"),
    ("sinc3_route_clean.log",      "sinc3_route_left.rpt", "lists 3"),
])
def test_bad_route_log_fails(log, drc, match):
    with pytest.raises(MeasureError, match=match):
        sinc3_flow.route_violations(case(log), case(drc) if drc else "")


def test_cell_count_leaves_out_fill():
    assert sinc3_flow.cell_count(case("sinc3_final_report.log")) == 13271 - 11388


def test_missing_cell_usage_fails():
    with pytest.raises(MeasureError, match="cell usage"):
        sinc3_flow.cell_count(case("sinc3_route_clean.log"))
