# controller RTL on its directed bench, and the trim and band search against reference rules

set directed_root [file dirname [file dirname [file normalize [info script]]]]
set directed_rtl [file join $directed_root rtl]

# builds and runs one bench that prints NAME_checks and NAME_failures; returns the failures
proc directed_bench {root name sources minimum} {
    set work [file join $root build tests logic_directed]
    file mkdir $work
    set image [file join $work $name.vvp]
    file delete -force $image
    exec iverilog -g2012 -o $image {*}$sources 2>@1
    set output [exec vvp -n $image 2>@1]
    if {![regexp -line "^${name}_checks = (\\d+)\$" $output -> checks] ||
        ![regexp -line "^${name}_failures = (\\d+)\$" $output -> failed]} {
        error "the $name bench printed no summary:\n$output"
    }
    if {$failed > 0 || $checks < $minimum} {
        error "$failed of $checks checks failed:\n$output"
    }
    return $failed
}

test directed-bench {the controller passes every check of its directed bench} -body {
    directed_bench $directed_root directed [concat [lsort [glob -directory $directed_rtl *.sv]] \
        [list [file join $directed_rtl tb directed_plant.sv] [file join $directed_rtl tb hokan_ctrl_directed_tb.sv]]] 70
} -result 0

test trim-reference {the trim agrees with the reference rules on 3000 random count tables} -body {
    directed_bench $directed_root trim [list [file join $directed_rtl hokan_trim.sv] \
        [file join $directed_rtl tb hokan_trim_tb.sv]] 3000
} -result 0

test search-reference {the band search agrees with the reference rules on 3000 random tuning tables} -body {
    directed_bench $directed_root search [list [file join $directed_rtl hokan_band_search.sv] \
        [file join $directed_rtl tb hokan_band_search_tb.sv]] 3000
} -result 0
