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

test icp-code {the pump code holds icp times kvco near nominal} -body {
    # 150 MHz/V wants 1 mA (between codes 3 and 4), 300 MHz/V wants 0.5 mA (code 0),
    # 100 MHz/V wants 1.5 mA (code 7)
    list [loop::icp_code 150e6] [loop::icp_code 200e6] [loop::icp_code 300e6] [loop::icp_code 100e6]
} -result {4 1 0 7}

test icp-code-garbled {a missing or negative gain fails} -body {
    list [catch {loop::icp_code -5e6}] [catch {loop::icp_code {}}]
} -result {1 1}

test secant-linear {a straight tuning curve of 200 MHz/V reaches its target in one step} -body {
    # f = 6.38 GHz + 200 MHz/V (v - 0.6): 6.40 GHz at 0.7 V
    lassign [loop::secant 0.6 6.38e9 0.75 6.41e9 6.40e9] v gain
    list [format %.4f $v] [format %.4e $gain]
} -result {0.7000 2.0000e+08}

test secant-order {the two points in either order give the same step} -body {
    lassign [loop::secant 0.75 6.41e9 0.6 6.38e9 6.40e9] v gain
    list [format %.4f $v] [format %.4e $gain]
} -result {0.7000 2.0000e+08}

test secant-downward {a target below both points steps down, and the result is kept above 0.25 V} -body {
    list [format %.4f [lindex [loop::secant 0.6 6.38e9 0.45 6.35e9 6.36e9] 0]] \
        [format %.4f [lindex [loop::secant 0.6 6.38e9 0.45 6.35e9 6.0e9] 0]]
} -result {0.5000 0.2500}

test secant-garbled {equal voltages, a falling curve or a non-number fail} -body {
    list [catch {loop::secant 0.6 6.38e9 0.6 6.39e9 6.4e9}] [catch {loop::secant 0.6 6.38e9 0.75 6.37e9 6.4e9}] \
        [catch {loop::secant 0.6 x 0.75 6.41e9 6.4e9}]
} -result {1 1 1}

test near-codes {codes from the middle outward, kept inside the span} -body {
    list [loop::near_codes 14 8 20] [loop::near_codes 9 8 12]
} -result {{14 13 15 12 16 11 17 10 18 9 19 8 20} {9 8 10 11 12}}

test trim-centre {a plateau from 8 to 22 keeps code 14, the middle of the fourth codes that lock} -setup {
    rename loop::oscillator real_oscillator
    proc loop::oscillator {band offset vctrl {ilfd 1}} {
        return [list 6.4e9 3.2e9 [expr {$offset >= 8 && $offset <= 22}]]
    }
} -body {
    loop::trim_offset 9 0.55
} -cleanup {
    rename loop::oscillator {}
    rename real_oscillator loop::oscillator
} -result {14 8 20}

test trim-hole {a plateau from 10 to 22 with code 16 failing keeps code 15} -setup {
    rename loop::oscillator real_oscillator
    proc loop::oscillator {band offset vctrl {ilfd 1}} {
        return [list 6.4e9 3.2e9 [expr {$offset >= 10 && $offset <= 22 && $offset != 16}]]
    }
} -body {
    loop::trim_offset 13 0.52
} -cleanup {
    rename loop::oscillator {}
    rename real_oscillator loop::oscillator
} -result {15 12 20}

test trim-low-side {a plateau from 2 to 10 keeps code 6} -setup {
    rename loop::oscillator real_oscillator
    proc loop::oscillator {band offset vctrl {ilfd 1}} {
        return [list 6.4e9 3.2e9 [expr {$offset >= 2 && $offset <= 10}]]
    }
} -body {
    loop::trim_offset 9 0.55
} -cleanup {
    rename loop::oscillator {}
    rename real_oscillator loop::oscillator
} -result {6 4 8}

test trim-none {an ilfd that locks nowhere fails} -setup {
    rename loop::oscillator real_oscillator
    proc loop::oscillator {band offset vctrl {ilfd 1}} {
        return [list 6.4e9 3.1e9 0]
    }
} -body {
    loop::trim_offset 9 0.55
} -cleanup {
    rename loop::oscillator {}
    rename real_oscillator loop::oscillator
} -returnCodes error -match glob -result {*locks at no fourth offset code*}
