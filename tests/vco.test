# vco bench measurements on waveforms and tables with known answers

source [file join $root bench vco.tcl]

set cases [file join $here cases]

# a tank at frequency with the given amplitude, the buffer at a third harmonic too
proc vco_run_file {path frequency amplitude step stop} {
    set w [expr {2 * acos(-1) * $frequency}]
    set fh [open $path w]
    puts $fh "time v(tankp) v(tankn) v(lo_p) v(lo_n) i(vtap) i(vcore) i(vbuffer)"
    set count [expr {int(round($stop / $step))}]
    for {set i 0} {$i <= $count} {incr i} {
        set t [expr {$i * $step}]
        set s [expr {sin($w * $t)}]
        set out [expr {0.25 * $s + 0.05 * sin(3 * $w * $t)}]
        puts $fh [format "%.6e %.6e %.6e %.6e %.6e %.6e %.6e %.6e" $t \
            [expr {1.2 + $amplitude * $s}] [expr {1.2 - $amplitude * $s}] \
            [expr {0.9 + $out}] [expr {0.9 - $out}] 3.5e-3 0.1e-3 5e-3]
    }
    close $fh
    return $path
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# the base table: 50 MHz steps, 60 MHz below 0.6 V and 40 MHz above
proc base_table {} {
    return [vco::read_table [file join $::cases vco_table.txt]]
}

proc shift {table band control amount} {
    set key $band,$control
    dict set table $key [expr {[dict get $table $key] + $amount}]
    return $table
}

proc shift_band {table band amount} {
    foreach control {0.3 0.6 0.9} {
        set table [shift $table $band $control $amount]
    }
    return $table
}

proc figure {table name} {
    return [dict get [vco::figures $table] $name]
}

test vco-run-known {a 6.4 GHz tank of 0.4 V peak, buffer 1 V pp at the fundamental} -setup {
    set path [vco_run_file [makeFile {} vco_run.dat] 6.4e9 0.4 2e-12 8e-9]
} -body {
    set result [vco::measure_run $path 4e-9]
    list [near [dict get $result frequency] 6.4e9 6.4e5] \
         [near [dict get $result amplitude] 0.4 1e-3] \
         [near [dict get $result core] 3.6e-3 1e-9] \
         [near [dict get $result buffer] 5e-3 1e-9] \
         [near [dict get $result swing] 1.0 5e-3] \
         [near [dict get $result common] 0.9 1e-3]
} -cleanup {
    removeFile vco_run.dat
} -result {1 1 1 1 1 1}

test vco-run-too-few {a start that leaves under 21 rising edges fails} -setup {
    set path [vco_run_file [makeFile {} vco_run.dat] 6.4e9 0.4 2e-12 8e-9]
} -body {
    vco::measure_run $path 5.2e-9
} -cleanup {
    removeFile vco_run.dat
} -returnCodes error -match glob -result {*fewer than 21}

test vco-run-coarse {a time step over a fiftieth of the period fails} -setup {
    set path [vco_run_file [makeFile {} vco_run.dat] 6.4e9 0.4 4e-12 8e-9]
} -body {
    vco::measure_run $path 4e-9
} -cleanup {
    removeFile vco_run.dat
} -returnCodes error -match glob -result {*over a fiftieth*}

test vco-run-missing-column {a run without the buffer outputs fails} -setup {
    set path [makeFile "time v(tankp) v(tankn)\n0 1.2 1.2\n1e-12 1.3 1.1" vco_run.dat]
} -body {
    vco::measure_run $path 0
} -cleanup {
    removeFile vco_run.dat
} -returnCodes error -match glob -result {*has no v(lo_p)}

test vco-run-no-file {a run that wrote nothing fails} -body {
    vco::measure_run [file join $cases no_such_run.dat] 0
} -returnCodes error -match glob -result {no data file*}

test vco-fundamental-known {the fundamental of a sine with a third harmonic} -body {
    set times {}
    set values {}
    for {set i 0} {$i <= 2000} {incr i} {
        set t [expr {$i * 1e-12}]
        lappend times $t
        lappend values [expr {0.3 * cos(2 * acos(-1) * 1e9 * $t + 0.4) + 0.1 * sin(2 * acos(-1) * 3e9 * $t)}]
    }
    near [vco::fundamental $times $values 1e9 0 2e-9] 0.3 1e-4
} -result 1

test vco-common-mode-known {outputs at 1.0 and 0.7 V with opposite swings have a 0.85 V common mode} -body {
    set times {}
    set p {}
    set n {}
    for {set i 0} {$i <= 1000} {incr i} {
        set t [expr {$i * 1e-12}]
        set s [expr {0.4 * sin(2 * acos(-1) * 5e9 * $t)}]
        lappend times $t
        lappend p [expr {1.0 + $s}]
        lappend n [expr {0.7 - $s}]
    }
    near [vco::common_mode $times $p $n 0 1e-9] 0.85 1e-6
} -result 1

test vco-common-mode-garbled {a side with a missing sample fails} -body {
    vco::common_mode {0 1e-12 2e-12} {1.0 1.1 1.0} {0.8 0.7} 0 2e-12
} -returnCodes error -match glob -result {*differ in length*}

test vco-table-known {figures of the base table} -body {
    set figures [vco::figures [base_table]]
    list [near [dict get $figures fmin_ghz] 5.94 1e-9] \
         [near [dict get $figures fmax_ghz] 6.79 1e-9] \
         [near [dict get $figures overlap_pct] 100 1e-6] \
         [near [dict get $figures reach_margin_mhz] 2.5 1e-6] \
         [near [dict get $figures kvco_mhz_v] [expr {100 / 0.6}] 1e-6] \
         [near [dict get $figures cal_fmin_ghz] 5.9875 1e-9] \
         [near [dict get $figures cal_fmax_ghz] 6.7625 1e-9]
} -result {1 1 1 1 1 1 1}

test vco-table-worst-one-order {band 11 lower by 20 MHz at 0.9 V, band 3 by 10} -body {
    set table [shift [shift [base_table] 3 0.9 -10e6] 11 0.9 -20e6]
    list [near [figure $table reach_margin_mhz] -17.5 1e-6] [near [figure $table overlap_pct] 60 1e-6]
} -result {1 1}

test vco-table-worst-other-order {band 3 lower by 20 MHz at 0.9 V, band 11 by 10} -body {
    set table [shift [shift [base_table] 3 0.9 -20e6] 11 0.9 -10e6]
    list [near [figure $table reach_margin_mhz] -17.5 1e-6] [near [figure $table overlap_pct] 60 1e-6]
} -result {1 1}

test vco-table-reach-down {band 7 reaches only 30 MHz down from 0.6 V} -body {
    near [figure [shift [base_table] 7 0.3 30e6] reach_margin_mhz] -7.5 1e-6
} -result 1

test vco-table-step-above {a 70 MHz step above band 7 counts for band 7} -body {
    set table [base_table]
    for {set band 8} {$band < 16} {incr band} {
        set table [shift_band $table $band 20e6]
    }
    # band 8 reaches 60 MHz up and down, so only band 7 sees the wide step
    set table [shift [shift $table 8 0.9 20e6] 8 0.3 -20e6]
    near [figure $table reach_margin_mhz] -7.5 1e-6
} -result 1

test vco-table-step-below {a 70 MHz step below band 8 counts for band 8} -body {
    set table [base_table]
    for {set band 8} {$band < 16} {incr band} {
        set table [shift_band $table $band 20e6]
    }
    set table [shift [shift $table 7 0.9 20e6] 7 0.3 -20e6]
    near [figure $table reach_margin_mhz] -7.5 1e-6
} -result 1

test vco-table-cal-ends {each end uses its own step: 40 MHz at band 0, 70 MHz at band 15} -body {
    set table [shift_band [shift_band [base_table] 0 10e6] 15 20e6]
    list [near [figure $table cal_fmin_ghz] 6.0025 1e-9] [near [figure $table cal_fmax_ghz] 6.7925 1e-9]
} -result {1 1}

test vco-table-not-monotonic {a band below its neighbour at 0.6 V is an overlap of -100 %} -body {
    figure [shift [base_table] 9 0.6 -60e6] overlap_pct
} -result -100.0

test vco-table-short {a table with 47 frequencies fails} -body {
    vco::read_table [file join $cases vco_table_short.txt]
} -returnCodes error -match glob -result {*47 frequencies, not 48}

test vco-table-garbled {a frequency with a unit glued on fails} -body {
    vco::read_table [file join $cases vco_table_garbled.txt]
} -returnCodes error -match glob -result {*line 21 is not*}

test vco-table-missing {no table file fails} -body {
    vco::read_table [file join $cases no_such_table.txt]
} -returnCodes error -match glob -result {no table*}

test vco-table-wrong-band {band 16 in place of band 0 fails} -body {
    set table [base_table]
    dict unset table 0,0.3
    dict set table 16,0.3 6e9
    vco::figures $table
} -returnCodes error -match glob -result {the table has no band 0 at 0.3 V}

test vco-table-repeat {a repeated line fails} -setup {
    set fh [open [file join $cases vco_table.txt]]
    set text [read $fh]
    close $fh
    set path [makeFile "$text\n3 0.6 6.15e9" vco_repeat.txt]
} -body {
    vco::read_table $path
} -cleanup {
    removeFile vco_repeat.txt
} -returnCodes error -match glob -result {*repeats band 3, control 0.6}

test vco-bits {band 9 drives band3 and band0} -body {
    vco::bits 9
} -result {1 0 0 1}
