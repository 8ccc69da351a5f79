v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -600 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 -560 0 0 {name=p2 lab=vss}
C {opin.sym} -300 -520 0 0 {name=p3 lab=vbias}
C {opin.sym} -300 -480 0 0 {name=p4 lab=drive}
T {Vgs(N1) across R1 through the follower; each device is four units, so a 10 mV offset on one moves the legs by a quarter} 0 -120 0 0 0.2 0.2 {}
C {nfet.sym} 0 0 0 0 {name=N1 l=60n nfin=3}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=drive}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=gate_n}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {Vgs reference unit, 2 uA a fin near its zero-TC point} 45 -10 0 0 0.2 0.2 {}
C {nfet.sym} 400 0 0 0 {name=N2 l=60n nfin=3}
C {lab_pin.sym} 420 -30 0 0 {name=l5 lab=drive}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=gate_n}
C {lab_pin.sym} 420 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 420 0 0 0 {name=l8 lab=vss}
T {Vgs reference unit, 2 uA a fin near its zero-TC point} 445 -10 0 0 0.2 0.2 {}
C {nfet.sym} 800 0 0 0 {name=N3 l=60n nfin=3}
C {lab_pin.sym} 820 -30 0 0 {name=l9 lab=drive}
C {lab_pin.sym} 780 0 0 0 {name=l10 lab=gate_n}
C {lab_pin.sym} 820 30 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 820 0 0 0 {name=l12 lab=vss}
T {Vgs reference unit, 2 uA a fin near its zero-TC point} 845 -10 0 0 0.2 0.2 {}
C {nfet.sym} 1200 0 0 0 {name=N4 l=60n nfin=3}
C {lab_pin.sym} 1220 -30 0 0 {name=l13 lab=drive}
C {lab_pin.sym} 1180 0 0 0 {name=l14 lab=gate_n}
C {lab_pin.sym} 1220 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 1220 0 0 0 {name=l16 lab=vss}
T {Vgs reference unit, 2 uA a fin near its zero-TC point} 1245 -10 0 0 0.2 0.2 {}
C {nfet.sym} 0 300 0 0 {name=N5 l=40n nfin=50}
C {lab_pin.sym} 20 270 0 0 {name=l17 lab=vbias}
C {lab_pin.sym} -20 300 0 0 {name=l18 lab=drive}
C {lab_pin.sym} 20 330 0 0 {name=l19 lab=gate_n}
C {lab_pin.sym} 20 300 0 0 {name=l20 lab=vss}
T {follower unit, as dense as the DAC follower at the top code} 45 290 0 0 0.2 0.2 {}
C {nfet.sym} 400 300 0 0 {name=N6 l=40n nfin=50}
C {lab_pin.sym} 420 270 0 0 {name=l21 lab=vbias}
C {lab_pin.sym} 380 300 0 0 {name=l22 lab=drive}
C {lab_pin.sym} 420 330 0 0 {name=l23 lab=gate_n}
C {lab_pin.sym} 420 300 0 0 {name=l24 lab=vss}
T {follower unit, as dense as the DAC follower at the top code} 445 290 0 0 0.2 0.2 {}
C {nfet.sym} 800 300 0 0 {name=N7 l=40n nfin=50}
C {lab_pin.sym} 820 270 0 0 {name=l25 lab=vbias}
C {lab_pin.sym} 780 300 0 0 {name=l26 lab=drive}
C {lab_pin.sym} 820 330 0 0 {name=l27 lab=gate_n}
C {lab_pin.sym} 820 300 0 0 {name=l28 lab=vss}
T {follower unit, as dense as the DAC follower at the top code} 845 290 0 0 0.2 0.2 {}
C {nfet.sym} 1200 300 0 0 {name=N8 l=40n nfin=50}
C {lab_pin.sym} 1220 270 0 0 {name=l29 lab=vbias}
C {lab_pin.sym} 1180 300 0 0 {name=l30 lab=drive}
C {lab_pin.sym} 1220 330 0 0 {name=l31 lab=gate_n}
C {lab_pin.sym} 1220 300 0 0 {name=l32 lab=vss}
T {follower unit, as dense as the DAC follower at the top code} 1245 290 0 0 0.2 0.2 {}
C {res.sym} 1700 0 0 0 {name=R1 value="\{13.75k*res_scale\}" m=1}
C {lab_pin.sym} 1700 -30 0 0 {name=l33 lab=gate_n}
C {lab_pin.sym} 1700 30 0 0 {name=l34 lab=vss}
T {current = Vgs(N1)/R1, about 24 uA} 1725 -10 0 0 0.2 0.2 {}
C {pfet.sym} 0 600 0 0 {name=N9 l=40n nfin=5}
C {lab_pin.sym} 20 570 0 0 {name=l35 lab=drive}
C {lab_pin.sym} -20 600 0 0 {name=l36 lab=vbias}
C {lab_pin.sym} 20 630 0 0 {name=l37 lab=vdd}
C {lab_pin.sym} 20 600 0 0 {name=l38 lab=vdd}
T {mirror unit into N1} 45 590 0 0 0.2 0.2 {}
C {pfet.sym} 400 600 0 0 {name=N10 l=40n nfin=5}
C {lab_pin.sym} 420 570 0 0 {name=l39 lab=drive}
C {lab_pin.sym} 380 600 0 0 {name=l40 lab=vbias}
C {lab_pin.sym} 420 630 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} 420 600 0 0 {name=l42 lab=vdd}
T {mirror unit into N1} 445 590 0 0 0.2 0.2 {}
C {pfet.sym} 800 600 0 0 {name=N11 l=40n nfin=5}
C {lab_pin.sym} 820 570 0 0 {name=l43 lab=drive}
C {lab_pin.sym} 780 600 0 0 {name=l44 lab=vbias}
C {lab_pin.sym} 820 630 0 0 {name=l45 lab=vdd}
C {lab_pin.sym} 820 600 0 0 {name=l46 lab=vdd}
T {mirror unit into N1} 845 590 0 0 0.2 0.2 {}
C {pfet.sym} 1200 600 0 0 {name=N12 l=40n nfin=5}
C {lab_pin.sym} 1220 570 0 0 {name=l47 lab=drive}
C {lab_pin.sym} 1180 600 0 0 {name=l48 lab=vbias}
C {lab_pin.sym} 1220 630 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} 1220 600 0 0 {name=l50 lab=vdd}
T {mirror unit into N1} 1245 590 0 0 0.2 0.2 {}
C {pfet.sym} 0 900 0 0 {name=N13 l=40n nfin=5}
C {lab_pin.sym} 20 870 0 0 {name=l51 lab=vbias}
C {lab_pin.sym} -20 900 0 0 {name=l52 lab=vbias}
C {lab_pin.sym} 20 930 0 0 {name=l53 lab=vdd}
C {lab_pin.sym} 20 900 0 0 {name=l54 lab=vdd}
T {diode unit, pairs with the mirror units} 45 890 0 0 0.2 0.2 {}
C {pfet.sym} 400 900 0 0 {name=N14 l=40n nfin=5}
C {lab_pin.sym} 420 870 0 0 {name=l55 lab=vbias}
C {lab_pin.sym} 380 900 0 0 {name=l56 lab=vbias}
C {lab_pin.sym} 420 930 0 0 {name=l57 lab=vdd}
C {lab_pin.sym} 420 900 0 0 {name=l58 lab=vdd}
T {diode unit, pairs with the mirror units} 445 890 0 0 0.2 0.2 {}
C {pfet.sym} 800 900 0 0 {name=N15 l=40n nfin=5}
C {lab_pin.sym} 820 870 0 0 {name=l59 lab=vbias}
C {lab_pin.sym} 780 900 0 0 {name=l60 lab=vbias}
C {lab_pin.sym} 820 930 0 0 {name=l61 lab=vdd}
C {lab_pin.sym} 820 900 0 0 {name=l62 lab=vdd}
T {diode unit, pairs with the mirror units} 845 890 0 0 0.2 0.2 {}
C {pfet.sym} 1200 900 0 0 {name=N16 l=40n nfin=5}
C {lab_pin.sym} 1220 870 0 0 {name=l63 lab=vbias}
C {lab_pin.sym} 1180 900 0 0 {name=l64 lab=vbias}
C {lab_pin.sym} 1220 930 0 0 {name=l65 lab=vdd}
C {lab_pin.sym} 1220 900 0 0 {name=l66 lab=vdd}
T {diode unit, pairs with the mirror units} 1245 890 0 0 0.2 0.2 {}
C {capa.sym} 1700 900 0 0 {name=C1 value="\{0.5p*cap_scale\}" m=1}
C {lab_pin.sym} 1700 870 0 0 {name=l67 lab=vbias}
C {lab_pin.sym} 1700 930 0 0 {name=l68 lab=vss}
T {keeps the bias loop stable} 1725 890 0 0 0.2 0.2 {}
C {pfet.sym} 0 1200 0 0 {name=N17 l=40n nfin=6}
C {lab_pin.sym} 20 1170 0 0 {name=l69 lab=sense}
C {lab_pin.sym} -20 1200 0 0 {name=l70 lab=vbias}
C {lab_pin.sym} 20 1230 0 0 {name=l71 lab=vdd}
C {lab_pin.sym} 20 1200 0 0 {name=l72 lab=vdd}
T {start-up sense, copy of the bias} 45 1190 0 0 0.2 0.2 {}
C {res.sym} 400 1200 0 0 {name=R2 value="\{4meg*res_scale\}" m=1}
C {lab_pin.sym} 400 1170 0 0 {name=l73 lab=sense}
C {lab_pin.sym} 400 1230 0 0 {name=l74 lab=vss}
T {holds sense low while no current flows} 425 1190 0 0 0.2 0.2 {}
C {pfet.sym} 800 1200 0 0 {name=N18 l=40n nfin=1}
C {lab_pin.sym} 820 1170 0 0 {name=l75 lab=drive}
C {lab_pin.sym} 780 1200 0 0 {name=l76 lab=sense}
C {lab_pin.sym} 820 1230 0 0 {name=l77 lab=vdd}
C {lab_pin.sym} 820 1200 0 0 {name=l78 lab=vdd}
T {lifts drive from the zero-current state, off once sense is high} 845 1190 0 0 0.2 0.2 {}
C {wcap.sym} 0 2000 0 0 {name=Cw1}
C {lab_pin.sym} 0 2000 0 0 {name=l79 lab=gate_n}
C {wcap.sym} 150 2000 0 0 {name=Cw2}
C {lab_pin.sym} 150 2000 0 0 {name=l80 lab=drive}
C {wcap.sym} 300 2000 0 0 {name=Cw3}
C {lab_pin.sym} 300 2000 0 0 {name=l81 lab=vbias}
C {wcap.sym} 450 2000 0 0 {name=Cw4}
C {lab_pin.sym} 450 2000 0 0 {name=l82 lab=sense}
