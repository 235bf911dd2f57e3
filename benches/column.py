#!/usr/bin/env python3
# ==============================================================================
# column.py          Column bench on the extracted tile's wire loads
# ==============================================================================
"""Runs benches/column.sp with the bitline and wordline loads of the extracted
bitcell tile and prints the deck's figures. Started by signoff, which sets
SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR."""

import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import capacitance  # noqa: E402

DECK = os.path.join(ROOT, "benches", "column.sp")
TILE = "bitcell_tile"
FIGURES = ("errors", "t_access_ns", "read1_margin_mv", "trip_mv", "rbl1_mv", "trip_slope_mv_ns",
           "t_read1_ns", "t_read0_ns", "t_pch_b_rise_ns", "t_sae_rise_ns", "t_rwl_rise_ns",
           "t_write_ns", "t_precharge_ns")
# Background patterns, printed as NAME_a_UNIT and NAME_b_UNIT
PATTERNS = ("a", "b")
PER_PATTERN = ("read1_margin_mv", "trip_mv", "rbl1_mv", "t_read1_ns", "t_read0_ns", "t_precharge_ns")
SHARED = ("errors", "trip_slope_mv_ns", "t_pch_b_rise_ns", "t_sae_rise_ns", "t_rwl_rise_ns", "t_write_ns")
NUMBER = r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?"
# Halving the 1 mV/ns ramp moved the trip by 0.55 mV at ss, 0 C, 1.62 V. A
# faster ramp reads the trip low and the margin high.
SLOPE_LIMIT = 1.25


class BenchError(RuntimeError):
    """The run gave no figures that can be trusted."""


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------
def loads(netlist):
    """The .param lines of the wire loads, from the extracted tile in the netlist."""
    pairs = capacitance.pair_capacitance(netlist, TILE)
    per_cell = capacitance.column_slice(pairs, *capacitance.tile_size(netlist, TILE))
    return "".join(f".param {name} = {farads:.6g}\n" for name, farads in capacitance.scaled(per_cell).items())


def deck(template, includes):
    """The template with its title first and the includes just below it."""
    title, _, body = template.partition("\n")
    return title + "\n" + "".join(f'.include "{path}"\n' for path in includes) + body


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------
def printed(log, names):
    """{name: value} of the lines `name = number` that a run printed for the names
    asked. A failed measure, an ngspice error or a value that is not a number
    fails the run."""
    if failed := re.findall(r"(?im)^.*\bmeas\w*\s+\w+\s+(\w+).*failed!", log):
        raise BenchError(f"the measure {', '.join(failed)} failed")
    if errors := re.findall(r"(?m)^\s*(?:Error|ERROR|Fatal).*$", log):
        raise BenchError(f"ngspice: {errors[0].strip()}")
    found = {}
    for name, word in re.findall(r"(?m)^(\w+) = (.*)$", log):
        if name in names:
            if not re.fullmatch(NUMBER, word.strip()):
                raise BenchError(f"{name} = '{word.strip()}' is not a number")
            found[name] = float(word)
    return found


def pattern_name(name, pattern):
    """read1_margin_mv and "a" give read1_margin_a_mv."""
    stem, _, unit = name.rpartition("_")
    return f"{stem}_{pattern}_{unit}"


def figures(log):
    """{name: value} of the bench, the worst of the two background patterns where the
    deck prints one value a pattern. t_access_ns, the slower of the reads of 1 and 0,
    is left out where a bit was read wrong."""
    wanted = list(SHARED) + [pattern_name(name, pattern) for name in PER_PATTERN for pattern in PATTERNS]
    raw = printed(log, wanted)
    if missing := [name for name in wanted if name not in raw]:
        raise BenchError(f"the run printed no {', '.join(missing)}")
    if raw["trip_slope_mv_ns"] > SLOPE_LIMIT:
        raise BenchError(f"RBL slewed at {raw['trip_slope_mv_ns']:g} mV/ns through the trip, over {SLOPE_LIMIT:g}")

    for pattern in PATTERNS:
        if (precharge := raw[pattern_name("t_precharge_ns", pattern)]) <= 0:
            raise BenchError(f"RBL of pattern {pattern} reached 90% of VDDP {-precharge:g} ns before PCH_B fell")

    found = {name: raw[name] for name in SHARED}
    worst = min(PATTERNS, key=lambda pattern: raw[pattern_name("read1_margin_mv", pattern)])
    for name in ("read1_margin_mv", "trip_mv", "rbl1_mv"):
        found[name] = raw[pattern_name(name, worst)]
    for name in ("t_read1_ns", "t_read0_ns", "t_precharge_ns"):
        found[name] = max(raw[pattern_name(name, pattern)] for pattern in PATTERNS)
    if found["errors"] == 0:
        found["t_access_ns"] = max(found["t_read1_ns"], found["t_read0_ns"])
    return found


# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------
def main():
    try:
        header, netlist, folder = (os.environ[f"SIGNOFF_{name}"] for name in ("HEADER", "NETLIST", "DIR"))
    except KeyError as missing:
        raise SystemExit(f"column.py: {missing} is not set; signoff runs this bench")
    with open(netlist) as source:
        text = source.read()
    with open(DECK) as source:
        template = source.read()

    try:
        params = loads(text)
    except capacitance.NetlistError as error:
        raise SystemExit(f"column.py: {error}")
    load_path = os.path.join(folder, "column_loads.inc")
    with open(load_path, "w") as output:
        output.write(f"* Wire loads from the extracted {TILE}\n" + params)
    deck_path = os.path.join(folder, "column.sp")
    with open(deck_path, "w") as output:
        output.write(deck(template, [header, netlist, load_path]))

    log_path = os.path.join(folder, "column.log")
    with open(log_path, "w") as log:
        done = subprocess.run(["ngspice", "-b", deck_path], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    with open(log_path, errors="replace") as log:
        text = log.read()
    if done.returncode != 0:
        raise SystemExit(f"column.py: ngspice exited with {done.returncode}; see {log_path}")
    try:
        found = figures(text)
    except BenchError as error:
        raise SystemExit(f"column.py: {error}; see {log_path}")
    for name in FIGURES:
        if name in found:
            print(f"{name} = {found[name]:.6g}")


if __name__ == "__main__":
    main()
