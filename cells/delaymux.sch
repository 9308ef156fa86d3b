v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {path 0: gate, no load, driver onto m} -40 -300 0 0 0.3 0.3 {}
T {p 0.84: raises x on the clock fall, the edge that carries the step} 60 -245 0 0 0.2 0.2 {}
T {n 1: path gate} 60 -105 0 0 0.2 0.2 {}
T {n 1: select. No select pfet: an unselected x is recharged every low half of the clock} 60 35 0 0 0.2 0.2 {}
T {and a leak can only pull m high while the clock is high, when m is high anyway} 60 55 0 0 0.2 0.2 {}
T {p 2: pulls m up} 60 315 0 0 0.2 0.2 {}
T {n 1.2: select next to m, so an unselected path puts one drain on m} 60 455 0 0 0.2 0.2 {}
T {n 1.2: with the select, sets the fall of m. The replica output falls 47 ps later than it rises at tt, as in the first cut} 60 595 0 0 0.2 0.2 {}
T {path 1, as path 0} 660 -300 0 0 0.3 0.3 {}
T {p 0.95: one unit load, about 9 ps a step at the switch gates} 760 175 0 0 0.2 0.2 {}
T {path 2, as path 0} 1360 -300 0 0 0.3 0.3 {}
T {p 1.9: two unit loads} 1460 175 0 0 0.2 0.2 {}
T {path 3, as path 0} 2060 -300 0 0 0.3 0.3 {}
T {p 2.85: three unit loads} 2160 175 0 0 0.2 0.2 {}
T {path 4, as path 0} 2760 -300 0 0 0.3 0.3 {}
T {p 3.8: four unit loads} 2860 175 0 0 0.2 0.2 {}
T {path 5, as path 0} 3460 -300 0 0 0.3 0.3 {}
T {p 4.75: five unit loads} 3560 175 0 0 0.2 0.2 {}
T {keeper and output stages, as the replica} 4160 -300 0 0 0.3 0.3 {}
T {p 0.42: holds m high in test mode, when no path is selected} 4260 -245 0 0 0.2 0.2 {}
T {p 2: equal rise and fall} 4260 -105 0 0 0.2 0.2 {}
T {n 1.2: first stage, small on m} 4260 35 0 0 0.2 0.2 {}
T {p 5: as the replica, so ckd and ckr leave m alike} 4260 175 0 0 0.2 0.2 {}
T {n 2: as the replica} 4260 315 0 0 0.2 0.2 {}
T {p 3: equal rise and fall} 4260 455 0 0 0.2 0.2 {}
T {n 1.5: drives two NAND3 inputs} 4260 595 0 0 0.2 0.2 {}
C {devices/ipin.sym} -400 -200 0 0 {name=p1 lab=ck}
C {devices/ipin.sym} -400 -160 0 0 {name=p2 lab=sel0}
C {devices/ipin.sym} -400 -120 0 0 {name=p3 lab=sel1}
C {devices/ipin.sym} -400 -80 0 0 {name=p4 lab=sel2}
C {devices/ipin.sym} -400 -40 0 0 {name=p5 lab=sel3}
C {devices/ipin.sym} -400 0 0 0 {name=p6 lab=sel4}
C {devices/ipin.sym} -400 40 0 0 {name=p7 lab=sel5}
C {devices/ipin.sym} -400 80 0 0 {name=p8 lab=tmb}
C {devices/opin.sym} -400 120 0 0 {name=p9 lab=ckdn}
C {devices/iopin.sym} -400 160 0 0 {name=p10 lab=vdd}
C {devices/iopin.sym} -400 200 0 0 {name=p11 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=MPF0 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -230 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l2 lab=ck}
C {devices/lab_pin.sym} 20 -170 0 0 {name=l3 lab=x0}
C {devices/lab_pin.sym} 20 -200 0 0 {name=l4 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 -60 0 0 {name=MNF0 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -90 0 0 {name=l5 lab=x0}
C {devices/lab_pin.sym} -20 -60 0 0 {name=l6 lab=ck}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l7 lab=xs0}
C {devices/lab_pin.sym} 20 -60 0 0 {name=l8 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 80 0 0 {name=MNS0 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 50 0 0 {name=l9 lab=xs0}
C {devices/lab_pin.sym} -20 80 0 0 {name=l10 lab=sel0}
C {devices/lab_pin.sym} 20 110 0 0 {name=l11 lab=vss}
C {devices/lab_pin.sym} 20 80 0 0 {name=l12 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 360 0 0 {name=MPD0 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 330 0 0 {name=l13 lab=vdd}
C {devices/lab_pin.sym} -20 360 0 0 {name=l14 lab=x0}
C {devices/lab_pin.sym} 20 390 0 0 {name=l15 lab=m}
C {devices/lab_pin.sym} 20 360 0 0 {name=l16 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 500 0 0 {name=MND0 L=0.15 W=1.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 470 0 0 {name=l17 lab=m}
C {devices/lab_pin.sym} -20 500 0 0 {name=l18 lab=sel0}
C {devices/lab_pin.sym} 20 530 0 0 {name=l19 lab=xd0}
C {devices/lab_pin.sym} 20 500 0 0 {name=l20 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 640 0 0 {name=MNX0 L=0.15 W=1.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 610 0 0 {name=l21 lab=xd0}
C {devices/lab_pin.sym} -20 640 0 0 {name=l22 lab=x0}
C {devices/lab_pin.sym} 20 670 0 0 {name=l23 lab=vss}
C {devices/lab_pin.sym} 20 640 0 0 {name=l24 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 700 -200 0 0 {name=MPF1 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 -230 0 0 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 680 -200 0 0 {name=l26 lab=ck}
C {devices/lab_pin.sym} 720 -170 0 0 {name=l27 lab=x1}
C {devices/lab_pin.sym} 720 -200 0 0 {name=l28 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 700 -60 0 0 {name=MNF1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 -90 0 0 {name=l29 lab=x1}
C {devices/lab_pin.sym} 680 -60 0 0 {name=l30 lab=ck}
C {devices/lab_pin.sym} 720 -30 0 0 {name=l31 lab=xs1}
C {devices/lab_pin.sym} 720 -60 0 0 {name=l32 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 700 80 0 0 {name=MNS1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 50 0 0 {name=l33 lab=xs1}
C {devices/lab_pin.sym} 680 80 0 0 {name=l34 lab=sel1}
C {devices/lab_pin.sym} 720 110 0 0 {name=l35 lab=vss}
C {devices/lab_pin.sym} 720 80 0 0 {name=l36 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 700 220 0 0 {name=ML1 L=0.15 W=0.95 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 190 0 0 {name=l37 lab=vdd}
C {devices/lab_pin.sym} 680 220 0 0 {name=l38 lab=x1}
C {devices/lab_pin.sym} 720 250 0 0 {name=l39 lab=vdd}
C {devices/lab_pin.sym} 720 220 0 0 {name=l40 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 700 360 0 0 {name=MPD1 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 330 0 0 {name=l41 lab=vdd}
C {devices/lab_pin.sym} 680 360 0 0 {name=l42 lab=x1}
C {devices/lab_pin.sym} 720 390 0 0 {name=l43 lab=m}
C {devices/lab_pin.sym} 720 360 0 0 {name=l44 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 700 500 0 0 {name=MND1 L=0.15 W=1.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 470 0 0 {name=l45 lab=m}
C {devices/lab_pin.sym} 680 500 0 0 {name=l46 lab=sel1}
C {devices/lab_pin.sym} 720 530 0 0 {name=l47 lab=xd1}
C {devices/lab_pin.sym} 720 500 0 0 {name=l48 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 700 640 0 0 {name=MNX1 L=0.15 W=1.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 610 0 0 {name=l49 lab=xd1}
C {devices/lab_pin.sym} 680 640 0 0 {name=l50 lab=x1}
C {devices/lab_pin.sym} 720 670 0 0 {name=l51 lab=vss}
C {devices/lab_pin.sym} 720 640 0 0 {name=l52 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -200 0 0 {name=MPF2 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -230 0 0 {name=l53 lab=vdd}
C {devices/lab_pin.sym} 1380 -200 0 0 {name=l54 lab=ck}
C {devices/lab_pin.sym} 1420 -170 0 0 {name=l55 lab=x2}
C {devices/lab_pin.sym} 1420 -200 0 0 {name=l56 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -60 0 0 {name=MNF2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -90 0 0 {name=l57 lab=x2}
C {devices/lab_pin.sym} 1380 -60 0 0 {name=l58 lab=ck}
C {devices/lab_pin.sym} 1420 -30 0 0 {name=l59 lab=xs2}
C {devices/lab_pin.sym} 1420 -60 0 0 {name=l60 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1400 80 0 0 {name=MNS2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 50 0 0 {name=l61 lab=xs2}
C {devices/lab_pin.sym} 1380 80 0 0 {name=l62 lab=sel2}
C {devices/lab_pin.sym} 1420 110 0 0 {name=l63 lab=vss}
C {devices/lab_pin.sym} 1420 80 0 0 {name=l64 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1400 220 0 0 {name=ML2 L=0.15 W=1.9 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 190 0 0 {name=l65 lab=vdd}
C {devices/lab_pin.sym} 1380 220 0 0 {name=l66 lab=x2}
C {devices/lab_pin.sym} 1420 250 0 0 {name=l67 lab=vdd}
C {devices/lab_pin.sym} 1420 220 0 0 {name=l68 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1400 360 0 0 {name=MPD2 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 330 0 0 {name=l69 lab=vdd}
C {devices/lab_pin.sym} 1380 360 0 0 {name=l70 lab=x2}
C {devices/lab_pin.sym} 1420 390 0 0 {name=l71 lab=m}
C {devices/lab_pin.sym} 1420 360 0 0 {name=l72 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1400 500 0 0 {name=MND2 L=0.15 W=1.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 470 0 0 {name=l73 lab=m}
C {devices/lab_pin.sym} 1380 500 0 0 {name=l74 lab=sel2}
C {devices/lab_pin.sym} 1420 530 0 0 {name=l75 lab=xd2}
C {devices/lab_pin.sym} 1420 500 0 0 {name=l76 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1400 640 0 0 {name=MNX2 L=0.15 W=1.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 610 0 0 {name=l77 lab=xd2}
C {devices/lab_pin.sym} 1380 640 0 0 {name=l78 lab=x2}
C {devices/lab_pin.sym} 1420 670 0 0 {name=l79 lab=vss}
C {devices/lab_pin.sym} 1420 640 0 0 {name=l80 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -200 0 0 {name=MPF3 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 -230 0 0 {name=l81 lab=vdd}
C {devices/lab_pin.sym} 2080 -200 0 0 {name=l82 lab=ck}
C {devices/lab_pin.sym} 2120 -170 0 0 {name=l83 lab=x3}
C {devices/lab_pin.sym} 2120 -200 0 0 {name=l84 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2100 -60 0 0 {name=MNF3 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 -90 0 0 {name=l85 lab=x3}
C {devices/lab_pin.sym} 2080 -60 0 0 {name=l86 lab=ck}
C {devices/lab_pin.sym} 2120 -30 0 0 {name=l87 lab=xs3}
C {devices/lab_pin.sym} 2120 -60 0 0 {name=l88 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2100 80 0 0 {name=MNS3 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 50 0 0 {name=l89 lab=xs3}
C {devices/lab_pin.sym} 2080 80 0 0 {name=l90 lab=sel3}
C {devices/lab_pin.sym} 2120 110 0 0 {name=l91 lab=vss}
C {devices/lab_pin.sym} 2120 80 0 0 {name=l92 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2100 220 0 0 {name=ML3 L=0.15 W=2.85 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 190 0 0 {name=l93 lab=vdd}
C {devices/lab_pin.sym} 2080 220 0 0 {name=l94 lab=x3}
C {devices/lab_pin.sym} 2120 250 0 0 {name=l95 lab=vdd}
C {devices/lab_pin.sym} 2120 220 0 0 {name=l96 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2100 360 0 0 {name=MPD3 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 330 0 0 {name=l97 lab=vdd}
C {devices/lab_pin.sym} 2080 360 0 0 {name=l98 lab=x3}
C {devices/lab_pin.sym} 2120 390 0 0 {name=l99 lab=m}
C {devices/lab_pin.sym} 2120 360 0 0 {name=l100 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2100 500 0 0 {name=MND3 L=0.15 W=1.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 470 0 0 {name=l101 lab=m}
C {devices/lab_pin.sym} 2080 500 0 0 {name=l102 lab=sel3}
C {devices/lab_pin.sym} 2120 530 0 0 {name=l103 lab=xd3}
C {devices/lab_pin.sym} 2120 500 0 0 {name=l104 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2100 640 0 0 {name=MNX3 L=0.15 W=1.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 610 0 0 {name=l105 lab=xd3}
C {devices/lab_pin.sym} 2080 640 0 0 {name=l106 lab=x3}
C {devices/lab_pin.sym} 2120 670 0 0 {name=l107 lab=vss}
C {devices/lab_pin.sym} 2120 640 0 0 {name=l108 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2800 -200 0 0 {name=MPF4 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 -230 0 0 {name=l109 lab=vdd}
C {devices/lab_pin.sym} 2780 -200 0 0 {name=l110 lab=ck}
C {devices/lab_pin.sym} 2820 -170 0 0 {name=l111 lab=x4}
C {devices/lab_pin.sym} 2820 -200 0 0 {name=l112 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2800 -60 0 0 {name=MNF4 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 -90 0 0 {name=l113 lab=x4}
C {devices/lab_pin.sym} 2780 -60 0 0 {name=l114 lab=ck}
C {devices/lab_pin.sym} 2820 -30 0 0 {name=l115 lab=xs4}
C {devices/lab_pin.sym} 2820 -60 0 0 {name=l116 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2800 80 0 0 {name=MNS4 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 50 0 0 {name=l117 lab=xs4}
C {devices/lab_pin.sym} 2780 80 0 0 {name=l118 lab=sel4}
C {devices/lab_pin.sym} 2820 110 0 0 {name=l119 lab=vss}
C {devices/lab_pin.sym} 2820 80 0 0 {name=l120 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2800 220 0 0 {name=ML4 L=0.15 W=3.8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 190 0 0 {name=l121 lab=vdd}
C {devices/lab_pin.sym} 2780 220 0 0 {name=l122 lab=x4}
C {devices/lab_pin.sym} 2820 250 0 0 {name=l123 lab=vdd}
C {devices/lab_pin.sym} 2820 220 0 0 {name=l124 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2800 360 0 0 {name=MPD4 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 330 0 0 {name=l125 lab=vdd}
C {devices/lab_pin.sym} 2780 360 0 0 {name=l126 lab=x4}
C {devices/lab_pin.sym} 2820 390 0 0 {name=l127 lab=m}
C {devices/lab_pin.sym} 2820 360 0 0 {name=l128 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2800 500 0 0 {name=MND4 L=0.15 W=1.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 470 0 0 {name=l129 lab=m}
C {devices/lab_pin.sym} 2780 500 0 0 {name=l130 lab=sel4}
C {devices/lab_pin.sym} 2820 530 0 0 {name=l131 lab=xd4}
C {devices/lab_pin.sym} 2820 500 0 0 {name=l132 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2800 640 0 0 {name=MNX4 L=0.15 W=1.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 610 0 0 {name=l133 lab=xd4}
C {devices/lab_pin.sym} 2780 640 0 0 {name=l134 lab=x4}
C {devices/lab_pin.sym} 2820 670 0 0 {name=l135 lab=vss}
C {devices/lab_pin.sym} 2820 640 0 0 {name=l136 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3500 -200 0 0 {name=MPF5 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3520 -230 0 0 {name=l137 lab=vdd}
C {devices/lab_pin.sym} 3480 -200 0 0 {name=l138 lab=ck}
C {devices/lab_pin.sym} 3520 -170 0 0 {name=l139 lab=x5}
C {devices/lab_pin.sym} 3520 -200 0 0 {name=l140 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3500 -60 0 0 {name=MNF5 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3520 -90 0 0 {name=l141 lab=x5}
C {devices/lab_pin.sym} 3480 -60 0 0 {name=l142 lab=ck}
C {devices/lab_pin.sym} 3520 -30 0 0 {name=l143 lab=xs5}
C {devices/lab_pin.sym} 3520 -60 0 0 {name=l144 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3500 80 0 0 {name=MNS5 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3520 50 0 0 {name=l145 lab=xs5}
C {devices/lab_pin.sym} 3480 80 0 0 {name=l146 lab=sel5}
C {devices/lab_pin.sym} 3520 110 0 0 {name=l147 lab=vss}
C {devices/lab_pin.sym} 3520 80 0 0 {name=l148 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3500 220 0 0 {name=ML5 L=0.15 W=4.75 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3520 190 0 0 {name=l149 lab=vdd}
C {devices/lab_pin.sym} 3480 220 0 0 {name=l150 lab=x5}
C {devices/lab_pin.sym} 3520 250 0 0 {name=l151 lab=vdd}
C {devices/lab_pin.sym} 3520 220 0 0 {name=l152 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 3500 360 0 0 {name=MPD5 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3520 330 0 0 {name=l153 lab=vdd}
C {devices/lab_pin.sym} 3480 360 0 0 {name=l154 lab=x5}
C {devices/lab_pin.sym} 3520 390 0 0 {name=l155 lab=m}
C {devices/lab_pin.sym} 3520 360 0 0 {name=l156 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3500 500 0 0 {name=MND5 L=0.15 W=1.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3520 470 0 0 {name=l157 lab=m}
C {devices/lab_pin.sym} 3480 500 0 0 {name=l158 lab=sel5}
C {devices/lab_pin.sym} 3520 530 0 0 {name=l159 lab=xd5}
C {devices/lab_pin.sym} 3520 500 0 0 {name=l160 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3500 640 0 0 {name=MNX5 L=0.15 W=1.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3520 610 0 0 {name=l161 lab=xd5}
C {devices/lab_pin.sym} 3480 640 0 0 {name=l162 lab=x5}
C {devices/lab_pin.sym} 3520 670 0 0 {name=l163 lab=vss}
C {devices/lab_pin.sym} 3520 640 0 0 {name=l164 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 4200 -200 0 0 {name=MPH L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4220 -230 0 0 {name=l165 lab=vdd}
C {devices/lab_pin.sym} 4180 -200 0 0 {name=l166 lab=tmb}
C {devices/lab_pin.sym} 4220 -170 0 0 {name=l167 lab=m}
C {devices/lab_pin.sym} 4220 -200 0 0 {name=l168 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 4200 -60 0 0 {name=MP1 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4220 -90 0 0 {name=l169 lab=vdd}
C {devices/lab_pin.sym} 4180 -60 0 0 {name=l170 lab=m}
C {devices/lab_pin.sym} 4220 -30 0 0 {name=l171 lab=mo}
C {devices/lab_pin.sym} 4220 -60 0 0 {name=l172 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 4200 80 0 0 {name=MN1 L=0.15 W=1.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4220 50 0 0 {name=l173 lab=mo}
C {devices/lab_pin.sym} 4180 80 0 0 {name=l174 lab=m}
C {devices/lab_pin.sym} 4220 110 0 0 {name=l175 lab=vss}
C {devices/lab_pin.sym} 4220 80 0 0 {name=l176 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 4200 220 0 0 {name=MP2 L=0.15 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4220 190 0 0 {name=l177 lab=vdd}
C {devices/lab_pin.sym} 4180 220 0 0 {name=l178 lab=mo}
C {devices/lab_pin.sym} 4220 250 0 0 {name=l179 lab=ckd}
C {devices/lab_pin.sym} 4220 220 0 0 {name=l180 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 4200 360 0 0 {name=MN2 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4220 330 0 0 {name=l181 lab=ckd}
C {devices/lab_pin.sym} 4180 360 0 0 {name=l182 lab=mo}
C {devices/lab_pin.sym} 4220 390 0 0 {name=l183 lab=vss}
C {devices/lab_pin.sym} 4220 360 0 0 {name=l184 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 4200 500 0 0 {name=MP3 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4220 470 0 0 {name=l185 lab=vdd}
C {devices/lab_pin.sym} 4180 500 0 0 {name=l186 lab=ckd}
C {devices/lab_pin.sym} 4220 530 0 0 {name=l187 lab=ckdn}
C {devices/lab_pin.sym} 4220 500 0 0 {name=l188 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 4200 640 0 0 {name=MN3 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4220 610 0 0 {name=l189 lab=ckdn}
C {devices/lab_pin.sym} 4180 640 0 0 {name=l190 lab=ckd}
C {devices/lab_pin.sym} 4220 670 0 0 {name=l191 lab=vss}
C {devices/lab_pin.sym} 4220 640 0 0 {name=l192 lab=vss}
