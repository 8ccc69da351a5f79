v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -600 40 0 0 {name=p2 lab=vss}
C {ipin.sym} -600 80 0 0 {name=p3 lab=en_a}
C {ipin.sym} -600 120 0 0 {name=p4 lab=en_b}
C {ipin.sym} -600 160 0 0 {name=p5 lab=reset}
C {ipin.sym} -600 200 0 0 {name=p6 lab=itrim_a}
C {ipin.sym} -600 240 0 0 {name=p7 lab=itrim_b}
C {opin.sym} -600 280 0 0 {name=p8 lab=va}
C {opin.sym} -600 320 0 0 {name=p9 lab=vb}
T {slot inputs} 0 0 0 0 0.2 0.2 {}
C {pfet.sym} 0 200 0 0 {name=N1 l=20n nfin=2}
C {lab_pin.sym} 20 170 0 0 {name=l1 lab=en_a_n}
C {lab_pin.sym} -20 200 0 0 {name=l2 lab=en_a}
C {lab_pin.sym} 20 230 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 200 0 0 {name=l4 lab=vdd}
T {input inverter} 40 140 0 0 0.2 0.2 {}
C {nfet.sym} 260 200 0 0 {name=N2 l=20n nfin=1}
C {lab_pin.sym} 280 170 0 0 {name=l5 lab=en_a_n}
C {lab_pin.sym} 240 200 0 0 {name=l6 lab=en_a}
C {lab_pin.sym} 280 230 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 280 200 0 0 {name=l8 lab=vss}
T {inverter pull-down} 300 140 0 0 0.2 0.2 {}
C {pfet.sym} 520 200 0 0 {name=N3 l=20n nfin=4}
C {lab_pin.sym} 540 170 0 0 {name=l9 lab=en_a_p}
C {lab_pin.sym} 500 200 0 0 {name=l10 lab=en_a_n}
C {lab_pin.sym} 540 230 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 540 200 0 0 {name=l12 lab=vdd}
T {drives both a switches} 560 140 0 0 0.2 0.2 {}
C {nfet.sym} 780 200 0 0 {name=N4 l=20n nfin=2}
C {lab_pin.sym} 800 170 0 0 {name=l13 lab=en_a_p}
C {lab_pin.sym} 760 200 0 0 {name=l14 lab=en_a_n}
C {lab_pin.sym} 800 230 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 800 200 0 0 {name=l16 lab=vss}
T {inverter pull-down} 820 140 0 0 0.2 0.2 {}
C {pfet.sym} 1040 200 0 0 {name=N5 l=20n nfin=2}
C {lab_pin.sym} 1060 170 0 0 {name=l17 lab=en_b_n}
C {lab_pin.sym} 1020 200 0 0 {name=l18 lab=en_b}
C {lab_pin.sym} 1060 230 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 1060 200 0 0 {name=l20 lab=vdd}
T {input inverter} 1080 140 0 0 0.2 0.2 {}
C {nfet.sym} 1300 200 0 0 {name=N6 l=20n nfin=1}
C {lab_pin.sym} 1320 170 0 0 {name=l21 lab=en_b_n}
C {lab_pin.sym} 1280 200 0 0 {name=l22 lab=en_b}
C {lab_pin.sym} 1320 230 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 1320 200 0 0 {name=l24 lab=vss}
T {inverter pull-down} 1340 140 0 0 0.2 0.2 {}
C {pfet.sym} 1560 200 0 0 {name=N7 l=20n nfin=4}
C {lab_pin.sym} 1580 170 0 0 {name=l25 lab=en_b_p}
C {lab_pin.sym} 1540 200 0 0 {name=l26 lab=en_b_n}
C {lab_pin.sym} 1580 230 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 1580 200 0 0 {name=l28 lab=vdd}
T {drives both b switches} 1600 140 0 0 0.2 0.2 {}
C {nfet.sym} 1820 200 0 0 {name=N8 l=20n nfin=2}
C {lab_pin.sym} 1840 170 0 0 {name=l29 lab=en_b_p}
C {lab_pin.sym} 1800 200 0 0 {name=l30 lab=en_b_n}
C {lab_pin.sym} 1840 230 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 1840 200 0 0 {name=l32 lab=vss}
T {inverter pull-down} 1860 140 0 0 0.2 0.2 {}
C {pfet.sym} 0 400 0 0 {name=N9 l=20n nfin=2}
C {lab_pin.sym} 20 370 0 0 {name=l33 lab=idle_s8_1}
C {lab_pin.sym} -20 400 0 0 {name=l34 lab=en_a_p}
C {lab_pin.sym} 20 430 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 20 400 0 0 {name=l36 lab=vdd}
T {dump while neither slot is on} 40 340 0 0 0.2 0.2 {}
C {pfet.sym} 260 400 0 0 {name=N10 l=20n nfin=2}
C {lab_pin.sym} 280 370 0 0 {name=l37 lab=idle}
C {lab_pin.sym} 240 400 0 0 {name=l38 lab=en_b_p}
C {lab_pin.sym} 280 430 0 0 {name=l39 lab=idle_s8_1}
C {lab_pin.sym} 280 400 0 0 {name=l40 lab=vdd}
T {NOR stack, fins doubled} 300 340 0 0 0.2 0.2 {}
C {nfet.sym} 520 400 0 0 {name=N11 l=20n nfin=2}
C {lab_pin.sym} 540 370 0 0 {name=l41 lab=idle}
C {lab_pin.sym} 500 400 0 0 {name=l42 lab=en_a_p}
C {lab_pin.sym} 540 430 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 540 400 0 0 {name=l44 lab=vss}
T {pull-down of both NORs, en_a} 560 340 0 0 0.2 0.2 {}
C {nfet.sym} 780 400 0 0 {name=N12 l=20n nfin=2}
C {lab_pin.sym} 800 370 0 0 {name=l45 lab=idle}
C {lab_pin.sym} 760 400 0 0 {name=l46 lab=en_b_p}
C {lab_pin.sym} 800 430 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 800 400 0 0 {name=l48 lab=vss}
T {pull-down of both NORs, en_b} 820 340 0 0 0.2 0.2 {}
C {pfet.sym} 1040 400 0 0 {name=N13 l=20n nfin=2}
C {lab_pin.sym} 1060 370 0 0 {name=l49 lab=idle_s12_1}
C {lab_pin.sym} 1020 400 0 0 {name=l50 lab=en_b_p}
C {lab_pin.sym} 1060 430 0 0 {name=l51 lab=vdd}
C {lab_pin.sym} 1060 400 0 0 {name=l52 lab=vdd}
T {mirrored stack keeps a and b edges equal} 1080 340 0 0 0.2 0.2 {}
C {pfet.sym} 1300 400 0 0 {name=N14 l=20n nfin=2}
C {lab_pin.sym} 1320 370 0 0 {name=l53 lab=idle}
C {lab_pin.sym} 1280 400 0 0 {name=l54 lab=en_a_p}
C {lab_pin.sym} 1320 430 0 0 {name=l55 lab=idle_s12_1}
C {lab_pin.sym} 1320 400 0 0 {name=l56 lab=vdd}
T {NOR stack, fins doubled} 1340 340 0 0 0.2 0.2 {}
C {pfet.sym} 2080 400 0 0 {name=N17 l=20n nfin=4}
C {lab_pin.sym} 2100 370 0 0 {name=l57 lab=reset_n}
C {lab_pin.sym} 2060 400 0 0 {name=l58 lab=reset}
C {lab_pin.sym} 2100 430 0 0 {name=l59 lab=vdd}
C {lab_pin.sym} 2100 400 0 0 {name=l60 lab=vdd}
T {drives both reset switches} 2120 340 0 0 0.2 0.2 {}
C {nfet.sym} 2340 400 0 0 {name=N18 l=20n nfin=2}
C {lab_pin.sym} 2360 370 0 0 {name=l61 lab=reset_n}
C {lab_pin.sym} 2320 400 0 0 {name=l62 lab=reset}
C {lab_pin.sym} 2360 430 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 2360 400 0 0 {name=l64 lab=vss}
T {inverter pull-down} 2380 340 0 0 0.2 0.2 {}
T {shared current source} 0 600 0 0 0.2 0.2 {}
C {res.sym} 0 800 0 0 {name=R1 m=1 value="\{41k*res_scale\}"}
C {lab_pin.sym} 0 770 0 0 {name=l65 lab=vdd}
C {lab_pin.sym} 0 830 0 0 {name=l66 lab=nbias}
T {sets about 9 uA, 41k keeps the ramp depth with the trim current} 30 760 0 0 0.2 0.2 {}
C {nfet.sym} 260 800 0 0 {name=N19 l=40n nfin=1}
C {lab_pin.sym} 280 770 0 0 {name=l67 lab=nbias}
C {lab_pin.sym} 240 800 0 0 {name=l68 lab=nbias}
C {lab_pin.sym} 280 830 0 0 {name=l69 lab=vss}
C {lab_pin.sym} 280 800 0 0 {name=l70 lab=vss}
T {reference unit, one of two} 300 740 0 0 0.2 0.2 {}
C {nfet.sym} 520 800 0 0 {name=N30 l=40n nfin=1}
C {lab_pin.sym} 540 770 0 0 {name=l71 lab=nbias}
C {lab_pin.sym} 500 800 0 0 {name=l72 lab=nbias}
C {lab_pin.sym} 540 830 0 0 {name=l73 lab=vss}
C {lab_pin.sym} 540 800 0 0 {name=l74 lab=vss}
T {reference unit, one of two} 560 740 0 0 0.2 0.2 {}
C {capa.sym} 780 800 0 0 {name=C1 m=1 value="\{20f*cap_scale\}"}
C {lab_pin.sym} 780 770 0 0 {name=l75 lab=nbias}
C {lab_pin.sym} 780 830 0 0 {name=l76 lab=vss}
T {holds bias during steering} 810 760 0 0 0.2 0.2 {}
C {nfet.sym} 1040 800 0 0 {name=N20 l=40n nfin=2}
C {lab_pin.sym} 1060 770 0 0 {name=l77 lab=tail}
C {lab_pin.sym} 1020 800 0 0 {name=l78 lab=nbias}
C {lab_pin.sym} 1060 830 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 1060 800 0 0 {name=l80 lab=vss}
T {mirror unit, four give x4 and average their offsets} 1080 740 0 0 0.2 0.2 {}
C {nfet.sym} 1300 800 0 0 {name=N31 l=40n nfin=2}
C {lab_pin.sym} 1320 770 0 0 {name=l81 lab=tail}
C {lab_pin.sym} 1280 800 0 0 {name=l82 lab=nbias}
C {lab_pin.sym} 1320 830 0 0 {name=l83 lab=vss}
C {lab_pin.sym} 1320 800 0 0 {name=l84 lab=vss}
T {mirror unit, four give x4 and average their offsets} 1340 740 0 0 0.2 0.2 {}
C {nfet.sym} 1560 800 0 0 {name=N32 l=40n nfin=2}
C {lab_pin.sym} 1580 770 0 0 {name=l85 lab=tail}
C {lab_pin.sym} 1540 800 0 0 {name=l86 lab=nbias}
C {lab_pin.sym} 1580 830 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 1580 800 0 0 {name=l88 lab=vss}
T {mirror unit, four give x4 and average their offsets} 1600 740 0 0 0.2 0.2 {}
C {nfet.sym} 1820 800 0 0 {name=N33 l=40n nfin=2}
C {lab_pin.sym} 1840 770 0 0 {name=l89 lab=tail}
C {lab_pin.sym} 1800 800 0 0 {name=l90 lab=nbias}
C {lab_pin.sym} 1840 830 0 0 {name=l91 lab=vss}
C {lab_pin.sym} 1840 800 0 0 {name=l92 lab=vss}
T {mirror unit, four give x4 and average their offsets} 1860 740 0 0 0.2 0.2 {}
T {steering} 0 1000 0 0 0.2 0.2 {}
C {nfet.sym} 0 1200 0 0 {name=N21 l=20n nfin=4}
C {lab_pin.sym} 20 1170 0 0 {name=l93 lab=va}
C {lab_pin.sym} -20 1200 0 0 {name=l94 lab=en_a_p}
C {lab_pin.sym} 20 1230 0 0 {name=l95 lab=tail}
C {lab_pin.sym} 20 1200 0 0 {name=l96 lab=vss}
T {steer into a} 40 1140 0 0 0.2 0.2 {}
C {nfet.sym} 260 1200 0 0 {name=N22 l=20n nfin=4}
C {lab_pin.sym} 280 1170 0 0 {name=l97 lab=vb}
C {lab_pin.sym} 240 1200 0 0 {name=l98 lab=en_b_p}
C {lab_pin.sym} 280 1230 0 0 {name=l99 lab=tail}
C {lab_pin.sym} 280 1200 0 0 {name=l100 lab=vss}
T {steer into b} 300 1140 0 0 0.2 0.2 {}
C {nfet.sym} 520 1200 0 0 {name=N23 l=20n nfin=4}
C {lab_pin.sym} 540 1170 0 0 {name=l101 lab=vdd}
C {lab_pin.sym} 500 1200 0 0 {name=l102 lab=idle}
C {lab_pin.sym} 540 1230 0 0 {name=l103 lab=tail}
C {lab_pin.sym} 540 1200 0 0 {name=l104 lab=vss}
T {dump keeps tail near 0.35 V} 560 1140 0 0 0.2 0.2 {}
C {nfet.sym} 0 1400 0 0 {name=N24 l=20n nfin=1}
C {lab_pin.sym} 20 1370 0 0 {name=l105 lab=va}
C {lab_pin.sym} -20 1400 0 0 {name=l106 lab=en_a_p}
C {lab_pin.sym} 20 1430 0 0 {name=l107 lab=itrim_a}
C {lab_pin.sym} 20 1400 0 0 {name=l108 lab=vss}
T {trim current follows its slot} 40 1340 0 0 0.2 0.2 {}
C {nfet.sym} 260 1400 0 0 {name=N25 l=20n nfin=1}
C {lab_pin.sym} 280 1370 0 0 {name=l109 lab=vdd}
C {lab_pin.sym} 240 1400 0 0 {name=l110 lab=en_a_n}
C {lab_pin.sym} 280 1430 0 0 {name=l111 lab=itrim_a}
C {lab_pin.sym} 280 1400 0 0 {name=l112 lab=vss}
T {trim dump} 300 1340 0 0 0.2 0.2 {}
C {nfet.sym} 520 1400 0 0 {name=N26 l=20n nfin=1}
C {lab_pin.sym} 540 1370 0 0 {name=l113 lab=vb}
C {lab_pin.sym} 500 1400 0 0 {name=l114 lab=en_b_p}
C {lab_pin.sym} 540 1430 0 0 {name=l115 lab=itrim_b}
C {lab_pin.sym} 540 1400 0 0 {name=l116 lab=vss}
T {trim current follows its slot} 560 1340 0 0 0.2 0.2 {}
C {nfet.sym} 780 1400 0 0 {name=N27 l=20n nfin=1}
C {lab_pin.sym} 800 1370 0 0 {name=l117 lab=vdd}
C {lab_pin.sym} 760 1400 0 0 {name=l118 lab=en_b_n}
C {lab_pin.sym} 800 1430 0 0 {name=l119 lab=itrim_b}
C {lab_pin.sym} 800 1400 0 0 {name=l120 lab=vss}
T {trim dump} 820 1340 0 0 0.2 0.2 {}
T {integrating capacitors and reset} 0 1600 0 0 0.2 0.2 {}
C {capa.sym} 0 1800 0 0 {name=C2 m=1 value="\{50f*cap_scale\}"}
C {lab_pin.sym} 0 1770 0 0 {name=l121 lab=va}
C {lab_pin.sym} 0 1830 0 0 {name=l122 lab=vss}
T {integrator a} 30 1760 0 0 0.2 0.2 {}
C {capa.sym} 260 1800 0 0 {name=C3 m=1 value="\{50f*cap_scale\}"}
C {lab_pin.sym} 260 1770 0 0 {name=l123 lab=vb}
C {lab_pin.sym} 260 1830 0 0 {name=l124 lab=vss}
T {integrator b} 290 1760 0 0 0.2 0.2 {}
C {pfet.sym} 520 1800 0 0 {name=N28 l=20n nfin=8}
C {lab_pin.sym} 540 1770 0 0 {name=l125 lab=va}
C {lab_pin.sym} 500 1800 0 0 {name=l126 lab=reset_n}
C {lab_pin.sym} 540 1830 0 0 {name=l127 lab=vdd}
C {lab_pin.sym} 540 1800 0 0 {name=l128 lab=vdd}
T {recharges within a 420 ps reset} 560 1740 0 0 0.2 0.2 {}
C {pfet.sym} 780 1800 0 0 {name=N29 l=20n nfin=8}
C {lab_pin.sym} 800 1770 0 0 {name=l129 lab=vb}
C {lab_pin.sym} 760 1800 0 0 {name=l130 lab=reset_n}
C {lab_pin.sym} 800 1830 0 0 {name=l131 lab=vdd}
C {lab_pin.sym} 800 1800 0 0 {name=l132 lab=vdd}
T {recharges within a 420 ps reset} 820 1740 0 0 0.2 0.2 {}
C {wcap.sym} 0 2200 0 0 {name=Cw1}
C {lab_pin.sym} 0 2200 0 0 {name=l133 lab=en_a_n}
C {wcap.sym} 260 2200 0 0 {name=Cw2}
C {lab_pin.sym} 260 2200 0 0 {name=l134 lab=en_a_p}
C {wcap.sym} 520 2200 0 0 {name=Cw3}
C {lab_pin.sym} 520 2200 0 0 {name=l135 lab=en_b_n}
C {wcap.sym} 780 2200 0 0 {name=Cw4}
C {lab_pin.sym} 780 2200 0 0 {name=l136 lab=en_b_p}
C {wcap.sym} 1040 2200 0 0 {name=Cw5}
C {lab_pin.sym} 1040 2200 0 0 {name=l137 lab=idle_s8_1}
C {wcap.sym} 1300 2200 0 0 {name=Cw6}
C {lab_pin.sym} 1300 2200 0 0 {name=l138 lab=idle}
C {wcap.sym} 1560 2200 0 0 {name=Cw7}
C {lab_pin.sym} 1560 2200 0 0 {name=l139 lab=idle_s12_1}
C {wcap.sym} 1820 2200 0 0 {name=Cw8}
C {lab_pin.sym} 1820 2200 0 0 {name=l140 lab=reset_n}
C {wcap.sym} 2080 2200 0 0 {name=Cw9}
C {lab_pin.sym} 2080 2200 0 0 {name=l141 lab=nbias}
C {wcap.sym} 2340 2200 0 0 {name=Cw10}
C {lab_pin.sym} 2340 2200 0 0 {name=l142 lab=tail}
C {wcap.sym} 0 2280 0 0 {name=Cw11}
C {lab_pin.sym} 0 2280 0 0 {name=l143 lab=va}
C {wcap.sym} 260 2280 0 0 {name=Cw12}
C {lab_pin.sym} 260 2280 0 0 {name=l144 lab=vb}
