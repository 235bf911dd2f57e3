# ==============================================================================
# test_macro_check.py          Known answers for the macro bench's measurements
# ==============================================================================

import importlib.util
import os

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "macro_check")

spec = importlib.util.spec_from_file_location("macro_check", os.path.join(ROOT, "benches", "macro_check.py"))
macro_check = importlib.util.module_from_spec(spec)
spec.loader.exec_module(macro_check)


def figures(case):
    return macro_check.figures(os.path.join(CASES, case), os.path.join(CASES, "expected.csv"), 1.8)


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------
def test_clean_run_has_no_error():
    assert figures("good")["errors"] == 0


def test_wake_time_is_sleep_fall_to_last_bit():
    assert figures("good")["t_wake_ns"] == pytest.approx(45.0, abs=0.01)


def test_wake_time_takes_the_later_bit_in_either_order():
    assert figures("swapped")["t_wake_ns"] == pytest.approx(45.0, abs=0.01)


def test_read_energy_of_one_milliamp_for_forty_nanoseconds():
    assert figures("good")["read_energy_pj"] == pytest.approx(72.0, rel=0.01)


def test_one_wrong_bit_is_counted_and_voids_the_wake_time():
    results = figures("one_wrong")
    assert results["errors"] == 1
    assert "t_wake_ns" not in results


def test_q_stays_low_while_asleep():
    assert figures("good")["q_asleep_mv"] == pytest.approx(0.0, abs=0.1)


def test_highest_q_while_asleep_in_either_order():
    assert figures("asleep_high_first")["q_asleep_mv"] == pytest.approx(700.0, abs=0.1)
    assert figures("asleep_high_second")["q_asleep_mv"] == pytest.approx(700.0, abs=0.1)


# ------------------------------------------------------------------------------
# Inputs that must fail
# ------------------------------------------------------------------------------
def test_garbled_waveform_fails():
    with pytest.raises(macro_check.BenchError):
        figures("garbled")


def test_missing_waveform_fails(tmp_path):
    with pytest.raises(macro_check.BenchError):
        macro_check.figures(str(tmp_path), os.path.join(CASES, "expected.csv"), 1.8)


def test_missing_asleep_window_fails(tmp_path):
    expected = tmp_path / "expected.csv"
    with open(os.path.join(CASES, "expected.csv")) as source:
        expected.write_text("".join(line for line in source if ",asleep," not in line))
    with pytest.raises(macro_check.BenchError, match="asleep"):
        macro_check.figures(os.path.join(CASES, "good"), str(expected), 1.8)


def test_missing_supply_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    monkeypatch.setenv("SIGNOFF_DIR", os.path.join(CASES, "good"))
    assert macro_check.main([os.path.join(CASES, "expected.csv")]) == 1


# ------------------------------------------------------------------------------
# Input forms that ngspice and the generator write
# ------------------------------------------------------------------------------
def test_source_current_named_in_upper_case(tmp_path):
    for name in ("macro_1.txt", "macro_2.txt"):
        with open(os.path.join(CASES, "good", name)) as source:
            text = source.read().replace("i(vdd)", "i(VDD)", 1)
        (tmp_path / name).write_text(text)
    results = macro_check.figures(str(tmp_path), os.path.join(CASES, "expected.csv"), 1.8)
    assert results["read_energy_pj"] == pytest.approx(72.0, rel=0.01)


def test_comment_line_in_expected_words(tmp_path):
    expected = tmp_path / "expected.csv"
    with open(os.path.join(CASES, "expected.csv")) as source:
        expected.write_text("# generated\n" + source.read())
    results = macro_check.figures(os.path.join(CASES, "good"), str(expected), 1.8)
    assert results["errors"] == 0
