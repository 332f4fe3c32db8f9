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

# temperature runs

proc bias_case {name} {
    return [hokan::columns [file join $::here cases $name]]
}

test thermometer-right {a run that reads -40 C throughout passes} -body {
    bias::check_temperature [bias_case bias_cold.dat] -40
} -result {}

test thermometer-wrong {a run at -40 C taken for one at 125 C fails} -body {
    bias::check_temperature [bias_case bias_cold.dat] 125
} -returnCodes error -match glob -result {*read -40*}

test thermometer-missing {a run without a thermometer fails} -body {
    bias::check_temperature [dict create time {0 1} i(vib_cp) {0 1}] 27
} -returnCodes error -match glob -result {*no v(thermometer)*}

test thermometer-one-sample {one sample off the temperature fails} -body {
    bias::check_temperature [dict create time {0 1 2} v(thermometer) {27 27 27.5}] 27
} -returnCodes error -match glob -result {*read 27.5*}

test temperature-run-garbled {a run file with a short line fails} -body {
    bias_case bias_cold_garbled.dat
} -returnCodes error -match glob -result {*has 3 fields, not 4*}

test steady-known {the level of a settled output is its final mean} -body {
    set data [bias_case bias_cold.dat]
    lmap column {i(vib_cp) i(vib_vco)} {format %.2f [expr {1e6 * [bias::steady_level $data $column 3e-6 1e-6 0.002]}]}
} -result {50.00 52.00}

test steady-moving {an output that still moves by 2 % fails} -body {
    set data [dict create time {0 1 2 3} i(vx) {0 49 49 50}]
    bias::steady_level $data i(vx) 3 1 0.002
} -returnCodes error -match glob -result {i(vx) still moves*}

test mean-known {the mean of the outputs} -body {
    format %.3f [expr {1e6 * [bias::mean {40e-6 50e-6 60e-6 52e-6}]}]
} -result 50.500

test mean-garbled {a garbled current fails the mean} -body {
    bias::mean {50e-6 fifty}
} -returnCodes error -match glob -result {not a number*}

test mean-empty {no currents fail the mean} -body {
    bias::mean {}
} -returnCodes error -match glob -result {no numbers*}

# deviation over temperature, in percent of the room value

test deviation-known {2 uA of 50 at -40 C is 4 %} -body {
    format %.3f [bias::deviation_pct {-40 {48e-6 50e-6} 27 {50e-6 50e-6} 125 {51e-6 50.5e-6}} 27]
} -result 4.000

test deviation-against-own-output {each output is judged against its own room value} -body {
    format %.3f [bias::deviation_pct {-40 {40e-6 60e-6} 27 {40e-6 50e-6} 125 {40e-6 50e-6}} 27]
} -result 20.000

test deviation-hot-worst-first-output {the largest deviation at 125 C in the first output} -body {
    format %.3f [bias::deviation_pct {-40 {51e-6 49e-6} 27 {50e-6 50e-6} 125 {53e-6 50e-6}} 27]
} -result 6.000

test deviation-hot-worst-second-output {the same outputs in the other order} -body {
    format %.3f [bias::deviation_pct {-40 {49e-6 51e-6} 27 {50e-6 50e-6} 125 {50e-6 53e-6}} 27]
} -result 6.000

test deviation-cold-worst-first {a fall at -40 C, listed first, outweighs a smaller rise at 125 C} -body {
    format %.3f [bias::deviation_pct {-40 {46e-6} 27 {50e-6} 125 {52e-6}} 27]
} -result 8.000

test deviation-cold-worst-last {the same temperatures listed in the other order} -body {
    format %.3f [bias::deviation_pct {125 {52e-6} 27 {50e-6} -40 {46e-6}} 27]
} -result 8.000

test deviation-hot-worst {a rise at 125 C that outweighs a fall at -40 C} -body {
    format %.3f [bias::deviation_pct {-40 {48e-6} 27 {50e-6} 125 {55e-6}} 27]
} -result 10.000

test deviation-no-room {no currents at 27 C fail} -body {
    bias::deviation_pct {-40 {48e-6} 125 {52e-6}} 27
} -returnCodes error -match glob -result {no currents at 27 C}

test deviation-room-alone {currents at 27 C alone fail} -body {
    bias::deviation_pct {27 {50e-6}} 27
} -returnCodes error -match glob -result {*other than 27 C}

test deviation-unpaired {a temperature with an output missing fails} -body {
    bias::deviation_pct {-40 {48e-6} 27 {50e-6 50e-6} 125 {52e-6 51e-6}} 27
} -returnCodes error -match glob -result {-40 C holds 1 currents, not 2}

test deviation-garbled {a garbled current fails} -body {
    bias::deviation_pct {-40 {48e-6 x} 27 {50e-6 50e-6} 125 {52e-6 51e-6}} 27
} -returnCodes error -match glob -result {not a current at -40 C: x}

test deviation-dead-output {an output with no current at 27 C fails} -body {
    bias::deviation_pct {-40 {48e-6} 27 {0.0} 125 {52e-6}} 27
} -returnCodes error -match glob -result {*no current at 27 C}

# output resistance of vref

test rout-sourced-worse {the larger resistance, here with current in, is the figure} -body {
    format %.1f [bias::output_resistance 0.600 0.605 0.597 10e-6]
} -result 500.0

test rout-sunk-worse {with the signs the other way the sunk side is the figure} -body {
    format %.1f [bias::output_resistance 0.600 0.603 0.595 10e-6]
} -result 500.0

test rout-wrong-sign {an output that moves against the current fails} -body {
    bias::output_resistance 0.600 0.597 0.595 10e-6
} -returnCodes error -match glob -result {*against the current*}

test rout-no-step {a step of zero fails} -body {
    bias::output_resistance 0.600 0.605 0.595 0
} -returnCodes error -match glob -result {*must be positive}

test rout-garbled {a garbled level fails} -body {
    bias::output_resistance 0.600 x 0.595 10e-6
} -returnCodes error -match glob -result {not a number*}
