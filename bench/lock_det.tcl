# lock_det bench: the smallest fb lead and lag that the flag reports

namespace eval lock_det {
    variable period 5e-9
    variable first_edge 1e-9
    variable edge 50e-12
    variable source_ohm 100
    # bisection on [0, span] for both signs at once, one run a step
    variable span 600e-12
    variable steps 6
    # phase_err is read this long after the falling clk_logic edge that writes it
    variable read_after 2e-9
    # an odd maximum step: one that divides the run leaves ngspice a last step too small to take
    variable step 9.7e-12
}

# piecewise-linear clock, high for half a period from each rise
proc lock_det::clock {rises} {
    variable period
    variable edge
    return [hokan::pwl_clock $rises [lmap rise $rises {expr {$rise + 0.5 * $period}}] $edge]
}

# reference and fb rises for one fb offset a logic cycle (two reference cycles); a negative
# offset is fb early
proc lock_det::edges {offsets} {
    variable period
    variable first_edge
    set ref {}
    set fb {}
    set cycle 0
    foreach offset $offsets {
        if {![string is double -strict $offset] || abs($offset) >= 0.4 * $period} {
            error "an fb offset of $offset s cannot be placed"
        }
        foreach - {1 2} {
            set rise [expr {$first_edge + $cycle * $period}]
            lappend ref $rise
            lappend fb [expr {$rise + $offset}]
            incr cycle
        }
    }
    return [list $ref $fb]
}

# the kit's detector and a tspc_div2 for clk_logic as in the loop, lock_det, and the loads
# that the pump and the controller put on them
proc lock_det::deck {title offsets data} {
    variable period
    variable source_ohm
    variable step
    set vdd [hokan::need_env SIGNOFF_VDD]
    lassign [edges $offsets] ref fb
    set stop [expr {[lindex $ref end] + 0.5 * $period + 3e-9}]
    return "[hokan::head "* $title"]
vsupply vdd 0 {vdd}
vref_source ref_source 0 [clock $ref]
rref ref_source ref $source_ohm
vfb_source fb_source 0 [clock $fb]
rfb fb_source fb $source_ohm
vpreset preset 0 0
xpfd vdd 0 ref fb preset up upb dn dnb refb pfd
cw_up up 0 4f
cw_upb upb 0 4f
cw_dn dn 0 4f
cw_dnb dnb 0 4f
* the pump's four switches, channel held at the level of vcp
vpump pump 0 0.6
xsw_up pump upb pump vdd sg13_lv_pmos w=16u l=0.13u ng=8 m=1
xsw_up_dummy pump up pump vdd sg13_lv_pmos w=16u l=0.13u ng=8 m=1
xsw_dn pump dn pump 0 sg13_lv_nmos w=20u l=0.13u ng=10 m=1
xsw_dn_dummy pump dnb pump 0 sg13_lv_nmos w=20u l=0.13u ng=10 m=1
xref_half vdd 0 refb 0 clk_logic clk_logicb tspc_div2
cw_refb refb 0 4f
cw_clk_logic clk_logic 0 12f
xdet vdd 0 ref fb up dn clk_logic phase_err lock_det
* the controller's input: a standard-cell inverter and the route to it
cw_phase_err phase_err 0 10f
xinput_p phase_err_b phase_err vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
xinput_n phase_err_b phase_err 0 0 sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
* the detector starts idle and clk_logic low, so that it falls after every second reference
* fall and each logic cycle holds exactly the two reference edges of one offset
.ic v(xpfd.ra)=0 v(xpfd.rc)=0 v(xpfd.upi_b)=$vdd v(xpfd.fa)=$vdd v(xpfd.fc)=$vdd v(xpfd.dni_b)=$vdd
.ic v(xref_half.n3)=0 v(xref_half.a)=0 v(xref_half.b)=$vdd
.ic v(xdet.flag)=$vdd
.tran 1e-12 $stop 0 $step
.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
wrdata $data v(clk_logic) v(phase_err)
.endc
.end"
}

# falling clk_logic edges and phase_err as each one writes it: a time and 1 or 0, read
# read_after later
proc lock_det::flags {path vdd} {
    variable read_after
    set data [hokan::columns $path]
    foreach column {time v(clk_logic) v(phase_err)} {
        if {![dict exists $data $column]} {
            error "$path has no $column"
        }
    }
    set time [dict get $data time]
    set flag [dict get $data v(phase_err)]
    set found {}
    foreach edge [measure::crossings $time [dict get $data v(clk_logic)] [expr {0.5 * $vdd}] fall] {
        set at [expr {$edge + $read_after}]
        if {$at > [lindex $time end]} {
            break
        }
        set level [lindex $flag [lsearch -sorted -real -bisect $time $at]]
        if {$level > 0.8 * $vdd} {
            lappend found $edge 1
        } elseif {$level < 0.2 * $vdd} {
            lappend found $edge 0
        } else {
            error "$path: phase_err is [format %.3f $level] V [format %.4g $read_after] s after a clk_logic edge"
        }
    }
    return $found
}

# the flag of each logic cycle; clk_logic must fall between the second reference edge of
# each offset and the first of the next, or the cycles would mix two offsets
proc lock_det::cycle_flags {found ref_rises} {
    variable period
    set count [expr {[llength $ref_rises] / 2}]
    if {[llength $found] != 2 * $count} {
        error "[expr {[llength $found] / 2}] falling clk_logic edges for $count logic cycles"
    }
    set flags {}
    foreach {edge flag} $found second [lmap {a b} $ref_rises {set b}] {
        if {$edge < $second + 0.5 * $period || $edge > $second + $period} {
            error "clk_logic falls at [format %.4g $edge] s, outside the half period before the next offset"
        }
        lappend flags $flag
    }
    return $flags
}

# one run, one flag a logic cycle
proc lock_det::trial {name offsets} {
    set vdd [hokan::need_env SIGNOFF_VDD]
    set file [file join [hokan::workdir] $name.dat]
    file delete -force $file
    set title "lock_det with fb at [join [lmap x $offsets {format %.0f [expr {$x * 1e12}]}] {, }] ps"
    hokan::run $name [deck $title $offsets $file]
    return [cycle_flags [flags $file $vdd] [lindex [edges $offsets] 0]]
}

# bisection for the smallest lead and lag that probe flags; probe takes a lead and a lag
# (both positive) and returns their two flags. Each result is the smallest offset seen
# flagged, within span / 2^steps above the threshold; a side never flagged fails
proc lock_det::thresholds {probe span steps} {
    set low {0.0 0.0}
    set high [list $span $span]
    set seen {0 0}
    for {set i 0} {$i < $steps} {incr i} {
        set trial [lmap a $low b $high {expr {0.5 * ($a + $b)}}]
        set result [{*}$probe {*}$trial]
        if {[llength $result] != 2} {
            error "the probe returned \"$result\", not two flags"
        }
        foreach side {0 1} flag $result {
            if {$flag ni {0 1}} {
                error "the probe returned the flag $flag"
            }
            if {$flag} {
                lset high $side [lindex $trial $side]
                lset seen $side 1
            } else {
                lset low $side [lindex $trial $side]
            }
        }
    }
    foreach side {lead lag} flag $seen {
        if {!$flag} {
            error "no $side up to [format %.0f [expr {$span * 1e12}]] ps is flagged"
        }
    }
    return $high
}

# the first run starts with a clean cycle, fb on time, which must not be flagged
proc lock_det::probe {lead lag} {
    variable runs
    incr runs
    set offsets [list [expr {-$lead}] $lag]
    if {$runs == 1} {
        set found [trial step$runs [linsert $offsets 0 0.0]]
        if {[lindex $found 0]} {
            error "fb on time is flagged"
        }
        return [lrange $found 1 end]
    }
    return [trial step$runs $offsets]
}

proc lock_det::main {} {
    variable span
    variable steps
    variable runs 0

    lassign [thresholds lock_det::probe $span $steps] lead lag
    puts [format "threshold_lead_ps = %.1f" [expr {$lead * 1e12}]]
    puts [format "threshold_lag_ps = %.1f" [expr {$lag * 1e12}]]
}
