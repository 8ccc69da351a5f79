Design review
=============

The plan was reviewed before any circuit existed, by reviewers who had only the specification and the plan.
Each finding below is a failing case that was worked through by hand and then fixed in the plan. No limit of
the specification was eased. A second round of cases, also found by reading alone, follows the first. Where
the covering test or run is not built yet, its row stands in ``signoff/pending``.

First round
-----------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR-1
     - The bang-bang gain comes from the ring's own jitter, so the bandwidth goes as (Kp·Kdco)² and spreads
       1.83 to 1 over corners, more than the 1.67 that 2 MHz ±25% allows.
     - high
     - A 3-bit LFSR drives a load DAC on the PFD's reference input in ACQUIRE, spreading the edge evenly over
       ±a with a ≈ 3 ps, so K_bb = 1/a.
     - ``bench/pfd.sp`` prints the step at every corner. The ``model`` bench measures Kdco and a at each corner,
       prints them with their ratio, and judges loop_bandwidth and phase_margin (see L1-10).
   * - DR-2
     - A two-flop read of the reference count makes the loss-of-reference flag late: 4.71 periods at N = 14.
     - high
     - One flop with most of a div16 cycle to resolve (a max-delay exception in flow/datum_inject_logic.sdc),
       and k one more than the longest normal gap, or 1 on a ring at 3.56 GHz or below.
     - Logic bench ``lor_sweep``: 192 deaths over every div16 phase at N = 14, 16, 18, stopped high and low,
       worst 2.42, 3.00 and 3.44 periods (RTL). ``lor_detect`` row.
   * - DR-3
     - A trim of 1/8 code for 128 frames reaches only 16 codes of a ±31 code range, leaving a 3σ part 14 MHz
       off with no flag.
     - high
     - One code a decision for 64 frames, then 1/8 code, leaving on 8 reversals; CAL_FAIL at the rail; a 7-bit
       trim DAC with a step of 1 ps or less. Since L2-1 and L2-10 the trim is 8 bits with a step of 0.69 to
       0.72 ps, and TRIM opens with a binary search, then one code a decision until the first reversal, then
       1/8 code, leaving on 8 reversals.
     - ``tests/rtl/tb_logic.sv`` checks the search, the gear change and the exit over the whole 8-bit range.
       Logic bench ``trim_plus_4sigma``, ``trim_minus_4sigma`` (±4 sigma of the ``pwc_offset`` bench's 8.18 ps
       at ss) and ``trim_past_rail`` (CAL_FAIL set, the part stays in TRIM on the reference), all passing in the
       CI runs of ee3df5a and e74bffc.
   * - DR-4
     - The plan swapped the width sensitivities of N = 14 and N = 18.
     - low
     - fERR/(N·f_ref²): 1.14, 1.0 and 0.89 ps/MHz at N = 14, 16 and 18.
     - ``tests/test_measure.py`` tests the conversion at each N.
   * - DR-5
     - A ±5 MHz residual alone gives −34 dBc, and −31.7 dBc with the kick in phase.
     - medium
     - The residual is budgeted at ±2.5 MHz and the trim bench prints each seed's sideband.
     - The trim bench is not built yet (pending, residual_offset).
   * - DR-6
     - The trim bench as planned needs about three hours.
     - medium
     - Per seed, the free ring clocks the PWC and the integrator difference is read at two trim codes.
     - The trim bench is not built yet (pending).
   * - DR-7
     - A loop run started a quarter cycle off sits on the boundary between two lock points half a cycle apart.
       An EN slot using its closing edge would reverse the FTL's sign at the other lock point.
     - medium
     - The loop run starts 30° off, and EN's middle edge is the injected edge.
     - ``bench/loop.py`` starts the transistor run 30° off, on the side of the lock point that the measured PDR
       pulls back harder, on the ring edge that launches a divider edge, and prints the start error it measured
       (−28.1° at tt, −24.0° at ss, −28.0° at ff in CI); ``bench/pwc_counter.sp`` shows where EN's middle edge
       lies.
   * - DR-8
     - A stopped reference in TRACK reads as slips, returns to ACQUIRE with early stuck and sets CAL_FAIL on a good
       part.
     - medium
     - A HOLD state with priority over every event.
     - Logic bench ``dead_reference``, ``outage_acquire`` and ``outage_drift_hold`` (no CAL_FAIL, relock).
   * - DR-9
     - Multi-bit registers crossed bit by bit can step the band from 15 to 31 for one period.
     - medium
     - One load toggle per write, applied at a frame boundary through the sequencer.
     - Logic bench ``register_writes``: writes at 16 phases of ``fb_clk`` while locked, band swapped between
       16 and 15 with fine moved by a band, no step in the DCO code and lock held (RTL).
   * - DR-10
     - The MASH 1-1 adds −1 to +2, so an integer of 254 wraps to a −128 MHz step.
     - medium
     - The fine integer is held within 1 to 253.
     - ``tests/rtl/tb_logic.sv`` drives the integral to both rails; logic bench ``ftl_rail_high`` and
       ``ftl_rail_low``.
   * - DR-11
     - The CPU table did not add up, and the loop run sat at the 30-minute fallback.
     - medium
     - The loop run is cut to 36 periods and the table is replaced by measured times.
     - Measured CPU times are in the README.

Second round
------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R2-1
     - After a reference outage, ACQUIRE restarts at its final gear, which slews 0.48 MHz/µs. A ring 500 MHz off
       (reset released before the reference starts) or 40 MHz off (drift in HOLD) times out and sets CAL_FAIL on a
       good part.
     - high
     - On return, pick the gear from a measured frequency error, and the first gear if ACQUIRE never completed.
     - The sequencer counts reference edges against feedback edges for one window on return and picks the
       gear from it. Logic bench ``outage_acquire`` and ``outage_drift_hold``.
   * - R2-2
     - A slip of a few output cycles moves the injected edge out of slot 0, which can reverse the FTL, and the
       2-count slip rule misses it while lock stays asserted.
     - high
     - In TRACK, check the feedback edge against the reference edge to within one output cycle; on a slip drop
       lock, stop the FTL and realign the frame.
     - The PFD's bits ``ahead`` and ``late`` flag a feedback edge more than about half an output cycle ahead of
       or behind the reference, and the slip check learns which of three zones the edge sits in (see L2-3).
       Logic bench ``slip_advance_1`` to ``_4`` and ``slip_retard_1`` to ``_4`` at three lock lags drop lock
       and realign the frame.
   * - R2-3
     - A two-period frame always sees the same toggle direction, so a 6 ps asymmetry between rising and falling
       flips becomes a 6 MHz tracking error that trim can't see.
     - medium
     - Alternate slot 0 between odd and even reference periods, so the FTL averages both flips.
     - ``pwc_frame`` inserts an idle period every 32 frames (``tests/rtl/tb_logic.sv``). Since L3-1 every period
       carries both flip directions, so the frame sees the same pair whatever its parity. The ``pdr`` bench
       sweeps the pair in both orders at ss and prints the skew of their lock points (``flip_skew_ps``).
   * - R2-4
     - The offset is trimmed only at start-up. A current-based trim scales with bias, so a supply moving from
       0.665 V to 0.735 V after lock leaves about 6 ps uncancelled.
     - medium
     - Keep the start-up trim and insert occasional free-pulse trim frames in TRACK with the FTL paused.
     - Trim bursts of 8 frames every 128 frames in TRACK with the FTL paused; ``tests/rtl/tb_logic.sv`` follows a
       6 ps offset step. No model case moves supply and temperature after lock (pending).
   * - R2-5
     - Seven signed bits of at most 1 ps reach ±64 ps, which at the slow corner's integrator slope covers 31 mV
       against a 4σ StrongARM offset of 57 mV. The trim bench reads the integrator difference and misses the
       StrongARM's own offset.
     - medium
     - Size the trim to cover 4σ at the slow corner, and take the residual from StrongARM decisions with the real
       code limits. The StrongARM's inputs are four units a side and the trim is 8 bits (L2-1).
     - ``pwc_offset`` bench, row ``trim_reach``: the trim reaches 9.26 sigma of the offset at ss and 13.1 at tt,
       with each seed's StrongARM threshold found by bisection on its own decisions (CI runs of ee3df5a and
       e74bffc, schematic). The residual with the real code limits waits for the trim bench (pending,
       ``residual_offset``).
   * - R2-6
     - An asynchronous ref_dead can cut a reference pulse that restarts just as the flag rises into a runt.
     - medium
     - While ref_clk is low its enable is cleared through a latch that closes when ref_clk rises; the forced clear
       is kept for a reference stuck high, and its RC is emptied while the reference is low (see L2-9).
     - ``bench/mux.sp`` sweeps the reference's return across ref_dead, stopped low and stopped high (see L2-9),
       row mux_min_pulse at every corner. A copy of the mux with its latch held transparent gave runts that the
       deck failed at every corner (doc/notes/output.md).

Review of the first landing
---------------------------

The first landing was reviewed as a whole design, with its figures from a clean-clone CI run. Rows marked open
stand in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - L1-1
     - The whole transistor loop never reached its closed run: the DACs read band 0 after the operating point,
       and a behavioural hold between the bridges and the DACs stopped the run with a time step too small.
     - high
     - The logic shows its preset codes and rest values straight from its inputs while ``rst_n`` is low, and
       nothing sits between the bridges and the DACs. ``rst_n`` stays low over the first divider edge.
     - ``tests/rtl/tb_logic.sv`` case ``presets_without_reset_edge``; the ``loop`` bench at tt (lock_typical).
   * - L1-2
     - The loop bench cost about 70 CPU-minutes a corner.
     - high
     - The first edge is placed from start runs of the ring with the CSCS and its loads, the whole top runs
       once, the step ceiling is 1.25 ps, the PDR deck runs its transient once, and the counters, PFD, trim DAC
       and clock mux were cut to lean first cuts. A second cut merged the StrongARM's input units, the
       integrators' NOR pull-downs and the reference buffer's dummy gates into single devices with ``nfin``,
       and took the frame counter to 252 devices (outputs from the flop slaves, the divide-by-16 started from
       the pair flop). With the re-planned DCO (54 devices against 87) the top went from 813 to 752 instances.
       A third cut took the frame counter to 226 (every output edge from one window-phase flop) and the clock
       mux from 78 to 55 (one TSPC flop on the ring side), while the PFD's late bit added 26, so the top had 729.
       The DCO's shared DAC path drawn as units (L2-2), the PFD's ahead bit (20, L2-3) and the mux's discharge
       device (L2-9) bring it to 761, still above the plan's 700, and the frame counter is above its 180 (open). The first reference edge now
       comes on the third divider edge, after the ring and its bias settle. The whole top starts 1.2 ns before
       that edge from the last start run's node voltages (41.4 ns against 48.5 ns at tt), and the PDR kicks,
       the settling run and the replay's block runs go on beside the other runs.
     - The ``loop`` bench prints ``cpu_s``, the CPU of its start and closed runs and the rate; the README's CPU
       table comes from CI.
   * - L1-3
     - With the CSCS on, the top code misses 4.5 GHz everywhere but ff hot and 4.0 GHz at ss.
     - high
     - Ring at l 60n with 128-fin inverters, a Vgs-referenced bias so the curve moves with the resistor alone, DAC
       currents raised for the 16 fF CSCS. Top code 5.007 GHz at ss 125 °C, bottom code 3.058 GHz at ff 125 °C,
       overlap 29.1 to 31.6% (doc/notes/dco.md).
     - ``dco`` bench rows band_targets and band_overlap at every corner and both temperatures; ``pdr`` at ss
       (lock_range).
   * - L1-4
     - The ring can run in a second, slower mode.
     - high
     - Latch at 3/4 of the main inverters, which breaks the tie that held p1 = n1 (doc/notes/dco.md).
     - ``dco`` bench ``fundamental_starts``: eight seeded random starts at the bottom, 4.0 GHz and top codes,
       8 of 8 at every corner and temperature in the design runs.
   * - L1-5
     - The ``dco`` bench loses codes at −40 °C and the ``mux`` deck its operating point at ff.
     - medium
     - Every block deck (``pfd``, ``divider``, ``pwc``, ``pwc_counter``, ``mux``) starts the same way:
       ``rshunt`` gives every node a DC path, and ``.ic`` is set only where a case needs a held state (the
       ``mux`` deck). The ``pfd`` deck no longer starts with ``uic``. The ``dco`` and ``pdr`` decks give every node a
       DC path with ``rshunt`` and start the ring from ``.ic`` levels.
     - ``mux_min_pulse`` at every corner; short runs of each block deck at tt, ss and ff, each at −40 and
       125 °C; ``band_overlap`` (pending).
   * - L1-6
     - The fine DAC is not monotonic under 10 mV threshold mismatch.
     - high
     - Binary resistor legs held at Vgs of the bias reference and one mirror into vring, so a threshold offset
       scales every code alike.
     - ``fine_dac`` bench at every corner (row fine_dac_monotonic): 16 seeds, worst step 0.932 LSB at tt,
       0.818 LSB at ss and 0.939 LSB at ff, monotonic in every seed. The sweep starts every code from the
       nominal bias, so the operating point that failed at ff now solves at every code. Since L2-2 the band legs
       share the fine DAC's follower and mirror, and the bench sweeps both together: worst step 0.976, 0.410 and
       0.983 LSB, every seed monotonic in both DACs (CI runs of ee3df5a and e74bffc, schematic).
   * - L1-7
     - At ss the lock point sits 4 MHz from the lock range's upper edge, and the trim covers about 4σ only at tt.
     - medium
     - CSCS switches of 64/32 fins on 16 fF, sized for the lock point at ss (doc/notes/injection.md). The trim
       range at ss is left to the trim bench.
     - ``pdr`` at ss: lock range 64.3 MHz, zero offset at 72% of the range. Trim bench at ss (pending).
   * - L1-8
     - The PDR's measurement code had no tests.
     - medium
     - Lock range, lock phases, circular mean and the edge sideband moved to ``scripts/measure.py``.
     - ``tests/test_measure.py``.
   * - L1-9
     - Two pending rows used wildcards.
     - low
     - One exact row each, with its own reason.
     - ``signoff/pending``.
   * - L1-10
     - Kdco/a spreads about 2.1 to 1 over corners.
     - high
     - A loop-gain calibration in ACQUIRE's last gear: a ±2-step square wave on the fine code, correlated with
       ``early`` over 1023 periods, scales Kp and Ki (doc/notes/logic.md).
     - ``tests/rtl/tb_logic.sv`` over five Kdco and a pairs; ``model`` bench at every corner prints Kdco, a,
       their ratio and the calibrated gains, and judges loop_bandwidth.
   * - L1-11
     - No figure has junction capacitance.
     - high
     - The device symbols pass junction areas and perimeters from ``nfin``. The block decks were run again
       with them, and each design note gives the figures beside the ones without junctions. With junctions the
       PFD missed ``early`` at +1 and +2 ps until its sampling delay was made longer. The ``dco``, ``pdr``,
       ``model`` and ``loop`` benches ran with them in CI.
     - Every bench; the README states the diffusion rule.
   * - L1-12
     - A trim bench that searches per seed is slow and returns the loop's own null.
     - medium
     - Open.
     - Trim bench, residual_offset (pending).
   * - L1-13
     - Loss of reference takes 5 to 7 periods below 3.2 GHz.
     - medium
     - The detector flags at k = 1 on a slow ring, which holds 4 periods down to 2.4 GHz, and reports
       ``below_floor`` under 2.6 GHz, where the sequencer stops spilling down and raises the band. The band
       search at the start of ACQUIRE takes a ring preset to band 0 to band 16 about ten periods after reset
       release, relearns the detector before each of its writes and goes down at most two bands a write, so
       a ring that is not yet slow for the detector never lands below about 3.2 GHz.
     - Logic bench ``lor_offlock`` (2.45 to 4.94 GHz, worst 3.94 periods), ``search_step_low`` (deaths just
       after the search reaches 2.99 GHz, worst 3.00 periods) and ``lowest_ring``, whose death now comes on
       band 0 at 3.50 GHz after a band search on a fast ring at N = 14, and is flagged in 1.62 periods (2.43 over
       the harness phases).
   * - L1-14
     - The CPU budgets did not price every run CI makes.
     - medium
     - Every command bench prints ``cpu_s`` and the README prices every run from CI's own figures, faults
       included. In the CI run of revision c1ff97b the ``loop`` bench took 27 to 29 CPU-minutes a corner, the
       ``model`` bench 7.4 to 7.9 and the whole ``.ci/run`` 43.7 minutes. The run of b71b544, with the same
       decks on a slower machine, took 36 to 37, 9.7 to 10.2 and 56.3 minutes. With the closed run started
       1.2 ns before its first edge from the start run's state and the independent runs side by side, the CI
       run of 073e6f4 took 19 to 22 CPU-minutes a loop, 5.3 to 5.8 a model bench and 24.7 minutes in all.
     - README CPU table.

Review of the logic-and-model landing
-------------------------------------

The second landing was reviewed the same way. Only the findings that work so far has reached are listed here.
The others are open and stand in ``signoff/pending`` or are still to be taken up.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - L2-1
     - At 10 mV on every instance the trim could not cancel the comparator at ss. Each StrongARM input was one
       8-fin instance, about 14 mV for the pair or 26.7 ps at ss, and the 7-bit trim reached 2.1 sigma. The
       PWC notes had planned 10 mV divided by the square root of the fins for a merged device.
     - high
     - One mismatch rule in every bench: 10 mV on each instance as drawn, stated in the README. The StrongARM's
       inputs are four 2-fin units a side, the integrators' mirror and the trim DAC's cascodes are units, and
       the trim is an 8-bit DAC of resistor legs in offset binary, monotonic by construction, with a step of
       0.69 to 0.72 ps.
     - ``pwc_offset`` bench over 16 seeds at tt and ss, row ``trim_reach`` (at least 4 sigma): 13.1 sigma at
       tt and 9.26 at ss, sigma 6.1 and 8.2 ps, every seed monotonic (CI run of ee3df5a; doc/notes/pwc.md).
       The trim bench's ``residual_offset`` is not built yet (open).
   * - L2-2
     - The band DAC left gaps that no code reached: worst overlap -487% of the fine range at tt, 14 of 16
       seeds with a gap, and the fine range moved by 24 to 36% from seed to seed.
     - high
     - Band and fine legs of ideal resistors on one follower and one 1:4 mirror, with the switches' on-resistance
       at about 5% of a band leg and 1% of a fine leg, and the bias, follower and mirror drawn as units with
       source degeneration, so an offset scales band and fine alike and the range moves little. The band DAC has
       a vss port and no inverters.
     - ``fine_dac`` bench over 16 seeds at every corner, rows ``band_overlap_mismatch`` (at least 10%) and
       ``range_mismatch`` (3.5 and 4.5 GHz inside the worst seed's range on the nominal curve): worst overlap
       32.0 to 32.1%, range margin 254 to 613 MHz (CI run of ee3df5a; doc/notes/dco.md). ``dco`` bench:
       overlap 31.5 to 32.2%, top code 5.067 GHz at ss, 125 C and bottom code 3.098 GHz at ff, 125 C.
   * - L2-3
     - A slip that advances the ring was not seen at tt or ff, where ``fb_clk`` locks 9 to 11 and 24 to 25 ps
       ahead of the reference: one cycle gained left ``early`` and ``late`` both at 0.
     - high
     - ``pfd_bb`` has a third bit ``ahead``, a copy of the early flop clocked by the sampling clock delayed
       through two long-channel inverters, and ``late`` moved in to about half an output cycle, both from gate
       delays that track the corner and taken by the logic on the next ``fb_clk`` edge with ``early``. The slip
       check learns one of three zones (past the window ahead, inside, past it behind), so a lock point that
       drifts across the reference is no slip. The model takes the corner's
       divider delay measured on transistors and both windows.
     - ``model`` bench at every corner prints both window edges, project rows ``slip_window_ahead`` and
       ``slip_window_late`` (40 to 182 ps): 110 and 110 ps (tt), 152.5 and 160 ps (ss), 80 and 80 ps (ff) in the
       CI run of 523d220, where the transistor runs locked 8 to 10 ps ahead (tt), 23 to 25 ps behind (ss) and
       23 to 24 ps ahead (ff) with both bits at 0. Logic bench ``slip_advance_1`` to ``_4`` and ``slip_retard_1`` to
       ``_4`` at lock lags of 10 and 25 ps ahead and 26 ps behind, each with its corner's windows: lock drops
       and comes back in all 24 (CI runs of 523d220 and 9a3d1d3). A copy of the four-zone check of 523d220 with
       ``ahead`` taken out missed the 8 advancing slips from a leading lock point (development run); the
       three-zone check was not tried without ``ahead``. Windows over mismatch have no bench (pending).
   * - L2-4
     - The ten-period transistor run started at the code where every decision is expected to be zero, so a PWC
       or FTL with its sign reversed would have passed it.
     - medium
     - The run takes its trim code four codes off the calibrated one, on the side the free-running offset leans
       to, with band and fine calibrated; a wrong majority of decisions fails the run.
     - ``loop`` bench at every corner prints the imbalance, the expected decision and each decision, project
       row ``ftl_sign`` (at least 3 of 4): 1 0 0 0 against an expected 0 at every corner in the CI run of
       523d220, the first decision taken during the 30° start. A copy forced to trim -4 read 1 0 1 1 at tt
       (expected 1), spur and wander unchanged (doc/notes/loop.md).
   * - L2-5
     - CI took 43.7 and 56.3 minutes against 45, with the ``loop`` bench at 27 to 37 CPU-minutes a corner,
       before the trim bench, the jitter estimate and a third fault are added.
     - medium
     - The closed run starts 1.2 ns before its first reference edge from the start run's state, and the
       ``loop`` and ``model`` benches run their independent decks side by side. The CI runs of ee3df5a and
       e74bffc took 22.3 and 30.9 minutes on a machine whose speed changed between them, the ``loop`` bench
       12.5 to 21.8 CPU-minutes, the ``model`` bench 4.2 to 7.7, the new ``pwc_offset`` bench 2.2 to 3.7 and
       the ``fine_dac`` bench 0.5 to 7.0, over its 3 at ff (open). The run of 523d220, with the PFD's ahead bit
       and the mux's new cases, took 21.6 minutes, the ``loop`` bench 11.5 to 12.1 CPU-minutes a corner and the
       ``model`` bench 5.7 to 5.9; that of 9a3d1d3, with the same figures on a machine running 1.1 to 1.9 times
       slower, took 30.9 minutes, the ``loop`` bench 20.5 to 21.1 and the ``model`` bench 5.9 to 7.9. The trim
       bench's 20 CPU-minutes, the jitter estimate inside ``model`` and the third fault are not built yet
       (open).
     - README CPU table, from CI.
   * - L2-6
     - ``bench/loop.py`` and ``bench/model.py`` imported each other, so neither bench could be read alone.
     - minor
     - The corner's calibration, injection, divider, PFD and PWC figures are in ``bench/corner.py``, the model's
       runs in ``bench/model_runs.py`` and the settling run in ``bench/settling.py``; both benches import them
       and not each other.
     - Read in full at this change; ``tests/test_model_run.py`` and ``tests/test_trim_bus.py`` use the new
       modules.
   * - L2-7
     - doc/notes/model.md still reported the cold start failing while the README gave lock times met from CI.
     - minor
     - Each note's results name their revision and run, and older figures say which design they belong to.
     - Read in full at this change (doc/notes/).
   * - L2-8
     - An N write from 18 to 14 could leave the LOR threshold learnt at 4.5 GHz while the ring falls below 4.0
       GHz, and no case killed the reference in that window.
     - medium
     - A sweep of the reference's death over every period from 1 to 320 after the write found one miss (4.06
       periods at 3.95 GHz): the band search sent the relearn toggle of a falling write six periods early. It now
       toggles at the write itself for a fall.
     - Logic bench ``lor_n_write_start_track`` (reference killed 4, 8, 16, 32, 48 and 64 periods after the write
       and 2 to 32 periods after the ring falls below 4 GHz) and ``lor_n_write_cold_start``, within row
       ``lor_detect``; worst 3.80 periods, and ``lor_detect`` 3.94 over every case in the CI run of 523d220.
       The 1-to-320 sweep was a development run, not kept in the bench.
   * - L2-9
     - A returning reference edge that meets the asynchronous clear could leave a runt on ``clk_out``.
     - medium
     - Cases at the mux showed it for a reference that stops high and returns with a short low phase, since the
       forced clear's RC had not emptied. A 3-fin nMOS on ``ref_b`` now empties it whenever the reference is
       low, so the clear counts from the last rising edge (56 transistors).
     - ``mux`` deck: the returning edge from 80 ps before to 60 ps after ``ref_dead``, stopped low and stopped
       high, row ``mux_min_pulse`` at every corner: 49.7, 49.2 and 49.3% (the ring's own duty), worst returning
       pulse 129, 111 and 133 ps in the CI run of 523d220. Before the repair the stopped-high cases gave runts of
       78, 48 and 70 ps (tt, ss, ff) against 89 ps.
   * - L2-10
     - A trim wider than 7 bits, walked one code a decision after the 64-frame coarse gear, would take 4.5 µs
       for 127 codes and set CAL_FAIL at four times TRIM's budget on a part the DAC can trim.
     - minor
     - TRIM starts with a binary search of the trim code, MSB first, then a coarse gear of one code a decision
       until its first reversal, then the 1/8-code gear; its budget is 2 x (width + 2^(width-3) + 40) periods,
       160 periods at 8 bits, and CAL_FAIL comes at four times that.
     - RTL testbench over every offset of the 8-bit range (TRIM within 45 periods, 94 with 0.5 code of noise);
       logic bench ``trim_plus_4sigma``, ``trim_minus_4sigma`` (the ``pwc_offset`` bench's sigma at ss) and
       ``trim_past_rail``; the model bench's cold start at 7/8 of the trim's reach (``lock_time``).
   * - L2-11
     - The tuning, calibration and PDR decks loaded stage 2 with 2-fin inverters, so the calibration read the
       ring 30 MHz fast at tt and the start runs retuned the code by 47 fine steps.
     - medium
     - Those decks, and the loop's start runs, carry exact copies of the first two stages behind the inputs of
       the divider, the frame counter and the output buffer, taken from their leaves at run time.
     - ``loop`` bench, project row ``calibration_agreement`` (``retune_codes`` at most 8): 0 at every corner in
       the CI run of ee3df5a, against 47, 64 and 28 codes before.
   * - L2-12
     - The behavioural settling run did not settle at ff: its PDR stand-in, a sine scaled by Ppp, had a slope of
       -2.02 at the lock point, past the injection's stability limit.
     - medium
     - The stand-in's PDR is fitted to the measured kicks, with the slope at the lock point from the kicks
       around it, and the 30 ps step falls on period 20 counted from the RTL's first kick.
     - ``loop`` bench at every corner prints ``settling_stand_in_slope`` beside the transistor run's first-kick
       share, project row ``settling_step`` (within 10% of the step in at most 8 periods): slope -1.04, -0.62
       and -1.04 against first-kick shares of 1.09, 1.01 and 1.19, settled after 2, 3 and 2 periods, step
       response 95.3, 98.7 and 100.1% at the last period (tt, ss, ff; CI run of 523d220).

Review of the revised plan
--------------------------

The plan revised after the logic-and-model landing was reviewed once more by reading and hand calculation. Two of
its findings reach the design beyond the rows above.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - V1
     - A band step of 0.8 of the fine range grows by only a quarter before a gap opens, so with one 10 mV draw a
       bit even 5% of gm/Id error leaves gaps in about 40% of seed-corners, and drawn units only bring that to
       18%.
     - serious
     - Band weights are ratios of the kit's ideal resistors into the mirror that the fine DAC shares (L2-2).
     - As L2-2.
   * - V5
     - A 9-bit trim walked one code a decision takes past four times TRIM's budget.
     - minor
     - As L2-10. The trim is 8 bits, and its search and budget scale with the width.
     - As L2-10.

Review of the mismatch and slip landings
----------------------------------------

The third landing was reviewed on its transistor runs and on cases that no bench ran then. The findings on the
sideband at half the reference rate and the closed injection run are taken up here. The others are open.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - L3-1
     - The worst reference sideband was not the one measured. Consecutive flips of the CSCS went opposite ways, so
       the output phase alternated by ±0.72 ps (tt), ±1.07 ps (ss) and ±0.61 ps (ff) from one period to the next,
       and an FFT gave -38.9 dBc at f_out ± f_ref/2 at tt, where ``ref_spur_dbc`` read -51.2 dBc at f_out ± f_ref.
       The model had one PDR for both directions, so its replay never showed the alternation.
     - high
     - Each reference edge flips the CSCS twice, the return half an output cycle after the first through two
       replica ring stages on ``vring``, so every period carries both directions and the model's single PDR of
       the pair is what the transistors do (doc/notes/injection.md).
     - ``loop`` bench at every corner, row ``half_spur`` (FFT at f_out ± f_ref/2, at most -32 dBc): -92.5, -98.5
       and -73.9 dBc at tt, ss and ff against -45.7, -53.1 and -44.0 dBc at f_out ± f_ref (CI run of 05c1f31);
       ``pdr`` bench sweeps the pair in both orders and prints ``flip_skew_ps``; row ``model_half_spur`` (W4).
   * - L3-2
     - Over 16 mismatch seeds at ss an injection-only run alternated by 2.41 ps on average, sigma 1.36 ps, worst
       4.82 ps (-28.3 dBc), and 4 of 16 seeds missed -32 dBc at f_ref/2 whatever the trim did.
     - high
     - As L3-1. Even and odd periods carry the same pair of flips, so no threshold offset makes them differ.
     - ``flip_skew`` bench at ss over seeds 1 to 16 with 10 mV on every instance of the ring, the reference
       buffer and the CSCS, and a sensitivity sum over the buffer's and the CSCS's 159 transistors; rows
       ``flip_skew_seeds`` and ``flip_skew_4sigma`` (at most -32 dBc): -115.6 and -113.6 dBc, the measure's floor
       (CI run of 05c1f31).
   * - L3-8
     - ``bench/pdr.py --closed`` stopped 0.1 ns before the end of its window and failed at every corner, and its
       lock check cut the edge count to 128, so a ring at 16.5 f_ref would have passed.
     - medium
     - The closed run ends 0.3 ns after its window, requires 16 ring edges and two flips in every period of the
       window (``measure.edges_per_period``), and runs inside the ``pdr`` bench.
     - ``pdr`` bench at ss in CI; ``tests/test_measure.py`` counts a ring at 16.5 f_ref as 16 and 17.

Review of the revised plan after the mismatch and slip landings
---------------------------------------------------------------

The plan revised after that review was read once more against it, and two ways of making even and odd periods
alike were worked through by hand. The findings that bear on the half-rate sideband are listed here.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - W2
     - The flip skew reached the PWC: EN opened on one period's lock point and closed on the next, a width bias of
       dt N f_ref², 2.5 MHz at 2.5 ps, which could leave the FTL anywhere within it.
     - serious
     - The pair of flips makes every lock point the same, so EN opens and closes on alike points.
     - The ``flip_skew`` bench prints each seed's bias in MHz.
   * - W3
     - Sixteen seeds cannot bound a 4 sigma skew.
     - serious
     - The skew's sigma also comes from a sensitivity sum, and nominal plus 4 sigma is held to -32 dBc.
     - ``flip_skew`` bench, row ``flip_skew_4sigma``.
   * - W4
     - ``model_agreement`` could not see a missing or swapped alternation, which is at most 5% of the start
       error.
     - serious
     - The model's sideband at f_ref/2 is held within 2 dB of the transistor run's, both from the alternation
       that lasts through the last eight periods and each taken no lower than -60 dBc.
     - ``loop`` bench, row ``model_half_spur``: 0.0 dB at every corner, both runs under the floor (CI run of
       05c1f31).
   * - X1
     - A delay on one drive line moves both flips' crossings alike and leaves the skew.
     - serious
     - No trim is used; the pair removes the skew's effect on even and odd periods.
     - As L3-2.
   * - X2
     - The toggle's state while ``inj_en`` is low was whatever the TSPC held.
     - serious
     - With ``inj_en`` low the toggle's data is pulled high, so it rests in state 0 and the first enabled flip
       always raises ``inj_p``.
     - ``pdr`` bench: the toggle started in either state, held, enabled for four edges and held again, must
       rest in state 0, flip twice an edge and start with the same flip.
   * - X3
     - A return fired from a ring tap lands at a fixed ring phase and moves the lock point like a frequency
       offset.
     - serious
     - The return is timed from the reference edge through two replica stages, half an output cycle at every N
       and corner.
     - ``pdr`` bench sweeps the pair; the return's offset from half a cycle at tt, ss and ff and at 3.5 and 4.5
       GHz is in doc/notes/injection.md (design runs).
   * - X4
     - A calibration waiting on 64-frame signs adds about 4 µs to lock.
     - serious
     - No calibration: the pair needs no search.
     - As L3-2.
   * - X5
     - Two equal kicks half a cycle apart double the kick's own spur.
     - serious
     - CCS at 8 fF kept Ppp but moved the DCO's tuning curve past ``range_mismatch`` at ff, so CCS stays at
       16 fF and the pair's spur is measured.
     - ``loop`` bench at every corner, row ``ref_spur`` with the return in place; ``pdr`` bench, ``lock_range``
       and ``lock_centre``.

Documents read against the schematic
------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - D1
     - Documents gave ``ref_spur`` without its code, which is not the FTL's, and did not say that lock drops once
       temperature moves the ring past the fine range.
     - minor
     - README and logic notes say both.
     - No run; ``part-spur-ftl-code`` pending.
