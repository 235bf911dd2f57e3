# ==============================================================================
# test_decoder_race.py          Known answers for the decoder bench's figures
# ==============================================================================

import importlib.util
import os

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "decoder")

spec = importlib.util.spec_from_file_location("decoder_race", os.path.join(ROOT, "benches", "decoder_race.py"))
decoder_race = importlib.util.module_from_spec(spec)
spec.loader.exec_module(decoder_race)


def figures(case):
    return decoder_race.figures(os.path.join(CASES, case))


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------
def test_threshold_is_taken_from_the_row_gate():
    assert figures("good")["threshold_mv"] == pytest.approx(900.0, abs=0.01)


def test_margin_is_enable_fall_to_select_rise():
    results = figures("good")
    assert results["race_margin_127_126_ns"] == pytest.approx(0.8, abs=1e-3)
    assert results["race_margin_126_127_ns"] == pytest.approx(0.9, abs=1e-3)


def test_worse_margin_in_either_order():
    assert figures("good")["race_margin_ns"] == pytest.approx(0.8, abs=1e-3)
    swapped = figures("swapped")
    assert swapped["race_margin_127_126_ns"] == pytest.approx(0.9, abs=1e-3)
    assert swapped["race_margin_ns"] == pytest.approx(0.8, abs=1e-3)


def test_select_is_the_later_of_pa_and_pb():
    assert figures("pb_later")["race_margin_127_126_ns"] == pytest.approx(1.2, abs=1e-3)
    assert figures("pb_later")["race_margin_ns"] == pytest.approx(0.9, abs=1e-3)
    assert figures("pa_later")["race_margin_127_126_ns"] == pytest.approx(0.8, abs=1e-3)


def test_select_ahead_of_the_enable_gives_a_negative_margin_and_a_pulse():
    results = figures("race")
    assert results["race_margin_127_126_ns"] == pytest.approx(-0.3, abs=1e-3)
    assert results["race_margin_ns"] == pytest.approx(-0.3, abs=1e-3)
    assert results["new_wwl_pulse_ns"] == pytest.approx(0.45, abs=1e-3)
    assert results["new_rwl_pulse_ns"] == 0


def test_no_pulse_on_a_clean_change():
    results = figures("good")
    assert results["new_wwl_pulse_ns"] == 0
    assert results["new_rwl_pulse_ns"] == 0


def test_widest_pulse_in_either_order():
    assert figures("pulses_short_first")["new_wwl_pulse_ns"] == pytest.approx(0.3, abs=1e-3)
    assert figures("pulses_long_first")["new_wwl_pulse_ns"] == pytest.approx(0.3, abs=1e-3)


def test_read_wordline_pulse_is_reported_apart():
    results = figures("read_race")
    assert results["new_rwl_pulse_ns"] == pytest.approx(0.25, abs=1e-3)
    assert results["new_wwl_pulse_ns"] == 0


def test_pulse_after_the_enable_has_fallen_is_not_counted():
    assert figures("late_pulse")["new_wwl_pulse_ns"] == 0


# ------------------------------------------------------------------------------
# Inputs that must fail
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("case, message", [
    ("no_such_case", "missing"),
    ("garbled", "could not convert"),
    ("missing_vector", "pa_7 is missing"),
    ("no_fall", "never falls"),
    ("not_written", "not above threshold"),
])
def test_bad_input_fails(case, message):
    with pytest.raises(decoder_race.BenchError, match=message):
        figures(case)


def test_main_prints_figures_and_fails_without_data(monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", os.path.join(CASES, "good"))
    assert decoder_race.main() == 0
    assert "race_margin_ns = 0.8000" in capsys.readouterr().out
    monkeypatch.setenv("SIGNOFF_DIR", os.path.join(CASES, "no_such_case"))
    assert decoder_race.main() == 1
    assert capsys.readouterr().out == ""
