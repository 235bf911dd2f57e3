#!/usr/bin/env python3
# ==============================================================================
# sweeps.py          Sweeps outside the locked corners, as tables
# ==============================================================================
"""Runs benches through `signoff sim` at conditions outside the locked corners
and writes one table of their figures, failed runs included.

    python3 scripts/sweeps.py sleep-curve doc/sleep_curve.csv
    python3 scripts/sweeps.py crossings doc/crossings.csv
    python3 scripts/sweeps.py hold-spread doc/hold_spread.csv
    python3 scripts/sweeps.py margin-curve doc/margin_curve.csv
"""

import argparse
import concurrent.futures
import csv
import datetime
import os
import re
import statistics
import subprocess
import sys
from dataclasses import dataclass, field

CONFIG = "signoff/becwell.toml"
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
ROW = re.compile(r"^row (\w+), ([^:]+):")
RUN = re.compile(r"^(\w+) [^:]*: (.*)$")
FIGURE_LIST = re.compile(r"^\w+=\S+(, \w+=\S+)*$")
MESSAGE = re.compile(r"^\w+: \S")
FIXED = ("conditions", "bench", "corner", "at_temp", "at_vdd", "status", "note")


class SweepError(Exception):
    pass


@dataclass
class Point:
    """One bench at one corner with some conditions changed."""
    label: str
    bench: str
    corner: str
    at: dict = field(default_factory=dict)
    figures: tuple = ()
    samples: int = 0


# ------------------------------------------------------------------------------
# Sweeps
# ------------------------------------------------------------------------------
SLEEP_PARTS = ("i_sleep_na", "i_array_na", "i_mr4_na", "i_nor_na", "i_sequencer_na", "i_switch_na",
               "i_pins_na", "vvss_mv", "vddp_mv", "drift_mv")


def sleep_curve():
    """Sleep current at 1.8 V over the temperature range at three process corners."""
    return [Point(f"{process} {temp} C", "sleep", corner, {"temp": temp, "vdd": 1.8}, SLEEP_PARTS)
            for process, corner in (("tt", "tt"), ("ss", "ss_cold"), ("ff", "ff_hot"))
            for temp in (0, 27, 37, 70)]


# Each crossing names the locked corner whose process it takes, then its own
# temperature and supply.
CROSSING_POINTS = (
    ("ss 70 C 1.62 V", "ss_cold", 70, 1.62),
    ("ff 0 C 1.62 V", "ff_hot", 0, 1.62),
    ("ff 0 C 1.98 V", "ff_hot", 0, 1.98),
    ("ff 70 C 1.62 V", "ff_hot", 70, 1.62),
    ("fs 0 C 1.98 V", "fs_hot", 0, 1.98),
    ("sf 70 C 1.62 V", "sf_cold", 70, 1.62),
)
CROSSING_BENCHES = {
    "column": ("errors", "t_access_ns", "read1_margin_mv", "trip_mv"),
    "hold": ("hnm_mv", "vvss_mv", "max_settle_move_mv", "max_ramp_move_mv"),
    "sleep": ("i_sleep_na", "drift_mv", "vvss_mv", "vddp_mv", "max_settle_move_mv"),
}
MACRO_FIGURES = ("errors", "errors_1", "errors_2", "t_wake_ns", "t_hdr_acc_ns", "t_rails_ns", "q_asleep_mv",
                 "wl_asleep_mv", "flop_changes", "max_ramp_step_ps", "max_settle_move_mv", "vvss_deep_mv",
                 "t_vvss_settle_us")


def crossings():
    points = []
    for label, corner, temp, vdd in CROSSING_POINTS:
        for bench, figures in (*CROSSING_BENCHES.items(), ("macro", MACRO_FIGURES)):
            points.append(Point(label, bench, corner, {"temp": temp, "vdd": vdd}, figures))
    return points


MARGIN_FIGURES = ("read1_margin_mv", "column_read1_margin_mv", "read1_error_mv", "read1_margin_512_mv",
                  "read1_margin_1024_mv", "trip_mv", "trip_sigma_mv", "sense_error_log10",
                  "retention_failure_log10")


def margin_curve():
    """The model bench, with its transistor column, over supply and temperature at three process corners."""
    return [Point(f"{process} {temp} C {vdd} V", "model", corner, {"temp": temp, "vdd": vdd}, MARGIN_FIGURES)
            for process, corner in (("tt", "tt"), ("ss", "ss_cold"), ("ff", "ff_hot"))
            for temp in (0, 27, 70)
            for vdd in (1.62, 1.8, 1.98)]


def hold_spread():
    """The hold bench with 100 mismatch samples at sf_cold, for the mean and sigma."""
    return [Point("sf_cold", "hold", "sf_cold", {}, ("hnm_mv",), samples=100)]


SWEEPS = {"sleep-curve": sleep_curve, "crossings": crossings, "hold-spread": hold_spread,
          "margin-curve": margin_curve}


# ------------------------------------------------------------------------------
# Reading a run
# ------------------------------------------------------------------------------
def read_figures(text, names):
    """{name: value} of the lines `name = number` for the names asked; the last one wins."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match and match[1] in names:
            try:
                found[match[1]] = float(match[2])
            except ValueError:
                raise SweepError(f"figure {match[1]} is not a number: {match[2]!r}") from None
    return found


def run_logs(folder, bench):
    """Text of every log of each run folder of the bench, one entry a run."""
    base = os.path.join(folder, "spec", bench)
    if not os.path.isdir(base):
        raise SweepError(f"{base} is missing: the bench did not run")
    texts = []
    for point in sorted(os.listdir(base)):
        parts = [os.path.join(base, point, name) for name in ("run.log", "post.log", "command.log")]
        parts = [path for path in parts if os.path.exists(path)]
        if not parts:
            raise SweepError(f"{os.path.join(base, point)} holds no log")
        texts.append("\n".join(open(path, errors="replace").read() for path in parts))
    if not texts:
        raise SweepError(f"{base} holds no run")
    return texts


def row_verdicts(text):
    """{row: status} from the lines that `signoff sim` prints for each row."""
    return {match[1]: match[2] for match in map(ROW.match, text.splitlines()) if match}


def post_messages(folder, bench):
    """Lines of the bench's own checks that are not figures, such as `macro_check: ...`, in order."""
    base = os.path.join(folder, "spec", bench)
    found = []
    for point in sorted(os.listdir(base)) if os.path.isdir(base) else []:
        for name in ("post.log", "command.log"):
            path = os.path.join(base, point, name)
            if os.path.exists(path):
                found += [line.strip() for line in open(path, errors="replace") if MESSAGE.match(line)]
    return list(dict.fromkeys(found))


def run_faults(text, bench):
    """What `signoff sim` gives as the cause of each failed run of the bench."""
    faults = []
    for match in map(RUN.match, text.splitlines()):
        if match and match[1] == bench and not FIGURE_LIST.match(match[2]):
            faults.append(match[2].strip())
    return list(dict.fromkeys(faults))


# ------------------------------------------------------------------------------
# Running
# ------------------------------------------------------------------------------
def command(point, out, cores):
    words = ["signoff", "sim", CONFIG, point.bench, "--corner", point.corner, "-j", str(cores), "--out", out,
             "--samples", str(point.samples)]
    for name, value in point.at.items():
        words += ["--at", f"{name}={value}"]
    return words


def run_point(point, folder, cores):
    """(status, figures, note): figures are single values, or mean and sigma over samples."""
    out = os.path.join(folder, re.sub(r"[^\w.+-]", "_", f"{point.label}_{point.bench}"))
    done = subprocess.run(command(point, out, cores), capture_output=True, text=True)
    printed = done.stdout + done.stderr
    os.makedirs(out, exist_ok=True)
    with open(os.path.join(out, "sim.txt"), "w") as record:
        record.write(printed)
    return summarise(point, out, printed, done.returncode)


def summarise(point, out, printed, returncode):
    try:
        runs = [read_figures(text, point.figures) for text in run_logs(out, point.bench)]
    except SweepError as error:
        causes = run_faults(printed, point.bench)
        return "failed", {}, "; ".join([*causes, str(error)])
    verdicts = row_verdicts(printed)
    missed = sorted(name for name, status in verdicts.items() if status.startswith("missed"))
    absent = sorted({name for name in point.figures for run in runs if name not in run})
    if len(runs) == 1:
        figures = runs[0]
    else:
        figures = {}
        for name in point.figures:
            values = [run[name] for run in runs if name in run]
            if len(values) >= 2:
                figures[f"{name}_mean"] = statistics.mean(values)
                figures[f"{name}_sigma"] = statistics.stdev(values)
                figures[f"{name}_min"] = min(values)
        figures["samples"] = len(runs)
    if returncode and not missed:
        causes = post_messages(out, point.bench) or run_faults(printed, point.bench) or [f"signoff sim exited {returncode}"]
        return "failed", figures, "; ".join(causes + ([f"no {', '.join(absent)}"] if absent else []))
    note = "; ".join(filter(None, [f"missed {', '.join(missed)}" if missed else "",
                                   f"no {', '.join(absent)}" if absent else ""]))
    return ("missed" if missed or absent else "met"), figures, note


# ------------------------------------------------------------------------------
# Table
# ------------------------------------------------------------------------------
def read_table(path):
    """Rows of a table that write_table made, as dictionaries of text."""
    with open(path) as table:
        return list(csv.DictReader(line for line in table if not line.startswith("#")))


def write_table(path, sweep, rows, kept=()):
    """The runs as rows, after any rows kept from an earlier run of the same table."""
    names = list(dict.fromkeys([*(key for row in kept for key in row if key not in FIXED),
                                *(name for _, _, figures, _ in rows for name in figures)]))
    with open(path, "w", newline="") as table:
        table.write(f"# {os.path.basename(path)}: generated by scripts/sweeps.py {sweep} on "
                    f"{datetime.date.today().isoformat()}; schematic netlists except where signoff/becwell.toml "
                    f"gives a layout; do not edit\n")
        writer = csv.writer(table)
        writer.writerow(["conditions", "bench", "corner", *[f"at_{name}" for name in ("temp", "vdd")],
                         "status", *names, "note"])
        for row in kept:
            writer.writerow([row["conditions"], row["bench"], row["corner"], row["at_temp"], row["at_vdd"],
                             row["status"], *[row.get(name, "") for name in names], row["note"]])
        for point, status, figures, note in rows:
            writer.writerow([point.label, point.bench, point.corner, point.at.get("temp", ""), point.at.get("vdd", ""),
                             status, *[f"{figures[name]:.6g}" if name in figures else "" for name in names], note])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("sweep", choices=sorted(SWEEPS))
    parser.add_argument("table")
    parser.add_argument("--work", default="build/sweeps")
    parser.add_argument("-j", "--cores", type=int, default=4)
    parser.add_argument("--only", help="run this bench alone and rewrite its rows of an existing table")
    args = parser.parse_args(argv)
    folder = os.path.join(args.work, args.sweep)
    points = SWEEPS[args.sweep]()
    kept = []
    if args.only:
        kept = [row for row in read_table(args.table) if row["bench"] != args.only]
        points = [point for point in points if point.bench == args.only]
        if not points:
            raise SystemExit(f"sweeps: no {args.only} run in {args.sweep}")

    # One simulation a worker, except a sampled point, which takes every core.
    workers = 1 if any(point.samples for point in points) else args.cores
    cores = args.cores if workers == 1 else 1
    with concurrent.futures.ThreadPoolExecutor(workers) as pool:
        results = list(pool.map(lambda point: run_point(point, folder, cores), points))
    rows = []
    for point, (status, figures, note) in zip(points, results):
        print(f"{point.label:16} {point.bench:8} {status:7} "
              + " ".join(f"{name}={value:.4g}" for name, value in figures.items()) + (f"  ({note})" if note else ""))
        rows.append((point, status, figures, note))
    write_table(args.table, args.sweep, rows, kept)
    failed = [point for point, status, _, _ in rows if status == "failed"]
    print(f"{len(rows) - len(failed)} ran, {len(failed)} failed; table in {args.table}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
