#!/usr/bin/env python3
# ==============================================================================
# sequencer_sim.py          Sequencer bench and reset test in Icarus
# ==============================================================================
"""Compiles and runs the sequencer benches in SIGNOFF_DIR on rtl/sequencer.sv
and on the netlist that scripts/synth_sequencer.ys makes of it, and prints
their figures as `name = value`. Started by signoff from the project's root.
benches/sequencer_flow.py runs the same gate-level benches on the routed
netlist."""

import os
import re
import shutil
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
RTL = os.path.join(ROOT, "rtl", "sequencer.sv")

SYNTH_SCRIPT = os.path.join(ROOT, "scripts", "synth_sequencer.ys")
MAKEFILE = os.path.join(ROOT, "Makefile")
MAP_CELLS = os.path.join("build", "rtl", "map_cells.ys")

# The flow's platform configuration, whose DONT_USE_CELLS no netlist may hold
PLATFORM_CONFIG = os.path.join("platforms", "sky130hd", "config.mk")

# Top, source and the figure that it prints
BENCHES = (
    ("sequencer_tb",       os.path.join(ROOT, "benches", "sequencer_tb.sv"),       "failures"),
    ("sequencer_reset_tb", os.path.join(ROOT, "benches", "sequencer_reset_tb.sv"), "unknown_outputs"),
)
UPSET_BENCH = ("sequencer_upset_tb", os.path.join(ROOT, "benches", "sequencer_upset_tb.sv"), "failures")

# Benches run on every gate-level netlist
GATE_BENCHES = (BENCHES[0], UPSET_BENCH)

# RTL registers as the upset bench forces them, lowest code bit first
RTL_REGISTERS = ("reset_meta", "reset_n", "step", "ready", "acc_en", "clamp", "iso", "power_on")
RTL_WIDTHS    = {"step": 2}

# The RTL carries no timescale and no delay, so it takes the bench's.
COMPILE = ["iverilog", "-g2012", "-Wall", "-Wno-timescale"]
RUN = ["vvp", "-n"]

# The kit's own cell models, functional with one unit of clock-to-Q delay
CELL_MODELS = ("primitives.v", "sky130_fd_sc_hd.v")
GATE_DEFINES = ["-DFUNCTIONAL", "-DUNIT_DELAY=#1"]
CELL_PREFIX = "sky130_fd_sc_hd__"

# The RTL holds nine registers: two of the reset synchroniser, two of the
# step, four controls and the power flip-flop, which has an asynchronous set
# and clear. CLAMP takes the same next value and reset value as the step's
# high bit, so synthesis keeps one flip-flop for both.
FLIP_FLOPS = 8

STATE_INCLUDE = "sequencer_state.svh"

# Icarus drops the unique qualifier of a case and says so. Every case of the
# sequencer has a default, so the message is accepted and any other line of
# the compile log fails the bench.
#
# Icarus also warns that a force evaluates its right-hand side once. The upset
# bench forces a code that stays put until the release, so that is accepted too.
ACCEPTED = (
    r".*: vvp\.tgt sorry: Case unique/unique0 qualities are ignored\.",
    r"\./sequencer_state\.svh:\d+: vvp\.tgt sorry: procedural continuous assignments are not yet fully"
    r" supported\. The RHS of this assignment will only be evaluated once, at the time the assignment"
    r" statement is executed\.",
)

# The bench runs in about two seconds. The limit only stops a bench that never
# reaches $finish.
RUN_SECONDS = 300


class BenchError(RuntimeError):
    """A compile or run that gave no figure that can be trusted."""


class NetlistError(BenchError):
    """A gate-level netlist that cannot be read as cells and nets."""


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
# Gate-level netlist
# ------------------------------------------------------------------------------
IDENTIFIER = r"(?:\\\S+|[A-Za-z_][\w$]*)"
INSTANCE = re.compile(rf"^({IDENTIFIER})\s+({IDENTIFIER})\s*\((.*)\)$", re.S)
PIN = re.compile(r"\.(\w+)\s*\(\s*([^()]*?)\s*\)\s*(?:,|$)", re.S)
DECLARATION = re.compile(r"^(?:input|output|inout|wire)\b")


def statements(text):
    """Statements of the one module in a structural netlist, without comments."""
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"//[^\n]*", " ", text)
    body = re.findall(r"\bmodule\b(.*?)\bendmodule\b", text, re.S)
    if len(body) != 1:
        raise NetlistError(f"the netlist holds {len(body)} modules, not 1")
    if re.sub(r"\bmodule\b.*?\bendmodule\b", " ", text, flags=re.S).strip():
        raise NetlistError("the netlist holds text outside its module")
    parts = [part.strip() for part in body[0].split(";")]
    if parts[-1]:
        raise NetlistError(f"the netlist ends in an unfinished statement '{parts[-1][:60]}'")
    return parts[1:-1]


def instances(text):
    """{instance: (cell, {pin: net})} of every cell in a structural netlist."""
    found = {}
    for statement in statements(text):
        if DECLARATION.match(statement) or statement.startswith("assign "):
            continue
        match = INSTANCE.match(statement)
        if not match:
            raise NetlistError(f"unparsed statement '{statement[:60]}'")
        cell, name, pins = match.groups()
        if not cell.startswith(CELL_PREFIX):
            raise NetlistError(f"{name} is a {cell}, not a cell of the kit")
        connections = dict(PIN.findall(pins))
        if not connections or len(PIN.sub("", pins).strip()) > 0:
            raise NetlistError(f"unparsed pins of {name}: '{pins.strip()[:60]}'")
        if name in found:
            raise NetlistError(f"{name} is placed twice")
        found[name] = (cell, connections)
    if not found:
        raise NetlistError("the netlist holds no cell")
    return found


def cell_kind(cell):
    """'flip-flop', 'latch' or 'logic' for a kit cell name."""
    base = cell[len(CELL_PREFIX):]
    if re.match(r"s?e?df[a-z]*_\d+$", base):
        return "flip-flop"
    if re.match(r"(?:dl[xr]|s?dlclkp)[a-z]*_\d+$", base):
        return "latch"
    return "logic"


def flip_flops(netlist):
    """{instance: (D net, Q net)} of every flip-flop. A latch, a flip-flop without a D
    pin, or two flip-flops on one D net fail, because the upset bench could not
    load every code into them."""
    found = {}
    for name, (cell, pins) in netlist.items():
        kind = cell_kind(cell)
        if kind == "latch":
            raise NetlistError(f"{name} is a latch ({cell})")
        if kind != "flip-flop":
            continue
        if "D" not in pins:
            raise NetlistError(f"flip-flop {name} ({cell}) has no D pin")
        found[name] = (pins["D"], pins.get("Q", pins.get("Q_N", "")))
    nets = [d_net for d_net, _ in found.values()]
    if shared := sorted({net for net in nets if nets.count(net) > 1}):
        raise NetlistError(f"flip-flops share the D net {shared[0]}")
    return found


# The power switch enables, which may pass only buffers after their flip-flop
ENABLES = ("hdr_en", "ftr_en")
BUFFER = re.compile(r"(?:clk)?buf_\d+|bufbuf_\d+|clkdlybuf\w+_\d+|dlygate\w+_\d+|dlymetal\w+_\d+")
OUTPUT_PINS = ("X", "Y", "Q", "Q_N", "HI", "LO", "COUT", "SUM", "GCLK")


def enable_source(netlist, port):
    """The flip-flop that drives port through buffers alone, or a NetlistError
    that names what drives it instead."""
    drivers = {}
    for name, (cell, pins) in netlist.items():
        for pin in OUTPUT_PINS:
            if pin in pins:
                drivers.setdefault(pins[pin], []).append((name, cell, pin))
    net, seen = port, set()
    while True:
        found = drivers.get(net, [])
        if len(found) != 1:
            raise NetlistError(f"{port}: net {net} has {len(found)} drivers")
        name, cell, pin = found[0]
        base = cell[len(CELL_PREFIX):]
        if cell_kind(cell) == "flip-flop" and pin == "Q":
            return name
        if not BUFFER.fullmatch(base) or name in seen:
            raise NetlistError(f"{port}: {name} ({cell}) drives it after the flip-flop")
        seen.add(name)
        net = netlist[name][1].get("A", "")


def misplaced_cells(netlist, dont_use):
    """Sorted instances whose cell is on the don't-use list."""
    return sorted(name for name, (cell, _) in netlist.items() if cell in dont_use)


def dont_use_cells(flow_home=None):
    """DONT_USE_CELLS of the flow's sky130hd platform, as make reads it."""
    flow_home = flow_home or os.environ.get("FLOW_HOME")
    if not flow_home:
        raise BenchError("FLOW_HOME is not set")
    config = os.path.join(flow_home, PLATFORM_CONFIG)
    if not os.path.isfile(config):
        raise BenchError(f"{config} is missing")
    done = subprocess.run(["make", "-s", "--no-print-directory", "-f", config,
                           "--eval", "dont_use: ; @echo $(DONT_USE_CELLS)", "dont_use"],
                          capture_output=True, text=True)
    if done.returncode != 0:
        raise BenchError(f"make could not read {config}: {done.stderr.strip()[:200]}")
    cells = done.stdout.split()
    if not cells:
        raise BenchError(f"{config} gives no DONT_USE_CELLS")
    if bad := [cell for cell in cells if not cell.startswith(CELL_PREFIX)]:
        raise BenchError(f"{config} gives '{bad[0]}' as a don't-use cell")
    return set(cells)


def read_netlist(path):
    if not os.path.isfile(path):
        raise NetlistError(f"{path} is missing")
    with open(path, errors="replace") as netlist:
        return instances(netlist.read())


def reference(name):
    """A hierarchical name for an instance of the design under test."""
    return f"dut.{name} " if name.startswith("\\") else f"dut.{name}"


def gate_state_include(flops):
    """Upset tasks that load a code into the flip-flops' D nets across one
    rising edge. The nets are forced, so every gate that they feed sees the
    code for that edge as well."""
    names = sorted(flops)
    # Highest code bit first, as the bench prints a code
    shown = " ".join((flops[name][1] or name).lstrip("\\").strip() for name in reversed(names))
    lines = [f"localparam int STATE_BITS = {len(names)};",
             f'localparam string STATE_NAMES = "{shown}";',
             "logic [STATE_BITS-1:0] upset_code;",
             "",
             "task load_state(input logic [STATE_BITS-1:0] code);",
             "    upset_code = code;"]
    lines += [f"    force {reference(name)}.D = upset_code[{bit}];" for bit, name in enumerate(names)]
    lines += ["    @(posedge clk);", "    #(LOAD_HOLD);"]
    lines += [f"    release {reference(name)}.D;" for name in names]
    lines += ["endtask", ""]
    return "\n".join(lines)


def rtl_state_include():
    """Upset tasks that force the RTL's registers just after one rising edge.
    A released variable keeps its forced value until the next edge."""
    bits, targets, low = [], [], 0
    for register in RTL_REGISTERS:
        width = RTL_WIDTHS.get(register, 1)
        high = low + width - 1
        targets.append((register, f"upset_code[{high}:{low}]" if width > 1 else f"upset_code[{low}]"))
        bits += [register if width == 1 else f"{register}[{bit}]" for bit in range(width)]
        low = high + 1
    lines = [f"localparam int STATE_BITS = {low};",
             f'localparam string STATE_NAMES = "{" ".join(reversed(bits))}";',
             "logic [STATE_BITS-1:0] upset_code;",
             "",
             "task load_state(input logic [STATE_BITS-1:0] code);",
             "    upset_code = code;",
             "    @(posedge clk);",
             "    #(LOAD_HOLD);"]
    lines += [f"    force dut.{register} = {value};" for register, value in targets]
    lines += [f"    release dut.{register};" for register, _ in targets]
    lines += ["endtask", ""]
    return "\n".join(lines)


def gate_level(folder, netlist_path, label, dont_use=()):
    """Figures of the gate-level benches on one netlist, run in folder/label.
    Every instance of a cell in dont_use counts as a failure."""
    netlist = read_netlist(netlist_path)
    flops = flip_flops(netlist)
    work = os.path.join(folder, label)
    os.makedirs(work, exist_ok=True)
    with open(os.path.join(work, STATE_INCLUDE), "w") as include:
        include.write(gate_state_include(flops))

    library = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.ref", "sky130_fd_sc_hd", "verilog")
    models = [os.path.join(library, name) for name in CELL_MODELS]
    found = {"flip_flops": len(flops), "failures": abs(len(flops) - FLIP_FLOPS)}
    if len(flops) != FLIP_FLOPS:
        print(f"FAIL {label}: {len(flops)} flip-flops, the RTL needs {FLIP_FLOPS}", file=sys.stderr)
    for port in ENABLES:
        try:
            enable_source(netlist, port)
        except NetlistError as error:
            found["failures"] += 1
            print(f"FAIL {label}: {error}", file=sys.stderr)
    found["dont_use_cells"] = len(misplaced_cells(netlist, dont_use))
    found["failures"] += found["dont_use_cells"]
    for name in misplaced_cells(netlist, dont_use):
        print(f"FAIL {label}: {name} is a {netlist[name][0]}, which the flow may not use", file=sys.stderr)
    for top, source, name in GATE_BENCHES:
        log = simulate(work, top, models + [os.path.abspath(netlist_path), source], GATE_DEFINES)
        found["failures"] += figure(log, name)
        if top == UPSET_BENCH[0]:
            found["upsets"] = count(log, "upsets")
    return found


def synthesise(folder):
    """The Yosys netlist of scripts/synth_sequencer.ys, run in folder/yosys
    with the same relative paths as `make rtl`, which also writes its
    mapping commands there."""
    for tool in ("yosys", "make"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not installed")
    work = os.path.join(folder, "yosys")
    shutil.rmtree(work, ignore_errors=True)
    os.makedirs(os.path.join(work, "rtl"))
    os.makedirs(os.path.join(work, "build", "rtl"))
    shutil.copy(RTL, os.path.join(work, "rtl"))
    liberty = "sky130_fd_sc_hd__tt_025C_1v80.lib"
    shutil.copy(os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.ref", "sky130_fd_sc_hd",
                             "lib", liberty), os.path.join(work, "build", "rtl", liberty))
    done = subprocess.run(["make", "-s", "--no-print-directory", "-C", work, "-f", MAKEFILE, MAP_CELLS],
                          capture_output=True, text=True)
    if done.returncode != 0 or not os.path.isfile(os.path.join(work, MAP_CELLS)):
        raise BenchError(f"make {MAP_CELLS} failed: {done.stdout.strip()[-200:]} {done.stderr.strip()[-200:]}")
    log = os.path.join(work, "synth.log")
    done = subprocess.run(["yosys", "-q", "-l", log, "-s", SYNTH_SCRIPT], cwd=work,
                          stdout=subprocess.DEVNULL, stderr=subprocess.STDOUT, env=dict(os.environ, TMPDIR="/tmp"))
    if done.returncode != 0:
        raise BenchError(f"yosys exited with {done.returncode}; see {log}")
    return os.path.join(work, "build", "rtl", "sequencer_synth.v")


# ------------------------------------------------------------------------------
# Compile and run
# ------------------------------------------------------------------------------
def simulate(folder, top, sources, defines=()):
    """Log of one bench, compiled and run in folder."""
    for tool in (COMPILE[0], RUN[0]):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not installed")

    image = os.path.join(folder, f"{top}.vvp")
    compile_log = os.path.join(folder, f"{top}.compile.log")
    with open(compile_log, "w") as log:
        done = subprocess.run(COMPILE + list(defines) + ["-I", folder, "-s", top, "-o", image] + sources,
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

    # RTL
    found = {}
    try:
        with open(os.path.join(folder, STATE_INCLUDE), "w") as include:
            include.write(rtl_state_include())
        rtl_failures = 0
        for top, source, name in BENCHES + (UPSET_BENCH,):
            log = simulate(folder, top, [source, RTL])
            if name == "failures":
                rtl_failures += figure(log, name)
            else:
                found[name] = figure(log, name)
            if top == UPSET_BENCH[0]:
                found["upsets_rtl"] = count(log, "upsets")
    except BenchError as error:
        raise SystemExit(f"sequencer_sim.py: RTL: {error}")

    # Yosys netlist
    try:
        gates = gate_level(folder, synthesise(folder), "yosys_netlist", dont_use_cells())
    except BenchError as error:
        raise SystemExit(f"sequencer_sim.py: Yosys netlist: {error}")

    # Every failure of both views, and a flip-flop count other than the RTL's,
    # counts into the one figure that sequencer_bench judges.
    print(f"failures = {rtl_failures + gates['failures']}")
    print(f"unknown_outputs = {found['unknown_outputs']}")
    print(f"failures_rtl = {rtl_failures}")
    print(f"failures_yosys = {gates['failures']}")
    print(f"flip_flops_yosys = {gates['flip_flops']}")
    print(f"dont_use_cells_yosys = {gates['dont_use_cells']}")
    print(f"upsets_rtl = {found['upsets_rtl']}")
    print(f"upsets_yosys = {gates['upsets']}")


if __name__ == "__main__":
    main()
