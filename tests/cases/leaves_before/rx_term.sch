v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {termination, 50 ohm per leg} -40 -90 0 0 0.2 0.2 {}
C {res.sym} 0 0 0 0 {name=R1 value="\{50*rfac\}" m=1}
C {lab_pin.sym} 0 -30 0 1 {name=l1 lab=pad_p}
C {lab_pin.sym} 0 30 0 1 {name=l2 lab=vcm}
C {res.sym} 300 0 0 0 {name=R2 value="\{50*rfac\}" m=1}
C {lab_pin.sym} 300 -30 0 1 {name=l3 lab=pad_n}
C {lab_pin.sym} 300 30 0 1 {name=l4 lab=vcm}
T {divider: 0.1 mA, vcm at 0.74 vdd} 560 -90 0 0 0.2 0.2 {}
C {res.sym} 600 0 0 0 {name=R3 value="\{1820*rfac\}" m=1}
C {lab_pin.sym} 600 -30 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 600 30 0 1 {name=l6 lab=vcm}
C {res.sym} 900 0 0 0 {name=R4 value="\{5180*rfac\}" m=1}
C {lab_pin.sym} 900 -30 0 1 {name=l7 lab=vcm}
C {lab_pin.sym} 900 30 0 1 {name=l8 lab=vss}
T {common-mode decoupling} 1160 -90 0 0 0.2 0.2 {}
C {capa.sym} 1200 0 0 0 {name=C1 value="\{2p*cfac\}" m=1}
C {lab_pin.sym} 1200 -30 0 1 {name=l9 lab=vcm}
C {lab_pin.sym} 1200 30 0 1 {name=l10 lab=vss}
T {cal inverter} 1460 -90 0 0 0.2 0.2 {}
C {pfet.sym} 1500 0 0 0 {name=NP1 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1520 -30 0 1 {name=l11 lab=calb}
C {lab_pin.sym} 1480 0 0 0 {name=l12 lab=cal}
C {lab_pin.sym} 1520 30 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 1520 0 0 1 {name=l14 lab=vdd}
C {nfet.sym} 0 300 0 0 {name=N1 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 270 0 1 {name=l15 lab=calb}
C {lab_pin.sym} -20 300 0 0 {name=l16 lab=cal}
C {lab_pin.sym} 20 330 0 1 {name=l17 lab=vss}
C {lab_pin.sym} 20 300 0 1 {name=l18 lab=vss}
T {series gate: pmos does the work at 0.5 V, 4 ps into the CTLE} 260 210 0 0 0.2 0.2 {}
C {pfet.sym} 300 300 0 0 {name=NP2 model=pmos_lvt l=20n nfin=48}
C {lab_pin.sym} 320 270 0 1 {name=l19 lab=pad_p}
C {lab_pin.sym} 280 300 0 0 {name=l20 lab=cal}
C {lab_pin.sym} 320 330 0 1 {name=l21 lab=in_p}
C {lab_pin.sym} 320 300 0 1 {name=l22 lab=vdd}
C {nfet.sym} 600 300 0 0 {name=N2 model=nmos_lvt l=20n nfin=16}
C {lab_pin.sym} 620 270 0 1 {name=l23 lab=pad_p}
C {lab_pin.sym} 580 300 0 0 {name=l24 lab=calb}
C {lab_pin.sym} 620 330 0 1 {name=l25 lab=in_p}
C {lab_pin.sym} 620 300 0 1 {name=l26 lab=vss}
C {pfet.sym} 900 300 0 0 {name=NP3 model=pmos_lvt l=20n nfin=48}
C {lab_pin.sym} 920 270 0 1 {name=l27 lab=pad_n}
C {lab_pin.sym} 880 300 0 0 {name=l28 lab=cal}
C {lab_pin.sym} 920 330 0 1 {name=l29 lab=in_n}
C {lab_pin.sym} 920 300 0 1 {name=l30 lab=vdd}
C {nfet.sym} 1200 300 0 0 {name=N3 model=nmos_lvt l=20n nfin=16}
C {lab_pin.sym} 1220 270 0 1 {name=l31 lab=pad_n}
C {lab_pin.sym} 1180 300 0 0 {name=l32 lab=calb}
C {lab_pin.sym} 1220 330 0 1 {name=l33 lab=in_n}
C {lab_pin.sym} 1220 300 0 1 {name=l34 lab=vss}
T {cal short: small to keep in_p light} 1460 210 0 0 0.2 0.2 {}
C {nfet.sym} 1500 300 0 0 {name=N4 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 1520 270 0 1 {name=l35 lab=in_p}
C {lab_pin.sym} 1480 300 0 0 {name=l36 lab=cal}
C {lab_pin.sym} 1520 330 0 1 {name=l37 lab=vcm}
C {lab_pin.sym} 1520 300 0 1 {name=l38 lab=vss}
C {pfet.sym} 0 600 0 0 {name=NP4 model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 20 570 0 1 {name=l39 lab=in_p}
C {lab_pin.sym} -20 600 0 0 {name=l40 lab=calb}
C {lab_pin.sym} 20 630 0 1 {name=l41 lab=vcm}
C {lab_pin.sym} 20 600 0 1 {name=l42 lab=vdd}
C {nfet.sym} 300 600 0 0 {name=N5 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 320 570 0 1 {name=l43 lab=in_n}
C {lab_pin.sym} 280 600 0 0 {name=l44 lab=cal}
C {lab_pin.sym} 320 630 0 1 {name=l45 lab=vcm}
C {lab_pin.sym} 320 600 0 1 {name=l46 lab=vss}
C {pfet.sym} 600 600 0 0 {name=NP5 model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 620 570 0 1 {name=l47 lab=in_n}
C {lab_pin.sym} 580 600 0 0 {name=l48 lab=calb}
C {lab_pin.sym} 620 630 0 1 {name=l49 lab=vcm}
C {lab_pin.sym} 620 600 0 1 {name=l50 lab=vdd}
C {capa.sym} 900 600 0 0 {name=CW1 value="\{0.15f*cfac\}" m=1}
C {lab_pin.sym} 900 570 0 1 {name=l51 lab=vcm}
C {lab_pin.sym} 900 630 0 1 {name=l52 lab=vss}
C {capa.sym} 1200 600 0 0 {name=CW2 value="\{0.15f*cfac\}" m=1}
C {lab_pin.sym} 1200 570 0 1 {name=l53 lab=calb}
C {lab_pin.sym} 1200 630 0 1 {name=l54 lab=vss}
C {iopin.sym} -400 -100 0 0 {name=p1 lab=pad_p}
C {iopin.sym} -400 -60 0 0 {name=p2 lab=pad_n}
C {opin.sym} -400 -20 0 0 {name=p3 lab=in_p}
C {opin.sym} -400 20 0 0 {name=p4 lab=in_n}
C {ipin.sym} -400 60 0 0 {name=p5 lab=cal}
C {iopin.sym} -400 100 0 0 {name=p6 lab=vdd}
C {iopin.sym} -400 140 0 0 {name=p7 lab=vss}
