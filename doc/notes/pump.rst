Detector, charge pump and loop filter (pfd, cp, loop_filter)
============================================================

The detector compares ``ref`` with ``fb`` and drives a current-steering charge pump, which charges
the third-order passive filter on ``vcp``. The filter's output ``vctrl`` tunes the VCO and the ILFD.
Every figure below is a schematic figure from ngspice. The runs are named by deck and corner, and the
corners are those of the configuration: typ (tt, 1.2 V, 27 C), slow (ss, 1.14 V, 125 C, res and cap
wcs), fast (ff, 1.26 V, -40 C, res and cap bcs), cold (ss, 1.14 V, -40 C, wcs) and hot (ff, 1.14 V,
125 C, bcs). Unless a line says otherwise, bias came from the bias_gen leaf and the pump code was 3.

Phase-frequency detector (pfd)
------------------------------

The detector is the nine-gate tristate NAND detector. On each side an input gate and a two-gate latch
set the side on the rising input edge, and a three-input output gate asserts its pulse. A four-input
NAND ends both pulses once both sides are set. Two inverters delay the reset, so the two pulses
overlap for about 180 ps at typical when the inputs are aligned. The overlap keeps the pump out of the
dead zone at the fast corner, where it is 124 ps. The second reset inverter is a NOR with
``preset``, so that preset holds the detector in reset with both outputs low. Its series PMOS only
sets the end of the reset, not the pulse.

Each output gate drives two paths of three stages. One path starts with an inverter and the other with
an always-on pass gate, which has about the delay of an inverter, so that ``up`` and ``upb`` (and
``dn`` and ``dnb``) switch together. The last stages are deliberately skewed. The ``up`` and ``upb``
drivers have a strong pull-down, so that their crossing is low and the two PMOS steering switches are
never off together. The ``dn`` and ``dnb`` drivers have a strong pull-up for the NMOS switches. With
symmetric drivers both PMOS switches were nearly off at the crossing, the source node of the pump
jumped by 0.2 V on every edge and the kick reached the source gate.

``ref`` and ``fb`` each enter through one inverter, so that the two sides see the same input. The
buffered reference for the ref/2 flop (``refb``) has its own three inverters from the ``ref`` pin, so
its load is not on the detector's signal path. It rises about 100 ps after the falling reference
edge.

.. list-table:: Ports
   :header-rows: 1

   * - port
     - direction
     - use
   * - vdd, vss
     - supply
     - 1.2 V
   * - ref, fb
     - input
     - 195 to 205 MHz clocks, rising edge active
   * - preset
     - input
     - 1 holds the detector in reset
   * - up, upb
     - output
     - asserted (``up`` high) from the ``ref`` edge to the reset, drive the PMOS steering switches
   * - dn, dnb
     - output
     - asserted (``dn`` high) from the ``fb`` edge to the reset, drive the NMOS steering switches
   * - refb
     - output
     - inverted, buffered ``ref`` for the tspc_div2 that makes the logic clock

.. list-table:: Sizes (all lengths 0.13 um)
   :header-rows: 1

   * - devices
     - width n / p (um)
     - reason
   * - IR, IF
     - 1 / 2
     - input inverters, the same on both sides so that the pins match
   * - RA to RC, FA to FC
     - 1 / 1
     - input gates and latches, small and fast
   * - RU, FD
     - 3 / 2
     - output gates, three-high stack, drive both output paths
   * - RS
     - 4 / 2
     - reset gate, four-high stack, fast enough for a short reset
   * - D1, D2
     - 0.5 / 1, 2 / 4
     - reset delay, and the driver of the six reset inputs
   * - D3
     - 0.5 / 8
     - the preset input of the reset NOR, its PMOS twice MPD2 so that MPD2 sets the edge
   * - UA, UT, DA, DT
     - 1 / 2
     - first stages, the same on both sides
   * - UB, UE, DB, DE
     - 1.5 / 3
     - taper to the last stage
   * - UC, UF
     - 6 / 6
     - drive the 32 um PMOS switches, strong pull-down for a low crossing
   * - DC, DF
     - 2 / 12
     - drive the 16 um NMOS switches, strong pull-up for a high crossing
   * - B1 to B3
     - 0.5 / 1 to 2 / 4
     - ``refb`` chain, light on the ``ref`` pin, drives the flop's clock input

Wire loads of 1 fF a pin plus 0.1 fF per um are placed on ``rstd`` (6.5 fF) and on the five outputs
(3 fF each). The detector draws 0.16 mA from the supply at 200 MHz with the pump's switch gates as its
load (scratch deck, typ), against a budget of 0.15 mA.

Charge pump (cp)
----------------

The pump steers two fixed currents. A PMOS source (MPU) feeds node ``src_up``, from which MSU passes
it to ``vcp`` while ``upb`` is low and MSUD passes it to the dummy node ``vdum`` otherwise. An NMOS
sink (MNS) pulls node ``snk_dn`` through MSD from ``vcp`` while ``dn`` is high, and through MSDD from
``vdum`` otherwise. Outside the pulses both currents flow through ``vdum``.

The sink is mirrored from ``ib_cp``. The diode MN0 takes the 50 uA in eight fingers, and the sink is
built from the same fingers: 104 for the 0.65 mA base and 16, 32 and 64 for the three code bits (0.1,
0.2 and 0.4 mA). The code switches the gates of the bit segments (pass gate to the bias line, or a
pull-down), so no switch sits in series with the output current and the headroom at 0.3 V is kept.

The source is not mirrored. A replica branch, a quarter of the main branch, holds MPR, an always-on
copy of MSU, an always-on copy of MSD and a quarter of every sink segment. Its middle node is
``vrep``. An amplifier compares ``vrep`` with ``vcp`` and drives the gate of MPR and, through a pass
gate of some kilohms and a 4 pF capacitor to vdd, the gate of MPU. The loop sets the source current
equal to the sink current at the output voltage, so up and down match at every control voltage and
corner, also where MPU leaves saturation at 0.9 V on the slow corner. A 1 pF Miller capacitor from the
amplifier output to ``vrep`` compensates the loop. The pass gate and the 4 pF capacitor keep the
switching kicks of ``src_up`` away from the amplifier, which otherwise took more than eight reference
cycles to settle from them.

The dummy node is not driven. Because both currents flow through it and they match at ``vcp``, it
settles at ``vcp`` by itself, with a time constant of a few nanoseconds set by its 1 pF capacitor and
the output conductance of the two branches. The amplifier therefore holds the replica node, not the
dummy node, at the output voltage.

The amplifier has an NMOS pair and a PMOS pair in parallel, each with a 20 uA tail from ``ib_amp``,
so that its input works from 0.3 to 0.9 V at 1.14 V. Diode loads and two cross mirrors add the two
pairs' currents into one output stage that swings close to both rails.

In preset the pump keeps running exactly as in use. The detector is held in reset, so both currents
flow through the dummy node, and a pass gate (MNPV and MPPV) ties ``vcp`` to ``vref``.
When preset falls the pass gate opens and the detector leaves reset, and the first edges meet a pump
that is already balanced. The pass gate charges C1 through R1, so C1 settles to ``vref`` with a time
constant of 0.73 us at typ and up to about 1.2 us at ss, 1.14 V and -40 C, which the calibration sequence must
allow for before it trusts a count. At half the present width the pass gate had 7.7 kOhm at ss, 1.14 V
and -40 C (scratch deck of the plan review), which doubled that time constant.

.. list-table:: Ports
   :header-rows: 1

   * - port
     - direction
     - use
   * - vdd, vss
     - supply
     - 1.2 V
   * - up, upb, dn, dnb
     - input
     - from the detector
   * - icp2, icp1, icp0
     - input
     - static code, current 0.65 + 0.1 x code mA
   * - preset
     - input
     - 1 holds ``vcp`` at ``vref`` (the detector is held in reset by the same signal)
   * - vref
     - input
     - target voltage in preset (0.6 V in calibration)
   * - ib_cp, ib_amp
     - bias
     - 50 uA each from bias_gen, sunk by the diodes MN0 and MNA
   * - vcp
     - output
     - pump output to the loop filter

.. list-table:: Sizes
   :header-rows: 1

   * - devices
     - size (um)
     - reason
   * - MN0, MNS, MNR
     - fingers of 1.5 / 0.5
     - 6.25 uA a finger, low saturation voltage for 0.3 V, long for matching
   * - MPU, MPR
     - 128 / 0.26, 32 / 0.26
     - 1.35 mA at 0.9 V on the slow corner with the gate near 0.3 V
   * - MSU, MSUD, MSUR
     - 32, 32, 8 / 0.13
     - 0.14 V drop at 1.35 mA on the slow corner
   * - MSD, MSDD, MSDR
     - 16, 16, 4 / 0.13
     - 0.07 to 0.13 V drop at 0.3 V; a 48 um switch raised the error at 0.3 V to 39 ps
   * - CG, CC, CDUM
     - 4, 1, 1 pF
     - source gate filter behind the always-on pass gate PG, Miller capacitor, dummy node hold
   * - PV
     - 8 / 16 (n / p)
     - preset pass gate, about 0.5 kOhm at typ and 3.8 kOhm at ss, 1.14 V and -40 C
   * - amplifier pairs
     - 4 / 0.5 (n), 8 / 0.5 (p)
     - low gate voltage, so each pair reaches its end of the range
   * - amplifier PMOS loads
     - 16 / 0.5
     - keep the NMOS pair saturated at 0.9 V and 1.14 V
   * - GC, G0 to G2
     - 4 / 8, 2 / 4
     - pass gates to the sink gates, wide so that steering kicks do not move them (GC is always on)

The pump draws 1.36 mA at typical and code 3 with ``vcp`` at 0.6 V, the two 50 uA bias inputs
included: 0.94 mA of pump current, 0.24 mA of replica and about 0.08 mA in the amplifier. At code 7 it
draws 1.80 mA (scratch dc deck, ideal 50 uA bias).

Loop filter (loop_filter)
-------------------------

C2 (0.8 pF, one cap_cmim of 23.09 um square) sits from ``vcp`` to vss. R1 (5.6 kOhm, rppd 1 um by
21.52 um) and C1 (120 pF) form the zero. C1 is sixteen cap_cmim cells of 70.71 um square (7.5 pF
each, under the cell's 8 pF limit, about 0.08 mm2). C1 was 75 pF in the plan; the loop's slow tail
made it 120 pF (see the loop notes). R3 (1 kOhm, rppd 1 um by 3.62 um) leads to ``vctrl``,
where the varactors of the VCO and the ILFD form C3. Wire loads of 9, 47 and 5 fF sit on ``vcp``,
the zero node and ``vctrl``.

.. list-table:: Filter values (scratch ac and dc decks with ten C1 cells; C1 and the zero scaled to sixteen)
   :header-rows: 1

   * - element
     - typ, 27 C
     - wcs, 125 C
     - bcs, -40 C
   * - R1 (kOhm)
     - 5.60
     - 6.27
     - 5.00
   * - R3 (kOhm)
     - 1.00
     - 1.11
     - 0.90
   * - C1 (pF)
     - 120.2
     - 132.2
     - 108.2
   * - C2 (pF)
     - 0.80
     - 0.88
     - 0.72
   * - zero (MHz)
     - 0.24
     - 0.19
     - 0.29

Testbench
---------

``tclsh bench/run.tcl pump`` runs the detector, pump, filter and bias_gen. ``ref`` and ``fb`` are
200 MHz piecewise-linear clocks with 50 ps edges through 100 Ohm. The ``refb`` output is loaded with
the gate area of the tspc_div2 clock input and 5 fF, and the unused bias outputs with NMOS diodes.
The pump code is 3 (0.95 mA nominal). The detector's latches are started idle by initial conditions
on their nodes, because the operating point otherwise picks either state.

The filter is held at each control voltage by initial conditions on its three nodes, and ``vctrl``
carries a 0.7 pF cap_cmim in place of the varactors. Running the VCO and ILFD would cost far more
than the bench's CPU budget, and the charge per cycle near the zero offset moves ``vctrl`` by well
under 1 mV over the run. A 0 V source senses the pump output current.

At each of 0.3, 0.6 and 0.9 V the ``fb`` edge is offset by -60, -20, +20 and +60 ps, each for two
cycles after one settling cycle. The pump charge of each offset's second cycle is integrated over a
window from 1 ns before the reference edge to 4 ns after it, and the cycle must show exactly one
``up`` and one ``dn`` pulse that overlap. The zero-charge offset is interpolated between the two
offsets that bracket it. The static phase error is that offset: it is the delay of ``fb`` behind
``ref`` at lock, positive when ``fb`` lags. spe_ps is the largest magnitude of the three.

The ripple (peak to peak on ``vctrl`` over the third cycle) is taken at 0.6 V with ``fb`` at the
zero-charge offset. The pump currents and the reset overlap come from a run with ``vcp`` held at 0.6 V
by a source through 1 Ohm: ``ref`` leads by 1.5 ns for two cycles, the inputs are aligned for one
and ``fb`` leads by 1.5 ns for two. The current is averaged from 0.6 to 1.2 ns after the leading edge,
and the reset overlap is the time both ``up`` and ``dn`` are above vdd/2. One run takes 42 to 65 CPU
seconds.

Results
-------

.. list-table:: pump bench, one run per corner
   :header-rows: 1

   * - corner
     - spe_ps
     - low / mid / high (ps)
     - ripple_mv
     - icp_up_ma / icp_dn_ma
     - reset_ps
   * - typ
     - 9.7
     - 9.7 / 5.6 / 2.1
     - 0.86
     - 0.949 / 0.955
     - 177
   * - slow
     - 11.8
     - 11.8 / 9.4 / 1.9
     - 1.78
     - 1.090 / 1.103
     - 248
   * - fast
     - 11.0
     - 11.0 / 4.8 / 2.2
     - 1.65
     - 0.920 / 0.927
     - 124
   * - cold
     - 6.6
     - 3.9 / 6.6 / 3.7
     - 1.09
     - 0.548 / 0.562
     - 239
   * - hot
     - 19.2
     - 19.2 / 8.5 / 3.4
     - 2.00
     - 1.602 / 1.621
     - 156

The pump current follows bias_gen's output, which is 50.8 uA at typ, 62.3 at slow, 46.8 at fast,
31.6 at cold and 87.0 at hot (scratch operating point of bias_gen with diode loads). With an ideal 50 uA bias at typical, 35 uA gave spe_ps 11.4 and 65 uA gave 14.2 (pump
bench, earlier sizes with a 2 pF source-gate capacitor).

Mismatch runs ten samples at each corner in CI. In the CI run of 2026-12-20 (commit "Pump runs
unchanged in preset, C1 at 120 pF") the row static_phase_error was met at all three: the largest
spe_ps was 41.1 ps at typ, 48.5 ps at slow and 40.3 ps at fast (sample 7 each time, at 0.3 V). The
row pump_release was met with 4.3, 3.8 and 4.7 ps, and the largest reset overlap was 190, 265 and
133 ps. Before the preset change the largest spe_ps was 41.0, 42.4 and 44.1 ps; removing devices
reorders the mismatch draws, so the samples are not the same circuits. The detector dominates: with the pump's switch-gate loads alone, its up-minus-down pulse
width has a standard deviation of 9.5 ps over 12 seeds (scratch deck, typ), shared about equally by
the input gates and latches, the output gates and the output stages. Widening those gates four
times and the stages three times brought it to 7.0 ps at 0.44 mA of detector current; this was not
adopted.

.. list-table:: Pump current in mA by code, dc with an ideal 50 uA bias (scratch dc deck)
   :header-rows: 1

   * - code
     - typ 0.3 / 0.6 / 0.9 V
     - slow 0.6 V
     - fast 0.6 V
   * - 0
     - 0.591 / 0.662 / 0.674
     - 0.636
     - 0.696
   * - 3
     - 0.850 / 0.943 / 0.960
     - 0.902
     - 0.994
   * - 7
     - 1.184 / 1.301 / 1.325
     - 1.238
     - 1.376

The steps at 0.6 V and typical are 0.091 to 0.095 mA, and code 7 is 4 % short of 1.35 mA because of
the down switch's drop. At 0.3 V the sink is partly in triode and gives 10 % less.

Up and down currents match within 0.6 % from 0.3 to 0.9 V at typ, slow, fast and cold for codes 3
and 7, except 1.7 % at slow, code 7 and 0.9 V, and 1.5 % at hot, code 3 and 0.9 V. The replica
node follows ``vcp`` within 9 mV (scratch dc deck, static switches). At slow, code 7 and 0.9 V the
source node is at 1.041 V: MPU has 0.10 V and MSU 0.14 V, and the amplifier holds the source gate at
0.32 V.

Near the zero offset the pump charge rises 0.7 to 1.4 fC per ps of offset, against 0.95 mA of dc
current: about 0.73 at 0.3 V, 1.2 at 0.6 V and 1.1 at 0.9 V at typical (pump bench sweeps, typ, slow
and fast). The switching edges, not the dc current, set the gain for small phase errors.

Preset was run with the detector clocked at 200 and 190 MHz, code 3, and ``vcp`` started at 0.3 or
0.9 V (scratch deck, ideal 50 uA bias). 100 ns after preset rises, the mean of ``vctrl`` over a
reference cycle is within 3.3 mV of a 0.6 V ``vref`` at typ, slow and fast, from either end. The
switches' gate charge leaves 11 to 16 mV peak to peak on ``vctrl`` while the detector runs. A 0.9 V
``vref`` is reached within 9 mV at typ and fast and 23 mV at slow by 100 ns, and 0.3 V within 1 mV.

Design failures
---------------

- A PMOS source mirrored from the bias gave 0.56 mA up against 0.83 mA down at slow, 0.9 V and
  code 7 (scratch dc deck), because 1.14 V leaves it no headroom. The replica loop replaced the
  mirror.
- With the up source's gate tied to the amplifier, the switching kicks of ``src_up`` moved it by
  30 mV and the charge per cycle was still drifting after eight cycles (pump bench, typ). The pass
  gate and the capacitor on the source gate fixed it, and raising that capacitor from 2 to 4 pF took
  the typical error at 0.3 V from 13.1 to 9.7 ps.
- Four weak inverters in the reset path gave 550 ps of overlap. Two minimum inverters gave a 100 ps
  internal pulse that the output stages lost, a dead zone at typical. Larger output gates and a
  stronger reset driver gave 177 ps.
- In preset the first design held ``vrep`` and let ``vcp`` sag 17 mV across the pass gate while C1
  charged, and detector pulses moved ``vcp`` by 150 mV through the dummy short. The amplifier now
  reads ``vcp`` in preset, and the main currents are switched off.
- The preset of the first design, with the main currents off and the source gate parked at vdd
  behind CG, recovered in tens of nanoseconds after release while the sink recovered at once, so the
  whole loop saw a pump that sank current on every up pulse (loop bench, typ). The pump now runs
  unchanged in preset, the detector is held in reset, and a pass gate ties ``vcp`` to ``vref``. The
  row pump_release guards it.
- The first preset NOR doubled the reset driver's PMOS to 8 um, which loaded the first reset inverter
  and lengthened the reset overlap from about 177 to 230 ps at typ; the worst static phase error over
  ten seeds rose to 48.7 ps (pump bench, typ). MPD2 went back to 4 um with the series MPD3 at 8 um,
  which gave 164 to 190 ps and 40.7 ps.
- A series switch to turn the main sink off in preset cost 16 % of the pump current through source
  degeneration (pump bench, typ). Gate switching replaced it.
- Minimum pass gates on the sink gates let the dummy node's swing after long pulses raise the down
  current in the held run by 10 % (pump bench, typ). Wider pass gates brought the
  up and down currents within 1.2 %.
- At the fast corner the operating point started the detector with both outputs asserted, one cycle
  out of step. The bench now sets the latch nodes by initial conditions and checks each measured cycle.
- ngspice failed with a time step too small at the end of some runs when the maximum step divided
  the run. The bench uses a maximum step of 19.7 ps.

Not run
-------

The pump bench stands a capacitor in for the varactors on ``vctrl`` and gate loads for the tspc_div2
on ``refb``; the whole loop with these cells is run by the loop bench (loop notes). Noise was not
simulated.
