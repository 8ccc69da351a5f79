# Behavioural stand-ins

The stand-ins in bench/behavioural/ let us close the loop before every analog leaf exists, and they carry the fitted oscillator and divider of the specification's fallback settling run. Each one is a `.subckt` with the name and port order of the real block, so a deck picks the transistor or the behavioural version by what it includes first. They live with the benches and never enter the IP netlist.

Internal state is kept as plain numbers on nodes (0/1 for logic, integers for counts, cycles for phase). Registers on a timing path are master-slave pairs of gated RC trackers, written with B-sources. Every transition of such a register is the same exponential, so a pulse width taken from two of them is exactly the time between the two clock edges that made it. The PWC's decision and align sample and its divide by 16, whose timing nobody measures, are XSPICE flops, which cost less, and so is the PFD's sample (see the open points). Inputs are read against the parameter `vdd` with `vss` at ground, and outputs swing between the `vss` and `vdd` pins with an edge of about 15 ps.

## Blocks and ports

| Stand-in of | File | Subckt and ports |
|---|---|---|
| DCO level | dco.sp | `dco vdd vss band[4] band[3] band[2] band[1] band[0] fine[7] ... fine[0] p1 n1 p2 n2` |
| reference buffer | ref_buffer.sp | `ref_buffer vdd vss ref_in inj_en inj_p inj_n` |
| injection switch | cscs.sp | `cscs vdd vss osc oscb inj_p inj_n` |
| feedback divider | fb_divider.sp | `fb_divider vdd vss clk nsel[1] nsel[0] fb_clk` |
| bang-bang PFD | pfd_bb.sp | `pfd_bb vdd vss ref fb dither[2] dither[1] dither[0] early late ahead` |
| PWC level | pwc.sp | `pwc vdd vss clk align mode_trim trim[7] ... trim[0] dec div16_clk` |
| output buffer | out_buffer.sp | `out_buffer vdd vss in out` |
| clock mux | clk_mux.sp | `clk_mux vdd vss clk_ref clk_pll sel_pll ref_dead clk_out` |
| loop logic (TRACK only) | logic.sp | `datum_inject_logic vdd vss` + the loop's share of the RTL top's ports (below) |
| loop logic in d_cosim | logic_cosim.sp | the same ports, wrapping the RTL through bridges |

The two logic files share the port list `vdd vss fb_clk ref_clk rst_n early dec late ahead start_track nsel[1:0] preset_band[4:0] preset_fine[7:0] preset_trim[7:0] band[4:0] fine[7:0] trim[7:0] dither[2:0] inj_en align mode_trim state[2:0]`, buses MSB first. The trim is the logic's 8-bit code (`TRIM_WIDTH` in rtl/datum_inject_logic.sv), two's complement from −128 to +127, and the PWC stand-in reads it the same way. The d_cosim wrapper holds the RTL top's other inputs (div16_clk, pclk and the APB) itself and leaves its other outputs inside. Its vectors list the RTL top's 74 input bits and 70 output bits one by one, in the order the module declares its ports, so a change of `TRIM_WIDTH` has to be carried by hand into logic_cosim.sp, logic.sp, pwc.sp, bench/behavioural_loop.sp and bench/cosim_smoke.sp. primitives.sp holds the shared registers, lag and output driver, and a deck includes it once before any stand-in.

## Fitted parameters

A fit overrides these with `.param` lines placed after the includes (the last definition of a parameter wins).

| Parameter | Default | Meaning |
|---|---|---|
| `dco_f0`, `dco_band_step`, `dco_kdco` | 2.336 GHz, 100 MHz, 0.5 MHz | free-running frequency f = dco_f0 + dco_band_step·band + dco_kdco·fine |
| `dco_fphase` | 4 GHz | phase reference; the integrator holds only the phase against it, so keep it near the running frequency |
| `dco_phase`, `dco_start` | 0°, 0 | phase of p2 at the start, and the time the ring starts to turn |
| `dco_edge` | 15 ps | 10-90% edge of the ring outputs |
| `inj_ppp` | 70° | peak-to-peak pulling of the default PDR, a sine, in degrees of ring phase |
| `inj_lock` | 0° | phase of p2 at the kick where the kick moves nothing (0 = p2 rising) |
| `inj_lobes` | 2 | PDR periods per ring cycle; 2 because every flip pulls the nearest crossing of either polarity |
| `inj_sin1`, `inj_cos1`, `inj_sin2`, `inj_cos2` | −inj_ppp/2, 0, 0, 0 | the PDR's coefficients in degrees (below) |
| `inj_table`, `inj_pdr0` ... `inj_pdr23` | 0, 0 | with inj_table = 1, a measured PDR (shift in degrees at θ = 0, 15, ... 345°) replaces the harmonic curve |
| `inj_charge`, `inj_vsat` | 10 fC, 20 mV | charge of one flip of the injection switch, and the differential voltage over which a packet fades and the sensing ramps |
| `div_delay`, `div_count` | 30 ps, 0 | ring edge to fb_clk rise, and the divider count at the start |
| `pfd_dither_step` | 6/7 ps | ref delay per dither code |
| `pfd_late_window` | 110 ps | fb lag beyond which late reads 1, a lag on ref alone |
| `pfd_ahead_window` | 110 ps | fb lead beyond which ahead reads 1 |
| `pwc_center`, `pwc_offset`, `pwc_trim_step` | 16, 0 ps, 0.5 ps | count of the injected edge after align rises, comparator offset and trim step, both in ps of width (dec = 1 when EN − ON > pwc_offset + pwc_trim_step · trim) |
| `refbuf_delay` | 47 ps | ref_in to inj_p, both at vdd/2 (the transistor ref_buffer at tt) |
| `out_delay` | 25 ps | output buffer delay |
| `logic_kf`, `logic_delay` | 1/16, 50 ps | FTL step of the logic stand-in and its align delay |

The PDR is a curve of two harmonics. With θ the phase of p2 at the kick and x = inj_lobes · (θ − inj_lock), one kick moves the ring by inj_sin1 · sin x + inj_cos1 · (cos x − 1) + inj_sin2 · sin 2x + inj_cos2 · (cos 2x − 1) degrees. That is zero at inj_lock whatever the coefficients, and its slope there is inj_lobes · (inj_sin1 + 2 · inj_sin2) · π/180 degrees a degree. By default only inj_sin1 is set, to −inj_ppp/2, which is a sine of inj_ppp peak to peak. With one kick per reference period such a sine locks over f_out · Ppp/(2π·N), which gives 48.6 MHz at 4.0 GHz, N = 16 and Ppp = 70°. Note that with two lobes its slope at the lock point is −Ppp · π/180, so a sine above 115° peak to peak over-corrects by more than the error it removes and the loop rings in alternate periods. The loop bench's settling run therefore fits all four coefficients to the measured PDR (below).

## How the injection reaches the ring

The real switch dumps charge onto a pair of ring nodes, so the stand-ins talk through the same nodes. The cscs stand-in moves a packet of exactly `inj_charge` from the higher of osc/oscb to the lower one on every flip of inj_p/inj_n, and the packet fades as the two nodes meet. The dco stand-in drives p1, n1, p2 and n2 from ideal sources through 0 V sensors and reads the current that leaves one node of a pair and enters the other. It projects that current onto the sign of v(p1,n1), through a ramp 20 mV wide (`inj_vsat`), which ignores the load currents that flow at the ring's own crossings, and divides it by `inj_charge`, so one packet counts as one kick. The PDR shift is applied as the charge arrives, with the phase frozen at its value before the kick.

This gives four combinations:

| dco | cscs | What happens |
|---|---|---|
| stand-in | stand-in | each flip moves the ring by the fitted PDR exactly |
| transistors | stand-in | a packet of `inj_charge` is pushed between the real ring nodes, and the PDR is whatever the ring makes of it |
| stand-in | transistors | does not work (below) |
| transistors | transistors | the IP |

The transistor cscs keeps CCS across osc/oscb through its switches between flips, and CCS charges and discharges through them all the time (its plates were still moving 0.8 ns after the start in the swap check, tt). That current flows in the equalising direction, so the sensing reads it as a steady train of kicks (10^10 to 4·10^10 kicks a second) and the stand-in ring runs away. The dco stand-in is therefore swapped together with the cscs stand-in. The cscs stand-in can drive the transistor ring on its own.

In datum_inject_analog the switch sits on p1/n1, and the dividers and the output buffer hang on p2/n2. The stand-in senses p1/n1 only.

## Demonstration deck

bench/behavioural_loop.sp instantiates spice/datum_inject_analog.sp with every analog block a stand-in and the RTL in d_cosim, at N = 16, band 16, fine 128 and trim 0 (the parameters `n_div`, `preset_band`, `preset_fine` and `preset_trim`, the last from −128 to +127). The free ring is 2 MHz fast at these codes. The logic goes from reset straight to TRACK (start_track high), which takes three fb_clk edges, so the first kick comes on the fourth reference edge, at 13 ns. The ring's starting phase is planned so that p2 is 30° ahead of the lock point at that kick (θ is taken at the middle of the charge packet, 3.5 ps after inj_p crosses), and the divider's starting count so that fb_clk follows the ring edge next to each kick. The deck then measures the clk_out rising edge nearest to each of the next 40 reference edges.

That plan holds for the logic stand-in. The RTL passes `inj_en` straight from `start_track` while it is in reset and in START, so with the RTL the first kick comes on the first reference edge, at 1 ns, three periods before the planned one, and the 40 periods are counted from there. A ring 2 MHz fast gains 8.6° in three periods, so the RTL run starts about 21.7° off instead of 30°. At zero free offset the two starts are the same.

Run it from the project root:

```
mkdir -p build/run/behavioural
python3 -c 'import sys, pathlib; sys.path.insert(0, "bench"); import run; run.spiceinit(pathlib.Path("build/run/behavioural"))'
iverilog -g2012 -s datum_inject_logic -o build/run/behavioural/datum_inject_logic.vvp rtl/*.sv
cd build/run/behavioural && ngspice -b ../../../bench/behavioural_loop.sp
```

The second line writes the `.spiceinit` that sets one thread and the project root as the source path. To run without the RTL, change the include of logic_cosim.sp to logic.sp. The logic stand-in runs TRACK only, with a first-order modulator in place of the MASH 1-1, and enters TRACK on the same edge as the RTL.

## Swapping in transistor blocks

ngspice keeps the first definition of a subckt and ignores the later ones with a warning. A deck therefore includes a transistor leaf (with the models and the corner header) ahead of its stand-in, or leaves the stand-in out. For the DCO and PWC levels, include spice/dco.sp or spice/pwc.sp in place of the stand-in file. bench/run.py puts every netlisted leaf ahead of the deck, so under run.py the leaves always replace stand-ins of the same name; run the deck with ngspice directly to keep a stand-in.

Nets that reach the d_cosim logic must carry no brackets, because XSPICE reads brackets as vectors. The deck uses `band4` and so on, as bench/loop.py does.

## Settling run of the loop bench

The `loop` bench runs this deck beside its transistor run (bench/settling.py, `behavioural_run`) on the architecture's timeline of 36 reference periods. Periods 0 to 11 settle from a start 30° off, 12 to 19 hold and give the wander, the reference moves 30 ps later at period 20, and 20 to 35 give the phase-step response. The run writes `.param` lines after the deck's own, fitted to the corner's calibration and injection: the preset band and fine code, Kdco, the ring's free offset at the run's code, the flip delay, the lock phase and the PDR. It returns the figures below and the stand-in's slope at the lock point (`stand_in_slope`), which is read beside the transistor run's first-kick share.

| Figure | Meaning |
|---|---|
| `first_error_deg` | output phase in period 0 against the held phase, in degrees of the output |
| `wander_ps` | spread of the output phase over periods 12 to 19 |
| `step_response_pct` | output phase in period 35 as a share of the step, against the median of periods 12 to 19 |
| `step_settle_periods` | periods from the step until the response stays within 100 ± 10% to period 35; none if it never does |
| `stand_in_slope` | slope of the stand-in's PDR at the lock point, in degrees a degree |

### PDR fit

The injection bench measures the PDR at eight kicks a ring cycle. The slope at the lock phase is the derivative there of the parabola through the three kicks nearest to it (`measure.pdr_slope`). The four coefficients then hold that slope and follow all eight kicks by least squares (`measure.harmonic_pdr_fit`). The fit fails unless the curve falls through zero exactly once a lobe. A ring off frequency locks where one kick takes back the phase it gains in a period, −360 · f_err/f_ref degrees. On the fitted curve that point is no longer the sine's arcsine, so the run also writes `lock_shift`, found on the curve's falling branch (`measure.harmonic_lock_offset_deg`).

We used to fit a sine to the measured Ppp alone. The measured PDR is not a sine. It falls over about 110° of the kick's phase and gently through the lock point, turns 34° to 48° past it and climbs back to its peak within another 68° to 73°. Its mean is positive as well, because every kick carries some advance. A sine of the same Ppp is 1.5 to 2.4 times as steep at the lock point, and at ff it sat on the stability limit of −2, so the output phase alternated from one period to the next and never settled.

The fits below come from the corner's calibration and injection (`corner.calibrate` and `corner.injection`, schematic, one kick run at a time), and the residual is the largest difference between the curve and a kick. The chord is the straight line between the two kicks around the lock phase, which is the slope that the real-number model's table gives.

| Corner | Ppp | Lock phase | Sine's slope | Fitted slope | Chord | inj_sin1, inj_cos1, inj_sin2, inj_cos2 | Residual | Curve |
|---|---|---|---|---|---|---|---|---|
| tt | 86.8° | 189.45° | −1.51 | −1.04 | −1.05 | −40.31, −18.16, 5.32, 5.96 | 3.0° | −34.5 to 59.0° |
| ss | 85.1° | 200.72° | −1.49 | −0.62 | −0.37 | −26.63, −35.31, 4.48, 11.66 | 0.9° | −19.6 to 77.9° |
| ff | 114.3° | 184.69° | −1.99 | −1.04 | −1.09 | −55.97, −16.17, 13.09, 8.69 | 1.6° | −57.7 to 72.2° |

At ss the lock phase lies 2.8° past a kick, so the slope rests on the kicks on either side of that one and is the least certain of the three. The curve is steeper away from the lock point than at it. At ff a start 30° ahead of the lock point loses 42.1° in the first kick (1.40 of the error) and a start 30° behind gains 32.2° (1.07). The `loop` bench's transistor run at ff removed 1.21 of its start error in the first kick in the CI run of 7dbea8e.

### Which edge is period 0

The RTL shows `inj_en` equal to `start_track` from reset on, so it kicks on the first reference edge, three edges before the logic stand-in would. The run plans the ring's start for that edge (`t_kick`) and places the step on reference edge 20. It reads the first kick's time from the log and fails when the kick came on another edge, so period k is always reference edge k.

### Results

Runs: behavioural stand-ins, settling run of the loop bench at f8fb689 (the sine of Ppp) and at f8fb689 with the fitted PDR, corners tt, ss and ff, from a driver outside the project that is not kept. The driver ran `corner.calibrate` and `corner.injection` once a corner and then `behavioural_run` at two ring frequencies. The first (cal) is the free-running frequency at the calibrated code in the injection bench's free run, 0.03 MHz (tt), 0.01 MHz (ss) and 0.16 MHz (ff) slow. The second (start) puts the ring 1.1 MHz (tt), 1.5 MHz (ss) and 0.25 MHz (ff) below 4.0 GHz, offsets like those that the loop bench passes in from its start runs. The old run put the step on period 23 and read its response from period 20 against period 19. The loop bench itself was not run.

| Corner, frequency | `first_error_deg` | `wander_ps` | `step_response_pct` | `step_settle_periods` | `stand_in_slope` |
|---|---|---|---|---|---|
| tt, cal, sine | −31.3 | 0.709 | 105.2 | 0 | |
| tt, cal, fitted | −31.2 | 0.668 | 100.1 | 2 | −1.036 |
| tt, start, sine | −36.0 | 1.508 | 92.2 | 0 | |
| tt, start, fitted | −31.3 | 1.345 | 95.3 | 2 | −1.036 |
| ss, cal, sine | −32.6 | 1.385 | 100.2 | 4 | |
| ss, cal, fitted | −32.5 | 0.440 | 101.9 | 3 | −0.617 |
| ss, start, sine | −38.9 | 0.984 | 95.7 | 4 | |
| ss, start, fitted | −32.5 | 0.802 | 98.6 | 3 | −0.617 |
| ff, cal, sine | +20.1 | 6.743 | 76.1 | none | |
| ff, cal, fitted | +11.4 | 0.913 | 96.4 | 2 | −1.040 |
| ff, start, sine | +20.2 | 6.214 | 77.3 | none | |
| ff, start, fitted | +11.4 | 0.952 | 100.1 | 2 | −1.040 |

With the sine at ff (cal) the output phase swung from one period to the next by 15 to 24 ps over periods 1 to 5 (−97, −121, −102, −118, −103 ps), by 4 to 7 ps over periods 12 to 19 and by 8 to 21 ps after the step. With the fitted curve it stays within 0.5 ps of the held phase from period 2 on, and again from period 22 on after the step, apart from the dither's steps of about 1 ps. Those steps set the wander at every corner and move `step_response_pct` by up to 5% from one period to the next, so the figure at period 35 is one sample of them. At tt and ss the start now lands within 2.6° of 30° at both frequencies. The plan for a first kick on the fourth edge read −36.0° (tt) and −38.9° (ss) with the slower ring.

The first error at ff reads +11.4° rather than about −30°, and at tt and ff the step's own period reads 80% (tt) and 128% (ff) rather than about 0%, because of where the deck looks. It takes the `clk_out` edge within half an output period of each reference edge. At ff the held edge comes 110 ps before the reference (100 ps at tt), so an edge 21 ps earlier, or a reference 30 ps later, puts it outside that window, and the deck takes the next edge, which comes after that period's kick. The settle count and the response from period 21 on do not depend on it.

The settling run's own ngspice CPU time was 38 to 50 s with the fitted curve and 48 to 146 s with the sine, on 8 cores shared with other runs (load about 5 to 6), so the spread is mostly the machine's.

## Results

Every figure here comes from the stand-ins, with no transistors and no corner (vdd = 0.7 V), except where a row says otherwise. The rows of the first table were run on the logic with the 8-bit trim, on top of revision e77d73b, one ngspice run at a time on 8 cores shared with other work (load about 6). They were not run again with this change (the PFD's `ahead` bit and the slip check's new zones), and the settling row also predates the fitted PDR and the stage-2 input copies of c165541, so its figures are not the present design's. The settling run's driver and the PWC check are short scripts and decks outside the project and are not kept.

| Run | Figure | Value |
|---|---|---|
| bench/behavioural_loop.sp, RTL in d_cosim, deck defaults | start, output phase at the first kick against the settled phase | −21.70° (first kick at 1 ns, see above) |
| same | periods until the output phase is within 1 ps of settled | 1 |
| same | `wander_ps`, last 8 reference periods | 1.17 ps |
| same | free-running offset, first and last 8 periods | 2.00 and 1.44 MHz |
| same | CPU time | 41.5 s user, 46 s wall |
| bench/behavioural_loop.sp with logic.sp | start, settle, `wander_ps` | −30.4°, 2 periods, 0.96 ps |
| same | CPU time | 32.0 s |
| settling run of bench/loop.py (`behavioural_run`), fitted to the loop bench's tt calibration (band 10, fine 142, Kdco 0.643 MHz a step, Ppp 88.0°, lock phase 188.18°, flip delay 65.84 ps) with the free offset at 0 | `first_error_deg`, `wander_ps`, `step_response_pct`, `step_settle_periods` | −31.1°, 0.216 ps, 99.8%, 0 |
| same | CPU time | 40.9 s |
| bench/cosim_smoke.sp (`python3 bench/run.py bench/cosim_smoke.sp --corner tt`) | state from 100 to 200 ns | 4 (TRACK) |
| same | trim code in reset, preset −91 (sign bit set) | −91 |
| same | mean fine code before the first decisions, after 0.5 µs of `dec` = 1, after a further 0.5 µs of `dec` = 0 | 127.78, 124.66, 128.00 |
| same | CPU time (ngspice and run.py) | 139 s, 148 s wall |
| pwc stand-in, trim frame, equal free pulses, `pwc_trim_step` 0.5 ps | dec at `pwc_offset` 0 and trim −1, +1, −128, +127 | 1, 0, 1, 0 |
| same | dec at `pwc_offset` −60 ps and trim 119, 121, 127, −128 | 1, 0, 0, 1 |
| same | dec at `pwc_offset` +60 ps and trim −121, −119, −128, +127 | 1, 0, 1, 0 |

The loop figures with the RTL are those that the logic notes give for the logic before the 8-bit trim (−21.70°, 1.17 ps, 2.00 and 1.44 MHz), and the stand-in logic gives its earlier −30.4°, 2 periods and 0.96 ps exactly, so the wider trim changed nothing in TRACK at trim 0. The loop bench's own settling run at tt in CI, on the 7-bit logic and at that run's code (fine 189, 0.064 MHz fast), read −30.9°, 0.218 ps, 100.9% and 0 periods. The CI runs of 7dbea8e and 073e6f4 both retuned to that code, and which of them gave these figures is not recorded. The step response reads 100% from the first period after the step because the next kick puts the ring back on the moved reference edge. The smoke deck's fine codes are those of the 7-bit logic, and with trim −91 the bridges carry the sign bit to the right place.

The rows below are older and were not run again. All come from revision 43a0ba9, the first with the logic before the band search and the 8-bit trim, and the two rows with transistors with the ref_buffer and DCO schematics of that revision, before the junction areas and the DCO re-plan.

| Run | Figure | Value |
|---|---|---|
| bench/behavioural_loop.sp, RTL in d_cosim, N = 14 (band 11) and N = 18 (band 21) | start, `wander_ps` | −30.5° and 1.20 ps, −30.4° and 0.94 ps |
| one kick at θ from −80° to +80° (dco, cscs and ref_buffer stand-ins), θ taken 3.5 ps after inj_p crosses | largest difference from −35·sin(2θ) | 0.3° |
| the same with inj_table = 1 and the sine in the table | largest difference from −35·sin(2θ) | 0.9° (straight lines between 15° points) |
| fb_divider stand-in, nsel = 1, ideal 4 GHz clock | ratio | 16 |
| pfd_bb stand-in, dither 0 and 7 | skew where early flips | 0.5 to 1 ps of ref lag, and 5 to 6 ps of ref lead |
| transistor ref_buffer (tt) on the cscs and dco stand-ins, one kick at θ = 30° | charge sensed, shift, ref_in to inj_p | 0.999 of `inj_charge`, −31.4°, 47 ps |
| cscs and ref_buffer stand-ins on the transistor DCO (tt, band 12, fine 60, 20 fC packets) | move of the ring after one kick, against a free run | 0.71 cycle, modulo one cycle, at one kick phase; no PDR taken |

The wander comes from the fine code. The MASH 1-1 moves the code by a step or two from one period to the next, and each step of 0.5 MHz held for a period moves the ring by 0.5 ps before the next kick takes it back. The FTL sees the 2 MHz offset as EN about 2 ps wider than ON, so dec stays at 1 and the code walks down by Kf a frame, 0.5 MHz over the 40 periods.

Where the time goes, from short runs of each block on its own at 43a0ba9: d_cosim costs about 90 µs a time step whatever its inputs do (about 16 s of the run), the bridges about 5 s, the DCO stand-in about 7 s and the PWC stand-in about 6 s.

A quick deck of the transistor DCO of 43a0ba9 started from `.ic p1=0 n1=vdd p2=vdd n2=0` with `uic` ran at 7.9 GHz in a harmonic mode at the 4.0 GHz code, while the same deck started from its operating point ran at 4.07 GHz. The swap check above therefore starts from the operating point.

## Design failures

These were met while the stand-ins were built, before revision 43a0ba9, and their figures come from development runs that are not kept.

**The PDR came out a quarter short.** The first DCO stand-in let every part of a kick read the ring phase as it moved, so a kick integrated the curve instead of applying the map. A kick at 30° moved the ring by 22.8° instead of 30.3°. The PDR is a map from the phase before a kick to the shift it causes, so the kick now reads a copy of the phase that is held while charge flows.

**abs(ddt()) made kicks of 1.2 to 25 units.** The first cscs stand-in took its packet from the rectified derivative of the flip. Trapezoidal integration rings on the derivative of a fast edge, and the rectifier turned the ringing into extra charge. The packet is now the current of a 2 ps RC that follows the flip, which integrates to exactly one step under the trapezoidal rule, with the RC kept slower than the 1 ps time step so its error never changes sign.

**An abs() kink doubled the Newton iterations.** With the flip and its follower sitting together between kicks, abs() sat on its kink and Newton chattered (4.9 iterations a point). A rounded abs cut it back to 2.6.

**The run took 140 s.** B-source evaluation set the run time, in proportion to the size of each expression. We replaced tanh steps by clipped ramps, shared the clock gates of a domain, read full-swing buses and normalised inputs with linear sources, and moved the PWC's windows to XSPICE pwl tables and its slow flops to d_dff. XSPICE devices cut trtol to 1 unless `xtrtol=7` is set. An XSPICE multiplier register was tried and dropped, because it was no cheaper than the B-source form once the gates were shared.

**An XSPICE pwl table ran away.** The pwl model extrapolates its end segments, so a window of (0 1 0) went strongly negative outside its range and the run stopped with a time step of zero. Every table now has flat ends far outside the count range.

**Measured phases were quantised to 0.1 ps.** A `meas ... when` returns its time with seven digits, which is 0.1 ps at 150 ns. Each phase is now one trig/targ pair, which returns the difference directly.

**The divider counted one ring edge too many.** The planned start phase came out negative, so the count of ring edges before the first kick was one short. The start phase is now wrapped into 0 to 360° before the count is taken from it.

**The RTL showed band 0 and fine 0 until its first clock.** Icarus evaluates the logic only on an input event, so the codes read 0 until the first fb_clk edge and the ring ran 1.6 GHz slow for that time. The deck gives the logic's clock one pulse at 10 ps, in reset, and starts the stand-in ring at 100 ps (`dco_start`) once the codes show the presets.

**Bracketed nets broke the bridges.** ngspice substitutes the actual net names into the XSPICE vectors of a subckt, so `band[4]` inside `[ ... ]` was read as a vector in a vector. The nets that reach the logic are now `band4` and so on.

**The stand-in ring cannot take the transistor cscs.** See the table of combinations above. The DCO and injection stand-ins are swapped as a pair.

## Open points

- The settling run fits the ring (band, fine, Kdco and the free offset) and the injection (PDR, lock phase and flip delay) to the corner. The charge of a flip, the band step, the PFD's dither step and the PWC's offset and trim step stay at their defaults.
- The deck's own start phase is planned for a first kick on the fourth reference edge, where the stand-in logic starts injecting. The RTL injects from the first edge, so with a free offset the deck's defaults start off the planned 30°. The settling run plans for the first edge.
- The PFD stand-in decides on XSPICE edges, which sit on the first time step past each crossing, so its decision point moves by up to 1 ps. That is a third of the dither amplitude a and matters for ACQUIRE runs only.
- The logic stand-in runs TRACK only, with a first-order modulator, and costs as much CPU as d_cosim.
- The PWC stand-in centres EN on the injected edge N ring edges after align rises and decides before the next rise of align, where the logic takes the decision. bench/pwc_counter.sp measures the transistor counter's EN around the edge at which the next align rises, which may add a frame of latency. The two have not been compared in one loop.
- Only N = 14, 16 and 18 at the deck's codes have been run with the free ring 2 MHz fast, and N = 16 at the tt fit with no free offset.
