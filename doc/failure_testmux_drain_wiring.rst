Test mux drains routed across the source buses
==============================================

What was seen
-------------
The first test mux put the fa and sa buses between the gates and the top edge, and ran the xp and
xn drains up through them to their pins. The testmux_cap bench read 3.30 fF at tt on the
extraction against 1.82 fF on the schematic, over the 3 fF that the quad-node budget gives the
test gates.

Cause
-----
The extracted netlist put 0.69 fF from xp to fa and 0.42 fF to sa. Each drain crossed both met2
buses and ran beside the force gate's two source stubs for about 1.5 um at 0.2 um spacing.

Fix
---
Sources and gates now leave downward, to buses and pins below the gates, and each drain goes
straight from its diffusion to the top edge. The bench reads 2.47 fF at tt, 2.55 fF at ss_cold
and 2.36 fF at ff_hot, with 0.30 fF left to fa.
