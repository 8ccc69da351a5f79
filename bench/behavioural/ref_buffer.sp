* Reference buffer stand-in: a toggle that flips inj_p/inj_n on rising reference edges

* The transistor ref_buffer flips twice an edge, the return half an output cycle after the first. The
* stand-in flips once, and the PDR that the settling run fits is that of the pair, so one packet stands
* for both. refbuf_delay runs from ref_in crossing vdd/2 to the first flip, and refbuf_late_delay to
* ref_late, the reference that the PFD takes; the transistor ref_buffer at tt takes about 240 and 170 ps.
.param refbuf_delay=240p refbuf_late_delay=170p

.subckt ref_buffer vdd vss vring ref_in inj_en inj_p inj_n ref_late
Eclock clock 0 ref_in 0 {1/vdd}
Bnext next 0 V=clip(0.5+20*(v(state)+logic_level(v(inj_en))*(1-2*v(state))-0.5))
Xtoggle clock next state bhv_flop_clk

* The register and the drivers take about 12.5 ps of the delay
Xlag state late bhv_delay delay={max(refbuf_delay-12.5p,1p)}
Einverse inverse 0 late 0 -1
Vone one inverse 1
Xdrive_p late inj_p vdd vss bhv_drive
Xdrive_n one inj_n vdd vss bhv_drive

Xlate clock late_ref bhv_delay delay={max(refbuf_late_delay-12.5p,1p)}
Xdrive_late late_ref ref_late vdd vss bhv_drive
.ends
