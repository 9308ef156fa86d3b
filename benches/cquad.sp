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

* pads and the Gm's next stage
cfa fa 0 1p
csa sa 0 1p
cfb fb 0 1p
csb sb 0 1p
cop outp 0 60f
con outn 0 60f

.ac lin 1 {flo} {flo}

.control
run
let cp = -imag(i(vxp)) / (2 * pi * real(frequency) * 0.5)
let cp_ff = cp * 1e15
echo "cp_ff = $&cp_ff"
.endc
.end
