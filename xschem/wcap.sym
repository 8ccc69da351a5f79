v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=capacitor
format="@name @pinlist 0 \{wire_cap\}"
template="name=Cw1"}
V {}
S {}
E {}
L 4 0 0 0 10 {}
L 4 -5 10 5 10 {}
L 4 -5 13 5 13 {}
B 5 -2.5 -2.5 2.5 2.5 {name=n dir=inout}
T {w} 7 5 0 0 0.15 0.15 {}
