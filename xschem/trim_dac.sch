v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -600 40 0 0 {name=p2 lab=vss}
C {ipin.sym} -600 80 0 0 {name=p3 lab=trim[6:0]}
C {opin.sym} -600 120 0 0 {name=p4 lab=itrim_a}
C {opin.sym} -600 160 0 0 {name=p5 lab=itrim_b}
T {two inverters a bit, so the input sees one small gate} 0 0 0 0 0.2 0.2 {}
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
C {pfet.sym} 2600 200 0 0 {name=N11 l=20n nfin=1}
C {lab_pin.sym} 2620 170 0 0 {name=l41 lab=bit5_n}
C {lab_pin.sym} 2580 200 0 0 {name=l42 lab=trim[5]}
C {lab_pin.sym} 2620 230 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 2620 200 0 0 {name=l44 lab=vdd}
T {static input, minimum size} 2640 140 0 0 0.2 0.2 {}
C {nfet.sym} 2860 200 0 0 {name=N12 l=20n nfin=1}
C {lab_pin.sym} 2880 170 0 0 {name=l45 lab=bit5_n}
C {lab_pin.sym} 2840 200 0 0 {name=l46 lab=trim[5]}
C {lab_pin.sym} 2880 230 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 2880 200 0 0 {name=l48 lab=vss}
T {inverter pull-down} 2900 140 0 0 0.2 0.2 {}
C {pfet.sym} 3120 200 0 0 {name=N13 l=20n nfin=1}
C {lab_pin.sym} 3140 170 0 0 {name=l49 lab=bit6_n}
C {lab_pin.sym} 3100 200 0 0 {name=l50 lab=trim[6]}
C {lab_pin.sym} 3140 230 0 0 {name=l51 lab=vdd}
C {lab_pin.sym} 3140 200 0 0 {name=l52 lab=vdd}
T {static input, minimum size} 3160 140 0 0 0.2 0.2 {}
C {nfet.sym} 3380 200 0 0 {name=N14 l=20n nfin=1}
C {lab_pin.sym} 3400 170 0 0 {name=l53 lab=bit6_n}
C {lab_pin.sym} 3360 200 0 0 {name=l54 lab=trim[6]}
C {lab_pin.sym} 3400 230 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 3400 200 0 0 {name=l56 lab=vss}
T {inverter pull-down} 3420 140 0 0 0.2 0.2 {}
T {reference, 16 units} 0 400 0 0 0.2 0.2 {}
C {res.sym} 0 600 0 0 {name=R1 m=1 value="\{900k*res_scale\}"}
C {lab_pin.sym} 0 570 0 0 {name=l57 lab=vdd}
C {lab_pin.sym} 0 630 0 0 {name=l58 lab=tbias}
T {16 unit currents} 30 560 0 0 0.2 0.2 {}
C {capa.sym} 260 600 0 0 {name=C1 m=1 value="\{20f*cap_scale\}"}
C {lab_pin.sym} 260 570 0 0 {name=l59 lab=tbias}
C {lab_pin.sym} 260 630 0 0 {name=l60 lab=vss}
T {quiets the shared gate} 290 560 0 0 0.2 0.2 {}
C {nfet.sym} 520 600 0 0 {name=N15 l=200n nfin=16}
C {lab_pin.sym} 540 570 0 0 {name=l61 lab=tbias}
C {lab_pin.sym} 500 600 0 0 {name=l62 lab=tbias}
C {lab_pin.sym} 540 630 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 540 600 0 0 {name=l64 lab=vss}
T {16 unit fins, long for matching} 560 540 0 0 0.2 0.2 {}
T {binary group sinks, every unit steered to a or b} 0 800 0 0 0.2 0.2 {}
C {nfet.sym} 0 1000 0 0 {name=N16 l=200n nfin=1}
C {lab_pin.sym} 20 970 0 0 {name=l65 lab=group0}
C {lab_pin.sym} -20 1000 0 0 {name=l66 lab=tbias}
C {lab_pin.sym} 20 1030 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 20 1000 0 0 {name=l68 lab=vss}
T {1 unit fin of group 0} 40 940 0 0 0.2 0.2 {}
C {nfet.sym} 260 1000 0 0 {name=N17 l=200n nfin=2}
C {lab_pin.sym} 280 970 0 0 {name=l69 lab=group1}
C {lab_pin.sym} 240 1000 0 0 {name=l70 lab=tbias}
C {lab_pin.sym} 280 1030 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 280 1000 0 0 {name=l72 lab=vss}
T {2 unit fins of group 1} 300 940 0 0 0.2 0.2 {}
C {nfet.sym} 520 1000 0 0 {name=N18 l=200n nfin=4}
C {lab_pin.sym} 540 970 0 0 {name=l73 lab=group2}
C {lab_pin.sym} 500 1000 0 0 {name=l74 lab=tbias}
C {lab_pin.sym} 540 1030 0 0 {name=l75 lab=vss}
C {lab_pin.sym} 540 1000 0 0 {name=l76 lab=vss}
T {4 unit fins of group 2} 560 940 0 0 0.2 0.2 {}
C {nfet.sym} 780 1000 0 0 {name=N19 l=200n nfin=8}
C {lab_pin.sym} 800 970 0 0 {name=l77 lab=group3}
C {lab_pin.sym} 760 1000 0 0 {name=l78 lab=tbias}
C {lab_pin.sym} 800 1030 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 800 1000 0 0 {name=l80 lab=vss}
T {8 unit fins of group 3} 820 940 0 0 0.2 0.2 {}
C {nfet.sym} 1040 1000 0 0 {name=N20 l=200n nfin=16}
C {lab_pin.sym} 1060 970 0 0 {name=l81 lab=group4}
C {lab_pin.sym} 1020 1000 0 0 {name=l82 lab=tbias}
C {lab_pin.sym} 1060 1030 0 0 {name=l83 lab=vss}
C {lab_pin.sym} 1060 1000 0 0 {name=l84 lab=vss}
T {16 unit fins of group 4} 1080 940 0 0 0.2 0.2 {}
C {nfet.sym} 1300 1000 0 0 {name=N21 l=200n nfin=32}
C {lab_pin.sym} 1320 970 0 0 {name=l85 lab=group5}
C {lab_pin.sym} 1280 1000 0 0 {name=l86 lab=tbias}
C {lab_pin.sym} 1320 1030 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 1320 1000 0 0 {name=l88 lab=vss}
T {32 unit fins of group 5} 1340 940 0 0 0.2 0.2 {}
C {nfet.sym} 1560 1000 0 0 {name=N22 l=200n nfin=64}
C {lab_pin.sym} 1580 970 0 0 {name=l89 lab=group6}
C {lab_pin.sym} 1540 1000 0 0 {name=l90 lab=tbias}
C {lab_pin.sym} 1580 1030 0 0 {name=l91 lab=vss}
C {lab_pin.sym} 1580 1000 0 0 {name=l92 lab=vss}
T {64 unit fins of group 6} 1600 940 0 0 0.2 0.2 {}
C {nfet.sym} 1820 1000 0 0 {name=N23 l=200n nfin=1}
C {lab_pin.sym} 1840 970 0 0 {name=l93 lab=sum_a}
C {lab_pin.sym} 1800 1000 0 0 {name=l94 lab=tbias}
C {lab_pin.sym} 1840 1030 0 0 {name=l95 lab=vss}
C {lab_pin.sym} 1840 1000 0 0 {name=l96 lab=vss}
T {fixed unit, code 0 is balanced} 1860 940 0 0 0.2 0.2 {}
T {cascodes hold the group nodes still while va and vb ramp} 0 1200 0 0 0.2 0.2 {}
C {res.sym} 0 1400 0 0 {name=R2 m=1 value="\{300k*res_scale\}"}
C {lab_pin.sym} 0 1370 0 0 {name=l97 lab=vdd}
C {lab_pin.sym} 0 1430 0 0 {name=l98 lab=vcas}
T {vcas near 0.4 V} 30 1360 0 0 0.2 0.2 {}
C {res.sym} 260 1400 0 0 {name=R3 m=1 value="\{400k*res_scale\}"}
C {lab_pin.sym} 260 1370 0 0 {name=l99 lab=vcas}
C {lab_pin.sym} 260 1430 0 0 {name=l100 lab=vss}
T {divider, 1 uA} 290 1360 0 0 0.2 0.2 {}
C {capa.sym} 520 1400 0 0 {name=C2 m=1 value="\{20f*cap_scale\}"}
C {lab_pin.sym} 520 1370 0 0 {name=l101 lab=vcas}
C {lab_pin.sym} 520 1430 0 0 {name=l102 lab=vss}
T {quiets the cascode gates} 550 1360 0 0 0.2 0.2 {}
C {nfet.sym} 780 1400 0 0 {name=N24 l=20n nfin=2}
C {lab_pin.sym} 800 1370 0 0 {name=l103 lab=itrim_a}
C {lab_pin.sym} 760 1400 0 0 {name=l104 lab=vcas}
C {lab_pin.sym} 800 1430 0 0 {name=l105 lab=sum_a}
C {lab_pin.sym} 800 1400 0 0 {name=l106 lab=vss}
T {cascode a} 820 1340 0 0 0.2 0.2 {}
C {nfet.sym} 1040 1400 0 0 {name=N25 l=20n nfin=2}
C {lab_pin.sym} 1060 1370 0 0 {name=l107 lab=itrim_b}
C {lab_pin.sym} 1020 1400 0 0 {name=l108 lab=vcas}
C {lab_pin.sym} 1060 1430 0 0 {name=l109 lab=sum_b}
C {lab_pin.sym} 1060 1400 0 0 {name=l110 lab=vss}
T {cascode b} 1080 1340 0 0 0.2 0.2 {}
T {steering: a one sends its group to b, except the sign bit} 0 1600 0 0 0.2 0.2 {}
C {nfet.sym} 0 1800 0 0 {name=N26 l=20n nfin=1}
C {lab_pin.sym} 20 1770 0 0 {name=l111 lab=sum_b}
C {lab_pin.sym} -20 1800 0 0 {name=l112 lab=bit0_p}
C {lab_pin.sym} 20 1830 0 0 {name=l113 lab=group0}
C {lab_pin.sym} 20 1800 0 0 {name=l114 lab=vss}
T {fins follow group current} 40 1740 0 0 0.2 0.2 {}
C {nfet.sym} 260 1800 0 0 {name=N27 l=20n nfin=1}
C {lab_pin.sym} 280 1770 0 0 {name=l115 lab=sum_a}
C {lab_pin.sym} 240 1800 0 0 {name=l116 lab=bit0_n}
C {lab_pin.sym} 280 1830 0 0 {name=l117 lab=group0}
C {lab_pin.sym} 280 1800 0 0 {name=l118 lab=vss}
T {fins follow group current} 300 1740 0 0 0.2 0.2 {}
C {nfet.sym} 520 1800 0 0 {name=N28 l=20n nfin=1}
C {lab_pin.sym} 540 1770 0 0 {name=l119 lab=sum_b}
C {lab_pin.sym} 500 1800 0 0 {name=l120 lab=bit1_p}
C {lab_pin.sym} 540 1830 0 0 {name=l121 lab=group1}
C {lab_pin.sym} 540 1800 0 0 {name=l122 lab=vss}
T {fins follow group current} 560 1740 0 0 0.2 0.2 {}
C {nfet.sym} 780 1800 0 0 {name=N29 l=20n nfin=1}
C {lab_pin.sym} 800 1770 0 0 {name=l123 lab=sum_a}
C {lab_pin.sym} 760 1800 0 0 {name=l124 lab=bit1_n}
C {lab_pin.sym} 800 1830 0 0 {name=l125 lab=group1}
C {lab_pin.sym} 800 1800 0 0 {name=l126 lab=vss}
T {fins follow group current} 820 1740 0 0 0.2 0.2 {}
C {nfet.sym} 1040 1800 0 0 {name=N30 l=20n nfin=1}
C {lab_pin.sym} 1060 1770 0 0 {name=l127 lab=sum_b}
C {lab_pin.sym} 1020 1800 0 0 {name=l128 lab=bit2_p}
C {lab_pin.sym} 1060 1830 0 0 {name=l129 lab=group2}
C {lab_pin.sym} 1060 1800 0 0 {name=l130 lab=vss}
T {fins follow group current} 1080 1740 0 0 0.2 0.2 {}
C {nfet.sym} 1300 1800 0 0 {name=N31 l=20n nfin=1}
C {lab_pin.sym} 1320 1770 0 0 {name=l131 lab=sum_a}
C {lab_pin.sym} 1280 1800 0 0 {name=l132 lab=bit2_n}
C {lab_pin.sym} 1320 1830 0 0 {name=l133 lab=group2}
C {lab_pin.sym} 1320 1800 0 0 {name=l134 lab=vss}
T {fins follow group current} 1340 1740 0 0 0.2 0.2 {}
C {nfet.sym} 1560 1800 0 0 {name=N32 l=20n nfin=1}
C {lab_pin.sym} 1580 1770 0 0 {name=l135 lab=sum_b}
C {lab_pin.sym} 1540 1800 0 0 {name=l136 lab=bit3_p}
C {lab_pin.sym} 1580 1830 0 0 {name=l137 lab=group3}
C {lab_pin.sym} 1580 1800 0 0 {name=l138 lab=vss}
T {fins follow group current} 1600 1740 0 0 0.2 0.2 {}
C {nfet.sym} 1820 1800 0 0 {name=N33 l=20n nfin=1}
C {lab_pin.sym} 1840 1770 0 0 {name=l139 lab=sum_a}
C {lab_pin.sym} 1800 1800 0 0 {name=l140 lab=bit3_n}
C {lab_pin.sym} 1840 1830 0 0 {name=l141 lab=group3}
C {lab_pin.sym} 1840 1800 0 0 {name=l142 lab=vss}
T {fins follow group current} 1860 1740 0 0 0.2 0.2 {}
C {nfet.sym} 2080 1800 0 0 {name=N34 l=20n nfin=2}
C {lab_pin.sym} 2100 1770 0 0 {name=l143 lab=sum_b}
C {lab_pin.sym} 2060 1800 0 0 {name=l144 lab=bit4_p}
C {lab_pin.sym} 2100 1830 0 0 {name=l145 lab=group4}
C {lab_pin.sym} 2100 1800 0 0 {name=l146 lab=vss}
T {fins follow group current} 2120 1740 0 0 0.2 0.2 {}
C {nfet.sym} 2340 1800 0 0 {name=N35 l=20n nfin=2}
C {lab_pin.sym} 2360 1770 0 0 {name=l147 lab=sum_a}
C {lab_pin.sym} 2320 1800 0 0 {name=l148 lab=bit4_n}
C {lab_pin.sym} 2360 1830 0 0 {name=l149 lab=group4}
C {lab_pin.sym} 2360 1800 0 0 {name=l150 lab=vss}
T {fins follow group current} 2380 1740 0 0 0.2 0.2 {}
C {nfet.sym} 2600 1800 0 0 {name=N36 l=20n nfin=4}
C {lab_pin.sym} 2620 1770 0 0 {name=l151 lab=sum_b}
C {lab_pin.sym} 2580 1800 0 0 {name=l152 lab=bit5_p}
C {lab_pin.sym} 2620 1830 0 0 {name=l153 lab=group5}
C {lab_pin.sym} 2620 1800 0 0 {name=l154 lab=vss}
T {fins follow group current} 2640 1740 0 0 0.2 0.2 {}
C {nfet.sym} 2860 1800 0 0 {name=N37 l=20n nfin=4}
C {lab_pin.sym} 2880 1770 0 0 {name=l155 lab=sum_a}
C {lab_pin.sym} 2840 1800 0 0 {name=l156 lab=bit5_n}
C {lab_pin.sym} 2880 1830 0 0 {name=l157 lab=group5}
C {lab_pin.sym} 2880 1800 0 0 {name=l158 lab=vss}
T {fins follow group current} 2900 1740 0 0 0.2 0.2 {}
C {nfet.sym} 3120 1800 0 0 {name=N38 l=20n nfin=8}
C {lab_pin.sym} 3140 1770 0 0 {name=l159 lab=sum_b}
C {lab_pin.sym} 3100 1800 0 0 {name=l160 lab=bit6_n}
C {lab_pin.sym} 3140 1830 0 0 {name=l161 lab=group6}
C {lab_pin.sym} 3140 1800 0 0 {name=l162 lab=vss}
T {sign bit, set sends 64 to a} 3160 1740 0 0 0.2 0.2 {}
C {nfet.sym} 3380 1800 0 0 {name=N39 l=20n nfin=8}
C {lab_pin.sym} 3400 1770 0 0 {name=l163 lab=sum_a}
C {lab_pin.sym} 3360 1800 0 0 {name=l164 lab=bit6_p}
C {lab_pin.sym} 3400 1830 0 0 {name=l165 lab=group6}
C {lab_pin.sym} 3400 1800 0 0 {name=l166 lab=vss}
T {sign bit, set sends 64 to a} 3420 1740 0 0 0.2 0.2 {}
C {wcap.sym} 0 2200 0 0 {name=Cw1}
C {lab_pin.sym} 0 2200 0 0 {name=l167 lab=bit0_n}
C {wcap.sym} 260 2200 0 0 {name=Cw2}
C {lab_pin.sym} 260 2200 0 0 {name=l168 lab=bit1_n}
C {wcap.sym} 520 2200 0 0 {name=Cw3}
C {lab_pin.sym} 520 2200 0 0 {name=l169 lab=bit2_n}
C {wcap.sym} 780 2200 0 0 {name=Cw4}
C {lab_pin.sym} 780 2200 0 0 {name=l170 lab=bit3_n}
C {wcap.sym} 1040 2200 0 0 {name=Cw5}
C {lab_pin.sym} 1040 2200 0 0 {name=l171 lab=bit4_n}
C {wcap.sym} 1300 2200 0 0 {name=Cw6}
C {lab_pin.sym} 1300 2200 0 0 {name=l172 lab=bit5_n}
C {wcap.sym} 1560 2200 0 0 {name=Cw7}
C {lab_pin.sym} 1560 2200 0 0 {name=l173 lab=bit6_n}
C {wcap.sym} 1820 2200 0 0 {name=Cw8}
C {lab_pin.sym} 1820 2200 0 0 {name=l174 lab=tbias}
C {wcap.sym} 2080 2200 0 0 {name=Cw9}
C {lab_pin.sym} 2080 2200 0 0 {name=l175 lab=group0}
C {wcap.sym} 2340 2200 0 0 {name=Cw10}
C {lab_pin.sym} 2340 2200 0 0 {name=l176 lab=group1}
C {wcap.sym} 0 2280 0 0 {name=Cw11}
C {lab_pin.sym} 0 2280 0 0 {name=l177 lab=group2}
C {wcap.sym} 260 2280 0 0 {name=Cw12}
C {lab_pin.sym} 260 2280 0 0 {name=l178 lab=group3}
C {wcap.sym} 520 2280 0 0 {name=Cw13}
C {lab_pin.sym} 520 2280 0 0 {name=l179 lab=group4}
C {wcap.sym} 780 2280 0 0 {name=Cw14}
C {lab_pin.sym} 780 2280 0 0 {name=l180 lab=group5}
C {wcap.sym} 1040 2280 0 0 {name=Cw15}
C {lab_pin.sym} 1040 2280 0 0 {name=l181 lab=group6}
C {wcap.sym} 1300 2280 0 0 {name=Cw16}
C {lab_pin.sym} 1300 2280 0 0 {name=l182 lab=sum_a}
C {wcap.sym} 1560 2280 0 0 {name=Cw17}
C {lab_pin.sym} 1560 2280 0 0 {name=l183 lab=vcas}
C {wcap.sym} 1820 2280 0 0 {name=Cw18}
C {lab_pin.sym} 1820 2280 0 0 {name=l184 lab=itrim_a}
C {wcap.sym} 2080 2280 0 0 {name=Cw19}
C {lab_pin.sym} 2080 2280 0 0 {name=l185 lab=itrim_b}
C {wcap.sym} 2340 2280 0 0 {name=Cw20}
C {lab_pin.sym} 2340 2280 0 0 {name=l186 lab=sum_b}
T {true bits for the steering switches} 0 2500 0 0 0.2 0.2 {}
C {pfet.sym} 0 2600 0 0 {name=N40 l=20n nfin=1}
C {lab_pin.sym} 20 2570 0 0 {name=l187 lab=bit0_p}
C {lab_pin.sym} -20 2600 0 0 {name=l188 lab=bit0_n}
C {lab_pin.sym} 20 2630 0 0 {name=l189 lab=vdd}
C {lab_pin.sym} 20 2600 0 0 {name=l190 lab=vdd}
T {restores the true bit} 40 2540 0 0 0.2 0.2 {}
C {nfet.sym} 260 2600 0 0 {name=N41 l=20n nfin=1}
C {lab_pin.sym} 280 2570 0 0 {name=l191 lab=bit0_p}
C {lab_pin.sym} 240 2600 0 0 {name=l192 lab=bit0_n}
C {lab_pin.sym} 280 2630 0 0 {name=l193 lab=vss}
C {lab_pin.sym} 280 2600 0 0 {name=l194 lab=vss}
T {inverter pull-down} 300 2540 0 0 0.2 0.2 {}
C {wcap.sym} 0 2800 0 0 {name=Cw21}
C {lab_pin.sym} 0 2800 0 0 {name=l195 lab=bit0_p}
C {pfet.sym} 520 2600 0 0 {name=N42 l=20n nfin=1}
C {lab_pin.sym} 540 2570 0 0 {name=l196 lab=bit1_p}
C {lab_pin.sym} 500 2600 0 0 {name=l197 lab=bit1_n}
C {lab_pin.sym} 540 2630 0 0 {name=l198 lab=vdd}
C {lab_pin.sym} 540 2600 0 0 {name=l199 lab=vdd}
T {restores the true bit} 560 2540 0 0 0.2 0.2 {}
C {nfet.sym} 780 2600 0 0 {name=N43 l=20n nfin=1}
C {lab_pin.sym} 800 2570 0 0 {name=l200 lab=bit1_p}
C {lab_pin.sym} 760 2600 0 0 {name=l201 lab=bit1_n}
C {lab_pin.sym} 800 2630 0 0 {name=l202 lab=vss}
C {lab_pin.sym} 800 2600 0 0 {name=l203 lab=vss}
T {inverter pull-down} 820 2540 0 0 0.2 0.2 {}
C {wcap.sym} 520 2800 0 0 {name=Cw22}
C {lab_pin.sym} 520 2800 0 0 {name=l204 lab=bit1_p}
C {pfet.sym} 1040 2600 0 0 {name=N44 l=20n nfin=1}
C {lab_pin.sym} 1060 2570 0 0 {name=l205 lab=bit2_p}
C {lab_pin.sym} 1020 2600 0 0 {name=l206 lab=bit2_n}
C {lab_pin.sym} 1060 2630 0 0 {name=l207 lab=vdd}
C {lab_pin.sym} 1060 2600 0 0 {name=l208 lab=vdd}
T {restores the true bit} 1080 2540 0 0 0.2 0.2 {}
C {nfet.sym} 1300 2600 0 0 {name=N45 l=20n nfin=1}
C {lab_pin.sym} 1320 2570 0 0 {name=l209 lab=bit2_p}
C {lab_pin.sym} 1280 2600 0 0 {name=l210 lab=bit2_n}
C {lab_pin.sym} 1320 2630 0 0 {name=l211 lab=vss}
C {lab_pin.sym} 1320 2600 0 0 {name=l212 lab=vss}
T {inverter pull-down} 1340 2540 0 0 0.2 0.2 {}
C {wcap.sym} 1040 2800 0 0 {name=Cw23}
C {lab_pin.sym} 1040 2800 0 0 {name=l213 lab=bit2_p}
C {pfet.sym} 1560 2600 0 0 {name=N46 l=20n nfin=1}
C {lab_pin.sym} 1580 2570 0 0 {name=l214 lab=bit3_p}
C {lab_pin.sym} 1540 2600 0 0 {name=l215 lab=bit3_n}
C {lab_pin.sym} 1580 2630 0 0 {name=l216 lab=vdd}
C {lab_pin.sym} 1580 2600 0 0 {name=l217 lab=vdd}
T {restores the true bit} 1600 2540 0 0 0.2 0.2 {}
C {nfet.sym} 1820 2600 0 0 {name=N47 l=20n nfin=1}
C {lab_pin.sym} 1840 2570 0 0 {name=l218 lab=bit3_p}
C {lab_pin.sym} 1800 2600 0 0 {name=l219 lab=bit3_n}
C {lab_pin.sym} 1840 2630 0 0 {name=l220 lab=vss}
C {lab_pin.sym} 1840 2600 0 0 {name=l221 lab=vss}
T {inverter pull-down} 1860 2540 0 0 0.2 0.2 {}
C {wcap.sym} 1560 2800 0 0 {name=Cw24}
C {lab_pin.sym} 1560 2800 0 0 {name=l222 lab=bit3_p}
C {pfet.sym} 2080 2600 0 0 {name=N48 l=20n nfin=1}
C {lab_pin.sym} 2100 2570 0 0 {name=l223 lab=bit4_p}
C {lab_pin.sym} 2060 2600 0 0 {name=l224 lab=bit4_n}
C {lab_pin.sym} 2100 2630 0 0 {name=l225 lab=vdd}
C {lab_pin.sym} 2100 2600 0 0 {name=l226 lab=vdd}
T {restores the true bit} 2120 2540 0 0 0.2 0.2 {}
C {nfet.sym} 2340 2600 0 0 {name=N49 l=20n nfin=1}
C {lab_pin.sym} 2360 2570 0 0 {name=l227 lab=bit4_p}
C {lab_pin.sym} 2320 2600 0 0 {name=l228 lab=bit4_n}
C {lab_pin.sym} 2360 2630 0 0 {name=l229 lab=vss}
C {lab_pin.sym} 2360 2600 0 0 {name=l230 lab=vss}
T {inverter pull-down} 2380 2540 0 0 0.2 0.2 {}
C {wcap.sym} 2080 2800 0 0 {name=Cw25}
C {lab_pin.sym} 2080 2800 0 0 {name=l231 lab=bit4_p}
C {pfet.sym} 2600 2600 0 0 {name=N50 l=20n nfin=1}
C {lab_pin.sym} 2620 2570 0 0 {name=l232 lab=bit5_p}
C {lab_pin.sym} 2580 2600 0 0 {name=l233 lab=bit5_n}
C {lab_pin.sym} 2620 2630 0 0 {name=l234 lab=vdd}
C {lab_pin.sym} 2620 2600 0 0 {name=l235 lab=vdd}
T {restores the true bit} 2640 2540 0 0 0.2 0.2 {}
C {nfet.sym} 2860 2600 0 0 {name=N51 l=20n nfin=1}
C {lab_pin.sym} 2880 2570 0 0 {name=l236 lab=bit5_p}
C {lab_pin.sym} 2840 2600 0 0 {name=l237 lab=bit5_n}
C {lab_pin.sym} 2880 2630 0 0 {name=l238 lab=vss}
C {lab_pin.sym} 2880 2600 0 0 {name=l239 lab=vss}
T {inverter pull-down} 2900 2540 0 0 0.2 0.2 {}
C {wcap.sym} 2600 2800 0 0 {name=Cw26}
C {lab_pin.sym} 2600 2800 0 0 {name=l240 lab=bit5_p}
C {pfet.sym} 3120 2600 0 0 {name=N52 l=20n nfin=1}
C {lab_pin.sym} 3140 2570 0 0 {name=l241 lab=bit6_p}
C {lab_pin.sym} 3100 2600 0 0 {name=l242 lab=bit6_n}
C {lab_pin.sym} 3140 2630 0 0 {name=l243 lab=vdd}
C {lab_pin.sym} 3140 2600 0 0 {name=l244 lab=vdd}
T {restores the true bit} 3160 2540 0 0 0.2 0.2 {}
C {nfet.sym} 3380 2600 0 0 {name=N53 l=20n nfin=1}
C {lab_pin.sym} 3400 2570 0 0 {name=l245 lab=bit6_p}
C {lab_pin.sym} 3360 2600 0 0 {name=l246 lab=bit6_n}
C {lab_pin.sym} 3400 2630 0 0 {name=l247 lab=vss}
C {lab_pin.sym} 3400 2600 0 0 {name=l248 lab=vss}
T {inverter pull-down} 3420 2540 0 0 0.2 0.2 {}
C {wcap.sym} 3120 2800 0 0 {name=Cw27}
C {lab_pin.sym} 3120 2800 0 0 {name=l249 lab=bit6_p}
