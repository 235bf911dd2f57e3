<!--
==============================================================================
README.md          Becwell 2 kb sleep-retention SRAM macro
==============================================================================
-->

# Becwell

Becwell is a 2 kb SRAM hard macro, 128 words of 16 bits, on SKY130 for an ECG
patch that spends most of its life asleep. Every bit is kept in sleep at well
under a nanoampere at 27 C with CLK stopped, and a correct read is ready within
200 ns of waking. The 10T cell has a four-nMOS read port (MR1 to MR4) that
holds its internal node high in every unselected row, so the leakage into the
read bitline does not depend on the stored data and the bitline needs no
keeper. In sleep the periphery supply VDDP collapses, and a footer with a diode
clamp lifts the array's ground VVSS a few hundred millivolts above VSS.

## 1. Block diagram

The figure below shows the blocks and the nets between them. The sequencer,
the wordline clamps and the isolation stage on Q sit on the always-on VDD, and
everything else in the periphery on VDDP.

```
          always-on VDD            |                   switched VDDP
                                   |
  CLK, RST_N, SLEEP                |  CLK, CEN, WEN
        |                          |      |
        v                          |      v
    sequencer ------ ACC_EN -------|--> timing_ctrl --- PCH_B ------> rbl_precharge x 16
     |  |  |                       |     |   |   |                         |
     |  |  +-- READY               |     |   |   +------- SAE ----> sense_skewed x 16 --> Q[15:0]
     |  |                          |     |   +-- WE, LAT --> write_driver x 16 <-- D[15:0]
     |  +-- CLAMP, ISO ------------|-----|-----> row clamps, Q isolation  |
     |                             |     | LAT, WLEN_R, WLEN_W            | WBL, WBLB
  HDR_EN, FTR_EN                   |     v                                v
     |                             |  predecoder -- PA, PB --> row_driver x 128
     v                             |  (A[6:0])                   | WWL, RWL, RWLB
  power_switch -- VDDP ------------|-------------------------->  v
     |                             |                        bitcell10t 128 x 16 -- RBL --> sense
     +---------- VVSS -------------|------------------------>
```

## 2. Pins

The host drives every input from its own logic on VDD, just after a rising
edge of CLK.

| Pin      | Dir | Function                                                         |
|----------|-----|------------------------------------------------------------------|
| CLK      | in  | clock, 10 to 25 MHz while awake; may stop low once asleep, and must be stopped for the sleep current of section 5 |
| RST_N    | in  | asynchronous reset, low; the macro starts asleep                 |
| SLEEP    | in  | sleep request, high; its fall turns the power switches on at once |
| READY    | out | high while the macro is awake                                    |
| CEN      | in  | chip enable, low                                                 |
| WEN      | in  | write enable, low                                                |
| A[6:0]   | in  | row address                                                      |
| D[15:0]  | in  | write data                                                       |
| Q[15:0]  | out | read data, valid before the next rising edge, low in sleep; see below |
| VDD, VSS | pwr | 1.62 to 1.98 V, 0 to 70 C                                        |

The Q latch opens with SAE, before the wordline rises, while the read bitline
is still at its precharge level, so every read first drives Q high. A read of
0 therefore shows a pulse on Q before Q settles low, even after a read of 0.
In the macro bench this pulse reached 1786 mV for 2.09 ns at tt and 1628 mV
for 3.01 ns at ss_cold (schematic, bitcell extracted). The host must sample Q
only on the next rising edge.

## 3. Bitcell and tile

The bitcell and an 8 by 8 tile of it are drawn by `layout/bitcell_tile.py`
with plain klayout.db shapes (`make layout` writes them to `build/gds/`). The
cell pitch is 3.525 um by 4.505 um, 15.88 um2, and every cell carries its own
substrate and well taps, shared with its mirrored neighbour. VVSS has a rail of
its own and never touches the substrate. Wordlines and rails run on metal1,
and on metal2 every read bitline runs between its own WBL and WBLB, which the
write driver holds high outside writes, so no two RBLs face each other.

![Bitcell tile](doc/bitcell_tile.png)

The picture is made by `make layout-png` from the drawn tile.

The tile passes the kit's KLayout and Magic rule decks and LVS, and its
extracted netlist writes and reads checkerboard and inverse with no bit wrong
at all five corners (`signoff run signoff/tile.toml`). Neither deck checks how
far nsdm and psdm enclose diffusion and taps (nsd.5a and psd.5a), so
`make implant-check` checks both cells for it, and `make test` runs it. The
macro, column and model benches simulate the extracted bitcell, and the column
bench takes its bitline and wordline wire loads from the extracted tile while
it runs. The hold and sleep benches hold hand copies of the cell's devices,
whose widths and lengths a unit test compares with the cell's schematic. The
table below gives the metal capacitance of one cell of an interior column, from
`signoff extract signoff/tile.toml bitcell_tile` run here on 2026-12-24 (the
column's total over the tile's 8 rows, divided by 8).

| RBL to                                   | fF per cell |
|------------------------------------------|-------------|
| VSS, VDD and VVSS together               | 0.279       |
| its own WBL                              | 0.216       |
| its own WBLB                             | 0.182       |
| neighbouring RBL across the WBL side     | 0.014       |
| neighbouring RBL across the WBLB side    | 0.004       |
| the wordlines RWL, RWLB and WWL together | 0.237       |
| all nets                                 | 1.059       |

## 4. Results

The table below gives the specification's rows with their figures, from
`signoff run signoff/becwell.toml` run by `.ci/run` in a clean clone of commit
078603d on 2026-12-25, which ended SIGNOFF PASS (the whole of `.ci/run`
took 5459 s, over the 45 minutes that CI is held to, because of the
macro bench's bounded steps; the design review's section 6 gives each bench's
time). The
transistor rows simulate bitcell10t as the netlist extracted from its layout,
with the column bench's bitline and wordline wire loads taken from the
extracted tile, while the other blocks are simulated from their schematics
with estimated wire loads. The model rows compare the Python model with the
same transistor column. The sequencer's bench and reset test are Icarus runs
of the RTL and of the Yosys netlist, and its slack and violations come from
the netlist that the stock OpenROAD flow synthesises, places and routes, on
which the flow bench also runs the sequencer bench (the transistor benches
simulate the Yosys netlist of `make rtl`). Limits are maxima for errors, time,
current, energy, drift and violations, and minima for margins and slack.

| Row                      | Figure                        | Limit    | Worst of the row                 | View      |
|--------------------------|-------------------------------|----------|----------------------------------|-----------|
| function_typical         | macro.errors                  | 0 bits   | 0 (tt)                           | transistors |
| function                 | macro.errors                  | 0 bits   | 0 (all five corners)             | transistors |
| read_access              | column.t_access_ns            | 10 ns    | 3.09 (ss_cold; 1.16 at ff_hot)   | transistors |
| read_one_margin          | column.read1_margin_mv        | 300 mV   | 616 (ff_hot, 1.62 V)             | transistors |
| read_one_margin_mismatch | column.read1_margin_mv        | 300 mV   | 604 (ff_hot, 1.62 V, sample 9)   | transistors |
| retention_hnm            | hold.hnm_mv                   | 120 mV   | 386 (sf_cold, sample 6)          | transistors |
| sleep_current            | sleep.i_sleep_na              | 150 nA   | 0.303 (tt)                       | transistors |
| wake_time                | macro.t_wake_ns               | 200 ns   | 153.2 (ss_cold)                  | transistors |
| read_energy              | macro.read_energy_pj          | 20 pJ    | 13.9 (tt)                        | transistors |
| clamp_settled            | sleep.drift_mv                | 5 mV     | 0.0053 (ss_cold)                 | transistors |
| model_agreement          | model.read1_error_mv          | 30 mV    | 2.84 (ff_hot, 1.98 V; 0.76 at 1.62 V) | model and transistors |
| read_one_margin_512 (stretch) | model.read1_margin_512_mv | 100 mV  | 696 (ff_hot, 1.98 V)             | model     |
| sequencer_bench          | sequencer_sim.failures        | 0        | 0                                | RTL and Yosys netlist |
| sequencer_reset          | sequencer_sim.unknown_outputs | 0        | 0                                | RTL       |
| sequencer_routed         | sequencer_flow.violations     | 0        | 0                                | routed flow netlist |
| sequencer_slack_slow     | sequencer_flow.slack_slow_ns  | 0 ns     | 0.624 (hold, ss_100C_1v60)       | routed flow netlist |
| sequencer_slack_fast     | sequencer_flow.slack_fast_ns  | 0 ns     | 0.155 (hold, ff_n40C_1v95)       | routed flow netlist |

Every row is met. The column bench's victim reads 0 from row 126 and then 1
from row 127 on the next cycle, in both background patterns, so the read of 1
starts from the precharge after a discharge. The stretch row is judged at ff_hot at its own supply of
1.98 V. At 1.62 V the model gives 612 mV with 512 cells, and 466 mV with
1024 cells, the bank of a later macro. In the same run the tile's
configuration, `signoff run signoff/tile.toml`, passed DRC, LVS and its row
tile_function (no bit wrong in the extracted 8 by 8 tile at all five corners),
and each of the planted faults was caught: the Q latch's pull-up on VDD
in place of VDDP (sleep_current), a long-channel precharge device
(model_agreement), the footer enable waiting for CLK (sequencer_bench), and a
missing contact in the tile (LVS), and the sequencer's step register
re-encoded by synthesis (sequencer_bench).

The macro bench's first run wakes from the deepest sleep at 10 MHz, then
writes and reads at 25 MHz, sleeps briefly, and takes a SLEEP pulse of three
periods while awake and idle. Its second run leaves reset with SLEEP falling
as RST_N rises, reads at 25 MHz, enters sleep from the active macro twice,
wakes 20 us and then 300 ms after entry, and reads back every word written
before. Every ramp of VDDP and VVSS runs on a bounded time step: a pacer (a
sine and a cosine on two capacitors, whose phase a PWL source advances, set
for each run's integration method) holds the step under
50 ps for 50 ns after every edge of HDR_EN and FTR_EN, and through every sleep
under 0.4% of the time since entry for the first microsecond and 1% after it,
so that no rail or storage node moves more than 10 mV in one step. The bench
refuses a run that breaks either bound. The two runs are two ngspice
processes, one after the other, and the first solves with KLU, which takes
the same steps as the default solver in about 60% of the time (Design
failures, section 10). Before the bound, the bench read 16
bits wrong at ff, 1.62 V, 70 C, all in one 0.83 ns step of a wake ramp
(Design failures, section 9). In the CI run the largest step in a
ramp window was 45.8 ps (sf_cold) and the largest move in one step asleep
5.31 mV (tt), and no bit was wrong at any corner.

The switches are driven from one flip-flop that SLEEP low sets without a
clock, so HDR_EN rose 38.61 ns or more before ACC_EN in every wake at
25 MHz, and 118.58 ns before it when the reset was released with
SLEEP low, against rails settled within 24.9 ns (ss_cold) of HDR_EN rising
(within 5% of VDD). While VDDP ramped, ISO held every periphery enable idle:
the highest was 61.4 mV (PCH_B at tt, against 34.7 mV for WLEN_R and under 20 mV for WE, SAE and WLEN_W). An nMOS pull-down holds VDDP at 0 V while the header
is off, and its gate waits for the header's gate, so the charge that flowed
through both together was at most 0.92 fC (ff_hot) at entry and 0.00012 fC at
wake, and the pull-down turned on 1.58 to 2.63 ns after HDR_EN fell. In the SLEEP
pulse HDR_EN fell to -67.3 mV (ss_cold) and stayed under VDD/2 for 1.03 to
1.13 ns (read from the CI run's waveforms), since the entry
completes and SLEEP falls right after it, the pull-down stayed off, and VDDP
sagged by at most 18.7 mV (ff_hot), no more than at an ordinary idle edge.

In the deep sleep VVSS settled within 10 mV of its level 51.9 ms after
entry at the slowest corner, at 294 mV (ss_cold). VDDP was under 0.02 mV at the
wake, and no sequencer flip-flop changed state while CLK was stopped. The
bench counts such changes into macro.errors. In a scratch copy at tt with the
pull-down removed, VDDP took 17 ms to fall under 50 mV, one sequencer
flip-flop changed state with CLK stopped and one bit was read wrong, so the
bench failed. The pull-down leaked at most 2.8 pA (ff_hot) awake, and its peak
current in the wake window, where CLK lifts the collapsed VDDP, was
2.18 uA (sf_cold). With VDD fed through 5 Ohm and 2 nH with 100 pF of decoupling,
the wake drew at most 4.71 mA (ff_hot) from the supply and drooped VDD by
24.5 mV, the header itself carrying at most 3.73 mA. While isolated,
Q stayed under 5.19 mV and the wordlines under 0.05 mV.

The decoder bench drives the real timing_ctrl, predecoder and two far-end
row drivers from host flip-flops, writes one row and reads the next in both
directions, and prints the race margin from the old row's WLEN_W falling
below the row gate's threshold at the far end to the new row's later select
line rising above it. No row reads its figures, so `signoff run` leaves it
out of CI (its report says so), and `make race-margin` runs it at ff_hot and
at ff, 0 C, 1.98 V. The margin was at least 0.874 ns there, and with the LAT
gating removed it stays positive, 0.140 ns at ff_hot, so the race cannot occur
on this chain and the margin is printed, not judged.

The sequencer's Icarus bench (`benches/sequencer_sim.py`) compares all six
outputs with a model of the step table after every CLK edge and every input
change, and fails any fall of HDR_EN or FTR_EN that the model does not make,
however short. It runs wake from reset, sleep entry, SLEEP falling after each
entry edge and with CLK stopped, SLEEP changing 0.5 ns before and after edges,
SLEEP rising 0.3 ns after the wake edge and 0.1 ns before every step's edge,
SLEEP falling and rising between two edges while asleep, RST_N asserted at
every step, and 40,000 fixed-seed random cycles. An upset bench forces every
code of every register across an edge with SLEEP high and low. Both run on
the RTL and on the Yosys netlist with the kit's cell models, and each netlist
must hold eight flip-flops for the RTL's nine register bits (CLAMP shares
step[1]'s), because the step register keeps the RTL's encoding, in which one
bit changes a step, through synthesis. The Yosys netlist holds none of the
cells that the flow does not use. The reset test counts the outputs still
unknown once RST_N falls with CLK stopped. The flow bench
(`benches/sequencer_flow.py`) runs the stock OpenROAD flow on sky130hd in
about 1.5 minutes, runs the same benches on the routed netlist, and times it
alone at each corner with a 5% derate. SLEEP must not change from 1.85 ns to
0.16 ns before a rising edge of CLK.

The datasheet, `doc/datasheet.rst`, gives these figures with the sleep and
wake sequence, the model's equations and its curves.

## 5. Sleep current

The sleep bench meters the supply by part, with gmin low enough that a
ten-fold cut moves the total by under 1%. It runs the array storing 0 and
storing 1 and takes the worse, as the specification defines the figure. The
table below gives the parts of the worse run at tt, 1.8 V, 27 C, from a
the same CI run (schematic, one cell extracted), with the sequencer's Yosys netlist that keeps the RTL's step
encoding and the VDDP pull-down in place.

| Part                                   | nA     |
|----------------------------------------|--------|
| array, 2048 cells without the MR4 path | 0.168  |
| MR4 path of the read ports             | 0.028  |
| isolation NORs                         | 0.001  |
| sequencer                              | 0.100  |
| power switch                           | 0.005  |
| host pins held high                    | 0.000  |
| total                                  | 0.303  |

Storing 0 and storing 1 differ by under 0.1%, because the core is symmetric
and the read port is dead with VDDP at 0 V. VVSS sat at 283 mV and VDDP under
1 uV. Over temperature at 1.8 V, before the pull-down and the new sequencer
netlist, the total rose to 3.2 nA at tt, 1.4 nA at ss and 12.7 nA at ff at
70 C (`make sleep-curve`, table `doc/sleep_curve.csv`, not rerun since).

## 6. Tools and commands

The project needs `signoff`, the sign-off tool, installed on the path. Only a
run of `signoff run` that ends in SIGNOFF PASS signs the macro off. A run that
ends in SIGNOFF OPEN lists open items, each with its reason in
`signoff/pending`, which the run prints. ngspice 45, Yosys (its own Verilog
reader, because `read_slang` rejects the sequencer's flip-flop with an
asynchronous set and clear), Python 3, the klayout Python module of `$PYTHON_EXE` (for drawing), Icarus
Verilog 13, OpenROAD with the OpenROAD flow scripts in `$FLOW_HOME` (platform
sky130hd), and the sky130A kit under `$PDK_ROOT` are also used. signoff runs KLayout, Magic and
Netgen for the tile's DRC, LVS and extraction. Missing
packages that a package manager can supply (make, git, pytest) are installed by
`scripts/setup.sh`, which both commands below run first.

The main job, every bench at every corner of the locked limits:

    make signoff

The tests, which are the unit tests of the project's own measurements, the
implant enclosure check of the drawn cells and the main job, as CI runs them
(`.ci/run` calls this command):

    make test

Longer runs outside CI write tables under `doc/` with every run, failures
included: `make crossings` (each bench at the crossings of the supply and
temperature ranges), `make sleep-curve` (sleep current over temperature at
tt, ss and ff), `make hold-spread` (100 hold-margin samples at sf_cold) and
`make margin-curve` (model and transistor column over supply and temperature
at tt, ss and ff), and `make header-leakage` (one header finger's leakage
against channel length), and `make race-margin` (the decoder bench with and
without the LAT gating). Their results are summarised in section 6 of
`doc/design_review.rst`. `make datasheet` draws the datasheet's curves from
those tables and from one macro run at tt; it installs matplotlib if it is
missing.

## 7. Files

The files are laid out as below.

| Path                  | Content                                                        |
|-----------------------|----------------------------------------------------------------|
| `cells/`              | one hand-written SPICE subcircuit a block                      |
| `layout/`             | klayout.db drawing and implant check of the cells, picture     |
| `rtl/sequencer.sv`    | sleep and wake sequencer, synthesised onto sky130_fd_sc_hd     |
| `benches/`            | ngspice decks, the macro bench's generator and its check        |
| `signoff/`            | sign-off configuration, the locked limits and the pending list |
| `model/`              | Python model of read-one margin, sense error and retention     |
| `flow/sequencer/`     | stock OpenROAD flow settings and constraints of the sequencer  |
| `scripts/`            | set-up, synthesis, netlister, capacitance reader, sweeps, plots |
| `doc/`                | datasheet, design review, design failures, sweep tables, plots |
| `tests/`              | unit tests, their cases, and the planted faults                |
