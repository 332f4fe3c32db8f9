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
       band_overlap). The logic bench calibrates at every 0.5 MHz from 195 to 205 MHz on the
       typ, slow and fast tuning curves, 63 cases, and each locks with vctrl within 0.3 to 0.9 V
       (row logic_bench; model, scratch run of the logic bench in the controller notes).
   * - DR2
     - A 4-bit offset bank that fails when the plateau touches an end code rejects a healthy
       part with a tank 2 % high, and fails every part whose lock range exceeds 3.75 %.
     - critical
     - 5-bit offset bank from -8 % to +7.5 %, code 16 central. Failure only for no plateau, a
       plateau under 6 codes, or one that reaches code 0 or 31.
     - ilfd bench: plateau_low, plateau_high, plateau_margin and cal_fail at every corner. The
       logic bench's five plateau cases of this finding each trim to a code at least 3 inside the
       plateau and lock, and a 1 % range fails with cause 1 or 2 (row logic_bench). The exact 2 %
       case of the directed bench is a listed miss (V7-7).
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
     - model bench pm_deg over every band and control voltage with the fitted icp table, at every
       corner (row phase_margin): 66.2, 62.3 and 69.2 degrees at typ, slow and fast (model,
       signoff sim at commit 6873a92). The other icp codes are not swept.
   * - DR5
     - A lock detector clocked by ref/2 from the rising reference edge samples fb/2 on its own
       transitions, so lock may never assert and window counts move by one.
     - major
     - ref/2 comes from a tspc_div2 on the falling reference edge (refb from the detector's input
       buffer), 2.5 ns from every fb/2 edge in lock.
     - spice/pll_core.spice, and edge_gap_ns of the loop bench (2.444 ns at typ, loop bench at
       commit a11eed9, schematic). The logic bench runs fb 50 ps early, on time and 50 ps late
       with 2 ps of jitter, and each case locks and holds lock for 1000 cycles with no slip (row
       logic_bench). The flow's SDC bound is *not built yet* (signoff/pending, the flow rows).
   * - DR6
     - After a slow downward drift with vctrl railed, the loop slips every 1.28 us while the
       count stays within one, so lock stays asserted and no recalibration starts.
     - critical
     - Loss of lock on any change of the sampled fb/2 level and on a count 4 or more from target.
     - logic bench drift cases: a 60 MHz drift with vctrl clamped at 0.9 or 0.3 V, locked with
       auto_recal and in band hold. Lock falls within 2 us of the first slip, or earlier with the
       phase error past lock_det's threshold, auto_recal starts a calibration, and band hold keeps
       its codes. A band 20 MHz short fails with cause 6 (row logic_bench). The fault
       logic_band_hold_blind fails the logic bench.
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
     - model bench coldstart_us at 195, 200 and 205 MHz (row cold_start): 19.467, 18.980 and
       18.517 us at typ (model, signoff sim, scratch run), and the same at slow and fast
       (coldstart on the plant files of the CI run of commit 34ec737, scratch runs, model notes).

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
     - logic bench (row logic_bench): a dead pump and vctrl at a rail time out with cause 6 and
       never lock, band hold at the rail never locks, and a drift to the rail in band hold drops
       lock 6 logic cycles after vc_high (scratch run, model). Band hold 1 MHz short under a flat
       ceiling still asserts lock for 0.62 us and is a listed miss (signoff/pending,
       r2_1_flat_ceiling). vctrl_mon bench (rows monitor_window, monitor_rail_high,
       monitor_rail_low).
   * - R2-2
     - The rows band_low and band_high take the end bands at 0.3 and 0.9 V, while the band
       search measures at 0.6 V and fails at band 0 or 15 more than half a step from target. A
       bank that meets both rows can still fail calibration at 205 MHz on the slow corner.
     - major
     - The vco bench prints cal_fmin_ghz and cal_fmax_ghz, the ends that calibration can reach
       (end band at 0.6 V, widened by half a step less one count), held by the project's rows
       cal_reach_low and cal_reach_high. The bank was widened to meet them at every corner.
     - vco bench at every corner (rows cal_reach_low, cal_reach_high). Cold start at 195, 200 and
       205 MHz at typ, slow and fast (row cold_start, see DR8), and the logic bench's sweep of
       the reference on every corner's curves (DR1).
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
       schematic), half of it from bias_gen's current rising with temperature. The flat bias
       current of F8 and the two-half varactor of F1 followed.
     - drift bench at every corner (row drift_reach): 65, 52 and 70 MHz of reach left at typ,
       slow and fast (drift bench, CI run of commit 94c00b7, schematic).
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
     - A second pass gate now ties the C1 node to vref from bias_gen's buffer (pump notes). The
       preset bench reads at most 67 ns with bias_gen running, at slow from 0.9 V (rows
       preset_time, preset_time_cold, preset_time_hot; signoff sim at commit b760757,
       schematic). Out of power-down it reads 120 ns at slow and 106 ns at ff, 1.14 V and 125 C,
       and vctrl is within 2 mV of vref 0.52 us after pd_n rises, while the first trim window
       opens about 40 logic cycles (0.41 us at 195 MHz) after it (signoff/pending,
       preset_powerup). The logic bench's plant presets with a time constant of 0.1 us.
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
     - Made as F1: the pump's charge slope moved down to 0.18 to 0.60 mA, the two-half varactor
       holds the local Kvco within 1.27 to 1, and the icp table is fitted to the measured slope.
     - model bench pm_deg over every band and control voltage at every corner (row phase_margin),
       as DR4.
   * - B5
     - At slow the ILFD's buffer held ``iout`` high for 64 % of its period, and the first
       tspc_div2 miscounted above 3.22 GHz (scratch decks, schematic).
     - critical
     - Third buffer inverter AC-coupled, self-biased and widened.
     - ilfd bench, row chain_count.
   * - B6
     - Out of power-down preset fell 36 logic cycles after pd_n, before the pump balanced: 820 ps
       extra charge at slow (preset bench, cf1c032, schematic).
     - major
     - Step 4 waits 256 cycles from pd_n.
     - preset bench, row powerup_release.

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
       edge, and declare lock on a settled phase error (as R2-1). Made with div_rst from the
       controller, released with preset on one edge at the close, and lock on lock_det's flag.
     - tspc bench reset_held reads 1 at every corner and crossing (signoff sim with the cell of
       commit 44225c1, schematic). The chain from the release put the first fb edge within
       -0.30 to 0.43 ns of the next reference edge at typ, slow and fast (loop notes, scratch
       runs at commit 2d2923c, schematic). Logic bench and model cold start (rows logic_bench,
       cold_start). The loop bench starts the loop from the release, and locks in 9 cycles at typ
       and 20 at fast, while at slow its settling run reads unsettled from a start error of 434
       ps (scratch runs of commit 04c36ba, signoff/pending, lock_corners). The release's delay
       through the controller's flops is open (signoff/pending, release_retiming).
   * - C2
     - vref has no driver in the plan, yet it must charge C1 through the pass gate and set the
       control voltage of the band search to within a few millivolts, since a band's reach
       exceeds the worst residual by only 0.55 MHz at the slow corner.
     - major
     - A buffered vref output of bias_gen, with its value and source resistance as rows.
     - bias bench (rows vref_value, vref_resistance): 0.565 to 0.607 V and at most 508 Ohm at
       the corners and crossings (signoff sim at commit b760757, schematic). 40 mV off 0.6 V
       moves the searched frequency by 29 MHz against a reach margin of at least 85 MHz (bias
       notes).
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
     - logic bench: every calibration that cannot succeed ends with preset asserted (row
       logic_bench). Directed bench: the reset state holds preset and div_rst, band hold enters
       through the 32-cycle preset step, and a failed calibration keeps preset. make logic-reset
       reads reset_unknowns = 0 (row logic_reset). From power-down, band hold closes 256 logic
       cycles (2.50 us at 205 MHz) after pd_n rises, against a power-up time constant of up to
       120 ns (signoff/pending, preset_powerup) and a pump that balances within about 0.75 us at slow
       (schematic, scratch transient, pump notes).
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
     - The model takes the pump's charge against phase at vcp of 0.3, 0.6 and 0.9 V from its
       own runs (model notes). Loop bench model_error_pct (row model_agreement): 7.08, 8.40 and
       7.68 % at typ, slow and fast (loop bench at commit a11eed9, model against schematic).
   * - C7
     - With 120 pF the loop needs 1.45 to 1.98 us to settle within 25 ps from the worst band
       residual, against the plan's 1.1 us for the lock step.
     - minor
     - The lock step is budgeted at 2.0 us; the cold start stays under 25 us only with no other
       slack spent.
     - model bench coldstart_us (row cold_start), at most 19.467 us (model, see DR8). Its lock
       asserts on lock_det's flag 66 cycles after the close, so it does not show settling within
       25 ps. With the 2.0 us lock step the controller notes give 21.5 us, or 24.2 us with the
       fifth search window.
   * - C8
     - C1 of sixteen 7.5 pF cells takes about 0.083 mm2, not the plan's 0.05 mm2.
     - minor
     - The area is reported from the new value.
     - pump notes.

Findings of the first loop's review
-----------------------------------

The first transistor loop was reviewed against its netlists, notes and plots, and the linear loop
was recomputed from its measured figures. The plan carries each fix. A cover marked *later* belongs
to the ILFD's layout and repairs, and stands in signoff/pending until then.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - ID
     - failing case
     - severity
     - fix
     - covered by
   * - F1
     - The loop gain was 2.5 times the plan's: 386 MHz/V of local Kvco at typ (about 500 MHz/V
       below 0.6 V in the end bands) with a pump floor of 0.65 mA, so the loop crossed at 6.4 MHz
       with about 40 degrees where the gain is steepest.
     - critical
     - A two-half varactor holds the local Kvco within 1.22, 1.27 and 1.23 to 1 over 0.3 to 0.9 V
       in every band at typ, slow and fast (vco bench, CI run of commit 94c00b7). The pump's range moved down to a charge
       slope of 0.18 to 0.60 mA, and the icp table is fitted by band to the measured slope and
       Kvco at 120 mA MHz/V, because the plan's 150 picks code 2 and a bandwidth of 4.8 MHz at typ where 120 picks code 1 and about 4 MHz (model notes). With the table at code 1 in every band the model bench gives pm_deg of 66.2, 62.3 and 69.2 degrees and a bandwidth of 3.84, 3.86 and 3.33 MHz at typ, slow and fast (signoff sim, commit 6873a92), and the loop locks in 15, 15 and 17 cycles (loop bench, commit a11eed9).
     - model bench pm_deg over every band and control voltage at every corner (row
       phase_margin), bandwidth_mhz (stretch row loop_bandwidth); loop bench at every corner.
   * - F2
     - The dummy node was not driven, and the pump bench drove fb with ideal edges, so it judged
       a detector that the loop does not have (1.5 ps of margin at slow).
     - major
     - A unity-gain buffer holds the dummy node at vcp, and a replica branch, held at the C1 node
       by the pump's amplifier, matches the up current to the down current (pump notes). The pump
       bench drives fb from a tspc_div2 stage and carries lock_det, loaded as in the loop. The worst
       of ten seeds is 28.9 ps at slow and 31.0 ps at fast, at least 19 ps inside the limit (pump
       bench, commit a0b00b0; typ not run with mismatch). The loop's settled error lies 21 ps
       (typ) to 29 ps (fast) from this bench's zero at 0.6 V, and its cause is open (signoff/pending,
       loop_offset).
     - pump bench at every corner and seed (static_phase_error, pump_release); the comparison
       with the loop in the pump and loop notes.
   * - F3
     - CI took about 14,000 CPU-seconds, too long for a 2-core machine.
     - major
     - The detector and pump shrank from 141 to 102 MOSFETs, the ilfd bench from about 1000 to
       262 to 314 CPU-seconds a run, the pump bench from about 72 to 23 to 27 a seed, and the
       whole loop runs at typ alone with the specification's two stand-in runs at slow and fast.
       .ci/run prints the CPU of each stage and bench and the total. The loop bench takes 1248, 454 and 436 CPU-seconds at typ, slow and fast, the model bench 196 to 224 (signoff sim runs on this machine under load). The CI run of commit 94c00b7 on a clean clone took 127.6 CPU-minutes in all (40 minutes on 8 cores): the loop bench 1704, 478 and 493 CPU-seconds at typ, slow and fast, the ilfd bench 1672 in five runs, the pump bench 735 in thirty, the model bench 616, the vco bench 464, the drift bench 229, and the two faults with signoff's own work about 1220. A second clean-clone run, of commit 61b2613, gave the same figures in 171.2 CPU-minutes, because this virtual machine then ran about 1.6 times slower (the same bias bench deck took 7.5 and 12.8 CPU-seconds), and a third, of commit 34ec737, took 158.5 CPU-minutes, so the total is not held within 150 CPU-minutes with margin. The whole loop at typ stays over the 20 CPU-minutes of the plan, and the ilfd bench over its 4 (signoff/pending, bench_cpu). After the controller round the clean-clone run of commit 30fa99e took 164.4 CPU-minutes, that of commit 0eadfbd 167.1 and that of commit 68c2ccf, with the same benches, 137.4 on a faster day, with the whole loop cut to 60 cycles when settled, the logic bench halved and the filter fault moved to the filter bench, but the replica pump and lock_det adding half again to the pump bench (signoff/pending, bench_cpu).
     - .ci/run's total; every bench's cpu_seconds.
   * - F4
     - Preset needs three time constants of R1 C1, vref comes from a bench source, and the
       dividers run free through preset.
     - major
     - vref from bias_gen, preset on vcp and the C1 node, div_rst from the controller.
     - bias bench (rows vref_value, vref_resistance) and preset bench (rows preset_time,
       preset_time_cold, preset_time_hot), as C2 and B2, with the preset out of power-down open
       (signoff/pending, preset_powerup). div_rst as C1, with the loop from the release unsettled
       at slow (signoff/pending, lock_corners) and the release's retiming open (signoff/pending,
       release_retiming).
   * - F5
     - At slow the ILFD failed at offset code 16 alone, inside its plateau.
     - major
     - The offset bank is made monotonic to one code at every corner.
     - ilfd bench plateau_holes, printed at every corner (0 at typ, slow and fast with the
       present varactor, CI run of commit 94c00b7); the bank's repair is *later*, with the ILFD layout
       (signoff/pending, ilfd_offset_carry).
   * - F6
     - At ss, 1.14 V and -40 C the ILFD's buffer does not clock the TSPC divider.
     - critical
     - The buffer is mended for that crossing and kept as a row.
     - *later*, with the ILFD's repairs (signoff/pending, crossing_ilfd_ss_cold).
   * - F7
     - At ss, 1.14 V, -40 C the VCO's reach margin was -21 MHz and its LO swing 0.47 V; at ff,
       1.14 V, 125 C its varactors went into inversion at 0.9 V.
     - major
     - The flat bias current and the new varactor mend the cold crossing: reach margin 95 MHz
       and LO swing 0.88 V (vco bench, slow at -40 C, CI run of commit 94c00b7). The hot crossing is not mended: the tank
       troughs sit 0.25 V below vctrl at 0.9 V, where the PMOS half inverts 0.10 V below it.
       An amplitude loop or an all-NMOS segmented varactor would mend it (VCO notes).
     - vco bench rows band_reach_cold and lo_swing_cold; the hot crossing stands in
       signoff/pending (crossing_vco_ff_hot).
   * - F8
     - With the band held the VCO drifted 133 / 61 / 172 MHz from -40 to 125 C, leaving
       -103 / -43 / -144 MHz of reach, half of it from bias_gen's current.
     - major
     - bias_gen sums a rising and a falling current and stays within 1.9 % over temperature at
       every corner (bias bench, row bias_flat). The drift now leaves 65 / 52 / 70 MHz of reach (drift bench, CI run of commit 94c00b7).
     - drift bench (row drift_reach); bias bench (row bias_flat).
   * - F9
     - The ilfd bench injects a sine where the loop injects from the VCO, and at slow the two
       disagreed on the trim.
     - major
     - The ilfd bench injects from the VCO itself or a source with its measured swing and
       impedance.
     - *later*, with the ILFD's repairs.
   * - R3-1
     - Dividers held in reset through preset would make every calibration window count 0.
     - critical
     - div_rst from the controller, released at the end of step 1.
     - The cycle plant holds fb/2 while div_rst is high, so every calibration of the logic bench
       and the model cold start counts with the dividers as the controller drives them (rows
       logic_bench, cold_start).
   * - R3-2
     - A hole at the plateau's centre moves the trim 3 to 4 codes off.
     - critical
     - F5's monotonic bank, and a confirming window for the chosen code.
     - ilfd bench plateau_holes and its confirming window. Logic bench case r3_2_hole_at_centre,
       a hole at code 16 in a lock range of 3.5 %, which must end on a code that locks at least 3
       inside the plateau or fail (row logic_bench). It failed the calibration in a scratch run of
       that test (model). Directed bench: a hole at the centre code fails with cause 5.
   * - R3-3
     - A band-indexed table cannot hold the gain with 2.27 to 1 of Kvco inside a band and a
       0.65 mA pump floor.
     - critical
     - As F1: Kvco within 1.27 to 1, the pump's slope 0.18 to 0.60 mA, the table fitted to the
       measured slope.
     - model bench pm_deg at every corner (row phase_margin).
   * - R3-4
     - A lock detector that samples only one sign reads a leading fb edge as clean.
     - major
     - lock_det samples up at the delayed reference and dn at the delayed fb.
     - lock_det bench threshold_lead_ps and threshold_lag_ps, 159 to 338 and 197 to 384 ps over
       the corners and crossings (signoff sim with the cell of commit 44225c1, schematic), held
       between 50 and 500 ps by rows lock_det_lead and lock_det_lag.
   * - R3-5
     - CI at about 14,000 CPU-seconds cannot run on 2 cores within its limit.
     - major
     - As F3.
     - .ci/run's total.

Review of the second loop's changes
-----------------------------------

The changes made while building the second loop (bias_gen's two-term current, the pump's dummy
node held through the up source, the new code law, the two-half varactor, the icp table by band,
C3 near 1.5 pF and the stand-in runs at slow and fast) were reviewed by a reviewer who had only the
specification and the changed plan with its list of changes. The reviewer worked by reading and
in numpy and python-control scratch models, and simulated no circuit. The findings are below with
the project's answer.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - ID
     - failing case
     - severity
     - fix
     - covered by
   * - V1
     - C3 of about 1.5 pF is 27 kOhm at 4 MHz against R3's 1 kOhm, so it loads vcp almost in
       parallel with C2 (0.8 pF) and pulls the R1 pole from about 19 to 12 MHz. At the slow
       corner's R1 and 1.3 times the nominal gain the margin is 49.6 degrees (reviewer's model).
     - critical
     - C2 cut to 0.2 pF. The project's model on the model bench's slow plant gave 49.5 degrees
       at 1.3 times the gain before and 54.2 after (scratch evaluation). The pump bench at typ
       with the new C2 reads a worst static phase error of 22.1 ps over ten seeds (signoff sim,
       commit 2ae782c).
     - model bench pm_deg at every corner (row phase_margin).
   * - V2
     - The code law's steps of 20 to 33 % between codes 0 and 3 leave up to 35 % of gain error
       in some bands before the pump's own spread.
     - major
     - The model bench's pm_deg is taken over every band and control voltage with the fitted
       table and the measured charge slope, so the rounding is inside the judged figure; it also
       prints gain_spread. With code 1 in every band pm_deg is at least 62.3 degrees, with gain_spread of 1.52, 1.72 and 1.76 at typ, slow and fast (model bench, signoff sim, commit 6873a92).
     - model bench (rows phase_margin, loop_bandwidth).
   * - V3
     - At ss, 1.14 V and -40 C the local Kvco spreads 1.72 to 1, and the margin may fall below
       50 degrees there.
     - major
     - A model bench run at the crossing stops because the ILFD at offset code 16 slips against band 7 (scratch run), which is F6's case; the margin there waits for the ILFD's repair. At ff, 1.14 V and 125 C the model bench reads 68.6 degrees (scratch run).
     - signoff/pending (crossing_ilfd_ss_cold).
   * - V4
     - A loop run started at 0.6 V with a band residual of 10 MHz is still 36 ps off at cycle 80.
     - major
     - Preset now holds vctrl and the C1 node at bias_gen's vref, so the loop bench runs the
       reference at the oscillator's frequency at vref over 32 in the operating band, which starts
       the loop in frequency lock with its own phase error from the release. The band residual
       belongs to the model's cold start.
     - loop bench (rows lock_typical, lock_corners); the band residual in the model bench's cold
       start (row cold_start, see DR8).
   * - V5
     - 285 MOSFETs at 4.5 CPU-seconds each is 21.4 CPU-minutes, under the specification's 30
       minutes, so the stand-in runs would not be allowed.
     - major
     - The specification counts minutes of the run, and on the 2-core machine that CI may get, under
       load, a loop run of more than 20 CPU-minutes takes more than 30 minutes (the first CI run
       took 1800 to 1940 CPU-seconds a corner with eight runs at once). The whole loop's run takes 1117 of the loop bench's 1248 CPU-seconds at typ (loop bench, commit a11eed9).
     - loop bench cpu_seconds in every CI log.
   * - V6
     - vref is an ideal bench source.
     - major
     - As F4.
     - bias bench (rows vref_value, vref_resistance), as C2.
   * - V7
     - The static phase error is measured at one code, and charge errors grow as the current
       falls.
     - major
     - The pump bench measures at code 0, the lowest current, where charge errors are largest.
       The table uses code 1, and at code 1 the pump bench's procedure gives -5.3, -15.5 and 6.8 ps at the loop's vctrl without mismatch (scratch runs, loop notes); the ten-seed runs at code 1 were not made.
     - pump bench at every corner and seed (row static_phase_error).
   * - V8
     - The specification asks for accumulation-mode MOS varactors, and the NMOS half works in
       inversion.
     - major
     - Recorded below as a departure, and listed in signoff/pending (varactor_mode) until an
       all-accumulation varactor with the same flatness is found or the departure is accepted.
     - signoff/pending.
   * - V9
     - The dummy branch is held by a slow loop through the up source rather than a separate
       buffer, and C3 is mostly MOS capacitance with C5 inside vco_core.
     - minor
     - The dummy branch now has its own unity-gain buffer and the up source a replica loop (see
       Changes after the controller round). C3 stays a departure. The pump bench prints the dummy
       node's and the replica node's offsets from vcp at 0.3, 0.6 and 0.9 V (dummy_mv,
       replica_mv).
     - pump bench.
   * - V10
     - The plan gave C1 as both 75 and 120 pF, the R3 C3 lag as 1 degree and the static phase
       error budget from a 150 ps reset pulse where the detector has 185 ps.
     - minor
     - The block notes and this review give the values as built (C1 120 pF, C3 1.5 pF, reset
       overlap 175 to 194 ps at typ). The plan's budget of 37.8 ps with 185 ps stays under the
       limit.
     - pump notes.

The reviewer also raised, without a worked failure: supply pushing of about the local Kvco
through the tank's common mode; the NMOS half's step moving past 0.9 V at ff, 1.14 V and 125 C;
the ILFD's sharper C-V at its smaller swing; the dummy loop's slow state after a one-sided
acquisition, which the model lacks; the Kvco sweep's resolution; bias_gen's start-up at
ss and -40 C and its power-down leakage; and a gate-to-channel voltage of about 1.24 V on the
varactors at 0.3 V of vctrl and the largest swing. None of these was run in this part. The
tracking case is held by the ilfd bench's tracking points at 0.3 and 0.9 V in the end bands (row
ilfd_tracking), and the dummy loop's state shows in the model's agreement with the loop (row
model_agreement).

Review of the controller round
------------------------------

The controller's round changed the plan in three ways: the controller's interface, register map,
sequence and lock rules as built, the analog support that it drives (vref from bias_gen, preset
on the C1 node, the feedback flops' reset and lock_det), and a new control-voltage monitor. The
monitor was added because the logic bench's case of band hold with the VCO 1 MHz short showed that
no rule on lock_det's flag alone keeps lock low while vctrl sits at the pump's rail (R2-1). The
changed plan was reviewed by a reviewer who had only the specification, the locked limits, the plan
and the list of changes with the controller's design note. The reviewer worked by arithmetic and
Python scratch models of the search, the trim, the count crossing and a cycle-by-cycle pump loop,
and simulated no circuit. The findings are below with the project's answer. The reviewer read the
controller's note from before the monitor was added to the RTL, so V7-3 was already fixed when it
was read.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - ID
     - failing case
     - severity
     - fix
     - covered by
   * - V7-1
     - Of two plateau runs of equal length the trim took the lower one, so a pair of unlocked codes
       whose counts read within 1 (codes 0 and 4 at 118.4 and 120.96 counts) beat a real run of two
       visited codes. A healthy ILFD with a lock range of 2 to 2.75 % then failed calibration in
       1 to 4.3 % of parts (reviewer's model).
     - major
     - A tie goes to the run whose count rises less across it, then to the run nearer code 16.
       Against the old RTL 11 of 120 seeds failed with cause 2; with the fix none of them did
       (logic bench, scratch run).
     - logic bench, case of the false pair over 120 seeds (row logic_bench).
   * - V7-2
     - In the 4/5, 8/9 and 12/13 brackets the kept band may hold only a half-window count, and the
       nearer-band choice can then end 45.5 MHz from target, beyond the 41.5 MHz that band_reach
       is written for.
     - major
     - The kept band is counted again on the full window before the choice. The worst case stays
       at 1082 cycles. The bench's case did not show the fault on the old RTL either, because each
       seed's start phase fixes the count readings, so it guards the fix only.
     - logic bench, half-window bracket case (row logic_bench).
   * - V7-3
     - The controller in the note had no monitor inputs, so band hold with vctrl at the rail and
       the VCO 1 MHz short held lock high for about 1.9 us.
     - major
     - The inputs vc_high and vc_low were in the RTL when the review was read: lock waits for both
       flags low, and a flag for 4 cycles after lock is a loss of lock.
     - logic bench, cases of band hold at the rail and of a drift to the rail (row logic_bench).
   * - V7-4
     - A healthy acquisition toward 0.85 to 0.9 V puts spikes of up to 1.085 V on vctrl every
       reference cycle, which a fast monitor would take for a rail and latch as a loss of lock.
     - major
     - The flags only hold lock off before lock (step 5) and raise a loss of lock only after it.
       vctrl_mon watches the C1 node, which carries no proportional step, and its comparators
       take 0.1 to 0.4 us to respond (vctrl_mon bench).
     - logic bench; vctrl_mon bench (rows monitor_window, monitor_rail_high, monitor_rail_low).
   * - V7-5
     - The preset from power-down was not budgeted, and vref had no tolerance.
     - minor
     - vref is held within 0.55 to 0.65 V at every corner by a row. Out of power-down the preset
       time constant is 120 ns at slow and 106 ns at ff, 1.14 V and 125 C (preset bench), so it is
       listed. With bias_gen running it is 67 ns at worst.
     - bias bench (rows vref_value, vref_resistance); preset bench (rows preset_time and its
       crossings); signoff/pending, preset_powerup.
   * - V7-6
     - A monitor threshold made as a share of the supply drops with it, so 0.95 V at 1.2 V reads
       0.9025 V at 1.14 V.
     - minor
     - The taps sit at 0.84 and 0.19 of vdd, which give 0.963 V and 0.218 V at 1.14 V and keep
       58 mV or more outside 0.3 to 0.9 V at every corner and crossing (vctrl_mon bench).
     - vctrl_mon bench (rows monitor_window, monitor_window_cold, monitor_window_hot).
   * - V7-7
     - A plateau that holds only one visited code reads like unlocked codes, so the trim's real
       floor is 8 codes (2 %), not 6, and the exact 2 % plateau centred on code 16 fails. That
       case had been widened by 0.1 % in the directed bench.
     - minor
     - The exact case is back unchanged and fails with cause 1. It is listed in tests/misses.txt.
       The controller's note gives the floor as 8 codes. A part at exactly the specification's
       2 % sits on the floor with no margin.
     - directed bench, listed miss directed_dr2_2pct_exact_edge.
   * - V7-8
     - The note allowed the Gray buses one period of skew, which can spread one frequency's count
       over 2 to 4 values and break the trim's within-1 rule.
     - minor
     - The skew of each Gray bus and between the two buses must be bounded to 0.2 ns in the flow's
       constraints. The flow is not built yet.
     - signoff/pending, the flow rows.
   * - V7-9
     - The CTRL mode field changed by itself, so a read-modify-write of auto_recal aborted a
       recovery and cleared the loss-of-lock flag.
     - minor
     - The mode field holds the requested mode and the hardware never changes it. The state is
       read from STATUS.
     - logic bench and directed bench, read-modify-write during a recovery.
   * - V7-10
     - A WINDOW write during lock changed the open window's target, so lock was latched low.
     - minor
     - Window lengths are latched at each mode entry.
     - logic bench, WINDOW write while locked.
   * - V7-11
     - A calibration whose band cannot lock never reported a failure.
     - minor
     - A calibration that has not locked 512 logic cycles after the close fails with cause 6. A
       loss of lock during that wait no longer restarts the calibration under auto_recal. Band
       hold and mode 2 have no time-out and keep lock low.
     - logic bench, cause 6 on every calibration that cannot lock.
   * - V7-12
     - The release of div_rst comes through the controller's own flops and clock tree, whose delay
       moves with the corner, so the first phase error after the release moves too.
     - minor
     - Not made. Retiming div_rst and preset's release in pll_core with a flop on the falling
       reference edge would fix it. The loop bench releases both through sources at a falling
       reference edge.
     - signoff/pending, release_retiming.
   * - V7-13
     - The cycle plant counts an unlocked ILFD at its free-running frequency and leaves out
       injection pulling, so near its edges a narrow plateau reads sharper than in silicon.
     - minor
     - Not made. The plant's plateau comes from the ilfd bench's trim, which is a transistor run.
     - signoff/pending, plant_pulling.

The reviewer also found sound, by its own arithmetic: the cold start of 19.5 us (22.2 us with the
fifth search window) against 25 us, with 0.7 to 0.9 us of settling over the gain spread; the logic
edges 2.5 ns from every fb/2 edge; lock_det's threshold of about 0.3 ns against the 50 ps static
phase error; the pump's rails against the monitor's window; the slip rule and the background count
on healthy loops; the end-band steps of the search; the mode write's abort; and a hole at a visited
code, which splits the run and fails safe.

Band hold with a flat ceiling
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The logic bench's first case of R2-1's band hold holds the VCO 1 MHz short of the target with no
gain above that frequency. The loop is then open while vctrl is still inside its window (0.68 V when
lock asserts), and the phase error drifts 0.8 ps a reference cycle. It stays under lock_det's
threshold for about 250 reference cycles after the release, so lock asserts 1.0 us after the band
hold write and falls 0.62 us later at the first error run (logic bench case, scratch run, model). No
rule on the flag, the count or the monitor sees that drift within 64 logic cycles. The case is kept
as a listed miss. The tuning curves of every corner rise through the whole control range, so the VCO
of hokan-lo reaches its rail before it runs out of frequency, and the cases at the rail and of a
drift to the rail pass.

Changes after the controller round
----------------------------------

Four changes followed the controller round's CI run (commit 30fa99e). None changes the plan: the
pump now follows the plan's cp row, and the rest are benches and rows. No new review was run on
them.

- The pump. From the release at slow the settling run started 434 ps late and did not settle in
  80 cycles. The dummy node, held only by the former matching loop, fell 90 mV behind vcp during
  the long up pulses and sat up to 47 mV off it for tens of cycles afterwards, so each steering edge
  shared charge across that gap and the up source's gate drifted (the case that the reviewer of the
  revised plan raised as the dummy loop's slow state after a one-sided acquisition). A unity-gain
  buffer now holds the dummy node at vcp, and a replica branch of the up source, the two switches
  and the switched sink, held at the C1 node by the amplifier, sets the up source's gate. The pump
  grew from 32 to 52 MOSFETs and the loop then locks in 18 cycles at slow (pump notes).
- The loop's run length. The whole loop and the settling run stop after 60 reference cycles when
  those have settled by the bench's rule, and run on to 80 otherwise (loop notes). This saves
  about a quarter of the whole loop's CPU at typ.
- The model's agreement. From the release, the model and the transistors start from one phase
  error but settle 30 ps apart at typ, where the start error is 82 ps, so their steps differ by
  that much and the row's figure at the first cycle was the gap between the settled values over
  the start error. The figure now takes each run's error as a share of its own step, and the gap
  between the settled values is printed apart (model_offset_gap_ps) and listed
  (signoff/pending, loop_offset).
- The filter row. The filter bench prints the zero of R1 and C1, and the row filter_zero holds it
  within a factor of two of its 0.24 MHz. The filter fault is now caught there, in under a
  CPU-second a corner, where rerunning the model bench at every corner for the phase margin cost
  about 870 CPU-seconds of the CI run.

Departures from the specification's words
-----------------------------------------

.. list-table::
   :header-rows: 1

   * - specification
     - as built
     - reason
   * - accumulation-mode MOS varactors
     - each tank node has an accumulation-mode PMOS half and an inversion-mode NMOS half (body on
       vss), with C5 on vctrl
     - The PMOS step lies near 0.35 V of vctrl, and no bias moves it up, because its gate sits on
       the tank at vdd. An NMOS half steps near 0.85 V and flattens the local Kvco to 1.27 to 1.
       The kit's svaricap model stops transients above 50 C.
   * - a third-order passive filter in rppd and cap_cmim
     - R1, C1, C2 and R3 are rppd and cap_cmim; C3 is the varactors and C5
     - C3 is the tuning capacitance at vctrl, as in the plan.
