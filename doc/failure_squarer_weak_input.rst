Squarer silent at ss_cold from a 0.2 V LO
=========================================

What was seen
-------------

With a 2xLO sine of 0.2 V peak a side at ss_cold, 698 MHz, the first-cut squarer stood still with
ck high and ckb low, and no switch gate pulsed. It ran from the bench's 0.4 V, and at 0.2 V at every
other corner and band edge. With its weak cross-coupled output pair removed it no longer latched,
but ck and ckb then swung only 0.29 V.

Cause
-----

The self-biased input inverter (nfet 1 um, pfet 2 um, standard threshold) sits at its own trip
point. At ss_cold, 1.62 V and -40 C the two thresholds leave it about 0.13 V of overdrive each, so
its gain at 1.4 GHz into the next inverter was too low for a 0.2 V input. Where the chain did not
reach the rails, the output pair held the last state as a latch.

Fix
---

The input inverter is now an lvt pair (nfet W 2 um L 0.15 um, pfet W 5 um L 0.35 um, the shortest
lvt pfet), and both buffers are nfet 2 um and pfet 5 um. The output pair is gone, because ck and
ckb no longer need to be steered: each pulse starts on the delayed copy of the edge that ended the
one before. In transients of the squarer alone into 25 fF a side, it toggled from 0.1 V peak at
ss_cold, 698 MHz, with a duty of 47.6 to 50.4% and a ck against ckb crossing error of -17 to +3 ps
over the three corners, both band edges and 0.2 and 0.4 V. The project row squarer_input holds the
swing from 0.2 V on the whole LO chain at every corner and both band edges (lochain bench).
