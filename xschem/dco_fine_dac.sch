v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -600 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 -560 0 0 {name=p2 lab=vss}
C {ipin.sym} -300 -520 0 0 {name=p3 lab=drive}
C {ipin.sym} -300 -480 0 0 {name=p4 lab=fine[7:0]}
C {iopin.sym} -300 -440 0 0 {name=p5 lab=legs}
C {opin.sym} -300 -400 0 0 {name=p6 lab=vring}
T {legs of both DACs share this follower and mirror, so an offset scales band and fine steps alike} 0 -120 0 0 0.2 0.2 {}
C {nfet.sym} 0 0 0 0 {name=N1 l=40n nfin=400}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=mirror}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=drive}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=legs}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {follower unit, holds legs near Vgs of the bias reference} 45 -10 0 0 0.2 0.2 {}
C {nfet.sym} 400 0 0 0 {name=N2 l=40n nfin=400}
C {lab_pin.sym} 420 -30 0 0 {name=l5 lab=mirror}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=drive}
C {lab_pin.sym} 420 30 0 0 {name=l7 lab=legs}
C {lab_pin.sym} 420 0 0 0 {name=l8 lab=vss}
T {follower unit, holds legs near Vgs of the bias reference} 445 -10 0 0 0.2 0.2 {}
C {nfet.sym} 800 0 0 0 {name=N3 l=40n nfin=400}
C {lab_pin.sym} 820 -30 0 0 {name=l9 lab=mirror}
C {lab_pin.sym} 780 0 0 0 {name=l10 lab=drive}
C {lab_pin.sym} 820 30 0 0 {name=l11 lab=legs}
C {lab_pin.sym} 820 0 0 0 {name=l12 lab=vss}
T {follower unit, holds legs near Vgs of the bias reference} 845 -10 0 0 0.2 0.2 {}
C {nfet.sym} 1200 0 0 0 {name=N4 l=40n nfin=400}
C {lab_pin.sym} 1220 -30 0 0 {name=l13 lab=mirror}
C {lab_pin.sym} 1180 0 0 0 {name=l14 lab=drive}
C {lab_pin.sym} 1220 30 0 0 {name=l15 lab=legs}
C {lab_pin.sym} 1220 0 0 0 {name=l16 lab=vss}
T {follower unit, holds legs near Vgs of the bias reference} 1245 -10 0 0 0.2 0.2 {}
C {pfet.sym} 0 300 0 0 {name=N5 l=40n nfin=100}
C {lab_pin.sym} 20 270 0 0 {name=l17 lab=mirror}
C {lab_pin.sym} -20 300 0 0 {name=l18 lab=mirror}
C {lab_pin.sym} 20 330 0 0 {name=l19 lab=source_in0}
C {lab_pin.sym} 20 300 0 0 {name=l20 lab=vdd}
T {mirror input unit, wide for headroom at ss -40 C} 45 290 0 0 0.2 0.2 {}
C {res.sym} 0 500 0 0 {name=R1 value="\{3.2k*res_scale\}" m=1}
C {lab_pin.sym} 0 470 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} 0 530 0 0 {name=l22 lab=source_in0}
T {degeneration, 80 mV at the top code} 25 490 0 0 0.2 0.2 {}
C {pfet.sym} 400 300 0 0 {name=N6 l=40n nfin=100}
C {lab_pin.sym} 420 270 0 0 {name=l23 lab=mirror}
C {lab_pin.sym} 380 300 0 0 {name=l24 lab=mirror}
C {lab_pin.sym} 420 330 0 0 {name=l25 lab=source_in1}
C {lab_pin.sym} 420 300 0 0 {name=l26 lab=vdd}
T {mirror input unit, wide for headroom at ss -40 C} 445 290 0 0 0.2 0.2 {}
C {res.sym} 400 500 0 0 {name=R2 value="\{3.2k*res_scale\}" m=1}
C {lab_pin.sym} 400 470 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 400 530 0 0 {name=l28 lab=source_in1}
T {degeneration, 80 mV at the top code} 425 490 0 0 0.2 0.2 {}
C {pfet.sym} 800 300 0 0 {name=N7 l=40n nfin=100}
C {lab_pin.sym} 820 270 0 0 {name=l29 lab=mirror}
C {lab_pin.sym} 780 300 0 0 {name=l30 lab=mirror}
C {lab_pin.sym} 820 330 0 0 {name=l31 lab=source_in2}
C {lab_pin.sym} 820 300 0 0 {name=l32 lab=vdd}
T {mirror input unit, wide for headroom at ss -40 C} 845 290 0 0 0.2 0.2 {}
C {res.sym} 800 500 0 0 {name=R3 value="\{3.2k*res_scale\}" m=1}
C {lab_pin.sym} 800 470 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 800 530 0 0 {name=l34 lab=source_in2}
T {degeneration, 80 mV at the top code} 825 490 0 0 0.2 0.2 {}
C {pfet.sym} 1200 300 0 0 {name=N8 l=40n nfin=100}
C {lab_pin.sym} 1220 270 0 0 {name=l35 lab=mirror}
C {lab_pin.sym} 1180 300 0 0 {name=l36 lab=mirror}
C {lab_pin.sym} 1220 330 0 0 {name=l37 lab=source_in3}
C {lab_pin.sym} 1220 300 0 0 {name=l38 lab=vdd}
T {mirror input unit, wide for headroom at ss -40 C} 1245 290 0 0 0.2 0.2 {}
C {res.sym} 1200 500 0 0 {name=R4 value="\{3.2k*res_scale\}" m=1}
C {lab_pin.sym} 1200 470 0 0 {name=l39 lab=vdd}
C {lab_pin.sym} 1200 530 0 0 {name=l40 lab=source_in3}
T {degeneration, 80 mV at the top code} 1225 490 0 0 0.2 0.2 {}
C {pfet.sym} 1600 300 0 0 {name=N9 l=40n nfin=100}
C {lab_pin.sym} 1620 270 0 0 {name=l41 lab=mirror}
C {lab_pin.sym} 1580 300 0 0 {name=l42 lab=mirror}
C {lab_pin.sym} 1620 330 0 0 {name=l43 lab=source_in4}
C {lab_pin.sym} 1620 300 0 0 {name=l44 lab=vdd}
T {mirror input unit, wide for headroom at ss -40 C} 1645 290 0 0 0.2 0.2 {}
C {res.sym} 1600 500 0 0 {name=R5 value="\{3.2k*res_scale\}" m=1}
C {lab_pin.sym} 1600 470 0 0 {name=l45 lab=vdd}
C {lab_pin.sym} 1600 530 0 0 {name=l46 lab=source_in4}
T {degeneration, 80 mV at the top code} 1625 490 0 0 0.2 0.2 {}
C {pfet.sym} 2000 300 0 0 {name=N10 l=40n nfin=100}
C {lab_pin.sym} 2020 270 0 0 {name=l47 lab=mirror}
C {lab_pin.sym} 1980 300 0 0 {name=l48 lab=mirror}
C {lab_pin.sym} 2020 330 0 0 {name=l49 lab=source_in5}
C {lab_pin.sym} 2020 300 0 0 {name=l50 lab=vdd}
T {mirror input unit, wide for headroom at ss -40 C} 2045 290 0 0 0.2 0.2 {}
C {res.sym} 2000 500 0 0 {name=R6 value="\{3.2k*res_scale\}" m=1}
C {lab_pin.sym} 2000 470 0 0 {name=l51 lab=vdd}
C {lab_pin.sym} 2000 530 0 0 {name=l52 lab=source_in5}
T {degeneration, 80 mV at the top code} 2025 490 0 0 0.2 0.2 {}
C {pfet.sym} 2400 300 0 0 {name=N11 l=40n nfin=100}
C {lab_pin.sym} 2420 270 0 0 {name=l53 lab=mirror}
C {lab_pin.sym} 2380 300 0 0 {name=l54 lab=mirror}
C {lab_pin.sym} 2420 330 0 0 {name=l55 lab=source_in6}
C {lab_pin.sym} 2420 300 0 0 {name=l56 lab=vdd}
T {mirror input unit, wide for headroom at ss -40 C} 2445 290 0 0 0.2 0.2 {}
C {res.sym} 2400 500 0 0 {name=R7 value="\{3.2k*res_scale\}" m=1}
C {lab_pin.sym} 2400 470 0 0 {name=l57 lab=vdd}
C {lab_pin.sym} 2400 530 0 0 {name=l58 lab=source_in6}
T {degeneration, 80 mV at the top code} 2425 490 0 0 0.2 0.2 {}
C {pfet.sym} 2800 300 0 0 {name=N12 l=40n nfin=100}
C {lab_pin.sym} 2820 270 0 0 {name=l59 lab=mirror}
C {lab_pin.sym} 2780 300 0 0 {name=l60 lab=mirror}
C {lab_pin.sym} 2820 330 0 0 {name=l61 lab=source_in7}
C {lab_pin.sym} 2820 300 0 0 {name=l62 lab=vdd}
T {mirror input unit, wide for headroom at ss -40 C} 2845 290 0 0 0.2 0.2 {}
C {res.sym} 2800 500 0 0 {name=R8 value="\{3.2k*res_scale\}" m=1}
C {lab_pin.sym} 2800 470 0 0 {name=l63 lab=vdd}
C {lab_pin.sym} 2800 530 0 0 {name=l64 lab=source_in7}
T {degeneration, 80 mV at the top code} 2825 490 0 0 0.2 0.2 {}
C {pfet.sym} 0 800 0 0 {name=N13 l=40n nfin=400}
C {lab_pin.sym} 20 770 0 0 {name=l65 lab=vring}
C {lab_pin.sym} -20 800 0 0 {name=l66 lab=mirror}
C {lab_pin.sym} 20 830 0 0 {name=l67 lab=source_out0}
C {lab_pin.sym} 20 800 0 0 {name=l68 lab=vdd}
T {output unit, 4x its input unit} 45 790 0 0 0.2 0.2 {}
C {res.sym} 0 1000 0 0 {name=R9 value="\{800*res_scale\}" m=1}
C {lab_pin.sym} 0 970 0 0 {name=l69 lab=vdd}
C {lab_pin.sym} 0 1030 0 0 {name=l70 lab=source_out0}
T {degeneration, a quarter of the input's} 25 990 0 0 0.2 0.2 {}
C {pfet.sym} 400 800 0 0 {name=N14 l=40n nfin=400}
C {lab_pin.sym} 420 770 0 0 {name=l71 lab=vring}
C {lab_pin.sym} 380 800 0 0 {name=l72 lab=mirror}
C {lab_pin.sym} 420 830 0 0 {name=l73 lab=source_out1}
C {lab_pin.sym} 420 800 0 0 {name=l74 lab=vdd}
T {output unit, 4x its input unit} 445 790 0 0 0.2 0.2 {}
C {res.sym} 400 1000 0 0 {name=R10 value="\{800*res_scale\}" m=1}
C {lab_pin.sym} 400 970 0 0 {name=l75 lab=vdd}
C {lab_pin.sym} 400 1030 0 0 {name=l76 lab=source_out1}
T {degeneration, a quarter of the input's} 425 990 0 0 0.2 0.2 {}
C {pfet.sym} 800 800 0 0 {name=N15 l=40n nfin=400}
C {lab_pin.sym} 820 770 0 0 {name=l77 lab=vring}
C {lab_pin.sym} 780 800 0 0 {name=l78 lab=mirror}
C {lab_pin.sym} 820 830 0 0 {name=l79 lab=source_out2}
C {lab_pin.sym} 820 800 0 0 {name=l80 lab=vdd}
T {output unit, 4x its input unit} 845 790 0 0 0.2 0.2 {}
C {res.sym} 800 1000 0 0 {name=R11 value="\{800*res_scale\}" m=1}
C {lab_pin.sym} 800 970 0 0 {name=l81 lab=vdd}
C {lab_pin.sym} 800 1030 0 0 {name=l82 lab=source_out2}
T {degeneration, a quarter of the input's} 825 990 0 0 0.2 0.2 {}
C {pfet.sym} 1200 800 0 0 {name=N16 l=40n nfin=400}
C {lab_pin.sym} 1220 770 0 0 {name=l83 lab=vring}
C {lab_pin.sym} 1180 800 0 0 {name=l84 lab=mirror}
C {lab_pin.sym} 1220 830 0 0 {name=l85 lab=source_out3}
C {lab_pin.sym} 1220 800 0 0 {name=l86 lab=vdd}
T {output unit, 4x its input unit} 1245 790 0 0 0.2 0.2 {}
C {res.sym} 1200 1000 0 0 {name=R12 value="\{800*res_scale\}" m=1}
C {lab_pin.sym} 1200 970 0 0 {name=l87 lab=vdd}
C {lab_pin.sym} 1200 1030 0 0 {name=l88 lab=source_out3}
T {degeneration, a quarter of the input's} 1225 990 0 0 0.2 0.2 {}
C {pfet.sym} 1600 800 0 0 {name=N17 l=40n nfin=400}
C {lab_pin.sym} 1620 770 0 0 {name=l89 lab=vring}
C {lab_pin.sym} 1580 800 0 0 {name=l90 lab=mirror}
C {lab_pin.sym} 1620 830 0 0 {name=l91 lab=source_out4}
C {lab_pin.sym} 1620 800 0 0 {name=l92 lab=vdd}
T {output unit, 4x its input unit} 1645 790 0 0 0.2 0.2 {}
C {res.sym} 1600 1000 0 0 {name=R13 value="\{800*res_scale\}" m=1}
C {lab_pin.sym} 1600 970 0 0 {name=l93 lab=vdd}
C {lab_pin.sym} 1600 1030 0 0 {name=l94 lab=source_out4}
T {degeneration, a quarter of the input's} 1625 990 0 0 0.2 0.2 {}
C {pfet.sym} 2000 800 0 0 {name=N18 l=40n nfin=400}
C {lab_pin.sym} 2020 770 0 0 {name=l95 lab=vring}
C {lab_pin.sym} 1980 800 0 0 {name=l96 lab=mirror}
C {lab_pin.sym} 2020 830 0 0 {name=l97 lab=source_out5}
C {lab_pin.sym} 2020 800 0 0 {name=l98 lab=vdd}
T {output unit, 4x its input unit} 2045 790 0 0 0.2 0.2 {}
C {res.sym} 2000 1000 0 0 {name=R14 value="\{800*res_scale\}" m=1}
C {lab_pin.sym} 2000 970 0 0 {name=l99 lab=vdd}
C {lab_pin.sym} 2000 1030 0 0 {name=l100 lab=source_out5}
T {degeneration, a quarter of the input's} 2025 990 0 0 0.2 0.2 {}
C {pfet.sym} 2400 800 0 0 {name=N19 l=40n nfin=400}
C {lab_pin.sym} 2420 770 0 0 {name=l101 lab=vring}
C {lab_pin.sym} 2380 800 0 0 {name=l102 lab=mirror}
C {lab_pin.sym} 2420 830 0 0 {name=l103 lab=source_out6}
C {lab_pin.sym} 2420 800 0 0 {name=l104 lab=vdd}
T {output unit, 4x its input unit} 2445 790 0 0 0.2 0.2 {}
C {res.sym} 2400 1000 0 0 {name=R15 value="\{800*res_scale\}" m=1}
C {lab_pin.sym} 2400 970 0 0 {name=l105 lab=vdd}
C {lab_pin.sym} 2400 1030 0 0 {name=l106 lab=source_out6}
T {degeneration, a quarter of the input's} 2425 990 0 0 0.2 0.2 {}
C {pfet.sym} 2800 800 0 0 {name=N20 l=40n nfin=400}
C {lab_pin.sym} 2820 770 0 0 {name=l107 lab=vring}
C {lab_pin.sym} 2780 800 0 0 {name=l108 lab=mirror}
C {lab_pin.sym} 2820 830 0 0 {name=l109 lab=source_out7}
C {lab_pin.sym} 2820 800 0 0 {name=l110 lab=vdd}
T {output unit, 4x its input unit} 2845 790 0 0 0.2 0.2 {}
C {res.sym} 2800 1000 0 0 {name=R16 value="\{800*res_scale\}" m=1}
C {lab_pin.sym} 2800 970 0 0 {name=l111 lab=vdd}
C {lab_pin.sym} 2800 1030 0 0 {name=l112 lab=source_out7}
T {degeneration, a quarter of the input's} 2825 990 0 0 0.2 0.2 {}
C {res.sym} 0 1300 0 0 {name=R17 value="\{10.02meg*res_scale\}" m=1}
C {lab_pin.sym} 0 1270 0 0 {name=l113 lab=legs}
C {lab_pin.sym} 0 1330 0 0 {name=l114 lab=leg0}
T {fine bit 0, 1 LSB} 25 1290 0 0 0.2 0.2 {}
C {nfet.sym} 0 1500 0 0 {name=N21 l=20n nfin=1}
C {lab_pin.sym} 20 1470 0 0 {name=l115 lab=leg0}
C {lab_pin.sym} -20 1500 0 0 {name=l116 lab=fine[0]}
C {lab_pin.sym} 20 1530 0 0 {name=l117 lab=vss}
C {lab_pin.sym} 20 1500 0 0 {name=l118 lab=vss}
T {switch, Ron well below its leg} 45 1490 0 0 0.2 0.2 {}
C {res.sym} 400 1300 0 0 {name=R18 value="\{5.01meg*res_scale\}" m=1}
C {lab_pin.sym} 400 1270 0 0 {name=l119 lab=legs}
C {lab_pin.sym} 400 1330 0 0 {name=l120 lab=leg1}
T {fine bit 1, 2 LSB} 425 1290 0 0 0.2 0.2 {}
C {nfet.sym} 400 1500 0 0 {name=N22 l=20n nfin=1}
C {lab_pin.sym} 420 1470 0 0 {name=l121 lab=leg1}
C {lab_pin.sym} 380 1500 0 0 {name=l122 lab=fine[1]}
C {lab_pin.sym} 420 1530 0 0 {name=l123 lab=vss}
C {lab_pin.sym} 420 1500 0 0 {name=l124 lab=vss}
T {switch, Ron well below its leg} 445 1490 0 0 0.2 0.2 {}
C {res.sym} 800 1300 0 0 {name=R19 value="\{2.505meg*res_scale\}" m=1}
C {lab_pin.sym} 800 1270 0 0 {name=l125 lab=legs}
C {lab_pin.sym} 800 1330 0 0 {name=l126 lab=leg2}
T {fine bit 2, 4 LSB} 825 1290 0 0 0.2 0.2 {}
C {nfet.sym} 800 1500 0 0 {name=N23 l=20n nfin=1}
C {lab_pin.sym} 820 1470 0 0 {name=l127 lab=leg2}
C {lab_pin.sym} 780 1500 0 0 {name=l128 lab=fine[2]}
C {lab_pin.sym} 820 1530 0 0 {name=l129 lab=vss}
C {lab_pin.sym} 820 1500 0 0 {name=l130 lab=vss}
T {switch, Ron well below its leg} 845 1490 0 0 0.2 0.2 {}
C {res.sym} 1200 1300 0 0 {name=R20 value="\{1.2525meg*res_scale\}" m=1}
C {lab_pin.sym} 1200 1270 0 0 {name=l131 lab=legs}
C {lab_pin.sym} 1200 1330 0 0 {name=l132 lab=leg3}
T {fine bit 3, 8 LSB} 1225 1290 0 0 0.2 0.2 {}
C {nfet.sym} 1200 1500 0 0 {name=N24 l=20n nfin=1}
C {lab_pin.sym} 1220 1470 0 0 {name=l133 lab=leg3}
C {lab_pin.sym} 1180 1500 0 0 {name=l134 lab=fine[3]}
C {lab_pin.sym} 1220 1530 0 0 {name=l135 lab=vss}
C {lab_pin.sym} 1220 1500 0 0 {name=l136 lab=vss}
T {switch, Ron well below its leg} 1245 1490 0 0 0.2 0.2 {}
C {res.sym} 1600 1300 0 0 {name=R21 value="\{626.25k*res_scale\}" m=1}
C {lab_pin.sym} 1600 1270 0 0 {name=l137 lab=legs}
C {lab_pin.sym} 1600 1330 0 0 {name=l138 lab=leg4}
T {fine bit 4, 16 LSB} 1625 1290 0 0 0.2 0.2 {}
C {nfet.sym} 1600 1500 0 0 {name=N25 l=20n nfin=2}
C {lab_pin.sym} 1620 1470 0 0 {name=l139 lab=leg4}
C {lab_pin.sym} 1580 1500 0 0 {name=l140 lab=fine[4]}
C {lab_pin.sym} 1620 1530 0 0 {name=l141 lab=vss}
C {lab_pin.sym} 1620 1500 0 0 {name=l142 lab=vss}
T {switch, Ron in the same ratio to its leg as bit 3} 1645 1490 0 0 0.2 0.2 {}
C {res.sym} 2000 1300 0 0 {name=R22 value="\{313.125k*res_scale\}" m=1}
C {lab_pin.sym} 2000 1270 0 0 {name=l143 lab=legs}
C {lab_pin.sym} 2000 1330 0 0 {name=l144 lab=leg5}
T {fine bit 5, 32 LSB} 2025 1290 0 0 0.2 0.2 {}
C {nfet.sym} 2000 1500 0 0 {name=N26 l=20n nfin=4}
C {lab_pin.sym} 2020 1470 0 0 {name=l145 lab=leg5}
C {lab_pin.sym} 1980 1500 0 0 {name=l146 lab=fine[5]}
C {lab_pin.sym} 2020 1530 0 0 {name=l147 lab=vss}
C {lab_pin.sym} 2020 1500 0 0 {name=l148 lab=vss}
T {switch, Ron in the same ratio to its leg as bit 3} 2045 1490 0 0 0.2 0.2 {}
C {res.sym} 2400 1300 0 0 {name=R23 value="\{156.562k*res_scale\}" m=1}
C {lab_pin.sym} 2400 1270 0 0 {name=l149 lab=legs}
C {lab_pin.sym} 2400 1330 0 0 {name=l150 lab=leg6}
T {fine bit 6, 64 LSB} 2425 1290 0 0 0.2 0.2 {}
C {nfet.sym} 2400 1500 0 0 {name=N27 l=20n nfin=8}
C {lab_pin.sym} 2420 1470 0 0 {name=l151 lab=leg6}
C {lab_pin.sym} 2380 1500 0 0 {name=l152 lab=fine[6]}
C {lab_pin.sym} 2420 1530 0 0 {name=l153 lab=vss}
C {lab_pin.sym} 2420 1500 0 0 {name=l154 lab=vss}
T {switch, Ron in the same ratio to its leg as bit 3} 2445 1490 0 0 0.2 0.2 {}
C {res.sym} 2800 1300 0 0 {name=R24 value="\{78.2812k*res_scale\}" m=1}
C {lab_pin.sym} 2800 1270 0 0 {name=l155 lab=legs}
C {lab_pin.sym} 2800 1330 0 0 {name=l156 lab=leg7}
T {fine bit 7, 128 LSB} 2825 1290 0 0 0.2 0.2 {}
C {nfet.sym} 2800 1500 0 0 {name=N28 l=20n nfin=16}
C {lab_pin.sym} 2820 1470 0 0 {name=l157 lab=leg7}
C {lab_pin.sym} 2780 1500 0 0 {name=l158 lab=fine[7]}
C {lab_pin.sym} 2820 1530 0 0 {name=l159 lab=vss}
C {lab_pin.sym} 2820 1500 0 0 {name=l160 lab=vss}
T {switch, Ron in the same ratio to its leg as bit 3} 2845 1490 0 0 0.2 0.2 {}
C {wcap.sym} 0 2000 0 0 {name=Cw1}
C {lab_pin.sym} 0 2000 0 0 {name=l161 lab=mirror}
C {wcap.sym} 150 2000 0 0 {name=Cw2}
C {lab_pin.sym} 150 2000 0 0 {name=l162 lab=source_in0}
C {wcap.sym} 300 2000 0 0 {name=Cw3}
C {lab_pin.sym} 300 2000 0 0 {name=l163 lab=source_in1}
C {wcap.sym} 450 2000 0 0 {name=Cw4}
C {lab_pin.sym} 450 2000 0 0 {name=l164 lab=source_in2}
C {wcap.sym} 600 2000 0 0 {name=Cw5}
C {lab_pin.sym} 600 2000 0 0 {name=l165 lab=source_in3}
C {wcap.sym} 750 2000 0 0 {name=Cw6}
C {lab_pin.sym} 750 2000 0 0 {name=l166 lab=source_in4}
C {wcap.sym} 900 2000 0 0 {name=Cw7}
C {lab_pin.sym} 900 2000 0 0 {name=l167 lab=source_in5}
C {wcap.sym} 1050 2000 0 0 {name=Cw8}
C {lab_pin.sym} 1050 2000 0 0 {name=l168 lab=source_in6}
C {wcap.sym} 1200 2000 0 0 {name=Cw9}
C {lab_pin.sym} 1200 2000 0 0 {name=l169 lab=source_in7}
C {wcap.sym} 1350 2000 0 0 {name=Cw10}
C {lab_pin.sym} 1350 2000 0 0 {name=l170 lab=source_out0}
C {wcap.sym} 1500 2000 0 0 {name=Cw11}
C {lab_pin.sym} 1500 2000 0 0 {name=l171 lab=source_out1}
C {wcap.sym} 1650 2000 0 0 {name=Cw12}
C {lab_pin.sym} 1650 2000 0 0 {name=l172 lab=source_out2}
C {wcap.sym} 1800 2000 0 0 {name=Cw13}
C {lab_pin.sym} 1800 2000 0 0 {name=l173 lab=source_out3}
C {wcap.sym} 1950 2000 0 0 {name=Cw14}
C {lab_pin.sym} 1950 2000 0 0 {name=l174 lab=source_out4}
C {wcap.sym} 2100 2000 0 0 {name=Cw15}
C {lab_pin.sym} 2100 2000 0 0 {name=l175 lab=source_out5}
C {wcap.sym} 2250 2000 0 0 {name=Cw16}
C {lab_pin.sym} 2250 2000 0 0 {name=l176 lab=source_out6}
C {wcap.sym} 2400 2000 0 0 {name=Cw17}
C {lab_pin.sym} 2400 2000 0 0 {name=l177 lab=source_out7}
C {wcap.sym} 2550 2000 0 0 {name=Cw18}
C {lab_pin.sym} 2550 2000 0 0 {name=l178 lab=leg0}
C {wcap.sym} 2700 2000 0 0 {name=Cw19}
C {lab_pin.sym} 2700 2000 0 0 {name=l179 lab=leg1}
C {wcap.sym} 2850 2000 0 0 {name=Cw20}
C {lab_pin.sym} 2850 2000 0 0 {name=l180 lab=leg2}
C {wcap.sym} 3000 2000 0 0 {name=Cw21}
C {lab_pin.sym} 3000 2000 0 0 {name=l181 lab=leg3}
C {wcap.sym} 3150 2000 0 0 {name=Cw22}
C {lab_pin.sym} 3150 2000 0 0 {name=l182 lab=leg4}
C {wcap.sym} 3300 2000 0 0 {name=Cw23}
C {lab_pin.sym} 3300 2000 0 0 {name=l183 lab=leg5}
C {wcap.sym} 3450 2000 0 0 {name=Cw24}
C {lab_pin.sym} 3450 2000 0 0 {name=l184 lab=leg6}
C {wcap.sym} 3600 2000 0 0 {name=Cw25}
C {lab_pin.sym} 3600 2000 0 0 {name=l185 lab=leg7}
