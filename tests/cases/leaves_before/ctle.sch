v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {loads: 0.26 vdd at 1.5 mA} -40 -90 0 0 0.2 0.2 {}
C {res.sym} 0 0 0 0 {name=R1 value="\{120*rfac\}" m=1}
C {lab_pin.sym} 0 -30 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 0 30 0 1 {name=l2 lab=out_n}
C {res.sym} 300 0 0 0 {name=R2 value="\{120*rfac\}" m=1}
C {lab_pin.sym} 300 -30 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 300 30 0 1 {name=l4 lab=out_p}
T {pair: 5 uA per fin, gm R near 2.5} 560 -90 0 0 0.2 0.2 {}
C {nfet.sym} 600 0 0 0 {name=N1 model=nmos_lvt l=20n nfin=300}
C {lab_pin.sym} 620 -30 0 1 {name=l5 lab=out_n}
C {lab_pin.sym} 580 0 0 0 {name=l6 lab=in_p}
C {lab_pin.sym} 620 30 0 1 {name=l7 lab=src_p}
C {lab_pin.sym} 620 0 0 1 {name=l8 lab=vss}
C {nfet.sym} 900 0 0 0 {name=N2 model=nmos_lvt l=20n nfin=300}
C {lab_pin.sym} 920 -30 0 1 {name=l9 lab=out_p}
C {lab_pin.sym} 880 0 0 0 {name=l10 lab=in_n}
C {lab_pin.sym} 920 30 0 1 {name=l11 lab=src_n}
C {lab_pin.sym} 920 0 0 1 {name=l12 lab=vss}
T {degeneration in triode, gate at vdd} 1160 -90 0 0 0.2 0.2 {}
C {nfet.sym} 1200 0 0 0 {name=N5 model=nmos_lvt l=20n nfin=24}
C {lab_pin.sym} 1220 -30 0 1 {name=l13 lab=src_p}
C {lab_pin.sym} 1180 0 0 0 {name=l29 lab=vdd}
C {lab_pin.sym} 1220 30 0 1 {name=l14 lab=src_n}
C {lab_pin.sym} 1220 0 0 1 {name=l30 lab=vss}
T {MOS capacitors to vdd} 1460 -90 0 0 0.2 0.2 {}
C {nfet.sym} 1500 0 0 0 {name=NC1 model=nmos_lvt l=20n nfin=15000}
C {lab_pin.sym} 1520 -30 0 1 {name=l15 lab=src_p}
C {lab_pin.sym} 1480 0 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} 1520 30 0 1 {name=l16 lab=src_p}
C {lab_pin.sym} 1520 0 0 1 {name=l32 lab=vss}
C {nfet.sym} 1800 0 0 0 {name=NC2 model=nmos_lvt l=20n nfin=15000}
C {lab_pin.sym} 1820 -30 0 1 {name=l33 lab=src_n}
C {lab_pin.sym} 1780 0 0 0 {name=l34 lab=vdd}
C {lab_pin.sym} 1820 30 0 1 {name=l35 lab=src_n}
C {lab_pin.sym} 1820 0 0 1 {name=l36 lab=vss}
T {tail: 1.5 mA, 44 I_u at low Vds} -40 210 0 0 0.2 0.2 {}
C {nfet.sym} 0 300 0 0 {name=N3 model=nmos_lvt l=20n nfin=176}
C {lab_pin.sym} 20 270 0 1 {name=l17 lab=src_p}
C {lab_pin.sym} -20 300 0 0 {name=l18 lab=vb}
C {lab_pin.sym} 20 330 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 20 300 0 1 {name=l20 lab=vss}
C {nfet.sym} 300 300 0 0 {name=N4 model=nmos_lvt l=20n nfin=176}
C {lab_pin.sym} 320 270 0 1 {name=l21 lab=src_n}
C {lab_pin.sym} 280 300 0 0 {name=l22 lab=vb}
C {lab_pin.sym} 320 330 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 320 300 0 1 {name=l24 lab=vss}
C {capa.sym} 600 300 0 0 {name=CW1 value="\{0.15f*cfac\}" m=1}
C {lab_pin.sym} 600 270 0 1 {name=l25 lab=src_p}
C {lab_pin.sym} 600 330 0 1 {name=l26 lab=vss}
C {capa.sym} 900 300 0 0 {name=CW2 value="\{0.15f*cfac\}" m=1}
C {lab_pin.sym} 900 270 0 1 {name=l27 lab=src_n}
C {lab_pin.sym} 900 330 0 1 {name=l28 lab=vss}
C {ipin.sym} -400 -100 0 0 {name=p1 lab=in_p}
C {ipin.sym} -400 -60 0 0 {name=p2 lab=in_n}
C {opin.sym} -400 -20 0 0 {name=p3 lab=out_p}
C {opin.sym} -400 20 0 0 {name=p4 lab=out_n}
C {ipin.sym} -400 60 0 0 {name=p5 lab=vb}
C {iopin.sym} -400 100 0 0 {name=p6 lab=vdd}
C {iopin.sym} -400 140 0 0 {name=p7 lab=vss}
