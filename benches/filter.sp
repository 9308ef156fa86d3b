ketnpathfilter filter: gain, width, rejection and current from two tone sets
.include fixture.spice

* side 1: centre at 0 deg with tones above; side -1: centre at 180 deg with tones below
* The LO leaks into the output at exactly flo whatever the signal, so the centre is read in antiphase
* in the two runs and averaged as phasors, which cancels the leak.
.param side = 1
.param amp = 10m
vt0 emf t1 sin(0 {amp} {flo} 0 0 {side > 0 ? 0 : 180})
vt1 t1 t2 sin(0 {grid_amp} {flo + side*1.0e6} 0 0 0)
vt2 t2 t3 sin(0 {grid_amp} {flo + side*2.0e6} 0 0 0)
vt3 t3 0 sin(0 {amp} {flo + side*3.0e6} 0 0 0)

* mismatch samples: centre and 3 MHz only
* A sample feeds the rejection row alone, so it drops the 1 and 2 MHz tones and reads a window of
* one 3 MHz cycle, which holds whole periods of every tone left and of its mirror.
.param grid_amp = {mc_mm_switch > 0 ? 0 : amp}
.csparam stop = {mc_mm_switch > 0 ? 0.6u + 1u/3 + 50p : 1.6u + 50p}

* 0.6 us to settle, then a 1 us window of whole periods; step capped at 25 ps
* The baseband time constant is 0.12 us at ss_cold. Tones 1 MHz apart need no more than 1 us, and
* the 1 dB points are interpolated in 1/|H|^2 against offset squared, which is exact for one pole.
.save v(outp) v(outn) v(emf) v(vth) i(vdd) v(xdut.xquad.g0) v(xdut.xquad.g1) v(xdut.xquad.g2) v(xdut.xquad.g3)

.control
set wr_singlescale
set wr_vecnames
foreach run_side 1 -1
  alterparam side = $run_side
  reset
  tran 25p $&stop 0 25p
  let tpoints_per_us = length(time) / (1e6 * $&stop)
  if $run_side > 0
    echo "tpoints_per_us = $&tpoints_per_us"
  end
  let vout = v(outp) - v(outn)
  let vemf = v(emf)
  let idd = -i(vdd)
  let vthn = v(vth)
  let g0 = v(xdut.xquad.g0)
  let g1 = v(xdut.xquad.g1)
  let g2 = v(xdut.xquad.g2)
  let g3 = v(xdut.xquad.g3)
  linearize vout vemf idd vthn g0 g1 g2 g3
  wrdata filter_$run_side vout vemf idd vthn g0 g1 g2 g3
end
let sim_us = 2e6 * stop
echo "sim_us = $&sim_us"
.endc
.end
