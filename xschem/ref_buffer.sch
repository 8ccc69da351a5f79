v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 -360 0 0 {name=p2 lab=vss}
C {ipin.sym} -300 -320 0 0 {name=p3 lab=ref_in}
C {ipin.sym} -300 -280 0 0 {name=p4 lab=inj_en}
C {opin.sym} -300 -240 0 0 {name=p5 lab=inj_p}
C {opin.sym} -300 -200 0 0 {name=p6 lab=inj_n}
C {pfet.sym} 0 0 0 0 {name=N1 l=20n nfin=2}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=ref_b}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ref_in}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {light load on the source} 45 -10 0 0 0.2 0.2 {}
C {nfet.sym} 300 0 0 0 {name=N2 l=20n nfin=2}
C {lab_pin.sym} 320 -30 0 0 {name=l5 lab=ref_b}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=ref_in}
C {lab_pin.sym} 320 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 320 0 0 0 {name=l8 lab=vss}
T {light load on the source} 345 -10 0 0 0.2 0.2 {}
C {pfet.sym} 600 0 0 0 {name=N3 l=20n nfin=6}
C {lab_pin.sym} 620 -30 0 0 {name=l9 lab=clk}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=ref_b}
C {lab_pin.sym} 620 30 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 620 0 0 0 {name=l12 lab=vdd}
T {clocks both TSPC flops} 645 -10 0 0 0.2 0.2 {}
C {nfet.sym} 900 0 0 0 {name=N4 l=20n nfin=6}
C {lab_pin.sym} 920 -30 0 0 {name=l13 lab=clk}
C {lab_pin.sym} 880 0 0 0 {name=l14 lab=ref_b}
C {lab_pin.sym} 920 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 920 0 0 0 {name=l16 lab=vss}
T {clocks both TSPC flops} 945 -10 0 0 0.2 0.2 {}
C {pfet.sym} 0 200 0 0 {name=N5 l=20n nfin=1}
C {lab_pin.sym} 20 170 0 0 {name=l17 lab=en_b}
C {lab_pin.sym} -20 200 0 0 {name=l18 lab=inj_en}
C {lab_pin.sym} 20 230 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 20 200 0 0 {name=l20 lab=vdd}
T {static control, minimum} 45 190 0 0 0.2 0.2 {}
C {nfet.sym} 300 200 0 0 {name=N6 l=20n nfin=1}
C {lab_pin.sym} 320 170 0 0 {name=l21 lab=en_b}
C {lab_pin.sym} 280 200 0 0 {name=l22 lab=inj_en}
C {lab_pin.sym} 320 230 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 320 200 0 0 {name=l24 lab=vss}
T {static control, minimum} 345 190 0 0 0.2 0.2 {}
C {pfet.sym} 600 200 0 0 {name=N7 l=20n nfin=1}
C {lab_pin.sym} 620 170 0 0 {name=l25 lab=en}
C {lab_pin.sym} 580 200 0 0 {name=l26 lab=en_b}
C {lab_pin.sym} 620 230 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 620 200 0 0 {name=l28 lab=vdd}
T {static control, minimum} 645 190 0 0 0.2 0.2 {}
C {nfet.sym} 900 200 0 0 {name=N8 l=20n nfin=1}
C {lab_pin.sym} 920 170 0 0 {name=l29 lab=en}
C {lab_pin.sym} 880 200 0 0 {name=l30 lab=en_b}
C {lab_pin.sym} 920 230 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 920 200 0 0 {name=l32 lab=vss}
T {static control, minimum} 945 190 0 0 0.2 0.2 {}
C {pfet.sym} 0 400 0 0 {name=N9 l=20n nfin=2}
C {lab_pin.sym} 20 370 0 0 {name=l33 lab=stack1}
C {lab_pin.sym} -20 400 0 0 {name=l34 lab=data}
C {lab_pin.sym} 20 430 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 20 400 0 0 {name=l36 lab=vdd}
T {TSPC input stack} 45 390 0 0 0.2 0.2 {}
C {pfet.sym} 300 400 0 0 {name=N10 l=20n nfin=2}
C {lab_pin.sym} 320 370 0 0 {name=l37 lab=first}
C {lab_pin.sym} 280 400 0 0 {name=l38 lab=clk}
C {lab_pin.sym} 320 430 0 0 {name=l39 lab=stack1}
C {lab_pin.sym} 320 400 0 0 {name=l40 lab=vdd}
T {TSPC input stack} 345 390 0 0 0.2 0.2 {}
C {nfet.sym} 600 400 0 0 {name=N11 l=20n nfin=1}
C {lab_pin.sym} 620 370 0 0 {name=l41 lab=first}
C {lab_pin.sym} 580 400 0 0 {name=l42 lab=data}
C {lab_pin.sym} 620 430 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 620 400 0 0 {name=l44 lab=vss}
T {TSPC input pull-down} 645 390 0 0 0.2 0.2 {}
C {pfet.sym} 900 400 0 0 {name=N12 l=20n nfin=1}
C {lab_pin.sym} 920 370 0 0 {name=l45 lab=second}
C {lab_pin.sym} 880 400 0 0 {name=l46 lab=clk}
C {lab_pin.sym} 920 430 0 0 {name=l47 lab=vdd}
C {lab_pin.sym} 920 400 0 0 {name=l48 lab=vdd}
T {precharge} 945 390 0 0 0.2 0.2 {}
C {nfet.sym} 0 600 0 0 {name=N13 l=20n nfin=2}
C {lab_pin.sym} 20 570 0 0 {name=l49 lab=second}
C {lab_pin.sym} -20 600 0 0 {name=l50 lab=first}
C {lab_pin.sym} 20 630 0 0 {name=l51 lab=stack2}
C {lab_pin.sym} 20 600 0 0 {name=l52 lab=vss}
T {evaluate stack} 45 590 0 0 0.2 0.2 {}
C {nfet.sym} 300 600 0 0 {name=N14 l=20n nfin=2}
C {lab_pin.sym} 320 570 0 0 {name=l53 lab=stack2}
C {lab_pin.sym} 280 600 0 0 {name=l54 lab=clk}
C {lab_pin.sym} 320 630 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 320 600 0 0 {name=l56 lab=vss}
T {evaluate stack} 345 590 0 0 0.2 0.2 {}
C {pfet.sym} 600 600 0 0 {name=N15 l=20n nfin=2}
C {lab_pin.sym} 620 570 0 0 {name=l57 lab=state}
C {lab_pin.sym} 580 600 0 0 {name=l58 lab=second}
C {lab_pin.sym} 620 630 0 0 {name=l59 lab=vdd}
C {lab_pin.sym} 620 600 0 0 {name=l60 lab=vdd}
T {output stage pull-up} 645 590 0 0 0.2 0.2 {}
C {nfet.sym} 900 600 0 0 {name=N16 l=20n nfin=2}
C {lab_pin.sym} 920 570 0 0 {name=l61 lab=state}
C {lab_pin.sym} 880 600 0 0 {name=l62 lab=clk}
C {lab_pin.sym} 920 630 0 0 {name=l63 lab=stack3}
C {lab_pin.sym} 920 600 0 0 {name=l64 lab=vss}
T {output stack} 945 590 0 0 0.2 0.2 {}
C {nfet.sym} 0 800 0 0 {name=N17 l=20n nfin=2}
C {lab_pin.sym} 20 770 0 0 {name=l65 lab=stack3}
C {lab_pin.sym} -20 800 0 0 {name=l66 lab=second}
C {lab_pin.sym} 20 830 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 20 800 0 0 {name=l68 lab=vss}
T {output stack} 45 790 0 0 0.2 0.2 {}
C {pfet.sym} 300 800 0 0 {name=N18 l=20n nfin=2}
C {lab_pin.sym} 320 770 0 0 {name=l69 lab=state_b}
C {lab_pin.sym} 280 800 0 0 {name=l70 lab=state}
C {lab_pin.sym} 320 830 0 0 {name=l71 lab=vdd}
C {lab_pin.sym} 320 800 0 0 {name=l72 lab=vdd}
T {restores state, drives mux} 345 790 0 0 0.2 0.2 {}
C {nfet.sym} 600 800 0 0 {name=N19 l=20n nfin=2}
C {lab_pin.sym} 620 770 0 0 {name=l73 lab=state_b}
C {lab_pin.sym} 580 800 0 0 {name=l74 lab=state}
C {lab_pin.sym} 620 830 0 0 {name=l75 lab=vss}
C {lab_pin.sym} 620 800 0 0 {name=l76 lab=vss}
T {restores state, drives mux} 645 790 0 0 0.2 0.2 {}
C {pfet.sym} 900 800 0 0 {name=N20 l=60n nfin=1}
C {lab_pin.sym} 920 770 0 0 {name=l77 lab=state}
C {lab_pin.sym} 880 800 0 0 {name=l78 lab=state_b}
C {lab_pin.sym} 920 830 0 0 {name=l79 lab=vdd}
C {lab_pin.sym} 920 800 0 0 {name=l80 lab=vdd}
T {weak keeper over 2 ns} 945 790 0 0 0.2 0.2 {}
C {nfet.sym} 0 1000 0 0 {name=N21 l=60n nfin=1}
C {lab_pin.sym} 20 970 0 0 {name=l81 lab=state}
C {lab_pin.sym} -20 1000 0 0 {name=l82 lab=state_b}
C {lab_pin.sym} 20 1030 0 0 {name=l83 lab=vss}
C {lab_pin.sym} 20 1000 0 0 {name=l84 lab=vss}
T {weak keeper over 2 ns} 45 990 0 0 0.2 0.2 {}
C {nfet.sym} 300 1000 0 0 {name=N22 l=20n nfin=1}
C {lab_pin.sym} 320 970 0 0 {name=l85 lab=data}
C {lab_pin.sym} 280 1000 0 0 {name=l86 lab=en}
C {lab_pin.sym} 320 1030 0 0 {name=l87 lab=state}
C {lab_pin.sym} 320 1000 0 0 {name=l88 lab=vss}
T {toggle path} 345 990 0 0 0.2 0.2 {}
C {pfet.sym} 600 1000 0 0 {name=N23 l=20n nfin=1}
C {lab_pin.sym} 620 970 0 0 {name=l89 lab=data}
C {lab_pin.sym} 580 1000 0 0 {name=l90 lab=en_b}
C {lab_pin.sym} 620 1030 0 0 {name=l91 lab=state}
C {lab_pin.sym} 620 1000 0 0 {name=l92 lab=vdd}
T {toggle path} 645 990 0 0 0.2 0.2 {}
C {nfet.sym} 900 1000 0 0 {name=N24 l=20n nfin=1}
C {lab_pin.sym} 920 970 0 0 {name=l93 lab=data}
C {lab_pin.sym} 880 1000 0 0 {name=l94 lab=en_b}
C {lab_pin.sym} 920 1030 0 0 {name=l95 lab=state_b}
C {lab_pin.sym} 920 1000 0 0 {name=l96 lab=vss}
T {hold path} 945 990 0 0 0.2 0.2 {}
C {pfet.sym} 0 1200 0 0 {name=N25 l=20n nfin=1}
C {lab_pin.sym} 20 1170 0 0 {name=l97 lab=data}
C {lab_pin.sym} -20 1200 0 0 {name=l98 lab=en}
C {lab_pin.sym} 20 1230 0 0 {name=l99 lab=state_b}
C {lab_pin.sym} 20 1200 0 0 {name=l100 lab=vdd}
T {hold path} 45 1190 0 0 0.2 0.2 {}
C {nfet.sym} 300 1200 0 0 {name=N26 l=20n nfin=2}
C {lab_pin.sym} 320 1170 0 0 {name=l101 lab=delayed}
C {lab_pin.sym} 280 1200 0 0 {name=l102 lab=vdd}
C {lab_pin.sym} 320 1230 0 0 {name=l103 lab=state}
C {lab_pin.sym} 320 1200 0 0 {name=l104 lab=vss}
T {matches one inverter delay} 345 1190 0 0 0.2 0.2 {}
C {pfet.sym} 600 1200 0 0 {name=N27 l=20n nfin=2}
C {lab_pin.sym} 620 1170 0 0 {name=l105 lab=delayed}
C {lab_pin.sym} 580 1200 0 0 {name=l106 lab=vss}
C {lab_pin.sym} 620 1230 0 0 {name=l107 lab=state}
C {lab_pin.sym} 620 1200 0 0 {name=l108 lab=vdd}
T {matches one inverter delay} 645 1190 0 0 0.2 0.2 {}
C {pfet.sym} 900 1200 0 0 {name=N28 l=20n nfin=7}
C {lab_pin.sym} 920 1170 0 0 {name=l109 lab=drive_p}
C {lab_pin.sym} 880 1200 0 0 {name=l110 lab=delayed}
C {lab_pin.sym} 920 1230 0 0 {name=l111 lab=vdd}
C {lab_pin.sym} 920 1200 0 0 {name=l112 lab=vdd}
T {taper, fanout four} 945 1190 0 0 0.2 0.2 {}
C {nfet.sym} 0 1400 0 0 {name=N29 l=20n nfin=7}
C {lab_pin.sym} 20 1370 0 0 {name=l113 lab=drive_p}
C {lab_pin.sym} -20 1400 0 0 {name=l114 lab=delayed}
C {lab_pin.sym} 20 1430 0 0 {name=l115 lab=vss}
C {lab_pin.sym} 20 1400 0 0 {name=l116 lab=vss}
T {taper, fanout four} 45 1390 0 0 0.2 0.2 {}
C {pfet.sym} 300 1400 0 0 {name=N30 l=20n nfin=7}
C {lab_pin.sym} 320 1370 0 0 {name=l117 lab=drive_n}
C {lab_pin.sym} 280 1400 0 0 {name=l118 lab=delayed_b}
C {lab_pin.sym} 320 1430 0 0 {name=l119 lab=vdd}
C {lab_pin.sym} 320 1400 0 0 {name=l120 lab=vdd}
T {taper, fanout four} 345 1390 0 0 0.2 0.2 {}
C {nfet.sym} 600 1400 0 0 {name=N31 l=20n nfin=7}
C {lab_pin.sym} 620 1370 0 0 {name=l121 lab=drive_n}
C {lab_pin.sym} 580 1400 0 0 {name=l122 lab=delayed_b}
C {lab_pin.sym} 620 1430 0 0 {name=l123 lab=vss}
C {lab_pin.sym} 620 1400 0 0 {name=l124 lab=vss}
T {taper, fanout four} 645 1390 0 0 0.2 0.2 {}
C {pfet.sym} 900 1400 0 0 {name=N32 l=20n nfin=28}
C {lab_pin.sym} 920 1370 0 0 {name=l125 lab=inj_p}
C {lab_pin.sym} 880 1400 0 0 {name=l126 lab=drive_p}
C {lab_pin.sym} 920 1430 0 0 {name=l127 lab=vdd}
C {lab_pin.sym} 920 1400 0 0 {name=l128 lab=vdd}
T {drives 84 switch fins} 945 1390 0 0 0.2 0.2 {}
C {nfet.sym} 0 1600 0 0 {name=N33 l=20n nfin=28}
C {lab_pin.sym} 20 1570 0 0 {name=l129 lab=inj_p}
C {lab_pin.sym} -20 1600 0 0 {name=l130 lab=drive_p}
C {lab_pin.sym} 20 1630 0 0 {name=l131 lab=vss}
C {lab_pin.sym} 20 1600 0 0 {name=l132 lab=vss}
T {drives 84 switch fins} 45 1590 0 0 0.2 0.2 {}
C {pfet.sym} 300 1600 0 0 {name=N34 l=20n nfin=28}
C {lab_pin.sym} 320 1570 0 0 {name=l133 lab=inj_n}
C {lab_pin.sym} 280 1600 0 0 {name=l134 lab=drive_n}
C {lab_pin.sym} 320 1630 0 0 {name=l135 lab=vdd}
C {lab_pin.sym} 320 1600 0 0 {name=l136 lab=vdd}
T {drives 84 switch fins} 345 1590 0 0 0.2 0.2 {}
C {nfet.sym} 600 1600 0 0 {name=N35 l=20n nfin=28}
C {lab_pin.sym} 620 1570 0 0 {name=l137 lab=inj_n}
C {lab_pin.sym} 580 1600 0 0 {name=l138 lab=drive_n}
C {lab_pin.sym} 620 1630 0 0 {name=l139 lab=vss}
C {lab_pin.sym} 620 1600 0 0 {name=l140 lab=vss}
T {drives 84 switch fins} 645 1590 0 0 0.2 0.2 {}
C {pfet.sym} 900 1600 0 0 {name=N36 l=20n nfin=7}
C {lab_pin.sym} 920 1570 0 0 {name=l141 lab=inj_n}
C {lab_pin.sym} 880 1600 0 0 {name=l142 lab=inj_p}
C {lab_pin.sym} 920 1630 0 0 {name=l143 lab=vdd}
C {lab_pin.sym} 920 1600 0 0 {name=l144 lab=vdd}
T {aligns the two crossings} 945 1590 0 0 0.2 0.2 {}
C {nfet.sym} 0 1800 0 0 {name=N37 l=20n nfin=7}
C {lab_pin.sym} 20 1770 0 0 {name=l145 lab=inj_n}
C {lab_pin.sym} -20 1800 0 0 {name=l146 lab=inj_p}
C {lab_pin.sym} 20 1830 0 0 {name=l147 lab=vss}
C {lab_pin.sym} 20 1800 0 0 {name=l148 lab=vss}
T {aligns the two crossings} 45 1790 0 0 0.2 0.2 {}
C {pfet.sym} 300 1800 0 0 {name=N38 l=20n nfin=7}
C {lab_pin.sym} 320 1770 0 0 {name=l149 lab=inj_p}
C {lab_pin.sym} 280 1800 0 0 {name=l150 lab=inj_n}
C {lab_pin.sym} 320 1830 0 0 {name=l151 lab=vdd}
C {lab_pin.sym} 320 1800 0 0 {name=l152 lab=vdd}
T {aligns the two crossings} 345 1790 0 0 0.2 0.2 {}
C {nfet.sym} 600 1800 0 0 {name=N39 l=20n nfin=7}
C {lab_pin.sym} 620 1770 0 0 {name=l153 lab=inj_p}
C {lab_pin.sym} 580 1800 0 0 {name=l154 lab=inj_n}
C {lab_pin.sym} 620 1830 0 0 {name=l155 lab=vss}
C {lab_pin.sym} 620 1800 0 0 {name=l156 lab=vss}
T {aligns the two crossings} 645 1790 0 0 0.2 0.2 {}
C {pfet.sym} 900 1800 0 0 {name=N40 l=20n nfin=1}
C {lab_pin.sym} 920 1770 0 0 {name=l157 lab=data_b}
C {lab_pin.sym} 880 1800 0 0 {name=l158 lab=data}
C {lab_pin.sym} 920 1830 0 0 {name=l159 lab=vdd}
C {lab_pin.sym} 920 1800 0 0 {name=l160 lab=vdd}
T {data of the twin flop} 945 1790 0 0 0.2 0.2 {}
C {nfet.sym} 0 2000 0 0 {name=N41 l=20n nfin=1}
C {lab_pin.sym} 20 1970 0 0 {name=l161 lab=data_b}
C {lab_pin.sym} -20 2000 0 0 {name=l162 lab=data}
C {lab_pin.sym} 20 2030 0 0 {name=l163 lab=vss}
C {lab_pin.sym} 20 2000 0 0 {name=l164 lab=vss}
T {data of the twin flop} 45 1990 0 0 0.2 0.2 {}
C {pfet.sym} 300 2000 0 0 {name=N42 l=20n nfin=2}
C {lab_pin.sym} 320 1970 0 0 {name=l165 lab=stack4}
C {lab_pin.sym} 280 2000 0 0 {name=l166 lab=data_b}
C {lab_pin.sym} 320 2030 0 0 {name=l167 lab=vdd}
C {lab_pin.sym} 320 2000 0 0 {name=l168 lab=vdd}
T {twin of N9} 345 1990 0 0 0.2 0.2 {}
C {pfet.sym} 600 2000 0 0 {name=N43 l=20n nfin=2}
C {lab_pin.sym} 620 1970 0 0 {name=l169 lab=first_b}
C {lab_pin.sym} 580 2000 0 0 {name=l170 lab=clk}
C {lab_pin.sym} 620 2030 0 0 {name=l171 lab=stack4}
C {lab_pin.sym} 620 2000 0 0 {name=l172 lab=vdd}
T {twin of N10} 645 1990 0 0 0.2 0.2 {}
C {nfet.sym} 900 2000 0 0 {name=N44 l=20n nfin=1}
C {lab_pin.sym} 920 1970 0 0 {name=l173 lab=first_b}
C {lab_pin.sym} 880 2000 0 0 {name=l174 lab=data_b}
C {lab_pin.sym} 920 2030 0 0 {name=l175 lab=vss}
C {lab_pin.sym} 920 2000 0 0 {name=l176 lab=vss}
T {twin of N11} 945 1990 0 0 0.2 0.2 {}
C {pfet.sym} 0 2200 0 0 {name=N45 l=20n nfin=1}
C {lab_pin.sym} 20 2170 0 0 {name=l177 lab=second_b}
C {lab_pin.sym} -20 2200 0 0 {name=l178 lab=clk}
C {lab_pin.sym} 20 2230 0 0 {name=l179 lab=vdd}
C {lab_pin.sym} 20 2200 0 0 {name=l180 lab=vdd}
T {twin of N12} 45 2190 0 0 0.2 0.2 {}
C {nfet.sym} 300 2200 0 0 {name=N46 l=20n nfin=2}
C {lab_pin.sym} 320 2170 0 0 {name=l181 lab=second_b}
C {lab_pin.sym} 280 2200 0 0 {name=l182 lab=first_b}
C {lab_pin.sym} 320 2230 0 0 {name=l183 lab=stack5}
C {lab_pin.sym} 320 2200 0 0 {name=l184 lab=vss}
T {twin of N13} 345 2190 0 0 0.2 0.2 {}
C {nfet.sym} 600 2200 0 0 {name=N47 l=20n nfin=2}
C {lab_pin.sym} 620 2170 0 0 {name=l185 lab=stack5}
C {lab_pin.sym} 580 2200 0 0 {name=l186 lab=clk}
C {lab_pin.sym} 620 2230 0 0 {name=l187 lab=vss}
C {lab_pin.sym} 620 2200 0 0 {name=l188 lab=vss}
T {twin of N14} 645 2190 0 0 0.2 0.2 {}
C {pfet.sym} 900 2200 0 0 {name=N48 l=20n nfin=2}
C {lab_pin.sym} 920 2170 0 0 {name=l189 lab=twin}
C {lab_pin.sym} 880 2200 0 0 {name=l190 lab=second_b}
C {lab_pin.sym} 920 2230 0 0 {name=l191 lab=vdd}
C {lab_pin.sym} 920 2200 0 0 {name=l192 lab=vdd}
T {twin of N15} 945 2190 0 0 0.2 0.2 {}
C {nfet.sym} 0 2400 0 0 {name=N49 l=20n nfin=2}
C {lab_pin.sym} 20 2370 0 0 {name=l193 lab=twin}
C {lab_pin.sym} -20 2400 0 0 {name=l194 lab=clk}
C {lab_pin.sym} 20 2430 0 0 {name=l195 lab=stack6}
C {lab_pin.sym} 20 2400 0 0 {name=l196 lab=vss}
T {twin of N16} 45 2390 0 0 0.2 0.2 {}
C {nfet.sym} 300 2400 0 0 {name=N50 l=20n nfin=2}
C {lab_pin.sym} 320 2370 0 0 {name=l197 lab=stack6}
C {lab_pin.sym} 280 2400 0 0 {name=l198 lab=second_b}
C {lab_pin.sym} 320 2430 0 0 {name=l199 lab=vss}
C {lab_pin.sym} 320 2400 0 0 {name=l200 lab=vss}
T {twin of N17} 345 2390 0 0 0.2 0.2 {}
C {pfet.sym} 600 2400 0 0 {name=N51 l=20n nfin=2}
C {lab_pin.sym} 620 2370 0 0 {name=l201 lab=twin_b}
C {lab_pin.sym} 580 2400 0 0 {name=l202 lab=twin}
C {lab_pin.sym} 620 2430 0 0 {name=l203 lab=vdd}
C {lab_pin.sym} 620 2400 0 0 {name=l204 lab=vdd}
T {twin of N18} 645 2390 0 0 0.2 0.2 {}
C {nfet.sym} 900 2400 0 0 {name=N52 l=20n nfin=2}
C {lab_pin.sym} 920 2370 0 0 {name=l205 lab=twin_b}
C {lab_pin.sym} 880 2400 0 0 {name=l206 lab=twin}
C {lab_pin.sym} 920 2430 0 0 {name=l207 lab=vss}
C {lab_pin.sym} 920 2400 0 0 {name=l208 lab=vss}
T {twin of N19} 945 2390 0 0 0.2 0.2 {}
C {pfet.sym} 0 2600 0 0 {name=N53 l=60n nfin=1}
C {lab_pin.sym} 20 2570 0 0 {name=l209 lab=twin}
C {lab_pin.sym} -20 2600 0 0 {name=l210 lab=twin_b}
C {lab_pin.sym} 20 2630 0 0 {name=l211 lab=vdd}
C {lab_pin.sym} 20 2600 0 0 {name=l212 lab=vdd}
T {weak keeper over 2 ns} 45 2590 0 0 0.2 0.2 {}
C {nfet.sym} 300 2600 0 0 {name=N54 l=60n nfin=1}
C {lab_pin.sym} 320 2570 0 0 {name=l213 lab=twin}
C {lab_pin.sym} 280 2600 0 0 {name=l214 lab=twin_b}
C {lab_pin.sym} 320 2630 0 0 {name=l215 lab=vss}
C {lab_pin.sym} 320 2600 0 0 {name=l216 lab=vss}
T {weak keeper over 2 ns} 345 2590 0 0 0.2 0.2 {}
C {nfet.sym} 600 2600 0 0 {name=N55 l=20n nfin=2}
C {lab_pin.sym} 620 2570 0 0 {name=l217 lab=delayed_b}
C {lab_pin.sym} 580 2600 0 0 {name=l218 lab=vdd}
C {lab_pin.sym} 620 2630 0 0 {name=l219 lab=twin}
C {lab_pin.sym} 620 2600 0 0 {name=l220 lab=vss}
T {twin of N26} 645 2590 0 0 0.2 0.2 {}
C {pfet.sym} 900 2600 0 0 {name=N56 l=20n nfin=2}
C {lab_pin.sym} 920 2570 0 0 {name=l221 lab=delayed_b}
C {lab_pin.sym} 880 2600 0 0 {name=l222 lab=vss}
C {lab_pin.sym} 920 2630 0 0 {name=l223 lab=twin}
C {lab_pin.sym} 920 2600 0 0 {name=l224 lab=vdd}
T {twin of N27} 945 2590 0 0 0.2 0.2 {}
C {nfet.sym} 0 2800 0 0 {name=N57 l=20n nfin=1}
C {lab_pin.sym} 20 2770 0 0 {name=l225 lab=twin_load}
C {lab_pin.sym} -20 2800 0 0 {name=l226 lab=vdd}
C {lab_pin.sym} 20 2830 0 0 {name=l227 lab=twin}
C {lab_pin.sym} 20 2800 0 0 {name=l228 lab=vss}
T {copies the mux load on state} 45 2790 0 0 0.2 0.2 {}
C {pfet.sym} 300 2800 0 0 {name=N58 l=20n nfin=1}
C {lab_pin.sym} 320 2770 0 0 {name=l229 lab=twin_load}
C {lab_pin.sym} 280 2800 0 0 {name=l230 lab=vss}
C {lab_pin.sym} 320 2830 0 0 {name=l231 lab=twin}
C {lab_pin.sym} 320 2800 0 0 {name=l232 lab=vdd}
T {copies the mux load on state} 345 2790 0 0 0.2 0.2 {}
C {pfet.sym} 600 2800 0 0 {name=N59 l=20n nfin=3}
C {lab_pin.sym} 620 2770 0 0 {name=l233 lab=vdd}
C {lab_pin.sym} 580 2800 0 0 {name=l234 lab=twin_load}
C {lab_pin.sym} 620 2830 0 0 {name=l235 lab=vdd}
C {lab_pin.sym} 620 2800 0 0 {name=l236 lab=vdd}
T {dummy gate, copies N9 and N40} 645 2790 0 0 0.2 0.2 {}
C {nfet.sym} 900 2800 0 0 {name=N60 l=20n nfin=2}
C {lab_pin.sym} 920 2770 0 0 {name=l237 lab=vss}
C {lab_pin.sym} 880 2800 0 0 {name=l238 lab=twin_load}
C {lab_pin.sym} 920 2830 0 0 {name=l239 lab=vss}
C {lab_pin.sym} 920 2800 0 0 {name=l240 lab=vss}
T {dummy gate, copies N11 and N41} 945 2790 0 0 0.2 0.2 {}
C {wcap.sym} 0 3450 0 0 {name=Cw1}
C {lab_pin.sym} 0 3450 0 0 {name=l249 lab=ref_b}
C {wcap.sym} 150 3450 0 0 {name=Cw2}
C {lab_pin.sym} 150 3450 0 0 {name=l250 lab=clk}
C {wcap.sym} 300 3450 0 0 {name=Cw3}
C {lab_pin.sym} 300 3450 0 0 {name=l251 lab=en_b}
C {wcap.sym} 450 3450 0 0 {name=Cw4}
C {lab_pin.sym} 450 3450 0 0 {name=l252 lab=en}
C {wcap.sym} 600 3450 0 0 {name=Cw5}
C {lab_pin.sym} 600 3450 0 0 {name=l253 lab=stack1}
C {wcap.sym} 750 3450 0 0 {name=Cw6}
C {lab_pin.sym} 750 3450 0 0 {name=l254 lab=first}
C {wcap.sym} 900 3450 0 0 {name=Cw7}
C {lab_pin.sym} 900 3450 0 0 {name=l255 lab=second}
C {wcap.sym} 1050 3450 0 0 {name=Cw8}
C {lab_pin.sym} 1050 3450 0 0 {name=l256 lab=stack2}
C {wcap.sym} 1200 3450 0 0 {name=Cw9}
C {lab_pin.sym} 1200 3450 0 0 {name=l257 lab=state}
C {wcap.sym} 1350 3450 0 0 {name=Cw10}
C {lab_pin.sym} 1350 3450 0 0 {name=l258 lab=stack3}
C {wcap.sym} 1500 3450 0 0 {name=Cw11}
C {lab_pin.sym} 1500 3450 0 0 {name=l259 lab=state_b}
C {wcap.sym} 1650 3450 0 0 {name=Cw12}
C {lab_pin.sym} 1650 3450 0 0 {name=l260 lab=data}
C {wcap.sym} 1800 3450 0 0 {name=Cw13}
C {lab_pin.sym} 1800 3450 0 0 {name=l261 lab=delayed}
C {wcap.sym} 1950 3450 0 0 {name=Cw14}
C {lab_pin.sym} 1950 3450 0 0 {name=l262 lab=drive_p}
C {wcap.sym} 2100 3450 0 0 {name=Cw15}
C {lab_pin.sym} 2100 3450 0 0 {name=l263 lab=drive_n}
C {wcap.sym} 2250 3450 0 0 {name=Cw16}
C {lab_pin.sym} 2250 3450 0 0 {name=l264 lab=inj_p}
C {wcap.sym} 2400 3450 0 0 {name=Cw17}
C {lab_pin.sym} 2400 3450 0 0 {name=l265 lab=inj_n}
C {wcap.sym} 2550 3450 0 0 {name=Cw18}
C {lab_pin.sym} 2550 3450 0 0 {name=l266 lab=data_b}
C {wcap.sym} 2700 3450 0 0 {name=Cw19}
C {lab_pin.sym} 2700 3450 0 0 {name=l267 lab=stack4}
C {wcap.sym} 2850 3450 0 0 {name=Cw20}
C {lab_pin.sym} 2850 3450 0 0 {name=l268 lab=first_b}
C {wcap.sym} 3000 3450 0 0 {name=Cw21}
C {lab_pin.sym} 3000 3450 0 0 {name=l269 lab=second_b}
C {wcap.sym} 3150 3450 0 0 {name=Cw22}
C {lab_pin.sym} 3150 3450 0 0 {name=l270 lab=stack5}
C {wcap.sym} 3300 3450 0 0 {name=Cw23}
C {lab_pin.sym} 3300 3450 0 0 {name=l271 lab=twin}
C {wcap.sym} 3450 3450 0 0 {name=Cw24}
C {lab_pin.sym} 3450 3450 0 0 {name=l272 lab=stack6}
C {wcap.sym} 3600 3450 0 0 {name=Cw25}
C {lab_pin.sym} 3600 3450 0 0 {name=l273 lab=twin_b}
C {wcap.sym} 3750 3450 0 0 {name=Cw26}
C {lab_pin.sym} 3750 3450 0 0 {name=l274 lab=delayed_b}
C {wcap.sym} 3900 3450 0 0 {name=Cw27}
C {lab_pin.sym} 3900 3450 0 0 {name=l275 lab=twin_load}
