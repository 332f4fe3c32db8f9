# filter bench: the loop filter's values, zero and pole from one ac point

source [file join [file dirname [info script]] model.tcl]

namespace eval filter {}

# zero of R1 C1 and the pole of R1 with C1 and C2 in series, in Hz
proc filter::corners {values} {
    foreach key {r1_ohm c1_f c2_f} {
        if {![dict exists $values $key]} {
            error "the filter values hold no $key"
        }
        set value [dict get $values $key]
        if {![string is double -strict $value] || $value <= 0} {
            error "the filter's $key is $value"
        }
        set $key $value
    }
    set twopi [expr {2 * acos(-1)}]
    set zero [expr {1.0 / ($twopi * $r1_ohm * $c1_f)}]
    set pole [expr {($c1_f + $c2_f) / ($twopi * $r1_ohm * $c1_f * $c2_f)}]
    return [list $zero $pole]
}

proc filter::main {} {
    set values [model::measure_filter]
    lassign [corners $values] zero pole
    puts [format "r1_kohm = %.3f" [expr {[dict get $values r1_ohm] / 1e3}]]
    puts [format "c1_pf = %.2f" [expr {[dict get $values c1_f] * 1e12}]]
    puts [format "c2_pf = %.4f" [expr {[dict get $values c2_f] * 1e12}]]
    puts [format "r3_kohm = %.3f" [expr {[dict get $values r3_ohm] / 1e3}]]
    puts [format "zero_mhz = %.4f" [expr {$zero / 1e6}]]
    puts [format "pole_mhz = %.2f" [expr {$pole / 1e6}]]
}
