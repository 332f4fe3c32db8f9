# crossings and frequency on waveforms with known answers

proc sine {frequency phase count step} {
    set times {}
    set values {}
    for {set i 0} {$i <= $count} {incr i} {
        set t [expr {$i * $step}]
        lappend times $t
        lappend values [expr {sin(2 * acos(-1) * $frequency * $t + $phase)}]
    }
    return [list $times $values]
}

test crossings-rise-and-fall {a sine crosses zero rising at whole periods and falling at half} -body {
    lassign [sine 1e9 0.1 4000 1e-12] t v
    set rise [lindex [measure::crossings $t $v 0 rise] 0]
    set fall [lindex [measure::crossings $t $v 0 fall] 0]
    list [expr {abs($rise - (1 - 0.1 / (2 * acos(-1))) * 1e-9) < 1e-14}] \
         [expr {abs($fall - (0.5 - 0.1 / (2 * acos(-1))) * 1e-9) < 1e-14}]
} -result {1 1}

test crossings-both {both edges are counted in order} -body {
    measure::crossings {0 1 2 3 4} {-1 1 -1 1 -1} 0 both
} -result {0.5 1.5 2.5 3.5}

test crossings-bad-edge {an unknown edge name fails} -body {
    measure::crossings {0 1} {0 1} 0 up
} -returnCodes error -match glob -result {edge must be*}

test frequency-known {a 6.4 GHz sine reads 6.4 GHz within 0.01 %} -body {
    lassign [sine 6.4e9 0.3 20000 1e-12] t v
    expr {abs([measure::frequency $t $v 0] / 6.4e9 - 1) < 1e-4}
} -result 1

test frequency-start {edges before start are left out} -body {
    set t {}
    set v {}
    # 1 GHz before 5 ns, 2 GHz after
    for {set i 0} {$i <= 10000} {incr i} {
        set time [expr {$i * 1e-12}]
        lappend t $time
        lappend v [expr {$time < 5e-9 ? sin(2 * acos(-1) * 1e9 * $time) : sin(2 * acos(-1) * 2e9 * $time)}]
    }
    expr {abs([measure::frequency $t $v 0 5.1e-9] / 2e9 - 1) < 1e-3}
} -result 1

test frequency-too-few {a flat line has no frequency} -body {
    measure::frequency {0 1 2 3} {0 0 0 0} 0.5
} -returnCodes error -match glob -result {too few edges*}

test frequency-garbled {a non-number in the waveform fails} -body {
    measure::frequency {0 1 2 3} {0 1 nan? 1} 0.5
} -returnCodes error -match glob -result {*non-number*}

test average-known {the mean of a ramp over its middle} -body {
    measure::average {0 1 2 3 4} {0 1 2 3 4} 1 3
} -result 2.0

test average-outside {a window past the end fails} -body {
    measure::average {0 1 2} {0 1 2} 1 3
} -returnCodes error -match glob -result {*outside*}

test worst-both-orders {the lowest and highest do not depend on order} -body {
    list [measure::worst_low {3 1 2}] [measure::worst_low {1 3 2}] \
         [measure::worst_high {1 3 2}] [measure::worst_high {3 1 2}]
} -result {1 1 3 3}

test worst-empty {no numbers fail} -body {
    measure::worst_low {}
} -returnCodes error -match glob -result {no numbers*}

test number-rows-known {two rows with a blank line between, line numbers kept} -setup {
    set path [makeFile "3 0.6 6.4e9\n\n12 0.9 6.5e9" rows.txt]
} -body {
    hokan::number_rows $path {band integer control double frequency double}
} -cleanup {
    removeFile rows.txt
} -result {{1 3 0.6 6.4e9} {3 12 0.9 6.5e9}}

test number-rows-garbled {a short row, a fractional band or a word fails} -setup {
    set short [makeFile "3 0.6" short.txt]
    set fraction [makeFile "3.5 0.6 6.4e9" fraction.txt]
    set word [makeFile "3 0.6 fast" word.txt]
} -body {
    set fields {band integer control double frequency double}
    list [catch {hokan::number_rows $short $fields}] [catch {hokan::number_rows $fraction $fields}] \
        [catch {hokan::number_rows $word $fields}]
} -cleanup {
    removeFile short.txt
    removeFile fraction.txt
    removeFile word.txt
} -result {1 1 1}

test number-rows-missing {a missing table fails} -body {
    hokan::number_rows no_such_table.txt {band integer}
} -returnCodes error -match glob -result {no table*}
