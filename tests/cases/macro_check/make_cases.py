#!/usr/bin/env python3
# ==============================================================================
# make_cases.py          Waveform cases for the macro bench's measurements
# ==============================================================================
"""Writes the small waveform files beside it. The files are committed; rerun
this script after changing it."""

import math
import os

HERE = os.path.dirname(os.path.abspath(__file__))
# Ramp windows of 40 ps steps after 11 ns (wake) and 95 ns (entry)
FINE_NS = [round(start + 0.04 * step, 3) for start in (11.0, 95.0) for step in range(1, 6)]
TIMES_NS = sorted([0, 10, 11, 20, 25, 30, 40, 41, 55, 56, 60, 61, 90, 95, 100] + FINE_NS)
SUPPLY = 1.8
WORDLINES = ("wwl_126", "rwl_126", "wwl_127", "rwl_127")
FLOPS = ("xseq.n_reset_meta", "xseq.n_reset_n", "xseq.n_step_0_", "xseq.n_power_on",
         "ready", "acc_en", "clamp", "iso")
HEADER = "@m.xpsw.xhdr.msky130_fd_pr__pfet_01v8[id]"
PULLDOWN = "@m.xpsw.xpd.msky130_fd_pr__nfet_01v8[id]"
PULLDOWN_GATE = "xpsw.pulldown_gate"
ENABLES = ("we", "sae", "wlen_w", "wlen_r", "pch_b")
STORAGE = tuple(f"xcell_{row}_{bit}.{node}" for row in (127, 126) for bit in (0, 1) for node in ("q", "qb"))
LEAKAGE = 5e-12

# Sleep entered from an active macro: entry at 100 us, wake at 1100 us
RETENTION_TIMES_NS = [step * 10e3 for step in range(121)]
ENTRY_NS = 100e3
VVSS_LEVEL = 0.4


def step(rise_ns, times=TIMES_NS):
    """0 V until rise_ns, the supply one nanosecond later."""
    return [0.0 if at <= rise_ns else SUPPLY for at in times]


def ramp(start_ns, stop_ns, first, last, times=TIMES_NS):
    """first until start_ns, last from stop_ns, a straight line between."""
    values = []
    for at in times:
        share = min(max((at - start_ns) / (stop_ns - start_ns), 0.0), 1.0)
        values.append(first + share * (last - first))
    return values


def pulse(height, rise_ns, fall_ns, times=TIMES_NS):
    """height from rise_ns to fall_ns, 0 V one nanosecond either side."""
    return [height if rise_ns < at < fall_ns + 1 else 0.0 for at in times]


def write(folder, name, columns, times=TIMES_NS):
    os.makedirs(os.path.join(HERE, folder), exist_ok=True)
    names = ["time"] + list(columns)
    with open(os.path.join(HERE, folder, name), "w") as output:
        output.write(" ".join(names) + "\n")
        for index, at in enumerate(times):
            values = [at * 1e-9] + [columns[key][index] for key in columns]
            output.write(" ".join(f"{value:.6e}" for value in values) + "\n")


def scenario(q_rises, captured, levels=None, inrush=2e-3, droop=0.02, rails_ns=20, pulses=None, overlap=20e-6,
             access_ns=30):
    """Q bits rising at the given times, held at fixed levels or pulsed, host flops holding
    the captured word from 60 ns. SLEEP falls at 10 ns, HDR_EN rises at 10.5 ns, VDDP and
    VVSS ramp from 11 ns to rails_ns, and the supply, the header (0.9 of the supply's
    peak) and the VDDP pull-down peak at 11 ns. ACC_EN rises half-way from access_ns to
    the next time point. HDR_EN falls from 95 ns to 0.3 V at 95.04 ns, the pull-down gate rises
    at 95.10 ns, while VDDP dips by 50 mV from 95.12 ns."""
    levels, pulses = levels or {}, pulses or {}
    current = [-inrush if at == 11 else -1e-3 for at in TIMES_NS]
    vddp = [level - (0.05 if at >= 95.12 else 0.0) for level, at in zip(ramp(11, rails_ns, 0.0, SUPPLY), TIMES_NS)]
    columns = {"v(clk)": [0.0] * len(TIMES_NS),
               "v(sleep)": [SUPPLY if at <= 10 else 0.0 for at in TIMES_NS],
               "i(vdd)": current,
               "v(vdd)": [SUPPLY - droop if at == 11 else SUPPLY for at in TIMES_NS],
               "v(hdr_en)": [SUPPLY if 10 < at <= 95 else (0.3 if at > 95 else 0.0) for at in TIMES_NS],
               "v(vddp)": vddp,
               "v(vvss)": ramp(11, rails_ns, 0.6, 0.0)}
    for bit in range(16):
        if bit in q_rises:
            columns[f"v(q_{bit})"] = step(q_rises[bit])
        elif bit in pulses:
            columns[f"v(q_{bit})"] = pulse(*pulses[bit])
        else:
            columns[f"v(q_{bit})"] = [levels.get(f"q_{bit}", 0.0)] * len(TIMES_NS)
    for bit in range(16):
        columns[f"v(qc_{bit})"] = step(60) if (captured >> bit) & 1 else [0.0] * len(TIMES_NS)
    for name in WORDLINES:
        columns[f"v({name})"] = [levels.get(name, 0.0)] * len(TIMES_NS)
    for name in FLOPS:
        columns[f"v({name})"] = [0.0] * len(TIMES_NS)
    columns["v(acc_en)"] = step(access_ns)
    columns[HEADER] = [-0.9 * inrush if at == 11 else -1e-4 for at in TIMES_NS]
    columns[PULLDOWN] = [overlap if at == 11 else LEAKAGE for at in TIMES_NS]
    columns[f"v({PULLDOWN_GATE})"] = step(95.08)
    for name in ENABLES:
        columns[f"v({name})"] = [levels.get(name, 0.0)] * len(TIMES_NS)
    columns["v(lat)"] = [level - levels.get("lat", 0.0) for level in vddp]
    for name in STORAGE:
        columns[f"v({name})"] = [SUPPLY if name.endswith("qb") else 0.0] * len(TIMES_NS)
    return columns


def retention(vddp_tau_ns=100e3, vvss_tau_ns=200e3, flip=None):
    """Asleep from ENTRY_NS: VDDP decays from the supply and VVSS rises to VVSS_LEVEL.
    flip names a flip-flop that falls at 500 us and rises again at 600 us."""
    times = RETENTION_TIMES_NS
    after = [max(at - ENTRY_NS, 0.0) for at in times]
    columns = {"v(clk)": [0.0] * len(times),
               "v(sleep)": [SUPPLY] * len(times),
               "i(vdd)": [-1e-9] * len(times),
               "v(vdd)": [SUPPLY] * len(times),
               "v(hdr_en)": [0.0] * len(times),
               "v(vddp)": [SUPPLY * math.exp(-span / vddp_tau_ns) for span in after],
               "v(vvss)": [VVSS_LEVEL * (1 - math.exp(-span / vvss_tau_ns)) for span in after]}
    for name in [f"q_{bit}" for bit in range(16)] + [f"qc_{bit}" for bit in range(16)] + list(WORDLINES):
        columns[f"v({name})"] = [0.0] * len(times)
    for name in FLOPS:
        flipped = [SUPPLY if not (name == flip and 500e3 <= at < 600e3) else 0.0 for at in times]
        columns[f"v({name})"] = flipped
    columns[HEADER] = [-1e-12] * len(times)
    columns[PULLDOWN] = [1e-12] * len(times)
    columns[f"v({PULLDOWN_GATE})"] = [SUPPLY] * len(times)
    for name in ENABLES + ("lat",):
        columns[f"v({name})"] = [0.0] * len(times)
    for name in STORAGE:
        columns[f"v({name})"] = [SUPPLY if name.endswith("qb") else 0.0] * len(times)
    return columns


def case(folder, first, second, third=None):
    write(folder, "macro_1.txt", first)
    write(folder, "macro_2.txt", second)
    write(folder, "macro_3.txt", third or retention(), RETENTION_TIMES_NS)


def main():
    glitch = {2: (0.6, 55, 60)}
    case("good", scenario({0: 40, 1: 55}, 0x0003), scenario({}, 0x0001, inrush=1e-3, droop=0.01, pulses=glitch))
    case("swapped", scenario({0: 55, 1: 40}, 0x0003), scenario({}, 0x0001, pulses=glitch))
    case("one_wrong", scenario({0: 40}, 0x0001), scenario({}, 0x0001, pulses=glitch))
    case("asleep_high_first",
         scenario({0: 40, 1: 55}, 0x0003, {"q_5": 0.7, "wwl_127": 0.4}),
         scenario({}, 0x0001, {"q_3": 0.3, "rwl_126": 0.2}, pulses=glitch))
    case("asleep_high_second",
         scenario({0: 40, 1: 55}, 0x0003, {"q_3": 0.3, "rwl_126": 0.2}),
         scenario({}, 0x0001, {"q_5": 0.7, "wwl_127": 0.4}, pulses=glitch))
    case("wake_first",
         scenario({0: 40, 1: 55}, 0x0003, inrush=5e-3, droop=0.05, rails_ns=20),
         scenario({}, 0x0001, inrush=3e-3, droop=0.03, rails_ns=25, pulses=glitch, overlap=50e-6))
    case("wake_second",
         scenario({0: 40, 1: 55}, 0x0003, inrush=3e-3, droop=0.03, rails_ns=25, overlap=50e-6),
         scenario({}, 0x0001, inrush=5e-3, droop=0.05, rails_ns=20, pulses=glitch))
    case("rails_late", scenario({0: 40, 1: 55}, 0x0003, rails_ns=40), scenario({}, 0x0001, pulses=glitch))
    case("glitch_first", scenario({0: 40, 1: 55}, 0x0003),
         scenario({}, 0x0001, pulses={2: (0.6, 55, 60), 4: (0.3, 41, 60)}))
    case("glitch_second", scenario({0: 40, 1: 55}, 0x0003),
         scenario({}, 0x0001, pulses={2: (0.3, 41, 60), 4: (0.6, 55, 60)}))
    case("vddp_high", scenario({0: 40, 1: 55}, 0x0003), scenario({}, 0x0001, pulses=glitch),
         retention(vddp_tau_ns=500e3))
    case("vvss_unsettled", scenario({0: 40, 1: 55}, 0x0003), scenario({}, 0x0001, pulses=glitch),
         retention(vvss_tau_ns=500e3))
    case("flop_flips", scenario({0: 40, 1: 55}, 0x0003), scenario({}, 0x0001, pulses=glitch),
         retention(flip="xseq.n_reset_n"))
    case("mode_first",
         scenario({0: 40, 1: 55}, 0x0003, {"we": 0.3, "lat": 0.2}, overlap=50e-6),
         scenario({}, 0x0001, {"we": 0.1, "lat": 0.05}, pulses=glitch, access_ns=40))
    case("mode_second",
         scenario({0: 40, 1: 55}, 0x0003, {"we": 0.1, "lat": 0.05}, access_ns=40),
         scenario({}, 0x0001, {"we": 0.3, "lat": 0.2}, pulses=glitch, overlap=50e-6))
    case("garbled", scenario({0: 40, 1: 55}, 0x0003), scenario({}, 0x0001, pulses=glitch))
    with open(os.path.join(HERE, "garbled", "macro_2.txt"), "a") as output:
        output.write("1.0e-07 0.0 nan?\n")


if __name__ == "__main__":
    main()
