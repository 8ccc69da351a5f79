# PWC analog and bang-bang PFD

## Pulse-width comparator

One NMOS current source (about 32 uA at tt, mirrored x4 from a resistor reference) is steered into the a integrator while en_a is high, into the b integrator while en_b is high, and into vdd otherwise. Both integrators are 50 fF capacitors (`{50f*cap_scale}`) reset to vdd by PMOS switches while `reset` is high, so they ramp down from vdd and a wider pulse leaves a lower voltage. Because the same device supplies both slots, the source has no mismatch term, and both integrators follow the same trajectory whenever the widths match.

The source's mirror is drawn as units: two 1-fin reference devices and four 2-fin output devices. With one instance each, a seed's threshold draws moved the ramp slope by up to 20% at ss, and the offset and the trim range in ps moved with it. The reference resistor is 41k (35k before), because the trim DAC's standing current now adds more to the ramp, and the ramp must end no lower than before (0.32 V at tt, 0.40 V at ss, 0.17 V at ff after a 500 ps slot).

The dump switch is driven by two NOR gates with their PMOS stacks in opposite order and their outputs tied. A single NOR has a faster input and a slower one, so the dump would take over the current at a slightly different time after each slot. The two NORs share their pull-downs, so each input has one 2-fin pull-down device.

The comparator is a PMOS-input StrongARM, because the integrators end near 0.3 V where an NMOS pair would barely conduct. Each input is four 2-fin units drawn as separate instances, so their threshold offsets average: 10 mV / sqrt(4) a side, 7.1 mV for the pair. A NAND SR latch behind the StrongARM holds `dec` between strobes.

In `spice/pwc.sp` the comparator's positive input is vb and its negative input is va. dec is high when the positive input is higher, so dec = 1 exactly when en_a was wider than en_b (after trim).

| Leaf | Ports | Transistors |
|---|---|---|
| pwc_integrators | vdd vss en_a en_b reset itrim_a itrim_b va vb | 31 (27 before) |
| trim_dac | vdd vss trim[7:0] itrim_a itrim_b | 41 (53 before) |
| strongarm | vdd vss clk inp inn dec | 35 (29 before) |
| pwc (SPICE) | vdd vss clk align mode_trim trim[7:0] dec div16_clk | |

## Trim DAC

The trim code is 8 bits in two's complement, -128 to +127, and a higher code makes slot b look wider (dec = 1 less likely). Inside the DAC the code is used in offset binary, u = code + 128, which is the code with its sign bit inverted. Each side has its own output cascode and eight resistor legs from the cascode's source node (`sum_a`, `sum_b`) to vss, leg k being `2650k / 2^k` (times `res_scale`) behind an NMOS switch. Leg k of side b is on when bit k of u is 1, and leg k of side a when it is 0, so b carries u units of conductance and a carries 255 - u. Fixed legs without switches add 32 units to b and 33 to a, so code v gives b 160 + v units and a 160 - v units, and code 0 is balanced.

Every code step therefore moves exactly one unit of conductance from a to b. The weights are ratios of the kit's ideal resistors, and threshold offsets only enter through the switches' on-resistance and leakage, so the DAC is monotonic by construction. A cascode's threshold offset moves its side's sum node and scales that side's current, which shows up as an offset at code 0 that the trim itself removes. For example, if the cascode units of side a sit 10 mV low on average, a carries about 7% more at code 0 (12 units), which the trim cancels about 6 codes higher.

The sum nodes sit near 0.1 V at code 0. Their gate voltage `vcas` comes from a replica of one cascode unit standing on 60k and fed from vdd through 200k, so the leg voltage follows the corner as the main source's current does, and the trim step in ps stays within 0.69 to 0.73 ps over corners. The unit current is then 37 nA at tt (32 nA at ss, 46 nA at ff). Each cascode is four 1-fin units a side, because at 0.1 V a single instance's 10 mV would move its side by about 8%.

The switches sit at the sum-node end of their legs. Bits 0 to 2 use one fin, and from bit 3 on the fins double with the weight (16 for bit 7), so the on-resistance is about 2.5% of a leg at ss. More fins would cut the on-resistance error but add leakage at 125 C (about 1.4 nA a fin), which swaps sides at the sign bit just as the resistance does. The bit inputs drive the switches of one side directly, and one minimum inverter a bit gives the complement for the other side.

The fixed legs keep both cascodes conducting at the ends of the code range. Without them the side with no legs on floated its sum node up to 0.27 V, and the first and last steps came out twice the mean step. With 32 units the end steps are about 1.15 times the mean.

Inside the integrator block each trim current is switched onto its own capacitor only while its slot is on, and dumped to vdd otherwise. The trim therefore acts as a fraction of the slot width, which is the same in normal and trim modes whatever the frame timing. The DAC's standing current (about 12 uA at tt for both sides) adds to both ramps alike.

## Mismatch

The specification's mismatch is a 10 mV sigma threshold offset on every transistor instance as drawn. A multi-fin instance is one transistor and gets one 10 mV draw, and only units drawn as separate instances average. Earlier versions of these notes planned 10 mV / sqrt(nfin) for a merged device, which made the 8-fin input devices look like four units each. That was wrong under the rule, and with it the 7-bit trim reached only about 2.1 sigma at ss (L2-1). The comparator inputs, the main mirror and the DAC cascodes are now separate units, and the DAC relies on resistor ratios instead of matched devices.

The `pwc_offset` bench (bench/pwc_offset.py, measurements in scripts/pwc_offset_figures.py) runs the PWC level of spice/pwc.sp without its slot counter, the slots driven through real driver inverters and dec loaded by a logic input. Every transistor instance of pwc_integrators, trim_dac and strongarm gets its own `delvtrand` from the seed (seeds 1 to 16), in the order of that list. For each seed it runs three things with the same draws.

| Run | What it gives |
|---|---|
| Three 4 ns frames of the level (equal widths at code 0, a 10 ps wider and b 10 ps narrower, equal widths at code +127) | vb - va at equal widths, the slope, and the trim at code +127 |
| A bisection of the StrongARM alone, one strobe a trial, at the seed's common mode | the comparator's threshold in inp - inn, to 0.1 mV |
| One operating point for each of the 256 codes of the trim DAC alone, outputs held where the integrator's switches hold them | the shape of the trim curve and every step |

The offset is (vb - va at equal widths - threshold) / slope, positive when a looks wider. The trim curve is the DAC's b - a current, scaled so that code +127 gives what its frame gave. The nominal run adds frames at codes -128 and -1, which agree with the scaled sweep within 0.3 ps at -128 at every corner in the runs at revision c165541 (section "Figures"). As a check on the whole method, the level's own decision at equal widths follows the sign of the computed offset in every seed whose offset is over 2 ps.

Two things about the frames are worth knowing. The reset leaves about 0.9% of a frame's vb - va in the next frame, so the frame before the calibration frame keeps its difference small (10 ps, not 100 ps). And the level runs with a 5 ps step ceiling. Its integrators then agree with bench/pwc.sp (1 ps) within 0.02 ps of offset at every corner, but its comparator's decision moves by a few tenths of a mV, so the comparator search runs with 1 ps.

## Bang-bang PFD

Both inputs pass through the same two inverters. On the reference side the first inverter drives a 3-bit load DAC. Bit k is one transmission gate of 2^k fins in front of 2^k unit loads. A unit is one wire load (0.15 fF) on the net behind the gate, together with the gate's own junction on that side, because a single wire load on the bit-2 net would make that bit about half as heavy as four units. The fb side carries one 7-fin transmission gate that is always off, with seven units behind it, so the two paths match at code 0. The switches are full transmission gates. NMOS-only switches left the capacitor at vdd - Vth, and that made the steps uneven by a factor of ten.

UP and DN come from static flip-flops with D tied high and an active-low clear. Each has an arm latch of two NAND gates, which is set while its clock is low and cleared by `clear_n`, and one complex gate that sets the output on the rising clock edge while armed and then holds it. `clear_n` acts on that gate directly, so UP and DN fall two gate delays after it whatever the clocks are doing, and a clock that is still high cannot set the output again. A NAND mutual-exclusion latch on UP and DN decides which edge came first. Its output is sampled by a transmission-gate master-slave flip-flop clocked by DN delayed through six inverters, so `early` changes only just after the fb edge and holds for the whole period. early = 1 when ref leads fb.

`late` and `ahead` tell the logic on which side of a slip window around the reference the fb edge fell. `late` = 1 when the fb edge trails the ref edge by more than Wl, and `ahead` = 1 when it leads the ref edge by more than Wa. Both windows are about half an output cycle (110 ps at tt). A second path taps the ref pin through its own minimum inverter (`late_a`), so the dither load does not reach it. For `late` the tap is delayed in a 200 nm inverter whose load is the 3-fin, 190 nm gate of the next inverter, and a last inverter squares the edge (`ref_late`). A copy of the early flop samples `ref_late` on the same sampling clock as `early`. For `ahead` a second copy of the flop samples `late_a` itself, which is high until the reference arrives, on the sampling clock delayed through a 200 nm and a 175 nm inverter. All three bits therefore belong to the same fb edge. `ahead` is the last to change, since its clock comes 167 ps after the fb edge at tt and 231 ps at ss, and the logic takes the bits on the next fb edge, 3.1 to 4 ns later. The fb pin carries a matching minimum inverter with nothing behind it, so both pins see the same load. Every delay in both windows is a gate delay, so Wl and Wa move together from corner to corner. The section "Slip window" below gives the figures.

The clear starts from the NAND of UP and the sampling clock and passes two inverters. It therefore always follows the sample, and it lasts until UP has fallen. The first inverter of the sampling delay has its N doubled, so DN carries the same gate load as UP, which drives that NAND.

| Leaf | Ports |
|---|---|
| pfd_bb | vdd vss ref fb dither[2:0] early late ahead |

The PFD latches have no unique DC solution. bench/pfd.sp gives every node a DC path with `rshunt`, as the other block decks do, and starts the UP and DN flops and the early, late and ahead latches in the state they hold with both inputs low (`.ic`: UP and DN low, the three bits low). Without that `.ic` the operating point failed at ss and -40 C.

The detector used to have 178 devices, with seven separate dither units, six-NAND flip-flops and an eight-inverter reset delay. The table compares both, from the schematics, with bench/pfd.sp run once at each corner as noted in revision 10f1ef7, before the junction areas and the `late` and `ahead` bits. The step spread is the smallest and the largest of the seven steps divided by their mean.

| Figure | 178 devices, tt / ss / ff | 106 devices, tt / ss / ff |
|---|---|---|
| early correct at +-1, +-2 and +-20 ps and at full dither | yes / yes / yes | yes / yes / yes |
| Dither step (ps) | 0.868 / 1.111 / 0.671 | 0.874 / 1.114 / 0.679 |
| Step spread | 0.91 to 1.07 / 0.91 to 1.07 / 0.89 to 1.07 | 0.94 to 1.03 / 0.94 to 1.03 / 0.92 to 1.03 |
| Dither half range a (ps) | 3.04 / 3.89 / 2.35 | 3.06 / 3.90 / 2.38 |
| Supply current (uA) | 4.07 / 4.15 / 4.67 | 3.03 / 3.13 / 3.46 |
| Bench CPU time (s) | 335 / 309 / 259 | 172 / 186 / 188 |

With equal edges and code 0, early now reads 1 at ff where it read 0 before. The decision point at ff therefore lies between -1 and 0 ps instead of between 0 and +1 ps. The bench does not check that case.

Two things went wrong on the way to 106 devices (development runs before 7b0217d, not kept).

- With the sampling clock four inverters after DN, as before, early came out 0 at +1 and +2 ps at tt. ref_first reached the master latch only as the sampling edge arrived, and the keeper pulled the master back. Two more delay inverters fixed it.
- With 0.03 fF units the step came out 0.891 ps at tt, 2.7% above the old figure, although the bit-0 cell was unchanged. We did not isolate the cause. A 0.024 fF unit brings the step back to within 1.2% of the old figure at every corner.

### With junction capacitance

Once the device symbols carried drain and source junctions, bench/pfd.sp at tt read early = 0 at +1, +2 and +10 ps (the last with the dither at full scale) and was right only at +20 ps. The arbiter still decided within about 8 ps, but `ref_first` now charged the master latch more slowly, and at +2 ps the master output had only reached mid-supply when the sampling clock closed the latch, so the keeper pulled it back. The three middle inverters of the sampling delay now have 40 nm channels, which delays the sample by about 11 ps and leaves the master 13 ps to settle at +2 ps (tt). The same deck started with `uic` instead of `rshunt` gave the same early pattern, step and a, so the start scheme played no part.

The junctions also made the dither 17% stronger at every corner (a = 3.56 ps at tt), because each bit's transmission gate adds the junction of its capacitor side. At ss the full dither then delayed the reference by 9.1 ps, and the bench's case of fb 10 ps late at code 7 left the reference only 0.9 ps ahead, so early read 0 there. The 0.024 fF unit capacitors were only a trim on top of the wire load of each unit (0.15 fF), and the junctions now add more than that trim did, so the capacitors were removed on both inputs. That brings a back to within 8% of the figure without junctions. Note that the part of a junction set by its fixed perimeter does not scale with the bit's fins, so the units of bit 0 are heavier than those of bit 2, and the steps now spread from 0.75 to 1.12 of their mean.

The table gives the figures from the schematic, bench/pfd.sp run once at each corner, at 10f1ef7 (no junctions) and cc4b925, with the last column run again at ad3bbfb with the deck's `.ic` start. With the 20 nm sampling delay and junctions the tt run gave the same step, a and spread as the 40 nm column, with early wrong at +1, +2 and +10 ps.

| Figure | No junctions, tt / ss / ff | Junctions, unit capacitors, tt / ss / ff | Junctions, no unit capacitors, tt / ss / ff |
|---|---|---|---|
| early correct at +-1, +-2 and +-20 ps and at full dither | yes / yes / yes | yes / no (full dither) / yes | yes / yes / yes |
| Dither step (ps) | 0.874 / 1.114 / 0.679 | 1.016 / 1.300 / 0.787 | 0.946 / 1.197 / 0.741 |
| Step spread | 0.94 to 1.03 / 0.94 to 1.03 / 0.92 to 1.03 | 0.79 to 1.11 / 0.79 to 1.12 / 0.78 to 1.11 | 0.75 to 1.12 / 0.75 to 1.12 / 0.75 to 1.12 |
| Dither half range a (ps) | 3.06 / 3.90 / 2.38 | 3.56 / 4.55 / 2.75 | 3.31 / 4.19 / 2.59 |
| Supply current (uA) | 3.03 / 3.13 / 3.46 | 4.07 / 4.12 / 4.58 | 4.07 / 4.12 / 4.58 |
| Bench CPU time (s) | 172 / 186 / 188 | 178 / 212 / 194 | 126 / 146 / 152 |

The last column was the circuit in xschem/pfd_bb.sch, before `late` was added, with the deck's `.ic` start. Started from `rshunt` alone, the same circuit gave the same figures in 181 to 188 s of CPU, and its operating point failed at ss and -40 C. The architecture plans a at about 3 ps, and a now runs from 2.59 ps (ff) to 4.19 ps (ss), 8 to 9% above the figures without junctions. The model takes a from this deck at each corner. With equal edges at code 0, early now reads 0 at every corner, so the decision point lies between 0 and +1 ps at ff as well.

### Slip window

In the closed runs of the `loop` bench (CI run of revision c1ff97b, schematic) `fb_clk` locked 9 to 11 ps ahead of `ref_in` at tt, 25 to 27 ps behind it at ss and 24 to 25 ps ahead at ff. The side depends on the corner, because ACQUIRE leaves the fb edge on the reference and injection then pulls the ring to the nearest crossing. A slip moves the edge by one output cycle, 222 ps at 4.5 GHz and 286 ps at 3.5 GHz, either way. Both windows must therefore be wider than 40 ps, so that the lock point reads neither bit, and narrower than 182 ps (one 4.5 GHz cycle less 40 ps), so that a slip from a lag of up to 26 ps either side lands outside the window on the side it went. For example, at ss a ring locked 26 ps behind that gains one cycle at 4.5 GHz puts the fb edge 196 ps ahead, which `ahead` must flag. This must hold at every corner and every N (14, 16 and 18), and N = 18 (4.5 GHz) is the tightest case.

Wl is the delay from the ref pin to `ref_late` less the delay from the fb pin to the sampling clock, plus the time the master needs to settle. Wa is the delay from the fb pin to the ahead flop's clock less the delay from the ref pin to `late_a`, less that settling time. Wl is set by N111 and N112, and Wa by the two delay inverters. Single `window_edges` runs at tt gave Wl = 220 ps with 7 fins at 200 nm, 120 ps with 3 fins at 200 nm and 110 ps with 3 fins at 190 nm. Wa came out at 70 ps with both delay inverters at 40 nm, 90 ps at 200 and 20 nm, 120 ps at 200 and 200 nm and 110 ps at 200 and 175 nm. The second inverter counts as well as the first, because the master's PMOS still passes a falling `late_a` until the clock has risen.

bench/pfd.sp sweeps the fb lag from +40 to +300 ps and from -40 to -300 ps in 20 ps steps, one reference period each with the dither at code 7, and reads `late` and `ahead` after each. `window_ok` is 1 when both bits read 0 within 20 ps of the reference, each bit reads 0 at 40 ps and 1 from 180 ps on its own side and flips once there, and the other bit stays 0 at the far end of each sweep. `window_edges` (bench/corner.py) splits the same steps into 10 ps at 500 MHz with the dither at code 0 and a 5 ps step ceiling. Both agree within their steps.

The table puts the detector before and after the ahead window side by side. All figures are from the schematic. The first column is bench/pfd.sp at revision f8fb689, run once at each corner. The second is the same deck with the ahead window added to f8fb689, where the deck also carries the ahead sweep and runs 184 ns instead of 136 ns. The 10 ps rows come from the old `late_window` and the new `window_edges` (bench/corner.py), run alone at each corner at the same two revisions.

| Figure | 132 devices, tt / ss / ff | 152 devices, tt / ss / ff |
|---|---|---|
| early correct at +-1, +-2 and +-20 ps and at full dither | yes / yes / yes | yes / yes / yes |
| Lag where early flips (ps) | 0 to +1 at every corner | 0 to +1 at every corner |
| late and ahead checks (`late_ok`, then `window_ok`) | yes / yes / yes | yes / yes / yes |
| Wl, 20 ps sweep (ps) | 200 to 220 / 280 to 300 / 140 to 160 | 100 to 120 / 140 to 160 / 80 to 100 |
| Wa, 20 ps sweep (ps) | none | 100 to 120 / 140 to 160 / 80 to 100 |
| Wl, 10 ps (ps) | 220 / 297.5 / 160 | 110 / 160 / 80 |
| Wa, 10 ps (ps) | none | 110 / 152.5 / 80 |
| ref pin to `ref_late` (ps) | 275.9 / 379.2 / 204.1 | 169.2 / 233.6 / 124.2 |
| ref pin to `late_a` falling (ps) | not measured | 12.3 / 15.6 / 10.4 |
| fb pin to sampling clock (ps) | 79.0 / 109.3 / 58.5 | 81.5 / 112.3 / 60.9 |
| fb pin to the ahead flop's clock (ps) | none | 167.0 / 230.7 / 124.9 |
| fb pin to the end of DN (reset) (ps) | 133.6 / 185.0 / 99.7 | 136.9 / 188.9 / 102.6 |
| Move of `ref_late` from dither code 0 to 7 (ps) | -0.15 / -0.20 / -0.11 | -0.12 / -0.18 / -0.08 |
| Dither step (ps) | 0.952 / 1.207 / 0.746 | 0.950 / 1.204 / 0.745 |
| Dither half range a (ps) | 3.33 / 4.22 / 2.61 | 3.33 / 4.21 / 2.61 |
| Supply current (uA) | 5.74 / 5.67 / 6.66 | 5.88 / 5.78 / 6.77 |
| Bench CPU time (s) | 343 / 263 / 261 | 489 / 470 / 469 |

Both windows scale by about 1.4 at ss and 0.73 at ff against tt. Their narrowest point is 80 ps at ff, where the lock point sits 25 ps ahead, and their widest is Wl = 160 ps at ss, 22 ps inside the 182 ps limit. `window_edges` at the other end of each corner's temperature range gave Wa and Wl of 97.5 and 90 ps at tt and -40 C, 130 and 140 ps at tt and 125 C, 120 and 110 ps at ss and -40 C, and 110 and 120 ps at ff and 125 C, so ss at 125 C stays the widest case. `window_edges` takes 26 to 30 s of CPU at each corner, against 33 to 35 s for the old `late_window` on the same machine.

Under the specification's mismatch (a 10 mV sigma `delvtrand` on every instance, drawn as bench/mismatch.py draws it), eight seeds of `window_edges` gave Wa from 147.5 to 160 ps and Wl from 140 to 180 ps at ss, and Wa from 80 to 90 ps and Wl from 70 to 90 ps at ff. This was a one-off run, not a project bench, and tt was not run. Wl spreads most at ss, because the weak inverter's slow edge turns the next gate's threshold offset into time. Its widest seed reads 175 to 185 ps, at the 182 ps limit. At ss, though, the lock point trails the reference, so a retarding slip lands near 248 ps, and the limit that matters there is the one on Wa.

The ahead flop's first delay inverter loads the sampling clock, so the sample and the reset come about 3 ps later. `early` stays right in every case of the deck, and the dither step moves by 0.3% at most.

The ahead window costs 20 devices: 4 in the clock delay and 16 in the flop. Its data is the late tap's first inverter, so neither pin carries a new load. `late` had cost 26 (8 in the delay, 2 for the matching inverter on the fb pin and 16 in the flop). The detector now has 152 BSIM-CMG instances and the whole top 761 with the clock mux's new discharge device (doc/notes/output.md), against a plan of about 700. We kept the UP and DN flops with their arm latches and the clear (44 devices), because they give `early` its tri-state behaviour. With the ring slow, two reference edges can fall between feedback edges and `early` stays 1, which model/pfd_model.sv describes. An arbiter fed straight from `ref_clk` and `fb_clk` would save those 44 devices, but it would only compare edges within half a reference period. We have not simulated it. A dither load of three MOS capacitors, which would save 10 devices, has not been tried either.

## Results

All figures come from the schematic with junction capacitance, in the circuits of xschem/. The typical corner is tt, 0.7 V, 25 C. The PWC rows come from the runs at revision c165541 in the section below, and the CI runs of ee3df5a and e74bffc gave the same offset sigma and trim reach at tt and ss (README). The PFD rows come from the 152-device detector at f8fb689 with this change (section "Slip window").

| Figure | tt | ss | ff | Run |
|---|---|---|---|---|
| Integrator slope (mV/ps) | 0.742 | 0.530 | 0.992 | bench/pwc.sp |
| Integrator level at strobe, 500 ps slot (V) | 0.324 | 0.401 | 0.179 | bench/pwc.sp |
| Offset at trim 0, positive when a looks wider (ps) | -0.06 | -1.22 | -0.12 | bench/pwc.sp |
| Mean trim step (ps/code) | 0.71 | 0.69 | 0.73 | bench/pwc.sp |
| Trim range (ps) | -91.3 to +90.4 | -89.0 to +88.0 | -93.1 to +92.1 | bench/pwc.sp |
| dec follows a 1 ps difference, both orders | yes | no (offset, see below) | yes | bench/pwc.sp |
| Supply current of integrators, DAC and comparator (uA) | 58 | 48 | 74 | bench/pwc.sp |
| Offset sigma over 16 mismatch seeds (ps) | 6.14 | 8.18 | 6.71 | pwc_offset |
| Trim reach, shortest side of any seed (sigma) | 13.1 | 9.26 | 12.1 | pwc_offset |
| early correct at +-1, +-2 and +-20 ps and at full dither | yes | yes | yes | bench/pfd.sp |
| Dither step (ps) | 0.95 | 1.20 | 0.75 | bench/pfd.sp |
| Dither half range a (ps) | 3.33 | 4.21 | 2.61 | bench/pfd.sp |
| Late window Wl (ps) | 110 | 160 | 80 | `window_edges`, 10 ps |
| Ahead window Wa (ps) | 110 | 152.5 | 80 | `window_edges`, 10 ps |
| PFD supply current (uA) | 5.9 | 5.8 | 6.8 | bench/pfd.sp |

### Figures

Both tables come from the schematic with junction capacitance, in the circuits of xschem/. The first is bench/pwc.sp (`python3 bench/run.py bench/pwc.sp --corner X`), run once at each corner at revision c165541, beside the 7-bit design it replaces (its runs at 8499f05). Its trim range is taken against code 0, and code -128 follows a frame at code 0.

| Figure, bench/pwc.sp | tt | ss | ff | 7-bit design, tt / ss / ff |
|---|---|---|---|---|
| Integrator slope (mV/ps) | 0.742 | 0.530 | 0.992 | 0.749 / 0.529 / 0.978 |
| Integrator level at strobe, 500 ps slot (V) | 0.324 | 0.401 | 0.179 | 0.321 / 0.402 / 0.170 |
| Offset at trim 0, positive when a looks wider (ps) | -0.06 | -1.22 | -0.12 | -0.06 / -1.19 / -0.13 |
| Trim step, codes -16 to +16 (ps/code) | 0.672 | 0.627 | 0.695 | 0.81 / 0.87 / 0.76 |
| Mean trim step, codes -128 to +127 (ps/code) | 0.712 | 0.694 | 0.726 | |
| Step from code -1 to 0 (ps) | 0.654 | 0.662 | 0.860 | |
| Trim range (ps) | -91.3 to +90.4 | -89.0 to +88.0 | -93.1 to +92.1 | -52.0 to +50.7 / -55.6 to +56.6 / -48.9 to +47.8 |
| dec follows a 1 ps difference, both orders | yes | no (offset, see below) | yes | yes / no / yes |
| dec follows the trim sign | yes | yes | yes | yes / yes / yes |
| Supply current of integrators, DAC and comparator (uA) | 58.0 | 47.7 | 73.8 | 56 / 45 / 71 |
| CPU time of the bench (s) | 108 | 109 | 109 | |

The second is the `pwc_offset` bench, `signoff sim signoff/datum_inject.toml pwc_offset --corner X` at each corner at revision c165541. The CI runs of ee3df5a and e74bffc gave the same offset sigma and trim reach at tt and ss. The specification's row `trim_reach` asks for at least 4 at tt and ss.

| Figure, pwc_offset | tt | ss | ff |
|---|---|---|---|
| Offset sigma over 16 seeds, `offset_sigma_ps` | 6.14 | 8.18 | 6.71 |
| Mean offset, `offset_mean_ps` | +1.45 | +1.14 | +0.83 |
| Largest offset, `offset_worst_ps` | +12.39 | -13.94 | -13.10 |
| Sigma of the integrators' part and the comparator's part (ps) | 3.7 and 7.5 | 4.2 and 10.1 | 3.3 and 7.7 |
| Sigma of the comparator's threshold (mV) | 5.4 | 5.4 | 7.2 |
| Slope over the seeds (mV/ps) | 0.627 to 0.854 | 0.471 to 0.624 | 0.741 to 1.002 |
| Nominal trim step, `trim_step_ps` | 0.712 | 0.689 | 0.719 |
| Largest step of any seed, `trim_step_largest_ps` | 0.969 | 0.903 | 0.982 |
| Smallest step of any seed over the nominal step, `trim_worst_step_codes` | 0.78 | 0.47 | 0.80 |
| Shortest one-sided trim range of any seed (ps) | 80.4 | 75.7 | 81.5 |
| `trim_reach_sigma` | 13.1 | 9.26 | 12.1 |
| Nominal sign-bit step, frames and sweep (ps) | 0.656 and 0.626 | 0.662 and 0.638 | 0.867 and 0.644 |
| `cpu_s`, with the machine shared | 212 | 261 | 255 |

Every seed is monotonic at every corner. The smallest step, 0.47 of the nominal at ss, is seed 9 at the sign bit, where one bit-7 switch has a draw of 2.4 sigma. The largest steps are the end steps (code -128 to -127 or 126 to 127) of seeds with a slow ramp. At ss the bench's CPU splits into 115 s of frames, 79 s of comparator searches and 67 s of DAC sweeps, three runs at a time, on a machine shared with other runs.

These 16 seeds drew a mild comparator. Its threshold sigma came out at 5.4 to 7.2 mV, while the input units alone should give 7.1 mV and the latch adds about 2.6 mV (a one-off run at c165541, not kept in the project, that drew the latch devices alone at tt). A comparator of 7.5 mV would give about 10 ps at tt and 14 ps at ss, and the shortest range would still cover more than 5 sigma at ss. With 16 seeds, a sigma is itself only known to about 18%.

At ss the integrators show about -1.2 ps of offset at trim 0 with no mismatch. It is drain leakage of the reset PMOS at 125 C, which charges va for one slot longer than vb, so an untrimmed 1 ps difference is not resolved there. Trim mode keeps the same slot spacing (en_a on slot 1, en_b on slot 2, strobe on slot 3), so this offset is trimmed out with the rest. Fewer reset fins would leak less, but a 4-fin switch left 3 mV of the previous frame on the capacitor after a 420 ps reset, which is a signal-dependent error the trim cannot remove.

## Design failures

The figures here come from runs of the circuit before each fix, made between revisions 43a0ba9 and c165541 and not kept.

- The first integrator showed a 2.4 ps offset at trim 0. Mirroring the NOR that drives the dump switch did not move it. Disconnecting the trim DAC removed it, and the cause was the DAC group nodes following va in the last part of the ramp. Output cascodes fixed it (-0.06 ps).
- The first dither load used NMOS switches with binary-sized capacitors. The capacitors only charged to vdd - Vth and the switch capacitance did not scale with fin count, so the steps ran from 0.3 to 3 ps. Seven identical transmission-gate units behind a stronger input inverter gave steps of 0.79 to 0.93 ps at tt.
- The PFD deck failed its operating point (the cleared flip-flops and the reset loop have no unique DC state). The deck now gives every node a DC path with `rshunt` and starts the bistable flops and latches from `.ic`.
- The late window was sized for the wrong lock point. We took the locked feedback edge to trail the reference by the flip delay plus the divider delay (about 125 ps at tt). But ACQUIRE leaves the feedback edge on the reference, and injection then pulls the ring by at most half a cycle to the nearest crossing, so the edge locked within about 27 ps of the reference at every corner in the loop bench. With `early` at 0 and `late` at W as the only thresholds, a slip that advances a ring locked ahead of the reference is not seen. The window now straddles the lock point, with `ahead` about half a cycle ahead of the reference and `late` brought to about half a cycle behind it (section "Slip window").
- A 4-fin reset switch, tried to cut the hot leakage, left 3 mV of the previous frame on the capacitor after a 420 ps reset. The switch went back to 8 fins.
- The 7-bit trim fell short under the specification's mismatch (L2-1). Each StrongARM input was one 8-fin instance, so the pair's offset was about 14 mV, and the trim reached only about 2.1 sigma at ss. In the trim DAC each binary group was one instance in weak inversion, 25 to 30% off at 10 mV, so the 64-unit sign group could make the step at the sign bit wrong by many codes. Input units, the 8-bit resistor-ratio DAC and mirror units fixed it (9.3 sigma at ss, every seed monotonic).
- Our first resistor DAC had its switches at the vss end of the legs. At ff the cascodes leave saturation in the last few tens of ps of the ramp and the sum node dips by about 11 mV. The node of an off leg follows through its resistor and gives its charge to that side, and the bit-7 leg is off on opposite sides at codes -1 and 0, so the sign-bit step came out 0.36 ps against a mean step of 0.72 ps. A code change also settled slowly, because an off-going bit-0 leg recharges through 2 megohm for about a nanosecond. With the switches at the sum-node end a code change settles at once, and the same dip makes the sign-bit step larger instead (0.86 against 0.73 ps at ff), which cannot break monotonicity.
- The DAC's standing current, about twice the old one at code 0, deepened the ramp, and the integrators ended at 0.137 V at ff. The reference resistor of the main source went from 35k to 41k, which brings the end back to 0.18 V.
- With no fixed legs, the side with no legs on floated its sum node up to 0.27 V at the ends of the code range, and the end steps were twice the mean step. 32 fixed units a side bring them to about 1.15 times the mean.
- With the main mirror as one 2-fin and one 8-fin instance, the slope spread from 0.45 to 0.66 mV/ps over the seeds at ss. Units (two 1-fin reference devices, four 2-fin output devices) bring it to 0.47 to 0.62 mV/ps.
- The DAC sweep first ran with `rshunt`, as the other decks do. From a zero start the Newton iterations cycled on the bit inverters' outputs at the rails, every code ended in gmin stepping, and a sweep took about 10 s a seed. Without `rshunt` (every DAC node has a DC path) and with `noopiter` it takes about 3.5 s and gives the same currents within 0.01 nA.
- The comparator search first ran with a 5 ps step ceiling. At ff one trial stopped with a time step too small, and the threshold sat 0.4 mV away from the 1 ps result. The search now runs with 1 ps.

## Timing the counter must give

The integrators need reset high for at least 420 ps (two cycles at 4.5 GHz), and en_a must start no sooner than 150 ps after reset falls. The StrongARM decides within about 50 ps of the strobe's rising edge, and dec then holds until the next strobe. Between the end of en_b and the strobe, va and vb only droop by leakage (about 0.15 mV/ns at tt, at 43a0ba9 before the junction areas). The reset leaves about 0.9% of a frame's vb - va in the next frame.

A trim code change made 0.8 ns before a slot leaves no trace: in one-off runs of the level at c165541, not kept in the project, two frames in a row at the same code agreed within 0.01 ps after a change. The code may therefore change anywhere outside the slots.

## Open points

- The per-seed steps of the `pwc_offset` bench come from the DAC's DC currents. In the frames the sign-bit step is larger at ff (0.87 ps against 0.64 ps from the sweep in the nominal run), from the sum nodes' dip at the end of the ramp, so the dynamic part of each seed's steps is not checked at ff. At tt and ss frames and sweep agree within 0.03 ps.
- The logic bench's trim cases take the measured offset sigma (6.14 ps at tt, 8.18 ps at ss). The expected sigma, with a comparator of 7.5 mV, is about 11 ps at tt and 15 ps at ss.
- The slot counter's own pulse-width mismatch is not in the `pwc_offset` bench, whose slots come from ideal sources through drivers without mismatch.
- The dither half range a follows the gate delay, from 2.61 ps at ff to 4.22 ps at ss in bench/pfd.sp with junctions (the 132-device detector at f8fb689), about +-24% around 3.4 ps. The loop's bandwidth spread takes this on top of the spread in Kdco.
- spice/pwc.sp has been run with the slot counter once, at tt in normal mode on a free 4 GHz clock for 40 ns, with the 7-bit trim and the counter of revision 43a0ba9 (a one-off run, not a project bench). Trim +20 gave dec = 0 and trim -20 gave dec = 1, as the signs require. It has not been run with the counter since the trim became 8 bits. The pwc bench itself drives the integrators and comparator from ideal pulses behind driver inverters.
