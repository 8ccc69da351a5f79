# Loop logic

The loop logic runs on `fb_clk`, the 250 MHz divided ring clock, and drives the DCO's band and fine DACs, the trim DAC, the PFD dither and the PWC's frame signals. A sequencer steps it through ACQUIRE, INJECT, TRIM and TRACK after reset. `rst_n` clears every flop asynchronously and its release is synchronised by two flops, so the first state change comes three `fb_clk` edges after `rst_n` rises.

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
| | `below_floor` | out | 1 | div16_clk | the ring ran below 2.46 GHz over the last window, too slow for a 4-period flag (for a band floor in the sequencer) |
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

## Loss of reference

The reference clocks nothing but `ref_gray_count`, a 2-bit Gray count of its rising edges. `lor_detector` reads that count on `div16_clk` through a single flop (`ref_sample`) and compares each sample with the one before. A sample that differs is a move. The detector counts the `div16_clk` cycles since the last move and sets `lor` when the count reaches k.

We learn k from the reference itself. A gap is the number of div16 cycles from one move to the next, and k is one more than the longest gap seen over the last one to two windows of 64 cycles. A locked ring gives gaps of 1 at N = 14 and 16 and of 1 and 2 at N = 18, so k is 2, 2 and 3. Until the first window has been seen we assume a gap of 2, and gaps count only from the first move after reset, because the first one starts at an arbitrary point.

When every div16 cycle is well over a reference period long, a late sample of an edge near a div16 edge can't leave a cycle empty, so a single empty cycle already means the reference has stopped. The detector also counts the reference's steps over each window, and with 72 or more (a div16 cycle of at least 1.125 reference periods, which is a ring at 3.56 GHz or below, N = 14 included) it flags at k = 1. The flag clears after 64 moves in a row with no gap reaching k.

### Latency

The last edge is sampled up to one div16 cycle after it happens. The comparison is registered at the next edge, and the counter reaches k at k edges after that. Measured from the first missing edge, the worst case is therefore (2 + k) div16 cycles less one reference period. With T16 the div16 period and T the reference period:

| Ring | T16 / T | k | Worst latency |
|---|---|---|---|
| 3.5 GHz, N = 14, locked | 1.143 | 1 | 3 T16 − T = 2.43 T |
| 4.0 GHz, N = 16, locked | 1.0 | 2 | 4 T16 − T = 3.0 T |
| 4.5 GHz, N = 18, locked | 0.889 | 3 | 5 T16 − T = 3.44 T |
| 3.2 GHz, off lock | 1.25 | 1 | 2.75 T |
| 2.4 GHz, off lock | 1.667 | 1 | 4.0 T |
| 2.36 GHz (band 0 in the logic bench) | 1.695 | 1 | 4.08 T |

Every ring at 2.4 GHz or more is flagged within 4 reference periods. Below that a div16 cycle is too long, so the sequencer must keep the ring at 2.4 GHz or above while the detector is armed. `below_floor` helps with that. It is set when a window held more than 104 reference edges, which is a ring below 2.46 GHz, and it clears on the first window that held fewer. The band DACs' reach moves with the corner, so a floor taken from this flag holds where a fixed floor band would not.

### Timing exception

`ref_sample` is the only flop between `ref_clk` and `div16_clk` logic, and it may go metastable. A second flop would add a div16 cycle, which at N = 18 gives 4.3 periods. We keep the one flop and give it most of a cycle to settle instead. flow/datum_inject_logic.sdc declares the four clocks asynchronous and holds every path from `ref_sample` to 500 ps, so at the 2.0 ns target at least 1.5 ns of each cycle is left for resolution. The Gray code changes one bit per edge, so a sample that resolves either way reads the old or the new count, and the move is seen one cycle late at worst.

## Clock switch

`clock_switch` drives the `clk_mux` leaf's `sel_pll` and `ref_dead` from `div16_clk`. The output starts on the reference. It moves to the ring the first time `lock` is seen with the bypass bit clear and stays there through later losses of lock, HOLD included. Setting bypass brings it back to the reference, and clearing bypass moves it to the ring again once `lock` is high. `lock` and `bypass` enter through two-flop synchronisers.

If the reference dies while it is selected, the mux's reference-side enable flop gets no more edges and could never hand over. So when `lor` rises with the reference selected, `ref_dead` and `sel_pll` rise together at the next `div16_clk` edge. The mux clears its reference side asynchronously and starts the ring side. Both fall again when `lor` clears, and the reference returns through the mux's own flop on a falling reference edge. Both outputs are flops, because a glitch on `ref_dead` would cut a live reference pulse.

| Situation | `sel_pll` | `ref_dead` |
|---|---|---|
| after reset, before the first lock | 0 | 0 |
| locked once, bypass clear | 1 | 0 |
| bypass set, reference running | 0 | 0 |
| reference dead while selected | 1 | 1 |
| reference dead while the ring is selected | 1 | 0 |

## Registers

`apb_registers` is an APB slave on `pclk` with word addresses. A write to addresses 0 to 5 completes at once when no earlier write is in flight, toggles `config_toggle` and holds the whole configuration still until `register_receiver` on `fb_clk` returns the toggle. A second write in that time waits with `pready` low, for two to four `fb_clk` cycles and two `pclk` cycles. Reads never wait. The receiver takes a pending write at an `fb_clk` edge where `frame_boundary` is high, so the core sees `load` for one cycle with every value already updated and `written` naming the register. A CONTROL write carries N and bypass together, so the sequencer compares N with its own before restarting ACQUIRE.

Status flows the other way through a second toggle pair. The `pclk` side asks for a snapshot as soon as the last one has arrived, and the receiver captures the fb_clk status in one cycle and holds it, so a read of STATUS, LIVE or GAIN_CAL returns one coherent set a few cycles old. `lor`, `sel_pll` and `ref_dead` come from `div16_clk` through their own two-flop synchronisers.

| Address | Name | Access | Bits | Reset |
|---|---|---|---|---|
| 0x00 | CONTROL | rw | [1:0] N select (0, 1, 2 for N = 14, 16, 18), [4] bypass | `preset_nsel` until written, bypass 0 |
| 0x01 | KP | rw | [4:0] mantissa, [11:8] shift | 19, 6 |
| 0x02 | KI | rw | [4:0] mantissa, [11:8] shift | 1, 8 |
| 0x03 | KF | rw | [4:0] mantissa, [11:8] shift | 1, 4 |
| 0x04 | GEARS | rw | [1:0] number of gears, [6:4] Kp bits a gear, [10:8] Ki bits a gear | 3, 3, 3 |
| 0x05 | CODES | rw | [4:0] band, [15:8] fine, [22:16] trim | 16, 128, 0 |
| 0x08 | STATUS | r | [2:0] state, [4] lock, [5] lor, [6] cal_fail, [8] sel_pll, [9] ref_dead, [12] write in flight | |
| 0x09 | LIVE | r | [4:0] band, [15:8] fine, [22:16] trim, [25:24] N select | |
| 0x0a | GAIN_CAL | r | [15:0] loop-gain calibration factor as the core gives it | |

A gain is mantissa / 2^shift fine steps. Unused bits read 0, and writes to read-only or unused addresses are ignored. The reset values equal the loop's built-in gains, so a part that is never written runs as before.

## Logic bench

bench/logic.py is the sign-off bench `logic`. It compiles bench/logic_bench.sv with the block models of model/ and every file in rtl/, then runs one case a simulation, each with its own parameter file written from the script's table. Every case prints one line a check, and the script prints the failed checks as `miss` lines, then `failures`, `reset_unknown_outputs`, `lor_detect_periods` (the worst latency over every LOR case, from the first missing edge to `lor`) and `cpu_s`. A case that does not finish, prints a simulator error or a line that does not parse stops the bench with a non-zero exit. scripts/logic_results.py reads the output, and tests/test_logic_results.py tests it. `make logic-bench` runs it outside signoff.

The block models take round numbers near the first landing's tt figures, and no corner: Kdco 0.5 MHz a step, 160 fine steps a band and 4.0 GHz at band 20, fine 128, so the bands span 2.36 to 4.94 GHz. The comparator's offset sigma is 7 ps against a 0.9 ps trim step, so 4 sigma is 31 codes. The PDR is −40° · sin(2φ), with lock points half a cycle apart.

| Case | What it does | Passes when |
|---|---|---|
| reset | all outputs during reset and 20 periods after release, `start_track` low and high | no X or Z |
| lor_sweep | detector harness with an ideal locked ring at N = 14, 16, 18, the div16 edge placed at each of 16 ring cycles 20 ps after and before a reference edge, the reference stopped high and low (192 deaths) | no false flag, `lor` within 4 periods, `ref_dead` and `sel_pll` one div16 cycle later, `below_floor` low |
| lowest_ring | loop started on band 0, fine 1, reference stopped after 300 periods, then the harness at that ring frequency over 32 death phases | `lor` within 4 periods, `below_floor` high |
| dead_reference | reference stopped in ACQUIRE while it is the selected output, then restarted | HOLD, `ref_dead` and `sel_pll` up and down once each |
| register_map | reset values, read-back, a write issued while another is in flight, a write to STATUS, LIVE against the outputs, bypass set and cleared while locked | every value as in the map, the second write waits, the output goes to the reference and back to the ring with TRACK held |
| register_writes | locked at N = 16, writes to KP, KF, GEARS and CODES with the last `pclk` edge at 16 phases of `fb_clk` | band never moves, lock and TRACK held, read-back and STATUS right |
| cold_start, trim_plus_4sigma, trim_minus_4sigma | cold start two bands low with offsets of 5 ps and ±28 ps | lock within 25 µs, no CAL_FAIL, trim within 2 codes of the offset |
| trim_past_rail | offset of 64 codes | CAL_FAIL, trim at its rail, no unknown output |
| ftl_rail_low, ftl_rail_high | locked, then the free ring moved 200 MHz so the FTL runs into a fine rail | loss of lock, no fine wrap, lock again, no CAL_FAIL |
| band_rail | N = 18 with the top band 200 MHz short | CAL_FAIL, no fine wrap |
| n_change | locked at N = 16, CONTROL written to N = 14 | ACQUIRE, lock at N = 14, no CAL_FAIL |
| outage_acquire | reference stopped 2 µs into ACQUIRE for 2 µs | HOLD, lock afterwards, no CAL_FAIL |
| outage_drift_hold | reference stopped in TRACK, ring moved 40 MHz during HOLD | HOLD, lock afterwards, no CAL_FAIL |
| slip_1 to slip_4 | locked, ring retarded by one to four output cycles | lock drops, lock again, fine within 16 codes |

A fine wrap is a jump of more than 128 codes with the band steady for two cycles, since a spill moves the fine code by a band one cycle after the band.
