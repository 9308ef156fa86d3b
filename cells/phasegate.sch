v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pulse gate: NAND3 of delayed clock, replica clock and divider output} -40 -300 0 0 0.3 0.3 {}
T {p 0.6: slow on purpose, a pfet-limited pulse end offsets the longer steps at ss_cold} 60 -245 0 0 0.2 0.2 {}
T {p 0.6: as above} 60 -105 0 0 0.2 0.2 {}
T {p 0.6: as above} 60 35 0 0 0.2 0.2 {}
T {n 2.5: three in series, a fast pulse start} 60 175 0 0 0.2 0.2 {}
T {n 2.5: as above} 60 315 0 0 0.2 0.2 {}
T {n 2.5: as above} 60 455 0 0 0.2 0.2 {}
T {test-mode hold} 660 -300 0 0 0.3 0.3 {}
T {0.42: static} 760 -245 0 0 0.2 0.2 {}
T {0.42: static} 760 -105 0 0 0.2 0.2 {}
T {0.42: static} 760 35 0 0 0.2 0.2 {}
T {0.42: static} 760 175 0 0 0.2 0.2 {}
T {output NAND2 into the quad's LO driver} 1360 -300 0 0 0.3 0.3 {}
T {p 2.73: drives the quad's first stage of 18 um} 1460 -245 0 0 0.2 0.2 {}
T {p 2.73: as above} 1460 -105 0 0 0.2 0.2 {}
T {n 1.8: its gates load the NAND3, whose 0.6 um pfet then ends the pulse later at ss_cold} 1460 35 0 0 0.2 0.2 {}
T {n 1.8: as above} 1460 175 0 0 0.2 0.2 {}
C {devices/ipin.sym} -400 -200 0 0 {name=p1 lab=ckdn}
C {devices/ipin.sym} -400 -160 0 0 {name=p2 lab=ckr}
C {devices/ipin.sym} -400 -120 0 0 {name=p3 lab=div}
C {devices/ipin.sym} -400 -80 0 0 {name=p4 lab=hold}
C {devices/ipin.sym} -400 -40 0 0 {name=p5 lab=tm}
C {devices/opin.sym} -400 0 0 0 {name=p6 lab=p}
C {devices/iopin.sym} -400 40 0 0 {name=p7 lab=vdd}
C {devices/iopin.sym} -400 80 0 0 {name=p8 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=MPA0 L=0.15 W=0.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -230 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l2 lab=ckdn}
C {devices/lab_pin.sym} 20 -170 0 0 {name=l3 lab=u}
C {devices/lab_pin.sym} 20 -200 0 0 {name=l4 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 -60 0 0 {name=MPA1 L=0.15 W=0.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -90 0 0 {name=l5 lab=vdd}
C {devices/lab_pin.sym} -20 -60 0 0 {name=l6 lab=ckr}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l7 lab=u}
C {devices/lab_pin.sym} 20 -60 0 0 {name=l8 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 80 0 0 {name=MPA2 L=0.15 W=0.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 50 0 0 {name=l9 lab=vdd}
C {devices/lab_pin.sym} -20 80 0 0 {name=l10 lab=div}
C {devices/lab_pin.sym} 20 110 0 0 {name=l11 lab=u}
C {devices/lab_pin.sym} 20 80 0 0 {name=l12 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 220 0 0 {name=MNA0 L=0.15 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 190 0 0 {name=l13 lab=u}
C {devices/lab_pin.sym} -20 220 0 0 {name=l14 lab=ckdn}
C {devices/lab_pin.sym} 20 250 0 0 {name=l15 lab=na1}
C {devices/lab_pin.sym} 20 220 0 0 {name=l16 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 360 0 0 {name=MNA1 L=0.15 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 330 0 0 {name=l17 lab=na1}
C {devices/lab_pin.sym} -20 360 0 0 {name=l18 lab=ckr}
C {devices/lab_pin.sym} 20 390 0 0 {name=l19 lab=na2}
C {devices/lab_pin.sym} 20 360 0 0 {name=l20 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 500 0 0 {name=MNA2 L=0.15 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 470 0 0 {name=l21 lab=na2}
C {devices/lab_pin.sym} -20 500 0 0 {name=l22 lab=div}
C {devices/lab_pin.sym} 20 530 0 0 {name=l23 lab=vss}
C {devices/lab_pin.sym} 20 500 0 0 {name=l24 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 700 -200 0 0 {name=MPH0 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 -230 0 0 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 680 -200 0 0 {name=l26 lab=hold}
C {devices/lab_pin.sym} 720 -170 0 0 {name=l27 lab=hb}
C {devices/lab_pin.sym} 720 -200 0 0 {name=l28 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 700 -60 0 0 {name=MPH1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 -90 0 0 {name=l29 lab=vdd}
C {devices/lab_pin.sym} 680 -60 0 0 {name=l30 lab=tm}
C {devices/lab_pin.sym} 720 -30 0 0 {name=l31 lab=hb}
C {devices/lab_pin.sym} 720 -60 0 0 {name=l32 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 700 80 0 0 {name=MNH0 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 50 0 0 {name=l33 lab=hb}
C {devices/lab_pin.sym} 680 80 0 0 {name=l34 lab=hold}
C {devices/lab_pin.sym} 720 110 0 0 {name=l35 lab=nh}
C {devices/lab_pin.sym} 720 80 0 0 {name=l36 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 700 220 0 0 {name=MNH1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 190 0 0 {name=l37 lab=nh}
C {devices/lab_pin.sym} 680 220 0 0 {name=l38 lab=tm}
C {devices/lab_pin.sym} 720 250 0 0 {name=l39 lab=vss}
C {devices/lab_pin.sym} 720 220 0 0 {name=l40 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -200 0 0 {name=MPP0 L=0.15 W=2.73 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -230 0 0 {name=l41 lab=vdd}
C {devices/lab_pin.sym} 1380 -200 0 0 {name=l42 lab=u}
C {devices/lab_pin.sym} 1420 -170 0 0 {name=l43 lab=p}
C {devices/lab_pin.sym} 1420 -200 0 0 {name=l44 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -60 0 0 {name=MPP1 L=0.15 W=2.73 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -90 0 0 {name=l45 lab=vdd}
C {devices/lab_pin.sym} 1380 -60 0 0 {name=l46 lab=hb}
C {devices/lab_pin.sym} 1420 -30 0 0 {name=l47 lab=p}
C {devices/lab_pin.sym} 1420 -60 0 0 {name=l48 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1400 80 0 0 {name=MNP0 L=0.15 W=1.8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 50 0 0 {name=l49 lab=p}
C {devices/lab_pin.sym} 1380 80 0 0 {name=l50 lab=u}
C {devices/lab_pin.sym} 1420 110 0 0 {name=l51 lab=np}
C {devices/lab_pin.sym} 1420 80 0 0 {name=l52 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1400 220 0 0 {name=MNP1 L=0.15 W=1.8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 190 0 0 {name=l53 lab=np}
C {devices/lab_pin.sym} 1380 220 0 0 {name=l54 lab=hb}
C {devices/lab_pin.sym} 1420 250 0 0 {name=l55 lab=vss}
C {devices/lab_pin.sym} 1420 220 0 0 {name=l56 lab=vss}
