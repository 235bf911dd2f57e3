# ==============================================================================
# test_model.py          Read-margin model and its bench's log reader
# ==============================================================================

import importlib.util
import math
import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "model")
sys.path.insert(0, ROOT)

from model import read_margin  # noqa: E402

spec = importlib.util.spec_from_file_location("model_bench", os.path.join(ROOT, "benches", "model.py"))
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

FEMTO = 1e-15
NANO = 1e-9
TEN_NS = 10e-9


def hand_worked(**changes):
    """C_RBL of 200 fF at 128 cells, a 100 uA read current, both neighbours fully discharged by 10 ns."""
    values = dict(
        precharge={128: 1.8, 512: 1.8, 1024: 1.8},
        q_release=1 * FEMTO,
        q_share=2 * FEMTO,
        c_cell=1.5 * FEMTO,
        c_couple=0.02 * FEMTO,
        c_periphery=8 * FEMTO,
        leakage={0: 0.5 * NANO, 1: 1 * NANO},
        leakage_sigma={0: 0.0, 1: 0.0},
        stack=[(0.1, 100e-6), (1.8, 100e-6)],
        trip=0.9,
        trip_sigma=0.01,
        hold_mean={0: 0.3, 1: 0.2},
        hold_sigma={0: 0.1, 1: 0.1})
    values.update(changes)
    return read_margin.Parameters(**values)


# ------------------------------------------------------------------------------
# Margin, worked by hand
# ------------------------------------------------------------------------------
# At 128 cells, stored 1 and both neighbours reading 0:
#   release   +1 fC / 200 fF                       = +5.000 mV
#   sharing   -2 fC / 200 fF                       = -10.000 mV
#   leakage   -127 x 1 nA x 10 ns / 200 fF         = -6.350 mV
#   coupling  -128 x 0.02 fF / 200 fF x 1.8 V      = -23.040 mV
#   margin    1800 + 5 - 10 - 6.35 - 23.04 - 900   = 865.61 mV
def test_hand_worked_margin():
    p = hand_worked()
    assert read_margin.capacitance(p, 128) == pytest.approx(200 * FEMTO)
    assert read_margin.neighbour_swing(p, 128, 1, TEN_NS) == pytest.approx(1.8, abs=1e-6)
    pattern, margin = read_margin.worst_margin(p, 128)
    assert pattern == (1, 0)
    assert margin * 1e3 == pytest.approx(865.61, abs=0.02)


def test_terms_carry_their_signs():
    p = hand_worked()
    pattern = (1, 0)
    base = read_margin.read_one_margin(p, 128, pattern)
    assert read_margin.read_one_margin(hand_worked(q_release=2 * FEMTO), 128, pattern) - base == pytest.approx(5e-3, abs=1e-6)
    assert read_margin.read_one_margin(hand_worked(q_share=4 * FEMTO), 128, pattern) - base == pytest.approx(-10e-3, abs=1e-6)
    assert read_margin.read_one_margin(hand_worked(trip=1.0), 128, pattern) - base == pytest.approx(-0.1, abs=1e-9)


def test_neighbours_reading_one_do_not_couple():
    p = hand_worked()
    quiet = read_margin.read_one_margin(p, 128, (1, 1))
    assert quiet * 1e3 == pytest.approx(865.61 + 23.04 - 128 * 0.02 / 200 * 6.35, abs=0.02)


def test_partial_swing_with_512_cells():
    # 776 fF, so 100.511 uA moves the neighbour 1.2952 V in 10 ns, still above 0.1 V.
    p = hand_worked()
    assert read_margin.capacitance(p, 512) == pytest.approx(776 * FEMTO)
    swing = read_margin.neighbour_swing(p, 512, 1, TEN_NS)
    assert swing == pytest.approx((100e-6 + 511 * NANO) * TEN_NS / (776 * FEMTO), rel=1e-4)


def test_read_current_table():
    p = hand_worked(stack=[(1.0, 50e-6), (0.5, 40e-6)])
    assert read_margin.read_current(p, 0.25) == pytest.approx(20e-6)
    assert read_margin.read_current(p, 0.75) == pytest.approx(45e-6)
    assert read_margin.read_current(p, 1.2) == pytest.approx(50e-6)


# ------------------------------------------------------------------------------
# Worst pattern, fed both orders
# ------------------------------------------------------------------------------
def test_worst_of_two_in_both_orders():
    assert read_margin.worst({"a": 0.30, "b": 0.45}) == "a"
    assert read_margin.worst({"a": 0.45, "b": 0.30}) == "b"


def test_worst_background_follows_the_larger_leakage():
    more_on_one = hand_worked(leakage={0: 0.5 * NANO, 1: 1 * NANO})
    more_on_zero = hand_worked(leakage={0: 1 * NANO, 1: 0.5 * NANO})
    assert read_margin.worst_margin(more_on_one, 128)[0] == (1, 0)
    assert read_margin.worst_margin(more_on_zero, 128)[0] == (0, 0)
    assert read_margin.worst_margin(more_on_one, 128)[1] == pytest.approx(read_margin.worst_margin(more_on_zero, 128)[1])


def test_no_pattern_fails():
    with pytest.raises(read_margin.ModelError):
        read_margin.worst({})


# ------------------------------------------------------------------------------
# Probabilities
# ------------------------------------------------------------------------------
def test_normal_tail():
    assert read_margin.log10_tail(0) == pytest.approx(math.log10(0.5))
    assert read_margin.log10_tail(1.6449) == pytest.approx(math.log10(0.05), abs=1e-4)
    assert read_margin.log10_tail(-1.6449) == pytest.approx(math.log10(0.95), abs=1e-4)
    for z in (30, 35):
        exact = math.log10(0.5 * math.erfc(z / math.sqrt(2)))
        assert read_margin.log10_tail(z) == pytest.approx(exact, abs=1e-3)


def test_sense_error_from_margin_and_combined_sigma():
    # 50 mV against 30 mV and 40 mV is one sigma.
    assert read_margin.sense_error_log10(0.05, 0.03, 0.04) == pytest.approx(math.log10(0.158655), abs=1e-4)
    assert read_margin.sense_error_log10(-0.05, 0.03, 0.04) == pytest.approx(math.log10(0.841345), abs=1e-4)


def test_retention_takes_the_worse_stored_value():
    assert read_margin.retention_failure_log10(0.2, 0.1) == pytest.approx(math.log10(0.0227501), abs=1e-4)
    assert read_margin.worst_retention_log10(hand_worked()) == pytest.approx(math.log10(0.0227501), abs=1e-4)
    swapped = hand_worked(hold_mean={0: 0.2, 1: 0.3})
    assert read_margin.worst_retention_log10(swapped) == pytest.approx(math.log10(0.0227501), abs=1e-4)


def test_incomplete_parameters_fail():
    with pytest.raises(read_margin.ModelError, match="both stored values"):
        hand_worked(leakage={1: 1 * NANO}).check()
    with pytest.raises(read_margin.ModelError, match="not positive"):
        hand_worked(trip_sigma=0.0).check()


# ------------------------------------------------------------------------------
# Bench figures and log reader
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("column_mv", [855.61, 875.61])
def test_error_is_absolute_either_side(column_mv):
    found = bench.figures(hand_worked(), {}, column_mv)
    assert found["read1_margin_mv"] == pytest.approx(865.61, abs=0.02)
    assert found["read1_error_mv"] == pytest.approx(10.0, abs=0.02)


def log(case):
    with open(os.path.join(CASES, case)) as text:
        return text.read()


def test_values_of_a_good_run():
    found = bench.results(log("good.log"), ["trip_0_mv", "vvss_mv"])
    assert found == {"trip_0_mv": pytest.approx(986.74), "vvss_mv": pytest.approx(261.908)}


@pytest.mark.parametrize("case, message", [
    ("missing.log", "printed no vvss_mv"),
    ("garbled.log", "is not a number"),
    ("failed_measure.log", "measure trip0 failed"),
    ("ngspice_error.log", "ngspice: Error: no such vector"),
    ("transient_op.log", "fell back to a transient"),
])
def test_bad_run_fails(case, message):
    with pytest.raises(bench.BenchError, match=message):
        bench.results(log(case), ["trip_0_mv", "vvss_mv"])


def test_spread_needs_two_samples():
    assert bench.spread([1.0, 3.0], "x") == (2.0, pytest.approx(math.sqrt(2)))
    with pytest.raises(bench.BenchError, match="fewer than two"):
        bench.spread([1.0], "x")


def test_unknown_length_fails():
    with pytest.raises(read_margin.ModelError, match="no precharge level for 256 cells"):
        read_margin.worst_margin(hand_worked(), 256)


def test_leakage_must_not_move_with_gmin():
    assert bench.settled(94.5e-15, 94.4e-15, "x") == 94.4e-15
    assert bench.settled(1.04e-15, 0.88e-15, "x") == 0.88e-15
    with pytest.raises(bench.BenchError, match="moved from"):
        bench.settled(96.1e-12, 94.6e-12, "x")
    with pytest.raises(bench.BenchError, match="moved from"):
        bench.settled(94.6e-12, 96.1e-12, "x")
