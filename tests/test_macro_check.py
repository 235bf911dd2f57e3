# ==============================================================================
# test_macro_check.py          Known answers for the macro bench's measurements
# ==============================================================================

import importlib.util
import math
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


def test_highest_wordline_while_asleep_in_either_order():
    assert figures("good")["wl_asleep_mv"] == pytest.approx(0.0, abs=0.1)
    assert figures("asleep_high_first")["wl_asleep_mv"] == pytest.approx(400.0, abs=0.1)
    assert figures("asleep_high_second")["wl_asleep_mv"] == pytest.approx(400.0, abs=0.1)


# ------------------------------------------------------------------------------
# Wake: supply and rails
# ------------------------------------------------------------------------------
def test_inrush_and_droop_of_the_worse_wake():
    results = figures("good")
    assert results["i_wake_peak_ma"] == pytest.approx(2.0, abs=0.01)
    assert results["vdd_droop_mv"] == pytest.approx(20.0, abs=0.1)


@pytest.mark.parametrize("case", ["wake_first", "wake_second"])
def test_worst_wake_in_either_order(case):
    results = figures(case)
    assert results["i_wake_peak_ma"] == pytest.approx(5.0, abs=0.01)
    assert results["vdd_droop_mv"] == pytest.approx(50.0, abs=0.1)
    # VDDP reaches 95% at 11 + 0.95 * 14 ns, HDR_EN is at half supply at 10.5 ns
    assert results["t_rails_ns"] == pytest.approx(13.8, abs=0.01)


def test_header_and_pulldown_currents_at_wake():
    results = figures("good")
    assert results["i_header_peak_ma"] == pytest.approx(1.8, abs=0.01)
    assert results["i_pulldown_wake_peak_ua"] == pytest.approx(20.0, abs=0.01)
    assert results["i_pulldown_awake_pa"] == pytest.approx(5.0, abs=0.01)


@pytest.mark.parametrize("case", ["wake_first", "wake_second"])
def test_worst_header_and_overlap_in_either_order(case):
    results = figures(case)
    assert results["i_header_peak_ma"] == pytest.approx(4.5, abs=0.01)
    assert results["i_pulldown_wake_peak_ua"] == pytest.approx(50.0, abs=0.01)


def test_rails_settle_from_hdr_en_rising():
    # VDDP reaches 95% at 11 + 0.95 * 9 ns; VVSS falls under 5% earlier
    assert figures("good")["t_rails_ns"] == pytest.approx(9.05, abs=0.01)


def test_rails_not_settled_by_the_access_edge_fail():
    with pytest.raises(macro_check.BenchError, match="settled"):
        figures("rails_late")


# ------------------------------------------------------------------------------
# Mode changes: switch overlap, enables, HDR_EN to ACC_EN, SLEEP pulse
# ------------------------------------------------------------------------------
def test_overlap_charge_and_pulldown_turn_on():
    results = figures("good")
    # Pull-down 20 uA against the header's 1.8 mA at 11 ns, 5 pA 40 ps later
    assert results["q_overlap_wake_fc"] == pytest.approx(0.4, rel=0.01)
    assert results["q_overlap_entry_fc"] < 1e-4
    # HDR_EN falls from 1.8 V to 0.3 V in 40 ps, through 0.9 V at 95.024 ns, and the
    # pull-down gate rises through it at 95.10 ns
    assert results["t_pulldown_on_ns"] == pytest.approx(0.076, abs=1e-4)


def test_hdr_en_to_acc_en_and_the_sleep_pulse():
    results = figures("good")
    # HDR_EN at half supply at 10.5 ns, ACC_EN at 35 ns
    assert results["t_hdr_acc_1_1_ns"] == pytest.approx(24.5, abs=1e-3)
    assert results["t_hdr_acc_ns"] == pytest.approx(24.5, abs=1e-3)
    assert results["hdr_en_pulse_min_mv"] == pytest.approx(300.0, abs=0.1)
    assert results["vddp_pulse_dip_mv"] == pytest.approx(50.0, abs=0.1)


@pytest.mark.parametrize("case", ["mode_first", "mode_second"])
def test_worst_mode_change_in_either_order(case):
    results = figures(case)
    assert results["wake_we_mv"] == pytest.approx(300.0, abs=0.1)
    assert results["wake_sae_mv"] == pytest.approx(0.0, abs=0.1)
    assert results["wake_lat_mv"] == pytest.approx(200.0, abs=0.1)
    assert results["q_overlap_wake_fc"] == pytest.approx(1.0, rel=0.01)
    # ACC_EN at 35 ns in one wake and 40.5 ns in the other
    assert results["t_hdr_acc_ns"] == pytest.approx(24.5, abs=1e-3)
    assert max(results["t_hdr_acc_1_1_ns"], results["t_hdr_acc_2_1_ns"]) == pytest.approx(30.0, abs=1e-3)


# ------------------------------------------------------------------------------
# Step bounds
# ------------------------------------------------------------------------------
def test_step_bounds_of_a_clean_run():
    results = figures("good")
    assert results["max_ramp_step_ps"] == pytest.approx(40.0, abs=0.01)
    # VVSS rises 0.4 V * (exp(-4.5) - exp(-4.55)) in the first step of the window
    assert results["max_settle_move_mv"] == pytest.approx(400 * (math.exp(-4.5) - math.exp(-4.55)), rel=0.01)
    assert macro_check.step_failures(results) == []


def test_coarse_ramp_window_fails(tmp_path, monkeypatch, capsys):
    expected = tmp_path / "expected.csv"
    with open(os.path.join(CASES, "expected.csv")) as source:
        expected.write_text(source.read().replace("2,ramp,11.000,,11.200,on", "2,ramp,11.000,,30.000,on"))
    results = macro_check.figures(os.path.join(CASES, "good"), str(expected), 1.8)
    # The widest step from 11.2 ns is the 8.8 ns to 20 ns
    assert results["max_ramp_step_ps"] == pytest.approx(8800.0, abs=0.1)
    assert any("ramp window" in failure for failure in macro_check.step_failures(results))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setenv("SIGNOFF_DIR", os.path.join(CASES, "good"))
    assert macro_check.main([str(expected)]) == 1
    assert "ramp window" in capsys.readouterr().err


def test_fast_settling_in_one_step_fails(tmp_path):
    expected = tmp_path / "expected.csv"
    with open(os.path.join(CASES, "expected.csv")) as source:
        expected.write_text(source.read().replace("3,settle,1000000.000,", "3,settle,100000.000,"))
    results = macro_check.figures(os.path.join(CASES, "good"), str(expected), 1.8)
    # VDDP falls 1.8 V * (1 - exp(-0.1)) in the first 10 us after entry
    assert results["max_settle_move_mv"] == pytest.approx(1800 * (1 - math.exp(-0.1)), rel=0.001)
    assert any("moved" in failure for failure in macro_check.step_failures(results))


def test_missing_ramp_window_fails(tmp_path):
    expected = tmp_path / "expected.csv"
    with open(os.path.join(CASES, "expected.csv")) as source:
        expected.write_text("".join(line for line in source if ",ramp," not in line))
    with pytest.raises(macro_check.BenchError, match="ramp window"):
        macro_check.figures(os.path.join(CASES, "good"), str(expected), 1.8)


def test_ramp_window_without_edge_label_fails(tmp_path):
    expected = tmp_path / "expected.csv"
    with open(os.path.join(CASES, "expected.csv")) as source:
        expected.write_text(source.read().replace("95.200,off,", "95.200,,"))
    with pytest.raises(macro_check.BenchError, match="label"):
        macro_check.figures(os.path.join(CASES, "good"), str(expected), 1.8)


def test_pulldown_that_never_turns_on_fails(tmp_path):
    expected = tmp_path / "expected.csv"
    with open(os.path.join(CASES, "expected.csv")) as source:
        expected.write_text(source.read().replace("1,ramp,95.000,,95.200,off", "1,ramp,95.000,,95.060,off"))
    with pytest.raises(macro_check.BenchError, match="pull-down"):
        macro_check.figures(os.path.join(CASES, "good"), str(expected), 1.8)


# ------------------------------------------------------------------------------
# Read-0 glitch on Q
# ------------------------------------------------------------------------------
def test_glitch_height_and_width_at_half_height():
    results = figures("good")
    assert results["q_glitch_mv"] == pytest.approx(600.0, abs=0.1)
    assert results["q_glitch_ns"] == pytest.approx(5.0, abs=0.01)


@pytest.mark.parametrize("case", ["glitch_first", "glitch_second"])
def test_highest_glitch_in_either_order(case):
    # The lower pulse is the wider one, so a width taken from it would read 19 ns.
    results = figures(case)
    assert results["q_glitch_mv"] == pytest.approx(600.0, abs=0.1)
    assert results["q_glitch_ns"] == pytest.approx(5.0, abs=0.01)


# ------------------------------------------------------------------------------
# Sleep entered from an active macro
# ------------------------------------------------------------------------------
def test_rail_levels_at_each_wake():
    results = figures("good")
    assert results["vddp_early_mv"] == pytest.approx(1800 * math.exp(-0.2), abs=0.1)
    assert results["vvss_early_mv"] == pytest.approx(400 * (1 - math.exp(-0.1)), abs=0.1)
    assert results["vddp_deep_mv"] == pytest.approx(1800 * math.exp(-10), abs=0.01)
    assert results["vvss_deep_mv"] == pytest.approx(400 * (1 - math.exp(-5)), abs=0.1)


def test_vvss_distance_from_its_extrapolated_level():
    # Taken at the last time point before the restart edge, 990 us after entry
    assert figures("good")["vvss_unsettled_mv"] == pytest.approx(400 * math.exp(-4.95), abs=0.05)


def test_time_from_entry_to_each_condition():
    results = figures("good")
    assert results["t_vddp_collapse_us"] == pytest.approx(100 * math.log(36), abs=0.5)
    assert results["t_vvss_settle_us"] == pytest.approx(200 * math.log(40), abs=1.0)


def test_no_flip_flop_changes_while_clk_is_stopped():
    assert figures("good")["flop_changes"] == 0


def test_flip_flop_falling_and_rising_with_clk_stopped_counts_two_errors():
    results = figures("flop_flips")
    assert results["flop_changes"] == 2
    assert results["errors"] == 2


def test_missing_flip_flop_vector_fails(tmp_path):
    for name in ("macro_1.txt", "macro_2.txt", "macro_3.txt"):
        with open(os.path.join(CASES, "good", name)) as source:
            text = source.read().replace("v(xseq.n_reset_n)", "v(xseq.other)", 1)
        (tmp_path / name).write_text(text)
    with pytest.raises(macro_check.BenchError, match="n_reset_n"):
        macro_check.figures(str(tmp_path), os.path.join(CASES, "expected.csv"), 1.8)


def test_settled_deep_sleep_passes():
    assert macro_check.retention_failures(figures("good")) == []


@pytest.mark.parametrize("case, reason", [("vddp_high", "VDDP"), ("vvss_unsettled", "VVSS")])
def test_deep_sleep_not_reached_fails_the_bench(case, reason, monkeypatch, capsys):
    results = figures(case)
    assert any(reason in failure for failure in macro_check.retention_failures(results))
    assert f"t_{reason.lower()}_" not in " ".join(results)
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setenv("SIGNOFF_DIR", os.path.join(CASES, case))
    assert macro_check.main([os.path.join(CASES, "expected.csv")]) == 1
    assert reason in capsys.readouterr().err


def test_good_case_passes_as_a_whole(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setenv("SIGNOFF_DIR", os.path.join(CASES, "good"))
    assert macro_check.main([os.path.join(CASES, "expected.csv")]) == 0


@pytest.mark.parametrize("first, second, third, remaining", [
    (0.0, 0.3, 0.39, 0.09 * 0.3 / 0.7),     # rising: 0.3, then 0.3 of that
    (1.0, 0.5, 0.25, -0.25),                # falling, halving each step
    (0.3, 0.3, 0.3, 0.0),                   # flat
    (0.29357, 0.29357, 0.293575, 5e-6),     # flat, then a step under the noise
])
def test_exponential_extrapolation(first, second, third, remaining):
    assert macro_check.settle_remaining(first, second, third) == pytest.approx(remaining, abs=1e-9)


@pytest.mark.parametrize("first, second, third", [
    (0.0, 0.1, 0.2),                        # straight line, no level
    (0.0, 0.1, 0.3),                        # speeding up
    (0.0, 0.1, 0.05),                       # turned back
    (0.29357, 0.29357, 0.293585),           # flat, then a step over the noise
])
def test_no_exponential_approach_is_unsettled(first, second, third):
    assert math.isinf(macro_check.settle_remaining(first, second, third))


def test_missing_sleep_from_active_fails(tmp_path):
    expected = tmp_path / "expected.csv"
    with open(os.path.join(CASES, "expected.csv")) as source:
        expected.write_text("".join(line for line in source if ",retention," not in line))
    with pytest.raises(macro_check.BenchError, match="entered from an active macro"):
        macro_check.figures(os.path.join(CASES, "good"), str(expected), 1.8)


def test_retention_row_without_label_fails(tmp_path):
    expected = tmp_path / "expected.csv"
    with open(os.path.join(CASES, "expected.csv")) as source:
        expected.write_text(source.read().replace(",early,", ",,"))
    with pytest.raises(macro_check.BenchError, match="label"):
        macro_check.figures(os.path.join(CASES, "good"), str(expected), 1.8)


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
    for name in ("macro_1.txt", "macro_2.txt", "macro_3.txt"):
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
