v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -600 0 0 {name=p1 lab=vss}
C {ipin.sym} -300 -560 0 0 {name=p2 lab=band[4:0]}
C {iopin.sym} -300 -520 0 0 {name=p3 lab=legs}
C {res.sym} 0 0 0 0 {name=R1 value="\{5.735k*res_scale\}" m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=legs}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=vss}
T {base current, 9.8 band units, puts band 0 below 3.2 GHz at ff} 25 -10 0 0 0.2 0.2 {}
C {res.sym} 400 0 0 0 {name=R2 value="\{56.2k*res_scale\}" m=1}
C {lab_pin.sym} 400 -30 0 0 {name=l3 lab=legs}
C {lab_pin.sym} 400 30 0 0 {name=l4 lab=leg0}
T {band bit 0, 1 band units} 425 -10 0 0 0.2 0.2 {}
C {nfet.sym} 400 300 0 0 {name=N1 l=20n nfin=2}
C {lab_pin.sym} 420 270 0 0 {name=l5 lab=leg0}
C {lab_pin.sym} 380 300 0 0 {name=l6 lab=band[0]}
C {lab_pin.sym} 420 330 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 420 300 0 0 {name=l8 lab=vss}
T {switch, two fins a unit: Ron about 5% of every leg} 445 290 0 0 0.2 0.2 {}
C {res.sym} 800 0 0 0 {name=R3 value="\{28.1k*res_scale\}" m=1}
C {lab_pin.sym} 800 -30 0 0 {name=l9 lab=legs}
C {lab_pin.sym} 800 30 0 0 {name=l10 lab=leg1}
T {band bit 1, 2 band units} 825 -10 0 0 0.2 0.2 {}
C {nfet.sym} 800 300 0 0 {name=N2 l=20n nfin=4}
C {lab_pin.sym} 820 270 0 0 {name=l11 lab=leg1}
C {lab_pin.sym} 780 300 0 0 {name=l12 lab=band[1]}
C {lab_pin.sym} 820 330 0 0 {name=l13 lab=vss}
C {lab_pin.sym} 820 300 0 0 {name=l14 lab=vss}
T {switch, two fins a unit: Ron about 5% of every leg} 845 290 0 0 0.2 0.2 {}
C {res.sym} 1200 0 0 0 {name=R4 value="\{14.05k*res_scale\}" m=1}
C {lab_pin.sym} 1200 -30 0 0 {name=l15 lab=legs}
C {lab_pin.sym} 1200 30 0 0 {name=l16 lab=leg2}
T {band bit 2, 4 band units} 1225 -10 0 0 0.2 0.2 {}
C {nfet.sym} 1200 300 0 0 {name=N3 l=20n nfin=8}
C {lab_pin.sym} 1220 270 0 0 {name=l17 lab=leg2}
C {lab_pin.sym} 1180 300 0 0 {name=l18 lab=band[2]}
C {lab_pin.sym} 1220 330 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 1220 300 0 0 {name=l20 lab=vss}
T {switch, two fins a unit: Ron about 5% of every leg} 1245 290 0 0 0.2 0.2 {}
C {res.sym} 1600 0 0 0 {name=R5 value="\{7.025k*res_scale\}" m=1}
C {lab_pin.sym} 1600 -30 0 0 {name=l21 lab=legs}
C {lab_pin.sym} 1600 30 0 0 {name=l22 lab=leg3}
T {band bit 3, 8 band units} 1625 -10 0 0 0.2 0.2 {}
C {nfet.sym} 1600 300 0 0 {name=N4 l=20n nfin=16}
C {lab_pin.sym} 1620 270 0 0 {name=l23 lab=leg3}
C {lab_pin.sym} 1580 300 0 0 {name=l24 lab=band[3]}
C {lab_pin.sym} 1620 330 0 0 {name=l25 lab=vss}
C {lab_pin.sym} 1620 300 0 0 {name=l26 lab=vss}
T {switch, two fins a unit: Ron about 5% of every leg} 1645 290 0 0 0.2 0.2 {}
C {res.sym} 2000 0 0 0 {name=R6 value="\{3.5125k*res_scale\}" m=1}
C {lab_pin.sym} 2000 -30 0 0 {name=l27 lab=legs}
C {lab_pin.sym} 2000 30 0 0 {name=l28 lab=leg4}
T {band bit 4, 16 band units} 2025 -10 0 0 0.2 0.2 {}
C {nfet.sym} 2000 300 0 0 {name=N5 l=20n nfin=32}
C {lab_pin.sym} 2020 270 0 0 {name=l29 lab=leg4}
C {lab_pin.sym} 1980 300 0 0 {name=l30 lab=band[4]}
C {lab_pin.sym} 2020 330 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 2020 300 0 0 {name=l32 lab=vss}
T {switch, two fins a unit: Ron about 5% of every leg} 2045 290 0 0 0.2 0.2 {}
C {wcap.sym} 0 2000 0 0 {name=Cw1}
C {lab_pin.sym} 0 2000 0 0 {name=l33 lab=leg0}
C {wcap.sym} 150 2000 0 0 {name=Cw2}
C {lab_pin.sym} 150 2000 0 0 {name=l34 lab=leg1}
C {wcap.sym} 300 2000 0 0 {name=Cw3}
C {lab_pin.sym} 300 2000 0 0 {name=l35 lab=leg2}
C {wcap.sym} 450 2000 0 0 {name=Cw4}
C {lab_pin.sym} 450 2000 0 0 {name=l36 lab=leg3}
C {wcap.sym} 600 2000 0 0 {name=Cw5}
C {lab_pin.sym} 600 2000 0 0 {name=l37 lab=leg4}
