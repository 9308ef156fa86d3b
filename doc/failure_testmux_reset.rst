Sequencer never left its unknown state in co-simulation
=======================================================

What was seen
-------------
In the first co-simulation of the sequencer under ngspice, tm followed test_en but every hold, rsel
and bsel output stayed at 0 V through nine strobes. The digital trace showed the flip-flops unknown
for the whole run.

Cause
-----
The deck held rst_n low from time zero. The Icarus side of d_cosim starts every input at 0, so the
reset never saw a falling edge and the asynchronous reset of the RTL, written on negedge rst_n,
never fired. Silicon resets on the level, so the RTL was right and the stimulus was not.

Fix
---
The testmux bench starts rst_n high and pulls it low from 12 to 50 ns, as a tester does. State 0
then appears at reset and the eight strobes step through the states in order.

Run
---
A private ngspice deck of the sequencer alone with d_cosim and dac_bridge, then the testmux bench at
tt on the stand-in top level.
