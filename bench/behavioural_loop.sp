behavioural loop: TRACK at 4.0 GHz (N = 16) from calibrated codes, ring 30 degrees off the injection

* Stand-ins first: the first definition of a subckt wins, so a transistor leaf included
* ahead of its stand-in replaces it.
.include bench/behavioural/primitives.sp
.include bench/behavioural/dco.sp
.include bench/behavioural/cscs.sp
.include bench/behavioural/ref_buffer.sp
.include bench/behavioural/fb_divider.sp
.include bench/behavioural/pfd_bb.sp
.include bench/behavioural/pwc.sp
.include bench/behavioural/out_buffer.sp
.include bench/behavioural/clk_mux.sp
.include bench/behavioural/logic_cosim.sp
.include spice/datum_inject_analog.sp

.param vdd=0.7
.param f_ref=250e6 t_ref=1n
.param n_div=16 preset_band=16 preset_fine=128 preset_trim=0
.param f_out={n_div*f_ref}

* Free ring 2 MHz fast at the preset codes
.param free_offset=2e6
.param dco_f0={f_out-preset_band*dco_band_step-preset_fine*dco_kdco+free_offset}
.param dco_fphase={f_out}

* Icarus evaluates the logic only on an input event, so its clock gets one edge at 10 ps,
* in reset, and the codes show the presets from about 30 ps. The ring starts at 100 ps.
.param dco_start=100p

* The logic enters TRACK on the third fb_clk edge after reset, so the first kick comes on
* the fourth reference edge. The middle of its charge packet is 3.5 ps after inj_p crosses.
* The ring starts 30 degrees ahead of its lock point at that kick. Because the free ring is
* fast, the lock point itself sits lock_shift ahead of the kick: there each kick takes back
* the phase the ring gains in one period.
.param t_kick={t_ref+3/f_ref+refbuf_delay+3.5p}
.param lock_shift={90/3.14159265*asin(720*free_offset/f_ref/inj_ppp)}
.param ring_cycles={(f_out+free_offset)*(t_kick-dco_start)}
.param start_cycles={(30+lock_shift+inj_lock)/360-ring_cycles}
.param dco_phase={360*(start_cycles-floor(start_cycles))}

* Divider count at the start, so that the ring edge before each kick returns it to 0
.param edges_before={floor(ring_cycles+dco_phase/360)}
.param div_count={n_div-edges_before+n_div*floor(edges_before/n_div)}
.param pwc_center={n_div}
.csparam t_ref={t_ref} f_ref={f_ref} f_out={f_out}

Vdd vdd 0 {vdd}

* Reference through a source resistance
Vref ref_source 0 PULSE(0 {vdd} {t_ref-8p} 15p 15p {0.5/f_ref-15p} {1/f_ref})
Rref ref_source ref_in 1k
Cref ref_in 0 2f

* Analog blocks, output on the PLL side of the mux. Nets carry no brackets, which XSPICE
* would take for vectors inside the logic's bridges.
Xdut vdd 0 ref_in clk_out band4 band3 band2 band1 band0
+ fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 nsel1 nsel0 dither2 dither1 dither0
+ inj_en align mode_trim trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0
+ sel_pll ref_dead fb_clk early late ahead dec div16_clk datum_inject_analog
Cclock_tree clk_out 0 20f
Vsel_pll sel_pll 0 {vdd}
Vref_dead ref_dead 0 0

* Logic: straight to TRACK from the preset codes
Xlogic vdd 0 logic_clock ref_in rst_n early dec late ahead start_track nsel1 nsel0
+ preset_band4 preset_band3 preset_band2 preset_band1 preset_band0
+ preset_fine7 preset_fine6 preset_fine5 preset_fine4 preset_fine3 preset_fine2 preset_fine1 preset_fine0
+ preset_trim7 preset_trim6 preset_trim5 preset_trim4 preset_trim3 preset_trim2 preset_trim1 preset_trim0
+ band4 band3 band2 band1 band0 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0
+ trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 dither2 dither1 dither0
+ inj_en align mode_trim state2 state1 state0 datum_inject_logic
Vrst rst_n 0 PWL(0 0 0.3n 0 0.32n {vdd})
Vboot boot 0 PWL(0 0 10p 0 25p {vdd} 40p {vdd} 55p 0)
Blogic_clock logic_clock 0 V=(time < 60p) ? v(boot) : v(fb_clk)
Vtrack start_track 0 {vdd}
.param nsel={(n_div-14)/2}
Vnsel1 nsel1 0 {vdd*floor(nsel/2)}
Vnsel0 nsel0 0 {vdd*(nsel-2*floor(nsel/2))}
Vpb4 preset_band4 0 {vdd*(floor(preset_band/16)-2*floor(preset_band/32))}
Vpb3 preset_band3 0 {vdd*(floor(preset_band/8)-2*floor(preset_band/16))}
Vpb2 preset_band2 0 {vdd*(floor(preset_band/4)-2*floor(preset_band/8))}
Vpb1 preset_band1 0 {vdd*(floor(preset_band/2)-2*floor(preset_band/4))}
Vpb0 preset_band0 0 {vdd*(floor(preset_band/1)-2*floor(preset_band/2))}
Vpf7 preset_fine7 0 {vdd*(floor(preset_fine/128)-2*floor(preset_fine/256))}
Vpf6 preset_fine6 0 {vdd*(floor(preset_fine/64)-2*floor(preset_fine/128))}
Vpf5 preset_fine5 0 {vdd*(floor(preset_fine/32)-2*floor(preset_fine/64))}
Vpf4 preset_fine4 0 {vdd*(floor(preset_fine/16)-2*floor(preset_fine/32))}
Vpf3 preset_fine3 0 {vdd*(floor(preset_fine/8)-2*floor(preset_fine/16))}
Vpf2 preset_fine2 0 {vdd*(floor(preset_fine/4)-2*floor(preset_fine/8))}
Vpf1 preset_fine1 0 {vdd*(floor(preset_fine/2)-2*floor(preset_fine/4))}
Vpf0 preset_fine0 0 {vdd*(floor(preset_fine/1)-2*floor(preset_fine/2))}
* The trim preset is two's complement, taken as 0 to 255 here
.param trim_bits={preset_trim-256*floor(preset_trim/256)}
Vpt7 preset_trim7 0 {vdd*(floor(trim_bits/128)-2*floor(trim_bits/256))}
Vpt6 preset_trim6 0 {vdd*(floor(trim_bits/64)-2*floor(trim_bits/128))}
Vpt5 preset_trim5 0 {vdd*(floor(trim_bits/32)-2*floor(trim_bits/64))}
Vpt4 preset_trim4 0 {vdd*(floor(trim_bits/16)-2*floor(trim_bits/32))}
Vpt3 preset_trim3 0 {vdd*(floor(trim_bits/8)-2*floor(trim_bits/16))}
Vpt2 preset_trim2 0 {vdd*(floor(trim_bits/4)-2*floor(trim_bits/8))}
Vpt1 preset_trim1 0 {vdd*(floor(trim_bits/2)-2*floor(trim_bits/4))}
Vpt0 preset_trim0 0 {vdd*(floor(trim_bits/1)-2*floor(trim_bits/2))}

.options method=trap xtrtol=7
.save v(ref_in) v(clk_out) v(xdut.inj_p) v(xdut.xdco.offset)
.tran 1p 174n 0 1p

.control
set num_threads=1
run

* Output phase against each injected reference edge, from the last clk_out rising edge
* before it. That edge comes before the edge's own kick wherever the ring is held, and
* settling.py folds every phase into one output period around the settled one. Each delay
* is one trig/targ pair because absolute times come back with seven digits, which is only
* 0.1 ps late in the run.
* A failed meas leaves its vector as it was, so each one starts from a value it cannot
* return and is checked before use.
let missing = 0
let first_kick = -1
meas tran first_kick when v(xdut.inj_p)=0.35 cross=1
if first_kick < 0
  let missing = missing + 1
  let first_kick = 13n
end
let first_edge = floor((first_kick - t_ref)*f_ref + 0.5) + 1
let periods = 40
let phase = vector(40)
let cycle = 1/f_out
let k = 0
while k < periods
  let edge = k + first_edge
  meas tran ref_time when v(ref_in)=0.35 rise=$&edge
  let start = ref_time - cycle
  let delay = 1
  meas tran delay trig v(ref_in) val=0.35 rise=$&edge targ v(clk_out) val=0.35 rise=1 td=$&start
  if delay = 1
    let missing = missing + 1
  end
  let phase[k] = delay*1e12
  let k = k + 1
end
meas tran offset_first avg v(xdut.xdco.offset) from=13n to=45n
meas tran offset_last avg v(xdut.xdco.offset) from=141n to=173n

echo
echo "period  output phase (ps)"
let k = 0
while k < periods
  let value = phase[k]
  echo "$&k  $&value"
  let k = k + 1
end

let last = phase[32,39]
let wander_ps = vecmax(last) - vecmin(last)
let settled_ps = mean(last)
let first_error_deg = (phase[0] - settled_ps)*1e-12*f_out*360
echo
echo "wander_ps = $&wander_ps"
echo "settled_ps = $&settled_ps"
echo "first_error_deg = $&first_error_deg"
echo "free_offset_first_mhz = $&offset_first"
echo "free_offset_last_mhz = $&offset_last"
echo "missing_measures = $&missing"
if missing > 0
  quit 1
end
.endc
.end
