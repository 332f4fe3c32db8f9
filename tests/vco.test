# vco bench measurements on waveforms and tables with known answers

source [file join $root bench vco.tcl]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# A run whose tank frequency follows vctrl: f(v) = f0 + slope (v - 0.6) + bend (v - 0.6)^2,
# with vctrl rising at rate from v0. The buffer carries 0.5 V peak at the fundamental and a
# third harmonic, about 0.9 V; the tank swings amplitude about 1.2 V.
proc sweep_run {path f0 slope bend v0 rate step stop {amplitude 0.4}} {
    set fh [open $path w]
    puts $fh "time v(tankp) v(tankn) v(vctrl) v(lo_p) v(lo_n) i(vtap) i(vcore) i(vbuffer)"
    set phase 0.0
    set count [expr {int(round($stop / $step))}]
    for {set i 0} {$i <= $count} {incr i} {
        set t [expr {$i * $step}]
        set v [expr {$v0 + $rate * $t}]
        set s [expr {sin($phase)}]
        set out [expr {0.25 * $s + 0.05 * sin(3 * $phase)}]
        puts $fh [format "%.9e %.9e %.9e %.9e %.9e %.9e %.6e %.6e %.6e" $t \
            [expr {1.2 + $amplitude * $s}] [expr {1.2 - $amplitude * $s}] $v \
            [expr {0.9 + $out}] [expr {0.9 - $out}] 3.5e-3 0.1e-3 5e-3]
        # advance the phase at the frequency of the middle of the step
        set u [expr {$v0 + $rate * ($t + 0.5 * $step) - 0.6}]
        set phase [expr {$phase + 2 * acos(-1) * ($f0 + $slope * $u + $bend * $u * $u) * $step}]
    }
    close $fh
    return $path
}

# a table of parabolas: band b is f0 + step b at 0.6 V, rising by slope (v - 0.6) + bend (v - 0.6)^2
proc curve_table {f0 step slope bend} {
    set table [dict create]
    for {set band 0} {$band < 16} {incr band} {
        foreach x $vco::levels {
            set u [expr {$x - 0.6}]
            dict set table [vco::key $band $x] [expr {$f0 + $step * $band + $slope * $u + $bend * $u * $u}]
        }
    }
    return $table
}

# the base table: 50 MHz steps from 6.0 GHz at 0.6 V, 60 MHz below 0.6 V and 40 MHz above
proc base_table {} {
    return [curve_table 6.0e9 50e6 [expr {500e6 / 3}] [expr {-1000e6 / 9}]]
}

proc shift {table band control amount} {
    set key [vco::key $band $control]
    dict set table $key [expr {[dict get $table $key] + $amount}]
    return $table
}

proc shift_band {table band amount} {
    foreach control $vco::levels {
        set table [shift $table $band $control $amount]
    }
    return $table
}

# band b bent to its own parabola about its 0.6 V value
proc bend_band {table band slope bend} {
    set middle [vco::f $table $band 0.6]
    foreach x $vco::levels {
        set u [expr {$x - 0.6}]
        dict set table [vco::key $band $x] [expr {$middle + $slope * $u + $bend * $u * $u}]
    }
    return $table
}

# the bend that gives a band of this slope a local gain ratio over 0.3 to 0.9 V
proc bend {slope ratio} {
    return [expr {-$slope * ($ratio - 1) / ($ratio + 1) / 0.6}]
}

proc figure {table name} {
    return [dict get [vco::figures $table] $name]
}

proc table_text {table} {
    set lines {}
    dict for {key frequency} $table {
        lassign [split $key ,] band control
        lappend lines "$band $control $frequency"
    }
    return [join $lines \n]
}

# records as periods hold them, for vco::at
proc points {pairs} {
    return [lmap {v f} $pairs {dict create vctrl $v frequency $f}]
}

test vco-periods-steady {a 6.4 GHz tank of 0.4 V peak, buffer 1 V pp at the fundamental, about 0.9 V} -setup {
    set path [sweep_run [makeFile {} vco_run.dat] 6.4e9 0 0 0.6 0 2e-12 3e-9]
} -body {
    set records [vco::periods [hokan::columns $path]]
    set record [lindex $records 5]
    list [expr {[llength $records] >= 17}] \
         [near [dict get $record frequency] 6.4e9 6.4e5] \
         [near [dict get $record vctrl] 0.6 1e-9] \
         [near [dict get $record amplitude] 0.4 2e-3] \
         [near [dict get $record low] 0.8 2e-3] \
         [near [dict get $record core] 3.6e-3 1e-9] \
         [near [dict get $record buffer] 5e-3 1e-9] \
         [near [dict get $record swing] 1.0 5e-3] \
         [near [dict get $record common] 0.9 1e-6]
} -cleanup {
    removeFile vco_run.dat
} -result {1 1 1 1 1 1 1 1 1}

test vco-periods-follow-vctrl {each period holds the frequency at its own mean vctrl} -setup {
    # 400 MHz/V and a bend of 200 MHz/V^2, vctrl from 0.2 V at 0.25 V/ns
    set path [sweep_run [makeFile {} vco_run.dat] 6.4e9 400e6 200e6 0.2 0.25e9 2e-12 3.2e-9]
} -body {
    set worst 0.0
    foreach record [vco::periods [hokan::columns $path]] {
        set u [expr {[dict get $record vctrl] - 0.6}]
        set expected [expr {6.4e9 + 400e6 * $u + 200e6 * $u * $u}]
        set worst [expr {max($worst, abs([dict get $record frequency] - $expected))}]
    }
    expr {$worst < 0.1e6}
} -cleanup {
    removeFile vco_run.dat
} -result 1

test vco-sweep-known {levels read off a swept run match the curve within 0.05 MHz} -setup {
    set path [sweep_run [makeFile {} vco_run.dat] 6.4e9 400e6 200e6 0.2 0.25e9 2e-12 3.2e-9]
} -body {
    set records [vco::periods [hokan::columns $path]]
    lmap x {0.3 0.6 0.9} {
        set u [expr {$x - 0.6}]
        near [vco::at [list $records] $x] [expr {6.4e9 + 400e6 * $u + 200e6 * $u * $u}] 0.05e6
    }
} -cleanup {
    removeFile vco_run.dat
} -result {1 1 1}

test vco-periods-missing-column {a run without vctrl fails} -setup {
    set path [makeFile "time v(tankp) v(tankn) v(lo_p) v(lo_n) i(vtap) i(vcore) i(vbuffer)\n0 1.2 1.2 0.9 0.9 0 0 0\n1e-12 1.3 1.1 0.9 0.9 0 0 0" vco_run.dat]
} -body {
    vco::periods [hokan::columns $path]
} -cleanup {
    removeFile vco_run.dat
} -returnCodes error -result {the run has no v(vctrl)}

test vco-periods-no-oscillation {a run with one rising edge fails} -setup {
    set path [sweep_run [makeFile {} vco_run.dat] 0.2e9 0 0 0.6 0 2e-12 6e-9]
} -body {
    vco::periods [hokan::columns $path]
} -cleanup {
    removeFile vco_run.dat
} -returnCodes error -match glob -result {*too few for a period}

test vco-periods-no-file {a run that wrote nothing fails} -body {
    vco::periods [hokan::columns [file join $here cases no_such_run.dat]]
} -returnCodes error -match glob -result {no data file*}

test vco-leg-window {a leg keeps the periods whose middle lies in it} -body {
    set records [lmap from {0 1 2 3} {dict create from $from to [expr {$from + 1}] frequency 1.0 widest 0.01}]
    list [lmap record [vco::leg $records 0.5 3.5] {dict get $record from}] \
         [lmap record [vco::leg $records 0.6 3.6] {dict get $record from}]
} -result {{0 1 2} {1 2 3}}

test vco-leg-coarse {a time step over a fiftieth of the period fails} -body {
    vco::leg [list [dict create from 0 to 1e-10 frequency 1e10 widest 2.1e-12]] 0 1
} -returnCodes error -match glob -result {*exceeds a fiftieth of the period}

test vco-by-band {the legs of one band are gathered} -body {
    set records [lmap from {0 1 2 3 4 5} {dict create from $from to [expr {$from + 1}] frequency 1.0 widest 0.01}]
    set found [vco::by_band $records {{8 0 2} {8 2 4} {9 4 6}}]
    list [dict keys $found] [llength [dict get $found 8]] [llength [concat {*}[dict get $found 8]]] \
         [llength [dict get $found 9]]
} -result {{8 9} 2 4 1}

test vco-at-known {a parabola through points on both sides gives its value at x} -body {
    set pairs {}
    foreach u {-0.09 -0.05 -0.02 0.03 0.06 0.08} {
        lappend pairs [expr {0.6 + $u}] [expr {6e9 + 300e6 * $u - 500e6 * $u * $u}]
    }
    near [vco::at [list [points $pairs]] 0.6] 6e9 1.0
} -result 1

test vco-at-legs-mean {a rising leg read 2 MHz low and a falling one 2 MHz high average out} -body {
    set rising {}
    set falling {}
    foreach u {-0.09 -0.03 0.04 0.1} {
        lappend rising [expr {0.6 + $u}] [expr {6e9 + 400e6 * $u - 2e6}]
        lappend falling [expr {0.6 + $u + 0.01}] [expr {6e9 + 400e6 * ($u + 0.01) + 2e6}]
    }
    list [near [vco::at [list [points $rising] [points $falling]] 0.6] 6e9 1.0] \
         [near [vco::at [list [points $rising]] 0.6] 5.998e9 1.0]
} -result {1 1}

test vco-at-one-side {points above x alone fail} -body {
    vco::at [list [points {0.61 6.0e9 0.63 6.01e9 0.65 6.02e9 0.67 6.03e9 0.69 6.04e9}]] 0.6
} -returnCodes error -match glob -result {*(0 below, 3 above)*}

test vco-at-too-few {two points within reach of x fail} -body {
    vco::at [list [points {0.55 6.0e9 0.65 6.02e9 0.95 6.1e9}]] 0.6
} -returnCodes error -match glob -result {a leg has 2 periods within*}

test vco-at-one-bad-leg {a second leg that misses x fails} -body {
    vco::at [list [points {0.5 6.0e9 0.55 6.01e9 0.65 6.02e9}] [points {0.1 5.9e9 0.15 5.91e9 0.2 5.92e9}]] 0.6
} -returnCodes error -match glob -result {*(0 below, 0 above)*}

test vco-at-no-legs {a band without legs fails} -body {
    vco::at {} 0.6
} -returnCodes error -result {no legs at 0.6 V}

test vco-parabola-degenerate {points at two places do not fix a parabola} -body {
    measure::parabola {-0.05 1.0 -0.05 1.1 0.05 2.0 0.05 2.1}
} -returnCodes error -result {the points do not fix a parabola}

test vco-plan-legs {three bands, two legs each, holds by the bit that changes} -body {
    set plan [vco::plan {8 9 11} 0.2 1.0]
    set legs [dict get $plan legs]
    set ramp [expr {0.8 / $vco::rate}]
    set first [expr {[lindex $legs 2 1] - [lindex $legs 1 2]}]
    set second [expr {[lindex $legs 4 1] - [lindex $legs 3 2]}]
    list [llength $legs] [lmap leg $legs {lindex $leg 0}] \
         [near [expr {[lindex $legs 0 2] - [lindex $legs 0 1]}] $ramp 1e-15] \
         [near $first [expr {[lindex $vco::holds 0] + $vco::edge}] 1e-15] \
         [near $second [expr {[lindex $vco::holds 1] + $vco::edge}] 1e-15] \
         [dict get $plan bits band3] [lrange [dict get $plan bits band0] 0 1] [llength [dict get $plan bits band1]]
} -result {6 {8 8 9 9 11 11} 1 1 1 {0 1} {0 0} 6}

test vco-plan-lead {the source leads vctrl by rate times lag on a rising leg} -body {
    set control [dict get [vco::plan {8} 0.2 1.0] control]
    set lead [expr {$vco::rate * $vco::lag}]
    list [lrange $control 0 1] [near [lindex $control 2] $vco::start 1e-15] [lindex $control 3] \
         [near [lindex $control 5] [expr {0.2 + $lead}] 1e-12] \
         [near [lindex $control 7] [expr {1.0 + $lead}] 1e-12] [near [lindex $control 9] [expr {1.0 - $lead}] 1e-12] \
         [lindex $control end]
} -result {{0 0.2} 1 0.2 1 1 1 0.2}

test vco-plan-slowest-bit {a change of bit 3 waits longest, in either direction} -body {
    lmap order {{0 8} {8 0}} {
        set legs [dict get [vco::plan $order 0.2 1.0] legs]
        near [expr {[lindex $legs 2 1] - [lindex $legs 1 2]}] [expr {[lindex $vco::holds 3] + $vco::edge}] 1e-15
    }
} -result {1 1}

test vco-plan-repeat {a band that follows itself fails} -body {
    vco::plan {3 3} 0.2 1.0
} -returnCodes error -result {band 3 follows itself in the sweep}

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

# the base table's local gain falls from 233.3 MHz/V at 0.3 V to 100 MHz/V at 0.9 V
test vco-gain-known {local gains of the base table} -body {
    set figures [vco::figures [base_table]]
    list [near [dict get $figures kvco_ratio_max] [expr {7.0 / 3}] 1e-9] \
         [near [dict get $figures kvco_min_mhz_v] [expr {500.0 / 3}] 1e-6] \
         [near [dict get $figures kvco_max_mhz_v] [expr {500.0 / 3}] 1e-6] \
         [near [vco::local_gain [base_table] 5 0.3] [expr {700e6 / 3}] 1.0]
} -result {1 1 1 1}

test vco-gain-flat {a straight band has a ratio of 1} -body {
    format %.6f [figure [curve_table 6.0e9 50e6 400e6 0] kvco_ratio_max]
} -result 1.000000

test vco-gain-worst-one-order {band 3 at 1.5 to 1, band 11 at 1.2 to 1} -body {
    set table [curve_table 6.0e9 50e6 400e6 0]
    set table [bend_band [bend_band $table 3 400e6 [bend 400e6 1.5]] 11 400e6 [bend 400e6 1.2]]
    format %.4f [figure $table kvco_ratio_max]
} -result 1.5000

test vco-gain-worst-other-order {band 3 at 1.2 to 1, band 11 at 1.5 to 1} -body {
    set table [curve_table 6.0e9 50e6 400e6 0]
    set table [bend_band [bend_band $table 11 400e6 [bend 400e6 1.5]] 3 400e6 [bend 400e6 1.2]]
    format %.4f [figure $table kvco_ratio_max]
} -result 1.5000

test vco-gain-spread-both-orders {the least and largest gain at 0.6 V over bands, in either place} -body {
    set low [bend_band [bend_band [curve_table 6.0e9 50e6 400e6 0] 2 300e6 0] 13 550e6 0]
    set high [bend_band [bend_band [curve_table 6.0e9 50e6 400e6 0] 2 550e6 0] 13 300e6 0]
    lmap table [list $low $high] {
        list [near [figure $table kvco_min_mhz_v] 300 1e-6] [near [figure $table kvco_max_mhz_v] 550 1e-6]
    }
} -result {{1 1} {1 1}}

test vco-gain-reversed {a band whose gain falls to zero counts as 1000} -body {
    set table [curve_table 6.0e9 50e6 400e6 0]
    figure [shift $table 6 0.7 -50e6] kvco_ratio_max
} -result 1000.0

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

test vco-table-round-trip {a written table reads back to the same figures} -setup {
    set path [makeFile {} vco_written.txt]
} -body {
    vco::write_table $path [base_table]
    expr {[vco::figures [vco::read_table $path]] eq [vco::figures [base_table]]}
} -cleanup {
    removeFile vco_written.txt
} -result 1

test vco-table-short {a table without band 15 at 0.95 V fails} -setup {
    set table [base_table]
    dict unset table [vco::key 15 0.95]
    set path [makeFile [table_text $table] vco_short.txt]
} -body {
    vco::read_table $path
} -cleanup {
    removeFile vco_short.txt
} -returnCodes error -match glob -result {*239 frequencies, not 240}

test vco-table-garbled {a frequency with a unit glued on fails} -setup {
    set lines [split [table_text [base_table]] \n]
    lset lines 20 "1 0.3 5.99e9GHz"
    set path [makeFile [join $lines \n] vco_garbled.txt]
} -body {
    vco::read_table $path
} -cleanup {
    removeFile vco_garbled.txt
} -returnCodes error -match glob -result {*line 21 is not*}

test vco-table-missing {no table file fails} -body {
    vco::read_table [file join $here cases no_such_table.txt]
} -returnCodes error -match glob -result {no table*}

test vco-table-wrong-band {band 16 in place of band 0 fails} -body {
    set table [base_table]
    dict unset table [vco::key 0 0.3]
    dict set table [vco::key 16 0.3] 6e9
    vco::figures $table
} -returnCodes error -match glob -result {the table has no band 0 at 0.3 V}

test vco-table-repeat {a repeated line fails} -setup {
    set path [makeFile "[table_text [base_table]]\n3 0.6 6.15e9" vco_repeat.txt]
} -body {
    vco::read_table $path
} -cleanup {
    removeFile vco_repeat.txt
} -returnCodes error -match glob -result {*repeats band 3, control 0.6}

test vco-bits {band 9 drives band3 and band0} -body {
    vco::bits 9
} -result {1 0 0 1}
