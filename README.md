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
leaves, the two coil pi models and the wire loads. The controller (trim, band search, lock detection
and registers), the phase-domain model, the layout of the ILFD core and the integration kit are not
built yet. signoff/pending lists them with every row that is still open.

## Results

Every figure below is a schematic figure from ngspice on the transistor leaves; no figure is from
the model or from an extracted layout yet. The figures are from `.ci/run` on a clean clone of the
commit "Loop bench: offset trim from the span of locked codes" (2026-12-20), which ran every bench
at typ (tt, 1.2 V, 27 C), slow (ss, 1.14 V, 125 C) and fast (ff, 1.26 V, -40 C) and ended in
SIGNOFF OPEN. Rows marked open are in signoff/pending.

| row | figure | limit | typ / slow / fast | run |
|---|---|---|---|---|
| band_low, band_high | VCO range, band 0 at 0.3 V to band 15 at 0.9 V | 6.24 to 6.56 GHz covered | 5.864-6.867 / 5.655-6.634 / 6.072-7.085 GHz | vco bench |
| band_overlap | least overlap of adjacent bands | at least 45 % | 204 / 152 / 284 % | vco bench |
| band_reach | reach beyond half a step and a count | at least 0 MHz | 9.7 / 4.9 / 21.3 MHz | vco bench |
| cal_reach_low, cal_reach_high | channels calibration can reach | 6.24 and 6.56 GHz | 5.961-6.815 / 5.732-6.590 / 6.188-7.018 GHz | vco bench |
| lo_swing | LO swing into 150 fF a side | at least 0.6 V pp | 0.991 / 0.902 / 1.007 V | vco bench |
| lo_common_low, lo_common_high | LO common mode | 0.7 to 1.1 V | 0.913-0.917 / 0.807-0.817 / 1.006-1.010 V | vco bench |
| ilfd_lock_range | lock range on the narrower side after trim | at least 2 % | 4.25 / 3.00 / 4.75 % | ilfd bench (slow: coil Q 10 and 12) |
| ilfd_tracking | least lock margin away from the trim point | at least 1 % | 4.0 / 3.0 / 4.5 % | ilfd bench |
| ilfd_power (stretch, open) | ILFD core and buffer | at most 1.2 mW | 1.84 / 1.58 / 2.14 mW | ilfd bench |
| static_phase_error | worst over 0.3 to 0.9 V and 10 seeds | at most 50 ps | 41.1 / 48.5 / 40.3 ps | pump bench, 10 seeds a corner |
| pump_release | release disturbance | at most 50 ps | 4.3 / 3.8 / 4.7 ps | pump bench, 10 seeds a corner |
| lock_typical, lock_corners | cycles to settle within 25 ps | at most 40 | 10 / 8 / 10 | loop bench |
| count_typical, count_corners | slips | 0 | 0 / 0 / 0 | loop bench |
| power | whole IP in lock, buffer included | at most 36 mW | 13.4 mW at typ (13.6 / 14.0 at slow / fast) | loop bench |
| (open) | CPU of the loop bench, three corners at once in CI | 30 minutes a corner | 1802 / 1729 / 1861 s | loop bench |
| drift_reach (open) | reach left after -40 to 125 C with the band held | at least 0 MHz | -103 / -43 / -144 MHz | drift bench |
| jitter, phase_margin, cold_start, ref_spur, model_agreement (open) | | | not built yet | model |

The loop locks at every corner from a 224 ps start error, with the detector's settled error at
-14.9 / -20.2 / -10.3 ps (fb ahead of ref). doc/plots/lock_transient.png is a typical run of
`make loop-typ` and doc/plots/tuning_curves.png a typical run of `make tuning-typ`, both of
2026-12-20.

## Running it

The project needs ngspice 45, xschem, Tcl 8.6, Python 3 with matplotlib, the IHP SG13G2 PDK under
`$PDK_ROOT`, and `signoff`, the sign-off tool that judges every row of signoff/hokan_lo.toml. Only
a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that
failed is on the pending list, which is not a sign-off.

| command | what it does |
|---|---|
| `make loop-typ` | netlists the leaves, runs the transistor loop at the typical corner (`signoff sim signoff/hokan_lo.toml loop --corner typ`, about 24 CPU-minutes) and writes doc/plots/lock_transient.png |
| `make tuning-typ` | runs the vco bench at the typical corner and writes doc/plots/tuning_curves.png |
| `make test` | netlists the leaves and runs the tests of the measurements (`tclsh tests/all.tcl`, ends with `N passed, N failed`) |
| `make signoff` | `signoff run signoff/hokan_lo.toml`, every bench at every corner |

.ci/run installs what it needs, runs `make test`, then `signoff run` on every configuration in
signoff/, and prints signoff/pending.

## Layout of the repository

| folder | contents |
|---|---|
| xschem/ | leaf schematics, one block a file |
| spice/ | coils, pll_core.spice |
| bench/ | the bench script (`tclsh bench/run.tcl BENCH`) and its parts |
| scripts/ | netlisting and plotting |
| signoff/ | configuration, locked limits, pending list |
| doc/ | design review, block notes, plots |
| tests/ | measurement tests, tests/cases/ for inputs written here |
