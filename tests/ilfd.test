# ilfd bench measurements

source [file join $root bench ilfd.tcl]

proc edge_train {period count {wobble 0.0}} {
    set edges {}
    for {set k 0} {$k < $count} {incr k} {
        lappend edges [expr {1e-9 + $k * $period + $wobble * $period * sin($k)}]
    }
    return $edges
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

# measurement from a data file
test ilfd-measure-locked {a square at half of 6.4 GHz is locked, with its supply current} -setup {
    set saved [array get env SIGNOFF_*]
    set env(SIGNOFF_DIR) [file join $root tests cases]
    set env(SIGNOFF_VDD) 1.2
} -body {
    set result [ilfd::ilfd_measure ilfd_locked 6.4e9]
    list [dict get $result locked] [format %.4f [expr {[dict get $result output] / 1e9}]] [format %.2e [dict get $result current]]
} -cleanup {
    unset -nocomplain env(SIGNOFF_DIR) env(SIGNOFF_VDD)
    array set env $saved
} -result {1 3.2000 1.50e-03}

test ilfd-measure-slipping {a square 1 % fast is not locked and counts 129} -setup {
    set saved [array get env SIGNOFF_*]
    set env(SIGNOFF_DIR) [file join $root tests cases]
    set env(SIGNOFF_VDD) 1.2
} -body {
    set result [ilfd::ilfd_measure ilfd_slipping 6.4e9]
    list [dict get $result locked] [ilfd::count 0 [dict get $result output] 6.4e9]
} -cleanup {
    unset -nocomplain env(SIGNOFF_DIR) env(SIGNOFF_VDD)
    array set env $saved
} -result {0 129}

test ilfd-measure-missing {a missing data file fails} -setup {
    set saved [array get env SIGNOFF_*]
    set env(SIGNOFF_DIR) [file join $root tests cases]
    set env(SIGNOFF_VDD) 1.2
} -body {
    ilfd::ilfd_measure ilfd_absent 6.4e9
} -cleanup {
    unset -nocomplain env(SIGNOFF_DIR) env(SIGNOFF_VDD)
    array set env $saved
} -returnCodes error -match glob -result {no data file*}

test ilfd-measure-garbled {a short row fails} -setup {
    set saved [array get env SIGNOFF_*]
    set env(SIGNOFF_DIR) [file join $root tests cases]
    set env(SIGNOFF_VDD) 1.2
} -body {
    ilfd::ilfd_measure ilfd_garbled 6.4e9
} -cleanup {
    unset -nocomplain env(SIGNOFF_DIR) env(SIGNOFF_VDD)
    array set env $saved
} -returnCodes error -match glob -result {*fields*}

# count
test ilfd-count {lock gives 2W, and an unlocked output rounds down} -body {
    list [ilfd::count 1 3.3e9 6.4e9] [ilfd::count 0 [expr {3.2e9 * 1.01}] 6.4e9] \
         [ilfd::count 0 [expr {3.2e9 * 0.99}] 6.4e9] [ilfd::count 0 [expr {3.2e9 * 1.5}] 6.4e9]
} -result {128 129 126 192}

# plateau rule
test ilfd-plateau-normal {a plateau of nine codes centred on 15} -body {
    set counts {100 102 104 106 108 110 112 114 117 120 124 127 128 128 128 128 128 128 128 129 131 133 135 137 139 141 143 145 147 149 151 153}
    dict get [ilfd::plateau $counts 128]
} -result {found 1 fail 0 low 11 high 18 centre 15 margin 11}

test ilfd-plateau-upper-side {the 129 side wins when it is the longer} -body {
    set counts {100 102 104 106 108 110 112 114 117 120 124 126 128 128 128 128 129 129 130 131 133 135 137 139 141 143 145 147 149 151 153 155}
    set result [ilfd::plateau $counts 128]
    list [dict get $result low] [dict get $result high] [dict get $result centre]
} -result {12 17 15}

test ilfd-plateau-lower-side {the 127 side wins when it is the longer} -body {
    set counts {100 102 104 106 108 110 112 114 117 120 124 127 127 128 128 128 128 130 131 133 135 137 139 141 143 145 147 149 151 153 155 157}
    set result [ilfd::plateau $counts 128]
    list [dict get $result low] [dict get $result high] [dict get $result centre]
} -result {11 16 14}

test ilfd-plateau-tie {of two runs of equal length the lower stands} -body {
    set counts {100 102 104 106 128 128 128 128 128 128 128 140 142 144 146 148 150 152 154 128 128 128 128 128 128 128 160 162 164 166 168 170}
    set result [ilfd::plateau $counts 128]
    list [dict get $result low] [dict get $result high] [dict get $result centre] [dict get $result fail]
} -result {4 10 7 0}

test ilfd-plateau-code-0 {a plateau that reaches code 0 fails} -body {
    set counts {128 128 128 128 128 128 128 129 131 133 135 137 139 141 143 145 147 149 151 153 155 157 159 161 163 165 167 169 171 173 175 177}
    set result [ilfd::plateau $counts 128]
    list [dict get $result low] [dict get $result fail] [dict get $result margin]
} -result {0 1 0}

test ilfd-plateau-code-31 {a plateau that reaches code 31 fails} -body {
    set counts {80 82 84 86 88 90 92 94 96 98 100 102 104 106 108 110 112 114 116 118 120 122 124 126 128 128 128 128 128 128 128 128}
    set result [ilfd::plateau $counts 128]
    list [dict get $result high] [dict get $result fail]
} -result {31 1}

test ilfd-plateau-narrow {a plateau of five codes fails} -body {
    set counts {100 102 104 106 108 110 112 114 116 118 120 122 124 126 128 128 128 128 128 130 132 134 136 138 140 142 144 146 148 150 152 154}
    set result [ilfd::plateau $counts 128]
    list [dict get $result low] [dict get $result high] [dict get $result fail]
} -result {14 18 1}

test ilfd-plateau-six {a plateau of six codes passes} -body {
    set counts {100 102 104 106 108 110 112 114 116 118 120 122 124 126 128 128 128 128 128 128 131 134 136 138 140 142 144 146 148 150 152 154}
    dict get [ilfd::plateau $counts 128] fail
} -result 0

test ilfd-plateau-none {without the lock count no plateau is found} -body {
    set counts {100 102 104 106 108 110 112 114 116 118 120 122 124 126 127 127 130 130 132 134 136 138 140 142 144 146 148 150 152 154 156 158}
    dict get [ilfd::plateau $counts 128]
} -result {found 0 fail 1}

test ilfd-plateau-garbled {a count that is not an integer fails} -body {
    ilfd::plateau {126 127 128 12x8 128 129} 128
} -returnCodes error -match glob -result {*not an integer*}

test ilfd-plateau-empty {an empty list fails} -body {
    ilfd::plateau {} 128
} -returnCodes error -result {no counts}

# bisection
proc below {limit x} {
    return [expr {$x < $limit}]
}

proc above {limit x} {
    return [expr {$x > $limit}]
}

test ilfd-bisect-rising {the edge of a step at 3.3 is found from below, on its passing side} -body {
    set edge [ilfd::bisect {below 3.3} 0.0 10.0 20]
    list [expr {$edge < 3.3}] [expr {3.3 - $edge < 1e-5}]
} -result {1 1}

test ilfd-bisect-falling {the same step is found from above} -body {
    set edge [ilfd::bisect {above 3.3} 10.0 0.0 20]
    list [expr {$edge > 3.3}] [expr {$edge - 3.3 < 1e-5}]
} -result {1 1}

test ilfd-bisect-steps {six steps over 10 leave the answer within 10/64} -body {
    set edge [ilfd::bisect {below 3.3} 0.0 10.0 6]
    expr {3.3 - $edge < 10.0 / 64 && $edge < 3.3}
} -result 1

test ilfd-bisect-bad-inside {an inside point that fails is refused} -body {
    ilfd::bisect {below 3.3} 5.0 10.0 6
} -returnCodes error -match glob -result {*inside point*}

test ilfd-bisect-bad-outside {an outside point that passes is refused} -body {
    ilfd::bisect {below 3.3} 0.0 1.0 6
} -returnCodes error -match glob -result {*outside point*}

test ilfd-bisect-unchecked {without checks an edge beyond the outside point reads as the last inner step} -body {
    ilfd::bisect {below 30.0} 0.0 8.0 3 0
} -result 7.0

# offset sweep timing
test ilfd-segments {code 0 gets the start-up time, then every code gets one step} -body {
    set segments [ilfd::segments]
    set ns [lmap point [concat {*}[lrange $segments 0 1] [lindex $segments end 1]] {format %.1f [expr {$point * 1e9}]}]
    list [llength $segments] $ns
} -result {32 {0.0 6.0 6.0 14.0 254.0}}

test ilfd-sweep-sources {the msb rises at code 16 and the lsb toggles at every code} -body {
    set text [ilfd::sweep_sources]
    regexp {voffset4 \S+ 0 pwl\(([^)]*)\)} $text - msb
    regexp {voffset0 \S+ 0 pwl\(([^)]*)\)} $text - lsb
    set rise [lsearch -exact $msb {{vdd}}]
    list [lindex $msb [expr {$rise - 1}]] [expr {[llength $lsb] / 2}] [join [lrange $lsb 0 5]]
} -result {1.2605e-07 63 {0.0000e+00 0 6.0000e-09 0 6.0500e-09 {vdd}}}

test ilfd-vco-measure {a 6.4 GHz tank of 0.4 V a side reads as such} -setup {
    set saved [array get env SIGNOFF_*]
    set env(SIGNOFF_DIR) [file join $root tests cases]
} -body {
    set result [ilfd::vco_measure ilfd_vco]
    list [format %.4f [expr {[dict get $result frequency] / 1e9}]] [format %.3f [dict get $result amplitude]]
} -cleanup {
    unset -nocomplain env(SIGNOFF_DIR)
    array set env $saved
} -result {6.4000 0.400}

test ilfd-divided-rate {a divider output at 1.6 GHz means a 3.2 GHz clock} -setup {
    set saved [array get env SIGNOFF_*]
    set env(SIGNOFF_VDD) 1.2
} -body {
    set times {}
    set values {}
    for {set i 0} {$i <= 2000} {incr i} {
        set t [expr {$i * 5e-12}]
        lappend times $t
        lappend values [expr {0.6 + 0.6 * sin(2 * acos(-1) * 1.6e9 * $t)}]
    }
    format %.4f [expr {[ilfd::divided_rate $times $values 2e-9 10e-9] / 1e9}]
} -cleanup {
    unset -nocomplain env(SIGNOFF_VDD)
    array set env $saved
} -result {3.2000}

test ilfd-divided-stopped {a divider that does not toggle fails} -setup {
    set saved [array get env SIGNOFF_*]
    set env(SIGNOFF_VDD) 1.2
} -body {
    ilfd::divided_rate {0 1e-9 2e-9 3e-9} {0 0 1.2 1.2} 0 3e-9
} -cleanup {
    unset -nocomplain env(SIGNOFF_VDD)
    array set env $saved
} -returnCodes error -match glob -result {*only 1 rising edges*}
