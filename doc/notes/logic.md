# Loop logic

The loop logic runs on `fb_clk`, the 250 MHz divided ring clock, and drives the DCO's band and fine DACs, the trim DAC, the PFD dither and the PWC's frame signals. A sequencer steps it through ACQUIRE, INJECT, TRIM and TRACK after reset. `rst_n` clears every flop asynchronously and its release is synchronised by two flops, so the first state change comes three `fb_clk` edges after `rst_n` rises.

## Reference, clock-switch and register blocks

Three more domains sit beside `fb_clk`. The reference clocks only a 2-bit Gray count (`ref_gray_count`), `div16_clk` clocks the loss-of-reference detector (`lor_detector`) and the mux select (`clock_switch`), and `pclk` clocks the APB registers (`apb_registers`, which holds its own `fb_clk` receiver, `register_receiver`). The top instantiates them with these ports.

| Module | Port | Dir | Width | Domain | Use |
|---|---|---|---|---|---|
| `ref_gray_count` | `ref_clk`, `rst_n` | in | 1 | | reference, asynchronous reset |
| | `count` | out | 2 | ref_clk | Gray count of rising reference edges |
| `lor_detector` | `div16_clk`, `rst_n` | in | 1 | | |
| | `arm` | in | 1 | div16_clk | low holds `lor` and the gap counter at zero (tie high, or drive from a synchronised sequencer bit) |
| | `ref_count` | in | 2 | ref_clk | `count` of `ref_gray_count`, read through one flop |
| | `lor` | out | 1 | div16_clk | loss of reference, a flop |
| `clock_switch` | `div16_clk`, `rst_n` | in | 1 | | |
| | `lock` | in | 1 | fb_clk | synchronised inside |
| | `bypass` | in | 1 | pclk | from `apb_registers`, synchronised inside |
| | `lor` | in | 1 | div16_clk | from `lor_detector` |
| | `sel_pll`, `ref_dead` | out | 1 | div16_clk | to the `clk_mux` leaf, both flops |
| `apb_registers` | `pclk`, `fb_clk`, `rst_n` | in | 1 | | |
| | `psel`, `penable`, `pwrite`, `paddr[5:0]`, `pwdata[31:0]` | in | | pclk | APB |
| | `prdata[31:0]`, `pready` | out | | pclk | APB |
| | `preset_nsel` | in | 2 | static | N until the CONTROL register is first written |
| | `bypass` | out | 1 | pclk | to `clock_switch` |
| | `frame_boundary` | in | 1 | fb_clk | a pending write is taken at an edge where this is high |
| | `load` | out | 1 | fb_clk | high for one cycle once the values below hold the new write |
| | `written` | out | 6 | fb_clk | which register that write went to, one bit per address 0 to 5 |
| | `nsel` | out | 2 | fb_clk | N register (`preset_nsel` until written) |
| | `kp_mantissa`, `kp_shift`, `ki_mantissa`, `ki_shift`, `kf_mantissa`, `kf_shift` | out | 5, 4 each | fb_clk | loop gains, gain = mantissa / 2^shift fine steps |
| | `gear_count`, `kp_gear_bits`, `ki_gear_bits` | out | 2, 3, 3 | fb_clk | gears |
| | `manual_band`, `manual_fine`, `manual_trim` | out | 5, 8, 7 | fb_clk | codes of the last CODES write |
| | `state`, `lock`, `cal_fail`, `band`, `fine`, `trim`, `gain_factor[15:0]` | in | | fb_clk | read back through a snapshot handshake |
| | `lor`, `sel_pll`, `ref_dead` | in | 1 each | div16_clk | read back through two-flop synchronisers |

| Module | File | Job |
|---|---|---|
| `datum_inject_logic` | rtl/datum_inject_logic.sv | top, preset pass-through during load |
| `reset_sync` | rtl/reset_sync.sv | asynchronous assert, synchronised release |
| `sequencer` | rtl/sequencer.sv | states, gears, early/late balance, output enables |
| `loop_filter` | rtl/loop_filter.sv | PI filter, FTL, spill into the band, fine limits |
| `mash11` | rtl/mash11.sv | MASH 1-1 on the 16 fraction bits |
| `trim_loop` | rtl/trim_loop.sv | trim accumulator, gear change, reversal count, first-order modulator |
| `pwc_frame` | rtl/pwc_frame.sv | `align` and the decision sample |
| `dither_lfsr` | rtl/dither_lfsr.sv | 3-bit dither code for the PFD load DAC |
| `ref_gray_count` | rtl/ref_gray_count.sv | Gray count of reference edges |
| `lor_detector` | rtl/lor_detector.sv | loss-of-reference flag on `div16_clk` |
| `clock_switch` | rtl/clock_switch.sv | `sel_pll` and `ref_dead` for the clock mux |
| `apb_registers` | rtl/apb_registers.sv | APB register block on `pclk` |
| `register_receiver` | rtl/register_receiver.sv | `fb_clk` side of the register crossing |

## Ports

The port order below is the order d_cosim maps, inputs first. Each bus is listed MSB first, which is also the bit order the Icarus shim uses.

| Port | Dir | Width | Use |
|---|---|---|---|
| `fb_clk` | in | 1 | 250 MHz divided ring clock |
| `rst_n` | in | 1 | asynchronous reset, active low |
| `early` | in | 1 | PFD bit, 1 when the reference leads the feedback |
| `dec` | in | 1 | PWC decision, 1 when EN is wider than the free pulse |
| `start_track` | in | 1 | static, go from reset straight to TRACK on the preset codes |
| `nsel` | in | 2 | divide ratio (not used yet) |
| `preset_band` | in | 5 | band loaded at reset release |
| `preset_fine` | in | 8 | fine integer loaded at reset release, held within 1 to 253 |
| `preset_trim` | in | 7 | trim code loaded at reset release (two's complement) |
| `band` | out | 5 | band DAC code |
| `fine` | out | 8 | fine DAC code from the MASH 1-1 |
| `trim` | out | 7 | trim DAC code, two's complement, −64 to +63 |
| `dither` | out | 3 | PFD load DAC code, 0 outside ACQUIRE |
| `inj_en` | out | 1 | injection on in INJECT, TRIM and TRACK |
| `align` | out | 1 | PWC frame start, high one period in two |
| `mode_trim` | out | 1 | PWC compares two free pulses (TRIM) |
| `state` | out | 3 | sequencer state |

Every output is a flop or a mux of flops and static inputs. While the sequencer is in its load state (which includes reset) `band`, `fine` and `trim` show the preset inputs directly, so the DCO runs on the preset codes from time zero and nothing steps when the registers take over. The pass-through applies the same 1 to 253 limit to `preset_fine` as the load does.

## States

| Code | State | What runs | Leaves when |
|---|---|---|---|
| 0 | START | presets loaded, outputs show the presets | next edge, to TRACK if `start_track` is high, else ACQUIRE |
| 1 | ACQUIRE | PI filter with gears, spill, dither | a balanced window in the final gear |
| 2 | INJECT | filter frozen, `inj_en` high | 64 periods |
| 3 | TRIM | trim loop, `mode_trim` high | 8 decision reversals after the trim's gear change |
| 4 | TRACK | FTL, trim modulator keeps running | (lock and loss of lock not built yet) |

ACQUIRE counts `early` over windows of 256 periods. A window is balanced when its count lies within 128 ± 16 and the band did not spill during it. Each balanced window moves the PI filter down one gear, and a balanced window in the final gear ends ACQUIRE. We use this in place of a cycle-slip test, because the slip detector needs the reference-domain count, which comes with the LOR detector. A tri-state PFD that slips keeps giving the same sign, so a slipping loop never shows a balanced window.

## Loop filter

The integral accumulator has 8 integer and 16 fraction bits. The word passed to the MASH is the next integral plus the proportional term, so the fine code answers `early` in the same cycle (one `fb_clk` of latency from the `early` sample to the DAC). Both the integral and the word are held within 1.0 and 253.FFFF, because the MASH 1-1 adds −1 to +2 and 254 would emit 256.

| Parameter | Default | Value in fine steps |
|---|---|---|
| `KP_MANTISSA`, `KP_SHIFT` | 19, 6 | Kp = 0.297 |
| `KI_MANTISSA`, `KI_SHIFT` | 1, 8 | Ki = 0.0039 per period |
| `KF_MANTISSA`, `KF_SHIFT` | 1, 4 | Kf = 1/16 per decision |
| `BAND_STEP` | 160 | one band in fine codes |
| `KP_GEAR_BITS`, `KI_GEAR_BITS` | 3, 3 | each gear above the last multiplies Kp and Ki by 8 |
| `GEARS` (sequencer) | 3 | Kp = 19 and Ki = 0.25 in the first gear |

Early = 1 means the reference leads, so the DCO must speed up and the code rises. In ACQUIRE, when the integer would pass 253 the band steps up by one and the integral drops by `BAND_STEP`, and below 1 the band steps down and the integral rises by the same amount. At band 0 or 31 the integral is simply held. The spill is enabled in ACQUIRE only. In TRACK a band step would be a large frequency jump in the middle of lock, so the FTL is held at the fine limits instead.

In TRACK each valid decision moves the integral by Kf. A decision of 1 means the EN pulse, which holds the injected edge, was wider than the free pulse, so the free ring runs fast and the code falls.

## PWC frames and trim

`align` toggles on every `fb_clk` edge outside START. `dec` is sampled at the edge where `align` rises, so it belongs to the frame that just ended. The first sample after any state change is dropped because its frame was measured partly under the old state. We sample `dec` through one flop. The StrongARM settles it at slot 2, more than a reference period before the sample, and it stays put until the next strobe.

The trim accumulator is signed with 7 integer and 3 fraction bits. For the first 64 decisions in TRIM each decision moves it by one code, then by 1/8 code. A decision of 1 raises the trim, because a higher code makes a 1 less likely. A reversal is a decision that differs from the one before it, and TRIM ends on the eighth reversal after the gear change. A first-order modulator adds the fraction's carry to the integer once a frame, and the accumulator is held within −64.0 and +63.0 so the code never wraps.

## Dither

A plain 3-bit LFSR never shows 000, which would leave the dither one step short of ±a and off centre. We flip the feedback when the two kept bits are zero, which splices 000 into the sequence, so all eight codes come once every eight periods. The dither is 0 outside ACQUIRE.

## d_cosim

The logic runs in ngspice through XSPICE d_cosim with Icarus. Build the VVP file in the run folder and point `sim_args` at it (absolute or relative to where ngspice runs).

```
iverilog -g2012 -s datum_inject_logic -o datum_inject_logic.vvp rtl/*.sv
```

```
.model datum_inject_logic d_cosim simulation="ivlng" sim_args=["datum_inject_logic.vvp"] delay=1p
.model to_digital adc_bridge(in_low=0.35 in_high=0.35 rise_delay=1p fall_delay=1p)
.model to_analog dac_bridge(out_low=0 out_high=0.7 out_undef=0.35 input_load=1f t_rise=10p t_fall=10p)
```

The instance lists the 27 input bits, then the 29 output bits, each bus MSB first (bench/cosim_smoke.sp has the full lines). The shim takes the first root module it finds, so `-s datum_inject_logic` names the root and a testbench is never compiled into the VVP file.

## Testbench

tests/rtl/tb_logic.sv drives the loop filter, the MASH and the trim loop on their own, then the top module. For the start-up it closes the loop around a small behavioural DCO, PFD and PWC. The DCO runs at `band` × 160 + `fine` fine steps, each step of error moves the feedback edge by 0.5 ps a period, the PFD's memory is held to one period, and the PWC sees a comparator offset that the trim must cancel. It prints one line per check and a closing line, and ends with `$fatal` when a check fails.

| Check | What it shows |
|---|---|
| `reset_no_unknown_output` | no X or Z on any output during reset and after release, with `start_track` low and high |
| `pi_early_raises_code`, `pi_late_lowers_code` | Ki into the integral and Kp into the word, each with the right sign |
| `spill_up_one_band`, `spill_down_one_band` | band ±1 and the integral moved back by 160 codes |
| `rail_high_held`, `rail_low_held` | at band 31 and band 0 the integer stays in 1 to 253 and the code in 252 to 255 or 0 to 3 |
| `ftl_dec_lowers_fine` | Kf per decision, dec = 1 lowers the code |
| `mash_mean_equals_fraction` | over 2^16 cycles the code's mean is the fraction within one count, and every code is within −1 to +2 |
| `trim_gear_change`, `trim_exit_on_eight_reversals` | one code a decision for 64 decisions, then 1/8, and done on the eighth reversal |
| `trim_modulator_mean`, `trim_held_at_rails` | the modulated code averages the accumulator and never wraps |
| `ftl_sign_in_track` | with `start_track` the first decision is dropped and the rest move the code by Kf |
| `align_every_second_period`, `dither_covers_eight_codes` | frame timing and the dither sequence |
| `cold_start_in_band`, `cold_start_with_spill` | START, ACQUIRE, INJECT, TRIM and TRACK in order, trim within 2 codes of the offset, code within 4 steps of the target |

```
iverilog -g2012 -o tb_logic.vvp rtl/*.sv tests/rtl/tb_logic.sv && vvp -n tb_logic.vvp
verilator --lint-only -Wall --top-module datum_inject_logic rtl/*.sv
verilator --lint-only -Wall --timing --top-module tb_logic rtl/*.sv tests/rtl/tb_logic.sv
```

## Design failures

**Double clocking through adc_bridge.** The first smoke run moved the fine code twice as fast as Kf allows. The bridge had `in_low = 0.3` and `in_high = 0.4`, and between them it outputs X. Icarus takes both 0 to X and X to 1 as rising edges, so every `fb_clk` edge clocked the logic twice. The fix is a single threshold (`in_low = in_high = 0.35`) on every bridge into the logic.

**Slow, ringing acquisition.** With Kp doubled and Ki quadrupled per gear, the behavioural loop in the testbench took 16 000 periods to leave ACQUIRE from 70 MHz off. With a bang-bang detector the loop slews at Ki per period, overshoots by the phase that the tri-state PFD remembers, and only Kp removes energy at each crossing, so it rang for many windows before a window balanced. Raising Kp with Ki (×8 each per gear, three gears) cut this to about 2 000 periods. These gear settings are first guesses that the model must confirm against the measured Kdco and dither step.

**Testbench crash in Icarus.** vvp stopped with a segmentation fault before its first line when a queue was declared inside an automatic task. The queue now lives at module level and is cleared at the start of each run.

**Icarus sensitivity warnings.** Icarus reports "constant selects in always_* processes are not fully supported" for part-selects inside `always_comb`. The affected expressions were moved to continuous assignments or casts, so the build is quiet.

## Results

All figures come from RTL simulation, with no corner, since the logic has no transistors.

| Run | Figure | Value |
|---|---|---|
| tests/rtl/tb_logic.sv, Icarus 13.0 | closing line | `logic: 18 passed, 0 failed` |
| tests/rtl/tb_logic.sv, behavioural loop, start 140 fine steps low in the target band | periods from reset to TRACK | 2017 |
| tests/rtl/tb_logic.sv, behavioural loop, start 140 fine steps low one band below | periods from reset to TRACK | 2011 |
| tests/rtl/tb_logic.sv, behavioural loop, offset 9.3 ps and −14.6 ps | trim code in TRACK | 9 and −14 |
| bench/cosim_smoke.sp, ngspice 45 d_cosim | mean fine code before the first decisions (preset 128) | 127.75 |
| bench/cosim_smoke.sp | mean fine code after 0.5 µs of `dec` = 1 | 124.47 |
| bench/cosim_smoke.sp | mean fine code after a further 0.5 µs of `dec` = 0 | 128.06 |
| verilator 5.046 `--lint-only -Wall` on rtl/*.sv, and with `--timing` on the testbench | warnings | 0 |
