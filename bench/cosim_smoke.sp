datum-inject logic in d_cosim: FTL direction with start_track

* Build first in the run folder: iverilog -g2012 -s datum_inject_logic -o datum_inject_logic.vvp rtl/*.sv

.param supply=0.7

* stimulus
Vclk clk 0 PULSE(0 {supply} 2n 18p 18p 1.982n 4n)
Vrst rst_n 0 PWL(0 0 20.5n 0 20.52n {supply})
Vstart start_track 0 {supply}
Vearly early 0 0
Vdec dec 0 PWL(0 {supply} 520.5n {supply} 520.52n 0)
Vnsel1 nsel1 0 0
Vnsel0 nsel0 0 {supply}
Vpb4 pb4 0 0
Vpb3 pb3 0 {supply}
Vpb2 pb2 0 {supply}
Vpb1 pb1 0 0
Vpb0 pb0 0 0
Vpf7 pf7 0 {supply}
Vpf6 pf6 0 0
Vpf5 pf5 0 0
Vpf4 pf4 0 0
Vpf3 pf3 0 0
Vpf2 pf2 0 0
Vpf1 pf1 0 0
Vpf0 pf0 0 0
Vpt6 pt6 0 0
Vpt5 pt5 0 0
Vpt4 pt4 0 0
Vpt3 pt3 0 0
Vpt2 pt2 0 {supply}
Vpt1 pt1 0 0
Vpt0 pt0 0 {supply}

* logic between bridges
Ain [clk rst_n early dec start_track nsel1 nsel0 pb4 pb3 pb2 pb1 pb0 pf7 pf6 pf5 pf4 pf3 pf2 pf1 pf0
+ pt6 pt5 pt4 pt3 pt2 pt1 pt0]
+ [d_clk d_rst_n d_early d_dec d_start d_nsel1 d_nsel0 d_pb4 d_pb3 d_pb2 d_pb1 d_pb0
+ d_pf7 d_pf6 d_pf5 d_pf4 d_pf3 d_pf2 d_pf1 d_pf0 d_pt6 d_pt5 d_pt4 d_pt3 d_pt2 d_pt1 d_pt0] to_digital
Alogic [d_clk d_rst_n d_early d_dec d_start d_nsel1 d_nsel0 d_pb4 d_pb3 d_pb2 d_pb1 d_pb0
+ d_pf7 d_pf6 d_pf5 d_pf4 d_pf3 d_pf2 d_pf1 d_pf0 d_pt6 d_pt5 d_pt4 d_pt3 d_pt2 d_pt1 d_pt0]
+ [d_band4 d_band3 d_band2 d_band1 d_band0 d_fine7 d_fine6 d_fine5 d_fine4 d_fine3 d_fine2 d_fine1 d_fine0
+ d_trim6 d_trim5 d_trim4 d_trim3 d_trim2 d_trim1 d_trim0 d_dither2 d_dither1 d_dither0
+ d_inj_en d_align d_mode_trim d_state2 d_state1 d_state0] datum_inject_logic
Aout [d_band4 d_band3 d_band2 d_band1 d_band0 d_fine7 d_fine6 d_fine5 d_fine4 d_fine3 d_fine2 d_fine1 d_fine0
+ d_trim6 d_trim5 d_trim4 d_trim3 d_trim2 d_trim1 d_trim0 d_dither2 d_dither1 d_dither0
+ d_inj_en d_align d_mode_trim d_state2 d_state1 d_state0]
+ [band4 band3 band2 band1 band0 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0
+ trim6 trim5 trim4 trim3 trim2 trim1 trim0 dither2 dither1 dither0
+ inj_en align mode_trim state2 state1 state0] to_analog

* One threshold: a band between in_low and in_high passes through X, and Icarus
* takes both 0->X and X->1 as rising edges, so the logic would clock twice.
.model to_digital adc_bridge(in_low=0.35 in_high=0.35 rise_delay=1p fall_delay=1p)
.model datum_inject_logic d_cosim simulation="ivlng" sim_args=["datum_inject_logic.vvp"] delay=1p
.model to_analog dac_bridge(out_low=0 out_high=0.7 out_undef=0.35 input_load=1f t_rise=10p t_fall=10p)

* codes read back as numbers
Bfine fine_code 0 V = (128*v(fine7) + 64*v(fine6) + 32*v(fine5) + 16*v(fine4) + 8*v(fine3) + 4*v(fine2)
+ + 2*v(fine1) + v(fine0)) / {supply}
Bband band_code 0 V = (16*v(band4) + 8*v(band3) + 4*v(band2) + 2*v(band1) + v(band0)) / {supply}
Bstate state_code 0 V = (4*v(state2) + 2*v(state1) + v(state0)) / {supply}

.options method=trap
.save fine_code band_code state_code
.tran 1p 1.04u 0 1p

.control
run
meas tran fine_reset avg v(fine_code) from=5n to=15n
meas tran band_reset avg v(band_code) from=5n to=15n
meas tran state_track avg v(state_code) from=100n to=200n
meas tran fine_start avg v(fine_code) from=40n to=104n
meas tran fine_dec_high avg v(fine_code) from=456n to=520n
meas tran fine_dec_low avg v(fine_code) from=976n to=1.04u
let ftl_fall = fine_start - fine_dec_high
let ftl_rise = fine_dec_low - fine_dec_high
let ftl_direction_ok = (ftl_fall gt 2) & (ftl_rise gt 2)
echo "fine_reset = $&fine_reset"
echo "band_reset = $&band_reset"
echo "state_track = $&state_track"
echo "fine_start = $&fine_start"
echo "fine_dec_high = $&fine_dec_high"
echo "fine_dec_low = $&fine_dec_low"
echo "ftl_fall = $&ftl_fall"
echo "ftl_rise = $&ftl_rise"
echo "ftl_direction_ok = $&ftl_direction_ok"
.endc
.end
