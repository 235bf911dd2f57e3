# ==============================================================================
# test_macro_parts.py          Committed generated files match their generators
# ==============================================================================

import csv
import math
import importlib.util
import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PARTS = ("macro_stimulus.inc", "macro_slice.inc", "macro_expected.csv")

spec = importlib.util.spec_from_file_location("macro_parts", os.path.join(ROOT, "benches", "macro_parts.py"))
macro_parts = importlib.util.module_from_spec(spec)
spec.loader.exec_module(macro_parts)


def test_committed_parts_are_regenerated_unchanged(tmp_path):
    outputs = [str(tmp_path / name) for name in PARTS]
    subprocess.run([sys.executable, os.path.join(ROOT, "benches", "macro_parts.py"), *outputs],
                   check=True, cwd=ROOT)
    for name in PARTS:
        with open(os.path.join(ROOT, "benches", name)) as committed:
            assert (tmp_path / name).read_text() == committed.read(), name


def expected_rows():
    with open(os.path.join(ROOT, "benches", "macro_expected.csv")) as source:
        return list(csv.DictReader(line for line in source if not line.startswith("#")))


def test_expected_words_cover_every_scenario_and_kind():
    kinds = {(row["scenario"], row["kind"]) for row in expected_rows()}
    assert kinds >= {("1", "read"), ("1", "wake"), ("1", "energy"), ("1", "glitch"),
                     ("2", "read"), ("2", "wake"), ("2", "retention")}


def test_sleeps_entered_from_an_active_macro():
    rows = {row["label"]: row for row in expected_rows() if row["kind"] == "retention"}
    assert set(rows) == {"early", "deep"}
    # Entry edge 2 to the edge on which CLK restarts, 1 ns before SLEEP falls
    lengths = {label: float(row["time_ns"]) - float(row["access_ns"]) + 1.0 for label, row in rows.items()}
    assert lengths["early"] == pytest.approx(macro_parts.EARLY_SLEEP_NS)
    assert lengths["deep"] == pytest.approx(macro_parts.DEEP_SLEEP_NS)


def test_stop_times_are_written_without_an_exponent():
    # ngspice drops the scale of 4.00003e+09n and would run for 4e9 s.
    with open(os.path.join(ROOT, "benches", "macro_stimulus.inc")) as source:
        stops = [line.split("=")[1].strip() for line in source if line.startswith(".csparam stop_")]
    assert len(stops) == len(macro_parts.SCENARIOS)
    for stop in stops:
        assert stop.endswith("n") and "e" not in stop.lower()
    assert float(stops[-1][:-1]) > macro_parts.EARLY_SLEEP_NS + macro_parts.DEEP_SLEEP_NS


def test_long_sleep_stop_time_keeps_its_scale(tmp_path, monkeypatch):
    # A sleep of seconds gives a stop time past 1e6 ns, where a six-digit
    # format turns to an exponent.
    monkeypatch.setattr(macro_parts, "DEEP_SLEEP_NS", 4e9)
    paths = [tmp_path / name for name in ("stimulus.inc", "slice.inc", "expected.csv")]
    macro_parts.write_outputs(*map(str, paths))
    stops = [line.split("=")[1].strip() for line in paths[0].read_text().splitlines()
             if line.startswith(".csparam stop_")]
    assert "e" not in stops[-1].lower()
    assert float(stops[-1][:-1]) == pytest.approx(4e9, rel=1e-4)


def test_every_word_written_before_a_sleep_is_read_after_it():
    cycles = macro_parts.retention_from_active()
    times, _ = macro_parts.edges(cycles)
    for label, entry, wake in macro_parts.retention_rows(cycles, times):
        written = {cycle.row for cycle, at in zip(cycles, times) if cycle.op == "write" and at < entry}
        after = [cycle for cycle, at in zip(cycles, times) if at > wake]
        assert {cycle.row for cycle in after[:len(written)] if cycle.op == "read"} == written, label


def test_energy_read_changes_row():
    cycles = macro_parts.main_sequence()
    accesses = [cycle for cycle in cycles if cycle.op != "idle"]
    index = next(number for number, cycle in enumerate(accesses) if "read energy" in cycle.note)
    assert accesses[index].row != accesses[index - 1].row


def test_row_change_between_equal_words_is_refused():
    same = [macro_parts.write(40.0, 127, macro_parts.INVERSE), macro_parts.read(40.0, 126)]
    with pytest.raises(ValueError, match="row change"):
        macro_parts.check_row_changes(same)
    different = [macro_parts.write(40.0, 127, 0x0FF0), macro_parts.read(40.0, 126)]
    macro_parts.check_row_changes(different)


@pytest.mark.parametrize("make", list(macro_parts.SCENARIOS.values()))
def test_latch_race_checked_in_both_directions(make):
    cycles = make()
    macro_parts.check_row_changes(cycles)
    if make is macro_parts.main_sequence:
        pairs = {(first.row, second.row) for first, second in zip(cycles, cycles[1:])
                 if first.op == "write" and second.op == "read" and first.row != second.row}
        assert pairs == {(127, 126), (126, 127)}


@pytest.mark.parametrize("end, stop", [(2090.0, 2090.0), (30021108.0, 30021200.0), (4000021001.0, 4000030000.0)])
def test_stop_time_rounds_up_to_six_digits(end, stop):
    assert macro_parts.stop_time(end) == pytest.approx(stop)
    assert float(f"{macro_parts.stop_time(end):.6g}") >= end


def test_slice_carries_the_clamp_gates_and_rwlb_wires():
    lines = macro_parts.slice_lines(os.path.join(ROOT, "cells", "bitcell10t.spice"),
                                    os.path.join(ROOT, "cells", "row_driver.spice"))
    clamps = [line for line in lines if line.split()[2:3] == ["clamp"]]
    assert len(clamps) == 2 and all(line.endswith("m=126") for line in clamps)
    assert any(line.startswith("Crwlb_rest vddp 0") for line in lines)


def test_committed_row_decoder_is_regenerated_unchanged(tmp_path):
    output = tmp_path / "row_decoder.spice"
    subprocess.run([sys.executable, os.path.join(ROOT, "scripts", "row_decoder.py"), str(output)], check=True)
    with open(os.path.join(ROOT, "cells", "row_decoder.spice")) as committed:
        assert output.read_text() == committed.read()


# ------------------------------------------------------------------------------
# Switch edges and step bounds
# ------------------------------------------------------------------------------
def test_switch_edges_of_a_wake_an_entry_and_a_reset_with_sleep_low():
    period = 40.0
    cycles = [macro_parts.idle(period, sleep=1, reset=0),
              macro_parts.idle(period, sleep=0),
              macro_parts.idle(period),
              macro_parts.read(period, 127),
              macro_parts.idle(period, sleep=1),
              macro_parts.idle(period, sleep=1),
              macro_parts.idle(period, sleep=1),
              macro_parts.idle(period, sleep=0),
              macro_parts.idle(period)]
    macro_parts.check_protocol(cycles)
    times, _ = macro_parts.edges(cycles)
    # On when SLEEP falls 1 ns after edge 0, off on entry edge 2 (edge 6), on again
    # when SLEEP falls 1 ns after it
    assert macro_parts.power_edges(cycles, times) == [(times[0] + 1.0, 1), (times[6], 0), (times[6] + 1.0, 1)]


def test_reset_with_sleep_high_turns_the_switches_off():
    period = 40.0
    cycles = [macro_parts.idle(period, sleep=1, reset=0), macro_parts.idle(period, sleep=1),
              macro_parts.idle(period, sleep=1), macro_parts.idle(period, sleep=0),
              macro_parts.idle(period), macro_parts.idle(period, sleep=1, reset=0), macro_parts.idle(period, sleep=1)]
    times, _ = macro_parts.edges(cycles)
    assert macro_parts.power_edges(cycles, times) == [(times[2] + 1.0, 1), (times[4] + 1.0, 0)]


def test_read_during_the_reset_synchroniser_is_refused():
    period = 40.0
    early = [macro_parts.idle(period, sleep=1, reset=0), macro_parts.idle(period, sleep=0),
             macro_parts.read(period, 127), macro_parts.idle(period)]
    with pytest.raises(ValueError, match="not awake"):
        macro_parts.check_protocol(early)
    on_time = [macro_parts.idle(period, sleep=1, reset=0), macro_parts.idle(period, sleep=0),
               macro_parts.idle(period), macro_parts.read(period, 127), macro_parts.idle(period)]
    macro_parts.check_protocol(on_time)


def test_ramp_windows_merge_and_settling_runs_to_the_wake():
    period = 40.0
    cycles = [macro_parts.idle(period, sleep=1, reset=0), macro_parts.idle(period, sleep=0),
              macro_parts.idle(period), macro_parts.idle(period),
              macro_parts.idle(period, sleep=1), macro_parts.idle(period, sleep=1),
              macro_parts.idle(period, sleep=1, stop_ns=1000.0), macro_parts.idle(period, sleep=1),
              macro_parts.idle(period, sleep=0),
              macro_parts.idle(period, sleep=1), macro_parts.idle(period, sleep=1), macro_parts.idle(period, sleep=1),
              macro_parts.idle(period, sleep=0), macro_parts.idle(period)]
    macro_parts.check_protocol(cycles)
    times, end = macro_parts.edges(cycles)
    ramps, settles = macro_parts.step_windows(cycles, times, end)
    window = macro_parts.RAMP_WINDOW_NS
    # Woken by the reset released with SLEEP low, asleep from entry edge 2 (edge 6)
    # until SLEEP falls after edge 7, and a pulse whose entry and wake share a window
    assert ramps == [(51.0, 51.0 + window, "on"),
                     (times[6], times[6] + window, "off"),
                     (times[7] + 1.0, times[7] + 1.0 + window, "on"),
                     (times[11], times[11] + 1.0 + window, "off_on")]
    assert settles == [(times[6], times[7] + 1.0)]


def test_pacer_rate_holds_the_step_in_ramps_and_sleeps():
    ramps = [(100.0, 150.0, "off")]
    settles = [(100.0, 100100.0)]
    share, margin = macro_parts.PACE_STEP_SHARE["gear"], macro_parts.PACE_MARGIN
    corners = macro_parts.pacer_phase(ramps, settles, fast_step_ps=50.0, step_share=share)
    rates = [(t0, (p1 - p0) / (t1 - t0)) for (t0, p0), (t1, p1) in zip(corners, corners[1:]) if t1 > t0]
    # Still before the ramp, then the period whose steps stay under 50 ps:
    # 0.464 ns under Gear, whose largest step is 0.097 of the period
    assert rates[0][1] == 0.0
    assert rates[1][0] == pytest.approx(100.0 - macro_parts.PACE_LEAD_NS)
    assert 2 * math.pi / rates[1][1] == pytest.approx(0.05 * margin / share, rel=1e-6)
    assert 2 * math.pi / rates[1][1] == pytest.approx(0.4639, abs=1e-4)
    # Through the sleep each segment's step is a share of its start since the
    # edge: the early share until 1 us, the later one after
    for start, rate in rates[2:]:
        since = start - 100.0
        wanted = (macro_parts.SETTLE_SHARE_EARLY if since < macro_parts.SETTLE_EARLY_NS
                  else macro_parts.SETTLE_SHARE) * since
        assert 2 * math.pi / rate == pytest.approx(wanted * margin / share, rel=1e-6)
    assert rates[2][0] == pytest.approx(150.0)
    assert any(start - 100.0 == pytest.approx(macro_parts.SETTLE_EARLY_NS) for start, _ in rates)
    assert corners[-1][0] == pytest.approx(100100.0)


def test_halved_bounds_double_the_pacer_rate():
    ramps, settles = [(0.0, 50.0, "on")], [(100.0, 10000.0)]
    share = macro_parts.PACE_STEP_SHARE["gear"]
    normal = macro_parts.pacer_phase(ramps, settles, 50.0, 1.0, step_share=share)
    halved = macro_parts.pacer_phase(ramps, settles, 25.0, 0.5, step_share=share)
    assert [time for time, _ in halved] == [time for time, _ in normal]
    assert [phase for _, phase in halved] == pytest.approx([2 * phase for _, phase in normal])


def test_each_method_turns_its_own_pacer_rate():
    ramps, settles = [(0.0, 50.0, "on")], []
    trap = macro_parts.pacer_phase(ramps, settles, step_share=macro_parts.PACE_STEP_SHARE["trap"])
    gear = macro_parts.pacer_phase(ramps, settles, step_share=macro_parts.PACE_STEP_SHARE["gear"])
    # Gear takes smaller steps for the same phase, so its phase turns more slowly
    assert gear[-1][1] / trap[-1][1] == pytest.approx(0.097 / 0.141, rel=1e-6)
    assert trap[-1][1] == pytest.approx(2 * math.pi * 50.0 / (0.05 * 0.9 / 0.141), rel=1e-6)


def test_pacer_has_a_sine_and_a_cosine_of_the_running_scenario():
    lines = macro_parts.pacer_lines({1: ([(0.0, 50.0, "on")], []), 2: ([(10.0, 60.0, "on")], [])})
    sources = [line for line in lines if line.startswith("Bpace")]
    assert sources[0].startswith("Bpace pace 0 V = sin(") and sources[1].startswith("Bpace_q pace_q 0 V = cos(")
    assert sources[0].split("sin")[1] == sources[1].split("cos")[1]
    assert "Cpace pace 0 1p" in lines and "Cpace_q pace_q 0 1p" in lines
    assert set(macro_parts.METHOD) == set(macro_parts.SCENARIOS)
