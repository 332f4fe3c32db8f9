Loop level and the loop bench (pll_core, bench loop)
====================================================

pll_core
--------

spice/pll_core.spice joins the nine leaves, the two coil pi models and the wire loads between
blocks. It holds no device of its own other than the two 150 fF cap_cmim loads that stand for the
mixer's LO port. bias_gen makes ``vref`` (0.6 V nominal), to which the pump ties ``vcp`` and the C1
node ``zero`` while ``preset`` is high. The reference enters the detector, whose input buffer also
gives ``refb``, the inverted reference. A tspc_div2 clocked by ``refb`` makes the logic clock, so the
controller's clock toggles on the falling reference edge and every logic edge sits a quarter of an
fb/2 period from every fb/2 edge in lock. A second tspc_div2 clocked by ``fb`` makes fb/2 for the
controller's counter. lock_det takes ``ref``, ``fb``, ``up``, ``dn`` and ``clk_logic`` and gives
``phase_err`` to the controller.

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
     - 1 holds the detector in reset and ``vcp`` and ``zero`` at ``vref``
   * - div_rst
     - input
     - 1 holds the four /16 flops and the fb/2 flop in reset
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
   * - phase_err
     - output
     - lock_det's flag, registered on ``clk_logic``

The wire loads between blocks follow the same rule as those inside the leaves: 1 fF a pin plus
0.1 fF per um of estimated route. The new nets carry ``vref`` 10 fF, ``zero`` 12 fF (the route from
the filter to the pump's pass gate) and ``div_rst`` 30 fF (five pins and 250 um). lock_det adds 3 fF
to each of its five inputs and drives 12 fF on ``phase_err``.

Feedback divider from reset
~~~~~~~~~~~~~~~~~~~~~~~~~~~

``div_rst`` holds every feedback flop with ``q`` high and ``qb`` low (tspc notes). The controller
releases it with ``preset`` on one falling reference edge, and the first rising ``fb`` edge must then
come near the next rising reference edge, 2.5 ns or 8 ILFD periods later. That time holds the
controller's own delay, the ILFD edges that the chain counts and the ripple through the chain.
Each flop is clocked from ``q`` or ``qb`` of the one before, and ``fb`` is ``q`` or ``qb`` of the
fourth. With every ``q`` starting high, the sixteen choices give a first ``fb`` edge on any ILFD edge
from the first to the sixteenth, and only ``fb`` on ``qb`` reaches an edge before the ninth.

.. list-table:: Connections of the feedback flops
   :header-rows: 1

   * - instance
     - clk
     - q
     - qb
   * - xdiv1 (in pll_osc)
     - iout
     - div1
     - div1b
   * - xdiv2
     - div1b
     - div2
     - div2b
   * - xdiv3
     - div2b
     - div3
     - div3b
   * - xdiv4
     - div3
     - fbb
     - fb
   * - xfb_half
     - fb
     - fb_half
     - fb_halfb

With these connections ``fb`` rises on the fifth ILFD edge after the release, which leaves about
three ILFD periods for the release delay and the ripple through the chain. The chain deck of the loop
bench (see below), with the first ILFD edge placed at seven phases over the ILFD period after the
release, put the first ``fb`` edge from -0.13 to 0.13 ns about the next rising reference edge at typ,
-0.30 to -0.03 ns at fast and 0.16 to 0.43 ns at slow (scratch runs at commit 2d2923c, schematic).
Counting to the sixth edge, as an earlier wiring did (tspc notes), put it 0.53 to 0.79 ns late at slow in the
same sweep, so pll_core counts to the fifth. It costs the fast 1.6 GHz stage its strong output, since
``div1b`` is the first flop's ``qb``.

The loop bench
--------------

The loop bench (``tclsh bench/run.tcl loop``) starts the loop the way the controller closes it after
calibration: ``preset`` and ``div_rst`` fall together on one falling reference edge, and the loop
settles from the phase error that the release leaves. The reference runs at the VCO's own frequency
at ``vref`` over 32, so the loop starts in frequency lock. The band search leaves a frequency
residual at ``vref`` of up to half a band step, and the cold start settles that (model notes), so
the transistor runs judge the phase step alone. At typ the whole transistor loop is run. At slow
and fast two shorter runs stand in for it, because the whole loop's run alone costs 30 CPU-minutes
a corner (see CPU below).

Preset run
~~~~~~~~~~

Every corner first runs the whole transistor loop for 12 ns with ``preset`` held and ``div_rst``
low, so the dividers run free. Over its last reference period it gives ``vref`` (``preset_vref_v``),
the VCO's frequency at ``vref`` from the edges of its differential tank voltage, and the phase of the
last ``fb`` edge. At typ the whole loop's reference runs at that frequency over 32 (``fref_mhz``).
At slow and fast the settling run's reference is the operating band's measured tuning curve at
``preset_vref_v`` over 32, because that curve is the settling run's VCO, and the ten-cycle run takes
the VCO's measured frequency and the ``fb`` phase. A frequency outside 6.24 to 6.56 GHz stops the
bench, since no reference of the specification could follow it.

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
   * - vctrl_operating_v
     - ``vctrl`` for 6.4 GHz on that curve
   * - offset, offset_plateau_low, offset_plateau_high
     - trimmed ILFD offset code and the edges of its locked plateau
   * - icp_code
     - pump code of the band, from model/icp_table.txt
   * - kvco_mhz_v
     - local gain of the tuning curve at ``vctrl_operating_v``
   * - c3_ff
     - capacitance at ``vctrl`` (varactors of the VCO and the ILFD)
   * - ilfd_corner_mhz
     - corner of the ILFD's phase low-pass, from its lock range and detuning
   * - pump_zero_ps
     - phase at which the pump's charge a cycle is zero, at ``vctrl_operating_v``

Whole loop at typ
~~~~~~~~~~~~~~~~~

The deck is pll_core from spice/pll_core.spice with every leaf on transistors. ``preset`` and
``div_rst`` are held high from the start, so the operating point already has ``vcp``, ``zero`` and
``vctrl`` at ``vref`` and every feedback flop in reset. Each comes from a bench source through 1 kOhm
with a 50 ps edge, as from a logic driver. Both fall 0.3 ns after the falling reference edge at
10 ns, when both tanks have started from their kicks. The 0.3 ns stands for the logic clock's own
delay behind the falling edge and a standard-cell flop's clock-to-output delay. The run goes on for
60 rising reference edges after the release, the first half a reference period after 10 ns, and
stops there when those 60 cycles have settled by the rule below. Otherwise the same ngspice session
resumes to 80 cycles and every figure is taken over the 80. A tail that has settled within 60 cycles
has also settled within 80, and the settled value then comes from cycles 40 to 59 instead of 60 to
79. A lock later than about 20 cycles leaves the first 60 unsettled, so such a run always goes on to
80. ``whole_loop_cycles`` (``stand_in_cycles`` for the settling run) prints the length used. The release falls on a falling
reference edge whichever way ``clk_logic`` toggles there, because nothing in the analog loop depends
on that parity.

The phase error of each reference edge is the nearest feedback edge minus it, both taken at the
detector's inputs, so a late feedback edge reads positive. ``start_error_ps`` is the first one, the
error that the release leaves, and ``first_fb_ns`` is the time from the falling reference edge of the
release to the first ``fb`` edge. The settled value is the mean of the last 20 cycles. It counts only
when it lies within 5 ps of the mean of the 20 before, and otherwise the run is unsettled and
``lock_cycles`` reads 81. ``lock_cycles`` is the first cycle after which the error stays within 25 ps
of the settled value. ``slips`` counts feedback periods from the release that do not hold exactly
32 periods of the VCO's differential tank voltage. Over the last 20 cycles ``edge_gap_ns`` is the
least distance from a logic clock edge to either edge of fb/2, ``power_mw`` is the mean supply
current times the supply, and ``lock_flags_tail`` is the number of the last ten logic cycles in
which ``phase_err`` read high 0.1 ns before the rising ``clk_logic`` edge, where the controller samples
it. ``monitor_flags_tail`` counts the last ten logic cycles in which ``vc_high`` or ``vc_low`` from
vctrl_mon read high at the same sample point. Both must read 0 in lock. ``vref_v`` and ``vctrl_release_v`` are the means of ``vref`` and ``vctrl`` over the reference
period before the release.

Settling run at slow and fast
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The detector, pump, filter, bias_gen, lock_det and vctrl_mon run on transistors as pll_core joins them, with the
same wire loads, the measured C3 on ``vctrl`` and one diode-connected NMOS on each bias line for the
mirrors that it feeds. ``vref`` comes from bias_gen. The oscillator and the dividers up to the last
flop are behavioural and fitted at the corner to the block runs:

- The VCO's frequency is the operating band's measured tuning curve f(``vctrl``), interpolated
  linearly between the measured levels.
- Its phase is integrated on a 1 nF node as the deviation from 6.4 GHz in cycles, so that the node
  holds a few cycles rather than the 2,560 of an 80-cycle run and the solver's relative tolerance
  does not turn into phase error.
- The ILFD passes half of that phase through a first-order low-pass whose corner is
  ``ilfd_corner_mhz``.
- The divided clock at 400 MHz is a sine of the ILFD phase over 8, clipped to the rails so that
  its edges take 50 ps. It drives the clock input of a tspc_div2 (``div3``) through 100 Ohm, and
  that flop gives ``fb`` from its ``qb`` with real edges into the detector and lock_det, loaded as in
  pll_core. The last flop stays on transistors because the detector's zero moves with the shape of
  the ``fb`` edge (design review, F2).
- While ``div_rst`` is high the divided clock is held high, as ``div3`` is in reset, and its first
  rising edge comes where the chain run saw ``div3`` rise.

The chain run times that edge on transistors. It holds the first three feedback flops and the last
two as loads, wired and loaded as in pll_core, with ``div_rst`` released as in the settling run and
``iout`` from a 3.2 GHz source through 100 Ohm whose first rising edge comes half an ILFD period
after the release. It prints ``chain_div3_ns`` and ``chain_first_fb_ns``, the first rises of ``div3``
and of ``fb`` from the falling reference edge of the release. The settling run itself then starts as
the whole loop does (the same release, 60 cycles or on to 80, its reference at ``fref_mhz``) and
gives ``lock_cycles`` under the same rules. Its
maximum step is 19.7 ps, as in the model bench's pump runs, because no node of the deck rings at the
VCO's frequency.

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

The whole transistor loop is started in lock. ``div_rst`` stays low, so the dividers run free, and
the reference runs at the preset run's VCO frequency over 32 (``ten_cycle_fref_mhz``). It is placed
50 ps ahead of the preset run's last feedback edge, so that
``fb`` is late by more than the static phase error of any corner, and ``preset`` falls one nanosecond
before that edge. The run goes on for ten reference cycles after the release. It gives ``slips``,
and ``correction_sign``, which is 1 when the correction has the right sign.

``correction_sign`` reads two moves. The phase error's change is the mean of the last three
cycles less the first. ``vctrl``'s change is its mean from the first to the last of the ten
reference edges less its mean over the reference period before the release. A late ``fb`` must
raise ``vctrl`` and shrink the error. A move counts when it exceeds its floor (2 ps and 0.5 mV).
The figure is -1 when either move that counts goes the wrong way, 1 otherwise, and the bench
fails when neither move counts.

Model on the same start
~~~~~~~~~~~~~~~~~~~~~~~

The bench runs ``python3 -m model step plant.json --start-error S --cycles N --vctrl V --fref F
--band B --code C`` with the transistor run's own start error, ``vctrl_release_v`` and
``fref_mhz``, so the model starts from the same phase error on the same reference, for the N
cycles that the transistor run used. At typ the
whole loop's reference comes from the transistor VCO, so the model's VCO at that ``vctrl`` carries
whatever small residual its tuning curve leaves against it. At typ the transistor
run is the whole loop, and at slow and fast it is the settling run. Each run's step is its first
error less its own settled value. ``model_error_pct`` is the largest gap over the N cycles between
the two runs' errors, each taken from its own settled value as a share of its own step.
``model_offset_gap_ps`` is the model's settled value less the transistor run's. Both runs start
from the same error, so where their settled values differ their steps differ by the same amount,
and the shares compare the two responses at one scale. The gap between the settled values is the
static part of the disagreement, and it is printed apart. When either run is unsettled neither
figure is printed and the row reads as not measured.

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
   * - preset_vref_v
     - preset run
     - ``vref`` over the last reference period with ``preset`` held
   * - fref_mhz
     - whole loop (typ), settling (slow, fast)
     - reference frequency, the VCO's at ``vref`` over 32 (typ, measured on transistors; slow and
       fast, from the tuning curve)
   * - settled_ps, start_error_ps, first_fb_ns
     - whole loop
     - settled phase error, error at the first cycle, first ``fb`` edge from the release's falling
       reference edge
   * - vref_v, vctrl_release_v, vctrl_final_v
     - whole loop
     - ``vref`` and ``vctrl`` over the period before the release, mean ``vctrl`` over the last 20 cycles
   * - power_mw, edge_gap_ns, lock_flags_tail, monitor_flags_tail
     - whole loop
     - whole IP with its output buffer, least distance from a logic edge to an fb/2 edge, logic
       cycles of the last ten with ``phase_err`` high, and with ``vc_high`` or ``vc_low`` high
   * - chain_div3_ns, chain_first_fb_ns
     - chain run
     - first rises of ``div3`` and ``fb`` from the release's falling reference edge
   * - settling_settled_ps, settling_start_error_ps, settling_vref_v, settling_vctrl_release_v,
       settling_lock_flags_tail, settling_monitor_flags_tail, settling_vctrl_final_v
     - settling
     - as for the whole loop
   * - oscillator_phase_error_ps, oscillator_drift_ps
     - oscillator check
     - largest gap from the closed form, movement of the last edge
   * - correction_sign
     - ten cycles
     - 1 for a correction of the right sign, -1 for the wrong sign
   * - ten_cycle_fref_mhz
     - ten cycles
     - reference frequency, the VCO's at ``vref`` over 32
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
     - largest gap, each run's error as a share of its own step, and the cycle where it falls
   * - model_offset_gap_ps
     - model against the transistor run
     - the model's settled value less the transistor run's
   * - cpu_NAME_s, cpu_seconds
     - every run
     - CPU time of each run and of the whole bench (the settling run's holds its chain run)

Simulation settings
~~~~~~~~~~~~~~~~~~~

Every whole-loop run uses a 3.1 ps maximum step (50 steps a VCO period at 6.45 GHz) and the KLU
solver. The divider chain of dynamic flops has no DC operating point on its own: ngspice's gmin and
source stepping both failed on five tspc_div2 in a chain. A shunt of 10 MOhm on every node
(``.option rshunt=1e7``) lets the operating point converge. It gives the 120 pF node of the filter
a time constant of 1.2 ms, which is negligible over a 0.4 us run. The shunt is placed on the
devices' internal nodes too, not only on the nets, so it draws far more than the 60 nA of one
10 MOhm resistor at 0.6 V. A dc deck of cp, loop_filter, vctrl_mon and bias_gen with ``vcp`` and the C1
node held at 0.6 V and the detector idle drew 1.32 uA from the C1 node and 0.48 uA from ``vcp`` with
the shunt, at typ and at fast, and under 0.1 nA without it (scratch decks, commit 0eadfbd). The pump
must make that current up in lock with a late ``fb``, about 1.8 uA times 5 ns over its charge slope
of about 0.17 fC/ps, which is tens of picoseconds. This fits the loop's settled error lying 13 to
33 ps after the model's, whose pump runs use a 1 GOhm shunt (signoff/pending, loop_offset). It was
earlier taken as about 2 ps. The shunt also moves ``vref``. The fast settling deck with 100 MOhm in
place of 10 MOhm released at a ``vref`` of 0.5827 V against 0.5925 V, and the bias bench, which has
no shunt, reads 0.5815 V. That run moved ``vctrl`` by about 10 mV after the release and was still
falling through 28 ps at cycle 120, against 38 ps with 10 MOhm, so it gives no settled value
(scratch 620 ns runs of the deck of commit 0eadfbd). A 10 GOhm shunt served
at typ but not at slow, 1 GOhm served at every corner until vctrl_mon joined pll_core, and 0.1 GOhm
until pfd's fb input was widened to 3 um, when the whole loop's operating point at slow failed
again with the timestep too small (scratch run of commit 04c36ba; see Design
failures). ngspice has no noise, so each tank starts from a 0.5 mA kick of 60 ps from a bench
source. The settling and chain runs use the same shunt for their flops.

CPU
~~~

Each MOSFET of the kit costs about 33 us of CPU for each time step of a transient (a scratch deck of
50 devices against 50 rppd and 50 cap_cmim), where an rppd costs 5 us and a capacitor almost
nothing. Every MOSFET in the whole loop costs its run about 4.5 CPU-seconds, and the device count
of the leaves is a design constraint.

The whole loop takes about 133,000 time steps (412 ns at 3.1 ps). Its deck held 285 MOSFETs before
the reset and lock_det, and holds 351 now: bias_gen 30, pfd 72, cp 32, vco_core 23, ilfd_core 52,
six tspc_div2 of 15, cml_buf 7, lock_det 29 and vctrl_mon 16. The preset run, 12 ns of the same
deck, gives each corner its reference. The settling run's deck holds 227 (bias_gen, pfd, cp,
lock_det, vctrl_mon, three tspc_div2 and three bias loads) at a 19.7 ps step, and its chain run 75
for 5 ns at 3.1 ps.

.. list-table:: CPU seconds of each run (loop bench, typ at commit 3bd8dc8, slow and fast at 530af44, schematic)
   :header-rows: 1

   * - run
     - typ
     - slow
     - fast
   * - filter, band search, tuning curve, tank
     - 28.9
     - 31.3
     - 31.3
   * - pump sweeps, pump currents, ripple
     - 85.4
     - 92.1
     - 87.0
   * - ILFD trim and lock edges
     - 95.2
     - 99.7
     - 104.4
   * - oscillator check
     - 
     - 0.4
     - 0.6
   * - preset run
     - 74.2
     - 64.6
     - 73.4
   * - whole loop
     - 2098.6
     - 
     - 
   * - chain and settling runs
     - 
     - 208.2
     - 218.6
   * - ten cycles
     - 
     - 290.9
     - 302.3
   * - model
     - 2.2
     - 2.2
     - 2.3
   * - whole bench (cpu_seconds)
     - 2384.5
     - 789.4
     - 819.9

The runs went two at a time beside other helpers' jobs on the machine. The whole loop at typ took
2098.6 CPU-seconds against 1838.0 at commit 2d2923c. The 16 MOSFETs of vctrl_mon account for about
70 of the 260 more, and the rest is not accounted for by these runs (the step count was not read).
At typ the bench now takes 40 CPU-minutes, above the aim of 20, and the whole loop's run 35 of them.

With the run length rule (scratch runs of commit 4d3beb7, side by side with other jobs) the whole
loop at typ settled in its first 60 cycles and took 1282.9 CPU-seconds, against 1620.5 for 80 cycles
in the CI run of commit 30fa99e. It read lock_cycles 11, settled_ps 13.25 and model_error_pct 32.92,
against 12, 15.08 and 33.5 over 80 cycles. At slow the settling run did not settle in 60 cycles,
went on to 80 and gave the same figures as before (lock_cycles 81, start error 434.5 ps) in 176.6
CPU-seconds. The whole bench took 1529.5 CPU-seconds at typ and 680.6 at slow.

Results
-------

With the replica pump
~~~~~~~~~~~~~~~~~~~~~

The pump's dummy node now has its own unity-gain buffer, and its up source a replica loop held at
the C1 node (pump notes). The runs below are scratch runs of commit 03704da, one bench at each
corner started together beside a model bench run, with the run length rule and the model's agreement
taken on each run's own step. The slow corner, unsettled before, locks in 19 cycles.

.. list-table:: Loop bench with the replica pump, schematic (model figures on the plant of the same run)
   :header-rows: 1

   * - figure
     - typ (whole loop)
     - slow (settling run)
     - fast (settling run)
   * - cycles run
     - 60
     - 60
     - 80
   * - start error (ps)
     - -82.1
     - 434.4
     - -268.5
   * - lock_cycles
     - 13
     - 19
     - 21
   * - settled value (ps)
     - 18.83
     - -16.67
     - 40.06
   * - model_lock_cycles, model_settled_ps
     - 12, -13.87
     - 20, -30.04
     - 19, 20.31
   * - model_offset_gap_ps
     - -32.70
     - -13.37
     - -19.75
   * - model_error_pct, model_error_cycle
     - 11.23, 11
     - 2.40, 7
     - 5.04, 10
   * - pump_zero_ps (model bench's plant, 0.6 V)
     - -4.80
     - -15.94
     - 6.10
   * - slips, correction_sign
     - 0, -
     - 0, 1
     - 0, 1
   * - power_mw
     - 13.474
     - 
     - 
   * - cpu_seconds (whole loop or settling, ten cycles)
     - 1705.8 (1408.5)
     - 728.3 (155.0, 279.3)
     - 787.8 (198.6, 280.6)

The loop still settles 13 to 33 ps from the model, later than the model bench's pump zero at every
corner. At fast the settling run settles at +40 ps, 8 ps of it from the new pump against the same
deck with the former pump, while the pump bench puts the zero at 0.6 V at +11.1 ps. lock_det's loads,
added to the pump and model benches in this change, moved their zeros by 1 to 5 ps. The 10 MOhm
shunt draws about 1.8 uA from the filter's nodes (see the deck above), which would account for
an offset of this size, but no run without it has been made yet. A 400 ns rerun of the fast settling deck (scratch) held the
error at 38 to 40 ps from cycle 30 to 160, with the replica node 11 mV above the C1 node and the
dummy node within 3 mV of ``vcp``. The cause is open (signoff/pending, loop_offset).

doc/plots/lock_transient.png, made by scripts/plot_lock.py, shows the typ run of the clean-clone CI
run of commit 0eadfbd, whose figures are those of the table. The bench of that commit left the
whole loop's vctrl only in the session's window file (loop.window.dat), so the plot's trace was taken
from that file's column of ``v(xpll.vctrl)``; the bench now also writes it as loop_vctrl.csv, which
the script reads. ``fb`` starts 82 ps early and crosses zero at cycle 13, and the error settles near
+19 ps while the model settles near -14 ps. ``vctrl`` falls to 0.586 V near 35 ns and returns to
0.603 V by about 150 ns (5 ns means).

Before the replica pump
~~~~~~~~~~~~~~~~~~~~~~~

Every figure below is a schematic figure (ngspice on the leaves) from the loop bench, except the
model's figures, which are model figures on the plant that the same run measured. The typ run was
made at commit 3bd8dc8 with the 1 GOhm shunt, and the slow and fast runs at commit 530af44 with the
0.1 GOhm shunt (``signoff sim`` with one job). The runs used the pump-code table of
model/icp_table.txt (code 1 in every band) and the loop filter with C2 of 0.2 pF. The block figures
are the same as in the runs at commit 2d2923c.

.. list-table:: Operating point by corner
   :header-rows: 1

   * - figure
     - typ
     - slow
     - fast
   * - band, offset (plateau)
     - 7, 18 (9 to 27)
     - 10, 16 (10 to 22)
     - 4, 17 (6 to 27)
   * - icp_code
     - 1
     - 1
     - 1
   * - vctrl_operating_v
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
     - 78.4
     - 167.8
   * - pump_zero_ps
     - -14.52
     - -30.12
     - 1.12

.. list-table:: Lock from the release in frequency lock (typ: whole transistor loop; slow and fast: chain, settling and ten-cycle runs)
   :header-rows: 1

   * - figure
     - typ
     - slow
     - fast
   * - preset_vref_v
     - 0.5960
     - 0.6070
     - 0.5829
   * - fref_mhz
     - 199.494
     - 199.877
     - 199.343
   * - vref_v or settling_vref_v
     - 0.5960
     - 0.6069
     - 0.5827
   * - vctrl_release_v or settling_vctrl_release_v
     - 0.5970
     - 0.6069
     - 0.5826
   * - chain_div3_ns, chain_first_fb_ns
     - 
     - 2.724, 2.928
     - 2.096, 2.202
   * - first_fb_ns
     - 2.431
     - 
     - 
   * - start_error_ps or settling_start_error_ps
     - -77.4
     - 436.4
     - -259.5
   * - lock_cycles
     - 9 (whole loop)
     - 81 (settling, unsettled)
     - 19 (settling)
   * - settled_ps or settling_settled_ps
     - -10.19
     - unsettled
     - 13.09
   * - vctrl_final_v or settling_vctrl_final_v
     - 0.5962
     - 0.6071
     - 0.5831
   * - lock_flags_tail, monitor_flags_tail (settling\_ at slow and fast)
     - 0, 0
     - 0, 0
     - 0, 0
   * - slips
     - 0 (whole loop)
     - 0 (ten cycles)
     - 0 (ten cycles)
   * - power_mw, edge_gap_ns
     - 12.685, 2.425
     - 
     - 
   * - oscillator_phase_error_ps, oscillator_drift_ps
     - 
     - 0.0008, 508.5
     - 0.0008, 702.0
   * - correction_sign
     - 
     - 1
     - 1
   * - ten_cycle_fref_mhz
     - 
     - 199.849
     - 199.332
   * - ten_cycle_start_error_ps, ten_cycle_error_change_ps
     - 
     - 48.5, -49.59
     - 48.3, -28.32
   * - ten_cycle_vctrl_change_mv
     - 
     - 10.309
     - 2.763
   * - ten_cycle_power_mw, ten_cycle_edge_gap_ns
     - 
     - 10.586, 2.442
     - 15.095, 2.472
   * - model_lock_cycles, model_settled_ps (model)
     - 10, -15.80
     - 19, -44.10
     - 20, 16.56
   * - model_error_pct, model_error_cycle (model against the run named)
     - 10.53, 17 (whole loop)
     - not printed, settling run unsettled
     - 4.54, 8 (settling)

A rerun at slow on commit 04c36ba, with pfd's 3 um fb input and the 10 MOhm shunt, started at
434.5 ps, reached -51 ps at cycle 24 and read -13 and -19 ps as the means of its last two 20-cycle
spans, 6 ps apart, so it is unsettled too (81). At fast the same commit locked in 20 cycles
(scratch runs). At slow the settling run of commit 530af44 does not settle within the 80 cycles from its 436 ps start, and the rows
lock_corners and model_agreement are missed there (see Design failures). Its error falls through
zero at cycle 15, reaches -76 ps at cycle 26 and then alternates between -39.9 and -42.4 ps from
cycle 60 on, from one cycle to the next. The model on the same start and reference locks in 19 cycles and settles
at -44.10 ps, so it does not show the transistor run's slow tail.

The former doc/plots/lock_transient.png, made by scripts/plot_lock.py from that typ run's folder,
showed the whole loop at typ. The release leaves ``fb`` 77 ps early, and the loop pulls it in within 9 cycles
with almost no overshoot. ``vctrl`` falls to 0.583 V near 35 ns while the pump takes
the phase back, and returns to ``vref`` (0.596 V) by about 150 ns, because the reference sits at the
VCO's frequency there. ``vctrl`` carries about 100 mV peak to peak at twice the VCO frequency, the
common-mode swing of the tanks coupled through the varactors, so the plot shows 5 ns means. The
transistor loop closes the phase faster than the model, whose error still reads -24.0 ps at cycle 17
against -10.3 ps, and the model settles 5.6 ps further from zero.

The first ``fb`` edge comes at the same time as in the runs at 200 MHz, since it depends on the
release and the chain alone, but the reference edge that it is judged against moves with the
period, so the start errors differ from those runs by 6 to 9 ps. ``lock_flags_tail`` and
``monitor_flags_tail`` read 0 at every corner.

The fast corner was also run at commit 3bd8dc8 with the 1 GOhm shunt. Against the 0.1 GOhm run,
``vref`` read 0.5818 V rather than 0.5829 V, the settling run's settled value 11.25 ps rather than
13.09 ps and ``model_error_pct`` 4.26 rather than 4.54, with ``lock_cycles`` 19 in both. At typ the
whole loop was not rerun with the 0.1 GOhm shunt, so its figures carry that difference of about
1 mV in ``vref`` and 2 ps in the settled value.

Earlier runs from a 250 ps start
--------------------------------

The sections below were made before the start from the release, from a 250 ps phase error with
``vref`` driven by the bench at the operating point's ``vctrl`` (loop bench at the commit "Merge main:
band search probes from their own operating point, pump bench placement, filter fault" and scratch
runs on its plant files, schematic). At that start the whole loop at typ locked in 15 cycles and the
settling runs at slow and fast in 15 and 17.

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
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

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

- The slow tail from the release. At slow the settling run started 434 ps late and crept from -50
  to -11 ps over 50 cycles, unsettled at 80. Its deck rerun with the pump's nodes saved showed the
  dummy node 90 mV behind ``vcp`` during the long up pulses and up to 47 mV off it for tens of cycles
  after, with the up source's gate pulled off its balance. The fix is in the pump: a unity-gain
  buffer on the dummy node and a replica loop for the up source. The slow run locks in 19 cycles.
- The lock plot after the session runs. Once the whole loop ran in an ngspice session, its data
  went to the session's window file, and loop.dat held only the 12 ns preset run, so
  scripts/plot_lock.py drew vctrl from two points. The bench now writes the whole loop's vctrl to
  loop_vctrl.csv, and the script reads that file.
- The model's agreement from a small start. At typ the release leaves only 82 ps, and the model
  settles about 30 ps from the transistors, so the former figure (both errors taken from their own
  settled values, as a share of the start error) read the gap between the settled values over the
  start, 33.5 % at its first cycle. Each run's error is now a share of its own step, and the gap
  between the settled values is printed apart and listed.

- With the reference at 200 MHz the start from the release missed the rows lock_typical and
  lock_corners: ``lock_cycles`` read 81 (unsettled) at typ and fast and 29 at slow (loop bench at
  commit 2d2923c, whole loop at typ and settling runs at slow and fast). ``vref`` from bias_gen sits
  27, 8 and 38 mV below the operating point's ``vctrl`` at typ, slow and fast, so the VCO started 16,
  4 and 22 MHz off and the loop had to recharge C1 over the tail of R1 and C1 (0.67 us, about 130
  reference cycles). At typ the error rose from -71 ps to 84 ps near cycle 20 and was still 41 ps at
  cycle 76. That start is a frequency step, while the rows judge the phase step from a preset band.
  The stepped model on the typ plant file locked within 40 cycles only with the VCO within about -6
  and +2 MHz of the reference at the release (model, ``step`` at 200 MHz from ``vctrl`` starts of
  0.597 to 0.635 V). In the controller's sequence the band search leaves that residual and the cold
  start settles it (model notes). The reference now runs at the VCO's own frequency at ``vref`` over
  32, so the transistor runs start in frequency lock with their own phase error from the release,
  and the loop locks in 9 cycles at typ and 19 at fast. At slow it still misses (see the next item).
- At slow the settling run in frequency lock reads unsettled (lock_cycles 81, loop bench at slow,
  commit 530af44). The chain's first ``fb`` edge comes 0.43 ns after the rising reference edge, so
  the start error is 436 ps. The loop overshoots to -76 ps at cycle 26, and the tail of R1 and C1
  then decays slowly: the mean of the last 20 cycles (-41.0 ps) lies 5.2 ps from the mean of the 20
  before, just outside the 5 ps rule. At 200 MHz the same start locked in 29 cycles, with the VCO
  4 MHz off at the release, and the runs here do not show why. Not fixed here. A first ``fb`` edge
  nearer the reference edge at slow (the release delay, or the chain's count) could shrink the step.
- With vctrl_mon in pll_core the whole loop's operating point at slow failed (``Transient op
  failed, timestep too small``, every node diverging) in the preset run of the loop bench at commit
  3bd8dc8, while typ and fast converged. A scratch copy of the same 20 ps deck without vctrl_mon
  converged with the 1 GOhm shunt, and the full deck converged with a 0.1 GOhm shunt. The three
  loop decks now carry ``rshunt=1e8`` (see Simulation settings).
- The first wiring of the feedback flops assumed a reset to ``q`` low and counted to the eighth ILFD
  edge, clocking each flop from the ``qb`` before it. The cell resets to ``q`` high, so ``fb`` started
  high and the first rising edge came half a period late (a settling run on scratch versions of the
  leaves read a start error of 3.0 ns). Taking ``fb`` from ``qb`` and every clock from ``q`` fixed the
  polarity, but counting to the eighth edge put the first ``fb`` edge 0.99 ns late at typ (the same
  scratch leaves, whole loop for four cycles), because the ripple through four flops and the release
  delay come on top of the count. The chain now counts to the fifth edge.
- The settling run's behavioural clock first counted the ILFD edges from the release with no ripple
  delay, so its first ``fb`` edge came 507 ps early at slow (loop bench at slow, commit dc1fe68,
  lock_cycles 81) where the transistor chain is late by about 0.4 ns. The chain run now times the
  first rise of ``div3`` on transistors at the corner.
- ``fb`` is now the last flop's ``qb``, and with lock_det's input on it the edge is slower: 246 ps from
  20 to 80 % at slow against 86 ps from ``q`` before (scratch settling run at slow before the tspc
  cell's ``qb`` inverter was widened, against the settling run of the CI run of commit 34ec737). The
  detector's zero moves with that edge (design review, F2): the model bench's pump_zero_mid_ps moved
  from -1.06 to -14.51 ps at typ once its pump runs took ``fb`` from ``qb`` (model bench, typ, commit
  2d2923c, against the CI run of 34ec737), and pump_zero_ps of the loop bench reads -14.52, -30.12 and 1.12 ps at typ, slow and fast against
  -1.10, -12.69 and 8.66 ps from 250 ps (loop bench at 2d2923c, and the runs named under Earlier runs). Not
  fixed here. A reset to ``q`` low would let ``fb`` come from ``q`` of the fourth flop with the same
  count.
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
