# pump bench measurements on data with known answers

source [file join [file dirname [file dirname [file normalize [info script]]]] bench pump.tcl]

set pump_cases [file join [file dirname [file normalize [info script]]] cases]

proc pump_line {zero slope offsets} {
    lmap x $offsets {expr {$slope * ($x - $zero)}}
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

test pump-charge-known {a 1 ma pulse of 50 ps and a -1 ma pulse of 30 ps} -body {
    lassign [pump::cycle_charges [file join $pump_cases pump_sweep.dat] {0 1} 0.6] first second
    list [expr {abs($first - 50e-15) < 1e-19}] [expr {abs($second + 30e-15) < 1e-19}]
} -result {1 1}

test pump-charge-garbled {a garbled data file fails} -body {
    pump::cycle_charges [file join $pump_cases pump_sweep_garbled.dat] {0 1} 0.6
} -returnCodes error -match glob -result {*holds 1.2e+0x*}

test pump-charge-missing {a missing data file fails} -body {
    pump::cycle_charges [file join $pump_cases pump_no_such.dat] {0 1} 0.6
} -returnCodes error -match glob -result {no data file*}

test pump-charge-no-pulse {a cycle without its pulses fails} -body {
    pump::cycle_charges [file join $pump_cases pump_sweep.dat] {0 1 2} 0.6
} -returnCodes error -match glob -result {*expected one pulse*}

test pump-worst-orders {the largest magnitude over three voltages, in both orders and either sign} -body {
    list [pump::worst_magnitude {-30 10 20}] [pump::worst_magnitude {20 10 -30}] \
         [pump::worst_magnitude {12 -5 3}] [pump::worst_magnitude {3 -5 12}]
} -result {30 30 12 12}

test pump-worst-garbled {no values or a non-number fail} -body {
    list [catch {pump::worst_magnitude {}}] [catch {pump::worst_magnitude {1 nan? 2}}]
} -result {1 1}

test pump-held-known {reset overlap 160 ps, up 0.95 ma, down 0.97 ma} -body {
    lassign [pump::held_figures [file join $pump_cases pump_held.dat] 0.6] reset up dn
    list [expr {abs($reset - 160e-12) < 1e-15}] [expr {abs($up - 0.95e-3) < 1e-9}] [expr {abs($dn - 0.97e-3) < 1e-9}]
} -result {1 1 1}

test pump-held-wrong-file {a file without the held cycles fails} -body {
    pump::held_figures [file join $pump_cases pump_sweep.dat] 0.6
} -returnCodes error -match glob -result {*expected one pulse*}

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
    pump::clock {0 -3e-9}
} -returnCodes error -match glob -result {clock edges out of order*}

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
