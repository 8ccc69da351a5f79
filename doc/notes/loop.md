# Closed-loop notes

The loop is closed in `bench/loop.py`, the `loop` command bench. It and the `model` bench take the corner's
block figures from `bench/corner.py`, and neither imports the other. Both calibrate the
ring first, on the injection bench's deck (DCO, CSCS, reference buffer and the loads that the top puts on stage 2).
That finds the band and fine code for 4.0 GHz, the fine gain there and the size of a band step in fine codes. One
injection kick swept over eight ring phases gives the PDR, its falling zero (the lock phase) and the delay from
`ref_in` to a flip. The `loop` bench then runs two kinds of transistor deck with the logic in d_cosim:

1. Start runs of 11 ns on the ring alone with the CSCS, the reference buffer, the feedback divider, the output
   buffer and the frame counter's input inverter (about a quarter of the top's instances), with the logic held
   in reset and the reference low. They give the ring's frequency in place and the divider's edges. Until the
   ring runs within 5 MHz of 4.0 GHz, band and fine move together by the measured error and the run is
   repeated, four runs at most. Each start run writes every node voltage to a binary raw file.
2. The closed run of the whole analog top, from the last start run's codes. The first reference edge is placed
   on the ring edge that launches the third divider edge, 30° off the lock phase, so the ring and its bias have
   settled and the PWC's EN slot has the injected edge in its middle. The whole top starts 1.2 ns before that
   edge from the last start run's node voltages at that time, for every block the start run holds, so the ring,
   its bias, the reference buffer and the divider go on where they were. The PFD, the PWC and the clock mux start
   from rest, as they did at time zero before. The logic shows the preset codes from its first input event and
   injects from the start (`start_track` set). It leaves reset just after the first reference edge, so its flops
   have taken their reset on the divider edge before, and enters TRACK three divider edges later. Ten reference
   periods follow. The last eight give the output phase wander, the reference spur (FFT
   over whole periods of `clk_out`) and the supply power. The run also prints the output cycles in each of the
   last eight periods, the output phase of every period and the FTL's decisions beside the decision that each
   should be (see below). It reads the PFD's `late` and `ahead` half a period after each `fb_clk` edge of the
   last eight periods and prints how many read 1 (`late_periods`, `ahead_periods`, 0 at lock), with the lag of
   each of those edges behind the nearest `ref_in` edge (`fb_lag_ps_min`, `fb_lag_ps_max`, negative when `fb_clk`
   leads). A nonzero count is printed, not failed.
3. The real-number model replays the closed run from the same codes and the same start error
   (`bench/model_runs.py`), and `model_error_pct` is the largest per-period difference of output phase, as a share of
   the start error. Both runs also print the share of the start error that the first kick removes.

The closed run's decisions must show the PWC and the FTL working the right way round. At the calibrated trim
code the free-running offset is about 1 MHz or less, about 1 ps of EN width against a trim step of 0.7 ps, so the
decisions would carry no sign. The run therefore takes its trim code four codes off the calibrated one (2.7 ps of
width at tt), on the side the free-running offset already leans to, while band and fine stay calibrated. A higher
trim code makes `dec` = 1 less likely, and `dec` = 1 says the free ring runs fast, so a ring 1.1 MHz slow gets
trim +4 and every decision should read 0. The bench prints the imbalance, the expected decision, each decision
and the free-running offset, and it fails when fewer than a majority agree (row `ftl_sign`, at least 3 of 4).
The trim moves only the comparator, so the ring, the spur and the wander are those of the calibrated codes.

The first decision is taken while the first kick removes the 30° start error, about 21 ps of phase, and reads 1
at every corner whatever the trim. In the loop bench at tt (schematic, f8fb689 with the trim offset) the decisions read
1 0 0 0 at trim +4 (free-running offset −1.11 MHz, expected 0), with wander 1.52 ps and spur −52.6 dBc, the
figures of the calibrated trim. A copy of the bench that forced trim −4 instead (expected 1) read 1 0 1 1, wander
1.52 ps and spur −53.1 dBc, so the last two decisions follow the trim's sign. A PWC with its inputs swapped turns
every decision over, which would leave one of four agreeing (reasoned from these two runs, not run).

The settling run (`bench/settling.py`) takes the architecture's 36 periods on the behavioural stand-ins, fitted
to the corner's calibration and injection (doc/notes/behavioural.md). Its PDR stand-in is a smooth curve through
the measured lock phase, with the slope there that the kicks around it give, and it follows the other kicks by
least squares. It used to be a sine of the measured Ppp, whose slope at the lock point is −Ppp·π/180. At ff that
reached the injection's stability limit of −2, the output phase alternated by 4 to 24 ps from one period to the
next, and the step response ended at 76%. The bench prints the stand-in's slope (`settling_stand_in_slope`) beside
`first_kick_share_transistor`. The reference steps on period 20, counted from the RTL's first kick on the first
reference edge, where it used to step on period 23.

In settling runs of the stand-ins at f8fb689 with the fitted PDR (a driver outside the project, on the schematic
calibration and injection of each corner, the ring at its calibrated frequency), the slope read −1.04 (tt), −0.62
(ss) and −1.04 (ff). The step response came within 10% of the step after 2, 3 and 2 periods and read 100.1, 101.9
and 96.4% at period 35, and the wander over periods 12 to 19 was 0.67, 0.44 and 0.91 ps. With the sine the same runs
read 105.2, 100.2 and 76.1% and 0.71, 1.39 and 6.74 ps, and ff never came within 10%. With the ring 1.1, 1.5 and
0.25 MHz slow the fitted runs read 95.3, 98.6 and 100.1% and 1.35, 0.80 and 0.95 ps.

The settling run and the PFD, slip-window and PWC runs of the model's replay need nothing from the closed run,
so they run beside it, one after another, and the eight PDR kicks run four at a time beside the flip-delay run.
Each run's CPU time is read from its own process, so `start_run_cpu_s` and `closed_run_cpu_s` stay the runs'
own while others go on, and `cpu_s` is the sum of every run.

The start runs start from a fixed state (ring on one side of its latches, reference toggle as in the
injection bench, TSPC and latch nets at 0 V for the operating point). The closed run takes the node voltages of
the last one, device-internal nodes left to its operating point, which settles them from the rest. Its codes still
reach the DACs about 20 ps into the run, after the logic's first input event, so the ring sees them switch once
more. We ran a continuation of the tt start run from its own state at 7.1 ns once, at revision daaf3ce (before the
circuit changes of c165541), in a script that is not kept:
the late codes lifted vbias by 0.07 mV for 20 ps and left it 0.004 mV low, and the ring edges came 0.35 ps late at
the first edge and 0.53 ps late by the tenth, against the uninterrupted run. So the first reference edge lands
within about 1° of where the start run places it.

## Swaps from the behavioural loop

Each step ran on the circuits of its day, before the junction areas and the DCO re-plan, and was noted in b17e0fe,
ae61a7d or 8379526 (the last row from the CI run recorded there). None is a figure of the present design.

| Step | Result |
|---|---|
| every block behavioural, RTL in d_cosim (`bench/behavioural_loop.sp`, tt) | locks from −30° in 2 periods at N = 14, 16 and 18, wander about 1 ps |
| transistor `ref_buffer` into the behavioural ring | one flip is 0.999 of a kick, 47 ps from `ref_in` |
| transistor `cscs` with the behavioural DCO | fails: the stand-in reads the CSCS's steady plate current as kicks, so the DCO and the CSCS are swapped as a pair |
| transistor DCO and CSCS (`bench/pdr.py --closed`, tt) | locked at 3.9995 GHz over 20 periods from 9.8 MHz off |
| whole top on transistors, no bias preset (`loop` bench, tt, first closed run) | locked, 16 output cycles in every period, but the output phase walked from −3.3 to +3.7 ps over the last eight periods (8.6 ps of wander) and the spur read −30.9 dBc, because the DCO's bias was still recovering from the codes' arrival (below) |
| whole top on transistors with the bias preset (`loop` bench in CI, tt and ff) | locked from 33° off within two periods, 16 output cycles in every period, 0.79 ps (tt) and 0.42 ps (ff) of wander, spur −46.5 dBc (tt) and −40.8 dBc (ff), 0.66 mW at tt |

## Design failures met while closing the loop

Each figure in this section was measured on the circuit of its time, in runs between revisions b17e0fe and daaf3ce
that are not kept, so none is a figure of the present design.

**The whole top has no operating point.** The TSPC stages of the divider and the PWC counter, and the latches of
the PFD, the clock mux and the StrongARM have nets with no DC path, so the transient's operating point failed with
NaN on every node. The deck now gives every node 1 GΩ to ground (`rshunt`), far too weak to matter at ring rate,
and holds the internal nets of those leaves at 0 V for the operating point.

**A ring started from `uic` runs in a second mode.** Started from initial conditions alone, the ring settled at
3.61 to 3.67 GHz with a wobbling period, where the same code runs at 3.87 GHz when the ring starts from its
operating point with one side of each latch pulled. The BSIM-CMG internal nodes can't be given initial conditions,
so a `uic` start always kicks the ring. The loop deck therefore starts from the operating point. A ring with two
stable modes is a fault of the DCO itself, because a part could power up in the slow one. The re-planned ring's
latch at 3/4 of the main inverters leaves one mode, and the `dco` bench starts it from eight seeded random states
at every corner (doc/notes/dco.md).

**The logic put nothing out before its first event.** Icarus evaluates only when an input moves, and d_cosim
takes no event from the operating point, so the DACs read band 0 and the ring ran at 2.52 GHz. Its flops also
never took their reset, because `rst_n` starts low in Icarus with no edge. A first mend held the DAC inputs with
behavioural sources for 40 ps and pulsed the logic's clock once. The run then stopped with "timestep too small"
on one of those sources. We now let the logic show the preset codes, zero dither, `align` and `mode_trim` low and
`inj_en` equal to `start_track` straight from its inputs while `rst_n` is low or the sequencer is in its load
state, and nothing sits between the bridges and the DACs. The static inputs that are high rise at 2 ps, which is
the one input event the logic needs, and the codes reach the DACs about 20 ps into the run. `rst_n` stays low
over the first divider edge, so every flop takes its reset on that clock edge. The logic bench checks the preset
outputs on a copy of the logic that sees no edge of `rst_n` or its clock at all.

**The DCO's bias remembered how the ring started.** With the first DCO, the codes' arrival and the ring's start
pulled vbias by about 1.4 mV through the DAC sources' gate-drain capacitance, and the 100 kΩ, 1 pF bias filter held
that for about 100 ns (about 33 MHz per mV at tt). The first closed run saw the free-running frequency fall by
about 9 MHz over its 40 ns, and the start runs then preset vbias against the kick. The re-planned DCO has a
Vgs-referenced bias with 0.5 pF on its output diode and settles within a few ns (doc/notes/dco.md), so the preset
is gone. At ss 125 °C vbias runs 0.25 to 0.47 mV below its operating-point level while the ring oscillates, which
no preset can cancel, and the preset's 0.15 mV test stopped the ss loop after four start runs.

**The first reference edge came while the ring was still settling.** With the fast bias the closed run's ring ran
28 MHz fast for its first nanosecond and settled over about 5 ns, while the first reference edge came at 0.4 ns. The
first kick then seemed to go the wrong way (output phase −8.5 ps, then −30.4 ps, then −5.2 ps; `loop` bench at tt),
the wander over the last eight periods read 6.7 ps and the model's replay disagreed by 61%. The first edge now
comes on the third divider edge, about 8 ns into the run.

**The logic flagged a dead reference before the first edge.** Released from reset at the first divider edge, the
logic then waited about 8 ns for a reference edge, so its loss-of-reference detector flagged, HOLD turned
injection off, and the run stopped with a time step too small at the first reference edge. The logic now stays in
reset until just after the first reference edge, as it did when that edge came first.

**A start 30° past the lock point sat next to the unstable zero.** On the re-planned CSCS the PDR at tt falls
through zero at 198° and rises through zero again about 37° later, so a start 30° past the lock point was pulled
back by only a few degrees a kick, and the model took four periods to settle. The bench now starts on the side of
the lock point that the measured PDR pulls back harder (`measure.pull_in_side`), which at tt is 30° before it.
With these three changes the tt run settled within one period and the model agreed within 4.4%.

**The calibration decks ran every transient twice.** A `.meas` line in a deck that also has a control block
with `run` makes ngspice run the analysis in batch and again in the control block. The PDR deck's current
measure now sits in the control block, which halved the calibration's CPU time.

**The top is slow to simulate.** The whole analog top had about 1,350 instances and ran at about 0.02 ns of
simulated time per CPU-second at tt, with a 2-minute operating point (gmin stepping). Each time point took about
3.5 Newton iterations, and almost all of the time went into loading the devices, so the cost goes with instances
times time steps. The time step is held at 1.25 ps, 200 steps an output cycle. The lean counters, PFD, trim DAC
and clock mux brought the top to 813 instances (0.036 ns a CPU-second at tt), and the second leaf cut and the DCO
re-plan to 752 (0.051 ns a CPU-second at tt).

**The closed run spent 8 ns before its first edge.** The whole top started at time zero, like the start runs, and
ran about 8 ns of ring settling before its first reference edge, 17% of its 48.5 ns. It now starts 1.2 ns before
that edge from the start run's state. In one `signoff sim signoff/datum_inject.toml loop --corner tt` before and
after (schematic, on an otherwise idle machine), the closed run went from 48.5 to 41.4 ns and from 835 to 684
CPU-seconds, and the bench from 1,352 to 1,080 CPU-seconds and from 22.7 to 14.4 minutes with the runs side by
side. Wander read 1.595 and 1.567 ps, spur −48.75 dBc both times, power 0.5255 and 0.5256 mW, model error 13.06
and 12.91%, and the output phase of each period agreed within 0.03 ps from the second period on. The start error
went from −28.4° to −30.1°, nearer the 30° that the bench aims at, because the whole top no longer runs 8 ns with
loads that the start run leaves out.

## Bench failures met on the way

**The spur window was a sample short.** The closed run's window for the spur FFT was cut at the first and last
samples inside eight reference periods, so it always spanned a fraction of a step less than eight periods and
the FFT refused it. The window now takes one sample beyond each end. The length check of a finished run had the
same kind of fault against the stop time rounded in the deck, and now compares with the deck's own value.

**The tuning decks lost the output buffer.** The DCO and injection decks first carried the real output buffer on
n2. Under signoff each bench sees only the leaves in its cell list, which did not hold `out_buffer`, and once it
was listed the buffer's self-biased chain stopped the tuning sweep with a time step too small in the low bands,
where the ring's swing is small. A 2-fin inverter then stood for the buffer's input in those decks, and the
loop's start runs and closed run kept the real buffer. That stand-in read the ring about 28 MHz fast at tt, and the
start runs retuned the calibrated code by 47 fine steps (L2-11, the review's CI run of 7dbea8e). The tuning,
calibration and PDR decks now carry exact copies of the first two stages behind the inputs of the divider, the
frame counter and the output buffer, taken from the leaves at run time (`common.input_stages`), and the buffer's
copy keeps its 5 fF input capacitor and self-biased first inverter. The loop's start runs use the same copy of
the frame counter's input. In a design run at tt on the circuit of c165541
(`signoff sim signoff/datum_inject.toml loop --corner tt`, schematic) the first start run found 3.99889 GHz at the
calibrated code, band 10, fine 45, so `retune_codes` was 0, and the CI run of e74bffc retuned by no code at any corner
(`calibration_agreement` in the README).

**The start runs missed their own criterion at ff.** With three start runs and 0.1 mV of bias kick allowed, the ff
loop ended 0.104 mV short (noted in afe5c4b, with the first DCO's bias preset). The bench then allowed four runs and
0.15 mV, about 5 MHz at tt, and the ff run converged at its fourth run with 0.002 mV left. The bias preset and its
test have gone since (29fe939).


**The settling run read the first period after its kick at ff.** The settling deck took the first `clk_out` rising
edge after 125 ps before each reference edge. At ff the held edge sits about 110 ps before the reference, so the
start 30° ahead put it outside that window, and period 0 read the edge after the first kick: the run printed a
first error of +11.4° (before the fitted PDR, +20°) where it had started at −30°. The deck now takes the last
output edge before each reference edge, which comes before that edge's kick, and `settling.py` folds every phase
into one output period around the settled one. The loop bench at ff (f8fb689 with the PFD's ahead bit,
schematic stand-in fit) then printed −30.1°, and CI (523d220, 9a3d1d3) −31.3°, −32.5° and −30.1°.
