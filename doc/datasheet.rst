ketnpathfilter datasheet
========================

ketnpathfilter is a differential band-pass filter for 470 to 698 MHz on SKY130. It sits between the
LNA and the down-conversion mixer of a sub-GHz receiver and attenuates a strong carrier 3 MHz from
the wanted channel by at least 5 dB. Its band within 1 dB of the gain at the LO is at least 1.4 MHz
wide, but the band's centre sits slightly below the LO, so a 1.4 MHz channel centred on the LO is
not flat within 1 dB at every corner. At ss_cold, 698 MHz, for example, the upper 1 dB point is at
+0.699 MHz (section "Performance" gives both points at each corner). It tunes with the LO, so one
design covers the whole band.

The filter is a 25% quadrature passive mixer. Eight nfet switches connect the differential input
node to four baseband MIM capacitors in turn, and at the LO the capacitors look like a high-Q
parallel tank. An AC-coupled inverter Gm buffers that node and drives the following mixer. The LO
chain makes the four 25% phases from a sine at twice the LO, with their width set by a 3-bit code.
A test mode lets a tester measure the on-resistance of each switch by force and sense, while a
small sequencer holds one phase on.

Block diagram
-------------

::

   lo2p,lo2n ─► squarer ─ck,ckb─┬─► replicas ─ckr─► divider ─i,q─┐
   (2xLO sine)                  └─► delay muxes ─ckdn,ckbdn──────┴─► phase gates ─p0..p3─► quad
                                     ▲ decoder ◄─ dly0..2              ▲ tm, hold0..3     │ bb0..bb3
                                                                       │                  ▼
   strobe, rst_n, test_en ──────────────────────────────────────► sequencer    mimarray (4 x C_BB)
   rfp,rfn ══ quad node (0 V) ══ C_C ══► gm ══► outp,outn (to the mixer quad)
                  ║
              testmux ◄── rsel0..1, bsel0..3 ──► fa, sa, fb, sb pads

Ports
-----

The analog macro is the subcircuit ketnpathfilter in ``cells/ketnpathfilter.spice``. The sequencer
is the SystemVerilog module ``sequencer`` in ``rtl/sequencer.sv``, and its outputs drive the macro's
test inputs.

.. list-table::
   :header-rows: 1

   * - Port
     - Block
     - Direction
     - Description
   * - vdd, vss
     - macro
     - supply
     - 1.62 to 1.98 V
   * - lo2p, lo2n
     - macro
     - in
     - sine at twice the LO, 940 to 1396 MHz, 0.4 V peak a side through 50 Ohm, AC-coupled
       inside. The filter's rows hold at 0.4 V. The LO chain runs from 0.2 V, but there the
       width misses its row at ss_cold, 698 MHz (section "Operating conditions")
   * - rfp, rfn
     - macro
     - in
     - the filter node, biased at 0 V inside, to be driven AC-coupled from the LNA. Whenever the
       LO is stopped the source must hold the node at no more than 1 kOhm differential, as in the
       operating conditions. With the node undriven and the LO stopped the Gm oscillates
   * - outp, outn
     - macro
     - out
     - Gm output near vdd/2, inverted against rfp and rfn, to be AC-coupled to the mixer
   * - dly0, dly1, dly2
     - macro
     - in, static
     - pulse-width code, dly0 the least significant bit, at 0 V or vdd
   * - tm, hold0..hold3, rsel0, rsel1, bsel0..bsel3
     - macro
     - in
     - test mode, from the sequencer
   * - fa, sa, fb, sb
     - macro
     - analog
     - force and sense pads of the test mux
   * - strobe
     - sequencer
     - in
     - tester strobe, timed at 20 ns
   * - rst_n
     - sequencer
     - in
     - asynchronous reset, active low
   * - test_en
     - sequencer
     - in
     - test mode enable; low for normal operation

Operating conditions
--------------------

Every figure below was simulated under these conditions, which stand for the receiver around the
filter.

.. list-table::
   :header-rows: 1

   * - Item
     - Condition
   * - supply and temperature
     - tt at 1.8 V and 27 C, ss at 1.62 V and -40 C with resistors and capacitors high (ss_cold),
       ff at 1.98 V and 105 C with resistors and capacitors low (ff_hot); for the width also ss at
       1.62 V and 105 C with resistors and capacitors high (ss_hot_low)
   * - source
     - 1 kOhm differential (500 Ohm a side) through 1 nF a side
   * - LO
     - 0.4 V peak a side through 50 Ohm, at twice the LO
   * - load
     - the down-conversion mixer: eight switches of 10 um, L 0.15 um, AC-coupled through 20 pF with
       50 kOhm to ground, 2 kOhm across each baseband pair, gates in step with the filter's own
   * - test pads
     - 1 pF and a 1 MOhm meter each

The width depends on the following mixer by a few per cent, because its impedance at the LO sets the
Gm's gain and so the part of the Gm's input capacitance that the cross capacitors leave. A mixer
much lighter or heavier than the one above should be simulated with the filter.

The filter's rows are given with the LO at 0.4 V peak a side. The LO chain also runs from 0.2 V
at every corner (rows squarer_input and squarer_input_pulses), but the gates then overlap less and
the band narrows. The filter bench with a 0.2 V LO at ss_cold, 698 MHz read a width of 1.384 MHz,
under the 1.4 MHz row (a copy of the filter deck on the tree of f74b447).

The quad node must stay driven while the LO is stopped, because with no phase on only the source
holds it. In a transient of the whole IP with the LO stopped and a 1 fC kick into rfp, the
differential output stayed under 0.1 mV peak-to-peak with the source above at tt, ss_cold and
ff_hot. With the source removed (1 GOhm a side) the Gm broke into a sustained oscillation of 2.8 to
3.4 V peak-to-peak differential at outp and outn (a scratch deck on the tree of f74b447). With the
LO running or a phase held the switches hold the node at low impedance.

Delay code
----------

The code on dly0 to dly2 sets the width of the four phases, and so the gap between adjacent switch
gates. A longer code narrows the band at ss_cold and raises the rejection at ff_hot. One code serves
every corner at a given LO, and it is the only trim. It is chosen by the width at ss_cold and the
rejection at ff_hot together: each code is scored by the smaller of its width margin on 1.4 MHz and
its rejection margin on 5 dB, with 0.066 dB of rejection counted as 1% of width (the slope of one
pole at 3 MHz), and the code with the higher score is taken.

Code 2 serves the whole band. The phase gates' pulse end moves later at ss_cold by about as much as
the code's step grows there, so the on-time of the switches holds near 25% of the period at every
corner (note "Selectivity margin from the switch on-time at ss_cold"). The model scores code 1
higher, with a larger C_BB, but its wider overlap costs centre gain at ss_cold, where the gain row
has 1.38 dB left with code 2, so codes 2 to 4 are scored. The bench's include file
(``benches/lo_codes.spice``) applies code 2 at every LO.

.. list-table::
   :header-rows: 1

   * - LO, MHz
     - Code
     - Width at ss_cold, MHz
     - Rejection at ff_hot, dB
     - Width at tt, MHz
     - Rejection at tt, dB
   * - 470
     - 2
     - 1.570
     - 5.31
     - 1.564
     - 6.28
   * - 500
     - 2
     - 1.598
     - 5.30
     - 1.588
     - 6.21
   * - 530
     - 2
     - 1.621
     - 5.30
     - 1.612
     - 6.13
   * - 560
     - 2
     - 1.639
     - 5.29
     - 1.637
     - 6.06
   * - 590
     - 2
     - 1.649
     - 5.28
     - 1.664
     - 5.98
   * - 620
     - 2
     - 1.640
     - 5.24
     - 1.702
     - 5.85
   * - 650
     - 2
     - 1.621
     - 5.19
     - 1.740
     - 5.73
   * - 680
     - 2
     - 1.594
     - 5.15
     - 1.775
     - 5.62
   * - 698
     - 2
     - 1.573
     - 5.12
     - 1.796
     - 5.55

The table is from ``make band``: the model, with switches that follow their gates, swept over the
band at each code and corner, and moved onto the filter bench's transistor figures at code 2 at
470 and 698 MHz (the CI run of f74b447) and at 584 MHz (the filter bench as ``make midband`` runs
it, on the same tree), interpolated in frequency between them. Code 2 scores +1.9 to +4.6% by the
rule above at every frequency, and code 3 -3.8 to +2.3%. The narrowest width at ss_cold is at the band edges and the
rejection at ff_hot falls towards 698 MHz, so the band edges bind. The filter at 584 MHz read
1.650 MHz and 6.25 dB at ss_cold, 1.811 MHz and 5.29 dB at ff_hot and 1.656 MHz and 6.00 dB at tt.

The band is narrower still at ss_hot_low (ss, 1.62 V, 105 C, passives high), where the switches'
on-resistance is highest. Its width is held at both band edges by a row of its own, 1.480 MHz at
470 MHz and 1.523 MHz at 698 MHz in the same CI run, and C_BB is set between that width and the
rejection at ff_hot (note "Width at ss_hot_low").

Codes 6 and 7 read as 5.

Performance
-----------

The table is ``build/signoff/ketnpathfilter/spec/table.md`` of the run of ``.ci/run`` on commit
f74b447, in a fresh clone with an empty HOME, with its margins added. That run ended with exit 0
and SIGNOFF OPEN, with rows lo_overlap and lo_overlap_mismatch in the pending list (README, section
"Results"). The filter's figures move with where ngspice places its timepoints on the switch-gate
edges. On the tree of 56 MIM units, finer step settings read the width at ss_cold, 698 MHz about
3% narrower (1.483 to 1.489 MHz) and the rejection at ff_hot, 698 MHz between 5.18 and 5.28 dB,
every row still met (note "Loose truncation control moved the filter's figures"). Every transistor
figure simulates the quad, the MIM array, the test mux and the Gm from their C-only extraction, and
the LO chain from its schematics (signoff calls these figures "on the schematic"). Rows at 470 and 698 MHz hold at both band edges and at tt, ss_cold and ff_hot unless the
row says otherwise. A margin is the distance from the limit, positive where the row is met.

.. list-table::
   :header-rows: 1
   :widths: 40 12 10 22 10 16

   * - Row
     - Limit
     - Worst
     - Where
     - Margin
     - From
   * - whole filter on transistors with its LO chain running: rejection at 3 MHz offset, typical
     - at least 5 dB
     - 5.5502
     - tt flo=698000000.0
     - +0.55 dB
     - transistors (extracted core)
   * - whole filter on transistors with its LO chain running: rejection at 3 MHz offset, every corner
     - at least 5 dB
     - 5.1239
     - ff_hot flo=698000000.0
     - +0.124 dB
     - transistors (extracted core)
   * - rejection at 3 MHz offset over a short fixed-seed mismatch run (LO skew and switch matching), 698 MHz
     - at least 5 dB
     - 5.4926
     - tt flo=698000000.0 sample 2
     - +0.493 dB
     - transistors (extracted core)
   * - gain from source EMF to Gm output at the LO frequency, test mux off; transistors, every corner
     - at least 8 dB
     - 9.3844
     - ss_cold flo=698000000.0
     - +1.38 dB
     - transistors (extracted core)
   * - width within 1 dB of centre gain; transistors, every corner
     - at least 1.4 MHz
     - 1.5636
     - tt flo=470000000.0
     - +0.164 MHz
     - transistors (extracted core)
   * - rejection at 3 MHz offset, worse side; extracted core, every corner
     - at least 5 dB
     - 5.1239
     - ff_hot flo=698000000.0
     - +0.124 dB
     - transistors (extracted core)
   * - gain drop under a 0.15 V peak differential blocker 3 MHz off; transistors, every corner
     - at most 1 dB
     - 0.15525
     - ss_cold flo=698000000.0
     - +0.845 dB
     - transistors (extracted core)
   * - held-on switch resistance through the test mux against direct, worst switch; transistors, every corner
     - at most 10 %
     - 1.5925
     - ff_hot
     - +8.41 %
     - transistors (extracted core)
   * - held-on switch resistance through the test mux against direct, worst switch; mismatch run
     - at most 10 %
     - 1.5814
     - tt sample 6
     - +8.42 %
     - transistors (extracted core)
   * - IIP3 with tones 3 and 5.6 MHz off and IM3 at 400 kHz, peak per tone at the EMF; model
     - at least 0.32 V
     - 3.3176
     - ff_hot flo=470000000.0
     - +3 V
     - model
   * - supply current at 1.8 V, 27 C, 698 MHz, load quad excluded; transistors
     - at most 12 mA
     - 3.3687
     - tt flo=698000000.0
     - +8.63 mA
     - transistors (extracted core)
   * - stretch: rejection at 3 MHz offset, typical
     - at least 7 dB
     - 5.5502
     - tt flo=698000000.0
     - -1.45 dB
     - transistors (extracted core)
   * - stretch: noise figure over 1 kOhm, an estimate from .noise through the model
     - at most 6 dB
     - 4.8644
     - ss_cold flo=470000000.0
     - +1.14 dB
     - model
   * - model against the extracted transistors on 3 MHz rejection, parameters from the same corner
     - at most 1 dB
     - 0.2586
     - tt flo=698000000.0
     - +0.741 dB
     - model against extracted core
   * - phase margin of the Gm's self-bias loop
     - at least 60 deg
     - 74.11
     - ss_cold
     - +14.1 deg
     - transistors (extracted core)
   * - phase margin of the squarer's self-bias loop
     - at least 60 deg
     - 89.82
     - ss_cold
     - +29.8 deg
     - transistors (extracted core)
   * - time from the supply reaching 90% until the Gm output common mode is within 2% of its final value
     - at most 1000 ns
     - 89.65
     - tt
     - +910 ns
     - transistors (extracted core)
   * - time from the supply reaching 90% until both squarer outputs swing rail to rail within 10%
     - at most 1000 ns
     - 0.7161
     - ss_cold
     - +999 ns
     - transistors (extracted core)
   * - self-checking bench of the sequencer against its reference model
     - at most 0
     - 0
     - tt
     - +0
     - logic (Icarus)
   * - outputs that are unknown after reset in Icarus
     - at most 0
     - 0
     - tt
     - +0
     - logic (Icarus)
   * - routing and DRC violations after the stock OpenROAD flow
     - at most 0
     - 0
     - tt
     - +0
     - flow (OpenROAD)
   * - worst setup slack at the slow and fast corners with a 5% derate
     - at least 0 ns
     - 8.8629
     - tt
     - +8.86 ns
     - flow (OpenROAD)
   * - worst hold slack at the slow and fast corners with a 5% derate
     - at least 0 ns
     - 0.129
     - tt
     - +0.129 ns
     - flow (OpenROAD)
   * - quad-node capacitance per side with every switch off: switches, Gm, test gates, bias and wiring
     - at most 70 fF
     - 67.747
     - ss_cold flo=698000000.0
     - +2.25 fF
     - transistors (extracted core)
   * - smallest gap between adjacent switch gates at Vth, whole filter; negative is an overlap
     - at least 0 ps
     - -52.914
     - ff_hot flo=470000000.0
     - -52.9 ps
     - transistors (extracted core)
   * - largest gap between adjacent switch gates at Vth, whole filter
     - at most 10 ps
     - -21.235
     - ss_cold flo=698000000.0
     - +31.2 ps
     - transistors (extracted core)
   * - slivers and missing pulses on the switch gates over the filter window
     - at most 0
     - 0
     - tt flo=470000000.0
     - +0
     - transistors (extracted core)
   * - swing of ck and ckb, the lower, as a share of vdd, from a 2xLO sine of 0.2 V peak a side
     - at least 90 %
     - 102.88
     - ff_hot amp=0.2 flo=470000000.0
     - +12.9 %
     - transistors (extracted core)
   * - slivers and missing pulses on the switch gates from a 2xLO sine of 0.2 V peak a side
     - at most 0
     - 0
     - tt amp=0.2 flo=470000000.0
     - +0
     - transistors (extracted core)
   * - smallest gap between adjacent switch gates at Vth, mean less 3 sigma over 30 mismatch samples of the LO chain
     - at least 0 ps
     - -44.699
     - ff_hot amp=0.4 flo=470000000.0, 3sigma of 30 samples
     - -44.7 ps
     - transistors (extracted core)
   * - quad-node capacitance per side that the model takes from its own block simulation
     - at most 70 fF
     - 67.747
     - ss_cold flo=698000000.0
     - +2.25 fF
     - model bench, block simulation

The LO timing rows are the project's own rule that no two adjacent switch gates are above Vth at
once while the gap stays under 10 ps. The gap half is met: the largest gap is -22 ps, an overlap,
at every corner. The overlap half is not: the gates overlap at Vth by 37 to 53 ps in the filter
bench, and by 45 ps at 3 sigma of the LO chain's mismatch at ff_hot. The overlap is now kept on
purpose. It holds the switch on-time near 25% of the period at ss_cold as well as at ff_hot, which
buys the width and rejection margins above, at the cost of about 2 dB of centre gain at ss_cold
(note "Selectivity margin from the switch on-time at ss_cold"). The filter rows include its effect.
The stretch rejection of 7 dB is out of reach of a first-order response with this spread of the MIM
capacitance. The noise figure is an estimate (section "Model").

Selectivity at each corner and band edge, from the same run, with the crossing ss_hot_low from
its own configuration (``signoff/crossing.toml``), code 2 and C_BB of 55 units. The lower and upper
1 dB points are the filter bench's, each interpolated between the centre tone and the tones 1 MHz
apart:

.. list-table::
   :header-rows: 1

   * - Corner, MHz
     - Width, MHz
     - Margin on 1.4 MHz
     - Lower and upper 1 dB points, MHz
     - Rejection, dB
     - Margin on 5 dB
     - Gain, dB
   * - tt, 470
     - 1.564
     - +11.7%
     - -0.818, +0.745
     - 6.28
     - +1.28
     - 12.17
   * - tt, 698
     - 1.796
     - +28.3%
     - -0.991, +0.805
     - 5.55
     - +0.55
     - 10.82
   * - ss_cold, 470
     - 1.570
     - +12.1%
     - -0.835, +0.735
     - 6.46
     - +1.46
     - 10.05
   * - ss_cold, 698
     - 1.573
     - +12.4%
     - -0.874, +0.699
     - 6.39
     - +1.39
     - 9.38
   * - ff_hot, 470
     - 1.824
     - +30.3%
     - -0.974, +0.850
     - 5.31
     - +0.31
     - 11.98
   * - ff_hot, 698
     - 1.868
     - +33.4%
     - -1.036, +0.832
     - 5.12
     - +0.12
     - 11.43
   * - ss_hot_low, 470
     - 1.480
     - +5.7%
     - -0.783, +0.697
     - 6.49
     - +1.49
     - 10.29
   * - ss_hot_low, 698
     - 1.523
     - +8.8%
     - -0.846, +0.677
     - 6.26
     - +1.26
     - 9.47

The band's centre, half way between the two points, sits 36 to 102 kHz below the LO, and the upper
point lies under +0.7 MHz at ss_cold, 698 MHz and at ss_hot_low. A channel of 1.4 MHz centred on
the LO is therefore not flat within 1 dB at those corners, although the band is at least 1.4 MHz
wide at every one of them.

Curves
------

The curves are made by ``doc/curves.py`` from the CI run of f74b447, the band sweep and the
mid-band run of the same tree (``make curves``).

.. image:: response.png

The filter at 698 MHz (code 2) at the three corners: dots are the filter bench's tones on the
transistors, lines the model with the parameters of the same corner, its switches following their
gate waveforms. The model's rejection is within 0.26 dB of the transistors' at every corner and
band edge and its width within 2% at ss_cold and ff_hot, but 5.9% narrow at tt, 698 MHz (note
"Model from the switch-gate waveforms").

.. image:: band.png

Width at ss_cold and rejection at ff_hot over the band with code 2: lines are the band sweep of the
model moved onto the transistors, dots the filter bench at 470, 584 and 698 MHz. The tt points are
drawn for comparison.

The drawn core, from the layout scripts (quad, test mux, MIM array, Gm):

.. image:: ../layout/quad.png
.. image:: ../layout/testmux.png
.. image:: ../layout/mimarray.png
.. image:: ../layout/gm.png

Test mode
---------

With test_en high, each rising strobe moves the sequencer to the next of eight states n = 4s + k.
State n holds phase k on through the phase gates (hold k), connects fa and sa to the quad node of
side s (rsel s) and fb and sb to baseband node (k + 2s) mod 4 (bsel). The tester forces 200 uA
from fa to fb and reads sa minus sb with a high-impedance meter, so the force gates drop out and the
reading is the on-resistance of switch (k, s). rst_n returns the sequencer to state 0 at any time.
With test_en low every output of the sequencer is low, every test gate is off and the phase gates
run from the LO.

.. list-table::
   :header-rows: 1

   * - State
     - Phase on
     - fa, sa to
     - fb, sb to
   * - 0 to 3
     - 0 to 3
     - rfp
     - bb0 to bb3
   * - 4 to 7
     - 0 to 3
     - rfn
     - bb2, bb3, bb0, bb1

Changing mode can leave a runt pulse or two phases on for one edge, which only shorts baseband
capacitors to each other.

The force current must stay near 200 uA, the test-mux bench's. There the reading is within 2.5%
of the held switch's own resistance at tt, ss_cold, ff_hot and at ss, 1.62 V, 105 C (2.43% there,
132 Ohm, testmux bench at that crossing on the tree of f74b447). A larger current runs the 2 um
force gate out of headroom. At 500 uA the reading is 7.7% low at ss_cold and 25.8% low at ss,
1.62 V, 105 C, against the 10% row (a copy of the test-mux bench with 500 uA on the tree of
f74b447).

Read sa minus sb only once it has settled. After a strobe that moves the force to the other side
of the quad (states 0 and 4) the reading settles through the LNA's coupling capacitor. With the
1 nF of the operating conditions and strobes 5 us apart it took 3.7 us at tt, 3.9 us at ss_cold
and 4.4 us at ss, 1.62 V, 105 C to come within 1% of its final value, and the other states up to
2.5 us (a copy of the test-mux bench with that coupling and strobe period, on the tree of f74b447).
The test-mux bench itself couples its source through 20 pF and strobes every 1 us.

Using the IP in a receiver schematic
------------------------------------

``cells/ketnpathfilter.sym`` is an xschem symbol of the macro, with its pins in the order of the
SPICE subcircuit. It netlists as an instance of ketnpathfilter and includes
``build/ip/ketnpathfilter.spice``, which ``make ip`` writes from the leaf schematics and the SPICE
levels above them. Add ``cells`` to xschem's library path (for example
``append XSCHEM_LIBRARY_PATH :/path/to/ketnpathfilter/cells``) and place the symbol. The netlist
needs the SKY130 models of the corner, as every bench of the project includes them.

The drawn quad, MIM array and test mux are simulated from their extracted netlists in the project's
own benches. ``build/ip/ketnpathfilter.spice`` carries their schematics, which read the switches
about 14 Ohm higher than the extraction, because the extraction writes no diffusion resistance.

Model
-----

The harmonic-transfer model in ``model/`` solves the switched-RC network of the source, the eight
switches, the quad node and the four baseband capacitors exactly over one LO period, one piece at
a time, and applies a third-order Gm polynomial after it. In each piece every switch is held at its
mean conductance over the piece, and the pieces are cut finer along the gate edges until the
rejection moves by less than 0.01 dB. Every parameter comes from a block simulation at the same
corner and band edge:

.. list-table::
   :header-rows: 1

   * - Parameter
     - Block simulation
   * - conductance of each switch against its gate voltage
     - DC sweep of the gate of the extracted quad, 10 mV across the switch
   * - gate waveform of each phase
     - a 16-period run of the LO chain into the extracted quad, the last periods averaged in phase
       from gate 0's crossing half way from Vth to vdd
   * - quad-node capacitance and conductance
     - AC at the LO of the whole IP with every switch off
   * - baseband capacitors
     - AC at 1 MHz of the extracted MIM array
   * - Gm polynomial
     - the Gm alone at the LO, six amplitudes up to 0.3 V, into its translated load
   * - Gm noise
     - .noise of the Gm at the LO with its input held at 0 V

The IIP3 comes from the Gm polynomial acting on the two tones at the filter node, referred to the
EMF through the in-band gain. It counts the Gm's cubic term alone, with the switches and the quad
node linear, so it is not the filter's IIP3 on transistors, which is lower. Two tones of 0.2 V peak
at ff_hot, 470 MHz on the transistors read 2.90 V, against the model's 3.32 V there (a scratch
two-tone deck on the tree of f74b447, with the IM3 fitted over 2.5 us and referred to the EMF
through a probe tone at its offset). The noise figure is an estimate: ngspice has no periodic noise
analysis, so white noise of the source, the switches and the bias resistors is folded through the
model's harmonic transfers, and the Gm's noise from .noise is added at the filter node.
