#!/usr/bin/env python3
# ==============================================================================
# make_cases.py          Waveform cases for the decoder bench's figures
# ==============================================================================
"""Writes the small waveform files beside it. The files are committed; rerun
this script after changing it."""

import os

HERE = os.path.dirname(os.path.abspath(__file__))
SUPPLY = 1.8
THRESHOLD = 0.9
STOP_NS = 260.0
EDGE_NS = 0.02
THRESHOLD_VECTOR = "@m.xrow126.xwn3.msky130_fd_pr__nfet_01v8[vth]"


def pulses(*spans):
    """Points of pulses whose edges cross the threshold at the given times (ns)."""
    points = [(0.0, 0.0)]
    for up, down in spans:
        points += [(up - EDGE_NS / 2, 0.0), (up + EDGE_NS / 2, SUPPLY),
                   (down - EDGE_NS / 2, SUPPLY), (down + EDGE_NS / 2, 0.0)]
    return points


def high_with_dips(*spans):
    """Points of a line held high but for dips that cross the threshold at the given times (ns)."""
    points = [(0.0, SUPPLY)]
    for down, up in spans:
        points += [(down - EDGE_NS / 2, SUPPLY), (down + EDGE_NS / 2, 0.0),
                   (up - EDGE_NS / 2, 0.0), (up + EDGE_NS / 2, SUPPLY)]
    return points


def level(points, at):
    if at <= points[0][0]:
        return points[0][1]
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if t0 <= at <= t1:
            return v0 + (v1 - v0) * (at - t0) / (t1 - t0)
    return points[-1][1]


def waves(enable_off=(130.4, 210.4), select_on=(131.2, 211.3), pb_dip=None,
          wwl_126=(), wwl_127=(), rwl_126=()):
    """Write of row 127, read of row 126, write of row 126 and read of row 127,
    with the old enable falling and the new select rising at the given times."""
    first_off, second_off = enable_off
    first_on, second_on = select_on
    signals = {
        "v(clk)": high_with_dips((30, 50), (70, 90), (110, 130), (150, 170), (190, 210), (230, 250)),
        "v(wlen_w_far)": pulses((110.1, first_off), (190.1, second_off)),
        "v(wlen_r_far)": pulses((150.1, 170.4), (230.1, 250.4)),
        "v(pa_6)": pulses((first_on, second_on - 0.1)),
        "v(pa_7)": pulses((90.4, first_on - 0.1), (second_on, STOP_NS - 1)),
        "v(pb_15)": high_with_dips(pb_dip) if pb_dip else [(0.0, SUPPLY)],
        "v(wwl_126)": pulses(*wwl_126, (190.3, 210.6)),
        "v(rwl_126)": pulses(*rwl_126, (150.3, 170.6)),
        "v(wwl_127)": pulses((110.3, 130.6), *wwl_127),
        "v(rwl_127)": pulses((230.3, 250.6)),
        THRESHOLD_VECTOR: [(0.0, THRESHOLD)],
    }
    times = sorted({0.0, STOP_NS} | {at for points in signals.values() for at, _ in points if at < STOP_NS})
    return times, signals


def write(case, times, signals, garble=None):
    folder = os.path.join(HERE, case)
    os.makedirs(folder, exist_ok=True)
    names = list(signals)
    with open(os.path.join(folder, "decoder.txt"), "w") as out:
        out.write(" ".join(["time"] + names) + "\n")
        for index, at in enumerate(times):
            row = [f"{at * 1e-9:.10e}"] + [f"{level(signals[name], at):.10e}" for name in names]
            if garble == index:
                row[3] = "nan?"
            out.write(" ".join(row) + "\n")


def main():
    write("good", *waves())
    write("swapped", *waves(select_on=(131.3, 211.2)))
    write("pb_later", *waves(pb_dip=(130.0, 131.6)))
    write("pa_later", *waves(pb_dip=(130.0, 130.9)))
    write("race", *waves(select_on=(130.1, 211.3), wwl_126=[(130.2, 130.65)]))
    write("pulses_short_first", *waves(wwl_126=[(130.0, 130.1), (130.2, 130.5)]))
    write("pulses_long_first", *waves(wwl_127=[(210.0, 210.3), (210.35, 210.45)]))
    write("read_race", *waves(rwl_126=[(130.3, 130.55)]))
    write("late_pulse", *waves(wwl_126=[(130.5, 131.0)]))
    write("no_fall", *waves(enable_off=(130.4, STOP_NS + 5)))
    write("not_written", *waves(enable_off=(124.0, 210.4)))

    times, signals = waves()
    del signals["v(pa_7)"]
    write("missing_vector", times, signals)
    write("garbled", *waves(), garble=5)


if __name__ == "__main__":
    main()
