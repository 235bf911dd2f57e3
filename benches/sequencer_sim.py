#!/usr/bin/env python3
# ==============================================================================
# sequencer_sim.py          Sequencer bench and reset test in Icarus
# ==============================================================================
"""Compiles and runs benches/sequencer_tb.sv and benches/sequencer_reset_tb.sv
on rtl/sequencer.sv in SIGNOFF_DIR, and prints their figures as
`name = value`. Started by signoff from the project's root."""

import os
import re
import shutil
import subprocess

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
RTL = os.path.join(ROOT, "rtl", "sequencer.sv")

# Top, source and the figure that it prints
BENCHES = (
    ("sequencer_tb",       os.path.join(ROOT, "benches", "sequencer_tb.sv"),       "failures"),
    ("sequencer_reset_tb", os.path.join(ROOT, "benches", "sequencer_reset_tb.sv"), "unknown_outputs"),
)

# The RTL carries no timescale and no delay, so it takes the bench's.
COMPILE = ["iverilog", "-g2012", "-Wall", "-Wno-timescale"]
RUN = ["vvp", "-n"]

# Icarus drops the unique qualifier of a case and says so. Every case of the
# sequencer has a default, so the message is accepted and any other line of
# the compile log fails the bench.
ACCEPTED = (r".*: vvp\.tgt sorry: Case unique/unique0 qualities are ignored\.",)

# The bench runs in about two seconds. The limit only stops a bench that never
# reaches $finish.
RUN_SECONDS = 300


class BenchError(RuntimeError):
    """A compile or run that gave no figure that can be trusted."""


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------
def count(log, name):
    """The count printed once as `name = N` in the log."""
    lines = re.findall(rf"(?m)^{name} = (.*?)\s*$", log)
    if not lines:
        raise BenchError(f"the run printed no {name}")
    if len(lines) > 1:
        raise BenchError(f"the run printed {name} {len(lines)} times")
    if not re.fullmatch(r"\d+", lines[0]):
        raise BenchError(f"{name} = '{lines[0]}' is not a count")
    return int(lines[0])


def compile_problem(log):
    """The first line of a compile log that is not accepted, or None."""
    for line in log.splitlines():
        if line.strip() and not any(re.fullmatch(pattern, line.strip()) for pattern in ACCEPTED):
            return line.strip()
    return None


def figure(log, name):
    """The bench's figure, from a log that reached $finish after checking something."""
    if errors := re.findall(r"(?m)^(?:ERROR|FATAL|Error|Fatal)\b.*$", log):
        raise BenchError(f"the run reported '{errors[0].strip()}'")
    if not re.search(r"\$finish called at", log):
        raise BenchError("the run ended before $finish")
    if count(log, "checks") == 0:
        raise BenchError("the run checked nothing")
    return count(log, name)


# ------------------------------------------------------------------------------
# Compile and run
# ------------------------------------------------------------------------------
def simulate(folder, top, sources):
    """Log of one bench, compiled and run in folder."""
    for tool in (COMPILE[0], RUN[0]):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not installed")

    image = os.path.join(folder, f"{top}.vvp")
    compile_log = os.path.join(folder, f"{top}.compile.log")
    with open(compile_log, "w") as log:
        done = subprocess.run(COMPILE + ["-s", top, "-o", image] + sources,
                              cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        raise BenchError(f"iverilog exited with {done.returncode}; see {compile_log}")
    with open(compile_log, errors="replace") as log:
        if problem := compile_problem(log.read()):
            raise BenchError(f"iverilog said '{problem}'")

    run_log = os.path.join(folder, f"{top}.log")
    try:
        with open(run_log, "w") as log:
            done = subprocess.run(RUN + [image], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                                  timeout=RUN_SECONDS)
    except subprocess.TimeoutExpired:
        raise BenchError(f"vvp ran past {RUN_SECONDS} s; see {run_log}")
    if done.returncode != 0:
        raise BenchError(f"vvp exited with {done.returncode}; see {run_log}")
    with open(run_log, errors="replace") as log:
        return log.read()


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise SystemExit("sequencer_sim.py: SIGNOFF_DIR is not set; signoff runs this bench")

    found = {}
    for top, source, name in BENCHES:
        try:
            found[name] = figure(simulate(folder, top, [source, RTL]), name)
        except BenchError as error:
            raise SystemExit(f"sequencer_sim.py: {top}: {error}")
    for name, value in found.items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    main()
