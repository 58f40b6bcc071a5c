v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Each line has its own replica of its stage: a scaled load, a copy of the input device at 0.74 vdd and a copy of the tail.
The amplifier sets the line so that the replica load drops 0.26 vdd, and the input copy puts the tail copy at the tail's own drain voltage.} -700 -560 0 0 0.25 0.25 {}
C {ipin.sym} -700 -100 0 0 {name=p1 lab=iref}
C {opin.sym} -700 -60 0 0 {name=p2 lab=vb_ctle}
C {opin.sym} -700 -20 0 0 {name=p3 lab=vb_sum}
C {opin.sym} -700 20 0 0 {name=p4 lab=vb_tap}
C {opin.sym} -700 60 0 0 {name=p5 lab=vcm_ref}
C {iopin.sym} -700 100 0 0 {name=p6 lab=vdd}
C {iopin.sym} -700 140 0 0 {name=p7 lab=vss}
N -200 -400 2460 -400 {}
C {lab_pin.sym} -200 -400 0 0 {name=l1 lab=vdd}
N -300 400 2560 400 {}
C {lab_pin.sym} -300 400 0 0 {name=l2 lab=vss}
T {iref diode: 100 uA, 20 uA per amplifier} -420 -240 0 0 0.2 0.2 {}
C {lab_pin.sym} -300 -180 0 0 {name=l3 lab=iref}
N -300 -180 -300 -140 {}
N -300 -140 -300 -110 {}
N -300 -140 -360 -140 {}
N -360 -140 -360 -80 {}
N -360 -80 -340 -80 {}
C {nfet.sym} -320 -80 0 0 {name=N1 model=nmos_lvt l=20n nfin=10}
C {lab_pin.sym} -300 -80 0 1 {name=l4 lab=vss}
N -300 -50 -300 400 {}
T {0.74 vdd, the CTLE and summer input level} -150 -360 0 0 0.2 0.2 {}
N -160 -400 -160 -360 {}
C {res.sym} -160 -330 0 0 {name=R1 value="\{18.2k*rfac\}" m=1}
N -160 -300 -160 -270 {}
N -160 -270 -160 -240 {}
C {res.sym} -160 -210 0 0 {name=R2 value="\{51.8k*rfac\}" m=1}
N -160 -180 -160 400 {}
N -160 -270 -100 -270 {}
C {lab_pin.sym} -100 -270 0 1 {name=l5 lab=ref}
N -100 -270 -100 -240 {}
C {capa.sym} -100 -210 0 0 {name=CW1 value="\{0.15f*cfac\}" m=1}
C {lab_pin.sym} -100 -180 0 1 {name=l6 lab=vss}
T {CTLE line} 0 -480 0 0 0.3 0.3 {}
T {load x 44: I R = 0.26 vdd} 80 -350 0 0 0.2 0.2 {}
N 60 -400 60 -360 {}
C {res.sym} 60 -330 0 0 {name=R3 value="\{5280*rfac\}" m=1}
N 60 -300 60 -260 {}
N 60 -260 60 -230 {}
C {nfet.sym} 40 -200 0 0 {name=N2 model=nmos_lvt l=20n nfin=7}
C {lab_pin.sym} 20 -200 0 0 {name=l7 lab=ref}
C {lab_pin.sym} 60 -200 0 1 {name=l8 lab=vss}
T {input pair / 44} -120 -230 0 0 0.2 0.2 {}
N 60 -170 60 -140 {}
N 60 -140 60 -110 {}
C {nfet.sym} 40 -80 0 0 {name=N3 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 20 -80 0 0 {name=l9 lab=vb_ctle}
C {lab_pin.sym} 60 -80 0 1 {name=l10 lab=vss}
T {tail / 44} -80 -110 0 0 0.2 0.2 {}
N 60 -50 60 400 {}
N 60 -260 120 -260 {}
N 120 -260 180 -260 {}
N 180 -260 180 -200 {}
N 120 -260 120 -230 {}
C {capa.sym} 120 -200 0 0 {name=CW2 value="\{0.15f*cfac\}" m=1}
C {lab_pin.sym} 120 -170 0 1 {name=l11 lab=vss}
N 60 -140 120 -140 {}
C {capa.sym} 120 -110 0 0 {name=CW3 value="\{0.15f*cfac\}" m=1}
C {lab_pin.sym} 120 -80 0 1 {name=l12 lab=vss}
T {amplifier: 16-fin pair and 12-fin loads, output on the left, and a second stage at the loads' density} 200 -470 0 0 0.2 0.2 {}
N 220 -400 220 -360 {}
N 460 -400 460 -360 {}
C {pfet.sym} 240 -330 2 0 {name=NP1 model=pmos_lvt l=20n nfin=12}
C {lab_pin.sym} 220 -330 0 0 {name=l13 lab=vdd}
C {pfet.sym} 440 -330 2 1 {name=NP2 model=pmos_lvt l=20n nfin=12}
C {lab_pin.sym} 460 -330 0 1 {name=l14 lab=vdd}
N 260 -330 300 -330 {}
N 300 -330 420 -330 {}
N 220 -300 220 -280 {}
N 300 -280 460 -280 {}
N 300 -280 300 -330 {}
N 220 -280 220 -250 {}
N 220 -250 220 -230 {}
N 220 -250 260 -250 {}
C {lab_pin.sym} 260 -250 0 1 {name=l64 lab=ctle_amp}
N 300 -280 300 -230 {}
C {capa.sym} 300 -200 0 0 {name=CW4 value="\{0.15f*cfac\}" m=1}
C {lab_pin.sym} 300 -170 0 1 {name=l15 lab=vss}
C {nfet.sym} 200 -200 0 0 {name=N4 model=nmos_lvt l=20n nfin=16}
C {lab_pin.sym} 220 -200 0 1 {name=l16 lab=vss}
C {nfet.sym} 480 -200 0 1 {name=N5 model=nmos_lvt l=20n nfin=16}
C {lab_pin.sym} 500 -200 0 1 {name=l17 lab=ref}
C {lab_pin.sym} 460 -200 0 0 {name=l18 lab=vss}
N 220 -170 220 -140 {}
N 220 -140 340 -140 {}
N 340 -140 400 -140 {}
N 400 -140 460 -140 {}
N 460 -140 460 -170 {}
N 340 -140 340 -110 {}
C {nfet.sym} 320 -80 0 0 {name=N6 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 300 -80 0 0 {name=l19 lab=iref}
C {lab_pin.sym} 340 -80 0 1 {name=l20 lab=vss}
N 340 -50 340 400 {}
N 400 -140 400 -110 {}
C {capa.sym} 400 -80 0 0 {name=CW5 value="\{0.15f*cfac\}" m=1}
C {lab_pin.sym} 400 -50 0 1 {name=l21 lab=vss}
N 460 -300 460 -280 {}
N 460 -280 460 -260 {}
N 460 -260 460 -230 {}
N 580 -260 640 -260 {}
C {lab_pin.sym} 640 -260 0 1 {name=l22 lab=vb_ctle}
N 580 -260 580 -230 {}
C {capa.sym} 580 -200 0 0 {name=C1 value="\{3p*cfac\}" m=1}
T {dominant pole, holds the line against tail kickback} 600 -200 0 0 0.2 0.2 {}
N 580 -170 580 400 {}
T {summer line (main tail)} 800 -480 0 0 0.3 0.3 {}
T {load x 75.75 / 2: the summer loads also carry the taps} 880 -350 0 0 0.2 0.2 {}
N 860 -400 860 -360 {}
C {res.sym} 860 -330 0 0 {name=R4 value="\{4848*rfac\}" m=1}
N 860 -300 860 -260 {}
N 860 -260 860 -230 {}
C {nfet.sym} 840 -200 0 0 {name=N7 model=nmos_lvt l=20n nfin=9}
C {lab_pin.sym} 820 -200 0 0 {name=l23 lab=ref}
C {lab_pin.sym} 860 -200 0 1 {name=l24 lab=vss}
T {pair device x 2 / 28.5} 690 -230 0 0 0.2 0.2 {}
N 860 -170 860 -140 {}
N 860 -140 860 -110 {}
C {nfet.sym} 840 -80 0 0 {name=N8 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 820 -80 0 0 {name=l25 lab=vb_sum}
C {lab_pin.sym} 860 -80 0 1 {name=l26 lab=vss}
T {tail / 28.5} 720 -110 0 0 0.2 0.2 {}
N 860 -50 860 400 {}
N 860 -260 920 -260 {}
N 920 -260 980 -260 {}
N 980 -260 980 -200 {}
N 920 -260 920 -230 {}
C {capa.sym} 920 -200 0 0 {name=CW6 value="\{0.15f*cfac\}" m=1}
C {lab_pin.sym} 920 -170 0 1 {name=l27 lab=vss}
N 860 -140 920 -140 {}
C {capa.sym} 920 -110 0 0 {name=CW7 value="\{0.15f*cfac\}" m=1}
C {lab_pin.sym} 920 -80 0 1 {name=l28 lab=vss}
N 1020 -400 1020 -360 {}
N 1260 -400 1260 -360 {}
C {pfet.sym} 1040 -330 2 0 {name=NP3 model=pmos_lvt l=20n nfin=12}
C {lab_pin.sym} 1020 -330 0 0 {name=l29 lab=vdd}
C {pfet.sym} 1240 -330 2 1 {name=NP4 model=pmos_lvt l=20n nfin=12}
C {lab_pin.sym} 1260 -330 0 1 {name=l30 lab=vdd}
N 1060 -330 1100 -330 {}
N 1100 -330 1220 -330 {}
N 1020 -300 1020 -280 {}
N 1100 -280 1260 -280 {}
N 1100 -280 1100 -330 {}
N 1020 -280 1020 -250 {}
N 1020 -250 1020 -230 {}
N 1020 -250 1060 -250 {}
C {lab_pin.sym} 1060 -250 0 1 {name=l75 lab=sum_amp}
N 1100 -280 1100 -230 {}
C {capa.sym} 1100 -200 0 0 {name=CW8 value="\{0.15f*cfac\}" m=1}
C {lab_pin.sym} 1100 -170 0 1 {name=l31 lab=vss}
C {nfet.sym} 1000 -200 0 0 {name=N9 model=nmos_lvt l=20n nfin=16}
C {lab_pin.sym} 1020 -200 0 1 {name=l32 lab=vss}
C {nfet.sym} 1280 -200 0 1 {name=N10 model=nmos_lvt l=20n nfin=16}
C {lab_pin.sym} 1300 -200 0 1 {name=l33 lab=ref}
C {lab_pin.sym} 1260 -200 0 0 {name=l34 lab=vss}
N 1020 -170 1020 -140 {}
N 1020 -140 1140 -140 {}
N 1140 -140 1200 -140 {}
N 1200 -140 1260 -140 {}
N 1260 -140 1260 -170 {}
N 1140 -140 1140 -110 {}
C {nfet.sym} 1120 -80 0 0 {name=N11 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1100 -80 0 0 {name=l35 lab=iref}
C {lab_pin.sym} 1140 -80 0 1 {name=l36 lab=vss}
N 1140 -50 1140 400 {}
N 1200 -140 1200 -110 {}
C {capa.sym} 1200 -80 0 0 {name=CW9 value="\{0.15f*cfac\}" m=1}
C {lab_pin.sym} 1200 -50 0 1 {name=l37 lab=vss}
N 1260 -300 1260 -280 {}
N 1260 -280 1260 -260 {}
N 1260 -260 1260 -230 {}
N 1380 -260 1440 -260 {}
C {lab_pin.sym} 1440 -260 0 1 {name=l38 lab=vb_sum}
N 1380 -260 1380 -230 {}
C {capa.sym} 1380 -200 0 0 {name=C2 value="\{3p*cfac\}" m=1}
N 1380 -170 1380 400 {}
T {tap line (unit sources)} 1600 -480 0 0 0.3 0.3 {}
T {load x 75.75 / 2 x 4 / 5} 1680 -350 0 0 0.2 0.2 {}
N 1660 -400 1660 -360 {}
C {res.sym} 1660 -330 0 0 {name=R5 value="\{2424*rfac\}" m=1}
N 1660 -300 1660 -260 {}
N 1660 -260 1660 -230 {}
C {nfet.sym} 1640 -200 0 0 {name=N12 model=nmos_lvt l=20n nfin=5}
C {lab_pin.sym} 1620 -200 0 0 {name=l39 lab=vdd}
C {lab_pin.sym} 1660 -200 0 1 {name=l40 lab=vss}
T {steering copy: 7 fins would copy
code 0 and 3.5 full scale, so 5 fins
centres the droop of the sources} 1420 -250 0 0 0.2 0.2 {}
N 1660 -170 1660 -140 {}
N 1660 -140 1660 -110 {}
C {nfet.sym} 1640 -80 0 0 {name=N13 model=nmos_lvt l=20n nfin=16}
C {lab_pin.sym} 1620 -80 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} 1660 -80 0 1 {name=l42 lab=vss}
T {switch: twice the source} 1480 -110 0 0 0.2 0.2 {}
N 1660 -50 1660 -20 {}
N 1660 -20 1660 10 {}
C {nfet.sym} 1640 40 0 0 {name=N14 model=nmos_lvt l=20n nfin=8}
C {lab_pin.sym} 1620 40 0 0 {name=l43 lab=vb_tap}
C {lab_pin.sym} 1660 40 0 1 {name=l44 lab=vss}
T {5 units of I_u / 4} 1480 10 0 0 0.2 0.2 {}
N 1660 70 1660 400 {}
N 1660 -260 1720 -260 {}
N 1720 -260 1780 -260 {}
N 1780 -260 1780 -200 {}
N 1720 -260 1720 -230 {}
C {capa.sym} 1720 -200 0 0 {name=CW10 value="\{0.15f*cfac\}" m=1}
C {lab_pin.sym} 1720 -170 0 1 {name=l45 lab=vss}
N 1660 -140 1720 -140 {}
C {capa.sym} 1720 -110 0 0 {name=CW11 value="\{0.15f*cfac\}" m=1}
C {lab_pin.sym} 1720 -80 0 1 {name=l46 lab=vss}
N 1660 -20 1720 -20 {}
C {capa.sym} 1720 10 0 0 {name=CW12 value="\{0.15f*cfac\}" m=1}
C {lab_pin.sym} 1720 40 0 1 {name=l47 lab=vss}
N 1820 -400 1820 -360 {}
N 2060 -400 2060 -360 {}
C {pfet.sym} 1840 -330 2 0 {name=NP5 model=pmos_lvt l=20n nfin=12}
C {lab_pin.sym} 1820 -330 0 0 {name=l48 lab=vdd}
C {pfet.sym} 2040 -330 2 1 {name=NP6 model=pmos_lvt l=20n nfin=12}
C {lab_pin.sym} 2060 -330 0 1 {name=l49 lab=vdd}
N 1860 -330 1900 -330 {}
N 1900 -330 2020 -330 {}
N 1820 -300 1820 -280 {}
N 1900 -280 2060 -280 {}
N 1900 -280 1900 -330 {}
N 1820 -280 1820 -250 {}
N 1820 -250 1820 -230 {}
N 1820 -250 1860 -250 {}
C {lab_pin.sym} 1860 -250 0 1 {name=l86 lab=tap_amp}
N 1900 -280 1900 -230 {}
C {capa.sym} 1900 -200 0 0 {name=CW13 value="\{0.15f*cfac\}" m=1}
C {lab_pin.sym} 1900 -170 0 1 {name=l50 lab=vss}
C {nfet.sym} 1800 -200 0 0 {name=N15 model=nmos_lvt l=20n nfin=16}
C {lab_pin.sym} 1820 -200 0 1 {name=l51 lab=vss}
C {nfet.sym} 2080 -200 0 1 {name=N16 model=nmos_lvt l=20n nfin=16}
C {lab_pin.sym} 2100 -200 0 1 {name=l52 lab=ref}
C {lab_pin.sym} 2060 -200 0 0 {name=l53 lab=vss}
N 1820 -170 1820 -140 {}
N 1820 -140 1940 -140 {}
N 1940 -140 2000 -140 {}
N 2000 -140 2060 -140 {}
N 2060 -140 2060 -170 {}
N 1940 -140 1940 -110 {}
C {nfet.sym} 1920 -80 0 0 {name=N17 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1900 -80 0 0 {name=l54 lab=iref}
C {lab_pin.sym} 1940 -80 0 1 {name=l55 lab=vss}
N 1940 -50 1940 400 {}
N 2000 -140 2000 -110 {}
C {capa.sym} 2000 -80 0 0 {name=CW14 value="\{0.15f*cfac\}" m=1}
C {lab_pin.sym} 2000 -50 0 1 {name=l56 lab=vss}
N 2060 -300 2060 -280 {}
N 2060 -280 2060 -260 {}
N 2060 -260 2060 -230 {}
N 2180 -260 2240 -260 {}
C {lab_pin.sym} 2240 -260 0 1 {name=l57 lab=vb_tap}
N 2180 -260 2180 -230 {}
C {capa.sym} 2180 -200 0 0 {name=C3 value="\{3p*cfac\}" m=1}
N 2180 -170 2180 400 {}
T {vcm_ref: the summer replica at 4 times the current} 2400 -480 0 0 0.3 0.3 {}
T {load / 4} 2480 -350 0 0 0.2 0.2 {}
N 2460 -400 2460 -360 {}
C {res.sym} 2460 -330 0 0 {name=R6 value="\{1212*rfac\}" m=1}
N 2460 -300 2460 -260 {}
N 2460 -260 2460 -230 {}
C {nfet.sym} 2440 -200 0 0 {name=N18 model=nmos_lvt l=20n nfin=36}
C {lab_pin.sym} 2420 -200 0 0 {name=l58 lab=ref}
C {lab_pin.sym} 2460 -200 0 1 {name=l59 lab=vss}
T {summer input copy x 4} 2300 -230 0 0 0.2 0.2 {}
N 2460 -170 2460 -140 {}
N 2460 -140 2460 -110 {}
C {nfet.sym} 2440 -80 0 0 {name=N19 model=nmos_lvt l=20n nfin=16}
C {lab_pin.sym} 2420 -80 0 0 {name=l60 lab=vb_sum}
C {lab_pin.sym} 2460 -80 0 1 {name=l61 lab=vss}
T {summer tail copy x 4} 2300 -110 0 0 0.2 0.2 {}
N 2460 -50 2460 400 {}
N 2460 -140 2520 -140 {}
C {capa.sym} 2520 -110 0 0 {name=CW15 value="\{0.15f*cfac\}" m=1}
C {lab_pin.sym} 2520 -80 0 1 {name=l62 lab=vss}
N 2460 -260 2560 -260 {}
N 2560 -260 2620 -260 {}
C {lab_pin.sym} 2620 -260 0 1 {name=l63 lab=vcm_ref}
N 2560 -260 2560 -230 {}
C {capa.sym} 2560 -200 0 0 {name=C4 value="\{2p*cfac\}" m=1}
T {slicer threshold decoupling} 2580 -200 0 0 0.2 0.2 {}
N 2560 -170 2560 400 {}
T {second stages of the three lines} 200 440 0 0 0.2 0.2 {}
C {pfet.sym} 300 520 2 1 {name=NP7 model=pmos_lvt l=20n nfin=18}
C {lab_pin.sym} 320 490 0 1 {name=l65 lab=vdd}
C {lab_pin.sym} 340 520 0 1 {name=l66 lab=vdd}
C {lab_pin.sym} 320 550 0 1 {name=l67 lab=vb_ctle}
C {lab_pin.sym} 280 520 0 0 {name=l68 lab=ctle_amp}
N 320 520 340 520 {}
C {nfet.sym} 480 520 0 0 {name=N20 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 500 490 0 1 {name=l69 lab=vb_ctle}
C {lab_pin.sym} 460 520 0 0 {name=l70 lab=vb_ctle}
C {lab_pin.sym} 500 550 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 520 520 0 1 {name=l72 lab=vss}
N 500 520 520 520 {}
C {capa.sym} 620 520 0 0 {name=CW16 value="\{0.15f*cfac\}" m=1}
C {lab_pin.sym} 620 490 0 1 {name=l73 lab=ctle_amp}
C {lab_pin.sym} 620 550 0 1 {name=l74 lab=vss}
C {pfet.sym} 1100 520 2 1 {name=NP8 model=pmos_lvt l=20n nfin=18}
C {lab_pin.sym} 1120 490 0 1 {name=l76 lab=vdd}
C {lab_pin.sym} 1140 520 0 1 {name=l77 lab=vdd}
C {lab_pin.sym} 1120 550 0 1 {name=l78 lab=vb_sum}
C {lab_pin.sym} 1080 520 0 0 {name=l79 lab=sum_amp}
N 1120 520 1140 520 {}
C {nfet.sym} 1280 520 0 0 {name=N21 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1300 490 0 1 {name=l80 lab=vb_sum}
C {lab_pin.sym} 1260 520 0 0 {name=l81 lab=vb_sum}
C {lab_pin.sym} 1300 550 0 1 {name=l82 lab=vss}
C {lab_pin.sym} 1320 520 0 1 {name=l83 lab=vss}
N 1300 520 1320 520 {}
C {capa.sym} 1420 520 0 0 {name=CW17 value="\{0.15f*cfac\}" m=1}
C {lab_pin.sym} 1420 490 0 1 {name=l84 lab=sum_amp}
C {lab_pin.sym} 1420 550 0 1 {name=l85 lab=vss}
C {pfet.sym} 1900 520 2 1 {name=NP9 model=pmos_lvt l=20n nfin=18}
C {lab_pin.sym} 1920 490 0 1 {name=l87 lab=vdd}
C {lab_pin.sym} 1940 520 0 1 {name=l88 lab=vdd}
C {lab_pin.sym} 1920 550 0 1 {name=l89 lab=vb_tap}
C {lab_pin.sym} 1880 520 0 0 {name=l90 lab=tap_amp}
N 1920 520 1940 520 {}
C {nfet.sym} 2080 520 0 0 {name=N22 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2100 490 0 1 {name=l91 lab=vb_tap}
C {lab_pin.sym} 2060 520 0 0 {name=l92 lab=vb_tap}
C {lab_pin.sym} 2100 550 0 1 {name=l93 lab=vss}
C {lab_pin.sym} 2120 520 0 1 {name=l94 lab=vss}
N 2100 520 2120 520 {}
C {capa.sym} 2220 520 0 0 {name=CW18 value="\{0.15f*cfac\}" m=1}
C {lab_pin.sym} 2220 490 0 1 {name=l95 lab=tap_amp}
C {lab_pin.sym} 2220 550 0 1 {name=l96 lab=vss}
