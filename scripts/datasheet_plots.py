#!/usr/bin/env python3
# ==============================================================================
# datasheet_plots.py          Datasheet curves from the recorded sweeps
# ==============================================================================
"""Draws the datasheet's curves into doc/ from the sweep tables under doc/ and
from one run of the macro bench.

    python3 scripts/datasheet_plots.py --macro build/datasheet/macro/spec/macro/tt
"""

import argparse
import csv
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import macro_check  # noqa: E402

SIZE = (5.0, 3.4)
DPI = 110
PROCESSES = {"tt": "tab:blue", "ss": "tab:orange", "ff": "tab:red"}


class PlotError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------------
def read_table(path):
    if not os.path.exists(path):
        raise PlotError(f"{path} is missing: run its make target first")
    with open(path) as table:
        rows = list(csv.DictReader(line for line in table if not line.startswith("#")))
    if not rows:
        raise PlotError(f"{path} holds no rows")
    return rows


def number(row, name):
    try:
        return float(row[name])
    except (KeyError, ValueError):
        raise PlotError(f"{row.get('conditions', '?')}: no number for {name}") from None


def process_of(row):
    return row["conditions"].split()[0]


# ------------------------------------------------------------------------------
# Curves
# ------------------------------------------------------------------------------
def sleep_current(table, path):
    rows = [row for row in read_table(table) if row["status"] != "failed"]
    figure, axes = plt.subplots(figsize=SIZE)
    for process, colour in PROCESSES.items():
        mine = sorted((number(row, "at_temp"), number(row, "i_sleep_na")) for row in rows
                      if process_of(row) == process)
        if mine:
            axes.semilogy(*zip(*mine), "o-", color=colour, label=f"{process}, 1.8 V")
    axes.axhline(150, color="black", linestyle="--", linewidth=0.8, label="limit at 27 C")
    axes.set_xlabel("Temperature (C)")
    axes.set_ylabel("Sleep current (nA)")
    axes.set_title("Sleep current, every bit kept (bitcell extracted)")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=8)
    save(figure, path)


def margin_supply(table, path):
    rows = [row for row in read_table(table) if row["status"] != "failed" and row["read1_margin_mv"]]
    figure, axes = plt.subplots(figsize=SIZE)
    for process, colour in PROCESSES.items():
        for temp, style in ((0, ":"), (27, "-"), (70, "--")):
            mine = sorted((number(row, "at_vdd"), number(row, "read1_margin_mv"),
                           number(row, "column_read1_margin_mv")) for row in rows
                          if process_of(row) == process and number(row, "at_temp") == temp)
            if not mine:
                continue
            supply, model, column = zip(*mine)
            axes.plot(supply, model, style, color=colour, label=f"{process} {temp} C model")
            axes.plot(supply, column, "o", color=colour, markersize=3)
    axes.axhline(300, color="black", linewidth=0.8, linestyle="-.", label="limit")
    axes.set_xlabel("VDD (V)")
    axes.set_ylabel("Read-one margin at 10 ns (mV)")
    axes.set_title("Model (lines) against transistor column (dots)")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=6, ncol=3)
    save(figure, path)


def margin_cells(table, path):
    rows = [row for row in read_table(table) if row["status"] != "failed" and row["read1_margin_mv"]]
    figure, axes = plt.subplots(figsize=SIZE)
    for process, colour in PROCESSES.items():
        for temp, vdd in ((70, 1.62), (0, 1.62), (27, 1.8)):
            mine = [row for row in rows if process_of(row) == process and number(row, "at_temp") == temp
                    and number(row, "at_vdd") == vdd]
            if not mine:
                continue
            margins = [number(mine[0], name) for name in
                       ("read1_margin_mv", "read1_margin_512_mv", "read1_margin_1024_mv")]
            axes.plot((128, 512, 1024), margins, "o-", color=colour, alpha=0.4 + 0.2 * (temp == 70),
                      label=f"{process} {temp} C {vdd} V")
    axes.axhline(100, color="black", linewidth=0.8, linestyle="--", label="512-cell goal")
    axes.set_xscale("log", base=2)
    axes.set_xticks((128, 512, 1024), labels=("128", "512", "1024"))
    axes.set_xlabel("Cells per read bitline")
    axes.set_ylabel("Read-one margin at 10 ns (mV)")
    axes.set_title("Margin against bitline length (model)")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=6, ncol=2)
    save(figure, path)


def wake(folder, path):
    """SLEEP, VDDP, VVSS and Q[0] around the wake from deep sleep of the main run."""
    waves = macro_check.read_waveforms(os.path.join(folder, "macro_1.txt"))
    rows = read_table(os.path.join(ROOT, "benches", "macro_expected.csv"))
    first = [row for row in rows if row["scenario"] == "1" and row["kind"] == "wake"]
    if not first:
        raise PlotError("the macro bench's main run has no wake")
    start = float(first[0]["time_ns"]) - 20.0
    stop = start + 300.0
    times = macro_check.vector(waves, "time")
    span = [index for index, at in enumerate(times) if start * 1e-9 <= at <= stop * 1e-9]
    figure, axes = plt.subplots(figsize=SIZE)
    for name, colour in (("sleep", "black"), ("vddp", "tab:red"), ("vvss", "tab:green"), ("q_0", "tab:blue"),
                         ("clk", "0.7")):
        values = macro_check.vector(waves, name)
        axes.plot([times[index] * 1e9 - start for index in span], [values[index] for index in span],
                  color=colour, linewidth=1.6 if name != "clk" else 0.7, label=name.upper())
    axes.set_xlabel(f"Time from {start:.0f} ns (ns)")
    axes.set_ylabel("V")
    axes.set_title("Wake from deep sleep at 10 MHz, tt (bitcell extracted)")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=7, loc="center right")
    save(figure, path)


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    print(f"datasheet_plots: {path}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("--doc", default=os.path.join(ROOT, "doc"))
    parser.add_argument("--macro", help="run folder of the macro bench at tt")
    args = parser.parse_args(argv)
    try:
        sleep_current(os.path.join(args.doc, "sleep_curve.csv"), os.path.join(args.doc, "sleep_current.png"))
        margin_supply(os.path.join(args.doc, "margin_curve.csv"), os.path.join(args.doc, "margin_supply.png"))
        margin_cells(os.path.join(args.doc, "margin_curve.csv"), os.path.join(args.doc, "margin_cells.png"))
        if args.macro:
            wake(args.macro, os.path.join(args.doc, "wake.png"))
    except (PlotError, macro_check.BenchError, OSError) as error:
        print(f"datasheet_plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
