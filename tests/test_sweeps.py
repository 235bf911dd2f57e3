# ==============================================================================
# test_sweeps.py          Figures and verdicts read from sweep runs
# ==============================================================================

import importlib.util
import os

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "sweeps")

spec = importlib.util.spec_from_file_location("sweeps", os.path.join(ROOT, "scripts", "sweeps.py"))
sweeps = importlib.util.module_from_spec(spec)
spec.loader.exec_module(sweeps)


def test_figures_keep_only_names_asked_and_the_last_value():
    text = "hnm_mv = 420\nvvss_mv = 256\nhnm_mv = 410\nother = 3\n"
    assert sweeps.read_figures(text, ("hnm_mv", "vvss_mv")) == {"hnm_mv": 410.0, "vvss_mv": 256.0}


def test_garbled_figure_fails():
    with pytest.raises(sweeps.SweepError):
        sweeps.read_figures("i_array_na = 0.1.6\n", ("i_array_na",))


def test_missing_bench_folder_fails():
    with pytest.raises(sweeps.SweepError):
        sweeps.run_logs(os.path.join(CASES, "two_samples"), "sleep")


def test_run_folder_without_log_fails():
    with pytest.raises(sweeps.SweepError):
        sweeps.run_logs(os.path.join(CASES, "no_log"), "sleep")


def test_samples_give_mean_sigma_and_least():
    point = sweeps.Point("sf_cold", "hold", "sf_cold", {}, ("hnm_mv",), samples=2)
    status, figures, note = sweeps.summarise(point, os.path.join(CASES, "two_samples"), "", 0)
    assert status == "met" and note == ""
    assert figures["hnm_mv_mean"] == pytest.approx(425.0)
    assert figures["hnm_mv_sigma"] == pytest.approx(7.0711, rel=1e-4)
    assert figures["hnm_mv_min"] == pytest.approx(420.0)
    assert figures["samples"] == 2


def test_missed_row_is_reported_not_failed():
    point = sweeps.Point("sf_cold", "hold", "sf_cold", {}, ("hnm_mv",), samples=2)
    printed = "row retention_hnm, missed on the schematic: 100 mV (at least 120)\n"
    status, _, note = sweeps.summarise(point, os.path.join(CASES, "two_samples"), printed, 1)
    assert status == "missed" and "retention_hnm" in note


def test_garbled_run_is_failed():
    point = sweeps.Point("tt", "sleep", "tt", {}, ("i_sleep_na", "i_array_na"))
    status, figures, _ = sweeps.summarise(point, os.path.join(CASES, "garbled"), "", 0)
    assert status == "failed" and figures == {}


def test_crossings_reach_both_ends_of_each_range():
    points = sweeps.crossings()
    temps = {point.at["temp"] for point in points}
    supplies = {point.at["vdd"] for point in points}
    assert temps == {0, 70} and supplies == {1.62, 1.98}


def test_macro_runs_at_every_crossing_with_its_figures():
    macro = [point for point in sweeps.crossings() if point.bench == "macro"]
    assert [point.label for point in macro] == [label for label, _, _, _ in sweeps.CROSSING_POINTS]
    assert [(point.corner, point.at) for point in macro] == [(corner, {"temp": temp, "vdd": vdd})
                                                             for _, corner, temp, vdd in sweeps.CROSSING_POINTS]
    for name in ("errors", "errors_1", "errors_2", "t_wake_ns", "t_hdr_acc_ns", "t_rails_ns", "q_asleep_mv",
                 "wl_asleep_mv", "flop_changes", "max_ramp_step_ps", "max_settle_move_mv", "vvss_deep_mv",
                 "t_vvss_settle_us"):
        assert all(name in point.figures for point in macro)


# What `signoff sim` prints for a macro run whose post check failed
MACRO_FAILED = """macro ff_hot, 0 C, 1.98 V: the post of bench macro exited with 1: t_wake_ns = 151.2; see build/post.log
row function, not measured: 1 of 1 runs gave no value: at ff_hot, the post of bench macro exited with 1
"""


def test_failed_post_check_keeps_its_message_and_figures():
    point = sweeps.Point("ff 0 C 1.98 V", "macro", "ff_hot", {"temp": 0, "vdd": 1.98}, sweeps.MACRO_FIGURES)
    status, figures, note = sweeps.summarise(point, os.path.join(CASES, "macro_post_failed"), MACRO_FAILED, 1)
    assert status == "failed"
    assert note.startswith("macro_check: VVSS is 12.4 mV from its level at the wake from deep sleep")
    assert figures["vvss_deep_mv"] == pytest.approx(301.5) and figures["errors"] == 0
    assert note.endswith("; no max_ramp_step_ps, max_settle_move_mv, t_hdr_acc_ns, t_rails_ns, t_vvss_settle_us")


def test_failed_deck_gives_the_cause_that_signoff_printed():
    point = sweeps.Point("ff 70 C 1.62 V", "sleep", "ff_hot", {"temp": 70, "vdd": 1.62}, ("i_sleep_na",))
    printed = ("sleep ff_hot, 70 C, 1.62 V: ngspice: Error: no such vector xseq.n_power_on; see build/run.log\n"
               "hold ff_hot, 70 C, 1.62 V: hnm_mv=488.8, vvss_mv=286.6\n")
    status, figures, note = sweeps.summarise(point, os.path.join(CASES, "sleep_deck_failed"), printed, 1)
    assert status == "failed" and figures == {}
    assert note.startswith("ngspice: Error: no such vector xseq.n_power_on")


def test_run_without_folder_is_failed_with_its_cause():
    point = sweeps.Point("ff 70 C 1.62 V", "macro", "ff_hot", {"temp": 70, "vdd": 1.62}, sweeps.MACRO_FIGURES)
    printed = "macro ff_hot, 70 C, 1.62 V: ngspice did not finish in 40 minutes\n"
    status, figures, note = sweeps.summarise(point, os.path.join(CASES, "no_log"), printed, 1)
    assert status == "failed" and figures == {}
    assert "did not finish in 40 minutes" in note and "did not run" in note


def test_figure_summaries_are_not_faults():
    printed = ("hold tt: noise_one=0.56253, vvss_early=0.2857..0.2858, hnm_mv=562.49\n"
               "row retention_hnm, met on the schematic: 562.49 mV (at least 120) at tt\n"
               "macro tt: the post of bench macro exited with 1: errors = 3\n")
    assert sweeps.run_faults(printed, "hold") == []
    assert sweeps.run_faults(printed, "macro") == ["the post of bench macro exited with 1: errors = 3"]


def test_margin_curve_covers_supply_and_temperature_at_three_processes():
    points = sweeps.margin_curve()
    assert {point.bench for point in points} == {"model"}
    assert {point.corner for point in points} == {"tt", "ss_cold", "ff_hot"}
    assert {point.at["temp"] for point in points} == {0, 27, 70}
    assert {point.at["vdd"] for point in points} == {1.62, 1.8, 1.98}
    assert len({point.label for point in points}) == len(points) == 27


def test_rerun_of_one_bench_keeps_the_other_rows(tmp_path):
    table = tmp_path / "table.csv"
    first = sweeps.Point("ss 70 C 1.62 V", "hold", "ss_cold", {"temp": 70, "vdd": 1.62}, ("hnm_mv",))
    second = sweeps.Point("ff 0 C 1.98 V", "macro", "ff_hot", {"temp": 0, "vdd": 1.98}, ("errors",))
    sweeps.write_table(str(table), "crossings", [(first, "met", {"hnm_mv": 521.7}, ""),
                                                 (second, "failed", {}, "timed out")])
    kept = [row for row in sweeps.read_table(str(table)) if row["bench"] != "macro"]
    sweeps.write_table(str(table), "crossings", [(second, "met", {"errors": 0.0}, "")], kept)
    rows = sweeps.read_table(str(table))
    assert [(row["bench"], row["status"]) for row in rows] == [("hold", "met"), ("macro", "met")]
    assert rows[0]["hnm_mv"] == "521.7" and rows[1]["errors"] == "0" and rows[1]["hnm_mv"] == ""
