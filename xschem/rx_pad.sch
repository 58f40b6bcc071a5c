v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pad, bump and ESD of one leg, lumped as 150 fF} 60 -60 0 0 0.25 0.25 {}
C {capa.sym} 0 0 0 0 {name=C1 value="\{150f*cfac\}" m=1}
C {lab_pin.sym} 0 -30 0 1 {name=l1 lab=pad_p}
C {lab_pin.sym} 0 30 0 1 {name=l2 lab=vss}
C {capa.sym} 200 0 0 0 {name=C2 value="\{150f*cfac\}" m=1}
C {lab_pin.sym} 200 -30 0 1 {name=l3 lab=pad_n}
C {lab_pin.sym} 200 30 0 1 {name=l4 lab=vss}
C {iopin.sym} -200 -100 0 0 {name=p1 lab=pad_p}
C {iopin.sym} -200 -60 0 0 {name=p2 lab=pad_n}
C {iopin.sym} -200 -20 0 0 {name=p3 lab=vss}
