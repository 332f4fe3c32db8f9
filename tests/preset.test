# preset bench measurements on exponentials with known time constants

source [file join [file dirname [file dirname [file normalize [info script]]]] bench preset.tcl]

set preset_cases [file join [file dirname [file normalize [info script]]] cases]

# first-order step from start toward target beginning at from, sampled every step
proc preset_step {start target from tau stop step} {
    set times {}
    set values {}
    for {set t 0.0} {$t <= $stop + 1e-15} {set t [expr {$t + $step}]} {
        lappend times $t
        lappend values [expr {$t < $from ? $start : $target + ($start - $target) * exp(-($t - $from) / $tau)}]
    }
    return [list $times $values]
}

# a data file in the bench's layout: preset rises over 50 ps at from, vref sits at
# target, and zero and vctrl step from start with their own time constants
proc preset_file {name start target from zero_tau vctrl_tau} {
    set stop 1.2e-6
    set step 2e-9
    lassign [preset_step $start $target $from $zero_tau $stop $step] times zero
    lassign [preset_step $start $target $from $vctrl_tau $stop $step] - vctrl
    set lines [list "time v(preset) v(vref) v(vcp) v(zero) v(vctrl)"]
    foreach t $times z $zero c $vctrl {
        set p [expr {$t < $from - 25e-12 ? 0.0 : 1.2}]
        lappend lines [format "%.6e %.6e %.6e %.6e %.6e %.6e" $t $p $target $c $z $c]
    }
    return [makeFile [join $lines \n] $name]
}

test tau-rise {a rise from 0 V with a time constant of 80 ns reads 80 ns} -body {
    lassign [preset_step 0 0.6 20e-9 80e-9 1.2e-6 1e-9] t v
    set tau [preset::time_constant $t $v 0.6 20e-9 $preset::share 0.02]
    expr {abs($tau - 80e-9) < 0.5e-9}
} -result 1

test tau-fall {a fall from 0.9 V with a time constant of 35 ns reads 35 ns} -body {
    lassign [preset_step 0.9 0.6 20e-9 35e-9 1.2e-6 1e-9] t v
    set tau [preset::time_constant $t $v 0.6 20e-9 $preset::share 0.02]
    expr {abs($tau - 35e-9) < 0.5e-9}
} -result 1

test tau-share {the share is one less 1/e} -body {
    format %.4f $preset::share
} -result 0.6321

test tau-short-run {a waveform that ends short of its target fails} -body {
    lassign [preset_step 0 0.6 20e-9 400e-9 1.2e-6 1e-9] t v
    preset::time_constant $t $v 0.6 20e-9 $preset::share 0.02
} -returnCodes error -match glob -result {*short of*}

test tau-no-step {a waveform that starts at its target fails} -body {
    lassign [preset_step 0.6 0.6 20e-9 40e-9 1e-6 1e-9] t v
    preset::time_constant $t $v 0.6 20e-9 $preset::share 0.02
} -returnCodes error -match glob -result {no step*}

test tau-first-crossing {a fall takes its first falling crossing, not a later rise} -body {
    set tau [preset::time_constant {0 1 2 3} {0.9 0.65 0.8 0.6} 0.6 0 $preset::share 0.02]
    format %.3f $tau
} -result 0.759

test settle-known {an exponential from 0 to 0.6 V enters 2 mV after tau ln 300} -body {
    lassign [preset_step 0 0.6 20e-9 50e-9 1.2e-6 0.5e-9] t v
    set settle [preset::settle_time $t $v 0.6 20e-9 2e-3]
    expr {abs($settle - 50e-9 * log(300)) < 1e-9}
} -result 1

test settle-outside {a waveform that ends outside the band fails} -body {
    preset::settle_time {0 1 2} {0 0.3 0.59} 0.6 0 2e-3
} -returnCodes error -match glob -result {*ends outside*}

# whole runs from data files

test run-zero-worse {the slower c1 node sets the run's time constant} -body {
    set path [preset_file preset_a.dat 0 0.6 20e-9 90e-9 30e-9]
    set tau [lindex [preset::measure_run $path 1.2] 0]
    expr {abs($tau - 90e-9) < 2e-9}
} -result 1

test run-vctrl-worse {the slower vctrl sets it the other way round} -body {
    set path [preset_file preset_b.dat 0.9 0.6 20e-9 30e-9 90e-9]
    set tau [lindex [preset::measure_run $path 1.2] 0]
    expr {abs($tau - 90e-9) < 2e-9}
} -result 1

test run-target {the target is vref's final value} -body {
    set path [preset_file preset_c.dat 0 0.58 20e-9 40e-9 40e-9]
    format %.3f [lindex [preset::measure_run $path 1.2] 2]
} -result 0.580

test worst-high-start {the start from 0.9 V is the worse when it is slower} -body {
    set low [preset::measure_run [preset_file preset_low.dat 0 0.6 20e-9 30e-9 30e-9] 1.2]
    set high [preset::measure_run [preset_file preset_high.dat 0.9 0.6 20e-9 70e-9 30e-9] 1.2]
    set first [lindex [preset::worst [list $low $high]] 0]
    set second [lindex [preset::worst [list $high $low]] 0]
    list [expr {abs($first - 70e-9) < 2e-9}] [expr {$first == $second}]
} -result {1 1}

test worst-low-start {the start from 0 V is the worse when it is slower} -body {
    set low [preset::measure_run [preset_file preset_low2.dat 0 0.6 20e-9 60e-9 60e-9] 1.2]
    set high [preset::measure_run [preset_file preset_high2.dat 0.9 0.6 20e-9 25e-9 25e-9] 1.2]
    set first [lindex [preset::worst [list $low $high]] 0]
    set second [lindex [preset::worst [list $high $low]] 0]
    list [expr {abs($first - 60e-9) < 2e-9}] [expr {$first == $second}]
} -result {1 1}

test worst-none {no runs fail} -body {
    preset::worst {}
} -returnCodes error -match glob -result {no runs*}

# out of power-down: preset high throughout, pd_n rising at 20 ns
proc powerup_file {name tau} {
    lassign [preset_step 0 0.6 20e-9 $tau 1.2e-6 2e-9] times values
    set lines [list "time v(pd_n) v(preset) v(vref) v(vcp) v(zero) v(vctrl)"]
    foreach t $times v $values {
        set pd [expr {$t < 20e-9 - 25e-12 ? 0.0 : 1.2}]
        lappend lines [format "%.6e %.6e 1.2 0.6 %.6e %.6e %.6e" $t $pd $v $v $v]
    }
    return [makeFile [join $lines \n] $name]
}

test powerup-edge {the power-up run counts from the pd_n edge} -body {
    set tau [lindex [preset::measure_run [powerup_file preset_powerup.dat 120e-9] 1.2 v(pd_n)] 0]
    expr {abs($tau - 120e-9) < 2e-9}
} -result 1

test powerup-wrong-edge {the same run read from preset, which never rises, fails} -body {
    preset::measure_run [powerup_file preset_powerup.dat 120e-9] 1.2
} -returnCodes error -match glob -result {v(preset) rises 0 times*}

test run-missing {a missing data file fails} -body {
    preset::measure_run [file join $preset_cases no_such_preset.dat] 1.2
} -returnCodes error -match glob -result {no data file*}

test run-garbled {a garbled data file fails} -body {
    preset::measure_run [file join $preset_cases preset_garbled.dat] 1.2
} -returnCodes error -match glob -result {*holds*}

test run-no-column {a data file without vctrl fails} -body {
    set path [makeFile "time v(preset) v(vref) v(zero)\n0 0 0.6 0\n1e-6 1.2 0.6 0.6" preset_short.dat]
    preset::measure_run $path 1.2
} -returnCodes error -match glob -result {*no column v(vctrl)}

test run-no-preset {a run in which preset never rises fails} -body {
    set path [makeFile "time v(preset) v(vref) v(vcp) v(zero) v(vctrl)\n0 0 0.6 0 0 0\n1e-6 0 0.6 0.6 0.6 0.6" preset_flat.dat]
    preset::measure_run $path 1.2
} -returnCodes error -match glob -result {v(preset) rises 0 times*}

# the release out of power-down

# what the entry testbench prints, with three counts in the given order
proc entry_output {locked band_hold overrides} {
    return "entry_cycles_locked = $locked\nentry_cycles_band_hold = $band_hold\nentry_cycles_overrides = $overrides\nentry_errors = 0"
}

test entry-fewest {the fewest cycles of the three entries stand} -body {
    preset::entry_cycles [entry_output 260 256 300]
} -result 256

test entry-fewest-other-order {the fewest stands in the other order too} -body {
    preset::entry_cycles [entry_output 300 260 36]
} -result 36

test entry-missing {an entry the testbench did not print fails} -body {
    preset::entry_cycles "entry_cycles_locked = 36\nentry_cycles_overrides = 36\nentry_errors = 0"
} -returnCodes error -match glob -result {*0 entry_cycles_band_hold lines*}

test entry-twice {an entry printed twice fails} -body {
    preset::entry_cycles "[entry_output 36 36 36]\nentry_cycles_locked = 40"
} -returnCodes error -match glob -result {*2 entry_cycles_locked lines*}

test entry-garbled {a count that is not a number fails} -body {
    preset::entry_cycles [entry_output 3x6 36 36]
} -returnCodes error -match glob -result {entry_cycles_locked is not a count*}

test entry-error {an error line of the testbench fails} -body {
    preset::entry_cycles "entry_error locked: the release reads pd_n 1 preset 1 div_rst 0\n[entry_output 36 36 36]"
} -returnCodes error -match glob -result {*reports: entry_error locked*}

test entry-no-count {output without its error count fails} -body {
    preset::entry_cycles "entry_cycles_locked = 36\nentry_cycles_band_hold = 36\nentry_cycles_overrides = 36"
} -returnCodes error -match glob -result {*no error count*}

test plan-known {36 logic cycles at 205 MHz put the release 351.2 ns after pd_n, and the first free edge half a period less the flop delay after it} -body {
    lassign [preset::release_plan 36] pd release edges
    list [format %.1f [expr {($release - $pd) * 1e9}]] \
        [format %.3f [expr {([lindex $edges 0] - $release) * 1e9}]] \
        [format %.3f [expr {([lindex $edges 1] - [lindex $edges 0]) * 1e9}]] [llength $edges]
} -result {351.2 2.139 4.878 7}

# a current of pulses of known charge, one 200 ps wide 100 ps after each edge
proc pulse_current {edges charges} {
    set times {0.0}
    set values {0.0}
    foreach edge $edges q $charges {
        if {$q eq ""} {
            continue
        }
        set i [expr {$q / 200e-12}]
        lappend times [expr {$edge + 100e-12}] [expr {$edge + 101e-12}] [expr {$edge + 299e-12}] [expr {$edge + 300e-12}]
        lappend values 0.0 $i $i 0.0
    }
    lappend times [expr {[lindex $edges end] + 1e-9}]
    lappend values 0.0
    return [list $times $values]
}

test charges-known {each window holds its own cycle's pulse, by sign and size} -body {
    set edges {5e-9 10e-9 15e-9 20e-9}
    lassign [pulse_current $edges {20e-15 -40e-15 60e-15}] t i
    lmap q [preset::cycle_charges $t $i $edges 0.5e-9] {expr {round($q * 1e15)}}
} -result {20 -40 60}

test charges-window-ahead {a pulse 0.3 ns before the next edge falls in the next cycle's window} -body {
    set edges {5e-9 10e-9 15e-9}
    lassign [pulse_current {5e-9 9.6e-9 15e-9} {0 30e-15 ""}] t i
    lmap q [preset::cycle_charges $t $i $edges 0.5e-9] {expr {round($q * 1e15)}}
} -result {0 30}

test charges-outside {a window past the end of the run fails} -body {
    preset::cycle_charges {0 1e-9 2e-9} {0 0 0} {0.6e-9 1.6e-9 2.6e-9} 0.5e-9
} -returnCodes error -match glob -result {*outside the run}

test charges-one-edge {one edge makes no window} -body {
    preset::cycle_charges {0 1e-9 2e-9} {0 0 0} {1e-9} 0.5e-9
} -returnCodes error -match glob -result {need two*}

test powerup-error-known {a 130 uA pump whose first cycle sinks 100 fC more reads -769 ps} -body {
    set held {-4e-15 -4e-15 -4e-15 -4e-15 -4e-15 61e-15}
    set powered {-104e-15 -50e-15 -10e-15 -4e-15 -4e-15 50e-15}
    lassign [preset::powerup_error $powered $held 0.5e-9] worst current errors
    list [format %.1f [expr {$worst * 1e12}]] [format %.1f [expr {$current * 1e6}]] \
        [format %.1f [expr {[lindex $errors 1] * 1e12}]] [llength $errors]
} -result {-769.2 130.0 -353.8 5}

test powerup-error-worst-later {the largest magnitude stands when it comes later and rises} -body {
    set held {0 0 0 0 0 65e-15}
    lindex [preset::powerup_error {10e-15 -20e-15 30e-15 0 0 65e-15} $held 0.5e-9] 0
} -result [expr {30e-15 / 130e-6}]

test powerup-error-worst-first {the largest magnitude stands when it comes first} -body {
    set held {0 0 0 0 0 65e-15}
    lindex [preset::powerup_error {-30e-15 20e-15 10e-15 0 0 65e-15} $held 0.5e-9] 0
} -result [expr {-30e-15 / 130e-6}]

test powerup-error-no-current {a late cycle that adds no charge fails} -body {
    preset::powerup_error {0 0 0} {0 5e-15 5e-15} 0.5e-9
} -returnCodes error -match glob -result {the late cycle adds no charge*}

test powerup-error-lengths {runs of unequal length fail} -body {
    preset::powerup_error {0 0 0} {0 0 0 65e-15} 0.5e-9
} -returnCodes error -match glob -result {need the same count*}

foreach name {preset_a.dat preset_b.dat preset_c.dat preset_low.dat preset_high.dat preset_low2.dat
        preset_high2.dat preset_short.dat preset_flat.dat preset_powerup.dat} {
    removeFile $name
}
