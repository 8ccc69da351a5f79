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
T {control inputs} 0 -90 0 0 0.4 0.4 {}
C {pfet.sym} 0 0 0 0 {name=N1 l=20n nfin=1}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=selb}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=sel_pll}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {minimum, static control} 40 -20 0 0 0.2 0.2 {}
C {nfet.sym} 0 120 0 0 {name=N2 l=20n nfin=1}
C {lab_pin.sym} 20 90 0 0 {name=l5 lab=selb}
C {lab_pin.sym} -20 120 0 0 {name=l6 lab=sel_pll}
C {lab_pin.sym} 20 150 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 20 120 0 0 {name=l8 lab=vss}
C {wcap.sym} 120 60 0 0 {name=Cw1}
C {lab_pin.sym} 120 60 0 0 {name=l9 lab=selb}
C {pfet.sym} 260 0 0 0 {name=N3 l=20n nfin=1}
C {lab_pin.sym} 280 -30 0 0 {name=l10 lab=sel}
C {lab_pin.sym} 240 0 0 0 {name=l11 lab=selb}
C {lab_pin.sym} 280 30 0 0 {name=l12 lab=vdd}
C {lab_pin.sym} 280 0 0 0 {name=l13 lab=vdd}
T {minimum, static control} 300 -20 0 0 0.2 0.2 {}
C {nfet.sym} 260 120 0 0 {name=N4 l=20n nfin=1}
C {lab_pin.sym} 280 90 0 0 {name=l14 lab=sel}
C {lab_pin.sym} 240 120 0 0 {name=l15 lab=selb}
C {lab_pin.sym} 280 150 0 0 {name=l16 lab=vss}
C {lab_pin.sym} 280 120 0 0 {name=l17 lab=vss}
C {wcap.sym} 380 60 0 0 {name=Cw2}
C {lab_pin.sym} 380 60 0 0 {name=l18 lab=sel}
C {pfet.sym} 520 0 0 0 {name=N5 l=20n nfin=1}
C {lab_pin.sym} 540 -30 0 0 {name=l19 lab=deadb}
C {lab_pin.sym} 500 0 0 0 {name=l20 lab=ref_dead}
C {lab_pin.sym} 540 30 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} 540 0 0 0 {name=l22 lab=vdd}
T {minimum, static control} 560 -20 0 0 0.2 0.2 {}
C {nfet.sym} 520 120 0 0 {name=N6 l=20n nfin=1}
C {lab_pin.sym} 540 90 0 0 {name=l23 lab=deadb}
C {lab_pin.sym} 500 120 0 0 {name=l24 lab=ref_dead}
C {lab_pin.sym} 540 150 0 0 {name=l25 lab=vss}
C {lab_pin.sym} 540 120 0 0 {name=l26 lab=vss}
C {wcap.sym} 640 60 0 0 {name=Cw3}
C {lab_pin.sym} 640 60 0 0 {name=l27 lab=deadb}
C {pfet.sym} 780 0 0 0 {name=N7 l=20n nfin=1}
C {lab_pin.sym} 800 -30 0 0 {name=l28 lab=dead}
C {lab_pin.sym} 760 0 0 0 {name=l29 lab=deadb}
C {lab_pin.sym} 800 30 0 0 {name=l30 lab=vdd}
C {lab_pin.sym} 800 0 0 0 {name=l31 lab=vdd}
T {minimum, static control} 820 -20 0 0 0.2 0.2 {}
C {nfet.sym} 780 120 0 0 {name=N8 l=20n nfin=1}
C {lab_pin.sym} 800 90 0 0 {name=l32 lab=dead}
C {lab_pin.sym} 760 120 0 0 {name=l33 lab=deadb}
C {lab_pin.sym} 800 150 0 0 {name=l34 lab=vss}
C {lab_pin.sym} 800 120 0 0 {name=l35 lab=vss}
C {wcap.sym} 900 60 0 0 {name=Cw4}
C {lab_pin.sym} 900 60 0 0 {name=l36 lab=dead}
T {reference clock, early and late} 1040 -90 0 0 0.4 0.4 {}
C {pfet.sym} 1040 0 0 0 {name=N9 l=20n nfin=2}
C {lab_pin.sym} 1060 -30 0 0 {name=l37 lab=ref_early_b}
C {lab_pin.sym} 1020 0 0 0 {name=l38 lab=clk_ref}
C {lab_pin.sym} 1060 30 0 0 {name=l39 lab=vdd}
C {lab_pin.sym} 1060 0 0 0 {name=l40 lab=vdd}
T {light load on the reference} 1080 -20 0 0 0.2 0.2 {}
C {nfet.sym} 1040 120 0 0 {name=N10 l=20n nfin=2}
C {lab_pin.sym} 1060 90 0 0 {name=l41 lab=ref_early_b}
C {lab_pin.sym} 1020 120 0 0 {name=l42 lab=clk_ref}
C {lab_pin.sym} 1060 150 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 1060 120 0 0 {name=l44 lab=vss}
C {wcap.sym} 1160 60 0 0 {name=Cw5}
C {lab_pin.sym} 1160 60 0 0 {name=l45 lab=ref_early_b}
C {pfet.sym} 1300 0 0 0 {name=N11 l=20n nfin=2}
C {lab_pin.sym} 1320 -30 0 0 {name=l46 lab=ref_early}
C {lab_pin.sym} 1280 0 0 0 {name=l47 lab=ref_early_b}
C {lab_pin.sym} 1320 30 0 0 {name=l48 lab=vdd}
C {lab_pin.sym} 1320 0 0 0 {name=l49 lab=vdd}
C {nfet.sym} 1300 120 0 0 {name=N12 l=20n nfin=2}
C {lab_pin.sym} 1320 90 0 0 {name=l50 lab=ref_early}
C {lab_pin.sym} 1280 120 0 0 {name=l51 lab=ref_early_b}
C {lab_pin.sym} 1320 150 0 0 {name=l52 lab=vss}
C {lab_pin.sym} 1320 120 0 0 {name=l53 lab=vss}
C {wcap.sym} 1420 60 0 0 {name=Cw6}
C {lab_pin.sym} 1420 60 0 0 {name=l54 lab=ref_early}
C {pfet.sym} 1560 0 0 0 {name=N13 l=20n nfin=2}
C {lab_pin.sym} 1580 -30 0 0 {name=l55 lab=ref_delay1}
C {lab_pin.sym} 1540 0 0 0 {name=l56 lab=ref_early}
C {lab_pin.sym} 1580 30 0 0 {name=l57 lab=vdd}
C {lab_pin.sym} 1580 0 0 0 {name=l58 lab=vdd}
T {gate clock lags the latch} 1600 -20 0 0 0.2 0.2 {}
C {nfet.sym} 1560 120 0 0 {name=N14 l=20n nfin=2}
C {lab_pin.sym} 1580 90 0 0 {name=l59 lab=ref_delay1}
C {lab_pin.sym} 1540 120 0 0 {name=l60 lab=ref_early}
C {lab_pin.sym} 1580 150 0 0 {name=l61 lab=vss}
C {lab_pin.sym} 1580 120 0 0 {name=l62 lab=vss}
C {wcap.sym} 1680 60 0 0 {name=Cw7}
C {lab_pin.sym} 1680 60 0 0 {name=l63 lab=ref_delay1}
C {pfet.sym} 1820 0 0 0 {name=N15 l=20n nfin=2}
C {lab_pin.sym} 1840 -30 0 0 {name=l64 lab=ref_delay2}
C {lab_pin.sym} 1800 0 0 0 {name=l65 lab=ref_delay1}
C {lab_pin.sym} 1840 30 0 0 {name=l66 lab=vdd}
C {lab_pin.sym} 1840 0 0 0 {name=l67 lab=vdd}
T {delay stage} 1860 -20 0 0 0.2 0.2 {}
C {nfet.sym} 1820 120 0 0 {name=N16 l=20n nfin=2}
C {lab_pin.sym} 1840 90 0 0 {name=l68 lab=ref_delay2}
C {lab_pin.sym} 1800 120 0 0 {name=l69 lab=ref_delay1}
C {lab_pin.sym} 1840 150 0 0 {name=l70 lab=vss}
C {lab_pin.sym} 1840 120 0 0 {name=l71 lab=vss}
C {wcap.sym} 1940 60 0 0 {name=Cw8}
C {lab_pin.sym} 1940 60 0 0 {name=l72 lab=ref_delay2}
C {pfet.sym} 2080 0 0 0 {name=N17 l=20n nfin=2}
C {lab_pin.sym} 2100 -30 0 0 {name=l73 lab=ref_delay3}
C {lab_pin.sym} 2060 0 0 0 {name=l74 lab=ref_delay2}
C {lab_pin.sym} 2100 30 0 0 {name=l75 lab=vdd}
C {lab_pin.sym} 2100 0 0 0 {name=l76 lab=vdd}
T {delay stage} 2120 -20 0 0 0.2 0.2 {}
C {nfet.sym} 2080 120 0 0 {name=N18 l=20n nfin=2}
C {lab_pin.sym} 2100 90 0 0 {name=l77 lab=ref_delay3}
C {lab_pin.sym} 2060 120 0 0 {name=l78 lab=ref_delay2}
C {lab_pin.sym} 2100 150 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 2100 120 0 0 {name=l80 lab=vss}
C {wcap.sym} 2200 60 0 0 {name=Cw9}
C {lab_pin.sym} 2200 60 0 0 {name=l81 lab=ref_delay3}
C {pfet.sym} 2340 0 0 0 {name=N19 l=20n nfin=2}
C {lab_pin.sym} 2360 -30 0 0 {name=l82 lab=ref_delay4}
C {lab_pin.sym} 2320 0 0 0 {name=l83 lab=ref_delay3}
C {lab_pin.sym} 2360 30 0 0 {name=l84 lab=vdd}
C {lab_pin.sym} 2360 0 0 0 {name=l85 lab=vdd}
T {delay stage} 2380 -20 0 0 0.2 0.2 {}
C {nfet.sym} 2340 120 0 0 {name=N20 l=20n nfin=2}
C {lab_pin.sym} 2360 90 0 0 {name=l86 lab=ref_delay4}
C {lab_pin.sym} 2320 120 0 0 {name=l87 lab=ref_delay3}
C {lab_pin.sym} 2360 150 0 0 {name=l88 lab=vss}
C {lab_pin.sym} 2360 120 0 0 {name=l89 lab=vss}
C {wcap.sym} 2460 60 0 0 {name=Cw10}
C {lab_pin.sym} 2460 60 0 0 {name=l90 lab=ref_delay4}
C {pfet.sym} 2600 0 0 0 {name=N21 l=20n nfin=2}
C {lab_pin.sym} 2620 -30 0 0 {name=l91 lab=ref_delay5}
C {lab_pin.sym} 2580 0 0 0 {name=l92 lab=ref_delay4}
C {lab_pin.sym} 2620 30 0 0 {name=l93 lab=vdd}
C {lab_pin.sym} 2620 0 0 0 {name=l94 lab=vdd}
T {delay stage} 2640 -20 0 0 0.2 0.2 {}
C {nfet.sym} 2600 120 0 0 {name=N22 l=20n nfin=2}
C {lab_pin.sym} 2620 90 0 0 {name=l95 lab=ref_delay5}
C {lab_pin.sym} 2580 120 0 0 {name=l96 lab=ref_delay4}
C {lab_pin.sym} 2620 150 0 0 {name=l97 lab=vss}
C {lab_pin.sym} 2620 120 0 0 {name=l98 lab=vss}
C {wcap.sym} 2720 60 0 0 {name=Cw11}
C {lab_pin.sym} 2720 60 0 0 {name=l99 lab=ref_delay5}
C {pfet.sym} 2860 0 0 0 {name=N23 l=20n nfin=2}
C {lab_pin.sym} 2880 -30 0 0 {name=l100 lab=ref_delay6}
C {lab_pin.sym} 2840 0 0 0 {name=l101 lab=ref_delay5}
C {lab_pin.sym} 2880 30 0 0 {name=l102 lab=vdd}
C {lab_pin.sym} 2880 0 0 0 {name=l103 lab=vdd}
T {delay stage} 2900 -20 0 0 0.2 0.2 {}
C {nfet.sym} 2860 120 0 0 {name=N24 l=20n nfin=2}
C {lab_pin.sym} 2880 90 0 0 {name=l104 lab=ref_delay6}
C {lab_pin.sym} 2840 120 0 0 {name=l105 lab=ref_delay5}
C {lab_pin.sym} 2880 150 0 0 {name=l106 lab=vss}
C {lab_pin.sym} 2880 120 0 0 {name=l107 lab=vss}
C {wcap.sym} 2980 60 0 0 {name=Cw12}
C {lab_pin.sym} 2980 60 0 0 {name=l108 lab=ref_delay6}
C {pfet.sym} 0 400 0 0 {name=N25 l=20n nfin=2}
C {lab_pin.sym} 20 370 0 0 {name=l109 lab=ref_delay7}
C {lab_pin.sym} -20 400 0 0 {name=l110 lab=ref_delay6}
C {lab_pin.sym} 20 430 0 0 {name=l111 lab=vdd}
C {lab_pin.sym} 20 400 0 0 {name=l112 lab=vdd}
T {delay stage} 40 380 0 0 0.2 0.2 {}
C {nfet.sym} 0 520 0 0 {name=N26 l=20n nfin=2}
C {lab_pin.sym} 20 490 0 0 {name=l113 lab=ref_delay7}
C {lab_pin.sym} -20 520 0 0 {name=l114 lab=ref_delay6}
C {lab_pin.sym} 20 550 0 0 {name=l115 lab=vss}
C {lab_pin.sym} 20 520 0 0 {name=l116 lab=vss}
C {wcap.sym} 120 460 0 0 {name=Cw13}
C {lab_pin.sym} 120 460 0 0 {name=l117 lab=ref_delay7}
C {pfet.sym} 260 400 0 0 {name=N27 l=20n nfin=2}
C {lab_pin.sym} 280 370 0 0 {name=l118 lab=ref_late}
C {lab_pin.sym} 240 400 0 0 {name=l119 lab=ref_delay7}
C {lab_pin.sym} 280 430 0 0 {name=l120 lab=vdd}
C {lab_pin.sym} 280 400 0 0 {name=l121 lab=vdd}
T {delay stage} 300 380 0 0 0.2 0.2 {}
C {nfet.sym} 260 520 0 0 {name=N28 l=20n nfin=2}
C {lab_pin.sym} 280 490 0 0 {name=l122 lab=ref_late}
C {lab_pin.sym} 240 520 0 0 {name=l123 lab=ref_delay7}
C {lab_pin.sym} 280 550 0 0 {name=l124 lab=vss}
C {lab_pin.sym} 280 520 0 0 {name=l125 lab=vss}
C {wcap.sym} 380 460 0 0 {name=Cw14}
C {lab_pin.sym} 380 460 0 0 {name=l126 lab=ref_late}
C {pfet.sym} 520 400 0 0 {name=N29 l=20n nfin=2}
C {lab_pin.sym} 540 370 0 0 {name=l127 lab=ref_late_b}
C {lab_pin.sym} 500 400 0 0 {name=l128 lab=ref_late}
C {lab_pin.sym} 540 430 0 0 {name=l129 lab=vdd}
C {lab_pin.sym} 540 400 0 0 {name=l130 lab=vdd}
T {flop clock complement} 560 380 0 0 0.2 0.2 {}
C {nfet.sym} 520 520 0 0 {name=N30 l=20n nfin=2}
C {lab_pin.sym} 540 490 0 0 {name=l131 lab=ref_late_b}
C {lab_pin.sym} 500 520 0 0 {name=l132 lab=ref_late}
C {lab_pin.sym} 540 550 0 0 {name=l133 lab=vss}
C {lab_pin.sym} 540 520 0 0 {name=l134 lab=vss}
C {wcap.sym} 640 460 0 0 {name=Cw15}
C {lab_pin.sym} 640 460 0 0 {name=l135 lab=ref_late_b}
T {ring clock} 780 310 0 0 0.4 0.4 {}
C {pfet.sym} 780 400 0 0 {name=N31 l=20n nfin=2}
C {lab_pin.sym} 800 370 0 0 {name=l136 lab=pll_b}
C {lab_pin.sym} 760 400 0 0 {name=l137 lab=clk_pll}
C {lab_pin.sym} 800 430 0 0 {name=l138 lab=vdd}
C {lab_pin.sym} 800 400 0 0 {name=l139 lab=vdd}
T {light load on out_buffer} 820 380 0 0 0.2 0.2 {}
C {nfet.sym} 780 520 0 0 {name=N32 l=20n nfin=2}
C {lab_pin.sym} 800 490 0 0 {name=l140 lab=pll_b}
C {lab_pin.sym} 760 520 0 0 {name=l141 lab=clk_pll}
C {lab_pin.sym} 800 550 0 0 {name=l142 lab=vss}
C {lab_pin.sym} 800 520 0 0 {name=l143 lab=vss}
C {wcap.sym} 900 460 0 0 {name=Cw16}
C {lab_pin.sym} 900 460 0 0 {name=l144 lab=pll_b}
C {pfet.sym} 1040 400 0 0 {name=N33 l=20n nfin=3}
C {lab_pin.sym} 1060 370 0 0 {name=l145 lab=pll}
C {lab_pin.sym} 1020 400 0 0 {name=l146 lab=pll_b}
C {lab_pin.sym} 1060 430 0 0 {name=l147 lab=vdd}
C {lab_pin.sym} 1060 400 0 0 {name=l148 lab=vdd}
T {drives two flops and the gate} 1080 380 0 0 0.2 0.2 {}
C {nfet.sym} 1040 520 0 0 {name=N34 l=20n nfin=3}
C {lab_pin.sym} 1060 490 0 0 {name=l149 lab=pll}
C {lab_pin.sym} 1020 520 0 0 {name=l150 lab=pll_b}
C {lab_pin.sym} 1060 550 0 0 {name=l151 lab=vss}
C {lab_pin.sym} 1060 520 0 0 {name=l152 lab=vss}
C {wcap.sym} 1160 460 0 0 {name=Cw17}
C {lab_pin.sym} 1160 460 0 0 {name=l153 lab=pll}
T {ref_dead latch, open while the reference is low} 1300 310 0 0 0.4 0.4 {}
C {nfet.sym} 1300 400 0 0 {name=N35 l=20n nfin=1}
C {lab_pin.sym} 1320 370 0 0 {name=l154 lab=dead_hold}
C {lab_pin.sym} 1280 400 0 0 {name=l155 lab=ref_early_b}
C {lab_pin.sym} 1320 430 0 0 {name=l156 lab=dead}
C {lab_pin.sym} 1320 400 0 0 {name=l157 lab=vss}
T {latch closes on reference rise} 1340 380 0 0 0.2 0.2 {}
C {pfet.sym} 1300 520 0 0 {name=N36 l=20n nfin=1}
C {lab_pin.sym} 1320 490 0 0 {name=l158 lab=dead_hold}
C {lab_pin.sym} 1280 520 0 0 {name=l159 lab=ref_early}
C {lab_pin.sym} 1320 550 0 0 {name=l160 lab=dead}
C {lab_pin.sym} 1320 520 0 0 {name=l161 lab=vdd}
C {wcap.sym} 1420 460 0 0 {name=Cw18}
C {lab_pin.sym} 1420 460 0 0 {name=l162 lab=dead_hold}
C {pfet.sym} 1560 400 0 0 {name=N37 l=20n nfin=1}
C {lab_pin.sym} 1580 370 0 0 {name=l163 lab=dead_hold_b}
C {lab_pin.sym} 1540 400 0 0 {name=l164 lab=dead_hold}
C {lab_pin.sym} 1580 430 0 0 {name=l165 lab=vdd}
C {lab_pin.sym} 1580 400 0 0 {name=l166 lab=vdd}
T {minimum, 250 MHz logic} 1600 380 0 0 0.2 0.2 {}
C {nfet.sym} 1560 520 0 0 {name=N38 l=20n nfin=1}
C {lab_pin.sym} 1580 490 0 0 {name=l167 lab=dead_hold_b}
C {lab_pin.sym} 1540 520 0 0 {name=l168 lab=dead_hold}
C {lab_pin.sym} 1580 550 0 0 {name=l169 lab=vss}
C {lab_pin.sym} 1580 520 0 0 {name=l170 lab=vss}
C {wcap.sym} 1680 460 0 0 {name=Cw19}
C {lab_pin.sym} 1680 460 0 0 {name=l171 lab=dead_hold_b}
C {pfet.sym} 1820 400 0 0 {name=N39 l=20n nfin=1}
C {lab_pin.sym} 1840 370 0 0 {name=l172 lab=dead_hold_f}
C {lab_pin.sym} 1800 400 0 0 {name=l173 lab=dead_hold_b}
C {lab_pin.sym} 1840 430 0 0 {name=l174 lab=vdd}
C {lab_pin.sym} 1840 400 0 0 {name=l175 lab=vdd}
T {minimum, 250 MHz logic} 1860 380 0 0 0.2 0.2 {}
C {nfet.sym} 1820 520 0 0 {name=N40 l=20n nfin=1}
C {lab_pin.sym} 1840 490 0 0 {name=l176 lab=dead_hold_f}
C {lab_pin.sym} 1800 520 0 0 {name=l177 lab=dead_hold_b}
C {lab_pin.sym} 1840 550 0 0 {name=l178 lab=vss}
C {lab_pin.sym} 1840 520 0 0 {name=l179 lab=vss}
C {wcap.sym} 1940 460 0 0 {name=Cw20}
C {lab_pin.sym} 1940 460 0 0 {name=l180 lab=dead_hold_f}
C {nfet.sym} 2080 400 0 0 {name=N41 l=20n nfin=1}
C {lab_pin.sym} 2100 370 0 0 {name=l181 lab=dead_hold}
C {lab_pin.sym} 2060 400 0 0 {name=l182 lab=ref_early}
C {lab_pin.sym} 2100 430 0 0 {name=l183 lab=dead_hold_f}
C {lab_pin.sym} 2100 400 0 0 {name=l184 lab=vss}
T {minimum, 250 MHz logic} 2120 380 0 0 0.2 0.2 {}
C {pfet.sym} 2080 520 0 0 {name=N42 l=20n nfin=1}
C {lab_pin.sym} 2100 490 0 0 {name=l185 lab=dead_hold}
C {lab_pin.sym} 2060 520 0 0 {name=l186 lab=ref_early_b}
C {lab_pin.sym} 2100 550 0 0 {name=l187 lab=dead_hold_f}
C {lab_pin.sym} 2100 520 0 0 {name=l188 lab=vdd}
T {forced clear for a reference stuck high} 2340 310 0 0 0.4 0.4 {}
C {pfet.sym} 2340 400 0 0 {name=N43 l=20n nfin=1}
C {lab_pin.sym} 2360 370 0 0 {name=l189 lab=stuck_b}
C {lab_pin.sym} 2320 400 0 0 {name=l190 lab=ref_early}
C {lab_pin.sym} 2360 430 0 0 {name=l191 lab=vdd}
C {lab_pin.sym} 2360 400 0 0 {name=l192 lab=vdd}
T {charges the RC} 2380 380 0 0 0.2 0.2 {}
C {nfet.sym} 2340 520 0 0 {name=N44 l=20n nfin=1}
C {lab_pin.sym} 2360 490 0 0 {name=l193 lab=stuck_b}
C {lab_pin.sym} 2320 520 0 0 {name=l194 lab=ref_early}
C {lab_pin.sym} 2360 550 0 0 {name=l195 lab=vss}
C {lab_pin.sym} 2360 520 0 0 {name=l196 lab=vss}
C {wcap.sym} 2460 460 0 0 {name=Cw21}
C {lab_pin.sym} 2460 460 0 0 {name=l197 lab=stuck_b}
C {res.sym} 2600 400 0 0 {name=R1 value=\{20k*res_scale\} footprint=1206 device=resistor m=1}
C {lab_pin.sym} 2600 370 0 0 {name=l198 lab=stuck_b}
C {lab_pin.sym} 2600 430 0 0 {name=l199 lab=stuck_rc}
T {RC about 150 ps, past the 89 ps pulse} 2630 360 0 0 0.2 0.2 {}
C {capa.sym} 2700 500 0 0 {name=C1 value=\{10f*cap_scale\} footprint=1206 device="ceramic capacitor" m=1}
C {lab_pin.sym} 2700 470 0 0 {name=l200 lab=stuck_rc}
C {lab_pin.sym} 2700 530 0 0 {name=l201 lab=vss}
C {wcap.sym} 2760 460 0 0 {name=Cw22}
C {lab_pin.sym} 2760 460 0 0 {name=l202 lab=stuck_rc}
C {pfet.sym} 2860 400 0 0 {name=N45 l=20n nfin=1}
C {lab_pin.sym} 2880 370 0 0 {name=l203 lab=stuck_late}
C {lab_pin.sym} 2840 400 0 0 {name=l204 lab=stuck_rc}
C {lab_pin.sym} 2880 430 0 0 {name=l205 lab=vdd}
C {lab_pin.sym} 2880 400 0 0 {name=l206 lab=vdd}
T {slow input, only at 250 MHz} 2900 380 0 0 0.2 0.2 {}
C {nfet.sym} 2860 520 0 0 {name=N46 l=20n nfin=1}
C {lab_pin.sym} 2880 490 0 0 {name=l207 lab=stuck_late}
C {lab_pin.sym} 2840 520 0 0 {name=l208 lab=stuck_rc}
C {lab_pin.sym} 2880 550 0 0 {name=l209 lab=vss}
C {lab_pin.sym} 2880 520 0 0 {name=l210 lab=vss}
C {wcap.sym} 2980 460 0 0 {name=Cw23}
C {lab_pin.sym} 2980 460 0 0 {name=l211 lab=stuck_late}
C {pfet.sym} 0 800 0 0 {name=N47 l=20n nfin=1}
C {lab_pin.sym} 20 770 0 0 {name=l212 lab=force_b}
C {lab_pin.sym} -20 800 0 0 {name=l213 lab=dead}
C {lab_pin.sym} 20 830 0 0 {name=l214 lab=vdd}
C {lab_pin.sym} 20 800 0 0 {name=l215 lab=vdd}
T {clear a stuck-high reference} 40 780 0 0 0.2 0.2 {}
C {pfet.sym} 100 800 0 0 {name=N48 l=20n nfin=1}
C {lab_pin.sym} 120 770 0 0 {name=l216 lab=force_b}
C {lab_pin.sym} 80 800 0 0 {name=l217 lab=ref_early}
C {lab_pin.sym} 120 830 0 0 {name=l218 lab=vdd}
C {lab_pin.sym} 120 800 0 0 {name=l219 lab=vdd}
C {pfet.sym} 200 800 0 0 {name=N49 l=20n nfin=1}
C {lab_pin.sym} 220 770 0 0 {name=l220 lab=force_b}
C {lab_pin.sym} 180 800 0 0 {name=l221 lab=stuck_late}
C {lab_pin.sym} 220 830 0 0 {name=l222 lab=vdd}
C {lab_pin.sym} 220 800 0 0 {name=l223 lab=vdd}
C {nfet.sym} 0 920 0 0 {name=N50 l=20n nfin=1}
C {lab_pin.sym} 20 890 0 0 {name=l224 lab=force_b}
C {lab_pin.sym} -20 920 0 0 {name=l225 lab=dead}
C {lab_pin.sym} 20 950 0 0 {name=l226 lab=force_b_s1}
C {lab_pin.sym} 20 920 0 0 {name=l227 lab=vss}
C {nfet.sym} 0 1040 0 0 {name=N51 l=20n nfin=1}
C {lab_pin.sym} 20 1010 0 0 {name=l228 lab=force_b_s1}
C {lab_pin.sym} -20 1040 0 0 {name=l229 lab=ref_early}
C {lab_pin.sym} 20 1070 0 0 {name=l230 lab=force_b_s2}
C {lab_pin.sym} 20 1040 0 0 {name=l231 lab=vss}
C {nfet.sym} 0 1160 0 0 {name=N52 l=20n nfin=1}
C {lab_pin.sym} 20 1130 0 0 {name=l232 lab=force_b_s2}
C {lab_pin.sym} -20 1160 0 0 {name=l233 lab=stuck_late}
C {lab_pin.sym} 20 1190 0 0 {name=l234 lab=vss}
C {lab_pin.sym} 20 1160 0 0 {name=l235 lab=vss}
C {wcap.sym} 200 900 0 0 {name=Cw24}
C {lab_pin.sym} 200 900 0 0 {name=l236 lab=force_b}
C {wcap.sym} 200 1000 0 0 {name=Cw25}
C {lab_pin.sym} 200 1000 0 0 {name=l237 lab=force_b_s1}
C {wcap.sym} 200 1100 0 0 {name=Cw26}
C {lab_pin.sym} 200 1100 0 0 {name=l238 lab=force_b_s2}
C {pfet.sym} 260 800 0 0 {name=N53 l=20n nfin=2}
C {lab_pin.sym} 280 770 0 0 {name=l239 lab=clear}
C {lab_pin.sym} 240 800 0 0 {name=l240 lab=dead_hold_b}
C {lab_pin.sym} 280 830 0 0 {name=l241 lab=vdd}
C {lab_pin.sym} 280 800 0 0 {name=l242 lab=vdd}
T {fast clear of the enable} 300 780 0 0 0.2 0.2 {}
C {pfet.sym} 360 800 0 0 {name=N54 l=20n nfin=2}
C {lab_pin.sym} 380 770 0 0 {name=l243 lab=clear}
C {lab_pin.sym} 340 800 0 0 {name=l244 lab=force_b}
C {lab_pin.sym} 380 830 0 0 {name=l245 lab=vdd}
C {lab_pin.sym} 380 800 0 0 {name=l246 lab=vdd}
C {nfet.sym} 260 920 0 0 {name=N55 l=20n nfin=2}
C {lab_pin.sym} 280 890 0 0 {name=l247 lab=clear}
C {lab_pin.sym} 240 920 0 0 {name=l248 lab=dead_hold_b}
C {lab_pin.sym} 280 950 0 0 {name=l249 lab=clear_s}
C {lab_pin.sym} 280 920 0 0 {name=l250 lab=vss}
C {nfet.sym} 260 1040 0 0 {name=N56 l=20n nfin=2}
C {lab_pin.sym} 280 1010 0 0 {name=l251 lab=clear_s}
C {lab_pin.sym} 240 1040 0 0 {name=l252 lab=force_b}
C {lab_pin.sym} 280 1070 0 0 {name=l253 lab=vss}
C {lab_pin.sym} 280 1040 0 0 {name=l254 lab=vss}
C {wcap.sym} 460 860 0 0 {name=Cw27}
C {lab_pin.sym} 460 860 0 0 {name=l255 lab=clear}
C {wcap.sym} 460 980 0 0 {name=Cw28}
C {lab_pin.sym} 460 980 0 0 {name=l256 lab=clear_s}
C {pfet.sym} 520 800 0 0 {name=N57 l=20n nfin=2}
C {lab_pin.sym} 540 770 0 0 {name=l257 lab=clear_b}
C {lab_pin.sym} 500 800 0 0 {name=l258 lab=clear}
C {lab_pin.sym} 540 830 0 0 {name=l259 lab=vdd}
C {lab_pin.sym} 540 800 0 0 {name=l260 lab=vdd}
T {drives the flop clear} 560 780 0 0 0.2 0.2 {}
C {nfet.sym} 520 920 0 0 {name=N58 l=20n nfin=2}
C {lab_pin.sym} 540 890 0 0 {name=l261 lab=clear_b}
C {lab_pin.sym} 500 920 0 0 {name=l262 lab=clear}
C {lab_pin.sym} 540 950 0 0 {name=l263 lab=vss}
C {lab_pin.sym} 540 920 0 0 {name=l264 lab=vss}
C {wcap.sym} 640 860 0 0 {name=Cw29}
C {lab_pin.sym} 640 860 0 0 {name=l265 lab=clear_b}
T {reference enable} 780 710 0 0 0.4 0.4 {}
C {pfet.sym} 780 800 0 0 {name=N59 l=20n nfin=2}
C {lab_pin.sym} 800 770 0 0 {name=l266 lab=want_ref_s}
C {lab_pin.sym} 760 800 0 0 {name=l267 lab=sel}
C {lab_pin.sym} 800 830 0 0 {name=l268 lab=vdd}
C {lab_pin.sym} 800 800 0 0 {name=l269 lab=vdd}
T {p stack doubled} 820 780 0 0 0.2 0.2 {}
C {pfet.sym} 780 920 0 0 {name=N60 l=20n nfin=2}
C {lab_pin.sym} 800 890 0 0 {name=l270 lab=want_ref}
C {lab_pin.sym} 760 920 0 0 {name=l271 lab=en_pll}
C {lab_pin.sym} 800 950 0 0 {name=l272 lab=want_ref_s}
C {lab_pin.sym} 800 920 0 0 {name=l273 lab=vdd}
C {nfet.sym} 780 1040 0 0 {name=N61 l=20n nfin=1}
C {lab_pin.sym} 800 1010 0 0 {name=l274 lab=want_ref}
C {lab_pin.sym} 760 1040 0 0 {name=l275 lab=sel}
C {lab_pin.sym} 800 1070 0 0 {name=l276 lab=vss}
C {lab_pin.sym} 800 1040 0 0 {name=l277 lab=vss}
C {nfet.sym} 880 1040 0 0 {name=N62 l=20n nfin=1}
C {lab_pin.sym} 900 1010 0 0 {name=l278 lab=want_ref}
C {lab_pin.sym} 860 1040 0 0 {name=l279 lab=en_pll}
C {lab_pin.sym} 900 1070 0 0 {name=l280 lab=vss}
C {lab_pin.sym} 900 1040 0 0 {name=l281 lab=vss}
C {wcap.sym} 980 860 0 0 {name=Cw30}
C {lab_pin.sym} 980 860 0 0 {name=l282 lab=want_ref}
C {wcap.sym} 980 980 0 0 {name=Cw31}
C {lab_pin.sym} 980 980 0 0 {name=l283 lab=want_ref_s}
C {nfet.sym} 1040 800 0 0 {name=N63 l=20n nfin=1}
C {lab_pin.sym} 1060 770 0 0 {name=l284 lab=ref_m1}
C {lab_pin.sym} 1020 800 0 0 {name=l285 lab=ref_late}
C {lab_pin.sym} 1060 830 0 0 {name=l286 lab=want_ref}
C {lab_pin.sym} 1060 800 0 0 {name=l287 lab=vss}
T {minimum, 250 MHz logic} 1080 780 0 0 0.2 0.2 {}
C {pfet.sym} 1040 920 0 0 {name=N64 l=20n nfin=1}
C {lab_pin.sym} 1060 890 0 0 {name=l288 lab=ref_m1}
C {lab_pin.sym} 1020 920 0 0 {name=l289 lab=ref_late_b}
C {lab_pin.sym} 1060 950 0 0 {name=l290 lab=want_ref}
C {lab_pin.sym} 1060 920 0 0 {name=l291 lab=vdd}
C {wcap.sym} 1160 860 0 0 {name=Cw32}
C {lab_pin.sym} 1160 860 0 0 {name=l292 lab=ref_m1}
C {pfet.sym} 1300 800 0 0 {name=N65 l=20n nfin=1}
C {lab_pin.sym} 1320 770 0 0 {name=l293 lab=ref_m2}
C {lab_pin.sym} 1280 800 0 0 {name=l294 lab=ref_m1}
C {lab_pin.sym} 1320 830 0 0 {name=l295 lab=vdd}
C {lab_pin.sym} 1320 800 0 0 {name=l296 lab=vdd}
T {minimum, 250 MHz logic} 1340 780 0 0 0.2 0.2 {}
C {pfet.sym} 1400 800 0 0 {name=N66 l=20n nfin=1}
C {lab_pin.sym} 1420 770 0 0 {name=l297 lab=ref_m2}
C {lab_pin.sym} 1380 800 0 0 {name=l298 lab=clear_b}
C {lab_pin.sym} 1420 830 0 0 {name=l299 lab=vdd}
C {lab_pin.sym} 1420 800 0 0 {name=l300 lab=vdd}
C {nfet.sym} 1300 920 0 0 {name=N67 l=20n nfin=1}
C {lab_pin.sym} 1320 890 0 0 {name=l301 lab=ref_m2}
C {lab_pin.sym} 1280 920 0 0 {name=l302 lab=ref_m1}
C {lab_pin.sym} 1320 950 0 0 {name=l303 lab=ref_m2_s}
C {lab_pin.sym} 1320 920 0 0 {name=l304 lab=vss}
C {nfet.sym} 1300 1040 0 0 {name=N68 l=20n nfin=1}
C {lab_pin.sym} 1320 1010 0 0 {name=l305 lab=ref_m2_s}
C {lab_pin.sym} 1280 1040 0 0 {name=l306 lab=clear_b}
C {lab_pin.sym} 1320 1070 0 0 {name=l307 lab=vss}
C {lab_pin.sym} 1320 1040 0 0 {name=l308 lab=vss}
C {wcap.sym} 1500 860 0 0 {name=Cw33}
C {lab_pin.sym} 1500 860 0 0 {name=l309 lab=ref_m2}
C {wcap.sym} 1500 980 0 0 {name=Cw34}
C {lab_pin.sym} 1500 980 0 0 {name=l310 lab=ref_m2_s}
C {pfet.sym} 1560 800 0 0 {name=N69 l=20n nfin=1}
C {lab_pin.sym} 1580 770 0 0 {name=l311 lab=ref_m1f}
C {lab_pin.sym} 1540 800 0 0 {name=l312 lab=ref_m2}
C {lab_pin.sym} 1580 830 0 0 {name=l313 lab=vdd}
C {lab_pin.sym} 1580 800 0 0 {name=l314 lab=vdd}
T {minimum, 250 MHz logic} 1600 780 0 0 0.2 0.2 {}
C {nfet.sym} 1560 920 0 0 {name=N70 l=20n nfin=1}
C {lab_pin.sym} 1580 890 0 0 {name=l315 lab=ref_m1f}
C {lab_pin.sym} 1540 920 0 0 {name=l316 lab=ref_m2}
C {lab_pin.sym} 1580 950 0 0 {name=l317 lab=vss}
C {lab_pin.sym} 1580 920 0 0 {name=l318 lab=vss}
C {wcap.sym} 1680 860 0 0 {name=Cw35}
C {lab_pin.sym} 1680 860 0 0 {name=l319 lab=ref_m1f}
C {nfet.sym} 1820 800 0 0 {name=N71 l=20n nfin=1}
C {lab_pin.sym} 1840 770 0 0 {name=l320 lab=ref_m1}
C {lab_pin.sym} 1800 800 0 0 {name=l321 lab=ref_late_b}
C {lab_pin.sym} 1840 830 0 0 {name=l322 lab=ref_m1f}
C {lab_pin.sym} 1840 800 0 0 {name=l323 lab=vss}
T {minimum, 250 MHz logic} 1860 780 0 0 0.2 0.2 {}
C {pfet.sym} 1820 920 0 0 {name=N72 l=20n nfin=1}
C {lab_pin.sym} 1840 890 0 0 {name=l324 lab=ref_m1}
C {lab_pin.sym} 1800 920 0 0 {name=l325 lab=ref_late}
C {lab_pin.sym} 1840 950 0 0 {name=l326 lab=ref_m1f}
C {lab_pin.sym} 1840 920 0 0 {name=l327 lab=vdd}
C {nfet.sym} 2080 800 0 0 {name=N73 l=20n nfin=1}
C {lab_pin.sym} 2100 770 0 0 {name=l328 lab=ref_s1}
C {lab_pin.sym} 2060 800 0 0 {name=l329 lab=ref_late_b}
C {lab_pin.sym} 2100 830 0 0 {name=l330 lab=ref_m2}
C {lab_pin.sym} 2100 800 0 0 {name=l331 lab=vss}
T {minimum, 250 MHz logic} 2120 780 0 0 0.2 0.2 {}
C {pfet.sym} 2080 920 0 0 {name=N74 l=20n nfin=1}
C {lab_pin.sym} 2100 890 0 0 {name=l332 lab=ref_s1}
C {lab_pin.sym} 2060 920 0 0 {name=l333 lab=ref_late}
C {lab_pin.sym} 2100 950 0 0 {name=l334 lab=ref_m2}
C {lab_pin.sym} 2100 920 0 0 {name=l335 lab=vdd}
C {wcap.sym} 2200 860 0 0 {name=Cw36}
C {lab_pin.sym} 2200 860 0 0 {name=l336 lab=ref_s1}
C {pfet.sym} 2340 800 0 0 {name=N75 l=20n nfin=2}
C {lab_pin.sym} 2360 770 0 0 {name=l337 lab=en_ref_s}
C {lab_pin.sym} 2320 800 0 0 {name=l338 lab=ref_s1}
C {lab_pin.sym} 2360 830 0 0 {name=l339 lab=vdd}
C {lab_pin.sym} 2360 800 0 0 {name=l340 lab=vdd}
T {minimum, 250 MHz logic} 2380 780 0 0 0.2 0.2 {}
C {pfet.sym} 2340 920 0 0 {name=N76 l=20n nfin=2}
C {lab_pin.sym} 2360 890 0 0 {name=l341 lab=en_ref}
C {lab_pin.sym} 2320 920 0 0 {name=l342 lab=clear}
C {lab_pin.sym} 2360 950 0 0 {name=l343 lab=en_ref_s}
C {lab_pin.sym} 2360 920 0 0 {name=l344 lab=vdd}
C {nfet.sym} 2340 1040 0 0 {name=N77 l=20n nfin=1}
C {lab_pin.sym} 2360 1010 0 0 {name=l345 lab=en_ref}
C {lab_pin.sym} 2320 1040 0 0 {name=l346 lab=ref_s1}
C {lab_pin.sym} 2360 1070 0 0 {name=l347 lab=vss}
C {lab_pin.sym} 2360 1040 0 0 {name=l348 lab=vss}
C {nfet.sym} 2440 1040 0 0 {name=N78 l=20n nfin=1}
C {lab_pin.sym} 2460 1010 0 0 {name=l349 lab=en_ref}
C {lab_pin.sym} 2420 1040 0 0 {name=l350 lab=clear}
C {lab_pin.sym} 2460 1070 0 0 {name=l351 lab=vss}
C {lab_pin.sym} 2460 1040 0 0 {name=l352 lab=vss}
C {wcap.sym} 2540 860 0 0 {name=Cw37}
C {lab_pin.sym} 2540 860 0 0 {name=l353 lab=en_ref}
C {wcap.sym} 2540 980 0 0 {name=Cw38}
C {lab_pin.sym} 2540 980 0 0 {name=l354 lab=en_ref_s}
C {pfet.sym} 2600 800 0 0 {name=N79 l=20n nfin=1}
C {lab_pin.sym} 2620 770 0 0 {name=l355 lab=ref_s1f}
C {lab_pin.sym} 2580 800 0 0 {name=l356 lab=en_ref}
C {lab_pin.sym} 2620 830 0 0 {name=l357 lab=vdd}
C {lab_pin.sym} 2620 800 0 0 {name=l358 lab=vdd}
T {minimum, 250 MHz logic} 2640 780 0 0 0.2 0.2 {}
C {nfet.sym} 2600 920 0 0 {name=N80 l=20n nfin=1}
C {lab_pin.sym} 2620 890 0 0 {name=l359 lab=ref_s1f}
C {lab_pin.sym} 2580 920 0 0 {name=l360 lab=en_ref}
C {lab_pin.sym} 2620 950 0 0 {name=l361 lab=vss}
C {lab_pin.sym} 2620 920 0 0 {name=l362 lab=vss}
C {wcap.sym} 2720 860 0 0 {name=Cw39}
C {lab_pin.sym} 2720 860 0 0 {name=l363 lab=ref_s1f}
C {nfet.sym} 2860 800 0 0 {name=N81 l=20n nfin=1}
C {lab_pin.sym} 2880 770 0 0 {name=l364 lab=ref_s1}
C {lab_pin.sym} 2840 800 0 0 {name=l365 lab=ref_late}
C {lab_pin.sym} 2880 830 0 0 {name=l366 lab=ref_s1f}
C {lab_pin.sym} 2880 800 0 0 {name=l367 lab=vss}
T {minimum, 250 MHz logic} 2900 780 0 0 0.2 0.2 {}
C {pfet.sym} 2860 920 0 0 {name=N82 l=20n nfin=1}
C {lab_pin.sym} 2880 890 0 0 {name=l368 lab=ref_s1}
C {lab_pin.sym} 2840 920 0 0 {name=l369 lab=ref_late_b}
C {lab_pin.sym} 2880 950 0 0 {name=l370 lab=ref_s1f}
C {lab_pin.sym} 2880 920 0 0 {name=l371 lab=vdd}
T {ring enable} 0 1110 0 0 0.4 0.4 {}
C {pfet.sym} 0 1200 0 0 {name=N83 l=20n nfin=2}
C {lab_pin.sym} 20 1170 0 0 {name=l372 lab=want_pll_s}
C {lab_pin.sym} -20 1200 0 0 {name=l373 lab=selb}
C {lab_pin.sym} 20 1230 0 0 {name=l374 lab=vdd}
C {lab_pin.sym} 20 1200 0 0 {name=l375 lab=vdd}
T {p stack doubled} 40 1180 0 0 0.2 0.2 {}
C {pfet.sym} 0 1320 0 0 {name=N84 l=20n nfin=2}
C {lab_pin.sym} 20 1290 0 0 {name=l376 lab=want_pll}
C {lab_pin.sym} -20 1320 0 0 {name=l377 lab=en_ref}
C {lab_pin.sym} 20 1350 0 0 {name=l378 lab=want_pll_s}
C {lab_pin.sym} 20 1320 0 0 {name=l379 lab=vdd}
C {nfet.sym} 0 1440 0 0 {name=N85 l=20n nfin=1}
C {lab_pin.sym} 20 1410 0 0 {name=l380 lab=want_pll}
C {lab_pin.sym} -20 1440 0 0 {name=l381 lab=selb}
C {lab_pin.sym} 20 1470 0 0 {name=l382 lab=vss}
C {lab_pin.sym} 20 1440 0 0 {name=l383 lab=vss}
C {nfet.sym} 100 1440 0 0 {name=N86 l=20n nfin=1}
C {lab_pin.sym} 120 1410 0 0 {name=l384 lab=want_pll}
C {lab_pin.sym} 80 1440 0 0 {name=l385 lab=en_ref}
C {lab_pin.sym} 120 1470 0 0 {name=l386 lab=vss}
C {lab_pin.sym} 120 1440 0 0 {name=l387 lab=vss}
C {wcap.sym} 200 1260 0 0 {name=Cw40}
C {lab_pin.sym} 200 1260 0 0 {name=l388 lab=want_pll}
C {wcap.sym} 200 1380 0 0 {name=Cw41}
C {lab_pin.sym} 200 1380 0 0 {name=l389 lab=want_pll_s}
C {nfet.sym} 260 1200 0 0 {name=N87 l=20n nfin=1}
C {lab_pin.sym} 280 1170 0 0 {name=l390 lab=pll_a_m1}
C {lab_pin.sym} 240 1200 0 0 {name=l391 lab=pll_b}
C {lab_pin.sym} 280 1230 0 0 {name=l392 lab=want_pll}
C {lab_pin.sym} 280 1200 0 0 {name=l393 lab=vss}
T {minimum, light clock load} 300 1180 0 0 0.2 0.2 {}
C {pfet.sym} 260 1320 0 0 {name=N88 l=20n nfin=1}
C {lab_pin.sym} 280 1290 0 0 {name=l394 lab=pll_a_m1}
C {lab_pin.sym} 240 1320 0 0 {name=l395 lab=pll}
C {lab_pin.sym} 280 1350 0 0 {name=l396 lab=want_pll}
C {lab_pin.sym} 280 1320 0 0 {name=l397 lab=vdd}
C {wcap.sym} 380 1260 0 0 {name=Cw42}
C {lab_pin.sym} 380 1260 0 0 {name=l398 lab=pll_a_m1}
C {pfet.sym} 520 1200 0 0 {name=N89 l=20n nfin=1}
C {lab_pin.sym} 540 1170 0 0 {name=l399 lab=pll_a_m2}
C {lab_pin.sym} 500 1200 0 0 {name=l400 lab=pll_a_m1}
C {lab_pin.sym} 540 1230 0 0 {name=l401 lab=vdd}
C {lab_pin.sym} 540 1200 0 0 {name=l402 lab=vdd}
T {minimum, light clock load} 560 1180 0 0 0.2 0.2 {}
C {nfet.sym} 520 1320 0 0 {name=N90 l=20n nfin=1}
C {lab_pin.sym} 540 1290 0 0 {name=l403 lab=pll_a_m2}
C {lab_pin.sym} 500 1320 0 0 {name=l404 lab=pll_a_m1}
C {lab_pin.sym} 540 1350 0 0 {name=l405 lab=vss}
C {lab_pin.sym} 540 1320 0 0 {name=l406 lab=vss}
C {wcap.sym} 640 1260 0 0 {name=Cw43}
C {lab_pin.sym} 640 1260 0 0 {name=l407 lab=pll_a_m2}
C {pfet.sym} 780 1200 0 0 {name=N91 l=20n nfin=1}
C {lab_pin.sym} 800 1170 0 0 {name=l408 lab=pll_a_m1f}
C {lab_pin.sym} 760 1200 0 0 {name=l409 lab=pll_a_m2}
C {lab_pin.sym} 800 1230 0 0 {name=l410 lab=vdd}
C {lab_pin.sym} 800 1200 0 0 {name=l411 lab=vdd}
T {minimum, light clock load} 820 1180 0 0 0.2 0.2 {}
C {nfet.sym} 780 1320 0 0 {name=N92 l=20n nfin=1}
C {lab_pin.sym} 800 1290 0 0 {name=l412 lab=pll_a_m1f}
C {lab_pin.sym} 760 1320 0 0 {name=l413 lab=pll_a_m2}
C {lab_pin.sym} 800 1350 0 0 {name=l414 lab=vss}
C {lab_pin.sym} 800 1320 0 0 {name=l415 lab=vss}
C {wcap.sym} 900 1260 0 0 {name=Cw44}
C {lab_pin.sym} 900 1260 0 0 {name=l416 lab=pll_a_m1f}
C {nfet.sym} 1040 1200 0 0 {name=N93 l=20n nfin=1}
C {lab_pin.sym} 1060 1170 0 0 {name=l417 lab=pll_a_m1}
C {lab_pin.sym} 1020 1200 0 0 {name=l418 lab=pll}
C {lab_pin.sym} 1060 1230 0 0 {name=l419 lab=pll_a_m1f}
C {lab_pin.sym} 1060 1200 0 0 {name=l420 lab=vss}
T {minimum, light clock load} 1080 1180 0 0 0.2 0.2 {}
C {pfet.sym} 1040 1320 0 0 {name=N94 l=20n nfin=1}
C {lab_pin.sym} 1060 1290 0 0 {name=l421 lab=pll_a_m1}
C {lab_pin.sym} 1020 1320 0 0 {name=l422 lab=pll_b}
C {lab_pin.sym} 1060 1350 0 0 {name=l423 lab=pll_a_m1f}
C {lab_pin.sym} 1060 1320 0 0 {name=l424 lab=vdd}
C {nfet.sym} 1300 1200 0 0 {name=N95 l=20n nfin=1}
C {lab_pin.sym} 1320 1170 0 0 {name=l425 lab=pll_a_s1}
C {lab_pin.sym} 1280 1200 0 0 {name=l426 lab=pll}
C {lab_pin.sym} 1320 1230 0 0 {name=l427 lab=pll_a_m2}
C {lab_pin.sym} 1320 1200 0 0 {name=l428 lab=vss}
T {minimum, light clock load} 1340 1180 0 0 0.2 0.2 {}
C {pfet.sym} 1300 1320 0 0 {name=N96 l=20n nfin=1}
C {lab_pin.sym} 1320 1290 0 0 {name=l429 lab=pll_a_s1}
C {lab_pin.sym} 1280 1320 0 0 {name=l430 lab=pll_b}
C {lab_pin.sym} 1320 1350 0 0 {name=l431 lab=pll_a_m2}
C {lab_pin.sym} 1320 1320 0 0 {name=l432 lab=vdd}
C {wcap.sym} 1420 1260 0 0 {name=Cw45}
C {lab_pin.sym} 1420 1260 0 0 {name=l433 lab=pll_a_s1}
C {pfet.sym} 1560 1200 0 0 {name=N97 l=20n nfin=1}
C {lab_pin.sym} 1580 1170 0 0 {name=l434 lab=armed_pll}
C {lab_pin.sym} 1540 1200 0 0 {name=l435 lab=pll_a_s1}
C {lab_pin.sym} 1580 1230 0 0 {name=l436 lab=vdd}
C {lab_pin.sym} 1580 1200 0 0 {name=l437 lab=vdd}
T {minimum, light clock load} 1600 1180 0 0 0.2 0.2 {}
C {nfet.sym} 1560 1320 0 0 {name=N98 l=20n nfin=1}
C {lab_pin.sym} 1580 1290 0 0 {name=l438 lab=armed_pll}
C {lab_pin.sym} 1540 1320 0 0 {name=l439 lab=pll_a_s1}
C {lab_pin.sym} 1580 1350 0 0 {name=l440 lab=vss}
C {lab_pin.sym} 1580 1320 0 0 {name=l441 lab=vss}
C {wcap.sym} 1680 1260 0 0 {name=Cw46}
C {lab_pin.sym} 1680 1260 0 0 {name=l442 lab=armed_pll}
C {pfet.sym} 1820 1200 0 0 {name=N99 l=20n nfin=1}
C {lab_pin.sym} 1840 1170 0 0 {name=l443 lab=pll_a_s1f}
C {lab_pin.sym} 1800 1200 0 0 {name=l444 lab=armed_pll}
C {lab_pin.sym} 1840 1230 0 0 {name=l445 lab=vdd}
C {lab_pin.sym} 1840 1200 0 0 {name=l446 lab=vdd}
T {minimum, light clock load} 1860 1180 0 0 0.2 0.2 {}
C {nfet.sym} 1820 1320 0 0 {name=N100 l=20n nfin=1}
C {lab_pin.sym} 1840 1290 0 0 {name=l447 lab=pll_a_s1f}
C {lab_pin.sym} 1800 1320 0 0 {name=l448 lab=armed_pll}
C {lab_pin.sym} 1840 1350 0 0 {name=l449 lab=vss}
C {lab_pin.sym} 1840 1320 0 0 {name=l450 lab=vss}
C {wcap.sym} 1940 1260 0 0 {name=Cw47}
C {lab_pin.sym} 1940 1260 0 0 {name=l451 lab=pll_a_s1f}
C {nfet.sym} 2080 1200 0 0 {name=N101 l=20n nfin=1}
C {lab_pin.sym} 2100 1170 0 0 {name=l452 lab=pll_a_s1}
C {lab_pin.sym} 2060 1200 0 0 {name=l453 lab=pll_b}
C {lab_pin.sym} 2100 1230 0 0 {name=l454 lab=pll_a_s1f}
C {lab_pin.sym} 2100 1200 0 0 {name=l455 lab=vss}
T {minimum, light clock load} 2120 1180 0 0 0.2 0.2 {}
C {pfet.sym} 2080 1320 0 0 {name=N102 l=20n nfin=1}
C {lab_pin.sym} 2100 1290 0 0 {name=l456 lab=pll_a_s1}
C {lab_pin.sym} 2060 1320 0 0 {name=l457 lab=pll}
C {lab_pin.sym} 2100 1350 0 0 {name=l458 lab=pll_a_s1f}
C {lab_pin.sym} 2100 1320 0 0 {name=l459 lab=vdd}
C {nfet.sym} 2340 1200 0 0 {name=N103 l=20n nfin=1}
C {lab_pin.sym} 2360 1170 0 0 {name=l460 lab=pll_b_m1}
C {lab_pin.sym} 2320 1200 0 0 {name=l461 lab=pll}
C {lab_pin.sym} 2360 1230 0 0 {name=l462 lab=armed_pll}
C {lab_pin.sym} 2360 1200 0 0 {name=l463 lab=vss}
T {minimum, light clock load} 2380 1180 0 0 0.2 0.2 {}
C {pfet.sym} 2340 1320 0 0 {name=N104 l=20n nfin=1}
C {lab_pin.sym} 2360 1290 0 0 {name=l464 lab=pll_b_m1}
C {lab_pin.sym} 2320 1320 0 0 {name=l465 lab=pll_b}
C {lab_pin.sym} 2360 1350 0 0 {name=l466 lab=armed_pll}
C {lab_pin.sym} 2360 1320 0 0 {name=l467 lab=vdd}
C {wcap.sym} 2460 1260 0 0 {name=Cw48}
C {lab_pin.sym} 2460 1260 0 0 {name=l468 lab=pll_b_m1}
C {pfet.sym} 2600 1200 0 0 {name=N105 l=20n nfin=1}
C {lab_pin.sym} 2620 1170 0 0 {name=l469 lab=pll_b_m2}
C {lab_pin.sym} 2580 1200 0 0 {name=l470 lab=pll_b_m1}
C {lab_pin.sym} 2620 1230 0 0 {name=l471 lab=vdd}
C {lab_pin.sym} 2620 1200 0 0 {name=l472 lab=vdd}
T {minimum, light clock load} 2640 1180 0 0 0.2 0.2 {}
C {nfet.sym} 2600 1320 0 0 {name=N106 l=20n nfin=1}
C {lab_pin.sym} 2620 1290 0 0 {name=l473 lab=pll_b_m2}
C {lab_pin.sym} 2580 1320 0 0 {name=l474 lab=pll_b_m1}
C {lab_pin.sym} 2620 1350 0 0 {name=l475 lab=vss}
C {lab_pin.sym} 2620 1320 0 0 {name=l476 lab=vss}
C {wcap.sym} 2720 1260 0 0 {name=Cw49}
C {lab_pin.sym} 2720 1260 0 0 {name=l477 lab=pll_b_m2}
C {pfet.sym} 2860 1200 0 0 {name=N107 l=20n nfin=1}
C {lab_pin.sym} 2880 1170 0 0 {name=l478 lab=pll_b_m1f}
C {lab_pin.sym} 2840 1200 0 0 {name=l479 lab=pll_b_m2}
C {lab_pin.sym} 2880 1230 0 0 {name=l480 lab=vdd}
C {lab_pin.sym} 2880 1200 0 0 {name=l481 lab=vdd}
T {minimum, light clock load} 2900 1180 0 0 0.2 0.2 {}
C {nfet.sym} 2860 1320 0 0 {name=N108 l=20n nfin=1}
C {lab_pin.sym} 2880 1290 0 0 {name=l482 lab=pll_b_m1f}
C {lab_pin.sym} 2840 1320 0 0 {name=l483 lab=pll_b_m2}
C {lab_pin.sym} 2880 1350 0 0 {name=l484 lab=vss}
C {lab_pin.sym} 2880 1320 0 0 {name=l485 lab=vss}
C {wcap.sym} 2980 1260 0 0 {name=Cw50}
C {lab_pin.sym} 2980 1260 0 0 {name=l486 lab=pll_b_m1f}
C {nfet.sym} 0 1600 0 0 {name=N109 l=20n nfin=1}
C {lab_pin.sym} 20 1570 0 0 {name=l487 lab=pll_b_m1}
C {lab_pin.sym} -20 1600 0 0 {name=l488 lab=pll_b}
C {lab_pin.sym} 20 1630 0 0 {name=l489 lab=pll_b_m1f}
C {lab_pin.sym} 20 1600 0 0 {name=l490 lab=vss}
T {minimum, light clock load} 40 1580 0 0 0.2 0.2 {}
C {pfet.sym} 0 1720 0 0 {name=N110 l=20n nfin=1}
C {lab_pin.sym} 20 1690 0 0 {name=l491 lab=pll_b_m1}
C {lab_pin.sym} -20 1720 0 0 {name=l492 lab=pll}
C {lab_pin.sym} 20 1750 0 0 {name=l493 lab=pll_b_m1f}
C {lab_pin.sym} 20 1720 0 0 {name=l494 lab=vdd}
C {nfet.sym} 260 1600 0 0 {name=N111 l=20n nfin=1}
C {lab_pin.sym} 280 1570 0 0 {name=l495 lab=pll_b_s1}
C {lab_pin.sym} 240 1600 0 0 {name=l496 lab=pll_b}
C {lab_pin.sym} 280 1630 0 0 {name=l497 lab=pll_b_m2}
C {lab_pin.sym} 280 1600 0 0 {name=l498 lab=vss}
T {minimum, light clock load} 300 1580 0 0 0.2 0.2 {}
C {pfet.sym} 260 1720 0 0 {name=N112 l=20n nfin=1}
C {lab_pin.sym} 280 1690 0 0 {name=l499 lab=pll_b_s1}
C {lab_pin.sym} 240 1720 0 0 {name=l500 lab=pll}
C {lab_pin.sym} 280 1750 0 0 {name=l501 lab=pll_b_m2}
C {lab_pin.sym} 280 1720 0 0 {name=l502 lab=vdd}
C {wcap.sym} 380 1660 0 0 {name=Cw51}
C {lab_pin.sym} 380 1660 0 0 {name=l503 lab=pll_b_s1}
C {pfet.sym} 520 1600 0 0 {name=N113 l=20n nfin=1}
C {lab_pin.sym} 540 1570 0 0 {name=l504 lab=en_pll}
C {lab_pin.sym} 500 1600 0 0 {name=l505 lab=pll_b_s1}
C {lab_pin.sym} 540 1630 0 0 {name=l506 lab=vdd}
C {lab_pin.sym} 540 1600 0 0 {name=l507 lab=vdd}
T {minimum, light clock load} 560 1580 0 0 0.2 0.2 {}
C {nfet.sym} 520 1720 0 0 {name=N114 l=20n nfin=1}
C {lab_pin.sym} 540 1690 0 0 {name=l508 lab=en_pll}
C {lab_pin.sym} 500 1720 0 0 {name=l509 lab=pll_b_s1}
C {lab_pin.sym} 540 1750 0 0 {name=l510 lab=vss}
C {lab_pin.sym} 540 1720 0 0 {name=l511 lab=vss}
C {wcap.sym} 640 1660 0 0 {name=Cw52}
C {lab_pin.sym} 640 1660 0 0 {name=l512 lab=en_pll}
C {pfet.sym} 780 1600 0 0 {name=N115 l=20n nfin=1}
C {lab_pin.sym} 800 1570 0 0 {name=l513 lab=pll_b_s1f}
C {lab_pin.sym} 760 1600 0 0 {name=l514 lab=en_pll}
C {lab_pin.sym} 800 1630 0 0 {name=l515 lab=vdd}
C {lab_pin.sym} 800 1600 0 0 {name=l516 lab=vdd}
T {minimum, light clock load} 820 1580 0 0 0.2 0.2 {}
C {nfet.sym} 780 1720 0 0 {name=N116 l=20n nfin=1}
C {lab_pin.sym} 800 1690 0 0 {name=l517 lab=pll_b_s1f}
C {lab_pin.sym} 760 1720 0 0 {name=l518 lab=en_pll}
C {lab_pin.sym} 800 1750 0 0 {name=l519 lab=vss}
C {lab_pin.sym} 800 1720 0 0 {name=l520 lab=vss}
C {wcap.sym} 900 1660 0 0 {name=Cw53}
C {lab_pin.sym} 900 1660 0 0 {name=l521 lab=pll_b_s1f}
C {nfet.sym} 1040 1600 0 0 {name=N117 l=20n nfin=1}
C {lab_pin.sym} 1060 1570 0 0 {name=l522 lab=pll_b_s1}
C {lab_pin.sym} 1020 1600 0 0 {name=l523 lab=pll}
C {lab_pin.sym} 1060 1630 0 0 {name=l524 lab=pll_b_s1f}
C {lab_pin.sym} 1060 1600 0 0 {name=l525 lab=vss}
T {minimum, light clock load} 1080 1580 0 0 0.2 0.2 {}
C {pfet.sym} 1040 1720 0 0 {name=N118 l=20n nfin=1}
C {lab_pin.sym} 1060 1690 0 0 {name=l526 lab=pll_b_s1}
C {lab_pin.sym} 1020 1720 0 0 {name=l527 lab=pll_b}
C {lab_pin.sym} 1060 1750 0 0 {name=l528 lab=pll_b_s1f}
C {lab_pin.sym} 1060 1720 0 0 {name=l529 lab=vdd}
T {gating and output driver} 1300 1510 0 0 0.4 0.4 {}
C {pfet.sym} 1300 1600 0 0 {name=N119 l=20n nfin=2}
C {lab_pin.sym} 1320 1570 0 0 {name=l530 lab=gate_ref}
C {lab_pin.sym} 1280 1600 0 0 {name=l531 lab=ref_late}
C {lab_pin.sym} 1320 1630 0 0 {name=l532 lab=vdd}
C {lab_pin.sym} 1320 1600 0 0 {name=l533 lab=vdd}
T {n stack doubled} 1340 1580 0 0 0.2 0.2 {}
C {pfet.sym} 1400 1600 0 0 {name=N120 l=20n nfin=2}
C {lab_pin.sym} 1420 1570 0 0 {name=l534 lab=gate_ref}
C {lab_pin.sym} 1380 1600 0 0 {name=l535 lab=en_ref}
C {lab_pin.sym} 1420 1630 0 0 {name=l536 lab=vdd}
C {lab_pin.sym} 1420 1600 0 0 {name=l537 lab=vdd}
C {nfet.sym} 1300 1720 0 0 {name=N121 l=20n nfin=2}
C {lab_pin.sym} 1320 1690 0 0 {name=l538 lab=gate_ref}
C {lab_pin.sym} 1280 1720 0 0 {name=l539 lab=ref_late}
C {lab_pin.sym} 1320 1750 0 0 {name=l540 lab=gate_ref_s}
C {lab_pin.sym} 1320 1720 0 0 {name=l541 lab=vss}
C {nfet.sym} 1300 1840 0 0 {name=N122 l=20n nfin=2}
C {lab_pin.sym} 1320 1810 0 0 {name=l542 lab=gate_ref_s}
C {lab_pin.sym} 1280 1840 0 0 {name=l543 lab=en_ref}
C {lab_pin.sym} 1320 1870 0 0 {name=l544 lab=vss}
C {lab_pin.sym} 1320 1840 0 0 {name=l545 lab=vss}
C {wcap.sym} 1500 1660 0 0 {name=Cw54}
C {lab_pin.sym} 1500 1660 0 0 {name=l546 lab=gate_ref}
C {wcap.sym} 1500 1780 0 0 {name=Cw55}
C {lab_pin.sym} 1500 1780 0 0 {name=l547 lab=gate_ref_s}
C {pfet.sym} 1560 1600 0 0 {name=N123 l=20n nfin=2}
C {lab_pin.sym} 1580 1570 0 0 {name=l548 lab=gate_pll}
C {lab_pin.sym} 1540 1600 0 0 {name=l549 lab=pll}
C {lab_pin.sym} 1580 1630 0 0 {name=l550 lab=vdd}
C {lab_pin.sym} 1580 1600 0 0 {name=l551 lab=vdd}
T {pll path sets the pulse width} 1600 1580 0 0 0.2 0.2 {}
C {pfet.sym} 1660 1600 0 0 {name=N124 l=20n nfin=2}
C {lab_pin.sym} 1680 1570 0 0 {name=l552 lab=gate_pll}
C {lab_pin.sym} 1640 1600 0 0 {name=l553 lab=en_pll}
C {lab_pin.sym} 1680 1630 0 0 {name=l554 lab=vdd}
C {lab_pin.sym} 1680 1600 0 0 {name=l555 lab=vdd}
C {nfet.sym} 1560 1720 0 0 {name=N125 l=20n nfin=2}
C {lab_pin.sym} 1580 1690 0 0 {name=l556 lab=gate_pll}
C {lab_pin.sym} 1540 1720 0 0 {name=l557 lab=pll}
C {lab_pin.sym} 1580 1750 0 0 {name=l558 lab=gate_pll_s}
C {lab_pin.sym} 1580 1720 0 0 {name=l559 lab=vss}
C {nfet.sym} 1560 1840 0 0 {name=N126 l=20n nfin=2}
C {lab_pin.sym} 1580 1810 0 0 {name=l560 lab=gate_pll_s}
C {lab_pin.sym} 1540 1840 0 0 {name=l561 lab=en_pll}
C {lab_pin.sym} 1580 1870 0 0 {name=l562 lab=vss}
C {lab_pin.sym} 1580 1840 0 0 {name=l563 lab=vss}
C {wcap.sym} 1760 1660 0 0 {name=Cw56}
C {lab_pin.sym} 1760 1660 0 0 {name=l564 lab=gate_pll}
C {wcap.sym} 1760 1780 0 0 {name=Cw57}
C {lab_pin.sym} 1760 1780 0 0 {name=l565 lab=gate_pll_s}
C {pfet.sym} 1820 1600 0 0 {name=N127 l=20n nfin=2}
C {lab_pin.sym} 1840 1570 0 0 {name=l566 lab=merged}
C {lab_pin.sym} 1800 1600 0 0 {name=l567 lab=gate_ref}
C {lab_pin.sym} 1840 1630 0 0 {name=l568 lab=vdd}
C {lab_pin.sym} 1840 1600 0 0 {name=l569 lab=vdd}
T {n stack doubled} 1860 1580 0 0 0.2 0.2 {}
C {pfet.sym} 1920 1600 0 0 {name=N128 l=20n nfin=2}
C {lab_pin.sym} 1940 1570 0 0 {name=l570 lab=merged}
C {lab_pin.sym} 1900 1600 0 0 {name=l571 lab=gate_pll}
C {lab_pin.sym} 1940 1630 0 0 {name=l572 lab=vdd}
C {lab_pin.sym} 1940 1600 0 0 {name=l573 lab=vdd}
C {nfet.sym} 1820 1720 0 0 {name=N129 l=20n nfin=2}
C {lab_pin.sym} 1840 1690 0 0 {name=l574 lab=merged}
C {lab_pin.sym} 1800 1720 0 0 {name=l575 lab=gate_ref}
C {lab_pin.sym} 1840 1750 0 0 {name=l576 lab=merged_s}
C {lab_pin.sym} 1840 1720 0 0 {name=l577 lab=vss}
C {nfet.sym} 1820 1840 0 0 {name=N130 l=20n nfin=2}
C {lab_pin.sym} 1840 1810 0 0 {name=l578 lab=merged_s}
C {lab_pin.sym} 1800 1840 0 0 {name=l579 lab=gate_pll}
C {lab_pin.sym} 1840 1870 0 0 {name=l580 lab=vss}
C {lab_pin.sym} 1840 1840 0 0 {name=l581 lab=vss}
C {wcap.sym} 2020 1660 0 0 {name=Cw58}
C {lab_pin.sym} 2020 1660 0 0 {name=l582 lab=merged}
C {wcap.sym} 2020 1780 0 0 {name=Cw59}
C {lab_pin.sym} 2020 1780 0 0 {name=l583 lab=merged_s}
C {pfet.sym} 2080 1600 0 0 {name=N131 l=20n nfin=5}
C {lab_pin.sym} 2100 1570 0 0 {name=l584 lab=drive}
C {lab_pin.sym} 2060 1600 0 0 {name=l585 lab=merged}
C {lab_pin.sym} 2100 1630 0 0 {name=l586 lab=vdd}
C {lab_pin.sym} 2100 1600 0 0 {name=l587 lab=vdd}
T {taper to the output stage} 2120 1580 0 0 0.2 0.2 {}
C {nfet.sym} 2080 1720 0 0 {name=N132 l=20n nfin=5}
C {lab_pin.sym} 2100 1690 0 0 {name=l588 lab=drive}
C {lab_pin.sym} 2060 1720 0 0 {name=l589 lab=merged}
C {lab_pin.sym} 2100 1750 0 0 {name=l590 lab=vss}
C {lab_pin.sym} 2100 1720 0 0 {name=l591 lab=vss}
C {wcap.sym} 2200 1660 0 0 {name=Cw60}
C {lab_pin.sym} 2200 1660 0 0 {name=l592 lab=drive}
C {pfet.sym} 2340 1600 0 0 {name=N133 l=20n nfin=14}
C {lab_pin.sym} 2360 1570 0 0 {name=l593 lab=clk_out}
C {lab_pin.sym} 2320 1600 0 0 {name=l594 lab=drive}
C {lab_pin.sym} 2360 1630 0 0 {name=l595 lab=vdd}
C {lab_pin.sym} 2360 1600 0 0 {name=l596 lab=vdd}
T {drives the 20 fF tree} 2380 1580 0 0 0.2 0.2 {}
C {nfet.sym} 2340 1720 0 0 {name=N134 l=20n nfin=14}
C {lab_pin.sym} 2360 1690 0 0 {name=l597 lab=clk_out}
C {lab_pin.sym} 2320 1720 0 0 {name=l598 lab=drive}
C {lab_pin.sym} 2360 1750 0 0 {name=l599 lab=vss}
C {lab_pin.sym} 2360 1720 0 0 {name=l600 lab=vss}
C {wcap.sym} 2460 1660 0 0 {name=Cw61}
C {lab_pin.sym} 2460 1660 0 0 {name=l601 lab=clk_out}
