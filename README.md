# hokan-lo

hokan-lo is a 6.4 GHz integer-N local-oscillator PLL for the 6 GHz band transceiver of a low-power
wireless chip, on IHP SG13G2 with its 1.2 V devices (sg13_lv). It multiplies a 195 to 205 MHz
reference by 32 into a differential LO of 6.24 to 6.56 GHz that drives a mixer port of 150 fF a
side. The first divider is a tail-injected LC divider by two, a tracking ILFD: its varactors share
the VCO's control voltage and its switched bank follows the VCO's band code plus a trimmed offset,
so its narrow lock range moves with the VCO. A TSPC chain divides the ILFD output by 16.

```
ref 200M -+-> pfd --up/dn--> cp --> loop_filter --vctrl--+--> vco_core (band<3:0>) --tank--> cml_buf --> lo_p/lo_n, 150 fF each
          |    ^                                          |        | tank 6.4G
          |    | fb 200M                                  |        v
          |  tspc_div2 x4 <-- ilfd_core (/2, band<3:0> + offset<4:0>) <------+
          v                                   |
   tspc_div2 on refb (logic clock, ref/2)     fb --> tspc_div2 (fb/2) --> controller counter
```

Every analog block is a transistor-level xschem leaf in xschem/. spice/pll_core.spice joins the
leaves, the two coil pi models and the wire loads; the loop deck holds 371 MOSFETs (bias_gen 30,
pfd 72, cp 52, vco_core 23, ilfd_core 52, six tspc_div2 of 15, cml_buf 7, lock_det 29, vctrl_mon
16). bias_gen makes the preset level vref on chip, and preset ties vcp and the C1 node to it.
lock_det flags a phase error of either sign above about 0.2 to 0.4 ns, and vctrl_mon flags vctrl
outside a window that holds 0.3 to 0.9 V. model/ is the phase-domain model in Python, fitted at each
corner to the model bench's block runs; it gives the phase margin, bandwidth and reference spur,
the response to a phase step that the loop bench compares with the transistors, and a cycle-level
plant (model/cycle.py) around which the controller runs. The pump code for each band comes from
model/icp_table.txt, which `python3 -m model table` fits to the plant files of three model bench
runs.

The controller hokan_ctrl is synthesisable SystemVerilog in rtl/. It runs on the reference halved
on its falling edge, trims the ILFD's offset on the plateau of steady counts, searches the band by
frequency count, releases preset and the feedback dividers' reset on one edge, and watches lock
through lock_det, the count, the sampled fb/2 level and vctrl_mon. Its register map, sequence and
timing are in doc/notes/controller.rst. The logic bench runs it in Icarus under cocotb, closed
around the cycle plant, and the model bench runs the same RTL for the cold start at each corner.
The jitter estimate, the OpenROAD flow of the controller, the layout of the ILFD core and the
integration kit are not built yet. signoff/pending lists them with every row that is still open.

## Results

Figures marked schematic are from ngspice on the transistor leaves, and figures marked model are
from the phase-domain model fitted at that corner to the model bench's block runs, or from the
controller's RTL in Icarus around it. No figure is from an extracted layout yet. Every figure below
is from `.ci/run` on a clean clone of commit f68cf2f ("Controller notes: which entries wait in step
4, ...", 2026-12-23), which ran every bench at typ (tt, 1.2 V, 27 C), slow (ss, 1.14 V, 125 C) and
fast (ff, 1.26 V, -40 C), ended in SIGNOFF OPEN with only the jitter and flow rows open, passed its
three planted faults and 551 tests, and took 194.0 CPU-minutes (50 minutes on 8 cores) on a slow day
of this virtual machine (the bias bench's typ deck took 13.3 CPU-seconds, against 6.4 in the
clean-clone run of commit f7ffeed, which gave every other figure the same in 92.8 CPU-minutes). The total is not held within 150 on every day (signoff/pending, bench_cpu). Rows
marked open are in signoff/pending.

| row | figure | limit | typ / slow / fast | source |
|---|---|---|---|---|
| band_low, band_high | VCO range, band 0 at 0.3 V to band 15 at 0.9 V | 6.24 to 6.56 GHz covered | 5.910-7.105 / 5.732-6.940 / 6.070-7.238 GHz | vco bench, schematic |
| band_overlap | least overlap of adjacent bands | at least 45 % | 441 / 373 / 507 % | vco bench, schematic |
| band_reach | reach beyond half a step and a count | at least 0 MHz | 102.7 / 85.2 / 113.3 MHz | vco bench, schematic |
| band_reach_cold, lo_swing_cold | reach and LO swing at ss, 1.14 V, -40 C | at least 0 MHz, 0.6 V pp | 95.3 MHz, 0.88 V (slow at -40 C) | vco bench, schematic |
| cal_reach_low, cal_reach_high | channels calibration can reach | 6.24 and 6.56 GHz | 6.038-6.928 / 5.842-6.767 / 6.208-7.054 GHz | vco bench, schematic; the count behind the ILFD's buffer at band 15 from the ilfd bench's chain run |
| lo_swing | LO swing into 150 fF a side | at least 0.6 V pp | 0.990 / 0.661 / 1.104 V | vco bench, schematic |
| lo_common_low, lo_common_high | LO common mode | 0.7 to 1.1 V | 0.916-0.919 / 0.864-0.870 / 0.973-0.976 V | vco bench, schematic |
| drift_reach | reach left after -40 to 125 C with the band held | at least 0 MHz | 65.1 / 52.4 / 69.7 MHz | drift bench, schematic |
| bias_flat | bias current over -40 to 125 C | at most 3 % | 1.04 / 1.68 / 1.81 % | bias bench, schematic |
| vref_value, vref_resistance | vref from bias_gen, loaded with C1 | 0.55 to 0.65 V, at most 1 kOhm | 0.596, 407 / 0.607, 508 / 0.582, 323 V, Ohm | bias bench, schematic |
| preset_time (and at the crossings) | preset's time constant toward vref, bias_gen running | at most 0.1 us | 47 / 67 / 33 ns; 54 ns cold, 43 ns hot | preset bench, schematic |
| ilfd_lock_range | lock range on the narrower side after trim | at least 2 % | 2.75 and 3.0 % (slow, coil Q 10 and 12) | ilfd bench, schematic |
| ilfd_tracking | least lock margin away from the trim point | at least 1 % | 4.0 / 2.0 / 4.5 % | ilfd bench, schematic |
| chain_count | windows in which the first two tspc_div2, clocked by the ILFD's buffer with the VCO driving the ILFD at vref, do not halve exactly: the bands that bracket 3.12 to 3.28 GHz at the ILFD output, at the trimmed code and the codes on either side | 0 | 0 of 21 / 0 of 21 / 0 of 24 | ilfd bench, schematic |
| ilfd_power (stretch, open) | ILFD core and buffer | at most 1.2 mW | 2.07 / 1.47 / 2.66 mW | ilfd bench, schematic |
| static_phase_error | worst over 0.3 to 0.9 V and 10 seeds | at most 50 ps | 21.7 / 28.8 / 31.5 ps | pump bench, schematic, 10 seeds a corner |
| pump_release | release disturbance | at most 50 ps | 6.5 / 4.5 / 7.8 ps | pump bench, schematic, 10 seeds a corner |
| powerup_release | extra charge in the first five free cycles out of power-down, released at the controller's own count after pd_n (256 logic cycles, 2.50 us at 205 MHz), against a release from the operating point, as a phase error | at most 50 ps | 0.00 / 0.00 / 0.00 ps | preset bench, schematic, with the controller's RTL in Icarus |
| filter_zero | zero of R1 and C1 | 0.12 to 0.48 MHz | 0.236 / 0.192 / 0.294 MHz | filter bench, schematic |
| lock_det_lead, lock_det_lag | smallest flagged fb lead and lag | 50 to 500 ps | 225, 272 / 234, 291 / 206, 244 ps | lock_det bench, schematic |
| monitor_window, monitor_rail_high, monitor_rail_low | vctrl_mon's window outside 0.3 to 0.9 V, the pump's rails outside the window | at least 0 mV | 69, 185, 230 / 65, 175, 220 / 58, 195, 242 mV | vctrl_mon bench, schematic |
| phase_margin | worst over every band and 0.3 to 0.9 V | at least 50 deg | 65.3 / 63.9 / 66.9 deg | model bench, model |
| loop_bandwidth (stretch) | unity-gain frequency at 6.4 GHz and 0.6 V | about 4 MHz (plan) | 4.02 / 3.73 / 3.96 MHz | model bench, model |
| ref_spur | reference spur from the ripple on vctrl | at most -42 dBc | -64.6 / -65.2 / -69.6 dBc | model bench, model |
| cold_start | power-up to lock at 195, 200 and 205 MHz, the worst | at most 25 us | 22.2 / 21.1 / 21.7 us | model bench, controller RTL against the model |
| logic_bench, logic_reset | failed cases of 102 (one listed miss), unknown outputs after reset | 0 | 0, 0 | logic bench, controller RTL against the model |
| lock_typical, lock_corners | cycles to settle within 25 ps, from the release in frequency lock (reference at the VCO's frequency at vref over 32) | at most 40 | 13 / 19 / 21 | loop bench, schematic (slow and fast: settling run) |
| count_typical, count_corners | slips | 0 | 0 / 0 / 0 | loop bench, schematic (slow and fast: ten cycles) |
| correction_corners | correction of the right sign | 1 | - / 1 / 1 | loop bench, schematic (ten cycles) |
| model_agreement | largest gap of model and transistors on the step from the release, each as a share of its own step | at most 20 % | 10.5 / 2.3 / 5.0 % | loop bench, model against schematic |
| lock_flag_tail, monitor_flag_tail | lock_det's and vctrl_mon's flags over the last ten logic cycles | 0 | 0, 0 at typ | loop bench, schematic |
| power | whole IP in lock, buffer included | at most 36 mW | 13.6 mW at typ | loop bench, schematic |
| jitter (open) | | | not built yet | model |

The pump code is 1 in every band (model/icp_table.txt). The pump's dummy node is held at vcp by a
unity-gain buffer and its up source by a replica loop at the C1 node (pump notes). Out of power-down
the controller lets go of preset and div_rst no sooner than 256 logic cycles after pd_n rises, by
when the replica loop and the buffer have balanced (about 0.75 us at slow: schematic, a scratch
transient in the pump notes), so that locked mode,
band hold and a calibration with both overrides set close the loop on a balanced pump, as the loop
bench's runs start; with the release at that count the first free cycles' charge equals that of a
release from the operating point (row powerup_release, controller notes). The loop starts
from the release of preset and div_rst at a falling reference edge, with the reference at the
oscillator's frequency at vref over 32 (199.57 MHz at typ), so it starts in frequency lock with its
own phase error: -89 ps at typ, 435 ps at slow and -269 ps at fast. It settles at +19.0, -16.7 and
+40.0 ps within 13, 19 and 21 cycles. From a preset band at a channel's reference the loop was seen
failing 40 cycles at typ and fast, because the band residual settles on the tail of R1 and C1 (loop
notes, Design failures). The model on the same starts settles 32.6, 13.4 and 19.7 ps
earlier (model_offset_gap_ps), a gap whose cause is open (signoff/pending, loop_offset), and its
responses agree within 10.5 % once each is taken as a share of its own step. The first tspc_div2 is
clocked by the ILFD's buffer, whose self-biased last inverter holds its duty near half, and behind it
the chain also counts at band 15, at vref and with vctrl at 0.9 V, which puts 3.538, 3.455 and
3.605 GHz on the flop (ilfd bench, chain_top_ghz, schematic), above half of cal_reach_high. In this run the loop bench took
1697, 743 and 790 CPU-seconds at typ, slow and fast (the whole loop 1404 of them, in 60 cycles), the
ilfd bench 4249 in its five runs, the pump bench 1335 in its thirty, the model bench 812, the vco
bench 551, the drift bench 362, the preset bench 326 in its five runs (each with its two release
runs out of power-down), the lock_det bench 195, the logic bench 128 and signoff's faults check
139. doc/plots/lock_transient.png is the loop bench at typ of the
CI run of commit 0eadfbd, with the model beside it (loop notes), and doc/plots/tuning_curves.png the
run of `make tuning-typ` of an earlier commit whose vco bench gave the same figures.

## Running it

The project needs ngspice 45, xschem, Tcl 8.6, Icarus Verilog 13, Verilator, Yosys, Python 3 with
the packages of requirements.txt (numpy, scipy, python-control, matplotlib and cocotb), the IHP
SG13G2 PDK under `$PDK_ROOT`, and `signoff`,
the sign-off tool that judges every row of signoff/hokan_lo.toml. Only a run whose last line is
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending
list, which is not a sign-off.

| command | what it does |
|---|---|
| `make test` | netlists the leaves and runs the tests of the measurements (`tclsh tests/all.tcl`, ends with `N passed, N failed`) and of the model (`make test-model`, Python unittest) |
| `make signoff` | `signoff run signoff/hokan_lo.toml`, every bench at every corner, with the planted faults |
| `signoff sim signoff/hokan_lo.toml BENCH --corner slow` | one bench at one corner; `--at temp=-40` (one value a `--at`, repeated for more) runs a crossing |
| `make loop-typ` | the loop bench at typ (about 29 CPU-minutes) and doc/plots/lock_transient.png |
| `make tuning-typ` | the vco bench at typ and doc/plots/tuning_curves.png |
| `make logic` | the logic bench: the controller's cases in Icarus around the cycle plant, and the reset test |
| `make logic-reset` | the controller's reset test in Icarus (`reset_unknowns = N`) |
| `make lint` | Verilator lint of rtl/ and a Yosys synthesis that must hold no latch |
| `python3 -m model coldstart PLANT --fref HZ` | the controller from power-up to lock against a plant file that the model bench wrote |
| `python3 -m model figures PLANT` | phase margin, bandwidth, spur and ILFD corner from a plant file that the model bench wrote |
| `python3 -m model step PLANT ...` | the stepped loop from a phase step, as the loop bench runs it |
| `python3 -m model table PLANT... --target G --out model/icp_table.txt` | refits the pump-code table by band |

The loop bench runs the model bench's block runs, then the whole transistor loop at typ. At slow
and fast the specification's two runs stand in for it, because the whole loop takes over 20
CPU-minutes a corner: a settling run with a behavioural oscillator and dividers fitted to that
corner's block runs, and ten reference cycles on transistors alone started in lock. Each printed
figure names its run.

.ci/run installs what it needs (apt packages and requirements.txt), runs `make test`, then
`signoff run` on every configuration in signoff/, and prints the CPU of each stage and each bench,
the total CPU-minutes of the run, and signoff/pending.

## Layout of the repository

| folder | contents |
|---|---|
| xschem/ | leaf schematics, one block a file |
| rtl/ | the controller, one module a file, and its directed and reset testbenches in rtl/tb/ |
| spice/ | coils, pll_core.spice |
| bench/ | the bench script (`tclsh bench/run.tcl BENCH`) and its parts, and the logic bench's cocotb cases in bench/logic/ |
| model/ | the phase-domain model, one module a block, and the pump-code table |
| scripts/ | netlisting and plotting |
| signoff/ | configuration, locked limits, pending list |
| doc/ | design review, block notes, plots |
| tests/ | measurement and model tests, tests/cases/ for inputs written here, tests/faults/ for planted faults |
