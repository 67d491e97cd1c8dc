Design review
=============

The plan was reviewed twice by reviewers who had no part in it and were given only the requirements
and the plan. Each finding below came with a failing case, and the plan was fixed before design
work. The last column names the bench or run that covers the finding, or the pending item that says
it is not covered yet (``signoff/pending``).

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The filter did not follow its own formula (7 kOhm where 2 pi N fc / (Icp Kvco) gives 5.0 kOhm),
       so the loop crossed at 10.5 MHz with 53 degrees at ss.
     - serious
     - R = 5.2 kOhm, C1 = 21.3 pF, C2 = 0.78 pF with the ring's input counted in C2. C1 is 10% above
       the plan's 19.4 pF, for the low ring gain at the bottom of the window at ff.
     - ``spice/filter.sp``; model bench, stretch row ``phase_margin`` over every band and N and project
       row ``crossover``.
   * - 2
     - After the reference stops low, the next fb edge turns the down branch on, and 40 uA through R
       drops vctrl by about 170 mV, so the output runs 10 to 18% slow.
     - serious
     - The pump's in-lock guard tri-states the pump when a branch is still on half a pclk period after
       it turned on, until the next reference edge. The flag moves to the third feedback edge.
     - Pump bench case of a missing reference edge, project row ``guard_cut`` (at most 1 ns);
       model bench, rows ``lor_flag`` and ``lor_hold``.
   * - 3
     - Feedback edges counted on the reference clock never change in lock and alias in the search.
     - serious
     - A Gray-coded counter clocked by fb, read through two flops on the reference's falling edge.
     - ``rtl/pll_fb_counter.sv``; logic bench lock cases at N = 10, 16 and 19 (row ``logic_bench``).
   * - 4
     - The binary search never measures code 0 and probes at vmid, so at ss with N = 19 it ends in
       ``cal_fail`` or on a band that cannot reach 4.75 GHz.
     - serious
     - A fifth measuring step, ``cal_fail`` only from measured counts, a divider that works up to the
       ring's top frequency.
     - Ring bench prints codes 0 and 15 at vmid; row ``divider_counts`` at the ring's top frequency;
       logic bench cases of lock at N = 10, 16 and 19 with each corner's parameters and of a search
       that cannot reach its target (row ``logic_bench``).
   * - 5
     - The transistor loop does not fit the CI time (57 to 71 minutes a corner for 500 ns).
     - serious
     - CPU time is measured first. Over 30 minutes, a settling run with behavioural ring and dividers
       plus ten reference cycles on transistors serve in its place.
     - Loop bench (``loop.cpu_s_per_ns``, ``loop.full_run_min``); rows ``lock_typical`` and
       ``lock_corners``; ``model_agreement`` from the model against both transistor runs.
   * - 6
     - A 20 ps dead zone leaves the loop open inside it and adds 5.8 ps rms.
     - serious
     - Dead zone at most 3 ps in total, printed by the pump bench and added to the jitter estimate.
     - Pump bench, project row ``dead_zone`` and rows ``inphase_pulse`` and ``pump_linearity``, worst
       over nominal devices and five seeds; the dead zone is a source of the jitter estimate.
   * - 7
     - The hold reached C1 only through R, so the search probes read the ring up to 13% slow.
     - moderate
     - Hold on from reset, switches of at most 1 kOhm on vctrl and on C1, vmid able to charge C1.
     - Project row ``hold_switch`` (pump DC bench), bias bench (vmid into 21.3 pF); the model's cold
       start with the band search (row ``lock_time``).
   * - 8
     - The loss-of-reference flag fired on a healthy reference during acquisition from above, and with
       a reference dead from power-up it stayed unknown.
     - moderate
     - Flag on the third edge, power-on reset of the fb-domain counter.
     - Logic bench lock cases, in which the flag must stay clear through every search and
       acquisition, and the case of a reference dead from power-up; reset test in Icarus (row
       ``logic_reset``).
   * - 9
     - A write of N or of the band while running could rail vctrl, load half a P value or send a runt.
     - moderate
     - Writes restart from hold with the gate closed. P and S load at terminal count.
     - Gate bench (row ``gate_pulse``); logic bench case of a write while locked.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 10
     - Nothing clamps vctrl. At ss with N = 19, acquisition can drive vctrl past 0.5 V, above the
       window where the divider was proven, and a divider that drops counts there keeps up on until
       vctrl rails.
     - serious
     - The divider bench runs the ring in its fastest band with vctrl at vdd, the highest voltage the
       pump can reach, and requires correct counts there at every corner.
     - Row ``divider_counts`` (``divider.miscounts`` with ``divider.ftop_ghz``).
   * - 11
     - A band that can reach only 3.9 GHz when hot leaves 31 or 32 feedback counts a window, so lock
       never drops while the loop slips a cycle every 40 reference cycles.
     - serious
     - While locked, the feedback and reference counts accumulated since lock are compared too, and a
       difference of 2 drops lock and restarts the search.
     - Logic bench case of a lasting 2.5% frequency error, which must drop lock (row ``logic_bench``).
   * - 12
     - After the reference stops at N = 10 (ff), the guard cuts the down pulse after about 1 ns and the
       output dips 5.3 to 6.9% for a few ns, but the average over a feedback cycle stays under 5%.
     - serious
     - ``lor_drift_pct`` is taken from every output period, at N = 10 and 16. The guard cuts after half
       a pclk period.
     - Guard: project row ``guard_cut``, sampled on the pclk falling edge after the branch turns on.
       Drift over every output period at N = 10 and 16: model bench, row ``lor_hold``.
   * - 13
     - A reference that stopped high returns with a falling edge that clears the flag before the
       sequencer sees it, so lock and the pump come back at once with the frequency 10% off.
     - moderate
     - The flag is latched until the sequencer, clocked by the returned reference, acknowledges it and
       restarts from hold. The logic bench covers the return from both levels.
     - Logic bench cases of a reference stopped low and high and returning from each (row
       ``logic_bench``).

Review of the first loop
------------------------

The first loop on transistors was reviewed from its netlists, benches, measurement code, lock
transient and tuning curves, and from a clean-clone CI run, with the ring restarted from its latch
states at three corners.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 14
     - The ring has two stable latched states (stages 1 and 3 high, 2 and 4 low, or the reverse). From
       either, with both sides equal but for 1 mV, it stays latched at tt, ss and ff in bands 0 and 15.
       The loop and power decks started only because they kicked a stage node by 0.1 V.
     - severe
     - A stack of four 1-fin NMOS on the high outputs of two alternate stages detects each latch state
       and turns on a gated pull-down on stage 1 or 2. No deck kicks the ring, and the power deck
       starts from a supply ramp.
     - Ring bench cases from both latch states with 1 mV in bands 0 and 15 and from a supply ramp,
       every corner (project row ``ring_start``, at most 5 ns).
   * - 15
     - The lock is a limit cycle. After the 100 ps step the settling run at tt hunts by 16 ps peak to
       peak every 4.5 reference cycles, because each firing of a branch delivers a fixed extra charge
       (about 55 ps of up current, 15 to 20 ps of down) and smaller errors deliver none.
     - severe
     - The pump's current stacks are two 42 nm devices, and the up kick capacitor is driven from
       ``up``, which now switches after ``upb`` through a sixth detector buffer stage, so the kick
       takes charge off the switch instead of adding it. At tt the hunt fell to 3.96 ps peak to peak
       and the largest sideband to -40.8 dBc. A branch that just fires still gives 11 to 19 ps of
       charge from the detector's buffer chain, so ``pump_linearity`` stays missed. With the ring
       core widened the tt hunt grew again (5.37 ps in one run), because a runt up firing leaves the
       up source node charged and it drains into vctrl after the pulse. The up kick capacitor is now
       10 fF (3.40 ps at tt in a work-tree run).
     - Loop bench ``lock_pp_ps`` and ``sideband_dbc`` at every corner (project rows ``lock_wander`` and
       ``lock_sideband``); stretch row ``pump_linearity``.
   * - 16
     - With the specification's mismatch the down branch fires for 14 to 34 ps at zero error (seeds 1
       to 3, tt), and the branch thresholds were trimmed with 21.5 nm and 23 nm channels, which a
       fixed-pitch gate cannot draw.
     - serious
     - Every detector channel is now 21 nm, and the thresholds are set by fins and flavours. Nominal
       devices meet both rows at every corner. Under mismatch one branch still fires in phase for 9
       to 28 ps in four of the five seeds, so both rows stay pending, with sixteen attempts recorded.
     - Pump bench in-phase on-time and dead zone, worst over nominal devices and five seeds (rows
       ``inphase_pulse`` and ``dead_zone``).
   * - 17
     - The loop crossed near 8, 13 and 19 MHz at ss, tt and ff, because the ring gain at the 4.0 GHz
       band was 4.1, 6.8 and 10.6 GHz/V against the 4 GHz/V of the filter's sizing.
     - serious
     - The ring was rebuilt with degenerated tails, which gives 3.2, 4.8 and 6.2 GHz/V at ss, tt and
       ff. The model's crossover is 8.37 MHz at tt and 6.52 MHz at ss. A uniform pump current cannot
       narrow the spread over corners, which follows the ring gain (pending ``crossover-spread``).
     - Model bench crossover and phase margin over every band and N (project row ``crossover``, 7.2 to
       8.8 MHz at tt; stretch row ``phase_margin``).
   * - 18
     - The static phase error was taken with vctrl at 0.325 V, not at the voltage that holds 4.0 GHz
       (0.340, 0.303 and 0.328 V at tt, ss and ff).
     - moderate
     - The pump bench takes the worst over the control window (0.20, 0.325 and 0.45 V), nominal devices
       and five seeds.
     - Pump bench (row ``static_phase_error``).
   * - 19
     - Bench checks passed unearned: the ten-cycle check never compared its correction with the
       open-loop drift, the power deck passed with the ring stopped, the pump DC bench read zero
       leakage where no tri-state point existed, the ring, bias and power arithmetic had no test, and
       the gate bench could not see a runt below half the supply.
     - moderate
     - The ten-cycle correction must exceed the drift projected from the dry run and 10 ps. The power
       deck needs clkp at 4.75 GHz within 1% and clkout toggling. The pump DC bench needs every
       tri-state point. The arithmetic is in ``benches/measure.py``, the overlap independent of band
       order. An excursion past 20% or 80% of the supply that does not complete counts as a zero-width
       pulse, and the gate sweep steps by 1 ps near the sampling edge.
     - Unit tests in ``tests/`` for each check, with a case of drift and no correction, a stopped ring,
       a missing tri-state point, unordered bands and a runt; gate fault ``gate_output_fins``.
   * - 20
     - The ring reached only 4.66 GHz at ss and -40 °C, and the loop bench stopped at ss in its dry
       run's start-up check.
     - serious
     - The ring's tails were degenerated and its floor moved to an slvt device (5.10 GHz at ss and
       -40 °C). The start check compares means over each feedback period.
     - Ring rows at -40 °C and 125 °C (``range_low_temp``, ``range_high_temp``,
       ``band_overlap_temp``); rows ``lock_corners`` and ``reference_spur`` at ss.

Review of the logic, model and corners
--------------------------------------

The landed logic, model and corners were reviewed from the netlists, the loop, model, jitter and
pump benches with their measurement code, the logic and its bench, the pending list and a
clean-clone CI run. The ring was run alone from its operating point, the logic alone with a
feedback clock that does not follow the band, and the measurement code in a copy with single
changes. The rows follow the order of that review's findings.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 21
     - The ring's frequency crept after every start and band change (+0.11% at tt in band 3 and
       +0.96% at ss in band 1 over 60 ns), because the plates of the switched-off band capacitors
       floated near 0 V and were pumped up by the stage swing.
     - serious
     - Every switched-off plate is held at vdd through a resistor and a 1-fin PMOS gated by its band
       bit (160 to 20 kOhm by capacitor size). The core was doubled to keep the top at ss above
       4.75 GHz with doubled wire loads (note "Ring creep after a start or a band change").
     - Ring bench row ``ring_drift`` (bands 0, 7 and 15 over 60 ns, at most 0.02%) at every corner;
       loop bench ``model_agreement``; ``make loop-full`` at tt (note "Loop bench: the whole loop
       on transistors at tt").
   * - 22
     - The loop bench compared the model with the transistors on the committed parameter files, so
       a C1 changed to 10 pF in a copy went unnoticed.
     - severe
     - The loop bench runs the model bench's characterisation at its own corner in its own run and
       compares the model on those parameters. Only the logic bench reads ``model/params/``.
     - Loop bench report (measured parameters); unit test in ``tests/test_loop_bench.py`` that a
       netlist with C1 of 10 pF changes the model's answer to the same step.
   * - 23
     - The loop bench chose between the whole transistor run and the split by the dry run's CPU
       time, under the same figure names.
     - serious
     - CI always runs the split, and ``make loop-full`` runs the whole loop on transistors. Every
       printed figure is followed by the run it comes from.
     - Loop bench log and report; ``make loop-full`` at tt (note "Loop bench: the whole loop on
       transistors at tt").
   * - 24
     - A loop that could not reach its target got neither lock nor ``cal_fail``: no acquisition
       time-out, a search reach of 12.5% against 10.1% and 8.2% at ss, and a model whose vctrl could
       leave its window.
     - serious
     - Acquisition ends in ``cal_fail`` with the gate closed after 512 reference cycles or on the
       fourth loss of lock. An end band fails beyond 6 of 64 counts. The model clamps vctrl to the
       window.
     - Logic bench cases ``reach_fast`` and ``reach_slow`` (ss, N = 19, reference 1.3% off),
       ``fb_slow``, ``fb_fast`` and ``fb_drift``.
   * - 25
     - The lock time was the first run of 20 good cycles, not the last entry into tolerance.
     - serious
     - The lock time runs from the cycle after the last error outside tolerance, with 20 cycles
       required after it.
     - Unit tests in ``tests/test_model.py`` with the review's record and a record that leaves
       tolerance and comes back.
   * - 26
     - The loss-of-reference flag toggled 89 times in 3 us when the reference died again during
       its acknowledge.
     - moderate
     - The feedback-domain phase counter is held while the flag's conditions hold, and the
       acknowledge clears the flag only on a feedback edge that has seen a falling reference edge.
     - Logic bench case ``stop_in_ack``.
   * - 27
     - Three logic bench checks were weak: the late flag read 4.02 cycles, the pump gate was
       checked on rising edges, and the 32-cycle search counts chose bands 3 and 2 in two equal runs.
     - moderate
     - Both stop cases are measured from the last falling reference edge, ``pump_en`` and ``lock``
       are sampled as levels while the flag is set, and the last search steps count over 64 cycles.
     - Logic bench; the logic fault lands 0.46 to 0.52 feedback cycles past the 4-cycle limit.
   * - 28
     - The detector's in-phase race was left out of reach without a measured sensitivity by device.
     - serious
     - Open. The rows ``inphase_pulse`` and ``dead_zone`` have their recorded attempts and stay
       pending until the rest of the specification is built.
     - Pump bench, worst over nominal devices and five seeds (pending).
   * - 29
     - The jitter budget's arithmetic was not held by its tests, the pump's on-time was the 2 ps
       budget figure, and the block document was out of date.
     - moderate
     - Known-answer tests for the edge density, the gate variance, the pump's on and tri-state
       weights and the halving of L. The gate's noise is now paired with its own edge. The on-time
       comes from the pump bench's charge at zero error in the estimate's own run, and the block
       document is generated from named runs. The doubled ring lowered the estimate.
     - Unit tests in ``tests/test_jitter.py``; model bench ``rj_ps`` at every corner and at ss and
       -40 °C.
   * - 30
     - CI took 98 minutes of its 120-minute limit.
     - serious
     - Temperature rows only where they bind, the ring tuned at the window ends, a 10 ps step with
       breakpoints at each detector edge in the pump bench, a detector bench for the crossings, the
       model characterisation shared and three runs at a time, coarser steps where the figures do
       not move.
     - ``.ci/run`` on a clean clone, with the README's table of bench wall times.
   * - 31
     - The lock still hunted with a period of 4 cycles and a -37.5 dBc sideband at 55 MHz at tt,
       because a branch that first fires delivers 9 to 19 ps of charge.
     - moderate
     - Open, with row 28: both branches passing together would leave a net charge equal to the
       error.
     - Loop bench ``lock_pp_ps`` and ``sideband_dbc``; stretch row ``pump_linearity``.

Review of the spread-spectrum plan
----------------------------------

The plan of the spread-spectrum mode (Spread-spectrum mode: plan) was reviewed by a reviewer who had
no part in it and was given only the requirements and the plan. The reviewer rebuilt the MASH 1-1
pipeline bit by bit, recomputed the loop, the quantisation jitter and the exact line spectrum of the
triangular profile, and found the modulator's range, the profile arithmetic, the register widths,
the loss-of-reference timing and the CI estimate sound. Adder timing, the sampled loop's trip rates
at ss and ff and fractional spurs were not examined. The plan was fixed as below before design
work, and each row stays under the pending item ``spread-mode`` until the part that covers it lands.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 32
     - The peak reduction was to be taken from a Hann-windowed transform of one profile period. For
       the ideal triangle at N = 16 that reads 8.59 dB with the window starting at r = 0 and
       11.50 dB starting a quarter period in, against 12.74 dB exact, so a correct design fails the
       11 dB row.
     - serious
     - No window. One profile period is periodic once the mean frequency over that period is
       removed, so a plain transform is exact. Unit tests start the period at several points of the
       profile.
     - Model bench row ``spread_reduction``; its unit tests.
   * - 33
     - The jitter against the ideal spread clock was built from the r logged at each fb edge, but the
       counters load the modulator's input about three fb cycles later. Each cycle of misalignment
       adds 5.77 ps rms at N = 16, so three cycles take 13.4 ps to 21.9 ps at tt, over the 20 ps row.
       The summed-error check of the unit case fails for the same reason (up to +1.98).
     - serious
     - The modulator exports the offset that belongs to each loaded period, delayed by its stated
       latency, and the testbench logs that. A unit test checks the jitter measurement against a
       known latency.
     - Model bench row ``spread_jitter``; logic bench case ``spread_unit``.
   * - 34
     - The drift row while spreading started 2 µs after the flag, when most of the guard-cut kick
       (4.4 ns after the last edge, 2.07 ns decay at ff) has gone, and the reference stopped at
       r = 897, where the spread is 0.12%. At the bottom of the profile the drift against
       N × 250 MHz adds to about 4.7% at ff.
     - moderate
     - The drift is measured from the last reference edge against N × 250 MHz, as in integer mode,
       and the reference stops at the bottom of the profile (r near 3813), low in one run and high
       in the other.
     - Model bench rows ``spread_lor_flag`` and ``spread_lor_hold``.
   * - 35
     - One request for the mode could not tell a cleared bit (ramp down) from an abort (stop at once):
       a divider write from 16 to 13 at r = 3000 kept N near 16 for 12 µs while the search for 13
       began after 0.26 µs. The fb domain also read the reference-domain P and S without a
       synchroniser, so a write could load P = 0 or 14, or the wrong in-range 12 or 17.
     - moderate
     - The spread bit and the locked state cross to the fb domain through separate synchronisers.
       The synchronised abort stops the modulator and an fb-domain flop switches the counters back
       to the register's P and S, which cannot change while the loop is locked. The modulator copies
       N only from that stable setting.
     - Logic bench case ``spread_restart``.
   * - 36
     - The divider case drove only 14 to 17 (P = 7 and 8), so P = 5, 6 and 9 and the changes 5 to 6
       and 8 to 9 were never loaded on the fly, and it changed P and S about 200 ps after the load,
       later than the real 52 ps at ff, so a hold race at the load could not show.
     - moderate
     - Sequences over 10 to 13 and 16 to 19 as well, with the change time swept from the earliest
       real arrival after the load to the latest.
     - Divider bench row ``divider_counts_spread``. Every P from 5 to 9 is loaded on the fly, with
       changes 10 to 20 ps after fb and one or half a clock period before the load. S changed alone
       and the downward changes 6 to 5, 8 to 7 and 9 to 8 are left out of the sequence to keep the
       bench within its CI time.
   * - 37
     - The known answers of the reduction were wrong at half depth (9.47 dB against 9.73 dB exact),
       at N = 12 (11.1 against 11.49) and at N = 18 (13.1 against 13.24).
     - minor
     - The recomputed values.
     - Unit tests of the spread measurements.
   * - 38
     - Depth and top from whole edge counts in 1 µs resolve 0.025%, so the ideal triangle reads
       0.500% and 0.000% instead of 0.4918% and -0.0082%, and the top row's +0.01% is finer than
       one count.
     - minor
     - The 1 µs means are taken from interpolated edge times, as in the spectrum.
     - Model bench rows ``spread_depth`` and ``spread_top``; their unit tests.
   * - 39
     - The model's net charge is fitted out to ±300 ps, while the plan's sampled loop reaches -371
       and +352 ps at N = 12, so the figures at N = 12 rest on extrapolated charge.
     - minor
     - The rows are judged at N = 16. The model bench prints the largest phase error of the spread
       run, and the spread rows are not measured when it leaves the fitted span. The figures at
       N = 12 are labelled as extrapolated.
     - Model bench spread run.
   * - 40
     - A 1 µs supply ramp leaves the ring's bias filter unsettled at reset; the search ends on
       code 0.
     - serious
     - ``rst_n`` held low 60 µs after the supply, unless it rises within 10 ns.
     - None: a condition of use (datasheet, Start-up).
