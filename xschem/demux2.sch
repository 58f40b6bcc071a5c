v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {TSPC 1:2 demux} -240 -500 0 0 0.4 0.4 {}
T {early bit, taken at ck rising} -20 -400 0 0 0.3 0.3 {}
T {q0, early bit retimed at ck falling} 2080 -400 0 0 0.3 0.3 {}
T {q1, taken at ck falling} 100 440 0 0 0.3 0.3 {}
T {local clock} 2320 440 0 0 0.3 0.3 {}
C {ipin.sym} -240 420 0 0 {name=p1 lab=d}
C {ipin.sym} 2220 840 0 0 {name=p2 lab=ck}
C {ipin.sym} -240 480 0 0 {name=p3 lab=rst}
C {opin.sym} 3940 0 0 0 {name=p4 lab=q0}
C {opin.sym} 1840 840 0 0 {name=p5 lab=q1}
C {iopin.sym} -40 -300 0 1 {name=p6 lab=vdd}
C {iopin.sym} -40 300 0 1 {name=p7 lab=vss}
N -40 -300 3760 -300 {lab=vdd}
N -40 300 3760 300 {lab=vss}
C {lab_pin.sym} -40 540 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -40 1140 0 0 {name=l2 lab=vss}
N -40 540 2820 540 {lab=vdd}
N -40 1140 3100 1140 {lab=vss}
N -240 420 -160 420 {lab=d}
N -160 0 -160 840 {lab=d}
N -160 0 -80 0 {lab=d}
N -160 840 -80 840 {lab=d}
N -80 -180 -80 180 {lab=d}
N -80 -180 -20 -180 {lab=d}
N -80 180 -20 180 {lab=d}
C {pfet.sym} 0 -180 2 1 {name=NP3 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 -180 0 1 {name=l20 lab=vdd}
T {stage 1 pull-up, two in series} 70 -190 0 0 0.2 0.2 {}
N 20 -300 20 -210 {lab=vdd}
N 20 -150 20 -110 {}
C {pfet.sym} 0 -80 2 1 {name=NP4 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} -20 -80 0 0 {name=l22 lab=ckt}
C {lab_pin.sym} 20 -80 0 1 {name=l24 lab=vdd}
T {stage 1 clock, off while ck is high} 170 -90 0 0 0.2 0.2 {}
N 20 -50 20 150 {}
C {nfet.sym} 0 180 0 0 {name=N3 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 180 0 1 {name=l28 lab=vss}
T {stage 1 pull-down} 70 170 0 0 0.2 0.2 {}
N 20 210 20 300 {lab=vss}
N 20 80 420 80 {}
C {pfet.sym} 440 -180 2 1 {name=NP5 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 420 -180 0 0 {name=l30 lab=rst}
C {lab_pin.sym} 460 -180 0 1 {name=l32 lab=vdd}
T {reset cuts the precharge} 510 -190 0 0 0.2 0.2 {}
N 460 -300 460 -210 {lab=vdd}
N 460 -150 460 -110 {}
C {pfet.sym} 440 -80 2 1 {name=NP6 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 420 -80 0 0 {name=l34 lab=ckt}
C {lab_pin.sym} 460 -80 0 1 {name=l36 lab=vdd}
T {stage 2 precharge while ck is low} 610 -90 0 0 0.2 0.2 {}
N 460 -50 460 50 {}
C {nfet.sym} 440 80 0 0 {name=N4 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 460 80 0 1 {name=l40 lab=vss}
T {stage 2 evaluate} 510 70 0 0 0.2 0.2 {}
N 460 110 460 150 {}
C {nfet.sym} 440 180 0 0 {name=N5 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 420 180 0 0 {name=l42 lab=ckt}
C {lab_pin.sym} 460 180 0 1 {name=l44 lab=vss}
T {stage 2 clock foot} 610 170 0 0 0.2 0.2 {}
N 460 210 460 300 {lab=vss}
N 460 0 1100 0 {}
N 820 0 820 150 {}
C {nfet.sym} 800 180 0 0 {name=N6 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 780 180 0 0 {name=l46 lab=rst}
C {lab_pin.sym} 820 180 0 1 {name=l48 lab=vss}
T {reset holds stage 2 low} 870 170 0 0 0.2 0.2 {}
N 820 210 820 300 {lab=vss}
N 1100 -180 1100 180 {}
N 1100 -180 1140 -180 {}
N 1100 180 1140 180 {}
C {pfet.sym} 1160 -180 2 1 {name=NP7 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1180 -180 0 1 {name=l52 lab=vdd}
T {stage 3 pull-up} 1230 -190 0 0 0.2 0.2 {}
N 1180 -300 1180 -210 {lab=vdd}
N 1180 -150 1180 50 {}
C {nfet.sym} 1160 80 0 0 {name=N7 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1140 80 0 0 {name=l54 lab=ckt}
C {lab_pin.sym} 1180 80 0 1 {name=l56 lab=vss}
T {stage 3 clock, 1 fin limits the dip while q stays low} 1230 70 0 0 0.2 0.2 {}
N 1180 110 1180 150 {}
C {nfet.sym} 1160 180 0 0 {name=N8 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1180 180 0 1 {name=l60 lab=vss}
T {stage 3 pull-down} 1330 170 0 0 0.2 0.2 {}
N 1180 210 1180 300 {lab=vss}
N 1180 0 1580 0 {}
N 1580 -80 1580 80 {}
N 1580 -80 1620 -80 {}
N 1580 80 1620 80 {}
C {pfet.sym} 1640 -80 2 1 {name=NP8 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1660 -80 0 1 {name=l64 lab=vdd}
T {early bit, one flop load} 1710 -90 0 0 0.2 0.2 {}
N 1660 -300 1660 -110 {lab=vdd}
N 1660 -50 1660 50 {}
C {nfet.sym} 1640 80 0 0 {name=N9 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1660 80 0 1 {name=l68 lab=vss}
T {early bit, one flop load} 1710 70 0 0 0.2 0.2 {}
N 1660 110 1660 300 {lab=vss}
N 1660 0 2020 0 {}
N 2020 -180 2020 180 {}
N 2020 -180 2080 -180 {}
N 2020 180 2080 180 {}
C {pfet.sym} 2100 -180 2 1 {name=NP9 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 2120 -180 0 1 {name=l72 lab=vdd}
T {stage 1 pull-up, two in series} 2170 -190 0 0 0.2 0.2 {}
N 2120 -300 2120 -210 {lab=vdd}
N 2120 -150 2120 -110 {}
C {pfet.sym} 2100 -80 2 1 {name=NP10 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 2080 -80 0 0 {name=l74 lab=ckb}
C {lab_pin.sym} 2120 -80 0 1 {name=l76 lab=vdd}
T {stage 1 clock, off while ck is low} 2270 -90 0 0 0.2 0.2 {}
N 2120 -50 2120 150 {}
C {nfet.sym} 2100 180 0 0 {name=N10 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2120 180 0 1 {name=l80 lab=vss}
T {stage 1 pull-down} 2170 170 0 0 0.2 0.2 {}
N 2120 210 2120 300 {lab=vss}
N 2120 80 2520 80 {}
C {pfet.sym} 2540 -180 2 1 {name=NP11 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 2520 -180 0 0 {name=l82 lab=rst}
C {lab_pin.sym} 2560 -180 0 1 {name=l84 lab=vdd}
T {reset cuts the precharge} 2610 -190 0 0 0.2 0.2 {}
N 2560 -300 2560 -210 {lab=vdd}
N 2560 -150 2560 -110 {}
C {pfet.sym} 2540 -80 2 1 {name=NP12 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 2520 -80 0 0 {name=l86 lab=ckb}
C {lab_pin.sym} 2560 -80 0 1 {name=l88 lab=vdd}
T {stage 2 precharge while ck is high} 2710 -90 0 0 0.2 0.2 {}
N 2560 -50 2560 50 {}
C {nfet.sym} 2540 80 0 0 {name=N11 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 2560 80 0 1 {name=l92 lab=vss}
T {stage 2 evaluate} 2610 70 0 0 0.2 0.2 {}
N 2560 110 2560 150 {}
C {nfet.sym} 2540 180 0 0 {name=N12 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 2520 180 0 0 {name=l94 lab=ckb}
C {lab_pin.sym} 2560 180 0 1 {name=l96 lab=vss}
T {stage 2 clock foot} 2710 170 0 0 0.2 0.2 {}
N 2560 210 2560 300 {lab=vss}
N 2560 0 3200 0 {}
N 2920 0 2920 150 {}
C {nfet.sym} 2900 180 0 0 {name=N13 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2880 180 0 0 {name=l98 lab=rst}
C {lab_pin.sym} 2920 180 0 1 {name=l100 lab=vss}
T {reset holds stage 2 low} 2970 170 0 0 0.2 0.2 {}
N 2920 210 2920 300 {lab=vss}
N 3200 -180 3200 180 {}
N 3200 -180 3240 -180 {}
N 3200 180 3240 180 {}
C {pfet.sym} 3260 -180 2 1 {name=NP13 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 3280 -180 0 1 {name=l104 lab=vdd}
T {stage 3 pull-up} 3330 -190 0 0 0.2 0.2 {}
N 3280 -300 3280 -210 {lab=vdd}
N 3280 -150 3280 50 {}
C {nfet.sym} 3260 80 0 0 {name=N14 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 3240 80 0 0 {name=l106 lab=ckb}
C {lab_pin.sym} 3280 80 0 1 {name=l108 lab=vss}
T {stage 3 clock, 1 fin limits the dip while q stays low} 3330 70 0 0 0.2 0.2 {}
N 3280 110 3280 150 {}
C {nfet.sym} 3260 180 0 0 {name=N15 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 3280 180 0 1 {name=l112 lab=vss}
T {stage 3 pull-down} 3430 170 0 0 0.2 0.2 {}
N 3280 210 3280 300 {lab=vss}
N 3280 0 3680 0 {}
N 3680 -80 3680 80 {}
N 3680 -80 3720 -80 {}
N 3680 80 3720 80 {}
C {pfet.sym} 3740 -80 2 1 {name=NP14 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 3760 -80 0 1 {name=l116 lab=vdd}
T {q0 output buffer} 3810 -90 0 0 0.2 0.2 {}
N 3760 -300 3760 -110 {lab=vdd}
N 3760 -50 3760 50 {lab=q0}
C {nfet.sym} 3740 80 0 0 {name=N16 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 3760 80 0 1 {name=l120 lab=vss}
T {q0 output buffer} 3810 70 0 0 0.2 0.2 {}
N 3760 110 3760 300 {lab=vss}
N 3760 0 3940 0 {lab=q0}
N -80 660 -80 1020 {lab=d}
N -80 660 -20 660 {lab=d}
N -80 1020 -20 1020 {lab=d}
C {pfet.sym} 0 660 2 1 {name=NP15 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 660 0 1 {name=l124 lab=vdd}
T {stage 1 pull-up, two in series} 70 650 0 0 0.2 0.2 {}
N 20 540 20 630 {lab=vdd}
N 20 690 20 730 {}
C {pfet.sym} 0 760 2 1 {name=NP16 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} -20 760 0 0 {name=l126 lab=ckb}
C {lab_pin.sym} 20 760 0 1 {name=l128 lab=vdd}
T {stage 1 clock, off while ck is low} 170 750 0 0 0.2 0.2 {}
N 20 790 20 990 {}
C {nfet.sym} 0 1020 0 0 {name=N17 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 1020 0 1 {name=l132 lab=vss}
T {stage 1 pull-down} 70 1010 0 0 0.2 0.2 {}
N 20 1050 20 1140 {lab=vss}
N 20 920 420 920 {}
C {pfet.sym} 440 660 2 1 {name=NP17 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 420 660 0 0 {name=l134 lab=rst}
C {lab_pin.sym} 460 660 0 1 {name=l136 lab=vdd}
T {reset cuts the precharge} 510 650 0 0 0.2 0.2 {}
N 460 540 460 630 {lab=vdd}
N 460 690 460 730 {}
C {pfet.sym} 440 760 2 1 {name=NP18 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 420 760 0 0 {name=l138 lab=ckb}
C {lab_pin.sym} 460 760 0 1 {name=l140 lab=vdd}
T {stage 2 precharge while ck is high} 610 750 0 0 0.2 0.2 {}
N 460 790 460 890 {}
C {nfet.sym} 440 920 0 0 {name=N18 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 460 920 0 1 {name=l144 lab=vss}
T {stage 2 evaluate} 510 910 0 0 0.2 0.2 {}
N 460 950 460 990 {}
C {nfet.sym} 440 1020 0 0 {name=N19 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 420 1020 0 0 {name=l146 lab=ckb}
C {lab_pin.sym} 460 1020 0 1 {name=l148 lab=vss}
T {stage 2 clock foot} 610 1010 0 0 0.2 0.2 {}
N 460 1050 460 1140 {lab=vss}
N 460 840 1100 840 {}
N 820 840 820 990 {}
C {nfet.sym} 800 1020 0 0 {name=N20 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 780 1020 0 0 {name=l150 lab=rst}
C {lab_pin.sym} 820 1020 0 1 {name=l152 lab=vss}
T {reset holds stage 2 low} 870 1010 0 0 0.2 0.2 {}
N 820 1050 820 1140 {lab=vss}
N 1100 660 1100 1020 {}
N 1100 660 1140 660 {}
N 1100 1020 1140 1020 {}
C {pfet.sym} 1160 660 2 1 {name=NP19 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1180 660 0 1 {name=l156 lab=vdd}
T {stage 3 pull-up} 1230 650 0 0 0.2 0.2 {}
N 1180 540 1180 630 {lab=vdd}
N 1180 690 1180 890 {}
C {nfet.sym} 1160 920 0 0 {name=N21 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1140 920 0 0 {name=l158 lab=ckb}
C {lab_pin.sym} 1180 920 0 1 {name=l160 lab=vss}
T {stage 3 clock, 1 fin limits the dip while q stays low} 1230 910 0 0 0.2 0.2 {}
N 1180 950 1180 990 {}
C {nfet.sym} 1160 1020 0 0 {name=N22 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1180 1020 0 1 {name=l164 lab=vss}
T {stage 3 pull-down} 1330 1010 0 0 0.2 0.2 {}
N 1180 1050 1180 1140 {lab=vss}
N 1180 840 1580 840 {}
N 1580 760 1580 920 {}
N 1580 760 1620 760 {}
N 1580 920 1620 920 {}
C {pfet.sym} 1640 760 2 1 {name=NP20 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1660 760 0 1 {name=l168 lab=vdd}
T {q1 output buffer} 1710 750 0 0 0.2 0.2 {}
N 1660 540 1660 730 {lab=vdd}
N 1660 790 1660 890 {lab=q1}
C {nfet.sym} 1640 920 0 0 {name=N23 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1660 920 0 1 {name=l172 lab=vss}
T {q1 output buffer} 1710 910 0 0 0.2 0.2 {}
N 1660 950 1660 1140 {lab=vss}
N 1660 840 1840 840 {lab=q1}
N 2220 840 2340 840 {lab=ck}
N 2340 760 2340 920 {lab=ck}
N 2340 760 2380 760 {lab=ck}
N 2340 920 2380 920 {lab=ck}
C {pfet.sym} 2400 760 2 1 {name=NP1 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 2420 760 0 1 {name=l4 lab=vdd}
T {local clock, drives two flops} 2470 750 0 0 0.2 0.2 {}
N 2420 540 2420 730 {lab=vdd}
N 2420 790 2420 890 {lab=ckb}
C {nfet.sym} 2400 920 0 0 {name=N1 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 2420 920 0 1 {name=l8 lab=vss}
T {local clock, drives two flops} 2470 910 0 0 0.2 0.2 {}
N 2420 950 2420 1140 {lab=vss}
N 2420 840 2540 840 {lab=ckb}
C {lab_pin.sym} 2540 840 0 0 {name=l9 lab=ckb}
N 2540 840 2740 840 {lab=ckb}
N 2740 760 2740 920 {lab=ckb}
N 2740 760 2780 760 {lab=ckb}
N 2740 920 2780 920 {lab=ckb}
C {pfet.sym} 2800 760 2 1 {name=NP2 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 2820 760 0 1 {name=l12 lab=vdd}
T {true clock for the rising-edge flop} 2870 750 0 0 0.2 0.2 {}
N 2820 540 2820 730 {lab=vdd}
N 2820 790 2820 890 {lab=ckt}
C {nfet.sym} 2800 920 0 0 {name=N2 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 2820 920 0 1 {name=l16 lab=vss}
T {true clock for the rising-edge flop} 2870 910 0 0 0.2 0.2 {}
N 2820 950 2820 1140 {lab=vss}
N 2820 840 3160 840 {lab=ckt}
C {lab_pin.sym} 3160 840 0 1 {name=l13 lab=ckt}
T {wire load, 0.15 fF per internal net} 90 240 0 0 0.2 0.2 {}
N 2660 840 2660 1050 {lab=ckb}
C {capa.sym} 2660 1080 0 0 {name=C1 value="\{0.15f*cfac\}" m=1}
N 2660 1110 2660 1140 {lab=vss}
N 3100 840 3100 1050 {lab=ckt}
C {capa.sym} 3100 1080 0 0 {name=C2 value="\{0.15f*cfac\}" m=1}
N 3100 1110 3100 1140 {lab=vss}
N 20 -130 80 -130 {}
C {capa.sym} 80 -100 0 0 {name=C3 value="\{0.15f*cfac\}" m=1}
C {lab_pin.sym} 80 -70 0 1 {name=l178 lab=vss}
N 360 80 360 210 {}
C {capa.sym} 360 240 0 0 {name=C4 value="\{0.15f*cfac\}" m=1}
N 360 270 360 300 {lab=vss}
N 460 -130 520 -130 {}
C {capa.sym} 520 -100 0 0 {name=C5 value="\{0.15f*cfac\}" m=1}
C {lab_pin.sym} 520 -70 0 1 {name=l182 lab=vss}
N 1020 0 1020 210 {}
C {capa.sym} 1020 240 0 0 {name=C6 value="\{0.15f*cfac\}" m=1}
N 1020 270 1020 300 {lab=vss}
N 460 130 520 130 {}
C {capa.sym} 520 160 0 0 {name=C7 value="\{0.15f*cfac\}" m=1}
N 520 190 520 300 {lab=vss}
N 1540 0 1540 210 {}
C {capa.sym} 1540 240 0 0 {name=C8 value="\{0.15f*cfac\}" m=1}
N 1540 270 1540 300 {lab=vss}
N 1180 130 1240 130 {}
C {capa.sym} 1240 160 0 0 {name=C9 value="\{0.15f*cfac\}" m=1}
N 1240 190 1240 300 {lab=vss}
N 1900 0 1900 210 {}
C {capa.sym} 1900 240 0 0 {name=C10 value="\{0.15f*cfac\}" m=1}
N 1900 270 1900 300 {lab=vss}
N 2120 -130 2180 -130 {}
C {capa.sym} 2180 -100 0 0 {name=C11 value="\{0.15f*cfac\}" m=1}
C {lab_pin.sym} 2180 -70 0 1 {name=l194 lab=vss}
N 2460 80 2460 210 {}
C {capa.sym} 2460 240 0 0 {name=C12 value="\{0.15f*cfac\}" m=1}
N 2460 270 2460 300 {lab=vss}
N 2560 -130 2620 -130 {}
C {capa.sym} 2620 -100 0 0 {name=C13 value="\{0.15f*cfac\}" m=1}
C {lab_pin.sym} 2620 -70 0 1 {name=l198 lab=vss}
N 3120 0 3120 210 {}
C {capa.sym} 3120 240 0 0 {name=C14 value="\{0.15f*cfac\}" m=1}
N 3120 270 3120 300 {lab=vss}
N 2560 130 2620 130 {}
C {capa.sym} 2620 160 0 0 {name=C15 value="\{0.15f*cfac\}" m=1}
N 2620 190 2620 300 {lab=vss}
N 3640 0 3640 210 {}
C {capa.sym} 3640 240 0 0 {name=C16 value="\{0.15f*cfac\}" m=1}
N 3640 270 3640 300 {lab=vss}
N 3280 130 3340 130 {}
C {capa.sym} 3340 160 0 0 {name=C17 value="\{0.15f*cfac\}" m=1}
N 3340 190 3340 300 {lab=vss}
N 20 710 80 710 {}
C {capa.sym} 80 740 0 0 {name=C18 value="\{0.15f*cfac\}" m=1}
C {lab_pin.sym} 80 770 0 1 {name=l208 lab=vss}
N 360 920 360 1050 {}
C {capa.sym} 360 1080 0 0 {name=C19 value="\{0.15f*cfac\}" m=1}
N 360 1110 360 1140 {lab=vss}
N 460 710 520 710 {}
C {capa.sym} 520 740 0 0 {name=C20 value="\{0.15f*cfac\}" m=1}
C {lab_pin.sym} 520 770 0 1 {name=l212 lab=vss}
N 1020 840 1020 1050 {}
C {capa.sym} 1020 1080 0 0 {name=C21 value="\{0.15f*cfac\}" m=1}
N 1020 1110 1020 1140 {lab=vss}
N 460 970 520 970 {}
C {capa.sym} 520 1000 0 0 {name=C22 value="\{0.15f*cfac\}" m=1}
N 520 1030 520 1140 {lab=vss}
N 1540 840 1540 1050 {}
C {capa.sym} 1540 1080 0 0 {name=C23 value="\{0.15f*cfac\}" m=1}
N 1540 1110 1540 1140 {lab=vss}
N 1180 970 1240 970 {}
C {capa.sym} 1240 1000 0 0 {name=C24 value="\{0.15f*cfac\}" m=1}
N 1240 1030 1240 1140 {lab=vss}
