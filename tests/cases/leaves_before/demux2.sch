v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -600 0 0 {name=p1 lab=d}
C {ipin.sym} -400 -560 0 0 {name=p2 lab=ck}
C {ipin.sym} -400 -520 0 0 {name=p3 lab=rst}
C {opin.sym} -400 -480 0 0 {name=p4 lab=q0}
C {opin.sym} -400 -440 0 0 {name=p5 lab=q1}
C {iopin.sym} -400 -400 0 0 {name=p6 lab=vdd}
C {iopin.sym} -400 -360 0 0 {name=p7 lab=vss}
C {pfet.sym} 0 0 0 0 {name=NP1 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=ckb}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ck}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {local clock, drives two flops} 50 -70 0 0 0.2 0.2 {}
C {nfet.sym} 400 0 0 0 {name=N1 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 420 -30 0 1 {name=l5 lab=ckb}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=ck}
C {lab_pin.sym} 420 30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 420 0 0 1 {name=l8 lab=vss}
T {local clock, drives two flops} 450 -70 0 0 0.2 0.2 {}
C {pfet.sym} 800 0 0 0 {name=NP2 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 820 -30 0 1 {name=l9 lab=ckt}
C {lab_pin.sym} 780 0 0 0 {name=l10 lab=ckb}
C {lab_pin.sym} 820 30 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 820 0 0 1 {name=l12 lab=vdd}
T {true clock for the rising-edge flop} 850 -70 0 0 0.2 0.2 {}
C {nfet.sym} 1200 0 0 0 {name=N2 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1220 -30 0 1 {name=l13 lab=ckt}
C {lab_pin.sym} 1180 0 0 0 {name=l14 lab=ckb}
C {lab_pin.sym} 1220 30 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 1220 0 0 1 {name=l16 lab=vss}
T {true clock for the rising-edge flop} 1250 -70 0 0 0.2 0.2 {}
C {pfet.sym} 1600 0 0 0 {name=NP3 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1620 -30 0 1 {name=l17 lab=early_stack1}
C {lab_pin.sym} 1580 0 0 0 {name=l18 lab=d}
C {lab_pin.sym} 1620 30 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 1620 0 0 1 {name=l20 lab=vdd}
T {stage 1 pull-up, two in series} 1650 -70 0 0 0.2 0.2 {}
C {pfet.sym} 2000 0 0 0 {name=NP4 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 2020 -30 0 1 {name=l21 lab=early_stage1}
C {lab_pin.sym} 1980 0 0 0 {name=l22 lab=ckt}
C {lab_pin.sym} 2020 30 0 1 {name=l23 lab=early_stack1}
C {lab_pin.sym} 2020 0 0 1 {name=l24 lab=vdd}
T {stage 1 clock, off while ck is high} 2050 -70 0 0 0.2 0.2 {}
C {nfet.sym} 0 300 0 0 {name=N3 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 270 0 1 {name=l25 lab=early_stage1}
C {lab_pin.sym} -20 300 0 0 {name=l26 lab=d}
C {lab_pin.sym} 20 330 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 20 300 0 1 {name=l28 lab=vss}
T {stage 1 pull-down} 50 230 0 0 0.2 0.2 {}
C {pfet.sym} 400 300 0 0 {name=NP5 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 420 270 0 1 {name=l29 lab=early_stack2}
C {lab_pin.sym} 380 300 0 0 {name=l30 lab=rst}
C {lab_pin.sym} 420 330 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 420 300 0 1 {name=l32 lab=vdd}
T {reset cuts the precharge} 450 230 0 0 0.2 0.2 {}
C {pfet.sym} 800 300 0 0 {name=NP6 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 820 270 0 1 {name=l33 lab=early_stage2}
C {lab_pin.sym} 780 300 0 0 {name=l34 lab=ckt}
C {lab_pin.sym} 820 330 0 1 {name=l35 lab=early_stack2}
C {lab_pin.sym} 820 300 0 1 {name=l36 lab=vdd}
T {stage 2 precharge while ck is low} 850 230 0 0 0.2 0.2 {}
C {nfet.sym} 1200 300 0 0 {name=N4 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1220 270 0 1 {name=l37 lab=early_stage2}
C {lab_pin.sym} 1180 300 0 0 {name=l38 lab=early_stage1}
C {lab_pin.sym} 1220 330 0 1 {name=l39 lab=early_stack3}
C {lab_pin.sym} 1220 300 0 1 {name=l40 lab=vss}
T {stage 2 evaluate} 1250 230 0 0 0.2 0.2 {}
C {nfet.sym} 1600 300 0 0 {name=N5 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1620 270 0 1 {name=l41 lab=early_stack3}
C {lab_pin.sym} 1580 300 0 0 {name=l42 lab=ckt}
C {lab_pin.sym} 1620 330 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 1620 300 0 1 {name=l44 lab=vss}
T {stage 2 clock foot} 1650 230 0 0 0.2 0.2 {}
C {nfet.sym} 2000 300 0 0 {name=N6 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2020 270 0 1 {name=l45 lab=early_stage2}
C {lab_pin.sym} 1980 300 0 0 {name=l46 lab=rst}
C {lab_pin.sym} 2020 330 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 2020 300 0 1 {name=l48 lab=vss}
T {reset holds stage 2 low} 2050 230 0 0 0.2 0.2 {}
C {pfet.sym} 0 600 0 0 {name=NP7 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 570 0 1 {name=l49 lab=early_stage3}
C {lab_pin.sym} -20 600 0 0 {name=l50 lab=early_stage2}
C {lab_pin.sym} 20 630 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 20 600 0 1 {name=l52 lab=vdd}
T {stage 3 pull-up} 50 530 0 0 0.2 0.2 {}
C {nfet.sym} 400 600 0 0 {name=N7 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 420 570 0 1 {name=l53 lab=early_stage3}
C {lab_pin.sym} 380 600 0 0 {name=l54 lab=ckt}
C {lab_pin.sym} 420 630 0 1 {name=l55 lab=early_stack4}
C {lab_pin.sym} 420 600 0 1 {name=l56 lab=vss}
T {stage 3 clock, 1 fin limits the dip while q stays low} 450 530 0 0 0.2 0.2 {}
C {nfet.sym} 800 600 0 0 {name=N8 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 820 570 0 1 {name=l57 lab=early_stack4}
C {lab_pin.sym} 780 600 0 0 {name=l58 lab=early_stage2}
C {lab_pin.sym} 820 630 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 820 600 0 1 {name=l60 lab=vss}
T {stage 3 pull-down} 850 530 0 0 0.2 0.2 {}
C {pfet.sym} 1200 600 0 0 {name=NP8 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1220 570 0 1 {name=l61 lab=early}
C {lab_pin.sym} 1180 600 0 0 {name=l62 lab=early_stage3}
C {lab_pin.sym} 1220 630 0 1 {name=l63 lab=vdd}
C {lab_pin.sym} 1220 600 0 1 {name=l64 lab=vdd}
T {early bit, one flop load} 1250 530 0 0 0.2 0.2 {}
C {nfet.sym} 1600 600 0 0 {name=N9 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1620 570 0 1 {name=l65 lab=early}
C {lab_pin.sym} 1580 600 0 0 {name=l66 lab=early_stage3}
C {lab_pin.sym} 1620 630 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 1620 600 0 1 {name=l68 lab=vss}
T {early bit, one flop load} 1650 530 0 0 0.2 0.2 {}
C {pfet.sym} 2000 600 0 0 {name=NP9 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 2020 570 0 1 {name=l69 lab=old_stack1}
C {lab_pin.sym} 1980 600 0 0 {name=l70 lab=early}
C {lab_pin.sym} 2020 630 0 1 {name=l71 lab=vdd}
C {lab_pin.sym} 2020 600 0 1 {name=l72 lab=vdd}
T {stage 1 pull-up, two in series} 2050 530 0 0 0.2 0.2 {}
C {pfet.sym} 0 900 0 0 {name=NP10 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 870 0 1 {name=l73 lab=old_stage1}
C {lab_pin.sym} -20 900 0 0 {name=l74 lab=ckb}
C {lab_pin.sym} 20 930 0 1 {name=l75 lab=old_stack1}
C {lab_pin.sym} 20 900 0 1 {name=l76 lab=vdd}
T {stage 1 clock, off while ck is high} 50 830 0 0 0.2 0.2 {}
C {nfet.sym} 400 900 0 0 {name=N10 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 420 870 0 1 {name=l77 lab=old_stage1}
C {lab_pin.sym} 380 900 0 0 {name=l78 lab=early}
C {lab_pin.sym} 420 930 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 420 900 0 1 {name=l80 lab=vss}
T {stage 1 pull-down} 450 830 0 0 0.2 0.2 {}
C {pfet.sym} 800 900 0 0 {name=NP11 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 820 870 0 1 {name=l81 lab=old_stack2}
C {lab_pin.sym} 780 900 0 0 {name=l82 lab=rst}
C {lab_pin.sym} 820 930 0 1 {name=l83 lab=vdd}
C {lab_pin.sym} 820 900 0 1 {name=l84 lab=vdd}
T {reset cuts the precharge} 850 830 0 0 0.2 0.2 {}
C {pfet.sym} 1200 900 0 0 {name=NP12 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1220 870 0 1 {name=l85 lab=old_stage2}
C {lab_pin.sym} 1180 900 0 0 {name=l86 lab=ckb}
C {lab_pin.sym} 1220 930 0 1 {name=l87 lab=old_stack2}
C {lab_pin.sym} 1220 900 0 1 {name=l88 lab=vdd}
T {stage 2 precharge while ck is low} 1250 830 0 0 0.2 0.2 {}
C {nfet.sym} 1600 900 0 0 {name=N11 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1620 870 0 1 {name=l89 lab=old_stage2}
C {lab_pin.sym} 1580 900 0 0 {name=l90 lab=old_stage1}
C {lab_pin.sym} 1620 930 0 1 {name=l91 lab=old_stack3}
C {lab_pin.sym} 1620 900 0 1 {name=l92 lab=vss}
T {stage 2 evaluate} 1650 830 0 0 0.2 0.2 {}
C {nfet.sym} 2000 900 0 0 {name=N12 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 2020 870 0 1 {name=l93 lab=old_stack3}
C {lab_pin.sym} 1980 900 0 0 {name=l94 lab=ckb}
C {lab_pin.sym} 2020 930 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 2020 900 0 1 {name=l96 lab=vss}
T {stage 2 clock foot} 2050 830 0 0 0.2 0.2 {}
C {nfet.sym} 0 1200 0 0 {name=N13 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 1170 0 1 {name=l97 lab=old_stage2}
C {lab_pin.sym} -20 1200 0 0 {name=l98 lab=rst}
C {lab_pin.sym} 20 1230 0 1 {name=l99 lab=vss}
C {lab_pin.sym} 20 1200 0 1 {name=l100 lab=vss}
T {reset holds stage 2 low} 50 1130 0 0 0.2 0.2 {}
C {pfet.sym} 400 1200 0 0 {name=NP13 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 420 1170 0 1 {name=l101 lab=old_stage3}
C {lab_pin.sym} 380 1200 0 0 {name=l102 lab=old_stage2}
C {lab_pin.sym} 420 1230 0 1 {name=l103 lab=vdd}
C {lab_pin.sym} 420 1200 0 1 {name=l104 lab=vdd}
T {stage 3 pull-up} 450 1130 0 0 0.2 0.2 {}
C {nfet.sym} 800 1200 0 0 {name=N14 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 820 1170 0 1 {name=l105 lab=old_stage3}
C {lab_pin.sym} 780 1200 0 0 {name=l106 lab=ckb}
C {lab_pin.sym} 820 1230 0 1 {name=l107 lab=old_stack4}
C {lab_pin.sym} 820 1200 0 1 {name=l108 lab=vss}
T {stage 3 clock, 1 fin limits the dip while q stays low} 850 1130 0 0 0.2 0.2 {}
C {nfet.sym} 1200 1200 0 0 {name=N15 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1220 1170 0 1 {name=l109 lab=old_stack4}
C {lab_pin.sym} 1180 1200 0 0 {name=l110 lab=old_stage2}
C {lab_pin.sym} 1220 1230 0 1 {name=l111 lab=vss}
C {lab_pin.sym} 1220 1200 0 1 {name=l112 lab=vss}
T {stage 3 pull-down} 1250 1130 0 0 0.2 0.2 {}
C {pfet.sym} 1600 1200 0 0 {name=NP14 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1620 1170 0 1 {name=l113 lab=q0}
C {lab_pin.sym} 1580 1200 0 0 {name=l114 lab=old_stage3}
C {lab_pin.sym} 1620 1230 0 1 {name=l115 lab=vdd}
C {lab_pin.sym} 1620 1200 0 1 {name=l116 lab=vdd}
T {q0 output buffer} 1650 1130 0 0 0.2 0.2 {}
C {nfet.sym} 2000 1200 0 0 {name=N16 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 2020 1170 0 1 {name=l117 lab=q0}
C {lab_pin.sym} 1980 1200 0 0 {name=l118 lab=old_stage3}
C {lab_pin.sym} 2020 1230 0 1 {name=l119 lab=vss}
C {lab_pin.sym} 2020 1200 0 1 {name=l120 lab=vss}
T {q0 output buffer} 2050 1130 0 0 0.2 0.2 {}
C {pfet.sym} 0 1500 0 0 {name=NP15 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 1470 0 1 {name=l121 lab=new_stack1}
C {lab_pin.sym} -20 1500 0 0 {name=l122 lab=d}
C {lab_pin.sym} 20 1530 0 1 {name=l123 lab=vdd}
C {lab_pin.sym} 20 1500 0 1 {name=l124 lab=vdd}
T {stage 1 pull-up, two in series} 50 1430 0 0 0.2 0.2 {}
C {pfet.sym} 400 1500 0 0 {name=NP16 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 420 1470 0 1 {name=l125 lab=new_stage1}
C {lab_pin.sym} 380 1500 0 0 {name=l126 lab=ckb}
C {lab_pin.sym} 420 1530 0 1 {name=l127 lab=new_stack1}
C {lab_pin.sym} 420 1500 0 1 {name=l128 lab=vdd}
T {stage 1 clock, off while ck is high} 450 1430 0 0 0.2 0.2 {}
C {nfet.sym} 800 1500 0 0 {name=N17 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 820 1470 0 1 {name=l129 lab=new_stage1}
C {lab_pin.sym} 780 1500 0 0 {name=l130 lab=d}
C {lab_pin.sym} 820 1530 0 1 {name=l131 lab=vss}
C {lab_pin.sym} 820 1500 0 1 {name=l132 lab=vss}
T {stage 1 pull-down} 850 1430 0 0 0.2 0.2 {}
C {pfet.sym} 1200 1500 0 0 {name=NP17 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1220 1470 0 1 {name=l133 lab=new_stack2}
C {lab_pin.sym} 1180 1500 0 0 {name=l134 lab=rst}
C {lab_pin.sym} 1220 1530 0 1 {name=l135 lab=vdd}
C {lab_pin.sym} 1220 1500 0 1 {name=l136 lab=vdd}
T {reset cuts the precharge} 1250 1430 0 0 0.2 0.2 {}
C {pfet.sym} 1600 1500 0 0 {name=NP18 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1620 1470 0 1 {name=l137 lab=new_stage2}
C {lab_pin.sym} 1580 1500 0 0 {name=l138 lab=ckb}
C {lab_pin.sym} 1620 1530 0 1 {name=l139 lab=new_stack2}
C {lab_pin.sym} 1620 1500 0 1 {name=l140 lab=vdd}
T {stage 2 precharge while ck is low} 1650 1430 0 0 0.2 0.2 {}
C {nfet.sym} 2000 1500 0 0 {name=N18 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 2020 1470 0 1 {name=l141 lab=new_stage2}
C {lab_pin.sym} 1980 1500 0 0 {name=l142 lab=new_stage1}
C {lab_pin.sym} 2020 1530 0 1 {name=l143 lab=new_stack3}
C {lab_pin.sym} 2020 1500 0 1 {name=l144 lab=vss}
T {stage 2 evaluate} 2050 1430 0 0 0.2 0.2 {}
C {nfet.sym} 0 1800 0 0 {name=N19 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 1770 0 1 {name=l145 lab=new_stack3}
C {lab_pin.sym} -20 1800 0 0 {name=l146 lab=ckb}
C {lab_pin.sym} 20 1830 0 1 {name=l147 lab=vss}
C {lab_pin.sym} 20 1800 0 1 {name=l148 lab=vss}
T {stage 2 clock foot} 50 1730 0 0 0.2 0.2 {}
C {nfet.sym} 400 1800 0 0 {name=N20 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 420 1770 0 1 {name=l149 lab=new_stage2}
C {lab_pin.sym} 380 1800 0 0 {name=l150 lab=rst}
C {lab_pin.sym} 420 1830 0 1 {name=l151 lab=vss}
C {lab_pin.sym} 420 1800 0 1 {name=l152 lab=vss}
T {reset holds stage 2 low} 450 1730 0 0 0.2 0.2 {}
C {pfet.sym} 800 1800 0 0 {name=NP19 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 820 1770 0 1 {name=l153 lab=new_stage3}
C {lab_pin.sym} 780 1800 0 0 {name=l154 lab=new_stage2}
C {lab_pin.sym} 820 1830 0 1 {name=l155 lab=vdd}
C {lab_pin.sym} 820 1800 0 1 {name=l156 lab=vdd}
T {stage 3 pull-up} 850 1730 0 0 0.2 0.2 {}
C {nfet.sym} 1200 1800 0 0 {name=N21 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1220 1770 0 1 {name=l157 lab=new_stage3}
C {lab_pin.sym} 1180 1800 0 0 {name=l158 lab=ckb}
C {lab_pin.sym} 1220 1830 0 1 {name=l159 lab=new_stack4}
C {lab_pin.sym} 1220 1800 0 1 {name=l160 lab=vss}
T {stage 3 clock, 1 fin limits the dip while q stays low} 1250 1730 0 0 0.2 0.2 {}
C {nfet.sym} 1600 1800 0 0 {name=N22 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1620 1770 0 1 {name=l161 lab=new_stack4}
C {lab_pin.sym} 1580 1800 0 0 {name=l162 lab=new_stage2}
C {lab_pin.sym} 1620 1830 0 1 {name=l163 lab=vss}
C {lab_pin.sym} 1620 1800 0 1 {name=l164 lab=vss}
T {stage 3 pull-down} 1650 1730 0 0 0.2 0.2 {}
C {pfet.sym} 2000 1800 0 0 {name=NP20 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 2020 1770 0 1 {name=l165 lab=q1}
C {lab_pin.sym} 1980 1800 0 0 {name=l166 lab=new_stage3}
C {lab_pin.sym} 2020 1830 0 1 {name=l167 lab=vdd}
C {lab_pin.sym} 2020 1800 0 1 {name=l168 lab=vdd}
T {q1 output buffer} 2050 1730 0 0 0.2 0.2 {}
C {nfet.sym} 0 2100 0 0 {name=N23 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 2070 0 1 {name=l169 lab=q1}
C {lab_pin.sym} -20 2100 0 0 {name=l170 lab=new_stage3}
C {lab_pin.sym} 20 2130 0 1 {name=l171 lab=vss}
C {lab_pin.sym} 20 2100 0 1 {name=l172 lab=vss}
T {q1 output buffer} 50 2030 0 0 0.2 0.2 {}
C {capa.sym} 0 2600 0 0 {name=C1 value="\{0.15f*cfac\}" m=1}
C {lab_pin.sym} 0 2570 0 1 {name=l173 lab=ckb}
C {lab_pin.sym} 0 2630 0 1 {name=l174 lab=vss}
C {capa.sym} 200 2600 0 0 {name=C2 value="\{0.15f*cfac\}" m=1}
C {lab_pin.sym} 200 2570 0 1 {name=l175 lab=ckt}
C {lab_pin.sym} 200 2630 0 1 {name=l176 lab=vss}
C {capa.sym} 400 2600 0 0 {name=C3 value="\{0.15f*cfac\}" m=1}
C {lab_pin.sym} 400 2570 0 1 {name=l177 lab=early_stack1}
C {lab_pin.sym} 400 2630 0 1 {name=l178 lab=vss}
C {capa.sym} 600 2600 0 0 {name=C4 value="\{0.15f*cfac\}" m=1}
C {lab_pin.sym} 600 2570 0 1 {name=l179 lab=early_stage1}
C {lab_pin.sym} 600 2630 0 1 {name=l180 lab=vss}
C {capa.sym} 800 2600 0 0 {name=C5 value="\{0.15f*cfac\}" m=1}
C {lab_pin.sym} 800 2570 0 1 {name=l181 lab=early_stack2}
C {lab_pin.sym} 800 2630 0 1 {name=l182 lab=vss}
C {capa.sym} 1000 2600 0 0 {name=C6 value="\{0.15f*cfac\}" m=1}
C {lab_pin.sym} 1000 2570 0 1 {name=l183 lab=early_stage2}
C {lab_pin.sym} 1000 2630 0 1 {name=l184 lab=vss}
C {capa.sym} 1200 2600 0 0 {name=C7 value="\{0.15f*cfac\}" m=1}
C {lab_pin.sym} 1200 2570 0 1 {name=l185 lab=early_stack3}
C {lab_pin.sym} 1200 2630 0 1 {name=l186 lab=vss}
C {capa.sym} 1400 2600 0 0 {name=C8 value="\{0.15f*cfac\}" m=1}
C {lab_pin.sym} 1400 2570 0 1 {name=l187 lab=early_stage3}
C {lab_pin.sym} 1400 2630 0 1 {name=l188 lab=vss}
C {capa.sym} 1600 2600 0 0 {name=C9 value="\{0.15f*cfac\}" m=1}
C {lab_pin.sym} 1600 2570 0 1 {name=l189 lab=early_stack4}
C {lab_pin.sym} 1600 2630 0 1 {name=l190 lab=vss}
C {capa.sym} 1800 2600 0 0 {name=C10 value="\{0.15f*cfac\}" m=1}
C {lab_pin.sym} 1800 2570 0 1 {name=l191 lab=early}
C {lab_pin.sym} 1800 2630 0 1 {name=l192 lab=vss}
C {capa.sym} 0 2800 0 0 {name=C11 value="\{0.15f*cfac\}" m=1}
C {lab_pin.sym} 0 2770 0 1 {name=l193 lab=old_stack1}
C {lab_pin.sym} 0 2830 0 1 {name=l194 lab=vss}
C {capa.sym} 200 2800 0 0 {name=C12 value="\{0.15f*cfac\}" m=1}
C {lab_pin.sym} 200 2770 0 1 {name=l195 lab=old_stage1}
C {lab_pin.sym} 200 2830 0 1 {name=l196 lab=vss}
C {capa.sym} 400 2800 0 0 {name=C13 value="\{0.15f*cfac\}" m=1}
C {lab_pin.sym} 400 2770 0 1 {name=l197 lab=old_stack2}
C {lab_pin.sym} 400 2830 0 1 {name=l198 lab=vss}
C {capa.sym} 600 2800 0 0 {name=C14 value="\{0.15f*cfac\}" m=1}
C {lab_pin.sym} 600 2770 0 1 {name=l199 lab=old_stage2}
C {lab_pin.sym} 600 2830 0 1 {name=l200 lab=vss}
C {capa.sym} 800 2800 0 0 {name=C15 value="\{0.15f*cfac\}" m=1}
C {lab_pin.sym} 800 2770 0 1 {name=l201 lab=old_stack3}
C {lab_pin.sym} 800 2830 0 1 {name=l202 lab=vss}
C {capa.sym} 1000 2800 0 0 {name=C16 value="\{0.15f*cfac\}" m=1}
C {lab_pin.sym} 1000 2770 0 1 {name=l203 lab=old_stage3}
C {lab_pin.sym} 1000 2830 0 1 {name=l204 lab=vss}
C {capa.sym} 1200 2800 0 0 {name=C17 value="\{0.15f*cfac\}" m=1}
C {lab_pin.sym} 1200 2770 0 1 {name=l205 lab=old_stack4}
C {lab_pin.sym} 1200 2830 0 1 {name=l206 lab=vss}
C {capa.sym} 1400 2800 0 0 {name=C18 value="\{0.15f*cfac\}" m=1}
C {lab_pin.sym} 1400 2770 0 1 {name=l207 lab=new_stack1}
C {lab_pin.sym} 1400 2830 0 1 {name=l208 lab=vss}
C {capa.sym} 1600 2800 0 0 {name=C19 value="\{0.15f*cfac\}" m=1}
C {lab_pin.sym} 1600 2770 0 1 {name=l209 lab=new_stage1}
C {lab_pin.sym} 1600 2830 0 1 {name=l210 lab=vss}
C {capa.sym} 1800 2800 0 0 {name=C20 value="\{0.15f*cfac\}" m=1}
C {lab_pin.sym} 1800 2770 0 1 {name=l211 lab=new_stack2}
C {lab_pin.sym} 1800 2830 0 1 {name=l212 lab=vss}
C {capa.sym} 0 3000 0 0 {name=C21 value="\{0.15f*cfac\}" m=1}
C {lab_pin.sym} 0 2970 0 1 {name=l213 lab=new_stage2}
C {lab_pin.sym} 0 3030 0 1 {name=l214 lab=vss}
C {capa.sym} 200 3000 0 0 {name=C22 value="\{0.15f*cfac\}" m=1}
C {lab_pin.sym} 200 2970 0 1 {name=l215 lab=new_stack3}
C {lab_pin.sym} 200 3030 0 1 {name=l216 lab=vss}
C {capa.sym} 400 3000 0 0 {name=C23 value="\{0.15f*cfac\}" m=1}
C {lab_pin.sym} 400 2970 0 1 {name=l217 lab=new_stage3}
C {lab_pin.sym} 400 3030 0 1 {name=l218 lab=vss}
C {capa.sym} 600 3000 0 0 {name=C24 value="\{0.15f*cfac\}" m=1}
C {lab_pin.sym} 600 2970 0 1 {name=l219 lab=new_stack4}
C {lab_pin.sym} 600 3030 0 1 {name=l220 lab=vss}
T {wire load, 0.15 fF per internal net} 0 2500 0 0 0.2 0.2 {}
