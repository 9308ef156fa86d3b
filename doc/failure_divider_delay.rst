Divider delay and clock overlap
===============================

What was seen
-------------

The first divider gave a delay D of 172 ps from the replica clock edge to i at tt, 698 MHz, and
241 ps to q, plus 24 ps through the test-mode NOR gate in front of each AND. At twice typical this
passes T/4 (358 ps) at ss_cold. In a later cut, muxes sized for fast rising outputs broke the
divider: the bench found phase 0 without a pulse at tt and ss_cold, and 254 ps pulses with 100 ps
gaps at ff_hot.

Cause
-----

The master's input gate was fed from the slave's storage node, which is held only by the minimum
keeper while the slave is opaque, so the master charged slowly. With the skewed muxes, ckr and ckbr
were both high for tens of picoseconds, both latches were partly open at once, and the state raced
through.

Fix
---

A separate inverter from sb drives the master input gate, and the gates and forward inverters are
1 um/2 um. The test-mode gating moved into the code decoder: tm deselects every delay path and a small
pfet holds each delay mux output high, so every phase gate is closed and each phase follows its hold
input. The mux skew was cut back to what keeps the replica's rising output ahead of the delayed
clock. D is now 132 ps at tt, 184 ps at ss_cold and 108 ps at ff_hot, inside 0 < D < T/4 at both
band edges.

Runs
----

The pulsegen bench at tt, ss_cold and ff_hot, 698 MHz (figure divider_delay_ps and the per-phase
pulse counts).
