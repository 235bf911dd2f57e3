.. ==============================================================================
.. design_failures.rst          Design failures met, with cause and fix
.. ==============================================================================

===============
Design failures
===============

Each failure below was seen in a simulation of the project's own benches or
scratch decks while the first cut was built. The cause and the fix are given
for each.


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
