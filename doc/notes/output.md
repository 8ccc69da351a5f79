# Output buffer and clock mux

The ring's `n2` node reaches the clock tree through two leaves. `out_buffer` squares the ring node into a rail-to-rail clock, and `clk_mux` picks either that clock or the reference (bypass) and drives the 20 fF tree load on `clk_out`. Both are schematics in xschem/, and every figure below comes from the schematic.

| Leaf | Ports (netlist order) |
|---|---|
| out_buffer | vdd vss in out |
| clk_mux | vdd vss clk_ref clk_pll sel_pll ref_dead clk_out |

## out_buffer

The ring is starved from `vring`, so its nodes swing from vss to about 0.42 V (the DCO bench's band 16, fine 128 deck at tt), not to vdd. We therefore couple the ring node in through C1 (5 fF) and bias the first inverter at its own trip point with R1 (100 kΩ) from its output. The ring then sees about 0.5 fF, and the switching point follows the middle of the ring's swing in every band and corner. The bias settles in about 0.5 ns (R1·C1). A tapered chain follows.

| Stage | nfin (n and p) | l | Drives |
|---|---|---|---|
| 1 | 2 | 40n | stage 2, self-biased |
| 2 | 4 | 20n | stage 3 |
| 3 | 10 | 20n | stage 4 |
| 4 | 24 | 20n | `out`, 20 fF |

Note that a self-biased chain has no DC logic state. In a plain operating point, or whenever the ring stops, every stage sits near mid-rail and the chain draws crossbar current. A testbench that needs a defined clock level at time zero should set the bias node with `.ic` (bench/mux.sp starts it at vdd/2 − vring/2, the bottom of its steady swing).

## clk_mux

Each side has an enable, and a side's clock reaches the output gate only while its enable is high. An enable changes only while its own clock is low, so no pulse is ever cut or started part-way.

- Reference side: `want_ref = !sel_pll & !en_pll` is taken by one falling-edge flop on the reference. Its input can only go metastable near a reference fall, and it has the whole 2 ns low phase to settle.
- PLL side: `want_pll = sel_pll & !en_ref` passes a rising-edge flop on the ring clock and then a latch that is open while the ring clock is low. The flop gives a metastable sample half a ring period to resolve before the enable moves.
- Because each request waits for the other side's enable to fall, the output always stays low for at least one low phase of the incoming clock at a switchover.

The leaf has 78 transistors. Both clocks enter through inverters, and `sel_pll` and `ref_dead` go straight to the gates that use them. One AOI22 gate merges the two gated clocks and drives a 16/14-fin output inverter. Its pull-up network is shared by both sides, so the enable pMOS are wide (8 fins) and the reference clock's pMOS is small (2 fins). A stopped reference then moves the ring's pulses by 0.2 ps at tt and 1.2 ps at ss, depending on the level it stops at. In both nMOS stacks the enable sits next to the output node, where it shields that node from the idle clock.

The reference flop and the `ref_dead` latch are static, because the reference can stop at either level. On the ring side only the sampling latch is static, since it must regenerate a metastable sample. The two latches after it (`armed_pll`, then `en_pll`) are dynamic and are rewritten every half ring period. Note that they hold only while the ring runs. A stopped ring leaves `out_buffer` near mid-rail, where no latch of this mux would hold a defined state anyway.

| Figure | Previous circuit (134 transistors) | This circuit (78 transistors) |
|---|---|---|
| min_pulse_pct, tt | 49.1 % (109.2 ps) | 49.8 % (110.6 ps) |
| min_pulse_pct, ss | 49.8 % | 49.1 % (109.2 ps) |
| min_pulse_pct, ff | operating point fails | 49.4 % (109.8 ps) |
| mux_power_uw, tt | 58.6 µW | 56.2 µW |
| bench CPU time, tt | 401 s | 171 s |
| bench CPU time, ss and ff | not measured | 186 s and 204 s |

Every figure in this table comes from bench/mux.sp on the schematic, one ngspice thread. The previous circuit's tt figures and CPU time come from a rerun of the deck before the change (49.14 %), and its ss figure from the earlier ss run.

### Dead reference

When the reference stops, its flop gets no more edges, so `ref_dead` must clear `en_ref` by itself. Clearing it asynchronously is safe only if the reference is really stopped. If the reference restarts with a rising edge just as `ref_dead` rises, an unguarded clear would cut that first pulse into a runt. We handle the two ways a reference can stop separately:

1. Stopped low: `ref_dead` goes through a latch that is open while the reference is low and closes on its rising edge. The latch is clocked by `clk_ref` itself and one inverter, while the flop and the output gate see the reference four inverters later (`ref_late`), through one long-channel (60 nm) stage. A clear that gets through the latch therefore reaches `en_ref` before the reference does at the gate, and a clear that arrives after the rising edge waits in the closed latch.
2. Stopped high: the latch is closed, so a forced term clears when `ref_dead` is high and `ref_late` has been high for longer than an RC delay (20 kΩ, 10 fF, about 150 ps). A long high pulse is then ended early, which is harmless. A reference that restarts just before `ref_dead` rises finds the latch closed, and its first pulse lasts until the forced clear (211 ps at tt), well above the 89 ps limit.

The latch output and the forced term meet in one AOI21 gate. Its output `clear_b` resets the master of the reference flop, and `clear`, one inverter later, resets the slave. The forced term has no reference input of its own. It outlasts a reference fall by the RC delay, but the latch is open then and passes `ref_dead` anyway. The latch holds through `clear`, so a forced clear also sets it, and the clear ends only once the reference is low with `ref_dead` low. The flop resets to zero, so releasing `ref_dead` never re-enables the reference by itself. It comes back only through the flop on a falling edge.

## Testbench

bench/mux.sp drives the ring clock as a 4.5 GHz sine from vss to 0.42 V through 200 Ω into an `out_buffer`, which feeds every mux as in the IP. Each mux has its own reference, `sel_pll` and `ref_dead` sources (500 Ω and 1 kΩ, 15 to 20 ps edges) and a 20 fF load. All cases run side by side in one 5.8 ns transient. `.options rshunt=1e9` gives every latch and dynamic node a DC path, and `.ic` starts each mux in the state its case needs (`en_ref`, `dead_hold`, `armed_pll` and `en_pll`), so no mux spends a reference period settling and the operating point converges at tt, ss and ff, each at -40 C and 125 C as well (a one-off check with 10 ps runs of the deck's circuit).

| Instances | Case |
|---|---|
| phase0 to phase3 | start on the ring, switch to the reference and back, with the reference and the fall of `sel_pll` each moved by a quarter ring period from one instance to the next |
| dead_low | reference stops low, then `ref_dead` and `sel_pll` rise |
| dead_high | reference stops high for 1 ns, then `ref_dead` and `sel_pll` rise |
| restart_early40, restart_early20 | reference stopped low restarts 40 or 20 ps before `ref_dead` starts to rise |
| restart_late08, restart_late18 | the restart comes 8 or 18 ps after `ref_dead` (the latch decides near 11 ps at tt, so the two cases fall on either side) |

The deck prints each instance's shortest pulse (`pulse_ps_NAME`), then `min_pulse_pct`, the shortest high or low output pulse after 0.3 ns as a percent of 222.2 ps. A case that stalls counts as a zero-width pulse, so every instance must toggle at least twice after 5 ns (all cases end on the ring), and the phase cases must be high at 4 ns, in the middle of their reference pulse. The deck also prints the mux's supply power with the ring selected and a second `out_buffer` on its own supply into 20 fF.

The device symbols now pass drain and source junction areas, and the deck was run again at every corner. Figures without junctions come from the runs before that change.

| Figure | No junctions | With junctions | Run |
|---|---|---|---|
| min_pulse_pct | 49.8 % (110.6 ps) at tt, 49.1 % (109.2 ps) at ss, 49.4 % (109.8 ps) at ff | 49.7 % (110.4 ps) at tt, 49.1 % (109.2 ps) at ss, 49.5 % (110.0 ps) at ff | bench/mux.sp, tt, ss and ff, schematic |
| mux_power_uw (4.5 GHz, ring selected) | 56.2 µW | 58.8 µW | bench/mux.sp, tt, schematic |
| buffer_power_uw (4.5 GHz into 20 fF) | 60.6 µW | 63.4 µW | bench/mux.sp, tt, schematic |
| buffer_rise_ps, buffer_fall_ps (20 to 80 %) | 13.5, 10.9 ps | 13.9, 11.3 ps | bench/mux.sp, tt, schematic |
| buffer_duty_pct | 50.6 % | 50.7 % | bench/mux.sp, tt, schematic |
| CPU time of the bench | 171 s at tt, 186 s at ss, 204 s at ff | 213 s at tt, 138 s at ss, 174 s at ff | bench/mux.sp, one ngspice thread |

The shortest pulse comes from the ring clock's own duty cycle, not from a switchover.

## Design notes

**Buffer duty cycle on the real ring.** The first buffer was a DC-coupled chain. On the ring (the band 16, fine 128 deck of the DCO bench at tt, with the buffer on `n2`) its output was high for 75 ps of 227 ps, because the ring swings only to `vring` and the inverter's trip point sat well above the middle of that swing. The AC-coupled, self-biased first stage fixed it (110.6 ps of 227 ps on the same deck).

**Runt margin at a reference restart.** The previous circuit clocked the latch two inverters after `clk_ref` and needed eight more inverters before the gate clock. With four, the restart at the deciding offset cleared `en_ref` 9 ps after the gate clock had risen. The clear path from the latch (pass gate, AOI21, inverter, NOR into `en_ref`) is as deep now as it was then. The long-channel stage is slow enough that four inverters from `clk_ref` to `ref_late` give the clear a larger lead than the previous ten did. We swept the restart of the restart_late08 case in 0.2 ps steps around the deciding offset (2.4 ns runs, tt, schematic) and measured how far the fall of `en_ref` leads the rise of `ref_late`.

| Restart past the deciding offset | Previous circuit (decides at 17.9 ps) | This circuit (decides at 11.1 ps) |
|---|---|---|
| under 0.2 ps | 5.4 ps | 10.4 ps |
| about 1 ps | 14.1 ps | 17.8 ps |
| about 2 ps | 16.8 ps | 20.0 ps |

At ss and ff we swept the same case in 1 ps steps. The latch decides between 11 and 12 ps at ss and between 10 and 11 ps at ff, and at the first offset past that the clear leads by 12.2 ps (ss) and 13.7 ps (ff). A restart just before the deciding offset meets a closed latch, and its first pulse ends at the forced clear after 283 ps (ss) and 152 ps (ff).

**Weak keepers.** The first lean cut held every latch with a weak long-channel inverter instead of clocked feedback. At 60 nm a keeper still carries about two thirds of a minimum device's current, so the ring side's pass gates could not overwrite it. `armed_pll` stuck near 0.3 V at tt and the dead_low case never reached the ring. The latches that must hold now use clocked feedback.

**Holding a latch through the next one.** We then held each static latch through the output of the latch after it, which is open in the other phase. At the clock edge that loop still carries the old value, and it overwrote the fresh sample, so `armed_pll` never rose. Every static latch now holds through its own feedback inverter.

**Reference edges in the ring's pulses.** With all AOI22 devices at 4 fins the ring's low pulses were 107.1 ps at tt, because the stacked pull-up was slower than the pull-down. Once a wider ring pMOS had balanced them, the reference still moved the ring's pulses, by about 2 ps between a high and a low reference, since its clock pMOS sits in parallel with the enable pMOS in the shared pull-up. The restart cases dropped to 107.3 ps at tt. An 8-fin enable pMOS against a 2-fin clock pMOS, the enables on top of the nMOS stacks, a 5-fin ring pMOS and a 16-fin output pMOS brought the shortest pulse to 110.6 ps.

**Why the restart cases sit where they do.** To check that the bench can see the runt that the latch prevents, we ran its restart cases at tt on a copy of the netlist with the latch held transparent, so that `ref_dead` cleared `en_ref` directly. A reference restarting 20, 40 and 60 ps before `ref_dead` then gave runts of 13, 42 and 64 ps, while restarts after `ref_dead` stayed clean. The bench's first restart cases (8, 18 and 28 ps after) would have passed that broken mux, so two early restarts replaced the latest one.

**Simulation time.** The BSIM-CMG model costs about 7 µs a device evaluation. One mux of the previous circuit over a full 32 ns switchover sequence took 158 s at tt, so the bench runs all cases in parallel instances over 5.8 ns, started from `.ic` instead of real start-up sequences. We also dropped a second reference-side flop, which the 2 ns low phase makes unnecessary. On the ring side the second flop's first latch (open while the ring clock is high) followed the first flop's own latch of the same phase, so it added nothing and was dropped too.

**Operating point with the self-biased buffer.** Setting `.ic` on every master and slave node as well as on the buffer's bias made the operating point fail (gmin and source stepping both gave up). A `.nodeset` converged, but it let the reference flop fall into the wrong state. Without `rshunt` the deck's operating point also failed at ff, where latch and flop nodes had no DC path. The deck now sets `rshunt` and puts `.ic` only on the bias node and on the states that are held at time zero (the reference flop's slave and the `ref_dead` latch, closed while the reference is high, and `armed_pll`, closed while the ring clock is low).

**ngspice control blocks.** In `let`, the character `>` is taken as output redirection, so `v(out) > x` silently writes a file. The deck uses `gt` and `lt`.

## Open items

- The deciding offset lies between 10 and 12 ps at every corner, so restart_late08 always meets a closed latch and restart_late18 an open one. The bench itself does not run a restart at the deciding offset. The margin there comes from the sweeps in the design notes.
- A restart that lands within the latch's metastable window (well under 1 ps) can still end the first pulse at an arbitrary time. The bench does not hit it.
- The bench takes about 3 CPU-minutes a corner, still more than the 2 minutes planned for the mux in CI.

## Measurement library

scripts/measure.py holds the measurements that the loop bench applies to ngspice output. Times are in seconds and results in the units of the name. tests/test_measure.py checks each one on a signal with a known answer, and `python3 -m pytest tests/test_measure.py` runs them in under a second.

| Function | Returns |
|---|---|
| `crossings(t, v, level, rising=True)` | interpolated crossing times |
| `phase_wander_ps(out_edges, ref_edges, n, periods)` | max − min of (nearest output edge − reference edge) over the last `periods` reference edges |
| `ref_spur_dbc(t, v, f_ref, f_out, periods)` | larger of the sidebands at f_out ± f_ref against the carrier, over the last `periods` reference periods |
| `supply_power_mw(t, i, vdd, t0, t1)` | time average of −i·vdd over [t0, t1] |
| `width_per_mhz_ps(n, f_ref)`, `error_mhz(width_ps, n, f_ref)` | PWC width per MHz of error (1.14, 1.0 and 0.89 ps/MHz at N = 14, 16, 18) and its inverse |
| `read_ngspice_table(path)` | time column and a 2-D array of values from a `wrdata` file |

The waveform functions raise `ValueError` on an empty, NaN, unequal-length or non-increasing input, and `read_ngspice_table` raises `OSError` for a missing file. `phase_wander_ps` also fails when some reference edge has no output edge within half an output period, which is how a stopped or slipped output shows up. `ref_spur_dbc` averages the waveform over each resample interval before the FFT, because point sampling let the harmonics of a square wave fold onto the sidebands and moved a −40 dBc test tone to −61 dBc.
