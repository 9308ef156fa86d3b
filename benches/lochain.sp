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

.include $ROOT/benches/lochain_quad.spice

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
