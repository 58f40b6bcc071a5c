v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -600 0 0 {name=p1 lab=in_p}
C {ipin.sym} -400 -560 0 0 {name=p2 lab=in_n}
C {opin.sym} -400 -520 0 0 {name=p3 lab=out_p}
C {opin.sym} -400 -480 0 0 {name=p4 lab=out_n}
C {ipin.sym} -400 -440 0 0 {name=p5 lab=vb}
C {iopin.sym} -400 -400 0 0 {name=p6 lab=vdd}
C {iopin.sym} -400 -360 0 0 {name=p7 lab=vss}
C {res.sym} 0 -300 0 0 {name=R1 value="\{128*rfac\}" m=1}
C {lab_pin.sym} 0 -330 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 0 -270 0 1 {name=l2 lab=out_p}
T {load: 75.75 I_u in all. 128 rather than 120 ohm because the sources sit below the diode drain voltage} 30 -310 0 0 0.2 0.2 {}
C {res.sym} 600 -300 0 0 {name=R2 value="\{128*rfac\}" m=1}
C {lab_pin.sym} 600 -330 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 600 -270 0 1 {name=l4 lab=out_n}
C {nfet.sym} 0 0 0 0 {name=N1 model=nmos_lvt l=20n nfin=128}
C {lab_pin.sym} 20 -30 0 1 {name=l5 lab=out_n}
C {lab_pin.sym} -20 0 0 0 {name=l6 lab=in_p}
C {lab_pin.sym} 20 30 0 1 {name=l7 lab=tail}
C {lab_pin.sym} 20 0 0 1 {name=l8 lab=vss}
T {main pair: 128 fins leave the tail 0.2 V with inputs at 0.74 vdd} 70 -40 0 0 0.2 0.2 {}
C {nfet.sym} 600 0 0 0 {name=N2 model=nmos_lvt l=20n nfin=128}
C {lab_pin.sym} 620 -30 0 1 {name=l9 lab=out_p}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=in_n}
C {lab_pin.sym} 620 30 0 1 {name=l11 lab=tail}
C {lab_pin.sym} 620 0 0 1 {name=l12 lab=vss}
C {nfet.sym} 300 300 0 0 {name=N3 model=nmos_lvt l=20n nfin=114}
C {lab_pin.sym} 320 270 0 1 {name=l13 lab=tail}
C {lab_pin.sym} 280 300 0 0 {name=l14 lab=vb}
C {lab_pin.sym} 320 330 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 320 300 0 1 {name=l16 lab=vss}
T {tail: 28.5 I_u from vb_sum} 370 260 0 0 0.2 0.2 {}
C {capa.sym} 1200 -300 0 0 {name=C1 value="\{5f*cfac*wires\}" m=1}
C {lab_pin.sym} 1200 -330 0 1 {name=l17 lab=out_p}
C {lab_pin.sym} 1200 -270 0 1 {name=l18 lab=vss}
T {estimated wire to two slicers and three taps} 1230 -310 0 0 0.2 0.2 {}
C {capa.sym} 1500 -300 0 0 {name=C2 value="\{5f*cfac*wires\}" m=1}
C {lab_pin.sym} 1500 -330 0 1 {name=l19 lab=out_n}
C {lab_pin.sym} 1500 -270 0 1 {name=l20 lab=vss}
C {capa.sym} 1200 300 0 0 {name=Cn1 value="\{0.15f*cfac\}" m=1}
C {lab_pin.sym} 1200 270 0 1 {name=l21 lab=tail}
C {lab_pin.sym} 1200 330 0 1 {name=l22 lab=vss}
