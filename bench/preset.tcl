# preset bench: how fast preset pulls vcp, the c1 node and vctrl to vref

namespace eval preset {
    # vcp, the c1 node and vctrl start here: 0 V as after power-down, 0.9 V at the top of the range
    variable starts {0 0.9}
    variable asserted 20e-9
    variable stop 1.2e-6
    # the node must end this close to vref, as a share of its step, or the run is too short
    variable settled_share 0.02
    # settling band for preset_settle_us
    variable band 2e-3
    # vref's final value is its mean over this window before the end
    variable window 50e-9
    variable share [expr {1 - exp(-1)}]
    variable code 1
    variable nodes {zero vctrl}

    # release out of power-down: preset and div_rst let go at the controller's own count
    # of logic cycles after pd_n, taken at the fastest reference, where it is shortest
    variable entry_fref 205e6
    # the controller's flops launch pd_n and preset this long after a falling reference edge
    variable flop_delay 0.3e-9
    # pd_n rises after this many reference cycles
    variable entry_start 4
    # free cycles judged after the release, fb at the reference's phase; fb is then late
    # by late in one more cycle, whose extra charge gives the pump current
    variable free_cycles 5
    variable late 0.5e-9
    # ref and fb start this many cycles before the release: the detector, held in reset,
    # passes no edge to the pump before it, and the quiet start lets the run take long steps
    variable lead_cycles 4
    # each cycle's charge window starts this long before its reference edge
    variable before 0.5e-9
    variable release_tmax 1e-9
}

# supply, pd_n from source through 1k, and bias_gen with its other outputs into rppd loads
proc preset::bias_lines {source} {
    return [list \
        "vdd vdd 0 {vdd}" \
        "vpd pd_src 0 $source" \
        "rpd pd_src pd_n 1k" \
        "xbias vdd 0 pd_n ib_cp ib_vco ib_ilfd ib_buf ib_amp vref bias_gen" \
        "xrvco ib_vco 0 0 rppd w=1u l=38u b=0" \
        "xrilfd ib_ilfd 0 0 rppd w=1u l=38u b=0" \
        "xrbuf ib_buf 0 0 rppd w=1u l=38u b=0" \
        "cw_ib_cp ib_cp 0 22f" \
        "cw_ib_amp ib_amp 0 22f" \
        "cw_vref vref 0 20f"]
}

# bias, pump with the detector held in reset, filter and the varactors as a capacitor; preset
# rises with bias_gen running, or with powerup set preset is high throughout and pd_n rises
proc preset::deck {start data {powerup 0}} {
    variable asserted
    variable stop
    variable code
    set bits [lmap bit {2 1 0} {expr {($code >> $bit) & 1 ? "{vdd}" : "0"}}]
    set edge 50e-12
    set step "pwl(0 0 [format %.4e $asserted] 0 [format %.4e [expr {$asserted + $edge}]] {vdd})"
    if {$powerup} {
        set pd $step
        set held "{vdd}"
    } else {
        set pd "{vdd}"
        set held $step
    }
    set lines [list [hokan::head "* preset from $start V"]]
    lappend lines {*}[bias_lines "$pd"] \
        "vlow low 0 0" \
        "vhigh high 0 {vdd}" \
        "rup low up 1k" \
        "rupb high upb 1k" \
        "rdn low dn 1k" \
        "rdnb high dnb 1k" \
        "vcode2 icp2 0 [lindex $bits 0]" \
        "vcode1 icp1 0 [lindex $bits 1]" \
        "vcode0 icp0 0 [lindex $bits 2]" \
        "vpreset preset_src 0 $held" \
        "rpreset preset_src preset 1k" \
        "cw_preset preset 0 10f" \
        "xcp vdd 0 up upb dn dnb icp2 icp1 icp0 preset vref ib_cp ib_amp vcp zero cp" \
        "xlf vcp vctrl 0 zero loop_filter" \
        "* c3: the varactors of the vco and ilfd and the vco's c5" \
        "xc3 vctrl 0 cap_cmim w=31.6u l=31.6u m=1" \
        "cw_vctrl vctrl 0 15f" \
        ".ic v(vcp)=$start v(zero)=$start v(vctrl)=$start" \
        ".tran 1n [format %.4e $stop] 0 2n" \
        ".control" "set num_threads=1" "run" "set wr_singlescale" "set wr_vecnames" \
        "wrdata $data v(pd_n) v(preset) v(vref) v(vcp) v(zero) v(vctrl)" ".endc" ".end"
    return [join $lines \n]
}

# time after from for a waveform to cover share of its step from its value at from toward
# target; the waveform must end within settled of the step from target
proc preset::time_constant {times values target from share settled} {
    measure::check_series $times $values
    if {$from < [lindex $times 0] || $from >= [lindex $times end]} {
        error "the step starts outside the waveform"
    }
    set start [measure::value_at $times $values $from]
    set step [expr {$target - $start}]
    if {abs($step) < 1e-3} {
        error "no step: the waveform starts at [format %.4g $start] V against a target of [format %.4g $target] V"
    }
    if {abs([lindex $values end] - $target) > $settled * abs($step)} {
        error "the waveform ends at [format %.4g [lindex $values end]] V, short of [format %.4g $target] V"
    }
    set level [expr {$start + $share * $step}]
    set edge [expr {$step > 0 ? "rise" : "fall"}]
    foreach t [measure::crossings $times $values $level $edge] {
        if {$t > $from} {
            return [expr {$t - $from}]
        }
    }
    error "the waveform never covers [format %.3g $share] of its step"
}

# last time after from that a waveform lies outside target plus or minus band, less from
proc preset::settle_time {times values target from band} {
    measure::check_series $times $values
    if {abs([lindex $values end] - $target) > $band} {
        error "the waveform ends outside [format %.3g $band] V of [format %.4g $target] V"
    }
    set last $from
    foreach t $times v $values {
        if {$t > $from && abs($v - $target) > $band} {
            set last $t
        }
    }
    return [expr {$last - $from}]
}

# one run's data file: the time constant and settling time of each node against vref's
# final value, from the time that the column edge (preset, or pd_n) crosses half the supply
proc preset::measure_run {path vdd {edge v(preset)}} {
    variable nodes
    variable window
    variable share
    variable settled_share
    variable band
    set data [hokan::columns $path]
    foreach column [list time $edge v(vref) {*}[lmap node $nodes {string cat v( $node )}]] {
        if {![dict exists $data $column]} {
            error "$path has no column $column"
        }
    }
    set times [dict get $data time]
    set edges [measure::crossings $times [dict get $data $edge] [expr {0.5 * $vdd}] rise]
    if {[llength $edges] != 1} {
        error "$edge rises [llength $edges] times in $path"
    }
    set from [lindex $edges 0]
    set end [lindex $times end]
    set target [measure::average $times [dict get $data v(vref)] [expr {$end - $window}] $end]
    set taus {}
    set settles {}
    foreach node $nodes {
        set values [dict get $data v($node)]
        lappend taus [time_constant $times $values $target $from $share $settled_share]
        lappend settles [settle_time $times $values $target $from $band]
    }
    set offset [expr {[lindex [dict get $data v(vctrl)] end] - $target}]
    return [list [measure::worst_high $taus] [measure::worst_high $settles] $target $offset]
}

# the worse time constant and settling time of several runs, each the list that
# measure_run returns
proc preset::worst {runs} {
    if {[llength $runs] == 0} {
        error "no runs to pick from"
    }
    set taus [lmap run $runs {lindex $run 0}]
    set settles [lmap run $runs {lindex $run 1}]
    return [list [measure::worst_high $taus] [measure::worst_high $settles]]
}

# the controller's entries from power-down in Icarus: what the testbench printed
proc preset::controller_entries {} {
    foreach tool {iverilog vvp} {
        if {[auto_execok $tool] eq ""} {
            error "$tool is not on PATH"
        }
    }
    set sources [lsort [glob -nocomplain -directory [file join $hokan::root rtl] *.sv]]
    if {[llength $sources] == 0} {
        error "no SystemVerilog file in rtl/"
    }
    set image [file join [hokan::workdir] entry.vvp]
    file delete -force $image
    set tb [file join $hokan::root rtl tb]
    if {[catch {exec iverilog -g2012 -I $tb -o $image {*}$sources \
            [file join $tb hokan_ctrl_entry_tb.sv] 2>@1} message]} {
        error "iverilog failed: $message"
    }
    if {[catch {exec vvp -n $image 2>@1} output]} {
        error "vvp failed: $output"
    }
    return $output
}

# the fewest logic cycles from pd_n to the release over the three entries that close the
# loop from power-down, each printed once, with no error
proc preset::entry_cycles {output} {
    foreach line [split $output \n] {
        if {[string match entry_error* $line] && ![regexp {^entry_errors = 0$} $line]} {
            error "the entry testbench reports: [string trim $line]"
        }
    }
    if {[llength [regexp -all -line -inline {^entry_errors = 0$} $output]] != 1} {
        error "the entry testbench printed no error count of 0"
    }
    set counts {}
    foreach name {locked band_hold overrides} {
        set found [regexp -all -line -inline "^entry_cycles_$name = (.*)\$" $output]
        if {[llength $found] != 2} {
            error "the entry testbench printed [expr {[llength $found] / 2}] entry_cycles_$name lines, not one"
        }
        set value [string trim [lindex $found 1]]
        if {![string is digit -strict $value] || $value == 0} {
            error "entry_cycles_$name is not a count of cycles: $value"
        }
        lappend counts [scan $value %d]
    }
    return [measure::worst_low $counts]
}

# times of the power-up release run for a count of logic cycles: pd_n's edge, the release,
# and the reference edges from the first free cycle's to the one after the late cycle
proc preset::release_plan {cycles} {
    variable entry_fref
    variable flop_delay
    variable entry_start
    variable free_cycles
    set period [expr {1.0 / $entry_fref}]
    # a logic cycle is two reference periods, and the flops fire after a falling edge
    set pd [expr {($entry_start + 0.5) * $period + $flop_delay}]
    set release [expr {$pd + 2 * $cycles * $period}]
    set first [expr {$entry_start + 2 * $cycles + 1}]
    set edges {}
    for {set k 0} {$k <= $free_cycles + 1} {incr k} {
        lappend edges [expr {($first + $k) * $period}]
    }
    return [list $pd $release $edges]
}

# bias, detector, pump, filter and the varactors as a capacitor; with powerup set pd_n rises
# at pd from 0 V on the filter, otherwise the IP runs from its operating point in preset
proc preset::release_deck {powerup plan data} {
    variable code
    variable lead_cycles
    variable free_cycles
    variable late
    variable release_tmax
    lassign $plan pd release edges
    set vdd [hokan::need_env SIGNOFF_VDD]
    set period [expr {[lindex $edges 1] - [lindex $edges 0]}]
    set edge 50e-12
    set bits [lmap bit {2 1 0} {expr {($code >> $bit) & 1 ? "{vdd}" : "0"}}]
    set start [expr {[lindex $edges 0] - $lead_cycles * $period}]
    set points [list 0 0]
    for {set k -$lead_cycles} {$k <= $free_cycles + 1} {incr k} {
        set rise [expr {[lindex $edges 0] + $k * $period + ($k == $free_cycles ? $late : 0.0)}]
        set fall [expr {[lindex $edges 0] + ($k + 0.5) * $period}]
        lappend points [format %.6e $rise] 0 [format %.6e [expr {$rise + $edge}]] {{vdd}} \
            [format %.6e $fall] {{vdd}} [format %.6e [expr {$fall + $edge}]] 0
    }
    if {$powerup} {
        set pd_source "pwl(0 0 [format %.6e $pd] 0 [format %.6e [expr {$pd + $edge}]] {vdd})"
        set start_line ".ic v(vcp)=0 v(zero)=0 v(vctrl)=0"
    } else {
        set pd_source "{vdd}"
        set start_line "* from the operating point, preset holding vcp and the c1 node at vref"
    }
    set stop [expr {[lindex $edges end] + 0.1e-9}]
    set lines [list [hokan::head "* preset release [expr {$powerup ? "out of power-down" : "from the operating point"}]"]]
    lappend lines {*}[bias_lines "$pd_source"] \
        "vref_src ref_src 0 pulse(0 {vdd} [format %.6e $start] $edge $edge [format %.6e [expr {$period / 2 - $edge}]] [format %.6e $period])" \
        "rref ref_src ref 100" \
        "vfb_src fb_src 0 pwl([join $points])" \
        "rfb fb_src fb 100" \
        "vpreset preset_src 0 pwl(0 {vdd} [format %.6e $release] {vdd} [format %.6e [expr {$release + $edge}]] 0)" \
        "rpreset preset_src preset 1k" \
        "cw_preset preset 0 10f" \
        "xpfd vdd 0 ref fb preset up upb dn dnb refb pfd" \
        "cw_up up 0 4f" \
        "cw_upb upb 0 4f" \
        "cw_dn dn 0 4f" \
        "cw_dnb dnb 0 4f" \
        "* the loads of pll_core on the detector: the logic clock's flop, lock_det and the fb/2 flop" \
        "xref_half vdd 0 refb 0 clk_logic clk_logicb tspc_div2" \
        "cw_refb refb 0 4f" \
        "cw_clk_logic clk_logic 0 12f" \
        {*}[hokan::lock_det_lines] \
        "xfb_half vdd 0 fb 0 fb_half fb_halfb tspc_div2" \
        "cw_fb fb 0 8f" \
        "cw_fb_half fb_half 0 12f" \
        "* the two flops start in one state, so that both runs start alike" \
        ".ic v(xref_half.n3)=0 v(xref_half.a)=$vdd v(xref_half.b)=$vdd" \
        ".ic v(xfb_half.n3)=0 v(xfb_half.a)=$vdd v(xfb_half.b)=$vdd" \
        "vcode2 icp2 0 [lindex $bits 0]" \
        "vcode1 icp1 0 [lindex $bits 1]" \
        "vcode0 icp0 0 [lindex $bits 2]" \
        "xcp vdd 0 up upb dn dnb icp2 icp1 icp0 preset vref ib_cp ib_amp vcp zero cp" \
        "* the pump's charge into the filter" \
        "vsense vcp vcp_filter 0" \
        "xlf vcp_filter vctrl 0 zero loop_filter" \
        "* c3: the varactors of the vco and ilfd and the vco's c5" \
        "xc3 vctrl 0 cap_cmim w=31.6u l=31.6u m=1" \
        "cw_vctrl vctrl 0 15f" \
        $start_line \
        ".tran 10p [format %.6e $stop] 0 [format %.4e $release_tmax]" \
        ".control" "set num_threads=1" "run" "set wr_singlescale" "set wr_vecnames" \
        "wrdata $data i(vsense) v(vcp) v(xcp.pgate) v(xcp.vdum)" ".endc" ".end"
    return [join $lines \n]
}

# the pump's charge into the filter over each cycle: from before ahead of one reference
# edge to before ahead of the next
proc preset::cycle_charges {times currents edges before} {
    measure::check_series $times $currents
    if {[llength $edges] < 2} {
        error "need two reference edges or more"
    }
    set charges {}
    for {set k 1} {$k < [llength $edges]} {incr k} {
        set from [expr {[lindex $edges $k-1] - $before}]
        set to [expr {[lindex $edges $k] - $before}]
        if {$to <= $from} {
            error "reference edges must rise"
        }
        if {$from < [lindex $times 0] || $to > [lindex $times end]} {
            error "a charge window lies outside the run"
        }
        lappend charges [expr {[measure::average $times $currents $from $to] * ($to - $from)}]
    }
    return $charges
}

# the largest change that starting out of power-down makes to the charge of any free
# cycle, against the run from the operating point, as a phase error at the pump current;
# each list holds the free cycles' charges and then the late cycle's, and the held run's
# late cycle less its last free cycle is the pump current times late
proc preset::powerup_error {powered held late} {
    if {[llength $powered] != [llength $held] || [llength $held] < 2} {
        error "need the same count of cycles, two or more, from each run"
    }
    set current [expr {([lindex $held end] - [lindex $held end-1]) / $late}]
    if {$current <= 0} {
        error "the late cycle adds no charge: [format %.4g $current] A"
    }
    set errors [lmap a [lrange $powered 0 end-1] b [lrange $held 0 end-1] {expr {($a - $b) / $current}}]
    set worst [lindex $errors 0]
    foreach e $errors {
        if {abs($e) > abs($worst)} {
            set worst $e
        }
    }
    return [list $worst $current $errors]
}

# one release run: its charges and, over the 10 ns before the release, pgate and vdum less vcp
proc preset::release_run {name powerup plan} {
    variable before
    set file [file join [hokan::workdir] $name.dat]
    file delete -force $file
    hokan::run $name [release_deck $powerup $plan $file]
    set data [hokan::columns $file]
    foreach column {time i(vsense) v(vcp) v(xcp.pgate) v(xcp.vdum)} {
        if {![dict exists $data $column]} {
            error "$file has no column $column"
        }
    }
    lassign $plan pd release edges
    set times [dict get $data time]
    set charges [cycle_charges $times [dict get $data i(vsense)] $edges $before]
    set from [expr {$release - 10e-9}]
    set pgate [measure::average $times [dict get $data v(xcp.pgate)] $from $release]
    set dummy [expr {[measure::average $times [dict get $data v(xcp.vdum)] $from $release] \
        - [measure::average $times [dict get $data v(vcp)] $from $release]}]
    return [list $charges $pgate $dummy]
}

proc preset::main {} {
    variable starts
    set vdd [hokan::need_env SIGNOFF_VDD]
    set runs {}
    foreach start $starts name {low high} {
        set file [file join [hokan::workdir] $name.dat]
        file delete -force $file
        hokan::run $name [deck $start $file]
        set run [measure_run $file $vdd]
        lappend runs $run
        lassign $run tau settle target offset
        puts [format "preset_tau_%s_us = %.4f" $name [expr {1e6 * $tau}]]
        puts [format "preset_settle_%s_us = %.4f" $name [expr {1e6 * $settle}]]
        puts [format "vctrl_offset_%s_mv = %.2f" $name [expr {1e3 * $offset}]]
    }
    lassign [worst $runs] tau settle
    puts [format "vref_v = %.4f" $target]
    puts [format "preset_tau_us = %.4f" [expr {1e6 * $tau}]]
    puts [format "preset_settle_us = %.4f" [expr {1e6 * $settle}]]

    # out of power-down preset is already high, so vref starts with the nodes at 0 V
    set file [file join [hokan::workdir] powerup.dat]
    file delete -force $file
    hokan::run powerup [deck 0 $file 1]
    lassign [measure_run $file $vdd v(pd_n)] tau settle
    puts [format "powerup_tau_us = %.4f" [expr {1e6 * $tau}]]
    puts [format "powerup_settle_us = %.4f" [expr {1e6 * $settle}]]

    # the first free cycles out of power-down, released at the controller's own time,
    # against the same release from the operating point
    variable late
    set cycles [entry_cycles [controller_entries]]
    set plan [release_plan $cycles]
    lassign [release_run powered 1 $plan] powered pgate dummy
    lassign [release_run held 0 $plan] held pgate_held -
    lassign [powerup_error $powered $held $late] worst current errors
    puts "entry_cycles = $cycles"
    puts [format "entry_release_us = %.4f" [expr {1e6 * ([lindex $plan 1] - [lindex $plan 0])}]]
    puts [format "powerup_first_ps = %.2f" [expr {1e12 * [lindex $errors 0]}]]
    puts [format "powerup_release_signed_ps = %.2f" [expr {1e12 * $worst}]]
    puts [format "powerup_release_ps = %.2f" [expr {1e12 * abs($worst)}]]
    puts [format "release_icp_ma = %.4f" [expr {1e3 * $current}]]
    puts [format "powerup_pgate_mv = %.1f" [expr {1e3 * ($pgate - $pgate_held)}]]
    puts [format "powerup_dummy_mv = %.1f" [expr {1e3 * $dummy}]]
}
