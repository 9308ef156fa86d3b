Gm input capacitance over the quad-node budget
==============================================

What was seen
-------------

With split-gate inverters of nfet W 20 um and pfet W 40 um, the Gm loaded the quad node with 95 fF
per side at tt, 698 MHz (87 fF at ff_hot), against 10 fF in the quad-node budget. Most of it was
the gate-drain capacitance of both devices multiplied by the stage gain of about 5.

Cause
-----

Each gate node sees the gate-drain capacitance of its own device times (1 + A), and C_C passes
almost all of the gate node's capacitance on to the quad node, because 1 pF is large against it.

Fix
---

Cross-coupled MIM capacitors from each output to the opposite side's gates carry the inverted
output, so their current cancels the Miller current. Per gate we use one capacitor of W 2.3 um
(12 fF, nfet) or W 2.3 um by L 2.2 um (11.5 fF, pfet). The input capacitance then falls to 5.5 and
8.4 fF at tt, 1.4 and 6.9 fF at ss_cold and 28 and 29 fF at ff_hot (470 and 698 MHz).

The cancellation is only as good as the match between the MIM value and the device capacitance,
and these move apart over the corners: the MIM is at its low corner at ff_hot, where every 0.05 um
on the side of a 2.3 um capacitor moves the input capacitance by about 1.7 fF. The small plates
also carry a large share of edge in their value. A larger capacitor brings ss_cold below zero
(over-neutralised, with a growing negative input conductance), so the ff_hot figure is what we
keep. It stays inside the 70 fF node limit with the switches' 30 fF but not inside the 50 fF target.
A capacitor that tracks the devices (a dummy transistor's overlap) would hold the cancellation over
the corners, but the cell keeps to MIM capacitors.

Which run showed it
-------------------

AC runs of the Gm alone without the cross-coupled capacitors, into the same load-quad model as the
Gm block bench, at tt, ss_cold and ff_hot. The Gm block bench measures the neutralised cell at the
same corners, 470 and 698 MHz.

Later change
------------

The sizes above are those of the first cut. The note "Gm input capacitance at ff_hot" gives the
present cell: nfets at L 0.18, pfets of W 32, smaller MIM cross capacitors and a dummy nfet on
each nfet gate whose overlap follows the device's own Cgd, which hold the ff_hot input capacitance
within 7.3 fF of tt.
