ketnpathfilter test mux: held-on switch resistance by force and sense against direct
.include $ROOT/cells/lochain.spice
.include $ROOT/cells/ketnpathfilter.spice

* device under test
xdut rfp rfn outp outn lo2p lo2n 0 0 0 tm hold0 hold1 hold2 hold3 rsel0 rsel1
+ bsel0 bsel1 bsel2 bsel3 fa sa fb sb vdd 0 ketnpathfilter
vdd vdd 0 {vdd}

* LNA source at rest, AC-coupled, 1 kOhm differential
rsrcp rfsp 0 500
rsrcn rfsn 0 500
cacp rfsp rfp 20p
cacn rfsn rfn 20p

* 2xLO held quiet through 50 Ohm
rlop lo2p 0 50
rlon lo2n 0 50

* next stage
cloadp outp loadp 20p
cloadn outn loadn 20p
rloadp loadp 0 1k
rloadn loadn 0 1k

* tester pins
.param period=1u
vstrobe strobe_src 0 pulse(0 {vdd} {period} 2n 2n {period/2} {period})
rstrobe strobe_src strobe 50
cstrobe strobe 0 1p
vreset reset_src 0 pwl(0 {vdd} 10n {vdd} 12n 0 50n 0 52n {vdd})
rreset reset_src rst_n 50
creset rst_n 0 1p
vtest test_src 0 {vdd}
rtest test_src test_en 50

* sequencer in Icarus
* The co-simulation starts every input at 0, so the reset must fall from high to fire.
aadc [strobe rst_n test_en] [strobe_d rst_n_d test_en_d] tologic
.model tologic adc_bridge(in_low={vdd/2} in_high={vdd/2})
aseq [strobe_d rst_n_d test_en_d]
+ [tm_d hold3_d hold2_d hold1_d hold0_d rsel1_d rsel0_d bsel3_d bsel2_d bsel1_d bsel0_d] sequencer
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/sequencer.vvp"]
adac [tm_d hold3_d hold2_d hold1_d hold0_d rsel1_d rsel0_d bsel3_d bsel2_d bsel1_d bsel0_d]
+ [tm_o hold3_o hold2_o hold1_o hold0_o rsel1_o rsel0_o bsel3_o bsel2_o bsel1_o bsel0_o] tovolts
.model tovolts dac_bridge(out_low=0 out_high={vdd} t_rise=200p t_fall=200p)

* standard-cell drive, about a buf_2
rtm tm_o tm 1k
rhold0 hold0_o hold0 1k
rhold1 hold1_o hold1 1k
rhold2 hold2_o hold2 1k
rhold3 hold3_o hold3 1k
rrsel0 rsel0_o rsel0 1k
rrsel1 rsel1_o rsel1 1k
rbsel0 bsel0_o bsel0 1k
rbsel1 bsel1_o bsel1 1k
rbsel2 bsel2_o bsel2 1k
rbsel3 bsel3_o bsel3 1k

* force from fa, return at fb held at 0 V
* The force ramps in after reset: with every gate off at the operating point fa has no DC path.
iforce 0 force_src pwl(0 0 60n 0 80n 200u)
vforce force_src fa 0
cfa fa 0 1p
vreturn fb 0 0

* sense pads and meter
csa sa 0 1p
csb sb 0 1p
rmeter sa meter 1meg
vmeter meter sb 0

.control
set wr_singlescale
set wr_vecnames
save v(strobe) v(tm) v(hold0) v(hold1) v(hold2) v(hold3) v(rsel0) v(rsel1)
+ v(bsel0) v(bsel1) v(bsel2) v(bsel3) v(vdd) v(sa) v(sb) v(rfp) v(rfn)
+ v(xdut.bb0) v(xdut.bb1) v(xdut.bb2) v(xdut.bb3) i(vforce) i(vreturn) i(vmeter)
* eight strobes, the last at 8 us
tran 10n 8005n
wrdata testmux.dat v(strobe) v(tm) v(hold0) v(hold1) v(hold2) v(hold3) v(rsel0) v(rsel1)
+ v(bsel0) v(bsel1) v(bsel2) v(bsel3) v(vdd) v(sa) v(sb) v(rfp) v(rfn)
+ v(xdut.bb0) v(xdut.bb1) v(xdut.bb2) v(xdut.bb3) i(vforce) i(vreturn) i(vmeter)
.endc
.end
