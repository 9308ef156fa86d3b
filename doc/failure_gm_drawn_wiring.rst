Gm wiring at the quad node once drawn
=====================================

What was seen
-------------

With the Gm drawn by ``layout/gm.py`` and the cross capacitors kept at the sizes that cancelled the
estimated C_C plates (W 2.15 and 1.9 um), the cquad bench read 48.6 to 71.5 fF, over the 70 fF row
at ss_cold, 698 MHz. The extracted Gm alone read 4.9 to 26.4 fF of input capacitance in the gm
bench, where the schematic with the plate estimates had read -6.3 to 7.3 fF.

Cause
-----

The extraction carries more than the plates. We ran the gm bench's ss_cold, 698 MHz deck under
ngspice with groups of the extracted capacitors taken out of the Gm's netlist, one group at a
time, on a version of the layout whose gate tracks lay 0.5 um farther from the pads (27.1 fF):

.. list-table::
   :header-rows: 1

   * - Group taken out
     - Cin, fF
     - Gin, uS
   * - none
     - 27.1
     - -144.6
   * - gate nets to vss and vdd (the C_C plates, 4.0 fF each, and the gate wiring)
     - 11.8
     - -152.6
   * - xp and xn to vss
     - 24.7
     - -144.6
   * - gp to gn and hp to hn
     - 22.8
     - -146.6
   * - each gate to its own output
     - 21.4
     - -154.7
   * - each gate to the opposite output
     - 32.6
     - -123.3
   * - the outputs to vss and vdd
     - 23.0
     - -130.8

Besides the plates, each gate net has its tracks across the row, its pads between the grounded
source columns and its branches to R_F, the dummy nfet and the cross capacitor, about 3 to 4 fF a
gate. The interdigitated rows put a P finger beside an N finger, and the gate of each device sits
beside its own drain contacts. The outputs carry about 13 fF of wiring each, which costs gain and
phase at 698 MHz, so the cross capacitors cancel less and give more negative conductance.

Moving the near gate tracks onto the pad row, with the far ones beside them, took off only 0.7 fF.

Fix
---

The cross capacitors grow to W 2.25 um (CXNP, CXNN, 11.5 fF) and W 1.95 um (CXPP, CXPN, 8.8 fF).
They do not take the node back to its schematic figures, on purpose: each femtofarad that they
cancel makes the input conductance more negative by about 4 uS at ss_cold, 698 MHz, and the
negative conductance narrows the band where the width row binds. Cancelling to the old 52 fF would
have put the conductance near -195 uS. With these sizes the node holds the 70 fF row at 67.8 fF.

The model bench (``signoff sim signoff/ketnpathfilter.toml model --samples 0``) on the drawn Gm,
and on a copy of commit 38641a8 with its schematic Gm, gives the change at the binding corners
before C_BB is re-centred:

.. list-table::
   :header-rows: 1

   * - Corner, MHz
     - Width, MHz
     - Rejection, dB
   * - ss_cold, 470
     - 1.4185 / 1.4004
     - 6.91 / 6.99
   * - ss_cold, 698
     - 1.3330 / 1.3229
     - 6.97 / 7.01
   * - ff_hot, 470
     - 1.8283 / 1.8106
     - 5.34 / 5.38
   * - ff_hot, 698
     - 1.7865 / 1.7670
     - 5.35 / 5.39

The band narrows by 0.8 to 1.3% and the rejection rises by 0.04 to 0.08 dB. Moved onto the CI
run's transistor figures, that is about 1.398 MHz at ss_cold, 698 MHz against the 1.4 MHz row and
5.18 dB at ff_hot, 470 MHz, so C_BB wants re-centring about 1% lower. The filter bench was not run
on the drawn Gm.

Runs
----

The cquad bench on the drawn Gm (``signoff sim signoff/ketnpathfilter.toml cquad --corner
tt,ss_cold,ff_hot --at flo=470e6,698e6 --samples 0 -j 3``), with the cross capacitors at W 2.15 and
1.9 um (``--out build/cquadrun``) and at W 2.25 and 1.95 um (``--out build/gmdrawn``):

.. list-table::
   :header-rows: 1

   * - Corner, MHz
     - cp, fF
     - gp, uS
   * - tt, 470
     - 48.6 / 43.0
     - -31.5 / -39.0
   * - tt, 698
     - 59.5 / 54.9
     - -121.8 / -136.5
   * - ss_cold, 470
     - 58.8 / 53.9
     - -51.3 / -59.7
   * - ss_cold, 698
     - 71.5 / 67.8
     - -144.3 / -159.5
   * - ff_hot, 470
     - 57.9 / 53.1
     - 0.3 / -4.7
   * - ff_hot, 698
     - 65.0 / 60.8
     - -71.2 / -81.8

On the drawn Gm the stability bench reads 81.1, 74.1 and 86.7 deg at tt, ss_cold and ff_hot
(``signoff sim signoff/ketnpathfilter.toml stability`` in the same run, ``--out build/gmdrawn``),
and the startup bench at tt reads 87.8 ns (``--out build/startdrawn``).
