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


def test_failed_post_check_is_recorded_with_its_cause(tmp_path):
    run = tmp_path / "spec" / "macro" / "ff_hot_vdd_1.62"
    run.mkdir(parents=True)
    (run / "run.log").write_text("errors = 0\n")
    (run / "post.log").write_text("errors = 0\nmacro_check: a time step of 61.0 ps inside a ramp window\n")
    point = sweeps.Point("ff 70 C 1.62 V", "macro", "ff_hot", {"temp": 70, "vdd": 1.62}, ("errors",))
    status, figures, note = sweeps.summarise(point, str(tmp_path), "", 1)
    assert status == "failed" and figures == {"errors": 0.0}
    assert "exited 1" in note and "61.0 ps inside a ramp window" in note


def test_garbled_run_is_failed():
    point = sweeps.Point("tt", "sleep", "tt", {}, ("i_sleep_na", "i_array_na"))
    status, figures, _ = sweeps.summarise(point, os.path.join(CASES, "garbled"), "", 0)
    assert status == "failed" and figures == {}


def test_crossings_reach_both_ends_of_each_range():
    points = sweeps.crossings()
    temps = {point.at["temp"] for point in points}
    supplies = {point.at["vdd"] for point in points}
    assert temps == {0, 70} and supplies == {1.62, 1.98}
    assert [point.label for point in points if point.bench == "macro"] == [label for label, *_ in sweeps.CROSSING_POINTS]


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
