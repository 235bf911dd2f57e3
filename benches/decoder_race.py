#!/usr/bin/env python3
# ==============================================================================
# decoder_race.py          Input-latch race figures of the decoder bench
# ==============================================================================
"""Reads the waveforms that benches/decoder.sp writes in its run folder and
prints the race margin of each row change, the worse of them, the threshold
used and the widest wordline pulse on the new row as `name = value`."""

import bisect
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import macro_check  # noqa: E402
from macro_check import BenchError, value_at, vector  # noqa: E402

DATA = "decoder.txt"
THRESHOLD = "@m.xrow126.xwn3.msky130_fd_pr__nfet_01v8[vth]"

# Row 126's WLEN_W device is on with no drain bias during the write of row 127.
THRESHOLD_AT = 120e-9

# Each row change starts in the low phase of the old access, 5 ns before the
# rising edge on which the host presents the new row.
ROW_CHANGES = (
    # name       start     old enable    new PA  new PB   new WWL    new RWL
    ("127_126", 125e-9, "wlen_w_far", "pa_6", "pb_15", "wwl_126", "rwl_126"),
    ("126_127", 205e-9, "wlen_w_far", "pa_7", "pb_15", "wwl_127", "rwl_127"),
)


# ------------------------------------------------------------------------------
# Waveforms
# ------------------------------------------------------------------------------
def read_waveforms(path):
    """The macro bench's reader, refusing a time column that does not increase."""
    columns = macro_check.read_waveforms(path)
    times = columns["time"]
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise BenchError(f"{path}: time does not increase")
    return columns


def crossing(times, values, level, start, rising):
    """First time after start at which values cross level in the given direction, or None."""
    first = bisect.bisect_left(times, start)
    for index in range(max(first, 1), len(times)):
        low, high = values[index - 1] - level, values[index] - level
        if (low < 0 <= high) if rising else (high < 0 <= low):
            share = low / (low - high)
            at = times[index - 1] + share * (times[index] - times[index - 1])
            if at >= start:
                return at
    return None


def widest_pulse(times, values, level, start, stop):
    """Width in s of the widest stretch above level that begins between start and
    stop; a stretch that is still above level at the end of the run ends there."""
    widest, begin = 0.0, start if value_at(times, values, start) >= level else None
    at = start
    while True:
        if begin is None:
            begin = crossing(times, values, level, at, rising=True)
            if begin is None or begin > stop:
                return widest
        end = crossing(times, values, level, begin, rising=False)
        if end is None:
            return max(widest, times[-1] - begin)
        widest = max(widest, end - begin)
        begin, at = None, end


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------
def row_change(waves, threshold, change):
    """(margin, WWL pulse, RWL pulse) in s for one row change."""
    name, start, enable_name, pa_name, pb_name, wwl_name, rwl_name = change
    times = vector(waves, "time")
    enable = vector(waves, enable_name)
    select = [min(pa, pb) for pa, pb in zip(vector(waves, pa_name), vector(waves, pb_name))]
    if value_at(times, enable, start) < threshold:
        raise BenchError(f"row change {name}: {enable_name} is not above threshold at {start * 1e9:.1f} ns")
    if value_at(times, select, start) >= threshold:
        raise BenchError(f"row change {name}: the new row is already selected at {start * 1e9:.1f} ns")
    enable_off = crossing(times, enable, threshold, start, rising=False)
    if enable_off is None:
        raise BenchError(f"row change {name}: {enable_name} never falls below threshold")
    select_on = crossing(times, select, threshold, start, rising=True)
    if select_on is None:
        raise BenchError(f"row change {name}: the new row is never selected")
    pulses = [widest_pulse(times, vector(waves, wordline), threshold, start, enable_off)
              for wordline in (wwl_name, rwl_name)]
    return select_on - enable_off, pulses[0], pulses[1]


def figures(folder):
    waves = read_waveforms(os.path.join(folder, DATA))
    threshold = value_at(vector(waves, "time"), vector(waves, THRESHOLD), THRESHOLD_AT)
    if not 0.1 < threshold < 1.2:
        raise BenchError(f"threshold of {threshold:.3f} V is not an nfet_01v8 threshold")
    results = {"threshold_mv": threshold * 1e3}
    margins, wwl_pulses, rwl_pulses = [], [], []
    for change in ROW_CHANGES:
        margin, wwl_pulse, rwl_pulse = row_change(waves, threshold, change)
        results[f"race_margin_{change[0]}_ns"] = margin * 1e9
        margins.append(margin)
        wwl_pulses.append(wwl_pulse)
        rwl_pulses.append(rwl_pulse)
    results["race_margin_ns"] = min(margins) * 1e9
    results["new_wwl_pulse_ns"] = max(wwl_pulses) * 1e9
    results["new_rwl_pulse_ns"] = max(rwl_pulses) * 1e9
    return results


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        results = figures(folder)
    except BenchError as error:
        print(f"decoder_race: {error}", file=sys.stderr)
        return 1
    for name, value in results.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
