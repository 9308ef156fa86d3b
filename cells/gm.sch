v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -300 -200 0 0 {name=p1 lab=xp}
C {devices/ipin.sym} -300 -160 0 0 {name=p2 lab=xn}
C {devices/opin.sym} -300 -120 0 0 {name=p3 lab=outp}
C {devices/opin.sym} -300 -80 0 0 {name=p4 lab=outn}
C {devices/iopin.sym} -300 -40 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -300 0 0 0 {name=p6 lab=vss}
T {AC-coupled current-reuse inverter Gm, outp = -A xp and outn = -A xn} -300 -300 0 0 0.3 0.3 {}
T {v(outp) - v(outn) = -A (v(xp) - v(xn)), A about 5.2 at tt and ff_hot and 4.4 at ss_cold, 698 MHz, into the load quad} -300 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -200 0 0 {name=CCNP model=cap_mim_m3_1 W=12.0 L=12.0 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -230 0 0 {name=l1 lab=xp}
C {devices/lab_pin.sym} 0 -170 0 0 {name=l2 lab=gp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 150 -200 0 0 {name=CCPP model=cap_mim_m3_1 W=12.0 L=12.0 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 150 -230 0 0 {name=l3 lab=xp}
C {devices/lab_pin.sym} 150 -170 0 0 {name=l4 lab=hp}
T {C_C W 12 L 12: 0.30 pF, bottom plate c1 on the gate side. At 1 pF its plate was 10 fF} -40 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 300 -200 0 0 {name=RBP W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 -230 0 0 {name=l5 lab=xp}
C {devices/lab_pin.sym} 300 -170 0 0 {name=l6 lab=vss}
C {devices/lab_pin.sym} 280 -200 0 0 {name=l7 lab=vss}
T {R_B L 50: 50 kOhm holds the quad node at 0 V, 1 fF at the node} 260 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=MNP L=0.18 W=20 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 70 0 0 {name=l8 lab=outp}
C {devices/lab_pin.sym} -20 100 0 0 {name=l9 lab=gp}
C {devices/lab_pin.sym} 20 130 0 0 {name=l10 lab=vss}
C {devices/lab_pin.sym} 20 100 0 0 {name=l11 lab=vss}
T {W 20 nf 4: with the pfet 12.9 dB at ss_cold, 698 MHz} -40 160 0 0 0.2 0.2 {}
T {L 0.18: gds 0.18 mS at ff_hot against 0.73 at L 0.15, so A holds at ff_hot} -40 185 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 100 0 0 {name=MPP L=0.15 W=32 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 70 0 0 {name=l12 lab=vdd}
C {devices/lab_pin.sym} 180 100 0 0 {name=l13 lab=hp}
C {devices/lab_pin.sym} 220 130 0 0 {name=l14 lab=outp}
C {devices/lab_pin.sym} 220 100 0 0 {name=l15 lab=vdd}
T {W 32 nf 8: 8 times the bias diode, 0.56 mA at tt} 160 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 100 0 0 {name=RFP W=0.35 L=200 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 70 0 0 {name=l16 lab=outp}
C {devices/lab_pin.sym} 400 130 0 0 {name=l17 lab=gp}
C {devices/lab_pin.sym} 380 100 0 0 {name=l18 lab=vss}
T {R_F L 200: 200 kOhm sets the nfet gate to the output level} 360 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 550 100 0 0 {name=RPP W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 550 70 0 0 {name=l19 lab=vbp}
C {devices/lab_pin.sym} 550 130 0 0 {name=l20 lab=hp}
C {devices/lab_pin.sym} 530 100 0 0 {name=l21 lab=vss}
T {R_P L 50: 50 kOhm feeds the mirror bias to the pfet gate} 510 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 350 0 0 {name=CXNP model=cap_mim_m3_1 W=2.25 L=2.25 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 320 0 0 {name=l22 lab=gp}
C {devices/lab_pin.sym} 0 380 0 0 {name=l23 lab=outn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 150 350 0 0 {name=CXPP model=cap_mim_m3_1 W=1.95 L=1.95 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 150 320 0 0 {name=l24 lab=hp}
C {devices/lab_pin.sym} 150 380 0 0 {name=l25 lab=outn}
T {W 2.25 L 2.25: 11.5 fF, with the dummy beside it against the nfet gate, its C_C plate and wiring} -40 410 0 0 0.2 0.2 {}
T {W 1.95 L 1.95 beside it: 8.8 fF against the pfet gate, its plate and wiring. The MIM is 14% high} -40 435 0 0 0.2 0.2 {}
T {at ss_cold, where A is low, and 13% low at ff_hot, so the dummies take the rest} -40 460 0 0 0.2 0.2 {}
T {bottom plates c1 on the opposite output, away from the gates} -40 485 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 -200 0 0 {name=CCNN model=cap_mim_m3_1 W=12.0 L=12.0 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 -230 0 0 {name=l26 lab=xn}
C {devices/lab_pin.sym} 900 -170 0 0 {name=l27 lab=gn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1050 -200 0 0 {name=CCPN model=cap_mim_m3_1 W=12.0 L=12.0 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1050 -230 0 0 {name=l28 lab=xn}
C {devices/lab_pin.sym} 1050 -170 0 0 {name=l29 lab=hn}
T {C_C W 12 L 12: 0.30 pF, bottom plate c1 on the gate side. At 1 pF its plate was 10 fF} 860 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 -200 0 0 {name=RBN W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 -230 0 0 {name=l30 lab=xn}
C {devices/lab_pin.sym} 1200 -170 0 0 {name=l31 lab=vss}
C {devices/lab_pin.sym} 1180 -200 0 0 {name=l32 lab=vss}
T {R_B L 50: 50 kOhm holds the quad node at 0 V, 1 fF at the node} 1160 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 100 0 0 {name=MNN L=0.18 W=20 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 70 0 0 {name=l33 lab=outn}
C {devices/lab_pin.sym} 880 100 0 0 {name=l34 lab=gn}
C {devices/lab_pin.sym} 920 130 0 0 {name=l35 lab=vss}
C {devices/lab_pin.sym} 920 100 0 0 {name=l36 lab=vss}
T {W 20 nf 4: with the pfet 12.9 dB at ss_cold, 698 MHz} 860 160 0 0 0.2 0.2 {}
T {L 0.18: gds 0.18 mS at ff_hot against 0.73 at L 0.15, so A holds at ff_hot} 860 185 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 100 0 0 {name=MPN L=0.15 W=32 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 70 0 0 {name=l37 lab=vdd}
C {devices/lab_pin.sym} 1080 100 0 0 {name=l38 lab=hn}
C {devices/lab_pin.sym} 1120 130 0 0 {name=l39 lab=outn}
C {devices/lab_pin.sym} 1120 100 0 0 {name=l40 lab=vdd}
T {W 32 nf 8: 8 times the bias diode, 0.56 mA at tt} 1060 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1300 100 0 0 {name=RFN W=0.35 L=200 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1300 70 0 0 {name=l41 lab=outn}
C {devices/lab_pin.sym} 1300 130 0 0 {name=l42 lab=gn}
C {devices/lab_pin.sym} 1280 100 0 0 {name=l43 lab=vss}
T {R_F L 200: 200 kOhm sets the nfet gate to the output level} 1260 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1450 100 0 0 {name=RPN W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1450 70 0 0 {name=l44 lab=vbp}
C {devices/lab_pin.sym} 1450 130 0 0 {name=l45 lab=hn}
C {devices/lab_pin.sym} 1430 100 0 0 {name=l46 lab=vss}
T {R_P L 50: 50 kOhm feeds the mirror bias to the pfet gate} 1410 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 350 0 0 {name=CXNN model=cap_mim_m3_1 W=2.25 L=2.25 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 320 0 0 {name=l47 lab=gn}
C {devices/lab_pin.sym} 900 380 0 0 {name=l48 lab=outp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1050 350 0 0 {name=CXPN model=cap_mim_m3_1 W=1.95 L=1.95 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1050 320 0 0 {name=l49 lab=hn}
C {devices/lab_pin.sym} 1050 380 0 0 {name=l50 lab=outp}
T {W 2.25 L 2.25: 11.5 fF, with the dummy beside it against the nfet gate, its C_C plate and wiring} 860 410 0 0 0.2 0.2 {}
T {W 1.95 L 1.95 beside it: 8.8 fF against the pfet gate, its plate and wiring. The MIM is 14% high} 860 435 0 0 0.2 0.2 {}
T {at ss_cold, where A is low, and 13% low at ff_hot, so the dummies take the rest} 860 460 0 0 0.2 0.2 {}
T {bottom plates c1 on the opposite output, away from the gates} 860 485 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -200 550 0 0 {name=MB L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -180 520 0 0 {name=l51 lab=vdd}
C {devices/lab_pin.sym} -220 550 0 0 {name=l52 lab=vbp}
C {devices/lab_pin.sym} -180 580 0 0 {name=l53 lab=vbp}
C {devices/lab_pin.sym} -180 550 0 0 {name=l54 lab=vdd}
T {W 4 nf 1: one finger of the main pfet, mirror ratio 8} -240 610 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 550 0 0 {name=RREF W=0.35 L=10 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 520 0 0 {name=l55 lab=vbp}
C {devices/lab_pin.sym} 0 580 0 0 {name=l56 lab=vss}
C {devices/lab_pin.sym} -20 550 0 0 {name=l57 lab=vss}
T {R L 10: 11 kOhm, 73 uA at tt and 1.19 mA in all. Half of that at ss_cold still gives 12.9 dB} -40 610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 350 350 0 0 {name=MDNP L=0.15 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 370 320 0 0 {name=l58 lab=outn}
C {devices/lab_pin.sym} 330 350 0 0 {name=l59 lab=gp}
C {devices/lab_pin.sym} 370 380 0 0 {name=l60 lab=outn}
C {devices/lab_pin.sym} 370 350 0 0 {name=l61 lab=vss}
T {W 16 nf 4 dummy, off at Vgs 0: its overlap, about 8 fF, moves with} 310 410 0 0 0.2 0.2 {}
T {the nfet's own Cgd (+6% at ff_hot, -4% at ss_cold) where the MIM does not} 310 435 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1250 350 0 0 {name=MDNN L=0.15 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1270 320 0 0 {name=l62 lab=outp}
C {devices/lab_pin.sym} 1230 350 0 0 {name=l63 lab=gn}
C {devices/lab_pin.sym} 1270 380 0 0 {name=l64 lab=outp}
C {devices/lab_pin.sym} 1270 350 0 0 {name=l65 lab=vss}
T {W 16 nf 4 dummy, off at Vgs 0: its overlap, about 8 fF, moves with} 1210 410 0 0 0.2 0.2 {}
T {the nfet's own Cgd (+6% at ff_hot, -4% at ss_cold) where the MIM does not} 1210 435 0 0 0.2 0.2 {}
