Bang-bang PFD: early on small phase errors, the dither step and both edges of the slip window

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
*   cycles 18 to 31: fb +40 to +300 ps in 20 ps steps, dither 7
*   cycles 32 to 45: fb -40 to -300 ps in 20 ps steps, dither 7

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
+ 66.0300n {vdd} 68.0100n {vdd} 68.0300n 0 69.9980n 0 70.0180n {vdd} 71.9980n {vdd} 72.0180n 0
+ 74.0400n 0 74.0600n {vdd} 76.0400n {vdd} 76.0600n 0 78.0600n 0 78.0800n {vdd} 80.0600n {vdd}
+ 80.0800n 0 82.0800n 0 82.1000n {vdd} 84.0800n {vdd} 84.1000n 0 86.1000n 0 86.1200n {vdd} 88.1000n
+ {vdd} 88.1200n 0 90.1200n 0 90.1400n {vdd} 92.1200n {vdd} 92.1400n 0 94.1400n 0 94.1600n {vdd}
+ 96.1400n {vdd} 96.1600n 0 98.1600n 0 98.1800n {vdd} 100.1600n {vdd} 100.1800n 0 102.1800n 0
+ 102.2000n {vdd} 104.1800n {vdd} 104.2000n 0 106.2000n 0 106.2200n {vdd} 108.2000n {vdd} 108.2200n
+ 0 110.2200n 0 110.2400n {vdd} 112.2200n {vdd} 112.2400n 0 114.2400n 0 114.2600n {vdd} 116.2400n
+ {vdd} 116.2600n 0 118.2600n 0 118.2800n {vdd} 120.2600n {vdd} 120.2800n 0 122.2800n 0 122.3000n
+ {vdd} 124.2800n {vdd} 124.3000n 0 126.3000n 0 126.3200n {vdd} 128.3000n {vdd} 128.3200n 0
+ 129.9600n 0 129.9800n {vdd} 131.9600n {vdd} 131.9800n 0 133.9400n 0 133.9600n {vdd} 135.9400n
+ {vdd} 135.9600n 0 137.9200n 0 137.9400n {vdd} 139.9200n {vdd} 139.9400n 0 141.9000n 0 141.9200n
+ {vdd} 143.9000n {vdd} 143.9200n 0 145.8800n 0 145.9000n {vdd} 147.8800n {vdd} 147.9000n 0
+ 149.8600n 0 149.8800n {vdd} 151.8600n {vdd} 151.8800n 0 153.8400n 0 153.8600n {vdd} 155.8400n
+ {vdd} 155.8600n 0 157.8200n 0 157.8400n {vdd} 159.8200n {vdd} 159.8400n 0 161.8000n 0 161.8200n
+ {vdd} 163.8000n {vdd} 163.8200n 0 165.7800n 0 165.8000n {vdd} 167.7800n {vdd} 167.8000n 0
+ 169.7600n 0 169.7800n {vdd} 171.7600n {vdd} 171.7800n 0 173.7400n 0 173.7600n {vdd} 175.7400n
+ {vdd} 175.7600n 0 177.7200n 0 177.7400n {vdd} 179.7200n {vdd} 179.7400n 0 181.7000n 0 181.7200n
+ {vdd} 183.7000n {vdd} 183.7200n 0)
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

Xpfd vdd 0 ref fb dither2 dither1 dither0 early late ahead pfd_bb

* logic input loads on early, late and ahead
Nlp earlyb early vdd vdd pmos_lvt l=20n nfin=2
Nln earlyb early 0 0 nmos_lvt l=20n nfin=1
Cl earlyb 0 {wire_cap}
Nlpl lateb late vdd vdd pmos_lvt l=20n nfin=2
Nlnl lateb late 0 0 nmos_lvt l=20n nfin=1
Cll lateb 0 {wire_cap}
Nlpa aheadb ahead vdd vdd pmos_lvt l=20n nfin=2
Nlna aheadb ahead 0 0 nmos_lvt l=20n nfin=1
Cla aheadb 0 {wire_cap}

* rshunt gives every node a DC path. The flops and the early, late and ahead latches are bistable, so they
* start in the state they hold with both inputs low: up and down cleared, the three bits low.
.ic v(xpfd.up)=0 v(xpfd.up_n)={vdd} v(xpfd.down)=0 v(xpfd.down_n)={vdd}
.ic v(early)=0 v(xpfd.slave_in)={vdd} v(late)=0 v(xpfd.late_slave_in)={vdd}
.ic v(ahead)=0 v(xpfd.ahead_slave_in)={vdd}
.tran 0.5p 184.0n 0 1p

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
.meas tran late3 find v(late) at=15.6n
.meas tran late4 find v(late) at=19.6n
.meas tran late7 find v(late) at=31.6n
.meas tran late17 find v(late) at=71.6n
.meas tran ahead3 find v(ahead) at=15.6n
.meas tran ahead4 find v(ahead) at=19.6n
.meas tran ahead7 find v(ahead) at=31.6n
.meas tran ahead17 find v(ahead) at=71.6n
* late sweep, fb +40 to +300 ps
.meas tran late18 find v(late) at=75.6n
.meas tran late19 find v(late) at=79.6n
.meas tran late20 find v(late) at=83.6n
.meas tran late21 find v(late) at=87.6n
.meas tran late22 find v(late) at=91.6n
.meas tran late23 find v(late) at=95.6n
.meas tran late24 find v(late) at=99.6n
.meas tran late25 find v(late) at=103.6n
.meas tran late26 find v(late) at=107.6n
.meas tran late27 find v(late) at=111.6n
.meas tran late28 find v(late) at=115.6n
.meas tran late29 find v(late) at=119.6n
.meas tran late30 find v(late) at=123.6n
.meas tran late31 find v(late) at=127.6n
.meas tran ahead31 find v(ahead) at=127.6n
* ahead sweep, fb -40 to -300 ps
.meas tran ahead32 find v(ahead) at=131.6n
.meas tran ahead33 find v(ahead) at=135.6n
.meas tran ahead34 find v(ahead) at=139.6n
.meas tran ahead35 find v(ahead) at=143.6n
.meas tran ahead36 find v(ahead) at=147.6n
.meas tran ahead37 find v(ahead) at=151.6n
.meas tran ahead38 find v(ahead) at=155.6n
.meas tran ahead39 find v(ahead) at=159.6n
.meas tran ahead40 find v(ahead) at=163.6n
.meas tran ahead41 find v(ahead) at=167.6n
.meas tran ahead42 find v(ahead) at=171.6n
.meas tran ahead43 find v(ahead) at=175.6n
.meas tran ahead44 find v(ahead) at=179.6n
.meas tran ahead45 find v(ahead) at=183.6n
.meas tran late45 find v(late) at=183.6n
* reference pin to the late flop's input, at dither 0 and 7
.meas tran late_path0 trig v(ref) val={vdd/2} rise=1 td=29n targ v(xpfd.ref_late) val={vdd/2} rise=1 td=29n
.meas tran late_path7 trig v(ref) val={vdd/2} rise=1 td=57n targ v(xpfd.ref_late) val={vdd/2} rise=1 td=57n
* reference pin to the ahead flop's input (late_a falls)
.meas tran ahead_path trig v(ref) val={vdd/2} rise=1 td=29n targ v(xpfd.late_a) val={vdd/2} fall=1 td=29n
* feedback pin to the sampling clock, to the ahead flop's clock and to the end of the reset (DN falling)
.meas tran sample_delay trig v(fb) val={vdd/2} rise=1 td=29n targ v(xpfd.sample_clk) val={vdd/2} rise=1 td=29n
.meas tran ahead_clock_delay trig v(fb) val={vdd/2} rise=1 td=29n targ v(xpfd.ahead_clk) val={vdd/2} rise=1 td=29n
.meas tran reset_delay trig v(fb) val={vdd/2} rise=1 td=29n targ v(xpfd.down) val={vdd/2} fall=1 td=29n
* 1 when both bits are low within 20 ps of the reference, the other bit stays low at the end of each sweep,
* and each bit is low at 40 ps, high from 180 ps and flips once in its sweep
.meas tran window_ok param='(late3<0.35)*(late4<0.35)*(late7<0.35)*(late17<0.35)*(ahead3<0.35)*(ahead4<0.35)*(ahead7<0.35)*(ahead17<0.35)*(ahead31<0.35)*(late45<0.35)*(late18<0.35)*(late25>0.35)*(late31>0.35)*((late18<0.35)+(late19>0.35)>0)*((late19<0.35)+(late20>0.35)>0)*((late20<0.35)+(late21>0.35)>0)*((late21<0.35)+(late22>0.35)>0)*((late22<0.35)+(late23>0.35)>0)*((late23<0.35)+(late24>0.35)>0)*((late24<0.35)+(late25>0.35)>0)*((late25<0.35)+(late26>0.35)>0)*((late26<0.35)+(late27>0.35)>0)*((late27<0.35)+(late28>0.35)>0)*((late28<0.35)+(late29>0.35)>0)*((late29<0.35)+(late30>0.35)>0)*((late30<0.35)+(late31>0.35)>0)*(ahead32<0.35)*(ahead39>0.35)*(ahead45>0.35)*((ahead32<0.35)+(ahead33>0.35)>0)*((ahead33<0.35)+(ahead34>0.35)>0)*((ahead34<0.35)+(ahead35>0.35)>0)*((ahead35<0.35)+(ahead36>0.35)>0)*((ahead36<0.35)+(ahead37>0.35)>0)*((ahead37<0.35)+(ahead38>0.35)>0)*((ahead38<0.35)+(ahead39>0.35)>0)*((ahead39<0.35)+(ahead40>0.35)>0)*((ahead40<0.35)+(ahead41>0.35)>0)*((ahead41<0.35)+(ahead42>0.35)>0)*((ahead42<0.35)+(ahead43>0.35)>0)*((ahead43<0.35)+(ahead44>0.35)>0)*((ahead44<0.35)+(ahead45>0.35)>0)'
* each edge: the middle of the 20 ps step where its bit flips
.meas tran late_window_ps param='30+20*((late18<0.35)+(late19<0.35)+(late20<0.35)+(late21<0.35)+(late22<0.35)+(late23<0.35)+(late24<0.35)+(late25<0.35)+(late26<0.35)+(late27<0.35)+(late28<0.35)+(late29<0.35)+(late30<0.35)+(late31<0.35))'
.meas tran ahead_window_ps param='30+20*((ahead32<0.35)+(ahead33<0.35)+(ahead34<0.35)+(ahead35<0.35)+(ahead36<0.35)+(ahead37<0.35)+(ahead38<0.35)+(ahead39<0.35)+(ahead40<0.35)+(ahead41<0.35)+(ahead42<0.35)+(ahead43<0.35)+(ahead44<0.35)+(ahead45<0.35))'
.meas tran late_dither_ps param='(late_path7-late_path0)*1e12'
.meas tran late_edge_ps param='(late_path0-sample_delay)*1e12'
.meas tran ahead_edge_ps param='(ahead_clock_delay-ahead_path)*1e12'
.meas tran i_vdd_avg avg i(Vdd) from=4n to=28n
.end
