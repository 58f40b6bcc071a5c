v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {TSPC divide-by-2} -240 -500 0 0 0.4 0.4 {}
T {master} -20 -440 0 0 0.3 0.3 {}
T {slave} 760 -440 0 0 0.3 0.3 {}
C {ipin.sym} -200 200 0 0 {name=p1 lab=ck}
C {ipin.sym} -200 240 0 0 {name=p2 lab=rst}
C {opin.sym} 1840 -40 0 0 {name=p3 lab=q}
C {opin.sym} 2200 0 0 0 {name=p4 lab=qb}
C {iopin.sym} -120 -300 0 1 {name=p5 lab=vdd}
C {iopin.sym} -120 300 0 1 {name=p6 lab=vss}
N -120 -300 2020 -300 {lab=vdd}
N -120 300 2020 300 {lab=vss}
N 1400 0 1400 -360 {}
N 1400 -360 -200 -360 {}
N -200 -360 -200 0 {}
N -200 0 -80 0 {}
N -80 -180 -80 180 {}
N -80 -180 -20 -180 {}
N -80 180 -20 180 {}
C {pfet.sym} 0 -180 2 1 {name=NP1 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 -180 0 1 {name=l4 lab=vdd}
T {stage 1 pull-up, two in series} 70 -190 0 0 0.2 0.2 {}
N 20 -300 20 -210 {lab=vdd}
N 20 -150 20 -110 {}
C {pfet.sym} 0 -80 2 1 {name=NP2 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} -20 -80 0 0 {name=l6 lab=ck}
C {lab_pin.sym} 20 -80 0 1 {name=l8 lab=vdd}
T {stage 1 clock, off while ck is high} 170 -90 0 0 0.2 0.2 {}
N 20 -50 20 150 {}
C {nfet.sym} 0 180 0 0 {name=N1 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 180 0 1 {name=l12 lab=vss}
T {stage 1 pull-down} 70 170 0 0 0.2 0.2 {}
N 20 210 20 300 {lab=vss}
N 20 80 420 80 {}
C {pfet.sym} 440 -180 2 1 {name=NP3 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 420 -180 0 0 {name=l14 lab=rst}
C {lab_pin.sym} 460 -180 0 1 {name=l16 lab=vdd}
T {reset cuts the precharge} 510 -190 0 0 0.2 0.2 {}
N 460 -300 460 -210 {lab=vdd}
N 460 -150 460 -110 {}
C {pfet.sym} 440 -80 2 1 {name=NP4 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 420 -80 0 0 {name=l18 lab=ck}
C {lab_pin.sym} 460 -80 0 1 {name=l20 lab=vdd}
T {stage 2 precharge while ck is low} 610 -90 0 0 0.2 0.2 {}
N 460 -50 460 50 {}
C {nfet.sym} 440 80 0 0 {name=N2 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 460 80 0 1 {name=l24 lab=vss}
T {stage 2 evaluate} 510 70 0 0 0.2 0.2 {}
N 460 110 460 150 {}
C {nfet.sym} 440 180 0 0 {name=N3 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 420 180 0 0 {name=l26 lab=ck}
C {lab_pin.sym} 460 180 0 1 {name=l28 lab=vss}
T {stage 2 clock foot} 610 170 0 0 0.2 0.2 {}
N 460 210 460 300 {lab=vss}
N 460 0 1100 0 {}
N 820 0 820 150 {}
C {nfet.sym} 800 180 0 0 {name=N4 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 780 180 0 0 {name=l30 lab=rst}
C {lab_pin.sym} 820 180 0 1 {name=l32 lab=vss}
T {reset holds stage 2 low} 870 170 0 0 0.2 0.2 {}
N 820 210 820 300 {lab=vss}
N 1100 -180 1100 180 {}
N 1100 -180 1140 -180 {}
N 1100 180 1140 180 {}
C {pfet.sym} 1160 -180 2 1 {name=NP5 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1180 -180 0 1 {name=l36 lab=vdd}
T {stage 3 pull-up} 1230 -190 0 0 0.2 0.2 {}
N 1180 -300 1180 -210 {lab=vdd}
N 1180 -150 1180 50 {}
C {nfet.sym} 1160 80 0 0 {name=N5 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1140 80 0 0 {name=l38 lab=ck}
C {lab_pin.sym} 1180 80 0 1 {name=l40 lab=vss}
T {stage 3 clock, holds while ck is low} 1230 70 0 0 0.2 0.2 {}
N 1180 110 1180 150 {}
C {nfet.sym} 1160 180 0 0 {name=N6 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1180 180 0 1 {name=l44 lab=vss}
T {stage 3 pull-down} 1330 170 0 0 0.2 0.2 {}
N 1180 210 1180 300 {lab=vss}
N 1180 0 1580 0 {}
N 1580 -80 1580 80 {}
N 1580 -80 1620 -80 {}
N 1580 80 1620 80 {}
C {pfet.sym} 1640 -80 2 1 {name=NP6 model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 1660 -80 0 1 {name=l48 lab=vdd}
T {q drives about 30 fins of clock pins} 1710 -90 0 0 0.2 0.2 {}
N 1660 -300 1660 -110 {lab=vdd}
N 1660 -50 1660 50 {lab=q}
C {nfet.sym} 1640 80 0 0 {name=N7 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 1660 80 0 1 {name=l52 lab=vss}
T {q drives about 30 fins of clock pins} 1710 70 0 0 0.2 0.2 {}
N 1660 110 1660 300 {lab=vss}
N 1660 0 1940 0 {lab=q}
N 1840 0 1840 -40 {lab=q}
N 1940 -80 1940 80 {lab=q}
N 1940 -80 1980 -80 {lab=q}
N 1940 80 1980 80 {lab=q}
C {pfet.sym} 2000 -80 2 1 {name=NP7 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2020 -80 0 1 {name=l56 lab=vdd}
T {qb, light load} 2070 -90 0 0 0.2 0.2 {}
N 2020 -300 2020 -110 {lab=vdd}
N 2020 -50 2020 50 {lab=qb}
C {nfet.sym} 2000 80 0 0 {name=N8 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2020 80 0 1 {name=l60 lab=vss}
T {qb, light load} 2070 70 0 0 0.2 0.2 {}
N 2020 110 2020 300 {lab=vss}
N 2020 0 2200 0 {lab=qb}
T {wire load, 0.15 fF per internal net} 90 240 0 0 0.2 0.2 {}
N 20 -130 80 -130 {}
C {capa.sym} 80 -100 0 0 {name=C1 value="\{0.15f*cfac\}" m=1}
C {lab_pin.sym} 80 -70 0 1 {name=l62 lab=vss}
N 1540 0 1540 210 {}
C {capa.sym} 1540 240 0 0 {name=C2 value="\{0.15f*cfac\}" m=1}
N 1540 270 1540 300 {lab=vss}
N 360 80 360 210 {}
C {capa.sym} 360 240 0 0 {name=C3 value="\{0.15f*cfac\}" m=1}
N 360 270 360 300 {lab=vss}
N 460 -130 520 -130 {}
C {capa.sym} 520 -100 0 0 {name=C4 value="\{0.15f*cfac\}" m=1}
C {lab_pin.sym} 520 -70 0 1 {name=l68 lab=vss}
N 1020 0 1020 210 {}
C {capa.sym} 1020 240 0 0 {name=C5 value="\{0.15f*cfac\}" m=1}
N 1020 270 1020 300 {lab=vss}
N 460 130 520 130 {}
C {capa.sym} 520 160 0 0 {name=C6 value="\{0.15f*cfac\}" m=1}
N 520 190 520 300 {lab=vss}
N 1180 130 1240 130 {}
C {capa.sym} 1240 160 0 0 {name=C7 value="\{0.15f*cfac\}" m=1}
N 1240 190 1240 300 {lab=vss}
