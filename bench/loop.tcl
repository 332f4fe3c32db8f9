# loop bench: the blocks at the operating point, the loop from the release of preset, and the model on the same start

source [file join [file dirname [info script]] model.tcl]
source [file join [file dirname [info script]] loop_measure.tcl]

namespace eval loop {
    variable fref 200e6
    variable ratio 32
    variable target 6.4e9
    variable cycles 80
    # the whole loop stops here when it has settled, and runs on to cycles when not
    variable first_cycles 60
    variable vectors {v(ref) v(xpll.fb) v(xpll.tankp) v(xpll.tankn) v(clk_logic) v(fb_half) v(phase_err) v(vc_high) v(vc_low) v(xpll.vctrl) v(xpll.vref) i(vdd)}
    # preset and div_rst fall at this falling reference edge, once both tanks have started
    variable settle 10e-9
    # the controller's clock, ref/2 from the falling edge, and a standard-cell flop's
    # clock-to-output delay
    variable release_delay 0.3e-9
    variable release_edge 50e-12
    variable release_ohm 1k
    # the fb phase of the ten-cycle run comes from a run with preset held this long
    variable preset_settle 12e-9
    # 50 steps a period at 6.45 GHz
    variable step 3.1e-12

    # ten cycles on transistors from lock: fb late by more than the static phase error
    # of any corner, so that the correction has a direction to read
    variable short_error 50e-12
    variable short_cycles 10

    # settling run: the leaves of the detector, pump, filter and bias, with the
    # oscillator and dividers behavioural up to the last flop of the chain
    variable stand_in_step 19.7e-12
    variable stand_in_vectors {v(ref) v(fb) v(vctrl) v(vref) v(clk_logic) v(phase_err) v(vc_high) v(vc_low) v(vco_phase) v(ilfd_phase)}
    variable clock_edge 50e-12
    variable clock_ohm 100
    variable check_limit 0.5e-12
    # the first ilfd edge after the release comes half an ilfd period after it in
    # the chain run, which times the first rise of the third flop's q on transistors
    variable first_ilfd_edge 0.5
    variable chain_ohm 100
}

proc loop::bits {value count prefix} {
    set lines {}
    for {set i [expr {$count - 1}]} {$i >= 0} {incr i -1} {
        set level [expr {($value >> $i) & 1 ? "vdd" : "0"}]
        lappend lines "r$prefix$i $level $prefix$i 1k"
    }
    return [join $lines \n]
}

# start-up kick: ngspice has no noise, so a symmetric tank never leaves its
# balance point without one
proc loop::kick {nodes} {
    set lines {}
    set i 0
    foreach node $nodes {
        lappend lines "ikick$i $node 0 pwl(0 0 10p 0.5m 60p 0.5m 70p 0)"
        incr i
    }
    return [join $lines \n]
}

# block runs

# the model bench's block runs, with the vco's tuning curve taken in the operating band
# alone; returns the operating point and the plant file's path
proc loop::blocks {} {
    variable target
    variable fref
    variable ratio
    set filter [model::part filter {model::measure_filter}]

    # operating band and its tuning curve
    set band [dict get [model::part band_search {model::find_bands}] operating]
    set curves [model::part tuning {model::tuning_curves [list $band] [dict get $filter r3_ohm]}]
    set levels $model::levels
    set frequencies [dict get $curves $band freq_hz]
    set vctrl [model::operating_vctrl $levels $frequencies $target]
    set windows [dict get $curves $band windows]
    set c3 [model::bracket_capacitance $windows $vctrl]
    set swing [model::window_value $windows amplitude $vctrl]
    set common [model::window_value $windows common $vctrl]
    lassign [model::part tank {model::tank_impedance $band $vctrl}] resistance

    # detector and pump at the band's code
    set table [model::read_icp_table [file join $hokan::root model icp_table.txt]]
    set code [dict get $table $band]
    set sweeps [model::part pump_sweeps {model::pump_sweeps $code $c3}]
    set currents [model::part pump_currents {model::pump_currents}]
    set zero [model::interpolate $model::controls [dict get $sweeps zeros] $vctrl]
    set ripple [model::part ripple {model::ripple $code $vctrl $c3 $zero [dict get $sweeps parity] [dict get $sweeps delay]}]

    # ilfd trim and lock edges at the operating point
    set source [list $swing $common $resistance]
    set trimmed [model::part ilfd_trim {model::trim [list model::code_run $band $vctrl $source $target]}]
    set offset [dict get $trimmed code]
    lassign [model::part ilfd_edges {model::ilfd_edges $band $vctrl $source $target $offset $trimmed}] lock_low lock_high
    lassign [model::ilfd_figures $target $lock_low $lock_high] half_range detuning

    dict set filter c3_f $c3
    set path [model::write_plant $fref $ratio $filter $levels [dict create $band $frequencies] $code $sweeps \
        $currents $table $band $offset $target $lock_low $lock_high $vctrl $ripple]

    return [dict create plant $path band $band vctrl $vctrl offset $offset code $code c3 $c3 \
        levels $levels frequencies $frequencies zero $zero \
        corner [expr {sqrt($half_range * $half_range - $detuning * $detuning)}] \
        plateau_low [dict get $trimmed low] plateau_high [dict get $trimmed high]]
}

# local gain of the tuning curve on the interval that holds v, in Hz/V
proc loop::local_gain {levels frequencies v} {
    set gains [model::local_gains $levels $frequencies]
    for {set i 1} {$i < [llength $levels]} {incr i} {
        if {$v <= [lindex $levels $i]} {
            break
        }
    }
    return [lindex $gains [expr {min($i, [llength $gains]) - 1}]]
}

# whole transistor loop

# a control line from the controller: held high, then low from release through the
# driver's source resistance; never means held low from the start
proc loop::control_line {name release} {
    variable release_edge
    variable release_ohm
    if {$release eq "never"} {
        return "r$name 0 $name $release_ohm"
    }
    return "v$name ${name}_src 0 pwl(0 {vdd} [format %.5e $release] {vdd} [format %.5e [expr {$release + $release_edge}]] 0)
r$name ${name}_src $name $release_ohm"
}

# pll_core on transistors with the reference from ref_delay at the given period;
# preset falls at release and div_rst at divider_release (never: it stays low)
proc loop::pll_deck {band offset icp period ref_delay release divider_release stop} {
    variable step
    variable vectors
    return "[pll_circuit $band $offset $icp $period $ref_delay $release $divider_release]
.tran 1p [format %.5e $stop] 0 $step
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata loop.dat [join $vectors]
.endc
.end"
}

proc loop::pll_circuit {band offset icp period ref_delay release divider_release} {
    return "[hokan::head {* loop bench whole loop} spice/coil.spice spice/coil_vco.spice spice/coil_ilfd.spice spice/pll_core.spice]
vdd vdd 0 {vdd}
* the divider chain of dynamic flops has no operating point without a small
* conductance on every node. The shunt also sits on the devices' internal nodes, so at 0.6 V it
* draws 1.3 uA from the C1 node and 0.5 uA from vcp, which the pump makes up with a phase
* offset (signoff/pending, loop_offset). 10 and 1 GOhm were too little at
* the slow corner once vctrl_mon joined pll_core, and 0.1 GOhm too once pfd's fb input widened
.option rshunt=1e7 klu
vref_src ref_src 0 pulse(0 {vdd} [format %.5e $ref_delay] 50p 50p [format %.5e [expr {$period / 2 - 50e-12}]] [format %.5e $period])
rref ref_src ref 100
[control_line preset $release]
[control_line div_rst $divider_release]
[bits 1 1 pd_n]
[bits $band 4 band]
[bits $offset 5 offset]
[bits $icp 3 icp]
xpll vdd 0 ref pd_n0 preset div_rst band3 band2 band1 band0 offset4 offset3 offset2 offset1 offset0 icp2 icp1 icp0
+ lo_p lo_n clk_logic fb_half phase_err vc_high vc_low pll_core
[kick {xpll.tankp xpll.itankp}]"
}

proc loop::edges {data name {start 0.0}} {
    set values [dict get $data $name]
    set level [expr {([measure::worst_high $values] + [measure::worst_low $values]) / 2}]
    return [lmap t [measure::crossings [dict get $data time] $values $level rise] {expr {$t >= $start ? $t : [continue]}}]
}

proc loop::falling {data name {start 0.0}} {
    set values [dict get $data $name]
    set level [expr {([measure::worst_high $values] + [measure::worst_low $values]) / 2}]
    return [lmap t [measure::crossings [dict get $data time] $values $level fall] {expr {$t >= $start ? $t : [continue]}}]
}

# the last feedback edge of a run with preset held, from the data file of the run
proc loop::preset_edge {data name from} {
    set fb [edges $data $name $from]
    if {[llength $fb] < 1} {
        error "the feedback divider gives no edge after [format %.1f [expr {$from * 1e9}]] ns of preset"
    }
    return [lindex $fb end]
}

# reference delay, release and stop of a run whose first reference edge leads the
# feedback edge by error and which then runs for count cycles; the source starts its
# 50 ps ramp half of it ahead of the edge, so that the edge falls at its middle
proc loop::placement {edge error count period} {
    set first [expr {$edge - $error}]
    return [list [expr {fmod($first - 25e-12, $period)}] [expr {$first - 1e-9}] [expr {$first + $count * $period - 0.5e-9}]]
}

# phase errors of count reference cycles from the release, with the edges they came from
proc loop::errors_from {data ref_name fb_name release count} {
    set ref [edges $data $ref_name $release]
    set fb [edges $data $fb_name]
    set errors [lrange [phase_errors $ref $fb] 0 [expr {$count - 1}]]
    if {[llength $errors] < $count} {
        error "the run holds [llength $errors] reference cycles, not $count"
    }
    return [list $errors [lrange $ref 0 [expr {$count - 1}]] $fb]
}

# vctrl of the whole loop for scripts/plot_lock.py, which the session's window file does not name
proc loop::write_trace {path times values} {
    if {[llength $times] != [llength $values] || [llength $times] < 2} {
        error "a trace of [llength $times] times and [llength $values] values cannot be written"
    }
    set fh [open $path w]
    puts $fh "time_ns,vctrl_v"
    foreach t $times v $values {
        puts $fh "[format %.5f [expr {$t * 1e9}]],[format %.6f $v]"
    }
    close $fh
}

proc loop::write_cycles {path refs errors} {
    set fh [open $path w]
    puts $fh "cycle,ref_ns,error_ps"
    set cycle 0
    foreach t $refs e $errors {
        puts $fh "$cycle,[format %.4f [expr {$t * 1e9}]],[format %.3f [expr {$e * 1e12}]]"
        incr cycle
    }
    close $fh
}

# vco edges and the feedback edges after the release, for the slip count
proc loop::slip_count {data fb release} {
    variable ratio
    set fb_run [lmap t $fb {expr {$t >= $release ? $t : [continue]}}]
    return [slips $fb_run [vco_edges $data] $ratio]
}

proc loop::vco_edges {data} {
    set tank [lmap p [dict get $data v(xpll.tankp)] n [dict get $data v(xpll.tankn)] {expr {$p - $n}}]
    return [measure::crossings [dict get $data time] $tank 0 rise]
}

# power and the logic clocks' edge gap over [from, stop]
proc loop::tail_figures {data from} {
    set time [dict get $data time]
    set stop [lindex $time end]
    set current [measure::average $time [dict get $data i(vdd)] $from $stop]
    set logic [edges $data v(clk_logic) $from]
    set half [concat [edges $data v(fb_half) $from] [falling $data v(fb_half) $from]]
    return [list [expr {-$current * $::env(SIGNOFF_VDD)}] [edge_gap $logic $half]]
}

# the mean of a node over the reference period before the release
proc loop::before_release {data name release} {
    variable fref
    return [measure::average [dict get $data time] [dict get $data $name] [expr {$release - 1.0 / $fref}] $release]
}

# the whole loop from the release of preset and div_rst on one falling reference edge,
# with the reference at frequency; returns the phase errors and vctrl at the release
# a run from the release in an ngspice session: first_cycles reference cycles, and on to
# cycles when those have not settled; the data, with the count of cycles in the key cycles
proc loop::stepped_run {name deck vectors fb_name step period release} {
    variable cycles
    variable first_cycles
    variable settle
    variable release_delay
    set first_stop [lindex [release_plan $settle $period $release_delay $first_cycles] 2]
    set stop [lindex [release_plan $settle $period $release_delay $cycles] 2]
    set horizon [expr {$stop + $period}]
    model::session_open $name $deck
    set status [catch {
        model::session_command $name "save [join $vectors]"
        model::session_run $name $first_stop $step $horizon
        set data [model::session_window $name 0 $vectors]
        set errors [lindex [errors_from $data v(ref) $fb_name $release $first_cycles] 0]
        set count [run_length $errors $first_cycles $cycles]
        if {$count > $first_cycles} {
            model::session_run $name $stop $step $horizon
            set data [model::session_window $name 0 $vectors]
        }
    } message options]
    model::session_close $name
    if {$status} {
        return -options $options $message
    }
    set fh [open [file join [hokan::workdir] $name.log]]
    set log [read $fh]
    close $fh
    if {[regexp -line {^.*IC on non-existent node.*$} $log line]} {
        error "ngspice $name: [string trim $line]"
    }
    puts "${name}_cycles = $count"
    return [list $data $count]
}

proc loop::whole_loop {point frequency} {
    variable settle
    variable release_delay
    variable step
    variable vectors
    set period [expr {1.0 / $frequency}]
    lassign [release_plan $settle $period $release_delay 1] ref_delay release
    lassign [stepped_run loop "[pll_circuit [dict get $point band] [dict get $point offset] [dict get $point code] \
        $period $ref_delay $release $release]
.end" $vectors v(xpll.fb) $step $period $release] data count
    lassign [errors_from $data v(ref) v(xpll.fb) $release $count] errors refs fb
    write_cycles [file join [hokan::workdir] loop_cycles.csv] $refs $errors
    write_trace [file join [hokan::workdir] loop_vctrl.csv] [dict get $data time] [dict get $data v(xpll.vctrl)]
    set time [dict get $data time]
    set tail_from [expr {[lindex $time end] - 20 * $period}]
    lassign [tail_figures $data $tail_from] power gap
    set vctrl [before_release $data v(xpll.vctrl) $release]
    set logic [edges $data v(clk_logic) $tail_from]
    set half [expr {$::env(SIGNOFF_VDD) / 2}]
    set flags [flags_high $time [dict get $data v(phase_err)] $logic 10 $half]
    set monitor [either_high $time [dict get $data v(vc_high)] [dict get $data v(vc_low)] $logic 10 $half]

    puts "lock_cycles = [lock_cycles $errors]"
    puts "slips = [slip_count $data $fb $release]"
    set settled [settled_value $errors]
    if {$settled ne ""} {
        puts "settled_ps = [format %.2f [expr {$settled * 1e12}]]"
    }
    puts "start_error_ps = [format %.1f [expr {[lindex $errors 0] * 1e12}]]"
    puts "first_fb_ns = [format %.3f [expr {([lindex $errors 0] + [lindex $refs 0] - $settle) * 1e9}]]"
    puts "vref_v = [format %.4f [before_release $data v(xpll.vref) $release]]"
    puts "vctrl_release_v = [format %.4f $vctrl]"
    puts "power_mw = [format %.3f [expr {$power * 1e3}]]"
    puts "edge_gap_ns = [format %.3f [expr {$gap * 1e9}]]"
    puts "lock_flags_tail = $flags"
    puts "monitor_flags_tail = $monitor"
    puts "vctrl_final_v = [format %.4f [measure::average $time [dict get $data v(xpll.vctrl)] $tail_from [lindex $time end]]]"
    return [list $errors $vctrl]
}

# the whole transistor loop with preset held and the dividers free (div_rst low):
# the oscillator's own frequency at vref over the ratio, vref, and the last fb edge
proc loop::preset_run {point} {
    variable preset_settle
    variable fref
    variable ratio
    set nominal [expr {1.0 / $fref}]
    hokan::run preset [pll_deck [dict get $point band] [dict get $point offset] [dict get $point code] \
        $nominal 0 1 never $preset_settle]
    set data [hokan::columns [file join [hokan::workdir] loop.dat]]
    set from [expr {$preset_settle - $nominal}]
    set frequency [reference_from [lmap t [vco_edges $data] {expr {$t >= $from ? $t : [continue]}}] $ratio]
    in_range $frequency $ratio
    set vref [measure::average [dict get $data time] [dict get $data v(xpll.vref)] $from $preset_settle]
    set edge [preset_edge $data v(xpll.fb) [expr {$preset_settle - 3 * $nominal}]]
    return [dict create frequency $frequency vref $vref edge $edge]
}

proc loop::in_range {frequency ratio} {
    if {$frequency < 195e6 || $frequency > 205e6} {
        error "the oscillator at vref runs at [format %.2f [expr {$frequency * $ratio / 1e9}]] GHz, outside the reference range"
    }
}

# the reference that keeps the behavioural oscillator in lock at vref: the tuning curve's
# frequency there over the ratio
proc loop::curve_reference {levels frequencies vref ratio} {
    set frequency [expr {[model::interpolate $levels $frequencies $vref] / $ratio}]
    in_range $frequency $ratio
    return $frequency
}

# ten cycles on transistors from lock: the slip count and the sign of the correction.
# preset holds vctrl at vref, so the reference runs at the oscillator's own frequency
# there, from the preset run, which also gives the fb phase on which the reference is placed
proc loop::short_run {point preset} {
    variable short_error
    variable short_cycles
    set band [dict get $point band]
    set offset [dict get $point offset]
    set code [dict get $point code]
    set frequency [dict get $preset frequency]
    set period [expr {1.0 / $frequency}]
    set edge [dict get $preset edge]
    lassign [placement $edge $short_error $short_cycles $period] ref_delay release stop
    hokan::run loop [pll_deck $band $offset $code $period $ref_delay $release never $stop]
    set data [hokan::columns [file join [hokan::workdir] loop.dat]]
    lassign [errors_from $data v(ref) v(xpll.fb) $release $short_cycles] errors refs fb
    write_cycles [file join [hokan::workdir] ten_cycles.csv] $refs $errors

    lassign [correction_moves $errors $refs [dict get $data time] [dict get $data v(xpll.vctrl)] $release $period] \
        start change rise
    lassign [tail_figures $data [lindex $refs 0]] power gap

    puts "slips = [slip_count $data $fb $release]"
    puts "correction_sign = [correction_sign $start $change $rise]"
    puts "ten_cycle_fref_mhz = [format %.3f [expr {$frequency / 1e6}]]"
    puts "ten_cycle_start_error_ps = [format %.1f [expr {$start * 1e12}]]"
    puts "ten_cycle_error_change_ps = [format %.2f [expr {$change * 1e12}]]"
    puts "ten_cycle_vctrl_change_mv = [format %.3f [expr {$rise * 1e3}]]"
    puts "ten_cycle_power_mw = [format %.3f [expr {$power * 1e3}]]"
    puts "ten_cycle_edge_gap_ns = [format %.3f [expr {$gap * 1e9}]]"
}

# behavioural oscillator and dividers

# vco phase in cycles from the measured tuning curve, less the nominal frequency so
# that the node holds a few cycles rather than thousands; ilfd phase behind its low-pass;
# the last divider's clock at twice the reference with clock_edge ramps, phase
# continuous through its source resistance into div3. With a first rise the clock is
# held high while div_rst is, as the third flop's q is in reset, and rises first at
# that time, where the chain run saw q rise
proc loop::oscillator_lines {levels frequencies corner {first_rise ""}} {
    variable fref
    variable ratio
    variable clock_edge
    variable clock_ohm
    set nominal [expr {$ratio * $fref}]
    set table {}
    foreach level $levels frequency $frequencies {
        lappend table [format %.6g $level] [format %.10g [expr {$frequency - $nominal}]]
    }
    set vdd [hokan::need_env SIGNOFF_VDD]
    set twopi [expr {2 * acos(-1)}]
    # the ramp spans clock_edge where the sine of the clock phase is near its zero
    set width [expr {$twopi * 2 * $fref * $clock_edge}]
    if {$first_rise eq ""} {
        set origin 0.0
        set hold 0
    } else {
        set origin $first_rise
        set hold "min(1, max(0, (v(div_rst) - [format %.4g [expr {0.3 * $vdd}]]) / [format %.4g [expr {0.4 * $vdd}]]))"
    }
    set phase "[format %.10g [expr {2 * $fref}]] * (time - [format %.10e $origin]) + v(ilfd_phase) / 8"
    return "bvco 0 vco_phase i = 1e-9 * pwl(v(vctrl), [join $table {, }])
cvco vco_phase 0 1n
bilfd 0 ilfd_phase i = [format %.10g [expr {1e-9 * $twopi * $corner}]] * (v(vco_phase) / 2 - v(ilfd_phase))
cilfd ilfd_phase 0 1n
bclock clock_source 0 v = $vdd * min(1, max($hold, 0.5 + sin([format %.12g $twopi] * ($phase)) / [format %.10g $width]))
rclock clock_source div3 $clock_ohm"
}

# the first three feedback flops as pll_core wires and loads them, clocked from the
# release by a 3.2 GHz source in place of the ilfd, with the last two flops as loads
proc loop::chain_deck {release stop} {
    variable fref
    variable ratio
    variable step
    variable release_edge
    variable first_ilfd_edge
    variable chain_ohm
    set period [expr {2.0 / ($ratio * $fref)}]
    set first [expr {$release + $release_edge / 2 + $first_ilfd_edge * $period}]
    return "[hokan::head "* loop bench chain run at [hokan::corner]"]
* a 10 MOhm shunt on every node gives the dynamic flops an operating point, as in the whole loop
.option klu rshunt=1e7
vdd vdd 0 {vdd}
[control_line div_rst $release]
vclock iout_src 0 pulse(0 {vdd} [format %.5e [expr {fmod($first - 25e-12, $period)}]] 50p 50p [format %.5e [expr {$period / 2 - 50e-12}]] [format %.5e $period])
riout iout_src iout $chain_ohm
cw_iout iout 0 4f
xdiv1 vdd 0 iout div_rst div1 div1b tspc_div2
cw_div1b div1b 0 3f
xdiv2 vdd 0 div1b div_rst div2 div2b tspc_div2
xdiv3 vdd 0 div2b div_rst div3 div3b tspc_div2
xdiv4 vdd 0 div3 div_rst fbb fb tspc_div2
cw_div2b div2b 0 3f
cw_div3 div3 0 3f
cw_fb fb 0 8f
cw_div_rst div_rst 0 30f
xfb_half vdd 0 fb div_rst fb_half fb_halfb tspc_div2
cw_fb_half fb_half 0 12f
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1p [format %.5e $stop] 0 $step
wrdata chain.dat v(iout) v(div3) v(fb)
.endc
.end"
}

# first rise of the third flop's q after the release, and of fb, from the chain run
proc loop::chain_times {release} {
    variable fref
    set stop [expr {$release + 1.0 / $fref}]
    model::run_checked chain [chain_deck $release $stop]
    set data [hokan::columns [file join [hokan::workdir] chain.dat]]
    set half [expr {[hokan::need_env SIGNOFF_VDD] / 2.0}]
    set times {}
    foreach name {v(div3) v(fb)} {
        set rises [measure::crossings [dict get $data time] [dict get $data $name] $half rise]
        lappend times [first_after $rises $release "rise of the chain run's $name"]
    }
    return $times
}

# the detector, pump, filter, bias and lock detector as pll_core joins them, the
# measured C3 at vctrl, and fb from the last tspc_div2 of the chain clocked by the
# behavioural dividers from first_rise; preset and div_rst fall together at release
proc loop::stand_in_deck {point period ref_delay release first_rise} {
    return "[hokan::head "* loop bench settling run, behavioural oscillator and dividers at [hokan::corner]"]
* a 10 MOhm shunt on every node gives the dynamic flops an operating point, as in the whole loop
.option klu rshunt=1e7
vdd vdd 0 {vdd}
rpd_n vdd pd_n 1k
[control_line preset $release]
[control_line div_rst $release]
[model::code_sources icp 3 [list 0 [dict get $point code]]]
vref_src ref_src 0 pulse(0 {vdd} [format %.5e $ref_delay] 50p 50p [format %.5e [expr {$period / 2 - 50e-12}]] [format %.5e $period])
rref ref_src ref 100
xbias vdd 0 pd_n ib_cp ib_vco ib_ilfd ib_buf ib_amp vref bias_gen
cw_ib_cp ib_cp 0 22f
cw_ib_vco ib_vco 0 17f
cw_ib_ilfd ib_ilfd 0 17f
cw_ib_buf ib_buf 0 17f
cw_ib_amp ib_amp 0 22f
cw_vref vref 0 10f
xvco_load ib_vco ib_vco 0 0 sg13_lv_nmos w=2u l=0.5u
xilfd_load ib_ilfd ib_ilfd 0 0 sg13_lv_nmos w=2u l=1u
xbuf_load ib_buf ib_buf 0 0 sg13_lv_nmos w=2u l=0.5u
xpfd vdd 0 ref fb preset up upb dn dnb refb pfd
xcp vdd 0 up upb dn dnb icp2 icp1 icp0 preset vref ib_cp ib_amp vcp zero cp
xfilter vcp vctrl 0 zero loop_filter
cw_up up 0 4f
cw_upb upb 0 4f
cw_dn dn 0 4f
cw_dnb dnb 0 4f
cw_vcp vcp 0 12f
cw_zero zero 0 12f
cvaractors vctrl 0 [format %.4g [dict get $point c3]]
[oscillator_lines [dict get $point levels] [dict get $point frequencies] [dict get $point corner] $first_rise]
cw_div3 div3 0 3f
xdiv4 vdd 0 div3 div_rst fbb fb tspc_div2
cw_fb fb 0 8f
cw_div_rst div_rst 0 30f
xfb_half vdd 0 fb div_rst fb_half fb_halfb tspc_div2
cw_fb_half fb_half 0 12f
xref_half vdd 0 refb 0 clk_logic clk_logicb tspc_div2
cw_refb refb 0 4f
cw_clk_logic clk_logic 0 12f
[join [hokan::lock_det_lines] \n]
xmon vdd 0 pd_n zero vc_high vc_low vctrl_mon
cw_mon_zero zero 0 3f
cw_vc_high vc_high 0 12f
cw_vc_low vc_low 0 12f
.ic v(vco_phase)=0 v(ilfd_phase)=0
.end"
}

# the behavioural oscillator alone, with vctrl swept from the level below the operating
# point to the level above it over the run's length, against the closed form of its
# divided clock; returns the worst gap and the drift of the last edge from nominal
proc loop::oscillator_check {point} {
    variable cycles
    variable fref
    variable ratio
    variable stand_in_step
    set levels [dict get $point levels]
    set frequencies [dict get $point frequencies]
    set stop [expr {($cycles + 0.25) / $fref}]
    set i [lsearch -sorted -real -bisect $levels [dict get $point vctrl]]
    set i [expr {max(0, min($i, [llength $levels] - 2))}]
    set nominal [expr {$ratio * $fref}]
    set offset [expr {[lindex $frequencies $i] - $nominal}]
    set slope [expr {([lindex $frequencies $i+1] - [lindex $frequencies $i]) / $stop}]
    model::run_checked check "* loop bench behavioural oscillator check
vcontrol vctrl 0 pwl(0 [lindex $levels $i] [format %.5e $stop] [lindex $levels $i+1])
[oscillator_lines $levels $frequencies [dict get $point corner]]
cw_div3 div3 0 3f
.ic v(vco_phase)=0 v(ilfd_phase)=0
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1p [format %.5e $stop] 0 $stand_in_step
wrdata check.dat v(clock_source)
.endc
.end"
    set data [hokan::columns [file join [hokan::workdir] check.dat]]
    set half [expr {[hokan::need_env SIGNOFF_VDD] / 2.0}]
    set first [expr {0.5 / (2 * $fref)}]
    set measured [lmap t [measure::crossings [dict get $data time] [dict get $data v(clock_source)] $half rise] {
        expr {$t >= $first ? $t : [continue]}
    }]
    set expected [closed_form_edges $offset $slope [dict get $point corner] $fref [llength $measured]]
    if {[lindex $expected end] < $stop - 1.0 / $fref} {
        error "the check's clock stops [format %.2f [expr {($stop - [lindex $expected end]) * 1e9}]] ns before its end"
    }
    set gap [lindex [worst_gap $measured $expected] 0]
    set drift [expr {[lindex $expected end] - [llength $expected] / (2 * $fref)}]
    return [list $gap $drift]
}

# the settling run from the release, as the whole loop starts, with the reference at
# frequency; returns the phase errors and vctrl at the release
proc loop::settling {point frequency} {
    variable settle
    variable release_delay
    variable stand_in_step
    variable stand_in_vectors
    set period [expr {1.0 / $frequency}]
    lassign [release_plan $settle $period $release_delay 1] ref_delay release
    lassign [chain_times $release] first_rise first_fb
    puts "chain_div3_ns = [format %.3f [expr {($first_rise - $settle) * 1e9}]]"
    puts "chain_first_fb_ns = [format %.3f [expr {($first_fb - $settle) * 1e9}]]"
    lassign [stepped_run stand_in [stand_in_deck $point $period $ref_delay $release $first_rise] \
        $stand_in_vectors v(fb) $stand_in_step $period $release] data count
    lassign [errors_from $data v(ref) v(fb) $release $count] errors refs
    write_cycles [file join [hokan::workdir] settling_cycles.csv] $refs $errors
    set time [dict get $data time]
    set tail_from [expr {[lindex $time end] - 20 * $period}]
    set vctrl [before_release $data v(vctrl) $release]
    set logic [edges $data v(clk_logic) $tail_from]
    set half [expr {$::env(SIGNOFF_VDD) / 2}]
    set flags [flags_high $time [dict get $data v(phase_err)] $logic 10 $half]
    set monitor [either_high $time [dict get $data v(vc_high)] [dict get $data v(vc_low)] $logic 10 $half]

    puts "lock_cycles = [lock_cycles $errors]"
    set settled [settled_value $errors]
    if {$settled ne ""} {
        puts "settling_settled_ps = [format %.2f [expr {$settled * 1e12}]]"
    }
    puts "settling_start_error_ps = [format %.1f [expr {[lindex $errors 0] * 1e12}]]"
    puts "settling_vref_v = [format %.4f [before_release $data v(vref) $release]]"
    puts "settling_vctrl_release_v = [format %.4f $vctrl]"
    puts "settling_lock_flags_tail = $flags"
    puts "settling_monitor_flags_tail = $monitor"
    puts "settling_vctrl_final_v = [format %.4f [measure::average $time [dict get $data v(vctrl)] $tail_from [lindex $time end]]]"
    return [list $errors $vctrl]
}

# the model

# the model's stepped loop from the transistor run's start (phase error and vctrl at the
# release, with the transistor run's reference); returns its phase errors
proc loop::model_run {point start vctrl fref cycles} {
    set out [file join [hokan::workdir] model_cycles.csv]
    set messages [file join [hokan::workdir] model_step.err]
    file delete -force $out
    set here [pwd]
    cd $hokan::root
    set status [catch {exec python3 -m model step [dict get $point plant] --start-error [format %.6e $start] \
        --cycles $cycles --vctrl [format %.6f $vctrl] --fref [format %.6e $fref] --band [dict get $point band] \
        --code [dict get $point code] --out $out 2> $messages} output]
    cd $here
    set fh [open $messages]
    set complaint [string trim [read $fh]]
    close $fh
    if {$status} {
        error "the model's step run failed: [expr {$complaint ne "" ? $complaint : $output}]"
    }
    set figures [hokan::values $output]
    if {![dict exists $figures lock_cycles]} {
        error "the model's step run printed no lock_cycles"
    }
    puts "model_lock_cycles = [dict get $figures lock_cycles]"
    if {[dict exists $figures settled_ps]} {
        puts "model_settled_ps = [dict get $figures settled_ps]"
    }
    return [model_cycles $out $cycles]
}

# an unsettled run has no settled value to take the gap from, so the figure is left
# out and its row reads as not measured
proc loop::compare {point run frequency} {
    lassign $run errors vctrl
    set start [lindex $errors 0]
    set count [llength $errors]
    set model [model::part model {model_run $point $start $vctrl $frequency $count}]
    foreach {name run} [list transistor $errors model $model] {
        if {[settled_value $run] eq ""} {
            puts "not compared: the $name run did not settle within $count cycles"
            return
        }
    }
    lassign [model_error $errors $model] percent cycle
    puts "model_offset_gap_ps = [format %.2f [expr {([settled_value $model] - [settled_value $errors]) * 1e12}]]"
    puts "model_error_pct = [format %.2f $percent]"
    puts "model_error_cycle = $cycle"
}

proc loop::main {} {
    set model::cpu {}
    file delete -force [file join [hokan::workdir] progress.log]
    set corner [hokan::corner]
    model::note "corner $corner"

    set point [blocks]
    puts "run: block runs of the model bench at $corner, the vco's tuning curve in the operating band alone"
    puts "band = [dict get $point band]"
    puts "offset = [dict get $point offset]"
    puts "offset_plateau_low = [dict get $point plateau_low]"
    puts "offset_plateau_high = [dict get $point plateau_high]"
    puts "icp_code = [dict get $point code]"
    puts "vctrl_operating_v = [format %.4f [dict get $point vctrl]]"
    puts "kvco_mhz_v = [format %.1f [expr {[local_gain [dict get $point levels] [dict get $point frequencies] [dict get $point vctrl]] / 1e6}]]"
    puts "c3_ff = [format %.1f [expr {[dict get $point c3] * 1e15}]]"
    puts "ilfd_corner_mhz = [format %.1f [expr {[dict get $point corner] / 1e6}]]"
    puts "pump_zero_ps = [format %.2f [expr {[dict get $point zero] * 1e12}]]"

    if {$corner eq "typ"} {
        puts "run: whole transistor loop at typ with preset held, for the oscillator's frequency at vref"
        set preset [model::part preset {preset_run $point}]
        set frequency [dict get $preset frequency]
        puts "preset_vref_v = [format %.4f [dict get $preset vref]]"
        puts "run: whole transistor loop at typ from the release of preset and div_rst, the reference at the oscillator's frequency at vref over 32"
        puts "fref_mhz = [format %.3f [expr {$frequency / 1e6}]]"
        set run [model::part whole_loop {whole_loop $point $frequency}]
        puts "run: model against the whole transistor loop at typ, on the same start and reference"
        set failure [catch {compare $point $run $frequency} message options]
    } else {
        # the check's verdict waits for the end, so that a stray oscillator still
        # leaves the transistor run's figures
        puts "run: behavioural oscillator check, vctrl swept across the operating point's interval of the tuning curve"
        lassign [model::part oscillator_check {oscillator_check $point}] gap drift
        puts "oscillator_phase_error_ps = [format %.4f [expr {$gap * 1e12}]]"
        puts "oscillator_drift_ps = [format %.1f [expr {$drift * 1e12}]]"
        puts "run: whole transistor loop at $corner with preset held, for vref and the oscillator's frequency there"
        set preset [model::part preset {preset_run $point}]
        set vref [dict get $preset vref]
        puts "preset_vref_v = [format %.4f $vref]"
        set frequency [curve_reference [dict get $point levels] [dict get $point frequencies] $vref $loop::ratio]
        puts "run: settling from the release of preset and div_rst, behavioural oscillator and dividers fitted at $corner, the reference at the tuning curve's frequency at vref over 32"
        puts "fref_mhz = [format %.3f [expr {$frequency / 1e6}]]"
        set run [model::part settling {settling $point $frequency}]
        puts "run: ten cycles on transistors alone, started in lock, at $corner"
        model::part ten_cycles {short_run $point $preset}
        puts "run: model against the settling run at $corner, on the same start and reference"
        set failure [catch {compare $point $run $frequency} message options]
    }

    puts "run: whole bench"
    dict for {name seconds} $model::cpu {
        puts [format "cpu_%s_s = %.1f" $name $seconds]
    }
    if {$failure} {
        return -options $options $message
    }
    if {$corner ne "typ" && $gap > $loop::check_limit} {
        error "the behavioural oscillator strays [format %.3f [expr {$gap * 1e12}]] ps from its closed form, so the settling run does not stand"
    }
}
