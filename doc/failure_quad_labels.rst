Quad drivers shorted by stacked labels
======================================

The first netlist of the quad had each final LO driver's pfet source on vss, and the switch gates never rose.
In the schematic, the source label of each first-stage nfet (vss) and the source label of the final-stage pfet
(vdd) stood on the same point, so xschem joined the two nets under one name. The filter experiment in
build/me showed flat gain at every tone and no gate pulse.

The final stage was moved down by 100 units, so no two labels share a point. The test
``tests/test_schematics.py`` now fails on any point that carries two different labels.
