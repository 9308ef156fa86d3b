v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {test gates at the quad node, 1.8 fF a side with every gate off} -40 -300 0 0 0.3 0.3 {}
T {W 2 nf 2: 517 Ohm at full Vgs at tt, 535 at ss_cold, so fa stays near 0.23 V at 200 uA through both force gates and a switch. The shared middle diffusion, the small one, faces xp and xn} 620 -240 0 0 0.2 0.2 {}
T {W 0.42: minimum, 2.8 kOhm at tt and 3.1 at ss_cold. Two in series with a 1 MOhm meter read 0.6% low, and xp and xn see the least junction} 620 -200 0 0 0.2 0.2 {}
T {test gates at the baseband nodes} -40 40 0 0 0.3 0.3 {}
T {W 2 nf 2: as on the quad side. bb carries 100 pF, so its junction costs nothing} 620 100 0 0 0.2 0.2 {}
T {W 0.42: minimum, as on the quad side} 620 140 0 0 0.2 0.2 {}
C {devices/iopin.sym} -240 -300 0 0 {name=p1 lab=xp}
C {devices/iopin.sym} -240 -260 0 0 {name=p2 lab=xn}
C {devices/iopin.sym} -240 -220 0 0 {name=p3 lab=bb0}
C {devices/iopin.sym} -240 -180 0 0 {name=p4 lab=bb1}
C {devices/iopin.sym} -240 -140 0 0 {name=p5 lab=bb2}
C {devices/iopin.sym} -240 -100 0 0 {name=p6 lab=bb3}
C {devices/iopin.sym} -240 -60 0 0 {name=p7 lab=fa}
C {devices/iopin.sym} -240 -20 0 0 {name=p8 lab=sa}
C {devices/iopin.sym} -240 20 0 0 {name=p9 lab=fb}
C {devices/iopin.sym} -240 60 0 0 {name=p10 lab=sb}
C {devices/ipin.sym} -240 100 0 0 {name=p11 lab=rsel0}
C {devices/ipin.sym} -240 140 0 0 {name=p12 lab=rsel1}
C {devices/ipin.sym} -240 180 0 0 {name=p13 lab=bsel0}
C {devices/ipin.sym} -240 220 0 0 {name=p14 lab=bsel1}
C {devices/ipin.sym} -240 260 0 0 {name=p15 lab=bsel2}
C {devices/ipin.sym} -240 300 0 0 {name=p16 lab=bsel3}
C {devices/iopin.sym} -240 340 0 0 {name=p17 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 -200 0 0 {name=MFP L=0.15 W=2 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -230 0 0 {name=l1 lab=xp}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l2 lab=rsel0}
C {devices/lab_pin.sym} 20 -170 0 0 {name=l3 lab=fa}
C {devices/lab_pin.sym} 20 -200 0 0 {name=l4 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 120 -200 0 0 {name=MSP L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 140 -230 0 0 {name=l5 lab=xp}
C {devices/lab_pin.sym} 100 -200 0 0 {name=l6 lab=rsel0}
C {devices/lab_pin.sym} 140 -170 0 0 {name=l7 lab=sa}
C {devices/lab_pin.sym} 140 -200 0 0 {name=l8 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 240 -200 0 0 {name=MFN L=0.15 W=2 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 260 -230 0 0 {name=l9 lab=xn}
C {devices/lab_pin.sym} 220 -200 0 0 {name=l10 lab=rsel1}
C {devices/lab_pin.sym} 260 -170 0 0 {name=l11 lab=fa}
C {devices/lab_pin.sym} 260 -200 0 0 {name=l12 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 360 -200 0 0 {name=MSN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 -230 0 0 {name=l13 lab=xn}
C {devices/lab_pin.sym} 340 -200 0 0 {name=l14 lab=rsel1}
C {devices/lab_pin.sym} 380 -170 0 0 {name=l15 lab=sa}
C {devices/lab_pin.sym} 380 -200 0 0 {name=l16 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MFB0 L=0.15 W=2 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 0 {name=l17 lab=bb0}
C {devices/lab_pin.sym} -20 200 0 0 {name=l18 lab=bsel0}
C {devices/lab_pin.sym} 20 230 0 0 {name=l19 lab=fb}
C {devices/lab_pin.sym} 20 200 0 0 {name=l20 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 120 200 0 0 {name=MSB0 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 140 170 0 0 {name=l21 lab=bb0}
C {devices/lab_pin.sym} 100 200 0 0 {name=l22 lab=bsel0}
C {devices/lab_pin.sym} 140 230 0 0 {name=l23 lab=sb}
C {devices/lab_pin.sym} 140 200 0 0 {name=l24 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 240 200 0 0 {name=MFB1 L=0.15 W=2 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 260 170 0 0 {name=l25 lab=bb1}
C {devices/lab_pin.sym} 220 200 0 0 {name=l26 lab=bsel1}
C {devices/lab_pin.sym} 260 230 0 0 {name=l27 lab=fb}
C {devices/lab_pin.sym} 260 200 0 0 {name=l28 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 360 200 0 0 {name=MSB1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 170 0 0 {name=l29 lab=bb1}
C {devices/lab_pin.sym} 340 200 0 0 {name=l30 lab=bsel1}
C {devices/lab_pin.sym} 380 230 0 0 {name=l31 lab=sb}
C {devices/lab_pin.sym} 380 200 0 0 {name=l32 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 480 200 0 0 {name=MFB2 L=0.15 W=2 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 170 0 0 {name=l33 lab=bb2}
C {devices/lab_pin.sym} 460 200 0 0 {name=l34 lab=bsel2}
C {devices/lab_pin.sym} 500 230 0 0 {name=l35 lab=fb}
C {devices/lab_pin.sym} 500 200 0 0 {name=l36 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 200 0 0 {name=MSB2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 170 0 0 {name=l37 lab=bb2}
C {devices/lab_pin.sym} 580 200 0 0 {name=l38 lab=bsel2}
C {devices/lab_pin.sym} 620 230 0 0 {name=l39 lab=sb}
C {devices/lab_pin.sym} 620 200 0 0 {name=l40 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 720 200 0 0 {name=MFB3 L=0.15 W=2 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 170 0 0 {name=l41 lab=bb3}
C {devices/lab_pin.sym} 700 200 0 0 {name=l42 lab=bsel3}
C {devices/lab_pin.sym} 740 230 0 0 {name=l43 lab=fb}
C {devices/lab_pin.sym} 740 200 0 0 {name=l44 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 840 200 0 0 {name=MSB3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 170 0 0 {name=l45 lab=bb3}
C {devices/lab_pin.sym} 820 200 0 0 {name=l46 lab=bsel3}
C {devices/lab_pin.sym} 860 230 0 0 {name=l47 lab=sb}
C {devices/lab_pin.sym} 860 200 0 0 {name=l48 lab=vss}
