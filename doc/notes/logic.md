# Loop logic

The loop logic drives the DCO's band and fine DACs, the trim DAC, the PFD dither, the PWC's frame signals, the divider select and the clock mux. Most of it runs on `fb_clk`, the 250 MHz divided ring clock: a sequencer steps the loop through ACQUIRE, INJECT, TRIM and TRACK after reset, watches for slips and a lost reference, and raises `lock` and `cal_fail`. Three small blocks sit in their own domains (the reference's Gray count on `ref_clk`, the loss-of-reference detector and clock switch on `div16_clk`, the APB registers on `pclk`). `rst_n` clears every flop asynchronously, and its release into `fb_clk` is synchronised by two flops, so the first state change comes three `fb_clk` edges after `rst_n` rises.

| Module | File | Job |
|---|---|---|
| `datum_inject_logic` | rtl/datum_inject_logic.sv | top, preset pass-through during load, crossings into `fb_clk` |
| `reset_sync` | rtl/reset_sync.sv | asynchronous assert, synchronised release |
| `sequencer` | rtl/sequencer.sv | states, gears, balance windows, HOLD, lock, timers, CAL_FAIL, N writes |
| `band_search` | rtl/band_search.sv | coarse band search at the start of ACQUIRE's first gear |
| `slip_detector` | rtl/slip_detector.sv | long and short slip checks |
| `ref_count_sync` | rtl/ref_count_sync.sv | reference edges a period, from the Gray count |
| `gain_cal` | rtl/gain_cal.sv | loop-gain calibration in ACQUIRE's last gear |
| `loop_filter` | rtl/loop_filter.sv | PI filter, FTL, spill into the band, band floor, fine limits |
| `mash11` | rtl/mash11.sv | MASH 1-1 on the 16 fraction bits |
| `trim_loop` | rtl/trim_loop.sv | trim accumulator, binary search, coarse and fine gears, reversal count, first-order modulator |
| `pwc_frame` | rtl/pwc_frame.sv | `align`, the decision sample, flip-direction alternation, trim frames in TRACK |
| `dither_lfsr` | rtl/dither_lfsr.sv | 3-bit dither code for the PFD load DAC |
| `ref_gray_count` | rtl/ref_gray_count.sv | Gray count of reference edges |
| `lor_detector` | rtl/lor_detector.sv | loss-of-reference flag on `div16_clk` |
| `clock_switch` | rtl/clock_switch.sv | `sel_pll` and `ref_dead` for the clock mux |
| `apb_registers` | rtl/apb_registers.sv | APB register block on `pclk` |
| `register_receiver` | rtl/register_receiver.sv | `fb_clk` side of the register crossing |

## Ports

The port list is the agreed one. The order below is the order d_cosim maps, inputs first, and each bus is listed MSB first, which is also the bit order the Icarus shim uses. That makes 74 input bits and 70 output bits. The trim's width is the top's one parameter, `TRIM_WIDTH` (8), which the sequencer, the trim loop and the register block take from it.

| Port | Dir | Width | Domain | Use |
|---|---|---|---|---|
| `fb_clk` | in | 1 | | divided ring clock (250 MHz), main loop clock |
| `div16_clk` | in | 1 | | ring / 16, clocks the LOR detector and the clock switch |
| `ref_clk` | in | 1 | | reference, clocks only the 2-bit Gray count |
| `rst_n` | in | 1 | async | active-low reset |
| `early` | in | 1 | fb_clk | PFD bit, 1 when the reference leads the feedback |
| `dec` | in | 1 | fb_clk | PWC decision, 1 when EN is wider than the free pulse |
| `late` | in | 1 | fb_clk | PFD bit, 1 when the feedback edge trails the reference edge by more than the PFD's late window |
| `ahead` | in | 1 | fb_clk | PFD bit, 1 when the feedback edge leads the reference edge by more than the PFD's ahead window |
| `start_track` | in | 1 | static | bring-up strap, from reset straight to TRACK on the preset codes |
| `preset_nsel` | in | 2 | static | reset value of the N register |
| `preset_band` | in | 5 | static | reset value of the band |
| `preset_fine` | in | 8 | static | reset value of the fine integer, held within 1 to 253 |
| `preset_trim` | in | 8 | static | reset value of the trim (two's complement) |
| `pclk`, `psel`, `penable`, `pwrite` | in | 1 each | pclk | APB |
| `paddr` | in | 6 | pclk | APB word address |
| `pwdata` | in | 32 | pclk | APB |
| `band` | out | 5 | fb_clk | band DAC code |
| `fine` | out | 8 | fb_clk | fine DAC code from the MASH 1-1 |
| `trim` | out | 8 | fb_clk | trim DAC code, −128 to +127 |
| `dither` | out | 3 | fb_clk | PFD load DAC code, 0 outside ACQUIRE |
| `inj_en`, `align`, `mode_trim` | out | 1 each | fb_clk | injection enable, PWC frame start, PWC trim mode |
| `nsel` | out | 2 | fb_clk | divider select |
| `sel_pll`, `ref_dead` | out | 1 each | div16_clk | clock mux select and dead-reference clear |
| `prdata` | out | 32 | pclk | APB |
| `pready` | out | 1 | pclk | APB |
| `lock`, `lor`, `cal_fail` | out | 1 each | fb_clk, div16_clk, fb_clk | status |
| `state` | out | 3 | fb_clk | sequencer state (START 0, ACQUIRE 1, INJECT 2, TRIM 3, TRACK 4, HOLD 5) |

Every output is a flop or a mux of flops and static inputs. While `rst_n` is low or the sequencer is in START, `band`, `fine`, `trim`, `nsel`, `dither`, `align`, `mode_trim` and `inj_en` come straight from the straps, so the DCO runs on the preset codes from time zero and nothing steps when the registers take over. The pass-through applies the same 1 to 253 limit to `preset_fine` as the load does.

## Reference, clock-switch and register blocks

Three more domains sit beside `fb_clk`. The reference clocks only a 2-bit Gray count (`ref_gray_count`), `div16_clk` clocks the loss-of-reference detector (`lor_detector`) and the mux select (`clock_switch`), and `pclk` clocks the APB registers (`apb_registers`, which holds its own `fb_clk` receiver, `register_receiver`). The top instantiates them with these ports.

| Module | Port | Dir | Width | Domain | Use |
|---|---|---|---|---|---|
| `ref_gray_count` | `ref_clk`, `rst_n` | in | 1 | | reference, asynchronous reset |
| | `count` | out | 2 | ref_clk | Gray count of rising reference edges |
| `lor_detector` | `div16_clk`, `rst_n` | in | 1 | | |
| | `arm` | in | 1 | div16_clk | low holds `lor` and the gap counter at zero (tie high, or drive from a synchronised sequencer bit) |
| | `ref_count` | in | 2 | ref_clk | `count` of `ref_gray_count`, read through one flop |
| | `relearn` | in | 1 | fb_clk | a toggle drops the learned k and starts a fresh window (from `band_search`, synchronised inside) |
| | `relearn_up` | in | 1 | fb_clk | held with each toggle, high when the ring is about to rise, which also drops the slow verdict |
| | `lor` | out | 1 | div16_clk | loss of reference, a flop |
| | `below_floor` | out | 1 | div16_clk | the ring ran below 2.6 GHz over the last window, close to too slow for a 4-period flag (for a band floor in the sequencer) |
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
| | `manual_band`, `manual_fine`, `manual_trim` | out | 5, 8, 8 | fb_clk | codes of the last CODES write |
| | `state`, `lock`, `cal_fail`, `band`, `fine`, `trim`, `gain_factor[15:0]` | in | | fb_clk | read back through a snapshot handshake |
| | `lor`, `sel_pll`, `ref_dead` | in | 1 each | div16_clk | read back through two-flop synchronisers |

## Sequencer

| Code | State | What runs | Leaves when | Budget | CAL_FAIL after |
|---|---|---|---|---|---|
| 0 | START | presets loaded, outputs show the presets | next edge, to TRACK with `start_track`, else ACQUIRE | | |
| 1 | ACQUIRE | band search, then the PI filter with gears, spill, dither, then the loop-gain calibration | a balanced, slip-free window in the last gear after the calibration | 8 µs | 8000 periods |
| 2 | INJECT | filter frozen, dither off, `inj_en` high | 64 periods | 0.3 µs | 300 periods |
| 3 | TRIM | trim loop (binary search, coarse and fine gears), `mode_trim` high | 8 decision reversals in the fine gear | 0.64 µs | 640 periods |
| 4 | TRACK | FTL, trim frames now and then, slip checks, lock | a slip or the fine integer at a rail (to ACQUIRE) | 2 µs to lock | 2000 periods without lock |
| 5 | HOLD | nothing, every code frozen, injection off | the reference has moved for 64 periods | | |

The state timer counts `fb_clk` periods from each entry and is held in HOLD. In TRACK it counts only while `lock` is low, so the limit applies to the time to lock and to any later time without lock. A timeout sets `cal_fail` and the sequencer carries on, since a slow part can still lock.

ACQUIRE begins with a band search (below), then counts `early` over windows of 256 periods. A window is balanced when its count lies within 128 ± 16, the band did not spill and the long slip check stayed quiet. Each balanced window moves the PI filter down one gear (three by default, Kp and Ki ×8 a gear). When the last gear is reached the loop-gain calibration runs for 1034 periods, and after it a fresh balanced window ends ACQUIRE.

### Band search

The DCO's 32 bands reach from about 2.3 GHz to well above 5 GHz, and the fine range covers only about 1.3 band steps. The first gear's integral spills one band about every 2 µs, so a PI loop started far from the target band would need tens of microseconds. ACQUIRE's first gear therefore begins with a successive-approximation search over the band, MSB first, in `band_search`. The PI filter and the dither are stopped while it runs.

Each trial writes the band with the fine code held at 32 (128 less half a band less 16), lets it settle for 16 periods and then counts reference edges over 256 `fb_clk` periods. More edges than periods means the ring is slow, so the trial bit is kept. A tie counts as fast, so a ring slow by less than one edge in the window can lose its bit. One edge in 256 is 31 fine steps at 0.5 MHz a step and 58 at 0.27 MHz, and the fine code of 32 puts that margin above the trial, so the target ends 32 to about 250 steps up the chosen band. The last write sets the chosen band with the fine code at 128, and the PI loop starts there in the first gear. The first window after the search is counted as spilled, because the search leaves the PFD's phase anywhere and such a window can look balanced by accident.

The band never falls by more than two bands in one write. A trial more than two bands below the present band is reached in steps of two, each held 40 periods, because of the LOR detector (see Band search steps). Rises go in one write.

For example, with 4.0 GHz at band 20, fine 128 and 160 fine steps a band, the trials are 16 (slow, kept), 24 (fast), 20 (slow, kept), 22 (fast) and 21 (fast), and the loop starts on band 20 at fine 128. From a preset band of 31, band 16 is reached through 29, 27 and so on down to 17, and the step from 24 to 20 goes through 22.

| Item | Value |
|---|---|
| lead before each write | 6 periods (time for the relearn toggle of a rise, below) |
| each band on the way down | 40 periods |
| settling after each trial's write | 16 periods |
| counting window | 256 periods |
| five trials | 5 × 278 = 1390 periods, 5.6 µs |
| each extra write on the way down | 46 periods |
| whole search | 1390 to 1896 periods (at most 11 extra writes), 5.6 to 7.6 µs |

Every write comes with a toggle of `relearn` to the LOR detector, and `relearn_up` tells whether the band rises. A rise is announced 6 periods ahead of its write, a fall (the result included) at the write itself. The detector then restarts its learning from k = 2, and keeps a slow ring's k = 1 when the band falls (see Loss of reference). A search runs at every fresh start of ACQUIRE that has never completed, and after the frequency check on a return to ACQUIRE whenever that check picks the first gear. A restart or HOLD stops it where it is, and the codes of its last trial are kept. When ACQUIRE starts again the search starts from the top bit.

### Returning to ACQUIRE

ACQUIRE is entered again after HOLD, after a loss of lock and after a new N. If ACQUIRE has never completed (a cold start cut short, or a part brought up with `start_track`), it starts over with the band search and the first gear. Otherwise it first measures the ring for one window with the filter and the dither stopped. It counts reference edges against the window's 256 `fb_clk` periods, and one edge in 256 is 15.6 MHz at 4 GHz. Within one edge it continues in the second gear, which slews about 4 MHz/µs, and otherwise it runs the band search and the first gear, which slews about 31 MHz/µs. The final gear alone slews 0.5 MHz/µs, so a ring that drifted 40 MHz in HOLD would otherwise need 80 µs.

### HOLD

HOLD has priority over every other event. It is entered on `lor` (from `div16_clk` through two flops) from any state but START. The detector's `arm` input is tied high, so it watches the reference from reset on, the band search included. The integral, band and trim stop, the dither and injection are off, `align` stops low, and the slip checks, window counters and state timer are held. The MASH keeps modulating the frozen word, so the fine code keeps its average. The output stays on the ring, which the clock switch sees from `lor`. HOLD is left once `lor` is low and the reference count has moved in 64 periods with no gap of four periods, and ACQUIRE then starts with a fresh timer as above. A dead reference also reads as slips on the long check, so that check confirms a drift for 8 periods before acting, which is longer than the detector's 4-period flag.

### Lock and loss of lock

Lock is asserted in TRACK at the end of a 256-period window with no long or short slip, the FTL not paused, and FTL decisions that dither: at least 16 of them, with a quarter to three quarters at 1. A long slip in INJECT, TRIM or TRACK, or the fine integer at 1.0 or 253.FFFF in TRACK, is a loss of lock and returns to ACQUIRE from the current codes. In TRACK only the fine code follows the ring, so lock holds while temperature and supply move the ring by no more than the fine range left in the chosen band. Past that the fine integer reaches a rail, `lock` drops and ACQUIRE locks again from the current codes in the next band, with the output on the ring. At tt a 4.5 GHz lock taken at 25 °C runs out of fine range before 125 °C, and at ss a 4.0 GHz lock taken at 125 °C runs out before −40 °C. A short slip in TRACK drops `lock`, pauses the FTL (and the trim frames) for 32 periods and realigns the PWC frame, and lock must then be earned again over a full window.

### CAL_FAIL

`cal_fail` is sticky until reset.

| Cause | Test |
|---|---|
| band and fine both at a rail | band 31 with the integral at 253.FFFF, or band 0 with it at 1.0, for 256 periods in a row in ACQUIRE |
| trim at its rail | a fine-gear decision that would take the trim accumulator past −128.0 or +127.0, in TRIM or TRACK |
| a state outlasts four times its budget | the timer limits in the state table |

A part whose trim ends at its rail stays in TRIM for good. The trim loop keeps running, so if the comparator's offset comes back within reach (with temperature, say) the reversals come and the sequencer moves on to TRACK. Until then `lock` stays low and the clock switch keeps the output on the reference. We prefer this to going on to TRACK. The FTL would then steer the ring on whatever part of the comparator's offset lies past the trim's reach (1 ps of width left over is 1 MHz of residual offset at N = 16, against a ±10 MHz row), nothing in the logic measures how much that is, and a `lock` would move the output onto a ring whose offset and spur are unknown. The clean reference with `cal_fail` set is the safer thing to hand over, and the system can still set bypass or write CODES. The logic bench's trim_past_rail case checks this.

### Register writes

Writes come from `apb_registers` as one `load` pulse at a frame boundary (`frame_boundary` is `pwc_frame`'s `frame_tick`), with every value already held. A CODES write moves band, fine integer and trim at once, in any state but START and HOLD, where no frame runs and the write waits. A CONTROL write whose N differs from the sequencer's is held until the next frame boundary, then changes `nsel` and restarts ACQUIRE. The gain registers (KP, KI, KF, GEARS) feed the loop filter and sequencer directly, and the register block already takes them at a frame boundary.

## Slip checks

`slip_detector` has only the PFD's `ahead` and `late`, the decisions and the reference count to work with.

The long check counts reference edges against `fb_clk` periods. `ref_count_sync` reads the reference's 2-bit Gray count through two flops and gives the number of edges a period. Its first count after reset only sets the starting point, and the check waits for it, because the reference may have run while `fb_clk` was held in reset. The drift (edges less periods) restarts at every state change and every 256 periods, and a drift of 2 is flagged after 8 more periods unless HOLD has begun.

The short check runs in TRACK while the FTL runs. The PFD gives a window of about half an output cycle on each side of the reference, and its two window bits, taken from the same feedback edge as `early`, place that edge in one of three zones.

| Zone | `ahead` | `late` | Feedback edge |
|---|---|---|---|
| far ahead | 1 | 0 | leads the reference by more than the ahead window Wa |
| inside | 0 | 0 | within Wa ahead and the late window Wl behind |
| far behind | 0 | 1 | trails by more than Wl |

The check learns the zone over 32 periods. If every period gave the same zone, that zone is learnt. Otherwise the check keeps trying and the zone check stays off. Once learnt, 8 periods in a row outside the learnt zone are a slip. Once locked, 32 FTL decisions of one sign in a row are also a slip, because the decisions of a locked loop dither. `early` is left out on purpose. The locked edge sits within about 26 ps of the reference (below), on a side that changes with the corner and can change with temperature, so a zone boundary at the reference itself would turn such a drift into a false slip. A slip of a cycle either way leaves the window, which is all the check needs.

ACQUIRE leaves the feedback edge on the reference, and injection then pulls the ring by at most half a cycle to the crossing nearest the flip, so the locked edge sits a little to one side of the reference. In the loop bench's transistor runs (review CI run of revision 7dbea8e) `fb_clk` locked 9 to 11 ps ahead of the reference at tt, 24 to 25 ps ahead at ff and 25 to 27 ps behind at ss. A slip of one output cycle T moves a lock lag L to L − T (an advance) or L + T (a retard). The edge leaves the window when L − T < −Wa and L + T > Wl, and the learnt zone is the inside one when |L| is below both windows. With |L| up to 26 ps and T = 222 ps at 4.5 GHz, both windows must therefore lie between 26 and 196 ps at every corner, and we ask the PFD for 40 to 182 ps to keep some margin on each side. The logic bench runs each lock lag with the windows that the model bench measures on `pfd_bb` at that corner (110 and 110 ps at tt, 152.5 and 160 ps at ss, 80 and 80 ps at ff, CI run of 523d220). The PWC notes describe the windows.

For example, at tt (L = −10 ps, windows of 110 ps) the edge learns the zone "inside". One cycle gained at 4.0 GHz puts it 260 ps ahead, past Wa, and one cycle lost puts it 240 ps behind, past Wl. At ss (L = +26 ps, windows of 152.5 and 160 ps) the same slips put it 224 ps ahead or 276 ps behind. Under the old zones from `early` and `late` the advance from tt or ff left both bits as they were, and only a retard was seen.

| Slip | From a lock point | Seen by | Within (logic bench) |
|---|---|---|---|
| ring gains one to four output cycles | ahead of the reference (tt, ff) or behind it (ss) | zone check, `ahead` | 9.2 to 9.4 periods |
| ring loses one to four output cycles | ahead of the reference or behind it | zone check, `late` | 9.6 to 9.8 periods |
| ring loses cycles and the PWC decisions then keep one sign (the injected edge has left EN's middle) | either | decision run, only once locked | 32 decisions, about 70 to 90 periods |
| a drift of 2 reference edges in a window (a lost or a far-off ring) | either | long check | 8 periods after the drift |

The periods run from the start of the slip to `lock` low, in the logic bench's slip cases at all three lock lags with each corner's windows (model + RTL, logic bench at d1711dd with the three-zone check).

Injection holds the ring's phase and nothing moves the divider back, so after a slip the feedback edge stays in its new zone. The check learns that zone afresh after the realignment, and lock is earned again there. From a far zone a further slip the same way leaves the bits as they are, so the zone check does not see it and only the decision run is left. A slip back into the window is seen as usual. A slip of more than half a reference period (8 output cycles at N = 16) pairs the edge with the neighbouring reference edge and reads as a slip the other way, which is still a slip.

## Loop filter

The integral accumulator has 8 integer and 16 fraction bits. The word passed to the MASH is the next integral plus the proportional term and the calibration wave, so the fine code answers `early` one `fb_clk` edge later. Both the integral and the word are held within 1.0 and 253.FFFF, because the MASH 1-1 adds −1 to +2 and 254 would emit 256.

The gains come from the registers as mantissa / 2^shift fine steps. Kp and Ki are multiplied by the loop-gain factor (8 fraction bits, 1.0 until the first calibration) and shifted up by the gear bits for each gear above the last.

| Register field | Reset | Value in fine steps |
|---|---|---|
| KP mantissa, shift | 19, 6 | Kp = 0.297 |
| KI mantissa, shift | 1, 8 | Ki = 0.0039 per period |
| KF mantissa, shift | 1, 4 | Kf = 1/16 per decision |
| GEARS gears, Kp bits, Ki bits | 3, 3, 3 | Kp = 19 and Ki = 0.25 in the first gear |
| `BAND_STEP` (parameter) | 160 | one band in fine codes |

Early = 1 means the reference leads, so the DCO must speed up and the code rises. In ACQUIRE, when the integer would pass 253 the band steps up by one and the integral drops by `BAND_STEP`, and below 1 the band steps down and the integral rises by the same amount. At band 0 or 31 the integral is simply held. The spill is enabled in ACQUIRE only, because in TRACK a band step would be a large frequency jump in the middle of lock.

The LOR detector's flag comes within 4 periods only while the ring runs at 2.46 GHz or more, and it reports `below_floor` (taken through two flops) when the ring is slower. While that flag is up, downward spills stop, and while the PI filter runs in ACQUIRE the sequencer lifts the band by one every 64 periods (`band_raise`, counted as a spill so that window is not balanced). The band search already takes a ring preset to band 0 off its preset three periods after reset release, so this floor now matters only for a PI loop that drifts down on its own, and the PI loop can still go down by the fine range of its band below it.

In TRACK each valid decision moves the integral by Kf. A decision of 1 means the EN pulse, which holds the injected edge, was wider than the free pulse, so the free ring runs fast and the code falls.

## Loop-gain calibration

The bandwidth of the PI loop is f_c = Kp·Kdco/(2π·a·f_out) with K_bb = 1/a from the dither. Kdco (0.27 to 0.43 MHz a step) and a (2.35 to 3.89 ps) move together over corners and would spread f_c about 2.1 to 1. Those are the first landing's figures (revision ebe0201). On the present design the model bench measured Kdco of 0.46 to 0.95 MHz a step and a of 2.58 to 4.18 ps in the CI run of e74bffc, so Kdco/a spreads 3.3 to 1. We measure Kdco/a in the last gear and scale Kp and Ki so that the loop sees its nominal value.

Write g = Kdco/(f_out·f_ref) for the move of the feedback edge per fine step and reference period (0.5 ps at 0.5 MHz a step and 4 GHz). Then f_c = Kp·(g/a)·f_ref/(2π), so holding g/a holds f_c at every N. Kp = 19/64 was sized for Kdco = 0.5 MHz and a = 3 ps, so the nominal is (g/a)₀ = 1/6 and f_c = 1.97 MHz.

`gain_cal` adds a square wave to the fine word: +A for P periods, −A for P periods and 0 for one period, with A = 2 steps and P = 5. The odd period of 11 never lines up with the dither's period of 8, so every point of the wave sees all eight dither codes. At 22.7 MHz the wave is eleven times the crossover, and the loop takes back less than 1% of it. The wave leaves a triangle on the feedback edge, g·A·t(j), with t = 1, 2, 3, 4, 5, 4, 3, 2, 1, 0, 0 over the wave period. Its centred peaks are +2.73·A·g and −2.27·A·g. At the fast corner (g = 0.43 ps) the upper peak is 2.35 ps, level with a there, so the triangle just stays within ±a.

While the dithered detector is linear, the mean of 2·early − 1 is the edge's offset over a. We correlate it with the triangle's centred shape, using the integer weights w(j) = P² − (2P+1)·t(j) (14, 3, −8, −19, −30, −19, −8, 3, 14, 25, 25, which sum to zero). The weights are taken two periods late, the time from the code to `early` reaching the logic. Over M = 93 wave periods the sum is

C = Σ (2·early − 1)·w = η·(g/a)·A·M·Σw²/(2P+1) = η·(g/a)·57 660,

where η (about 0.87) is what the detector's latency and the dither's eight levels leave of the ideal correlation. The factor is gain = 256·TARGET/C with TARGET = 8400, which sets gain = 256 at the nominal g/a with η = 0.874. The division is done one quotient bit a period, and C is floored at TARGET/4, so the gain runs from 0.25 to 4.0. The gain is kept through HOLD and later passes, and every pass through the last gear measures it again. It is readable as GAIN_CAL (status `gain_factor`, 256 = 1.0).

The whole calibration takes one settling wave period, 1023 periods of correlation and 10 periods of division, 4.2 µs in all. The testbench's behavioural loop at five pairs of Kdco and a gave the table below (tests/rtl/tb_logic.sv, in the runs of the Results section), so f_c lands within −2% and +3% of 1.97 MHz in that model, a spread of 1.05 to 1. Before the band search (at ebe0201) the same five pairs gave −4% to +9%, with the largest error at the slow corner, so the spread depends on where ACQUIRE's gears happen to start and the table is one sample of it.

| Kdco (MHz a step), a (ps) | Gain expected, 256·(1/6)/(g/a) | Gain measured | Error |
|---|---|---|---|
| 0.27, 3.89 | 615 | 604 | −1.7% |
| 0.35, 3.06 | 373 | 373 | 0.0% |
| 0.43, 2.35 | 233 | 240 | +2.9% |
| 0.27, 2.35 | 371 | 368 | −0.9% |
| 0.43, 3.89 | 386 | 389 | +0.8% |

At the slow corner the triangle spans only about 2.4 dither steps, so the eight levels still show. A larger A would help there but push the fast corner's triangle past a.

## PWC frames and trim

`align` is high for one period and low for the next, outside START and HOLD. `dec` is sampled at the edge where `align` rises, so it belongs to the frame that just ended. Decisions are dropped where their frame is incomplete: the first after a state change, the first two after `align` has been idle (the first rise has no EN pulse behind it), the first after an idle period, and the first after every change of `mode_trim`.

Every 32 frames `align` stays low for one more period. Slot 0 then moves to the other reference period, whose rising edge flips the CSCS the other way, so the FTL sees both flip directions for equal numbers of frames and averages any asymmetry between them.

In TRACK a burst of 8 trim-mode frames comes every 128 frames, with the FTL paused. Their decisions go to the trim loop in its fine gear (1/8 code each), which follows an offset that moves with supply or temperature after lock at about 0.85 codes a µs. The burst is centred on an idle period, so each flip direction loses four FTL frames. With the burst at the end of one direction, the testbench's loop settled 3.5 steps off under a 3 ps asymmetry (at ebe0201).

The trim accumulator is signed, with `TRIM_WIDTH` (8) integer and 3 fraction bits, and the code is two's complement from −128 to +127. A decision of 1 raises the trim, because a higher code makes a 1 less likely. A reversal is a decision that differs from the one before it. TRIM runs the trim loop through three gears, starting afresh from code 0 at every entry, whatever the trim was before.

| Gear | Each decision | Ends |
|---|---|---|
| binary search | decides one bit, MSB first: code 0 is tried first, then ±64, ±32 and so on, and a 1 keeps the bit under trial | after 8 decisions (`TRIM_WIDTH`), on the highest code below the offset |
| coarse | moves the code by one | on its first reversal, whose own step is already 1/8, or when a step would pass a rail |
| fine | moves the accumulator by 1/8 code, with the modulator dithering the code | TRIM ends on its eighth reversal |

For example, with an offset of 37.3 codes the search tries 0, 64, 32, 48, 40, 36, 38 and 37, and ends on 37. The coarse gear steps to 38, the next decision reverses and takes the accumulator to 37.875, and the fine gear then dithers the code between 37 and 38.

On a monotonic DAC and a noiseless comparator the search ends a code below the offset and the coarse gear takes two decisions. The search can land further off when comparator noise flips a decision near a trial, or when the DAC is not monotonic at a major carry (the PWC notes expect a step off by a few codes at the sign bit under mismatch). The coarse gear walks that error off at a code a decision, where the fine gear alone would need eight decisions a code.

A first-order modulator adds the fraction's carry to the integer once a frame. The accumulator is held within −128.0 and +127.0, so the code never wraps and never passes +127. The rail flag rises when a decision of the fine gear would take the accumulator past either end, and falls once the accumulator leaves the end. The search and the coarse gear can rest on an end on their way (for an offset of 126.5 codes the search's last trial is 127), and an offset just inside the reach touches an end as its code dithers, so neither sets the flag. The trim therefore cancels offsets from just above −128 to +127 codes, and a larger one leaves the fine gear pushing at the end, which sets CAL_FAIL.

### Trim time and budget

From the first trial to the exit takes 21 decisions at worst (8 searching, 2 coarse and 11 fine), over every offset inside the reach in steps of 1/8 code with a noiseless comparator (tests/rtl/tb_logic.sv, `trim_exit_over_the_range`). With the decision dropped after the state change and the idle periods of the frame schedule, TRIM lasts 45 periods (0.18 µs, about 22 frames) at worst. That figure comes from a sweep of `trim_loop` and `pwc_frame` in Icarus over offsets from −128 to +127 codes in steps of 1/64 code, entered at 16 phases of the frame schedule (a development run at c165541, whose trim logic is the present one, not a project bench), and the model's cold starts at ±112 codes took 44 periods (model notes). With ±0.5 code of uniform noise on every decision the same sweep gave 94 periods at worst.

The budget allows for the search, a coarse walk over an eighth of the codes (16 codes at 8 bits, for a search thrown off as above) and 40 frames of the fine gear, at two periods a frame:

    budget = 2 · (TRIM_WIDTH + 2^(TRIM_WIDTH − 3) + 40) periods

This is 160 periods (0.64 µs) at 8 bits, and the sequencer's `TRIM_LIMIT`, four times the budget, sets CAL_FAIL after 640 periods (2.56 µs). Each further bit adds one decision to the search. A coarser sweep (steps of 1/16 code, 8 entry phases) gave 43 and 47 periods at 7 and 9 bits, against budgets of 126 and 226 periods. The first landing's walk (one code a decision for 64 frames, then 1/8 code) would have needed about 4.5 µs for 127 codes (L2-10).

The architecture's exit, 8 decision reversals after the gear change, is kept with the change into the fine gear as its gear change. Reversals come only once the code has crossed the offset, so the rule still means that the fine gear has reached the offset and dithers about it, however far the search left it.

## Dither

A plain 3-bit LFSR never shows 000, which would leave the dither one step short of ±a and off centre. We flip the feedback when the two kept bits are zero, which splices 000 into the sequence, so all eight codes come once every eight periods. The dither is 0 outside ACQUIRE and while ACQUIRE measures the ring's frequency.

## Timing of each path

| Path | Latency in `fb_clk` periods |
|---|---|
| `early` to the fine code | 1 |
| `dec` to the fine code | sampled where `align` rises, code 1 later |
| reference edge to `ref_step` | 3 (two synchroniser flops and the difference) |
| long slip, drift of 2 to ACQUIRE | 9 |
| short slip, change of zone (`ahead` or `late`) to `lock` low | 9 |
| `lor` to HOLD and `inj_en` low | 3 (two synchroniser flops and the state) |
| `below_floor` to the spill floor | 2, and a band raise every 64 periods in ACQUIRE |
| start of ACQUIRE's first gear to the first band trial | 6 |
| band search, start to the chosen band | 1390 to 1896 |
| TRIM, entry to TRACK | 45 at worst with a noiseless comparator (budget 160) |
| `relearn` toggle to the LOR detector | 3 `div16_clk` edges, sent 6 periods ahead of a band write that raises the ring and with one that lowers it |
| register write to `load` | two `fb_clk` flops, then the next frame boundary (up to 3 periods) |
| `load` with a new N to `nsel` and ACQUIRE | the next frame boundary (up to 3 periods) |
| TRACK entry to `lock` | 256 at least, one clean window |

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

The instance lists the 74 input bits, then the 70 output bits, each bus MSB first (bench/loop.py, bench/cosim_smoke.sp and bench/behavioural/logic_cosim.sp have the full lines, with the 8-bit trim). The shim takes the first root module it finds, so `-s datum_inject_logic` names the root and a testbench is never compiled into the VVP file.

A domain whose clock never ticks and whose reset never falls keeps unknown flops in simulation, and an unknown `lor` or register load spreads into the loop. Decks that leave the LOR detector and the registers idle therefore give `div16_clk` and `pclk` one edge while `rst_n` is low (bench/loop.py, bench/cosim_smoke.sp and bench/behavioural/logic_cosim.sp do). The slip check needs the reference, so these decks feed `ref_clk` from the reference buffer's input.

## Loss of reference

The reference clocks nothing but `ref_gray_count`, a 2-bit Gray count of its rising edges. `lor_detector` reads that count on `div16_clk` through a single flop (`ref_sample`) and compares each sample with the one before. A sample that differs is a move. The detector counts the `div16_clk` cycles since the last move and sets `lor` when the count reaches k.

We learn k from the reference itself. A gap is the number of div16 cycles from one move to the next, and k is one more than the longest gap seen over the last one to two windows of 64 cycles. A locked ring gives gaps of 1 at N = 14 and 16 and of 1 and 2 at N = 18, so this rule gives k = 2, 2 and 3. Until the first window has been seen we assume a gap of 2, and gaps count only from the first move after reset, because the first one starts at an arbitrary point. Before that first move the detector waits 7 cycles. The reference's first edge can come almost a period after reset and is seen up to two div16 edges later, so with k = 3 a healthy reference could be flagged at start-up (the `lor_start` case shows it). A reference that never starts is still flagged, about 6 periods after reset at N = 18.

When every div16 cycle is well over a reference period long, a late sample of an edge near a div16 edge can't leave a cycle empty, so a single empty cycle already means the reference has stopped. The detector also counts the reference's steps over each window, and with 72 or more (a div16 cycle of at least 1.125 reference periods, which is a ring at 3.56 GHz or below, N = 14 included) it flags at k = 1. 37 steps in the first 32 cycles of a window give the same verdict half a window early. The flag clears after 64 moves in a row with no gap reaching k. While `lor` is up the gaps are not learned, but the step count still runs, and a window with some steps and fewer than 72 clears the k = 1 verdict.

### Band search steps

The learned k suits only the ring it was learned on. When the band search raises a ring that had k = 1 to one faster than the reference over 16, a cycle with no edge is normal there, so the detector would flag a live reference. We saw this in the logic bench's ftl_rail_high case before `relearn` existed (the first band search, f40df76). The search put the ring on band 16 (3.43 GHz, k = 1), then raised it to band 24 (4.07 GHz), and `lor` rose. HOLD froze the ring there, the learning stood still while `lor` was up, and `lor` never cleared, so the part sat in HOLD for good. Two changes close this. The step count now runs while `lor` is up (above), so such a flag clears again. And `band_search` toggles `relearn` 6 `fb_clk` periods before every band write that raises the ring (the toggle reaches the detector in 3 `div16_clk` edges), after which the detector starts a fresh window with k = 2. A rise (`relearn_up` high) also drops the slow verdict. At k = 2 only two empty cycles in a row flag, which no ring below 8 GHz gives with a live reference. A write that lowers the ring toggles `relearn` as it writes (see N writes below).

k = 2 is too long for a ring below 3.2 GHz, where the worst latency (4 T16 − T) passes 4 periods, until the half-window verdict gives k = 1 about 40 periods later. With the search jumping straight from trial to trial, the step from band 16 (3.62 GHz) to band 8 (2.99 GHz) on the way to 3.5 GHz at N = 14 left the detector at k = 2 on a ring where that takes up to 4.3 periods, and the logic bench's search_step_low case measured up to 4.11 periods for deaths 12 periods after the step (at 1585a63). The search therefore goes down at most two bands a write and holds each band for 40 periods. A fall keeps the slow verdict, so once a ring is slow it stays at k = 1 all the way down. A ring that is not slow (above 3.56 GHz) falls by two bands to no less than about 3.2 GHz, where k = 2 still flags within 4 periods, and in the 40 periods there the half-window verdict comes if that ring is slow. Two bands is about 5% of the frequency near 3.5 GHz in the logic bench's DCO and about 7% on the re-planned DCO at tt (bands about 120 MHz apart there), so the 10% from 3.56 down to 3.2 GHz is not crossed in one write. The descent adds up to 11 writes, 2.0 µs, to a search.

### N writes

A new N restarts ACQUIRE, and the band search then moves the ring to the new target. From N = 18 to N = 14 the ring goes down from 4.5 to 3.5 GHz, and k learnt at 4.5 GHz (3) would take up to 4.7 periods on a ring at 3.5 GHz (L2-8). The search's relearn handles this, provided it comes with the write that lowers the ring. Announced 6 periods ahead, as every write once was, it let the detector learn a gap of 2 from the faster ring in those periods and carry k = 3 onto the slower one. On the logic bench's DCO the step from band 22 (4.11 GHz, where a gap of 2 is normal) to band 20 (3.95 GHz) then gave a flag after up to 5 T16 − T = 4.06 periods. A fall now toggles `relearn` as it writes, so the detector learns only from the new ring. The toggle takes 3 `div16_clk` edges to arrive, and a reference that dies in between is flagged at k = 2 once it does, since the toggle resets the gap limit but not the count of quiet cycles.

The logic bench kills the reference 4, 8, 16, 32, 48 and 64 periods after `nsel` changes, and 2, 8, 16 and 32 periods after the ring first runs below 4.0 GHz, from a part locked at N = 18 with `start_track` (ACQUIRE never completed, so the search starts at once). From a part locked at N = 18 by a cold start, ACQUIRE first measures the ring for a window and holds it at 4.5 GHz, and the bench kills the reference 4 and 64 periods after the write and 2 periods after the ring falls below 4.0 GHz. Model + RTL, logic bench on revision f8fb689 with this change:

| Case | Ring when the reference dies | k | Worst latency |
|---|---|---|---|
| lor_n_write_start_track, 4 to 64 periods after the write | 4.50 to 4.11 GHz, bands 26 to 22 | 2 or 3 | 3.80 periods (48 periods after the write, 4.11 GHz, k = 3) |
| lor_n_write_start_track, 2 to 32 periods after the fall below 4 GHz | 3.95 GHz, band 20 | 2 or 3 | 2.87 periods |
| lor_n_write_cold_start, 4 and 64 periods after the write | 4.50 GHz, band 26 | 3 | 3.34 periods |
| lor_n_write_cold_start, 2 periods after the fall below 4 GHz | 3.95 GHz, band 20 | 2 | 2.83 periods |

k is read as the reference dies, so a k of 3 on band 20 is the one learnt above 4 GHz that the write's toggle has not yet replaced.

These points pass with the old relearn timing too, because k = 3 reaches band 20 only when a gap of 2 falls into the few cycles between the early toggle and the write, and the latency then passes 4 periods only for some death phases. The miss was found by a development run (not a project bench) that killed the reference at every period from 1 to 320 after the write, from the start_track lock, each time from a fresh reset: with the early toggle one death of 320, 87 periods after the write, took 4.057 periods (3.95 GHz, band 20, k = 3), and the next worst took 3.806. With the toggle at the write the same sweep gave no miss, and 3.815 periods at worst (4.11 GHz, just before the write to band 20). The RTL testbench checks the toggle's timing on every write of the search (`band_search_finds_band`).

### Latency

The last edge is sampled up to one div16 cycle after it happens. The comparison is registered at the next edge, and the counter reaches k at k edges after that. Measured from the first missing edge, the worst case is therefore (2 + k) div16 cycles less one reference period. With T16 the div16 period and T the reference period:

| Ring | T16 / T | k | Worst latency |
|---|---|---|---|
| 3.5 GHz, N = 14, locked | 1.143 | 1 | 3 T16 − T = 2.43 T |
| 4.0 GHz, N = 16, locked | 1.0 | 2 | 4 T16 − T = 3.0 T |
| 4.5 GHz, N = 18, locked | 0.889 | 3 | 5 T16 − T = 3.44 T |
| 3.2 GHz, off lock | 1.25 | 1 | 2.75 T |
| 2.4 GHz, off lock | 1.667 | 1 | 4.0 T |
| 2.34 GHz (band 0 in the logic bench) | 1.709 | 1 | 4.13 T |

During the first window after reset k is 3, so a reference that dies then can take up to 5 T16 − T (4.7 periods at N = 14). Once a window has been seen, every ring at 2.4 GHz or more is flagged within 4 reference periods. Below that a div16 cycle is too long, so the ring must stay at 2.4 GHz or above while the detector is armed. `below_floor` gives the sequencer a floor that follows the corner, where a fixed floor band would not. It is set when a window held more than 98 reference edges, which is a ring below 2.61 GHz, and it clears on the first window that held fewer. The sequencer stops spilling the band down while it is set, and while the PI filter runs in ACQUIRE it raises the band. A ring that reaches the floor from above can still be one band step and one window's drift below it, and the 2.6 GHz setting leaves room for a band step of up to 200 MHz.

A ring preset below the floor leaves it with the band search's first trial (band 16), about ten periods after reset release, so it runs on its preset band only during reset and for those few periods, while the detector is in its first window. The search's trials go lower than where it finally leaves the ring, down to about eight bands under the target (2.99 GHz at N = 14 in the logic bench's search_step_low case). The search ends on band 0 only when band 1 is already fast, so the slowest ring it leaves there sits at the target itself, 3.5 GHz at N = 14, where k = 1. The logic bench's lowest_ring case builds exactly that part (a fast DCO with band 1 at 3.52 GHz) and kills the reference 150 periods after the search's last write.

### Timing exception

`ref_sample` is the only flop between `ref_clk` and `div16_clk` logic, and it may go metastable. A second flop would add a div16 cycle, which at N = 18 gives 4.3 periods. We keep the one flop and give it most of a cycle to settle instead. flow/datum_inject_logic.sdc declares the four clocks asynchronous and holds every path through the `ref_sample` nets to 500 ps, so at the 2.0 ns target at least 1.5 ns of each cycle is left for resolution. In a trial synthesis with Yosys and the kit's slow LVT cells at revision c4d66b6, read by OpenSTA with no placement, the constraint found both sample nets and their paths took 85 ps. The Gray code changes one bit per edge, so a sample that resolves either way reads the old or the new count, and the move is seen one cycle late at worst.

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

`apb_registers` is an APB slave on `pclk` with word addresses. A write to addresses 0 to 5 completes at once when no earlier write is in flight, toggles `config_toggle` and holds the whole configuration still until `register_receiver` on `fb_clk` returns the toggle. A second write in that time waits with `pready` low until the acknowledge is back, which takes two to four `fb_clk` cycles and two `pclk` cycles from the end of the first write. Reads never wait. The receiver takes a pending write at an `fb_clk` edge where `frame_boundary` is high, so the core sees `load` for one cycle with every value already updated and `written` naming the register. A CONTROL write carries N and bypass together, so the sequencer compares N with its own before restarting ACQUIRE.

Status flows the other way through a second toggle pair. The `pclk` side asks for a snapshot as soon as the last one has arrived, and the receiver captures the fb_clk status in one cycle and holds it, so a read of STATUS, LIVE or GAIN_CAL returns one coherent set a few cycles old. `lor`, `sel_pll` and `ref_dead` come from `div16_clk` through their own two-flop synchronisers.

| Address | Name | Access | Bits | Reset |
|---|---|---|---|---|
| 0x00 | CONTROL | rw | [1:0] N select (0, 1, 2 for N = 14, 16, 18), [4] bypass | `preset_nsel` until written, bypass 0 |
| 0x01 | KP | rw | [4:0] mantissa, [11:8] shift | 19, 6 |
| 0x02 | KI | rw | [4:0] mantissa, [11:8] shift | 1, 8 |
| 0x03 | KF | rw | [4:0] mantissa, [11:8] shift | 1, 4 |
| 0x04 | GEARS | rw | [1:0] number of gears, [6:4] Kp bits a gear, [10:8] Ki bits a gear | 3, 3, 3 |
| 0x05 | CODES | rw | [4:0] band, [15:8] fine, [23:16] trim | 16, 128, 0 |
| 0x08 | STATUS | r | [2:0] state, [4] lock, [5] lor, [6] cal_fail, [8] sel_pll, [9] ref_dead, [12] write in flight | |
| 0x09 | LIVE | r | [4:0] band, [15:8] fine, [23:16] trim, [25:24] N select | |
| 0x0a | GAIN_CAL | r | [15:0] loop-gain calibration factor as the core gives it | |

A gain is mantissa / 2^shift fine steps. Unused bits read 0, and writes to read-only or unused addresses are ignored. The reset values equal the loop's built-in gains, so a part that is never written runs as before. The trim fields hold 8 bits. A narrower trim reads back sign-extended, and a wider one needs a new layout, so `apb_registers` stops elaboration when `TRIM_WIDTH` is above 8.

## Logic bench

bench/logic.py is the sign-off bench `logic`. It compiles bench/logic_bench.sv with model/ and every file in rtl/, then runs one case a simulation, each with its own parameter file written from the script's table. Every case prints one line a check, and the script prints the failed checks as `miss` lines, then `failures`, `reset_unknown_outputs`, `lor_detect_periods` (the worst latency over every LOR case, from the first missing edge to `lor`) and `cpu_s`. A case that does not finish, prints a simulator error or a line that does not parse stops the bench with a non-zero exit. scripts/logic_results.py reads the output, and tests/test_logic_results.py tests it. `make logic-bench` runs it outside signoff.

The closed loop is the model top, `datum_inject_model` with `OWN_CASE` at 0 (see the model notes), so the bench holds no block connection of its own. The cases drive the reset, straps, APB and reference through the top's names and use its `stop_reference`, `drift_codes` and `slip` hooks. The detector harness is separate and wires its own divider, Gray count, LOR detector and clock switch.

The block models take round numbers near the first landing's tt figures, and no corner: Kdco 0.5 MHz a step, 160 fine steps a band and 4.0 GHz at band 20, fine 128, so the bands span 2.34 to 4.94 GHz. The comparator's offset sigma is 8.18 ps against a 0.689 ps trim step, so 4 sigma is 47.5 codes. These two (`OFFSET_SIGMA` and `TRIM_STEP` in bench/logic.py) stand for the PWC at ss and come from the `pwc_offset` bench. The PDR is −40° · sin(2φ), with lock points half a cycle apart, and the flip comes 20 ps after the reference. Both PFD windows are 120 ps, and the divider's delay is 0 except in the slip cases.

The slip cases place the locked feedback edge where the transistor runs put it, 10 ps ahead of the reference (`lead10`, as at tt), 25 ps ahead (`lead25`, ff) and 26 ps behind (`lag26`, ss). With `start_track` on the locked codes, injection holds the ring edge that the divider counts at the flip, 20 ps after the reference, when the ring starts at phase 0. A lag of 26 ps then takes a divider delay of 6 ps. For a lead the ring starts at 0.92 of a cycle, so that the counted edge is the one a ring cycle before the flip, and the divider's delay (220 and 205 ps) carries it to the lead. Each case starts with the trim on the comparator's offset, as TRIM would leave it, so that the FTL does not hold the ring a few MHz off while the trim frames walk the offset out, which moves the edge by 3 ps or more. The model measures the lag as the median of the last 16 feedback edges against their reference edges.

| Case | What it does | Passes when |
|---|---|---|
| reset | all outputs 10 periods into reset and half a period after each of the first 20 `fb_clk` edges after release, `start_track` low and high | no X or Z |
| lor_sweep | detector harness with an ideal locked ring at N = 14, 16, 18, the first div16 edge after the last reference edge placed 0 to 15 ring cycles later, 20 ps either side (the longest wait is a div16 edge 20 ps before the reference edge), the reference stopped high and low (192 deaths) | no false flag, `lor` within 4 periods, `ref_dead` and `sel_pll` one div16 cycle later, `below_floor` low |
| lor_offlock | detector harness on the N = 16 divider with the ring off lock at 14 frequencies from 2.45 to 4.94 GHz, including both sides of the k = 1 threshold (3.54 and 3.58 GHz) and of 4 GHz, the first div16 edge after the last reference edge swept over a div16 cycle in 16 steps, the first 5 ps short of a whole cycle | as lor_sweep, `below_floor` high at 2.45 GHz and low from 2.8 GHz |
| lor_start | detector harness at N = 18, reset released 10 ps before a div16 edge and the reference's first edge 1/32 to 31/32 of a period later (16 starts), then a reference that never starts | no flag in 150 periods, then a flag within 20 periods |
| lowest_ring | a fast DCO (5.088 GHz at band 20, fine 128, so band 1 at fine 32 is 3.52 GHz), loop started at N = 14 on band 0, fine 1, the search ending on band 0, reference stopped 150 periods after its last write, then the harness at that ring frequency as in lor_offlock | search over, band still 0, `lor` within 4 periods |
| search_step_low | cold start at N = 14 from band 31, reference stopped 12 periods after the band search's step from band 16 (3.62 GHz) to band 8 (2.99 GHz), then again from reset with the death a sixteenth of a div16 cycle later, 16 times | `lor` within 4 periods each time |
| dead_reference | reference stopped in ACQUIRE while it is the selected output, then restarted | HOLD, `ref_dead` and `sel_pll` up and down once each |
| register_map | reset values, read-back, a write issued while another is in flight, a write to STATUS, LIVE against the outputs, bypass set and cleared while locked, then a CODES write with trim −100 | every value as in the map, the second write waits, the output goes to the reference and back to the ring with TRACK held, the whole trim field reads back from CODES and LIVE |
| register_writes | locked at N = 16 on band 16, fine 80 with the trim preset on the offset, writes to KP, KF, GEARS and CODES with the last `pclk` edge at 16 phases of `fb_clk`, the CODES writes swapping between band 16, fine F and band 15, fine F + 160 and carrying the trim's code | every write applied, band times 160 plus fine never steps by more than 5 codes from one `fb_clk` cycle to the next, lock and TRACK held, read-back and STATUS right |
| cold_start, trim_plus_4sigma, trim_minus_4sigma | cold start two bands low with offsets of 5 ps and ±32.7 ps (4 sigma) | lock within 25 µs, no CAL_FAIL, trim within 2 codes of the offset |
| trim_past_rail | offset of 128 codes (88.2 ps), one code past what +127 cancels | CAL_FAIL, trim at its rail, no unknown output, still in TRIM, `lock` never asserted, output on the reference |
| ftl_rail_low, ftl_rail_high | locked, then the free ring moved 200 MHz so the FTL runs into a fine rail | loss of lock, no fine wrap, lock again, no CAL_FAIL |
| band_rail | N = 18 with the top band 200 MHz short | CAL_FAIL, no fine wrap |
| n_change | locked at N = 16, CONTROL written to N = 14 | ACQUIRE, lock at N = 14, no CAL_FAIL |
| outage_acquire | reference stopped 2 µs into ACQUIRE for 2 µs | HOLD, lock afterwards, no CAL_FAIL |
| outage_drift_hold | reference stopped in TRACK, ring moved 40 MHz during HOLD | HOLD, lock afterwards, no CAL_FAIL |
| lor_n_write_start_track | locked at N = 18 with `start_track`, CONTROL written to N = 14, reference stopped 4, 8, 16, 32, 48 and 64 periods after `nsel` changes and 2, 8, 16 and 32 periods after the ring first runs below 4.0 GHz, each from reset | lock at N = 18, `lor` within 4 periods each time, no CAL_FAIL |
| lor_n_write_cold_start | the same from a cold start at N = 18 (ACQUIRE completed), reference stopped 4 and 64 periods after the write and 2 periods after the ring runs below 4.0 GHz | as lor_n_write_start_track |
| slip_advance_C_L, slip_retard_C_L | C = 1 to 4, L = lead10, lead25, lag26 (24 cases): locked at the lag L, ring moved by C output cycles either way, in kicks of 0.4 cycles 10 ps apart | lag within 3 ps of L, lock drops, lock again, the lag moved by C ring cycles within 3 ps, no CAL_FAIL, fine within 16 codes |

A CODES write carries the trim's code but not the fraction of its accumulator. With the trim still walking in TRACK's trim frames, that step of up to a code held the FTL's decisions to one sign for a whole decision run, a short slip, so register_writes starts with the trim where TRIM would have left it.

A fine wrap is a jump of more than 128 codes with the band steady for two cycles, since a spill moves the fine code by a band one cycle after the band. The two spellings in register_writes make every band bit change (16 to 15 and back) with no change in frequency, so a write applied to band and fine in different cycles, or a code that arrives mixed, shows as a step of a band. RTL simulation gives every bit of a bus the same delay, so the case cannot show a crossing that relies on equal bit delays. That safety rests on the design instead, since the data is held still until the toggle, the only signal that passes a synchroniser, has come back.

### Logic bench results

`python3 bench/logic.py` (the command of the sign-off bench `logic`) on revision f8fb689 with this change, Icarus 13.0, model + RTL (no corner, no transistors), 118.0 CPU-seconds for all 45 cases. The LOR latencies are from the first missing reference edge to `lor`. The same bench before this change (27 cases) took 91.1 CPU-seconds on the same machine.

| Case | Checks passed | Failed | Figures |
|---|---|---|---|
| reset | 2 | 0 | no unknown output |
| lor_sweep | 960 | 0 | worst 2.42, 3.00 and 3.44 periods at N = 14, 16, 18 |
| lor_offlock | 1104 | 0 | worst 3.90 periods (2.45 GHz) and 3.94 (4.05 GHz) |
| lor_start | 17 | 0 | a reference that never starts is flagged 5.4 periods after reset |
| lowest_ring | 83 | 0 | ring on band 0 at 3.495 GHz when the reference dies, 1.62 periods in the loop, worst 2.43 over the 16 harness phases |
| search_step_low | 16 | 0 | 3.00 periods worst at 2.99 GHz |
| dead_reference | 6 | 0 | 2.45 periods |
| register_map | 17 | 0 | the second write waits one `pclk` cycle, trim −100 reads back as 0x9c from CODES and LIVE |
| register_writes | 8 | 0 | |
| cold_start, trim_plus_4sigma, trim_minus_4sigma | 4 each | 0 | trim 8, 47 and −48 codes against offsets of 7.3, 47.5 and −47.5 codes |
| trim_past_rail | 7 | 0 | CAL_FAIL set, trim at +127, still in TRIM, no lock, output on the reference |
| ftl_rail_low, ftl_rail_high | 5 each | 0 | |
| band_rail | 3 | 0 | CAL_FAIL set |
| n_change | 5 | 0 | |
| lor_n_write_start_track | 21 | 0 | 3.80 periods worst (see N writes) |
| lor_n_write_cold_start | 7 | 0 | 3.34 periods worst |
| outage_acquire, outage_drift_hold | 5 each | 0 | 3.51 and 2.01 periods |
| slip cases at `lead10` | 7 each | 0 | lag −9.66 ps, after the slip −260.4, −510.3, −760.3, −1010.3 ps (advance 1 to 4) and +239.6, +490.1, +740.0, +990.0 ps (retard 1 to 4) |
| slip cases at `lead25` | 7 each | 0 | lag −24.66 ps, after the slip −275.4 to −1025.3 ps and +224.6 to +975.0 ps |
| slip cases at `lag26` | 7 each | 0 | lag +26.00 ps, after the slip −224.4 to −974.3 ps and +276.1 to +1026.0 ps |

In every slip case lock fell 9.2 to 9.8 periods after the slip started and came back, and the fine code read 128 before and 129 after. The bench printed `failures = 0`, `reset_unknown_outputs = 0` and `lor_detect_periods = 3.937`.

## Testbench

tests/rtl/tb_logic.sv drives the loop filter, the MASH, the trim loop, the reference count, the sequencer, the slip checks and the frame timing on their own, then the top module with the real LOR detector, clock switch and registers. For the start-up cases it closes the loop around a small behavioural DCO, PFD and PWC. The DCO runs at `band` × 160 + `fine` fine steps, and each step of error moves the feedback edge by g (0.5 ps by default) a period and the EN width by the same amount. The PFD's dither spreads the reference over ±a (3 ps by default) in eight steps, its memory is held to one period, and its flop adds a period of latency. Its `late` reads 1 when the feedback edge trails by more than 120 ps, and its `ahead` when the edge leads by more than 120 ps. The PWC sees a comparator offset that the trim must cancel, and optionally a flip asymmetry that alternates with the frame's parity. With injection on, the feedback edge sits a set distance from the reference, and a slip moves it by whole ring cycles and (when the edge has left EN) adds 20 ps to EN. The reference edges come from the model's unwrapped phase, one a period plus or minus one for each whole period of drift, and can be stopped. It prints one line a check and a closing line, and ends with `$fatal` when a check fails.

| Check | What it shows |
|---|---|
| `reset_no_unknown_output` | no X or Z on any of the 70 output bits during reset and after release, with `start_track` low and high |
| `presets_without_reset_edge` | with no edge on `rst_n` or any clock, the straps reach the DACs and the fine preset is held within 1 to 253 |
| `pi_early_raises_code`, `pi_late_lowers_code` | Ki into the integral and Kp into the word, each with the right sign |
| `spill_up_one_band`, `spill_down_one_band` | band ±1 and the integral moved back by 160 codes, and a raise lifts the band alone |
| `rail_high_held`, `rail_low_held` | at band 31 and band 0 the integer stays in 1 to 253, the code in 252 to 255 or 0 to 3, and both rail flags are up |
| `band_floor_stops_spill_down` | with the floor up the band stays and the integral rests at 1.0, and a raise at band 31 leaves it there |
| `band_raised_below_floor` | with `below_floor` the band is raised 8 times in 512 periods of ACQUIRE, never without it and never in TRACK |
| `ftl_dec_lowers_fine` | Kf per decision, dec = 1 lowers the code |
| `mash_mean_equals_fraction` | over 2^16 cycles the code's mean is the fraction within one count, and every code is within −1 to +2 |
| `trim_binary_search` | at eight offsets from −127.5 to +126.5 codes, whole ones included, every trial is the expected one, the search ends after 8 decisions on the highest code below the offset, and the rail flag stays down, also on a trial of 127 |
| `trim_coarse_until_reversal` | from a search left 5 codes low, one code a decision for 6 decisions, then the reversing decision steps 1/8 code |
| `trim_exit_on_eight_reversals` | in the fine gear 1/8 code a decision, and done on the eighth reversal |
| `trim_modulator_mean`, `trim_held_at_rails` | the modulated code averages the accumulator; past either end the search rests on 127 or −128 with the flag down, the fine gear holds the end with the flag up and the code never passes 127, and back inside the reach the flag falls and TRIM ends |
| `trim_exit_over_the_range` | every offset inside the reach in steps of 1/8 code: done within 21 decisions of the first trial, on a code within one of the offset, and the rail flag never up |
| `ref_step_counts_edges` | 0, 1, 2 and 3 edges a period read right, and the count at reset release is taken as the start |
| `band_search_finds_band` | against a ring model at g = 0.5 ps, four start phases and start bands 31, 0, 16 and 20, targets 100 steps up a band give exactly that band, one in the tie zone lands 32 to 223 steps up, targets past either end give band 0 or 31, 1390 periods plus 46 for each write past six, fine 128 last, no write lowers the band by more than two, one relearn toggle for each write, every rise at least 5 periods after its toggle and every fall in the same period as its toggle, `relearn_up` matching the direction, from band 31 at least 13 writes, and a stop part-way writes nothing more |
| `lor_relearn_after_ring_jump` | the LOR detector alone: a ring at 3.08 GHz (k = 1) raised to 4.44 GHz flags a live reference, and the flag clears again; with a relearn first no flag in 400 cycles, a dead reference then flagged within 5 cycles, and k = 1 back 36 cycles after a relearn on the slow ring |
| `hold_has_priority_and_masks_timers` | lock after one window, HOLD at once on `lor` even with a slip, 20 000 periods in HOLD with no CAL_FAIL, HOLD left 64 periods after the reference returns, first gear when ACQUIRE never completed |
| `hold_return_gear_from_error` | after a full pass with one band search, a return with the ring on frequency measures and takes the second gear with no search, and one with an extra edge every eighth period takes the first gear after one search |
| `state_budgets_set_cal_fail` | CAL_FAIL not at 7990 and set by 8010 periods of an unbalanced ACQUIRE, and likewise at 2000 periods of TRACK without lock and at 640 periods of TRIM without an exit |
| `rails_set_cal_fail` | band and fine at a rail for 250 periods leave CAL_FAIL clear and for 257 set it, and the trim rail in TRACK sets it |
| `slip_or_fine_rail_loses_lock` | a long slip and the fine rail each drop lock and return to ACQUIRE |
| `nsel_write_at_frame_boundary` | a new N waits for the frame boundary, with later data ignored, then restarts ACQUIRE |
| `long_slip_two_counts` | a drift of one passes, two either way is flagged 8 periods later, and HOLD masks it |
| `short_slip_three_zones` | with each of the three zones learnt and each other zone in turn, 20 periods toggling between the two and 7 in the other zone pass, 8 are flagged |
| `short_slip_window_edge_never_learnt` | with `ahead` toggling while the check learns, no zone is learnt and 40 periods far behind pass |
| `short_slip_decision_run` | 31 decisions of one sign pass, 32 are flagged |
| `frame_parity_and_trim_frames` | over 530 periods, 8 idle periods, 260 frames, 16 trim frames and 13 dropped decisions, each counted from the schedule |
| `start_track_stays_in_track` | with reset held while the reference runs, the bring-up path enters TRACK and stays there for 1000 periods |
| `ftl_sign_in_track` | with `start_track` the first two decisions are dropped, the next 30 lower the code by Kf each, and the following 200 periods raise it by exactly the 89 FTL decisions the schedule leaves |
| `align_every_second_period`, `dither_covers_eight_codes` | frame timing, and the dither at 0 through the band search and then over all eight codes |
| `cold_start_in_band`, `cold_start_with_spill`, `cold_start_from_top_band`, `cold_start_from_bottom_band` | from band 12, 11, 31 and 0: START, ACQUIRE, INJECT, TRIM and TRACK in order, lock within 6250 periods (25 µs) on band 12, trim within 2 codes of the offset, mean code within 4 steps of the target, no CAL_FAIL |
| `reference_stop_during_search` | the reference stopped 600 periods into a search from band 31: HOLD, the search stopped and the codes frozen for 2000 periods, then one new search and lock on band 12 with no CAL_FAIL |
| `flip_asymmetry_averaged` | a ±3 ps flip asymmetry leaves the mean code within 1.5 steps of the target (one direction alone would give 6) |
| `background_trim_follows_offset` | an offset that moves 6 ps after lock is followed by the trim within 2 codes, with lock held |
| `short_slip_drops_lock_and_realigns` | from a lock point 25 ps ahead of the reference and from one 26 ps behind it, a slip of one cycle either way (windows of 120 ps) drops lock within 12 periods, with the FTL paused and `align` idle |
| `trim_past_rail_sets_cal_fail` | an offset 16 codes past the top leaves the trim at its rail with CAL_FAIL, still in TRIM |
| `hold_in_track_and_relock` | the reference stopped in TRACK for 20 µs: HOLD with injection and dither off and the codes frozen, then lock again with no CAL_FAIL |
| `nsel_write_forces_acquire` | a CONTROL write over APB changes `nsel` and restarts ACQUIRE |
| `gain_calibration_over_corners` | at five pairs of Kdco and a, the gain within 10% of 256·(1/6)/(g/a), with lock and no CAL_FAIL |

```
make test-rtl
verilator --lint-only -Wall --top-module datum_inject_logic rtl/*.sv
verilator --lint-only -Wall --timing --top-module tb_logic rtl/*.sv tests/rtl/tb_logic.sv
```

## Design failures

The figures in this section come from testbench, smoke deck and logic bench runs of the logic just before and after each fix, made between revisions 43a0ba9 and 857dcdb and not kept. The last two notes are of this change.

**Double clocking through adc_bridge.** The first smoke run moved the fine code twice as fast as Kf allows. The bridge had `in_low = 0.3` and `in_high = 0.4`, and between them it outputs X. Icarus takes both 0 to X and X to 1 as rising edges, so every `fb_clk` edge clocked the logic twice. The fix is a single threshold (`in_low = in_high = 0.35`) on every bridge into the logic.

**Slow, ringing acquisition.** With Kp doubled and Ki quadrupled per gear, the behavioural loop in the testbench took 16 000 periods to leave ACQUIRE from 70 MHz off. With a bang-bang detector the loop slews at Ki per period, overshoots by the phase that the tri-state PFD remembers, and only Kp removes energy at each crossing, so it rang for many windows before a window balanced. Raising Kp with Ki (×8 each per gear, three gears) cut this to about 2 000 periods.

**Testbench crash in Icarus.** vvp stopped with a segmentation fault before its first line when a queue was declared inside an automatic task. The queue now lives at module level and is cleared at the start of each run.

**Icarus sensitivity warnings.** Icarus reports "constant selects in always_* processes are not fully supported" for part-selects inside `always_comb`. The affected expressions were moved to continuous assignments or casts, so the build is quiet.

**Bring-up path left TRACK.** In the first d_cosim smoke run with the slip check, the logic left TRACK for ACQUIRE 12 periods after reset. The reference count reads 0 edges for the periods that its synchroniser needs after reset, so the drift reached 2 before the first edge was counted. The check now waits until the count is valid, and `start_track_stays_in_track` holds reset for several periods with the reference running, as the loop bench does.

**Unknown flops in idle domains.** With `div16_clk` and `pclk` held low and `rst_n` low from time zero, the LOR detector and the register block never saw a reset, and their unknown `lor` and `load` reached the sequencer. The decks now give those clocks one edge in reset.

**Trim frames on one flip direction.** The first trim bursts sat at the end of a 128-frame cycle, inside one flip direction, so that direction lost eight FTL decisions in 64. Under a ±3 ps flip asymmetry the loop settled 3.5 steps off. Centring each burst on a direction change gives both the same count.

**Calibration aligned to the wrong period.** With the weights taken one period late, the gain came out 29% off at the slow corner. Two periods, the code-to-`early` latency of the loop, gives the largest correlation of the alignments tried (run not recorded).

**False loss of reference after a band search step.** The first band search sent ftl_rail_high into HOLD for good. The detector had learned k = 1 on a trial at 3.43 GHz, the next trial raised the ring to 4.07 GHz, where a div16 cycle with no reference edge is normal, and `lor` rose. The learning stood still while `lor` was up, so the slow verdict stayed and `lor` never cleared. The search now toggles `relearn` before every trial, and the detector keeps counting edges while `lor` is up.

**Late flag after a search step down.** With `relearn` in place, the logic bench's search_step_low case took up to 4.11 periods to flag deaths 12 periods after the search stepped from 3.62 to 2.99 GHz, where the detector ran at k = 2. The search now goes down two bands a write and a fall keeps the slow verdict, and the same case gives 3.00 periods at worst.

**Balanced by accident after the search.** With the gain calibration at 0.35 MHz a step and 3.06 ps, one start spent 26 µs in ACQUIRE and set CAL_FAIL. The first window after the search counted 124 of 256 as early, because the PFD's phase was still recovering from the search's large errors, and the loop dropped to the second gear 50 codes from its target. The first window after a search is now counted as spilled.

**Late flag after a band write below 4 GHz.** After an N write from 18 to 14, the band search's step from band 22 (4.11 GHz) to band 20 (3.95 GHz) could carry k = 3 onto the slower ring, and one death in a development sweep of 320 took 4.057 periods. The relearn toggle for a fall came 6 periods before the write, and the detector learnt a gap of 2 from the faster ring in that time. A fall now toggles at the write (see N writes).

**Advancing slips missed at tt and ff.** The logic bench's slip cases once passed only because the model's locked feedback edge trailed the reference, where `early` changes on an advance. On transistors the edge locks ahead of the reference at tt and ff, and there an advance changed neither `early` nor `late` (L2-3). The PFD now gives `ahead`, the check has three zones from `ahead` and `late`, and the bench runs every slip at the three measured lock lags. With `ahead` ignored by the check, the advancing slips from a lead of 10 and 25 ps miss `lock_dropped` (a copy of this change with the `ahead` branch of the zone taken out, slip cases only, development run).

**A zone boundary at the reference.** The first slip check with `ahead` had four zones, the window split at the reference by `early` (revision 523d220). Read again after its CI run, a lock point near the reference that drifts across it with temperature (the transistor runs lock 8 to 25 ps from it, on a side that changes with the corner) would have read as a short slip on a part that had not slipped: `lock` drops, the FTL and the trim frames pause for 32 periods and the PWC frame realigns. No run showed it, since no model case moves the lock point after lock. The check now has three zones from `ahead` and `late` alone (9a3d1d3), and a slip of a cycle either way still leaves the window.

## Results

All figures come from RTL simulation, with no corner, since the logic has no transistors. The testbench, lint and logic bench rows were run at revision d1711dd with the three-zone slip check (the relearn timing of 523d220), and the testbench rows other than the slip rows read as they did on the logic with the 8-bit trim (on top of revision e77d73b). The trim sweep and the model bench rows come from that earlier logic and were not run again. The testbench figures use its behavioural loop (g = 0.5 ps, a = 3 ps unless stated).

| Run | Figure | Value |
|---|---|---|
| tests/rtl/tb_logic.sv, Icarus 13.0 (`make test-rtl`) | closing line | `logic: 48 passed, 0 failed` |
| same, every offset inside the trim's reach | decisions from the first trial to TRIM's exit, at worst | 21 |
| same, start 140 fine steps low in the target band | periods from reset to TRACK and to lock | 4229 and 4485 (17.9 µs) |
| same, start 140 fine steps low one band below | periods from reset to TRACK and to lock | 4223 and 4479 |
| same, start on band 31, fine 128 and on band 0, fine 1 | periods from reset to lock | 4818 and 4485 |
| same, offset 9.3 ps and −14.6 ps | trim code in TRACK | 9 and −15 |
| same, ±3 ps flip asymmetry | mean code against the target | +0.13 steps |
| same, slip of one cycle either way from 25 ps ahead and from 26 ps behind | periods to `lock` low | 10 in all four |
| same, five pairs of Kdco and a | worst gain error | +2.9% (0.43 MHz a step, 2.35 ps) |
| verilator 5.046 `--lint-only -Wall` on rtl/*.sv, and with `--timing` on the testbench | warnings | 0 |
| `python3 bench/logic.py` (logic bench around the model top, 45 cases, `signoff sim ... logic`) | `failures`, `reset_unknown_outputs`, `lor_detect_periods`, `cpu_s` | 0, 0, 3.937, 130.4 |
| `trim_loop` and `pwc_frame` alone in Icarus, every offset from −128 to +127 codes in steps of 1/64 code, 16 entry phases (development run) | TRIM's length at worst, noiseless and with ±0.5 code of noise | 45 and 94 periods |
| the model bench, `signoff sim ... model` at tt, ss and ff, the model built from the schematic's block figures (model notes) | `lock_time_us`, cold starts at ±56 codes | 17.785, 18.529 and 16.645 µs, against 19.8, 17.4 and 16.6 µs at ±112 codes for the present design (CI run of e74bffc) |

The testbench's cold starts reach TRACK 124 periods sooner than with the first landing's trim walk (4353 periods in the target band), which is the time the binary search saves over 64 coarse frames at these offsets.

The rows below are older and were not run again. They come from the logic of revision ebe0201, before the band search and the 8-bit trim. bench/cosim_smoke.sp, bench/behavioural_loop.sp and bench/behavioural/logic_cosim.sp now carry the 8-bit trim, and their runs with this logic are in doc/notes/behavioural.md.

| Run | Figure | Value |
|---|---|---|
| bench/cosim_smoke.sp, ngspice d_cosim | state from 100 to 200 ns | 4 (TRACK) |
| same | mean fine code before the first decisions, after 0.5 µs of `dec` = 1, after a further 0.5 µs of `dec` = 0 | 127.78, 124.66, 128.00 |
| bench/behavioural_loop.sp, RTL in d_cosim, deck defaults | `first_error_deg`, `wander_ps`, free offset first and last 8 periods | −21.70°, 1.17 ps, 2.00 and 1.44 MHz |
| same, with the RTL before the frame's first decision was dropped | same figures | −21.68°, 0.74 ps, 1.94 and 1.44 MHz |

The behavioural loop's wander moved because the logic drops the decision of the first frame after `align` starts, which has no EN pulse behind it. The FTL's first step then comes one frame later and the MASH's pattern over the last eight periods differs. With that one decision kept, the same deck gave the earlier figures exactly.
