# pump bench: static phase error, ripple, pump currents and reset pulse of the detector, pump and filter

namespace eval pump {
    variable period 5e-9
    variable first_edge 1e-9
    variable edge 50e-12
    variable source_ohm 100
    variable controls {0.3 0.6 0.9}
    variable offsets_ps {-60 -20 20 60}
    variable settle_cycles 1
    variable cycles_per_offset 2
    variable code 3
    variable lead 1.5e-9
    # preset for two cycles, then five free cycles
    variable release_cycles 2
    variable after_cycles 5
    # an odd maximum step: one that divides the run leaves ngspice a last step too small to take
    variable step 19.7e-12
}

# charge of a current waveform over [from, to]
proc pump::charge {times currents from to} {
    return [expr {[measure::average $times $currents $from $to] * ($to - $from)}]
}

# offset at which the charge crosses zero, by linear interpolation between
# the two offsets that bracket it; the charge must rise with the offset
proc pump::zero_offset {offsets charges} {
    if {[llength $offsets] != [llength $charges] || [llength $offsets] < 2} {
        error "zero_offset needs two offsets or more, each with a charge"
    }
    foreach x $offsets q $charges {
        if {![string is double -strict $x] || ![string is double -strict $q]} {
            error "zero_offset got a non-number ($x $q)"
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
        if {$q0 <= 0 && $q1 >= 0} {
            lappend found [expr {$x0 + ($x1 - $x0) * (0.0 - $q0) / ($q1 - $q0)}]
        }
    }
    if {[llength $found] == 0} {
        error "the charge does not cross zero between offsets [lindex $offsets 0] and [lindex $offsets end]"
    }
    return [lindex $found 0]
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
    set rises [lmap t [measure::crossings $times $values $level rise] {expr {$t >= $from && $t <= $to ? $t : [continue]}}]
    set falls [lmap t [measure::crossings $times $values $level fall] {expr {$t >= $from && $t <= $to ? $t : [continue]}}]
    if {[llength $rises] != 1 || [llength $falls] != 1 || [lindex $falls 0] <= [lindex $rises 0]} {
        error "expected one pulse between $from and $to, found [llength $rises] rises and [llength $falls] falls"
    }
    return [list [lindex $rises 0] [lindex $falls 0]]
}

# peak-to-peak of the samples within [from, to]
proc pump::swing {times values from to} {
    set inside [lmap t $times v $values {expr {$t >= $from && $t <= $to ? $v : [continue]}}]
    if {[llength $inside] < 2} {
        error "too few samples between $from and $to"
    }
    return [expr {[measure::worst_high $inside] - [measure::worst_low $inside]}]
}

# value of a waveform at time t, by linear interpolation
proc pump::value_at {times values t} {
    measure::check_series $times $values
    if {$t < [lindex $times 0] || $t > [lindex $times end]} {
        error "time $t lies outside the waveform"
    }
    set t0 [lindex $times 0]
    set v0 [lindex $values 0]
    foreach t1 [lrange $times 1 end] v1 [lrange $values 1 end] {
        if {$t <= $t1} {
            return [expr {$t1 == $t0 ? $v1 : $v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
        }
        set t0 $t1
        set v0 $v1
    }
    return $v0
}

# the signal must stay on one side of level over [from, to]
proc pump::require_level {times values level side from to name} {
    set crossed [lmap t [measure::crossings $times $values $level both] {expr {$t >= $from && $t <= $to ? $t : [continue]}}]
    set start [value_at $times $values $from]
    if {[llength $crossed] || ($side eq "high" && $start <= $level) || ($side eq "low" && $start >= $level)} {
        error "$name is not $side between $from and $to"
    }
}

proc pump::edge_time {cycle} {
    variable period
    variable first_edge
    return [expr {$first_edge + $cycle * $period}]
}

# piecewise-linear clock with one rising edge a cycle, each shifted by its own offset
proc pump::clock {offsets} {
    variable period
    variable edge
    set points [list 0 0]
    set cycle 0
    set last 0.0
    foreach offset $offsets {
        set rise [expr {[edge_time $cycle] + $offset}]
        if {$rise <= $last} {
            error "clock edges out of order at cycle $cycle"
        }
        set fall [expr {$rise + $period / 2}]
        lappend points [format %.4e $rise] 0 [format %.4e [expr {$rise + $edge}]] "{vdd}" \
            [format %.4e $fall] "{vdd}" [format %.4e [expr {$fall + $edge}]] 0
        set last [expr {$fall + $edge}]
        incr cycle
    }
    return "pwl([join $points { }])"
}

# detector, pump and bias; the pump output is sensed into node vcp
proc pump::circuit {fb_offsets {preset "vpreset preset 0 0"}} {
    variable source_ohm
    variable code
    set bits [lmap bit {2 1 0} {expr {($code >> $bit) & 1 ? "{vdd}" : "0"}}]
    set cycles [llength $fb_offsets]
    set vdd [hokan::need_env SIGNOFF_VDD]
    return [join [list \
        "vdd vdd 0 {vdd}" \
        "xbias vdd 0 vdd ib_cp ib_vco ib_ilfd ib_buf ib_amp bias_gen" \
        "* the other blocks' bias diodes" \
        "xdvco ib_vco ib_vco 0 0 sg13_lv_nmos w=8u l=1u ng=4" \
        "xdilfd ib_ilfd ib_ilfd 0 0 sg13_lv_nmos w=8u l=1u ng=4" \
        "xdbuf ib_buf ib_buf 0 0 sg13_lv_nmos w=8u l=1u ng=4" \
        "vrefsrc refsrc 0 [clock [lrepeat $cycles 0]]" \
        "vfbsrc fbsrc 0 [clock $fb_offsets]" \
        "rref refsrc ref $source_ohm" \
        "rfb fbsrc fb $source_ohm" \
        "xpfd vdd 0 ref fb preset up upb dn dnb refb pfd" \
        "* clock input of the ref/2 flop: its gate area and wire" \
        "xtp refb_load refb vdd vdd sg13_lv_pmos w=2.5u l=0.13u" \
        "xtn refb_load refb 0 0 sg13_lv_nmos w=3u l=0.13u" \
        "cw_refb refb 0 5f" \
        "vcode2 icp2 0 [lindex $bits 0]" \
        "vcode1 icp1 0 [lindex $bits 1]" \
        "vcode0 icp0 0 [lindex $bits 2]" \
        $preset \
        "vvref vref 0 0.6" \
        "xcp vdd 0 up upb dn dnb icp2 icp1 icp0 preset vref ib_cp ib_amp cpout cp" \
        "vsense cpout vcp 0" \
        "* start the detector idle: its latches would otherwise settle either way" \
        ".ic v(xpfd.ra)=0 v(xpfd.rc)=0 v(xpfd.upi_b)=$vdd v(xpfd.fa)=0 v(xpfd.fc)=0 v(xpfd.dni_b)=$vdd"] \n]
}

# the filter, its varactor load and its starting voltage
proc pump::filter {control} {
    return [join [list \
        "xlf vcp vctrl 0 loop_filter" \
        "* varactors of the vco and ilfd on vctrl" \
        "xc3 vctrl 0 cap_cmim w=21.6u l=21.6u" \
        ".ic v(vcp)=$control v(vctrl)=$control v(xlf.zero)=$control"] \n]
}

proc pump::control {data stop vectors} {
    variable step
    return [join [list \
        ".control" \
        "set num_threads=1" \
        "set wr_singlescale" \
        "set wr_vecnames" \
        "tran [format %.4e [expr {$step / 4}]] [format %.4e $stop] 0 [format %.4e $step]" \
        "wrdata $data $vectors" \
        ".endc" \
        ".end"] \n]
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

# net charge of each offset's last cycle, at one control voltage
proc pump::sweep {control} {
    variable offsets_ps
    variable settle_cycles
    variable cycles_per_offset
    set offsets [lrepeat $settle_cycles [expr {[lindex $offsets_ps 0] * 1e-12}]]
    set measured {}
    foreach offset $offsets_ps {
        lappend offsets {*}[lrepeat $cycles_per_offset [expr {$offset * 1e-12}]]
        lappend measured [expr {[llength $offsets] - 1}]
    }
    set name [format "sweep_%.0fmv" [expr {$control * 1000}]]
    set data [file join [hokan::workdir] $name.dat]
    set stop [edge_time [llength $offsets]]
    run $name [deck "* pump sweep at $control V" "[circuit $offsets]\n[filter $control]" \
        $data $stop "i(vsense) v(up) v(dn)"]
    return [cycle_charges $data $measured [expr {[hokan::need_env SIGNOFF_VDD] / 2}]]
}

# net charge of each listed cycle from a sweep's data file
proc pump::cycle_charges {path cycles half} {
    variable period
    set columns [hokan::columns $path]
    foreach name {time i(vsense) v(up) v(dn)} {
        if {![dict exists $columns $name]} {
            error "$path has no column $name"
        }
    }
    set times [dict get $columns time]
    set current [dict get $columns i(vsense)]
    set charges {}
    foreach cycle $cycles {
        set from [expr {[edge_time $cycle] - $period / 5}]
        set to [expr {$from + $period}]
        # one up and one down pulse that overlap, else the detector slipped or lost them
        overlap $times [dict get $columns v(up)] [dict get $columns v(dn)] $half $from $to
        lappend charges [charge $times $current $from $to]
    }
    return $charges
}

# ripple on vctrl over the last cycle, with fb at the zero-charge offset
proc pump::ripple {control offset} {
    variable period
    set cycles 3
    set data [file join [hokan::workdir] ripple.dat]
    set stop [edge_time $cycles]
    run ripple [deck "* pump ripple at $control V" \
        "[circuit [lrepeat $cycles $offset]]\n[filter $control]" $data $stop "v(vctrl)"]
    set columns [hokan::columns $data]
    set from [expr {[edge_time [expr {$cycles - 1}]] - $period / 5}]
    return [swing [dict get $columns time] [dict get $columns v(vctrl)] $from [expr {$from + $period}]]
}

# pump currents and reset pulse with vcp held at the middle control voltage
proc pump::held {control} {
    variable lead
    set offsets [list $lead $lead 0 [expr {-$lead}] [expr {-$lead}]]
    set data [file join [hokan::workdir] held.dat]
    set stop [edge_time [llength $offsets]]
    run held [deck "* pump currents at $control V" \
        "[circuit $offsets]\nvhold hold 0 $control\nrhold hold vcp 1" $data $stop "v(up) v(dn) i(vsense)"]
    return [held_figures $data [expr {[hokan::need_env SIGNOFF_VDD] / 2}]]
}

# reset overlap in the aligned cycle 2, up current in cycle 1 (ref leads),
# down current in cycle 4 (fb leads), each over a window inside its pulse
proc pump::held_figures {path half} {
    variable lead
    set columns [hokan::columns $path]
    foreach name {time i(vsense) v(up) v(dn)} {
        if {![dict exists $columns $name]} {
            error "$path has no column $name"
        }
    }
    set times [dict get $columns time]
    set up [dict get $columns v(up)]
    set dn [dict get $columns v(dn)]
    set current [dict get $columns i(vsense)]

    set from [expr {[edge_time 2] - 0.5e-9}]
    set reset [overlap $times $up $dn $half $from [expr {$from + 2.5e-9}]]

    set from [expr {[edge_time 1] + 0.6e-9}]
    set to [expr {[edge_time 1] + 1.2e-9}]
    require_level $times $up $half high $from $to up
    require_level $times $dn $half low $from $to dn
    set up_current [measure::average $times $current $from $to]

    set from [expr {[edge_time 4] - $lead + 0.6e-9}]
    set to [expr {[edge_time 4] - $lead + 1.2e-9}]
    require_level $times $dn $half high $from $to dn
    require_level $times $up $half low $from $to up
    set dn_current [expr {-[measure::average $times $current $from $to]}]
    return [list $reset $up_current $dn_current]
}

# preset holds the detector in reset and vcp at vref for the first cycles, then lets go
# with fb at the zero-charge offset; returns the charges of the first and last free cycles
proc pump::release {control offset} {
    variable period
    variable release_cycles
    variable after_cycles
    set cycles [expr {$release_cycles + $after_cycles}]
    set release [expr {[edge_time $release_cycles] - $period / 2}]
    set data [file join [hokan::workdir] release.dat]
    set stop [edge_time $cycles]
    set preset "vpreset preset_src 0 pwl(0 {vdd} [format %.4e $release] {vdd} [format %.4e [expr {$release + 50e-12}]] 0)\nrpreset preset_src preset 1k"
    run release [deck "* pump release at $control V" \
        "[circuit [lrepeat $cycles $offset] $preset]\n[filter $control]" $data $stop "i(vsense)"]
    set last [expr {[edge_time [expr {$cycles - 1}]] - $period / 5}]
    return [release_charges $data $release [expr {[edge_time $release_cycles] + 0.8 * $period}] \
        $last [expr {$last + $period}]]
}

# charges of the pump current over the first window and over the last
proc pump::release_charges {path first_from first_to last_from last_to} {
    set columns [hokan::columns $path]
    foreach name {time i(vsense)} {
        if {![dict exists $columns $name]} {
            error "$path has no column $name"
        }
    }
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
    variable offsets_ps
    set errors {}
    foreach control $controls {
        set charges [sweep $control]
        lappend errors [zero_offset $offsets_ps $charges]
    }
    lassign $errors low mid high
    set ripple [ripple 0.6 [expr {$mid * 1e-12}]]
    lassign [held 0.6] reset up_current dn_current
    lassign [release 0.6 [expr {$mid * 1e-12}]] first last
    set release_error [release_error $first $last [expr {0.5 * ($up_current + $dn_current)}]]

    puts [format "spe_ps = %.2f" [worst_magnitude $errors]]
    puts [format "spe_low_ps = %.2f" $low]
    puts [format "spe_mid_ps = %.2f" $mid]
    puts [format "spe_high_ps = %.2f" $high]
    puts [format "ripple_mv = %.3f" [expr {$ripple * 1e3}]]
    puts [format "icp_up_ma = %.4f" [expr {$up_current * 1e3}]]
    puts [format "icp_dn_ma = %.4f" [expr {$dn_current * 1e3}]]
    puts [format "reset_ps = %.1f" [expr {$reset * 1e12}]]
    puts [format "release_signed_ps = %.2f" [expr {$release_error * 1e12}]]
    puts [format "release_ps = %.2f" [expr {abs($release_error) * 1e12}]]
}
