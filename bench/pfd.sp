Bang-bang PFD: early on small phase errors and the dither step

.options method=trap rshunt=1e9

Vdd vdd 0 {vdd}

* two-inverter driver behind 1k, as in the other benches
.subckt drive in out vdd vss
Rsrc in in_r 1k
Np1 mid in_r vdd vdd pmos_lvt l=20n nfin=2
Nn1 mid in_r vss vss nmos_lvt l=20n nfin=1
Np2 out mid vdd vdd pmos_lvt l=20n nfin=4
Nn2 out mid vss vss nmos_lvt l=20n nfin=2
Cw mid 0 {wire_cap}
.ends

* rising ref edge at 4k+2 ns; fb offset (ps) and dither code per cycle:
*   cycle  0: fb +0 ps, dither 0
*   cycle  1: fb +2 ps, dither 0
*   cycle  2: fb -2 ps, dither 0
*   cycle  3: fb +20 ps, dither 0
*   cycle  4: fb -20 ps, dither 0
*   cycle  5: fb +1 ps, dither 0
*   cycle  6: fb -1 ps, dither 0
*   cycle  7: fb +0 ps, dither 0
*   cycle  8: fb +0 ps, dither 1
*   cycle  9: fb +0 ps, dither 2
*   cycle 10: fb +0 ps, dither 3
*   cycle 11: fb +0 ps, dither 4
*   cycle 12: fb +0 ps, dither 5
*   cycle 13: fb +0 ps, dither 6
*   cycle 14: fb +0 ps, dither 7
*   cycle 15: fb +2 ps, dither 7
*   cycle 16: fb +10 ps, dither 7
*   cycle 17: fb -2 ps, dither 7

Vref src_ref 0 PULSE(0 {vdd} 2n 20p 20p 1980p 4n)
Vfb src_fb 0 PWL(0.0000n 0 2.0000n 0 2.0200n {vdd} 4.0000n {vdd} 4.0200n 0 6.0020n 0 6.0220n {vdd}
+ 8.0020n {vdd} 8.0220n 0 9.9980n 0 10.0180n {vdd} 11.9980n {vdd} 12.0180n 0 14.0200n 0 14.0400n
+ {vdd} 16.0200n {vdd} 16.0400n 0 17.9800n 0 18.0000n {vdd} 19.9800n {vdd} 20.0000n 0 22.0010n 0
+ 22.0210n {vdd} 24.0010n {vdd} 24.0210n 0 25.9990n 0 26.0190n {vdd} 27.9990n {vdd} 28.0190n 0
+ 30.0000n 0 30.0200n {vdd} 32.0000n {vdd} 32.0200n 0 34.0000n 0 34.0200n {vdd} 36.0000n {vdd}
+ 36.0200n 0 38.0000n 0 38.0200n {vdd} 40.0000n {vdd} 40.0200n 0 42.0000n 0 42.0200n {vdd} 44.0000n
+ {vdd} 44.0200n 0 46.0000n 0 46.0200n {vdd} 48.0000n {vdd} 48.0200n 0 50.0000n 0 50.0200n {vdd}
+ 52.0000n {vdd} 52.0200n 0 54.0000n 0 54.0200n {vdd} 56.0000n {vdd} 56.0200n 0 58.0000n 0 58.0200n
+ {vdd} 60.0000n {vdd} 60.0200n 0 62.0020n 0 62.0220n {vdd} 64.0020n {vdd} 64.0220n 0 66.0100n 0
+ 66.0300n {vdd} 68.0100n {vdd} 68.0300n 0 69.9980n 0 70.0180n {vdd} 71.9980n {vdd} 72.0180n 0)
Vd0 src_d0 0 PWL(0.0000n 0 32.5000n 0 32.5200n {vdd} 36.5000n {vdd} 36.5200n 0 40.5000n 0 40.5200n
+ {vdd} 44.5000n {vdd} 44.5200n 0 48.5000n 0 48.5200n {vdd} 52.5000n {vdd} 52.5200n 0 56.5000n 0
+ 56.5200n {vdd})
Vd1 src_d1 0 PWL(0.0000n 0 36.5000n 0 36.5200n {vdd} 44.5000n {vdd} 44.5200n 0 52.5000n 0 52.5200n
+ {vdd})
Vd2 src_d2 0 PWL(0.0000n 0 44.5000n 0 44.5200n {vdd})

Xdref src_ref ref vdd 0 drive
Xdfb src_fb fb vdd 0 drive
Xdd0 src_d0 dither0 vdd 0 drive
Xdd1 src_d1 dither1 vdd 0 drive
Xdd2 src_d2 dither2 vdd 0 drive

Xpfd vdd 0 ref fb dither2 dither1 dither0 early pfd_bb

* logic input load on early
Nlp earlyb early vdd vdd pmos_lvt l=20n nfin=2
Nln earlyb early 0 0 nmos_lvt l=20n nfin=1
Cl earlyb 0 {wire_cap}

* rshunt gives every node a DC path. The flops and the early latch are bistable, so they start in
* the state they hold with both inputs low: up and down cleared, early low.
.ic v(xpfd.up)=0 v(xpfd.up_n)={vdd} v(xpfd.down)=0 v(xpfd.down_n)={vdd}
.ic v(early)=0 v(xpfd.slave_in)={vdd}
.tran 0.5p 72.0n 0 1p

.meas tran early1 find v(early) at=7.6n
.meas tran early2 find v(early) at=11.6n
.meas tran early3 find v(early) at=15.6n
.meas tran early4 find v(early) at=19.6n
.meas tran early5 find v(early) at=23.6n
.meas tran early6 find v(early) at=27.6n
.meas tran early7 find v(early) at=31.6n
.meas tran early8 find v(early) at=35.6n
.meas tran early9 find v(early) at=39.6n
.meas tran early10 find v(early) at=43.6n
.meas tran early11 find v(early) at=47.6n
.meas tran early12 find v(early) at=51.6n
.meas tran early13 find v(early) at=55.6n
.meas tran early14 find v(early) at=59.6n
.meas tran early15 find v(early) at=63.6n
.meas tran early16 find v(early) at=67.6n
.meas tran early17 find v(early) at=71.6n

* ref input to the PFD's own clock node, per dither code
.meas tran delay0 trig v(ref) val={vdd/2} rise=1 td=29n targ v(xpfd.ref_clk) val={vdd/2} rise=1 td=29n
.meas tran delay1 trig v(ref) val={vdd/2} rise=1 td=33n targ v(xpfd.ref_clk) val={vdd/2} rise=1 td=33n
.meas tran delay2 trig v(ref) val={vdd/2} rise=1 td=37n targ v(xpfd.ref_clk) val={vdd/2} rise=1 td=37n
.meas tran delay3 trig v(ref) val={vdd/2} rise=1 td=41n targ v(xpfd.ref_clk) val={vdd/2} rise=1 td=41n
.meas tran delay4 trig v(ref) val={vdd/2} rise=1 td=45n targ v(xpfd.ref_clk) val={vdd/2} rise=1 td=45n
.meas tran delay5 trig v(ref) val={vdd/2} rise=1 td=49n targ v(xpfd.ref_clk) val={vdd/2} rise=1 td=49n
.meas tran delay6 trig v(ref) val={vdd/2} rise=1 td=53n targ v(xpfd.ref_clk) val={vdd/2} rise=1 td=53n
.meas tran delay7 trig v(ref) val={vdd/2} rise=1 td=57n targ v(xpfd.ref_clk) val={vdd/2} rise=1 td=57n
* 1 when early is right at +-1, +-2 and +-20 ps and with the dither at full scale
.meas tran early_ok param='(early1>0.35)*(early2<0.35)*(early3>0.35)*(early4<0.35)*(early5>0.35)*(early6<0.35)*(early15<0.35)*(early16>0.35)*(early17<0.35)'
.meas tran dither_step_ps param='(delay7-delay0)/7*1e12'
.meas tran dither_a_ps param='(delay7-delay0)/2*1e12'
.meas tran i_vdd_avg avg i(Vdd) from=4n to=28n
.end
