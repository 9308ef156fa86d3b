testmux capacitance at the quad node, every test gate off
* pads (1 pF) and baseband nodes (100 pF) are AC ground against a few fF, and the gates sit at 0 V
xdut xp xn bb0 bb1 bb2 bb3 fa sa fb sb rsel0 rsel1 bsel0 bsel1 bsel2 bsel3 0 testmux

vxp xp 0 dc 0 ac 1
vxn xn 0 dc 0 ac 0
vbb0 bb0 0 0
vbb1 bb1 0 0
vbb2 bb2 0 0
vbb3 bb3 0 0
vfa fa 0 0
vsa sa 0 0
vfb fb 0 0
vsb sb 0 0
vrsel0 rsel0 0 0
vrsel1 rsel1 0 0
vbsel0 bsel0 0 0
vbsel1 bsel1 0 0
vbsel2 bsel2 0 0
vbsel3 bsel3 0 0

* the top of the band, where the quad-node capacitance costs most
.ac lin 1 698meg 698meg

.control
set num_threads=1
* each run makes a new plot, so every figure is kept as a variable before the next run
run
let cxp_ff = -imag(i(vxp)) / (2 * pi * real(frequency)) * 1e15
set cxp = $&cxp_ff
alter vxp acmag = 0
alter vxn acmag = 1
run
let cxn_ff = -imag(i(vxn)) / (2 * pi * real(frequency)) * 1e15
set cxn = $&cxn_ff
let cx_ff = $cxp
if cxn_ff > cx_ff
  let cx_ff = cxn_ff
end
echo "cxp_ff = $cxp"
echo "cxn_ff = $cxn"
echo "cx_ff = $&cx_ff"
.endc
.end
