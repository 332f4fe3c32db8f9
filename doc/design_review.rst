Design review
=============

The plan was reviewed before design work by reviewers who had only the specification and the
plan. Each finding below was worked as a concrete case and then fixed in the plan. The table gives
the project's cover for each one. A cover marked *not built yet* belongs to a part that does not
exist at this stage, and the finding also stands in signoff/pending until that part lands.

Findings of the plan review
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - ID
     - failing case
     - severity
     - fix
     - covered by
   * - DR1
     - A four-window binary band search at W = 128 keeps the band below the target and leaves a
       residual of up to 83 MHz against a reach of 44 MHz from 0.6 V, so the loop locks near
       0.98 V and loses pump headroom at the slow corner.
     - critical
     - Binary search at W = 256, then the nearer of the two bracketing bands (worst residual
       41.5 MHz). Every band spans at least 1.45 steps at every corner.
     - vco bench: reach_margin_mhz and overlap_pct at every corner (rows band_reach and
       band_overlap). Logic bench sweep of the reference against each corner's tuning curves:
       *not built yet*.
   * - DR2
     - A 4-bit offset bank that fails when the plateau touches an end code rejects a healthy
       part with a tank 2 % high, and fails every part whose lock range exceeds 3.75 %.
     - critical
     - 5-bit offset bank from -8 % to +7.5 %, code 16 central. Failure only for no plateau, a
       plateau under 6 codes, or one that reaches code 0 or 31.
     - ilfd bench: plateau_low, plateau_high, plateau_margin and cal_fail at every corner. Logic
       bench plateau cases: *not built yet*.
   * - DR3
     - With C1 = 37 pF the loop's slow tail keeps a 250 ps step outside 25 ps until cycle 44 or
       later, while a 60-cycle run judged against its own last 10 cycles reads 13.
     - critical
     - C1 = 75 pF, R3 = 1 kOhm, gain held within 30 % by the icp table. The loop run lasts 80
       cycles and its settled value counts only when the last two 20-cycle means agree within
       5 ps. An unsettled run reads 81.
     - loop bench (rows lock_typical and lock_corners); C1 is now 120 pF (B3). Test
       lock-long-tail in tests/loop.test
       feeds a 33-cycle tail that the rejected rule reads as settled near cycle 40 and the
       bench's rule reads as 81.
   * - DR4
     - At 40 % more gain, 195 MHz and an ILFD corner of 40 MHz, the phase margin falls to 48.6
       degrees at typical and 44.6 at slow with R1 10 % high.
     - major
     - The DR3 filter and an ILFD operating point within half its half-range, which gives at
       least 54 degrees at the gain and R1 extremes.
     - model bench: pm_deg over every band, icp code and control voltage. *not built yet*.
   * - DR5
     - A lock detector clocked by ref/2 from the rising reference edge samples fb/2 on its own
       transitions, so lock may never assert and window counts move by one.
     - major
     - ref/2 comes from a tspc_div2 on the falling reference edge (refb from the detector's input
       buffer), 2.5 ns from every fb/2 edge in lock.
     - spice/pll_core.spice, and edge_gap_ns of the loop bench. Logic bench jitter case and the
       flow's SDC bound: *not built yet*.
   * - DR6
     - After a slow downward drift with vctrl railed, the loop slips every 1.28 us while the
       count stays within one, so lock stays asserted and no recalibration starts.
     - critical
     - Loss of lock on any change of the sampled fb/2 level and on a count 4 or more from target.
     - logic bench drift case: *not built yet*.
   * - DR7
     - A transistor ILFD trim as the sequencer runs it takes about 25 minutes a run, and the whole
       CI run would need about 800 CPU-minutes.
     - major
     - The ilfd bench decides lock for each offset code from short runs and applies the plateau
       rule. The full sequence runs only in Icarus against the model plant. CPU budgets of vco 8,
       ilfd 10, pump 1 a seed, model 25 and loop 30 minutes a corner.
     - every bench prints cpu_seconds. The comparison of the arithmetic trim with a full-window
       transistor trim: *not built yet*.
   * - DR8
     - The cold-start sum used a 100 MHz logic clock where a 195 MHz reference gives 97.5 MHz.
     - minor
     - The timeline is stated at 97.5 MHz: 21.0 us, 23.7 us at most.
     - model bench coldstart_us at 195, 200 and 205 MHz: *not built yet*.

Cases of the second review
--------------------------

A second reading of the plan and the specification raised five cases. Each was run on the
shortest simulation that shows it, where the part exists.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - ID
     - failing case
     - severity
     - fix
     - covered by
   * - R2-1
     - The lock detector of the plan asserts lock on 64 steady samples of fb/2. After a band
       search that leaves the VCO 41.5 MHz off and a loop that fails to pull in, fb/2 is off by
       0.65 MHz and its sampled level changes only every 0.77 us, so lock asserts. In band hold
       1 MHz short of target, lock reads high 98 % of the time.
     - critical
     - The controller must assert lock only when the detector's phase error, sampled each logic
       cycle, stays under 0.3 ns for 64 cycles, and must hold lock low after any slip until a
       new calibration or a new mode write.
     - logic bench cases of a dead pump, vctrl at a rail and band hold 1 MHz short: *not built
       yet* (signoff/pending, hokan_ctrl).
   * - R2-2
     - The rows band_low and band_high take the end bands at 0.3 and 0.9 V, while the band
       search measures at 0.6 V and fails at band 0 or 15 more than half a step from target. A
       bank that meets both rows can still fail calibration at 205 MHz on the slow corner.
     - major
     - The vco bench prints cal_fmin_ghz and cal_fmax_ghz, the ends that calibration can reach
       (end band at 0.6 V, widened by half a step less one count), held by the project's rows
       cal_reach_low and cal_reach_high. The bank was widened to meet them at every corner.
     - vco bench at every corner (rows cal_reach_low, cal_reach_high). Cold start at 195 and
       205 MHz at every corner: *not built yet* (signoff/pending, hokan_ctrl).
   * - R2-3
     - The ILFD is trimmed at band 8 and 0.6 V, and the offset then stays while the band moves
       up to seven bands. The ilfd bench trimmed and measured at 6.4 GHz only, so a band step of
       the ILFD that differs from the VCO's would go unseen.
     - major
     - The ilfd bench trims at band 8 with the VCO's measured frequency, keeps the code, and
       measures the lock margin at the bands for 6.24 and 6.56 GHz at 0.3 and 0.9 V.
     - ilfd bench track_margin_pct at every corner, held by the project's row ilfd_tracking at
       1 % (half of a 2 % half-range).
   * - R2-4
     - Calibration may leave the band 41.5 MHz from target at 0.6 V, and the band is then held
       while the die moves from -40 to 125 C. No row calibrates at one temperature and runs at
       the other, so a VCO whose drift exceeds the remaining reach passes every row.
     - critical
     - The drift bench runs bands 0, 8 and 15 at -40 and 125 C with the codes held and prints
       the reach left after the drift, held by the project's row drift_reach at 0 MHz. The case
       holds: the reach left is -103 MHz at typ, -43 at slow and -144 at fast (bench drift,
       schematic), half of it from bias_gen's current rising with temperature. A flat tail
       current and a wider varactor span are needed and are not made yet.
     - drift bench at every corner (row drift_reach), listed in signoff/pending while it fails.
   * - R2-5
     - No swing or common-mode level is stated or measured at lo_p and lo_n, so a buffer that
       gives 100 mV into the mixer's 150 fF passes every row.
     - major
     - The vco bench measures the differential swing at the fundamental and the common-mode
       level at lo_p and lo_n with 150 fF a side, at every band and control voltage, held by
       the project's rows lo_swing (at least 0.6 V peak to peak), lo_common_low (at least
       0.7 V) and lo_common_high (at most 1.1 V). These levels are the project's until the
       mixer's users state theirs.
     - vco bench at every corner (rows lo_swing, lo_common_low, lo_common_high).

Findings of the build
---------------------

The first transistor loop showed faults that no review of the plan had found. Every figure in this
section is a schematic figure from ngspice, from the bench run named beside it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - ID
     - failing case
     - severity
     - fix
     - covered by
   * - B1
     - In preset the first pump turned its main currents off, parking the source gate at vdd
       behind a 4 pF capacitor and a pass gate of some kilohms. At release the sink came back
       within a nanosecond and the source over tens of nanoseconds, so the pump sank current on
       every up pulse, vctrl fell from 0.70 to about 0.4 V and the phase error grew past 1 ns.
       The loop read unsettled (loop bench, typ).
     - critical
     - The pump now runs unchanged in preset. Preset holds the detector in reset, so both
       currents flow through the dummy node, and a pass gate ties vcp to vref. See the pump
       notes.
     - pump bench release_ps at every corner and mismatch seed, held by the project's row
       pump_release at 50 ps; loop bench (rows lock_typical and lock_corners).
   * - B2
     - The preset pass gate charges C1 through R1, with a time constant of 0.73 us at typ and
       about 1.2 us at ss, 1.14 V and -40 C once C1 is 120 pF (B3), so C1 is far from vref at
       the end of the plan's 0.7 us preset step.
     - minor
     - The sequencer must hold preset for at least three time constants, about 3.6 us, before
       it trusts a count.
     - logic bench: *not built yet* (signoff/pending, preset_settling).
   * - B3
     - With C1 at 75 pF the transistor loop at typ (pump code 0, Kvco 247 MHz/V, started 224 ps
       late) decays smoothly but slowly: 20 ps at cycle 40, 9.3 at cycle 60 and 5.2 at cycle 78.
       The two last 20-cycle means differ by 6.5 ps, so the settled-value rule reads the run as
       unsettled (loop bench, typ).
     - critical
     - C1 raised to 120 pF (sixteen cap_cmim cells), R1, C2, R3 and the icp table unchanged. This
       changes the plan and was reviewed as below. The slow tail was later traced mainly to the
       bench, whose short oscillator runs lacked the loop's tank wire loads and so started the
       loop 16 MHz off (loop notes). 120 pF is kept for the corner margin that C5 found.
     - loop bench (rows lock_typical and lock_corners).
   * - B4
     - The VCO's local gain at the loop's operating point is 386 MHz/V at typ (loop bench), about
       2.6 times the plan's 150 MHz/V, so the lowest pump code (0.65 mA) still gives 1.7 times
       the planned loop gain, beyond the 30 % that the icp table was to hold. The plan review's
       phase margin reaches 50 degrees at the slow corner at a gain of 1.62.
     - major
     - Not made yet. A lower pump current floor, or a smaller varactor with more bands, would
       restore the gain; the drift case R2-4 asks for more tuning per band, so both must be
       solved together.
     - model phase margin over every band and code: *not built yet* (signoff/pending,
       loop_gain).

Review of the changes
---------------------

The changes B1 (preset) and B3 (C1) were each reviewed by a reviewer who had only the
specification, the plan and the change. The findings that held are below, with the project's
answer. Their figures are the reviewers' model figures unless a bench run is named. Both reviews worked their cases in numpy scratch models and short pass-gate runs; neither
simulated the project's circuits.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - ID
     - failing case
     - severity
     - fix
     - covered by
   * - C1
     - The divider chain runs free through preset, so the first comparison after release may be
       up to 2.4 ns off. The pump then clips, vctrl leaves 0.3 to 0.9 V, settling takes 214 to
       370 cycles, and a lock detector on the fb/2 level fires while the error is still 1.46 ns.
       The cold start then exceeds 25 us.
     - major
     - Hold the feedback dividers in reset with preset and release them on the first reference
       edge, and declare lock on a settled phase error (as R2-1). Not made yet: the loop bench
       starts 250 ps late, as the plan verifies.
     - logic bench and model cold start: *not built yet* (signoff/pending, hokan_ctrl,
       release_phase).
   * - C2
     - vref has no driver in the plan, yet it must charge C1 through the pass gate and set the
       control voltage of the band search to within a few millivolts, since a band's reach
       exceeds the worst residual by only 0.55 MHz at the slow corner.
     - major
     - A buffered vref output of bias_gen, with its value and source resistance as rows. Not
       made yet: the benches drive vref from a source.
     - *not built yet* (signoff/pending, vref_driver).
   * - C3
     - The first pass gate (4 / 8 um) has 7.7 kOhm at ss, 1.14 V and -40 C, which doubles the
       preset time constant.
     - minor
     - Pass gate widened to 8 / 16 um (about 3.8 kOhm there).
     - pump notes; preset settling is listed as B2.
   * - C4
     - Band hold and a failed calibration have no preset sequence. C1 leaks to 0 V in power-down,
       and a failed calibration may leave a band whose target needs vctrl above 0.9 V.
     - minor
     - Band hold runs the preset step before it closes the loop, and a failed calibration keeps
       preset asserted.
     - logic bench: *not built yet* (signoff/pending, hokan_ctrl).
   * - C5
     - The transistor tail that motivated B3 fits a C1 of about 40 pF in a linear loop, so 120 pF
       may act like about 60 pF, which would leave the fast corner unsettled.
     - major
     - The plan's loop at 75 pF reads settled at nominal gain in the reviewer's model, but
       unsettled at the fast corner with low gain at 195 MHz (gap 5.4 ps), where 120 pF gives
       1.0 ps. With 120 pF and the corrected bench the transistor loop locks in 10, 8 and 10
       cycles at typ, slow and fast (loop bench, CI run of 2026-12-20).
     - loop bench at every corner (rows lock_typical, lock_corners).
   * - C6
     - The 250 ps late start lifts vcp by up to 0.5 V through C2 at high gain, so at the slow
       corner with vctrl near 0.9 V the up source loses its headroom and a linear model
       underestimates the lock time by 28 to 42 %.
     - major
     - The model must use the pump's output current against vcp from its bench at each corner.
     - model agreement row: *not built yet* (signoff/pending, model).
   * - C7
     - With 120 pF the loop needs 1.45 to 1.98 us to settle within 25 ps from the worst band
       residual, against the plan's 1.1 us for the lock step.
     - minor
     - The lock step is budgeted at 2.0 us; the cold start stays under 25 us only with no other
       slack spent.
     - model cold start: *not built yet* (signoff/pending, cold_start).
   * - C8
     - C1 of sixteen 7.5 pF cells takes about 0.083 mm2, not the plan's 0.05 mm2.
     - minor
     - The area is reported from the new value.
     - pump notes.

