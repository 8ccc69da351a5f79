# Injection path design notes

The reference reaches the ring through two leaves. `ref_buffer` squares the reference and toggles a pair of complementary switch drives on every rising edge. `cscs` uses those drives to swap a charge-storing capacitor (CCS) across one pair of ring nodes. The technique is the charge-stored complementary switch of "A 285-fsrms Integrated Jitter Injection-Locked Ring PLL with Charge-Stored Complementary Switch Injection Technique" (Section II.1). Every figure below comes from the schematic.

| Leaf | Ports (netlist order) |
|---|---|
| ref_buffer | vdd vss vring ref_in inj_en inj_p inj_n ref_late |
| cscs | vdd vss osc oscb inj_p inj_n |

Connect `osc` to `p1` and `oscb` to `n1`. Stage 2 already carries the divider, the PWC counter and the output buffer, so putting the CSCS on stage 1 spreads the load over both stages.

## ref_buffer

Each rising reference edge makes two flips of the CSCS: the first, and a return about half an output cycle later. Both go through the same toggle flop and the same drivers, and the toggle comes back to its starting state before the next edge. Every reference period therefore carries both flip directions in the same order, and even and odd periods lock the ring at the same phase. The second flip lands half a cycle after the first, where the ring's polarity has turned over, so it pulls the same way as the first.

Two inverters square `ref_in`, and a NAND of `ref_clk` with its copy delayed through four long inverters (l 200n) makes a pulse from each rising edge, about 230 ps wide at tt and 330 ps at ss, long enough for every replica stage to flip fully. The half cycle is timed by copies of the ring's own stages on `vring`, so it follows the ring over corners, temperature and band (N = 14, 16 and 18). Each replica stage is a ring stage at 1/32 of its size: main inverters of 4 fins and a latch of 3, at l 60n. An entry stage takes the pulse down to the ring's swing, and R0 passes it on, so R0 is driven at the ring's swing as R2 is. Two more stages (R1, R2) delay R0's edge by two stage delays, half an output cycle, since the two-stage ring turns over its polarity every two stage delays. MOS gate loads of 3 fins on the outputs of R1 and R2 stand for the CSCS, the stage-2 taps and the junctions on the ring's nodes. R0's edge and R2's edge each go back to `vdd` through a cross-coupled level shifter (12-fin NMOS against 1-fin PMOS of l 40n, so it still flips at -40 C), the two shifters alike, and each rising edge makes a short pulse (a NAND of the edge and its copy delayed by three inverters of l 50n). Either pulse clocks the toggle. The path after R0 is the same for both flips, so the time between them is the delay of R1 and R2 alone.

The replicas draw their switching charge from `vring`, a few fC an edge, and the ring loses phase for every fC taken from its supply. A pulse, rather than the reference level, drives them so that they switch only within a few hundred ps after the rising edge, where the kicks follow and the loss lasts the whole period. Taken at the falling edge, the same charge stepped the ring's phase by 4.4 ps in the middle of every period (Design failures).

The first flip now comes about 245 ps after `ref_in` at tt, where the single flip came after about 66 ps, and the extra time is most of a ring cycle. ACQUIRE locks `fb_clk` to the reference that the PFD sees, and injection then pulls the ring by less than a quarter cycle, so with the PFD on `ref_in` the injected edge would sit about a cycle after the ring edge that launches `fb_clk`. The frame counter puts the middle edge of its EN slot on that launching edge (counter notes), so EN would miss the kicks. The buffer therefore gives the PFD its reference as `ref_late`, a buffered copy of the first shifter's output, which is late by the first flip's own path less the pulse gates, toggle and drivers (about 170 ps at tt). A copy of the tap's inverter on the second shifter keeps the two shifters' loads alike. The model delays the PFD's reference by the same measured amount (`pfd_ref_delay_s`).

The toggle is the TSPC flop of the earlier design with its twin. With `inj_en` high its data is its own output, so each pulse flips it. With `inj_en` low a PMOS pulls the data high, so the next pulse sets the state low and it rests there. The toggle's state while injection is held is therefore defined, and the first flip after `inj_en` rises always raises `inj_p`. The logic launches `inj_en` from `fb_clk`, which sits within a few tens of ps of the reference edge once ACQUIRE has locked, so the enable is settled before the first pulse reaches the flop, over 200 ps after the edge. An enable that came between the two pulses would start with the other order. That order is swept too (below), and it locks within a fraction of a ps of the first.

The twin flop samples the complement of the same data, so its output is always the inverse of the first. `inj_p` comes from the first flop and `inj_n` from the twin, each through an always-on transmission gate and two tapered inverters (nfin 7, then 28). A TSPC output rises one stage later than it falls, and with two flops each flip has one rising and one falling line. The twin carries a dummy copy of the mux and data load that the first flop drives. Each TSPC output node floats between pulses, so a weak keeper (nfin 1, l 60n) holds it, and a cross-coupled pair (nfin 7) between `inj_p` and `inj_n` pulls their crossings together.

The buffer has 145 BSIM-CMG instances, against 60 for the single flip. The tuning runs do not see the replicas' charge, since they run without reference edges, and the FTL takes it out with the rest of the free-running offset.

## cscs

The capacitor (16 fF) sits between two plates. Each plate has one transmission gate to `osc` and one to `oscb`, and `inj_p`/`inj_n` decide which one conducts. With `inj_p` high, plate A follows `osc` and plate B follows `oscb`. A flip swaps the plates, so the charge that CCS holds at that instant lands on the opposite nodes and pulls the pair toward a crossing. During the flip both gates of a plate conduct for a few picoseconds, which adds the plain complementary-switch short of the same paper.

CCS charges through two gates in series, and if that RC is a noticeable part of the ring period, the capacitor's voltage lags the ring. The swap then has its null away from the ring's crossing, while the short of the flip keeps its null at the crossing. The lag pushes the whole PDR up, so a ring at zero offset locks near the bottom of the lock range, and with too weak a switch the PDR stops crossing zero at all. The ring swings from 0 to about 0.4 V, so the NMOS does most of the work and the PMOS only helps at the top of the swing. The switches (NMOS 64 fins, PMOS 32) are therefore sized for the position of the lock point at ss, and CCS for Ppp.

### Sizing at ss

The ring was re-planned at l 60n (see the DCO notes), so CCS and its switches were chosen again. Each column below is a design run of `bench/pdr.py`'s functions for revision 60f051a at ss, 125 C, with 12 kick phases, the ring tuned to 4.0 GHz with that CSCS, and before the DAC was raised to match the heaviest load. Twelve phases sample the narrow minimum of the PDR coarsely, so these figures only rank the sizes.

| CCS, switches (NMOS/PMOS) | 4.0 GHz code | Ppp | PDR min / max | Lock range | Zero offset in the range |
|---|---|---|---|---|---|
| 16f, 20/10 (24 phases, `pdr` bench) | band 16, fine 223 | 53.6 deg | 4.2 / 57.8 deg | 37.3 MHz | none (108%) |
| 16f, 32/16 | band 19, fine 143 | 72.7 deg | -9.2 / 63.5 deg | 50.5 MHz | 87% |
| 22f, 32/16 | band 23, fine 132 | 73.2 deg | -0.8 / 72.3 deg | 50.8 MHz | 99% |
| 22f, 44/22 | band 25, fine 207 | 88.3 deg | -12.6 / 75.7 deg | 61.3 MHz | 86% |
| 22f, 66/33 | band 28, fine 219 | 103.3 deg | -25.9 / 77.4 deg | 71.8 MHz | 75% |
| 28f, 56/28 | band 31, fine 255 (3.978 GHz) | 100.9 deg | -15.9 / 85.0 deg | 70.1 MHz | 84% |
| 16f, 48/24 | band 21, fine 169 | 85.7 deg | -19.7 / 65.9 deg | 59.5 MHz | 77% |
| 12f, 36/18 | band 16, fine 216 | 71.0 deg | -15.3 / 55.6 deg | 49.3 MHz | 78% |
| 12f, 48/24 | band 18, fine 74 | 77.2 deg | -20.3 / 56.9 deg | 53.6 MHz | 74% |
| 16f, 64/32 | band 23, fine 113 | 92.6 deg | -25.9 / 66.8 deg | 64.3 MHz | 72% |

The position of the lock point follows the ratio of switch to capacitor, and Ppp follows the capacitor and the switch together. We took 16 fF with 64/32, which leaves margin on both, and raised the DAC currents by about a fifth to pay for its load (the DCO notes give the tuning curve with it).

### CCS with the pair of flips

With two flips a period, each with the full 16 fF, the PDR's span roughly doubles. We tried halving CCS to 8 fF, which keeps Ppp near that of one 16 fF kick (103 degrees, lock range 71.7 MHz, zero offset at 61.6% in a 12-phase design run at ss on band 16, fine 98, without junction areas in the buffer). The lighter node raised the DCO's tuning curve, though, and `range_mismatch` at ff fell from +254 MHz to -205 MHz: the worst of 16 seeds no longer reached down to 3.5 GHz (`signoff sim ... fine_dac --corner ff` at 8 fF, design run, not kept). So CCS stays at 16 fF and the tuning curve stays as it was. The pair at 16 fF pulls twice as hard, and the lock range and the spur of the kicks grow with it (Results). Both flips see nearly the same slope s of the one-flip PDR, half a cycle apart, so a phase error is multiplied by about (1 + s)² each period. That is positive and below 1 wherever one flip alone is stable, so the pair settles without the sign of its error alternating.

### Load on the ring

CCS stays across the ring pair between flips, so it loads the ring all the time, whether injection is enabled or not. This load is the price of the pulling strength. A larger kick and a heavier load both come from the same tracked capacitance, and a resistance that hides the capacitor from the ring also delays its charge. The DCO's tuning curve is therefore always taken with the CSCS attached.

The earlier ring (l 120n, no junctions) lost a quarter of its top to the CSCS, from the top code (band 31, fine 255) of `bench/pdr.py`'s free-running deck (runs at 43a0ba9):

| Corner | No CSCS | Switches only (24/12, no CCS) | CCS 20f, switches 12/12 | CCS 20f, switches 24/12 | CCS 22f, switches 28/14 |
|---|---|---|---|---|---|
| tt | 5.59 GHz | | | | 4.09 GHz |
| ss | 5.07 GHz | 4.97 GHz | 4.35 GHz | 3.90 GHz | 3.76 GHz |
| ff | 5.68 GHz | | | | 4.18 GHz |

## Even and odd periods

With one flip an edge, consecutive flips went opposite ways through different devices and kicked opposite pairs of ring nodes, so even and odd periods locked the ring at different phases. That alternation is a square wave of phase at f_ref/2, and a skew dt between the two lock points puts a sideband of 20 log(2 f_out dt) at f_out ± f_ref/2, -32 dBc at 3.1 ps. Injection-only closed runs at revision 296896c (ring, reference buffer and CSCS, codes for 4.0 GHz; not kept in the project) gave 1.40, 2.13 and 1.50 ps at tt, ss and ff, and over 16 mismatch seeds at ss a mean of 2.41 ps, a sigma of 1.36 ps and a worst seed of 4.82 ps (-28.3 dBc), four of them past -32 dBc. The skew also reached the PWC, whose EN slot opens on one period's lock point and closes on the next, as a width bias of dt N f_ref² (1 MHz a ps at N = 16).

Two repairs were open. A calibrated trim would need a bank that moves one flip edge only, with both signs, a range of about ±8 ps and steps of 0.8 ps or less, a search in 8-frame blocks finished before lock is declared, and a toggle that starts every INJECT in a known state. A delay on one drive line does not do, because each flip has one rising and one falling line and the delay moves both flips alike. We took the return flip instead. It removes the alternation and the PWC's bias by construction, at every corner, seed and temperature, with no trim range, polarity or search time to get right. The return is timed from the reference edge, not fired from a ring tap, because a tap would land at a fixed ring phase, add the same advance every period and move the lock point like a frequency offset.

What the pair leaves is the return's offset e from half a cycle, which moves the lock point by about e/(2 - |s|) and makes the two kicks of a period pull slightly apart. Both effects repeat every period, so they reach the reference spur, not the sideband at f_ref/2. Design runs of the injection-only deck (DCO at its 4.0 GHz code, reference buffer, CSCS and the stage-2 loads, three periods, schematic with junction areas, the buffer as committed with this note) gave these times from the first flip to the return:

| Corner, frequency | Half an output cycle | First flip to return | e |
|---|---|---|---|
| tt, 3.5 GHz | 142.8 ps | 143.1 ps | +0.2 ps |
| tt, 4.0 GHz | 125.0 ps | 125.5 ps | +0.5 ps |
| tt, 4.5 GHz | 111.1 ps | 112.3 ps | +1.2 ps |
| ss, 3.5 GHz | 142.9 ps | 140.6 ps | -2.2 ps |
| ss, 4.0 GHz | 125.0 ps | 122.8 ps | -2.2 ps |
| ff, 4.0 GHz | 125.0 ps | 127.9 ps | +2.9 ps |
| ff, 4.5 GHz | 111.1 ps | 116.3 ps | +5.2 ps |

The replicas' gate loads set e, at 3 to 4 ps a fin. A differential capacitor of 0.5 fF across R1's outputs, tried so that part of the load would follow `cap_scale` as the CSCS does, added about 30 ps and was dropped (design runs, same deck).

### Over mismatch (`flip_skew` bench)

The pair repeats the same circuit state every reference period, so its lock point can only alternate if the toggle misses its return or the buffer keeps some state for two periods. `bench/flip_skew.py` measures what is left at ss. Each of seeds 1 to 16 draws DELVTRAND with a 10 mV sigma on every transistor instance of `dco_ring`, `ref_buffer` and `cscs` as drawn (bench/mismatch.py), and each transistor of the buffer and the CSCS is also moved by +10 mV alone for a sensitivity sum. A run whose switch does not flip exactly twice in every period fails the bench, because a missed return would bring the alternation back at full size. The bench prints each seed's alternation, its sideband at f_ref/2 and the PWC's width bias. The rows `flip_skew_seeds` and `flip_skew_4sigma` hold the worst seed and the nominal alternation plus 4 sigma (the larger of the seeds' and the sensitivity sum's) to -32 dBc.

A closed run costs about 300 CPU-s for ten periods at ss, so the bench measures the kick instead. It runs the buffer and the CSCS alone, with `osc` and `oscb` driven by B sources that hold nine harmonics of the free ring's `p1` and `n1` at its 4.0 GHz code, placed so that the first flip lands at the lock phase. A reference period is four ring cycles, half of it high, and the buffer flips at the same times as with a 4 ns period, within 0.1 ps. Of three edges the first only brings the buffer into its periodic state, and the other two are compared. Each period's kick is the charge into `osc` less the charge into `oscb` over one ring cycle, counted positive over the half cycle centred on the lock phase and negative over the other half, which holds the return. A differential kick moves the ring's phase one way while `p1 - n1` rises and the other way half a cycle later, so the two flips count with opposite signs. The halves are fixed to the ring's phase, so the charge that the switch's capacitance takes and gives back every cycle counts alike in every period. Runs with the flips moved 5 ps either way against the ring give the kick's slope, and the even/odd skew of the kick over that slope is the even/odd skew tau of its time.

A kick time that alternates by tau settles the lock point into an alternation of tau |s| / (2 - |s|), from the map x' = x + s (x + tau_k) of the ring's phase at the kick, where s is the PDR's slope at the lock point. The bench measures s itself. It tunes the ring, records the buffer's flips with `osc` and `oscb` held at the ring's mean level, and replays them into the ring through ideal sources with `pdr.pdr`'s measure. Three kicks spread over the 180 degrees in which the pair's PDR repeats find its falling zero, two more 10 degrees either side of it bracket it, and the parabola through the three kicks nearest the zero gives s. A replayed kick costs a third of one with the buffer in the deck. With the 8 fF CSCS the replay gave the buffer's own slope within 1% (-0.747 against -0.749 degrees a degree between 127 and 186 degrees), with the whole PDR 3.4 degrees higher (design runs at ss, not kept).

We checked the short measure three ways at ss.

| Check | Closed run | Short measure |
|---|---|---|
| Single-flip buffer and CSCS of 296896c, nominal, on the present ring at its 4.0 GHz code (band 16, fine 97) | 2.12 ps | 1.79 ps (kick skew 1.84 ps, s = -0.986) |
| Pair, nominal and seeds 4, 7, 13 and 14, each drawn on ring, buffer and CSCS, each ring tuned to 4.0 GHz | 0.0002 ps or less | 0.00014 to 0.00018 ps |
| Pair, nominal, reference edges moved by +1 and -1 ps on alternate periods, a kick skew of 2 ps | 2.02 ps | 1.99 ps (2 ps times 0.994) |

Each closed run is `pdr.deck` for ten periods with the ring at its code, and its alternation is that of the ring edge half a period after each reference edge over the last six periods. For the single-flip buffer the deck took the old ports, and the two schematics were netlisted by the Makefile's xschem command into a temporary folder. The second row is `python3 bench/flip_skew.py --closed 0 4 7 13 14`. The first and the third ran as one-off scripts around the bench's functions, not kept. The pair's rows ran with `ref_buffer.sch` at blob 0c304c4, and their closed runs settled to within 0.001 ps by the fourth period. At the nominal code, before each seed's ring was tuned again, seeds 4 and 14 did not lock and seed 13 locked at N = 16.5, 33 ring edges in two periods (blob ceccf48). The pair's PDR repeats every half cycle, so injection alone holds the ring at N + ½ as readily as at N when the ring starts nearer there.

Our first short measure held `osc` and `oscb` at 0.1 and 0.3 V and took each flip's time as the centroid of its charge. On the single-flip buffer it gave 0.59 ps against the closed run's 2.12 ps, because at the lock point the two flip directions differ more in the charge they leave than in when they switch. Replaying each direction into the ring at the lock phase gave 1.68 ps, and driving the switch's nodes with the ring's waveform, as the bench does, 1.79 ps.

BSIM-CMG through OSDI sets no time step of its own, so the step ceiling sets the accuracy. On the single-flip buffer the short measure's kick skew came out 1.84, 1.73 and 0.84 ps at ceilings of 2, 5 and 10 ps. The bench records the flips for the kicks at 2 ps and runs the nominal and the seeds at 5 ps. The sensitivity runs take 10 ps with reltol 3e-3, at which the pair's periods still repeat within 0.0002 ps, but a real skew would read at half its size. The sensitivity sum therefore shows that no single transistor breaks the repetition rather than sizing one that would. The ring's 16 transistors are drawn in the seeds but not moved alone, since the block deck holds the ring as its free waveform. We have not run tt, ff or other temperatures.

Results from `signoff sim signoff/datum_inject.toml flip_skew --corner ss`, schematic, with `ref_buffer.sch` at blob e35f54e and `cscs.sch` as at 296896c (CCS 16 fF):

| Figure | Value |
|---|---|
| 4.0 GHz code, vring | band 16, fine 98 (3.99997 GHz), 0.395 V |
| Lock phase, PDR slope s | 25.2 degrees, -0.997 |
| First flip after `ref_in`, return after the first | 282.0 ps, 120.3 ps (sigma 5.7 ps over the seeds) |
| Nominal alternation | 0.00019 ps (-116.2 dBc) |
| Seeds' alternation | 0.00016 to 0.00021 ps, signed mean -0.00019 ps, sigma 0.000012 ps |
| Sensitivity sum over 159 transistors | sigma 0.000017 ps |
| `worst_half_spur_dbc` | -115.6 dBc |
| `half_spur_4sigma_dbc` | -113.6 dBc |
| PWC width bias, worst seed | 0.0002 MHz |

Every alternation here is the measure's own floor. The even/odd charge of every run lies within 0.0003 fC of zero with the same sign, and no transistor moved alone changes it by more than 0.00001 ps. Three `signoff sim` runs took 392 to 508 CPU-s with the machine's 8 cores shared at a load of 4 to 6, and a run by hand 596 CPU-s at a load of 14, against the bench's 10 minutes. The sensitivity runs take two thirds of that.

## Lock range from the PDR

Let phi be the ring's phase at a flip, measured from the rising crossing of `osc - oscb`, and PDR(phi) the phase advance that one kick leaves once the ring has settled. Between two kicks a free-running offset fERR adds 360 fERR/f_ref degrees, so at the next kick the phase is phi + PDR(phi) + 360 fERR/f_ref. A lock point needs PDR(phi) = -360 fERR/f_ref, and it is stable where the PDR falls with a slope between -2 and 0. The ring therefore locks for

    -f_ref Pmax/360 <= fERR <= -f_ref Pmin/360,    lock range = f_ref Ppp/360

as long as the falling branch joins Pmax to Pmin within that slope. At f_ref = 250 MHz a Ppp of 70 degrees is 48.6 MHz. This is the published relation fLR = f0 Ppp/(2 pi N) with f0/N = f_ref. The bench prints the Ppp figure and the span of the sampled falling branches, and `lock_range_mhz` is the latter.

The PDR repeats every 180 degrees, because the two flip directions are the same circuit mirrored. It need not be centred on zero. A kick that reduces the ring's swing also shortens the next few cycles while the swing recovers (about two cycles of time constant in this ring), so every kick carries some advance. The centre of the lock range (`lock_center_mhz`) shows it. The FTL can only settle at zero offset if the PDR crosses zero on its falling branch, and the spur grows with the PDR value at the lock point, so a PDR that never crosses zero is a failure even with a large Ppp. `lock_centre_pct` gives where zero offset lies in the lock range, from its low-frequency edge: with the stable branches spanning Smin to Smax it is Smax/(Smax - Smin). We aim for 25 to 75%, so that the ring at zero offset has a quarter of the range on either side.

## Benches

`bench/pdr.py` is a command bench (`common.context(name="pdr")`). It does the following:

1. Runs the toggle alone from either start state, three reference edges with `inj_en` low, four enabled and three held again. It fails unless the toggle rests in state 0 while held, flips twice on every enabled edge, never while held, and starts each enabled stretch by raising `inj_p`.
2. Finds the band and fine code that put the ring nearest 4.0 GHz, with the CSCS on `p1`/`n1` and exact copies of the first two stages of the divider, the frame counter and the output buffer on `p2` and `n2` (bench/common.py `dco_at_code`). It fails when the ring cannot get within 20 MHz.
3. Runs the free ring once and then once per kick phase (24 over one cycle, `--phases` to change), each one rising reference edge through 200 ohms with a 20 ps edge, which must make exactly two flips. The phase is that of the first flip, and the shift is read 2 ns after it, each kicked edge against the two free-running edges around it, and must have settled within 2 degrees, or the run fails. The same sweep on every second phase starts the toggle in state 1, so the pair comes in the other order, and the two sweeps' lock points on the same phases give `flip_skew_ps`.
4. Runs 12 reference periods with the ring 10 MHz above 4.0 GHz and ends 0.3 ns after the last. Every one of the last 8 periods must hold exactly 16 ring edges and two flips. It prints the wander and the even/odd alternation of the ring edge half a period after each reference edge, the time from each first flip to its return against half a ring cycle, and narrowband-PM estimates of the sidebands at f_ref and f_ref/2 from every ring edge's deviation from a straight line, which say nothing about noise.

Every run starts the ring and the toggle from one `.ic`, because the TSPC's operating point is otherwise arbitrary and the sweep's free run must match every kicked run up to the kick. Every node also gets 1 GΩ to ground (`rshunt`), as in the loop's decks. Kick runs go four at a time.

## Results

With the return flip, from `signoff sim signoff/datum_inject.toml pdr --corner ss` at revision 42c2f6e (schematic):

| Figure | Own order (toggle from 0) | Other order (toggle from 1) |
|---|---|---|
| Ppp | 144.2 degrees | 144.2 degrees |
| PDR min / max | -45.8 / 98.3 degrees | |
| lock_range_mhz | 100.1 MHz | |
| lock_centre_pct | 68.2% | |
| Lock phase (12 common phases) | 194.8 degrees | 195.3 degrees |
| flip_skew_ps | -0.30 ps | |

The closed run of the same bench, with the ring 10 MHz above 4.0 GHz (band and fine 16, 119), held 16 ring edges and two flips in every one of its last 8 periods, at 4.00006 GHz. Its wander was 0.0000 ps and its even/odd alternation 0.0000 ps, the return came 122.8 ps after the first flip against a half cycle of 125.0 ps, and the narrowband-PM estimates were -28.5 dBc at f_ref, which is the sawtooth of its 10 MHz offset (20 log(10/250) = -28 dBc), and -66.4 dBc at f_ref/2.

The `loop` bench's runs in the CI run of 05c1f31 (schematic) gave a wander of 0.065, 0.027 and 0.388 ps, a reference spur of -45.7, -53.1 and -44.0 dBc and a sideband at f_ref/2 of -92.5, -98.5 and -73.9 dBc (tt, ss, ff). Its 8-phase PDR at the calibrated code gave Ppp of 138.1, 93.1 and 108.3 degrees and a first flip 246, 283 and 229 ps after `ref_in`.

### Single flip

The tables below describe the buffer before the return flip.

Present sizes (CCS 16 fF, switches 64/32, drivers 28, twin flop) on the l 60n ring, from `signoff sim signoff/datum_inject.toml pdr --corner C` (24 phases), schematic, at revision d0fefec (ss at -40 C at 78bb21f):

| Corner | Code | f_free | Ppp | PDR min / max | lock_range_mhz | lock_center_mhz | lock_centre_pct | cpu_s |
|---|---|---|---|---|---|---|---|---|
| ss, 0.665 V, 125 C | band 17, fine 66 | 3.9939 GHz | 92.6 deg | -25.8 / 66.8 deg | 64.3 | -14.2 | 72.1% | 506 |
| ss, 0.665 V, -40 C (`--at temp=-40`) | band 15, fine 106 | 3.9947 GHz | 135.8 deg | -64.7 / 71.1 deg | 94.3 | -2.2 | 52.4% | 419 |
| tt, 0.7 V, 25 C | band 10, fine 144 | 3.9918 GHz | 121.0 deg | -57.3 / 63.7 deg | 84.0 | -2.2 | 52.6% | 506 |
| ff, 0.735 V, -40 C | band 6, fine 136 | 3.9926 GHz | 127.1 deg | -64.6 / 62.5 deg | 88.3 | +0.7 | 49.2% | 498 |

These runs predate the shared DAC path and the stage-2 input copies of c165541. On the present design the CI run of e74bffc gave a lock range of 64.0 MHz at ss, 125 C, with zero offset at 73.1% of it (`pdr` bench, README). In the runs above the row `lock_range` (40 MHz) is met at ss with 64.3 MHz, Ppp is above the 70 degrees we aimed for, and a ring at zero offset sits at 72% of the lock range, inside the middle half but close to its upper quarter. The PDR falls through zero at about 198 and 18 degrees of ring phase at ss, 125 C. Cold, the same corner pulls much harder, so 125 C is the end that sets the row. The closed run (`--closed`) has not been repeated on the new ring, so the table below still describes the old one.

Before the re-plan (CCS 22 fF, switches 28/14, l 120n ring, no junction areas), schematic, runs at 983d5be:

| Run | Corner | Code | f_free | Ppp | PDR min / max | Lock range | Centre |
|---|---|---|---|---|---|---|---|
| `bench/pdr.py` (24 phases) | tt | band 30, fine 176 | 3.9996 GHz | 113.1 deg | -50.0 / 63.2 deg | 78.6 MHz | -4.6 MHz |
| `bench/pdr.py --phases 24 --codes 28,138`, DCO widened by an ideal 180 µA into `vring` | ss | band 28, fine 138 | 4.0000 GHz | 66.2 deg | -6.1 / 60.1 deg | 46.0 MHz | -18.8 MHz |
| `bench/pdr.py` (real DCO) | ss | none | fails, 4.0 GHz out of reach | | | | |

`bench/pdr.py --closed` at tt on the old ring (9.9 MHz above 4.0 GHz in its short tuning run, band 30, fine 204), at 983d5be:

| Figure | Value |
|---|---|
| flips with `inj_en` high / low | 4 / 0 |
| ring over the last 8 periods | 3.99968 GHz, 128 edges in 8 periods (no slip) |
| phase wander, last 8 periods | 2.25 ps peak to peak |
| even/odd alternation of that edge | 0.85 ps |
| spur estimate at f_ref / at f_ref/2 | -37.3 / -46.7 dBc |
| ref_buffer power | 2.1 µW |

The edge half a period after each reference edge still crept by about 0.5 ps a period at the end of that run, because the old DCO's bias filter (100 kΩ and 1 pF) was still settling.

Earlier sizes, for comparison (schematic, single toggle flop, runs at 43a0ba9):

| Sizes | Run | Corner | Ppp | Lock range | Centre |
|---|---|---|---|---|---|
| CCS 20f, switches 12/12 | `bench/pdr.py --phases 8` | tt | 72.7 deg | 50.5 MHz | -11.0 MHz |
| CCS 20f, switches 12/12 | `bench/pdr.py` (24 phases) | ss | 41.6 deg, no zero crossing | 28.9 MHz | -16.4 MHz |
| CCS 20f, switches 24/12, DCO widened by 100 µA | `bench/pdr.py --phases 8` | ss | 65.7 deg | 45.6 MHz | -16.2 MHz |
| CCS 22f, switches 28/14, DCO widened by 180 µA | `bench/pdr.py --phases 8` | ss | 74.6 deg | 51.8 MHz | -15.5 MHz |
| CCS 24f, switches 32/16, DCO widened by 150 µA (3.93 GHz) | `bench/pdr.py --phases 8` | ss | 84.6 deg | 58.8 MHz | -14.7 MHz |
| CCS 22f, switches 28/14 | `bench/pdr.py` (24 phases) | tt | 124.7 deg | 86.6 MHz | -0.8 MHz |

Eight phases are too coarse at ss, where the PDR's minimum is narrow. The same circuit gave 74.6 and 57.7 degrees from two eight-point runs whose samples fell 9 degrees apart, so only 24-point figures count.

## Design failures

The figures here come from runs of the circuit before each fix, made between revisions 43a0ba9 and d0fefec and not kept.

**A 1 fF CCS stopped the ring.** On an early small ring (l 40n, a few fins), 1 fF with one-fin switches was already a strong kick, and some kick phases left the ring latched. The ring has since grown to about 60 fF a node, and CCS was scaled to match.

**PDR without a zero crossing.** With 6 to 8 fin switches and 30 fF, the PDR ran from +23 to +64 degrees at tt, a lock range entirely below N f_ref with no lock at zero offset. With 12-fin switches the same happened at ss (+2.8 to +44.3 degrees), where the switches are weaker. The cause is the RC lag of CCS behind the ring. On the old ring, switches of 28/14 fins put the minimum below zero at ss.

**The PDR stopped crossing zero again on the new ring.** With CCS and switches scaled in proportion to the smaller ring (16 fF, 20/10), the PDR at ss ran from +4.2 to +57.8 degrees (`pdr` bench, 24 phases), so a ring at zero offset could not lock and the range was only 37.3 MHz. The switches carry a larger share of the pulling at l 60n, and 64/32 brought the minimum to -25.8 degrees (see the sizing table above).

**A fast bias broke the settling check.** Once the DCO's bias settled in a few ns, the free-running ring was still speeding up by a few MHz during the 4 ns runs, and comparing the kicked edges with a straight line through the free run's first edges read up to 2.3 degrees of spread, so the sweep failed. Each kicked edge is now placed between the free run's own edges around it, which removes any drift the two runs share.

**CCS loading moved the tuning curve.** 30 fF with 16-fin switches cut the top of the DCO from 5.5 GHz to 3.85 GHz at tt. We could not cut the load without losing the pulling strength, so 22 fF with 28/14 switches was kept and the DCO had to grow its range. The re-planned DCO takes the present CSCS into its tuning curve.

**Every other reference period locked 8 ps apart.** The first closed run at tt held the ring, but the ring edge alternated by 8 ps between even and odd periods, an estimated -24.6 dBc spur at f_ref/2. Both drives came from one TSPC output, whose rising edge is one stage slower than its falling edge, and a single-kick PDR taken with the other flip direction sat about 7 degrees lower. The twin flop and its dummy load bring the two directions within about 1 ps, and the alternation fell to 0.85 ps (-46.7 dBc).

**Even and odd periods locked apart.** With one flip an edge, even and odd periods locked 1.4 to 2.1 ps apart nominally and up to 4.8 ps over mismatch (Even and odd periods). The return flip removes it.

**A short pulse died in the replica stages.** The first return path fed R0 a 26 ps pulse. A replica stage needs about as long as its own delay, some 60 ps, to flip its latch, so the pulse never got past R1 and the toggle flipped once an edge. The replicas now delay edges of a pulse some 230 ps wide.

**A 21 ps clock pulse flipped the toggle twice.** The TSPC's output node only reached 0.37 V before its clock fell, and the keeper pulled it back, so each pulse made two flips. The clock pulses are now about 35 ps, from three inverters of l 50n.

**The replicas stepped the ring's phase at the reference's falling edge.** Driven by the reference level, the replicas switched at both edges, and the charge they took from `vring` at the falling edge stepped the ring's phase by 4.4 ps in the middle of every period. The `loop` bench at tt read -28.1 dBc at f_ref (design run, not kept). A pulse now drives them, so they switch only near the rising edge, and the design runs of the table above gave spur estimates of -58.0, -59.4 and -44.0 dBc (tt, ss, ff, ring edges over two periods).

**The second level shifter failed at -40 C.** At ff, -40 C the NMOS of an 8-fin shifter barely overcame its 20n pull-up at the ring's swing of 0.34 V, took 74 ps, and in one period did not flip at all, so the return was lost. The shifters now have 12-fin NMOS against 1-fin PMOS of l 40n.

**The return came late at ff.** With R0 driven from `vdd` levels, R0's edge reached its shifter faster than R2's edge reached the other, and e was +12.4 ps at ff against -0.4 ps at ss. An entry stage now brings the pulse to the ring's swing, so both shifters see edges from stages driven alike, and the spread of e over corners fell to 5 ps.

**The injected edge moved a ring cycle off the frame.** With the PFD still on `ref_in`, ACQUIRE would leave fb_clk next to the reference and the first flip, some 245 ps later, a ring cycle after the edge that launches fb_clk, where the counter's EN slot no longer straddles it. The `loop` bench had hidden this, because it places its first reference edge from a divider edge of the start run: its transistor run at tt (design run, not kept) locked with fb_clk 176 ps behind `ref_in` and the PFD's late bit high in every period, a phase that ACQUIRE would not leave. The PFD now takes `ref_late`, and the bench's start takes the lock point that leaves fb_clk next to it.

**CCS halved moved the tuning curve.** See the CSCS section: 8 fF put 3.5 GHz out of the worst seed's range at ff.

**Stale waveforms and arbitrary start states.** An early sweep script read the previous run's waveform file after ngspice had failed, and the TSPC settled in either state from one run to the next. The bench now deletes every waveform after reading it, fails on any ngspice error or missing measure, and starts both flops and the ring from one `.ic`.

## Open points

- The return's offset from half a cycle moves with mismatch: over 16 seeds at ss its sigma is 5.7 ps (`flip_skew` bench). It pushes the two kicks of a period apart, which reaches the reference spur, not the sideband at f_ref/2. No bench holds the reference spur over mismatch yet; the trim bench is to print each seed's estimated sideband.
- The PWC reads the kicks' own disturbance in its EN slot, since the return lands inside it. That term stands in the FTL's zero, and the trim bench is to take it once from the nominal injected ring, as planned for the single flip.
- Injection alone holds the ring at N + ½ as readily as at N (the pair's PDR repeats every half cycle), so the loop relies on ACQUIRE to bring the ring to N first. The `pdr` bench's closed run fails on any period without 16 ring edges.
- The falling branches stay clear of the slope of -2 at which lock turns into a two-period cycle, and the pair multiplies an error by about (1 + s)² a period.
- tt and ff at their other temperatures have not been run for the PDR. The return's offset at 3.5 and 4.5 GHz was run at tt, ss and ff only in the design runs above.
- The CSCS loads stage 1 with 16 fF and 96 switch fins, so the DCO's tuning curve must always be taken with it (`bench/dco.py` does).
