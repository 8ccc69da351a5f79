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
C {pfet.sym} 520 0 0 0 {name=N3 l=60n nfin=1}
C {lab_pin.sym} 540 -30 0 0 {name=l9 lab=ref_delay}
C {lab_pin.sym} 500 0 0 0 {name=l10 lab=ref_b}
C {lab_pin.sym} 540 30 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 540 0 0 0 {name=l12 lab=vdd}
T {long channel, gate clock lags the latch} 560 -20 0 0 0.2 0.2 {}
C {nfet.sym} 780 0 0 0 {name=N4 l=60n nfin=1}
C {lab_pin.sym} 800 -30 0 0 {name=l13 lab=ref_delay}
C {lab_pin.sym} 760 0 0 0 {name=l14 lab=ref_b}
C {lab_pin.sym} 800 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 800 0 0 0 {name=l16 lab=vss}
T {long channel, same delay both edges} 820 -20 0 0 0.2 0.2 {}
C {pfet.sym} 1040 0 0 0 {name=N5 l=20n nfin=2}
C {lab_pin.sym} 1060 -30 0 0 {name=l17 lab=ref_late_b}
C {lab_pin.sym} 1020 0 0 0 {name=l18 lab=ref_delay}
C {lab_pin.sym} 1060 30 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 1060 0 0 0 {name=l20 lab=vdd}
T {flop clock complement} 1080 -20 0 0 0.2 0.2 {}
C {nfet.sym} 1300 0 0 0 {name=N6 l=20n nfin=2}
C {lab_pin.sym} 1320 -30 0 0 {name=l21 lab=ref_late_b}
C {lab_pin.sym} 1280 0 0 0 {name=l22 lab=ref_delay}
C {lab_pin.sym} 1320 30 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 1320 0 0 0 {name=l24 lab=vss}
T {inverter pull-down} 1340 -20 0 0 0.2 0.2 {}
C {pfet.sym} 1560 0 0 0 {name=N7 l=20n nfin=2}
C {lab_pin.sym} 1580 -30 0 0 {name=l25 lab=ref_late}
C {lab_pin.sym} 1540 0 0 0 {name=l26 lab=ref_late_b}
C {lab_pin.sym} 1580 30 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 1580 0 0 0 {name=l28 lab=vdd}
T {drives the gate, the flop and the RC} 1600 -20 0 0 0.2 0.2 {}
C {nfet.sym} 1820 0 0 0 {name=N8 l=20n nfin=2}
C {lab_pin.sym} 1840 -30 0 0 {name=l29 lab=ref_late}
C {lab_pin.sym} 1800 0 0 0 {name=l30 lab=ref_late_b}
C {lab_pin.sym} 1840 30 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 1840 0 0 0 {name=l32 lab=vss}
T {inverter pull-down} 1860 -20 0 0 0.2 0.2 {}
C {wcap.sym} 120 180 0 0 {name=Cw1}
C {lab_pin.sym} 120 180 0 0 {name=l33 lab=ref_b}
C {wcap.sym} 280 180 0 0 {name=Cw2}
C {lab_pin.sym} 280 180 0 0 {name=l34 lab=ref_delay}
C {wcap.sym} 440 180 0 0 {name=Cw3}
C {lab_pin.sym} 440 180 0 0 {name=l35 lab=ref_late_b}
C {wcap.sym} 600 180 0 0 {name=Cw4}
C {lab_pin.sym} 600 180 0 0 {name=l36 lab=ref_late}
T {ring clock} 0 330 0 0 0.4 0.4 {}
C {pfet.sym} 0 420 0 0 {name=N9 l=20n nfin=2}
C {lab_pin.sym} 20 390 0 0 {name=l37 lab=pll_b}
C {lab_pin.sym} -20 420 0 0 {name=l38 lab=clk_pll}
C {lab_pin.sym} 20 450 0 0 {name=l39 lab=vdd}
C {lab_pin.sym} 20 420 0 0 {name=l40 lab=vdd}
T {light load on out_buffer} 40 400 0 0 0.2 0.2 {}
C {nfet.sym} 260 420 0 0 {name=N10 l=20n nfin=2}
C {lab_pin.sym} 280 390 0 0 {name=l41 lab=pll_b}
C {lab_pin.sym} 240 420 0 0 {name=l42 lab=clk_pll}
C {lab_pin.sym} 280 450 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 280 420 0 0 {name=l44 lab=vss}
T {inverter pull-down} 300 400 0 0 0.2 0.2 {}
C {pfet.sym} 520 420 0 0 {name=N11 l=20n nfin=3}
C {lab_pin.sym} 540 390 0 0 {name=l45 lab=pll}
C {lab_pin.sym} 500 420 0 0 {name=l46 lab=pll_b}
C {lab_pin.sym} 540 450 0 0 {name=l47 lab=vdd}
C {lab_pin.sym} 540 420 0 0 {name=l48 lab=vdd}
T {drives three latches and the gate} 560 400 0 0 0.2 0.2 {}
C {nfet.sym} 780 420 0 0 {name=N12 l=20n nfin=3}
C {lab_pin.sym} 800 390 0 0 {name=l49 lab=pll}
C {lab_pin.sym} 760 420 0 0 {name=l50 lab=pll_b}
C {lab_pin.sym} 800 450 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 800 420 0 0 {name=l52 lab=vss}
T {inverter pull-down} 820 400 0 0 0.2 0.2 {}
C {wcap.sym} 120 600 0 0 {name=Cw5}
C {lab_pin.sym} 120 600 0 0 {name=l53 lab=pll_b}
C {wcap.sym} 280 600 0 0 {name=Cw6}
C {lab_pin.sym} 280 600 0 0 {name=l54 lab=pll}
T {ref_dead latch, open while the reference is low, and the clear} 0 750 0 0 0.4 0.4 {}
C {nfet.sym} 0 840 0 0 {name=N13 l=20n nfin=1}
C {lab_pin.sym} 20 810 0 0 {name=l55 lab=dead_hold}
C {lab_pin.sym} -20 840 0 0 {name=l56 lab=ref_b}
C {lab_pin.sym} 20 870 0 0 {name=l57 lab=ref_dead}
C {lab_pin.sym} 20 840 0 0 {name=l58 lab=vss}
T {open while the reference is low} 40 820 0 0 0.2 0.2 {}
C {pfet.sym} 260 840 0 0 {name=N14 l=20n nfin=1}
C {lab_pin.sym} 280 810 0 0 {name=l59 lab=dead_hold}
C {lab_pin.sym} 240 840 0 0 {name=l60 lab=clk_ref}
C {lab_pin.sym} 280 870 0 0 {name=l61 lab=ref_dead}
C {lab_pin.sym} 280 840 0 0 {name=l62 lab=vdd}
T {closes on reference rise} 300 820 0 0 0.2 0.2 {}
C {nfet.sym} 520 840 0 0 {name=N15 l=20n nfin=1}
C {lab_pin.sym} 540 810 0 0 {name=l63 lab=dead_hold}
C {lab_pin.sym} 500 840 0 0 {name=l64 lab=clk_ref}
C {lab_pin.sym} 540 870 0 0 {name=l65 lab=clear}
C {lab_pin.sym} 540 840 0 0 {name=l66 lab=vss}
T {holds through the clear} 560 820 0 0 0.2 0.2 {}
C {pfet.sym} 780 840 0 0 {name=N16 l=20n nfin=1}
C {lab_pin.sym} 800 810 0 0 {name=l67 lab=dead_hold}
C {lab_pin.sym} 760 840 0 0 {name=l68 lab=ref_b}
C {lab_pin.sym} 800 870 0 0 {name=l69 lab=clear}
C {lab_pin.sym} 800 840 0 0 {name=l70 lab=vdd}
T {minimum pass gate} 820 820 0 0 0.2 0.2 {}
C {res.sym} 1040 840 0 0 {name=R1 value=\{20k*res_scale\} footprint=1206 device=resistor m=1}
C {lab_pin.sym} 1040 810 0 0 {name=l71 lab=ref_late}
C {lab_pin.sym} 1040 870 0 0 {name=l72 lab=stuck}
T {RC about 150 ps, past the 89 ps pulse} 1070 800 0 0 0.2 0.2 {}
C {capa.sym} 1300 840 0 0 {name=C1 value=\{10f*cap_scale\} footprint=1206 device="ceramic capacitor" m=1}
C {lab_pin.sym} 1300 810 0 0 {name=l73 lab=stuck}
C {lab_pin.sym} 1300 870 0 0 {name=l74 lab=vss}
T {slow input, only at 250 MHz} 1330 800 0 0 0.2 0.2 {}
C {nfet.sym} 1560 840 0 0 {name=N17 l=20n nfin=2}
C {lab_pin.sym} 1580 810 0 0 {name=l75 lab=clear_b}
C {lab_pin.sym} 1540 840 0 0 {name=l76 lab=dead_hold}
C {lab_pin.sym} 1580 870 0 0 {name=l77 lab=vss}
C {lab_pin.sym} 1580 840 0 0 {name=l78 lab=vss}
T {fast path from the latch} 1600 820 0 0 0.2 0.2 {}
C {nfet.sym} 1820 840 0 0 {name=N18 l=20n nfin=1}
C {lab_pin.sym} 1840 810 0 0 {name=l79 lab=clear_b}
C {lab_pin.sym} 1800 840 0 0 {name=l80 lab=ref_dead}
C {lab_pin.sym} 1840 870 0 0 {name=l81 lab=force_s}
C {lab_pin.sym} 1840 840 0 0 {name=l82 lab=vss}
T {forced clear, not timing critical} 1860 820 0 0 0.2 0.2 {}
C {nfet.sym} 2080 840 0 0 {name=N19 l=20n nfin=1}
C {lab_pin.sym} 2100 810 0 0 {name=l83 lab=force_s}
C {lab_pin.sym} 2060 840 0 0 {name=l84 lab=stuck}
C {lab_pin.sym} 2100 870 0 0 {name=l85 lab=vss}
C {lab_pin.sym} 2100 840 0 0 {name=l86 lab=vss}
T {minimum, slow input} 2120 820 0 0 0.2 0.2 {}
C {pfet.sym} 2340 840 0 0 {name=N20 l=20n nfin=1}
C {lab_pin.sym} 2360 810 0 0 {name=l87 lab=clear_p}
C {lab_pin.sym} 2320 840 0 0 {name=l88 lab=ref_dead}
C {lab_pin.sym} 2360 870 0 0 {name=l89 lab=vdd}
C {lab_pin.sym} 2360 840 0 0 {name=l90 lab=vdd}
T {minimum, release is not timing critical} 2380 820 0 0 0.2 0.2 {}
C {pfet.sym} 2600 840 0 0 {name=N21 l=20n nfin=1}
C {lab_pin.sym} 2620 810 0 0 {name=l91 lab=clear_p}
C {lab_pin.sym} 2580 840 0 0 {name=l92 lab=stuck}
C {lab_pin.sym} 2620 870 0 0 {name=l93 lab=vdd}
C {lab_pin.sym} 2620 840 0 0 {name=l94 lab=vdd}
T {minimum, slow input} 2640 820 0 0 0.2 0.2 {}
C {pfet.sym} 2860 840 0 0 {name=N22 l=20n nfin=1}
C {lab_pin.sym} 2880 810 0 0 {name=l95 lab=clear_b}
C {lab_pin.sym} 2840 840 0 0 {name=l96 lab=dead_hold}
C {lab_pin.sym} 2880 870 0 0 {name=l97 lab=clear_p}
C {lab_pin.sym} 2880 840 0 0 {name=l98 lab=vdd}
T {minimum, release is not timing critical} 2900 820 0 0 0.2 0.2 {}
C {pfet.sym} 0 1140 0 0 {name=N23 l=20n nfin=2}
C {lab_pin.sym} 20 1110 0 0 {name=l99 lab=clear}
C {lab_pin.sym} -20 1140 0 0 {name=l100 lab=clear_b}
C {lab_pin.sym} 20 1170 0 0 {name=l101 lab=vdd}
C {lab_pin.sym} 20 1140 0 0 {name=l102 lab=vdd}
T {fast clear of the enable} 40 1120 0 0 0.2 0.2 {}
C {nfet.sym} 260 1140 0 0 {name=N24 l=20n nfin=2}
C {lab_pin.sym} 280 1110 0 0 {name=l103 lab=clear}
C {lab_pin.sym} 240 1140 0 0 {name=l104 lab=clear_b}
C {lab_pin.sym} 280 1170 0 0 {name=l105 lab=vss}
C {lab_pin.sym} 280 1140 0 0 {name=l106 lab=vss}
T {inverter pull-down} 300 1120 0 0 0.2 0.2 {}
C {wcap.sym} 120 1320 0 0 {name=Cw7}
C {lab_pin.sym} 120 1320 0 0 {name=l107 lab=dead_hold}
C {wcap.sym} 280 1320 0 0 {name=Cw8}
C {lab_pin.sym} 280 1320 0 0 {name=l108 lab=clear}
C {wcap.sym} 440 1320 0 0 {name=Cw9}
C {lab_pin.sym} 440 1320 0 0 {name=l109 lab=stuck}
C {wcap.sym} 600 1320 0 0 {name=Cw10}
C {lab_pin.sym} 600 1320 0 0 {name=l110 lab=clear_b}
C {wcap.sym} 760 1320 0 0 {name=Cw11}
C {lab_pin.sym} 760 1320 0 0 {name=l111 lab=force_s}
C {wcap.sym} 920 1320 0 0 {name=Cw12}
C {lab_pin.sym} 920 1320 0 0 {name=l112 lab=clear_p}
T {requests} 0 1470 0 0 0.4 0.4 {}
C {pfet.sym} 0 1560 0 0 {name=N25 l=20n nfin=2}
C {lab_pin.sym} 20 1530 0 0 {name=l113 lab=want_ref_s}
C {lab_pin.sym} -20 1560 0 0 {name=l114 lab=sel_pll}
C {lab_pin.sym} 20 1590 0 0 {name=l115 lab=vdd}
C {lab_pin.sym} 20 1560 0 0 {name=l116 lab=vdd}
T {p stack doubled} 40 1540 0 0 0.2 0.2 {}
C {pfet.sym} 260 1560 0 0 {name=N26 l=20n nfin=2}
C {lab_pin.sym} 280 1530 0 0 {name=l117 lab=want_ref}
C {lab_pin.sym} 240 1560 0 0 {name=l118 lab=en_pll}
C {lab_pin.sym} 280 1590 0 0 {name=l119 lab=want_ref_s}
C {lab_pin.sym} 280 1560 0 0 {name=l120 lab=vdd}
T {p stack doubled} 300 1540 0 0 0.2 0.2 {}
C {nfet.sym} 520 1560 0 0 {name=N27 l=20n nfin=1}
C {lab_pin.sym} 540 1530 0 0 {name=l121 lab=want_ref}
C {lab_pin.sym} 500 1560 0 0 {name=l122 lab=sel_pll}
C {lab_pin.sym} 540 1590 0 0 {name=l123 lab=vss}
C {lab_pin.sym} 540 1560 0 0 {name=l124 lab=vss}
T {minimum, 250 MHz logic} 560 1540 0 0 0.2 0.2 {}
C {nfet.sym} 780 1560 0 0 {name=N28 l=20n nfin=1}
C {lab_pin.sym} 800 1530 0 0 {name=l125 lab=want_ref}
C {lab_pin.sym} 760 1560 0 0 {name=l126 lab=en_pll}
C {lab_pin.sym} 800 1590 0 0 {name=l127 lab=vss}
C {lab_pin.sym} 800 1560 0 0 {name=l128 lab=vss}
T {minimum, 250 MHz logic} 820 1540 0 0 0.2 0.2 {}
C {pfet.sym} 1040 1560 0 0 {name=N29 l=20n nfin=1}
C {lab_pin.sym} 1060 1530 0 0 {name=l129 lab=want_pll_b}
C {lab_pin.sym} 1020 1560 0 0 {name=l130 lab=sel_pll}
C {lab_pin.sym} 1060 1590 0 0 {name=l131 lab=vdd}
C {lab_pin.sym} 1060 1560 0 0 {name=l132 lab=vdd}
T {minimum, static control} 1080 1540 0 0 0.2 0.2 {}
C {pfet.sym} 1300 1560 0 0 {name=N30 l=20n nfin=1}
C {lab_pin.sym} 1320 1530 0 0 {name=l133 lab=want_pll_b}
C {lab_pin.sym} 1280 1560 0 0 {name=l134 lab=en_ref_b}
C {lab_pin.sym} 1320 1590 0 0 {name=l135 lab=vdd}
C {lab_pin.sym} 1320 1560 0 0 {name=l136 lab=vdd}
T {minimum, static control} 1340 1540 0 0 0.2 0.2 {}
C {nfet.sym} 1560 1560 0 0 {name=N31 l=20n nfin=1}
C {lab_pin.sym} 1580 1530 0 0 {name=l137 lab=want_pll_b}
C {lab_pin.sym} 1540 1560 0 0 {name=l138 lab=sel_pll}
C {lab_pin.sym} 1580 1590 0 0 {name=l139 lab=want_pll_s}
C {lab_pin.sym} 1580 1560 0 0 {name=l140 lab=vss}
T {minimum, static control} 1600 1540 0 0 0.2 0.2 {}
C {nfet.sym} 1820 1560 0 0 {name=N32 l=20n nfin=1}
C {lab_pin.sym} 1840 1530 0 0 {name=l141 lab=want_pll_s}
C {lab_pin.sym} 1800 1560 0 0 {name=l142 lab=en_ref_b}
C {lab_pin.sym} 1840 1590 0 0 {name=l143 lab=vss}
C {lab_pin.sym} 1840 1560 0 0 {name=l144 lab=vss}
T {minimum, static control} 1860 1540 0 0 0.2 0.2 {}
C {wcap.sym} 120 1740 0 0 {name=Cw13}
C {lab_pin.sym} 120 1740 0 0 {name=l145 lab=want_ref_s}
C {wcap.sym} 280 1740 0 0 {name=Cw14}
C {lab_pin.sym} 280 1740 0 0 {name=l146 lab=want_ref}
C {wcap.sym} 440 1740 0 0 {name=Cw15}
C {lab_pin.sym} 440 1740 0 0 {name=l147 lab=en_pll}
C {wcap.sym} 600 1740 0 0 {name=Cw16}
C {lab_pin.sym} 600 1740 0 0 {name=l148 lab=want_pll_b}
C {wcap.sym} 760 1740 0 0 {name=Cw17}
C {lab_pin.sym} 760 1740 0 0 {name=l149 lab=en_ref_b}
C {wcap.sym} 920 1740 0 0 {name=Cw18}
C {lab_pin.sym} 920 1740 0 0 {name=l150 lab=want_pll_s}
T {reference enable, falling-edge flop with clear} 0 1890 0 0 0.4 0.4 {}
C {nfet.sym} 0 1980 0 0 {name=N33 l=20n nfin=1}
C {lab_pin.sym} 20 1950 0 0 {name=l151 lab=ref_m}
C {lab_pin.sym} -20 1980 0 0 {name=l152 lab=ref_late}
C {lab_pin.sym} 20 2010 0 0 {name=l153 lab=want_ref}
C {lab_pin.sym} 20 1980 0 0 {name=l154 lab=vss}
T {master open while the reference is high} 40 1960 0 0 0.2 0.2 {}
C {pfet.sym} 260 1980 0 0 {name=N34 l=20n nfin=1}
C {lab_pin.sym} 280 1950 0 0 {name=l155 lab=ref_m}
C {lab_pin.sym} 240 1980 0 0 {name=l156 lab=ref_late_b}
C {lab_pin.sym} 280 2010 0 0 {name=l157 lab=want_ref}
C {lab_pin.sym} 280 1980 0 0 {name=l158 lab=vdd}
T {minimum pass gate} 300 1960 0 0 0.2 0.2 {}
C {pfet.sym} 520 1980 0 0 {name=N35 l=20n nfin=1}
C {lab_pin.sym} 540 1950 0 0 {name=l159 lab=ref_m2}
C {lab_pin.sym} 500 1980 0 0 {name=l160 lab=ref_m}
C {lab_pin.sym} 540 2010 0 0 {name=l161 lab=vdd}
C {lab_pin.sym} 540 1980 0 0 {name=l162 lab=vdd}
T {minimum, 250 MHz logic} 560 1960 0 0 0.2 0.2 {}
C {pfet.sym} 780 1980 0 0 {name=N36 l=20n nfin=1}
C {lab_pin.sym} 800 1950 0 0 {name=l163 lab=ref_m2}
C {lab_pin.sym} 760 1980 0 0 {name=l164 lab=clear_b}
C {lab_pin.sym} 800 2010 0 0 {name=l165 lab=vdd}
C {lab_pin.sym} 800 1980 0 0 {name=l166 lab=vdd}
T {clear holds the master low} 820 1960 0 0 0.2 0.2 {}
C {nfet.sym} 1040 1980 0 0 {name=N37 l=20n nfin=1}
C {lab_pin.sym} 1060 1950 0 0 {name=l167 lab=ref_m2}
C {lab_pin.sym} 1020 1980 0 0 {name=l168 lab=ref_m}
C {lab_pin.sym} 1060 2010 0 0 {name=l169 lab=ref_m2_s}
C {lab_pin.sym} 1060 1980 0 0 {name=l170 lab=vss}
T {minimum, 250 MHz logic} 1080 1960 0 0 0.2 0.2 {}
C {nfet.sym} 1300 1980 0 0 {name=N38 l=20n nfin=1}
C {lab_pin.sym} 1320 1950 0 0 {name=l171 lab=ref_m2_s}
C {lab_pin.sym} 1280 1980 0 0 {name=l172 lab=clear_b}
C {lab_pin.sym} 1320 2010 0 0 {name=l173 lab=vss}
C {lab_pin.sym} 1320 1980 0 0 {name=l174 lab=vss}
T {minimum, 250 MHz logic} 1340 1960 0 0 0.2 0.2 {}
C {pfet.sym} 1560 1980 0 0 {name=N39 l=20n nfin=1}
C {lab_pin.sym} 1580 1950 0 0 {name=l175 lab=ref_mf}
C {lab_pin.sym} 1540 1980 0 0 {name=l176 lab=ref_m2}
C {lab_pin.sym} 1580 2010 0 0 {name=l177 lab=vdd}
C {lab_pin.sym} 1580 1980 0 0 {name=l178 lab=vdd}
T {minimum keeper} 1600 1960 0 0 0.2 0.2 {}
C {nfet.sym} 1820 1980 0 0 {name=N40 l=20n nfin=1}
C {lab_pin.sym} 1840 1950 0 0 {name=l179 lab=ref_mf}
C {lab_pin.sym} 1800 1980 0 0 {name=l180 lab=ref_m2}
C {lab_pin.sym} 1840 2010 0 0 {name=l181 lab=vss}
C {lab_pin.sym} 1840 1980 0 0 {name=l182 lab=vss}
T {inverter pull-down} 1860 1960 0 0 0.2 0.2 {}
C {nfet.sym} 2080 1980 0 0 {name=N41 l=20n nfin=1}
C {lab_pin.sym} 2100 1950 0 0 {name=l183 lab=ref_m}
C {lab_pin.sym} 2060 1980 0 0 {name=l184 lab=ref_late_b}
C {lab_pin.sym} 2100 2010 0 0 {name=l185 lab=ref_mf}
C {lab_pin.sym} 2100 1980 0 0 {name=l186 lab=vss}
T {master holds while the reference is low} 2120 1960 0 0 0.2 0.2 {}
C {pfet.sym} 2340 1980 0 0 {name=N42 l=20n nfin=1}
C {lab_pin.sym} 2360 1950 0 0 {name=l187 lab=ref_m}
C {lab_pin.sym} 2320 1980 0 0 {name=l188 lab=ref_late}
C {lab_pin.sym} 2360 2010 0 0 {name=l189 lab=ref_mf}
C {lab_pin.sym} 2360 1980 0 0 {name=l190 lab=vdd}
T {minimum pass gate} 2380 1960 0 0 0.2 0.2 {}
C {nfet.sym} 2600 1980 0 0 {name=N43 l=20n nfin=1}
C {lab_pin.sym} 2620 1950 0 0 {name=l191 lab=ref_s}
C {lab_pin.sym} 2580 1980 0 0 {name=l192 lab=ref_late_b}
C {lab_pin.sym} 2620 2010 0 0 {name=l193 lab=ref_m2}
C {lab_pin.sym} 2620 1980 0 0 {name=l194 lab=vss}
T {slave open while the reference is low} 2640 1960 0 0 0.2 0.2 {}
C {pfet.sym} 2860 1980 0 0 {name=N44 l=20n nfin=1}
C {lab_pin.sym} 2880 1950 0 0 {name=l195 lab=ref_s}
C {lab_pin.sym} 2840 1980 0 0 {name=l196 lab=ref_late}
C {lab_pin.sym} 2880 2010 0 0 {name=l197 lab=ref_m2}
C {lab_pin.sym} 2880 1980 0 0 {name=l198 lab=vdd}
T {minimum pass gate} 2900 1960 0 0 0.2 0.2 {}
C {pfet.sym} 0 2280 0 0 {name=N45 l=20n nfin=2}
C {lab_pin.sym} 20 2250 0 0 {name=l199 lab=en_ref_s}
C {lab_pin.sym} -20 2280 0 0 {name=l200 lab=ref_s}
C {lab_pin.sym} 20 2310 0 0 {name=l201 lab=vdd}
C {lab_pin.sym} 20 2280 0 0 {name=l202 lab=vdd}
T {p stack doubled} 40 2260 0 0 0.2 0.2 {}
C {pfet.sym} 260 2280 0 0 {name=N46 l=20n nfin=2}
C {lab_pin.sym} 280 2250 0 0 {name=l203 lab=en_ref}
C {lab_pin.sym} 240 2280 0 0 {name=l204 lab=clear}
C {lab_pin.sym} 280 2310 0 0 {name=l205 lab=en_ref_s}
C {lab_pin.sym} 280 2280 0 0 {name=l206 lab=vdd}
T {p stack doubled} 300 2260 0 0 0.2 0.2 {}
C {nfet.sym} 520 2280 0 0 {name=N47 l=20n nfin=1}
C {lab_pin.sym} 540 2250 0 0 {name=l207 lab=en_ref}
C {lab_pin.sym} 500 2280 0 0 {name=l208 lab=ref_s}
C {lab_pin.sym} 540 2310 0 0 {name=l209 lab=vss}
C {lab_pin.sym} 540 2280 0 0 {name=l210 lab=vss}
T {minimum, 250 MHz logic} 560 2260 0 0 0.2 0.2 {}
C {nfet.sym} 780 2280 0 0 {name=N48 l=20n nfin=3}
C {lab_pin.sym} 800 2250 0 0 {name=l211 lab=en_ref}
C {lab_pin.sym} 760 2280 0 0 {name=l212 lab=clear}
C {lab_pin.sym} 800 2310 0 0 {name=l213 lab=vss}
C {lab_pin.sym} 800 2280 0 0 {name=l214 lab=vss}
T {fast clear ahead of the gate clock} 820 2260 0 0 0.2 0.2 {}
C {pfet.sym} 1040 2280 0 0 {name=N49 l=20n nfin=1}
C {lab_pin.sym} 1060 2250 0 0 {name=l215 lab=en_ref_b}
C {lab_pin.sym} 1020 2280 0 0 {name=l216 lab=en_ref}
C {lab_pin.sym} 1060 2310 0 0 {name=l217 lab=vdd}
C {lab_pin.sym} 1060 2280 0 0 {name=l218 lab=vdd}
T {minimum keeper} 1080 2260 0 0 0.2 0.2 {}
C {nfet.sym} 1300 2280 0 0 {name=N50 l=20n nfin=1}
C {lab_pin.sym} 1320 2250 0 0 {name=l219 lab=en_ref_b}
C {lab_pin.sym} 1280 2280 0 0 {name=l220 lab=en_ref}
C {lab_pin.sym} 1320 2310 0 0 {name=l221 lab=vss}
C {lab_pin.sym} 1320 2280 0 0 {name=l222 lab=vss}
T {inverter pull-down} 1340 2260 0 0 0.2 0.2 {}
C {nfet.sym} 1560 2280 0 0 {name=N51 l=20n nfin=1}
C {lab_pin.sym} 1580 2250 0 0 {name=l223 lab=ref_s}
C {lab_pin.sym} 1540 2280 0 0 {name=l224 lab=ref_late}
C {lab_pin.sym} 1580 2310 0 0 {name=l225 lab=en_ref_b}
C {lab_pin.sym} 1580 2280 0 0 {name=l226 lab=vss}
T {slave holds while the reference is high} 1600 2260 0 0 0.2 0.2 {}
C {pfet.sym} 1820 2280 0 0 {name=N52 l=20n nfin=1}
C {lab_pin.sym} 1840 2250 0 0 {name=l227 lab=ref_s}
C {lab_pin.sym} 1800 2280 0 0 {name=l228 lab=ref_late_b}
C {lab_pin.sym} 1840 2310 0 0 {name=l229 lab=en_ref_b}
C {lab_pin.sym} 1840 2280 0 0 {name=l230 lab=vdd}
T {minimum pass gate} 1860 2260 0 0 0.2 0.2 {}
C {wcap.sym} 120 2460 0 0 {name=Cw19}
C {lab_pin.sym} 120 2460 0 0 {name=l231 lab=ref_m}
C {wcap.sym} 280 2460 0 0 {name=Cw20}
C {lab_pin.sym} 280 2460 0 0 {name=l232 lab=ref_m2}
C {wcap.sym} 440 2460 0 0 {name=Cw21}
C {lab_pin.sym} 440 2460 0 0 {name=l233 lab=ref_m2_s}
C {wcap.sym} 600 2460 0 0 {name=Cw22}
C {lab_pin.sym} 600 2460 0 0 {name=l234 lab=ref_mf}
C {wcap.sym} 760 2460 0 0 {name=Cw23}
C {lab_pin.sym} 760 2460 0 0 {name=l235 lab=ref_s}
C {wcap.sym} 920 2460 0 0 {name=Cw24}
C {lab_pin.sym} 920 2460 0 0 {name=l236 lab=en_ref_s}
C {wcap.sym} 1080 2460 0 0 {name=Cw25}
C {lab_pin.sym} 1080 2460 0 0 {name=l237 lab=en_ref}
T {ring enable, a static sampling latch and two dynamic latches} 0 2610 0 0 0.4 0.4 {}
C {nfet.sym} 0 2700 0 0 {name=N53 l=20n nfin=1}
C {lab_pin.sym} 20 2670 0 0 {name=l238 lab=pll_m1}
C {lab_pin.sym} -20 2700 0 0 {name=l239 lab=pll_b}
C {lab_pin.sym} 20 2730 0 0 {name=l240 lab=want_pll_b}
C {lab_pin.sym} 20 2700 0 0 {name=l241 lab=vss}
T {samples on the ring's rise} 40 2680 0 0 0.2 0.2 {}
C {pfet.sym} 260 2700 0 0 {name=N54 l=20n nfin=1}
C {lab_pin.sym} 280 2670 0 0 {name=l242 lab=pll_m1}
C {lab_pin.sym} 240 2700 0 0 {name=l243 lab=pll}
C {lab_pin.sym} 280 2730 0 0 {name=l244 lab=want_pll_b}
C {lab_pin.sym} 280 2700 0 0 {name=l245 lab=vdd}
T {minimum pass gate} 300 2680 0 0 0.2 0.2 {}
C {pfet.sym} 520 2700 0 0 {name=N55 l=20n nfin=1}
C {lab_pin.sym} 540 2670 0 0 {name=l246 lab=pll_m2}
C {lab_pin.sym} 500 2700 0 0 {name=l247 lab=pll_m1}
C {lab_pin.sym} 540 2730 0 0 {name=l248 lab=vdd}
C {lab_pin.sym} 540 2700 0 0 {name=l249 lab=vdd}
T {minimum, light clock load} 560 2680 0 0 0.2 0.2 {}
C {nfet.sym} 780 2700 0 0 {name=N56 l=20n nfin=1}
C {lab_pin.sym} 800 2670 0 0 {name=l250 lab=pll_m2}
C {lab_pin.sym} 760 2700 0 0 {name=l251 lab=pll_m1}
C {lab_pin.sym} 800 2730 0 0 {name=l252 lab=vss}
C {lab_pin.sym} 800 2700 0 0 {name=l253 lab=vss}
T {inverter pull-down} 820 2680 0 0 0.2 0.2 {}
C {pfet.sym} 1040 2700 0 0 {name=N57 l=20n nfin=1}
C {lab_pin.sym} 1060 2670 0 0 {name=l254 lab=pll_m1f}
C {lab_pin.sym} 1020 2700 0 0 {name=l255 lab=pll_m2}
C {lab_pin.sym} 1060 2730 0 0 {name=l256 lab=vdd}
C {lab_pin.sym} 1060 2700 0 0 {name=l257 lab=vdd}
T {minimum keeper, resolves a metastable sample} 1080 2680 0 0 0.2 0.2 {}
C {nfet.sym} 1300 2700 0 0 {name=N58 l=20n nfin=1}
C {lab_pin.sym} 1320 2670 0 0 {name=l258 lab=pll_m1f}
C {lab_pin.sym} 1280 2700 0 0 {name=l259 lab=pll_m2}
C {lab_pin.sym} 1320 2730 0 0 {name=l260 lab=vss}
C {lab_pin.sym} 1320 2700 0 0 {name=l261 lab=vss}
T {inverter pull-down} 1340 2680 0 0 0.2 0.2 {}
C {nfet.sym} 1560 2700 0 0 {name=N59 l=20n nfin=1}
C {lab_pin.sym} 1580 2670 0 0 {name=l262 lab=pll_m1}
C {lab_pin.sym} 1540 2700 0 0 {name=l263 lab=pll}
C {lab_pin.sym} 1580 2730 0 0 {name=l264 lab=pll_m1f}
C {lab_pin.sym} 1580 2700 0 0 {name=l265 lab=vss}
T {holds while the ring is high} 1600 2680 0 0 0.2 0.2 {}
C {pfet.sym} 1820 2700 0 0 {name=N60 l=20n nfin=1}
C {lab_pin.sym} 1840 2670 0 0 {name=l266 lab=pll_m1}
C {lab_pin.sym} 1800 2700 0 0 {name=l267 lab=pll_b}
C {lab_pin.sym} 1840 2730 0 0 {name=l268 lab=pll_m1f}
C {lab_pin.sym} 1840 2700 0 0 {name=l269 lab=vdd}
T {minimum pass gate} 1860 2680 0 0 0.2 0.2 {}
C {nfet.sym} 2080 2700 0 0 {name=N61 l=20n nfin=1}
C {lab_pin.sym} 2100 2670 0 0 {name=l270 lab=armed_pll}
C {lab_pin.sym} 2060 2700 0 0 {name=l271 lab=pll}
C {lab_pin.sym} 2100 2730 0 0 {name=l272 lab=pll_m2}
C {lab_pin.sym} 2100 2700 0 0 {name=l273 lab=vss}
T {open while the ring is high} 2120 2680 0 0 0.2 0.2 {}
C {pfet.sym} 2340 2700 0 0 {name=N62 l=20n nfin=1}
C {lab_pin.sym} 2360 2670 0 0 {name=l274 lab=armed_pll}
C {lab_pin.sym} 2320 2700 0 0 {name=l275 lab=pll_b}
C {lab_pin.sym} 2360 2730 0 0 {name=l276 lab=pll_m2}
C {lab_pin.sym} 2360 2700 0 0 {name=l277 lab=vdd}
T {minimum pass gate} 2380 2680 0 0 0.2 0.2 {}
C {pfet.sym} 2600 2700 0 0 {name=N63 l=20n nfin=1}
C {lab_pin.sym} 2620 2670 0 0 {name=l278 lab=armed_pll_b}
C {lab_pin.sym} 2580 2700 0 0 {name=l279 lab=armed_pll}
C {lab_pin.sym} 2620 2730 0 0 {name=l280 lab=vdd}
C {lab_pin.sym} 2620 2700 0 0 {name=l281 lab=vdd}
T {minimum, light clock load} 2640 2680 0 0 0.2 0.2 {}
C {nfet.sym} 2860 2700 0 0 {name=N64 l=20n nfin=1}
C {lab_pin.sym} 2880 2670 0 0 {name=l282 lab=armed_pll_b}
C {lab_pin.sym} 2840 2700 0 0 {name=l283 lab=armed_pll}
C {lab_pin.sym} 2880 2730 0 0 {name=l284 lab=vss}
C {lab_pin.sym} 2880 2700 0 0 {name=l285 lab=vss}
T {inverter pull-down} 2900 2680 0 0 0.2 0.2 {}
C {nfet.sym} 0 3000 0 0 {name=N65 l=20n nfin=1}
C {lab_pin.sym} 20 2970 0 0 {name=l286 lab=pll_s}
C {lab_pin.sym} -20 3000 0 0 {name=l287 lab=pll_b}
C {lab_pin.sym} 20 3030 0 0 {name=l288 lab=armed_pll_b}
C {lab_pin.sym} 20 3000 0 0 {name=l289 lab=vss}
T {open while the ring is low} 40 2980 0 0 0.2 0.2 {}
C {pfet.sym} 260 3000 0 0 {name=N66 l=20n nfin=1}
C {lab_pin.sym} 280 2970 0 0 {name=l290 lab=pll_s}
C {lab_pin.sym} 240 3000 0 0 {name=l291 lab=pll}
C {lab_pin.sym} 280 3030 0 0 {name=l292 lab=armed_pll_b}
C {lab_pin.sym} 280 3000 0 0 {name=l293 lab=vdd}
T {minimum pass gate} 300 2980 0 0 0.2 0.2 {}
C {pfet.sym} 520 3000 0 0 {name=N67 l=20n nfin=2}
C {lab_pin.sym} 540 2970 0 0 {name=l294 lab=en_pll}
C {lab_pin.sym} 500 3000 0 0 {name=l295 lab=pll_s}
C {lab_pin.sym} 540 3030 0 0 {name=l296 lab=vdd}
C {lab_pin.sym} 540 3000 0 0 {name=l297 lab=vdd}
T {drives the gate and the request} 560 2980 0 0 0.2 0.2 {}
C {nfet.sym} 780 3000 0 0 {name=N68 l=20n nfin=2}
C {lab_pin.sym} 800 2970 0 0 {name=l298 lab=en_pll}
C {lab_pin.sym} 760 3000 0 0 {name=l299 lab=pll_s}
C {lab_pin.sym} 800 3030 0 0 {name=l300 lab=vss}
C {lab_pin.sym} 800 3000 0 0 {name=l301 lab=vss}
T {inverter pull-down} 820 2980 0 0 0.2 0.2 {}
C {wcap.sym} 120 3180 0 0 {name=Cw26}
C {lab_pin.sym} 120 3180 0 0 {name=l302 lab=pll_m1}
C {wcap.sym} 280 3180 0 0 {name=Cw27}
C {lab_pin.sym} 280 3180 0 0 {name=l303 lab=pll_m2}
C {wcap.sym} 440 3180 0 0 {name=Cw28}
C {lab_pin.sym} 440 3180 0 0 {name=l304 lab=pll_m1f}
C {wcap.sym} 600 3180 0 0 {name=Cw29}
C {lab_pin.sym} 600 3180 0 0 {name=l305 lab=armed_pll}
C {wcap.sym} 760 3180 0 0 {name=Cw30}
C {lab_pin.sym} 760 3180 0 0 {name=l306 lab=armed_pll_b}
C {wcap.sym} 920 3180 0 0 {name=Cw31}
C {lab_pin.sym} 920 3180 0 0 {name=l307 lab=pll_s}
T {gating and output driver} 0 3330 0 0 0.4 0.4 {}
C {pfet.sym} 0 3420 0 0 {name=N69 l=20n nfin=2}
C {lab_pin.sym} 20 3390 0 0 {name=l308 lab=gate_p}
C {lab_pin.sym} -20 3420 0 0 {name=l309 lab=ref_late}
C {lab_pin.sym} 20 3450 0 0 {name=l310 lab=vdd}
C {lab_pin.sym} 20 3420 0 0 {name=l311 lab=vdd}
T {small, the reference edges barely move the ring's pulses} 40 3400 0 0 0.2 0.2 {}
C {pfet.sym} 260 3420 0 0 {name=N70 l=20n nfin=8}
C {lab_pin.sym} 280 3390 0 0 {name=l312 lab=gate_p}
C {lab_pin.sym} 240 3420 0 0 {name=l313 lab=en_ref}
C {lab_pin.sym} 280 3450 0 0 {name=l314 lab=vdd}
C {lab_pin.sym} 280 3420 0 0 {name=l315 lab=vdd}
T {wide, sets the pull-up while the ring is selected} 300 3400 0 0 0.2 0.2 {}
C {pfet.sym} 520 3420 0 0 {name=N71 l=20n nfin=5}
C {lab_pin.sym} 540 3390 0 0 {name=l316 lab=gate}
C {lab_pin.sym} 500 3420 0 0 {name=l317 lab=pll}
C {lab_pin.sym} 540 3450 0 0 {name=l318 lab=gate_p}
C {lab_pin.sym} 540 3420 0 0 {name=l319 lab=vdd}
T {stack of two, sized with the output stage for equal pulses} 560 3400 0 0 0.2 0.2 {}
C {pfet.sym} 780 3420 0 0 {name=N72 l=20n nfin=8}
C {lab_pin.sym} 800 3390 0 0 {name=l320 lab=gate}
C {lab_pin.sym} 760 3420 0 0 {name=l321 lab=en_pll}
C {lab_pin.sym} 800 3450 0 0 {name=l322 lab=gate_p}
C {lab_pin.sym} 800 3420 0 0 {name=l323 lab=vdd}
T {wide, sets the pull-up while the reference is selected} 820 3400 0 0 0.2 0.2 {}
C {nfet.sym} 1040 3420 0 0 {name=N73 l=20n nfin=4}
C {lab_pin.sym} 1060 3390 0 0 {name=l324 lab=gate}
C {lab_pin.sym} 1020 3420 0 0 {name=l325 lab=en_ref}
C {lab_pin.sym} 1060 3450 0 0 {name=l326 lab=gate_ref_s}
C {lab_pin.sym} 1060 3420 0 0 {name=l327 lab=vss}
T {stack of two, enable on top to shield the gate node} 1080 3400 0 0 0.2 0.2 {}
C {nfet.sym} 1300 3420 0 0 {name=N74 l=20n nfin=4}
C {lab_pin.sym} 1320 3390 0 0 {name=l328 lab=gate_ref_s}
C {lab_pin.sym} 1280 3420 0 0 {name=l329 lab=ref_late}
C {lab_pin.sym} 1320 3450 0 0 {name=l330 lab=vss}
C {lab_pin.sym} 1320 3420 0 0 {name=l331 lab=vss}
T {stack of two, drives the output stage} 1340 3400 0 0 0.2 0.2 {}
C {nfet.sym} 1560 3420 0 0 {name=N75 l=20n nfin=4}
C {lab_pin.sym} 1580 3390 0 0 {name=l332 lab=gate}
C {lab_pin.sym} 1540 3420 0 0 {name=l333 lab=en_pll}
C {lab_pin.sym} 1580 3450 0 0 {name=l334 lab=gate_pll_s}
C {lab_pin.sym} 1580 3420 0 0 {name=l335 lab=vss}
T {stack of two, enable on top to shield the gate node} 1600 3400 0 0 0.2 0.2 {}
C {nfet.sym} 1820 3420 0 0 {name=N76 l=20n nfin=4}
C {lab_pin.sym} 1840 3390 0 0 {name=l336 lab=gate_pll_s}
C {lab_pin.sym} 1800 3420 0 0 {name=l337 lab=pll}
C {lab_pin.sym} 1840 3450 0 0 {name=l338 lab=vss}
C {lab_pin.sym} 1840 3420 0 0 {name=l339 lab=vss}
T {stack of two, drives the output stage} 1860 3400 0 0 0.2 0.2 {}
C {pfet.sym} 2080 3420 0 0 {name=N77 l=20n nfin=16}
C {lab_pin.sym} 2100 3390 0 0 {name=l340 lab=clk_out}
C {lab_pin.sym} 2060 3420 0 0 {name=l341 lab=gate}
C {lab_pin.sym} 2100 3450 0 0 {name=l342 lab=vdd}
C {lab_pin.sym} 2100 3420 0 0 {name=l343 lab=vdd}
T {drives the 20 fF tree, p wider for equal pulses} 2120 3400 0 0 0.2 0.2 {}
C {nfet.sym} 2340 3420 0 0 {name=N78 l=20n nfin=14}
C {lab_pin.sym} 2360 3390 0 0 {name=l344 lab=clk_out}
C {lab_pin.sym} 2320 3420 0 0 {name=l345 lab=gate}
C {lab_pin.sym} 2360 3450 0 0 {name=l346 lab=vss}
C {lab_pin.sym} 2360 3420 0 0 {name=l347 lab=vss}
T {inverter pull-down} 2380 3400 0 0 0.2 0.2 {}
C {wcap.sym} 120 3600 0 0 {name=Cw32}
C {lab_pin.sym} 120 3600 0 0 {name=l348 lab=gate_p}
C {wcap.sym} 280 3600 0 0 {name=Cw33}
C {lab_pin.sym} 280 3600 0 0 {name=l349 lab=gate}
C {wcap.sym} 440 3600 0 0 {name=Cw34}
C {lab_pin.sym} 440 3600 0 0 {name=l350 lab=gate_ref_s}
C {wcap.sym} 600 3600 0 0 {name=Cw35}
C {lab_pin.sym} 600 3600 0 0 {name=l351 lab=gate_pll_s}
