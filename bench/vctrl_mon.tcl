# control-voltage monitor bench: thresholds and hysteresis on a slow ramp, and the pump's rails

namespace eval vctrl_mon {
    variable source_ohm 1000
    variable edge 50e-12
    # the window that the monitor must never flag
    variable window_low 0.3
    variable window_high 0.9
    # ramp of vctrl after a hold at 0.6 V: up to vdd, down to 0 and back to 0.6 V
    variable hold 2e-6
    variable rate 0.02e6
    # power-down at the end with vctrl at each rail in turn
    variable off_time 2e-6
    variable ramp_step 20e-9
    # pump runs: up or dn held on from vctrl at 0.6 V
    variable rail_time 4e-6
    variable rail_step 5e-9
    variable rail_window 0.5e-6
    variable rail_drift 2e-3
    variable code 1
}

# kit inverter of the controller's input and its wire, on each output
proc vctrl_mon::loads {} {
    set lines {}
    foreach net {vc_high vc_low} {
        lappend lines \
            "xload_p_$net ${net}_b $net vdd vdd sg13_lv_pmos w=1.12u l=0.13u" \
            "xload_n_$net ${net}_b $net 0 0 sg13_lv_nmos w=0.74u l=0.13u" \
            "cw_$net $net 0 20f" \
            "cw_${net}_b ${net}_b 0 2f"
    }
    return [join $lines \n]
}

proc vctrl_mon::control {data stop step vectors} {
    return [join [list ".control" "set num_threads=1" "set wr_singlescale" "set wr_vecnames" \
        "tran [format %.4e [expr {$step / 10}]] [format %.4e $stop] 0 [format %.4e $step]" \
        "wrdata $data $vectors" ".endc" ".end"] \n]
}

# corner points of the vctrl ramp and the pd_n waveform, the stop time and the end of the ramp
proc vctrl_mon::ramp_points {vdd} {
    variable hold
    variable rate
    variable off_time
    variable edge
    set top [expr {$hold + ($vdd - 0.6) / $rate}]
    set bottom [expr {$top + $vdd / $rate}]
    set back [expr {$bottom + 0.6 / $rate}]
    set high [expr {$back + $hold}]
    set low [expr {$high + $off_time}]
    set stop [expr {$low + $off_time}]
    set vctrl [list 0 0.6 $hold 0.6 $top $vdd $bottom 0 $back 0.6 [expr {$back + $hold / 2}] 0.6 \
        $high $vdd $low $vdd [expr {$low + $off_time / 2}] 0]
    set pd_n [list 0 $vdd $back $vdd [expr {$back + $edge}] 0]
    return [list $vctrl $pd_n $stop $back]
}

proc vctrl_mon::pwl {points} {
    return "pwl([join [lmap value $points {format %.6e $value}]])"
}

# the ramp deck: the monitor alone on its own supply, vctrl and pd_n through real sources
proc vctrl_mon::ramp_run {} {
    variable source_ohm
    variable ramp_step
    set vdd [hokan::need_env SIGNOFF_VDD]
    lassign [ramp_points $vdd] vctrl pd_n stop back
    set data [file join [hokan::workdir] ramp.dat]
    set text [join [list [hokan::head "* vctrl_mon thresholds on a slow ramp"] \
        "vdd vdd 0 {vdd}" \
        "vsense vdd vdd_mon 0" \
        "vctrl_src ctrl_src 0 [pwl $vctrl]" \
        "rctrl ctrl_src vctrl $source_ohm" \
        "* varactors of the vco and ilfd on vctrl" \
        "cvaractor vctrl 0 1p" \
        "vpd_src pd_src 0 [pwl $pd_n]" \
        "rpd pd_src pd_n $source_ohm" \
        "xmon vdd_mon 0 pd_n vctrl vc_high vc_low vctrl_mon" \
        [loads] \
        [control $data $stop $ramp_step "v(vctrl) v(vc_high) v(vc_low) i(vsense) v(pd_n)"]] \n]
    hokan::run ramp $text
    return [list $data $back]
}

# direction of vctrl about time t: 1 rising, -1 falling, from span either side
proc vctrl_mon::direction {times vctrl t span} {
    set before [measure::value_at $times $vctrl [expr {max($t - $span, [lindex $times 0])}]]
    set after [measure::value_at $times $vctrl [expr {min($t + $span, [lindex $times end])}]]
    if {$after == $before} {
        error "vctrl stands still at [format %.3g $t] s"
    }
    return [expr {$after > $before ? 1 : -1}]
}

# vctrl at each edge of one output within [0, to]: the output must rise exactly once and fall
# exactly once, and vctrl must move the way named by rise (up or down) at its rise and the
# other way at its fall; returns the levels at the rise and at the fall
proc vctrl_mon::edge_levels {times vctrl output level to rise name} {
    set inside [lmap t $times {expr {$t <= $to ? $t : [break]}}]
    set count [llength $inside]
    if {$count < 2} {
        error "$name: the ramp holds too few samples"
    }
    set vctrl [lrange $vctrl 0 $count-1]
    set output [lrange $output 0 $count-1]
    set rises [measure::crossings $inside $output $level rise]
    set falls [measure::crossings $inside $output $level fall]
    if {[llength $rises] != 1 || [llength $falls] != 1} {
        error "$name rises [llength $rises] and falls [llength $falls] times on the ramp, not once each"
    }
    set span [expr {([lindex $inside end] - [lindex $inside 0]) / $count * 4}]
    set want [dict get {up 1 down -1} $rise]
    if {[direction $inside $vctrl [lindex $rises 0] $span] != $want} {
        error "$name rises while vctrl moves the wrong way"
    }
    if {[direction $inside $vctrl [lindex $falls 0] $span] != -$want} {
        error "$name falls while vctrl moves the wrong way"
    }
    return [list [measure::value_at $inside $vctrl [lindex $rises 0]] [measure::value_at $inside $vctrl [lindex $falls 0]]]
}

# thresholds from the ramp's columns: the high flag's set level on a rising vctrl and its
# release on a falling one, the low flag's set level on a falling vctrl and its release on a
# rising one, and the smaller hysteresis
proc vctrl_mon::thresholds {times vctrl high low level to} {
    lassign [edge_levels $times $vctrl $high $level $to up vc_high] high_set high_release
    lassign [edge_levels $times $vctrl $low $level $to down vc_low] low_set low_release
    set hysteresis [measure::worst_low [list [expr {$high_set - $high_release}] [expr {$low_release - $low_set}]]]
    return [dict create high $high_set low $low_set high_release $high_release low_release $low_release hysteresis $hysteresis]
}

# mean supply current over [from, to]; the sense source's current flows from vdd into the cell
proc vctrl_mon::supply_current {times current from to} {
    return [measure::average $times $current $from $to]
}

# highest level of either output over [from, to]
proc vctrl_mon::off_level {times high low from to} {
    set inside [lmap t $times h $high l $low {expr {$t >= $from && $t <= $to ? max($h, $l) : [continue]}}]
    if {[llength $inside] < 2} {
        error "too few samples in power-down"
    }
    return [measure::worst_high $inside]
}

# pump with up (or dn) held on from 0.6 V, the filter, the varactors and the monitor on vctrl
proc vctrl_mon::rail_run {held} {
    variable source_ohm
    variable rail_time
    variable rail_step
    variable code
    set on [dict get {up {1 0} dn {0 1}} $held]
    set levels {}
    foreach bit $on {
        lappend levels [expr {$bit ? "{vdd}" : "0"}] [expr {$bit ? "0" : "{vdd}"}]
    }
    set bits [lmap bit {2 1 0} {expr {($code >> $bit) & 1 ? "{vdd}" : "0"}}]
    set data [file join [hokan::workdir] rail_$held.dat]
    set text [join [list [hokan::head "* pump rail with $held held on"] \
        "vdd vdd 0 {vdd}" \
        {*}[hokan::bias_lines] \
        "* detector outputs held through the detector's output resistance" \
        "vup_src up_src 0 [lindex $levels 0]" \
        "rup up_src up $source_ohm" \
        "vupb_src upb_src 0 [lindex $levels 1]" \
        "rupb upb_src upb $source_ohm" \
        "vdn_src dn_src 0 [lindex $levels 2]" \
        "rdn dn_src dn $source_ohm" \
        "vdnb_src dnb_src 0 [lindex $levels 3]" \
        "rdnb dnb_src dnb $source_ohm" \
        "vcode2 icp2 0 [lindex $bits 0]" \
        "vcode1 icp1 0 [lindex $bits 1]" \
        "vcode0 icp0 0 [lindex $bits 2]" \
        "vpreset preset_src 0 0" \
        "rpreset preset_src preset $source_ohm" \
        "xcp vdd 0 up upb dn dnb icp2 icp1 icp0 preset vref ib_cp ib_amp vcp zero cp" \
        "cw_vcp vcp 0 12f" \
        "xlf vcp vctrl 0 zero loop_filter" \
        "* varactors of the vco and ilfd on vctrl" \
        "xc3 vctrl 0 cap_cmim w=21.6u l=21.6u" \
        "cw_vctrl vctrl 0 15f" \
        "xmon vdd 0 vdd vctrl vc_high vc_low vctrl_mon" \
        [loads] \
        ".ic v(vcp)=0.6 v(vctrl)=0.6 v(zero)=0.6" \
        [control $data $rail_time $rail_step "v(vctrl) v(vc_high) v(vc_low)"]] \n]
    hokan::run rail_$held $text
    return $data
}

# settled level of a waveform: its mean over the last window, which must differ from the mean
# over the window before it by less than drift
proc vctrl_mon::settled {times values window drift} {
    set end [lindex $times end]
    set last [measure::average $times $values [expr {$end - $window}] $end]
    set before [measure::average $times $values [expr {$end - 2 * $window}] [expr {$end - $window}]]
    if {abs($last - $before) >= $drift} {
        error [format "vctrl still moves %.1f mV in the last %.2f us" [expr {($last - $before) * 1e3}] [expr {$window * 1e6}]]
    }
    return $last
}

# margins in volts: each rail beyond its threshold, and the window inside the thresholds
proc vctrl_mon::margins {high low rail_high rail_low} {
    variable window_low
    variable window_high
    foreach value [list $high $low $rail_high $rail_low] {
        if {![string is double -strict $value]} {
            error "a margin needs numbers, not $value"
        }
    }
    return [list [expr {$rail_high - $high}] [expr {$low - $rail_low}] \
        [measure::worst_low [list [expr {$high - $window_high}] [expr {$window_low - $low}]]]]
}

# 1 when the flag named by set is high and the other flag low at the end of a rail run, else 0;
# a level between the two thirds of the supply fails
proc vctrl_mon::flagged {high low vdd set} {
    set states {}
    foreach level [list $high $low] {
        if {![string is double -strict $level]} {
            error "a flag level must be a number, not $level"
        }
        if {$level > $vdd / 3 && $level < 2 * $vdd / 3} {
            error "a flag stands at [format %.3f $level] V, between the logic levels"
        }
        lappend states [expr {$level >= 2 * $vdd / 3}]
    }
    return [expr {$states eq [dict get {high {1 0} low {0 1}} $set]}]
}

# settled vctrl of a rail run, and whether the monitor flags it
proc vctrl_mon::rail {held} {
    variable rail_window
    variable rail_drift
    set columns [hokan::columns [rail_run $held]]
    set times [dict get $columns time]
    set level [settled $times [dict get $columns v(vctrl)] $rail_window $rail_drift]
    set set [dict get {up high dn low} $held]
    set flag [flagged [lindex [dict get $columns v(vc_high)] end] [lindex [dict get $columns v(vc_low)] end] \
        [hokan::need_env SIGNOFF_VDD] $set]
    return [list $level $flag]
}

proc vctrl_mon::main {} {
    variable hold
    variable off_time
    set vdd [hokan::need_env SIGNOFF_VDD]
    lassign [ramp_run] data back
    set columns [hokan::columns $data]
    set times [dict get $columns time]
    set found [thresholds $times [dict get $columns v(vctrl)] [dict get $columns v(vc_high)] \
        [dict get $columns v(vc_low)] [expr {$vdd / 2}] $back]
    set current [supply_current $times [dict get $columns i(vsense)] [expr {$hold / 2}] $hold]
    set off_from [expr {$back + $hold / 2}]
    set off [off_level $times [dict get $columns v(vc_high)] [dict get $columns v(vc_low)] $off_from [lindex $times end]]
    set off_current [supply_current $times [dict get $columns i(vsense)] $off_from [lindex $times end]]

    lassign [rail up] rail_high flag_high
    lassign [rail dn] rail_low flag_low
    lassign [margins [dict get $found high] [dict get $found low] $rail_high $rail_low] margin_high margin_low window

    puts [format "threshold_high_v = %.4f" [dict get $found high]]
    puts [format "threshold_low_v = %.4f" [dict get $found low]]
    puts [format "release_high_v = %.4f" [dict get $found high_release]]
    puts [format "release_low_v = %.4f" [dict get $found low_release]]
    puts [format "hysteresis_mv = %.2f" [expr {[dict get $found hysteresis] * 1e3}]]
    puts [format "current_ua = %.3f" [expr {$current * 1e6}]]
    puts [format "off_current_na = %.2f" [expr {$off_current * 1e9}]]
    puts [format "off_output_mv = %.1f" [expr {$off * 1e3}]]
    puts [format "rail_high_v = %.4f" $rail_high]
    puts [format "rail_low_v = %.4f" $rail_low]
    puts "rail_flagged = [expr {$flag_high && $flag_low}]"
    puts [format "margin_high_mv = %.1f" [expr {$margin_high * 1e3}]]
    puts [format "margin_low_mv = %.1f" [expr {$margin_low * 1e3}]]
    puts [format "window_margin_mv = %.1f" [expr {$window * 1e3}]]
}
