Lock detector (lock_det)
========================

Design
------

lock_det tells the controller, once a logic cycle, whether the phase error of either reference cycle
in it exceeded a threshold of a few hundred picoseconds, of either sign. It watches the detector's
pulses. In lock, ``up`` and ``dn`` both last for the detector's reset pulse after each edge. When
``fb`` lags, ``up`` lasts longer by the lag, and when ``fb`` leads, ``dn`` lasts longer by the lead.
The cell therefore asks whether ``up`` is still high at the reference edge delayed by ``tau``, and
whether ``dn`` is still high at the ``fb`` edge delayed by the same ``tau``, where ``tau`` is the
reset pulse plus about 0.3 ns. A sampler that looked at only one of the two would read a leading
``fb`` as clean (the design review, R3-4).

The two delays are built alike. An inverter (MPR1 and MNR1 for ``ref``, MPF1 and MNF1 for ``fb``)
drives an rppd of 29 kOhm into a cap_cmim of 3 um by 3 um, and a second inverter squares the ramp
into ``ref_d`` and ``fb_d``. The RC sets most of the delay, so the delay follows the corners less
than the detector's gates do, and the threshold moves less than the delay would (Results).

The two samples are taken on one dynamic node, ``flag``, which is high when clean. Two NMOS stacks
discharge it, one while ``up`` and ``ref_d`` are both high (MNU1, MNU2) and one while ``dn`` and
``fb_d`` are both high (MND1, MND2). A three-high PMOS stack (MPP1 to MPP3) precharges it while
``clk_logic``, ``ref_d`` and ``fb_d`` are all low. That happens once a logic cycle, in the reference
cycle after the falling ``clk_logic`` edge, and ends as soon as either delayed clock rises, so the
precharge never overlaps a sampling window of either sign. ``flag`` therefore collects both
reference cycles of a logic cycle. A cross-coupled pair (MPK1 and MNK1 with the weak MPK2 and MNK2)
latches ``flag``, so that a window that only just discharges it settles to one level instead of
resting in between.

A negative-edge TSPC register (MNS1 to MPS5) takes the inverse of ``flag`` on the falling edge of
``clk_logic``, 0.22 ns after the falling reference edge at typ and before ``ref_d`` falls to start
the precharge. ``phase_err`` changes 0.33 ns after the falling ``clk_logic`` edge, so it is steady
for 5 ns before the controller's rising edge samples it, and the controller needs no hold margin
against this cell. ``phase_err`` is driven while ``clk_logic`` is low and held dynamically while it
is high. MNS5 keeps the register's middle node low while a flagged cycle is held, because at ff,
1.14 V and 125 C leakage otherwise lifts it within 0.3 ns (design failures).

A flag in the controller's sampling edge therefore reports the two reference edges that came about
12.7 and 7.7 ns before it (at 200 MHz), each of either sign.

.. list-table:: Ports
   :header-rows: 1

   * - port
     - direction
     - use
   * - vdd, vss
     - supply
     - 1.2 V
   * - ref
     - input
     - reference, rising edge active, as at the detector's input
   * - fb
     - input
     - feedback clock, rising edge active, as at the detector's input
   * - up, dn
     - input
     - the detector's pulses
   * - clk_logic
     - input
     - ref/2 from the falling reference edge, the controller's clock
   * - phase_err
     - output
     - 1 for a logic cycle in which either sample was high, written on the falling ``clk_logic``
       edge

Sizes
-----

The cell holds 29 MOSFETs, two rppd and two cap_cmim. Every length is 0.13 um unless the table says
otherwise.

.. list-table::
   :header-rows: 1

   * - devices
     - width n / p (um)
     - reason
   * - R1, F1
     - 0.3 / 0.6
     - drive the rppd, small against its 29 kOhm
   * - RRF, RFF, CRF, CFF
     - rppd 0.5 by 56 um, cap_cmim 3 by 3 um
     - about 0.45 ns to the middle of the supply
   * - R2, F2
     - 0.5 / 1
     - square the RC ramp, drive two gates and the wire
   * - NU1, NU2, ND1, ND2
     - 0.5
     - discharge ``flag`` well within the threshold
   * - K1
     - 0.15 / 0.3
     - first inverter of the latch on ``flag``
   * - K2
     - 0.15 / 0.15, length 1 um
     - weak feedback, which the stacks flip within 50 ps and the precharge lifts against
   * - PP1 to PP3
     - 0.5
     - precharge, 2 ns to do it
   * - NS1 to NS3, PS1 to PS3
     - 0.3 / 0.6
     - register stages at 100 MHz
   * - NS4, PS4, PS5
     - 0.5 / 1
     - drive the controller's input and its route
   * - NS5
     - 0.15, length 0.5 um
     - keeper on the register's middle node

Wire loads of 3 fF are placed on ``ref_d`` and ``fb_d`` and 4 fF on ``flag``.

Testbench
---------

The ``lock_det`` command bench drives ``ref`` and ``fb`` from sources with 50 ps edges through
100 Ohm into the kit's detector and lock_det. The detector's outputs carry the pump's four switches,
their channels held at 0.6 V, and the wire loads of pll_core. A tspc_div2 clocked by the detector's
``refb`` makes ``clk_logic`` with 12 fF of route, as in the loop. ``phase_err`` drives a
standard-cell-sized inverter (1.12 and 0.74 um) and 10 fF of route, as the controller's input.

Each run sets one ``fb`` offset for each logic cycle (both of its reference cycles). The detector
starts idle and the ref/2 flop starts in a fixed state, so that ``clk_logic`` falls after every
second reference fall, and the bench fails if a falling ``clk_logic`` edge lies outside the half
period that follows the second reference edge of its offset. ``phase_err`` is read 2 ns after each
falling ``clk_logic`` edge and must then lie above 80 % or below 20 % of the supply.

A bisection on 0 to 600 ps finds both thresholds at once, in six runs of two logic cycles each (a lead
cycle, then a lag cycle). The first run starts with a cycle at zero offset, which must not be
flagged. Each figure is the smallest offset that was flagged, within 9.4 ps above the threshold,
and a side that is never flagged up to 600 ps fails the run. The maximum time step is 9.7 ps.

.. list-table:: Figures of the lock_det bench
   :header-rows: 1

   * - figure
     - meaning
   * - threshold_lead_ps
     - smallest ``fb`` lead that is flagged
   * - threshold_lag_ps
     - smallest ``fb`` lag that is flagged

Results
-------

After pfd's fb input NMOS was widened to 3 um, the clean-clone CI run of commit 30fa99e read
225.0 and 271.9 ps at typ, 234.4 and 290.6 ps at slow and 206.2 and 243.8 ps at fast (lead and lag,
schematic). The table below is of the earlier cell.

.. list-table:: lock_det bench (schematic, signoff sim at commit 44225c1)
   :header-rows: 1

   * - corner
     - threshold_lead_ps
     - threshold_lag_ps
     - cpu_seconds
   * - typ
     - 225.0
     - 271.9
     - 65.8
   * - slow
     - 234.4
     - 281.2
     - 62.8
   * - fast
     - 206.2
     - 243.8
     - 73.2
   * - ss, 1.14 V, -40 C
     - 337.5
     - 384.4
     - 67.4
   * - ff, 1.14 V, 125 C
     - 159.4
     - 196.9
     - 70.1

Both thresholds lie between 159 and 385 ps everywhere, at least 109 ps above the specification's
static phase error of 50 ps and 115 ps below 500 ps. The cold crossing gives the highest
thresholds. In a scratch deck with the bench's sources and loads and a 60 um rppd, the delay to
``ref_d`` was 850 ps there against 784 ps at slow, while the detector's ``up`` pulse ended 651 ps
after ``ref`` against 665 ps at slow.

At typ ``ref_d`` rises 588 ps after ``ref``, the reset pulse (206 ps) plus 0.38 ns. Counted from
the detector's input the pulse itself starts 259 ps after ``ref``, so the window opens 123 ps after
an ``up`` pulse of zero error has ended, and the discharge of ``flag`` through the stack takes the
rest of the threshold. These figures come from a scratch deck with the bench's sources and loads
except the pump's switches; the clk_logic and phase_err delays above come from the same deck.

The lead threshold is lower than the lag threshold by 38 to 47 ps at every corner. The detector's
``dn`` pulse ends 45 to 74 ps later after ``fb`` than ``up`` ends after ``ref`` (scratch deck with
the bench's sources and loads), and both samplers have the same delay, so the difference comes from
the detector.

Design failures
---------------

The first cut made the delays from long inverters (1 um length, 0.5 and 0.2 um wide) into a 3 by
3 um cap_cmim. At typ it gave 225 and 262 ps, but at slow the lead and the lag both needed 450 ps,
near the 500 ps that the rows allow. The long inverter slowed by 1.51 times from typ to slow, the
detector's pulse end by 1.40 times, and the difference went straight into the threshold. Most of
the delay now comes from the rppd and the cap, which move by about 10 % over the corners, and the
thresholds span 159 to 384 ps over the five corners and crossings.

The first bench runs at slow reported no lead flagged up to 600 ps. The initial condition of the
ref/2 flop set ``a`` high while its clock (``refb``) was high, so the flop toggled at once and every
logic cycle held the lag of one offset and the lead of the next. The initial condition now sets
``a`` low, and the bench checks the phase of every falling ``clk_logic`` edge.

Near the threshold a window that only partly discharged ``flag`` left ``phase_err`` at 0.51 V (typ,
lead 244 ps), because a TSPC register does not regenerate. The latch on ``flag`` (four MOSFETs)
settles it to one level.

At ff, 1.14 V and 125 C, in a flagged cycle, the register's middle node ``sb`` floats low during the
low half of ``clk_logic``, and leakage lifted it to 0.5 V within 0.3 ns, which left ``phase_err``
at 1.05 V. MNS5, gated by ``phase_err``, holds ``sb`` low.

The first symbol listed ``phase_err`` third, and the netlister takes the order of the subcircuit's
pins from the symbol, so the netlist's pins did not match the port list. The symbol now lists the
pins in the port order (commit 49fa987).

Not run
-------

Mismatch, an extracted view and a reference other than 200 MHz were not run. The supply current
was not measured by the bench.
