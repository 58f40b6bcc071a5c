v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -600 0 0 {name=p1 lab=ck}
C {ipin.sym} -400 -560 0 0 {name=p2 lab=rst}
C {opin.sym} -400 -520 0 0 {name=p3 lab=q}
C {opin.sym} -400 -480 0 0 {name=p4 lab=qb}
C {iopin.sym} -400 -440 0 0 {name=p5 lab=vdd}
C {iopin.sym} -400 -400 0 0 {name=p6 lab=vss}
C {pfet.sym} 0 0 0 0 {name=NP1 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=stack1}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=stage3}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {stage 1 pull-up, two in series} 50 -70 0 0 0.2 0.2 {}
C {pfet.sym} 400 0 0 0 {name=NP2 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 420 -30 0 1 {name=l5 lab=stage1}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=ck}
C {lab_pin.sym} 420 30 0 1 {name=l7 lab=stack1}
C {lab_pin.sym} 420 0 0 1 {name=l8 lab=vdd}
T {stage 1 clock, off while ck is high} 450 -70 0 0 0.2 0.2 {}
C {nfet.sym} 800 0 0 0 {name=N1 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 820 -30 0 1 {name=l9 lab=stage1}
C {lab_pin.sym} 780 0 0 0 {name=l10 lab=stage3}
C {lab_pin.sym} 820 30 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 820 0 0 1 {name=l12 lab=vss}
T {stage 1 pull-down} 850 -70 0 0 0.2 0.2 {}
C {pfet.sym} 1200 0 0 0 {name=NP3 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1220 -30 0 1 {name=l13 lab=stack2}
C {lab_pin.sym} 1180 0 0 0 {name=l14 lab=rst}
C {lab_pin.sym} 1220 30 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 1220 0 0 1 {name=l16 lab=vdd}
T {reset cuts the precharge} 1250 -70 0 0 0.2 0.2 {}
C {pfet.sym} 1600 0 0 0 {name=NP4 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1620 -30 0 1 {name=l17 lab=stage2}
C {lab_pin.sym} 1580 0 0 0 {name=l18 lab=ck}
C {lab_pin.sym} 1620 30 0 1 {name=l19 lab=stack2}
C {lab_pin.sym} 1620 0 0 1 {name=l20 lab=vdd}
T {stage 2 precharge while ck is low} 1650 -70 0 0 0.2 0.2 {}
C {nfet.sym} 2000 0 0 0 {name=N2 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 2020 -30 0 1 {name=l21 lab=stage2}
C {lab_pin.sym} 1980 0 0 0 {name=l22 lab=stage1}
C {lab_pin.sym} 2020 30 0 1 {name=l23 lab=stack3}
C {lab_pin.sym} 2020 0 0 1 {name=l24 lab=vss}
T {stage 2 evaluate} 2050 -70 0 0 0.2 0.2 {}
C {nfet.sym} 0 300 0 0 {name=N3 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 270 0 1 {name=l25 lab=stack3}
C {lab_pin.sym} -20 300 0 0 {name=l26 lab=ck}
C {lab_pin.sym} 20 330 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 20 300 0 1 {name=l28 lab=vss}
T {stage 2 clock foot} 50 230 0 0 0.2 0.2 {}
C {nfet.sym} 400 300 0 0 {name=N4 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 420 270 0 1 {name=l29 lab=stage2}
C {lab_pin.sym} 380 300 0 0 {name=l30 lab=rst}
C {lab_pin.sym} 420 330 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 420 300 0 1 {name=l32 lab=vss}
T {reset holds stage 2 low} 450 230 0 0 0.2 0.2 {}
C {pfet.sym} 800 300 0 0 {name=NP5 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 820 270 0 1 {name=l33 lab=stage3}
C {lab_pin.sym} 780 300 0 0 {name=l34 lab=stage2}
C {lab_pin.sym} 820 330 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 820 300 0 1 {name=l36 lab=vdd}
T {stage 3 pull-up} 850 230 0 0 0.2 0.2 {}
C {nfet.sym} 1200 300 0 0 {name=N5 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1220 270 0 1 {name=l37 lab=stage3}
C {lab_pin.sym} 1180 300 0 0 {name=l38 lab=ck}
C {lab_pin.sym} 1220 330 0 1 {name=l39 lab=stack4}
C {lab_pin.sym} 1220 300 0 1 {name=l40 lab=vss}
T {stage 3 clock, holds while ck is low} 1250 230 0 0 0.2 0.2 {}
C {nfet.sym} 1600 300 0 0 {name=N6 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1620 270 0 1 {name=l41 lab=stack4}
C {lab_pin.sym} 1580 300 0 0 {name=l42 lab=stage2}
C {lab_pin.sym} 1620 330 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 1620 300 0 1 {name=l44 lab=vss}
T {stage 3 pull-down} 1650 230 0 0 0.2 0.2 {}
C {pfet.sym} 2000 300 0 0 {name=NP6 model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 2020 270 0 1 {name=l45 lab=q}
C {lab_pin.sym} 1980 300 0 0 {name=l46 lab=stage3}
C {lab_pin.sym} 2020 330 0 1 {name=l47 lab=vdd}
C {lab_pin.sym} 2020 300 0 1 {name=l48 lab=vdd}
T {q drives about 30 fins of clock pins} 2050 230 0 0 0.2 0.2 {}
C {nfet.sym} 0 600 0 0 {name=N7 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 20 570 0 1 {name=l49 lab=q}
C {lab_pin.sym} -20 600 0 0 {name=l50 lab=stage3}
C {lab_pin.sym} 20 630 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 20 600 0 1 {name=l52 lab=vss}
T {q drives about 30 fins of clock pins} 50 530 0 0 0.2 0.2 {}
C {pfet.sym} 400 600 0 0 {name=NP7 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 420 570 0 1 {name=l53 lab=qb}
C {lab_pin.sym} 380 600 0 0 {name=l54 lab=q}
C {lab_pin.sym} 420 630 0 1 {name=l55 lab=vdd}
C {lab_pin.sym} 420 600 0 1 {name=l56 lab=vdd}
T {qb, light load} 450 530 0 0 0.2 0.2 {}
C {nfet.sym} 800 600 0 0 {name=N8 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 820 570 0 1 {name=l57 lab=qb}
C {lab_pin.sym} 780 600 0 0 {name=l58 lab=q}
C {lab_pin.sym} 820 630 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 820 600 0 1 {name=l60 lab=vss}
T {qb, light load} 850 530 0 0 0.2 0.2 {}
C {capa.sym} 0 1100 0 0 {name=C1 value="\{0.15f*cfac\}" m=1}
C {lab_pin.sym} 0 1070 0 1 {name=l61 lab=stack1}
C {lab_pin.sym} 0 1130 0 1 {name=l62 lab=vss}
C {capa.sym} 200 1100 0 0 {name=C2 value="\{0.15f*cfac\}" m=1}
C {lab_pin.sym} 200 1070 0 1 {name=l63 lab=stage3}
C {lab_pin.sym} 200 1130 0 1 {name=l64 lab=vss}
C {capa.sym} 400 1100 0 0 {name=C3 value="\{0.15f*cfac\}" m=1}
C {lab_pin.sym} 400 1070 0 1 {name=l65 lab=stage1}
C {lab_pin.sym} 400 1130 0 1 {name=l66 lab=vss}
C {capa.sym} 600 1100 0 0 {name=C4 value="\{0.15f*cfac\}" m=1}
C {lab_pin.sym} 600 1070 0 1 {name=l67 lab=stack2}
C {lab_pin.sym} 600 1130 0 1 {name=l68 lab=vss}
C {capa.sym} 800 1100 0 0 {name=C5 value="\{0.15f*cfac\}" m=1}
C {lab_pin.sym} 800 1070 0 1 {name=l69 lab=stage2}
C {lab_pin.sym} 800 1130 0 1 {name=l70 lab=vss}
C {capa.sym} 1000 1100 0 0 {name=C6 value="\{0.15f*cfac\}" m=1}
C {lab_pin.sym} 1000 1070 0 1 {name=l71 lab=stack3}
C {lab_pin.sym} 1000 1130 0 1 {name=l72 lab=vss}
C {capa.sym} 1200 1100 0 0 {name=C7 value="\{0.15f*cfac\}" m=1}
C {lab_pin.sym} 1200 1070 0 1 {name=l73 lab=stack4}
C {lab_pin.sym} 1200 1130 0 1 {name=l74 lab=vss}
T {wire load, 0.15 fF per internal net} 0 1000 0 0 0.2 0.2 {}
