v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -600 40 0 0 {name=p2 lab=vss}
C {ipin.sym} -600 80 0 0 {name=p3 lab=ref}
C {ipin.sym} -600 120 0 0 {name=p4 lab=fb}
C {ipin.sym} -600 160 0 0 {name=p5 lab=dither[2:0]}
C {opin.sym} -600 200 0 0 {name=p6 lab=early}
C {opin.sym} -600 240 0 0 {name=p7 lab=late}
T {input buffers, dither load on the reference side} 0 0 0 0 0.2 0.2 {}
C {pfet.sym} 0 200 0 0 {name=N1 l=20n nfin=6}
C {lab_pin.sym} 20 170 0 0 {name=l1 lab=ref_load}
C {lab_pin.sym} -20 200 0 0 {name=l2 lab=ref}
C {lab_pin.sym} 20 230 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 200 0 0 {name=l4 lab=vdd}
T {input inverter drives the dither load} 40 140 0 0 0.2 0.2 {}
C {nfet.sym} 260 200 0 0 {name=N2 l=20n nfin=3}
C {lab_pin.sym} 280 170 0 0 {name=l5 lab=ref_load}
C {lab_pin.sym} 240 200 0 0 {name=l6 lab=ref}
C {lab_pin.sym} 280 230 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 280 200 0 0 {name=l8 lab=vss}
T {inverter pull-down} 300 140 0 0 0.2 0.2 {}
C {pfet.sym} 520 200 0 0 {name=N3 l=20n nfin=2}
C {lab_pin.sym} 540 170 0 0 {name=l9 lab=ref_clk}
C {lab_pin.sym} 500 200 0 0 {name=l10 lab=ref_load}
C {lab_pin.sym} 540 230 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 540 200 0 0 {name=l12 lab=vdd}
T {P wider for equal edges} 560 140 0 0 0.2 0.2 {}
C {nfet.sym} 780 200 0 0 {name=N4 l=20n nfin=1}
C {lab_pin.sym} 800 170 0 0 {name=l13 lab=ref_clk}
C {lab_pin.sym} 760 200 0 0 {name=l14 lab=ref_load}
C {lab_pin.sym} 800 230 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 800 200 0 0 {name=l16 lab=vss}
T {inverter pull-down} 820 140 0 0 0.2 0.2 {}
C {pfet.sym} 1040 200 0 0 {name=N5 l=20n nfin=6}
C {lab_pin.sym} 1060 170 0 0 {name=l17 lab=fb_load}
C {lab_pin.sym} 1020 200 0 0 {name=l18 lab=fb}
C {lab_pin.sym} 1060 230 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 1060 200 0 0 {name=l20 lab=vdd}
T {same path for fb} 1080 140 0 0 0.2 0.2 {}
C {nfet.sym} 1300 200 0 0 {name=N6 l=20n nfin=3}
C {lab_pin.sym} 1320 170 0 0 {name=l21 lab=fb_load}
C {lab_pin.sym} 1280 200 0 0 {name=l22 lab=fb}
C {lab_pin.sym} 1320 230 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 1320 200 0 0 {name=l24 lab=vss}
T {inverter pull-down} 1340 140 0 0 0.2 0.2 {}
C {pfet.sym} 1560 200 0 0 {name=N7 l=20n nfin=2}
C {lab_pin.sym} 1580 170 0 0 {name=l25 lab=fb_clk}
C {lab_pin.sym} 1540 200 0 0 {name=l26 lab=fb_load}
C {lab_pin.sym} 1580 230 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 1580 200 0 0 {name=l28 lab=vdd}
T {P wider for equal edges} 1600 140 0 0 0.2 0.2 {}
C {nfet.sym} 1820 200 0 0 {name=N8 l=20n nfin=1}
C {lab_pin.sym} 1840 170 0 0 {name=l29 lab=fb_clk}
C {lab_pin.sym} 1800 200 0 0 {name=l30 lab=fb_load}
C {lab_pin.sym} 1840 230 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 1840 200 0 0 {name=l32 lab=vss}
T {inverter pull-down} 1860 140 0 0 0.2 0.2 {}
T {dither DAC, one switch per bit, a unit is one wire load and the switch junction} 0 400 0 0 0.2 0.2 {}
C {pfet.sym} 0 600 0 0 {name=N9 l=20n nfin=1}
C {lab_pin.sym} 20 570 0 0 {name=l33 lab=dither0_n}
C {lab_pin.sym} -20 600 0 0 {name=l34 lab=dither[0]}
C {lab_pin.sym} 20 630 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 20 600 0 0 {name=l36 lab=vdd}
T {gate drive for the P switch} 40 540 0 0 0.2 0.2 {}
C {nfet.sym} 260 600 0 0 {name=N10 l=20n nfin=1}
C {lab_pin.sym} 280 570 0 0 {name=l37 lab=dither0_n}
C {lab_pin.sym} 240 600 0 0 {name=l38 lab=dither[0]}
C {lab_pin.sym} 280 630 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 280 600 0 0 {name=l40 lab=vss}
T {inverter pull-down} 300 540 0 0 0.2 0.2 {}
C {pfet.sym} 520 600 0 0 {name=N11 l=20n nfin=1}
C {lab_pin.sym} 540 570 0 0 {name=l41 lab=dither1_n}
C {lab_pin.sym} 500 600 0 0 {name=l42 lab=dither[1]}
C {lab_pin.sym} 540 630 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 540 600 0 0 {name=l44 lab=vdd}
T {gate drive for the P switch} 560 540 0 0 0.2 0.2 {}
C {nfet.sym} 780 600 0 0 {name=N12 l=20n nfin=1}
C {lab_pin.sym} 800 570 0 0 {name=l45 lab=dither1_n}
C {lab_pin.sym} 760 600 0 0 {name=l46 lab=dither[1]}
C {lab_pin.sym} 800 630 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 800 600 0 0 {name=l48 lab=vss}
T {inverter pull-down} 820 540 0 0 0.2 0.2 {}
C {pfet.sym} 1040 600 0 0 {name=N13 l=20n nfin=1}
C {lab_pin.sym} 1060 570 0 0 {name=l49 lab=dither2_n}
C {lab_pin.sym} 1020 600 0 0 {name=l50 lab=dither[2]}
C {lab_pin.sym} 1060 630 0 0 {name=l51 lab=vdd}
C {lab_pin.sym} 1060 600 0 0 {name=l52 lab=vdd}
T {gate drive for the P switch} 1080 540 0 0 0.2 0.2 {}
C {nfet.sym} 1300 600 0 0 {name=N14 l=20n nfin=1}
C {lab_pin.sym} 1320 570 0 0 {name=l53 lab=dither2_n}
C {lab_pin.sym} 1280 600 0 0 {name=l54 lab=dither[2]}
C {lab_pin.sym} 1320 630 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 1320 600 0 0 {name=l56 lab=vss}
T {inverter pull-down} 1340 540 0 0 0.2 0.2 {}
C {nfet.sym} 1560 600 0 0 {name=N15 l=20n nfin=1}
C {lab_pin.sym} 1580 570 0 0 {name=l57 lab=ref_load}
C {lab_pin.sym} 1540 600 0 0 {name=l58 lab=dither[0]}
C {lab_pin.sym} 1580 630 0 0 {name=l59 lab=ref_cap0}
C {lab_pin.sym} 1580 600 0 0 {name=l60 lab=vss}
T {bit 0, 1 unit of switch} 1600 540 0 0 0.2 0.2 {}
C {pfet.sym} 1820 600 0 0 {name=N16 l=20n nfin=1}
C {lab_pin.sym} 1840 570 0 0 {name=l61 lab=ref_load}
C {lab_pin.sym} 1800 600 0 0 {name=l62 lab=dither0_n}
C {lab_pin.sym} 1840 630 0 0 {name=l63 lab=ref_cap0}
C {lab_pin.sym} 1840 600 0 0 {name=l64 lab=vdd}
T {full swing onto the unit loads} 1860 540 0 0 0.2 0.2 {}
C {nfet.sym} 2340 600 0 0 {name=N17 l=20n nfin=2}
C {lab_pin.sym} 2360 570 0 0 {name=l67 lab=ref_load}
C {lab_pin.sym} 2320 600 0 0 {name=l68 lab=dither[1]}
C {lab_pin.sym} 2360 630 0 0 {name=l69 lab=ref_cap1}
C {lab_pin.sym} 2360 600 0 0 {name=l70 lab=vss}
T {bit 1, 2 units of switch} 2380 540 0 0 0.2 0.2 {}
C {pfet.sym} 0 800 0 0 {name=N18 l=20n nfin=2}
C {lab_pin.sym} 20 770 0 0 {name=l71 lab=ref_load}
C {lab_pin.sym} -20 800 0 0 {name=l72 lab=dither1_n}
C {lab_pin.sym} 20 830 0 0 {name=l73 lab=ref_cap1}
C {lab_pin.sym} 20 800 0 0 {name=l74 lab=vdd}
T {full swing onto the unit loads} 40 740 0 0 0.2 0.2 {}
C {nfet.sym} 520 800 0 0 {name=N19 l=20n nfin=4}
C {lab_pin.sym} 540 770 0 0 {name=l77 lab=ref_load}
C {lab_pin.sym} 500 800 0 0 {name=l78 lab=dither[2]}
C {lab_pin.sym} 540 830 0 0 {name=l79 lab=ref_cap2}
C {lab_pin.sym} 540 800 0 0 {name=l80 lab=vss}
T {bit 2, 4 units of switch} 560 740 0 0 0.2 0.2 {}
C {pfet.sym} 780 800 0 0 {name=N20 l=20n nfin=4}
C {lab_pin.sym} 800 770 0 0 {name=l81 lab=ref_load}
C {lab_pin.sym} 760 800 0 0 {name=l82 lab=dither2_n}
C {lab_pin.sym} 800 830 0 0 {name=l83 lab=ref_cap2}
C {lab_pin.sym} 800 800 0 0 {name=l84 lab=vdd}
T {full swing onto the unit loads} 820 740 0 0 0.2 0.2 {}
C {nfet.sym} 1300 800 0 0 {name=N21 l=20n nfin=7}
C {lab_pin.sym} 1320 770 0 0 {name=l87 lab=fb_load}
C {lab_pin.sym} 1280 800 0 0 {name=l88 lab=vss}
C {lab_pin.sym} 1320 830 0 0 {name=l89 lab=fb_cap}
C {lab_pin.sym} 1320 800 0 0 {name=l90 lab=vss}
T {always off, matches the three bits} 1340 740 0 0 0.2 0.2 {}
C {pfet.sym} 1560 800 0 0 {name=N22 l=20n nfin=7}
C {lab_pin.sym} 1580 770 0 0 {name=l91 lab=fb_load}
C {lab_pin.sym} 1540 800 0 0 {name=l92 lab=vdd}
C {lab_pin.sym} 1580 830 0 0 {name=l93 lab=fb_cap}
C {lab_pin.sym} 1580 800 0 0 {name=l94 lab=vdd}
T {always off} 1600 740 0 0 0.2 0.2 {}
C {pfet.sym} 0 1200 0 0 {name=N23 l=20n nfin=1}
C {lab_pin.sym} 20 1170 0 0 {name=l97 lab=up_arm_n}
C {lab_pin.sym} -20 1200 0 0 {name=l98 lab=up_arm}
C {lab_pin.sym} 20 1230 0 0 {name=l99 lab=vdd}
C {lab_pin.sym} 20 1200 0 0 {name=l100 lab=vdd}
T {NAND parallel pull-up} 40 1140 0 0 0.2 0.2 {}
C {pfet.sym} 260 1200 0 0 {name=N24 l=20n nfin=1}
C {lab_pin.sym} 280 1170 0 0 {name=l101 lab=up_arm_n}
C {lab_pin.sym} 240 1200 0 0 {name=l102 lab=clear_n}
C {lab_pin.sym} 280 1230 0 0 {name=l103 lab=vdd}
C {lab_pin.sym} 280 1200 0 0 {name=l104 lab=vdd}
T {NAND parallel pull-up} 300 1140 0 0 0.2 0.2 {}
C {nfet.sym} 520 1200 0 0 {name=N25 l=20n nfin=2}
C {lab_pin.sym} 540 1170 0 0 {name=l105 lab=up_arm_n}
C {lab_pin.sym} 500 1200 0 0 {name=l106 lab=up_arm}
C {lab_pin.sym} 540 1230 0 0 {name=l107 lab=up_arm_n_s}
C {lab_pin.sym} 540 1200 0 0 {name=l108 lab=vss}
T {NAND stack, fins doubled} 560 1140 0 0 0.2 0.2 {}
C {nfet.sym} 780 1200 0 0 {name=N26 l=20n nfin=2}
C {lab_pin.sym} 800 1170 0 0 {name=l109 lab=up_arm_n_s}
C {lab_pin.sym} 760 1200 0 0 {name=l110 lab=clear_n}
C {lab_pin.sym} 800 1230 0 0 {name=l111 lab=vss}
C {lab_pin.sym} 800 1200 0 0 {name=l112 lab=vss}
T {NAND stack, fins doubled} 820 1140 0 0 0.2 0.2 {}
C {pfet.sym} 1040 1200 0 0 {name=N27 l=20n nfin=1}
C {lab_pin.sym} 1060 1170 0 0 {name=l113 lab=up_arm}
C {lab_pin.sym} 1020 1200 0 0 {name=l114 lab=ref_clk}
C {lab_pin.sym} 1060 1230 0 0 {name=l115 lab=vdd}
C {lab_pin.sym} 1060 1200 0 0 {name=l116 lab=vdd}
T {NAND parallel pull-up} 1080 1140 0 0 0.2 0.2 {}
C {pfet.sym} 1300 1200 0 0 {name=N28 l=20n nfin=1}
C {lab_pin.sym} 1320 1170 0 0 {name=l117 lab=up_arm}
C {lab_pin.sym} 1280 1200 0 0 {name=l118 lab=up_arm_n}
C {lab_pin.sym} 1320 1230 0 0 {name=l119 lab=vdd}
C {lab_pin.sym} 1320 1200 0 0 {name=l120 lab=vdd}
T {NAND parallel pull-up} 1340 1140 0 0 0.2 0.2 {}
C {nfet.sym} 1560 1200 0 0 {name=N29 l=20n nfin=2}
C {lab_pin.sym} 1580 1170 0 0 {name=l121 lab=up_arm}
C {lab_pin.sym} 1540 1200 0 0 {name=l122 lab=ref_clk}
C {lab_pin.sym} 1580 1230 0 0 {name=l123 lab=up_arm_s}
C {lab_pin.sym} 1580 1200 0 0 {name=l124 lab=vss}
T {disarms once cleared} 1600 1140 0 0 0.2 0.2 {}
C {nfet.sym} 1820 1200 0 0 {name=N30 l=20n nfin=2}
C {lab_pin.sym} 1840 1170 0 0 {name=l125 lab=up_arm_s}
C {lab_pin.sym} 1800 1200 0 0 {name=l126 lab=up_arm_n}
C {lab_pin.sym} 1840 1230 0 0 {name=l127 lab=vss}
C {lab_pin.sym} 1840 1200 0 0 {name=l128 lab=vss}
T {disarms once cleared} 1860 1140 0 0 0.2 0.2 {}
C {pfet.sym} 2080 1200 0 0 {name=N31 l=20n nfin=1}
C {lab_pin.sym} 2100 1170 0 0 {name=l129 lab=up_n}
C {lab_pin.sym} 2060 1200 0 0 {name=l130 lab=clear_n}
C {lab_pin.sym} 2100 1230 0 0 {name=l131 lab=vdd}
C {lab_pin.sym} 2100 1200 0 0 {name=l132 lab=vdd}
T {clear wins at once} 2120 1140 0 0 0.2 0.2 {}
C {pfet.sym} 2340 1200 0 0 {name=N32 l=20n nfin=1}
C {lab_pin.sym} 2360 1170 0 0 {name=l133 lab=up_n_p}
C {lab_pin.sym} 2320 1200 0 0 {name=l134 lab=ref_clk}
C {lab_pin.sym} 2360 1230 0 0 {name=l135 lab=vdd}
C {lab_pin.sym} 2360 1200 0 0 {name=l136 lab=vdd}
T {pull-up when not set} 2380 1140 0 0 0.2 0.2 {}
C {pfet.sym} 0 1400 0 0 {name=N33 l=20n nfin=1}
C {lab_pin.sym} 20 1370 0 0 {name=l137 lab=up_n_p}
C {lab_pin.sym} -20 1400 0 0 {name=l138 lab=up_arm}
C {lab_pin.sym} 20 1430 0 0 {name=l139 lab=vdd}
C {lab_pin.sym} 20 1400 0 0 {name=l140 lab=vdd}
T {pull-up when not set} 40 1340 0 0 0.2 0.2 {}
C {pfet.sym} 260 1400 0 0 {name=N34 l=20n nfin=1}
C {lab_pin.sym} 280 1370 0 0 {name=l141 lab=up_n}
C {lab_pin.sym} 240 1400 0 0 {name=l142 lab=up}
C {lab_pin.sym} 280 1430 0 0 {name=l143 lab=up_n_p}
C {lab_pin.sym} 280 1400 0 0 {name=l144 lab=vdd}
T {holds a cleared output} 300 1340 0 0 0.2 0.2 {}
C {nfet.sym} 520 1400 0 0 {name=N35 l=20n nfin=2}
C {lab_pin.sym} 540 1370 0 0 {name=l145 lab=up_n}
C {lab_pin.sym} 500 1400 0 0 {name=l146 lab=ref_clk}
C {lab_pin.sym} 540 1430 0 0 {name=l147 lab=up_n_set}
C {lab_pin.sym} 540 1400 0 0 {name=l148 lab=vss}
T {set on the clock edge} 560 1340 0 0 0.2 0.2 {}
C {nfet.sym} 780 1400 0 0 {name=N36 l=20n nfin=2}
C {lab_pin.sym} 800 1370 0 0 {name=l149 lab=up_n_set}
C {lab_pin.sym} 760 1400 0 0 {name=l150 lab=up_arm}
C {lab_pin.sym} 800 1430 0 0 {name=l151 lab=up_n_hold}
C {lab_pin.sym} 800 1400 0 0 {name=l152 lab=vss}
T {only when armed} 820 1340 0 0 0.2 0.2 {}
C {nfet.sym} 1040 1400 0 0 {name=N37 l=20n nfin=2}
C {lab_pin.sym} 1060 1370 0 0 {name=l153 lab=up_n}
C {lab_pin.sym} 1020 1400 0 0 {name=l154 lab=up}
C {lab_pin.sym} 1060 1430 0 0 {name=l155 lab=up_n_hold}
C {lab_pin.sym} 1060 1400 0 0 {name=l156 lab=vss}
T {holds a set output} 1080 1340 0 0 0.2 0.2 {}
C {nfet.sym} 1300 1400 0 0 {name=N38 l=20n nfin=2}
C {lab_pin.sym} 1320 1370 0 0 {name=l157 lab=up_n_hold}
C {lab_pin.sym} 1280 1400 0 0 {name=l158 lab=clear_n}
C {lab_pin.sym} 1320 1430 0 0 {name=l159 lab=vss}
C {lab_pin.sym} 1320 1400 0 0 {name=l160 lab=vss}
T {clear cuts both paths} 1340 1340 0 0 0.2 0.2 {}
C {pfet.sym} 1560 1400 0 0 {name=N39 l=20n nfin=2}
C {lab_pin.sym} 1580 1370 0 0 {name=l161 lab=up}
C {lab_pin.sym} 1540 1400 0 0 {name=l162 lab=up_n}
C {lab_pin.sym} 1580 1430 0 0 {name=l163 lab=vdd}
C {lab_pin.sym} 1580 1400 0 0 {name=l164 lab=vdd}
T {P wider, the arbiter sees this rise} 1600 1340 0 0 0.2 0.2 {}
C {nfet.sym} 1820 1400 0 0 {name=N40 l=20n nfin=1}
C {lab_pin.sym} 1840 1370 0 0 {name=l165 lab=up}
C {lab_pin.sym} 1800 1400 0 0 {name=l166 lab=up_n}
C {lab_pin.sym} 1840 1430 0 0 {name=l167 lab=vss}
C {lab_pin.sym} 1840 1400 0 0 {name=l168 lab=vss}
T {inverter pull-down} 1860 1340 0 0 0.2 0.2 {}
T {down flop, armed while fb_clk is low and set on its rising edge} 0 1600 0 0 0.2 0.2 {}
C {pfet.sym} 0 1800 0 0 {name=N41 l=20n nfin=1}
C {lab_pin.sym} 20 1770 0 0 {name=l169 lab=down_arm_n}
C {lab_pin.sym} -20 1800 0 0 {name=l170 lab=down_arm}
C {lab_pin.sym} 20 1830 0 0 {name=l171 lab=vdd}
C {lab_pin.sym} 20 1800 0 0 {name=l172 lab=vdd}
T {NAND parallel pull-up} 40 1740 0 0 0.2 0.2 {}
C {pfet.sym} 260 1800 0 0 {name=N42 l=20n nfin=1}
C {lab_pin.sym} 280 1770 0 0 {name=l173 lab=down_arm_n}
C {lab_pin.sym} 240 1800 0 0 {name=l174 lab=clear_n}
C {lab_pin.sym} 280 1830 0 0 {name=l175 lab=vdd}
C {lab_pin.sym} 280 1800 0 0 {name=l176 lab=vdd}
T {NAND parallel pull-up} 300 1740 0 0 0.2 0.2 {}
C {nfet.sym} 520 1800 0 0 {name=N43 l=20n nfin=2}
C {lab_pin.sym} 540 1770 0 0 {name=l177 lab=down_arm_n}
C {lab_pin.sym} 500 1800 0 0 {name=l178 lab=down_arm}
C {lab_pin.sym} 540 1830 0 0 {name=l179 lab=down_arm_n_s}
C {lab_pin.sym} 540 1800 0 0 {name=l180 lab=vss}
T {NAND stack, fins doubled} 560 1740 0 0 0.2 0.2 {}
C {nfet.sym} 780 1800 0 0 {name=N44 l=20n nfin=2}
C {lab_pin.sym} 800 1770 0 0 {name=l181 lab=down_arm_n_s}
C {lab_pin.sym} 760 1800 0 0 {name=l182 lab=clear_n}
C {lab_pin.sym} 800 1830 0 0 {name=l183 lab=vss}
C {lab_pin.sym} 800 1800 0 0 {name=l184 lab=vss}
T {NAND stack, fins doubled} 820 1740 0 0 0.2 0.2 {}
C {pfet.sym} 1040 1800 0 0 {name=N45 l=20n nfin=1}
C {lab_pin.sym} 1060 1770 0 0 {name=l185 lab=down_arm}
C {lab_pin.sym} 1020 1800 0 0 {name=l186 lab=fb_clk}
C {lab_pin.sym} 1060 1830 0 0 {name=l187 lab=vdd}
C {lab_pin.sym} 1060 1800 0 0 {name=l188 lab=vdd}
T {NAND parallel pull-up} 1080 1740 0 0 0.2 0.2 {}
C {pfet.sym} 1300 1800 0 0 {name=N46 l=20n nfin=1}
C {lab_pin.sym} 1320 1770 0 0 {name=l189 lab=down_arm}
C {lab_pin.sym} 1280 1800 0 0 {name=l190 lab=down_arm_n}
C {lab_pin.sym} 1320 1830 0 0 {name=l191 lab=vdd}
C {lab_pin.sym} 1320 1800 0 0 {name=l192 lab=vdd}
T {NAND parallel pull-up} 1340 1740 0 0 0.2 0.2 {}
C {nfet.sym} 1560 1800 0 0 {name=N47 l=20n nfin=2}
C {lab_pin.sym} 1580 1770 0 0 {name=l193 lab=down_arm}
C {lab_pin.sym} 1540 1800 0 0 {name=l194 lab=fb_clk}
C {lab_pin.sym} 1580 1830 0 0 {name=l195 lab=down_arm_s}
C {lab_pin.sym} 1580 1800 0 0 {name=l196 lab=vss}
T {disarms once cleared} 1600 1740 0 0 0.2 0.2 {}
C {nfet.sym} 1820 1800 0 0 {name=N48 l=20n nfin=2}
C {lab_pin.sym} 1840 1770 0 0 {name=l197 lab=down_arm_s}
C {lab_pin.sym} 1800 1800 0 0 {name=l198 lab=down_arm_n}
C {lab_pin.sym} 1840 1830 0 0 {name=l199 lab=vss}
C {lab_pin.sym} 1840 1800 0 0 {name=l200 lab=vss}
T {disarms once cleared} 1860 1740 0 0 0.2 0.2 {}
C {pfet.sym} 2080 1800 0 0 {name=N49 l=20n nfin=1}
C {lab_pin.sym} 2100 1770 0 0 {name=l201 lab=down_n}
C {lab_pin.sym} 2060 1800 0 0 {name=l202 lab=clear_n}
C {lab_pin.sym} 2100 1830 0 0 {name=l203 lab=vdd}
C {lab_pin.sym} 2100 1800 0 0 {name=l204 lab=vdd}
T {clear wins at once} 2120 1740 0 0 0.2 0.2 {}
C {pfet.sym} 2340 1800 0 0 {name=N50 l=20n nfin=1}
C {lab_pin.sym} 2360 1770 0 0 {name=l205 lab=down_n_p}
C {lab_pin.sym} 2320 1800 0 0 {name=l206 lab=fb_clk}
C {lab_pin.sym} 2360 1830 0 0 {name=l207 lab=vdd}
C {lab_pin.sym} 2360 1800 0 0 {name=l208 lab=vdd}
T {pull-up when not set} 2380 1740 0 0 0.2 0.2 {}
C {pfet.sym} 0 2000 0 0 {name=N51 l=20n nfin=1}
C {lab_pin.sym} 20 1970 0 0 {name=l209 lab=down_n_p}
C {lab_pin.sym} -20 2000 0 0 {name=l210 lab=down_arm}
C {lab_pin.sym} 20 2030 0 0 {name=l211 lab=vdd}
C {lab_pin.sym} 20 2000 0 0 {name=l212 lab=vdd}
T {pull-up when not set} 40 1940 0 0 0.2 0.2 {}
C {pfet.sym} 260 2000 0 0 {name=N52 l=20n nfin=1}
C {lab_pin.sym} 280 1970 0 0 {name=l213 lab=down_n}
C {lab_pin.sym} 240 2000 0 0 {name=l214 lab=down}
C {lab_pin.sym} 280 2030 0 0 {name=l215 lab=down_n_p}
C {lab_pin.sym} 280 2000 0 0 {name=l216 lab=vdd}
T {holds a cleared output} 300 1940 0 0 0.2 0.2 {}
C {nfet.sym} 520 2000 0 0 {name=N53 l=20n nfin=2}
C {lab_pin.sym} 540 1970 0 0 {name=l217 lab=down_n}
C {lab_pin.sym} 500 2000 0 0 {name=l218 lab=fb_clk}
C {lab_pin.sym} 540 2030 0 0 {name=l219 lab=down_n_set}
C {lab_pin.sym} 540 2000 0 0 {name=l220 lab=vss}
T {set on the clock edge} 560 1940 0 0 0.2 0.2 {}
C {nfet.sym} 780 2000 0 0 {name=N54 l=20n nfin=2}
C {lab_pin.sym} 800 1970 0 0 {name=l221 lab=down_n_set}
C {lab_pin.sym} 760 2000 0 0 {name=l222 lab=down_arm}
C {lab_pin.sym} 800 2030 0 0 {name=l223 lab=down_n_hold}
C {lab_pin.sym} 800 2000 0 0 {name=l224 lab=vss}
T {only when armed} 820 1940 0 0 0.2 0.2 {}
C {nfet.sym} 1040 2000 0 0 {name=N55 l=20n nfin=2}
C {lab_pin.sym} 1060 1970 0 0 {name=l225 lab=down_n}
C {lab_pin.sym} 1020 2000 0 0 {name=l226 lab=down}
C {lab_pin.sym} 1060 2030 0 0 {name=l227 lab=down_n_hold}
C {lab_pin.sym} 1060 2000 0 0 {name=l228 lab=vss}
T {holds a set output} 1080 1940 0 0 0.2 0.2 {}
C {nfet.sym} 1300 2000 0 0 {name=N56 l=20n nfin=2}
C {lab_pin.sym} 1320 1970 0 0 {name=l229 lab=down_n_hold}
C {lab_pin.sym} 1280 2000 0 0 {name=l230 lab=clear_n}
C {lab_pin.sym} 1320 2030 0 0 {name=l231 lab=vss}
C {lab_pin.sym} 1320 2000 0 0 {name=l232 lab=vss}
T {clear cuts both paths} 1340 1940 0 0 0.2 0.2 {}
C {pfet.sym} 1560 2000 0 0 {name=N57 l=20n nfin=2}
C {lab_pin.sym} 1580 1970 0 0 {name=l233 lab=down}
C {lab_pin.sym} 1540 2000 0 0 {name=l234 lab=down_n}
C {lab_pin.sym} 1580 2030 0 0 {name=l235 lab=vdd}
C {lab_pin.sym} 1580 2000 0 0 {name=l236 lab=vdd}
T {P wider, the arbiter sees this rise} 1600 1940 0 0 0.2 0.2 {}
C {nfet.sym} 1820 2000 0 0 {name=N58 l=20n nfin=1}
C {lab_pin.sym} 1840 1970 0 0 {name=l237 lab=down}
C {lab_pin.sym} 1800 2000 0 0 {name=l238 lab=down_n}
C {lab_pin.sym} 1840 2030 0 0 {name=l239 lab=vss}
C {lab_pin.sym} 1840 2000 0 0 {name=l240 lab=vss}
T {inverter pull-down} 1860 1940 0 0 0.2 0.2 {}
T {clear once up is set and early has been sampled} 0 2200 0 0 0.2 0.2 {}
C {pfet.sym} 0 2400 0 0 {name=N59 l=20n nfin=1}
C {lab_pin.sym} 20 2370 0 0 {name=l241 lab=sampled_n}
C {lab_pin.sym} -20 2400 0 0 {name=l242 lab=up}
C {lab_pin.sym} 20 2430 0 0 {name=l243 lab=vdd}
C {lab_pin.sym} 20 2400 0 0 {name=l244 lab=vdd}
T {NAND parallel pull-up} 40 2340 0 0 0.2 0.2 {}
C {pfet.sym} 260 2400 0 0 {name=N60 l=20n nfin=1}
C {lab_pin.sym} 280 2370 0 0 {name=l245 lab=sampled_n}
C {lab_pin.sym} 240 2400 0 0 {name=l246 lab=sample_clk}
C {lab_pin.sym} 280 2430 0 0 {name=l247 lab=vdd}
C {lab_pin.sym} 280 2400 0 0 {name=l248 lab=vdd}
T {NAND parallel pull-up} 300 2340 0 0 0.2 0.2 {}
C {nfet.sym} 520 2400 0 0 {name=N61 l=20n nfin=2}
C {lab_pin.sym} 540 2370 0 0 {name=l249 lab=sampled_n}
C {lab_pin.sym} 500 2400 0 0 {name=l250 lab=up}
C {lab_pin.sym} 540 2430 0 0 {name=l251 lab=sampled_n_s}
C {lab_pin.sym} 540 2400 0 0 {name=l252 lab=vss}
T {up on top, load matches sample1} 560 2340 0 0 0.2 0.2 {}
C {nfet.sym} 780 2400 0 0 {name=N62 l=20n nfin=2}
C {lab_pin.sym} 800 2370 0 0 {name=l253 lab=sampled_n_s}
C {lab_pin.sym} 760 2400 0 0 {name=l254 lab=sample_clk}
C {lab_pin.sym} 800 2430 0 0 {name=l255 lab=vss}
C {lab_pin.sym} 800 2400 0 0 {name=l256 lab=vss}
T {up on top, load matches sample1} 820 2340 0 0 0.2 0.2 {}
C {pfet.sym} 1040 2400 0 0 {name=N63 l=20n nfin=1}
C {lab_pin.sym} 1060 2370 0 0 {name=l257 lab=clear}
C {lab_pin.sym} 1020 2400 0 0 {name=l258 lab=sampled_n}
C {lab_pin.sym} 1060 2430 0 0 {name=l259 lab=vdd}
C {lab_pin.sym} 1060 2400 0 0 {name=l260 lab=vdd}
T {minimum inverter} 1080 2340 0 0 0.2 0.2 {}
C {nfet.sym} 1300 2400 0 0 {name=N64 l=20n nfin=1}
C {lab_pin.sym} 1320 2370 0 0 {name=l261 lab=clear}
C {lab_pin.sym} 1280 2400 0 0 {name=l262 lab=sampled_n}
C {lab_pin.sym} 1320 2430 0 0 {name=l263 lab=vss}
C {lab_pin.sym} 1320 2400 0 0 {name=l264 lab=vss}
T {inverter pull-down} 1340 2340 0 0 0.2 0.2 {}
C {pfet.sym} 1560 2400 0 0 {name=N65 l=20n nfin=2}
C {lab_pin.sym} 1580 2370 0 0 {name=l265 lab=clear_n}
C {lab_pin.sym} 1540 2400 0 0 {name=l266 lab=clear}
C {lab_pin.sym} 1580 2430 0 0 {name=l267 lab=vdd}
C {lab_pin.sym} 1580 2400 0 0 {name=l268 lab=vdd}
T {drives both flops} 1600 2340 0 0 0.2 0.2 {}
C {nfet.sym} 1820 2400 0 0 {name=N66 l=20n nfin=2}
C {lab_pin.sym} 1840 2370 0 0 {name=l269 lab=clear_n}
C {lab_pin.sym} 1800 2400 0 0 {name=l270 lab=clear}
C {lab_pin.sym} 1840 2430 0 0 {name=l271 lab=vss}
C {lab_pin.sym} 1840 2400 0 0 {name=l272 lab=vss}
T {inverter pull-down} 1860 2340 0 0 0.2 0.2 {}
T {mutual exclusion latch decides which edge came first} 0 2600 0 0 0.2 0.2 {}
C {pfet.sym} 0 2800 0 0 {name=N67 l=20n nfin=2}
C {lab_pin.sym} 20 2770 0 0 {name=l273 lab=arb_a}
C {lab_pin.sym} -20 2800 0 0 {name=l274 lab=up}
C {lab_pin.sym} 20 2830 0 0 {name=l275 lab=vdd}
C {lab_pin.sym} 20 2800 0 0 {name=l276 lab=vdd}
T {arbiter pull-up} 40 2740 0 0 0.2 0.2 {}
C {pfet.sym} 260 2800 0 0 {name=N68 l=20n nfin=2}
C {lab_pin.sym} 280 2770 0 0 {name=l277 lab=arb_a}
C {lab_pin.sym} 240 2800 0 0 {name=l278 lab=arb_b}
C {lab_pin.sym} 280 2830 0 0 {name=l279 lab=vdd}
C {lab_pin.sym} 280 2800 0 0 {name=l280 lab=vdd}
T {arbiter pull-up} 300 2740 0 0 0.2 0.2 {}
C {nfet.sym} 520 2800 0 0 {name=N69 l=20n nfin=2}
C {lab_pin.sym} 540 2770 0 0 {name=l281 lab=arb_a}
C {lab_pin.sym} 500 2800 0 0 {name=l282 lab=up}
C {lab_pin.sym} 540 2830 0 0 {name=l283 lab=arb_a_s}
C {lab_pin.sym} 540 2800 0 0 {name=l284 lab=vss}
T {arbiter stack} 560 2740 0 0 0.2 0.2 {}
C {nfet.sym} 780 2800 0 0 {name=N70 l=20n nfin=2}
C {lab_pin.sym} 800 2770 0 0 {name=l285 lab=arb_a_s}
C {lab_pin.sym} 760 2800 0 0 {name=l286 lab=arb_b}
C {lab_pin.sym} 800 2830 0 0 {name=l287 lab=vss}
C {lab_pin.sym} 800 2800 0 0 {name=l288 lab=vss}
T {arbiter stack} 820 2740 0 0 0.2 0.2 {}
C {pfet.sym} 1040 2800 0 0 {name=N71 l=20n nfin=2}
C {lab_pin.sym} 1060 2770 0 0 {name=l289 lab=arb_b}
C {lab_pin.sym} 1020 2800 0 0 {name=l290 lab=down}
C {lab_pin.sym} 1060 2830 0 0 {name=l291 lab=vdd}
C {lab_pin.sym} 1060 2800 0 0 {name=l292 lab=vdd}
T {arbiter pull-up} 1080 2740 0 0 0.2 0.2 {}
C {pfet.sym} 1300 2800 0 0 {name=N72 l=20n nfin=2}
C {lab_pin.sym} 1320 2770 0 0 {name=l293 lab=arb_b}
C {lab_pin.sym} 1280 2800 0 0 {name=l294 lab=arb_a}
C {lab_pin.sym} 1320 2830 0 0 {name=l295 lab=vdd}
C {lab_pin.sym} 1320 2800 0 0 {name=l296 lab=vdd}
T {arbiter pull-up} 1340 2740 0 0 0.2 0.2 {}
C {nfet.sym} 1560 2800 0 0 {name=N73 l=20n nfin=2}
C {lab_pin.sym} 1580 2770 0 0 {name=l297 lab=arb_b}
C {lab_pin.sym} 1540 2800 0 0 {name=l298 lab=down}
C {lab_pin.sym} 1580 2830 0 0 {name=l299 lab=arb_b_s}
C {lab_pin.sym} 1580 2800 0 0 {name=l300 lab=vss}
T {arbiter stack} 1600 2740 0 0 0.2 0.2 {}
C {nfet.sym} 1820 2800 0 0 {name=N74 l=20n nfin=2}
C {lab_pin.sym} 1840 2770 0 0 {name=l301 lab=arb_b_s}
C {lab_pin.sym} 1800 2800 0 0 {name=l302 lab=arb_a}
C {lab_pin.sym} 1840 2830 0 0 {name=l303 lab=vss}
C {lab_pin.sym} 1840 2800 0 0 {name=l304 lab=vss}
T {arbiter stack} 1860 2740 0 0 0.2 0.2 {}
C {pfet.sym} 2080 2800 0 0 {name=N75 l=20n nfin=1}
C {lab_pin.sym} 2100 2770 0 0 {name=l305 lab=ref_first}
C {lab_pin.sym} 2060 2800 0 0 {name=l306 lab=arb_a}
C {lab_pin.sym} 2100 2830 0 0 {name=l307 lab=vdd}
C {lab_pin.sym} 2100 2800 0 0 {name=l308 lab=vdd}
T {buffers the arbiter} 2120 2740 0 0 0.2 0.2 {}
C {nfet.sym} 2340 2800 0 0 {name=N76 l=20n nfin=1}
C {lab_pin.sym} 2360 2770 0 0 {name=l309 lab=ref_first}
C {lab_pin.sym} 2320 2800 0 0 {name=l310 lab=arb_a}
C {lab_pin.sym} 2360 2830 0 0 {name=l311 lab=vss}
C {lab_pin.sym} 2360 2800 0 0 {name=l312 lab=vss}
T {inverter pull-down} 2380 2740 0 0 0.2 0.2 {}
C {pfet.sym} 0 3000 0 0 {name=N77 l=20n nfin=1}
C {lab_pin.sym} 20 2970 0 0 {name=l313 lab=fb_first}
C {lab_pin.sym} -20 3000 0 0 {name=l314 lab=arb_b}
C {lab_pin.sym} 20 3030 0 0 {name=l315 lab=vdd}
C {lab_pin.sym} 20 3000 0 0 {name=l316 lab=vdd}
T {equal loads on both sides} 40 2940 0 0 0.2 0.2 {}
C {nfet.sym} 260 3000 0 0 {name=N78 l=20n nfin=1}
C {lab_pin.sym} 280 2970 0 0 {name=l317 lab=fb_first}
C {lab_pin.sym} 240 3000 0 0 {name=l318 lab=arb_b}
C {lab_pin.sym} 280 3030 0 0 {name=l319 lab=vss}
C {lab_pin.sym} 280 3000 0 0 {name=l320 lab=vss}
T {inverter pull-down} 300 2940 0 0 0.2 0.2 {}
T {early is sampled on the delayed fb edge} 0 3200 0 0 0.2 0.2 {}
C {pfet.sym} 0 3400 0 0 {name=N79 l=20n nfin=1}
C {lab_pin.sym} 20 3370 0 0 {name=l321 lab=sample1}
C {lab_pin.sym} -20 3400 0 0 {name=l322 lab=down}
C {lab_pin.sym} 20 3430 0 0 {name=l323 lab=vdd}
C {lab_pin.sym} 20 3400 0 0 {name=l324 lab=vdd}
T {N doubled to match the NAND input on up} 40 3340 0 0 0.2 0.2 {}
C {nfet.sym} 260 3400 0 0 {name=N80 l=20n nfin=2}
C {lab_pin.sym} 280 3370 0 0 {name=l325 lab=sample1}
C {lab_pin.sym} 240 3400 0 0 {name=l326 lab=down}
C {lab_pin.sym} 280 3430 0 0 {name=l327 lab=vss}
C {lab_pin.sym} 280 3400 0 0 {name=l328 lab=vss}
T {inverter pull-down} 300 3340 0 0 0.2 0.2 {}
C {pfet.sym} 520 3400 0 0 {name=N81 l=40n nfin=1}
C {lab_pin.sym} 540 3370 0 0 {name=l329 lab=sample2}
C {lab_pin.sym} 500 3400 0 0 {name=l330 lab=sample1}
C {lab_pin.sym} 540 3430 0 0 {name=l331 lab=vdd}
C {lab_pin.sym} 540 3400 0 0 {name=l332 lab=vdd}
T {sampling delay, 40 nm for the master to settle first} 560 3340 0 0 0.2 0.2 {}
C {nfet.sym} 780 3400 0 0 {name=N82 l=40n nfin=1}
C {lab_pin.sym} 800 3370 0 0 {name=l333 lab=sample2}
C {lab_pin.sym} 760 3400 0 0 {name=l334 lab=sample1}
C {lab_pin.sym} 800 3430 0 0 {name=l335 lab=vss}
C {lab_pin.sym} 800 3400 0 0 {name=l336 lab=vss}
T {inverter pull-down, 40 nm} 820 3340 0 0 0.2 0.2 {}
C {pfet.sym} 1040 3400 0 0 {name=N83 l=40n nfin=1}
C {lab_pin.sym} 1060 3370 0 0 {name=l337 lab=sample3}
C {lab_pin.sym} 1020 3400 0 0 {name=l338 lab=sample2}
C {lab_pin.sym} 1060 3430 0 0 {name=l339 lab=vdd}
C {lab_pin.sym} 1060 3400 0 0 {name=l340 lab=vdd}
T {sampling delay, 40 nm for the master to settle first} 1080 3340 0 0 0.2 0.2 {}
C {nfet.sym} 1300 3400 0 0 {name=N84 l=40n nfin=1}
C {lab_pin.sym} 1320 3370 0 0 {name=l341 lab=sample3}
C {lab_pin.sym} 1280 3400 0 0 {name=l342 lab=sample2}
C {lab_pin.sym} 1320 3430 0 0 {name=l343 lab=vss}
C {lab_pin.sym} 1320 3400 0 0 {name=l344 lab=vss}
T {inverter pull-down, 40 nm} 1340 3340 0 0 0.2 0.2 {}
C {pfet.sym} 1560 3400 0 0 {name=N85 l=40n nfin=1}
C {lab_pin.sym} 1580 3370 0 0 {name=l345 lab=sample4}
C {lab_pin.sym} 1540 3400 0 0 {name=l346 lab=sample3}
C {lab_pin.sym} 1580 3430 0 0 {name=l347 lab=vdd}
C {lab_pin.sym} 1580 3400 0 0 {name=l348 lab=vdd}
T {sampling delay, 40 nm for the master to settle first} 1600 3340 0 0 0.2 0.2 {}
C {nfet.sym} 1820 3400 0 0 {name=N86 l=40n nfin=1}
C {lab_pin.sym} 1840 3370 0 0 {name=l349 lab=sample4}
C {lab_pin.sym} 1800 3400 0 0 {name=l350 lab=sample3}
C {lab_pin.sym} 1840 3430 0 0 {name=l351 lab=vss}
C {lab_pin.sym} 1840 3400 0 0 {name=l352 lab=vss}
T {inverter pull-down, 40 nm} 1860 3340 0 0 0.2 0.2 {}
C {pfet.sym} 2080 3400 0 0 {name=N87 l=20n nfin=2}
C {lab_pin.sym} 2100 3370 0 0 {name=l353 lab=sample5}
C {lab_pin.sym} 2060 3400 0 0 {name=l354 lab=sample4}
C {lab_pin.sym} 2100 3430 0 0 {name=l355 lab=vdd}
C {lab_pin.sym} 2100 3400 0 0 {name=l356 lab=vdd}
T {inverted sampling clock} 2120 3340 0 0 0.2 0.2 {}
C {nfet.sym} 2340 3400 0 0 {name=N88 l=20n nfin=1}
C {lab_pin.sym} 2360 3370 0 0 {name=l357 lab=sample5}
C {lab_pin.sym} 2320 3400 0 0 {name=l358 lab=sample4}
C {lab_pin.sym} 2360 3430 0 0 {name=l359 lab=vss}
C {lab_pin.sym} 2360 3400 0 0 {name=l360 lab=vss}
T {inverter pull-down} 2380 3340 0 0 0.2 0.2 {}
C {pfet.sym} 0 3600 0 0 {name=N89 l=20n nfin=2}
C {lab_pin.sym} 20 3570 0 0 {name=l361 lab=sample_clk}
C {lab_pin.sym} -20 3600 0 0 {name=l362 lab=sample5}
C {lab_pin.sym} 20 3630 0 0 {name=l363 lab=vdd}
C {lab_pin.sym} 20 3600 0 0 {name=l364 lab=vdd}
T {sampling clock} 40 3540 0 0 0.2 0.2 {}
C {nfet.sym} 260 3600 0 0 {name=N90 l=20n nfin=1}
C {lab_pin.sym} 280 3570 0 0 {name=l365 lab=sample_clk}
C {lab_pin.sym} 240 3600 0 0 {name=l366 lab=sample5}
C {lab_pin.sym} 280 3630 0 0 {name=l367 lab=vss}
C {lab_pin.sym} 280 3600 0 0 {name=l368 lab=vss}
T {inverter pull-down} 300 3540 0 0 0.2 0.2 {}
C {nfet.sym} 520 3600 0 0 {name=N91 l=20n nfin=1}
C {lab_pin.sym} 540 3570 0 0 {name=l369 lab=ref_first}
C {lab_pin.sym} 500 3600 0 0 {name=l370 lab=sample5}
C {lab_pin.sym} 540 3630 0 0 {name=l371 lab=master_in}
C {lab_pin.sym} 540 3600 0 0 {name=l372 lab=vss}
T {master open while the clock is low} 560 3540 0 0 0.2 0.2 {}
C {pfet.sym} 780 3600 0 0 {name=N92 l=20n nfin=1}
C {lab_pin.sym} 800 3570 0 0 {name=l373 lab=ref_first}
C {lab_pin.sym} 760 3600 0 0 {name=l374 lab=sample_clk}
C {lab_pin.sym} 800 3630 0 0 {name=l375 lab=master_in}
C {lab_pin.sym} 800 3600 0 0 {name=l376 lab=vdd}
T {TG pair} 820 3540 0 0 0.2 0.2 {}
C {pfet.sym} 1040 3600 0 0 {name=N93 l=20n nfin=1}
C {lab_pin.sym} 1060 3570 0 0 {name=l377 lab=master_out}
C {lab_pin.sym} 1020 3600 0 0 {name=l378 lab=master_in}
C {lab_pin.sym} 1060 3630 0 0 {name=l379 lab=vdd}
C {lab_pin.sym} 1060 3600 0 0 {name=l380 lab=vdd}
T {master latch} 1080 3540 0 0 0.2 0.2 {}
C {nfet.sym} 1300 3600 0 0 {name=N94 l=20n nfin=1}
C {lab_pin.sym} 1320 3570 0 0 {name=l381 lab=master_out}
C {lab_pin.sym} 1280 3600 0 0 {name=l382 lab=master_in}
C {lab_pin.sym} 1320 3630 0 0 {name=l383 lab=vss}
C {lab_pin.sym} 1320 3600 0 0 {name=l384 lab=vss}
T {inverter pull-down} 1340 3540 0 0 0.2 0.2 {}
C {pfet.sym} 1560 3600 0 0 {name=N95 l=20n nfin=1}
C {lab_pin.sym} 1580 3570 0 0 {name=l385 lab=master_fb}
C {lab_pin.sym} 1540 3600 0 0 {name=l386 lab=master_out}
C {lab_pin.sym} 1580 3630 0 0 {name=l387 lab=vdd}
C {lab_pin.sym} 1580 3600 0 0 {name=l388 lab=vdd}
T {master keeper} 1600 3540 0 0 0.2 0.2 {}
C {nfet.sym} 1820 3600 0 0 {name=N96 l=20n nfin=1}
C {lab_pin.sym} 1840 3570 0 0 {name=l389 lab=master_fb}
C {lab_pin.sym} 1800 3600 0 0 {name=l390 lab=master_out}
C {lab_pin.sym} 1840 3630 0 0 {name=l391 lab=vss}
C {lab_pin.sym} 1840 3600 0 0 {name=l392 lab=vss}
T {inverter pull-down} 1860 3540 0 0 0.2 0.2 {}
C {nfet.sym} 2080 3600 0 0 {name=N97 l=20n nfin=1}
C {lab_pin.sym} 2100 3570 0 0 {name=l393 lab=master_fb}
C {lab_pin.sym} 2060 3600 0 0 {name=l394 lab=sample_clk}
C {lab_pin.sym} 2100 3630 0 0 {name=l395 lab=master_in}
C {lab_pin.sym} 2100 3600 0 0 {name=l396 lab=vss}
T {keeper closes on the edge} 2120 3540 0 0 0.2 0.2 {}
C {pfet.sym} 2340 3600 0 0 {name=N98 l=20n nfin=1}
C {lab_pin.sym} 2360 3570 0 0 {name=l397 lab=master_fb}
C {lab_pin.sym} 2320 3600 0 0 {name=l398 lab=sample5}
C {lab_pin.sym} 2360 3630 0 0 {name=l399 lab=master_in}
C {lab_pin.sym} 2360 3600 0 0 {name=l400 lab=vdd}
T {TG pair} 2380 3540 0 0 0.2 0.2 {}
C {nfet.sym} 0 3800 0 0 {name=N99 l=20n nfin=1}
C {lab_pin.sym} 20 3770 0 0 {name=l401 lab=master_out}
C {lab_pin.sym} -20 3800 0 0 {name=l402 lab=sample_clk}
C {lab_pin.sym} 20 3830 0 0 {name=l403 lab=slave_in}
C {lab_pin.sym} 20 3800 0 0 {name=l404 lab=vss}
T {slave open while the clock is high} 40 3740 0 0 0.2 0.2 {}
C {pfet.sym} 260 3800 0 0 {name=N100 l=20n nfin=1}
C {lab_pin.sym} 280 3770 0 0 {name=l405 lab=master_out}
C {lab_pin.sym} 240 3800 0 0 {name=l406 lab=sample5}
C {lab_pin.sym} 280 3830 0 0 {name=l407 lab=slave_in}
C {lab_pin.sym} 280 3800 0 0 {name=l408 lab=vdd}
T {TG pair} 300 3740 0 0 0.2 0.2 {}
C {pfet.sym} 520 3800 0 0 {name=N101 l=20n nfin=2}
C {lab_pin.sym} 540 3770 0 0 {name=l409 lab=early}
C {lab_pin.sym} 500 3800 0 0 {name=l410 lab=slave_in}
C {lab_pin.sym} 540 3830 0 0 {name=l411 lab=vdd}
C {lab_pin.sym} 540 3800 0 0 {name=l412 lab=vdd}
T {drives the logic input} 560 3740 0 0 0.2 0.2 {}
C {nfet.sym} 780 3800 0 0 {name=N102 l=20n nfin=1}
C {lab_pin.sym} 800 3770 0 0 {name=l413 lab=early}
C {lab_pin.sym} 760 3800 0 0 {name=l414 lab=slave_in}
C {lab_pin.sym} 800 3830 0 0 {name=l415 lab=vss}
C {lab_pin.sym} 800 3800 0 0 {name=l416 lab=vss}
T {inverter pull-down} 820 3740 0 0 0.2 0.2 {}
C {pfet.sym} 1040 3800 0 0 {name=N103 l=20n nfin=1}
C {lab_pin.sym} 1060 3770 0 0 {name=l417 lab=slave_fb}
C {lab_pin.sym} 1020 3800 0 0 {name=l418 lab=early}
C {lab_pin.sym} 1060 3830 0 0 {name=l419 lab=vdd}
C {lab_pin.sym} 1060 3800 0 0 {name=l420 lab=vdd}
T {slave keeper} 1080 3740 0 0 0.2 0.2 {}
C {nfet.sym} 1300 3800 0 0 {name=N104 l=20n nfin=1}
C {lab_pin.sym} 1320 3770 0 0 {name=l421 lab=slave_fb}
C {lab_pin.sym} 1280 3800 0 0 {name=l422 lab=early}
C {lab_pin.sym} 1320 3830 0 0 {name=l423 lab=vss}
C {lab_pin.sym} 1320 3800 0 0 {name=l424 lab=vss}
T {inverter pull-down} 1340 3740 0 0 0.2 0.2 {}
C {nfet.sym} 1560 3800 0 0 {name=N105 l=20n nfin=1}
C {lab_pin.sym} 1580 3770 0 0 {name=l425 lab=slave_fb}
C {lab_pin.sym} 1540 3800 0 0 {name=l426 lab=sample5}
C {lab_pin.sym} 1580 3830 0 0 {name=l427 lab=slave_in}
C {lab_pin.sym} 1580 3800 0 0 {name=l428 lab=vss}
T {keeper holds early for the period} 1600 3740 0 0 0.2 0.2 {}
C {pfet.sym} 1820 3800 0 0 {name=N106 l=20n nfin=1}
C {lab_pin.sym} 1840 3770 0 0 {name=l429 lab=slave_fb}
C {lab_pin.sym} 1800 3800 0 0 {name=l430 lab=sample_clk}
C {lab_pin.sym} 1840 3830 0 0 {name=l431 lab=slave_in}
C {lab_pin.sym} 1840 3800 0 0 {name=l432 lab=vdd}
T {TG pair} 1860 3740 0 0 0.2 0.2 {}
T {wire load on every local net, one per unit on the DAC nets} 0 4000 0 0 0.2 0.2 {}
C {wcap.sym} 0 4200 0 0 {name=Cw1}
C {lab_pin.sym} 0 4200 0 0 {name=l433 lab=ref_load}
C {wcap.sym} 260 4200 0 0 {name=Cw2}
C {lab_pin.sym} 260 4200 0 0 {name=l434 lab=ref_clk}
C {wcap.sym} 520 4200 0 0 {name=Cw3}
C {lab_pin.sym} 520 4200 0 0 {name=l435 lab=fb_load}
C {wcap.sym} 780 4200 0 0 {name=Cw4}
C {lab_pin.sym} 780 4200 0 0 {name=l436 lab=fb_clk}
C {wcap.sym} 1040 4200 0 0 {name=Cw5}
C {lab_pin.sym} 1040 4200 0 0 {name=l437 lab=dither0_n}
C {wcap.sym} 1300 4200 0 0 {name=Cw6}
C {lab_pin.sym} 1300 4200 0 0 {name=l438 lab=dither1_n}
C {wcap.sym} 1560 4200 0 0 {name=Cw7}
C {lab_pin.sym} 1560 4200 0 0 {name=l439 lab=dither2_n}
C {wcap.sym} 1820 4200 0 0 {name=Cw8}
C {lab_pin.sym} 1820 4200 0 0 {name=l440 lab=ref_cap0}
C {wcap.sym} 2080 4200 0 0 {name=Cw9}
C {lab_pin.sym} 2080 4200 0 0 {name=l441 lab=ref_cap1}
C {wcap.sym} 2340 4200 0 0 {name=Cw10}
C {lab_pin.sym} 2340 4200 0 0 {name=l442 lab=ref_cap1}
C {wcap.sym} 0 4280 0 0 {name=Cw11}
C {lab_pin.sym} 0 4280 0 0 {name=l443 lab=ref_cap2}
C {wcap.sym} 260 4280 0 0 {name=Cw12}
C {lab_pin.sym} 260 4280 0 0 {name=l444 lab=ref_cap2}
C {wcap.sym} 520 4280 0 0 {name=Cw13}
C {lab_pin.sym} 520 4280 0 0 {name=l445 lab=ref_cap2}
C {wcap.sym} 780 4280 0 0 {name=Cw14}
C {lab_pin.sym} 780 4280 0 0 {name=l446 lab=ref_cap2}
C {wcap.sym} 1040 4280 0 0 {name=Cw15}
C {lab_pin.sym} 1040 4280 0 0 {name=l447 lab=fb_cap}
C {wcap.sym} 1300 4280 0 0 {name=Cw16}
C {lab_pin.sym} 1300 4280 0 0 {name=l448 lab=fb_cap}
C {wcap.sym} 1560 4280 0 0 {name=Cw17}
C {lab_pin.sym} 1560 4280 0 0 {name=l449 lab=fb_cap}
C {wcap.sym} 1820 4280 0 0 {name=Cw18}
C {lab_pin.sym} 1820 4280 0 0 {name=l450 lab=fb_cap}
C {wcap.sym} 2080 4280 0 0 {name=Cw19}
C {lab_pin.sym} 2080 4280 0 0 {name=l451 lab=fb_cap}
C {wcap.sym} 2340 4280 0 0 {name=Cw20}
C {lab_pin.sym} 2340 4280 0 0 {name=l452 lab=fb_cap}
C {wcap.sym} 0 4360 0 0 {name=Cw21}
C {lab_pin.sym} 0 4360 0 0 {name=l453 lab=fb_cap}
C {wcap.sym} 260 4360 0 0 {name=Cw22}
C {lab_pin.sym} 260 4360 0 0 {name=l454 lab=up_arm_n}
C {wcap.sym} 520 4360 0 0 {name=Cw23}
C {lab_pin.sym} 520 4360 0 0 {name=l455 lab=up_arm}
C {wcap.sym} 780 4360 0 0 {name=Cw24}
C {lab_pin.sym} 780 4360 0 0 {name=l456 lab=clear_n}
C {wcap.sym} 1040 4360 0 0 {name=Cw25}
C {lab_pin.sym} 1040 4360 0 0 {name=l457 lab=up_arm_n_s}
C {wcap.sym} 1300 4360 0 0 {name=Cw26}
C {lab_pin.sym} 1300 4360 0 0 {name=l458 lab=up_arm_s}
C {wcap.sym} 1560 4360 0 0 {name=Cw27}
C {lab_pin.sym} 1560 4360 0 0 {name=l459 lab=up_n}
C {wcap.sym} 1820 4360 0 0 {name=Cw28}
C {lab_pin.sym} 1820 4360 0 0 {name=l460 lab=up_n_p}
C {wcap.sym} 2080 4360 0 0 {name=Cw29}
C {lab_pin.sym} 2080 4360 0 0 {name=l461 lab=up}
C {wcap.sym} 2340 4360 0 0 {name=Cw30}
C {lab_pin.sym} 2340 4360 0 0 {name=l462 lab=up_n_set}
C {wcap.sym} 0 4440 0 0 {name=Cw31}
C {lab_pin.sym} 0 4440 0 0 {name=l463 lab=up_n_hold}
C {wcap.sym} 260 4440 0 0 {name=Cw32}
C {lab_pin.sym} 260 4440 0 0 {name=l464 lab=down_arm_n}
C {wcap.sym} 520 4440 0 0 {name=Cw33}
C {lab_pin.sym} 520 4440 0 0 {name=l465 lab=down_arm}
C {wcap.sym} 780 4440 0 0 {name=Cw34}
C {lab_pin.sym} 780 4440 0 0 {name=l466 lab=down_arm_n_s}
C {wcap.sym} 1040 4440 0 0 {name=Cw35}
C {lab_pin.sym} 1040 4440 0 0 {name=l467 lab=down_arm_s}
C {wcap.sym} 1300 4440 0 0 {name=Cw36}
C {lab_pin.sym} 1300 4440 0 0 {name=l468 lab=down_n}
C {wcap.sym} 1560 4440 0 0 {name=Cw37}
C {lab_pin.sym} 1560 4440 0 0 {name=l469 lab=down_n_p}
C {wcap.sym} 1820 4440 0 0 {name=Cw38}
C {lab_pin.sym} 1820 4440 0 0 {name=l470 lab=down}
C {wcap.sym} 2080 4440 0 0 {name=Cw39}
C {lab_pin.sym} 2080 4440 0 0 {name=l471 lab=down_n_set}
C {wcap.sym} 2340 4440 0 0 {name=Cw40}
C {lab_pin.sym} 2340 4440 0 0 {name=l472 lab=down_n_hold}
C {wcap.sym} 0 4520 0 0 {name=Cw41}
C {lab_pin.sym} 0 4520 0 0 {name=l473 lab=sampled_n}
C {wcap.sym} 260 4520 0 0 {name=Cw42}
C {lab_pin.sym} 260 4520 0 0 {name=l474 lab=sample_clk}
C {wcap.sym} 520 4520 0 0 {name=Cw43}
C {lab_pin.sym} 520 4520 0 0 {name=l475 lab=sampled_n_s}
C {wcap.sym} 780 4520 0 0 {name=Cw44}
C {lab_pin.sym} 780 4520 0 0 {name=l476 lab=clear}
C {wcap.sym} 1040 4520 0 0 {name=Cw45}
C {lab_pin.sym} 1040 4520 0 0 {name=l477 lab=arb_a}
C {wcap.sym} 1300 4520 0 0 {name=Cw46}
C {lab_pin.sym} 1300 4520 0 0 {name=l478 lab=arb_b}
C {wcap.sym} 1560 4520 0 0 {name=Cw47}
C {lab_pin.sym} 1560 4520 0 0 {name=l479 lab=arb_a_s}
C {wcap.sym} 1820 4520 0 0 {name=Cw48}
C {lab_pin.sym} 1820 4520 0 0 {name=l480 lab=arb_b_s}
C {wcap.sym} 2080 4520 0 0 {name=Cw49}
C {lab_pin.sym} 2080 4520 0 0 {name=l481 lab=ref_first}
C {wcap.sym} 2340 4520 0 0 {name=Cw50}
C {lab_pin.sym} 2340 4520 0 0 {name=l482 lab=fb_first}
C {wcap.sym} 0 4600 0 0 {name=Cw51}
C {lab_pin.sym} 0 4600 0 0 {name=l483 lab=sample1}
C {wcap.sym} 260 4600 0 0 {name=Cw52}
C {lab_pin.sym} 260 4600 0 0 {name=l484 lab=sample2}
C {wcap.sym} 520 4600 0 0 {name=Cw53}
C {lab_pin.sym} 520 4600 0 0 {name=l485 lab=sample3}
C {wcap.sym} 780 4600 0 0 {name=Cw54}
C {lab_pin.sym} 780 4600 0 0 {name=l486 lab=sample4}
C {wcap.sym} 1040 4600 0 0 {name=Cw55}
C {lab_pin.sym} 1040 4600 0 0 {name=l487 lab=sample5}
C {wcap.sym} 1300 4600 0 0 {name=Cw56}
C {lab_pin.sym} 1300 4600 0 0 {name=l488 lab=master_in}
C {wcap.sym} 1560 4600 0 0 {name=Cw57}
C {lab_pin.sym} 1560 4600 0 0 {name=l489 lab=master_out}
C {wcap.sym} 1820 4600 0 0 {name=Cw58}
C {lab_pin.sym} 1820 4600 0 0 {name=l490 lab=master_fb}
C {wcap.sym} 2080 4600 0 0 {name=Cw59}
C {lab_pin.sym} 2080 4600 0 0 {name=l491 lab=slave_in}
C {wcap.sym} 2340 4600 0 0 {name=Cw60}
C {lab_pin.sym} 2340 4600 0 0 {name=l492 lab=early}
C {wcap.sym} 0 4680 0 0 {name=Cw61}
C {lab_pin.sym} 0 4680 0 0 {name=l493 lab=slave_fb}
T {late window, a delayed copy of the reference sampled on the same clock as early} 0 4900 0 0 0.2 0.2 {}
C {pfet.sym} 0 5100 0 0 {name=N107 l=20n nfin=1}
C {lab_pin.sym} 20 5070 0 0 {name=l494 lab=late_a}
C {lab_pin.sym} -20 5100 0 0 {name=l495 lab=ref}
C {lab_pin.sym} 20 5130 0 0 {name=l496 lab=vdd}
C {lab_pin.sym} 20 5100 0 0 {name=l497 lab=vdd}
T {tap at the pin, clear of the dither load} 40 5040 0 0 0.2 0.2 {}
C {nfet.sym} 260 5100 0 0 {name=N108 l=20n nfin=1}
C {lab_pin.sym} 280 5070 0 0 {name=l498 lab=late_a}
C {lab_pin.sym} 240 5100 0 0 {name=l499 lab=ref}
C {lab_pin.sym} 280 5130 0 0 {name=l500 lab=vss}
C {lab_pin.sym} 280 5100 0 0 {name=l501 lab=vss}
T {inverter pull-down} 300 5040 0 0 0.2 0.2 {}
C {pfet.sym} 520 5100 0 0 {name=N109 l=200n nfin=1}
C {lab_pin.sym} 540 5070 0 0 {name=l502 lab=late_b}
C {lab_pin.sym} 500 5100 0 0 {name=l503 lab=late_a}
C {lab_pin.sym} 540 5130 0 0 {name=l504 lab=vdd}
C {lab_pin.sym} 540 5100 0 0 {name=l505 lab=vdd}
T {200 nm, weak drive sets the window} 560 5040 0 0 0.2 0.2 {}
C {nfet.sym} 780 5100 0 0 {name=N110 l=200n nfin=1}
C {lab_pin.sym} 800 5070 0 0 {name=l506 lab=late_b}
C {lab_pin.sym} 760 5100 0 0 {name=l507 lab=late_a}
C {lab_pin.sym} 800 5130 0 0 {name=l508 lab=vss}
C {lab_pin.sym} 800 5100 0 0 {name=l509 lab=vss}
T {inverter pull-down, 200 nm} 820 5040 0 0 0.2 0.2 {}
C {pfet.sym} 1040 5100 0 0 {name=N111 l=200n nfin=7}
C {lab_pin.sym} 1060 5070 0 0 {name=l510 lab=late_c}
C {lab_pin.sym} 1020 5100 0 0 {name=l511 lab=late_b}
C {lab_pin.sym} 1060 5130 0 0 {name=l512 lab=vdd}
C {lab_pin.sym} 1060 5100 0 0 {name=l513 lab=vdd}
T {its gate is the window capacitor} 1080 5040 0 0 0.2 0.2 {}
C {nfet.sym} 1300 5100 0 0 {name=N112 l=200n nfin=7}
C {lab_pin.sym} 1320 5070 0 0 {name=l514 lab=late_c}
C {lab_pin.sym} 1280 5100 0 0 {name=l515 lab=late_b}
C {lab_pin.sym} 1320 5130 0 0 {name=l516 lab=vss}
C {lab_pin.sym} 1320 5100 0 0 {name=l517 lab=vss}
T {inverter pull-down, 200 nm} 1340 5040 0 0 0.2 0.2 {}
C {pfet.sym} 1560 5100 0 0 {name=N113 l=20n nfin=1}
C {lab_pin.sym} 1580 5070 0 0 {name=l518 lab=ref_late}
C {lab_pin.sym} 1540 5100 0 0 {name=l519 lab=late_c}
C {lab_pin.sym} 1580 5130 0 0 {name=l520 lab=vdd}
C {lab_pin.sym} 1580 5100 0 0 {name=l521 lab=vdd}
T {squares the edge} 1600 5040 0 0 0.2 0.2 {}
C {nfet.sym} 1820 5100 0 0 {name=N114 l=20n nfin=1}
C {lab_pin.sym} 1840 5070 0 0 {name=l522 lab=ref_late}
C {lab_pin.sym} 1800 5100 0 0 {name=l523 lab=late_c}
C {lab_pin.sym} 1840 5130 0 0 {name=l524 lab=vss}
C {lab_pin.sym} 1840 5100 0 0 {name=l525 lab=vss}
T {inverter pull-down} 1860 5040 0 0 0.2 0.2 {}
C {pfet.sym} 2080 5100 0 0 {name=N115 l=20n nfin=1}
C {lab_pin.sym} 2100 5070 0 0 {name=l526 lab=fb_tap}
C {lab_pin.sym} 2060 5100 0 0 {name=l527 lab=fb}
C {lab_pin.sym} 2100 5130 0 0 {name=l528 lab=vdd}
C {lab_pin.sym} 2100 5100 0 0 {name=l529 lab=vdd}
T {matches the late tap's load on ref} 2120 5040 0 0 0.2 0.2 {}
C {nfet.sym} 2340 5100 0 0 {name=N116 l=20n nfin=1}
C {lab_pin.sym} 2360 5070 0 0 {name=l530 lab=fb_tap}
C {lab_pin.sym} 2320 5100 0 0 {name=l531 lab=fb}
C {lab_pin.sym} 2360 5130 0 0 {name=l532 lab=vss}
C {lab_pin.sym} 2360 5100 0 0 {name=l533 lab=vss}
T {inverter pull-down} 2380 5040 0 0 0.2 0.2 {}
T {late flop, a copy of the early flop} 0 5500 0 0 0.2 0.2 {}
C {nfet.sym} 0 5700 0 0 {name=N117 l=20n nfin=1}
C {lab_pin.sym} 20 5670 0 0 {name=l534 lab=ref_late}
C {lab_pin.sym} -20 5700 0 0 {name=l535 lab=sample5}
C {lab_pin.sym} 20 5730 0 0 {name=l536 lab=late_master_in}
C {lab_pin.sym} 20 5700 0 0 {name=l537 lab=vss}
T {master open while the clock is low} 40 5640 0 0 0.2 0.2 {}
C {pfet.sym} 260 5700 0 0 {name=N118 l=20n nfin=1}
C {lab_pin.sym} 280 5670 0 0 {name=l538 lab=ref_late}
C {lab_pin.sym} 240 5700 0 0 {name=l539 lab=sample_clk}
C {lab_pin.sym} 280 5730 0 0 {name=l540 lab=late_master_in}
C {lab_pin.sym} 280 5700 0 0 {name=l541 lab=vdd}
T {TG pair} 300 5640 0 0 0.2 0.2 {}
C {pfet.sym} 520 5700 0 0 {name=N119 l=20n nfin=1}
C {lab_pin.sym} 540 5670 0 0 {name=l542 lab=late_master_out}
C {lab_pin.sym} 500 5700 0 0 {name=l543 lab=late_master_in}
C {lab_pin.sym} 540 5730 0 0 {name=l544 lab=vdd}
C {lab_pin.sym} 540 5700 0 0 {name=l545 lab=vdd}
T {master latch} 560 5640 0 0 0.2 0.2 {}
C {nfet.sym} 780 5700 0 0 {name=N120 l=20n nfin=1}
C {lab_pin.sym} 800 5670 0 0 {name=l546 lab=late_master_out}
C {lab_pin.sym} 760 5700 0 0 {name=l547 lab=late_master_in}
C {lab_pin.sym} 800 5730 0 0 {name=l548 lab=vss}
C {lab_pin.sym} 800 5700 0 0 {name=l549 lab=vss}
T {inverter pull-down} 820 5640 0 0 0.2 0.2 {}
C {pfet.sym} 1040 5700 0 0 {name=N121 l=20n nfin=1}
C {lab_pin.sym} 1060 5670 0 0 {name=l550 lab=late_master_fb}
C {lab_pin.sym} 1020 5700 0 0 {name=l551 lab=late_master_out}
C {lab_pin.sym} 1060 5730 0 0 {name=l552 lab=vdd}
C {lab_pin.sym} 1060 5700 0 0 {name=l553 lab=vdd}
T {master keeper} 1080 5640 0 0 0.2 0.2 {}
C {nfet.sym} 1300 5700 0 0 {name=N122 l=20n nfin=1}
C {lab_pin.sym} 1320 5670 0 0 {name=l554 lab=late_master_fb}
C {lab_pin.sym} 1280 5700 0 0 {name=l555 lab=late_master_out}
C {lab_pin.sym} 1320 5730 0 0 {name=l556 lab=vss}
C {lab_pin.sym} 1320 5700 0 0 {name=l557 lab=vss}
T {inverter pull-down} 1340 5640 0 0 0.2 0.2 {}
C {nfet.sym} 1560 5700 0 0 {name=N123 l=20n nfin=1}
C {lab_pin.sym} 1580 5670 0 0 {name=l558 lab=late_master_fb}
C {lab_pin.sym} 1540 5700 0 0 {name=l559 lab=sample_clk}
C {lab_pin.sym} 1580 5730 0 0 {name=l560 lab=late_master_in}
C {lab_pin.sym} 1580 5700 0 0 {name=l561 lab=vss}
T {keeper closes on the edge} 1600 5640 0 0 0.2 0.2 {}
C {pfet.sym} 1820 5700 0 0 {name=N124 l=20n nfin=1}
C {lab_pin.sym} 1840 5670 0 0 {name=l562 lab=late_master_fb}
C {lab_pin.sym} 1800 5700 0 0 {name=l563 lab=sample5}
C {lab_pin.sym} 1840 5730 0 0 {name=l564 lab=late_master_in}
C {lab_pin.sym} 1840 5700 0 0 {name=l565 lab=vdd}
T {TG pair} 1860 5640 0 0 0.2 0.2 {}
C {nfet.sym} 2080 5700 0 0 {name=N125 l=20n nfin=1}
C {lab_pin.sym} 2100 5670 0 0 {name=l566 lab=late_master_out}
C {lab_pin.sym} 2060 5700 0 0 {name=l567 lab=sample_clk}
C {lab_pin.sym} 2100 5730 0 0 {name=l568 lab=late_slave_in}
C {lab_pin.sym} 2100 5700 0 0 {name=l569 lab=vss}
T {slave open while the clock is high} 2120 5640 0 0 0.2 0.2 {}
C {pfet.sym} 2340 5700 0 0 {name=N126 l=20n nfin=1}
C {lab_pin.sym} 2360 5670 0 0 {name=l570 lab=late_master_out}
C {lab_pin.sym} 2320 5700 0 0 {name=l571 lab=sample5}
C {lab_pin.sym} 2360 5730 0 0 {name=l572 lab=late_slave_in}
C {lab_pin.sym} 2360 5700 0 0 {name=l573 lab=vdd}
T {TG pair} 2380 5640 0 0 0.2 0.2 {}
C {pfet.sym} 0 5900 0 0 {name=N127 l=20n nfin=2}
C {lab_pin.sym} 20 5870 0 0 {name=l574 lab=late}
C {lab_pin.sym} -20 5900 0 0 {name=l575 lab=late_slave_in}
C {lab_pin.sym} 20 5930 0 0 {name=l576 lab=vdd}
C {lab_pin.sym} 20 5900 0 0 {name=l577 lab=vdd}
T {drives the logic input} 40 5840 0 0 0.2 0.2 {}
C {nfet.sym} 260 5900 0 0 {name=N128 l=20n nfin=1}
C {lab_pin.sym} 280 5870 0 0 {name=l578 lab=late}
C {lab_pin.sym} 240 5900 0 0 {name=l579 lab=late_slave_in}
C {lab_pin.sym} 280 5930 0 0 {name=l580 lab=vss}
C {lab_pin.sym} 280 5900 0 0 {name=l581 lab=vss}
T {inverter pull-down} 300 5840 0 0 0.2 0.2 {}
C {pfet.sym} 520 5900 0 0 {name=N129 l=20n nfin=1}
C {lab_pin.sym} 540 5870 0 0 {name=l582 lab=late_slave_fb}
C {lab_pin.sym} 500 5900 0 0 {name=l583 lab=late}
C {lab_pin.sym} 540 5930 0 0 {name=l584 lab=vdd}
C {lab_pin.sym} 540 5900 0 0 {name=l585 lab=vdd}
T {slave keeper} 560 5840 0 0 0.2 0.2 {}
C {nfet.sym} 780 5900 0 0 {name=N130 l=20n nfin=1}
C {lab_pin.sym} 800 5870 0 0 {name=l586 lab=late_slave_fb}
C {lab_pin.sym} 760 5900 0 0 {name=l587 lab=late}
C {lab_pin.sym} 800 5930 0 0 {name=l588 lab=vss}
C {lab_pin.sym} 800 5900 0 0 {name=l589 lab=vss}
T {inverter pull-down} 820 5840 0 0 0.2 0.2 {}
C {nfet.sym} 1040 5900 0 0 {name=N131 l=20n nfin=1}
C {lab_pin.sym} 1060 5870 0 0 {name=l590 lab=late_slave_fb}
C {lab_pin.sym} 1020 5900 0 0 {name=l591 lab=sample5}
C {lab_pin.sym} 1060 5930 0 0 {name=l592 lab=late_slave_in}
C {lab_pin.sym} 1060 5900 0 0 {name=l593 lab=vss}
T {keeper holds late for the period} 1080 5840 0 0 0.2 0.2 {}
C {pfet.sym} 1300 5900 0 0 {name=N132 l=20n nfin=1}
C {lab_pin.sym} 1320 5870 0 0 {name=l594 lab=late_slave_fb}
C {lab_pin.sym} 1280 5900 0 0 {name=l595 lab=sample_clk}
C {lab_pin.sym} 1320 5930 0 0 {name=l596 lab=late_slave_in}
C {lab_pin.sym} 1320 5900 0 0 {name=l597 lab=vdd}
T {TG pair} 1340 5840 0 0 0.2 0.2 {}
T {wire load on the late nets} 0 6300 0 0 0.2 0.2 {}
C {wcap.sym} 0 6500 0 0 {name=Cw62}
C {lab_pin.sym} 0 6500 0 0 {name=l598 lab=fb_tap}
C {wcap.sym} 260 6500 0 0 {name=Cw63}
C {lab_pin.sym} 260 6500 0 0 {name=l599 lab=late_a}
C {wcap.sym} 520 6500 0 0 {name=Cw64}
C {lab_pin.sym} 520 6500 0 0 {name=l600 lab=late_b}
C {wcap.sym} 780 6500 0 0 {name=Cw65}
C {lab_pin.sym} 780 6500 0 0 {name=l601 lab=late_c}
C {wcap.sym} 1040 6500 0 0 {name=Cw66}
C {lab_pin.sym} 1040 6500 0 0 {name=l602 lab=ref_late}
C {wcap.sym} 1300 6500 0 0 {name=Cw67}
C {lab_pin.sym} 1300 6500 0 0 {name=l603 lab=late_master_in}
C {wcap.sym} 1560 6500 0 0 {name=Cw68}
C {lab_pin.sym} 1560 6500 0 0 {name=l604 lab=late_master_out}
C {wcap.sym} 1820 6500 0 0 {name=Cw69}
C {lab_pin.sym} 1820 6500 0 0 {name=l605 lab=late_master_fb}
C {wcap.sym} 2080 6500 0 0 {name=Cw70}
C {lab_pin.sym} 2080 6500 0 0 {name=l606 lab=late_slave_in}
C {wcap.sym} 2340 6500 0 0 {name=Cw71}
C {lab_pin.sym} 2340 6500 0 0 {name=l607 lab=late}
C {wcap.sym} 0 6580 0 0 {name=Cw72}
C {lab_pin.sym} 0 6580 0 0 {name=l608 lab=late_slave_fb}
