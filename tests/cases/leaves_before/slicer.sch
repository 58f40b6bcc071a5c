v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {StrongARM slicer with threshold pair and 6-bit auxiliary-pair trim} -1000 -620 0 0 0.3 0.3 {}
C {ipin.sym} -1000 -540 0 0 {name=p1 lab=in_p}
C {ipin.sym} -1000 -500 0 0 {name=p2 lab=in_n}
C {ipin.sym} -1000 -460 0 0 {name=p3 lab=th_p}
C {ipin.sym} -1000 -420 0 0 {name=p4 lab=th_n}
C {ipin.sym} -1000 -380 0 0 {name=p5 lab=t0}
C {ipin.sym} -1000 -340 0 0 {name=p6 lab=t1}
C {ipin.sym} -1000 -300 0 0 {name=p7 lab=t2}
C {ipin.sym} -1000 -260 0 0 {name=p8 lab=t3}
C {ipin.sym} -1000 -220 0 0 {name=p9 lab=t4}
C {ipin.sym} -1000 -180 0 0 {name=p10 lab=t5}
C {ipin.sym} -1000 -140 0 0 {name=p11 lab=ck}
C {opin.sym} -1000 -100 0 0 {name=p12 lab=s_b}
C {opin.sym} -1000 -60 0 0 {name=p13 lab=r_b}
C {iopin.sym} -1000 -20 0 0 {name=p14 lab=vdd}
C {iopin.sym} -1000 20 0 0 {name=p15 lab=vss}
N -380 -460 380 -460 {lab=vdd}
C {lab_pin.sym} -380 -460 0 0 {name=l1 lab=vdd}
N -280 -460 -280 -430 {lab=vdd}
N -180 -460 -180 -430 {lab=vdd}
N 180 -460 180 -430 {lab=vdd}
N 280 -460 280 -430 {lab=vdd}
N -380 -460 -380 -330 {lab=vdd}
N 380 -460 380 -330 {lab=vdd}
C {pfet.sym} -300 -400 2 1 {name=N10 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} -320 -400 0 0 {name=l2 lab=ck}
C {lab_pin.sym} -280 -400 0 1 {name=l3 lab=vdd}
T {output precharge} -420 -450 0 0 0.2 0.2 {}
C {pfet.sym} -160 -400 2 0 {name=N8 model=pmos_lvt l=20n nfin=3}
C {lab_pin.sym} -180 -400 0 0 {name=l4 lab=vdd}
T {latch PMOS} -150 -450 0 0 0.2 0.2 {}
C {pfet.sym} 160 -400 2 1 {name=N9 model=pmos_lvt l=20n nfin=3}
C {lab_pin.sym} 180 -400 0 1 {name=l5 lab=vdd}
C {pfet.sym} 300 -400 2 0 {name=N11 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 320 -400 0 1 {name=l6 lab=ck}
C {lab_pin.sym} 280 -400 0 0 {name=l7 lab=vdd}
N -280 -370 -280 -340 {lab=s_b}
N -180 -370 -180 -340 {lab=s_b}
N -280 -340 -180 -340 {lab=s_b}
N -180 -340 -180 -290 {lab=s_b}
C {lab_pin.sym} -280 -340 0 0 {name=l8 lab=s_b}
N 280 -370 280 -340 {lab=r_b}
N 180 -370 180 -340 {lab=r_b}
N 180 -340 280 -340 {lab=r_b}
N 180 -340 180 -290 {lab=r_b}
C {lab_pin.sym} 280 -340 0 1 {name=l9 lab=r_b}
N -140 -400 -140 -260 {lab=r_b}
N 140 -400 140 -260 {lab=s_b}
N -180 -340 140 -320 {lab=s_b}
N 180 -340 -140 -320 {lab=r_b}
C {nfet.sym} -160 -260 0 1 {name=N6 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} -180 -260 0 0 {name=l10 lab=vss}
T {latch NMOS} -300 -290 0 0 0.2 0.2 {}
C {nfet.sym} 160 -260 0 0 {name=N7 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 180 -260 0 1 {name=l11 lab=vss}
C {pfet.sym} -400 -300 2 1 {name=N12 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} -420 -300 0 0 {name=l12 lab=ck}
C {lab_pin.sym} -380 -300 0 1 {name=l13 lab=vdd}
T {integration node precharge} -560 -350 0 0 0.2 0.2 {}
C {pfet.sym} 400 -300 2 0 {name=N13 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 420 -300 0 1 {name=l14 lab=ck}
C {lab_pin.sym} 380 -300 0 0 {name=l15 lab=vdd}
N -180 -230 -180 -180 {lab=x_p}
N -380 -270 -380 -180 {lab=x_p}
N -580 -180 -180 -180 {lab=x_p}
C {lab_pin.sym} -580 -180 0 0 {name=l151 lab=x_p}
N 180 -230 180 -180 {lab=x_n}
N 380 -270 380 -180 {lab=x_n}
N 180 -180 580 -180 {lab=x_n}
C {lab_pin.sym} 580 -180 0 1 {name=l152 lab=x_n}
N -580 -180 -580 -130 {lab=x_p}
N -380 -180 -380 -130 {lab=x_p}
N -180 -180 -180 -130 {lab=x_p}
N 180 -180 180 -130 {lab=x_n}
N 380 -180 380 -130 {lab=x_n}
N 580 -180 580 -130 {lab=x_n}
C {nfet.sym} -600 -100 0 0 {name=Nap model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} -620 -100 0 0 {name=l16 lab=g_p}
C {lab_pin.sym} -580 -100 0 1 {name=l17 lab=vss}
T {trim pair: half the input pair, so the ladder swings its gates about 0.37 vdd for the full range} -760 -50 0 0 0.2 0.2 {}
C {nfet.sym} -400 -100 0 0 {name=N5 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} -420 -100 0 0 {name=l18 lab=th_n}
C {lab_pin.sym} -380 -100 0 1 {name=l19 lab=vss}
T {threshold pair, same size as the input pair so k is near 1} -440 -50 0 0 0.2 0.2 {}
C {nfet.sym} -200 -100 0 0 {name=N2 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} -220 -100 0 0 {name=l20 lab=in_p}
C {lab_pin.sym} -180 -100 0 1 {name=l21 lab=vss}
T {input pair} -160 -160 0 0 0.2 0.2 {}
C {nfet.sym} 200 -100 0 1 {name=N3 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 220 -100 0 1 {name=l22 lab=in_n}
C {lab_pin.sym} 180 -100 0 0 {name=l23 lab=vss}
C {nfet.sym} 400 -100 0 1 {name=N4 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 420 -100 0 1 {name=l24 lab=th_p}
C {lab_pin.sym} 380 -100 0 0 {name=l25 lab=vss}
C {nfet.sym} 600 -100 0 1 {name=Nan model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 620 -100 0 1 {name=l26 lab=g_n}
C {lab_pin.sym} 580 -100 0 0 {name=l27 lab=vss}
N -580 -70 -580 -20 {lab=tail}
N -380 -70 -380 -20 {lab=tail}
N -180 -70 -180 -20 {lab=tail}
N 180 -70 180 -20 {lab=tail}
N 380 -70 380 -20 {lab=tail}
N 580 -70 580 -20 {lab=tail}
N -580 -20 580 -20 {lab=tail}
C {lab_pin.sym} -580 -20 0 0 {name=l153 lab=tail}
N 20 -20 20 30 {lab=tail}
C {nfet.sym} 0 60 0 0 {name=N1 model=nmos_lvt l=20n nfin=8}
C {lab_pin.sym} -20 60 0 0 {name=l28 lab=ck}
C {lab_pin.sym} 20 60 0 1 {name=l29 lab=vss}
T {clocked tail, sized for 8 mV in 40 ps at ss} 40 70 0 0 0.2 0.2 {}
N 20 90 20 140 {lab=vss}
N -380 140 380 140 {lab=vss}
C {lab_pin.sym} -380 140 0 0 {name=l30 lab=vss}
T {trim bit drivers: both ladders see the same two-fin output, small against the 160 kohm legs} -940 200 0 0 0.2 0.2 {}
N -940 240 760 240 {lab=vdd}
C {lab_pin.sym} -940 240 0 0 {name=l31 lab=vdd}
N -940 400 760 400 {lab=vss}
C {lab_pin.sym} -940 400 0 0 {name=l32 lab=vss}
N -880 240 -880 250 {lab=vdd}
N -880 390 -880 400 {lab=vss}
C {pfet.sym} -900 280 2 1 {name=N14 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} -880 280 0 1 {name=l33 lab=vdd}
C {nfet.sym} -900 360 0 0 {name=N15 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} -880 360 0 1 {name=l34 lab=vss}
N -920 280 -920 360 {lab=t0}
N -940 320 -920 320 {lab=t0}
C {lab_pin.sym} -940 320 0 0 {name=l35 lab=t0}
N -880 310 -880 330 {lab=t0_b}
N -880 320 -800 320 {lab=t0_b}
C {lab_pin.sym} -880 310 0 1 {name=l36 lab=t0_b}
N -760 240 -760 250 {lab=vdd}
N -760 390 -760 400 {lab=vss}
C {pfet.sym} -780 280 2 1 {name=N16 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} -760 280 0 1 {name=l37 lab=vdd}
C {nfet.sym} -780 360 0 0 {name=N17 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} -760 360 0 1 {name=l38 lab=vss}
N -800 280 -800 360 {lab=t0_b}
N -760 310 -760 330 {lab=t0_d}
N -760 320 -720 320 {lab=t0_d}
C {lab_pin.sym} -720 320 0 1 {name=l39 lab=t0_d}
N -580 240 -580 250 {lab=vdd}
N -580 390 -580 400 {lab=vss}
C {pfet.sym} -600 280 2 1 {name=N18 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} -580 280 0 1 {name=l40 lab=vdd}
C {nfet.sym} -600 360 0 0 {name=N19 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} -580 360 0 1 {name=l41 lab=vss}
N -620 280 -620 360 {lab=t1}
N -640 320 -620 320 {lab=t1}
C {lab_pin.sym} -640 320 0 0 {name=l42 lab=t1}
N -580 310 -580 330 {lab=t1_b}
N -580 320 -500 320 {lab=t1_b}
C {lab_pin.sym} -580 310 0 1 {name=l43 lab=t1_b}
N -460 240 -460 250 {lab=vdd}
N -460 390 -460 400 {lab=vss}
C {pfet.sym} -480 280 2 1 {name=N20 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} -460 280 0 1 {name=l44 lab=vdd}
C {nfet.sym} -480 360 0 0 {name=N21 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} -460 360 0 1 {name=l45 lab=vss}
N -500 280 -500 360 {lab=t1_b}
N -460 310 -460 330 {lab=t1_d}
N -460 320 -420 320 {lab=t1_d}
C {lab_pin.sym} -420 320 0 1 {name=l46 lab=t1_d}
N -280 240 -280 250 {lab=vdd}
N -280 390 -280 400 {lab=vss}
C {pfet.sym} -300 280 2 1 {name=N22 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} -280 280 0 1 {name=l47 lab=vdd}
C {nfet.sym} -300 360 0 0 {name=N23 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} -280 360 0 1 {name=l48 lab=vss}
N -320 280 -320 360 {lab=t2}
N -340 320 -320 320 {lab=t2}
C {lab_pin.sym} -340 320 0 0 {name=l49 lab=t2}
N -280 310 -280 330 {lab=t2_b}
N -280 320 -200 320 {lab=t2_b}
C {lab_pin.sym} -280 310 0 1 {name=l50 lab=t2_b}
N -160 240 -160 250 {lab=vdd}
N -160 390 -160 400 {lab=vss}
C {pfet.sym} -180 280 2 1 {name=N24 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} -160 280 0 1 {name=l51 lab=vdd}
C {nfet.sym} -180 360 0 0 {name=N25 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} -160 360 0 1 {name=l52 lab=vss}
N -200 280 -200 360 {lab=t2_b}
N -160 310 -160 330 {lab=t2_d}
N -160 320 -120 320 {lab=t2_d}
C {lab_pin.sym} -120 320 0 1 {name=l53 lab=t2_d}
N 20 240 20 250 {lab=vdd}
N 20 390 20 400 {lab=vss}
C {pfet.sym} 0 280 2 1 {name=N26 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 280 0 1 {name=l54 lab=vdd}
C {nfet.sym} 0 360 0 0 {name=N27 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 360 0 1 {name=l55 lab=vss}
N -20 280 -20 360 {lab=t3}
N -40 320 -20 320 {lab=t3}
C {lab_pin.sym} -40 320 0 0 {name=l56 lab=t3}
N 20 310 20 330 {lab=t3_b}
N 20 320 100 320 {lab=t3_b}
C {lab_pin.sym} 20 310 0 1 {name=l57 lab=t3_b}
N 140 240 140 250 {lab=vdd}
N 140 390 140 400 {lab=vss}
C {pfet.sym} 120 280 2 1 {name=N28 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 140 280 0 1 {name=l58 lab=vdd}
C {nfet.sym} 120 360 0 0 {name=N29 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 140 360 0 1 {name=l59 lab=vss}
N 100 280 100 360 {lab=t3_b}
N 140 310 140 330 {lab=t3_d}
N 140 320 180 320 {lab=t3_d}
C {lab_pin.sym} 180 320 0 1 {name=l60 lab=t3_d}
N 320 240 320 250 {lab=vdd}
N 320 390 320 400 {lab=vss}
C {pfet.sym} 300 280 2 1 {name=N30 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 320 280 0 1 {name=l61 lab=vdd}
C {nfet.sym} 300 360 0 0 {name=N31 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 320 360 0 1 {name=l62 lab=vss}
N 280 280 280 360 {lab=t4}
N 260 320 280 320 {lab=t4}
C {lab_pin.sym} 260 320 0 0 {name=l63 lab=t4}
N 320 310 320 330 {lab=t4_b}
N 320 320 400 320 {lab=t4_b}
C {lab_pin.sym} 320 310 0 1 {name=l64 lab=t4_b}
N 440 240 440 250 {lab=vdd}
N 440 390 440 400 {lab=vss}
C {pfet.sym} 420 280 2 1 {name=N32 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 440 280 0 1 {name=l65 lab=vdd}
C {nfet.sym} 420 360 0 0 {name=N33 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 440 360 0 1 {name=l66 lab=vss}
N 400 280 400 360 {lab=t4_b}
N 440 310 440 330 {lab=t4_d}
N 440 320 480 320 {lab=t4_d}
C {lab_pin.sym} 480 320 0 1 {name=l67 lab=t4_d}
N 620 240 620 250 {lab=vdd}
N 620 390 620 400 {lab=vss}
C {pfet.sym} 600 280 2 1 {name=N34 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 620 280 0 1 {name=l68 lab=vdd}
C {nfet.sym} 600 360 0 0 {name=N35 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 620 360 0 1 {name=l69 lab=vss}
N 580 280 580 360 {lab=t5}
N 560 320 580 320 {lab=t5}
C {lab_pin.sym} 560 320 0 0 {name=l70 lab=t5}
N 620 310 620 330 {lab=t5_b}
N 620 320 700 320 {lab=t5_b}
C {lab_pin.sym} 620 310 0 1 {name=l71 lab=t5_b}
N 740 240 740 250 {lab=vdd}
N 740 390 740 400 {lab=vss}
C {pfet.sym} 720 280 2 1 {name=N36 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 740 280 0 1 {name=l72 lab=vdd}
C {nfet.sym} 720 360 0 0 {name=N37 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 740 360 0 1 {name=l73 lab=vss}
N 700 280 700 360 {lab=t5_b}
N 740 310 740 330 {lab=t5_d}
N 740 320 780 320 {lab=t5_d}
C {lab_pin.sym} 780 320 0 1 {name=l74 lab=t5_d}
T {trim ladder for the x_n side: R-2R from the buffered bits, so g_n rises with the code} -940 480 0 0 0.2 0.2 {}
C {res.sym} -870 560 1 0 {name=R1 value="\{160k*rfac\}" m=1}
C {lab_pin.sym} -900 560 0 0 {name=l75 lab=vss}
N -840 560 -780 560 {lab=n0}
C {res.sym} -670 560 1 0 {name=R2 value="\{80k*rfac\}" m=1}
N -780 560 -700 560 {lab=n0}
N -640 560 -560 560 {lab=n1}
C {res.sym} -450 560 1 0 {name=R3 value="\{80k*rfac\}" m=1}
N -560 560 -480 560 {lab=n1}
N -420 560 -340 560 {lab=n2}
C {res.sym} -230 560 1 0 {name=R4 value="\{80k*rfac\}" m=1}
N -340 560 -260 560 {lab=n2}
N -200 560 -120 560 {lab=n3}
C {res.sym} -10 560 1 0 {name=R5 value="\{80k*rfac\}" m=1}
N -120 560 -40 560 {lab=n3}
N 20 560 100 560 {lab=n4}
C {res.sym} 210 560 1 0 {name=R6 value="\{80k*rfac\}" m=1}
N 100 560 180 560 {lab=n4}
N 240 560 600 560 {lab=g_n}
C {lab_pin.sym} 600 560 0 1 {name=l76 lab=g_n}
N -780 560 -780 600 {lab=n0}
C {lab_pin.sym} -780 560 0 1 {name=l154 lab=n0}
C {res.sym} -780 630 0 0 {name=R7 value="\{160k*rfac\}" m=1}
C {lab_pin.sym} -780 660 0 0 {name=l77 lab=t0_d}
N -560 560 -560 600 {lab=n1}
C {lab_pin.sym} -560 560 0 1 {name=l155 lab=n1}
C {res.sym} -560 630 0 0 {name=R8 value="\{160k*rfac\}" m=1}
C {lab_pin.sym} -560 660 0 0 {name=l78 lab=t1_d}
N -340 560 -340 600 {lab=n2}
C {lab_pin.sym} -340 560 0 1 {name=l156 lab=n2}
C {res.sym} -340 630 0 0 {name=R9 value="\{160k*rfac\}" m=1}
C {lab_pin.sym} -340 660 0 0 {name=l79 lab=t2_d}
N -120 560 -120 600 {lab=n3}
C {lab_pin.sym} -120 560 0 1 {name=l157 lab=n3}
C {res.sym} -120 630 0 0 {name=R10 value="\{160k*rfac\}" m=1}
C {lab_pin.sym} -120 660 0 0 {name=l80 lab=t3_d}
N 100 560 100 600 {lab=n4}
C {lab_pin.sym} 100 560 0 1 {name=l158 lab=n4}
C {res.sym} 100 630 0 0 {name=R11 value="\{160k*rfac\}" m=1}
C {lab_pin.sym} 100 660 0 0 {name=l81 lab=t4_d}
N 320 560 320 600 {lab=g_n}
C {res.sym} 320 630 0 0 {name=R12 value="\{160k*rfac\}" m=1}
C {lab_pin.sym} 320 660 0 0 {name=l82 lab=t5_d}
C {res.sym} 320 490 0 0 {name=R13 value="\{53k*rfac\}" m=1}
C {lab_pin.sym} 320 460 0 0 {name=l83 lab=vdd}
N 320 520 320 560 {lab=g_n}
T {53k up and 400k down put g_n at 0.74 vdd, the input common mode, and leave 0.37 of the ladder swing} 360 440 0 0 0.2 0.2 {}
N 440 560 440 600 {lab=g_n}
C {res.sym} 440 630 0 0 {name=R14 value="\{400k*rfac\}" m=1}
C {lab_pin.sym} 440 660 0 0 {name=l84 lab=vss}
N 520 560 520 600 {lab=g_n}
C {capa.sym} 520 630 0 0 {name=C1 value="\{0.2f*cfac\}" m=1}
C {lab_pin.sym} 520 660 0 0 {name=l85 lab=vss}
T {holds g_n against the kickback of each decision and settles within a cycle after a code change} 560 620 0 0 0.2 0.2 {}
T {trim ladder for the x_p side: the same from the inverted bits, terminated to vdd, so code 32 is the centre} -940 720 0 0 0.2 0.2 {}
C {res.sym} -870 800 1 0 {name=R15 value="\{160k*rfac\}" m=1}
C {lab_pin.sym} -900 800 0 0 {name=l86 lab=vdd}
N -840 800 -780 800 {lab=p0}
C {res.sym} -670 800 1 0 {name=R16 value="\{80k*rfac\}" m=1}
N -780 800 -700 800 {lab=p0}
N -640 800 -560 800 {lab=p1}
C {res.sym} -450 800 1 0 {name=R17 value="\{80k*rfac\}" m=1}
N -560 800 -480 800 {lab=p1}
N -420 800 -340 800 {lab=p2}
C {res.sym} -230 800 1 0 {name=R18 value="\{80k*rfac\}" m=1}
N -340 800 -260 800 {lab=p2}
N -200 800 -120 800 {lab=p3}
C {res.sym} -10 800 1 0 {name=R19 value="\{80k*rfac\}" m=1}
N -120 800 -40 800 {lab=p3}
N 20 800 100 800 {lab=p4}
C {res.sym} 210 800 1 0 {name=R20 value="\{80k*rfac\}" m=1}
N 100 800 180 800 {lab=p4}
N 240 800 600 800 {lab=g_p}
C {lab_pin.sym} 600 800 0 1 {name=l87 lab=g_p}
N -780 800 -780 840 {lab=p0}
C {lab_pin.sym} -780 800 0 1 {name=l159 lab=p0}
C {res.sym} -780 870 0 0 {name=R21 value="\{160k*rfac\}" m=1}
C {lab_pin.sym} -780 900 0 0 {name=l88 lab=t0_b}
N -560 800 -560 840 {lab=p1}
C {lab_pin.sym} -560 800 0 1 {name=l160 lab=p1}
C {res.sym} -560 870 0 0 {name=R22 value="\{160k*rfac\}" m=1}
C {lab_pin.sym} -560 900 0 0 {name=l89 lab=t1_b}
N -340 800 -340 840 {lab=p2}
C {lab_pin.sym} -340 800 0 1 {name=l161 lab=p2}
C {res.sym} -340 870 0 0 {name=R23 value="\{160k*rfac\}" m=1}
C {lab_pin.sym} -340 900 0 0 {name=l90 lab=t2_b}
N -120 800 -120 840 {lab=p3}
C {lab_pin.sym} -120 800 0 1 {name=l162 lab=p3}
C {res.sym} -120 870 0 0 {name=R24 value="\{160k*rfac\}" m=1}
C {lab_pin.sym} -120 900 0 0 {name=l91 lab=t3_b}
N 100 800 100 840 {lab=p4}
C {lab_pin.sym} 100 800 0 1 {name=l163 lab=p4}
C {res.sym} 100 870 0 0 {name=R25 value="\{160k*rfac\}" m=1}
C {lab_pin.sym} 100 900 0 0 {name=l92 lab=t4_b}
N 320 800 320 840 {lab=g_p}
C {res.sym} 320 870 0 0 {name=R26 value="\{160k*rfac\}" m=1}
C {lab_pin.sym} 320 900 0 0 {name=l93 lab=t5_b}
C {res.sym} 320 730 0 0 {name=R27 value="\{53k*rfac\}" m=1}
C {lab_pin.sym} 320 700 0 0 {name=l94 lab=vdd}
N 320 760 320 800 {lab=g_p}
N 440 800 440 840 {lab=g_p}
C {res.sym} 440 870 0 0 {name=R28 value="\{400k*rfac\}" m=1}
C {lab_pin.sym} 440 900 0 0 {name=l95 lab=vss}
N 520 800 520 840 {lab=g_p}
C {capa.sym} 520 870 0 0 {name=C2 value="\{0.2f*cfac\}" m=1}
C {lab_pin.sym} 520 900 0 0 {name=l96 lab=vss}
T {local nets} -940 980 0 0 0.2 0.2 {}
C {capa.sym} -900 1060 0 0 {name=C3 value="\{0.15f*cfac\}" m=1}
C {lab_pin.sym} -900 1030 0 0 {name=l97 lab=tail}
C {lab_pin.sym} -900 1090 0 0 {name=l98 lab=vss}
C {capa.sym} -830 1060 0 0 {name=C4 value="\{0.15f*cfac\}" m=1}
C {lab_pin.sym} -830 1030 0 0 {name=l99 lab=x_p}
C {lab_pin.sym} -830 1090 0 0 {name=l100 lab=vss}
C {capa.sym} -760 1060 0 0 {name=C5 value="\{0.15f*cfac\}" m=1}
C {lab_pin.sym} -760 1030 0 0 {name=l101 lab=x_n}
C {lab_pin.sym} -760 1090 0 0 {name=l102 lab=vss}
C {capa.sym} -690 1060 0 0 {name=C6 value="\{0.15f*cfac\}" m=1}
C {lab_pin.sym} -690 1030 0 0 {name=l103 lab=t0_b}
C {lab_pin.sym} -690 1090 0 0 {name=l104 lab=vss}
C {capa.sym} -620 1060 0 0 {name=C7 value="\{0.15f*cfac\}" m=1}
C {lab_pin.sym} -620 1030 0 0 {name=l105 lab=t1_b}
C {lab_pin.sym} -620 1090 0 0 {name=l106 lab=vss}
C {capa.sym} -550 1060 0 0 {name=C8 value="\{0.15f*cfac\}" m=1}
C {lab_pin.sym} -550 1030 0 0 {name=l107 lab=t2_b}
C {lab_pin.sym} -550 1090 0 0 {name=l108 lab=vss}
C {capa.sym} -480 1060 0 0 {name=C9 value="\{0.15f*cfac\}" m=1}
C {lab_pin.sym} -480 1030 0 0 {name=l109 lab=t3_b}
C {lab_pin.sym} -480 1090 0 0 {name=l110 lab=vss}
C {capa.sym} -410 1060 0 0 {name=C10 value="\{0.15f*cfac\}" m=1}
C {lab_pin.sym} -410 1030 0 0 {name=l111 lab=t4_b}
C {lab_pin.sym} -410 1090 0 0 {name=l112 lab=vss}
C {capa.sym} -340 1060 0 0 {name=C11 value="\{0.15f*cfac\}" m=1}
C {lab_pin.sym} -340 1030 0 0 {name=l113 lab=t5_b}
C {lab_pin.sym} -340 1090 0 0 {name=l114 lab=vss}
C {capa.sym} -270 1060 0 0 {name=C12 value="\{0.15f*cfac\}" m=1}
C {lab_pin.sym} -270 1030 0 0 {name=l115 lab=t0_d}
C {lab_pin.sym} -270 1090 0 0 {name=l116 lab=vss}
C {capa.sym} -200 1060 0 0 {name=C13 value="\{0.15f*cfac\}" m=1}
C {lab_pin.sym} -200 1030 0 0 {name=l117 lab=t1_d}
C {lab_pin.sym} -200 1090 0 0 {name=l118 lab=vss}
C {capa.sym} -130 1060 0 0 {name=C14 value="\{0.15f*cfac\}" m=1}
C {lab_pin.sym} -130 1030 0 0 {name=l119 lab=t2_d}
C {lab_pin.sym} -130 1090 0 0 {name=l120 lab=vss}
C {capa.sym} -60 1060 0 0 {name=C15 value="\{0.15f*cfac\}" m=1}
C {lab_pin.sym} -60 1030 0 0 {name=l121 lab=t3_d}
C {lab_pin.sym} -60 1090 0 0 {name=l122 lab=vss}
C {capa.sym} 10 1060 0 0 {name=C16 value="\{0.15f*cfac\}" m=1}
C {lab_pin.sym} 10 1030 0 0 {name=l123 lab=t4_d}
C {lab_pin.sym} 10 1090 0 0 {name=l124 lab=vss}
C {capa.sym} 80 1060 0 0 {name=C17 value="\{0.15f*cfac\}" m=1}
C {lab_pin.sym} 80 1030 0 0 {name=l125 lab=t5_d}
C {lab_pin.sym} 80 1090 0 0 {name=l126 lab=vss}
C {capa.sym} 150 1060 0 0 {name=C18 value="\{0.15f*cfac\}" m=1}
C {lab_pin.sym} 150 1030 0 0 {name=l127 lab=n0}
C {lab_pin.sym} 150 1090 0 0 {name=l128 lab=vss}
C {capa.sym} 220 1060 0 0 {name=C19 value="\{0.15f*cfac\}" m=1}
C {lab_pin.sym} 220 1030 0 0 {name=l129 lab=n1}
C {lab_pin.sym} 220 1090 0 0 {name=l130 lab=vss}
C {capa.sym} 290 1060 0 0 {name=C20 value="\{0.15f*cfac\}" m=1}
C {lab_pin.sym} 290 1030 0 0 {name=l131 lab=n2}
C {lab_pin.sym} 290 1090 0 0 {name=l132 lab=vss}
C {capa.sym} 360 1060 0 0 {name=C21 value="\{0.15f*cfac\}" m=1}
C {lab_pin.sym} 360 1030 0 0 {name=l133 lab=n3}
C {lab_pin.sym} 360 1090 0 0 {name=l134 lab=vss}
C {capa.sym} 430 1060 0 0 {name=C22 value="\{0.15f*cfac\}" m=1}
C {lab_pin.sym} 430 1030 0 0 {name=l135 lab=n4}
C {lab_pin.sym} 430 1090 0 0 {name=l136 lab=vss}
C {capa.sym} 500 1060 0 0 {name=C23 value="\{0.15f*cfac\}" m=1}
C {lab_pin.sym} 500 1030 0 0 {name=l137 lab=p0}
C {lab_pin.sym} 500 1090 0 0 {name=l138 lab=vss}
C {capa.sym} 570 1060 0 0 {name=C24 value="\{0.15f*cfac\}" m=1}
C {lab_pin.sym} 570 1030 0 0 {name=l139 lab=p1}
C {lab_pin.sym} 570 1090 0 0 {name=l140 lab=vss}
C {capa.sym} 640 1060 0 0 {name=C25 value="\{0.15f*cfac\}" m=1}
C {lab_pin.sym} 640 1030 0 0 {name=l141 lab=p2}
C {lab_pin.sym} 640 1090 0 0 {name=l142 lab=vss}
C {capa.sym} 710 1060 0 0 {name=C26 value="\{0.15f*cfac\}" m=1}
C {lab_pin.sym} 710 1030 0 0 {name=l143 lab=p3}
C {lab_pin.sym} 710 1090 0 0 {name=l144 lab=vss}
C {capa.sym} 780 1060 0 0 {name=C27 value="\{0.15f*cfac\}" m=1}
C {lab_pin.sym} 780 1030 0 0 {name=l145 lab=p4}
C {lab_pin.sym} 780 1090 0 0 {name=l146 lab=vss}
C {capa.sym} 850 1060 0 0 {name=C28 value="\{0.15f*cfac\}" m=1}
C {lab_pin.sym} 850 1030 0 0 {name=l147 lab=g_p}
C {lab_pin.sym} 850 1090 0 0 {name=l148 lab=vss}
C {capa.sym} 920 1060 0 0 {name=C29 value="\{0.15f*cfac\}" m=1}
C {lab_pin.sym} 920 1030 0 0 {name=l149 lab=g_n}
C {lab_pin.sym} 920 1090 0 0 {name=l150 lab=vss}
