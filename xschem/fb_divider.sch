v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 80 0 0 {name=p3 lab=clk}
C {ipin.sym} -400 120 0 0 {name=p4 lab=nsel[1:0]}
C {opin.sym} -400 160 0 0 {name=p5 lab=fb_clk}
T {TSPC divide-by-2 and a self-correcting Johnson divide-by-7/8/9} -400 -100 0 0 0.4 0.4 {}
T {ring clock input} 340 -120 0 0 0.3 0.3 {}
C {pfet.sym} 400 0 0 0 {name=N1 l=20n nfin=2}
C {lab_pin.sym} 420 -30 0 0 {name=l1 lab=ckb}
C {lab_pin.sym} 380 0 0 0 {name=l2 lab=clk}
C {lab_pin.sym} 420 30 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 420 0 0 0 {name=l4 lab=vdd}
T {light load on the ring node} 460 -20 0 0 0.2 0.2 {}
C {nfet.sym} 400 120 0 0 {name=N2 l=20n nfin=2}
C {lab_pin.sym} 420 90 0 0 {name=l5 lab=ckb}
C {lab_pin.sym} 380 120 0 0 {name=l6 lab=clk}
C {lab_pin.sym} 420 150 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 420 120 0 0 {name=l8 lab=vss}
T {light load on the ring node} 460 100 0 0 0.2 0.2 {}
C {pfet.sym} 400 240 0 0 {name=N3 l=20n nfin=2}
C {lab_pin.sym} 420 210 0 0 {name=l9 lab=ck}
C {lab_pin.sym} 380 240 0 0 {name=l10 lab=ckb}
C {lab_pin.sym} 420 270 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 420 240 0 0 {name=l12 lab=vdd}
T {drives the divide-by-2 clock} 460 220 0 0 0.2 0.2 {}
C {nfet.sym} 400 360 0 0 {name=N4 l=20n nfin=2}
C {lab_pin.sym} 420 330 0 0 {name=l13 lab=ck}
C {lab_pin.sym} 380 360 0 0 {name=l14 lab=ckb}
C {lab_pin.sym} 420 390 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 420 360 0 0 {name=l16 lab=vss}
T {drives the divide-by-2 clock} 460 340 0 0 0.2 0.2 {}
T {divide by 2} 1140 -120 0 0 0.3 0.3 {}
C {pfet.sym} 1200 0 0 0 {name=N5 l=20n nfin=1}
C {lab_pin.sym} 1220 -30 0 0 {name=l17 lab=tp3}
C {lab_pin.sym} 1180 0 0 0 {name=l18 lab=h}
C {lab_pin.sym} 1220 30 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 1220 0 0 0 {name=l20 lab=vdd}
T {min size, light toggle load} 1260 -20 0 0 0.2 0.2 {}
C {pfet.sym} 1200 120 0 0 {name=N6 l=20n nfin=1}
C {lab_pin.sym} 1220 90 0 0 {name=l21 lab=tx1}
C {lab_pin.sym} 1180 120 0 0 {name=l22 lab=ck}
C {lab_pin.sym} 1220 150 0 0 {name=l23 lab=tp3}
C {lab_pin.sym} 1220 120 0 0 {name=l24 lab=vdd}
T {min size, light clock load} 1260 100 0 0 0.2 0.2 {}
C {nfet.sym} 1200 240 0 0 {name=N7 l=20n nfin=1}
C {lab_pin.sym} 1220 210 0 0 {name=l25 lab=tx1}
C {lab_pin.sym} 1180 240 0 0 {name=l26 lab=h}
C {lab_pin.sym} 1220 270 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 1220 240 0 0 {name=l28 lab=vss}
T {min size, light toggle load} 1260 220 0 0 0.2 0.2 {}
C {pfet.sym} 1200 360 0 0 {name=N8 l=20n nfin=1}
C {lab_pin.sym} 1220 330 0 0 {name=l29 lab=ty2}
C {lab_pin.sym} 1180 360 0 0 {name=l30 lab=ck}
C {lab_pin.sym} 1220 390 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} 1220 360 0 0 {name=l32 lab=vdd}
T {min size precharge} 1260 340 0 0 0.2 0.2 {}
C {nfet.sym} 1200 480 0 0 {name=N9 l=20n nfin=2}
C {lab_pin.sym} 1220 450 0 0 {name=l33 lab=ty2}
C {lab_pin.sym} 1180 480 0 0 {name=l34 lab=tx1}
C {lab_pin.sym} 1220 510 0 0 {name=l35 lab=tn4}
C {lab_pin.sym} 1220 480 0 0 {name=l36 lab=vss}
T {2x, fast evaluate} 1260 460 0 0 0.2 0.2 {}
C {nfet.sym} 1200 600 0 0 {name=N10 l=20n nfin=2}
C {lab_pin.sym} 1220 570 0 0 {name=l37 lab=tn4}
C {lab_pin.sym} 1180 600 0 0 {name=l38 lab=ck}
C {lab_pin.sym} 1220 630 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 1220 600 0 0 {name=l40 lab=vss}
T {2x, fast evaluate} 1260 580 0 0 0.2 0.2 {}
C {pfet.sym} 1200 720 0 0 {name=N11 l=20n nfin=1}
C {lab_pin.sym} 1220 690 0 0 {name=l41 lab=h}
C {lab_pin.sym} 1180 720 0 0 {name=l42 lab=ty2}
C {lab_pin.sym} 1220 750 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 1220 720 0 0 {name=l44 lab=vdd}
T {min size, drives one inverter} 1260 700 0 0 0.2 0.2 {}
C {nfet.sym} 1200 840 0 0 {name=N12 l=20n nfin=1}
C {lab_pin.sym} 1220 810 0 0 {name=l45 lab=h}
C {lab_pin.sym} 1180 840 0 0 {name=l46 lab=ck}
C {lab_pin.sym} 1220 870 0 0 {name=l47 lab=to5}
C {lab_pin.sym} 1220 840 0 0 {name=l48 lab=vss}
T {min size, drives one inverter} 1260 820 0 0 0.2 0.2 {}
C {nfet.sym} 1200 960 0 0 {name=N13 l=20n nfin=1}
C {lab_pin.sym} 1220 930 0 0 {name=l49 lab=to5}
C {lab_pin.sym} 1180 960 0 0 {name=l50 lab=ty2}
C {lab_pin.sym} 1220 990 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 1220 960 0 0 {name=l52 lab=vss}
T {min size, drives one inverter} 1260 940 0 0 0.2 0.2 {}
T {divide-by-2 clock} 1940 -120 0 0 0.3 0.3 {}
C {pfet.sym} 2000 0 0 0 {name=N14 l=20n nfin=2}
C {lab_pin.sym} 2020 -30 0 0 {name=l53 lab=d2b}
C {lab_pin.sym} 1980 0 0 0 {name=l54 lab=h}
C {lab_pin.sym} 2020 30 0 0 {name=l55 lab=vdd}
C {lab_pin.sym} 2020 0 0 0 {name=l56 lab=vdd}
T {buffers the dynamic output} 2060 -20 0 0 0.2 0.2 {}
C {nfet.sym} 2000 120 0 0 {name=N15 l=20n nfin=2}
C {lab_pin.sym} 2020 90 0 0 {name=l57 lab=d2b}
C {lab_pin.sym} 1980 120 0 0 {name=l58 lab=h}
C {lab_pin.sym} 2020 150 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 2020 120 0 0 {name=l60 lab=vss}
T {buffers the dynamic output} 2060 100 0 0 0.2 0.2 {}
C {pfet.sym} 2000 240 0 0 {name=N16 l=20n nfin=4}
C {lab_pin.sym} 2020 210 0 0 {name=l61 lab=d2}
C {lab_pin.sym} 1980 240 0 0 {name=l62 lab=d2b}
C {lab_pin.sym} 2020 270 0 0 {name=l63 lab=vdd}
C {lab_pin.sym} 2020 240 0 0 {name=l64 lab=vdd}
T {clock for five flops} 2060 220 0 0 0.2 0.2 {}
C {nfet.sym} 2000 360 0 0 {name=N17 l=20n nfin=4}
C {lab_pin.sym} 2020 330 0 0 {name=l65 lab=d2}
C {lab_pin.sym} 1980 360 0 0 {name=l66 lab=d2b}
C {lab_pin.sym} 2020 390 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 2020 360 0 0 {name=l68 lab=vss}
T {clock for five flops} 2060 340 0 0 0.2 0.2 {}
C {pfet.sym} 2000 480 0 0 {name=N18 l=20n nfin=4}
C {lab_pin.sym} 2020 450 0 0 {name=l69 lab=d2n}
C {lab_pin.sym} 1980 480 0 0 {name=l70 lab=d2}
C {lab_pin.sym} 2020 510 0 0 {name=l71 lab=vdd}
C {lab_pin.sym} 2020 480 0 0 {name=l72 lab=vdd}
T {complement clock for five flops} 2060 460 0 0 0.2 0.2 {}
C {nfet.sym} 2000 600 0 0 {name=N19 l=20n nfin=4}
C {lab_pin.sym} 2020 570 0 0 {name=l73 lab=d2n}
C {lab_pin.sym} 1980 600 0 0 {name=l74 lab=d2}
C {lab_pin.sym} 2020 630 0 0 {name=l75 lab=vss}
C {lab_pin.sym} 2020 600 0 0 {name=l76 lab=vss}
T {complement clock for five flops} 2060 580 0 0 0.2 0.2 {}
T {next state} 2740 -120 0 0 0.3 0.3 {}
T {nxt = !(q4 & (q2 | q3 | q5 & nsel[0]) | q5 & nsel[1])} 2740 -80 0 0 0.2 0.2 {}
C {nfet.sym} 2800 0 0 0 {name=N20 l=20n nfin=1}
C {lab_pin.sym} 2820 -30 0 0 {name=l77 lab=nxt}
C {lab_pin.sym} 2780 0 0 0 {name=l78 lab=q4}
C {lab_pin.sym} 2820 30 0 0 {name=l79 lab=a1}
C {lab_pin.sym} 2820 0 0 0 {name=l80 lab=vss}
T {min size, setup met easily} 2860 -20 0 0 0.2 0.2 {}
C {nfet.sym} 2800 120 0 0 {name=N21 l=20n nfin=1}
C {lab_pin.sym} 2820 90 0 0 {name=l81 lab=a1}
C {lab_pin.sym} 2780 120 0 0 {name=l82 lab=q2}
C {lab_pin.sym} 2820 150 0 0 {name=l83 lab=vss}
C {lab_pin.sym} 2820 120 0 0 {name=l84 lab=vss}
T {min size, setup met easily} 2860 100 0 0 0.2 0.2 {}
C {nfet.sym} 2800 240 0 0 {name=N22 l=20n nfin=1}
C {lab_pin.sym} 2820 210 0 0 {name=l85 lab=a1}
C {lab_pin.sym} 2780 240 0 0 {name=l86 lab=q3}
C {lab_pin.sym} 2820 270 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 2820 240 0 0 {name=l88 lab=vss}
T {min size, setup met easily} 2860 220 0 0 0.2 0.2 {}
C {nfet.sym} 2800 360 0 0 {name=N23 l=20n nfin=1}
C {lab_pin.sym} 2820 330 0 0 {name=l89 lab=a1}
C {lab_pin.sym} 2780 360 0 0 {name=l90 lab=q5}
C {lab_pin.sym} 2820 390 0 0 {name=l91 lab=a2}
C {lab_pin.sym} 2820 360 0 0 {name=l92 lab=vss}
T {min size, setup met easily} 2860 340 0 0 0.2 0.2 {}
C {nfet.sym} 2800 480 0 0 {name=N24 l=20n nfin=1}
C {lab_pin.sym} 2820 450 0 0 {name=l93 lab=a2}
C {lab_pin.sym} 2780 480 0 0 {name=l94 lab=nsel[0]}
C {lab_pin.sym} 2820 510 0 0 {name=l95 lab=vss}
C {lab_pin.sym} 2820 480 0 0 {name=l96 lab=vss}
T {static select, min size} 2860 460 0 0 0.2 0.2 {}
C {nfet.sym} 2800 600 0 0 {name=N25 l=20n nfin=1}
C {lab_pin.sym} 2820 570 0 0 {name=l97 lab=nxt}
C {lab_pin.sym} 2780 600 0 0 {name=l98 lab=q5}
C {lab_pin.sym} 2820 630 0 0 {name=l99 lab=a3}
C {lab_pin.sym} 2820 600 0 0 {name=l100 lab=vss}
T {min size, setup met easily} 2860 580 0 0 0.2 0.2 {}
C {nfet.sym} 2800 720 0 0 {name=N26 l=20n nfin=1}
C {lab_pin.sym} 2820 690 0 0 {name=l101 lab=a3}
C {lab_pin.sym} 2780 720 0 0 {name=l102 lab=nsel[1]}
C {lab_pin.sym} 2820 750 0 0 {name=l103 lab=vss}
C {lab_pin.sym} 2820 720 0 0 {name=l104 lab=vss}
T {static select, min size} 2860 700 0 0 0.2 0.2 {}
C {pfet.sym} 2800 840 0 0 {name=N27 l=20n nfin=1}
C {lab_pin.sym} 2820 810 0 0 {name=l105 lab=u1}
C {lab_pin.sym} 2780 840 0 0 {name=l106 lab=q5}
C {lab_pin.sym} 2820 870 0 0 {name=l107 lab=vdd}
C {lab_pin.sym} 2820 840 0 0 {name=l108 lab=vdd}
T {4-stack, min size meets timing} 2860 820 0 0 0.2 0.2 {}
C {pfet.sym} 2800 960 0 0 {name=N28 l=20n nfin=1}
C {lab_pin.sym} 2820 930 0 0 {name=l109 lab=u1}
C {lab_pin.sym} 2780 960 0 0 {name=l110 lab=nsel[1]}
C {lab_pin.sym} 2820 990 0 0 {name=l111 lab=vdd}
C {lab_pin.sym} 2820 960 0 0 {name=l112 lab=vdd}
T {static select, min size} 2860 940 0 0 0.2 0.2 {}
C {pfet.sym} 2800 1080 0 0 {name=N29 l=20n nfin=1}
C {lab_pin.sym} 2820 1050 0 0 {name=l113 lab=nxt}
C {lab_pin.sym} 2780 1080 0 0 {name=l114 lab=q4}
C {lab_pin.sym} 2820 1110 0 0 {name=l115 lab=u1}
C {lab_pin.sym} 2820 1080 0 0 {name=l116 lab=vdd}
T {4-stack, min size meets timing} 2860 1060 0 0 0.2 0.2 {}
C {pfet.sym} 3200 0 0 0 {name=N30 l=20n nfin=1}
C {lab_pin.sym} 3220 -30 0 0 {name=l117 lab=u2}
C {lab_pin.sym} 3180 0 0 0 {name=l118 lab=q5}
C {lab_pin.sym} 3220 30 0 0 {name=l119 lab=u1}
C {lab_pin.sym} 3220 0 0 0 {name=l120 lab=vdd}
T {4-stack, min size meets timing} 3260 -20 0 0 0.2 0.2 {}
C {pfet.sym} 3200 120 0 0 {name=N31 l=20n nfin=1}
C {lab_pin.sym} 3220 90 0 0 {name=l121 lab=u2}
C {lab_pin.sym} 3180 120 0 0 {name=l122 lab=nsel[0]}
C {lab_pin.sym} 3220 150 0 0 {name=l123 lab=u1}
C {lab_pin.sym} 3220 120 0 0 {name=l124 lab=vdd}
T {static select, min size} 3260 100 0 0 0.2 0.2 {}
C {pfet.sym} 3200 240 0 0 {name=N32 l=20n nfin=1}
C {lab_pin.sym} 3220 210 0 0 {name=l125 lab=u3}
C {lab_pin.sym} 3180 240 0 0 {name=l126 lab=q3}
C {lab_pin.sym} 3220 270 0 0 {name=l127 lab=u2}
C {lab_pin.sym} 3220 240 0 0 {name=l128 lab=vdd}
T {4-stack, min size meets timing} 3260 220 0 0 0.2 0.2 {}
C {pfet.sym} 3200 360 0 0 {name=N33 l=20n nfin=1}
C {lab_pin.sym} 3220 330 0 0 {name=l129 lab=nxt}
C {lab_pin.sym} 3180 360 0 0 {name=l130 lab=q2}
C {lab_pin.sym} 3220 390 0 0 {name=l131 lab=u3}
C {lab_pin.sym} 3220 360 0 0 {name=l132 lab=vdd}
T {4-stack, min size meets timing} 3260 340 0 0 0.2 0.2 {}
T {shift register, stage 1 retimes fb_clk} 3940 -120 0 0 0.3 0.3 {}
C {pfet.sym} 4000 0 0 0 {name=N34 l=20n nfin=1}
C {lab_pin.sym} 4020 -30 0 0 {name=l133 lab=mp1}
C {lab_pin.sym} 3980 0 0 0 {name=l134 lab=nxt}
C {lab_pin.sym} 4020 30 0 0 {name=l135 lab=vdd}
C {lab_pin.sym} 4020 0 0 0 {name=l136 lab=vdd}
T {min size, setup met easily} 4060 -20 0 0 0.2 0.2 {}
C {pfet.sym} 4000 120 0 0 {name=N35 l=20n nfin=1}
C {lab_pin.sym} 4020 90 0 0 {name=l137 lab=m1}
C {lab_pin.sym} 3980 120 0 0 {name=l138 lab=d2}
C {lab_pin.sym} 4020 150 0 0 {name=l139 lab=mp1}
C {lab_pin.sym} 4020 120 0 0 {name=l140 lab=vdd}
T {min size, keeps clock load low} 4060 100 0 0 0.2 0.2 {}
C {nfet.sym} 4000 240 0 0 {name=N36 l=20n nfin=1}
C {lab_pin.sym} 4020 210 0 0 {name=l141 lab=m1}
C {lab_pin.sym} 3980 240 0 0 {name=l142 lab=d2n}
C {lab_pin.sym} 4020 270 0 0 {name=l143 lab=mn1}
C {lab_pin.sym} 4020 240 0 0 {name=l144 lab=vss}
T {min size, keeps clock load low} 4060 220 0 0 0.2 0.2 {}
C {nfet.sym} 4000 360 0 0 {name=N37 l=20n nfin=1}
C {lab_pin.sym} 4020 330 0 0 {name=l145 lab=mn1}
C {lab_pin.sym} 3980 360 0 0 {name=l146 lab=nxt}
C {lab_pin.sym} 4020 390 0 0 {name=l147 lab=vss}
C {lab_pin.sym} 4020 360 0 0 {name=l148 lab=vss}
T {min size, setup met easily} 4060 340 0 0 0.2 0.2 {}
C {pfet.sym} 4000 480 0 0 {name=N38 l=20n nfin=1}
C {lab_pin.sym} 4020 450 0 0 {name=l149 lab=sp1}
C {lab_pin.sym} 3980 480 0 0 {name=l150 lab=m1}
C {lab_pin.sym} 4020 510 0 0 {name=l151 lab=vdd}
C {lab_pin.sym} 4020 480 0 0 {name=l152 lab=vdd}
T {min size, drives a few gates} 4060 460 0 0 0.2 0.2 {}
C {pfet.sym} 4000 600 0 0 {name=N39 l=20n nfin=1}
C {lab_pin.sym} 4020 570 0 0 {name=l153 lab=q1}
C {lab_pin.sym} 3980 600 0 0 {name=l154 lab=d2n}
C {lab_pin.sym} 4020 630 0 0 {name=l155 lab=sp1}
C {lab_pin.sym} 4020 600 0 0 {name=l156 lab=vdd}
T {min size, keeps clock load low} 4060 580 0 0 0.2 0.2 {}
C {nfet.sym} 4000 720 0 0 {name=N40 l=20n nfin=1}
C {lab_pin.sym} 4020 690 0 0 {name=l157 lab=q1}
C {lab_pin.sym} 3980 720 0 0 {name=l158 lab=d2}
C {lab_pin.sym} 4020 750 0 0 {name=l159 lab=sn1}
C {lab_pin.sym} 4020 720 0 0 {name=l160 lab=vss}
T {min size, keeps clock load low} 4060 700 0 0 0.2 0.2 {}
C {nfet.sym} 4000 840 0 0 {name=N41 l=20n nfin=1}
C {lab_pin.sym} 4020 810 0 0 {name=l161 lab=sn1}
C {lab_pin.sym} 3980 840 0 0 {name=l162 lab=m1}
C {lab_pin.sym} 4020 870 0 0 {name=l163 lab=vss}
C {lab_pin.sym} 4020 840 0 0 {name=l164 lab=vss}
T {min size, drives a few gates} 4060 820 0 0 0.2 0.2 {}
C {pfet.sym} 4000 960 0 0 {name=N42 l=20n nfin=1}
C {lab_pin.sym} 4020 930 0 0 {name=l165 lab=mp2}
C {lab_pin.sym} 3980 960 0 0 {name=l166 lab=q1}
C {lab_pin.sym} 4020 990 0 0 {name=l167 lab=vdd}
C {lab_pin.sym} 4020 960 0 0 {name=l168 lab=vdd}
T {min size, setup met easily} 4060 940 0 0 0.2 0.2 {}
C {pfet.sym} 4000 1080 0 0 {name=N43 l=20n nfin=1}
C {lab_pin.sym} 4020 1050 0 0 {name=l169 lab=m2}
C {lab_pin.sym} 3980 1080 0 0 {name=l170 lab=d2}
C {lab_pin.sym} 4020 1110 0 0 {name=l171 lab=mp2}
C {lab_pin.sym} 4020 1080 0 0 {name=l172 lab=vdd}
T {min size, keeps clock load low} 4060 1060 0 0 0.2 0.2 {}
C {nfet.sym} 4400 0 0 0 {name=N44 l=20n nfin=1}
C {lab_pin.sym} 4420 -30 0 0 {name=l173 lab=m2}
C {lab_pin.sym} 4380 0 0 0 {name=l174 lab=d2n}
C {lab_pin.sym} 4420 30 0 0 {name=l175 lab=mn2}
C {lab_pin.sym} 4420 0 0 0 {name=l176 lab=vss}
T {min size, keeps clock load low} 4460 -20 0 0 0.2 0.2 {}
C {nfet.sym} 4400 120 0 0 {name=N45 l=20n nfin=1}
C {lab_pin.sym} 4420 90 0 0 {name=l177 lab=mn2}
C {lab_pin.sym} 4380 120 0 0 {name=l178 lab=q1}
C {lab_pin.sym} 4420 150 0 0 {name=l179 lab=vss}
C {lab_pin.sym} 4420 120 0 0 {name=l180 lab=vss}
T {min size, setup met easily} 4460 100 0 0 0.2 0.2 {}
C {pfet.sym} 4400 240 0 0 {name=N46 l=20n nfin=1}
C {lab_pin.sym} 4420 210 0 0 {name=l181 lab=sp2}
C {lab_pin.sym} 4380 240 0 0 {name=l182 lab=m2}
C {lab_pin.sym} 4420 270 0 0 {name=l183 lab=vdd}
C {lab_pin.sym} 4420 240 0 0 {name=l184 lab=vdd}
T {min size, drives a few gates} 4460 220 0 0 0.2 0.2 {}
C {pfet.sym} 4400 360 0 0 {name=N47 l=20n nfin=1}
C {lab_pin.sym} 4420 330 0 0 {name=l185 lab=q2}
C {lab_pin.sym} 4380 360 0 0 {name=l186 lab=d2n}
C {lab_pin.sym} 4420 390 0 0 {name=l187 lab=sp2}
C {lab_pin.sym} 4420 360 0 0 {name=l188 lab=vdd}
T {min size, keeps clock load low} 4460 340 0 0 0.2 0.2 {}
C {nfet.sym} 4400 480 0 0 {name=N48 l=20n nfin=1}
C {lab_pin.sym} 4420 450 0 0 {name=l189 lab=q2}
C {lab_pin.sym} 4380 480 0 0 {name=l190 lab=d2}
C {lab_pin.sym} 4420 510 0 0 {name=l191 lab=sn2}
C {lab_pin.sym} 4420 480 0 0 {name=l192 lab=vss}
T {min size, keeps clock load low} 4460 460 0 0 0.2 0.2 {}
C {nfet.sym} 4400 600 0 0 {name=N49 l=20n nfin=1}
C {lab_pin.sym} 4420 570 0 0 {name=l193 lab=sn2}
C {lab_pin.sym} 4380 600 0 0 {name=l194 lab=m2}
C {lab_pin.sym} 4420 630 0 0 {name=l195 lab=vss}
C {lab_pin.sym} 4420 600 0 0 {name=l196 lab=vss}
T {min size, drives a few gates} 4460 580 0 0 0.2 0.2 {}
C {pfet.sym} 4400 720 0 0 {name=N50 l=20n nfin=1}
C {lab_pin.sym} 4420 690 0 0 {name=l197 lab=mp3}
C {lab_pin.sym} 4380 720 0 0 {name=l198 lab=q2}
C {lab_pin.sym} 4420 750 0 0 {name=l199 lab=vdd}
C {lab_pin.sym} 4420 720 0 0 {name=l200 lab=vdd}
T {min size, setup met easily} 4460 700 0 0 0.2 0.2 {}
C {pfet.sym} 4400 840 0 0 {name=N51 l=20n nfin=1}
C {lab_pin.sym} 4420 810 0 0 {name=l201 lab=m3}
C {lab_pin.sym} 4380 840 0 0 {name=l202 lab=d2}
C {lab_pin.sym} 4420 870 0 0 {name=l203 lab=mp3}
C {lab_pin.sym} 4420 840 0 0 {name=l204 lab=vdd}
T {min size, keeps clock load low} 4460 820 0 0 0.2 0.2 {}
C {nfet.sym} 4400 960 0 0 {name=N52 l=20n nfin=1}
C {lab_pin.sym} 4420 930 0 0 {name=l205 lab=m3}
C {lab_pin.sym} 4380 960 0 0 {name=l206 lab=d2n}
C {lab_pin.sym} 4420 990 0 0 {name=l207 lab=mn3}
C {lab_pin.sym} 4420 960 0 0 {name=l208 lab=vss}
T {min size, keeps clock load low} 4460 940 0 0 0.2 0.2 {}
C {nfet.sym} 4400 1080 0 0 {name=N53 l=20n nfin=1}
C {lab_pin.sym} 4420 1050 0 0 {name=l209 lab=mn3}
C {lab_pin.sym} 4380 1080 0 0 {name=l210 lab=q2}
C {lab_pin.sym} 4420 1110 0 0 {name=l211 lab=vss}
C {lab_pin.sym} 4420 1080 0 0 {name=l212 lab=vss}
T {min size, setup met easily} 4460 1060 0 0 0.2 0.2 {}
C {pfet.sym} 4800 0 0 0 {name=N54 l=20n nfin=1}
C {lab_pin.sym} 4820 -30 0 0 {name=l213 lab=sp3}
C {lab_pin.sym} 4780 0 0 0 {name=l214 lab=m3}
C {lab_pin.sym} 4820 30 0 0 {name=l215 lab=vdd}
C {lab_pin.sym} 4820 0 0 0 {name=l216 lab=vdd}
T {min size, drives a few gates} 4860 -20 0 0 0.2 0.2 {}
C {pfet.sym} 4800 120 0 0 {name=N55 l=20n nfin=1}
C {lab_pin.sym} 4820 90 0 0 {name=l217 lab=q3}
C {lab_pin.sym} 4780 120 0 0 {name=l218 lab=d2n}
C {lab_pin.sym} 4820 150 0 0 {name=l219 lab=sp3}
C {lab_pin.sym} 4820 120 0 0 {name=l220 lab=vdd}
T {min size, keeps clock load low} 4860 100 0 0 0.2 0.2 {}
C {nfet.sym} 4800 240 0 0 {name=N56 l=20n nfin=1}
C {lab_pin.sym} 4820 210 0 0 {name=l221 lab=q3}
C {lab_pin.sym} 4780 240 0 0 {name=l222 lab=d2}
C {lab_pin.sym} 4820 270 0 0 {name=l223 lab=sn3}
C {lab_pin.sym} 4820 240 0 0 {name=l224 lab=vss}
T {min size, keeps clock load low} 4860 220 0 0 0.2 0.2 {}
C {nfet.sym} 4800 360 0 0 {name=N57 l=20n nfin=1}
C {lab_pin.sym} 4820 330 0 0 {name=l225 lab=sn3}
C {lab_pin.sym} 4780 360 0 0 {name=l226 lab=m3}
C {lab_pin.sym} 4820 390 0 0 {name=l227 lab=vss}
C {lab_pin.sym} 4820 360 0 0 {name=l228 lab=vss}
T {min size, drives a few gates} 4860 340 0 0 0.2 0.2 {}
C {pfet.sym} 4800 480 0 0 {name=N58 l=20n nfin=1}
C {lab_pin.sym} 4820 450 0 0 {name=l229 lab=mp4}
C {lab_pin.sym} 4780 480 0 0 {name=l230 lab=q3}
C {lab_pin.sym} 4820 510 0 0 {name=l231 lab=vdd}
C {lab_pin.sym} 4820 480 0 0 {name=l232 lab=vdd}
T {min size, setup met easily} 4860 460 0 0 0.2 0.2 {}
C {pfet.sym} 4800 600 0 0 {name=N59 l=20n nfin=1}
C {lab_pin.sym} 4820 570 0 0 {name=l233 lab=m4}
C {lab_pin.sym} 4780 600 0 0 {name=l234 lab=d2}
C {lab_pin.sym} 4820 630 0 0 {name=l235 lab=mp4}
C {lab_pin.sym} 4820 600 0 0 {name=l236 lab=vdd}
T {min size, keeps clock load low} 4860 580 0 0 0.2 0.2 {}
C {nfet.sym} 4800 720 0 0 {name=N60 l=20n nfin=1}
C {lab_pin.sym} 4820 690 0 0 {name=l237 lab=m4}
C {lab_pin.sym} 4780 720 0 0 {name=l238 lab=d2n}
C {lab_pin.sym} 4820 750 0 0 {name=l239 lab=mn4}
C {lab_pin.sym} 4820 720 0 0 {name=l240 lab=vss}
T {min size, keeps clock load low} 4860 700 0 0 0.2 0.2 {}
C {nfet.sym} 4800 840 0 0 {name=N61 l=20n nfin=1}
C {lab_pin.sym} 4820 810 0 0 {name=l241 lab=mn4}
C {lab_pin.sym} 4780 840 0 0 {name=l242 lab=q3}
C {lab_pin.sym} 4820 870 0 0 {name=l243 lab=vss}
C {lab_pin.sym} 4820 840 0 0 {name=l244 lab=vss}
T {min size, setup met easily} 4860 820 0 0 0.2 0.2 {}
C {pfet.sym} 4800 960 0 0 {name=N62 l=20n nfin=1}
C {lab_pin.sym} 4820 930 0 0 {name=l245 lab=sp4}
C {lab_pin.sym} 4780 960 0 0 {name=l246 lab=m4}
C {lab_pin.sym} 4820 990 0 0 {name=l247 lab=vdd}
C {lab_pin.sym} 4820 960 0 0 {name=l248 lab=vdd}
T {min size, drives a few gates} 4860 940 0 0 0.2 0.2 {}
C {pfet.sym} 4800 1080 0 0 {name=N63 l=20n nfin=1}
C {lab_pin.sym} 4820 1050 0 0 {name=l249 lab=q4}
C {lab_pin.sym} 4780 1080 0 0 {name=l250 lab=d2n}
C {lab_pin.sym} 4820 1110 0 0 {name=l251 lab=sp4}
C {lab_pin.sym} 4820 1080 0 0 {name=l252 lab=vdd}
T {min size, keeps clock load low} 4860 1060 0 0 0.2 0.2 {}
C {nfet.sym} 5200 0 0 0 {name=N64 l=20n nfin=1}
C {lab_pin.sym} 5220 -30 0 0 {name=l253 lab=q4}
C {lab_pin.sym} 5180 0 0 0 {name=l254 lab=d2}
C {lab_pin.sym} 5220 30 0 0 {name=l255 lab=sn4}
C {lab_pin.sym} 5220 0 0 0 {name=l256 lab=vss}
T {min size, keeps clock load low} 5260 -20 0 0 0.2 0.2 {}
C {nfet.sym} 5200 120 0 0 {name=N65 l=20n nfin=1}
C {lab_pin.sym} 5220 90 0 0 {name=l257 lab=sn4}
C {lab_pin.sym} 5180 120 0 0 {name=l258 lab=m4}
C {lab_pin.sym} 5220 150 0 0 {name=l259 lab=vss}
C {lab_pin.sym} 5220 120 0 0 {name=l260 lab=vss}
T {min size, drives a few gates} 5260 100 0 0 0.2 0.2 {}
C {pfet.sym} 5200 240 0 0 {name=N66 l=20n nfin=1}
C {lab_pin.sym} 5220 210 0 0 {name=l261 lab=mp5}
C {lab_pin.sym} 5180 240 0 0 {name=l262 lab=q4}
C {lab_pin.sym} 5220 270 0 0 {name=l263 lab=vdd}
C {lab_pin.sym} 5220 240 0 0 {name=l264 lab=vdd}
T {min size, setup met easily} 5260 220 0 0 0.2 0.2 {}
C {pfet.sym} 5200 360 0 0 {name=N67 l=20n nfin=1}
C {lab_pin.sym} 5220 330 0 0 {name=l265 lab=m5}
C {lab_pin.sym} 5180 360 0 0 {name=l266 lab=d2}
C {lab_pin.sym} 5220 390 0 0 {name=l267 lab=mp5}
C {lab_pin.sym} 5220 360 0 0 {name=l268 lab=vdd}
T {min size, keeps clock load low} 5260 340 0 0 0.2 0.2 {}
C {nfet.sym} 5200 480 0 0 {name=N68 l=20n nfin=1}
C {lab_pin.sym} 5220 450 0 0 {name=l269 lab=m5}
C {lab_pin.sym} 5180 480 0 0 {name=l270 lab=d2n}
C {lab_pin.sym} 5220 510 0 0 {name=l271 lab=mn5}
C {lab_pin.sym} 5220 480 0 0 {name=l272 lab=vss}
T {min size, keeps clock load low} 5260 460 0 0 0.2 0.2 {}
C {nfet.sym} 5200 600 0 0 {name=N69 l=20n nfin=1}
C {lab_pin.sym} 5220 570 0 0 {name=l273 lab=mn5}
C {lab_pin.sym} 5180 600 0 0 {name=l274 lab=q4}
C {lab_pin.sym} 5220 630 0 0 {name=l275 lab=vss}
C {lab_pin.sym} 5220 600 0 0 {name=l276 lab=vss}
T {min size, setup met easily} 5260 580 0 0 0.2 0.2 {}
C {pfet.sym} 5200 720 0 0 {name=N70 l=20n nfin=1}
C {lab_pin.sym} 5220 690 0 0 {name=l277 lab=sp5}
C {lab_pin.sym} 5180 720 0 0 {name=l278 lab=m5}
C {lab_pin.sym} 5220 750 0 0 {name=l279 lab=vdd}
C {lab_pin.sym} 5220 720 0 0 {name=l280 lab=vdd}
T {min size, drives a few gates} 5260 700 0 0 0.2 0.2 {}
C {pfet.sym} 5200 840 0 0 {name=N71 l=20n nfin=1}
C {lab_pin.sym} 5220 810 0 0 {name=l281 lab=q5}
C {lab_pin.sym} 5180 840 0 0 {name=l282 lab=d2n}
C {lab_pin.sym} 5220 870 0 0 {name=l283 lab=sp5}
C {lab_pin.sym} 5220 840 0 0 {name=l284 lab=vdd}
T {min size, keeps clock load low} 5260 820 0 0 0.2 0.2 {}
C {nfet.sym} 5200 960 0 0 {name=N72 l=20n nfin=1}
C {lab_pin.sym} 5220 930 0 0 {name=l285 lab=q5}
C {lab_pin.sym} 5180 960 0 0 {name=l286 lab=d2}
C {lab_pin.sym} 5220 990 0 0 {name=l287 lab=sn5}
C {lab_pin.sym} 5220 960 0 0 {name=l288 lab=vss}
T {min size, keeps clock load low} 5260 940 0 0 0.2 0.2 {}
C {nfet.sym} 5200 1080 0 0 {name=N73 l=20n nfin=1}
C {lab_pin.sym} 5220 1050 0 0 {name=l289 lab=sn5}
C {lab_pin.sym} 5180 1080 0 0 {name=l290 lab=m5}
C {lab_pin.sym} 5220 1110 0 0 {name=l291 lab=vss}
C {lab_pin.sym} 5220 1080 0 0 {name=l292 lab=vss}
T {min size, drives a few gates} 5260 1060 0 0 0.2 0.2 {}
T {output driver} 5940 -120 0 0 0.3 0.3 {}
C {pfet.sym} 6000 0 0 0 {name=N74 l=20n nfin=2}
C {lab_pin.sym} 6020 -30 0 0 {name=l293 lab=fbb}
C {lab_pin.sym} 5980 0 0 0 {name=l294 lab=q1}
C {lab_pin.sym} 6020 30 0 0 {name=l295 lab=vdd}
C {lab_pin.sym} 6020 0 0 0 {name=l296 lab=vdd}
T {light load on the retiming flop} 6060 -20 0 0 0.2 0.2 {}
C {nfet.sym} 6000 120 0 0 {name=N75 l=20n nfin=2}
C {lab_pin.sym} 6020 90 0 0 {name=l297 lab=fbb}
C {lab_pin.sym} 5980 120 0 0 {name=l298 lab=q1}
C {lab_pin.sym} 6020 150 0 0 {name=l299 lab=vss}
C {lab_pin.sym} 6020 120 0 0 {name=l300 lab=vss}
T {light load on the retiming flop} 6060 100 0 0 0.2 0.2 {}
C {pfet.sym} 6000 240 0 0 {name=N76 l=20n nfin=4}
C {lab_pin.sym} 6020 210 0 0 {name=l301 lab=fb_clk}
C {lab_pin.sym} 5980 240 0 0 {name=l302 lab=fbb}
C {lab_pin.sym} 6020 270 0 0 {name=l303 lab=vdd}
C {lab_pin.sym} 6020 240 0 0 {name=l304 lab=vdd}
T {drives PFD and logic bridge} 6060 220 0 0 0.2 0.2 {}
C {nfet.sym} 6000 360 0 0 {name=N77 l=20n nfin=4}
C {lab_pin.sym} 6020 330 0 0 {name=l305 lab=fb_clk}
C {lab_pin.sym} 5980 360 0 0 {name=l306 lab=fbb}
C {lab_pin.sym} 6020 390 0 0 {name=l307 lab=vss}
C {lab_pin.sym} 6020 360 0 0 {name=l308 lab=vss}
T {drives PFD and logic bridge} 6060 340 0 0 0.2 0.2 {}
C {wcap.sym} -800 0 0 0 {name=Cw1}
C {lab_pin.sym} -800 0 0 0 {name=lw1 lab=a1}
C {wcap.sym} -800 40 0 0 {name=Cw2}
C {lab_pin.sym} -800 40 0 0 {name=lw2 lab=a2}
C {wcap.sym} -800 80 0 0 {name=Cw3}
C {lab_pin.sym} -800 80 0 0 {name=lw3 lab=a3}
C {wcap.sym} -800 120 0 0 {name=Cw4}
C {lab_pin.sym} -800 120 0 0 {name=lw4 lab=ck}
C {wcap.sym} -800 160 0 0 {name=Cw5}
C {lab_pin.sym} -800 160 0 0 {name=lw5 lab=ckb}
C {wcap.sym} -800 200 0 0 {name=Cw6}
C {lab_pin.sym} -800 200 0 0 {name=lw6 lab=d2}
C {wcap.sym} -800 240 0 0 {name=Cw7}
C {lab_pin.sym} -800 240 0 0 {name=lw7 lab=d2b}
C {wcap.sym} -800 280 0 0 {name=Cw8}
C {lab_pin.sym} -800 280 0 0 {name=lw8 lab=d2n}
C {wcap.sym} -800 320 0 0 {name=Cw9}
C {lab_pin.sym} -800 320 0 0 {name=lw9 lab=fb_clk}
C {wcap.sym} -800 360 0 0 {name=Cw10}
C {lab_pin.sym} -800 360 0 0 {name=lw10 lab=fbb}
C {wcap.sym} -800 400 0 0 {name=Cw11}
C {lab_pin.sym} -800 400 0 0 {name=lw11 lab=h}
C {wcap.sym} -800 440 0 0 {name=Cw12}
C {lab_pin.sym} -800 440 0 0 {name=lw12 lab=m1}
C {wcap.sym} -800 480 0 0 {name=Cw13}
C {lab_pin.sym} -800 480 0 0 {name=lw13 lab=m2}
C {wcap.sym} -800 520 0 0 {name=Cw14}
C {lab_pin.sym} -800 520 0 0 {name=lw14 lab=m3}
C {wcap.sym} -800 560 0 0 {name=Cw15}
C {lab_pin.sym} -800 560 0 0 {name=lw15 lab=m4}
C {wcap.sym} -800 600 0 0 {name=Cw16}
C {lab_pin.sym} -800 600 0 0 {name=lw16 lab=m5}
C {wcap.sym} -800 640 0 0 {name=Cw17}
C {lab_pin.sym} -800 640 0 0 {name=lw17 lab=mn1}
C {wcap.sym} -800 680 0 0 {name=Cw18}
C {lab_pin.sym} -800 680 0 0 {name=lw18 lab=mn2}
C {wcap.sym} -800 720 0 0 {name=Cw19}
C {lab_pin.sym} -800 720 0 0 {name=lw19 lab=mn3}
C {wcap.sym} -800 760 0 0 {name=Cw20}
C {lab_pin.sym} -800 760 0 0 {name=lw20 lab=mn4}
C {wcap.sym} -800 800 0 0 {name=Cw21}
C {lab_pin.sym} -800 800 0 0 {name=lw21 lab=mn5}
C {wcap.sym} -800 840 0 0 {name=Cw22}
C {lab_pin.sym} -800 840 0 0 {name=lw22 lab=mp1}
C {wcap.sym} -800 880 0 0 {name=Cw23}
C {lab_pin.sym} -800 880 0 0 {name=lw23 lab=mp2}
C {wcap.sym} -800 920 0 0 {name=Cw24}
C {lab_pin.sym} -800 920 0 0 {name=lw24 lab=mp3}
C {wcap.sym} -800 960 0 0 {name=Cw25}
C {lab_pin.sym} -800 960 0 0 {name=lw25 lab=mp4}
C {wcap.sym} -800 1000 0 0 {name=Cw26}
C {lab_pin.sym} -800 1000 0 0 {name=lw26 lab=mp5}
C {wcap.sym} -800 1040 0 0 {name=Cw27}
C {lab_pin.sym} -800 1040 0 0 {name=lw27 lab=nxt}
C {wcap.sym} -800 1080 0 0 {name=Cw28}
C {lab_pin.sym} -800 1080 0 0 {name=lw28 lab=q1}
C {wcap.sym} -800 1120 0 0 {name=Cw29}
C {lab_pin.sym} -800 1120 0 0 {name=lw29 lab=q2}
C {wcap.sym} -800 1160 0 0 {name=Cw30}
C {lab_pin.sym} -800 1160 0 0 {name=lw30 lab=q3}
C {wcap.sym} -800 1200 0 0 {name=Cw31}
C {lab_pin.sym} -800 1200 0 0 {name=lw31 lab=q4}
C {wcap.sym} -800 1240 0 0 {name=Cw32}
C {lab_pin.sym} -800 1240 0 0 {name=lw32 lab=q5}
C {wcap.sym} -800 1280 0 0 {name=Cw33}
C {lab_pin.sym} -800 1280 0 0 {name=lw33 lab=sn1}
C {wcap.sym} -800 1320 0 0 {name=Cw34}
C {lab_pin.sym} -800 1320 0 0 {name=lw34 lab=sn2}
C {wcap.sym} -800 1360 0 0 {name=Cw35}
C {lab_pin.sym} -800 1360 0 0 {name=lw35 lab=sn3}
C {wcap.sym} -800 1400 0 0 {name=Cw36}
C {lab_pin.sym} -800 1400 0 0 {name=lw36 lab=sn4}
C {wcap.sym} -800 1440 0 0 {name=Cw37}
C {lab_pin.sym} -800 1440 0 0 {name=lw37 lab=sn5}
C {wcap.sym} -800 1480 0 0 {name=Cw38}
C {lab_pin.sym} -800 1480 0 0 {name=lw38 lab=sp1}
C {wcap.sym} -800 1520 0 0 {name=Cw39}
C {lab_pin.sym} -800 1520 0 0 {name=lw39 lab=sp2}
C {wcap.sym} -800 1560 0 0 {name=Cw40}
C {lab_pin.sym} -800 1560 0 0 {name=lw40 lab=sp3}
C {wcap.sym} -800 1600 0 0 {name=Cw41}
C {lab_pin.sym} -800 1600 0 0 {name=lw41 lab=sp4}
C {wcap.sym} -800 1640 0 0 {name=Cw42}
C {lab_pin.sym} -800 1640 0 0 {name=lw42 lab=sp5}
C {wcap.sym} -800 1680 0 0 {name=Cw43}
C {lab_pin.sym} -800 1680 0 0 {name=lw43 lab=tn4}
C {wcap.sym} -800 1720 0 0 {name=Cw44}
C {lab_pin.sym} -800 1720 0 0 {name=lw44 lab=to5}
C {wcap.sym} -800 1760 0 0 {name=Cw45}
C {lab_pin.sym} -800 1760 0 0 {name=lw45 lab=tp3}
C {wcap.sym} -800 1800 0 0 {name=Cw46}
C {lab_pin.sym} -800 1800 0 0 {name=lw46 lab=tx1}
C {wcap.sym} -800 1840 0 0 {name=Cw47}
C {lab_pin.sym} -800 1840 0 0 {name=lw47 lab=ty2}
C {wcap.sym} -800 1880 0 0 {name=Cw48}
C {lab_pin.sym} -800 1880 0 0 {name=lw48 lab=u1}
C {wcap.sym} -800 1920 0 0 {name=Cw49}
C {lab_pin.sym} -800 1920 0 0 {name=lw49 lab=u2}
C {wcap.sym} -800 1960 0 0 {name=Cw50}
C {lab_pin.sym} -800 1960 0 0 {name=lw50 lab=u3}
