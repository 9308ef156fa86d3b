Delay mux codes out of order
============================

What was seen
-------------

Six gated NAND2 paths merged by two NAND3 gates and a NOR2 gave delays of -5, 27, 56, 29, 61 and
90 ps for codes 0 to 5 at tt, 698 MHz, so code 3 gave a wider pulse than code 2. A second cut that
merged the paths with tri-state inverters onto one node was in order but slow: the shared node rose
186 ps after its input at tt, the replica output was high for only 38% of the clock period, and the
mux took 260 ps.

Cause
-----

The delay of a stacked gate depends on where the switching input sits in the series stack. The
difference between the top and the bottom of a NAND3 is 20 to 25 ps, more than one 8 to 12 ps step,
so the paths merged at different positions were offset by more than their graded loads. The
tri-state merge loaded one node with twelve junctions behind two series devices.

Fix
---

Every path is now the same: a NAND2 gate with its select, k unit loads (nfet and pfet gate of
0.42 um each) on path k, an inverter and a pass gate onto the shared node. Only the loads differ
between paths. The mux steps are 12 ps at tt (about 8.5 ps at the switch gates), 17 to 27 ps at
ss_cold and 9 ps at ff_hot, in order at every corner.

Runs
----

The pulsegen bench at tt, 698 MHz (figures code0_delay_ps to code7_delay_ps).
