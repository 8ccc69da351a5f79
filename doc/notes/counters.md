# Ring-rate counters

Two leaves run from the ring's p2 node: the feedback divider `fb_divider` and the frame counter of the pulse-width comparator `pwc_counter`. Both enter the ring clock through one 2-fin inverter, so the ring node sees about the load of one small gate. Every flop that sets a timing edge is a clocked-CMOS (C2MOS) master-slave flop, because the nine-device TSPC flop dips its output at every clock edge while it holds a one. TSPC is kept only in toggle stages, where the output changes on every edge and the dip cannot happen.

## Feedback divider

| Port | Direction | Use |
|---|---|---|
| vdd, vss | supply | |
| clk | in | ring clock (p2) |
| nsel[1:0] | in | division ratio, table below |
| fb_clk | out | to the PFD and the logic bridge |

A TSPC toggle divides the ring clock by 2. Its output is buffered into `d2` and `d2n`, which clock a shift register of five C2MOS flops (`q1` to `q5`). One complex gate computes the next value of `q1` from the other four stages and the select bits:

    nxt = !(q4 & (q2 | q3 | q5 & nsel[0]) | q5 & nsel[1])

This makes the register a Johnson counter of M = 7, 8 or 9 states of `d2`, in which every stage is high for 4 states and low for M - 4. The terms were chosen so that each of the 32 register states runs into the main cycle, within 16 cycles of `d2` at the worst, so the counter needs no reset and flushes a bad state by itself after power-up.

Stage 1 is also the retiming flop. It samples the gate on `d2` and drives only the output buffer and stage 2, so the rising edge of `fb_clk` comes a fixed delay after one rising ring edge, whatever the delay of the gate. `fb_clk` is high for 8 ring cycles and low for N - 8.

| nsel[1:0] | M | N |
|---|---|---|
| 0 | 7 | 14 |
| 1 | 8 | 16 |
| 2 | 9 | 18 |
| 3 | 9 | 18 |

The walking-one ring that came before had 147 instances: eight ring flops, a separate retiming flop and an OR gate in front of it, and its own select decoding. The Johnson counter has 77 and keeps the ratio, the output delay and the duty cycle. The figures below are from the schematic, bench/divider.sp, at tt where no corner is named. Powers are given for N = 14, 16 and 18.

| Figure | Walking-one ring | Johnson counter |
|---|---|---|
| Instances | 147 | 77 |
| Ratio at 3.2, 4.0 and 5.0 GHz, tt | 14, 16, 18 | 14, 16, 18 |
| Ratio at 3.2, 4.0 and 5.0 GHz, ss and ff | not run | 14, 16, 18 |
| clk to fb_clk rise, every N and frequency | 61.9 to 62.0 ps | 62.3 to 62.4 ps |
| clk to fb_clk rise at ss, ff | not run | 85.7 ps, 47.1 ps |
| Power at 3.2 GHz | 7.1, 6.9, 6.8 uW | 5.7, 5.6, 5.5 uW |
| Power at 4.0 GHz | 8.9, 8.6, 8.5 uW | 7.2, 7.0, 6.9 uW |
| Power at 5.0 GHz | 11.0, 10.8, 10.6 uW | 8.9, 8.7, 8.6 uW |
| CPU time of the bench at tt | 933 s | 437 s |
| CPU time of the bench at ss, ff | not run | 456 s, 417 s |

The output delay is 0.3 ps longer than before. In the tt run `d2` rises 1.0 ps earlier under its lighter clock load, and the path from `d2` to `fb_clk` is 1.3 ps longer, now that stage 1 also drives stage 2.

The first feedback gate we tried, `!(q4 & (q3 | nsel[0] | nsel[1]) | q5 & nsel[1])`, gives the right cycle at every nsel but was not self-correcting. In the cycle model of the register it kept a second cycle of 8 states at nsel = 1 (the usual lock-up of a plain Johnson counter) and one of 3 states at nsel = 2 and 3. We then searched every gate of up to four product terms of up to three inputs in that model and took the cheapest one that leaves a single cycle at every nsel, which is the gate above (14 devices, with no select inverters).

Start-up was run at nsel = 1, 4.0 GHz and tt with a copy of bench/divider.sp, from every internal net at 0 (as the loop bench starts it) and from three random states with fixed seeds. In each case `fb_clk` ran with a period of 16 ring cycles and a high time of 8 cycles from the 15th ring cycle on.

## Frame counter

| Port | Direction | Use |
|---|---|---|
| vdd, vss | supply | |
| clk | in | ring clock (p2) |
| align | in | frame marker from the logic, fb_clk domain |
| mode_trim | in | high: compare two free pulses |
| en_a, en_b | out | integrator switches |
| strobe | out | StrongARM clock |
| reset | out | integrator reset |
| div16_clk | out | free-running ring clock / 16 |

The EN pulse has to start one ring cycle before the injected edge that it straddles. A divide-by-4 that is started by `align` cannot do this, because the only injected edge that `align` marks has already passed, and the distance to the next one is N cycles, which the counter is not told. We measure it instead. `align` is sampled on every rising ring edge (a1), and a second flop keeps the sample before it (a2). A sampled rise (a1 high, a2 low) clears the counter, which brings it into step at the first rise after power-up from any state.

N is even for every divider setting, and every slot begins an even number of cycles after the rise, so we count pairs of ring cycles. The pair flop c0 toggles on every ring edge and is cleared by a sampled rise. The pair count p is a 5-bit Johnson (twisted-ring) code with ten states. Its masters are clocked only in the second cycle of a pair, or in the rise cycle, through the gated clock NAND(ck0, c0 or rise), so p steps once a pair. It steps up when the first cycle of the pair sampled `align` high (a2) and down when it sampled it low. Since `align` is high for one reference period and low for the next, p climbs to N/2 and comes back to 1 in the last pair before the next rise. Down steps stop at 0, so an `align` that stops low, which is how the logic leaves it, keeps every output quiet. Up steps do not stop, and an `align` held high would wrap the count after ten pairs. The logic never holds it high.

Each slot is decoded from a1 and two adjacent Johnson bits, in the two cycles before the output flop edges of the timing table below:

| Slot | Decoded in the cycles starting at | Condition |
|---|---|---|
| S0 | E - 2, E - 1 | a1 low, p = 2 |
| S1 | E + 2, E + 3 | a1 and a2 high, p = 0 |
| S2 | E + 6, E + 7 | a1 high, p = 2 |
| S3 | E + 10, E + 11 | a1 high, p = 4 |

Transmission gates give en_a, en_b, strobe and reset the slots S0, S1, S2, S3 with mode_trim low and S1, S2, S3, S0 with mode_trim high. The slave of each output flop (2 fins) drives the 4-fin output inverter directly. The gated pair clock cannot glitch, because c0 and the rise change only while ck0 is low.

The free-running divide-by-16 takes c0 as its first divide-by-2 and adds three C2MOS toggle stages, each clocked by the output pair of the stage before it. A sampled rise clears c0, but a frame lasts 2N ring cycles, an even number, so once the counter is in step the clear finds c0 already low and the divider never sees it. Only a rise that moves the frame (the first one after power-up, or one after a slip) can stretch a single div16_clk period by one ring cycle.

### Timing

Let E be the rising ring edge (at the `clk` pin) that the frame's injected edge coincides with, which is also the edge that launches fb_clk. `align` must cross mid-supply at its pin after E and before E + 1 cycle, so that the sample taken at E + 1 is the first one to see it high. The measured limits are 0.06 and 0.96 of a ring cycle after E (table below), so we aim at about 125 ps, which is 76 ps of divider delay (tt, with junctions) plus about 50 ps in the logic and its bridges. If the window keeps its size in cycles, that target stays inside it from 3.5 to 4.5 GHz. Then the outputs are high between the ring edges below, each delayed by the output delay of its flop and driver.

| Output | mode_trim low | mode_trim high |
|---|---|---|
| en_a | E - 1 to E + 1 | E + 3 to E + 5 |
| en_b | E + 3 to E + 5 | E + 7 to E + 9 |
| strobe | E + 7 to E + 9 | E + 11 to E + 13 |
| reset | E + 11 to E + 13 | E - 1 to E + 1 |

In normal operation en_a is the EN pulse, whose middle edge is E, and en_b is a free ON pulse. In trim mode the integrators are reset in the EN slot, so both compared pulses are free ones, and the comparator result stays on the integrators until the next frame.

The latency from E to the rise of `align` is the divider's clk-to-fb_clk delay (76 ps at tt) plus the logic's own clock-to-output delay and bridges. Both edges of `align` must have the same latency, because the counter measures the reference period as the time between them. A latency that is too short is sampled at E itself, and one that is too long is first seen at E + 2. Either moves the frame a cycle off, and a latency near one of the limits, where rise and fall are sampled on different edges, moves EN by two cycles.

The first rise of `align` after it has been idle has no measured period behind it, so that frame has no en_a pulse in normal mode, and its decision must be dropped. Every later frame is complete.

## Simulation notes

- Both leaves have dynamic nodes (the TSPC outputs and the C2MOS storage nodes) that float at DC. Without help the operating point fails with NaN node voltages. Every block deck (bench/divider.sp, pwc_counter.sp, pfd.sp, pwc.sp and mux.sp) sets `.options rshunt=1e9`, which gives each node 1 GOhm to ground, far too weak to matter at ring rate, and adds `.ic` only where a bistable state must start one way (the PFD's flops, the mux's latches). A deck that includes these leaves needs the same option (or `uic` with initial conditions). The circuit of each deck was run for 10 ps at tt, ss and ff, each at -40 C and 125 C, in a one-off check that is not kept in the project, and the operating point converged in all 30 runs. In some of them the first Newton attempt met a singular matrix and dynamic gmin stepping completed it.
- The first netlist of `pwc_counter` left the counter's complement outputs unconnected because of a net name mistake, and the counter never counted. The gate list was then checked by a cycle simulation at N = 14, 16 and 18 in both modes, and no net in either leaf is now a gate input without a driver. The divider's next-state gate was checked at switch level from its netlist, in a cycle simulation from all 32 states of the shift register for each nsel.
- With one clock net for all flops, en_a came out 0.25 ps wider than en_b in normal mode and 0.18 ps narrower in trim mode (bench/pwc_counter.sp, tt). The counter flops load the clock differently at different counts, which moved the output edges by a fraction of a picosecond. Because trim mode calibrates the other sign, the difference would have shown up as about 0.4 MHz of residual offset. The four output flops now have their own clock pair from the input inverter, and the difference is below 0.04 ps.
- The pair count was first clocked on c0 alone, so its clear needed c0 high in the rise cycle. The operating point of bench/pwc_counter.sp left c0 in the other phase, the first frame was never cleared, and en_a was missing from the first full frame (N = 16, tt). The pair clock now also opens on a sampled rise.
- The gate of the pair clock hangs on ck0, which made every output edge 1.2 ps later. The ck inverter went from 6 to 4 fins to give ck0 its earlier load back, and the outputs now come 0.7 ps earlier than in the 478-device cut.
- Before the transistor runs, the netlist of the pair counter was run as a switch-level simulation from the all-zero state at N = 14, 16 and 18 in both modes, and its logic was run as a cycle model from random start states. It is in step from the first sampled rise. The loop bench releases every net from 0 V with `align` low, so its first frame has the slots after the rise, and every frame from the second rise on is complete.

## Results

All figures are from the schematic, with the ring clock from an ideal pulse through two inverters, a 1 kOhm series resistor and 1 fF of ring node load, and each output loaded by two 2-fin inverters. The device symbols now pass drain and source junction areas, so both benches were run again. Figures without junctions come from the runs made before that change, at tt (0.7 V, 25 C, wire loads of 0.15 fF on every local net) where no corner is named. CPU times are the ngspice time of the whole bench on one thread.

Feedback divider, bench/divider.sp at tt:

| Ring clock | N | Output period / input period | clk to fb_clk rise, no junctions | With junctions | Power, no junctions | With junctions |
|---|---|---|---|---|---|---|
| 3.2 GHz | 14, 16, 18 | 14, 16, 18 | 62.3 ps | 76.0 to 76.1 ps | 5.7, 5.6, 5.5 uW | 7.2, 7.0, 6.9 uW |
| 4.0 GHz | 14, 16, 18 | 14, 16, 18 | 62.3 ps | 76.0 ps | 7.2, 7.0, 6.9 uW | 9.0, 8.7, 8.6 uW |
| 5.0 GHz | 14, 16, 18 | 14, 16, 18 | 62.3 ps | 75.9 to 76.0 ps | 8.9, 8.7, 8.6 uW | 11.2, 10.9, 10.7 uW |

The junctions lengthen clk to fb_clk by 14 ps and raise the power by about a quarter, and the ratio stays exact. The bench took 414 s of CPU at tt (437 s without junctions). At ss and ff with junctions the ratio is right at every N and frequency, and clk to fb_clk is 105.9 to 106.0 ps and 56.4 ps at 4.0 GHz (85.7 and 47.1 ps without junctions). The bench took 439 s and 333 s of CPU there.

Since the divider is slower, the `align` latency the timing section aims at grew from about 110 ps to about 125 ps. That is 0.50 of a ring cycle at 4.0 GHz and 0.56 at 4.5 GHz, still inside the window of 0.06 to 0.96 cycles, which was measured without junctions and has not been measured again.

Frame counter, bench/pwc_counter.sp, with align rising 0.36 cycles after E. The 278-device cut is the one this note described before, and the 252-device cut is the current schematic. Triples are for N = 14, 16 and 18 (3.5, 4.0 and 4.5 GHz), and the middle edge is for N = 16.

| Figure | 278, no junctions, tt | 278, tt | 252, tt | 278, ss | 252, ss | 278, ff | 252, ff |
|---|---|---|---|---|---|---|---|
| en_a width, N = 14 / 16 / 18 (ps) | 577.2 / 505.7 / 450.2 | 578.8 / 507.4 / 451.8 | 579.7 / 508.3 / 452.7 | 582.8 / 511.4 / 455.9 | 583.5 / 512.1 / 456.6 | 576.6 / 505.2 / 449.6 | 577.4 / 506.0 / 450.5 |
| en_a rise after E (cycles) | -0.854 / -0.833 / -0.812 | -0.826 / -0.801 / -0.777 | -0.880 / -0.863 / -0.846 | -0.760 / -0.726 / -0.693 | -0.836 / -0.813 / -0.789 | -0.870 / -0.852 / -0.833 | -0.910 / -0.897 / -0.884 |
| en_a middle edge after E (ps) | 44.7 | 53.4 | 38.4 | 74.1 | 52.9 | 39.6 | 28.8 |
| en_a minus en_b width, normal mode (ps) | -0.014 / -0.012 / -0.015 | -0.022 / -0.029 / -0.038 | -0.021 / -0.026 / -0.032 | -0.047 / -0.085 / -0.028 | -0.050 / -0.074 / -0.049 | -0.017 / -0.016 / -0.019 | -0.012 / -0.012 / -0.014 |
| en_a minus en_b width, trim mode (ps) | 0.000 / -0.005 / 0.008 | 0.010 / 0.016 / 0.023 | 0.000 / 0.017 / 0.019 | 0.030 / 0.051 / 0.011 | 0.030 / 0.048 / 0.026 | 0.010 / 0.008 / 0.004 | 0.000 / 0.000 / 0.006 |
| strobe and reset start after E, N = 16 (cycles) | 7.17, 11.17 | 7.20, 11.20 | 7.14, 11.14 | 7.27, 11.27 | 7.19, 11.19 | 7.15, 11.15 | 7.10, 11.10 |
| div16_clk period / ring period | 16.00 / 16.00 / 16.00 | 16.00 / 16.00 / 16.00 | 16.00 / 16.00 / 16.00 | 16.00 / 16.00 / 16.00 | 16.00 / 16.00 / 16.00 | 16.00 / 16.00 / 16.00 | 16.00 / 16.00 / 16.00 |
| Power (uW) | 16.0 / 18.1 / 20.1 | 20.0 / 22.5 / 25.0 | 18.4 / 20.7 / 23.0 | 18.0 / 20.3 / 22.5 | 16.6 / 18.6 / 20.7 | 23.6 / 26.6 / 29.5 | 21.8 / 24.6 / 27.3 |
| CPU time of the bench (s) | 800 | 835 (wall) | 874 (wall) | 839 | 618 | 837 | 701 |

The 252-device cut drops two inverters from each output chain and the first toggle stage of the divide-by-16, whose place c0 takes. Every output edge therefore comes earlier, by 15 ps at tt, 21 ps at ss and 11 ps at ff, and the en_a middle edge now sits 38 ps after E at tt. Each slot pulse is two ring cycles plus 8.3 ps wide at tt (N = 16), about 1 ps wider than before, because the output's fall delay is that much longer than its rise delay. The same holds for en_a and en_b, so it cancels in the comparison. The en_a minus en_b difference stays within 0.09 ps in both modes, at every corner and in both cuts, and the trim-mode slots fall where the timing table puts them. The divide-by-16 keeps its exact ratio. The 252-device cut draws about 8% less power than the 278-device one at every corner, and its bench runs faster at ss and ff.

The 478-device cut (a binary up/down count in static gates) and the 278-device cut side by side, both from bench/pwc_counter.sp at tt without junctions. CPU time is the ngspice user time of the whole bench on one thread.

| Figure | 478 devices | 278 devices |
|---|---|---|
| en_a width, N = 14 / 16 / 18 | 577.1 / 505.7 / 450.1 ps | 577.2 / 505.7 / 450.2 ps |
| en_a middle edge after E | 45.3 ps | 44.7 ps |
| en_a minus en_b width, normal mode | -0.039 / -0.035 / -0.035 ps | -0.014 / -0.012 / -0.015 ps |
| en_a minus en_b width, trim mode | 0.000 / -0.005 / 0.006 ps | 0.000 / -0.005 / 0.008 ps |
| div16_clk period / ring period | 16.00 / 16.00 / 15.99 | 16.00 / 16.00 / 16.00 |
| Power | 23.9 / 26.7 / 31.0 uW | 16.0 / 18.1 / 20.1 uW |
| CPU time of the bench | 1534 s | 800 s |

The align window was found with seven counters side by side in one run at N = 16, 4.0 GHz, tt, each with its own align delay (a copy of bench/pwc_counter.sp). EN is right when the sample at E + 1 is the first to see `align` high. The rows at -0.089 to 0.011 and 0.761 to 0.911 were run before the output flops got their own clock pair, which moves en_a by 0.01 cycle and leaves the sampling as it was. That scan was made on the 478-device cut. The 278-device cut keeps the sampling flop, and its window ends were run again with four counters in a copy of bench/pwc_counter.sp (N = 16, tt, last column).

| align after E (cycles) | en_a rise after E (cycles), 478 devices | 278 devices | Frame |
|---|---|---|---|
| -0.089, -0.039 | -1.82 | -1.83 at -0.042 | one cycle early |
| 0.011 | -2.82 | | two cycles early, rise and fall sampled on different edges |
| 0.061, 0.111, 0.211, 0.761 to 0.961 | -0.81 to -0.82 | -0.83 at 0.058 and 0.958 | correct |
| 1.011 | -1.81 | | one cycle early, rise and fall sampled on different edges |
| 1.061, 1.111 | 0.19 | 0.17 at 1.058 | one cycle late |

Not run yet: both temperature ends (beyond the operating point), the doubled wire loads, and the align window with junctions. The 252 devices are still above the 180 planned for this leaf. The count pairs, the align samples and the pair clock alone take 144 devices in static C2MOS logic, so a cut to 180 needs a different counter, not a leaner one.
