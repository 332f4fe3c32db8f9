# pump bench: static phase error, charge slope, ripple, pump currents, reset pulse and release

namespace eval pump {
    variable period 5e-9
    variable first_edge 0.8e-9
    variable edge 50e-12
    variable source_ohm 100
    variable controls {0.3 0.6 0.9}
    # fb phase at the detector's inputs in the three swept cycles, about a guess of the zero
    variable targets_ps {-20 0 20}
    # a control voltage whose zero lies farther than this from its middle cycle is run again
    # about the zero, because the charge is not a straight line over the three cycles
    variable centre_ps 8
    # placement of the middle cycle that centres the 0.6 V zero, by process, and the distance
    # of the 0.3 and 0.9 V zeros from it (pump bench at commit a0b00b0, seeds 1 to 10 at ss and
    # ff, seed 0 at tt), only to place the first runs; a placement is the fb phase that the
    # edges are built for, and the phase measured at the detector comes 1 to 5 ps later
    variable centre_guess {tt -2e-12 ss -15e-12 ff 12e-12}
    variable zero_distance {
        tt {0.3 9e-12 0.9 4e-12}
        ss {0.3 12e-12 0.9 11e-12}
        ff {0.3 5e-12 0.9 -2e-12}
    }
    variable code 0
    # charge windows run from before to tail about the reference edge
    variable before 0.5e-9
    variable tail 1e-9
    # fb ahead or behind by lead for the pump currents
    variable lead 0.8e-9
    # clock to fb (the stage's qb) by process, only to place the first run's edges; the
    # bench measures it there and uses the measured delay from then on
    variable flop_guess {tt 143e-12 ss 192e-12 ff 110e-12}
    variable flop_delay 143e-12
    # fb falls this long before its first rising edge
    variable toggle_lead 0.4e-9
    # preset lets go this long before the first of five free cycles
    variable release_lead 1e-9
    variable after_cycles 5
    # an odd maximum step: one that divides the run leaves ngspice a last step too small to take
    variable step 19.7e-12
}

# charge of a current waveform over [from, to]
proc pump::charge {times currents from to} {
    return [expr {[measure::average $times $currents $from $to] * ($to - $from)}]
}

# index of the first pair of neighbouring offsets whose charges bracket zero;
# offsets and charges must both rise
proc pump::bracket {offsets charges} {
    if {[llength $offsets] != [llength $charges] || [llength $offsets] < 2} {
        error "need two offsets or more, each with a charge"
    }
    foreach x $offsets q $charges {
        if {![string is double -strict $x] || ![string is double -strict $q]} {
            error "got a non-number ($x $q)"
        }
    }
    set found {}
    for {set i 1} {$i < [llength $offsets]} {incr i} {
        set x0 [lindex $offsets $i-1]
        set x1 [lindex $offsets $i]
        set q0 [lindex $charges $i-1]
        set q1 [lindex $charges $i]
        if {$x1 <= $x0} {
            error "offsets must rise ($x0 then $x1)"
        }
        if {$q1 <= $q0} {
            error "charge falls from $q0 to $q1 between offsets $x0 and $x1"
        }
        if {$q0 <= 0 && $q1 >= 0 && $found eq ""} {
            set found [expr {$i - 1}]
        }
    }
    if {$found eq ""} {
        error "the charge does not cross zero between offsets [lindex $offsets 0] and [lindex $offsets end]"
    }
    return $found
}

# offset at which the charge crosses zero, by linear interpolation between
# the two offsets that bracket it
proc pump::zero_offset {offsets charges} {
    set i [bracket $offsets $charges]
    lassign [lrange $offsets $i $i+1] x0 x1
    lassign [lrange $charges $i $i+1] q0 q1
    return [expr {$x0 + ($x1 - $x0) * (0.0 - $q0) / ($q1 - $q0)}]
}

# charge per unit of offset between the two offsets that bracket the zero
proc pump::zero_slope {offsets charges} {
    set i [bracket $offsets $charges]
    lassign [lrange $offsets $i $i+1] x0 x1
    lassign [lrange $charges $i $i+1] q0 q1
    return [expr {($q1 - $q0) / ($x1 - $x0)}]
}

# the value of largest magnitude, returned as a magnitude
proc pump::worst_magnitude {values} {
    set magnitudes {}
    foreach v $values {
        if {![string is double -strict $v]} {
            error "not a number: $v"
        }
        lappend magnitudes [expr {abs($v)}]
    }
    return [measure::worst_high $magnitudes]
}

# largest departure of any value from the reference, as a share of the reference
proc pump::spread {values reference} {
    if {![string is double -strict $reference] || $reference <= 0} {
        error "the reference must be a positive number, not $reference"
    }
    return [worst_magnitude [lmap v $values {expr {$v / $reference - 1}}]]
}

# time within [from, to] when both signals are above level
proc pump::overlap {times first second level from to} {
    set a [pulse $times $first $level $from $to]
    set b [pulse $times $second $level $from $to]
    set width [expr {min([lindex $a 1], [lindex $b 1]) - max([lindex $a 0], [lindex $b 0])}]
    if {$width <= 0} {
        error "the two pulses do not overlap"
    }
    return $width
}

# rise and fall of the one pulse within [from, to]
proc pump::pulse {times values level from to} {
    set rises [within [measure::crossings $times $values $level rise] $from $to]
    set falls [within [measure::crossings $times $values $level fall] $from $to]
    if {[llength $rises] != 1 || [llength $falls] != 1 || [lindex $falls 0] <= [lindex $rises 0]} {
        error "expected one pulse between $from and $to, found [llength $rises] rises and [llength $falls] falls"
    }
    return [list [lindex $rises 0] [lindex $falls 0]]
}

proc pump::within {times from to} {
    return [lmap t $times {expr {$t >= $from && $t <= $to ? $t : [continue]}}]
}

# the one rising crossing of level within [from, to]
proc pump::rise_time {times values level from to name} {
    set rises [within [measure::crossings $times $values $level rise] $from $to]
    if {[llength $rises] != 1} {
        error "expected one rising edge of $name between $from and $to, found [llength $rises]"
    }
    return [lindex $rises 0]
}

# delay of the second signal's rising edge behind the first one's within [from, to]
proc pump::phase {times first second level from to} {
    return [expr {[rise_time $times $second $level $from $to second] - [rise_time $times $first $level $from $to first]}]
}

# peak-to-peak of the samples within [from, to]
proc pump::swing {times values from to} {
    set inside [lmap t $times v $values {expr {$t >= $from && $t <= $to ? $v : [continue]}}]
    if {[llength $inside] < 2} {
        error "too few samples between $from and $to"
    }
    return [expr {[measure::worst_high $inside] - [measure::worst_low $inside]}]
}

# the signal must stay on one side of level over [from, to]
proc pump::require_level {times values level side from to name} {
    set crossed [within [measure::crossings $times $values $level both] $from $to]
    set start [measure::value_at $times $values $from]
    if {[llength $crossed] || ($side eq "high" && $start <= $level) || ($side eq "low" && $start >= $level)} {
        error "$name is not $side between $from and $to"
    }
}

# columns of a data file, each of the names required
proc pump::data {path names} {
    set columns [hokan::columns $path]
    foreach name $names {
        if {![dict exists $columns $name]} {
            error "$path has no column $name"
        }
    }
    return $columns
}

proc pump::edge_time {cycle} {
    variable period
    variable first_edge
    return [expr {$first_edge + $cycle * $period}]
}

# piecewise-linear clock that rises at each of the given times and falls halfway to the next
# rise, or after high for the last one
proc pump::clock {rises high} {
    variable edge
    set falls {}
    set count [llength $rises]
    for {set i 0} {$i < $count} {incr i} {
        set rise [lindex $rises $i]
        lappend falls [expr {$i + 1 < $count ? 0.5 * ($rise + [lindex $rises $i+1]) : $rise + $high}]
    }
    return [hokan::pwl_clock $rises $falls $edge]
}

# the tspc stage toggles on every rising clock edge, so fb rises on every second one; an extra
# edge toggle_lead ahead of the first lets fb fall first, because the stage's first edge out of
# its initial condition comes about 10 ps later than the ones that follow a toggle
proc pump::divider_clock {fb_rises} {
    variable period
    variable flop_delay
    variable toggle_lead
    set rises [list [expr {[lindex $fb_rises 0] - $flop_delay - $toggle_lead}]]
    set count [llength $fb_rises]
    for {set i 0} {$i < $count} {incr i} {
        set rise [expr {[lindex $fb_rises $i] - $flop_delay}]
        set next [expr {$i + 1 < $count ? [lindex $fb_rises $i+1] - $flop_delay : $rise + $period}]
        lappend rises $rise [expr {0.5 * ($rise + $next)}]
    }
    return [clock $rises [expr {$period / 4}]]
}

# detector, pump, bias and the loop's loads on them, with reference and fb edges at the
# given times, the fb edges delayed by fb_shift (a number or a deck expression); the pump
# output is sensed into node vcp
proc pump::circuit {ref_rises fb_rises {preset "vpreset preset 0 0"} {fb_shift 0}} {
    variable period
    variable source_ohm
    variable code
    set bits [lmap bit {2 1 0} {expr {($code >> $bit) & 1 ? "{vdd}" : "0"}}]
    set vdd [hokan::need_env SIGNOFF_VDD]
    return [join [list \
        "vdd vdd 0 {vdd}" \
        {*}[hokan::bias_lines] \
        "vrefsrc refsrc 0 [clock $ref_rises [expr {$period / 2}]]" \
        "rref refsrc ref $source_ohm" \
        "* fb from the last stage of the divider, clocked at twice the reference" \
        "vclksrc clksrc 0 [divider_clock $fb_rises] td=$fb_shift" \
        "rclk clksrc div3 $source_ohm" \
        "cw_div3 div3 0 3f" \
        "xdiv4 vdd 0 div3 0 fbb fb tspc_div2" \
        "cw_fb fb 0 8f" \
        "xfb_half vdd 0 fb 0 fb_half fb_halfb tspc_div2" \
        "cw_fb_half fb_half 0 12f" \
        "xpfd vdd 0 ref fb preset up upb dn dnb refb pfd" \
        "cw_up up 0 4f" \
        "cw_upb upb 0 4f" \
        "cw_dn dn 0 4f" \
        "cw_dnb dnb 0 4f" \
        "xref_half vdd 0 refb 0 clk_logic clk_logicb tspc_div2" \
        "cw_refb refb 0 4f" \
        "cw_clk_logic clk_logic 0 12f" \
        {*}[hokan::lock_det_lines] \
        "vcode2 icp2 0 [lindex $bits 0]" \
        "vcode1 icp1 0 [lindex $bits 1]" \
        "vcode0 icp0 0 [lindex $bits 2]" \
        $preset \
        "xcp vdd 0 up upb dn dnb icp2 icp1 icp0 preset vref ib_cp ib_amp cpout zero cp" \
        "vsense cpout vcp 0" \
        "cw_vcp vcp 0 12f" \
        "* start the detector idle, fb high and the two logic flops in one state, so that" \
        "* every run starts alike: latches and dynamic nodes would otherwise settle either way" \
        ".ic v(xpfd.ra)=0 v(xpfd.rc)=0 v(xpfd.upi_b)=$vdd v(xpfd.fa)=$vdd v(xpfd.fc)=$vdd v(xpfd.dni_b)=$vdd" \
        ".ic v(xdiv4.n3)=0 v(xdiv4.a)=$vdd v(xdiv4.b)=$vdd v(fb)=$vdd" \
        ".ic v(xfb_half.n3)=0 v(xfb_half.a)=$vdd v(xfb_half.b)=$vdd" \
        ".ic v(xref_half.n3)=0 v(xref_half.a)=$vdd v(xref_half.b)=$vdd"] \n]
}

# reference edges one a period from first_edge, with fb at the given phase in each
proc pump::cycle_edges {phases} {
    set ref_rises {}
    set fb_rises {}
    set cycle 0
    foreach phase $phases {
        lappend ref_rises [edge_time $cycle]
        lappend fb_rises [expr {[edge_time $cycle] + $phase}]
        incr cycle
    }
    return [list $ref_rises $fb_rises]
}

# the filter, its varactor load and its starting voltage
proc pump::filter {control} {
    return [join [list \
        "xlf vcp vctrl 0 zero loop_filter" \
        "* varactors of the vco and ilfd on vctrl" \
        "xc3 vctrl 0 cap_cmim w=21.6u l=21.6u" \
        "cw_vctrl vctrl 0 15f" \
        ".ic v(vcp)=$control v(vctrl)=$control v(zero)=$control"] \n]
}

proc pump::control {data stop vectors} {
    return [analyses [list [list {} $data]] $stop $vectors]
}

# one transient for each pair of parameter settings and data file
proc pump::analyses {runs stop vectors} {
    variable step
    set lines [list ".control" "set num_threads=1" "set wr_singlescale" "set wr_vecnames"]
    set first 1
    foreach run $runs {
        lassign $run settings data
        foreach setting $settings {
            lappend lines "alterparam $setting"
        }
        if {!$first} {
            lappend lines "reset"
        }
        lappend lines "tran [format %.4e [expr {$step / 4}]] [format %.4e $stop] 0 [format %.4e $step]" \
            "wrdata $data $vectors"
        set first 0
    }
    return [join [concat $lines [list ".endc" ".end"]] \n]
}

# ngspice only warns about an initial condition on a missing node
proc pump::run {name text} {
    set output [hokan::run $name $text]
    if {[regexp -line {^.*IC on non-existent node.*$} $output line]} {
        error "ngspice $name: [string trim $line]"
    }
    return $output
}

proc pump::deck {title body data stop vectors} {
    return [join [list [hokan::head $title] $body [control $data $stop $vectors]] \n]
}

# phase at the detector's inputs and net charge of each listed cycle
proc pump::cycle_figures {path cycles half} {
    variable before
    variable tail
    set columns [data $path {time i(vsense) v(up) v(dn) v(ref) v(fb)}]
    set times [dict get $columns time]
    set current [dict get $columns i(vsense)]
    set figures {}
    foreach cycle $cycles {
        set from [expr {[edge_time $cycle] - $before}]
        set to [expr {[edge_time $cycle] + $tail}]
        # one up and one down pulse that overlap, else the detector slipped or lost them
        overlap $times [dict get $columns v(up)] [dict get $columns v(dn)] $half $from $to
        set phase [phase $times [dict get $columns v(ref)] [dict get $columns v(fb)] $half $from $to]
        lappend figures [list $phase [charge $times $current $from $to]]
    }
    return $figures
}

# mean offset of a pump node from vcp over [from, to]
proc pump::node_offset {path node from to} {
    set column "v(xcp.$node)"
    set columns [data $path [list time $column v(vcp)]]
    set offset [lmap a [dict get $columns $column] b [dict get $columns v(vcp)] {expr {$a - $b}}]
    return [measure::average [dict get $columns time] $offset $from $to]
}

proc pump::dummy_offset {path from to} {
    return [node_offset $path vdum $from $to]
}

proc pump::replica_offset {path from to} {
    return [node_offset $path vrep $from $to]
}

# the part of three cycles' charges that alternates from cycle to cycle, with the slope taken
# from the first and last cycle, which share their parity; the logic flops toggle every cycle
# and load fb and refb differently in their two states
proc pump::parity {phases charges} {
    if {[llength $phases] != 3 || [llength $charges] != 3} {
        error "the parity needs three cycles, each with a phase and a charge"
    }
    foreach x $phases q $charges {
        if {![string is double -strict $x] || ![string is double -strict $q]} {
            error "the parity got a non-number ($x $q)"
        }
    }
    lassign $phases x0 x1 x2
    lassign $charges q0 q1 q2
    if {!($x0 < $x1 && $x1 < $x2)} {
        error "phases must rise ($x0 $x1 $x2)"
    }
    if {$q2 <= $q0} {
        error "charge falls from $q0 to $q2 between phases $x0 and $x2"
    }
    set slope [expr {($q2 - $q0) / ($x2 - $x0)}]
    return [expr {0.5 * (($q0 - $slope * $x0) - ($q1 - $slope * $x1))}]
}

# one cycle at each fb phase with the filter on vcp, one transient a control voltage, each
# control voltage's fb edges moved by its shift (none if shifts is empty); returns for each
# control voltage the cycles' phases and charges and the offsets of the dummy and replica
# nodes at the operating point
proc pump::sweep {controls phases {shifts {}}} {
    variable tail
    variable first_edge
    if {![llength $shifts]} {
        set shifts [lrepeat [llength $controls] 0.0]
    }
    lassign [shift_settings $controls $shifts] earliest settings
    set phases [lmap phase $phases {expr {$phase + $earliest}}]
    set cycles [llength $phases]
    set stop [expr {[edge_time [expr {$cycles - 1}]] + $tail + 0.05e-9}]
    set name [join [lmap control $controls {format "sweep_%.0fmv" [expr {$control * 1000}]}] _]
    set runs [lmap control $controls setting $settings {
        list $setting [file join [hokan::workdir] [format "sweep_%.0fmv.dat" [expr {$control * 1000}]]]
    }]
    # alterparam takes effect at the next reset, so the deck's own parameters are the first run's
    set text [join [list [hokan::head "* pump sweep at [join $controls {, }] V"] \
        [circuit {*}[cycle_edges $phases] "vpreset preset 0 0" {{fb_shift}}] \
        ".param [join [lindex $settings 0]]" [filter {{control}}] \
        [analyses $runs $stop "i(vsense) v(up) v(dn) v(ref) v(fb) v(xcp.vdum) v(xcp.vrep) v(vcp)"]] \n]
    run $name $text
    set half [expr {[hokan::need_env SIGNOFF_VDD] / 2}]
    set swept {}
    for {set cycle 0} {$cycle < $cycles} {incr cycle} {
        lappend swept $cycle
    }
    set results {}
    foreach run $runs {
        set data [lindex $run 1]
        # before the first edge the pump idles at its operating point
        set idle [expr {$first_edge - 0.2e-9}]
        lappend results [list [cycle_figures $data $swept $half] [dummy_offset $data 0 $idle] [replica_offset $data 0 $idle]]
    }
    return $results
}

# pump currents, reset pulse and the fb stage's delay with vcp held at the control voltage
# through 1 Ohm: ref leads by lead from first_edge, then fb leads by lead 1.2 ns later; and
# the mean of vref over the run
proc pump::held {control} {
    variable lead
    variable first_edge
    set start $first_edge
    set again [expr {$start + $lead + 1.2e-9}]
    set stop [expr {$again + $lead + 1.05e-9}]
    set data [file join [hokan::workdir] held.dat]
    run held [deck "* pump currents at $control V" \
        "[circuit [list $start [expr {$again + $lead}]] [list [expr {$start + $lead}] $again]]\nvhold hold 0 $control\nrhold hold vcp 1\nrhold_zero hold zero 1" \
        $data $stop "i(vsense) v(up) v(dn) v(div3) v(fb) v(vref)"]
    set columns [data $data {time v(vref)}]
    set times [dict get $columns time]
    set vref [measure::average $times [dict get $columns v(vref)] [lindex $times 0] [lindex $times end]]
    return [list {*}[held_figures $data [expr {[hokan::need_env SIGNOFF_VDD] / 2}] $start] $vref]
}

# the three cycles' phases, their charges with the alternating part taken out, and whether
# those charges cross zero between the first and last phase
proc pump::even_charges {figures} {
    set measured [lmap figure $figures {lindex $figure 0}]
    set charges [lmap figure $figures {lindex $figure 1}]
    set alternating [parity $measured $charges]
    set even [lmap q $charges sign {1 -1 1} {expr {$q - $sign * $alternating}}]
    return [list $measured $even [expr {![catch {bracket $measured $even}]}]]
}

# one shift for each control voltage, each a number
proc pump::shift_check {controls shifts} {
    if {[llength $shifts] != [llength $controls]} {
        error "[llength $controls] control voltages need as many guesses, not [llength $shifts]"
    }
    foreach shift $shifts {
        if {![string is double -strict $shift]} {
            error "a guess of the zero must be a number, not $shift"
        }
    }
}

# the earliest shift, and each control voltage's parameters for one deck: a source's delay
# cannot be negative, so the fb edges are placed at the earliest shift and each run delays
# them by the rest of its own
proc pump::shift_settings {controls shifts} {
    shift_check $controls $shifts
    set earliest [tcl::mathfunc::min {*}$shifts]
    set settings [lmap control $controls shift $shifts {
        list "control=$control" [format "fb_shift=%.4e" [expr {$shift - $earliest}]]
    }]
    return [list $earliest $settings]
}

# static phase error, charge slope at it, dummy-node offset, the placement that centres the
# zero and the replica node's offset at each control voltage; the three cycles are placed
# about guess (one for all or one a control voltage), and a control voltage whose zero they
# miss or do not centre is run once more about the zero
proc pump::errors_at {controls {guess 0.0}} {
    variable targets_ps
    set guesses [expr {[llength $guess] == 1 ? [lrepeat [llength $controls] $guess] : $guess}]
    shift_check $controls $guesses
    set phases [lmap target $targets_ps {expr {$target * 1e-12}}]
    set results {}
    foreach control $controls guess $guesses result [sweep $controls $phases $guesses] {
        lassign [fit [lindex $result 0] $guess] zero slope moved centre
        if {$moved ne ""} {
            set result [lindex [sweep [list $control] $phases [list $moved]] 0]
            lassign [fit [lindex $result 0] $moved] zero slope moved centre
            if {$zero eq ""} {
                error "the charge at $control V does not cross zero between the phases of its cycles"
            }
        }
        lappend results [list $zero $slope [lindex $result 1] $centre [lindex $result 2]]
    }
    return $results
}

# zero and slope of three cycles placed about guess, the placement for another run when they
# miss the zero or do not centre it, and the placement that centres it; the zero is empty when
# they miss it
proc pump::fit {figures guess} {
    variable centre_ps
    lassign [even_charges $figures] measured even crossed
    set slope [expr {([lindex $even end] - [lindex $even 0]) / ([lindex $measured end] - [lindex $measured 0])}]
    # the fb stage's delay moves every measured phase alike, so the placement moves by the
    # distance from the middle cycle to the fitted zero
    set offset [expr {-[lindex $even 1] / $slope}]
    set centre [expr {$guess + $offset}]
    set moved [expr {abs($offset) > $centre_ps * 1e-12 || !$crossed ? $centre : ""}]
    if {!$crossed} {
        return [list {} {} $moved $centre]
    }
    return [list [zero_offset $measured $even] [zero_slope $measured $even] $moved $centre]
}

# first placement of a control voltage's cycles: the guessed centre of the 0.6 V zero for the
# process, or the one that the 0.6 V run found, plus the guessed distance from it; a process
# without guesses starts at 0, and its distances are 0
proc pump::first_guess {process control {centre ""}} {
    variable centre_guess
    variable zero_distance
    if {$centre eq ""} {
        set centre [expr {[dict exists $centre_guess $process] ? [dict get $centre_guess $process] : 0.0}]
    } elseif {![string is double -strict $centre]} {
        error "the 0.6 V placement must be a number, not $centre"
    }
    if {![dict exists $zero_distance $process $control]} {
        return $centre
    }
    return [expr {$centre + [dict get $zero_distance $process $control]}]
}

# static phase error, charge slope at it, dummy-node offset, the placement that centres the
# zero and the replica node's offset at one control voltage
proc pump::error_at {control {guess 0.0}} {
    return [lindex [errors_at [list $control] $guess] 0]
}

# reset overlap (the shorter of the two), up current while ref leads, down current while fb
# leads, each over a window inside its pulse, and the mean delay from the divider clock to fb,
# for the section in which ref rises at start and fb lead later, and fb rises again 1.2 ns
# after that with ref lead behind it
proc pump::held_figures {path half start} {
    variable lead
    set columns [data $path {time i(vsense) v(up) v(dn) v(div3) v(fb)}]
    set times [dict get $columns time]
    set up [dict get $columns v(up)]
    set dn [dict get $columns v(dn)]
    set current [dict get $columns i(vsense)]

    set ahead $start
    set behind [expr {$start + $lead + 1.2e-9}]
    set resets {}
    set delays {}
    foreach first [list $ahead $behind] {
        set from [expr {$first - 0.2e-9}]
        set to [expr {$first + $lead + 1e-9}]
        lappend resets [overlap $times $up $dn $half $from $to]
    }
    foreach fb_edge [list [expr {$ahead + $lead}] $behind] {
        set from [expr {$fb_edge - 0.45e-9}]
        set to [expr {$fb_edge + 0.2e-9}]
        lappend delays [phase $times [dict get $columns v(div3)] [dict get $columns v(fb)] $half $from $to]
    }

    set from [expr {$ahead + 0.6e-9}]
    set to [expr {$ahead + 0.8e-9}]
    require_level $times $up $half high $from $to up
    require_level $times $dn $half low $from $to dn
    set up_current [measure::average $times $current $from $to]

    set from [expr {$behind + 0.6e-9}]
    set to [expr {$behind + 0.8e-9}]
    require_level $times $dn $half high $from $to dn
    require_level $times $up $half low $from $to up
    set dn_current [expr {-[measure::average $times $current $from $to]}]
    return [list [measure::worst_low $resets] $up_current $dn_current \
        [expr {0.5 * ([lindex $delays 0] + [lindex $delays 1])}]]
}

# preset holds the detector in reset and vcp at vref from the operating point until
# release_lead before the first of the free cycles, which run with fb at the zero-charge
# phase and the filter on vcp; returns the charges of the first and last free cycles and
# the ripple on vctrl over the last
proc pump::release {control phase} {
    variable first_edge
    variable toggle_lead
    variable release_lead
    variable after_cycles
    variable before
    variable tail
    # fb falls in preset, before the release
    set saved [list $first_edge $toggle_lead]
    set toggle_lead [expr {$release_lead + 0.3e-9}]
    set first_edge [expr {$toggle_lead + 0.4e-9}]
    set release [expr {$first_edge - $release_lead}]
    set last [expr {[edge_time [expr {$after_cycles - 1}]] - $before}]
    set stop [expr {[edge_time [expr {$after_cycles - 1}]] + $tail + 0.05e-9}]
    set data [file join [hokan::workdir] release.dat]
    set preset "vpreset preset_src 0 pwl(0 {vdd} [format %.4e $release] {vdd} [format %.4e [expr {$release + 50e-12}]] 0)\nrpreset preset_src preset 1k"
    set status [catch {
        run release [deck "* pump release at $control V" \
            "[circuit {*}[cycle_edges [lrepeat $after_cycles $phase]] $preset]\n[filter $control]" \
            $data $stop "i(vsense) v(vctrl)"]
        set charges [release_charges $data $release [expr {[edge_time 0] + $tail}] $last $stop]
    } message options]
    lassign $saved first_edge toggle_lead
    if {$status} {
        return -options $options $message
    }
    set columns [data $data {time v(vctrl)}]
    return [list {*}$charges [swing [dict get $columns time] [dict get $columns v(vctrl)] $last $stop]]
}

# charges of the pump current over the first window and over the last
proc pump::release_charges {path first_from first_to last_from last_to} {
    set columns [data $path {time i(vsense)}]
    set times [dict get $columns time]
    set current [dict get $columns i(vsense)]
    return [list [charge $times $current $first_from $first_to] [charge $times $current $last_from $last_to]]
}

# the charge that the release adds to the first free cycle, as a phase error at the pump current
proc pump::release_error {first last current} {
    if {$current <= 0} {
        error "the pump current must be positive, not $current"
    }
    return [expr {($first - $last) / $current}]
}

proc pump::main {} {
    variable controls
    variable flop_guess
    variable flop_delay
    set process [hokan::need_env SIGNOFF_PROCESS]
    if {[dict exists $flop_guess $process]} {
        set flop_delay [dict get $flop_guess $process]
    }
    lassign [held 0.6] reset up_current dn_current flop_delay vref
    set found [dict create 0.6 [lindex [errors_at {0.6} [first_guess $process 0.6]] 0]]
    lassign [dict get $found 0.6] mid - - centre
    set others [lmap control $controls {expr {$control == 0.6 ? [continue] : $control}}]
    set guesses [lmap control $others {first_guess $process $control $centre}]
    foreach control $others result [errors_at $others $guesses] {
        dict set found $control $result
    }
    set errors {}
    set slopes {}
    set dummies {}
    set replicas {}
    foreach control $controls {
        lassign [dict get $found $control] error slope dummy - replica
        lappend errors $error
        lappend slopes $slope
        lappend dummies $dummy
        lappend replicas $replica
    }
    # the filter starts at vref, as a preset held to the end would leave it
    lassign [release [format %.4f $vref] $mid] first last ripple
    set release_error [release_error $first $last [expr {0.5 * ($up_current + $dn_current)}]]

    puts [format "spe_ps = %.2f" [expr {[worst_magnitude $errors] * 1e12}]]
    foreach name {low mid high} error $errors slope $slopes dummy $dummies replica $replicas {
        puts [format "spe_%s_ps = %.2f" $name [expr {$error * 1e12}]]
        puts [format "slope_%s_ma = %.4f" $name [expr {$slope * 1e3}]]
        puts [format "dummy_%s_mv = %.2f" $name [expr {$dummy * 1e3}]]
        puts [format "replica_%s_mv = %.2f" $name [expr {$replica * 1e3}]]
    }
    puts [format "slope_spread_pct = %.1f" [expr {[spread $slopes [lindex $slopes 1]] * 100}]]
    puts [format "dummy_mv = %.2f" [expr {[worst_magnitude $dummies] * 1e3}]]
    puts [format "replica_mv = %.2f" [expr {[worst_magnitude $replicas] * 1e3}]]
    puts [format "ripple_mv = %.3f" [expr {$ripple * 1e3}]]
    puts [format "icp_up_ma = %.4f" [expr {$up_current * 1e3}]]
    puts [format "icp_dn_ma = %.4f" [expr {$dn_current * 1e3}]]
    puts [format "reset_ps = %.1f" [expr {$reset * 1e12}]]
    puts [format "fb_delay_ps = %.1f" [expr {$flop_delay * 1e12}]]
    puts [format "release_signed_ps = %.2f" [expr {$release_error * 1e12}]]
    puts [format "release_ps = %.2f" [expr {abs($release_error) * 1e12}]]
    puts [format "vref_v = %.4f" $vref]
}
