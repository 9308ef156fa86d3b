Selectivity margin from the switch on-time at ss_cold
=====================================================

What was seen
-------------

The CI run of cd6e38c met the width and rejection rows with almost nothing to spare: 1.409 MHz at
ss_cold, 698 MHz (+0.6% on 1.4 MHz) and 5.13 dB at ff_hot, 470 MHz (+0.13 dB on 5 dB). The
project's own targets are 5% of width and 0.4 dB of rejection at tt, ss_cold and ff_hot at both
band edges.

The model ranks the levers (architecture plan, section "Margin"). With C_BB re-centred after each
change, Ron and the quad-node capacitance barely move the balanced margin, and the switch on-time at
ss_cold moves it most. The model bench reads the gates on for 22.1% of the period at ss_cold,
698 MHz against 24.7% at ff_hot, 470 MHz, at the half-way level between Vth and vdd. Two things take
the ss_cold on-time: the switch-gate edges (57 ps rise from 10 to 90% at ss_cold), and the delay
code's step, which is about 17 ps at ss_cold and 5 ps at ff_hot, so the gap that the code opens
grows at the corner where the band is already narrow.

How the attempts were judged
----------------------------

Each attempt was first run through the LO chain deck at ss_cold and ff_hot at both band edges and
codes 1 to 5, by ngspice on copies of the lochain bench's run folders whose device widths were
scaled in the copied netlist. The gate intervals went into the parameter files of the model bench's
run at the same corner, and C_BB was scaled until the smaller of the width margin and the rejection
margin, with 0.066 dB counted as 1% of width, was largest. The model was moved onto the transistors
by the offsets of the CI run of cd6e38c (width +5.7% at ss_cold, 698 MHz, rejection -0.2 dB at
ff_hot, 470 MHz). The candidates were then run through the filter bench at ss_cold, 698 MHz and
ff_hot, 470 MHz, again by ngspice on copies of the bench's run folders with the widths scaled and the
MIM units grown by the same factor. The score below is that balanced margin in per cent of width.

Attempt 1: stronger drivers alone
---------------------------------

The final drivers went from n 8, p 16 to n 12, p 48 um and the first stage from n 3, p 6 to
n 6, p 12 um. The edges at ss_cold fell from 57 to about 36 ps in the scaled copies (38 to 40 ps once
drawn, note "Quad driver edges at the budget once drawn"). The on-time at ss_cold, 698 MHz fell
instead, from 0.221 to 0.212 of the period at code 3, while ff_hot's rose. The larger first stage
loads the phase gate's output NAND2, so its pulse end moves with the corner the wrong way. The
model's best score fell from +3.0% (codes 1 and 1, old drivers) to -0.9% (codes 3 and 3). Not kept
alone.

Attempt 2: phase gate's output NAND2 at twice the width
-------------------------------------------------------

A stronger output NAND2 drives the new first stage, and its larger gates load the NAND3 of the same
phase gate. That NAND3's 0.6 um pfet ends each pulse and is slowest at ss_cold, so the pulse end
now moves later at ss_cold by more than the code's step takes. The on-time at ss_cold, 698 MHz rose
to 0.264 at code 3 against 0.257 at ff_hot. The model scored +13.4% with codes 2 and 3 and C_BB at
1.39 times. The filter bench read 1.490 MHz (+6.4%) at ss_cold, 698 MHz and 6.28 dB (+1.28 dB) at
ff_hot, 470 MHz, but its gain at ss_cold, 698 MHz fell from 11.57 to 8.20 dB, 0.2 dB over the gain
row. The gates overlap at Vth by 34 to 49 ps there, and the overlap shares charge between adjacent
baseband capacitors. Not kept, because it spends the gain row's margin.

Attempt 3: output NAND2 at 1.5 times, code 2, C_BB at 56 units
--------------------------------------------------------------

The model scored +6.1% with code 2 at both band edges and C_BB at 1.163 times (56 units of 30 x
30 um against 48). In the scaled copies the filter bench read 1.493 MHz (+6.7%) with a gain of
9.62 dB at ss_cold, 698 MHz and 5.37 dB (+0.37 dB) at ff_hot, 470 MHz. This is the design that was
kept, drawn and run in CI. The drawn quad's switch-gate edges are 38.4 ps at ss_cold (lochain bench,
``signoff sim signoff/ketnpathfilter.toml lochain --corner tt,ss_cold,ff_hot --at flo=470e6,698e6
--at amp=0.4 --samples 0``), and the gates overlap at Vth by 29 to 43 ps at every corner.

Result
------

The CI run of 84ec99a reads, at tt, ss_cold and ff_hot at both band edges, a width of at least
1.527 MHz (+9.1%, ss_cold, 470 MHz) and a rejection of at least 5.23 dB (+0.23 dB, ff_hot,
698 MHz), against +0.6% and +0.13 dB before. The width target is met everywhere. The rejection
target is met at 470 MHz (5.42 dB at ff_hot) and missed at ff_hot, 698 MHz by 0.17 dB. The best
pair after three attempts is therefore +9.1% and +0.23 dB.

The two margins are unequal, so C_BB sits on the wide side. Counting 0.066 dB as 1% of width, the
balance is about +6.3% and +0.42 dB, which a C_BB near 58 units should reach. The model did not
show the 0.2 dB that ff_hot loses between 470 and 698 MHz on the transistors, which is why 56 units
came out wide. The price of the overlap is centre gain at ss_cold: 9.39 dB at 698 MHz against
11.57 dB before, still 1.39 dB over the gain row. The model also reads the overlap less well, within
0.84 dB of the transistors on the rejection (tt, 698 MHz) against 0.21 dB before.

A fourth step was simulated and not taken into the design. The filter bench ran at the two binding
points of the CI run of 84ec99a, by ngspice on copies of that run's folders with the MIM units'
sides grown so that C_BB is 58/56 of its value. It read 5.42 dB (+0.42 dB) at ff_hot, 698 MHz and
1.478 MHz (+5.5%) at ss_cold, 470 MHz, so 58 units would meet both targets at those two points. It
was not drawn or run through CI, because a full CI run now takes 107 minutes and would not have
finished in the session. It is the next change to make, with the full corner set run again.

C_BB at 58 units
----------------

The model with switches that follow their gates (note "Model from the switch-gate waveforms") put
the balance near 58 units as well, so the MIM array was drawn again with 58 units a capacitor (core
and dummy ring re-chosen by ``layout/mimarray.py``, worst strap path 2.66 Ohm against its 3 Ohm
share). The CI run of cf97d31 reads, at the six points:

.. list-table::
   :header-rows: 1

   * - Corner, MHz
     - Width, MHz
     - Margin on 1.4 MHz
     - Rejection, dB
     - Margin on 5 dB
     - Gain, dB
   * - tt, 470
     - 1.484
     - +6.0%
     - 6.62
     - +1.62
     - 12.17
   * - tt, 698
     - 1.704
     - +21.7%
     - 5.87
     - +0.87
     - 10.81
   * - ss_cold, 470
     - 1.488
     - +6.3%
     - 6.79
     - +1.79
     - 10.05
   * - ss_cold, 698
     - 1.485
     - +6.1%
     - 6.74
     - +1.74
     - 9.39
   * - ff_hot, 470
     - 1.730
     - +23.6%
     - 5.61
     - +0.61
     - 11.98
   * - ff_hot, 698
     - 1.768
     - +26.3%
     - 5.41
     - +0.41
     - 11.43

Both targets, 5% of width and 0.4 dB of rejection, are now met at every point, with +6.0% and
+0.41 dB at the binding ones. The centre gain does not move with C_BB. With the finer step settings
of the note "Loose truncation control moved the filter's figures", the width at ss_cold, 698 MHz
read about 3% narrower than the CI's setting on the tree of 56 units. On 58 units the filter at
ss_cold, 698 MHz with trtol 3 (``signoff sim`` in a copy of cf97d31 with the option added) read
1.443 MHz (+3.1%) and 6.86 dB, so under the finer setting the width target is missed there by
about 2%, and the balance sits nearer 57 units.
