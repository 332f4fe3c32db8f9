# drift bench: the vco bands held from one end of the temperature range to the other

source [file join [file dirname [info script]] vco.tcl]

namespace eval drift {
    variable cold -40
    variable hot 125
    variable controls {0.3 0.6 0.9}
    variable bands {0 1 8 9 14 15}
    variable order {0 1 9 8 14 15}
    variable low 0.2
    variable high 1.0
    # each judged band with the pair of bands whose step sets its tolerance
    variable judged {0 {0 1} 8 {8 9} 15 {14 15}}
    variable tolerance 0.01
}

# the vco bench's sweep at a temperature of its own, with a thermometer
proc drift::deck {temperature file} {
    variable order
    variable low
    variable high
    lassign [vco::deck "drift sweep at $temperature C" $order $low $high $file] text legs

    # ngspice keeps the last .temp card, so this one, placed after the corner's header, wins
    set at [string first "\n.control\n" $text]
    if {$at < 0} {
        error "the vco deck has no .control line"
    }
    set thermometer "\n.temp $temperature\nbthermometer thermometer 0 v=temper"
    set text [string range $text 0 $at-1]$thermometer[string range $text $at end]

    set count [regsub -all -line {^(wrdata \S+) } $text {\1 v(thermometer) } text]
    if {$count != 1} {
        error "the vco deck writes $count data files, not 1"
    }
    return [list $text $legs]
}

# every sample of the thermometer must read the temperature asked for
proc drift::check_temperature {path temperature} {
    check_thermometer [hokan::columns $path] $temperature $path
}

proc drift::check_thermometer {data temperature name} {
    variable tolerance
    if {![dict exists $data v(thermometer)]} {
        error "$name has no v(thermometer)"
    }
    foreach value [dict get $data v(thermometer)] {
        if {abs($value - $temperature) > $tolerance} {
            error "$name ran at $value C, not $temperature C"
        }
    }
}

proc drift::key {band temperature control} {
    return $band,[format %.0f $temperature],[format %.1f $control]
}

# table of f(band, temperature, control): one "band temperature control frequency" line each
proc drift::write_table {path table} {
    set fh [open $path w]
    dict for {key frequency} $table {
        puts $fh "[split $key ,] $frequency"
    }
    close $fh
}

proc drift::read_table {path} {
    set table [hokan::keyed_table $path {band integer temperature double control double frequency double} drift::key]
    check_table $table
    return $table
}

proc drift::check_table {table} {
    variable bands
    variable cold
    variable hot
    variable controls
    set expected [expr {[llength $bands] * 2 * [llength $controls]}]
    if {[dict size $table] != $expected} {
        error "the table holds [dict size $table] frequencies, not $expected"
    }
    foreach band $bands {
        foreach temperature [list $cold $hot] {
            foreach control $controls {
                set key [key $band $temperature $control]
                if {![dict exists $table $key]} {
                    error "the table has no band $band at $temperature C and $control V"
                }
                set frequency [dict get $table $key]
                if {![string is double -strict $frequency] || $frequency <= 0} {
                    error "band $band at $temperature C and $control V holds $frequency"
                }
            }
        }
    }
}

proc drift::f {table band temperature control} {
    return [dict get $table [key $band $temperature $control]]
}

# the entry of largest magnitude, sign kept
proc drift::largest {numbers} {
    measure::worst_high $numbers
    set worst [measure::worst_high [lmap n $numbers {expr {abs($n)}}]]
    foreach n $numbers {
        if {abs($n) == $worst} {
            return $n
        }
    }
}

# band step at 0.6 V, at the temperature where the band was chosen
proc drift::step {table band temperature} {
    variable judged
    lassign [dict get $judged $band] lower upper
    set step [expr {[f $table $upper $temperature 0.6] - [f $table $lower $temperature 0.6]}]
    if {$step <= 0} {
        error "band $upper is not above band $lower at $temperature C and 0.6 V"
    }
    return $step
}

# Calibration leaves the target within tol of f(band, 0.6 V) at its own temperature, and both ends
# of that span must lie inside the 0.3 to 0.9 V window at the other temperature. The smaller of the
# two holds the hard direction for either sign of the drift.
proc drift::margin {table band calibration operation} {
    set tol [expr {[step $table $band $calibration] / 2 + $vco::count}]
    set centre [f $table $band $calibration 0.6]
    set up [expr {[f $table $band $operation 0.9] - ($centre + $tol)}]
    set down [expr {($centre - $tol) - [f $table $band $operation 0.3]}]
    return [expr {min($up, $down)}]
}

proc drift::figures {table} {
    variable judged
    variable cold
    variable hot
    check_table $table
    set drifts {}
    set warm {}
    set cool {}
    foreach band [dict keys $judged] {
        lappend drifts [expr {[f $table $band $cold 0.6] - [f $table $band $hot 0.6]}]
        lappend warm [margin $table $band $cold $hot]
        lappend cool [margin $table $band $hot $cold]
    }
    set warm [measure::worst_low $warm]
    set cool [measure::worst_low $cool]
    return [dict create \
        drift_mhz [expr {[largest $drifts] / 1e6}] \
        drift_warm_mhz [expr {$warm / 1e6}] \
        drift_cool_mhz [expr {$cool / 1e6}] \
        drift_reach_mhz [expr {min($warm, $cool) / 1e6}]]
}

proc drift::main {} {
    variable cold
    variable hot
    variable controls
    set dir [hokan::workdir]

    set decks [dict create]
    set files [dict create]
    set plans [dict create]
    foreach temperature [list $cold $hot] {
        set name sweep_at$temperature
        set file [file join $dir $name.dat]
        file delete -force $file
        lassign [deck $temperature $file] text legs
        dict set decks $name $text
        dict set files $temperature $file
        dict set plans $temperature $legs
    }
    vco::run_decks $decks

    set table [dict create]
    dict for {temperature file} $files {
        set data [hokan::columns $file]
        check_thermometer $data $temperature $file
        set records [vco::periods $data]
        dict for {band runs} [vco::by_band $records [dict get $plans $temperature]] {
            foreach control $controls {
                if {[catch {vco::at $runs $control} frequency]} {
                    error "band $band at $temperature C: $frequency"
                }
                dict set table [key $band $temperature $control] $frequency
            }
        }
    }
    write_table [file join $dir drift_table.txt] $table

    dict for {name value} [figures $table] {
        puts [format "%s = %.2f" $name $value]
    }
}
