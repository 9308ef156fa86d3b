* LO chain into the quad, switch nodes held near 0 V
xlo lo2p lo2n dly0 dly1 dly2 0 0 0 0 0 p0 p1 p2 p3 vdd 0 lochain
cwp0 p0 0 4f
cwp1 p1 0 4f
cwp2 p2 0 4f
cwp3 p3 0 4f
xq p0 p1 p2 p3 xp xn bb0 bb1 bb2 bb3 vddq 0 quad
rxp xp 0 10
rxn xn 0 10
rbb0 bb0 0 10
rbb1 bb1 0 10
rbb2 bb2 0 10
rbb3 bb3 0 10

* Vth of a switch-sized device at 0.1 uA times W/L
xvth vth vth 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0
ivth 0 vth {0.1u*10/0.15}
