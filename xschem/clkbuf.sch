v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -120 0 0 0 {name=p1 lab=cki_p}
C {ipin.sym} -120 400 0 0 {name=p2 lab=cki_n}
C {opin.sym} 1200 0 0 0 {name=p3 lab=ck_e}
C {opin.sym} 1200 400 0 0 {name=p4 lab=ck_o}
C {iopin.sym} -200 -120 0 1 {name=p5 lab=vdd}
C {iopin.sym} -200 120 0 1 {name=p6 lab=vss}

N -200 -120 0 -120 {}
N 0 -120 20 -120 {}
N 20 -120 200 -120 {}
N 200 -120 220 -120 {}
N 220 -120 400 -120 {}
N 400 -120 420 -120 {}
N 420 -120 600 -120 {}
N 600 -120 620 -120 {}
N -200 120 0 120 {}
N 0 120 20 120 {}
N 20 120 50 120 {}
N 50 120 200 120 {}
N 200 120 220 120 {}
N 220 120 250 120 {}
N 250 120 400 120 {}
N 400 120 420 120 {}
N 420 120 450 120 {}
N 450 120 600 120 {}
N 600 120 620 120 {}

C {lab_pin.sym} -200 280 0 0 {name=l1 lab=vdd}
N -200 280 0 280 {}
N 0 280 20 280 {}
N 20 280 200 280 {}
N 200 280 220 280 {}
N 220 280 400 280 {}
N 400 280 420 280 {}
N 420 280 600 280 {}
N 600 280 620 280 {}
C {lab_pin.sym} -200 520 0 0 {name=l2 lab=vss}
N -200 520 0 520 {}
N 0 520 20 520 {}
N 20 520 50 520 {}
N 50 520 200 520 {}
N 200 520 220 520 {}
N 220 520 250 520 {}
N 250 520 400 520 {}
N 400 520 420 520 {}
N 420 520 450 520 {}
N 450 520 600 520 {}
N 600 520 620 520 {}

T {first stage, light load
on the 50 ohm source} -60 -170 0 0 0.2 0.2 {}
C {pfet.sym} -20 -60 2 1 {name=NP1 model=pmos_lvt l=20n nfin=2}
C {nfet.sym} -20 60 0 0 {name=N1 model=nmos_lvt l=20n nfin=2}
N -120 0 -40 0 {}
N -40 -60 -40 0 {}
N -40 0 -40 60 {}
N 0 -120 0 -90 {}
N 0 -60 20 -60 {}
N 20 -60 20 -120 {}
N 0 90 0 120 {}
N 0 60 20 60 {}
N 20 60 20 120 {}
N 0 -30 0 0 {}
N 0 0 0 30 {}
N 0 0 50 0 {}
N 50 0 160 0 {}
C {lab_pin.sym} 160 0 0 0 {name=l11 lab=even1}
C {capa.sym} 50 30 0 0 {name=C1 value="\{0.15f*cfac\}" m=1}
N 50 60 50 120 {}

T {fanout of 2} 140 -150 0 0 0.2 0.2 {}
C {pfet.sym} 180 -60 2 1 {name=NP2 model=pmos_lvt l=20n nfin=4}
C {nfet.sym} 180 60 0 0 {name=N2 model=nmos_lvt l=20n nfin=4}
N 160 -60 160 0 {}
N 160 0 160 60 {}
N 200 -120 200 -90 {}
N 200 -60 220 -60 {}
N 220 -60 220 -120 {}
N 200 90 200 120 {}
N 200 60 220 60 {}
N 220 60 220 120 {}
N 200 -30 200 0 {}
N 200 0 200 30 {}
N 200 0 250 0 {}
N 250 0 360 0 {}
C {capa.sym} 250 30 0 0 {name=C2 value="\{0.15f*cfac\}" m=1}
N 250 60 250 120 {}

T {fanout of 2} 340 -150 0 0 0.2 0.2 {}
C {pfet.sym} 380 -60 2 1 {name=NP3 model=pmos_lvt l=20n nfin=8}
C {nfet.sym} 380 60 0 0 {name=N3 model=nmos_lvt l=20n nfin=8}
N 360 -60 360 0 {}
N 360 0 360 60 {}
N 400 -120 400 -90 {}
N 400 -60 420 -60 {}
N 420 -60 420 -120 {}
N 400 90 400 120 {}
N 400 60 420 60 {}
N 420 60 420 120 {}
N 400 -30 400 0 {}
N 400 0 400 30 {}
N 400 0 450 0 {}
N 450 0 560 0 {}
C {lab_pin.sym} 560 0 0 0 {name=l12 lab=even3}
C {capa.sym} 450 30 0 0 {name=C3 value="\{0.15f*cfac\}" m=1}
N 450 60 450 120 {}

T {about 50 fins of slicer
and demux clock pins} 540 -170 0 0 0.2 0.2 {}
C {pfet.sym} 580 -60 2 1 {name=NP4 model=pmos_lvt l=20n nfin=16}
C {nfet.sym} 580 60 0 0 {name=N4 model=nmos_lvt l=20n nfin=16}
N 560 -60 560 0 {}
N 560 0 560 60 {}
N 600 -120 600 -90 {}
N 600 -60 620 -60 {}
N 620 -60 620 -120 {}
N 600 90 600 120 {}
N 600 60 620 60 {}
N 620 60 620 120 {}
N 600 -30 600 0 {}
N 600 0 600 30 {}
N 600 0 720 0 {}
N 720 0 1200 0 {}

T {first stage, light load
on the 50 ohm source} -60 230 0 0 0.2 0.2 {}
C {pfet.sym} -20 340 2 1 {name=NP5 model=pmos_lvt l=20n nfin=2}
C {nfet.sym} -20 460 0 0 {name=N5 model=nmos_lvt l=20n nfin=2}
N -120 400 -40 400 {}
N -40 340 -40 400 {}
N -40 400 -40 460 {}
N 0 280 0 310 {}
N 0 340 20 340 {}
N 20 340 20 280 {}
N 0 490 0 520 {}
N 0 460 20 460 {}
N 20 460 20 520 {}
N 0 370 0 400 {}
N 0 400 0 430 {}
N 0 400 50 400 {}
N 50 400 160 400 {}
C {capa.sym} 50 430 0 0 {name=C4 value="\{0.15f*cfac\}" m=1}
N 50 460 50 520 {}

T {fanout of 2} 140 250 0 0 0.2 0.2 {}
C {pfet.sym} 180 340 2 1 {name=NP6 model=pmos_lvt l=20n nfin=4}
C {nfet.sym} 180 460 0 0 {name=N6 model=nmos_lvt l=20n nfin=4}
N 160 340 160 400 {}
N 160 400 160 460 {}
N 200 280 200 310 {}
N 200 340 220 340 {}
N 220 340 220 280 {}
N 200 490 200 520 {}
N 200 460 220 460 {}
N 220 460 220 520 {}
N 200 370 200 400 {}
N 200 400 200 430 {}
N 200 400 250 400 {}
N 250 400 360 400 {}
C {lab_pin.sym} 360 400 0 0 {name=l13 lab=odd2}
C {capa.sym} 250 430 0 0 {name=C5 value="\{0.15f*cfac\}" m=1}
N 250 460 250 520 {}

T {fanout of 2} 340 250 0 0 0.2 0.2 {}
C {pfet.sym} 380 340 2 1 {name=NP7 model=pmos_lvt l=20n nfin=8}
C {nfet.sym} 380 460 0 0 {name=N7 model=nmos_lvt l=20n nfin=8}
N 360 340 360 400 {}
N 360 400 360 460 {}
N 400 280 400 310 {}
N 400 340 420 340 {}
N 420 340 420 280 {}
N 400 490 400 520 {}
N 400 460 420 460 {}
N 420 460 420 520 {}
N 400 370 400 400 {}
N 400 400 400 430 {}
N 400 400 450 400 {}
N 450 400 560 400 {}
C {capa.sym} 450 430 0 0 {name=C6 value="\{0.15f*cfac\}" m=1}
N 450 460 450 520 {}

T {about 50 fins of slicer
and demux clock pins} 540 230 0 0 0.2 0.2 {}
C {pfet.sym} 580 340 2 1 {name=NP8 model=pmos_lvt l=20n nfin=16}
C {nfet.sym} 580 460 0 0 {name=N8 model=nmos_lvt l=20n nfin=16}
N 560 340 560 400 {}
N 560 400 560 460 {}
N 600 280 600 310 {}
N 600 340 620 340 {}
N 620 340 620 280 {}
N 600 490 600 520 {}
N 600 460 620 460 {}
N 620 460 620 520 {}
N 600 370 600 400 {}
N 600 400 600 430 {}
N 600 400 880 400 {}
N 880 400 1200 400 {}

T {weak cross-coupling, one
eighth of the driver} 1100 120 0 0 0.2 0.2 {}
C {pfet.sym} 780 140 2 1 {name=NP9 model=pmos_lvt l=20n nfin=2}
N 800 140 820 140 {}
N 820 140 820 110 {}
N 800 110 820 110 {}
C {lab_pin.sym} 820 110 0 1 {name=l3 lab=vdd}
C {nfet.sym} 780 260 0 0 {name=N9 model=nmos_lvt l=20n nfin=2}
N 800 260 820 260 {}
N 820 260 820 290 {}
N 800 290 820 290 {}
C {lab_pin.sym} 820 290 0 1 {name=l5 lab=vss}
N 760 140 760 200 {}
N 760 200 760 260 {}
N 800 170 800 200 {}
N 800 200 800 230 {}
N 800 200 880 200 {}
N 880 200 960 200 {}
N 880 200 880 400 {}
C {pfet.sym} 980 140 2 1 {name=NP10 model=pmos_lvt l=20n nfin=2}
N 1000 140 1020 140 {}
N 1020 140 1020 110 {}
N 1000 110 1020 110 {}
C {lab_pin.sym} 1020 110 0 1 {name=l7 lab=vdd}
C {nfet.sym} 980 260 0 0 {name=N10 model=nmos_lvt l=20n nfin=2}
N 1000 260 1020 260 {}
N 1020 260 1020 290 {}
N 1000 290 1020 290 {}
C {lab_pin.sym} 1020 290 0 1 {name=l9 lab=vss}
N 960 140 960 200 {}
N 960 200 960 260 {}
N 1000 170 1000 200 {}
N 1000 200 1000 230 {}
N 1000 200 1080 200 {}
N 1080 200 1080 60 {}
N 1080 60 720 60 {}
N 720 0 720 60 {}
N 720 60 720 200 {}
N 720 200 760 200 {}
