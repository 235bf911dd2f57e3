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
