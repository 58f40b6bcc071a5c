v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {StrongARM slicer with threshold pair and 6-bit auxiliary-pair trim} -1320 -640 0 0 0.3 0.3 {}
C {ipin.sym} -220 -140 0 0 {name=p1 lab=in_p}
C {ipin.sym} 220 -140 0 1 {name=p2 lab=in_n}
C {ipin.sym} 380 -140 0 1 {name=p3 lab=th_p}
C {ipin.sym} -380 -140 0 0 {name=p4 lab=th_n}
C {ipin.sym} -1320 360 0 0 {name=p5 lab=t0}
C {ipin.sym} -880 360 0 0 {name=p6 lab=t1}
C {ipin.sym} -440 360 0 0 {name=p7 lab=t2}
C {ipin.sym} 0 360 0 0 {name=p8 lab=t3}
C {ipin.sym} 440 360 0 0 {name=p9 lab=t4}
C {ipin.sym} 880 360 0 0 {name=p10 lab=t5}
C {ipin.sym} -40 0 0 0 {name=p11 lab=ck}
C {opin.sym} -300 -370 0 1 {name=p12 lab=s_b}
C {opin.sym} 300 -370 0 0 {name=p13 lab=r_b}
C {iopin.sym} -600 -500 0 1 {name=p14 lab=vdd}
C {iopin.sym} -600 60 0 1 {name=p15 lab=vss}

N -600 -500 500 -500 {}

T {integration node
precharge} -760 -420 0 0 0.2 0.2 {}
C {pfet.sym} -520 -440 2 1 {name=N12 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} -540 -440 0 0 {name=l1 lab=ck}
N -500 -500 -500 -470 {}
N -500 -440 -480 -440 {}
N -480 -440 -480 -500 {}
N -500 -410 -500 -200 {}

T {output
precharge} -380 -420 0 0 0.2 0.2 {}
C {pfet.sym} -260 -440 2 1 {name=N10 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} -280 -440 0 0 {name=l2 lab=ck}
N -240 -500 -240 -470 {}
N -240 -440 -220 -440 {}
N -220 -440 -220 -500 {}
N -240 -410 -120 -410 {}

T {latch PMOS} -40 -480 0 0 0.2 0.2 {}
C {pfet.sym} -100 -440 2 0 {name=N8 model=pmos_lvt l=20n nfin=3}
N -120 -500 -120 -470 {}
N -120 -440 -140 -440 {}
N -140 -440 -140 -500 {}
C {pfet.sym} 100 -440 2 1 {name=N9 model=pmos_lvt l=20n nfin=3}
N 120 -500 120 -470 {}
N 120 -440 140 -440 {}
N 140 -440 140 -500 {}

T {latch NMOS} -40 -290 0 0 0.2 0.2 {}
C {nfet.sym} -100 -300 0 1 {name=N6 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} -120 -300 0 0 {name=l3 lab=vss}
C {nfet.sym} 100 -300 0 0 {name=N7 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 120 -300 0 1 {name=l4 lab=vss}

N -120 -410 -120 -390 {}
N -120 -390 -120 -370 {}
N -120 -370 -120 -330 {}
N -120 -390 80 -390 {}
N -120 -370 -300 -370 {}
N -80 -440 -80 -350 {}
N -80 -350 -80 -300 {}
N -120 -270 -120 -200 {}

N 120 -410 120 -370 {}
N 120 -370 120 -350 {}
N 120 -350 120 -330 {}
N 120 -350 -80 -350 {}
N 120 -370 300 -370 {}
N 80 -440 80 -390 {}
N 80 -390 80 -300 {}
N 120 -270 120 -200 {}

C {pfet.sym} 260 -440 2 0 {name=N11 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 280 -440 0 1 {name=l5 lab=ck}
N 240 -500 240 -470 {}
N 240 -440 220 -440 {}
N 220 -440 220 -500 {}
N 240 -410 120 -410 {}

C {pfet.sym} 520 -440 2 0 {name=N13 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 540 -440 0 1 {name=l6 lab=ck}
N 500 -500 500 -470 {}
N 500 -440 480 -440 {}
N 480 -440 480 -500 {}
N 500 -410 500 -200 {}

N -500 -200 -340 -200 {}
N -340 -200 -180 -200 {}
N -180 -200 -120 -200 {}
N -120 -200 -40 -200 {}
C {lab_pin.sym} -120 -200 0 0 {name=l7 lab=x_p}
C {capa.sym} -40 -170 0 1 {name=C4 value="\{0.15f*cfac\}" m=1}
C {lab_pin.sym} -40 -140 0 0 {name=l8 lab=vss}
N 500 -200 340 -200 {}
N 340 -200 180 -200 {}
N 180 -200 120 -200 {}
N 120 -200 40 -200 {}
C {lab_pin.sym} 120 -200 0 1 {name=l9 lab=x_n}
C {capa.sym} 40 -170 0 0 {name=C5 value="\{0.15f*cfac\}" m=1}
C {lab_pin.sym} 40 -140 0 1 {name=l10 lab=vss}

T {trim pair: half the input pair, so the
ladder swings its gates about 0.37 vdd
for the full range} -680 -40 0 0 0.2 0.2 {}
C {nfet.sym} -520 -140 0 0 {name=Nap model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} -540 -140 0 0 {name=l11 lab=g_p}
C {lab_pin.sym} -500 -140 0 1 {name=l12 lab=vss}
N -500 -170 -500 -200 {}
N -500 -110 -500 -60 {}

T {threshold pair, same size as the
input pair so k is near 1} -460 10 0 0 0.2 0.2 {}
C {nfet.sym} -360 -140 0 0 {name=N5 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} -340 -140 0 1 {name=l13 lab=vss}
N -340 -170 -340 -200 {}
N -340 -110 -340 -60 {}

T {input pair} -240 -40 0 0 0.2 0.2 {}
C {nfet.sym} -200 -140 0 0 {name=N2 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} -180 -140 0 1 {name=l14 lab=vss}
N -180 -170 -180 -200 {}
N -180 -110 -180 -60 {}

C {nfet.sym} 200 -140 0 1 {name=N3 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 180 -140 0 0 {name=l15 lab=vss}
N 180 -170 180 -200 {}
N 180 -110 180 -60 {}

C {nfet.sym} 360 -140 0 1 {name=N4 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 340 -140 0 0 {name=l16 lab=vss}
N 340 -170 340 -200 {}
N 340 -110 340 -60 {}

C {nfet.sym} 520 -140 0 1 {name=Nan model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 540 -140 0 1 {name=l17 lab=g_n}
C {lab_pin.sym} 500 -140 0 0 {name=l18 lab=vss}
N 500 -170 500 -200 {}
N 500 -110 500 -60 {}

N -500 -60 500 -60 {}
C {lab_pin.sym} 0 -60 0 1 {name=l52 lab=tail}
N 0 -60 0 -30 {}
T {clocked tail, sized for
8 mV in 40 ps at ss} 80 10 0 0 0.2 0.2 {}
C {nfet.sym} -20 0 0 0 {name=N1 model=nmos_lvt l=20n nfin=8}
N 0 30 0 60 {}
N 0 0 20 0 {}
N 20 0 20 60 {}
N 60 -60 60 -40 {}
C {capa.sym} 60 -10 0 0 {name=C3 value="\{0.15f*cfac\}" m=1}
N 60 20 60 60 {}
N -600 60 60 60 {}

T {trim bit drivers: both ladders see the same two-fin output, small against the 160 kohm legs} -1320 180 0 0 0.2 0.2 {}
N -1240 240 1160 240 {}
C {lab_pin.sym} -1240 240 0 0 {name=l19 lab=vdd}
N -1240 480 1200 480 {}
C {lab_pin.sym} -1240 480 0 0 {name=l20 lab=vss}

N -1320 360 -1280 360 {}
N -1280 300 -1280 360 {}
N -1280 360 -1280 420 {}
C {pfet.sym} -1260 300 2 1 {name=N14 model=pmos_lvt l=20n nfin=2}
C {nfet.sym} -1260 420 0 0 {name=N15 model=nmos_lvt l=20n nfin=2}
N -1240 270 -1240 240 {}
N -1240 300 -1220 300 {}
N -1220 300 -1220 240 {}
N -1240 330 -1240 360 {}
N -1240 360 -1240 390 {}
N -1240 450 -1240 480 {}
N -1240 420 -1220 420 {}
N -1220 420 -1220 480 {}
N -1240 360 -1180 360 {}
N -1180 360 -1100 360 {}
C {lab_pin.sym} -1180 360 0 1 {name=l21 lab=t0_b}
C {capa.sym} -1180 390 0 0 {name=C6 value="\{0.15f*cfac\}" m=1}
N -1180 420 -1180 480 {}
N -1100 300 -1100 360 {}
N -1100 360 -1100 420 {}
C {pfet.sym} -1080 300 2 1 {name=N16 model=pmos_lvt l=20n nfin=2}
C {nfet.sym} -1080 420 0 0 {name=N17 model=nmos_lvt l=20n nfin=2}
N -1060 270 -1060 240 {}
N -1060 300 -1040 300 {}
N -1040 300 -1040 240 {}
N -1060 330 -1060 360 {}
N -1060 360 -1060 390 {}
N -1060 450 -1060 480 {}
N -1060 420 -1040 420 {}
N -1040 420 -1040 480 {}
N -1060 360 -1000 360 {}
C {lab_pin.sym} -1000 360 0 1 {name=l22 lab=t0_d}
C {capa.sym} -1000 390 0 0 {name=C12 value="\{0.15f*cfac\}" m=1}
N -1000 420 -1000 480 {}

N -880 360 -840 360 {}
N -840 300 -840 360 {}
N -840 360 -840 420 {}
C {pfet.sym} -820 300 2 1 {name=N18 model=pmos_lvt l=20n nfin=2}
C {nfet.sym} -820 420 0 0 {name=N19 model=nmos_lvt l=20n nfin=2}
N -800 270 -800 240 {}
N -800 300 -780 300 {}
N -780 300 -780 240 {}
N -800 330 -800 360 {}
N -800 360 -800 390 {}
N -800 450 -800 480 {}
N -800 420 -780 420 {}
N -780 420 -780 480 {}
N -800 360 -740 360 {}
N -740 360 -660 360 {}
C {lab_pin.sym} -740 360 0 1 {name=l23 lab=t1_b}
C {capa.sym} -740 390 0 0 {name=C7 value="\{0.15f*cfac\}" m=1}
N -740 420 -740 480 {}
N -660 300 -660 360 {}
N -660 360 -660 420 {}
C {pfet.sym} -640 300 2 1 {name=N20 model=pmos_lvt l=20n nfin=2}
C {nfet.sym} -640 420 0 0 {name=N21 model=nmos_lvt l=20n nfin=2}
N -620 270 -620 240 {}
N -620 300 -600 300 {}
N -600 300 -600 240 {}
N -620 330 -620 360 {}
N -620 360 -620 390 {}
N -620 450 -620 480 {}
N -620 420 -600 420 {}
N -600 420 -600 480 {}
N -620 360 -560 360 {}
C {lab_pin.sym} -560 360 0 1 {name=l24 lab=t1_d}
C {capa.sym} -560 390 0 0 {name=C13 value="\{0.15f*cfac\}" m=1}
N -560 420 -560 480 {}

N -440 360 -400 360 {}
N -400 300 -400 360 {}
N -400 360 -400 420 {}
C {pfet.sym} -380 300 2 1 {name=N22 model=pmos_lvt l=20n nfin=2}
C {nfet.sym} -380 420 0 0 {name=N23 model=nmos_lvt l=20n nfin=2}
N -360 270 -360 240 {}
N -360 300 -340 300 {}
N -340 300 -340 240 {}
N -360 330 -360 360 {}
N -360 360 -360 390 {}
N -360 450 -360 480 {}
N -360 420 -340 420 {}
N -340 420 -340 480 {}
N -360 360 -300 360 {}
N -300 360 -220 360 {}
C {lab_pin.sym} -300 360 0 1 {name=l25 lab=t2_b}
C {capa.sym} -300 390 0 0 {name=C8 value="\{0.15f*cfac\}" m=1}
N -300 420 -300 480 {}
N -220 300 -220 360 {}
N -220 360 -220 420 {}
C {pfet.sym} -200 300 2 1 {name=N24 model=pmos_lvt l=20n nfin=2}
C {nfet.sym} -200 420 0 0 {name=N25 model=nmos_lvt l=20n nfin=2}
N -180 270 -180 240 {}
N -180 300 -160 300 {}
N -160 300 -160 240 {}
N -180 330 -180 360 {}
N -180 360 -180 390 {}
N -180 450 -180 480 {}
N -180 420 -160 420 {}
N -160 420 -160 480 {}
N -180 360 -120 360 {}
C {lab_pin.sym} -120 360 0 1 {name=l26 lab=t2_d}
C {capa.sym} -120 390 0 0 {name=C14 value="\{0.15f*cfac\}" m=1}
N -120 420 -120 480 {}

N 0 360 40 360 {}
N 40 300 40 360 {}
N 40 360 40 420 {}
C {pfet.sym} 60 300 2 1 {name=N26 model=pmos_lvt l=20n nfin=2}
C {nfet.sym} 60 420 0 0 {name=N27 model=nmos_lvt l=20n nfin=2}
N 80 270 80 240 {}
N 80 300 100 300 {}
N 100 300 100 240 {}
N 80 330 80 360 {}
N 80 360 80 390 {}
N 80 450 80 480 {}
N 80 420 100 420 {}
N 100 420 100 480 {}
N 80 360 140 360 {}
N 140 360 220 360 {}
C {lab_pin.sym} 140 360 0 1 {name=l27 lab=t3_b}
C {capa.sym} 140 390 0 0 {name=C9 value="\{0.15f*cfac\}" m=1}
N 140 420 140 480 {}
N 220 300 220 360 {}
N 220 360 220 420 {}
C {pfet.sym} 240 300 2 1 {name=N28 model=pmos_lvt l=20n nfin=2}
C {nfet.sym} 240 420 0 0 {name=N29 model=nmos_lvt l=20n nfin=2}
N 260 270 260 240 {}
N 260 300 280 300 {}
N 280 300 280 240 {}
N 260 330 260 360 {}
N 260 360 260 390 {}
N 260 450 260 480 {}
N 260 420 280 420 {}
N 280 420 280 480 {}
N 260 360 320 360 {}
C {lab_pin.sym} 320 360 0 1 {name=l28 lab=t3_d}
C {capa.sym} 320 390 0 0 {name=C15 value="\{0.15f*cfac\}" m=1}
N 320 420 320 480 {}

N 440 360 480 360 {}
N 480 300 480 360 {}
N 480 360 480 420 {}
C {pfet.sym} 500 300 2 1 {name=N30 model=pmos_lvt l=20n nfin=2}
C {nfet.sym} 500 420 0 0 {name=N31 model=nmos_lvt l=20n nfin=2}
N 520 270 520 240 {}
N 520 300 540 300 {}
N 540 300 540 240 {}
N 520 330 520 360 {}
N 520 360 520 390 {}
N 520 450 520 480 {}
N 520 420 540 420 {}
N 540 420 540 480 {}
N 520 360 580 360 {}
N 580 360 660 360 {}
C {lab_pin.sym} 580 360 0 1 {name=l29 lab=t4_b}
C {capa.sym} 580 390 0 0 {name=C10 value="\{0.15f*cfac\}" m=1}
N 580 420 580 480 {}
N 660 300 660 360 {}
N 660 360 660 420 {}
C {pfet.sym} 680 300 2 1 {name=N32 model=pmos_lvt l=20n nfin=2}
C {nfet.sym} 680 420 0 0 {name=N33 model=nmos_lvt l=20n nfin=2}
N 700 270 700 240 {}
N 700 300 720 300 {}
N 720 300 720 240 {}
N 700 330 700 360 {}
N 700 360 700 390 {}
N 700 450 700 480 {}
N 700 420 720 420 {}
N 720 420 720 480 {}
N 700 360 760 360 {}
C {lab_pin.sym} 760 360 0 1 {name=l30 lab=t4_d}
C {capa.sym} 760 390 0 0 {name=C16 value="\{0.15f*cfac\}" m=1}
N 760 420 760 480 {}

N 880 360 920 360 {}
N 920 300 920 360 {}
N 920 360 920 420 {}
C {pfet.sym} 940 300 2 1 {name=N34 model=pmos_lvt l=20n nfin=2}
C {nfet.sym} 940 420 0 0 {name=N35 model=nmos_lvt l=20n nfin=2}
N 960 270 960 240 {}
N 960 300 980 300 {}
N 980 300 980 240 {}
N 960 330 960 360 {}
N 960 360 960 390 {}
N 960 450 960 480 {}
N 960 420 980 420 {}
N 980 420 980 480 {}
N 960 360 1020 360 {}
N 1020 360 1100 360 {}
C {lab_pin.sym} 1020 360 0 1 {name=l31 lab=t5_b}
C {capa.sym} 1020 390 0 0 {name=C11 value="\{0.15f*cfac\}" m=1}
N 1020 420 1020 480 {}
N 1100 300 1100 360 {}
N 1100 360 1100 420 {}
C {pfet.sym} 1120 300 2 1 {name=N36 model=pmos_lvt l=20n nfin=2}
C {nfet.sym} 1120 420 0 0 {name=N37 model=nmos_lvt l=20n nfin=2}
N 1140 270 1140 240 {}
N 1140 300 1160 300 {}
N 1160 300 1160 240 {}
N 1140 330 1140 360 {}
N 1140 360 1140 390 {}
N 1140 450 1140 480 {}
N 1140 420 1160 420 {}
N 1160 420 1160 480 {}
N 1140 360 1200 360 {}
C {lab_pin.sym} 1200 360 0 1 {name=l32 lab=t5_d}
C {capa.sym} 1200 390 0 0 {name=C17 value="\{0.15f*cfac\}" m=1}
N 1200 420 1200 480 {}

T {trim ladder for the x_n side: R-2R from the buffered bits, so g_n rises with the code} -1150 520 0 0 0.2 0.2 {}
N -1150 720 1540 720 {}
C {lab_pin.sym} -1150 720 0 0 {name=l33 lab=vss}
C {res.sym} -1120 640 1 1 {name=R1 value="\{160k*rfac\}" m=1}
N -1150 640 -1150 720 {}
N -1090 640 -1000 640 {}

C {lab_pin.sym} -1000 580 0 1 {name=l34 lab=t0_d}
C {res.sym} -1000 610 0 0 {name=R7 value="\{160k*rfac\}" m=1}
C {capa.sym} -1000 670 0 0 {name=C18 value="\{0.15f*cfac\}" m=1}
N -1000 700 -1000 720 {}
N -1000 640 -810 640 {}
C {res.sym} -780 640 1 1 {name=R2 value="\{80k*rfac\}" m=1}
N -750 640 -560 640 {}

C {lab_pin.sym} -560 580 0 1 {name=l35 lab=t1_d}
C {res.sym} -560 610 0 0 {name=R8 value="\{160k*rfac\}" m=1}
C {capa.sym} -560 670 0 0 {name=C19 value="\{0.15f*cfac\}" m=1}
N -560 700 -560 720 {}
N -560 640 -370 640 {}
C {res.sym} -340 640 1 1 {name=R3 value="\{80k*rfac\}" m=1}
N -310 640 -120 640 {}

C {lab_pin.sym} -120 580 0 1 {name=l36 lab=t2_d}
C {res.sym} -120 610 0 0 {name=R9 value="\{160k*rfac\}" m=1}
C {capa.sym} -120 670 0 0 {name=C20 value="\{0.15f*cfac\}" m=1}
N -120 700 -120 720 {}
N -120 640 70 640 {}
C {res.sym} 100 640 1 1 {name=R4 value="\{80k*rfac\}" m=1}
N 130 640 320 640 {}

C {lab_pin.sym} 320 580 0 1 {name=l37 lab=t3_d}
C {res.sym} 320 610 0 0 {name=R10 value="\{160k*rfac\}" m=1}
C {capa.sym} 320 670 0 0 {name=C21 value="\{0.15f*cfac\}" m=1}
N 320 700 320 720 {}
N 320 640 510 640 {}
C {res.sym} 540 640 1 1 {name=R5 value="\{80k*rfac\}" m=1}
N 570 640 760 640 {}

C {lab_pin.sym} 760 580 0 1 {name=l38 lab=t4_d}
C {res.sym} 760 610 0 0 {name=R11 value="\{160k*rfac\}" m=1}
C {capa.sym} 760 670 0 0 {name=C22 value="\{0.15f*cfac\}" m=1}
N 760 700 760 720 {}
N 760 640 950 640 {}
C {res.sym} 980 640 1 1 {name=R6 value="\{80k*rfac\}" m=1}
N 1010 640 1200 640 {}

C {lab_pin.sym} 1200 580 0 1 {name=l39 lab=t5_d}
C {res.sym} 1200 610 0 0 {name=R12 value="\{160k*rfac\}" m=1}
C {capa.sym} 1200 670 0 0 {name=C29 value="\{0.15f*cfac\}" m=1}
N 1200 700 1200 720 {}

N 1200 640 1340 640 {}
N 1340 640 1440 640 {}
N 1440 640 1540 640 {}
N 1540 640 1600 640 {}
C {lab_pin.sym} 1600 640 0 1 {name=l40 lab=g_n}
T {53k up and 400k down put g_n at 0.74 vdd,
the input common mode, and leave 0.37
of the ladder swing} 1380 500 0 0 0.2 0.2 {}
C {lab_pin.sym} 1340 580 0 1 {name=l41 lab=vdd}
C {res.sym} 1340 610 0 0 {name=R13 value="\{53k*rfac\}" m=1}
C {res.sym} 1440 670 0 0 {name=R14 value="\{400k*rfac\}" m=1}
N 1440 700 1440 720 {}
C {capa.sym} 1540 670 0 0 {name=C1 value="\{0.2f*cfac\}" m=1}
N 1540 700 1540 720 {}
T {holds g_n against the kickback
of each decision and settles within
a cycle after a code change} 1420 735 0 0 0.2 0.2 {}

T {trim ladder for the x_p side: the same from the inverted bits, terminated to vdd, so code 32 is the centre} -1330 770 0 0 0.2 0.2 {}
N -1220 960 1360 960 {}
C {lab_pin.sym} -1220 960 0 0 {name=l42 lab=vss}
C {lab_pin.sym} -1330 880 0 0 {name=l43 lab=vdd}
C {res.sym} -1300 880 1 1 {name=R15 value="\{160k*rfac\}" m=1}
N -1270 880 -1180 880 {}

C {lab_pin.sym} -1180 820 0 1 {name=l44 lab=t0_b}
C {res.sym} -1180 850 0 0 {name=R21 value="\{160k*rfac\}" m=1}
C {capa.sym} -1180 910 0 0 {name=C23 value="\{0.15f*cfac\}" m=1}
N -1180 940 -1180 960 {}
N -1180 880 -990 880 {}
C {res.sym} -960 880 1 1 {name=R16 value="\{80k*rfac\}" m=1}
N -930 880 -740 880 {}

C {lab_pin.sym} -740 820 0 1 {name=l45 lab=t1_b}
C {res.sym} -740 850 0 0 {name=R22 value="\{160k*rfac\}" m=1}
C {capa.sym} -740 910 0 0 {name=C24 value="\{0.15f*cfac\}" m=1}
N -740 940 -740 960 {}
N -740 880 -550 880 {}
C {res.sym} -520 880 1 1 {name=R17 value="\{80k*rfac\}" m=1}
N -490 880 -300 880 {}

C {lab_pin.sym} -300 820 0 1 {name=l46 lab=t2_b}
C {res.sym} -300 850 0 0 {name=R23 value="\{160k*rfac\}" m=1}
C {capa.sym} -300 910 0 0 {name=C25 value="\{0.15f*cfac\}" m=1}
N -300 940 -300 960 {}
N -300 880 -110 880 {}
C {res.sym} -80 880 1 1 {name=R18 value="\{80k*rfac\}" m=1}
N -50 880 140 880 {}

C {lab_pin.sym} 140 820 0 1 {name=l47 lab=t3_b}
C {res.sym} 140 850 0 0 {name=R24 value="\{160k*rfac\}" m=1}
C {capa.sym} 140 910 0 0 {name=C26 value="\{0.15f*cfac\}" m=1}
N 140 940 140 960 {}
N 140 880 330 880 {}
C {res.sym} 360 880 1 1 {name=R19 value="\{80k*rfac\}" m=1}
N 390 880 580 880 {}

C {lab_pin.sym} 580 820 0 1 {name=l48 lab=t4_b}
C {res.sym} 580 850 0 0 {name=R25 value="\{160k*rfac\}" m=1}
C {capa.sym} 580 910 0 0 {name=C27 value="\{0.15f*cfac\}" m=1}
N 580 940 580 960 {}
N 580 880 770 880 {}
C {res.sym} 800 880 1 1 {name=R20 value="\{80k*rfac\}" m=1}
N 830 880 1020 880 {}

C {lab_pin.sym} 1020 820 0 1 {name=l49 lab=t5_b}
C {res.sym} 1020 850 0 0 {name=R26 value="\{160k*rfac\}" m=1}
C {capa.sym} 1020 910 0 0 {name=C28 value="\{0.15f*cfac\}" m=1}
N 1020 940 1020 960 {}

N 1020 880 1160 880 {}
N 1160 880 1260 880 {}
N 1260 880 1360 880 {}
N 1360 880 1420 880 {}
C {lab_pin.sym} 1420 880 0 1 {name=l50 lab=g_p}
C {lab_pin.sym} 1160 820 0 1 {name=l51 lab=vdd}
C {res.sym} 1160 850 0 0 {name=R27 value="\{53k*rfac\}" m=1}
C {res.sym} 1260 910 0 0 {name=R28 value="\{400k*rfac\}" m=1}
N 1260 940 1260 960 {}
C {capa.sym} 1360 910 0 0 {name=C2 value="\{0.2f*cfac\}" m=1}
N 1360 940 1360 960 {}
