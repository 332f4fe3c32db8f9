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
    lappend lines \
        "vdd vdd 0 {vdd}" \
        "vpd pd_src 0 $pd" \
        "rpd pd_src pd_n 1k" \
        "xbias vdd 0 pd_n ib_cp ib_vco ib_ilfd ib_buf ib_amp vref bias_gen" \
        "xrvco ib_vco 0 0 rppd w=1u l=38u b=0" \
        "xrilfd ib_ilfd 0 0 rppd w=1u l=38u b=0" \
        "xrbuf ib_buf 0 0 rppd w=1u l=38u b=0" \
        "cw_ib_cp ib_cp 0 22f" \
        "cw_ib_amp ib_amp 0 22f" \
        "cw_vref vref 0 20f" \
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
}
