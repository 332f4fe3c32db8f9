TSPC divide-by-two (tspc_div2)
==============================

Design
------

tspc_div2 is a true single-phase clock flip-flop whose inverted state is fed back to its input, so it
toggles on every rising edge of ``clk``. While ``rst`` is high it holds ``q`` high and ``qb`` low,
whatever the clock does, and the first rising edge of ``clk`` after ``rst`` falls takes ``q`` low.
One cell is used in six places: four in the /16 chain behind the ILFD buffer (3.12 to 3.28 GHz into
the first), one clocked by ``fb`` for fb/2, and one clocked by ``refb`` for the logic clock, whose
``rst`` is tied to ``vss``.

The core is the nine-transistor positive-edge TSPC flop. The first stage (M1 to M3) is a p-latch,
transparent while ``clk`` is low, which sets ``a`` to the inverse of ``n3``. The second stage (M4 to
M6) precharges ``b`` while ``clk`` is low and discharges it on the rising edge when ``a`` is high.
The third stage (M7 to M9) writes the inverse of ``b`` onto ``n3`` while ``clk`` is high and holds it,
dynamically, while ``clk`` is low. ``n3`` therefore changes once a clock period, just after the
rising edge. Two inverters buffer it: M10 and M11 make ``qb``, and M12 and M13 make ``q`` from
``qb``. The first inverter is smaller than the second because ``n3`` is the feedback node and sets
the speed.

The reset acts on ``b`` alone. M14 pulls ``b`` low while ``rst`` is high, so M7 holds ``n3`` high
and M9 keeps its pull-down open in both clock phases, and M3 holds ``a`` low. M15, in series with
the precharge device M4, is off during reset, so nothing fights M14 and the held state draws no
static current whether the clock rests high or low. When ``rst`` falls, M15 lets M4 precharge
``b`` in the next low phase, and the next rising edge toggles the flop.

.. list-table:: Ports
   :header-rows: 1

   * - port
     - direction
     - use
   * - vdd, vss
     - supply
     - 1.2 V
   * - clk
     - input
     - rail-to-rail clock, rising edge active
   * - rst
     - input
     - 1 holds ``q`` high and ``qb`` low; released on any clock phase
   * - q
     - output
     - ``clk``/2, drives the next divider and the detector input
   * - qb
     - output
     - inverse of ``q``, about one inverter delay earlier; clocks a next stage or drives ``fb`` where
       the chain needs the inverted reset state

Sizes
-----

Every device has the minimum length of 0.13 um, because speed at the slow corner sets the cell.

.. list-table::
   :header-rows: 1

   * - device
     - width (um)
     - reason
   * - M1, M2
     - 1.5
     - the series pair must lift ``a`` within half a period
   * - M3
     - 0.5
     - one device pulls ``a`` down, and it loads ``n3``
   * - M4
     - 1.5
     - precharge within the low phase through M15; at 1 um the series pair left ``b`` at 0.8 V
   * - M5, M6
     - 1.5
     - the fall of ``b`` is the critical edge after ``clk`` rises
   * - M7
     - 3
     - lifts ``n3`` and its wire load against M8 and M9 while ``b`` falls
   * - M8, M9
     - 1.5
     - half of M7; narrower stacks lost more on the ``n3`` fall than they gained
   * - M10, M11
     - 2.25, 1.1
     - first output inverter, three quarters of M12 and M13, because ``qb`` drives ``fb`` and a
       next clock in the chain
   * - M12, M13
     - 3, 1.5
     - drive the next ``clk`` (14 fF), 5 fF of detector input and the route
   * - M14
     - 0.3
     - holds ``b`` low in reset; nothing fights it
   * - M15
     - 4
     - cuts the precharge in reset; wide, so that M4 keeps its speed

The cell holds 15 MOSFETs, two more than without the reset. Wire loads are placed on the four nets
that cross the cell: ``clk`` 5 fF, ``n3`` 6.8 fF, ``qb``
4.3 fF and ``q`` 2.5 fF (1 fF a pin plus 0.1 fF per um of estimated route). The short local nets
``a``, ``b``, ``x1``, ``y`` and ``z`` carry none.

Reset in the feedback chain
---------------------------

Every flop resets to ``q`` high. The first rising edge of ``fb`` after the release must come about
8 ILFD periods (2.5 ns) after ``div_rst`` falls, so that it lands near the next rising reference
edge. That time holds the controller's own delay, the ILFD edges that the chain counts and the
ripple through the four flops. Each flop clocks the next one from ``q`` or from ``qb``, and ``fb`` is
either output of the fourth flop. With every flop starting from ``q`` high, ``fb`` taken from ``q``
of the fourth flop cannot rise before the ninth edge, so ``fb`` is taken from ``qb`` there. The
connections below make ``fb`` rise on the fifth ILFD edge after the release. The second flop is
clocked from ``div1b``, the first flop's ``qb``, so the 1.6 GHz stage runs on the weaker output.

.. list-table:: Connections of the feedback flops in pll_core
   :header-rows: 1

   * - instance
     - clk
     - rst
     - q
     - qb
     - level in reset
   * - xdiv1 (in pll_osc)
     - iout
     - div_rst
     - div1
     - div1b
     - div1b low
   * - xdiv2
     - div1b
     - div_rst
     - div2
     - div2b
     - div2b low
   * - xdiv3
     - div2b
     - div_rst
     - div3
     - div3b
     - div3 high
   * - xdiv4
     - div3
     - div_rst
     - fbb
     - fb
     - fb low
   * - xfb_half
     - fb
     - div_rst
     - fb_half
     - fb_halfb
     - fb_half high
   * - xref_half
     - refb
     - vss
     - clk_logic
     - clk_logicb
     - never reset

The first ILFD edge raises ``div1b`` and ``div2b`` and drops ``div3``. The third raises ``div1b``
again and drops ``div2b``. The fifth raises ``div1b``, ``div2b`` and ``div3``, and ``div3`` clocks
the fourth flop, so ``fb`` rises. ``fb_half`` therefore falls on the first ``fb`` edge. The chain
carries 3 fF on ``div1b``, ``div2b`` and ``div3`` and 8 fF on ``fb``, whose edge comes from the
``qb`` inverter (M10 and M11).

The loop bench's chain run (loop notes) holds this chain with the loop's wire loads, ``div_rst``
released 0.3 ns after a falling reference edge and the first ILFD edge half a period later. The
first ``fb`` edge came 2.927 ns after the falling reference edge at slow and 2.202 ns at fast, and
the whole transistor loop gave 2.431 ns at typ (loop bench at commit 2d2923c, schematic). Against
the rising reference edge 2.5 ns after the falling one, ``fb`` is 0.43 ns late at slow, 0.30 ns
early at fast and 0.07 ns early at typ. Counting to the sixth edge put it 0.53 to 0.79 ns late at
slow in a sweep of the first ILFD edge's phase (scratch runs of the chain deck, loop notes), so the
chain counts to the fifth.

The pump bench takes ``fb`` from ``qb`` of its tspc_div2 stage in the same way. The slower edge of
``qb`` moves the detector's zero, because the detector's ``fb`` input was sized for the edge of a
``q`` output. The table gives the worst of the ten seeds of row static_phase_error (pump bench,
signoff sim with one job, the cell of commit 44225c1); the run with ``fb`` from ``q`` at slow is a
scratch copy of this branch with the two lines of the old wiring.

.. list-table:: Worst static phase error of ten seeds, schematic
   :header-rows: 1

   * - corner
     - fb from qb
     - fb from q
   * - typ
     - 24.6 ps (0.9 V)
     - 26.1 ps (0.3 V)
   * - slow
     - 41.9 ps (0.6 V)
     - 23.7 ps (0.6 V)
   * - fast
     - 23.2 ps (0.3 V)
     - not run

The errors moved by about -14 ps at typ and -18 ps at slow at every control voltage, and at slow
the row keeps only 8 ps of margin. Re-centring the detector's ``fb`` input for the ``qb`` edge, as
was done for the ``q`` edge (pump notes), would win it back without a device more.

Testbench
---------

The ``tspc`` command bench drives ``clk`` from a pulse (edges of 20 % of the period, at most 50 ps)
through an inverter of W = 2 um and 1 um. ``q`` is loaded by a
second tspc_div2, 5 fF for the detector's input buffer and 3 fF of route, and ``qb`` by 2 fF. A run
passes when, after 12 settling clock periods, every ``q`` period holds exactly two ``clk`` periods
and every period of the loading divider holds exactly two ``q`` periods. An edge counts only when
the waveform swings from below 20 % to above 80 % of the supply.

``rst`` comes from a source with 50 ps edges through 100 Ohm and 5 fF of route. It rises with the
supply and falls at the falling ``clk`` edge of cycle 8.25 (cycle 2.25 in the 200 and 195 MHz runs),
so the settling periods start after the release. The loading divider shares ``rst`` with its clock
resting high, and a third flop on the same ``rst`` has its clock tied to ground, so that the three
clock states a flop of the chain can rest in during reset are all present in one run.

.. list-table:: Figures of the tspc bench
   :header-rows: 1

   * - figure
     - meaning
   * - max_toggle_ghz
     - highest passing clock, from a ladder of 1.25 times upward from 2 GHz to the first failure and
       four bisections below it (resolution about 1.4 %)
   * - current_ma
     - mean supply current of the cell at 3.2 GHz, over whole ``q`` periods
   * - current_200mhz_ma
     - the same at 200 MHz
   * - toggle_195mhz
     - 1 when the cell halves 195 MHz, the longest dynamic hold in use
   * - clk_cap_ff
     - charge drawn into ``clk`` per rising edge at 3.2 GHz divided by the supply, wire load included
   * - reset_held
     - 1 when ``q`` of all three flops stays above 80 % of the supply from one clock period after the
       supply ramp to the release, in the 3.2 GHz run
   * - release_ns
     - in the same run, the delay from ``rst`` falling through half the supply to the first crossing
       of ``q`` through half the supply after it (half a clock period plus the clock-to-``q`` delay)

Every run starts from zero with the supply ramping up over four clock periods (at most 2 ns), with
``rst`` high, so the divider starts from its reset state. The deck sets ``reltol=1e-4``.

Results
-------

All figures are schematic, from the tspc bench run by ``signoff sim`` at the corner named, with the
cell of commit 44225c1. The crossings are the slow corner at -40 C (ss, 1.14 V) and the fast corner
at 1.14 V and 125 C. These runs still placed the flop with its clock tied low in every run
of the bench, not only in the 3.2 GHz run, so their cpu_seconds are high; the bench of commit
abbe6c2 gave the same figures at typ in 65.3 CPU-seconds.

.. list-table::
   :header-rows: 1

   * - corner
     - max_toggle_ghz
     - current_ma (3.2 GHz)
     - current_200mhz_ma
     - toggle_195mhz
     - clk_cap_ff
     - reset_held
     - release_ns
     - cpu_seconds
   * - typ
     - 6.02
     - 0.176
     - 0.0111
     - 1
     - 15.0
     - 1
     - 0.366
     - 109
   * - slow
     - 4.19
     - 0.159
     - 0.0104
     - 1
     - 14.2
     - 1
     - 0.454
     - 99
   * - fast
     - 8.41
     - 0.189
     - 0.0119
     - 1
     - 15.8
     - 1
     - 0.311
     - 132
   * - ss, 1.14 V, -40 C
     - 4.13
     - 0.160
     - 0.0104
     - 1
     - 14.8
     - 1
     - 0.439
     - 100
   * - ff, 1.14 V, 125 C
     - 6.45
     - 0.171
     - 0.0109
     - 1
     - 15.2
     - 1
     - 0.350
     - 89

These toggle limits are the flop's own, with a 50 % clock from an inverter. In the loop the first
flop is clocked by the ILFD's buffer, whose duty and edges take part of that margin. The ilfd
bench's chain run clocks it so, as pll_osc joins them, and the first two flops count in every band
that brackets the ILFD output range at the trimmed code and the codes on either side, and at band
15 with ``vctrl`` at 0.9 V, which puts 3.538, 3.455 and 3.605 GHz on the flop at typ, slow and fast
(ilfd bench at commit 5f466d0, schematic, ilfd notes). Behind the buffer the first stage therefore has at
least 7.9, 5.3 and 9.9 % of margin over 3.28 GHz. The limit there was not searched, because the VCO
reaches no higher, and at the slow and cold crossing the buffer does not clock the flop (ilfd
notes, crossings). release_ns is half a 3.2 GHz period
(156 ps) plus the delay from ``clk`` to ``q`` of the first toggle, so the first rising edge after the
release always toggles the flop in the bench. The reset holds at every corner with the clock
running, resting high and resting low.

The sixth-edge chain of an earlier wiring (the second flop clocked from ``div1`` with ``div2`` on
its ``qb``, and the third clocked from ``div2``) was run in a scratch deck at typ, slow and fast, with ``iout`` from an inverter of 2 and 1 um at 3.2 GHz, ``fb`` loaded by the detector, lock_det and the fb/2 flop, and ``div_rst``
from a 50 ps edge through 100 Ohm. With the release 73 to 255 ps before an ``iout`` edge, its first
``fb`` edge came 2.35 to 2.51 ns after ``div_rst`` fell at typ, 2.78 to 2.94 ns at slow and 2.15 to
2.31 ns at fast (commit 44225c1 cell). At slow an ``iout`` edge 93 ps after the release was too
early to toggle the first flop, which then took the next one, so the first ``fb`` edge can come
anywhere within one ILFD period (312 ps) of the earliest time. These times leave out the
controller's delay from its clock edge to ``div_rst``, which the loop bench's chain run includes.

The six dividers draw about 0.35 mA at typ, an estimate that scales the 3.2 GHz current with the
clock of each stage (3.2, 1.6, 0.8 and 0.4 GHz, and two at 0.2 GHz). The dynamic nodes hold for
much longer than the loop needs: a scratch deck at ff, 1.14 V, 125 C, with the bench's driver and
loads, halved 100 and 20 MHz correctly.

Design notes
------------

The first cut (M7 2 um, M5 and M6 1 um, M12 and M13 1.5 and 0.75 um, wire loads of 1.5 to 2 fF)
reached 4.19 GHz at slow in the tspc bench. At 4.9 GHz its ``q`` swung only from 0 to 0.6 V, and
the loading divider stopped. The output inverter was too weak for the next stage's clock input.
Wider output inverters, a faster ``b`` fall and a wider input pair brought it to 5.09 GHz.

The wire loads were then set by the project's rule of 1 fF a pin, which more than doubled them on
``clk``, ``n3`` and ``qb``, and the slow corner fell to 3.56 GHz (scratch deck, same driver and
loads). Widening M7 to 3 um, M8 and M9 to 1.5 um and the output inverters by half restored 4.13 GHz.
Wider devices than these gained nothing at slow (3.95 to 4.02 GHz in scratch decks), because each
one adds to the next stage's clock load.

The reset first used M14 alone, one MOSFET on ``b``. The held state then fought M4 whenever the
clock rested low: 0.17 mA at typ, 0.25 mA at fast and 0.11 mA at slow for each flop (scratch deck,
``rst`` high, ``clk`` at 0 V), and with M14 at 0.3 um the flop lost its state (``n3`` at 0.5 V). In
the chain at least two flops rest with their clock low during reset, and the ILFD output may rest
low in power-down, so M15 was added to cut the precharge and the fight.

With M15 at 2 um in series with a 1 um M4, the slow corner fell to 3.35 GHz (tspc bench). At 3.6 GHz
``b`` reached only 0.8 V by the end of the low phase, and ``n3`` stalled halfway. A 4 um M15 with the
1 um M4 still failed at 4.0 GHz, a 2 um M4 failed at 4.15 GHz, and M4 at 1.5 um with M15 at 4 um
passed 4.15 GHz (scratch decks at slow with the bench's driver and loads), which gave 4.25 GHz in
the bench.

Taking ``fb`` from ``qb`` of the fourth flop put the detector's input, the fb/2 flop and the route on
the 1.5 and 0.75 um inverter, and ``fb`` rose in 175 ps from 20 to 80 % at typ and 240 ps at slow
(scratch deck of the chain with the detector and lock_det as loads), where the detector's ``fb``
input was sized for the 95 ps of a ``q`` output. M10 and M11 at 2.25 and 1.1 um bring it to 115 ps
at typ and lower the toggle limit at slow from 4.25 to 4.19 GHz. In scratch decks at slow, 3 and
1.5 um passed 3.9 GHz and failed 4.2 GHz, and 2.25 and 1.1 um passed 4.05 GHz and failed 4.2 GHz.
The smaller pair was kept because it loads ``n3`` less. In the tspc bench, 3 and 1.5 um gave
3.80 GHz at the cold crossing against 4.13 GHz, and the pump bench's worst seed at slow 33.95 ps
against 41.9 ps with ``fb`` from ``qb``.

Two simulator failures were met. With the default ``reltol``, scratch runs at ff, 1.14 V, 125 C
and 20 and 100 MHz stopped with a timestep too small on a clock edge, and ``reltol=1e-4`` cured
them. The operating point of the bench at ss, 1.14 V, -40 C did not converge (gmin and source
stepping both failed), so the bench now ramps the supply from zero with ``uic``.

Not run
-------

Mismatch and an extracted view were not run. This bench clocks the flop at 50 % only, and the ilfd
bench's chain run clocks it from the ILFD's buffer. The feedback chain with
the reset runs in pll_core, in the loop bench's whole loop at typ and in its chain run at slow and
fast.
