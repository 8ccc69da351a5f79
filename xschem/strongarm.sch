v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -600 40 0 0 {name=p2 lab=vss}
C {ipin.sym} -600 80 0 0 {name=p3 lab=clk}
C {ipin.sym} -600 120 0 0 {name=p4 lab=inp}
C {ipin.sym} -600 160 0 0 {name=p5 lab=inn}
C {opin.sym} -600 200 0 0 {name=p6 lab=dec}
T {clock input} 0 0 0 0 0.2 0.2 {}
C {pfet.sym} 0 200 0 0 {name=N1 l=20n nfin=4}
C {lab_pin.sym} 20 170 0 0 {name=l1 lab=clkb}
C {lab_pin.sym} -20 200 0 0 {name=l2 lab=clk}
C {lab_pin.sym} 20 230 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 200 0 0 {name=l4 lab=vdd}
T {drives tail and four resets} 40 140 0 0 0.2 0.2 {}
C {nfet.sym} 260 200 0 0 {name=N2 l=20n nfin=2}
C {lab_pin.sym} 280 170 0 0 {name=l5 lab=clkb}
C {lab_pin.sym} 240 200 0 0 {name=l6 lab=clk}
C {lab_pin.sym} 280 230 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 280 200 0 0 {name=l8 lab=vss}
T {inverter pull-down} 300 140 0 0 0.2 0.2 {}
T {PMOS StrongARM, inputs sit near 0.3 V} 0 400 0 0 0.2 0.2 {}
C {pfet.sym} 0 600 0 0 {name=N3 l=20n nfin=8}
C {lab_pin.sym} 20 570 0 0 {name=l9 lab=tail}
C {lab_pin.sym} -20 600 0 0 {name=l10 lab=clkb}
C {lab_pin.sym} 20 630 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 20 600 0 0 {name=l12 lab=vdd}
T {tail, on while clk high} 40 540 0 0 0.2 0.2 {}
T {input pair, four 2-fin units a side that average their offsets} 0 700 0 0 0.2 0.2 {}
C {pfet.sym} 0 800 0 0 {name=N4 l=20n nfin=2}
C {lab_pin.sym} 20 770 0 0 {name=l13 lab=fn}
C {lab_pin.sym} -20 800 0 0 {name=l14 lab=inp}
C {lab_pin.sym} 20 830 0 0 {name=l15 lab=tail}
C {lab_pin.sym} 20 800 0 0 {name=l16 lab=vdd}
T {input unit, drawn alone so mismatch averages} 40 740 0 0 0.2 0.2 {}
C {pfet.sym} 260 800 0 0 {name=N5 l=20n nfin=2}
C {lab_pin.sym} 280 770 0 0 {name=l17 lab=fn}
C {lab_pin.sym} 240 800 0 0 {name=l18 lab=inp}
C {lab_pin.sym} 280 830 0 0 {name=l19 lab=tail}
C {lab_pin.sym} 280 800 0 0 {name=l20 lab=vdd}
T {input unit, drawn alone so mismatch averages} 300 740 0 0 0.2 0.2 {}
C {pfet.sym} 520 800 0 0 {name=N6 l=20n nfin=2}
C {lab_pin.sym} 540 770 0 0 {name=l21 lab=fn}
C {lab_pin.sym} 500 800 0 0 {name=l22 lab=inp}
C {lab_pin.sym} 540 830 0 0 {name=l23 lab=tail}
C {lab_pin.sym} 540 800 0 0 {name=l24 lab=vdd}
T {input unit, drawn alone so mismatch averages} 560 740 0 0 0.2 0.2 {}
C {pfet.sym} 780 800 0 0 {name=N7 l=20n nfin=2}
C {lab_pin.sym} 800 770 0 0 {name=l25 lab=fn}
C {lab_pin.sym} 760 800 0 0 {name=l26 lab=inp}
C {lab_pin.sym} 800 830 0 0 {name=l27 lab=tail}
C {lab_pin.sym} 800 800 0 0 {name=l28 lab=vdd}
T {input unit, drawn alone so mismatch averages} 820 740 0 0 0.2 0.2 {}
C {pfet.sym} 1040 800 0 0 {name=N8 l=20n nfin=2}
C {lab_pin.sym} 1060 770 0 0 {name=l29 lab=fp}
C {lab_pin.sym} 1020 800 0 0 {name=l30 lab=inn}
C {lab_pin.sym} 1060 830 0 0 {name=l31 lab=tail}
C {lab_pin.sym} 1060 800 0 0 {name=l32 lab=vdd}
T {input unit, drawn alone so mismatch averages} 1080 740 0 0 0.2 0.2 {}
C {pfet.sym} 1300 800 0 0 {name=N9 l=20n nfin=2}
C {lab_pin.sym} 1320 770 0 0 {name=l33 lab=fp}
C {lab_pin.sym} 1280 800 0 0 {name=l34 lab=inn}
C {lab_pin.sym} 1320 830 0 0 {name=l35 lab=tail}
C {lab_pin.sym} 1320 800 0 0 {name=l36 lab=vdd}
T {input unit, drawn alone so mismatch averages} 1340 740 0 0 0.2 0.2 {}
C {pfet.sym} 1560 800 0 0 {name=N10 l=20n nfin=2}
C {lab_pin.sym} 1580 770 0 0 {name=l37 lab=fp}
C {lab_pin.sym} 1540 800 0 0 {name=l38 lab=inn}
C {lab_pin.sym} 1580 830 0 0 {name=l39 lab=tail}
C {lab_pin.sym} 1580 800 0 0 {name=l40 lab=vdd}
T {input unit, drawn alone so mismatch averages} 1600 740 0 0 0.2 0.2 {}
C {pfet.sym} 1820 800 0 0 {name=N11 l=20n nfin=2}
C {lab_pin.sym} 1840 770 0 0 {name=l41 lab=fp}
C {lab_pin.sym} 1800 800 0 0 {name=l42 lab=inn}
C {lab_pin.sym} 1840 830 0 0 {name=l43 lab=tail}
C {lab_pin.sym} 1840 800 0 0 {name=l44 lab=vdd}
T {input unit, drawn alone so mismatch averages} 1860 740 0 0 0.2 0.2 {}
C {pfet.sym} 0 1000 0 0 {name=N12 l=20n nfin=2}
C {lab_pin.sym} 20 970 0 0 {name=l45 lab=outn}
C {lab_pin.sym} -20 1000 0 0 {name=l46 lab=outp}
C {lab_pin.sym} 20 1030 0 0 {name=l47 lab=fn}
C {lab_pin.sym} 20 1000 0 0 {name=l48 lab=vdd}
T {latch PMOS} 40 940 0 0 0.2 0.2 {}
C {pfet.sym} 260 1000 0 0 {name=N13 l=20n nfin=2}
C {lab_pin.sym} 280 970 0 0 {name=l49 lab=outp}
C {lab_pin.sym} 240 1000 0 0 {name=l50 lab=outn}
C {lab_pin.sym} 280 1030 0 0 {name=l51 lab=fp}
C {lab_pin.sym} 280 1000 0 0 {name=l52 lab=vdd}
T {latch PMOS} 300 940 0 0 0.2 0.2 {}
C {nfet.sym} 520 1000 0 0 {name=N14 l=20n nfin=2}
C {lab_pin.sym} 540 970 0 0 {name=l53 lab=outn}
C {lab_pin.sym} 500 1000 0 0 {name=l54 lab=outp}
C {lab_pin.sym} 540 1030 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 540 1000 0 0 {name=l56 lab=vss}
T {latch NMOS} 560 940 0 0 0.2 0.2 {}
C {nfet.sym} 780 1000 0 0 {name=N15 l=20n nfin=2}
C {lab_pin.sym} 800 970 0 0 {name=l57 lab=outp}
C {lab_pin.sym} 760 1000 0 0 {name=l58 lab=outn}
C {lab_pin.sym} 800 1030 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 800 1000 0 0 {name=l60 lab=vss}
T {latch NMOS} 820 940 0 0 0.2 0.2 {}
C {nfet.sym} 0 1200 0 0 {name=N16 l=20n nfin=1}
C {lab_pin.sym} 20 1170 0 0 {name=l61 lab=fn}
C {lab_pin.sym} -20 1200 0 0 {name=l62 lab=clkb}
C {lab_pin.sym} 20 1230 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 20 1200 0 0 {name=l64 lab=vss}
T {reset, minimum} 40 1140 0 0 0.2 0.2 {}
C {nfet.sym} 260 1200 0 0 {name=N17 l=20n nfin=1}
C {lab_pin.sym} 280 1170 0 0 {name=l65 lab=fp}
C {lab_pin.sym} 240 1200 0 0 {name=l66 lab=clkb}
C {lab_pin.sym} 280 1230 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 280 1200 0 0 {name=l68 lab=vss}
T {reset, minimum} 300 1140 0 0 0.2 0.2 {}
C {nfet.sym} 520 1200 0 0 {name=N18 l=20n nfin=1}
C {lab_pin.sym} 540 1170 0 0 {name=l69 lab=outn}
C {lab_pin.sym} 500 1200 0 0 {name=l70 lab=clkb}
C {lab_pin.sym} 540 1230 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 540 1200 0 0 {name=l72 lab=vss}
T {reset, minimum} 560 1140 0 0 0.2 0.2 {}
C {nfet.sym} 780 1200 0 0 {name=N19 l=20n nfin=1}
C {lab_pin.sym} 800 1170 0 0 {name=l73 lab=outp}
C {lab_pin.sym} 760 1200 0 0 {name=l74 lab=clkb}
C {lab_pin.sym} 800 1230 0 0 {name=l75 lab=vss}
C {lab_pin.sym} 800 1200 0 0 {name=l76 lab=vss}
T {reset, minimum} 820 1140 0 0 0.2 0.2 {}
T {output SR latch} 0 1400 0 0 0.2 0.2 {}
C {pfet.sym} 0 1600 0 0 {name=N20 l=20n nfin=1}
C {lab_pin.sym} 20 1570 0 0 {name=l77 lab=setb}
C {lab_pin.sym} -20 1600 0 0 {name=l78 lab=outp}
C {lab_pin.sym} 20 1630 0 0 {name=l79 lab=vdd}
C {lab_pin.sym} 20 1600 0 0 {name=l80 lab=vdd}
T {equal loads on both outputs} 40 1540 0 0 0.2 0.2 {}
C {nfet.sym} 260 1600 0 0 {name=N21 l=20n nfin=1}
C {lab_pin.sym} 280 1570 0 0 {name=l81 lab=setb}
C {lab_pin.sym} 240 1600 0 0 {name=l82 lab=outp}
C {lab_pin.sym} 280 1630 0 0 {name=l83 lab=vss}
C {lab_pin.sym} 280 1600 0 0 {name=l84 lab=vss}
T {inverter pull-down} 300 1540 0 0 0.2 0.2 {}
C {pfet.sym} 520 1600 0 0 {name=N22 l=20n nfin=1}
C {lab_pin.sym} 540 1570 0 0 {name=l85 lab=clrb}
C {lab_pin.sym} 500 1600 0 0 {name=l86 lab=outn}
C {lab_pin.sym} 540 1630 0 0 {name=l87 lab=vdd}
C {lab_pin.sym} 540 1600 0 0 {name=l88 lab=vdd}
T {equal loads on both outputs} 560 1540 0 0 0.2 0.2 {}
C {nfet.sym} 780 1600 0 0 {name=N23 l=20n nfin=1}
C {lab_pin.sym} 800 1570 0 0 {name=l89 lab=clrb}
C {lab_pin.sym} 760 1600 0 0 {name=l90 lab=outn}
C {lab_pin.sym} 800 1630 0 0 {name=l91 lab=vss}
C {lab_pin.sym} 800 1600 0 0 {name=l92 lab=vss}
T {inverter pull-down} 820 1540 0 0 0.2 0.2 {}
C {pfet.sym} 1040 1600 0 0 {name=N24 l=20n nfin=1}
C {lab_pin.sym} 1060 1570 0 0 {name=l93 lab=q}
C {lab_pin.sym} 1020 1600 0 0 {name=l94 lab=setb}
C {lab_pin.sym} 1060 1630 0 0 {name=l95 lab=vdd}
C {lab_pin.sym} 1060 1600 0 0 {name=l96 lab=vdd}
T {holds dec between strobes} 1080 1540 0 0 0.2 0.2 {}
C {pfet.sym} 1300 1600 0 0 {name=N25 l=20n nfin=1}
C {lab_pin.sym} 1320 1570 0 0 {name=l97 lab=q}
C {lab_pin.sym} 1280 1600 0 0 {name=l98 lab=qb}
C {lab_pin.sym} 1320 1630 0 0 {name=l99 lab=vdd}
C {lab_pin.sym} 1320 1600 0 0 {name=l100 lab=vdd}
T {NAND parallel pull-up} 1340 1540 0 0 0.2 0.2 {}
C {nfet.sym} 1560 1600 0 0 {name=N26 l=20n nfin=2}
C {lab_pin.sym} 1580 1570 0 0 {name=l101 lab=q}
C {lab_pin.sym} 1540 1600 0 0 {name=l102 lab=setb}
C {lab_pin.sym} 1580 1630 0 0 {name=l103 lab=q_s25_1}
C {lab_pin.sym} 1580 1600 0 0 {name=l104 lab=vss}
T {NAND stack, fins doubled} 1600 1540 0 0 0.2 0.2 {}
C {nfet.sym} 1820 1600 0 0 {name=N27 l=20n nfin=2}
C {lab_pin.sym} 1840 1570 0 0 {name=l105 lab=q_s25_1}
C {lab_pin.sym} 1800 1600 0 0 {name=l106 lab=qb}
C {lab_pin.sym} 1840 1630 0 0 {name=l107 lab=vss}
C {lab_pin.sym} 1840 1600 0 0 {name=l108 lab=vss}
T {NAND stack, fins doubled} 1860 1540 0 0 0.2 0.2 {}
C {pfet.sym} 2080 1600 0 0 {name=N28 l=20n nfin=1}
C {lab_pin.sym} 2100 1570 0 0 {name=l109 lab=qb}
C {lab_pin.sym} 2060 1600 0 0 {name=l110 lab=clrb}
C {lab_pin.sym} 2100 1630 0 0 {name=l111 lab=vdd}
C {lab_pin.sym} 2100 1600 0 0 {name=l112 lab=vdd}
T {holds dec between strobes} 2120 1540 0 0 0.2 0.2 {}
C {pfet.sym} 2340 1600 0 0 {name=N29 l=20n nfin=1}
C {lab_pin.sym} 2360 1570 0 0 {name=l113 lab=qb}
C {lab_pin.sym} 2320 1600 0 0 {name=l114 lab=q}
C {lab_pin.sym} 2360 1630 0 0 {name=l115 lab=vdd}
C {lab_pin.sym} 2360 1600 0 0 {name=l116 lab=vdd}
T {NAND parallel pull-up} 2380 1540 0 0 0.2 0.2 {}
C {nfet.sym} 0 1800 0 0 {name=N30 l=20n nfin=2}
C {lab_pin.sym} 20 1770 0 0 {name=l117 lab=qb}
C {lab_pin.sym} -20 1800 0 0 {name=l118 lab=clrb}
C {lab_pin.sym} 20 1830 0 0 {name=l119 lab=qb_s29_1}
C {lab_pin.sym} 20 1800 0 0 {name=l120 lab=vss}
T {NAND stack, fins doubled} 40 1740 0 0 0.2 0.2 {}
C {nfet.sym} 260 1800 0 0 {name=N31 l=20n nfin=2}
C {lab_pin.sym} 280 1770 0 0 {name=l121 lab=qb_s29_1}
C {lab_pin.sym} 240 1800 0 0 {name=l122 lab=q}
C {lab_pin.sym} 280 1830 0 0 {name=l123 lab=vss}
C {lab_pin.sym} 280 1800 0 0 {name=l124 lab=vss}
T {NAND stack, fins doubled} 300 1740 0 0 0.2 0.2 {}
C {pfet.sym} 520 1800 0 0 {name=N32 l=20n nfin=2}
C {lab_pin.sym} 540 1770 0 0 {name=l125 lab=dec}
C {lab_pin.sym} 500 1800 0 0 {name=l126 lab=qb}
C {lab_pin.sym} 540 1830 0 0 {name=l127 lab=vdd}
C {lab_pin.sym} 540 1800 0 0 {name=l128 lab=vdd}
T {drives the logic input} 560 1740 0 0 0.2 0.2 {}
C {nfet.sym} 780 1800 0 0 {name=N33 l=20n nfin=1}
C {lab_pin.sym} 800 1770 0 0 {name=l129 lab=dec}
C {lab_pin.sym} 760 1800 0 0 {name=l130 lab=qb}
C {lab_pin.sym} 800 1830 0 0 {name=l131 lab=vss}
C {lab_pin.sym} 800 1800 0 0 {name=l132 lab=vss}
T {inverter pull-down} 820 1740 0 0 0.2 0.2 {}
C {pfet.sym} 1040 1800 0 0 {name=N34 l=20n nfin=2}
C {lab_pin.sym} 1060 1770 0 0 {name=l133 lab=qdummy}
C {lab_pin.sym} 1020 1800 0 0 {name=l134 lab=q}
C {lab_pin.sym} 1060 1830 0 0 {name=l135 lab=vdd}
C {lab_pin.sym} 1060 1800 0 0 {name=l136 lab=vdd}
T {dummy, balances q and qb} 1080 1740 0 0 0.2 0.2 {}
C {nfet.sym} 1300 1800 0 0 {name=N35 l=20n nfin=1}
C {lab_pin.sym} 1320 1770 0 0 {name=l137 lab=qdummy}
C {lab_pin.sym} 1280 1800 0 0 {name=l138 lab=q}
C {lab_pin.sym} 1320 1830 0 0 {name=l139 lab=vss}
C {lab_pin.sym} 1320 1800 0 0 {name=l140 lab=vss}
T {inverter pull-down} 1340 1740 0 0 0.2 0.2 {}
C {wcap.sym} 0 2200 0 0 {name=Cw1}
C {lab_pin.sym} 0 2200 0 0 {name=l141 lab=clkb}
C {wcap.sym} 260 2200 0 0 {name=Cw2}
C {lab_pin.sym} 260 2200 0 0 {name=l142 lab=tail}
C {wcap.sym} 520 2200 0 0 {name=Cw3}
C {lab_pin.sym} 520 2200 0 0 {name=l143 lab=fn}
C {wcap.sym} 780 2200 0 0 {name=Cw4}
C {lab_pin.sym} 780 2200 0 0 {name=l144 lab=fp}
C {wcap.sym} 1040 2200 0 0 {name=Cw5}
C {lab_pin.sym} 1040 2200 0 0 {name=l145 lab=outn}
C {wcap.sym} 1300 2200 0 0 {name=Cw6}
C {lab_pin.sym} 1300 2200 0 0 {name=l146 lab=outp}
C {wcap.sym} 1560 2200 0 0 {name=Cw7}
C {lab_pin.sym} 1560 2200 0 0 {name=l147 lab=setb}
C {wcap.sym} 1820 2200 0 0 {name=Cw8}
C {lab_pin.sym} 1820 2200 0 0 {name=l148 lab=clrb}
C {wcap.sym} 2080 2200 0 0 {name=Cw9}
C {lab_pin.sym} 2080 2200 0 0 {name=l149 lab=q}
C {wcap.sym} 2340 2200 0 0 {name=Cw10}
C {lab_pin.sym} 2340 2200 0 0 {name=l150 lab=qb}
C {wcap.sym} 0 2280 0 0 {name=Cw11}
C {lab_pin.sym} 0 2280 0 0 {name=l151 lab=q_s25_1}
C {wcap.sym} 260 2280 0 0 {name=Cw12}
C {lab_pin.sym} 260 2280 0 0 {name=l152 lab=qb_s29_1}
C {wcap.sym} 520 2280 0 0 {name=Cw13}
C {lab_pin.sym} 520 2280 0 0 {name=l153 lab=dec}
C {wcap.sym} 780 2280 0 0 {name=Cw14}
C {lab_pin.sym} 780 2280 0 0 {name=l154 lab=qdummy}
