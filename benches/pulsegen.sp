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

* chain into the quad, whose switch nodes sit at 0 V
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
