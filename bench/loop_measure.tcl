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

# cycles the whole loop needs: first when the errors of its first cycles have settled,
# full when they have not
proc loop::run_length {errors first full} {
    numbers "run lengths" [list $first $full]
    if {$first >= $full} {
        error "a first length of $first is not shorter than the full $full"
    }
    if {[llength $errors] != $first} {
        error "the first part holds [llength $errors] cycles, not $first"
    }
    if {[settled_value $errors] eq ""} {
        return $full
    }
    return $first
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

# largest gap between two runs' responses to their phase steps, each run's error taken
# from its own settled value as a share of its own step (its first error less that value),
# in percent; returns it with the cycle where it falls. Both runs start from the same
# error, so a gap between their settled values gives them steps of unequal size, which
# this compares at the same scale; the gap itself is printed apart
proc loop::model_error {transistor model} {
    numbers "transistor errors" $transistor
    numbers "model errors" $model
    if {[llength $transistor] != [llength $model]} {
        error "the transistor run holds [llength $transistor] cycles and the model [llength $model]"
    }
    set transistor_settled [settled_value $transistor]
    set model_settled [settled_value $model]
    foreach {name value} [list transistor $transistor_settled model $model_settled] {
        if {$value eq ""} {
            error "the $name run is unsettled, so it has no settled value to compare from"
        }
    }
    set transistor_step [expr {[lindex $transistor 0] - $transistor_settled}]
    set model_step [expr {[lindex $model 0] - $model_settled}]
    foreach {name step} [list transistor $transistor_step model $model_step] {
        if {abs($step) < 1e-15} {
            error "the $name run starts at its settled value, so it has no step to scale the gap"
        }
    }
    set worst -1.0
    set cycle 0
    foreach t $transistor m $model {
        set gap [expr {abs(($t - $transistor_settled) / $transistor_step - ($m - $model_settled) / $model_step)}]
        if {$gap > $worst} {
            set worst $gap
            set at $cycle
        }
        incr cycle
    }
    return [list [expr {100.0 * $worst}] $at]
}

# the start error and the two moves that the correction's sign reads: the phase error from the
# first cycle to the mean of the last three, and vctrl's mean from the first to the last
# reference edge less its mean over the period before the release
proc loop::correction_moves {errors refs times vctrl release period} {
    numbers "phase errors" $errors
    numbers "reference edges" $refs
    if {[llength $errors] < 4} {
        error "[llength $errors] cycles are too few to read a correction (4 needed)"
    }
    if {[llength $refs] != [llength $errors]} {
        error "[llength $refs] reference edges for [llength $errors] cycles"
    }
    set before [measure::average $times $vctrl [expr {$release - $period}] $release]
    set during [measure::average $times $vctrl [lindex $refs 0] [lindex $refs end]]
    set start [lindex $errors 0]
    return [list $start [expr {[mean [lrange $errors end-2 end]] - $start}] [expr {$during - $before}]]
}

# sign of the correction from a start error: 1 when the control voltage and the phase
# error both move to reduce it, or one does and the other moves too little to read, -1
# when either moves the wrong way; a late feedback edge must raise vctrl
proc loop::correction_sign {start error_change vctrl_change {error_floor 2e-12} {vctrl_floor 0.5e-3}} {
    numbers "correction" [list $start $error_change $vctrl_change]
    if {$start == 0} {
        error "a start error of zero has no direction to correct"
    }
    set direction [expr {$start > 0 ? 1 : -1}]
    set votes {}
    if {abs($error_change) >= $error_floor} {
        lappend votes [expr {$error_change * $direction < 0 ? 1 : -1}]
    }
    if {abs($vctrl_change) >= $vctrl_floor} {
        lappend votes [expr {$vctrl_change * $direction > 0 ? 1 : -1}]
    }
    if {![llength $votes]} {
        error "neither the phase error ([format %.2f [expr {$error_change * 1e12}]] ps) nor vctrl ([format %.3f [expr {$vctrl_change * 1e3}]] mV) moved enough to read"
    }
    return [expr {-1 in $votes ? -1 : 1}]
}

# rising edges of the divided clock, phase 2 fref t + theta / 8, where the ilfd phase
# theta follows half of the vco's through a low-pass of corner hertz from rest at t = 0,
# with the vco offset + slope t hertz off nominal; edges 1 to count, by Newton steps
proc loop::closed_form_edges {offset slope corner fref count} {
    numbers "closed form" [list $offset $slope $corner $fref $count]
    if {$corner <= 0 || $fref <= 0 || $count < 1} {
        error "the closed form needs a positive corner, reference and count"
    }
    set tau [expr {1.0 / (2 * acos(-1) * $corner)}]
    set rate [expr {2.0 * $fref}]
    set edges {}
    for {set n 1} {$n <= $count} {incr n} {
        set t [expr {$n / $rate}]
        for {set i 0} {$i < 50} {incr i} {
            set lag [expr {1 - exp(-$t / $tau)}]
            # the low-pass of t and of t squared
            set linear [expr {$t - $tau * $lag}]
            set square [expr {$t * $t - 2 * $tau * $t + 2 * $tau * $tau * $lag}]
            set phase [expr {$rate * $t + ($offset * $linear + $slope * $square / 2) / 16.0}]
            set speed [expr {$rate + ($offset * $lag + $slope * $linear) / 16.0}]
            set move [expr {($phase - $n) / $speed}]
            set t [expr {$t - $move}]
            if {abs($move) < 1e-18} {
                break
            }
        }
        lappend edges $t
    }
    return $edges
}

# largest distance between measured and expected edges, paired in order; returns it
# with the index of the pair
proc loop::worst_gap {measured expected} {
    numbers "measured edges" $measured
    numbers "expected edges" $expected
    if {[llength $expected] == 0} {
        error "no expected edges"
    }
    if {[llength $measured] != [llength $expected]} {
        error "[llength $measured] edges measured where [llength $expected] were expected"
    }
    set worst -1.0
    set index 0
    foreach m $measured e $expected {
        if {abs($m - $e) > $worst} {
            set worst [expr {abs($m - $e)}]
            set at $index
        }
        incr index
    }
    return [list $worst $at]
}

# phase errors of the model's step file: a "cycle,error_s" header, then cycles from 0
proc loop::model_cycles {path count} {
    if {![file exists $path]} {
        error "no model output $path"
    }
    set fh [open $path]
    set lines [split [string trim [read $fh]] \n]
    close $fh
    if {[string trim [lindex $lines 0]] ne "cycle,error_s"} {
        error "$path does not begin with cycle,error_s"
    }
    set errors {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [split [string trim $line] ,]
        lassign $fields cycle value
        if {[llength $fields] != 2 || ![string is integer -strict $cycle] || ![string is double -strict $value]} {
            error "$path line $number is not \"cycle,error_s\": $line"
        }
        if {$cycle != [llength $errors]} {
            error "$path line $number holds cycle $cycle where [llength $errors] belongs"
        }
        lappend errors $value
    }
    if {[llength $errors] != $count} {
        error "$path holds [llength $errors] cycles, not $count"
    }
    return $errors
}

# reference placement for a start from the release: a falling reference edge at settle,
# the release delay after it, and count rising edges from the next one; returns the
# reference source's delay (its 50 ps ramp starts 25 ps ahead of each edge), the
# release and the stop
proc loop::release_plan {settle period delay count} {
    numbers "release plan" [list $settle $period $delay $count]
    if {$period <= 0 || $count < 1} {
        error "a release plan needs a positive period and count"
    }
    if {$delay < 0 || $delay >= $period / 2} {
        error "a release delay of [format %.3g $delay] s does not fall before the next rising edge"
    }
    set first [expr {$settle + $period / 2}]
    set ref_delay [expr {fmod($first - 25e-12, $period)}]
    if {$ref_delay < 0} {
        set ref_delay [expr {$ref_delay + $period}]
    }
    return [list $ref_delay [expr {$settle + $delay}] [expr {$first + $count * $period - 0.5e-9}]]
}

# logic cycles among the last count with the flag high, as the controller reads it:
# the flag is sampled guard seconds ahead of each rising logic clock edge
proc loop::flags_high {times flag logic_edges count level {guard 0.1e-9}} {
    numbers "logic edges" $logic_edges
    numbers "flag level" [list $level]
    if {[llength $logic_edges] < $count} {
        error "[llength $logic_edges] logic clock edges, not the $count needed"
    }
    set high 0
    foreach edge [lrange $logic_edges end-[expr {$count - 1}] end] {
        if {[measure::value_at $times $flag [expr {$edge - $guard}]] > $level} {
            incr high
        }
    }
    return $high
}

# logic cycles among the last count with either of two flags high, sampled as flags_high does
proc loop::either_high {times first second logic_edges count level {guard 0.1e-9}} {
    if {[llength $first] != [llength $second]} {
        error "the two flags hold [llength $first] and [llength $second] samples"
    }
    set either [lmap a $first b $second {
        numbers "flag samples" [list $a $b]
        expr {max($a, $b)}
    }]
    return [flags_high $times $either $logic_edges $count $level $guard]
}

# reference frequency that keeps a free-running oscillator in lock: the mean
# frequency of its edges over the ratio
proc loop::reference_from {vco_edges ratio} {
    numbers "oscillator edges" $vco_edges
    if {[llength $vco_edges] < 3} {
        error "too few oscillator edges ([llength $vco_edges]) to measure a frequency"
    }
    set span [expr {[lindex $vco_edges end] - [lindex $vco_edges 0]}]
    if {$span <= 0} {
        error "the oscillator edges are not in time order"
    }
    return [expr {([llength $vco_edges] - 1) / $span / $ratio}]
}

# first of a list of edges after t
proc loop::first_after {edges t what} {
    numbers $what $edges
    foreach edge $edges {
        if {$edge > $t} {
            return $edge
        }
    }
    error "no $what after [format %.3f [expr {$t * 1e9}]] ns"
}
