Test mux reading taken before the baseband node settled
=======================================================

What was seen
-------------
With strobes 400 ns apart, the testmux bench at tt read 2.8% in state 0 and 2.2% in the other
states, and the current returned at fb was still rising through the reading window.

Cause
-----
Each state connects a new baseband node, whose 100 pF charges through the fb force gate (about
550 Ohm), a time constant of about 55 ns. State 0 had less time still, because the force current
only ramps in after reset. While the capacitor charges, part of the forced current never reaches
the return pad, so the direct reading and the pad reading disagree by more than the switch does.

Fix
---
The strobe period is 1 us, which gives every state at least 15 time constants. The error then
settles to 1.8% in every state, made of the quad-node bias resistor's share of the force current
(1.2%) and the drop of the meter current across the two minimum sense gates (0.6%).

Run
---
The testmux bench at tt on the stand-in top level, with a 400 ns and then a 1 us strobe period.
