#!/usr/bin/env tclsh
# hokan-lo benches: tclsh bench/run.tcl vco|ilfd|pump|loop

set here [file dirname [file normalize [info script]]]
source [file join $here lib ngspice.tcl]
source [file join $here lib measure.tcl]

set bench [lindex $argv 0]
set part [file join $here $bench.tcl]
if {$bench eq "" || ![file exists $part]} {
    puts stderr "usage: tclsh bench/run.tcl BENCH, where BENCH has its bench/BENCH.tcl"
    exit 2
}
source $part

if {[catch {${bench}::main} message]} {
    puts stderr "bench $bench: $message"
    puts "cpu_seconds = [hokan::cpu_seconds]"
    exit 1
}
puts "cpu_seconds = [hokan::cpu_seconds]"
