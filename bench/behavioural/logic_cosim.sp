* Loop logic in d_cosim, with the ports of the logic stand-in (logic.sp)

* The logic is rtl/*.sv compiled by Icarus into datum_inject_logic.vvp in the folder where
* ngspice runs. The ports carry no brackets here because XSPICE vectors are written in
* brackets. Every bridge has a single threshold at vdd/2: with a band in between, Icarus
* sees 0 to X and X to 1 as two rising edges.
.subckt datum_inject_logic vdd vss fb_clk rst_n early dec start_track nsel1 nsel0 preset_band4
+ preset_band3 preset_band2 preset_band1 preset_band0 preset_fine7 preset_fine6 preset_fine5
+ preset_fine4 preset_fine3 preset_fine2 preset_fine1 preset_fine0 preset_trim6 preset_trim5
+ preset_trim4 preset_trim3 preset_trim2 preset_trim1 preset_trim0 band4 band3 band2 band1 band0
+ fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 trim6 trim5 trim4 trim3 trim2 trim1 trim0
+ dither2 dither1 dither0 inj_en align mode_trim state2 state1 state0
Ain [fb_clk rst_n early dec start_track nsel1 nsel0 preset_band4 preset_band3 preset_band2
+ preset_band1 preset_band0 preset_fine7 preset_fine6 preset_fine5 preset_fine4 preset_fine3
+ preset_fine2 preset_fine1 preset_fine0 preset_trim6 preset_trim5 preset_trim4 preset_trim3
+ preset_trim2 preset_trim1 preset_trim0]
+ [d_fb_clk d_rst_n d_early d_dec d_start_track d_nsel1 d_nsel0 d_preset_band4 d_preset_band3
+ d_preset_band2 d_preset_band1 d_preset_band0 d_preset_fine7 d_preset_fine6 d_preset_fine5
+ d_preset_fine4 d_preset_fine3 d_preset_fine2 d_preset_fine1 d_preset_fine0 d_preset_trim6
+ d_preset_trim5 d_preset_trim4 d_preset_trim3 d_preset_trim2 d_preset_trim1 d_preset_trim0] to_logic
Alogic [d_fb_clk d_rst_n d_early d_dec d_start_track d_nsel1 d_nsel0 d_preset_band4
+ d_preset_band3 d_preset_band2 d_preset_band1 d_preset_band0 d_preset_fine7 d_preset_fine6
+ d_preset_fine5 d_preset_fine4 d_preset_fine3 d_preset_fine2 d_preset_fine1 d_preset_fine0
+ d_preset_trim6 d_preset_trim5 d_preset_trim4 d_preset_trim3 d_preset_trim2 d_preset_trim1
+ d_preset_trim0]
+ [q_band4 q_band3 q_band2 q_band1 q_band0 q_fine7 q_fine6 q_fine5 q_fine4 q_fine3 q_fine2
+ q_fine1 q_fine0 q_trim6 q_trim5 q_trim4 q_trim3 q_trim2 q_trim1 q_trim0 q_dither2 q_dither1
+ q_dither0 q_inj_en q_align q_mode_trim q_state2 q_state1 q_state0] logic
Aout [q_band4 q_band3 q_band2 q_band1 q_band0 q_fine7 q_fine6 q_fine5 q_fine4 q_fine3 q_fine2
+ q_fine1 q_fine0 q_trim6 q_trim5 q_trim4 q_trim3 q_trim2 q_trim1 q_trim0 q_dither2 q_dither1
+ q_dither0 q_inj_en q_align q_mode_trim q_state2 q_state1 q_state0]
+ [band4 band3 band2 band1 band0 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 trim6 trim5
+ trim4 trim3 trim2 trim1 trim0 dither2 dither1 dither0 inj_en align mode_trim state2 state1
+ state0] from_logic
.model to_logic adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
.model from_logic dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=15p t_fall=15p)
.model logic d_cosim simulation="ivlng" sim_args=["datum_inject_logic.vvp"] delay=1p
.ends
