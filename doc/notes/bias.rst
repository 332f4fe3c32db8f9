Bias generator (bias_gen)
=========================

Design
------

bias_gen is a beta-multiplier (constant-gm) reference. MN1 is a diode-connected NMOS, and MN2, four
times wider, carries the same current with R1 in its source. The PMOS mirror MP1 and MP2 forces the
two currents equal, so the difference of their gate-source voltages drops across R1 and sets the
current near 25 uA a branch. Five PMOS mirrors of twice the width of MP2 (MO1 to MO5) source
50 uA each out of the ``ib_*`` pins into the diode-connected NMOS of each block.

The core is kept in moderate inversion (``nb`` at 0.46 V and ``pb`` at 0.68 V at typ), so the drains
of MN1 and MN2 sit at similar voltages. This matters because the long sg13_lv_nmos devices have a
poor output resistance at low drain voltage (see the design notes). The current rises with
temperature, close to proportional to absolute temperature, as a constant-gm reference does.

A start-up circuit senses the core. When ``nb`` is low, MS2 is off, the weak MS1 lifts ``su``, and
MS3 passes current from ``pb`` into ``nb``. Once the core runs, MS2 holds ``su`` near 10 mV and MS3
is off. In power-down (``pd_n`` low) MD1 pulls ``pb`` to the supply, which turns off the core and
every output, MD2 empties ``nb``, MS1 is off and MS4 holds ``su`` low, so the start-up circuit
cannot fight the power-down.

.. list-table:: Ports
   :header-rows: 1

   * - port
     - direction
     - use
   * - vdd, vss
     - supply
     - 1.2 V
   * - pd_n
     - input
     - 1 runs the reference, 0 turns it and every output off
   * - ib_cp, ib_vco, ib_ilfd, ib_buf, ib_amp
     - output
     - 50 uA at typ each, sourced into the block's own NMOS diode

Sizes
-----

.. list-table::
   :header-rows: 1

   * - device
     - W / L (um)
     - reason
   * - MN1
     - 5 / 2
     - long for matching and output resistance, moderate inversion at 25 uA
   * - MN2
     - 20 / 2 (4 fingers)
     - four times MN1, the usual ratio
   * - R1
     - rppd, 1 / 19.2 (5.0 kOhm)
     - sets 50 uA at the outputs at typ
   * - MP1, MP2
     - 20 / 1 (4 fingers)
     - wide for a low overdrive at 25 uA
   * - MO1 to MO5
     - 40 / 1 (8 fingers each)
     - twice MP2, saturated down to 0.24 V across them (pin at 0.9 V on 1.14 V)
   * - MS1
     - 0.15 / 10
     - weak pull-up, under 1 uA
   * - MS2
     - 1 / 1
     - outweighs MS1 as soon as ``nb`` is up
   * - MS3
     - 1 / 0.5
     - start-up injection from ``pb`` to ``nb``
   * - MS4, MD1, MD2, MI1, MI2
     - 0.5 to 1 / 0.13
     - power-down switches and the ``pd_n`` inverter

Wire loads are 16 fF on ``pb`` (11 pins and 50 um) and 9 fF on ``nb`` (7 pins and 20 um). The
output nets carry their wire loads at the level above.

Testbench
---------

The ``bias`` command bench loads each output with an sg13_lv_nmos diode of W = 2 um and
L = 1 um through a current probe. The supply and ``pd_n`` ramp up together over 1 us, ``pd_n`` falls
at 4 us and rises again at 6 us (1 kOhm source, 1 ns edges), and the run ends at 9 us. A second run
holds all five outputs at 0.4, 0.65 and 0.9 V in turn.

.. list-table:: Figures of the bias bench
   :header-rows: 1

   * - figure
     - meaning
   * - ib_ua, ib_min_ua, ib_max_ua
     - mean, least and largest output current at the end of the run
   * - start_ns
     - from the ``pd_n`` rise to the last time any output lies outside 5 % of its final value
   * - powerup_ns
     - the same after the supply ramp ends (0 when the outputs settled during the ramp)
   * - off_ua, off_supply_ua
     - largest output current and the supply current in power-down
   * - supply_ma
     - supply current with the five loads running
   * - ib_pin_min_ua, ib_pin_max_ua
     - least and largest output current over the pins held at 0.4 to 0.9 V

The bench stops with an error when an output after power-up differs from the same output after
the restart by more than 5 %.

Results
-------

All figures are schematic, from the bias bench run by hand with ``signoff sim`` at the corner named.
ib_min_ua and ib_max_ua equal ib_ua in these runs because the five outputs are identical without
mismatch, which was not run.

.. list-table::
   :header-rows: 1

   * - corner
     - ib_ua
     - ib_pin_min_ua
     - ib_pin_max_ua
     - start_ns
     - off_ua
     - off_supply_ua
     - supply_ma
   * - typ
     - 50.0
     - 48.5
     - 50.8
     - 140
     - 0.0004
     - 0.010
     - 0.301
   * - slow
     - 60.5
     - 58.8
     - 62.4
     - 175
     - 0.0068
     - 0.145
     - 0.365
   * - fast
     - 46.3
     - 44.6
     - 46.7
     - 113
     - 0.0003
     - 0.003
     - 0.278
   * - ss, 1.14 V, -40 C
     - 31.2
     - 29.7
     - 31.7
     - 143
     - 0.0004
     - 0.001
     - 0.188
   * - ff, 1.14 V, 125 C
     - 84.2
     - 81.2
     - 86.8
     - 146
     - 0.031
     - 0.82
     - 0.508

powerup_ns was 0 at every corner: the outputs settled before the 1 us supply ramp ended. The
supply current of 0.301 mA at typ is within the budget of 0.35 mA.

The spread follows from the constant-gm principle. At typical process and resistors the current
falls to 0.76 of its 27 C value at -40 C and rises to 1.46 at 125 C. R1 moves by 10 % between the
resistor corners, and the current moves against it by 13 % (res_wcs) and 16 % (res_bcs). Process
alone moves it by about 2 % (ss and ff at 27 C). These ratios come from scratch operating-point
decks at 1.2 V. The crossings combine the temperature and resistor extremes and give 31 and 84 uA. The three corners stay within 46 to 61 uA, but the crossings lie
outside the 35 to 65 uA that the blocks were first checked against, so each block that mirrors
from bias_gen needs a check at 31 and 84 uA.

A scratch deck with a 20 us supply ramp and ``pd_n`` tied to the supply, then a 10 ns low pulse on
``pd_n``, started and restarted the reference at the three corners and at both crossings, with
``su`` below 13 mV in steady state.

Design notes
------------

The first scratch decks of the core used single fingers up to 40 um wide (PMOS) and 160 um (NMOS).
The models are not usable there. At L = 1 um, 0.6 V on the drain, 0.56 V of gate drive on the PMOS
and 0.4 V on the NMOS (tt, 27 C), the current per um of a single-finger sg13_lv_pmos is 1.8 to 2.0 uA from 2 to 15 um of width, but 0.27 uA at 40 um and
0.06 uA at 80 um, and that of the sg13_lv_nmos keeps rising with width (4.4 uA at 2 um, 9.6 uA at
80 um). A weak-inversion core built that way gave 11 uA at an output whose core branches carried
31 uA each. Every device in bias_gen is therefore split into fingers of 5 um, and each mirror uses
one finger width throughout.

The core sits in moderate inversion because the long NMOS devices depend strongly on their drain
voltage. An sg13_lv_nmos of 5 / 2 carries 27 % more from 0.2 to 0.6 V on the drain at 0.25 V on
the gate, and 13.5 % more at 0.45 V on the gate (scratch DC decks, tt, 27 C). With ``nb`` at
0.46 V and MN2's drain 0.56 V above its source, the two devices differ by about 0.1 V.

The output mirrors were first 80 / 2 with the core PMOS at 40 / 2, for the best output resistance.
That put about 13 pF of gate on ``pb``, and the core, charging it with its own current, took 462 ns
to start after ``pd_n`` rose (bias bench, typ). At 40 / 1 the gate area is a quarter, the start is
140 ns, and the output still moves by under 7 % from 0.4 to 0.9 V on the pin at every corner.

Not run
-------

Mismatch between the outputs, supply noise rejection and an extracted view were not run.
