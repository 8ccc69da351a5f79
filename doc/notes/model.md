# Real-number model

The model is a set of event-driven SystemVerilog block models placed around the real loop logic
(`rtl/datum_inject_logic.sv`) and run in Icarus (`-g2012`, time unit 1 ps, precision 1 fs). The ring is a phase
accumulator in cycles, the injection is a phase step taken from the transistor PDR, and the dividers, PFD and PWC
turn ring edges and codes into the bits the logic reads. Every corner figure the blocks use comes from a short
transistor run that the `model` bench makes at the same corner, so the model follows the circuit as it changes.

Each block reads its parameters by name from one file, given on the command line as `+model_params=FILE`, with
one name and one number in SI units a line. Every entry but `dco_power` must be there,
and a missing or unreadable entry stops the run with `$fatal`.

## Blocks and equations

| Module | File | Stands for |
|---|---|---|
| `dco_model` | model/dco_model.sv | DCO level (bias, band and fine DACs, ring) |
| `injection_model` | model/injection_model.sv | `ref_buffer` and `cscs` |
| `divider_model` | model/divider_model.sv | `fb_divider`, and the free-running divide-by-16 of `pwc_counter` |
| `pfd_model` | model/pfd_model.sv | `pfd_bb` with its dither load and its late and ahead bits |
| `pwc_model` | model/pwc_model.sv | PWC level (counter slots, integrators, trim DAC, StrongARM) |
| `model_params` | model/model_params.sv | package that reads the parameter file |
| `datum_inject_model` | model/datum_inject_model.sv | top: reference, reset, the blocks, the logic and the checks, also the closed loop of the logic bench |

**DCO.** The DACs' current is linear in the codes, and the ring's frequency goes as a power 1/p of its current,
so f^p is linear in the codes around the calibrated one:

    f^p = f_cal^p + p · f_cal^(p−1) · Kdco · ((band − band_cal) · band_codes + fine − fine_cal)

This has the measured slope Kdco at the calibrated code. The DCO notes' sweep of the first ring (l 120n, revision
467f8e5) gave frequency as current to the power 0.44 to 0.5, so the bench sets p = 2 (`dco_power`). With the
figures of the tt development run at f853f1b (below), the law puts band 0, fine 0 at 2.41 GHz and band 31, fine 255
at 5.80 GHz, against 2.49 and 5.52 GHz in that sweep at tt. Both runs predate the present DACs. The phase θ
(in cycles) integrates f. `ring_clk` rises at every whole cycle, which is the rising crossing of p1 − n1, and
falls half a cycle later. A kick adds to θ at once. A retarding kick never takes back an edge already given, so
the next edge simply comes later.

**Injection.** Each rising reference edge with `inj_en` high flips the switch after the flip delay. The ring's
phase at the flip, φ, is read from the last rising crossing and the present frequency, and the flip adds
PDR(φ)/360 cycles to θ. The PDR is the transistor table, read with straight lines between its points and repeated
every 360°. The lock phase is therefore not a parameter of the block. It is where the table crosses
−360 · fERR / f_ref on its falling branch, exactly as in the ring.

**Dividers.** `fb_clk` rises on one ring edge in N (14, 16, 18 for `nsel` 0, 1, 2, and 18 for 3) and stays high
for 8 ring cycles, as the Johnson counter does. `div16_clk` divides the ring by 16 and runs freely. Both follow
the ring edge they count by `div_delay_s`, which sets where the locked feedback edge sits against the reference.
Injection places the ring's edges, so the delay moves `fb_clk` and leaves the ring alone.

**PFD.** The reference edge is delayed by `dither` × the dither step. A reference edge sets UP, a feedback edge
sets DN and both together clear, so a large frequency error keeps giving the same bit. `early` is what the
feedback edge finds (1 when the delayed reference came first). It changes just after the feedback edge (with
`ahead`, below), so the logic, which samples on that same edge, takes the bit of the period before, as it does on
transistors.

`late` comes from a second tri-state of the same kind, whose reference is the reference pin delayed by the window
`pfd_late_window_s` (with no dither). It is 1 when the feedback edge trails the reference edge it pairs with by
more than the window, and it changes together with `early`. The tri-state's memory pairs the edges, so a
feedback edge that leads the reference reads 0 rather than the remainder of the period before. For example, with
the window at 120 ps, a feedback edge 20 ps behind the reference reads `early` 1 and `late` 0, and the same edge
one 4 GHz cycle later (270 ps) reads `late` 1.

`ahead` comes from a third tri-state, whose feedback is the `fb_clk` edge delayed by `pfd_ahead_window_s` and whose
reference is the reference pin itself. It is 1 when the feedback edge leads the reference edge it pairs with by
more than that window. It is known only when the window has passed, so all three bits change together 30 ps after
the delayed edge, still long before the next `fb_clk` edge. With windows of 120 ps, an edge 10 ps ahead of the
reference reads `ahead` 0, `early` 0 and `late` 0, and one 4 GHz cycle earlier (260 ps ahead) `ahead` 1.

**PWC.** A frame starts where `align` rises. Under injection the EN slot carries the ring's free-running error
accumulated over the reference period before it,

    w_EN − w_free = (f̄ − N · f_ref) / (N · f_ref²)

where f̄ is the mean free-running frequency over that period (integrated from `frequency`, so the MASH's steps
count). The comparator sees

    d = (w_EN − w_free) + offset − trim · trim_step

and `dec` = 1 when sign · d > 0, 1.5 ns into the frame (the strobe at slot 2). In trim mode two free slots are
compared, so only the offset and the trim are left. With `inj_en` low there is no injected edge and the width
term is zero. An error of 1 MHz is 1.0 ps at N = 16. The logic moves the trim code on the same `fb_clk` edge that
raises `align`, so the model reads the code 250 ps into the frame, as the DAC holds it through the slots. Read
at the edge itself, the code could be the one before, and the trim's binary search would then judge each trial
by the frame of the trial before it.

## Ports

| Module | Port | Dir | Type | Use |
|---|---|---|---|---|
| `dco_model` | `band`, `fine` | in | logic [4:0], [7:0] | DAC codes |
| | `kick_event`, `kick` | in | logic, real | each toggle of `kick_event` adds `kick` cycles to the ring's phase |
| | `ring_clk` | out | logic | rises at each rising crossing of p1 − n1, falls half a cycle later |
| | `frequency` | out | real | free-running frequency at the present codes (Hz) |
| `injection_model` | `ref_clk`, `inj_en` | in | logic | reference at `ref_in`, injection enable |
| | `ring_clk`, `frequency` | in | logic, real | from `dco_model` |
| | `kick_event`, `kick` | out | logic, real | to `dco_model` |
| `divider_model` | `ring_clk`, `nsel` | in | logic, logic [1:0] | |
| | `fb_clk`, `div16_clk` | out | logic | feedback clock, ring / 16 |
| `pfd_model` | `ref_clk`, `fb_clk`, `dither` | in | logic, logic, logic [2:0] | |
| | `early` | out | logic | 1 when the delayed reference came first |
| | `late` | out | logic | 1 when the feedback edge trails its reference edge by more than the late window |
| | `ahead` | out | logic | 1 when the feedback edge leads its reference edge by more than the ahead window |
| `pwc_model` | `align`, `mode_trim`, `inj_en`, `trim`, `nsel` | in | logic | from the logic, `trim` in two's complement, `TRIM_WIDTH` bits (8) |
| | `frequency` | in | real | from `dco_model` |
| | `dec` | out | logic | 1 when EN (slot 1 in trim mode) is wider after offset and trim |

## Parameters and where they come from

The `model` bench (`bench/model.py`) measures every corner parameter on the transistor netlists it is given.
The calibration and the PDR are the loop bench's own functions (`calibrate()` and `injection()` in
`bench/loop.py`), so both benches build the model from the same kind of run.

| Name | Unit | Meaning | Run |
|---|---|---|---|
| `dco_freq_hz` | Hz | free-running frequency at the calibrated code | free run of the PDR deck at that code |
| `dco_band`, `dco_fine` | code | calibrated code for 4.0 GHz | `calibrate()`: DCO with the CSCS and the stage-2 loads |
| `dco_kdco_hz` | Hz | one fine step, from fine ± 16 around the code | `calibrate()` |
| `dco_band_codes` | fine codes | one band step, from the neighbouring band at the same fine code | `calibrate()` |
| `dco_power` | | p of the tuning law, 1 when left out | 2, from the DCO notes' sweep |
| `dco_start_cycles` | cycles | ring phase at time zero | set by the case |
| `inj_flip_delay_s` | s | `ref_in` to the switch's flip | `injection()`: one reference edge |
| `inj_pdr_points`, `inj_pdr_phase_K`, `inj_pdr_shift_K` | deg | PDR, eight kicks over one ring cycle | `injection()` |
| `pfd_dither_step_s` | s | reference delay per dither code, (code 7 − code 0) / 7 | short PFD run, 11 ns |
| `pfd_late_window_s` | s | feedback lag from the PFD's `ref` pin to its `fb` pin beyond which `late` reads 1, to 10 ps | `window_edges()`: two PFD runs at 500 MHz, 28 and 24 ns, both bits |
| `pfd_ahead_window_s` | s | feedback lead from the PFD's `fb` pin to its `ref` pin beyond which `ahead` reads 1, to 10 ps | the same runs |
| `div_delay_s` | s | ring edge to the `fb_clk` and `div16_clk` edges it makes, 0 to 1 ns | `divider_delay()`: the ring at its code with the real divider, 9.5 ns, the rising crossing of p1 − n1 to the next `fb_clk` edge |
| `pwc_offset_s` | s | offset at trim 0, positive when slot a (EN) looks wider | short PWC run, 24 ns |
| `pwc_trim_step_s` | s | width moved by one trim code, from codes ±16 | short PWC run |
| `pwc_sign` | ±1 | +1 when `dec` rises for a wider slot a (550 against 500 ps) and falls for a narrower one | short PWC run |
| `ref_hz` | Hz | reference frequency, 250 MHz | |

The PWC run drives the level of `spice/pwc.sp` with its slot counter taken out, so every other line of the level
(the comparator's connection included) is simulated as written. The slots come from ideal pulses behind two
inverters and 1 kΩ, six frames of 4 ns: two at equal widths, a at 450 and 550 ps against 500 ps, and trim ±16 at
equal widths. The slope of the a integrator turns voltages into widths.

## Top and its checks

`datum_inject_model` drives a 250 MHz reference from `case_first_edge_s`, releases `rst_n` at `case_release_s`
and ties the APB inputs low. The case entries of the parameter file set the straps (`case_start_track`,
`case_nsel`, `case_preset_band`, `case_preset_fine`, `case_preset_trim`) and the run (`case_stop_s`,
`case_hold_s`, `case_report_periods`, `case_expect_cal_fail`). The run ends at the stop time or once `lock` has
held for `case_hold_s`. It prints the trim's width first (`trim_bits 8`, from its parameter `TRIM_WIDTH`, which it
passes to the logic and the PWC), then one line for each event (state changes, lock, the gains of ACQUIRE's
final gear, the output phase against the first reference edges), and ends with `failures N`. A run that ends
locked in TRACK also prints `lock_lag`, the median over the last 16 `fb_clk` edges of each edge's time less that
of the nearest reference edge (seconds, negative when the feedback leads). The same median is the top's function
`lock_lag()`, which the logic bench reads.

| Check | Fails when |
|---|---|
| outputs known | any logic output is X or Z at an `fb_clk` edge after reset release |
| codes within rails | `fine` jumps by more than 192 codes with no band step (a wrap), or `trim` moves by more than 2 codes outside TRIM's binary search |
| lock held | `lock` falls after it was first asserted |
| no slip in TRACK | reference and feedback edges counted since TRACK began differ by more than 1 |
| CAL_FAIL only where expected | `cal_fail` rises in a case that expects calibration to succeed, or never rises in one that expects it to fail |

Icarus 13 takes any result of `$isunknown` as true inside an `if`, so the first check reduces the outputs with
XOR and compares with X instead.

### Driven from a testbench

The logic bench (`bench/logic_bench.sv`) instantiates the same top with `OWN_CASE` at 0, so every block
connection of the closed loop is written once, here. The model then reads no case entry, runs none of the checks
above and never ends the run. The testbench drives the stimulus through hierarchical names, with these hooks.

| Hook | Kind | Use |
|---|---|---|
| `rst_n`, `start_track`, `preset_nsel`, `preset_band`, `preset_fine`, `preset_trim` | variables | reset and straps |
| `pclk`, `psel`, `penable`, `pwrite`, `paddr`, `pwdata` | variables, low by default | APB |
| `ref_enable` | variable | the reference rises as soon as it is set, and a period after every rise while it stays set |
| `stop_reference(high)` | task | stops the reference after its next rising edge, parked high or low, and sets `ref_first_missing` |
| `drift_codes` | variable, 0 by default | fine codes added between the logic and the DCO, carried into the band by `dco_band_codes` |
| `slip(cycles)` | task | moves the ring by whole or part cycles, in kicks of at most 0.4 cycles 10 ps apart |
| `lock_lag()` | function | median lag of the last 16 `fb_clk` edges behind their reference edges (s, negative when the feedback leads) |

The slip comes in small kicks because one large advance would make the DCO give several edges at one instant,
which the divider can't count. With `OWN_CASE` at 1 the hooks stay idle, and the three runs of a round corner
(from band 16, from band 31, and from `start_track`) gave the same output, line for line, as the top before the
hooks were added (revision d28df98).

## The model bench

`python3 bench/model.py` runs at one corner under `signoff sim ... model` or by hand (`CORNER=tt`). It:

1. calibrates the ring and takes the PDR, the flip delay and the divider's delay (about 6 CPU-minutes),
2. runs the short PFD and PWC decks (about 60 and 100 CPU-seconds at tt),
3. writes the corner's parameters to `model/parameters.txt` in its run folder and compiles the model with the
   logic,
4. runs two cold starts from reset release at band 31 and fine 128, with the comparator offset moved by 7/8 of
   the trim's positive reach either way,
5. runs one start at the calibrated code, whose final gear gives Kp and Ki after the logic's loop-gain
   calibration, and
6. computes the loop's crossover and phase margin from those gains, Kdco and the dither step.

ACQUIRE starts from above (the logic keeps the ring over its band floor), so band 31 is the farthest start band.
7/8 of the trim's positive reach is the largest offset the trim can cancel and still dither clear of its rail.
The bench takes the trim's width from the ports of the PWC level in `spice/pwc.sp`, which also sets the trim
drivers of its PWC deck, so the cold starts carry ±56 codes with a 7-bit level and ±112 codes with an 8-bit one,
and a comment line names the width. The logic's binary search takes as long at either offset (below).
`lock_time_us` is the later of the two locks. A cold start that never locks prints the run's own length
from reset release (39.5 µs) as a lower bound, with a comment line, so a lock that never comes fails the row
instead of stopping the bench.

| Figure | Meaning |
|---|---|
| `kdco_mhz_per_step`, `band_step_codes`, `ppp_deg`, `lock_phase_deg`, `flip_delay_ps` | calibration |
| `divider_delay_ps` | ring edge to `fb_clk` |
| `ahead_window_ps`, `late_window_ps` | the PFD's slip windows (rows `slip_window_ahead`, `slip_window_late`) |
| `model_lock_lag_ps` | the model's `fb_clk` against the reference once locked, from the start at the calibrated code |
| `dither_step_ps`, `dither_a_ps` | one dither code, and half the spread of the eight codes (3.5 steps) |
| `kdco_over_a` | Kdco / a in MHz per ps |
| `pwc_offset_ps`, `pwc_trim_step_ps`, `pwc_decision_sign` | PWC level |
| `kp_steps`, `ki_steps` | gains of ACQUIRE's final gear after the logic's loop-gain calibration, from the start at the calibrated code |
| `loop_bw_mhz`, `phase_margin_deg` | crossover of the open loop and the phase margin there |
| `lock_time_us` | reset release to lock, the worse of the two cold starts |
| `model_assert_failures` | failed checks over the three runs (a goal of 0 in the sign-off configuration) |

The model places its locked feedback edge from the corner's own pieces: the flip delay, the PDR's lock phase and
the divider's delay. In the CI run of 523d220 (schematic block figures, model) the divider delay was 71.75, 92.44
and 65.28 ps and the model's lock lag +6.0, +37.6 and −9.8 ps (tt, ss, ff), where the loop bench's transistor runs
locked `fb_clk` at −9.7 to −8.2, +22.9 to +25.1 and −24.4 to −23.1 ps. The model's edge thus sits 12 to 16 ps
later than the transistors' at every corner, 17 to 23° of the ring cycle. The lock phase is interpolated between
kicks 45° apart (170° and 215° at tt, either side of the 189° zero), which leaves an error of that size, but a
difference of one sign at every corner points to something systematic as well. We have not found it. Both lags
lie well inside the slip windows, and the logic bench places its lock lags at the transistor runs' figures.

### Loop gain

`scripts/loop_gain.py` treats the loop in ACQUIRE's final gear as sampled once a reference period. With the
dither on, the mean of `early` (as ±1) rises by 2/8 at each dither step, so the detector's gain is 1/(4 · step)
per second of phase error. That is a spread of ±4 steps, not the ±3.5 steps between the outer codes that
`dither_a_ps` reports. The open loop is

    L(z) = Kdco / (4 · step · f_out · f_ref) · (Kp + Ki / (1 − z⁻¹)) · z⁻¹ / (1 − z⁻¹) · z⁻¹

with one period of latency because the logic takes the PFD's bit of the period before. `loop_bw_mhz` is the
frequency where |L| = 1, which for a proportional loop is Kp · Kdco / (2π · 4 · step · f_out), the
architecture's f_c. The phase margin is taken there, factor by factor, so no phase is unwrapped.

## Replay for the loop bench

`replay()` in `bench/model.py` runs the model in TRACK (`start_track`) from the transistor run's codes and
free-running frequency, with the first flip placed the transistor run's start error past the phase at which the
injected ring settles (the PDR's falling crossing of −360 · fERR / f_ref nearest the lock phase). The first flip
falls on the ring edge that launches the second divider edge, as in the transistor run. It returns the output
phase at each of the ten reference edges, centred on the median of the last eight and folded into one output
period, and the share of the first error that the first kick removes. The `loop` bench prints
`model_error_pct` (the largest per-period difference from the transistor run over the ten periods, as a share of
the start error), `first_kick_share_model` and `first_kick_share_transistor`. The measurement code is in
`scripts/model_compare.py`. The loop bench runs the short PFD and PWC decks again for the replay's parameters,
because benches share no results.

## Fault

`tests/faults/pwc_inputs_swapped.patch` swaps the comparator's inputs in `spice/pwc.sp`. The PWC run then reads a
decision sign of −1, the trim runs away from the offset to its rail and the FTL pushes the ring away from
4.0 GHz, so the cold starts never lock and `lock_time` fails. The integrator slope, offset and trim step come
from va and vb directly and do not change.

## Results

Every figure here is from the model, built from schematic figures (ngspice on the xschem netlists). Nothing is
from an extracted layout.

The present design's figures come from the CI run of revision e74bffc (`signoff run` on a clean clone, the same
figures as the CI run of ee3df5a), with the 8-bit trim, the shared DAC path and the stage-2 input copies. Its cold
starts ran from band 31 with ±112 trim codes.

| Figure | tt | ss | ff |
|---|---|---|---|
| `lock_time_us` | 19.8 | 17.4 | 16.6 |
| `loop_bw_mhz` | 1.86 | 1.76 | 2.33 |
| `phase_margin_deg` | 70.4 | 69.8 | 72.4 |
| `model_assert_failures` | 0 | 0 | 0 |

At f8fb689 with this change, before the PFD's `ahead` bit went in, the model bench at tt gave `lock_time_us`
19.769.

### With the 8-bit trim

`signoff sim signoff/datum_inject.toml model --corner C` at tt, ss and ff on revision e77d73b with the 8-bit trim's
logic, model and bench changes on top and nothing else, and `spice/pwc.sp` still at 7 bits, so the cold starts carried ±56 codes. The last CI figures
(the review's CI run of revision 7dbea8e, with the 7-bit trim) are given beside them. These runs are older than the
present design. They predate the 8-bit PWC level, the shared DAC path and the stage-2 input copies of c165541, and
the CI figures above replace them.

| Figure | tt | ss | ff | CI tt / ss / ff |
|---|---|---|---|---|
| calibrated code | band 10, fine 142 | band 17, fine 63 | band 6, fine 135 | |
| `kdco_mhz_per_step` | 0.6431 | 0.4498 | 0.8627 | |
| `pwc_offset_ps`, `pwc_trim_step_ps`, `pwc_decision_sign` | −0.065, 0.8078, +1 | −1.19, 0.8734, +1 | −0.131, 0.764, +1 | |
| `kp_steps`, `ki_steps` | 0.26672, 0.0035095 | 0.45343, 0.0059662 | 0.18555, 0.0024414 | |
| `loop_bw_mhz` | 1.8943 | 1.7839 | 2.2364 | 1.89 / 1.78 / 2.24 |
| `phase_margin_deg` | 70.56 | 69.89 | 72.08 | 70.6 / 69.9 / 72.1 |
| `lock_time_us` | 17.785 | 18.529 | 16.645 | 18.2 / 19.0 / 17.1 |
| TRIM, entry to TRACK, in both cold starts | 0.176 µs | 0.176 µs | 0.180 µs | |
| `model_assert_failures` | 0 | 0 | 0 | 0 |
| `cpu_s` | 338.1 | 338.8 | 224 | |

The loop's figures are those of the CI run, since nothing before TRIM changed. Lock comes about 0.46 µs sooner
at every corner, which is the time the binary search saves. We ran the same two cold starts with the logic and
model of e77d73b on each corner's parameter file from these runs (vvp only, no transistor run): TRIM took 0.632,
0.640 and 0.636 µs and the locks came at 18.241, 18.993 and 17.101 µs, the CI figures again.

With the same parameter files the cold starts at ±112 codes, the largest offset of an 8-bit level, locked at
17.785, 18.529 and 16.645 µs, the same as at ±56 codes, with TRIM again 44 to 45 periods, and ended on trim codes
of 111 and −113 (tt and ss) and ±112 (ff). These were vvp runs of `cold_start()` from bench/model.py, not a
bench, and they gave `lock_time` at the largest offset of the 8-bit trim until the 8-bit PWC level landed in
c165541.

### Earlier runs

The runs below are older. They come from the re-planned DCO of 0a2336c before the CSCS of 60f051a, the band
search of f40df76 and the 8-bit trim. The `signoff sim` runs were noted in 9090cb3 and 4a9009c, and the tt
development run was made at f853f1b. The failing cold start they show was mended by the band search (f40df76),
and the cold starts of every run above lock.

With the re-planned DCO the bench was run under `signoff sim signoff/datum_inject.toml model --corner C` at each
corner. At ff it ran through (table below). At tt it stopped in the PDR sweep of `injection()`, because the ring
had not settled within 2° two nanoseconds after kick 1 (2.3° over the window). At ss it stopped because the
eight-point PDR had no falling zero, so the ring had no lock point at zero offset. To see the rest of the path
at tt, we ran the same bench by hand with that settling test widened to 5°. The figures of this development run
judge no row.

| Figure | ff, `signoff sim` |
|---|---|
| calibrated code | band 7, fine 138 |
| Kdco | 0.764 MHz a step |
| band step | 179.1 fine codes |
| Ppp, lock phase, flip delay | 104.8°, 190.0°, 51.4 ps |
| dither step, a, Kdco / a | 0.778 ps, 2.72 ps, 0.281 MHz/ps |
| PWC offset, trim step, decision sign | −0.14 ps, 0.764 ps, +1 |
| final-gear gains after the loop-gain calibration | Kp 0.196, Ki 0.00258 |
| `loop_bw_mhz`, `phase_margin_deg` | 1.995 MHz, 71.1° (both rows met at ff) |
| start at the calibrated code | TRACK at 9.69 µs, lock 10.2 µs after reset release |
| cold start from band 31 (±56 codes of offset) | still in ACQUIRE at band 10 after 40 µs, `cal_fail` set, no lock |
| `lock_time_us` | 39.5 (the run's length, a lower bound), missed |
| `model_assert_failures` | 2 (`cal_fail` in both cold starts) |
| `cpu_s` | 449 |

The same `signoff sim` at ff on a copy with `tests/faults/pwc_inputs_swapped.patch` read a decision sign of −1,
and the start at the calibrated code then set `cal_fail` in TRIM and never locked (`model_assert_failures` 3
against 2 on the clean copy, 393 CPU-seconds). `lock_time_us` read 39.5 on both copies, because the cold start
missed without the fault too, so the fault could not yet show as a row that it turns from met to missed.

The loop-gain calibration holds the crossover well: Kdco / a is 0.169 MHz/ps at tt and 0.281 at ff, 1.66 to 1,
and the calibrated Kp moves the other way (0.284 and 0.196), so the crossover moves only from 1.76 to 2.00 MHz.

| Figure | tt, development run (settling test at 5°) |
|---|---|
| calibrated code | band 11, fine 150 |
| Kdco | 0.5945 MHz a step |
| band step | 180.7 fine codes |
| Ppp, lock phase, flip delay | 74.8°, 198.3°, 63.8 ps |
| dither step, a, Kdco / a | 1.006 ps, 3.52 ps, 0.169 MHz/ps |
| PWC offset, trim step, decision sign | −0.065 ps, 0.808 ps, +1 |
| final-gear gains after the loop-gain calibration | Kp 0.284, Ki 0.00374 |
| crossover, phase margin | 1.76 MHz, 69.7° |
| start at the calibrated code | ACQUIRE 0.51 to 8.79 µs, TRACK at 9.68 µs, lock 10.2 µs after reset release |
| cold start from band 31 (±56 codes of offset) | still in ACQUIRE at band 12 after 40 µs, `cal_fail` set, no lock |
| failed checks | 2 (`cal_fail` in both cold starts) |

The cold start failed because ACQUIRE spilled down one band about every 2 µs (one band is 181 fine codes at
the first gear's Ki), and the 4.0 GHz code sat 20 bands below the top. The sequencer set `cal_fail`
24.5 µs after reset release with ACQUIRE still running, and the ring reached band 12 by the end of the run. A
start from above therefore needed a faster way down the bands than the integral's spill, which the band search
of f40df76 gives.

Before the DCO re-plan (ring with junction areas, old DACs, revision 7c04f76) the ring topped out at 3.75 GHz at
tt, and a development run aimed at 3.6 GHz with a 225 MHz reference gave band 29, fine 154, Kdco 0.343 MHz a
step, Ppp 106.3°, a crossover of 1.69 MHz with 70.5° of margin and a lock 18.1 µs after reset release from band
31. The replay of a 30° start from those parameters gave output phases of −23.2, −1.6, +0.1 ps and then 0, so the
first kick removed 0.93 of the error (1.08 for −30°). The same development run on a copy with
`tests/faults/pwc_inputs_swapped.patch` read a decision sign of −1, drove the trim to −64 and +63, set
`cal_fail` in TRIM and never locked.

## Tests

| File | What it checks |
|---|---|
| tests/test_loop_gain.py | crossover and margin of a proportional loop against its exact answer at three latencies, the PI zero's angle, Kdco doubled, Kp and Ki swapped, garbled gains |
| tests/test_block_figures.py | offset, trim step and slope of a PWC level with known widths, the decision sign in both orders, a comparator that ignores the width, the dither step |
| tests/test_model_compare.py | the model's log (its trim width and lock lag lines included, a lock lag without a lock refused), folding and centring of the output phase, the first kick's share, `model_error_pct` in both orders, the settled phase of a sine PDR |
| tests/test_model_run.py | the model in Icarus: the first kick of a sine PDR against start + PDR(lock + start) for ±30°, the trim running to the offset with sign +1 and to its bottom rail (−128), with `cal_fail` and no lock, with sign −1, and ±112 codes of offset cancelled within 2 codes, with lock and a TRIM shorter than its budget; the lock lag 8.3 ps behind the reference with no divider delay and 16.7 ps ahead with 100 ps, as the PDR's two lock phases give |
| tests/test_trim_bus.py | the PWC level's trim ports read at 7 and 8 bits, a wrapped port list joined, ports out of order, missing or garbled refused; the reach at 7, 8 and 9 bits; the trim drivers' levels for ±16 in two's complement at 7 and 8 bits; the loop bench's top and bridges against the logic's `TRIM_WIDTH` and the top level's ports |

## What the model leaves out

- Noise of every kind. The ring, the reference and the detectors are noiseless, so the model gives no jitter
  and its bang-bang loop sees only the dither.
- The DCO's own dynamics. A code acts on the frequency at once, with no DAC settling and no memory in the bias
  filter. The tuning law is one power law through the calibrated code, so the DACs' own step errors are left
  out.
- The kick's transient. The PDR is the settled shift 2 ns after a kick, applied at the flip, so the few
  cycles in which the ring's swing recovers are not modelled. The PDR is taken at one code and one offset, and
  from eight points, so its sharp step is a straight line.
- The dividers' delay beyond one fixed `div_delay_s`, the PFD's own offset and the clock mux. The PFD and the
  PWC take their decisions at fixed times in the period.
- The PWC's counter and its slot mismatch, and any signal dependence of the comparator. The PWC sees only the
  mean frequency of the period before each frame.

## Bench failures met

**A model test ran out of time once the band search came in.** `tests/test_model_run.py` runs the model from band
16 and expects a lock (decision sign +1) or the trim at its rail (sign −1) within 16 µs. The band search at the
start of ACQUIRE adds 5.6 to 7.6 µs, so the first clean-clone CI after it stopped in pytest with no lock and the
trim at −50 (that run's revision is not recorded). The test now runs for 30 µs and checks the same outcomes
(34ec4c9).
