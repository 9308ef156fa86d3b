v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {path 0 of the delay mux, select tied high} -40 -300 0 0 0.3 0.3 {}
T {p 0.84: as the delay mux path gate} 60 -245 0 0 0.2 0.2 {}
T {n 1: as the delay mux path gate} 60 -105 0 0 0.2 0.2 {}
T {n 1: select tied high, kept so the stack matches path 0} 60 35 0 0 0.2 0.2 {}
T {p 2: as the delay mux driver} 60 175 0 0 0.2 0.2 {}
T {n 1.2: select tied high, as the delay mux driver} 60 315 0 0 0.2 0.2 {}
T {n 1.2: as the delay mux driver} 60 455 0 0 0.2 0.2 {}
T {dummy drains on m} 660 -300 0 0 0.3 0.3 {}
T {p 2 x 5, off: the drivers of the five paths that are not selected} 760 -245 0 0 0.2 0.2 {}
T {n 1.2 x 5, off: their select nfets} 760 -105 0 0 0.2 0.2 {}
T {output stages, as the delay mux} 1360 -300 0 0 0.3 0.3 {}
T {p 2: equal rise and fall} 1460 -245 0 0 0.2 0.2 {}
T {n 1.2: first stage, small on m} 1460 -105 0 0 0.2 0.2 {}
T {p 5: fast rise, so the replica clock rises ahead of the delayed clock} 1460 35 0 0 0.2 0.2 {}
T {n 2: drives the divider clock and two NAND3 inputs} 1460 175 0 0 0.2 0.2 {}
C {devices/ipin.sym} -400 -200 0 0 {name=p1 lab=ck}
C {devices/opin.sym} -400 -160 0 0 {name=p2 lab=ckr}
C {devices/iopin.sym} -400 -120 0 0 {name=p3 lab=vdd}
C {devices/iopin.sym} -400 -80 0 0 {name=p4 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=MPF L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -230 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l2 lab=ck}
C {devices/lab_pin.sym} 20 -170 0 0 {name=l3 lab=x}
C {devices/lab_pin.sym} 20 -200 0 0 {name=l4 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 -60 0 0 {name=MNF L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -90 0 0 {name=l5 lab=x}
C {devices/lab_pin.sym} -20 -60 0 0 {name=l6 lab=ck}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l7 lab=xs}
C {devices/lab_pin.sym} 20 -60 0 0 {name=l8 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 80 0 0 {name=MNS L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 50 0 0 {name=l9 lab=xs}
C {devices/lab_pin.sym} -20 80 0 0 {name=l10 lab=vdd}
C {devices/lab_pin.sym} 20 110 0 0 {name=l11 lab=vss}
C {devices/lab_pin.sym} 20 80 0 0 {name=l12 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 220 0 0 {name=MPD L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 190 0 0 {name=l13 lab=vdd}
C {devices/lab_pin.sym} -20 220 0 0 {name=l14 lab=x}
C {devices/lab_pin.sym} 20 250 0 0 {name=l15 lab=m}
C {devices/lab_pin.sym} 20 220 0 0 {name=l16 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 360 0 0 {name=MND L=0.15 W=1.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 330 0 0 {name=l17 lab=m}
C {devices/lab_pin.sym} -20 360 0 0 {name=l18 lab=vdd}
C {devices/lab_pin.sym} 20 390 0 0 {name=l19 lab=xd}
C {devices/lab_pin.sym} 20 360 0 0 {name=l20 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 500 0 0 {name=MNX L=0.15 W=1.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 470 0 0 {name=l21 lab=xd}
C {devices/lab_pin.sym} -20 500 0 0 {name=l22 lab=x}
C {devices/lab_pin.sym} 20 530 0 0 {name=l23 lab=vss}
C {devices/lab_pin.sym} 20 500 0 0 {name=l24 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 700 -200 0 0 {name=MPJ L=0.15 W=2 nf=1 mult=5 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 -230 0 0 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 680 -200 0 0 {name=l26 lab=vdd}
C {devices/lab_pin.sym} 720 -170 0 0 {name=l27 lab=m}
C {devices/lab_pin.sym} 720 -200 0 0 {name=l28 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 700 -60 0 0 {name=MNJ L=0.15 W=1.2 nf=1 mult=5 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 -90 0 0 {name=l29 lab=m}
C {devices/lab_pin.sym} 680 -60 0 0 {name=l30 lab=vss}
C {devices/lab_pin.sym} 720 -30 0 0 {name=l31 lab=vss}
C {devices/lab_pin.sym} 720 -60 0 0 {name=l32 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -200 0 0 {name=MP1 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -230 0 0 {name=l33 lab=vdd}
C {devices/lab_pin.sym} 1380 -200 0 0 {name=l34 lab=m}
C {devices/lab_pin.sym} 1420 -170 0 0 {name=l35 lab=mo}
C {devices/lab_pin.sym} 1420 -200 0 0 {name=l36 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -60 0 0 {name=MN1 L=0.15 W=1.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -90 0 0 {name=l37 lab=mo}
C {devices/lab_pin.sym} 1380 -60 0 0 {name=l38 lab=m}
C {devices/lab_pin.sym} 1420 -30 0 0 {name=l39 lab=vss}
C {devices/lab_pin.sym} 1420 -60 0 0 {name=l40 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1400 80 0 0 {name=MP2 L=0.15 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 50 0 0 {name=l41 lab=vdd}
C {devices/lab_pin.sym} 1380 80 0 0 {name=l42 lab=mo}
C {devices/lab_pin.sym} 1420 110 0 0 {name=l43 lab=ckr}
C {devices/lab_pin.sym} 1420 80 0 0 {name=l44 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1400 220 0 0 {name=MN2 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 190 0 0 {name=l45 lab=ckr}
C {devices/lab_pin.sym} 1380 220 0 0 {name=l46 lab=mo}
C {devices/lab_pin.sym} 1420 250 0 0 {name=l47 lab=vss}
C {devices/lab_pin.sym} 1420 220 0 0 {name=l48 lab=vss}
