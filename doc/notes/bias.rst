Bias generator (bias_gen)
=========================

Design
------

bias_gen adds two currents of opposite temperature slope and mirrors the sum to every block. It also
makes ``vref``, the 0.6 V level to which preset ties ``vcp`` and the C1 node (see Preset level
below). The first current comes from a beta multiplier in weak inversion and rises with temperature.
The second is the gate-source voltage of an NMOS across an rppd resistor and falls with temperature.
At typ the outputs carry 50 uA each, and from -40 to 125 C they stay within 1.9 % of their own 27 C
value at every corner and crossing that was run.

The beta multiplier is the core. MN1 is a diode-connected NMOS, and MN2, eight times wider,
carries the same current with R1 in its source. The PMOS mirror MP1 and MP2 forces the two
currents equal, so about 93 mV drops across R1 at typ and sets 5.7 uA a branch. Both NMOS devices
run in weak inversion, where the voltage across R1 is close to proportional to absolute temperature
and the current rises almost linearly with it.

MN3 copies MN1 into the summing node ``po``. Its drain sits 0.4 V above that of MN1, so it
carries 21 % more (6.9 uA at typ), and the weighting below includes that. MP3 feeds half of the
core current into MC1. The follower MC2 sets the gate of MC1 so that MC1 sinks that current, which
places the gate-source voltage of MC1 (0.27 V at typ) across R2 and draws 18 uA from ``po``. That voltage falls by 0.33 mV/K, because MC1 also runs in
weak inversion. MP4 is the diode that takes both currents (25 uA at typ), and the five output
mirrors MO1 to MO5, twice the width of MP4, source 50 uA each out of the ``ib_*`` pins into the
diode-connected NMOS of each block.

The weighting is set by R1 and R2. The copy of the core current rises by 73 % from -40 to 125 C
and the gate-source term falls by 21 %, so at a share of 28 % and 72 % of the sum (typ, 27 C) the
two slopes cancel. The core current is not exactly linear in temperature, and the sum bows by about
1 % at typ, with its lowest point near 64 C. Both terms scale with the sheet resistance of rppd, so the resistor corners
move the level (42 to 59 uA over the corners and crossings) much more than the flatness.

A start-up circuit senses the core. When ``nb`` is low, MS2 is off, the weak MS1 lifts ``su``, and
MS3 passes current from ``pb`` into ``nb``. Once the core runs, MS2 holds ``su`` below 20 mV and MS3
is off. The gate-source branch has no zero state of its own. It follows the core through MP3.

In power-down (``pd_n`` low) MD1 pulls ``po`` to the supply, which turns every output off. MD2
empties ``nb``, which stops the core and MN3, and MD3 pulls the gate of MC2 low, so that no current
flows through R2. MS1 is off and MS4 holds ``su`` low, so the start-up circuit cannot fight the
power-down. ``pb`` is left to the leakage of the core, which is why the supply current in
power-down rises with temperature (see the results).

Preset level
------------

``vref`` is the summed current times an rppd resistor, buffered by a pair of complementary source
followers that are biased from replicas. MV1, a copy of MP4, feeds 25 uA into the replica stack.
The NMOS diode MRN carries it into node ``vr0``, where R3 (26.8 kOhm) takes most of it to ground
and the PMOS diode MRP passes the rest (1.9 uA at typ) to MRS, a copy of the core current. So
``vr0`` is (25 uA less the core copy) times R3, and its gate nodes ``gn`` and ``gp`` sit one NMOS
gate-source voltage above it and one PMOS gate-source voltage below it. The followers MFN and MFP
repeat those two voltages at the same current density, so their common source ``vref`` lies
within a few millivolts of ``vr0``, and the same current (44 uA at typ) flows through both from
vdd to ground. MRP and MFP have their wells on their sources, which removes the body effect from
the PMOS pair and lets ``gp`` sit 0.17 to 0.35 V above ground.

Preset connects ``vref`` to C1 (120 pF at typ, 132 pF at slow) and to ``vcp``. A node far below
0.6 V opens MFN, whose gate stays near 0.9 V, and a node far above opens MFP, whose gate stays near
0.25 V, so either follower delivers many times its quiescent current of 44 uA (C1 charges from 0 V
at 2.7 mA on average over its first time constant at typ). CHP (1 pF) holds ``gp`` against the kick
that MFP's gate-source capacitance couples from a step on ``vref``, which would weaken the sink. It
must stay small, because R3 charges it when ``vr0`` moves, and because MFP conducts hard against MFN
while ``gp`` is still low at the start. ``gn`` needs no hold. CV1 and CV2 (15 pF) take the charge of
the preset pass gates at release, which would otherwise kick ``vref`` by 27 mV while the pass gate
on ``vcp`` is still closing (design failures below).

``vr0`` keeps the temperature slope of rppd (+1.9 % from 27 to 125 C at tt, scratch dc deck), and
the core copy, which rises with temperature, offsets part of it. Both terms are a current times an
rppd resistor, so the resistor corner largely cancels. What is left is the process spread of the
gate-source voltage in the summed current (MC1) and the supply sensitivity of the summed current
itself (3.7 % from 1.14 to 1.26 V at tt). Against 0.596 V at typ, ss moves ``vref`` by +31 mV and ff
by -37 mV, wcs and bcs resistors by -8 and +9 mV, and a supply of 1.14 and 1.26 V by -15 and +13 mV
(scratch dc decks at 27 C, one change at a time). Removing the process term would take a reference
on the kit's bipolar transistors, which was not tried.

In power-down MD4 pulls ``gn`` low, which turns MFN off. ``vref`` is then left to MFP, whose gate
is no longer held, and drifts down (from 0.60 to 0.50 V in 1 us with C1 on it, bias bench, typ).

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
   * - vref
     - output
     - 0.6 V preset level, able to charge C1 and ``vcp`` (the pass gates are in cp)

Sizes
-----

bias_gen has 30 MOSFETs, three rppd resistors and three cap_cmim cells. Every wide device is split
into fingers of 5 um (see the design notes), and each mirror uses one finger width throughout.

.. list-table::
   :header-rows: 1

   * - device
     - W / L (um)
     - reason
   * - MN1
     - 10 / 2 (2 fingers)
     - long for matching, weak inversion at 5.7 uA
   * - MN2
     - 80 / 2 (16 fingers)
     - eight times MN1, for 93 mV across R1
   * - R1
     - rppd, 1 / 65.3 (17 kOhm)
     - sets the core current
   * - MP1, MP2
     - 20 / 1 (4 fingers)
     - core mirror
   * - MN3
     - 10 / 2 (2 fingers)
     - as MN1, copies the core current into ``po``
   * - MP3
     - 10 / 1 (2 fingers)
     - half of MP2, 2.8 uA into MC1 at typ
   * - MC1
     - 5 / 2
     - gate-source voltage of 0.27 V at typ, weak inversion
   * - MC2
     - 10 / 0.5 (2 fingers)
     - follower that holds the gate of MC1, 18 uA at typ
   * - R2
     - rppd, 1 / 57.3 (15 kOhm)
     - sets the share of the gate-source term
   * - MP4
     - 20 / 1 (4 fingers)
     - takes the sum, 25 uA at typ
   * - MO1 to MO5
     - 40 / 1 (8 fingers each)
     - twice MP4, saturated down to 0.24 V across them (pin at 0.9 V on 1.14 V)
   * - MS1
     - 0.15 / 10
     - weak pull-up, under 1 uA
   * - MS2
     - 5 / 1
     - outweighs MS1 at the low ``nb`` of the weak-inversion core
   * - MS3
     - 1 / 0.5
     - start-up injection from ``pb`` to ``nb``
   * - MS4, MD1, MD2, MD3, MD4, MI1, MI2
     - 0.5 to 1 / 0.13
     - power-down switches and the ``pd_n`` inverter
   * - MV1
     - 20 / 1 (4 fingers)
     - as MP4, 25 uA into the replica stack
   * - MRN
     - 80 / 0.5 (16 fingers)
     - replica of MFN at 0.3 uA/um, a low gate-source voltage that leaves MV1 0.15 V at ss,
       1.14 V and -40 C
   * - R3
     - rppd, 1 / 103.2 (26.8 kOhm)
     - sets ``vr0`` to 0.6 V at typ
   * - MRP
     - 15 / 0.3 (3 fingers)
     - replica of MFP, well on its source
   * - MRS
     - 5 / 4
     - a quarter of MN1, 1.9 uA of core current whose rise offsets that of R3
   * - MFN
     - 100 / 0.5 (20 fingers)
     - follower, 1.25 times MRN, 44 uA at rest at typ
   * - MFP
     - 330 / 0.3 (66 fingers)
     - follower, 22 times MRP, wide and short for the sink from 0.9 V
   * - CHP
     - cap_cmim, 25.8 um square (1 pF)
     - holds ``gp`` against MFP's kick
   * - CV1, CV2
     - cap_cmim, 70.71 um square (7.5 pF each)
     - take the pass gates' charge at release

Wire loads are 15 fF on ``po`` (10 pins and 50 um), 9 fF on ``pb`` (7 pins and 20 um) and 10 fF
on ``nb`` (8 pins and 20 um). The output nets carry their wire loads at the level above.

Testbench
---------

The ``bias`` command bench loads each output with an sg13_lv_nmos diode of W = 2 um and L = 1 um
through a current probe, and ``vref`` with sixteen cap_cmim cells of 7.5 pF, C1 as preset ties it
there (the pass gate, in cp, is left out). The supply and ``pd_n`` ramp up together over 1 us,
``pd_n`` falls at 4 us and rises again at 6 us (1 kOhm source, 1 ns edges), and the run ends at
9 us. A second run holds all five outputs at 0.4, 0.65 and 0.9 V in turn, and drives 0, +10 and
-10 uA into ``vref`` in the same three holds of 1 us.

Three more runs, at -40, 27 and 125 C, measure the loaded outputs 3 us after a 1 us supply ramp with
``pd_n`` high, at the corner's own process, supply and passives. Each deck places its ``.temp`` card
after the corner's header and carries a thermometer (a B source equal to ``temper``). The bench
stops with an error when any sample of the thermometer is more than 0.01 C off, or when an output
still moves by more than 0.2 % between the last two 0.4 us windows.

.. list-table:: Figures of the bias bench
   :header-rows: 1

   * - figure
     - meaning
   * - ib_ua, ib_min_ua, ib_max_ua
     - mean, least and largest output current at the end of the first run
   * - start_ns
     - from the ``pd_n`` rise to the last time any output lies outside 5 % of its final value
   * - powerup_ns
     - the same after the supply ramp ends (0 when the outputs settled during the ramp)
   * - off_ua, off_supply_ua
     - largest output current and the supply current in power-down, 1.6 to 2 us after ``pd_n``
       fell
   * - supply_ma
     - supply current with the five loads running
   * - ib_pin_min_ua, ib_pin_max_ua
     - least and largest output current over the pins held at 0.4 to 0.9 V
   * - ib_cold_ua, ib_room_ua, ib_hot_ua
     - mean output current at -40, 27 and 125 C
   * - ib_tc_pct
     - largest deviation of any output at -40 or 125 C from the same output at 27 C, in percent
   * - vref_v
     - ``vref`` at the end of the first run, at the corner's own temperature
   * - vref_start_ns
     - from the ``pd_n`` rise to the last time ``vref`` lies outside 5 % of its final value
   * - vref_rout_ohm
     - the larger of the two output resistances from the +10 and -10 uA steps at 0.6 V
   * - vref_cold_v, vref_room_v, vref_hot_v
     - ``vref`` at -40, 27 and 125 C

The bench also stops with an error when an output after power-up differs from the same output after
the restart by more than 5 %. The row bias_flat holds ib_tc_pct to at most 3 % at every corner. In the
drift notes, band 15 at the fast corner drifted 114 MHz more with the old bias_gen than with an
ideal bias, while the old current moved by 70 % of its 27 C value, which is about 1.6 MHz a percent.
A limit of 3 % allows a span of 6 % between -40 and 125 C and keeps the bias share of the drift
within one count of 12.5 MHz.

Results
-------

All figures are schematic, from the bias bench run with ``signoff sim`` at commit 89a2c2a. The
crossings were run with ``--at``, and the passives at the opposite corner from the transistors with
a scratch configuration in build/ that has the corners ss with bcs passives at 1.14 V and ff with
wcs passives at 1.26 V. ib_min_ua and ib_max_ua equal ib_ua in these runs because the five outputs
are identical without mismatch, which was not run.

.. list-table:: Output current over temperature (uA)
   :header-rows: 1

   * - process, supply, passives
     - -40 C
     - 27 C
     - 125 C
     - ib_tc_pct
   * - tt, 1.2 V (typ)
     - 50.51
     - 49.98
     - 50.12
     - 1.04
   * - tt, 1.14 V
     - 49.60
     - 49.05
     - 49.13
     - 1.13
   * - tt, 1.26 V
     - 51.36
     - 50.87
     - 51.06
     - 0.96
   * - ss, 1.14 V, wcs (slow)
     - 47.90
     - 47.10
     - 46.63
     - 1.68
   * - ss, 1.26 V, wcs
     - 49.60
     - 48.87
     - 48.50
     - 1.50
   * - ff, 1.26 V, bcs (fast)
     - 53.81
     - 53.66
     - 54.63
     - 1.81
   * - ff, 1.14 V, bcs
     - 51.96
     - 51.74
     - 52.60
     - 1.66
   * - ss, 1.14 V, bcs
     - 59.67
     - 59.20
     - 59.48
     - 0.80
   * - ff, 1.26 V, wcs
     - 43.00
     - 42.43
     - 42.44
     - 1.33

The same circuit swept in 1 C steps (scratch DC decks with the same loads) gave the same currents
at the three temperatures to 0.01 uA, and no point between them lies further from 27 C than the
larger of the two ends. Before this design the outputs ran from 38 to 73 uA at typ and from 31 uA
(ss, 1.14 V, -40 C) to 84 uA (ff, 1.14 V, 125 C).

.. list-table:: Other figures
   :header-rows: 1

   * - corner
     - ib_pin_min_ua
     - ib_pin_max_ua
     - start_ns
     - off_ua
     - off_supply_ua
     - supply_ma
   * - typ
     - 48.48
     - 50.75
     - 56
     - 0.0001
     - 0.084
     - 0.289
   * - slow
     - 45.17
     - 47.63
     - 87
     - 0.0067
     - 0.98
     - 0.274
   * - fast
     - 52.02
     - 54.43
     - 41
     - 0.0007
     - 0.015
     - 0.309
   * - ss, 1.14 V, -40 C
     - 45.95
     - 48.97
     - 55
     - 0.0001
     - 0.004
     - 0.273
   * - ff, 1.14 V, 125 C
     - 50.60
     - 53.39
     - 82
     - 0.032
     - 4.7
     - 0.312
   * - ss, 1.14 V, bcs, 27 C
     - 57.32
     - 60.72
     - 63
     - 0.0006
     - 0.025
     - 0.342
   * - ff, 1.26 V, wcs, 27 C
     - 41.15
     - 42.81
     - 51
     - 0.0003
     - 0.28
     - 0.247

powerup_ns was 0 in every run, and each run took 8.5 to 13.2 CPU-seconds. The supply current of 0.289 mA at typ is within the budget of
0.45 mA. The outputs move by under 7 % from 0.4 to 0.9 V on the pin in every run.

The supply current in power-down is higher than before, 0.98 uA at slow and 4.7 uA at ff, 1.14 V
and 125 C (0.15 and 0.82 uA before). It is the leakage of the wide weak-inversion core, which
``pb`` mirrors into MP1 and MP3 once the core is off. A second pull-up on ``pb`` would halve it
(2.5 uA at ff, 1.14 V and 125 C, scratch deck) for one more MOSFET, and was left out because each
MOSFET of bias_gen costs about 4.5 CPU-seconds of every loop run.

A 60 mV step on the supply in 1 ns (scratch decks, ss at 1.14 V and -40 C, ff at 1.26 V at -40
and 125 C) moved the output by 1.6 to 1.8 % and the gate-source voltage by 0.3 to 0.6 %, and both
settled without ringing, so the loop of MC1 and MC2 is stable at those points.

Preset level results
--------------------

These figures are schematic, from the bias bench run with ``signoff sim`` at commit b760757, the
crossings with ``--at`` and ss_bcs and ff_wcs (27 C) with the scratch configuration above. The
output currents and ib_tc_pct of that run equal the tables above to the digits shown, so the
buffer does not load the summed current.

.. list-table:: vref (V) at the corner's temperature and over temperature, output resistance and start
   :header-rows: 1

   * - case
     - vref_v
     - -40 / 27 / 125 C
     - vref_rout_ohm
     - vref_start_ns
     - supply_ma
     - start_ns
   * - typ
     - 0.5958
     - 0.5967 / 0.5958 / 0.5999
     - 407
     - 157
     - 0.357
     - 61
   * - slow
     - 0.6065
     - 0.5961 / 0.6010 / 0.6065
     - 508
     - 237
     - 0.342
     - 95
   * - fast
     - 0.5815
     - 0.5815 / 0.5809 / 0.5899
     - 323
     - 115
     - 0.380
     - 43
   * - ss, 1.14 V, -40 C
     - 0.5961
     - as slow
     - 422
     - 141
     - 0.327
     - 57
   * - ff, 1.14 V, 125 C
     - 0.5648
     - 0.5563 / 0.5563 / 0.5648
     - 410
     - 210
     - 0.397
     - 88
   * - ss, 1.14 V, bcs, 27 C
     - 0.6079
     - 0.5978 / 0.6079 / 0.6249
     - 393
     - 139
     - 0.414
     - 67
   * - ff, 1.26 V, wcs, 27 C
     - 0.5614
     - 0.5677 / 0.5614 / 0.5591
     - 425
     - 173
     - 0.309
     - 57

``vref`` lies within 0.565 to 0.607 V at the configuration's corners and the two crossings, and
within 0.556 to 0.625 V over every case and temperature that was run. The buffer was designed to
0.55 to 0.65 V and to at most 1 kOhm of output resistance. The spread is the process and supply
spread described under Preset level. At a local Kvco of 735 MHz/V, 40 mV off 0.6 V moves the
frequency that the band search reads by 29 MHz, against a reach margin of at least 85 MHz
(vco bench, row band_reach). The buffer draws 68 uA at typ (24 uA in the replica stack and 44 uA
in the followers, scratch dc deck), and bias_gen's supply current rose from 0.289 to 0.357 mA at
typ, within its budget of 0.45 mA. In power-down the supply current moved by under 4 % (0.087 uA
at typ, 0.98 uA at slow and 4.7 uA at ff, 1.14 V and 125 C).

With mismatch (bias bench, typ, ten seeds, ``signoff sim --samples 10`` at commit 309362b) vref_v
ranges from 0.5845 to 0.6102 V with a sigma of 7.7 mV, and vref_rout_ohm from 397 to 427. The
preset bench at slow with ten seeds gave vref_v of 0.5967 to 0.6184 V (sigma 6.4 mV). So three
sigma of mismatch add about 20 mV to the spread above, and the worst case (ff, 1.14 V, 125 C, at
0.565 V) would reach about 0.545 V.

vref_start_ns runs with the 135 pF of C1 and CV1 and CV2 on ``vref``. It is 115 to 237 ns, two to
three times start_ns, so a preset that starts with ``pd_n`` must allow for it on top of the
preset time constant (pump notes). The bench took 14.2 to 15.7 CPU-seconds a run against 8.5 to
13.2 before.

Every deck that holds bias_gen carries the seven MOSFETs of the buffer. The drift bench's 125 C deck
at typ, rerun from its signoff folder once with main's cells and once with these, one after the
other, took 37,513 and 37,530 Newton iterations at the same 12,407 time points, and 59.8 and 64.9
CPU-seconds (8.5 % more). The whole vco bench at typ took 147.9 CPU-seconds on main's copy and 163.6
with the first cut of the buffer (commit 7d25065, runs under different loads), with the same figures
to the fourth digit, and the drift bench at typ 97.1 and 116.1 (commit 85714dc) with the same
drift_reach_mhz (65.14 and 65.13).

Effect on the VCO
-----------------

The vco bench at ss, 1.14 V and -40 C (``--corner slow --at temp=-40``) and the drift bench at typ
were run on the VCO, buffer and ILFD of commit 21c20d2, once with the old bias_gen (a clone of main
at f2d0e3a, whose blocks and benches equal 21c20d2) and once with this one (commit 89a2c2a). All
figures are schematic.

.. list-table::
   :header-rows: 1

   * - figure
     - old bias_gen
     - this bias_gen
   * - buffer_swing_vpp, ss, 1.14 V, -40 C
     - 0.465
     - 0.870
   * - reach_margin_mhz, ss, 1.14 V, -40 C
     - -20.97
     - -16.79
   * - current (VCO core, mA), ss, 1.14 V, -40 C
     - 1.94
     - 2.97
   * - buffer_current (mA), ss, 1.14 V, -40 C
     - 2.82
     - 4.26
   * - cpu_seconds of the vco bench
     - 342
     - 466
   * - drift_mhz, typ
     - 133.1
     - 53.7
   * - drift_warm_mhz, typ
     - -103.0
     - -14.4
   * - drift_cool_mhz, typ
     - -21.9
     - 32.7
   * - drift_reach_mhz, typ
     - -103.0
     - -14.4
   * - cpu_seconds of the drift bench
     - 256
     - 344

The LO swing at the cold crossing now meets lo_swing, and the drift at typ falls from 133 to
54 MHz. The reach rows still miss, by 17 MHz at the cold crossing and 14 MHz in the drift, and
mending them is left to the VCO. The benches take more CPU. Every deck carries six more MOSFETs,
and one deck (band 8 at ss, 1.14 V and -40 C, run alone from each bench's folder) took 32.8
CPU-seconds against 28.5.

Design notes
------------

The first scratch decks of the core used single fingers up to 40 um wide (PMOS) and 160 um (NMOS).
The models are not usable there. At L = 1 um, 0.6 V on the drain, 0.56 V of gate drive on the PMOS
and 0.4 V on the NMOS (tt, 27 C), the current per um of a single-finger sg13_lv_pmos is 1.8 to
2.0 uA from 2 to 15 um of width, but 0.27 uA at 40 um and 0.06 uA at 80 um, and that of the
sg13_lv_nmos keeps rising with width (4.4 uA at 2 um, 9.6 uA at 80 um). A weak-inversion core built
that way gave 11 uA at an output whose core branches carried 31 uA each. Every device in bias_gen is
therefore split into fingers of 5 um.

The output mirrors were first 80 / 2 with the core PMOS at 40 / 2, for the best output resistance.
That put about 13 pF of gate on ``pb``, and the core, charging it with its own current, took 462 ns
to start after ``pd_n`` rose (bias bench, typ). At 40 / 1 the gate area is a quarter and the start
was 140 ns. The outputs now hang on ``po``, so ``pb`` carries only the core mirror and MP3, and the
start is 41 to 87 ns.

The plain beta multiplier (MN1 5 / 2, MN2 four times wider, R1 5 kOhm, outputs on ``pb``) ran in
moderate inversion, where its current grows with temperature faster than linearly. It gave 38, 50
and 73 uA at -40, 27 and 125 C at typ. With the gate-source branch added to that core, the best
weighting still left the sum 1.8 % high at both ends at typ and 2.6 % at slow and fast (scratch DC
sweeps), because the core current bows upward and the gate-source term is nearly straight. The
core was moved into weak inversion (MN1 10 / 2, ratio 8), which straightens its current. MC1 was
then narrowed from 20 / 2 to 5 / 2 and given twice the current, which lowers the slope of its
gate-source voltage relative to its value, gives that term the larger share and shrinks the bow
that the core leaves. Together they brought the worst case from 2.6 % to 1.8 %.

A resistor across MN1 was tried first as the falling term, because it adds no MOSFET. It gave the
core a second operating point. With R2 at 40 to 160 um the scratch DC sweeps settled at 15 to 32 uA,
with ``nb`` at 0.2 to 0.3 V and MN1 nearly off, where MN2 carries the current that the resistor
sets. The sweeps settled there with the start-up circuit in place, so the resistor was dropped for
the separate branch of MC1, MC2 and R2, which has no operating point of its own.

With MN1 at 10 / 2 and the old MS2 (1 / 1), ``nb`` at ss, 1.26 V and -40 C sat at 0.37 V, too low
for MS2 to hold ``su`` against MS1. ``su`` rose to 0.76 V, MS3 passed current into the core, and
the output at -40 C came out 4 % high (scratch DC sweep). MS2 was widened to 5 / 1, which holds
``su`` below 20 mV from -40 to 125 C at tt, ss and ff with either passive corner, at 1.14 and
1.26 V (scratch DC sweeps).

In the first power-down, MD1 pulled ``pb`` up and a PMOS pulled ``po`` up, and the gate of MC2 was
left floating. MC1 discharged it only through its own falling current, so MC2 kept drawing a
current through R2 that decayed slowly, 0.31 uA at typ and 2.6 uA at fast 2 us after ``pd_n`` fell
(bias bench). MD1 now pulls ``po`` up and MD3 pulls the gate of MC2 low, which brought the fast
corner to 0.015 uA without another MOSFET.

Design failures of the preset level
-----------------------------------

- The first buffer had MFP at 110 / 0.5 um and 2 pF on each gate. From 0.9 V the preset bench
  read 95 ns at slow, within 5 % of the limit, because ``vref`` rose to 0.87 V with C1 and MFP
  sank it slowly while ``gp`` took part of the step through MFP's gate capacitance (preset bench,
  scratch run).
- MFP at 220 / 0.5 um with 5 pF on each gate gave 76 ns, but R3 then charged 12 pF whenever ``vr0``
  moved, a time constant of about 0.4 us. At slow ``vref`` still moved by 2.1 mV between the last
  two 0.4 us windows of the first pin hold, 2 to 3 us after power-up, and the bias bench stopped on
  that check (bias bench, slow, commit 7d25065). MFP went to 330 / 0.3 um with MRP scaled to keep
  the density, and the holds on ``gn`` and ``gp`` (CHN and CHP) down to 1 and 2 pF, which gave 62 ns
  and a vref_start_ns of 357 ns at slow.
- With those 1 and 2 pF, ``vref`` out of power-down took 176 ns at slow to cover 63.2 % of its
  step with C1 on it (preset bench, power-up run, commit cb9c313), because MFP conducted hard
  against MFN until R3 had charged ``gp``. CHN was taken out and CHP cut to 1 pF, which gave 120 ns
  there, while the time constant from 0.9 V at slow rose from 62 to 67 ns.
- Without CV1 and CV2 the release of the 80 um pass gate on the C1 node pulled ``vref`` down by
  27 mV while the small pass gate on ``vcp`` was still closing, and ``vcp`` ended 1.7 mV below
  ``vref``. The pump bench's release error at typ went from -7.16 ps (main) to -14.44 ps (pump
  bench, typ, seed 0, scratch runs). 15 pF on ``vref`` holds the dip to 2 mV, and the release
  error reads -6.22 ps.

Not run
-------

Mismatch between the outputs and between the two terms was not run beyond the ten seeds at typ
above, whose output currents were not studied. Mismatch of the preset level ran at typ and slow
only. Supply noise rejection and an extracted view were not run. A weak-inversion core is more
sensitive to threshold mismatch between MN1 and MN2 than the moderate-inversion core it replaces.
