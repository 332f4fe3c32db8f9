Phase-domain model (model/)
===========================

The model is a Python package (numpy, scipy and python-control) that reads the blocks of the loop as
the model bench measured them at one corner, in a plant file, and turns them into two things. The
linear loop gives the phase margin and the unity-gain frequency over every band and control voltage
that calibration can pick. The time-stepped loop runs the nonlinear loop reference edge by reference
edge from a phase step, for comparison with the transistor loop. Every figure it prints is a model
figure. It caches nothing between runs.

Blocks
------

Each block is one module, and the loop is built from them as follows. Phase error is the fb edge
time minus the ref edge time, positive when fb is late, and a late fb gives up current into ``vcp``.

Reference sampling (sampling.py)
   The detector acts once a reference period. The linear loop takes this as a delay of half a
   period, exp(-s Tref / 2), which is 3.6 degrees at 4 MHz and 200 MHz. The stepped loop takes
   every edge as it comes.

Detector and pump (pump.py)
   The plant holds the net charge into ``vcp`` over one reference cycle, Q(phase, vcp), swept at
   one pump code. The model interpolates it linearly in phase and in ``vcp``. Beyond the swept
   phases the pulse only widens, so the charge continues at the output current I(code, vcp), the
   mean of the up and down currents measured against ``vcp`` (design review, C6). Another code
   scales the charge by I(code, vcp) / I(swept code, vcp). The small-signal slope dQ/dphase (A)
   is that of the swept segment on which the charge rises through zero, at the code and ``vcp``
   in question, and the detector-and-pump gain is slope / (2 pi) A/rad.

Loop filter (loop_filter.py)
   C2 and the series R1 C1 sit from ``vcp`` to ground, R3 leads to ``vctrl`` and C3 sits there.
   The transfer impedance from pump current to ``vctrl`` is

   Zt(s) = (1 + s R1 C1) / (s C2 (1 + s R1 C1)(1 + s R3 C3) + s C1 (1 + s R3 C3) + s C3 (1 + s R1 C1))

   In the stepped loop the three node voltages are advanced exactly: with C dv/dt = -G v + b i and
   D = C^-1/2, the symmetric matrix D G D is diagonalised once, and a step of any length under a
   constant current is exact in its eigenbasis.

VCO (vco.py)
   The tuning curve of each band is interpolated so that it passes through every measured point
   and its slope at each midpoint equals the secant there, which is the local gain that the bench
   quotes at 0.3 to 0.9 V. The local gain K(v) is a shape-preserving cubic (PCHIP) through the
   secants at the midpoints, plus a bump a u^2 (1 - u^2)^2 on each measured interval (u from -1
   to 1 across it). The bump vanishes at the midpoint and, with its slope, at both ends, and a is
   set so that K integrates to the measured rise over the interval. The frequency is the integral
   of K. A quadratic curve is reproduced exactly. Outside the measured points K holds its end
   value. A cubic spline through the points was not used because the midpoint condition fixes the
   sum of the slopes at the two ends of every interval, which makes them alternate from point to
   point.

   The spur is narrowband FM: a ripple of peak A at fref on ``vctrl`` gives sidebands at
   spur_dbc = 20 log10(K A / (2 fref)), with K the local gain at ``ripple.vctrl_v`` in the
   operating band.

ILFD (ilfd.py)
   The locked ILFD passes half the VCO phase through a first-order low-pass. With the
   output-referred half-range H = (lock_high - lock_low) / 4 and detuning
   D = (input - (lock_low + lock_high) / 2) / 2, sin(phi) = D / H and the corner is H cos(phi)
   (Hz). The model fails when abs(D) >= H, because the ILFD is then not locked.

Dividers (divider.py)
   The ILFD halves and the TSPC chain divides by divide / 2, so the linear loop divides by N =
   divide. The chain's delay is a parameter (``--divider-delay``), zero unless given.

Linear open loop (linear.py)
   T(s) = slope K Zt(s) / (N s) / (1 + s / wp) exp(-s (Tref / 2 + tdiv)), with wp the ILFD corner
   in rad/s. The unity-gain frequency is found by root-finding on abs(T) and the phase margin is
   180 degrees plus the sum of the blocks' phases there. The step response of 1 / (1 + T) uses an
   eighth-order Pade form of the delay. An edge-by-edge form, e(k) = 1 - sum over j < k of
   p(k - j - tdiv) e(j) with p the impulse response of the rational part, serves the tests.

Time-stepped loop (stepped.py)
   The loop starts in lock at the chosen band, ``vctrl`` and pump code, with the reference at the
   VCO's frequency there divided by N, and with fb late by the start error at cycle 0. In each
   cycle the fb edge is found, the charge Q(error, vcp) is taken at the ``vcp`` of the earlier of
   the two edges, and it is delivered as a constant current between the edges. When fb is late,
   the up current speeds the VCO before the fb edge arrives, so the edge and the charge are
   iterated until the edge moves by less than 0.01 fs. Between edges the filter is advanced
   exactly. The VCO's excess phase integrates f(vctrl) minus the start frequency, and the ILFD's
   excess phase follows half of it through its low-pass. Both are advanced by a fourth-order
   Runge-Kutta step with ``vctrl`` taken from the exact filter at the start, middle and end of the
   step. The fb edge is where the divided phase, t / Tref plus the ILFD's excess phase over
   divide / 2, reaches the next whole cycle (Brent's method on the step that crosses), plus the
   divider delay. The run fails if the error passes half a reference period, because the model
   has no cycle slips.

   The sub-step is at most 1/32 of the reference period (156 ps at 200 MHz), and a pulse is cut
   into sub-steps no longer. On the typical test plant (250 ps step, 80 cycles) halving it moved
   no cycle by more than 3e-5 ps, and 1/16 against 1/32 moved none by more than 7e-4 ps.

Settling
   ``settled_ps`` and ``lock_cycles`` follow the loop bench. The settled value is the mean of the
   last 20 cycles and counts only when it lies within 5 ps of the mean of the 20 before.
   ``lock_cycles`` is the first cycle from which the error stays within 25 ps of the settled value,
   and N + 1 for an unsettled run of N cycles, which then prints no ``settled_ps``. A run needs at
   least 40 cycles.

Plant file
----------

The model bench writes ``plant.json`` for its corner. All values are SI. The model rejects a file
with a missing key, a wrong type, a non-finite number, lists of unequal length or a value out of
physical range, with exit status 1 and one line on stderr that names the key. Other keys are
ignored.

.. list-table::
   :header-rows: 1

   * - key
     - contents
     - checked
   * - corner
     - corner name, echoed in the output
     - a non-empty string
   * - fref_hz
     - reference frequency
     - above 0
   * - divide
     - VCO periods a reference period (ILFD /2 times TSPC /16)
     - even integer, at least 2
   * - filter.r1_ohm, c1_f, c2_f, r3_ohm, c3_f
     - the loop filter at the corner
     - each above 0
   * - vco.bands.B.vctrl_v, .freq_hz
     - tuning points of band B (key the band code)
     - vctrl rising, the same for every band, covering 0.3 to 0.9 V; frequencies rising, one a vctrl
   * - pump.code, vcp_v, phase_s, charge_c
     - code of the sweeps, their control voltages, phases (fb minus ref) and charge, one row a vcp
     - vcp and phases rising, code among pump.codes, one row a vcp of one entry a phase, each row
       higher at its last phase than at its first
   * - pump.codes, current_a
     - codes and the output current at each, one row a code, one entry a vcp
     - codes distinct, currents above 0
   * - icp_table.B
     - the controller's pump code for band B
     - a measured code for every band in vco.bands
   * - ilfd.band, code, input_hz, lock_low_hz, lock_high_hz
     - operating point of the ILFD and its lock edges at the input
     - lock_high_hz above lock_low_hz
   * - ripple.vctrl_v, fundamental_v
     - ``vctrl`` at lock and the peak fref component on it
     - vctrl inside the tuning points, ripple above 0
   * - operating_point.band, vctrl_v
     - band and ``vctrl`` for 6.4 GHz
     - a band in vco.bands, vctrl inside the tuning points

model/icp_table.txt holds the pump code for each band, which the model bench copies into the plant
file. It is provisional, code 0 for every band, until it is fitted to the measured charge slope.

Command line
------------

Run from the project root. Each command prints ``corner: NAME`` and then one ``name = number`` line a
figure, and exits non-zero with one line on stderr on any error.

.. list-table::
   :header-rows: 1

   * - command
     - prints
   * - ``python3 -m model figures PLANT [--divider-delay S]``
     - pm_deg, pm_band and pm_vctrl_v (the least phase margin over every band and over ``vctrl``
       0.3 to 0.9 V in 0.1 V steps, each band at its icp table code, and where it lies),
       bandwidth_mhz and pm_nominal_deg (at the operating point), gain_spread (largest over smallest
       slope times local gain over the same points), spur_dbc, ilfd_corner_mhz
   * - ``python3 -m model step PLANT --start-error S --cycles N [--vctrl V] [--band B] [--code C] [--divider-delay S] [--out FILE]``
     - settled_ps and lock_cycles of the stepped loop; with ``--out``, a CSV ``cycle,error_s`` of the
       error at every reference edge, cycle 0 first and equal to S. Band, ``vctrl`` and code default
       to the operating point and its icp table code.

On the typical test plant, ``figures`` took 1.3 to 1.9 CPU-seconds and ``step`` with 80 cycles 2.3,
of which 1.0 to 1.5 is loading numpy and scipy (this machine, under the load of other jobs).
``python3 -m model`` limits the BLAS to one thread unless the environment sets it.

Tests
-----

``make test-model`` (also run by ``make test``) runs the tests in tests/model/. Their plant files are
in tests/cases/model_*.json, written by tests/model/make_cases.py, and a test checks that the files
match it. model_typical.json has sixteen bands of 150 to 205 MHz/V at their steepest and a pump
like the first cut's. model_linear.json has one straight band of 300 MHz/V and a pump of 0.5 mA
slope at every phase. model_dead_zone.json gives no charge from -20 to +20 ps.

On model_linear.json the stepped loop follows the edge-by-edge linear loop within 6e-5 of a 10 ps
step and 1.5e-3 of a 250 ps step. It leads the continuous linear loop by about one cycle: half a
cycle is the half-period delay, and half a cycle arises because its first charge comes at the step's
own edge. Both lock in 15 cycles from 250 ps, and with the continuous loop moved by one cycle the two
agree within 3.4 % of the step (the test allows one cycle and 5 %).

Limits of the model
-------------------

- The half-period delay is an allowance. In a scratch calculation at the design values (150 mA
  MHz/V, 102 MHz ILFD corner) the impulse-invariant loop, whose pump pulses are short, had the
  same phase at the 4.03 MHz crossing as the loop without the delay, within 0.003 degrees, so
  pm_deg is about 3.6 degrees below what short pulses give.
- No noise. jitter_ps and the cold start are not computed here.
- The ILFD corner is fixed at the measured operating point. Its move with band and ``vctrl``, and
  the ILFD's own amplitude dynamics, are left out.
- The pump's charge and current hold their end values outside the swept ``vcp``, so a swing of
  ``vcp`` above the sweep does not show the loss of headroom of design review C6. The sweep must
  reach the ``vcp`` that a step drives.
- Another code scales the swept charge by the ratio of dc currents, so its switching edges are
  assumed to scale alike.
- The charge flows as a rectangle between the edges. The detector's reset overlap and the pump's
  own settling are only in the measured charge.
- The reference is set to the VCO's frequency at the start ``vctrl``, so a step run holds no
  frequency error, and the ripple on ``vctrl`` enters only through spur_dbc.

Design failures
---------------

- With python-control imported at load, ``figures`` took about 4.5 CPU-seconds on the typical
  test plant, three of them in the import. The linear loop now evaluates its polynomials with numpy,
  and control is imported only by the step responses that the tests use.
- With OpenBLAS free to start a thread a core, ``figures`` took 2.3 to 2.7 CPU-seconds on this
  8-core machine, against 1.3 to 1.9 with one thread, for 3 by 3 matrices.
- A phase step of 2.4 ns, just under half a period, did not fail on the linear plant, because the
  first cycle was not checked. A start error of half a period or more is now refused.
