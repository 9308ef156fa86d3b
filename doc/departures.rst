Departures from the architecture plan
=====================================

The first cut follows the architecture plan except where a simulation showed that the plan's circuit
would not work, or where a review case asked for a change. Each change is listed here with its
reason.

Gm with split gates
-------------------

The plan's Gm is a pair of plain inverters biased at their trip point by R_F. At ss_cold the two
thresholds add up to about the 1.62 V supply, so both devices sit below threshold and the Gm drew
21 uA with a gain of -7.6 dB in the gm block bench (see the note on the Gm self-bias at ss_cold). Each inverter now has
its nfet and pfet gates coupled through their own C_C (1 pF in the first cut, 0.30 pF since the
note on the coupling-capacitor plates). The nfet gate is still biased from the
output by R_F, and the pfet gate takes its bias through R_P from a diode mirror fed by a resistor.
The cell is still an inverter-type Gm with high-value bias resistors, and a resistor reference has
no zero-current state, so no start-up circuit is needed.

Cross-coupled capacitors from each output to the opposite inverter's gates cancel most of the
Miller capacitance. Without them the Gm added 87 to 95 fF to each quad node in the gm block bench at
tt and ff_hot. In the first cut they were MIM capacitors alone, and the node read 38 to 65 fF over
corners in the CI run of commit f72795a. The cancellation now pairs a smaller MIM with a dummy nfet
whose overlap follows the device, and the nfets are at L 0.18 so that the gain holds at ff_hot
(note "Gm input capacitance at ff_hot").

Switch resistance
-----------------

The plan expected about 45 Ohm from a 10 um switch. The testmux bench reads 96 Ohm at tt, 100 Ohm at
ss_cold and 117 Ohm at ff_hot (switch resistance at the switch itself, testmux bench run at each
corner with signoff sim, schematic netlists). The switches were kept at 10 um, because the quad-node capacitance is
the tighter budget. The extra resistance lowers the signal conductance of each path by about 8%,
which the baseband capacitance absorbs. The spread between corners is 20%, against the plan's 10%.

The extracted quad reads lower, 76 Ohm at tt and ss_cold and 98 Ohm at ff_hot in its own
configuration (quad_ron bench), because Magic's extraction writes no nrd and nrs, which on the
schematic add about 14 Ohm of diffusion resistance in the kit's models. The extracted figure is
therefore optimistic, which widens the band and lowers the rejection a little in every bench that
simulates the drawn quad.

LO drivers
----------

The final LO driver of each phase is an nfet of 12 um and a pfet of 48 um, after a first stage of
6 um and 12 um. The plan's smaller drivers gave 10-90% edges near 67 ps at the switch gates at tt, in a filter
experiment on the quad alone with ideal phases. The drivers that followed, n 8 and p 16 after n 3 and
p 6, gave a rise of 57.6 ps and a fall of 39.7 ps at ss_cold in the lochain bench. The present ones
give 40.1 ps at most either way there (note "Quad driver edges at the budget once drawn").

Load quad
---------

The load quad is eight switches of the IP's own size (W 10 um, nf 2, L 0.15 um) on the AC-coupled
outputs, with 2 kOhm across each baseband pair. Their gates are copies of the IP's four switch
gates, so the two quads stay in step at every corner, as the receiver's mixer shares the LO. The
mixer's drivers and wiring belong to the next stage and are not simulated.

Until the corrected filter bench (note "Filter bench read the width wide") the load was a second
instance of the extracted quad cell, driven through 50 Ohm from copies of the IP's pulse-generator
outputs. That simulated a second set of LO drivers and a second extraction at every timepoint.
The bare switches cut a filter run by 12%. On the corrected bench they moved the width at ff_hot,
698 MHz from 1.839 to 1.866 MHz and the rejection there from 5.26 to 5.17 dB, and the width at
ss_cold from 1.404 to 1.408 MHz at 470 MHz and from 1.372 to 1.409 MHz at 698 MHz, which takes the
width row from missed to met. Part of the change is that the extracted switches read 14 Ohm low
(section "Switch resistance"), which made the old load lighter. The filter's width therefore
depends on the mixer that follows it by a few per cent, and the datasheet gives the load.

LO chain
--------

The divider is clocked from the replica outputs, the same edges that reach the AND gates, so the
clean window is counted from those edges (review case R3). It now takes only ckr, with a local
complement for its latches, because with ckr and ckbr both the two latches were open together
whenever the LO stopped and the squarer's outputs sat at the same level, and the divider then rang.
ckbr drives a dummy inverter of the same size, so the two clocks stay loaded alike. The replicas
are one-path leaves with the delay mux's path 0 and the same load on their shared node (note "LO
chain leaves"). The first cut tied the two squarer
outputs by a pair of weak cross-coupled inverters (review case R4). The pair is gone, because it
held the outputs as a latch at ss_cold from a 0.2 V LO, and each pulse now starts on the delayed
copy of the edge that ended the one before, which removes most of the duty error (note "Squarer
silent at ss_cold from a 0.2 V LO").
