from pathlib import Path

import pytest

from cradig import flow, logic

CASES = Path(__file__).resolve().parent / "cases"


def case(name):
    return (CASES / name).read_text()


# LOGIC BENCH
def test_failures_read_from_a_failing_run():
    log = case("logic_fail.log")
    logic.finished(log)
    assert logic.activity(log, logic.TESTS["failures"][2], logic.TESTS["failures"][3]) == [18263, 70, 36]
    assert logic.count(log, "failures") == 72


def test_a_bench_that_did_too_little_fails():
    pattern, least = logic.TESTS["failures"][2], logic.TESTS["failures"][3]
    with pytest.raises(logic.LogicError, match="too little"):
        logic.activity(case("logic_idle.log"), pattern, least)
    with pytest.raises(logic.LogicError, match="too little"):
        logic.activity("cycles checked 18263, frames judged 70, low-noise frames judged 2, channel sequence errors 0",
                       pattern, least)


def test_a_bench_without_low_noise_frames_fails():
    with pytest.raises(logic.LogicError, match="no activity"):
        logic.activity("cycles checked 18263, frames judged 70, channel sequence errors 0",
                       logic.TESTS["failures"][2], logic.TESTS["failures"][3])


def test_a_missing_or_garbled_verdict_fails():
    with pytest.raises(logic.LogicError, match="0 lines"):
        logic.count(case("logic_no_verdict.log"), "failures")
    with pytest.raises(logic.LogicError, match="not a count"):
        logic.count(case("logic_garbled.log"), "failures")
    with pytest.raises(logic.LogicError, match="0 lines"):
        logic.count(case("logic_fail.log"), "reset_unknowns")


def test_a_run_cut_short_fails():
    with pytest.raises(logic.LogicError, match="finish"):
        logic.finished(case("logic_watchdog.log"))
    with pytest.raises(logic.LogicError, match="no activity"):
        logic.activity(case("logic_watchdog.log"), logic.TESTS["failures"][2], logic.TESTS["failures"][3])


def test_reset_test_needs_its_looks():
    pattern, least = logic.TESTS["reset_unknowns"][2], logic.TESTS["reset_unknowns"][3]
    assert logic.activity("looks 2350, wake-up count 48 cycles", pattern, least) == [2350]
    with pytest.raises(logic.LogicError):
        logic.activity("looks 3, wake-up count 48 cycles", pattern, least)
    with pytest.raises(logic.LogicError, match="too little"):
        logic.activity("looks 1454, wake-up count 48 cycles", pattern, least)


# ROUTING
def test_drc_report_count():
    assert flow.drc_violations(case("route_drc_three.rpt")) == 3
    assert flow.drc_violations("") == 0


def test_unparsed_drc_report_fails():
    with pytest.raises(flow.FlowError, match="line 4"):
        flow.drc_violations(case("route_drc_unparsed.rpt"))
    with pytest.raises(flow.FlowError, match="bbox"):
        flow.drc_violations(case("route_drc_no_bbox.rpt"))


def test_route_log_gives_the_last_iteration():
    assert flow.route_log_violations(case("route_three.log")) == 3
    with pytest.raises(flow.FlowError):
        flow.route_log_violations(case("timing_hold_worse.log"))


# TIMING
def test_worst_of_setup_and_hold_in_both_orders():
    hold_worse = flow.timing(case("timing_hold_worse.log"))
    setup_worse = flow.timing(case("timing_setup_worse.log"))
    assert (hold_worse["setup"], hold_worse["hold"]) == (8.7061, 0.3446)
    assert flow.worst(hold_worse) == 0.3446
    assert flow.worst(setup_worse) == -0.05
    assert setup_worse["unrouted"] == 2


def test_timing_logs_that_must_fail():
    with pytest.raises(flow.FlowError, match="not fully constrained"):
        flow.timing(case("timing_unconstrained.log"))
    with pytest.raises(flow.FlowError, match="no path"):
        flow.timing(case("timing_no_paths.log"))
    with pytest.raises(flow.FlowError, match="2 lines"):
        flow.timing(case("timing_twice.log"))
    with pytest.raises(flow.FlowError, match="0 lines"):
        flow.timing("worst slack max 1.0\nworst slack min 1.0\n")


# CORNERS
def test_corner_libraries_from_the_flow_config():
    found = flow.corner_libraries(flow.CONFIG.read_text(), "/pdk")
    assert found["slow"].name == "sky130_fd_sc_hd__ss_n40C_1v60.lib"
    assert found["fast"].name == "sky130_fd_sc_hd__ff_100C_1v95.lib"
    assert str(found["slow"]).startswith("/pdk/sky130A/")


def test_a_corner_without_its_liberty_fails():
    config = "export CORNERS = slow fast\nexport SLOW_LIB_FILES = $(PDK_ROOT)/nokit/slow.lib\n"
    with pytest.raises(flow.FlowError, match="FAST_LIB_FILES"):
        flow.corner_libraries(config, "/pdk")
    with pytest.raises(flow.FlowError, match="no CORNERS"):
        flow.corner_libraries("export SLOW_LIB_FILES = a.lib\n", "/pdk")
