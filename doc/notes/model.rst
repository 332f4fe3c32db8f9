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
   * - ilfd.plateau_low, plateau_high
     - the trim's lowest and highest plateau code (optional, the cold start needs them)
     - integers, both or neither, holding ilfd.code and ending by 31
   * - search.vctrl_v, search.freq_hz.B
     - the band search's frequency at 0.6 V of each band B that it ran (optional, the cold start
       needs it)
     - vctrl_v 0.6, bands 0 to 15, frequencies above 0
   * - vctrl_mon.low_v, high_v, rail_v
     - vctrl_mon's two thresholds and the pump's upper rail (optional, the cycle plant takes 0.25,
       0.95 and 1.05 V without it)
     - each above 0, rising from low_v to rail_v
   * - ripple.vctrl_v, fundamental_v
     - ``vctrl`` at lock and the peak fref component on it
     - vctrl inside the tuning points, ripple above 0
   * - operating_point.band, vctrl_v
     - band and ``vctrl`` for 6.4 GHz
     - a band in vco.bands, vctrl inside the tuning points

model/icp_table.txt holds the pump code for each band, which the model bench copies into the plant
file. It is made by ``python3 -m model table`` with G = 1.2e5 from the plant files of three model
bench runs (typ, slow and fast, ``signoff sim signoff/hokan_lo.toml model`` and a scratch copy of that
configuration, schematic, on the commit "Model bench: sweep lead taken from 1.75 pF", with the table
then all code 0). It gives code 1 for every band. The target of 1.5e5 lies between codes 1 and 2
(their charge slopes are about 0.26 and 0.33 mA at 0.6 V, typ) and picks code 2, for a bandwidth of
4.83 MHz at the operating point at typ (model on the same plant files), well above the 4 MHz that
the loop is designed for. Any G from 1.1e5 to 1.3e5 picks code 1, for 3.91 MHz at typ, so the table
uses G = 1.2e5.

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
   * - ``python3 -m model step PLANT --start-error S --cycles N [--vctrl V] [--band B] [--code C] [--divider-delay S] [--fref HZ] [--out FILE]``
     - settled_ps and lock_cycles of the stepped loop; with ``--out``, a CSV ``cycle,error_s`` of the
       error at every reference edge, cycle 0 first and equal to S. Band, ``vctrl`` and code default
       to the operating point and its icp table code. The reference runs at ``--fref`` when given,
       and otherwise at the VCO's frequency at the start ``vctrl`` over the divide ratio.
   * - ``python3 -m model table PLANT... --target G --out FILE``
     - the pump code of each band, band_N_code; writes FILE as the controller's table (model/icp_table.txt
       is made this way). For each band it takes the code whose worst \|ln(slope K / G)\| over
       ``vctrl`` 0.3 to 0.9 V and over every plant that measured the band is least. A band that no
       plant measured takes the code of the nearest measured band, the lower of two equally near. G
       is in A Hz/V (150 mA MHz/V is 1.5e5).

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
- No noise, so jitter_ps is not computed here.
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
- cocotb installs pytest's assertion rewriting for every module imported under the simulator, which
  recompiled numpy and scipy in each run and took about 8 CPU-seconds before the first cycle of a
  cold start. The runs set ``COCOTB_REWRITE_ASSERTION_FILES`` empty.
- With a ceiling on the VCO alone, the ILFD's free-running frequency went on following ``vctrl``
  above it, unlocked near the end of its range and let the loop dither at the ceiling instead of
  slipping. The ceiling now holds the ILFD's tank too, as a band whose reach ends would.
- The cycle plant first stepped at a quarter period and stopped at every lock_det sample, about
  500 us of CPU a reference period under cocotb. The samples are now judged when the detector
  changes state, a step is at most half a period, and an open loop at vref takes its fb edges in
  closed form.

Cycle plant (cycle.py)
----------------------

The cycle plant is the loop around the controller RTL, advanced one reference period a step, from
one falling reference edge (a clk_logic edge) to the next. It reads pd_n, preset, div_rst, band,
offset and icp at every rising clk_logic edge and returns the fb_half edges of the step and the
lock_det flag, and vc_high and vc_low at the step's end. It is built from the blocks above, so the logic bench and the cold start use the
model's own pump, filter and tuning curves.

.. list-table::
   :header-rows: 1

   * - block
     - as the cycle plant holds it
   * - VCO
     - every band's tuning curve (the VCO's ``TuningCurve``, tabulated every 2 mV for speed). A plant
       file's unmeasured band takes the shape of the nearest measured band, moved to its frequency
       at 0.6 V from the band search, or linear in the band code between the searched bands.
   * - preset
     - vcp, the C1 node and ``vctrl`` relax to vref (0.6 V) with one time constant, 0.1 us unless
       given, and the detector is held in reset
   * - detector and pump
     - a tristate detector on the ref and fb edges. A pulse flows at the pump's current I(code,
       vcp), and its end adds what Q(error, vcp) of pump.py holds beyond I times the pulse, so every
       pulse delivers the measured charge. Beyond the swept phases the charge goes on at the full
       current. A second ref edge while up is on, or a second fb edge while down is on, is a slip
   * - loop filter
     - the exact propagator of loop_filter.py between events
   * - VCO and ILFD phase
     - Simpson's rule on each interval between events, at most half a reference period, with
       ``vctrl`` from the exact filter at its start, middle and end
   * - ILFD
     - free-running at (1 + s (code - c0)) times half the band's frequency, in every band and at
       every ``vctrl``; locked, and then at exactly half the VCO, while that ratio lies within the
       lock half-range h of 1. A plant file gives h = (lock_high - lock_low) / (lock_high +
       lock_low), c0 the middle of the trim's plateau and s = 2 h / (plateau width), so that exactly
       the plateau's codes lock. A code or band change leaves it unlocked for 8 ns
   * - dividers
     - held by div_rst with fb_half low. After the release the 8th ILFD rising edge turns fb on,
       200 ps of chain delay later, and every 16th after it. fb_half toggles 100 ps after fb
   * - lock_det
     - up sampled 0.3 ns after each ref edge and dn 0.3 ns after each fb edge, the flag high for a
       logic cycle in which either sample was high
   * - vctrl_mon
     - vc_high while ``vctrl`` is above 0.95 V and vc_low while it is below 0.25 V, both low with
       pd_n low
   * - scenario
     - a VCO drift ramp, ``vctrl`` clamped at a level for the VCO, ILFD and vctrl_mon, a dead pump,
       a band whose frequency stops at a ceiling or whose whole curve is shifted (the ILFD's tank
       follows both), a detector offset that moves the lock point, Gaussian jitter on fb, holes in
       the offset plateau

The ILFD's phase starts at a random point of its period (seeded), which sets the window phase of
every count. With the loop open and ``vctrl`` settled at vref, a step takes the fb edges in closed
form.

The plant runs on plain floats. The 2 mV table of a tuning curve is built once for each curve
object and shared by every plant built on it. An interval's three control voltages and band
frequencies are computed in one pass, and the filter is advanced over the half and the whole
interval in one call. While nothing drifts, the lock check takes the VCO's ratio to its nominal
frequency as exactly 1 without the tuning curve, since (f + 0) / f is exactly 1 for every finite f
other than 0. None of this changes a floating-point result. Every step of a whole logic bench run
(220 plants, 606,050 steps) was recorded with the controls and scenario changes that the cases
applied, and replayed on the plant of commit 2c196f1 and on that of 90f5a47. Both gave the recorded
fb_half edges, lock_det flags and monitor outputs exactly, and the replay took 52.2 CPU-seconds
before and 32.2 after, run side by side on a loaded machine (scratch runs, model). The tests in
tests/model/test_cycle.py check each shortcut against the plain call.

The plant's tests in tests/model/test_cycle.py run it without the RTL. Open loop, band 8 at 6.4 GHz
against 198.02 MHz gives 2020 fb_half edges in 2000 periods, within one. The preset reaches 0.6 (1 -
1/e) V after one time constant. A pull-in ends within 2 mV of the ``vctrl`` that the tuning curve
gives for the reference. A VCO clamped 32 MHz short of the target slips once a microsecond, within
one slip in 10 us, in both directions. lock_det flags every cycle at a lock point 0.4 ns off either
way and none at 0.2 ns.

vctrl_mon is two thresholds on ``vctrl`` as the scenario clamps it, read at the end of every step
with no delay of its own. The harness (model/cosim.py) drives vc_high and vc_low just after a rising
clk_logic edge, so they change at most once a logic cycle, which is far faster than the circuit.
The thresholds and the pump's upper rail are fields of the plant's setup, 0.25, 0.95 and 1.05 V
until the vctrl_mon bench measures them, and a plant file's ``vctrl_mon`` section replaces them.
The scenarios do not clamp ``vctrl`` at the rail unless a case asks for it, so in a case with a
ceiling the filter's ``vctrl`` keeps rising and crosses 0.95 V. In the tests the monitor reads
both flags low at lock points of 0.3, 0.6 and 0.9 V, vc_low at 0.2 V and vc_high at 1.0 V, and
vc_high with ``vctrl`` clamped at the rail.

The logic bench's case r2_1_band_hold_at_rail calibrates band 8 at typ 20 MHz above its frequency at
0.6 V, then shifts band 8's curve down so that, continued smoothly beyond the tuning points
(460 MHz/V at 0.95 V), it ends 1 MHz short of the target at the rail, clamps ``vctrl`` there and
writes band hold. Lock must stay low for 20 us, the VCO must end 1 MHz short, and status bit 7 and
READ_DATA 6 must show vc_high. The pull-in from 0.6 V starts 242 MHz short, so the phase error is
0.39 ns at the first comparison after the close and never comes back, and ``vctrl`` reaches the
rail 0.11 us after the close with the phase error at 1.7 ns. Against a copy of the controller
with the two inputs added and left unused, the case failed only on the readback. A loop reaches
the rail with a small phase error only when it tracks there from lock, and case
r2_1_band_hold_drift_to_rail does that. It locks band hold at 0.8 V and then drifts the VCO down
over 10 us until the rail leaves it 1 MHz short. Lock must fall within 10 logic cycles of vc_high
with the phase error still inside lock_det's 0.3 ns, and stay low for the next 10 us. vc_high rose
6.2 us into the drift with the phase error at 67 ps, and lock fell 6 logic cycles later (two
synchroniser flops and the 4-cycle run). Against the copy with unused inputs, lock was still high
10 cycles after vc_high. The flat ceiling of r2_1_band_hold_1mhz_short stays a listed miss. Lock
asserts there 1.0 us after the mode write with ``vctrl`` at 0.68 V, inside the monitor's window,
and the phase error at 0.21 ns. These figures are from scratch runs at typ against the controller
RTL with the monitor inputs (model).

The logic bench reads the entries of tests/misses.txt whose reason starts "logic bench:". A
failing case on that list is printed as a listed miss and counted in ``listed_misses``, not in
``failures``. A listed case that passes is counted in ``failures`` until its entry is removed, and
on a run of every test a listed name that the bench does not run fails the bench, as does a line
of the list that is not a name and a reason, or a name listed twice.

Cold start
----------

``python3 -m model coldstart PLANT --fref HZ [--work DIR] [--vco-table FILE] [--seed N]`` builds
rtl/ in Icarus (another copy of it where ``HOKAN_RTL_DIR`` names one) and runs it with cocotb against
the cycle plant of the plant file. It holds rst_n low for four logic cycles, writes mode calibrate
and prints ``coldstart_us``, the time from that write's clock edge to lock, with the band, offset
and ``vctrl`` at lock. It exits non-zero, with no ``coldstart_us``, when the controller fails
calibration, does not lock within 40 us, drives an output unknown, or when Icarus, cocotb or a file
is missing. The cold start needs the plant file's ``search`` and ``ilfd.plateau_low`` and
``plateau_high``, which the model bench writes.

The model bench's cold-start part runs it at 195, 200 and 205 MHz against its own plant file and
prints ``coldstart_195_us``, ``coldstart_200_us``, ``coldstart_205_us`` and ``coldstart_us``, the
longest, against the specification's 25 us.

.. list-table:: Cold start (model), with the controller RTL of this round
   :header-rows: 1

   * - corner
     - 195 MHz
     - 200 MHz
     - 205 MHz
     - run
   * - typ
     - 19.467 us, band 4
     - 18.980 us, band 7
     - 18.517 us, band 10
     - model bench, ``signoff sim`` at typ, scratch run of this branch (blocks schematic)
   * - slow
     - 19.467 us, band 8
     - 18.980 us, band 10
     - 18.517 us, band 12
     - ``coldstart`` on the slow plant file of the CI run of commit 34ec737, with that run's
       plateau (10 to 22) and band search added
   * - fast
     - 19.467 us, band 1
     - 18.980 us, band 4
     - 18.517 us, band 7
     - as slow, fast plant file (plateau 6 to 27)

Every run is the same 1898 logic cycles from the mode write: the sequence's windows and waits are
fixed counts, and in each run lock asserted after the shortest wait that the controller allows,
64 clean cycles from the close. The lock time therefore scales with the reference period alone.
With the harness driving vc_high and vc_low and the controller RTL with the monitor inputs,
``coldstart`` on the typ plant file of the CI run of commit 34ec737 (plateau 9 to 27, band search added) gave
the same three times and bands, about 5.5 CPU-seconds a run (scratch runs).

Model bench
-----------

The model bench (``tclsh bench/run.tcl model``, bench ``model`` of signoff/hokan_lo.toml) measures
the blocks at one corner on the schematic leaves, through ``$SIGNOFF_HEADER`` and
``$SIGNOFF_NETLIST``, writes ``plant.json`` in its run folder, runs ``python3 -m model figures`` on
it and prints the model's figures with its own. It uses no result of another bench or corner. The
runs, in their order:

.. list-table::
   :header-rows: 1

   * - part
     - run
     - gives
   * - filter
     - one ac point at 4 MHz of loop_filter, ``vcp`` driven and ``vctrl`` held, with pll_core's
       12 fF at ``vcp``
     - R1, C1, C2 (with the wires at ``vcp``), R3
   * - band search
     - pll_osc at ``vcp`` = 0.6 V, 0.65 ns a band from one operating point, in one ngspice session
     - the bands for 6.24, 6.56 and 6.4 GHz
   * - tuning
     - pll_osc in one transient, ``vctrl`` swept up and back through 0.25 to 0.95 V in every band
       from the first to the last
     - the tuning curves, C3, the tank's swing and common mode at the operating point
   * - tank
     - ac sweep of the VCO tank (vco_core powered down, coil, cml_buf and its loads)
     - the source impedance for the ILFD
   * - divider and pump sweeps
     - pfd, cp, loop_filter and bias_gen, fb from a tspc_div2 clocked at 400 MHz, at ``vcp`` 0.3,
       0.6 and 0.9 V
     - net charge against phase at the operating band's pump code
   * - pump currents
     - cp and bias_gen with one short up and one short down pulse, every code at each ``vcp``
     - the mean of the up and down currents of every code at the three ``vcp``
   * - ripple
     - as the sweeps, at the zero-charge phase and the operating ``vctrl``
     - the fref component of ``vctrl``
   * - ILFD trim and lock edges
     - ilfd_core with its coil and first tspc_div2, injected by sines, the trim's runs and the lock
       edges in one ngspice session
     - the trimmed offset code and plateau, lock_low_hz and lock_high_hz
   * - model
     - ``python3 -m model figures plant.json``
     - the model's figures
   * - cold start
     - ``python3 -m model coldstart plant.json`` at 195, 200 and 205 MHz
     - coldstart_us

Oscillator section
~~~~~~~~~~~~~~~~~~

Every oscillator run is pll_osc with bias_gen, and ``vctrl`` is driven through the loop filter: a
bench source sets ``vcp``, so ``vctrl`` sees R3 and its wires as in the loop. Driving ``vctrl``
through 10 Ohm instead raised band 9 at 0.6 V by 13.7 MHz (scratch runs, typ), because the
varactors then lose the ripple at twice the VCO frequency that R3 lets through. The offset code is
16, the sequencer's start, and a sweep in which the ILFD slips against the VCO fails. Both
tanks are kicked at the start (8 mA for 60 ps across the VCO's, 1 mA for 100 ps across the
ILFD's). Every oscillator run starts from one operating point, found once with the band inputs at
0 and passed to the later decks as ``.nodeset`` lines, so that ngspice does not step gmin in each.

The band search is the sequencer's: a binary search for the highest band at or below the target,
then the nearer of that band and the next. It runs for the two ends of the channel range and for
6.4 GHz side by side. The bands that calibration can pick are those from the first end's band to
the other's. Its runs share one ngspice session, ngspice held open on a pipe: between runs the
band inputs (dc sources through 1 kOhm) are altered, and each run is a fresh 0.65 ns transient at a
step of 2.75 ps from its own operating point, which starts from the nodesets. The frequency is
taken over the two VCO periods from 0.1 ns on, which read within 0.15 MHz of those from 0.4 ns
(scratch runs, typ).

The tuning curves come from one transient of every band in use. The bands run in the order that
sorts them by the inverse Gray code of their band code, so that most band changes move one bank
bit (6, 7, 5, 4, 10, 9, 8 for bands 4 to 10). Each band holds ``vcp`` at 0.1 V, then ``vcp``
takes ``vctrl`` up to 1.06 V and back to 0.1 V at 0.5 V/ns. ``vcp`` leads the ramp by the rate
times R3 times 1.75 pF, since a plain ramp through R3 and C3 would lag by the rate times R3 C3.
The lead is taken above C3 (1.43 to 1.50 pF), so ``vctrl`` passes both ends of the range by about
0.1 V (0.09 to 1.18 V at typ). The first band waits 3.5 ns for the VCO's bias and swing to settle,
and a band change waits 0.6, 1.2, 2.5 or 4 ns by the highest bank bit that it moves.

Every VCO period, between rising zero crossings of ``tankp`` - ``tankn``, is a record of its
frequency, the means over it of ``vctrl``, of ``tankp`` and of the charge into ``vctrl`` through
R3, and the amplitude of ``tankp``'s fundamental. A leg is one ramp of one band, and a figure of a
leg at a level is the least-squares parabola in ``vctrl`` through the three periods nearest the
level, with at least one on each side and none further than 0.3 V, at the level. The frequency,
swing and common mode at a level are the means of the up and down legs, which takes out the
ILFD's lag behind the sweep, since its sign is opposite on the two legs. Every period that a leg
keeps must have a time step of at most a fiftieth of its own period. The step is set from the
highest band's frequency at 0.6 V with 6 % for the reach above 0.95 V, and one step serves every
band, so that every band carries the same integration error.

The local Kvco at 0.3 to 0.9 V is the secant over the two neighbouring levels. C3 is the charge
into ``vctrl`` between the two levels of the operating band that bracket the operating ``vctrl``,
over the difference of the levels, with the charge the integral of (``vcp`` - ``vctrl``) / R3. It
holds both tanks' varactors at their swing and the 20 fF of wire at ``vctrl``. The operating point
is the band that the search gives for 6.4 GHz and the ``vctrl`` where its curve, taken linearly
between levels, reaches 6.4 GHz.

Detector and pump
~~~~~~~~~~~~~~~~~

``ref`` comes through 100 Ohm with 50 ps edges. ``fb`` is the output of a tspc_div2 clocked at
400 MHz through 100 Ohm, loaded by the detector, the fb/2 flop and 8 fF as in pll_core, and
``refb`` by the ref/2 flop. The filter carries the wires of pll_core at ``vcp`` and a capacitor
equal to the measured C3 at ``vctrl``, which holds the wires there. ``preset`` holds the detector
in reset and ``vcp`` at ``vref``, which is set to the run's ``vcp``, until 1 ns before the first
reference edge, because the detector's operating point otherwise started it with ``dn`` asserted.
A 1 GOhm shunt on every node gives the dynamic flops an operating point at once. A short run of
the divider alone with its loads first finds which clock edges turn ``fb`` on and its delay
(206 ps at typ), so that the reference edges can be placed against the ``fb`` edges.

Each sweep is one settling cycle at the first phase and two cycles at each of -60, -20, 20 and
60 ps. The fb/2 and ref/2 flops make the pump repeat every two cycles (the charge alternates by
about 4 fC at 20 ps, typ), so a phase's charge and its phase, measured at the detector's pins,
are each the mean of its two cycles. A cycle's charge is the integral of the pump current into
``vcp`` from a fifth of a period before the reference edge over one period, and the cycle must
hold one ``up`` and one ``dn`` pulse that overlap. The phases of the three sweeps differ by well
under a picosecond, and every row is interpolated onto their mean. The zero-charge phase is
interpolated between the two phases that bracket it, and must exist in every row.

The ripple run holds the phase at the zero-charge phase, interpolated in ``vcp`` to the operating
``vctrl``, for two cycles, and the fundamental at fref of ``vctrl`` is taken over the second after
the straight line between its ends is removed.

The pump currents that scale the swept charge to other codes are measured as the loop draws them.
cp and bias_gen hold ``vcp`` through 1 Ohm at 0.3, 0.6 or 0.9 V, with ``vref`` at the same voltage,
and the switch inputs come through 1 kOhm with 50 ps edges. The pump idles, then takes a 1.2 ns
``up`` pulse, and a 1.2 ns ``dn`` pulse starts in the last 0.2 ns of it, where both are asserted
as in the detector's reset. Each current is the mean from 0.6 to 0.8 ns after its pulse's leading
edge, a window in which its own switch alone is asserted. A code's current at a ``vcp`` is the mean
of the two. Every code and ``vcp`` is its own transient from its own operating point, 24 in one
ngspice run, because the amplifier that sets the up source follows a change of code or of ``vcp``
over microseconds. These operating points go straight to gmin stepping (``noopiter``), because
every one of them failed its direct Newton iterations.

ILFD
~~~~

The ILFD is injected by sines, not by the VCO. The lock edges must be found at one ILFD tuning,
and pll_osc cannot move the VCO's frequency without moving the ILFD's through the shared ``vctrl``.
Within one band the VCO also spans less than the ILFD's lock range. The sines have the VCO's
swing (the fundamental of ``tankp``) and common mode at the operating point, from the tuning sweep,
and come through the tank's impedance, the peak resistance of its ac sweep with the pair off
(89 Ohm at typ), which is what a small in-phase current meets while the tail current sets the
swing. The swing was measured with the ILFD on the tank, so the ILFD sees a little less than in the
loop. The input's phase is a piecewise-linear source, so a step in frequency keeps it continuous.
The ILFD runs at the operating band, with ``vctrl`` at the operating point through the filter.

A code is locked when the ILFD output's mean frequency over the last 1.25 ns of its time lies
within 1/256 of half the input's, half a count of the sequencer's 64-cycle window. Its count is
128 when locked, and 128 times that ratio, rounded down, when not. The trim is the sequencer's.
Every fourth code from 0 to 28 runs in one run, 4.5 ns for the first and 3 ns for each after it
(4.5 ns where offset bit 3 or 4 closes its switch). The plateau is the longest run of these codes
whose counts lie within 1 of each other and which holds 128, the lower of two equal runs. Each of
its edges is bisected in two steps, both edges in one run a step, and a code joins when its count
lies within 1 of the plateau's. The trimmed code is (low + high + 1) / 2 rounded down.

The lock edges run at the trimmed code in one ngspice session, in which the transient stops,
takes a new input frequency or code and goes on. Each side starts two steps of 0.5 % inside the
edge that the span of codes which counted exactly 128 suggests (0.53 % of frequency a code) and
steps outward, up to eight steps, until a step does not lock. The first side starts the session
at its first step and holds it for 4.5 ns. The second side first returns to 6.4 GHz for 4.5 ns,
where the ILFD must lock, because a jump from an unlocked edge does not pull in, then jumps to its
first step for 3.5 ns. Each later step lasts 2 ns. lock_low_hz and lock_high_hz are the last steps
of the locked steps from the first, so each is up to 0.5 % inside the edge. A side whose first
step fails runs again four steps further in. One whose steps all lock runs again from two steps
inside its last, because a jump close to the edge pulls in slowly: at slow a step 2.5 % out failed
when jumped to and held when stepped to. The session's step keeps 50 a period up to 8 % above
6.4 GHz.

The trim's runs and the lock edges share that one ngspice session, so the kit's models are read
once, not four times (0.5 to 0.8 CPU-seconds each). Each trim run is a fresh transient from 0 with
its offset code and input phase set by ``alter`` as its own deck would set them, and its ``iout``
was identical to the last digit to that of separate decks from the same operating point (scratch
runs, typ). The lock edges then start another fresh transient. Every ILFD deck starts its operating
point from the oscillator's, with the nodes of the ILFD, its coil and its flop renamed and the
VCO's left out. This takes 20 Newton iterations where gmin stepping took 861, and moved ``iout`` by
at most 2.5e-8 V over the 27 ns trim run (scratch runs, typ).

Figures of the bench
~~~~~~~~~~~~~~~~~~~~

The bench prints the model's figures unchanged, and these of its own (schematic):

.. list-table::
   :header-rows: 1

   * - figure
     - meaning
   * - kvco_min_mhz_v, kvco_max_mhz_v
     - least and largest local Kvco over the bands and 0.3 to 0.9 V
   * - kvco_ratio_max, kvco_ratio_band
     - largest ratio of the largest to the least local Kvco within one band, and that band
   * - pump_slope_low_ma, _mid_ma, _high_ma
     - charge slope across the zero-charge phase at ``vcp`` 0.3, 0.6 and 0.9 V
   * - pump_zero_low_ps, _mid_ps, _high_ps
     - zero-charge phase (fb minus ref) at the three ``vcp``
   * - pump_code
     - the operating band's code in model/icp_table.txt, at which the pump is swept
   * - ilfd_half_range_mhz, ilfd_detuning_mhz
     - output-referred lock half-range and detuning, as the model takes them
   * - ilfd_lock_low_ghz, ilfd_lock_high_ghz, ilfd_code, ilfd_plateau_low, ilfd_plateau_high
     - the lock edges, the trimmed code and the plateau's edges
   * - ilfd_source_swing_v, ilfd_source_ohm
     - the injecting sines' amplitude and source resistance
   * - ripple_uv, c3_ff
     - peak fref component of ``vctrl`` at lock, and C3
   * - r1_kohm, c1_pf, c2_pf, r3_kohm
     - the filter at the corner
   * - band_first, band_last, op_band, op_vctrl_v
     - the bands that calibration can pick, and the operating point
   * - cpu_PART_s
     - CPU seconds of each part, ngspice included

Results
~~~~~~~

The runs below are ``signoff sim signoff/hokan_lo.toml model`` at each corner (slow and fast under
scratch copies of that configuration, so that two could run side by side), on the commit "Model
bench: the band search's probe opens its own session when called alone", with model/icp_table.txt
at code 1 for every band and the loop filter's C2 at 0.2 pF. The block figures are schematic and
the first six rows are model figures.

.. list-table::
   :header-rows: 1

   * - figure
     - typ
     - slow
     - fast
   * - pm_deg (band, vctrl)
     - 66.2 (10, 0.6 V)
     - 62.3 (13, 0.6 V)
     - 69.2 (7, 0.6 V)
   * - pm_nominal_deg
     - 67.0
     - 63.8
     - 69.8
   * - bandwidth_mhz
     - 3.84
     - 3.86
     - 3.33
   * - gain_spread
     - 1.52
     - 1.72
     - 1.76
   * - spur_dbc
     - -70.5
     - -73.2
     - -73.3
   * - ilfd_corner_mhz
     - 143
     - 72
     - 168
   * - bands in use, operating band and vctrl
     - 4 to 10, 7 at 0.622 V
     - 7 to 13, 10 at 0.614 V
     - 1 to 7, 4 at 0.618 V
   * - kvco_min / kvco_max (MHz/V)
     - 458 / 621
     - 451 / 640
     - 448 / 616
   * - kvco_ratio_max (band)
     - 1.21 (8)
     - 1.27 (12)
     - 1.21 (1)
   * - pump_slope at 0.3 / 0.6 / 0.9 V (mA), code 1
     - 0.214 / 0.246 / 0.236
     - 0.183 / 0.227 / 0.202
     - 0.179 / 0.237 / 0.256
   * - zero-charge phase at 0.3 / 0.6 / 0.9 V (ps)
     - 13.7 / -1.1 / -1.6
     - 3.3 / -12.7 / -11.5
     - 19.3 / 8.9 / 5.3
   * - pump current at 0.6 V, code 0 / code 7 (mA)
     - 0.141 / 0.498
     - 0.130 / 0.456
     - 0.154 / 0.550
   * - ripple_uv
     - 204
     - 151
     - 150
   * - c3_ff
     - 1450
     - 1499
     - 1430
   * - R1 / C1 / C2 / R3
     - 5.60 k / 120.2 p / 0.22 p / 1.00 k
     - 6.27 k / 132.3 p / 0.24 p / 1.11 k
     - 5.00 k / 108.2 p / 0.20 p / 0.90 k
   * - ILFD code (plateau)
     - 18 (9 to 27)
     - 16 (10 to 22)
     - 17 (6 to 27)
   * - lock_low / lock_high (GHz)
     - 6.144 / 6.720
     - 6.272 / 6.560
     - 6.080 / 6.752
   * - ilfd_half_range_mhz / ilfd_detuning_mhz
     - 144 / -16
     - 72 / -8
     - 168 / -8
   * - ilfd_source_swing_v / ilfd_source_ohm
     - 0.357 / 86
     - 0.294 / 83
     - 0.445 / 96
   * - cpu_seconds
     - 211
     - 224
     - 196

The phase margin is at least 62 degrees at every corner, least at slow in band 13 at 0.6 V, where
the ILFD's half-range is narrowest (72 MHz). With the varactors' NMOS half on vss the local Kvco
varies by at most 1.27 to 1 within a band. The gain spread of 1.5 to 1.8 over every band and
``vctrl`` comes from that and from the pump's charge slope, which is 13 to 25 % lower at 0.3 V
than at 0.6 V. The pump currents of codes 0 to 7 at 0.6 V are 0.13 to 0.55 mA over the corners, as the
pump's own bench gives them.

The tuning sweep of the typ run on the commit "Model bench: sweep lead taken from 1.75 pF" (the
same oscillator decks) was compared with 12 ns runs of bands 4, 7 and 10 at each level alone, at
the sweep's time step and measured over their last 3 ns (scratch runs, typ). Every local Kvco of
the sweep lies within 1.1 % of the separate runs' (worst band 7 between 0.55 and 0.65 V). Bands 4
and 7 read within 1.1 MHz at every level, lowest at 0.85 and 0.95 V. Band 10, which follows band 4
after the 4 ns wait of a change that moves bank bit 3, reads 1.0 to 2.1 MHz low at every level,
which points to a slow drift after that change. That offset moves the operating ``vctrl`` by
about 4 mV where it falls in such a band and leaves the local Kvco as it is.

The charge slope that the model takes for another code is the swept slope times the ratio of the
pump currents. Sweeps at codes 1 and 2 (scratch runs, typ, with the table at code 0 and C2 at
0.8 pF) against the code 0 sweep scaled that way:

.. list-table::
   :header-rows: 1

   * - vcp
     - code 1 swept / scaled (mA)
     - code 2 swept / scaled (mA)
   * - 0.3 V
     - 0.230 / 0.238 (+3.5 %)
     - 0.285 / 0.303 (+6.2 %)
   * - 0.6 V
     - 0.257 / 0.257 (0.0 %)
     - 0.326 / 0.325 (-0.4 %)
   * - 0.9 V
     - 0.253 / 0.255 (+0.9 %)
     - 0.318 / 0.323 (+1.6 %)

At 0.6 and 0.9 V the scaled slope is within 1.6 %. At 0.3 V the swept slope rises less than the
current, and code 2 reads 6.2 % high there, outside the 5 % aimed at. The table now uses the swept
code in every band, so no scaled slope enters pm_deg at present.

.. list-table:: CPU seconds of each part
   :header-rows: 1

   * - part
     - typ
     - slow
     - fast
   * - band search, with the operating point
     - 13
     - 15
     - 12
   * - tuning sweep
     - 52
     - 54
     - 50
   * - pump sweeps, with the divider run
     - 56
     - 57
     - 50
   * - pump currents
     - 10
     - 7
     - 10
   * - ripple
     - 5
     - 5
     - 6
   * - ILFD trim
     - 41
     - 47
     - 40
   * - ILFD lock edges
     - 32
     - 36
     - 24
   * - filter, tank and model
     - 3
     - 2
     - 2

The bench takes 196 to 224 CPU-seconds a corner in these runs, two at a time on a machine shared
with other jobs (load 6 to 7 on 8 threads), which is over the bound of 200 at typ and slow. The CPU
seconds of a deck depend on that load: a typ run on the commit before, with the same figures, took
198.2, and the typ runs behind the pump-code table took 180.7 and 218.7 with the same figures. The
tuning sweep of 7 bands is one transient of 38.7 ns at typ and takes about a quarter of the bench,
as do the pump sweeps. The ILFD takes a third. Its
lock edges take a second round where a side's first step misses the edge, as at slow.

At the crossings, on the same bench code (``--at`` runs, schematic), fast at 1.14 V and 125 C gives
pm_deg 68.6 (band 7, 0.6 V), bandwidth_mhz 3.33 and spur_dbc -71.2, with bands 0 to 7 in use, in
187 CPU-seconds. Slow at -40 C stops in the tuning sweep. There the ILFD at offset code 16 slips
against the VCO in band 7, the lowest band in use, by about four cycles a nanosecond at every
``vctrl``, during the first band's wait as well as during the ramps, so no tuning curve is taken.
The tuning run would need each band's own trimmed offset code to cover that crossing.

CPU of the bench
~~~~~~~~~~~~~~~~

Nearly all of the bench's CPU is ngspice evaluating the kit's MOSFETs. In every run below the
matrix load took 85 to 90 % of the analysis, at about three Newton iterations a time point, so a
transient costs its time points times its MOSFETs: about 1.1 ms an iteration for the 101 MOSFETs of
the ILFD decks and 1.5 ms for the 129 of pll_osc. Each ngspice process also reads the kit's models
(0.5 to 0.8 CPU-seconds), and an operating point without nodesets goes to gmin stepping. The
figures below are from the decks of the typ run on 2c196f1, run again whole or for their first
8 ns with ``rusage`` (scratch runs), from that run's CPU of each part, and from the data files of
the slow run on 2c196f1.

.. list-table:: Characterisation runs before the cuts, by ngspice run
   :header-rows: 1

   * - part
     - ngspice run
     - typ
     - slow
   * - band search
     - oscillator operating point, its own process
     - 865 iterations of gmin stepping, 1.8 s
     - as typ
   * - band search
     - one probe, 0.65 ns at 2.75 ps, in one session
     - 262 points, about 1 s, 8 bands
     - 262 points, 9 bands
   * - tuning
     - one transient of every band in use
     - 38.65 ns, 13628 points at 2.87 ps, 3.0 iterations a point, about 60 s
     - 39.95 ns, 14169 points
   * - pump currents
     - 24 operating points and 24 transients of 2.05 ns in one process
     - 6438 iterations of gmin stepping (3.7 s) and 3240 points (4.8 s)
     - 3240 points
   * - ripple
     - operating point and 12.65 ns
     - 504 iterations (0.8 s) and 753 points (3.7 s)
     - 756 points
   * - ILFD trim
     - three processes: eight codes in 27 ns, then two codes a bisection round
     - 861 iterations of gmin stepping each, 9059 and twice 2523 points
     - 9059 and twice 3023 points
   * - ILFD lock edges
     - one session
     - 861 iterations of gmin stepping, 26.5 ns, 9238 points, about 34 s
     - 32.5 ns, since the low side ran twice

Three cuts keep every measured waveform to within 2.5e-8 V, and were made on 5eca3b5:

- The ILFD's four processes became one session, and its operating points start from the
  oscillator's (see ILFD above). This removes three reads of the models and about 3,400 iterations
  of gmin stepping a bench.
- The tuning run, the ILFD runs and the pump current runs save only the vectors that the bench
  reads, where ngspice otherwise keeps every node and branch at every point. This took 2 to 4 % off
  the analysis of 8 ns of the tuning deck and 4 to 12 % off the 27 ns ILFD run (scratch runs, typ,
  two of each).
- The slip check of the tuning run finds the crossings once, not once a leg, which took 0.6
  CPU-seconds of Tcl at typ.

Every figure that the bench prints was the same to its last digit at typ, slow and fast before and
after these cuts (runs below). The one difference seen in the logs is code 12 of the slow trim, whose
ratio lies on the lock rule's bound: it read locked in these runs and 128 unlocked in a scratch
run of the ILFD parts, and it counts 128 either way, so the plateau does not move.

.. list-table:: CPU seconds of the six parts (band search, tuning, pump currents, ripple, ILFD trim and lock edges), and of the bench
   :header-rows: 1

   * - run
     - typ
     - slow
     - fast
   * - CI run of 30fa99e, whose bench code and figures are those of 2c196f1
     - 205.7, bench 282.2
     - 217.8, bench 304.0
     - 204.4, bench 281.8
   * - 2c196f1, scratch runs at 20:58, typ and slow side by side
     - 183.6, bench 256.6
     - 191.9, bench 266.2
     -
   * - 2c196f1, scratch runs from 22:00, each beside the run of e1278ed below
     - 216.8, bench 297.1
     - 182.4, bench 244.0
     - 162.2, bench 234.3
   * - 5eca3b5, scratch runs at 21:29, typ and slow side by side
     - 160.4, bench 232.5
     - 186.8, bench 262.9
     -
   * - e1278ed (the bench code of 5eca3b5), scratch runs beside those of 2c196f1
     - 205.0, bench 285.8
     - 175.2, bench 239.9
     - 180.4, bench 252.1

The same bench code took 183.6 and 216.8 CPU-seconds for the six parts at typ in two runs an hour
apart, on this machine shared with other jobs (load 4 to 7.5 on 8 threads), and the band search,
which these cuts leave as it was, took 13.4 and 16.2 in two runs side by side at slow. Side by side,
the cuts took 5.4 % off the six parts at typ and 3.9 % at slow, and the fast run of e1278ed took
11 % more than its neighbour. The ILFD parts alone, run twice side by side on the typ operating
point of 2c196f1 (scratch runs), took 88.5 and 86.7 CPU-seconds against 89.8 and 99.2 before, 7 %
less on the mean, which is what the removed work predicts. The cuts are therefore about 5 % of the
six parts: about 7 CPU-seconds of the ILFD parts in each model bench and each loop bench, and 1 to
2 of the model bench's tuning run, near 1.2 CPU-minutes over the nine runs of these parts in CI.
The aim of a third is not met.

Cuts that were tried and not kept:

- A probe run that stops once its two periods are in, through ngspice's ``stop when`` and
  ``resume``, moved every band by up to 0.6 MHz, because each stop starts the time step afresh, and
  took 14.8 CPU-seconds for the band search against 13.1 (scratch runs, typ). The third edge after
  0.1 ns falls at 0.52 to 0.58 ns at every corner, so a shorter fixed stop would save at most a
  tenth of the probes.
- Nodesets for the 24 pump current runs, from one operating point, left 14 of them to gmin stepping
  (4335 iterations against 6438, scratch run, typ), and were not kept.
- The tuning sweep's first band waiting 2.5 ns instead of 3.5 ns (1 ns of 38.65, and 1 ns of the
  loop bench's 7.34 ns) read within the spread of a sweep started at 4.5 ns at typ and slow, but at
  fast left the first band up to 0.53 MHz off the 4.5 ns sweep where every other band lay within
  0.09 MHz (runs of the tuning part on the operating points of the fast run on 2c196f1, and a
  scratch run of the bench at fast). A 1.5 ns wait left the first band up to 0.57 MHz off at typ.
  The wait stays 3.5 ns.
- A sweep from 0.16 to 0.96 V instead of 0.1 to 1.06 V (11 % fewer points) moved single tuning
  points by up to 0.87 MHz and local Kvco by up to 7.9 MHz/V, three times what a sweep started
  1 ns later moves them (0.29 MHz, 4.6 MHz/V, typ), because ``vctrl`` turns closer to the top
  level. The range stays.
- The ILFD's code and frequency times leave no margin to cut: in the typ trim, code 12 read locked
  only in the last 1.25 ns window of its 3 ns, code 16 only from 2.25 ns of its 4.5 ns, and code 28
  was still moving from 143 to 131 at the end.
- Every side of the lock edges from a fresh transient at its first step, as the first side already
  starts, gave the same steps and edges at typ and slow and took 23 ns of ILFD against 26.5 at typ
  and 25.5 against 32.5 at slow (scratch runs of the ILFD parts on the operating points of the runs
  on 2c196f1). It drops the return to 6.4 GHz at the trimmed code, which is the bench's only check
  that this code locks there, so it was not kept.
- The band waits of the sweep were not shortened, since band 10 already reads low after the 4 ns
  wait of a bit 3 change. Every device of the decks is the block measured, its load or its bias as
  in the loop, so none was taken out.

Design failures of the bench
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

- Pump currents from dc sweeps with ``up`` or ``dn`` held on read 0.7 to 1.8 mA at every code (typ
  and fast runs on main), where the pump's bench gives 0.13 to 0.49 mA. The amplifier that holds
  the dummy node at ``vcp`` sets the up source's gate through a slow loop, which a held switch
  breaks, so the amplifier drives the source to its limit. The currents now come from short pulses
  with the pump otherwise idle.
- The staircase of levels took 112 CPU-seconds at typ for 56 levels in 77 ns of pll_osc. The tuning
  curves now come from one swept transient, which took 50 to 54 CPU-seconds for 56 levels in the
  runs above.
- With the sweep's lead taken from 1.55 pF the slow corner's down legs stopped up to 0.18 V short
  of the low end, so no period lay below 0.25 V and the bench stopped (slow, before the varactors'
  NMOS half moved its body to vss). The lead is now taken from 1.75 pF, above C3 at every corner.
- A sweep at 0.6 V/ns moved a local Kvco by up to 1.5 % from the separate runs, against 1.1 % at
  0.5 V/ns (scratch runs, typ). The rate stays 0.5 V/ns.
- All sixteen bands stepped through in one run at 0.6 V, 0.85 ns a band, read band 6 at 6074 MHz
  and band 12 at 6151 MHz (scratch run, typ), below bands 3 and 4. A bank switch that closes waits
  for its nodes to discharge through the bank's resistors, which takes nanoseconds. The search runs
  each band from the operating point, and the sweep waits after every band change.
- With ``vctrl`` driven through 10 Ohm the VCO ran 13.7 MHz above the same run through 1 kOhm
  (band 9, 0.6 V, scratch runs, typ). ``vctrl`` now comes through the filter's own R3.
- Separate runs at a 2.85 ps step read about 0.4 MHz above a staircase at 2.95 ps. This is the
  trapezoidal rule's own slowing of an oscillator, (w h)^2 / 12 of its frequency, about 0.12 % at a
  fiftieth of a period, which every oscillator figure of the project carries. The sweep and the
  separate runs are compared at the same step.
- The detector's operating point started it with ``dn`` asserted, so that the first cycles of a
  sweep carried a large down charge and the ripple read 4 mV (typ). Preset now holds the detector
  until a nanosecond before the first reference edge.
- Without a shunt the pump decks' operating point took 6 to 8 CPU-seconds of gmin and source
  stepping each, because of the dynamic nodes of the three tspc_div2. The shunt also changed which
  clock edges the divider follows, which made the first sweep miss its phases by a clock period;
  the divider's own run now finds that first.
- An ILFD lock rule of 0.1 % in frequency over 1.25 ns read the ILFD at its trimmed code as unlocked
  while it was still pulling in, 2.5 ns after its start (typ). The rule is now half a count.
- With both lock-edge sides in one run, the high side started from the low side's unlocked end and
  did not pull in within 3.5 ns, and at another trim the return to the trimmed input did not lock
  within 3.5 ns either (typ). The second side now starts from the trimmed input held for 4.5 ns.
- A nodeset on the ILFD decks' ``phase`` node stopped ngspice before the operating point, since
  KLU cannot add the diagonal entry of a node that only a voltage source drives ("The needed
  element doesn't exist in the matrix"). The ILFD's nodesets now come from the oscillator's
  operating point, which has no such node.

Not run
~~~~~~~

The bench was run at typ, slow and fast and at the two crossings above, without mismatch. The
tuning sweep was compared with separate runs at typ alone, in three of its seven bands, and the
scaled charge slope with sweeps at other codes at typ alone, before C2 was cut to 0.2 pF. The ILFD
is injected by sines, and each offset code is judged over nanoseconds where the sequencer counts
over 640 ns, so a code that is still pulling in, or one that slips slowly near an edge, may read
otherwise than the sequencer would read it. The model's ``step`` command and jitter are not run by
this bench. The loop bench, which calls the same band search, tuning, trim and lock-edge procedures,
was not run on the ILFD session and its nodesets.
