# Output buffer and clock mux

The ring's `n2` node reaches the clock tree through two leaves. `out_buffer` squares the ring node into a rail-to-rail clock, and `clk_mux` picks either that clock or the reference (bypass) and drives the 20 fF tree load on `clk_out`. Both are schematics in xschem/, and every figure below comes from the schematic.

| Leaf | Ports (netlist order) |
|---|---|
| out_buffer | vdd vss in out |
| clk_mux | vdd vss clk_ref clk_pll sel_pll ref_dead clk_out |

## out_buffer

The ring is starved from `vring`, so its nodes swing from vss to about 0.42 V (the DCO bench's band 16, fine 128 deck at tt, at revision 43a0ba9), not to vdd. We therefore couple the ring node in through C1 (5 fF) and bias the first inverter at its own trip point with R1 (100 kΩ) from its output. The ring then sees about 0.5 fF, and the switching point follows the middle of the ring's swing in every band and corner. The bias settles in about 0.5 ns (R1·C1). A tapered chain follows.

| Stage | nfin (n and p) | l | Drives |
|---|---|---|---|
| 1 | 2 | 40n | stage 2, self-biased |
| 2 | 4 | 20n | stage 3 |
| 3 | 10 | 20n | stage 4 |
| 4 | 24 | 20n | `out`, 20 fF |

Note that a self-biased chain has no DC logic state. In a plain operating point, or whenever the ring stops, every stage sits near mid-rail and the chain draws crossbar current. A testbench that needs a defined clock level at time zero should set the bias node with `.ic` (bench/mux.sp starts it at vdd/2 − vring/2, the bottom of its steady swing).

## clk_mux

Each side has an enable, and a side's clock reaches the output gate only while its enable is high. An enable changes only while its own clock is low, so no pulse is ever cut or started part-way.

- Reference side: `want_ref = !sel_pll & !en_pll` is taken by a static falling-edge flop on the reference. Its input can only go metastable near a reference fall, and the master has the whole 2 ns low phase to settle.
- Ring side: `want_pll = sel_pll & !en_ref` is taken on the fall of `clk_pll` by a single-phase (TSPC) flop, and one inverter after it gives `en_pll`. The request's NAND is the flop's first stage.
- Because each request waits for the other side's enable to fall, the output always stays low for at least one low phase of the incoming clock at a switchover.

The leaf has 56 transistors. The reference enters through one inverter (`ref_b`) and then a long-channel (40 nm) inverter (`ref_late`), which drives the output gate, the flop and the RC of the forced clear. A third inverter gives the flop's complement `ref_late_b`, which therefore lags `ref_late`. The ring clock goes straight to the output gate and the flop, with no inverters of its own. One AOI22 gate merges the two gated clocks and drives a 16/15-fin output inverter. Its pull-up network is shared by both sides, so the enable pMOS are wide (11 fins for `en_ref`, 8 for `en_pll`) and the reference clock's pMOS has a single fin. In both nMOS stacks the enable sits next to the output node, where it shields that node from the idle clock.

### Reference flop

The master is a static latch (pass gate, two inverters and clocked feedback) that is open while `ref_late` is high. The slave's input is a single pMOS gated by `ref_late`, so the slave opens only once `ref_late` has fallen, and a new enable cannot reach the gate while the reference is still high there. The pMOS passes a low `ref_m2` only down to about its threshold, which still holds `en_ref` high. The slave's clocked feedback restores a full low when the reference rises.

The gate after the slave also takes the clear:

    en_ref = !(ref_s | dead_hold | ref_dead & stuck)

Its pull-up is two pMOS in series (`ref_s` and `dead_hold`), so `en_ref` rises slowly, but it only ever rises in a 2 ns low phase. `en_ref_b`, one inverter later, feeds the slave's feedback, the ring-side request and the `ref_dead` latch. That inverter has a 3-fin pMOS against a 1-fin nMOS, so its trip point is low and `en_ref_b` rises as soon as `en_ref` sags (see the design notes).

Only the slave is cleared. The master keeps its last sample, so a `ref_dead` that falls during a low phase lets `en_ref` take that sample at once instead of at the next fall. This can only happen while the reference is low, so the output sees no partial pulse, and the sample is `want_ref`, which is low whenever `sel_pll` or `en_pll` is high.

### Ring flop

The flop is clocked by `clk_pll` itself. Its first stage is the request NAND with a clocked pull-down (`sample_b`, which can fall only while the ring clock is high). The second stage (`eval`) is discharged while the ring clock is high and charges through two pMOS while it is low. The third stage drives `en_pll_b` while the ring clock is low and floats while it is high. So `en_pll` moves right after a fall of the ring clock and holds through the high phase in which the gate uses it. The inverter keeps the floating node away from the 12 fins of `en_pll` in the gate, whose drains swing with the ring clock and would couple into it.

At each fall, the third stage pulls `en_pll_b` up for a moment before `eval` arrives, so `en_pll` dips when it stays high. The dip comes while the ring clock is low, where the gate ignores `en_pll`, and only after the flop has taken `want_pll` high. `sel_pll` is then high, so `want_ref` stays low through the dip.

The flop is dynamic and has no regenerating latch. A sample taken while `en_ref` or `sel_pll` moves is decided by how far `eval` charges in the low phase, and `en_pll` is used only at the next rise, about 110 ps later. The previous circuit held such a sample for half a ring period in a static latch. We have not simulated this window. Like the previous circuit's ring-side latches, the flop holds only while the ring runs. A stopped ring leaves `out_buffer` near mid-rail, where no latch of this mux would hold a defined state anyway.

### Dead reference

When the reference stops, its flop gets no more edges, so `ref_dead` must clear `en_ref` by itself. Clearing it asynchronously is safe only if the reference is really stopped. If the reference restarts with a rising edge just as `ref_dead` rises, an unguarded clear would cut that first pulse into a runt. We handle the two ways a reference can stop separately:

1. Stopped low: `ref_dead` goes through a latch (`dead_hold`) that is open while the reference is low and closes on its rising edge. The latch is clocked by `clk_ref` and `ref_b`, while the flop and the output gate see the reference two inverters later (`ref_late`), through the long-channel stage. `dead_hold` drives the gate in front of `en_ref` directly, so a clear that gets through the latch reaches `en_ref` after one gate, before the reference reaches the output gate. A clear that arrives after the rising edge waits in the closed latch.
2. Stopped high: the latch is closed, so two nMOS in series (`ref_dead` and `stuck`) pull `en_ref` low when `ref_dead` is high and `ref_late` has been high for longer than an RC delay (20 kΩ, 10 fF, about 150 ps). They have no pMOS partners. They overpower the gate's pull-up (two 2-fin pMOS in series against two 3-fin nMOS in series), and once `en_ref` falls, the slave's feedback and the latch's feedback both take up the high `en_ref_b` and hold the clear, so current flows only until `en_ref` has flipped. A long high pulse is then ended early, which is harmless. The RC has to count from the last rising edge, so a 3-fin nMOS on `ref_b` empties `stuck` whenever the reference is low. Without it a short low phase would leave the RC charged, and the clear would cut the next high phase as soon as `ref_dead` came (see the design notes). A reference that restarts just before `ref_dead` rises finds the latch closed, and its first pulse lasts until the forced clear (about 260 ps at tt, 340 ps at ss and 187 ps at ff in the deck), well above the 89 ps limit. Only a restart close to the latch's deciding offset shortens it (see the design notes).

The latch holds through one pMOS from `en_ref_b`, which conducts while the reference is high. It passes a clear (a high `en_ref_b`) at full swing, so a clear caught part-way at the rising edge regenerates through `en_ref` and the low-threshold inverter. A low `en_ref_b` would reach `dead_hold` only as a pMOS threshold, but in that case the latch's input has already left `dead_hold` at ground in the low phase. A forced clear therefore also sets the latch, and the clear ends only once the reference is low with `ref_dead` low.

### Figures against the previous circuit

| Figure | Previous circuit (78 transistors) | 55-transistor circuit |
|---|---|---|
| min_pulse_pct, tt | 49.7 % (110.4 ps) | 49.8 % (110.6 ps) |
| min_pulse_pct, ss | 49.1 % (109.2 ps) | 49.3 % (109.5 ps) |
| min_pulse_pct, ff | 49.5 % (110.0 ps) | 49.4 % (109.7 ps) |
| mux_power_uw, tt (4.5 GHz, ring selected) | 58.8 µW | 56.2 µW |
| mux_rise_ps, mux_fall_ps, tt | 21.6, 19.3 ps | 21.7, 18.5 ps |
| mux_duty_pct, tt | 49.7 % | 49.9 % |
| BSIM-CMG instances in the bench | 796 (ten muxes, two `out_buffer`) | 621 (eleven muxes, two `out_buffer`) |
| bench CPU time, tt | 213 s, and 183 s in a rerun | 143 s |
| bench CPU time, ss and ff | 138 s and 174 s | 138 s and 149 s |

Every figure in this table comes from bench/mux.sp on the schematic, with junctions, one ngspice thread, in runs at revision 6de4b2f for the 55-transistor circuit and at 056e53d for the previous one. The previous circuit's figures come from its runs with junctions, except the drive figures and the rerun's CPU time, which come from its deck with the drive measures added (tt). The 55-transistor deck had one more case (restart_early80, see the design notes). `out_buffer`'s own figures did not change. The discharge device on `stuck` and the stopped-high cases came later, and the figures of the present circuit and deck are in the next section.

## Testbench

bench/mux.sp drives the ring clock as a 4.5 GHz sine from vss to 0.42 V through 200 Ω into an `out_buffer`, which feeds every mux as in the IP. It drives seventeen muxes here against one in the IP, so `clk_pll` has slower edges and a less even duty cycle than in the IP, and the ring's pulses at the output follow it. Each mux has its own reference, `sel_pll` and `ref_dead` sources (500 Ω and 1 kΩ, 15 to 20 ps edges) and a 20 fF load. All cases run side by side in one 5.8 ns transient. `.options rshunt=1e9` gives every latch and dynamic node a DC path, and `.ic` starts each mux in the state its case needs (`en_ref`, `dead_hold`, `en_pll_b` and `en_pll`), so no mux spends a reference period settling and the operating point converges at tt, ss and ff, each at -40 C and 125 C as well (see the design notes).

| Instances | Case |
|---|---|
| phase0 to phase3 | start on the ring, switch to the reference and back, with the reference and the fall of `sel_pll` each moved by a quarter ring period from one instance to the next |
| dead_low | reference stops low, then `ref_dead` and `sel_pll` rise |
| dead_high | reference stops high for 1 ns, then `ref_dead` and `sel_pll` rise |
| restart_early80, restart_early40, restart_early20 | reference stopped low restarts 80, 40 or 20 ps before `ref_dead` starts to rise |
| restart_late08, restart_late18, restart_late60 | the restart comes 8, 18 or 60 ps after `ref_dead` (the latch decides between 9 and 12 ps at every corner, so the first two fall on either side) |
| high_restart_early60, high_restart_early40, high_restart_early20 | reference stopped high comes back with a 170 ps low phase, whose rising edge comes 60, 40 or 20 ps before `ref_dead` |
| high_restart_late00, high_restart_late40 | the same rising edge comes with `ref_dead` or 40 ps after it |

The eleven restart cases sweep the reference's returning rising edge across the rise of `ref_dead` at 1.5 ns, from 80 ps before it to 60 ps after it in steps of at most 22 ps, and each stop level has cases on both sides of the latch's decision. In every case `sel_pll` rises 50 ps after `ref_dead`, close behind it as in the logic, where `clock_switch` raises both on one `div16_clk` edge. A reference that stops high can come back with short low phases, because a swing that fades and grows back through a squaring stage's offset leaves that stage high at first. Such a low phase does not give the RC behind the forced clear time to empty, which a stopped-low reference always does. The low phase is 170 ps, long enough that its own copy on `clk_out` passes the rule at every corner (the mux shortens it by 30 to 60 ps, see the open items) and far shorter than the 200 ps RC behind the forced clear.

The deck prints each instance's shortest pulse (`pulse_ps_NAME`), then `min_pulse_pct`, the shortest high or low output pulse after 0.3 ns as a percent of 222.2 ps. A case that stalls counts as a zero-width pulse, so every instance must toggle at least twice after 5 ns (all cases end on the ring), and the phase cases must be high at 4 ns, in the middle of their reference pulse. The deck also prints the mux's supply power with the ring selected, the mux's own edges and duty cycle into its 20 fF on the ring (`mux_rise_ps`, `mux_fall_ps` and `mux_duty_pct`, on dead_low after 3 ns), and a second `out_buffer` on its own supply into 20 fF.

For each restart case the deck also prints `return_pulse_ps_NAME`, the shortest pulse that starts before the ring side's enable (`en_pll`) rises, so that the ring's own pulses stay out of it. This covers the returning pulse, the stopped-high case's low phase and the low gap before the ring takes over. `return_pulse_ps` is the worst of them, with its case's offset (`return_offset_ps`, negative before `ref_dead`) and stop level (`return_stopped_high`). These pulses count in `min_pulse_pct` as well, and a case whose enable never rises scores zero in both.

Every figure below comes from the schematic (bench/mux.sp, `signoff sim` mux at tt, ss and ff at f8fb689 with the mux's discharge device and the new cases), with drain and source junctions, one ngspice thread. The deck holds 968 BSIM-CMG instances (seventeen muxes of 56, two `out_buffer` of 8).

| Figure | tt | ss | ff |
|---|---|---|---|
| min_pulse_pct | 49.7 % (110.4 ps) | 49.2 % (109.3 ps) | 49.3 % (109.5 ps) |
| return_pulse_ps (case) | 129.1 ps (high_restart_early60) | 111.2 ps (high_restart_early60) | 132.9 ps (restart_late08) |
| mux_power_uw (4.5 GHz, ring selected) | 56.2 µW | 50.3 µW | 63.2 µW |
| mux_rise_ps, mux_fall_ps (20 to 80 %, into 20 fF) | 21.6, 18.5 ps | 32.5, 26.2 ps | 15.0, 13.5 ps |
| mux_duty_pct | 49.9 % | 49.2 % | 50.6 % |
| buffer_power_uw (4.5 GHz into 20 fF) | 63.4 µW | 57.1 µW | 72.5 µW |
| buffer_rise_ps, buffer_fall_ps | 13.9, 11.3 ps | 21.0, 15.9 ps | 9.5, 8.2 ps |
| buffer_duty_pct | 50.7 % | 50.0 % | 51.2 % |
| CPU time of the bench (user time of `signoff sim`) | 155 s | 148 s | 130 s |

The CPU times vary by 10 to 25 % from run to run on the shared machine (128 s and 163 s at tt, 128 s at ss and 153 s at ff in other runs of the same deck and circuit). The eleven-mux deck took 107 s, 94 s and 123 s in runs on the same day.

The restart cases give these pulses on `clk_out` (same runs).

| Returning edge | tt | ss | ff |
|---|---|---|---|
| 20 to 80 ps before `ref_dead`, first pulse (ended by the forced clear) | 261 to 263 ps | 338 to 342 ps | 187 ps |
| with `ref_dead` or 8 ps after it, first pulse | 217 to 230 ps | 310 to 320 ps | 133 to 158 ps |
| 18 ps after `ref_dead` or later | no pulse | no pulse | no pulse |
| 170 ps low phase of the stopped-high cases | 129 to 132 ps | 111 to 116 ps | 139 to 141 ps |
| low gap before the ring takes over | 148 ps or more | 224 ps or more | 161 ps or more |

The shortest pulse comes from the ring clock's own duty cycle, not from a switchover. The ring's pulses are 0.2 to 0.3 ps shorter than in the eleven-mux deck, because `out_buffer` now drives seventeen muxes (the 55-transistor circuit in the same deck gives the same pulses within 0.02 ps).

## Design notes

Where a note names no run of its own, its figures come from one-off runs made with the change it describes, at 43a0ba9 (the buffer and the simulation time), e538409 (the 78-transistor mux) or 6de4b2f (the 55-transistor mux), and those runs are not kept.

**Buffer duty cycle on the real ring.** The first buffer was a DC-coupled chain. On the ring (the band 16, fine 128 deck of the DCO bench at tt, with the buffer on `n2`) its output was high for 75 ps of 227 ps, because the ring swings only to `vring` and the inverter's trip point sat well above the middle of that swing. The AC-coupled, self-biased first stage fixed it (110.6 ps of 227 ps on the same deck).

**Where the 23 transistors went.** The reference flop, the `ref_dead` latch and the clear shared their work more closely, and the ring side became one single-phase flop.

| Group | Previous circuit | 55-transistor circuit |
|---|---|---|
| reference clock inverters | 8 (four inverters) | 6 (three inverters) |
| ring clock inverters | 4 | 0 |
| requests | 8 (NOR2, NAND2) | 4 (NOR2, the NAND2 is the ring flop's first stage) |
| reference flop | 20 (clear on master and slave) | 19 (clear on the slave only, clear terms in the slave's gate) |
| `ref_dead` latch and clear | 12 (pass gate, feedback pass gate, AOI21, inverter) | 3 (pass gate, one feedback pMOS) |
| ring enable | 16 (static latch and two dynamic latches) | 13 (TSPC flop and inverter) |
| output gate and driver | 10 | 10 |

**Ring clock without inverters.** With `clk_pll` going straight into the gate, the ring's pulses at the output follow the edges of `out_buffer`, which in the testbench drives eleven muxes. With the previous circuit's gate sizes (a 5-fin ring pMOS), the high pulses at ss were 108.6 ps, because the pMOS stack of the gate is slow at ss and the output inverter's trip point then matters more. Every size we tried (ring pMOS, enable pMOS, ring nMOS and either output device) moved the ss pulses about twice as far as the ff pulses, so we centred the two corners instead of balancing one. A 4-fin ring pMOS, an 11-fin `en_ref` pMOS and a 15-fin output nMOS leave the short pulses at 109.5 ps at ss (high pulses) and 109.7 ps at ff (low pulses) in the deck. We chose the sizes in one-off 2.4 ns runs of one mux among ten on the buffer (ring selected, schematic) and checked them with the full deck at every corner.

**Reference edges in the ring's pulses.** The reference's clock pMOS sits in parallel with the `en_ref` pMOS in the shared pull-up, so the level of the reference moves the ring's pulses. With a 2-fin clock pMOS and an 8-fin enable, the cases that end with a high reference lost 0.7 ps at ff against dead_low in the deck. With one fin against nine, a high reference cost 0.3 ps in the one-off runs above. A single-fin clock pMOS against the 11-fin enable keeps this small, and the reference's own falling edge, which that pMOS alone pulls up, is 2 ns from the next edge anyway.

**Runt margin at a reference restart.** The clear from the latch now passes one gate (`dead_hold` into the gate in front of `en_ref`) where the previous circuit needed an AOI21, an inverter and a NOR. The reference therefore needs only two inverters from `clk_ref` to `ref_late`, one of them at 40 nm. We swept the restart of the restart_late08 case around the deciding offset (single-mux 2.2 ns runs with the testbench's sources, schematic) and measured how far the fall of `en_ref` leads the rise of `ref_late`, both at half the supply.

| Restart offset at tt | Previous circuit (decides at 11.1 ps) | 55-transistor circuit (decides between 11.0 and 11.5 ps) |
|---|---|---|
| under 0.2 ps past the deciding offset | 10.4 ps | not resolved |
| 11.5 ps | not run | 6.4 ps |
| 12 ps (about 12.1 ps for the previous circuit) | 17.8 ps | 9.0 ps |
| 13 ps (about 13.1 ps for the previous circuit) | 20.0 ps | 12.1 ps |
| 14 ps | not run | 14.3 ps |

The clear in the 55-transistor circuit leads by less, because the reference reaches the gate through two inverters instead of four, but it still leads at every offset past the deciding one. At ss the latch decides between 11 and 12 ps and the clear leads by 11.1, 14.8 and 19.0 ps at 13, 14 and 16 ps. At ff it decides between 9.70 and 9.75 ps and leads by 3.5, 8.1 and 10.5 ps at 10, 11 and 12 ps. A restart before the deciding offset meets a closed latch, and its first pulse ends at the forced clear, after 190 ps at tt (10.5 ps), 270 ps at ss (11 ps) and 123 ps at ff (9 ps). Closer to the deciding offset that pulse shortens, as the next note describes.

We repeated the sweep on the 56-transistor circuit in one-off runs of 13 muxes on the buffer (2.3 ns, restarts from 8 to 14 ps in 0.5 ps steps, schematic). The latch decides between 10.5 and 11.0 ps at tt, 11.5 and 12.0 ps at ss and 9.0 and 9.5 ps at ff. At the first step past the deciding offset the clear leads by 4.6, 1.7 and 2.6 ps, and at 14 ps by 15.7, 17.4 and 14.9 ps. At the last step before it the first pulse lasts 193, 278 and 121 ps, and it was no shorter at any step. The discharge device loads `ref_b` and delays `ref_late` a little, so at equal offsets the clear leads by 1 to 4 ps more than on the 55-transistor circuit in the same runs.

**A clear caught part-way.** With a minimum inverter for `en_ref_b`, a restart just past the deciding offset left `dead_hold` at about 0.38 V at ff and `en_ref` at about 0.33 V. `en_ref_b` reached only 0.15 V, which the feedback pMOS cannot pass, so `dead_hold` drifted back down, `en_ref` recovered, and the first pulse started late and ended at the forced clear. In single-mux runs at ff the first pulse was shorter than 109 ps for restarts from 10.0 to about 10.45 ps (87.8 ps at 10.4 ps). A 3-fin pMOS in that inverter narrowed the range to about 0.1 ps (106.7 ps at 9.65 ps, 91.5 ps at 9.70 ps, and no pulse from 9.75 ps). A pulse below 89 ps then needs a restart between 9.70 and 9.75 ps, a range we did not resolve further.

**Why the restart cases sit where they do.** To check that the bench can see the runt that the latch prevents, we ran the deck on a copy of the netlist with the latch held transparent (both pass devices on and the feedback pMOS off), so that `ref_dead` cleared `en_ref` directly. A reference restarting 80 ps before `ref_dead` then gave runts of 62 ps at tt, 42 ps at ss and 69 ps at ff. One restarting 40 ps before gave 8.3 ps at tt and 28 ps at ff, but none at ss, because the clear now arrives through one gate and beats the pulse there. The restart 20 ps before and the restarts after `ref_dead` stayed clean at every corner. The copy's min_pulse_pct was 3.7 % at tt, 18.9 % at ss and 12.5 % at ff, so the deck fails it at every corner. These runs used the eleven-mux deck on the 55-transistor circuit. The restart 80 ps before was added for this circuit. The previous circuit's slower clear gave runts already at 20 and 40 ps (13 and 42 ps at tt), and those cases stay in the deck. The operating point of the deck's circuit converges at tt, ss and ff, each at -40 C and 125 C (a one-off check with 10 ps runs, dynamic gmin stepping in every run).

**Short low phase after a high stop.** The forced clear assumed that a reference which is high when `ref_dead` comes has been high for a whole RC. On the 55-transistor circuit the RC was charged and emptied through the same 20 kΩ, so a short low phase left it charged. After the stopped-high cases' 170 ps low phase `stuck` still read 0.37 V at tt, 0.43 V at ss and 0.30 V at ff at the next rising edge (one-off runs of six muxes), and the clear cut that pulse as soon as `ref_dead` came. The deck gave runts of 78.1 ps at tt (20 ps before `ref_dead`), 48.4 ps at ss (40 ps before) and 70.3 ps at ff (with `ref_dead`), and `min_pulse_pct` fell to 35.2, 21.8 and 31.7 % (schematic, bench/mux.sp, `signoff sim` mux at tt, ss and ff on the 55-transistor netlist). The stopped-low cases passed, because a reference stopped low has long emptied the RC. We added a 3-fin nMOS on `ref_b` that empties `stuck` while the reference is low, so the clear arms a full RC after every rising edge. In one-off runs of the same kind `stuck` read 15 mV or less at the rising edge after a 150 ps low phase at every corner. A reference that stays high still charges `stuck` through the resistor and is cleared as before (dead_high).

The old RC also loaded `ref_late`. At each fall of the reference the charge on `stuck` flowed back through the resistor against the 40 nm inverter and slowed that fall, so the reference's low phase reached `clk_out` shorter. On the 55-transistor circuit the 170 ps low phase came out as 112 to 117 ps at tt, 72 to 75 ps at ss and 131 to 134 ps at ff in the deck, against 129 to 132, 111 to 116 and 139 to 141 ps now.

**Keepers.** An earlier cut held every latch with a weak long-channel inverter instead of clocked feedback. At 60 nm a keeper still carries about two thirds of a minimum device's current, so the pass gates could not overwrite it. Holding each latch through the output of the next one failed as well, because at the clock edge that loop still carries the old value and overwrites the fresh sample. Every static latch here holds through its own clocked feedback. The `ref_dead` latch holds through a pMOS from `en_ref_b`, which is part of its own loop.

**Simulation time.** The BSIM-CMG model costs about 7 µs a device evaluation. One mux of an earlier circuit over a full 32 ns switchover sequence took 158 s at tt, so the bench runs all cases in parallel instances over 5.8 ns, started from `.ic` instead of real start-up sequences.

**Operating point with the self-biased buffer.** Setting `.ic` on every master and slave node as well as on the buffer's bias made the operating point fail (gmin and source stepping both gave up). A `.nodeset` converged, but it let the reference flop fall into the wrong state. Without `rshunt` the deck's operating point also failed at ff, where latch and flop nodes had no DC path. The deck now sets `rshunt` and puts `.ic` only on the bias node and on the states that are held at time zero (the reference flop's slave and the `ref_dead` latch, closed while the reference is high, and the ring flop's last stage, which floats while the ring clock is high).

**ngspice control blocks.** In `let`, the character `>` is taken as output redirection, so `v(out) > x` silently writes a file. The deck uses `gt` and `lt`.

## Open items

- The deciding offset lies between 9.0 and 12.0 ps at every corner, so restart_late08 always meets a closed latch and restart_late18 an open one. The bench itself does not run a restart at the deciding offset. The margin there comes from the sweeps in the design notes.
- A restart that lands within the latch's metastable window can still end the first pulse at an arbitrary time. At ff the first pulse is shorter than 109 ps for restarts within about 0.1 ps before the deciding offset (design notes). That was the 55-transistor circuit. tt and ss were not swept that finely, the 56-transistor circuit only in 0.5 ps steps, and the bench does not hit the window.
- The ring flop has no regenerating stage (see Ring flop). Its window for a sample taken while `en_ref` or `sel_pll` moves has not been simulated.
- The bench takes 2.1 to 2.7 CPU-minutes a corner, more than the 2 minutes planned for the mux in CI. The six cases of the returning-edge sweep added about a third against the eleven-mux deck (1.6 to 2.1 CPU-minutes on the same day).
- The reference path shortens a reference low phase by 38 to 41 ps at tt, 54 to 59 ps at ss and 29 to 31 ps at ff (a 170 ps low phase in the stopped-high cases), because the 1-fin reference pMOS alone pulls the gate up when the reference falls. A reference low phase under about 150 ps at ss therefore reaches `clk_out` under the 89 ps limit whatever the clear does. A running reference has 2 ns low phases, so only a reference coming back from a high stop meets this. The sweep uses one low phase (170 ps) and does not look for the shortest one the mux passes.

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
