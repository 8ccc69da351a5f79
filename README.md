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
                      │ early          pwc_integrators + trim_dac ─► strongarm ─► dec      │
                      ▼                                                          │         │
      logic (SV): PI filter + spill, MASH 1-1, FTL, trim loop, sequencer, lock, LOR, clock switch, registers
```

## Results

Every figure below comes from the schematic (ngspice on the xschem netlists with estimated wire loads of
0.15 fF a net), in the CI run of this revision (`signoff run` on a clean clone). Nothing is drawn on ASAP7, so no
figure comes from an extracted layout, and the real-number model is not built yet.

| Row | Limit | Result | Run |
|---|---|---|---|
| lock_typical | ≤ 10 ps | 0.79 ps; met | `loop` bench, tt, ten-period transistor run |
| lock_corners | ≤ 10 ps | 0.79 ps (tt), 0.42 ps (ff); not measured at ss, where 4.0 GHz is out of the ring's reach | `loop` bench |
| ref_spur | ≤ −32 dBc | −46.5 dBc (tt), −40.8 dBc (ff); not measured at ss | `loop` bench, FFT of `clk_out` over the last eight periods |
| power | ≤ 8 mW | 0.66 mW (analog top alone); met | `loop` bench, tt, supply of the whole analog top over the last eight periods |
| band_targets | ≥ 0 MHz inside a band | +25.5 MHz at ff 125 °C; −220 MHz (tt, 125 °C), −887 MHz (tt, −40 °C), −751 MHz (ss, 125 °C), −1366 MHz (ss, −40 °C), −373 MHz (ff, −40 °C); unmet | `dco` bench, ring with the CSCS and stage-2 loads |
| band_overlap | ≥ 20% | 30.4% (ss, −40 °C) to 37.1% (ff, 125 °C), every corner and both temperatures; met | `dco` bench |
| lock_range | ≥ 40 MHz at ss | not measured: 4.0 GHz is out of the ring's reach at ss (3.765 GHz at band 31, fine 255) | `pdr` bench, ss |
| mux_min_pulse | ≥ 40% | 49.8% (tt), 49.1% (ss), 49.4% (ff); met | `mux` deck |
| model rows, model_agreement, residual_offset, logic rows | | not built yet | |

The ten-period transistor run at tt started 32.8° off the lock point at band 31, fine 82, with the ring
2.0 MHz slow in place. The output phase against the reference was −22.5 ps in the first period, +3.3 ps in the
second and within ±0.7 ps after that, so injection removed nearly all of the start error in one kick. Every
period held exactly 16 output cycles. The alternation of about 0.6 ps from one period to the next matches the two
flip directions of the CSCS (R2-3 in doc/design_review.rst). The ff run (band 30, fine 91, 3.0 MHz slow) behaved
the same way with 0.42 ps of wander. In both runs the FTL took four decisions, three of which raised the code, as
a slow ring needs. The behavioural settling run fitted to each corner
settled with 1.6 ps (tt) and 1.8 ps (ff) of wander over periods 12 to 19, and its response to the 30 ps
reference step came within 10% of the step after 10 periods (tt) and 5 periods (ff), reaching 94.7% and 95.0%
by its last period.

Calibration at tt (`model` bench, the injection bench's deck): band 30, fine 155 for 4.0 GHz, a fine gain of
0.360 MHz a step, a band step of 168 fine codes, a PDR with 107.6° peak to peak, a lock phase of 198.6° after the
rising crossing of p1 − n1, and 53.1 ps from `ref_in` to a flip. In place, with the DCO's bias settled, the same
ring needs band 31, fine 82 (doc/notes/loop.md explains the difference).

Rows that are not met or not built yet are listed in `signoff/pending`, which CI prints.

## Devices

Every transistor is an ASAP7 LVT FinFET (`nmos_lvt`, `pmos_lvt`) given by its length and fin count. The device
symbols also pass the drain and source junction areas and perimeters (BSIM-CMG's ADEJ, ASEJ, PDEJ and PSEJ) from
the fin count, by one diffusion rule: each drain and source is a rectangle nfin fin pitches wide (27 nm each) and
34 nm long (a contacted gate pitch of 54 nm less the 20 nm gate), and its perimeter is the three sides away from
the gate. A 160-fin drain thus has 0.147 µm² and 4.39 µm. The kit's model card gives no junction parameters, so
BSIM-CMG's defaults apply (0.5 fF/µm² of area and 0.5 fF/µm of perimeter at zero bias, 1 V built-in potential),
which gives that drain about 2.3 fF at zero bias.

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
buffer and the stage-2 loads of the top). It finds the band and fine code for 4.0 GHz, measures the fine gain
there, and sweeps one injection kick over eight ring phases to find the lock phase, the peak-to-peak pulling and
the delay from `ref_in` to a flip. Start runs of 11 ns on the ring with its CSCS, reference buffer, divider,
output buffer and counter input (the logic in d_cosim, held in reset) then give the frequency in place, the
divider's edges and a preset for the DCO's bias. The code is retuned until the ring runs within 5 MHz of
4.0 GHz.

The whole analog top then runs on transistors with the logic in d_cosim (Icarus). The logic shows the preset codes
from its first input event and injects from the start. The ring and its bias settle over the first few
nanoseconds, so the first reference edge comes on the third divider edge, 30° off the lock phase on the ring edge
that launches it, so the PWC's EN slot has the injected edge in its middle. The start goes to the side of the lock
point that the measured PDR pulls back harder, because the unstable zero of the PDR can lie closer than 30° on
the other side. The logic leaves reset just after that edge and enters TRACK three divider edges later. A
transistor run of the architecture's 36-period timeline would take over an hour of CPU a corner, so the loop uses
the specification's fallback: ten reference periods on transistors, whose last eight give the phase wander, the
spur, the power, the 16 output cycles of every period (a wrong count fails the run) and the FTL's decisions beside
the sign of the free-running offset, and a behavioural settling run fitted to the corner for the phase-step
response. The real-number model then replays the transistor run's start from the same codes and start error, and
`model_error_pct` is the largest difference of the per-period output phase between the two, as a share of the start
error. Each figure names its run.

## CPU time

Measured in the CI run of this revision, one ngspice thread a run. After the lean cuts the analog top has 813
BSIM-CMG instances and the closed run went at 0.036 ns of simulated time a CPU-second at tt (0.035 at ff), with a
1.25 ps step ceiling, so the architecture's 36-period transistor run would take about an hour a corner and the
loop uses the specification's fallback.

| Bench | Runs in CI | CPU each |
|---|---|---|
| dco | 6 (3 corners × 2 temperatures) | 238 to 282 s |
| pdr | 1 (ss) | stops after about 3 minutes of wall time, because 4.0 GHz is out of reach at ss |
| mux | 3 | 219 to 233 s of wall time (the deck prints no CPU time) |
| model | 3 | 362 s (tt), 325 s (ff); ss stops after about 2 minutes of wall time |
| loop | 3 | 1,690 s at tt (117 s of start runs, 1,213 s of closed run, the rest calibration), 1,802 s at ff (171 s and 1,274 s); ss stops after about 2.5 minutes of wall time |

The loop bench sets CI's length. One whole `.ci/run` on a clean clone with 8 cores and an empty HOME took 38.1
minutes (111 CPU-minutes), against an aim of 30 and a ceiling of 45. The model bench repeats the loop's calibration, which is the next place to save.

## Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | analog leaves, one schematic a block, and the project's device symbols |
| `spice/` | the SPICE levels above the leaves: `dco`, `pwc` and `datum_inject_analog` |
| `rtl/` | the loop logic in SystemVerilog |
| `bench/` | ngspice decks, the command benches and the behavioural stand-ins |
| `scripts/` | measurement code, with its tests in `tests/` |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `doc/` | design review, design notes and plots |
