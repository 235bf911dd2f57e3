#!/usr/bin/env python3
# ==============================================================================
# model.py          Read-margin model against the transistor column
# ==============================================================================
"""Simulates the blocks that set the read-one margin at the corner, feeds them
to the model, then runs the transistor column once and prints both. Started by
signoff, which sets SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR."""

import importlib.util
import math
import os
import re
import statistics
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import capacitance  # noqa: E402
from model import read_margin  # noqa: E402

spec = importlib.util.spec_from_file_location("column", os.path.join(ROOT, "benches", "column.py"))
column = importlib.util.module_from_spec(spec)
spec.loader.exec_module(column)

CELL = "bitcell10t"

# Leakage is taken at two gmin values a decade apart and must agree to 1%,
# or to 10 fA a cell, which sags 1024 cells by under 0.1 uV in the read time.
GMIN = (1e-16, 1e-17)
GMIN_AGREEMENT = 0.01
GMIN_FLOOR = 10e-15

# Mismatch instances in one deck each, all drawn from the header's seed
LEAKAGE_SAMPLES = 8
TRIP_SAMPLES = 32
HOLD_SAMPLES = 24

# Read current table, as fractions of the precharge level
STACK_LEVELS = (0.99, 0.95, 0.9, 0.8, 0.7, 0.6, 0.5, 0.4, 0.3, 0.2, 0.15, 0.1, 0.05, 0.02)

# RBL ramps of the trip runs, in V/s. A DC sweep of the sense inverters
# took about 30 times longer than the ramp under the header's ngspice settings.
TRIP_SLOPE = 0.5e6
SPREAD_SLOPE = 2e6

# Capacitance step on RBL, in V
STEP = 0.1

# CLK high at 25 MHz, in which a bitline read as 0 must be restored
PRECHARGE_TIME = 20e-9
CELLS = (128, 512, 1024)


# The column's log reader raises this too
BenchError = column.BenchError


# ------------------------------------------------------------------------------
# Log reading
# ------------------------------------------------------------------------------
def results(log, names):
    """{name: value} of the echoed values, every one of names present and a number."""
    found = column.printed(log, names)
    if re.search(r"(?im)^.*transient op started", log):
        raise BenchError("the operating point fell back to a transient one, which can leave a latch undecided")
    if missing := [name for name in names if name not in found]:
        raise BenchError(f"the run printed no {', '.join(missing)}")
    return found


def spread(values, what):
    if len(values) < 2:
        raise BenchError(f"{what} has fewer than two samples")
    return statistics.mean(values), statistics.stdev(values)


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------
def awake_supply():
    return ("VDD   vdd    0 {vdd}\n"
            "VEN   en_src 0 {vdd}\n"
            "REN   en_src en 1k\n"
            "XPSW  en en vdd vddp vvss 0 power_switch\n")


def leakage_deck(title, per_value, gmin):
    """Unselected cells, RWL low and RWLB on VDDP, each RBL held at VDDP through its own meter."""
    lines = [f"Becwell model: {title}", awake_supply(), "ERBL  rbl_ref 0 vddp 0 1"]
    cells, initial, control = [], [], []
    for value in (0, 1):
        for k in range(per_value):
            name = f"{value}_{k}"
            cells += [f"VL{name} rbl_ref rbl{name} 0",
                      f"XC{name} vddp vddp rbl{name} 0 0 vddp vdd vvss 0 {CELL}"]
            high, low = ("{vdd}", "0") if value else ("0", "{vdd}")
            initial.append(f".ic v(xc{name}.q)={high} v(xc{name}.qb)={low}")
            control += [f"meas tran leak{name} avg i(VL{name}) from=10n to=20n",
                        f"meas tran q{name} avg v(xc{name}.q) from=10n to=20n",
                        f"let leak_pa = leak{name} * 1e12",
                        f"let q_mv = q{name} * 1e3",
                        f'echo "leakage_{name}_pa = $&leak_pa"',
                        f'echo "q_{name}_mv = $&q_mv"']
    return "\n".join(lines + cells + initial + [
        f".option gmin={gmin:g}",
        ".control", "set num_threads=1", "tran 0.1n 20n", *control,
        "meas tran vddp avg v(vddp) from=10n to=20n",
        "let vddp_mv = vddp * 1e3", 'echo "vddp_mv = $&vddp_mv"',
        ".endc", ".end"]) + "\n"


def leakage_names(per_value):
    return [f"{kind}_{value}_{k}_{unit}" for value in (0, 1) for k in range(per_value)
            for kind, unit in (("leakage", "pa"), ("q", "mv"))] + ["vddp_mv"]


def block_deck():
    """Capacitance by a 100 mV step, the charges of precharge release and of the selected
    cell reading 1, and the read current of a cell storing 0 on a slow ramp."""
    levels = "\n".join(f"let level = {fraction} * v(vddp)[0]\n"
                       f"meas tran stack{k} find i(VN) when v(rbln)=$&level fall=1\n"
                       f"let stack_ua = stack{k} * 1e6\n"
                       f"let level_mv = level * 1e3\n"
                       f'echo "stack_{k}_ua = $&stack_ua"\n'
                       f'echo "stack_{k}_mv = $&level_mv"'
                       for k, fraction in enumerate(STACK_LEVELS))
    return f"""Becwell model: read bitline blocks
{awake_supply()}
ERBL  rbl_ref 0 vddp 0 1

* Capacitance steps
VU    rbl_ref rblu PWL(0 0 1n 0 2n {STEP})
XU    vddp vddp rblu 0 0 vddp vdd vvss 0 {CELL}
VP    rbl_ref rblp PWL(0 0 1n 0 2n {STEP})
XPP   rblp vddp vddp rbl_precharge
XSP   rblp vddp 0 qp vddp vdd 0 sense_skewed

* Precharge release
VPCH  pch_b 0 PWL(0 0 2n 0 2.2n {{vdd}})
VK    rbl_ref rblk 0
XPK   rblk pch_b vddp rbl_precharge

* Selected row
VPA   pa 0 {{vdd}}
VWLEN wlen_r 0 PWL(0 0 4n 0 4.1n {{vdd}})
XROW  pa pa wlen_r 0 0 wwl rwl rwlb vddp 0 row_driver
CRWL  rwl  0 {{c_rwl}}
CRWLB rwlb 0 {{c_rwlb}}
CWWL  wwl  0 {{c_wwl}}
VS    rbl_ref rbls 0
XS    vddp vddp rbls wwl rwl rwlb vdd vvss 0 {CELL}
VN    rbl_ref rbln PWL(0 0 6n 0 206n {{vdd}})
XN    vddp vddp rbln wwl rwl rwlb vdd vvss 0 {CELL}

.ic v(xu.q)={{vdd}} v(xu.qb)=0 v(xs.q)={{vdd}} v(xs.qb)=0 v(xn.q)=0 v(xn.qb)={{vdd}}

.control
set num_threads=1
save i(VU) i(VP) i(VK) i(VS) i(VN) v(vdd) v(vddp) v(rwl) v(rbln) v(xs.q) v(xn.q)
tran 0.02n 206n 0 0.1n
let half = v(vdd)[0] / 2
meas tran twl when v(rwl)=$&half rise=1
let tend = twl + {read_margin.READ_TIME:g}
meas tran qu integ i(VU) from=0.5n to=8n
meas tran qp integ i(VP) from=0.5n to=8n
meas tran qk integ i(VK) from=1.5n to=4n
meas tran qs integ i(VS) from=3.5n to=$&tend
meas tran qsel find v(xs.q) at=$&tend
meas tran qnei find v(xn.q) at=200n
let c_cell_ff = -qu / {STEP} * 1e15
let c_periphery_ff = -qp / {STEP} * 1e15
let q_release_fc = -qk * 1e15
let q_share_fc = qs * 1e15
let q_selected_mv = qsel * 1e3
let q_neighbour_mv = qnei * 1e3
echo "c_cell_sim_ff = $&c_cell_ff"
echo "c_periphery_ff = $&c_periphery_ff"
echo "q_release_fc = $&q_release_fc"
echo "q_share_fc = $&q_share_fc"
echo "q_selected_mv = $&q_selected_mv"
echo "q_neighbour_mv = $&q_neighbour_mv"
{levels}
.endc
.end
"""


BLOCK_NAMES = ["c_cell_sim_ff", "c_periphery_ff", "q_release_fc", "q_share_fc",
               "q_selected_mv", "q_neighbour_mv",
               *(f"stack_{k}_{unit}" for k in range(len(STACK_LEVELS)) for unit in ("ua", "mv"))]


def precharge_deck(c_cell):
    """Precharge of a fully discharged RBL of each length in one CLK-high phase."""
    columns = "\n".join(f"XP{cells} rbl{cells} pch_b vddp rbl_precharge\n"
                        f"XS{cells} rbl{cells} vddp 0 q{cells} vddp vdd 0 sense_skewed\n"
                        f"C{cells}  rbl{cells} 0 {cells * c_cell:.6g}" for cells in CELLS)
    initial = " ".join(f"v(rbl{cells})=0" for cells in CELLS)
    end = 1e-9 + PRECHARGE_TIME
    measures = "\n".join(f"meas tran level{cells} find v(rbl{cells}) at={end:.4g}\n"
                         f"let level_mv = level{cells} * 1e3\n"
                         f'echo "precharge_{cells}_mv = $&level_mv"' for cells in CELLS)
    return f"""Becwell model: precharge after a read of 0
{awake_supply()}
VPCH  pch_b 0 PWL(0 {{vdd}} 1n {{vdd}} 1.1n 0 {end:.4g} 0 {end + 0.1e-9:.4g} {{vdd}})
{columns}
.ic {initial}

.control
set num_threads=1
tran 0.05n {end + 1e-9:.4g}
{measures}
.endc
.end
"""


def trip_deck(title, count, vdd):
    """Sense inverters with SAE high and RBL ramped down; the trip is where SN crosses VDDP/2."""
    senses = "\n".join(f"XS{k} rbl vddp 0 q{k} vddp vdd 0 sense_skewed" for k in range(count))
    states = "\n".join(f".nodeset v(xs{k}.sn)=0 v(xs{k}.l)={vdd:g} v(xs{k}.lb)=0 v(q{k})={vdd:g}" for k in range(count))
    measures = "\n".join(f"meas tran trip{k} find v(rbl) when v(xs{k}.sn)=$&half rise=1\n"
                         f"let trip_mv = trip{k} * 1e3\n"
                         f'echo "trip_{k}_mv = $&trip_mv"' for k in range(count))
    high, low = 0.85 * vdd, 0.35 * vdd
    slope = TRIP_SLOPE if count == 1 else SPREAD_SLOPE
    stop = 10e-9 + (high - low) / slope
    return f"""Becwell model: {title}
{awake_supply()}
VRBL  rbl 0 PWL(0 {high:.4f} 10n {high:.4f} {stop:.4g} {low:.4f})
{senses}

* Without these the first point fell back to a transient operating point at ff, 70 C, 1.98 V.
{states}

.control
set num_threads=1
tran 1n {stop:.4g}
let half = v(vddp)[0] / 2
{measures}
.endc
.end
"""


def sleep_deck():
    """VVSS in sleep: the clamp against the leakage of 2048 cell cores."""
    return """Becwell model: virtual ground in sleep
VDD       vdd        0  {vdd}
VDDP      vddp       0  0
XSWITCH   0 0 vdd vddp vvss 0 power_switch

* The cores' gates sit on the rails of their stored state, so the operating point is unique.
XARR_PUQ  array_q  vvss  vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.50 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2048
XARR_PUQB array_qb vdd   vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.50 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2048
XARR_PDQ  array_q  vvss  vvss  0    sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 m=2048
XARR_PDQB array_qb vdd   vvss  0    sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 m=2048

.nodeset v(vvss)=0.4
.option gmin=1e-16

.control
set num_threads=1
op
let vvss_mv = v(vvss) * 1e3
echo "vvss_mv = $&vvss_mv"
.endc
.end
"""


def hold_deck(count, vvss):
    """Cell cores in sleep with series noise inside each loop, VVSS held at its sleep level.
    The core is repeated device for device, as in the hold bench, so that the noise sources
    can sit inside the loop."""
    cores = []
    for k in range(count):
        cores += [
            f"XPU_Q{k}  q{k}  qbn{k} vdd  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.50 ad=0.1218 as=0.1218 pd=1.42 ps=1.42",
            f"XPU_QB{k} qb{k} qn{k}  vdd  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.50 ad=0.1218 as=0.1218 pd=1.42 ps=1.42",
            f"XPD_Q{k}  q{k}  qbn{k} vvss 0   sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68",
            f"XPD_QB{k} qb{k} qn{k}  vvss 0   sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68",
            f"XAX_Q{k}  0 0 q{k}  0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42",
            f"XAX_QB{k} 0 0 qb{k} 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42",
            f"EQ{k}  qn{k}  q{k}  noise 0 -1",
            f"EQB{k} qbn{k} qb{k} noise 0  1"]
    one = "\n".join(f"let diff = v(q{k}) - v(qb{k})\n"
                    f"meas tran one{k} find v(noise) when diff=0 fall=1\n"
                    f"let margin_mv = one{k} * 1e3\n"
                    f'echo "hold_1_{k}_mv = $&margin_mv"' for k in range(count))
    reverse = "\n".join(f"alter EQ{k} gain=1\nalter EQB{k} gain=-1" for k in range(count))
    zero = "\n".join(f"let diff = v(q{k}) - v(qb{k})\n"
                     f"meas tran zero{k} find v(noise) when diff=0 rise=1\n"
                     f"let margin_mv = zero{k} * 1e3\n"
                     f'echo "hold_0_{k}_mv = $&margin_mv"' for k in range(count))
    return f"""Becwell model: hold noise margin in sleep
VDD    vdd   0 {{vdd}}
VVSS   vvss  0 {vvss:.6g}
* A positive noise voltage pushes a stored 1 toward 0.
VNOISE noise 0 PWL(0 -0.9 1u -0.9 100u 0.9)
{chr(10).join(cores)}

.option gmin=1e-16

.control
set num_threads=1
tran 0.05u 100u
{one}
{reverse}
tran 0.05u 100u
{zero}
.endc
.end
"""


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------
def run(folder, name, text, includes):
    """Runs one deck with the includes below its title and returns its log."""
    deck_path = os.path.join(folder, f"{name}.sp")
    with open(deck_path, "w") as output:
        output.write(column.deck(text, includes))
    log_path = os.path.join(folder, f"{name}.log")
    with open(log_path, "w") as log:
        done = subprocess.run(["ngspice", "-b", deck_path], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    with open(log_path, errors="replace") as log:
        text = log.read()
    if done.returncode != 0:
        raise BenchError(f"ngspice exited with {done.returncode} on {name}; see {log_path}")
    return text


def measured(folder, name, text, includes, names):
    log = run(folder, name, text, includes)
    try:
        return results(log, names)
    except BenchError as error:
        raise BenchError(f"{name}: {error}; see {os.path.join(folder, name + '.log')}")


def mismatch(includes, folder):
    """The includes with the kit's mismatch switched on after signoff's header."""
    path = os.path.join(folder, "mismatch.inc")
    with open(path, "w") as output:
        output.write("* Kit mismatch on, after the header has set it off\n.param MC_MM_SWITCH=1\n")
    return [*includes, path]


def leakage(folder, includes, vdd):
    """Nominal leakage a cell for each stored value, checked against gmin."""
    found = []
    for gmin in GMIN:
        values = measured(folder, f"model_leakage_{gmin:g}", leakage_deck("read bitline leakage", 1, gmin),
                          includes, leakage_names(1))
        check_states(values, vdd, 1)
        found.append(values)
    leak = {value: settled(*(values[f"leakage_{value}_0_pa"] * 1e-12 for values in found), f"a stored {value}")
            for value in (0, 1)}
    return leak, found[-1]["vddp_mv"] * 1e-3


def settled(first, second, what):
    """The leakage at the lower gmin, once the higher one has been shown not to count."""
    if abs(first - second) > max(GMIN_AGREEMENT * abs(second), GMIN_FLOOR):
        raise BenchError(f"leakage of {what} moved from {first:g} A to {second:g} A "
                         f"when gmin went from {GMIN[0]:g} to {GMIN[1]:g}")
    return second


def check_states(values, vdd, per_value):
    for value in (0, 1):
        for k in range(per_value):
            level = values[f"q_{value}_{k}_mv"] * 1e-3
            if (level < 0.9 * vdd) if value else (level > 0.1 * vdd):
                raise BenchError(f"a cell set to {value} sat at {level * 1e3:g} mV")


def parameters(folder, includes, netlist, vdd):
    """Block runs at the corner, and the model's parameters from them."""
    pairs = capacitance.pair_capacitance(netlist, column.TILE)
    per_cell = capacitance.column_slice(pairs, *capacitance.tile_size(netlist, column.TILE))
    tile_wire = sum(per_cell[f"rbl_v_{net}"] for net in ("gnd", "wbl", "wblb")) + per_cell["rbl_lv"] + per_cell["rbl_vr"]
    cell_wire = capacitance.total(capacitance.pair_capacitance(netlist, CELL), "RBL")

    leak, vddp = leakage(folder, includes, vdd)
    values = measured(folder, "model_leakage_spread", leakage_deck("spread of read bitline leakage",
                                                                     LEAKAGE_SAMPLES, GMIN[-1]),
                      mismatch(includes, folder), leakage_names(LEAKAGE_SAMPLES))
    check_states(values, vdd, LEAKAGE_SAMPLES)
    leak_sigma = {value: spread([values[f"leakage_{value}_{k}_pa"] * 1e-12 for k in range(LEAKAGE_SAMPLES)],
                                f"leakage of a stored {value}")[1] for value in (0, 1)}

    loads = os.path.join(folder, "model_loads.inc")
    with open(loads, "w") as output:
        output.write(f"* Wire loads from the extracted {column.TILE}\n" + column.loads(netlist))
    block = measured(folder, "model_block", block_deck(), [*includes, loads], BLOCK_NAMES)
    if block["q_selected_mv"] < 900 * vdd or block["q_neighbour_mv"] > 100 * vdd:
        raise BenchError("a selected cell lost its data during the block run")
    device = block["c_cell_sim_ff"] * 1e-15 - cell_wire
    if device <= 0:
        raise BenchError(f"the cell's RBL took {block['c_cell_sim_ff']:g} fF, under its own wire")

    names = [f"precharge_{cells}_mv" for cells in CELLS]
    levels = measured(folder, "model_precharge", precharge_deck(device + tile_wire), includes, names)

    trip = measured(folder, "model_trip", trip_deck("sense trip", 1, vdd), includes, ["trip_0_mv"])["trip_0_mv"] * 1e-3
    names = [f"trip_{k}_mv" for k in range(TRIP_SAMPLES)]
    trips = measured(folder, "model_trip_spread", trip_deck("spread of the sense trip", TRIP_SAMPLES, vdd),
                     mismatch(includes, folder), names)
    _, trip_sigma = spread([trips[name] * 1e-3 for name in names], "the sense trip")

    vvss = measured(folder, "model_sleep", sleep_deck(), includes, ["vvss_mv"])["vvss_mv"] * 1e-3
    if not 0 < vvss < vdd:
        raise BenchError(f"VVSS in sleep came out at {vvss * 1e3:g} mV")
    names = [f"hold_{value}_{k}_mv" for value in (0, 1) for k in range(HOLD_SAMPLES)]
    holds = measured(folder, "model_hold", hold_deck(HOLD_SAMPLES, vvss), mismatch(includes, folder), names)
    hold = {value: spread([holds[f"hold_{value}_{k}_mv"] * 1e-3 for k in range(HOLD_SAMPLES)],
                          f"the hold margin of a stored {value}") for value in (0, 1)}

    p = read_margin.Parameters(
        precharge={cells: levels[f"precharge_{cells}_mv"] * 1e-3 for cells in CELLS},
        q_release=block["q_release_fc"] * 1e-15,
        q_share=block["q_share_fc"] * 1e-15,
        c_cell=device + tile_wire,
        c_couple=per_cell["rbl_lv"] + per_cell["rbl_vr"],
        c_periphery=block["c_periphery_ff"] * 1e-15,
        leakage=leak,
        leakage_sigma=leak_sigma,
        stack=[(block[f"stack_{k}_mv"] * 1e-3, block[f"stack_{k}_ua"] * 1e-6) for k in range(len(STACK_LEVELS))],
        trip=trip,
        trip_sigma=trip_sigma,
        hold_mean={value: hold[value][0] for value in (0, 1)},
        hold_sigma={value: hold[value][1] for value in (0, 1)})
    p.check()
    extra = {"vddp_mv": vddp * 1e3, "vvss_sleep_mv": vvss * 1e3, "c_device_ff": device * 1e15,
             "c_wire_ff": tile_wire * 1e15}
    return p, extra


def column_margin(folder, header, netlist_path, netlist):
    """read1_margin_mv of the transistor column at the corner, by the column bench's own code."""
    loads = os.path.join(folder, "column_loads.inc")
    with open(loads, "w") as output:
        output.write(f"* Wire loads from the extracted {column.TILE}\n" + column.loads(netlist))
    with open(column.DECK) as source:
        template = source.read()
    log = run(folder, "column", template, [header, netlist_path, loads])
    try:
        return column.figures(log)["read1_margin_mv"]
    except column.BenchError as error:
        raise BenchError(f"column: {error}; see {os.path.join(folder, 'column.log')}")


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------
def figures(p, extra, column_mv):
    """{name: value} of everything the bench prints."""
    found = {}
    for cells in CELLS:
        pattern, margin = read_margin.worst_margin(p, cells)
        suffix = "" if cells == read_margin.ROWS else f"_{cells}"
        found[f"read1_margin{suffix}_mv"] = margin * 1e3
        if cells == read_margin.ROWS:
            worst_pattern, worst_margin = pattern, margin
    found["column_read1_margin_mv"] = column_mv
    found["read1_error_mv"] = abs(found["read1_margin_mv"] - column_mv)

    cells, (stored, neighbours) = read_margin.ROWS, worst_pattern
    c_rbl = read_margin.capacitance(p, cells)
    swing = read_margin.neighbour_swing(p, cells, stored, read_margin.READ_TIME)
    found.update({
        "worst_background": stored,
        "worst_neighbours": neighbours,
        "rbl1_mv": read_margin.rbl_level(p, cells, worst_pattern) * 1e3,
        "v_precharge_mv": read_margin.precharge_level(p, cells) * 1e3,
        "release_mv": p.q_release / c_rbl * 1e3,
        "share_mv": p.q_share / c_rbl * 1e3,
        "leakage_sag_mv": read_margin.leakage_sag(p, cells, stored, read_margin.READ_TIME) * 1e3,
        "coupling_mv": read_margin.coupling(p, cells, swing) * 1e3,
        "neighbour_swing_mv": swing * 1e3,
        "leakage_0_pa": p.leakage[0] * 1e12,
        "leakage_1_pa": p.leakage[1] * 1e12,
        "leakage_sigma_0_pa": p.leakage_sigma[0] * 1e12,
        "leakage_sigma_1_pa": p.leakage_sigma[1] * 1e12,
        "c_rbl_ff": c_rbl * 1e15,
        "c_cell_ff": p.c_cell * 1e15,
        "c_couple_ff": p.c_couple * 1e15,
        "c_periphery_ff": p.c_periphery * 1e15,
        "read_current_ua": read_margin.read_current(p, read_margin.precharge_level(p, cells)) * 1e6,
        "trip_mv": p.trip * 1e3,
        "trip_sigma_mv": p.trip_sigma * 1e3,
        "sense_error_log10": read_margin.sense_error_log10(
            worst_margin, p.trip_sigma, read_margin.bitline_sigma(p, cells, stored)),
        "hold_0_mean_mv": p.hold_mean[0] * 1e3,
        "hold_0_sigma_mv": p.hold_sigma[0] * 1e3,
        "hold_1_mean_mv": p.hold_mean[1] * 1e3,
        "hold_1_sigma_mv": p.hold_sigma[1] * 1e3,
        "retention_failure_log10": read_margin.worst_retention_log10(p),
        **extra})
    for name, value in found.items():
        if not math.isfinite(value):
            raise BenchError(f"{name} came out as {value}")
    return found


def main():
    try:
        header, netlist_path, folder = (os.environ[f"SIGNOFF_{name}"] for name in ("HEADER", "NETLIST", "DIR"))
        vdd = float(os.environ["SIGNOFF_VDD"])
    except KeyError as missing:
        raise SystemExit(f"model.py: {missing} is not set; signoff runs this bench")
    with open(netlist_path) as source:
        netlist = source.read()

    includes = [header, netlist_path]
    try:
        p, extra = parameters(folder, includes, netlist, vdd)
        found = figures(p, extra, column_margin(folder, header, netlist_path, netlist))
    except (BenchError, read_margin.ModelError, capacitance.NetlistError) as error:
        raise SystemExit(f"model.py: {error}")
    for name, value in found.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
