v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {StrongARM slicer with threshold pair and 5-bit capacitor trim} -400 -300 0 0 0.3 0.3 {}
C {ipin.sym} -400 -200 0 0 {name=p1 lab=in_p}
C {ipin.sym} -400 -160 0 0 {name=p2 lab=in_n}
C {ipin.sym} -400 -120 0 0 {name=p3 lab=th_p}
C {ipin.sym} -400 -80 0 0 {name=p4 lab=th_n}
C {ipin.sym} -400 -40 0 0 {name=p5 lab=t0}
C {ipin.sym} -400 0 0 0 {name=p6 lab=t1}
C {ipin.sym} -400 40 0 0 {name=p7 lab=t2}
C {ipin.sym} -400 80 0 0 {name=p8 lab=t3}
C {ipin.sym} -400 120 0 0 {name=p9 lab=t4}
C {ipin.sym} -400 160 0 0 {name=p10 lab=ck}
C {opin.sym} -400 200 0 0 {name=p11 lab=s_b}
C {opin.sym} -400 240 0 0 {name=p12 lab=r_b}
C {iopin.sym} -400 280 0 0 {name=p13 lab=vdd}
C {iopin.sym} -400 320 0 0 {name=p14 lab=vss}
C {nfet.sym} 0 0 0 0 {name=N1 model=nmos_lvt l=20n nfin=8}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=tail}
C {lab_pin.sym} -20 0 0 1 {name=l2 lab=ck}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {clocked tail, sized for 8 mV in 40 ps at ss} 40 -70 0 0 0.15 0.15 {}
C {nfet.sym} 300 0 0 0 {name=N2 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 320 -30 0 1 {name=l5 lab=x_p}
C {lab_pin.sym} 280 0 0 1 {name=l6 lab=in_p}
C {lab_pin.sym} 320 30 0 1 {name=l7 lab=tail}
C {lab_pin.sym} 320 0 0 1 {name=l8 lab=vss}
T {input pair} 340 -70 0 0 0.15 0.15 {}
C {nfet.sym} 600 0 0 0 {name=N3 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 620 -30 0 1 {name=l9 lab=x_n}
C {lab_pin.sym} 580 0 0 1 {name=l10 lab=in_n}
C {lab_pin.sym} 620 30 0 1 {name=l11 lab=tail}
C {lab_pin.sym} 620 0 0 1 {name=l12 lab=vss}
T {input pair} 640 -70 0 0 0.15 0.15 {}
C {nfet.sym} 900 0 0 0 {name=N4 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 920 -30 0 1 {name=l13 lab=x_n}
C {lab_pin.sym} 880 0 0 1 {name=l14 lab=th_p}
C {lab_pin.sym} 920 30 0 1 {name=l15 lab=tail}
C {lab_pin.sym} 920 0 0 1 {name=l16 lab=vss}
T {threshold pair, same size as the input pair so k is near 1} 940 -70 0 0 0.15 0.15 {}
C {nfet.sym} 1200 0 0 0 {name=N5 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 1220 -30 0 1 {name=l17 lab=x_p}
C {lab_pin.sym} 1180 0 0 1 {name=l18 lab=th_n}
C {lab_pin.sym} 1220 30 0 1 {name=l19 lab=tail}
C {lab_pin.sym} 1220 0 0 1 {name=l20 lab=vss}
T {threshold pair, same size as the input pair so k is near 1} 1240 -70 0 0 0.15 0.15 {}
C {nfet.sym} 1500 0 0 0 {name=N6 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 1520 -30 0 1 {name=l21 lab=s_b}
C {lab_pin.sym} 1480 0 0 1 {name=l22 lab=r_b}
C {lab_pin.sym} 1520 30 0 1 {name=l23 lab=x_p}
C {lab_pin.sym} 1520 0 0 1 {name=l24 lab=vss}
T {latch NMOS} 1540 -70 0 0 0.15 0.15 {}
C {nfet.sym} 1800 0 0 0 {name=N7 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 1820 -30 0 1 {name=l25 lab=r_b}
C {lab_pin.sym} 1780 0 0 1 {name=l26 lab=s_b}
C {lab_pin.sym} 1820 30 0 1 {name=l27 lab=x_n}
C {lab_pin.sym} 1820 0 0 1 {name=l28 lab=vss}
T {latch NMOS} 1840 -70 0 0 0.15 0.15 {}
C {pfet.sym} 2100 0 0 0 {name=N8 model=pmos_lvt l=20n nfin=3}
C {lab_pin.sym} 2120 -30 0 1 {name=l29 lab=s_b}
C {lab_pin.sym} 2080 0 0 1 {name=l30 lab=r_b}
C {lab_pin.sym} 2120 30 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 2120 0 0 1 {name=l32 lab=vdd}
T {latch PMOS} 2140 -70 0 0 0.15 0.15 {}
C {pfet.sym} 0 300 0 0 {name=N9 model=pmos_lvt l=20n nfin=3}
C {lab_pin.sym} 20 270 0 1 {name=l33 lab=r_b}
C {lab_pin.sym} -20 300 0 1 {name=l34 lab=s_b}
C {lab_pin.sym} 20 330 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 20 300 0 1 {name=l36 lab=vdd}
T {latch PMOS} 40 230 0 0 0.15 0.15 {}
C {pfet.sym} 300 300 0 0 {name=N10 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 320 270 0 1 {name=l37 lab=s_b}
C {lab_pin.sym} 280 300 0 1 {name=l38 lab=ck}
C {lab_pin.sym} 320 330 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 320 300 0 1 {name=l40 lab=vdd}
T {output precharge} 340 230 0 0 0.15 0.15 {}
C {pfet.sym} 600 300 0 0 {name=N11 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 620 270 0 1 {name=l41 lab=r_b}
C {lab_pin.sym} 580 300 0 1 {name=l42 lab=ck}
C {lab_pin.sym} 620 330 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 620 300 0 1 {name=l44 lab=vdd}
T {output precharge} 640 230 0 0 0.15 0.15 {}
C {pfet.sym} 900 300 0 0 {name=N12 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 920 270 0 1 {name=l45 lab=x_p}
C {lab_pin.sym} 880 300 0 1 {name=l46 lab=ck}
C {lab_pin.sym} 920 330 0 1 {name=l47 lab=vdd}
C {lab_pin.sym} 920 300 0 1 {name=l48 lab=vdd}
T {integration node precharge} 940 230 0 0 0.15 0.15 {}
C {pfet.sym} 1200 300 0 0 {name=N13 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1220 270 0 1 {name=l49 lab=x_n}
C {lab_pin.sym} 1180 300 0 1 {name=l50 lab=ck}
C {lab_pin.sym} 1220 330 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 1220 300 0 1 {name=l52 lab=vdd}
T {integration node precharge} 1240 230 0 0 0.15 0.15 {}
C {pfet.sym} 1500 300 0 0 {name=N14 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1520 270 0 1 {name=l53 lab=t0_b}
C {lab_pin.sym} 1480 300 0 1 {name=l54 lab=t0}
C {lab_pin.sym} 1520 330 0 1 {name=l55 lab=vdd}
C {lab_pin.sym} 1520 300 0 1 {name=l56 lab=vdd}
T {static trim inverter} 1540 230 0 0 0.15 0.15 {}
C {nfet.sym} 1800 300 0 0 {name=N15 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1820 270 0 1 {name=l57 lab=t0_b}
C {lab_pin.sym} 1780 300 0 1 {name=l58 lab=t0}
C {lab_pin.sym} 1820 330 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 1820 300 0 1 {name=l60 lab=vss}
T {static trim inverter} 1840 230 0 0 0.15 0.15 {}
C {pfet.sym} 2100 300 0 0 {name=N16 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2120 270 0 1 {name=l61 lab=t0_d}
C {lab_pin.sym} 2080 300 0 1 {name=l62 lab=t0_b}
C {lab_pin.sym} 2120 330 0 1 {name=l63 lab=vdd}
C {lab_pin.sym} 2120 300 0 1 {name=l64 lab=vdd}
T {second inverter so both sides are driven alike} 2140 230 0 0 0.15 0.15 {}
C {nfet.sym} 0 600 0 0 {name=N17 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 570 0 1 {name=l65 lab=t0_d}
C {lab_pin.sym} -20 600 0 1 {name=l66 lab=t0_b}
C {lab_pin.sym} 20 630 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 20 600 0 1 {name=l68 lab=vss}
T {second inverter so both sides are driven alike} 40 530 0 0 0.15 0.15 {}
C {capa.sym} 300 600 0 0 {name=C1 value="\{0.0348f*cfac\}" m=1}
C {lab_pin.sym} 300 570 0 1 {name=l69 lab=x_p}
C {lab_pin.sym} 300 630 0 1 {name=l70 lab=trim_p0}
T {weight 1, sized for the step in series with its node} 340 530 0 0 0.15 0.15 {}
C {nfet.sym} 600 600 0 0 {name=N18 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 620 570 0 1 {name=l71 lab=trim_p0}
C {lab_pin.sym} 580 600 0 1 {name=l72 lab=t0_d}
C {lab_pin.sym} 620 630 0 1 {name=l73 lab=vss}
C {lab_pin.sym} 620 600 0 1 {name=l74 lab=vss}
T {trim switch} 640 530 0 0 0.15 0.15 {}
C {capa.sym} 900 600 0 0 {name=C2 value="\{0.0348f*cfac\}" m=1}
C {lab_pin.sym} 900 570 0 1 {name=l75 lab=x_n}
C {lab_pin.sym} 900 630 0 1 {name=l76 lab=trim_n0}
T {weight 1, sized for the step in series with its node} 940 530 0 0 0.15 0.15 {}
C {nfet.sym} 1200 600 0 0 {name=N19 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1220 570 0 1 {name=l77 lab=trim_n0}
C {lab_pin.sym} 1180 600 0 1 {name=l78 lab=t0_b}
C {lab_pin.sym} 1220 630 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 1220 600 0 1 {name=l80 lab=vss}
T {trim switch} 1240 530 0 0 0.15 0.15 {}
C {pfet.sym} 1500 600 0 0 {name=N20 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1520 570 0 1 {name=l81 lab=t1_b}
C {lab_pin.sym} 1480 600 0 1 {name=l82 lab=t1}
C {lab_pin.sym} 1520 630 0 1 {name=l83 lab=vdd}
C {lab_pin.sym} 1520 600 0 1 {name=l84 lab=vdd}
T {static trim inverter} 1540 530 0 0 0.15 0.15 {}
C {nfet.sym} 1800 600 0 0 {name=N21 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1820 570 0 1 {name=l85 lab=t1_b}
C {lab_pin.sym} 1780 600 0 1 {name=l86 lab=t1}
C {lab_pin.sym} 1820 630 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 1820 600 0 1 {name=l88 lab=vss}
T {static trim inverter} 1840 530 0 0 0.15 0.15 {}
C {pfet.sym} 2100 600 0 0 {name=N22 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2120 570 0 1 {name=l89 lab=t1_d}
C {lab_pin.sym} 2080 600 0 1 {name=l90 lab=t1_b}
C {lab_pin.sym} 2120 630 0 1 {name=l91 lab=vdd}
C {lab_pin.sym} 2120 600 0 1 {name=l92 lab=vdd}
T {second inverter so both sides are driven alike} 2140 530 0 0 0.15 0.15 {}
C {nfet.sym} 0 900 0 0 {name=N23 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 870 0 1 {name=l93 lab=t1_d}
C {lab_pin.sym} -20 900 0 1 {name=l94 lab=t1_b}
C {lab_pin.sym} 20 930 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 20 900 0 1 {name=l96 lab=vss}
T {second inverter so both sides are driven alike} 40 830 0 0 0.15 0.15 {}
C {capa.sym} 300 900 0 0 {name=C3 value="\{0.0524f*cfac\}" m=1}
C {lab_pin.sym} 300 870 0 1 {name=l97 lab=x_p}
C {lab_pin.sym} 300 930 0 1 {name=l98 lab=trim_p1}
T {weight 2, sized for the step in series with its node} 340 830 0 0 0.15 0.15 {}
C {nfet.sym} 600 900 0 0 {name=N24 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 620 870 0 1 {name=l99 lab=trim_p1}
C {lab_pin.sym} 580 900 0 1 {name=l100 lab=t1_d}
C {lab_pin.sym} 620 930 0 1 {name=l101 lab=vss}
C {lab_pin.sym} 620 900 0 1 {name=l102 lab=vss}
T {trim switch} 640 830 0 0 0.15 0.15 {}
C {capa.sym} 900 900 0 0 {name=C4 value="\{0.0524f*cfac\}" m=1}
C {lab_pin.sym} 900 870 0 1 {name=l103 lab=x_n}
C {lab_pin.sym} 900 930 0 1 {name=l104 lab=trim_n1}
T {weight 2, sized for the step in series with its node} 940 830 0 0 0.15 0.15 {}
C {nfet.sym} 1200 900 0 0 {name=N25 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1220 870 0 1 {name=l105 lab=trim_n1}
C {lab_pin.sym} 1180 900 0 1 {name=l106 lab=t1_b}
C {lab_pin.sym} 1220 930 0 1 {name=l107 lab=vss}
C {lab_pin.sym} 1220 900 0 1 {name=l108 lab=vss}
T {trim switch} 1240 830 0 0 0.15 0.15 {}
C {pfet.sym} 1500 900 0 0 {name=N26 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1520 870 0 1 {name=l109 lab=t2_b}
C {lab_pin.sym} 1480 900 0 1 {name=l110 lab=t2}
C {lab_pin.sym} 1520 930 0 1 {name=l111 lab=vdd}
C {lab_pin.sym} 1520 900 0 1 {name=l112 lab=vdd}
T {static trim inverter} 1540 830 0 0 0.15 0.15 {}
C {nfet.sym} 1800 900 0 0 {name=N27 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1820 870 0 1 {name=l113 lab=t2_b}
C {lab_pin.sym} 1780 900 0 1 {name=l114 lab=t2}
C {lab_pin.sym} 1820 930 0 1 {name=l115 lab=vss}
C {lab_pin.sym} 1820 900 0 1 {name=l116 lab=vss}
T {static trim inverter} 1840 830 0 0 0.15 0.15 {}
C {pfet.sym} 2100 900 0 0 {name=N28 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2120 870 0 1 {name=l117 lab=t2_d}
C {lab_pin.sym} 2080 900 0 1 {name=l118 lab=t2_b}
C {lab_pin.sym} 2120 930 0 1 {name=l119 lab=vdd}
C {lab_pin.sym} 2120 900 0 1 {name=l120 lab=vdd}
T {second inverter so both sides are driven alike} 2140 830 0 0 0.15 0.15 {}
C {nfet.sym} 0 1200 0 0 {name=N29 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 1170 0 1 {name=l121 lab=t2_d}
C {lab_pin.sym} -20 1200 0 1 {name=l122 lab=t2_b}
C {lab_pin.sym} 20 1230 0 1 {name=l123 lab=vss}
C {lab_pin.sym} 20 1200 0 1 {name=l124 lab=vss}
T {second inverter so both sides are driven alike} 40 1130 0 0 0.15 0.15 {}
C {capa.sym} 300 1200 0 0 {name=C5 value="\{0.0806f*cfac\}" m=1}
C {lab_pin.sym} 300 1170 0 1 {name=l125 lab=x_p}
C {lab_pin.sym} 300 1230 0 1 {name=l126 lab=trim_p2}
T {weight 4, sized for the step in series with its node} 340 1130 0 0 0.15 0.15 {}
C {nfet.sym} 600 1200 0 0 {name=N30 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 620 1170 0 1 {name=l127 lab=trim_p2}
C {lab_pin.sym} 580 1200 0 1 {name=l128 lab=t2_d}
C {lab_pin.sym} 620 1230 0 1 {name=l129 lab=vss}
C {lab_pin.sym} 620 1200 0 1 {name=l130 lab=vss}
T {trim switch} 640 1130 0 0 0.15 0.15 {}
C {capa.sym} 900 1200 0 0 {name=C6 value="\{0.0806f*cfac\}" m=1}
C {lab_pin.sym} 900 1170 0 1 {name=l131 lab=x_n}
C {lab_pin.sym} 900 1230 0 1 {name=l132 lab=trim_n2}
T {weight 4, sized for the step in series with its node} 940 1130 0 0 0.15 0.15 {}
C {nfet.sym} 1200 1200 0 0 {name=N31 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1220 1170 0 1 {name=l133 lab=trim_n2}
C {lab_pin.sym} 1180 1200 0 1 {name=l134 lab=t2_b}
C {lab_pin.sym} 1220 1230 0 1 {name=l135 lab=vss}
C {lab_pin.sym} 1220 1200 0 1 {name=l136 lab=vss}
T {trim switch} 1240 1130 0 0 0.15 0.15 {}
C {pfet.sym} 1500 1200 0 0 {name=N32 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1520 1170 0 1 {name=l137 lab=t3_b}
C {lab_pin.sym} 1480 1200 0 1 {name=l138 lab=t3}
C {lab_pin.sym} 1520 1230 0 1 {name=l139 lab=vdd}
C {lab_pin.sym} 1520 1200 0 1 {name=l140 lab=vdd}
T {static trim inverter} 1540 1130 0 0 0.15 0.15 {}
C {nfet.sym} 1800 1200 0 0 {name=N33 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1820 1170 0 1 {name=l141 lab=t3_b}
C {lab_pin.sym} 1780 1200 0 1 {name=l142 lab=t3}
C {lab_pin.sym} 1820 1230 0 1 {name=l143 lab=vss}
C {lab_pin.sym} 1820 1200 0 1 {name=l144 lab=vss}
T {static trim inverter} 1840 1130 0 0 0.15 0.15 {}
C {pfet.sym} 2100 1200 0 0 {name=N34 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2120 1170 0 1 {name=l145 lab=t3_d}
C {lab_pin.sym} 2080 1200 0 1 {name=l146 lab=t3_b}
C {lab_pin.sym} 2120 1230 0 1 {name=l147 lab=vdd}
C {lab_pin.sym} 2120 1200 0 1 {name=l148 lab=vdd}
T {second inverter so both sides are driven alike} 2140 1130 0 0 0.15 0.15 {}
C {nfet.sym} 0 1500 0 0 {name=N35 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 1470 0 1 {name=l149 lab=t3_d}
C {lab_pin.sym} -20 1500 0 1 {name=l150 lab=t3_b}
C {lab_pin.sym} 20 1530 0 1 {name=l151 lab=vss}
C {lab_pin.sym} 20 1500 0 1 {name=l152 lab=vss}
T {second inverter so both sides are driven alike} 40 1430 0 0 0.15 0.15 {}
C {capa.sym} 300 1500 0 0 {name=C7 value="\{0.1282f*cfac\}" m=1}
C {lab_pin.sym} 300 1470 0 1 {name=l153 lab=x_p}
C {lab_pin.sym} 300 1530 0 1 {name=l154 lab=trim_p3}
T {weight 8, sized for the step in series with its node} 340 1430 0 0 0.15 0.15 {}
C {nfet.sym} 600 1500 0 0 {name=N36 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 620 1470 0 1 {name=l155 lab=trim_p3}
C {lab_pin.sym} 580 1500 0 1 {name=l156 lab=t3_d}
C {lab_pin.sym} 620 1530 0 1 {name=l157 lab=vss}
C {lab_pin.sym} 620 1500 0 1 {name=l158 lab=vss}
T {trim switch} 640 1430 0 0 0.15 0.15 {}
C {capa.sym} 900 1500 0 0 {name=C8 value="\{0.1282f*cfac\}" m=1}
C {lab_pin.sym} 900 1470 0 1 {name=l159 lab=x_n}
C {lab_pin.sym} 900 1530 0 1 {name=l160 lab=trim_n3}
T {weight 8, sized for the step in series with its node} 940 1430 0 0 0.15 0.15 {}
C {nfet.sym} 1200 1500 0 0 {name=N37 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1220 1470 0 1 {name=l161 lab=trim_n3}
C {lab_pin.sym} 1180 1500 0 1 {name=l162 lab=t3_b}
C {lab_pin.sym} 1220 1530 0 1 {name=l163 lab=vss}
C {lab_pin.sym} 1220 1500 0 1 {name=l164 lab=vss}
T {trim switch} 1240 1430 0 0 0.15 0.15 {}
C {pfet.sym} 1500 1500 0 0 {name=N38 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1520 1470 0 1 {name=l165 lab=t4_b}
C {lab_pin.sym} 1480 1500 0 1 {name=l166 lab=t4}
C {lab_pin.sym} 1520 1530 0 1 {name=l167 lab=vdd}
C {lab_pin.sym} 1520 1500 0 1 {name=l168 lab=vdd}
T {static trim inverter} 1540 1430 0 0 0.15 0.15 {}
C {nfet.sym} 1800 1500 0 0 {name=N39 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1820 1470 0 1 {name=l169 lab=t4_b}
C {lab_pin.sym} 1780 1500 0 1 {name=l170 lab=t4}
C {lab_pin.sym} 1820 1530 0 1 {name=l171 lab=vss}
C {lab_pin.sym} 1820 1500 0 1 {name=l172 lab=vss}
T {static trim inverter} 1840 1430 0 0 0.15 0.15 {}
C {pfet.sym} 2100 1500 0 0 {name=N40 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2120 1470 0 1 {name=l173 lab=t4_d}
C {lab_pin.sym} 2080 1500 0 1 {name=l174 lab=t4_b}
C {lab_pin.sym} 2120 1530 0 1 {name=l175 lab=vdd}
C {lab_pin.sym} 2120 1500 0 1 {name=l176 lab=vdd}
T {second inverter so both sides are driven alike} 2140 1430 0 0 0.15 0.15 {}
C {nfet.sym} 0 1800 0 0 {name=N41 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 1770 0 1 {name=l177 lab=t4_d}
C {lab_pin.sym} -20 1800 0 1 {name=l178 lab=t4_b}
C {lab_pin.sym} 20 1830 0 1 {name=l179 lab=vss}
C {lab_pin.sym} 20 1800 0 1 {name=l180 lab=vss}
T {second inverter so both sides are driven alike} 40 1730 0 0 0.15 0.15 {}
C {capa.sym} 300 1800 0 0 {name=C9 value="\{0.2119f*cfac\}" m=1}
C {lab_pin.sym} 300 1770 0 1 {name=l181 lab=x_p}
C {lab_pin.sym} 300 1830 0 1 {name=l182 lab=trim_p4}
T {weight 16, sized for the step in series with its node} 340 1730 0 0 0.15 0.15 {}
C {nfet.sym} 600 1800 0 0 {name=N42 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 620 1770 0 1 {name=l183 lab=trim_p4}
C {lab_pin.sym} 580 1800 0 1 {name=l184 lab=t4_d}
C {lab_pin.sym} 620 1830 0 1 {name=l185 lab=vss}
C {lab_pin.sym} 620 1800 0 1 {name=l186 lab=vss}
T {trim switch} 640 1730 0 0 0.15 0.15 {}
C {capa.sym} 900 1800 0 0 {name=C10 value="\{0.2119f*cfac\}" m=1}
C {lab_pin.sym} 900 1770 0 1 {name=l187 lab=x_n}
C {lab_pin.sym} 900 1830 0 1 {name=l188 lab=trim_n4}
T {weight 16, sized for the step in series with its node} 940 1730 0 0 0.15 0.15 {}
C {nfet.sym} 1200 1800 0 0 {name=N43 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1220 1770 0 1 {name=l189 lab=trim_n4}
C {lab_pin.sym} 1180 1800 0 1 {name=l190 lab=t4_b}
C {lab_pin.sym} 1220 1830 0 1 {name=l191 lab=vss}
C {lab_pin.sym} 1220 1800 0 1 {name=l192 lab=vss}
T {trim switch} 1240 1730 0 0 0.15 0.15 {}
C {capa.sym} 1500 1800 0 0 {name=C11 value="\{0.0348f*cfac\}" m=1}
C {lab_pin.sym} 1500 1770 0 1 {name=l193 lab=x_p}
C {lab_pin.sym} 1500 1830 0 1 {name=l194 lab=trim_pf}
T {dummy unit, never switched in} 1540 1730 0 0 0.15 0.15 {}
C {nfet.sym} 1800 1800 0 0 {name=N44 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1820 1770 0 1 {name=l195 lab=trim_pf}
C {lab_pin.sym} 1780 1800 0 1 {name=l196 lab=vss}
C {lab_pin.sym} 1820 1830 0 1 {name=l197 lab=vss}
C {lab_pin.sym} 1820 1800 0 1 {name=l198 lab=vss}
T {held off} 1840 1730 0 0 0.15 0.15 {}
C {capa.sym} 2100 1800 0 0 {name=C12 value="\{0.0348f*cfac\}" m=1}
C {lab_pin.sym} 2100 1770 0 1 {name=l199 lab=x_n}
C {lab_pin.sym} 2100 1830 0 1 {name=l200 lab=trim_nf}
T {fixed unit that centres code 16} 2140 1730 0 0 0.15 0.15 {}
C {nfet.sym} 0 2100 0 0 {name=N45 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 2070 0 1 {name=l201 lab=trim_nf}
C {lab_pin.sym} -20 2100 0 1 {name=l202 lab=vdd}
C {lab_pin.sym} 20 2130 0 1 {name=l203 lab=vss}
C {lab_pin.sym} 20 2100 0 1 {name=l204 lab=vss}
T {held on} 40 2030 0 0 0.15 0.15 {}
C {capa.sym} 300 2100 0 0 {name=C13 value="\{0.15f*cfac\}" m=1}
C {lab_pin.sym} 300 2070 0 1 {name=l205 lab=t0_b}
C {lab_pin.sym} 300 2130 0 1 {name=l206 lab=vss}
C {capa.sym} 600 2100 0 0 {name=C14 value="\{0.15f*cfac\}" m=1}
C {lab_pin.sym} 600 2070 0 1 {name=l207 lab=t0_d}
C {lab_pin.sym} 600 2130 0 1 {name=l208 lab=vss}
C {capa.sym} 900 2100 0 0 {name=C15 value="\{0.15f*cfac\}" m=1}
C {lab_pin.sym} 900 2070 0 1 {name=l209 lab=t1_b}
C {lab_pin.sym} 900 2130 0 1 {name=l210 lab=vss}
C {capa.sym} 1200 2100 0 0 {name=C16 value="\{0.15f*cfac\}" m=1}
C {lab_pin.sym} 1200 2070 0 1 {name=l211 lab=t1_d}
C {lab_pin.sym} 1200 2130 0 1 {name=l212 lab=vss}
C {capa.sym} 1500 2100 0 0 {name=C17 value="\{0.15f*cfac\}" m=1}
C {lab_pin.sym} 1500 2070 0 1 {name=l213 lab=t2_b}
C {lab_pin.sym} 1500 2130 0 1 {name=l214 lab=vss}
C {capa.sym} 1800 2100 0 0 {name=C18 value="\{0.15f*cfac\}" m=1}
C {lab_pin.sym} 1800 2070 0 1 {name=l215 lab=t2_d}
C {lab_pin.sym} 1800 2130 0 1 {name=l216 lab=vss}
C {capa.sym} 2100 2100 0 0 {name=C19 value="\{0.15f*cfac\}" m=1}
C {lab_pin.sym} 2100 2070 0 1 {name=l217 lab=t3_b}
C {lab_pin.sym} 2100 2130 0 1 {name=l218 lab=vss}
C {capa.sym} 0 2400 0 0 {name=C20 value="\{0.15f*cfac\}" m=1}
C {lab_pin.sym} 0 2370 0 1 {name=l219 lab=t3_d}
C {lab_pin.sym} 0 2430 0 1 {name=l220 lab=vss}
C {capa.sym} 300 2400 0 0 {name=C21 value="\{0.15f*cfac\}" m=1}
C {lab_pin.sym} 300 2370 0 1 {name=l221 lab=t4_b}
C {lab_pin.sym} 300 2430 0 1 {name=l222 lab=vss}
C {capa.sym} 600 2400 0 0 {name=C22 value="\{0.15f*cfac\}" m=1}
C {lab_pin.sym} 600 2370 0 1 {name=l223 lab=t4_d}
C {lab_pin.sym} 600 2430 0 1 {name=l224 lab=vss}
C {capa.sym} 900 2400 0 0 {name=C23 value="\{0.15f*cfac\}" m=1}
C {lab_pin.sym} 900 2370 0 1 {name=l225 lab=tail}
C {lab_pin.sym} 900 2430 0 1 {name=l226 lab=vss}
C {capa.sym} 1200 2400 0 0 {name=C24 value="\{0.15f*cfac\}" m=1}
C {lab_pin.sym} 1200 2370 0 1 {name=l227 lab=trim_n0}
C {lab_pin.sym} 1200 2430 0 1 {name=l228 lab=vss}
C {capa.sym} 1500 2400 0 0 {name=C25 value="\{0.15f*cfac\}" m=1}
C {lab_pin.sym} 1500 2370 0 1 {name=l229 lab=trim_n1}
C {lab_pin.sym} 1500 2430 0 1 {name=l230 lab=vss}
C {capa.sym} 1800 2400 0 0 {name=C26 value="\{0.15f*cfac\}" m=1}
C {lab_pin.sym} 1800 2370 0 1 {name=l231 lab=trim_n2}
C {lab_pin.sym} 1800 2430 0 1 {name=l232 lab=vss}
C {capa.sym} 2100 2400 0 0 {name=C27 value="\{0.15f*cfac\}" m=1}
C {lab_pin.sym} 2100 2370 0 1 {name=l233 lab=trim_n3}
C {lab_pin.sym} 2100 2430 0 1 {name=l234 lab=vss}
C {capa.sym} 0 2700 0 0 {name=C28 value="\{0.15f*cfac\}" m=1}
C {lab_pin.sym} 0 2670 0 1 {name=l235 lab=trim_n4}
C {lab_pin.sym} 0 2730 0 1 {name=l236 lab=vss}
C {capa.sym} 300 2700 0 0 {name=C29 value="\{0.15f*cfac\}" m=1}
C {lab_pin.sym} 300 2670 0 1 {name=l237 lab=trim_nf}
C {lab_pin.sym} 300 2730 0 1 {name=l238 lab=vss}
C {capa.sym} 600 2700 0 0 {name=C30 value="\{0.15f*cfac\}" m=1}
C {lab_pin.sym} 600 2670 0 1 {name=l239 lab=trim_p0}
C {lab_pin.sym} 600 2730 0 1 {name=l240 lab=vss}
C {capa.sym} 900 2700 0 0 {name=C31 value="\{0.15f*cfac\}" m=1}
C {lab_pin.sym} 900 2670 0 1 {name=l241 lab=trim_p1}
C {lab_pin.sym} 900 2730 0 1 {name=l242 lab=vss}
C {capa.sym} 1200 2700 0 0 {name=C32 value="\{0.15f*cfac\}" m=1}
C {lab_pin.sym} 1200 2670 0 1 {name=l243 lab=trim_p2}
C {lab_pin.sym} 1200 2730 0 1 {name=l244 lab=vss}
C {capa.sym} 1500 2700 0 0 {name=C33 value="\{0.15f*cfac\}" m=1}
C {lab_pin.sym} 1500 2670 0 1 {name=l245 lab=trim_p3}
C {lab_pin.sym} 1500 2730 0 1 {name=l246 lab=vss}
C {capa.sym} 1800 2700 0 0 {name=C34 value="\{0.15f*cfac\}" m=1}
C {lab_pin.sym} 1800 2670 0 1 {name=l247 lab=trim_p4}
C {lab_pin.sym} 1800 2730 0 1 {name=l248 lab=vss}
C {capa.sym} 2100 2700 0 0 {name=C35 value="\{0.15f*cfac\}" m=1}
C {lab_pin.sym} 2100 2670 0 1 {name=l249 lab=trim_pf}
C {lab_pin.sym} 2100 2730 0 1 {name=l250 lab=vss}
C {capa.sym} 0 3000 0 0 {name=C36 value="\{0.15f*cfac\}" m=1}
C {lab_pin.sym} 0 2970 0 1 {name=l251 lab=x_n}
C {lab_pin.sym} 0 3030 0 1 {name=l252 lab=vss}
C {capa.sym} 300 3000 0 0 {name=C37 value="\{0.15f*cfac\}" m=1}
C {lab_pin.sym} 300 2970 0 1 {name=l253 lab=x_p}
C {lab_pin.sym} 300 3030 0 1 {name=l254 lab=vss}
