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

The walking-one ring that came before had 147 instances: eight ring flops, a separate retiming flop and an OR gate in front of it, and its own select decoding. The Johnson counter has 77 and keeps the ratio, the output delay and the duty cycle. The figures below are from the schematic, bench/divider.sp, at tt where no corner is named, in runs noted in revision d91ea36, before the device symbols carried junction areas. The Results section gives the same divider with junctions. Powers are given for N = 14, 16 and 18.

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

Start-up was run at nsel = 1, 4.0 GHz and tt with a copy of bench/divider.sp at d91ea36 (no junctions), from every internal net at 0 (as the loop bench starts it) and from three random states with fixed seeds. In each case `fb_clk` ran with a period of 16 ring cycles and a high time of 8 cycles from the 15th ring cycle on.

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

N is even for every divider setting, and every slot begins an even number of cycles after the rise, so we count pairs of ring cycles. The pair flop c0 toggles on every ring edge and is cleared by a sampled rise. The pair count p is a 5-bit Johnson (twisted-ring) code with ten states. Its masters are open only in the second half of the second cycle of a pair, or of the rise cycle, through the gated clock OAI(ck0, c0 or rise), so p steps once a pair, at the even edges after E. It steps up when the first cycle of the pair sampled `align` high (a2) and down when it sampled it low. Since `align` is high for one reference period and low for the next, p climbs to N/2 and comes back to 1 in the last pair before the next rise. Down steps stop at 0, so an `align` that stops low, which is how the logic leaves it, keeps every output quiet. Up steps do not stop, and an `align` held high would wrap the count after ten pairs. The logic never holds it high.

Every output edge comes from one flop, the window phase w. It is a divide-by-4 of the ring clock that toggles at the end of each even cycle (the next w is w xnor c0), so it is high from E - 1 to E + 1, from E + 3 to E + 5 and so on. A sampled rise clears w as it clears c0. A frame lasts 2N ring cycles, a multiple of four, so once the counter is in step the clear finds w already low. The slave of w drives wb, and the inverter wd after it is the source of four PMOS switches, one for each output. A switch is on only while its output's window is selected, and an NMOS on wb pulls the output down at the falling edge. An output whose window is off is held low by a small NMOS on its select line.

The windows are four ring cycles long and change at even edges, or half a cycle before one, so none of them switches within half a cycle of an edge of w. en_a and en_b therefore take both edges from the same flop through the same devices, whatever the decode's delay.

| Window | Ring cycles | Condition |
|---|---|---|
| W0 | E - 2 to E + 2 | a2 low, p = 1 or 2 |
| W1 | E + 2 to E + 6 | a2 high, p = 0 or 1 |
| W2 | E + 6 to E + 10 | a2 high, p = 2 or 3 |
| W3 | E + 10 to E + 14 | a2 high, p = 4 or 5 |

Each window is a 3-input NAND of a2 or its complement and two Johnson bits. Transmission gates give en_a, en_b, strobe and reset the windows W0, W1, W2, W3 with mode_trim low and W1, W2, W3, W0 with mode_trim high. The three negated bits the windows need are read from the masters of pair stages 1 to 3 instead of from inverters. A master holds the complement of its stage except in the half cycle in which it is open, and that half cycle comes just before the stage changes. W0 therefore opens, and W1 and W2 close, half a cycle early, which still leaves half a cycle to the nearest edge of w. The gated pair clock cannot glitch, because c0 and the rise change only while ck0 is low.

The input inverter ck0 feeds three branches. ckp, ckn and ck clock the eight C2MOS flops (a1, a2, c0 and the five pair stages), cko and ckon clock w alone, and ck0 itself gates the pair clock. The buffer ckp keeps the pair stages' load on ckn and ck, which changes with the count, away from ck0 and so from the edges of w.

The free-running divide-by-16 is w followed by two TSPC toggle stages. They are clocked from the master of w, which changes in the second half of a cycle, so their load never reaches wb near an output edge. Only a rise that moves the frame (the first one after power-up, or one after a slip) can change the length of a single div16_clk period, by up to a few ring cycles either way.

At the first sampled rise after idle, w can be cleared at E + 2, just as W1 opens. The path of W1 through a2 and its NAND is about three gates longer than that of w, so W1 opens after wd has fallen, and en_b (en_a in trim mode) stays low.

### Timing

Let E be the rising ring edge (at the `clk` pin) that the frame's injected edge coincides with, which is also the edge that launches fb_clk. `align` must cross mid-supply at its pin after E and before E + 1 cycle, so that the sample taken at E + 1 is the first one to see it high. At tt the measured limits lie between 0.003 and 0.043 and between 0.992 and 1.032 of a ring cycle after E (table below, with ss and ff after it), so we aim at about 125 ps, which is 76 ps of divider delay (tt, with junctions) plus about 50 ps in the logic and its bridges. If the window keeps its size in cycles, that target stays inside it from 3.5 to 4.5 GHz. Then the outputs are high between the ring edges below, each delayed by the delay of w and its output switch.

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

Each note below was written with the runs it describes, between revisions 29ba1c2 and 5dbdca6, in development runs that are not kept. Those before ab1d211 had no junction areas.

- Both leaves have dynamic nodes (the TSPC outputs and the C2MOS storage nodes) that float at DC. Without help the operating point fails with NaN node voltages. Every block deck (bench/divider.sp, pwc_counter.sp, pfd.sp, pwc.sp and mux.sp) sets `.options rshunt=1e9`, which gives each node 1 GOhm to ground, far too weak to matter at ring rate, and adds `.ic` only where a bistable state must start one way (the PFD's flops, the mux's latches). A deck that includes these leaves needs the same option (or `uic` with initial conditions). The circuit of each deck was run for 10 ps at tt, ss and ff, each at -40 C and 125 C, in a one-off check that is not kept in the project, and the operating point converged in all 30 runs. In some of them the first Newton attempt met a singular matrix and dynamic gmin stepping completed it.
- The first netlist of `pwc_counter` left the counter's complement outputs unconnected because of a net name mistake, and the counter never counted. The gate list was then checked by a cycle simulation at N = 14, 16 and 18 in both modes, and no net in either leaf is now a gate input without a driver. The divider's next-state gate was checked at switch level from its netlist, in a cycle simulation from all 32 states of the shift register for each nsel.
- With one clock net for all flops, en_a came out 0.25 ps wider than en_b in normal mode and 0.18 ps narrower in trim mode (bench/pwc_counter.sp, tt). The counter flops load the clock differently at different counts, which moved the output edges by a fraction of a picosecond. Because trim mode calibrates the other sign, the difference would have shown up as about 0.4 MHz of residual offset. The output flops then got their own clock pair from the input inverter, and the difference fell below 0.04 ps. The 226-device cut keeps that pair for w alone.
- The first cut with w used a NOR of wb and the select line for each output. At N = 16 and tt it made en_a 0.042 ps narrower than en_b in normal mode. The NOR that had just lost its window kept its inner node charged until the next falling edge of wb, so that edge carried an extra load after every slot except before en_a, the first slot of a frame. The PMOS switch from wd has no inner node, and it brought the difference to -0.035 ps. The rest came from the pair stages' loads on ck and ckn, which change with the count and reached cko through ck0. The buffer ckp brought it to +0.011 ps.
- The pair count was first clocked on c0 alone, so its clear needed c0 high in the rise cycle. The operating point of bench/pwc_counter.sp left c0 in the other phase, the first frame was never cleared, and en_a was missing from the first full frame (N = 16, tt). The pair clock now also opens on a sampled rise.
- The gate of the pair clock hangs on ck0, which made every output edge 1.2 ps later. The ck inverter went from 6 to 4 fins to give ck0 its earlier load back, and the outputs now come 0.7 ps earlier than in the 478-device cut.
- Before the transistor runs of the 278-device cut, the netlist of the pair counter was run as a switch-level simulation from the all-zero state at N = 14, 16 and 18 in both modes, and its logic was run as a cycle model from random start states. It is in step from the first sampled rise. The loop bench releases every net from 0 V with `align` low, so its first frame has the slots after the rise, and every frame from the second rise on is complete.
- The logic of the 226-device cut was run first as a cycle model at half-cycle resolution, in a one-off script that is not kept in the project. From the all-zero state at N = 14, 16 and 18 in both modes it gave the slots of the timing table, and the same outputs cycle for cycle as a model of the 252-device logic. From 3000 random start states (fixed seed) it was in step from the first sampled rise, an `align` that stops low left every output quiet, and no window changed at an edge where w changes, except at the first rise after idle, where w may be cleared (see above). The transistor runs below then checked the netlist itself.

## Results

All figures are from the schematic, with the ring clock from an ideal pulse through two inverters, a 1 kOhm series resistor and 1 fF of ring node load, and each output loaded by two 2-fin inverters. The device symbols now pass drain and source junction areas, so both benches were run again. Figures without junctions come from the runs made before that change, at tt (0.7 V, 25 C, wire loads of 0.15 fF on every local net) where no corner is named. The runs with junctions were made at revisions 253afdf and 86de0c1 for the divider and 253afdf and 5dbdca6 for the frame counter, and the divider and the 226-device counter are the present circuits of both leaves. CPU times are the ngspice time of the whole bench on one thread.

Feedback divider, bench/divider.sp at tt:

| Ring clock | N | Output period / input period | clk to fb_clk rise, no junctions | With junctions | Power, no junctions | With junctions |
|---|---|---|---|---|---|---|
| 3.2 GHz | 14, 16, 18 | 14, 16, 18 | 62.3 ps | 76.0 to 76.1 ps | 5.7, 5.6, 5.5 uW | 7.2, 7.0, 6.9 uW |
| 4.0 GHz | 14, 16, 18 | 14, 16, 18 | 62.3 ps | 76.0 ps | 7.2, 7.0, 6.9 uW | 9.0, 8.7, 8.6 uW |
| 5.0 GHz | 14, 16, 18 | 14, 16, 18 | 62.3 ps | 75.9 to 76.0 ps | 8.9, 8.7, 8.6 uW | 11.2, 10.9, 10.7 uW |

The junctions lengthen clk to fb_clk by 14 ps and raise the power by about a quarter, and the ratio stays exact. The bench took 414 s of CPU at tt (437 s without junctions). At ss and ff with junctions the ratio is right at every N and frequency, and clk to fb_clk is 105.9 to 106.0 ps and 56.4 ps at 4.0 GHz (85.7 and 47.1 ps without junctions). The bench took 439 s and 333 s of CPU there.

Since the divider is slower, the `align` latency the timing section aims at grew from about 110 ps to about 125 ps. That is 0.50 of a ring cycle at 4.0 GHz and 0.56 at 4.5 GHz, still inside the window of the frame counter, which was measured again with junctions for the 226-device cut (below).

Frame counter, bench/pwc_counter.sp, with align rising 0.36 cycles after E. The 252-device cut is the one this note described before (runs at 253afdf), and the 226-device cut is the current schematic (runs at 5dbdca6). Triples are for N = 14, 16 and 18 (3.5, 4.0 and 4.5 GHz), and the middle edge is for N = 16, where it is the same to 0.1 ps at every N in the 226-device cut. All runs are with junctions.

| Figure | 252, tt | 226, tt | 252, ss | 226, ss | 252, ff | 226, ff |
|---|---|---|---|---|---|---|
| Instances | 252 | 226 | 252 | 226 | 252 | 226 |
| en_a width, N = 14 / 16 / 18 (ps) | 579.7 / 508.3 / 452.7 | 568.7 / 497.3 / 441.7 | 583.5 / 512.1 / 456.6 | 568.4 / 497.0 / 441.4 | 577.4 / 506.0 / 450.5 | 568.8 / 497.3 / 441.8 |
| en_a rise after E (cycles) | -0.880 / -0.863 / -0.846 | -0.858 / -0.838 / -0.817 | -0.836 / -0.813 / -0.789 | -0.806 / -0.778 / -0.751 | -0.910 / -0.897 / -0.884 | -0.892 / -0.877 / -0.862 |
| en_a middle edge after E (ps) | 38.4 | 39.2 | 52.9 | 53.9 | 28.8 | 29.4 |
| en_a minus en_b width, normal mode (ps) | -0.021 / -0.026 / -0.032 | 0.005 / 0.011 / 0.016 | -0.050 / -0.074 / -0.049 | 0.016 / 0.044 / 0.082 | -0.012 / -0.012 / -0.014 | 0.007 / 0.010 / 0.015 |
| en_a minus en_b width, trim mode (ps) | 0.000 / 0.017 / 0.019 | 0.000 / -0.007 / -0.008 | 0.030 / 0.048 / 0.026 | 0.010 / 0.011 / 0.040 | 0.000 / 0.000 / 0.006 | -0.010 / -0.005 / -0.001 |
| strobe and reset start after E, N = 16 (cycles) | 7.14, 11.14 | 7.16, 11.16 | 7.19, 11.19 | 7.22, 11.22 | 7.10, 11.10 | 7.12, 11.12 |
| div16_clk period / ring period | 16.00 / 16.00 / 16.00 | 16.00 / 16.00 / 16.00 | 16.00 / 16.00 / 16.00 | 16.00 / 16.00 / 16.00 | 16.00 / 16.00 / 16.00 | 16.00 / 16.00 / 16.00 |
| Power (uW) | 18.4 / 20.7 / 23.0 | 19.3 / 21.9 / 24.4 | 16.6 / 18.6 / 20.7 | 17.3 / 19.5 / 21.8 | 21.8 / 24.6 / 27.3 | 22.9 / 26.0 / 29.0 |
| CPU time of the bench (s) | 874 (wall) | 848 (wall) | 618 | 805 | 701 | 633 |

In trim mode every slot starts where the timing table puts it (3.16, 7.16, 11.16 and -0.84 cycles for en_a, en_b, strobe and reset at N = 16, tt), and all eight slot widths of a run agree within 0.02 ps. The rising edges of the outputs come about 6 ps later than in the 252-device cut and the falling edges about 5 ps earlier (tt), so the en_a middle edge moves by only 0.6 to 1.0 ps at every corner. A rising edge passes the slave of w, wb, wd and the switch, one gate more than the old slave and output inverter, while a falling edge goes from wb straight through the output NMOS. Each slot is therefore 2.7 ps shorter than two ring cycles at tt, where it was 8.3 ps longer. The same holds for every output, so it cancels in the comparison, and the reset slot at 4.5 GHz is still 441 ps against the 420 ps the integrators need. The en_a minus en_b difference is within 0.02 ps at tt and ff in both modes. At ss it grows with the ring frequency to 0.082 ps at N = 18 in normal mode (0.074 ps at N = 16 in the 252-device cut). We have not found the cause. It is not the select line of en_b, although W1 opens only one ring cycle before en_b rises: at ss and N = 18 both select lines had settled, and at the rising edge the switch's gate coupling lifted them to 58 mV (en_a) and 61 mV (en_b) alike (a one-off copy of bench/pwc_counter.sp at N = 18 and ss that saved them). The counter draws about 6% more than the 252-device cut, mostly in the extra clock buffer ckp and the 4-fin driver wd. The ss CPU time is the last reading of the running process, a few seconds before it ended.

Start from random states was run at 5dbdca6 with a copy of bench/pwc_counter.sp at N = 16, tt, in normal mode: three counters on one clock and one `align`, each started from its own random state (every internal net at 0 or 0.7 V by `.ic`, seeds 100 to 102). From the first sampled rise on, en_b, strobe and reset started 3.17, 7.17 and 11.17 cycles after E in all three, and en_a started 0.83 cycles before the next E. Before that rise two of them put out stray pulses from their random states. div16_clk ran at 16 ring cycles a period in all three, except one period of 15 cycles at the first rise in one of them. The run took 303 s of CPU.

The loop bench (`signoff sim signoff/datum_inject.toml loop --corner tt`) was run once with the 226-device counter, at 5dbdca6, before the shared DAC path and the stage-2 input copies of c165541. It gave a lock wander of 1.579 ps, a reference spur of -44.29 dBc, 0.526 mW, 16 output cycles and one feedback edge in each of the last eight periods, and a model agreement of 13.2%. The FTL took four decisions and one of them lowered the code, as in the last CI run with the 252-device counter (the CI run of 6fa05d7), which gave 1.62 ps, -43.4 dBc, 0.52 mW and 13.4% at tt. It took 1637 s of CPU (1719 s in that CI run), 1075 s of it in the closed run at 0.045 ns a CPU-second, on a machine shared with other runs.

The 226 devices are still above the 180 planned for this leaf. They divide as follows.

| Part | Devices |
|---|---|
| Clock buffers (ck0, ckp, ckn, ck, cko, ckon) | 12 |
| Input inverters (align_b, trim_b) | 4 |
| align samples a1, a2 and the rise | 24 |
| Pair flop c0 | 12 |
| Pair clock gate | 8 |
| Pair count, five stages with direction switches, feedback and floor | 76 |
| Windows | 24 |
| Mode switches | 16 |
| Window phase w | 16 |
| Output switches and wd | 14 |
| Divide-by-16 after w | 20 |

The pair count with its clock, c0 and the align samples take 120 devices, so a cut to 180 still needs a counter of another kind. Three that we looked at do not get there. A 4-bit shift register with a nonlinear feedback in place of the 5-stage Johnson code has no up/down path of ten states whose feedback is one gate and whose windows are two-input products (searched in the cycle model over every NAND, NOR, AOI21 and OAI21 of up to three bits). Counting quads of ring cycles in a 3-stage Johnson code loses the parity of N/2, which then needs a flop of its own and a second phase of the quad clock, about as many devices as the stage it saves. Clocking the pair count from c0 without the gate saves 6 devices but races a2 against the masters' close, since both follow the same ring edge through one flop.

The 278-device cut before them (runs at 253afdf) had its output edges 15 ps (tt), 21 ps (ss) and 11 ps (ff) later than the 252-device cut, the same widths within 1 ps, and en_a minus en_b within 0.09 ps (bench/pwc_counter.sp with junctions).

The 478-device cut (a binary up/down count in static gates) and the 278-device cut side by side, both from bench/pwc_counter.sp at tt without junctions, at revision 423d92e. CPU time is the ngspice user time of the whole bench on one thread.

| Figure | 478 devices | 278 devices |
|---|---|---|
| en_a width, N = 14 / 16 / 18 | 577.1 / 505.7 / 450.1 ps | 577.2 / 505.7 / 450.2 ps |
| en_a middle edge after E | 45.3 ps | 44.7 ps |
| en_a minus en_b width, normal mode | -0.039 / -0.035 / -0.035 ps | -0.014 / -0.012 / -0.015 ps |
| en_a minus en_b width, trim mode | 0.000 / -0.005 / 0.006 ps | 0.000 / -0.005 / 0.008 ps |
| div16_clk period / ring period | 16.00 / 16.00 / 15.99 | 16.00 / 16.00 / 16.00 |
| Power | 23.9 / 26.7 / 31.0 uW | 16.0 / 18.1 / 20.1 uW |
| CPU time of the bench | 1534 s | 800 s |

The align window was found with seven counters side by side in one run at N = 16, 4.0 GHz, tt, each with its own align delay (a copy of bench/pwc_counter.sp). EN is right when the sample at E + 1 is the first to see `align` high. The rows at -0.089 to 0.011 and 0.761 to 0.911 were run before the output flops got their own clock pair, which moves en_a by 0.01 cycle and leaves the sampling as it was. That scan was made on the 478-device cut (cf38f14). The 278-device cut keeps the sampling flop, and its window ends were run again with four counters in a copy of bench/pwc_counter.sp (N = 16, tt, last column, 423d92e).

| align after E (cycles) | en_a rise after E (cycles), 478 devices | 278 devices | Frame |
|---|---|---|---|
| -0.089, -0.039 | -1.82 | -1.83 at -0.042 | one cycle early |
| 0.011 | -2.82 | | two cycles early, rise and fall sampled on different edges |
| 0.061, 0.111, 0.211, 0.761 to 0.961 | -0.81 to -0.82 | -0.83 at 0.058 and 0.958 | correct |
| 1.011 | -1.81 | | one cycle early, rise and fall sampled on different edges |
| 1.061, 1.111 | 0.19 | 0.17 at 1.058 | one cycle late |

The 226-device cut was scanned again with junctions at 5dbdca6, with eight and then four counters side by side in copies of bench/pwc_counter.sp (N = 16, tt), the latency measured from E to `align` at the counter's pins.

| align after E (cycles) | en_a rise after E (cycles), 226 devices | Frame |
|---|---|---|
| -0.077, -0.037, 0.003 | -1.82 | one cycle early |
| 0.043, 0.052, 0.803 to 0.923, 0.992 | -0.82 to -0.83 | correct |
| 1.032, 1.072 | 0.17 | one cycle late |

The window still holds 0.06 to 0.96 cycles, and the aim of about 125 ps (0.50 cycles at 4.0 GHz, 0.56 at 4.5 GHz) sits near its middle. The points are too coarse to show whether the ends moved since the 278-device scan. ck now rises two stages after ck0 instead of one, which takes the sample of a rising `align` a few picoseconds later. The two-cycle cases near the ends, where rise and fall are sampled on different edges, were not looked for. At ss and ff the same scan with six counters (ea5eb63) gave the frame one cycle early at -0.044, -0.004 and 0.036 and correct at 0.906, 0.946 and 0.986 cycles (ss), and one cycle early at 0.024, correct at 0.064, 0.104, 0.974 and 1.014, and one cycle late at 1.054 cycles (ff). The window therefore starts above 0.036 cycles at ss and between 0.024 and 0.064 at ff, and these points do not show whether 0.06 itself is inside it at ss. The aim of about 0.5 cycles is far from both ends at every corner.

Not run yet: both temperature ends (beyond the operating point), the doubled wire loads, the exact ends of the align window at ss, and spice/pwc.sp with the 226-device counter. bench/pwc.sp drives the integrators from its own pulse drivers and does not include the counter. It was run at tt after the change, at 5dbdca6 with the 7-bit PWC, and gave the 7-bit figures of doc/notes/pwc.md (slope 0.749 mV/ps, offset -0.064 ps, trim step 0.808 ps, 115 s of CPU).