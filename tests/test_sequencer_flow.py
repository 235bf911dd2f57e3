# ==============================================================================
# test_sequencer_flow.py          Sequencer flow reports, slack and violations
# ==============================================================================

import importlib.util
import os

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "sequencer_flow")
SLEEP_CASES = os.path.join(ROOT, "tests", "cases", "sequencer_flow_sleep")

spec = importlib.util.spec_from_file_location("sequencer_flow", os.path.join(ROOT, "benches", "sequencer_flow.py"))
sequencer_flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(sequencer_flow)


def case(name):
    return sequencer_flow.read(os.path.join(CASES, name))


# Gate-level figures of a routed netlist that passed its benches
CLEAN_GATES = {"flip_flops": 8, "upsets": 512, "failures": 0}


def sleep_case(name):
    return sequencer_flow.read(os.path.join(SLEEP_CASES, name))


def violations(log, drc_report, antenna_report):
    return sequencer_flow.route_violations(case(log), case(drc_report), case(antenna_report))


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("log, setup, hold", [
    ("timing_slow.log", 25.5131, 0.4098),
    ("timing_fast.log", 26.9789, 0.1578),
])
def test_slack_of_routed_runs(log, setup, hold):
    assert sequencer_flow.corner_slack(case(log)) == pytest.approx((setup, hold), abs=1e-9)


def test_figures_of_the_routed_run():
    slack = {"slow": sequencer_flow.corner_slack(case("timing_slow.log")),
             "fast": sequencer_flow.corner_slack(case("timing_fast.log"))}
    drc, antenna = violations("route_clean.log", "route_drc_clean.rpt", "antenna_clean.log")
    found = sequencer_flow.figures(slack, drc, antenna, CLEAN_GATES)
    assert found["slack_slow_ns"] == pytest.approx(0.4098, abs=1e-9)
    assert found["slack_fast_ns"] == pytest.approx(0.1578, abs=1e-9)
    assert found["setup_slack_fast_ns"] == pytest.approx(26.9789, abs=1e-9)
    assert found["violations"] == 0


def test_final_route_count_wins_over_earlier_iterations():
    assert violations("route_clean.log", "route_drc_clean.rpt", "antenna_clean.log") == (0, 0)


def test_drc_violations_listed_in_the_report():
    assert violations("route_three.log", "route_drc_three.rpt", "antenna_clean.log") == (3, 0)


def test_antenna_nets_add_to_drc_violations():
    drc, antenna = violations("route_antenna.log", "route_drc_clean.rpt", "antenna_two.log")
    assert (drc, antenna) == (0, 2)
    found = sequencer_flow.figures({"slow": (1.0, 1.0), "fast": (1.0, 1.0)}, 3, antenna, CLEAN_GATES)
    assert found["violations"] == 5


def test_routed_bench_failures_add_to_violations():
    gates = {"flip_flops": 11, "upsets": 4096, "failures": 7}
    found = sequencer_flow.figures({"slow": (1.0, 1.0), "fast": (1.0, 1.0)}, 3, 2, gates)
    assert found["violations"] == 12
    assert found["routed_failures"] == 7
    assert found["routed_flip_flops"] == 11


def test_derates_in_the_timing_session():
    script = sequencer_flow.timing_script("a.odb", "b.lib", "c.spef")
    assert "set_timing_derate -early 0.95\n" in script
    assert "set_timing_derate -late 1.05\n" in script
    assert script.index("read_sdc") < script.index("set_timing_derate") < script.index("report_worst_slack")


# ------------------------------------------------------------------------------
# Worst of setup and hold
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("log, setup, hold, worst", [
    ("timing_setup_worst.log", -0.25, 0.12, -0.25),
    ("timing_hold_worst.log", 1.2, -0.03, -0.03),
])
def test_worst_slack_in_either_order(log, setup, hold, worst):
    slack = sequencer_flow.corner_slack(case(log))
    assert slack == pytest.approx((setup, hold), abs=1e-9)
    found = sequencer_flow.figures({"slow": slack, "fast": slack[::-1]}, 0, 0, CLEAN_GATES)
    assert found["slack_slow_ns"] == pytest.approx(worst, abs=1e-9)
    assert found["slack_fast_ns"] == pytest.approx(worst, abs=1e-9)


# ------------------------------------------------------------------------------
# Reports that must fail
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("log, message", [
    ("timing_no_hold.log", "0 lines give the hold slack"),
    ("timing_twice.log", "2 lines give the hold slack"),
    ("timing_infinite.log", "the setup slack is 'INF', not a number"),
    ("timing_garbled.log", "the setup slack is '25.51.31', not a number"),
    ("timing_unconstrained.log", "check_setup: Warning: There is 1 unconstrained endpoint"),
    ("timing_no_check_setup.log", "no complete check_setup section"),
])
def test_bad_timing_log_fails(log, message):
    with pytest.raises(sequencer_flow.FlowError, match=message):
        sequencer_flow.corner_slack(case(log))


@pytest.mark.parametrize("log, drc_report, antenna_report, message", [
    ("route_no_drc.log", "route_drc_clean.rpt", "antenna_clean.log", "no DRC count"),
    ("route_no_antenna.log", "route_drc_clean.rpt", "antenna_clean.log", "no antenna count"),
    ("route_three.log", "route_drc_clean.rpt", "antenna_clean.log", "counts 3 DRC violations and its report lists 0"),
    ("route_clean.log", "route_drc_three.rpt", "antenna_clean.log", "counts 0 DRC violations and its report lists 3"),
    ("route_antenna.log", "route_drc_clean.rpt", "antenna_clean.log", "counts 2 antenna violations"),
    ("route_clean.log", "route_drc_clean.rpt", "antenna_two.log", "counts 0 antenna violations"),
])
def test_bad_route_reports_fail(log, drc_report, antenna_report, message):
    with pytest.raises(sequencer_flow.FlowError, match=message):
        violations(log, drc_report, antenna_report)


def test_missing_report_fails():
    with pytest.raises(sequencer_flow.FlowError, match="is missing"):
        case("5_route_drc.rpt")


# ------------------------------------------------------------------------------
# Flow configuration
# ------------------------------------------------------------------------------
def test_timing_liberty_matches_the_flow():
    with open(os.path.join(ROOT, "flow", "sequencer", "config.mk")) as config:
        text = config.read()
    for corner, name in sequencer_flow.LIBERTY.items():
        assert f"export {corner.upper()}_LIB_FILES = $(SEQUENCER_LIB_DIR)/{name}\n" in text


# ------------------------------------------------------------------------------
# SLEEP into the flip-flops
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("log, setup, hold", [
    ("timing_sleep_slow.log", 34.1919, 1.0821),
    ("timing_sleep_fast.log", 35.3273, 0.4499),
])
def test_sleep_slack_of_routed_runs(log, setup, hold):
    assert sequencer_flow.sleep_slack(sleep_case(log)) == pytest.approx((setup, hold), abs=1e-9)


def test_sleep_slack_is_printed_for_each_corner():
    sleep = {"slow": (34.1919, 1.0821), "fast": (35.3273, 0.4499)}
    found = sequencer_flow.figures({"slow": (1.0, 1.0), "fast": (1.0, 1.0)}, 0, 0, CLEAN_GATES, sleep)
    assert found["sleep_setup_slack_slow_ns"] == pytest.approx(34.1919, abs=1e-9)
    assert found["sleep_hold_slack_fast_ns"] == pytest.approx(0.4499, abs=1e-9)
    assert found["violations"] == 0


@pytest.mark.parametrize("log, message", [
    ("timing_no_sleep.log",        "no complete sleep_setup section"),
    ("timing_sleep_no_hold.log",   "no complete sleep_hold section"),
    ("timing_sleep_two_hold.log",  "2 endpoints give the SLEEP hold slack"),
    ("timing_sleep_garbled.log",   "0 endpoints give the SLEEP hold slack"),
])
def test_bad_sleep_report_fails(log, message):
    with pytest.raises(sequencer_flow.FlowError, match=message):
        sequencer_flow.sleep_slack(sleep_case(log))


# ------------------------------------------------------------------------------
# SLEEP into the power flip-flop's set and clear
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("log, setup, hold, recovery, removal", [
    ("timing_power_slow.log", 34.1459, 1.1189, 34.5038, 0.7015),
    ("timing_power_fast.log", 35.3100, 0.4608, 35.3860, 0.3557),
])
def test_sleep_async_slack_of_routed_runs(log, setup, hold, recovery, removal):
    text = sleep_case(log)
    assert sequencer_flow.sleep_slack(text) == pytest.approx((setup, hold), abs=1e-9)
    assert sequencer_flow.sleep_async_slack(text) == pytest.approx((recovery, removal), abs=1e-9)


def test_sleep_async_slack_is_printed_for_each_corner():
    sleep_async = {"slow": (34.5038, 0.7015), "fast": (35.386, 0.3557)}
    found = sequencer_flow.figures({"slow": (1.0, 1.0), "fast": (1.0, 1.0)}, 0, 0, CLEAN_GATES, None, sleep_async)
    assert found["sleep_recovery_slack_slow_ns"] == pytest.approx(34.5038, abs=1e-9)
    assert found["sleep_removal_slack_fast_ns"] == pytest.approx(0.3557, abs=1e-9)
    assert "sleep_setup_slack_slow_ns" not in found


def test_timing_session_reports_sleep_by_path_group():
    script = sequencer_flow.timing_script("a.odb", "b.lib", "c.spef")
    for check, group, delay in (("setup", "clk", "max"), ("hold", "clk", "min"),
                                ("recovery", "asynchronous", "max"), ("removal", "asynchronous", "min")):
        section = script[script.index(f"sleep_{check} begin"):script.index(f"sleep_{check} end")]
        assert f"-path_group {group} -path_delay {delay} -format end" in section


@pytest.mark.parametrize("log, message", [
    ("timing_sleep_slow.log",          "no complete sleep_recovery section"),
    ("timing_power_no_removal.log",    "no complete sleep_removal section"),
    ("timing_power_two_recovery.log",  "2 endpoints give the SLEEP recovery slack"),
    ("timing_power_garbled.log",       "0 endpoints give the SLEEP removal slack"),
])
def test_bad_sleep_async_report_fails(log, message):
    with pytest.raises(sequencer_flow.FlowError, match=message):
        sequencer_flow.sleep_async_slack(sleep_case(log))
