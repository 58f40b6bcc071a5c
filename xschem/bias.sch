v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {iref diode: 100 uA} -40 -90 0 0 0.2 0.2 {}
C {nfet.sym} 0 0 0 0 {name=N1 model=nmos_lvt l=20n nfin=10}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=iref}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=iref}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {OTA tail: 20 uA} 260 -90 0 0 0.2 0.2 {}
C {nfet.sym} 300 0 0 0 {name=N2 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 320 -30 0 1 {name=l5 lab=tail}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=iref}
C {lab_pin.sym} 320 30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 320 0 0 1 {name=l8 lab=vss}
T {OTA pair, sense on the + side} 560 -90 0 0 0.2 0.2 {}
C {nfet.sym} 600 0 0 0 {name=N3 model=nmos_lvt l=20n nfin=8}
C {lab_pin.sym} 620 -30 0 1 {name=l9 lab=mirror}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=sense}
C {lab_pin.sym} 620 30 0 1 {name=l11 lab=tail}
C {lab_pin.sym} 620 0 0 1 {name=l12 lab=vss}
C {nfet.sym} 900 0 0 0 {name=N4 model=nmos_lvt l=20n nfin=8}
C {lab_pin.sym} 920 -30 0 1 {name=l13 lab=vg}
C {lab_pin.sym} 880 0 0 0 {name=l14 lab=ref}
C {lab_pin.sym} 920 30 0 1 {name=l15 lab=tail}
C {lab_pin.sym} 920 0 0 1 {name=l16 lab=vss}
T {OTA load} 1160 -90 0 0 0.2 0.2 {}
C {pfet.sym} 1200 0 0 0 {name=NP1 model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 1220 -30 0 1 {name=l17 lab=mirror}
C {lab_pin.sym} 1180 0 0 0 {name=l18 lab=mirror}
C {lab_pin.sym} 1220 30 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 1220 0 0 1 {name=l20 lab=vdd}
C {pfet.sym} 1500 0 0 0 {name=NP2 model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 1520 -30 0 1 {name=l21 lab=vg}
C {lab_pin.sym} 1480 0 0 0 {name=l22 lab=mirror}
C {lab_pin.sym} 1520 30 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 1520 0 0 1 {name=l24 lab=vdd}
T {dominant pole of the loop} -40 210 0 0 0.2 0.2 {}
C {capa.sym} 0 300 0 0 {name=C1 value="\{1p*cfac\}" m=1}
C {lab_pin.sym} 0 270 0 1 {name=l25 lab=vg}
C {lab_pin.sym} 0 330 0 1 {name=l26 lab=vss}
T {reference: 0.74 vdd} 260 210 0 0 0.2 0.2 {}
C {res.sym} 300 300 0 0 {name=R1 value="\{18.2k*rfac\}" m=1}
C {lab_pin.sym} 300 270 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 300 330 0 1 {name=l28 lab=ref}
C {res.sym} 600 300 0 0 {name=R2 value="\{51.8k*rfac\}" m=1}
C {lab_pin.sym} 600 270 0 1 {name=l29 lab=ref}
C {lab_pin.sym} 600 330 0 1 {name=l30 lab=vss}
T {replica load: I_u R = 0.26 vdd} 860 210 0 0 0.2 0.2 {}
C {res.sym} 900 300 0 0 {name=R3 value="\{4.55k*rfac\}" m=1}
C {lab_pin.sym} 900 270 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 900 330 0 1 {name=l32 lab=sense}
T {replica device: I_u} 1160 210 0 0 0.2 0.2 {}
C {nfet.sym} 1200 300 0 0 {name=N5 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 1220 270 0 1 {name=l33 lab=sense}
C {lab_pin.sym} 1180 300 0 0 {name=l34 lab=vg}
C {lab_pin.sym} 1220 330 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 1220 300 0 1 {name=l36 lab=vss}
T {copy of I_u into the pmos diode} 1460 210 0 0 0.2 0.2 {}
C {nfet.sym} 1500 300 0 0 {name=N6 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 1520 270 0 1 {name=l37 lab=vp}
C {lab_pin.sym} 1480 300 0 0 {name=l38 lab=vg}
C {lab_pin.sym} 1520 330 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 1520 300 0 1 {name=l40 lab=vss}
C {pfet.sym} 0 600 0 0 {name=NP3 model=pmos_lvt l=20n nfin=16}
C {lab_pin.sym} 20 570 0 1 {name=l41 lab=vp}
C {lab_pin.sym} -20 600 0 0 {name=l42 lab=vp}
C {lab_pin.sym} 20 630 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 20 600 0 1 {name=l44 lab=vdd}
T {line copies: I_u each} 260 510 0 0 0.2 0.2 {}
C {pfet.sym} 300 600 0 0 {name=NP4 model=pmos_lvt l=20n nfin=16}
C {lab_pin.sym} 320 570 0 1 {name=l45 lab=vb_ctle}
C {lab_pin.sym} 280 600 0 0 {name=l46 lab=vp}
C {lab_pin.sym} 320 630 0 1 {name=l47 lab=vdd}
C {lab_pin.sym} 320 600 0 1 {name=l48 lab=vdd}
T {line diode: 4 fins at I_u} 560 510 0 0 0.2 0.2 {}
C {nfet.sym} 600 600 0 0 {name=N7 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 620 570 0 1 {name=l49 lab=vb_ctle}
C {lab_pin.sym} 580 600 0 0 {name=l50 lab=vb_ctle}
C {lab_pin.sym} 620 630 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 620 600 0 1 {name=l52 lab=vss}
T {line decoupling} 860 510 0 0 0.2 0.2 {}
C {capa.sym} 900 600 0 0 {name=C2 value="\{1p*cfac\}" m=1}
C {lab_pin.sym} 900 570 0 1 {name=l53 lab=vb_ctle}
C {lab_pin.sym} 900 630 0 1 {name=l54 lab=vss}
C {pfet.sym} 1200 600 0 0 {name=NP5 model=pmos_lvt l=20n nfin=16}
C {lab_pin.sym} 1220 570 0 1 {name=l55 lab=vb_sum}
C {lab_pin.sym} 1180 600 0 0 {name=l56 lab=vp}
C {lab_pin.sym} 1220 630 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} 1220 600 0 1 {name=l58 lab=vdd}
C {nfet.sym} 1500 600 0 0 {name=N8 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 1520 570 0 1 {name=l59 lab=vb_sum}
C {lab_pin.sym} 1480 600 0 0 {name=l60 lab=vb_sum}
C {lab_pin.sym} 1520 630 0 1 {name=l61 lab=vss}
C {lab_pin.sym} 1520 600 0 1 {name=l62 lab=vss}
C {capa.sym} 0 900 0 0 {name=C3 value="\{1p*cfac\}" m=1}
C {lab_pin.sym} 0 870 0 1 {name=l63 lab=vb_sum}
C {lab_pin.sym} 0 930 0 1 {name=l64 lab=vss}
C {pfet.sym} 300 900 0 0 {name=NP6 model=pmos_lvt l=20n nfin=16}
C {lab_pin.sym} 320 870 0 1 {name=l65 lab=vb_tap}
C {lab_pin.sym} 280 900 0 0 {name=l66 lab=vp}
C {lab_pin.sym} 320 930 0 1 {name=l67 lab=vdd}
C {lab_pin.sym} 320 900 0 1 {name=l68 lab=vdd}
C {nfet.sym} 600 900 0 0 {name=N9 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 620 870 0 1 {name=l69 lab=vb_tap}
C {lab_pin.sym} 580 900 0 0 {name=l70 lab=vb_tap}
C {lab_pin.sym} 620 930 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 620 900 0 1 {name=l72 lab=vss}
C {capa.sym} 900 900 0 0 {name=C4 value="\{1p*cfac\}" m=1}
C {lab_pin.sym} 900 870 0 1 {name=l73 lab=vb_tap}
C {lab_pin.sym} 900 930 0 1 {name=l74 lab=vss}
T {half replica: 4 I_u in a quarter load} 1160 810 0 0 0.2 0.2 {}
C {res.sym} 1200 900 0 0 {name=R4 value="\{1137.5*rfac\}" m=1}
C {lab_pin.sym} 1200 870 0 1 {name=l75 lab=vdd}
C {lab_pin.sym} 1200 930 0 1 {name=l76 lab=vcm_ref}
C {nfet.sym} 1500 900 0 0 {name=N10 model=nmos_lvt l=20n nfin=16}
C {lab_pin.sym} 1520 870 0 1 {name=l77 lab=vcm_ref}
C {lab_pin.sym} 1480 900 0 0 {name=l78 lab=vg}
C {lab_pin.sym} 1520 930 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 1520 900 0 1 {name=l80 lab=vss}
T {slicer threshold decoupling} -40 1110 0 0 0.2 0.2 {}
C {capa.sym} 0 1200 0 0 {name=C5 value="\{2p*cfac\}" m=1}
C {lab_pin.sym} 0 1170 0 1 {name=l81 lab=vcm_ref}
C {lab_pin.sym} 0 1230 0 1 {name=l82 lab=vss}
C {capa.sym} 300 1200 0 0 {name=CW1 value="\{0.15f*cfac\}" m=1}
C {lab_pin.sym} 300 1170 0 1 {name=l83 lab=tail}
C {lab_pin.sym} 300 1230 0 1 {name=l84 lab=vss}
C {capa.sym} 600 1200 0 0 {name=CW2 value="\{0.15f*cfac\}" m=1}
C {lab_pin.sym} 600 1170 0 1 {name=l85 lab=mirror}
C {lab_pin.sym} 600 1230 0 1 {name=l86 lab=vss}
C {capa.sym} 900 1200 0 0 {name=CW3 value="\{0.15f*cfac\}" m=1}
C {lab_pin.sym} 900 1170 0 1 {name=l87 lab=sense}
C {lab_pin.sym} 900 1230 0 1 {name=l88 lab=vss}
C {capa.sym} 1200 1200 0 0 {name=CW4 value="\{0.15f*cfac\}" m=1}
C {lab_pin.sym} 1200 1170 0 1 {name=l89 lab=vg}
C {lab_pin.sym} 1200 1230 0 1 {name=l90 lab=vss}
C {capa.sym} 1500 1200 0 0 {name=CW5 value="\{0.15f*cfac\}" m=1}
C {lab_pin.sym} 1500 1170 0 1 {name=l91 lab=ref}
C {lab_pin.sym} 1500 1230 0 1 {name=l92 lab=vss}
C {capa.sym} 0 1500 0 0 {name=CW6 value="\{0.15f*cfac\}" m=1}
C {lab_pin.sym} 0 1470 0 1 {name=l93 lab=vp}
C {lab_pin.sym} 0 1530 0 1 {name=l94 lab=vss}
C {ipin.sym} -400 -100 0 0 {name=p1 lab=iref}
C {opin.sym} -400 -60 0 0 {name=p2 lab=vb_ctle}
C {opin.sym} -400 -20 0 0 {name=p3 lab=vb_sum}
C {opin.sym} -400 20 0 0 {name=p4 lab=vb_tap}
C {opin.sym} -400 60 0 0 {name=p5 lab=vcm_ref}
C {iopin.sym} -400 100 0 0 {name=p6 lab=vdd}
C {iopin.sym} -400 140 0 0 {name=p7 lab=vss}
