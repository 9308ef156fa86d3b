Pulse end set by the delayed clock's fall
=========================================

What was seen
-------------

The first sizing of the hand-drawn delay mux (driver nfets 1.5 um, unit load a 0.84 um pfet) gave
the same delay from the replica clock to the delayed clock as the first cut (16.7 ps at code 0
against 16.2 ps), yet the pulses at the switch gates were 10 ps wider at code 0 and the steps fell
from 8.5 ps to between 5.0 and 7.6 ps. Code 3 then overlapped by 8.7 ps at tt, 698 MHz, where the
first cut had a gap of 5.6 ps.

Cause
-----

A pulse does not end on the replica clock alone. The NAND3 of the phase gate has weak pfets, and the
delayed clock falls before the replica clock does, because the mux and the replica rise faster than
they fall. In the first cut the replica output fell 46 ps later than it rose, so the delayed clock
led the end of the pulse by 36 ps at code 0 and took part in it. The new driver onto the shared node
fell too fast, which cut that skew to 28 ps, so the pulse ended later. The fall of the delayed clock
carries part of each step as well, which is why the steps at the switch gates are smaller than the
12 ps steps of the mux.

Fix
---

The driver nfets were brought to 1.2 um and the unit load to a 0.95 um pfet. The replica now falls
47 ps later than it rises, the delayed clock leads the end of the pulse by 35 ps at code 0, and the
widths and gaps of every code are within 1.7 ps of the first cut at tt at both band edges. This
holds at tt only. At ss_cold the skew grows to 62 ps where the first cut's fell to 31 ps, and the
gaps there are about 20 ps too wide (see lo_chain_leaves.rst). Any change to the rise or fall of the
mux, the replica or the phase gate's pfets moves the gap, so the codes must be checked again after
one.

Runs
----

The pulsegen bench deck at tt, 698 MHz, run in ngspice on a sizing copy of the leaves with the
driver nfets at 1.0, 1.2 and 1.5 um and the unit load at 0.84, 0.95 and 1.2 um. Then the pulsegen
bench through signoff at tt, ss_cold and ff_hot, 470 and 698 MHz, on the drawn leaves.
