# Injection path design notes

The reference reaches the ring through two leaves. `ref_buffer` squares the reference and toggles a pair of complementary switch drives on every rising edge. `cscs` uses those drives to swap a charge-storing capacitor (CCS) across one pair of ring nodes. The technique is the charge-stored complementary switch of "A 285-fsrms Integrated Jitter Injection-Locked Ring PLL with Charge-Stored Complementary Switch Injection Technique" (Section II.1). Every figure below comes from the schematic.

| Leaf | Ports (netlist order) |
|---|---|
| ref_buffer | vdd vss ref_in inj_en inj_p inj_n |
| cscs | vdd vss osc oscb inj_p inj_n |

Connect `osc` to `p1` and `oscb` to `n1`. Stage 2 already carries the divider, the PWC counter and the output buffer, so putting the CSCS on stage 1 spreads the load over both stages.

## ref_buffer

Two inverters square `ref_in` into the clock of two TSPC flops. The first flop's data comes from a small transmission-gate mux. With `inj_en` high it takes the flop's inverted output, so the flop toggles on each rising reference edge. With `inj_en` low it takes the true output, so every edge reloads the same state and the outputs hold still. The dynamic nodes are therefore refreshed every reference period in both modes. `inj_en` enters through two inverters of its own.

The second (twin) flop samples the complement of the same data, so its output is always the inverse of the first. `inj_p` comes from the first flop and `inj_n` from the twin, each through an always-on transmission gate and two tapered inverters (nfin 7, then 28). A TSPC output rises one stage later than it falls, and with both outputs taken from one flop every other flip came about 4 ps late. With two flops each flip has one rising and one falling line, so both flip directions cross at the same time. The twin also carries a dummy copy of the mux and data load that the first flop drives, because without it `inj_n` rose 3.5 ps earlier than it fell. The dummy gates are one 3-fin PMOS and one 2-fin NMOS, each standing for the two gates it copies. A one-off deck with the buffer alone at tt at revision a8d68ec (reference through 1 kOhm, 10 fF on each output, not kept in the project) gave the same crossings with the four separate dummy devices and with the two merged ones, within 0.001 ps: inj_p 67.2 and 68.85 ps after the reference edge and inj_n 68.34 and 65.79 ps, on alternate edges.

Each TSPC output node floats for the whole 2 ns low phase of the reference, so a weak keeper (nfin 1, l 60n) holds it. A cross-coupled pair (nfin 7) between `inj_p` and `inj_n` pulls their crossings together. The two flip directions now land within about 1 ps of each other at tt, and the delay from `ref_in` to the flip is about 52 ps (runs at 29ba1c2, before the junction areas and the present CSCS).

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

### Load on the ring

CCS stays across the ring pair between flips, so it loads the ring all the time, whether injection is enabled or not. This load is the price of the pulling strength. A larger kick and a heavier load both come from the same tracked capacitance, and a resistance that hides the capacitor from the ring also delays its charge. The DCO's tuning curve is therefore always taken with the CSCS attached.

The earlier ring (l 120n, no junctions) lost a quarter of its top to the CSCS, from the top code (band 31, fine 255) of `bench/pdr.py`'s free-running deck (runs at 43a0ba9):

| Corner | No CSCS | Switches only (24/12, no CCS) | CCS 20f, switches 12/12 | CCS 20f, switches 24/12 | CCS 22f, switches 28/14 |
|---|---|---|---|---|---|
| tt | 5.59 GHz | | | | 4.09 GHz |
| ss | 5.07 GHz | 4.97 GHz | 4.35 GHz | 3.90 GHz | 3.76 GHz |
| ff | 5.68 GHz | | | | 4.18 GHz |

## Lock range from the PDR

Let phi be the ring's phase at a flip, measured from the rising crossing of `osc - oscb`, and PDR(phi) the phase advance that one kick leaves once the ring has settled. Between two kicks a free-running offset fERR adds 360 fERR/f_ref degrees, so at the next kick the phase is phi + PDR(phi) + 360 fERR/f_ref. A lock point needs PDR(phi) = -360 fERR/f_ref, and it is stable where the PDR falls with a slope between -2 and 0. The ring therefore locks for

    -f_ref Pmax/360 <= fERR <= -f_ref Pmin/360,    lock range = f_ref Ppp/360

as long as the falling branch joins Pmax to Pmin within that slope. At f_ref = 250 MHz a Ppp of 70 degrees is 48.6 MHz. This is the published relation fLR = f0 Ppp/(2 pi N) with f0/N = f_ref. The bench prints the Ppp figure and the span of the sampled falling branches, and `lock_range_mhz` is the latter.

The PDR repeats every 180 degrees, because the two flip directions are the same circuit mirrored. It need not be centred on zero. A kick that reduces the ring's swing also shortens the next few cycles while the swing recovers (about two cycles of time constant in this ring), so every kick carries some advance. The centre of the lock range (`lock_center_mhz`) shows it. The FTL can only settle at zero offset if the PDR crosses zero on its falling branch, and the spur grows with the PDR value at the lock point, so a PDR that never crosses zero is a failure even with a large Ppp. `lock_centre_pct` gives where zero offset lies in the lock range, from its low-frequency edge: with the stable branches spanning Smin to Smax it is Smax/(Smax - Smin). We aim for 25 to 75%, so that the ring at zero offset has a quarter of the range on either side.

## Benches

`bench/pdr.py` is a command bench (`common.context(name="pdr")`). It does the following:

1. Finds the band and fine code that put the ring nearest 4.0 GHz, with the CSCS on `p1`/`n1` and exact copies of the first two stages of the divider, the frame counter and the output buffer on `p2` and `n2` (bench/common.py `dco_at_code`). It fails when the ring cannot get within 20 MHz.
2. Runs the free ring once and then once per kick phase (24 over one cycle, `--phases` to change). Each kick is one rising reference edge through 200 ohms with a 20 ps edge. The shift is read 2 ns after the kick, each kicked edge against the two free-running edges around it, and must have settled within 2 degrees, or the run fails. The free run goes on two cycles longer than the kicked runs, so a late edge still has free edges on both sides.
3. Prints `ppp_deg`, `pdr_min_deg`, `pdr_max_deg`, `lock_range_ppp_mhz`, `lock_range_mhz`, `lock_center_mhz` and `lock_centre_pct`.

`python3 bench/pdr.py --closed` checks the toggle alone (four enabled edges, then three with `inj_en` low) and then runs 20 reference periods with the ring set 10 MHz above 4.0 GHz. It prints the spread of the ring edge half a period after each reference edge over the last 8 periods (`phase_wander_ps`), the even/odd alternation of that edge, the locked ring frequency, the buffer's power and spur estimates at f_ref and f_ref/2. It fails unless the toggle flips on all four enabled edges and on none of the held ones. The estimates take the f_ref and f_ref/2 harmonics of every ring edge's deviation from a straight line over those 8 periods and apply narrowband PM, so they say nothing about noise.

Every run starts the ring and the toggle from one `.ic`, because the TSPC's operating point is otherwise arbitrary and the sweep's free run must match every kicked run up to the kick. Every node also gets 1 GΩ to ground (`rshunt`), as in the loop's decks. With the search for 4.0 GHz, a sweep of 24 phases took about 20 CPU-minutes at tt on the old ring (983d5be), and the closed run about 18. The `pdr` bench at ss took 336 and 481 CPU-s in the CI runs of ee3df5a and e74bffc.

## Results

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

**Stale waveforms and arbitrary start states.** An early sweep script read the previous run's waveform file after ngspice had failed, and the TSPC settled in either state from one run to the next. The bench now deletes every waveform after reading it, fails on any ngspice error or missing measure, and starts both flops and the ring from one `.ic`.

## Open points

- At ss a ring at zero offset sits at 72% of the lock range (73.1% in the CI run of e74bffc), so the margin to the upper quarter is small. Wider switches move it further down at the cost of load (the sizing table), and the DCO would then need more current again.
- The falling branches stay clear of the slope of -2 at which lock turns into a two-period cycle: their steepest sampled segment is about -1.2 at ff and tt (runs at d0fefec).
- tt and ff at their other temperatures and mismatch have not been run for the PDR. The closed injection run and the spur at zero offset have not been repeated on the new ring.
- The CSCS loads stage 1 with 16 fF and 96 switch fins, so the DCO's tuning curve must always be taken with it (`bench/dco.py` does).
