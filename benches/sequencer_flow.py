#!/usr/bin/env python3
# ==============================================================================
# sequencer_flow.py          Sequencer routed by the stock OpenROAD flow
# ==============================================================================
"""Runs the stock ORFS flow on rtl/sequencer.sv in $SIGNOFF_DIR, times the
routed design alone at the slow and at the fast corner, runs the sequencer's
gate-level benches on the routed netlist, and prints the worst slack of each
corner and the violations of the final route and of those benches."""

import math
import os
import re
import shutil
import subprocess
import sys
import time

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import sequencer_sim  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
FLOW_DIR = os.path.join(ROOT, "flow", "sequencer")
CONFIG = os.path.join(FLOW_DIR, "config.mk")
SDC = os.path.join(FLOW_DIR, "constraint.sdc")
DESIGN = "sequencer"
PLATFORM = "sky130hd"
NUM_CORES = 2

# The same Liberty as SLOW_LIB_FILES and FAST_LIB_FILES in the flow's config.mk
LIBERTY = {
    "slow": "sky130_fd_sc_hd__ss_100C_1v60.lib",
    "fast": "sky130_fd_sc_hd__ff_n40C_1v95.lib",
}
EARLY_DERATE = 0.95
LATE_DERATE  = 1.05

NUMBER = r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?"


class FlowError(RuntimeError):
    """The flow or its timing gave no figure that can be trusted."""


# ------------------------------------------------------------------------------
# Report parsing
# ------------------------------------------------------------------------------
def require(path):
    if not os.path.isfile(path):
        raise FlowError(f"{path} is missing")
    return path


def read(path):
    with open(require(path), errors="replace") as report:
        return report.read()


def one_number(text, pattern, what):
    """The number of the one line that matches pattern, whose group 1 is the number."""
    found = re.findall(pattern, text, re.M)
    if len(found) != 1:
        raise FlowError(f"{len(found)} lines give {what}, not 1")
    word = found[0].strip()
    if not re.fullmatch(NUMBER, word):
        raise FlowError(f"{what} is '{word}', not a number")
    value = float(word)
    if not math.isfinite(value):
        raise FlowError(f"{what} is {word}")
    return value


def corner_slack(log):
    """(setup, hold) worst slack in ns from one corner's timing log. Setup
    includes recovery and path delays, hold includes removal."""
    begin, end = log.find("check_setup begin"), log.find("check_setup end")
    if begin < 0 or end < begin:
        raise FlowError("the timing log has no complete check_setup section")
    if findings := log[begin:end].splitlines()[1:]:
        raise FlowError(f"check_setup: {findings[0].strip()}")
    setup = one_number(log, r"^worst slack max (\S+)\s*$", "the setup slack")
    hold = one_number(log, r"^worst slack min (\S+)\s*$", "the hold slack")
    return setup, hold


def sleep_checks(log, checks):
    """Slack in ns of SLEEP for each check, from the one endpoint that the
    check's report in one corner's timing log lists."""
    found = []
    for check in checks:
        begin, end = log.find(f"sleep_{check} begin"), log.find(f"sleep_{check} end")
        if begin < 0 or end < begin:
            raise FlowError(f"the timing log has no complete sleep_{check} section")
        rows = re.findall(rf"^\S+ \(\w+\)\s+{NUMBER}\s+{NUMBER}\s+({NUMBER}) \((?:MET|VIOLATED)\)\s*$",
                          log[begin:end], re.M)
        if len(rows) != 1:
            raise FlowError(f"{len(rows)} endpoints give the SLEEP {check} slack, not 1")
        found.append(float(rows[0]))
    return tuple(found)


def sleep_slack(log):
    """(setup, hold) slack in ns of SLEEP into the flip-flops' data pins."""
    return sleep_checks(log, ("setup", "hold"))


def sleep_async_slack(log):
    """(recovery, removal) slack in ns of SLEEP into the power flip-flop's
    set and clear."""
    return sleep_checks(log, ("recovery", "removal"))


def last_count(log, pattern, what):
    found = re.findall(pattern, log, re.M)
    if not found:
        raise FlowError(f"the route log gives no {what}")
    return int(found[-1])


def route_violations(route_log, drc_report, antenna_report):
    """(routing DRC violations, antenna net violations) of the final route. The
    last count in the log is the final one, and the DRC report must list
    exactly that many."""
    drc = last_count(route_log, r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.\s*$", "DRC count")
    antenna = last_count(route_log, r"^\[INFO ANT-0002\] Found (\d+) net violations\.\s*$", "antenna count")
    listed = len(re.findall(r"^violation type:", drc_report, re.M))
    if listed != drc:
        raise FlowError(f"the route log counts {drc} DRC violations and its report lists {listed}")
    if (antenna == 0) != (antenna_report.strip() == ""):
        raise FlowError(f"the route log counts {antenna} antenna violations and its report disagrees")
    return drc, antenna


def figures(slack, drc, antenna, gates, sleep=None, sleep_async=None):
    """The printed figures, from {corner: (setup, hold)}, the two violation
    counts, the gate-level figures of the routed netlist and, when given,
    {corner: (setup, hold)} and {corner: (recovery, removal)} of SLEEP alone."""
    found = {}
    for corner in LIBERTY:
        setup, hold = slack[corner]
        found[f"setup_slack_{corner}_ns"] = setup
        found[f"hold_slack_{corner}_ns"] = hold
    for corner in sleep or {}:
        setup, hold = sleep[corner]
        found[f"sleep_setup_slack_{corner}_ns"] = setup
        found[f"sleep_hold_slack_{corner}_ns"] = hold
    for corner in sleep_async or {}:
        recovery, removal = sleep_async[corner]
        found[f"sleep_recovery_slack_{corner}_ns"] = recovery
        found[f"sleep_removal_slack_{corner}_ns"] = removal
    found["drc_violations"] = drc
    found["antenna_violations"] = antenna
    found["routed_flip_flops"] = gates["flip_flops"]
    found["routed_upsets"] = gates["upsets"]
    found["routed_failures"] = gates["failures"]
    for corner in LIBERTY:
        found[f"slack_{corner}_ns"] = min(slack[corner])

    # The routed netlist's bench failures, a flip-flop count other than the
    # RTL's included, count as violations because no other bench sees that
    # netlist.
    found["violations"] = drc + antenna + gates["failures"]
    return found


# ------------------------------------------------------------------------------
# Timing session
# ------------------------------------------------------------------------------
def timing_script(odb, liberty, spef):
    return f"""read_db {odb}
read_liberty {liberty}
read_sdc {SDC}
set_propagated_clock [all_clocks]
set_timing_derate -early {EARLY_DERATE}
set_timing_derate -late {LATE_DERATE}
read_spef {spef}

puts "check_setup begin"
check_setup -verbose
puts "check_setup end"

report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_checks -path_delay min_max -group_path_count 3 -digits 4
""" + "".join(sleep_report(*check) for check in SLEEP_CHECKS)


# SLEEP's own checks: as data of the step register, and as the power
# flip-flop's asynchronous set.
SLEEP_CHECKS = (("setup", "clk", "max"), ("hold", "clk", "min"),
                ("recovery", "asynchronous", "max"), ("removal", "asynchronous", "min"))


def sleep_report(check, group, delay):
    return (f'\nputs "sleep_{check} begin"\n'
            f"report_checks -from [get_ports sleep] -path_group {group} -path_delay {delay} -format end -digits 4\n"
            f'puts "sleep_{check} end"\n')


def run_logged(command, folder, log_path, env=None):
    with open(log_path, "w") as log:
        try:
            done = subprocess.run(command, cwd=folder, env=env, stdout=log, stderr=subprocess.STDOUT)
        except OSError as error:
            raise FlowError(f"{command[0]} did not start: {error}")
    if done.returncode != 0:
        raise FlowError(f"{command[0]} exited with {done.returncode}; see {log_path}")
    return read(log_path)


# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------
def main():
    folder = os.environ.get("SIGNOFF_DIR")
    flow_home = os.environ.get("FLOW_HOME")
    if not folder or not flow_home:
        raise SystemExit("sequencer_flow.py: SIGNOFF_DIR and FLOW_HOME must be set; signoff runs this bench")
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    library = os.path.join(pdk_root, "sky130A", "libs.ref", "sky130_fd_sc_hd", "lib")

    work = os.path.join(folder, "orfs")
    shutil.rmtree(work, ignore_errors=True)
    os.makedirs(work)
    results = os.path.join(work, "results", PLATFORM, DESIGN, "base")
    reports = os.path.join(work, "reports", PLATFORM, DESIGN, "base")
    logs = os.path.join(work, "logs", PLATFORM, DESIGN, "base")

    env = dict(os.environ, PDK_ROOT=pdk_root, WORK_HOME=work, NUM_CORES=str(NUM_CORES))
    try:
        # Flow
        started = time.monotonic()
        run_logged(["make", "-f", os.path.join(flow_home, "Makefile"), f"DESIGN_CONFIG={CONFIG}",
                    f"WORK_HOME={work}", f"NUM_CORES={NUM_CORES}", "FLOW_VARIANT=base"],
                   work, os.path.join(folder, "flow.log"), env)
        flow_seconds = time.monotonic() - started
        started = time.monotonic()

        # Routing and antenna violations
        drc, antenna = route_violations(read(os.path.join(logs, "5_2_route.log")),
                                        read(os.path.join(reports, "5_route_drc.rpt")),
                                        read(os.path.join(reports, "drt_antennas.log")))

        # Each corner alone
        slack, sleep, sleep_async = {}, {}, {}
        odb = require(os.path.join(results, "6_final.odb"))
        spef = require(os.path.join(results, "6_final.spef"))
        for corner, name in LIBERTY.items():
            liberty = require(os.path.join(library, name))
            script = os.path.join(folder, f"timing_{corner}.tcl")
            with open(script, "w") as output:
                output.write(timing_script(odb, liberty, spef))
            log = run_logged(["openroad", "-no_init", "-no_splash", "-exit", script],
                             folder, os.path.join(folder, f"timing_{corner}.log"))
            slack[corner] = corner_slack(log)
            sleep[corner] = sleep_slack(log)
            sleep_async[corner] = sleep_async_slack(log)
        timing_seconds = time.monotonic() - started

        # Gate-level benches on the routed netlist
        started = time.monotonic()
        gates = sequencer_sim.gate_level(folder, require(os.path.join(results, "6_final.v")), "routed_netlist")
        bench_seconds = time.monotonic() - started
    except FlowError as error:
        raise SystemExit(f"sequencer_flow.py: {error}")
    except sequencer_sim.BenchError as error:
        raise SystemExit(f"sequencer_flow.py: routed netlist: {error}")

    for name, value in figures(slack, drc, antenna, gates, sleep, sleep_async).items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    print(f"sequencer_flow.py: flow {flow_seconds:.0f} s, timing {timing_seconds:.0f} s,"
          f" gate-level benches {bench_seconds:.0f} s")


if __name__ == "__main__":
    sys.exit(main())
