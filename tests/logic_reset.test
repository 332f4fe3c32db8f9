# controller reset test: the runner and its count of unknown output bits

source [file join [file dirname [file dirname [file normalize [info script]]]] scripts logic_reset.tcl]

set reset_cases [file join [file dirname [file normalize [info script]]] cases]
set reset_work [file join $logic_reset::root build tests logic_reset]

# runs body with PATH pointing at an empty folder, so no simulator is found
proc reset_without_simulator {body} {
    global env reset_work
    set saved $env(PATH)
    set empty [file join $reset_work empty_path]
    file mkdir $empty
    set env(PATH) $empty
    array unset ::auto_execs
    set status [catch {uplevel 1 $body} result]
    set env(PATH) $saved
    array unset ::auto_execs
    return -code $status $result
}

test reset-controller {the controller has no unknown output bit in or after reset} -body {
    logic_reset::unknowns [logic_reset::simulate [file join $logic_reset::root rtl] $reset_work]
} -result 0

test reset-known-unknowns {a design with 15 unknown bits in reset and 11 after counts 26} -body {
    logic_reset::unknowns [logic_reset::simulate [file join $reset_cases logic_reset_unknowns] $reset_work]
} -result 26

test reset-no-simulator {a missing simulator fails} -body {
    reset_without_simulator {
        logic_reset::simulate [file join $logic_reset::root rtl] $reset_work
    }
} -returnCodes error -match glob -result {iverilog is not on PATH}

test reset-no-design {a missing design folder fails} -body {
    logic_reset::simulate [file join $reset_cases no_such_design] $reset_work
} -returnCodes error -match glob -result {no design directory *}

test reset-missing-part {a design missing one of its files fails to build} -body {
    logic_reset::simulate [file join $reset_cases logic_reset_incomplete] $reset_work
} -returnCodes error -match glob -result {iverilog failed:*}

test reset-count-missing {output without the count fails} -body {
    logic_reset::unknowns "unknown bits in reset: 0\n"
} -returnCodes error -match glob -result {*0 reset_unknowns lines*}

test reset-count-twice {output with two counts fails} -body {
    logic_reset::unknowns "reset_unknowns = 0\nreset_unknowns = 3\n"
} -returnCodes error -match glob -result {*2 reset_unknowns lines*}

test reset-count-garbled {a count that is not a number fails} -body {
    logic_reset::unknowns "reset_unknowns = x\n"
} -returnCodes error -match glob -result {reset_unknowns is not a count: x}

test reset-main-fails {the make target's entry fails when a bit is unknown} -body {
    logic_reset::main [list [file join $reset_cases logic_reset_unknowns]]
} -returnCodes error -output {*} -match glob -result {26 output bits are unknown}
