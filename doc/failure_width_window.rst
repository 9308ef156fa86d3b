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
