# waveform measurements shared by the benches

namespace eval measure {}

proc measure::check_series {times values} {
    if {[llength $times] != [llength $values]} {
        error "times and values differ in length"
    }
    if {[llength $times] < 2} {
        error "a waveform needs two points or more"
    }
    foreach t $times v $values {
        if {![string is double -strict $t] || ![string is double -strict $v]} {
            error "a waveform holds a non-number ($t $v)"
        }
    }
}

# crossing times of level, by linear interpolation; edge is rise, fall or both
proc measure::crossings {times values level {edge rise}} {
    check_series $times $values
    if {$edge ni {rise fall both}} {
        error "edge must be rise, fall or both, not $edge"
    }
    set found {}
    set t0 [lindex $times 0]
    set v0 [expr {[lindex $values 0] - $level}]
    foreach t [lrange $times 1 end] v [lrange $values 1 end] {
        set v [expr {$v - $level}]
        set rising [expr {$v0 < 0 && $v >= 0}]
        set falling [expr {$v0 > 0 && $v <= 0}]
        if {($rising && $edge ne "fall") || ($falling && $edge ne "rise")} {
            lappend found [expr {$t0 + ($t - $t0) * (0.0 - $v0) / ($v - $v0)}]
        }
        set t0 $t
        set v0 $v
    }
    return $found
}

# mean frequency from rising crossings at or after start
proc measure::frequency {times values level {start 0.0}} {
    set edges [lmap t [crossings $times $values $level rise] {expr {$t >= $start ? $t : [continue]}}]
    if {[llength $edges] < 3} {
        error "too few edges ([llength $edges]) to measure a frequency"
    }
    return [expr {([llength $edges] - 1) / ([lindex $edges end] - [lindex $edges 0])}]
}

# mean of a waveform over [from, to] by the trapezoid rule
proc measure::average {times values from to} {
    check_series $times $values
    if {$to <= $from} {
        error "average needs from < to"
    }
    if {$from < [lindex $times 0] || $to > [lindex $times end]} {
        error "average window lies outside the waveform"
    }
    set area 0.0
    set t0 [lindex $times 0]
    set v0 [lindex $values 0]
    foreach t [lrange $times 1 end] v [lrange $values 1 end] {
        set a [expr {max($t0, $from)}]
        set b [expr {min($t, $to)}]
        if {$b > $a} {
            set va [expr {$v0 + ($v - $v0) * ($a - $t0) / ($t - $t0)}]
            set vb [expr {$v0 + ($v - $v0) * ($b - $t0) / ($t - $t0)}]
            set area [expr {$area + 0.5 * ($va + $vb) * ($b - $a)}]
        }
        set t0 $t
        set v0 $v
    }
    return [expr {$area / ($to - $from)}]
}

# smallest and largest of a list of numbers, refusing an empty or garbled one
proc measure::worst_low {numbers} {
    if {[llength $numbers] == 0} {
        error "no numbers to pick from"
    }
    foreach n $numbers {
        if {![string is double -strict $n]} {
            error "not a number: $n"
        }
    }
    return [tcl::mathfunc::min {*}$numbers]
}

proc measure::worst_high {numbers} {
    if {[llength $numbers] == 0} {
        error "no numbers to pick from"
    }
    foreach n $numbers {
        if {![string is double -strict $n]} {
            error "not a number: $n"
        }
    }
    return [tcl::mathfunc::max {*}$numbers]
}

# value at 0 of the least-squares parabola through u and y pairs
proc measure::parabola {points} {
    set s [lrepeat 5 0.0]
    set r [lrepeat 3 0.0]
    foreach {u y} $points {
        if {![string is double -strict $u] || ![string is double -strict $y]} {
            error "the parabola's points are not numbers: $u $y"
        }
        for {set k 0} {$k < 5} {incr k} {
            lset s $k [expr {[lindex $s $k] + pow($u, $k)}]
        }
        for {set k 0} {$k < 3} {incr k} {
            lset r $k [expr {[lindex $r $k] + $y * pow($u, $k)}]
        }
    }
    lassign $s s0 s1 s2 s3 s4
    lassign $r r0 r1 r2
    # Cramer's rule on the normal equations, for the constant term only
    set det [expr {$s0 * ($s2 * $s4 - $s3 * $s3) - $s1 * ($s1 * $s4 - $s3 * $s2) + $s2 * ($s1 * $s3 - $s2 * $s2)}]
    if {abs($det) <= 1e-9 * abs($s0 * $s2 * $s4)} {
        error "the points do not fix a parabola"
    }
    set top [expr {$r0 * ($s2 * $s4 - $s3 * $s3) - $s1 * ($r1 * $s4 - $s3 * $r2) + $s2 * ($r1 * $s3 - $s2 * $r2)}]
    return [expr {$top / $det}]
}

# value of a waveform at t, by linear interpolation
proc measure::value_at {times values t} {
    measure::check_series $times $values
    if {$t < [lindex $times 0] || $t > [lindex $times end]} {
        error "[format %.4g $t] s lies outside the waveform"
    }
    set i [lsearch -sorted -real -bisect $times $t]
    if {$i >= [llength $times] - 1} {
        return [lindex $values end]
    }
    set t0 [lindex $times $i]
    set t1 [lindex $times $i+1]
    set v0 [lindex $values $i]
    set v1 [lindex $values $i+1]
    if {$t1 == $t0} {
        return $v1
    }
    return [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
}

# rising edges that swing from below low to above high, timed where they cross the middle
proc measure::rising_edges {times values low high} {
    check_series $times $values
    if {$high <= $low} {
        error "rising edges need low < high"
    }
    set middle [expr {0.5 * ($low + $high)}]
    set found {}
    set armed 0
    set pending {}
    set t0 [lindex $times 0]
    set v0 [lindex $values 0]
    foreach t $times v $values {
        if {$v < $low} {
            set armed 1
            set pending {}
        } elseif {$armed} {
            if {$pending eq "" && $v0 < $middle && $v >= $middle} {
                set pending [expr {$t0 + ($t - $t0) * ($middle - $v0) / ($v - $v0)}]
            }
            if {$pending ne "" && $v > $high} {
                lappend found $pending
                set armed 0
                set pending {}
            }
        }
        set t0 $t
        set v0 $v
    }
    return $found
}

# 1 when every q period after start holds exactly two clk periods, 0 otherwise;
# a clock with too few edges is a broken run, not a failing divider
proc measure::halves {clk_edges q_edges start {periods 6}} {
    set clk [lmap t $clk_edges {expr {$t >= $start ? $t : [continue]}}]
    set q [lmap t $q_edges {expr {$t >= $start ? $t : [continue]}}]
    if {[llength $clk] < 2 * $periods + 2} {
        error "the clock has [llength $clk] edges after [format %.3g $start] s, too few to judge"
    }
    if {[llength $q] < $periods + 1} {
        return 0
    }
    if {[lindex $q end] < [lindex $clk end-2]} {
        return 0
    }
    foreach a [lrange $q 0 end-1] b [lrange $q 1 end] {
        set count 0
        foreach t $clk {
            if {$t > $a && $t <= $b} {
                incr count
            }
        }
        if {$count != 2} {
            return 0
        }
    }
    return 1
}
