# controller RTL on its directed bench, and the trim and band search against reference rules

set directed_root [file dirname [file dirname [file normalize [info script]]]]
set directed_rtl [file join $directed_root rtl]

# builds and runs one bench that prints NAME_checks and NAME_failures; returns the failures
proc directed_bench {root name sources minimum} {
    set work [file join $root build tests logic_directed]
    file mkdir $work
    set image [file join $work $name.vvp]
    file delete -force $image
    exec iverilog -g2012 -I [file join $root rtl tb] -o $image {*}$sources 2>@1
    set output [exec vvp -n $image 2>@1]
    if {![regexp -line "^${name}_checks = (\\d+)\$" $output -> checks] ||
        ![regexp -line "^${name}_failures = (\\d+)\$" $output -> failed]} {
        error "the $name bench printed no summary:\n$output"
    }
    if {$failed > 0 || $checks < $minimum} {
        error "$failed of $checks checks failed:\n$output"
    }
    directed_listed $root $name $output
    return $failed
}

# listed checks must match the bench's entries in tests/misses.txt, and each must still fail
proc directed_listed {root name output} {
    set expected [dict create]
    set fh [open [file join $root tests misses.txt]]
    foreach line [split [read $fh] \n] {
        if {[regexp "^(\\S+)\\s+$name bench:" $line -> miss]} {
            dict set expected $miss 1
        }
    }
    close $fh
    set printed [regexp -all -inline -line {^listed_check (\S+): (\S+)$} $output]
    if {[regexp -line "^${name}_listed = (\\d+)\$" $output -> count] && $count != [llength $printed] / 3} {
        error "the $name bench counted $count listed checks and printed [expr {[llength $printed] / 3}]"
    }
    foreach {- miss result} $printed {
        if {![dict exists $expected $miss]} {
            error "listed check $miss is not in tests/misses.txt"
        }
        if {$result ne "FAIL"} {
            error "listed check $miss passes, so it must leave tests/misses.txt"
        }
        dict unset expected $miss
    }
    if {[dict size $expected] > 0} {
        error "tests/misses.txt lists [join [dict keys $expected] {, }] for the $name bench, which printed no such check"
    }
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

# listed checks against a scratch list of misses
set directed_scratch [file join $directed_root build tests directed_listed]
file mkdir [file join $directed_scratch tests]
set fh [open [file join $directed_scratch tests misses.txt] w]
puts $fh "edge_case directed bench: fails on the edge"
puts $fh "other_case logic bench: not this bench's"
close $fh

test directed-listed-fails {a listed check that fails as listed is accepted} -body {
    directed_listed $directed_scratch directed "listed_check edge_case: FAIL\ndirected_listed = 1"
} -result {}

test directed-listed-errors {a listed check that passes, is not listed, is missing or is miscounted fails} -body {
    list [catch {directed_listed $directed_scratch directed "listed_check edge_case: pass"}] \
        [catch {directed_listed $directed_scratch directed "listed_check edge_case: FAIL\nlisted_check new_case: FAIL"}] \
        [catch {directed_listed $directed_scratch directed "directed_listed = 0"}] \
        [catch {directed_listed $directed_scratch directed "listed_check edge_case: FAIL\ndirected_listed = 2"}]
} -result {1 1 1 1}
