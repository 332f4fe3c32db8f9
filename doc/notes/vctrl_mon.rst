Control-voltage monitor (vctrl_mon)
===================================

Design
------

vctrl_mon is a window comparator on the control voltage. ``vc_high`` is high while ``vctrl`` lies
above the high threshold and ``vc_low`` while it lies below the low threshold. The controller reads
both flags to tell a loop held at the pump's rail from a locked one. The cell holds 16 MOSFETs and
five rppd resistors and draws 3.4 to 5.0 uA. ``vctrl`` sees only the gates of M1 and M8.

An rppd string of 600 kohm (RA, RB and RC) divides the supply into two taps, ``nh`` at 0.84 of
``vdd`` and ``nl`` at 0.19 of ``vdd``. The thresholds therefore follow the supply, as the pump's
rails do, and the string takes 2 uA. Each tap is compared with ``vctrl`` by a five-transistor
amplifier whose tail is an rppd resistor, followed by a gain stage.

The high comparator runs at an input level of about 0.96 V on a 1.14 V supply, so it has an NMOS
pair (M1, M2) with a PMOS mirror (M3, M4). The mirror's output ``oh`` lies on the ``vctrl`` side and
stays at ``vdd`` while ``vctrl`` is below ``nh``. M5 is a PMOS common-source stage with the weak
NMOS M6 as its load, which gives ``vc_high`` directly. The low comparator runs at about 0.22 V and
has a PMOS pair (M8, M9) in its own well with an NMOS mirror (M10, M11). Its output ``ol`` is low
while ``vctrl`` is above ``nl``. M12 with the weak PMOS M13 as its load inverts ``ol`` onto ``x``,
and the inverter M14 and M15 gives ``vc_low``. In the normal state (``vctrl`` between the
thresholds) the gain stages draw no current. A set flag adds 2 to 4 uA (high) or up to 1 uA (low).

The cell has no hysteresis. The controller already needs a flag for four consecutive logic cycles
before it acts, and a clean positive feedback on the high side would cost devices that the loop
deck pays for in every run.

The power-down switch MPD returns the string, the high tail, the low mirror and M12 to ``vss``.
With ``pd_n`` low every static path is open, M7 pulls ``oh`` to ``vdd`` so that M6 holds
``vc_high`` low, and M12 cannot pull ``x`` down, so M13 holds ``x`` high and ``vc_low`` is low.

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
     - low powers the cell down and holds both flags low
   * - vctrl
     - input
     - control voltage, gate load only
   * - vc_high
     - output
     - high while ``vctrl`` is above the high threshold
   * - vc_low
     - output
     - high while ``vctrl`` is below the low threshold

Sizes
-----

.. list-table::
   :header-rows: 1

   * - device
     - W / L (um)
     - reason
   * - RA, RB, RC
     - 0.5 / 186.8, 759, 221.9
     - 96, 390 and 114 kohm, taps at 0.84 and 0.19 of ``vdd``
   * - MPD
     - 1 / 0.13
     - carries the whole cell current at 3 to 4 mV
   * - M1, M2
     - 0.5 / 2
     - a large gate-source voltage keeps M1 saturated at balance on 1.14 V
   * - RTH
     - 0.5 / 1090
     - 560 kohm tail, 0.9 uA
   * - M3, M4
     - 4 / 1
     - a small gate-source voltage leaves headroom for M1, and the area helps matching
   * - M5
     - 16 / 1
     - four times M4, so that ``vc_high`` switches within a few mV of balance
   * - M6
     - 0.15 / 10
     - weak pull-down, 2 to 4 uA while the flag is set
   * - M7
     - 0.3 / 0.13
     - holds ``oh`` high in power-down
   * - M8, M9
     - 4 / 1
     - own well, no body effect, 0.5 uA a side
   * - RTL
     - 0.5 / 970
     - 500 kohm tail, 1 uA
   * - M10, M11
     - 0.5 / 2
     - long mirror, ``gl`` stays well below the pair's source
   * - M12
     - 1 / 2
     - twice M11, on the switched return so that power-down leaves ``x`` high
   * - M13
     - 0.15 / 10
     - weak pull-up, below 1 uA while the flag is set
   * - M14, M15
     - 0.5, 0.3 / 0.13
     - output inverter

Wire loads of 1 fF a pin plus 0.1 fF per um of estimated route sit on every net (4 to 10 fF).

Testbench
---------

The ``vctrl_mon`` command bench runs two kinds of deck at the corner's process, supply, temperature
and passives.

The ramp deck drives the monitor alone from its own supply through a 0 V sense source. ``vctrl``
comes from a source through 1 kohm with 1 pF of varactor load, and ``pd_n`` through 1 kohm. Each
output is loaded as the controller's input, by a kit inverter (W = 0.74 and 1.12 um) and 20 fF of
wire. ``vctrl`` holds 0.6 V for 2 us, rises to ``vdd``, falls to 0 and returns to 0.6 V at 20 mV/us.
Then ``pd_n`` falls, and ``vctrl`` goes to ``vdd`` and then to 0 with the cell off. Each flag must rise
exactly once and fall exactly once on the ramp, with ``vctrl`` rising at the set of ``vc_high`` and
falling at the set of ``vc_low``. The crossings are taken at half the supply and read as the level of
``vctrl`` at that time.

The rail decks join bias_gen, the pump, the loop filter, the varactors' 21.6 um cmim and the monitor
with its loads. ``up`` and ``upb`` (then ``dn`` and ``dnb``) are held on through 1 kohm with the
other pair off, at code 1 and with preset low, and ``vctrl`` starts at 0.6 V. The rail is the mean
of ``vctrl`` over the last 0.5 us of 4 us, which must differ from the mean over the 0.5 us before
it by less than 2 mV. The pump takes ``vref`` from bias_gen. The figures below were made while a
0.6 V source stood in for it, and the typ rerun with bias_gen's own ``vref`` gave the same figures.

.. list-table:: Figures of the vctrl_mon bench
   :header-rows: 1

   * - figure
     - meaning
   * - threshold_high_v
     - ``vctrl`` at the rise of ``vc_high`` on the rising ramp
   * - threshold_low_v
     - ``vctrl`` at the rise of ``vc_low`` on the falling ramp
   * - release_high_v, release_low_v
     - ``vctrl`` at the fall of each flag
   * - hysteresis_mv
     - the smaller of the two differences between set and release
   * - current_ua
     - mean supply current at 0.6 V
   * - off_current_na, off_output_mv
     - supply current and the higher output level in power-down
   * - rail_high_v, rail_low_v
     - settled ``vctrl`` with ``up`` held on and with ``dn`` held on
   * - rail_flagged
     - 1 when, at the end of each rail run, its own flag is set and the other is clear
   * - margin_high_mv, margin_low_mv
     - rail_high_v less threshold_high_v, and threshold_low_v less rail_low_v
   * - window_margin_mv
     - the smaller of threshold_high_v less 0.9 V and 0.3 V less threshold_low_v

Results
-------

All figures are schematic, from the vctrl_mon bench run with ``signoff sim`` at commit dce1cd3. The
crossings are the slow corner at -40 C (ss, 1.14 V) and the fast corner at 1.14 V and 125 C, run
with ``--at temp=-40`` and with ``--at vdd=1.14 --at temp=125``. rail_flagged was 1 everywhere.

.. list-table::
   :header-rows: 1

   * - case
     - threshold high / low (V)
     - release high / low (V)
     - hysteresis (mV)
     - current (uA)
     - rails high / low (V)
     - margins high / low (mV)
     - window margin (mV)
     - CPU (s)
   * - typ
     - 1.0149 / 0.2306
     - 1.0000 / 0.2347
     - 4.14
     - 4.16
     - 1.1999 / 0.0004
     - 185.0 / 230.1
     - 69.4
     - 10.4
   * - slow
     - 0.9646 / 0.2212
     - 0.9474 / 0.2258
     - 4.60
     - 3.50
     - 1.1397 / 0.0015
     - 175.1 / 219.7
     - 64.6
     - 9.6
   * - fast
     - 1.0648 / 0.2416
     - 1.0517 / 0.2451
     - 3.47
     - 5.04
     - 1.2600 / 0.0001
     - 195.1 / 241.5
     - 58.4
     - 10.7
   * - ss, 1.14 V, -40 C
     - 0.9652 / 0.2180
     - 0.9497 / 0.2224
     - 4.41
     - 3.36
     - 1.1398 / 0.0007
     - 174.6 / 217.3
     - 65.2
     - 9.7
   * - ff, 1.14 V, 125 C
     - 0.9630 / 0.2255
     - 0.9489 / 0.2277
     - 2.20
     - 4.62
     - 1.1399 / 0.0005
     - 176.9 / 225.1
     - 63.0
     - 9.7

In power-down the cell drew 5 to 39 nA (the most at ff, 1.14 V, 125 C), and neither output rose
above 4.4 mV. A scratch operating point of the cell alone with ``pd_n`` low from the start
converged at every case with ``vctrl`` at 0 and 0.6 V, with the same output levels and 0.2 to 34 nA.

The pump's held rails sit at the supplies, because nothing draws DC from ``vctrl``, so the held
pump charges it until its own devices carry no current. The same decks at code 7 (scratch, typ)
ended at 1.19994 V and 0.0001 V.

The set and release levels differ by the comparators' delay on the 20 mV/us ramp, and not by any
hysteresis. A scratch DC sweep of the cell alone (0.5 mV steps, same schematic) put the high
threshold within 1.1 mV of ``nh`` and the low one 1.2 to 6.5 mV above ``nl`` at every case, for
example 1.0085 V and 0.2323 V at typ and 0.9571 V and 0.2265 V at ff, 1.14 V, 125 C. The ramp's
high threshold lies 5.6 to 7.6 mV above the DC one, so each edge of ``vc_high`` comes 0.3 to 0.4 us
after its crossing, and each edge of ``vc_low`` about 0.1 us after.

Design notes
------------

The first netlist swapped drain and source on every PMOS. The kit's PMOS symbol has its drain at
the bottom pin, and the labels had been placed as for the NMOS. Reading the netlist caught it before
any run, and the labels were moved.

The first sizing (M1 and M2 2 / 1 um, M3 and M4 1 / 2 um) put the high threshold 21 mV below its tap
at slow and at ff, 1.14 V, 125 C (0.914 V against 0.935 V in a scratch DC sweep). The mirror's gate
sat only 37 mV above the pair's source at balance, so M1 was in triode and the first stage gained
about 2 there. A narrow, long pair with a larger gate-source voltage and a wide mirror with a smaller
one left M1 saturated, and the offset fell to about 1 mV.

With taps at 0.82 and 0.20 of ``vdd`` the first bench run at slow gave a window margin of only
19 mV (0.919 V high threshold), and 35 mV remained after the resizing (scratch DC sweep at 1.14 V).
Moving the taps to 0.84 and 0.19 brought both window edges to 58 mV or more and left 175 mV or more
to each rail.

At 50 mV/us the ramp read the high threshold 12 mV above its DC level (typ), because the wider
mirror and M5 slowed the high comparator to about 0.25 us at that rate. The ramp now runs at
20 mV/us.

Not run
-------

Mismatch, noise, an extracted view and the cell inside pll_core and the loop deck were not run.
The rails were measured with the pump's outputs held, not with a detector, and at code 1 (code 7 in
one scratch run at typ).
