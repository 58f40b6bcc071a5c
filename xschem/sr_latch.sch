v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {SR latch behind the StrongARM, push-pull set and reset} -960 -540 0 0 0.3 0.3 {}
C {ipin.sym} -960 -380 0 0 {name=p1 lab=s_b}
C {ipin.sym} -960 260 0 0 {name=p2 lab=r_b}
C {opin.sym} 620 120 0 0 {name=p3 lab=q_h1}
C {opin.sym} 620 -340 0 0 {name=p4 lab=q_h1b}
C {opin.sym} 620 340 0 0 {name=p5 lab=q}
C {opin.sym} 620 -120 0 0 {name=p6 lab=qb}
C {iopin.sym} -300 -440 0 1 {name=p7 lab=vdd}
C {iopin.sym} -300 440 0 1 {name=p8 lab=vss}

N -300 -440 -180 -440 {}
N -180 -440 -160 -440 {}
N -160 -440 20 -440 {}
N 20 -440 40 -440 {}
N 40 -440 440 -440 {}
N 440 -440 460 -440 {}
N -300 440 -180 440 {}
N -180 440 -160 440 {}
N -160 440 20 440 {}
N 20 440 40 440 {}
N 40 440 180 440 {}
N 180 440 280 440 {}
N 280 440 440 440 {}
N 440 440 460 440 {}

T {input inverters, light load on the StrongARM} -800 -170 0 0 0.2 0.2 {}
N -780 -120 -760 -120 {}
N -760 -120 -480 -120 {}
N -480 -120 -460 -120 {}
C {lab_pin.sym} -460 -120 0 1 {name=l1 lab=vdd}
N -960 -380 -820 -380 {}
N -820 -380 -820 -60 {}
N -820 -60 -820 60 {}
C {pfet.sym} -800 -60 2 1 {name=N1 model=pmos_lvt l=20n nfin=3}
C {nfet.sym} -800 60 0 0 {name=N2 model=nmos_lvt l=20n nfin=3}
N -780 -120 -780 -90 {}
N -780 -60 -760 -60 {}
N -760 -60 -760 -120 {}
N -780 -30 -780 0 {}
N -780 0 -780 30 {}
N -780 90 -780 120 {}
N -780 60 -760 60 {}
N -760 60 -760 120 {}
N -780 120 -760 120 {}
N -760 120 -720 120 {}
C {lab_pin.sym} -780 120 0 0 {name=l2 lab=vss}
N -780 0 -720 0 {}
C {capa.sym} -720 30 0 0 {name=C4 value="\{0.15f*cfac\}" m=1}
N -720 60 -720 120 {}
N -720 0 -620 0 {}
N -620 0 -620 380 {}
N -620 380 -220 380 {}

N -960 260 -520 260 {}
N -520 260 -520 60 {}
N -520 -60 -520 60 {}
C {pfet.sym} -500 -60 2 1 {name=N3 model=pmos_lvt l=20n nfin=3}
C {nfet.sym} -500 60 0 0 {name=N4 model=nmos_lvt l=20n nfin=3}
N -480 -120 -480 -90 {}
N -480 -60 -460 -60 {}
N -460 -60 -460 -120 {}
N -480 -30 -480 0 {}
N -480 0 -480 30 {}
N -480 90 -480 120 {}
N -480 60 -460 60 {}
N -460 60 -460 120 {}
N -480 120 -460 120 {}
N -460 120 -420 120 {}
C {lab_pin.sym} -420 120 0 1 {name=l3 lab=vss}
N -480 0 -420 0 {}
C {capa.sym} -420 30 0 0 {name=C3 value="\{0.15f*cfac\}" m=1}
N -420 60 -420 120 {}
N -420 0 -320 0 {}
N -320 0 -320 -260 {}
N -320 -260 -220 -260 {}

N -820 -380 -220 -380 {}
C {pfet.sym} -200 -380 2 1 {name=N5 model=pmos_lvt l=20n nfin=8}
T {set pull-up
straight from s_b} -150 -430 0 0 0.15 0.15 {}
C {nfet.sym} -200 -260 0 0 {name=N6 model=nmos_lvt l=20n nfin=8}
T {reset pull-down} -150 -250 0 0 0.15 0.15 {}
N -180 -440 -180 -410 {}
N -180 -380 -160 -380 {}
N -160 -380 -160 -440 {}
N -180 -350 -180 -300 {}
N -180 -300 -180 -290 {}
N -180 -230 -180 -200 {}
N -180 -260 -160 -260 {}
N -160 -260 -160 -200 {}
N -180 -200 -160 -200 {}
N -160 -200 20 -200 {}
N 20 -200 40 -200 {}
C {lab_pin.sym} 40 -200 0 1 {name=l4 lab=vss}

T {keepers, weak against the drivers} -150 -10 0 0 0.15 0.15 {}
C {pfet.sym} 0 -380 2 1 {name=N11 model=pmos_lvt l=20n nfin=1}
C {nfet.sym} 0 -260 0 0 {name=N12 model=nmos_lvt l=20n nfin=1}
N 20 -440 20 -410 {}
N 20 -380 40 -380 {}
N 40 -380 40 -440 {}
N -20 -380 -20 -340 {}
N -20 -340 -20 -260 {}
N 20 -350 20 -300 {}
N 20 -300 20 -290 {}
N 20 -230 20 -200 {}
N 20 -260 40 -260 {}
N 40 -260 40 -200 {}
N -180 -300 20 -300 {}
N 20 -300 180 -300 {}
C {lab_pin.sym} 180 -300 0 0 {name=l5 lab=q_int}
N 100 -340 -20 -340 {}
C {lab_pin.sym} 100 -340 0 0 {name=l6 lab=qb_int}

N -520 260 -220 260 {}
C {pfet.sym} -200 260 2 1 {name=N7 model=pmos_lvt l=20n nfin=8}
T {reset pull-up
straight from r_b} -150 210 0 0 0.15 0.15 {}
C {nfet.sym} -200 380 0 0 {name=N8 model=nmos_lvt l=20n nfin=8}
T {set pull-down} -150 390 0 0 0.15 0.15 {}
N -180 200 -160 200 {}
N -160 200 20 200 {}
N 20 200 40 200 {}
C {lab_pin.sym} 40 200 0 1 {name=l7 lab=vdd}
N -180 200 -180 230 {}
N -180 260 -160 260 {}
N -160 260 -160 200 {}
N -180 290 -180 300 {}
N -180 300 -180 350 {}
N -180 410 -180 440 {}
N -180 380 -160 380 {}
N -160 380 -160 440 {}

C {pfet.sym} 0 260 2 1 {name=N9 model=pmos_lvt l=20n nfin=1}
C {nfet.sym} 0 380 0 0 {name=N10 model=nmos_lvt l=20n nfin=1}
N 20 200 20 230 {}
N 20 260 40 260 {}
N 40 260 40 200 {}
N -20 260 -20 340 {}
N -20 340 -20 380 {}
N 20 290 20 300 {}
N 20 300 20 350 {}
N 20 410 20 440 {}
N 20 380 40 380 {}
N 40 380 40 440 {}
N -180 300 20 300 {}
N 20 300 100 300 {}
N 100 300 100 -340 {}
N 180 -300 180 -230 {}
N 180 -230 180 340 {}
N 180 340 -20 340 {}

C {capa.sym} 180 370 0 0 {name=C1 value="\{0.15f*cfac\}" m=1}
N 180 400 180 440 {}
N 100 300 280 300 {}
C {capa.sym} 280 330 0 0 {name=C2 value="\{0.15f*cfac\}" m=1}
N 280 360 280 440 {}

N 180 -230 400 -230 {}
N 400 -380 400 -300 {}
N 400 -300 400 -230 {}
N 400 -230 400 -160 {}
N 400 -160 400 -80 {}
C {pfet.sym} 420 -380 2 1 {name=N15 model=pmos_lvt l=20n nfin=12}
C {nfet.sym} 420 -300 0 0 {name=N16 model=nmos_lvt l=20n nfin=12}
T {h1 buffer, 96 fins
of steering gate and wire} 480 -420 0 0 0.15 0.15 {}
N 440 -440 440 -410 {}
N 440 -380 460 -380 {}
N 460 -380 460 -440 {}
N 440 -350 440 -340 {}
N 440 -340 440 -330 {}
N 440 -340 620 -340 {}
N 440 -270 440 -250 {}
N 440 -300 460 -300 {}
N 460 -300 460 -250 {}
N 440 -250 460 -250 {}
C {lab_pin.sym} 460 -250 0 1 {name=l8 lab=vss}

C {pfet.sym} 420 -160 2 1 {name=N19 model=pmos_lvt l=20n nfin=8}
C {nfet.sym} 420 -80 0 0 {name=N20 model=nmos_lvt l=20n nfin=8}
T {h2 pair and demux} 480 -190 0 0 0.15 0.15 {}
N 440 -190 440 -210 {}
N 440 -160 460 -160 {}
N 460 -160 460 -210 {}
N 440 -210 460 -210 {}
C {lab_pin.sym} 460 -210 0 1 {name=l9 lab=vdd}
N 440 -130 440 -120 {}
N 440 -120 440 -110 {}
N 440 -120 620 -120 {}
N 440 -50 440 -30 {}
N 440 -80 460 -80 {}
N 460 -80 460 -30 {}
N 440 -30 460 -30 {}
C {lab_pin.sym} 460 -30 0 1 {name=l10 lab=vss}

N 280 300 400 300 {}
N 400 80 400 160 {}
N 400 160 400 300 {}
N 400 300 400 380 {}
C {pfet.sym} 420 80 2 1 {name=N13 model=pmos_lvt l=20n nfin=12}
C {nfet.sym} 420 160 0 0 {name=N14 model=nmos_lvt l=20n nfin=12}
T {h1 buffer, 96 fins
of steering gate and wire} 480 40 0 0 0.15 0.15 {}
N 440 50 440 30 {}
N 440 80 460 80 {}
N 460 80 460 30 {}
N 440 30 460 30 {}
C {lab_pin.sym} 460 30 0 1 {name=l11 lab=vdd}
N 440 110 440 120 {}
N 440 120 440 130 {}
N 440 120 620 120 {}
N 440 190 440 210 {}
N 440 160 460 160 {}
N 460 160 460 210 {}
N 440 210 460 210 {}
C {lab_pin.sym} 460 210 0 1 {name=l12 lab=vss}

C {pfet.sym} 420 300 2 1 {name=N17 model=pmos_lvt l=20n nfin=8}
C {nfet.sym} 420 380 0 0 {name=N18 model=nmos_lvt l=20n nfin=8}
T {h2 pair and demux} 480 270 0 0 0.15 0.15 {}
N 440 270 440 250 {}
N 440 300 460 300 {}
N 460 300 460 250 {}
N 440 250 460 250 {}
C {lab_pin.sym} 460 250 0 1 {name=l13 lab=vdd}
N 440 330 440 340 {}
N 440 340 440 350 {}
N 440 340 620 340 {}
N 440 410 440 440 {}
N 440 380 460 380 {}
N 460 380 460 440 {}
