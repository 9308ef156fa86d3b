* LO chain: squarer, divide-by-two and 25% phase generator

.subckt lochain lo2p lo2n dly0 dly1 dly2 tm hold0 hold1 hold2 hold3 p0 p1 p2 p3 vdd vss
xsq lo2p lo2n ck ckb vdd vss squarer
* The divider runs on the replica-mux clocks, so its delay counts from the same edges as the
* clock inputs of the phase gates.
xdiv ckr ckbr i ib q qb vdd vss divider
xpg ck ckb i ib q qb dly0 dly1 dly2 tm hold0 hold1 hold2 hold3 ckr ckbr p0 p1 p2 p3 vdd vss pulsegen

* estimated wire loads
cwck ck vss 5f
cwckb ckb vss 5f
cwckr ckr vss 4f
cwckbr ckbr vss 4f
cwi i vss 3f
cwib ib vss 3f
cwq q vss 3f
cwqb qb vss 3f
.ends
