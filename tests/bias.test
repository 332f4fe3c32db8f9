# bias bench measurements on waveforms with known answers

source [file join [file dirname [file dirname [file normalize [info script]]]] bench bias.tcl]

# first-order rise from 0 to final, starting at delay with time constant tau, sampled every step
proc exponential {final delay tau count step} {
    set times {}
    set values {}
    for {set i 0} {$i <= $count} {incr i} {
        set t [expr {$i * $step}]
        lappend times $t
        lappend values [expr {$t < $delay ? 0.0 : $final * (1 - exp(-($t - $delay) / $tau))}]
    }
    return [list $times $values]
}

test settle-exponential {a first-order rise enters a 5 % band after 3 time constants} -body {
    lassign [exponential 50e-6 100e-9 40e-9 10000 0.1e-9] t v
    set settled [bias::settle_time $t $v 50e-6 0.05 50e-9]
    expr {abs($settled - (100e-9 + 40e-9 * log(20))) < 0.2e-9}
} -result 1

test settle-overshoot {an overshoot that leaves the band late counts} -body {
    set t {0 1 2 3 4 5 6 7 8}
    set v {0 50 56 50 50 50 44 50 50}
    bias::settle_time $t $v 50 0.05 0
} -result 6

test settle-already {a waveform inside its band from the start settles at from} -body {
    bias::settle_time {0 1 2 3} {50 50.5 49.8 50} 50 0.05 1
} -result 1

test settle-never {a waveform that ends outside its band fails} -body {
    bias::settle_time {0 1 2 3} {0 10 20 30} 50 0.05 0
} -returnCodes error -match glob -result {*ends outside*}

test settle-garbled {a garbled sample fails} -body {
    bias::settle_time {0 1 2} {0 x 50} 50 0.05 0
} -returnCodes error -match glob -result {*non-number*}

test start-slowest-second {the slower output sets the start time} -body {
    lassign [exponential 50e-6 100e-9 20e-9 5000 0.2e-9] t fast
    lassign [exponential 40e-6 100e-9 60e-9 5000 0.2e-9] t slow
    set start [bias::start_time $t [list $fast $slow] {50e-6 40e-6} 0.05 50e-9 100e-9]
    expr {abs($start - 60e-9 * log(20)) < 0.5e-9}
} -result 1

test start-slowest-first {the same outputs in the other order give the same start time} -body {
    lassign [exponential 50e-6 100e-9 20e-9 5000 0.2e-9] t fast
    lassign [exponential 40e-6 100e-9 60e-9 5000 0.2e-9] t slow
    set start [bias::start_time $t [list $slow $fast] {40e-6 50e-6} 0.05 50e-9 100e-9]
    expr {abs($start - 60e-9 * log(20)) < 0.5e-9}
} -result 1

test start-unpaired {a missing final value fails} -body {
    bias::start_time {0 1} {{0 1} {0 1}} {1} 0.05 0 0
} -returnCodes error -match glob -result {*one final value*}

test level-window {the level is the mean over the window that ends at the time} -body {
    set data [dict create time {0 1 2 3 4} i(vx) {0 0 10 10 30}]
    list [bias::level $data i(vx) 3 1] [bias::level $data i(vx) 4 2]
} -result {10.0 15.0}

test level-missing-column {a missing column fails} -body {
    bias::level [dict create time {0 1} i(vx) {0 1}] i(vy) 1 1
} -returnCodes error -match glob -result {no column*}
