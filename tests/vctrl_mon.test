# control-voltage monitor bench measurements on waveforms with known answers

source [file join [file dirname [file dirname [file normalize [info script]]]] bench vctrl_mon.tcl]

# vctrl through the corner levels in turn at 1 V/s, sampled every 0.1 ms, and the two flags of an
# ideal window comparator on it: vc_high sets above high and releases below high - high_band,
# vc_low sets below low and releases above low + low_band
proc window_ramp {levels high high_band low low_band} {
    set times {}
    set vctrl {}
    set flag_high {}
    set flag_low {}
    set state_high 0
    set state_low 0
    set t 0.0
    foreach from [lrange $levels 0 end-1] to [lrange $levels 1 end] {
        set count [expr {int(round(abs($to - $from) / 1e-4))}]
        for {set i 0} {$i < $count} {incr i} {
            set v [expr {$from + ($to - $from) * $i / $count}]
            if {$v > $high} {
                set state_high 1
            } elseif {$v < $high - $high_band} {
                set state_high 0
            }
            if {$v < $low} {
                set state_low 1
            } elseif {$v > $low + $low_band} {
                set state_low 0
            }
            lappend times $t
            lappend vctrl $v
            lappend flag_high [expr {1.2 * $state_high}]
            lappend flag_low [expr {1.2 * $state_low}]
            set t [expr {$t + 1e-4}]
        }
    }
    lappend times $t
    lappend vctrl [lindex $levels end]
    lappend flag_high [lindex $flag_high end]
    lappend flag_low [lindex $flag_low end]
    return [list $times $vctrl $flag_high $flag_low]
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

proc found {levels high high_band low low_band} {
    lassign [window_ramp $levels $high $high_band $low $low_band] t v h l
    vctrl_mon::thresholds $t $v $h $l 0.6 [lindex $t end]
}

test thresholds-up-first {set levels and releases of both flags, vctrl rising first} -body {
    set f [found {0.6 1.2 0 0.6} 0.95 0.010 0.25 0.020]
    list [near [dict get $f high] 0.95 2e-4] [near [dict get $f high_release] 0.94 2e-4] \
        [near [dict get $f low] 0.25 2e-4] [near [dict get $f low_release] 0.27 2e-4] \
        [near [dict get $f hysteresis] 0.010 4e-4]
} -result {1 1 1 1 1}

test thresholds-down-first {the same comparator with vctrl falling first gives the same levels} -body {
    set f [found {0.6 0 1.2 0.6} 0.95 0.010 0.25 0.020]
    list [near [dict get $f high] 0.95 2e-4] [near [dict get $f high_release] 0.94 2e-4] \
        [near [dict get $f low] 0.25 2e-4] [near [dict get $f low_release] 0.27 2e-4] \
        [near [dict get $f hysteresis] 0.010 4e-4]
} -result {1 1 1 1 1}

test hysteresis-low-smaller {the smaller hysteresis is the low flag's when it is the smaller} -body {
    set f [found {0.6 1.2 0 0.6} 0.95 0.030 0.25 0.006]
    near [dict get $f hysteresis] 0.006 4e-4
} -result 1

test hysteresis-high-smaller {the smaller hysteresis is the high flag's when it is the smaller} -body {
    set f [found {0.6 1.2 0 0.6} 0.95 0.006 0.25 0.030]
    near [dict get $f hysteresis] 0.006 4e-4
} -result 1

test thresholds-swapped-flag {a high flag that sets on a falling vctrl fails} -body {
    lassign [window_ramp {0.6 1.2 0 0.6} 0.95 0.01 0.25 0.02] t v h l
    vctrl_mon::thresholds $t $v $l $h 0.6 [lindex $t end]
} -returnCodes error -match glob -result {*vc_high rises while vctrl moves the wrong way*}

test thresholds-never-set {a low flag that never sets fails} -body {
    lassign [window_ramp {0.6 1.2 0.3 0.6} 0.95 0.01 0.25 0.02] t v h l
    vctrl_mon::thresholds $t $v $h $l 0.6 [lindex $t end]
} -returnCodes error -match glob -result {*vc_low rises 0 and falls 0 times*}

test thresholds-chatter {a flag that sets twice on the ramp fails} -body {
    lassign [window_ramp {0.6 1.2 0 1.2 0.6} 0.95 0.01 0.25 0.02] t v h l
    vctrl_mon::thresholds $t $v $h $l 0.6 [lindex $t end]
} -returnCodes error -match glob -result {*vc_high rises 2 and falls 2 times*}

test thresholds-window-end {edges after the end of the ramp window are left out} -body {
    lassign [window_ramp {0.6 1.2 0 0.6 1.2} 0.95 0.01 0.25 0.02] t v h l
    set end [lindex $t [expr {int(round(2.4 / 1e-4))}]]
    set f [vctrl_mon::thresholds $t $v $h $l 0.6 $end]
    near [dict get $f high] 0.95 2e-4
} -result 1

test thresholds-garbled {a garbled sample fails} -body {
    lassign [window_ramp {0.6 1.2 0 0.6} 0.95 0.01 0.25 0.02] t v h l
    lset v 100 nan?
    vctrl_mon::thresholds $t $v $h $l 0.6 [lindex $t end]
} -returnCodes error -match glob -result {*non-number*}

test thresholds-empty {an empty ramp fails} -body {
    vctrl_mon::thresholds {} {} {} {} 0.6 1
} -returnCodes error -match glob -result {*too few samples*}

test columns-missing {a ramp data file that is missing fails} -body {
    hokan::columns [file join [file dirname [info script]] cases no_such_ramp.dat]
} -returnCodes error -match glob -result {no data file*}

test settled-exponential {an exponential 40 time constants on reads its final value} -body {
    set t {}
    set v {}
    for {set i 0} {$i <= 4000} {incr i} {
        lappend t [expr {$i * 1e-9}]
        lappend v [expr {1.2 - 0.6 * exp(-$i * 1e-9 / 0.1e-6)}]
    }
    near [vctrl_mon::settled $t $v 0.5e-6 2e-3] 1.2 1e-6
} -result 1

test settled-moving {a level still moving fails} -body {
    set t {}
    set v {}
    for {set i 0} {$i <= 4000} {incr i} {
        lappend t [expr {$i * 1e-9}]
        lappend v [expr {0.6 + 0.1e6 * $i * 1e-9}]
    }
    vctrl_mon::settled $t $v 0.5e-6 2e-3
} -returnCodes error -match glob -result {*still moves 50.0 mV*}

test settled-short {a run shorter than two windows fails} -body {
    vctrl_mon::settled {0 1e-7 2e-7} {1 1 1} 0.5e-6 2e-3
} -returnCodes error -match glob -result {*outside the waveform*}

test margins-known {margins of known thresholds and rails, the high window edge the worse} -body {
    lmap m [vctrl_mon::margins 0.95 0.2 1.15 0.05] {format %.3f $m}
} -result {0.200 0.150 0.050}

test margins-other-order {the low window edge is the worse} -body {
    lmap m [vctrl_mon::margins 1.0 0.26 1.15 0.05] {format %.3f $m}
} -result {0.150 0.210 0.040}

test margins-signs {a threshold beyond its rail gives a negative margin} -body {
    lmap m [vctrl_mon::margins 1.2 0.02 1.15 0.05] {format %.3f $m}
} -result {-0.050 -0.030 0.280}

test margins-garbled {a missing rail fails} -body {
    vctrl_mon::margins 0.95 0.25 {} 0.05
} -returnCodes error -match glob -result {*needs numbers*}

test current-known {supply current is the mean of the sense current} -body {
    format %.3e [vctrl_mon::supply_current {0 1 2 3} {4e-6 4e-6 2e-6 2e-6} 0 3]
} -result 3.000e-06

test off-level-both {the off level is the higher of the two outputs, in either order} -body {
    list [vctrl_mon::off_level {0 1 2 3} {0.0 0.2 0.0 0.0} {0.0 0.0 0.1 0.0} 0 3] \
        [vctrl_mon::off_level {0 1 2 3} {0.0 0.0 0.1 0.0} {0.0 0.2 0.0 0.0} 0 3]
} -result {0.2 0.2}

test off-level-window {samples outside the power-down window are left out} -body {
    vctrl_mon::off_level {0 1 2 3 4} {1.2 0.0 0.01 0.0 1.2} {0 0 0 0 0} 1 3
} -result 0.01

test off-level-empty {a power-down window without samples fails} -body {
    vctrl_mon::off_level {0 1 2 3} {0 0 0 0} {0 0 0 0} 5 6
} -returnCodes error -match glob -result {*too few samples*}

test flagged-high {the high rail run flags vc_high alone} -body {
    list [vctrl_mon::flagged 1.19 0.01 1.2 high] [vctrl_mon::flagged 1.19 0.01 1.2 low]
} -result {1 0}

test flagged-low {the low rail run flags vc_low alone} -body {
    list [vctrl_mon::flagged 0.01 1.19 1.2 low] [vctrl_mon::flagged 0.01 1.19 1.2 high]
} -result {1 0}

test flagged-both {both flags set at once is no pass} -body {
    list [vctrl_mon::flagged 1.19 1.19 1.2 high] [vctrl_mon::flagged 1.19 1.19 1.2 low]
} -result {0 0}

test flagged-between {a flag halfway between the logic levels fails} -body {
    vctrl_mon::flagged 0.6 0.01 1.2 high
} -returnCodes error -match glob -result {*between the logic levels*}

test flagged-garbled {a missing flag level fails} -body {
    vctrl_mon::flagged {} 0.01 1.2 high
} -returnCodes error -match glob -result {*must be a number*}
