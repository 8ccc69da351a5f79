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

Every figure below comes from the schematic (ngspice on the xschem netlists with estimated wire loads), run by
`signoff sim` on a clean clone of this revision. Nothing is drawn on ASAP7, so no figure comes from an extracted
layout, and the real-number model is not built yet.

| Row | Limit | Result | Run |
|---|---|---|---|
| band_targets | ≥ 0 MHz inside a band | −229 MHz (tt, 125 °C), −758 MHz (ss, 125 °C), −382 MHz (ff, −40 °C), +19.9 MHz (ff, 125 °C); unmet | `dco` bench, ring with the CSCS attached |
| band_overlap | ≥ 20% | 36.2% (tt, 125 °C), 35.1% (ss, 125 °C), 33.7% (ff, −40 °C), 37.2% (ff, 125 °C); no value at tt and ss −40 °C | `dco` bench |
| lock_range | ≥ 40 MHz at ss | not measured: 4.0 GHz is out of the ring's reach at ss | `pdr` bench, ss |
| mux_min_pulse | ≥ 40% | 49.1% (tt), 49.8% (ss); the deck's operating point fails at ff | `mux` deck |
| lock_typical, power, ref_spur | 10 ps, 8 mW, −32 dBc | not measured yet: the first transistor loop run stopped in its free run, where the DACs read band 0 after the operating point (mended since, not rerun in full) | `loop` bench, tt |
| model rows, residual_offset, logic rows | | not built yet | |

Calibration at tt from the `loop` bench (ring deck with the CSCS and the loads of stage 2): band 30, fine 177 for
4.0 GHz, a fine gain of 0.359 MHz a step, a band step of 168 fine codes, a PDR with 107° peak to peak, a lock phase of
199° after the rising crossing of p1 − n1, and 53 ps from `ref_in` to a flip.

The behavioural loop (`bench/behavioural_loop.sp`, every analog block a stand-in, the logic in d_cosim, tt)
locks from 30° off in two periods at N = 14, 16 and 18 with about 1 ps of wander. Fitted to the tt calibration
above and started 16.5° off, it settles with 2.1 ps of wander over periods 12 to 19, and follows the 30 ps
reference step at period 20 to 100% within seven periods (the settling run of `bench/loop.py`, run by hand).

Figures marked *schematic* come from ngspice on the xschem netlists with estimated wire loads; nothing is drawn
on ASAP7, so no figure comes from an extracted layout. Rows that are not met or not built yet are listed in
`signoff/pending`, which CI prints.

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
the delay from `ref_in` to a flip. Start runs of 7 ns on the ring with its CSCS, reference buffer, divider, output
buffer and counter input (the logic in d_cosim, held in reset) then give the frequency in place, the divider's
first edge and a preset for the DCO's bias, which would otherwise keep the kick of the ring's start for about
100 ns (doc/notes/loop.md). The code is retuned until the ring runs within 5 MHz of 4.0 GHz.

The whole analog top then runs on transistors with the logic in d_cosim (Icarus). The logic shows the preset codes
from its first input event, injects from the start, leaves reset after the first divider edge and enters TRACK
three divider edges later. The first reference edge falls 30° past the lock phase on the ring edge that launches
the first divider edge, so the PWC's EN slot has the injected edge in its middle. A transistor run of the
architecture's 36-period timeline would take over an hour of CPU a corner, so the loop uses the specification's
fallback: ten reference periods on transistors, whose last eight give the phase wander, the spur, the power, the
16 output cycles of every period (a wrong count fails the run) and the FTL's decisions, and a behavioural settling
run fitted to the corner for the phase-step response. Each figure names its run.

## CPU time

Measured on this machine, one ngspice thread a run. The whole analog top has about 1,300 transistors and runs at
about 0.02 ns of simulated time per CPU-second at tt, so the architecture's 36-period transistor run would take
about two hours a corner and the loop uses the specification's fallback.

| Bench | Runs in CI | CPU each |
|---|---|---|
| dco | 6 (3 corners × 2 temperatures) | 3 to 5 min |
| pdr | 3 | a few minutes where 4.0 GHz is out of reach (ss), about 20 min for the 24-phase sweep at tt |
| mux | 3 | 5 to 6 min |
| model | 3 | about 7 min (calibration and an eight-phase PDR) |
| loop | 3 | about 7 min of calibration and PDR, 12 min for each 15 ns free run, and about 45 min for the ten-period closed run |

The loop bench therefore sets CI's length, at roughly 80 minutes on 8 cores against an aim of 30. One whole `.ci/run` on 4 cores, in which the loop bench stopped after its two free runs at each corner, took about 65 minutes. The PWC
counter's 474 transistors are the first place to save.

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
