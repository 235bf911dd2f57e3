#!/usr/bin/env python3
# ==============================================================================
# macro_check.py          Figures of the macro bench from its waveforms
# ==============================================================================
"""Reads the waveforms that benches/macro.sp writes in its run folder and the
words that the host must capture (benches/macro_expected.csv), and prints the
bench's figures as `name = value`."""

import bisect
import csv
import math
import os
import sys

BITS = 16
VALID_SHARE = 0.2
SETTLE_SHARE = 0.05
WORDLINES = ("wwl_126", "rwl_126", "wwl_127", "rwl_127")
FLOPS = ("xseq.n_reset_meta", "xseq.n_reset_n", "xseq.n_step_0_", "xseq.n_power_on",
         "ready", "acc_en", "clamp", "iso")
HEADER = "@m.xpsw.xhdr.msky130_fd_pr__pfet_01v8[id]"
PULLDOWN = "@m.xpsw.xpd.msky130_fd_pr__nfet_01v8[id]"

# Sleep entered from an active macro counts only once VDDP has collapsed and
# VVSS is close to its level.
VDDP_COLLAPSED = 0.050
VVSS_SETTLED = 0.010
# Smaller steps between the three VVSS samples are taken as simulator noise.
STEP_NOISE = 1e-5
# The sequencer's flip-flops settle within this time of the entry edge.
FLOP_SETTLE = 5e-9


class BenchError(Exception):
    pass


# ------------------------------------------------------------------------------
# Waveforms
# ------------------------------------------------------------------------------
def read_waveforms(path):
    """{vector name: [values]} from ngspice's wrdata with one time column and vector names."""
    if not os.path.exists(path):
        raise BenchError(f"{path} is missing")
    with open(path) as source:
        # ngspice keeps the case of a source's name in i(NAME)
        header = source.readline().lower().split()
        if not header or header[0] != "time":
            raise BenchError(f"{path}: no header line of vector names")
        columns = {name: [] for name in header}
        for number, line in enumerate(source, start=2):
            words = line.split()
            if len(words) != len(header):
                raise BenchError(f"{path}:{number}: {len(words)} values for {len(header)} vectors")
            try:
                values = [float(word) for word in words]
            except ValueError as error:
                raise BenchError(f"{path}:{number}: {error}") from None
            for name, value in zip(header, values):
                columns[name].append(value)
    if len(columns["time"]) < 2:
        raise BenchError(f"{path}: fewer than two time points")
    return columns


def vector(waves, name):
    name = name.lower()
    for key in (name, f"v({name})"):
        if key in waves:
            return waves[key]
    raise BenchError(f"vector {name} is missing")


def value_at(times, values, at):
    """Linear interpolation; a time outside the run is an error."""
    if not times[0] <= at <= times[-1]:
        raise BenchError(f"time {at * 1e9:.3f} ns lies outside the run")
    index = bisect.bisect_right(times, at)
    if index >= len(times):
        return values[-1]
    before, after = index - 1, index
    share = (at - times[before]) / (times[after] - times[before]) if times[after] > times[before] else 0.0
    return values[before] + share * (values[after] - values[before])


def crossings(times, values, level, start, stop):
    """Times at which values cross level between start and stop."""
    found = []
    for index in range(1, len(times)):
        if times[index] < start or times[index - 1] > stop:
            continue
        low, high = values[index - 1] - level, values[index] - level
        if (low < 0) != (high < 0):
            share = low / (low - high)
            found.append(times[index - 1] + share * (times[index] - times[index - 1]))
    return found


def logic_level(voltage, supply):
    """1, 0, or None for a level that is neither."""
    if voltage >= (1 - VALID_SHARE) * supply:
        return 1
    if voltage <= VALID_SHARE * supply:
        return 0
    return None


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------
def wrong_bits(waves, reads, supply):
    """Bits captured wrong by the host flops, an undefined level counting as wrong."""
    times, wrong = vector(waves, "time"), 0
    for row in reads:
        at, word = float(row["time_ns"]) * 1e-9, int(row["word"], 16)
        for bit in range(BITS):
            level = logic_level(value_at(times, vector(waves, f"qc_{bit}"), at), supply)
            wrong += level != (word >> bit) & 1
    return wrong


def wake_time(waves, wake, reads, supply):
    """SLEEP falling to the last Q pin settling in the first read after wake, in s."""
    times, half = vector(waves, "time"), supply / 2
    nominal, access = float(wake["time_ns"]) * 1e-9, float(wake["access_ns"]) * 1e-9
    falls = [at for at in crossings(times, vector(waves, "sleep"), half, nominal - 5e-9, access)
             if value_at(times, vector(waves, "sleep"), min(at + 1e-12, times[-1])) < half]
    if not falls:
        raise BenchError(f"SLEEP does not fall near {nominal * 1e9:.1f} ns")
    first = [row for row in reads if abs(float(row["access_ns"]) * 1e-9 - access) < 1e-12]
    if not first:
        raise BenchError(f"no read starts on the wake edge at {access * 1e9:.1f} ns")
    capture, word = float(first[0]["time_ns"]) * 1e-9, int(first[0]["word"], 16)
    settled = access
    for bit in range(BITS):
        q = vector(waves, f"q_{bit}")
        if logic_level(value_at(times, q, capture - 6e-9), supply) != (word >> bit) & 1:
            return None
        edges = crossings(times, q, half, access, capture)
        if edges:
            settled = max(settled, edges[-1])
    return settled - falls[0]


def window_points(times, window):
    start, stop = float(window["time_ns"]) * 1e-9, float(window["access_ns"]) * 1e-9
    if not times[0] <= start < stop <= times[-1]:
        raise BenchError(f"the {window['kind']} window at {start * 1e9:.1f} ns lies outside the run")
    return [start] + [at for at in times if start < at < stop] + [stop]


def highest(waves, window, names):
    """Highest level of any of the named vectors over the window, in V."""
    times = vector(waves, "time")
    points = window_points(times, window)
    return max(value_at(times, vector(waves, name), at) for name in names for at in points)


def highest_q(waves, window):
    return highest(waves, window, [f"q_{bit}" for bit in range(BITS)])


def read_energy(waves, window, supply):
    """Energy drawn from the macro's supply over the window, in J (i(VDD) is negative when it delivers)."""
    times, current = vector(waves, "time"), vector(waves, "i(vdd)")
    points = window_points(times, window)
    charge = 0.0
    for before, after in zip(points, points[1:]):
        charge += 0.5 * (value_at(times, current, before) + value_at(times, current, after)) * (after - before)
    return -charge * supply


def glitch(waves, window):
    """Height in V and width in s at half height of the highest pulse of any Q pin
    over the window, taken from the pin's level at the window's start."""
    times = vector(waves, "time")
    points = window_points(times, window)
    best = (0.0, 0.0)
    for bit in range(BITS):
        q = [value_at(times, vector(waves, f"q_{bit}"), at) for at in points]
        height = max(q) - q[0]
        if height <= best[0]:
            continue
        half = q[0] + height / 2
        width = 0.0
        for (t0, v0), (t1, v1) in zip(zip(points, q), zip(points[1:], q[1:])):
            if v0 >= half and v1 >= half:
                width += t1 - t0
            elif v0 >= half or v1 >= half:
                share = (half - v0) / (v1 - v0)
                cross = t0 + share * (t1 - t0)
                width += (cross - t0) if v0 >= half else (t1 - cross)
        best = (height, width)
    return best


def wake_supply(waves, window, supply):
    """Peak current from the supply in A, and the lowest VDD below its nominal level in V,
    from SLEEP falling to the first access edge."""
    times = vector(waves, "time")
    points = window_points(times, window)
    current = max(-value_at(times, vector(waves, "i(vdd)"), at) for at in points)
    droop = max(supply - value_at(times, vector(waves, "vdd"), at) for at in points)
    return current, droop


def rails_settle(waves, window, supply):
    """HDR_EN rising to the last moment at which VDDP is below 95% of VDD or VVSS above 5%
    of VDD, before the first access edge, in s. Rails not settled by that edge are an error."""
    times = vector(waves, "time")
    start, stop = float(window["time_ns"]) * 1e-9, float(window["access_ns"]) * 1e-9
    rises = crossings(times, vector(waves, "hdr_en"), supply / 2, start - 5e-9, stop)
    if not rises:
        raise BenchError(f"HDR_EN does not rise after {start * 1e9:.1f} ns")
    vddp, vvss = vector(waves, "vddp"), vector(waves, "vvss")
    if value_at(times, vddp, stop) < (1 - SETTLE_SHARE) * supply or value_at(times, vvss, stop) > SETTLE_SHARE * supply:
        raise BenchError(f"VDDP or VVSS has not settled by the access edge at {stop * 1e9:.1f} ns")
    last = crossings(times, vddp, (1 - SETTLE_SHARE) * supply, rises[0], stop)
    last += crossings(times, vvss, SETTLE_SHARE * supply, rises[0], stop)
    return (max(last) if last else rises[0]) - rises[0]


def settle_remaining(first, second, third):
    """Distance in V from the third of three equally spaced samples to the level that an
    exponential through all three approaches; infinite where they do not approach one."""
    step_before, step_after = second - first, third - second
    if abs(step_after) <= STEP_NOISE:
        return step_after
    if step_before == 0 or not 0 < step_after / step_before < 1:
        return math.inf
    ratio = step_after / step_before
    return step_after * ratio / (1 - ratio)


def last_crossing(times, values, levels, start, stop):
    """Last time in the span at which values cross any of the levels, or start."""
    found = [at for level in levels for at in crossings(times, values, level, start, stop)]
    return max(found, default=start)


def retention(waves, window):
    """Rail levels at the moment of wake after a sleep entered from an active macro.
    For a deep sleep also the VVSS distance from its extrapolated level and the time
    from entry to each rail's condition."""
    times = vector(waves, "time")
    wake, entry = float(window["time_ns"]) * 1e-9, float(window["access_ns"]) * 1e-9
    if not times[0] <= entry < wake <= times[-1]:
        raise BenchError(f"the retention window ending at {wake * 1e9:.1f} ns lies outside the run")
    vddp, vvss = vector(waves, "vddp"), vector(waves, "vvss")
    label = window.get("label") or ""
    if not label:
        raise BenchError("a retention row has no label")
    found = {f"vddp_{label}_mv": value_at(times, vddp, wake) * 1e3,
             f"vvss_{label}_mv": value_at(times, vvss, wake) * 1e3}
    if label == "deep":
        # The last sample is the last time point before the restart edge. The
        # step that lands on that edge after a sleep of 300 ms moved VVSS by
        # 13 uV at ss_cold, with VVSS flat to 1 uV over the 20 ms before it.
        last = max(at for at in times if at < wake)
        spacing = (wake - entry) / 4
        samples = [value_at(times, vvss, last - spacing * back) for back in (2, 1, 0)]
        remaining = settle_remaining(*samples)
        level = samples[2] + remaining
        collapsed = value_at(times, vddp, wake)
        found["vvss_unsettled_mv"] = abs(remaining) * 1e3
        if collapsed < VDDP_COLLAPSED <= value_at(times, vddp, entry):
            found["t_vddp_collapse_us"] = (last_crossing(times, vddp, [VDDP_COLLAPSED], entry, wake) - entry) * 1e6
        if abs(remaining) < VVSS_SETTLED:
            bounds = [level - VVSS_SETTLED, level + VVSS_SETTLED]
            found["t_vvss_settle_us"] = (last_crossing(times, vvss, bounds, entry, wake) - entry) * 1e6
    return found


def flop_changes(waves, window, supply):
    """State changes of the sequencer's flip-flops while CLK is stopped in a sleep entered
    from an active macro, from just after entry edge 2 to the edge on which CLK restarts."""
    times = vector(waves, "time")
    wake, entry = float(window["time_ns"]) * 1e-9, float(window["access_ns"]) * 1e-9
    if not times[0] <= entry + FLOP_SETTLE < wake <= times[-1]:
        raise BenchError(f"the retention window ending at {wake * 1e9:.1f} ns lies outside the run")
    return sum(len(crossings(times, vector(waves, name), supply / 2, entry + FLOP_SETTLE, wake)) for name in FLOPS)


def peak_current(waves, name, windows):
    """Largest magnitude of a device current over the windows, in A."""
    times, current = vector(waves, "time"), vector(waves, name)
    return max(abs(value_at(times, current, at)) for window in windows for at in window_points(times, window))


def retention_failures(results):
    """Reasons why the deep sleep did not reach the state that its wake must start from."""
    failures = []
    if "vddp_deep_mv" not in results:
        return failures
    if results["vddp_deep_mv"] >= VDDP_COLLAPSED * 1e3:
        failures.append(f"VDDP is {results['vddp_deep_mv']:.1f} mV at the wake from deep sleep")
    if results["vvss_unsettled_mv"] >= VVSS_SETTLED * 1e3:
        failures.append(f"VVSS is {results['vvss_unsettled_mv']:.1f} mV from its level at the wake from deep sleep")
    return failures


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------
def figures(folder, expected_path, supply):
    with open(expected_path) as source:
        rows = list(csv.DictReader(line for line in source if not line.startswith("#")))
    if not rows:
        raise BenchError(f"{expected_path} holds no rows")
    scenarios = sorted({row["scenario"] for row in rows}, key=int)
    results, errors = {}, 0
    asleep, wordlines, currents, droops, rails, glitches = [], [], [], [], [], []
    header, overlap, flips = [], [], 0
    for scenario in scenarios:
        waves = read_waveforms(os.path.join(folder, f"macro_{scenario}.txt"))
        mine = [row for row in rows if row["scenario"] == scenario]
        reads = [row for row in mine if row["kind"] == "read"]
        wrong = wrong_bits(waves, reads, supply)
        errors += wrong
        results[f"errors_{scenario}"] = wrong
        wakes = [row for row in mine if row["kind"] == "wake"]
        if wakes:
            seconds = wake_time(waves, wakes[0], reads, supply)
            if seconds is not None:
                results[f"t_wake_{scenario}_ns"] = seconds * 1e9
        for window in wakes:
            current, droop = wake_supply(waves, window, supply)
            currents.append(current)
            droops.append(droop)
            rails.append(rails_settle(waves, window, supply))
            header.append(peak_current(waves, HEADER, [window]))
            overlap.append(peak_current(waves, PULLDOWN, [window]))
        for window in (row for row in mine if row["kind"] == "asleep"):
            asleep.append(highest_q(waves, window))
            wordlines.append(highest(waves, window, WORDLINES))
        for window in (row for row in mine if row["kind"] == "energy"):
            results["read_energy_pj"] = read_energy(waves, window, supply) * 1e12
            results["i_pulldown_awake_pa"] = peak_current(waves, PULLDOWN, [window]) * 1e12
        for window in (row for row in mine if row["kind"] == "glitch"):
            glitches.append(glitch(waves, window))
        for window in (row for row in mine if row["kind"] == "retention"):
            results.update(retention(waves, window))
            flips += flop_changes(waves, window, supply)
    if not asleep:
        raise BenchError(f"{expected_path} has no asleep window")
    if not currents:
        raise BenchError(f"{expected_path} has no wake")
    if not any(row["kind"] == "retention" for row in rows):
        raise BenchError(f"{expected_path} has no sleep entered from an active macro")
    results["q_asleep_mv"] = max(asleep) * 1e3
    results["wl_asleep_mv"] = max(wordlines) * 1e3
    results["i_wake_peak_ma"] = max(currents) * 1e3
    results["vdd_droop_mv"] = max(droops) * 1e3
    results["t_rails_ns"] = max(rails) * 1e9
    results["i_header_peak_ma"] = max(header) * 1e3
    results["i_pulldown_overlap_ua"] = max(overlap) * 1e6
    results["flop_changes"] = flips
    if glitches:
        height, width = max(glitches)
        results["q_glitch_mv"] = height * 1e3
        results["q_glitch_ns"] = width * 1e9
    # A flip-flop that changes with CLK stopped counts as a wrong bit.
    results["errors"] = errors + flips
    if "t_wake_1_ns" in results:
        results["t_wake_ns"] = results["t_wake_1_ns"]
    return results


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = os.environ.get("SIGNOFF_DIR", ".")
    expected_path = argv[0] if argv else "benches/macro_expected.csv"
    try:
        supply = float(os.environ["SIGNOFF_VDD"])
        results = figures(folder, expected_path, supply)
    except (BenchError, KeyError, ValueError, OSError) as error:
        print(f"macro_check: {error}", file=sys.stderr)
        return 1
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    missing = [name for name in ("errors", "t_wake_ns", "read_energy_pj", "q_glitch_mv") if name not in results]
    if missing:
        print(f"macro_check: no {', '.join(missing)}: the first read after wake was wrong or a window is missing",
              file=sys.stderr)
        return 1
    failures = retention_failures(results)
    for failure in failures:
        print(f"macro_check: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
