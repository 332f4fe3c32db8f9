# controller RTL on the directed bench's toy plant

set directed_root [file dirname [file dirname [file normalize [info script]]]]

# builds and runs the directed bench; returns its count of failed checks
proc directed_bench {root} {
    set work [file join $root build tests logic_directed]
    file mkdir $work
    set image [file join $work directed.vvp]
    file delete -force $image
    set sources [lsort [glob -directory [file join $root rtl] *.sv]]
    lappend sources [file join $root rtl tb directed_plant.sv] \
        [file join $root rtl tb hokan_ctrl_directed_tb.sv]
    exec iverilog -g2012 -o $image {*}$sources 2>@1
    set output [exec vvp -n $image 2>@1]
    if {![regexp -line {^directed_checks = (\d+)$} $output -> checks] ||
        ![regexp -line {^directed_failures = (\d+)$} $output -> failed]} {
        error "the directed bench printed no summary:\n$output"
    }
    if {$failed > 0 || $checks < 60} {
        error "$failed of $checks checks failed:\n$output"
    }
    return $failed
}

test directed-bench {the controller passes every check of its directed bench} -body {
    directed_bench $directed_root
} -result 0
