v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {baseband capacitors, one a path} -40 -200 0 0 0.3 0.3 {}
T {55 units of 30 x 30 um, 102.3 pF at tt: the width at ss, 1.62 V, 105 C with the passives high (1.480 MHz at 470 MHz) against the rejection at ff_hot, 698 MHz (5.12 dB), code 2; one unit moves each by about 1.8% and 0.1 dB} -40 -160 0 0 0.2 0.2 {}
C {devices/iopin.sym} -200 -80 0 0 {name=p1 lab=bb0}
C {devices/iopin.sym} -200 -40 0 0 {name=p2 lab=bb1}
C {devices/iopin.sym} -200 0 0 0 {name=p3 lab=bb2}
C {devices/iopin.sym} -200 40 0 0 {name=p4 lab=bb3}
C {devices/iopin.sym} -200 100 0 0 {name=p5 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=C0 model=cap_mim_m3_1 W=30 L=30 MF=55 spiceprefix=X}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 lab=bb0}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 120 0 0 0 {name=C1 model=cap_mim_m3_1 W=30 L=30 MF=55 spiceprefix=X}
C {devices/lab_pin.sym} 120 -30 0 0 {name=l3 lab=bb1}
C {devices/lab_pin.sym} 120 30 0 0 {name=l4 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 240 0 0 0 {name=C2 model=cap_mim_m3_1 W=30 L=30 MF=55 spiceprefix=X}
C {devices/lab_pin.sym} 240 -30 0 0 {name=l5 lab=bb2}
C {devices/lab_pin.sym} 240 30 0 0 {name=l6 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 360 0 0 0 {name=C3 model=cap_mim_m3_1 W=30 L=30 MF=55 spiceprefix=X}
C {devices/lab_pin.sym} 360 -30 0 0 {name=l7 lab=bb3}
C {devices/lab_pin.sym} 360 30 0 0 {name=l8 lab=vss}
