MIM array top-plate contact
===========================

What was seen
-------------
The first array drew each unit's met4 over the whole 30 um top plate, with via3 across it. The
extracted capacitors read 110.2 to 110.9 pF at tt against 99.99 pF for the schematic, 10.2 to 10.9%
high.
The extracted netlist put 5.2 to 5.5 pF from each bb net to vss and 1.1 to 2.0 pF between each
pair of bb nets.

The second array cut the met4 down to a strip under the capacitor's own strap, with the via4 to
the strap stacked straight over the via3. It passed DRC, but every active unit came out of Magic
with its top plate on a net of its own, and the capacitors read 3.6 to 4.0 pF.

Cause
-----
Magic orders the capm plane after the metal planes, so capm never shields met4 from met3. Each
plate-wide met4 then adds its met4-to-met3 overlap (84 aF/um2, about 84 fF a unit with fringe) to
vss, although the real top plate, at the met4's own potential, screens it. The straps of the other
three capacitors also crossed each unit's met4, which made the bb-to-bb coupling.

Magic also cannot stack via4 on its capm contact. Where the two overlap on met4 it keeps the via4,
and the plate loses its contact.

Fix
---
Each unit's met4 is now only the 6.2 um strip under its own strap, so no other strap crosses it,
and via4 rows and via3 rows alternate up the strip (one via4 row, then four via3 rows, every
3.2 um). A dummy's met4 sits in the gap between the bb1 and bb2 straps. At tt the capacitors read
103.56 to 104.00 pF, 2.1 to 2.5 pF to vss and 0.6 to 0.7 pF to each neighbouring strap's net,
with a spread of 0.42%. By the same coefficients about 1.1 pF of the vss part is still the strip's
unshielded overlap, so the extraction reads that much high.
