# logic bench: the case lines of bench/logic/run.py and the reset test's count

source [file join $root bench logic.tcl]

set logic_good "case dr1_typ_195.0: pass band=7 vctrl_v=0.61
case r2_1_dead_pump: FAIL lock asserted
case dr5_fb_+0ps: pass lock_us=2.1
failures = 1
listed_misses = 0
cases = 3"

set logic_listed "case dr1_typ_195.0: pass band=7
case r2_1_dead_pump: FAIL lock asserted
case r2_1_band_hold_1mhz_short: FAIL lock asserted in band hold
case r2_1_band_hold_at_rail: pass vctrl_v=1.05
case dr5_fb_+0ps: FAIL fb sits 12 ps from ref
listed miss r2_1_band_hold_1mhz_short: FAIL
listed miss r2_1_band_hold_at_rail: pass, so it counts as a failure until it leaves tests/misses.txt
failures = 3
listed_misses = 1
cases = 5"

test logic-case-figures {counts and the failed case with its reason} -body {
    set figures [logic::case_figures $logic_good]
    list [dict get $figures failures] [dict get $figures listed_misses] [dict get $figures cases] [dict get $figures failed]
} -result {1 0 3 {r2_1_dead_pump {lock asserted}}}

test logic-case-figures-listed {a listed failing case is a miss, an unlisted one and a listed one that passes are failures} -body {
    set figures [logic::case_figures $logic_listed]
    list [dict get $figures failures] [dict get $figures listed_misses] [dict get $figures cases] \
        [dict keys [dict get $figures failed]] [dict get $figures listed]
} -result {3 1 5 {r2_1_dead_pump dr5_fb_+0ps} {r2_1_band_hold_1mhz_short 1 r2_1_band_hold_at_rail 0}}

test logic-case-figures-listed-disagree {listed misses whose counts or results disagree with the case lines fail} -body {
    list [catch {logic::case_figures [string map {{failures = 3} {failures = 2}} $logic_listed]}] \
        [catch {logic::case_figures [string map {{listed_misses = 1} {listed_misses = 2}} $logic_listed]}] \
        [catch {logic::case_figures [string map {{listed miss r2_1_band_hold_1mhz_short: FAIL} {listed miss r2_1_band_hold_1mhz_short: pass}} $logic_listed]}] \
        [catch {logic::case_figures [string map {{listed miss r2_1_band_hold_1mhz_short: FAIL} {listed miss r2_1_no_such_case: FAIL}} $logic_listed]}] \
        [catch {logic::case_figures [string map {{listed_misses = 1} {}} $logic_listed]}] \
        [catch {logic::case_figures "$logic_listed\nlisted miss r2_1_band_hold_1mhz_short: FAIL"}] \
        [catch {logic::case_figures "$logic_listed\ncase dr5_fb_+0ps: pass"}]
} -result {1 1 1 1 1 1 1}

test logic-case-figures-disagree {counts that disagree with the case lines fail, either way} -body {
    list [catch {logic::case_figures [string map {{failures = 1} {failures = 0}} $logic_good]}] \
        [catch {logic::case_figures [string map {{cases = 3} {cases = 4}} $logic_good]}] \
        [catch {logic::case_figures [string map {{: FAIL lock asserted} {: pass}} $logic_good]}]
} -result {1 1 1}

test logic-case-figures-missing {a missing count, a stray line, a repeated count or no case fail} -body {
    list [catch {logic::case_figures [string map {{cases = 3} {}} $logic_good]}] \
        [catch {logic::case_figures [string map {{failures = 1} {}} $logic_good]}] \
        [catch {logic::case_figures "$logic_good\nTraceback (most recent call last):"}] \
        [catch {logic::case_figures "$logic_good\nfailures = 1"}] \
        [catch {logic::case_figures "failures = 0\ncases = 0"}] \
        [catch {logic::case_figures [string map {{failures = 1} {failures = one}} $logic_good]}]
} -result {1 1 1 1 1 1}

test logic-reset-figure {the count, once; twice, none or a word fail} -body {
    list [logic::reset_figure "reset test\nreset_unknowns = 0\n"] [logic::reset_figure "reset_unknowns = 12"] \
        [catch {logic::reset_figure "reset_unknowns = 0\nreset_unknowns = 0"}] \
        [catch {logic::reset_figure "vvp failed"}] \
        [catch {logic::reset_figure "reset_unknowns = x"}] \
        [catch {logic::reset_figure "reset_unknowns = -1"}]
} -result {0 12 1 1 1 1}

test logic-command-fails {a command that exits non-zero or cannot start fails} -body {
    list [catch {logic::command "false" false}] [catch {logic::command "nothing" /nonexistent/tool}] \
        [string trim [logic::command "echo" echo hello]]
} -result {1 1 hello}

test logic-missing-rtl {the bench fails when the controller RTL is missing} -body {
    set saved [array get env]
    set env(HOKAN_RTL_DIR) [file join [tcltest::temporaryDirectory] no_rtl]
    set env(SIGNOFF_DIR) [file join [tcltest::temporaryDirectory] logic_missing]
    set status [catch {exec [info nameofexecutable] [file join $root bench run.tcl] logic 2>@1} output]
    array unset env HOKAN_RTL_DIR
    array unset env SIGNOFF_DIR
    array set env $saved
    file delete -force [file join [tcltest::temporaryDirectory] logic_missing]
    list $status [regexp {hokan_ctrl.sv is missing} $output] [regexp {failures =} $output]
} -result {1 1 0}

test logic-without-output {the bench fails when the controller lacks an output that the top connects} -body {
    set saved [array get env]
    set env(HOKAN_RTL_DIR) [file join $root tests cases logic_rtl_without_lock]
    set env(SIGNOFF_DIR) [file join [tcltest::temporaryDirectory] logic_without]
    set status [catch {exec [info nameofexecutable] [file join $root bench run.tcl] logic 2>@1} output]
    array unset env HOKAN_RTL_DIR
    array unset env SIGNOFF_DIR
    array set env $saved
    file delete -force [file join [tcltest::temporaryDirectory] logic_without]
    list $status [regexp {the Icarus run failed} $output] [regexp {failures =} $output]
} -result {1 1 0}

test logic-crash {the bench fails when its cases crash on a controller that drives lock unknown} -body {
    set saved [array get env]
    set env(HOKAN_RTL_DIR) [file join $root tests cases logic_rtl_lock_unknown]
    set env(SIGNOFF_DIR) [file join [tcltest::temporaryDirectory] logic_crash]
    set status [catch {exec [info nameofexecutable] [file join $root bench run.tcl] logic 2>@1} output]
    array unset env HOKAN_RTL_DIR
    array unset env SIGNOFF_DIR
    array set env $saved
    file delete -force [file join [tcltest::temporaryDirectory] logic_crash]
    list $status [regexp {dr1_typ, dr1_slow, .* crashed or never reported} $output] [regexp {case dr1_typ_195.0: pass} $output] \
        [regexp {drives lock as X} $output]
} -result {1 1 0 1}

test logic-top-plan {the bench's top plays a plan at its steps, a step's entries before any flop samples} -body {
    set work [file join [tcltest::temporaryDirectory] logic_top]
    file mkdir $work
    set image [file join $work top.vvp]
    exec iverilog -g2012 -s logic_bench_top -s logic_bench_top_tb -o $image \
        {*}[lsort [glob -directory [file join $root rtl] *.sv]] [file join $root bench logic logic_bench_top.sv] \
        [file join $root tests cases logic_bench_top_tb.sv] 2>@1
    set output [exec vvp -n $image 2>@1]
    file delete -force $work
    lrange [split [string trim $output] \n] 0 end-1
} -result {{0 clk_logic 0} {0 fb_half 0} {1000 clk_logic 1} {2000 clk_logic 0} {3000 clk_logic 1} {4000 clk_logic 0} {5000 clk_logic 1} {5000 fb_half 1} {same step: level 1} {6000 clk_logic 0} {6500 fb_half 0} {7000 clk_logic 1} {7001 fb_half 1} {7400 clk_logic 0} {next step: level 0}}
