ketnpathfilter gm: small-signal gain into the load quad and input capacitance at the quad node

vdd vdd 0 {vdd}

* quad node driven differentially through the 500 Ohm source of each side, AC-coupled
vsp sp 0 dc 0 ac 0.5
vsn sn 0 dc 0 ac -0.5
rsp sp rsp 500
rsn sn rsn 500
csp rsp ixp 1n
csn rsn ixn 1n
vixp ixp xp 0
vixn ixn xn 0

xgm xp xn outp outn vdd 0 gm

* load quad as seen at the LO: 20 pF coupling, 1 kOhm translated, 40 fF of switches, 5 fF of wire
cwp outp 0 5f
cwn outn 0 5f
clp outp lqp 20p
cln outn lqn 20p
rqp lqp 0 1k
rqn lqn 0 1k
cqp lqp 0 40f
cqn lqn 0 40f

.ac lin 1 {flo} {flo}

.control
op
let idd_ma = -i(vdd) * 1e3
set idd_text = $&idd_ma
run

* per-side admittance of the differential mode, and the gain magnitude (outp is inverted xp)
let vin = v(xp) - v(xn)
let gain = (v(outp) - v(outn)) / vin
let gain_db = db(gain)
let yin = i(vixp) / v(xp)
let w = 2 * pi * frequency
let cin_ff = imag(yin) / w * 1e15
let gin_us = real(yin) * 1e6
let phase_deg = cph(gain) * 180 / pi

let gm_gain_db = real(gain_db)
let gm_cin_ff = real(cin_ff)
let gm_gin_us = real(gin_us)
let gm_phase_deg = real(phase_deg)
echo "gm_gain_db = $&gm_gain_db"
echo "gm_cin_ff = $&gm_cin_ff"
echo "gm_gin_us = $&gm_gin_us"
echo "gm_phase_deg = $&gm_phase_deg"
echo "gm_idd_ma = $idd_text"
.endc
.end
