Width at ss_hot_low
===================

What was seen
-------------

The width row holds at every corner of the specification's ranges, but CI ran the filter at tt,
ss_cold and ff_hot only, and C_BB of 58 units had been balanced between the width at ss_cold and the
rejection at ff_hot alone. At the crossing ss_hot_low (ss devices, 1.62 V, 105 C, resistors and
capacitors high) the band had almost no margin left. On the tree of 34735d5 the filter bench read
1.404 MHz at 470 MHz and 1.439 MHz at 698 MHz there (``signoff sim benches/crossings.toml filter
--corner ss_hot_low --at flo=470e6,698e6 --samples 0``), 0.3% over the row at 470 MHz. The filter
runs of the crossed-corner note had been made on 56 units and were not repeated when C_BB went to 58.

A reading with tones at the LO and at LO +-0.7 and +-3 MHz in one run, fitted over 0.8 us, put the
band under the row. Its centre tone is not read in antiphase as the filter bench's is, so the LO's
leak into the output adds to it. A copy of that reading made here on the same tree read the centre
gain at 10.71 dB against the bench's 10.29 dB at 470 MHz, and with the centre too high both 1 dB
points move in. Two side runs in antiphase with tones on a 0.5 MHz grid, read over 2 us of whole
periods (a scratch copy of the filter deck, ss_hot_low, 470 MHz), read 1.419 MHz, with 1 dB points
at -0.764 and +0.655 MHz and the same centre gain as the bench. So the row held at 58 units by
0.3 to 1.4%, which is no margin at a corner that CI did not run.

Cause
-----

The switches' on-resistance. At ss_hot_low the held switch reads 131.9 Ohm through the test mux
(testmux bench at ss_hot_low) and 112 Ohm at full drive in the model bench's DC sweep of the
extracted quad, against 76 Ohm at ss_cold and 98 Ohm at ff_hot. Cold mobility makes up for the lost
overdrive at ss_cold, but not when the slow devices are hot. The baseband pole is set by C_BB
against the source and switch resistance in series, so with the MIM high as well this crossing has
the narrowest band of the window.

Attempts
--------

The model, with the parameters of its bench at ss_hot_low, tt, ss_cold and ff_hot at both band
edges on the tree of 34735d5, ranked three levers: the code, the switches and C_BB. The LO chain
was run again at each code and corner, and C_BB was scaled in each parameter file.

1. Delay code. Code 1 at 470 MHz widens ss_hot_low by 7.8% (1.393 to 1.502 MHz in the model), but
   takes 0.23 dB of rejection at ff_hot, 470 MHz and 0.9 dB of centre gain at ss_cold, 470 MHz, and
   it lengthens each pulse at ff_hot, 470 MHz by about 4.5 ps, where the overlap at Vth already
   stands in the pending list. Code 1 at 698 MHz leaves the model 0.27 dB of gain over the row at
   ss_cold, 698 MHz. Code 3 at 698 MHz buys 0.34 dB at ff_hot for 10.4% of width at ss_hot_low.
   Not taken.
2. Switches. Wider switches lower the on-resistance at every corner alike and add junction and
   channel capacitance at the quad node, which the model bench reads at 67.7 fF at ss_cold against
   the 70 fF of project row quad_node_cap, and at 71.8 fF at ss_hot_low, 698 MHz. Not taken.
3. C_BB, drawn again with 55 units a capacitor (core 21 x 11 with 11 inner dummies, worst strap
   path 2.47 Ohm against its 3 Ohm share). The model bench reads C_BB at 102.3 pF at tt against
   107.9 pF on 58 units, 5.2% less. This is the change that was kept.

Result
------

The filter bench on the tree of f74b447 (``signoff sim`` of a scratch configuration that includes
``benches/crossings.toml``, ``--corner tt,ss_cold,ff_hot,ss_hot_low --at flo=470e6,698e6
--samples 0``) against the same bench on 58 units:

.. list-table::
   :header-rows: 1

   * - Corner, MHz
     - Width, MHz, 58 units
     - Width, MHz, 55 units
     - Rejection, dB, 58 units
     - Rejection, dB, 55 units
   * - ss_hot_low, 470
     - 1.404
     - 1.480
     - 6.78
     - 6.49
   * - ss_hot_low, 698
     - 1.439
     - 1.523
     - 6.56
     - 6.26
   * - ff_hot, 470
     - 1.730
     - 1.824
     - 5.61
     - 5.31
   * - ff_hot, 698
     - 1.768
     - 1.868
     - 5.41
     - 5.12

The 0.5 MHz grid reads 1.511 MHz at 470 MHz and 1.527 MHz at 698 MHz at ss_hot_low on 55 units,
+7.9% and +9.1% over the row. Between 58 and 55 units each per cent less C_BB widened the band
by about 1.0% and cost about 0.056 dB of rejection at ff_hot. By that slope 56 units would sit near
+3.9% of width at ss_hot_low and +0.22 dB at ff_hot, 698 MHz on the bench's figures, a closer
balance. 55 units were kept, with the larger width margin at the crossing.

The price is rejection at ff_hot: 5.12 dB at 698 MHz and 5.31 dB at 470 MHz, so the project's
0.4 dB target is no longer met there, and the stretch rejection at tt falls from 5.87 to 5.55 dB at
698 MHz. The gain at ss_cold, 698 MHz stays at 9.38 dB and the gate timing does not move. C_BB is
the only lever of the window that keeps the specified structure, and a baseband capacitor trim
(architecture plan, section "Baseband capacitor trim") is the way to more margin.

The configuration ``signoff/crossing.toml`` now holds row width_ss_hot_low at both band edges in
CI.

Found on the way: ``layout/mimarray.py`` draws a capacitor's pin on the centre column only, and
with 54 units no bb2 unit falls in that column, so the array has no bb2 pin and fails LVS. 55, 56
and 58 units are clean.
