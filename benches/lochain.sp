ketnpathfilter LO chain: squarer swing and switch-gate handovers, short run for corners and mismatch
.include $ROOT/cells/lochain.spice
.include $ROOT/benches/lo_codes.spice

.param code = {flo < codesplit ? code470 : code698}
.param tlo = {1/flo}

* supplies: the quad drivers have their own
vdd vdd 0 {vdd}
vddq vddq 0 {vdd}
vdly0 dly0 0 {vdd*bit0}
vdly1 dly1 0 {vdd*bit1}
vdly2 dly2 0 {vdd*bit2}

* 2xLO sine of amp peak a side through 50 Ohm
vlop lop 0 sin(0 {amp} {2*flo} 0 0 0)
vlon lon 0 sin(0 {amp} {2*flo} 0 0 180)
rlop lop lo2p 50
rlon lon lo2n 50

* chain into the quad, switch nodes held near 0 V
xlo lo2p lo2n dly0 dly1 dly2 0 0 0 0 0 p0 p1 p2 p3 vdd 0 lochain
cwp0 p0 0 4f
cwp1 p1 0 4f
cwp2 p2 0 4f
cwp3 p3 0 4f
xq p0 p1 p2 p3 xp xn bb0 bb1 bb2 bb3 vddq 0 quad
rxp xp 0 10
rxn xn 0 10
rbb0 bb0 0 10
rbb1 bb1 0 10
rbb2 bb2 0 10
rbb3 bb3 0 10

* Vth of a switch-sized device at 0.1 uA times W/L
xvth vth vth 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0
ivth 0 vth {0.1u*10/0.15}

* 8 LO periods to start, 8 measured
.tran 1p {16*tlo} 0 4p
.save v(vdd) v(vth) v(xq.g0) v(xq.g1) v(xq.g2) v(xq.g3) v(xlo.ck) v(xlo.ckb)

.control
set wr_singlescale
set wr_vecnames
run
let vsup = v(vdd)
let vthn = v(vth)
let g0 = v(xq.g0)
let g1 = v(xq.g1)
let g2 = v(xq.g2)
let g3 = v(xq.g3)
let ck = v(xlo.ck)
let ckb = v(xlo.ckb)
wrdata lochain.txt vsup vthn g0 g1 g2 g3 ck ckb
.endc
.end
