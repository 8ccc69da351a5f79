# DCO design notes

The DCO is a two-stage pseudo-differential ring whose only supply is the node vring. Two PMOS current DACs and a fixed base current feed vring, and the ring settles at whatever voltage lets it draw that current, so the code sets the frequency. All figures below come from the schematic.

## Structure

| Leaf | Ports | Contents |
|---|---|---|
| dco_ring | vring vss p1 n1 p2 n2 | four main inverters (nfin 160, l 120n) and two latches of half size, p1 = not n2, n1 = not p2 |
| dco_band_dac | vdd vbias band[4:0] vring | base source of 80 fins, binary sources of 10 to 160 fins (l 40n), switches as wide as their sources, one input inverter a bit |
| dco_fine_dac | vdd vbias fine[7:0] vring | local bias scaled by 1/19, binary sources of 1 to 128 fins, switches of 1 to 16 fins, one input inverter a bit |
| dco_bias | vdd vss vbias | weak-inversion beta multiplier (8:1, R = 5k), start-up, 100k and 1p filter |

The level above is spice/dco.sp (`dco vdd vss band[4:0] fine[7:0] p1 n1 p2 n2`, buses MSB first).

One DAC fin carries about 1.8 µA at tt. A band step is 10 fins (18 µA) and the whole fine range is 255/19 fins (24 µA), so the fine range is 1.34 band steps in current at every corner. Because the ring's frequency goes roughly as the square root of its current, both steps shrink in Hz towards the top bands, but their ratio holds.

## Results

Tuning curve from the sweep in `bench/dco.py`, schematic. The tt row at 25 C is the default run (`python3 bench/dco.py`), and the other rows are the same sweep with the corner's header at each end of the temperature range.

| Corner | target_inside_mhz | band_overlap_pct | kdco_mhz_per_step | f_min_ghz | f_max_ghz | 4.0 GHz code | power_mw |
|---|---|---|---|---|---|---|---|
| tt, 25 C | 28.1 | 32.2 | 0.574 | 2.49 | 5.52 | band 11, fine 206 | 0.287 |
| tt, -40 C | 40.2 | 31.1 | 0.550 | 2.20 | 5.38 | band 14, fine 142 | 0.250 |
| tt, 125 C | 50.9 | 35.8 | 0.570 | 2.77 | 5.41 | band 10, fine 89 | 0.359 |
| ss, -40 C | 22.0 | 29.0 | 0.485 | 2.05 | 5.12 | band 16, fine 210 | 0.220 |
| ss, 125 C | 22.2 | 34.9 | 0.477 | 2.59 | 5.03 | band 13, fine 84 | 0.317 |
| ff, -40 C | 37.5 | 29.7 | 0.604 | 2.36 | 5.59 | band 12, fine 128 | 0.290 |
| ff, 125 C | 33.7 | 36.9 | 0.631 | 2.94 | 5.65 | band 8, fine 96 | 0.417 |

Kdco at the 4.0 GHz code therefore stays within 0.48 to 0.63 MHz a step, which is ±14% around 0.55.

Single-code deck `bench/dco.sp` (band 11, fine 206, tt, 0.5 ps steps, 20 cycles after 4 ns): 4.001 GHz, 0.287 mW, vring 0.40 V, swing 0.39 V.

The sweep takes about 3 CPU-minutes a corner. It runs coarse 5 ps steps over three cycles a code, which agrees with the 0.5 ps deck within 2 MHz. The Kdco and power points use eight cycles.

## Design failures and fixes

**Ring far too fast at l = 40n.** A ring of 40n devices ran at 10 GHz with vring held at 0.45 V (ring alone, tt) and needed vring near 0.3 V for 4 GHz, deep in the starved region. We lengthened every ring device to 120n, which puts 4 GHz at vring = 0.40 V and also cuts flicker. The width then sets power and node capacitance (about 0.29 mW at 4 GHz).

**Frequency goes as current to the power 0.44 to 0.5.** A linear binary DAC therefore gives 290 MHz bands at the bottom and 60 MHz bands at the top. We put 4.0 GHz near band 11 rather than 16, because the range above 4 GHz is the one that runs short at ss and 125 C. The fine DAC scales with the band DAC in current, so the overlap is the same in every band.

**Diode and resistor bias spread the frequency from 0.81 to 1.19 of tt** (bench/dco.py code runs at band 16, fine 128, every corner at both temperatures). With I = (vdd - Vsg)/R the current falls at low supply and high R, while the ring itself is slowest per microampere when hot. That spread needed more than 31 bands at Kdco = 0.5 MHz. A beta multiplier in weak inversion gives a current close to PTAT over R, which rises where the ring is slow (hot) and falls where it is fast (cold). At band 13, fine 0 the spread became 0.89 to 1.08 in the same runs.

**Start-up resistor was 2 milliohms.** It was written `2M`, which SPICE reads as milli, so the start-up device stayed fully on and doubled the bias current. It is now `2meg`.

**Fine MSB switch of one fin starved its source.** The nominal fine DAC stepped back by 5 LSB at code 127 to 128, because a one-fin switch could not pass the 12 µA of the MSB without pushing its source into triode. The switches now scale with their bits (1 to 16 fins), and the band switches are as wide as their sources. The nominal steps now lie within 0.97 to 1.03 LSB (DC sweep into vring held at 0.40 V, tt).

**Top bands lost headroom at ss.** At 0.665 V and 125 C vring climbs past 0.55 V on the top bands, and DAC cells with 3 fins a unit dropped out of saturation (f_max 4.63 GHz, bench/dco.py code run at band 31, fine 255). We doubled the fins per unit current, which lowers Vsg and Vdsat. f_max at ss and 125 C is now 5.03 GHz.

## Open points

- The DAC leaves have no vss port, so their input inverters, the fine DAC's local sink mirror and the wire loads return to the global node 0. This is correct wherever vss is node 0.
- Each binary cell is one device, so one threshold offset scales a whole bit. The fine cells run near 0.1 µA a fin, in weak inversion, where 10 mV moves a cell's current by about 30%. A DC sweep with 10 mV sigma on every device (seeds 1 to 5, tt) gave LSBs from 42 to 171 nA and worst steps from -3.5 to -113 LSB, mostly at code 127 to 128. The fine DAC is therefore not monotonic under mismatch, and its gain spreads widely from part to part. Longer fine devices (800n) helped little. A fix needs resistors, which carry no mismatch here, or unary unit cells for the upper bits.
- From I/(4·V·f) at the 4 GHz code, each ring node carries at most about 60 fF. The injection capacitor must be sized against that.
- Noise has not been simulated. The ring burns about 0.29 mW of the 1.5 mW budget, which leaves room for a wider ring if the jitter estimate asks for it.
