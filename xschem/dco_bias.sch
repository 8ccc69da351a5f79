v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -600 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 -560 0 0 {name=p2 lab=vss}
C {opin.sym} -300 -520 0 0 {name=p3 lab=vbias}
C {pfet.sym} 0 0 0 0 {name=N1 l=40n nfin=6}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=gate_n}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=bias_raw}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {mirror, same as output diode} 45 -10 0 0 0.2 0.2 {}
C {pfet.sym} 300 0 0 0 {name=N2 l=40n nfin=6}
C {lab_pin.sym} 320 -30 0 0 {name=l5 lab=bias_raw}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=bias_raw}
C {lab_pin.sym} 320 30 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} 320 0 0 0 {name=l8 lab=vdd}
T {output diode, DAC cells copy it} 345 -10 0 0 0.2 0.2 {}
C {nfet.sym} 0 200 0 0 {name=N3 l=40n nfin=100}
C {lab_pin.sym} 20 170 0 0 {name=l9 lab=gate_n}
C {lab_pin.sym} -20 200 0 0 {name=l10 lab=gate_n}
C {lab_pin.sym} 20 230 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 20 200 0 0 {name=l12 lab=vss}
T {weak inversion, unit side} 45 190 0 0 0.2 0.2 {}
C {nfet.sym} 300 200 0 0 {name=N4 l=40n nfin=800}
C {lab_pin.sym} 320 170 0 0 {name=l13 lab=bias_raw}
C {lab_pin.sym} 280 200 0 0 {name=l14 lab=gate_n}
C {lab_pin.sym} 320 230 0 0 {name=l15 lab=degenerated}
C {lab_pin.sym} 320 200 0 0 {name=l16 lab=vss}
T {8x unit, sets PTAT drop} 345 190 0 0 0.2 0.2 {}
C {res.sym} 600 200 0 0 {name=R1 value="\{5.0k*res_scale\}" m=1}
C {lab_pin.sym} 600 170 0 0 {name=l17 lab=degenerated}
C {lab_pin.sym} 600 230 0 0 {name=l18 lab=vss}
T {PTAT drop sets current} 625 190 0 0 0.2 0.2 {}
C {res.sym} 900 -100 0 0 {name=R2 value="\{2meg*res_scale\}" m=1}
C {lab_pin.sym} 900 -130 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 900 -70 0 0 {name=l20 lab=start}
T {weak pull-up, sub-uA} 925 -110 0 0 0.2 0.2 {}
C {nfet.sym} 900 100 0 0 {name=N5 l=40n nfin=4}
C {lab_pin.sym} 920 70 0 0 {name=l21 lab=start}
C {lab_pin.sym} 880 100 0 0 {name=l22 lab=gate_n}
C {lab_pin.sym} 920 130 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 920 100 0 0 {name=l24 lab=vss}
T {turns start-up off once running} 945 90 0 0 0.2 0.2 {}
C {nfet.sym} 1200 0 0 0 {name=N6 l=40n nfin=1}
C {lab_pin.sym} 1220 -30 0 0 {name=l25 lab=gate_n}
C {lab_pin.sym} 1180 0 0 0 {name=l26 lab=start}
C {lab_pin.sym} 1220 30 0 0 {name=l27 lab=bias_raw}
C {lab_pin.sym} 1220 0 0 0 {name=l28 lab=vss}
T {pulls mirror on at zero current} 1245 -10 0 0 0.2 0.2 {}
C {res.sym} 1500 0 0 0 {name=R3 value="\{100k*res_scale\}" m=1}
C {lab_pin.sym} 1500 -30 0 0 {name=l29 lab=bias_raw}
C {lab_pin.sym} 1500 30 0 0 {name=l30 lab=vbias}
T {filter, keeps bias noise off} 1525 -10 0 0 0.2 0.2 {}
C {capa.sym} 1800 0 0 0 {name=C1 value="\{1p*cap_scale\}" m=1}
C {lab_pin.sym} 1800 -30 0 0 {name=l31 lab=vbias}
C {lab_pin.sym} 1800 30 0 0 {name=l32 lab=vss}
T {filter pole near 1.6 MHz} 1825 -10 0 0 0.2 0.2 {}
C {wcap.sym} 0 450 0 0 {name=Cw1}
C {lab_pin.sym} 0 450 0 0 {name=l33 lab=gate_n}
C {wcap.sym} 200 450 0 0 {name=Cw2}
C {lab_pin.sym} 200 450 0 0 {name=l34 lab=bias_raw}
C {wcap.sym} 400 450 0 0 {name=Cw3}
C {lab_pin.sym} 400 450 0 0 {name=l35 lab=degenerated}
C {wcap.sym} 600 450 0 0 {name=Cw4}
C {lab_pin.sym} 600 450 0 0 {name=l36 lab=start}
C {wcap.sym} 800 450 0 0 {name=Cw5}
C {lab_pin.sym} 800 450 0 0 {name=l37 lab=vbias}
