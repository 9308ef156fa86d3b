v {xschem version=3.4.4 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
spice_sym_def="tcleval(.include [file dirname [abs_sym_path ketnpathfilter.sym]]/../build/ip/ketnpathfilter.spice)"
}
V {}
S {}
E {}
P 4 5 -120 -240 120 -240 120 280 -120 280 -120 -240 {}
L 4 -160 -200 -120 -200 {}
L 4 -160 -180 -120 -180 {}
L 4 120 -200 160 -200 {}
L 4 120 -180 160 -180 {}
L 4 -160 -140 -120 -140 {}
L 4 -160 -120 -120 -120 {}
L 4 -160 -80 -120 -80 {}
L 4 -160 -60 -120 -60 {}
L 4 -160 -40 -120 -40 {}
L 4 -160 0 -120 0 {}
L 4 -160 20 -120 20 {}
L 4 -160 40 -120 40 {}
L 4 -160 60 -120 60 {}
L 4 -160 80 -120 80 {}
L 4 -160 120 -120 120 {}
L 4 -160 140 -120 140 {}
L 4 -160 180 -120 180 {}
L 4 -160 200 -120 200 {}
L 4 -160 220 -120 220 {}
L 4 -160 240 -120 240 {}
L 4 120 -80 160 -80 {}
L 4 120 -60 160 -60 {}
L 4 120 -40 160 -40 {}
L 4 120 -20 160 -20 {}
L 4 0 -280 0 -240 {}
L 4 0 280 0 320 {}
B 5 -162.5 -202.5 -157.5 -197.5 {name=rfp dir=inout}
B 5 -162.5 -182.5 -157.5 -177.5 {name=rfn dir=inout}
B 5 157.5 -202.5 162.5 -197.5 {name=outp dir=out}
B 5 157.5 -182.5 162.5 -177.5 {name=outn dir=out}
B 5 -162.5 -142.5 -157.5 -137.5 {name=lo2p dir=in}
B 5 -162.5 -122.5 -157.5 -117.5 {name=lo2n dir=in}
B 5 -162.5 -82.5 -157.5 -77.5 {name=dly0 dir=in}
B 5 -162.5 -62.5 -157.5 -57.5 {name=dly1 dir=in}
B 5 -162.5 -42.5 -157.5 -37.5 {name=dly2 dir=in}
B 5 -162.5 -2.5 -157.5 2.5 {name=tm dir=in}
B 5 -162.5 17.5 -157.5 22.5 {name=hold0 dir=in}
B 5 -162.5 37.5 -157.5 42.5 {name=hold1 dir=in}
B 5 -162.5 57.5 -157.5 62.5 {name=hold2 dir=in}
B 5 -162.5 77.5 -157.5 82.5 {name=hold3 dir=in}
B 5 -162.5 117.5 -157.5 122.5 {name=rsel0 dir=in}
B 5 -162.5 137.5 -157.5 142.5 {name=rsel1 dir=in}
B 5 -162.5 177.5 -157.5 182.5 {name=bsel0 dir=in}
B 5 -162.5 197.5 -157.5 202.5 {name=bsel1 dir=in}
B 5 -162.5 217.5 -157.5 222.5 {name=bsel2 dir=in}
B 5 -162.5 237.5 -157.5 242.5 {name=bsel3 dir=in}
B 5 157.5 -82.5 162.5 -77.5 {name=fa dir=inout}
B 5 157.5 -62.5 162.5 -57.5 {name=sa dir=inout}
B 5 157.5 -42.5 162.5 -37.5 {name=fb dir=inout}
B 5 157.5 -22.5 162.5 -17.5 {name=sb dir=inout}
B 5 -2.5 -282.5 2.5 -277.5 {name=vdd dir=inout}
B 5 -2.5 317.5 2.5 322.5 {name=vss dir=inout}
T {rfp} -115 -206 0 0 0.2 0.2 {}
T {rfn} -115 -186 0 0 0.2 0.2 {}
T {outp} 115 -206 0 1 0.2 0.2 {}
T {outn} 115 -186 0 1 0.2 0.2 {}
T {lo2p} -115 -146 0 0 0.2 0.2 {}
T {lo2n} -115 -126 0 0 0.2 0.2 {}
T {dly0} -115 -86 0 0 0.2 0.2 {}
T {dly1} -115 -66 0 0 0.2 0.2 {}
T {dly2} -115 -46 0 0 0.2 0.2 {}
T {tm} -115 -6 0 0 0.2 0.2 {}
T {hold0} -115 14 0 0 0.2 0.2 {}
T {hold1} -115 34 0 0 0.2 0.2 {}
T {hold2} -115 54 0 0 0.2 0.2 {}
T {hold3} -115 74 0 0 0.2 0.2 {}
T {rsel0} -115 114 0 0 0.2 0.2 {}
T {rsel1} -115 134 0 0 0.2 0.2 {}
T {bsel0} -115 174 0 0 0.2 0.2 {}
T {bsel1} -115 194 0 0 0.2 0.2 {}
T {bsel2} -115 214 0 0 0.2 0.2 {}
T {bsel3} -115 234 0 0 0.2 0.2 {}
T {fa} 115 -86 0 1 0.2 0.2 {}
T {sa} 115 -66 0 1 0.2 0.2 {}
T {fb} 115 -46 0 1 0.2 0.2 {}
T {sb} 115 -26 0 1 0.2 0.2 {}
T {vdd} 5 -235 0 0 0.2 0.2 {}
T {vss} 5 260 0 0 0.2 0.2 {}
T {@symname} -50 -270 0 0 0.3 0.3 {}
T {@name} -50 285 0 0 0.2 0.2 {}
