# tspc bench measurements on waveforms with known answers

source [file join [file dirname [file dirname [file normalize [info script]]]] bench tspc.tcl]

# square wave of period, from 0 to top, with linear edges of rise, sampled every step
proc square {period top rise count step {delay 0.0}} {
    set times {}
    set values {}
    for {set i 0} {$i <= $count} {incr i} {
        set t [expr {$i * $step}]
        set phase [expr {fmod($t - $delay + 10 * $period, $period)}]
        if {$phase < $rise} {
            set v [expr {$top * $phase / $rise}]
        } elseif {$phase < 0.5 * $period} {
            set v $top
        } elseif {$phase < 0.5 * $period + $rise} {
            set v [expr {$top * (1 - ($phase - 0.5 * $period) / $rise)}]
        } else {
            set v 0.0
        }
        lappend times $t
        lappend values $v
    }
    return [list $times $values]
}

proc edge_times {period delay rise count} {
    set times {}
    for {set i 0} {$i < $count} {incr i} {
        lappend times [expr {$delay + $i * $period + 0.5 * $rise}]
    }
    return $times
}

proc near {a b {tolerance 1e-15}} {
    expr {abs($a - $b) < $tolerance}
}

test rising-edges-timed {rising edges are timed at the middle of a full swing} -body {
    lassign [square 1e-9 1.2 100e-12 2000 1e-12 0.2e-9] t v
    set found [measure::rising_edges $t $v 0.24 0.96]
    set expected [edge_times 1e-9 0.2e-9 100e-12 2]
    list [llength $found] [near [lindex $found 0] [lindex $expected 0]] [near [lindex $found 1] [lindex $expected 1]]
} -result {2 1 1}

test rising-edges-not-falling {a falling edge is never taken for a rising one} -body {
    lassign [square 1e-9 1.2 100e-12 1000 1e-12 0.2e-9] t v
    set inverted [lmap x $v {expr {1.2 - $x}}]
    set found [measure::rising_edges $t $inverted 0.24 0.96]
    near [lindex $found 0] 0.75e-9
} -result 1

test rising-edges-short-swing {a wave that never reaches the high level has no edges} -body {
    lassign [square 1e-9 0.9 100e-12 3000 1e-12] t v
    measure::rising_edges $t $v 0.24 0.96
} -result {}

test rising-edges-bad-levels {levels in the wrong order fail} -body {
    measure::rising_edges {0 1} {0 1} 0.9 0.2
} -returnCodes error -match glob -result {*low < high*}

test rising-edges-garbled {a garbled sample fails} -body {
    measure::rising_edges {0 1 2} {0 x 1} 0.2 0.8
} -returnCodes error -match glob -result {*non-number*}

test halves-by-two {q edges every two clock periods pass} -body {
    set clk [edge_times 1e-9 0 0 40]
    set q [edge_times 2e-9 0.1e-9 0 20]
    measure::halves $clk $q 4e-9
} -result 1

test halves-by-one {q at the clock frequency fails} -body {
    measure::halves [edge_times 1e-9 0 0 40] [edge_times 1e-9 0.1e-9 0 40] 4e-9
} -result 0

test halves-by-four {q at a quarter of the clock fails} -body {
    measure::halves [edge_times 1e-9 0 0 40] [edge_times 4e-9 0.1e-9 0 10] 4e-9
} -result 0

test halves-missed-edge {one q period of three clock periods fails} -body {
    set q [edge_times 2e-9 0.1e-9 0 20]
    set q [lreplace $q 8 8 [expr {[lindex $q 8] + 1e-9}]]
    measure::halves [edge_times 1e-9 0 0 40] $q 4e-9
} -result 0

test halves-stopped {q that stops toggling before the end fails} -body {
    measure::halves [edge_times 1e-9 0 0 40] [edge_times 2e-9 0.1e-9 0 12] 4e-9
} -result 0

test halves-short-clock {a clock with too few edges is an error, not a fail} -body {
    measure::halves [edge_times 1e-9 0 0 8] [edge_times 2e-9 0.1e-9 0 4] 0
} -returnCodes error -match glob -result {*too few*}

test charge-pulses {positive current pulses of 10 fC each read 10 fC a period} -body {
    set t {}
    set i {}
    # triangles of 100 uA peak and 200 ps base every ns, with negative returns between
    for {set k 0} {$k <= 10000} {incr k} {
        set time [expr {$k * 1e-12}]
        set phase [expr {fmod($time, 1e-9)}]
        if {$phase < 200e-12} {
            set current [expr {100e-6 * (1 - abs($phase - 100e-12) / 100e-12)}]
        } elseif {$phase >= 500e-12 && $phase < 700e-12} {
            set current [expr {-100e-6 * (1 - abs($phase - 600e-12) / 100e-12)}]
        } else {
            set current 0.0
        }
        lappend t $time
        lappend i $current
    }
    set charge [tspc::charge_per_period $t $i 1e-9 9e-9 8]
    expr {abs($charge / 10e-15 - 1) < 0.005}
} -result 1

test charge-bad-periods {a period count of zero fails} -body {
    tspc::charge_per_period {0 1 2} {0 1 0} 0 2 0
} -returnCodes error -match glob -result {*positive period count*}

test charge-garbled {a garbled current fails} -body {
    tspc::charge_per_period {0 1 2} {0 nan? 0} 0 2 1
} -returnCodes error -match glob -result {*non-number*}

# rst high, falling through 0.6 V at 1 ns, and q that holds 1.2 V then falls with a 40 ps
# edge centred at release plus delay
proc reset_waves {delay {dip {}}} {
    set times {}
    set rst {}
    set q {}
    for {set i 0} {$i <= 3000} {incr i} {
        set t [expr {$i * 1e-12}]
        lappend times $t
        lappend rst [expr {$t < 0.975e-9 ? 1.2 : ($t < 1.025e-9 ? 1.2 * (1.025e-9 - $t) / 50e-12 : 0.0)}]
        set centre [expr {1e-9 + $delay}]
        set v [expr {$t < $centre - 20e-12 ? 1.2 : ($t < $centre + 20e-12 ? 1.2 * ($centre + 20e-12 - $t) / 40e-12 : 0.0)}]
        if {$dip ne "" && abs($t - $dip) < 10e-12} {
            set v 0.7
        }
        lappend q $v
    }
    return [list $times $rst $q]
}

test release-delay-known {the delay runs from rst through the middle to q through the middle} -body {
    lassign [reset_waves 350e-12] t rst q
    format %.1f [expr {[tspc::release_delay $t $rst $q 0.6] * 1e12}]
} -result 350.0

test release-delay-longer {a later q edge reads longer, not as the first clock edge} -body {
    lassign [reset_waves 670e-12] t rst q
    format %.1f [expr {[tspc::release_delay $t $rst $q 0.6] * 1e12}]
} -result 670.0

test release-delay-rising {a q that rises after the release counts as its first edge} -body {
    lassign [reset_waves 200e-12] t rst q
    set inverted [lmap v $q {expr {1.2 - $v}}]
    format %.1f [expr {[tspc::release_delay $t $rst $inverted 0.6] * 1e12}]
} -result 200.0

test release-delay-still {q that never moves after the release fails} -body {
    lassign [reset_waves 5e-9] t rst q
    tspc::release_delay $t $rst $q 0.6
} -returnCodes error -match glob -result {*never moves*}

test release-delay-no-release {rst that never falls fails} -body {
    lassign [reset_waves 350e-12] t rst q
    tspc::release_delay $t [lrepeat [llength $t] 1.2] $q 0.6
} -returnCodes error -match glob -result {*0 times*}

test held-high-holds {q at 1.2 V until the release is held} -body {
    lassign [reset_waves 350e-12] t rst q
    tspc::held_high $t $q 0.96 0.1e-9 1e-9
} -result 1

test held-high-dip {a dip to 0.7 V inside the window is not held} -body {
    lassign [reset_waves 350e-12 0.5e-9] t rst q
    tspc::held_high $t $q 0.96 0.1e-9 1e-9
} -result 0

test held-high-dip-outside {a dip after the window does not count} -body {
    lassign [reset_waves 350e-12 2.5e-9] t rst q
    tspc::held_high $t $q 0.96 0.1e-9 1e-9
} -result 1

test held-high-window {a window outside the waveform fails} -body {
    lassign [reset_waves 350e-12] t rst q
    tspc::held_high $t $q 0.96 0.1e-9 5e-9
} -returnCodes error -match glob -result {*outside the waveform*}

test held-high-garbled {a garbled sample fails} -body {
    tspc::held_high {0 1 2} {1.2 x 1.2} 0.96 0 2
} -returnCodes error -match glob -result {*non-number*}
