Gm input capacitance at ff_hot
==============================

The Gm's split gates are neutralised by capacitors from each output to the opposite side's gates.
In the first cut these were MIM capacitors of about 12 fF, and they held the Gm's input capacitance
near 5 to 8 fF at tt and ss_cold but not at ff_hot.

What was seen
-------------

The gm block bench read 28.4 and 29.3 fF at ff_hot (470 and 698 MHz) against 5.5 and 8.4 fF at
tt. The whole quad node in the cquad bench read 62.9 and 63.8 fF at ff_hot against 39.2 and 42.1 fF
at tt, on the schematic netlists. With the drawn quad, MIM array and test mux it read 70.9 and
71.8 fF at ff_hot, over the 70 fF row. The excess costs rejection at ff_hot, which is the binding
rejection corner.

Cause
-----

Each gate node sees Cgs, the Miller term Cgd (1 + A) of its own device, and the cross capacitor
Cx, which carries the opposite output and so subtracts Cx (A - 1). To cancel Cgs as well as Cgd,
Cx must be larger than Cgd, so every unit that A loses adds Cx - Cgd to the input. Two things went
the wrong way together at ff_hot:

- A fell from 4.97 at tt to 4.15. The nfet at L 0.15 has an output conductance of 0.73 mS at
  ff_hot, 2.4 times its value at tt, and the bias current cannot buy the gain back because gds
  rises with the current as fast as gm does.
- The MIM is 13% low at ff_hot and 14% high at ss_cold, while the devices' own overlap capacitance
  moves the other way.

We measured the two candidate neutralising elements by AC at 698 MHz, each on its own:

.. list-table::
   :header-rows: 1

   * - Element
     - tt, fF
     - ss_cold, fF
     - ff_hot, fF
   * - cap_mim_m3_1, W 10 L 10
     - 206.0
     - 234.1 (+14%)
     - 180.0 (-13%)
   * - nfet_01v8 dummy, W 16 nf 4 L 0.15, Vgs 0
     - 7.93
     - 7.61 (-4%)
     - 8.38 (+6%)
   * - pfet_01v8 dummy, W 10 nf 2 L 0.15, on the pfet gate
     - 1.47
     - 1.44
     - 1.48

Fix
---

The fix holds A over the corners and moves part of the nfet gate's neutralisation onto a dummy
nfet, so that the cross capacitance follows the device it cancels:

.. list-table::
   :header-rows: 1

   * - Device
     - First cut
     - Now
     - Why
   * - MNP, MNN
     - W 20 nf 4, L 0.15
     - W 20 nf 4, L 0.18
     - gds 0.18 mS at ff_hot, so A is 5.2 at both tt and ff_hot
   * - MPP, MPN
     - W 40 nf 8
     - W 32 nf 8
     - 31 fF of gate capacitance to cancel instead of 38 fF
   * - MB
     - W 5
     - W 4
     - keeps the mirror ratio of 8
   * - RREF
     - L 12
     - L 10
     - keeps 12.9 dB at ss_cold, 698 MHz, with the narrower pfet
   * - CXNP, CXNN
     - MIM W 2.3 L 2.3, 12.0 fF
     - MIM W 2.0 L 2.0, 9.2 fF
     - the MIM share keeps ss_cold low, where A is lowest
   * - MDNP, MDNN
     - none
     - nfet W 16 nf 4 L 0.15, gate on the nfet gate, source and drain on the opposite output
     - its overlap follows the nfet's Cgd over the corners
   * - CXPP, CXPN
     - MIM W 2.3 L 2.2, 11.5 fF
     - MIM W 1.8 L 1.8, 7.6 fF
     - a pfet dummy gives only 0.15 fF per um, too little for its junction load

The gate and the output of the Gm sit at the same DC level, so the dummy has Vgs of 0 and stays off
at every corner, and mostly its overlap and fringe capacitance are seen. The split between MIM
and dummy was chosen by runs. Moving more of the nfet gate's share from the MIM to the dummy brings
ff_hot closer to tt but raises ss_cold, and a larger dummy makes the input conductance at ss_cold,
698 MHz more negative (-96.7 uS with W 18). The port list and the nets that the stability
bench cuts (XRFP at gp, XRFN at gn) are unchanged.

Note that holding A also raises the Gm's gain at ff_hot from 12.4 to 14.3 dB, to about the tt
value, and the tt gain by 0.4 dB. The filter and blocker benches were not run on this cell.

Other attempts
--------------

These were run on the gm bench deck with the subcircuit edited, at the same six points.

- Dummy nfets and pfets alone, twice the main devices' width: the dummies' junctions load the
  outputs, and ss_cold reached 43 and 57 fF while the input conductance at tt, 698 MHz fell to
  -143 uS.
- Nfet L 0.18 with MIM only: at any MIM size ff_hot stays 12 to 14 fF above tt. With 2.45 um
  nfet-side and 2.3 um pfet-side plates, tt read -4.3 and -0.1 fF and ff_hot 9.4 and 11.6 fF, with
  -94 uS at ss_cold, 698 MHz.
- A constant-gm bias (beta multiplier with its resistor on the pfet side) in place of RREF: the
  current spread grew, 0.41 mA at ss_cold against 1.02 mA at tt, and ss_cold gave 11.2 dB.
- The final cell with the nfets back at L 0.15 reads 0.5 fF at tt and 18.8 fF at ff_hot, 698 MHz,
  with 12.2 dB at ff_hot, so the longer nfet is needed as well as the dummies.

Runs
----

The gm block bench, ``signoff sim signoff/ketnpathfilter.toml gm --corner C --at flo=F``, before
and after:

.. list-table::
   :header-rows: 1

   * - Corner, MHz
     - Gain, dB
     - Cin, fF
     - Gin, uS
     - Idd, mA
   * - tt, 470
     - 14.08 / 14.49
     - 5.5 / -4.9
     - 23.4 / 7.8
     - 1.12 / 1.19
   * - tt, 698
     - 13.93 / 14.27
     - 8.4 / -0.2
     - -26.5 / -58.7
     - 1.12 / 1.19
   * - ss_cold, 470
     - 13.17 / 13.21
     - 1.4 / -0.4
     - -4.8 / -12.0
     - 0.54 / 0.60
   * - ss_cold, 698
     - 12.91 / 12.91
     - 6.9 / 6.1
     - -74.4 / -87.8
     - 0.54 / 0.60
   * - ff_hot, 470
     - 12.43 / 14.44
     - 28.4 / 2.4
     - 48.4 / 29.9
     - 2.04 / 2.04
   * - ff_hot, 698
     - 12.36 / 14.29
     - 29.3 / 5.3
     - 24.7 / -20.4
     - 2.04 / 2.04

ff_hot now sits 7.3 fF above tt at 470 MHz and 5.5 fF above it at 698 MHz.

The cquad bench, ``signoff sim signoff/ketnpathfilter.toml cquad --corner C --at flo=F``, on the
schematic netlists (``--schematic``) and on the drawn quad, MIM array and test mux. The figures
before the change on the drawn core come from the same decks with the first cut's Gm subcircuit
put back.

.. list-table::
   :header-rows: 1

   * - Corner, MHz
     - Schematic, fF
     - Drawn core, fF
   * - tt, 470
     - 39.2 / 28.7
     - 49.2 / 38.7
   * - tt, 698
     - 42.1 / 33.4
     - 52.1 / 43.4
   * - ss_cold, 470
     - 35.6 / 33.8
     - 46.5 / 44.8
   * - ss_cold, 698
     - 41.0 / 40.3
     - 52.0 / 51.2
   * - ff_hot, 470
     - 62.9 / 36.9
     - 70.9 / 45.0
   * - ff_hot, 698
     - 63.8 / 39.8
     - 71.8 / 47.8

The stability and startup benches, ``signoff sim signoff/ketnpathfilter.toml stability startup
--schematic --corner C``:

.. list-table::
   :header-rows: 1

   * - Corner
     - gm_pm_deg
     - gm_ns
   * - tt
     - 77.2 / 72.1
     - 272.7 / 259.2
   * - ss_cold
     - 65.9 / 65.5
     - 338.6 / 313.4
   * - ff_hot
     - 91.3 / 78.2
     - 229.3 / 211.7

With the drawn quad the stability bench reads 65.4 to 78.1 deg.
