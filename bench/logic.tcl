# logic bench: the controller RTL in Icarus, closed around the cycle plant of the model, and
# the controller's reset test

namespace eval logic {}

# run folder: signoff's, or build/logic by hand
proc logic::workdir {} {
    global env
    if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
        return [hokan::workdir]
    }
    set dir [file join $hokan::root build logic]
    file mkdir $dir
    return $dir
}

# a command's output; a non-zero exit fails with the command's own complaint
proc logic::command {what args} {
    set here [pwd]
    cd $hokan::root
    set status [catch {exec {*}$args 2>@1} output options]
    cd $here
    if {$status} {
        set errorcode [dict get $options -errorcode]
        if {[lindex $errorcode 0] ne "CHILDSTATUS"} {
            error "$what did not run: $output"
        }
        return -code error -errorcode $errorcode "$what failed (exit status [lindex $errorcode end]): [string trim $output]"
    }
    return $output
}

# the case lines, the listed misses and the three counts of bench/logic/run.py, which must agree
proc logic::case_figures {output} {
    set failed {}
    set results [dict create]
    set listed [dict create]
    set counts [dict create]
    foreach line [split $output \n] {
        if {[string trim $line] eq ""} {
            continue
        }
        if {[regexp {^case (\S+): (?:FAIL (.*)|pass)} $line - name why]} {
            if {[dict exists $results $name]} {
                error "the logic bench printed case $name twice"
            }
            set broken [regexp {^case \S+: FAIL } $line]
            dict set results $name $broken
            if {$broken} {
                lappend failed $name $why
            }
        } elseif {[regexp {^listed miss (\S+): (FAIL|pass)} $line - name result]} {
            if {[dict exists $listed $name]} {
                error "the logic bench printed listed miss $name twice"
            }
            dict set listed $name [expr {$result eq "FAIL"}]
        } elseif {[regexp {^(failures|listed_misses|cases) = (\d+)$} $line - name value]} {
            if {[dict exists $counts $name]} {
                error "the logic bench printed $name twice"
            }
            dict set counts $name $value
        } else {
            error "the logic bench printed a line it should not: $line"
        }
    }
    foreach name {failures listed_misses cases} {
        if {![dict exists $counts $name]} {
            error "the logic bench printed no $name"
        }
    }

    # a listed case that fails is a miss, and one that passes counts as a failure
    set expected 0
    set misses 0
    set unlisted {}
    dict for {name broken} $results {
        if {![dict exists $listed $name]} {
            incr expected $broken
        } elseif {$broken} {
            incr misses
        } else {
            incr expected
        }
    }
    dict for {name broken} $listed {
        if {![dict exists $results $name] || [dict get $results $name] != $broken} {
            error "the logic bench printed listed miss $name with another result than its case line"
        }
    }
    foreach {name why} $failed {
        if {![dict exists $listed $name]} {
            lappend unlisted $name $why
        }
    }
    set failures [dict get $counts failures]
    set cases [dict get $counts cases]
    if {$failures != $expected || [dict get $counts listed_misses] != $misses || $cases != [dict size $results]} {
        error "the logic bench counted $failures failures, [dict get $counts listed_misses] listed misses and $cases cases, but printed $expected, $misses and [dict size $results]"
    }
    if {$cases == 0} {
        error "the logic bench ran no case"
    }
    return [dict create failures $failures listed_misses $misses cases $cases failed $unlisted listed $listed]
}

# reset_unknowns from the reset test's output, printed exactly once
proc logic::reset_figure {output} {
    set found [regexp -all -inline -line {^reset_unknowns = (\S+)\s*$} $output]
    if {[llength $found] != 2} {
        error "the reset test printed [expr {[llength $found] / 2}] reset_unknowns lines, not one"
    }
    set value [lindex $found 1]
    if {![string is digit -strict $value]} {
        error "reset_unknowns is not a count: $value"
    }
    return [scan $value %d]
}

# the reset test exits non-zero when it finds unknown bits, and the count still stands
proc logic::reset_test {} {
    global env
    set script [file join $hokan::root scripts logic_reset.tcl]
    if {![file exists $script]} {
        error "the reset test $script is missing"
    }
    set design {}
    if {[info exists env(HOKAN_RTL_DIR)] && $env(HOKAN_RTL_DIR) ne ""} {
        set design [list $env(HOKAN_RTL_DIR)]
    }
    set here [pwd]
    cd $hokan::root
    set status [catch {exec [info nameofexecutable] $script {*}$design 2>@1} output options]
    cd $here
    if {$status && ![regexp -line {^reset_unknowns = } $output]} {
        error "the reset test failed: [string trim $output]"
    }
    return [reset_figure $output]
}

proc logic::main {} {
    set work [workdir]
    set output [command "bench/logic/run.py" python3 [file join $hokan::root bench logic run.py] --work $work]
    set fh [open [file join $work cases.txt] w]
    puts $fh $output
    close $fh
    set figures [case_figures $output]
    foreach {name why} [dict get $figures failed] {
        puts "failed case $name: $why"
    }
    dict for {name broken} [dict get $figures listed] {
        puts "listed miss $name: [expr {$broken ? "fails as listed" : "passes, so it counts as a failure"}]"
    }
    puts "failures = [dict get $figures failures]"
    puts "listed_misses = [dict get $figures listed_misses]"
    puts "cases = [dict get $figures cases]"
    puts "reset_unknowns = [reset_test]"
}
