v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 -360 0 0 {name=p2 lab=vss}
C {iopin.sym} -300 -320 0 0 {name=p3 lab=osc}
C {iopin.sym} -300 -280 0 0 {name=p4 lab=oscb}
C {ipin.sym} -300 -240 0 0 {name=p5 lab=inj_p}
C {ipin.sym} -300 -200 0 0 {name=p6 lab=inj_n}
C {nfet.sym} 0 0 0 0 {name=N1 l=20n nfin=64}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=plate_a}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=inj_p}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=osc}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {low R keeps CCS in phase and the zero-offset lock point off the PDR minimum} 45 -10 0 0 0.2 0.2 {}
C {pfet.sym} 300 0 0 0 {name=N2 l=20n nfin=32}
C {lab_pin.sym} 320 -30 0 0 {name=l5 lab=plate_a}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=inj_n}
C {lab_pin.sym} 320 30 0 0 {name=l7 lab=osc}
C {lab_pin.sym} 320 0 0 0 {name=l8 lab=vdd}
T {helps at the top of the swing} 345 -10 0 0 0.2 0.2 {}
C {nfet.sym} 600 0 0 0 {name=N3 l=20n nfin=64}
C {lab_pin.sym} 620 -30 0 0 {name=l9 lab=plate_a}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=inj_n}
C {lab_pin.sym} 620 30 0 0 {name=l11 lab=oscb}
C {lab_pin.sym} 620 0 0 0 {name=l12 lab=vss}
T {low R keeps CCS in phase and the zero-offset lock point off the PDR minimum} 645 -10 0 0 0.2 0.2 {}
C {pfet.sym} 900 0 0 0 {name=N4 l=20n nfin=32}
C {lab_pin.sym} 920 -30 0 0 {name=l13 lab=plate_a}
C {lab_pin.sym} 880 0 0 0 {name=l14 lab=inj_p}
C {lab_pin.sym} 920 30 0 0 {name=l15 lab=oscb}
C {lab_pin.sym} 920 0 0 0 {name=l16 lab=vdd}
T {helps at the top of the swing} 945 -10 0 0 0.2 0.2 {}
C {nfet.sym} 0 200 0 0 {name=N5 l=20n nfin=64}
C {lab_pin.sym} 20 170 0 0 {name=l17 lab=plate_b}
C {lab_pin.sym} -20 200 0 0 {name=l18 lab=inj_n}
C {lab_pin.sym} 20 230 0 0 {name=l19 lab=osc}
C {lab_pin.sym} 20 200 0 0 {name=l20 lab=vss}
T {mirror of N1} 45 190 0 0 0.2 0.2 {}
C {pfet.sym} 300 200 0 0 {name=N6 l=20n nfin=32}
C {lab_pin.sym} 320 170 0 0 {name=l21 lab=plate_b}
C {lab_pin.sym} 280 200 0 0 {name=l22 lab=inj_p}
C {lab_pin.sym} 320 230 0 0 {name=l23 lab=osc}
C {lab_pin.sym} 320 200 0 0 {name=l24 lab=vdd}
T {mirror of N2} 345 190 0 0 0.2 0.2 {}
C {nfet.sym} 600 200 0 0 {name=N7 l=20n nfin=64}
C {lab_pin.sym} 620 170 0 0 {name=l25 lab=plate_b}
C {lab_pin.sym} 580 200 0 0 {name=l26 lab=inj_p}
C {lab_pin.sym} 620 230 0 0 {name=l27 lab=oscb}
C {lab_pin.sym} 620 200 0 0 {name=l28 lab=vss}
T {mirror of N3} 645 190 0 0 0.2 0.2 {}
C {pfet.sym} 900 200 0 0 {name=N8 l=20n nfin=32}
C {lab_pin.sym} 920 170 0 0 {name=l29 lab=plate_b}
C {lab_pin.sym} 880 200 0 0 {name=l30 lab=inj_n}
C {lab_pin.sym} 920 230 0 0 {name=l31 lab=oscb}
C {lab_pin.sym} 920 200 0 0 {name=l32 lab=vdd}
T {mirror of N4} 945 190 0 0 0.2 0.2 {}
C {capa.sym} 0 500 0 0 {name=C1 m=1 value="\{16f*cap_scale\}"}
C {lab_pin.sym} 0 470 0 0 {name=l33 lab=plate_a}
C {lab_pin.sym} 0 530 0 0 {name=l34 lab=plate_b}
T {CCS, sized with the switches for Ppp and the lock point at ss} 45 490 0 0 0.2 0.2 {}
C {wcap.sym} 0 650 0 0 {name=Cw1}
C {lab_pin.sym} 0 650 0 0 {name=l35 lab=plate_a}
C {wcap.sym} 150 650 0 0 {name=Cw2}
C {lab_pin.sym} 150 650 0 0 {name=l36 lab=plate_b}
