* PWC stand-in: ideal width comparison of the injected pulse (EN) against a free one (ON)

* Ring edges are counted from the rise of align (the first rising clk edge after it is 1).
* pwc_center is the count of the injected edge, the middle edge of EN. It equals N when
* align rises less than one ring cycle after the injected edge, as in the loop decks.
* Widths are compared in ps: dec = 1 when EN - ON > pwc_offset + pwc_trim_step*trim,
* with trim[7:0] in two's complement, so a higher trim favours the ON side.
.param pwc_center=16 pwc_offset=0 pwc_trim_step=0.5

.subckt pwc vdd vss clk align mode_trim trim[7] trim[6] trim[5] trim[4] trim[3] trim[2] trim[1] trim[0] dec div16_clk
Eclock clock 0 clk 0 {1/vdd}
Ealigned aligned 0 align 0 {1/vdd}
Emode mode 0 mode_trim 0 {1/vdd}

* Frame count, restarted by the rise of align and held at 63. The align sample and the
* decision are XSPICE flops: their timing is not measured, and they are cheaper.
Aedges [clock aligned] [clock_bit aligned_bit] to_bit
Alast aligned_bit clock_bit null null last_bit null sample
Alast_level [last_bit] [last] to_level
Bnext next 0 V=(v(aligned) > 0.5 && v(last) < 0.5) ? 1 : min(floor(v(count)+1.5),63)
Xcount clock next count bhv_flop_clk init=63

* Slots follow the count linearly through each step, so a slot's rise and fall have the
* same shape and its area is exactly the time between its two ring edges.
* Normal frame: EN on counts c-1..c, ON on c+3..c+4. A trim frame shifts both by four
* counts, to two free pulses. The decision is taken on c+11.
* The restart sweeps the count down through every slot within a few ps, so the
* integrators are cleared on counts 1..c-3, after the sweep and before EN.
* The windows are XSPICE pwl models, which cost a third of a B-source here. A pwl
* model extrapolates its end segments, so each table is closed with flat ends.
Bshifted shifted 0 V=v(count)-4*v(mode)
Aslot_a shifted slot_a en_window
Aslot_b shifted slot_b on_window
Astrobe count strobe strobe_window
Aclear count clear clear_window
.model en_window pwl(x_array=[-100 {pwc_center-2} {pwc_center-1} {pwc_center} {pwc_center+1} 200]
+ y_array=[0 0 1 1 0 0] input_domain=0.01 fraction=TRUE)
.model on_window pwl(x_array=[-100 {pwc_center+2} {pwc_center+3} {pwc_center+4} {pwc_center+5} 200]
+ y_array=[0 0 1 1 0 0] input_domain=0.01 fraction=TRUE)
.model strobe_window pwl(x_array=[-100 {pwc_center+10} {pwc_center+11} {pwc_center+12} 200]
+ y_array=[0 0 1 0 0] input_domain=0.01 fraction=TRUE)
.model clear_window pwl(x_array=[-100 0 1 {pwc_center-3} {pwc_center-2} 200]
+ y_array=[0 0 1 1 0 0] input_domain=0.01 fraction=TRUE)

* Integrators in ps of width (1 A into 1 pF is 1 ps a ps); reset by a 2 ps discharge
Gwidth_a 0 width_a slot_a 0 1
Aclear_a [%v(clear) %v(width_a)] %id(width_a 0) discharge
Cwidth_a width_a 0 1p
Rwidth_a width_a 0 1e12
Gwidth_b 0 width_b slot_b 0 1
Aclear_b [%v(clear) %v(width_b)] %id(width_b 0) discharge
Cwidth_b width_b 0 1p
Rwidth_b width_b 0 1e12
.model discharge mult(in_offset=[0 0] in_gain=[1 1] out_gain=0.5 out_offset=0)

* Decision on the sign of EN - ON - offset - trim step * trim, held until the next strobe
Bmargin margin 0 V=v(width_a)-v(width_b)-pwc_offset-pwc_trim_step/vdd*(-128*v(trim[7])+64*v(trim[6])
+ +32*v(trim[5])+16*v(trim[4])+8*v(trim[3])+4*v(trim[2])+2*v(trim[1])+v(trim[0]))
Adecision [strobe] [strobe_bit] to_bit
Awider [margin] [wider_bit] to_sign
Adecide wider_bit strobe_bit null null decided_bit null sample
Adec [decided_bit] [dec] to_output

* Free-running divide by 16
Adivide clock_bit div16_bit divide16
Adiv16 [div16_bit] [div16_clk] to_output

.model to_bit adc_bridge(in_low=0.5 in_high=0.5 rise_delay=1p fall_delay=1p)
.model to_sign adc_bridge(in_low=1e-6 in_high=1e-6 rise_delay=1p fall_delay=1p)
.model to_level dac_bridge(out_low=0 out_high=1 out_undef=0.5 input_load=1f t_rise=5p t_fall=5p)
.model to_output dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=15p t_fall=15p)
.model sample d_dff(clk_delay=1p set_delay=1p reset_delay=1p ic=0 rise_delay=1p fall_delay=1p)
.model divide16 d_fdiv(div_factor=16 high_cycles=8 i_count=0 rise_delay=1p fall_delay=1p)
.ends
