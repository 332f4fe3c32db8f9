VCO core and output buffer (vco_core, cml_buf)
===============================================

VCO core
--------

vco_core is an NMOS cross-coupled LC oscillator. The pair M1 and M2 drives the tank nodes
``tankp`` and ``tankn``, and the tail M3 mirrors 64 times the current of the diode M4 on
``ib_vco``. The tank coil is not in the leaf. It is coil_vco (spice/coil_vco.spice), a pi model of
1 nH differential inductance, whose centre tap is tied to the supply, so both tank nodes sit at
``vdd`` and swing about it. The ILFD coil is four times this one (4 nH), so that the ILFD tank at
half the frequency carries the same capacitance as this tank.

The tank capacitance per side at 6.4 GHz is 1.24 pF. It is made of the fixed cap_cmim C4 between
the tank nodes (0.37 pF differential), a binary switched bank, the varactors M8 and M9, the pair
and the loads on the tank: the inputs of cml_buf, the injection capacitor of ilfd_core on
``tankp`` and its dummy on ``tankn``, the coil's oxide capacitance and the wire loads.

Each bit of the bank is a pair of cap_cmim, one from each tank node to a bottom plate, with an
NMOS switch between the two bottom plates. A switch that is on puts the two capacitors in series
across the tank through half its on-resistance per side. The switch gates are driven by an inverter
inside the cell from the band bit, so a 1 bit opens the switch and removes capacitance, and band 15
is the highest frequency. The bottom plates are tied to the band bit itself through rppd resistors
of about 5 kOhm. When a bit is 1, the bottom plates of the open switch sit at ``vdd``, which reverse
biases its drain junctions and keeps the residual capacitance low. When a bit is 0, they sit at
``vss`` with the switch. No static current flows in either state.

The varactors are sg13_lv_pmos devices with source, drain and n-well on ``vctrl`` and the gate on
a tank node. Over the control range the gate lies 0.3 to 0.9 V above the well, where the device
moves from depletion toward accumulation, so the capacitance falls as ``vctrl`` rises and the gain
is positive. The tail is sized so that the lowest point of the swing stays out of inversion at
``vctrl`` = 0.9 V (see the results).

``pd_n`` low turns on M5, which pulls the mirror gate to ``vss`` and stops the tail. bias_gen's
output then flows into M5.

.. list-table:: Ports of vco_core
   :header-rows: 1

   * - port
     - direction
     - use
   * - vdd, vss
     - supply
     - 1.2 V. The tail current enters through the coil's centre tap, not through ``vdd``
   * - tankp, tankn
     - inout
     - tank nodes, DC at ``vdd``. coil_vco, cml_buf and the ILFD injection connect here
   * - vctrl
     - input
     - control voltage, 0.3 to 0.9 V. Higher is a higher frequency
   * - band3 to band0
     - input
     - band code, band 15 is the highest frequency
   * - ib_vco
     - input
     - 50 uA from bias_gen into the diode M4
   * - pd_n
     - input
     - 1 runs the oscillator, 0 stops the tail

.. list-table:: Sizes of vco_core
   :header-rows: 1

   * - device
     - W / L (um)
     - reason
   * - M1, M2
     - 48 / 0.13 (16 fingers)
     - start-up at slow, band 0, with margin (see the results)
   * - M3
     - 128 / 0.5 (64 fingers)
     - 64 times M4, 3.3 mA at typ. Larger swings drive the varactors into inversion at slow
   * - M4
     - 2 / 0.5
     - bias diode, the finger of M3
   * - M8, M9
     - 34 / 0.5 (17 fingers)
     - the weaker upper half of the control range must reach half a band step plus one count
   * - C3P, C3N to C0P, C0N
     - cap_cmim, 11.45, 8.10, 5.73 and 4.05 um square
     - 8, 4, 2 and 1 units of 24.6 fF a side, one unit a band step
   * - M130, M120, M110, M100
     - 56, 28, 14 and 7 / 0.13 (3.5 um fingers)
     - scaled with the bit, a bank Q near 20 at 6.4 GHz when on
   * - R3P to R0N
     - rppd, 0.5 / 10
     - about 5 kOhm, loads the tank far less than the bank's own loss
   * - C4
     - cap_cmim, 15.64 um square (0.37 pF)
     - places band 8 near 6.4 GHz at typ
   * - M5, M6, M7, band inverters
     - 0.5 to 1 / 0.13
     - logic and the power-down clamp

Wire loads are 20 fF on each tank node (9 pins and 100 um), 5 fF on the tail node and on
``ib_vco``, and 6 fF on ``vctrl``.

Output buffer
-------------

cml_buf is a differential pair (M1, M2) with rppd loads R1 and R2 of 120 Ohm and a tail M3 that
mirrors 100 times the current of the diode M4 on ``ib_buf`` (4.7 mA at typ). Its inputs take the
tank nodes directly, at a DC level of ``vdd``, so the conducting device runs close to triode at the
top of the swing. This is acceptable because the tail still sets the current and the pair is
switched hard by a tank swing of 0.6 V differential or more. ``outp`` is in phase with ``inp``.
The loads were chosen for the mixer port of 150 fF a side: the pole of 120 Ohm and about 175 fF
lies near 7.6 GHz, above the band, and the output common mode of about 0.9 V follows from the
current. ``pd_n`` low clamps the mirror as in vco_core.

The input capacitance is 34 fF on each input, with a parallel loss of about 5 kOhm, taken from the
fundamental of the input current at 6.4 GHz with a 0.35 V peak input at typ (scratch deck). It is
part of the tank capacitance above.

.. list-table:: Ports of cml_buf
   :header-rows: 1

   * - port
     - direction
     - use
   * - vdd, vss
     - supply
     - 1.2 V
   * - inp, inn
     - input
     - the VCO tank nodes
   * - outp, outn
     - output
     - LO to the mixer, 150 fF a side
   * - ib_buf
     - input
     - 50 uA from bias_gen into the diode M4
   * - pd_n
     - input
     - 1 runs the buffer, 0 stops the tail

.. list-table:: Sizes of cml_buf
   :header-rows: 1

   * - device
     - W / L (um)
     - reason
   * - M1, M2
     - 20 / 0.13 (8 fingers)
     - switch fully on the lowest tank swing, for a small input capacitance
   * - M3
     - 200 / 0.5 (100 fingers)
     - 100 times M4, within the 8 mA budget
   * - M4
     - 2 / 0.5
     - bias diode, the finger of M3
   * - R1, R2
     - rppd, 10 / 4.35 (120 Ohm)
     - 0.8 V peak-to-peak differential at slow with margin, 10 um wide for the current

Wire loads are 6 fF on each output (3 pins and 30 um) and 4 fF on the tail node.

Testbench
---------

The ``vco`` command bench (bench/vco.tcl) runs vco_core with coil_vco, cml_buf loaded by a
cap_cmim of 150 fF on each output, and ilfd_core on the tank (``inj`` on ``tankp``, ``injb`` on
``tankn``) with coil_ilfd, offset code 16 and the same band code. bias_gen feeds every ``ib`` pin.
``vctrl`` is driven through a 1 kOhm rppd, the loop filter's R3, and each band and offset bit
through a rppd of about 1.2 kOhm. The ILFD outputs are loaded by 6 fF of cap_cmim each, about the clock
input of the divider that follows, and the unused bias_gen outputs by NMOS diodes. Each band is
one deck, and each control voltage (0.3, 0.6 and 0.9 V) is one transient of 6 ns with a maximum
step of 2.7 ps. A current pulse of 8 mA for 50 ps between the
tank nodes starts the oscillation, because ngspice has no noise. The frequency is taken from the
rising zero crossings of ``tankp`` - ``tankn`` after 2 ns, over at least 20 periods, and the
bench stops with an error when there are fewer or when a time step after 2 ns exceeds a fiftieth
of the measured period. Decks run one at a time, or as many at once as HOKAN_JOBS when that is set
above 1.

.. list-table:: Figures of the vco bench
   :header-rows: 1

   * - figure
     - meaning
   * - fmin_ghz, fmax_ghz
     - band 0 at 0.3 V, band 15 at 0.9 V
   * - overlap_pct
     - least over adjacent bands of f(b, 0.9) - f(b+1, 0.3), as a share of their step at 0.6 V;
       a pair whose upper code is not above the lower one at 0.6 V counts as -100 %
   * - reach_margin_mhz
     - least over bands of the smaller reach from 0.6 V toward 0.3 and 0.9 V, less half the larger
       adjacent step and one count of a 256-cycle window (12.5 MHz)
   * - kvco_mhz_v
     - band 8, (f(0.9) - f(0.3)) / 0.6 V
   * - cal_fmin_ghz, cal_fmax_ghz
     - f(0, 0.6) less, and f(15, 0.6) plus, half the end band's own step less one count: the
       channels that the band search can reach
   * - current
     - mA into the core (centre tap and ``vdd``) at band 8, 0.6 V
   * - amplitude_v
     - least single-ended peak tank amplitude over the 48 runs
   * - buffer_current, buffer_swing_vpp
     - buffer supply current at band 8, 0.6 V, and the least peak-to-peak differential output at
       the fundamental over the 48 runs

The table of the 48 frequencies is left in the run folder as vco_table.txt.

Results
-------

All figures are schematic. They come from the vco bench run by hand with ``signoff sim`` on
vco_core, cml_buf, ilfd_core and bias_gen as they stood at the end of this work, at the corner
named, with two decks at a time (HOKAN_JOBS=2). The two right-hand columns are the crossings, the
slow corner at -40 C and the fast corner at 1.14 V and 125 C.

.. list-table::
   :header-rows: 1

   * - figure
     - typ
     - slow
     - fast
     - ss, 1.14 V, -40 C
     - ff, 1.14 V, 125 C
   * - fmin_ghz
     - 5.864
     - 5.655
     - 6.072
     - 5.682
     - 6.035
   * - fmax_ghz
     - 6.867
     - 6.634
     - 7.085
     - 6.665
     - 6.922
   * - overlap_pct
     - 204
     - 152
     - 284
     - 86
     - 163
   * - reach_margin_mhz
     - 9.7
     - 5.0
     - 21.3
     - -21.0
     - 1.1
   * - kvco_mhz_v
     - 299
     - 254
     - 352
     - 208
     - 231
   * - cal_fmin_ghz
     - 5.961
     - 5.732
     - 6.188
     - 5.752
     - 6.114
   * - cal_fmax_ghz
     - 6.815
     - 6.590
     - 7.019
     - 6.652
     - 6.894
   * - current (mA)
     - 3.29
     - 3.80
     - 3.18
     - 1.94
     - 5.31
   * - amplitude_v
     - 0.324
     - 0.300
     - 0.372
     - 0.152
     - 0.550
   * - largest tank amplitude (V)
     - 0.431
     - 0.437
     - 0.459
     - 0.228
     - 0.649
   * - lowest tank voltage at 0.9 V (V)
     - 0.770
     - 0.707
     - 0.799
     - 0.911
     - 0.487
   * - buffer_current (mA)
     - 4.75
     - 4.92
     - 4.67
     - 2.82
     - 6.67
   * - buffer_swing_vpp
     - 0.991
     - 0.902
     - 1.008
     - 0.465
     - 1.327
   * - cpu_seconds
     - 373
     - 347
     - 302
     - 369
     - 408

The largest amplitude and the lowest tank voltage were read from the same runs' data files with
a scratch script. bias_gen delivers 49, 60 and 45 uA at typ, slow and fast, and 31 and 84 uA at the
crossings, and the core and buffer currents follow it.

At the three corners every locked row of the bank is met: fmin_ghz at most 6.24, fmax_ghz at least
6.56, overlap_pct at least 45 and reach_margin_mhz at least 0. The calibration range covers 6.24 to
6.56 GHz with 50 MHz to spare at fast (cal_fmin_ghz 6.188) and 30 MHz at slow (cal_fmax_ghz
6.590). The smallest reach margin is at slow (5.0 MHz at band 3), where the upper half of the
control range moves band 3 by 44 MHz against a step of 54 MHz. Band steps at 0.6 V run from
44 MHz at band 0 to 64 MHz at band 15 at typ. The core draws 3.29 mA at typ, within its 5 mA.

The varactors stay out of inversion at the three corners. With the gate at the lowest tank
voltage and the well at 0.9 V, the gate is 0.13 V (typ), 0.19 V (slow) and 0.10 V (fast) below the
well. The scratch C-V decks of sg13_lv_pmos show the capacitance 5 % above its minimum at 0.18 V
below the well at ss and 125 C, and at 0.22 V at tt, so slow sits at the edge.

The least single-ended tank amplitude, which the ILFD injection sees, is 0.32 V at typ and 0.30 V
at slow, and the largest is 0.46 V. The buffer gives at least 0.90 V peak-to-peak differential at
the fundamental into 150 fF per side at every corner, for 4.7 to 4.9 mA.

Start-up was checked in a scratch deck at slow, band 0 and 0.3 V (the most tank loss), with the
real vco_core and cml_buf, an injection stand-in and an ideal bias source. The oscillation grows
with 33 uA on ``ib_vco`` (a tail of 2.1 mA) and decays slowly with 30 uA, against 60 uA (3.8 mA)
from bias_gen at slow, so the start-up margin is about 1.9 in current.

At the crossings the oscillator starts and the frequency rows hold, but two figures miss. At ss,
1.14 V and -40 C the reach margin is -21 MHz (band 7 reaches 25 MHz up from 0.6 V) and the buffer
swing is 0.47 V. At ff, 1.14 V and 125 C the rows are met, but the tank falls to 0.49 V, which puts
the varactor gates 0.41 V below their well at 0.9 V, in inversion. These two cases are not mended
(see the design notes).

Design notes
------------

The coil was first 600 pH. A 16-band bank with the planned step then needs about 1.5 pF of
fixed capacitance a side, and the parallel tank resistance (Q times the coil reactance) is so low
that a 0.4 V swing takes about 6 mA of tail. At 1 nH the same swing takes 3.3 mA and the fixed
capacitor C4 is 0.37 pF. The ILFD coil is four times larger (4 nH).

The varactor does not tune symmetrically about 0.6 V. In the scratch C-V decks the capacitance of
an sg13_lv_pmos with tied source, drain and well rises from 17.6 fF to 61 fF (10 / 0.5 um, tt) as
its gate goes from 0.1 V below the well to 1.4 V above it, with the middle of the step at about
0.87 V. The gate sits at the supply, so the middle falls at 0.33 V of ``vctrl``, and 0.6 to 0.9 V
carries only a third of the tuning (at typ, band 8 moves 122 MHz from 0.3 to 0.6 V and 58 MHz
from 0.6 to 0.9 V). The reach row depends on the weaker half alone, so the varactor was sized for
it, and the gain is 299 MHz/V at typ and band 8, about twice the planned 150 MHz/V. The local
gain at 0.3 V is about twice that at 0.9 V. A varactor of 24 um reached 33 MHz up from 0.6 V at
band 0, against about 35 MHz needed for a 45 MHz step (scratch deck, typ, injection stand-in). A
larger swing rounds the curve, but inversion at 0.9 V limits it. A tail switched by ``band3`` to
level the swing across the bands was tried in a scratch deck and dropped, because the change of
swing at band 8 widened the band 7 to 8 step from 53 to 70 MHz, which costs 8 MHz of reach at
both bands.

The first bank was placed at 5.95 to 6.82 GHz at typ. In scratch decks (injection stand-in, ideal
50 uA bias) its calibration range began at 6.264 GHz at fast and ended at 6.549 GHz at slow. The
corners move the whole tank by about 3.5 %, because cap_cmim, which carries most of the
capacitance, moves by 10 %. The unit was raised to 24.6 fF and C4 set so that band 0 and band 15
at 0.6 V lie at 5.97 and 6.80 GHz at typ.

With a tail of 85 times ``ib_vco`` (5 mA at slow from 60 uA), the tank at band 15 and 0.9 V fell
to 0.60 V at slow, which put the varactor gates 0.30 V below their well, in inversion. The reach of band 15 above 0.6 V fell from
56.8 to 53.2 MHz and fmax_ghz from 6.589 to 6.573 GHz (scratch decks, slow, 50 and 60 uA). The
tail was reduced to 64 times ``ib_vco``.

With a pair of 30 um the oscillation at slow, band 0 and 0.3 V died within 12 ns at 30 uA of
bias (scratch deck, ideal bias), and it was weak at 40 uA. The pair was widened to 48 um, which
grows at 33 uA. A pair of 64 um still decayed at 25 uA and adds tank capacitance, so it was not
kept.

The bench with ilfd_core on the tank first ran 8 ns transients with a 1 mA kick, 4 ns of settling
and a 2.5 ps step, which took 614 s at typ, over the 8 minutes allowed. The kick was raised to
8 mA, which starts the tank near its final swing, so the frequency settles within 1 MHz by 2 ns.
With 2 ns of settling, 6 ns transients and a 2.7 ps step the bench takes 302 to 373 s, and the
figures at typ moved by under 1 MHz.

The crossing at ss, 1.14 V and -40 C misses the reach row for two reasons. The C-V step moves to a
higher gate voltage in the cold, and 1.14 V lowers the gate, so the upper half of the control range
tunes even less. bias_gen's current, which rises with temperature, falls to 31 uA and the swing to
0.15 V, which leaves the curve unrounded. In scratch decks at that crossing (injection stand-in,
ideal bias) the reach margin of band 0 was -14.8, -13.5, -10.4 and -6.9 MHz at 31, 45, 65 and
85 uA, so a larger bias alone does not mend it. The buffer, with 2.8 mA and 0.3 V of differential input, gives 0.47 V. At ff,
1.14 V and 125 C the bias of 84 uA gives a 0.55 to 0.65 V swing, which drives the varactors into
inversion at 0.9 V. Both cases come from a swing set by a bias that moves by a factor of 2.7 over
the crossings, and from a varactor whose step lies outside the middle of the control range.

A bank whose band order is broken (the planted fault vco_band_msb_polarity, which wires the band-3
switch to the uninverted bit) first stopped the bench with an error, because the overlap took each
pair's step as its denominator. A check that cannot run is a fail, but the fault check needs a
failing figure, so the first fault run read "no item went from pass to fail" (CI run of commit
"Pump runs unchanged in preset, C1 at 120 pF"). A pair whose upper code is not above the lower one
at 0.6 V now counts as an overlap of -100 %, a gap of a whole step to the band search; the fault
then reads -100 % at every corner, and the clean bank's figures are unchanged.

