v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -480 -260 -100 -260 {}
N -100 -260 100 -260 {}
N -480 380 -400 380 {}
N -400 380 -100 380 {}
N -100 380 -70 380 {}
N -70 380 70 380 {}
N 70 380 100 380 {}
N 100 380 400 380 {}

T {loads: 0.26 vdd at 1.5 mA} 180 -200 0 0 0.2 0.2 {}
C {res.sym} -100 -190 0 0 {name=R1 value="\{120*rfac\}" m=1}
N -100 -260 -100 -220 {}
N -100 -160 -100 -80 {}
N -100 -80 -240 -80 {}
C {res.sym} 100 -190 0 0 {name=R2 value="\{120*rfac\}" m=1}
N 100 -260 100 -220 {}
N 100 -160 100 -80 {}
N 100 -80 240 -80 {}

T {pair: 5 uA per fin, gm R near 2.5} -340 30 0 0 0.2 0.2 {}
C {nfet.sym} -120 0 0 0 {name=N1 model=nmos_lvt l=20n nfin=300}
N -100 -80 -100 -30 {}
N -240 0 -140 0 {}
N -100 0 -70 0 {}
C {lab_pin.sym} -70 0 0 1 {name=l1 lab=vss}
C {nfet.sym} 120 0 0 1 {name=N2 model=nmos_lvt l=20n nfin=300}
N 100 -80 100 -30 {}
N 140 0 240 0 {}
N 100 0 70 0 {}
C {lab_pin.sym} 70 0 0 0 {name=l2 lab=vss}

T {degeneration in triode, 24 fins:
384 ohm at ss_hot like R3 at rfac 1.2,
274 ohm at tt, and no rfac} 140 30 0 0 0.2 0.2 {}
C {nfet.sym} 0 70 3 1 {name=N5 model=nmos_lvt l=20n nfin=24}
N -100 30 -100 90 {}
N -100 90 -30 90 {}
N 30 90 100 90 {}
N 100 30 100 90 {}
N 0 50 0 40 {}
C {lab_pin.sym} 0 40 3 0 {name=l4 lab=vdd}
N 0 90 0 110 {}
C {lab_pin.sym} 0 110 1 0 {name=l5 lab=vss}

T {MOS capacitors, 15000 fins, 22 um2:
0.8 pF gate and 0.8 pF junction at ss,
zero near 0.5 GHz whatever cfac} 300 140 0 0 0.2 0.2 {}
C {nfet.sym} -220 160 0 0 {name=NC1 model=nmos_lvt l=20n nfin=15000}
N -240 160 -260 160 {}
C {lab_pin.sym} -260 160 0 0 {name=l6 lab=vdd}
N -200 130 -160 130 {}
N -160 130 -160 160 {}
N -200 190 -160 190 {}
N -160 190 -160 160 {}
N -160 160 -100 160 {}
N -100 90 -100 160 {}
N -100 160 -100 230 {}
N -200 160 -180 160 {}
C {lab_pin.sym} -180 160 3 0 {name=l7 lab=vss}
C {nfet.sym} 220 160 0 1 {name=NC2 model=nmos_lvt l=20n nfin=15000}
N 240 160 260 160 {}
C {lab_pin.sym} 260 160 0 1 {name=l8 lab=vdd}
N 200 130 160 130 {}
N 160 130 160 160 {}
N 200 190 160 190 {}
N 160 190 160 160 {}
N 160 160 100 160 {}
N 100 90 100 160 {}
N 100 160 100 230 {}
N 200 160 180 160 {}
C {lab_pin.sym} 180 160 3 0 {name=l9 lab=vss}

C {capa.sym} -400 260 0 0 {name=CW1 value="\{0.15f*cfac\}" m=1}
N -100 230 -400 230 {}
N -400 290 -400 380 {}
C {capa.sym} 400 260 0 0 {name=CW2 value="\{0.15f*cfac\}" m=1}
N 100 230 400 230 {}
N 400 290 400 380 {}

T {tail: 1.5 mA, 44 times the vb_ctle
replica tail at the same drain voltage} 140 310 0 0 0.2 0.2 {}
C {nfet.sym} -120 290 0 0 {name=N3 model=nmos_lvt l=20n nfin=176}
N -100 230 -100 260 {}
N -200 290 -140 290 {}
N -100 290 -70 290 {}
N -70 290 -70 380 {}
N -100 320 -100 380 {}
C {nfet.sym} 120 290 0 1 {name=N4 model=nmos_lvt l=20n nfin=176}
N 100 230 100 260 {}
N 140 290 200 290 {}
C {lab_pin.sym} 200 290 0 1 {name=l3 lab=vb}
N 100 290 70 290 {}
N 70 290 70 380 {}
N 100 320 100 380 {}

C {ipin.sym} -240 0 0 0 {name=p1 lab=in_p}
C {ipin.sym} 240 0 0 1 {name=p2 lab=in_n}
C {opin.sym} 240 -80 0 0 {name=p3 lab=out_p}
C {opin.sym} -240 -80 0 1 {name=p4 lab=out_n}
C {ipin.sym} -200 290 0 0 {name=p5 lab=vb}
C {iopin.sym} -480 -260 0 1 {name=p6 lab=vdd}
C {iopin.sym} -480 380 0 1 {name=p7 lab=vss}
