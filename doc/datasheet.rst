..
   ==============================================================================
   datasheet.rst          Becwell 2 kb sleep-retention SRAM macro
   ==============================================================================

=====================================================
Becwell: 2 kb sleep-retention SRAM macro on SKY130
=====================================================

1. Description
==============

Becwell stores 128 words of 16 bits in a 128 by 16 array of 10T cells, one
word a row, on the SKY130 process with its 1.8 V devices. It is built for an
ECG patch that sleeps for most of its life. In sleep every bit is kept at a
fraction of a nanoampere at 27 C with CLK stopped, and a correct read is ready
within 200 ns of waking.

Each cell is a 6T latch with a four-nMOS read port (MR1 to MR4). In an
unselected row MR4 holds the port's internal node near VDD whatever the cell
stores, so the leakage into the read bitline (RBL) does not depend on data and
the bitline needs no keeper. A read precharges RBL while CLK is high and drives
the wordline while CLK is low, and a skewed inverter senses RBL into a latch
that closes on the next rising edge. A write drives all 16 columns of the row
through cross-coupled write drivers, so no cell is ever half selected.

The array's sources sit on a virtual ground VVSS and the periphery on a
switched supply VDDP. In sleep the pFET header turns off, an nMOS pull-down
holds VDDP at 0 V, and the nMOS footer opens, so that a diode-connected nMOS clamps VVSS a few hundred
millivolts above VSS. A sequencer on the always-on VDD orders entry and wake,
clamps every wordline low and isolates every Q output low while VDDP is off.

2. Pins
=======

The host drives every input from its own logic on VDD, just after a rising
edge of CLK. The pins are listed below.

.. list-table::
   :header-rows: 1
   :widths: 14 8 78

   * - Pin
     - Dir
     - Function
   * - CLK
     - in
     - Clock, 10 to 25 MHz with 50% duty while awake. It may stop low from the
       second rising edge after SLEEP is sampled high, and must run again
       before SLEEP falls. The sleep current of section 6 holds only with CLK
       stopped, since a running clock switches the sequencer's flip-flops on
       every edge.
   * - RST_N
     - in
     - Asynchronous reset, low. The macro starts asleep, and steps resume on
       the third rising edge after RST_N rises.
   * - SLEEP
     - in
     - Sleep request, high, sampled on the rising edge. Its fall turns the
       power switches on at once.
   * - READY
     - out
     - High while the macro is awake.
   * - CEN, WEN
     - in
     - Chip enable and write enable, low.
   * - A[6:0]
     - in
     - Row address.
   * - D[15:0]
     - in
     - Write data.
   * - Q[15:0]
     - out
     - Read data, valid before the next rising edge, low in sleep.
   * - VDD, VSS
     - power
     - 1.62 to 1.98 V, 0 to 70 C.

The Q latch opens with the sense enable, before the wordline rises, while RBL
is still at its precharge level. Every read therefore drives Q high first, and
a read of 0 shows a pulse on Q before Q settles low, even after a read of 0.
The host must sample Q on the next rising edge only.

3. Access timing
================

An access starts on the rising edge at which CEN is low. While CLK is high the
read bitlines are precharged and the address is decoded. While CLK is low the
wordline is driven and Q follows the bitline. After the next rising edge the
address and data latches reopen only once the wordline and write enables have
fallen at the far end of their wires. The figures below name their corner
and come from the sign-off run named in section 5 (the CI run).

.. list-table::
   :header-rows: 1
   :widths: 50 20 30

   * - Quantity
     - Value
     - Run and view
   * - Wordline rise to Q, slower of a read of 1 and of 0
     - 3.09 ns (ss_cold)
     - column bench, CI run, transistors
   * - Q pulse on a read of 0 after a read of 0 (tt)
     - 1786 mV for 2.09 ns
     - macro bench, CI run, transistors
   * - Read energy per word, one row decode included (tt)
     - 13.9 pJ
     - macro bench, CI run, transistors

4. Sleep and wake
=================

The sequencer moves on rising CLK edges, except that SLEEP low sets the
flip-flop that drives HDR_EN and FTR_EN at once, without a clock, so SLEEP
falling turns the header and footer on. They turn off only on the edge that
ends sleep entry, or on an edge that samples SLEEP high while asleep. While
VDDP is off or ramping, ISO holds every periphery enable idle and CLAMP holds
every wordline low. Its steps are below.

.. list-table::
   :header-rows: 1
   :widths: 22 40 38

   * - Edge after SLEEP is sampled
     - Sleep entry
     - Wake
   * - before
     -
     - SLEEP falls: header and footer on, VDDP and VVSS recover.
   * - 0
     - READY low. An access started on this edge completes.
     - CLAMP and ISO low, READY high. An access may start on this edge.
   * - 1
     - Accesses disabled, wordline clamps on. The host has captured the last
       Q.
     -
   * - 2
     - ISO high, header and footer off. CLK may stop.
     -

The first read after wake is ready about 1.5 periods plus 10 ns after SLEEP
falls. The header gate is slewed so that the inrush stays a few milliamperes.
The figure below shows a wake from the deepest sleep at 10 MHz at tt (macro
bench, bitcell extracted, periphery schematic, run by `make datasheet`).

.. image:: wake.png

The wake figures of the CI run of section 5 are given in the table below,
each the worst of the five corners, with VDD fed through 5 Ohm and 2 nH and
decoupled by 100 pF. In the same runs Q stayed under 5.19 mV and the
wordlines under 0.05 mV while isolated.

.. list-table::
   :header-rows: 1
   :widths: 50 20 30

   * - Quantity
     - Value
     - Run and view
   * - SLEEP falling to the first correct Q at 10 MHz
     - 153.2 ns (ss_cold)
     - macro bench, CI run, transistors
   * - Peak supply current at wake
     - 4.71 mA (ff_hot)
     - macro bench, CI run, transistors
   * - VDD droop at wake
     - 24.5 mV (ff_hot)
     - macro bench, CI run, transistors
   * - VDDP and VVSS within 5% of VDD after HDR_EN rises
     - 24.9 ns (ss_cold)
     - macro bench, CI run, transistors
   * - Header's own peak current at wake
     - 3.73 mA (ff_hot)
     - macro bench, CI run, transistors

In sleep an nMOS pull-down holds VDDP at 0 V. Its gate is NOR(HDR_EN,
header_on), header_on being the header's gate through an always-on inverter,
so it falls as soon as HDR_EN rises at wake, well before the slowly slewed
header gate reaches the header's threshold, and rises at entry only once the
header gate has crossed that inverter's trip. The table below gives the mode
changes of the macro bench, from the CI run of section 5 (bitcell extracted,
periphery schematic), each the worst of the five corners.

.. list-table::
   :header-rows: 1
   :widths: 50 20 30

   * - Quantity
     - Value
     - Run and view
   * - HDR_EN rising to ACC_EN rising, every wake at 25 MHz
     - 38.61 ns minimum (sf_cold)
     - macro bench, transistors
   * - HDR_EN rising to ACC_EN rising, reset released with SLEEP low
     - 118.58 ns minimum (sf_cold)
     - macro bench, transistors
   * - Charge through header and pull-down together, at entry
     - 0.92 fC (ff_hot)
     - macro bench, transistors
   * - Charge through header and pull-down together, at wake
     - 0.00012 fC (ff_hot)
     - macro bench, transistors
   * - HDR_EN falling to the pull-down's gate rising, at entry
     - 2.63 ns (ss_cold)
     - macro bench, transistors
   * - Highest enable while VDDP ramps (WE, SAE, WLEN_W, WLEN_R, PCH_B)
     - 61.4 mV (PCH_B, tt)
     - macro bench, transistors
   * - LAT below VDDP once VDDP has settled, before the access edge
     - 5.1 mV (ff_hot)
     - macro bench, transistors
   * - Lowest HDR_EN and VDDP dip in a SLEEP pulse of three periods
     - -67.3 mV (ss_cold), 18.7 mV (ff_hot)
     - macro bench, transistors

A SLEEP pulse that is sampled high on three edges completes the entry, so
HDR_EN falls on entry edge 2 and rises again when SLEEP falls just after it.
The header gate does not reach the sense inverter's trip in that time, so the
pull-down stays off and VDDP only sags.

The table below gives the deep sleep of 300 ms entered from the active macro,
from the same CI run, each the worst of the five corners.

.. list-table::
   :header-rows: 1
   :widths: 50 20 30

   * - Quantity
     - Value
     - Run and view
   * - VDDP at the wake
     - 0.020 mV (ff_hot)
     - macro bench, transistors
   * - Entry to VVSS within 10 mV of its level
     - 51.9 ms (ss_cold)
     - macro bench, transistors
   * - VVSS in deep sleep
     - 75 to 294 mV
     - macro bench, transistors
   * - Sequencer flip-flop changes with CLK stopped
     - 0
     - macro bench, transistors
   * - Pull-down's peak current in the wake window (CLK lifting the
       collapsed VDDP)
     - 2.18 uA (sf_cold)
     - macro bench, transistors
   * - Pull-down leakage awake
     - 2.8 pA (ff_hot)
     - macro bench, transistors

Every ramp of VDDP and VVSS in the macro bench runs on a bounded time step:
under 50 ps for 50 ns after each edge of HDR_EN and FTR_EN, and through every
sleep a step under 0.4% of the time since entry for the first microsecond and
1% after it, so that no rail or storage node moves more than 10 mV in one
step. The bench refuses a run that breaks either bound. The largest step in a
ramp window was 45.8 ps and the largest move in one step asleep
5.31 mV in the CI run.

5. Results against the specification
====================================

The table gives every row of the specification with its figure. The figures
come from `signoff run signoff/becwell.toml` run by `.ci/run` in a clean clone
of commit 078603d on 2026-12-25, which ended SIGNOFF PASS. The corners
are tt (1.8 V, 27 C), ss_cold (1.62 V, 0 C), ff_hot (1.98 V, 70 C), sf_cold
(1.62 V, 0 C) and fs_hot (1.62 V, 70 C). The transistor rows simulate the
bitcell as extracted from its layout and the column's wire loads from the
extracted tile, while the other blocks are schematics with estimated wire
loads. Limits are maxima for errors, time, current, energy, drift and
violations, and minima for margins and slack.

.. list-table::
   :header-rows: 1
   :widths: 24 26 12 26 12

   * - Row
     - Figure
     - Limit
     - Worst of the row
     - View
   * - function_typical
     - macro.errors
     - 0 bits
     - 0 (tt)
     - transistors
   * - function
     - macro.errors
     - 0 bits
     - 0 (all five corners)
     - transistors
   * - read_access
     - column.t_access_ns
     - 10 ns
     - 3.09 ns (ss_cold)
     - transistors
   * - read_one_margin
     - column.read1_margin_mv
     - 300 mV
     - 616 mV (ff_hot, 1.62 V)
     - transistors
   * - read_one_margin_mismatch
     - column.read1_margin_mv
     - 300 mV
     - 604 mV (ff_hot, 1.62 V, sample 9 of 10)
     - transistors
   * - retention_hnm
     - hold.hnm_mv
     - 120 mV
     - 386 mV (sf_cold, sample 6 of 20)
     - transistors
   * - sleep_current
     - sleep.i_sleep_na
     - 150 nA
     - 0.303 nA (tt)
     - transistors
   * - wake_time
     - macro.t_wake_ns
     - 200 ns
     - 153.2 ns (ss_cold)
     - transistors
   * - read_energy
     - macro.read_energy_pj
     - 20 pJ
     - 13.9 pJ (tt)
     - transistors
   * - clamp_settled
     - sleep.drift_mv
     - 5 mV
     - 0.0053 mV (ss_cold)
     - transistors
   * - model_agreement
     - model.read1_error_mv
     - 30 mV
     - 2.84 mV (ff_hot, 1.98 V)
     - model and transistors
   * - read_one_margin_512 (stretch)
     - model.read1_margin_512_mv
     - 100 mV
     - 696 mV (ff_hot, 1.98 V)
     - model
   * - sequencer_bench
     - sequencer_sim.failures
     - 0
     - 0
     - RTL and Yosys netlist
   * - sequencer_reset
     - sequencer_sim.unknown_outputs
     - 0
     - 0
     - RTL
   * - sequencer_routed
     - sequencer_flow.violations
     - 0
     - 0
     - routed flow netlist
   * - sequencer_slack_slow
     - sequencer_flow.slack_slow_ns
     - 0 ns
     - 0.624 ns (hold)
     - routed flow netlist
   * - sequencer_slack_fast
     - sequencer_flow.slack_fast_ns
     - 0 ns
     - 0.155 ns (hold)
     - routed flow netlist

Every row is met. At 1.62 V the model gives 612 mV with 512 cells per
bitline. The tile's configuration passed DRC, LVS and tile_function in the
same run, and each of the five planted faults was caught.

6. Sleep current
================

The sleep bench holds the whole slice asleep with CLK stopped for 200 ms, once
with the array storing 0 and once storing 1, takes the worse and meters the
supply by part, with gmin low enough that a ten-fold cut moves the
total by under 1%. The parts at tt, 1.8 V, 27 C are given below (CI run,
bitcell extracted, periphery schematic).

.. list-table::
   :header-rows: 1
   :widths: 60 20

   * - Part
     - nA
   * - Array, 2048 cells without the MR4 path
     - 0.168
   * - MR4 path of the read ports
     - 0.028
   * - Isolation NORs
     - 0.001
   * - Sequencer
     - 0.100
   * - Power switch
     - 0.005
   * - Host pins held high
     - 0.000
   * - Total
     - 0.303

The two stored values differ by under 0.1%. VVSS settles at 283 mV and VDDP,
held by its pull-down, under 1 uV. Before the pull-down and the present
sequencer netlist the total at 70 C was 3.2 nA at tt, 1.4 nA at ss and
12.7 nA at ff; the sweep below has not been rerun since.

The current over temperature at 1.8 V is shown below for tt, ss and ff (`make
sleep-curve`, table `doc/sleep_curve.csv`, run on 2026-12-24).

.. image:: sleep_current.png

7. Read-one margin and the model
================================

A bitline reading 1 must stay above the sense trip for the 10 ns after the
wordline rises. The Python model under `model/` takes its parameters from
block simulations at the corner and gives the margin as

   V_RBL(t) = V_pch + (Q_rel - Q_share) / C_RBL - (N - 1) I_leak t / C_RBL
   - (N c_couple / C_RBL) dV_n(t)

   margin = V_RBL(10 ns) - V_trip

where N is the cells per bitline, C_RBL = N c_cell + C_per, V_pch the
precharge level, Q_rel the charge the precharge device releases as it turns
off, Q_share the charge the selected cell draws from RBL, I_leak the leakage of
one unselected cell for the stored value, c_couple the cell's coupling to both
neighbouring RBLs and dV_n the fall of a neighbour reading 0. The worst of the
stored values and neighbour data is taken. The sense error probability is the
normal tail at margin / sqrt(sigma_trip^2 + sigma_bl^2), with the bitline
spread sigma_bl = sqrt(N - 1) sigma_leak t / C_RBL, and the retention failure
probability is the normal tail at the mean over the sigma of the hold margin.

The `model` bench runs the transistor column at the same corner and prints the
difference. The figures of the CI run are below.

.. list-table::
   :header-rows: 1
   :widths: 46 27 27

   * - Quantity at ff_hot
     - 1.62 V
     - 1.98 V
   * - Read-one margin, model
     - 616.6 mV
     - 699.7 mV
   * - Read-one margin, transistor column
     - 615.8 mV
     - 696.7 mV
   * - Difference
     - 0.85 mV
     - 3.05 mV
   * - Margin with 512 and 1024 cells, model
     - 612.5 and 466.0 mV
     - 695.7 and 623.9 mV
   * - Sense trip and its mismatch sigma
     - 986.6 and 8.33 mV
     - 1261.0 and 5.66 mV
   * - C_RBL, 128 cells
     - 190.2 fF
     - 188.8 fF
   * - Leakage of one unselected cell, either value
     - 0.094 pA
     - 0.094 pA
   * - Hold margin in sleep, mean and sigma
     - 536 and 22 mV
     - 644 and 26 mV
   * - log10 of the sense error probability
     - -1193
     - -3316
   * - log10 of the retention failure probability
     - -131
     - -132

Over the 27 runs of `make margin-curve` the model and the column differ by at
most 3.05 mV.

The figure below compares model and transistor column over supply and
temperature at tt, ss and ff (`make margin-curve`, table
`doc/margin_curve.csv`, model and extracted bitcell).

.. image:: margin_supply.png

The margin against the number of cells per bitline, from the model alone, is
shown below. The 1024-cell point is the bank of a later macro.

.. image:: margin_cells.png

8. Sequencer
============

The sequencer is SystemVerilog, synthesised by Yosys onto sky130_fd_sc_hd for
the transistor benches (`make rtl`), without the cells that the OpenROAD
flow's platform does not use. Its step register keeps the RTL's encoding, in
which one bit changes a step, through Yosys and through the flow. The RTL has
nine register bits and each netlist eight flip-flops, because CLAMP shares
step[1]'s. HDR_EN and FTR_EN come from one flip-flop with an asynchronous set
and clear (sky130_fd_sc_hd__dfbbp_1) through port buffers alone. SLEEP low
sets it without a clock, in reset too, and only an edge whose next step is
asleep clears it, or the reset while SLEEP is high, so no timing of SLEEP
against CLK can pulse the switches off. A reset with SLEEP low keeps the
switches on.

The Icarus bench compares all six outputs with a model of the step table after
every CLK edge and every input change, and fails any fall of HDR_EN or FTR_EN
that the model does not make, however short. It runs wake from reset, sleep
entry, SLEEP falling after each entry edge and with CLK stopped, SLEEP
changing 0.5 ns before and after edges, SLEEP rising 0.3 ns after the wake
edge and 0.1 ns before every step's edge, SLEEP falling and rising between two
edges while asleep, RST_N asserted at every step, and 40,000 fixed-seed random
cycles. An upset bench forces every code of every register across an edge
with SLEEP high and with SLEEP low, and requires the outputs to reach the
asleep or awake state within three edges. Both run on the RTL and on the
Yosys netlist with the kit's cell models, and the flow bench runs them on the
routed netlist. A reset test counts the outputs still unknown once RST_N falls
with CLK stopped (RTL). Slack and routing come from the routed netlist, timed
alone at ss_100C_1v60 and ff_n40C_1v95 with a 5% derate and the routed
parasitics.

.. list-table::
   :header-rows: 1
   :widths: 50 20 30

   * - Quantity
     - Value
     - Run and view
   * - Bench and upset failures
     - 0
     - CI run, RTL and Yosys netlist
   * - Outputs unknown after reset
     - 0
     - CI run, RTL
   * - Routing violations and routed-netlist bench failures
     - 0
     - CI run, routed flow netlist
   * - Worst slack at ss_100C_1v60 (hold)
     - 0.624 ns
     - CI run, routed flow netlist
   * - Worst slack at ff_n40C_1v95 (hold)
     - 0.155 ns
     - CI run, routed flow netlist

Setup slack is above 25 ns at both corners against the 40 ns period.

SLEEP is timed against CLK as an input delay of 0.2 to 4.0 ns after the
rising edge, both as data of the step register and as the power flip-flop's
asynchronous set. The table below gives SLEEP's slack from the routed netlist
(flow bench, sequencer_flow bench of the CI run of section 5). SLEEP must not change from 1.85 ns to 0.16 ns
before a rising edge of CLK, the start set by setup at ss_100C_1v60 and the
end by the set's removal at ff_n40C_1v95.

.. list-table::
   :header-rows: 1
   :widths: 24 19 19 19 19

   * - Corner
     - Setup
     - Hold
     - Recovery
     - Removal
   * - ss_100C_1v60
     - 34.146 ns
     - 1.119 ns
     - 34.504 ns
     - 0.702 ns
   * - ff_n40C_1v95
     - 35.310 ns
     - 0.461 ns
     - 35.386 ns
     - 0.356 ns

9. Layout
=========

The bitcell and an 8 by 8 tile of it are drawn by `layout/bitcell_tile.py`.
The cell pitch is 3.525 um by 4.505 um, 15.88 um2, so the 2048-cell array
core is about 0.033 mm2 before periphery. Every read bitline runs on metal2
between its own WBL and WBLB, which the write driver holds high outside
writes. The tile passes the kit's KLayout and Magic rule decks and LVS, and
its extracted netlist writes and reads checkerboard and inverse at all five
corners (`signoff run signoff/tile.toml`, same CI run).

Each cell's p-tap strip stops 0.135 um short of the cell's sides, so psdm
encloses its ends by 0.135 um at the edge of the array and the strips of side
neighbours are 0.27 um apart. Neither rule deck checks the enclosure of
diffusion and taps by nsdm and psdm (nsd.5a and psd.5a, 0.125 um), so
`make implant-check` checks it, and found no violation in the cell or the tile
when run here on 2026-12-26.

.. image:: bitcell_tile.png

10. Not yet characterised
=========================

The items below are open.

- The periphery is not drawn. Every figure except the bitcell's and the
  tile's comes from schematics with estimated wire loads.
- Noise is not simulated in transient. The hold margin is a static margin
  with mismatch.
- The input-latch race is not given as a margin, the read energy is taken on
  a row change that toggles one predecode pair, and Q still pulses high on a
  read of 0 (design review, section 4).
- The cell is 15.88 um2 and not yet compacted.
