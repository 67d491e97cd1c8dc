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
