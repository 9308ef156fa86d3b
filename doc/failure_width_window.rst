Width at ss_cold against rejection at ff_hot
============================================

With C_BB of 55 units (100 pF at typical) the filter bench gave these figures on the whole circuit,
at the codes of the LO include file. Each figure comes from one run of
``signoff sim signoff/ketnpathfilter.toml filter --corner CORNER --at flo=FLO --samples 0`` on the
netlists of the commit that brought in the LO chain:

.. list-table::
   :header-rows: 1

   * - Corner, MHz
     - Gain, dB
     - Width, MHz
     - Rejection, dB
   * - tt, 470
     - 12.84
     - 1.427
     - 6.82
   * - tt, 698
     - 12.54
     - 1.433
     - 6.74
   * - ss_cold, 470
     - 12.09
     - 1.273
     - 7.53
   * - ss_cold, 698
     - 11.62
     - 1.275
     - 7.51
   * - ff_hot, 470
     - 11.19
     - 1.592
     - 5.87
   * - ff_hot, 698
     - 10.92
     - 1.625
     - 5.71

The width misses 1.4 MHz at ss_cold by 9% at both band edges, while ff_hot keeps 0.7 dB of
rejection margin. The MIM capacitance moves by +12.3% and -11.6% between these corners, and the
switches read 96 to 117 Ohm instead of the planned 45 Ohm, which narrows the band by about 8%.

For one pole the rejection at 3 MHz falls by about 6.6 dB per unit change of the natural log of the
pole frequency. Cutting C_BB by 9% to 50 units should bring the ss_cold width to about 1.40 MHz and
the ff_hot rejection to about 5.1 dB, which centres the window but leaves almost no margin on either
row. This is attempt 1 of 3 on the width row. The next attempts are C_BB of 50 units, and removing
the 6.5 ps gate overlap at ff_hot, 698 MHz, which costs rejection at the corner that limits C_BB.

Attempts 2 and 3
----------------

Attempt 2 took the ff_hot excess out of the quad-node capacitance before moving C_BB. The Gm's nfets
went to L 0.18 and a dummy nfet took part of the neutralisation (note "Gm input capacitance at
ff_hot"), which brought the ff_hot node on the drawn core from 72 to 48 fF at 698 MHz. The drawn
quad, MIM array and test mux then came in. The array's wiring adds 3.7% to each capacitor, and the
extracted quad reads its switches 14 Ohm low because the extraction carries no nrd and nrs. With
55 units and the hand-drawn LO chain, the filter bench on the extracted core read:

.. list-table::
   :header-rows: 1

   * - Corner, MHz
     - Code 3: width, MHz / rejection, dB
     - Code 4: width, MHz / rejection, dB
   * - ss_cold, 470
     - 1.267 / 7.73
     - 1.240 / 7.77
   * - ss_cold, 698
     - 1.253 / 7.62
     - 1.219 / 7.61
   * - ff_hot, 470
     - 1.578 / 6.11
     - 1.568 / 6.15
   * - ff_hot, 698
     - 1.583 / 6.06
     - 1.572 / 6.09

Code 3 widens ss_cold by 2 to 3% and costs ff_hot 0.03 to 0.04 dB against code 4, so code 3 was
taken at both band edges (review row 13). The ff_hot rejection now had 1.06 dB of margin.

Attempt 3 centred C_BB between the two rows. Scaling the pole from these figures gave 49 units
for both rows just met. The runs gave:

.. list-table::
   :header-rows: 1

   * - Units
     - ss_cold 470: width, MHz
     - ss_cold 698: width, MHz
     - ff_hot 470: rejection, dB
     - ff_hot 698: rejection, dB
   * - 49
     - 1.406
     - 1.393
     - 5.49
     - 5.44
   * - 48
     - not run
     - 1.421
     - not run
     - 5.32

The array now has 48 units a capacitor (87.3 pF on the schematic, 90.8 pF extracted at tt), which
meets the width with 1.5% of margin at ss_cold, 698 MHz, and keeps 0.32 dB of rejection margin at
ff_hot, 698 MHz. Every figure in the two tables comes from one run of ``signoff sim
signoff/ketnpathfilter.toml filter --samples 0`` at that corner and frequency, on a copy of the
tree with the unit count and code set (codes through the sweep parameter of a copy of the deck in
the first table). The signed figures of every corner are those of the CI run named in the README.
Note that the margin on both rows is small, and that the crossed corners are outside it (see the
README).

Attempt 4: the code by the rule over the band
---------------------------------------------

The figures of attempt 3 came from a filter bench that settled for 0.5 us and let the LO leak into
the centre tone (note "Filter bench read the width wide"). On the corrected bench, with the
extracted quad as the load quad, the CI run of af0e6e1 read the width 1.372 MHz at ss_cold,
698 MHz, and the row was missed again. With the load quad as eight bare switches (note "Departures
from the architecture plan"), the CI run of e529134 read, at C_BB of 48 units:

.. list-table::
   :header-rows: 1

   * - Code
     - ss_cold 470: width, MHz
     - ss_cold 698: width, MHz
     - ff_hot 470: rejection, dB
     - ff_hot 698: rejection, dB
   * - 3
     - 1.408
     - 1.409
     - 5.22
     - 5.17
   * - 2
     - 1.443
     - 1.455
     - 5.13
     - 5.04

The code-2 line comes from one run of ``signoff sim signoff/ketnpathfilter.toml filter --corner
ss_cold,ff_hot --at flo=470e6,698e6 --samples 0`` on a copy of the tree with both codes at 2.

Each code is scored by the smaller of its width margin at ss_cold and its rejection margin at
ff_hot, with 0.066 dB of rejection counted as 1% of width (the slope of one pole at 3 MHz). At
470 MHz code 2 scores 2.0% against 0.5% for code 3. At 698 MHz code 3 scores 0.63% against 0.54%
for code 2. The model, moved onto these runs and the run at 584 MHz, gives the same rule across the
band (make band, datasheet section "Delay code"): code 2 from 470 to 680 MHz and code 3 at
698 MHz. The codes are now 2 below 689 MHz and 3 above. C_BB stays at 48 units.
