VCO temperature drift (bench drift)
===================================

Bench
-----

Calibration chooses the VCO band with ``vctrl`` preset to 0.6 V, and the band is then held while the
die moves anywhere from -40 to 125 C. The ``drift`` command bench (bench/drift.tcl) measures whether
the loop can follow that drift with ``vctrl`` alone, inside 0.3 to 0.9 V.

It runs the circuit of the ``vco`` bench, built by the same deck procedure: vco_core with
coil_vco, cml_buf loaded by 150 fF a side, ilfd_core with coil_ilfd at offset code 16, and bias_gen
on every ``ib`` pin. Process, supply, coil Q and the passive corners come from the corner, but the
temperature is set by the deck. Bands 0, 1, 8, 9, 14 and 15 are run at 0.3, 0.6 and 0.9 V, at
-40 C and at 125 C, which makes 12 decks of three transients. The frequency of each run is taken by
the ``vco`` bench's own measurement (rising zero crossings of ``tankp`` - ``tankn`` after 2 ns). The
36 frequencies are left in the run folder as drift_table.txt.

The deck places a ``.temp`` card after the corner's header, because ngspice keeps the last
``.temp`` card it reads. A ``.temp`` card ahead of the header, or ``option temp`` in the control
block ahead of ``reset``, was lost in scratch decks, and the header's temperature stood. Every run
also writes ``v(thermometer)``, a B source whose value is ``temper``, and the bench stops with an
error when any sample of it is more than 0.01 C from the temperature asked for. The thermometer is
connected to nothing else. As a check of the override, the plain ``vco`` deck of band 0 at the fast
corner (whose own temperature is -40 C) and the ``drift`` deck of band 0 at -40 C gave the same
frequencies within 0.3 Hz (6072.330, 6197.323 and 6253.978 MHz at 0.3, 0.6 and 0.9 V).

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
``down``, as the results below show.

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
cml_buf, ilfd_core and bias_gen as they stand now, with two decks at a time (HOKAN_JOBS=2). The
slow corner covers the slow and cold crossing (ss, 1.14 V, -40 C) because the bench sets the
temperature itself. The last column is the fast corner at 1.14 V (``--at vdd=1.14``), which covers
the fast and hot crossing at low supply.

.. list-table::
   :header-rows: 1

   * - figure
     - typ
     - slow
     - fast
     - fast, 1.14 V
   * - drift_mhz
     - 133.1
     - 61.0
     - 171.6
     - 175.1
   * - drift_warm_mhz
     - -103.0
     - -43.2
     - -144.4
     - -174.4
   * - drift_cool_mhz
     - -21.9
     - 5.6
     - -48.9
     - -77.4
   * - drift_reach_mhz
     - -103.0
     - -43.2
     - -144.4
     - -174.4
   * - cpu_seconds
     - 230
     - 285
     - 277
     - 308

The VCO does not meet the rule at any corner. The frequency falls as the die warms, by 66 to
133 MHz at typ (band 0 to band 15) and by up to 175 MHz at the fast corner, against a tolerance of
34 to 46 MHz and a reach above 0.6 V of 40 to 75 MHz at 125 C. Band 15 sets drift_warm_mhz in
every column. The table below gives, for band 15, the reach from 0.6 V that each direction needs
(drift plus tol) and the reach that it has, from the same runs (schematic).

.. list-table:: Band 15, reach from 0.6 V in MHz
   :header-rows: 1

   * - corner
     - drift
     - up, needed
     - up at 125 C
     - down, needed
     - down at -40 C
   * - typ
     - 133.1
     - 178
     - 74.9
     - 176
     - 154.2
   * - slow
     - 61.0
     - 107
     - 63.6
     - 105
     - 121.7
   * - fast
     - 171.6
     - 216
     - 71.1
     - 213
     - 164.3
   * - fast, 1.14 V
     - 175.1
     - 219
     - 45.0
     - 217
     - 139.7

Cause and remedies
------------------

About half or more of the drift comes from the bias. bias_gen's current into ``ib_vco`` rises from
38 to 74 uA between -40 and 125 C at typ, and from 46 to 89 uA at fast, and the tank swing at band 8
and 0.6 V rises with it from 0.31 to 0.51 V at typ. In scratch decks with every ``ib`` pin fed from
an ideal 50 uA source, the drift at 0.6 V fell from 99 to 44 MHz (band 8, typ) and from 172 to
58 MHz (band 15, fast). The rest comes from the devices at constant current.

The VCO was not changed here. The following, alone or combined, would restore the margin, and each has costs
outside this bench:

- A varactor span that reaches the needed columns above. The upper half of the control range at
  125 C would have to tune 1.7 to 3 times as far as now (4.9 times at fast and 1.14 V), and the
  lower half at -40 C up to 1.6 times as far, which raises the VCO gain by a similar factor.
- A tail current held flat over temperature. With the ideal 50 uA bias of the scratch decks, and
  the band steps of the bench runs, the warm margin becomes about -14 MHz at band 8 (typ) and
  +4 MHz at band 15 (fast), so this would still need at least 15 MHz more reach above 0.6 V.
- Calibration again when lock is lost (locked mode with auto_recal), which covers drift in locked
  mode but not in band hold.

Not run
-------

The bench judges bands 0, 8 and 15 and the two ends of the temperature range only, so it assumes
that the frequency moves monotonically with temperature. Mismatch, the other coil Q values and the
bands between were not run.
