v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 80 0 0 {name=p3 lab=clk_ref}
C {ipin.sym} -400 120 0 0 {name=p4 lab=clk_pll}
C {ipin.sym} -400 160 0 0 {name=p5 lab=sel_pll}
C {ipin.sym} -400 200 0 0 {name=p6 lab=ref_dead}
C {opin.sym} -400 240 0 0 {name=p7 lab=clk_out}
T {reference clock} 0 -90 0 0 0.4 0.4 {}
C {pfet.sym} 0 0 0 0 {name=N1 l=20n nfin=2}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=ref_b}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=clk_ref}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {latch clock, light load on the reference} 40 -20 0 0 0.2 0.2 {}
C {nfet.sym} 260 0 0 0 {name=N2 l=20n nfin=2}
C {lab_pin.sym} 280 -30 0 0 {name=l5 lab=ref_b}
C {lab_pin.sym} 240 0 0 0 {name=l6 lab=clk_ref}
C {lab_pin.sym} 280 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 280 0 0 0 {name=l8 lab=vss}
T {inverter pull-down} 300 -20 0 0 0.2 0.2 {}
C {pfet.sym} 520 0 0 0 {name=N3 l=40n nfin=2}
C {lab_pin.sym} 540 -30 0 0 {name=l9 lab=ref_late}
C {lab_pin.sym} 500 0 0 0 {name=l10 lab=ref_b}
C {lab_pin.sym} 540 30 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 540 0 0 0 {name=l12 lab=vdd}
T {long channel, gate clock lags the latch} 560 -20 0 0 0.2 0.2 {}
C {nfet.sym} 780 0 0 0 {name=N4 l=40n nfin=2}
C {lab_pin.sym} 800 -30 0 0 {name=l13 lab=ref_late}
C {lab_pin.sym} 760 0 0 0 {name=l14 lab=ref_b}
C {lab_pin.sym} 800 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 800 0 0 0 {name=l16 lab=vss}
T {long channel, same delay both edges} 820 -20 0 0 0.2 0.2 {}
C {pfet.sym} 1040 0 0 0 {name=N5 l=20n nfin=1}
C {lab_pin.sym} 1060 -30 0 0 {name=l17 lab=ref_late_b}
C {lab_pin.sym} 1020 0 0 0 {name=l18 lab=ref_late}
C {lab_pin.sym} 1060 30 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 1060 0 0 0 {name=l20 lab=vdd}
T {flop clock complement, lags ref_late} 1080 -20 0 0 0.2 0.2 {}
C {nfet.sym} 1300 0 0 0 {name=N6 l=20n nfin=1}
C {lab_pin.sym} 1320 -30 0 0 {name=l21 lab=ref_late_b}
C {lab_pin.sym} 1280 0 0 0 {name=l22 lab=ref_late}
C {lab_pin.sym} 1320 30 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 1320 0 0 0 {name=l24 lab=vss}
T {inverter pull-down} 1340 -20 0 0 0.2 0.2 {}
C {wcap.sym} 120 180 0 0 {name=Cw1}
C {lab_pin.sym} 120 180 0 0 {name=l25 lab=ref_b}
C {wcap.sym} 280 180 0 0 {name=Cw2}
C {lab_pin.sym} 280 180 0 0 {name=l26 lab=ref_late}
C {wcap.sym} 440 180 0 0 {name=Cw3}
C {lab_pin.sym} 440 180 0 0 {name=l27 lab=ref_late_b}
T {ref_dead latch, open while the reference is low} 0 360 0 0 0.4 0.4 {}
C {nfet.sym} 0 450 0 0 {name=N7 l=20n nfin=1}
C {lab_pin.sym} 20 420 0 0 {name=l28 lab=dead_hold}
C {lab_pin.sym} -20 450 0 0 {name=l29 lab=ref_b}
C {lab_pin.sym} 20 480 0 0 {name=l30 lab=ref_dead}
C {lab_pin.sym} 20 450 0 0 {name=l31 lab=vss}
T {open while the reference is low} 40 430 0 0 0.2 0.2 {}
C {pfet.sym} 260 450 0 0 {name=N8 l=20n nfin=1}
C {lab_pin.sym} 280 420 0 0 {name=l32 lab=dead_hold}
C {lab_pin.sym} 240 450 0 0 {name=l33 lab=clk_ref}
C {lab_pin.sym} 280 480 0 0 {name=l34 lab=ref_dead}
C {lab_pin.sym} 280 450 0 0 {name=l35 lab=vdd}
T {closes on reference rise} 300 430 0 0 0.2 0.2 {}
C {pfet.sym} 520 450 0 0 {name=N9 l=20n nfin=1}
C {lab_pin.sym} 540 420 0 0 {name=l36 lab=dead_hold}
C {lab_pin.sym} 500 450 0 0 {name=l37 lab=ref_b}
C {lab_pin.sym} 540 480 0 0 {name=l38 lab=en_ref_b}
C {lab_pin.sym} 540 450 0 0 {name=l39 lab=vdd}
T {holds a clear while the reference is high} 560 430 0 0 0.2 0.2 {}
C {res.sym} 780 450 0 0 {name=R1 value=\{20k*res_scale\} footprint=1206 device=resistor m=1}
C {lab_pin.sym} 780 420 0 0 {name=l40 lab=ref_late}
C {lab_pin.sym} 780 480 0 0 {name=l41 lab=stuck}
T {RC about 150 ps, past the 89 ps pulse} 810 430 0 0 0.2 0.2 {}
C {capa.sym} 1040 450 0 0 {name=C1 value=\{10f*cap_scale\} footprint=1206 device="ceramic capacitor" m=1}
C {lab_pin.sym} 1040 420 0 0 {name=l42 lab=stuck}
C {lab_pin.sym} 1040 480 0 0 {name=l43 lab=vss}
T {slow input, only at 250 MHz} 1070 430 0 0 0.2 0.2 {}
C {nfet.sym} 1300 450 0 0 {name=N56 l=20n nfin=3}
C {lab_pin.sym} 1320 420 0 0 {name=l252 lab=stuck}
C {lab_pin.sym} 1280 450 0 0 {name=l253 lab=ref_b}
C {lab_pin.sym} 1320 480 0 0 {name=l254 lab=vss}
C {lab_pin.sym} 1320 450 0 0 {name=l255 lab=vss}
T {3 fins empty the RC within a short low phase, so the clear arms a full RC after each rise} 1340 430 0 0 0.2 0.2 {}
C {wcap.sym} 120 630 0 0 {name=Cw4}
C {lab_pin.sym} 120 630 0 0 {name=l44 lab=dead_hold}
C {wcap.sym} 280 630 0 0 {name=Cw5}
C {lab_pin.sym} 280 630 0 0 {name=l45 lab=stuck}
T {reference request} 0 810 0 0 0.4 0.4 {}
C {pfet.sym} 0 900 0 0 {name=N10 l=20n nfin=2}
C {lab_pin.sym} 20 870 0 0 {name=l46 lab=want_ref_s}
C {lab_pin.sym} -20 900 0 0 {name=l47 lab=sel_pll}
C {lab_pin.sym} 20 930 0 0 {name=l48 lab=vdd}
C {lab_pin.sym} 20 900 0 0 {name=l49 lab=vdd}
T {p stack doubled} 40 880 0 0 0.2 0.2 {}
C {pfet.sym} 260 900 0 0 {name=N11 l=20n nfin=2}
C {lab_pin.sym} 280 870 0 0 {name=l50 lab=want_ref}
C {lab_pin.sym} 240 900 0 0 {name=l51 lab=en_pll}
C {lab_pin.sym} 280 930 0 0 {name=l52 lab=want_ref_s}
C {lab_pin.sym} 280 900 0 0 {name=l53 lab=vdd}
T {p stack doubled} 300 880 0 0 0.2 0.2 {}
C {nfet.sym} 520 900 0 0 {name=N12 l=20n nfin=1}
C {lab_pin.sym} 540 870 0 0 {name=l54 lab=want_ref}
C {lab_pin.sym} 500 900 0 0 {name=l55 lab=sel_pll}
C {lab_pin.sym} 540 930 0 0 {name=l56 lab=vss}
C {lab_pin.sym} 540 900 0 0 {name=l57 lab=vss}
T {minimum, 250 MHz logic} 560 880 0 0 0.2 0.2 {}
C {nfet.sym} 780 900 0 0 {name=N13 l=20n nfin=1}
C {lab_pin.sym} 800 870 0 0 {name=l58 lab=want_ref}
C {lab_pin.sym} 760 900 0 0 {name=l59 lab=en_pll}
C {lab_pin.sym} 800 930 0 0 {name=l60 lab=vss}
C {lab_pin.sym} 800 900 0 0 {name=l61 lab=vss}
T {minimum, 250 MHz logic} 820 880 0 0 0.2 0.2 {}
C {wcap.sym} 120 1080 0 0 {name=Cw6}
C {lab_pin.sym} 120 1080 0 0 {name=l62 lab=want_ref_s}
C {wcap.sym} 280 1080 0 0 {name=Cw7}
C {lab_pin.sym} 280 1080 0 0 {name=l63 lab=want_ref}
T {reference enable, falling-edge flop} 0 1260 0 0 0.4 0.4 {}
C {nfet.sym} 0 1350 0 0 {name=N14 l=20n nfin=1}
C {lab_pin.sym} 20 1320 0 0 {name=l64 lab=ref_m}
C {lab_pin.sym} -20 1350 0 0 {name=l65 lab=ref_late}
C {lab_pin.sym} 20 1380 0 0 {name=l66 lab=want_ref}
C {lab_pin.sym} 20 1350 0 0 {name=l67 lab=vss}
T {master open while the reference is high} 40 1330 0 0 0.2 0.2 {}
C {pfet.sym} 260 1350 0 0 {name=N15 l=20n nfin=1}
C {lab_pin.sym} 280 1320 0 0 {name=l68 lab=ref_m}
C {lab_pin.sym} 240 1350 0 0 {name=l69 lab=ref_late_b}
C {lab_pin.sym} 280 1380 0 0 {name=l70 lab=want_ref}
C {lab_pin.sym} 280 1350 0 0 {name=l71 lab=vdd}
T {minimum pass gate} 300 1330 0 0 0.2 0.2 {}
C {pfet.sym} 520 1350 0 0 {name=N16 l=20n nfin=1}
C {lab_pin.sym} 540 1320 0 0 {name=l72 lab=ref_m2}
C {lab_pin.sym} 500 1350 0 0 {name=l73 lab=ref_m}
C {lab_pin.sym} 540 1380 0 0 {name=l74 lab=vdd}
C {lab_pin.sym} 540 1350 0 0 {name=l75 lab=vdd}
T {minimum, 250 MHz logic} 560 1330 0 0 0.2 0.2 {}
C {nfet.sym} 780 1350 0 0 {name=N17 l=20n nfin=1}
C {lab_pin.sym} 800 1320 0 0 {name=l76 lab=ref_m2}
C {lab_pin.sym} 760 1350 0 0 {name=l77 lab=ref_m}
C {lab_pin.sym} 800 1380 0 0 {name=l78 lab=vss}
C {lab_pin.sym} 800 1350 0 0 {name=l79 lab=vss}
T {inverter pull-down} 820 1330 0 0 0.2 0.2 {}
C {pfet.sym} 1040 1350 0 0 {name=N18 l=20n nfin=1}
C {lab_pin.sym} 1060 1320 0 0 {name=l80 lab=ref_mf}
C {lab_pin.sym} 1020 1350 0 0 {name=l81 lab=ref_m2}
C {lab_pin.sym} 1060 1380 0 0 {name=l82 lab=vdd}
C {lab_pin.sym} 1060 1350 0 0 {name=l83 lab=vdd}
T {minimum keeper} 1080 1330 0 0 0.2 0.2 {}
C {nfet.sym} 1300 1350 0 0 {name=N19 l=20n nfin=1}
C {lab_pin.sym} 1320 1320 0 0 {name=l84 lab=ref_mf}
C {lab_pin.sym} 1280 1350 0 0 {name=l85 lab=ref_m2}
C {lab_pin.sym} 1320 1380 0 0 {name=l86 lab=vss}
C {lab_pin.sym} 1320 1350 0 0 {name=l87 lab=vss}
T {inverter pull-down} 1340 1330 0 0 0.2 0.2 {}
C {nfet.sym} 1560 1350 0 0 {name=N20 l=20n nfin=1}
C {lab_pin.sym} 1580 1320 0 0 {name=l88 lab=ref_m}
C {lab_pin.sym} 1540 1350 0 0 {name=l89 lab=ref_late_b}
C {lab_pin.sym} 1580 1380 0 0 {name=l90 lab=ref_mf}
C {lab_pin.sym} 1580 1350 0 0 {name=l91 lab=vss}
T {master holds while the reference is low} 1600 1330 0 0 0.2 0.2 {}
C {pfet.sym} 1820 1350 0 0 {name=N21 l=20n nfin=1}
C {lab_pin.sym} 1840 1320 0 0 {name=l92 lab=ref_m}
C {lab_pin.sym} 1800 1350 0 0 {name=l93 lab=ref_late}
C {lab_pin.sym} 1840 1380 0 0 {name=l94 lab=ref_mf}
C {lab_pin.sym} 1840 1350 0 0 {name=l95 lab=vdd}
T {minimum pass gate} 1860 1330 0 0 0.2 0.2 {}
C {pfet.sym} 2080 1350 0 0 {name=N22 l=20n nfin=1}
C {lab_pin.sym} 2100 1320 0 0 {name=l96 lab=ref_s}
C {lab_pin.sym} 2060 1350 0 0 {name=l97 lab=ref_late}
C {lab_pin.sym} 2100 1380 0 0 {name=l98 lab=ref_m2}
C {lab_pin.sym} 2100 1350 0 0 {name=l99 lab=vdd}
T {slave opens only once ref_late is low} 2120 1330 0 0 0.2 0.2 {}
C {pfet.sym} 2340 1350 0 0 {name=N23 l=20n nfin=2}
C {lab_pin.sym} 2360 1320 0 0 {name=l100 lab=en_ref_s}
C {lab_pin.sym} 2320 1350 0 0 {name=l101 lab=ref_s}
C {lab_pin.sym} 2360 1380 0 0 {name=l102 lab=vdd}
C {lab_pin.sym} 2360 1350 0 0 {name=l103 lab=vdd}
T {p stack doubled, rises in the low phase} 2380 1330 0 0 0.2 0.2 {}
C {pfet.sym} 2600 1350 0 0 {name=N24 l=20n nfin=2}
C {lab_pin.sym} 2620 1320 0 0 {name=l104 lab=en_ref}
C {lab_pin.sym} 2580 1350 0 0 {name=l105 lab=dead_hold}
C {lab_pin.sym} 2620 1380 0 0 {name=l106 lab=en_ref_s}
C {lab_pin.sym} 2620 1350 0 0 {name=l107 lab=vdd}
T {p stack doubled} 2640 1330 0 0 0.2 0.2 {}
C {nfet.sym} 2860 1350 0 0 {name=N25 l=20n nfin=1}
C {lab_pin.sym} 2880 1320 0 0 {name=l108 lab=en_ref}
C {lab_pin.sym} 2840 1350 0 0 {name=l109 lab=ref_s}
C {lab_pin.sym} 2880 1380 0 0 {name=l110 lab=vss}
C {lab_pin.sym} 2880 1350 0 0 {name=l111 lab=vss}
T {minimum, 250 MHz logic} 2900 1330 0 0 0.2 0.2 {}
C {nfet.sym} 0 1650 0 0 {name=N26 l=20n nfin=3}
C {lab_pin.sym} 20 1620 0 0 {name=l112 lab=en_ref}
C {lab_pin.sym} -20 1650 0 0 {name=l113 lab=dead_hold}
C {lab_pin.sym} 20 1680 0 0 {name=l114 lab=vss}
C {lab_pin.sym} 20 1650 0 0 {name=l115 lab=vss}
T {fast clear ahead of the gate clock} 40 1630 0 0 0.2 0.2 {}
C {nfet.sym} 260 1650 0 0 {name=N27 l=20n nfin=3}
C {lab_pin.sym} 280 1620 0 0 {name=l116 lab=en_ref}
C {lab_pin.sym} 240 1650 0 0 {name=l117 lab=ref_dead}
C {lab_pin.sym} 280 1680 0 0 {name=l118 lab=force_s}
C {lab_pin.sym} 280 1650 0 0 {name=l119 lab=vss}
T {forced clear overpowers the p stack} 300 1630 0 0 0.2 0.2 {}
C {nfet.sym} 520 1650 0 0 {name=N28 l=20n nfin=3}
C {lab_pin.sym} 540 1620 0 0 {name=l120 lab=force_s}
C {lab_pin.sym} 500 1650 0 0 {name=l121 lab=stuck}
C {lab_pin.sym} 540 1680 0 0 {name=l122 lab=vss}
C {lab_pin.sym} 540 1650 0 0 {name=l123 lab=vss}
T {forced clear overpowers the p stack} 560 1630 0 0 0.2 0.2 {}
C {pfet.sym} 780 1650 0 0 {name=N29 l=20n nfin=3}
C {lab_pin.sym} 800 1620 0 0 {name=l124 lab=en_ref_b}
C {lab_pin.sym} 760 1650 0 0 {name=l125 lab=en_ref}
C {lab_pin.sym} 800 1680 0 0 {name=l126 lab=vdd}
C {lab_pin.sym} 800 1650 0 0 {name=l127 lab=vdd}
T {low trip point, regenerates a clear caught part-way} 820 1630 0 0 0.2 0.2 {}
C {nfet.sym} 1040 1650 0 0 {name=N30 l=20n nfin=1}
C {lab_pin.sym} 1060 1620 0 0 {name=l128 lab=en_ref_b}
C {lab_pin.sym} 1020 1650 0 0 {name=l129 lab=en_ref}
C {lab_pin.sym} 1060 1680 0 0 {name=l130 lab=vss}
C {lab_pin.sym} 1060 1650 0 0 {name=l131 lab=vss}
T {inverter pull-down} 1080 1630 0 0 0.2 0.2 {}
C {nfet.sym} 1300 1650 0 0 {name=N31 l=20n nfin=1}
C {lab_pin.sym} 1320 1620 0 0 {name=l132 lab=ref_s}
C {lab_pin.sym} 1280 1650 0 0 {name=l133 lab=ref_late}
C {lab_pin.sym} 1320 1680 0 0 {name=l134 lab=en_ref_b}
C {lab_pin.sym} 1320 1650 0 0 {name=l135 lab=vss}
T {slave holds while the reference is high} 1340 1630 0 0 0.2 0.2 {}
C {pfet.sym} 1560 1650 0 0 {name=N32 l=20n nfin=1}
C {lab_pin.sym} 1580 1620 0 0 {name=l136 lab=ref_s}
C {lab_pin.sym} 1540 1650 0 0 {name=l137 lab=ref_late_b}
C {lab_pin.sym} 1580 1680 0 0 {name=l138 lab=en_ref_b}
C {lab_pin.sym} 1580 1650 0 0 {name=l139 lab=vdd}
T {minimum pass gate} 1600 1630 0 0 0.2 0.2 {}
C {wcap.sym} 120 1830 0 0 {name=Cw8}
C {lab_pin.sym} 120 1830 0 0 {name=l140 lab=ref_m}
C {wcap.sym} 280 1830 0 0 {name=Cw9}
C {lab_pin.sym} 280 1830 0 0 {name=l141 lab=ref_m2}
C {wcap.sym} 440 1830 0 0 {name=Cw10}
C {lab_pin.sym} 440 1830 0 0 {name=l142 lab=ref_mf}
C {wcap.sym} 600 1830 0 0 {name=Cw11}
C {lab_pin.sym} 600 1830 0 0 {name=l143 lab=ref_s}
C {wcap.sym} 760 1830 0 0 {name=Cw12}
C {lab_pin.sym} 760 1830 0 0 {name=l144 lab=en_ref_s}
C {wcap.sym} 920 1830 0 0 {name=Cw13}
C {lab_pin.sym} 920 1830 0 0 {name=l145 lab=en_ref}
C {wcap.sym} 1080 1830 0 0 {name=Cw14}
C {lab_pin.sym} 1080 1830 0 0 {name=l146 lab=force_s}
C {wcap.sym} 1240 1830 0 0 {name=Cw15}
C {lab_pin.sym} 1240 1830 0 0 {name=l147 lab=en_ref_b}
T {ring enable, single-phase flop on the ring's fall} 0 2010 0 0 0.4 0.4 {}
C {pfet.sym} 0 2100 0 0 {name=N33 l=20n nfin=1}
C {lab_pin.sym} 20 2070 0 0 {name=l148 lab=sample_b}
C {lab_pin.sym} -20 2100 0 0 {name=l149 lab=sel_pll}
C {lab_pin.sym} 20 2130 0 0 {name=l150 lab=vdd}
C {lab_pin.sym} 20 2100 0 0 {name=l151 lab=vdd}
T {minimum, static control} 40 2080 0 0 0.2 0.2 {}
C {pfet.sym} 260 2100 0 0 {name=N34 l=20n nfin=1}
C {lab_pin.sym} 280 2070 0 0 {name=l152 lab=sample_b}
C {lab_pin.sym} 240 2100 0 0 {name=l153 lab=en_ref_b}
C {lab_pin.sym} 280 2130 0 0 {name=l154 lab=vdd}
C {lab_pin.sym} 280 2100 0 0 {name=l155 lab=vdd}
T {minimum, static control} 300 2080 0 0 0.2 0.2 {}
C {nfet.sym} 520 2100 0 0 {name=N35 l=20n nfin=1}
C {lab_pin.sym} 540 2070 0 0 {name=l156 lab=sample_b}
C {lab_pin.sym} 500 2100 0 0 {name=l157 lab=clk_pll}
C {lab_pin.sym} 540 2130 0 0 {name=l158 lab=sample_s1}
C {lab_pin.sym} 540 2100 0 0 {name=l159 lab=vss}
T {open while the ring is high} 560 2080 0 0 0.2 0.2 {}
C {nfet.sym} 780 2100 0 0 {name=N36 l=20n nfin=1}
C {lab_pin.sym} 800 2070 0 0 {name=l160 lab=sample_s1}
C {lab_pin.sym} 760 2100 0 0 {name=l161 lab=sel_pll}
C {lab_pin.sym} 800 2130 0 0 {name=l162 lab=sample_s2}
C {lab_pin.sym} 800 2100 0 0 {name=l163 lab=vss}
T {minimum, static control} 820 2080 0 0 0.2 0.2 {}
C {nfet.sym} 1040 2100 0 0 {name=N37 l=20n nfin=1}
C {lab_pin.sym} 1060 2070 0 0 {name=l164 lab=sample_s2}
C {lab_pin.sym} 1020 2100 0 0 {name=l165 lab=en_ref_b}
C {lab_pin.sym} 1060 2130 0 0 {name=l166 lab=vss}
C {lab_pin.sym} 1060 2100 0 0 {name=l167 lab=vss}
T {minimum, static control} 1080 2080 0 0 0.2 0.2 {}
C {pfet.sym} 1300 2100 0 0 {name=N38 l=20n nfin=1}
C {lab_pin.sym} 1320 2070 0 0 {name=l168 lab=eval_s}
C {lab_pin.sym} 1280 2100 0 0 {name=l169 lab=sample_b}
C {lab_pin.sym} 1320 2130 0 0 {name=l170 lab=vdd}
C {lab_pin.sym} 1320 2100 0 0 {name=l171 lab=vdd}
T {minimum, small node} 1340 2080 0 0 0.2 0.2 {}
C {pfet.sym} 1560 2100 0 0 {name=N39 l=20n nfin=1}
C {lab_pin.sym} 1580 2070 0 0 {name=l172 lab=eval}
C {lab_pin.sym} 1540 2100 0 0 {name=l173 lab=clk_pll}
C {lab_pin.sym} 1580 2130 0 0 {name=l174 lab=eval_s}
C {lab_pin.sym} 1580 2100 0 0 {name=l175 lab=vdd}
T {evaluates while the ring is low} 1600 2080 0 0 0.2 0.2 {}
C {nfet.sym} 1820 2100 0 0 {name=N40 l=20n nfin=1}
C {lab_pin.sym} 1840 2070 0 0 {name=l176 lab=eval}
C {lab_pin.sym} 1800 2100 0 0 {name=l177 lab=clk_pll}
C {lab_pin.sym} 1840 2130 0 0 {name=l178 lab=vss}
C {lab_pin.sym} 1840 2100 0 0 {name=l179 lab=vss}
T {discharged while the ring is high} 1860 2080 0 0 0.2 0.2 {}
C {pfet.sym} 2080 2100 0 0 {name=N41 l=20n nfin=1}
C {lab_pin.sym} 2100 2070 0 0 {name=l180 lab=en_pll_s}
C {lab_pin.sym} 2060 2100 0 0 {name=l181 lab=eval}
C {lab_pin.sym} 2100 2130 0 0 {name=l182 lab=vdd}
C {lab_pin.sym} 2100 2100 0 0 {name=l183 lab=vdd}
T {minimum, small node} 2120 2080 0 0 0.2 0.2 {}
C {pfet.sym} 2340 2100 0 0 {name=N42 l=20n nfin=1}
C {lab_pin.sym} 2360 2070 0 0 {name=l184 lab=en_pll_b}
C {lab_pin.sym} 2320 2100 0 0 {name=l185 lab=clk_pll}
C {lab_pin.sym} 2360 2130 0 0 {name=l186 lab=en_pll_s}
C {lab_pin.sym} 2360 2100 0 0 {name=l187 lab=vdd}
T {floats while the ring is high} 2380 2080 0 0 0.2 0.2 {}
C {nfet.sym} 2600 2100 0 0 {name=N43 l=20n nfin=1}
C {lab_pin.sym} 2620 2070 0 0 {name=l188 lab=en_pll_b}
C {lab_pin.sym} 2580 2100 0 0 {name=l189 lab=eval}
C {lab_pin.sym} 2620 2130 0 0 {name=l190 lab=vss}
C {lab_pin.sym} 2620 2100 0 0 {name=l191 lab=vss}
T {minimum, small node} 2640 2080 0 0 0.2 0.2 {}
C {pfet.sym} 2860 2100 0 0 {name=N44 l=20n nfin=3}
C {lab_pin.sym} 2880 2070 0 0 {name=l192 lab=en_pll}
C {lab_pin.sym} 2840 2100 0 0 {name=l193 lab=en_pll_b}
C {lab_pin.sym} 2880 2130 0 0 {name=l194 lab=vdd}
C {lab_pin.sym} 2880 2100 0 0 {name=l195 lab=vdd}
T {drives the gate and the request} 2900 2080 0 0 0.2 0.2 {}
C {nfet.sym} 0 2400 0 0 {name=N45 l=20n nfin=2}
C {lab_pin.sym} 20 2370 0 0 {name=l196 lab=en_pll}
C {lab_pin.sym} -20 2400 0 0 {name=l197 lab=en_pll_b}
C {lab_pin.sym} 20 2430 0 0 {name=l198 lab=vss}
C {lab_pin.sym} 20 2400 0 0 {name=l199 lab=vss}
T {inverter pull-down} 40 2380 0 0 0.2 0.2 {}
C {wcap.sym} 120 2580 0 0 {name=Cw16}
C {lab_pin.sym} 120 2580 0 0 {name=l200 lab=sample_b}
C {wcap.sym} 280 2580 0 0 {name=Cw17}
C {lab_pin.sym} 280 2580 0 0 {name=l201 lab=sample_s1}
C {wcap.sym} 440 2580 0 0 {name=Cw18}
C {lab_pin.sym} 440 2580 0 0 {name=l202 lab=sample_s2}
C {wcap.sym} 600 2580 0 0 {name=Cw19}
C {lab_pin.sym} 600 2580 0 0 {name=l203 lab=eval_s}
C {wcap.sym} 760 2580 0 0 {name=Cw20}
C {lab_pin.sym} 760 2580 0 0 {name=l204 lab=eval}
C {wcap.sym} 920 2580 0 0 {name=Cw21}
C {lab_pin.sym} 920 2580 0 0 {name=l205 lab=en_pll_s}
C {wcap.sym} 1080 2580 0 0 {name=Cw22}
C {lab_pin.sym} 1080 2580 0 0 {name=l206 lab=en_pll_b}
C {wcap.sym} 1240 2580 0 0 {name=Cw23}
C {lab_pin.sym} 1240 2580 0 0 {name=l207 lab=en_pll}
T {gating and output driver} 0 2760 0 0 0.4 0.4 {}
C {pfet.sym} 0 2850 0 0 {name=N46 l=20n nfin=1}
C {lab_pin.sym} 20 2820 0 0 {name=l208 lab=gate_p}
C {lab_pin.sym} -20 2850 0 0 {name=l209 lab=ref_late}
C {lab_pin.sym} 20 2880 0 0 {name=l210 lab=vdd}
C {lab_pin.sym} 20 2850 0 0 {name=l211 lab=vdd}
T {minimum, the reference edges barely move the ring's pulses} 40 2830 0 0 0.2 0.2 {}
C {pfet.sym} 260 2850 0 0 {name=N47 l=20n nfin=11}
C {lab_pin.sym} 280 2820 0 0 {name=l212 lab=gate_p}
C {lab_pin.sym} 240 2850 0 0 {name=l213 lab=en_ref}
C {lab_pin.sym} 280 2880 0 0 {name=l214 lab=vdd}
C {lab_pin.sym} 280 2850 0 0 {name=l215 lab=vdd}
T {wide, sets the pull-up while the ring is selected} 300 2830 0 0 0.2 0.2 {}
C {pfet.sym} 520 2850 0 0 {name=N48 l=20n nfin=4}
C {lab_pin.sym} 540 2820 0 0 {name=l216 lab=gate}
C {lab_pin.sym} 500 2850 0 0 {name=l217 lab=clk_pll}
C {lab_pin.sym} 540 2880 0 0 {name=l218 lab=gate_p}
C {lab_pin.sym} 540 2850 0 0 {name=l219 lab=vdd}
T {stack of two, sized with the output stage for equal pulses} 560 2830 0 0 0.2 0.2 {}
C {pfet.sym} 780 2850 0 0 {name=N49 l=20n nfin=8}
C {lab_pin.sym} 800 2820 0 0 {name=l220 lab=gate}
C {lab_pin.sym} 760 2850 0 0 {name=l221 lab=en_pll}
C {lab_pin.sym} 800 2880 0 0 {name=l222 lab=gate_p}
C {lab_pin.sym} 800 2850 0 0 {name=l223 lab=vdd}
T {wide, sets the pull-up while the reference is selected} 820 2830 0 0 0.2 0.2 {}
C {nfet.sym} 1040 2850 0 0 {name=N50 l=20n nfin=4}
C {lab_pin.sym} 1060 2820 0 0 {name=l224 lab=gate}
C {lab_pin.sym} 1020 2850 0 0 {name=l225 lab=en_ref}
C {lab_pin.sym} 1060 2880 0 0 {name=l226 lab=gate_ref_s}
C {lab_pin.sym} 1060 2850 0 0 {name=l227 lab=vss}
T {stack of two, enable on top to shield the gate node} 1080 2830 0 0 0.2 0.2 {}
C {nfet.sym} 1300 2850 0 0 {name=N51 l=20n nfin=4}
C {lab_pin.sym} 1320 2820 0 0 {name=l228 lab=gate_ref_s}
C {lab_pin.sym} 1280 2850 0 0 {name=l229 lab=ref_late}
C {lab_pin.sym} 1320 2880 0 0 {name=l230 lab=vss}
C {lab_pin.sym} 1320 2850 0 0 {name=l231 lab=vss}
T {stack of two, drives the output stage} 1340 2830 0 0 0.2 0.2 {}
C {nfet.sym} 1560 2850 0 0 {name=N52 l=20n nfin=4}
C {lab_pin.sym} 1580 2820 0 0 {name=l232 lab=gate}
C {lab_pin.sym} 1540 2850 0 0 {name=l233 lab=en_pll}
C {lab_pin.sym} 1580 2880 0 0 {name=l234 lab=gate_pll_s}
C {lab_pin.sym} 1580 2850 0 0 {name=l235 lab=vss}
T {stack of two, enable on top to shield the gate node} 1600 2830 0 0 0.2 0.2 {}
C {nfet.sym} 1820 2850 0 0 {name=N53 l=20n nfin=4}
C {lab_pin.sym} 1840 2820 0 0 {name=l236 lab=gate_pll_s}
C {lab_pin.sym} 1800 2850 0 0 {name=l237 lab=clk_pll}
C {lab_pin.sym} 1840 2880 0 0 {name=l238 lab=vss}
C {lab_pin.sym} 1840 2850 0 0 {name=l239 lab=vss}
T {stack of two, drives the output stage} 1860 2830 0 0 0.2 0.2 {}
C {pfet.sym} 2080 2850 0 0 {name=N54 l=20n nfin=16}
C {lab_pin.sym} 2100 2820 0 0 {name=l240 lab=clk_out}
C {lab_pin.sym} 2060 2850 0 0 {name=l241 lab=gate}
C {lab_pin.sym} 2100 2880 0 0 {name=l242 lab=vdd}
C {lab_pin.sym} 2100 2850 0 0 {name=l243 lab=vdd}
T {drives the 20 fF tree, p wider for equal pulses} 2120 2830 0 0 0.2 0.2 {}
C {nfet.sym} 2340 2850 0 0 {name=N55 l=20n nfin=15}
C {lab_pin.sym} 2360 2820 0 0 {name=l244 lab=clk_out}
C {lab_pin.sym} 2320 2850 0 0 {name=l245 lab=gate}
C {lab_pin.sym} 2360 2880 0 0 {name=l246 lab=vss}
C {lab_pin.sym} 2360 2850 0 0 {name=l247 lab=vss}
T {sized with the ring pMOS, pulses centred over ss and ff} 2380 2830 0 0 0.2 0.2 {}
C {wcap.sym} 120 3030 0 0 {name=Cw24}
C {lab_pin.sym} 120 3030 0 0 {name=l248 lab=gate_p}
C {wcap.sym} 280 3030 0 0 {name=Cw25}
C {lab_pin.sym} 280 3030 0 0 {name=l249 lab=gate}
C {wcap.sym} 440 3030 0 0 {name=Cw26}
C {lab_pin.sym} 440 3030 0 0 {name=l250 lab=gate_ref_s}
C {wcap.sym} 600 3030 0 0 {name=Cw27}
C {lab_pin.sym} 600 3030 0 0 {name=l251 lab=gate_pll_s}
