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
PULLDOWN_GATE = "xpsw.pulldown_gate"
IDLE_LOW_ENABLES = ("we", "sae", "wlen_w", "wlen_r", "pch_b")
STORAGE = tuple(f"xcell_{row}_{bit}.{node}" for row in (127, 126) for bit in (0, 1) for node in ("q", "qb"))

# Step bounds of the run: the largest time step in a ramp window, and the
# largest move of a rail or storage node in one step while asleep.
RAMP_STEP_LIMIT = 50e-12
SETTLE_MOVE_LIMIT = 0.010

# Sleep entered from an active macro counts only once VDDP has collapsed and
# VVSS is close to its level.
VDDP_COLLAPSED = 0.050
VVSS_SETTLED = 0.010
# Smaller steps between the three VVSS samples are taken as simulator noise.
STEP_NOISE = 1e-5
# The sequencer's flip-flops settle within this time of the entry edge.
FLOP_SETTLE = 5e-9
# ACC_EN must rise within five periods at 25 MHz of HDR_EN in every wake.
HDR_TO_ACC_LIMIT = 200e-9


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


def rising(times, values, level, start, stop):
    """Times at which values rise through level between start and stop."""
    return [at for at in crossings(times, values, level, start, stop)
            if value_at(times, values, min(at + 1e-12, times[-1])) > level]


def falling(times, values, level, start, stop):
    """Times at which values fall through level between start and stop."""
    return [at for at in crossings(times, values, level, start, stop)
            if value_at(times, values, min(at + 1e-12, times[-1])) < level]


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
    rises = rising(times, vector(waves, "hdr_en"), supply / 2, start - 5e-9, stop)
    if not rises:
        raise BenchError(f"HDR_EN does not rise after {start * 1e9:.1f} ns")
    rises = rises[-1:]
    vddp, vvss = vector(waves, "vddp"), vector(waves, "vvss")
    if value_at(times, vddp, stop) < (1 - SETTLE_SHARE) * supply or value_at(times, vvss, stop) > SETTLE_SHARE * supply:
        raise BenchError(f"VDDP or VVSS has not settled by the access edge at {stop * 1e9:.1f} ns")
    last = crossings(times, vddp, (1 - SETTLE_SHARE) * supply, rises[0], stop)
    last += crossings(times, vvss, SETTLE_SHARE * supply, rises[0], stop)
    return (max(last) if last else rises[0]) - rises[0]


def window_span(times, window):
    start, stop = float(window["time_ns"]) * 1e-9, float(window["access_ns"]) * 1e-9
    if not times[0] <= start < stop <= times[-1]:
        raise BenchError(f"the {window['kind']} window at {start * 1e9:.1f} ns lies outside the run")
    return start, stop


def largest_step(waves, window):
    """Largest time step of the run inside the window, in s."""
    times = vector(waves, "time")
    start, stop = window_span(times, window)
    inside = [at for at in times if start <= at <= stop]
    if len(inside) < 2:
        raise BenchError(f"fewer than two time points in the window at {start * 1e9:.1f} ns")
    return max(after - before for before, after in zip(inside, inside[1:]))


def largest_move(waves, window, names):
    """Largest change of any named vector from one time point to the next inside the
    window, in V."""
    times = vector(waves, "time")
    start, stop = window_span(times, window)
    inside = [index for index, at in enumerate(times) if start <= at <= stop]
    if len(inside) < 2:
        raise BenchError(f"fewer than two time points in the window at {start * 1e9:.1f} ns")
    move = 0.0
    for name in names:
        values = vector(waves, name)
        move = max(move, max(abs(values[after] - values[before]) for before, after in zip(inside, inside[1:])))
    return move


def overlap_charge(waves, window):
    """Charge in C that flows through the header and the VDDP pull-down together over
    the window, taken as the integral of the smaller of their two currents."""
    times = vector(waves, "time")
    points = window_points(times, window)
    header, pulldown = vector(waves, HEADER), vector(waves, PULLDOWN)
    both = [min(abs(value_at(times, header, at)), abs(value_at(times, pulldown, at))) for at in points]
    return sum(0.5 * (first + second) * (after - before)
               for before, after, first, second in zip(points, points[1:], both, both[1:]))


def pulldown_turn_on(waves, window, supply):
    """HDR_EN falling to the VDDP pull-down's gate rising, both through half the supply,
    in s; None where the gate does not rise in the window."""
    times = vector(waves, "time")
    start, stop = window_span(times, window)
    falls = falling(times, vector(waves, "hdr_en"), supply / 2, start - 1e-9, stop)
    if not falls:
        raise BenchError(f"HDR_EN does not fall after {start * 1e9:.1f} ns")
    rises = rising(times, vector(waves, PULLDOWN_GATE), supply / 2, falls[0], stop)
    return rises[0] - falls[0] if rises else None


def enable_excursions(waves, window, supply):
    """Highest excursion of every periphery enable from its idle level, from SLEEP
    falling to the wake's access edge, in V: the level of those idle low, and VDDP
    less LAT once VDDP is within SETTLE_SHARE of the supply, since LAT follows VDDP
    through its own driver while VDDP ramps."""
    times = vector(waves, "time")
    start, stop = window_span(times, window)
    points = window_points(times, window)
    found = {name: max(value_at(times, vector(waves, name), at) for at in points) for name in IDLE_LOW_ENABLES}
    vddp, lat = vector(waves, "vddp"), vector(waves, "lat")
    settled = [at for at in points if value_at(times, vddp, at) >= (1 - SETTLE_SHARE) * supply]
    if not settled:
        raise BenchError(f"VDDP does not settle before the access edge at {stop * 1e9:.1f} ns")
    found["lat"] = max(value_at(times, vddp, at) - value_at(times, lat, at) for at in points if at >= settled[0])
    return found


def hdr_to_acc(waves, window, supply, limit):
    """HDR_EN rising near SLEEP's fall to ACC_EN rising after it, in s."""
    times = vector(waves, "time")
    start = float(window["time_ns"]) * 1e-9
    rises = rising(times, vector(waves, "hdr_en"), supply / 2, start - 5e-9, start + limit)
    if not rises:
        raise BenchError(f"HDR_EN does not rise after {start * 1e9:.1f} ns")
    enables = rising(times, vector(waves, "acc_en"), supply / 2, rises[-1], min(rises[-1] + limit, times[-1]))
    if not enables:
        raise BenchError(f"ACC_EN does not rise within {limit * 1e9:.0f} ns of HDR_EN at {rises[-1] * 1e9:.1f} ns")
    return enables[0] - rises[-1]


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


def step_failures(results):
    """Reasons why the run's time steps break the bounds that its ramps need."""
    failures = []
    if results["max_ramp_step_ps"] > RAMP_STEP_LIMIT * 1e12:
        failures.append(f"a time step of {results['max_ramp_step_ps']:.1f} ps inside a ramp window")
    if results.get("max_settle_move_mv", 0.0) > SETTLE_MOVE_LIMIT * 1e3:
        failures.append(f"a rail or storage node moved {results['max_settle_move_mv']:.1f} mV in one step asleep")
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
    header, pulldown, flips = [], [], 0
    ramp_steps, settle_moves, overlaps, turn_on, to_access = [], [], {"on": [], "off": []}, [], []
    excursions = {}
    for scenario in scenarios:
        waves = read_waveforms(os.path.join(folder, f"macro_{scenario}.txt"))
        times = vector(waves, "time")
        mine = [row for row in rows if row["scenario"] == scenario]
        reads = [row for row in mine if row["kind"] == "read"]
        wrong = wrong_bits(waves, reads, supply)
        errors += wrong
        results[f"errors_{scenario}"] = wrong
        wakes = [row for row in mine if row["kind"] == "wake"]
        ramps = [row for row in mine if row["kind"] == "ramp"]
        # The wake time counts where a read starts on the wake edge.
        if wakes and any(row["access_ns"] == wakes[0]["access_ns"] for row in reads):
            seconds = wake_time(waves, wakes[0], reads, supply)
            if seconds is not None:
                results[f"t_wake_{scenario}_ns"] = seconds * 1e9
        for number, window in enumerate(wakes, start=1):
            current, droop = wake_supply(waves, window, supply)
            currents.append(current)
            droops.append(droop)
            rails.append(rails_settle(waves, window, supply))
            header.append(peak_current(waves, HEADER, [window]))
            pulldown.append(peak_current(waves, PULLDOWN, [window]))
            seconds = hdr_to_acc(waves, window, supply, HDR_TO_ACC_LIMIT)
            results[f"t_hdr_acc_{scenario}_{number}_ns"] = seconds * 1e9
            to_access.append(seconds)
            start = float(window["time_ns"]) * 1e-9
            if not any(abs(float(row["time_ns"]) * 1e-9 - start) < 2e-9 for row in ramps):
                raise BenchError(f"the wake at {start * 1e9:.1f} ns has no ramp window")
            for name, level in enable_excursions(waves, window, supply).items():
                excursions[name] = max(excursions.get(name, level), level)
        for window in ramps:
            ramp_steps.append(largest_step(waves, window))
            edges = window["label"].split("_")
            if not edges or any(edge not in ("on", "off") for edge in edges):
                raise BenchError(f"ramp window at {window['time_ns']} ns has no switch edge label")
            overlaps[edges[0]].append(overlap_charge(waves, window))
            if window["label"] == "off":
                seconds = pulldown_turn_on(waves, window, supply)
                if seconds is None:
                    raise BenchError(f"the VDDP pull-down does not turn on after {window['time_ns']} ns")
                turn_on.append(seconds)
        for window in (row for row in mine if row["kind"] == "settle"):
            settle_moves.append(largest_move(waves, window, ["vddp", "vvss", *STORAGE]))
        for window in (row for row in mine if row["kind"] == "pulse"):
            points = window_points(times, window)
            results["hdr_en_pulse_min_mv"] = min(value_at(times, vector(waves, "hdr_en"), at) for at in points) * 1e3
            vddp = vector(waves, "vddp")
            before = value_at(times, vddp, points[0])
            results["vddp_pulse_dip_mv"] = max(before - value_at(times, vddp, at) for at in points) * 1e3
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
    if not ramp_steps:
        raise BenchError(f"{expected_path} has no ramp window")
    if not any(row["kind"] == "retention" for row in rows):
        raise BenchError(f"{expected_path} has no sleep entered from an active macro")
    results["q_asleep_mv"] = max(asleep) * 1e3
    results["wl_asleep_mv"] = max(wordlines) * 1e3
    results["i_wake_peak_ma"] = max(currents) * 1e3
    results["vdd_droop_mv"] = max(droops) * 1e3
    results["t_rails_ns"] = max(rails) * 1e9
    results["i_header_peak_ma"] = max(header) * 1e3
    results["i_pulldown_wake_peak_ua"] = max(pulldown) * 1e6
    results["t_hdr_acc_ns"] = min(to_access) * 1e9
    for edge, charges in overlaps.items():
        if charges:
            results[f"q_overlap_{'wake' if edge == 'on' else 'entry'}_fc"] = max(charges) * 1e15
    if turn_on:
        results["t_pulldown_on_ns"] = max(turn_on) * 1e9
    for name, level in excursions.items():
        results[f"wake_{name}_mv"] = level * 1e3
    results["max_ramp_step_ps"] = max(ramp_steps) * 1e12
    if settle_moves:
        results["max_settle_move_mv"] = max(settle_moves) * 1e3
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
    failures = retention_failures(results) + step_failures(results)
    for failure in failures:
        print(f"macro_check: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
