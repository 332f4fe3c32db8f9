Injection-locked divider (ilfd_core)
====================================

Design
------

ilfd_core divides the VCO's 6.24 to 6.56 GHz by two. It is the tail-injected NMOS cross-coupled
divider of "A 5GHz, 1mW CMOS Voltage-Controlled Differential Injection-Locked Frequency Divider"
(Rategh, Samavati and Lee, section "Voltage-controlled differential ILFD"), with the tracking of its
section "Tracking ILFD": the varactors sit on the VCO's ``vctrl`` and the band bank follows the
VCO's band code, so the lock range moves with the VCO. A 5-bit offset bank trims the centre once
after power-up.

The tank is ``coil_ilfd`` (4 nH, exactly four times ``coil_vco``) in parallel with the pair, the
varactor, the band and offset banks, a fixed cap_cmim and the buffer input. The varactor on each
tank node has the two halves of vco_core's, a PMOS (M9, M10) with its well on ``vctrl`` and an NMOS
(M12, M13) with its body on ``vss``. At half the frequency
and four times the inductance, the tank carries the same capacitance as the VCO's, so the varactor
and band bank are the VCO's own units and give the same fractional tuning. The fixed cap_cmim sets
the free-running frequency at offset code 16 to half the VCO's at the same band and control voltage.

The tail device M3 takes the VCO's ``tankp`` through the 150 fF cap_cmim C1 on its gate. Its bias
comes from the diode M4 (``ib_ilfd``, 50 uA) through 21 kOhm of rppd (R1), so the tail carries 17
times the bias current before injection. The 6.4 GHz gate swing mixes with the pair's switching and
pulls the tank to half the input. ``injb`` takes the VCO's ``tankn`` into an equal dummy (C2, R2 and
the gate of M5, whose drain and source sit at ``vss``), so both VCO tank nodes see the same load.

The offset bank has binary weights of 16 to 1 units of 15 fF per side. A 1 bit opens its switch and
removes the pair of caps, in both banks, so a higher code raises the frequency. Each bit has the
VCO's structure: two cap_cmim in series with an NMOS switch, the switch nodes pulled to the bit
through rppd (so an open switch sits at ``vdd``) and the gate driven by an inverter of the bit.

The output buffer has three inverters on each side. The first is AC-coupled (100 fF) from the tank
and self-biased at its trip point (rppd of 21 kOhm from output to input), and the second follows it
directly. The third is AC-coupled again (100 fF) and self-biased in the same way, so the mean of its
output sits at its own trip point and the clock that it gives the first tspc_div2 keeps a duty near
half and swings nearly from rail to rail, whatever shape the first two stages leave. ``tankp``
drives ``outn`` and ``tankn`` drives ``outp``. ``outp`` clocks the first tspc_div2. ``outn`` is
unused in the loop and exists so that both tank nodes see the same buffer.

``pd_n`` low turns M8 on, which pulls the diode node to ``vss`` and stops the tail, and turns the
buffer's footer M11 off.

.. list-table:: Ports
   :header-rows: 1

   * - port
     - direction
     - use
   * - vdd, vss
     - supply
     - 1.2 V; the coil's centre tap is returned to ``vdd`` outside the cell
   * - tankp, tankn
     - inout
     - the ILFD's own tank, where ``coil_ilfd`` connects
   * - inj
     - input
     - the VCO's ``tankp``, into the tail gate through C1
   * - injb
     - input
     - the VCO's ``tankn``, into the equal dummy
   * - vctrl
     - input
     - the loop's control voltage, 0.3 to 0.9 V; a higher voltage raises the frequency
   * - band3 to band0
     - input
     - the VCO's band code; band 15 is the highest frequency
   * - offset4 to offset0
     - input
     - trim code, 0.5 % of frequency a step, code 16 central
   * - ib_ilfd
     - input
     - 50 uA sunk into the diode M4
   * - pd_n
     - input
     - 1 is on
   * - outp, outn
     - output
     - rail-to-rail at half the input frequency

Sizes
-----

Transistors have the minimum length of 0.13 um except the varactors, which have the lengths of
vco_core's (0.5 um for the PMOS half and 1.5 um for the NMOS half).

.. list-table::
   :header-rows: 1

   * - device
     - size
     - reason
   * - M1, M2 (pair)
     - 80 um, 40 fingers
     - about 5 uA/um, near weak inversion, for start-up gm at slow with Q 10
   * - M3 (tail)
     - 6 um, 3 fingers
     - 17 times M4, 0.86 mA before injection; narrow so that its overdrive is high and the
       injection raises the mean current less
   * - M4 (diode)
     - 0.35 um
     - sets the mirror ratio
   * - C1, C2
     - 150 fF
     - about ten times the tail gate, so most of the VCO swing reaches it
   * - R1, R2
     - 0.5 by 40 um, 21 kOhm
     - isolates the bias from the 6.4 GHz gate swing
   * - M5 (dummy)
     - 6 um
     - the same gate as M3
   * - M9, M10 (varactor, PMOS half)
     - 34 by 0.5 um, 17 fingers, well on ``vctrl``
     - vco_core's M8 and M9
   * - M12, M13 (varactor, NMOS half)
     - 5 by 1.5 um, 2 fingers, body on ``vss``
     - vco_core's M10 and M11
   * - band bank
     - 24.6 fF and a 7 um switch a unit, rppd 0.5 by 10 um
     - the vco_core unit, for the same fractional step
   * - offset bank
     - 15 fF and a 4.3 um switch a unit
     - 0.5 % of frequency a step (0.51 to 0.55 % in the bench's sweeps, from the locked codes and
       the lock edges); the switch keeps the band bank's width per fF
   * - C3 (fixed)
     - 9.99 um square, about 150 fF across the tank
     - puts code 16 on the VCO's frequency at band 8 and 0.6 V
   * - C4, C5
     - 100 fF
     - coupling into the buffer, eight times its input
   * - R3, R4
     - 0.5 by 40 um, 21 kOhm
     - self-bias at the trip point
   * - first and second inverters
     - 2 um NMOS, 4 um PMOS
     - gain at 3 GHz in the slow corner, where a smaller chain dropped edges (see below)
   * - C6, C7
     - 100 fF
     - coupling into the third inverter, about five times its gate (some 20 fF by its area), so
       most of the second inverter's swing reaches it
   * - R5, R6
     - 0.5 by 40 um, 21 kOhm
     - self-bias of the third inverter, which sets its duty
   * - third inverter (M3PP, M3PN, M3NP, M3NN)
     - 4 um NMOS, 8 um PMOS
     - drives the first tspc_div2's clock (about 14 fF and 4 fF of wire) with edges that leave its
       precharge time at 3.45 GHz in the slow corner
   * - M11 (footer)
     - 40 um
     - keeps the third inverter's pull-down strong under the buffer's current
   * - M6 to M8
     - 1 and 0.5 um
     - power-down inverter and pull-down

Wire loads are placed on ``tankp`` and ``tankn`` (20 fF each: 14 pins and 60 um), ``tail`` (5 fF),
the tail gate (3 fF) and ``outp`` and ``outn`` (5 fF each).

Testbench
---------

The ``ilfd`` command bench runs with ilfd_core, vco_core, cml_buf, tspc_div2 and bias_gen, all
schematic, with bias_gen feeding every ib pin. Code and band inputs are driven through 1 kOhm of
rppd with 50 ps edges, and ``vctrl`` through 1 kOhm of rppd from a bench source. In every run
``outp`` is loaded by a tspc_div2, its next stage in the loop, and the trim run's count reads that
stage's output.

The bench keeps each ngspice run open on a pipe (``ngspice -p``) and stops the transient wherever it
needs a decision. At a stop it writes the last window of the waveforms, reads it back, and then
alters the code, band, control voltage or injected frequency and resumes. A run is therefore one
transient from one kick, and every setting starts from the state that the one before it left, as it
does under the sequencer. When the injected frequency changes, the phase of both sines is changed
with it, so the injection stays continuous. The bench makes three such runs.

.. list-table:: Runs of the ilfd bench
   :header-rows: 1

   * - run
     - circuit
     - time step
     - content
   * - vco
     - vco_core with ``coil_vco``, its cml_buf with 150 fF cap_cmim loads and a whole ilfd_core on
       its tank, ``outp`` on a tspc_div2
     - 2.9 ps (50 steps of 6.9 GHz)
     - the trim point, then the band search and the tracking points
   * - trim
     - ilfd_core injected at ``f_trim``, ``outp`` on a tspc_div2
     - 50 steps a period of ``f_trim`` plus 8 %, at most 3 ps
     - the offset trim, then the lock edges at the trimmed code
   * - track
     - ilfd_core injected at the VCO's frequency at each tracking point, ``outp`` on a tspc_div2
     - 50 steps a period of the highest point plus 8 %, at most 3 ps
     - the tracking margin
   * - chain
     - pll_osc as pll_core holds it (vco_core, cml_buf into 150 fF a side, ilfd_core, both coils,
       the first tspc_div2 on ``iout`` and the wire loads), the second and third tspc_div2 of the
       chain, bias_gen, and ``vctrl`` at ``vref`` through 1 kOhm of rppd
     - 2.7 ps (50 steps of 7.5 GHz)
     - the count behind the buffer

A frequency that would get fewer than 50 steps a period stops the bench with an error. The bench
runs in five steps.

1. VCO. After a 1 mA, 50 ps kick across the tank, the VCO runs for 8 ns at band 8 and 0.6 V with its
   ILFD load at code 16. The mean frequency of the tank difference over the last 3 ns is
   ``f_trim_ghz``, and half the peak-to-peak of ``tankp`` over the same time is ``amplitude_v``.
   Every later setting is read from a 1 ns sample, taken 2.5 ns after a change of band or code and
   3 ns after a step of the control voltage.
2. Offset trim. The ILFD is injected at ``f_trim`` with that amplitude, in antiphase on ``inj`` and
   ``injb``, each from a sine about ``vdd`` behind 160 Ohm (the VCO tank's impedance at resonance
   from one node). A 0.5 mA, 100 ps kick starts its tank. The codes are visited as the sequencer
   visits them. Every fourth code from 0 to 28 is read, the plateau rule is applied to those, each
   edge of the plateau is bisected to one code, and the centre gets one confirming window, 13
   windows in all. A window is 5 ns long and begins 3 ns after the code changes (1 ns after the
   kick for code 0).
3. Lock range. The ILFD must lock at ``f_trim`` in the confirming window, which is read once more
   after 5 ns if it does not, and both edges read 0 when it still does not. Each lock edge is then
   found on a grid of 0.25 % of ``f_trim`` by a staircase. The frequency jumps from ``f_trim`` to
   an estimate (the codes between the centre and that side's plateau edge, at 0.5 % a code) and
   then moves out one step at a time while the ILFD stays locked. A start that does not lock moves
   inward, by way of ``f_trim`` (2 ns there), until one does. The lock rule is applied to the
   window from 2 to 7 ns after each change of frequency, and when that one is not locked, to the
   window from 5 to 10 ns, so a step far inside the edge costs 7 ns and one near it 10 ns. The last
   locked step is kept, so the figures are low by at most 0.25 %. An edge beyond 8 % reads as
   7.75 %.
4. Tracking. The band that the search picks for 6.24 GHz and for 6.56 GHz at 0.6 V is found as the
   sequencer finds it (a binary search for the highest band at or below the target, then the nearer
   of it and the next band). The VCO's frequency is read at both bands at 0.3 and 0.9 V, and the
   track run injects the ILFD at the same band, control voltage and trimmed code at each of those
   frequencies in turn, with 3 ns of settling after a change of point. Only the least margin is
   found, on a grid of 0.5 %. Every edge (a point and a side) is read at the running least, which
   starts from the smaller lock edge of step 3 rounded down to the grid. An edge that fails at the
   running least is walked inward to its own last locked step, which becomes the running least.
   When every edge holds the starting guess, the least is raised one step at a time, each edge read
   one step further until one fails. The frequency jumps to each edge's first step from the
   point's own frequency, and a step out from a locked one is taken straight. Windows are read as
   in step 3. When the least is 0, a point that does not lock at its own frequency gets a
   negative margin, its distance to the nearest lock (1 % steps, then bisection to 0.5 %).
5. Chain. The VCO drives the ILFD as in the loop, and the first tspc_div2 is clocked by the
   buffer's ``outp`` (``iout``), so the count is judged where the controller takes it. After the
   kicks the run starts at band 8 and the trimmed code with ``vctrl`` at ``vref``. It walks up one
   band at a time until the ILFD output (half the VCO) reaches 3.28 GHz, and then down from band 7
   until it is at or below 3.12 GHz, so the bands visited bracket the specification's ILFD output
   range. Every band of the bracket is then read at the codes one below and one above the trimmed
   code as well, because the trim's centre moves with its windows and its input. In the CI run of
   commit f7ffeed the model bench's trim took codes 18, 17 and 17 at typ, slow and fast where this
   bench took 16, 16 and 17, so at typ, where the flop's own margin is largest, the loop's code lies
   outside the three that this step reads. Last, band 15 is read at
   ``vref`` and with ``vctrl`` at 0.9 V, the top of the VCO's reach. A window is 5 ns long. It
   starts 2.1 to 5.5 ns after a step of one band (by the highest band bit that changes, the VCO
   bench's hold and 1.5 ns for the ILFD), 3 ns after a change of code, 8 ns after one that moves
   offset bit 3 or 4, 5 ns after a step of the control and 12 ns after a jump of several bands.

   A window counts when the ILFD is locked at half the VCO by the lock rule below, the first flop's
   ``div1b`` holds exactly two ``iout`` periods in each of its periods, and the second flop's
   ``div2b`` holds exactly two ``div1b`` periods in each of its own. An edge counts only when it
   swings from below 20 % to above 80 % of the supply, as in the tspc bench, so a runt clock or a
   runt ``div1b`` does not count. ``chain_miscounts`` is the number of windows of the bracket, at
   the three codes, that do not count.

Lock decision
~~~~~~~~~~~~~

The phase of every rising ``outp`` edge is taken against the half-rate reference, in output cycles,
and unwrapped. The drift is the mean of the last five phases less the mean of the first five. A
5 ns window is locked when the drift is under 0.02 cycles and the mean output frequency is within
0.1 % of half the input. An unlocked divider slips at a rate of at least its distance past the lock
edge, so over the 11 or so periods between the two means the threshold confuses only points within
about 0.2 % of an edge, under the grid's step. A locked divider that is still settling at the end of
its window reads as unlocked, which errs toward a narrower range. A window with fewer than ten rising
``outp`` edges at half the supply is unlocked.

Count and plateau rule
~~~~~~~~~~~~~~~~~~~~~~

The controller counts both edges of fb/2 over W = 64 logic cycles at ``f_trim``/32, so a locked
divider gives exactly 2W = 128. The bench counts what the counter would see behind the first
tspc_div2 (``div``). A locked code whose divider runs within 0.1 % of half the input counts 128.
Every other code counts 128 * f_div / (``f_trim``/2), rounded down, where f_div is the rate of
clocks that the divider takes in the window. It is twice the number of ``div`` periods in the
window over its length: the periods between the first and last rising edge, plus the time before
the first and after the last edge at their mean period, each end counting at most one period. A
divider that stops for part of the window therefore counts only the clocks it took. With fewer
than two rising edges, each crossing of ``div`` counts as one clock, so a divider that does not
toggle counts 0. A code whose output stops the divider is an unlocked code with a low count, as it
is to the controller, and the bench fails only when the trimmed code gives no ``outp`` edges at
``f_trim``, when no plateau is found, or when ngspice fails.

Among the coarse codes the plateau is the longest run of visited codes whose counts lie within 1
of each other and which holds at least one count of 128. Of two runs of equal length the lower is
taken. A bisected code joins the plateau when its count keeps the plateau's counts within 1 of each
other. The trimmed code is the centre, (low + high + 1)/2 rounded down. ``cal_fail`` is 1 when no
run holds 128 (the bench then stops with an error), when the plateau is under 6 codes, when it
reaches code 0 or 31, or when the confirming window does not count 128. ``plateau_margin`` is the
smaller of ``plateau_low`` and 31 - ``plateau_high``.

A hole is a visited code whose count lies more than 1 from 128 while visited codes below and above
it count within 1 of 128. These are the holes that the sequencer sees, which split its plateau or
fail its confirming window (design review, R3-2). A code that fails the lock rule in its window but
counts 128 is no hole to the sequencer, and the bench lists it only in its log.

.. list-table:: Figures of the ilfd bench
   :header-rows: 1

   * - figure
     - meaning
   * - lock_pct
     - the smaller of lock_low_pct and lock_high_pct
   * - lock_low_pct, lock_high_pct
     - distance from ``f_trim`` to the lower and upper lock edge at the trimmed code, in %
   * - plateau_low, plateau_high, centre_code
     - the plateau's edges and the trimmed code
   * - plateau_margin
     - codes between the plateau and code 0 or 31
   * - plateau_holes
     - the number of holes
   * - track_margin_pct
     - the least margin of step 4, in % of the VCO's frequency at the point
   * - power_mw
     - mean current from the ILFD's supply (core, buffer and coil tap) times ``vdd`` in the window
       that shows the trimmed code locked at ``f_trim``, averaged between its first and last
       rising ``outp`` edge
   * - f_trim_ghz, amplitude_v
     - the VCO at band 8 and 0.6 V, and its single-ended tank amplitude
   * - cal_fail
     - 1 when the plateau rule fails
   * - chain_miscounts
     - windows of step 5's bracket, three codes a band, in which the first two tspc_div2 do not
       halve the ILFD output exactly (row chain_count)
   * - chain_bands, chain_windows
     - the bands of the bracket and its windows
   * - chain_low_ghz, chain_high_ghz
     - the ILFD output at ``vref`` and the trimmed code in the bracket's lowest and highest band
   * - chain_top_ghz, chain_top_counts
     - the ILFD output at band 15 with ``vctrl`` at 0.9 V, and 1 when the chain counts there and at
       band 15 at ``vref``
   * - chain_vref_v
     - ``vref`` from bias_gen in the chain run

Results
-------

All figures are schematic, from the ilfd bench at commit 5f466d0 run by hand with
``signoff sim signoff/hokan_lo.toml ilfd --corner`` typ, slow and fast, each of which also ran its
corner at coil Q 10 and 12, twelve runs at once on 8 cores. The table gives each corner at its own
Q and slow at Q 12. The slow corner gave the same figures as slow at Q 10.

.. list-table:: ilfd bench, schematic
   :header-rows: 1

   * - figure
     - typ
     - slow, Q 10
     - slow, Q 12
     - fast
   * - lock_pct
     - 4.50
     - 2.75
     - 3.00
     - 5.25
   * - lock_low_pct
     - 4.50
     - 2.75
     - 3.00
     - 5.25
   * - lock_high_pct
     - 4.75
     - 3.50
     - 3.75
     - 6.00
   * - plateau_low, plateau_high
     - 8, 24
     - 10, 21
     - 10, 22
     - 6, 27
   * - centre_code
     - 16
     - 16
     - 16
     - 17
   * - plateau_margin
     - 7
     - 10
     - 9
     - 4
   * - plateau_holes
     - 0
     - 0
     - 0
     - 0
   * - track_margin_pct
     - 4.0
     - 2.0
     - 2.0
     - 4.5
   * - power_mw
     - 2.073
     - 1.468
     - 1.551
     - 2.664
   * - f_trim_ghz
     - 6.4662
     - 6.2875
     - 6.3013
     - 6.6143
   * - amplitude_v
     - 0.433
     - 0.315
     - 0.385
     - 0.528
   * - cal_fail
     - 0
     - 0
     - 0
     - 0
   * - chain_miscounts (of chain_windows)
     - 0 (21)
     - 0 (21)
     - 0 (21)
     - 0 (24)
   * - chain_low_ghz, chain_high_ghz
     - 3.1148, 3.2816
     - 3.1052, 3.2955
     - 3.1132, 3.3001
     - 3.1184, 3.2932
   * - chain_top_ghz, chain_top_counts
     - 3.5375, 1
     - 3.4553, 1
     - 3.4539, 1
     - 3.6047, 1
   * - chain_vref_v
     - 0.5958
     - 0.6066
     - 0.6066
     - 0.5815
   * - cpu_seconds
     - 462
     - 447
     - 458
     - 475

The specification's lock range of 2 % at slow is met with Q 10 and Q 12, by 0.75 % or more. The
bands picked for tracking were 4 and 10 at typ, 7 and 12 at slow and 1 and 7 at fast. The ILFD
misses the stretch row's 1.2 mW. Before the buffer's third inverter was self-biased, the core drew
1.12 mA and the buffer 0.41 mA at typ while locked at ``f_trim`` at code 17 (a scratch copy of a typ
bench run at commit ebcdd70 at that code, with the coil tap on its own source). The third
inverter's wider devices raised power_mw from 1.902, 1.376 and 2.436 mW (commit 3cf8921) to 2.073,
1.468 and 2.664 mW at typ, slow and fast (results table, schematic).

Behind the buffer the first two tspc_div2 count in every window of the chain run at every corner
and Q (results table, schematic), from the lowest band of the bracket (3.105 to 3.118 GHz at the flop) to band 15 with
``vctrl`` at 0.9 V (3.455 GHz at slow, 5.3 % over the ILFD output range's 3.28 GHz, 3.538 GHz at
typ and 3.605 GHz at fast). The VCO reaches no higher, so the flop's own limit behind the buffer was
not searched. The same bench on the former buffer (commit a8ed8d1, slow) missed 7 of 21 windows.

At the slow corner with Q 10, scratch copies of the bench's run at the trimmed code, with bias_gen
replaced by a 35 or 65 uA source, locked at ``f_trim`` and 2 % either side of it, drawing 1.09 and
1.57 mA.

CPU time
~~~~~~~~

Nearly all of a run's CPU time goes into evaluating the devices. In a 12 ns scratch run of the trim
deck at typ, ngspice's own accounting put 90 % of the time in loading the devices and 6 % in
factoring and solving the matrix, and reading the netlist and finding the operating point took
about 1 s. The time step stays at the bench's maximum and every step takes three Newton
iterations, so the cost of a run follows its number of devices times its simulated time. By device
count (4.5 CPU-seconds a MOSFET against 0.7 an rppd in the loop deck) bias_gen is about a quarter
of each ILFD run and the tspc_div2 about an eighth of the trim run.

Three changes, at commit 3cf8921, shortened the runs without changing a figure. The first of them
was later reverted (below), and the CPU figures of this section include it.

- In the vco and track runs ``outp`` carried a 14 fF cap_cmim in place of the tspc_div2, the
  charge that the stage's clock input draws. The stage is 13 % of the run's devices by the weights
  above, and the track run's cost per simulated nanosecond fell by 5 and 10 % in the pairs of runs
  made side by side below. The stage was put back after the CI run of commit 94c00b7, because a
  bench must load each block with its next stage, so this part of the saving is given up.
- Each lock edge of step 3 starts at the plateau's estimate instead of two steps inside it. The
  estimate lay zero to three steps inside the edge at every corner, so the staircase saves up to
  two 7 ns steps a side. At fast the jump to the lower estimate (5.00 %) does not pull in, and the
  start moves inward to 4.75 % and steps out again.
- The tracking search reads no edge one step past the running least until every edge has been read
  at it. The smaller lock edge of step 3 lay above the least tracking margin at every corner, so
  those reads were spent on steps that a later edge failed.

.. list-table:: Simulated time and CPU-seconds of each run, before (commit 5190c72) and after (commit 3cf8921)
   :header-rows: 1

   * - run
     - trim
     - vco
     - track
     - cpu_seconds
   * - typ, before
     - 201 ns, 233 s
     - 45.5 ns, 57 s
     - 111 ns, 119 s
     - 411
   * - typ, after
     - 179 ns, 181 s
     - 45.5 ns, 48 s
     - 104 ns, 82 s
     - 313
   * - slow Q 10, before
     - 193 ns, 187 s
     - 45.5 ns, 58 s
     - 115 ns, 128 s
     - 376
   * - slow Q 10, after
     - 162 ns, 156 s
     - 45.5 ns, 58 s
     - 95 ns, 97 s
     - 312
   * - slow Q 12, before
     - 187 ns, 174 s
     - 45.5 ns, 69 s
     - 124 ns, 134 s
     - 380
   * - slow Q 12, after
     - 162 ns, 158 s
     - 45.5 ns, 60 s
     - 104 ns, 88 s
     - 308
   * - fast, before
     - 183 ns, 172 s
     - 45.5 ns, 80 s
     - 112 ns, 113 s
     - 367
   * - fast, after
     - 174 ns, 189 s
     - 45.5 ns, 48 s
     - 95 ns, 75 s
     - 314

The runs before the change are scratch runs of the bench at commit 5190c72 through a scratch
configuration that differs from signoff/hokan_lo.toml only in the bench's path. The runs after it
are those of the results table. All were made on the same day on this shared machine, whose load
moves the CPU time of one run by 20 % or more: the slow corner at its own Q, the same case as slow
at Q 10, took 262 CPU-seconds in the same set of runs. Two more pairs of scratch runs, one of each
bench started side by side, took 322 CPU-seconds before and 270 after at typ (trim 201 ns in 165 s
against 179 ns in 138 s, vco 54 against 46 s, track 111 ns in 100 s against 104 ns in 84 s), and
380 before and 305 after at slow with Q 12. The slow Q 12 run before the change in the table is
that pair's.

Every figure of the results table is the same as the bench at commit 5190c72 gave at typ, at slow
with Q 10 and Q 12 and at fast, except ``f_trim_ghz`` at fast (6.6140 GHz against 6.6141). There
the vco run's ILFD carried the cap_cmim in place of the tspc_div2, which moved the VCO by
0.0015 %.

These were tried and not kept.

- KLU in place of the default solver gave the same iterations, and the matrix takes only 6 % of
  the time.
- ``.option bypass=1`` gave the same waveform to the last digit and the same iterations, since
  the OSDI models are evaluated at every iteration.
- The vco run's waits cannot be shortened. In a scratch run at typ, after a step of ``vctrl`` from
  0.6 to 0.9 V at band 12 the 1 ns sample that begins 3 ns after the step read 6.8834 GHz, the
  one that begins 5 ns after it 6.8920 GHz, and the frequency was still rising. The slow part is
  probably ``vctrl`` charging the varactors of both tanks through its 1 kOhm of rppd, which was
  not checked. After a step of band the frequency settled within 0.005 % in 2.5 ns.
- The lock edges of step 3 in a run of their own without the tspc_div2 would save 5 to 10 ns of
  simulation, against 4 ns of kick and settling and one more start. It was not built.

Comparison with the previous bench
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The previous bench (commit 21c20d2) swept all 32 codes in one 254 ns run, found each lock edge by
five bisection steps of one 11 ns run each, started from a kick, and found all eight tracking edges
the same way with four steps, about 47 ILFD runs and 8 VCO runs. The table sets it against the
present bench, both run as scratch runs on the same day and shared machine. Figures that did not
change are left blank in the columns of the present bench.

.. list-table:: previous and present ilfd bench, schematic
   :header-rows: 1

   * - figure
     - typ, before
     - typ, now
     - slow Q 10, before
     - slow Q 10, now
     - slow Q 12, before
     - slow Q 12, now
     - fast, before
     - fast, now
   * - lock_low_pct
     - 4.25
     - 4.50
     - 3.00
     -
     - 3.00
     - 3.25
     - 4.75
     - 5.00
   * - lock_high_pct
     - 4.50
     -
     - 4.00
     -
     - 4.25
     -
     - 5.50
     -
   * - plateau_low, plateau_high
     - 8, 24
     -
     - 10, 22
     - 9, 22
     - 9, 22
     - 8, 23
     - 7, 27
     - 6, 27
   * - centre_code
     - 16
     -
     - 16
     -
     - 16
     -
     - 17
     -
   * - track_margin_pct
     - 4.0
     -
     - 3.0
     -
     - 3.0
     -
     - 4.5
     -
   * - power_mw
     - 1.838
     - 1.849
     - 1.576
     - 1.566
     - 1.642
     - 1.628
     - 2.138
     - 2.153
   * - f_trim_ghz
     - 6.3743
     - 6.3748
     - 6.1474
     - 6.1478
     - 6.1519
     - 6.1523
     - 6.5887
     - 6.5892
   * - amplitude_v
     - 0.394
     -
     - 0.377
     -
     - 0.444
     -
     - 0.440
     -
   * - cpu_seconds
     - 1075
     - 425
     - 967
     - 404
     - 980
     - 372
     - 1019
     - 381

These figures moved by more than their resolution, with ``lock_pct`` and ``plateau_margin``
following them.

- The lower lock edge is one grid step (0.25 %) wider at typ, at slow with Q 12 and at fast. The
  previous bench started every probe from a kick, so a point near the edge had to pull in within 6
  ns, while the staircase reaches each step from the locked step below it and so finds the edge that
  the ILFD holds as the VCO moves. A staircase with twice the time a step (windows from 7 to 12 and
  from 10 to 15 ns after each step) found the same edges at slow (3.00 and 4.00 %) and at fast (5.00
  and 5.50 %) in scratch runs, so the edge does not move with the rate at this step.
- The plateau moved out by one code at one edge at slow with Q 10 and at fast, and at both edges at
  slow with Q 12, and no centre moved. The codes at a plateau edge slip slowly, and a slipping code
  counts 128 * f_out / (``f_trim``/2) over its window. In the sequencer's order code 9 at slow with
  Q 10 comes from code 10, drifts by 0.026 cycles in its window and counts 127, while the 32-code
  sweep came to it from the unlocked code 8, whose divider was still missing edges, and counted 119.
- ``power_mw`` moved by 0.6 to 0.9 %. The current is now averaged over the whole output periods of
  the window. In a 30 ns scratch run at slow, locked at code 16, the plain average of successive
  5 ns windows read 1.342 to 1.385 mA, because the supply current has a large ripple at the output
  rate, and the average over whole periods read 1.3740 to 1.3743 mA.
- ``f_trim_ghz`` rose by 0.4 to 0.5 MHz, because the vco run now steps 2.9 ps instead of 3 ps. The
  band search and the tracking points take the VCO up to 6.63 GHz, where 3 ps gives only 50.3 steps
  a period. Trapezoidal integration reads an LC tank low by about (2 pi f h)^2 / 12, which is
  0.112 % at 3 ps and 6.15 GHz and 0.105 % at 2.9 ps.

The CPU time fell by 2.5 to 2.7 times. Of the 372 to 425 CPU-seconds of a run, the trim run took 169
to 197 ns of simulated time (104 ns of it in the 13 windows of the offset trim), the vco run 42 to
46 ns and the track run 105 to 114 ns. On this shared machine a nanosecond cost about 1.0 to 1.2
CPU-seconds in the ILFD runs and 1.5 to 1.8 in the vco run, whose circuit is larger and whose step
is finer.

Offset trim in the sequencer's order
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The sequencer steps the code by four, then by two and one, so the tank jumps by up to 2 % at each
step where the 32-code sweep moved it by 0.5 %. A scratch run at slow that gave each code 10 ns in
the sequencer's order shows how long the ILFD takes to pull in after each step.

.. list-table:: Pull-in after a code step at slow, Q 10 (scratch run)
   :header-rows: 1

   * - code
     - from code
     - first locked 5 ns window begins after
   * - 12
     - 8
     - 1.5 ns
   * - 16
     - 12
     - 4.0 ns
   * - 20
     - 16
     - 1.0 ns
   * - 10
     - 28
     - 4.0 ns, unlocked again from 4.5 ns
   * - 22
     - 10
     - 3.0 ns
   * - 16
     - 23
     - 1.5 ns

A window therefore still begins 3 ns after the code changes, as before. A wait of 2 ns would change
the lock decision at code 22, and one of 1 ns at code 12 as well. With 5 ns of waiting (a scratch
run), codes 12, 16 and 22 lock at slow, code 23 joins the plateau with a count of 128, and the
centre stays at 16, at a cost of 26 ns a run.

Code 16 at slow (design review, F5) still reads unlocked in its coarse window, 3 ns after the step
from code 12, with a drift of 0.015 cycles and its rate more than 0.1 % from half the input. It
counts 128, as it did in the 32-code sweep, so the sequencer does not see a hole there, and the
bench lists it only in its log. A code whose count is off by more than 1 between two codes that
count within 1 of 128 is counted in ``plateau_holes`` (test ilfd-trim-hole, which reproduces the
split plateau of R3-2).

Crossings
~~~~~~~~~

The crossings were run once each with the present bench (commits b7efa45 and b893799, which differ
from ebcdd70 only in the order of printing, the error messages and a test hook). They are the slow
corner at -40 C (ss, 1.14 V, ``--at temp=-40``) and the fast corner at 1.14 V and 125 C (ff,
``--at vdd=1.14 --at temp=125``), each at Q 10 and Q 12, and the passives against the transistors,
in a scratch configuration under build/ with ss transistors and the fast passives (bcs, Q 12) and ff
transistors and the slow passives (wcs, Q 10), each at its transistors' supply and temperature.

.. list-table:: ilfd bench at the crossings, schematic
   :header-rows: 1

   * - figure
     - ff, 1.14 V, 125 C, Q 12
     - ff, 1.14 V, 125 C, Q 10
     - ss, bcs, Q 12
     - ff, wcs, Q 10
   * - lock_pct
     - 4.75
     - 5.00
     - 4.50
     - 3.75
   * - lock_low_pct
     - 5.00
     - 5.25
     - 5.00
     - 3.75
   * - lock_high_pct
     - 4.75
     - 5.00
     - 4.50
     - 3.75
   * - plateau_low, plateau_high
     - 5, 23
     - 5, 24
     - 6, 23
     - 9, 23
   * - centre_code
     - 14
     - 15
     - 15
     - 16
   * - plateau_margin
     - 5
     - 5
     - 6
     - 8
   * - plateau_holes
     - 0
     - 0
     - 0
     - 0
   * - track_margin_pct
     - 4.0
     - 4.0
     - 3.5
     - 3.5
   * - power_mw
     - 2.340
     - 2.306
     - 1.860
     - 1.576
   * - f_trim_ghz
     - 6.4912
     - 6.5037
     - 6.5683
     - 6.1324
   * - amplitude_v
     - 0.635
     - 0.566
     - 0.629
     - 0.243
   * - cal_fail
     - 0
     - 0
     - 0
     - 0
   * - cpu_seconds
     - 395
     - 428
     - 413
     - 391

These crossings were run with the former buffer, before its third inverter was self-biased
(commit 5f466d0), and have not been run since.

The bands picked for tracking were 3 and 9 (Q 12) and 2 and 9 (Q 10) at the hot crossing, 1 and 8
with ss transistors and fast passives, and 10 and 15 with ff transistors and slow passives. At the
hot crossing with Q 12 the previous bench gave the same lock edges, plateau, centre and tracking
margin, with 2.312 mW and 6.4906 GHz.

The slow and cold crossing (ss, 1.14 V, -40 C) fails, at Q 10 and Q 12 alike. The VCO runs at 6.1837
GHz with 0.192 V a side, and the bench prints those two figures. In the first window of the offset
trim (code 0) ``outp`` swings only between 0.40 and 0.80 V and crosses its mid level six times in 5
ns, so the bench stops with "offset code 0: the ilfd output has 6 edges from 1.0000707709 to
6.0003702424 ns" and exits with 1 after 21 to 23 CPU-seconds. The previous bench stopped in its
offset sweep in the same way, and a scratch run at code 14 locked the ILFD with 0.15 V a side on its
tank while ``outp`` swung only between 0 and about 0.5 V and tspc_div2 stopped (design review, F6;
see the design notes).
With the self-biased third inverter, scratch decks of pll_osc with bias_gen at this crossing
(bands 8 and 12, code 16, ``vctrl`` at 0.6 V, schematic, commit 5f466d0) swing ``iout`` from 0.10 to 0.92 V, where the former
buffer left it between 0.80 and 1.18 V, but the first tspc_div2 divides it by about three, so the
crossing still fails.

Design notes
------------

The first cut used a 2.4 nH coil (four times the 600 pH then planned for the VCO), a 40 um pair and
0.72 mA of tail current. It did not run free at typ: in a scratch deck the tank's swing decayed to 3
mV. An AC scratch deck of the tank gave 412 Ohm across it at typ and 355 Ohm at slow, so each pair
device needed 4.9 and 5.6 mS, and 40 um at 0.36 mA gives about 3.9 mS by the device's DC curves. The
pair was widened to near weak inversion, and when ``coil_vco`` moved to 1 nH the ILFD coil moved to
4 nH, which doubles the tank's resistance at 3.2 GHz.

A tail biased at 0.33 mA locked from 6.0 to 6.3 GHz under injection at slow in a scratch sweep, but
outside lock its tank died (3 to 5 mV) and the buffer toggled on the 6.4 GHz common-mode ripple, so
an unlocked code's count would have been meaningless to the controller. The mirror ratio was raised
until the divider runs free at slow (17, 0.86 mA before injection at 50 uA), at the cost of power.

The buffer began as minimum-size self-biased inverters. At ss, 1.14 V and 125 C a self-loaded
inverter of 1 and 2 um has a gain of 2.1 at 3.1 GHz and unity gain at 7 GHz (scratch AC deck), and
with the feedback resistor and coupling parasitics each stage gave about 1. The tspc_div2 behind it
missed edges at slow even in lock, with 0.17 V on the tank. Cross-coupled inverters between the two
sides latched, and a CML pre-stage still left the last inverters too slow. Three inverters of 2 and
4 um a side with 100 fF coupling toggle the divider in lock at typ, slow and fast, and draw 0.41 mA
at typ, twice the budget.

The first version of the bench ran each code for 12 ns from rest. The tank needed 3 ns to grow, the
buffer meanwhile passed the common-mode ripple, and codes 0 to 8 at typ counted 126 to 167 instead
of about 120. Points near a lock edge had not settled by the end of the run either: band 6 at 0.3 V
read a 0 % margin at typ, while a 30 ns scratch rerun of its point 4 % below showed lock settled
after 12 ns. A kick on the ILFD tank cured both, and the sweep became one run in which the code
steps. With 5 ns a code, the carry into code 16 (all five bits switch) disturbed the phase for
longer than the window at slow, so a code now has 8 ns.

The first cut of the present bench jumped from ``f_trim`` to each edge step and read it 2 ns later.
At slow it read the upper lock edge at 2.50 % and the tracking margin at 2.0 %, against 4.00 and
3.0 % before. Near the upper edge the ILFD's phase settles for 4 to 6 ns after any change of
frequency, whether the frequency jumps or ramps at 0.5 or 1 % a ns (scratch runs at slow, to 3.5 %),
so a step is now read from 2 to 7 ns and, when not locked there, from 5 to 10 ns. A bisection with
such jumps then read the upper edge at fast at 5.25 %, where the previous bench read 5.50 %. A jump
of 5.5 % from lock at ``f_trim`` slips (0.3 cycles a window) and does not pull in within 10 ns,
while a run that starts at that frequency from a kick does. The edges at the trimmed code are
therefore found by the staircase, which reaches every step from the locked step below it.

At ss, 1.14 V and -40 C the buffer fails (the slow and cold crossing above). A 2 and 4 um inverter
loaded by its twin has a gain of 1.2 at 3.1 GHz and unity gain at 3.7 GHz there (scratch AC deck),
because the trip point sits close to both thresholds, and the 0.15 V on the tank never reaches the
divider. Three scratch attempts on the bench's run at the trimmed code did not mend it: the footer
removed from the second and third stages; the tail mirror raised to 30 times, which lifted the tank
to 0.2 V a side; and an NMOS differential pre-amplifier on the tank (12 and 16 um pairs, 200 to 300
uA, rppd loads), which gained only 1.1 to 1.3 at this corner, feeding the inverters through 100 fF.
In every case ``outp`` settled to a swing below 0.8 V and tspc_div2 stopped. A buffer for this
corner needs more gain than trip-point inverters give at 3.1 GHz, for example a chain of
current-mode stages into a converter built for a 1.14 V supply at -40 C, and more current.

At slow, codes above the plateau count low (99 to 125, where typ counts 132 and more), because the
divider misses edges while the unlocked ILFD slips and its tank swing dips. The plateau rule was not
disturbed in these runs, since those counts lie far from 128, but a sequencer that bisects the
plateau edges must not assume that counts rise with the code.

With the two-half varactor the bench stopped at slow with Q 10, at offset code 10, the first code
of the lower edge's bisection, which the sequencer reaches from code 28 ("the first divider has only
0 rising edges"). A scratch run of the trim session's order at slow (Q 10, injected at the bench's
6.2211 GHz and 0.309 V, read in 1 ns pieces, the NMOS half's body then on ``vctrl``) showed the
cause. For about 9 ns after the step from code 28 the ILFD slips with 0.05 to 0.08 V a side on its
tank, ``outp`` swings only between 0.07 and 0.78 V, and tspc_div2 does not toggle. The tank then
recovers to 0.15 V, but its phase keeps drifting by about 0.01 cycles a nanosecond for the
remaining 18 ns, and it drifts in the same way when code 10 is reached from code 11. Code 9 slips
every 6 ns, its tank dipping to 0.07 V at each slip. Codes 12 and 11, reached from above, lock with
0.18 and 0.16 V a side, and inside the plateau ``outp`` runs from rail to rail and the divider
toggles. The same run with M12 and M13 removed and C3 back at 11.83 um square stopped the divider
at code 10 for 5 ns as well and locked with 0.14 to 0.20 V a side, so the NMOS half does not lower
the ILFD's swing. Code 10 is an unlocked code at the lower plateau edge, which the controller's
counter would count low, and the bench stopped only because it needed ten ``outp`` edges for its
lock rule and four ``div`` edges for its rate. A window now counts the clocks that the divider
takes (see the count and plateau rule). The same bench run at slow with Q 10 then counted 8 at code
10 and 84 at code 11 (reached from code 10 while still slipping) and found the plateau 12 to 21,
the trim at 17, lock_pct = 2.25 % and track_margin_pct = 1.5 % (358 CPU-seconds).

The first version of that count took a locked window's divider as following when its rate lay
within 0.1 % of half the input. At typ, code 24 locked with the divider toggling on every edge, but
a few picoseconds of wobble on its eight periods read 0.107 % off, so the code counted 127. The
divider now follows when it toggles once for every rising ``outp`` edge, give or take one.
With that rule the bench at typ (Q 11, NMOS body on ``vss``) reads lock_pct = 4.5 %, the plateau
from 8 to 24, the trim at 16 and track_margin_pct = 4.0 % (313 CPU-seconds, ``signoff sim`` on
commit 66530e5).

The first flop miscounted behind the buffer at slow. With the VCO driving the ILFD through pll_osc
at ``vref``, ``iout`` was high for 63 % of its period at band 11 (3.225 GHz) and 62 to 66 % at band
15, its low phase did not reach the rail (0.10 to 0.15 V), and the first tspc_div2 miscounted from
band 11 up and divided by three at bands 13 and 15 (scratch decks of pll_osc with bias_gen at slow,
code 15, schematic). The flop precharges ``b`` in the clock's low phase, which was too short and too shallow
for it, so a rising edge did not always toggle it. The first stage's self-bias sets its own mean,
but the second and third stages followed it directly, so the skewed shape of the first stage's
output became the duty of ``iout``. The bench had clocked the flop only from its own 50 % driver,
and read the trim and lock at ``f_trim`` on the tank, so nothing clocked the flop from this buffer
near 3.28 GHz at slow. The third inverter is now AC-coupled and self-biased, so the mean of
``iout`` sits at its own trip point, and it is widened to 8 and 4 um, with the footer at 40 um, to
swing nearly from rail to rail into the flop. The chain run of the bench (step 5, row chain_count)
clocks the flop from the buffer as pll_osc joins them. A third stage self-biased at 4 and 2 um
still let the second flop divide by four at band 15, and at 6 and 3 um ``div1b`` reached only
0.88 V at 3.45 GHz (scratch decks of pll_osc at slow, code 15, schematic).

The chain run's first cut read windows that had not settled. With 5 ns after every change, band 7
read unlocked after the jump down from band 13 and band 15 miscounted after the jump up from band 7
(slow, code 15, the buffer of commit 5f466d0), though both counted in 30 ns runs of their own
(scratch decks, schematic). With 4 ns after a change of code, six of the seven bands read unlocked
at typ at code 15 after the carry from code 16, where all five offset bits switch. A jump of several bands
now gets 12 ns, a change of offset bit 3 or 4 gets 8 ns, and the codes below and above the trim are
read in walks of their own, so that a band step and a carry do not come together.

Open problems
-------------

- The slow and cold crossing fails in the buffer, as described above.
- The ILFD draws 2.07 mW at typ, against a stretch row of 1.2 mW. The tail current is set by
  free-running start-up at slow with Q 10, and the buffer by gain and by the first flop's clock at
  slow.
- The bench takes 447 to 475 CPU-seconds a run (results table, twelve runs at once on 8 cores),
  against an aim of 200 and the CI's 150 CPU-minutes for every bench. The chain run takes 212 to
  227 of them (218 to 225 ns of simulation, scratch runs of it alone at commit 5f466d0), three
  windows a band of the bracket. The 13 windows of the offset trim take 102 ns of simulation, each
  the lock rule's 5 ns after the settling that its decision needs, and bias_gen is about a quarter
  of every ILFD run. No further cut was found that keeps the rules and the figures.
- The vco run reads each tracking point 3 ns after the step of ``vctrl``, before the VCO has
  settled. The one step measured (0.6 to 0.9 V at band 12, typ, see the CPU time above) read
  0.12 % low, a quarter of the tracking grid. It is likely larger after a step of 0.6 V, which
  two of the four points follow.

Not run
-------

Mismatch, an extracted view, power-down and the whole loop were not run with this cell in this
bench. The lock range was not measured with the VCO itself as the source. The
tracking points use the VCO's frequency at each band and control voltage, but the ILFD is injected
by a sine at that frequency.
