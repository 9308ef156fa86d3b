ketnpathfilter blocker: centre gain alone and beside a 0.15 V blocker 3 MHz off
.include fixture.spice

* case 0: centre tone alone; case 1: blocker 3 MHz above; case -1: 3 MHz below
.param case = 0
vc emf t1 sin(0 10m {flo} 0 0 0)
vb t1 0 sin(0 {case == 0 ? 0 : 0.15} {flo + (case == 0 ? 1 : case)*3e6} 0 0 0)

* 0.7 us to settle, then a window of one cycle of the 3 MHz offset
* The blocker's own start-up rings at the centre several times larger than the wanted tone, so
* it needs six baseband time constants. The centre and the blocker are fitted together. The centre
* alone settles like the filter's tones, in 0.6 us.
.csparam stop_alone = {0.6u + 1u/3 + 50p}
.csparam stop_blocked = {0.7u + 1u/3 + 50p}
.save v(outp) v(outn) v(emf) i(vdd)

.control
set wr_singlescale
set wr_vecnames
foreach run_case 0 1 -1
  alterparam case = $run_case
  reset
  if $run_case = 0
    tran 25p $&stop_alone 0 25p
  else
    tran 25p $&stop_blocked 0 25p
  end
  let vout = v(outp) - v(outn)
  let vemf = v(emf)
  linearize vout vemf
  wrdata blocker_$run_case vout vemf
end
let sim_us = 1e6 * (stop_alone + 2 * stop_blocked)
echo "sim_us = $&sim_us"
.endc
.end
