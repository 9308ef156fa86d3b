Squarer held by its own cross-coupled pair
==========================================

What was seen
-------------

With a 0.2 V peak 2xLO at ss_cold, 470 MHz, the squarer outputs stood still (ck at 0 V, ckb at
vdd) and no switch gate pulsed. The same circuit ran at 0.4 V peak.

Cause
-----

The weak cross-coupled pair on the buffer outputs bp and bn (nfet 0.42 um, pfet 0.84 um) was 42%
of the buffer that drives those nodes. At ss_cold the first stage gives little gain at 940 MHz, and
with the smaller input the buffers no longer overpowered the pair, which held the last state as a
latch.

Fix
---

The pair on bp and bn was removed. The pair on ck and ckb stays, at a quarter of the output stage.
The chain then runs from 0.2 V peak at ss_cold, 470 MHz, although the gap between adjacent switch
gates grows to 48 ps there with code 4, because the crossing error of the weaker clock reaches the
phase gates (see the note on the squarer crossing error).

This is not the whole fix. At 0.2 V peak, ss_cold, 698 MHz, ck stays near 1.6 V and no gate
pulses, and with the output pair removed as well ck only swings between 0 and 0.6 V. The squarer
lacks gain at 1.4 GHz there, which a larger first stage and buffer should give. That change is not
made yet.

Runs
----

The pulsegen bench with the 2xLO at 0.2 V peak at ss_cold (470 and 698 MHz) and tt (470 MHz),
from a copy of the deck with the smaller sine.
