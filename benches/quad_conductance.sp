ketnpathfilter quad: switch conductance against gate voltage, source and drain near 0 V

vdd vdd 0 {vdd}

* one quad per phase, drivers held low and overridden at that phase's gate; every bb at 0 V
xq0 0 0 0 0 xp0 xn0 0 0 0 0 vdd 0 quad
xq1 0 0 0 0 xp1 xn1 0 0 0 0 vdd 0 quad
xq2 0 0 0 0 xp2 xn2 0 0 0 0 vdd 0 quad
xq3 0 0 0 0 xp3 xn3 0 0 0 0 vdd 0 quad
vgate gate 0 0
eg0 xq0.g0 0 gate 0 1
eg1 xq1.g1 0 gate 0 1
eg2 xq2.g2 0 gate 0 1
eg3 xq3.g3 0 gate 0 1

* 10 mV across each switch, small against the 0.3 V overdrive of a gate half-way up
vp0 xp0 0 10m
vn0 xn0 0 10m
vp1 xp1 0 10m
vn1 xn1 0 10m
vp2 xp2 0 10m
vn2 xn2 0 10m
vp3 xp3 0 10m
vn3 xn3 0 10m

.dc vgate 0 {vdd} 5m

.control
set wr_singlescale
set wr_vecnames
run
let gate = v(gate)
let gp0 = -i(vp0) / 10m
let gp1 = -i(vp1) / 10m
let gp2 = -i(vp2) / 10m
let gp3 = -i(vp3) / 10m
let gn0 = -i(vn0) / 10m
let gn1 = -i(vn1) / 10m
let gn2 = -i(vn2) / 10m
let gn3 = -i(vn3) / 10m
wrdata conductance.txt gate gp0 gp1 gp2 gp3 gn0 gn1 gn2 gn3
.endc
.end
