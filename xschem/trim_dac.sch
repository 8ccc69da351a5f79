v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -600 40 0 0 {name=p2 lab=vss}
C {ipin.sym} -600 80 0 0 {name=p3 lab=trim[7:0]}
C {opin.sym} -600 120 0 0 {name=p4 lab=itrim_a}
C {opin.sym} -600 160 0 0 {name=p5 lab=itrim_b}
T {bit complements, one minimum inverter a bit} 0 0 0 0 0.2 0.2 {}
C {pfet.sym} 0 200 0 0 {name=N1 l=20n nfin=1}
C {lab_pin.sym} 20 170 0 0 {name=l1 lab=bit0_n}
C {lab_pin.sym} -20 200 0 0 {name=l2 lab=trim[0]}
C {lab_pin.sym} 20 230 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 200 0 0 {name=l4 lab=vdd}
T {static input, minimum size} 40 140 0 0 0.2 0.2 {}
C {nfet.sym} 260 200 0 0 {name=N2 l=20n nfin=1}
C {lab_pin.sym} 280 170 0 0 {name=l5 lab=bit0_n}
C {lab_pin.sym} 240 200 0 0 {name=l6 lab=trim[0]}
C {lab_pin.sym} 280 230 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 280 200 0 0 {name=l8 lab=vss}
T {inverter pull-down} 300 140 0 0 0.2 0.2 {}
C {pfet.sym} 520 200 0 0 {name=N3 l=20n nfin=1}
C {lab_pin.sym} 540 170 0 0 {name=l9 lab=bit1_n}
C {lab_pin.sym} 500 200 0 0 {name=l10 lab=trim[1]}
C {lab_pin.sym} 540 230 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 540 200 0 0 {name=l12 lab=vdd}
T {static input, minimum size} 560 140 0 0 0.2 0.2 {}
C {nfet.sym} 780 200 0 0 {name=N4 l=20n nfin=1}
C {lab_pin.sym} 800 170 0 0 {name=l13 lab=bit1_n}
C {lab_pin.sym} 760 200 0 0 {name=l14 lab=trim[1]}
C {lab_pin.sym} 800 230 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 800 200 0 0 {name=l16 lab=vss}
T {inverter pull-down} 820 140 0 0 0.2 0.2 {}
C {pfet.sym} 1040 200 0 0 {name=N5 l=20n nfin=1}
C {lab_pin.sym} 1060 170 0 0 {name=l17 lab=bit2_n}
C {lab_pin.sym} 1020 200 0 0 {name=l18 lab=trim[2]}
C {lab_pin.sym} 1060 230 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 1060 200 0 0 {name=l20 lab=vdd}
T {static input, minimum size} 1080 140 0 0 0.2 0.2 {}
C {nfet.sym} 1300 200 0 0 {name=N6 l=20n nfin=1}
C {lab_pin.sym} 1320 170 0 0 {name=l21 lab=bit2_n}
C {lab_pin.sym} 1280 200 0 0 {name=l22 lab=trim[2]}
C {lab_pin.sym} 1320 230 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 1320 200 0 0 {name=l24 lab=vss}
T {inverter pull-down} 1340 140 0 0 0.2 0.2 {}
C {pfet.sym} 1560 200 0 0 {name=N7 l=20n nfin=1}
C {lab_pin.sym} 1580 170 0 0 {name=l25 lab=bit3_n}
C {lab_pin.sym} 1540 200 0 0 {name=l26 lab=trim[3]}
C {lab_pin.sym} 1580 230 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 1580 200 0 0 {name=l28 lab=vdd}
T {static input, minimum size} 1600 140 0 0 0.2 0.2 {}
C {nfet.sym} 1820 200 0 0 {name=N8 l=20n nfin=1}
C {lab_pin.sym} 1840 170 0 0 {name=l29 lab=bit3_n}
C {lab_pin.sym} 1800 200 0 0 {name=l30 lab=trim[3]}
C {lab_pin.sym} 1840 230 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 1840 200 0 0 {name=l32 lab=vss}
T {inverter pull-down} 1860 140 0 0 0.2 0.2 {}
C {pfet.sym} 2080 200 0 0 {name=N9 l=20n nfin=1}
C {lab_pin.sym} 2100 170 0 0 {name=l33 lab=bit4_n}
C {lab_pin.sym} 2060 200 0 0 {name=l34 lab=trim[4]}
C {lab_pin.sym} 2100 230 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 2100 200 0 0 {name=l36 lab=vdd}
T {static input, minimum size} 2120 140 0 0 0.2 0.2 {}
C {nfet.sym} 2340 200 0 0 {name=N10 l=20n nfin=1}
C {lab_pin.sym} 2360 170 0 0 {name=l37 lab=bit4_n}
C {lab_pin.sym} 2320 200 0 0 {name=l38 lab=trim[4]}
C {lab_pin.sym} 2360 230 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 2360 200 0 0 {name=l40 lab=vss}
T {inverter pull-down} 2380 140 0 0 0.2 0.2 {}
C {pfet.sym} 0 400 0 0 {name=N11 l=20n nfin=1}
C {lab_pin.sym} 20 370 0 0 {name=l41 lab=bit5_n}
C {lab_pin.sym} -20 400 0 0 {name=l42 lab=trim[5]}
C {lab_pin.sym} 20 430 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 20 400 0 0 {name=l44 lab=vdd}
T {static input, minimum size} 40 340 0 0 0.2 0.2 {}
C {nfet.sym} 260 400 0 0 {name=N12 l=20n nfin=1}
C {lab_pin.sym} 280 370 0 0 {name=l45 lab=bit5_n}
C {lab_pin.sym} 240 400 0 0 {name=l46 lab=trim[5]}
C {lab_pin.sym} 280 430 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 280 400 0 0 {name=l48 lab=vss}
T {inverter pull-down} 300 340 0 0 0.2 0.2 {}
C {pfet.sym} 520 400 0 0 {name=N13 l=20n nfin=1}
C {lab_pin.sym} 540 370 0 0 {name=l49 lab=bit6_n}
C {lab_pin.sym} 500 400 0 0 {name=l50 lab=trim[6]}
C {lab_pin.sym} 540 430 0 0 {name=l51 lab=vdd}
C {lab_pin.sym} 540 400 0 0 {name=l52 lab=vdd}
T {static input, minimum size} 560 340 0 0 0.2 0.2 {}
C {nfet.sym} 780 400 0 0 {name=N14 l=20n nfin=1}
C {lab_pin.sym} 800 370 0 0 {name=l53 lab=bit6_n}
C {lab_pin.sym} 760 400 0 0 {name=l54 lab=trim[6]}
C {lab_pin.sym} 800 430 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 800 400 0 0 {name=l56 lab=vss}
T {inverter pull-down} 820 340 0 0 0.2 0.2 {}
C {pfet.sym} 1040 400 0 0 {name=N15 l=20n nfin=1}
C {lab_pin.sym} 1060 370 0 0 {name=l57 lab=bit7_n}
C {lab_pin.sym} 1020 400 0 0 {name=l58 lab=trim[7]}
C {lab_pin.sym} 1060 430 0 0 {name=l59 lab=vdd}
C {lab_pin.sym} 1060 400 0 0 {name=l60 lab=vdd}
T {static input, minimum size} 1080 340 0 0 0.2 0.2 {}
C {nfet.sym} 1300 400 0 0 {name=N16 l=20n nfin=1}
C {lab_pin.sym} 1320 370 0 0 {name=l61 lab=bit7_n}
C {lab_pin.sym} 1280 400 0 0 {name=l62 lab=trim[7]}
C {lab_pin.sym} 1320 430 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 1320 400 0 0 {name=l64 lab=vss}
T {inverter pull-down} 1340 340 0 0 0.2 0.2 {}
T {cascode gate from a replica, so the leg voltage tracks the corner} 0 800 0 0 0.2 0.2 {}
C {res.sym} 0 1000 0 0 {name=R1 m=1 value="\{200k*res_scale\}"}
C {lab_pin.sym} 0 970 0 0 {name=l65 lab=vdd}
C {lab_pin.sym} 0 1030 0 0 {name=l66 lab=vcas}
T {replica current, about 1.6 uA} 30 960 0 0 0.2 0.2 {}
C {nfet.sym} 260 1000 0 0 {name=N17 l=20n nfin=1}
C {lab_pin.sym} 280 970 0 0 {name=l67 lab=vcas}
C {lab_pin.sym} 240 1000 0 0 {name=l68 lab=vcas}
C {lab_pin.sym} 280 1030 0 0 {name=l69 lab=vrep}
C {lab_pin.sym} 280 1000 0 0 {name=l70 lab=vss}
T {replica of one cascode unit} 300 940 0 0 0.2 0.2 {}
C {res.sym} 520 1000 0 0 {name=R2 m=1 value="\{60k*res_scale\}"}
C {lab_pin.sym} 520 970 0 0 {name=l71 lab=vrep}
C {lab_pin.sym} 520 1030 0 0 {name=l72 lab=vss}
T {puts the leg voltage near 0.08 V} 550 960 0 0 0.2 0.2 {}
C {capa.sym} 780 1000 0 0 {name=C1 m=1 value="\{20f*cap_scale\}"}
C {lab_pin.sym} 780 970 0 0 {name=l73 lab=vcas}
C {lab_pin.sym} 780 1030 0 0 {name=l74 lab=vss}
T {quiets the cascode gates} 810 960 0 0 0.2 0.2 {}
T {output cascodes, four units a side that average their offsets} 0 1400 0 0 0.2 0.2 {}
C {nfet.sym} 0 1600 0 0 {name=N18 l=20n nfin=1}
C {lab_pin.sym} 20 1570 0 0 {name=l75 lab=itrim_a}
C {lab_pin.sym} -20 1600 0 0 {name=l76 lab=vcas}
C {lab_pin.sym} 20 1630 0 0 {name=l77 lab=sum_a}
C {lab_pin.sym} 20 1600 0 0 {name=l78 lab=vss}
T {cascode unit a, holds sum_a while va ramps} 40 1540 0 0 0.2 0.2 {}
C {nfet.sym} 260 1600 0 0 {name=N19 l=20n nfin=1}
C {lab_pin.sym} 280 1570 0 0 {name=l79 lab=itrim_a}
C {lab_pin.sym} 240 1600 0 0 {name=l80 lab=vcas}
C {lab_pin.sym} 280 1630 0 0 {name=l81 lab=sum_a}
C {lab_pin.sym} 280 1600 0 0 {name=l82 lab=vss}
T {cascode unit a, holds sum_a while va ramps} 300 1540 0 0 0.2 0.2 {}
C {nfet.sym} 520 1600 0 0 {name=N20 l=20n nfin=1}
C {lab_pin.sym} 540 1570 0 0 {name=l83 lab=itrim_a}
C {lab_pin.sym} 500 1600 0 0 {name=l84 lab=vcas}
C {lab_pin.sym} 540 1630 0 0 {name=l85 lab=sum_a}
C {lab_pin.sym} 540 1600 0 0 {name=l86 lab=vss}
T {cascode unit a, holds sum_a while va ramps} 560 1540 0 0 0.2 0.2 {}
C {nfet.sym} 780 1600 0 0 {name=N21 l=20n nfin=1}
C {lab_pin.sym} 800 1570 0 0 {name=l87 lab=itrim_a}
C {lab_pin.sym} 760 1600 0 0 {name=l88 lab=vcas}
C {lab_pin.sym} 800 1630 0 0 {name=l89 lab=sum_a}
C {lab_pin.sym} 800 1600 0 0 {name=l90 lab=vss}
T {cascode unit a, holds sum_a while va ramps} 820 1540 0 0 0.2 0.2 {}
C {nfet.sym} 1040 1600 0 0 {name=N22 l=20n nfin=1}
C {lab_pin.sym} 1060 1570 0 0 {name=l91 lab=itrim_b}
C {lab_pin.sym} 1020 1600 0 0 {name=l92 lab=vcas}
C {lab_pin.sym} 1060 1630 0 0 {name=l93 lab=sum_b}
C {lab_pin.sym} 1060 1600 0 0 {name=l94 lab=vss}
T {cascode unit b, holds sum_b while vb ramps} 1080 1540 0 0 0.2 0.2 {}
C {nfet.sym} 1300 1600 0 0 {name=N23 l=20n nfin=1}
C {lab_pin.sym} 1320 1570 0 0 {name=l95 lab=itrim_b}
C {lab_pin.sym} 1280 1600 0 0 {name=l96 lab=vcas}
C {lab_pin.sym} 1320 1630 0 0 {name=l97 lab=sum_b}
C {lab_pin.sym} 1320 1600 0 0 {name=l98 lab=vss}
T {cascode unit b, holds sum_b while vb ramps} 1340 1540 0 0 0.2 0.2 {}
C {nfet.sym} 1560 1600 0 0 {name=N24 l=20n nfin=1}
C {lab_pin.sym} 1580 1570 0 0 {name=l99 lab=itrim_b}
C {lab_pin.sym} 1540 1600 0 0 {name=l100 lab=vcas}
C {lab_pin.sym} 1580 1630 0 0 {name=l101 lab=sum_b}
C {lab_pin.sym} 1580 1600 0 0 {name=l102 lab=vss}
T {cascode unit b, holds sum_b while vb ramps} 1600 1540 0 0 0.2 0.2 {}
C {nfet.sym} 1820 1600 0 0 {name=N25 l=20n nfin=1}
C {lab_pin.sym} 1840 1570 0 0 {name=l103 lab=itrim_b}
C {lab_pin.sym} 1800 1600 0 0 {name=l104 lab=vcas}
C {lab_pin.sym} 1840 1630 0 0 {name=l105 lab=sum_b}
C {lab_pin.sym} 1840 1600 0 0 {name=l106 lab=vss}
T {cascode unit b, holds sum_b while vb ramps} 1860 1540 0 0 0.2 0.2 {}
T {side a legs, each on while its offset-binary bit is 0} 0 2000 0 0 0.2 0.2 {}
C {nfet.sym} 0 2200 0 0 {name=N26 l=20n nfin=1}
C {lab_pin.sym} 20 2170 0 0 {name=l107 lab=sum_a}
C {lab_pin.sym} -20 2200 0 0 {name=l108 lab=bit0_n}
C {lab_pin.sym} 20 2230 0 0 {name=l109 lab=leg0_a}
C {lab_pin.sym} 20 2200 0 0 {name=l110 lab=vss}
T {switch, Ron well below its leg} 40 2140 0 0 0.2 0.2 {}
C {res.sym} 260 2200 0 0 {name=R3 m=1 value="\{2650k*res_scale\}"}
C {lab_pin.sym} 260 2170 0 0 {name=l111 lab=leg0_a}
C {lab_pin.sym} 260 2230 0 0 {name=l112 lab=vss}
T {1 unit} 290 2160 0 0 0.2 0.2 {}
C {nfet.sym} 520 2200 0 0 {name=N27 l=20n nfin=1}
C {lab_pin.sym} 540 2170 0 0 {name=l113 lab=sum_a}
C {lab_pin.sym} 500 2200 0 0 {name=l114 lab=bit1_n}
C {lab_pin.sym} 540 2230 0 0 {name=l115 lab=leg1_a}
C {lab_pin.sym} 540 2200 0 0 {name=l116 lab=vss}
T {switch, Ron well below its leg} 560 2140 0 0 0.2 0.2 {}
C {res.sym} 780 2200 0 0 {name=R4 m=1 value="\{1325k*res_scale\}"}
C {lab_pin.sym} 780 2170 0 0 {name=l117 lab=leg1_a}
C {lab_pin.sym} 780 2230 0 0 {name=l118 lab=vss}
T {2 units} 810 2160 0 0 0.2 0.2 {}
C {nfet.sym} 1040 2200 0 0 {name=N28 l=20n nfin=1}
C {lab_pin.sym} 1060 2170 0 0 {name=l119 lab=sum_a}
C {lab_pin.sym} 1020 2200 0 0 {name=l120 lab=bit2_n}
C {lab_pin.sym} 1060 2230 0 0 {name=l121 lab=leg2_a}
C {lab_pin.sym} 1060 2200 0 0 {name=l122 lab=vss}
T {switch, Ron well below its leg} 1080 2140 0 0 0.2 0.2 {}
C {res.sym} 1300 2200 0 0 {name=R5 m=1 value="\{662.5k*res_scale\}"}
C {lab_pin.sym} 1300 2170 0 0 {name=l123 lab=leg2_a}
C {lab_pin.sym} 1300 2230 0 0 {name=l124 lab=vss}
T {4 units} 1330 2160 0 0 0.2 0.2 {}
C {nfet.sym} 1560 2200 0 0 {name=N29 l=20n nfin=1}
C {lab_pin.sym} 1580 2170 0 0 {name=l125 lab=sum_a}
C {lab_pin.sym} 1540 2200 0 0 {name=l126 lab=bit3_n}
C {lab_pin.sym} 1580 2230 0 0 {name=l127 lab=leg3_a}
C {lab_pin.sym} 1580 2200 0 0 {name=l128 lab=vss}
T {switch, Ron about 2.5% of its leg, as bit 3} 1600 2140 0 0 0.2 0.2 {}
C {res.sym} 1820 2200 0 0 {name=R6 m=1 value="\{331.25k*res_scale\}"}
C {lab_pin.sym} 1820 2170 0 0 {name=l129 lab=leg3_a}
C {lab_pin.sym} 1820 2230 0 0 {name=l130 lab=vss}
T {8 units} 1850 2160 0 0 0.2 0.2 {}
C {nfet.sym} 2080 2200 0 0 {name=N30 l=20n nfin=2}
C {lab_pin.sym} 2100 2170 0 0 {name=l131 lab=sum_a}
C {lab_pin.sym} 2060 2200 0 0 {name=l132 lab=bit4_n}
C {lab_pin.sym} 2100 2230 0 0 {name=l133 lab=leg4_a}
C {lab_pin.sym} 2100 2200 0 0 {name=l134 lab=vss}
T {switch, Ron about 2.5% of its leg, as bit 3} 2120 2140 0 0 0.2 0.2 {}
C {res.sym} 2340 2200 0 0 {name=R7 m=1 value="\{165.625k*res_scale\}"}
C {lab_pin.sym} 2340 2170 0 0 {name=l135 lab=leg4_a}
C {lab_pin.sym} 2340 2230 0 0 {name=l136 lab=vss}
T {16 units} 2370 2160 0 0 0.2 0.2 {}
C {nfet.sym} 0 2400 0 0 {name=N31 l=20n nfin=4}
C {lab_pin.sym} 20 2370 0 0 {name=l137 lab=sum_a}
C {lab_pin.sym} -20 2400 0 0 {name=l138 lab=bit5_n}
C {lab_pin.sym} 20 2430 0 0 {name=l139 lab=leg5_a}
C {lab_pin.sym} 20 2400 0 0 {name=l140 lab=vss}
T {switch, Ron about 2.5% of its leg, as bit 3} 40 2340 0 0 0.2 0.2 {}
C {res.sym} 260 2400 0 0 {name=R8 m=1 value="\{82.8125k*res_scale\}"}
C {lab_pin.sym} 260 2370 0 0 {name=l141 lab=leg5_a}
C {lab_pin.sym} 260 2430 0 0 {name=l142 lab=vss}
T {32 units} 290 2360 0 0 0.2 0.2 {}
C {nfet.sym} 520 2400 0 0 {name=N32 l=20n nfin=8}
C {lab_pin.sym} 540 2370 0 0 {name=l143 lab=sum_a}
C {lab_pin.sym} 500 2400 0 0 {name=l144 lab=bit6_n}
C {lab_pin.sym} 540 2430 0 0 {name=l145 lab=leg6_a}
C {lab_pin.sym} 540 2400 0 0 {name=l146 lab=vss}
T {switch, Ron about 2.5% of its leg, as bit 3} 560 2340 0 0 0.2 0.2 {}
C {res.sym} 780 2400 0 0 {name=R9 m=1 value="\{41.4062k*res_scale\}"}
C {lab_pin.sym} 780 2370 0 0 {name=l147 lab=leg6_a}
C {lab_pin.sym} 780 2430 0 0 {name=l148 lab=vss}
T {64 units} 810 2360 0 0 0.2 0.2 {}
C {nfet.sym} 1040 2400 0 0 {name=N33 l=20n nfin=16}
C {lab_pin.sym} 1060 2370 0 0 {name=l149 lab=sum_a}
C {lab_pin.sym} 1020 2400 0 0 {name=l150 lab=trim[7]}
C {lab_pin.sym} 1060 2430 0 0 {name=l151 lab=leg7_a}
C {lab_pin.sym} 1060 2400 0 0 {name=l152 lab=vss}
T {switch, Ron about 2.5% of its leg, as bit 3} 1080 2340 0 0 0.2 0.2 {}
C {res.sym} 1300 2400 0 0 {name=R10 m=1 value="\{20.7031k*res_scale\}"}
C {lab_pin.sym} 1300 2370 0 0 {name=l153 lab=leg7_a}
C {lab_pin.sym} 1300 2430 0 0 {name=l154 lab=vss}
T {128 units} 1330 2360 0 0 0.2 0.2 {}
T {side b legs, each on while its offset-binary bit is 1} 0 2800 0 0 0.2 0.2 {}
C {nfet.sym} 0 3000 0 0 {name=N34 l=20n nfin=1}
C {lab_pin.sym} 20 2970 0 0 {name=l155 lab=sum_b}
C {lab_pin.sym} -20 3000 0 0 {name=l156 lab=trim[0]}
C {lab_pin.sym} 20 3030 0 0 {name=l157 lab=leg0_b}
C {lab_pin.sym} 20 3000 0 0 {name=l158 lab=vss}
T {switch, Ron well below its leg} 40 2940 0 0 0.2 0.2 {}
C {res.sym} 260 3000 0 0 {name=R11 m=1 value="\{2650k*res_scale\}"}
C {lab_pin.sym} 260 2970 0 0 {name=l159 lab=leg0_b}
C {lab_pin.sym} 260 3030 0 0 {name=l160 lab=vss}
T {1 unit} 290 2960 0 0 0.2 0.2 {}
C {nfet.sym} 520 3000 0 0 {name=N35 l=20n nfin=1}
C {lab_pin.sym} 540 2970 0 0 {name=l161 lab=sum_b}
C {lab_pin.sym} 500 3000 0 0 {name=l162 lab=trim[1]}
C {lab_pin.sym} 540 3030 0 0 {name=l163 lab=leg1_b}
C {lab_pin.sym} 540 3000 0 0 {name=l164 lab=vss}
T {switch, Ron well below its leg} 560 2940 0 0 0.2 0.2 {}
C {res.sym} 780 3000 0 0 {name=R12 m=1 value="\{1325k*res_scale\}"}
C {lab_pin.sym} 780 2970 0 0 {name=l165 lab=leg1_b}
C {lab_pin.sym} 780 3030 0 0 {name=l166 lab=vss}
T {2 units} 810 2960 0 0 0.2 0.2 {}
C {nfet.sym} 1040 3000 0 0 {name=N36 l=20n nfin=1}
C {lab_pin.sym} 1060 2970 0 0 {name=l167 lab=sum_b}
C {lab_pin.sym} 1020 3000 0 0 {name=l168 lab=trim[2]}
C {lab_pin.sym} 1060 3030 0 0 {name=l169 lab=leg2_b}
C {lab_pin.sym} 1060 3000 0 0 {name=l170 lab=vss}
T {switch, Ron well below its leg} 1080 2940 0 0 0.2 0.2 {}
C {res.sym} 1300 3000 0 0 {name=R13 m=1 value="\{662.5k*res_scale\}"}
C {lab_pin.sym} 1300 2970 0 0 {name=l171 lab=leg2_b}
C {lab_pin.sym} 1300 3030 0 0 {name=l172 lab=vss}
T {4 units} 1330 2960 0 0 0.2 0.2 {}
C {nfet.sym} 1560 3000 0 0 {name=N37 l=20n nfin=1}
C {lab_pin.sym} 1580 2970 0 0 {name=l173 lab=sum_b}
C {lab_pin.sym} 1540 3000 0 0 {name=l174 lab=trim[3]}
C {lab_pin.sym} 1580 3030 0 0 {name=l175 lab=leg3_b}
C {lab_pin.sym} 1580 3000 0 0 {name=l176 lab=vss}
T {switch, Ron about 2.5% of its leg, as bit 3} 1600 2940 0 0 0.2 0.2 {}
C {res.sym} 1820 3000 0 0 {name=R14 m=1 value="\{331.25k*res_scale\}"}
C {lab_pin.sym} 1820 2970 0 0 {name=l177 lab=leg3_b}
C {lab_pin.sym} 1820 3030 0 0 {name=l178 lab=vss}
T {8 units} 1850 2960 0 0 0.2 0.2 {}
C {nfet.sym} 2080 3000 0 0 {name=N38 l=20n nfin=2}
C {lab_pin.sym} 2100 2970 0 0 {name=l179 lab=sum_b}
C {lab_pin.sym} 2060 3000 0 0 {name=l180 lab=trim[4]}
C {lab_pin.sym} 2100 3030 0 0 {name=l181 lab=leg4_b}
C {lab_pin.sym} 2100 3000 0 0 {name=l182 lab=vss}
T {switch, Ron about 2.5% of its leg, as bit 3} 2120 2940 0 0 0.2 0.2 {}
C {res.sym} 2340 3000 0 0 {name=R15 m=1 value="\{165.625k*res_scale\}"}
C {lab_pin.sym} 2340 2970 0 0 {name=l183 lab=leg4_b}
C {lab_pin.sym} 2340 3030 0 0 {name=l184 lab=vss}
T {16 units} 2370 2960 0 0 0.2 0.2 {}
C {nfet.sym} 0 3200 0 0 {name=N39 l=20n nfin=4}
C {lab_pin.sym} 20 3170 0 0 {name=l185 lab=sum_b}
C {lab_pin.sym} -20 3200 0 0 {name=l186 lab=trim[5]}
C {lab_pin.sym} 20 3230 0 0 {name=l187 lab=leg5_b}
C {lab_pin.sym} 20 3200 0 0 {name=l188 lab=vss}
T {switch, Ron about 2.5% of its leg, as bit 3} 40 3140 0 0 0.2 0.2 {}
C {res.sym} 260 3200 0 0 {name=R16 m=1 value="\{82.8125k*res_scale\}"}
C {lab_pin.sym} 260 3170 0 0 {name=l189 lab=leg5_b}
C {lab_pin.sym} 260 3230 0 0 {name=l190 lab=vss}
T {32 units} 290 3160 0 0 0.2 0.2 {}
C {nfet.sym} 520 3200 0 0 {name=N40 l=20n nfin=8}
C {lab_pin.sym} 540 3170 0 0 {name=l191 lab=sum_b}
C {lab_pin.sym} 500 3200 0 0 {name=l192 lab=trim[6]}
C {lab_pin.sym} 540 3230 0 0 {name=l193 lab=leg6_b}
C {lab_pin.sym} 540 3200 0 0 {name=l194 lab=vss}
T {switch, Ron about 2.5% of its leg, as bit 3} 560 3140 0 0 0.2 0.2 {}
C {res.sym} 780 3200 0 0 {name=R17 m=1 value="\{41.4062k*res_scale\}"}
C {lab_pin.sym} 780 3170 0 0 {name=l195 lab=leg6_b}
C {lab_pin.sym} 780 3230 0 0 {name=l196 lab=vss}
T {64 units} 810 3160 0 0 0.2 0.2 {}
C {nfet.sym} 1040 3200 0 0 {name=N41 l=20n nfin=16}
C {lab_pin.sym} 1060 3170 0 0 {name=l197 lab=sum_b}
C {lab_pin.sym} 1020 3200 0 0 {name=l198 lab=bit7_n}
C {lab_pin.sym} 1060 3230 0 0 {name=l199 lab=leg7_b}
C {lab_pin.sym} 1060 3200 0 0 {name=l200 lab=vss}
T {switch, Ron about 2.5% of its leg, as bit 3} 1080 3140 0 0 0.2 0.2 {}
C {res.sym} 1300 3200 0 0 {name=R18 m=1 value="\{20.7031k*res_scale\}"}
C {lab_pin.sym} 1300 3170 0 0 {name=l201 lab=leg7_b}
C {lab_pin.sym} 1300 3230 0 0 {name=l202 lab=vss}
T {128 units} 1330 3160 0 0 0.2 0.2 {}
T {fixed legs keep both cascodes on at the ends of the code range} 0 3600 0 0 0.2 0.2 {}
C {res.sym} 0 3800 0 0 {name=R19 m=1 value="\{80.303k*res_scale\}"}
C {lab_pin.sym} 0 3770 0 0 {name=l203 lab=sum_a}
C {lab_pin.sym} 0 3830 0 0 {name=l204 lab=vss}
T {33 units, one more than b balances code 0} 30 3760 0 0 0.2 0.2 {}
C {res.sym} 260 3800 0 0 {name=R20 m=1 value="\{82.8125k*res_scale\}"}
C {lab_pin.sym} 260 3770 0 0 {name=l205 lab=sum_b}
C {lab_pin.sym} 260 3830 0 0 {name=l206 lab=vss}
T {32 units} 290 3760 0 0 0.2 0.2 {}
C {wcap.sym} 0 4200 0 0 {name=Cw1}
C {lab_pin.sym} 0 4200 0 0 {name=l207 lab=bit0_n}
C {wcap.sym} 260 4200 0 0 {name=Cw2}
C {lab_pin.sym} 260 4200 0 0 {name=l208 lab=bit1_n}
C {wcap.sym} 520 4200 0 0 {name=Cw3}
C {lab_pin.sym} 520 4200 0 0 {name=l209 lab=bit2_n}
C {wcap.sym} 780 4200 0 0 {name=Cw4}
C {lab_pin.sym} 780 4200 0 0 {name=l210 lab=bit3_n}
C {wcap.sym} 1040 4200 0 0 {name=Cw5}
C {lab_pin.sym} 1040 4200 0 0 {name=l211 lab=bit4_n}
C {wcap.sym} 1300 4200 0 0 {name=Cw6}
C {lab_pin.sym} 1300 4200 0 0 {name=l212 lab=bit5_n}
C {wcap.sym} 1560 4200 0 0 {name=Cw7}
C {lab_pin.sym} 1560 4200 0 0 {name=l213 lab=bit6_n}
C {wcap.sym} 1820 4200 0 0 {name=Cw8}
C {lab_pin.sym} 1820 4200 0 0 {name=l214 lab=bit7_n}
C {wcap.sym} 2080 4200 0 0 {name=Cw9}
C {lab_pin.sym} 2080 4200 0 0 {name=l215 lab=vcas}
C {wcap.sym} 2340 4200 0 0 {name=Cw10}
C {lab_pin.sym} 2340 4200 0 0 {name=l216 lab=vrep}
C {wcap.sym} 0 4280 0 0 {name=Cw11}
C {lab_pin.sym} 0 4280 0 0 {name=l217 lab=sum_a}
C {wcap.sym} 260 4280 0 0 {name=Cw12}
C {lab_pin.sym} 260 4280 0 0 {name=l218 lab=sum_b}
C {wcap.sym} 520 4280 0 0 {name=Cw13}
C {lab_pin.sym} 520 4280 0 0 {name=l219 lab=itrim_a}
C {wcap.sym} 780 4280 0 0 {name=Cw14}
C {lab_pin.sym} 780 4280 0 0 {name=l220 lab=itrim_b}
C {wcap.sym} 1040 4280 0 0 {name=Cw15}
C {lab_pin.sym} 1040 4280 0 0 {name=l221 lab=leg0_a}
C {wcap.sym} 1300 4280 0 0 {name=Cw16}
C {lab_pin.sym} 1300 4280 0 0 {name=l222 lab=leg1_a}
C {wcap.sym} 1560 4280 0 0 {name=Cw17}
C {lab_pin.sym} 1560 4280 0 0 {name=l223 lab=leg2_a}
C {wcap.sym} 1820 4280 0 0 {name=Cw18}
C {lab_pin.sym} 1820 4280 0 0 {name=l224 lab=leg3_a}
C {wcap.sym} 2080 4280 0 0 {name=Cw19}
C {lab_pin.sym} 2080 4280 0 0 {name=l225 lab=leg4_a}
C {wcap.sym} 2340 4280 0 0 {name=Cw20}
C {lab_pin.sym} 2340 4280 0 0 {name=l226 lab=leg5_a}
C {wcap.sym} 0 4360 0 0 {name=Cw21}
C {lab_pin.sym} 0 4360 0 0 {name=l227 lab=leg6_a}
C {wcap.sym} 260 4360 0 0 {name=Cw22}
C {lab_pin.sym} 260 4360 0 0 {name=l228 lab=leg7_a}
C {wcap.sym} 520 4360 0 0 {name=Cw23}
C {lab_pin.sym} 520 4360 0 0 {name=l229 lab=leg0_b}
C {wcap.sym} 780 4360 0 0 {name=Cw24}
C {lab_pin.sym} 780 4360 0 0 {name=l230 lab=leg1_b}
C {wcap.sym} 1040 4360 0 0 {name=Cw25}
C {lab_pin.sym} 1040 4360 0 0 {name=l231 lab=leg2_b}
C {wcap.sym} 1300 4360 0 0 {name=Cw26}
C {lab_pin.sym} 1300 4360 0 0 {name=l232 lab=leg3_b}
C {wcap.sym} 1560 4360 0 0 {name=Cw27}
C {lab_pin.sym} 1560 4360 0 0 {name=l233 lab=leg4_b}
C {wcap.sym} 1820 4360 0 0 {name=Cw28}
C {lab_pin.sym} 1820 4360 0 0 {name=l234 lab=leg5_b}
C {wcap.sym} 2080 4360 0 0 {name=Cw29}
C {lab_pin.sym} 2080 4360 0 0 {name=l235 lab=leg6_b}
C {wcap.sym} 2340 4360 0 0 {name=Cw30}
C {lab_pin.sym} 2340 4360 0 0 {name=l236 lab=leg7_b}
