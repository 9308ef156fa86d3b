* load quad, the next stage's mixer, on the IP's AC-coupled outputs
* Eight switches of the IP's own size, whose gates copy the IP's switch gates, so that the two
* quads stay in step at every corner. The mixer's drivers and wiring belong to the next stage.
bload0 lg0 0 v=v(xdut.xquad.g0)
bload1 lg1 0 v=v(xdut.xquad.g1)
bload2 lg2 0 v=v(xdut.xquad.g2)
bload3 lg3 0 v=v(xdut.xquad.g3)
ccp outp lxp 20p
ccn outn lxn 20p
rlxp lxp 0 50k
rlxn lxn 0 50k
xload0p lxp lg0 lb0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0
xload0n lxn lg0 lb2 0 sky130_fd_pr__nfet_01v8 L=0.15 W=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0
xload1p lxp lg1 lb1 0 sky130_fd_pr__nfet_01v8 L=0.15 W=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0
xload1n lxn lg1 lb3 0 sky130_fd_pr__nfet_01v8 L=0.15 W=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0
xload2p lxp lg2 lb2 0 sky130_fd_pr__nfet_01v8 L=0.15 W=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0
xload2n lxn lg2 lb0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0
xload3p lxp lg3 lb3 0 sky130_fd_pr__nfet_01v8 L=0.15 W=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0
xload3n lxn lg3 lb1 0 sky130_fd_pr__nfet_01v8 L=0.15 W=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0
rbb02 lb0 lb2 2k
rbb13 lb1 lb3 2k
