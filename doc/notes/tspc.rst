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
current whether the clock rests high, rests low or runs. When ``rst`` falls, M15 lets M4 precharge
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
edge. Counted in ILFD edges that includes the ripple through the four flops, about 0.8 ns at typ,
so ``fb`` must rise on the sixth ILFD edge after the release. Each flop clocks the next one from
``q`` or from ``qb``, and ``fb`` is either output of the fourth flop. With every flop starting from
``q`` high, ``fb`` taken from ``q`` of the fourth flop cannot rise before the ninth edge, so ``fb``
is taken from ``qb`` there. The connections below give the sixth edge and leave the 3.2 GHz stage on
its strong ``q`` output.

.. list-table:: Connections of the feedback flops in pll_core
   :header-rows: 1

   * - instance
     - clk
     - rst
     - q
     - qb
     - level in reset
   * - xdiv1
     - iout
     - div_rst
     - div1
     - div1b
     - div1 high
   * - xdiv2
     - div1
     - div_rst
     - div2b
     - div2
     - div2 low
   * - xdiv3
     - div2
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

``fb_half`` therefore falls on the first ``fb`` edge. The loads stay as they are: ``div2`` and ``fb``
move to the ``qb`` pins, which M10 and M11 size for them.

Testbench
---------

The ``tspc`` command bench drives ``clk`` from a pulse (edges of 20 % of the period, at most 50 ps)
through an inverter of W = 2 um and 1 um, the size of the ILFD's output stage. ``q`` is loaded by a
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

Every run starts from zero with the supply ramping up over four clock periods (at most 2 ns), so
the divider starts from the state that power-up gives it. The deck sets ``reltol=1e-4``.

Results
-------

All figures are schematic, from the tspc bench run by hand with ``signoff sim`` at the corner named.
The crossings are the slow corner at -40 C (ss, 1.14 V) and the fast corner at 1.14 V and 125 C.

.. list-table::
   :header-rows: 1

   * - corner
     - max_toggle_ghz
     - current_ma (3.2 GHz)
     - current_200mhz_ma
     - toggle_195mhz
     - clk_cap_ff
   * - typ
     - 5.94
     - 0.166
     - 0.0105
     - 1
     - 14.3
   * - slow
     - 4.13
     - 0.151
     - 0.0098
     - 1
     - 13.7
   * - fast
     - 8.30
     - 0.178
     - 0.0112
     - 1
     - 15.0
   * - ss, 1.14 V, -40 C
     - 4.13
     - 0.152
     - 0.0098
     - 1
     - 14.2
   * - ff, 1.14 V, 125 C
     - 6.54
     - 0.161
     - 0.0104
     - 1
     - 14.5

The first stage therefore has 26 % of margin over 3.28 GHz at the slow corner. The delay from
``clk`` to ``q`` at 3.2 GHz is 182 to 211 ps at typ and 255 to 290 ps at slow (the two ``q`` edges
differ), read from the bench's 3.2 GHz runs.

The six dividers draw about 0.33 mA at typ, an estimate that scales the 3.2 GHz current with the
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

Two simulator failures were met. With the default ``reltol``, scratch runs at ff, 1.14 V, 125 C
and 20 and 100 MHz stopped with a timestep too small on a clock edge, and ``reltol=1e-4`` cured
them. The operating point of the bench at ss, 1.14 V, -40 C did not converge (gmin and source
stepping both failed), so the bench now ramps the supply from zero with ``uic``.

Not run
-------

Mismatch, an extracted view, duty cycles other than 50 % and the six cells together were not run
here. The chain runs in the loop and ILFD benches.
