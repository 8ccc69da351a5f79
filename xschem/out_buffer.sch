v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 80 0 0 {name=p3 lab=in}
C {opin.sym} -400 120 0 0 {name=p4 lab=out}
C {capa.sym} -200 0 0 0 {name=C1 value=\{5f*cap_scale\} footprint=1206 device="ceramic capacitor" m=1}
C {lab_pin.sym} -200 -30 0 0 {name=l1 lab=in}
C {lab_pin.sym} -200 30 0 0 {name=l2 lab=bias}
T {AC coupling, ten times the gate load} -220 -80 0 0 0.2 0.2 {}
C {res.sym} -200 200 0 0 {name=R1 value=\{100k*res_scale\} footprint=1206 device=resistor m=1}
C {lab_pin.sym} -200 170 0 0 {name=l3 lab=bias}
C {lab_pin.sym} -200 230 0 0 {name=l4 lab=stage1}
T {self-bias, far above 8k of C1 at 4 GHz} -180 180 0 0 0.2 0.2 {}
C {wcap.sym} -260 100 0 0 {name=Cw1}
C {lab_pin.sym} -260 100 0 0 {name=l5 lab=bias}
C {pfet.sym} 0 0 0 0 {name=N1 l=40n nfin=2}
C {lab_pin.sym} 20 -30 0 0 {name=l6 lab=stage1}
C {lab_pin.sym} -20 0 0 0 {name=l7 lab=bias}
C {lab_pin.sym} 20 30 0 0 {name=l8 lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l9 lab=vdd}
T {self-biased, 40n for gain and low current} 40 -20 0 0 0.2 0.2 {}
C {nfet.sym} 0 120 0 0 {name=N2 l=40n nfin=2}
C {lab_pin.sym} 20 90 0 0 {name=l10 lab=stage1}
C {lab_pin.sym} -20 120 0 0 {name=l11 lab=bias}
C {lab_pin.sym} 20 150 0 0 {name=l12 lab=vss}
C {lab_pin.sym} 20 120 0 0 {name=l13 lab=vss}
C {wcap.sym} 120 60 0 0 {name=Cw2}
C {lab_pin.sym} 120 60 0 0 {name=l14 lab=stage1}
C {pfet.sym} 260 0 0 0 {name=N3 l=20n nfin=4}
C {lab_pin.sym} 280 -30 0 0 {name=l15 lab=stage2}
C {lab_pin.sym} 240 0 0 0 {name=l16 lab=stage1}
C {lab_pin.sym} 280 30 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 280 0 0 0 {name=l18 lab=vdd}
T {taper about x2.5} 300 -20 0 0 0.2 0.2 {}
C {nfet.sym} 260 120 0 0 {name=N4 l=20n nfin=4}
C {lab_pin.sym} 280 90 0 0 {name=l19 lab=stage2}
C {lab_pin.sym} 240 120 0 0 {name=l20 lab=stage1}
C {lab_pin.sym} 280 150 0 0 {name=l21 lab=vss}
C {lab_pin.sym} 280 120 0 0 {name=l22 lab=vss}
C {wcap.sym} 380 60 0 0 {name=Cw3}
C {lab_pin.sym} 380 60 0 0 {name=l23 lab=stage2}
C {pfet.sym} 520 0 0 0 {name=N5 l=20n nfin=10}
C {lab_pin.sym} 540 -30 0 0 {name=l24 lab=stage3}
C {lab_pin.sym} 500 0 0 0 {name=l25 lab=stage2}
C {lab_pin.sym} 540 30 0 0 {name=l26 lab=vdd}
C {lab_pin.sym} 540 0 0 0 {name=l27 lab=vdd}
T {taper about x2.5} 560 -20 0 0 0.2 0.2 {}
C {nfet.sym} 520 120 0 0 {name=N6 l=20n nfin=10}
C {lab_pin.sym} 540 90 0 0 {name=l28 lab=stage3}
C {lab_pin.sym} 500 120 0 0 {name=l29 lab=stage2}
C {lab_pin.sym} 540 150 0 0 {name=l30 lab=vss}
C {lab_pin.sym} 540 120 0 0 {name=l31 lab=vss}
C {wcap.sym} 640 60 0 0 {name=Cw4}
C {lab_pin.sym} 640 60 0 0 {name=l32 lab=stage3}
C {pfet.sym} 780 0 0 0 {name=N7 l=20n nfin=24}
C {lab_pin.sym} 800 -30 0 0 {name=l33 lab=out}
C {lab_pin.sym} 760 0 0 0 {name=l34 lab=stage3}
C {lab_pin.sym} 800 30 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 800 0 0 0 {name=l36 lab=vdd}
T {drives the 20 fF tree} 820 -20 0 0 0.2 0.2 {}
C {nfet.sym} 780 120 0 0 {name=N8 l=20n nfin=24}
C {lab_pin.sym} 800 90 0 0 {name=l37 lab=out}
C {lab_pin.sym} 760 120 0 0 {name=l38 lab=stage3}
C {lab_pin.sym} 800 150 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 800 120 0 0 {name=l40 lab=vss}
C {wcap.sym} 900 60 0 0 {name=Cw5}
C {lab_pin.sym} 900 60 0 0 {name=l41 lab=out}
