DCO at the 4.0 GHz code of tt (band 11, fine 206)
.include spice/dco.sp
.options method=trap

vdd vdd 0 {vdd}
vload vload 0 {vdd}

* control bits, static, through the logic's output resistance
rb4 0 band4 1k
rb3 vdd band3 1k
rb2 0 band2 1k
rb1 vdd band1 1k
rb0 vdd band0 1k
rf7 vdd fine7 1k
rf6 vdd fine6 1k
rf5 0 fine5 1k
rf4 0 fine4 1k
rf3 vdd fine3 1k
rf2 vdd fine2 1k
rf1 vdd fine1 1k
rf0 0 fine0 1k

xdco vdd 0 band4 band3 band2 band1 band0 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 p1 n1 p2 n2 vring dco

* divider, PWC counter and output buffer inputs on each side, plus the injection switch
.subckt load_inverter in supply
Np out in supply supply pmos_lvt l=20n nfin=2
Nn out in 0 0 nmos_lvt l=20n nfin=2
Cw out 0 {wire_cap}
.ends
xp1 p2 vload load_inverter
xp2 p2 vload load_inverter
xp3 p2 vload load_inverter
xn1 n2 vload load_inverter
xn2 n2 vload load_inverter
xn3 n2 vload load_inverter
cinjp p2 0 0.5f
cinjn n2 0 0.5f

* kick from an unbalanced start
.ic v(p1)=0.4 v(n1)=0 v(p2)=0 v(n2)=0.4
.tran 0.25p 10n 0 0.5p

.meas tran t_start when v(p2)=v(n2) rise=1 td=4n
.meas tran t_end when v(p2)=v(n2) rise=21 td=4n
.meas tran freq_ghz param='20/(t_end-t_start)/1e9'
.meas tran idd avg i(vdd) from=4n to=10n
.meas tran power_mw param='-idd*vdd*1e3'
.meas tran vring avg v(xdco.vring) from=4n to=10n
.meas tran swing max v(p2) from=4n to=10n
.end
