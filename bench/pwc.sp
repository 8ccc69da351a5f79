PWC integrators, trim DAC and StrongARM on known pulse widths

.options method=trap rshunt=1e9

Vdd vdd 0 {vdd}

* two-inverter driver behind 1k, standing in for the slot counter
.subckt drive in out vdd vss
Rsrc in in_r 1k
Np1 mid in_r vdd vdd pmos_lvt l=20n nfin=2
Nn1 mid in_r vss vss nmos_lvt l=20n nfin=1
Np2 out mid vdd vdd pmos_lvt l=20n nfin=4
Nn2 out mid vss vss nmos_lvt l=20n nfin=2
Cw mid 0 {wire_cap}
.ends

* frame every 4 ns: reset 0.3-0.75, en_a from 1.0, en_b from 2.0, strobe 3.0-3.5
* widths in ps (a/b) and trim code per frame:
*   frame  0: 500/500, trim +0
*   frame  1: 500/500, trim +0
*   frame  2: 501/500, trim +0
*   frame  3: 500/501, trim +0
*   frame  4: 450/500, trim +0
*   frame  5: 550/500, trim +0
*   frame  6: 500/500, trim +16
*   frame  7: 500/500, trim -16
*   frame  8: 500/500, trim +127
*   frame  9: 500/500, trim +0
*   frame 10: 500/500, trim -128
*   frame 11: 502/500, trim +8
*   frame 12: 500/502, trim -8
*   frame 13: 500/500, trim -1

Vsa src_a 0 PWL(0.0000n 0 1.0000n 0 1.0200n {vdd} 1.5000n {vdd} 1.5200n 0 5.0000n 0 5.0200n {vdd}
+ 5.5000n {vdd} 5.5200n 0 9.0000n 0 9.0200n {vdd} 9.5010n {vdd} 9.5210n 0 13.0000n 0 13.0200n {vdd}
+ 13.5000n {vdd} 13.5200n 0 17.0000n 0 17.0200n {vdd} 17.4500n {vdd} 17.4700n 0 21.0000n 0
+ 21.0200n {vdd} 21.5500n {vdd} 21.5700n 0 25.0000n 0 25.0200n {vdd} 25.5000n {vdd} 25.5200n 0
+ 29.0000n 0 29.0200n {vdd} 29.5000n {vdd} 29.5200n 0 33.0000n 0 33.0200n {vdd} 33.5000n {vdd}
+ 33.5200n 0 37.0000n 0 37.0200n {vdd} 37.5000n {vdd} 37.5200n 0 41.0000n 0 41.0200n {vdd}
+ 41.5000n {vdd} 41.5200n 0 45.0000n 0 45.0200n {vdd} 45.5020n {vdd} 45.5220n 0 49.0000n 0
+ 49.0200n {vdd} 49.5000n {vdd} 49.5200n 0 53.0000n 0 53.0200n {vdd} 53.5000n {vdd} 53.5200n 0)
Vsb src_b 0 PWL(0.0000n 0 2.0000n 0 2.0200n {vdd} 2.5000n {vdd} 2.5200n 0 6.0000n 0 6.0200n {vdd}
+ 6.5000n {vdd} 6.5200n 0 10.0000n 0 10.0200n {vdd} 10.5000n {vdd} 10.5200n 0 14.0000n 0
+ 14.0200n {vdd} 14.5010n {vdd} 14.5210n 0 18.0000n 0 18.0200n {vdd} 18.5000n {vdd} 18.5200n 0
+ 22.0000n 0 22.0200n {vdd} 22.5000n {vdd} 22.5200n 0 26.0000n 0 26.0200n {vdd} 26.5000n {vdd}
+ 26.5200n 0 30.0000n 0 30.0200n {vdd} 30.5000n {vdd} 30.5200n 0 34.0000n 0 34.0200n {vdd}
+ 34.5000n {vdd} 34.5200n 0 38.0000n 0 38.0200n {vdd} 38.5000n {vdd} 38.5200n 0 42.0000n 0
+ 42.0200n {vdd} 42.5000n {vdd} 42.5200n 0 46.0000n 0 46.0200n {vdd} 46.5000n {vdd} 46.5200n 0
+ 50.0000n 0 50.0200n {vdd} 50.5020n {vdd} 50.5220n 0 54.0000n 0 54.0200n {vdd} 54.5000n {vdd}
+ 54.5200n 0)
Vt0 src_t0 0 PWL(0.0000n 0 32.2000n 0 32.2200n {vdd} 36.2000n {vdd} 36.2200n 0 52.2000n 0
+ 52.2200n {vdd})
Vt1 src_t1 0 PWL(0.0000n 0 32.2000n 0 32.2200n {vdd} 36.2000n {vdd} 36.2200n 0 52.2000n 0
+ 52.2200n {vdd})
Vt2 src_t2 0 PWL(0.0000n 0 32.2000n 0 32.2200n {vdd} 36.2000n {vdd} 36.2200n 0 52.2000n 0
+ 52.2200n {vdd})
Vt3 src_t3 0 PWL(0.0000n 0 32.2000n 0 32.2200n {vdd} 36.2000n {vdd} 36.2200n 0 44.2000n 0
+ 44.2200n {vdd})
Vt4 src_t4 0 PWL(0.0000n 0 24.2000n 0 24.2200n {vdd} 36.2000n {vdd} 36.2200n 0 48.2000n 0
+ 48.2200n {vdd})
Vt5 src_t5 0 PWL(0.0000n 0 28.2000n 0 28.2200n {vdd} 36.2000n {vdd} 36.2200n 0 48.2000n 0
+ 48.2200n {vdd})
Vt6 src_t6 0 PWL(0.0000n 0 28.2000n 0 28.2200n {vdd} 36.2000n {vdd} 36.2200n 0 48.2000n 0
+ 48.2200n {vdd})
Vt7 src_t7 0 PWL(0.0000n 0 28.2000n 0 28.2200n {vdd} 32.2000n {vdd} 32.2200n 0 40.2000n 0
+ 40.2200n {vdd} 44.2000n {vdd} 44.2200n 0 48.2000n 0 48.2200n {vdd})
* reset as short as two cycles at 4.5 GHz
Vsr src_reset 0 PULSE(0 {vdd} 0.3n 20p 20p 420p 4n)
Vss src_strobe 0 PULSE(0 {vdd} 3n 20p 20p 480p 4n)

Xda src_a en_a vdd 0 drive
Xdb src_b en_b vdd 0 drive
Xdr src_reset reset vdd 0 drive
Xds src_strobe strobe vdd 0 drive
Xdt0 src_t0 trim0 vdd 0 drive
Xdt1 src_t1 trim1 vdd 0 drive
Xdt2 src_t2 trim2 vdd 0 drive
Xdt3 src_t3 trim3 vdd 0 drive
Xdt4 src_t4 trim4 vdd 0 drive
Xdt5 src_t5 trim5 vdd 0 drive
Xdt6 src_t6 trim6 vdd 0 drive
Xdt7 src_t7 trim7 vdd 0 drive

Xint vdd 0 en_a en_b reset itrim_a itrim_b va vb pwc_integrators
Xdac vdd 0 trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 itrim_a itrim_b trim_dac
Xcmp vdd 0 strobe vb va dec strongarm

* logic input load on dec
Nlp decb dec vdd vdd pmos_lvt l=20n nfin=2
Nln decb dec 0 0 nmos_lvt l=20n nfin=1
Cl decb 0 {wire_cap}

.tran 0.5p 56n 0 1p

.meas tran va0 find v(va) at=2.95n
.meas tran vb0 find v(vb) at=2.95n
.meas tran dec0 find v(dec) at=3.9n
.meas tran va1 find v(va) at=6.95n
.meas tran vb1 find v(vb) at=6.95n
.meas tran dec1 find v(dec) at=7.9n
.meas tran va2 find v(va) at=10.95n
.meas tran vb2 find v(vb) at=10.95n
.meas tran dec2 find v(dec) at=11.9n
.meas tran va3 find v(va) at=14.95n
.meas tran vb3 find v(vb) at=14.95n
.meas tran dec3 find v(dec) at=15.9n
.meas tran va4 find v(va) at=18.95n
.meas tran vb4 find v(vb) at=18.95n
.meas tran dec4 find v(dec) at=19.9n
.meas tran va5 find v(va) at=22.95n
.meas tran vb5 find v(vb) at=22.95n
.meas tran dec5 find v(dec) at=23.9n
.meas tran va6 find v(va) at=26.95n
.meas tran vb6 find v(vb) at=26.95n
.meas tran dec6 find v(dec) at=27.9n
.meas tran va7 find v(va) at=30.95n
.meas tran vb7 find v(vb) at=30.95n
.meas tran dec7 find v(dec) at=31.9n
.meas tran va8 find v(va) at=34.95n
.meas tran vb8 find v(vb) at=34.95n
.meas tran dec8 find v(dec) at=35.9n
.meas tran va9 find v(va) at=38.95n
.meas tran vb9 find v(vb) at=38.95n
.meas tran dec9 find v(dec) at=39.9n
.meas tran va10 find v(va) at=42.95n
.meas tran vb10 find v(vb) at=42.95n
.meas tran dec10 find v(dec) at=43.9n
.meas tran va11 find v(va) at=46.95n
.meas tran vb11 find v(vb) at=46.95n
.meas tran dec11 find v(dec) at=47.9n
.meas tran va12 find v(va) at=50.95n
.meas tran vb12 find v(vb) at=50.95n
.meas tran dec12 find v(dec) at=51.9n
.meas tran va13 find v(va) at=54.95n
.meas tran vb13 find v(vb) at=54.95n
.meas tran dec13 find v(dec) at=55.9n

* slope from frames 4 and 5 (100 ps apart on a)
.meas tran slope_mv_per_ps param='(va4-va5)/100*1000'
* positive offset: a looks wider at equal widths
.meas tran offset_ps param='(vb1-va1)/(slope_mv_per_ps/1000)'
* trim in ps against code 0 (frame 1); a higher code makes b look wider. The reset leaves about 0.9% of a
* frame's va - vb in the next, so code -128 follows a frame at code 0.
.meas tran trim_step_ps param='((va6-vb6)-(va7-vb7))/32/(slope_mv_per_ps/1000)'
.meas tran trim_max_ps param='((va8-vb8)-(va1-vb1))/(slope_mv_per_ps/1000)'
.meas tran trim_min_ps param='((va10-vb10)-(va1-vb1))/(slope_mv_per_ps/1000)'
.meas tran trim_mean_step_ps param='(trim_max_ps-trim_min_ps)/255'
* step across the sign bit, code -1 to 0
.meas tran trim_sign_step_ps param='((va1-vb1)-(va13-vb13))/(slope_mv_per_ps/1000)'
.meas tran va_end_v param='va1'
.meas tran va_reset_v find v(va) at=20.95n
* 1 when every decision went the expected way
.meas tran dec_follows_wider param='(dec2>0.35)*(dec3<0.35)*(dec4<0.35)*(dec5>0.35)'
.meas tran trim_sign_ok param='(dec6<0.35)*(dec7>0.35)*(dec11<0.35)*(dec12>0.35)'
.meas tran i_vdd_avg avg i(Vdd) from=4n to=56n

.end
