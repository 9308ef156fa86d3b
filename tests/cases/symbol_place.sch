v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ketnpathfilter.sym} 0 0 0 0 {name=xfilter}
C {lab_pin.sym} -160 -200 0 0 {name=l0 sig_type=std_logic lab=rfp}
C {lab_pin.sym} -160 -180 0 0 {name=l1 sig_type=std_logic lab=rfn}
C {lab_pin.sym} 160 -200 0 0 {name=l2 sig_type=std_logic lab=outp}
C {lab_pin.sym} 160 -180 0 0 {name=l3 sig_type=std_logic lab=outn}
C {lab_pin.sym} -160 -140 0 0 {name=l4 sig_type=std_logic lab=lo2p}
C {lab_pin.sym} -160 -120 0 0 {name=l5 sig_type=std_logic lab=lo2n}
C {lab_pin.sym} -160 -80 0 0 {name=l6 sig_type=std_logic lab=dly0}
C {lab_pin.sym} -160 -60 0 0 {name=l7 sig_type=std_logic lab=dly1}
C {lab_pin.sym} -160 -40 0 0 {name=l8 sig_type=std_logic lab=dly2}
C {lab_pin.sym} -160 0 0 0 {name=l9 sig_type=std_logic lab=tm}
C {lab_pin.sym} -160 20 0 0 {name=l10 sig_type=std_logic lab=hold0}
C {lab_pin.sym} -160 40 0 0 {name=l11 sig_type=std_logic lab=hold1}
C {lab_pin.sym} -160 60 0 0 {name=l12 sig_type=std_logic lab=hold2}
C {lab_pin.sym} -160 80 0 0 {name=l13 sig_type=std_logic lab=hold3}
C {lab_pin.sym} -160 120 0 0 {name=l14 sig_type=std_logic lab=rsel0}
C {lab_pin.sym} -160 140 0 0 {name=l15 sig_type=std_logic lab=rsel1}
C {lab_pin.sym} -160 180 0 0 {name=l16 sig_type=std_logic lab=bsel0}
C {lab_pin.sym} -160 200 0 0 {name=l17 sig_type=std_logic lab=bsel1}
C {lab_pin.sym} -160 220 0 0 {name=l18 sig_type=std_logic lab=bsel2}
C {lab_pin.sym} -160 240 0 0 {name=l19 sig_type=std_logic lab=bsel3}
C {lab_pin.sym} 160 -80 0 0 {name=l20 sig_type=std_logic lab=fa}
C {lab_pin.sym} 160 -60 0 0 {name=l21 sig_type=std_logic lab=sa}
C {lab_pin.sym} 160 -40 0 0 {name=l22 sig_type=std_logic lab=fb}
C {lab_pin.sym} 160 -20 0 0 {name=l23 sig_type=std_logic lab=sb}
C {lab_pin.sym} 0 -280 0 0 {name=l24 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 320 0 0 {name=l25 sig_type=std_logic lab=vss}
