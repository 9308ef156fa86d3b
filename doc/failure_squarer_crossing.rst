Squarer crossing error not held by cross-coupled inverters
==========================================================

What was seen
-------------

With three inverters in each squarer path (p/n 2 um/1 um in the output stage) and weak
cross-coupled pairs at the buffer and output nodes, ck rose 13 to 17 ps after ckb fell at tt,
698 MHz, so both clocks were low together on every edge. Making the pairs as strong as the output
stage did not help: the error stayed at 15 ps at tt and grew to 38 ps at ss_cold. With the output
pfet widened to 5 um the error was 5 ps at tt, 27 ps at ss_cold and -7 ps (both high) at ff_hot.

Cause
-----

Both paths have the same odd number of inverting stages, so a difference between rise and fall
delay shows up in both outputs the same way: both rising edges are late, which is a common duty
error rather than a skew between the two paths. During the error both outputs are low, the pair
pushes both up, and the output driver that is still on holds its node down. The pair cannot pull the
late edge forward, and a strong pair adds its own rise and fall asymmetry. The pfet to nfet
strength ratio moves with the corner, so no sizing holds the error at a few picoseconds everywhere.

Fix
---

The output stage is p 6 um/n 2 um, which gives about -7 ps at tt, +5 ps at ss_cold and -15 ps at
ff_hot (ck against ckb at vdd/2). The weak pair on ck and ckb stays for the differential part of
the error. The pair on the buffer outputs was removed (see the note on the squarer latch).

The pulse generator depends less on the crossing. Each pulse starts on the inverted, delayed copy
of the clock edge that ended the pulse before it (p1 = q.ckr.not(ckbd), where ckbr ends p0 and
ckbd is ckb through an identical mux), so the start of a pulse and the end of the one before come
from one source edge. The crossing still reaches the gap in one way: a pulse ends fastest when the
two NAND3 pull-ups (ckbr and the delayed clock of the other phase) turn on together, and how close
they come depends on the crossing. With the squarer's output pfet cut to 4 um (crossing -34 ps at
ss_cold), the gap at code 3 moved from +7 ps to a 37 ps overlap.

Runs
----

Squarer sizing sweeps with a short transient of the chain at tt, ss_cold and ff_hot,
698 MHz, and the pulsegen bench at the three corners.
