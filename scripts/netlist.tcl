#!/usr/bin/env tclsh
# netlist every leaf schematic with the kit's xschemrc

set root [file normalize [file dirname [info script]]/..]
set out [file join $root build netlist]
file mkdir $out

if {![info exists env(PDK_ROOT)]} {
    puts stderr "netlist: PDK_ROOT is not set"
    exit 1
}
set env(PDK) ihp-sg13g2
set rcfile [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech xschem xschemrc]

# xschem exits 1 with no netlist when HOME has no .xschem folder
set home [file join $root build xschem_home]
file mkdir [file join $home .xschem]
set env(HOME) $home

set cells $argv
if {[llength $cells] == 0} {
    set cells [lmap path [lsort [glob -directory [file join $root xschem] *.sch]] {file rootname [file tail $path]}]
}

set failed 0
foreach cell $cells {
    set target [file join $out $cell.spice]
    file delete -force $target
    set status [catch {
        exec xschem -n -s -q -x --rcfile $rcfile \
            --tcl {set undo_type memory; set top_is_subckt 1} \
            -o $out [file join $root xschem $cell.sch] 2>@1
    } message]
    if {![file exists $target] || ![regexp -line "^\\.subckt $cell " [read [set fh [open $target]]][close $fh]]} {
        puts stderr "netlist: $cell failed: $message"
        incr failed
        continue
    }
    puts "netlist: $cell"
}
exit [expr {$failed > 0}]
