v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -600 0 0 {name=p1 lab=vring}
C {iopin.sym} -300 -560 0 0 {name=p2 lab=vss}
C {opin.sym} -300 -520 0 0 {name=p3 lab=p1}
C {opin.sym} -300 -480 0 0 {name=p4 lab=n1}
C {opin.sym} -300 -440 0 0 {name=p5 lab=p2}
C {opin.sym} -300 -400 0 0 {name=p6 lab=n2}
C {pfet.sym} 0 0 0 0 {name=N1 l=60n nfin=128}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=p1}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=n2}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vring}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vring}
T {main pull-up, 60n puts 5 GHz inside the DAC headroom at ss} 45 -10 0 0 0.2 0.2 {}
C {nfet.sym} 0 120 0 0 {name=N2 l=60n nfin=128}
C {lab_pin.sym} 20 90 0 0 {name=l5 lab=p1}
C {lab_pin.sym} -20 120 0 0 {name=l6 lab=n2}
C {lab_pin.sym} 20 150 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 20 120 0 0 {name=l8 lab=vss}
T {main pull-down, matched to pull-up} 45 110 0 0 0.2 0.2 {}
C {pfet.sym} 400 0 0 0 {name=N3 l=60n nfin=128}
C {lab_pin.sym} 420 -30 0 0 {name=l9 lab=n1}
C {lab_pin.sym} 380 0 0 0 {name=l10 lab=p2}
C {lab_pin.sym} 420 30 0 0 {name=l11 lab=vring}
C {lab_pin.sym} 420 0 0 0 {name=l12 lab=vring}
T {main pull-up, 60n puts 5 GHz inside the DAC headroom at ss} 445 -10 0 0 0.2 0.2 {}
C {nfet.sym} 400 120 0 0 {name=N4 l=60n nfin=128}
C {lab_pin.sym} 420 90 0 0 {name=l13 lab=n1}
C {lab_pin.sym} 380 120 0 0 {name=l14 lab=p2}
C {lab_pin.sym} 420 150 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 420 120 0 0 {name=l16 lab=vss}
T {main pull-down, matched to pull-up} 445 110 0 0 0.2 0.2 {}
C {pfet.sym} 800 0 0 0 {name=N5 l=60n nfin=128}
C {lab_pin.sym} 820 -30 0 0 {name=l17 lab=p2}
C {lab_pin.sym} 780 0 0 0 {name=l18 lab=p1}
C {lab_pin.sym} 820 30 0 0 {name=l19 lab=vring}
C {lab_pin.sym} 820 0 0 0 {name=l20 lab=vring}
T {main pull-up, 60n puts 5 GHz inside the DAC headroom at ss} 845 -10 0 0 0.2 0.2 {}
C {nfet.sym} 800 120 0 0 {name=N6 l=60n nfin=128}
C {lab_pin.sym} 820 90 0 0 {name=l21 lab=p2}
C {lab_pin.sym} 780 120 0 0 {name=l22 lab=p1}
C {lab_pin.sym} 820 150 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 820 120 0 0 {name=l24 lab=vss}
T {main pull-down, matched to pull-up} 845 110 0 0 0.2 0.2 {}
C {pfet.sym} 1200 0 0 0 {name=N7 l=60n nfin=128}
C {lab_pin.sym} 1220 -30 0 0 {name=l25 lab=n2}
C {lab_pin.sym} 1180 0 0 0 {name=l26 lab=n1}
C {lab_pin.sym} 1220 30 0 0 {name=l27 lab=vring}
C {lab_pin.sym} 1220 0 0 0 {name=l28 lab=vring}
T {main pull-up, 60n puts 5 GHz inside the DAC headroom at ss} 1245 -10 0 0 0.2 0.2 {}
C {nfet.sym} 1200 120 0 0 {name=N8 l=60n nfin=128}
C {lab_pin.sym} 1220 90 0 0 {name=l29 lab=n2}
C {lab_pin.sym} 1180 120 0 0 {name=l30 lab=n1}
C {lab_pin.sym} 1220 150 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 1220 120 0 0 {name=l32 lab=vss}
T {main pull-down, matched to pull-up} 1245 110 0 0 0.2 0.2 {}
C {pfet.sym} 0 300 0 0 {name=N9 l=60n nfin=96}
C {lab_pin.sym} 20 270 0 0 {name=l33 lab=n1}
C {lab_pin.sym} -20 300 0 0 {name=l34 lab=p1}
C {lab_pin.sym} 20 330 0 0 {name=l35 lab=vring}
C {lab_pin.sym} 20 300 0 0 {name=l36 lab=vring}
T {latch pull-up, 3/4 of main: at 1/2 a common-mode latch-up state is stable} 45 290 0 0 0.2 0.2 {}
C {nfet.sym} 0 420 0 0 {name=N10 l=60n nfin=96}
C {lab_pin.sym} 20 390 0 0 {name=l37 lab=n1}
C {lab_pin.sym} -20 420 0 0 {name=l38 lab=p1}
C {lab_pin.sym} 20 450 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 20 420 0 0 {name=l40 lab=vss}
T {latch pull-down, 3/4 of main} 45 410 0 0 0.2 0.2 {}
C {pfet.sym} 400 300 0 0 {name=N11 l=60n nfin=96}
C {lab_pin.sym} 420 270 0 0 {name=l41 lab=p1}
C {lab_pin.sym} 380 300 0 0 {name=l42 lab=n1}
C {lab_pin.sym} 420 330 0 0 {name=l43 lab=vring}
C {lab_pin.sym} 420 300 0 0 {name=l44 lab=vring}
T {latch pull-up, 3/4 of main: at 1/2 a common-mode latch-up state is stable} 445 290 0 0 0.2 0.2 {}
C {nfet.sym} 400 420 0 0 {name=N12 l=60n nfin=96}
C {lab_pin.sym} 420 390 0 0 {name=l45 lab=p1}
C {lab_pin.sym} 380 420 0 0 {name=l46 lab=n1}
C {lab_pin.sym} 420 450 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 420 420 0 0 {name=l48 lab=vss}
T {latch pull-down, 3/4 of main} 445 410 0 0 0.2 0.2 {}
C {pfet.sym} 800 300 0 0 {name=N13 l=60n nfin=96}
C {lab_pin.sym} 820 270 0 0 {name=l49 lab=n2}
C {lab_pin.sym} 780 300 0 0 {name=l50 lab=p2}
C {lab_pin.sym} 820 330 0 0 {name=l51 lab=vring}
C {lab_pin.sym} 820 300 0 0 {name=l52 lab=vring}
T {latch pull-up, 3/4 of main: at 1/2 a common-mode latch-up state is stable} 845 290 0 0 0.2 0.2 {}
C {nfet.sym} 800 420 0 0 {name=N14 l=60n nfin=96}
C {lab_pin.sym} 820 390 0 0 {name=l53 lab=n2}
C {lab_pin.sym} 780 420 0 0 {name=l54 lab=p2}
C {lab_pin.sym} 820 450 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 820 420 0 0 {name=l56 lab=vss}
T {latch pull-down, 3/4 of main} 845 410 0 0 0.2 0.2 {}
C {pfet.sym} 1200 300 0 0 {name=N15 l=60n nfin=96}
C {lab_pin.sym} 1220 270 0 0 {name=l57 lab=p2}
C {lab_pin.sym} 1180 300 0 0 {name=l58 lab=n2}
C {lab_pin.sym} 1220 330 0 0 {name=l59 lab=vring}
C {lab_pin.sym} 1220 300 0 0 {name=l60 lab=vring}
T {latch pull-up, 3/4 of main: at 1/2 a common-mode latch-up state is stable} 1245 290 0 0 0.2 0.2 {}
C {nfet.sym} 1200 420 0 0 {name=N16 l=60n nfin=96}
C {lab_pin.sym} 1220 390 0 0 {name=l61 lab=p2}
C {lab_pin.sym} 1180 420 0 0 {name=l62 lab=n2}
C {lab_pin.sym} 1220 450 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 1220 420 0 0 {name=l64 lab=vss}
T {latch pull-down, 3/4 of main} 1245 410 0 0 0.2 0.2 {}
C {wcap.sym} 0 600 0 0 {name=Cw1}
C {lab_pin.sym} 0 600 0 0 {name=l65 lab=p1}
C {wcap.sym} 200 600 0 0 {name=Cw2}
C {lab_pin.sym} 200 600 0 0 {name=l66 lab=n1}
C {wcap.sym} 400 600 0 0 {name=Cw3}
C {lab_pin.sym} 400 600 0 0 {name=l67 lab=p2}
C {wcap.sym} 600 600 0 0 {name=Cw4}
C {lab_pin.sym} 600 600 0 0 {name=l68 lab=n2}
