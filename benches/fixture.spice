* filter fixture: the IP with its LO, pads and load quad

.include $ROOT/cells/ketnpathfilter.spice
.include $ROOT/cells/lochain.spice
.include $ROOT/benches/lo_codes.spice

* pulse-width code for this frequency
.param code = {flo < codesplit ? code470 : code698}

* supplies of the IP alone, so idd is its own
vdd vdd 0 {vdd}
vdly0 dly0 0 {vdd*bit0}
vdly1 dly1 0 {vdd*bit1}
vdly2 dly2 0 {vdd*bit2}
vtest off 0 0

* 2xLO sine, 0.4 V peak a side through 50 Ohm
vlop lop 0 sin(0 0.4 {2*flo} 0 0 0)
vlon lon 0 sin(0 0.4 {2*flo} 0 0 180)
rlop lop lo2p 50
rlon lon lo2n 50

* LNA: emf split across a 1 kOhm differential source, AC-coupled
eemfp sp 0 emf 0 0.5
eemfn sn 0 emf 0 -0.5
rsp sp rsp 500
rsn sn rsn 500
csp rsp rfp 1n
csn rsn rfn 1n

xdut rfp rfn outp outn lo2p lo2n dly0 dly1 dly2
+ off off off off off off off off off off off
+ fa sa fb sb vdd 0 ketnpathfilter

* test pads: 1 pF and a 1 MOhm meter each
cfa fa 0 1p
rfa fa 0 1meg
csa sa 0 1p
rsa sa 0 1meg
cfb fb 0 1p
rfb fb 0 1meg
csb sb 0 1p
rsb sb 0 1meg

.include $ROOT/benches/loadquad.spice

* Vth of a switch at this corner: 0.1 uA times W/L into a diode-connected copy
ivth 0 vth 6.667u
xvth vth vth 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0
