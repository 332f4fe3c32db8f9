Loop level and the loop bench (pll_core, bench loop)
====================================================

pll_core
--------

spice/pll_core.spice joins the eight leaves, the two coil pi models and the wire loads between
blocks. It holds no device of its own other than the two 150 fF cap_cmim loads that stand for the
mixer's LO port. The reference enters the detector, whose input buffer also gives ``refb``, the
inverted reference. A tspc_div2 clocked by ``refb`` makes the logic clock, so the controller's clock
toggles on the falling reference edge and every logic edge sits a quarter of an fb/2 period from
every fb/2 edge in lock. A second tspc_div2 clocked by ``fb`` makes fb/2 for the controller's counter.

.. list-table:: Ports of pll_core
   :header-rows: 1

   * - port
     - direction
     - use
   * - vdd, vss
     - supply
     - 1.2 V
   * - ref
     - input
     - reference, 195 to 205 MHz
   * - pd_n
     - input
     - 1 runs the IP, 0 powers every analog block down
   * - preset
     - input
     - 1 holds the detector in reset and ``vctrl`` at ``vref``
   * - vref
     - input
     - preset level of ``vctrl``, 0.6 V in calibration
   * - band3 to band0, offset4 to offset0, icp2 to icp0
     - input
     - band, ILFD offset and pump codes from the controller
   * - lo_p, lo_n
     - output
     - LO to the mixer, 150 fF a side
   * - clk_logic
     - output
     - ref/2 from the falling reference edge, the controller's clock
   * - fb_half
     - output
     - fb/2, counted by the controller

The wire loads between blocks follow the same rule as those inside the leaves: 1 fF a pin plus
0.1 fF per um of estimated route.

The loop bench
--------------

The loop bench (``tclsh bench/run.tcl loop``) starts the loop near lock, the way the controller
leaves it after calibration, and watches it settle from a phase error. At typ the whole transistor
loop is run. At slow and fast two shorter runs stand in for it, because the whole loop's run alone
costs 19 to 20 CPU-minutes a corner and the block runs 2 to 3 more (see CPU below).

Block runs
~~~~~~~~~~

The bench first sources bench/model.tcl and calls the model bench's procedures, so that both
benches measure the blocks in the same way. Benches share no results, so the loop bench measures
again. It runs the filter measurement, the band search, the tuning curve of the operating band
alone (the model bench sweeps every band in use), the tank impedance, the pump sweeps and pump
currents at the band's code, the ripple, the ILFD offset trim and the ILFD lock edges. These give
the plant file plant.json in the run folder and the operating point:

.. list-table:: Operating point
   :header-rows: 1

   * - figure
     - meaning
   * - band
     - band whose curve holds 6.4 GHz
   * - vctrl_preset_v
     - ``vctrl`` for 6.4 GHz on that curve, the preset level of every run
   * - offset, offset_plateau_low, offset_plateau_high
     - trimmed ILFD offset code and the edges of its locked plateau
   * - icp_code
     - pump code of the band, from model/icp_table.txt
   * - kvco_mhz_v
     - local gain of the tuning curve at ``vctrl_preset_v``
   * - c3_ff
     - capacitance at ``vctrl`` (varactors of the VCO and the ILFD)
   * - ilfd_corner_mhz
     - corner of the ILFD's phase low-pass, from its lock range and detuning
   * - pump_zero_ps
     - phase at which the pump's charge a cycle is zero, at ``vctrl_preset_v``

Whole loop at typ
~~~~~~~~~~~~~~~~~

The deck is pll_core from spice/pll_core.spice with every leaf on transistors (285 MOSFETs). A
12 ns run with ``preset`` held gives the phase of the feedback edges. The whole loop is then run
again from the same start with the reference placed 250 ps ahead of the feedback edge, at the
middle of its 50 ps ramp. ``preset`` falls one nanosecond before that reference edge and the run
goes on for 80 reference cycles.

The phase error of each reference edge is the nearest feedback edge minus it, both taken at the
detector's inputs, so a late feedback edge reads positive. The settled value is the mean of the
last 20 cycles. It counts only when it lies within 5 ps of the mean of the 20 before, and otherwise
the run is unsettled and ``lock_cycles`` reads 81. ``lock_cycles`` is the first cycle after which
the error stays within 25 ps of the settled value. ``slips`` counts feedback periods that do not
hold exactly 32 periods of the VCO's differential tank voltage. ``edge_gap_ns`` is the least
distance from a logic clock edge to either edge of fb/2 over the last 20 cycles, and ``power_mw``
is the mean supply current over the same cycles times the supply.

Settling run at slow and fast
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The detector, pump, filter and bias_gen run on transistors as pll_core joins them, with the same
wire loads, the measured C3 on ``vctrl`` and one diode-connected NMOS on each bias line for the
mirrors that it feeds. The oscillator and the dividers up to the last flop are behavioural and
fitted at the corner to the block runs:

- The VCO's frequency is the operating band's measured tuning curve f(``vctrl``), interpolated
  linearly between the measured levels.
- Its phase is integrated on a 1 nF node as the deviation from 6.4 GHz in cycles, so that the node
  holds a few cycles rather than the 2,560 of an 80-cycle run and the solver's relative tolerance
  does not turn into phase error.
- The ILFD passes half of that phase through a first-order low-pass whose corner is
  ``ilfd_corner_mhz``.
- The divided clock at 400 MHz is a sine of the ILFD phase over 8, clipped to the rails so that
  its edges take 50 ps. It drives the clock input of a tspc_div2 (``div3``) through 100 Ohm, and
  that flop gives ``fb`` with real edges into the detector, loaded as in pll_core. The last flop
  stays on transistors because the detector's zero moves with the shape of the ``fb`` edge (design
  review, F2).

The run starts as the whole loop does (preset, 250 ps start error, 80 cycles) and gives
``lock_cycles`` under the same rules. Its maximum step is 19.7 ps, as in the model bench's pump
runs, because no node of the deck rings at the VCO's frequency.

Before the settling run the bench checks the behavioural oscillator alone. ``vctrl`` is ramped
over 80.25 reference periods from the measured level below the operating point to the level
above it, so the VCO's frequency rises linearly, and the rising edges of the divided clock are
compared with their closed form. The closed form takes the ILFD's low-pass of a linear and a
quadratic phase exactly and solves for each edge by Newton steps. The bench fails when the
largest gap (``oscillator_phase_error_ps``) exceeds 0.5 ps. ``oscillator_drift_ps`` is the
distance of the last edge from its place at 6.4 GHz, which shows that the check moves the phase
by hundreds of picoseconds.

Ten cycles on transistors at slow and fast
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The whole transistor loop is started in lock: ``vctrl`` preset to ``vctrl_preset_v`` and the
reference placed 50 ps ahead of the feedback edge, so that ``fb`` is late by more than the static
phase error of any corner. The run goes on for ten reference cycles after the release. It gives
``slips``, and ``correction_sign``, which is 1 when the correction has the right sign.

``correction_sign`` reads two moves. The phase error's change is the mean of the last three
cycles less the first. ``vctrl``'s change is its mean from the first to the last of the ten
reference edges less its mean over the reference period before the release. A late ``fb`` must
raise ``vctrl`` and shrink the error. A move counts when it exceeds its floor (2 ps and 0.5 mV).
The figure is -1 when either move that counts goes the wrong way, 1 otherwise, and the bench
fails when neither move counts.

Model on the same start
~~~~~~~~~~~~~~~~~~~~~~~

The bench runs ``python3 -m model step plant.json --start-error S --cycles 80 --vctrl V --band B
--code C`` with the transistor run's own measured start error and preset ``vctrl``. At typ the
transistor run is the whole loop, and at slow and fast it is the settling run.
``model_error_pct`` is the largest gap over the 80 cycles between the two phase errors, each
taken from its own settled value, as a share of the start error. When either run is unsettled the
figure is not printed and the row reads as not measured.

Figures
~~~~~~~

Each run prints a line ``run: ...`` before its figures. Figures that differ from the whole loop's
carry the run in their name, except ``lock_cycles`` and ``slips``, which the rows on lock and count
read at every corner.

.. list-table:: Figures of the loop bench
   :header-rows: 1

   * - figure
     - run
     - meaning
   * - lock_cycles
     - whole loop (typ), settling (slow, fast)
     - reference cycles to settle within 25 ps, 81 when unsettled
   * - slips
     - whole loop (typ), ten cycles (slow, fast)
     - feedback periods that are not 32 VCO periods
   * - settled_ps, start_error_ps, vctrl_final_v
     - whole loop
     - settled phase error, error at the first cycle, mean ``vctrl`` over the last 20 cycles
   * - power_mw, edge_gap_ns
     - whole loop
     - whole IP in lock with its output buffer, least distance from a logic edge to an fb/2 edge
   * - settling_settled_ps, settling_start_error_ps, settling_vctrl_final_v
     - settling
     - as for the whole loop
   * - oscillator_phase_error_ps, oscillator_drift_ps
     - oscillator check
     - largest gap from the closed form, movement of the last edge
   * - correction_sign
     - ten cycles
     - 1 for a correction of the right sign, -1 for the wrong sign
   * - ten_cycle_start_error_ps, ten_cycle_error_change_ps, ten_cycle_vctrl_change_mv
     - ten cycles
     - start error and the two moves that ``correction_sign`` reads
   * - ten_cycle_power_mw, ten_cycle_edge_gap_ns
     - ten cycles
     - as for the whole loop, over the ten cycles
   * - model_lock_cycles, model_settled_ps
     - model
     - the stepped model's own figures
   * - model_error_pct, model_error_cycle
     - model against the transistor run
     - largest gap as a share of the start error, and the cycle where it falls
   * - cpu_NAME_s, cpu_seconds
     - every run
     - CPU time of each run and of the whole bench

Simulation settings
~~~~~~~~~~~~~~~~~~~

Every whole-loop run uses a 3.1 ps maximum step (50 steps a VCO period at 6.45 GHz) and the KLU
solver. The divider chain of dynamic flops has no DC operating point on its own: ngspice's gmin and
source stepping both failed on five tspc_div2 in a chain. A shunt of 1 GOhm on every node
(``.option rshunt=1e9``) lets the operating point converge. It gives the 120 pF node of the filter
a time constant of 0.12 s, which is negligible over a 0.4 us run. A 10 GOhm shunt served at typ but
not at the slow corner. ngspice has no noise, so each tank starts from a 0.5 mA kick of 60 ps from
a bench source. The settling run uses the same shunt for its three flops.

CPU
~~~

Each MOSFET of the kit costs about 33 us of CPU for each time step of a transient (a scratch deck of
50 devices against 50 rppd and 50 cap_cmim), where an rppd costs 5 us and a capacitor almost
nothing. Every MOSFET in the whole loop costs its run about 4 CPU-seconds, and the device count
of the leaves is a design constraint.

The whole loop takes about 133,000 time steps (413 ns at 3.1 ps). Its deck holds 285 MOSFETs:
bias_gen 23, pfd 72, cp 30, vco_core 23, ilfd_core 52, six tspc_div2 of 13 and cml_buf 7. The
settling run's deck holds 167 (bias_gen, pfd, cp, three tspc_div2 and three bias loads) at a
19.7 ps step, so it costs about a tenth of the whole loop.

.. list-table:: CPU seconds of each run (loop bench, commit "Merge main: band search probes from their own operating point, pump bench placement, filter fault", schematic)
   :header-rows: 1

   * - run
     - typ
     - slow
     - fast
   * - filter, band search, tuning curve, tank
     - 19.4
     - 20.4
     - 23.5
   * - pump sweeps, pump currents, ripple
     - 52.7
     - 54.2
     - 61.5
   * - ILFD trim and lock edges
     - 56.9
     - 55.7
     - 76.8
   * - oscillator check
     -
     - 0.5
     - 0.4
   * - whole loop
     - 1117.4
     -
     -
   * - settling run
     -
     - 98.0
     - 92.9
   * - ten cycles
     -
     - 223.2
     - 179.0
   * - model
     - 1.3
     - 2.0
     - 1.4
   * - whole bench (cpu_seconds)
     - 1247.7
     - 454.0
     - 435.5

These runs went two at a time beside other jobs on the machine. Runs at the commit "Loop bench: band
search, tuning curve, pump currents and ILFD edges from the model bench's new procedures" wrote the
same plant files and figures in 1385, 486 and 470 CPU-seconds under a heavier load. At slow and fast
the bench takes 7 to 8 CPU-minutes. At typ it takes 21 CPU-minutes, just over the aim of 20, and the
whole loop's run takes 19 of them.

Results
-------

Every figure below is a schematic figure (ngspice on the leaves) from the loop bench at the commit
named in the CPU table, except the model's figures, which are model figures on the plant that the
same run measured. The runs used the pump-code table of model/icp_table.txt fitted with a target
of 1.2e5 A Hz/V (code 1 in every band) and the loop filter with C2 of 0.2 pF.

.. list-table:: Operating point by corner
   :header-rows: 1

   * - figure
     - typ
     - slow
     - fast
   * - band, offset (plateau)
     - 7, 18 (9 to 27)
     - 10, 17 (10 to 23)
     - 4, 17 (6 to 27)
   * - icp_code
     - 1
     - 1
     - 1
   * - vctrl_preset_v
     - 0.6227
     - 0.6140
     - 0.6193
   * - kvco_mhz_v
     - 582.9
     - 571.0
     - 576.9
   * - c3_ff
     - 1449.0
     - 1498.0
     - 1430.1
   * - ilfd_corner_mhz
     - 143.1
     - 96.0
     - 167.8
   * - pump_zero_ps
     - -1.10
     - -12.69
     - 8.66

.. list-table:: Lock by corner (typ: whole transistor loop; slow and fast: settling run, ten cycles on transistors)
   :header-rows: 1

   * - figure
     - typ
     - slow
     - fast
   * - lock_cycles
     - 15 (whole loop)
     - 15 (settling)
     - 17 (settling)
   * - slips
     - 0 (whole loop)
     - 0 (ten cycles)
     - 0 (ten cycles)
   * - settled_ps or settling_settled_ps
     - -6.82
     - -20.30
     - -1.90
   * - start_error_ps or settling_start_error_ps
     - 248.8
     - 244.4
     - 248.2
   * - vctrl_final_v or settling_vctrl_final_v
     - 0.6235
     - 0.6139
     - 0.6192
   * - power_mw
     - 12.55
     -
     -
   * - edge_gap_ns
     - 2.444
     -
     -
   * - oscillator_phase_error_ps, oscillator_drift_ps
     -
     - 0.0008, 507.5
     - 0.0008, 702.2
   * - correction_sign
     -
     - 1
     - 1
   * - ten_cycle_start_error_ps, ten_cycle_error_change_ps
     -
     - 48.9, -33.04
     - 48.7, -24.72
   * - ten_cycle_vctrl_change_mv
     -
     - 8.572
     - 5.143
   * - ten_cycle_power_mw, ten_cycle_edge_gap_ns
     -
     - 10.43, 2.447
     - 14.90, 2.486
   * - model_lock_cycles, model_settled_ps (model)
     - 17, -11.46
     - 16, -21.77
     - 19, -4.95
   * - model_error_pct (model against the run named)
     - 7.08 (whole loop)
     - 8.40 (settling)
     - 7.68 (settling)
   * - model_error_cycle
     - 17
     - 20
     - 22

doc/plots/lock_transient.png, made by scripts/plot_lock.py from the run folder, shows the typ
run. The error falls from 249 ps to within 25 ps of its settled value by cycle 15 and undershoots
to -18.8 ps near cycle 26. ``vctrl`` carries about 100 mV peak to peak at twice the VCO frequency,
the common-mode swing of the tanks coupled through the varactors, so the plot shows 5 ns means.

Settling run against the whole loop
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At typ both runs can be made, so the settling run was run there once as a scratch run on the
operating point and the plant file of the typ run (the same file at both commits named above). It
locked in 15 cycles, as the whole loop did, from a start error of 249.2 ps. Cycle by cycle the two
phase errors stayed within 8.0 ps of each other. The settling run settled at -11.48 ps against
-6.82 ps, and the model-error measure between the two runs is 3.9 %. The settling run stands for the whole
loop's lock well within the model's own agreement.

Model agreement
~~~~~~~~~~~~~~~

At every corner the transistor run overshoots its settled value by more than the model does (by
12.0, 19.2 and 10.8 ps at typ, slow and fast against 2.8, 3.5 and 3.0 ps). At slow the settling run
reaches -39.5 ps at cycle 24 against its settled -20.3 ps, while the model reaches -25.2 ps against
-21.8 ps. A scratch rerun of the slow settling run with a probe in the pump's output shows where
the difference enters. The charge that the pump gives each cycle matches the plant's
Q(phase, ``vcp``) within 1.6 fC over the first three cycles and within 0.7 fC once the loop has
settled (cycles 28 to 39). Between them, in cycles 3 to 19, after the long up pulses of the start
and while ``vcp`` turns and falls by up to 4 mV a cycle, the pump gives 1.7 to 5.6 fC more than
the plant at the same phase error and ``vcp``.

A second scratch rerun probed the pump's dummy node (``vdum``) and the up source's gate. The pump
holds ``vdum`` at ``vcp`` through a deliberately slow amplifier that sets that gate. After the
release ``vcp`` rises by 49 mV from its preset 0.614 V by cycle 5, while ``vdum`` stays near the
preset level, 51 mV below it. The gate falls by up to 6.4 mV by cycle 11, which raises the up
current, and is back at its starting level only at cycle 28. ``vdum`` crosses ``vcp`` at cycle 16
and then stays 22 to 27 mV above it from cycle 24 to 39, while the gate is still rising at cycle 39,
which fits the slow tail of the settled value. The plant's charge is swept with ``vcp`` held near
each control voltage from the operating point, where ``vdum`` starts settled, and the model has no
such memory. The gap stays within the row's 20 % at every corner, so nothing was changed for it.

With pump code 0, before the table was fitted, the disagreement was larger: the model locked in 23
cycles at typ and 22 at slow where the whole loop at typ and the settling run at slow were still
moving at cycle 80 (loop bench, typ and slow, code 0, pump currents from the sink's held runs).

Static phase error against the pump bench
-----------------------------------------

The pump bench's procedure for the static phase error was run once at each corner at the loop's
``vctrl`` and pump code 1, without mismatch (scratch runs). The settled value of an 80-cycle run
from 250 ps still holds part of the step's slow tail, so the settling run was also run from a
start error of zero (scratch runs on the operating points and plant files of the corner runs).

.. list-table:: Settled phase error in ps (schematic)
   :header-rows: 1

   * - run
     - typ
     - slow
     - fast
   * - pump bench at the loop's ``vctrl``, code 1
     - -5.26
     - -15.51
     - 6.78
   * - loop after 80 cycles from 250 ps
     - -6.82 (whole loop)
     - -20.30 (settling)
     - -1.90 (settling)
   * - settling run from zero
     - -3.75
     - -14.09
     - 9.13
   * - gap, 80 cycles from 250 ps
     - 1.6
     - 4.8
     - 8.7
   * - gap, from zero
     - 1.5
     - 1.4
     - 2.4

Every gap is under 10 ps (design review, F2). The larger gap at fast after the phase step is the
slow tail of the step, not a detector difference: from a start of zero the settling run settles
2.4 ps from the pump bench.

Design failures
---------------

- After the pump was slimmed and the varactor gained its second half, the loop read unsettled at
  typ and slow with pump code 0 (loop bench at typ and slow on the merge of the varactor's NMOS half
  with its body on vss, lock_cycles 81 at both, the settling run at slow). Code 0 gives a charge
  slope near 0.2 mA, and with a VCO gain near 580 MHz/V the loop ran below its planned gain. The
  pump-code table is now fitted to the plant files (code 1 in every band) and the filter's C2 is
  0.2 pF (model notes, pump notes), and the loop locks in 15 to 17 cycles at every corner. The two
  changes came together, and the runs here do not separate their shares.
- The model bench's first pump currents held up or down on at DC, which breaks the dummy node's
  regulation loop and drives the up source to its rail (1.8 mA at 0.6 V, typ). The mean of the two
  held currents overstated the pump about sevenfold, and the model carries the charge beyond its
  swept phases at that current. The loop bench took the sink's held current instead until the
  model bench measured every code with short pulses, and it now calls that measurement.
- The reference source's edge began at the placed time, so the edge's midpoint fell 25 ps late and
  the whole loop started from 224 ps instead of 250 ps (loop bench, typ, code 0). The source now
  starts its ramp half of it early.
- The first pump turned its main currents off in preset and parked the up source's gate at vdd.
  After release the pump sank current on every up pulse, ``vctrl`` fell from 0.70 to about 0.4 V and
  the error grew past 1 ns; the run read unsettled (loop bench, typ). The pump now runs unchanged in
  preset while the detector is held in reset (design review B1, pump notes).
- With that fixed, the run decayed smoothly but still read unsettled: 20 ps at cycle 40 and 5.2 ps
  at cycle 78 with C1 at 75 pF, and a slower tail still with 120 pF (34.6 ps at cycle 40). The cause
  was the bench, not the filter. The oscillator section of the short runs lacked the 6 fF wire
  loads that pll_core puts on each tank node, so its frequency was 16 MHz above the loop's at the
  same ``vctrl``, and the loop had to slew 70 mV of ``vctrl`` through C1 at the start. The secant
  step from 0.6 V also gave a gain of 247 MHz/V where the loop ran at about 150 MHz/V. The oscillator
  section is now the subcircuit pll_osc, used by the block runs and the loop alike, and the gain
  comes from the operating band's measured tuning curve. C1 stays at 120 pF (design review B3 and
  C5).
- At the slow corner the first trim started from code 16, found it unlocked and stopped the run
  (loop bench, slow, CI run). The ILFD fails at code 16 alone there, inside its plateau. The trim
  (now the model bench's) takes the span of the codes that lock, from every fourth code and a
  bisection of each edge, and keeps its middle.
