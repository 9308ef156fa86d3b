v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lo2p side: AC coupling, self-biased input inverter, two buffers} -40 -300 0 0 0.3 0.3 {}
T {C_in 15.7 x 15.7: 0.5 pF, 6 MHz corner with R_F} 60 -225 0 0 0.2 0.2 {}
T {R_F L 49: 50 kOhm, barely loads the 50 Ohm source} 60 -85 0 0 0.2 0.2 {}
T {lvt input pair, n W 2, p W 5 L 0.35 (the shortest lvt pfet). At ss_cold the standard pair sits} 60 40 0 0 0.2 0.2 {}
T {near threshold at its trip point and lost the 0.2 V input at 698 MHz. lvt toggles from 0.1 V} 60 60 0 0 0.2 0.2 {}
T {n 2 p 5 buffers: ratio 2.5 keeps ck and ckb crossing within -17 to +4 ps over corners} 60 335 0 0 0.2 0.2 {}
T {lo2n side, the same} 760 -300 0 0 0.3 0.3 {}
C {devices/ipin.sym} -300 -200 0 0 {name=p1 lab=lo2p}
C {devices/ipin.sym} -300 -160 0 0 {name=p2 lab=lo2n}
C {devices/opin.sym} -300 -120 0 0 {name=p3 lab=ck}
C {devices/opin.sym} -300 -80 0 0 {name=p4 lab=ckb}
C {devices/iopin.sym} -300 -40 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -300 0 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -200 0 0 {name=CINP model=cap_mim_m3_1 W=15.7 L=15.7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -230 0 0 {name=l1 lab=lo2p}
C {devices/lab_pin.sym} 0 -170 0 0 {name=l2 lab=gp}
C {sky130_fd_pr/res_high_po.sym} 0 -60 0 0 {name=RFP W=0.35 L=49 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -90 0 0 {name=l3 lab=ap}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l4 lab=gp}
C {devices/lab_pin.sym} -20 -60 0 0 {name=l5 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 100 0 0 {name=MP0P L=0.35 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 70 0 0 {name=l6 lab=vdd}
C {devices/lab_pin.sym} -20 100 0 0 {name=l7 lab=gp}
C {devices/lab_pin.sym} 20 130 0 0 {name=l8 lab=ap}
C {devices/lab_pin.sym} 20 100 0 0 {name=l9 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 220 0 0 {name=MN0P L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 190 0 0 {name=l10 lab=ap}
C {devices/lab_pin.sym} -20 220 0 0 {name=l11 lab=gp}
C {devices/lab_pin.sym} 20 250 0 0 {name=l12 lab=vss}
C {devices/lab_pin.sym} 20 220 0 0 {name=l13 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=MP1P L=0.15 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 370 0 0 {name=l14 lab=vdd}
C {devices/lab_pin.sym} -20 400 0 0 {name=l15 lab=ap}
C {devices/lab_pin.sym} 20 430 0 0 {name=l16 lab=bp}
C {devices/lab_pin.sym} 20 400 0 0 {name=l17 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 520 0 0 {name=MN1P L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 490 0 0 {name=l18 lab=bp}
C {devices/lab_pin.sym} -20 520 0 0 {name=l19 lab=ap}
C {devices/lab_pin.sym} 20 550 0 0 {name=l20 lab=vss}
C {devices/lab_pin.sym} 20 520 0 0 {name=l21 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 680 0 0 {name=MP2P L=0.15 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 650 0 0 {name=l22 lab=vdd}
C {devices/lab_pin.sym} -20 680 0 0 {name=l23 lab=bp}
C {devices/lab_pin.sym} 20 710 0 0 {name=l24 lab=ck}
C {devices/lab_pin.sym} 20 680 0 0 {name=l25 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=MN2P L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 770 0 0 {name=l26 lab=ck}
C {devices/lab_pin.sym} -20 800 0 0 {name=l27 lab=bp}
C {devices/lab_pin.sym} 20 830 0 0 {name=l28 lab=vss}
C {devices/lab_pin.sym} 20 800 0 0 {name=l29 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 -200 0 0 {name=CINN model=cap_mim_m3_1 W=15.7 L=15.7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 -230 0 0 {name=l30 lab=lo2n}
C {devices/lab_pin.sym} 800 -170 0 0 {name=l31 lab=gn}
C {sky130_fd_pr/res_high_po.sym} 800 -60 0 0 {name=RFN W=0.35 L=49 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 -90 0 0 {name=l32 lab=an}
C {devices/lab_pin.sym} 800 -30 0 0 {name=l33 lab=gn}
C {devices/lab_pin.sym} 780 -60 0 0 {name=l34 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 100 0 0 {name=MP0N L=0.35 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 70 0 0 {name=l35 lab=vdd}
C {devices/lab_pin.sym} 780 100 0 0 {name=l36 lab=gn}
C {devices/lab_pin.sym} 820 130 0 0 {name=l37 lab=an}
C {devices/lab_pin.sym} 820 100 0 0 {name=l38 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 220 0 0 {name=MN0N L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 190 0 0 {name=l39 lab=an}
C {devices/lab_pin.sym} 780 220 0 0 {name=l40 lab=gn}
C {devices/lab_pin.sym} 820 250 0 0 {name=l41 lab=vss}
C {devices/lab_pin.sym} 820 220 0 0 {name=l42 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 800 400 0 0 {name=MP1N L=0.15 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 370 0 0 {name=l43 lab=vdd}
C {devices/lab_pin.sym} 780 400 0 0 {name=l44 lab=an}
C {devices/lab_pin.sym} 820 430 0 0 {name=l45 lab=bn}
C {devices/lab_pin.sym} 820 400 0 0 {name=l46 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 520 0 0 {name=MN1N L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 490 0 0 {name=l47 lab=bn}
C {devices/lab_pin.sym} 780 520 0 0 {name=l48 lab=an}
C {devices/lab_pin.sym} 820 550 0 0 {name=l49 lab=vss}
C {devices/lab_pin.sym} 820 520 0 0 {name=l50 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 800 680 0 0 {name=MP2N L=0.15 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 650 0 0 {name=l51 lab=vdd}
C {devices/lab_pin.sym} 780 680 0 0 {name=l52 lab=bn}
C {devices/lab_pin.sym} 820 710 0 0 {name=l53 lab=ckb}
C {devices/lab_pin.sym} 820 680 0 0 {name=l54 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 800 0 0 {name=MN2N L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 770 0 0 {name=l55 lab=ckb}
C {devices/lab_pin.sym} 780 800 0 0 {name=l56 lab=bn}
C {devices/lab_pin.sym} 820 830 0 0 {name=l57 lab=vss}
C {devices/lab_pin.sym} 820 800 0 0 {name=l58 lab=vss}
