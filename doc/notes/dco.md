# DCO design notes

The DCO is a two-stage pseudo-differential ring whose only supply is the node vring. A base current, a binary band DAC and a resistor fine DAC feed vring, and the ring settles at whatever voltage lets it draw that current, so the code sets the frequency. Over the range we use, the ring's frequency is close to proportional to its current and nearly the same at every corner for the same current, so the corner spread of the tuning curve is the spread of the bias current. Every figure below comes from the schematic, with junction areas on every device, the CSCS on p1/n1 and the stage-2 loads of `common.dco_at_code` on p2/n2.

## Structure

| Leaf | Ports | Contents |
|---|---|---|
| dco_ring | vring vss p1 n1 p2 n2 | four main inverters (nfin 128, l 60n) and two latches at 3/4 of their size (nfin 96), p1 = not n2, n1 = not p2 |
| dco_band_dac | vdd vbias band[4:0] vring | base source of 185 fins, binary sources of 17 to 272 fins (l 40n), switches as wide as their sources, one input inverter a bit |
| dco_fine_dac | vdd vss drive fine[7:0] vring | follower (1600 fins) holding the legs near Vgs of the bias reference, a standing leg and eight binary resistor legs (57k to 7.3meg) switched to vss, a 1:2.56 PMOS mirror into vring |
| dco_bias | vdd vss vbias drive | Vgs-referenced current of about 24 µA (N1 in moderate inversion, 13.75k), 20-fin output diode with 0.5 pF, start-up from a sense copy |

The level above is spice/dco.sp (`dco vdd vss band[4:0] fine[7:0] p1 n1 p2 n2`, buses MSB first). The bias hands the fine DAC its follower gate (`drive`) as well as vbias. The DCO has 54 BSIM-CMG instances (ring 16, band DAC 21, fine DAC 11, bias 6), and the CSCS 8, against 87 and 8 before.

One band unit is about 19.8 µA at tt and the fine range 1.43 to 1.45 band units at every corner and temperature (DC operating points of the bias and both DACs into vring held at 0.4 V), so adjacent bands overlap by about 30%. The 4.0 GHz code draws about 0.54 mA.

### Sizes before and after the re-plan

| Leaf | Before (no junctions, CSCS 22f) | Now |
|---|---|---|
| dco_ring | l 120n, main 160 fins, latch 80 (1/2) | l 60n, main 128 fins, latch 96 (3/4) |
| dco_band_dac | base 80 fins, unit 10 fins | base 185 fins, unit 17 fins |
| dco_fine_dac | binary PMOS cells of 1 to 128 fins at 1/19 of a band fin | binary resistor legs behind one follower and one mirror |
| dco_bias | PTAT beta multiplier, 100k and 1p filter on vbias | Vgs/R reference, 0.5p straight on the diode |
| cscs | CCS 22f, switches 28/14 | CCS 16f, switches 64/32 (see the injection notes) |

## How the bias sets the spread

With a current-fed ring the tuning curve moves with the bias current only. We measured the ring alone on an ideal current (design runs, l 60n): at 450 µA it ran at 4.14 to 4.36 GHz at ss and ff, -40 and 125 C, within ±3%. The old PTAT beta multiplier, on the other hand, gives 1.7 times more current at 125 C than at -40 C, and the resistor spread adds 1.15/0.85. Over the plan's ends (top code at ss, bottom code at ff) that is a spread of about 3 to 1 at one code, which would have needed bands more than twice as wide as a fine DAC of about 0.5 MHz a step can cover.

The new reference puts Vgs of N1 across R1 through the follower N2. N1 runs at about 2 µA a fin, close to its zero-temperature-coefficient point, so the current is nearly flat over temperature, and its threshold term partly offsets the resistor spread. The bias current times res_scale stays within ±5% over every corner and temperature, so what is left is mostly the resistor's own ±15%. The top code at ss and the bottom code at ff set the DAC, and with this spread Kdco at the 4.0 GHz code lies between 0.44 and 0.85 MHz a step.

The fine DAC draws its current from resistors held at Vgs(N1) by a second follower on `drive`, so its current is Vgs(N1) over a resistor, exactly as the bias is. The fine range therefore tracks the band unit to within ±0.5% over corners and temperatures. The follower has twice the fins of the bias follower at about the same current density, which is where the tracking over temperature came out flat.

## Results

Tuning curves from `signoff sim signoff/datum_inject.toml dco --corner C --at temp=T`, schematic. The sweep runs every band at fine 0 and 255, three cycles after 1.5 ns at a 5 ps step ceiling. `fundamental_starts` counts eight starts from seeded random levels of p1, n1, p2, n2 and vring at the bottom code, the 4.0 GHz code and the top code, each judged over 5 to 10 ns against an ordinary start of the same code (1% on every period). `start_error_mhz` is the frequency at the 4.0 GHz code over 1 to 3 ns minus its value over 12 to 16 ns.

| Corner | Temperature | target_inside_mhz | band_overlap_pct | Bottom code | Top code | 4.0 GHz code | kdco_mhz_per_step | power_mw | fundamental_starts | start_error_mhz | cpu_s |
|---|---|---|---|---|---|---|---|---|---|---|---|
| ss, 0.665 V | -40 C | 32.7 | 29.5 | 2.165 GHz | 5.556 GHz | band 15, fine 148 | 0.572 | 0.359 | 8 | -0.07 | 158 |
| ss, 0.665 V | 125 C | 46.3 | 30.2 | 2.343 GHz | 5.007 GHz | band 17, fine 139 | 0.436 | 0.377 | 8 | 1.94 | 177 |
| tt, 0.7 V | -40 C | 76.0 | 30.3 | 2.517 GHz | 6.359 GHz | band 10, fine 121 | 0.712 | 0.377 | 8 | 1.27 | 212 |
| tt, 0.7 V | 125 C | 26.8 | 29.5 | 2.664 GHz | 5.624 GHz | band 11, fine 205 | 0.519 | 0.377 | 8 | 3.66 | 179 |
| ff, 0.735 V | -40 C | 41.5 | 29.4 | 2.885 GHz | 7.165 GHz | band 6, fine 153 | 0.849 | 0.396 | 8 | 1.54 | 164 |
| ff, 0.735 V | 125 C | 25.6 | 29.1 | 3.058 GHz | 6.328 GHz | band 7, fine 39 | 0.678 | 0.375 | 8 | 4.23 | 144 |

So the top code at ss is 5.007 GHz at the slower end (125 C) and the bottom code at ff is 3.058 GHz at the end that is faster there (125 C), both inside the plan's 4.95 and 3.2 GHz. Every pair of adjacent bands overlaps by 29.1 to 31.6%, with a spread of at most 2% along one curve. The DCO draws 0.36 to 0.40 mW at its 4.0 GHz code (tt at 25 C was not run), and all 48 random starts ended in the fundamental mode.

The rows of the specification are `band_targets` (target_inside_mhz ≥ 0) and `band_overlap` (≥ 20%). The plan's margins are a top code of 4.95 GHz or more at ss at the slower temperature and a bottom code of 3.2 GHz or less at ff at the faster one.

Before the re-plan, with the CSCS but no junctions, the last CI run gave a top code of 4.28 GHz (tt, 125 C), 3.61 GHz (tt, -40 C), 3.75 GHz (ss, 125 C), 3.13 GHz (ss, -40 C) and 4.13 GHz (ff, -40 C), so 4.5 GHz was out of reach almost everywhere.

The whole transistor loop (`signoff sim signoff/datum_inject.toml loop --corner tt`, schematic) calibrated this DCO at band 10, fine 142 (Kdco 0.643 MHz a step, a band worth 179.4 fine codes), and its start runs retuned it to band 10, fine 185 at 0.25 MHz below 4.0 GHz with 0.10 mV of bias kick left, against 1.4 mV before. The closed run then held 16 output cycles in every period with 1.62 ps of wander and a reference spur of -49.3 dBc, at 0.526 mW for the analog top and 0.0453 ns of simulated time a CPU-second (896 CPU-s for the closed run, 1245 for the bench). At ff (`--corner ff`) the same bench locked with 16 output cycles in every period, 1.45 ps of wander and a spur of -44.5 dBc at 0.582 mW (band 6, fine 163; 947 CPU-s for the closed run). At tt the calibration read the ring 28 MHz faster than the start runs did. We have not separated the causes, but the bias now settles to within a few MHz in 3 ns, so the likely one is the stage-2 load: `common.dco_at_code` puts 2-fin inverters where the top has the real divider and output buffer.

### DACs under mismatch

`bench/fine_dac.py` (command bench `fine_dac`) solves the DC current into vring, held at 0.57 vdd, for every code of each DAC in turn: the bias with the fine DAC for all 256 fine codes, then the bias with the band DAC for all 32 band codes. Every one of the 38 transistors of the bias and both DACs gets BSIM-CMG's DELVTRAND drawn with a 10 mV sigma, for seeds 1 to 16. The bias and fine DAC draw first, so their offsets are the same as in the earlier runs of this bench without the band DAC. The cpu_s column is for the whole bench, both DACs.

| Run | LSB | Worst step, nominal | Worst step, 16 seeds | Monotonic seeds | Range spread | cpu_s |
|---|---|---|---|---|---|---|
| `signoff sim ... fine_dac --corner tt` | 112.4 nA | 0.960 LSB | 0.932 LSB | 16 of 16 | ±29.9% | 47.4 |
| `signoff sim ... fine_dac --corner ss` | 95.0 nA | 0.912 LSB | 0.818 LSB | 16 of 16 | ±24.4% | 41.4 |
| `signoff sim ... fine_dac --corner ff` | 133.2 nA | 0.970 LSB | 0.939 LSB | 16 of 16 | ±36.0% | 43.4 |

The fine DAC is monotonic at every corner. Each code's current is set by resistor ratios, and a threshold offset only moves the follower, the mirror or a switch. The first two scale every code alike, and the switches are sized so that their on-resistance is at most 1% of their leg. The range itself moves by ±24 to ±36% from seed to seed, mostly from the mirror pair in weak inversion, and most at ff, -40 C. At tt and ss the figures equal those of the earlier from-scratch sweeps to the last digit printed.

For the band DAC the steps are given as shares of the nominal band unit (the mean step of the nominal sweep). The overlap of bands k and k + 1 is the seed's own fine range less the step between them, as a share of that fine range, so it is 1 - 1/1.43, about 30%, for an ideal DAC, and a negative overlap is a gap that no code reaches.

| Run | Band unit | Fine range | Nominal overlap | Smallest step | Largest step | Monotonic seeds | Worst overlap | Seeds with overlap > 0 |
|---|---|---|---|---|---|---|---|---|
| `signoff sim ... fine_dac --corner tt` | 19.80 µA | 1.447 units | 30.9% | -240% | 892% | 8 of 16 | -487% | 2 of 16 |
| `signoff sim ... fine_dac --corner ss` | 16.75 µA | 1.446 units | 30.8% | -164% | 689% | 10 of 16 | -353% | 4 of 16 |
| `signoff sim ... fine_dac --corner ff` | 23.49 µA | 1.446 units | 30.8% | -318% | 1109% | 5 of 16 | -631% | 2 of 16 |

The band DAC does not hold its overlap under this mismatch at any corner. Its worst steps are at the major carries (15 to 16, 7 to 8, 23 to 24), where one wide source takes over from all those below it (the 272-fin source from the other four at 15 to 16). Each binary source is one device at about 1.2 µA a fin with some 38 mV of overdrive, and its gm/Id is 18 /V at tt (operating point of the nominal band deck at band 31, run outside the bench), so 10 mV moves a source by about 18%. At the middle carry the errors of five sources add up to a sigma of about 3.3 band units, against the 0.43 units of margin that a fine range of 1.43 bands leaves. Keeping three sigma inside that margin would take a gm/Id below 1 /V, which no current source reaches, so resizing the sources cannot fix it. A band DAC whose steps are set by ratios, as in the fine DAC, would be needed. Note that the project's mismatch benches give a 272-fin source the same 10 mV as a 1-fin switch. An area-scaled draw would shrink the offsets of the wide sources, and we have not run one.

## Design failures and fixes

**The top code fell far short once the CSCS and junctions were on.** The l 120n ring had been sized to slow a bare ring, and the CSCS's 22 fF plus about 10 fF of junctions on a node cut its top to 3.1 to 4.3 GHz. At l 60n the ring reaches 5 GHz at ss with vring near 0.42 V, which leaves the DAC about 0.24 V of headroom at 0.665 V. The CSCS was scaled to the smaller node.

**The ring latched up with a latch of half size.** Started from seeded random levels, some runs settled at p1 = n1 = 0.32 V and p2 = n2 = 0.05 V and stayed there (ss, 125 C, ring on an ideal 450 µA in a design run). With p1 and n1 equal, the four main inverters form a non-inverting loop that holds, and a half-size latch is too weak to break the tie. At 3/4 every one of the same starts oscillated, and at 1/1 the ring lost 18% of its speed. The old second mode at 3.61 GHz came with the same half-size latch.

**A PTAT bias spread the curve 3:1.** See above. The Vgs reference replaced it.

**A resistor across the beta multiplier's diode had three operating points.** Our first attempt to flatten the PTAT current put a resistor across the unit diode. That made an unstable middle state at about 2 µA between the zero and the working state, so the start-up either never turned off (its current then set the bias) or turned off too early and left the bias at a tenth of its current. The Vgs reference has only the zero state, and its start-up senses a copy of the output current.

**The binary fine DAC was not monotonic under mismatch.** Each binary cell was one device in weak inversion, so 10 mV moved a whole bit by about 30% (worst steps of -3.5 to -113 LSB over five seeds). Resistor legs fix the ratios, and the transistors only scale the whole range.

**Fine range and band unit drifted apart with temperature.** With the fine follower at eight times the bias follower's fins the ratio ran from 1.43 (ss, -40 C) to 1.26 (ff, 125 C), and the overlap fell to 21.6% at ss, 125 C. At twice the fins it holds 1.43 to 1.45.

**The mismatch sweep stopped at ff.** At ff, -40 C, ngspice's direct Newton iteration from its all-zero start failed at nearly every code, and gmin stepping rescued all but a few codes of some seeds. At code 55 of seed 6 the iterates ended in NaN, reported as a singular matrix at the output PMOS N3, and source stepping and the transient operating point failed after them. The circuit has one operating point there. A supply ramp from 0 over 1 ns with the code applied settled at 26.267 µA, and a start from the bias levels reached 26.2677 µA, between codes 54 (26.183 µA) and 56 (26.352 µA). The trouble is the start. The fine DAC alone, with its follower gate on a fixed source at the bias level, converges directly at that code, while the bias alone needs gmin stepping from the all-zero start at ff. So the hard part of the solve is finding the bias, and the NaN only lands in the fine DAC's output device. The sweep now solves the nominal bias once and gives its four nodes (drive, vbias, gate_n and sense) as a `.nodeset` to every code of every seed, and the fine DAC then converges by direct iteration at every code at all three corners. Where both converged, seed 6 at ff agrees with the from-scratch sweep to within 0.0002 LSB. The band DAC runs in a deck of its own, because its input inverters also start from zero and stopped one fine code of seed 13 at tt when both DACs shared a deck. Its codes still need gmin stepping, and every one converges.

ngspice's last fallback, the transient operating point, runs for a fixed time and reports success wherever it stops. At code 55, with the other methods switched off and a run of 2 ns, it returned 231 µA instead of 26.3 µA. The bench therefore refuses any sweep in which it ran. Each code also starts from an empty plot and must print its own current, because the old sweep printed 256 currents in a run where three codes had failed. We did not check whether the wrong points of the earlier work-arounds (a DC sweep of a decoded code and a `.nodeset` on every node, each of which moved a step by 8 to 30 LSB) came from it.

**The mismatch sweep read its own solver error.** At ngspice's default reltol the operating point's error on 40 µA of standing current is about half an LSB, and two seeds showed false steps of -1.4 and 0.42 LSB. The sweep now runs with reltol 1e-6.

**The DCO's bias remembered the ring's start.** The 100 kΩ and 1 pF filter held the gate-drain kick of the DAC cells for about 100 ns, and short tuning runs read the ring about 29 MHz fast at tt. The filter resistor is gone, the diode carries 24 µA so its 1/gm is low, and 0.5 pF sits on the diode itself. At tt the error over 1 to 3 ns fell to about 3 MHz and is below 0.2 MHz after 5 ns. The price is bias noise up to about 100 MHz instead of 1.6 MHz, at about twice the old bias current.

**The three-cycle sweep misread one code.** At ff, -40 C, band 30 fine 255 read 10 MHz low when measured from 0.8 ns, which made band 30's overlap look like 23.6% instead of 29.6%. The sweep now starts measuring at 1.5 ns.

**A band DAC of resistor legs missed the tuning rows.** We built a band DAC of five binary resistor legs and a standing leg, held at Vgs of a copy of the bias reference by a regulated cascode (1 pF dominant pole), into vring through a 1:16 PMOS mirror with a level shift. It had 12 devices against 21, and under mismatch its worst overlap became -30.9% (tt), -11.6% (ss) and -51.7% (ff) with every seed monotonic and 10 to 14 of 16 seeds overlapping everywhere (`fine_dac` bench). It was not taken. The mirror still scales every step by 0.8 to 1.4 units from seed to seed, `band_overlap` at ff, -40 C fell to 14.3% (band 29 at fine 255 was still speeding up after three cycles, and read 26.2% over 16 cycles in a design run), the fine range drifted to 1.35 to 1.42 band units with temperature, and the `dco` bench at ss, 125 C stopped with "Timestep too small" at its initial time point after an operating point that ngspice had accepted unconverged. The top code at ss was 4.984 GHz and the bottom code at ff 3.100 GHz, both inside the plan's ends with little margin. A band step settled to 0.2% in 32 ns (design run), inside the band search's 64 ns wait.

## Open points

- The band DAC is not monotonic under 10 mV of threshold mismatch, and adjacent bands leave gaps of up to 3.5 (ss) to 6.3 (ff) fine ranges (`fine_dac` bench, all three corners, see above). No row checks it yet. The fine range itself moves by ±24 to ±36% from part to part, and that alone opens a gap in some seeds: at tt the fine range of seed 6 is 0.68 of nominal, which leaves -0.9% of overlap even behind an ideal band DAC. Both DACs will likely need one shared follower and one shared mirror, so that a threshold offset scales band and fine steps alike.
- At code 0 and ss, -40 C the fine DAC's follower has only about 3 mV across it (mirror node 0.3736 V against its legs at 0.3710 V), so it sits in triode there. This was read in a design run of the band DAC and has not been followed up.
- The `dco` bench judges each code over three cycles from 1.5 ns. A code that settles slowly can read low there, as band 29 at fine 255 did at ff, -40 C with the resistor band DAC described above.
- Kdco at the 4.0 GHz code spreads from 0.44 (ss, 125 C) to 0.85 MHz a step (ff, -40 C), about twice the resistor spread alone, because the ring's slope in Hz per µA is steeper in the low bands where ff puts 4.0 GHz (L1-10).
- Noise has not been simulated. The bias noise now reaches the ring up to about 100 MHz.
- The band DAC has no vss port, so its input inverters return to the global node 0.
