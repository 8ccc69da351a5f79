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
corner's block runs, all in the CI runs of revisions ee3df5a and e74bffc (`signoff run` on a clean clone), which gave the same figures. Nothing is drawn on
ASAP7, so no figure comes from an extracted layout. The corners are tt (0.70 V, 25 °C), ss (0.665 V, 125 °C) and
ff (0.735 V, −40 °C); the tuning rows also run each corner at −40 and 125 °C.

| Row | Limit | tt | ss | ff | Run |
|---|---|---|---|---|---|
| band_targets | ≥ 0 MHz | 58.1 / 30.9 | 44.4 / 28.5 | 92.5 / 47.7 | `dco` bench, −40 / 125 °C, schematic |
| band_overlap | ≥ 20% | 32.0 / 31.6 | 32.1 / 32.2 | 31.9 / 31.5 | `dco` bench, −40 / 125 °C, schematic |
| lock_range | ≥ 40 MHz | | 64.0 MHz | | `pdr` bench, 24 kick phases, schematic |
| loop_bandwidth | 1.5 to 2.5 MHz | 1.86 | 1.76 | 2.33 | `model` bench, model |
| phase_margin | ≥ 45° | 70.4 | 69.8 | 72.4 | `model` bench, model |
| lock_time | ≤ 25 µs | 19.8 | 17.4 | 16.6 | `model` bench, cold start from band 31 at ±112 trim codes, model |
| lock_typical | ≤ 10 ps | 1.52 ps | | | `loop` bench, ten-period transistor run, schematic |
| lock_corners | ≤ 10 ps | 1.52 ps | 2.15 ps | 1.55 ps | `loop` bench, schematic |
| ref_spur | ≤ −32 dBc | −52.6 | −61.0 | −67.7 | `loop` bench, FFT of `clk_out` over the last eight periods, schematic |
| power | ≤ 8 mW | 0.59 mW | | | `loop` bench, analog top over the last eight periods, schematic |
| model_agreement | ≤ 20% | 12.5% | 7.9% | 9.1% | `loop` bench, model replay against the transistor run |
| mux_min_pulse | ≥ 40% | 49.8% | 49.3% | 49.4% | `mux` deck, schematic |
| lor_detect | ≤ 4 periods | 3.94 | | | `logic` bench, RTL around the block models |
| logic_reset | 0 | 0 | | | `logic` bench, RTL |
| logic_bench | 0 failures | 0 | | | `logic` bench, RTL |
| residual_offset, jitter, flow rows | | not built yet | | | |

The project's own rows, from the same run:

| Row | Limit | tt | ss | ff | Run |
|---|---|---|---|---|---|
| dco_single_mode | 8 of 8 starts | 8 / 8 | 8 / 8 | 8 / 8 | `dco` bench, −40 / 125 °C, seeded random starts, schematic |
| fine_dac_monotonic | ≥ 0 LSB | 0.976 | 0.410 | 0.983 | `fine_dac` bench, worst fine step over 16 mismatch seeds, schematic |
| band_overlap_mismatch | ≥ 10% | 32.1% | 32.0% | 32.1% | `fine_dac` bench, worst band overlap over 16 mismatch seeds, schematic |
| range_mismatch | ≥ 0 MHz | 613 | 387 | 254 | `fine_dac` bench, 3.5 and 4.5 GHz inside the worst seed's range on the nominal tuning curve, schematic |
| trim_reach | ≥ 4 sigma | 13.1 | 9.26 | | `pwc_offset` bench, shortest one-sided trim range over 16 seeds in sigmas of the offset, schematic |
| calibration_agreement | ≤ 8 fine steps | 0 | 0 | 0 | `loop` bench, calibrated code against the start runs' code, schematic |
| lock_centre | 25 to 75% | | 73.1% | | `pdr` bench, where a ring at zero offset sits in the lock range, schematic |
| model_checks | 0 | 0 | 0 | 0 | `model` bench, the model's assertions (codes within rails, lock held, no slip in TRACK, CAL_FAIL only where a case expects it) |

The PWC level's offset over the same 16 seeds has a sigma of 6.1 ps at tt and 8.2 ps at ss (`pwc_offset` bench,
schematic), against a trim step of 0.71 and 0.69 ps and a reach of about 88 ps either side (bench/pwc.sp, tt and ss,
schematic), and the logic bench's trim cases
take ±4 sigma at ss. Rows not met or not built yet stand in `signoff/pending`, which CI prints.

The `loop` bench's ten-period transistor runs (schematic, CI run of revision ee3df5a) started 31° from the lock
point at every corner, on the side the measured PDR pulls back harder. At tt the output phase against the
reference was +21.8 ps in the first period, −2.0 ps in the second and within ±0.8 ps after that; the model's replay
of the same start removed about the same share of the error with its first kick (0.97 against 1.09 on
transistors). Every period of every run held exactly 16 output cycles, and the start runs found 4.0 GHz within
5 MHz at the calibrated code at every corner, so no run was retuned. The alternation of about 1.5 ps (tt), 2.1 ps
(ss) and 1.2 ps (ff) from one period to the next is the two flip directions of the CSCS (R2-3 in
doc/design_review.rst), and it sets the wander. The FTL took four decisions in each run. The free-running offset at
the run's code was −1.11 MHz (tt), −1.50 MHz (ss) and −0.25 MHz (ff), so every decision should raise the code, and
three of four did at every corner. At ff that offset is 0.25 ps of EN width, below a trim step of 0.70 ps, so the
signs there are no test of the FTL's direction; the logic bench and the model's cold starts, which lock from the
farthest band, check it.

The model bench measures Kdco of 0.70 (tt), 0.46 (ss) and 0.95 (ff) MHz a step at the 4.0 GHz code and a dither
half-range a of 3.30, 4.18 and 2.58 ps, so Kdco/a spreads 3.3 to 1. The logic's loop-gain calibration scales Kp
and Ki so that the bandwidth stays within 1.76 to 2.33 MHz.

The PFD's second bit `late` reads 1 when the feedback edge trails the reference by more than 220 ps (tt), 297 ps
(ss) or 160 ps (ff) (`model` bench, schematic), and the slip check uses it in TRACK. In the `loop` bench's
ten-period transistor runs (schematic) `fb_clk` locked
8 to 10 ps (tt) and 23 to 24 ps (ff) ahead of the reference and 23 to 25 ps behind it (ss), and `late` read 0 in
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

Measured in two CI runs on a clean clone, of revisions ee3df5a and e74bffc, which differ only in documents and
`signoff/pending` and gave the same figures to the last digit. One ngspice thread a run, with 8 cores shared by
every bench. The machine ran every bench 1.4 to 1.9 times slower in the second run, so both are given. The analog
top has 740 BSIM-CMG instances and the closed run went at 0.081 to 0.088 ns of simulated time a CPU-second in the
first run and 0.055 to 0.057 ns in the second, with a 1.25 ps step ceiling, so the architecture's 36-period
transistor run would take 28 to 44 CPU-minutes a corner and the loop uses the specification's fallback. The loop,
model and `pwc_offset` benches run their independent decks side by side (the PDR kicks four at a time, the
replay's block runs beside the closed run, three seeds at a time), so a bench can hold more than the one core that
signoff gives it while it runs. Each figure below is the CPU time of every run the bench made, added up.

| Bench | Runs in CI | CPU each, ee3df5a | CPU each, e74bffc |
|---|---|---|---|
| dco | 6 (3 corners × 2 temperatures) | 309 to 335 s | 419 to 472 s |
| pdr | 1 (ss) | 336 s | 481 s |
| fine_dac | 3 (16 seeds each) | 29 s (tt), 31 s (ss), 220 s (ff) | 56 s (tt), 57 s (ss), 420 s (ff) |
| pwc_offset | 2 (16 seeds each) | 131 s (tt), 134 s (ss) | 206 s (tt), 221 s (ss) |
| mux | 3 | the deck prints no CPU time | the deck prints no CPU time |
| model | 3 | 345 s (tt), 324 s (ss), 250 s (ff) | 374 s (tt), 463 s (ss), 440 s (ff) |
| loop | 3 | 762 s (tt), 750 s (ss), 795 s (ff); start runs 29 to 31 s, closed run 470 to 512 s | 1,271 s (tt), 1,260 s (ss), 1,307 s (ff); start runs 49 to 54 s, closed run 724 to 758 s |
| logic | 1 | 62 s | 106 s |
| fault pwc_inputs_swapped | 3 (the model bench at every corner) | 497 s (tt), 513 s (ss), 505 s (ff) | 416 s (tt), 438 s (ss), 415 s (ff) |
| fault clock_switch_unreset_state | 1 (the logic bench) | 123 s | 92 s |

The whole `.ci/run` with an empty HOME took 22.3 minutes (rows 17.6, faults 3.8) in the first run and 30.9 minutes
(rows 26.5, faults 3.1) in the second, against an aim of 30 and a ceiling of 45. The second ended SIGNOFF OPEN with
exit code 0. The first ended with every failure but one on the pending list; the one was the pending row of
`model_agreement`, which that run met at every corner (12.5, 7.9 and 9.1%), so the row was removed for the second.
The loop bench took 12.5 to 21.8 CPU-minutes a corner against its budget of 30, and the model bench 4.2 to 7.7
against 12. The `fine_dac` bench took 220 and 420 CPU-s at ff against its 180 (`signoff/pending`). The `dco`
bench's sweep runs at a 2.5 ps step ceiling instead of 5 ps (doc/notes/dco.md), which doubled its CPU time. Since
the calibrated code now needs no retuning, each loop makes one start run instead of up to four. The results above
come from the same runs.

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
