v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -240 0 0 0 {name=p1 lab=in_p}
C {ipin.sym} 240 0 0 1 {name=p2 lab=in_n}
C {opin.sym} 400 -80 0 0 {name=p3 lab=out_p}
C {opin.sym} -400 -80 0 1 {name=p4 lab=out_n}
C {ipin.sym} -240 140 0 0 {name=p5 lab=vb}
C {iopin.sym} -400 -260 0 1 {name=p6 lab=vdd}
C {iopin.sym} -400 220 0 1 {name=p7 lab=vss}

N -400 -260 -100 -260 {}
N -100 -260 100 -260 {}
N -400 220 -320 220 {}
N -320 220 0 220 {}
N 0 220 20 220 {}
N 20 220 60 220 {}
N 60 220 320 220 {}

T {load: 0.26 vdd at 75.75 I_u in all.
The vb_sum and vb_tap replica loads
in bias are scaled from this 128 ohm.} 180 -220 0 0 0.2 0.2 {}
C {res.sym} -100 -190 0 0 {name=R2 value="\{128*rfac\}" m=1}
C {res.sym} 100 -190 0 0 {name=R1 value="\{128*rfac\}" m=1}
N -100 -260 -100 -220 {}
N 100 -260 100 -220 {}
N -100 -160 -100 -80 {}
N -100 -80 -100 -30 {}
N 100 -160 100 -80 {}
N 100 -80 100 -30 {}

T {estimated wire to two
slicers and three taps} 340 -30 0 0 0.2 0.2 {}
N -100 -80 -320 -80 {}
N -320 -80 -400 -80 {}
C {capa.sym} -320 -50 0 0 {name=C2 value="\{5f*cfac*wires\}" m=1}
N -320 -20 -320 220 {}
N 100 -80 320 -80 {}
N 320 -80 400 -80 {}
C {capa.sym} 320 -50 0 0 {name=C1 value="\{5f*cfac*wires\}" m=1}
N 320 -20 320 220 {}

T {main pair: 128 fins leave the tail
0.2 V with inputs at 0.74 vdd} -300 40 0 0 0.2 0.2 {}
C {nfet.sym} -120 0 0 0 {name=N1 model=nmos_lvt l=20n nfin=128}
C {nfet.sym} 120 0 0 1 {name=N2 model=nmos_lvt l=20n nfin=128}
N -240 0 -140 0 {}
N 140 0 240 0 {}
N -100 0 -70 0 {}
C {lab_pin.sym} -70 0 0 1 {name=l1 lab=vss}
N 100 0 70 0 {}
C {lab_pin.sym} 70 0 0 0 {name=l2 lab=vss}
N -100 30 -100 60 {}
N 100 30 100 60 {}
N -100 60 0 60 {}
N 0 60 60 60 {}
N 60 60 100 60 {}

C {capa.sym} 60 90 0 0 {name=Cn1 value="\{0.15f*cfac\}" m=1}
N 60 120 60 220 {}

T {tail: 28.5 I_u from vb_sum} -200 180 0 0 0.2 0.2 {}
C {nfet.sym} -20 140 0 0 {name=N3 model=nmos_lvt l=20n nfin=114}
N 0 60 0 110 {}
N -240 140 -40 140 {}
N 0 140 20 140 {}
N 20 140 20 220 {}
N 0 170 0 220 {}
