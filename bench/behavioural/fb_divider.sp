* Feedback divider stand-in: divide the ring clock by 14, 16 or 18 (nsel = 0, 1, 2)

* nsel is read linearly, so nsel = 3 divides by 20.

* div_count is the count at time zero, which sets where fb_clk falls against the ring.
* fb_clk rises about div_delay after the ring edge on which the count returns to 0.
.param div_delay=30p div_count=0

.subckt fb_divider vdd vss clk nsel[1] nsel[0] fb_clk
Eclock clock 0 clk 0 {1/vdd}
Bmodulus modulus 0 V=14+(4*v(nsel[1])+2*v(nsel[0]))/vdd
Bnext next 0 V=(v(count)+1.5 > v(modulus)) ? 0 : floor(v(count)+1.5)
Xcount clock next count bhv_flop_clk init={div_count}

* The output is high for counts 0 to N/2-1. Both of its edges cross the threshold half way
* through a count step (N/2-1 to N/2, and N-1 to 0), so both see the same delay.
Bhigh high 0 V=clip(0.5+20*(v(modulus)/2-0.5-v(count)))
Xlag high late bhv_delay delay={max(div_delay-10p,1p)}
Xdrive late fb_clk vdd vss bhv_drive
.ends
