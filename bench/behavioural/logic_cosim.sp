* Loop logic in d_cosim, with the ports of the logic stand-in (logic.sp)

* The logic is rtl/*.sv compiled by Icarus into datum_inject_logic.vvp in the folder where
* ngspice runs. The ports carry no brackets here because XSPICE vectors are written in
* brackets. Every bridge has a single threshold at vdd/2: with a band in between, Icarus
* sees 0 to X and X to 1 as two rising edges.
.subckt datum_inject_logic vdd vss fb_clk ref_clk rst_n early dec late ahead start_track nsel1 nsel0
+ preset_band4 preset_band3 preset_band2 preset_band1 preset_band0 preset_fine7 preset_fine6
+ preset_fine5 preset_fine4 preset_fine3 preset_fine2 preset_fine1 preset_fine0 preset_trim7
+ preset_trim6 preset_trim5 preset_trim4 preset_trim3 preset_trim2 preset_trim1 preset_trim0
+ band4 band3 band2 band1 band0 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 trim7 trim6
+ trim5 trim4 trim3 trim2 trim1 trim0 dither2 dither1 dither0 inj_en align mode_trim state2
+ state1 state0
* The loss-of-reference detector, the clock switch and the registers stay idle: div16_clk
* and pclk get one edge while rst_n is low, so the flops of their domains take their reset,
* and the APB inputs are held low.
Vdiv16 div16_clk 0 PWL(0 0 2p 0 4p {vdd} 6p {vdd} 8p 0)
Vpclk pclk 0 PWL(0 0 2p 0 4p {vdd} 6p {vdd} 8p 0)
Vpsel psel 0 0
Vpenable penable 0 0
Vpwrite pwrite 0 0
Vpaddr5 paddr5 0 0
Vpaddr4 paddr4 0 0
Vpaddr3 paddr3 0 0
Vpaddr2 paddr2 0 0
Vpaddr1 paddr1 0 0
Vpaddr0 paddr0 0 0
Vpwdata31 pwdata31 0 0
Vpwdata30 pwdata30 0 0
Vpwdata29 pwdata29 0 0
Vpwdata28 pwdata28 0 0
Vpwdata27 pwdata27 0 0
Vpwdata26 pwdata26 0 0
Vpwdata25 pwdata25 0 0
Vpwdata24 pwdata24 0 0
Vpwdata23 pwdata23 0 0
Vpwdata22 pwdata22 0 0
Vpwdata21 pwdata21 0 0
Vpwdata20 pwdata20 0 0
Vpwdata19 pwdata19 0 0
Vpwdata18 pwdata18 0 0
Vpwdata17 pwdata17 0 0
Vpwdata16 pwdata16 0 0
Vpwdata15 pwdata15 0 0
Vpwdata14 pwdata14 0 0
Vpwdata13 pwdata13 0 0
Vpwdata12 pwdata12 0 0
Vpwdata11 pwdata11 0 0
Vpwdata10 pwdata10 0 0
Vpwdata9 pwdata9 0 0
Vpwdata8 pwdata8 0 0
Vpwdata7 pwdata7 0 0
Vpwdata6 pwdata6 0 0
Vpwdata5 pwdata5 0 0
Vpwdata4 pwdata4 0 0
Vpwdata3 pwdata3 0 0
Vpwdata2 pwdata2 0 0
Vpwdata1 pwdata1 0 0
Vpwdata0 pwdata0 0 0
Ain
+ [fb_clk div16_clk ref_clk rst_n early dec late ahead start_track nsel1 nsel0 preset_band4 preset_band3 preset_band2 preset_band1 preset_band0 preset_fine7 preset_fine6 preset_fine5 preset_fine4 preset_fine3 preset_fine2 preset_fine1 preset_fine0 preset_trim7 preset_trim6 preset_trim5 preset_trim4 preset_trim3 preset_trim2 preset_trim1 preset_trim0 pclk psel penable pwrite paddr5 paddr4 paddr3 paddr2 paddr1 paddr0 pwdata31 pwdata30 pwdata29 pwdata28 pwdata27 pwdata26 pwdata25 pwdata24 pwdata23 pwdata22 pwdata21 pwdata20 pwdata19 pwdata18 pwdata17 pwdata16 pwdata15 pwdata14 pwdata13 pwdata12 pwdata11 pwdata10 pwdata9 pwdata8 pwdata7 pwdata6 pwdata5 pwdata4 pwdata3 pwdata2 pwdata1 pwdata0]
+ [d_fb_clk d_div16_clk d_ref_clk d_rst_n d_early d_dec d_late d_ahead d_start_track d_nsel1 d_nsel0 d_preset_band4 d_preset_band3 d_preset_band2 d_preset_band1 d_preset_band0 d_preset_fine7 d_preset_fine6 d_preset_fine5 d_preset_fine4 d_preset_fine3 d_preset_fine2 d_preset_fine1 d_preset_fine0 d_preset_trim7 d_preset_trim6 d_preset_trim5 d_preset_trim4 d_preset_trim3 d_preset_trim2 d_preset_trim1 d_preset_trim0 d_pclk d_psel d_penable d_pwrite d_paddr5 d_paddr4 d_paddr3 d_paddr2 d_paddr1 d_paddr0 d_pwdata31 d_pwdata30 d_pwdata29 d_pwdata28 d_pwdata27 d_pwdata26 d_pwdata25 d_pwdata24 d_pwdata23 d_pwdata22 d_pwdata21 d_pwdata20 d_pwdata19 d_pwdata18 d_pwdata17 d_pwdata16 d_pwdata15 d_pwdata14 d_pwdata13 d_pwdata12 d_pwdata11 d_pwdata10 d_pwdata9 d_pwdata8 d_pwdata7 d_pwdata6 d_pwdata5 d_pwdata4 d_pwdata3 d_pwdata2 d_pwdata1 d_pwdata0]
+ to_logic
Alogic
+ [d_fb_clk d_div16_clk d_ref_clk d_rst_n d_early d_dec d_late d_ahead d_start_track d_nsel1 d_nsel0 d_preset_band4 d_preset_band3 d_preset_band2 d_preset_band1 d_preset_band0 d_preset_fine7 d_preset_fine6 d_preset_fine5 d_preset_fine4 d_preset_fine3 d_preset_fine2 d_preset_fine1 d_preset_fine0 d_preset_trim7 d_preset_trim6 d_preset_trim5 d_preset_trim4 d_preset_trim3 d_preset_trim2 d_preset_trim1 d_preset_trim0 d_pclk d_psel d_penable d_pwrite d_paddr5 d_paddr4 d_paddr3 d_paddr2 d_paddr1 d_paddr0 d_pwdata31 d_pwdata30 d_pwdata29 d_pwdata28 d_pwdata27 d_pwdata26 d_pwdata25 d_pwdata24 d_pwdata23 d_pwdata22 d_pwdata21 d_pwdata20 d_pwdata19 d_pwdata18 d_pwdata17 d_pwdata16 d_pwdata15 d_pwdata14 d_pwdata13 d_pwdata12 d_pwdata11 d_pwdata10 d_pwdata9 d_pwdata8 d_pwdata7 d_pwdata6 d_pwdata5 d_pwdata4 d_pwdata3 d_pwdata2 d_pwdata1 d_pwdata0]
+ [q_band4 q_band3 q_band2 q_band1 q_band0 q_fine7 q_fine6 q_fine5 q_fine4 q_fine3 q_fine2 q_fine1 q_fine0 q_trim7 q_trim6 q_trim5 q_trim4 q_trim3 q_trim2 q_trim1 q_trim0 q_dither2 q_dither1 q_dither0 q_inj_en q_align q_mode_trim q_nsel_out1 q_nsel_out0 q_sel_pll q_ref_dead q_prdata31 q_prdata30 q_prdata29 q_prdata28 q_prdata27 q_prdata26 q_prdata25 q_prdata24 q_prdata23 q_prdata22 q_prdata21 q_prdata20 q_prdata19 q_prdata18 q_prdata17 q_prdata16 q_prdata15 q_prdata14 q_prdata13 q_prdata12 q_prdata11 q_prdata10 q_prdata9 q_prdata8 q_prdata7 q_prdata6 q_prdata5 q_prdata4 q_prdata3 q_prdata2 q_prdata1 q_prdata0 q_pready q_lock q_lor q_cal_fail q_state2 q_state1 q_state0]
+ logic
Aout
+ [q_band4 q_band3 q_band2 q_band1 q_band0 q_fine7 q_fine6 q_fine5 q_fine4 q_fine3 q_fine2 q_fine1 q_fine0 q_trim7 q_trim6 q_trim5 q_trim4 q_trim3 q_trim2 q_trim1 q_trim0 q_dither2 q_dither1 q_dither0 q_inj_en q_align q_mode_trim q_nsel_out1 q_nsel_out0 q_sel_pll q_ref_dead q_prdata31 q_prdata30 q_prdata29 q_prdata28 q_prdata27 q_prdata26 q_prdata25 q_prdata24 q_prdata23 q_prdata22 q_prdata21 q_prdata20 q_prdata19 q_prdata18 q_prdata17 q_prdata16 q_prdata15 q_prdata14 q_prdata13 q_prdata12 q_prdata11 q_prdata10 q_prdata9 q_prdata8 q_prdata7 q_prdata6 q_prdata5 q_prdata4 q_prdata3 q_prdata2 q_prdata1 q_prdata0 q_pready q_lock q_lor q_cal_fail q_state2 q_state1 q_state0]
+ [band4 band3 band2 band1 band0 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 dither2 dither1 dither0 inj_en align mode_trim nsel_out1 nsel_out0 sel_pll ref_dead prdata31 prdata30 prdata29 prdata28 prdata27 prdata26 prdata25 prdata24 prdata23 prdata22 prdata21 prdata20 prdata19 prdata18 prdata17 prdata16 prdata15 prdata14 prdata13 prdata12 prdata11 prdata10 prdata9 prdata8 prdata7 prdata6 prdata5 prdata4 prdata3 prdata2 prdata1 prdata0 pready lock lor cal_fail state2 state1 state0]
+ from_logic
.model to_logic adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
.model from_logic dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=15p t_fall=15p)
.model logic d_cosim simulation="ivlng" sim_args=["datum_inject_logic.vvp"] delay=1p
.ends
