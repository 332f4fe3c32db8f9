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
the tank nodes (0.31 pF differential), a binary switched bank, the varactors, the pair and the
loads on the tank: the inputs of cml_buf, the injection capacitor of ilfd_core on ``tankp`` and its
dummy on ``tankn``, the coil's oxide capacitance and the wire loads.

Each bit of the bank is a pair of cap_cmim, one from each tank node to a bottom plate, with an
NMOS switch between the two bottom plates. A switch that is on puts the two capacitors in series
across the tank through half its on-resistance per side. The switch gates are driven by an inverter
inside the cell from the band bit, so a 1 bit opens the switch and removes capacitance, and band 15
is the highest frequency. The bottom plates are tied to the band bit itself through rppd resistors
of about 5 kOhm. When a bit is 1, the bottom plates of the open switch sit at ``vdd``, which reverse
biases its drain junctions and keeps the residual capacitance low. When a bit is 0, they sit at
``vss`` with the switch. No static current flows in either state.

The varactor on each tank node has two halves in parallel, both with the gate on the tank node and
source and drain on ``vctrl``. M8 and M9 are sg13_lv_pmos devices whose n-well is on ``vctrl`` as
well. Their gate lies 0.3 to 0.9 V above the well, where the device moves from depletion toward
accumulation, and their capacitance falls fastest near 0.35 V of ``vctrl``. M10 and M11 are
sg13_lv_nmos devices with the body on ``vss``, so they sit in the substrate and need no isolated
p-well. They leave inversion as ``vctrl`` rises, and their capacitance falls fastest near 0.875 V
at typ, 0.825 V at slow and 0.925 V at fast (small-signal C-V with the gate at the supply, scratch
deck). The body effect pulls the step 0.1 V below that of the same device with its body on
``vctrl``, and the channel of 1.5 um wins half of it back. Both halves lower the capacitance as
``vctrl`` rises, so the gain is positive, and the tank swing spreads each step over about 0.8 V.
With 34 um of PMOS to 5 um of NMOS the two steps add to a local gain that stays within 1.22, 1.27
and 1.23 to 1 from 0.3 to 0.9 V in every band at typ, slow and fast (see the varactor body in the
design notes). The design review's F1 and R3-3 ask for 1.3 to 1.

C5 decouples ``vctrl`` to ``vss`` inside the cell. The varactors pump a second-harmonic current
into ``vctrl``, and behind the 1 kOhm of R3 the node rippled by 0.18 V peak to peak in the first cut
(typ, band 8), which bends the tuning curve at both ends. With C5 the ripple is 0.11 V, and the
local gain ratio at typ, band 8 fell from 1.50 with no C5 to 1.43, 1.35 and 1.25 with 0.22,
0.5 and 1 pF (scratch decks of an earlier size, 40 and 20 um). C5 and the varactors make up about
1.2 to 2 pF on ``vctrl``, which puts the R3 pole near 100 MHz.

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
     - 64 times M4, 3.3 mA at typ. The slow corner's LO swing needs no less
   * - M4
     - 2 / 0.5
     - bias diode, the finger of M3
   * - M8, M9
     - 34 / 0.5 (17 fingers)
     - accumulation half, the gain from 0.25 to 0.6 V
   * - M10, M11
     - 5 / 1.5 (2 fingers), body on ``vss``
     - inversion half, the gain from 0.6 to 0.95 V. The length lifts the step with the body on
       ``vss``, and 5 um against 34 gives the flattest gain at slow
   * - C5
     - cap_cmim, 22 um square (0.73 pF)
     - holds down the second-harmonic ripple on ``vctrl``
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
     - cap_cmim, 14.30 um square (0.31 pF)
     - places band 8 near 6.4 GHz at 0.6 V and typ, with the added varactor capacitance
   * - M5, M6, M7, band inverters
     - 0.5 to 1 / 0.13
     - logic and the power-down clamp

vco_core holds 23 MOSFETs, two of them added for the flatter gain, and ilfd_core gets the same two
(M12 and M13 beside its M9 and M10, of the same size and with the same body). The NMOS half sits in
the substrate, so neither layout needs an isolated p-well.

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
through a rppd of about 1.2 kOhm. The ILFD outputs are loaded by 6 fF of cap_cmim each, about the
clock input of the divider that follows, and the unused bias_gen outputs by NMOS diodes.

All 16 bands run in one transient with a maximum step of 2.7 ps. Current pulses of 8 mA for 50 ps
across the VCO tank and 1 mA for 100 ps across the ILFD tank start both oscillators, because
ngspice has no noise. The bands follow in Gray order (0, 1, 3, 2, 6, 7, 5, 4, 12, 13, 15, 14, 10,
11, 9, 8), so that one bit changes at a time. After each change the control is held at its low end
for 0.6, 1.2, 2.5 or 4.0 ns by the bit that changed (5.5 ns before the first band). Then the
source takes ``vctrl`` from 0.13 to 1.06 V and back at 0.5 V/ns. The source leads the ramp by
0.9 V, since R3 and the capacitance on ``vctrl`` would otherwise lag it by as much.

Every period of the tank, between rising zero crossings of ``tankp`` - ``tankn``, gives a frequency
and the mean of ``vctrl`` over that period, so no settling of ``vctrl`` is waited for. The frequency
of a band at a control level is read on each leg from a parabola through the three periods nearest
that level (at least one on each side, none further than 0.3 V), and the rising and falling legs
are averaged. The ILFD follows the sweep with a lag, so the two legs read a level 1.1 MHz apart
in the median and 3.2 MHz at most (typ), and the average takes the lag out to first order. The table holds every band at 0.25 to 0.95 V in 0.05 V steps
and is left in the run folder as vco_table.txt. The bench stops with an error when a level has too
few periods or when a time step inside a measured period exceeds a fiftieth of it. Amplitude, swing,
common mode and depth are taken per period over every period with ``vctrl`` from 0.3 to 0.9 V.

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
   * - kvco_ratio_max
     - largest ratio of local gains inside one band, worst band. The local gain at x is
       (f(x + 0.05) - f(x - 0.05)) / 0.1 V, taken at 0.3 to 0.9 V in 0.05 V steps. A band whose local
       gain falls to zero or below counts as 1000
   * - kvco_min_mhz_v, kvco_max_mhz_v
     - least and largest local gain at 0.6 V over the bands
   * - cal_fmin_ghz, cal_fmax_ghz
     - f(0, 0.6) less, and f(15, 0.6) plus, half the end band's own step less one count: the
       channels that the band search can reach
   * - current
     - mA into the core (centre tap and ``vdd``) at band 8, periods within 50 mV of 0.6 V
   * - amplitude_v
     - least single-ended peak tank amplitude
   * - buffer_current, buffer_swing_vpp
     - buffer supply current at band 8 and 0.6 V, and the least peak-to-peak differential output
       at the fundamental
   * - buffer_cm_low_v, buffer_cm_high_v
     - least and largest common mode of ``lo_p`` and ``lo_n``
   * - varactor_depth_v
     - largest distance by which a tank node falls below ``vctrl``, the gate of M8 or M9 below its
       well

The capacitance of M8 and M9 rises 5 % above its minimum when the gate is 0.24 V below the well at
typ and at fast, 0.19 V at slow, 0.36 V at ss and -40 C and 0.10 V at ff and 125 C (small-signal
C-V at 6.4 GHz, scratch decks). varactor_depth_v beyond that means the troughs of the swing reach
inversion.

Results
-------

All figures are schematic. They come from the vco bench run with ``signoff sim`` on vco_core,
cml_buf, ilfd_core and bias_gen as they stand at the end of this work (bias_gen flat over
temperature), one run at each corner, on a machine shared with other simulations. The two
right-hand columns are the crossings, the slow corner at -40 C (``--at temp=-40``) and the fast
corner at 1.14 V and 125 C (``--at vdd=1.14 --at temp=125``).

.. list-table::
   :header-rows: 1

   * - figure
     - typ
     - slow
     - fast
     - ss, 1.14 V, -40 C
     - ff, 1.14 V, 125 C
   * - fmin_ghz
     - 5.849
     - 5.678
     - 6.001
     - 5.708
     - 6.030
   * - fmax_ghz
     - 7.009
     - 6.853
     - 7.131
     - 6.914
     - 7.128
   * - overlap_pct
     - 437
     - 375
     - 507
     - 388
     - 469
   * - reach_margin_mhz
     - 101.0
     - 85.3
     - 110.3
     - 96.1
     - 100.2
   * - kvco_mhz_v
     - 548
     - 514
     - 566
     - 544
     - 526
   * - kvco_ratio_max
     - 1.19
     - 1.22
     - 1.24
     - 1.43
     - 1.43
   * - kvco_min_mhz_v
     - 471
     - 401
     - 509
     - 484
     - 466
   * - kvco_max_mhz_v
     - 680
     - 637
     - 715
     - 672
     - 658
   * - cal_fmin_ghz
     - 5.975
     - 5.789
     - 6.137
     - 5.830
     - 6.155
   * - cal_fmax_ghz
     - 6.838
     - 6.686
     - 6.953
     - 6.751
     - 6.964
   * - current (mA)
     - 3.26
     - 2.94
     - 3.63
     - 2.95
     - 3.46
   * - amplitude_v
     - 0.330
     - 0.218
     - 0.428
     - 0.256
     - 0.384
   * - buffer_current (mA)
     - 4.70
     - 4.09
     - 5.28
     - 4.22
     - 4.95
   * - buffer_swing_vpp
     - 0.982
     - 0.653
     - 1.106
     - 0.871
     - 0.949
   * - buffer_cm_low_v
     - 0.916
     - 0.865
     - 0.973
     - 0.859
     - 0.865
   * - buffer_cm_high_v
     - 0.919
     - 0.870
     - 0.976
     - 0.867
     - 0.868
   * - varactor_depth_v
     - 0.199
     - 0.147
     - 0.192
     - 0.163
     - 0.252
   * - cpu_seconds
     - 114
     - 137
     - 125
     - 153
     - 151

doc/plots/tuning_curves.png shows the typ run (``make tuning-typ``), the tuning curves above and
the local gain below. At the three corners every row of the bank is met, and the local gain stays
within 1.24 to 1
inside every band. The gain at 0.6 V runs from 401 MHz/V (band 0, slow) to 715 MHz/V (band 15,
fast), about 1.8 times the first cut's 299 MHz/V at band 8. The smallest reach margin is 85 MHz
at slow, against 5 MHz before. The least LO swing is 0.65 V at slow, at band 0 and the low end of
the control range, where the tank is 0.22 V. bias_gen now gives 42 to 59 uA over the corners and
crossings, flat over temperature, where slow had 60 uA before. The troughs of
the swing stay out of inversion at the three corners (0.15 to 0.20 V against 0.19 to 0.24 V).

Both crossings keep the reach and the swing. At ss, 1.14 V and -40 C the reach margin is 96 MHz and
the LO swing 0.87 V, where they were -21 MHz and 0.47 V, and the rows band_reach_cold and
lo_swing_cold hold this case. At ff, 1.14 V and 125 C the tank troughs reach 0.25 V below
``vctrl`` at 0.9 V, against 0.41 V before, but the PMOS half there reaches inversion 0.10 V below
its well, so this case is not mended (see the design notes). Its local gain falls to 1.43 to 1 at
the top of the range, and its reach and swing rows are met.

With the passives at the opposite corner from the transistors (a scratch configuration: ss,
1.14 V and 125 C with the bcs resistors and capacitors, and ff, 1.26 V and -40 C with the wcs ones)
every row of the bank is still met. The calibration range keeps 18 MHz at the low end (cal_fmin_ghz
6.222, ss with bcs) and 36 MHz at the high end (cal_fmax_ghz 6.596, ff with wcs). The local gain
ratio is 1.30 and 1.20, and the LO swing 0.94 V in both. With ss and bcs the smaller capacitors
raise the swing, and the troughs reach 0.27 V below ``vctrl``, past the slow onset of 0.19 V.

.. list-table:: Passives at the opposite corner (scratch runs of the vco bench)
   :header-rows: 1

   * - figure
     - ss, bcs
     - ff, wcs
   * - fmin_ghz, fmax_ghz
     - 6.086, 7.251
     - 5.622, 6.754
   * - cal_fmin_ghz, cal_fmax_ghz
     - 6.222, 7.076
     - 5.738, 6.596
   * - overlap_pct, reach_margin_mhz
     - 467, 110.7
     - 399, 87.2
   * - kvco_ratio_max
     - 1.30
     - 1.20
   * - kvco_min_mhz_v, kvco_max_mhz_v
     - 528, 705
     - 373, 601
   * - buffer_swing_vpp, amplitude_v
     - 0.935, 0.369
     - 0.936, 0.297
   * - varactor_depth_v
     - 0.274
     - 0.062
   * - cpu_seconds
     - 139
     - 121

ILFD tracking
~~~~~~~~~~~~~

ilfd_core carries the same varactor change, M12 and M13 beside its M9 and M10, and its fixed C3
shrank from 11.83 to 9.99 um square by the same capacitance as C4, which keeps its trimmed code near
16. The ilfd bench as it stood before the ILFD's faster bench (``signoff sim``, schematic) read
track_margin_pct = 4.0 % at typ with the plateau from code 8 to 25 and the trim at 17, 4.5 % with
coil Q at 10 and at 12 (trim at 16), and 2.5 % at slow with Q at 10 (plateau 10 to 21, trim at 16,
lock range 2.75 %). The faster ilfd bench first stopped at slow at offset code 10, a slipping code
at the plateau's lower edge whose output does not clock the first TSPC stage. The bench now counts
such a code low, as the controller does (ILFD notes). With the NMOS half's body on ``vss`` the
ilfd bench reads track_margin_pct = 4.0, 2.0, 2.0 and 4.5 % at typ, slow with Q 10, slow with Q 12
and fast, with the trim at 16, 16, 16 and 17 (results in the ILFD notes).

Accuracy of the sweep
~~~~~~~~~~~~~~~~~~~~~

Separate runs of 12 ns at fixed control levels, read over their last 4 ns, settle within 0.05 MHz
and serve as the reference (typ, bands 0, 8 and 15, 0.25, 0.3, 0.6, 0.9 and 0.95 V, scratch decks
of the final circuit). The typ run of the table above reads within 0.27 MHz of them from 0.25 to
0.6 V and 0.39 to 0.88 MHz low at 0.9 and 0.95 V. The old bench's 6 ns runs, read from 2 to 6 ns,
sat 0.26, 0.34 and 0.75 MHz below the same kind of reference at 0.3, 0.6 and 0.9 V (band 8, typ,
first-cut circuit). In both, the error at 0.9 V comes from the ILFD, whose pull on the VCO needs
several nanoseconds to settle after any change.

Not run
~~~~~~~

The start-up margin of the pair (33 uA against 60 uA of bias at slow in the first cut) was not
checked again with the new varactor and bias. Every bench run starts the tank with a kick, which
says nothing about start-up from noise. Mismatch, the coil Q values other than each corner's and
the kit's RF models were not in any run of the tables.

Design notes
------------

The coil was first 600 pH. A 16-band bank with the planned step then needs about 1.5 pF of
fixed capacitance a side, and the parallel tank resistance (Q times the coil reactance) is so low
that a 0.4 V swing takes about 6 mA of tail. At 1 nH the same swing takes 3.3 mA and the fixed
capacitor C4 is 0.37 pF. The ILFD coil is four times larger (4 nH).

The first cut's varactor, M8 and M9 alone, did not tune symmetrically about 0.6 V. In the scratch C-V decks the capacitance of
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

In the first cut the crossing at ss, 1.14 V and -40 C missed the reach row for two reasons. The C-V step moves to a
higher gate voltage in the cold, and 1.14 V lowers the gate, so the upper half of the control range
tunes even less. bias_gen's current, which rises with temperature, falls to 31 uA and the swing to
0.15 V, which left the curve unrounded. In scratch decks at that crossing (injection stand-in,
ideal bias) the reach margin of band 0 was -14.8, -13.5, -10.4 and -6.9 MHz at 31, 45, 65 and
85 uA, so a larger bias alone did not mend it. The buffer, with 2.8 mA and 0.3 V of differential input, gave 0.47 V. At ff,
1.14 V and 125 C the bias of 84 uA gave a 0.55 to 0.65 V swing, which drove the varactors into
inversion at 0.9 V. Both cases came from a swing set by a bias that moves by a factor of 2.7 over
the crossings, and from a varactor whose step lies outside the middle of the control range.
The NMOS half, C5 and the flat bias mend the first case. The second is taken up below.

A bank whose band order is broken (the planted fault vco_band_msb_polarity, which wires the band-3
switch to the uninverted bit) first stopped the bench with an error, because the overlap took each
pair's step as its denominator. A check that cannot run is a fail, but the fault check needs a
failing figure, so the first fault run read "no item went from pass to fail" (CI run of commit
"Pump runs unchanged in preset, C1 at 120 pF"). A pair whose upper code is not above the lower one
at 0.6 V now counts as an overlap of -100 %, a gap of a whole step to the band search; the fault
then reads -100 % at every corner, and the clean bank's figures are unchanged.


The first cut's gain fell from about 460 MHz/V at 0.3 V to about 100 MHz/V at 0.9 V inside a band
(4.5 to 1 at typ, band 8, sweep of a scratch deck), because the PMOS step lies at the low end of
the range. No bias of M8 and M9 moves it up, since their gate cannot sit above ``vdd``. An NMOS in
inversion, gate on the tank and source and drain on ``vctrl``, steps near the top. At 0.5 um and
with its body on ``vss`` the pair flattened the gain to 1.16 to 1.35 at typ and fast but left 1.40
to 1.47 at slow, band 0, whatever the ratio of widths (scratch decks, 35 to 48 um of PMOS, 18 to 24
um of NMOS), because the slow corner's 1.14 V moves both steps down by 60 mV. With the body on
``vctrl`` the NMOS step rises by 0.1 V, and slow, band 0 came to 1.22, which made the first two-half
varactor. The body has since moved back to ``vss`` with a longer channel (see below). A thick-oxide
NMOS (step near 0.47 V) and
an NMOS of 0.13 um (step near 0.7 V, a capacitance ratio of 1.7) gave no flatter curve in a
model of their small-signal C-V.

The isolated p-well of M10 and M11 was first drawn as the kit's isolbox device from ``vctrl`` to
``vdd``. Its diode model converges to a breakdown solution when the p-well is fed through a
resistor: a scratch operating point at 0.6 V through 1 kOhm put the node at -3.7 V with 4.3 mA in
the model's edge diode, and every bench deck started with ``vctrl`` near -5.4 V. With the node held
by a source the model draws picoamperes. The isolbox was taken out of the schematic, and the
layout would still have had to draw it, with its junction of about 0.1 pF to ``vdd`` unsimulated.

The body of the NMOS half was then moved to ``vss``, which needs no isolated p-well, and the half
was resized on the vco bench at slow, the corner that had limited every earlier attempt. Each run
changed M10 and M11 and ilfd_core's M12 and M13 alike, and used a scratch configuration that
differs from signoff/hokan_lo.toml only in the folder of its netlists. The slow run of the vco
bench also runs the slow and cold crossing.

.. list-table:: kvco_ratio_max with the NMOS body on vss (vco bench, scratch runs, schematic)
   :header-rows: 1

   * - NMOS W / L (um)
     - body
     - slow
     - ss, 1.14 V, -40 C
   * - 20 / 0.5
     - ``vctrl``
     - 1.22
     - 1.43
   * - 14 / 0.5
     - ``vss``
     - 1.57
     - 2.73
   * - 20 / 0.5
     - ``vss``
     - 1.48
     - 2.44
   * - 26 / 0.5
     - ``vss``
     - 1.74
     - 2.46
   * - 8 / 1
     - ``vss``
     - 1.32
     - 1.95
   * - 8 / 1.5
     - ``vss``
     - 1.77
     - 1.65
   * - 5 / 1.5
     - ``vss``
     - 1.27
     - 1.72

At 0.5 um the gain with the body on ``vss`` is a hump that peaks near 0.7 V and falls toward both
ends. With 20 um, band 0 at slow reads 399 MHz/V at 0.3 V, 583 MHz/V at 0.7 V and 395 MHz/V at
0.9 V, so no ratio of widths flattens it: more NMOS raises the hump and less NMOS lowers the top
end. A longer channel steps higher and more steeply. In small-signal C-V at slow (gate at the
supply, scratch deck) the step lies at 0.775 V for 0.5 um, 0.825 V for 1 and 1.5 um, and 0.875 V
for 0.5 um with the body on ``vctrl``. With 5 by 1.5 um the gain at slow stays within 1.27 to 1
(band 0: 390 MHz/V at 0.3 V, 494 MHz/V at 0.75 V), and every row of the vco bench and the drift
bench holds at typ, slow and fast (results below).

Under the kit's RF models (``rfmode=1``) at 6.4 GHz the 5 by 1.5 um device loses about as much as
the 20 by 0.5 um device it replaces, because it needs a quarter of the width for the same tuning.
From 0.2 to 0.6 V of ``vctrl`` its parallel conductance seen from the gate is 1.17 to 1.72 mS
against 1.47 to 1.48 mS at slow, and 1.62 to 1.77 mS against 1.50 to 1.55 mS at typ, and from
0.7 V up it is lower (scratch small-signal deck, source and drain held by a source). The default
models, which every bench uses, give neither device its channel resistance.

The new half moves the whole tank up by about 1 %, since it adds less capacitance than the old one,
and C4 was not changed. cal_fmin_ghz at fast rose from 6.137 to 6.208 GHz, 32 MHz inside the
cal_reach_low row. The gain ratio of the slow and cold crossing, which no row holds, rose from 1.43
to 1.72 (band 0, where the gain falls from 0.85 V on).

.. list-table:: vco bench with the NMOS body on vss (scratch runs, schematic)
   :header-rows: 1

   * - figure
     - typ
     - slow
     - fast
     - ss, 1.14 V, -40 C
   * - fmin_ghz
     - 5.910
     - 5.732
     - 6.070
     - 5.764
   * - fmax_ghz
     - 7.105
     - 6.940
     - 7.238
     - 6.997
   * - overlap_pct
     - 441
     - 373
     - 507
     - 375
   * - reach_margin_mhz
     - 102.7
     - 85.2
     - 113.3
     - 95.3
   * - kvco_mhz_v
     - 562
     - 526
     - 583
     - 543
   * - kvco_ratio_max
     - 1.22
     - 1.27
     - 1.23
     - 1.72
   * - kvco_min_mhz_v
     - 497
     - 418
     - 534
     - 491
   * - kvco_max_mhz_v
     - 701
     - 667
     - 735
     - 687
   * - cal_fmin_ghz
     - 6.038
     - 5.842
     - 6.208
     - 5.887
   * - cal_fmax_ghz
     - 6.928
     - 6.767
     - 7.054
     - 6.834
   * - current (mA)
     - 3.26
     - 3.00
     - 3.62
     - 2.90
   * - amplitude_v
     - 0.340
     - 0.225
     - 0.443
     - 0.262
   * - buffer_current (mA)
     - 4.70
     - 4.09
     - 5.27
     - 4.22
   * - buffer_swing_vpp
     - 0.990
     - 0.661
     - 1.104
     - 0.880
   * - buffer_cm_low_v
     - 0.916
     - 0.864
     - 0.973
     - 0.858
   * - buffer_cm_high_v
     - 0.919
     - 0.870
     - 0.976
     - 0.867
   * - varactor_depth_v
     - 0.175
     - 0.127
     - 0.196
     - 0.152
   * - cpu_seconds
     - 110
     - 131
     - 140
     - 127

The drift bench (``signoff sim signoff/hokan_lo.toml drift``, schematic) reads drift_reach_mhz =
65.1, 52.4 and 69.7 MHz at typ, slow and fast (drift_mhz 69.6, 66.8 and 72.1 MHz, 94, 110 and 97
CPU-seconds). These runs replace the typ, slow, fast and ss, 1.14 V, -40 C columns of the results
above, which were taken with the body on ``vctrl``. The ff, 1.14 V, 125 C crossing was not run
again.

With the passives at the opposite corner (the scratch configuration of the results, here with the
passives' own coil Q, 12 with bcs and 10 with wcs) the change costs flatness. With ff and wcs the
gain ratio rose from 1.20 to 1.34 (band reach 92 MHz, cal_fmin_ghz 5.784, cal_fmax_ghz 6.680,
91 CPU-seconds). With ss and bcs the raised tank put band 15 above 7.4 GHz near 0.95 V, where the
bench's 2.7 ps step gives fewer than 50 steps a period, and the bench stopped after 95
CPU-seconds. A scratch netlist with C4 at 14.62 um and ilfd_core's C3 at 10.45 um square (each
about 9 um2 larger) puts the tank back where it was, with cal_fmin_ghz 5.978 and cal_fmax_ghz 6.837 at
typ (gain ratio 1.23, 124 CPU-seconds). With ss and bcs it then reads cal_fmin_ghz 6.234, 6 MHz
inside the row, and a gain ratio of 1.38, against 6.222 and 1.30 with the body on ``vctrl``
(123 CPU-seconds). C4 was left at 14.30 um.

Under the kit's RF models (``rfmode=1``, which adds gate, well and substrate resistance and a
non-quasi-static channel) both halves of the varactor change. At 6.4 GHz the PMOS with tied source,
drain and well barely tunes (14 to 18 fF for 10 um, Q of 1 to 3), and the NMOS in inversion has a Q
of 2 to 9 by finger size. With ``rfmode=1`` on all four varactors the tank at typ, band 8 fell from
0.40 to 0.27 V, the reach below 0.6 V from 196 to 48 MHz and the local gain ratio rose to 15
(scratch deck of an earlier size, 40 and 20 um, NMOS body on ``vss``). The first cut's varactor is
the same device as M8 and M9. Every figure here uses the default models, as the rest of the project
does.

The ff, 1.14 V, 125 C crossing is not mended. There the PMOS half reaches inversion 0.10 V below
its well, so at 0.9 V the tank must not fall below 0.80 V, a single-ended amplitude of 0.34 V at
most in band 15. The bench reads 0.50 V there. The tank amplitude in the same band is about 1.7
times that at slow, so a tail that keeps the hot crossing at 0.34 V leaves slow near 0.15 V and its
LO swing near 0.45 V. Mending it needs an amplitude loop or a varactor without the PMOS half (NMOS
segments at staggered gate bias, whose coupling capacitors and bias resistors add a slow node to
the tank).

The vco bench drives ``vctrl`` through R3 (1 kOhm) as the loop does. A source of 100 Ohm in its
place settles faster but moves the frequency, since the second-harmonic current of the varactors
flows into the source: at typ, band 8 it read 1.7, 1.5 and 0.2 MHz high at 0.3, 0.6 and 0.9 V
(scratch decks, 12 ns runs). Levels stepped through R3 settle with R3 times 1.2 to 2 pF, a few
nanoseconds to 0.2 MHz, so the bench sweeps instead and places each period at its own mean
``vctrl``.

The first sweep ran each band one way at 0.2 V/ns. Rising and falling legs read the same level up
to 0.9 MHz apart at typ, band 8 and 0.6 V. With the ILFD replaced by a capacitor they agreed within
0.1 MHz, and with an ideal bias for the tail the difference stayed, so the ILFD's lag causes it.
Each band now runs up and back, and the two legs are averaged.

With 0.5 ns after every band change, band 4 (after 12, bit 3 closing) and band 2 read curves that
were not monotonic. A switch that closes stays off until its bottom plates fall below its threshold
through 5 kOhm, and while it turns on it loads the tank: after 12 to 4 the swing fell from 0.43 to
0.26 V for about 2 ns. The hold now depends on the bit in either direction.

The first sweep of all bands took 168 CPU-seconds at typ on this machine (0.2 V/ns, one leg
a band, 98.5 ns). Round trips at 0.5 V/ns and shorter holds bring the transient to 84 ns. The
ngspice KLU solver gave the same frequencies to 1 Hz as the default solver and took 26 % less time,
so the decks use it.
