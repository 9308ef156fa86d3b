Quad driver edges at the budget once drawn
==========================================

What was seen
-------------

The quad's LO drivers were grown from a final stage of n 8, p 16 um after n 3, p 6 um to a final
stage of n 12, p 48 um after n 6, p 12 um. Simulations that scaled the old extracted drivers had
given switch-gate edges of about 33 to 36 ps at ss_cold, 698 MHz. Drawn by ``layout/quad.py`` and
run from the extraction, the gates rise in 38.0 to 40.1 ps and fall in 39.7 to 40.1 ps (10-90%,
four gates, both band edges) at ss_cold, against a budget of under 40 ps. The fall is 0.1 to 0.8 ps
slower than with the old drivers at every corner.

The runs were ``signoff sim signoff/ketnpathfilter.toml lochain --corner tt,ss_cold,ff_hot --at
flo=470e6,698e6 --at amp=0.4 --samples 0 -j 2``, with ``--out build/lodrv0`` on the old drivers and
``--out build/lodrv`` on the new, with the 10 to 90% times that the lochain bench now prints.

Cause
-----

The drawn drains bring their own wiring, which scaling the old devices did not. In the extracted
quad each switch-gate net carries 14.6 fF of wiring against 7.4 fF before, 8.4 fF of it to vdd
(2.8 fF before), along the two 12 um drain columns of the pfet between its source columns. The wiring
of each first-stage output went from 4.4 to 9.2 fF. The pfet's drain junction triples as well, so the load
on the final nfet grows about as fast as the nfet does.

Narrowing the driver met1 columns from 0.26 to 0.23 um took 0.35 fF off each gate net
(``signoff extract signoff/quad.toml quad`` on a copy). It was not kept: that is 2% of the net's
wiring, and the via1 on each drain column needs the wider metal.

What was tried
--------------

Each variant ran in a copy of the tree under build/ with ``signoff sim signoff/ketnpathfilter.toml
lochain --corner ss_cold --at flo=470e6,698e6 --at amp=0.4 --samples 0 -j 1``. Edges are the
slowest of the four gates, in ps; the gap is the lochain bench's smallest to largest gap between
adjacent gates at Vth.

.. list-table::
   :header-rows: 1

   * - Drivers
     - flo, MHz
     - Rise
     - Fall
     - Gap, ps
   * - final n 12 p 48, first n 6 p 12 (kept)
     - 470
     - 40.1
     - 40.1
     - -12.4 to -5.7
   * -
     - 698
     - 38.3
     - 40.0
     - 25.7 to 34.6
   * - final n 16 p 48, first n 6 p 12
     - 470
     - 41.3
     - 37.6
     - -5.7 to 0.8
   * -
     - 698
     - 39.9
     - 37.5
     - 32.3 to 41.4
   * - final n 12 p 48, first n 8 p 16
     - 470
     - 39.0
     - 37.6
     - 15.6 to 22.8
   * -
     - 698
     - 42.6
     - 37.7
     - 75.1 to 88.8

A stronger final nfet loads the first stage and slows the rise. A larger first stage loads the
phase gate's outputs, slows the rise at 698 MHz and opens the ss_cold gap by a further 28 ps at
470 MHz and about 50 ps at 698 MHz.

Fix
---

Not in the quad. The kept sizes balance rise and fall at ss_cold, and every variant tried put one
of them past 40 ps. The phase gate's output NAND2, which drives the first stage, was then made 1.5
times wider, and the gates rise and fall in 38.4 ps at most at ss_cold, 33.8 ps at tt and 32.9 ps at
ff_hot (lochain bench on the tree of 84ec99a, note "Selectivity margin from the switch on-time at
ss_cold").

The gaps moved with the new drivers at every corner, with the delay codes unchanged:

.. list-table::
   :header-rows: 1

   * - Corner
     - flo, MHz
     - Gap before, ps
     - Gap after, ps
   * - tt
     - 470
     - -13.3 to -10.2
     - -24.8 to -20.9
   * - tt
     - 698
     - -3.7 to -0.9
     - -8.7 to -4.7
   * - ss_cold
     - 470
     - -12.0 to -6.6
     - -12.4 to -5.7
   * - ss_cold
     - 698
     - 3.7 to 9.7
     - 25.7 to 34.6
   * - ff_hot
     - 470
     - -23.8 to -22.1
     - -33.4 to -31.3
   * - ff_hot
     - 698
     - -15.0 to -13.2
     - -22.4 to -19.9

The codes were not checked again here, and the filter bench was not run on the new drivers.
