datum-inject logic in d_cosim: presets and FTL direction with start_track

* Build first in the run folder: iverilog -g2012 -s datum_inject_logic -o datum_inject_logic.vvp rtl/*.sv

.param supply=0.7

* stimulus
Vclk clk 0 PULSE(0 {supply} 2n 18p 18p 1.982n 4n)
Vrst rst_n 0 PWL(0 0 20.5n 0 20.52n {supply})
Vstart start_track 0 {supply}
Vearly early 0 0
Vlate late 0 0
Vahead ahead 0 0
Vdec dec 0 PWL(0 {supply} 520.5n {supply} 520.52n 0)
* APB address and data held low
Vpa0 pa0 0 0
Vpa1 pa1 0 0
Vpa2 pa2 0 0
Vpa3 pa3 0 0
Vpa4 pa4 0 0
Vpa5 pa5 0 0
Vpw0 pw0 0 0
Vpw1 pw1 0 0
Vpw2 pw2 0 0
Vpw3 pw3 0 0
Vpw4 pw4 0 0
Vpw5 pw5 0 0
Vpw6 pw6 0 0
Vpw7 pw7 0 0
Vpw8 pw8 0 0
Vpw9 pw9 0 0
Vpw10 pw10 0 0
Vpw11 pw11 0 0
Vpw12 pw12 0 0
Vpw13 pw13 0 0
Vpw14 pw14 0 0
Vpw15 pw15 0 0
Vpw16 pw16 0 0
Vpw17 pw17 0 0
Vpw18 pw18 0 0
Vpw19 pw19 0 0
Vpw20 pw20 0 0
Vpw21 pw21 0 0
Vpw22 pw22 0 0
Vpw23 pw23 0 0
Vpw24 pw24 0 0
Vpw25 pw25 0 0
Vpw26 pw26 0 0
Vpw27 pw27 0 0
Vpw28 pw28 0 0
Vpw29 pw29 0 0
Vpw30 pw30 0 0
Vpw31 pw31 0 0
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
* trim preset -91 (0xa5), with the sign bit set
Vpt7 pt7 0 {supply}
Vpt6 pt6 0 0
Vpt5 pt5 0 {supply}
Vpt4 pt4 0 0
Vpt3 pt3 0 0
Vpt2 pt2 0 {supply}
Vpt1 pt1 0 0
Vpt0 pt0 0 {supply}
Vref refclk 0 PULSE(0 {supply} 2.6n 18p 18p 1.982n 4n)
* div16_clk and pclk get one edge in reset, so the flops of their domains take their reset
Vd16 d16 0 PWL(0 0 2p 0 4p {supply} 6p {supply} 8p 0)
Vpclk pclk 0 PWL(0 0 2p 0 4p {supply} 6p {supply} 8p 0)
Vpsel psel 0 0
Vpenable penable 0 0
Vpwrite pwrite 0 0

* logic between bridges, with the reference count fed, div16_clk and the APB held low
Ain [clk d16 refclk rst_n early dec late ahead start_track nsel1 nsel0 pb4 pb3 pb2 pb1 pb0 pf7 pf6 pf5 pf4 pf3 pf2 pf1
+ pf0 pt7 pt6 pt5 pt4 pt3 pt2 pt1 pt0 pclk psel penable pwrite pa5 pa4 pa3 pa2 pa1 pa0 pw31 pw30 pw29 pw28 pw27
+ pw26 pw25 pw24 pw23 pw22 pw21 pw20 pw19 pw18 pw17 pw16 pw15 pw14 pw13 pw12 pw11 pw10 pw9 pw8 pw7 pw6 pw5 pw4
+ pw3 pw2 pw1 pw0] [d_clk d_d16 d_refclk d_rst_n d_early d_dec d_late d_ahead d_start_track d_nsel1 d_nsel0 d_pb4 d_pb3 d_pb2
+ d_pb1 d_pb0 d_pf7 d_pf6 d_pf5 d_pf4 d_pf3 d_pf2 d_pf1 d_pf0 d_pt7 d_pt6 d_pt5 d_pt4 d_pt3 d_pt2 d_pt1 d_pt0 d_pclk
+ d_psel d_penable d_pwrite d_pa5 d_pa4 d_pa3 d_pa2 d_pa1 d_pa0 d_pw31 d_pw30 d_pw29 d_pw28 d_pw27 d_pw26
+ d_pw25 d_pw24 d_pw23 d_pw22 d_pw21 d_pw20 d_pw19 d_pw18 d_pw17 d_pw16 d_pw15 d_pw14 d_pw13 d_pw12 d_pw11
+ d_pw10 d_pw9 d_pw8 d_pw7 d_pw6 d_pw5 d_pw4 d_pw3 d_pw2 d_pw1 d_pw0] to_digital
Alogic [d_clk d_d16 d_refclk d_rst_n d_early d_dec d_late d_ahead d_start_track d_nsel1 d_nsel0 d_pb4 d_pb3 d_pb2 d_pb1 d_pb0
+ d_pf7 d_pf6 d_pf5 d_pf4 d_pf3 d_pf2 d_pf1 d_pf0 d_pt7 d_pt6 d_pt5 d_pt4 d_pt3 d_pt2 d_pt1 d_pt0 d_pclk d_psel
+ d_penable d_pwrite d_pa5 d_pa4 d_pa3 d_pa2 d_pa1 d_pa0 d_pw31 d_pw30 d_pw29 d_pw28 d_pw27 d_pw26 d_pw25
+ d_pw24 d_pw23 d_pw22 d_pw21 d_pw20 d_pw19 d_pw18 d_pw17 d_pw16 d_pw15 d_pw14 d_pw13 d_pw12 d_pw11 d_pw10
+ d_pw9 d_pw8 d_pw7 d_pw6 d_pw5 d_pw4 d_pw3 d_pw2 d_pw1 d_pw0] [d_band4 d_band3 d_band2 d_band1 d_band0
+ d_fine7 d_fine6 d_fine5 d_fine4 d_fine3 d_fine2 d_fine1 d_fine0 d_trim7 d_trim6 d_trim5 d_trim4 d_trim3 d_trim2
+ d_trim1 d_trim0 d_dither2 d_dither1 d_dither0 d_inj_en d_align d_mode_trim d_nsel_out1 d_nsel_out0 d_sel_pll
+ d_ref_dead d_prdata31 d_prdata30 d_prdata29 d_prdata28 d_prdata27 d_prdata26 d_prdata25 d_prdata24
+ d_prdata23 d_prdata22 d_prdata21 d_prdata20 d_prdata19 d_prdata18 d_prdata17 d_prdata16 d_prdata15
+ d_prdata14 d_prdata13 d_prdata12 d_prdata11 d_prdata10 d_prdata9 d_prdata8 d_prdata7 d_prdata6 d_prdata5
+ d_prdata4 d_prdata3 d_prdata2 d_prdata1 d_prdata0 d_pready d_lock d_lor d_cal_fail d_state2 d_state1
+ d_state0] datum_inject_logic
Aout [d_band4 d_band3 d_band2 d_band1 d_band0 d_fine7 d_fine6 d_fine5 d_fine4 d_fine3 d_fine2 d_fine1 d_fine0
+ d_trim7 d_trim6 d_trim5 d_trim4 d_trim3 d_trim2 d_trim1 d_trim0 d_dither2 d_dither1 d_dither0 d_inj_en d_align
+ d_mode_trim d_nsel_out1 d_nsel_out0 d_sel_pll d_ref_dead d_prdata31 d_prdata30 d_prdata29 d_prdata28
+ d_prdata27 d_prdata26 d_prdata25 d_prdata24 d_prdata23 d_prdata22 d_prdata21 d_prdata20 d_prdata19
+ d_prdata18 d_prdata17 d_prdata16 d_prdata15 d_prdata14 d_prdata13 d_prdata12 d_prdata11 d_prdata10 d_prdata9
+ d_prdata8 d_prdata7 d_prdata6 d_prdata5 d_prdata4 d_prdata3 d_prdata2 d_prdata1 d_prdata0 d_pready d_lock
+ d_lor d_cal_fail d_state2 d_state1 d_state0] [band4 band3 band2 band1 band0 fine7 fine6 fine5 fine4 fine3
+ fine2 fine1 fine0 trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 dither2 dither1 dither0 inj_en align mode_trim
+ nsel_out1 nsel_out0 sel_pll ref_dead prdata31 prdata30 prdata29 prdata28 prdata27 prdata26 prdata25 prdata24
+ prdata23 prdata22 prdata21 prdata20 prdata19 prdata18 prdata17 prdata16 prdata15 prdata14 prdata13 prdata12
+ prdata11 prdata10 prdata9 prdata8 prdata7 prdata6 prdata5 prdata4 prdata3 prdata2 prdata1 prdata0 pready
+ lock lor cal_fail state2 state1 state0] to_analog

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
Btrim trim_code 0 V = (-128*v(trim7) + 64*v(trim6) + 32*v(trim5) + 16*v(trim4) + 8*v(trim3)
+ + 4*v(trim2) + 2*v(trim1) + v(trim0)) / {supply}

.options method=trap
.save fine_code band_code state_code trim_code
.tran 1p 1.04u 0 1p

.control
run
meas tran fine_reset avg v(fine_code) from=5n to=15n
meas tran band_reset avg v(band_code) from=5n to=15n
meas tran trim_reset avg v(trim_code) from=5n to=15n
meas tran state_track avg v(state_code) from=100n to=200n
meas tran fine_start avg v(fine_code) from=40n to=104n
meas tran fine_dec_high avg v(fine_code) from=456n to=520n
meas tran fine_dec_low avg v(fine_code) from=976n to=1.04u
let ftl_fall = fine_start - fine_dec_high
let ftl_rise = fine_dec_low - fine_dec_high
let ftl_direction_ok = (ftl_fall gt 2) & (ftl_rise gt 2)
let trim_preset_ok = abs(trim_reset + 91) lt 0.01
let state_track_ok = abs(state_track - 4) lt 0.01
echo "fine_reset = $&fine_reset"
echo "band_reset = $&band_reset"
echo "trim_reset = $&trim_reset"
echo "state_track = $&state_track"
echo "fine_start = $&fine_start"
echo "fine_dec_high = $&fine_dec_high"
echo "fine_dec_low = $&fine_dec_low"
echo "ftl_fall = $&ftl_fall"
echo "ftl_rise = $&ftl_rise"
echo "ftl_direction_ok = $&ftl_direction_ok"
echo "trim_preset_ok = $&trim_preset_ok"
echo "state_track_ok = $&state_track_ok"
if (ftl_direction_ok eq 0) | (trim_preset_ok eq 0) | (state_track_ok eq 0)
  quit 1
end
.endc
.end
