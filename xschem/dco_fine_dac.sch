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
C {opin.sym} -300 -440 0 0 {name=p5 lab=vring}
C {nfet.sym} 0 0 0 0 {name=N1 l=40n nfin=1600}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=mirror}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=drive}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=legs}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {follower like the bias N2, so legs tracks Vgs(N1) of the bias; 2x its fins for the same temperature slope} 45 -10 0 0 0.2 0.2 {}
C {pfet.sym} 400 0 0 0 {name=N2 l=40n nfin=32}
C {lab_pin.sym} 420 -30 0 0 {name=l5 lab=mirror}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=mirror}
C {lab_pin.sym} 420 30 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} 420 0 0 0 {name=l8 lab=vdd}
T {mirror input, wide for headroom at ss -40 C} 445 -10 0 0 0.2 0.2 {}
C {pfet.sym} 800 0 0 0 {name=N3 l=40n nfin=82}
C {lab_pin.sym} 820 -30 0 0 {name=l9 lab=vring}
C {lab_pin.sym} 780 0 0 0 {name=l10 lab=mirror}
C {lab_pin.sym} 820 30 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 820 0 0 0 {name=l12 lab=vdd}
T {output, 2.56x, scaled with the band unit} 845 -10 0 0 0.2 0.2 {}
C {res.sym} 1200 0 0 0 {name=R0 value="\{28.5k*res_scale\}" m=1}
C {lab_pin.sym} 1200 -30 0 0 {name=l13 lab=legs}
C {lab_pin.sym} 1200 30 0 0 {name=l14 lab=vss}
T {standing current, keeps legs within a few % over the code} 1225 -10 0 0 0.2 0.2 {}
C {res.sym} 0 300 0 0 {name=R1 value="\{7.3meg*res_scale\}" m=1}
C {lab_pin.sym} 0 270 0 0 {name=l15 lab=legs}
C {lab_pin.sym} 0 330 0 0 {name=l16 lab=leg0}
C {nfet.sym} 0 500 0 0 {name=N4 l=20n nfin=1}
C {lab_pin.sym} 20 470 0 0 {name=l17 lab=leg0}
C {lab_pin.sym} -20 500 0 0 {name=l18 lab=fine[0]}
C {lab_pin.sym} 20 530 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 20 500 0 0 {name=l20 lab=vss}
T {switch, Ron well below its leg} 45 490 0 0 0.2 0.2 {}
C {res.sym} 400 300 0 0 {name=R2 value="\{3.65meg*res_scale\}" m=1}
C {lab_pin.sym} 400 270 0 0 {name=l21 lab=legs}
C {lab_pin.sym} 400 330 0 0 {name=l22 lab=leg1}
C {nfet.sym} 400 500 0 0 {name=N5 l=20n nfin=1}
C {lab_pin.sym} 420 470 0 0 {name=l23 lab=leg1}
C {lab_pin.sym} 380 500 0 0 {name=l24 lab=fine[1]}
C {lab_pin.sym} 420 530 0 0 {name=l25 lab=vss}
C {lab_pin.sym} 420 500 0 0 {name=l26 lab=vss}
T {switch, Ron well below its leg} 445 490 0 0 0.2 0.2 {}
C {res.sym} 800 300 0 0 {name=R3 value="\{1.82meg*res_scale\}" m=1}
C {lab_pin.sym} 800 270 0 0 {name=l27 lab=legs}
C {lab_pin.sym} 800 330 0 0 {name=l28 lab=leg2}
C {nfet.sym} 800 500 0 0 {name=N6 l=20n nfin=1}
C {lab_pin.sym} 820 470 0 0 {name=l29 lab=leg2}
C {lab_pin.sym} 780 500 0 0 {name=l30 lab=fine[2]}
C {lab_pin.sym} 820 530 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 820 500 0 0 {name=l32 lab=vss}
T {switch, Ron well below its leg} 845 490 0 0 0.2 0.2 {}
C {res.sym} 1200 300 0 0 {name=R4 value="\{912k*res_scale\}" m=1}
C {lab_pin.sym} 1200 270 0 0 {name=l33 lab=legs}
C {lab_pin.sym} 1200 330 0 0 {name=l34 lab=leg3}
C {nfet.sym} 1200 500 0 0 {name=N7 l=20n nfin=1}
C {lab_pin.sym} 1220 470 0 0 {name=l35 lab=leg3}
C {lab_pin.sym} 1180 500 0 0 {name=l36 lab=fine[3]}
C {lab_pin.sym} 1220 530 0 0 {name=l37 lab=vss}
C {lab_pin.sym} 1220 500 0 0 {name=l38 lab=vss}
T {switch, Ron in the same ratio to its leg as bit 3} 1245 490 0 0 0.2 0.2 {}
C {res.sym} 1600 300 0 0 {name=R5 value="\{456k*res_scale\}" m=1}
C {lab_pin.sym} 1600 270 0 0 {name=l39 lab=legs}
C {lab_pin.sym} 1600 330 0 0 {name=l40 lab=leg4}
C {nfet.sym} 1600 500 0 0 {name=N8 l=20n nfin=2}
C {lab_pin.sym} 1620 470 0 0 {name=l41 lab=leg4}
C {lab_pin.sym} 1580 500 0 0 {name=l42 lab=fine[4]}
C {lab_pin.sym} 1620 530 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 1620 500 0 0 {name=l44 lab=vss}
T {switch, Ron in the same ratio to its leg as bit 3} 1645 490 0 0 0.2 0.2 {}
C {res.sym} 2000 300 0 0 {name=R6 value="\{228k*res_scale\}" m=1}
C {lab_pin.sym} 2000 270 0 0 {name=l45 lab=legs}
C {lab_pin.sym} 2000 330 0 0 {name=l46 lab=leg5}
C {nfet.sym} 2000 500 0 0 {name=N9 l=20n nfin=4}
C {lab_pin.sym} 2020 470 0 0 {name=l47 lab=leg5}
C {lab_pin.sym} 1980 500 0 0 {name=l48 lab=fine[5]}
C {lab_pin.sym} 2020 530 0 0 {name=l49 lab=vss}
C {lab_pin.sym} 2020 500 0 0 {name=l50 lab=vss}
T {switch, Ron in the same ratio to its leg as bit 3} 2045 490 0 0 0.2 0.2 {}
C {res.sym} 2400 300 0 0 {name=R7 value="\{114k*res_scale\}" m=1}
C {lab_pin.sym} 2400 270 0 0 {name=l51 lab=legs}
C {lab_pin.sym} 2400 330 0 0 {name=l52 lab=leg6}
C {nfet.sym} 2400 500 0 0 {name=N10 l=20n nfin=8}
C {lab_pin.sym} 2420 470 0 0 {name=l53 lab=leg6}
C {lab_pin.sym} 2380 500 0 0 {name=l54 lab=fine[6]}
C {lab_pin.sym} 2420 530 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 2420 500 0 0 {name=l56 lab=vss}
T {switch, Ron in the same ratio to its leg as bit 3} 2445 490 0 0 0.2 0.2 {}
C {res.sym} 2800 300 0 0 {name=R8 value="\{57k*res_scale\}" m=1}
C {lab_pin.sym} 2800 270 0 0 {name=l57 lab=legs}
C {lab_pin.sym} 2800 330 0 0 {name=l58 lab=leg7}
C {nfet.sym} 2800 500 0 0 {name=N11 l=20n nfin=16}
C {lab_pin.sym} 2820 470 0 0 {name=l59 lab=leg7}
C {lab_pin.sym} 2780 500 0 0 {name=l60 lab=fine[7]}
C {lab_pin.sym} 2820 530 0 0 {name=l61 lab=vss}
C {lab_pin.sym} 2820 500 0 0 {name=l62 lab=vss}
T {switch, Ron in the same ratio to its leg as bit 3} 2845 490 0 0 0.2 0.2 {}
C {wcap.sym} 0 900 0 0 {name=Cw1}
C {lab_pin.sym} 0 900 0 0 {name=l63 lab=mirror}
C {wcap.sym} 150 900 0 0 {name=Cw2}
C {lab_pin.sym} 150 900 0 0 {name=l64 lab=legs}
C {wcap.sym} 300 900 0 0 {name=Cw3}
C {lab_pin.sym} 300 900 0 0 {name=l65 lab=leg0}
C {wcap.sym} 450 900 0 0 {name=Cw4}
C {lab_pin.sym} 450 900 0 0 {name=l66 lab=leg1}
C {wcap.sym} 600 900 0 0 {name=Cw5}
C {lab_pin.sym} 600 900 0 0 {name=l67 lab=leg2}
C {wcap.sym} 750 900 0 0 {name=Cw6}
C {lab_pin.sym} 750 900 0 0 {name=l68 lab=leg3}
C {wcap.sym} 900 900 0 0 {name=Cw7}
C {lab_pin.sym} 900 900 0 0 {name=l69 lab=leg4}
C {wcap.sym} 1050 900 0 0 {name=Cw8}
C {lab_pin.sym} 1050 900 0 0 {name=l70 lab=leg5}
C {wcap.sym} 1200 900 0 0 {name=Cw9}
C {lab_pin.sym} 1200 900 0 0 {name=l71 lab=leg6}
C {wcap.sym} 1350 900 0 0 {name=Cw10}
C {lab_pin.sym} 1350 900 0 0 {name=l72 lab=leg7}
