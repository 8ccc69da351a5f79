v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -600 0 0 {name=p1 lab=vdd}
C {ipin.sym} -300 -560 0 0 {name=p2 lab=vbias}
C {ipin.sym} -300 -520 0 0 {name=p3 lab=fine[7:0]}
C {opin.sym} -300 -480 0 0 {name=p4 lab=vring}
C {pfet.sym} 0 -300 0 0 {name=N1 l=40n nfin=1}
C {lab_pin.sym} 20 -330 0 0 {name=l1 lab=fine_sink}
C {lab_pin.sym} -20 -300 0 0 {name=l2 lab=vbias}
C {lab_pin.sym} 20 -270 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 -300 0 0 {name=l4 lab=vdd}
T {reference copy of bias} 45 -310 0 0 0.2 0.2 {}
C {nfet.sym} 300 -300 0 0 {name=N2 l=40n nfin=1}
C {lab_pin.sym} 320 -330 0 0 {name=l5 lab=fine_sink}
C {lab_pin.sym} 280 -300 0 0 {name=l6 lab=fine_sink}
C {lab_pin.sym} 320 -270 0 0 {name=l7 lab=0}
C {lab_pin.sym} 320 -300 0 0 {name=l8 lab=0}
T {sink diode} 345 -310 0 0 0.2 0.2 {}
C {nfet.sym} 600 -300 0 0 {name=N3 l=40n nfin=1}
C {lab_pin.sym} 620 -330 0 0 {name=l9 lab=fine_bias}
C {lab_pin.sym} 580 -300 0 0 {name=l10 lab=fine_sink}
C {lab_pin.sym} 620 -270 0 0 {name=l11 lab=0}
C {lab_pin.sym} 620 -300 0 0 {name=l12 lab=0}
T {sink mirror, 1:1} 645 -310 0 0 0.2 0.2 {}
C {pfet.sym} 900 -300 0 0 {name=N4 l=40n nfin=19}
C {lab_pin.sym} 920 -330 0 0 {name=l13 lab=fine_bias}
C {lab_pin.sym} 880 -300 0 0 {name=l14 lab=fine_bias}
C {lab_pin.sym} 920 -270 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 920 -300 0 0 {name=l16 lab=vdd}
T {diode, sets unit ratio} 945 -310 0 0 0.2 0.2 {}
C {wcap.sym} 0 -150 0 0 {name=Cw1}
C {lab_pin.sym} 0 -150 0 0 {name=l17 lab=fine_sink}
C {wcap.sym} 300 -150 0 0 {name=Cw2}
C {lab_pin.sym} 300 -150 0 0 {name=l18 lab=fine_bias}
C {pfet.sym} 0 0 0 0 {name=N5 l=20n nfin=1}
C {lab_pin.sym} 20 -30 0 0 {name=l19 lab=fine_b0}
C {lab_pin.sym} -20 0 0 0 {name=l20 lab=fine[0]}
C {lab_pin.sym} 20 30 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l22 lab=vdd}
T {input inverter, minimum} 45 -10 0 0 0.2 0.2 {}
C {nfet.sym} 0 120 0 0 {name=N6 l=20n nfin=1}
C {lab_pin.sym} 20 90 0 0 {name=l23 lab=fine_b0}
C {lab_pin.sym} -20 120 0 0 {name=l24 lab=fine[0]}
C {lab_pin.sym} 20 150 0 0 {name=l25 lab=0}
C {lab_pin.sym} 20 120 0 0 {name=l26 lab=0}
T {input inverter, minimum} 45 110 0 0 0.2 0.2 {}
C {pfet.sym} 0 300 0 0 {name=N7 l=40n nfin=1}
C {lab_pin.sym} 20 270 0 0 {name=l27 lab=source0}
C {lab_pin.sym} -20 300 0 0 {name=l28 lab=fine_bias}
C {lab_pin.sym} 20 330 0 0 {name=l29 lab=vdd}
C {lab_pin.sym} 20 300 0 0 {name=l30 lab=vdd}
T {one fine unit} 45 290 0 0 0.2 0.2 {}
C {pfet.sym} 0 420 0 0 {name=N8 l=20n nfin=1}
C {lab_pin.sym} 20 390 0 0 {name=l31 lab=vring}
C {lab_pin.sym} -20 420 0 0 {name=l32 lab=fine_b0}
C {lab_pin.sym} 20 450 0 0 {name=l33 lab=source0}
C {lab_pin.sym} 20 420 0 0 {name=l34 lab=vdd}
T {switch, keeps source saturated} 45 410 0 0 0.2 0.2 {}
C {wcap.sym} 0 560 0 0 {name=Cw3}
C {lab_pin.sym} 0 560 0 0 {name=l35 lab=fine_b0}
C {wcap.sym} 100 560 0 0 {name=Cw4}
C {lab_pin.sym} 100 560 0 0 {name=l36 lab=source0}
C {pfet.sym} 400 0 0 0 {name=N9 l=20n nfin=1}
C {lab_pin.sym} 420 -30 0 0 {name=l37 lab=fine_b1}
C {lab_pin.sym} 380 0 0 0 {name=l38 lab=fine[1]}
C {lab_pin.sym} 420 30 0 0 {name=l39 lab=vdd}
C {lab_pin.sym} 420 0 0 0 {name=l40 lab=vdd}
T {input inverter, minimum} 445 -10 0 0 0.2 0.2 {}
C {nfet.sym} 400 120 0 0 {name=N10 l=20n nfin=1}
C {lab_pin.sym} 420 90 0 0 {name=l41 lab=fine_b1}
C {lab_pin.sym} 380 120 0 0 {name=l42 lab=fine[1]}
C {lab_pin.sym} 420 150 0 0 {name=l43 lab=0}
C {lab_pin.sym} 420 120 0 0 {name=l44 lab=0}
T {input inverter, minimum} 445 110 0 0 0.2 0.2 {}
C {pfet.sym} 400 300 0 0 {name=N11 l=40n nfin=2}
C {lab_pin.sym} 420 270 0 0 {name=l45 lab=source1}
C {lab_pin.sym} 380 300 0 0 {name=l46 lab=fine_bias}
C {lab_pin.sym} 420 330 0 0 {name=l47 lab=vdd}
C {lab_pin.sym} 420 300 0 0 {name=l48 lab=vdd}
T {2 fine units} 445 290 0 0 0.2 0.2 {}
C {pfet.sym} 400 420 0 0 {name=N12 l=20n nfin=1}
C {lab_pin.sym} 420 390 0 0 {name=l49 lab=vring}
C {lab_pin.sym} 380 420 0 0 {name=l50 lab=fine_b1}
C {lab_pin.sym} 420 450 0 0 {name=l51 lab=source1}
C {lab_pin.sym} 420 420 0 0 {name=l52 lab=vdd}
T {switch, keeps source saturated} 445 410 0 0 0.2 0.2 {}
C {wcap.sym} 400 560 0 0 {name=Cw5}
C {lab_pin.sym} 400 560 0 0 {name=l53 lab=fine_b1}
C {wcap.sym} 500 560 0 0 {name=Cw6}
C {lab_pin.sym} 500 560 0 0 {name=l54 lab=source1}
C {pfet.sym} 800 0 0 0 {name=N13 l=20n nfin=1}
C {lab_pin.sym} 820 -30 0 0 {name=l55 lab=fine_b2}
C {lab_pin.sym} 780 0 0 0 {name=l56 lab=fine[2]}
C {lab_pin.sym} 820 30 0 0 {name=l57 lab=vdd}
C {lab_pin.sym} 820 0 0 0 {name=l58 lab=vdd}
T {input inverter, minimum} 845 -10 0 0 0.2 0.2 {}
C {nfet.sym} 800 120 0 0 {name=N14 l=20n nfin=1}
C {lab_pin.sym} 820 90 0 0 {name=l59 lab=fine_b2}
C {lab_pin.sym} 780 120 0 0 {name=l60 lab=fine[2]}
C {lab_pin.sym} 820 150 0 0 {name=l61 lab=0}
C {lab_pin.sym} 820 120 0 0 {name=l62 lab=0}
T {input inverter, minimum} 845 110 0 0 0.2 0.2 {}
C {pfet.sym} 800 300 0 0 {name=N15 l=40n nfin=4}
C {lab_pin.sym} 820 270 0 0 {name=l63 lab=source2}
C {lab_pin.sym} 780 300 0 0 {name=l64 lab=fine_bias}
C {lab_pin.sym} 820 330 0 0 {name=l65 lab=vdd}
C {lab_pin.sym} 820 300 0 0 {name=l66 lab=vdd}
T {4 fine units} 845 290 0 0 0.2 0.2 {}
C {pfet.sym} 800 420 0 0 {name=N16 l=20n nfin=1}
C {lab_pin.sym} 820 390 0 0 {name=l67 lab=vring}
C {lab_pin.sym} 780 420 0 0 {name=l68 lab=fine_b2}
C {lab_pin.sym} 820 450 0 0 {name=l69 lab=source2}
C {lab_pin.sym} 820 420 0 0 {name=l70 lab=vdd}
T {switch, keeps source saturated} 845 410 0 0 0.2 0.2 {}
C {wcap.sym} 800 560 0 0 {name=Cw7}
C {lab_pin.sym} 800 560 0 0 {name=l71 lab=fine_b2}
C {wcap.sym} 900 560 0 0 {name=Cw8}
C {lab_pin.sym} 900 560 0 0 {name=l72 lab=source2}
C {pfet.sym} 1200 0 0 0 {name=N17 l=20n nfin=1}
C {lab_pin.sym} 1220 -30 0 0 {name=l73 lab=fine_b3}
C {lab_pin.sym} 1180 0 0 0 {name=l74 lab=fine[3]}
C {lab_pin.sym} 1220 30 0 0 {name=l75 lab=vdd}
C {lab_pin.sym} 1220 0 0 0 {name=l76 lab=vdd}
T {input inverter, minimum} 1245 -10 0 0 0.2 0.2 {}
C {nfet.sym} 1200 120 0 0 {name=N18 l=20n nfin=1}
C {lab_pin.sym} 1220 90 0 0 {name=l77 lab=fine_b3}
C {lab_pin.sym} 1180 120 0 0 {name=l78 lab=fine[3]}
C {lab_pin.sym} 1220 150 0 0 {name=l79 lab=0}
C {lab_pin.sym} 1220 120 0 0 {name=l80 lab=0}
T {input inverter, minimum} 1245 110 0 0 0.2 0.2 {}
C {pfet.sym} 1200 300 0 0 {name=N19 l=40n nfin=8}
C {lab_pin.sym} 1220 270 0 0 {name=l81 lab=source3}
C {lab_pin.sym} 1180 300 0 0 {name=l82 lab=fine_bias}
C {lab_pin.sym} 1220 330 0 0 {name=l83 lab=vdd}
C {lab_pin.sym} 1220 300 0 0 {name=l84 lab=vdd}
T {8 fine units} 1245 290 0 0 0.2 0.2 {}
C {pfet.sym} 1200 420 0 0 {name=N20 l=20n nfin=1}
C {lab_pin.sym} 1220 390 0 0 {name=l85 lab=vring}
C {lab_pin.sym} 1180 420 0 0 {name=l86 lab=fine_b3}
C {lab_pin.sym} 1220 450 0 0 {name=l87 lab=source3}
C {lab_pin.sym} 1220 420 0 0 {name=l88 lab=vdd}
T {switch, keeps source saturated} 1245 410 0 0 0.2 0.2 {}
C {wcap.sym} 1200 560 0 0 {name=Cw9}
C {lab_pin.sym} 1200 560 0 0 {name=l89 lab=fine_b3}
C {wcap.sym} 1300 560 0 0 {name=Cw10}
C {lab_pin.sym} 1300 560 0 0 {name=l90 lab=source3}
C {pfet.sym} 1600 0 0 0 {name=N21 l=20n nfin=1}
C {lab_pin.sym} 1620 -30 0 0 {name=l91 lab=fine_b4}
C {lab_pin.sym} 1580 0 0 0 {name=l92 lab=fine[4]}
C {lab_pin.sym} 1620 30 0 0 {name=l93 lab=vdd}
C {lab_pin.sym} 1620 0 0 0 {name=l94 lab=vdd}
T {input inverter, minimum} 1645 -10 0 0 0.2 0.2 {}
C {nfet.sym} 1600 120 0 0 {name=N22 l=20n nfin=1}
C {lab_pin.sym} 1620 90 0 0 {name=l95 lab=fine_b4}
C {lab_pin.sym} 1580 120 0 0 {name=l96 lab=fine[4]}
C {lab_pin.sym} 1620 150 0 0 {name=l97 lab=0}
C {lab_pin.sym} 1620 120 0 0 {name=l98 lab=0}
T {input inverter, minimum} 1645 110 0 0 0.2 0.2 {}
C {pfet.sym} 1600 300 0 0 {name=N23 l=40n nfin=16}
C {lab_pin.sym} 1620 270 0 0 {name=l99 lab=source4}
C {lab_pin.sym} 1580 300 0 0 {name=l100 lab=fine_bias}
C {lab_pin.sym} 1620 330 0 0 {name=l101 lab=vdd}
C {lab_pin.sym} 1620 300 0 0 {name=l102 lab=vdd}
T {16 fine units} 1645 290 0 0 0.2 0.2 {}
C {pfet.sym} 1600 420 0 0 {name=N24 l=20n nfin=2}
C {lab_pin.sym} 1620 390 0 0 {name=l103 lab=vring}
C {lab_pin.sym} 1580 420 0 0 {name=l104 lab=fine_b4}
C {lab_pin.sym} 1620 450 0 0 {name=l105 lab=source4}
C {lab_pin.sym} 1620 420 0 0 {name=l106 lab=vdd}
T {switch, keeps source saturated} 1645 410 0 0 0.2 0.2 {}
C {wcap.sym} 1600 560 0 0 {name=Cw11}
C {lab_pin.sym} 1600 560 0 0 {name=l107 lab=fine_b4}
C {wcap.sym} 1700 560 0 0 {name=Cw12}
C {lab_pin.sym} 1700 560 0 0 {name=l108 lab=source4}
C {pfet.sym} 2000 0 0 0 {name=N25 l=20n nfin=1}
C {lab_pin.sym} 2020 -30 0 0 {name=l109 lab=fine_b5}
C {lab_pin.sym} 1980 0 0 0 {name=l110 lab=fine[5]}
C {lab_pin.sym} 2020 30 0 0 {name=l111 lab=vdd}
C {lab_pin.sym} 2020 0 0 0 {name=l112 lab=vdd}
T {input inverter, minimum} 2045 -10 0 0 0.2 0.2 {}
C {nfet.sym} 2000 120 0 0 {name=N26 l=20n nfin=1}
C {lab_pin.sym} 2020 90 0 0 {name=l113 lab=fine_b5}
C {lab_pin.sym} 1980 120 0 0 {name=l114 lab=fine[5]}
C {lab_pin.sym} 2020 150 0 0 {name=l115 lab=0}
C {lab_pin.sym} 2020 120 0 0 {name=l116 lab=0}
T {input inverter, minimum} 2045 110 0 0 0.2 0.2 {}
C {pfet.sym} 2000 300 0 0 {name=N27 l=40n nfin=32}
C {lab_pin.sym} 2020 270 0 0 {name=l117 lab=source5}
C {lab_pin.sym} 1980 300 0 0 {name=l118 lab=fine_bias}
C {lab_pin.sym} 2020 330 0 0 {name=l119 lab=vdd}
C {lab_pin.sym} 2020 300 0 0 {name=l120 lab=vdd}
T {32 fine units} 2045 290 0 0 0.2 0.2 {}
C {pfet.sym} 2000 420 0 0 {name=N28 l=20n nfin=4}
C {lab_pin.sym} 2020 390 0 0 {name=l121 lab=vring}
C {lab_pin.sym} 1980 420 0 0 {name=l122 lab=fine_b5}
C {lab_pin.sym} 2020 450 0 0 {name=l123 lab=source5}
C {lab_pin.sym} 2020 420 0 0 {name=l124 lab=vdd}
T {switch, keeps source saturated} 2045 410 0 0 0.2 0.2 {}
C {wcap.sym} 2000 560 0 0 {name=Cw13}
C {lab_pin.sym} 2000 560 0 0 {name=l125 lab=fine_b5}
C {wcap.sym} 2100 560 0 0 {name=Cw14}
C {lab_pin.sym} 2100 560 0 0 {name=l126 lab=source5}
C {pfet.sym} 2400 0 0 0 {name=N29 l=20n nfin=1}
C {lab_pin.sym} 2420 -30 0 0 {name=l127 lab=fine_b6}
C {lab_pin.sym} 2380 0 0 0 {name=l128 lab=fine[6]}
C {lab_pin.sym} 2420 30 0 0 {name=l129 lab=vdd}
C {lab_pin.sym} 2420 0 0 0 {name=l130 lab=vdd}
T {input inverter, minimum} 2445 -10 0 0 0.2 0.2 {}
C {nfet.sym} 2400 120 0 0 {name=N30 l=20n nfin=1}
C {lab_pin.sym} 2420 90 0 0 {name=l131 lab=fine_b6}
C {lab_pin.sym} 2380 120 0 0 {name=l132 lab=fine[6]}
C {lab_pin.sym} 2420 150 0 0 {name=l133 lab=0}
C {lab_pin.sym} 2420 120 0 0 {name=l134 lab=0}
T {input inverter, minimum} 2445 110 0 0 0.2 0.2 {}
C {pfet.sym} 2400 300 0 0 {name=N31 l=40n nfin=64}
C {lab_pin.sym} 2420 270 0 0 {name=l135 lab=source6}
C {lab_pin.sym} 2380 300 0 0 {name=l136 lab=fine_bias}
C {lab_pin.sym} 2420 330 0 0 {name=l137 lab=vdd}
C {lab_pin.sym} 2420 300 0 0 {name=l138 lab=vdd}
T {64 fine units} 2445 290 0 0 0.2 0.2 {}
C {pfet.sym} 2400 420 0 0 {name=N32 l=20n nfin=8}
C {lab_pin.sym} 2420 390 0 0 {name=l139 lab=vring}
C {lab_pin.sym} 2380 420 0 0 {name=l140 lab=fine_b6}
C {lab_pin.sym} 2420 450 0 0 {name=l141 lab=source6}
C {lab_pin.sym} 2420 420 0 0 {name=l142 lab=vdd}
T {switch, keeps source saturated} 2445 410 0 0 0.2 0.2 {}
C {wcap.sym} 2400 560 0 0 {name=Cw15}
C {lab_pin.sym} 2400 560 0 0 {name=l143 lab=fine_b6}
C {wcap.sym} 2500 560 0 0 {name=Cw16}
C {lab_pin.sym} 2500 560 0 0 {name=l144 lab=source6}
C {pfet.sym} 2800 0 0 0 {name=N33 l=20n nfin=1}
C {lab_pin.sym} 2820 -30 0 0 {name=l145 lab=fine_b7}
C {lab_pin.sym} 2780 0 0 0 {name=l146 lab=fine[7]}
C {lab_pin.sym} 2820 30 0 0 {name=l147 lab=vdd}
C {lab_pin.sym} 2820 0 0 0 {name=l148 lab=vdd}
T {input inverter, minimum} 2845 -10 0 0 0.2 0.2 {}
C {nfet.sym} 2800 120 0 0 {name=N34 l=20n nfin=1}
C {lab_pin.sym} 2820 90 0 0 {name=l149 lab=fine_b7}
C {lab_pin.sym} 2780 120 0 0 {name=l150 lab=fine[7]}
C {lab_pin.sym} 2820 150 0 0 {name=l151 lab=0}
C {lab_pin.sym} 2820 120 0 0 {name=l152 lab=0}
T {input inverter, minimum} 2845 110 0 0 0.2 0.2 {}
C {pfet.sym} 2800 300 0 0 {name=N35 l=40n nfin=128}
C {lab_pin.sym} 2820 270 0 0 {name=l153 lab=source7}
C {lab_pin.sym} 2780 300 0 0 {name=l154 lab=fine_bias}
C {lab_pin.sym} 2820 330 0 0 {name=l155 lab=vdd}
C {lab_pin.sym} 2820 300 0 0 {name=l156 lab=vdd}
T {128 fine units} 2845 290 0 0 0.2 0.2 {}
C {pfet.sym} 2800 420 0 0 {name=N36 l=20n nfin=16}
C {lab_pin.sym} 2820 390 0 0 {name=l157 lab=vring}
C {lab_pin.sym} 2780 420 0 0 {name=l158 lab=fine_b7}
C {lab_pin.sym} 2820 450 0 0 {name=l159 lab=source7}
C {lab_pin.sym} 2820 420 0 0 {name=l160 lab=vdd}
T {switch, keeps source saturated} 2845 410 0 0 0.2 0.2 {}
C {wcap.sym} 2800 560 0 0 {name=Cw17}
C {lab_pin.sym} 2800 560 0 0 {name=l161 lab=fine_b7}
C {wcap.sym} 2900 560 0 0 {name=Cw18}
C {lab_pin.sym} 2900 560 0 0 {name=l162 lab=source7}
C {wcap.sym} 3400 560 0 0 {name=Cw19}
C {lab_pin.sym} 3400 560 0 0 {name=l163 lab=vring}
