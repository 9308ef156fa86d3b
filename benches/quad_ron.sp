ketnpathfilter quad: held-on switch resistance at full gate drive, worst of the eight switches

vdd vdd 0 {vdd}

* one quad per phase, that phase held high so its two switches conduct; every bb at 0 V
xq0 vdd 0 0 0 xp0 xn0 0 0 0 0 vdd 0 quad
xq1 0 vdd 0 0 xp1 xn1 0 0 0 0 vdd 0 quad
xq2 0 0 vdd 0 xp2 xn2 0 0 0 0 vdd 0 quad
xq3 0 0 0 vdd xp3 xn3 0 0 0 0 vdd 0 quad

* 100 uA into each quad node keeps it under 10 mV, near the 0 V of the filter
ip0 0 xp0 100u
in0 0 xn0 100u
ip1 0 xp1 100u
in1 0 xn1 100u
ip2 0 xp2 100u
in2 0 xn2 100u
ip3 0 xp3 100u
in3 0 xn3 100u

.control
op
let ron = vector(8)
let ron[0] = v(xp0) / 100u
let ron[1] = v(xp1) / 100u
let ron[2] = v(xp2) / 100u
let ron[3] = v(xp3) / 100u
let ron[4] = v(xn0) / 100u
let ron[5] = v(xn1) / 100u
let ron[6] = v(xn2) / 100u
let ron[7] = v(xn3) / 100u
print ron
let ron_p0 = ron[0]
let ron_p1 = ron[1]
let ron_p2 = ron[2]
let ron_p3 = ron[3]
let ron_n0 = ron[4]
let ron_n1 = ron[5]
let ron_n2 = ron[6]
let ron_n3 = ron[7]
echo "ron_p0 = $&ron_p0"
echo "ron_p1 = $&ron_p1"
echo "ron_p2 = $&ron_p2"
echo "ron_p3 = $&ron_p3"
echo "ron_n0 = $&ron_n0"
echo "ron_n1 = $&ron_n1"
echo "ron_n2 = $&ron_n2"
echo "ron_n3 = $&ron_n3"
let ron_ohm = vecmax(ron)
let ron_least = vecmin(ron)
echo "ron_ohm = $&ron_ohm"
echo "least switch $&ron_least Ohm"
.endc
.end
