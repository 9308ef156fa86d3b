ketnpathfilter datasheet
========================

ketnpathfilter is a differential band-pass filter for 470 to 698 MHz on SKY130. It sits between the
LNA and the down-conversion mixer of a sub-GHz receiver and attenuates a strong carrier 3 MHz from
the wanted channel by at least 5 dB while keeping a 1.4 MHz channel flat within 1 dB. It tunes with
the LO, so one design covers the whole band.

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
     - sine at twice the LO, 940 to 1396 MHz, 0.2 to 0.4 V peak a side through 50 Ohm,
       AC-coupled inside
   * - rfp, rfn
     - macro
     - in
     - the filter node, biased at 0 V inside, to be driven AC-coupled from the LNA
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
       ff at 1.98 V and 105 C with resistors and capacitors low (ff_hot)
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

Test mode
---------

With test_en high, each rising strobe moves the sequencer to the next of eight states n = 4s + k.
State n holds phase k on through the phase gates (hold k), connects fa and sa to the quad node of
side s (rsel s) and fb and sb to baseband node (k + 2s) mod 4 (bsel). The tester forces a current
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
switches, the quad node and the four baseband capacitors exactly over one LO period, one gate
interval at a time, and applies a third-order Gm polynomial after it. Every parameter comes from a
block simulation at the same corner and band edge:

.. list-table::
   :header-rows: 1

   * - Parameter
     - Block simulation
   * - on-resistance of each switch
     - DC through the extracted quad, each phase held on
   * - on-time of each switch
     - a 16-period run of the LO chain into the extracted quad, edges where the gate is half way
       from Vth to vdd
   * - quad-node capacitance and conductance
     - AC at the LO of the whole IP with every switch off
   * - baseband capacitors
     - AC at 1 MHz of the extracted MIM array
   * - Gm polynomial
     - the Gm alone at the LO, six amplitudes up to 0.3 V, into its translated load
   * - Gm noise
     - .noise of the Gm at the LO with its input held at 0 V

The IIP3 comes from the Gm polynomial acting on the two tones at the filter node, referred to the
EMF through the in-band gain. The noise figure is an estimate: ngspice has no periodic noise
analysis, so white noise of the source, the switches and the bias resistors is folded through the
model's harmonic transfers, and the Gm's noise from .noise is added at the filter node.
