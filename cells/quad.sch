v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {switches, quad node on the shared middle diffusion} -40 -260 0 0 0.3 0.3 {}
T {W 10 nf 2: Ron 96 Ohm at tt, 100 at ss_cold, 117 at ff_hot (testmux bench). nf 2 puts the small middle junction on xp and xn} 460 -200 0 0 0.2 0.2 {}
T {LO drivers, two inverters a phase} -40 240 0 0 0.3 0.3 {}
T {final stage n 12 p 48: two switch gates and wire, 10-90 rise 38.0 to 40.1 ps and fall 39.7 to 40.1 ps at ss_cold,
36.9 and 35.5 ps at tt (lochain bench into build/lodrv, benches/gate_edges.py).
n 16 trades rise for fall (note failure_quad_driver_edges)} 860 560 0 0 0.2 0.2 {}
T {first stage n 6 p 12: a fifth of the final stage's gate. A larger one loads the phase gate
(note failure_quad_driver_edges)} 860 300 0 0 0.2 0.2 {}
C {devices/ipin.sym} -200 -200 0 0 {name=p1 lab=p0}
C {devices/ipin.sym} -200 -160 0 0 {name=p2 lab=p1}
C {devices/ipin.sym} -200 -120 0 0 {name=p3 lab=p2}
C {devices/ipin.sym} -200 -80 0 0 {name=p4 lab=p3}
C {devices/iopin.sym} -200 -20 0 0 {name=p5 lab=xp}
C {devices/iopin.sym} -200 20 0 0 {name=p6 lab=xn}
C {devices/iopin.sym} -200 80 0 0 {name=p7 lab=bb0}
C {devices/iopin.sym} -200 120 0 0 {name=p8 lab=bb1}
C {devices/iopin.sym} -200 160 0 0 {name=p9 lab=bb2}
C {devices/iopin.sym} -200 200 0 0 {name=p10 lab=bb3}
C {devices/iopin.sym} -200 260 0 0 {name=p11 lab=vdd}
C {devices/iopin.sym} -200 300 0 0 {name=p12 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 -200 0 0 {name=MS0P L=0.15 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -230 0 0 {name=l1 lab=xp}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l2 lab=g0}
C {devices/lab_pin.sym} 20 -170 0 0 {name=l3 lab=bb0}
C {devices/lab_pin.sym} 20 -200 0 0 {name=l4 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 120 -200 0 0 {name=MS1P L=0.15 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 140 -230 0 0 {name=l5 lab=xp}
C {devices/lab_pin.sym} 100 -200 0 0 {name=l6 lab=g1}
C {devices/lab_pin.sym} 140 -170 0 0 {name=l7 lab=bb1}
C {devices/lab_pin.sym} 140 -200 0 0 {name=l8 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 240 -200 0 0 {name=MS2P L=0.15 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 260 -230 0 0 {name=l9 lab=xp}
C {devices/lab_pin.sym} 220 -200 0 0 {name=l10 lab=g2}
C {devices/lab_pin.sym} 260 -170 0 0 {name=l11 lab=bb2}
C {devices/lab_pin.sym} 260 -200 0 0 {name=l12 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 360 -200 0 0 {name=MS3P L=0.15 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 -230 0 0 {name=l13 lab=xp}
C {devices/lab_pin.sym} 340 -200 0 0 {name=l14 lab=g3}
C {devices/lab_pin.sym} 380 -170 0 0 {name=l15 lab=bb3}
C {devices/lab_pin.sym} 380 -200 0 0 {name=l16 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 -60 0 0 {name=MS0N L=0.15 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -90 0 0 {name=l17 lab=xn}
C {devices/lab_pin.sym} -20 -60 0 0 {name=l18 lab=g0}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l19 lab=bb2}
C {devices/lab_pin.sym} 20 -60 0 0 {name=l20 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 120 -60 0 0 {name=MS1N L=0.15 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 140 -90 0 0 {name=l21 lab=xn}
C {devices/lab_pin.sym} 100 -60 0 0 {name=l22 lab=g1}
C {devices/lab_pin.sym} 140 -30 0 0 {name=l23 lab=bb3}
C {devices/lab_pin.sym} 140 -60 0 0 {name=l24 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 240 -60 0 0 {name=MS2N L=0.15 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 260 -90 0 0 {name=l25 lab=xn}
C {devices/lab_pin.sym} 220 -60 0 0 {name=l26 lab=g2}
C {devices/lab_pin.sym} 260 -30 0 0 {name=l27 lab=bb0}
C {devices/lab_pin.sym} 260 -60 0 0 {name=l28 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 360 -60 0 0 {name=MS3N L=0.15 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 -90 0 0 {name=l29 lab=xn}
C {devices/lab_pin.sym} 340 -60 0 0 {name=l30 lab=g3}
C {devices/lab_pin.sym} 380 -30 0 0 {name=l31 lab=bb1}
C {devices/lab_pin.sym} 380 -60 0 0 {name=l32 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 250 0 0 {name=MP1_0 L=0.15 W=12 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 220 0 0 {name=l33 lab=vdd}
C {devices/lab_pin.sym} -20 250 0 0 {name=l34 lab=p0}
C {devices/lab_pin.sym} 20 280 0 0 {name=l35 lab=d0}
C {devices/lab_pin.sym} 20 250 0 0 {name=l36 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 390 0 0 {name=MN1_0 L=0.15 W=6 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 360 0 0 {name=l37 lab=d0}
C {devices/lab_pin.sym} -20 390 0 0 {name=l38 lab=p0}
C {devices/lab_pin.sym} 20 420 0 0 {name=l39 lab=vss}
C {devices/lab_pin.sym} 20 390 0 0 {name=l40 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 550 0 0 {name=MP2_0 L=0.15 W=48 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 520 0 0 {name=l41 lab=vdd}
C {devices/lab_pin.sym} -20 550 0 0 {name=l42 lab=d0}
C {devices/lab_pin.sym} 20 580 0 0 {name=l43 lab=g0}
C {devices/lab_pin.sym} 20 550 0 0 {name=l44 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 690 0 0 {name=MN2_0 L=0.15 W=12 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 660 0 0 {name=l45 lab=g0}
C {devices/lab_pin.sym} -20 690 0 0 {name=l46 lab=d0}
C {devices/lab_pin.sym} 20 720 0 0 {name=l47 lab=vss}
C {devices/lab_pin.sym} 20 690 0 0 {name=l48 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 250 0 0 {name=MP1_1 L=0.15 W=12 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 220 0 0 {name=l49 lab=vdd}
C {devices/lab_pin.sym} 180 250 0 0 {name=l50 lab=p1}
C {devices/lab_pin.sym} 220 280 0 0 {name=l51 lab=d1}
C {devices/lab_pin.sym} 220 250 0 0 {name=l52 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 390 0 0 {name=MN1_1 L=0.15 W=6 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 360 0 0 {name=l53 lab=d1}
C {devices/lab_pin.sym} 180 390 0 0 {name=l54 lab=p1}
C {devices/lab_pin.sym} 220 420 0 0 {name=l55 lab=vss}
C {devices/lab_pin.sym} 220 390 0 0 {name=l56 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 550 0 0 {name=MP2_1 L=0.15 W=48 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 520 0 0 {name=l57 lab=vdd}
C {devices/lab_pin.sym} 180 550 0 0 {name=l58 lab=d1}
C {devices/lab_pin.sym} 220 580 0 0 {name=l59 lab=g1}
C {devices/lab_pin.sym} 220 550 0 0 {name=l60 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 690 0 0 {name=MN2_1 L=0.15 W=12 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 660 0 0 {name=l61 lab=g1}
C {devices/lab_pin.sym} 180 690 0 0 {name=l62 lab=d1}
C {devices/lab_pin.sym} 220 720 0 0 {name=l63 lab=vss}
C {devices/lab_pin.sym} 220 690 0 0 {name=l64 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 250 0 0 {name=MP1_2 L=0.15 W=12 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 220 0 0 {name=l65 lab=vdd}
C {devices/lab_pin.sym} 380 250 0 0 {name=l66 lab=p2}
C {devices/lab_pin.sym} 420 280 0 0 {name=l67 lab=d2}
C {devices/lab_pin.sym} 420 250 0 0 {name=l68 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 390 0 0 {name=MN1_2 L=0.15 W=6 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 360 0 0 {name=l69 lab=d2}
C {devices/lab_pin.sym} 380 390 0 0 {name=l70 lab=p2}
C {devices/lab_pin.sym} 420 420 0 0 {name=l71 lab=vss}
C {devices/lab_pin.sym} 420 390 0 0 {name=l72 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 550 0 0 {name=MP2_2 L=0.15 W=48 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 520 0 0 {name=l73 lab=vdd}
C {devices/lab_pin.sym} 380 550 0 0 {name=l74 lab=d2}
C {devices/lab_pin.sym} 420 580 0 0 {name=l75 lab=g2}
C {devices/lab_pin.sym} 420 550 0 0 {name=l76 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 690 0 0 {name=MN2_2 L=0.15 W=12 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 660 0 0 {name=l77 lab=g2}
C {devices/lab_pin.sym} 380 690 0 0 {name=l78 lab=d2}
C {devices/lab_pin.sym} 420 720 0 0 {name=l79 lab=vss}
C {devices/lab_pin.sym} 420 690 0 0 {name=l80 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 250 0 0 {name=MP1_3 L=0.15 W=12 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 220 0 0 {name=l81 lab=vdd}
C {devices/lab_pin.sym} 580 250 0 0 {name=l82 lab=p3}
C {devices/lab_pin.sym} 620 280 0 0 {name=l83 lab=d3}
C {devices/lab_pin.sym} 620 250 0 0 {name=l84 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 390 0 0 {name=MN1_3 L=0.15 W=6 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 360 0 0 {name=l85 lab=d3}
C {devices/lab_pin.sym} 580 390 0 0 {name=l86 lab=p3}
C {devices/lab_pin.sym} 620 420 0 0 {name=l87 lab=vss}
C {devices/lab_pin.sym} 620 390 0 0 {name=l88 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 550 0 0 {name=MP2_3 L=0.15 W=48 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 520 0 0 {name=l89 lab=vdd}
C {devices/lab_pin.sym} 580 550 0 0 {name=l90 lab=d3}
C {devices/lab_pin.sym} 620 580 0 0 {name=l91 lab=g3}
C {devices/lab_pin.sym} 620 550 0 0 {name=l92 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 690 0 0 {name=MN2_3 L=0.15 W=12 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 660 0 0 {name=l93 lab=g3}
C {devices/lab_pin.sym} 580 690 0 0 {name=l94 lab=d3}
C {devices/lab_pin.sym} 620 720 0 0 {name=l95 lab=vss}
C {devices/lab_pin.sym} 620 690 0 0 {name=l96 lab=vss}
