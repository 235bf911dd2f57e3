.. ==============================================================================
.. design_review.rst          Faults found in the plan, fixes and covering runs
.. ==============================================================================

=============
Design review
=============

1. Findings
===========

The findings below come from the Design Review of the Plan, which worked by
reading the plan and the specification, without simulation. Each was fixed in
the plan before the circuits were designed. Findings 1 to 4 are serious, and
each has a bench sequence here that exercises it.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - 1
     - A cell reading 1 beside a column that reads 0. The neighbouring RBL
       falls by the supply in about 2 ns while the victim floats with no
       keeper, and side-by-side RBLs couple 14 to 25 fF of about 100 fF, a
       step of 230 to 400 mV against a 300 mV margin.
     - serious
     - A static line (supply rail, or a write bitline held high outside
       writes) on each side of every RBL. Wire loads carry coupling to both
       neighbours until the tile is drawn, and the extraction keeps it apart.
     - Column bench: the interior victim reads 1 while both neighbours read
       0, in both background patterns, with the real write drivers holding
       the shields.
   * - 2
     - Input latch race. A write to one row followed by a read of the next
       lets the new address reach the next row gate before the write
       wordline enable has fallen at the far end, so that row takes the
       written word. The same race exists between D and WE.
     - serious
     - LAT opens the input latches only once the far ends of WLEN_R, WLEN_W
       and WE are low, so the order follows by cause and not by delay.
     - Macro bench: write row 127, read row 126, read row 127, with two real
       row drivers and inputs from kit flip-flops.
   * - 3
     - Isolation at sleep-entry edge 1 forced Q low about 0.4 ns after the
       edge on which the host captures the last read, so a late host clock
       captured zeros.
     - serious
     - ISO rises at entry edge 2, with the power switches.
     - Macro bench: a read on the edge that samples SLEEP high is captured by
       the kit flip-flop on Q.
   * - 4
     - Counting edges only, wake took about 3.5 periods plus 10 ns, which
       misses 200 ns below 18.4 MHz.
     - serious
     - SLEEP falling turns the header and footer on at once through
       always-on gates, and an access may start on the edge that samples
       SLEEP low. Wake is about 1.5 periods plus 10 ns.
     - Macro bench: wake from deep sleep at 10 MHz (row wake_time at ss_cold).
   * - 5
     - A pull-down on Q fought a latch still holding 1 on VDDP during entry
       and wake.
     - minor
     - Q is driven by an always-on NOR on VDD, and ISO also resets the latch.
     - Macro bench: prints q_asleep_mv, the highest level of any Q pin
       while ISO is high in both runs. No row gates it.
   * - 6
     - A host that stops CLK when READY falls never reaches retention,
       because the switches turn off at edge 2.
     - minor
     - The pins allow CLK to stop only after that edge.
     - Macro bench stops CLK at the earliest allowed edge.
   * - 7
     - At ss and 0 C the thresholds sum to about the supply, so a trip of
       0.65 VDD is out of reach at 1.62 V.
     - minor
     - The budget uses the trip that the devices give at each corner and
       allows 2 ns for sense and latch.
     - Column bench prints the trip with the margin.
   * - 8
     - VVSS decaying from above its level drifts by only a few millivolts
       over the last tenth of a run while still 100 mV high, and its time
       constant reaches about 2 ms at ss_cold.
     - minor
     - The sleep bench starts with VVSS and VDDP at 0 V so both rise to
       their levels, and runs five time constants past the rise. The drift
       row covers both rails.
     - Sleep bench (rows sleep_current and clamp_settled).
   * - 9
     - Fault reruns were left out of the CI time estimate.
     - minor
     - Circuit faults aim only at short rows, and unselected decoder rows
       stay lumped.
     - CI time printed by the CI script.

2. Second review
================

A second reading of the plan, again without simulation, raised the cases
below. Each was checked against the circuits as built, by the run named in
its last column.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - 10
     - At 25 MHz the first access after a deep sleep starts 40 ns after
       SLEEP falls, while the rails were budgeted 100 ns to settle.
     - serious
     - VDDP and VVSS must settle within 40 ns of HDR_EN and FTR_EN rising at
       every corner.
     - Macro bench, second run: deep sleep woken at 25 MHz, then read and
       write.
   * - 11
     - Access time was timed on a column reading 1, so the slow discharge of
       a read 0 through the three-device stack was never measured.
     - serious
     - t_access_ns is the slower of a read 1 and a read 0 (Q falling, both
       neighbours reading 1).
     - Column bench.
   * - 12
     - Cross-coupled pFETs alone leave the low write bitline floating low
       after WE falls, so the shield beside the RBL floats.
     - serious
     - A pFET from VDDP to each write bitline, gated by WE, holds both
       bitlines high outside writes.
     - Column bench with real write drivers, after a write.
   * - 13
     - SLEEP falling during sleep entry had no defined response, and an
       entry that finishes first wakes 360 ns after SLEEP falls.
     - serious
     - SLEEP sampled low at any entry step takes the wake step on that edge.
     - A scratch Icarus run of the sequencer RTL, with SLEEP falling after
       each of entry edges 0, 1 and 2, woke on the next edge each time. The
       committed self-checking bench is not built yet and is on the pending
       list.

3. Review of the first landing
==============================

The first landing, with every transistor row met on the schematic at the five
corners, was read as netlists and waveforms and its benches were rerun. No row
could be made to fail, but the evidence had the gaps below. Each covering run
was also shown to fail once on a scratch copy with the mechanism removed, as
the last column says.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - R1
     - Retention was never entered from an active macro. The only deep sleep
       came from initial conditions, and the hold bench forced VDDP with an
       ideal source.
     - serious
     - The macro bench's second run wakes from deep sleep at 25 MHz, writes
       distinct words into both rows, enters sleep from the active macro,
       stops CLK, wakes 20 us after entry and reads every word written
       before. It prints the highest wordline and Q levels while asleep and
       VDDP and VVSS at that wake. At ff_hot VDDP is then about half
       collapsed, at tt and ss_cold still near the supply. The deep sleep
       asked for, with VDDP under 50 mV and VVSS within 10 mV of its level,
       is not in the bench. A sleep of 4 s first overran the bench's 40
       minutes, because the stop time was written with an exponent that
       ngspice read without its scale (design failures, section 7). Mended,
       the 4 s sleep woke with no bit wrong at ss_cold (VDDP under 50 mV
       1.76 s after entry), but at tt ngspice flipped the sequencer's
       flip-flops while CLK was stopped, under every integration setting
       tried (design failures, section 8). The check of the deep wake's state
       is built and tested, and the deep sleep stays on the pending list.
     - Macro bench, second run, counted in macro.errors at every corner. No
       scratch copy with the retention mechanism removed was run.
   * - R2
     - The input-latch race check could not fail, because rows 126 and 127
       both held AAAA when the row changed.
     - serious
     - Before every row change the two rows hold different words, in both
       directions (write row 127 then read row 126, and write row 126 then
       read row 127). The bench generator refuses a sequence that changes
       row while both rows hold the same word.
     - Macro bench, counted in macro.errors. Scratch copies at ff_hot, main
       run only: with the LAT gating removed alone no bit was wrong, because
       the address path is slower than the enables' fall there; with the
       gating removed and the far-end enable wires made ten times more
       resistive, 48 bits were wrong (row 126 took row 127's word twice and
       row 127 took row 126's once); with the same slow wires and the
       gating kept, none was.
   * - R3
     - The column bench's controls were PWL sources standing in for
       timing_ctrl, the predecoder and the sequencer, so SAE rose after the
       wordline and the read-1 access was an SAE-to-Q artefact.
     - serious
     - The column slice is driven by the real timing_ctrl, predecoder,
       synthesised sequencer and power switch, with host inputs from kit
       flip-flops and buffers. In the real chain PCH_B, SAE and RWL rise
       0.35, 0.88 and 1.94 ns after CLK falls at ss_cold, so Q rises before
       the wordline on a read of 1 and the read of 0 sets the access time.
     - Column bench at every corner (rows read_access, read_one_margin and
       read_one_margin_mismatch). A scratch copy with the PCH_B driver fed
       from the wrong stage of timing_ctrl gave 6 wrong bits and failed
       measures.
   * - R4
     - The sleep current counted ngspice's gmin, 17.0 nA at tt as committed
       against 2.49 nA with gmin 1e-18.
     - serious (datasheet)
     - The sleep and hold benches set gmin to 1e-16. The sleep bench meters
       the supply by part: array, MR4 path, isolation NORs, sequencer, power
       switch and host pins.
     - Sleep and hold benches. Scratch copies at gmin 1e-17 moved the sleep
       current from 0.3415 to 0.3402 nA at tt and by under 0.1% at ff_hot,
       and the worst of two hold samples at sf_cold from 426.91 to
       426.86 mV.
   * - R5
     - The sixteen isolation NORs drew 213 nA of 235 nA asleep at ff, 70 C,
       1.98 V.
     - minor
     - The NOR's ISO pFET, which holds VDD across it through every sleep, is
       drawn at L = 0.35 um, where a 1 um pfet_01v8 leaks under 2 pA at ff,
       70 C, 1.98 V against 32 nA at L = 0.15 um. The Q rise through it is
       not on the access path, because the read of 0 sets the access time.
     - Sleep bench at every corner, and ``make sleep-curve`` (section 5).
       The NORs now draw 0.008 nA at ff, 70 C, 1.8 V.
   * - R6
     - The trip probe slewed RBL at 30 to 53 mV/ns, so the trip read about
       10 mV low.
     - minor
     - The victim's own sense inverter is driven by a 1 mV/ns ramp through a
       transmission gate once CLK has stopped. Halving the slope moved the
       trip by 0.55 mV at ss_cold, 1.62 V, and by 0.13 mV at ff_hot, 1.98 V.
       The bench fails a run whose measured slope exceeds 1.25 mV/ns.
     - Column bench, which prints trip_slope_mv_ns. A scratch run at
       16 mV/ns read the trip 3.6 mV low at tt and was refused by the slope
       limit.
   * - R7
     - Inrush was unmeasured, 10.9 mA peak from an ideal VDD at ss_cold.
     - minor
     - VDD reaches the macro through 5 Ohm and 2 nH with 100 pF of
       decoupling beside it, values taken for the patch's regulator and the
       chip's grid. The header gate pull-down is drawn at L = 2 um, so the
       gate slews from 90% to 10% in about 35 ns at ss_cold.
     - Macro bench, which prints i_wake_peak_ma, vdd_droop_mv and
       t_rails_ns and fails a run whose rails have not settled by the first
       access. Scratch runs at ss_cold gave 5.00, 3.33 and 2.26 mA peak,
       26.6, 17.4 and 12.1 mV of droop, and rails settled in 8.5, 14.4 and
       23.9 ns for a pull-down of L = 0.35, 1.0 and 2.0 um.
   * - R8
     - CLAMP drove 4 of its 256 clamp gates, and the 126 lumped rows' RWLB
       wires were missing from VDDP.
     - minor
     - The other 252 clamp gates are lumped kit devices with 69 fF of wire
       on CLAMP, and 1.89 pF of RWLB wire sits on VDDP. The column bench
       carries the same clamp gates.
     - Macro and column benches.
   * - R9
     - The header sat at L = 0.18 um on a model bin edge.
     - minor
     - A sweep of a 5 um pfet_01v8, off with its drain at 0 V, gave 423,
       1.11, 0.022, 0.025 and 0.145 pA at L = 0.15, 0.18, 0.25, 0.30 and
       0.50 um at tt, 27 C, and 88,050, 161, 1.01, 0.544 and 0.886 pA at ff,
       70 C, 1.98 V. The header is now 38 fingers of 6 um at L = 0.30 um,
       on the flat part of that curve, with a static drop of 4.6% at fs_hot
       while all 16 bitlines precharge from 0 V.
     - Sleep bench (header leakage in i_switch_na) and macro bench.
   * - R10
     - The read-energy window followed a write to the same row, so it
       counted no row decode, and the read-0 glitch on Q was not stated.
     - minor
     - The energy is taken on a read of row 126 after a read of row 127,
       from the read's rising edge to the falling edge after it. The pin
       table states the glitch.
     - Macro bench (row read_energy), which also prints q_glitch_mv and
       q_glitch_ns for a read of 0 after a read of 0.

4. Review of the second landing
===============================

The second landing was read again as netlists, layout and waveforms, its
benches were rerun at untried crossings, and its covering cases were rerun in
copies with the guarding mechanism removed. The findings and what has been
built for each so far are below. S4 is closed in section 5, and S5, S6 and
S9 are not built yet.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - S1
     - Yosys and the flow re-encoded the sequencer's step register one-hot.
       With SLEEP rising inside the setup and hold window of the edge that
       leaves AWAKE, the step flip-flops could land on all-zero, which holds
       READY and both switches on with SLEEP high.
     - serious
     - The step register carries ``fsm_encoding = "none"``, which both Yosys
       and the flow's synthesis keep. Each netlist holds the RTL's eight
       flip-flops (CLAMP shares step[1]'s).
     - Sequencer bench on the RTL and on the Yosys netlist
       (sequencer_sim.failures), and on the routed flow netlist
       (counted in sequencer_flow.violations), with the kit's cell models.
       An upset bench forces every code of every register across an edge
       with SLEEP high and low and fails a code that keeps READY high with
       SLEEP high. SLEEP changes 0.5 ns before and after edges. The planted
       fault step_encoding_dropped brings the re-encoding back; on a scratch
       copy it gave 579 failures (11 flip-flops, the all-zero one-hot code
       holding READY high) in both benches.
   * - S2
     - VDDP was left to decay on leakage in sleep, and the long sleeps
       failed numerically.
     - serious
     - An nMOS pull-down (1 um by 0.5 um) holds VDDP at 0 V while HDR_EN is
       low. Its gate has a driver of its own from HDR_EN, so it is off before
       the slowly slewed header gate reaches the header's threshold. The
       macro bench's second run sleeps 300 ms from the active macro, checks
       that VDDP is under 50 mV and VVSS within 10 mV of its level at the
       wake, reads every word written before, and counts every state change
       of the sequencer's flip-flops while CLK is stopped into macro.errors.
       It prints the pull-down's leakage awake and its overlap current at
       wake. The 16 wrong bits of the earlier copy were every stored 1
       flipped by the solver in one step of the wake ramp at gmin 1e-18
       (design failures, section 9); the run now uses gmin 1e-16.
     - Macro bench, second run, every corner; retention_deep has left the
       pending list. In ``signoff sim`` runs at the five corners VDDP was
       under 1 mV at the deep wake, VVSS settled within 10 mV of its level
       2.2 to 42.4 ms after entry, and no flip-flop changed. A scratch copy
       at tt with the pull-down removed failed: VDDP took 17 ms to fall under
       50 mV, one sequencer flip-flop changed state with CLK stopped, and one
       bit was read wrong (macro.errors 2).
   * - S3
     - The column bench never read a 1 right after a 0 on the same bitline,
       so the planted long-channel precharge raised the column's margin.
     - serious
     - The victim reads 0 from row 126 and then 1 from row 127 on the next
       cycle, in both background patterns, and the bench prints the
       precharge time to 90% of VDDP.
     - Column bench (read_one_margin, read_access). With the planted
       precharge at L = 1 um on a scratch copy the margin at ff_hot,
       1.62 V fell from 616.0 to 456.5 mV and the precharge took 19.25 ns
       against 2.73 ns, but no column row failed at a corner where it is
       judged: at ss_cold and sf_cold the precharge took 47.5 and 46.7 ns,
       yet the bitline still started the read of 1 at 1129 mV against an
       800 mV trip. The model agreement row still catches it (46.0 mV
       against 30 mV).
   * - S4
     - The input-latch race check cannot fail, since the race is 0.63 ns
       away even with no address latch.
     - serious
     - Closed by construction, with the margin printed with and without
       the LAT gating (section 5).
     - Decoder bench (section 5).
   * - S5
     - The bitcell, 15.88 um2, is as large as a standard-cell latch.
     - serious (cost)
     - Not built yet: tap columns, side-by-side gate contacts and wordlines
       over the read port.
     - None yet.
   * - S6
     - Read energy was taken on the cheapest row change.
     - minor
     - Not built yet.
     - None yet.
   * - S7
     - The sleep bench stored 0 in every cell.
     - minor
     - The sleep bench runs the array storing 0 and storing 1 and takes the
       worse, with the parts of that run.
     - Sleep bench, every corner. On scratch copies with one pull-up of the
       lumped cells shortened, the bench picked storing 0 or storing 1 as
       the leaky side in both orders (16.3 nA either way against 0.319 nA).
   * - S8
     - The hold bench took VVSS from whichever operating point the solver
       found.
     - minor
     - VVSS starts at 0 V and settles by transient for 200 ms before the
       margin ramps. A VVSS still moving by 1 mV over the last 20 ms gives
       no margin, so the row fails.
     - Hold bench, every corner. With the settle cut to 1 ms on a scratch
       copy at sf_cold VVSS still drifted 2.3 to 7.4 mV and no sample gave a
       margin. The spread of VVSS between samples comes from the one
       mismatch draw that the lumped cells share.
   * - S9
     - Q has no output buffer and every read of 0 drives Q high and back.
     - minor
     - Not built yet.
     - None yet.
   * - S10
     - The header sweep existed only as numbers in a comment, at 5 um, and
       inrush was measured behind the supply's RLC.
     - minor
     - ``benches/header_leakage.sp`` sweeps one 6 um finger over L, run by
       ``make header-leakage``. The macro bench prints the header's own
       peak current at wake beside the supply's.
     - ``make header-leakage`` (tt, 27 C and ff, 70 C, 1.98 V), macro bench.

5. Review of the third landing
==============================

The third landing was rerun at untried crossings and new mismatch seeds, its
sequencer was driven by a random protocol bench on all three views, and mode
changes were added to a copy of the macro bench. The findings below are those
of the mode changes, with the plan review's P6 and P7 and the second review's
S4. The read cycle's findings (S6, S9, T5 to T7) are not built yet. Each
figure below names its run: "CI" is the run of ``.ci/run`` given in the
README's section 4, and a scratch run is a ``signoff sim`` of a copy of the
tree made for this review and not committed.

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 32 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - T1
     - At ff, 1.62 V, 70 C the macro bench read 16 bits wrong after its
       20 us sleep: every stored 1 flipped in one accepted step of 0.83 ns
       of the wake ramp, at the gmin of 1e-16 S that was taken as the cure.
     - serious
     - Every ramp of VDDP and VVSS runs on a bounded step. A pacer holds
       the step under 50 ps for 50 ns after every edge of HDR_EN and FTR_EN,
       and through every sleep under 0.4% of the time since entry for the
       first microsecond and 1% after it. The bench's check measures both
       bounds on the run's own time points (max_ramp_step_ps,
       max_settle_move_mv, at most 10 mV) and refuses a run that breaks
       either. Design failure 9 is rewritten with the true cause.
     - Macro bench at every corner (CI) and at every crossing of
       ``make crossings``. The bench as it stood before the bound, run here
       at ff_hot, 1.62 V, read 16 bits wrong (errors_2 = 16), the bench with
       the bound read none at the same crossing (``doc/crossings.csv``, ff 70 C 1.62 V: errors_1 and errors_2 both 0, largest
       ramp step 41.8 ps, largest move asleep 3.21 mV). With both
       bounds halved (25 ps, 0.2% and 0.5%) at the same crossing
       (scratch run of the deck before it was split into two processes, which
       simulates the same circuit) no bit was wrong. The wake time
       (151.481 ns), the read energy (11.4627 pJ), VDDP and VVSS in the deep
       sleep, the VDDP dip in the SLEEP pulse and Q's glitch kept every
       printed digit, and every time moved by at most 5 ps (HDR_EN to ACC_EN
       38.7302 against 38.7256 ns). The peaks of sub-nanosecond spikes moved
       by more than their last digit: the lowest HDR_EN in the SLEEP pulse
       -47.9 against -55.9 mV (an undershoot below 0 V), Q while isolated
       2.89 against 3.52 mV, PCH_B in the wake 38.6 against 36.8 mV, and the
       overlap charge at entry 0.0121 against 0.0114 fC. These peaks are
       read on the run's own time points, so this part of T1 stays open on
       the pending list.
   * - T2
     - HDR_EN and FTR_EN were ``power_on | ~sleep``. SLEEP rising just after
       the wake edge, or in the last 0.25 ns before an edge, pulled them low
       until power_on's clock-to-Q, and on transistors the VDDP pull-down
       then fought the header.
     - serious
     - Both enables come from one flip-flop (sky130_fd_sc_hd__dfbbp_1)
       through port buffers alone. SLEEP low sets it without a clock and in
       reset too. It is cleared only by an edge whose next step is asleep,
       or by the reset while SLEEP is high (its clear is
       ``reset_n | ~sleep``, so set and clear overlap only for a gate delay
       after SLEEP falls in reset, and set wins in the cell). The RTL is
       read by Yosys's own Verilog reader, because read_slang rejects a
       flip-flop with an asynchronous set and clear. If SLEEP rises within
       reset_n's clock-to-Q of the edge that releases the reset, the clear
       acts at once rather than on the next edge, and the switches stay off,
       as the step table has them an edge later.
     - Sequencer bench on the RTL, the Yosys and the routed netlist: a
       monitor fails any fall of either enable that the model does not make,
       however short, and the bench adds SLEEP rising 0.3 ns after the wake
       edge, rising 0.1 ns before every step's edge, and falling and rising
       between two edges while asleep. With the old ``power_on | ~sleep`` on
       a scratch copy it failed 172 checks (84 on the RTL, 88 on the Yosys
       netlist, the 0.3 ns case only on the netlist). A further check fails a
       netlist that puts anything but buffers between the flip-flop and the
       enables. Macro bench: a SLEEP pulse of three periods while awake
       (CI: HDR_EN fell to -67.3 mV at ss_cold and stayed under VDD/2 for 1.03 to
       1.13 ns, read from the run's waveforms, the pull-down
       stayed off and VDDP sagged by at most 18.7 mV at ff_hot).
   * - T3
     - The VDDP pull-down's gate driver matched the header's, so at every
       entry both conducted together for 5.8 to 7.4 ns (1.15 pC at ff,
       1.98 V, 0 C).
     - minor
     - The pull-down's gate is NOR(HDR_EN, header_on), where header_on is
       the header gate through an always-on inverter. It falls as soon as
       HDR_EN rises, and rises only once the header gate has crossed that
       inverter's trip. The header gate's pull-up is widened to 2 um, so the
       header turns off within two nanoseconds at entry.
     - Macro bench at every corner (CI): overlap charge, the integral of the
       smaller of the two currents, at entry at most 0.92 fC (ff_hot) and at wake
       at most 0.00012 fC, and the pull-down's turn-on after HDR_EN falls
       1.58 ns (ff_hot) to 2.63 ns (ss_cold). The old figure "pull-down current while the header turns
       on" is the pull-down's peak current in the wake window,
       i_pulldown_wake_peak_ua, which CLK lifting the collapsed VDDP sets.
   * - T4
     - While VDDP ramped, WE, SAE, WLEN_W and WLEN_R rose to 267 to 349 mV
       with ACC_EN low, and only the row clamps kept the wordlines low.
     - minor
     - ISO, from the always-on sequencer, holds every enable of timing_ctrl
       idle while VDDP is off or ramping: PCH_B is NOR(PCH_MID, ISO), every
       other enable follows from it through the logic in place, and an nMOS
       gated by ISO holds each of SAE, WLEN_R, WLEN_W and WE low and LAT's
       driver input low.
     - Macro bench at every corner (CI), the highest excursion of each
       enable in every wake: at most 15.4 mV (WE), 18.1 mV (SAE), 19.7 mV
       (WLEN_W) and 34.7 mV (WLEN_R), all at ff_hot, 61.4 mV (PCH_B, tt) and
       5.1 mV below VDDP for LAT. On a scratch copy at ff, 0 C, 1.98 V
       with the holds removed they reached 339 mV (WE), 303 mV (SAE),
       275 mV (WLEN_W) and 346 mV (WLEN_R).
   * - T8
     - Words that did not match the run, and a Yosys netlist with a cell
       that the flow does not use.
     - minor
     - The netlist holds eight flip-flops for the RTL's nine register bits,
       because CLAMP shares step[1]'s flip-flop, and the docs say so.
       ``make rtl`` maps the sequencer without the flow's don't-use cells,
       read from the platform's configuration, so the Yosys netlist holds
       none (lpflow_isobufsrc_1 is gone). The README gives the sleep current
       in tenths of a nanoampere, power_switch gives VVSS near 0.28 V, the
       column bench names its four lumped row drivers, and the README says
       that the hold and sleep benches use hand copies of the cell. The
       sleep curve is rerun.
     - Unit test of the Yosys netlist against the don't-use list; sequencer
       bench on that netlist; ``make sleep-curve`` (section 6).
   * - P6
     - A wake flag set by SLEEP's fall would never be set by a reset released
       with SLEEP low, so HDR_EN would rise on the edge on which READY rises.
     - serious
     - Cannot occur: the power flip-flop is set by SLEEP's level, in reset
       too, so HDR_EN rises when SLEEP falls and READY and ACC_EN follow at
       least one period later in every wake.
     - Macro bench, second run: a reset released together with SLEEP
       falling, then a read at 25 MHz (every corner, CI), and the time from
       HDR_EN to ACC_EN in every wake: at least 118.58 ns after the reset and
       38.61 ns in the wakes at 25 MHz (sf_cold). Without the level-set
       flip-flop that time would be about 0 ns against the rails' settling of
       at most 24.9 ns (ss_cold), so the first precharge would start on unsettled rails.
   * - P7
     - Breakpoints every 25 to 50 ps across every ramp would cover VVSS's
       settling of tens of milliseconds.
     - minor
     - Fine steps only for 50 ns after each switch edge; through the sleep a
       step bound that grows with the time since entry. The pacer costs
       about a third of the points of breakpoints, which restart the step
       from a tenth each time.
     - Time of each bench at one corner, before and after, in section 6.
   * - S4
     - The input-latch race check could not fail, and a stored bit flipped in
       the wake ramp with the LAT gating removed.
     - serious
     - Closed by construction: the race margin is printed, not judged. The
       decoder bench drives the real timing_ctrl, predecoder and two far-end
       row drivers from host flip-flops, writes one row and reads the next
       in both directions, and prints the time from the old row's WLEN_W
       falling below the row gate's threshold at the far end to the new
       row's later select line rising above it.
     - ``make race-margin`` (``doc/race_margin.csv``), the decoder bench at
       ff_hot and at ff, 0 C, 1.98 V: gated 0.874 ns and 0.878 ns, ungated
       0.140 ns and 0.157 ns. No row reads the decoder bench's figures, so
       ``signoff run`` leaves it out of CI, as its report notes. The wake-ramp flip was not
       reproduced. On scratch copies at ff, 0 C, 1.98 V with the LAT gating
       removed, first 600 ns of the main sequence, no stored bit changed with
       the ISO holds removed and the step bound in place, with the holds
       removed and no bound, or with the holds in place; the wordlines stayed
       at 2 mV under the row clamps while the enables rose to 339 mV. T4 is
       therefore refuted as its cause, and the flip, seen before the VDDP
       pull-down and the step bound existed, is taken as the solver's (T1).

6. Runs outside CI
==================

The make targets below run the benches at conditions outside the locked
corners, through ``signoff sim`` with bitcell10t extracted and the other
blocks on their schematics. Each writes one table under ``doc/`` that holds
every run, failures included, and names the date of the run.

.. list-table::
   :header-rows: 1
   :widths: 16 20 64

   * - Target
     - Table
     - Result
   * - ``make crossings``
     - ``doc/crossings.csv``
     - The column, hold, sleep and macro benches at ss 70 C 1.62 V, ff 0 C
       1.62 V, ff 0 C 1.98 V, ff 70 C 1.62 V, fs 0 C 1.98 V and sf 70 C
       1.62 V, run on 2026-12-25 with the step bound (24 runs, the macro
       bench of commit d717ee5, whose only difference from the committed
       bench is that its main sequence solved with Sparse 1.3). Every run
       met its rows. The slowest access was 2.67 ns (ss 70 C 1.62 V), the
       least read-one margin 616 mV (ff 70 C 1.62 V), the least hold margin
       439 mV (sf 70 C 1.62 V) and the highest sleep current 11.5 nA (ff 70 C
       1.62 V). The macro bench read every bit right at all six through
       both runs and the deep sleep of 300 ms, with no sequencer flip-flop
       changed while CLK was stopped. Its wake took 150.9 to 153.3 ns, HDR_EN
       led ACC_EN by at least 38.6 ns against rails settled within 27.9 ns,
       the largest step in a ramp window was 43.9 ps and the largest move in
       one step asleep 4.19 mV (fs 0 C 1.98 V), VVSS settled within 10 mV of
       its level 0.61 to 40.0 ms after entry, and Q stayed under 3.93 mV
       while isolated.
   * - ``make sleep-curve``
     - ``doc/sleep_curve.csv``
     - Sleep current at 1.8 V and 0, 27, 37 and 70 C at tt, ss and ff, by
       part, rerun on 2026-12-24 with the paced sleep bench, the gated
       VDDP pull-down and the power flip-flop's netlist. At 27 C it is
       0.30 nA at tt, 0.22 nA at ss and 0.91 nA at ff, and at 70 C 3.2, 1.4
       and 12.8 nA. The array and its MR4 path carry most of it when hot,
       the sequencer when cold.
   * - ``make race-margin``
     - ``doc/race_margin.csv``
     - The decoder bench at ff_hot (70 C, 1.98 V) and at ff, 0 C, 1.98 V,
       with the LAT gating and with it removed by a patch applied to a copy
       (``tests/cases/decoder/lat_gating_removed.patch``). Gated: 0.874 ns
       and 0.878 ns; ungated: 0.140 ns and 0.157 ns. No new row's wordline
       pulsed in any of the four runs.
   * - ``make hold-spread``
     - ``doc/hold_spread.csv``
     - The hold bench with 100 mismatch samples at sf_cold: mean 422.4 mV,
       sigma 21.7 mV, least 363.9 mV, against the specification's 120 mV.
   * - ``make margin-curve``
     - ``doc/margin_curve.csv``
     - The model bench, with its transistor column, at tt, ss and ff, at
       0, 27 and 70 C and 1.62, 1.8 and 1.98 V (27 runs, run on
       2026-12-24). Every run met. Model and column differed by at most
       3.05 mV (ff 70 C 1.98 V). The least read-one margin was 616.6 mV from
       the model and 615.8 mV from the column (ff 70 C 1.62 V). With 512
       cells per bitline the model's least margin was 612.5 mV, and with
       1024 cells 356.2 mV (ss 70 C 1.62 V), where the 20 ns precharge
       phase no longer restores a fully discharged bitline.
   * - ``make datasheet``
     - ``doc/*.png``
     - Draws the datasheet's curves from the tables above and from one
       macro run at tt. The committed wake curve comes from a macro run at
       tt on 2026-12-24 of the same main sequence.

The table below gives the time of each bench at tt before the step bound
(CI run of commit 25418ca), in the CI run of commit c5b633d, and in the CI
run of commit 078603d with the two-phase pacer (design failure 11). In both
CI runs every bench shared the eight cores with the others, and in that of
c5b633d with one or two simulations outside CI. The macro bench's time is
that of its two runs one after the other, the first in brackets.

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Bench at tt
     - Before the bound
     - One-sine pacer (CI)
     - Two-phase pacer (CI)
   * - macro
     - 850 s
     - 3599 s (1231 s)
     - 4414 s (1256 s)
   * - column
     - not recorded
     - 201 s
     - 264 s
   * - sleep
     - 32 s
     - 50 s
     - 86 s
   * - hold, one sample
     - 3.7 s
     - 12 s
     - 12 s
   * - decoder (``make race-margin`` only)
     - no bench
     - about 186 s
     - not run
   * - the whole of ``.ci/run``
     - 1352 s (commit ab979ed)
     - 4662 s
     - 5459 s

The two-phase pacer takes 17% fewer time points in the first run and 36%
fewer in the second at tt, but over the second run's first 21.8 us, run side
by side, it saved only 12.5% of the CPU time (design failure 11). The CI run
of 078603d was slower than that of c5b633d even so, because the machine was
slower: the column, sleep and hold benches, which did not change, took up to
1.7 times as long, and the tile's configuration 872 s against 322 s. The
CI run of commit 3d49642, whose macro bench is that of c5b633d, took 62
minutes here and did not finish within 7200 s on the
project's CI machine. The CI time stays over the 45 minutes that CI is held
to. The macro bench's five corners set it, and each of its time points
costs about 0.1 s for the 3,000 BSIM4 devices of the slice, a third of which
are the host's 41 flip-flops. This stays open.
