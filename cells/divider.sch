v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {master latch, open while ckr is low} -40 -300 0 0 0.3 0.3 {}
T {n 1: input gate, sets D with the forward inverter} 60 -245 0 0 0.2 0.2 {}
T {p 2: twice the nfet, a symmetric gate} 60 -105 0 0 0.2 0.2 {}
T {p 2: equal rise and fall} 60 35 0 0 0.2 0.2 {}
T {n 1: forward inverter, D about 133 ps at tt} 60 175 0 0 0.2 0.2 {}
T {0.42: minimum keeper} 60 315 0 0 0.2 0.2 {}
T {0.42: minimum keeper} 60 455 0 0 0.2 0.2 {}
T {0.42: keeper gate, holds m while ckr is high} 60 595 0 0 0.2 0.2 {}
T {0.42: keeper gate} 60 735 0 0 0.2 0.2 {}
T {slave latch, open while ckr is high} 660 -300 0 0 0.3 0.3 {}
T {n 1: as the master} 760 -245 0 0 0.2 0.2 {}
T {p 2: as the master} 760 -105 0 0 0.2 0.2 {}
T {p 2: as the master} 760 35 0 0 0.2 0.2 {}
T {n 1: as the master} 760 175 0 0 0.2 0.2 {}
T {0.42: minimum keeper} 760 315 0 0 0.2 0.2 {}
T {0.42: minimum keeper} 760 455 0 0 0.2 0.2 {}
T {0.42: keeper gate, holds s while ckr is low} 760 595 0 0 0.2 0.2 {}
T {0.42: keeper gate} 760 735 0 0 0.2 0.2 {}
T {feedback and i buffers} 1360 -300 0 0 0.3 0.3 {}
T {p 1.2: equal rise and fall} 1460 -245 0 0 0.2 0.2 {}
T {n 0.6: its own inverter drives the master input, so the master is not fed from a keeper} 1460 -105 0 0 0.2 0.2 {}
T {p 2: equal rise and fall} 1460 35 0 0 0.2 0.2 {}
T {n 1: one NAND3 input and wire} 1460 175 0 0 0.2 0.2 {}
T {p 2: as i} 1460 315 0 0 0.2 0.2 {}
T {n 1: as i} 1460 455 0 0 0.2 0.2 {}
T {q buffers, loaded as i} 2060 -300 0 0 0.3 0.3 {}
T {p 2: as i} 2160 -245 0 0 0.2 0.2 {}
T {n 1: as i} 2160 -105 0 0 0.2 0.2 {}
T {p 2: as i} 2160 35 0 0 0.2 0.2 {}
T {n 1: as i} 2160 175 0 0 0.2 0.2 {}
C {devices/ipin.sym} -400 -200 0 0 {name=p1 lab=ckr}
C {devices/ipin.sym} -400 -160 0 0 {name=p2 lab=ckbr}
C {devices/opin.sym} -400 -120 0 0 {name=p3 lab=i}
C {devices/opin.sym} -400 -80 0 0 {name=p4 lab=ib}
C {devices/opin.sym} -400 -40 0 0 {name=p5 lab=q}
C {devices/opin.sym} -400 0 0 0 {name=p6 lab=qb}
C {devices/iopin.sym} -400 40 0 0 {name=p7 lab=vdd}
C {devices/iopin.sym} -400 80 0 0 {name=p8 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 -200 0 0 {name=MNTM L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -230 0 0 {name=l1 lab=f}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l2 lab=ckl}
C {devices/lab_pin.sym} 20 -170 0 0 {name=l3 lab=m}
C {devices/lab_pin.sym} 20 -200 0 0 {name=l4 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 -60 0 0 {name=MPTM L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -90 0 0 {name=l5 lab=f}
C {devices/lab_pin.sym} -20 -60 0 0 {name=l6 lab=ckr}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l7 lab=m}
C {devices/lab_pin.sym} 20 -60 0 0 {name=l8 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 80 0 0 {name=MPFM L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 50 0 0 {name=l9 lab=vdd}
C {devices/lab_pin.sym} -20 80 0 0 {name=l10 lab=m}
C {devices/lab_pin.sym} 20 110 0 0 {name=l11 lab=mb}
C {devices/lab_pin.sym} 20 80 0 0 {name=l12 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 220 0 0 {name=MNFM L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 190 0 0 {name=l13 lab=mb}
C {devices/lab_pin.sym} -20 220 0 0 {name=l14 lab=m}
C {devices/lab_pin.sym} 20 250 0 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 20 220 0 0 {name=l16 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 360 0 0 {name=MPKM L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 330 0 0 {name=l17 lab=vdd}
C {devices/lab_pin.sym} -20 360 0 0 {name=l18 lab=mb}
C {devices/lab_pin.sym} 20 390 0 0 {name=l19 lab=mk}
C {devices/lab_pin.sym} 20 360 0 0 {name=l20 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 500 0 0 {name=MNKM L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 470 0 0 {name=l21 lab=mk}
C {devices/lab_pin.sym} -20 500 0 0 {name=l22 lab=mb}
C {devices/lab_pin.sym} 20 530 0 0 {name=l23 lab=vss}
C {devices/lab_pin.sym} 20 500 0 0 {name=l24 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 640 0 0 {name=MNTKM L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 610 0 0 {name=l25 lab=mk}
C {devices/lab_pin.sym} -20 640 0 0 {name=l26 lab=ckr}
C {devices/lab_pin.sym} 20 670 0 0 {name=l27 lab=m}
C {devices/lab_pin.sym} 20 640 0 0 {name=l28 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 780 0 0 {name=MPTKM L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 750 0 0 {name=l29 lab=mk}
C {devices/lab_pin.sym} -20 780 0 0 {name=l30 lab=ckl}
C {devices/lab_pin.sym} 20 810 0 0 {name=l31 lab=m}
C {devices/lab_pin.sym} 20 780 0 0 {name=l32 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 700 -200 0 0 {name=MNTS L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 -230 0 0 {name=l33 lab=mb}
C {devices/lab_pin.sym} 680 -200 0 0 {name=l34 lab=ckr}
C {devices/lab_pin.sym} 720 -170 0 0 {name=l35 lab=s}
C {devices/lab_pin.sym} 720 -200 0 0 {name=l36 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 700 -60 0 0 {name=MPTS L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 -90 0 0 {name=l37 lab=mb}
C {devices/lab_pin.sym} 680 -60 0 0 {name=l38 lab=ckl}
C {devices/lab_pin.sym} 720 -30 0 0 {name=l39 lab=s}
C {devices/lab_pin.sym} 720 -60 0 0 {name=l40 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 700 80 0 0 {name=MPFS L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 50 0 0 {name=l41 lab=vdd}
C {devices/lab_pin.sym} 680 80 0 0 {name=l42 lab=s}
C {devices/lab_pin.sym} 720 110 0 0 {name=l43 lab=sb}
C {devices/lab_pin.sym} 720 80 0 0 {name=l44 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 700 220 0 0 {name=MNFS L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 190 0 0 {name=l45 lab=sb}
C {devices/lab_pin.sym} 680 220 0 0 {name=l46 lab=s}
C {devices/lab_pin.sym} 720 250 0 0 {name=l47 lab=vss}
C {devices/lab_pin.sym} 720 220 0 0 {name=l48 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 700 360 0 0 {name=MPKS L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 330 0 0 {name=l49 lab=vdd}
C {devices/lab_pin.sym} 680 360 0 0 {name=l50 lab=sb}
C {devices/lab_pin.sym} 720 390 0 0 {name=l51 lab=sk}
C {devices/lab_pin.sym} 720 360 0 0 {name=l52 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 700 500 0 0 {name=MNKS L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 470 0 0 {name=l53 lab=sk}
C {devices/lab_pin.sym} 680 500 0 0 {name=l54 lab=sb}
C {devices/lab_pin.sym} 720 530 0 0 {name=l55 lab=vss}
C {devices/lab_pin.sym} 720 500 0 0 {name=l56 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 700 640 0 0 {name=MNTKS L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 610 0 0 {name=l57 lab=sk}
C {devices/lab_pin.sym} 680 640 0 0 {name=l58 lab=ckl}
C {devices/lab_pin.sym} 720 670 0 0 {name=l59 lab=s}
C {devices/lab_pin.sym} 720 640 0 0 {name=l60 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 700 780 0 0 {name=MPTKS L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 750 0 0 {name=l61 lab=sk}
C {devices/lab_pin.sym} 680 780 0 0 {name=l62 lab=ckr}
C {devices/lab_pin.sym} 720 810 0 0 {name=l63 lab=s}
C {devices/lab_pin.sym} 720 780 0 0 {name=l64 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -200 0 0 {name=MPFB L=0.15 W=1.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -230 0 0 {name=l65 lab=vdd}
C {devices/lab_pin.sym} 1380 -200 0 0 {name=l66 lab=sb}
C {devices/lab_pin.sym} 1420 -170 0 0 {name=l67 lab=f}
C {devices/lab_pin.sym} 1420 -200 0 0 {name=l68 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -60 0 0 {name=MNFB L=0.15 W=0.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -90 0 0 {name=l69 lab=f}
C {devices/lab_pin.sym} 1380 -60 0 0 {name=l70 lab=sb}
C {devices/lab_pin.sym} 1420 -30 0 0 {name=l71 lab=vss}
C {devices/lab_pin.sym} 1420 -60 0 0 {name=l72 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1400 80 0 0 {name=MPOI L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 50 0 0 {name=l73 lab=vdd}
C {devices/lab_pin.sym} 1380 80 0 0 {name=l74 lab=sb}
C {devices/lab_pin.sym} 1420 110 0 0 {name=l75 lab=i}
C {devices/lab_pin.sym} 1420 80 0 0 {name=l76 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1400 220 0 0 {name=MNOI L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 190 0 0 {name=l77 lab=i}
C {devices/lab_pin.sym} 1380 220 0 0 {name=l78 lab=sb}
C {devices/lab_pin.sym} 1420 250 0 0 {name=l79 lab=vss}
C {devices/lab_pin.sym} 1420 220 0 0 {name=l80 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1400 360 0 0 {name=MPOIB L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 330 0 0 {name=l81 lab=vdd}
C {devices/lab_pin.sym} 1380 360 0 0 {name=l82 lab=s}
C {devices/lab_pin.sym} 1420 390 0 0 {name=l83 lab=ib}
C {devices/lab_pin.sym} 1420 360 0 0 {name=l84 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1400 500 0 0 {name=MNOIB L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 470 0 0 {name=l85 lab=ib}
C {devices/lab_pin.sym} 1380 500 0 0 {name=l86 lab=s}
C {devices/lab_pin.sym} 1420 530 0 0 {name=l87 lab=vss}
C {devices/lab_pin.sym} 1420 500 0 0 {name=l88 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -200 0 0 {name=MPOQ L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 -230 0 0 {name=l89 lab=vdd}
C {devices/lab_pin.sym} 2080 -200 0 0 {name=l90 lab=mb}
C {devices/lab_pin.sym} 2120 -170 0 0 {name=l91 lab=q}
C {devices/lab_pin.sym} 2120 -200 0 0 {name=l92 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2100 -60 0 0 {name=MNOQ L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 -90 0 0 {name=l93 lab=q}
C {devices/lab_pin.sym} 2080 -60 0 0 {name=l94 lab=mb}
C {devices/lab_pin.sym} 2120 -30 0 0 {name=l95 lab=vss}
C {devices/lab_pin.sym} 2120 -60 0 0 {name=l96 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2100 80 0 0 {name=MPOQB L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 50 0 0 {name=l97 lab=vdd}
C {devices/lab_pin.sym} 2080 80 0 0 {name=l98 lab=m}
C {devices/lab_pin.sym} 2120 110 0 0 {name=l99 lab=qb}
C {devices/lab_pin.sym} 2120 80 0 0 {name=l100 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2100 220 0 0 {name=MNOQB L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 190 0 0 {name=l101 lab=qb}
C {devices/lab_pin.sym} 2080 220 0 0 {name=l102 lab=m}
C {devices/lab_pin.sym} 2120 250 0 0 {name=l103 lab=vss}
C {devices/lab_pin.sym} 2120 220 0 0 {name=l104 lab=vss}
T {local clock complement} 2760 -300 0 0 0.3 0.3 {}
T {The latches run from ckr and its own complement ckl, so that they are never open together.} 2860 -245 0 0 0.2 0.2 {}
T {With ckr and ckbr both they ring when the LO stops and ck equals ckb. n 1 p 2 as the buffers} 2860 -225 0 0 0.2 0.2 {}
T {ckbr drives the same inverter as a dummy, so ckr and ckbr stay loaded alike} 2860 115 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 -160 0 0 {name=MPL L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 -190 0 0 {name=l201 lab=vdd}
C {devices/lab_pin.sym} 2780 -160 0 0 {name=l202 lab=ckr}
C {devices/lab_pin.sym} 2820 -130 0 0 {name=l203 lab=ckl}
C {devices/lab_pin.sym} 2820 -160 0 0 {name=l204 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2800 -20 0 0 {name=MNL L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 -50 0 0 {name=l205 lab=ckl}
C {devices/lab_pin.sym} 2780 -20 0 0 {name=l206 lab=ckr}
C {devices/lab_pin.sym} 2820 10 0 0 {name=l207 lab=vss}
C {devices/lab_pin.sym} 2820 -20 0 0 {name=l208 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2800 200 0 0 {name=MPLD L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 170 0 0 {name=l209 lab=vdd}
C {devices/lab_pin.sym} 2780 200 0 0 {name=l210 lab=ckbr}
C {devices/lab_pin.sym} 2820 230 0 0 {name=l211 lab=ckld}
C {devices/lab_pin.sym} 2820 200 0 0 {name=l212 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2800 340 0 0 {name=MNLD L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 310 0 0 {name=l213 lab=ckld}
C {devices/lab_pin.sym} 2780 340 0 0 {name=l214 lab=ckbr}
C {devices/lab_pin.sym} 2820 370 0 0 {name=l215 lab=vss}
C {devices/lab_pin.sym} 2820 340 0 0 {name=l216 lab=vss}
