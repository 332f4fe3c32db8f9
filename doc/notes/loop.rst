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

The loop bench (``tclsh bench/run.tcl loop``) starts the whole transistor loop near lock, the way
the controller leaves it after calibration, and watches it settle.

1. Short runs of the oscillator section alone find the operating point for a 200 MHz reference.
   The section is the subcircuit pll_osc of spice/pll_core.spice (vco_core, coil, cml_buf with its
   loads, ilfd_core, its coil, the first tspc_div2 and their wire loads), the same instance that
   the loop uses, run with bias_gen and with ``vctrl`` driven through 1 kOhm of rppd. A binary band
   search at 0.6 V is followed by a look at the next band up, two secant steps on ``vctrl`` for
   6.4 GHz, and an offset trim. The trim tries codes 12, 16 and 20, then every fourth code farther
   out on each side while the one inside it divided exactly by two, takes the span of the codes
   that lock, and keeps the locked code nearest the middle of that span. The last secant step also gives
   the oscillator's local gain, from which the pump code is chosen so that the pump current times
   the gain stays near 1 mA times 150 MHz/V.

   The trim does not insist on code 16. At the slow corner the ILFD fails at code 16 alone, inside
   a plateau from 10 to 22 (ilfd bench, slow, CI run), where the five offset bits all change; the
   trim then keeps code 15 or 17.
2. A 12 ns run of the whole loop with ``preset`` held gives the phase of the feedback edges.
3. The whole loop is run again from the same start, with the reference placed 250 ps ahead of the
   feedback. ``preset`` falls one nanosecond before the first such reference edge, and the run
   goes on for 80 reference cycles.

The figures come from the detector's inputs: the phase error of each reference edge is the
nearest feedback edge minus it, so a late feedback edge reads positive. The settled value is the
mean of the last 20 cycles. It counts only when it lies within 5 ps of the mean of the 20 before,
and otherwise the run is unsettled and ``lock_cycles`` reads 81. ``lock_cycles`` is the first
cycle after which the error stays within 25 ps of the settled value. ``slips`` counts feedback
periods that do not hold exactly 32 periods of the VCO's differential tank voltage.
``edge_gap_ns`` is the least distance from a logic clock edge to either edge of fb/2 over the
last 20 cycles. ``power_mw`` is the mean supply current over the last 20 cycles times the supply.

.. list-table:: Figures of the loop bench
   :header-rows: 1

   * - figure
     - meaning
   * - lock_cycles
     - reference cycles to settle within 25 ps, 81 when unsettled
   * - slips
     - feedback periods that are not 32 VCO periods
   * - power_mw
     - whole IP in lock, output buffer included
   * - edge_gap_ns
     - least distance from a logic edge to an fb/2 edge
   * - settled_ps, start_error_ps, vctrl_final_v
     - settled phase error, error at the first cycle, mean ``vctrl`` at the end
   * - band, offset, icp_code, vctrl_preset_v, kvco_mhz_v, locked_low, locked_high
     - the operating point that step 1 found
   * - cpu_seconds
     - CPU time of the bench and its ngspice runs

Simulation settings
~~~~~~~~~~~~~~~~~~~

Every whole-loop run uses a 3.1 ps maximum step (50 steps a VCO period at 6.45 GHz) and the KLU
solver. The
divider chain of dynamic flops has no DC operating point on its own: ngspice's gmin and source
stepping both failed on five tspc_div2 in a chain. A shunt of 1 GOhm on every node
(``.option rshunt=1e9``) lets the operating point converge. It gives the 120 pF node of the filter
a time constant of 0.12 s, which is negligible over a 0.4 us run. A 10 GOhm shunt served at typ but
not at the slow corner, where gmin and source stepping failed with the present pump (loop
bench, slow); 1 GOhm converged there in a scratch operating-point run, as did the default sparse
solver in place of KLU. ngspice has no noise, so each
tank starts from a 0.5 mA kick of 60 ps from a bench source.

Each MOSFET of the kit costs about 33 us of CPU for each time step of a transient (a scratch deck of
50 devices against 50 rppd and 50 cap_cmim), where an rppd costs 5 us and a capacitor almost
nothing. The 413 ns whole-loop run takes about 140,000 steps, so every MOSFET in the loop costs it
about 4.5 CPU-seconds, and the device count of the leaves is a design constraint.

Results
-------

.. list-table:: Loop bench at typ (``make loop-typ``, schematic, 2026-12-20)
   :header-rows: 1

   * - figure
     - value
   * - lock_cycles
     - 10
   * - slips
     - 0
   * - settled_ps
     - -14.9
   * - start_error_ps
     - 224.3
   * - power_mw
     - 13.43
   * - edge_gap_ns
     - 2.38
   * - band, offset, locked codes
     - 9, 14, 8 to 20
   * - vctrl_preset_v, vctrl_final_v
     - 0.564, 0.565
   * - kvco_mhz_v, icp_code
     - 386, 0
   * - cpu_seconds
     - 1415

doc/plots/lock_transient.png shows this run. The error falls from 224 ps to within 25 ps of its
settled value by cycle 10 and stays there; the loop settles with ``fb`` 15 ps ahead of ``ref``.
.. list-table:: Loop bench at every corner (CI run of 2026-12-20, commit "Loop bench: offset trim from the span of locked codes", schematic)
   :header-rows: 1

   * - figure
     - typ
     - slow
     - fast
   * - lock_cycles
     - 10
     - 8
     - 10
   * - slips
     - 0
     - 0
     - 0
   * - settled_ps
     - -14.9
     - -20.2
     - -10.3
   * - power_mw
     - 13.43
     - 13.62
     - 13.97
   * - edge_gap_ns
     - 2.38
     - 2.34
     - 2.41
   * - band, offset
     - 9, 14
     - 13, 12
     - 5, 16
   * - kvco_mhz_v, icp_code
     - 385, 0
     - 359, 0
     - 428, 0
   * - cpu_seconds
     - 1802
     - 1729
     - 1861

The CI runs the three corners side by side with the other benches, which costs about a quarter
more CPU than a run alone (1415 s at typ alone), and puts typ and fast over 30 minutes. At slow
only code 12 of the fourth codes divided exactly by two in band 13; codes 16 and 20 ran 0.8 MHz
from half the VCO frequency at the end of their 16 ns runs. ``vctrl`` carries about 160 mV peak to peak at twice the VCO
frequency, the common-mode swing of the tanks coupled through the varactors, so the plot shows
5 ns means.

The oscillator's local gain at the operating point is 386 MHz/V, so even the lowest pump code
(0.65 mA) gives 1.7 times the planned product of pump current and gain. The pump code table cannot
bring the VCO's gain, about twice the plan's, back to the planned loop gain; the loop still locks
within 10 cycles at typ.

Design failures
---------------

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
  section is now the subcircuit pll_osc, used by both, and a second secant step takes the gain near
  the operating point. C1 stays at 120 pF (design review B3 and C5).
- At the slow corner the first trim started from code 16, found it unlocked and stopped the run
  (loop bench, slow, CI run). The ILFD fails at code 16 alone there, inside its plateau. The trim
  now takes the span of the fourth codes that lock and keeps the locked code nearest its middle.
