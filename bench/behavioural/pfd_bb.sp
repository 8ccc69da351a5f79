* Bang-bang PFD stand-in: early = 1 when ref leads fb, late = 1 when fb trails ref by more than
* pfd_late_window and ahead = 1 when fb leads ref by more than pfd_ahead_window, all from the rising fb edge

* dither[2:0] delays ref by pfd_dither_step per code (0 to 6 ps in eight steps).
.param pfd_dither_step={6p/7}
.param pfd_late_window=110p
.param pfd_ahead_window=110p

.subckt pfd_bb vdd vss ref fb dither[2] dither[1] dither[0] early late ahead
Bcode code 0 V=4*logic_level(v(dither[2]))+2*logic_level(v(dither[1]))+logic_level(v(dither[0]))

* Equal lags on both inputs, plus the dither on ref. A step through a lag of time constant
* tau crosses half way after tau*ln2.
Bref_lag 0 ref_lag I=1p*(logic_level(v(ref))-v(ref_lag))/(2p+v(code)*pfd_dither_step/0.6931)
Cref_lag ref_lag 0 1p
Rref_lag ref_lag 0 1e12
Bfb_lag 0 fb_lag I=1p*(logic_level(v(fb))-v(fb_lag))/2p
Cfb_lag fb_lag 0 1p
Rfb_lag fb_lag 0 1e12

* window lag on ref alone, clear of the dither
Bref_late 0 ref_late I=1p*(logic_level(v(ref))-v(ref_late))/(pfd_late_window/0.6931)
Cref_late ref_late 0 1p
Rref_late ref_late 0 1e12

* window lag on fb for ahead, which samples the inverted ref pin, so it reads 1 while ref is still low
Bfb_ahead 0 fb_ahead I=1p*(logic_level(v(fb))-v(fb_ahead))/(pfd_ahead_window/0.6931)
Cfb_ahead fb_ahead 0 1p
Rfb_ahead fb_ahead 0 1e12
Bref_low ref_low 0 V=1-logic_level(v(ref))

* The sample is an XSPICE flop. Its bridges see each crossing at the first time step past
* it, so the decision point moves by up to one step (1 ps) from edge to edge.
Aedges [ref_lag fb_lag] [ref_bit fb_bit] to_bit
Asample ref_bit fb_bit null null early_bit null sample
Aearly [early_bit] [early] to_output
Alate_edge [ref_late] [ref_late_bit] to_bit
Asample_late ref_late_bit fb_bit null null late_bit null sample
Alate [late_bit] [late] to_output
Aahead_edges [ref_low fb_ahead] [ref_low_bit fb_ahead_bit] to_bit
Asample_ahead ref_low_bit fb_ahead_bit null null ahead_bit null sample
Aahead [ahead_bit] [ahead] to_output
.model to_bit adc_bridge(in_low=0.5 in_high=0.5 rise_delay=1p fall_delay=1p)
.model to_output dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=15p t_fall=15p)
.model sample d_dff(clk_delay=1p set_delay=1p reset_delay=1p ic=0 rise_delay=1p fall_delay=1p)
.ends
