* DCO stand-in: a phase integrator with fitted tuning and injection response

* Free-running frequency f = dco_f0 + dco_band_step*band + dco_kdco*fine
.param dco_f0=2.336e9 dco_band_step=100e6 dco_kdco=0.5e6

* Phase reference and start. The integrator holds only the phase against dco_fphase,
* so keep dco_fphase near the running frequency to keep that state small.
.param dco_fphase=4e9 dco_phase=0 dco_edge=15p

* The ring stands still, at dco_phase, until dco_start. A deck whose logic settles its
* codes only after time zero starts the ring late, so the phase it plans holds.
.param dco_start=0

* Injection response (PDR) in degrees of ring phase: one kick of inj_charge (set in
* primitives.sp) shifts the ring by
*   inj_sin1*sin(x) + inj_cos1*(cos(x)-1) + inj_sin2*sin(2x) + inj_cos2*(cos(2x)-1)
* with x = inj_lobes*(theta - inj_lock), where theta is the phase of p2 at the kick
* (0 = p2 rising). The shift is zero at inj_lock by its form, and its slope there is
* inj_lobes*(inj_sin1 + 2*inj_sin2)*pi/180 degrees a degree. The default is a sine of
* inj_ppp peak to peak.
.param inj_ppp=70 inj_lock=0 inj_lobes=2
.param inj_sin1={-inj_ppp/2} inj_cos1=0 inj_sin2=0 inj_cos2=0

* A measured PDR can replace that curve: set inj_table=1 and give the shift in degrees at
* theta = 0, 15, ... 345 degrees in inj_pdr0 ... inj_pdr23 (straight lines in between).
* The table is an XSPICE pwl model, because a B-source pwl() costs a third of the run.
.param inj_table=0
.param inj_pdr0=0 inj_pdr1=0 inj_pdr2=0 inj_pdr3=0 inj_pdr4=0 inj_pdr5=0 inj_pdr6=0 inj_pdr7=0
.param inj_pdr8=0 inj_pdr9=0 inj_pdr10=0 inj_pdr11=0 inj_pdr12=0 inj_pdr13=0 inj_pdr14=0 inj_pdr15=0
.param inj_pdr16=0 inj_pdr17=0 inj_pdr18=0 inj_pdr19=0 inj_pdr20=0 inj_pdr21=0 inj_pdr22=0 inj_pdr23=0

.subckt dco vdd vss band[4] band[3] band[2] band[1] band[0] fine[7] fine[6] fine[5] fine[4] fine[3] fine[2]
+ fine[1] fine[0] p1 n1 p2 n2 vring

* the ring's supply node only feeds the transistor reference buffer's replica stages
Rvring vring vss 1meg

* Offset from dco_fphase in MHz. The codes are read linearly: the bits come from logic
* with full swing.
Boffset offset 0 V=(dco_f0-dco_fphase+dco_band_step/vdd*(16*v(band[4])+8*v(band[3])+4*v(band[2])
+ +2*v(band[1])+v(band[0]))+dco_kdco/vdd*(128*v(fine[7])+64*v(fine[6])+32*v(fine[5])+16*v(fine[4])
+ +8*v(fine[3])+4*v(fine[2])+2*v(fine[1])+v(fine[0])))/1e6

* Injection sensing. Whatever drives charge between p1 and n1 in the equalising direction
* is taken as a kick. The projection on sign(p1 - n1) ignores the load currents at the
* ring's own crossings, where the differential voltage passes through zero.
Bkick kick 0 V=0.5*(i(Vsense_p1)-i(Vsense_n1))*max(-1,min(1,v(p1,n1)/inj_vsat))/inj_charge

* Excess phase in cycles. The PDR is a map from the phase before a kick to the shift it
* causes, so the kick reads a copy of the phase that is held while charge flows; reading
* the moving phase would integrate the curve and undershoot it by about a quarter.
.if (inj_table == 1)
Bturn turn 0 V=dco_fphase*max(time-dco_start,0)+v(before)+dco_phase/360
Bwrap wrap 0 V=v(turn)-floor(v(turn))
Ashift wrap shift measured_pdr
.model measured_pdr pwl(x_array=[-0.0416667 0 0.0416667 0.0833333 0.125 0.166667 0.208333
+ 0.25 0.291667 0.333333 0.375 0.416667 0.458333 0.5 0.541667 0.583333 0.625 0.666667
+ 0.708333 0.75 0.791667 0.833333 0.875 0.916667 0.958333 1]
+ y_array=[{inj_pdr23} {inj_pdr0} {inj_pdr1} {inj_pdr2} {inj_pdr3} {inj_pdr4} {inj_pdr5}
+ {inj_pdr6} {inj_pdr7} {inj_pdr8} {inj_pdr9} {inj_pdr10} {inj_pdr11} {inj_pdr12}
+ {inj_pdr13} {inj_pdr14} {inj_pdr15} {inj_pdr16} {inj_pdr17} {inj_pdr18} {inj_pdr19}
+ {inj_pdr20} {inj_pdr21} {inj_pdr22} {inj_pdr23} {inj_pdr0}] input_domain=0.01 fraction=TRUE)
Bphase 0 excess I=(time>dco_start)*1n*(1e6*v(offset)+v(shift)/360*v(kick))
.else
* sin(x) and cos(x) on nodes of their own, which keeps each expression to one
* function of the ever-growing phase
Blobe_sin lobe_sin 0 V=sin(2*pi*inj_lobes*(dco_fphase*max(time-dco_start,0)+v(before)+dco_phase/360-inj_lock/360))
Blobe_cos lobe_cos 0 V=cos(2*pi*inj_lobes*(dco_fphase*max(time-dco_start,0)+v(before)+dco_phase/360-inj_lock/360))
Bphase 0 excess I=(time>dco_start)*1n*(1e6*v(offset)+(v(lobe_sin)*(inj_sin1+2*inj_sin2*v(lobe_cos))
+ +inj_cos1*(v(lobe_cos)-1)-2*inj_cos2*v(lobe_sin)*v(lobe_sin))/360*v(kick))
.endif
Cphase excess 0 1n
Rphase excess 0 1e12
Bbefore 0 before I=1n/(1+v(kick)*v(kick)*1e-18)*(v(excess)-v(before))/1p
Cbefore before 0 1n
Rbefore before 0 1e12

* Outputs: p1 follows p2 by a quarter cycle, as in dco_ring
.param gain={2.2/(6.2831853*dco_fphase*dco_edge)}
Bp1 p1_drive vss V=v(vdd,vss)*soft_step(gain*sin(2*pi*(dco_fphase*max(time-dco_start,0)+v(excess)+dco_phase/360-0.25)))
En1 n1_drive vss vdd p1_drive 1
Bp2 p2 vss V=v(vdd,vss)*soft_step(gain*sin(2*pi*(dco_fphase*max(time-dco_start,0)+v(excess)+dco_phase/360)))
En2 n2 vss vdd p2 1
Vsense_p1 p1_drive p1 0
Vsense_n1 n1_drive n1 0
.ends
