# DCO design notes

The DCO is a two-stage pseudo-differential ring whose only supply is the node vring. A base current, a binary band DAC and a resistor fine DAC feed vring, and the ring settles at whatever voltage lets it draw that current, so the code sets the frequency. Over the range we use, the ring's frequency is close to proportional to its current and nearly the same at every corner for the same current, so the corner spread of the tuning curve is the spread of the bias current. Every figure below comes from the schematic, with junction areas on every device, the CSCS on p1/n1 and the stage-2 loads of `common.dco_at_code` on p2/n2.

## Structure

| Leaf | Ports | Contents |
|---|---|---|
| dco_ring | vring vss p1 n1 p2 n2 | four main inverters (nfin 128, l 60n) and two latches at 3/4 of their size (nfin 96), p1 = not n2, n1 = not p2 |
| dco_bias | vdd vss vbias drive | Vgs-referenced current of about 24 µA (N1, 13.75k), follower, mirror and diode, each drawn as four unit instances, 0.5 pF on the diode, start-up from a sense copy |
| dco_fine_dac | vdd vss drive fine[7:0] legs vring | the shared path: a follower of four 400-fin units holding `legs` near Vgs of the bias reference, a PMOS mirror of eight 100-fin input units and eight 400-fin output units (1:4) with 3.2k and 800 Ω source resistors; and the fine legs, eight binary resistors (10.02meg to 78.3k) switched to vss |
| dco_band_dac | vss band[4:0] legs | a base leg (5.735k, 9.8 band units) and five binary legs (56.2k to 3.51k) on `legs`, NMOS switches of two fins a unit |

The level above is spice/dco.sp (`dco vdd vss band[4:0] fine[7:0] p1 n1 p2 n2`, buses MSB first). Every leg of both DACs hangs on the one node `legs`, so the current into the mirror is Vgs(N1) over the parallel resistance of the legs that are switched in, and the mirror hands four times that to vring. A band unit is about 20.2 µA into vring at tt and the fine range 1.47 units at every corner, so adjacent bands overlap by about 32%. The band bits drive their switches directly, so the band DAC has no inverters and its switches return to its own vss. The DCO has 67 BSIM-CMG instances (ring 16, bias 18, fine DAC with the shared path 28, band DAC 5), against 54 before, and the CSCS 8.

### Why one path

With 10 mV of threshold offset on every instance, the earlier band DAC of binary PMOS sources left gaps that no code reached (worst overlap -487% of the fine range at tt, 14 of 16 seeds with a gap; the table under "DACs under mismatch" in the history below). Each source was one instance at a gm/Id of about 18 /V, so 10 mV moved it by 18%. Here the band and fine steps are both ratios of the kit's ideal resistors, and the transistors in them are switches whose on-resistance is about 5% of a band leg and 1% of a fine leg, so an offset on a switch moves its leg by about 0.1%. An offset in the follower, the mirror or the bias scales every leg alike, band and fine together, so it moves the range and not the overlap.

What is left to mismatch is the range itself. A single follower and a single 1:4 mirror put the seeds' top-code current at 15 to 33% sigma (design runs for revision c165541 at tt, ss and ff, not kept), because the mirror sits in weak inversion. At 0.665 V the stack of `legs` (0.30 to 0.37 V), the follower and the mirror's Vgs leaves no room for strong inversion. Source degeneration and units that average bring it down: 80 mV across each input unit's 3.2k at the top code, and the bias, follower and mirror drawn as 4, 4 and 8 + 8 unit instances, each with its own 10 mV. A design run of that revision over 16 seeds put the sigma of the top-code current at 3.5% and of the bottom code at 6 to 7% (the bottom code runs with less degeneration). The `fine_dac` bench below gives the spread over the same seeds at every corner.

The stack also limits the top code at ss, -40 C, where the mirror's Vgs is largest: there the follower has only a few mV across it at band 31 and the top code's current is 4% short of the earlier DAC's. The top code that matters is at 125 C, and there the new DAC gives 5.067 GHz against 5.007 before.

## How the bias sets the spread

With a current-fed ring the tuning curve moves with the bias current only. We measured the ring alone on an ideal current (design runs for the re-plan of 0a2336c, l 60n, the present ring): at 450 µA it ran at 4.14 to 4.36 GHz at ss and ff, -40 and 125 C, within ±3%. The old PTAT beta multiplier, on the other hand, gives 1.7 times more current at 125 C than at -40 C, and the resistor spread adds 1.15/0.85. Over the plan's ends (top code at ss, bottom code at ff) that is a spread of about 3 to 1 at one code, which would have needed bands more than twice as wide as a fine DAC of about 0.5 MHz a step can cover.

The new reference puts Vgs of N1 across R1 through the follower N2. N1 runs at about 2 µA a fin, close to its zero-temperature-coefficient point, so the current is nearly flat over temperature, and its threshold term partly offsets the resistor spread. The bias current times res_scale stays within ±5% over every corner and temperature, so what is left is mostly the resistor's own ±15%. The top code at ss and the bottom code at ff set the DAC, and with this spread Kdco at the 4.0 GHz code lay between 0.44 and 0.85 MHz a step in the re-plan's tuning runs (d0fefec). The present DACs give 0.46 to 0.95 MHz a step (table below).

Both DACs draw their current from resistors held at Vgs(N1) by a second follower on `drive`, so the DCO's current is Vgs(N1) over a resistance, exactly as the bias is. The DAC follower (1600 fins in all) carries the bias follower's current density (200 fins at 24 µA) at the top code, so `legs` sits at Vgs(N1) there and a little above it at lower codes, where it carries less. With a denser follower `legs` fell with temperature and the top code at ss, 125 C lost 6% of its current (design runs for c165541).

## Results

Tuning curves from `signoff sim signoff/datum_inject.toml dco --corner C` at revision c165541, which runs both temperatures, schematic. The sweep runs every band at fine 0 and 255, three cycles after 1.5 ns at a 2.5 ps step ceiling. `fundamental_starts` counts eight starts from seeded random levels of p1, n1, p2, n2 and vring at the bottom code, the 4.0 GHz code and the top code, each judged over 5 to 10 ns against an ordinary start of the same code (1% on every period). `start_error_mhz` is the frequency at the 4.0 GHz code over 1 to 3 ns minus its value over 12 to 16 ns. Stage 2 carries exact copies of the first two stages behind the inputs of the divider, the frame counter and the output buffer (`common.input_stages`, taken from their leaves), as in the top.

| Corner | Temperature | target_inside_mhz | band_overlap_pct | Bottom code | Top code | 4.0 GHz code | kdco_mhz_per_step | power_mw | fundamental_starts | start_error_mhz | cpu_s |
|---|---|---|---|---|---|---|---|---|---|---|---|
| ss, 0.665 V | -40 C | 44.4 | 32.1 | 2.234 GHz | 5.446 GHz | band 14, fine 91 | 0.573 | 0.428 | 8 | 0.01 | 397 |
| ss, 0.665 V | 125 C | 28.5 | 32.2 | 2.376 GHz | 5.067 GHz | band 16, fine 98 | 0.459 | 0.448 | 8 | 0.98 | 347 |
| tt, 0.7 V | -40 C | 58.1 | 32.0 | 2.482 GHz | 6.392 GHz | band 9, fine 165 | 0.783 | 0.447 | 8 | 0.44 | 447 |
| tt, 0.7 V | 125 C | 30.9 | 31.6 | 2.697 GHz | 5.648 GHz | band 11, fine 55 | 0.563 | 0.442 | 8 | -0.03 | 396 |
| ff, 0.735 V | -40 C | 92.5 | 31.9 | 2.832 GHz | 7.303 GHz | band 6, fine 97 | 0.945 | 0.464 | 8 | 1.09 | 378 |
| ff, 0.735 V | 125 C | 47.7 | 31.5 | 3.098 GHz | 6.318 GHz | band 6, fine 101 | 0.697 | 0.440 | 8 | 0.09 | 350 |

The CI run of revision ee3df5a gave the same figures, at 309 to 335 CPU-s a run. So the top code at ss is 5.067 GHz at the slower end (125 C) and the bottom code at ff is 3.098 GHz at the end that is faster there (125 C), both inside the plan's 4.95 and 3.2 GHz. Every pair of adjacent bands overlaps by 31.5 to 32.2%. The DCO draws 0.43 to 0.46 mW at its 4.0 GHz code, 0.05 to 0.07 mW more than before, which is the mirror's input side at a quarter of the ring's current, and all 48 random starts ended in the fundamental mode. The sweep's CPU time doubled with the step ceiling (below).

The rows of the specification are `band_targets` (target_inside_mhz ≥ 0) and `band_overlap` (≥ 20%). The plan's margins are a top code of 4.95 GHz or more at ss at the slower temperature and a bottom code of 3.2 GHz or less at ff at the faster one.

The figures of the earlier band DAC (binary PMOS sources, 5 ps ceiling, 2-fin stand-ins for the stage-2 loads, `signoff sim` at d0fefec) were a top code of 5.007 GHz at ss, 125 C, a bottom code of 3.058 GHz at ff, 125 C and overlaps of 29.1 to 31.6%.

Before the re-plan, with the CSCS but no junctions, the last CI run (recorded in 8379526) gave a top code of 4.28 GHz (tt, 125 C), 3.61 GHz (tt, -40 C), 3.75 GHz (ss, 125 C), 3.13 GHz (ss, -40 C) and 4.13 GHz (ff, -40 C), so 4.5 GHz was out of reach almost everywhere.

The whole transistor loop (`signoff sim signoff/datum_inject.toml loop --corner tt`, schematic, with the earlier band DAC, at 5d3d53a) calibrated the DCO at band 10, fine 142, and its start runs retuned it to band 10, fine 185: the calibration read the ring about 28 MHz faster than the start runs did. The calibration's deck put 2-fin inverters on stage 2 where the top has the divider, the frame counter and the output buffer, whose input is a 5 fF capacitor into a self-biased inverter. The calibration, PDR and tuning decks now carry exact copies of those input stages, and the `loop` bench prints how many fine steps the start runs move the calibrated code (`retune_codes`, a project row of at most 8). In the CI run of e74bffc they moved it by none at every corner (`calibration_agreement` in the README).

### DACs under mismatch

`bench/fine_dac.py` (command bench `fine_dac`) solves the DC current into vring, held at 0.57 vdd, with the bias and both DACs together: all 256 fine codes in band 16, then every band at fine 0 and at fine 255. Every one of the 51 transistor instances of the bias and both DACs, as drawn, gets BSIM-CMG's DELVTRAND drawn with a 10 mV sigma, for seeds 1 to 16; the units of the bias, the follower and the mirror are separate instances and get a draw each. The overlap of bands k and k + 1 is band k's top less band k + 1's bottom, as a share of band k's own fine range. The seeds' bottom-code and top-code currents are read as frequencies on the nominal tuning curve, through the power law of two nominal ring runs at each end (bands 0 and 1 at fine 0, bands 30 and 31 at fine 255, on the `dco` bench's deck), and `range_margin_worst_mhz` is the smaller of 3.5 GHz less the worst bottom and the worst top less 4.5 GHz. The rows are `fine_dac_monotonic` (worst fine step ≥ 0), `band_overlap_mismatch` (≥ 10%) and `range_mismatch` (≥ 0 MHz).

Each code is solved from an all-zero start. At ff, -40 C Newton's method from there stopped once on a point where one of the eight identical output units carried 0.3% more than the other seven, a step of -3.3 LSB in the nominal sweep (code 86 to 87), while gmin stepping alone reached the point its neighbours lie on. The bench therefore solves again by gmin stepping both codes of any fine step outside 0.5 to 1.5 LSB. It did so for codes 86 to 88 of the nominal sweep at ff, which removed the false step, and for codes 127 and 128 of seeds 7 and 15 at ss, where seed 15's step came out the same (0.410 LSB) the second time.

| Corner | LSB | Worst fine step, nominal / 16 seeds | Band unit | Fine range | Overlap, nominal / worst seed | Band steps over seeds | Bottom code, seeds | Top code, seeds | Worst bottom / top on the nominal curve | Range margin | cpu_s |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 117.0 nA | 0.978 / 0.976 LSB | 20.2 µA | 1.477 units | 32.7 / 32.1% | 86 to 119% | -10.5 to +16.7% | -6.3 to +7.3% | 2.887 / 5.907 GHz | 613 MHz | 29 |
| ss | 95.7 nA | 0.923 / 0.410 LSB | 16.6 µA | 1.471 units | 32.8 / 32.0% | 84 to 121% | -9.1 to +13.2% | -6.1 to +7.3% | 2.574 / 4.887 GHz | 387 MHz | 31 |
| ff | 141.4 nA | 0.984 / 0.983 LSB | 24.4 µA | 1.475 units | 32.5 / 32.1% | 87 to 116% | -11.6 to +19.5% | -6.6 to +7.4% | 3.246 / 6.980 GHz | 254 MHz | 220 |

The figures are from the CI run of revision ee3df5a (`signoff run`, schematic). Every seed is monotonic in both DACs at every corner, and no band pair of any seed comes closer than 32% overlap. The band steps of one seed move by -16 to +21% of a unit, but the fine range of the same seed moves with them, so the overlap does not. The worst fine step of 0.41 LSB is seed 15 at ss at the middle carry (127 to 128), where seven legs hand over to the eighth. The seeds' range moves by -11.6 to +19.5% at the bottom code and -6.6 to +7.4% at the top, and the worst seed still reaches 3.5 GHz with 254 MHz to spare (ff) and 4.5 GHz with 387 MHz (ss).

At ff, -40 C an operating point from the all-zero start takes about 150 Newton iterations against 10 at tt, so the bench took 220 and 420 CPU-s there in two CI runs (ee3df5a and e74bffc) against its budget of 180 (tt and ss took 29 to 57). Faster starts tried at ff: the nominal levels as a `.nodeset` (every code then needs gmin stepping, slower), gmin stepping alone (31 s a seed), a DC sweep of a decoded code (26 s for the nominal fine sweep, and it too stopped on a wrong point) and a transient through the codes (trap stopped at the first bit edge). Listed in `signoff/pending`.

#### The earlier band DAC under mismatch

These are the runs that led to the shared path, with binary PMOS sources for the bands (38 transistors of the bias and both DACs, the band DAC in a deck of its own), made at revision e1ebd78.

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

The figures here come from runs of the circuit before each fix, made between revisions 43a0ba9 and c165541 and not kept.

**The band DAC left gaps under mismatch.** Binary PMOS sources, one instance a bit in weak inversion, moved by about 18% a bit at 10 mV, and at the major carries the band step came out up to nine units wide (table above). Band and fine legs of ideal resistors on one follower and one mirror replaced them.

**One mirror in weak inversion spread the range by 15 to 33%.** The first shared path had one follower and a single 1:4 mirror pair. The overlap held, but the seeds' top-code current had a sigma of 15% at ss and 23% at ff, past the 18% of current that the top code at ss, 125 C has over 4.5 GHz. Source degeneration and unit instances for the bias, follower and mirror took it to about 4% (design runs).

**A denser follower cost the top code at ss, 125 C.** An 800-fin follower put `legs` about 40 mV below Vgs(N1), more at 125 C than at -40 C, and the top code at ss, 125 C drew 6% less than the earlier DAC. A follower at the bias follower's density, with the bias follower cut to 200 fins, holds `legs` at Vgs(N1).

**A nominal sweep showed a false step of -3.3 LSB.** See "DACs under mismatch". Codes of a suspect step are solved again by gmin stepping.

**The tuning sweep read the top bands up to 40 MHz low.** At a 5 ps ceiling the ring at 6.2 GHz had 32 steps a cycle and trap read it 10 to 47 MHz low, by a different amount in each run, which made one band pair at ff, -40 C show 22.4% and the next 51%. At 2.5 ps both codes read within 7 MHz of a 1 ps run. The ceiling is now 2.5 ps, which doubles the sweep's CPU time.

**Trap stopped at the ring's start in a few runs.** With the input-stage copies on stage 2 and the band switches' gates on their bits, five runs at ff, -40 C stopped with a time step too small at a 5 ps ceiling, and a random start (seed 4) stopped at its first time point with 1 TOhm from every node to ground. The deck now gives every node 1 GOhm, and at the 2.5 ps ceiling none of the runs above stopped. A run that stops fails the bench; an earlier retry at half the ceiling was taken out, since it mixed two ceilings in one curve.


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

- The `fine_dac` bench took 220 and 420 CPU-s at ff in two CI runs against its budget of 180 (see "DACs under mismatch").
- At ss, -40 C the follower has only a few mV across it at the top code, where the mirror's Vgs is largest. The top code there is 5.446 GHz, well above what that corner needs, but the last bands compress.
- The `dco` bench judges each code over three cycles from 1.5 ns. A code that settles slowly can read low there.
- Kdco at the 4.0 GHz code spreads from 0.46 (ss, 125 C) to 0.95 MHz a step (ff, -40 C), about twice the resistor spread alone, because the ring's slope in Hz per µA is steeper in the low bands where ff puts 4.0 GHz (L1-10).
- Noise has not been simulated. The bias noise now reaches the ring up to about 100 MHz, and the mirror's degeneration resistors add their own.
