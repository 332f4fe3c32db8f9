# ilfd bench measurements

source [file join $root bench ilfd.tcl]

proc edge_train {period count {wobble 0.0}} {
    set edges {}
    for {set k 0} {$k < $count} {incr k} {
        lappend edges [expr {1e-9 + $k * $period + $wobble * $period * sin($k)}]
    }
    return $edges
}

# a rail-to-rail square with 20 ps edges through the given rising-edge times
proc square {rises period stop} {
    set times {0.0}
    set values {0.0}
    foreach rise $rises {
        set fall [expr {$rise + $period / 2.0}]
        foreach {t v} [list [expr {$rise - 10e-12}] 0.0 [expr {$rise + 10e-12}] 1.2 \
                [expr {$fall - 10e-12}] 1.2 [expr {$fall + 10e-12}] 0.0] {
            if {$t > [lindex $times end] && $t < $stop} {
                lappend times $t
                lappend values $v
            }
        }
    }
    lappend times $stop
    lappend values [lindex $values end]
    return [list $times $values]
}

# samples of a square at the given times, so that several squares share one time axis
proc resample {times square} {
    lassign $square from values
    set result {}
    set i 0
    foreach t $times {
        while {$i + 1 < [llength $from] && [lindex $from [expr {$i + 1}]] <= $t} {
            incr i
        }
        if {$i + 1 < [llength $from]} {
            set t0 [lindex $from $i]
            set t1 [lindex $from [expr {$i + 1}]]
            set v0 [lindex $values $i]
            set v1 [lindex $values [expr {$i + 1}]]
            lappend result [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
        } else {
            lappend result [lindex $values end]
        }
    }
    return $result
}

# a window as a session reads it, from start to stop: outp with rising edges at rises, div at
# half its rate
proc window_data {rises period stop current {start 0.0}} {
    set times {}
    for {set t $start} {$t <= $stop} {set t [expr {$t + 3e-12}]} {
        lappend times $t
    }
    set outp [resample $times [square $rises $period $stop]]
    set slow [lmap {a b} $rises {set a}]
    set div [resample $times [square $slow [expr {2 * $period}] $stop]]
    return [dict create time $times outp $outp div $div current [lrepeat [llength $times] $current]]
}

proc with_vdd {body} {
    global env
    set saved [array get env SIGNOFF_*]
    set env(SIGNOFF_VDD) 1.2
    set env(SIGNOFF_DIR) [file join $::root tests cases]
    try {
        uplevel 1 $body
    } finally {
        unset -nocomplain env(SIGNOFF_VDD) env(SIGNOFF_DIR)
        array set env $saved
    }
}

# lock decision
test ilfd-track-bounded {edges at exactly half the input rate, with phase wobble, are locked} -body {
    set track [ilfd::phase_track [edge_train [expr {2 / 6.4e9}] 22 0.005] 6.4e9]
    list [expr {abs([ilfd::drift $track]) < 0.01}] [ilfd::locked $track 3.2e9 6.4e9]
} -result {1 1}

test ilfd-track-drifting {an output 0.5 % fast slips 0.1 cycle over 21 periods and is not locked} -body {
    set period [expr {2 / 6.4e9 / 1.005}]
    set track [ilfd::phase_track [edge_train $period 22] 6.4e9]
    list [format %.3f [ilfd::drift $track]] [ilfd::locked $track [expr {1 / $period}] 6.4e9]
} -result {-0.085 0}

test ilfd-track-slow {an output 0.5 % slow drifts the other way} -body {
    set period [expr {2 / 6.4e9 / 0.995}]
    format %.3f [ilfd::drift [ilfd::phase_track [edge_train $period 22] 6.4e9]]
} -result {0.085}

test ilfd-track-unwrap {an output 30 % fast wraps many times and still reads a steady slope} -body {
    set period [expr {2 / 6.4e9 / 1.3}]
    set track [ilfd::phase_track [edge_train $period 22] 6.4e9]
    format %.2f [expr {[lindex $track 1] - [lindex $track 0]}]
} -result {-0.23}

test ilfd-track-short {ten points are needed for a drift} -body {
    ilfd::drift {0 0 0 0 0 0 0 0 0}
} -returnCodes error -match glob -result {*ten points*}

test ilfd-locked-ratio {a steady phase at the wrong rate is not lock} -body {
    ilfd::locked {0 0 0 0 0 0 0 0 0 0} 3.3e9 6.4e9
} -result 0

# one window of a session
test ilfd-window-locked {a square at half of 6.4 GHz is locked, with its divider rate and current} -body {
    with_vdd {
        set period [expr {2 / 6.4e9}]
        set data [window_data [edge_train $period 19] $period 6.9e-9 1.5e-3 0.9e-9]
        set result [ilfd::window_measure $data 6.4e9]
        list [dict get $result locked] [format %.4f [expr {[dict get $result output] / 1e9}]] \
            [format %.4f [expr {[dict get $result divided] / 1e9}]] [format %.2e [dict get $result current]]
    }
} -result {1 3.2000 3.2000 1.50e-03}

test ilfd-window-ripple {current with a ripple at the output rate averages to its mean over whole periods} -body {
    with_vdd {
        set period [expr {2 / 6.4e9}]
        # 21.5 periods in the window, 18 between the first and last rising edge
        set data [window_data [edge_train $period 19] $period 6.72e-9 0.0]
        set pi [expr {acos(-1)}]
        dict set data current [lmap t [dict get $data time] {expr {1.5e-3 + 1e-3 * sin(2 * $pi * $t / $period)}}]
        set result [ilfd::window_measure $data 6.4e9]
        set times [dict get $data time]
        set plain [measure::average $times [dict get $data current] [lindex $times 0] [lindex $times end]]
        list [format %.3e [dict get $result current]] [expr {abs($plain - 1.5e-3) > 5e-6}]
    }
} -result {1.500e-03 1}

test ilfd-window-slipping {a square 1 % fast is not locked and counts 129} -body {
    with_vdd {
        set period [expr {2 / 6.4e9 / 1.01}]
        set data [window_data [edge_train $period 19] $period 6.9e-9 1.5e-3 0.9e-9]
        set result [ilfd::window_measure $data 6.4e9]
        list [dict get $result locked] [ilfd::count 0 [dict get $result divided] 6.4e9]
    }
} -result {0 129}

test ilfd-window-no-divider {a window without the divider's output fails} -body {
    with_vdd {
        set period [expr {2 / 6.4e9}]
        set data [dict remove [window_data [edge_train $period 19] $period 6.9e-9 1.5e-3] div]
        ilfd::window_measure $data 6.4e9
    }
} -returnCodes error -match glob -result {*div*}

# the load on outp
test ilfd-load-tspc {outp carries the first divider and no capacitor} -body {
    set text [ilfd::divider]
    list [regexp {xdiv vdd 0 outp 0 div divb tspc_div2} $text] [regexp {cap_cmim} $text]
} -result {1 0}

test ilfd-window-file {a window file reads back under the short names} -body {
    set data [ilfd::read_window [file join $root tests cases ilfd_window.txt] {v(outp) outp v(div) div i(vilfd) current}]
    list [lsort [dict keys $data]] [llength [dict get $data time]] [format %.2e [lindex [dict get $data current] 0]]
} -result {{current div outp time} 6 1.50e-03}

test ilfd-window-file-missing {a missing window file fails} -body {
    ilfd::read_window [file join $root tests cases ilfd_absent.txt] {v(outp) outp}
} -returnCodes error -match glob -result {no data file*}

test ilfd-window-file-garbled {a window file with a short row fails} -body {
    ilfd::read_window [file join $root tests cases ilfd_window_garbled.txt] {v(outp) outp v(div) div i(vilfd) current}
} -returnCodes error -match glob -result {*fields*}

test ilfd-window-file-column {a window file without an asked vector fails} -body {
    ilfd::read_window [file join $root tests cases ilfd_window.txt] {v(outp) outp v(outn) outn}
} -returnCodes error -match glob -result {*woutn*}

# count
test ilfd-count {lock gives 2W, and an unlocked output rounds down} -body {
    list [ilfd::count 1 3.3e9 6.4e9] [ilfd::count 0 [expr {3.2e9 * 1.01}] 6.4e9] \
         [ilfd::count 0 [expr {3.2e9 * 0.99}] 6.4e9] [ilfd::count 0 [expr {3.2e9 * 1.5}] 6.4e9]
} -result {128 129 126 192}

# plateau rule on a list of counts
test ilfd-plateau-normal {a run of eight codes from 11 to 18} -body {
    ilfd::plateau_run {100 102 104 106 108 110 112 114 117 120 124 127 128 128 128 128 128 128 128 129 131 133 135 137 139 141 143 145 147 149 151 153} 128
} -result {11 18}

test ilfd-plateau-upper-side {the 129 side wins when it is the longer} -body {
    ilfd::plateau_run {100 102 104 106 108 110 112 114 117 120 124 126 128 128 128 128 129 129 130 131 133 135 137 139 141 143 145 147 149 151 153 155} 128
} -result {12 17}

test ilfd-plateau-lower-side {the 127 side wins when it is the longer} -body {
    ilfd::plateau_run {100 102 104 106 108 110 112 114 117 120 124 127 127 128 128 128 128 130 131 133 135 137 139 141 143 145 147 149 151 153 155 157} 128
} -result {11 16}

test ilfd-plateau-tie {of two runs of equal length the lower stands} -body {
    ilfd::plateau_run {100 102 104 106 128 128 128 128 128 128 128 140 142 144 146 148 150 152 154 128 128 128 128 128 128 128 160 162 164 166 168 170} 128
} -result {4 10}

test ilfd-plateau-none {without the lock count no run is found} -body {
    ilfd::plateau_run {100 102 104 106 108 110 112 114 116 118 120 122 124 126 127 127 130 130 132 134 136 138 140 142 144 146 148 150 152 154 156 158} 128
} -result {}

test ilfd-plateau-garbled {a count that is not an integer fails} -body {
    ilfd::plateau_run {126 127 128 12x8 128 129} 128
} -returnCodes error -match glob -result {*not an integer*}

test ilfd-plateau-empty {an empty list fails} -body {
    ilfd::plateau_run {} 128
} -returnCodes error -result {no counts}

# the sequencer's offset trim on tables of counts and lock states
proc code_table {counts locked code} {
    global visited
    lappend visited $code
    return [dict create count [lindex $counts $code] locked [lindex $locked $code]]
}

proc trim_summary {result} {
    if {![dict get $result found]} {
        return [list found 0 fail [dict get $result fail]]
    }
    return [list [dict get $result low] [dict get $result high] [dict get $result centre] \
        [dict get $result fail] [dict get $result margin] [dict get $result holes]]
}

# counts and lock states of the 32-code sweep of the previous bench at slow (commit 21c20d2, scratch run)
set slow_counts {109 119 120 120 121 122 123 123 126 119 128 128 128 128 128 128 128 128 128 128 128 128 128 131 113 122 124 103 110 124 107 99}
set slow_locked {0 0 0 0 0 0 0 0 0 0 1 1 1 1 1 1 0 1 1 1 1 1 1 0 0 0 0 0 0 0 0 0}

test ilfd-trim-slow {the slow sweep trims to 16 from the plateau 10 to 22 in 13 windows} -body {
    set visited {}
    set result [ilfd::calibrate [list code_table $slow_counts $slow_locked]]
    list [trim_summary $result] $visited
} -result {{10 22 16 0 9 {}} {0 4 8 12 16 20 24 28 10 9 22 23 16}}

# the slow sweep with the new varactor, in which code 10 slips and its divider takes few
# clocks (scratch run of the ilfd bench at slow, Q 10, with the divider count)
set weak_counts [lrepeat 32 100]
foreach {code count} {0 85 4 121 8 124 10 8 11 84 12 128 16 128 17 128 20 128 21 128 22 107 24 92 28 109} {
    lset weak_counts $code $count
}

test ilfd-trim-weak-edge {a code whose divider takes few clocks lies outside the plateau} -body {
    set visited {}
    set result [ilfd::calibrate [list code_table $weak_counts [lrepeat 32 0]]]
    list [trim_summary $result] $visited
} -result {{12 21 17 0 10 {}} {0 4 8 12 16 20 24 28 10 11 22 21 17}}

test ilfd-trim-hole {a hole at 16 splits the coarse run, the lower half is taken and the hole is seen} -body {
    set counts $slow_counts
    lset counts 16 120
    set visited {}
    set result [ilfd::calibrate [list code_table $counts $slow_locked]]
    list [trim_summary $result] $visited
} -result {{10 15 13 0 10 16} {0 4 8 12 16 20 24 28 10 9 14 15 13}}

test ilfd-trim-hidden-hole {a hole that only the confirming window meets fails the trim} -body {
    set counts $slow_counts
    lset counts 17 118
    lset counts 23 128
    set result [ilfd::calibrate [list code_table $counts $slow_locked]]
    trim_summary $result
} -result {10 23 17 1 8 17}

test ilfd-trim-code-0 {a plateau that reaches code 0 fails, 129 at code 7 still joining it} -body {
    set counts {128 128 128 128 128 128 128 129 131 133 135 137 139 141 143 145 147 149 151 153 155 157 159 161 163 165 167 169 171 173 175 177}
    trim_summary [ilfd::calibrate [list code_table $counts [lrepeat 32 0]]]
} -result {0 7 4 1 0 {}}

test ilfd-trim-code-31 {a plateau that runs past code 28 is bisected up to 31 and fails} -body {
    set counts {80 82 84 86 88 90 92 94 96 98 100 102 104 106 108 110 112 114 116 118 120 122 124 126 128 128 128 128 128 128 128 128}
    set visited {}
    set result [ilfd::calibrate [list code_table $counts [lrepeat 32 0]]]
    list [trim_summary $result] [lrange $visited 8 end]
} -result {{24 31 28 1 0 {}} {22 23 30 31 28}}

test ilfd-trim-narrow {a plateau of five codes fails} -body {
    set counts {100 102 104 106 108 110 112 114 116 118 120 122 124 126 128 128 128 128 128 130 132 134 136 138 140 142 144 146 148 150 152 154}
    trim_summary [ilfd::calibrate [list code_table $counts [lrepeat 32 0]]]
} -result {14 18 16 1 13 {}}

test ilfd-trim-six {a plateau of six codes passes} -body {
    set counts {100 102 104 106 108 110 112 114 116 118 120 122 124 126 128 128 128 128 128 128 131 134 136 138 140 142 144 146 148 150 152 154}
    trim_summary [ilfd::calibrate [list code_table $counts [lrepeat 32 0]]]
} -result {14 19 17 0 12 {}}

test ilfd-trim-none {without the lock count at any coarse code no plateau is found} -body {
    set counts {100 102 104 106 108 110 112 114 116 118 120 122 124 126 127 127 130 130 132 134 136 138 140 142 144 146 148 150 152 154 156 158}
    trim_summary [ilfd::calibrate [list code_table $counts [lrepeat 32 0]]]
} -result {found 0 fail 1}

proc no_count {code} {
    return [dict create locked 1]
}

test ilfd-trim-garbled {a window that returns no count fails} -body {
    ilfd::calibrate no_count
} -returnCodes error -match glob -result {*gave no count*}

test ilfd-holes-order {holes do not depend on the order of the visits} -body {
    set visits {}
    foreach {code count} {4 110 8 127 12 128 16 121 20 129 24 140 14 128 18 100} {
        lappend visits [dict create code $code count $count locked 0]
    }
    list [ilfd::holes $visits 128] [ilfd::holes [lreverse $visits] 128]
} -result {{16 18} {16 18}}

# lock edges on a grid of steps
proc lock_below {edge step} {
    global probes
    lappend probes $step
    return [expr {$step <= $edge}]
}

test ilfd-edge-steps {an edge above the start is reached one step at a time} -body {
    set probes {}
    list [ilfd::edge_staircase {lock_below 13} 10 31] $probes
} -result {13 {10 11 12 13 14}}

test ilfd-edge-inward {a start past the edge moves inward to a locked step and steps out again} -body {
    set probes {}
    list [ilfd::edge_staircase {lock_below 5} 8 31] $probes
} -result {5 {8 7 6 5 6}}

test ilfd-edge-limit {an edge past the span reads as the last step} -body {
    set probes {}
    list [ilfd::edge_staircase {lock_below 40} 29 31] $probes
} -result {31 {29 30 31}}

test ilfd-edge-none {an edge under the first step reads 0} -body {
    set probes {}
    list [ilfd::edge_staircase {lock_below 0} 3 31] $probes
} -result {0 {3 2 1 1}}

test ilfd-plateau-estimate {six codes at 0.5 % a code are twelve steps of 0.25 %} -body {
    ilfd::plateau_estimate 6
} -result 12

proc edge_table {edges edge step} {
    global probes
    lappend probes [list $edge $step]
    return [expr {$step <= [dict get $edges $edge]}]
}

test ilfd-least-known {the least of four edges, guessed right, in five probes} -body {
    set probes {}
    list [ilfd::least_edge {edge_table {a 6 b 7 c 9 d 6}} {a b c d} 6 15] [llength $probes]
} -result {6 5}

test ilfd-least-orders {the least edge is the same in both orders, with unequal edges} -body {
    set edges {a 9 b 8 c 3 d 12}
    list [ilfd::least_edge [list edge_table $edges] {a b c d} 6 15] \
         [ilfd::least_edge [list edge_table $edges] {d c b a} 6 15]
} -result {3 3}

test ilfd-least-high-guess {a guess above the least reads no edge past the guess} -body {
    set probes {}
    list [ilfd::least_edge {edge_table {a 9 b 8 c 3 d 12}} {a b c d} 6 15] $probes
} -result {3 {{a 6} {b 6} {c 6} {c 5} {c 4} {c 3} {d 3}}}

test ilfd-least-low-guess {a guess below the least is raised until an edge fails} -body {
    ilfd::least_edge {edge_table {a 9 b 11 c 10}} {a b c} 4 15
} -result 9

test ilfd-least-limit {edges past the span read as the last step} -body {
    ilfd::least_edge {edge_table {a 20 b 30}} {a b} 6 15
} -result 15

test ilfd-least-zero {an edge under the first step gives 0} -body {
    ilfd::least_edge {edge_table {a 0 b 5}} {a b} 3 15
} -result 0

# negative margins
proc unlocked_outside {low high frequency} {
    return [expr {$frequency < $low || $frequency > $high}]
}

test ilfd-unlock-above {lock from 2.3 % above reads 2.25 % away} -body {
    format %.4f [ilfd::unlock_distance [list unlocked_outside 6.547e9 6.784e9] 6.4e9]
} -result 0.0225

test ilfd-unlock-below {lock up to 2.3 % below reads the same distance from the other side} -body {
    format %.4f [ilfd::unlock_distance [list unlocked_outside 6.0e9 6.2528e9] 6.4e9]
} -result 0.0225

test ilfd-unlock-none {no lock within the span fails} -body {
    ilfd::unlock_distance {unlocked_outside 1e9 2e9} 6.4e9
} -returnCodes error -match glob -result {no lock within 8.0 %*}

# a stepped input frequency, read one window a step
test ilfd-stepped-trace {a divider that holds lock to 3.25 % below and slips past it reads its edge there} -body {
    with_vdd {
        set f0 6.4e9
        set dwell 8e-9
        set rises {}
        set t 0.0
        set edge 13
        # the input steps down 0.25 % every dwell; the output follows at half of it, with
        # its phase carried on, until the step past the edge, where it slips at 0.5 %
        set phase 0.0
        set windows {}
        for {set step 0} {$step <= 16} {incr step} {
            set input [expr {$f0 * (1 - 0.0025 * $step)}]
            set output [expr {$step <= $edge ? $input / 2 : $input / 2 * 1.005}]
            set start [expr {$step * $dwell}]
            set edges {}
            for {set k 0} {1} {incr k} {
                set rise [expr {$start + ($k + $phase) / $output}]
                if {$rise >= $start + $dwell} {
                    set phase [expr {($rise - $start - $dwell) * $output}]
                    break
                }
                lappend edges $rise
            }
            set window [lmap rise $edges {expr {$rise >= $start + $dwell - 5e-9 ? $rise : [continue]}}]
            set states($step) [ilfd::edge_lock $window $input]
        }
        set probes {}
        proc stepped {step} {
            upvar #0 states states
            lappend ::probes $step
            return [dict get $states($step) locked]
        }
        list [ilfd::edge_staircase stepped 10 16] $probes
    }
} -result {13 {10 11 12 13 14}}

# phase carried across a change of frequency
test ilfd-phase-continued {the sine keeps its value and slope sign where its frequency changes} -body {
    set time 37.123e-9
    set phase [ilfd::continued_phase 30.0 6.4e9 6.3e9 $time]
    set pi [expr {acos(-1)}]
    set before [expr {sin(2 * $pi * 6.4e9 * $time + 30.0 * $pi / 180)}]
    set after [expr {sin(2 * $pi * 6.3e9 * $time + $phase * $pi / 180)}]
    expr {abs($before - $after) < 1e-6}
} -result 1

# time step
test ilfd-time-step {at least fifty steps a period, and never over 3 ps} -body {
    list [format %.3e [ilfd::time_step 6.0e9]] [format %.3e [ilfd::time_step 7.2e9]]
} -result {3.000e-12 2.778e-12}

test ilfd-time-step-garbled {a frequency that is not a number fails} -body {
    ilfd::time_step 7.2x9
} -returnCodes error -match glob -result {no time step*}

# vco window
test ilfd-vco-measure {a 6.4 GHz tank of 0.4 V a side reads as such} -body {
    set data [hokan::columns [file join $root tests cases ilfd_vco.txt]]
    set result [ilfd::vco_measure [dict create time [dict get $data time] tankp [dict get $data v(tankp)] tankn [dict get $data v(tankn)]]]
    list [format %.4f [expr {[dict get $result frequency] / 1e9}]] [format %.3f [dict get $result amplitude]]
} -result {6.4000 0.400}

test ilfd-divided-rate {a divider output at 1.6 GHz means a 3.2 GHz clock} -body {
    with_vdd {
        set times {}
        set values {}
        for {set i 0} {$i <= 2000} {incr i} {
            set t [expr {$i * 5e-12}]
            lappend times $t
            lappend values [expr {0.6 + 0.6 * sin(2 * acos(-1) * 1.6e9 * $t)}]
        }
        format %.4f [expr {[ilfd::divided_rate $times $values 2e-9 10e-9] / 1e9}]
    }
} -result {3.2000}

# a divider output as a rail square from a time to another: count rising edges every period
proc divider_square {first period count from to} {
    set rises {}
    for {set k 0} {$k < $count} {incr k} {
        lappend rises [expr {$first + $k * $period}]
    }
    lassign [square $rises $period $to] times values
    set index [lsearch -exact [lmap t $times {expr {$t > $from}}] 1]
    return [list [concat $from [lrange $times $index end]] [concat 0.0 [lrange $values $index end]]]
}

test ilfd-divided-stops-late {a divider that stops toggling halfway counts only the clocks it took} -body {
    with_vdd {
        # seven rises 625 ps apart from 2 ns, then low to 10 ns: 6 periods, 0.32 of one before
        # the first rise and one after the last, over 8.2 ns
        lassign [divider_square 2.0e-9 625e-12 7 1.8e-9 10e-9] times values
        format %.4f [expr {[ilfd::divided_rate $times $values 1.8e-9 10e-9] / 1e9}]
    }
} -result {1.7854}

test ilfd-divided-starts-late {a divider that starts toggling halfway reads the same as one that stops} -body {
    with_vdd {
        lassign [divider_square 6.05e-9 625e-12 7 1.8e-9 10e-9] times values
        format %.4f [expr {[ilfd::divided_rate $times $values 1.8e-9 10e-9] / 1e9}]
    }
} -result {1.7854}

test ilfd-divided-one-period {a divider that toggles twice in 10 ns takes two clocks} -body {
    with_vdd {
        format %.4f [expr {[ilfd::divided_rate {0 3e-9 3.02e-9 3.3e-9 3.32e-9 10e-9} {0 0 1.2 1.2 0 0} 0 10e-9] / 1e9}]
    }
} -result 0.2000

test ilfd-divided-stopped {a divider that does not toggle takes no clock} -body {
    with_vdd {
        ilfd::divided_rate {0 1e-9 2e-9 3e-9} {0 0 0 0} 0 3e-9
    }
} -result 0.0

test ilfd-divided-empty {a window of no length fails} -body {
    with_vdd {
        ilfd::divided_rate {0 1e-9 2e-9 3e-9} {0 0 1.2 1.2} 2e-9 2e-9
    }
} -returnCodes error -match glob -result {*is empty}

test ilfd-divided-garbled {a divider sample that is not a number fails} -body {
    with_vdd {
        ilfd::divided_rate {0 1e-9 2e-9 3e-9} {0 0 1.x2 1.2} 0 3e-9
    }
} -returnCodes error -match glob -result {*non-number*}

# windows whose output does not clock the divider
test ilfd-window-weak {an output at half the input that the divider does not follow is locked and counts 0} -body {
    with_vdd {
        set period [expr {2 / 6.4e9}]
        set data [window_data [edge_train $period 19] $period 6.9e-9 1.5e-3 0.9e-9]
        dict set data div [lrepeat [llength [dict get $data time]] 0.0]
        set result [ilfd::window_measure $data 6.4e9]
        list [dict get $result locked] [ilfd::window_count $result 6.4e9]
    }
} -result {1 0}

test ilfd-window-few-edges {an output with six edges is not locked, and its divider counts what it takes} -body {
    with_vdd {
        set period [expr {2 / 6.4e9}]
        set data [window_data [edge_train $period 6] $period 6.9e-9 1.5e-3 0.9e-9]
        set result [ilfd::window_measure $data 6.4e9]
        list [dict get $result locked] [ilfd::drift_text $result] [ilfd::window_count $result 6.4e9] \
            [format %.3f [ilfd::power_mw $result 16]]
    }
} -result {0 {none, 6 output edges} 42 1.800}

test ilfd-window-silent {an output that never crosses half the supply counts 0 and gives no power} -body {
    with_vdd {
        set period [expr {2 / 6.4e9}]
        set data [window_data [edge_train $period 19] $period 6.9e-9 1.5e-3 0.9e-9]
        dict set data outp [lmap v [dict get $data outp] {expr {0.1 + 0.4 * $v / 1.2}}]
        dict set data div [lrepeat [llength [dict get $data time]] 0.0]
        set result [ilfd::window_measure $data 6.4e9]
        list [dict get $result locked] [ilfd::window_count $result 6.4e9] [catch {ilfd::power_mw $result 16} message] $message
    }
} -result {0 0 1 {the trimmed code 16 gives no output at f_trim}}

test ilfd-window-skipped {a locked window whose divider misses two clocks counts what it takes} -body {
    with_vdd {
        set period [expr {2 / 6.4e9}]
        set rises [edge_train $period 19]
        set data [window_data $rises $period 6.9e-9 1.5e-3 0.9e-9]
        set slow [lreplace [lmap {a b} $rises {set a}] 4 4]
        dict set data div [resample [dict get $data time] [square $slow [expr {2 * $period}] 6.9e-9]]
        set result [ilfd::window_measure $data 6.4e9]
        list [dict get $result locked] [dict get $result clocks] [dict get $result edges] [ilfd::window_count $result 6.4e9]
    }
} -result {1 17 19 113}

test ilfd-window-wobble {a locked window whose divider edges wobble by a few picoseconds counts 2W} -body {
    with_vdd {
        set period [expr {2 / 6.4e9}]
        set rises [edge_train $period 19]
        set data [window_data $rises $period 6.9e-9 1.5e-3 0.9e-9]
        # the last divider period 8 ps long, which takes 0.14 % off the rate over the window
        set slow [lmap {a b} $rises {set a}]
        lset slow end [expr {[lindex $slow end] + 8e-12}]
        dict set data div [resample [dict get $data time] [square $slow [expr {2 * $period}] 6.9e-9]]
        set result [ilfd::window_measure $data 6.4e9]
        list [expr {abs([dict get $result divided] / 3.2e9 - 1) > 1e-3}] [ilfd::window_count $result 6.4e9]
    }
} -result {1 128}

test ilfd-window-count-locked {a locked window that the divider follows counts 2W} -body {
    with_vdd {
        set period [expr {2 / 6.4e9}]
        set data [window_data [edge_train $period 19] $period 6.9e-9 1.5e-3 0.9e-9]
        set result [ilfd::window_measure $data 6.4e9]
        list [ilfd::window_count $result 6.4e9] [format %.3f [ilfd::power_mw $result 16]]
    }
} -result {128 1.800}

# sessions, against a stand-in that answers as ngspice does in pipe mode
set standin_channel [file tempfile standin ilfd_standin.tcl]
puts $standin_channel {
    fconfigure stdout -buffering line
    while {[gets stdin line] >= 0} {
        puts "ngspice 1 -> $line"
        switch -glob -- $line {
            "echo *" {puts [string range $line 5 end]}
            "*broken*" {puts "Error: no such device or model name broken"}
            "resume" {puts "simulation interrupted"}
            "crash" {exit 3}
            "quit" {puts "ngspice-45 done"; exit 0}
        }
    }
}
close $standin_channel

proc standin_session {} {
    set ilfd::session(standin,channel) [open [list | [info nameofexecutable] $::standin] r+]
    fconfigure $ilfd::session(standin,channel) -buffering line
    set ilfd::session(standin,log) [file tempfile ::standin_log ilfd_standin.log]
    set ilfd::session(standin,time) 0.0
    set ilfd::session(standin,running) 1
    set ilfd::session(standin,step) 3e-12
}

proc standin_close {} {
    catch {with_vdd {ilfd::session_close standin}}
    file delete $::standin_log
}

test ilfd-session-answer {a command returns what ngspice printed before the mark} -setup {
    standin_session
} -body {
    ilfd::session_command standin "print something"
} -cleanup {
    standin_close
} -result {{ngspice 1 -> print something} {ngspice 1 -> echo @@done*}} -match glob

test ilfd-session-error {an error that ngspice prints fails the command} -setup {
    standin_session
} -body {
    with_vdd {ilfd::session_command standin "alter broken = 1"}
} -cleanup {
    standin_close
} -returnCodes error -match glob -result {*failed on "alter broken = 1"*no such device*}

test ilfd-session-ended {ngspice that ends mid-command fails the command} -setup {
    standin_session
} -body {
    with_vdd {ilfd::session_command standin crash}
} -cleanup {
    standin_close
} -returnCodes error -match glob -result {ngspice standin ended during "crash"*}

test ilfd-session-short {a run that stops short of its time fails} -setup {
    standin_session
} -body {
    with_vdd {ilfd::session_run standin 5e-9}
} -cleanup {
    standin_close
} -returnCodes error -match glob -result {ngspice standin did not reach 5.0 ns}

file delete $standin

# the chain behind the buffer: a window of the vco tank, the ilfd output and two flops
proc chain_window {vco output first second {low 0.0} {high 1.2}} {
    set stop 6.5e-9
    set pi [expr {acos(-1)}]
    set times {}
    for {set t 0.0} {$t <= $stop} {set t [expr {$t + 2e-12}]} {
        lappend times $t
    }
    set data [dict create time $times]
    dict set data tankp [lmap t $times {expr {1.2 + 0.4 * sin(2 * $pi * $vco * $t)}}]
    dict set data tankn [lmap t $times {expr {1.2 - 0.4 * sin(2 * $pi * $vco * $t)}}]
    foreach name {iout div1b div2b} rate [list $output $first $second] {
        set period [expr {1.0 / $rate}]
        set square [square [edge_train $period [expr {int($stop * $rate) + 2}]] $period $stop]
        set values [resample $times $square]
        if {$name eq "iout"} {
            set values [lmap v $values {expr {$low + ($high - $low) * $v / 1.2}}]
        }
        dict set data $name $values
    }
    return $data
}

proc chain_summary {result} {
    list [format %.4f [expr {[dict get $result frequency] / 1e9}]] [format %.4f [expr {[dict get $result output] / 1e9}]] \
        [dict get $result locked] [dict get $result first] [dict get $result second] [dict get $result counts]
}

test ilfd-chain-counts {a locked ilfd output halved by both flops counts} -body {
    with_vdd {chain_summary [ilfd::chain_judge [chain_window 6.4e9 3.2e9 1.6e9 0.8e9]]}
} -result {6.4000 3.2000 1 1 1 1}

test ilfd-chain-by-three {a first flop that divides by three does not count} -body {
    with_vdd {chain_summary [ilfd::chain_judge [chain_window 6.4e9 3.2e9 [expr {3.2e9 / 3}] [expr {3.2e9 / 6}]]]}
} -result {6.4000 3.2000 1 0 0 0}

test ilfd-chain-by-one {a first flop at the clock's own rate does not count} -body {
    with_vdd {chain_summary [ilfd::chain_judge [chain_window 6.4e9 3.2e9 3.2e9 1.6e9]]}
} -result {6.4000 3.2000 1 0 0 0}

test ilfd-chain-second-by-four {a second flop that divides by four does not count} -body {
    with_vdd {chain_summary [ilfd::chain_judge [chain_window 6.4e9 3.2e9 1.6e9 0.4e9]]}
} -result {6.4000 3.2000 1 1 0 0}

test ilfd-chain-unlocked {an ilfd output 1 % off half the vco does not count, though both flops halve it} -body {
    with_vdd {chain_summary [ilfd::chain_judge [chain_window 6.4e9 3.232e9 1.616e9 0.808e9]]}
} -result {6.4000 3.2320 0 1 1 0}

test ilfd-chain-runt {an ilfd output that reaches only 0.9 V of 1.2 V has no edges and does not count} -body {
    with_vdd {chain_summary [ilfd::chain_judge [chain_window 6.4e9 3.2e9 1.6e9 0.8e9 0.1 0.9]]}
} -result {6.4000 0.0000 0 0 0 0}

test ilfd-chain-missing {a window without the second flop fails} -body {
    with_vdd {ilfd::chain_judge [dict remove [chain_window 6.4e9 3.2e9 1.6e9 0.8e9] div2b]}
} -returnCodes error -match glob -result {*div2b*}

test ilfd-chain-garbled {a garbled sample of the first flop fails} -body {
    with_vdd {
        set data [chain_window 6.4e9 3.2e9 1.6e9 0.8e9]
        dict set data div1b [lreplace [dict get $data div1b] 100 100 x]
        ilfd::chain_judge $data
    }
} -returnCodes error -match glob -result {*non-number*}

# the bands that bracket the output range: outputs in GHz by band
proc chain_outputs {start step band} {
    return [expr {($start + $step * $band) * 1e9}]
}

test ilfd-chain-walk-both {from band 8 the walk goes up to 3.30 GHz and down to 3.12 GHz} -body {
    ilfd::chain_walk {chain_outputs 3.0 0.03} 8 3.12e9 3.28e9 15
} -result {8 9 10 7 6 5 4}

test ilfd-chain-walk-above {a start above the range only walks down} -body {
    ilfd::chain_walk {chain_outputs 3.06 0.03} 8 3.12e9 3.28e9 15
} -result {8 7 6 5 4 3 2}

test ilfd-chain-walk-below {a start below the range only walks up} -body {
    ilfd::chain_walk {chain_outputs 2.85 0.03} 8 3.12e9 3.28e9 15
} -result {8 9 10 11 12 13 14 15}

test ilfd-chain-walk-top {bands that stay below 3.28 GHz fail} -body {
    ilfd::chain_walk {chain_outputs 2.8 0.02} 8 3.12e9 3.28e9 15
} -returnCodes error -match glob -result {band 15 gives 3.1000 GHz, below 3.2800 GHz}

test ilfd-chain-walk-bottom {bands that stay above 3.12 GHz fail} -body {
    ilfd::chain_walk {chain_outputs 3.13 0.02} 8 3.12e9 3.28e9 15
} -returnCodes error -match glob -result {band 0 gives 3.1300 GHz, above 3.1200 GHz}

test ilfd-chain-walk-order {a range given high before low fails} -body {
    ilfd::chain_walk {chain_outputs 3.0 0.03} 8 3.28e9 3.12e9 15
} -returnCodes error -match glob -result {*low < high*}

# settling before a chain window
test ilfd-chain-settle-band {one band step settles by the highest band bit that changes} -body {
    lmap from {{8 16 0.0} {7 16 0.0} {9 16 0.0}} to {{9 16 0.0} {8 16 0.0} {10 16 0.0}} {
        format %.1f [expr {[ilfd::chain_settle $from $to] * 1e9}]
    }
} -result {2.1 5.5 2.7}

test ilfd-chain-settle-code {a code step settles for 3 ns, or 8 ns where bit 3 or 4 moves, either way} -body {
    lmap from {{8 16 0.0} {8 15 0.0} {8 16 0.0} {8 17 0.0}} to {{8 17 0.0} {8 16 0.0} {8 15 0.0} {8 16 0.0}} {
        format %.1f [expr {[ilfd::chain_settle $from $to] * 1e9}]
    }
} -result {3.0 8.0 8.0 3.0}

test ilfd-chain-settle-jump {a jump of several bands and a control step take their own times} -body {
    list [format %.1f [expr {[ilfd::chain_settle {13 16 0.0} {7 16 0.0}] * 1e9}]] \
        [format %.1f [expr {[ilfd::chain_settle {15 16 0.0} {15 16 0.3}] * 1e9}]] \
        [format %.1f [expr {[ilfd::chain_settle {8 16 start} {8 16 0.0}] * 1e9}]]
} -result {12.0 5.0 5.0}

test ilfd-chain-settle-both {a band and a code step together take the longer, whichever it is} -body {
    list [format %.1f [expr {[ilfd::chain_settle {8 15 0.0} {9 16 0.0}] * 1e9}]] \
        [format %.1f [expr {[ilfd::chain_settle {8 16 0.0} {9 17 0.0}] * 1e9}]] \
        [format %.1f [expr {[ilfd::chain_settle {7 16 0.0} {8 17 0.0}] * 1e9}]]
} -result {8.0 3.0 5.5}

test ilfd-chain-settle-repeat {a window at the last window's settings fails} -body {
    ilfd::chain_settle {8 16 0.0} {8 16 0.0}
} -returnCodes error -match glob -result {*repeats band 8, code 16*}
