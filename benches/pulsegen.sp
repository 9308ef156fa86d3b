ketnpathfilter pulsegen: switch-gate pulses over all eight codes
.include $ROOT/cells/lochain.spice
.include $ROOT/benches/lo_codes.spice

* code for this frequency, carried to the script as a bench node
.param code = {flo < codesplit ? code470 : code698}
.param tlo = {1/flo}
.param tstart = {4*tlo}
.param tseg = {8*tlo}
.param tedge = 50p

* supplies: the quad drivers have their own, so idd is the chain's alone
vdd vdd 0 {vdd}
vddq vddq 0 {vdd}
vcode code 0 {code}
vfreq freq 0 {flo*1e-9}

* 2xLO sine, 0.4 V peak a side through 50 Ohm
vlop lop 0 sin(0 0.4 {2*flo} 0 0 0)
vlon lon 0 sin(0 0.4 {2*flo} 0 0 180)
rlop lop lo2p 50
rlon lon lo2n 50

* code k during segment k, after the start-up time
vdly0 dly0 0 pulse(0 {vdd} {tstart + tseg} {tedge} {tedge} {tseg - tedge} {2*tseg})
vdly1 dly1 0 pulse(0 {vdd} {tstart + 2*tseg} {tedge} {tedge} {2*tseg - tedge} {4*tseg})
vdly2 dly2 0 pulse(0 {vdd} {tstart + 4*tseg} {tedge} {tedge} {4*tseg - tedge} {8*tseg})

.include $ROOT/benches/lochain_quad.spice

.tran 1p {tstart + 8*tseg} 0 4p
.save v(vdd) v(vth) v(code) v(freq) v(dly0) v(dly1) v(dly2) i(vdd)
.save v(xq.g0) v(xq.g1) v(xq.g2) v(xq.g3)
.save v(xlo.ck) v(xlo.ckb) v(xlo.ckr) v(xlo.ckbr) v(xlo.ckdn) v(xlo.i) v(xlo.ib) v(xlo.q) v(xlo.qb)

.control
set wr_singlescale
set wr_vecnames
run
let npoints = length(time)
echo "tran_points = $&npoints"
let vsup = v(vdd)
let vthn = v(vth)
let codesel = v(code)
let fghz = v(freq)
let d0 = v(dly0)
let d1 = v(dly1)
let d2 = v(dly2)
let idd = -i(vdd)
let g0 = v(xq.g0)
let g1 = v(xq.g1)
let g2 = v(xq.g2)
let g3 = v(xq.g3)
let ck = v(xlo.ck)
let ckb = v(xlo.ckb)
let ckr = v(xlo.ckr)
let ckbr = v(xlo.ckbr)
let ckdn = v(xlo.ckdn)
let di = v(xlo.i)
let dib = v(xlo.ib)
let dq = v(xlo.q)
let dqb = v(xlo.qb)
wrdata pulsegen.txt vsup vthn codesel fghz d0 d1 d2 idd g0 g1 g2 g3 ck ckb ckr ckbr ckdn di dib dq dqb
.endc
.end
