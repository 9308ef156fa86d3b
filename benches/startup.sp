ketnpathfilter startup: supply ramp with the LO running, Gm bias and squarer swing

.include $ROOT/cells/ketnpathfilter.spice
.include $ROOT/cells/lochain.spice
.include $ROOT/benches/lo_codes.spice

* the stability and start-up rows name no frequency: we start at the upper band edge,
* where the squarer and the dividers are fastest to fall behind
.param lo = 698e6
.param code = {code698}

* supply ramps from 0 to vdd in 100 ns
vdd vdd 0 pwl(0 0 100n {vdd})
bdly0 dly0 0 v={bit0}*v(vdd)
bdly1 dly1 0 v={bit1}*v(vdd)
bdly2 dly2 0 v={bit2}*v(vdd)
vtest off 0 0

* 2xLO sine running from the start, 0.4 V peak a side through 50 Ohm
vlop lop 0 sin(0 0.4 {2*lo} 0 0 0)
vlon lon 0 sin(0 0.4 {2*lo} 0 0 180)
rlop lop lo2p 50
rlon lon lo2n 50

* LNA at rest: 500 Ohm a side, AC-coupled
rsp rsp 0 500
rsn rsn 0 500
csp rsp rfp 1n
csn rsn rfn 1n

xdut rfp rfn outp outn lo2p lo2n dly0 dly1 dly2
+ off off off off off off off off off off off
+ fa sa fb sb vdd 0 ketnpathfilter

* test pads
cfa fa 0 1p
rfa fa 0 1meg
csa sa 0 1p
rsa sa 0 1meg
cfb fb 0 1p
rfb fb 0 1meg
csb sb 0 1p
rsb sb 0 1meg

.include $ROOT/benches/loadquad.spice

* the Gm must settle 100 ns before the end, where its final level is read
.tran 50p 0.75u 0 50p
.save v(vdd) v(outp) v(outn) v(xdut.xlo.ck) v(xdut.xlo.ckb)

.control
set wr_singlescale
set wr_vecnames
run
let supply = v(vdd)
let outp = v(outp)
let outn = v(outn)
let ck = v(xdut.xlo.ck)
let ckb = v(xdut.xlo.ckb)
linearize supply outp outn ck ckb
wrdata startup.data supply outp outn ck ckb
let sim_us = 1e6 * time[length(time) - 1]
echo "sim_us = $&sim_us"
.endc
.end
