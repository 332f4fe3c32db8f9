# lock_det bench: threshold search and flag reading on known answers

source [file join [file dirname [file dirname [file normalize [info script]]]] bench lock_det.tcl]

# a detector with a sharp threshold on each side, counting its calls
proc sharp_probe {lead_threshold lag_threshold lead lag} {
    global probe_calls
    incr probe_calls
    list [expr {$lead >= $lead_threshold}] [expr {$lag >= $lag_threshold}]
}

proc search {lead_threshold lag_threshold} {
    global probe_calls
    set probe_calls 0
    set found [lock_det::thresholds [list sharp_probe $lead_threshold $lag_threshold] 600e-12 6]
    list {*}[lmap x $found {format %.1f [expr {$x * 1e12}]}] $probe_calls
}

test thresholds-known {each side lands on the first flagged step above its threshold} -body {
    search 137e-12 301e-12
} -result {140.6 309.4 6}

test thresholds-swapped {the same sizes with lead and lag swapped come back swapped} -body {
    search 301e-12 137e-12
} -result {309.4 140.6 6}

test thresholds-resolution {each answer lies within 10 ps above its threshold} -body {
    set worst 0.0
    foreach threshold {12e-12 55e-12 249e-12 250e-12 499e-12 590e-12} {
        lassign [search $threshold [expr {600e-12 - $threshold}]] lead lag
        set worst [expr {max($worst, $lead - $threshold * 1e12, $lag - (600 - $threshold * 1e12))}]
        if {$lead < $threshold * 1e12} {
            error "lead $lead ps is below its threshold"
        }
    }
    expr {$worst <= 10.0}
} -result 1

test thresholds-never-flagged {a side that is never flagged fails} -body {
    search 100e-12 700e-12
} -returnCodes error -match glob -result {*no lag up to 600 ps*}

test thresholds-bad-probe {a probe that returns one flag fails} -body {
    lock_det::thresholds {apply {{lead lag} {return 1}}} 600e-12 6
} -returnCodes error -match glob -result {*not two flags*}

test thresholds-garbled-flag {a probe flag other than 0 or 1 fails} -body {
    lock_det::thresholds {apply {{lead lag} {return {1 x}}}} 600e-12 6
} -returnCodes error -match glob -result {*flag x*}

# offsets become fb edges: early for a negative offset, two reference cycles each
test edges-offsets {each offset moves the fb edges of its two reference cycles} -body {
    lassign [lock_det::edges {0.0 -100e-12 250e-12}] ref fb
    lmap r $ref f $fb {format %.0f [expr {($f - $r) * 1e12}]}
} -result {0 0 -100 -100 250 250}

test edges-too-far {an offset beyond the period's reach fails} -body {
    lock_det::edges {0.0 3e-9}
} -returnCodes error -match glob -result {*cannot be placed*}

# clk_logic falling every 10 ns from 8 ns, phase_err set 0.3 ns after each fall to the
# flags given, with 20 ps edges
proc flag_table {name flags {stuck {}}} {
    set lines [list "time v(clk_logic) v(phase_err)"]
    set level 0.0
    set count [llength $flags]
    for {set i 0} {$i <= 4000 * ($count + 1)} {incr i} {
        set t [expr {$i * 2.5e-12}]
        set phase [expr {fmod($t + 7e-9, 10e-9)}]
        if {$phase < 5e-9} {
            set clk [expr {$phase < 20e-12 ? 1.2 * $phase / 20e-12 : 1.2}]
        } else {
            set p [expr {$phase - 5e-9}]
            set clk [expr {$p < 20e-12 ? 1.2 * (1 - $p / 20e-12) : 0.0}]
        }
        set edge [expr {int(floor(($t - 8e-9 - 0.3e-9) / 10e-9))}]
        set target [expr {$edge >= 0 && $edge < $count ? 1.2 * [lindex $flags $edge] : ($edge < 0 ? 0.0 : $level)}]
        if {$stuck ne "" && $edge == [lindex $stuck 0]} {
            set target [lindex $stuck 1]
        }
        set level $target
        lappend lines [format "%.6e %.6e %.6e" $t $clk $level]
    }
    return [makeFile [join $lines \n] $name]
}

proc flag_list {found} {
    lmap {edge flag} $found {set flag}
}

test flags-read {the flags come back in order, one a falling clk_logic edge} -body {
    flag_list [lock_det::flags [flag_table flags_read.dat {0 1 1 0}] 1.2]
} -cleanup {
    removeFile flags_read.dat
} -result {0 1 1 0}

test flags-inverse {the inverse sequence reads inverted} -body {
    flag_list [lock_det::flags [flag_table flags_inverse.dat {1 0 0 1}] 1.2]
} -cleanup {
    removeFile flags_inverse.dat
} -result {1 0 0 1}

test flags-edge-times {each flag carries the time of its clk_logic edge} -body {
    lmap {edge flag} [lock_det::flags [flag_table flags_times.dat {0 1}] 1.2] {format %.2f [expr {$edge * 1e9}]}
} -cleanup {
    removeFile flags_times.dat
} -result {8.01 18.01}

# reference edges every 5 ns from 1 ns; clk_logic must fall after the second of each pair
test cycle-flags-in-phase {edges in the half period after each pair give one flag a cycle} -body {
    lock_det::cycle_flags {9.3e-9 0 19.3e-9 1} {1e-9 6e-9 11e-9 16e-9}
} -result {0 1}

test cycle-flags-out-of-phase {an edge one reference period early fails} -body {
    lock_det::cycle_flags {4.3e-9 0 14.3e-9 1} {1e-9 6e-9 11e-9 16e-9}
} -returnCodes error -match glob -result {*outside the half period*}

test cycle-flags-count {a missing edge fails} -body {
    lock_det::cycle_flags {9.3e-9 0} {1e-9 6e-9 11e-9 16e-9}
} -returnCodes error -match glob -result {*1 falling clk_logic edges for 2 logic cycles*}

test flags-halfway {phase_err halfway between the levels fails} -body {
    lock_det::flags [flag_table flags_halfway.dat {0 1 0} {1 0.6}] 1.2
} -cleanup {
    removeFile flags_halfway.dat
} -returnCodes error -match glob -result {*phase_err is 0.600 V*}

test flags-missing-file {a missing data file fails} -body {
    lock_det::flags [file join [temporaryDirectory] no_such_run.dat] 1.2
} -returnCodes error -match glob -result {*no data file*}

test flags-missing-column {a data file without phase_err fails} -body {
    lock_det::flags [makeFile "time v(clk_logic)\n0 0\n1e-9 1.2" flags_column.dat] 1.2
} -cleanup {
    removeFile flags_column.dat
} -returnCodes error -match glob -result {*has no v(phase_err)*}

test flags-garbled {a garbled row fails} -body {
    set path [flag_table flags_garbled.dat {0 1}]
    set fh [open $path a]
    puts $fh "3.0e-8 1.2 nan?"
    close $fh
    lock_det::flags $path 1.2
} -cleanup {
    removeFile flags_garbled.dat
} -returnCodes error -match glob -result {*holds nan?*}
