Divider ringing with the LO stopped
===================================

What was seen
-------------

After the squarer lost its cross-coupled output pair, the testmux bench at ff_hot had run for more
than 9 CPU minutes without finishing, where it used to take 10 seconds. The bench holds the 2xLO
quiet through 50 Ohm, as a tester does in test mode, and its operating point showed ck and ckb at the
same level (20 mV each).

Cause
-----

With no LO, each half of the squarer sits at its own trip point and its buffers take both outputs to
the same rail, since nothing now forces them apart. The replicas then give ckr equal to ckbr, and a
divider whose latches take ckr on one gate of each transmission gate and ckbr on the other has both
latches open at once. The two latches and the feedback inverter then form a ring oscillator, which
forced picosecond steps on the whole transient. The same would happen on silicon whenever the LO
stops, and it would draw current and couple into the quad node while the phases are held in test
mode.

Fix
---

The divider now runs its latches from ckr and a local complement (an inverter of nfet 1 um and pfet
2 um inside the leaf), so the two latches are never open together, whatever ck and ckb do. ckbr
drives a dummy inverter of the same size, so that ckr and ckbr stay loaded alike. The testmux bench
at ff_hot then took 10 s and read a ron error of 1.59%. The LO-chain bench at the three corners and
both band edges moved the gap between adjacent gates by at most 2.4 ps (at tt) against the divider with
both clocks (runs of the bench with the code swept before and after the change).
