# datum-inject

datum-inject is a sub-harmonically injection-locked ring PLL for the clock generator of a system on chip. It
multiplies a 250 MHz reference by N = 14, 16 or 18 to 3.5, 4.0 or 4.5 GHz on ASAP7 low-threshold FinFETs at
0.7 V. A two-stage pseudo-differential ring is injection-locked to every rising reference edge through a
charge-stored complementary switch (CSCS), so the ring's phase error is cleaned up every 4 ns. Injection hides
the ring's frequency error from a phase detector, so a pulse-width comparator (PWC) measures it and a
frequency-tracking loop (FTL) trims the DCO until the injected cycle is as long as a free one. A bang-bang PLL
acquires frequency at start-up. The analog blocks are transistor-level xschem schematics, the levels above them
are SPICE, and the logic is synthesisable SystemVerilog.

```
 ref_clk ──┬──► ref_buffer ─inj_p/inj_n─► cscs ══╗                      ┌──────────► clk_mux ─► clk_out
           │    (toggle on rising edges)          ║                      │   ref_clk ──►  ▲
           │                                   ┌──╨───────┐  p2/n2   ┌────┴─────┐          │ sel_pll, ref_dead
           │        band[4:0] ──► band_dac ──► │ dco_ring │ ───────► │out_buffer│          │
           │        fine[7:0] ──► fine_dac ──► │ (vring)  │          └──────────┘          │
           │                                   └──┬───────┘                                │
           │                  ┌───────────────────┼───────────────┐                        │
           │                  ▼                   ▼               ▼                        │
           │            fb_divider ÷N       pwc_counter ÷4     (÷16) div16_clk ──► LOR, clock switch
           │                  │ fb_clk        │ slots                                      │
           └──────► pfd_bb ◄──┘               ▼                                            │
                      │ early, late    pwc_integrators + trim_dac ─► strongarm ─► dec      │
                      ▼                                                          │         │
      logic (SV): PI filter + spill, MASH 1-1, FTL, trim loop, sequencer, lock, LOR, clock switch, registers
```

## Results

Every transistor figure below comes from the schematic (ngspice on the xschem netlists, junction areas on every
device and estimated wire loads of 0.15 fF a net), and the model rows from the real-number model built from that
corner's block runs, all in the CI run of revision 073e6f4 (`signoff run` on a clean clone). Nothing is drawn on
ASAP7, so no figure comes from an extracted layout. The corners are tt (0.70 V, 25 °C), ss (0.665 V, 125 °C) and
ff (0.735 V, −40 °C); the tuning rows also run each corner at −40 and 125 °C.

| Row | Limit | tt | ss | ff | Run |
|---|---|---|---|---|---|
| band_targets | ≥ 0 MHz | 76.0 / 26.8 | 32.7 / 46.3 | 41.5 / 25.6 | `dco` bench, −40 / 125 °C, schematic |
| band_overlap | ≥ 20% | 30.3 / 29.5 | 29.5 / 30.2 | 29.4 / 29.1 | `dco` bench, −40 / 125 °C, schematic |
| lock_range | ≥ 40 MHz | | 64.3 MHz | | `pdr` bench, 24 kick phases, schematic |
| loop_bandwidth | 1.5 to 2.5 MHz | 1.89 | 1.78 | 2.24 | `model` bench, model |
| phase_margin | ≥ 45° | 70.6 | 69.9 | 72.1 | `model` bench, model |
| lock_time | ≤ 25 µs | 18.2 | 19.0 | 17.1 | `model` bench, cold start from band 31 at ±56 trim codes, model |
| lock_typical | ≤ 10 ps | 1.57 ps | | | `loop` bench, ten-period transistor run, schematic |
| lock_corners | ≤ 10 ps | 1.57 ps | 2.32 ps | 1.82 ps | `loop` bench, schematic |
| ref_spur | ≤ −32 dBc | −48.8 | −44.0 | −50.4 | `loop` bench, FFT of `clk_out` over the last eight periods, schematic |
| power | ≤ 8 mW | 0.53 mW | | | `loop` bench, analog top over the last eight periods, schematic |
| model_agreement | ≤ 20% | 12.9% | 20.05%, missed | 9.4% | `loop` bench, model replay against the transistor run |
| mux_min_pulse | ≥ 40% | 49.8% | 49.3% | 49.4% | `mux` deck, schematic |
| lor_detect | ≤ 4 periods | 3.94 | | | `logic` bench, RTL around the block models |
| logic_reset | 0 | 0 | | | `logic` bench, RTL |
| logic_bench | 0 failures | 0 | | | `logic` bench, RTL |
| residual_offset, jitter, flow rows | | not built yet | | | |

The project's own rows: every ring started from eight seeded random states ended in the fundamental mode at every
corner and temperature (`dco` bench), the fine DAC's worst step over 16 mismatch seeds is 0.93 (tt), 0.82 (ss) and
0.94 LSB (ff) with every seed monotonic (`fine_dac` bench), and a ring at zero offset sits at 72% of the lock range at ss (`pdr`
bench, inside the 25 to 75% we aim for). The model's own checks (codes within rails, lock held, no slip in TRACK,
CAL_FAIL only where a case expects it) found no failure at any corner. Rows not met or not built yet stand in
`signoff/pending`, which CI prints.

The `loop` bench's ten-period transistor runs (schematic, CI run of revision 073e6f4) started 30° (tt), 26° (ss)
and 31° (ff) before the lock point, the side the measured PDR pulls back harder. At tt the output phase against the
reference was +20.9 ps in the first period, −2.5 ps in the second and within ±0.9 ps after that; the model's replay
of the same start removed about the same share of the error with its first kick (0.99 against 1.12 on
transistors). Every period of every run held exactly 16 output cycles.
The alternation of about 1.4 ps (tt), 2.2 ps (ss) and 1.3 ps (ff) from one period to the next is the two flip directions of the
CSCS (R2-3 in doc/design_review.rst), and it sets the wander. The FTL took four decisions in each run. The free-running
offset at the run's code was only +0.06 MHz (tt), −0.17 MHz (ss) and −0.28 MHz (ff), which is 0.06 to 0.28 ps of
EN width, well below a trim step of 0.81 ps at tt, so the decisions dither (one of four lowered the code at tt,
three of four raised it at ss and ff) and their signs are not a test of the FTL's direction. The logic bench and the model's cold
starts, which lock from the farthest band, check that direction.

The model bench measures Kdco of 0.64 (tt), 0.45 (ss) and 0.86 (ff) MHz a step at the 4.0 GHz code and a dither
half-range a of 3.30, 4.18 and 2.58 ps, so Kdco/a spreads 3.1 to 1. The logic's loop-gain calibration scales Kp
and Ki so that the bandwidth stays within 1.78 to 2.24 MHz.

The PFD's second bit `late` reads 1 when the feedback edge trails the reference by more than 220 ps (tt), 297 ps
(ss) or 160 ps (ff) (`model` bench, schematic), and the slip check uses it in TRACK. In the `loop` bench's
ten-period transistor runs (schematic) `fb_clk` locked
9 to 11 ps (tt) and 24 to 25 ps (ff) ahead of the reference and 25 to 27 ps behind it (ss), and `late` read 0 in
every one of the last eight periods at every corner. Where the edge locks ahead of the reference, a slip that
advances the ring changes neither bit (R2-2, `signoff/pending`).

## Devices

Every transistor is an ASAP7 LVT FinFET (`nmos_lvt`, `pmos_lvt`) given by its length and fin count. The device
symbols also pass the drain and source junction areas and perimeters (BSIM-CMG's ADEJ, ASEJ, PDEJ and PSEJ) from
the fin count, by one diffusion rule: each drain and source is a rectangle nfin fin pitches wide (27 nm each) and
34 nm long (a contacted gate pitch of 54 nm less the 20 nm gate), and its perimeter is the three sides away from
the gate. A 160-fin drain thus has 0.147 µm² and 4.39 µm. The kit's model card gives no junction parameters, so
BSIM-CMG's defaults apply (0.5 fF/µm² of area and 0.5 fF/µm of perimeter at zero bias, 1 V built-in potential),
which gives that drain about 2.3 fF at zero bias.

Mismatch is the specification's 10 mV sigma threshold offset, drawn from a fixed seed for every transistor
instance as drawn (BSIM-CMG's DELVTRAND), in every bench that draws it (`fine_dac` and `pwc_offset`, seeds 1 to
16). An instance with many fins is one transistor and gets one draw. Where the design relies on averaging, the
units are drawn as separate instances and get a draw each: the DCO's bias, its DAC follower and its mirror, the
StrongARM's input pairs, the integrators' mirror and the trim DAC's cascodes.

## Getting started

The project needs these tools on the machine: ngspice 45 with its XSPICE code models and the Icarus bridge
(`ivlng.so`), xschem, Icarus Verilog, Verilator, Python 3.11 with NumPy and pytest, the ASAP7 kit under
`$PDK_ROOT`, and `signoff`, the sign-off command of this workplace. `signoff run` judges the project against the
locked limits in `signoff/datum_inject.limits.toml`. Its last line is the verdict, and only `SIGNOFF PASS` is
signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`.

Two commands do all the set-up and work on a fresh machine:

| Command | What it does |
|---|---|
| `make loop-tt` | netlists the schematics, builds the logic, and runs the closed loop at the typical corner, printing its figures |
| `bash .ci/run` | installs the Python packages, builds everything, runs the unit tests (`make test`) and then `signoff run signoff/datum_inject.toml` |

The test command is `make check`. It builds everything from source, runs the measurement tests (pytest) and the
logic testbench (Icarus), prints `signoff/pending` and then runs sign-off.

While designing, one bench runs at one corner with `signoff sim signoff/datum_inject.toml BENCH --corner tt`, and a
plain deck with `python3 bench/run.py bench/DECK.sp --corner tt`.

## How the loop is run

The `loop` bench first calibrates the ring at the corner on the injection bench's deck (DCO, CSCS, reference
buffer, and exact copies of the input stages that the divider, the frame counter and the output buffer put on
stage 2). It finds the band and fine code for 4.0 GHz, measures the fine gain
there, and sweeps one injection kick over eight ring phases to find the lock phase, the peak-to-peak pulling and
the delay from `ref_in` to a flip. Start runs of 11 ns on the ring with its CSCS, reference buffer, divider,
output buffer and the frame counter's input stages (the logic in d_cosim, held in reset) then give the frequency
in place, the divider's edges and how far the DCO's bias has moved from its start at 5 ns. The code is retuned
until the ring runs within 5 MHz of 4.0 GHz, and `retune_codes` says how many fine steps that moved the
calibrated code.

The whole analog top then runs on transistors with the logic in d_cosim (Icarus). The ring and its bias settle
over the first few nanoseconds of the start run, so the first reference edge comes on the third divider edge, 30°
off the lock phase on the ring edge that launches it, so the PWC's EN slot has the injected edge in its middle.
The start goes to the side of the lock point that the measured PDR pulls back harder, because the unstable zero
of the PDR can lie closer than 30° on the other side. The whole top starts 1.2 ns before that edge, from the last
start run's node voltages for every block the two share, with the PFD, PWC and clock mux at rest. The logic shows
the preset codes from its first input event, injects from the start, leaves reset just after the first edge and
enters TRACK three divider edges later. A
transistor run of the architecture's 36-period timeline would take over an hour of CPU a corner, so the loop uses
the specification's fallback: ten reference periods on transistors, whose last eight give the phase wander, the
spur, the power, the 16 output cycles of every period (a wrong count fails the run) and the FTL's decisions beside
the sign of the free-running offset, and a behavioural settling run fitted to the corner for the phase-step
response. The real-number model then replays the transistor run's start from the same codes and start error, and
`model_error_pct` is the largest difference of the per-period output phase between the two, as a share of the start
error. Each figure names its run.

## CPU time

Measured in the CI run of revision 073e6f4 on a clean clone, one ngspice thread a run, with 8 cores shared by every
bench. The analog top has 729 BSIM-CMG instances and the closed run went at 0.058 ns (tt), 0.061 ns (ss) and
0.054 ns (ff) of simulated time a CPU-second, with a 1.25 ps step ceiling, so the architecture's 36-period
transistor run would take about an hour a corner and the loop uses the specification's fallback. The loop and
model benches run their independent decks side by side (the PDR kicks four at a time, the replay's block runs
beside the closed run), so a bench can hold more than the one core that signoff gives it while it runs. Each
figure below is the CPU time of every run the bench made, added up.

| Bench | Runs in CI | CPU each |
|---|---|---|
| dco | 6 (3 corners × 2 temperatures) | 161 to 193 s |
| pdr | 1 (ss) | 368 s |
| fine_dac | 3 (16 seeds each) | 35 s (tt), 31 s (ss), 34 s (ff) |
| mux | 3 | the deck prints no CPU time |
| model | 3 | 347 s (tt), 319 s (ss), 315 s (ff) |
| loop | 3 | 1,203 s (tt), 1,164 s (ss), 1,291 s (ff); of which start runs 112 to 123 s and the closed run 674 to 769 s |
| logic | 1 | 116 s |
| fault pwc_inputs_swapped | 3 (the model bench at every corner) | 286 s (tt), 290 s (ss), 290 s (ff) |
| fault clock_switch_unreset_state | 1 (the logic bench) | 91 s |

In this run signoff started the `dco`, `pdr` and `model` benches first, in the order of the locked rows, so the
loop benches started 3.3 to 3.7 minutes in, as the first `dco` runs ended, and they set the length of the rows
(21.6 minutes). The faults follow the rows and took
2.3 minutes. The whole `.ci/run` with an empty HOME took 24.7 minutes and ended SIGNOFF OPEN with exit code 0,
against an aim of 30 and a ceiling of 45. The loop bench took 19 to 22 CPU-minutes a corner against its budget of
30, and the model bench 5.3 to 5.8 against 10. The results above come from the same run.

The CI run of revision c1ff97b took 27 to 29 CPU-minutes a loop and 43.7 minutes in all, and the run of b71b544,
with the same decks on a machine that ran every bench 20 to 35% slower, 36 to 37 CPU-minutes a loop and 56.3
minutes. The loop's closed run now starts 1.2 ns before its first reference edge from the start run's state instead
of 8 ns before it from rest (doc/notes/loop.md), which took about 15% off its CPU, and the runs side by side
took the loop bench's time in CI from about 28 to about 17 minutes. A machine 35% slower than this run's would
still keep the loop within 30 CPU-minutes and CI within 35 minutes.

## Faults

Two planted faults check that the rows catch a designer's slip. Each is a patch that signoff applies to a copy of
the project, and its first lines say that it is a deliberate test bug.

| Fault | Slip | Caught by |
|---|---|---|
| `pwc_inputs_swapped` | the StrongARM's inputs swapped in the PWC level, so every decision is reversed | `lock_time`: the model bench reads the reversed decision and the model's cold start never locks |
| `clock_switch_unreset_state` | the clock switch's state flop left without its reset | `logic_reset`: `sel_pll` is unknown after reset |

The specification's layout fault needs a drawn block, and nothing is drawn on ASAP7, so there is none here. A
second circuit fault is still to come (`signoff/pending`).

## Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | analog leaves, one schematic a block, and the project's device symbols |
| `spice/` | the SPICE levels above the leaves: `dco`, `pwc` and `datum_inject_analog` |
| `rtl/` | the loop logic in SystemVerilog |
| `model/` | the real-number block models around the logic, with their assertions |
| `flow/` | timing constraints of the logic, with the loss-of-reference read's exception |
| `bench/` | ngspice decks, the command benches, the logic bench and the behavioural stand-ins |
| `scripts/` | measurement code, with its tests in `tests/`; `tests/faults/` holds the planted faults |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `doc/` | design review, design notes and plots |
