* Reference buffer stand-in: a toggle that flips inj_p/inj_n on rising reference edges

* refbuf_delay runs from ref_in crossing vdd/2 to inj_p crossing vdd/2. The transistor
* ref_buffer at tt takes about 47 ps.
.param refbuf_delay=47p

.subckt ref_buffer vdd vss ref_in inj_en inj_p inj_n
Eclock clock 0 ref_in 0 {1/vdd}
Bnext next 0 V=clip(0.5+20*(v(state)+logic_level(v(inj_en))*(1-2*v(state))-0.5))
Xtoggle clock next state bhv_flop_clk

* The register and the drivers take about 12.5 ps of the delay
Xlag state late bhv_delay delay={max(refbuf_delay-12.5p,1p)}
Einverse inverse 0 late 0 -1
Vone one inverse 1
Xdrive_p late inj_p vdd vss bhv_drive
Xdrive_n one inj_n vdd vss bhv_drive
.ends
