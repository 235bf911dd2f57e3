#!/usr/bin/env python3
# ==============================================================================
# macro_check.py          Errors, wake time and read energy of the macro bench
# ==============================================================================
"""Reads the waveforms that benches/macro.sp writes in its run folder and the
words that the host must capture (benches/macro_expected.csv), and prints the
bench's figures as `name = value`."""

import bisect
import csv
import os
import sys

BITS = 16
VALID_SHARE = 0.2
SCENARIOS = (1, 2)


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


def highest_q(waves, window):
    """Highest level of any Q pin over the window, in V."""
    times = vector(waves, "time")
    start, stop = float(window["time_ns"]) * 1e-9, float(window["access_ns"]) * 1e-9
    if not times[0] <= start < stop <= times[-1]:
        raise BenchError("an asleep window lies outside the run")
    points = [start] + [at for at in times if start < at < stop] + [stop]
    return max(value_at(times, vector(waves, f"q_{bit}"), at) for bit in range(BITS) for at in points)


def read_energy(waves, window, supply):
    """Energy drawn from the macro's supply over the window, in J (i(VDD) is negative when it delivers)."""
    times, current = vector(waves, "time"), vector(waves, "i(vdd)")
    start, stop = float(window["time_ns"]) * 1e-9, float(window["access_ns"]) * 1e-9
    if not times[0] <= start < stop <= times[-1]:
        raise BenchError("the energy window lies outside the run")
    points = [start] + [at for at in times if start < at < stop] + [stop]
    charge = 0.0
    for before, after in zip(points, points[1:]):
        charge += 0.5 * (value_at(times, current, before) + value_at(times, current, after)) * (after - before)
    return -charge * supply


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------
def figures(folder, expected_path, supply):
    with open(expected_path) as source:
        rows = list(csv.DictReader(line for line in source if not line.startswith("#")))
    if not rows:
        raise BenchError(f"{expected_path} holds no rows")
    results, errors, asleep = {}, 0, []
    for scenario in SCENARIOS:
        waves = read_waveforms(os.path.join(folder, f"macro_{scenario}.txt"))
        mine = [row for row in rows if row["scenario"] == str(scenario)]
        reads = [row for row in mine if row["kind"] == "read"]
        wrong = wrong_bits(waves, reads, supply)
        errors += wrong
        results[f"errors_{scenario}"] = wrong
        wakes = [row for row in mine if row["kind"] == "wake"]
        if wakes:
            seconds = wake_time(waves, wakes[0], reads, supply)
            if seconds is not None:
                results[f"t_wake_{scenario}_ns"] = seconds * 1e9
        for window in (row for row in mine if row["kind"] == "asleep"):
            asleep.append(highest_q(waves, window))
        for window in (row for row in mine if row["kind"] == "energy"):
            results["read_energy_pj"] = read_energy(waves, window, supply) * 1e12
    if not asleep:
        raise BenchError(f"{expected_path} has no asleep window")
    results["q_asleep_mv"] = max(asleep) * 1e3
    results["errors"] = errors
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
    missing = [name for name in ("errors", "t_wake_ns", "read_energy_pj") if name not in results]
    if missing:
        print(f"macro_check: no {', '.join(missing)}: the first read after wake was wrong or a window is missing",
              file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
