# loop filter bench: zero and pole from known values

source [file join [file dirname [file normalize [info script]]] .. bench filter.tcl]

test filter-corners {5.6 kOhm with 120 pF and 0.8 pF: zero at 0.2368 MHz and pole at 35.7 MHz} -body {
    lassign [filter::corners [dict create r1_ohm 5.6e3 c1_f 120e-12 c2_f 0.8e-12 r3_ohm 1e3]] zero pole
    list [format %.4f [expr {$zero / 1e6}]] [format %.2f [expr {$pole / 1e6}]]
} -result {0.2368 35.76}

test filter-r1-tenth {a tenth of R1 moves both ten times higher} -body {
    lassign [filter::corners [dict create r1_ohm 560 c1_f 120e-12 c2_f 0.8e-12]] zero pole
    list [format %.3f [expr {$zero / 1e6}]] [format %.1f [expr {$pole / 1e6}]]
} -result {2.368 357.6}

test filter-missing {a missing value fails} -body {
    filter::corners [dict create r1_ohm 5.6e3 c1_f 120e-12]
} -returnCodes error -result {the filter values hold no c2_f}

test filter-garbled {a non-number or a value that is not positive fails} -body {
    list [catch {filter::corners [dict create r1_ohm x c1_f 120e-12 c2_f 0.8e-12]}] \
        [catch {filter::corners [dict create r1_ohm 5.6e3 c1_f -1e-12 c2_f 0.8e-12]}]
} -result {1 1}
