* ketnpathfilter top level
* Leaves come from build/netlist (xschem) and cells/lochain.spice.
* The quad, MIM array, test mux and Gm are simulated from their extracted layouts, which carry
* their own wiring. The wires between blocks, which no layout draws yet, keep estimated loads.

.subckt ketnpathfilter rfp rfn outp outn lo2p lo2n dly0 dly1 dly2
+ tm hold0 hold1 hold2 hold3 rsel0 rsel1 bsel0 bsel1 bsel2 bsel3
+ fa sa fb sb vdd vss

* LO chain
xlo lo2p lo2n dly0 dly1 dly2 tm hold0 hold1 hold2 hold3 p0 p1 p2 p3 vdd vss lochain
cwp0 p0 vss 4f
cwp1 p1 vss 4f
cwp2 p2 vss 4f
cwp3 p3 vss 4f

* filter core
xquad p0 p1 p2 p3 rfp rfn bb0 bb1 bb2 bb3 vdd vss quad
xmim bb0 bb1 bb2 bb3 vss mimarray
xgm rfp rfn outp outn vdd vss gm
xtest rfp rfn bb0 bb1 bb2 bb3 fa sa fb sb rsel0 rsel1 bsel0 bsel1 bsel2 bsel3 vss testmux

* quad node from the quad to the Gm, and the Gm outputs to the ports
cwxp rfp vss 3f
cwxn rfn vss 3f
cwop outp vss 5f
cwon outn vss 5f
.ends
