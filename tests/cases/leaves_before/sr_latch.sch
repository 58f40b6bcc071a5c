v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {SR latch behind the StrongARM, push-pull set and reset} -400 -300 0 0 0.3 0.3 {}
C {ipin.sym} -400 -200 0 0 {name=p1 lab=s_b}
C {ipin.sym} -400 -160 0 0 {name=p2 lab=r_b}
C {opin.sym} -400 -120 0 0 {name=p3 lab=q_h1}
C {opin.sym} -400 -80 0 0 {name=p4 lab=q_h1b}
C {opin.sym} -400 -40 0 0 {name=p5 lab=q}
C {opin.sym} -400 0 0 0 {name=p6 lab=qb}
C {iopin.sym} -400 40 0 0 {name=p7 lab=vdd}
C {iopin.sym} -400 80 0 0 {name=p8 lab=vss}
C {pfet.sym} 0 0 0 0 {name=N1 model=pmos_lvt l=20n nfin=3}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=s}
C {lab_pin.sym} -20 0 0 1 {name=l2 lab=s_b}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {input inverter, light load on the StrongARM} 40 -70 0 0 0.15 0.15 {}
C {nfet.sym} 300 0 0 0 {name=N2 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 320 -30 0 1 {name=l5 lab=s}
C {lab_pin.sym} 280 0 0 1 {name=l6 lab=s_b}
C {lab_pin.sym} 320 30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 320 0 0 1 {name=l8 lab=vss}
T {input inverter, light load on the StrongARM} 340 -70 0 0 0.15 0.15 {}
C {pfet.sym} 600 0 0 0 {name=N3 model=pmos_lvt l=20n nfin=3}
C {lab_pin.sym} 620 -30 0 1 {name=l9 lab=r}
C {lab_pin.sym} 580 0 0 1 {name=l10 lab=r_b}
C {lab_pin.sym} 620 30 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 620 0 0 1 {name=l12 lab=vdd}
T {input inverter, light load on the StrongARM} 640 -70 0 0 0.15 0.15 {}
C {nfet.sym} 900 0 0 0 {name=N4 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 920 -30 0 1 {name=l13 lab=r}
C {lab_pin.sym} 880 0 0 1 {name=l14 lab=r_b}
C {lab_pin.sym} 920 30 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 920 0 0 1 {name=l16 lab=vss}
T {input inverter, light load on the StrongARM} 940 -70 0 0 0.15 0.15 {}
C {pfet.sym} 1200 0 0 0 {name=N5 model=pmos_lvt l=20n nfin=8}
C {lab_pin.sym} 1220 -30 0 1 {name=l17 lab=q_int}
C {lab_pin.sym} 1180 0 0 1 {name=l18 lab=s_b}
C {lab_pin.sym} 1220 30 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 1220 0 0 1 {name=l20 lab=vdd}
T {set pull-up straight from s_b} 1240 -70 0 0 0.15 0.15 {}
C {nfet.sym} 1500 0 0 0 {name=N6 model=nmos_lvt l=20n nfin=8}
C {lab_pin.sym} 1520 -30 0 1 {name=l21 lab=q_int}
C {lab_pin.sym} 1480 0 0 1 {name=l22 lab=r}
C {lab_pin.sym} 1520 30 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 1520 0 0 1 {name=l24 lab=vss}
T {reset pull-down} 1540 -70 0 0 0.15 0.15 {}
C {pfet.sym} 1800 0 0 0 {name=N7 model=pmos_lvt l=20n nfin=8}
C {lab_pin.sym} 1820 -30 0 1 {name=l25 lab=qb_int}
C {lab_pin.sym} 1780 0 0 1 {name=l26 lab=r_b}
C {lab_pin.sym} 1820 30 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 1820 0 0 1 {name=l28 lab=vdd}
T {reset pull-up straight from r_b} 1840 -70 0 0 0.15 0.15 {}
C {nfet.sym} 2100 0 0 0 {name=N8 model=nmos_lvt l=20n nfin=8}
C {lab_pin.sym} 2120 -30 0 1 {name=l29 lab=qb_int}
C {lab_pin.sym} 2080 0 0 1 {name=l30 lab=s}
C {lab_pin.sym} 2120 30 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 2120 0 0 1 {name=l32 lab=vss}
T {set pull-down} 2140 -70 0 0 0.15 0.15 {}
C {pfet.sym} 0 300 0 0 {name=N9 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 270 0 1 {name=l33 lab=qb_int}
C {lab_pin.sym} -20 300 0 1 {name=l34 lab=q_int}
C {lab_pin.sym} 20 330 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 20 300 0 1 {name=l36 lab=vdd}
T {keeper, weak against the drivers} 40 230 0 0 0.15 0.15 {}
C {nfet.sym} 300 300 0 0 {name=N10 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 320 270 0 1 {name=l37 lab=qb_int}
C {lab_pin.sym} 280 300 0 1 {name=l38 lab=q_int}
C {lab_pin.sym} 320 330 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 320 300 0 1 {name=l40 lab=vss}
T {keeper, weak against the drivers} 340 230 0 0 0.15 0.15 {}
C {pfet.sym} 600 300 0 0 {name=N11 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 620 270 0 1 {name=l41 lab=q_int}
C {lab_pin.sym} 580 300 0 1 {name=l42 lab=qb_int}
C {lab_pin.sym} 620 330 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 620 300 0 1 {name=l44 lab=vdd}
T {keeper, weak against the drivers} 640 230 0 0 0.15 0.15 {}
C {nfet.sym} 900 300 0 0 {name=N12 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 920 270 0 1 {name=l45 lab=q_int}
C {lab_pin.sym} 880 300 0 1 {name=l46 lab=qb_int}
C {lab_pin.sym} 920 330 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 920 300 0 1 {name=l48 lab=vss}
T {keeper, weak against the drivers} 940 230 0 0 0.15 0.15 {}
C {pfet.sym} 1200 300 0 0 {name=N13 model=pmos_lvt l=20n nfin=12}
C {lab_pin.sym} 1220 270 0 1 {name=l49 lab=q_h1}
C {lab_pin.sym} 1180 300 0 1 {name=l50 lab=qb_int}
C {lab_pin.sym} 1220 330 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 1220 300 0 1 {name=l52 lab=vdd}
T {h1 buffer, 96 fins of steering gate and wire} 1240 230 0 0 0.15 0.15 {}
C {nfet.sym} 1500 300 0 0 {name=N14 model=nmos_lvt l=20n nfin=12}
C {lab_pin.sym} 1520 270 0 1 {name=l53 lab=q_h1}
C {lab_pin.sym} 1480 300 0 1 {name=l54 lab=qb_int}
C {lab_pin.sym} 1520 330 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 1520 300 0 1 {name=l56 lab=vss}
T {h1 buffer, 96 fins of steering gate and wire} 1540 230 0 0 0.15 0.15 {}
C {pfet.sym} 1800 300 0 0 {name=N15 model=pmos_lvt l=20n nfin=12}
C {lab_pin.sym} 1820 270 0 1 {name=l57 lab=q_h1b}
C {lab_pin.sym} 1780 300 0 1 {name=l58 lab=q_int}
C {lab_pin.sym} 1820 330 0 1 {name=l59 lab=vdd}
C {lab_pin.sym} 1820 300 0 1 {name=l60 lab=vdd}
T {h1 buffer, 96 fins of steering gate and wire} 1840 230 0 0 0.15 0.15 {}
C {nfet.sym} 2100 300 0 0 {name=N16 model=nmos_lvt l=20n nfin=12}
C {lab_pin.sym} 2120 270 0 1 {name=l61 lab=q_h1b}
C {lab_pin.sym} 2080 300 0 1 {name=l62 lab=q_int}
C {lab_pin.sym} 2120 330 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 2120 300 0 1 {name=l64 lab=vss}
T {h1 buffer, 96 fins of steering gate and wire} 2140 230 0 0 0.15 0.15 {}
C {pfet.sym} 0 600 0 0 {name=N17 model=pmos_lvt l=20n nfin=8}
C {lab_pin.sym} 20 570 0 1 {name=l65 lab=q}
C {lab_pin.sym} -20 600 0 1 {name=l66 lab=qb_int}
C {lab_pin.sym} 20 630 0 1 {name=l67 lab=vdd}
C {lab_pin.sym} 20 600 0 1 {name=l68 lab=vdd}
T {h2 pair and demux} 40 530 0 0 0.15 0.15 {}
C {nfet.sym} 300 600 0 0 {name=N18 model=nmos_lvt l=20n nfin=8}
C {lab_pin.sym} 320 570 0 1 {name=l69 lab=q}
C {lab_pin.sym} 280 600 0 1 {name=l70 lab=qb_int}
C {lab_pin.sym} 320 630 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 320 600 0 1 {name=l72 lab=vss}
T {h2 pair and demux} 340 530 0 0 0.15 0.15 {}
C {pfet.sym} 600 600 0 0 {name=N19 model=pmos_lvt l=20n nfin=8}
C {lab_pin.sym} 620 570 0 1 {name=l73 lab=qb}
C {lab_pin.sym} 580 600 0 1 {name=l74 lab=q_int}
C {lab_pin.sym} 620 630 0 1 {name=l75 lab=vdd}
C {lab_pin.sym} 620 600 0 1 {name=l76 lab=vdd}
T {h2 pair and demux} 640 530 0 0 0.15 0.15 {}
C {nfet.sym} 900 600 0 0 {name=N20 model=nmos_lvt l=20n nfin=8}
C {lab_pin.sym} 920 570 0 1 {name=l77 lab=qb}
C {lab_pin.sym} 880 600 0 1 {name=l78 lab=q_int}
C {lab_pin.sym} 920 630 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 920 600 0 1 {name=l80 lab=vss}
T {h2 pair and demux} 940 530 0 0 0.15 0.15 {}
C {capa.sym} 1200 600 0 0 {name=C1 value="\{0.15f*cfac\}" m=1}
C {lab_pin.sym} 1200 570 0 1 {name=l81 lab=q_int}
C {lab_pin.sym} 1200 630 0 1 {name=l82 lab=vss}
C {capa.sym} 1500 600 0 0 {name=C2 value="\{0.15f*cfac\}" m=1}
C {lab_pin.sym} 1500 570 0 1 {name=l83 lab=qb_int}
C {lab_pin.sym} 1500 630 0 1 {name=l84 lab=vss}
C {capa.sym} 1800 600 0 0 {name=C3 value="\{0.15f*cfac\}" m=1}
C {lab_pin.sym} 1800 570 0 1 {name=l85 lab=r}
C {lab_pin.sym} 1800 630 0 1 {name=l86 lab=vss}
C {capa.sym} 2100 600 0 0 {name=C4 value="\{0.15f*cfac\}" m=1}
C {lab_pin.sym} 2100 570 0 1 {name=l87 lab=s}
C {lab_pin.sym} 2100 630 0 1 {name=l88 lab=vss}
