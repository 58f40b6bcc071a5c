v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -1100 -560 -1060 -560 {}
N -1100 560 -1060 560 {}
N -1060 560 -960 560 {}
N -960 560 -860 560 {}

T {divider: 0.1 mA, vcm at 0.74 vdd} -1040 -60 0 0 0.2 0.2 {}
C {res.sym} -1060 -100 0 0 {name=R3 value="\{1820*rfac\}" m=1}
N -1060 -560 -1060 -130 {}
N -1060 -70 -1060 0 {}
C {res.sym} -1060 100 0 0 {name=R4 value="\{5180*rfac\}" m=1}
N -1060 0 -1060 70 {}
N -1060 130 -1060 560 {}

T {common-mode
decoupling} -945 120 0 0 0.2 0.2 {}
C {capa.sym} -960 60 0 0 {name=C1 value="\{2p*cfac\}" m=1}
N -1060 0 -960 0 {}
N -960 0 -960 30 {}
N -960 90 -960 560 {}
C {capa.sym} -860 60 0 0 {name=CW1 value="\{0.15f*cfac\}" m=1}
N -960 0 -860 0 {}
N -860 0 -860 30 {}
N -860 90 -860 560 {}

T {termination, 50 ohm per leg} -540 -150 0 0 0.2 0.2 {}
C {res.sym} -560 -200 0 0 {name=R1 value="\{50*rfac\}" m=1}
N -700 -400 -560 -400 {}
N -560 -400 -560 -230 {}
N -560 -170 -560 0 {}
N -860 0 -560 0 {}
C {res.sym} -560 200 2 0 {name=R2 value="\{50*rfac\}" m=1}
N -700 400 -560 400 {}
N -560 400 -560 230 {}
N -560 170 -560 0 {}

T {series gate: pmos does the work
at 0.5 V, 4 ps into the CTLE} -150 -540 0 0 0.2 0.2 {}
C {pfet.sym} -200 -480 3 1 {name=NP2 model=pmos_lvt l=20n nfin=48}
C {lab_pin.sym} -200 -500 1 0 {name=l1 lab=cal}
C {lab_pin.sym} -200 -460 3 0 {name=l2 lab=vdd}
C {nfet.sym} -200 -320 3 0 {name=N2 model=nmos_lvt l=20n nfin=16}
C {lab_pin.sym} -200 -340 1 0 {name=l3 lab=vss}
N -560 -400 -230 -400 {}
N -230 -460 -230 -400 {}
N -230 -400 -230 -340 {}
N -170 -460 -170 -400 {}
N -170 -400 -170 -340 {}
C {pfet.sym} -200 480 3 0 {name=NP3 model=pmos_lvt l=20n nfin=48}
C {lab_pin.sym} -200 500 3 0 {name=l4 lab=cal}
C {lab_pin.sym} -200 460 1 0 {name=l5 lab=vdd}
C {nfet.sym} -200 320 3 1 {name=N3 model=nmos_lvt l=20n nfin=16}
C {lab_pin.sym} -200 340 3 0 {name=l6 lab=vss}
N -560 400 -230 400 {}
N -230 460 -230 400 {}
N -230 400 -230 340 {}
N -170 460 -170 400 {}
N -170 400 -170 340 {}

N -200 -300 -40 -300 {}
N -40 -300 60 -300 {}
N -40 -300 -40 150 {}
N -40 150 -40 300 {}
N -200 300 -40 300 {}
N -40 300 60 300 {}

T {cal short: small to
keep in_p light} 120 -230 0 0 0.2 0.2 {}
C {pfet.sym} 80 -300 0 0 {name=NP4 model=pmos_lvt l=20n nfin=4}
N 100 -300 130 -300 {}
C {lab_pin.sym} 130 -300 0 1 {name=l7 lab=vdd}
C {nfet.sym} 300 -300 0 1 {name=N4 model=nmos_lvt l=20n nfin=4}
N 320 -300 340 -300 {}
C {lab_pin.sym} 340 -300 0 1 {name=l8 lab=cal}
N 280 -300 250 -300 {}
C {lab_pin.sym} 250 -300 0 0 {name=l9 lab=vss}
N -170 -400 100 -400 {}
N 100 -400 280 -400 {}
N 280 -400 460 -400 {}
N 100 -400 100 -330 {}
N 280 -400 280 -330 {}
N 100 -270 100 0 {}
N 280 -270 280 0 {}
N -560 0 100 0 {}
N 100 0 280 0 {}
C {pfet.sym} 80 300 2 1 {name=NP5 model=pmos_lvt l=20n nfin=4}
N 100 300 130 300 {}
C {lab_pin.sym} 130 300 0 1 {name=l10 lab=vdd}
C {nfet.sym} 300 300 2 0 {name=N5 model=nmos_lvt l=20n nfin=4}
N 320 300 340 300 {}
C {lab_pin.sym} 340 300 0 1 {name=l11 lab=cal}
N 280 300 250 300 {}
C {lab_pin.sym} 250 300 0 0 {name=l12 lab=vss}
N -170 400 100 400 {}
N 100 400 280 400 {}
N 280 400 460 400 {}
N 100 400 100 330 {}
N 280 400 280 330 {}
N 100 270 100 0 {}
N 280 270 280 0 {}

T {cal inverter} -480 60 0 0 0.2 0.2 {}
C {pfet.sym} -320 100 2 1 {name=NP1 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} -300 70 0 1 {name=l13 lab=vdd}
N -300 100 -280 100 {}
C {lab_pin.sym} -280 100 0 1 {name=l14 lab=vdd}
C {nfet.sym} -320 200 0 0 {name=N1 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} -300 230 0 1 {name=l15 lab=vss}
N -300 200 -280 200 {}
C {lab_pin.sym} -280 200 0 1 {name=l16 lab=vss}
N -340 100 -360 100 {}
N -360 100 -360 150 {}
N -360 150 -360 200 {}
N -360 200 -340 200 {}
N -440 150 -360 150 {}
N -300 130 -300 150 {}
N -300 150 -300 170 {}
N -300 150 -160 150 {}
N -160 150 -40 150 {}
C {capa.sym} -160 180 0 0 {name=CW2 value="\{0.15f*cfac\}" m=1}
C {lab_pin.sym} -160 210 3 0 {name=l17 lab=vss}

C {iopin.sym} -700 -400 0 1 {name=p1 lab=pad_p}
C {iopin.sym} -700 400 0 1 {name=p2 lab=pad_n}
C {opin.sym} 460 -400 0 0 {name=p3 lab=in_p}
C {opin.sym} 460 400 0 0 {name=p4 lab=in_n}
C {ipin.sym} -440 150 0 0 {name=p5 lab=cal}
C {iopin.sym} -1100 -560 0 1 {name=p6 lab=vdd}
C {iopin.sym} -1100 560 0 1 {name=p7 lab=vss}
