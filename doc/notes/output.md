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

Each side has an enable, and a side's clock reaches the output NAND only while its enable is high. An enable changes only while its own clock is low, so no pulse is ever cut or started part-way.

- Reference side: `want_ref = !sel_pll & !en_pll` is taken by one falling-edge flop on the reference. Its input can only go metastable near a reference fall, and it has the whole 2 ns low phase to settle.
- PLL side: `want_pll = sel_pll & !en_ref` passes a rising-edge flop and then a falling-edge flop on the ring clock. The first flop gives a metastable sample half a ring period to resolve before the enable moves.
- Because each request waits for the other side's enable to fall, the output always stays low for at least one low phase of the incoming clock at a switchover.

`sel_pll` and `ref_dead` enter through their own inverter pairs, and both clocks through two inverters each.

### Dead reference

When the reference stops, its flop gets no more edges, so `ref_dead` must clear `en_ref` by itself. Clearing it asynchronously is safe only if the reference is really stopped. If the reference restarts with a rising edge just as `ref_dead` rises, an unguarded clear would cut that first pulse into a runt. We handle the two ways a reference can stop separately:

1. Stopped low: `ref_dead` goes through a latch that is open while the reference is low and closes on its rising edge. The latch is clocked two inverters after `clk_ref`, while the flop and the output gate see the reference eight inverters later. A clear that gets through the latch therefore reaches `en_ref` before the reference does at the gate, and a clear that arrives after the rising edge waits in the closed latch.
2. Stopped high: the latch is closed, so a NAND3 forces the clear when `ref_dead` is high and the reference has been high for longer than an RC delay (20 kΩ, 10 fF, about 150 ps). A long high pulse is then ended early, which is harmless. A reference that restarts just before `ref_dead` rises finds the latch closed, and its first pulse lasts until the forced clear, well above the 89 ps limit.

The forced path and the latch output are ORed into `clear`, which resets the reference flop. The flop resets to zero, so releasing `ref_dead` never re-enables the reference by itself. It comes back only through the flop on a falling edge.

## Testbench

bench/mux.sp drives the ring clock as a 4.5 GHz sine from vss to 0.42 V through 200 Ω into an `out_buffer`, which feeds every mux as in the IP. Each mux has its own reference, `sel_pll` and `ref_dead` sources (500 Ω and 1 kΩ, 15 to 20 ps edges) and a 20 fF load. All cases run side by side in one 5.8 ns transient, started from `.ic` on the enables so that no mux spends a reference period settling.

| Instances | Case |
|---|---|
| phase0 to phase3 | start on the ring, switch to the reference and back, with the reference and the fall of `sel_pll` each moved by a quarter ring period from one instance to the next |
| dead_low | reference stops low, then `ref_dead` and `sel_pll` rise |
| dead_high | reference stops high for 1 ns, then `ref_dead` and `sel_pll` rise |
| restart_early40, restart_early20 | reference stopped low restarts 40 or 20 ps before `ref_dead` starts to rise |
| restart_late08, restart_late18 | the restart comes 8 or 18 ps after `ref_dead` (near 18 ps the latch decides at tt) |

The deck prints each instance's shortest pulse (`pulse_ps_NAME`), then `min_pulse_pct`, the shortest high or low output pulse after 0.3 ns as a percent of 222.2 ps. A case that stalls counts as a zero-width pulse, so every instance must toggle at least twice after 5 ns (all cases end on the ring), and the phase cases must be high at 4 ns, in the middle of their reference pulse. The deck also prints the mux's supply power with the ring selected and a second `out_buffer` on its own supply into 20 fF.

| Figure | Value | Run |
|---|---|---|
| min_pulse_pct | 49.1 % (109.2 ps) | bench/mux.sp, tt, schematic |
| mux_power_uw (4.5 GHz, ring selected) | 58.6 µW | bench/mux.sp, tt, schematic |
| buffer_power_uw (4.5 GHz into 20 fF) | 60.6 µW | bench/mux.sp, tt, schematic |
| buffer_rise_ps, buffer_fall_ps (20 to 80 %) | 13.5, 10.9 ps | bench/mux.sp, tt, schematic |
| buffer_duty_pct | 50.6 % | bench/mux.sp, tt, schematic |

The shortest pulse comes from the ring clock's own duty cycle, not from a switchover.

## Design notes

**Buffer duty cycle on the real ring.** The first buffer was a DC-coupled chain. On the ring (the band 16, fine 128 deck of the DCO bench at tt, with the buffer on `n2`) its output was high for 75 ps of 227 ps, because the ring swings only to `vring` and the inverter's trip point sat well above the middle of that swing. The AC-coupled, self-biased first stage fixed it (110.6 ps of 227 ps on the same deck).

**Runt margin at a reference restart.** With four inverters between the latch clock and the gate clock, the restart case at the deciding offset (18 ps at tt) cleared `en_ref` 9 ps after the gate clock had risen. Only the output NAND's threshold kept that from becoming a runt. Eight inverters gave the clear a clean lead.

**Why the restart cases sit where they do.** To check that the bench can see the runt that the latch prevents, we ran its restart cases at tt on a copy of the netlist with the latch held transparent, so that `ref_dead` cleared `en_ref` directly. A reference restarting 20, 40 and 60 ps before `ref_dead` then gave runts of 13, 42 and 64 ps, while restarts after `ref_dead` stayed clean. The bench's first restart cases (8, 18 and 28 ps after) would have passed that broken mux, so two early restarts replaced the latest one.

**Simulation time.** The BSIM-CMG model costs about 7 µs a device evaluation. One mux over a full 32 ns switchover sequence took 158 s at tt, so the bench runs all cases in parallel instances over 5.8 ns, started from `.ic` instead of real start-up sequences. We also dropped a second reference-side flop, which the 2 ns low phase makes unnecessary.

**Operating point with the self-biased buffer.** Setting `.ic` on the flops' master and slave nodes as well as on the buffer's bias made the operating point fail (gmin and source stepping both gave up). With `.ic` on the flop outputs, the latch node, the bias node and the master of the ring-side falling-edge flop (the only master that holds at time zero), it converges. A `.nodeset` converged too, but it let the reference flop fall into the wrong state.

**ngspice control blocks.** In `let`, the character `>` is taken as output redirection, so `v(out) > x` silently writes a file. The deck uses `gt` and `lt`.

## Open items

- Only tt has been run. The restart offsets are chosen around the tt deciding point, which will move with the corner.
- A restart that lands within the latch's metastable window (well under 1 ps) can still end the first pulse at an arbitrary time. The bench does not hit it.
- The bench takes 5 to 6 CPU-minutes at tt, more than the 2 minutes planned for the mux in CI.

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
