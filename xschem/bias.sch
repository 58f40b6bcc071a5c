v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Each line has its own replica of its stage: a scaled load, a copy of the input device at 0.74 vdd and a copy of the tail.
The amplifier sets the line so that the replica load drops 0.26 vdd, and the input copy puts the tail copy at the tail's own drain voltage.} -760 -680 0 0 0.25 0.25 {}
C {ipin.sym} -720 -160 0 0 {name=p1 lab=iref}
C {opin.sym} 760 -200 0 0 {name=p2 lab=vb_ctle}
C {opin.sym} 1760 -200 0 0 {name=p3 lab=vb_sum}
C {opin.sym} 2760 -200 0 0 {name=p4 lab=vb_tap}
C {opin.sym} 3320 -290 0 0 {name=p5 lab=vcm_ref}
C {iopin.sym} -760 -440 0 1 {name=p6 lab=vdd}
C {iopin.sym} -760 280 0 1 {name=p7 lab=vss}

N -760 -440 -440 -440 {}
N -440 -440 0 -440 {}
N 0 -440 220 -440 {}
N 220 -440 240 -440 {}
N 240 -440 440 -440 {}
N 440 -440 460 -440 {}
N 460 -440 600 -440 {}
N 600 -440 620 -440 {}
N 620 -440 1000 -440 {}
N 1000 -440 1220 -440 {}
N 1220 -440 1240 -440 {}
N 1240 -440 1440 -440 {}
N 1440 -440 1460 -440 {}
N 1460 -440 1600 -440 {}
N 1600 -440 1620 -440 {}
N 1620 -440 1940 -440 {}
N 1940 -440 2000 -440 {}
N 2000 -440 2220 -440 {}
N 2220 -440 2240 -440 {}
N 2240 -440 2440 -440 {}
N 2440 -440 2460 -440 {}
N 2460 -440 2600 -440 {}
N 2600 -440 2620 -440 {}
N 2620 -440 3000 -440 {}

N -760 280 -600 280 {}
N -600 280 -580 280 {}
N -580 280 -440 280 {}
N -440 280 -380 280 {}
N -380 280 -20 280 {}
N -20 280 0 280 {}
N 0 280 600 280 {}
N 600 280 660 280 {}
N 660 280 720 280 {}
N 720 280 980 280 {}
N 980 280 1000 280 {}
N 1000 280 1600 280 {}
N 1600 280 1660 280 {}
N 1660 280 1720 280 {}
N 1720 280 1980 280 {}
N 1980 280 2000 280 {}
N 2000 280 2600 280 {}
N 2600 280 2660 280 {}
N 2660 280 2720 280 {}
N 2720 280 3000 280 {}
N 3000 280 3240 280 {}

T {iref diode: 100 uA,
20 uA per amplifier} -760 -20 0 0 0.2 0.2 {}
C {nfet.sym} -620 -100 0 0 {name=N1 model=nmos_lvt l=20n nfin=10}
N -720 -160 -660 -160 {}
N -660 -160 -600 -160 {}
N -600 -160 -600 -130 {}
N -640 -100 -660 -100 {}
N -660 -100 -660 -160 {}
N -600 -100 -580 -100 {}
N -580 -100 -580 280 {}
N -600 -70 -600 280 {}

T {0.74 vdd, the CTLE
and summer input level} -580 -340 0 0 0.2 0.2 {}
C {res.sym} -440 -330 0 0 {name=R1 value="\{18.2k*rfac\}" m=1}
N -440 -440 -440 -360 {}
N -440 -300 -440 -240 {}
N -440 -240 -440 -180 {}
C {res.sym} -440 -150 0 0 {name=R2 value="\{51.8k*rfac\}" m=1}
N -440 -120 -440 280 {}
N -440 -240 -380 -240 {}
N -380 -240 -320 -240 {}
C {lab_pin.sym} -320 -240 0 1 {name=l1 lab=ref}
C {capa.sym} -380 -210 0 0 {name=CW1 value="\{0.15f*cfac\}" m=1}
N -380 -180 -380 280 {}

T {CTLE line} -250 -560 0 0 0.3 0.3 {}
T {load x 44: I R = 0.26 vdd} -200 -370 0 0 0.2 0.2 {}
C {res.sym} 0 -360 0 0 {name=R3 value="\{5280*rfac\}" m=1}
N 0 -440 0 -390 {}
N 0 -330 0 -280 {}
N 0 -280 0 -240 {}
N 0 -280 100 -280 {}
N 100 -280 200 -280 {}
N 200 -280 200 -230 {}
C {capa.sym} 100 -250 0 0 {name=CW2 value="\{0.15f*cfac\}" m=1}
C {lab_pin.sym} 100 -220 0 1 {name=l2 lab=vss}
T {input pair / 44} -200 -250 0 0 0.2 0.2 {}
C {nfet.sym} -20 -210 0 0 {name=N2 model=nmos_lvt l=20n nfin=7}
C {lab_pin.sym} -40 -210 0 0 {name=l3 lab=ref}
N 0 -210 20 -210 {}
C {lab_pin.sym} 20 -210 0 1 {name=l4 lab=vss}
N 0 -180 0 -150 {}
N 0 -150 0 -120 {}
N 0 -150 140 -150 {}
C {capa.sym} 140 -120 0 0 {name=CW3 value="\{0.15f*cfac\}" m=1}
C {lab_pin.sym} 140 -90 0 1 {name=l5 lab=vss}
T {tail / 44} -200 -80 0 0 0.2 0.2 {}
C {nfet.sym} 20 -90 0 1 {name=N3 model=nmos_lvt l=20n nfin=4}
N 0 -90 -20 -90 {}
N -20 -90 -20 280 {}
N 0 -60 0 280 {}
N 40 -90 80 -90 {}
N 80 -90 80 160 {}

T {amplifier: 16-fin pair, 12-fin loads,
output on the left} 180 -540 0 0 0.2 0.2 {}
C {pfet.sym} 260 -360 2 0 {name=NP1 model=pmos_lvt l=20n nfin=12}
N 240 -440 240 -390 {}
N 240 -360 220 -360 {}
N 220 -360 220 -440 {}
C {pfet.sym} 420 -360 2 1 {name=NP2 model=pmos_lvt l=20n nfin=12}
N 440 -440 440 -390 {}
N 440 -360 460 -360 {}
N 460 -360 460 -440 {}
N 280 -360 330 -360 {}
N 330 -360 380 -360 {}
N 380 -360 400 -360 {}
N 440 -330 440 -320 {}
N 440 -320 380 -320 {}
N 380 -320 380 -360 {}
N 440 -320 440 -260 {}
C {capa.sym} 330 -330 0 0 {name=CW4 value="\{0.15f*cfac\}" m=1}
C {lab_pin.sym} 330 -300 0 1 {name=l6 lab=vss}
N 240 -330 240 -280 {}
N 240 -280 240 -260 {}
N 240 -280 300 -280 {}
N 300 -280 480 -280 {}
N 480 -280 560 -280 {}
C {lab_pin.sym} 480 -280 0 1 {name=l47 lab=ctle_amp}
C {capa.sym} 300 -250 0 0 {name=CW16 value="\{0.15f*cfac\}" m=1}
C {lab_pin.sym} 300 -220 0 1 {name=l41 lab=vss}
C {nfet.sym} 220 -230 0 0 {name=N4 model=nmos_lvt l=20n nfin=16}
N 240 -230 260 -230 {}
C {lab_pin.sym} 260 -230 0 1 {name=l7 lab=vss}
C {nfet.sym} 460 -230 0 1 {name=N5 model=nmos_lvt l=20n nfin=16}
C {lab_pin.sym} 480 -230 0 1 {name=l8 lab=ref}
N 440 -230 420 -230 {}
C {lab_pin.sym} 420 -230 0 0 {name=l9 lab=vss}
N 240 -200 240 -170 {}
N 440 -200 440 -170 {}
N 240 -170 340 -170 {}
N 340 -170 400 -170 {}
N 400 -170 440 -170 {}
N 340 -170 340 -140 {}
C {capa.sym} 400 -140 0 0 {name=CW5 value="\{0.15f*cfac\}" m=1}
C {lab_pin.sym} 400 -110 0 1 {name=l10 lab=vss}
C {nfet.sym} 320 -110 0 0 {name=N6 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 300 -110 0 0 {name=l11 lab=iref}
N 340 -110 360 -110 {}
N 360 -110 360 -80 {}
N 340 -80 360 -80 {}
C {lab_pin.sym} 360 -80 0 1 {name=l12 lab=vss}

T {second stage: 18 fins run at the
loads' density, so both drains of
the pair sit alike at every corner} 480 -530 0 0 0.2 0.2 {}
C {pfet.sym} 580 -280 2 1 {name=NP7 model=pmos_lvt l=20n nfin=18}
N 600 -440 600 -310 {}
N 600 -280 620 -280 {}
N 620 -280 620 -440 {}
N 600 -250 600 -200 {}
N 540 -200 600 -200 {}
N 600 -200 660 -200 {}
N 660 -200 720 -200 {}
N 720 -200 760 -200 {}
T {diode: 1 fin,
about 10 uA at tt} 550 -130 0 0 0.2 0.2 {}
C {nfet.sym} 640 -140 0 0 {name=N20 model=nmos_lvt l=20n nfin=1}
N 620 -140 620 -170 {}
N 620 -170 660 -170 {}
N 660 -170 660 -200 {}
N 660 -140 680 -140 {}
C {lab_pin.sym} 680 -140 0 1 {name=l42 lab=vss}
N 660 -110 660 280 {}
T {dominant pole, holds
the line against tail
kickback} 745 -170 0 0 0.2 0.2 {}
C {capa.sym} 720 -170 0 0 {name=C1 value="\{3p*cfac\}" m=1}
N 720 -140 720 280 {}
N 540 -200 540 160 {}
N 540 160 80 160 {}

T {summer line (main tail)} 750 -560 0 0 0.3 0.3 {}
T {load x 75.75 / 2: the summer
loads also carry the taps} 800 -380 0 0 0.2 0.2 {}
C {res.sym} 1000 -360 0 0 {name=R4 value="\{4848*rfac\}" m=1}
N 1000 -440 1000 -390 {}
N 1000 -330 1000 -280 {}
N 1000 -280 1000 -240 {}
N 1000 -280 1100 -280 {}
N 1100 -280 1200 -280 {}
N 1200 -280 1200 -230 {}
C {capa.sym} 1100 -250 0 0 {name=CW6 value="\{0.15f*cfac\}" m=1}
C {lab_pin.sym} 1100 -220 0 1 {name=l13 lab=vss}
T {pair device x 2 / 28.5} 800 -250 0 0 0.2 0.2 {}
C {nfet.sym} 980 -210 0 0 {name=N7 model=nmos_lvt l=20n nfin=9}
C {lab_pin.sym} 960 -210 0 0 {name=l14 lab=ref}
N 1000 -210 1020 -210 {}
C {lab_pin.sym} 1020 -210 0 1 {name=l15 lab=vss}
N 1000 -180 1000 -150 {}
N 1000 -150 1000 -120 {}
N 1000 -150 1140 -150 {}
C {capa.sym} 1140 -120 0 0 {name=CW7 value="\{0.15f*cfac\}" m=1}
C {lab_pin.sym} 1140 -90 0 1 {name=l16 lab=vss}
T {tail / 28.5} 800 -80 0 0 0.2 0.2 {}
C {nfet.sym} 1020 -90 0 1 {name=N8 model=nmos_lvt l=20n nfin=4}
N 1000 -90 980 -90 {}
N 980 -90 980 280 {}
N 1000 -60 1000 280 {}
N 1040 -90 1080 -90 {}
N 1080 -90 1080 160 {}

C {pfet.sym} 1260 -360 2 0 {name=NP3 model=pmos_lvt l=20n nfin=12}
N 1240 -440 1240 -390 {}
N 1240 -360 1220 -360 {}
N 1220 -360 1220 -440 {}
C {pfet.sym} 1420 -360 2 1 {name=NP4 model=pmos_lvt l=20n nfin=12}
N 1440 -440 1440 -390 {}
N 1440 -360 1460 -360 {}
N 1460 -360 1460 -440 {}
N 1280 -360 1330 -360 {}
N 1330 -360 1380 -360 {}
N 1380 -360 1400 -360 {}
N 1440 -330 1440 -320 {}
N 1440 -320 1380 -320 {}
N 1380 -320 1380 -360 {}
N 1440 -320 1440 -260 {}
C {capa.sym} 1330 -330 0 0 {name=CW8 value="\{0.15f*cfac\}" m=1}
C {lab_pin.sym} 1330 -300 0 1 {name=l17 lab=vss}
N 1240 -330 1240 -280 {}
N 1240 -280 1240 -260 {}
N 1240 -280 1300 -280 {}
N 1300 -280 1480 -280 {}
N 1480 -280 1560 -280 {}
C {lab_pin.sym} 1480 -280 0 1 {name=l48 lab=sum_amp}
C {capa.sym} 1300 -250 0 0 {name=CW17 value="\{0.15f*cfac\}" m=1}
C {lab_pin.sym} 1300 -220 0 1 {name=l43 lab=vss}
C {nfet.sym} 1220 -230 0 0 {name=N9 model=nmos_lvt l=20n nfin=16}
N 1240 -230 1260 -230 {}
C {lab_pin.sym} 1260 -230 0 1 {name=l18 lab=vss}
C {nfet.sym} 1460 -230 0 1 {name=N10 model=nmos_lvt l=20n nfin=16}
C {lab_pin.sym} 1480 -230 0 1 {name=l19 lab=ref}
N 1440 -230 1420 -230 {}
C {lab_pin.sym} 1420 -230 0 0 {name=l20 lab=vss}
N 1240 -200 1240 -170 {}
N 1440 -200 1440 -170 {}
N 1240 -170 1340 -170 {}
N 1340 -170 1400 -170 {}
N 1400 -170 1440 -170 {}
N 1340 -170 1340 -140 {}
C {capa.sym} 1400 -140 0 0 {name=CW9 value="\{0.15f*cfac\}" m=1}
C {lab_pin.sym} 1400 -110 0 1 {name=l21 lab=vss}
C {nfet.sym} 1320 -110 0 0 {name=N11 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1300 -110 0 0 {name=l22 lab=iref}
N 1340 -110 1360 -110 {}
N 1360 -110 1360 -80 {}
N 1340 -80 1360 -80 {}
C {lab_pin.sym} 1360 -80 0 1 {name=l23 lab=vss}

C {pfet.sym} 1580 -280 2 1 {name=NP8 model=pmos_lvt l=20n nfin=18}
N 1600 -440 1600 -310 {}
N 1600 -280 1620 -280 {}
N 1620 -280 1620 -440 {}
N 1600 -250 1600 -200 {}
N 1540 -200 1600 -200 {}
N 1600 -200 1660 -200 {}
N 1660 -200 1720 -200 {}
N 1720 -200 1760 -200 {}
C {nfet.sym} 1640 -140 0 0 {name=N21 model=nmos_lvt l=20n nfin=1}
N 1620 -140 1620 -170 {}
N 1620 -170 1660 -170 {}
N 1660 -170 1660 -200 {}
N 1660 -140 1680 -140 {}
C {lab_pin.sym} 1680 -140 0 1 {name=l44 lab=vss}
N 1660 -110 1660 280 {}
C {capa.sym} 1720 -170 0 0 {name=C2 value="\{3p*cfac\}" m=1}
N 1720 -140 1720 280 {}
N 1540 -200 1540 160 {}
N 1540 160 1080 160 {}

T {tap line (unit sources)} 1750 -560 0 0 0.3 0.3 {}
T {load x 75.75 / 2 x 4 / 8} 1800 -370 0 0 0.2 0.2 {}
C {res.sym} 2000 -360 0 0 {name=R5 value="\{2424*rfac\}" m=1}
N 2000 -440 2000 -390 {}
N 2000 -330 2000 -280 {}
N 2000 -280 2000 -240 {}
N 2000 -280 2100 -280 {}
N 2100 -280 2200 -280 {}
N 2200 -280 2200 -230 {}
C {capa.sym} 2100 -250 0 0 {name=CW10 value="\{0.15f*cfac\}" m=1}
C {lab_pin.sym} 2100 -220 0 1 {name=l24 lab=vss}
T {steering copy: 5 fins
for 8 units, the density
of bits 4 and 5 of
the tap DACs} 1750 -290 0 0 0.2 0.2 {}
C {nfet.sym} 1980 -210 0 0 {name=N12 model=nmos_lvt l=20n nfin=5}
N 1960 -210 1940 -210 {}
N 2000 -210 2020 -210 {}
C {lab_pin.sym} 2020 -210 0 1 {name=l25 lab=vss}
N 2000 -180 2000 -150 {}
N 2000 -150 2000 -120 {}
N 2000 -150 2140 -150 {}
C {capa.sym} 2140 -120 0 0 {name=CW11 value="\{0.15f*cfac\}" m=1}
C {lab_pin.sym} 2140 -90 0 1 {name=l26 lab=vss}
T {switch: twice the source} 1780 -110 0 0 0.2 0.2 {}
C {nfet.sym} 1980 -90 0 0 {name=N13 model=nmos_lvt l=20n nfin=16}
N 1960 -90 1940 -90 {}
N 1940 -90 1940 -210 {}
N 1940 -210 1940 -440 {}
N 2000 -90 2020 -90 {}
C {lab_pin.sym} 2020 -90 0 1 {name=l27 lab=vss}
N 2000 -60 2000 -30 {}
N 2000 -30 2000 0 {}
N 2000 -30 2140 -30 {}
C {capa.sym} 2140 0 0 0 {name=CW12 value="\{0.15f*cfac\}" m=1}
C {lab_pin.sym} 2140 30 0 1 {name=l28 lab=vss}
T {8 units of I_u / 4} 1800 40 0 0 0.2 0.2 {}
C {nfet.sym} 2020 30 0 1 {name=N14 model=nmos_lvt l=20n nfin=8}
N 2000 30 1980 30 {}
N 1980 30 1980 280 {}
N 2000 60 2000 280 {}
N 2040 30 2080 30 {}
N 2080 30 2080 160 {}

C {pfet.sym} 2260 -360 2 0 {name=NP5 model=pmos_lvt l=20n nfin=12}
N 2240 -440 2240 -390 {}
N 2240 -360 2220 -360 {}
N 2220 -360 2220 -440 {}
C {pfet.sym} 2420 -360 2 1 {name=NP6 model=pmos_lvt l=20n nfin=12}
N 2440 -440 2440 -390 {}
N 2440 -360 2460 -360 {}
N 2460 -360 2460 -440 {}
N 2280 -360 2330 -360 {}
N 2330 -360 2380 -360 {}
N 2380 -360 2400 -360 {}
N 2440 -330 2440 -320 {}
N 2440 -320 2380 -320 {}
N 2380 -320 2380 -360 {}
N 2440 -320 2440 -260 {}
C {capa.sym} 2330 -330 0 0 {name=CW13 value="\{0.15f*cfac\}" m=1}
C {lab_pin.sym} 2330 -300 0 1 {name=l29 lab=vss}
N 2240 -330 2240 -280 {}
N 2240 -280 2240 -260 {}
N 2240 -280 2300 -280 {}
N 2300 -280 2480 -280 {}
N 2480 -280 2560 -280 {}
C {lab_pin.sym} 2480 -280 0 1 {name=l49 lab=tap_amp}
C {capa.sym} 2300 -250 0 0 {name=CW18 value="\{0.15f*cfac\}" m=1}
C {lab_pin.sym} 2300 -220 0 1 {name=l45 lab=vss}
C {nfet.sym} 2220 -230 0 0 {name=N15 model=nmos_lvt l=20n nfin=16}
N 2240 -230 2260 -230 {}
C {lab_pin.sym} 2260 -230 0 1 {name=l30 lab=vss}
C {nfet.sym} 2460 -230 0 1 {name=N16 model=nmos_lvt l=20n nfin=16}
C {lab_pin.sym} 2480 -230 0 1 {name=l31 lab=ref}
N 2440 -230 2420 -230 {}
C {lab_pin.sym} 2420 -230 0 0 {name=l32 lab=vss}
N 2240 -200 2240 -170 {}
N 2440 -200 2440 -170 {}
N 2240 -170 2340 -170 {}
N 2340 -170 2400 -170 {}
N 2400 -170 2440 -170 {}
N 2340 -170 2340 -140 {}
C {capa.sym} 2400 -140 0 0 {name=CW14 value="\{0.15f*cfac\}" m=1}
C {lab_pin.sym} 2400 -110 0 1 {name=l33 lab=vss}
C {nfet.sym} 2320 -110 0 0 {name=N17 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 2300 -110 0 0 {name=l34 lab=iref}
N 2340 -110 2360 -110 {}
N 2360 -110 2360 -80 {}
N 2340 -80 2360 -80 {}
C {lab_pin.sym} 2360 -80 0 1 {name=l35 lab=vss}

C {pfet.sym} 2580 -280 2 1 {name=NP9 model=pmos_lvt l=20n nfin=18}
N 2600 -440 2600 -310 {}
N 2600 -280 2620 -280 {}
N 2620 -280 2620 -440 {}
N 2600 -250 2600 -200 {}
N 2540 -200 2600 -200 {}
N 2600 -200 2660 -200 {}
N 2660 -200 2720 -200 {}
N 2720 -200 2760 -200 {}
C {nfet.sym} 2640 -140 0 0 {name=N22 model=nmos_lvt l=20n nfin=1}
N 2620 -140 2620 -170 {}
N 2620 -170 2660 -170 {}
N 2660 -170 2660 -200 {}
N 2660 -140 2680 -140 {}
C {lab_pin.sym} 2680 -140 0 1 {name=l46 lab=vss}
N 2660 -110 2660 280 {}
C {capa.sym} 2720 -170 0 0 {name=C3 value="\{3p*cfac\}" m=1}
N 2720 -140 2720 280 {}
N 2540 -200 2540 160 {}
N 2540 160 2080 160 {}

T {vcm_ref: the summer replica at 4 times the current} 2750 -560 0 0 0.3 0.3 {}
T {load / 4} 2850 -370 0 0 0.2 0.2 {}
C {res.sym} 3000 -360 0 0 {name=R6 value="\{1212*rfac\}" m=1}
N 3000 -440 3000 -390 {}
N 3000 -330 3000 -290 {}
N 3000 -290 3000 -240 {}
N 3000 -290 3240 -290 {}
N 3240 -290 3320 -290 {}
T {summer input copy x 4} 2800 -250 0 0 0.2 0.2 {}
C {nfet.sym} 2980 -210 0 0 {name=N18 model=nmos_lvt l=20n nfin=36}
C {lab_pin.sym} 2960 -210 0 0 {name=l36 lab=ref}
N 3000 -210 3020 -210 {}
C {lab_pin.sym} 3020 -210 0 1 {name=l37 lab=vss}
N 3000 -180 3000 -150 {}
N 3000 -150 3000 -120 {}
N 3000 -150 3140 -150 {}
C {capa.sym} 3140 -120 0 0 {name=CW15 value="\{0.15f*cfac\}" m=1}
C {lab_pin.sym} 3140 -90 0 1 {name=l38 lab=vss}
T {summer tail copy x 4} 2800 -130 0 0 0.2 0.2 {}
C {nfet.sym} 2980 -90 0 0 {name=N19 model=nmos_lvt l=20n nfin=16}
C {lab_pin.sym} 2960 -90 0 0 {name=l39 lab=vb_sum}
N 3000 -90 3020 -90 {}
C {lab_pin.sym} 3020 -90 0 1 {name=l40 lab=vss}
N 3000 -60 3000 280 {}
T {slicer threshold decoupling} 3255 -200 0 0 0.2 0.2 {}
C {capa.sym} 3240 -260 0 0 {name=C4 value="\{2p*cfac\}" m=1}
N 3240 -230 3240 280 {}
