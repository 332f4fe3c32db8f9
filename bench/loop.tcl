# loop bench: the whole transistor loop from preset codes and a phase error

source [file join [file dirname [info script]] loop_measure.tcl]

namespace eval loop {
    variable fref 200e6
    variable ratio 32
    variable start_error 250e-12
    variable cycles 80
    variable settle 12e-9
    # 50 steps a period at 6.45 GHz
    variable step 3.1e-12
}

proc loop::bits {value count prefix} {
    set lines {}
    for {set i [expr {$count - 1}]} {$i >= 0} {incr i -1} {
        set level [expr {($value >> $i) & 1 ? "vdd" : "0"}]
        lappend lines "r$prefix$i $level $prefix$i 1k"
    }
    return [join $lines \n]
}

proc loop::note {text} {
    set fh [open [file join [hokan::workdir] progress.log] a]
    puts $fh "[clock format [clock seconds] -format %T] $text"
    close $fh
}

# start-up kick: ngspice has no noise, so a symmetric tank never leaves its
# balance point without one
proc loop::kick {nodes} {
    set lines {}
    set i 0
    foreach node $nodes {
        lappend lines "ikick$i $node 0 pwl(0 0 10p 0.5m 60p 0.5m 70p 0)"
        incr i
    }
    return [join $lines \n]
}

# the oscillator section alone: vco with its loads, ilfd and first divider
proc loop::oscillator_deck {band offset vctrl stop} {
    variable step
    return "[hokan::head {* loop bench oscillator section} spice/coil.spice spice/coil_vco.spice spice/coil_ilfd.spice spice/pll_core.spice]
vdd vdd 0 {vdd}
[bits 1 1 pd_n]
[bits $band 4 band]
[bits $offset 5 offset]
vtune tune 0 $vctrl
xr3 tune vctrl 0 rppd w=1u l=3.6u b=0
xbias vdd 0 pd_n0 ib_cp ib_vco ib_ilfd ib_buf ib_amp bias_gen
xosc vdd 0 vctrl band3 band2 band1 band0 offset4 offset3 offset2 offset1 offset0 ib_vco ib_ilfd ib_buf pd_n0 lo_p lo_n tankp tankn itankp itankn iout div1 pll_osc
xcp_load ib_cp ib_cp 0 0 sg13_lv_nmos w=2u l=1u
xamp_load ib_amp ib_amp 0 0 sg13_lv_nmos w=2u l=1u
[kick {tankp itankp}]
.tran 1p $stop 0 $step
.control
set wr_singlescale
set wr_vecnames
run
wrdata oscillator.dat v(tankp) v(tankn) v(iout)
.endc
.end"
}

# one oscillator-section run: vco frequency, and whether the ilfd divides it
# exactly by two; a run for the vco alone is shorter, since the ilfd needs
# several nanoseconds more to pull in
proc loop::oscillator {band offset vctrl {ilfd 1}} {
    set stop [expr {$ilfd ? 16e-9 : 10e-9}]
    hokan::run oscillator [oscillator_deck $band $offset $vctrl $stop]
    set data [hokan::columns [file join [hokan::workdir] oscillator.dat]]
    set time [dict get $data time]
    set tank [lmap p [dict get $data v(tankp)] n [dict get $data v(tankn)] {expr {$p - $n}}]
    set from [expr {$stop / 2}]
    set vco [measure::frequency $time $tank 0 $from]
    set out [dict get $data v(iout)]
    set mid [expr {([measure::worst_high $out] + [measure::worst_low $out]) / 2}]
    set half [measure::frequency $time $out $mid $from]
    set locked [expr {$ilfd && abs(2 * $half / $vco - 1) < 2e-4}]
    note "band $band offset $offset vctrl [format %.3f $vctrl]: vco [format %.4f [expr {$vco / 1e9}]] GHz, ilfd [format %.4f [expr {$half / 1e9}]] GHz, locked $locked"
    return [list $vco $half $locked]
}

# band at 0.6 V nearest the target, by a binary search and a look at the next band up
proc loop::find_band {target} {
    set band 0
    set measured [dict create]
    for {set bit 3} {$bit >= 0} {incr bit -1} {
        set try [expr {$band | (1 << $bit)}]
        set f [lindex [oscillator $try 16 0.6 0] 0]
        dict set measured $try $f
        if {$f <= $target} {
            set band $try
        }
    }
    if {![dict exists $measured $band]} {
        dict set measured $band [lindex [oscillator $band 16 0.6 0] 0]
    }
    if {$band < 15} {
        set up [expr {$band + 1}]
        if {![dict exists $measured $up]} {
            dict set measured $up [lindex [oscillator $up 16 0.6 0] 0]
        }
        if {abs([dict get $measured $up] - $target) < abs([dict get $measured $band] - $target)} {
            set band $up
        }
    }
    return [list $band [dict get $measured $band]]
}

# one secant step from two points of the tuning curve toward the target;
# returns the new control voltage, kept inside 0.25 to 0.95 V, and the slope in Hz/V
proc loop::secant {v0 f0 v1 f1 target} {
    foreach x [list $v0 $f0 $v1 $f1 $target] {
        if {![string is double -strict $x]} {
            error "secant got a non-number ($x)"
        }
    }
    if {abs($v1 - $v0) < 1e-6} {
        error "secant needs two different control voltages, got $v0 twice"
    }
    set gain [expr {($f1 - $f0) / ($v1 - $v0)}]
    if {$gain <= 0} {
        error "the oscillator does not tune upward between [format %.3f $v0] and [format %.3f $v1] V"
    }
    set v [expr {$v1 + ($target - $f1) / $gain}]
    return [list [expr {min(0.95, max(0.25, $v))}] $gain]
}

# control voltage for the target in one band, by two secant steps, and the
# local gain of the oscillator in Hz/V near that voltage
proc loop::find_vctrl {band f06 target} {
    set v1 [expr {$target > $f06 ? 0.75 : 0.45}]
    set f1 [lindex [oscillator $band 16 $v1 0] 0]
    set v2 [lindex [secant 0.6 $f06 $v1 $f1 $target] 0]
    if {abs($v2 - $v1) < 1e-3} {
        return [secant 0.6 $f06 $v1 $f1 $target]
    }
    set f2 [lindex [oscillator $band 16 $v2 0] 0]
    return [secant $v1 $f1 $v2 $f2 $target]
}

# pump code that holds icp times kvco near 1 mA times 150 MHz/V
proc loop::icp_code {gain} {
    if {![string is double -strict $gain] || $gain <= 0} {
        error "no oscillator gain to set the pump from: $gain"
    }
    set current [expr {1e-3 * 150e6 / $gain}]
    set code [expr {round(($current - 0.65e-3) / 0.1e-3)}]
    return [expr {min(7, max(0, $code))}]
}

# offset trim at the operating point: codes 12, 16 and 20, then every fourth
# code farther out on each side while the one inside it locked (every one when
# none of the three did), the span of the codes that lock, and the locked code
# nearest the middle of that span, since a single code inside the span may fail
# where the bank's binary steps meet
proc loop::trim_offset {band vctrl} {
    set tried [dict create]
    foreach code {12 16 20} {
        dict set tried $code [lindex [oscillator $band $code $vctrl] 2]
    }
    if {![dict get $tried 12] && ![dict get $tried 16] && ![dict get $tried 20]} {
        foreach code {8 24 4 28 0} {
            dict set tried $code [lindex [oscillator $band $code $vctrl] 2]
        }
    } else {
        foreach {start direction} {12 -4 20 4} {
            set code $start
            while {[dict get $tried $code] && $code + $direction >= 0 && $code + $direction <= 31} {
                incr code $direction
                dict set tried $code [lindex [oscillator $band $code $vctrl] 2]
            }
        }
    }
    set locked [lsort -integer [dict keys [dict filter $tried value 1]]]
    if {![llength $locked]} {
        error "the ilfd locks at no fourth offset code in band $band at [format %.3f $vctrl] V"
    }
    set low [lindex $locked 0]
    set high [lindex $locked end]
    foreach code [near_codes [expr {($low + $high) / 2}] $low $high] {
        if {[dict exists $tried $code]} {
            if {[dict get $tried $code]} {
                return [list $code $low $high]
            }
        } elseif {[lindex [oscillator $band $code $vctrl] 2]} {
            return [list $code $low $high]
        }
    }
    error "the ilfd locks at no code between $low and $high in band $band at [format %.3f $vctrl] V"
}

# codes from the middle outward, alternately below and above, inside low to high
proc loop::near_codes {middle low high} {
    set codes [list $middle]
    for {set step 1} {$step <= $high - $low} {incr step} {
        foreach code [list [expr {$middle - $step}] [expr {$middle + $step}]] {
            if {$code >= $low && $code <= $high} {
                lappend codes $code
            }
        }
    }
    return $codes
}

# the whole loop: preset holds vctrl while the oscillators and dividers start,
# then the loop is released one nanosecond before a reference edge
proc loop::pll_deck {band offset icp vctrl ref_delay release stop} {
    variable fref
    variable step
    set period [expr {1.0 / $fref}]
    return "[hokan::head {* loop bench whole loop} spice/coil.spice spice/coil_vco.spice spice/coil_ilfd.spice spice/pll_core.spice]
vdd vdd 0 {vdd}
* the divider chain of dynamic flops has no operating point without a small
* conductance on every node; 1 GOhm leaves even the 120 pF node a 0.12 s time constant,
* and 10 GOhm was too little for the operating point at the slow corner
.option rshunt=1e9 klu
vref_src ref_src 0 pulse(0 {vdd} $ref_delay 50p 50p [expr {$period / 2 - 50e-12}] $period)
rref ref_src ref 100
vpreset preset_src 0 pwl(0 {vdd} $release {vdd} [expr {$release + 50e-12}] 0)
rpreset preset_src preset 1k
vlevel vref 0 $vctrl
[bits 1 1 pd_n]
[bits $band 4 band]
[bits $offset 5 offset]
[bits $icp 3 icp]
xpll vdd 0 ref pd_n0 preset vref band3 band2 band1 band0 offset4 offset3 offset2 offset1 offset0 icp2 icp1 icp0 lo_p lo_n clk_logic fb_half pll_core
[kick {xpll.tankp xpll.itankp}]
.tran 1p $stop 0 $step
.control
set wr_singlescale
set wr_vecnames
run
wrdata loop.dat v(ref) v(xpll.fb) v(xpll.tankp) v(xpll.tankn) v(clk_logic) v(fb_half) v(xpll.vctrl) i(vdd)
.endc
.end"
}

proc loop::edges {data name {start 0.0}} {
    set values [dict get $data $name]
    set level [expr {([measure::worst_high $values] + [measure::worst_low $values]) / 2}]
    return [lmap t [measure::crossings [dict get $data time] $values $level rise] {expr {$t >= $start ? $t : [continue]}}]
}

proc loop::main {} {
    variable fref
    variable ratio
    variable start_error
    variable cycles
    variable settle
    set target [expr {$ratio * $fref}]
    set period [expr {1.0 / $fref}]

    # operating point from short runs of the oscillator section
    lassign [find_band $target] band f06
    lassign [find_vctrl $band $f06 $target] vctrl gain
    lassign [trim_offset $band $vctrl] offset locked_low locked_high
    set icp [icp_code $gain]

    # feedback phase while preset holds the loop open
    hokan::run settle [pll_deck $band $offset $icp $vctrl 0 1 $settle]
    set data [hokan::columns [file join [hokan::workdir] loop.dat]]
    set fb [edges $data v(xpll.fb) [expr {$settle - 3 * $period}]]
    if {[llength $fb] < 2} {
        error "the dividers give no feedback edges after [expr {$settle * 1e9}] ns of preset"
    }
    set edge [lindex $fb end]

    # reference edges start_error ahead of the feedback edges
    set first [expr {$edge - $start_error}]
    set ref_delay [expr {fmod($first, $period)}]
    set release [expr {$first - 1e-9}]
    set stop [expr {$first + $cycles * $period - 0.5e-9}]
    hokan::run loop [pll_deck $band $offset $icp $vctrl $ref_delay $release $stop]
    analyse [hokan::columns [file join [hokan::workdir] loop.dat]] $release
    puts "band = $band"
    puts "offset = $offset"
    puts "locked_low = $locked_low"
    puts "locked_high = $locked_high"
    puts "vctrl_preset_v = [format %.4f $vctrl]"
    puts "kvco_mhz_v = [format %.1f [expr {$gain / 1e6}]]"
    puts "icp_code = $icp"
}

# figures of one whole-loop run
proc loop::analyse {data release} {
    variable cycles
    variable ratio
    variable fref
    set period [expr {1.0 / $fref}]
    set time [dict get $data time]
    set stop [lindex $time end]

    set ref [edges $data v(ref) $release]
    set fb [edges $data v(xpll.fb)]
    set errors [lrange [phase_errors $ref $fb] 0 [expr {$cycles - 1}]]
    if {[llength $errors] < $cycles} {
        error "the run holds [llength $errors] reference cycles, not $cycles"
    }
    set tank [lmap p [dict get $data v(xpll.tankp)] n [dict get $data v(xpll.tankn)] {expr {$p - $n}}]
    set vco [measure::crossings $time $tank 0 rise]
    set fb_run [lmap t $fb {expr {$t >= $release ? $t : [continue]}}]
    set tail_from [expr {$stop - 20 * $period}]
    set current [measure::average $time [dict get $data i(vdd)] $tail_from $stop]

    # per-cycle record for the lock-transient plot
    set fh [open [file join [hokan::workdir] loop_cycles.csv] w]
    puts $fh "cycle,ref_ns,error_ps"
    set cycle 0
    foreach t [lrange $ref 0 [expr {$cycles - 1}]] e $errors {
        puts $fh "$cycle,[format %.4f [expr {$t * 1e9}]],[format %.3f [expr {$e * 1e12}]]"
        incr cycle
    }
    close $fh

    puts "lock_cycles = [lock_cycles $errors]"
    puts "slips = [slips $fb_run $vco $ratio]"
    set settled [settled_value $errors]
    if {$settled ne ""} {
        puts "settled_ps = [format %.2f [expr {$settled * 1e12}]]"
    }
    puts "start_error_ps = [format %.1f [expr {[lindex $errors 0] * 1e12}]]"
    puts "power_mw = [format %.3f [expr {-$current * $::env(SIGNOFF_VDD) * 1e3}]]"
    set logic [edges $data v(clk_logic) $tail_from]
    set half [concat [edges $data v(fb_half) $tail_from] [falling $data v(fb_half) $tail_from]]
    puts "edge_gap_ns = [format %.3f [expr {[edge_gap $logic $half] * 1e9}]]"
    puts "vctrl_final_v = [format %.4f [measure::average $time [dict get $data v(xpll.vctrl)] $tail_from $stop]]"
}

proc loop::falling {data name {start 0.0}} {
    set values [dict get $data $name]
    set level [expr {([measure::worst_high $values] + [measure::worst_low $values]) / 2}]
    return [lmap t [measure::crossings [dict get $data time] $values $level fall] {expr {$t >= $start ? $t : [continue]}}]
}
