* LO chain: squarer, divide-by-two and 25% phase generator

.subckt lochain lo2p lo2n dly0 dly1 dly2 tm hold0 hold1 hold2 hold3 p0 p1 p2 p3 vdd vss
xsq lo2p lo2n ck ckb vdd vss squarer

* replicas of the undelayed path
* The divider runs on the replica clocks, so its delay counts from the same edges as the
* clock inputs of the phase gates.
xrep ck ckr vdd vss replica
xrepb ckb ckbr vdd vss replica
xdiv ckr ckbr i ib q qb vdd vss divider

* delay code and the two delay muxes
xdec dly0 dly1 dly2 tm sel0 sel1 sel2 sel3 sel4 sel5 tmb vdd vss decoder
xmux ck sel0 sel1 sel2 sel3 sel4 sel5 tmb ckdn vdd vss delaymux
xmuxb ckb sel0 sel1 sel2 sel3 sel4 sel5 tmb ckbdn vdd vss delaymux

* phase gates: each pulse starts on the delayed copy of the edge that ended the one before
xpg0 ckdn ckbr i hold0 tm p0 vdd vss phasegate
xpg1 ckbdn ckr q hold1 tm p1 vdd vss phasegate
xpg2 ckdn ckbr ib hold2 tm p2 vdd vss phasegate
xpg3 ckbdn ckr qb hold3 tm p3 vdd vss phasegate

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
