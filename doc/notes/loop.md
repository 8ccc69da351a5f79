# Closed-loop notes

The loop is closed in `bench/loop.py`, which serves the command benches `model` and `loop`. Both calibrate
the ring first. The ring deck of `bench/pdr.py` (DCO, CSCS, reference buffer and the loads of stage 2) finds the
band and fine code for 4.0 GHz, the fine gain there and the size of a band step in fine codes. One injection
kick swept over eight ring phases gives the PDR, its falling zero (the lock phase) and the delay from `ref_in` to
a flip. The `loop` bench then runs the whole analog top (`spice/datum_inject_analog.sp`) on transistors with the
logic in d_cosim, in two transistor runs:

1. A free run of 15 ns with the reference held low. It gives the ring's frequency in place and the first
   `fb_clk` edge after which the sequencer has turned injection on. If the ring is more than 5 MHz off, band and
   fine are moved together and the free run is repeated once.
2. The closed run. Its first reference edge is placed on the ring edge that also clocks the divider, 30° past
   the lock phase, so the PWC's EN slot has the injected edge in its middle. Ten reference periods follow. The
   last eight give the output phase wander, the reference spur (FFT over whole periods of `clk_out`) and the
   supply power.

## Swaps from the behavioural loop

| Step | Result |
|---|---|
| every block behavioural, RTL in d_cosim (`bench/behavioural_loop.sp`, tt) | locks from −30° in 2 periods at N = 14, 16 and 18, wander about 1 ps |
| transistor `ref_buffer` into the behavioural ring | one flip is 0.999 of a kick, 47 ps from `ref_in` |
| transistor `cscs` with the behavioural DCO | fails: the stand-in reads the CSCS's steady plate current as kicks, so the DCO and the CSCS are swapped as a pair |
| transistor DCO and CSCS (`bench/pdr.py --closed`, tt) | locked at 3.9995 GHz over 20 periods from 9.8 MHz off |
| whole top on transistors (`bench/loop.py loop`, tt) | first run: free run at 2.52 GHz (band 0 read by the DACs, see below); second run, with the presets held: ngspice stopped at the free run's last time point with a time step too small on the source that holds `fine0`. The closed run was not reached |

## Design failures met while closing the loop

**The whole top has no operating point.** The TSPC stages of the divider and the PWC counter, and the latches of
the PFD, the clock mux and the StrongARM have nets with no DC path, so the transient's operating point failed with
NaN on every node. The deck now gives every node 1 GΩ to ground (`rshunt`), far too weak to matter at ring rate,
and holds the internal nets of those leaves at 0 V for the operating point.

**A ring started from `uic` runs in a second mode.** Started from initial conditions alone, the ring settled at
3.61 to 3.67 GHz with a wobbling period, where the same code runs at 3.87 GHz when the ring starts from its
operating point with one side of each latch pulled. The BSIM-CMG internal nodes can't be given initial conditions,
so a `uic` start always kicks the ring. The loop deck therefore starts from the operating point. A ring with two
stable modes is a fault of the DCO itself, because a part could power up in the slow one. It stays open in the
pending list until the DCO has a start-up check or a latch ratio that leaves one mode.

**The logic puts nothing out before its first event.** Icarus evaluates only when an input moves, and d_cosim
takes no event from the operating point. After an operating point the band and fine inputs therefore read 0, and
the ring ran at 2.52 GHz (band 0) instead of near 4.0 GHz. Every static input of the logic that is high now rises
at 2 ps, the logic's clock input gets one pulse in reset before `fb_clk` takes over, and the band and fine inputs
take the preset levels for the first 40 ps while the bridges catch up.

**The division ratio floated.** The first loop deck drove `nsel` into the logic but not into the divider, which
then divided by 18. Both now take the same source.

**The CSCS moves the tuning curve.** CCS and its switches load stage 1 all the time, and lowered the code for
4.0 GHz from band 11 to band 28 at tt. The DCO bench now carries the CSCS, so its band rows judge the ring as it
is used.

**The top is slow to simulate.** The whole analog top has about 1,300 transistors and runs at about 0.02 ns of
simulated time per CPU-second at tt (the free run of 13 ns took 11 CPU-minutes). The architecture's 36-period
run would take about two hours a corner, so the loop uses the specification's fallback: ten transistor periods,
and a behavioural run for the long timeline. The PWC counter alone holds 474 transistors and is the first place
to save.

**The free run stops at its last time point.** With the preset levels held by behavioural sources for the first
40 ps, the 15 ns free run at tt ran to its end and then stopped with "timestep too small" at 15 ns, on the branch
of the source that holds `fine0`. Its waveforms are therefore not used, and the closed run was not reached. This is
still open. A likely cause is a bridge edge that lands on the stop time; the hold could instead be made by the
logic itself (presets on its outputs while in reset) so that no source sits between the bridges and the DACs.
