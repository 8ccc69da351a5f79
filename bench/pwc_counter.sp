PWC frame counter: slot pulses in normal and trim mode with an align pattern

* tin is the ring period, nref the division ratio, lat the align delay after
* the chosen ring edge in ring periods; edge k of the ideal clock is at k*tin
.param tin=250p nref=16 lat=0.4 edge=18p
.param tfirst={4*tin}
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

* align from the logic: high one reference period in two, rising lat after
* the chosen edges tfirst, tfirst + 2*nref*tin, ...
.subckt aligndrive out vdd vss
Vp p vss PULSE(0 {vdd} {tfirst+lat*tin} {edge} {edge} {nref*tin-edge} {2*nref*tin})
N1 m p vdd vdd pmos_lvt l=20n nfin=1
N2 m p vss vss nmos_lvt l=20n nfin=1
N3 out m vdd vdd pmos_lvt l=20n nfin=1
N4 out m vss vss nmos_lvt l=20n nfin=1
.ends

* integrator switch or StrongARM clock, two 2-fin inverters
.subckt twoloads in vdd vss
N1 o1 in vdd vdd pmos_lvt l=20n nfin=2
N2 o1 in vss vss nmos_lvt l=20n nfin=2
N3 o2 in vdd vdd pmos_lvt l=20n nfin=2
N4 o2 in vss vss nmos_lvt l=20n nfin=2
C1 o1 vss 0.3f
C2 o2 vss 0.3f
.ends

Vsup vsup 0 {vdd}
Vdn vdn 0 {vdd}
Vdt vdt 0 {vdd}
Vtrim trim 0 {vdd}

* one counter in normal mode (n) and one in trim mode (t)
Xcn ckn vsup 0 ringdrive
Xct ckt vsup 0 ringdrive
Xal al vsup 0 aligndrive
Xn vdn 0 ckn al 0 en_a_n en_b_n strobe_n reset_n d16_n pwc_counter
Xt vdt 0 ckt al trim en_a_t en_b_t strobe_t reset_t d16_t pwc_counter
Xl1 en_a_n vsup 0 twoloads
Xl2 en_b_n vsup 0 twoloads
Xl3 strobe_n vsup 0 twoloads
Xl4 reset_n vsup 0 twoloads
Xl5 d16_n vsup 0 twoloads
Xl6 en_a_t vsup 0 twoloads
Xl7 en_b_t vsup 0 twoloads
Xl8 strobe_t vsup 0 twoloads
Xl9 reset_t vsup 0 twoloads
Xl10 d16_t vsup 0 twoloads

.control
set num_threads=1
save v(vsup) v(ckn) v(al) v(en_a_n) v(en_b_n) v(strobe_n) v(reset_n) v(d16_n) v(en_a_t) v(en_b_t) v(strobe_t) v(reset_t) vdn#branch
* division ratio of each run, ring clock at N times 250 MHz
foreach n 16 14 18
  let f = $n * 250e6
  let tin = 1 / f
  alterparam tin = $&tin
  alterparam nref = $n
  reset
  let tstop = (4 + 2 * $n + 16) * tin
  tran 0.5p $&tstop 0 1p
  let vref = v(vsup)
  let half = vref[0] / 2

  * chosen ring edge of the first full frame, as seen at the counter's clk pin
  let guess = (4 + 2 * $n - 0.5) * tin
  meas tran tedge when v(ckn)=$&half rise=1 td=$&guess
  meas tran talign when v(al)=$&half rise=1 td=$&guess
  let latency = (talign - tedge) / tin
  echo "align_latency_cycles_{$n} = $&latency"

  let from = tedge - 3 * tin
  * normal mode: en_a straddles the edge, then en_b, strobe, reset
  foreach sig en_a_n en_b_n strobe_n reset_n en_a_t en_b_t strobe_t reset_t
    meas tran r_$sig when v($sig)=$&half rise=1 td=$&from
    meas tran f_$sig when v($sig)=$&half fall=1 td=$&from
    let width = (f_$sig - r_$sig) * 1e12
    let start = (r_$sig - tedge) / tin
    echo "width_ps_{$sig}_{$n} = $&width"
    echo "start_cycles_{$sig}_{$n} = $&start"
  end
  let middle = ((r_en_a_n + f_en_a_n) / 2 - tedge) * 1e12
  echo "en_a_middle_after_edge_ps_{$n} = $&middle"
  let mismatch = ((f_en_a_n - r_en_a_n) - (f_en_b_n - r_en_b_n)) * 1e12
  echo "en_a_minus_en_b_ps_{$n} = $&mismatch"
  let mismatch = ((f_en_a_t - r_en_a_t) - (f_en_b_t - r_en_b_t)) * 1e12
  echo "trim_en_a_minus_en_b_ps_{$n} = $&mismatch"

  meas tran d1 when v(d16_n)=$&half rise=2
  meas tran d2 when v(d16_n)=$&half rise=3
  let ratio = (d2 - d1) / tin
  echo "div16_ratio_{$n} = $&ratio"
  let t1 = 18 * tin
  let t2 = (18 + 2 * $n) * tin
  meas tran idd avg i(vdn) from=$&t1 to=$&t2
  let power = -idd * vref[0] * 1e6
  echo "power_uw_{$n} = $&power"
end
.endc
.end
