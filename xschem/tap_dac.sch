v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -900 0 0 {name=p1 lab=d_p}
C {ipin.sym} -600 -860 0 0 {name=p2 lab=d_n}
C {ipin.sym} -600 -820 0 0 {name=p3 lab=c0}
C {ipin.sym} -600 -780 0 0 {name=p4 lab=c1}
C {ipin.sym} -600 -740 0 0 {name=p5 lab=c2}
C {ipin.sym} -600 -700 0 0 {name=p6 lab=c3}
C {ipin.sym} -600 -660 0 0 {name=p7 lab=c4}
C {ipin.sym} -600 -620 0 0 {name=p8 lab=c5}
C {ipin.sym} -600 -580 0 0 {name=p9 lab=sgn}
C {opin.sym} -600 -540 0 0 {name=p10 lab=out_p}
C {opin.sym} -600 -500 0 0 {name=p11 lab=out_n}
C {ipin.sym} -600 -460 0 0 {name=p12 lab=vb}
C {iopin.sym} -600 -420 0 0 {name=p13 lab=vdd}
C {iopin.sym} -600 -380 0 0 {name=p14 lab=vss}
T {Each bit steers through its own pairs, so its tail sits at one voltage whatever the code.} -20 -960 0 0 0.25 0.25 {}
T {The pairs come to 38 fins a side, so d_p and d_n carry 76 gate fins and out_p and out_n 96 drain fins.} -20 -920 0 0 0.25 0.25 {}
T {bit 0: 1-fin pairs, 1 fin a side of split} -20 -790 0 0 0.2 0.2 {}
C {nfet.sym} 0 -700 0 0 {name=N97 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 -730 0 1 {name=l449 lab=out_p}
C {lab_pin.sym} -20 -700 0 0 {name=l450 lab=vdd}
C {lab_pin.sym} 20 -670 0 1 {name=l451 lab=tail_off0}
C {lab_pin.sym} 20 -700 0 1 {name=l452 lab=vss}
C {nfet.sym} 200 -700 0 0 {name=N98 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 220 -730 0 1 {name=l453 lab=out_n}
C {lab_pin.sym} 180 -700 0 0 {name=l454 lab=vdd}
C {lab_pin.sym} 220 -670 0 1 {name=l455 lab=tail_off0}
C {lab_pin.sym} 220 -700 0 1 {name=l456 lab=vss}
T {a fin is the least, so the split runs at half density} -20 -490 0 0 0.2 0.2 {}
C {nfet.sym} 0 -400 0 0 {name=N95 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 -430 0 1 {name=l457 lab=out_n}
C {lab_pin.sym} -20 -400 0 0 {name=l458 lab=d_p}
C {lab_pin.sym} 20 -370 0 1 {name=l459 lab=tail_b0}
C {lab_pin.sym} 20 -400 0 1 {name=l460 lab=vss}
C {nfet.sym} 200 -400 0 0 {name=N96 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 220 -430 0 1 {name=l461 lab=out_p}
C {lab_pin.sym} 180 -400 0 0 {name=l462 lab=d_n}
C {lab_pin.sym} 220 -370 0 1 {name=l463 lab=tail_b0}
C {lab_pin.sym} 220 -400 0 1 {name=l464 lab=vss}
C {nfet.sym} 0 -100 0 0 {name=N93 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 -130 0 1 {name=l465 lab=out_p}
C {lab_pin.sym} -20 -100 0 0 {name=l466 lab=d_p}
C {lab_pin.sym} 20 -70 0 1 {name=l467 lab=tail_a0}
C {lab_pin.sym} 20 -100 0 1 {name=l468 lab=vss}
C {nfet.sym} 200 -100 0 0 {name=N94 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 220 -130 0 1 {name=l469 lab=out_n}
C {lab_pin.sym} 180 -100 0 0 {name=l470 lab=d_n}
C {lab_pin.sym} 220 -70 0 1 {name=l471 lab=tail_a0}
C {lab_pin.sym} 220 -100 0 1 {name=l472 lab=vss}
T {bit 1: as bit 0, at 2 units a fin} 580 -790 0 0 0.2 0.2 {}
C {nfet.sym} 600 -700 0 0 {name=N103 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 620 -730 0 1 {name=l473 lab=out_p}
C {lab_pin.sym} 580 -700 0 0 {name=l474 lab=vdd}
C {lab_pin.sym} 620 -670 0 1 {name=l475 lab=tail_off1}
C {lab_pin.sym} 620 -700 0 1 {name=l476 lab=vss}
C {nfet.sym} 800 -700 0 0 {name=N104 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 820 -730 0 1 {name=l477 lab=out_n}
C {lab_pin.sym} 780 -700 0 0 {name=l478 lab=vdd}
C {lab_pin.sym} 820 -670 0 1 {name=l479 lab=tail_off1}
C {lab_pin.sym} 820 -700 0 1 {name=l480 lab=vss}
T {a 2-fin pair here cost the h1 loop 0.2 ps at ss_hot} 580 -490 0 0 0.2 0.2 {}
C {nfet.sym} 600 -400 0 0 {name=N101 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 620 -430 0 1 {name=l481 lab=out_n}
C {lab_pin.sym} 580 -400 0 0 {name=l482 lab=d_p}
C {lab_pin.sym} 620 -370 0 1 {name=l483 lab=tail_b1}
C {lab_pin.sym} 620 -400 0 1 {name=l484 lab=vss}
C {nfet.sym} 800 -400 0 0 {name=N102 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 820 -430 0 1 {name=l485 lab=out_p}
C {lab_pin.sym} 780 -400 0 0 {name=l486 lab=d_n}
C {lab_pin.sym} 820 -370 0 1 {name=l487 lab=tail_b1}
C {lab_pin.sym} 820 -400 0 1 {name=l488 lab=vss}
C {nfet.sym} 600 -100 0 0 {name=N99 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 620 -130 0 1 {name=l489 lab=out_p}
C {lab_pin.sym} 580 -100 0 0 {name=l490 lab=d_p}
C {lab_pin.sym} 620 -70 0 1 {name=l491 lab=tail_a1}
C {lab_pin.sym} 620 -100 0 1 {name=l492 lab=vss}
C {nfet.sym} 800 -100 0 0 {name=N100 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 820 -130 0 1 {name=l493 lab=out_n}
C {lab_pin.sym} 780 -100 0 0 {name=l494 lab=d_n}
C {lab_pin.sym} 820 -70 0 1 {name=l495 lab=tail_a1}
C {lab_pin.sym} 820 -100 0 1 {name=l496 lab=vss}
T {bit 2: split 1 fin a side, 2 units a fin} 1180 -790 0 0 0.2 0.2 {}
C {nfet.sym} 1200 -700 0 0 {name=N109 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1220 -730 0 1 {name=l497 lab=out_p}
C {lab_pin.sym} 1180 -700 0 0 {name=l498 lab=vdd}
C {lab_pin.sym} 1220 -670 0 1 {name=l499 lab=tail_off2}
C {lab_pin.sym} 1220 -700 0 1 {name=l500 lab=vss}
C {nfet.sym} 1400 -700 0 0 {name=N110 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1420 -730 0 1 {name=l501 lab=out_n}
C {lab_pin.sym} 1380 -700 0 0 {name=l502 lab=vdd}
C {lab_pin.sym} 1420 -670 0 1 {name=l503 lab=tail_off2}
C {lab_pin.sym} 1420 -700 0 1 {name=l504 lab=vss}
T {2-fin pairs, the same density as the split} 1180 -490 0 0 0.2 0.2 {}
C {nfet.sym} 1200 -400 0 0 {name=N107 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1220 -430 0 1 {name=l505 lab=out_n}
C {lab_pin.sym} 1180 -400 0 0 {name=l506 lab=d_p}
C {lab_pin.sym} 1220 -370 0 1 {name=l507 lab=tail_b2}
C {lab_pin.sym} 1220 -400 0 1 {name=l508 lab=vss}
C {nfet.sym} 1400 -400 0 0 {name=N108 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1420 -430 0 1 {name=l509 lab=out_p}
C {lab_pin.sym} 1380 -400 0 0 {name=l510 lab=d_n}
C {lab_pin.sym} 1420 -370 0 1 {name=l511 lab=tail_b2}
C {lab_pin.sym} 1420 -400 0 1 {name=l512 lab=vss}
C {nfet.sym} 1200 -100 0 0 {name=N105 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1220 -130 0 1 {name=l513 lab=out_p}
C {lab_pin.sym} 1180 -100 0 0 {name=l514 lab=d_p}
C {lab_pin.sym} 1220 -70 0 1 {name=l515 lab=tail_a2}
C {lab_pin.sym} 1220 -100 0 1 {name=l516 lab=vss}
C {nfet.sym} 1400 -100 0 0 {name=N106 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1420 -130 0 1 {name=l517 lab=out_n}
C {lab_pin.sym} 1380 -100 0 0 {name=l518 lab=d_n}
C {lab_pin.sym} 1420 -70 0 1 {name=l519 lab=tail_a2}
C {lab_pin.sym} 1420 -100 0 1 {name=l520 lab=vss}
T {bit 3: split 2 fins a side} 1780 -790 0 0 0.2 0.2 {}
C {nfet.sym} 1800 -700 0 0 {name=N115 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1820 -730 0 1 {name=l521 lab=out_p}
C {lab_pin.sym} 1780 -700 0 0 {name=l522 lab=vdd}
C {lab_pin.sym} 1820 -670 0 1 {name=l523 lab=tail_off3}
C {lab_pin.sym} 1820 -700 0 1 {name=l524 lab=vss}
C {nfet.sym} 2000 -700 0 0 {name=N116 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 2020 -730 0 1 {name=l525 lab=out_n}
C {lab_pin.sym} 1980 -700 0 0 {name=l526 lab=vdd}
C {lab_pin.sym} 2020 -670 0 1 {name=l527 lab=tail_off3}
C {lab_pin.sym} 2020 -700 0 1 {name=l528 lab=vss}
T {4-fin pairs, 2 units a fin: 5 fins has no even split} 1780 -490 0 0 0.2 0.2 {}
C {nfet.sym} 1800 -400 0 0 {name=N113 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 1820 -430 0 1 {name=l529 lab=out_n}
C {lab_pin.sym} 1780 -400 0 0 {name=l530 lab=d_p}
C {lab_pin.sym} 1820 -370 0 1 {name=l531 lab=tail_b3}
C {lab_pin.sym} 1820 -400 0 1 {name=l532 lab=vss}
C {nfet.sym} 2000 -400 0 0 {name=N114 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 2020 -430 0 1 {name=l533 lab=out_p}
C {lab_pin.sym} 1980 -400 0 0 {name=l534 lab=d_n}
C {lab_pin.sym} 2020 -370 0 1 {name=l535 lab=tail_b3}
C {lab_pin.sym} 2020 -400 0 1 {name=l536 lab=vss}
C {nfet.sym} 1800 -100 0 0 {name=N111 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 1820 -130 0 1 {name=l537 lab=out_p}
C {lab_pin.sym} 1780 -100 0 0 {name=l538 lab=d_p}
C {lab_pin.sym} 1820 -70 0 1 {name=l539 lab=tail_a3}
C {lab_pin.sym} 1820 -100 0 1 {name=l540 lab=vss}
C {nfet.sym} 2000 -100 0 0 {name=N112 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 2020 -130 0 1 {name=l541 lab=out_n}
C {lab_pin.sym} 1980 -100 0 0 {name=l542 lab=d_n}
C {lab_pin.sym} 2020 -70 0 1 {name=l543 lab=tail_a3}
C {lab_pin.sym} 2020 -100 0 1 {name=l544 lab=vss}
T {bit 4: split 5 fins a side} 2380 -790 0 0 0.2 0.2 {}
C {nfet.sym} 2400 -700 0 0 {name=N121 model=nmos_lvt l=20n nfin=5}
C {lab_pin.sym} 2420 -730 0 1 {name=l545 lab=out_p}
C {lab_pin.sym} 2380 -700 0 0 {name=l546 lab=vdd}
C {lab_pin.sym} 2420 -670 0 1 {name=l547 lab=tail_off4}
C {lab_pin.sym} 2420 -700 0 1 {name=l548 lab=vss}
C {nfet.sym} 2600 -700 0 0 {name=N122 model=nmos_lvt l=20n nfin=5}
C {lab_pin.sym} 2620 -730 0 1 {name=l549 lab=out_n}
C {lab_pin.sym} 2580 -700 0 0 {name=l550 lab=vdd}
C {lab_pin.sym} 2620 -670 0 1 {name=l551 lab=tail_off4}
C {lab_pin.sym} 2620 -700 0 1 {name=l552 lab=vss}
T {10-fin pairs, 1.6 units a fin as in the replica} 2380 -490 0 0 0.2 0.2 {}
C {nfet.sym} 2400 -400 0 0 {name=N119 model=nmos_lvt l=20n nfin=10}
C {lab_pin.sym} 2420 -430 0 1 {name=l553 lab=out_n}
C {lab_pin.sym} 2380 -400 0 0 {name=l554 lab=d_p}
C {lab_pin.sym} 2420 -370 0 1 {name=l555 lab=tail_b4}
C {lab_pin.sym} 2420 -400 0 1 {name=l556 lab=vss}
C {nfet.sym} 2600 -400 0 0 {name=N120 model=nmos_lvt l=20n nfin=10}
C {lab_pin.sym} 2620 -430 0 1 {name=l557 lab=out_p}
C {lab_pin.sym} 2580 -400 0 0 {name=l558 lab=d_n}
C {lab_pin.sym} 2620 -370 0 1 {name=l559 lab=tail_b4}
C {lab_pin.sym} 2620 -400 0 1 {name=l560 lab=vss}
C {nfet.sym} 2400 -100 0 0 {name=N117 model=nmos_lvt l=20n nfin=10}
C {lab_pin.sym} 2420 -130 0 1 {name=l561 lab=out_p}
C {lab_pin.sym} 2380 -100 0 0 {name=l562 lab=d_p}
C {lab_pin.sym} 2420 -70 0 1 {name=l563 lab=tail_a4}
C {lab_pin.sym} 2420 -100 0 1 {name=l564 lab=vss}
C {nfet.sym} 2600 -100 0 0 {name=N118 model=nmos_lvt l=20n nfin=10}
C {lab_pin.sym} 2620 -130 0 1 {name=l565 lab=out_n}
C {lab_pin.sym} 2580 -100 0 0 {name=l566 lab=d_n}
C {lab_pin.sym} 2620 -70 0 1 {name=l567 lab=tail_a4}
C {lab_pin.sym} 2620 -100 0 1 {name=l568 lab=vss}
T {split: gates at vdd, half a pair device a side,
so an idle bit runs at the density of a steered one} 2980 -820 0 0 0.2 0.2 {}
C {nfet.sym} 3000 -700 0 0 {name=N5 model=nmos_lvt l=20n nfin=10}
C {lab_pin.sym} 3020 -730 0 1 {name=l17 lab=out_p}
C {lab_pin.sym} 2980 -700 0 0 {name=l18 lab=vdd}
C {lab_pin.sym} 3020 -670 0 1 {name=l19 lab=tail_off5}
C {lab_pin.sym} 3020 -700 0 1 {name=l20 lab=vss}
C {nfet.sym} 3200 -700 0 0 {name=N6 model=nmos_lvt l=20n nfin=10}
C {lab_pin.sym} 3220 -730 0 1 {name=l21 lab=out_n}
C {lab_pin.sym} 3180 -700 0 0 {name=l22 lab=vdd}
C {lab_pin.sym} 3220 -670 0 1 {name=l23 lab=tail_off5}
C {lab_pin.sym} 3220 -700 0 1 {name=l24 lab=vss}
T {pair B: crossed for a negative tap, as pair A} 2980 -490 0 0 0.2 0.2 {}
C {nfet.sym} 3000 -400 0 0 {name=N3 model=nmos_lvt l=20n nfin=20}
C {lab_pin.sym} 3020 -430 0 1 {name=l9 lab=out_n}
C {lab_pin.sym} 2980 -400 0 0 {name=l10 lab=d_p}
C {lab_pin.sym} 3020 -370 0 1 {name=l11 lab=tail_b5}
C {lab_pin.sym} 3020 -400 0 1 {name=l12 lab=vss}
C {nfet.sym} 3200 -400 0 0 {name=N4 model=nmos_lvt l=20n nfin=20}
C {lab_pin.sym} 3220 -430 0 1 {name=l13 lab=out_p}
C {lab_pin.sym} 3180 -400 0 0 {name=l14 lab=d_n}
C {lab_pin.sym} 3220 -370 0 1 {name=l15 lab=tail_b5}
C {lab_pin.sym} 3220 -400 0 1 {name=l16 lab=vss}
T {pair A: 20 fins, 1.6 units a fin as in the replica} 2980 -190 0 0 0.2 0.2 {}
C {nfet.sym} 3000 -100 0 0 {name=N1 model=nmos_lvt l=20n nfin=20}
C {lab_pin.sym} 3020 -130 0 1 {name=l1 lab=out_p}
C {lab_pin.sym} 2980 -100 0 0 {name=l2 lab=d_p}
C {lab_pin.sym} 3020 -70 0 1 {name=l3 lab=tail_a5}
C {lab_pin.sym} 3020 -100 0 1 {name=l4 lab=vss}
C {nfet.sym} 3200 -100 0 0 {name=N2 model=nmos_lvt l=20n nfin=20}
C {lab_pin.sym} 3220 -130 0 1 {name=l5 lab=out_n}
C {lab_pin.sym} 3180 -100 0 0 {name=l6 lab=d_n}
C {lab_pin.sym} 3220 -70 0 1 {name=l7 lab=tail_a5}
C {lab_pin.sym} 3220 -100 0 1 {name=l8 lab=vss}
C {pfet.sym} 3800 -600 0 0 {name=N7 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 3820 -630 0 1 {name=l25 lab=sgn_b}
C {lab_pin.sym} 3780 -600 0 0 {name=l26 lab=sgn}
C {lab_pin.sym} 3820 -570 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 3820 -600 0 1 {name=l28 lab=vdd}
T {static decode: one fin} 3870 -640 0 0 0.2 0.2 {}
C {nfet.sym} 3800 -300 0 0 {name=N8 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 3820 -330 0 1 {name=l29 lab=sgn_b}
C {lab_pin.sym} 3780 -300 0 0 {name=l30 lab=sgn}
C {lab_pin.sym} 3820 -270 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 3820 -300 0 1 {name=l32 lab=vss}
C {nfet.sym} 0 600 0 0 {name=NS0 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 570 0 1 {name=l33 lab=src0}
C {lab_pin.sym} -20 600 0 0 {name=l34 lab=vb}
C {lab_pin.sym} 20 630 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 20 600 0 1 {name=l36 lab=vss}
T {unit source: 1 fin is I_u/4} 70 560 0 0 0.2 0.2 {}
C {nfet.sym} 0 300 0 0 {name=N10 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 270 0 1 {name=l37 lab=tail_a0}
C {lab_pin.sym} -20 300 0 0 {name=l38 lab=on_a0}
C {lab_pin.sym} 20 330 0 1 {name=l39 lab=src0}
C {lab_pin.sym} 20 300 0 1 {name=l40 lab=vss}
T {switches: twice their source, for a small drop} 70 260 0 0 0.2 0.2 {}
C {nfet.sym} 200 300 0 0 {name=N11 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 220 270 0 1 {name=l41 lab=tail_b0}
C {lab_pin.sym} 180 300 0 0 {name=l42 lab=on_b0}
C {lab_pin.sym} 220 330 0 1 {name=l43 lab=src0}
C {lab_pin.sym} 220 300 0 1 {name=l44 lab=vss}
C {nfet.sym} 400 300 0 0 {name=N12 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 420 270 0 1 {name=l45 lab=tail_off0}
C {lab_pin.sym} 380 300 0 0 {name=l46 lab=off0}
C {lab_pin.sym} 420 330 0 1 {name=l47 lab=src0}
C {lab_pin.sym} 420 300 0 1 {name=l48 lab=vss}
C {pfet.sym} 0 1000 0 0 {name=N13 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 970 0 1 {name=l49 lab=off0}
C {lab_pin.sym} -20 1000 0 0 {name=l50 lab=c0}
C {lab_pin.sym} 20 1030 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 20 1000 0 1 {name=l52 lab=vdd}
C {nfet.sym} 0 1300 0 0 {name=N14 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 1270 0 1 {name=l53 lab=off0}
C {lab_pin.sym} -20 1300 0 0 {name=l54 lab=c0}
C {lab_pin.sym} 20 1330 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 20 1300 0 1 {name=l56 lab=vss}
C {pfet.sym} 200 1000 0 0 {name=N15 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 220 970 0 1 {name=l57 lab=xa0}
C {lab_pin.sym} 180 1000 0 0 {name=l58 lab=off0}
C {lab_pin.sym} 220 1030 0 1 {name=l59 lab=vdd}
C {lab_pin.sym} 220 1000 0 1 {name=l60 lab=vdd}
C {pfet.sym} 200 1150 0 0 {name=N16 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 220 1120 0 1 {name=l61 lab=on_a0}
C {lab_pin.sym} 180 1150 0 0 {name=l62 lab=sgn}
C {lab_pin.sym} 220 1180 0 1 {name=l63 lab=xa0}
C {lab_pin.sym} 220 1150 0 1 {name=l64 lab=vdd}
C {nfet.sym} 200 1300 0 0 {name=N17 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 220 1270 0 1 {name=l65 lab=on_a0}
C {lab_pin.sym} 180 1300 0 0 {name=l66 lab=off0}
C {lab_pin.sym} 220 1330 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 220 1300 0 1 {name=l68 lab=vss}
C {nfet.sym} 200 1450 0 0 {name=N18 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 220 1420 0 1 {name=l69 lab=on_a0}
C {lab_pin.sym} 180 1450 0 0 {name=l70 lab=sgn}
C {lab_pin.sym} 220 1480 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 220 1450 0 1 {name=l72 lab=vss}
C {pfet.sym} 400 1000 0 0 {name=N19 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 420 970 0 1 {name=l73 lab=xb0}
C {lab_pin.sym} 380 1000 0 0 {name=l74 lab=off0}
C {lab_pin.sym} 420 1030 0 1 {name=l75 lab=vdd}
C {lab_pin.sym} 420 1000 0 1 {name=l76 lab=vdd}
C {pfet.sym} 400 1150 0 0 {name=N20 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 420 1120 0 1 {name=l77 lab=on_b0}
C {lab_pin.sym} 380 1150 0 0 {name=l78 lab=sgn_b}
C {lab_pin.sym} 420 1180 0 1 {name=l79 lab=xb0}
C {lab_pin.sym} 420 1150 0 1 {name=l80 lab=vdd}
C {nfet.sym} 400 1300 0 0 {name=N21 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 420 1270 0 1 {name=l81 lab=on_b0}
C {lab_pin.sym} 380 1300 0 0 {name=l82 lab=off0}
C {lab_pin.sym} 420 1330 0 1 {name=l83 lab=vss}
C {lab_pin.sym} 420 1300 0 1 {name=l84 lab=vss}
C {nfet.sym} 400 1450 0 0 {name=N22 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 420 1420 0 1 {name=l85 lab=on_b0}
C {lab_pin.sym} 380 1450 0 0 {name=l86 lab=sgn_b}
C {lab_pin.sym} 420 1480 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 420 1450 0 1 {name=l88 lab=vss}
C {nfet.sym} 600 600 0 0 {name=NS1 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 620 570 0 1 {name=l89 lab=src1}
C {lab_pin.sym} 580 600 0 0 {name=l90 lab=vb}
C {lab_pin.sym} 620 630 0 1 {name=l91 lab=vss}
C {lab_pin.sym} 620 600 0 1 {name=l92 lab=vss}
T {bit 1: 2 units} 670 560 0 0 0.2 0.2 {}
C {nfet.sym} 600 300 0 0 {name=N24 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 620 270 0 1 {name=l93 lab=tail_a1}
C {lab_pin.sym} 580 300 0 0 {name=l94 lab=on_a1}
C {lab_pin.sym} 620 330 0 1 {name=l95 lab=src1}
C {lab_pin.sym} 620 300 0 1 {name=l96 lab=vss}
C {nfet.sym} 800 300 0 0 {name=N25 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 820 270 0 1 {name=l97 lab=tail_b1}
C {lab_pin.sym} 780 300 0 0 {name=l98 lab=on_b1}
C {lab_pin.sym} 820 330 0 1 {name=l99 lab=src1}
C {lab_pin.sym} 820 300 0 1 {name=l100 lab=vss}
C {nfet.sym} 1000 300 0 0 {name=N26 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 1020 270 0 1 {name=l101 lab=tail_off1}
C {lab_pin.sym} 980 300 0 0 {name=l102 lab=off1}
C {lab_pin.sym} 1020 330 0 1 {name=l103 lab=src1}
C {lab_pin.sym} 1020 300 0 1 {name=l104 lab=vss}
C {pfet.sym} 600 1000 0 0 {name=N27 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 620 970 0 1 {name=l105 lab=off1}
C {lab_pin.sym} 580 1000 0 0 {name=l106 lab=c1}
C {lab_pin.sym} 620 1030 0 1 {name=l107 lab=vdd}
C {lab_pin.sym} 620 1000 0 1 {name=l108 lab=vdd}
C {nfet.sym} 600 1300 0 0 {name=N28 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 620 1270 0 1 {name=l109 lab=off1}
C {lab_pin.sym} 580 1300 0 0 {name=l110 lab=c1}
C {lab_pin.sym} 620 1330 0 1 {name=l111 lab=vss}
C {lab_pin.sym} 620 1300 0 1 {name=l112 lab=vss}
C {pfet.sym} 800 1000 0 0 {name=N29 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 820 970 0 1 {name=l113 lab=xa1}
C {lab_pin.sym} 780 1000 0 0 {name=l114 lab=off1}
C {lab_pin.sym} 820 1030 0 1 {name=l115 lab=vdd}
C {lab_pin.sym} 820 1000 0 1 {name=l116 lab=vdd}
C {pfet.sym} 800 1150 0 0 {name=N30 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 820 1120 0 1 {name=l117 lab=on_a1}
C {lab_pin.sym} 780 1150 0 0 {name=l118 lab=sgn}
C {lab_pin.sym} 820 1180 0 1 {name=l119 lab=xa1}
C {lab_pin.sym} 820 1150 0 1 {name=l120 lab=vdd}
C {nfet.sym} 800 1300 0 0 {name=N31 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 820 1270 0 1 {name=l121 lab=on_a1}
C {lab_pin.sym} 780 1300 0 0 {name=l122 lab=off1}
C {lab_pin.sym} 820 1330 0 1 {name=l123 lab=vss}
C {lab_pin.sym} 820 1300 0 1 {name=l124 lab=vss}
C {nfet.sym} 800 1450 0 0 {name=N32 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 820 1420 0 1 {name=l125 lab=on_a1}
C {lab_pin.sym} 780 1450 0 0 {name=l126 lab=sgn}
C {lab_pin.sym} 820 1480 0 1 {name=l127 lab=vss}
C {lab_pin.sym} 820 1450 0 1 {name=l128 lab=vss}
C {pfet.sym} 1000 1000 0 0 {name=N33 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1020 970 0 1 {name=l129 lab=xb1}
C {lab_pin.sym} 980 1000 0 0 {name=l130 lab=off1}
C {lab_pin.sym} 1020 1030 0 1 {name=l131 lab=vdd}
C {lab_pin.sym} 1020 1000 0 1 {name=l132 lab=vdd}
C {pfet.sym} 1000 1150 0 0 {name=N34 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1020 1120 0 1 {name=l133 lab=on_b1}
C {lab_pin.sym} 980 1150 0 0 {name=l134 lab=sgn_b}
C {lab_pin.sym} 1020 1180 0 1 {name=l135 lab=xb1}
C {lab_pin.sym} 1020 1150 0 1 {name=l136 lab=vdd}
C {nfet.sym} 1000 1300 0 0 {name=N35 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1020 1270 0 1 {name=l137 lab=on_b1}
C {lab_pin.sym} 980 1300 0 0 {name=l138 lab=off1}
C {lab_pin.sym} 1020 1330 0 1 {name=l139 lab=vss}
C {lab_pin.sym} 1020 1300 0 1 {name=l140 lab=vss}
C {nfet.sym} 1000 1450 0 0 {name=N36 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1020 1420 0 1 {name=l141 lab=on_b1}
C {lab_pin.sym} 980 1450 0 0 {name=l142 lab=sgn_b}
C {lab_pin.sym} 1020 1480 0 1 {name=l143 lab=vss}
C {lab_pin.sym} 1020 1450 0 1 {name=l144 lab=vss}
C {nfet.sym} 1200 600 0 0 {name=NS2 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 1220 570 0 1 {name=l145 lab=src2}
C {lab_pin.sym} 1180 600 0 0 {name=l146 lab=vb}
C {lab_pin.sym} 1220 630 0 1 {name=l147 lab=vss}
C {lab_pin.sym} 1220 600 0 1 {name=l148 lab=vss}
T {bit 2: 4 units} 1270 560 0 0 0.2 0.2 {}
C {nfet.sym} 1200 300 0 0 {name=N38 model=nmos_lvt l=20n nfin=8}
C {lab_pin.sym} 1220 270 0 1 {name=l149 lab=tail_a2}
C {lab_pin.sym} 1180 300 0 0 {name=l150 lab=on_a2}
C {lab_pin.sym} 1220 330 0 1 {name=l151 lab=src2}
C {lab_pin.sym} 1220 300 0 1 {name=l152 lab=vss}
C {nfet.sym} 1400 300 0 0 {name=N39 model=nmos_lvt l=20n nfin=8}
C {lab_pin.sym} 1420 270 0 1 {name=l153 lab=tail_b2}
C {lab_pin.sym} 1380 300 0 0 {name=l154 lab=on_b2}
C {lab_pin.sym} 1420 330 0 1 {name=l155 lab=src2}
C {lab_pin.sym} 1420 300 0 1 {name=l156 lab=vss}
C {nfet.sym} 1600 300 0 0 {name=N40 model=nmos_lvt l=20n nfin=8}
C {lab_pin.sym} 1620 270 0 1 {name=l157 lab=tail_off2}
C {lab_pin.sym} 1580 300 0 0 {name=l158 lab=off2}
C {lab_pin.sym} 1620 330 0 1 {name=l159 lab=src2}
C {lab_pin.sym} 1620 300 0 1 {name=l160 lab=vss}
C {pfet.sym} 1200 1000 0 0 {name=N41 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1220 970 0 1 {name=l161 lab=off2}
C {lab_pin.sym} 1180 1000 0 0 {name=l162 lab=c2}
C {lab_pin.sym} 1220 1030 0 1 {name=l163 lab=vdd}
C {lab_pin.sym} 1220 1000 0 1 {name=l164 lab=vdd}
C {nfet.sym} 1200 1300 0 0 {name=N42 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1220 1270 0 1 {name=l165 lab=off2}
C {lab_pin.sym} 1180 1300 0 0 {name=l166 lab=c2}
C {lab_pin.sym} 1220 1330 0 1 {name=l167 lab=vss}
C {lab_pin.sym} 1220 1300 0 1 {name=l168 lab=vss}
C {pfet.sym} 1400 1000 0 0 {name=N43 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1420 970 0 1 {name=l169 lab=xa2}
C {lab_pin.sym} 1380 1000 0 0 {name=l170 lab=off2}
C {lab_pin.sym} 1420 1030 0 1 {name=l171 lab=vdd}
C {lab_pin.sym} 1420 1000 0 1 {name=l172 lab=vdd}
C {pfet.sym} 1400 1150 0 0 {name=N44 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1420 1120 0 1 {name=l173 lab=on_a2}
C {lab_pin.sym} 1380 1150 0 0 {name=l174 lab=sgn}
C {lab_pin.sym} 1420 1180 0 1 {name=l175 lab=xa2}
C {lab_pin.sym} 1420 1150 0 1 {name=l176 lab=vdd}
C {nfet.sym} 1400 1300 0 0 {name=N45 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1420 1270 0 1 {name=l177 lab=on_a2}
C {lab_pin.sym} 1380 1300 0 0 {name=l178 lab=off2}
C {lab_pin.sym} 1420 1330 0 1 {name=l179 lab=vss}
C {lab_pin.sym} 1420 1300 0 1 {name=l180 lab=vss}
C {nfet.sym} 1400 1450 0 0 {name=N46 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1420 1420 0 1 {name=l181 lab=on_a2}
C {lab_pin.sym} 1380 1450 0 0 {name=l182 lab=sgn}
C {lab_pin.sym} 1420 1480 0 1 {name=l183 lab=vss}
C {lab_pin.sym} 1420 1450 0 1 {name=l184 lab=vss}
C {pfet.sym} 1600 1000 0 0 {name=N47 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1620 970 0 1 {name=l185 lab=xb2}
C {lab_pin.sym} 1580 1000 0 0 {name=l186 lab=off2}
C {lab_pin.sym} 1620 1030 0 1 {name=l187 lab=vdd}
C {lab_pin.sym} 1620 1000 0 1 {name=l188 lab=vdd}
C {pfet.sym} 1600 1150 0 0 {name=N48 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1620 1120 0 1 {name=l189 lab=on_b2}
C {lab_pin.sym} 1580 1150 0 0 {name=l190 lab=sgn_b}
C {lab_pin.sym} 1620 1180 0 1 {name=l191 lab=xb2}
C {lab_pin.sym} 1620 1150 0 1 {name=l192 lab=vdd}
C {nfet.sym} 1600 1300 0 0 {name=N49 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1620 1270 0 1 {name=l193 lab=on_b2}
C {lab_pin.sym} 1580 1300 0 0 {name=l194 lab=off2}
C {lab_pin.sym} 1620 1330 0 1 {name=l195 lab=vss}
C {lab_pin.sym} 1620 1300 0 1 {name=l196 lab=vss}
C {nfet.sym} 1600 1450 0 0 {name=N50 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1620 1420 0 1 {name=l197 lab=on_b2}
C {lab_pin.sym} 1580 1450 0 0 {name=l198 lab=sgn_b}
C {lab_pin.sym} 1620 1480 0 1 {name=l199 lab=vss}
C {lab_pin.sym} 1620 1450 0 1 {name=l200 lab=vss}
C {nfet.sym} 1800 600 0 0 {name=NS3 model=nmos_lvt l=20n nfin=8}
C {lab_pin.sym} 1820 570 0 1 {name=l201 lab=src3}
C {lab_pin.sym} 1780 600 0 0 {name=l202 lab=vb}
C {lab_pin.sym} 1820 630 0 1 {name=l203 lab=vss}
C {lab_pin.sym} 1820 600 0 1 {name=l204 lab=vss}
T {bit 3: 8 units} 1870 560 0 0 0.2 0.2 {}
C {nfet.sym} 1800 300 0 0 {name=N52 model=nmos_lvt l=20n nfin=16}
C {lab_pin.sym} 1820 270 0 1 {name=l205 lab=tail_a3}
C {lab_pin.sym} 1780 300 0 0 {name=l206 lab=on_a3}
C {lab_pin.sym} 1820 330 0 1 {name=l207 lab=src3}
C {lab_pin.sym} 1820 300 0 1 {name=l208 lab=vss}
C {nfet.sym} 2000 300 0 0 {name=N53 model=nmos_lvt l=20n nfin=16}
C {lab_pin.sym} 2020 270 0 1 {name=l209 lab=tail_b3}
C {lab_pin.sym} 1980 300 0 0 {name=l210 lab=on_b3}
C {lab_pin.sym} 2020 330 0 1 {name=l211 lab=src3}
C {lab_pin.sym} 2020 300 0 1 {name=l212 lab=vss}
C {nfet.sym} 2200 300 0 0 {name=N54 model=nmos_lvt l=20n nfin=16}
C {lab_pin.sym} 2220 270 0 1 {name=l213 lab=tail_off3}
C {lab_pin.sym} 2180 300 0 0 {name=l214 lab=off3}
C {lab_pin.sym} 2220 330 0 1 {name=l215 lab=src3}
C {lab_pin.sym} 2220 300 0 1 {name=l216 lab=vss}
C {pfet.sym} 1800 1000 0 0 {name=N55 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1820 970 0 1 {name=l217 lab=off3}
C {lab_pin.sym} 1780 1000 0 0 {name=l218 lab=c3}
C {lab_pin.sym} 1820 1030 0 1 {name=l219 lab=vdd}
C {lab_pin.sym} 1820 1000 0 1 {name=l220 lab=vdd}
C {nfet.sym} 1800 1300 0 0 {name=N56 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1820 1270 0 1 {name=l221 lab=off3}
C {lab_pin.sym} 1780 1300 0 0 {name=l222 lab=c3}
C {lab_pin.sym} 1820 1330 0 1 {name=l223 lab=vss}
C {lab_pin.sym} 1820 1300 0 1 {name=l224 lab=vss}
C {pfet.sym} 2000 1000 0 0 {name=N57 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2020 970 0 1 {name=l225 lab=xa3}
C {lab_pin.sym} 1980 1000 0 0 {name=l226 lab=off3}
C {lab_pin.sym} 2020 1030 0 1 {name=l227 lab=vdd}
C {lab_pin.sym} 2020 1000 0 1 {name=l228 lab=vdd}
C {pfet.sym} 2000 1150 0 0 {name=N58 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2020 1120 0 1 {name=l229 lab=on_a3}
C {lab_pin.sym} 1980 1150 0 0 {name=l230 lab=sgn}
C {lab_pin.sym} 2020 1180 0 1 {name=l231 lab=xa3}
C {lab_pin.sym} 2020 1150 0 1 {name=l232 lab=vdd}
C {nfet.sym} 2000 1300 0 0 {name=N59 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2020 1270 0 1 {name=l233 lab=on_a3}
C {lab_pin.sym} 1980 1300 0 0 {name=l234 lab=off3}
C {lab_pin.sym} 2020 1330 0 1 {name=l235 lab=vss}
C {lab_pin.sym} 2020 1300 0 1 {name=l236 lab=vss}
C {nfet.sym} 2000 1450 0 0 {name=N60 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2020 1420 0 1 {name=l237 lab=on_a3}
C {lab_pin.sym} 1980 1450 0 0 {name=l238 lab=sgn}
C {lab_pin.sym} 2020 1480 0 1 {name=l239 lab=vss}
C {lab_pin.sym} 2020 1450 0 1 {name=l240 lab=vss}
C {pfet.sym} 2200 1000 0 0 {name=N61 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2220 970 0 1 {name=l241 lab=xb3}
C {lab_pin.sym} 2180 1000 0 0 {name=l242 lab=off3}
C {lab_pin.sym} 2220 1030 0 1 {name=l243 lab=vdd}
C {lab_pin.sym} 2220 1000 0 1 {name=l244 lab=vdd}
C {pfet.sym} 2200 1150 0 0 {name=N62 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2220 1120 0 1 {name=l245 lab=on_b3}
C {lab_pin.sym} 2180 1150 0 0 {name=l246 lab=sgn_b}
C {lab_pin.sym} 2220 1180 0 1 {name=l247 lab=xb3}
C {lab_pin.sym} 2220 1150 0 1 {name=l248 lab=vdd}
C {nfet.sym} 2200 1300 0 0 {name=N63 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2220 1270 0 1 {name=l249 lab=on_b3}
C {lab_pin.sym} 2180 1300 0 0 {name=l250 lab=off3}
C {lab_pin.sym} 2220 1330 0 1 {name=l251 lab=vss}
C {lab_pin.sym} 2220 1300 0 1 {name=l252 lab=vss}
C {nfet.sym} 2200 1450 0 0 {name=N64 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2220 1420 0 1 {name=l253 lab=on_b3}
C {lab_pin.sym} 2180 1450 0 0 {name=l254 lab=sgn_b}
C {lab_pin.sym} 2220 1480 0 1 {name=l255 lab=vss}
C {lab_pin.sym} 2220 1450 0 1 {name=l256 lab=vss}
C {nfet.sym} 2400 600 0 0 {name=NS4 model=nmos_lvt l=20n nfin=16}
C {lab_pin.sym} 2420 570 0 1 {name=l257 lab=src4}
C {lab_pin.sym} 2380 600 0 0 {name=l258 lab=vb}
C {lab_pin.sym} 2420 630 0 1 {name=l259 lab=vss}
C {lab_pin.sym} 2420 600 0 1 {name=l260 lab=vss}
T {bit 4: 16 units} 2470 560 0 0 0.2 0.2 {}
C {nfet.sym} 2400 300 0 0 {name=N66 model=nmos_lvt l=20n nfin=32}
C {lab_pin.sym} 2420 270 0 1 {name=l261 lab=tail_a4}
C {lab_pin.sym} 2380 300 0 0 {name=l262 lab=on_a4}
C {lab_pin.sym} 2420 330 0 1 {name=l263 lab=src4}
C {lab_pin.sym} 2420 300 0 1 {name=l264 lab=vss}
C {nfet.sym} 2600 300 0 0 {name=N67 model=nmos_lvt l=20n nfin=32}
C {lab_pin.sym} 2620 270 0 1 {name=l265 lab=tail_b4}
C {lab_pin.sym} 2580 300 0 0 {name=l266 lab=on_b4}
C {lab_pin.sym} 2620 330 0 1 {name=l267 lab=src4}
C {lab_pin.sym} 2620 300 0 1 {name=l268 lab=vss}
C {nfet.sym} 2800 300 0 0 {name=N68 model=nmos_lvt l=20n nfin=32}
C {lab_pin.sym} 2820 270 0 1 {name=l269 lab=tail_off4}
C {lab_pin.sym} 2780 300 0 0 {name=l270 lab=off4}
C {lab_pin.sym} 2820 330 0 1 {name=l271 lab=src4}
C {lab_pin.sym} 2820 300 0 1 {name=l272 lab=vss}
C {pfet.sym} 2400 1000 0 0 {name=N69 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2420 970 0 1 {name=l273 lab=off4}
C {lab_pin.sym} 2380 1000 0 0 {name=l274 lab=c4}
C {lab_pin.sym} 2420 1030 0 1 {name=l275 lab=vdd}
C {lab_pin.sym} 2420 1000 0 1 {name=l276 lab=vdd}
C {nfet.sym} 2400 1300 0 0 {name=N70 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2420 1270 0 1 {name=l277 lab=off4}
C {lab_pin.sym} 2380 1300 0 0 {name=l278 lab=c4}
C {lab_pin.sym} 2420 1330 0 1 {name=l279 lab=vss}
C {lab_pin.sym} 2420 1300 0 1 {name=l280 lab=vss}
C {pfet.sym} 2600 1000 0 0 {name=N71 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2620 970 0 1 {name=l281 lab=xa4}
C {lab_pin.sym} 2580 1000 0 0 {name=l282 lab=off4}
C {lab_pin.sym} 2620 1030 0 1 {name=l283 lab=vdd}
C {lab_pin.sym} 2620 1000 0 1 {name=l284 lab=vdd}
C {pfet.sym} 2600 1150 0 0 {name=N72 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2620 1120 0 1 {name=l285 lab=on_a4}
C {lab_pin.sym} 2580 1150 0 0 {name=l286 lab=sgn}
C {lab_pin.sym} 2620 1180 0 1 {name=l287 lab=xa4}
C {lab_pin.sym} 2620 1150 0 1 {name=l288 lab=vdd}
C {nfet.sym} 2600 1300 0 0 {name=N73 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2620 1270 0 1 {name=l289 lab=on_a4}
C {lab_pin.sym} 2580 1300 0 0 {name=l290 lab=off4}
C {lab_pin.sym} 2620 1330 0 1 {name=l291 lab=vss}
C {lab_pin.sym} 2620 1300 0 1 {name=l292 lab=vss}
C {nfet.sym} 2600 1450 0 0 {name=N74 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2620 1420 0 1 {name=l293 lab=on_a4}
C {lab_pin.sym} 2580 1450 0 0 {name=l294 lab=sgn}
C {lab_pin.sym} 2620 1480 0 1 {name=l295 lab=vss}
C {lab_pin.sym} 2620 1450 0 1 {name=l296 lab=vss}
C {pfet.sym} 2800 1000 0 0 {name=N75 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2820 970 0 1 {name=l297 lab=xb4}
C {lab_pin.sym} 2780 1000 0 0 {name=l298 lab=off4}
C {lab_pin.sym} 2820 1030 0 1 {name=l299 lab=vdd}
C {lab_pin.sym} 2820 1000 0 1 {name=l300 lab=vdd}
C {pfet.sym} 2800 1150 0 0 {name=N76 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2820 1120 0 1 {name=l301 lab=on_b4}
C {lab_pin.sym} 2780 1150 0 0 {name=l302 lab=sgn_b}
C {lab_pin.sym} 2820 1180 0 1 {name=l303 lab=xb4}
C {lab_pin.sym} 2820 1150 0 1 {name=l304 lab=vdd}
C {nfet.sym} 2800 1300 0 0 {name=N77 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2820 1270 0 1 {name=l305 lab=on_b4}
C {lab_pin.sym} 2780 1300 0 0 {name=l306 lab=off4}
C {lab_pin.sym} 2820 1330 0 1 {name=l307 lab=vss}
C {lab_pin.sym} 2820 1300 0 1 {name=l308 lab=vss}
C {nfet.sym} 2800 1450 0 0 {name=N78 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2820 1420 0 1 {name=l309 lab=on_b4}
C {lab_pin.sym} 2780 1450 0 0 {name=l310 lab=sgn_b}
C {lab_pin.sym} 2820 1480 0 1 {name=l311 lab=vss}
C {lab_pin.sym} 2820 1450 0 1 {name=l312 lab=vss}
C {nfet.sym} 3000 600 0 0 {name=NS5 model=nmos_lvt l=20n nfin=32}
C {lab_pin.sym} 3020 570 0 1 {name=l313 lab=src5}
C {lab_pin.sym} 2980 600 0 0 {name=l314 lab=vb}
C {lab_pin.sym} 3020 630 0 1 {name=l315 lab=vss}
C {lab_pin.sym} 3020 600 0 1 {name=l316 lab=vss}
T {bit 5: 32 units} 3070 560 0 0 0.2 0.2 {}
C {nfet.sym} 3000 300 0 0 {name=N80 model=nmos_lvt l=20n nfin=64}
C {lab_pin.sym} 3020 270 0 1 {name=l317 lab=tail_a5}
C {lab_pin.sym} 2980 300 0 0 {name=l318 lab=on_a5}
C {lab_pin.sym} 3020 330 0 1 {name=l319 lab=src5}
C {lab_pin.sym} 3020 300 0 1 {name=l320 lab=vss}
C {nfet.sym} 3200 300 0 0 {name=N81 model=nmos_lvt l=20n nfin=64}
C {lab_pin.sym} 3220 270 0 1 {name=l321 lab=tail_b5}
C {lab_pin.sym} 3180 300 0 0 {name=l322 lab=on_b5}
C {lab_pin.sym} 3220 330 0 1 {name=l323 lab=src5}
C {lab_pin.sym} 3220 300 0 1 {name=l324 lab=vss}
C {nfet.sym} 3400 300 0 0 {name=N82 model=nmos_lvt l=20n nfin=64}
C {lab_pin.sym} 3420 270 0 1 {name=l325 lab=tail_off5}
C {lab_pin.sym} 3380 300 0 0 {name=l326 lab=off5}
C {lab_pin.sym} 3420 330 0 1 {name=l327 lab=src5}
C {lab_pin.sym} 3420 300 0 1 {name=l328 lab=vss}
C {pfet.sym} 3000 1000 0 0 {name=N83 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 3020 970 0 1 {name=l329 lab=off5}
C {lab_pin.sym} 2980 1000 0 0 {name=l330 lab=c5}
C {lab_pin.sym} 3020 1030 0 1 {name=l331 lab=vdd}
C {lab_pin.sym} 3020 1000 0 1 {name=l332 lab=vdd}
C {nfet.sym} 3000 1300 0 0 {name=N84 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 3020 1270 0 1 {name=l333 lab=off5}
C {lab_pin.sym} 2980 1300 0 0 {name=l334 lab=c5}
C {lab_pin.sym} 3020 1330 0 1 {name=l335 lab=vss}
C {lab_pin.sym} 3020 1300 0 1 {name=l336 lab=vss}
C {pfet.sym} 3200 1000 0 0 {name=N85 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 3220 970 0 1 {name=l337 lab=xa5}
C {lab_pin.sym} 3180 1000 0 0 {name=l338 lab=off5}
C {lab_pin.sym} 3220 1030 0 1 {name=l339 lab=vdd}
C {lab_pin.sym} 3220 1000 0 1 {name=l340 lab=vdd}
C {pfet.sym} 3200 1150 0 0 {name=N86 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 3220 1120 0 1 {name=l341 lab=on_a5}
C {lab_pin.sym} 3180 1150 0 0 {name=l342 lab=sgn}
C {lab_pin.sym} 3220 1180 0 1 {name=l343 lab=xa5}
C {lab_pin.sym} 3220 1150 0 1 {name=l344 lab=vdd}
C {nfet.sym} 3200 1300 0 0 {name=N87 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 3220 1270 0 1 {name=l345 lab=on_a5}
C {lab_pin.sym} 3180 1300 0 0 {name=l346 lab=off5}
C {lab_pin.sym} 3220 1330 0 1 {name=l347 lab=vss}
C {lab_pin.sym} 3220 1300 0 1 {name=l348 lab=vss}
C {nfet.sym} 3200 1450 0 0 {name=N88 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 3220 1420 0 1 {name=l349 lab=on_a5}
C {lab_pin.sym} 3180 1450 0 0 {name=l350 lab=sgn}
C {lab_pin.sym} 3220 1480 0 1 {name=l351 lab=vss}
C {lab_pin.sym} 3220 1450 0 1 {name=l352 lab=vss}
C {pfet.sym} 3400 1000 0 0 {name=N89 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 3420 970 0 1 {name=l353 lab=xb5}
C {lab_pin.sym} 3380 1000 0 0 {name=l354 lab=off5}
C {lab_pin.sym} 3420 1030 0 1 {name=l355 lab=vdd}
C {lab_pin.sym} 3420 1000 0 1 {name=l356 lab=vdd}
C {pfet.sym} 3400 1150 0 0 {name=N90 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 3420 1120 0 1 {name=l357 lab=on_b5}
C {lab_pin.sym} 3380 1150 0 0 {name=l358 lab=sgn_b}
C {lab_pin.sym} 3420 1180 0 1 {name=l359 lab=xb5}
C {lab_pin.sym} 3420 1150 0 1 {name=l360 lab=vdd}
C {nfet.sym} 3400 1300 0 0 {name=N91 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 3420 1270 0 1 {name=l361 lab=on_b5}
C {lab_pin.sym} 3380 1300 0 0 {name=l362 lab=off5}
C {lab_pin.sym} 3420 1330 0 1 {name=l363 lab=vss}
C {lab_pin.sym} 3420 1300 0 1 {name=l364 lab=vss}
C {nfet.sym} 3400 1450 0 0 {name=N92 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 3420 1420 0 1 {name=l365 lab=on_b5}
C {lab_pin.sym} 3380 1450 0 0 {name=l366 lab=sgn_b}
C {lab_pin.sym} 3420 1480 0 1 {name=l367 lab=vss}
C {lab_pin.sym} 3420 1450 0 1 {name=l368 lab=vss}
C {capa.sym} -400 1800 0 0 {name=Cn1 value="\{0.15f*cfac\}" m=1}
C {lab_pin.sym} -400 1770 0 1 {name=l369 lab=tail_a0}
C {lab_pin.sym} -400 1830 0 1 {name=l370 lab=vss}
C {capa.sym} -250 1800 0 0 {name=Cn2 value="\{0.15f*cfac\}" m=1}
C {lab_pin.sym} -250 1770 0 1 {name=l371 lab=tail_b0}
C {lab_pin.sym} -250 1830 0 1 {name=l372 lab=vss}
C {capa.sym} -100 1800 0 0 {name=Cn3 value="\{0.15f*cfac\}" m=1}
C {lab_pin.sym} -100 1770 0 1 {name=l373 lab=tail_off0}
C {lab_pin.sym} -100 1830 0 1 {name=l374 lab=vss}
C {capa.sym} 50 1800 0 0 {name=Cn4 value="\{0.15f*cfac\}" m=1}
C {lab_pin.sym} 50 1770 0 1 {name=l375 lab=sgn_b}
C {lab_pin.sym} 50 1830 0 1 {name=l376 lab=vss}
C {capa.sym} 200 1800 0 0 {name=Cn5 value="\{0.15f*cfac\}" m=1}
C {lab_pin.sym} 200 1770 0 1 {name=l377 lab=src0}
C {lab_pin.sym} 200 1830 0 1 {name=l378 lab=vss}
C {capa.sym} 350 1800 0 0 {name=Cn6 value="\{0.15f*cfac\}" m=1}
C {lab_pin.sym} 350 1770 0 1 {name=l379 lab=off0}
C {lab_pin.sym} 350 1830 0 1 {name=l380 lab=vss}
C {capa.sym} 500 1800 0 0 {name=Cn7 value="\{0.15f*cfac\}" m=1}
C {lab_pin.sym} 500 1770 0 1 {name=l381 lab=on_a0}
C {lab_pin.sym} 500 1830 0 1 {name=l382 lab=vss}
C {capa.sym} 650 1800 0 0 {name=Cn8 value="\{0.15f*cfac\}" m=1}
C {lab_pin.sym} 650 1770 0 1 {name=l383 lab=on_b0}
C {lab_pin.sym} 650 1830 0 1 {name=l384 lab=vss}
C {capa.sym} 800 1800 0 0 {name=Cn9 value="\{0.15f*cfac\}" m=1}
C {lab_pin.sym} 800 1770 0 1 {name=l385 lab=xa0}
C {lab_pin.sym} 800 1830 0 1 {name=l386 lab=vss}
C {capa.sym} 950 1800 0 0 {name=Cn10 value="\{0.15f*cfac\}" m=1}
C {lab_pin.sym} 950 1770 0 1 {name=l387 lab=xb0}
C {lab_pin.sym} 950 1830 0 1 {name=l388 lab=vss}
C {capa.sym} -400 1950 0 0 {name=Cn11 value="\{0.15f*cfac\}" m=1}
C {lab_pin.sym} -400 1920 0 1 {name=l389 lab=src1}
C {lab_pin.sym} -400 1980 0 1 {name=l390 lab=vss}
C {capa.sym} -250 1950 0 0 {name=Cn12 value="\{0.15f*cfac\}" m=1}
C {lab_pin.sym} -250 1920 0 1 {name=l391 lab=off1}
C {lab_pin.sym} -250 1980 0 1 {name=l392 lab=vss}
C {capa.sym} -100 1950 0 0 {name=Cn13 value="\{0.15f*cfac\}" m=1}
C {lab_pin.sym} -100 1920 0 1 {name=l393 lab=on_a1}
C {lab_pin.sym} -100 1980 0 1 {name=l394 lab=vss}
C {capa.sym} 50 1950 0 0 {name=Cn14 value="\{0.15f*cfac\}" m=1}
C {lab_pin.sym} 50 1920 0 1 {name=l395 lab=on_b1}
C {lab_pin.sym} 50 1980 0 1 {name=l396 lab=vss}
C {capa.sym} 200 1950 0 0 {name=Cn15 value="\{0.15f*cfac\}" m=1}
C {lab_pin.sym} 200 1920 0 1 {name=l397 lab=xa1}
C {lab_pin.sym} 200 1980 0 1 {name=l398 lab=vss}
C {capa.sym} 350 1950 0 0 {name=Cn16 value="\{0.15f*cfac\}" m=1}
C {lab_pin.sym} 350 1920 0 1 {name=l399 lab=xb1}
C {lab_pin.sym} 350 1980 0 1 {name=l400 lab=vss}
C {capa.sym} 500 1950 0 0 {name=Cn17 value="\{0.15f*cfac\}" m=1}
C {lab_pin.sym} 500 1920 0 1 {name=l401 lab=src2}
C {lab_pin.sym} 500 1980 0 1 {name=l402 lab=vss}
C {capa.sym} 650 1950 0 0 {name=Cn18 value="\{0.15f*cfac\}" m=1}
C {lab_pin.sym} 650 1920 0 1 {name=l403 lab=off2}
C {lab_pin.sym} 650 1980 0 1 {name=l404 lab=vss}
C {capa.sym} 800 1950 0 0 {name=Cn19 value="\{0.15f*cfac\}" m=1}
C {lab_pin.sym} 800 1920 0 1 {name=l405 lab=on_a2}
C {lab_pin.sym} 800 1980 0 1 {name=l406 lab=vss}
C {capa.sym} 950 1950 0 0 {name=Cn20 value="\{0.15f*cfac\}" m=1}
C {lab_pin.sym} 950 1920 0 1 {name=l407 lab=on_b2}
C {lab_pin.sym} 950 1980 0 1 {name=l408 lab=vss}
C {capa.sym} -400 2100 0 0 {name=Cn21 value="\{0.15f*cfac\}" m=1}
C {lab_pin.sym} -400 2070 0 1 {name=l409 lab=xa2}
C {lab_pin.sym} -400 2130 0 1 {name=l410 lab=vss}
C {capa.sym} -250 2100 0 0 {name=Cn22 value="\{0.15f*cfac\}" m=1}
C {lab_pin.sym} -250 2070 0 1 {name=l411 lab=xb2}
C {lab_pin.sym} -250 2130 0 1 {name=l412 lab=vss}
C {capa.sym} -100 2100 0 0 {name=Cn23 value="\{0.15f*cfac\}" m=1}
C {lab_pin.sym} -100 2070 0 1 {name=l413 lab=src3}
C {lab_pin.sym} -100 2130 0 1 {name=l414 lab=vss}
C {capa.sym} 50 2100 0 0 {name=Cn24 value="\{0.15f*cfac\}" m=1}
C {lab_pin.sym} 50 2070 0 1 {name=l415 lab=off3}
C {lab_pin.sym} 50 2130 0 1 {name=l416 lab=vss}
C {capa.sym} 200 2100 0 0 {name=Cn25 value="\{0.15f*cfac\}" m=1}
C {lab_pin.sym} 200 2070 0 1 {name=l417 lab=on_a3}
C {lab_pin.sym} 200 2130 0 1 {name=l418 lab=vss}
C {capa.sym} 350 2100 0 0 {name=Cn26 value="\{0.15f*cfac\}" m=1}
C {lab_pin.sym} 350 2070 0 1 {name=l419 lab=on_b3}
C {lab_pin.sym} 350 2130 0 1 {name=l420 lab=vss}
C {capa.sym} 500 2100 0 0 {name=Cn27 value="\{0.15f*cfac\}" m=1}
C {lab_pin.sym} 500 2070 0 1 {name=l421 lab=xa3}
C {lab_pin.sym} 500 2130 0 1 {name=l422 lab=vss}
C {capa.sym} 650 2100 0 0 {name=Cn28 value="\{0.15f*cfac\}" m=1}
C {lab_pin.sym} 650 2070 0 1 {name=l423 lab=xb3}
C {lab_pin.sym} 650 2130 0 1 {name=l424 lab=vss}
C {capa.sym} 800 2100 0 0 {name=Cn29 value="\{0.15f*cfac\}" m=1}
C {lab_pin.sym} 800 2070 0 1 {name=l425 lab=src4}
C {lab_pin.sym} 800 2130 0 1 {name=l426 lab=vss}
C {capa.sym} 950 2100 0 0 {name=Cn30 value="\{0.15f*cfac\}" m=1}
C {lab_pin.sym} 950 2070 0 1 {name=l427 lab=off4}
C {lab_pin.sym} 950 2130 0 1 {name=l428 lab=vss}
C {capa.sym} -400 2250 0 0 {name=Cn31 value="\{0.15f*cfac\}" m=1}
C {lab_pin.sym} -400 2220 0 1 {name=l429 lab=on_a4}
C {lab_pin.sym} -400 2280 0 1 {name=l430 lab=vss}
C {capa.sym} -250 2250 0 0 {name=Cn32 value="\{0.15f*cfac\}" m=1}
C {lab_pin.sym} -250 2220 0 1 {name=l431 lab=on_b4}
C {lab_pin.sym} -250 2280 0 1 {name=l432 lab=vss}
C {capa.sym} -100 2250 0 0 {name=Cn33 value="\{0.15f*cfac\}" m=1}
C {lab_pin.sym} -100 2220 0 1 {name=l433 lab=xa4}
C {lab_pin.sym} -100 2280 0 1 {name=l434 lab=vss}
C {capa.sym} 50 2250 0 0 {name=Cn34 value="\{0.15f*cfac\}" m=1}
C {lab_pin.sym} 50 2220 0 1 {name=l435 lab=xb4}
C {lab_pin.sym} 50 2280 0 1 {name=l436 lab=vss}
C {capa.sym} 200 2250 0 0 {name=Cn35 value="\{0.15f*cfac\}" m=1}
C {lab_pin.sym} 200 2220 0 1 {name=l437 lab=src5}
C {lab_pin.sym} 200 2280 0 1 {name=l438 lab=vss}
C {capa.sym} 350 2250 0 0 {name=Cn36 value="\{0.15f*cfac\}" m=1}
C {lab_pin.sym} 350 2220 0 1 {name=l439 lab=off5}
C {lab_pin.sym} 350 2280 0 1 {name=l440 lab=vss}
C {capa.sym} 500 2250 0 0 {name=Cn37 value="\{0.15f*cfac\}" m=1}
C {lab_pin.sym} 500 2220 0 1 {name=l441 lab=on_a5}
C {lab_pin.sym} 500 2280 0 1 {name=l442 lab=vss}
C {capa.sym} 650 2250 0 0 {name=Cn38 value="\{0.15f*cfac\}" m=1}
C {lab_pin.sym} 650 2220 0 1 {name=l443 lab=on_b5}
C {lab_pin.sym} 650 2280 0 1 {name=l444 lab=vss}
C {capa.sym} 800 2250 0 0 {name=Cn39 value="\{0.15f*cfac\}" m=1}
C {lab_pin.sym} 800 2220 0 1 {name=l445 lab=xa5}
C {lab_pin.sym} 800 2280 0 1 {name=l446 lab=vss}
C {capa.sym} 950 2250 0 0 {name=Cn40 value="\{0.15f*cfac\}" m=1}
C {lab_pin.sym} 950 2220 0 1 {name=l447 lab=xb5}
C {lab_pin.sym} 950 2280 0 1 {name=l448 lab=vss}
C {capa.sym} -400 2400 0 0 {name=Cn41 value="\{0.15f*cfac\}" m=1}
C {lab_pin.sym} -400 2370 0 1 {name=l569 lab=tail_a1}
C {lab_pin.sym} -400 2430 0 1 {name=l570 lab=vss}
C {capa.sym} -250 2400 0 0 {name=Cn42 value="\{0.15f*cfac\}" m=1}
C {lab_pin.sym} -250 2370 0 1 {name=l571 lab=tail_b1}
C {lab_pin.sym} -250 2430 0 1 {name=l572 lab=vss}
C {capa.sym} -100 2400 0 0 {name=Cn43 value="\{0.15f*cfac\}" m=1}
C {lab_pin.sym} -100 2370 0 1 {name=l573 lab=tail_off1}
C {lab_pin.sym} -100 2430 0 1 {name=l574 lab=vss}
C {capa.sym} 50 2400 0 0 {name=Cn44 value="\{0.15f*cfac\}" m=1}
C {lab_pin.sym} 50 2370 0 1 {name=l575 lab=tail_a2}
C {lab_pin.sym} 50 2430 0 1 {name=l576 lab=vss}
C {capa.sym} 200 2400 0 0 {name=Cn45 value="\{0.15f*cfac\}" m=1}
C {lab_pin.sym} 200 2370 0 1 {name=l577 lab=tail_b2}
C {lab_pin.sym} 200 2430 0 1 {name=l578 lab=vss}
C {capa.sym} 350 2400 0 0 {name=Cn46 value="\{0.15f*cfac\}" m=1}
C {lab_pin.sym} 350 2370 0 1 {name=l579 lab=tail_off2}
C {lab_pin.sym} 350 2430 0 1 {name=l580 lab=vss}
C {capa.sym} 500 2400 0 0 {name=Cn47 value="\{0.15f*cfac\}" m=1}
C {lab_pin.sym} 500 2370 0 1 {name=l581 lab=tail_a3}
C {lab_pin.sym} 500 2430 0 1 {name=l582 lab=vss}
C {capa.sym} 650 2400 0 0 {name=Cn48 value="\{0.15f*cfac\}" m=1}
C {lab_pin.sym} 650 2370 0 1 {name=l583 lab=tail_b3}
C {lab_pin.sym} 650 2430 0 1 {name=l584 lab=vss}
C {capa.sym} 800 2400 0 0 {name=Cn49 value="\{0.15f*cfac\}" m=1}
C {lab_pin.sym} 800 2370 0 1 {name=l585 lab=tail_off3}
C {lab_pin.sym} 800 2430 0 1 {name=l586 lab=vss}
C {capa.sym} 950 2400 0 0 {name=Cn50 value="\{0.15f*cfac\}" m=1}
C {lab_pin.sym} 950 2370 0 1 {name=l587 lab=tail_a4}
C {lab_pin.sym} 950 2430 0 1 {name=l588 lab=vss}
C {capa.sym} -400 2550 0 0 {name=Cn51 value="\{0.15f*cfac\}" m=1}
C {lab_pin.sym} -400 2520 0 1 {name=l589 lab=tail_b4}
C {lab_pin.sym} -400 2580 0 1 {name=l590 lab=vss}
C {capa.sym} -250 2550 0 0 {name=Cn52 value="\{0.15f*cfac\}" m=1}
C {lab_pin.sym} -250 2520 0 1 {name=l591 lab=tail_off4}
C {lab_pin.sym} -250 2580 0 1 {name=l592 lab=vss}
C {capa.sym} -100 2550 0 0 {name=Cn53 value="\{0.15f*cfac\}" m=1}
C {lab_pin.sym} -100 2520 0 1 {name=l593 lab=tail_a5}
C {lab_pin.sym} -100 2580 0 1 {name=l594 lab=vss}
C {capa.sym} 50 2550 0 0 {name=Cn54 value="\{0.15f*cfac\}" m=1}
C {lab_pin.sym} 50 2520 0 1 {name=l595 lab=tail_b5}
C {lab_pin.sym} 50 2580 0 1 {name=l596 lab=vss}
C {capa.sym} 200 2550 0 0 {name=Cn55 value="\{0.15f*cfac\}" m=1}
C {lab_pin.sym} 200 2520 0 1 {name=l597 lab=tail_off5}
C {lab_pin.sym} 200 2580 0 1 {name=l598 lab=vss}
