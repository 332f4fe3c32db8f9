# loop measurements on sequences with known answers

source [file join [file dirname [file normalize [info script]]] .. bench loop.tcl]

proc decay {start tau count {final 0.0}} {
    set list {}
    for {set k 0} {$k < $count} {incr k} {
        lappend list [expr {$final + $start * exp(-$k / double($tau))}]
    }
    return $list
}

test phase-errors-sign {a late feedback edge reads positive, an early one negative} -body {
    set late [loop::phase_errors {0 5e-9 10e-9} {0.25e-9 5.25e-9 10.25e-9}]
    set early [loop::phase_errors {0 5e-9} {-0.1e-9 4.9e-9}]
    list [lmap e $late {format %.3e $e}] [lmap e $early {format %.3e $e}]
} -result {{2.500e-10 2.500e-10 2.500e-10} {-1.000e-10 -1.000e-10}}

test phase-errors-nearest {each reference edge pairs with its nearest feedback edge} -body {
    set errors [loop::phase_errors {5e-9 10e-9} {1e-9 5.2e-9 9.9e-9 14e-9}]
    lmap e $errors {format %.2e $e}
} -result {2.00e-10 -1.00e-10}

test phase-errors-garbled {a garbled edge list fails} -body {
    loop::phase_errors {0 x} {0 1}
} -returnCodes error -match glob -result {*non-number*}

test lock-decay {an exponential tail of 250 ps and 4 cycles settles after 10 cycles} -body {
    # 250 exp(-k/4) <= 25 ps from k = 9.2
    loop::lock_cycles [decay 250e-12 4 80]
} -result 10

test lock-decay-offset {the band is taken about the settled value, not zero} -body {
    loop::lock_cycles [decay 250e-12 4 80 30e-12]
} -result 10

test lock-negative {a start error of either sign settles alike} -body {
    loop::lock_cycles [decay -250e-12 4 80]
} -result 10

test lock-long-tail {a 33-cycle tail is unsettled over 80 cycles} -body {
    # the rejected rule (a 60-cycle run judged against the mean of its cycles
    # 51 to 60) reads this tail as settled after about 40 cycles
    set tail [decay 250e-12 33 80]
    set old [loop::mean [lrange $tail 50 59]]
    set old_cycles 0
    for {set k 59} {$k >= 0} {incr k -1} {
        if {abs([lindex $tail $k] - $old) > 25e-12} {
            set old_cycles [expr {$k + 1}]
            break
        }
    }
    list [expr {$old_cycles <= 41}] [loop::lock_cycles $tail]
} -result {1 81}

test lock-ringing {a ringing response counts its last excursion} -body {
    set list {}
    for {set k 0} {$k < 80} {incr k} {
        lappend list [expr {250e-12 * exp(-$k / 6.0) * cos($k * 0.5)}]
    }
    # the last excursion beyond 25 ps is at cycle 13 (-26.5 ps)
    loop::lock_cycles $list
} -result 14

test run-length-settled {a 4-cycle tail has settled in 60 cycles, so the run stops there} -body {
    loop::run_length [decay 250e-12 4 60] 60 80
} -result 60

test run-length-tail {a 33-cycle tail has not settled in 60 cycles, so the run goes on to 80} -body {
    loop::run_length [decay 250e-12 33 60] 60 80
} -result 80

test run-length-offset-step {a step of 6 ps between the two halves is unsettled} -body {
    set list [concat [lrepeat 40 10e-12] [lrepeat 20 16e-12]]
    loop::run_length $list 60 80
} -result 80

test run-length-wrong-count {a first part of the wrong length fails} -body {
    loop::run_length [decay 250e-12 4 59] 60 80
} -returnCodes error -match glob -result {*59 cycles, not 60*}

test run-length-order {a first length not under the full one fails} -body {
    loop::run_length [decay 250e-12 4 80] 80 60
} -returnCodes error -match glob -result {*not shorter*}

test lock-short {a run under 40 cycles can't be judged} -body {
    loop::lock_cycles [decay 250e-12 4 30]
} -returnCodes error -match glob -result {*too short*}

test slips-none {32 oscillator periods in every feedback period} -body {
    set vco {}
    for {set i 0} {$i < 32 * 10 + 5} {incr i} {
        lappend vco [expr {$i * 156.25e-12 + 10e-12}]
    }
    set fb {}
    for {set k 0} {$k < 10} {incr k} {
        lappend fb [expr {$k * 5e-9 + 50e-12}]
    }
    loop::slips $fb $vco
} -result 0

test slips-one {a feedback period of 31 oscillator periods is a slip} -body {
    set vco {}
    for {set i 0} {$i < 32 * 10 + 5} {incr i} {
        lappend vco [expr {$i * 156.25e-12 + 10e-12}]
    }
    set fb {}
    for {set k 0} {$k < 10} {incr k} {
        lappend fb [expr {$k * 5e-9 + 50e-12 - ($k >= 5 ? 156.25e-12 : 0)}]
    }
    loop::slips $fb $vco
} -result 1

test slips-span {oscillator edges that end before the feedback edges fail} -body {
    set vco {}
    for {set i 0} {$i < 40} {incr i} {
        lappend vco [expr {$i * 156.25e-12}]
    }
    loop::slips {0 5e-9 10e-9} $vco
} -returnCodes error -result {the oscillator edges do not span the feedback edges}

test edge-gap {a quarter period of fb/2 apart reads 2.5 ns either way round} -body {
    list [format %.3g [loop::edge_gap {0 10e-9 20e-9} {2.5e-9 7.5e-9 12.5e-9}]] \
         [format %.3g [loop::edge_gap {2.5e-9 7.5e-9} {0 10e-9 20e-9}]]
} -result {2.5e-09 2.5e-09}

test edge-gap-empty {no edges fail} -body {
    loop::edge_gap {} {1}
} -returnCodes error -match glob -result {no edges*}

# the same decay with one cycle moved by each of the given amounts
proc bumped {list changes} {
    foreach {cycle amount} $changes {
        lset list $cycle [expr {[lindex $list $cycle] + $amount}]
    }
    return $list
}

test model-error-offset {runs that differ only in their settled values agree} -body {
    lassign [loop::model_error [decay 250e-12 4 80] [decay 250e-12 4 80 -12e-12]] percent
    format %.3f $percent
} -result 0.000

test model-error-same-start {from the same start, settled values 12 ps apart give steps of unequal size and the same shape} -body {
    lassign [loop::model_error [decay 250e-12 4 80] [decay 262e-12 4 80 -12e-12]] percent
    format %.3f $percent
} -result 0.000

test model-error-gap {a gap of 25 ps at cycle 3 is 10 % of a 250 ps step} -body {
    set transistor [decay 250e-12 4 80]
    lassign [loop::model_error $transistor [bumped $transistor {3 25e-12}]] percent cycle
    list [format %.2f $percent] $cycle
} -result {10.00 3}

test model-error-slower {a model twice as slow is 24.9 % off at its worst, at cycle 6} -body {
    # exp(-k/8) - exp(-k/4) peaks at k = 8 ln 2 = 5.5: 0.2488 at cycle 5 and 0.2492 at 6
    lassign [loop::model_error [decay 250e-12 4 80] [decay 250e-12 8 80]] percent cycle
    list [format %.1f $percent] $cycle
} -result {24.9 6}

test model-error-worst {the larger of two gaps stands, in either order and either way round} -body {
    set transistor [decay 250e-12 4 80]
    set first [bumped $transistor {3 25e-12 10 -40e-12}]
    set second [bumped $transistor {3 -40e-12 10 25e-12}]
    lmap pair [list [loop::model_error $transistor $first] [loop::model_error $first $transistor] \
        [loop::model_error $transistor $second] [loop::model_error $second $transistor]] {
        format "%.1f %d" {*}$pair
    }
} -result {{16.0 10} {16.0 10} {16.0 3} {16.0 3}}

test model-error-unsettled {an unsettled run has nothing to compare from} -body {
    loop::model_error [decay 250e-12 4 80] [decay 250e-12 33 80]
} -returnCodes error -match glob -result {the model run is unsettled*}

test model-error-garbled {unequal lengths, a non-number or a run with no step fail} -body {
    set run [decay 250e-12 4 80]
    list [catch {loop::model_error $run [lrange $run 0 end-1]}] \
        [catch {loop::model_error $run [lreplace $run 5 5 x]}] \
        [catch {loop::model_error $run [lrepeat 80 5e-12]} message] $message
} -result {1 1 1 {the model run starts at its settled value, so it has no step to scale the gap}}

test correction-right {a late fb corrected by a rising vctrl and a falling error reads 1, and so does an early one mirrored} -body {
    list [loop::correction_sign 50e-12 -20e-12 3e-3] [loop::correction_sign -50e-12 20e-12 -3e-3]
} -result {1 1}

test correction-wrong {a wrong move of either the error or vctrl reads -1} -body {
    list [loop::correction_sign 50e-12 20e-12 -3e-3] [loop::correction_sign 50e-12 -20e-12 -3e-3] \
        [loop::correction_sign 50e-12 20e-12 3e-3] [loop::correction_sign -50e-12 -20e-12 -3e-3]
} -result {-1 -1 -1 -1}

test correction-one-reading {one readable move decides when the other is below its floor} -body {
    list [loop::correction_sign 50e-12 -20e-12 0.1e-3] [loop::correction_sign 50e-12 1e-12 3e-3] \
        [loop::correction_sign 50e-12 1e-12 -3e-3]
} -result {1 1 -1}

test correction-unreadable {neither move readable, a zero start or a non-number fails} -body {
    list [catch {loop::correction_sign 50e-12 1e-12 0.1e-3} message] [string match {neither*} $message] \
        [catch {loop::correction_sign 0 -20e-12 3e-3}] [catch {loop::correction_sign 50e-12 x 3e-3}]
} -result {1 1 1 1}

# ten cycles from a release at 6 ns: errors moving by slope ps a cycle from 50 ps, and vctrl
# flat at 0.6 V until the release and then moving by rate V a ns
proc ten_cycles {slope rate} {
    set errors {}
    set refs {}
    for {set k 0} {$k < 10} {incr k} {
        lappend errors [expr {(50 + $slope * $k) * 1e-12}]
        lappend refs [expr {(7 + 5 * $k) * 1e-9}]
    }
    set times {}
    set vctrl {}
    for {set i 0} {$i <= 120} {incr i} {
        set t [expr {$i * 0.5e-9}]
        lappend times $t
        lappend vctrl [expr {0.6 + ($t > 6e-9 ? $rate * ($t - 6e-9) * 1e9 : 0.0)}]
    }
    return [list $errors $refs $times $vctrl]
}

test correction-moves-right {a falling error and a rising vctrl read as moves of -32 ps and +23.5 mV, sign 1} -body {
    lassign [ten_cycles -4 1e-3] errors refs times vctrl
    lassign [loop::correction_moves $errors $refs $times $vctrl 6e-9 5e-9] start change rise
    list [format %.1f [expr {$start * 1e12}]] [format %.2f [expr {$change * 1e12}]] \
        [format %.2f [expr {$rise * 1e3}]] [loop::correction_sign $start $change $rise]
} -result {50.0 -32.00 23.50 1}

test correction-moves-wrong {a growing error and a falling vctrl read -1} -body {
    lassign [ten_cycles 4 -1e-3] errors refs times vctrl
    lassign [loop::correction_moves $errors $refs $times $vctrl 6e-9 5e-9] start change rise
    list [format %.2f [expr {$change * 1e12}]] [format %.2f [expr {$rise * 1e3}]] \
        [loop::correction_sign $start $change $rise]
} -result {32.00 -23.50 -1}

test correction-moves-garbled {too few cycles, unpaired edges, a window off the waveform or a non-number fail} -body {
    lassign [ten_cycles -4 1e-3] errors refs times vctrl
    list [catch {loop::correction_moves [lrange $errors 0 2] [lrange $refs 0 2] $times $vctrl 6e-9 5e-9}] \
        [catch {loop::correction_moves $errors [lrange $refs 0 end-1] $times $vctrl 6e-9 5e-9}] \
        [catch {loop::correction_moves $errors $refs $times $vctrl 3e-9 5e-9}] \
        [catch {loop::correction_moves [lreplace $errors 4 4 nan?] $refs $times $vctrl 6e-9 5e-9}]
} -result {1 1 1 1}

test closed-form-nominal {with no offset the clock edges fall every 2.5 ns} -body {
    lmap t [loop::closed_form_edges 0.0 0.0 100e6 200e6 3] {format %.6f [expr {$t * 1e9}]}
} -result {2.500000 5.000000 7.500000}

test closed-form-offset {16 MHz at the vco moves the 160th edge by 1 MHz of the clock, and the ilfd lag of 1 ns delays it by 2.49 ps} -body {
    # 160 / 401 MHz = 399.0025 ns; the low-pass with tau = 1 ns leaves tau * 1 MHz / 401 MHz behind
    set fast [lindex [loop::closed_form_edges 16e6 0.0 1e15 200e6 160] end]
    set lagged [lindex [loop::closed_form_edges 16e6 0.0 [expr {1 / (2 * acos(-1) * 1e-9)}] 200e6 160] end]
    list [format %.4f [expr {$fast * 1e9}]] [format %.3f [expr {($lagged - $fast) * 1e12}]]
} -result {399.0025 2.494}

test closed-form-ramp {a vco rising at 80 MHz in 400 ns gains 16 cycles and 2 of them reach the clock} -body {
    # theta = 0.5 * 2e14 * t^2 = 16 vco cycles at 400 ns, 8 at the ilfd and 1 at the clock, so the
    # 161st clock edge falls at 400 ns; the low-pass leaves (2e14 / 4) (2 tau t - 2 tau^2) ilfd
    # cycles behind, an eighth of that at the clock, which then runs at 405 MHz: 12.32 ps
    set fast [lindex [loop::closed_form_edges 0.0 2e14 1e15 200e6 161] end]
    set lagged [lindex [loop::closed_form_edges 0.0 2e14 [expr {1 / (2 * acos(-1) * 1e-9)}] 200e6 161] end]
    list [format %.3f [expr {$fast * 1e9}]] [format %.2f [expr {($lagged - $fast) * 1e12}]]
} -result {400.000 12.32}

test closed-form-garbled {a zero corner or a non-number fails} -body {
    list [catch {loop::closed_form_edges 1e6 0.0 0 200e6 3}] [catch {loop::closed_form_edges x 0.0 1e8 200e6 3}]
} -result {1 1}

test worst-gap {the largest gap stands in either order} -body {
    list [loop::worst_gap {1.0 2.3 3.1} {1.0 2.0 3.0}] [loop::worst_gap {1.1 2.0 3.3} {1.0 2.0 3.0}]
} -match glob -result {{0.2999* 1} {0.2999* 2}}

test worst-gap-garbled {a missing edge or a non-number fails} -body {
    list [catch {loop::worst_gap {1.0 2.0} {1.0 2.0 3.0}}] [catch {loop::worst_gap {1.0 y} {1.0 2.0}}] \
        [catch {loop::worst_gap {} {}}]
} -result {1 1 1}

test model-cycles {the model's step file reads back in order} -body {
    lmap e [loop::model_cycles [file join $here cases loop_model_cycles.csv] 4] {format %.1f [expr {$e * 1e12}]}
} -result {250.0 180.0 -30.0 1.0}

test model-cycles-garbled {a garbled value, a missing cycle, a short file or no file fails} -body {
    list [catch {loop::model_cycles [file join $here cases loop_model_cycles_garbled.csv] 4}] \
        [catch {loop::model_cycles [file join $here cases loop_model_cycles_gap.csv] 4} message] \
        [string match {*holds cycle 3 where 2 belongs*} $message] \
        [catch {loop::model_cycles [file join $here cases loop_model_cycles.csv] 80}] \
        [catch {loop::model_cycles [file join $here cases loop_model_cycles_none.csv] 4}]
} -result {1 1 1 1 1}

test local-gain {the interval that holds the voltage gives the gain} -body {
    set levels {0.25 0.35 0.45}
    set frequencies {6.30e9 6.34e9 6.39e9}
    lmap v {0.30 0.35 0.40 0.45} {format %.0f [expr {[loop::local_gain $levels $frequencies $v] / 1e6}]}
} -result {400 400 500 500}

test placement {the reference ramp starts 25 ps ahead of the edge it places, a nanosecond after the release} -body {
    # fb at 12.3 ns less 250 ps puts the edge at 12.05 ns; its ramp starts at 12.025 ns, 2.025 ns into a period
    lmap t [loop::placement 12.3e-9 250e-12 80 5e-9] {format %.4f [expr {$t * 1e9}]}
} -result {2.0250 11.0500 411.5500}

test placement-period {a longer reference period moves the source delay and the stop} -body {
    # 12.025 ns is 2.0 ns into a 5.0125 ns period; ten cycles end at 12.05 + 50.125 - 0.5 ns
    lmap t [loop::placement 12.3e-9 250e-12 10 5.0125e-9] {format %.4f [expr {$t * 1e9}]}
} -result {2.0000 11.0500 61.6750}

test release-plan {a release 0.3 ns after the falling edge at 10 ns, then 80 rising edges from 12.5 ns} -body {
    # rising edges at 2.5 + 5k ns, so the ramp starts at 2.475 ns; the 80th edge is at 407.5 ns
    lmap t [loop::release_plan 10e-9 5e-9 0.3e-9 80] {format %.4f [expr {$t * 1e9}]}
} -result {2.4750 10.3000 412.0000}

test release-plan-early {a falling edge before the first period wraps the source delay into it} -body {
    lmap t [loop::release_plan 1e-9 5e-9 0.3e-9 2] {format %.4f [expr {$t * 1e9}]}
} -result {3.4750 1.3000 13.0000}

test release-plan-garbled {a delay past the next rising edge, a negative delay, no cycles or a non-number fail} -body {
    list [catch {loop::release_plan 10e-9 5e-9 2.5e-9 80} message] [string match {*before the next rising edge} $message] \
        [catch {loop::release_plan 10e-9 5e-9 -0.1e-9 80}] [catch {loop::release_plan 10e-9 5e-9 0.3e-9 0}] \
        [catch {loop::release_plan 10e-9 x 0.3e-9 80}]
} -result {1 1 1 1 1}

test value-at {linear interpolation between samples, and the ends} -body {
    set times {0 1e-9 2e-9 4e-9}
    set values {0 1.2 1.2 0}
    lmap t {0.25e-9 1.5e-9 3e-9 4e-9} {format %.3f [measure::value_at $times $values $t]}
} -result {0.300 1.200 0.600 0.000}

test value-at-outside {a time off the waveform or a garbled waveform fails} -body {
    list [catch {measure::value_at {0 1e-9} {0 1} 2e-9}] [catch {measure::value_at {0 1e-9} {0 y} 0.5e-9}] \
        [catch {measure::value_at {0} {0} 0}]
} -result {1 1 1}

# logic clock edges every 10 ns from 10 to 150 ns, and a flag that is high over the
# given spans, with 20 ps edges
proc flag_run {spans} {
    set edges {}
    for {set k 1} {$k <= 15} {incr k} {
        lappend edges [expr {$k * 10e-9}]
    }
    set times {0.0}
    set values {0.0}
    foreach {rise fall} $spans {
        lappend times $rise [expr {$rise + 20e-12}] $fall [expr {$fall + 20e-12}]
        lappend values 0.0 1.2 1.2 0.0
    }
    lappend times 160e-9
    lappend values 0.0
    return [list $times $values $edges]
}

test flags-high {a flag registered after the edges at 100, 110 and 120 ns is read high at the edges 110, 120 and 130 ns} -body {
    lassign [flag_run {100.2e-9 130.2e-9}] times values edges
    loop::flags_high $times $values $edges 10 0.6
} -result 3

test flags-window {only the last ten logic cycles count, whichever end the flag sits at} -body {
    lassign [flag_run {10.2e-9 50.2e-9}] times values edges
    set early [loop::flags_high $times $values $edges 10 0.6]
    lassign [flag_run {130.2e-9 159e-9}] times values edges
    set late [loop::flags_high $times $values $edges 10 0.6]
    list $early $late
} -result {0 2}

test flags-sample-point {the flag is read ahead of the edge, so a flag that rises with the edge counts in the next cycle} -body {
    lassign [flag_run {119.98e-9 120.5e-9}] times values edges
    list [loop::flags_high $times $values $edges 10 0.6] [loop::flags_high $times $values $edges 10 0.6 0.0]
} -result {0 1}

test flags-garbled {too few logic edges, a garbled edge or a waveform that misses an edge fails} -body {
    lassign [flag_run {100.2e-9 130.2e-9}] times values edges
    list [catch {loop::flags_high $times $values [lrange $edges 0 8] 10 0.6} message] \
        [string match {9 logic clock edges*} $message] \
        [catch {loop::flags_high $times $values [lreplace $edges 3 3 z] 10 0.6}] \
        [catch {loop::flags_high [lrange $times 0 end-1] [lrange $values 0 end-1] [concat $edges 170e-9] 10 0.6}]
} -result {1 1 1 1}

test reference-from {33 edges of 6.4 GHz give 200 MHz over 32} -body {
    set edges {}
    for {set i 0} {$i < 33} {incr i} {
        lappend edges [expr {1e-9 + $i * 156.25e-12}]
    }
    format %.6f [expr {[loop::reference_from $edges 32] / 1e6}]
} -result 200.000000

test reference-from-slow {an oscillator 0.2 % slow gives a reference 0.2 % slow} -body {
    set edges {}
    for {set i 0} {$i < 65} {incr i} {
        lappend edges [expr {$i * 156.25e-12 * 1.002}]
    }
    format %.4f [expr {[loop::reference_from $edges 32] / 1e6}]
} -result 199.6008

test reference-from-garbled {too few edges, edges out of order or a non-number fail} -body {
    list [catch {loop::reference_from {0 1e-10} 32}] [catch {loop::reference_from {3e-10 2e-10 1e-10} 32}] \
        [catch {loop::reference_from {0 1e-10 q} 32}]
} -result {1 1 1}

test first-after {the first edge after a time, not the nearest} -body {
    list [loop::first_after {1e-9 2e-9 3e-9} 1.9e-9 edges] [loop::first_after {1e-9 2e-9 3e-9} 2e-9 edges]
} -result {2e-9 3e-9}

test first-after-none {no edge after the time, or a garbled edge, fails} -body {
    list [catch {loop::first_after {1e-9 2e-9} 2.5e-9 edges} message] [string match {no edges after 2.500 ns} $message] \
        [catch {loop::first_after {1e-9 w} 0 edges}]
} -result {1 1 1}

# vc_high and vc_low as flag_run makes them, on the union of their time points
proc monitor_run {high_spans low_spans} {
    lassign [flag_run $high_spans] high_times high edges
    lassign [flag_run $low_spans] low_times low
    set times [lsort -real -unique [concat $high_times $low_times]]
    return [list $times [lmap t $times {measure::value_at $high_times $high $t}] \
        [lmap t $times {measure::value_at $low_times $low $t}] $edges]
}

test either-high {cycles with vc_high or vc_low high count once each, whichever flag is first} -body {
    # vc_high read at 110 and 120 ns, vc_low at 120, 130 and 140 ns
    lassign [monitor_run {100.2e-9 120.2e-9} {110.2e-9 140.2e-9}] times high low edges
    list [loop::either_high $times $high $low $edges 10 0.6] [loop::either_high $times $low $high $edges 10 0.6] \
        [loop::flags_high $times $high $edges 10 0.6] [loop::flags_high $times $low $edges 10 0.6]
} -result {4 4 2 3}

test either-high-quiet {both flags low, or high only before the last ten cycles, read 0} -body {
    lassign [monitor_run {} {}] times high low edges
    set quiet [loop::either_high $times $high $low $edges 10 0.6]
    lassign [monitor_run {10.2e-9 30.2e-9} {20.2e-9 50.2e-9}] times high low edges
    list $quiet [loop::either_high $times $high $low $edges 10 0.6]
} -result {0 0}

test either-high-garbled {flags of unequal length, a non-number or too few logic edges fail} -body {
    lassign [monitor_run {100.2e-9 120.2e-9} {110.2e-9 140.2e-9}] times high low edges
    list [catch {loop::either_high $times $high [lrange $low 0 end-1] $edges 10 0.6} message] \
        [string match {the two flags hold*} $message] \
        [catch {loop::either_high $times $high [lreplace $low 2 2 v] $edges 10 0.6}] \
        [catch {loop::either_high $times $high $low [lrange $edges 0 5] 10 0.6}]
} -result {1 1 1 1}

test in-range {a reference from 195 to 205 MHz passes, and one just outside fails with the vco frequency} -body {
    list [catch {loop::in_range 195.0e6 32}] [catch {loop::in_range 205.0e6 32}] \
        [catch {loop::in_range 194.9e6 32} message] $message [catch {loop::in_range 205.1e6 32}]
} -result {0 0 1 {the oscillator at vref runs at 6.24 GHz, outside the reference range} 1}

test curve-reference {the tuning curve at vref over 32, interpolated linearly} -body {
    # 6.38 GHz at 0.60 V and 6.41 GHz at 0.65 V give 6.386 GHz at 0.61 V
    set levels {0.55 0.60 0.65}
    set frequencies {6.35e9 6.38e9 6.41e9}
    list [format %.4f [expr {[loop::curve_reference $levels $frequencies 0.61 32] / 1e6}]] \
        [format %.4f [expr {[loop::curve_reference $levels $frequencies 0.60 32] / 1e6}]]
} -result {199.5625 199.3750}

test curve-reference-garbled {a vref off the curve, a curve outside the reference range or a garbled curve fails} -body {
    set levels {0.55 0.60 0.65}
    list [catch {loop::curve_reference $levels {6.35e9 6.38e9 6.41e9} 0.70 32}] \
        [catch {loop::curve_reference $levels {3.175e9 3.19e9 3.205e9} 0.60 32} message] \
        [string match {*outside the reference range} $message] \
        [catch {loop::curve_reference $levels {6.35e9 x 6.41e9} 0.60 32}]
} -result {1 1 1 1}

test trace-written {a trace is written in ns and volts, one row a point} -body {
    set path [file join [tcltest::temporaryDirectory] trace.csv]
    loop::write_trace $path {0 1e-9 2.5e-9} {0.6 0.61 0.605}
    set fh [open $path]
    set text [read $fh]
    close $fh
    string trim $text
} -result "time_ns,vctrl_v\n0.00000,0.600000\n1.00000,0.610000\n2.50000,0.605000"

test trace-garbled {unequal lengths or a single point fail} -body {
    set path [file join [tcltest::temporaryDirectory] trace.csv]
    list [catch {loop::write_trace $path {0 1e-9} {0.6}}] [catch {loop::write_trace $path {0} {0.6}}]
} -result {1 1}
