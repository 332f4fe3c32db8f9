#!/usr/bin/env tclsh
# controller reset test in Icarus: tclsh scripts/logic_reset.tcl ?DESIGN_DIR?

namespace eval logic_reset {
    variable root [file normalize [file join [file dirname [info script]] ..]]
}

# compile the design's *.sv with the reset testbench, run it and return what it printed
proc logic_reset::simulate {design work} {
    variable root
    foreach tool {iverilog vvp} {
        if {[auto_execok $tool] eq ""} {
            error "$tool is not on PATH"
        }
    }
    if {![file isdirectory $design]} {
        error "no design directory $design"
    }
    set sources [lsort [glob -nocomplain -directory $design *.sv]]
    if {[llength $sources] == 0} {
        error "no SystemVerilog file in $design"
    }
    set bench [file join $root rtl tb hokan_ctrl_reset_tb.sv]
    if {![file exists $bench]} {
        error "no testbench $bench"
    }
    file mkdir $work
    set image [file join $work reset.vvp]
    file delete -force $image
    if {[catch {exec iverilog -g2012 -o $image {*}$sources $bench 2>@1} message]} {
        error "iverilog failed: $message"
    }
    if {[catch {exec vvp -n $image 2>@1} output]} {
        error "vvp failed: $output"
    }
    return $output
}

# the count of unknown output bits, printed exactly once
proc logic_reset::unknowns {output} {
    set found [regexp -all -inline -line {^reset_unknowns = (.*)$} $output]
    if {[llength $found] != 2} {
        error "the simulator printed [expr {[llength $found] / 2}] reset_unknowns lines, not one"
    }
    set value [string trim [lindex $found 1]]
    if {![string is digit -strict $value]} {
        error "reset_unknowns is not a count: $value"
    }
    return [scan $value %d]
}

proc logic_reset::main {arguments} {
    variable root
    set design [file join $root rtl]
    if {[llength $arguments] > 0} {
        set design [file normalize [lindex $arguments 0]]
    }
    set output [simulate $design [file join $root build logic_reset]]
    puts $output
    set count [unknowns $output]
    if {$count > 0} {
        error "$count output bits are unknown"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {logic_reset::main $argv} message]} {
        puts stderr "logic-reset: $message"
        exit 1
    }
}
