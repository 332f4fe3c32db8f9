# pump bench measurements on data with known answers

source [file join [file dirname [file dirname [file normalize [info script]]]] bench pump.tcl]

set pump_cases [file join [file dirname [file normalize [info script]]] cases]

proc pump_line {zero slope offsets} {
    lmap x $offsets {expr {$slope * ($x - $zero)}}
}

# a data file in the layout of wrdata from piecewise-linear signals, each a list of
# time and value pairs; every signal is interpolated at every breakpoint of the others
proc pump_table {name signals} {
    set times {}
    dict for {signal points} $signals {
        foreach {t v} $points {
            lappend times $t
        }
    }
    set times [lsort -real -unique $times]
    set lines [list "time [dict keys $signals]"]
    foreach t $times {
        set row [list [format %.6e $t]]
        dict for {signal points} $signals {
            set ts {}
            set vs {}
            foreach {a b} $points {
                lappend ts $a
                lappend vs $b
            }
            if {$t >= [lindex $ts end]} {
                set v [lindex $vs end]
            } else {
                set v [measure::value_at $ts $vs $t]
            }
            lappend row [format %.6e $v]
        }
        lappend lines [join $row " "]
    }
    return [makeFile [join $lines \n] $name]
}

# a rising edge of 40 ps centred on t and a fall high later
proc pump_clock_edge {t {high 2.5e-9}} {
    list [expr {$t - 20e-12}] 0 [expr {$t + 20e-12}] 1.2 [expr {$t + $high}] 1.2 [expr {$t + $high + 40e-12}] 0
}

# a pulse of the given level from rise to fall, with 2 ps edges
proc pump_pulse {rise fall level} {
    list [expr {$rise - 1e-12}] 0 [expr {$rise + 1e-12}] $level [expr {$fall - 1e-12}] $level [expr {$fall + 1e-12}] 0
}

# three cycles from first_edge: fb 30 ps late with 50 fC of up charge, fb 20 ps early with
# 30 fC of down charge, then aligned edges and no pulses
proc pump_sweep_table {name} {
    set e0 0.6e-9
    set e1 5.6e-9
    set e2 10.6e-9
    return [pump_table $name [dict create \
        i(vsense) [concat {0 0} [pump_pulse 0.8e-9 0.85e-9 1e-3] [pump_pulse 5.8e-9 5.83e-9 -1e-3] {12e-9 0}] \
        v(up) [concat {0 0} [pump_pulse 0.8e-9 1e-9 1.2] [pump_pulse 5.83e-9 6e-9 1.2] {12e-9 0}] \
        v(dn) [concat {0 0} [pump_pulse 0.85e-9 1e-9 1.2] [pump_pulse 5.8e-9 6e-9 1.2] {12e-9 0}] \
        v(ref) [concat {0 0} [pump_clock_edge $e0] [pump_clock_edge $e1] [pump_clock_edge $e2] {12e-9 0}] \
        v(fb) [concat {0 0} [pump_clock_edge [expr {$e0 + 30e-12}]] [pump_clock_edge [expr {$e1 - 20e-12}]] \
            [pump_clock_edge $e2] {12e-9 0}]]]
}

# the held section from start = 1 ns with lead 0.8 ns: up current 0.95 mA while ref leads,
# down current 0.97 mA while fb leads, overlaps of first and second ps, and the divider
# clock 190 ps and 210 ps ahead of the two fb edges
proc pump_held_table {name first second} {
    set behind 3e-9
    return [pump_table $name [dict create \
        i(vsense) [concat {0 0} [pump_pulse 1.3e-9 2.1e-9 0.95e-3] [pump_pulse 3.3e-9 4.1e-9 -0.97e-3] {5e-9 0}] \
        v(up) [concat {0 0} [pump_pulse 1.3e-9 2.25e-9 1.2] [pump_pulse [expr {4.25e-9 - $second}] 4.25e-9 1.2] {5e-9 0}] \
        v(dn) [concat {0 0} [pump_pulse [expr {2.25e-9 - $first}] 2.25e-9 1.2] [pump_pulse 3.3e-9 4.25e-9 1.2] {5e-9 0}] \
        v(div3) [concat {0 0} [pump_clock_edge [expr {1.8e-9 - 190e-12}] 0.5e-9] [pump_clock_edge [expr {$behind - 210e-12}] 0.5e-9] {5e-9 0}] \
        v(fb) [concat {0 0} [pump_clock_edge 1.8e-9 0.5e-9] [pump_clock_edge $behind 0.5e-9] {5e-9 0}]]]
}

test pump-zero-known {the zero of a rising line, away from the origin on either side} -body {
    set offsets {-60 -20 20 60}
    list [expr {abs([pump::zero_offset $offsets [pump_line 7.5 1e-15 $offsets]] - 7.5) < 1e-9}] \
         [expr {abs([pump::zero_offset $offsets [pump_line -12 2e-15 $offsets]] + 12) < 1e-9}] \
         [expr {abs([pump::zero_offset $offsets [pump_line 41 0.5e-15 $offsets]] - 41) < 1e-9}]
} -result {1 1 1}

test pump-zero-kinked {a bend between the bracketing offsets only moves the answer within the bracket} -body {
    # slope 1.5 below 10 ps and 1 above: the zero at 0 sits in the bracket -20 to 20
    set zero [pump::zero_offset {-60 -20 20 60} {-90e-15 -30e-15 20e-15 60e-15}]
    expr {abs($zero - 4.0) < 1e-9}
} -result 1

test pump-zero-falling {a charge that falls with the offset is a sign error and fails} -body {
    pump::zero_offset {-60 -20 20 60} [pump_line 0 -1e-15 {-60 -20 20 60}]
} -returnCodes error -match glob -result {charge falls*}

test pump-zero-outside {no crossing inside the swept offsets fails} -body {
    pump::zero_offset {-60 -20 20 60} [pump_line 80 1e-15 {-60 -20 20 60}]
} -returnCodes error -match glob -result {*does not cross zero*}

test pump-zero-garbled {a non-number or a missing charge fails} -body {
    list [catch {pump::zero_offset {-60 -20 20 60} {-1e-15 x 1e-15 2e-15}}] \
         [catch {pump::zero_offset {-60 -20 20 60} {-1e-15 1e-15 2e-15}}]
} -result {1 1}

test pump-slope-known {the slope is that of the bracketing pair, 1 mA a ps apart from a 2 mA stretch} -body {
    # 2 fC/ps below -20 ps, 1 fC/ps from -20 to 20 ps, where the zero lies
    set charges {-60e-15 -20e-15 20e-15 100e-15}
    list [format %.3e [pump::zero_slope {-40e-12 -20e-12 20e-12 80e-12} $charges]] \
         [format %.3e [pump::zero_slope {-40e-12 -20e-12 20e-12 80e-12} {-100e-15 -60e-15 -20e-15 40e-15}]]
} -result {1.000e-03 1.000e-03}

test pump-slope-outside {a slope without a zero crossing fails} -body {
    pump::zero_slope {-30e-12 0 30e-12} {10e-15 20e-15 30e-15}
} -returnCodes error -match glob -result {*does not cross zero*}

test pump-parity-known {the alternating part of three cycles, and the zero and slope without it} -body {
    # 0.4 mA slope, zero at -5 ps, 1.5 fC added to the even cycles and taken from the odd one
    set phases {-31e-12 1e-12 29e-12}
    set charges [lmap x $phases sign {1 -1 1} {expr {0.4e-3 * ($x + 5e-12) + $sign * 1.5e-15}}]
    lassign [pump::even_charges [lmap x $phases q $charges {list $x $q}]] measured even crossed
    list [format %.3e [pump::parity $phases $charges]] [format %.3e [pump::zero_offset $measured $even]] \
        [format %.3e [pump::zero_slope $measured $even]] $crossed
} -result {1.500e-15 -5.000e-12 4.000e-04 1}

test pump-parity-sign {an odd cycle above the line gives a negative alternating part} -body {
    set phases {-30e-12 0 30e-12}
    set charges [lmap x $phases sign {1 -1 1} {expr {0.4e-3 * $x - $sign * 2e-15}}]
    format %.3e [pump::parity $phases $charges]
} -result -2.000e-15

test pump-parity-miss {three cycles on one side of the zero report no crossing} -body {
    lindex [pump::even_charges {{-30e-12 5e-15} {0 17e-15} {30e-12 29e-15}}] 2
} -result 0

test pump-parity-garbled {a wrong count, a non-number, falling phases or a falling charge fail} -body {
    list [catch {pump::parity {0 1} {0 1}}] [catch {pump::parity {0 x 2} {0 1 2}}] \
        [catch {pump::parity {0 2 1} {0 1 2}}] [catch {pump::parity {0 1 2} {2 1 0}}]
} -result {1 1 1 1}

# three cycles at -20, 0 and 20 ps about a guess, with slope, zero and parity as given
proc pump_three {zero slope alternating} {
    lmap x {-20e-12 0 20e-12} sign {1 -1 1} {list $x [expr {$slope * ($x - $zero) + $sign * $alternating}]}
}

test pump-fit-centred {a zero near the middle cycle needs no second run, and is centred 3 ps earlier} -body {
    lassign [pump::fit [pump_three -3e-12 0.2e-3 1e-15] 0] zero slope moved centre
    list [format %.3e $zero] [format %.3e $slope] $moved [format %.3e $centre]
} -result {-3.000e-12 2.000e-04 {} -3.000e-12}

test pump-fit-off-centre {a zero 12 ps from the middle cycle moves the placement by 12 ps, either side} -body {
    set late [pump::fit [pump_three 12e-12 0.2e-3 -1e-15] 5e-12]
    set early [pump::fit [pump_three -12e-12 0.2e-3 1e-15] 5e-12]
    list [format %.3e [lindex $late 0]] [format %.3e [lindex $late 2]] [format %.3e [lindex $late 3]] \
        [format %.3e [lindex $early 0]] [format %.3e [lindex $early 2]] [format %.3e [lindex $early 3]]
} -result {1.200e-11 1.700e-11 1.700e-11 -1.200e-11 -7.000e-12 -7.000e-12}

test pump-fit-missed {a zero outside the cycles gives no zero and a placement about it} -body {
    lassign [pump::fit [pump_three 30e-12 0.2e-3 0] 0] zero slope moved centre
    list $zero $slope [format %.3e $moved] [format %.3e $centre]
} -result {{} {} 3.000e-11 3.000e-11}

test pump-fit-garbled {a garbled charge fails} -body {
    pump::fit {{-20e-12 x} {0 1e-15} {20e-12 2e-15}} 0
} -returnCodes error -match glob -result {*non-number*}

test pump-phase-known {the delay of fb behind ref at the detector's inputs, both signs} -body {
    set t {0 1e-9 1.04e-9 1.07e-9 1.11e-9 2e-9}
    set early {0 0 1.2 1.2 1.2 1.2}
    set late {0 0 0 0 1.2 1.2}
    list [format %.3e [pump::phase $t $early $late 0.6 0 2e-9]] [format %.3e [pump::phase $t $late $early 0.6 0 2e-9]]
} -result {7.000e-11 -7.000e-11}

test pump-phase-missing {a window without a rising edge of either signal fails} -body {
    pump::phase {0 1e-9 2e-9} {0 1.2 1.2} {0 0 0} 0.6 0 2e-9
} -returnCodes error -match glob -result {*rising edge of second*}

test pump-cycles-known {phase and charge of a late and an early fb edge} -body {
    set path [pump_sweep_table pump_sweep_known.dat]
    set result [lmap figure [pump::cycle_figures $path {0 1} 0.6] {lmap x $figure {format %.3e $x}}]
    removeFile pump_sweep_known.dat
    set result
} -result {{3.000e-11 5.000e-14} {-2.000e-11 -3.000e-14}}

test pump-cycles-no-pulse {a cycle without its pulses fails} -body {
    set path [pump_sweep_table pump_sweep_idle.dat]
    set code [catch {pump::cycle_figures $path {0 1 2} 0.6} message]
    removeFile pump_sweep_idle.dat
    list $code [string match {*expected one pulse*} $message]
} -result {1 1}

test pump-cycles-garbled {a garbled or missing data file fails} -body {
    set path [pump_sweep_table pump_sweep_bad.dat]
    set fh [open $path]
    set text [read $fh]
    close $fh
    set fh [open $path w]
    puts -nonewline $fh [regsub {1\.200000e\+00} $text {1.2e+0x}]
    close $fh
    set garbled [catch {pump::cycle_figures $path {0 1} 0.6} message]
    removeFile pump_sweep_bad.dat
    list $garbled [string match {*holds 1.2e+0x*} $message] \
        [catch {pump::cycle_figures [file join $pump_cases pump_no_such.dat] {0 1} 0.6}]
} -result {1 1 1}

test pump-cycles-columns {a data file without the detector inputs fails} -body {
    pump::cycle_figures [file join $pump_cases pump_sweep.dat] {0} 0.6
} -returnCodes error -match glob -result {*has no column v(ref)*}

test pump-dummy-known {the mean offset of the dummy node from vcp, either sign} -body {
    set high [pump_table pump_dummy_high.dat [dict create v(xcp.vdum) {0 0.603 1e-9 0.603} v(vcp) {0 0.6 1e-9 0.6}]]
    set low [pump_table pump_dummy_low.dat [dict create v(xcp.vdum) {0 0.295 0.5e-9 0.299 1e-9 0.299} v(vcp) {0 0.3 1e-9 0.3}]]
    set result [list [format %.3e [pump::dummy_offset $high 0 0.4e-9]] [format %.3e [pump::dummy_offset $low 0 1e-9]]]
    removeFile pump_dummy_high.dat
    removeFile pump_dummy_low.dat
    set result
} -result {3.000e-03 -2.000e-03}

test pump-dummy-missing {a file without the dummy node fails} -body {
    pump::dummy_offset [file join $pump_cases pump_sweep.dat] 0 1e-9
} -returnCodes error -match glob -result {*has no column v(xcp.vdum)*}

test pump-replica-known {the mean offset of the replica node from vcp, either sign} -body {
    set high [pump_table pump_replica_high.dat [dict create v(xcp.vrep) {0 0.904 1e-9 0.904} v(xcp.vdum) {0 0.9 1e-9 0.9} v(vcp) {0 0.9 1e-9 0.9}]]
    set low [pump_table pump_replica_low.dat [dict create v(xcp.vrep) {0 0.294 0.5e-9 0.298 1e-9 0.298} v(vcp) {0 0.3 1e-9 0.3}]]
    set result [list [format %.3e [pump::replica_offset $high 0 1e-9]] [format %.3e [pump::replica_offset $low 0 1e-9]] \
        [format %.3e [pump::dummy_offset $high 0 1e-9]]]
    removeFile pump_replica_high.dat
    removeFile pump_replica_low.dat
    set result
} -result {4.000e-03 -3.000e-03 0.000e+00}

test pump-replica-missing {a file without the replica node fails} -body {
    pump::replica_offset [file join $pump_cases pump_sweep.dat] 0 1e-9
} -returnCodes error -match glob -result {*no column v(xcp.vrep)}

# the lock detector's lines of pll_core, with vss as the decks' ground
proc pump_lock_lines {} {
    set fh [open [file join [file dirname [file dirname [file normalize [info script]]]] spice pll_core.spice]]
    set text [read $fh]
    close $fh
    if {![regexp {\* lock detector\n(.*?)\n\n} $text - block]} {
        error "pll_core.spice has no lock detector section"
    }
    return [lmap line [split $block \n] {regsub -all {\mvss\M} $line 0}]
}

test pump-lock-loads {the pump and model benches carry lock_det and its wires exactly as pll_core does} -setup {
    set saved [expr {[info exists env(SIGNOFF_VDD)] ? [list $env(SIGNOFF_VDD)] : {}}]
    set env(SIGNOFF_VDD) 1.2
    source [file join [file dirname [file dirname [file normalize [info script]]]] bench model.tcl]
} -body {
    set wanted [pump_lock_lines]
    set decks [list [pump::circuit {1e-9 6e-9} {1.01e-9 6.01e-9}] [model::pump_circuit 1 {1e-9 6e-9} 0.6 1.5e-12]]
    list [llength $wanted] [lmap deck $decks {
        set lines [split $deck \n]
        llength [lmap line $wanted {expr {[lsearch -exact $lines $line] >= 0 ? $line : [continue]}}]
    }]
} -cleanup {
    if {[llength $saved]} {
        set env(SIGNOFF_VDD) [lindex $saved 0]
    } else {
        unset env(SIGNOFF_VDD)
    }
} -result {7 {7 7}}

test pump-worst-orders {the largest magnitude over three voltages, in both orders and either sign} -body {
    list [pump::worst_magnitude {-30 10 20}] [pump::worst_magnitude {20 10 -30}] \
         [pump::worst_magnitude {12 -5 3}] [pump::worst_magnitude {3 -5 12}]
} -result {30 30 12 12}

test pump-worst-garbled {no values or a non-number fail} -body {
    list [catch {pump::worst_magnitude {}}] [catch {pump::worst_magnitude {1 nan? 2}}]
} -result {1 1}

test pump-spread-orders {the largest departure from the middle slope, above or below, in both orders} -body {
    list [format %.3f [pump::spread {0.88 1.0 1.05} 1.0]] [format %.3f [pump::spread {1.05 1.0 0.88} 1.0]] \
        [format %.3f [pump::spread {0.45 0.5 0.6} 0.5]] [format %.3f [pump::spread {0.6 0.5 0.45} 0.5]]
} -result {0.120 0.120 0.200 0.200}

test pump-spread-garbled {a garbled value or a reference that is not positive fails} -body {
    list [catch {pump::spread {0.4 x} 0.5}] [catch {pump::spread {0.4 0.5} 0}] [catch {pump::spread {0.4 0.5} y}]
} -result {1 1 1}

test pump-held-known {shorter overlap 150 ps, up 0.95 ma, down 0.97 ma, divider clock 200 ps ahead} -body {
    set pump::lead 0.8e-9
    set path [pump_held_table pump_held_a.dat 150e-12 160e-12]
    lassign [pump::held_figures $path 0.6 1e-9] reset up dn delay
    removeFile pump_held_a.dat
    list [format %.3e $reset] [format %.3e $up] [format %.3e $dn] [format %.3e $delay]
} -result {1.500e-10 9.500e-04 9.700e-04 2.000e-10}

test pump-held-orders {the shorter overlap is kept whichever section has it} -body {
    set pump::lead 0.8e-9
    set path [pump_held_table pump_held_b.dat 160e-12 150e-12]
    set reset [lindex [pump::held_figures $path 0.6 1e-9] 0]
    removeFile pump_held_b.dat
    format %.3e $reset
} -result 1.500e-10

test pump-held-wrong-file {a file without the held section fails} -body {
    set path [pump_sweep_table pump_held_wrong.dat]
    set code [catch {pump::held_figures $path 0.6 1e-9} message]
    removeFile pump_held_wrong.dat
    list $code [string match {*has no column v(div3)*} $message]
} -result {1 1}

test pump-overlap-orders {the overlap does not depend on which pulse is named first} -body {
    set t {0 1 1.1 3 3.1 4 4.1 5}
    set a {0 0 1 1 0 0 0 0}
    set b {0 0 0 1 1 1 0 0}
    list [pump::overlap $t $a $b 0.5 0 5] [pump::overlap $t $b $a 0.5 0 5]
} -result {1.0 1.0}

test pump-swing-known {peak-to-peak within the window only} -body {
    pump::swing {0 1 2 3 4} {5 1 3 2 9} 0.5 3.5
} -result 2

test pump-clock-order {clock edges that would overlap fail} -body {
    pump::clock {1e-9 0.9e-9} 1e-9
} -returnCodes error -match glob -result {clock edges out of order*}

test pump-divider-clock {the divider clock rises a flop delay ahead of each fb edge, halfway between and once before} -body {
    set pump::flop_delay 0.2e-9
    set points [regexp -all -inline {\S+} [string map {pwl( "" ) "" "{vdd}" 1} [pump::divider_clock {1e-9 6e-9}]]]
    set rises {}
    set last 0
    foreach {t v} $points {
        if {$v == 1 && $last == 0} {
            lappend rises [format %.3e [expr {$t - $pump::edge}]]
        }
        set last $v
    }
    set rises
} -result {4.000e-10 8.000e-10 3.300e-09 5.800e-09 8.300e-09}

test pump-release-known {a first cycle of 50 fC against a last of -30 fC is 80 ps at 1 ma} -body {
    lassign [pump::release_charges [file join $pump_cases pump_sweep.dat] 0 5e-9 5e-9 10e-9] first last
    list [expr {abs($first - 50e-15) < 1e-19}] [expr {abs($last + 30e-15) < 1e-19}] \
        [expr {abs([pump::release_error $first $last 1e-3] - 80e-12) < 1e-16}]
} -result {1 1 1}

test pump-release-swapped {the windows the other way round give the opposite sign} -body {
    lassign [pump::release_charges [file join $pump_cases pump_sweep.dat] 5e-9 10e-9 0 5e-9] first last
    expr {abs([pump::release_error $first $last 2e-3] + 40e-12) < 1e-16}
} -result 1

test pump-release-garbled {a garbled or missing data file fails} -body {
    list [catch {pump::release_charges [file join $pump_cases pump_sweep_garbled.dat] 0 5e-9 5e-9 10e-9}] \
        [catch {pump::release_charges [file join $pump_cases pump_no_such.dat] 0 5e-9 5e-9 10e-9}]
} -result {1 1}

test pump-release-no-current {a pump current of zero fails} -body {
    pump::release_error 50e-15 -30e-15 0
} -returnCodes error -match glob -result {*must be positive*}

test pump-guess-known {the 0.6 V placement by process, and the others at a found centre plus their distance} -body {
    list [format %.3e [pump::first_guess tt 0.6]] [format %.3e [pump::first_guess ss 0.6]] \
        [format %.3e [pump::first_guess ss 0.3]] [format %.3e [pump::first_guess ss 0.3 -12e-12]] \
        [format %.3e [pump::first_guess ff 0.9 13e-12]] [format %.3e [pump::first_guess tt 0.6 5e-12]]
} -result {-2.000e-12 -1.500e-11 -3.000e-12 0.000e+00 1.100e-11 5.000e-12}

test pump-guess-unknown {a process or control voltage without a guess starts at 0, or at the found centre} -body {
    list [pump::first_guess sf 0.6] [pump::first_guess sf 0.3 7e-12] [pump::first_guess tt 0.45 -3e-12]
} -result {0.0 7e-12 -3e-12}

test pump-guess-garbled {a found centre that is not a number fails} -body {
    pump::first_guess tt 0.3 x
} -returnCodes error -match glob -result {*must be a number*}

test pump-shift-settings {each run delays fb by its shift less the earliest, whichever comes first} -body {
    list [pump::shift_settings {0.3 0.9} {18e-12 2e-12}] [pump::shift_settings {0.9 0.3} {2e-12 18e-12}] \
        [pump::shift_settings {0.3 0.9} {-5e-12 -15e-12}]
} -result {{2e-12 {{control=0.3 fb_shift=1.6000e-11} {control=0.9 fb_shift=0.0000e+00}}} {2e-12 {{control=0.9 fb_shift=0.0000e+00} {control=0.3 fb_shift=1.6000e-11}}} {-15e-12 {{control=0.3 fb_shift=1.0000e-11} {control=0.9 fb_shift=0.0000e+00}}}}

test pump-shift-garbled {a missing or garbled shift fails} -body {
    list [catch {pump::shift_settings {0.3 0.9} {1e-12}}] [catch {pump::shift_settings {0.3 0.9} {1e-12 y}}] \
        [catch {pump::errors_at {0.3 0.9} {1e-12 2e-12 3e-12}}]
} -result {1 1 1}
