<!--
==============================================================================
README.md          Becwell 2 kb sleep-retention SRAM macro
==============================================================================
-->

# Becwell

Becwell is a 2 kb SRAM hard macro, 128 words of 16 bits, on SKY130 for an ECG
patch that spends most of its life asleep. Every bit is kept in sleep at a few
tens of nanoamperes, and a correct read is ready within 200 ns of waking. The
10T cell has a four-nMOS read port (MR1 to MR4) that holds its internal node
high in every unselected row, so the leakage into the read bitline does not
depend on the stored data and the bitline needs no keeper. In sleep the
periphery supply VDDP collapses, and a footer with a diode clamp lifts the
array's ground VVSS a few hundred millivolts above VSS.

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
| CLK      | in  | clock, 10 to 25 MHz while awake; may stop low once asleep        |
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

## 3. Results

The table below gives the specification's rows with their figures. Every
transistor figure comes from the schematic, because no block is drawn yet and
wire loads are estimates. The figures come from
`signoff run signoff/becwell.toml`, run by `.ci/run` in a clean clone on
2026-12-23, which ended SIGNOFF OPEN with every open item in the pending list. The column headed tt gives each bench's figure at the
typical corner (1.8 V, 27 C), and the next column the worst over the corners
that the row names. Each hold figure is the worst of 20 mismatch samples.

| Row                      | Figure                   | Limit     | tt      | Worst of the row        | Status        |
|--------------------------|--------------------------|-----------|---------|-------------------------|---------------|
| function_typical         | macro.errors             | 0 bits    | 0       | 0 (tt)                  | met           |
| function                 | macro.errors             | 0 bits    | 0       | 0 (all five corners)    | met           |
| read_access              | column.t_access_ns       | 10 ns     | 1.42    | 2.47 (ss_cold)          | met           |
| read_one_margin          | column.read1_margin_mv   | 300 mV    | 752     | 590 (ff_hot, 1.62 V)    | met           |
| read_one_margin_mismatch | column.read1_margin_mv   | 300 mV    |         | 576 (ff_hot, 1.62 V)    | met           |
| retention_hnm            | hold.hnm_mv              | 120 mV    | 522     | 395 (sf_cold)           | met           |
| sleep_current            | sleep.i_sleep_na         | 150 nA    | 17.0    | 17.0 (tt)               | met           |
| wake_time                | macro.t_wake_ns          | 200 ns    | 151.5   | 152.6 (ss_cold)         | met           |
| read_energy              | macro.read_energy_pj     | 20 pJ     | 11.9    | 11.9 (tt)               | met           |
| clamp_settled            | sleep.drift_mv           | 5 mV      | 0.0001  | 0.028 (ss_cold)         | met           |
| model_agreement          | model.read1_error_mv     | 30 mV     |         |                         | not built     |
| read_one_margin_512      | model.read1_margin_512_mv | 100 mV (stretch) |  |                         | not built     |
| sequencer_bench, sequencer_reset | sequencer_sim    | 0         |         |                         | not built     |
| sequencer_routed, sequencer_slack_slow, sequencer_slack_fast | sequencer_flow | 0 | |              | not built     |

Limits are maxima for errors, time, current, energy and drift, and minima for
margins. In the same run the macro bench woke from deep sleep at 25 MHz with
no bit wrong at every corner (62.6 ns to the first correct read at ss_cold),
the highest Q pin while isolated was 20 mV (sf_cold), and VVSS settled at
329 mV in sleep at tt while VDDP fell to 5 mV.

## 4. Tools and commands

The project needs `signoff`, the sign-off tool, installed on the path. Only a
run of `signoff run` that ends in SIGNOFF PASS signs the macro off. A run that
ends in SIGNOFF OPEN lists open items, each with its reason in
`signoff/pending`, which the run prints. ngspice 45, Yosys with `read_slang`,
Python 3 and the sky130A kit under `$PDK_ROOT` are also used. Missing
packages that a package manager can supply (make, git, pytest) are installed by
`scripts/setup.sh`, which both commands below run first.

The main job, every bench at every corner of the locked limits:

    make signoff

The tests, which are the unit tests of the project's own measurements followed
by the main job, as CI runs them (`.ci/run` calls this command):

    make test

## 5. Files

The files are laid out as below.

| Path                  | Content                                                        |
|-----------------------|----------------------------------------------------------------|
| `cells/`              | one hand-written SPICE subcircuit a block                      |
| `rtl/sequencer.sv`    | sleep and wake sequencer, synthesised onto sky130_fd_sc_hd     |
| `benches/`            | ngspice decks, the macro bench's generator and its check        |
| `signoff/`            | sign-off configuration, the locked limits and the pending list |
| `scripts/`            | set-up, synthesis script and the gate-level netlister          |
| `doc/`                | design review and design failures                              |
| `tests/`              | unit tests and their cases                                     |
