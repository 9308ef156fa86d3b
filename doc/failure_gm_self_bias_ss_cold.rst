Gm starved at ss_cold with trip-point bias
==========================================

What was seen
-------------

The first Gm cut biased each inverter at its trip point through R_F alone, with one gate per
inverter. With nfet W 10 um and pfet W 20 um (L 0.15 um) it drew 0.54 mA at tt but 21 uA at
ss_cold and 1.79 mA at ff_hot. Its gain from the quad node into the load quad was 9.7 dB at tt and
-7.6 dB at ss_cold, 698 MHz. Scaling the devices to 14 um and 28 um raised ss_cold only to -3.7 dB
while the tt current passed 0.8 mA and the input capacitance 60 fF.

Cause
-----

At ss, 1.62 V and -40 C the trip point leaves both devices below threshold. The pfet at
L 0.15 um carries 1.3 uA for 4 um at a source-gate voltage of 0.81 V, so the sum of the two
thresholds is about the supply. A trip-point bias puts the current wholly in the hands of the
process and the supply (85 to 1 between ff_hot and ss_cold), and no device size gives the gain at
ss_cold without exceeding the current and capacitance budgets at tt.

Fix
---

The inverters keep their current reuse but get split gates. Each input drives the nfet gate and the
pfet gate through its own 1 pF C_C. R_F still self-biases the nfet gate (and so the output) at the
level that carries the pfet's current, and the pfet gate takes its bias through R_P from a diode
mirror whose current is set by a res_high_po resistor. The current then moves 0.54, 1.12 and
2.04 mA (ss_cold, tt, ff_hot), and the gain at 698 MHz is 12.9, 13.9 and 12.4 dB. The hot
mobility loss outweighs the extra current, so ff_hot has the least gain and the blocker is not
amplified more there. The resistor reference has no zero-current state, so the Gm
needs no start-up circuit.

Which run showed it
-------------------

Operating point and AC runs of the trip-point cut alone, into the same load-quad model as the Gm
block bench, at tt, ss_cold and ff_hot. That cut is not kept. The Gm block bench
measures the fixed cell.
