.. ==============================================================================
.. design_failures.rst          Design failures met, with cause and fix
.. ==============================================================================

===============
Design failures
===============

Each failure below was seen in a simulation of the project's own benches or
scratch decks, or in a check of the drawn cells, while the first cut was
built. The cause and the fix are given for each.


1. Host pins fed the collapsed periphery
========================================

In the first macro run VDDP sat at 1.04 V during sleep instead of collapsing,
and in the sleep bench at 1.39 V. The address, CEN and WEN latches took their
pins through transmission gates, whose pFET drains sit in the VDDP well, so a
pin held high by the host forward-biased the junction and charged VDDP. The
current came from the host's pins, which the sleep bench did not count.

Each pin now drives a clocked inverter, so it meets only gates, and the sleep
bench adds the current of every pin held high to that of VDD. VDDP now falls to
a few millivolts in sleep.

2. Macro bench too slow for CI
==============================

The macro bench ran with a 50 ps print step, which ngspice also takes as the
largest time step, and had not finished its first run after 16 minutes of CPU
time. With a 1 ns print step and the solver's own time points written out, the
two runs take under 7 minutes at tt, and edges still get the short steps that
the error control asks for.

3. Supply current not found by the macro check
==============================================

ngspice writes the current of source VDD as ``i(VDD)``, while the check looked
for ``i(vdd)`` and stopped. The check now reads vector names without regard to
case.

4. Sleep current inflated by the simulator
==========================================

The sleep bench reported 17.0 nA at tt, 27 C, of which about 14.5 nA was the
default gmin of 1e-12 S across the reverse-biased junctions of the lumped
array. The sleep and hold benches now set gmin to 1e-16 S. In scratch copies
with 1e-17 S the sleep current moved from 0.3415 nA to 0.3402 nA at tt and
from 17.93 nA to 17.93 nA at ff_hot, and the worst hold margin of two samples
at sf_cold from 426.91 mV to 426.86 mV.

5. Isolation NORs set the hot sleep current
===========================================

At ff, 70 C, 1.98 V the sixteen isolation NORs drew 213 nA of a 235 nA sleep
current. Their ISO pFET, drawn at L = 0.15 um, holds the whole of VDD across
it through every sleep, and a 1 um pfet_01v8 at that length leaks about 32 nA
there against under 2 pA from L = 0.30 um to 0.50 um. It is now drawn at
L = 0.35 um, and the NORs draw 0.012 nA at ff_hot.

6. VVSS still climbing at the end of the sleep run
==================================================

Once gmin no longer counted, VVSS rose on the array's own leakage, tens of
picoamperes at the cold corners, and at ss_cold it still drifted by 9.5 mV over
the last tenth of the 20 ms run (5.9 mV at sf_cold), which fails the settling
row. The sleep run now lasts 200 ms with time steps of up to 200 us, and the
drift is 0.013 mV at ss_cold and 0.11 mV at sf_cold.

7. Deep sleep run that never ended
==================================

A sleep entered from the active macro must last until VDDP has fallen under
50 mV, and scratch runs found VDDP decaying with a time constant near 0.5 s at
ss_cold, because only the leakage of the off periphery discharges it. A first
macro bench with a sleep of 4 s overran its 40 minutes at tt and ss_cold, and
the short time steps seen in it were taken for the cause. The cause was the
stop time. The bench generator wrote it as ``4.00003e+09n``, and ngspice reads
a number with an exponent without its scale, so the run was set to last
4e9 s. The generator now writes the stop time as a plain decimal, a test
refuses an exponent in it, and the time step grows to its 10 ms limit while
asleep, so the 4 s sleep adds a few hundred time points.

8. Sequencer flip-flops flipped in a long sleep
===============================================

With the stop time mended, the macro bench's second run slept 4 s from the
active macro. At ss_cold VDDP fell under 50 mV 1.76 s after entry, VVSS
settled at 293 mV, and both rows read back with no bit wrong. At tt the first
access after the wake was lost and 9 bits were wrong. The waveforms showed
the reset synchroniser's second flip-flop falling to 0 at 5.6 ms, with RST_N
high and CLK stopped low, in a single 3 ns step that followed a collapse of
the time step from 1.6 ms, and the first flip-flop falling at 6.5 ms in the
same way. The sequencer therefore sat in reset at the wake and took its wake
step one edge late. A static flip-flop with no input moving cannot change
state, so the flip is taken to come from the simulator. These scratch runs at
tt all flipped a sequencer flip-flop near the same moment: gmin of 1e-15 and
1e-16 S, a time-step limit of 1 ms, 100 and 500 Newton iterations a step,
backward Euler (maxorder 1) and the trapezoidal rule. Backward Euler woke with
no bit wrong at ff_hot and fs_hot, but at sf_cold VDDP was still 86 mV after
4 s. The trapezoidal rule also flipped the sequencer at sf_cold, where ISO
fell while asleep and 40 bits were wrong. Feeding VDD through its 5 Ohm alone,
or damping the 2 nH with 10 Ohm, moved the flip to 4.5 ms and 4.7 ms but did
not remove it. A 1 TOhm shunt on every node (ngspice's rshunt) flipped the
sequencer at ff_hot and fs_hot as well and left 10 wrong bits at ss_cold, and
it also pulled VVSS down by 100 mV at ss_cold, so it is no cure in any case. The committed bench
wakes 20 us after entry, and the deep sleep stays on the pending list.

9. Every stored 1 lost in one step of a wake ramp
=================================================

With the VDDP pull-down in place, the macro bench's second run read row 127
as 0000 in place of AAAA twice at tt, 8 bits each. Scratch decks of that
run's first 420 ns showed every cell that held a 1 flip in one accepted time
step of 0.66 ns at 183.5 ns, while VDDP rose through 0.5 to 0.7 V, with WWL
at 0 V, both write bitlines under 30 mV and VVSS at 3 mV. Nothing that drives
the core moved. At that time the flip was put down to gmin, since it came and
went with gmin (1e-18 and 1e-17 S flipped, 1e-16 and 1e-15 S did not), and
the run was set to 1e-16 S.

That was the wrong cause. At ff, 1.62 V, 70 C the same bench at 1e-16 S read
16 bits wrong after its 20 us sleep, every stored 1 flipped in one accepted
step of 0.83 ns of the wake ramp, and with steps of 26 ps or less through
that ramp no cell flipped. A ``signoff sim`` run of that bench made here at
the same crossing read the same 16 bits wrong (errors_2 = 16). The cell's
state at the end of the ramp rested on the step that the solver happened to
take, and gmin only moved where that step fell.

Every ramp of VDDP or VVSS in the macro bench now runs on a bounded step. A
pacer (a sine on a capacitor whose phase a PWL source advances) holds the
step under 50 ps for 50 ns after every edge of HDR_EN and FTR_EN, and through
every sleep at 0.4% and then 1% of the time since entry, so that no rail or
storage node moves more than 10 mV in one step. The bench's check measures
both bounds on the run's own time points and refuses the run where either
is broken. gmin stays at 1e-16 S, as in the sleep and hold benches, only so
that it adds no leakage of its own.

10. Bounded macro bench too slow for CI
=======================================

Once every ramp ran on a bounded step, one macro run at tt took 49.5 minutes
of CPU time in one ngspice process, 20 minutes for the main sequence and 30
for the reset and the two sleeps, against 850 s before the bound. The five
corners would have taken CI well past 45 minutes. The points are not the
cause to remove, because through the wake ramps the solver's own error
control already takes steps near 20 ps. The cost of each point is. Over the
first 420 ns of the main sequence at tt, ngspice spent 154 s of 270 s of
transient analysis loading the matrix of about 3,000 BSIM4 devices and 76 s
factoring it with its default Sparse 1.3 solver, at four Newton iterations a
time point.

The two scenarios now run as two ngspice processes, one after the other,
because each holds about 2 GB and CI runs the five corners side by side
(benches/macro.py). The main sequence solves with KLU. Over the same 420 ns
KLU took the same 2436 time points and 9921 Newton iterations against 9923,
and 195 s against 332 s in all. Over the whole sequence at tt every figure
of the first run kept its six printed digits, and the waveforms differed
only on switching edges, by at most 69 mV on a capture flip-flop's output,
apart from the capture flip-flops' arbitrary state before their first clock
edge. The second run keeps Sparse 1.3, because under KLU it had
taken over 41 minutes at tt, against 29.5 under Sparse, when it was stopped.

This was not yet a fix. The whole of CI still took 78 minutes, each macro
corner 59 to 76 minutes. The claim above that the solver itself took steps
near 20 ps was wrong (section 11).

11. Pacer steps under half their bound
======================================

The CI run of commit 3d49642 did not finish within the CI's 7200 s, where
the same run here had taken 62 minutes. Section 10 had put the cost on each
time point, and said that through the wake ramps the solver's own error
control already took steps near 20 ps. Scratch decks of the second run's
first 200 ns at tt showed otherwise: 436 accepted time points without the
pacer, 2667 with it, most of them in the 50 ns ramp window. There the steps
averaged 21.2 ps under Gear, and at most 32 ps, against the bound of 50 ps.
A lone sine bounds the step through its truncation error only where its
third derivative is large. Near its peaks that bound lifts, so its period
had to be set by the longest steps, and most steps were under half the
bound.

The pacer is now a sine and a cosine of the same phase, on two capacitors.
One of the two always has at least 0.71 of its peak third derivative, so
the bound hardly changes with the phase. Each run's pacer is set for its
integration method: the largest step is 0.141 of the period under the
trapezoidal rule and 0.097 under Gear. These shares come from scratch runs
of the first ramp window at tt, whose largest steps were 42.9 ps and
44.9 ps. The pacer starts 1 ns before each window, because its first step
from standing was 48.1 ps. At tt the steps in every ramp window then
averaged 39 ps (first run) and 36.6 ps (second run), and the two runs took
10,370 and 15,381 time points (``signoff sim`` runs of the bench before the
1 ns lead), against 12,491 and 24,071 in the CI run of 3d49642.

Those runs also showed a fault in the check itself. ngspice wrote times to
ten digits, so 300 ms into the second run they read to the nearest 10 ps,
steps near 44.7 ps (as in the other windows) read as 50 ps, and the check
refused both runs. The bench now writes times to fifteen digits. Apart from
that, the run at ff, 1.62 V, 70 C, the crossing of section 9, read no bit
wrong (errors_1 and errors_2 both 0), and at tt every time of the wake and
the rails moved by at most 7 ps, the settling time of VVSS from 10,887 to
10,891 us, and the read energy kept all six digits against the CI run of
3d49642. The peaks of sub-nanosecond spikes moved more (lowest HDR_EN in the
SLEEP pulse -48.9 against -75.3 mV, PCH_B in the wake 60.3 against
55.0 mV), as the pending row review_t1 already says of such peaks.

Over the first 21.8 us of the second run at tt (scratch decks, side by
side), the new pacer took 11,598 time points, 49,174 Newton iterations and
2566 s of CPU time, the one-sine pacer 17,633 points, 70,102 iterations and
2934 s. The time fell by only 12.5%, because each iteration took longer
(52 against 42 ms). Why was not looked into.

The time of a run also depends on the machine's state. The one-sine deck's
first 21.8 us, 17,633 of its 24,071 points, took 2934 s here beside two
other runs, while the whole of that run had taken 30 minutes earlier the
same day, in the CI run of 3d49642 beside seven other runs. ``.ci/run``
now prints the machine's cores and memory, because ``signoff`` runs as many
simulations at once as there are cores. With the new pacer ``.ci/run`` took
5459 s here (commit 078603d), longer than before because the machine was
slower (design review, section 6).

12. p-tap strips flush with the tile's sides
============================================

The p-tap strip along the top of each bitcell ran the full width of the cell,
as far as its psdm. Inside the tile the strips of side neighbours merged, but
at the sides of a lone cell and of the tile psdm enclosed the strip's ends by
0 um against the 0.125 um of psd.5a, 2 places in the cell and 8 in the tile.
Neither the kit's KLayout deck nor Magic's rules check this enclosure, so the
sign-off's DRC passed both cells.

The strip now stops 0.135 um short of each side, and ``make implant-check``
(``layout/implant_check.py``) counts nsd.5a and psd.5a violations in both
cells for ``make test``. On the strip drawn to the sides it finds the same 2
and 8 places, a case of its unit tests. The extracted netlists of both cells
did not change, and the sign-off's DRC and LVS pass as before.
