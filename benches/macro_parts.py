#!/usr/bin/env python3
# ==============================================================================
# macro_parts.py          Host sequences, array slice and expected words
# ==============================================================================
"""Writes the repeated parts of benches/macro.sp (the host's sources and the
16-column slice) and the words that the host must capture. The outputs are
committed; regenerate them with `make bench-parts`."""

import argparse
import csv
import math
import sys
from dataclasses import dataclass

ROWS = (126, 127)
BITS = 16
CHECKER = 0xAAAA
INVERSE = 0x5555
INITIAL = {127: CHECKER, 126: INVERSE}
EDGE_NS = 0.1
FIRST_EDGE_NS = 50.0
SETTLE_NS = 5.0

# Sleep entered from an active macro: woken 20 us after entry, with VDDP and
# VVSS on their way, and again after a deep sleep long enough for VVSS to
# settle within 10 mV of its level at the cold corners.
EARLY_SLEEP_NS = 20e3
DEEP_SLEEP_NS = 300e6

# Time step bounds. Each edge of HDR_EN and FTR_EN opens a ramp window in
# which the step stays under RAMP_STEP_PS, and a sleep after it is paced so
# that the step stays near a share of the time since entry: SETTLE_SHARE_EARLY
# while VDDP collapses through the pull-down (a time constant of 15 to 40 ns)
# and SETTLE_SHARE once only VVSS moves. A pacer, a sine and a cosine on two
# capacitors whose phase a PWL source advances, bounds the step by its
# truncation error. With the two in quadrature the bound hardly depends on the
# phase, so the steps sit close under it: at most PACE_STEP_SHARE of the
# period under the integration method of the scenario (largest steps seen in
# a ramp window at tt, 42.9 ps at a period of 306 ps under the trapezoidal
# rule and 44.9 ps at 466 ps under Gear). A lone sine bounded the step only
# near its peaks of curvature, so its steps averaged under half the bound.
# Breakpoints every 50 ps would cost three times the points, because the step
# restarts from a tenth after every breakpoint. The pacer starts PACE_LEAD_NS
# before each ramp window, because its first step from standing is longer
# (48.1 ps at tt under the trapezoidal rule, against at most 44.9 ps after it).
# benches/macro_check.py refuses a run whose steps break either bound.
RAMP_WINDOW_NS = 50.0
RAMP_STEP_PS = 50.0
SETTLE_SHARE_EARLY = 0.004
SETTLE_EARLY_NS = 1000.0
SETTLE_SHARE = 0.01
METHOD = {1: "trap", 2: "gear"}
PACE_STEP_SHARE = {"trap": 0.141, "gear": 0.097}
PACE_MARGIN = 0.9
PACE_LEAD_NS = 1.0
SETTLE_SEGMENT = 1.5


@dataclass
class Cycle:
    """One clock period that starts on a rising edge; SLEEP is the level sampled on that edge."""
    period_ns: float
    sleep: int = 0
    op: str = "idle"            # idle, read, write
    row: int = 127
    word: int = 0
    stop_ns: float = 0.0        # extra low time after this period, CLK stopped
    reset: int = 1              # RST_N level from just after the previous edge
    note: str = ""


def read(period, row, note="", sleep=0):
    return Cycle(period, sleep=sleep, op="read", row=row, note=note)


def write(period, row, word, note=""):
    return Cycle(period, op="write", row=row, word=word, note=note)


def idle(period, sleep=0, stop_ns=0.0, reset=1, note=""):
    return Cycle(period, sleep=sleep, stop_ns=stop_ns, reset=reset, note=note)


# ------------------------------------------------------------------------------
# Scenarios
# ------------------------------------------------------------------------------
def main_sequence():
    """Deep sleep, wake at 10 MHz, then the 25 MHz pattern, a sleep and a wake."""
    slow, fast = 100.0, 40.0
    cycles = [
        idle(slow, sleep=1, reset=0, note="reset held"),
        idle(slow, sleep=1, note="reset released"),
        idle(slow, sleep=1),
        idle(slow, sleep=1, note="asleep, SLEEP falls after this edge"),
        read(slow, 127, "first read after deep sleep at 10 MHz"),
        read(slow, 126),
        write(fast, 127, 0x0FF0),
        write(fast, 126, CHECKER),
        write(fast, 127, INVERSE, "inverse into row 127"),
        read(fast, 127),
        read(fast, 126),
        write(fast, 127, 0x3C3C, "write row 127 then read row 126"),
        read(fast, 126, "row 126 must not have taken row 127's word"),
        read(fast, 127),
        write(fast, 126, 0xC3C3, "write row 126 then read row 127"),
        read(fast, 127, "row 127 must not have taken row 126's word"),
        read(fast, 126),
        write(fast, 127, 0xFFFF),
        write(fast, 126, 0x0000),
        read(fast, 126),
        read(fast, 126, "read of 0 after a read of 0, Q glitch"),
        read(fast, 127),
        read(fast, 126, "all-zero word after a read of row 127, read energy"),
        idle(fast),
        write(fast, 126, INVERSE),
        read(fast, 127, "read on the edge that samples SLEEP high", sleep=1),
        idle(fast, sleep=1),
        idle(fast, sleep=1, stop_ns=400.0, note="CLK stopped after the second edge"),
        idle(fast, sleep=1, note="SLEEP falls after this edge"),
        read(fast, 127, "first read after a short sleep"),
        read(fast, 126),
        idle(fast),
        idle(fast, sleep=1, note="SLEEP pulse of three periods while awake and idle"),
        idle(fast, sleep=1),
        idle(fast, sleep=1),
        read(fast, 126, "first read after the SLEEP pulse"),
        idle(fast),
    ]
    return cycles


def sleep_entry(period, asleep_ns, label):
    """Entry edges 0 to 2, CLK stopped, and the edge after which SLEEP falls asleep_ns after edge 2."""
    return [
        idle(period, sleep=1, note="entry edge 0"),
        idle(period, sleep=1, note="entry edge 1"),
        idle(period, sleep=1, stop_ns=asleep_ns - period - 1.0, note=f"{label} entry, CLK stopped"),
        idle(period, sleep=1, note=f"{label} wake, SLEEP falls after this edge"),
    ]


def retention_from_active():
    """Deep sleep left by a reset released with SLEEP low at 25 MHz, then words written
    while awake and read back after a sleep of 20 us and after a deep sleep, both
    entered from the active macro."""
    fast = 40.0
    return [
        idle(fast, sleep=1, reset=0, note="reset held asleep"),
        idle(fast, sleep=0, note="reset released with SLEEP low"),
        idle(fast),
        read(fast, 127, "first read after a reset released with SLEEP low"),
        write(fast, 126, 0xF00F),
        read(fast, 126),
        read(fast, 127),
        write(fast, 127, 0x0FF0),
        *sleep_entry(fast, EARLY_SLEEP_NS, "early"),
        read(fast, 127, "first read after 20 us asleep"),
        read(fast, 126),
        write(fast, 126, 0x5A5A),
        write(fast, 127, 0xA5A5),
        *sleep_entry(fast, DEEP_SLEEP_NS, "deep"),
        read(fast, 127, "first read after a deep sleep"),
        read(fast, 126),
        idle(fast),
    ]


SCENARIOS = {1: main_sequence, 2: retention_from_active}


# ------------------------------------------------------------------------------
# Timing
# ------------------------------------------------------------------------------
def edges(cycles):
    """Rising edge time of each cycle, and the end time."""
    times, now = [], FIRST_EDGE_NS
    for cycle in cycles:
        times.append(now)
        now += cycle.period_ns + cycle.stop_ns
    return times, now


def asleep_windows(cycles, times):
    """Spans with ISO high: from reset, or from 5 ns after entry edge 2, until SLEEP falls."""
    windows, first = [], None
    for index, cycle in enumerate(cycles + [Cycle(0.0)]):
        if cycle.sleep and first is None:
            first = index
        elif not cycle.sleep and first is not None:
            if first == 0:
                windows.append((0.0, times[index - 1] + 1.0))
            elif index - first >= 3 and times[first + 2] + SETTLE_NS < times[index - 1] + 1.0:
                windows.append((times[first + 2] + SETTLE_NS, times[index - 1] + 1.0))
            first = None
    return windows


def power_edges(cycles, times):
    """(time in ns, level) of every change of HDR_EN and FTR_EN: SLEEP falling turns
    them on at once, and they turn off on the edge whose next step is asleep while
    SLEEP is high, or when RST_N falls with SLEEP high."""
    found = []
    power = not cycles[0].sleep
    step, held = 3, 0
    for index, cycle in enumerate(cycles):
        changed = times[index - 1] + 1.0 if index else 0.0
        if not cycle.reset and power and cycle.sleep:
            found.append((changed, 0))
            power = False
        if not cycle.sleep and not power:
            found.append((changed, 1))
            power = True
        if not cycle.reset:
            step, held = 3, RESET_HOLD_EDGES
            continue
        if held:
            held -= 1
        else:
            step = min(step + 1, 3) if cycle.sleep else 0
        if cycle.sleep and step == 3 and power:
            found.append((times[index], 0))
            power = False
    return found


def step_windows(cycles, times, end):
    """Ramp windows (start, stop, the switch edges in them) after every switch edge,
    and settling windows (start, stop) after every switch turn-off until the next
    turn-on, all in ns."""
    switched = power_edges(cycles, times)
    ramps = []
    for at, level in switched:
        stop = min(at + RAMP_WINDOW_NS, end)
        if ramps and at <= ramps[-1][1]:
            ramps[-1] = (ramps[-1][0], stop, ramps[-1][2] + "_" + ("on" if level else "off"))
        else:
            ramps.append((at, stop, "on" if level else "off"))
    settles = []
    for (at, level), later in zip(switched, switched[1:] + [(end, 1)]):
        if level == 0 and later[0] - at > RAMP_WINDOW_NS:
            settles.append((at, later[0]))
    return ramps, settles


def pacer_phase(ramps, settles, fast_step_ps=RAMP_STEP_PS, scale=1.0, *, step_share):
    """Corners (time in ns, phase in rad) of the pacer's phase. Within a ramp window,
    from PACE_LEAD_NS before it, the phase turns at the rate that holds the step under
    fast_step_ps; through a settling window, in segments that grow by SETTLE_SEGMENT,
    at the rate that holds it near its share of the time since the switches turned
    off, times scale; elsewhere it stands. step_share is the largest step as a part
    of the period under the run's integration method (PACE_STEP_SHARE)."""
    def period_ns(step_ns):
        return step_ns * PACE_MARGIN / step_share

    spans = [(max(start - PACE_LEAD_NS, 0.0), stop, period_ns(fast_step_ps * 1e-3)) for start, stop, _ in ramps]
    for start, stop in settles:
        since = RAMP_WINDOW_NS
        while start + since < stop:
            early = since < SETTLE_EARLY_NS
            until = min(since * SETTLE_SEGMENT, SETTLE_EARLY_NS if early else math.inf, stop - start)
            share = SETTLE_SHARE_EARLY if early else SETTLE_SHARE
            spans.append((start + since, start + until, period_ns(scale * share * since)))
            since = until
    spans.sort()
    corners, phase = [(0.0, 0.0)], 0.0
    for start, stop, period in spans:
        start = max(start, corners[-1][0])
        if stop <= start:
            continue
        if start > corners[-1][0]:
            corners.append((start, phase))
        phase += 2 * math.pi * (stop - start) / period
        corners.append((stop, phase))
    return corners


# The reset synchroniser holds the sequencer asleep for two edges after RST_N rises.
RESET_HOLD_EDGES = 2


def check_protocol(cycles):
    """Accesses only where the sequencer allows them, and CLK stops only where the pins allow."""
    awake = False
    entry_edges = 0
    held = 0
    for index, cycle in enumerate(cycles):
        awake_before = awake
        if not cycle.reset:
            held = RESET_HOLD_EDGES
            awake, entry_edges = False, 3
            access_allowed = False
        elif held:
            held -= 1
            awake, entry_edges = False, 3
            access_allowed = False
        elif cycle.sleep:
            entry_edges = entry_edges + 1 if not awake_before and entry_edges else 1
            awake = False
            access_allowed = awake_before and entry_edges == 1
        else:
            awake, entry_edges = True, 0
            access_allowed = True
        if cycle.op != "idle" and not access_allowed:
            raise ValueError(f"cycle {index}: {cycle.op} while the macro is not awake")
        if cycle.stop_ns and not (cycle.sleep and entry_edges >= 3):
            raise ValueError(f"cycle {index}: CLK stops before the second edge after SLEEP was sampled high")


def expected_reads(cycles, times):
    """(capture time, word, note, access time) for every read, from a model of the two real rows."""
    rows = dict(INITIAL)
    captures = []
    for index, cycle in enumerate(cycles):
        if cycle.op == "write":
            rows[cycle.row] = cycle.word
        elif cycle.op == "read":
            if index + 1 >= len(cycles):
                raise ValueError("a read needs one more edge to be captured")
            captures.append((times[index + 1] + SETTLE_NS, rows[cycle.row], cycle.note, times[index]))
    return captures


def check_row_changes(cycles):
    """The two real rows hold different words whenever an access changes row, so that a
    word carried into the wrong row by an early latch shows as wrong bits."""
    rows, previous = dict(INITIAL), None
    for index, cycle in enumerate(cycles):
        if cycle.op == "idle":
            continue
        if previous is not None and cycle.row != previous and rows[ROWS[0]] == rows[ROWS[1]]:
            raise ValueError(f"cycle {index}: row change while both rows hold {rows[ROWS[0]]:04x}")
        if cycle.op == "write":
            rows[cycle.row] = cycle.word
        previous = cycle.row


def retention_rows(cycles, times):
    """(label, entry edge, restart edge) of every sleep entered from an active macro. The
    rails are judged at the edge on which CLK restarts, because that edge already kicks
    VVSS by a fraction of a millivolt."""
    found = []
    for index, cycle in enumerate(cycles):
        if cycle.note.endswith("entry, CLK stopped"):
            label = cycle.note.split()[0]
            wake = next(later for later in range(index + 1, len(cycles)) if not cycles[later].sleep)
            found.append((label, times[index], times[wake - 1]))
    return found


# ------------------------------------------------------------------------------
# Waveforms
# ------------------------------------------------------------------------------
def clock_points(cycles, times, end):
    points = [(0.0, 0)]
    for cycle, start in zip(cycles, times):
        high_end = start + cycle.period_ns / 2
        points += [(start, 0), (start + EDGE_NS, 1), (high_end, 1), (high_end + EDGE_NS, 0)]
    points.append((end, 0))
    return points


def level_points(levels, change_times):
    """A level source that takes levels[k] from change_times[k]."""
    points = [(0.0, levels[0])]
    for level, previous, at in zip(levels[1:], levels, change_times[1:]):
        if level != previous:
            points += [(at, previous), (at + EDGE_NS * 5, level)]
    return points


def host_sources(cycles, times, end):
    """Waveform of every host source. Flop inputs change half a period before their edge."""
    half_before = [start - cycle.period_ns / 2 for cycle, start in zip(cycles, times)]
    half_before[0] = 0.0
    after_edge = [0.0] + [start + 1.0 for start in times[:-1]]

    def bits(values, width):
        return [[(value >> bit) & 1 for value in values] for bit in range(width)]

    sources = {"clk": clock_points(cycles, times, end)}
    sources["sleep"] = level_points([cycle.sleep for cycle in cycles], after_edge)
    sources["rst_n"] = level_points([cycle.reset for cycle in cycles], after_edge)
    sources["cen"] = level_points([0 if cycle.op != "idle" else 1 for cycle in cycles], half_before)
    sources["wen"] = level_points([0 if cycle.op == "write" else 1 for cycle in cycles], half_before)

    # Address and data hold their last values through idle cycles.
    addresses, words, address, word = [], [], 127, 0
    for cycle in cycles:
        if cycle.op != "idle":
            address = cycle.row
        if cycle.op == "write":
            word = cycle.word
        addresses.append(address)
        words.append(word)
    for bit, levels in enumerate(bits(addresses, 7)):
        sources[f"a{bit}"] = level_points(levels, half_before)
    for bit, levels in enumerate(bits(words, BITS)):
        sources[f"d{bit}"] = level_points(levels, half_before)
    return sources


def stop_time(end_ns):
    """end_ns rounded up to six significant digits, since ngspice prints a csparam
    into the tran line with six. It is written without an exponent: ngspice reads
    2.00065e+06n as 2.00065e+06, dropping the scale after an exponent."""
    step = 10.0 ** (math.floor(math.log10(end_ns)) - 5)
    return math.ceil(round(end_ns / step, 6)) * step


def pacer_lines(windows):
    """The pacer: a phase source a scenario, of which the B sources take the running
    scenario's, so that the sine and cosine turn only in that scenario's windows. The
    other scenario's few phase corners are breakpoints only."""
    lines = ["* Step pacer. The phase of the running scenario turns the sine and cosine",
             "* on Cpace and Cpace_q fast in every ramp window and slowly through every sleep."]
    for number, (ramps, settles) in windows.items():
        corners = pacer_phase(ramps, settles, step_share=PACE_STEP_SHARE[METHOD[number]])
        points = [f"{time:.3f}n {phase:.4f}" for time, phase in corners]
        lines.append(f"Vpace_phase_{number} pace_phase_{number} 0 PWL({points[0]}")
        lines += [f"+ {' '.join(points[start:start + 6])}" for start in range(1, len(points), 6)]
        lines.append("+ )")
    choice = f"v(pace_phase_{len(windows)})"
    for number in sorted(windows)[-2::-1]:
        choice = f"({{scenario}} == {number} ? v(pace_phase_{number}) : {choice})"
    lines.append(f"Bpace pace 0 V = sin({choice})")
    lines.append("Cpace pace 0 1p")
    lines.append(f"Bpace_q pace_q 0 V = cos({choice})")
    lines.append("Cpace_q pace_q 0 1p")
    return lines


def pwl(points):
    body = " ".join(f"{time:.3f}n {'{vdd}' if level else '0'}" for time, level in points)
    return f"PWL({body})"


# ------------------------------------------------------------------------------
# Array slice
# ------------------------------------------------------------------------------
OTHER_ROWS = 126
PER_CELL_FF = {"rbl_ground": 0.25, "rbl_shield": 0.2, "rbl_neighbour": 0.02, "wbl_ground": 0.25}
UNSELECTED_CELL = {"WWL": "0", "RWL": "0", "RWLB": "vddp", "VDD": "vdd", "VVSS": "vvss", "VSS": "0",
                   "WBL": "wbl_{c}", "WBLB": "wblb_{c}", "RBL": "rbl_{c}",
                   "Q": "lq_{c}", "QB": "lqb_{c}", "X": "lx_{c}", "Y": "ly_{c}"}
ROW_INPUTS = {"PA": "pa", "PB": "pb", "WLEN_R": "wlen_r_far", "WLEN_W": "wlen_w_far"}
RWLB_WIRE_FF = 15.0


def subcircuit_devices(path, name):
    """(instance, [drain, gate, source, body], model, parameters) of each device in a subcircuit."""
    devices, inside = [], False
    with open(path) as netlist:
        for line in netlist:
            words = line.split()
            if not words or words[0].startswith("*"):
                continue
            if inside and words[0].startswith("+"):
                raise ValueError(f"{path}: continuation lines are not read here; write each device on one line")
            if words[0].lower() == ".subckt":
                inside = words[1] == name
            elif words[0].lower() == ".ends":
                inside = False
            elif inside and words[0][0] in "Xx":
                devices.append((words[0][1:], words[1:5], words[5], " ".join(words[6:])))
    if not devices:
        raise ValueError(f"no devices in subcircuit {name} of {path}")
    return devices


def lumped(prefix, devices, nets, count):
    """Each device repeated count times by m, its nets renamed."""
    return [f"X{prefix}_{instance} {' '.join(nets[pin] for pin in pins)} {model} {parameters} m={count}"
            for instance, pins, model, parameters in devices]


def row_driver_loads(devices, line, net, count):
    """Gate loads of the unselected row drivers on one input line, drains on their own rail."""
    loads = []
    for instance, (drain, gate, source, body), model, parameters in devices:
        if gate == line:
            rail = "vddp" if "pfet" in model else "0"
            loads.append(f"Xload_{net}_{instance} {rail} {net} {rail} {rail} {model} {parameters} m={count}")
    return loads


def slice_lines(cell_path="cells/bitcell10t.spice", driver_path="cells/row_driver.spice"):
    """Sixteen columns with rows 126 and 127 real and the other rows lumped."""
    cell_devices = subcircuit_devices(cell_path, "bitcell10t")
    driver_devices = subcircuit_devices(driver_path, "row_driver")
    lines = ["* macro_slice.inc: generated by benches/macro_parts.py; do not edit",
             "* The unselected rows of each column are one lumped cell of kit devices with m=126,",
             "* storing 0, with RWL and WWL low and RWLB on VDDP as their row drivers hold them."]
    cells = 128
    for c in range(BITS):
        lines.append(f"* column {c}")
        lines.append(f"Xpch_{c} rbl_{c} pch_b vddp rbl_precharge")
        lines.append(f"Xsense_{c} rbl_{c} sae iso q_{c} vddp vdd 0 sense_skewed")
        lines.append(f"Xwrite_{c} d_{c} we_far lat wbl_{c} wblb_{c} vddp 0 write_driver")
        for row in ROWS:
            lines.append(f"Xcell_{row}_{c} wbl_{c} wblb_{c} rbl_{c} wwl_{row} rwl_{row} rwlb_{row} vdd vvss 0 bitcell10t")
        nets = {pin: net.format(c=c) for pin, net in UNSELECTED_CELL.items()}
        lines += lumped(f"lump_{c}", cell_devices, nets, OTHER_ROWS)
        lines.append(f"Crbl_{c} rbl_{c} 0 {cells * PER_CELL_FF['rbl_ground']:.2f}f")
        lines.append(f"Crbl_wbl_{c} rbl_{c} wbl_{c} {cells * PER_CELL_FF['rbl_shield']:.2f}f")
        lines.append(f"Crbl_wblb_{c} rbl_{c} wblb_{c} {cells * PER_CELL_FF['rbl_shield']:.2f}f")
        if c + 1 < BITS:
            lines.append(f"Crbl_rbl_{c} rbl_{c} rbl_{c + 1} {cells * PER_CELL_FF['rbl_neighbour']:.2f}f")
        lines.append(f"Cwbl_{c} wbl_{c} 0 {cells * PER_CELL_FF['wbl_ground']:.2f}f")
        lines.append(f"Cwblb_{c} wblb_{c} 0 {cells * PER_CELL_FF['wbl_ground']:.2f}f")
        lines.append(f"Xcapture_{c} clk q_{c} 0 0 vhost vhost qc_{c} sky130_fd_sc_hd__dfxtp_1")

    lines.append("* predecode lines, estimated as 350 um of wire across the rows in one pi section")
    for stem, count in (("pa", 8), ("pb", 16)):
        for line in range(count):
            lines.append(f"Rwire_{stem}_{line} {stem}_near_{line} {stem}_{line} 312")
            lines.append(f"Cwire_{stem}_near_{line} {stem}_near_{line} 0 35f")
            lines.append(f"Cwire_{stem}_{line} {stem}_{line} 0 35f")

    lines.append("* gate loads of the 126 unselected row drivers, clamps included; rows 126 and 127 are real")
    for pin, stem in ROW_INPUTS.items():
        if stem.startswith("wlen"):
            lines += row_driver_loads(driver_devices, pin, stem, OTHER_ROWS)
    for line in range(8):
        real = sum(1 for row in ROWS if row % 8 == line)
        lines += row_driver_loads(driver_devices, "PA", f"pa_{line}", 16 - real)
    for line in range(16):
        real = sum(1 for row in ROWS if row // 8 == line)
        lines += row_driver_loads(driver_devices, "PB", f"pb_{line}", 8 - real)
    lines += row_driver_loads(driver_devices, "CLAMP", "clamp", OTHER_ROWS)

    lines.append("* RWLB wires of the 126 unselected rows, 16 cells of 4.5 um each, held at VDDP by")
    lines.append("* their row gates; the MR4 gates on them are in the lumped cells above")
    lines.append(f"Crwlb_rest vddp 0 {OTHER_ROWS * RWLB_WIRE_FF / 1000:.3f}p")

    lines.append("* stored words at the start of deep sleep, low nodes at the VVSS of deep sleep")
    for row in ROWS:
        for c in range(BITS):
            high, low = ("q", "qb") if (INITIAL[row] >> c) & 1 else ("qb", "q")
            lines.append(f".ic v(xcell_{row}_{c}.{high})={{vdd}} v(xcell_{row}_{c}.{low})={{vvss_deep}}")
    for c in range(BITS):
        lines.append(f".ic v(lq_{c})={{vvss_deep}} v(lqb_{c})={{vdd}}")
    return lines


# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------
def write_outputs(include_path, slice_path, expected_path):
    built = {}
    for number, make in SCENARIOS.items():
        cycles = make()
        check_protocol(cycles)
        check_row_changes(cycles)
        times, end = edges(cycles)
        built[number] = (cycles, times, end, host_sources(cycles, times, end))

    lines = ["* macro_stimulus.inc: generated by benches/macro_parts.py; do not edit",
             "* Host sources of every scenario, chosen by the parameter scenario."]
    for number, (_, _, end, _) in built.items():
        lines.append(f".csparam stop_{number} = {stop_time(end):.3f}n")
    lines += pacer_lines({number: step_windows(cycles, times, end)
                          for number, (cycles, times, end, _) in built.items()})
    for name in built[1][3]:
        for number, (_, _, _, sources) in built.items():
            lines.append(f"Vhost_{name}_{number} host_{name}_{number} 0 {pwl(sources[name])}")
        choice = f"v(host_{name}_{len(built)})"
        for number in sorted(built)[-2::-1]:
            choice = f"({{scenario}} == {number} ? v(host_{name}_{number}) : {choice})"
        lines.append(f"Bhost_{name} host_{name} 0 V = {choice}")
    with open(include_path, "w") as include:
        include.write("\n".join(lines) + "\n")

    with open(slice_path, "w") as slice_file:
        slice_file.write("\n".join(slice_lines()) + "\n")

    with open(expected_path, "w", newline="") as expected:
        expected.write("# macro_expected.csv: generated by benches/macro_parts.py; do not edit\n")
        table = csv.writer(expected)
        table.writerow(["scenario", "kind", "time_ns", "word", "access_ns", "label", "note"])
        for number, (cycles, times, end, _) in built.items():
            for capture, word, note, access in expected_reads(cycles, times):
                table.writerow([number, "read", f"{capture:.3f}", f"{word:04x}", f"{access:.3f}", "", note])
            for start, stop in asleep_windows(cycles, times):
                table.writerow([number, "asleep", f"{start:.3f}", "", f"{stop:.3f}", "", "ISO high, Q must stay low"])
            for index, cycle in enumerate(cycles):
                if index and cycles[index - 1].sleep and not cycle.sleep:
                    table.writerow([number, "wake", f"{times[index - 1] + 1.0:.3f}", "", f"{times[index]:.3f}", "",
                                    "SLEEP falls"])
                if "read energy" in cycle.note:
                    stop = times[index + 1] + cycles[index + 1].period_ns / 2
                    table.writerow([number, "energy", f"{times[index]:.3f}", "", f"{stop:.3f}", "",
                                    "rising edge of the read to the falling edge after it"])
                if "Q glitch" in cycle.note:
                    table.writerow([number, "glitch", f"{times[index]:.3f}", "", f"{times[index + 1]:.3f}", "",
                                    "Q between the edges of a read of 0 after a read of 0"])
            ramps, settles = step_windows(cycles, times, end)
            for start, stop, label in ramps:
                table.writerow([number, "ramp", f"{start:.3f}", "", f"{stop:.3f}", label,
                                "a switch edge, the step held under the ramp bound"])
            for start, stop in settles:
                table.writerow([number, "settle", f"{start + RAMP_WINDOW_NS:.3f}", "", f"{stop:.3f}", "",
                                "asleep, no rail or storage node may move far in one step"])
            for index, cycle in enumerate(cycles):
                if cycle.note.startswith("SLEEP pulse"):
                    table.writerow([number, "pulse", f"{times[index] - cycles[index - 1].period_ns / 2:.3f}", "",
                                    f"{times[index + 3]:.3f}", "", "SLEEP pulse while awake, to the wake edge"])
            for label, entry, wake in retention_rows(cycles, times):
                table.writerow([number, "retention", f"{wake:.3f}", "", f"{entry:.3f}", label,
                                "CLK restarts, entry edge 2 as access time"])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("stimulus")
    parser.add_argument("slice")
    parser.add_argument("expected")
    args = parser.parse_args(argv)
    write_outputs(args.stimulus, args.slice, args.expected)
    return 0


if __name__ == "__main__":
    sys.exit(main())
