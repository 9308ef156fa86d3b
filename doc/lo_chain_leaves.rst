LO chain leaves
===============

The pulse generator is now four small hand-drawn leaves, and ``cells/lochain.spice`` instances them
next to the squarer and the divider. The function is that of the first cut: a decoder turns
dly0..dly2 into six one-hot selects, two delay muxes delay ck and ckb by the selected path, two
replicas give the undelayed path, and four phase gates form pk = NAND2(NAND3(delayed clock inverted,
replica clock, divider output), NAND2(holdk, tm)).

.. list-table::
   :header-rows: 1

   * - Leaf
     - What it holds
     - Instances
     - Transistors each
   * - decoder
     - code inverters and a tree of pass gates from tmb to the six selects
     - 1
     - 44
   * - delaymux
     - six gated paths onto node m, keeper, two output stages and the ckdn inverter
     - 2
     - 48
   * - replica
     - path 0 of the delay mux with its select tied high, dummy drains on m, two output stages
     - 2
     - 12
   * - phasegate
     - NAND3, hold NAND2 and output NAND2
     - 4
     - 14
   * - divider
     - master-slave divide-by-two, redrawn with its first-cut sizes
     - 1
     - 26

The pulse generator (decoder, muxes, replicas and phase gates) has 220 transistors, against 382 in
the first cut. This is above the aim of 200. Each replica's dummy drains are one nfet and one pfet
with mult 5, counted once.

Delay mux
---------

Path k is a clock gate (a pfet and two series nfets, the lower one on the select), k unit loads on
its output x (one pfet of 0.95 um per unit, source and drain on vdd), and a driver onto the shared
node m (a pfet on x and two series nfets, the select next to m). The path is non-inverting, so m
follows the clock. An unselected path holds x high and leaves one pfet drain and one nfet drain on
m, so m carries the same load whichever path is selected.

The clock gate has no select pfet. An unselected x is recharged on every low half of the clock and
floats high during the high half. A leak could only turn its driver pfet on and pull m high, which m
already is while the clock is high, so the node needs no static hold. In test mode every select is
low and the keeper, a 0.42 um pfet on tmb, holds m high, so ckdn stays low and each phase follows
its hold input.

The replica is path 0 with its select tied high. One pfet and one nfet with mult 5 put on m the
drains of the five drivers that the mux leaves unselected, so the replica's m sees the mux's load
and the replica follows path 0 over corners.

Decoder
-------

tmb is the root of a pass-gate tree. dly2 splits it into codes 0 to 3 and codes 4 to 7, dly1 and
dly0 split the lower half into sel0 to sel3, and a NOR2 of dly1 and dly0 splits the upper half into
sel4 (both low) and sel5 (either high), so codes 6 and 7 read as 5. Each branch has a pass gate and
a pull-down, so no node floats. With tm high the root is low and every select falls.

Results
-------

The pulsegen bench was run at tt on the first cut and on the new leaves, each with the first cut's
squarer, at both band edges. Widths are the mean pulse at the switch gates at Vth, and the gaps are
the smallest and largest between adjacent gates at Vth.

.. list-table:: Pulse width by code at tt (ps)
   :header-rows: 1

   * - Run
     - 0
     - 1
     - 2
     - 3
     - 4
     - 5
     - 6
     - 7
   * - 470 MHz, first cut
     - 551.3
     - 542.5
     - 533.9
     - 525.6
     - 517.4
     - 509.3
     - 509.3
     - 509.3
   * - 470 MHz, leaves
     - 553.0
     - 543.9
     - 535.3
     - 526.8
     - 518.1
     - 509.6
     - 509.6
     - 509.6
   * - 698 MHz, first cut
     - 378.1
     - 369.2
     - 360.4
     - 351.9
     - 343.5
     - 335.1
     - 335.1
     - 335.1
   * - 698 MHz, leaves
     - 378.9
     - 369.6
     - 360.9
     - 352.2
     - 343.5
     - 334.7
     - 334.7
     - 334.7

.. list-table:: Gaps between adjacent gates at Vth, tt (ps)
   :header-rows: 1

   * - Run
     - Code 3 smallest
     - Code 3 largest
     - Code 4 smallest
     - Code 4 largest
     - Slivers and missing pulses
   * - 470 MHz, first cut
     - 5.7
     - 7.0
     - 14.0
     - 15.3
     - 0
   * - 470 MHz, leaves
     - 4.6
     - 5.9
     - 13.2
     - 14.6
     - 0
   * - 698 MHz, first cut
     - 5.6
     - 6.9
     - 14.1
     - 15.4
     - 0
   * - 698 MHz, leaves
     - 5.4
     - 6.7
     - 14.2
     - 15.5
     - 0

The steps stay in order over the eight codes, 8.5 to 9.3 ps at tt. The divider delay is 133 ps as
before. The replica is faster (194 ps from ck to ckr, against 245 ps), which moves every edge of the
chain by the same amount. The chain draws 1.11 mA at 698 MHz against 1.19 mA. One pulsegen bench run
took 55 s of CPU at 698 MHz and 81 s at 470 MHz, against 102 s and 138 s.

At ff_hot the gaps of codes 3 and 4 are 2.4 to 3.8 ps and 8.7 to 10.0 ps at both band edges, with no
overlap. At 698 MHz that is 3 ps less than the first cut (5.7 to 6.9 ps and 11.9 to 13.1 ps). At
ss_cold the new leaves do not hold the codes. The pulses are 12 to 20 ps narrower at code 0, so code
3 at 698 MHz leaves gaps of 22.3 to 23.9 ps (first cut 0.6 to 1.4 ps) and code 4 at 470 MHz leaves
24.7 to 26.2 ps (first cut 3.1 to 4.3 ps). The pulse end follows the delayed clock's fall as well as
the replica clock's (see failure_mux_skew_pulse_end.rst). In the first cut the replica's fall lagged
its rise by 46 ps at tt and 31 ps at ss_cold, we think because its rising path passed two pfets in series. In
the new driver the lag is 47 ps at tt and 62 ps at ss_cold, so at ss_cold the delayed clock still
ends the pulse early. The rising path of the driver must be made pfet-limited to restore that, and
this is not done.

With the squarer of repair R7 in place of the first cut's, the pulses at tt, 698 MHz widen by 8 ps
on the first cut and by 6 ps on the leaves, and code 3 overlaps by up to 3.7 ps and 1.4 ps. The codes
must be chosen again on the two repairs together.

The filter bench was run once at tt, 698 MHz, on each chain, both with the first cut's squarer, one
after the other on a shared machine:

.. list-table::
   :header-rows: 1

   * - Figure
     - First cut
     - Leaves
   * - gain_db
     - 12.537
     - 12.525
   * - width_mhz
     - 1.4332
     - 1.4293
   * - rejection_db
     - 6.738
     - 6.742
   * - gap_min_ps
     - -0.27
     - -0.74
   * - gap_max_ps
     - 9.88
     - 9.54
   * - pulse_faults
     - 0
     - 0
   * - idd_ma
     - 2.696
     - 2.620
   * - tpoints_per_us
     - 43,140
     - 43,308
   * - CPU minutes
     - 25.6
     - 16.8

The timepoints per microsecond did not fall, because they are set by the edges and the 25 ps step
cap, not by the device count, so the saving of 34% is in the cost of each timepoint. The small
overlap at tt, 698 MHz was there in the first cut too, and the filter bench reads its gates in a
window of 2 us where the pulsegen bench reads three LO periods per code.

Runs
----

The first cut was run from a copy of the committed tree and the leaves from a copy of it with the
new cells, so both used the first cut's squarer:

.. code-block:: sh

   signoff sim signoff/ketnpathfilter.toml pulsegen --corner tt --at flo=470e6 --out build/lochain/before_470
   signoff sim signoff/ketnpathfilter.toml pulsegen --corner tt --at flo=698e6 --out build/lochain/before_698
   signoff sim signoff/ketnpathfilter.toml pulsegen --corner tt --at flo=470e6 --out build/lochain/after_470
   signoff sim signoff/ketnpathfilter.toml pulsegen --corner tt --at flo=698e6 --out build/lochain/after_698
   signoff sim signoff/ketnpathfilter.toml filter --corner tt --at flo=698e6 --samples 0 --out build/lochain/before_filter_698
   signoff sim signoff/ketnpathfilter.toml filter --corner tt --at flo=698e6 --samples 0 --out build/lochain/after_filter_698

The pulsegen bench was also run on the leaves at ss_cold and ff_hot at both band edges, on the
first cut at ss_cold at both band edges and at ff_hot at 698 MHz, and the testmux bench on the leaves
at tt (ron_error_pct 1.79%, as before), which drives test mode through the decoder and the keepers.
The codes were not changed.

Codes with the present squarer
------------------------------

With the squarer of repair R7 (lvt input pair) and before the divider took its local clock
complement, the LO-chain bench (0.4 V peak LO) swept the code at every corner and both band edges.
Smallest / largest gap at Vth, in ps:

.. list-table::
   :header-rows: 1

   * - Code
     - tt 470
     - ss_cold 470
     - ff_hot 470
     - tt 698
     - ss_cold 698
     - ff_hot 698
   * - 1
     - -19.3 / -18.0
     - -22.2 / -19.2
     - -27.2 / -26.4
     - -18.5 / -17.3
     - -21.8 / -17.5
     - -23.7 / -22.8
   * - 2
     - -10.8 / -9.5
     - -9.0 / -5.7
     - -23.2 / -22.5
     - -9.9 / -8.7
     - -8.2 / -3.2
     - -18.6 / -17.9
   * - 3
     - -2.4 / -1.2
     - 2.9 / 6.8
     - -19.7 / -18.7
     - -1.3 / -0.2
     - 3.9 / 10.3
     - -14.2 / -13.4
   * - 4
     - 5.6 / 6.5
     - 12.6 / 17.1
     - -16.0 / -14.8
     - 6.9 / 7.8
     - 15.7 / 22.8
     - -10.4 / -9.3
   * - 5
     - 12.3 / 12.8
     - 22.8 / 27.1
     - -11.5 / -10.2
     - 14.1 / 14.5
     - 29.0 / 35.7
     - -6.4 / -5.1

No code holds the gap between 0 and 10 ps at all three corners: ff_hot overlaps at every code
while ss_cold opens past 10 ps from code 4 up. This is attempt 2 on the project rows lo_overlap and
lo_gap. The run was ``signoff sim`` of a copy of the lochain bench with the code as a swept
parameter, three corners, 470 and 698 MHz, codes 1 to 5.
