mimarray baseband capacitance match, one capacitor driven at a time
* the baseband nodes sit at the quad node's 0 V in operation
xdut bb0 bb1 bb2 bb3 0 mimarray

vb0 bb0 0 dc 0 ac 1
vb1 bb1 0 dc 0 ac 0
vb2 bb2 0 dc 0 ac 0
vb3 bb3 0 dc 0 ac 0

* 1 MHz is inside the baseband, where the series resistance is nothing against 1/(wC)
.ac lin 1 1meg 1meg

.control
set num_threads=1
* each run makes a new plot, so every figure is kept as a variable before the next run
run
let c_pf = -imag(i(vb0)) / (2 * pi * real(frequency)) * 1e12
set c0 = $&c_pf
alter vb0 acmag = 0
alter vb1 acmag = 1
run
let c_pf = -imag(i(vb1)) / (2 * pi * real(frequency)) * 1e12
set c1 = $&c_pf
alter vb1 acmag = 0
alter vb2 acmag = 1
run
let c_pf = -imag(i(vb2)) / (2 * pi * real(frequency)) * 1e12
set c2 = $&c_pf
alter vb2 acmag = 0
alter vb3 acmag = 1
run
let c_pf = -imag(i(vb3)) / (2 * pi * real(frequency)) * 1e12
set c3 = $&c_pf

compose bb values $c0 $c1 $c2 $c3
let spread_pct = 100 * (vecmax(bb) - vecmin(bb)) / mean(bb)
echo "c_bb0_pf = $c0"
echo "c_bb1_pf = $c1"
echo "c_bb2_pf = $c2"
echo "c_bb3_pf = $c3"
echo "spread_pct = $&spread_pct"
.endc
.end
