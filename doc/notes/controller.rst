Controller (hokan_ctrl)
=======================

Design
------

hokan_ctrl is synthesisable SystemVerilog in ``rtl/``. It runs on ``clk_logic``, which is the
reference halved by a tspc_div2 stage on the falling reference edge (97.5 to 102.5 MHz). In lock
every logic edge then sits a quarter of an fb/2 period (2.5 ns) from every ``fb_half`` edge, so the
level of ``fb_half`` sampled on ``clk_logic`` holds still while the loop is locked.

The feedback count has its own clock domain. Two counters are clocked by ``fb_half``, one on each
edge, so a window of W logic cycles holds 2W counts when the loop sits on target. Each counter drives
a register of its value in Gray code, and each Gray register crosses to ``clk_logic`` through a
two-stage synchroniser. The logic domain converts both back to binary, adds them and keeps the sum
in a register. Windows are gated from the logic domain: a window's count is the difference of two
readings of that sum taken W cycles apart, so the count domain needs no control signal from the
logic. The counters are 17 bits wide, enough for the longest window that the WINDOW register
allows.

``rst_n`` clears every flop at once. The logic domain leaves reset through a two-flop synchroniser
on ``clk_logic``, and the count domain through its own on ``fb_half``. Because ``fb_half`` stops
while ``div_rst`` holds the dividers, the count domain may stay in reset until the dividers first
run, which costs nothing since every count is a difference.

Four paths cross between the domains and need their own constraints in the flow: the Gray
registers (``rise_gray``, ``fall_gray``) into the first flops of ``rise_crossing`` and
``fall_crossing``, ``fb_half`` into ``level_sync``, ``vc_high`` and ``vc_low`` into
``vctrl_sync``, and ``rst_n`` into both reset synchronisers. The Gray paths must arrive within
one logic period and with their bits skewed by less than one period, so that a reading is never
more than one count from the true count. The counters use both edges of ``fb_half``, so the flow
sees a half-period path from the rising-edge reset synchroniser to the falling-edge counter's
reset. The monitor flags come from comparators with no clock, and each bit may resolve a cycle
apart from the other. The lock monitor uses only their OR and its runs of 4 cycles, so that skew
does no harm.

.. list-table:: Files
   :header-rows: 1

   * - module
     - contents
   * - hokan_ctrl
     - top level, the window arbitration and the synchronisers of the ``fb_half`` level and of the
       vctrl monitor flags
   * - hokan_sequencer
     - modes, steps, the analog controls and the stored codes
   * - hokan_trim
     - offset trim
   * - hokan_band_search
     - band search
   * - hokan_lock_monitor
     - lock, slips and loss of lock
   * - hokan_window
     - count crossing, Gray to binary, window timer and settling time
   * - hokan_edge_counter
     - both-edge counters and Gray registers in the ``fb_half`` domain
   * - hokan_registers
     - APB register block
   * - hokan_sync, hokan_reset_sync
     - two-stage synchronisers for data and for reset release

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - use
   * - clk_logic
     - input
     - ref/2 from the falling reference edge, clock of everything but the counters
   * - rst_n
     - input
     - asynchronous assert, synchronous release inside
   * - fb_half
     - input
     - fb/2, clock of the count domain
   * - phase_err
     - input
     - lock_det flag, registered on ``clk_logic``
   * - vc_high, vc_low
     - input
     - vctrl_mon flags (vctrl above the high or below the low threshold), asynchronous, each
       synchronised by two flops
   * - paddr[3:0], pwdata[7:0], pwrite, psel, penable
     - input
     - APB without wait states
   * - prdata[7:0]
     - output
     - read data, valid in the access phase
   * - pd_n
     - output
     - analog blocks on
   * - preset
     - output
     - vcp and the C1 node tied to vref, detector held in reset
   * - div_rst
     - output
     - reset of the four /16 flops and the fb/2 flop
   * - band[3:0], offset[4:0], icp[2:0]
     - output
     - VCO and ILFD band, ILFD offset, pump code
   * - lock, cal_fail
     - output
     - lock and calibration failure

Every output is a flop except ``prdata``, which is a multiplexer of flops selected by ``paddr``.
After reset the mode is power-down with ``pd_n`` 0, ``preset`` 1, ``div_rst`` 1, band 8, offset 16,
icp 1 (the reset entry of band 8 in the table), ``lock`` 0 and ``cal_fail`` 0.

Calibration sequence
--------------------

A write of mode 1, or a write of start with mode 1, runs the calibration below. Every code change
in steps 2 and 3 is followed by a settling time of 8 logic cycles before the window opens, which is
ten times the ILFD's re-lock time of about 8 ns after all five offset bits switch. The count path
adds two to three cycles of latency, and both readings of a window carry the same latency.

.. list-table::
   :header-rows: 1

   * - step
     - action
   * - 1 preset
     - ``pd_n`` 1, ``preset`` 1, band 8, offset 16 and ``div_rst`` 1 for 32 cycles, after which
       ``div_rst`` is released and the dividers run for the counts.
   * - 2 offset trim
     - The trim below runs at band 8 with vctrl held at vref.
   * - 3 band search
     - The search below runs with the offset held at the trimmed code.
   * - 4 close
     - The calibrated band and offset are stored, icp is loaded from the table entry of the band,
       and ``div_rst`` is asserted. Four cycles later, and no sooner than 256 cycles after ``pd_n``
       rose, ``preset`` and ``div_rst`` are released on the same edge.
   * - 5 settle and lock wait
     - The loop runs closed until the lock rule below is met, for at most 512 cycles.
   * - 6 locked
     - ``lock`` is asserted.

A failure sets ``cal_fail`` and the cause in READ_DATA, moves to step 7 and asserts ``div_rst``.
``preset`` stays asserted, or is asserted again after a time-out in step 5. After a failed trim the
offset output holds the plateau centre, or 16 when there is no plateau. After a failed search the
band output holds the end band. The stored codes are left as they were after a failed trim or
search. A time-out comes after step 4, so the codes that did not lock are already stored, and a
band hold or a mode 2 entry that follows uses them.

With the use bit of OFFSET_OVR set, the trim is skipped and the override is the offset. With the use
bit of BAND_OVR set, the search is skipped and the override is the band. The codes that reach step 4
become the stored codes in either case. The overrides act on calibration alone, so a band hold on
chosen codes is set up by a calibration with both use bits set, which goes from step 1 straight to
step 4.

Offset trim
~~~~~~~~~~~

The trim counts one window of the trim length (64 cycles after reset) at codes 0, 4, 8 and so on up to
28. The plateau is the longest run of consecutive visited codes whose counts all lie within 1 of
each other. Codes whose ILFD is locked all count the same, while unlocked codes four apart differ by
about 2.6 counts at 64 cycles (2 % of 128 counts). For that reason the run must hold at least two
visited codes, and the trim window must not be set below 64 cycles.

Each reading can lie up to one count from the true count, so a true gap of 2.6 counts between two
unlocked codes can read as 1, and such a pair forms a run of two like a real plateau of two visited
codes. Of two runs of equal length, the one whose count rises less from its first code to its last
is taken, then the one whose middle lies nearer code 16, then the lower one. A false pair reads
exactly one count higher at its upper code, because the offset bank raises the ILFD's free-running
frequency with the code, while a locked run reads one lower, the same or one higher.

Each edge of the run is then bisected between its last inside code and the next visited code
outside it (code 32 stands outside the top). A code joins the plateau when its count lies within 1
of every count already in it. Bisection takes two windows an edge, or none when the run starts at
code 0. The centre is ``(low + high + 1) / 2``, and one more window at the centre confirms it when its
count also joins the plateau.

.. list-table:: Trim failures
   :header-rows: 1

   * - cause
     - rule
   * - 1 no plateau
     - no two consecutive visited codes count within 1 of each other
   * - 2 plateau under 6 codes
     - ``high - low + 1`` is below 6
   * - 3 plateau at code 0 or 31
     - ``low`` is 0 or ``high`` is 31
   * - 5 confirming window off
     - the count at the centre does not join the plateau

The causes are checked in that order, so a narrow plateau at an end reads cause 2. A confirming
window that is off fails at once, and the centre's neighbours are not tried.

The trim's effective floor is 8 codes (a lock range of ±2 % at 0.5 % a code), not the 6 of cause 2.
A plateau of 6 or 7 codes holds two visited codes at some alignments and one at others, and with one
visited code the locked count cannot be told from the line of unlocked counts, so the trim fails
with cause 1. Every plateau of 8 codes or more holds two visited codes. Any lock range strictly
above ±2 % gives at least 8 codes at every alignment, so the specification's minimum of ±2 % sits
exactly on the floor with no margin for a soft edge code. At exactly ±2 % centred on code 16, codes
12 and 20 fall on the lock edges, and where they count as unlocked the plateau is codes 13 to 19.

Band search
~~~~~~~~~~~

The target is 2W counts for the search window W (256 cycles after reset). The search is binary on
bits 3 to 0 and keeps a bit when the count of the trial band is at or below target, which gives the
highest band that counts at or below target. Bits 3 and 2 are judged on windows of W/2, whose counts
are doubled, and bits 1 and 0 on windows of W. The last band kept and the last band rejected then
bracket the target, one band apart, and the band whose count lies nearer the target is taken (the
lower one on a tie).

When bits 1 and 0 are both rejected, the kept band is 0, 4, 8 or 12. Band 0 was never visited, and
the count of bands 4, 8 and 12 came from a window of W/2, whose doubled count can err by 2 and pick
the band 44 MHz from target over one 14 MHz from it. A fifth window of W then counts the kept band
before the choice, and its count replaces the doubled one.

The search fails with cause 4 when it ends at an end band with its count more than half a band step
from target. At band 15 the step is the count of band 15 less that of band 14, and at band 0 it is the
count of band 1 less that of band 0. Both come from windows of W.

Modes
-----

.. list-table::
   :header-rows: 1

   * - mode
     - entry
   * - 0 power-down
     - ``pd_n`` 0, ``preset`` 1, ``div_rst`` 1, the stored codes on the outputs, registers kept
   * - 1 calibrate
     - the calibration sequence
   * - 2 locked
     - step 1 for 32 cycles on the stored codes, then steps 4 and 5, with ``div_rst`` held from
       step 1 to the release; the release comes 36 cycles after the mode write when ``pd_n`` has
       been high for 256 cycles or more, and 256 cycles after ``pd_n`` rises out of power-down
   * - 3 band hold
     - the same entry as mode 2

Out of power-down the pump's replica loop and dummy buffer settle within about 0.75 us of ``pd_n``
at slow (schematic, a scratch transient in the pump notes), so step 4 holds ``preset`` and ``div_rst`` until 256 cycles have passed since
``pd_n`` rose, 2.50 us at 102.5 MHz. The wait counts from ``pd_n`` and restarts whenever ``pd_n``
falls. A calibration that trims or searches reaches step 4 later than that, and an entry made
once ``pd_n`` has been high for 256 cycles or more does not wait, so only locked mode, band hold and
a calibration with both overrides set, entered from power-down or within 256 cycles of it, wait in
step 4. The preset bench runs this RTL in Icarus for those three entries and
releases its pump at their count (row powerup_release).

The mode field of CTRL holds the mode that the host last wrote, and the hardware never changes it.
The state is read from STATUS (the step field and ``lock``). A write to CTRL is a mode write when its
mode field differs from the requested mode or its start bit is 1. A write of the same mode with start
0 changes only auto_recal, so a read-modify-write of auto_recal never aborts a calibration, including
one that auto_recal started in mode 2. A mode write takes effect on the clock edge of the access
phase. It clears ``cal_fail``, the fail cause and the loss-of-lock flag, drops ``lock``, asserts ``preset``
and ``div_rst`` and enters the new mode with whole codes on the outputs (band 8 and offset 16 for a
calibration, otherwise the stored codes). A calibration in progress is abandoned in whatever step
it is, and because every code is one register the outputs never carry part of a search. Codes reach the stored set only in step 4.

Lock and loss of lock
---------------------

The lock monitor starts when the loop closes. It takes the synchronised ``fb_half`` level as its
reference 6 cycles after the release, because the first samples may still hold the level that the
fb/2 flop had in reset. Any later change of the sampled level is a slip.

Lock is asserted after 64 consecutive logic cycles with ``phase_err`` low and both synchronised
vctrl flags low, counted from the cycle after the release, and only when no slip has been seen
since the loop closed. The earliest lock is therefore on the 66th logic edge after the release. A
vctrl flag in step 5 restarts the count, so a loop whose vctrl sits at the pump's rail stays in
step 5 with ``lock`` low. The flags are needed because of the design review's R2-1. In band hold
with vctrl at the rail and the VCO 1 MHz short, the phase error drifts so slowly that ``phase_err``
stays low for a few hundred cycles, and no rule on ``phase_err`` alone keeps lock low.

In steps 5 and 6 a slip raises loss of lock. In step 6, loss of lock is also raised by a run of 4
consecutive cycles with ``phase_err`` high, by a run of 4 consecutive cycles with either vctrl flag
high, and by a background window whose count lies 4 or more from 2W. Background windows have the
search length (256 cycles after reset) and run back to back while locked. A count that far off
without a slip means that the level sampling aliases, so it holds lock low like a slip. The vctrl
flags act only while the loop is closed (steps 5 and 6), because ``preset`` holds vctrl at vref in
every other step.

.. list-table:: On loss of lock
   :header-rows: 1

   * - mode
     - action
   * - 1 or 2, auto_recal set
     - a new calibration starts, the mode field still reads the requested mode, and the
       loss-of-lock flag stays set
   * - 1 or 2, auto_recal set, in step 5 of a calibration
     - the flag is set, and the calibration either locks or times out
   * - 1 or 2, auto_recal clear
     - ``lock`` drops, the step returns to 5 and the flag is set
   * - 3 band hold
     - ``lock`` drops, the step returns to 5, the flag is set and the codes are held

After a slip, a count off target or a vctrl flag run in step 6, lock stays low until the loop
closes again after a new calibration or a mode write. After a run of ``phase_err`` alone, lock can
assert again after 64 clean cycles.

A calibration must lock within 512 cycles of the close (5.25 us at 97.5 MHz), or it fails with cause
6, sets ``cal_fail`` and asserts ``preset`` and ``div_rst`` again. The slowest healthy lock in the
logic bench takes a small fraction of that (see Verification). Band hold, mode 2 and a return to
step 5 after lock have no time-out, and keep trying with ``lock`` low. A loss in step 5 of a
calibration does not start another one, and a slip there holds lock low, so that calibration ends on
the time-out. auto_recal therefore starts at most one calibration for each loss after lock, and
never restarts one over and over on codes that never lock.

Register map
------------

Every register is 8 bits. Bits not listed read 0 and ignore writes.

.. list-table::
   :header-rows: 1

   * - address
     - name
     - access
     - reset
     - fields
   * - 0
     - CTRL
     - rw
     - 0x00
     - [1:0] requested mode (0 power-down, 1 calibrate, 2 locked, 3 band hold), [2] start (write 1
       to run the mode's entry again, reads 0), [3] auto_recal
   * - 1
     - WINDOW
     - rw
     - 0x86
     - [3:0] log2 of the trim window, [7:4] log2 of the search window (the first two search steps
       use half of it, and 0 acts as 1)
   * - 2
     - BAND_OVR
     - rw
     - 0x00
     - [3:0] band, [7] use it
   * - 3
     - OFFSET_OVR
     - rw
     - 0x00
     - [4:0] offset, [7] use it
   * - 4 to 11
     - ICP_TABLE
     - rw
     - 0x11
     - register 4+k: [2:0] code of band 2k, [6:4] code of band 2k+1
   * - 12
     - STATUS
     - ro
     - 0x00
     - [2:0] step (0 idle or power-down, 1 preset, 2 trim, 3 band search, 4 close, 5 settle and lock
       wait, 6 locked, 7 failed), [3] lock, [4] cal_fail, [5] loss of lock seen since the last mode
       write, [6] a slip seen since the loop closed, [7] either synchronised vctrl flag high
   * - 13
     - CODES
     - ro
     - 0x18
     - [3:0] band, [6:4] icp
   * - 14
     - READ_SEL
     - rw
     - 0x00
     - [2:0] selects what READ_DATA returns
   * - 15
     - READ_DATA
     - ro
     - 0x10
     - by READ_SEL: 0 offset, 1 plateau low code, 2 plateau high code, 3 last window count [7:0],
       4 last window count [15:8], 5 fail cause (0 none, 1 no plateau, 2 plateau under 6 codes, 3
       plateau at code 0 or 31, 4 band out of range, 5 confirming window off, 6 no lock), 6 the synchronised
       vctrl flags ([0] ``vc_low``, [1] ``vc_high``), 7 reads 0

The last window count is that of any window, including the background windows in lock, and it
saturates at 0xffff. ICP_TABLE changes reach ``icp`` at the next step 4. WINDOW reads back what was
written, and the lengths take effect at the next mode entry (a mode write or a calibration that
auto_recal starts), so no window changes length or target while it runs, and the background windows
in lock keep the length that they were entered with.

Timing
------

Cycle counts are exact for the RTL. The figures at 97.5 MHz (195 MHz reference, 10.26 ns a cycle)
use the reset window lengths of 64 and 256 cycles. Each window costs its length, the 8 settling
cycles and 3 cycles of handshake.

.. list-table::
   :header-rows: 1

   * - step
     - cycles
     - time at 97.5 MHz (us)
   * - 1 preset
     - 32
     - 0.33
   * - 2 offset trim, 13 windows of 75 cycles
     - 981
     - 10.06
   * - 3 band search, 2 windows of 139 and 2 of 267
     - 815
     - 8.36
   * - 3 with the fifth window (kept band 0, 4, 8 or 12)
     - 1082
     - 11.10
   * - 4 close
     - 4
     - 0.04
   * - 1 and 4 out of power-down, without trim and search
     - 256
     - 2.63
   * - 5 lock with ``phase_err`` never high
     - 66
     - 0.68
   * - 5 time-out of a calibration
     - 512
     - 5.25
   * - cold start without the loop's settling
     - 1898
     - 19.47
   * - the same with the fifth window
     - 2165
     - 22.20

The loop's own settling from the band residual adds to step 5, and the plan allows up to 2.0 us
for it with C1 at 120 pF. The cold start is then 21.5 us, or 24.2 us with the fifth window, against
the specification's 25 us. The model bench's cold start runs this RTL against the model plant and
gives the figure that counts.

Verification
------------

``make lint`` runs Verilator 5.046 with ``--lint-only -Wall`` on ``rtl/*.sv``, which reports no
warning, and no waiver is used. It then reads the same files into Yosys 0.69 with ``read_slang``,
synthesises ``hokan_ctrl`` and fails on any latch cell. Yosys finds none and maps the design to
4739 generic cells, 670 of them flops.

``make logic-reset`` runs ``scripts/logic_reset.tcl``, which compiles ``rtl/*.sv`` with
``rtl/tb/hokan_ctrl_reset_tb.sv`` in Icarus (``iverilog -g2012``) and runs it. The testbench holds
``rst_n`` low for 8 cycles with both clocks running, then counts the x and z bits of every output and
of ``prdata`` at all 16 addresses. It counts again 16 cycles after the release and prints the sum as
``reset_unknowns``. The runner fails when ``iverilog`` or ``vvp`` is missing, when a file is missing
or does not build, when the simulator prints no count or more than one, and when the count is above
0. The controller reads ``reset_unknowns = 0``. ``tests/logic_reset.test`` runs it on the controller,
on a stub with 26 known unknown bits, without a simulator on the path, on a missing folder, on a
design missing a part and on garbled output.

``rtl/tb/hokan_ctrl_directed_tb.sv`` is a directed bench on a toy plant (``directed_plant.sv``)
with straight-line tuning curves, an ILFD with a lock range and an ideal closed loop. It is not the
model plant, and the self-checking bench around the model plant is a separate part. The directed
bench makes 97 checks and one listed check, and ``tests/logic_directed.test`` runs it. Its cases are
the reset state, a cold start at 200 MHz with the mode field reading the requested 1, the five
plateau cases of the design review's DR2 and the narrow one, the plateau at exactly ±2 % on code 16,
a hole at the centre code, a band search at every 0.5 MHz from 195 to 205 MHz (residual at most 41.5 MHz), a
band below reach, an abort into band hold, a slip in band hold, a detector run, a count off target,
auto_recal after a slip, vctrl flag runs of 3 and 4 cycles in locked mode and in band hold, the
flags read through STATUS and READ_DATA, flags held high through a calibration until step 4, vctrl at
a rail from the release in band hold, auto_recal after a vctrl flag with CTRL reading 0x0a throughout, a
read-modify-write that clears auto_recal during a recovery, auto_recal set after a calibration, a
WINDOW write in lock, a band that falls short and times out after 512 cycles in step 5 with cause 6,
the overrides, an icp table entry, a longer trim window, and the release of a mode 2 entry 256 cycles
after ``pd_n`` out of power-down and of a band hold entry 36 cycles after its write once ``pd_n``
has been high for far longer. Every check passes. The listed check,
the plateau at exactly ±2 % on code 16, fails with cause 1 as the floor above says it must, and it
is kept as a listed miss in ``tests/misses.txt``. The DR2 ranges in the list of plateau cases are
0.1 % wider than the review's cases, so that no code sits on an edge there.

``rtl/tb/hokan_trim_tb.sv`` and ``rtl/tb/hokan_band_search_tb.sv`` run the trim and the band search
alone against a plain rewrite of their rules, on 3000 random count tables each (ramps with
plateaus, holes and counting noise, slow walks where runs overlap, and tuning tables whose target
lies anywhere from below band 0 to above band 15). They also check the number of windows and which
of them are of half length. The trim's reference takes equal runs by the same order (rise, then
nearness to code 16, then the lower), and the search's reference judges the bits on each band's first
count and the choice on its last. Both agree on every table. In scratch runs, a trim that restarts a
broken run at the breaking code failed 96 of its tables, and a search that halved the windows of
bits 3 and 1 failed all of them. ``tests/logic_directed.test`` runs both.

The logic bench (``bench/logic.tcl``, cocotb 2.1.0 on Icarus) closes this RTL around the model's
cycle plant. In a scratch run at typ of ``signoff sim signoff/hokan_lo.toml logic`` on this branch it
ran 102 cases with no failure and one listed miss (R2-1 with the band 1 MHz short, in
``tests/misses.txt``), ``reset_unknowns = 0``, in 182.3 CPU-seconds. The figures below are model
figures from that run. Cases named V7 come from the design review's findings on the controller's changes to the plan, and those
named DR and R from the design review.

.. list-table::
   :header-rows: 1

   * - case
     - result
   * - every healthy lock (DR1 at the three corners, 63 calibrations)
     - lock 66 cycles after the close, against the 512-cycle time-out
   * - V7-1, ±2.25 % centred on code 15, 120 seeds with band 8 moved by up to half a count
     - two unlocked neighbours read within one count in 14 seeds, and every calibration run through
       (those 14 and 1 more) locks inside the plateau
   * - V7-2, band 8 44 MHz below target and band 9 14 MHz above, 8 seeds
     - band 9 in every seed, vctrl 0.577 V at lock
   * - V7-9, CTRL read in a recovery in mode 2 and written back without auto_recal
     - CTRL reads 0x0a, the calibration goes on and locks, and the loss flag stays set
   * - V7-10, WINDOW written to 0x96 in lock
     - lock holds for three background windows, and the next calibration uses W = 512
   * - DR6 with auto_recal, R2-1 with a dead pump or vctrl at the rail, and a band 20 MHz short
     - cal_fail with cause 6, 512 cycles after the close

The same V7-1 case on the RTL before the tie rule failed in 11 of the 120 seeds with cause 2. The
V7-2 case passed on that RTL too in a scratch run of 40 seeds, because the plant's windows are fixed
by each seed's phase and never read the tie there, so it guards the recount without showing the
fault.

The model bench runs this RTL from power-up against each corner's fitted plant at 195, 200 and 205
MHz. In scratch runs of ``signoff sim`` on commit 3228184 it gave 22.205, 18.980 and 18.517 us at
typ, 19.467, 18.980 and 21.122 us at slow, and 19.467, 21.650 and 18.517 us at fast (model). The
runs near 22 us take the fifth search window (the recount of V7-2), and every run locks 66 cycles
after the close.

The logic fault ``tests/faults/logic_band_hold_blind.patch`` makes the locked step ignore a loss of
lock unless mode 2 is requested. Applied to a copy, it fails four checks of the directed bench (a
slip or a vctrl flag run in band hold is not flagged, and lock stays asserted after it). In a scratch
run of the logic bench on such a copy it failed three cases (both DR6 band hold cases and R2-1 with
the drift to the rail), with the R2-1 listed miss failing as listed.

The logic bench builds hokan_ctrl under its own top, ``bench/logic/logic_bench_top.sv``, whose one
driver process sets every input of the controller from a plan of up to 63 entries. Each entry holds
a delay in simulator steps after the entry before it, an input's code and its value, and code 0
ends the plan. The harness (``model/cosim.py``) plans the writes of a logic cycle ahead of the
simulator and waits once a logic cycle, one step after the rising ``clk_logic`` edge, where it reads
the outputs and runs the plant through the next two reference periods. The stimulus is the one the
harness gave before the plan, step for step. Of several writes to one input at one step only the
last is kept, as with cocotb's own writes, and the entries of one step are applied by the driver
before any flop samples them. APB writes that a case makes after a rising edge still land at the
next falling edge. The cold start of the model bench builds hokan_ctrl alone, and there the same
plan is played through cocotb timers.

The CPU seconds that ``tclsh bench/run.tcl logic`` printed (scratch runs with ``SIGNOFF_DIR``
under build/, model) are below. Before is commit 2c196f1. The same commit printed figures up to
about 40 % apart under different loads of other jobs on this machine, and the bench after the change
lost more to the load than before it, so runs made side by side are listed too.

.. list-table:: Logic bench CPU
   :header-rows: 1

   * - runs
     - before
     - after
     - after over before
   * - each alone, load average 2 before and 4.5 after
     - 198.8
     - 98.2 (commit 86a3dbd)
     - 0.49
   * - one after the other, alone, load average 3.3 to 3.8 after and 2.1 to 3.3 before
     - 205.9
     - 88.5 (commit 4b531cf)
     - 0.43
   * - side by side, started together, load average 7
     - 225.2
     - 141.9 (commit 00c3b2a)
     - 0.63
   * - the same again
     - 208.6
     - 133.1 (commit 00c3b2a)
     - 0.64
   * - one run beside two in turn, load average 5 to 7
     - 160.2
     - 91.5 and 110.7 (commit 00c3b2a)
     - 0.63
   * - one run beside two in turn, load average 5 to 6.5
     - 210.0
     - 115.7 and 121.8 (commit 90f5a47)
     - 0.57

Before the change the CPU went to four parts in about equal measure. Icarus itself took about 44
CPU-seconds, which is what a plain testbench replaying the same inputs took (scratch run), and
which the harness cannot reduce. Reading the plant files and building 16 tuning curves again for
each case took 0.22 CPU-seconds a case, about 50 CPU-seconds for the 220 plants of a run. The
plant's steps took about 46 CPU-seconds, of which the 2 mV tables of the tuning curves, built again
for every plant, were a large part. The rest was the harness and cocotb, with about five simulator
waits and five writes a logic cycle. The plant's share is in doc/notes/model.rst.

The results were compared case by case. The bench's results file (``logic_results.jsonl``, every
case's failures and figures) and its printed case lines (``cases.txt``) of every run in the table
were compared with ``diff`` against the first run of commit 2c196f1, and they are the same, byte for
byte, for all 102 cases. So are they for runs of 2c196f1 and 90f5a47 on a copy of the RTL with
``tests/faults/logic_band_hold_blind.patch`` (the same three failed cases and the listed miss). In
five tests (DR2's hole, DR5, DR6's short band, the mode-write aborts and V7-9) every change of the
controller's inputs and outputs, its Gray counts and its window count was traced under the harness
of 2c196f1 and that of 90f5a47, and the traces agree at every step after time 0. At time 0 the old
harness showed one more intermediate value of ``prdata`` while the inputs were first set, with the
same final value. The same traces through the timer path on hokan_ctrl alone agree with no
exception. The cold start printed the same band, offset, ``vctrl`` and time at 195, 200 and 205
MHz before and after, on scratch copies of the bench's typ and slow plant files with the trim's
plateau and a band search added (scratch runs).

``tests/logic_bench.test`` plays two plans through the top in Icarus (the first written at time 0)
and checks every edge's step, that a ``fb_half`` edge planned in a rising clock's own step is taken
by the level flop and one planned a step later is not, that a wait entry only waits and that
nothing after the end is played. ``tests/model/test_cosim.py`` checks the plan's entries without a
simulator, the last write of a step winning, unchanged levels left out, long gaps split into waits,
a plan too long for the top failing and the timer path. A controller that drives lock unknown makes
every case crash and the bench fail, and one without a lock output fails the build.

The OpenROAD flow, timing at the kit's corners and the bench on the model plant were not run here.

Design failures
---------------

- The first lock monitor let lock assert again 64 cycles after a background count off target, so
  where the sampled level never changes (the directed bench's double-rate case) lock would have
  toggled with every background window. This was found by reading while that case was written, and
  a count off target now holds lock low until the loop closes again.
- The window targets shifted 1 by ``length_log2 + 1`` in four bits, so a window length of 2^15 gave a
  target of 1. This was found by reading and the shift amount is now five bits wide.
- The offset output took the previous trim's last code for the first cycles of a new trim, since it
  follows the trim's code register. This was found by reading, and that register now returns to 16
  whenever the trim is idle.
- The first checks of the DR2 plateaus in the directed bench put the lock range exactly on a code's
  edge, where rounding in the toy plant decided the edge code. In the first cold start a range of
  exactly ±2 % left codes 12 and 20 outside, so code 16 was the only visited code in the plateau and
  the trim failed with cause 1, as the floor of 8 codes says it must. The ranges were then widened
  by 0.1 %, which hid the failure. The exact ±2 % case on code 16 is back in the bench as it was and
  is listed as a miss, and the widened ranges stay as further cases.
- Of two equal runs the trim took the lower one, so two unlocked codes that read one count apart
  beat a real plateau of two visited codes (V7-1). In the logic bench's case of
  ±2.25 % centred on code 15, the RTL before the fix failed 11 of 120 seeds with cause 2 and offset 6.
  Ties now go to the smaller rise, then to the run nearer code 16.
- A kept band whose only count came from a window of W/2 could be chosen 44 MHz from target over a
  band 14 MHz from it (V7-2). It is now counted again on W before the choice.
- The mode field changed to 2 after a calibration and to 1 when auto_recal started one, so a
  read-modify-write of auto_recal aborted a recovery (V7-9). The field now holds the requested mode.
- WINDOW writes reached the running windows at once, so a write in lock judged the background window
  against the new target and dropped lock (V7-10). The lengths are now taken at mode entry.
- A calibration whose band could not lock stayed in step 5 with ``cal_fail`` low, and auto_recal
  could restart it over and over (V7-11). Step 5 of a calibration now times out after 512 cycles.
- After the recount was added, the band search's reference in ``hokan_band_search_tb.sv`` replayed
  the bits on the recounted value and disagreed with the RTL on 61 of 3000 tables. The reference now
  judges the bits on each band's first count.
- The vctrl flags do not keep lock low in the logic bench's first case of R2-1's band hold, in
  which the VCO stops 1 MHz short with no gain above that frequency. Lock asserts 1.00 us after the
  band hold write and falls 0.62 us later at the first run of ``phase_err``, while vctrl is still
  inside the monitor's window. The case is a listed miss. The cases with vctrl at the rail and with
  a drift to the rail keep lock low (logic bench).
- Step 4 first released ``preset`` 36 cycles after ``pd_n`` rose in an entry from power-down that
  skipped the trim and search, before the pump's replica loop had settled; the preset bench read up
  to 820 ps of extra charge in the first free cycles at slow (schematic, preset bench at commit
  cf1c032, pump notes). Step 4 now waits for
  256 cycles from ``pd_n``, and the directed bench checks 256 cycles out of power-down and 36 with
  the IP powered.
- The logic bench top's driver first waited for a change of the plan. The plan of a run's first
  harness is written at time 0, before that process first runs, so it was never played and every
  case read ``pd_n`` as X. The driver now waits for the level of ``go`` to differ from the last plan
  played.
- The plan was first one vector of 2049 bits written as a binary string, and Icarus took about 72
  us for each such write (scratch measurement), 2.5 CPU-seconds of a DR1 corner. It is now 64 words
  written as integers, about 0.5 us each.
