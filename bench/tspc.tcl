# tspc bench: toggle limit, current, clock load and reset of one tspc_div2

namespace eval tspc {
    variable cycles 40
    variable settle 12
    variable slow_cycles 20
    variable slow_settle 4
    variable first 2e9
    variable growth 1.25
    variable halvings 4
    variable low_frequency 195e6
    variable release 8.25
    variable slow_release 2.25
    variable rst_edge 50e-12
    variable rst_ohm 100
}

# clk comes from a pulse through an inverter of 2 and 1 um;
# q drives a second divider plus the detector's fb input and its wire. rst comes up with
# the supply and falls at the clock's falling edge of cycle release; the second divider
# shares it with its clock resting high, and with idle set a third flop with its clock tied low
proc tspc::deck {title frequency cycles data release {idle 0}} {
    variable rst_edge
    variable rst_ohm
    set period [expr {1.0 / $frequency}]
    set edge [expr {min(0.2 * $period, 50e-12)}]
    set width [expr {0.5 * $period - $edge}]
    set stop [expr {$cycles * $period}]
    set step [expr {min($period / 100, 20e-12)}]
    set ramp [expr {min(4 * $period, 2e-9)}]
    set fall [expr {$release * $period + 0.5 * $edge - 0.5 * $rst_edge}]
    set third [expr {$idle ? "xidle vdd 0 0 rst q3 q3b tspc_div2" : "* no flop with its clock tied low"}]
    set probes [expr {$idle ? "v(q3) " : ""}]
    return "[hokan::head "* $title"]
vsupply vdd 0 pwl(0 0 $ramp {vdd})
vdut vdd vdd_dut 0
vin in 0 pulse(0 {vdd} [expr {0.25 * $period}] $edge $edge $width $period)
xdrivep drive in vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xdriven drive in 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
vclk drive clk 0
vrst rst_source 0 pwl(0 0 $ramp {vdd} $fall {vdd} [expr {$fall + $rst_edge}] 0)
rrst rst_source rst $rst_ohm
cw_rst rst 0 5f
xdut vdd_dut 0 clk rst q qb tspc_div2
xnext vdd 0 q rst q2 q2b tspc_div2
$third
cdetector q 0 5f
cwire q 0 3f
cqb qb 0 2f
* the default reltol stops some runs at ff and 125 C with a timestep too small on a clock edge,
* and the operating point of the divider fails at ss and -40 C, so the supply ramps up from zero
.option reltol=1e-4
.tran $step $stop 0 $step uic
.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
wrdata $data v(clk) v(rst) v(q) v(qb) v(q2) ${probes}i(vdut) i(vclk)
.endc
.end"
}

# 1 when values stay at or above level over [from, to], 0 otherwise
proc tspc::held_high {times values level from to} {
    measure::check_series $times $values
    if {$to <= $from} {
        error "a hold needs from < to"
    }
    if {$from < [lindex $times 0] || $to > [lindex $times end]} {
        error "the hold window lies outside the waveform"
    }
    foreach t $times v $values {
        if {$t >= $from && $t <= $to && $v < $level} {
            return 0
        }
    }
    return 1
}

# delay from rst falling through the middle to the first q crossing after it, either way
proc tspc::release_delay {times rst q middle} {
    set falls [measure::crossings $times $rst $middle fall]
    if {[llength $falls] != 1} {
        error "rst crosses the middle falling [llength $falls] times, not once"
    }
    set release [lindex $falls 0]
    foreach t [measure::crossings $times $q $middle both] {
        if {$t > $release} {
            return [expr {$t - $release}]
        }
    }
    error "q never moves after rst falls"
}

# charge carried by the positive part of a current, per period, over [from, to]
proc tspc::charge_per_period {times current from to periods} {
    measure::check_series $times $current
    if {$periods <= 0} {
        error "charge needs a positive period count"
    }
    set positive [lmap i $current {expr {max($i, 0.0)}}]
    return [expr {[measure::average $times $positive $from $to] * ($to - $from) / $periods}]
}

# one run at one clock frequency: whether q halves it and the loading divider halves q
proc tspc::trial {name frequency {cycles 0} {settle 0} {release 0} {idle 0}} {
    if {$cycles == 0} {
        set cycles $tspc::cycles
        set settle $tspc::settle
        set release $tspc::release
    }
    set vdd [hokan::need_env SIGNOFF_VDD]
    set file [file join [hokan::workdir] $name.dat]
    file delete -force $file
    hokan::run $name [deck "tspc_div2 at [format %.4g [expr {$frequency / 1e9}]] GHz" $frequency $cycles $file $release $idle]
    set data [hokan::columns $file]
    foreach column [concat {time v(clk) v(rst) v(q) v(q2) i(vdut) i(vclk)} [expr {$idle ? "v(q3)" : ""}]] {
        if {![dict exists $data $column]} {
            error "$file has no $column"
        }
    }
    set time [dict get $data time]
    set low [expr {0.2 * $vdd}]
    set high [expr {0.8 * $vdd}]
    set clk [measure::rising_edges $time [dict get $data v(clk)] $low $high]
    set q [measure::rising_edges $time [dict get $data v(q)] $low $high]
    set next [measure::rising_edges $time [dict get $data v(q2)] $low $high]
    set start [expr {$settle / $frequency}]
    set ok [expr {[measure::halves $clk $q $start] && [measure::halves $q $next $start 3]}]
    return [list $ok $data $clk $q]
}

# q of all three flops held high from one period after the supply ramp to the release
proc tspc::reset_check {data frequency release} {
    set vdd [hokan::need_env SIGNOFF_VDD]
    set period [expr {1.0 / $frequency}]
    set time [dict get $data time]
    set from [expr {min(4 * $period, 2e-9) + $period}]
    set to [expr {$release * $period}]
    set held 1
    foreach column {v(q) v(q2) v(q3)} {
        if {![held_high $time [dict get $data $column] [expr {0.8 * $vdd}] $from $to]} {
            set held 0
        }
    }
    set delay [release_delay $time [dict get $data v(rst)] [dict get $data v(q)] [expr {0.5 * $vdd}]]
    return [list $held $delay]
}

# supply current and clk charge over whole q periods after settling
proc tspc::loads {data q vdd start} {
    set time [dict get $data time]
    set edges [lmap t $q {expr {$t >= $start ? $t : [continue]}}]
    if {[llength $edges] < 3} {
        error "too few q edges ([llength $edges]) to average over"
    }
    set from [lindex $edges 0]
    set to [lindex $edges end]
    set periods [expr {[llength $edges] - 1}]
    set current [measure::average $time [dict get $data i(vdut)] $from $to]
    set charge [charge_per_period $time [dict get $data i(vclk)] $from $to [expr {2 * $periods}]]
    return [list $current [expr {$charge / $vdd}]]
}

# first failing frequency on a geometric ladder, then bisection below it
proc tspc::max_toggle {} {
    variable first
    variable growth
    variable halvings
    set pass $first
    if {![lindex [trial toggle_start $pass] 0]} {
        error "tspc_div2 does not halve [format %.3g [expr {$pass / 1e9}]] GHz"
    }
    set fail {}
    for {set i 1} {$i <= 12} {incr i} {
        set frequency [expr {$pass * $growth}]
        if {[lindex [trial toggle_ladder$i $frequency] 0]} {
            set pass $frequency
        } else {
            set fail $frequency
            break
        }
    }
    if {$fail eq ""} {
        error "tspc_div2 still halves [format %.3g [expr {$pass / 1e9}]] GHz at the ladder's end"
    }
    for {set i 1} {$i <= $halvings} {incr i} {
        set frequency [expr {sqrt($pass * $fail)}]
        if {[lindex [trial toggle_bisect$i $frequency] 0]} {
            set pass $frequency
        } else {
            set fail $frequency
        }
    }
    return $pass
}

proc tspc::main {} {
    variable settle
    variable slow_cycles
    variable slow_settle
    variable low_frequency
    set vdd [hokan::need_env SIGNOFF_VDD]

    variable release
    variable slow_release

    lassign [trial working 3.2e9 0 0 0 1] ok data clk q
    if {!$ok} {
        error "tspc_div2 does not halve 3.2 GHz"
    }
    lassign [reset_check $data 3.2e9 $release] held delay
    puts "reset_held = $held"
    puts [format "release_ns = %.4f" [expr {$delay * 1e9}]]
    lassign [loads $data $q $vdd [expr {$settle / 3.2e9}]] current capacitance
    puts [format "current_ma = %.4f" [expr {$current * 1e3}]]
    puts [format "clk_cap_ff = %.3f" [expr {$capacitance * 1e15}]]

    lassign [trial reference 200e6 $slow_cycles $slow_settle $slow_release] ok data clk q
    if {!$ok} {
        error "tspc_div2 does not halve 200 MHz"
    }
    lassign [loads $data $q $vdd [expr {$slow_settle / 200e6}]] current capacitance
    puts [format "current_200mhz_ma = %.4f" [expr {$current * 1e3}]]

    lassign [trial slowest $low_frequency $slow_cycles $slow_settle $slow_release] ok data clk q
    puts "toggle_195mhz = $ok"

    puts [format "max_toggle_ghz = %.3f" [expr {[max_toggle] / 1e9}]]
}
