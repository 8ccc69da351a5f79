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
                      │ early, late,   pwc_integrators + trim_dac ─► strongarm ─► dec      │
                      ▼ ahead                                                    │         │
      logic (SV): PI filter + spill, MASH 1-1, FTL, trim loop, sequencer, lock, LOR, clock switch, registers
```

## Results

Every transistor figure below comes from the schematic (ngspice on the xschem netlists, junction areas on every
device and estimated wire loads of 0.15 fF a net), and the model rows from the real-number model built from that
corner's block runs. Nothing is drawn on ASAP7, so no figure comes from an extracted layout. The corners are tt
(0.70 V, 25 °C), ss (0.665 V, 125 °C) and ff (0.735 V, −40 °C); the tuning rows also run each corner at −40 and
125 °C.

Revision 905fdfc added the return flip to the reference buffer, and 05c1f31 lengthened the loop's closed run.
The figures below come from the CI run of f1d16fd on a clean clone (`.ci/run`, whole), every bench included.

| Row | Limit | tt | ss | ff | Run |
|---|---|---|---|---|---|
| band_targets | ≥ 0 MHz | 58.1 / 30.9 | 44.4 / 28.5 | 92.5 / 47.7 | `dco` bench, −40 / 125 °C, schematic |
| band_overlap | ≥ 20% | 32.0 / 31.6 | 32.1 / 32.2 | 31.9 / 31.5 | `dco` bench, −40 / 125 °C, schematic |
| lock_range | ≥ 40 MHz | | 100.1 MHz | | `pdr` bench, 24 phases of the pair, schematic |
| loop_bandwidth | 1.5 to 2.5 MHz | 1.86 | 1.78 | 2.35 | `model` bench, model |
| phase_margin | ≥ 45° | 70.4 | 69.9 | 72.5 | `model` bench, model |
| lock_time | ≤ 25 µs | 18.7 | 17.4 | 16.6 | `model` bench, cold start from band 31 at ±112 trim codes, model |
| lock_typical | ≤ 10 ps | 0.065 ps | | | `loop` bench, ten-period transistor run, schematic |
| lock_corners | ≤ 10 ps | 0.065 ps | 0.027 ps | 0.388 ps | `loop` bench, schematic |
| ref_spur | ≤ −32 dBc | −45.7 | −53.1 | −44.0 | `loop` bench, FFT of `clk_out` over the last eight periods, at the code where the free ring without reference edges runs at 4.0 GHz, schematic |
| power | ≤ 8 mW | 0.60 mW | | | `loop` bench, analog top over the last eight periods, schematic |
| model_agreement | ≤ 20% | 1.6% | 1.7% | 3.7% | `loop` bench, model replay against the transistor run |
| mux_min_pulse | ≥ 40% | 49.7% | 49.2% | 49.3% | `mux` deck with the returning-reference cases, schematic |
| lor_detect | ≤ 4 periods | 3.94 | | | `logic` bench, RTL around the block models |
| logic_reset | 0 | 0 | | | `logic` bench, RTL |
| logic_bench | 0 failures | 0 | | | `logic` bench, RTL |
| residual_offset, jitter, flow rows | | not built yet | | | |

The project's own rows, from the same runs:

| Row | Limit | tt | ss | ff | Run |
|---|---|---|---|---|---|
| half_spur | ≤ −32 dBc | −92.5 | −98.5 | −73.9 | `loop` bench, FFT of `clk_out` at f_out ± f_ref/2 over the last eight periods, schematic |
| model_half_spur | ≤ 2 dB | 0.0 | 0.0 | 0.0 | `loop` bench, model's lasting alternation against the transistor run's, both floored at −60 dBc |
| flip_skew_seeds | ≤ −32 dBc | | −115.6 | | `flip_skew` bench, worst of 16 mismatch seeds, schematic |
| flip_skew_4sigma | ≤ −32 dBc | | −113.6 | | `flip_skew` bench, nominal plus 4 sigma (seeds and sensitivity sum), schematic |
| dco_single_mode | 8 of 8 starts | 8 / 8 | 8 / 8 | 8 / 8 | `dco` bench, −40 / 125 °C, seeded random starts, schematic |
| fine_dac_monotonic | ≥ 0 LSB | 0.976 | 0.410 | 0.983 | `fine_dac` bench, worst fine step over 16 mismatch seeds, schematic |
| band_overlap_mismatch | ≥ 10% | 32.1% | 32.0% | 32.1% | `fine_dac` bench, worst band overlap over 16 mismatch seeds, schematic |
| range_mismatch | ≥ 0 MHz | 613 | 387 | 254 | `fine_dac` bench, 3.5 and 4.5 GHz inside the worst seed's range on the nominal tuning curve, schematic |
| trim_reach | ≥ 4 sigma | 13.1 | 9.26 | | `pwc_offset` bench, shortest one-sided trim range over 16 seeds in sigmas of the offset, schematic |
| calibration_agreement | ≤ 8 fine steps | 0 | 0 | 0 | `loop` bench, calibrated code against the start runs' code, schematic |
| slip_window_ahead | 40 to 182 ps | 110 | 152.5 | 80 | `model` bench, feedback lead beyond which the PFD's `ahead` reads 1, schematic |
| slip_window_late | 40 to 182 ps | 110 | 160 | 80 | `model` bench, feedback lag beyond which `late` reads 1, schematic |
| ftl_sign | ≥ 3 of 4 | 3 | 3 | 3 | `loop` bench, FTL decisions that follow a trim imbalance of four codes, schematic |
| settling_step | ≤ 8 periods | 2 | 2 | 2 | `loop` bench, behavioural settling run, periods until a 30 ps step stays within 10% |
| lock_centre | 25 to 75% | | 68.2% | | `pdr` bench, where a ring at zero offset sits in the lock range, schematic |
| model_checks | 0 | 0 | 0 | 0 | `model` bench, the model's assertions |

The PWC level's offset over the same 16 seeds has a sigma of 6.1 ps at tt and 8.2 ps at ss (`pwc_offset` bench,
schematic), against a trim step of 0.71 and 0.69 ps. Rows not met or not built yet stand in `signoff/pending`,
which CI prints.

Each reference edge now flips the CSCS twice, the return half an output cycle after the first through two replica
ring stages on `vring`, so every period carries both flip directions and even and odd periods lock alike
(doc/notes/injection.md). In the `loop` bench's transistor runs the output phase was −0.92, −0.25 and −2.43 ps
from its median in the second period (tt, ss, ff) and within ±0.4 ps from the third on, and both sidebands are
given: −45.7, −53.1 and −44.0 dBc at f_out ± f_ref, and −92.5, −98.5 and −73.9 dBc at f_out ± f_ref/2, where the
single flip gave −38.9 dBc at tt. These runs hold the code at which the free ring, without reference edges, runs
within 5 MHz of 4.0 GHz. The FTL settles where the EN pulse is as wide as the free one, which is not that code,
and the spur at the code where the FTL settles has not been run on transistors. The pair pulls twice as hard as
one flip with the same 16 fF CCS, and the start's
30° error was gone after the first period (first-kick shares of 1.04, 1.01 and 1.11 on transistors, 1.05, 1.02
and 1.15 in the model). The PFD takes its reference as `ref_late`, late by the first flip's own path, so
`fb_clk` locked 178, 226 and 162 ps after `ref_in` and both slip bits read 0 in every one of the last periods.
Each run takes its trim code four codes (2.5 to 2.7 ps of EN width) off the calibrated one, on the side the
free-running offset leans to (−0.91, −1.39 and −0.34 MHz), so every FTL decision should be 0. The decisions read
1 0 0 0 at every corner: the first is taken while the first kicks remove the 30° start error.

The `flip_skew` bench draws the specification's mismatch on the ring, the reference buffer and the CSCS over 16
seeds at ss and moves each of the buffer's and the CSCS's 159 transistors by 10 mV alone. Every alternation it
read, 0.0002 ps or less, is its own measuring floor, since even and odd periods are the same circuit state as long
as the toggle flips twice a period, which the bench checks in every run. The return's time after the first flip
has a sigma of 5.7 ps over the seeds, which moves the lock point and reaches the reference spur.

The model bench measures Kdco of 0.70 (tt), 0.46 (ss) and 0.95 (ff) MHz a step at the 4.0 GHz code and a dither
half-range a of 3.29, 4.17 and 2.58 ps, so Kdco/a spreads 3.3 to 1. The logic's loop-gain calibration scales Kp
and Ki so that the bandwidth stays within 1.78 to 2.35 MHz. The model's feedback edge locks 191, 239 and 174 ps
after `ref_in`, against 178, 226 and 162 ps in the transistor runs.

The PFD's bits `ahead` and `late` read 1 when the feedback edge leads or trails the PFD's reference by more than
about half an output cycle: 110 and 110 ps (tt), 152.5 and 160 ps (ss), 80 and 80 ps (ff) (`model` bench,
schematic). The slip check
learns which of three zones the locked edge sits in (past the window ahead, inside it, past it behind), so a slip
of a cycle either way leaves its zone, while a lock point that drifts across the reference does not. The logic
bench slips the ring by one to four cycles either way from lock lags of 10 and 25 ps ahead and 26 ps behind, with
each corner's windows, and lock drops and comes back in every case.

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
there, and sweeps the pair of flips that one reference edge makes over eight ring phases to find the lock phase,
the peak-to-peak pulling, the delay from `ref_in` to the first flip and the delay to `ref_late`, the reference
that the PFD takes. Start runs of 11 ns on the ring with its CSCS, reference buffer, divider,
output buffer and the frame counter's input stages (the logic in d_cosim, held in reset) then give the frequency
in place, the divider's edges and how far the DCO's bias has moved from its start at 5 ns. The code is retuned
until the ring runs within 5 MHz of 4.0 GHz, and `retune_codes` says how many fine steps that moved the
calibrated code.

The whole analog top then runs on transistors with the logic in d_cosim (Icarus). The ring and its bias settle
over the first few nanoseconds of the start run, so the first reference edge comes on the third divider edge, 30°
off the lock phase, at the one of the two lock points half a cycle apart that leaves the divider edge next to
`ref_late`, as ACQUIRE would. The injected edge is then the ring edge that launches the divider edge, and the
PWC's EN slot has it in its middle.
The start goes to the side of the lock point that the measured PDR pulls back harder, because the unstable zero
of the PDR can lie closer than 30° on the other side. The whole top starts 1.2 ns before that edge, from the last
start run's node voltages for every block the two share, with the PFD, PWC and clock mux at rest. The logic shows
the preset codes from its first input event, injects from the start, leaves reset just after the first edge and
enters TRACK three divider edges later. A
transistor run of the architecture's 36-period timeline would take over an hour of CPU a corner, so the loop uses
the specification's fallback: ten reference periods on transistors, whose last eight give the phase wander, the
spur and the sideband at f_ref/2, the power, the 16 output cycles of every period (a wrong count fails the run) and the FTL's decisions beside
the decision that a trim imbalance of four codes asks for (a wrong majority fails the run), and a behavioural
settling run, whose PDR is fitted to the corner's measured kicks, for the phase-step response. The real-number model then replays the transistor run's start from the same codes and start error, and
`model_error_pct` is the largest difference of the per-period output phase between the two, as a share of the start
error. Each run's sideband at f_ref/2 is also taken from the alternation that lasts through its last eight
periods (the median distance of each period's phase from the mean of its neighbours), and `model_half_spur_db` is
their difference, each taken no lower than −60 dBc. The FFT of the transistor run also holds the FTL's code steps,
which the model takes at its own decisions, so the two runs are compared on the lasting alternation. Each figure
names its run.

## CPU time

Measured in the CI runs on a clean clone of revisions 9a3d1d3 (the single flip) and f1d16fd (the return flip),
one ngspice thread a run, with 8 cores shared by every bench. The analog top has 852 BSIM-CMG instances since the
return flip (761 before), and the closed run went at 0.057 to 0.059 ns of simulated time a CPU-second in f1d16fd
against 0.052 to 0.053 ns in 9a3d1d3, with a 1.25 ps step ceiling. The `dco` bench, which the return flip does not
touch, took 438 to 496 s in f1d16fd against 383 to 426 s in 9a3d1d3. The loop, model, `pdr`, `pwc_offset` and
`flip_skew` benches run their independent decks side by side (the PDR kicks four at a time, the replay's block runs
beside the closed run, three seeds or sensitivity runs at a time), so a bench can hold more than the one core that
signoff gives it. Each figure below is the CPU time of every run the bench made, added up.

| Bench | Runs in CI | CPU each, 9a3d1d3 | CPU each, f1d16fd |
|---|---|---|---|
| dco | 6 (3 corners × 2 temperatures) | 383 to 426 s | 438 to 496 s |
| pdr | 1 (ss) | 424 s | 1,792 s |
| fine_dac | 3 (16 seeds each) | 48 s (tt), 36 s (ss), 367 s (ff) | 56 s (tt), 57 s (ss), 375 s (ff) |
| pwc_offset | 2 (16 seeds each) | 238 s (tt), 240 s (ss) | 233 s (tt), 238 s (ss) |
| flip_skew | 1 (ss; 16 seeds and 159 sensitivity runs) | | 398 s |
| mux | 3 | the deck prints no CPU time; 244 s (tt), 271 s (ss), 303 s (ff) of wall time from its run folder's file times | the deck prints no CPU time; 351 s (tt), 337 s (ss), 347 s (ff) of wall time from its run folder's file times |
| model | 3 | 472 s (tt), 394 s (ss), 355 s (ff) | 743 s (tt), 648 s (ss), 644 s (ff) |
| loop | 3 | 1,249 s (tt), 1,230 s (ss), 1,268 s (ff); start runs 36 to 54 s, closed run 780 to 798 s | 1,517 s (tt), 1,468 s (ss), 1,499 s (ff); start runs 76 to 85 s, closed run 706 to 730 s |
| logic | 1 (45 cases) | 114 s | 179 s |
| fault pwc_inputs_swapped | 3 (the model bench at every corner) | 447 s (tt), 438 s (ss), 456 s (ff) | 590 s (tt), 573 s (ss), 593 s (ff) |
| fault clock_switch_unreset_state | 1 (the logic bench) | 134 s | 153 s |

The whole `.ci/run` with an empty HOME took 30.9 minutes (rows 26.3, faults 3.4) for 9a3d1d3 and 39.2 minutes
(rows 33.3, faults 4.3) for f1d16fd, against an aim of 30 and a ceiling of 45; both ended SIGNOFF OPEN with every
failure on the pending list. In f1d16fd the model bench at tt took 743 CPU-s against its 12 CPU-minutes and the
`fine_dac` bench at ff 375 against its 3 (`signoff/pending`); the loop bench took at most 1,517 of its 30
CPU-minutes a corner.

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
