v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -600 0 0 {name=p1 lab=cki_p}
C {ipin.sym} -400 -560 0 0 {name=p2 lab=cki_n}
C {opin.sym} -400 -520 0 0 {name=p3 lab=ck_e}
C {opin.sym} -400 -480 0 0 {name=p4 lab=ck_o}
C {iopin.sym} -400 -440 0 0 {name=p5 lab=vdd}
C {iopin.sym} -400 -400 0 0 {name=p6 lab=vss}
C {pfet.sym} 0 0 0 0 {name=NP1 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=even1}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=cki_p}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {first stage, light load on the 50 ohm source} 50 -70 0 0 0.2 0.2 {}
C {nfet.sym} 400 0 0 0 {name=N1 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 420 -30 0 1 {name=l5 lab=even1}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=cki_p}
C {lab_pin.sym} 420 30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 420 0 0 1 {name=l8 lab=vss}
T {first stage, light load on the 50 ohm source} 450 -70 0 0 0.2 0.2 {}
C {pfet.sym} 800 0 0 0 {name=NP2 model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 820 -30 0 1 {name=l9 lab=even2}
C {lab_pin.sym} 780 0 0 0 {name=l10 lab=even1}
C {lab_pin.sym} 820 30 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 820 0 0 1 {name=l12 lab=vdd}
T {fanout of 2} 850 -70 0 0 0.2 0.2 {}
C {nfet.sym} 1200 0 0 0 {name=N2 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 1220 -30 0 1 {name=l13 lab=even2}
C {lab_pin.sym} 1180 0 0 0 {name=l14 lab=even1}
C {lab_pin.sym} 1220 30 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 1220 0 0 1 {name=l16 lab=vss}
T {fanout of 2} 1250 -70 0 0 0.2 0.2 {}
C {pfet.sym} 1600 0 0 0 {name=NP3 model=pmos_lvt l=20n nfin=8}
C {lab_pin.sym} 1620 -30 0 1 {name=l17 lab=even3}
C {lab_pin.sym} 1580 0 0 0 {name=l18 lab=even2}
C {lab_pin.sym} 1620 30 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 1620 0 0 1 {name=l20 lab=vdd}
T {fanout of 2} 1650 -70 0 0 0.2 0.2 {}
C {nfet.sym} 2000 0 0 0 {name=N3 model=nmos_lvt l=20n nfin=8}
C {lab_pin.sym} 2020 -30 0 1 {name=l21 lab=even3}
C {lab_pin.sym} 1980 0 0 0 {name=l22 lab=even2}
C {lab_pin.sym} 2020 30 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 2020 0 0 1 {name=l24 lab=vss}
T {fanout of 2} 2050 -70 0 0 0.2 0.2 {}
C {pfet.sym} 0 300 0 0 {name=NP4 model=pmos_lvt l=20n nfin=16}
C {lab_pin.sym} 20 270 0 1 {name=l25 lab=ck_e}
C {lab_pin.sym} -20 300 0 0 {name=l26 lab=even3}
C {lab_pin.sym} 20 330 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 20 300 0 1 {name=l28 lab=vdd}
T {about 50 fins of slicer and demux clock pins} 50 230 0 0 0.2 0.2 {}
C {nfet.sym} 400 300 0 0 {name=N4 model=nmos_lvt l=20n nfin=16}
C {lab_pin.sym} 420 270 0 1 {name=l29 lab=ck_e}
C {lab_pin.sym} 380 300 0 0 {name=l30 lab=even3}
C {lab_pin.sym} 420 330 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 420 300 0 1 {name=l32 lab=vss}
T {about 50 fins of slicer and demux clock pins} 450 230 0 0 0.2 0.2 {}
C {pfet.sym} 800 300 0 0 {name=NP5 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 820 270 0 1 {name=l33 lab=odd1}
C {lab_pin.sym} 780 300 0 0 {name=l34 lab=cki_n}
C {lab_pin.sym} 820 330 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 820 300 0 1 {name=l36 lab=vdd}
T {first stage, light load on the 50 ohm source} 850 230 0 0 0.2 0.2 {}
C {nfet.sym} 1200 300 0 0 {name=N5 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1220 270 0 1 {name=l37 lab=odd1}
C {lab_pin.sym} 1180 300 0 0 {name=l38 lab=cki_n}
C {lab_pin.sym} 1220 330 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 1220 300 0 1 {name=l40 lab=vss}
T {first stage, light load on the 50 ohm source} 1250 230 0 0 0.2 0.2 {}
C {pfet.sym} 1600 300 0 0 {name=NP6 model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 1620 270 0 1 {name=l41 lab=odd2}
C {lab_pin.sym} 1580 300 0 0 {name=l42 lab=odd1}
C {lab_pin.sym} 1620 330 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 1620 300 0 1 {name=l44 lab=vdd}
T {fanout of 2} 1650 230 0 0 0.2 0.2 {}
C {nfet.sym} 2000 300 0 0 {name=N6 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 2020 270 0 1 {name=l45 lab=odd2}
C {lab_pin.sym} 1980 300 0 0 {name=l46 lab=odd1}
C {lab_pin.sym} 2020 330 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 2020 300 0 1 {name=l48 lab=vss}
T {fanout of 2} 2050 230 0 0 0.2 0.2 {}
C {pfet.sym} 0 600 0 0 {name=NP7 model=pmos_lvt l=20n nfin=8}
C {lab_pin.sym} 20 570 0 1 {name=l49 lab=odd3}
C {lab_pin.sym} -20 600 0 0 {name=l50 lab=odd2}
C {lab_pin.sym} 20 630 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 20 600 0 1 {name=l52 lab=vdd}
T {fanout of 2} 50 530 0 0 0.2 0.2 {}
C {nfet.sym} 400 600 0 0 {name=N7 model=nmos_lvt l=20n nfin=8}
C {lab_pin.sym} 420 570 0 1 {name=l53 lab=odd3}
C {lab_pin.sym} 380 600 0 0 {name=l54 lab=odd2}
C {lab_pin.sym} 420 630 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 420 600 0 1 {name=l56 lab=vss}
T {fanout of 2} 450 530 0 0 0.2 0.2 {}
C {pfet.sym} 800 600 0 0 {name=NP8 model=pmos_lvt l=20n nfin=16}
C {lab_pin.sym} 820 570 0 1 {name=l57 lab=ck_o}
C {lab_pin.sym} 780 600 0 0 {name=l58 lab=odd3}
C {lab_pin.sym} 820 630 0 1 {name=l59 lab=vdd}
C {lab_pin.sym} 820 600 0 1 {name=l60 lab=vdd}
T {about 50 fins of slicer and demux clock pins} 850 530 0 0 0.2 0.2 {}
C {nfet.sym} 1200 600 0 0 {name=N8 model=nmos_lvt l=20n nfin=16}
C {lab_pin.sym} 1220 570 0 1 {name=l61 lab=ck_o}
C {lab_pin.sym} 1180 600 0 0 {name=l62 lab=odd3}
C {lab_pin.sym} 1220 630 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 1220 600 0 1 {name=l64 lab=vss}
T {about 50 fins of slicer and demux clock pins} 1250 530 0 0 0.2 0.2 {}
C {pfet.sym} 1600 600 0 0 {name=NP9 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1620 570 0 1 {name=l65 lab=ck_o}
C {lab_pin.sym} 1580 600 0 0 {name=l66 lab=ck_e}
C {lab_pin.sym} 1620 630 0 1 {name=l67 lab=vdd}
C {lab_pin.sym} 1620 600 0 1 {name=l68 lab=vdd}
T {weak cross-coupling, one eighth of the driver} 1650 530 0 0 0.2 0.2 {}
C {nfet.sym} 2000 600 0 0 {name=N9 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 2020 570 0 1 {name=l69 lab=ck_o}
C {lab_pin.sym} 1980 600 0 0 {name=l70 lab=ck_e}
C {lab_pin.sym} 2020 630 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 2020 600 0 1 {name=l72 lab=vss}
T {weak cross-coupling, one eighth of the driver} 2050 530 0 0 0.2 0.2 {}
C {pfet.sym} 0 900 0 0 {name=NP10 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 870 0 1 {name=l73 lab=ck_e}
C {lab_pin.sym} -20 900 0 0 {name=l74 lab=ck_o}
C {lab_pin.sym} 20 930 0 1 {name=l75 lab=vdd}
C {lab_pin.sym} 20 900 0 1 {name=l76 lab=vdd}
T {weak cross-coupling, one eighth of the driver} 50 830 0 0 0.2 0.2 {}
C {nfet.sym} 400 900 0 0 {name=N10 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 420 870 0 1 {name=l77 lab=ck_e}
C {lab_pin.sym} 380 900 0 0 {name=l78 lab=ck_o}
C {lab_pin.sym} 420 930 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 420 900 0 1 {name=l80 lab=vss}
T {weak cross-coupling, one eighth of the driver} 450 830 0 0 0.2 0.2 {}
C {capa.sym} 0 1400 0 0 {name=C1 value="\{0.15f*cfac\}" m=1}
C {lab_pin.sym} 0 1370 0 1 {name=l81 lab=even1}
C {lab_pin.sym} 0 1430 0 1 {name=l82 lab=vss}
C {capa.sym} 200 1400 0 0 {name=C2 value="\{0.15f*cfac\}" m=1}
C {lab_pin.sym} 200 1370 0 1 {name=l83 lab=even2}
C {lab_pin.sym} 200 1430 0 1 {name=l84 lab=vss}
C {capa.sym} 400 1400 0 0 {name=C3 value="\{0.15f*cfac\}" m=1}
C {lab_pin.sym} 400 1370 0 1 {name=l85 lab=even3}
C {lab_pin.sym} 400 1430 0 1 {name=l86 lab=vss}
C {capa.sym} 600 1400 0 0 {name=C4 value="\{0.15f*cfac\}" m=1}
C {lab_pin.sym} 600 1370 0 1 {name=l87 lab=odd1}
C {lab_pin.sym} 600 1430 0 1 {name=l88 lab=vss}
C {capa.sym} 800 1400 0 0 {name=C5 value="\{0.15f*cfac\}" m=1}
C {lab_pin.sym} 800 1370 0 1 {name=l89 lab=odd2}
C {lab_pin.sym} 800 1430 0 1 {name=l90 lab=vss}
C {capa.sym} 1000 1400 0 0 {name=C6 value="\{0.15f*cfac\}" m=1}
C {lab_pin.sym} 1000 1370 0 1 {name=l91 lab=odd3}
C {lab_pin.sym} 1000 1430 0 1 {name=l92 lab=vss}
T {wire load, 0.15 fF per internal net} 0 1300 0 0 0.2 0.2 {}
