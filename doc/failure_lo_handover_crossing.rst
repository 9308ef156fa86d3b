Handover gap moving with the squarer crossing
=============================================

What was seen
-------------

Each handover was meant to come from one clock edge. At the handover from p0 to p1, p0 should end
on the fall of ckbr (ckb falling through the replica) and p1 should start on the rise of ckbdn (the
same edge through the delay mux), so that the gap is the mux delay less the replica delay. With the
present squarer the gap moves far more between corners than one code step. The LO-chain bench at
0.4 V peak LO reads:

.. list-table:: Smallest / largest gap at Vth (ps), present chain
   :header-rows: 1

   * - Code
     - tt 470
     - ss_cold 470
     - ff_hot 470
     - tt 698
     - ss_cold 698
     - ff_hot 698
   * - 2
     - -13.4 / -10.3
     - -11.8 / -6.8
     - -24.2 / -22.5
     - -12.5 / -9.5
     - -10.6 / -3.8
     - -20.5 / -18.0
   * - 3
     - -4.8 / -2.0
     - 1.1 / 5.8
     - -19.9 / -18.9
     - -3.7 / -1.0
     - 3.8 / 9.7
     - -15.3 / -13.5
   * - 4
     - 3.7 / 6.0
     - 11.7 / 16.7
     - -16.0 / -15.0
     - 4.9 / 7.2
     - 16.0 / 22.4
     - -10.6 / -9.4

At the best code (3) the gap spans 25 to 26 ps over the three corners at each band edge, and
ff_hot overlaps by 9 to 24 ps at every code run.

Cause
-----

The pulse does not end on ckbr alone. The delay mux and the replica rise about 47 ps faster than
they fall, so ckdn (ck rising through the mux's fast edge) falls within a few ps of ckbr, and both
NAND3 pfets end the pulse. At tt, 698 MHz, code 3, ckdn falls 6.1 ps before ckbr, and at ss_cold and
ff_hot 4.0 ps and 3.8 ps after it. Where ck crosses vdd/2 relative to ckb (4.7 ps after it at tt,
18.6 ps at ss_cold, 11.3 ps at ff_hot) therefore enters every handover.

Taking ckdn out of the pulse end does not help, because the rule itself does not scale with gate
delay. The table below splits the handover at code 3, 698 MHz, into the gap where the gates cross
vdd/2 and the overlap that the low switch Vth adds.

.. list-table:: Handover p0 to p1, code 3, 698 MHz (ps)
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - gap at vdd/2
     - 11.7
     - 15.8
     - 3.8
   * - gap at Vth
     - -1.3
     - 8.8
     - -14.1
   * - overlap added by Vth
     - 13.0
     - 7.0
     - 17.9
   * - Vth as a share of vdd
     - 34%
     - 43%
     - 26%
   * - gap at vdd/2 that meets the rule
     - 13 to 23
     - 7 to 17
     - 18 to 28

So the gap at vdd/2 must be larger at ff_hot than at ss_cold. Every stage of the two paths is 1.2
to 1.8 times its tt delay at ss_cold and 0.75 to 0.9 times at ff_hot, and the code steps are 12 ps
at ss_cold, 8 ps at tt and 4 to 5 ps at ff_hot. A gap made of those delays grows from ff_hot to
ss_cold, so a handover that follows one source edge through similar edges cannot hold one code at
all three corners. The present chain comes nearer than a clean one only because the squarer's
crossing partly cancels the spread.

The largest corner term is the output NAND2. Its pfet-limited rise starts the next pulse and its
nfet stack ends the last one, and the rise is 16 ps slower than the fall at tt, 45 ps at ss_cold
and 7 ps at ff_hot (with the pulse end moved onto ckbr, variant A below).

What was tried
--------------

Each variant was run in ngspice on the bench's own decks with patched leaves, at 698 MHz. This
harness reads 0.4 to 1.6 ps lower than signoff with the present chain (-4.6 / -1.9 ps at tt, code
3), so only the differences between variants count.

.. list-table:: Variants at 698 MHz, smallest / largest gap at Vth (ps)
   :header-rows: 1

   * - Variant
     - Code
     - tt
     - ss_cold
     - ff_hot
   * - A: ckdn fall slowed (MN3 0.42), NAND3 pfet on the replica clock W 4
     - 0
     - -14.2 / -9.0
     - 9.7 / 19.2
     - -22.0 / -17.5
   * - A
     - 2
     - 5.9 / 10.3
     - 42.1 / 49.9
     - -8.3 / -4.2
   * - A
     - 4
     - 25.8 / 30.2
     - 76.6 / 85.2
     - 6.2 / 10.1
   * - B: A with that pfet a pfet_01v8_hvt
     - 0
     - -23.0 / -17.7
     - -11.1 / -1.3
     - -36.9 / -32.5
   * - B
     - 2
     - -3.6 / 0.8
     - 19.6 / 27.7
     - -25.1 / -21.0
   * - C: A with nfet_01v8_lvt in the NAND3 stack
     - 1
     - -11.2 / -6.4
     - 15.4 / 23.0
     - -22.0 / -17.6
   * - D: A with that pfet a pfet_01v8_lvt, W 6, L 0.35
     - 1
     - -1.8 / 4.4
     - 45.9 / 60.9
     - -11.5 / -5.1
   * - E: present chain with nfet_01v8_lvt in the NAND3 stack
     - 4
     - -0.2 / 1.9
     - 7.8 / 16.0
     - -16.2 / -15.1
   * - F: present chain with both clock pfets of the NAND3 pfet_01v8_lvt, W 1.4, L 0.35
     - 2
     - 31.9 / 34.3
     - 86.7 / 93.8
     - 6.9 / 8.6
   * - G: A with the NAND2 pfet on u at W 4
     - 5
     - -23.9 / -18.6
     - -5.4 / 2.5
     - -35.0 / -30.2

Variant A makes each handover follow one edge, but the spread at its best code grows to 41 ps and
the steps to 10 ps at tt, 16 ps at ss_cold and 7 ps at ff_hot, because the pulse end no longer
moves with the code. An hvt pfet on the pulse end (B) pulls ss_cold down against tt by 12 ps but
ff_hot by 6 ps as well. lvt devices on the pulse end (D, F) speed ss_cold most and widen the
spread. A faster NAND2 rise (G) cuts the spread of A from 41 ps to 38 ps and ss_cold against tt from
26 ps to 20 ps, but moves tt 60 ps towards overlap, past what code 5 can recover.
No variant narrows the spread of the present chain at its best code, so none is kept. The codes
were then set to 3 at both band edges by the width and rejection rows (note "Width at ss_cold
against rejection at ff_hot").

A handover that holds one code at all corners needs a gap that is wider at ff_hot than at ss_cold,
which a fixed delay cannot give. The candidates we see are the non-overlap that follows the switch gates,
which is too slow here, and a code chosen per corner, which the specification does not allow.

With the chain unchanged, the LO-chain bench at ss_cold, 698 MHz, code 3, from 0.2 V peak reads no
pulse faults, a swing of 110% and gaps of 16.0 / 22.9 ps. The pulsegen bench at tt, 698 MHz, steps
monotonically by 7.6 to 8.6 ps over codes 0 to 5, codes 6 and 7 read as 5, and no code shows a
sliver or a missing pulse. The testmux bench at tt reads a ron_error_pct of 1.50%.

Runs
----

.. code-block:: sh

   signoff sim build/handover/sweep.toml lcsweep --corner tt,ss_cold,ff_hot --at flo=470e6,698e6 --at amp=0.4 --at sweepcode=2,3,4 --samples 0 -j 3 --out build/handover/base
   signoff sim build/handover/sweep.toml lcsweep --corner ss_cold --at flo=698e6 --at amp=0.2 --at sweepcode=3 --samples 0 --out build/handover/amp02
   signoff sim signoff/ketnpathfilter.toml pulsegen --corner tt --at flo=698e6 --out build/handover/pg
   signoff sim signoff/ketnpathfilter.toml testmux --corner tt --samples 0 --out build/handover/tm

The sweep deck is the LO-chain bench with the code set by sweepcode, saving the clock, NAND3 and
NAND2 nodes of phase gates 0 and 1 as well. The vdd/2 figures come from those nodes in the first
run. The variants were run from copies of that run's decks, three corners at 698 MHz, and were not
run at 470 MHz or through the filter bench.
