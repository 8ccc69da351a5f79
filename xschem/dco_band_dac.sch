v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -600 0 0 {name=p1 lab=vdd}
C {ipin.sym} -300 -560 0 0 {name=p2 lab=vbias}
C {ipin.sym} -300 -520 0 0 {name=p3 lab=band[4:0]}
C {opin.sym} -300 -480 0 0 {name=p4 lab=vring}
C {pfet.sym} 0 0 0 0 {name=N1 l=20n nfin=1}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=band_b0}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=band[0]}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {input inverter, minimum} 45 -10 0 0 0.2 0.2 {}
C {nfet.sym} 0 120 0 0 {name=N2 l=20n nfin=1}
C {lab_pin.sym} 20 90 0 0 {name=l5 lab=band_b0}
C {lab_pin.sym} -20 120 0 0 {name=l6 lab=band[0]}
C {lab_pin.sym} 20 150 0 0 {name=l7 lab=0}
C {lab_pin.sym} 20 120 0 0 {name=l8 lab=0}
T {input inverter, minimum} 45 110 0 0 0.2 0.2 {}
C {pfet.sym} 0 300 0 0 {name=N3 l=40n nfin=17}
C {lab_pin.sym} 20 270 0 0 {name=l9 lab=source0}
C {lab_pin.sym} -20 300 0 0 {name=l10 lab=vbias}
C {lab_pin.sym} 20 330 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 20 300 0 0 {name=l12 lab=vdd}
T {one band unit, mirrors bias} 45 290 0 0 0.2 0.2 {}
C {pfet.sym} 0 420 0 0 {name=N4 l=20n nfin=17}
C {lab_pin.sym} 20 390 0 0 {name=l13 lab=vring}
C {lab_pin.sym} -20 420 0 0 {name=l14 lab=band_b0}
C {lab_pin.sym} 20 450 0 0 {name=l15 lab=source0}
C {lab_pin.sym} 20 420 0 0 {name=l16 lab=vdd}
T {switch, as wide as its source} 45 410 0 0 0.2 0.2 {}
C {wcap.sym} 0 560 0 0 {name=Cw1}
C {lab_pin.sym} 0 560 0 0 {name=l17 lab=band_b0}
C {wcap.sym} 100 560 0 0 {name=Cw2}
C {lab_pin.sym} 100 560 0 0 {name=l18 lab=source0}
C {pfet.sym} 400 0 0 0 {name=N5 l=20n nfin=1}
C {lab_pin.sym} 420 -30 0 0 {name=l19 lab=band_b1}
C {lab_pin.sym} 380 0 0 0 {name=l20 lab=band[1]}
C {lab_pin.sym} 420 30 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} 420 0 0 0 {name=l22 lab=vdd}
T {input inverter, minimum} 445 -10 0 0 0.2 0.2 {}
C {nfet.sym} 400 120 0 0 {name=N6 l=20n nfin=1}
C {lab_pin.sym} 420 90 0 0 {name=l23 lab=band_b1}
C {lab_pin.sym} 380 120 0 0 {name=l24 lab=band[1]}
C {lab_pin.sym} 420 150 0 0 {name=l25 lab=0}
C {lab_pin.sym} 420 120 0 0 {name=l26 lab=0}
T {input inverter, minimum} 445 110 0 0 0.2 0.2 {}
C {pfet.sym} 400 300 0 0 {name=N7 l=40n nfin=34}
C {lab_pin.sym} 420 270 0 0 {name=l27 lab=source1}
C {lab_pin.sym} 380 300 0 0 {name=l28 lab=vbias}
C {lab_pin.sym} 420 330 0 0 {name=l29 lab=vdd}
C {lab_pin.sym} 420 300 0 0 {name=l30 lab=vdd}
T {2 band units, mirror bias} 445 290 0 0 0.2 0.2 {}
C {pfet.sym} 400 420 0 0 {name=N8 l=20n nfin=34}
C {lab_pin.sym} 420 390 0 0 {name=l31 lab=vring}
C {lab_pin.sym} 380 420 0 0 {name=l32 lab=band_b1}
C {lab_pin.sym} 420 450 0 0 {name=l33 lab=source1}
C {lab_pin.sym} 420 420 0 0 {name=l34 lab=vdd}
T {switch, as wide as its source} 445 410 0 0 0.2 0.2 {}
C {wcap.sym} 400 560 0 0 {name=Cw3}
C {lab_pin.sym} 400 560 0 0 {name=l35 lab=band_b1}
C {wcap.sym} 500 560 0 0 {name=Cw4}
C {lab_pin.sym} 500 560 0 0 {name=l36 lab=source1}
C {pfet.sym} 800 0 0 0 {name=N9 l=20n nfin=1}
C {lab_pin.sym} 820 -30 0 0 {name=l37 lab=band_b2}
C {lab_pin.sym} 780 0 0 0 {name=l38 lab=band[2]}
C {lab_pin.sym} 820 30 0 0 {name=l39 lab=vdd}
C {lab_pin.sym} 820 0 0 0 {name=l40 lab=vdd}
T {input inverter, minimum} 845 -10 0 0 0.2 0.2 {}
C {nfet.sym} 800 120 0 0 {name=N10 l=20n nfin=1}
C {lab_pin.sym} 820 90 0 0 {name=l41 lab=band_b2}
C {lab_pin.sym} 780 120 0 0 {name=l42 lab=band[2]}
C {lab_pin.sym} 820 150 0 0 {name=l43 lab=0}
C {lab_pin.sym} 820 120 0 0 {name=l44 lab=0}
T {input inverter, minimum} 845 110 0 0 0.2 0.2 {}
C {pfet.sym} 800 300 0 0 {name=N11 l=40n nfin=68}
C {lab_pin.sym} 820 270 0 0 {name=l45 lab=source2}
C {lab_pin.sym} 780 300 0 0 {name=l46 lab=vbias}
C {lab_pin.sym} 820 330 0 0 {name=l47 lab=vdd}
C {lab_pin.sym} 820 300 0 0 {name=l48 lab=vdd}
T {4 band units, mirror bias} 845 290 0 0 0.2 0.2 {}
C {pfet.sym} 800 420 0 0 {name=N12 l=20n nfin=68}
C {lab_pin.sym} 820 390 0 0 {name=l49 lab=vring}
C {lab_pin.sym} 780 420 0 0 {name=l50 lab=band_b2}
C {lab_pin.sym} 820 450 0 0 {name=l51 lab=source2}
C {lab_pin.sym} 820 420 0 0 {name=l52 lab=vdd}
T {switch, as wide as its source} 845 410 0 0 0.2 0.2 {}
C {wcap.sym} 800 560 0 0 {name=Cw5}
C {lab_pin.sym} 800 560 0 0 {name=l53 lab=band_b2}
C {wcap.sym} 900 560 0 0 {name=Cw6}
C {lab_pin.sym} 900 560 0 0 {name=l54 lab=source2}
C {pfet.sym} 1200 0 0 0 {name=N13 l=20n nfin=1}
C {lab_pin.sym} 1220 -30 0 0 {name=l55 lab=band_b3}
C {lab_pin.sym} 1180 0 0 0 {name=l56 lab=band[3]}
C {lab_pin.sym} 1220 30 0 0 {name=l57 lab=vdd}
C {lab_pin.sym} 1220 0 0 0 {name=l58 lab=vdd}
T {input inverter, minimum} 1245 -10 0 0 0.2 0.2 {}
C {nfet.sym} 1200 120 0 0 {name=N14 l=20n nfin=1}
C {lab_pin.sym} 1220 90 0 0 {name=l59 lab=band_b3}
C {lab_pin.sym} 1180 120 0 0 {name=l60 lab=band[3]}
C {lab_pin.sym} 1220 150 0 0 {name=l61 lab=0}
C {lab_pin.sym} 1220 120 0 0 {name=l62 lab=0}
T {input inverter, minimum} 1245 110 0 0 0.2 0.2 {}
C {pfet.sym} 1200 300 0 0 {name=N15 l=40n nfin=136}
C {lab_pin.sym} 1220 270 0 0 {name=l63 lab=source3}
C {lab_pin.sym} 1180 300 0 0 {name=l64 lab=vbias}
C {lab_pin.sym} 1220 330 0 0 {name=l65 lab=vdd}
C {lab_pin.sym} 1220 300 0 0 {name=l66 lab=vdd}
T {8 band units, mirror bias} 1245 290 0 0 0.2 0.2 {}
C {pfet.sym} 1200 420 0 0 {name=N16 l=20n nfin=136}
C {lab_pin.sym} 1220 390 0 0 {name=l67 lab=vring}
C {lab_pin.sym} 1180 420 0 0 {name=l68 lab=band_b3}
C {lab_pin.sym} 1220 450 0 0 {name=l69 lab=source3}
C {lab_pin.sym} 1220 420 0 0 {name=l70 lab=vdd}
T {switch, as wide as its source} 1245 410 0 0 0.2 0.2 {}
C {wcap.sym} 1200 560 0 0 {name=Cw7}
C {lab_pin.sym} 1200 560 0 0 {name=l71 lab=band_b3}
C {wcap.sym} 1300 560 0 0 {name=Cw8}
C {lab_pin.sym} 1300 560 0 0 {name=l72 lab=source3}
C {pfet.sym} 1600 0 0 0 {name=N17 l=20n nfin=1}
C {lab_pin.sym} 1620 -30 0 0 {name=l73 lab=band_b4}
C {lab_pin.sym} 1580 0 0 0 {name=l74 lab=band[4]}
C {lab_pin.sym} 1620 30 0 0 {name=l75 lab=vdd}
C {lab_pin.sym} 1620 0 0 0 {name=l76 lab=vdd}
T {input inverter, minimum} 1645 -10 0 0 0.2 0.2 {}
C {nfet.sym} 1600 120 0 0 {name=N18 l=20n nfin=1}
C {lab_pin.sym} 1620 90 0 0 {name=l77 lab=band_b4}
C {lab_pin.sym} 1580 120 0 0 {name=l78 lab=band[4]}
C {lab_pin.sym} 1620 150 0 0 {name=l79 lab=0}
C {lab_pin.sym} 1620 120 0 0 {name=l80 lab=0}
T {input inverter, minimum} 1645 110 0 0 0.2 0.2 {}
C {pfet.sym} 1600 300 0 0 {name=N19 l=40n nfin=272}
C {lab_pin.sym} 1620 270 0 0 {name=l81 lab=source4}
C {lab_pin.sym} 1580 300 0 0 {name=l82 lab=vbias}
C {lab_pin.sym} 1620 330 0 0 {name=l83 lab=vdd}
C {lab_pin.sym} 1620 300 0 0 {name=l84 lab=vdd}
T {16 band units, mirror bias} 1645 290 0 0 0.2 0.2 {}
C {pfet.sym} 1600 420 0 0 {name=N20 l=20n nfin=272}
C {lab_pin.sym} 1620 390 0 0 {name=l85 lab=vring}
C {lab_pin.sym} 1580 420 0 0 {name=l86 lab=band_b4}
C {lab_pin.sym} 1620 450 0 0 {name=l87 lab=source4}
C {lab_pin.sym} 1620 420 0 0 {name=l88 lab=vdd}
T {switch, as wide as its source} 1645 410 0 0 0.2 0.2 {}
C {wcap.sym} 1600 560 0 0 {name=Cw9}
C {lab_pin.sym} 1600 560 0 0 {name=l89 lab=band_b4}
C {wcap.sym} 1700 560 0 0 {name=Cw10}
C {lab_pin.sym} 1700 560 0 0 {name=l90 lab=source4}
C {pfet.sym} 2000 300 0 0 {name=N21 l=40n nfin=185}
C {lab_pin.sym} 2020 270 0 0 {name=l91 lab=vring}
C {lab_pin.sym} 1980 300 0 0 {name=l92 lab=vbias}
C {lab_pin.sym} 2020 330 0 0 {name=l93 lab=vdd}
C {lab_pin.sym} 2020 300 0 0 {name=l94 lab=vdd}
T {base current, puts band 0 below 3.2 GHz at ff} 2045 290 0 0 0.2 0.2 {}
C {wcap.sym} 2000 560 0 0 {name=Cw11}
C {lab_pin.sym} 2000 560 0 0 {name=l95 lab=vring}
