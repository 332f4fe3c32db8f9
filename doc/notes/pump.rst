Detector, charge pump and loop filter (pfd, cp, loop_filter)
============================================================

The detector compares ``ref`` with ``fb`` and drives a current-steering charge pump, which charges
the third-order passive filter on ``vcp``. The filter's output ``vctrl`` tunes the VCO and the ILFD.
A unity-gain buffer holds the pump's dummy node at ``vcp``, and a replica branch held at the filter's
C1 node matches the up current to the down current. Together the two cells hold 124 MOSFETs (72 in
the detector and 52 in the pump), against 141 in the first cut.

Every figure below is a schematic figure from ngspice, and each names its run. The corners are those
of the configuration: typ (tt, 1.2 V, 27 C), slow (ss, 1.14 V, 125 C, res and cap wcs) and fast (ff,
1.26 V, -40 C, res and cap bcs). The crossings are cold (ss, 1.14 V, -40 C, wcs), hot (ff, 1.14 V,
125 C, bcs), ss_bcs (the slow corner with bcs passives) and ff_wcs (the fast corner with wcs
passives). Bias comes from the bias_gen leaf, and the pump code is 0 unless a line says otherwise.

Phase-frequency detector (pfd)
------------------------------

The detector is the nine-gate tristate NAND detector. On each side an input gate and a two-gate latch
set the side on the rising input edge, and a three-input output gate asserts its pulse. A four-input
NAND ends both pulses once both sides are set. Two stages delay the reset: an inverter whose output
carries a small cap_cmim, and a NOR with ``preset``, so that preset holds the detector in reset with
both outputs low. The pulses overlap for about 185 ps at typical and 120 ps at the fast corner, which
keeps the pump out of the dead zone.

Each output gate drives two paths of two stages. One path starts with an inverter and the other with
an always-on pass gate, which has about the delay of an inverter, so that ``up`` and ``upb`` (and
``dn`` and ``dnb``) switch together. The main switches are driven through the same number of stages
on both sides: ``upb`` through two inverters and ``dn`` through the pass gate and one inverter. The
last stages of the down side are skewed to a strong pull-up for the NMOS switches.

The two input inverters are sized apart on purpose. ``ref`` arrives with a sharp edge (40 ps from 10
to 90 % in the bench), while ``fb`` comes from the ``qb`` output of the last tspc_div2 stage, whose
rising edge takes about 165 ps at typ, 226 ps at slow and 119 ps at fast (pump bench, sweep at 0.6 V
without mismatch, commit f065ae6). The ``fb`` inverter has a low threshold (3 um NMOS) so that it
switches early on the slow edge, and the ``ref`` inverter a high one (4 um PMOS). With equal
inverters the bench put the zero 24 ps early at typical, and the ``qb`` edge moved it another 14 ps
at typ and 18 ps at slow (design failures below). ``refb`` has its own inverter from the ``ref``
pin, so the ref/2 flop's load is not on the detector's signal path.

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
     - inverted ``ref`` for the tspc_div2 that makes the logic clock

.. list-table:: Sizes (all lengths 0.13 um)
   :header-rows: 1

   * - devices
     - width n / p (um)
     - reason
   * - IR
     - 1 / 4
     - high threshold for the sharp reference edge
   * - IF
     - 3 / 2
     - low threshold for the slower ``qb`` edge of the tspc stage
   * - B
     - 1 / 2
     - ``refb`` from the pin, drives the flop's clock input
   * - RA, FA
     - 2 / 2
     - input gates, each drives four gate inputs
   * - RB, RC, FB, FC
     - 1 / 1
     - latches, small and fast
   * - RU, FD
     - 3 / 2
     - output gates, three-high stack, drive both output paths
   * - RS
     - 4 / 2
     - reset gate, four-high stack
   * - D1, CRD
     - 0.5 / 1, 2 um square cap_cmim
     - reset delay
   * - D2, D3
     - 2 / 4, 0.5 / 8
     - reset NOR with ``preset``, D3's PMOS twice D2's so that D2 sets the edge
   * - UA, DA, UT, DT
     - 1 / 2
     - first stages and pass gates, the same on both sides
   * - UB, UE
     - 4 / 4
     - drive the 16 um PMOS switches
   * - DB, DE
     - 1.5 / 6
     - drive the 20 um NMOS switches, strong pull-up

Wire loads of 1 fF a pin plus 0.1 fF per um are placed on ``rstd`` (6.5 fF) and on the five outputs
(3 fF each). The detector draws 0.124 mA at 200 MHz with aligned inputs and the pump as its load
(scratch deck, typ), within its budget of 0.15 mA.

The lock_det bench, which carries its own detector, gives thresholds of 225.0 ps (lead) and
271.9 ps (lag) at typ with the 3 um fb NMOS, the same as before the change (signoff sim at commit
4fbbb26, 60.1 CPU-seconds).

Charge pump (cp)
----------------

The pump steers two currents. A PMOS source (MPU) feeds node ``src_up``, from which MSU passes it to
``vcp`` while ``upb`` is low and MSUD passes it to the dummy node ``vdum`` otherwise. An NMOS sink
pulls node ``snk_dn`` through MSD from ``vcp`` while ``dn`` is high, and through MSDD from ``vdum``
otherwise. Outside the pulses both currents flow through ``vdum``. A unity-gain buffer holds
``vdum`` at ``vcp``, and a replica branch, held at the filter's C1 node by an amplifier, sets the
gate of MPU (``pgate``) so that the up current matches the down current.

The sink is mirrored from ``ib_cp``. The diode MN0 takes the 50 uA in seven fingers of 1.5 um by
2 um, and the sink is built from the same fingers: 19 for the base and 7, 14 and 28 for the three code
bits. Each bit segment reaches ``snk_dn`` through its own switch in the drain (MSW0 to MSW2), which
the code drives directly, so no inverter or pass gate decodes the code. When ``vcp`` is high the
switch works as a cascode for its segment. The 2 um channel keeps the sink's output conductance low
enough that the current at 0.3 V stays within 5 % of that at 0.6 V at typical, while the 1.5 um
finger leaves it saturated at 0.3 V on the slow corner. RG, 5 kOhm of rppd, with the sink gates keeps
steering kicks off the diode.

Matching
~~~~~~~~

The replica branch repeats the up source, both steering switches in their on state and the switched
sink with the same sizes: MPUR on ``pgate``, MSUR with its gate at vss, MSDR with its gate at vdd,
and MNSR, MNSR0 to MNSR2 and MSWR0 to MSWR2 on ``gate_c`` and the code. The amplifier compares the
replica's middle node ``vrep`` with the C1 node (port ``zero``) and drives ``pgate``, which MPU and
MPUR share. At its balance the replica's up current equals its down current with ``vrep`` at the C1
node, so MPU and the main sink, at the same gate voltages and drain voltages, carry equal currents
too. This holds where MPU leaves saturation, at 0.9 V on the slow corner, because the replica then
works at the same drain voltage.

The replica follows the C1 node rather than ``vcp`` because ``vcp`` steps by up to a few hundred
millivolts during a long pulse (the pump current into R1 and C2) and returns to the C1 node within a
few nanoseconds after it (R1 C2 is 1.1 ns). The replica loop carries no charge of the detector's
pulses, so ``pgate`` moves only with the C1 node, through the output conductance of the devices. For a
step of 60 mV on ``vcp`` and the C1 node, ``pgate`` moves by at most 1.8 mV at slow, 2.0 mV at typ and
2.3 mV at fast and settles within 80 ns without ringing (scratch transient deck, code 1, detector
idle).

The amplifier has an NMOS pair with a 50 uA tail mirrored from the sink bias and a PMOS pair whose
tail is the ``ib_amp`` current itself, so that its input works from 0.3 to 0.9 V at 1.14 V. Diode
loads and two cross mirrors add the two pairs' currents, and an output stage at an eighth of the
diodes drives ``pgate``. ``vrep`` has no capacitor of its own. CC (2 pF) from ``pgate`` to ``vrep``
splits the poles of the output stage and MPUR, and CG1 and CG2 (10 pF from ``pgate`` to vdd) keep
the switching kicks of ``src_up`` off the source gate.

Dummy buffer
~~~~~~~~~~~~

The buffer is a single-stage amplifier with an NMOS pair (MNBP, MNBM) and a PMOS pair (MPBP, MPBM),
each with its own current mirror. ``vcp`` drives the diode side of both pairs, and the other sides'
outputs join at ``vdum``, which is also their input, so the buffer follows ``vcp`` with unity gain
from 0.3 to 0.9 V at 1.14 V. The NMOS tail (MNTB) takes 100 uA from the sink bias. The PMOS tail
(MPTB) sits on ``pgate`` at a quarter of MPU, so its current follows the pump current. CDUM (3 pF)
sets the buffer's pole and holds ``vdum`` at each steering edge. Between pulses the buffer sinks or
sources the small difference of the two currents, and while one side is steered to ``vcp`` it supplies
the current that side no longer carries.

In the loop's settling run at slow, started 434 ps late, ``vdum`` stays within 29.4 mV of ``vcp``
1 ns before each of the first 20 reference edges and within 2.4 mV from cycle 20 on, against 66 mV
with the former dummy loop (see the design failures and Results).

.. list-table:: Static offsets in mV and up less down current in uA (scratch dc deck at commit a0b00b0, code 0, both steering switches on, C1 node at ``vcp``)
   :header-rows: 1

   * - corner
     - ``vdum`` - ``vcp`` at 0.3 / 0.6 / 0.9 V
     - ``vrep`` - C1 node
     - up - down current
   * - typ
     - 10.8 / -0.2 / -13.0
     - 3.4 / 5.5 / 11.2
     - 0.15 / 0.18 / 0.74
   * - slow
     - 12.0 / -2.6 / -20.2
     - 4.6 / 5.7 / 12.3
     - 0.29 / 0.13 / 1.17
   * - fast
     - 10.7 / 2.4 / -8.3
     - 3.1 / 5.8 / 10.1
     - 0.15 / 0.28 / 0.68

At code 7 the up current exceeds the down current by at most 4.9 uA (slow, 0.9 V), 1.0 % of the
0.48 mA there.

Preset
~~~~~~

In preset the pump keeps running exactly as in use. The detector is held in reset, so both currents
flow through the dummy node, and two pass gates tie the filter to ``vref``, which bias_gen makes.
The small one (MNPV and MPPV) holds ``vcp``, and the wide one (MNPZ and MPPZ) charges C1 directly at
the filter's ``zero`` node, so that C1 no longer charges through R1. The replica and the buffer
follow both nodes to ``vref``. When preset falls both pass gates open and the detector leaves reset.
Out of power-down the replica loop needs time first: ``pgate`` starts where power-down leaves it,
1.07 V at slow, and slews on CG1, CG2 and CC, and the buffer's PMOS tail, which sits on ``pgate``, holds
``vdum`` far below ``vcp`` until it has. At slow the pump balances about 0.75 us after ``pd_n``
rises (schematic, a scratch transient of the bias_gen, cp and loop_filter leaves of commit
f4142f3 from the operating point with ``pd_n`` low, the detector's reset state through 1 kOhm). The controller therefore lets go of preset no sooner than 256 logic cycles
after ``pd_n`` rises (controller notes), 2.50 us at 205 MHz, and from then on the first edges meet a
balanced pump, out of power-down as in every other entry (row powerup_release, see Preset below).
Each pass gate has equal widths, so that
its channel and overlap charges cancel at release. The wide gate adds nothing to ``vcp``, whose pass
gate stays at 8 um.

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
     - static code, sink current 0.14 + 0.05 x code mA at typical
   * - preset
     - input
     - 1 holds ``vcp`` and the C1 node at ``vref`` (the detector is held in reset by the same signal)
   * - vref
     - input
     - preset level, 0.6 V from bias_gen
   * - ib_cp
     - bias
     - 50 uA from bias_gen, sunk by the diode MN0
   * - ib_amp
     - bias
     - 50 uA from bias_gen, the tail of the amplifier's PMOS pair
   * - vcp
     - output
     - pump output to the loop filter
   * - zero
     - inout
     - the filter's R1-C1 node, the replica loop's reference, tied to ``vref`` in preset

.. list-table:: Sizes (52 MOSFETs)
   :header-rows: 1

   * - devices
     - size (um)
     - reason
   * - MN0, MNS, MNS0 to MNS2, MNT
     - 7, 19, 7, 14, 28 and 7 fingers of 1.5 / 2
     - 7.1 uA a finger, low output conductance at 0.3 V and saturated there on the slow corner
   * - MSW0 to MSW2
     - 8, 16, 32 / 0.13
     - code switches, 2 um a finger of their segment
   * - MPU
     - 64 / 0.26
     - room for 0.5 mA at 0.9 V on the slow corner, where 1.14 V leaves 0.24 V for MPU and MSU
   * - MSU, MSUD
     - 16 / 0.13
     - low drop at 0.9 V on the slow corner, MSUD as MSU so that ``src_up`` stays put
   * - MSD, MSDD
     - 20 / 0.13
     - low drop at 0.3 V, where 12 um left the slope 14 % low at code 7 and slow with vcp held
   * - MPUR, MSUR, MSDR
     - as MPU, MSU and MSD
     - replica of the up source and both switches when on
   * - MNSR, MNSR0 to MNSR2, MSWR0 to MSWR2
     - as MNS, MNS0 to MNS2 and MSW0 to MSW2
     - replica of the switched sink, on the same code
   * - MNIP, MNIM
     - 4 / 0.5
     - NMOS pair, from about 0.45 V up
   * - MPIP, MPIM
     - 16 / 0.5
     - PMOS pair, up to about 0.6 V
   * - MPDA, MPDB, MPXB, MNDC, MNDD, MNXD
     - 32 / 2 (p), 16 / 2 (n)
     - diode loads and cross mirrors, long against mirror offset
   * - MPO, MNO
     - 4 / 2, 2 / 2
     - an eighth of the diodes
   * - MNTB
     - 14 fingers of 1.5 / 2
     - buffer's NMOS tail, 100 uA
   * - MNBP, MNBM
     - 8 / 0.5
     - buffer's NMOS pair
   * - MPBD, MPBO
     - 32 / 0.5
     - mirror of the NMOS pair, short for speed and wide for the low drop at 0.9 V
   * - MPTB
     - 16 / 0.26
     - buffer's PMOS tail, a quarter of MPU
   * - MPBP, MPBM
     - 16 / 0.5
     - buffer's PMOS pair
   * - MNBD, MNBO
     - 8 / 0.5
     - mirror of the PMOS pair
   * - CC, CG1 and CG2, CDUM
     - 2 pF, 2 x 5 pF, 3 pF
     - replica loop compensation and the buffer's pole, each cell under 8 pF
   * - MNPV, MPPV
     - 8 / 0.13 each
     - preset pass gate on ``vcp``, 0.61 kOhm at typ and 4.8 kOhm at cold
   * - MNPZ, MPPZ
     - 80 / 0.13 each (16 fingers)
     - preset pass gate on C1, ten times MNPV, so that the buffer in bias_gen sets the time constant
   * - MPPR, MNPR
     - 1 / 0.5 (p / n)
     - ``preset_n`` for both pass gates

The pump draws 0.50 mA from its supply at code 0 and 1.24 mA at code 7 at typ with ``vcp`` at
0.6 V, within the plan's 1.6 mA, besides the two 50 uA bias inputs (scratch dc deck at commit
a0b00b0, both steering switches on).
At 0.3 and 0.9 V it draws 0.35 and 0.46 mA at code 0 and 1.10 and 1.17 mA at code 7, and at fast, with
1.26 V, at most 1.40 mA at code 7. The replica carries a second pump current, and the two
amplifiers take 0.2 to 0.3 mA.

Before the pass gate on C1, preset charged C1 through the pass gate on ``vcp`` and R1, with a time
constant of 0.75 us at typ and 1.46 us at cold (4.8 kOhm plus 6.27 kOhm, times 132 pF). The preset
bench now reads 33 to 67 ns (see Preset below).

Pump code
---------

The code adds 7 sink fingers a step to a base of 19, so the sink current rises in equal steps of
0.05 mA from 0.14 mA. The detector turns that into 0.18 to 0.60 mA of small-signal charge slope at
0.6 V and typical, and 0.21 to 0.71 mA at slow (table below). The loop gain is the slope times the
local Kvco, and a Kvco of 250 to 500 MHz/V needs 0.6 to 0.3 mA of slope for 150 mA MHz/V. Over that
range adjacent codes differ in slope by a factor of 1.24 (codes 1 and 2) to 1.11 (codes 6 and 7), so a
band's code can be chosen within 11 % of its target at 500 MHz/V and within 6 % at 250 MHz/V. Only
the steepest bands use the coarsest step (1.36, codes 0 and 1). A geometric law would give 9.4 %
everywhere, but it needs a switched mirror ratio in front of the sink and a decoder, which cost
devices and add a mismatch stage. Three binary segments switched in their drains give the linear law
with no decoding.
With the two-half varactor the local Kvco is 418 to 735 MHz/V, and the fitted table uses code 1 in
every band at 120 mA MHz/V (model notes).

.. list-table:: Idle up and down currents in mA (scratch dc deck, typ, bias_gen, detector idle, vcp held)
   :header-rows: 1

   * - code
     - 0.3 V
     - 0.6 V
     - 0.9 V
   * - 0
     - 0.131
     - 0.139
     - 0.140
   * - 1
     - 0.178
     - 0.189
     - 0.190
   * - 2
     - 0.226
     - 0.239
     - 0.240
   * - 3
     - 0.273
     - 0.288
     - 0.290
   * - 4
     - 0.320
     - 0.337
     - 0.340
   * - 5
     - 0.366
     - 0.386
     - 0.389
   * - 6
     - 0.413
     - 0.435
     - 0.438
   * - 7
     - 0.459
     - 0.484
     - 0.487

At the operating point the loop makes the up current equal the down current, and the two agree to
the last digit shown, so each column gives both. During the 0.8 ns pulses of the bench's current run
at code 0 and typical the up current is 0.141 mA and the down current 0.140 mA.

.. list-table:: Small-signal charge slope in mA at 0.3 / 0.6 / 0.9 V by code (pump bench, scratch runs at commit 691f44a, one run a code)
   :header-rows: 1

   * - code
     - typ
     - slow
   * - 0
     - 0.175 / 0.184 / 0.184
     - 0.191 / 0.207 / 0.204
   * - 1
     - 0.236 / 0.250 / 0.242
     - 0.252 / 0.280 / 0.272
   * - 2
     - 0.297 / 0.309 / 0.301
     - 0.308 / 0.353 / 0.334
   * - 3
     - 0.350 / 0.361 / 0.368
     - 0.362 / 0.426 / 0.390
   * - 4
     - 0.405 / 0.421 / 0.434
     - 0.413 / 0.499 / 0.437
   * - 5
     - 0.458 / 0.481 / 0.472
     - 0.462 / 0.571 / 0.478
   * - 6
     - 0.507 / 0.540 / 0.527
     - 0.507 / 0.645 / 0.513
   * - 7
     - 0.557 / 0.600 / 0.578
     - 0.549 / 0.712 / 0.544

At slow the slope at 0.6 V stands above those at 0.3 and 0.9 V from code 3 up, by 15 % at code 3
and 24 % at code 7 (see Results).

Loop filter (loop_filter)
-------------------------

C2 (0.2 pF, one cap_cmim of 11.55 um square) sits from ``vcp`` to vss. R1 (5.6 kOhm, rppd 1 um by
21.52 um) and C1 (120 pF) form the zero. C1 is sixteen cap_cmim cells of 70.71 um square (7.5 pF
each, under the cell's 8 pF limit, about 0.08 mm2). C1 was 75 pF in the plan, and the loop's slow
tail made it 120 pF (see the loop notes). The C1 node is the port ``zero``, which the pump ties to
``vref`` in preset (the ports are ``vcp vctrl vss zero``). R3 (1 kOhm, rppd 1 um by 3.62 um) leads
to ``vctrl``, where the varactors of the VCO and the ILFD and the VCO's C5 form C3 (1.47 to 1.54 pF
in the model bench's fits). At 4 MHz C3 is 27 kOhm against R3's 1 kOhm, so it loads ``vcp`` almost
as C2 does, and C2 was cut from 0.8 to 0.2 pF once C3 had doubled with the two-half varactor (design
review, V1). In the model the slow corner's phase margin at 1.3 times the nominal loop gain rose
from 49.5 to 54.2 degrees (scratch evaluation of the model on the plant files of the model bench's
typ, slow and fast runs on main before the change). Wire loads of 9, 47 and 5 fF sit on ``vcp``, the
zero node and ``vctrl``.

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
   * - C2 (pF), scaled from the 0.8 pF cell to 0.2 pF
     - 0.20
     - 0.22
     - 0.18
   * - zero (MHz)
     - 0.24
     - 0.19
     - 0.29

The filter bench (``tclsh bench/run.tcl filter``) fits R1, C1, C2 and R3 from one ac point at
4 MHz, as the model bench does, and prints ``r1_kohm``, ``c1_pf``, ``c2_pf``, ``r3_kohm``, the
zero of R1 and C1 (``zero_mhz``) and the pole of R1 with C1 and C2 in series (``pole_mhz``). The
row filter_zero holds the zero within a factor of two of its design value, from 0.12 to 0.48 MHz.
At 0.48 MHz the zero takes about 4 degrees of phase margin at a 3.5 MHz crossover against the
slow corner's 62 degrees, and at 0.12 MHz it doubles the time constant of a phase step's slow tail.
The bench takes under a CPU-second a corner, so the filter fault (R1 drawn with its length's
decimal point one place to the left) is caught there rather than by rerunning the model bench at
every corner for the phase margin, which cost about 870 CPU-seconds of the CI run of commit
30fa99e. The phase margin row still judges the loop at every corner.

.. list-table:: Filter bench, schematic (scratch runs of commit 03704da)
   :header-rows: 1

   * - figure
     - typ
     - slow
     - fast
   * - r1_kohm, c1_pf
     - 5.599, 120.23
     - 6.270, 132.28
     - 5.003, 108.20
   * - c2_pf, r3_kohm
     - 0.2248, 1.000
     - 0.2449, 1.108
     - 0.2048, 0.903
   * - zero_mhz, pole_mhz
     - 0.2364, 126.68
     - 0.1919, 103.84
     - 0.2940, 155.67

With the filter fault applied the bench reads R1 0.623 kOhm and the zero at 2.1253 MHz at typ
(scratch run), and the row is missed.

Testbench
---------

``tclsh bench/run.tcl pump`` runs the detector, pump, filter and bias_gen with the loads of
spice/pll_core.spice. ``ref`` is a 200 MHz piecewise-linear clock with 50 ps edges through 100 Ohm.
``fb`` comes from the ``qb`` output of a tspc_div2 stage clocked at twice the reference by such a
clock, as in the loop's divider chain, and it carries the detector's input, 8 fF of wire and the
clock input of a second tspc_div2 (the fb/2 flop, its output on 12 fF). ``refb`` drives a third
tspc_div2 (the ref/2 flop) and 4 fF of wire. lock_det loads ``ref``, ``fb``, ``up``, ``dn`` and
``clk_logic`` with 3 fF of wire on each, and its ``phase_err`` output carries 12 fF, as in
pll_core. The other bias outputs end in rppd resistors, and
``vctrl`` carries a 0.7 pF cap_cmim in place of the varactors. Initial conditions start the detector
idle, the fb stage high and both logic flops in one state, so that every run starts alike. A 0 V
source senses the pump output current into ``vcp``.

The static phase error is the phase of ``fb`` behind ``ref`` at the detector's inputs, both taken at
vdd/2, at which the net charge of a cycle is zero. It is positive when ``fb`` lags. The stage's
clock edges are placed from its measured delay, and the phases are always measured, never taken from
the source. The stage's first edge out of its initial condition comes about 10 ps late, so one extra
clock edge lets ``fb`` fall 0.4 ns before its first measured edge. At each control voltage the bench
runs three cycles with the filter on ``vcp``, started from its initial conditions. The cycles are
placed 20 ps before, at and 20 ps after a guess of the zero, and each one's charge is integrated
from 0.5 ns before to 1 ns after its reference edge. The logic flops toggle every cycle and load
``fb`` and ``refb`` differently in their two states, so consecutive cycles alternate by about 1.7 fC
at typical. The first and third cycles share a parity and give the slope, the second gives the
alternating part, and the zero and the slope come from the charges with that part taken out. A
control voltage whose zero lies more than 8 ps from its middle cycle, or outside its cycles, is run
once more about the fitted zero, because the charge bends over the three cycles.

The first placement comes from two tables by process, taken from the bench at commit a0b00b0 with
seeds 1 to 10 at slow and fast and seed 0 at typ. A placement is the phase for which the ``fb`` edges are built, and the phase
measured at the detector lies 2.3 ps later at typ, 4.9 ps at slow and 1.6 ps at fast. The first
table (``pump::centre_guess``) gives the placement that centres the 0.6 V zero, and the 0.6 V run
comes first at it. Its fit gives the placement that would have centred its own zero. The second
table (``pump::zero_distance``) gives the distance of the 0.3 and 0.9 V zeros from the 0.6 V zero,
and the cycles at 0.3 and 0.9 V are placed at the found centre plus that distance, so a seed that
moves the whole curve moves them too. These two share one ngspice run through ``alterparam``, and
each delays the divider clock by its own shift (the source's ``td``). A process without an entry
starts at 0 and places 0.3 and 0.9 V at the found centre. The tables only save second runs, since
every phase is measured and a zero off centre is still run again. ``pump::error_at`` runs this sweep
at any control voltage. Over the ten samples the 0.6 V zero averages -15.3 ps at slow and 12.1 ps at
fast, and the 0.3 and 0.9 V zeros lie 12.2 and 10.8 ps (slow) and 4.8 and -2.1 ps (fast) from it.
With the tables every sweep of the three runs without mismatch at commit 6c6aeb9 ran once, where
the former tables had cost a second run at 0.3 V at typ and at 0.3 and 0.9 V at slow.

The dummy node's offset is the mean of ``vdum`` minus ``vcp`` from the start of each sweep to 0.2 ns
before its first edge, where the pump idles at its operating point, and the replica node's offset is
the mean of ``vrep`` minus ``vcp`` over the same span. ``vcp`` equals the C1 node there.

A short run with ``vcp`` held at 0.6 V through 1 Ohm gives the pump currents, the reset pulse and the
fb stage's delay: ``ref`` leads by 0.8 ns, and 1.2 ns later ``fb`` leads by 0.8 ns. The currents are
averaged from 0.6 to 0.8 ns after the leading edge, and the reset is the shorter of the two times
both ``up`` and ``dn`` are above vdd/2. The same run gives the mean of ``vref``, which comes from
bias_gen (no bench drives it).

The release run starts in preset with ``vcp``, the C1 node and ``vctrl`` at that ``vref``, as a
preset held to the end leaves them, lets ``fb`` fall while preset holds, and lets go 1 ns
before the first of five free cycles with ``fb`` placed at the 0.6 V zero. Because that is a
placement, the phase measured at the detector lies 1.6 to 4.9 ps after the zero (see the sweep
above). The release error is the
charge of the first cycle, from the release to 1 ns after its edge, less that of the fifth, at the
mean pump current. The ripple is the peak-to-peak of ``vctrl`` over the fifth cycle's window.

.. list-table:: Figures of the pump bench
   :header-rows: 1

   * - figure
     - meaning
   * - spe_ps
     - largest static phase error over 0.3, 0.6 and 0.9 V, as a magnitude (row static_phase_error)
   * - spe_low_ps, spe_mid_ps, spe_high_ps
     - static phase error at 0.3, 0.6 and 0.9 V, signed
   * - slope_low_ma, slope_mid_ma, slope_high_ma
     - small-signal charge slope at the zero, fC per ps
   * - slope_spread_pct
     - largest departure of the three slopes from the one at 0.6 V
   * - dummy_low_mv, dummy_mid_mv, dummy_high_mv, dummy_mv
     - offset of ``vdum`` from ``vcp`` at 0.3, 0.6 and 0.9 V, and the largest magnitude
   * - replica_low_mv, replica_mid_mv, replica_high_mv, replica_mv
     - offset of ``vrep`` from ``vcp`` at 0.3, 0.6 and 0.9 V, and the largest magnitude
   * - ripple_mv
     - peak-to-peak ``vctrl`` over the last free cycle at 0.6 V
   * - icp_up_ma, icp_dn_ma
     - pump currents during long pulses at 0.6 V
   * - reset_ps
     - time both ``up`` and ``dn`` are asserted
   * - fb_delay_ps
     - delay of the fb stage from its clock
   * - release_signed_ps, release_ps
     - the charge that the release adds to the first free cycle, as a phase error (row pump_release)
   * - vref_v
     - mean of ``vref`` over the held run
   * - cpu_seconds
     - CPU time of the bench and its ngspice runs

The bench measures at code 0. In a sweep over the codes (pump bench, one scratch run a code at
commit 691f44a), code 0 has the largest static phase error at typ, 17.4 ps at 0.3 V against 11.7 ps
for code 1 and at most 8.7 ps for the others. At slow the codes lie within 3.6 ps of each other, and
code 2 is the largest at 14.2 ps, 1.1 ps above code 0. The charge that the switches inject at each
edge is a fixed charge, which weighs most against the smallest current.

Results
-------

The figures of this part are of the replica pump (commit a0b00b0, placement tables of commit
6c6aeb9). The tables after it are of the former pump, whose dummy loop ran through MPU, and name
their commits.

.. list-table:: Pump bench without mismatch: main before lock_det's loads (commit 2c196f1), the loads alone (commit 157d961) and the replica pump (commit 6c6aeb9), signoff sim with samples 0, schematic
   :header-rows: 1

   * - figure
     - typ
     - slow
     - fast
   * - spe low / mid / high (ps), main
     - 15.24 / -3.00 / -2.82
     - 2.35 / -18.19 / -13.36
     - 22.60 / 11.26 / 6.66
   * - the same, loads
     - 10.79 / -4.36 / -4.98
     - -1.64 / -19.15 / -15.89
     - 17.73 / 9.96 / 4.87
   * - the same, replica pump
     - 6.88 / -2.22 / 1.19
     - -4.88 / -16.35 / -5.48
     - 15.53 / 11.08 / 9.61
   * - slope low / mid / high (mA), main, loads, replica
     - 0.159 / 0.171 / 0.165, 0.156 / 0.170 / 0.164, 0.155 / 0.167 / 0.167
     - 0.126 / 0.141 / 0.129, 0.123 / 0.131 / 0.127, 0.119 / 0.130 / 0.127
     - 0.177 / 0.201 / 0.199, 0.180 / 0.199 / 0.202, 0.177 / 0.196 / 0.200
   * - slope_spread_pct, main, loads, replica
     - 7.0, 8.4, 7.3
     - 10.3, 6.2, 8.3
     - 12.0, 9.5, 10.1
   * - dummy_mv, main, loads, replica
     - 11.17, 11.17, 10.68
     - 12.28, 12.28, 14.93
     - 10.11, 10.11, 10.03
   * - replica_mv, replica
     - 11.17
     - 12.28
     - 10.11
   * - ripple_mv, main, loads, replica
     - 1.53, 1.61, 1.53
     - 1.11, 1.34, 1.31
     - 2.41, 2.40, 2.26
   * - release_signed_ps, main, loads, replica
     - -5.33, -5.11, -4.91
     - -3.32, -3.29, -3.72
     - -6.88, -6.37, -7.13
   * - cpu_seconds, main, loads, replica
     - 36.6, 41.2, 35.8
     - 40.2, 49.5, 57.4
     - 39.3, 43.3, 39.8

lock_det's loads alone move every zero earlier, by 1.0 to 4.9 ps, most at 0.3 V. The replica pump
then moves the 0.9 V zeros later by 4.7 to 10.4 ps and the 0.3 V zeros earlier by 2.2 to 3.9 ps,
and the worst magnitude without mismatch falls at every corner (typ 6.88, slow 16.35 and fast
15.53 ps). The static offset of ``vdum`` is about that of the former pump, now from the buffer's
mirrors rather than the dummy loop's, and the replica node carries the amplifier's former offsets to
the digit. The slow run's 57.4 CPU-seconds came while other runs loaded the machine. Its sweeps ran
once each, as those at typ and fast did.

.. list-table:: Pump bench, ten mismatch samples (signoff sim at commit a0b00b0, schematic)
   :header-rows: 1

   * - figure
     - slow
     - fast
   * - spe_ps, worst sample
     - 28.88 (sample 1, 0.6 V)
     - 31.00 (sample 10, 0.3 V)
   * - spe_ps, all samples
     - 5.50 to 28.88
     - 2.75 to 31.00
   * - spe_low / mid / high_ps, signed
     - -21.81 to 7.35 / -28.88 to -4.61 / -14.76 to 4.94
     - -0.46 to 31.00 / 2.43 to 18.36 / 2.75 to 15.55
   * - slope_low / mid / high_ma
     - 0.114 to 0.125 / 0.128 to 0.138 / 0.124 to 0.133
     - 0.152 to 0.191 / 0.186 to 0.208 / 0.185 to 0.218
   * - slope_spread_pct
     - 6.7 to 11.0
     - 7.1 to 19.9
   * - dummy_mv
     - 12.3 to 21.8
     - 8.7 to 15.5
   * - replica_mv
     - 4.3 to 23.0
     - 3.4 to 18.0
   * - release_ps
     - 2.31 to 4.51
     - 5.04 to 7.71
   * - ripple_mv
     - 0.95 to 1.75
     - 1.84 to 2.61
   * - icp_up_ma, icp_dn_ma
     - 0.127 to 0.131, 0.127 to 0.132
     - 0.149 to 0.157, 0.147 to 0.154
   * - cpu_seconds
     - 35.1 to 71.8
     - 35.7 to 57.6

The rows static_phase_error and pump_release are met at both corners and every sample, and the
worst sample keeps 19.0 ps of margin against the 50 ps row (fast, sample 10, 0.3 V). Fast was taken
as the second corner because it had the larger error without mismatch (15.53 against 6.88 ps at
typ). The replica adds its own mismatch, so the samples spread the error at one control voltage
over 13 to 32 ps, against 10 to 27 ps with the former pump, and the three control voltages move
together. The
twenty runs took 1004 CPU-seconds, with two runs side by side and other work on the machine.

.. list-table:: Loop bench from the release, replica pump (signoff sim at slow at commit a0b00b0 and at fast at commit ccb2f07) against main's record at slow (commit 04c36ba with the 10 MOhm shunt)
   :header-rows: 1

   * - figure
     - slow
     - slow, main
     - fast
   * - lock_cycles
     - 18
     - 81 (unsettled)
     - 21
   * - settling_settled_ps
     - -12.28
     - none
     - 40.05
   * - model_lock_cycles, model_settled_ps
     - 19, -28.21
     - 19
     - 19, 20.31
   * - model_error_pct
     - 3.67
     - none
     - 9.74
   * - pump_zero_ps (code 1)
     - -15.94
     -
     - 6.10
   * - slips, correction_sign
     - 0, 1
     -
     - 0, 1
   * - cpu_seconds
     - 729.7
     - 636 (CI run of commit 30fa99e)
     - 820.5

At typ the whole transistor loop (signoff sim at commit ccb2f07, 2203.2 CPU-seconds with other runs
on the machine) locks in 13 cycles from -82.1 ps and settles at 20.79 ps, with no slip and both flag
tails at 0, and draws 13.475 mW. The model from the same start locks in 12 cycles and settles at
-12.51 ps, and model_error_pct reads 40.55 %, so the row model_agreement is missed at typ, as it was
with the former pump (33.5 % from a settled 15.1 ps, CI run of commit 30fa99e). lock_det's loads
moved the pump bench's zeros earlier by 1.0 to 4.9 ps, and the model bench's pump zero at typ now
reads -4.94 ps at 0.6 V, so the loads do not close the gap of 33 ps between the two settled values.

The rows lock_corners, count_corners, model_agreement and correction_corners are met at slow and
fast. The fast run took its CPU time with other runs loading the machine. At fast the settled error
of 40.05 ps lies 20 ps from the model's. The same settling deck with the former pump in place of the
replica pump settles at 31.89 ps (scratch run), so 8 ps of it comes with the new pump, and the rest
with the deck, which has changed since the former figure of 13.09 ps (loop notes, commit 530af44).
The cause of the rest was not found. With shunts of 1 GOhm in place of 10 MOhm both decks settle
later still and have not settled by cycle 80 (scratch runs).

At slow the loop's error still creeps from -27 ps at cycle 28 to about -12 ps while ``pgate`` and
``vdum`` hold steady (table below), which points to the loop's slow pole near the filter's zero (R1
C1 is 0.83 us at slow) rather than to the pump. That was not simulated apart. The model from the same
start overshoots its settled value by 5 ps and creeps back by the same amount.

.. list-table:: The settling run's deck at slow, rerun with the pump's nodes saved, 1 ns before each reference edge (scratch runs of the decks of commit a0b00b0 and of main before this change)
   :header-rows: 1

   * - cycle
     - error (ps), replica / main
     - ``vcp`` (V), replica / main
     - ``vdum`` - ``vcp`` (mV), replica / main
     - ``pgate`` (V), replica / main
   * - 0
     - 434.2 / 434.2
     - 0.611 / 0.611
     - -3.3 / 11.4
     - 0.6382 / 0.6368
   * - 6
     - 281.8 / 273.5
     - 0.672 / 0.677
     - -16.2 / -65.8
     - 0.6378 / 0.6288
   * - 12
     - 106.7 / 79.2
     - 0.652 / 0.657
     - -4.5 / -36.5
     - 0.6380 / 0.6257
   * - 21
     - -9.5 / -41.4
     - 0.620 / 0.618
     - -0.4 / 26.5
     - 0.6383 / 0.6308
   * - 30
     - -27.1 / -44.8
     - 0.610 / 0.608
     - -1.7 / 45.8
     - 0.6383 / 0.6369
   * - 45
     - -16.6 / -19.3
     - 0.610 / 0.609
     - -2.1 / 34.6
     - 0.6382 / 0.6396
   * - 78
     - -12.0 / -14.1
     - 0.610 / 0.610
     - -2.4 / 13.8
     - 0.6382 / 0.6372

Over the first 20 cycles the worst ``|vdum - vcp|`` 1 ns before a reference edge is 29.4 mV (cycle
2), against 65.8 mV with the former pump, and over every time point of those cycles, inside the
pulses as well, it is 169.9 mV against 183.8 mV, because no buffer follows ``vcp``'s steps within a
pulse. From cycle 20 on it stays within 2.4 mV (former pump 46.1 mV). ``pgate`` stays within
0.6378 to 0.6385 V over the run (former pump 0.6255 to 0.6398 V). The rerun took 165 CPU-seconds.

The preset and vctrl_mon benches, which hold the pump, meet their rows at typ, slow and fast with
the replica pump (signoff sim at commit 6c6aeb9). The preset time constants are 47.2, 66.9 and
32.5 ns, within 0.1 ns of the former pump's, and out of power-down they are 77.3, 119.6 and 56.6 ns.

.. list-table:: Model bench at typ (signoff sim at commit a0b00b0, 246.7 CPU-seconds)
   :header-rows: 1

   * - figure
     - value
   * - pm_deg (row phase_margin, at least 50)
     - 65.38 (band 10, 0.6 V)
   * - spur_dbc (row ref_spur, at most -42)
     - -64.60
   * - bandwidth_mhz, gain_spread
     - 4.016, 1.590
   * - pump_zero_low / mid / high_ps
     - 4.90 / -4.94 / -3.08
   * - pump_slope_low / mid / high_ma (code 1)
     - 0.214 / 0.258 / 0.242

.. list-table:: Pump bench, ten mismatch samples a corner (signoff sim at commit 4fbbb26, schematic)
   :header-rows: 1

   * - figure
     - typ
     - slow
     - fast
   * - spe_ps, worst sample
     - 25.50 (sample 9, 0.3 V)
     - 26.48 (sample 1, 0.6 V)
     - 32.13 (sample 10, 0.3 V)
   * - spe_ps, all samples
     - 6.88 to 25.50
     - 10.94 to 26.48
     - 14.50 to 32.13
   * - spe_low / mid / high_ps, signed
     - 6.88 to 25.50 / -9.04 to 6.22 / -9.95 to 6.66
     - -8.38 to 13.51 / -26.48 to -4.42 / -25.15 to 1.50
     - 14.50 to 32.13 / 7.19 to 17.29 / 1.91 to 13.56
   * - slope_low / mid / high_ma
     - 0.153 to 0.170 / 0.165 to 0.176 / 0.160 to 0.175
     - 0.124 to 0.132 / 0.131 to 0.143 / 0.125 to 0.136
     - 0.154 to 0.186 / 0.191 to 0.215 / 0.190 to 0.214
   * - slope_spread_pct
     - 3.1 to 8.8
     - 4.8 to 7.9
     - 7.3 to 21.8
   * - dummy_mv
     - 5.3 to 18.8
     - 6.3 to 20.2
     - 5.3 to 17.2
   * - release_ps
     - 4.13 to 6.24
     - 1.94 to 4.30
     - 4.56 to 7.85
   * - ripple_mv
     - 1.21 to 1.91
     - 1.07 to 1.54
     - 1.97 to 2.65
   * - icp_up_ma, icp_dn_ma
     - 0.138 to 0.144, 0.136 to 0.142
     - 0.127 to 0.132, 0.127 to 0.132
     - 0.151 to 0.158, 0.149 to 0.156
   * - reset_ps
     - 173 to 191
     - 250 to 273
     - 110 to 124
   * - fb_delay_ps
     - 140 to 146
     - 188 to 196
     - 108 to 113
   * - cpu_seconds
     - 31.9 to 38.8
     - 35.2 to 48.5
     - 34.2 to 41.9

The rows static_phase_error and pump_release are met at every corner and sample, and the worst
sample keeps 17.9 ps of margin against the 50 ps row (fast, sample 10, 0.3 V). Slow ran with two
jobs and typ and fast with one job each, side by side. The ten samples spread the error at one
control voltage over 10 to 27 ps. At 0.3 V the error is more positive than at 0.6 V at every corner
and sample, by 13 to 26 ps at typ, 15 to 27 ps at slow and 7 to 21 ps at fast, and widening the
down switch from 12 to 20 um added 5 ps of it at typ (design failures). The worst sample at slow lies
at 0.6 V and those at typ and fast at 0.3 V, so a further shift of the zero would trade one corner
against the other two.

With ``fb`` from ``q`` and the 2 um fb NMOS (signoff sim at commit 30279c8) the worst samples had
been 21.59, 18.84 and 26.37 ps at typ, slow and fast, with ``fb_delay_ps`` of 200 to 208, 273 to
284 and 152 to 158 ps. The table at commit 691f44a, with a scratch configuration, had put the worst
seed at 35.9 ps (fast) and the slow pump current at 0.163 to 0.172 mA. The bias and the corners
have changed since, and main's bench at commit 5190c72 gives the figures below.

.. list-table:: Pump bench without mismatch, fb NMOS of 2 um (commit c13ac8d) against 3 um (commits f065ae6 and 4fbbb26), signoff sim with samples 0, schematic
   :header-rows: 1

   * - case
     - spe low / mid / high (ps), 2 um
     - spe low / mid / high (ps), 3 um
     - slope_mid_ma, 2 / 3 um
     - slope_spread_pct, 2 / 3 um
   * - typ
     - 5.66 / -12.51 / -12.37
     - 15.24 / -3.00 / -2.82
     - 0.172 / 0.171
     - 8.0 / 7.0
   * - slow
     - -10.10 / -30.51 / -26.07
     - 2.35 / -18.24 / -13.36
     - 0.142 / 0.140
     - 6.5 / 10.0
   * - fast
     - 16.21 / 4.38 / -0.40
     - 22.60 / 11.35 / 6.67
     - 0.191 / 0.200
     - 6.1 / 11.6
   * - cold (ss, 1.14 V, -40 C)
     - -13.19 / -37.35 / -29.39
     - -2.20 / -26.75 / -18.61
     - 0.154 / 0.146
     - 7.2 / 7.6
   * - hot (ff, 1.14 V, 125 C)
     - 9.77 / -0.12 / -5.62
     - 19.44 / 9.73 / 3.90
     - 0.181 / 0.185
     - 7.0 / 8.2
   * - ss_bcs (slow with bcs passives)
     - -14.13 / -29.99 / -26.49
     - -1.93 / -17.77 / -13.85
     - 0.185 / 0.183
     - 11.3 / 15.0
   * - ff_wcs (fast with wcs passives)
     - 21.21 / 8.36 / 2.12
     - 28.20 / 15.03 / 9.32
     - 0.152 / 0.159
     - 10.0 / 12.7

The 2 um runs are of commit c13ac8d, and the 3 um runs at typ, slow and fast are of scratch copies
of that commit with the 3 um NMOS, the same detector as commit f065ae6. The other 3 um runs are of
commit 4fbbb26. ss_bcs and ff_wcs come from a scratch configuration whose slow and fast corners swap
their res, cap and hbt settings. The wider NMOS moves every zero later, by 6.7 ps at ff_wcs, 7.0 ps
at fast, 9.5 ps at typ, 9.9 ps at hot, 10.6 ps at cold, 12.2 ps at ss_bcs and 12.3 ps at slow (0.6
V), so it moves most where the ``qb`` edge is slowest. Without mismatch ff_wcs is now the worst case
at 28.20 ps (0.3 V), and cold follows at 26.75 ps (0.6 V). With the spread that ten samples add at
fast (9.5 ps above the run without mismatch) ff_wcs would come near 38 ps, and cold with that of
slow (8.2 ps) near 35 ps. No row holds the crossings. The slope spread at fast rose from 6.1 to 11.6
% without mismatch and reaches 21.8 % over the ten samples. The cause was not isolated, and no row
is set on it. Each run took 31.6 to 45.6 CPU-seconds.

The dummy node's offset is up to 11 mV at 0.9 V without mismatch (typ and slow), where only the
amplifier's NMOS pair works, and mismatch moves it by up to 12 mV more. Up to 0.6 V it stays within
6 mV without mismatch. Whatever charge it shares at the steering edges is inside the static phase
error above.

.. list-table:: Pump bench without mismatch at the crossings (scratch runs at commit 691f44a)
   :header-rows: 1

   * - case
     - spe low / mid / high (ps)
     - slope low / mid / high (mA)
     - slope_spread_pct
     - release_ps
     - dummy_mv
   * - typ
     - 17.4 / 0.0 / 1.0
     - 0.175 / 0.184 / 0.184
     - 4.9
     - 8.1
     - 11.2
   * - slow
     - 3.1 / -13.1 / -9.5
     - 0.191 / 0.207 / 0.204
     - 8.0
     - 5.7
     - 11.3
   * - fast
     - 25.2 / 14.8 / 11.6
     - 0.172 / 0.189 / 0.193
     - 9.1
     - 10.4
     - 10.3
   * - cold (ss, 1.14 V, -40 C)
     - 20.2 / -14.8 / -1.1
     - 0.105 / 0.114 / 0.112
     - 7.8
     - 13.0
     - 7.0
   * - hot (ff, 1.14 V, 125 C)
     - 9.7 / 3.8 / 1.2
     - 0.268 / 0.303 / 0.297
     - 11.7
     - 3.0
     - 17.0
   * - ss_bcs (slow with bcs passives)
     - -1.5 / -12.3 / -9.6
     - 0.243 / 0.279 / 0.272
     - 12.8
     - 4.5
     - 9.8
   * - ff_wcs (fast with wcs passives)
     - 33.3 / 19.8 / 16.0
     - 0.119 / 0.139 / 0.147
     - 14.0
     - 13.1
     - 10.4

Every crossing meets both rows without mismatch. ff_wcs comes closest at 33.3 ps. Its wcs resistors
lower bias_gen's current, so the pump runs at 0.10 mA, and the error grows as the current falls (see
the code sweep). With the fast corner's spread over seeds it would come near 40 ps. The slope follows bias_gen's
current, which falls to 0.09 mA of pump current at cold and rises to 0.24 mA at hot.

The lean sweep was checked against steady runs with the filter: eight cycles at one phase, with the
charge and phase of cycles 4 to 7 averaged, at five phases 6 ps apart about the bench's zero, and a
straight line through them (scratch runs at commit 691f44a, code 0).

.. list-table:: Zero and slope of the bench against the steady runs
   :header-rows: 1

   * - corner and control
     - bench zero (ps)
     - steady zero (ps)
     - bench slope (mA)
     - steady slope (mA)
   * - typ, 0.3 V
     - 17.39
     - 17.51
     - 0.175
     - 0.177
   * - typ, 0.6 V
     - 0.02
     - 0.43
     - 0.184
     - 0.200
   * - typ, 0.9 V
     - 0.99
     - 1.64
     - 0.184
     - 0.191
   * - slow, 0.3 V
     - 3.07
     - 4.69
     - 0.191
     - 0.189
   * - slow, 0.6 V
     - -13.10
     - -12.66
     - 0.207
     - 0.230
   * - slow, 0.9 V
     - -9.50
     - -9.00
     - 0.204
     - 0.201

spe_ps agrees within 0.5 ps: 17.39 against 17.51 ps at typ and 13.10 against 12.66 ps at slow. The
zero at one control voltage differs by up to 0.65 ps at typ and 1.6 ps at slow (0.3 V, where the
charge bends most over the three cycles). The steady runs put the slope at 0.6 V 8 to 10 % above the
bench's, and their spread at slow is 18 % (0.3 V against 0.6 V) against the bench's 8 %. The cause
was not isolated. A phase error held over many cycles leaves ``vdum`` a charge that the amplifier
answers by moving the up current, which would raise the charge of later cycles.

With ``vcp`` held at its voltage through 1 Ohm the same bench had given a zero 2 ps earlier and a
slope 14 % higher at 0.3 V and typ (steady runs at code 0), and a slope spread of 10.6 % at slow and
code 7, against 23.5 % with the filter. So the filter moves both figures at the ends of the range.

Against the loop
----------------

The loop's settled phase error was compared with this bench's static phase error at the loop's own
``vctrl`` and pump code 1, without mismatch, at every corner (scratch runs of the bench's procedure,
with the loop bench's runs of the commit named in the loop notes, where the table is given in
full). The loop read -6.82, -20.30 and -1.90 ps after 80 cycles from a 250 ps step at typ, slow and
fast (the whole loop at typ, the settling runs at slow and fast), against -5.26, -15.51 and 6.78 ps
from this bench, so the gaps are 1.6, 4.8 and 8.7 ps. From a start error of zero the settling runs
settle within 1.4 to 2.4 ps of this bench, and the larger gap at fast after the step is the step's
slow tail. Every gap is under 10 ps, so this bench judges the detector that the loop has (design
review, F2). With fb from ideal 50 ps edges the first cut's gap had been about 20 ps.

CPU time
--------

The first cut of the pump bench took 64 to 75 CPU-seconds without mismatch (commit 21c20d2), and this
design's bench at commit 691f44a took 34.5 to 45.8 (scratch runs, one at a time, load about 6).

Nearly all of the bench's time goes into ngspice's device evaluation, which is the same for every
iteration, so the iterations of each run compare two versions of the bench better than CPU seconds.
On this shared machine an iteration cost from 1.4 to 2.5 ms of CPU by the load, even between two runs
started together. Each ngspice start also costs about 0.66 s to load and parse the deck at light
load, and its operating point takes 255 to 624 iterations of dynamic gmin stepping. A second
transient in the same deck (``alterparam`` and ``reset``) parses the deck again and finds its own
operating point, so it saves only the 0.2 to 0.4 s of loading.

.. list-table:: Newton iterations of each ngspice run, without mismatch (the bench run outside signoff with ngspice's rusage added, scratch runs; main is commit 5190c72)
   :header-rows: 1

   * - run
     - typ, main
     - typ, 30279c8
     - slow, main
     - slow, 30279c8
     - fast, main
     - fast, 30279c8
   * - held
     - 1352
     - 1352
     - 1482
     - 1482
     - 1726
     - 1726
   * - sweep at 0.6 V
     - 2796
     - 2793
     - 2644 + 2648
     - 2679
     - 2767 + 2752
     - 2753
   * - sweep at 0.3 and 0.9 V
     - 5261
     - 5269
     - 5320
     - 5340
     - 5297
     - 5298
   * - sweep at 0.3 V again
     - 2688
     - none
     - 2779
     - none
     - none
     - none
   * - release
     - 4681
     - 4679
     - 4619
     - 4615
     - 4590
     - 4590
   * - total
     - 16778
     - 14093
     - 19492
     - 14116
     - 17132
     - 14367

Main's bench placed the first 0.6 V cycles at 0 and the others at the 0.6 V zero, so the 0.6 V
sweep ran twice at slow and fast and the 0.3 V sweep twice at typ and slow. With the placement
tables no sweep ran twice at any corner or seed of the runs below, and the bench simulates 63 ns in
four ngspice starts, against 75 to 87 ns in five or six. That removes 16 % of the iterations at typ
and fast and 28 % at slow.

.. list-table:: CPU seconds a seed, ten mismatch seeds a corner (signoff sim, two runs at a time on a shared machine with a load of 5 to 9)
   :header-rows: 1

   * - corner
     - main (commit 5190c72)
     - commit 30279c8
   * - typ
     - 25.5 to 32.4, mean 28.6
     - 22.4 to 32.3, mean 26.0
   * - slow
     - 30.6 to 42.5, mean 34.6
     - 21.1 to 32.5, mean 26.8
   * - fast
     - 30.8 to 44.3, mean 34.4
     - 20.1 to 26.8, mean 22.7

The target of 24 CPU-seconds a seed is met on average only at fast on this machine. At 1.45 ms an
iteration, the rate of an unloaded run, the iterations above come to about 23 s a seed at every
corner against 27 to 32 s for main. Two runs of main's and this bench started together without
mismatch took 27.5 and 27.2 s at typ, 30.1 and 24.2 s at slow and 31.3 and 27.0 s at fast.

These were tried and not kept, because they saved nothing or failed (scratch decks of the bench's
runs, operating point only, at typ, slow and cold):

- ``option gminfactor=100`` took more operating-point iterations in 9 of 12 runs.
- ``option gminsteps=10`` (stepping as in spice3) failed in every run and fell back on source
  stepping, with as many iterations in all.
- ``option itl1=50`` changed nothing.
- ``option noopiter`` made gmin stepping fail in the sweeps at every corner and in the release at
  typ and cold, which then took up to 9,200 iterations of source stepping.
- ``.nodeset`` on every node from a converged operating point made every stepping method fail.
- The filter alone adds about 270 iterations to an operating point (606 against 333 at typ), and it
  must stay.

Every device of the deck is either measured or a load of the loop, and the time step, the cycles,
the seeds, the control voltages and the corners are those of main's bench.

Figures against main's bench
----------------------------

The measurements are unchanged, and only the placement of the sweep cycles has moved. The held run
and the operating point are the same, so icp_up_ma, icp_dn_ma, reset_ps, fb_delay_ps and the dummy
offsets agree to the last digit at every corner and seed. The other figures move with the placement.

.. list-table:: Largest change of a figure over ten seeds a corner, commit 30279c8 against main (signoff sim at each)
   :header-rows: 1

   * - figure
     - typ
     - slow
     - fast
   * - spe_ps (row static_phase_error), worst seed
     - 21.53 to 21.59
     - 19.03 to 18.84
     - 26.69 to 26.37
   * - spe_low / mid / high_ps, any seed
     - +0.72 / +0.12 / +0.24
     - +0.47 / -0.33 / -0.12
     - +1.17 / +0.83 / -1.02
   * - slope_low / mid / high_ma, any seed
     - -2.3 / -2.9 / -1.8 %
     - +0.8 / +2.1 / -0.7 %
     - -8.4 / -3.2 / -4.3 %
   * - ripple_mv, any seed
     - +0.004
     - -0.015
     - +0.041
   * - release_ps (row pump_release), worst seed
     - 8.51 to 8.56
     - 8.12 to 8.33
     - 9.35 to 9.49
   * - release_ps, any seed
     - -0.11
     - +1.30
     - +0.16

Each zero comes from three cycles within 8 ps of it, over which the charge bends, so the zero and
the slope depend on where the cycles sit. Main's bench shows the same spread when only its placement
moves. At typ without mismatch, placements of -4 to 4 ps gave 0.6 V zeros of -0.29 to 0.43 ps and
slopes of 0.180 to 0.191 mA (scratch runs of main's bench). The largest change above, fast seed 3
at 0.3 V, is main's placement at the 0.6 V zero, whose middle cycle lay 6.7 ps from the 0.3 V zero.
Main's bench gives 21.99 ps and 0.219 mA at that placement, and 22.80 to 23.67 ps and 0.193 to
0.204 mA at placements from 20 to 26 ps (scratch runs), against 23.16 ps and 0.200 mA for this
bench.

The release run places ``fb`` at the 0.6 V zero, and its figures jump with the time grid as that
phase moves by a fraction of a picosecond. At slow seed 10, main's release run at -17.81, -17.85,
-17.90 and -17.95 ps gave -7.03, -6.95, -7.92 and -9.34 ps of release error (scratch runs), so the
1.3 ps change in the table comes from the 0.09 ps shift of the zero. Without mismatch, a shift of
0.02 ps moved it from -7.17 to -6.71 ps at slow. The ripple moves by up to 0.06 mV in the same runs.
The zeros, slopes and release errors of this bench therefore hold about 1 ps, 8 % and 1.5 ps of
placement and grid error, which main's bench had as well.

Preset
------

The preset bench (``tclsh bench/run.tcl preset``) runs cp, loop_filter and bias_gen, with the
detector's reset state on ``up``, ``upb``, ``dn`` and ``dnb`` through 1 kOhm each, the pump at
code 1 and the other bias outputs into rppd loads. ``vctrl`` carries a cap_cmim of 31.6 um square
(about 1.5 pF) in place of the varactors of the VCO and the ILFD and the VCO's C5, which the model
bench fits at 1.47 to 1.54 pF. bias_gen runs from the operating point, with ``vcp``, the C1 node and
``vctrl`` held at the start by initial conditions. Preset rises at 20 ns through 1 kOhm with a
50 ps edge, and the run ends at 1.2 us. One run starts at 0 V, as after power-down, and one at
0.9 V, the top of the control range. A third run starts at 0 V with preset high throughout and
bias_gen off, and ``pd_n`` rises at 20 ns, as it does when the controller leaves power-down with
preset already asserted.

Two more runs add the detector and judge the release out of power-down. The bench first runs the
controller's RTL in Icarus with ``rtl/tb/hokan_ctrl_entry_tb.sv``, which enters locked mode, band
hold and a calibration with both overrides set, each from power-down, and prints the logic cycles
from the rise of ``pd_n`` to the edge that lets go of preset and ``div_rst``. The fewest of the three
place the release, at the 205 MHz reference, where that count is shortest in time, with ``pd_n``
and preset 0.3 ns after a falling reference edge, as the controller's flops launch them. One run
starts with ``pd_n`` low and 0 V on the filter, and one from the operating point in preset with
``pd_n`` high. The detector carries the loads that pll_core gives it: the logic clock's tspc_div2
on ``refb``, lock_det on ``ref``, ``fb``, ``up`` and ``dn``, and the fb/2 flop on ``fb``. ``ref`` and
``fb`` come from sources (100 Ohm, 50 ps edges), not from the divider, because the figure is the
difference of two runs with the same edges. They start four cycles before the release, since
the detector held in reset passes no edge to the pump, and the quiet start lets the run take steps
of up to 1 ns. Five free cycles follow with ``fb`` at the reference's phase, then one with ``fb``
0.5 ns late. A 0 V source between the pump and the filter gives each cycle's charge, from 0.5 ns
before its reference edge to 0.5 ns before the next. The late cycle's extra charge in the run from
the operating point gives the pump current, and powerup_release_ps is the largest change that the
start out of power-down makes to a free cycle's charge, as a phase error at that current.

The target is the mean of ``vref`` over the last 50 ns. The time constant of a node is the time
from preset's crossing of vdd/2 (``pd_n``'s in the third run) until the node has covered 1 - 1/e of
its step from its value at that crossing toward the target. The C1 node and ``vctrl`` are both
measured, and the slower one counts. A node that ends further than 2 % of its step from the target
stops the bench, since the run would then be too short to read it.

.. list-table:: Figures of the preset bench
   :header-rows: 1

   * - figure
     - meaning
   * - preset_tau_us
     - the worse time constant of the runs from 0 and 0.9 V
   * - preset_tau_low_us, preset_tau_high_us
     - time constant from 0 and from 0.9 V, the slower of the C1 node and ``vctrl``
   * - preset_settle_us, preset_settle_low_us, preset_settle_high_us
     - the last time either node lies more than 2 mV from the target, after preset rises
   * - vctrl_offset_low_mv, vctrl_offset_high_mv
     - ``vctrl`` less the target at the end of each run
   * - powerup_tau_us, powerup_settle_us
     - time constant and settling of the third run, from the ``pd_n`` edge
   * - vref_v
     - the target
   * - entry_cycles, entry_release_us
     - the fewest logic cycles from ``pd_n`` to the release of the controller's three entries, and
       their time at 205 MHz
   * - powerup_release_ps, powerup_release_signed_ps, powerup_first_ps
     - the largest change of a free cycle's charge out of power-down, as a phase error at the pump
       current, its sign, and the first cycle's
   * - release_icp_ma
     - the pump current from the late cycle
   * - powerup_pgate_mv, powerup_dummy_mv
     - over the 10 ns before the release, ``pgate`` out of power-down less ``pgate`` from the
       operating point, and ``vdum`` less ``vcp`` out of power-down
   * - cpu_seconds
     - CPU time of the bench, its five ngspice runs and the Icarus run

.. list-table:: Preset bench (signoff sim at commit b760757, schematic; time constants and settling in ns)
   :header-rows: 1

   * - case
     - from 0 V
     - from 0.9 V
     - settle from 0 / 0.9 V
     - power-up, settle
     - vref_v
     - cpu_seconds
   * - typ
     - 19.3
     - 47.2
     - 180 / 217
     - 77.3, 309
     - 0.5958
     - 7.2
   * - slow
     - 30.7
     - 67.0
     - 305 / 334
     - 119.5, 450
     - 0.6065
     - 7.6
   * - fast
     - 13.8
     - 32.6
     - 235 / 231
     - 56.7, 208
     - 0.5815
     - 6.7
   * - ss, 1.14 V, -40 C
     - 18.6
     - 54.2
     - 468 / 506
     - 74.3, 524
     - 0.5961
     - 7.5
   * - ff, 1.14 V, 125 C
     - 24.2
     - 43.4
     - 282 / 181
     - 106.0, 314
     - 0.5648
     - 6.5
   * - ss, 1.14 V, bcs, 27 C (scratch configuration)
     - 17.8
     - 46.4
     - 266 / 278
     - 76.4, 344
     - 0.6079
     - 7.2
   * - ff, 1.26 V, wcs, 27 C (scratch configuration)
     - 21.8
     - 45.1
     - 311 / 219
     - 82.1, 351
     - 0.5614
     - 6.5

The worst time constant is 67 ns, at slow from 0.9 V, against the limit of 0.1 us. With ten
mismatch seeds at slow (``signoff sim --samples 10`` at commit b760757) it ranges from 65.9 to
68.2 ns. The start from 0.9 V is the slower one everywhere, because the sinking follower in
bias_gen has less drive than the sourcing one, and C1 pulls ``vref`` up to 0.83 V at the start
(slow). ``vctrl`` ends within 0.02 mV of ``vref`` in every run. Settling within 2 mV takes up to
0.51 us (ss, 1.14 V, -40 C), the tail being set by the followers' quiescent current.

Out of power-down the time constant also holds bias_gen's start (start_ns of 43 to 95 ns, bias
notes) and is 57 to 120 ns. It meets 0.1 us at typ, fast, ss, 1.14 V, -40 C and both scratch
cases, and misses it at slow (120 ns, 118 to 122 ns over the ten seeds) and at ff, 1.14 V and
125 C (106 ns). ``vctrl`` is within 2 mV of ``vref`` 0.52 us after ``pd_n`` rises in every case, so
a preset step of 0.6 us from the ``pd_n`` edge covers every case above. The design review's B2 asked
for 3.6 us with the old path through R1.

.. list-table:: Release out of power-down (signoff sim of the preset bench at commit 4302639, schematic, with the controller's RTL in Icarus)
   :header-rows: 1

   * - case
     - entry_cycles, entry_release_us
     - powerup_release_ps
     - release_icp_ma
     - powerup_pgate_mv, powerup_dummy_mv
   * - typ
     - 256, 2.498
     - 0.00
     - 0.183
     - 0, -0.4
   * - slow
     - 256, 2.498
     - 0.00
     - 0.175
     - 0, -2.9
   * - fast
     - 256, 2.498
     - 0.00
     - 0.189
     - 0, +2.5
   * - ss, 1.14 V, -40 C
     - 256, 2.498
     - 0.00
     - 0.180
     - 0, -2.4
   * - ff, 1.14 V, 125 C
     - 256, 2.498
     - 0.00
     - 0.187
     - 0, +0.7

At 256 cycles the free cycles' charges out of power-down equal those from the operating point to
five decimals in fC (0.00001 fC is under 0.0001 ps at these currents), so the row powerup_release
reads 0.00 ps against 50 at every corner and crossing, and the loop out of power-down starts as the
loop bench's runs start. The same deck with the sequencer of commit cf1c032, which let go 36 cycles
after ``pd_n`` (0.351 us), reads 668 ps at typ and 775 ps at slow (scratch copies, schematic), so the
row catches the fault. The test of the measure (tests/preset.test) reads -769 ps from a first
cycle 100 fC short at 130 uA. The bench's runs at typ at -40 C and at 125 C and 1.14 V, which
signoff sim runs with the typ corner's rows, read the same.

Out of preset the wide pass gate sees 0.3 to 0.9 V on the C1 node against ``vref``, which reverse
biases the gate of each device by at least 0.24 V. With the C1 node and ``vcp`` held at 0.3 and
0.9 V (scratch dc decks at commit 7d25065, preset low), the current into the C1 node is 8.0 and
0.6 nA at ff, 1.14 V and 125 C, 6.5 and 1.9 nA at slow and under 0.04 nA at typ, and that into
``vcp`` (the pump and its small pass gate) is 2.4 and 0.9 nA at ff, 1.14 V and 125 C. 10 nA against
the pump's 0.13 mA at code 0 and slow, its smallest current, is 0.4 ps of static phase error.

.. list-table:: Pump bench without mismatch, main (a copy of commit 98970ca in build/, scratch runs) against commit b760757 (signoff sim, samples 0)
   :header-rows: 1

   * - figure
     - typ
     - slow
     - fast
   * - spe_ps
     - 18.17 / 18.17
     - 13.33 / 13.33
     - 24.09 / 24.09
   * - release_signed_ps
     - -7.16 / -6.28
     - -6.15 / -4.52
     - -7.86 / -7.49
   * - ripple_mv
     - 1.499 / 1.500
     - 1.098 / 1.104
     - 2.06 / 2.30
   * - cpu_seconds
     - 35.3 / 34.4
     - 37.1 / 34.3
     - 38.4 / 32.8

The static phase error, slopes, currents and dummy offsets agree to the digits printed. The release
error moves by up to 1.6 ps and stays smaller than main's. The release run now starts at ``vref``,
0.5815 V at fast, and its ripple there rose by 0.24 mV. The same figures came from commit 85714dc,
whose buffer had holds of 1 and 2 pF.

Design failures
---------------
These were met while cutting the pump and detector to 102 devices.

- With the amplifier holding ``vdum`` through the up source and fast compensation (1 pF Miller
  capacitor, 2 pF on ``vdum``), the up current followed the dummy node within a pulse. The long
  pulses of the current run read 0.80 mA up against 0.42 mA down, and the charge slope at code 3
  rose by about 40 % (pump bench, typ). A slow loop fixed it: the output stage at an eighth of the diode loads,
  5 pF Miller, 10 pF on ``pgate`` and 20 pF on ``vdum``.
- With 10 kOhm and 4 pF between the amplifier and the source gate, as in the first cut, the loop
  did not settle, and ``vdum`` wandered by 100 mV over 13 ns (pump bench, typ). The source gate now
  sits on the amplifier output with CC and CG.
- Output mirrors of 0.5 um width against diodes of 4 um fingers left ``vdum`` 30 mV below ``vcp``,
  because narrow devices do not mirror by width (scratch sweep, typ). Every mirror now uses one
  finger width.
- Two output stages a side, with the dummy switch driven one stage before the main one, made both
  steering switches of a side briefly off at every pulse. The static phase error then ran from 12 ps
  at 0.3 V to 53 ps at 0.9 V at typ (pump bench, code 3). The pass-gate paths came back.
- With equal input inverters (n 1 / p 2 um) the zero lay 24 ps early at typ and 33 ps early at
  slow, because the tspc stage's edge is slower than the reference's, more so at slow (pump bench,
  code 3). Input gates of 2 um and a 2 um NMOS in the fb inverter brought it to 11 ps at typ and
  14 ps at slow, and a 4 um PMOS in the ref inverter to 5 ps at typ.
- Taking ``fb`` from ``qb`` of the last divider stage, so that the loop starts near the reference
  edge after ``div_rst`` falls (tspc notes), slowed the ``fb`` edge and moved the zero by about -14
  ps at typ and -18 ps at slow. The worst of ten samples at slow read 41.9 ps at 0.6 V, which left
  8.1 ps of margin against the 50 ps row where the design review (F2) asks for 10 ps (tspc notes).
  Without mismatch the slow run read -10.1 / -30.5 / -26.1 ps at 0.3 / 0.6 / 0.9 V (pump bench,
  scratch run at commit c13ac8d). A 3 um NMOS in the fb inverter, in place of 2 um, gave 2.4 / -18.2
  / -13.4 ps with the slope at 0.6 V 1 % lower, and the worst sample at slow now reads 26.5 ps
  (Results). Halving the fb inverter's PMOS to 1 um moved the zero by only 5.6 ps and cut the slope
  at 0.6 V by 14 %, and both changes together gave -13.1 ps at 0.6 V with the slope 36 % lower
  (scratch runs at slow), so the PMOS stayed at 2 um. The cause of the lower slope was not looked
  into.
- Sink fingers of 6 by 2 um, in weak inversion, lost 12 % of their current at 0.3 V against 0.6 V
  through drain-induced barrier lowering, and 2 by 4 um fingers lost 13 % at slow through headroom
  (scratch dc sweeps of one finger, pump bench). 1.5 by 2 um fingers lose 5 % at typ and 9 % at slow.
- A 12 um down switch left the slope at code 7, slow and 0.3 V 14 % below that at 0.6 V (pump bench
  at commit 5665e84, which held vcp in its sweeps). At 20 um it is 10 %, and the static phase error at code 0 and 0.3 V rose by 5 ps
  at typ from the larger switch's charge.
- The preset pass gate's PMOS at twice the NMOS put 7.6 fC into ``vcp`` at release, 41 ps of
  release error at cold with its 0.19 mA (pump bench, code 3). Equal widths gave 20 ps there and 6 ps
  at typ.
- The pump bench with the filter on ``vcp`` and cycles of ±40 ps moved ``vcp`` by up to 30 mV a
  cycle, and with the fast loop each cycle's charge carried 2 to 5 fC of the last (pump bench,
  typ). Holding ``vcp`` cured that, but it left out the filter's own dynamics, which move the zero at
  0.3 V by 2 ps and the slope by 14 % (steady runs, typ). With the slow loop and ±20 ps cycles about
  the zero the filter stays on ``vcp``.
- Cycles at one phase alternated by 2.9 fC at code 3 with the state of the logic flops (pump bench,
  typ), so a sweep of one cycle a phase read it as 2 to 4 ps of phase. The bench fits the alternating
  part.
- The tspc stage's first edge out of its initial condition came 6 to 12 ps later than the following
  ones, which put the first two cycles of a sweep out of order at cold and added about 28 ps to the
  release error there (pump bench). The stage now toggles once before its first measured edge.
- ``option noopiter`` saved 100 iterations an operating point but made gmin stepping fail in the
  release run at cold (pump bench). It was taken out.
- The first shared deck for 0.3 and 0.9 V set each run's ``fb`` shift by ``alterparam``, which
  takes effect only at the next ``reset``. The first run kept the deck's own shift of 0, so the
  0.3 V sweep missed its centre and ran again at typ and slow (pump bench, scratch runs). The deck's
  own parameters are now those of its first run.

The first cut met these.

- A PMOS source mirrored from the bias gave 0.56 mA up against 0.83 mA down at slow, 0.9 V and
  code 7 (scratch dc deck), because 1.14 V leaves it no headroom. A replica loop replaced the
  mirror, and the amplifier on the dummy node now does its work.
- Four weak inverters in the reset path gave 550 ps of overlap. Two minimum inverters gave a 100 ps
  internal pulse that the output stages lost, a dead zone at typical.
- In preset the first design held the replica node and let ``vcp`` sag 17 mV across the pass gate
  while C1 charged. The preset of the second design, with the main currents off and the source gate
  parked at vdd, recovered in tens of nanoseconds after release while the sink recovered at once, so
  the loop saw a pump that sank current on every up pulse (loop bench, typ). The pump now runs
  unchanged in preset, the detector is held in reset, and a pass gate ties ``vcp`` to ``vref``.
- The first preset NOR doubled the reset driver's PMOS to 8 um, which loaded the first reset inverter
  and lengthened the reset overlap from about 177 to 230 ps at typ. D2 went back to 4 um with the
  series D3 at 8 um.
- A series switch to turn the main sink off in preset cost 16 % of the pump current through source
  degeneration (pump bench, typ).
- At the fast corner the operating point started the detector with both outputs asserted, one cycle
  out of step. The bench sets the latch nodes by initial conditions and checks each measured cycle.
- ngspice failed with a time step too small at the end of some runs when the maximum step divided
  the run. The bench uses a maximum step of 19.7 ps.

Preset on the C1 node met these.

- At release the 80 um NMOS of the wide pass gate closed first, its PMOS following on the slower
  ``preset_n`` edge, and its charge pulled ``vref`` down by 27 mV. That reached ``vcp`` through
  its own pass gate, still closing, and left ``vcp`` 1.7 mV below ``vref``. The release error at
  typ went from -7.16 to -14.44 ps (pump bench, seed 0, scratch runs). A separate inverter for the
  wide gate's PMOS, so that both sides closed together, still left a dip of 25 mV (scratch deck of
  the release run). 15 pF on ``vref`` in bias_gen (CV1 and CV2) cut it to 2 mV, which gave
  -6.22 ps, and the inverter was left out.
- The release run first started from 0.6 V while ``vref`` was 0.597 V, so the filter moved during
  the five free cycles, and the release error at typ read -16.17 ps before the capacitors above.
  The run now starts at the ``vref`` that the held run measures.

The replica and the dummy buffer met these.

- The dummy loop of the former pump (the amplifier holding ``vdum`` through MPU, crossing near
  1 MHz) left a slow tail in the loop. From the release at slow the loop bench's settling run starts
  434 ps late, and its phase error overshot to -51 ps at cycle 24 and crept back to -11 ps at cycle
  79, so the run read unsettled (81, row lock_corners). Its deck, rerun with the pump's nodes
  saved (scratch run of the deck before this change), showed the cause 1 ns before the reference
  edges: ``vcp`` rose by 66 mV over the first 6 cycles while ``vdum`` could not follow, so ``vdum``
  sat 66 mV below ``vcp`` at cycle 6, 37 mV below at cycle 12 and 46 mV above at cycle 30. Each
  steering edge then shared charge with a node far from ``vcp``, and ``pgate``, integrating that
  offset, went from 0.6368 to 0.6255 V and back to 0.6398 V, which left the up current off the down
  current for tens of cycles. The dummy node now has its own buffer and ``pgate`` its own replica
  loop.
- The first replica kept the former compensation (20 pF on ``vrep``, 5 pF Miller) with the
  amplifier on ``vcp``. The loop at slow then locked in 31 cycles, but its error still overshot to
  -37 ps and crept back over about 15 cycles (loop bench, scratch run at commit c7bcadc). In the
  rerun of its settling deck ``vdum`` stayed within 29 mV of ``vcp``, but ``vrep`` lagged ``vcp`` by
  up to 48 mV, and to move 20 pF the replica loop moved ``pgate`` over 7.7 mV, which MPU followed. The
  replica node lost its capacitors, CC went to 2 pF, and the amplifier now follows the C1 node, whose
  voltage carries none of ``vcp``'s steps during a pulse. ``pgate`` then stays within 0.7 mV over
  the whole run.
- A buffer of twice the currents and widths with 10 pF on ``vdum`` lowered the charge slope at 0.6 V
  and slow from 0.122 to 0.115 mA (pump bench, scratch runs with the first replica). Charge windows
  of 4 ns in place of 1 ns, read from the same runs' data, gave back a third of the difference, so part
  of it is charge that the buffer's input pairs hold on ``vcp`` past the window. The cause of the rest
  was not looked into, and the buffer kept its single size with 3 pF.
- A 16 um PMOS mirror in the buffer left ``vdum`` 23.5 mV below ``vcp`` at 0.9 V and slow, because
  the output device has 0.24 V of drain voltage there (scratch dc deck). At 32 um it is 15 to 20 mV.
  Longer mirrors (1 and 2 um) did not help, and at 2 um the output device left saturation (-40.8 mV).

- The controller first let go of preset 36 logic cycles after ``pd_n`` rose (0.351 us at 205 MHz)
  in every entry from power-down that skips the trim and search. The replica loop had not yet
  brought ``pgate`` down from near vdd, so the up current was short and ``vdum`` sat about 520 mV below
  ``vcp``. The first free cycles carried 701 ps of extra charge at typ and 820 ps at slow against 50,
  0.64 ps at fast (row powerup_release, preset bench at commit cf1c032, schematic), and the whole loop at slow
  was reported taking 77 cycles to settle from such a start. The controller now waits 256 cycles
  from ``pd_n`` before the release (controller notes).

Not run
-------

The bench stands a capacitor in for the varactors on ``vctrl``. Noise was not simulated, and the
pump's supply current at cold and hot was not measured.

The pump bench ran with ten samples at slow and fast and not at typ. The replica loop and the buffer were checked by step responses at
code 1 in a scratch transient deck, not as loop gains and not at other codes.

The crossings (cold, hot, ss_bcs and ff_wcs) and the code sweep were not run with the replica pump,
so their tables above are those of the former pump (commits 691f44a and 4fbbb26). The preset bench
ran with mismatch at slow only, with the former pump. Its release runs out of power-down ran without
mismatch, at 205 MHz alone, at pump code 1, and from the operating point with ``pd_n`` low, which
leaves ``pgate`` where the leakage of power-down settles it; the whole loop was not run from
power-down.

The replica's and the buffer's nodes carry no wire loads yet, and the loads on ``pgate`` (now eight
pins) and ``gate_c`` (now twelve) are still those of six and seven pins.
