#!/usr/bin/env python3
# ==============================================================================
# make_cases.py          Waveform cases for the macro bench's measurements
# ==============================================================================
"""Writes the small waveform files beside it. The files are committed; rerun
this script after changing it."""

import os

HERE = os.path.dirname(os.path.abspath(__file__))
TIMES_NS = [0, 10, 11, 20, 40, 41, 55, 56, 60, 61, 90, 100]
SUPPLY = 1.8


def step(rise_ns, times=TIMES_NS):
    """0 V until rise_ns, the supply one nanosecond later."""
    return [0.0 if at <= rise_ns else SUPPLY for at in times]


def write(folder, name, columns):
    os.makedirs(os.path.join(HERE, folder), exist_ok=True)
    names = ["time"] + list(columns)
    with open(os.path.join(HERE, folder, name), "w") as output:
        output.write(" ".join(names) + "\n")
        for index, at in enumerate(TIMES_NS):
            values = [at * 1e-9] + [columns[key][index] for key in columns]
            output.write(" ".join(f"{value:.6e}" for value in values) + "\n")


def scenario(q_rises, captured, levels=None):
    """Q bits rising at the given times or held at fixed levels, host flops holding the
    captured word from 60 ns."""
    levels = levels or {}
    columns = {"v(clk)": [0.0] * len(TIMES_NS),
               "v(sleep)": [SUPPLY if at <= 10 else 0.0 for at in TIMES_NS],
               "i(vdd)": [-1e-3] * len(TIMES_NS)}
    for bit in range(16):
        if bit in q_rises:
            columns[f"v(q_{bit})"] = step(q_rises[bit])
        else:
            columns[f"v(q_{bit})"] = [levels.get(bit, 0.0)] * len(TIMES_NS)
    for bit in range(16):
        columns[f"v(qc_{bit})"] = step(60) if (captured >> bit) & 1 else [0.0] * len(TIMES_NS)
    return columns


def main():
    write("good", "macro_1.txt", scenario({0: 40, 1: 55}, 0x0003))
    write("good", "macro_2.txt", scenario({}, 0x0001))
    write("swapped", "macro_1.txt", scenario({0: 55, 1: 40}, 0x0003))
    write("swapped", "macro_2.txt", scenario({}, 0x0001))
    write("one_wrong", "macro_1.txt", scenario({0: 40}, 0x0001))
    write("one_wrong", "macro_2.txt", scenario({}, 0x0001))
    write("asleep_high_first", "macro_1.txt", scenario({0: 40, 1: 55}, 0x0003, {5: 0.7}))
    write("asleep_high_first", "macro_2.txt", scenario({}, 0x0001, {3: 0.3}))
    write("asleep_high_second", "macro_1.txt", scenario({0: 40, 1: 55}, 0x0003, {3: 0.3}))
    write("asleep_high_second", "macro_2.txt", scenario({}, 0x0001, {5: 0.7}))
    write("garbled", "macro_1.txt", scenario({0: 40, 1: 55}, 0x0003))
    write("garbled", "macro_2.txt", scenario({}, 0x0001))
    with open(os.path.join(HERE, "garbled", "macro_2.txt"), "a") as output:
        output.write("1.0e-07 0.0 nan?\n")


if __name__ == "__main__":
    main()
