#!/usr/bin/env tclsh
# run every tests/*.test and end on one summary line

package require tcltest 2
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root bench lib ngspice.tcl]
source [file join $root bench lib measure.tcl]

# a failing case that stays listed without failing the run
set listed_misses {}
if {[file exists [file join $here misses.txt]]} {
    set fh [open [file join $here misses.txt]]
    foreach line [split [read $fh] \n] {
        set line [string trim $line]
        if {$line ne "" && ![string match #* $line]} {
            lappend listed_misses [lindex $line 0]
        }
    }
    close $fh
}

set passed 0
set failed 0
set missed 0
set failures {}

proc tcltest::cleanupTestsHook {} {}

configure -verbose {} -singleproc 1
rename tcltest::test tcltest::original_test
proc tcltest::test {name args} {
    global passed failed missed failures listed_misses
    set before $tcltest::numTests(Failed)
    uplevel 1 [list tcltest::original_test $name {*}$args]
    if {$tcltest::numTests(Failed) > $before} {
        if {$name in $listed_misses} {
            incr missed
            puts "listed miss: $name"
        } else {
            incr failed
            lappend failures $name
        }
    } else {
        incr passed
    }
}
namespace eval :: {namespace import -force tcltest::test}

foreach file [lsort [glob -nocomplain -directory $here *.test]] {
    if {[catch {source $file} message]} {
        incr failed
        lappend failures "[file tail $file]: $message"
    }
}

foreach name $failures {
    puts "failed: $name"
}
if {$missed} {
    puts "$missed listed misses, see tests/misses.txt"
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
