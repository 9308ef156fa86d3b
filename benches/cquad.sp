ketnpathfilter quad-node capacitance, every switch held off
.include $ROOT/cells/ketnpathfilter.spice
.include $ROOT/cells/lochain.spice

vdd vdd 0 {vdd}
vtest off 0 0
vtm tm 0 {vdd}
vlop lo2p 0 0
vlon lo2n 0 0

* differential drive straight onto the quad node
vxp rfp 0 dc 0 ac 0.5
vxn rfn 0 dc 0 ac 0.5 180

xdut rfp rfn outp outn lo2p lo2n off off off
+ tm off off off off off off off off off off
+ fa sa fb sb vdd 0 ketnpathfilter

* pads
cfa fa 0 1p
csa sa 0 1p
cfb fb 0 1p
csb sb 0 1p

* next stage: the mixer quad's translated load, 1 kOhm through 20 pF, and its switches
ccp outp lxp 20p
ccn outn lxn 20p
rlxp lxp 0 1k
rlxn lxn 0 1k
cswp outp 0 40f
cswn outn 0 40f

.ac lin 1 {flo} {flo}

.control
run
let cp = -imag(i(vxp)) / (2 * pi * real(frequency) * 0.5)
let cp_ff = cp * 1e15
let gp_us = -real(i(vxp)) / 0.5 * 1e6
echo "cp_ff = $&cp_ff"
echo "gp_us = $&gp_us"
.endc
.end
