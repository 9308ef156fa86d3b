v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tmb feeds a tree of pass gates that reaches one select, so tm high deselects every path} -40 -380 0 0 0.3 0.3 {}
T {code inverters} -40 -300 0 0 0.3 0.3 {}
T {p 1: feeds every select through three pass gates} 60 -245 0 0 0.2 0.2 {}
T {n 0.42: static} 60 -105 0 0 0.2 0.2 {}
T {0.42: static} 60 35 0 0 0.2 0.2 {}
T {0.42: static} 60 175 0 0 0.2 0.2 {}
T {0.42: static} 60 315 0 0 0.2 0.2 {}
T {0.42: static} 60 455 0 0 0.2 0.2 {}
T {0.42: static} 60 595 0 0 0.2 0.2 {}
T {0.42: static} 60 735 0 0 0.2 0.2 {}
T {split by dly2} 660 -300 0 0 0.3 0.3 {}
T {0.42 pass gates and pull-downs: static, every branch is driven} 760 -245 0 0 0.2 0.2 {}
T {split by dly1, codes 0 to 3} 1360 -300 0 0 0.3 0.3 {}
T {0.42: as dly2} 1460 -245 0 0 0.2 0.2 {}
T {split by dly0} 2060 -300 0 0 0.3 0.3 {}
T {0.42: as dly2} 2160 -245 0 0 0.2 0.2 {}
T {codes 4 to 7: zero10 is dly1 and dly0 both low, so 6 and 7 read as 5} 2760 -300 0 0 0.3 0.3 {}
T {0.42: static} 2860 -245 0 0 0.2 0.2 {}
T {0.42: static} 2860 -105 0 0 0.2 0.2 {}
T {p 1: two in series} 2860 35 0 0 0.2 0.2 {}
T {p 1: two in series} 2860 175 0 0 0.2 0.2 {}
T {0.42: static} 2860 315 0 0 0.2 0.2 {}
T {0.42: static} 2860 455 0 0 0.2 0.2 {}
T {0.42: as dly2} 2860 595 0 0 0.2 0.2 {}
C {devices/ipin.sym} -400 -200 0 0 {name=p1 lab=dly0}
C {devices/ipin.sym} -400 -160 0 0 {name=p2 lab=dly1}
C {devices/ipin.sym} -400 -120 0 0 {name=p3 lab=dly2}
C {devices/ipin.sym} -400 -80 0 0 {name=p4 lab=tm}
C {devices/opin.sym} -400 -40 0 0 {name=p5 lab=sel0}
C {devices/opin.sym} -400 0 0 0 {name=p6 lab=sel1}
C {devices/opin.sym} -400 40 0 0 {name=p7 lab=sel2}
C {devices/opin.sym} -400 80 0 0 {name=p8 lab=sel3}
C {devices/opin.sym} -400 120 0 0 {name=p9 lab=sel4}
C {devices/opin.sym} -400 160 0 0 {name=p10 lab=sel5}
C {devices/opin.sym} -400 200 0 0 {name=p11 lab=tmb}
C {devices/iopin.sym} -400 240 0 0 {name=p12 lab=vdd}
C {devices/iopin.sym} -400 280 0 0 {name=p13 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=MPT L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -230 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l2 lab=tm}
C {devices/lab_pin.sym} 20 -170 0 0 {name=l3 lab=tmb}
C {devices/lab_pin.sym} 20 -200 0 0 {name=l4 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 -60 0 0 {name=MNT L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -90 0 0 {name=l5 lab=tmb}
C {devices/lab_pin.sym} -20 -60 0 0 {name=l6 lab=tm}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 20 -60 0 0 {name=l8 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 80 0 0 {name=MPB2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 50 0 0 {name=l9 lab=vdd}
C {devices/lab_pin.sym} -20 80 0 0 {name=l10 lab=dly2}
C {devices/lab_pin.sym} 20 110 0 0 {name=l11 lab=d2b}
C {devices/lab_pin.sym} 20 80 0 0 {name=l12 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 220 0 0 {name=MNB2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 190 0 0 {name=l13 lab=d2b}
C {devices/lab_pin.sym} -20 220 0 0 {name=l14 lab=dly2}
C {devices/lab_pin.sym} 20 250 0 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 20 220 0 0 {name=l16 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 360 0 0 {name=MPB1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 330 0 0 {name=l17 lab=vdd}
C {devices/lab_pin.sym} -20 360 0 0 {name=l18 lab=dly1}
C {devices/lab_pin.sym} 20 390 0 0 {name=l19 lab=d1b}
C {devices/lab_pin.sym} 20 360 0 0 {name=l20 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 500 0 0 {name=MNB1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 470 0 0 {name=l21 lab=d1b}
C {devices/lab_pin.sym} -20 500 0 0 {name=l22 lab=dly1}
C {devices/lab_pin.sym} 20 530 0 0 {name=l23 lab=vss}
C {devices/lab_pin.sym} 20 500 0 0 {name=l24 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 640 0 0 {name=MPB0 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 610 0 0 {name=l25 lab=vdd}
C {devices/lab_pin.sym} -20 640 0 0 {name=l26 lab=dly0}
C {devices/lab_pin.sym} 20 670 0 0 {name=l27 lab=d0b}
C {devices/lab_pin.sym} 20 640 0 0 {name=l28 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 780 0 0 {name=MNB0 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 750 0 0 {name=l29 lab=d0b}
C {devices/lab_pin.sym} -20 780 0 0 {name=l30 lab=dly0}
C {devices/lab_pin.sym} 20 810 0 0 {name=l31 lab=vss}
C {devices/lab_pin.sym} 20 780 0 0 {name=l32 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 700 -200 0 0 {name=MNLO L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 -230 0 0 {name=l33 lab=tmb}
C {devices/lab_pin.sym} 680 -200 0 0 {name=l34 lab=d2b}
C {devices/lab_pin.sym} 720 -170 0 0 {name=l35 lab=codes03}
C {devices/lab_pin.sym} 720 -200 0 0 {name=l36 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 700 -60 0 0 {name=MPLO L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 -90 0 0 {name=l37 lab=tmb}
C {devices/lab_pin.sym} 680 -60 0 0 {name=l38 lab=dly2}
C {devices/lab_pin.sym} 720 -30 0 0 {name=l39 lab=codes03}
C {devices/lab_pin.sym} 720 -60 0 0 {name=l40 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 700 80 0 0 {name=MNLOD L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 50 0 0 {name=l41 lab=codes03}
C {devices/lab_pin.sym} 680 80 0 0 {name=l42 lab=dly2}
C {devices/lab_pin.sym} 720 110 0 0 {name=l43 lab=vss}
C {devices/lab_pin.sym} 720 80 0 0 {name=l44 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 700 220 0 0 {name=MNHI L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 190 0 0 {name=l45 lab=tmb}
C {devices/lab_pin.sym} 680 220 0 0 {name=l46 lab=dly2}
C {devices/lab_pin.sym} 720 250 0 0 {name=l47 lab=codes47}
C {devices/lab_pin.sym} 720 220 0 0 {name=l48 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 700 360 0 0 {name=MPHI L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 330 0 0 {name=l49 lab=tmb}
C {devices/lab_pin.sym} 680 360 0 0 {name=l50 lab=d2b}
C {devices/lab_pin.sym} 720 390 0 0 {name=l51 lab=codes47}
C {devices/lab_pin.sym} 720 360 0 0 {name=l52 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 700 500 0 0 {name=MNHID L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 470 0 0 {name=l53 lab=codes47}
C {devices/lab_pin.sym} 680 500 0 0 {name=l54 lab=d2b}
C {devices/lab_pin.sym} 720 530 0 0 {name=l55 lab=vss}
C {devices/lab_pin.sym} 720 500 0 0 {name=l56 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -200 0 0 {name=MNLO0 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -230 0 0 {name=l57 lab=codes03}
C {devices/lab_pin.sym} 1380 -200 0 0 {name=l58 lab=d1b}
C {devices/lab_pin.sym} 1420 -170 0 0 {name=l59 lab=codes01}
C {devices/lab_pin.sym} 1420 -200 0 0 {name=l60 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -60 0 0 {name=MPLO0 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -90 0 0 {name=l61 lab=codes03}
C {devices/lab_pin.sym} 1380 -60 0 0 {name=l62 lab=dly1}
C {devices/lab_pin.sym} 1420 -30 0 0 {name=l63 lab=codes01}
C {devices/lab_pin.sym} 1420 -60 0 0 {name=l64 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1400 80 0 0 {name=MNLO0D L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 50 0 0 {name=l65 lab=codes01}
C {devices/lab_pin.sym} 1380 80 0 0 {name=l66 lab=dly1}
C {devices/lab_pin.sym} 1420 110 0 0 {name=l67 lab=vss}
C {devices/lab_pin.sym} 1420 80 0 0 {name=l68 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1400 220 0 0 {name=MNLO1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 190 0 0 {name=l69 lab=codes03}
C {devices/lab_pin.sym} 1380 220 0 0 {name=l70 lab=dly1}
C {devices/lab_pin.sym} 1420 250 0 0 {name=l71 lab=codes23}
C {devices/lab_pin.sym} 1420 220 0 0 {name=l72 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1400 360 0 0 {name=MPLO1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 330 0 0 {name=l73 lab=codes03}
C {devices/lab_pin.sym} 1380 360 0 0 {name=l74 lab=d1b}
C {devices/lab_pin.sym} 1420 390 0 0 {name=l75 lab=codes23}
C {devices/lab_pin.sym} 1420 360 0 0 {name=l76 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1400 500 0 0 {name=MNLO1D L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 470 0 0 {name=l77 lab=codes23}
C {devices/lab_pin.sym} 1380 500 0 0 {name=l78 lab=d1b}
C {devices/lab_pin.sym} 1420 530 0 0 {name=l79 lab=vss}
C {devices/lab_pin.sym} 1420 500 0 0 {name=l80 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2100 -200 0 0 {name=MNSEL0 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 -230 0 0 {name=l81 lab=codes01}
C {devices/lab_pin.sym} 2080 -200 0 0 {name=l82 lab=d0b}
C {devices/lab_pin.sym} 2120 -170 0 0 {name=l83 lab=sel0}
C {devices/lab_pin.sym} 2120 -200 0 0 {name=l84 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -60 0 0 {name=MPSEL0 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 -90 0 0 {name=l85 lab=codes01}
C {devices/lab_pin.sym} 2080 -60 0 0 {name=l86 lab=dly0}
C {devices/lab_pin.sym} 2120 -30 0 0 {name=l87 lab=sel0}
C {devices/lab_pin.sym} 2120 -60 0 0 {name=l88 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2100 80 0 0 {name=MNSEL0D L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 50 0 0 {name=l89 lab=sel0}
C {devices/lab_pin.sym} 2080 80 0 0 {name=l90 lab=dly0}
C {devices/lab_pin.sym} 2120 110 0 0 {name=l91 lab=vss}
C {devices/lab_pin.sym} 2120 80 0 0 {name=l92 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2100 220 0 0 {name=MNSEL1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 190 0 0 {name=l93 lab=codes01}
C {devices/lab_pin.sym} 2080 220 0 0 {name=l94 lab=dly0}
C {devices/lab_pin.sym} 2120 250 0 0 {name=l95 lab=sel1}
C {devices/lab_pin.sym} 2120 220 0 0 {name=l96 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2100 360 0 0 {name=MPSEL1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 330 0 0 {name=l97 lab=codes01}
C {devices/lab_pin.sym} 2080 360 0 0 {name=l98 lab=d0b}
C {devices/lab_pin.sym} 2120 390 0 0 {name=l99 lab=sel1}
C {devices/lab_pin.sym} 2120 360 0 0 {name=l100 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2100 500 0 0 {name=MNSEL1D L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 470 0 0 {name=l101 lab=sel1}
C {devices/lab_pin.sym} 2080 500 0 0 {name=l102 lab=d0b}
C {devices/lab_pin.sym} 2120 530 0 0 {name=l103 lab=vss}
C {devices/lab_pin.sym} 2120 500 0 0 {name=l104 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2100 640 0 0 {name=MNSEL2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 610 0 0 {name=l105 lab=codes23}
C {devices/lab_pin.sym} 2080 640 0 0 {name=l106 lab=d0b}
C {devices/lab_pin.sym} 2120 670 0 0 {name=l107 lab=sel2}
C {devices/lab_pin.sym} 2120 640 0 0 {name=l108 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2100 780 0 0 {name=MPSEL2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 750 0 0 {name=l109 lab=codes23}
C {devices/lab_pin.sym} 2080 780 0 0 {name=l110 lab=dly0}
C {devices/lab_pin.sym} 2120 810 0 0 {name=l111 lab=sel2}
C {devices/lab_pin.sym} 2120 780 0 0 {name=l112 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2100 920 0 0 {name=MNSEL2D L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 890 0 0 {name=l113 lab=sel2}
C {devices/lab_pin.sym} 2080 920 0 0 {name=l114 lab=dly0}
C {devices/lab_pin.sym} 2120 950 0 0 {name=l115 lab=vss}
C {devices/lab_pin.sym} 2120 920 0 0 {name=l116 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1060 0 0 {name=MNSEL3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 1030 0 0 {name=l117 lab=codes23}
C {devices/lab_pin.sym} 2080 1060 0 0 {name=l118 lab=dly0}
C {devices/lab_pin.sym} 2120 1090 0 0 {name=l119 lab=sel3}
C {devices/lab_pin.sym} 2120 1060 0 0 {name=l120 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2100 1200 0 0 {name=MPSEL3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 1170 0 0 {name=l121 lab=codes23}
C {devices/lab_pin.sym} 2080 1200 0 0 {name=l122 lab=d0b}
C {devices/lab_pin.sym} 2120 1230 0 0 {name=l123 lab=sel3}
C {devices/lab_pin.sym} 2120 1200 0 0 {name=l124 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1340 0 0 {name=MNSEL3D L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 1310 0 0 {name=l125 lab=sel3}
C {devices/lab_pin.sym} 2080 1340 0 0 {name=l126 lab=d0b}
C {devices/lab_pin.sym} 2120 1370 0 0 {name=l127 lab=vss}
C {devices/lab_pin.sym} 2120 1340 0 0 {name=l128 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2800 -200 0 0 {name=MNOR0 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 -230 0 0 {name=l129 lab=zero10}
C {devices/lab_pin.sym} 2780 -200 0 0 {name=l130 lab=dly1}
C {devices/lab_pin.sym} 2820 -170 0 0 {name=l131 lab=vss}
C {devices/lab_pin.sym} 2820 -200 0 0 {name=l132 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2800 -60 0 0 {name=MNOR1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 -90 0 0 {name=l133 lab=zero10}
C {devices/lab_pin.sym} 2780 -60 0 0 {name=l134 lab=dly0}
C {devices/lab_pin.sym} 2820 -30 0 0 {name=l135 lab=vss}
C {devices/lab_pin.sym} 2820 -60 0 0 {name=l136 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2800 80 0 0 {name=MPOR0 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 50 0 0 {name=l137 lab=vdd}
C {devices/lab_pin.sym} 2780 80 0 0 {name=l138 lab=dly0}
C {devices/lab_pin.sym} 2820 110 0 0 {name=l139 lab=nors}
C {devices/lab_pin.sym} 2820 80 0 0 {name=l140 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2800 220 0 0 {name=MPOR1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 190 0 0 {name=l141 lab=nors}
C {devices/lab_pin.sym} 2780 220 0 0 {name=l142 lab=dly1}
C {devices/lab_pin.sym} 2820 250 0 0 {name=l143 lab=zero10}
C {devices/lab_pin.sym} 2820 220 0 0 {name=l144 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2800 360 0 0 {name=MPHIGH L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 330 0 0 {name=l145 lab=vdd}
C {devices/lab_pin.sym} 2780 360 0 0 {name=l146 lab=zero10}
C {devices/lab_pin.sym} 2820 390 0 0 {name=l147 lab=nonzero10}
C {devices/lab_pin.sym} 2820 360 0 0 {name=l148 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2800 500 0 0 {name=MNHIGH L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 470 0 0 {name=l149 lab=nonzero10}
C {devices/lab_pin.sym} 2780 500 0 0 {name=l150 lab=zero10}
C {devices/lab_pin.sym} 2820 530 0 0 {name=l151 lab=vss}
C {devices/lab_pin.sym} 2820 500 0 0 {name=l152 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2800 640 0 0 {name=MNSEL4 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 610 0 0 {name=l153 lab=codes47}
C {devices/lab_pin.sym} 2780 640 0 0 {name=l154 lab=zero10}
C {devices/lab_pin.sym} 2820 670 0 0 {name=l155 lab=sel4}
C {devices/lab_pin.sym} 2820 640 0 0 {name=l156 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2800 780 0 0 {name=MPSEL4 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 750 0 0 {name=l157 lab=codes47}
C {devices/lab_pin.sym} 2780 780 0 0 {name=l158 lab=nonzero10}
C {devices/lab_pin.sym} 2820 810 0 0 {name=l159 lab=sel4}
C {devices/lab_pin.sym} 2820 780 0 0 {name=l160 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2800 920 0 0 {name=MNSEL4D L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 890 0 0 {name=l161 lab=sel4}
C {devices/lab_pin.sym} 2780 920 0 0 {name=l162 lab=nonzero10}
C {devices/lab_pin.sym} 2820 950 0 0 {name=l163 lab=vss}
C {devices/lab_pin.sym} 2820 920 0 0 {name=l164 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2800 1060 0 0 {name=MNSEL5 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 1030 0 0 {name=l165 lab=codes47}
C {devices/lab_pin.sym} 2780 1060 0 0 {name=l166 lab=nonzero10}
C {devices/lab_pin.sym} 2820 1090 0 0 {name=l167 lab=sel5}
C {devices/lab_pin.sym} 2820 1060 0 0 {name=l168 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2800 1200 0 0 {name=MPSEL5 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 1170 0 0 {name=l169 lab=codes47}
C {devices/lab_pin.sym} 2780 1200 0 0 {name=l170 lab=zero10}
C {devices/lab_pin.sym} 2820 1230 0 0 {name=l171 lab=sel5}
C {devices/lab_pin.sym} 2820 1200 0 0 {name=l172 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2800 1340 0 0 {name=MNSEL5D L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 1310 0 0 {name=l173 lab=sel5}
C {devices/lab_pin.sym} 2780 1340 0 0 {name=l174 lab=zero10}
C {devices/lab_pin.sym} 2820 1370 0 0 {name=l175 lab=vss}
C {devices/lab_pin.sym} 2820 1340 0 0 {name=l176 lab=vss}
