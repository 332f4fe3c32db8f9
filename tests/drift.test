# drift bench measurements on tables with known answers

source [file join $root bench drift.tcl]

set drift_cases [file join $here cases]

# the base table: 50 MHz steps, 60 MHz below 0.6 V and 40 MHz above, 20 MHz lower at 125 C
proc drift_table {} {
    return [drift::read_table [file join $::drift_cases drift_table.txt]]
}

proc drift_shift {table band temperature controls amount} {
    foreach control $controls {
        set key [drift::key $band $temperature $control]
        dict set table $key [expr {[dict get $table $key] + $amount}]
    }
    return $table
}

proc drift_figures {table} {
    return [lmap {name value} [drift::figures $table] {format %.3f $value}]
}

proc drift_file {name temperatures} {
    set lines [list "time v(tankp) v(thermometer)"]
    set t 0
    foreach temperature $temperatures {
        lappend lines "[format %.3e $t] 1.2 $temperature"
        set t [expr {$t + 1e-12}]
    }
    return [makeFile [join $lines \n] $name]
}

# figures in the order drift_mhz drift_warm_mhz drift_cool_mhz drift_reach_mhz
test drift-known {the base table: 20 MHz of drift, warm margin -17.5, cool margin 2.5} -body {
    drift_figures [drift_table]
} -result {20.000 -17.500 2.500 -17.500}

test drift-opposite-sign {a band that rises when warm puts the hard case on cooling} -body {
    set table [drift_table]
    foreach band $drift::bands {
        set table [drift_shift $table $band 125 {0.3 0.6 0.9} 40e6]
    }
    drift_figures $table
} -result {-20.000 2.500 -17.500 -17.500}

test drift-warm-worst-one-order {band 0 10 MHz and band 15 20 MHz lower at 125 C and 0.9 V} -body {
    set table [drift_shift [drift_shift [drift_table] 0 125 0.9 -10e6] 15 125 0.9 -20e6]
    drift_figures $table
} -result {20.000 -37.500 2.500 -37.500}

test drift-warm-worst-other-order {band 0 20 MHz and band 15 10 MHz lower at 125 C and 0.9 V} -body {
    set table [drift_shift [drift_shift [drift_table] 0 125 0.9 -20e6] 15 125 0.9 -10e6]
    drift_figures $table
} -result {20.000 -37.500 2.500 -37.500}

test drift-cool-worst-one-order {band 0 10 MHz and band 8 20 MHz higher at -40 C and 0.3 V} -body {
    set table [drift_shift [drift_shift [drift_table] 0 -40 0.3 10e6] 8 -40 0.3 20e6]
    drift_figures $table
} -result {20.000 -17.500 -17.500 -17.500}

test drift-cool-worst-other-order {band 0 20 MHz and band 8 10 MHz higher at -40 C and 0.3 V} -body {
    set table [drift_shift [drift_shift [drift_table] 0 -40 0.3 20e6] 8 -40 0.3 10e6]
    drift_figures $table
} -result {20.000 -17.500 -17.500 -17.500}

test drift-step-hot {a 70 MHz step above band 8 at 125 C widens only the cool tolerance} -body {
    drift_figures [drift_shift [drift_table] 9 125 {0.3 0.6 0.9} 20e6]
} -result {20.000 -17.500 -7.500 -17.500}

test drift-step-cold {a 70 MHz step above band 8 at -40 C widens only the warm tolerance} -body {
    drift_figures [drift_shift [drift_table] 9 -40 {0.3 0.6 0.9} 20e6]
} -result {20.000 -27.500 2.500 -27.500}

test drift-step-ends {band 0 takes its step from band 1 and band 15 from band 14} -body {
    list [drift_figures [drift_shift [drift_table] 1 -40 0.6 20e6]] \
         [drift_figures [drift_shift [drift_table] 14 -40 0.6 -20e6]]
} -result {{20.000 -27.500 2.500 -27.500} {20.000 -27.500 2.500 -27.500}}

test drift-largest-one-order {band 8 drifts 45 MHz and band 15 drifts -25 MHz} -body {
    set table [drift_shift [drift_shift [drift_table] 8 125 0.6 -25e6] 15 125 0.6 45e6]
    lindex [drift_figures $table] 0
} -result {45.000}

test drift-largest-other-order {band 8 drifts -25 MHz and band 15 drifts 45 MHz} -body {
    set table [drift_shift [drift_shift [drift_table] 8 125 0.6 45e6] 15 125 0.6 -25e6]
    lindex [drift_figures $table] 0
} -result {45.000}

test drift-largest-negative {a drift of -40 MHz at band 15 outweighs 20 MHz elsewhere} -body {
    lindex [drift_figures [drift_shift [drift_table] 15 125 0.6 60e6]] 0
} -result {-40.000}

test drift-largest-sign {the entry of largest magnitude keeps its sign in any order} -body {
    list [drift::largest {3 -5 4}] [drift::largest {-5 4 3}] [drift::largest {4 3 5}]
} -result {-5 -5 5}

test drift-largest-empty {no drifts fail} -body {
    drift::largest {}
} -returnCodes error -match glob -result {no numbers*}

test drift-largest-garbled {a drift that is not a number fails} -body {
    drift::largest {3 4MHz}
} -returnCodes error -result {not a number: 4MHz}

test drift-not-monotonic {band 1 below band 0 at -40 C and 0.6 V fails} -body {
    drift::figures [drift_shift [drift_table] 1 -40 0.6 -60e6]
} -returnCodes error -match glob -result {band 1 is not above band 0 at -40 C*}

test drift-table-short {a table without band 14 at 125 C and 0.9 V fails} -body {
    set table [drift_table]
    dict unset table [drift::key 14 125 0.9]
    drift::figures $table
} -returnCodes error -match glob -result {*35 frequencies, not 36}

test drift-table-wrong-band {band 2 in place of band 1 fails} -body {
    set table [drift_table]
    dict unset table [drift::key 1 -40 0.3]
    dict set table [drift::key 2 -40 0.3] 6.1e9
    drift::figures $table
} -returnCodes error -match glob -result {the table has no band 1 at -40 C and 0.3 V}

test drift-table-wrong-temperature {a band at 27 C in place of 125 C fails} -body {
    set table [drift_table]
    dict unset table [drift::key 8 125 0.6]
    dict set table [drift::key 8 27 0.6] 6.39e9
    drift::figures $table
} -returnCodes error -match glob -result {the table has no band 8 at 125 C and 0.6 V}

test drift-table-garbled {a frequency with a unit glued on fails} -body {
    drift::read_table [file join $drift_cases drift_table_garbled.txt]
} -returnCodes error -match glob -result {*line 21 is not*}

test drift-table-missing {no table file fails} -body {
    drift::read_table [file join $drift_cases no_such_table.txt]
} -returnCodes error -match glob -result {no table*}

test drift-table-repeat {a repeated line fails} -setup {
    set fh [open [file join $drift_cases drift_table.txt]]
    set text [read $fh]
    close $fh
    set path [makeFile "$text\n9 125 0.6 6.43e9" drift_repeat.txt]
} -body {
    drift::read_table $path
} -cleanup {
    removeFile drift_repeat.txt
} -returnCodes error -match glob -result {*repeats band 9, temperature 125, control 0.6}

test drift-table-round-trip {a written table reads back to the same figures} -setup {
    set path [makeFile {} drift_written.txt]
} -body {
    drift::write_table $path [drift_shift [drift_table] 0 125 0.9 -10e6]
    drift_figures [drift::read_table $path]
} -cleanup {
    removeFile drift_written.txt
} -result {20.000 -27.500 2.500 -27.500}

test drift-thermometer-right {a run that stays at 125 C passes} -setup {
    set path [drift_file drift_run.dat {125 125 125.004}]
} -body {
    drift::check_temperature $path 125
} -cleanup {
    removeFile drift_run.dat
} -result {}

test drift-thermometer-wrong {a run left at the corner's 27 C fails} -setup {
    set path [drift_file drift_run.dat {27 27 27}]
} -body {
    drift::check_temperature $path 125
} -cleanup {
    removeFile drift_run.dat
} -returnCodes error -match glob -result {*ran at 27 C, not 125 C}

test drift-thermometer-swapped {a cold run read as hot fails} -setup {
    set path [drift_file drift_run.dat {-40 -40 -40}]
} -body {
    drift::check_temperature $path 125
} -cleanup {
    removeFile drift_run.dat
} -returnCodes error -match glob -result {*ran at -40 C, not 125 C}

test drift-thermometer-missing {a run without the thermometer fails} -setup {
    set path [makeFile "time v(tankp)\n0 1.2\n1e-12 1.3" drift_run.dat]
} -body {
    drift::check_temperature $path 125
} -cleanup {
    removeFile drift_run.dat
} -returnCodes error -match glob -result {*has no v(thermometer)}

test drift-thermometer-no-file {a run that wrote nothing fails} -body {
    drift::check_temperature [file join $drift_cases no_such_run.dat] 125
} -returnCodes error -match glob -result {no data file*}

test drift-deck-temperature {the deck sets its temperature after the corner's header and logs it} -setup {
    set saved [array get ::env SIGNOFF_*]
    set ::env(SIGNOFF_HEADER) /corner/header.spice
    set ::env(SIGNOFF_NETLIST) /corner/cells.spice
} -body {
    lassign [drift::deck -40 sweep.dat] text legs
    set header [string first /corner/header.spice $text]
    set cards [regexp -all -inline -line {^\.temp.*$} $text]
    set last [string last \n.temp $text]
    list [lindex [split $text \n] 0] $cards [expr {$last > $header}] \
         [llength [regexp -all -inline -line {^wrdata sweep.dat v\(thermometer\) v\(tankp\)} $text]] \
         [regexp -line {^bthermometer thermometer 0 v=temper$} $text] \
         [lsort -unique -integer [lmap leg $legs {lindex $leg 0}]]
} -cleanup {
    unset ::env(SIGNOFF_HEADER) ::env(SIGNOFF_NETLIST)
    array set ::env $saved
} -result {{* drift sweep at -40 C} {{.temp -40}} 1 1 1 {0 1 8 9 14 15}}

test drift-order-covers-bands {the sweep visits every band of the table once} -body {
    lsort -integer $drift::order
} -result [lsort -integer $drift::bands]

test drift-thermometer-in-data {the thermometer of a run read once is checked from its columns} -body {
    drift::check_thermometer [dict create time {0 1e-12} v(thermometer) {125 124.9}] 125 sweep
} -returnCodes error -result {sweep ran at 124.9 C, not 125 C}
