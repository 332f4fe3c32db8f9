VCO temperature drift (bench drift)
===================================

Bench
-----

Calibration chooses the VCO band with ``vctrl`` preset to 0.6 V, and the band is then held while the
die moves anywhere from -40 to 125 C. The ``drift`` command bench (bench/drift.tcl) measures whether
the loop can follow that drift with ``vctrl`` alone, inside 0.3 to 0.9 V.

It runs the circuit of the ``vco`` bench, built by the same deck procedure: vco_core with
coil_vco, cml_buf loaded by 150 fF a side, ilfd_core with coil_ilfd at offset code 16, bias_gen
on every ``ib`` pin and ``vctrl`` driven through R3. Process, supply, coil Q and the passive corners
come from the corner, but the temperature is set by the deck. One transient at -40 C and one at
125 C each take bands 0, 1, 9, 8, 14 and 15 in that order, and every band takes ``vctrl`` from 0.2
to 1.0 V and back, as in the ``vco`` bench. The frequencies at 0.3, 0.6 and 0.9 V are read by the
``vco`` bench's own measurement (a parabola through the nearest periods of each leg, the two legs
averaged). The 36 frequencies are left in the run folder as drift_table.txt.

The deck places a ``.temp`` card after the corner's header, because ngspice keeps the last
``.temp`` card it reads. A ``.temp`` card ahead of the header, or ``option temp`` in the control
block ahead of ``reset``, was lost in scratch decks, and the header's temperature stood. Every run
also writes ``v(thermometer)``, a B source whose value is ``temper``, and the bench stops with an
error when any sample of it is more than 0.01 C from the temperature asked for. The thermometer is
connected to nothing else.

Rule
----

Calibration leaves the target up to tol = step/2 + 12.5 MHz from the band's frequency at 0.6 V,
where 12.5 MHz is one count of the band search and step is the band step at 0.6 V at the
calibration temperature. Band 0 takes its step from band 1, band 8 from band 9 and band 15 from
band 14. For a band calibrated at one temperature and run at the other, both ends of that span must
lie inside the band's 0.3 to 0.9 V window at the second temperature::

    up   = f(b, run, 0.9) - (f(b, cal, 0.6) + tol)
    down = (f(b, cal, 0.6) - tol) - f(b, run, 0.3)
    margin = min(up, down)

The smaller of the two is kept, so the hard direction is found whatever the sign of the drift. With
the frequency falling as the die warms, the warm margin is set by ``up`` and the cool margin by
``down``.

.. list-table:: Figures of the drift bench
   :header-rows: 1

   * - figure
     - meaning
   * - drift_mhz
     - f(b, -40 C, 0.6 V) - f(b, 125 C, 0.6 V), the one of largest magnitude over bands 0, 8 and 15,
       with its sign
   * - drift_warm_mhz
     - least margin over bands 0, 8 and 15, calibrated at -40 C and run at 125 C
   * - drift_cool_mhz
     - least margin over bands 0, 8 and 15, calibrated at 125 C and run at -40 C
   * - drift_reach_mhz
     - the smaller of drift_warm_mhz and drift_cool_mhz. It must be at least 0
   * - cpu_seconds
     - CPU time of the bench and its ngspice runs

Results
-------

All figures are schematic. They come from the drift bench run with ``signoff sim`` on vco_core,
cml_buf, ilfd_core and bias_gen as they stand at the end of the VCO tuning work (bias_gen flat over
temperature, the two-half varactor), one run at each corner. The slow corner covers the slow and
cold crossing (ss, 1.14 V, -40 C) because the bench sets the temperature itself. The last column is
the fast corner at 1.14 V (``--at vdd=1.14``), which covers the fast and hot crossing.

.. list-table::
   :header-rows: 1

   * - figure
     - typ
     - slow
     - fast
     - fast, 1.14 V
   * - drift_mhz
     - 65.9
     - 63.9
     - 67.3
     - 74.4
   * - drift_warm_mhz
     - 61.8
     - 57.4
     - 66.3
     - 57.1
   * - drift_cool_mhz
     - 66.9
     - 54.9
     - 70.9
     - 69.2
   * - drift_reach_mhz
     - 61.8
     - 54.9
     - 66.3
     - 57.1
   * - cpu_seconds
     - 95
     - 99
     - 109
     - 111

The rule is met at every corner with at least 55 MHz to spare. The frequency falls as the die warms,
by 40 MHz at band 0 and 64 to 74 MHz at band 15. Band 0 sets the least margin in every column, the
warm one except at slow, because its step and its reach are the smallest. Band 15 reaches 181 to
192 MHz above 0.6 V at 125 C, against 108 to 119 MHz that it needs.

The first cut missed the rule by 43 to 174 MHz, with drifts of 61 to 175 MHz. About half of that
came from bias_gen, whose current then rose from 38 to 74 uA between -40 and 125 C at typ. With
bias_gen flat over temperature the drift halved, and the varactor's NMOS half raised the reach above
0.6 V at band 15 from 75 to 189 MHz at typ.

Design notes
------------

The bench first ran 12 decks of three 6 ns transients, one deck a band and temperature, and took
230 to 308 CPU-seconds. It now runs one sweep a temperature through the ``vco`` bench's procedure,
95 to 111 CPU-seconds. The first sweeps ran from 0.15 to 1.03 V. At -40 C the fast corner's smaller
capacitors let ``vctrl`` overshoot the turns, and a leg of band 1 held only two periods within
0.2 V of 0.9 V, which stopped the bench. The nearest periods may now lie up to 0.3 V away, and the
sweep runs from 0.2 to 1.0 V, which the three levels need.

Not run
-------

The bench judges bands 0, 8 and 15 and the two ends of the temperature range only, so it assumes
that the frequency moves monotonically with temperature. Mismatch, the other coil Q values and the
bands between were not run.
