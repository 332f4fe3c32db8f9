# controller RTL on the directed bench's toy plant

set directed_root [file dirname [file dirname [file normalize [info script]]]]

test directed-bench {the controller passes every check of its directed bench} -body {
    set work [file join $directed_root build tests logic_directed]
    file mkdir $work
    set image [file join $work directed.vvp]
    file delete -force $image
    set sources [lsort [glob -directory [file join $directed_root rtl] *.sv]]
    lappend sources [file join $directed_root rtl tb directed_plant.sv] \
        [file join $directed_root rtl tb hokan_ctrl_directed_tb.sv]
    exec iverilog -g2012 -o $image {*}$sources 2>@1
    set output [exec vvp -n $image 2>@1]
    if {![regexp -line {^directed_checks = (\d+)$} $output -> checks] ||
        ![regexp -line {^directed_failures = (\d+)$} $output -> failures]} {
        error "the directed bench printed no summary:\n$output"
    }
    if {$failures > 0 || $checks < 60} {
        error "$failures of $checks checks failed:\n$output"
    }
    set failures
} -result 0
