Adjacent-gate gap moving with the corner
========================================

What was seen
-------------

With NAND3 and NAND2 gates sized for equal edges, the gap between adjacent switch gates at their
Vth crossings with the shortest code was 27 ps at tt, 71 ps at ss_cold and 4 ps at ff_hot
(698 MHz). No single code held it between 0 and 10 ps at all three corners.

Cause
-----

A pulse starts through the NAND3 nfet stack, the NAND2 pfet and the quad's pull-up, and ends
through the NAND3 pfet, the NAND2 nfets and the quad's pull-down. The start path was 27 ps slower
than the end path at tt and 58 ps slower at ss_cold. On top of that the needed gap moves the
other way from the delays: Vth is 0.70 V of 1.62 V at ss_cold and 0.52 V of 1.98 V at ff_hot, so
the overlap of two edges that cross at vdd/2 is about 9 ps at ss_cold and 22 ps at ff_hot, while
every delay step grows at ss_cold and shrinks at ff_hot.

Fix
---

The start path is made fast and the end path slow on purpose: NAND3 nfets 2.5 um and pfets 0.6 um,
NAND2 nfets 1.2 um and pfet 1.85 um. The slow end path is limited by pfets, which lose most at
ss_cold, and that offsets the longer delay steps there. With the squarer's second cross-coupled
pair in place, code 3 gave a gap of 1 to 7 ps at all three corners and both band edges. That pair
had to go (see the note on the squarer latch), and ss_cold then moved by 8 to 9 ps towards overlap.

With NAND2 pfet 1.82 um, code 3 meets the rule at 698 MHz at all three corners (gaps of 6.9 ps at
tt, 1.4 ps at ss_cold and 6.9 ps at ff_hot). At 470 MHz it does not: code 3 overlaps by 6.3 ps at
ss_cold, so code 4 is used, with no overlap anywhere and gaps of 15.3 ps at tt, 4.3 ps at ss_cold
and 13.3 ps at ff_hot. The gap at ss_cold differs by about 8 ps between 470 and 698 MHz with the
same code, because the shorter pulse at 698 MHz ends before its start edge has settled. Any change
to the quad's LO drivers or the squarer moves the gap and needs the codes checked again.

Runs
----

The pulsegen bench at tt, ss_cold and ff_hot, 470 and 698 MHz, sweeping the NAND sizes.
