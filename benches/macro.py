#!/usr/bin/env python3
# ==============================================================================
# macro.py          Macro bench, one ngspice process a scenario
# ==============================================================================
"""Runs benches/macro.sp once for each of its two scenarios, one ngspice
process after the other, then prints the figures of benches/macro_check.py.
Started by signoff, which sets SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR and
SIGNOFF_VDD."""

import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import macro_check  # noqa: E402
from macro_parts import METHOD  # noqa: E402

DECK = os.path.join(ROOT, "benches", "macro.sp")
EXPECTED = os.path.join(ROOT, "benches", "macro_expected.csv")

# Scenario 1 is the main sequence. The print step of 1 ns is also the largest
# time step, and the pacer holds it far lower through every ramp. It solves
# with KLU, which over its first 420 ns at tt took the same 2436 time points
# and 9921 Newton iterations against 9923 of the default Sparse 1.3, in 195 s
# against 332 s. Scenario 2 leaves reset with SLEEP low and sleeps for 20 us
# and 300 ms. Outside the paced windows its step may grow to 10 ms while CLK
# is stopped, so it integrates with Gear, because the trapezoidal rule rings
# at such steps, and sets gmin as low as the sleep and hold benches, so that
# gmin adds no leakage of its own. It keeps Sparse 1.3: over its first 200 ns
# at tt (scratch runs side by side, with the earlier one-sine pacer), KLU took
# the same 2667 time points in 586 s against 383 s at this gmin, and was
# faster, 273 s, only at the default gmin of 1e-12 S. Each run's method is the
# one its pacer is set for (macro_parts.METHOD).
RUNS = {
    1: (("option klu", f"option method={METHOD[1]}"), "tran 1n $&stop_1"),
    2: (("option gmin=1e-16", f"option method={METHOD[2]}"), "tran 1n $&stop_2 0 10m"),
}


class BenchError(RuntimeError):
    """A run that gave no waveforms to judge."""


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------
def saved_vectors(template):
    """The vectors of the deck's .save card and its continuation lines, in order."""
    vectors, inside = [], False
    for line in template.splitlines():
        if line.lower().startswith(".save"):
            inside = True
            vectors += line.split()[1:]
        elif inside and line.startswith("+"):
            vectors += line[1:].split()
        elif inside and not line.startswith("*"):
            inside = False
    if not vectors:
        raise BenchError(f"{DECK} has no .save card")
    return vectors


def deck(template, includes, scenario):
    """The deck of one scenario: its title, the includes, the circuit with the
    scenario set, and a control block of that run alone."""
    if scenario not in RUNS:
        raise BenchError(f"no run for scenario {scenario}")
    title, _, body = template.partition("\n")
    body, count = re.subn(r"(?m)^\.param scenario\s*=.*$", f".param scenario  = {scenario}", body)
    if count != 1:
        raise BenchError(f"{DECK} sets the scenario {count} times, not once")
    body = re.sub(r'(?m)^\.include\s+"?([^"/\s][^"\s]*)"?\s*$',
                  lambda match: f'.include "{os.path.join(ROOT, "benches", match[1])}"', body)
    body, ends = re.subn(r"(?m)^\.end\s*$", "", body)
    if ends != 1:
        raise BenchError(f"{DECK} has {ends} .end cards, not one")

    options, analysis = RUNS[scenario]
    # Times are written to 15 digits: at 10 digits a step 300 ms into the
    # second run reads to the nearest 10 ps, so a 44.7 ps step read as 50 ps.
    control = [".control", "set wr_singlescale", "set wr_vecnames", "set numdgt=15", *options, analysis,
               f"wrdata macro_{scenario}.txt {' '.join(saved_vectors(template))}", ".endc", ".end"]
    return (title + "\n" + "".join(f'.include "{path}"\n' for path in includes) + body.rstrip() + "\n\n"
            + "\n".join(control) + "\n")


def log_errors(text):
    """The first ngspice error of a run's log, or None."""
    found = re.search(r"(?m)^\s*(?:Error|ERROR|Fatal).*$", text)
    return found[0].strip() if found else None


# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------
def main():
    try:
        header, netlist, folder = (os.environ[f"SIGNOFF_{name}"] for name in ("HEADER", "NETLIST", "DIR"))
    except KeyError as missing:
        raise SystemExit(f"macro.py: {missing} is not set; signoff runs this bench")
    with open(DECK) as source:
        template = source.read()

    # One process at a time, because each holds about 2 GB and CI runs the
    # five corners side by side.
    for scenario in RUNS:
        path = os.path.join(folder, f"macro_{scenario}.sp")
        log_path = os.path.join(folder, f"macro_{scenario}.log")
        try:
            text = deck(template, [header, netlist], scenario)
        except BenchError as error:
            raise SystemExit(f"macro.py: {error}")
        with open(path, "w") as output:
            output.write(text)
        with open(log_path, "w") as log:
            status = subprocess.run(["ngspice", "-b", path], cwd=folder, stdout=log,
                                    stderr=subprocess.STDOUT).returncode
        with open(log_path, errors="replace") as source:
            error = log_errors(source.read())
        if status != 0 or error:
            raise SystemExit(f"macro.py: run {scenario}: {error or f'ngspice exited with {status}'}; see {log_path}")
    return macro_check.main([EXPECTED])


if __name__ == "__main__":
    sys.exit(main())
