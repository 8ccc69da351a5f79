# PWC analog and bang-bang PFD

## Pulse-width comparator

One NMOS current source (about 40 uA, mirrored from a resistor reference) is steered into the a integrator while en_a is high, into the b integrator while en_b is high, and into vdd otherwise. Both integrators are 50 fF capacitors (`{50f*cap_scale}`) reset to vdd by PMOS switches while `reset` is high, so they ramp down from vdd and a wider pulse leaves a lower voltage. Because the same device supplies both slots, the source has no mismatch term, and both integrators follow the same trajectory whenever the widths match.

The dump switch is driven by two NOR gates with their PMOS stacks in opposite order and their outputs tied. A single NOR has a faster input and a slower one, so the dump would take over the current at a slightly different time after each slot. The two NORs share their pull-downs, so each input has one 2-fin pull-down device.

The comparator is a PMOS-input StrongARM, because the integrators end near 0.3 V where an NMOS pair would barely conduct. Each input is one 8-fin device standing for four 2-fin units. A mismatch run must give it a threshold shift drawn with 10 mV / sqrt(4) = 5 mV, so that it varies as four independent units would. A NAND SR latch behind the StrongARM holds `dec` between strobes.

In `spice/pwc.sp` the comparator's positive input is vb and its negative input is va. dec is high when the positive input is higher, so dec = 1 exactly when en_a was wider than en_b (after trim).

| Leaf | Ports |
|---|---|
| pwc_integrators | vdd vss en_a en_b reset itrim_a itrim_b va vb |
| trim_dac | vdd vss trim[6:0] itrim_a itrim_b |
| strongarm | vdd vss clk inp inn dec |
| pwc (SPICE) | vdd vss clk align mode_trim trim[6:0] dec div16_clk |

## Trim DAC

The trim code is two's complement, -64 to +63. The DAC holds 128 equal unit fins (l = 200n, about 35 nA each) mirrored from a 16-fin reference, and every unit always flows to one of the two outputs. Each bit's group is a single sink with one fin per unit, from 1 fin for bit 0 to 64 fins for the sign bit. Bits 0 to 5 send their 2^k units to itrim_b when set. The sign bit sends its 64 units to itrim_a when set. One fixed single-fin sink always goes to itrim_a. Code v then puts 64 + v units on b and 64 - v units on a, so the difference is 2v units and code 0 is balanced.

Inside the integrator block each trim current is switched onto its own capacitor only while its slot is on, and dumped to vdd otherwise. The trim therefore acts as a fraction of the slot width, which is the same in normal and trim modes whatever the frame timing. A trim sink adds discharge, so a higher code makes the b slot look wider and dec = 1 less likely.

A cascode on each output (gate at about 0.4 V from a divider) keeps the group nodes still while va and vb ramp. Without it the group nodes followed va in the last 100 mV of the ramp, their capacitance discharged through the integrators unequally, and code 0 gave a 2 ps offset.

Each group has a pair of steering switches whose fins follow the group current (1 fin for groups 0 to 3, then 2, 4 and 8). Each trim input drives one minimum inverter, whose output gates one switch of the pair and a second minimum inverter that gates the other, so the logic sees one small gate a bit. The leaf has 53 transistors.

BSIM-CMG scales a device's current and capacitance with nfin, so in a nominal run a 64-fin sink behaves as 64 one-fin units. A mismatch run is different. One instance gets one threshold shift, so to stand for independent units its sigma must be divided by the square root of its fin count.

The table compares the grouped sinks with the earlier schematic, which drew every unit and the reference as separate one-fin devices and buffered each bit with two inverters (188 transistors). Both come from the schematic with bench/pwc.sp at each corner. The two step rows come from a one-off deck, not kept in the project, that runs the pwc bench's circuit at equal widths through codes 0, -1, 0, 31, 32, +16 and -16 and divides each step in va - vb by the mean step from -16 to +16.

| Figure | tt, units | tt, grouped | ss, units | ss, grouped | ff, units | ff, grouped |
|---|---|---|---|---|---|---|
| Offset at trim 0 (ps) | -0.059 | -0.059 | -1.198 | -1.198 | -0.093 | -0.093 |
| Trim step (ps/code) | 0.806 | 0.806 | 0.873 | 0.872 | 0.765 | 0.765 |
| Trim range (ps) | -51.86 to +50.55 | -51.87 to +50.56 | -55.54 to +56.64 | -55.54 to +56.65 | -49.05 to +47.81 | -49.06 to +47.81 |
| dec follows a 1 ps difference, both orders | yes | yes | no | no | yes | yes |
| Supply current of integrators, DAC and comparator (uA) | 55.2 | 55.2 | 44.9 | 44.8 | 70.8 | 70.8 |
| Step at code -1 to 0 over the mean step | 1.075 | 1.075 | 1.011 | 1.010 | 1.405 | 1.411 |
| Step at code 31 to 32 over the mean step | 1.101 | 1.101 | 1.330 | 1.330 | 1.336 | 1.335 |
| CPU time of bench/pwc.sp (s) | 369 | 157 | 316 | 154 | 305 | 159 |

The grouped columns were run with one inverter a bit (39 transistors). The second inverter a bit was added afterwards, and bench/pwc.sp at tt gave the same offset (-0.059 ps), step (0.806 ps a code) and range (-51.86 to +50.55 ps). The two schematics agree within 0.01 ps and 0.1 uA at every corner, and the bench takes less than half the CPU time. Note that even without mismatch the steps at the sign-bit transition and at code 31 to 32 are up to 41% larger than the mean step (ff). Both schematics show this, so it does not come from the grouping.

### Merged units and junctions

The StrongARM's input units and the shared NOR pull-downs of the integrators are now single devices with `nfin`, which takes the comparator from 35 to 29 devices and the integrators from 29 to 27. The device symbols also pass junction areas now. The table gives bench/pwc.sp on the schematic at each corner, before the junctions, with junctions and the separate units, and with junctions and the merged devices.

| Figure, tt / ss / ff | No junctions | Junctions, separate units | Junctions, merged |
|---|---|---|---|
| Integrator slope (mV/ps) | 0.757 / 0.533 / 0.981 | 0.749 / 0.529 / 0.978 | 0.749 / 0.529 / 0.978 |
| Offset at trim 0 (ps) | -0.059 / -1.198 / -0.093 | -0.065 / -1.192 / -0.140 | -0.064 / -1.190 / -0.131 |
| Trim step (ps/code) | 0.806 / 0.872 / 0.765 | 0.808 / 0.873 / 0.764 | 0.808 / 0.873 / 0.764 |
| Trim range (ps) | -51.87 to +50.56 / -55.54 to +56.65 / -49.06 to +47.81 | -52.05 to +50.73 / -55.63 to +56.61 / -48.93 to +47.85 | -52.05 to +50.73 / -55.63 to +56.61 / -48.93 to +47.83 |
| dec follows a 1 ps difference, both orders | yes / no / yes | yes / no / yes | yes / no / yes |
| dec follows the trim sign | not recorded | yes / yes / yes | yes / yes / yes |
| Supply current (uA) | 55.2 / 44.8 / 70.8 | 55.9 / 45.5 / 71.5 | 55.8 / 45.4 / 71.5 |
| CPU time of the bench (s) | 157 / 154 / 159 | 199 / 118 / 153 | 191 / 137 / 138 |

## Bang-bang PFD

Both inputs pass through the same two inverters. On the reference side the first inverter drives a 3-bit load DAC. Bit k is one transmission gate of 2^k fins in front of 2^k unit loads. A unit is one wire load (0.15 fF) on the net behind the gate, together with the gate's own junction on that side, because a single wire load on the bit-2 net would make that bit about half as heavy as four units. The fb side carries one 7-fin transmission gate that is always off, with seven units behind it, so the two paths match at code 0. The switches are full transmission gates. NMOS-only switches left the capacitor at vdd - Vth, and that made the steps uneven by a factor of ten.

UP and DN come from static flip-flops with D tied high and an active-low clear. Each has an arm latch of two NAND gates, which is set while its clock is low and cleared by `clear_n`, and one complex gate that sets the output on the rising clock edge while armed and then holds it. `clear_n` acts on that gate directly, so UP and DN fall two gate delays after it whatever the clocks are doing, and a clock that is still high cannot set the output again. A NAND mutual-exclusion latch on UP and DN decides which edge came first. Its output is sampled by a transmission-gate master-slave flip-flop clocked by DN delayed through six inverters, so `early` changes only just after the fb edge and holds for the whole period. early = 1 when ref leads fb.

`late` = 1 when the fb edge trails the ref edge by more than a window W of about one output cycle. A second path taps the ref pin through its own minimum inverter, so the dither load does not reach it, and delays the edge in a 200 nm inverter whose load is the 7-fin, 200 nm gate of the next inverter. A last inverter squares the edge (`ref_late`), and a copy of the early flop samples it on the same sampling clock, so both bits change together just after the fb edge. The fb pin carries a matching minimum inverter with nothing behind it, so both pins see the same load. Every delay in the window is a gate delay, so W follows the divider and flip delays that set the locked lag from corner to corner. The section "Late window" below gives the figures.

The clear starts from the NAND of UP and the sampling clock and passes two inverters. It therefore always follows the sample, and it lasts until UP has fallen. The first inverter of the sampling delay has its N doubled, so DN carries the same gate load as UP, which drives that NAND.

| Leaf | Ports |
|---|---|
| pfd_bb | vdd vss ref fb dither[2:0] early late |

The PFD latches have no unique DC solution. bench/pfd.sp gives every node a DC path with `rshunt`, as the other block decks do, and starts the UP and DN flops and the early and late latches in the state they hold with both inputs low (`.ic`: UP and DN low, early and late low). Without that `.ic` the operating point failed at ss and -40 C.

The detector used to have 178 devices, with seven separate dither units, six-NAND flip-flops and an eight-inverter reset delay. The table compares both, from the schematics, with bench/pfd.sp run once at each corner. The step spread is the smallest and the largest of the seven steps divided by their mean.

| Figure | 178 devices, tt / ss / ff | 106 devices, tt / ss / ff |
|---|---|---|
| early correct at +-1, +-2 and +-20 ps and at full dither | yes / yes / yes | yes / yes / yes |
| Dither step (ps) | 0.868 / 1.111 / 0.671 | 0.874 / 1.114 / 0.679 |
| Step spread | 0.91 to 1.07 / 0.91 to 1.07 / 0.89 to 1.07 | 0.94 to 1.03 / 0.94 to 1.03 / 0.92 to 1.03 |
| Dither half range a (ps) | 3.04 / 3.89 / 2.35 | 3.06 / 3.90 / 2.38 |
| Supply current (uA) | 4.07 / 4.15 / 4.67 | 3.03 / 3.13 / 3.46 |
| Bench CPU time (s) | 335 / 309 / 259 | 172 / 186 / 188 |

With equal edges and code 0, early now reads 1 at ff where it read 0 before. The decision point at ff therefore lies between -1 and 0 ps instead of between 0 and +1 ps. The bench does not check that case.

Two things went wrong on the way to 106 devices.

- With the sampling clock four inverters after DN, as before, early came out 0 at +1 and +2 ps at tt. ref_first reached the master latch only as the sampling edge arrived, and the keeper pulled the master back. Two more delay inverters fixed it.
- With 0.03 fF units the step came out 0.891 ps at tt, 2.7% above the old figure, although the bit-0 cell was unchanged. We did not isolate the cause. A 0.024 fF unit brings the step back to within 1.2% of the old figure at every corner.

### With junction capacitance

Once the device symbols carried drain and source junctions, bench/pfd.sp at tt read early = 0 at +1, +2 and +10 ps (the last with the dither at full scale) and was right only at +20 ps. The arbiter still decided within about 8 ps, but `ref_first` now charged the master latch more slowly, and at +2 ps the master output had only reached mid-supply when the sampling clock closed the latch, so the keeper pulled it back. The three middle inverters of the sampling delay now have 40 nm channels, which delays the sample by about 11 ps and leaves the master 13 ps to settle at +2 ps (tt). The same deck started with `uic` instead of `rshunt` gave the same early pattern, step and a, so the start scheme played no part.

The junctions also made the dither 17% stronger at every corner (a = 3.56 ps at tt), because each bit's transmission gate adds the junction of its capacitor side. At ss the full dither then delayed the reference by 9.1 ps, and the bench's case of fb 10 ps late at code 7 left the reference only 0.9 ps ahead, so early read 0 there. The 0.024 fF unit capacitors were only a trim on top of the wire load of each unit (0.15 fF), and the junctions now add more than that trim did, so the capacitors were removed on both inputs. That brings a back to within 8% of the figure without junctions. Note that the part of a junction set by its fixed perimeter does not scale with the bit's fins, so the units of bit 0 are heavier than those of bit 2, and the steps now spread from 0.75 to 1.12 of their mean.

The table gives the figures from the schematic, bench/pfd.sp run once at each corner. With the 20 nm sampling delay and junctions the tt run gave the same step, a and spread as the 40 nm column, with early wrong at +1, +2 and +10 ps.

| Figure | No junctions, tt / ss / ff | Junctions, unit capacitors, tt / ss / ff | Junctions, no unit capacitors, tt / ss / ff |
|---|---|---|---|
| early correct at +-1, +-2 and +-20 ps and at full dither | yes / yes / yes | yes / no (full dither) / yes | yes / yes / yes |
| Dither step (ps) | 0.874 / 1.114 / 0.679 | 1.016 / 1.300 / 0.787 | 0.946 / 1.197 / 0.741 |
| Step spread | 0.94 to 1.03 / 0.94 to 1.03 / 0.92 to 1.03 | 0.79 to 1.11 / 0.79 to 1.12 / 0.78 to 1.11 | 0.75 to 1.12 / 0.75 to 1.12 / 0.75 to 1.12 |
| Dither half range a (ps) | 3.06 / 3.90 / 2.38 | 3.56 / 4.55 / 2.75 | 3.31 / 4.19 / 2.59 |
| Supply current (uA) | 3.03 / 3.13 / 3.46 | 4.07 / 4.12 / 4.58 | 4.07 / 4.12 / 4.58 |
| Bench CPU time (s) | 172 / 186 / 188 | 178 / 212 / 194 | 126 / 146 / 152 |

The last column was the circuit in xschem/pfd_bb.sch, before `late` was added, with the deck's `.ic` start. Started from `rshunt` alone, the same circuit gave the same figures in 181 to 188 s of CPU, and its operating point failed at ss and -40 C. The architecture plans a at about 3 ps, and a now runs from 2.59 ps (ff) to 4.19 ps (ss), 8 to 9% above the figures without junctions. The model takes a from this deck at each corner. With equal edges at code 0, early now reads 0 at every corner, so the decision point lies between 0 and +1 ps at ff as well.

### Late window

The window W is the delay from the ref pin to `ref_late` less the delay from the fb pin to the sampling clock, with a few ps more for the master to settle. bench/pfd.sp finds it by sweeping the fb lag from +140 to +400 ps in 20 ps steps (one reference period each, dither at code 7) and reading `late` after each. The model bench splits the same step into 10 ps (`pfd_late_window_s`, see doc/notes/model.md), and both agree. All figures are from the schematic.

| Figure | tt | ss | ff | Run |
|---|---|---|---|---|
| late 0 at lags of -2, 0, +60, +100 and +140 ps, 1 at +400 ps, one flip in the sweep | yes | yes | yes | bench/pfd.sp |
| W, 20 ps sweep (ps) | 200 to 220 | 280 to 300 | 140 to 160 | bench/pfd.sp |
| W, 10 ps sweep at 500 MHz, dither 0 (ps) | 215 to 225 | 295 to 300 | 155 to 165 | model bench (`late_window_ps` 220, 297.5, 160) |
| ref pin to `ref_late` (ps) | 276 | 379 | 204 | bench/pfd.sp |
| Move of `ref_late` from dither code 0 to 7 (ps) | -0.15 | -0.20 | -0.11 | bench/pfd.sp |

The window was sized for a locked lag of about 125 ps at tt (175 ps at ss, 95 ps at ff), the flip delay plus the divider delay, and for a ring that has lost one cycle at 4.5 GHz, which adds 222 ps (286 ps at 3.5 GHz). With those lags the margins are about 92 ps below W and 130 ps above it at tt, 122 and 100 ps at ss, and 62 and 160 ps at ff. The window follows gate delay, by 1.37 at ss and 0.72 at ff against tt, about as those estimated lags do. The size of W is set by the fins of the 200 nm load inverter (N111, N112). At tt, 9 fins gave W between 260 and 280 ps and 7 fins give 200 to 220 ps.

The loop doesn't lock there, though. In the closed runs of the `loop` bench (CI run of revision c1ff97b, schematic) `fb_clk` settled 9 to 11 ps ahead of `ref_in` at tt, 25 to 27 ps behind it at ss and 24 to 25 ps ahead at ff, in each of the last eight periods, and `late` read 0 in all of them. A ring that then loses one cycle at 4.5 GHz moves the fb edge at tt to about +212 ps, which is inside W, so `late` would not flag it, although the edge crossing to `early` 1 is still seen by the logic's zone check. At 4.0 GHz the same slip lands at about +240 ps, only 20 to 25 ps beyond W. Where the edge locks ahead of the reference, a slip that advances the ring moves it further ahead and changes neither bit. The PDR's other lock point lies half a ring cycle (125 ps at 4.0 GHz) later, which would put the fb edge at about +115 ps at tt, close to the lag W was sized for. That figure is estimated from the measured lag and has not been run.

Adding `late` costs 26 devices: 8 in the delay, 2 for the matching inverter on the fb pin and 16 in the flop. The detector now has 132 BSIM-CMG instances, against an aim of 90 or fewer. We kept the UP and DN flops with their arm latches and the clear (44 devices), because they give `early` its tri-state behaviour. With the ring slow, two reference edges can fall between feedback edges and `early` stays 1, which model/pfd_model.sv describes. An arbiter fed straight from `ref_clk` and `fb_clk` would save those 44 devices, but it would only compare edges within half a reference period. We have not simulated it. A dither load of three MOS capacitors, which would save 10 devices, has not been tried either.

The table puts the detector before and after `late` side by side, from bench/pfd.sp. The 106-device figures of sampling and reset are from a 32 ns run of the old deck at each corner, which is not kept in the project.

| Figure | 106 devices, tt / ss / ff | 132 devices, tt / ss / ff |
|---|---|---|
| early correct at +-1, +-2 and +-20 ps and at full dither | yes / yes / yes | yes / yes / yes |
| Dither step (ps) | 0.946 / 1.197 / 0.741 | 0.952 / 1.207 / 0.745 |
| Step spread | 0.75 to 1.12 at every corner | 0.75 to 1.12 at every corner |
| Dither half range a (ps) | 3.31 / 4.19 / 2.59 | 3.33 / 4.22 / 2.61 |
| fb pin to sampling clock (ps) | 76.1 / 105.7 / 56.2 | 79.0 / 109.3 / 58.5 |
| fb pin to the end of DN (reset) (ps) | 130.4 / 180.9 / 97.1 | 133.6 / 185.0 / 99.7 |
| Supply current (uA) | 4.07 / 4.12 / 4.58 | 5.74 / 5.67 / 6.66 |
| Bench CPU time (s) | 126 / 146 / 152, 72 ns | 396 / 590 / 455, 136 ns |

The late flop's clock gates load the sampling clock, so the sample and the reset come 2 to 4 ps later. That gives the early master a little more time to settle. The extra supply current is the window's slow 200 nm edges.

## Results

All figures come from the schematic with junction capacitance, in the circuits of xschem/. The typical corner is tt, 0.7 V, 25 C.

| Figure | tt | ss | ff | Deck |
|---|---|---|---|---|
| Integrator slope (mV/ps) | 0.749 | 0.529 | 0.978 | bench/pwc.sp |
| Integrator level at strobe, 500 ps slot (V) | 0.321 | 0.402 | 0.170 | bench/pwc.sp |
| Offset at trim 0, positive when a looks wider (ps) | -0.06 | -1.19 | -0.13 | bench/pwc.sp |
| Trim step (ps/code) | 0.81 | 0.87 | 0.76 | bench/pwc.sp |
| Trim range (ps) | -52.0 to +50.7 | -55.6 to +56.6 | -48.9 to +47.8 | bench/pwc.sp |
| dec follows a 1 ps difference, both orders | yes | no (offset, see below) | yes | bench/pwc.sp |
| Supply current of integrators, DAC and comparator (uA) | 56 | 45 | 71 | bench/pwc.sp |
| early correct at +-1, +-2 and +-20 ps and at full dither | yes | yes | yes | bench/pfd.sp |
| Dither step (ps) | 0.95 | 1.21 | 0.75 | bench/pfd.sp |
| Dither half range a (ps) | 3.33 | 4.22 | 2.61 | bench/pfd.sp |
| late window W (ps) | 215 to 220 | 295 to 300 | 155 to 160 | bench/pfd.sp and the model bench method |
| PFD supply current (uA) | 5.7 | 5.7 | 6.7 | bench/pfd.sp |

The StrongARM offset was estimated in a one-off run that is not kept in the project, with the comparator alone at tt and 16 fixed seeds that give every device a `delvtrand` drawn with a 10 mV sigma. That run had the four input units drawn separately, before they became one device, and had no junction capacitance. The sigma came out at 7.1 mV (2 mV resolution), which is 9.3 ps of width at the tt slope. Four sigma is then 37 ps against a trim range of about +-51 ps. The other offset terms (switch thresholds on 15 ps edges, reset charge injection) are well under 1 ps each. The slot counter's own pulse-width mismatch adds to this, and it has not been included.

At ss the integrators show about -1.2 ps of offset at trim 0 with no mismatch. It is drain leakage of the reset PMOS at 125 C, which charges va for one slot longer than vb, so an untrimmed 1 ps difference is not resolved there. Trim mode keeps the same slot spacing (en_a on slot 1, en_b on slot 2, strobe on slot 3), so this offset is trimmed out with the rest. Fewer reset fins would leak less, but a 4-fin switch left 3 mV of the previous frame on the capacitor after a 420 ps reset, which is a signal-dependent error the trim cannot remove.

## Design failures

- The first integrator showed a 2.4 ps offset at trim 0. Mirroring the NOR that drives the dump switch did not move it. Disconnecting the trim DAC removed it, and the cause was the DAC group nodes following va in the last part of the ramp. Output cascodes fixed it (-0.06 ps).
- The first dither load used NMOS switches with binary-sized capacitors. The capacitors only charged to vdd - Vth and the switch capacitance did not scale with fin count, so the steps ran from 0.3 to 3 ps. Seven identical transmission-gate units behind a stronger input inverter gave steps of 0.79 to 0.93 ps at tt.
- The PFD deck failed its operating point (the cleared flip-flops and the reset loop have no unique DC state). The deck now gives every node a DC path with `rshunt` and starts the bistable flops and latches from `.ic`.
- The late window was sized for the wrong lock point. We took the locked feedback edge to trail the reference by the flip delay plus the divider delay (about 125 ps at tt). But ACQUIRE leaves the feedback edge on the reference, and injection then pulls the ring by at most half a cycle to the nearest crossing, so the edge locked within about 27 ps of the reference at every corner in the loop bench. With `early` at 0 and `late` at W as the only thresholds, a slip that advances a ring locked ahead of the reference is not seen. The fix is a window that straddles the lock point, with a third threshold about half a cycle ahead of the reference and W at about half a cycle behind it. It is not built (signoff/pending, r2-2).
- A 4-fin reset switch, tried to cut the hot leakage, left 3 mV of the previous frame on the capacitor after a 420 ps reset. The switch went back to 8 fins.

## Timing the counter must give

The integrators need reset high for at least 420 ps (two cycles at 4.5 GHz), and en_a must start no sooner than 150 ps after reset falls. The StrongARM decides within about 50 ps of the strobe's rising edge, and dec then holds until the next strobe. Between the end of en_b and the strobe, va and vb only droop by leakage (about 0.15 mV/ns at tt).

## Open points

- The trim DAC units run in weak inversion (about 35 nA on l = 200n), where 10 mV of threshold mismatch is roughly 30% of a unit's current. At the sign-bit transition (code -1 to 0) the 64-unit group swaps with the other 64 units, so the step there can be off by a few codes over mismatch. The trim loop dithers between neighbouring codes and only needs the average, but the step is not guaranteed monotonic there. This has not been simulated.
- The dither half range a follows the gate delay, from 2.61 ps at ff to 4.22 ps at ss in bench/pfd.sp with junctions, about +-24% around 3.4 ps. The loop's bandwidth spread takes this on top of the spread in Kdco.
- spice/pwc.sp has been run with the slot counter once, at tt in normal mode on a free 4 GHz clock for 40 ns (a one-off run, not a project bench). Trim +20 gave dec = 0 and trim -20 gave dec = 1, as the signs require. The pwc bench itself drives the integrators and comparator from ideal pulses behind driver inverters.
