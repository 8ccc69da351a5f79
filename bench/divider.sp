TSPC feedback divider: ratio, clock-to-output delay and power at N = 14, 16, 18

.param tin=250p edge=18p
.options method=trap rshunt=1e9

* ring-like clock: ideal pulse, two inverters, series resistor, ring node load
.subckt ringdrive out vdd vss
Vp p vss PULSE(0 {vdd} 0 {edge} {edge} {tin/2-edge} {tin})
N1 m p vdd vdd pmos_lvt l=20n nfin=2
N2 m p vss vss nmos_lvt l=20n nfin=2
N3 o m vdd vdd pmos_lvt l=20n nfin=1
N4 o m vss vss nmos_lvt l=20n nfin=1
R1 o out {1k*res_scale}
C1 out vss {1f*cap_scale}
.ends

* PFD flop and logic bridge, two 2-fin inverters
.subckt twoloads in vdd vss
N1 o1 in vdd vdd pmos_lvt l=20n nfin=2
N2 o1 in vss vss nmos_lvt l=20n nfin=2
N3 o2 in vdd vdd pmos_lvt l=20n nfin=2
N4 o2 in vss vss nmos_lvt l=20n nfin=2
C1 o1 vss 0.3f
C2 o2 vss 0.3f
.ends

Vsup vsup 0 {vdd}
Vd14 vd14 0 {vdd}
Vd16 vd16 0 {vdd}
Vd18 vd18 0 {vdd}

* one divider per modulus, nsel = 0, 1, 2
Xc14 ck14 vsup 0 ringdrive
Xc16 ck16 vsup 0 ringdrive
Xc18 ck18 vsup 0 ringdrive
Vs14a s14a 0 0
Vs14b s14b 0 0
Vs16a s16a 0 0
Vs16b s16b 0 {vdd}
Vs18a s18a 0 {vdd}
Vs18b s18b 0 0
Xd14 vd14 0 ck14 s14a s14b fb14 fb_divider
Xd16 vd16 0 ck16 s16a s16b fb16 fb_divider
Xd18 vd18 0 ck18 s18a s18b fb18 fb_divider
Xl14 fb14 vsup 0 twoloads
Xl16 fb16 vsup 0 twoloads
Xl18 fb18 vsup 0 twoloads

.control
set num_threads=1
save v(vsup) v(ck14) v(ck16) v(ck18) v(fb14) v(fb16) v(fb18) v(xd14.d2) v(xd16.d2) v(xd18.d2) vd14#branch vd16#branch vd18#branch
* ring clock in units of 0.1 GHz
foreach f 40 50 32
  let tin = 1e-8 / $f
  alterparam tin = $&tin
  reset
  let tstop = 4 * 18 * tin + 1n
  tran 0.5p $&tstop 0 1p
  let vmid = v(vsup)
  let half = vmid[0] / 2
  foreach n 14 16 18
    meas tran t1 when v(fb$n)=$&half rise=2
    meas tran t2 when v(fb$n)=$&half rise=4
    let ratio = (t2 - t1) / 2 / tin
    echo "ratio_n{$n}_f{$f} = $&ratio"

    * launching edges: the divide-by-2 rise before fb_clk, the ring rise before that
    let back = t2 - 2 * tin
    meas tran tdd when v(xd{$n}.d2)=$&half rise=1 td=$&back
    let back = tdd - tin
    meas tran tck when v(ck$n)=$&half rise=1 td=$&back
    let delay = (t2 - tck) * 1e12
    echo "clk_to_fb_ps_n{$n}_f{$f} = $&delay"

    meas tran idd avg i(vd$n) from=$&t1 to=$&t2
    let power = -idd * vmid[0] * 1e6
    echo "power_uw_n{$n}_f{$f} = $&power"
  end
end
.endc
.end
