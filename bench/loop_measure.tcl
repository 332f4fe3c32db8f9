# loop measurements: phase error, settling, slips, edge gaps

namespace eval loop {}

proc loop::numbers {what list} {
    foreach n $list {
        if {![string is double -strict $n]} {
            error "$what holds a non-number: $n"
        }
    }
}

# phase error of each reference edge: the feedback edge nearest to it, minus it
# (positive when the feedback edge is late)
proc loop::phase_errors {ref_edges fb_edges {from 0.0}} {
    numbers "reference edges" $ref_edges
    numbers "feedback edges" $fb_edges
    if {[llength $fb_edges] == 0} {
        error "no feedback edges"
    }
    set errors {}
    set j 0
    set last [expr {[llength $fb_edges] - 1}]
    foreach t $ref_edges {
        if {$t < $from} continue
        while {$j < $last && abs([lindex $fb_edges [expr {$j + 1}]] - $t) <= abs([lindex $fb_edges $j] - $t)} {
            incr j
        }
        lappend errors [expr {[lindex $fb_edges $j] - $t}]
    }
    return $errors
}

proc loop::mean {list} {
    if {[llength $list] == 0} {
        error "mean of nothing"
    }
    return [expr {[tcl::mathop::+ {*}$list] / double([llength $list])}]
}

# settled value: the mean of the last 20 cycles, which counts only when it lies
# within 5 ps of the mean of the 20 before; {} when unsettled
proc loop::settled_value {errors {span 20} {agree 5e-12}} {
    numbers "phase errors" $errors
    set count [llength $errors]
    if {$count < 2 * $span} {
        error "a run of $count cycles is too short to judge settling ($span + $span needed)"
    }
    set last [mean [lrange $errors end-[expr {$span - 1}] end]]
    set before [mean [lrange $errors end-[expr {2 * $span - 1}] end-$span]]
    if {abs($last - $before) >= $agree} {
        return {}
    }
    return $last
}

# the first cycle after which the error stays within the band of the settled
# value; an unsettled run reads one more than its length
proc loop::lock_cycles {errors {band 25e-12}} {
    set settled [settled_value $errors]
    set count [llength $errors]
    if {$settled eq ""} {
        return [expr {$count + 1}]
    }
    set cycle $count
    for {set i [expr {$count - 1}]} {$i >= 0} {incr i -1} {
        if {abs([lindex $errors $i] - $settled) > $band} {
            break
        }
        set cycle $i
    }
    return $cycle
}

# feedback periods that do not hold exactly ratio oscillator periods
proc loop::slips {fb_edges vco_edges {ratio 32}} {
    numbers "feedback edges" $fb_edges
    numbers "oscillator edges" $vco_edges
    if {[llength $fb_edges] < 2} {
        error "too few feedback edges to count slips"
    }
    if {[llength $vco_edges] < $ratio} {
        error "too few oscillator edges to count slips"
    }
    if {[lindex $vco_edges 0] > [lindex $fb_edges 0] || [lindex $vco_edges end] < [lindex $fb_edges end]} {
        error "the oscillator edges do not span the feedback edges"
    }
    set slips 0
    set j 0
    set total [llength $vco_edges]
    foreach start [lrange $fb_edges 0 end-1] stop [lrange $fb_edges 1 end] {
        while {$j < $total && [lindex $vco_edges $j] < $start} {
            incr j
        }
        set k $j
        while {$k < $total && [lindex $vco_edges $k] < $stop} {
            incr k
        }
        if {$k - $j != $ratio} {
            incr slips
        }
        set j $k
    }
    return $slips
}

# least distance from a logic clock edge to any edge of fb/2
proc loop::edge_gap {logic_edges fb2_edges} {
    numbers "logic edges" $logic_edges
    numbers "fb/2 edges" $fb2_edges
    if {[llength $logic_edges] == 0 || [llength $fb2_edges] == 0} {
        error "no edges to compare"
    }
    set gap Inf
    foreach t $logic_edges {
        foreach u $fb2_edges {
            set gap [expr {min($gap, abs($u - $t))}]
        }
    }
    return $gap
}
