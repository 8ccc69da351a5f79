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
C {nfet.sym} 0 0 0 0 {name=N1 l=60n nfin=12}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=drive}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=gate_n}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {Vgs reference, dense enough to sit near its zero-TC point} 45 -10 0 0 0.2 0.2 {}
C {nfet.sym} 400 0 0 0 {name=N2 l=40n nfin=800}
C {lab_pin.sym} 420 -30 0 0 {name=l5 lab=vbias}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=drive}
C {lab_pin.sym} 420 30 0 0 {name=l7 lab=gate_n}
C {lab_pin.sym} 420 0 0 0 {name=l8 lab=vss}
T {follower, puts Vgs(N1) across R1} 445 -10 0 0 0.2 0.2 {}
C {res.sym} 800 0 0 0 {name=R1 value="\{13.75k*res_scale\}" m=1}
C {lab_pin.sym} 800 -30 0 0 {name=l9 lab=gate_n}
C {lab_pin.sym} 800 30 0 0 {name=l10 lab=vss}
T {current = Vgs(N1)/R1, about 24 uA} 825 -10 0 0 0.2 0.2 {}
C {pfet.sym} 0 300 0 0 {name=N3 l=40n nfin=20}
C {lab_pin.sym} 20 270 0 0 {name=l11 lab=drive}
C {lab_pin.sym} -20 300 0 0 {name=l12 lab=vbias}
C {lab_pin.sym} 20 330 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 20 300 0 0 {name=l14 lab=vdd}
T {mirror into N1, same as the diode} 45 290 0 0 0.2 0.2 {}
C {pfet.sym} 400 300 0 0 {name=N4 l=40n nfin=20}
C {lab_pin.sym} 420 270 0 0 {name=l15 lab=vbias}
C {lab_pin.sym} 380 300 0 0 {name=l16 lab=vbias}
C {lab_pin.sym} 420 330 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 420 300 0 0 {name=l18 lab=vdd}
T {output diode, DAC cells copy it; 24 uA keeps 1/gm low, so a kick decays in about 1.5 ns} 445 290 0 0 0.2 0.2 {}
C {capa.sym} 800 300 0 0 {name=C1 value="\{0.5p*cap_scale\}" m=1}
C {lab_pin.sym} 800 270 0 0 {name=l19 lab=vbias}
C {lab_pin.sym} 800 330 0 0 {name=l20 lab=vss}
T {filters the diode noise above about 100 MHz} 825 290 0 0 0.2 0.2 {}
C {pfet.sym} 0 600 0 0 {name=N5 l=40n nfin=6}
C {lab_pin.sym} 20 570 0 0 {name=l21 lab=sense}
C {lab_pin.sym} -20 600 0 0 {name=l22 lab=vbias}
C {lab_pin.sym} 20 630 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 20 600 0 0 {name=l24 lab=vdd}
T {start-up sense, copy of the bias} 45 590 0 0 0.2 0.2 {}
C {res.sym} 400 600 0 0 {name=R2 value="\{4meg*res_scale\}" m=1}
C {lab_pin.sym} 400 570 0 0 {name=l25 lab=sense}
C {lab_pin.sym} 400 630 0 0 {name=l26 lab=vss}
T {holds sense low while no current flows} 425 590 0 0 0.2 0.2 {}
C {pfet.sym} 800 600 0 0 {name=N6 l=40n nfin=1}
C {lab_pin.sym} 820 570 0 0 {name=l27 lab=drive}
C {lab_pin.sym} 780 600 0 0 {name=l28 lab=sense}
C {lab_pin.sym} 820 630 0 0 {name=l29 lab=vdd}
C {lab_pin.sym} 820 600 0 0 {name=l30 lab=vdd}
T {lifts drive from the zero-current state, off once sense is high} 845 590 0 0 0.2 0.2 {}
C {wcap.sym} 0 900 0 0 {name=Cw1}
C {lab_pin.sym} 0 900 0 0 {name=l31 lab=gate_n}
C {wcap.sym} 150 900 0 0 {name=Cw2}
C {lab_pin.sym} 150 900 0 0 {name=l32 lab=drive}
C {wcap.sym} 300 900 0 0 {name=Cw3}
C {lab_pin.sym} 300 900 0 0 {name=l33 lab=vbias}
C {wcap.sym} 450 900 0 0 {name=Cw4}
C {lab_pin.sym} 450 900 0 0 {name=l34 lab=sense}
