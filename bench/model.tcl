# model bench: the blocks at one corner, the plant file and the phase-domain model's figures

namespace eval model {
    variable fref 200e6
    variable divide 32
    variable target 6.4e9
    variable channels {6.24e9 6.56e9}
    variable search_control 0.6
    variable levels {0.25 0.35 0.45 0.55 0.65 0.75 0.85 0.95}
    variable start_offset 16
    variable fit_frequency 4e6

    # band search runs at 0.6 V: two vco periods from 0.1 ns after the kick, within
    # 0.15 MHz of those from 0.4 ns
    variable probe_stop 0.65e-9
    variable probe_from 0.1e-9
    variable probe_step 2.75e-12

    # tuning curves: every band in use swept up to the high end and back, vcp leading vctrl
    # by the rate times R3 times 1.75 pF, which a plain ramp would lag by; each period is
    # placed at its own mean vctrl, so an error in the lead only moves the ends of the range
    # swept. The lead is taken above C3, because 1.55 pF left the slow corner's down legs
    # up to 0.18 V short of the low end
    variable sweep_low 0.10
    variable sweep_high 1.06
    variable sweep_rate 0.5e9
    variable sweep_capacitance 1.75e-12
    # the first band waits for the vco's bias and swing to settle, and each change of band
    # by the highest bank bit that it moves
    variable sweep_start 3.5e-9
    variable sweep_holds {0.6e-9 1.2e-9 2.5e-9 4.0e-9}
    variable sweep_nearest 3
    variable sweep_half 0.3
    variable code_edge 50e-12
    variable vcp_edge 10e-12
    variable steps_per_period 50
    # the step is set from the band's frequency at 0.6 V; at 0.95 V a band runs up to
    # 0.35 V times about 700 MHz/V higher, 4 % at the slow corner
    variable frequency_margin 1.06

    # detector and pump: fb from a tspc_div2 clocked at twice the reference
    variable phases {-60e-12 -20e-12 20e-12 60e-12}
    variable controls {0.3 0.6 0.9}
    variable pump_edge 50e-12
    variable pump_source_ohm 100
    # the logic clocks toggle at half the reference, so the pump repeats every two cycles
    # and each phase is measured as the mean of two
    variable settle_cycles 1
    variable cycles_per_phase 2
    variable ripple_cycles 1
    # an odd maximum step: one that divides the run leaves ngspice a last step too small to take
    variable pump_step 19.7e-12
    # pump currents: pulses of 1.2 ns, the last 0.2 ns of them in the reset overlap, read
    # from 0.6 to 0.8 ns after their leading edge
    variable current_start 0.2e-9
    variable current_width 1.2e-9
    variable current_overlap 0.2e-9
    variable current_window {0.6e-9 0.8e-9}
    variable current_drive_ohm 1000

    # ilfd: offset codes and input frequencies stepped within a run, each judged over
    # the end of its time; a switch of offset bit 3 or 4 that turns on is slow to settle
    variable ilfd_start 4.5e-9
    variable jump_time 3.5e-9
    variable code_time 3e-9
    variable slow_code_time 4.5e-9
    variable frequency_time 2e-9
    variable judge_time 1.25e-9
    variable ilfd_step 3e-12
    # the session's step keeps 50 a period up to this share above the injected frequency
    variable ilfd_reach 0.08
    variable ilfd_horizon 1e-6
    # locked within half a count of the sequencer's 64-cycle window, which a divider
    # still pulling in meets after about two of its time constants
    variable ratio_limit [expr {1.0 / 256}]
    variable count_window 64
    variable offset_fraction 0.0053
    variable edge_step 0.005
    variable edge_levels 8

    # cold start: the controller RTL in Icarus against the cycle plant at each reference
    variable coldstart_frefs {195e6 200e6 205e6}

    variable kick 8e-3
    variable ilfd_kick 1e-3
    variable oscillator_nodeset ""
    variable sessions [dict create]
    variable ilfd {}
    variable cpu {}
}

proc model::note {text} {
    set fh [open [file join [hokan::workdir] progress.log] a]
    puts $fh "[format %7.1f [hokan::cpu_seconds]] s  $text"
    close $fh
}

# run a part of the bench and keep its cpu time, with that of any open session
proc model::part {name script} {
    variable cpu
    set before [expr {[hokan::cpu_seconds] + [session_cpu]}]
    set result [uplevel 1 $script]
    set spent [expr {[hokan::cpu_seconds] + [session_cpu] - $before}]
    lappend cpu $name $spent
    note "$name: [format %.1f $spent] CPU s"
    return $result
}

# cpu seconds of the open sessions' ngspice so far
proc model::session_cpu {} {
    variable sessions
    set total 0.0
    dict for {name session} $sessions {
        set process [lindex [pid [dict get $session channel]] 0]
        if {[catch {open /proc/$process/stat} fh]} {
            error "no cpu time for session $name"
        }
        set stat [read $fh]
        close $fh
        set fields [regexp -all -inline {\S+} [string range $stat [string last ")" $stat]+2 end]]
        set total [expr {$total + ([lindex $fields 11] + [lindex $fields 12]) / 100.0}]
    }
    return $total
}

proc model::finite {value} {
    if {![string is double -strict $value]} {
        return 0
    }
    if {[catch {expr {abs($value) < 1e300}} small]} {
        return 0
    }
    return $small
}

proc model::require_finite {what args} {
    foreach value $args {
        if {![finite $value]} {
            error "$what is not a finite number: $value"
        }
    }
}

proc model::bits {value width} {
    set result {}
    for {set shift [expr {$width - 1}]} {$shift >= 0} {incr shift -1} {
        lappend result [expr {($value >> $shift) & 1}]
    }
    return $result
}

# sampled waveforms

# index of the last sample at or before t (-1 before the first)
proc model::index_at {times t} {
    return [lsearch -sorted -real -bisect $times $t]
}

# mean of a waveform over [from, to] by the trapezoid rule, reading only that span
proc model::span_mean {times values from to} {
    if {$to <= $from} {
        error "span_mean needs from < to"
    }
    if {$from < [lindex $times 0] || $to > [lindex $times end]} {
        error "span [format %.4g $from] to [format %.4g $to] s lies outside the waveform"
    }
    set first [index_at $times $from]
    set last [expr {min([index_at $times $to] + 1, [llength $times] - 1)}]
    set area 0.0
    set t0 [lindex $times $first]
    set v0 [lindex $values $first]
    for {set i [expr {$first + 1}]} {$i <= $last} {incr i} {
        set t1 [lindex $times $i]
        set v1 [lindex $values $i]
        set a [expr {max($t0, $from)}]
        set b [expr {min($t1, $to)}]
        if {$b > $a} {
            set va [expr {$v0 + ($v1 - $v0) * ($a - $t0) / ($t1 - $t0)}]
            set vb [expr {$v0 + ($v1 - $v0) * ($b - $t0) / ($t1 - $t0)}]
            set area [expr {$area + 0.5 * ($va + $vb) * ($b - $a)}]
        }
        set t0 $t1
        set v0 $v1
    }
    return [expr {$area / ($to - $from)}]
}

# peak amplitude of the component at frequency over [from, to], by the trapezoid rule
proc model::span_fundamental {times values frequency from to} {
    if {$to <= $from || $frequency <= 0} {
        error "span_fundamental needs from < to and a positive frequency"
    }
    set first [expr {max(0, [index_at $times $from])}]
    set last [index_at $times $to]
    set w [expr {2 * acos(-1) * $frequency}]
    set in 0.0
    set quadrature 0.0
    set previous {}
    for {set i $first} {$i <= $last} {incr i} {
        set t [lindex $times $i]
        if {$t < $from} {
            continue
        }
        set v [lindex $values $i]
        set c [expr {$v * cos($w * $t)}]
        set s [expr {$v * sin($w * $t)}]
        if {$previous ne ""} {
            lassign $previous tp cp sp
            set in [expr {$in + 0.5 * ($c + $cp) * ($t - $tp)}]
            set quadrature [expr {$quadrature + 0.5 * ($s + $sp) * ($t - $tp)}]
        }
        set previous [list $t $c $s]
    }
    return [expr {2 * hypot($in, $quadrature) / ($to - $from)}]
}

# running integral of a waveform from its first sample
proc model::running_integral {times values} {
    set total 0.0
    set result [list 0.0]
    set t0 [lindex $times 0]
    set v0 [lindex $values 0]
    foreach t [lrange $times 1 end] v [lrange $values 1 end] {
        set total [expr {$total + 0.5 * ($v + $v0) * ($t - $t0)}]
        lappend result $total
        set t0 $t
        set v0 $v
    }
    return $result
}

# crossings inside [from, to] of a sorted list
proc model::inside {edges from to} {
    set first [expr {[lsearch -sorted -real -bisect $edges $from] + 1}]
    if {$first > 0 && [lindex $edges $first-1] == $from} {
        incr first -1
    }
    set last [lsearch -sorted -real -bisect $edges $to]
    return [lrange $edges $first $last]
}

# loop filter

# R1, C1, C2 and R3 from one ac point of the leaf with vcp driven and vctrl held:
# total admittance at vcp, current through R3 and the zero node's share of vcp
proc model::filter_values {frequency total_re total_im r3_re r3_im zero_re zero_im} {
    require_finite "filter fit" $frequency $total_re $total_im $r3_re $r3_im $zero_re $zero_im
    set w [expr {2 * acos(-1) * $frequency}]
    if {$r3_re <= 0} {
        error "the filter passes no current from vcp to vctrl ($r3_re S)"
    }
    if {$zero_im >= 0} {
        error "the zero node does not lag vcp ($zero_re + j$zero_im)"
    }
    # the rest of the admittance is j w C2 + j w C1 z, z being the zero node over vcp
    set rest_re [expr {$total_re - $r3_re}]
    set rest_im [expr {$total_im - $r3_im}]
    set c1 [expr {-$rest_re / ($w * $zero_im)}]
    set c2 [expr {($rest_im - $w * $c1 * $zero_re) / $w}]
    # 1/z = 1 + j w R1 C1
    set magnitude [expr {$zero_re * $zero_re + $zero_im * $zero_im}]
    set tau [expr {-$zero_im / $magnitude / $w}]
    set r1 [expr {$tau / $c1}]
    set r3 [expr {1.0 / $r3_re}]
    foreach name {r1 c1 c2 r3} {
        if {[set $name] <= 0} {
            error "the filter fit gives $name = [set $name]"
        }
    }
    return [dict create r1_ohm $r1 c1_f $c1 c2_f $c2 r3_ohm $r3]
}

proc model::filter_deck {} {
    variable fit_frequency
    return "[hokan::head {* model bench: loop filter}]
vdrive vcp 0 dc 0.6 ac 1
vhold vctrl 0 dc 0.6
xfilter vcp vctrl 0 zero loop_filter
* wire at vcp in pll_core
cw_vcp vcp 0 12f
.control
set num_threads=1
ac lin 1 $fit_frequency $fit_frequency
let total = -i(vdrive)
let through = i(vhold)
let zero = v(zero)
let total_re = real(total)
let total_im = imag(total)
let r3_re = real(through)
let r3_im = imag(through)
let zero_re = real(zero)
let zero_im = imag(zero)
print total_re total_im r3_re r3_im zero_re zero_im
.endc
.end"
}

proc model::measure_filter {} {
    variable fit_frequency
    set output [hokan::run filter [filter_deck]]
    set numbers {}
    foreach name {total_re total_im r3_re r3_im zero_re zero_im} {
        lappend numbers [hokan::value $output $name]
    }
    return [filter_values $fit_frequency {*}$numbers]
}

# oscillator section

# piecewise-linear code inputs from a list of (time, code) changes, each bit through
# 1 kOhm as from a logic driver
proc model::code_sources {prefix width changes} {
    set text ""
    for {set bit [expr {$width - 1}]} {$bit >= 0} {incr bit -1} {
        append text "v$prefix$bit ${prefix}${bit}_drive 0 pwl([join [code_points $changes $bit {{vdd}}]])\n"
        append text "r$prefix$bit ${prefix}${bit}_drive $prefix$bit 1k\n"
    }
    return $text
}

# pwl points of one bit of a list of (time, code) changes, high at high
proc model::code_points {changes bit high} {
    variable code_edge
    set start [lindex $changes 1]
    set level [expr {($start >> $bit) & 1}]
    set points [list 0 [expr {$level ? $high : 0}]]
    foreach {time code} [lrange $changes 2 end] {
        set next [expr {($code >> $bit) & 1}]
        if {$next != $level} {
            lappend points [format %.5e $time] [expr {$level ? $high : 0}]
            lappend points [format %.5e [expr {$time + $code_edge}]] [expr {$next ? $high : 0}]
            set level $next
        }
    }
    return $points
}

# pll_osc with vctrl behind the loop filter, whose vcp follows the bench source, and the
# band inputs of band_text; the operating point starts from the first probe's where
# there is one
proc model::oscillator_circuit {title band_text vcp_source} {
    variable start_offset
    variable kick
    variable ilfd_kick
    variable oscillator_nodeset
    return "[hokan::head "* $title" spice/coil.spice spice/coil_vco.spice spice/coil_ilfd.spice spice/pll_core.spice]
.option klu
$oscillator_nodeset
vdd vdd 0 {vdd}
rpd_n vdd pd_n 1k
$band_text[code_sources offset 5 [list 0 $start_offset]]
vstair vcp 0 $vcp_source
xfilter vcp vctrl 0 zero loop_filter
* wires at vcp and vctrl in pll_core
cw_vcp vcp 0 12f
cw_vctrl vctrl 0 15f
xbias vdd 0 pd_n ib_cp ib_vco ib_ilfd ib_buf ib_amp vref bias_gen
xosc vdd 0 vctrl band3 band2 band1 band0 offset4 offset3 offset2 offset1 offset0 ib_vco ib_ilfd ib_buf pd_n 0
+ lo_p lo_n tankp tankn itankp itankn iout div1 pll_osc
xcp_load ib_cp ib_cp 0 0 sg13_lv_nmos w=2u l=1u
xamp_load ib_amp ib_amp 0 0 sg13_lv_nmos w=2u l=1u
* both tanks are kicked, since ngspice has no noise to start them; 8 mA for 60 ps
* starts the vco near its full swing
ikick_vco tankp tankn pwl(0 0 10p $kick 60p $kick 70p 0)
ikick_ilfd itankp itankn pwl(0 0 10p $ilfd_kick 110p $ilfd_kick 120p 0)"
}

# pll_osc whose band follows a list of (time, band) changes, in one transient
proc model::oscillator_deck {title band_changes vcp_source stop step data} {
    return "[oscillator_circuit $title [code_sources band 4 $band_changes] $vcp_source]
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(tankp) v(tankn) v(vctrl) v(vcp) v(iout)
tran 1p [format %.5e $stop] 0 [format %.4e $step]
wrdata $data v(tankp) v(tankn) v(vctrl) v(vcp) v(iout)
.endc
.end"
}

# the lines of a file that the bench needs
proc model::file_lines {path what} {
    if {![file exists $path]} {
        error "no $what $path"
    }
    set fh [open $path]
    set lines [split [read $fh] \n]
    close $fh
    return $lines
}

# .nodeset lines from the node voltages that ngspice's wrnodev wrote
proc model::nodeset_lines {path} {
    set lines [file_lines $path "operating point file"]
    set result {}
    foreach line $lines {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {![regexp {^\.ic\s+v\(([^()\s]+)\)\s*=\s*(\S+)$} $line - node value] || ![finite $value]} {
            error "$path holds a line that is not \".ic v(node) = value\": $line"
        }
        lappend result ".nodeset v($node)=$value"
    }
    if {[llength $result] == 0} {
        error "$path holds no node voltage"
    }
    return [join $result \n]
}

# frequency, mean control voltage and tank figures of each window {from to ?periods?}:
# whole vco periods from the first rising edge in the window, as many as given or else an
# even number, since the ilfd and the tank's common mode repeat every two periods
proc model::window_figures {data windows {r3 ""}} {
    variable steps_per_period
    foreach name {time v(tankp) v(tankn) v(vctrl) v(iout)} {
        if {![dict exists $data $name]} {
            error "the oscillator data have no $name"
        }
    }
    set times [dict get $data time]
    set tankp [dict get $data v(tankp)]
    set difference [lmap p $tankp n [dict get $data v(tankn)] {expr {$p - $n}}]
    set vctrl [dict get $data v(vctrl)]
    set edges [measure::crossings $times $difference 0 rise]
    set charge {}
    if {$r3 ne ""} {
        set current [lmap a [dict get $data v(vcp)] b $vctrl {expr {($a - $b) / $r3}}]
        set charge [running_integral $times $current]
    }
    set result {}
    foreach window $windows {
        lassign $window from to periods
        set found [inside $edges $from $to]
        if {$periods eq ""} {
            set periods [expr {[llength $found] - 1}]
            set periods [expr {$periods - $periods % 2}]
        } elseif {[llength $found] < $periods + 1} {
            set periods -1
        }
        if {$periods < 2} {
            error "too few vco periods between [format %.4g $from] and [format %.4g $to] s"
        }
        set start [lindex $found 0]
        set stop [lindex $found $periods]
        set frequency [expr {$periods / ($stop - $start)}]

        # the time step must stay within a fiftieth of the period
        set first [index_at $times $start]
        set last [index_at $times $stop]
        for {set i [expr {max($first, 1)}]} {$i <= $last + 1 && $i < [llength $times]} {incr i} {
            set gap [expr {[lindex $times $i] - [lindex $times $i-1]}]
            if {$gap * $frequency * $steps_per_period > 1.0001} {
                error "a time step of [format %.3g $gap] s at [format %.4g [lindex $times $i]] s is over a fiftieth of the vco period"
            }
        }

        set figures [dict create from $start to $stop periods $periods frequency $frequency \
            vctrl [span_mean $times $vctrl $start $stop] \
            amplitude [span_fundamental $times $tankp $frequency $start $stop] \
            common [span_mean $times $tankp $start $stop]]
        if {$charge ne ""} {
            dict set figures charge [span_mean $times $charge $start $stop]
        }
        lappend result $figures
    }
    return $result
}

# ilfd slips over [from, to]: the vco's rising edges less twice the ilfd's, beyond one
# edge of alignment at each end
proc model::ilfd_slips {data from to} {
    return [slips_between [slip_edges $data] $from $to]
}

# rising edges of tankp - tankn and of iout, for slips_between
proc model::slip_edges {data} {
    set times [dict get $data time]
    set difference [lmap p [dict get $data v(tankp)] n [dict get $data v(tankn)] {expr {$p - $n}}]
    set half [expr {[hokan::need_env SIGNOFF_VDD] / 2.0}]
    return [list [measure::crossings $times $difference 0 rise] [measure::crossings $times [dict get $data v(iout)] $half rise]]
}

proc model::slips_between {edges from to} {
    lassign $edges vco ilfd
    set vco [llength [inside $vco $from $to]]
    set ilfd [llength [inside $ilfd $from $to]]
    return [expr {max(0, abs($vco - 2 * $ilfd) - 2)}]
}

# the sequencer's band search for several targets side by side: for each, a binary search
# for the highest band at or below it, then the nearer of that band and the next; measure
# is a command prefix that takes a list of bands and returns a dict of f(band)
proc model::search_bands {measure targets} {
    require_finite "band search targets" {*}$targets
    set known [dict create]
    set bands [lrepeat [llength $targets] 0]
    for {set bit 3} {$bit >= -1} {incr bit -1} {
        if {$bit >= 0} {
            set wanted [lmap band $bands {expr {$band | (1 << $bit)}}]
        } else {
            set wanted {}
            foreach band $bands {
                lappend wanted $band
                if {$band < 15} {
                    lappend wanted [expr {$band + 1}]
                }
            }
        }
        set missing [lsort -unique -integer [lmap band $wanted {expr {[dict exists $known $band] ? [continue] : $band}}]]
        if {[llength $missing]} {
            set measured [{*}$measure $missing]
            foreach band $missing {
                if {![dict exists $measured $band]} {
                    error "the band search measured no band $band"
                }
                require_finite "band $band" [dict get $measured $band]
                dict set known $band [dict get $measured $band]
            }
        }
        set next {}
        foreach band $bands target $targets {
            if {$bit >= 0} {
                set try [expr {$band | (1 << $bit)}]
                if {[dict get $known $try] <= $target} {
                    set band $try
                }
            } elseif {$band < 15} {
                set up [expr {$band + 1}]
                if {abs([dict get $known $up] - $target) < abs([dict get $known $band] - $target)} {
                    set band $up
                }
            }
            lappend next $band
        }
        set bands $next
    }
    return [list $bands $known]
}

# band inputs of the probe runs, each bit a dc source through 1 kOhm
proc model::probe_inputs {} {
    set text ""
    for {set bit 3} {$bit >= 0} {incr bit -1} {
        append text "vband$bit band${bit}_drive 0 dc 0\nrband$bit band${bit}_drive band$bit 1k\n"
    }
    return $text
}

# the oscillator's operating point, from which every later oscillator run starts, because
# ngspice otherwise steps gmin for about a second a run
proc model::oscillator_operating_point {} {
    variable oscillator_nodeset
    variable search_control
    set path [file join [hokan::workdir] oscillator_op.txt]
    file delete -force $path
    set oscillator_nodeset ""
    hokan::run oscillator_op "[oscillator_circuit {model bench: oscillator operating point} [probe_inputs] "dc $search_control"]
.control
set num_threads=1
op
wrnodev $path
.endc
.end"
    set oscillator_nodeset [nodeset_lines $path]
}

# a short run of each band at 0.6 V, each from the oscillator's operating point, in the
# probe session; a call with no session open opens one for itself
proc model::probe {bands} {
    variable sessions
    variable oscillator_nodeset
    if {[dict exists $sessions probe]} {
        return [probe_runs $bands]
    }
    if {$oscillator_nodeset eq ""} {
        oscillator_operating_point
    }
    probe_open
    set status [catch {probe_runs $bands} result options]
    if {$status} {
        catch {session_close probe}
        return -options $options $result
    }
    session_close probe
    return $result
}

proc model::probe_open {} {
    variable search_control
    session_open probe "[oscillator_circuit {model bench: band search} [probe_inputs] "dc $search_control"]\n.end"
    session_command probe "save v(tankp) v(tankn) v(vctrl) v(vcp) v(iout)"
}

proc model::probe_runs {bands} {
    variable probes
    variable probe_stop
    variable probe_from
    variable probe_step
    variable search_control
    set vdd [hokan::need_env SIGNOFF_VDD]
    set result [dict create]
    foreach band $bands {
        set data [file join [hokan::workdir] probe_$band.dat]
        file delete -force $data
        foreach bit {3 2 1 0} value [bits $band 4] {
            session_command probe "alter vband$bit dc = [expr {$value * $vdd}]"
        }
        session_command probe "tran 1p [format %.5e $probe_stop] 0 [format %.4e $probe_step]"
        session_command probe "wrdata $data v(tankp) v(tankn) v(vctrl) v(vcp) v(iout)"
        set figures [window_figures [hokan::columns $data] [list [list $probe_from $probe_stop]]]
        set probes($band) [dict get [lindex $figures 0] frequency]
        dict set result $band $probes($band)
        note "band $band at $search_control V: [format %.2f [expr {$probes($band) / 1e6}]] MHz"
    }
    return $result
}

# f at 0.6 V of a band from the band search's runs, interpolated in the band code
# where the search did not run that band
proc model::rate_estimate {band} {
    variable probes
    if {[info exists probes($band)]} {
        return $probes($band)
    }
    set known [lsort -integer [array names probes]]
    if {[llength $known] < 2} {
        error "the band search ran fewer than two bands"
    }
    set below [lmap b $known {expr {$b < $band ? $b : [continue]}}]
    set above [lmap b $known {expr {$b > $band ? $b : [continue]}}]
    if {[llength $below] && [llength $above]} {
        set a [lindex $below end]
        set b [lindex $above 0]
    } elseif {[llength $below]} {
        lassign [lrange $below end-1 end] a b
    } else {
        lassign [lrange $above 0 1] a b
    }
    return [expr {$probes($a) + ($probes($b) - $probes($a)) * ($band - $a) / double($b - $a)}]
}

# bands that calibration can pick for the channel range, and the operating band
proc model::find_bands {} {
    variable channels
    variable target
    variable probes
    array unset probes
    oscillator_operating_point
    probe_open
    set status [catch {
        search_bands model::probe [list {*}$channels $target]
    } found options]
    if {$status} {
        catch {session_close probe}
        return -options $options $found
    }
    session_close probe
    lassign $found picked table
    lassign $picked first last operating
    if {$first > $operating || $operating > $last} {
        error "the band search is not monotonic: bands $first, $operating and $last for [join $channels { and }] and $target Hz"
    }
    return [dict create first $first last $last operating $operating table $table]
}

# bands in Gray order, so that a band change moves as few bank bits as the set allows
proc model::gray_order {bands} {
    set ranked {}
    foreach band $bands {
        if {![string is integer -strict $band] || $band < 0 || $band > 15} {
            error "no band $band"
        }
        lappend ranked [list [expr {$band ^ ($band >> 1) ^ ($band >> 2) ^ ($band >> 3)}] $band]
    }
    return [lmap pair [lsort -integer -unique -index 0 $ranked] {lindex $pair 1}]
}

# wait after a band change, set by the highest bank bit that changes; either way that
# bit's bottom plates move through the bank's resistors, and a switch that closes loads
# the tank until they have fallen below its threshold
proc model::band_hold {from to} {
    variable sweep_holds
    set changed [expr {$from ^ $to}]
    if {$changed == 0} {
        error "band $to follows itself in the sweep"
    }
    for {set bit 3} {!(($changed >> $bit) & 1)} {incr bit -1} {}
    return [lindex $sweep_holds $bit]
}

# timing of the tuning sweep: each band waits at the low end, then vcp takes vctrl up to
# the high end and back, leading it by the rate times R3 C3; returns the legs {band from to},
# the vcp source, the band changes and the stop time
proc model::sweep_plan {order r3} {
    variable sweep_low
    variable sweep_high
    variable sweep_rate
    variable sweep_capacitance
    variable sweep_start
    variable vcp_edge
    if {[llength $order] == 0} {
        error "a sweep needs one band or more"
    }
    require_finite "R3" $r3
    set ramp [expr {($sweep_high - $sweep_low) / $sweep_rate}]
    set lead [expr {$sweep_rate * $r3 * $sweep_capacitance}]
    set legs {}
    set points [list 0 $sweep_low]
    set changes [list 0 [lindex $order 0]]
    set time 0.0
    set level $sweep_low
    set previous {}
    foreach band $order {
        if {$previous eq ""} {
            set hold $sweep_start
        } else {
            set hold [band_hold $previous $band]
            lappend changes $time $band
        }
        set from [expr {$time + $hold}]
        lappend points $from $level
        foreach target [list $sweep_high $sweep_low] {
            set to [expr {$from + $ramp}]
            set sign [expr {$target > $level ? 1 : -1}]
            lappend points [expr {$from + $vcp_edge}] [expr {$level + $sign * $lead}] $to [expr {$target + $sign * $lead}]
            lappend legs [list $band $from $to]
            set from $to
            set level $target
        }
        lappend points [expr {$from + $vcp_edge}] $level
        set time [expr {$from + $vcp_edge}]
        set previous $band
    }
    set pairs [lmap {t v} $points {format "%.6g %.6g" $t $v}]
    return [dict create legs $legs source "pwl([join $pairs])" changes $changes stop $time]
}

# one record a vco period, between rising zero crossings of tankp - tankn: its span, its
# frequency, the means of vctrl, tankp and the charge into vctrl through R3, the peak
# amplitude of tankp at the period's frequency and the widest time step inside it
proc model::period_records {data r3} {
    foreach name {time v(tankp) v(tankn) v(vctrl) v(vcp)} {
        if {![dict exists $data $name]} {
            error "the oscillator data have no $name"
        }
    }
    set times [dict get $data time]
    set tankp [dict get $data v(tankp)]
    set vctrl [dict get $data v(vctrl)]
    set difference [lmap p $tankp n [dict get $data v(tankn)] {expr {$p - $n}}]
    set edges [measure::crossings $times $difference 0 rise]
    if {[llength $edges] < 2} {
        error "the oscillator data hold [llength $edges] rising edges, too few for a period"
    }
    set current [lmap a [dict get $data v(vcp)] b $vctrl {expr {($a - $b) / $r3}}]
    set series [list $vctrl $tankp [running_integral $times $current]]

    set records {}
    set index 0
    set count [llength $times]
    foreach from [lrange $edges 0 end-1] to [lrange $edges 1 end] {
        set period [expr {$to - $from}]
        set w [expr {2 * acos(-1) / $period}]
        while {$index < $count - 1 && [lindex $times $index+1] <= $from} {
            incr index
        }
        set sums {0.0 0.0 0.0}
        set in 0.0
        set quadrature 0.0
        set widest 0.0
        for {set i $index} {$i < $count - 1 && [lindex $times $i] < $to} {incr i} {
            set t0 [lindex $times $i]
            set t1 [lindex $times $i+1]
            set widest [expr {max($widest, $t1 - $t0)}]
            set a [expr {max($t0, $from)}]
            set b [expr {min($t1, $to)}]
            if {$b <= $a} {
                continue
            }
            set fa [expr {($a - $t0) / ($t1 - $t0)}]
            set fb [expr {($b - $t0) / ($t1 - $t0)}]
            set k 0
            foreach values $series {
                set v0 [lindex $values $i]
                set v1 [lindex $values $i+1]
                set va [expr {$v0 + ($v1 - $v0) * $fa}]
                set vb [expr {$v0 + ($v1 - $v0) * $fb}]
                lset sums $k [expr {[lindex $sums $k] + 0.5 * ($va + $vb) * ($b - $a)}]
                if {$k == 1} {
                    set pa [expr {$w * ($a - $from)}]
                    set pb [expr {$w * ($b - $from)}]
                    set in [expr {$in + 0.5 * ($va * cos($pa) + $vb * cos($pb)) * ($b - $a)}]
                    set quadrature [expr {$quadrature + 0.5 * ($va * sin($pa) + $vb * sin($pb)) * ($b - $a)}]
                }
                incr k
            }
        }
        lassign [lmap sum $sums {expr {$sum / $period}}] mean_vctrl common charge
        lappend records [dict create from $from to $to frequency [expr {1.0 / $period}] \
            vctrl $mean_vctrl common $common charge $charge \
            amplitude [expr {2 * hypot($in, $quadrature) / $period}] widest $widest]
    }
    return $records
}

# the records whose middle lies in [from, to]; a time step over a fiftieth of the period
# of a record kept fails
proc model::leg_records {records from to} {
    variable steps_per_period
    set kept {}
    foreach record $records {
        set middle [expr {0.5 * ([dict get $record from] + [dict get $record to])}]
        if {$middle < $from || $middle >= $to} {
            continue
        }
        if {[dict get $record widest] * [dict get $record frequency] * $steps_per_period > 1.0001} {
            error "a time step of [format %.3g [dict get $record widest]] s at [format %.4g [dict get $record from]] s is over a fiftieth of the vco period"
        }
        lappend kept $record
    }
    return $kept
}

# a figure of one leg at control voltage x: the least-squares parabola in vctrl - x through
# the nearest periods, at least one of them on each side of x and none further than
# sweep_half
proc model::leg_value {records key x} {
    variable sweep_nearest
    variable sweep_half
    set close {}
    foreach record $records {
        set u [expr {[dict get $record vctrl] - $x}]
        if {abs($u) <= $sweep_half} {
            lappend close [list [expr {abs($u)}] $u [dict get $record $key]]
        }
    }
    set close [lrange [lsort -real -index 0 $close] 0 $sweep_nearest-1]
    set below 0
    set above 0
    foreach item $close {
        if {[lindex $item 1] < 0} {
            incr below
        } elseif {[lindex $item 1] > 0} {
            incr above
        }
    }
    if {[llength $close] < $sweep_nearest || $below == 0 || $above == 0} {
        error "a leg has [llength $close] periods within $sweep_half V of $x V ($below below, $above above), not $sweep_nearest with both sides"
    }
    return [measure::parabola [concat {*}[lmap item $close {lrange $item 1 2}]]]
}

# figures of one band at every level from its legs: frequency, amplitude and common mode
# as the mean over the legs, which takes out the ilfd's lag behind the sweep, and the
# charge into vctrl from the first level on
proc model::level_figures {band legs levels} {
    set rows {}
    foreach level $levels {
        set figures [dict create band $band level $level vctrl $level]
        foreach key {frequency amplitude common} {
            set values [lmap records $legs {leg_value $records $key $level}]
            dict set figures $key [expr {[tcl::mathop::+ {*}$values] / [llength $values]}]
        }
        set charges [lmap records $legs {
            expr {[leg_value $records charge $level] - [leg_value $records charge [lindex $levels 0]]}
        }]
        dict set figures charge [expr {[tcl::mathop::+ {*}$charges] / [llength $charges]}]
        lappend rows $figures
    }
    return $rows
}

# the tuning curves of the bands in one sweep, with the figures of every level
proc model::tuning_curves {bands r3} {
    variable levels
    variable frequency_margin
    variable steps_per_period
    set rates [dict create]
    foreach band $bands {
        dict set rates $band [rate_estimate $band]
    }
    # one time step for every band, so that each sees the same integration error
    set highest [tcl::mathfunc::max {*}[dict values $rates]]
    set step [expr {1.0 / ($steps_per_period * $highest * $frequency_margin)}]

    set order [gray_order $bands]
    set plan [sweep_plan $order $r3]
    set data [file join [hokan::workdir] tuning.dat]
    hokan::run tuning [oscillator_deck "model bench: tuning curves of bands [join $order {, }]" \
        [dict get $plan changes] [dict get $plan source] [dict get $plan stop] $step $data]
    set columns [hokan::columns $data]
    set records [period_records $columns $r3]

    set legs [dict create]
    set edges [slip_edges $columns]
    foreach leg [dict get $plan legs] {
        lassign $leg band from to
        set slips [slips_between $edges $from $to]
        if {$slips > 0} {
            error "the ilfd slipped $slips cycles against the vco in band $band, so the vco was not loaded as in lock"
        }
        dict lappend legs $band [leg_records $records $from $to]
    }
    set curves [dict create]
    foreach band $bands {
        set rows [level_figures $band [dict get $legs $band] $levels]
        dict set curves $band [dict create freq_hz [lmap row $rows {dict get $row frequency}] windows $rows]
        note "band $band: [join [lmap row $rows {format %.2f [expr {[dict get $row frequency] / 1e6}]}] {, }] MHz"
    }
    return $curves
}

# the tuning curves under their former name
proc model::staircase {bands r3} {
    return [tuning_curves $bands $r3]
}

# vco tank seen from one node with the pair off: what a small in-phase current into the
# tank meets while the tail current limits the swing
proc model::tank_impedance_deck {band vctrl} {
    return "[hokan::head {* model bench: vco tank impedance} spice/coil.spice spice/coil_vco.spice]
vdd vdd 0 {vdd}
rpd_n vdd pd_n 1k
rvco_off 0 vco_pd_n 1k
[code_sources band 4 [list 0 $band]]
vcontrol vcp 0 $vctrl
xfilter vcp vctrl 0 zero loop_filter
cw_vctrl vctrl 0 15f
xbias vdd 0 pd_n ib_cp ib_vco ib_ilfd ib_buf ib_amp vref bias_gen
xcp_load ib_cp ib_cp 0 0 sg13_lv_nmos w=2u l=1u
xamp_load ib_amp ib_amp 0 0 sg13_lv_nmos w=2u l=1u
xilfd_load ib_ilfd ib_ilfd 0 0 sg13_lv_nmos w=2u l=1u
xvco vdd 0 tankp tankn vctrl band3 band2 band1 band0 ib_vco vco_pd_n vco_core
xcoil_vco tankp tankn vdd coil_vco
xbuf vdd 0 tankp tankn lo_p lo_n ib_buf pd_n cml_buf
xload_p lo_p 0 cap_cmim w=10u l=10u
xload_n lo_n 0 cap_cmim w=10u l=10u
cw_tankp tankp 0 6f
cw_tankn tankn 0 6f
iprobe 0 tankp dc 0 ac 1
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac lin 121 5g 8g
let resistance = real(v(tankp))
let reactance = imag(v(tankp))
wrdata tank.dat resistance reactance
.endc
.end"
}

# the largest resistance of a tank's impedance sweep
proc model::peak_resistance {path} {
    set data [hokan::columns $path]
    foreach name {frequency resistance} {
        if {![dict exists $data $name]} {
            error "$path has no column $name"
        }
    }
    set resistance [dict get $data resistance]
    set peak [measure::worst_high $resistance]
    set at [lindex [dict get $data frequency] [lsearch -exact -real $resistance $peak]]
    if {$peak <= 0} {
        error "the tank shows no positive resistance"
    }
    if {$at == [lindex [dict get $data frequency] 0] || $at == [lindex [dict get $data frequency] end]} {
        error "the tank's resistance peaks at the end of the sweep ([format %.4g $at] Hz)"
    }
    return [list $peak $at]
}

proc model::tank_impedance {band vctrl} {
    hokan::run tank [tank_impedance_deck $band $vctrl]
    return [peak_resistance [file join [hokan::workdir] tank.dat]]
}

# detector, pump and filter

# one rising edge of a clock, given at its mid-point, as pwl points
proc model::edge_points {time level_before level_after} {
    variable pump_edge
    set half [expr {$pump_edge / 2}]
    return [list [format %.5e [expr {$time - $half}]] $level_before [format %.5e [expr {$time + $half}]] $level_after]
}

# reference clock with its rising edges at the given times, high for half a period
proc model::reference_source {edges} {
    variable fref
    set half [expr {0.5 / $fref}]
    set points [list 0 0]
    foreach time $edges {
        lappend points {*}[edge_points $time 0 "{vdd}"] {*}[edge_points [expr {$time + $half}] "{vdd}" 0]
    }
    return "pwl([join $points])"
}

# the detector's clock at twice the reference; fb rises on every second edge
proc model::clock_edge {index} {
    variable fref
    return [expr {0.5e-9 + $index / (2.0 * $fref)}]
}

# the detector, pump, filter and varactor load as pll_core joins them; preset holds the
# detector in reset and vcp at the control voltage until a nanosecond before the first
# reference edge, as the controller releases the loop, because the detector's operating
# point may otherwise start it with a pulse asserted
proc model::pump_circuit {code ref_edges control c3} {
    variable pump_edge
    variable pump_source_ohm
    variable fref
    set clock_period [expr {0.5 / $fref}]
    set release [expr {[lindex $ref_edges 0] - 1e-9}]
    # a 1 GOhm shunt on every node gives the dynamic divider flops an operating point at
    # once; without it ngspice stepped gmin and then the sources for seconds a run
    set text ".option klu rshunt=1e9
vdd vdd 0 {vdd}
rpd_n vdd pd_n 1k
vpreset preset_source 0 pwl(0 {vdd} [format %.5e $release] {vdd} [format %.5e [expr {$release + $pump_edge}]] 0)
rpreset preset_source preset 1k
vvref vref 0 $control
[code_sources icp 3 [list 0 $code]]
xbias vdd 0 pd_n ib_cp ib_vco ib_ilfd ib_buf ib_amp vref_bias bias_gen
* the oscillator section's bias inputs
xvco_load ib_vco ib_vco 0 0 sg13_lv_nmos w=2u l=0.5u
xilfd_load ib_ilfd ib_ilfd 0 0 sg13_lv_nmos w=2u l=1u
xbuf_load ib_buf ib_buf 0 0 sg13_lv_nmos w=2u l=0.5u
cw_ib_cp ib_cp 0 22f
cw_ib_amp ib_amp 0 22f
vref_source ref_source 0 [reference_source $ref_edges]
rref ref_source ref $pump_source_ohm
vclock clock_source 0 pulse(0 {vdd} [format %.4e [expr {[clock_edge 0] - $pump_edge / 2}]] $pump_edge $pump_edge [format %.4e [expr {$clock_period / 2 - $pump_edge}]] [format %.4e $clock_period])
rclock clock_source clock $pump_source_ohm
xdiv vdd 0 clock 0 fbb fb tspc_div2
cw_clock clock 0 3f
xpfd vdd 0 ref fb preset up upb dn dnb refb pfd
xcp vdd 0 up upb dn dnb icp2 icp1 icp0 preset vref ib_cp ib_amp vcp_sense zero cp
vsense vcp_sense vcp 0
xfilter vcp vctrl 0 zero loop_filter
* loads and wires as in pll_core; at vctrl the measured C3, which holds the wires there
cw_up up 0 4f
cw_upb upb 0 4f
cw_dn dn 0 4f
cw_dnb dnb 0 4f
cw_vcp vcp 0 12f
cvaractors vctrl 0 [format %.4g $c3]
cw_fb fb 0 8f
xfb_half vdd 0 fb 0 fb_half fb_halfb tspc_div2
cw_fb_half fb_half 0 12f
xref_half vdd 0 refb 0 clk_logic clk_logicb tspc_div2
cw_refb refb 0 4f
cw_clk_logic clk_logic 0 12f
[join [hokan::lock_det_lines] \n]
.ic v(vcp)=$control v(vctrl)=$control v(zero)=$control
[divider_start]"
    return $text
}

# the fb divider starts with fb high, so that it falls on the first clock edge and rises on
# the second; the first run of a sweep then needs no more than one clock period before it
proc model::divider_start {} {
    set vdd [hokan::need_env SIGNOFF_VDD]
    return ".ic v(xdiv.n3)=0 v(xdiv.a)=$vdd v(xdiv.b)=$vdd v(fb)=$vdd"
}

# ngspice only warns about an initial condition on a missing node
proc model::run_checked {name text} {
    set output [hokan::run $name $text]
    if {[regexp -line {^.*IC on non-existent node.*$} $output line]} {
        error "ngspice $name: [string trim $line]"
    }
    return $output
}

# expected fb edge of a cycle: the tspc_div2 turns on every second clock edge, from
# edge 1 + parity on
proc model::fb_edge {cycle parity delay} {
    return [expr {[clock_edge [expr {1 + 2 * $cycle + $parity}]] + $delay}]
}

# one ngspice run of the detector and pump with one phase a cycle, one transient for each
# control voltage; returns the data file of each
proc model::pump_run {name code controls c3 phases parity delay vectors} {
    variable pump_step
    set edges {}
    set cycle 0
    foreach phase $phases {
        lappend edges [expr {[fb_edge $cycle $parity $delay] - $phase}]
        incr cycle
    }
    set stop [expr {[lindex $edges end] + 4.5e-9}]
    set lines [list "set num_threads=1" "set wr_singlescale" "set wr_vecnames"]
    set files {}
    foreach control $controls {
        set data [file join [hokan::workdir] [format "%s_%.0fmv.dat" $name [expr {$control * 1000}]]]
        file delete -force $data
        if {[llength $files]} {
            lappend lines "alterparam control=$control" "reset"
        }
        lappend lines "tran [format %.4e [expr {$pump_step / 4}]] [format %.5e $stop] 0 [format %.4e $pump_step]" \
            "wrdata $data $vectors"
        lappend files $data
    }
    run_checked [join [concat $name [lmap control $controls {format %.0fmv [expr {$control * 1000}]}]] _] \
        "[hokan::head "* model bench: detector and pump at [join $controls {, }] V"]
.param control=[lindex $controls 0]
[pump_circuit $code $edges {{control}} $c3]
.control
[join $lines \n]
.endc
.end"
    return $files
}

# rise and fall of the one pulse of a signal within [from, to]
proc model::one_pulse {times values level from to} {
    set rises [inside [measure::crossings $times $values $level rise] $from $to]
    set falls [inside [measure::crossings $times $values $level fall] $from $to]
    if {[llength $rises] != 1 || [llength $falls] != 1 || [lindex $falls 0] <= [lindex $rises 0]} {
        error "expected one pulse between [format %.4g $from] and [format %.4g $to] s, found [llength $rises] rises and [llength $falls] falls"
    }
    return [list [lindex $rises 0] [lindex $falls 0]]
}

# phase (fb edge less ref edge at the detector's inputs) and net charge into vcp of the
# listed reference cycles; each cycle must hold one up and one down pulse that overlap
proc model::cycle_figures {path cycles half} {
    variable fref
    set period [expr {1.0 / $fref}]
    set data [hokan::columns $path]
    foreach name {time v(ref) v(fb) v(up) v(dn) i(vsense)} {
        if {![dict exists $data $name]} {
            error "$path has no column $name"
        }
    }
    set times [dict get $data time]
    set refs [measure::crossings $times [dict get $data v(ref)] $half rise]
    set fbs [measure::crossings $times [dict get $data v(fb)] $half rise]
    set result {}
    foreach cycle $cycles {
        if {$cycle >= [llength $refs]} {
            error "$path holds [llength $refs] reference edges, not [expr {$cycle + 1}]"
        }
        set ref [lindex $refs $cycle]
        set from [expr {$ref - $period / 5}]
        set to [expr {$from + $period}]
        if {$to > [lindex $times end]} {
            error "$path ends inside reference cycle $cycle"
        }
        set near [inside $fbs [expr {$ref - $period / 2}] [expr {$ref + $period / 2}]]
        if {[llength $near] != 1} {
            error "$path has [llength $near] fb edges within half a period of reference edge $cycle"
        }
        lassign [one_pulse $times [dict get $data v(up)] $half $from $to] up_rise up_fall
        lassign [one_pulse $times [dict get $data v(dn)] $half $from $to] dn_rise dn_fall
        if {min($up_fall, $dn_fall) <= max($up_rise, $dn_rise)} {
            error "the up and down pulses of reference cycle $cycle do not overlap"
        }
        set charge [expr {[span_mean $times [dict get $data i(vsense)] $from $to] * ($to - $from)}]
        lappend result [list [expr {[lindex $near 0] - $ref}] $charge]
    }
    return $result
}

# phase at which the charge crosses zero, between the two phases that bracket it;
# the charge must rise with the phase
proc model::zero_phase {phases charges} {
    if {[llength $phases] != [llength $charges] || [llength $phases] < 2} {
        error "zero_phase needs two phases or more, each with a charge"
    }
    require_finite "phase sweep" {*}$phases {*}$charges
    set found {}
    for {set i 1} {$i < [llength $phases]} {incr i} {
        set x0 [lindex $phases $i-1]
        set x1 [lindex $phases $i]
        set q0 [lindex $charges $i-1]
        set q1 [lindex $charges $i]
        if {$x1 <= $x0} {
            error "phases must rise ($x0 then $x1)"
        }
        if {$q1 <= $q0} {
            error "the charge falls from $q0 to $q1 C between phases $x0 and $x1 s"
        }
        if {$found eq "" && $q0 <= 0 && $q1 >= 0} {
            set found [expr {$x0 + ($x1 - $x0) * (0.0 - $q0) / ($q1 - $q0)}]
        }
    }
    if {$found eq ""} {
        error "the charge does not cross zero between phases [lindex $phases 0] and [lindex $phases end] s"
    }
    return $found
}

# linear interpolation of y(x) at x, x rising; beyond the ends by at most reach
proc model::interpolate {xs ys x {reach 0.0}} {
    if {[llength $xs] != [llength $ys] || [llength $xs] < 2} {
        error "interpolate needs two points or more"
    }
    require_finite "interpolation" {*}$xs {*}$ys $x
    if {$x < [lindex $xs 0] - $reach || $x > [lindex $xs end] + $reach} {
        error "$x lies outside [lindex $xs 0] to [lindex $xs end]"
    }
    set i 1
    while {$i < [llength $xs] - 1 && $x > [lindex $xs $i]} {
        incr i
    }
    set x0 [lindex $xs $i-1]
    set x1 [lindex $xs $i]
    if {$x1 <= $x0} {
        error "interpolation points must rise ($x0 then $x1)"
    }
    set y0 [lindex $ys $i-1]
    set y1 [lindex $ys $i]
    return [expr {$y0 + ($y1 - $y0) * ($x - $x0) / ($x1 - $x0)}]
}

# the divider's state and delay from its rising fb edges: the clock edge before each,
# and which of the clock edges, odd or even, turns fb on
proc model::timing_from_edges {edges} {
    variable fref
    set clock_period [expr {0.5 / $fref}]
    if {[llength $edges] < 2} {
        error "the divider gave [llength $edges] fb edges, not two or more"
    }
    set delays {}
    set parities {}
    foreach edge $edges {
        set index [expr {int(floor(($edge - [clock_edge 0]) / $clock_period))}]
        if {$index < 0} {
            error "an fb edge at [format %.4g $edge] s comes before the first clock edge"
        }
        lappend delays [expr {$edge - [clock_edge $index]}]
        lappend parities [expr {($index - 1) % 2}]
    }
    if {[llength [lsort -unique $parities]] != 1} {
        error "the divider's fb edges follow both odd and even clock edges"
    }
    return [list [lindex $parities 0] [expr {[tcl::mathop::+ {*}$delays] / [llength $delays]}]]
}

# the divider that makes fb, with its loads and the detector held in preset, from the
# same operating point as the pump decks
proc model::divider_timing {} {
    variable pump_edge
    variable pump_source_ohm
    variable fref
    set clock_period [expr {0.5 / $fref}]
    set stop [expr {[clock_edge 4] + 0.5e-9}]
    set data [file join [hokan::workdir] divider.dat]
    run_checked divider "[hokan::head {* model bench: feedback divider}]
.option klu rshunt=1e9
vdd vdd 0 {vdd}
rpreset vdd preset 1k
rref 0 ref 1k
vclock clock_source 0 pulse(0 {vdd} [format %.4e [expr {[clock_edge 0] - $pump_edge / 2}]] $pump_edge $pump_edge [format %.4e [expr {$clock_period / 2 - $pump_edge}]] [format %.4e $clock_period])
rclock clock_source clock $pump_source_ohm
xdiv vdd 0 clock 0 fbb fb tspc_div2
cw_clock clock 0 3f
cw_fb fb 0 8f
xpfd vdd 0 ref fb preset up upb dn dnb refb pfd
xfb_half vdd 0 fb 0 fb_half fb_halfb tspc_div2
cw_fb_half fb_half 0 12f
[divider_start]
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 5e-12 [format %.5e $stop] 0 19.7e-12
wrdata $data v(fb)
.endc
.end"
    set columns [hokan::columns $data]
    set half [expr {[hokan::need_env SIGNOFF_VDD] / 2.0}]
    set edges [measure::crossings [dict get $columns time] [dict get $columns v(fb)] $half rise]
    lassign [timing_from_edges [lmap edge $edges {expr {$edge > [clock_edge 0] ? $edge : [continue]}}]] parity delay
    note "divider: fb on clock edges of parity $parity, [format %.1f [expr {$delay * 1e12}]] ps behind them"
    return [list $parity $delay]
}

# fb edges less the expected ones, for the listed cycles
proc model::fb_misses {path cycles parity delay} {
    set data [hokan::columns $path]
    foreach name {time v(fb)} {
        if {![dict exists $data $name]} {
            error "$path has no column $name"
        }
    }
    set half [expr {[hokan::need_env SIGNOFF_VDD] / 2.0}]
    set edges [measure::crossings [dict get $data time] [dict get $data v(fb)] $half rise]
    if {[llength $edges] == 0} {
        error "$path shows no fb edge"
    }
    set misses {}
    foreach cycle $cycles {
        set expected [fb_edge $cycle $parity $delay]
        set nearest [lindex $edges 0]
        foreach edge $edges {
            if {abs($edge - $expected) < abs($nearest - $expected)} {
                set nearest $edge
            }
        }
        lappend misses [expr {$nearest - $expected}]
    }
    return $misses
}

# the phase sweep at each control voltage, in one ngspice run: settling cycles, then each
# phase for two cycles; returns the data file of each control voltage and the cycles of
# each phase
proc model::phase_sweep {code controls c3 phases parity delay} {
    variable settle_cycles
    variable cycles_per_phase
    set sequence [lrepeat $settle_cycles [lindex $phases 0]]
    set measured {}
    foreach phase $phases {
        set cycles {}
        for {set i 0} {$i < $cycles_per_phase} {incr i} {
            lappend cycles [llength $sequence]
            lappend sequence $phase
        }
        lappend measured $cycles
    }
    set files [pump_run sweep $code $controls $c3 $sequence $parity $delay "v(ref) v(fb) v(up) v(dn) i(vsense)"]
    return [list $files $measured]
}

# mean phase and charge of each phase's cycles
proc model::sweep_figures {control data measured} {
    set half [expr {[hokan::need_env SIGNOFF_VDD] / 2.0}]
    set result {}
    foreach cycles $measured {
        set pairs [cycle_figures $data $cycles $half]
        set count [llength $pairs]
        lappend result [list [expr {[tcl::mathop::+ {*}[lmap pair $pairs {lindex $pair 0}]] / $count}] \
            [expr {[tcl::mathop::+ {*}[lmap pair $pairs {lindex $pair 1}]] / $count}]]
    }
    note "pump sweep at $control V: [join [lmap pair $result {format {%.1f ps %.2f fC} [expr {[lindex $pair 0] * 1e12}] [expr {[lindex $pair 1] * 1e15}]}] {, }]"
    return $result
}

# charge against phase at every control voltage, on one list of phases; the first
# sweep runs again when its fb edges missed the places that divider_timing gave them by
# more than a quarter of the phase spacing
proc model::pump_sweeps {code c3} {
    variable phases
    variable controls
    variable fref
    lassign [divider_timing] parity delay
    set spacing [expr {([lindex $phases end] - [lindex $phases 0]) / ([llength $phases] - 1)}]
    set clock_period [expr {0.5 / $fref}]
    for {set attempt 0} {1} {incr attempt} {
        lassign [phase_sweep $code 0.6 $c3 $phases $parity $delay] files measured
        set data [lindex $files 0]
        set misses [fb_misses $data [concat {*}$measured] $parity $delay]
        set miss [expr {[tcl::mathop::+ {*}$misses] / [llength $misses]}]
        if {abs($miss) <= $spacing / 4} {
            break
        }
        if {$attempt > 1} {
            error "the fb edges of the pump sweep missed their places by [format %.1f [expr {$miss * 1e12}]] ps after two corrections"
        }
        note "pump sweep: fb edges [format %.1f [expr {$miss * 1e12}]] ps from their places, run again"
        # a miss of about a clock period is the divider's other state
        if {abs($miss) > $clock_period / 2} {
            set parity [expr {1 - $parity}]
            set miss [expr {$miss - ($miss > 0 ? 1 : -1) * $clock_period}]
        }
        set delay [expr {$delay + $miss}]
    }
    set rows [dict create 0.6 [sweep_figures 0.6 $data $measured]]
    set others [lmap control $controls {expr {$control != 0.6 ? $control : [continue]}}]
    lassign [phase_sweep $code $others $c3 $phases $parity $delay] files measured
    foreach control $others data $files {
        dict set rows $control [sweep_figures $control $data $measured]
    }

    # one list of phases for every row: their mean, each row interpolated onto it
    set common {}
    for {set i 0} {$i < [llength $phases]} {incr i} {
        set sum 0.0
        foreach control $controls {
            set sum [expr {$sum + [lindex [dict get $rows $control] $i 0]}]
        }
        lappend common [expr {$sum / [llength $controls]}]
    }
    set charges {}
    foreach control $controls {
        set row [dict get $rows $control]
        set own [lmap pair $row {lindex $pair 0}]
        set row_charges [lmap pair $row {lindex $pair 1}]
        lappend charges [lmap phase $common {interpolate $own $row_charges $phase 2e-12}]
    }
    set zeros [lmap row $charges {zero_phase $common $row}]
    return [dict create phase_s $common charge_c $charges zeros $zeros parity $parity delay $delay]
}

# injection-locked divider

# the ilfd alone with its first divider, injected in antiphase on inj and injb by sines
# with the vco tank's swing, common mode and impedance; code_changes and
# frequency_changes are lists of (time, value), the latter's phase laid out up to stop
proc model::ilfd_circuit {title band vctrl source code_changes frequency_changes stop} {
    variable ilfd_kick
    variable oscillator_nodeset
    lassign $source amplitude common resistance
    return "[hokan::head "* $title" spice/coil.spice spice/coil_ilfd.spice]
.option klu
[ilfd_nodeset $oscillator_nodeset]
vdd vdd 0 {vdd}
rpd_n vdd pd_n 1k
[code_sources band 4 [list 0 $band]][code_sources offset 5 $code_changes]
vcontrol vcp 0 $vctrl
xfilter vcp vctrl 0 zero loop_filter
cw_vctrl vctrl 0 15f
xbias vdd 0 pd_n ib_cp ib_vco ib_ilfd ib_buf ib_amp vref bias_gen
xcp_load ib_cp ib_cp 0 0 sg13_lv_nmos w=2u l=1u
xamp_load ib_amp ib_amp 0 0 sg13_lv_nmos w=2u l=1u
xvco_load ib_vco ib_vco 0 0 sg13_lv_nmos w=2u l=0.5u
xbuf_load ib_buf ib_buf 0 0 sg13_lv_nmos w=2u l=0.5u
* the input phase in radians, piecewise linear so that a frequency step keeps it continuous
vphase phase 0 [phase_source $frequency_changes $stop]
btank_p tank_p 0 v = [format %.5g $common] + [format %.5g $amplitude] * sin(v(phase))
btank_n tank_n 0 v = [format %.5g $common] - [format %.5g $amplitude] * sin(v(phase))
rsource_p tank_p inj [format %.4g $resistance]
rsource_n tank_n injb [format %.4g $resistance]
xilfd vdd 0 itankp itankn inj injb vctrl band3 band2 band1 band0
+ offset4 offset3 offset2 offset1 offset0 ib_ilfd pd_n iout ioutb ilfd_core
xcoil_ilfd itankp itankn vdd coil_ilfd
cw_iout iout 0 4f
cw_ioutb ioutb 0 3f
xdiv1 vdd 0 iout 0 div1 div1b tspc_div2
cw_div1 div1 0 3f
ikick_ilfd itankp itankn pwl(0 0 10p $ilfd_kick 110p $ilfd_kick 120p 0)"
}

# the oscillator's operating point as .nodeset lines of the ilfd decks, whose operating
# point otherwise takes about 860 iterations of gmin stepping; the ilfd, its coil and its
# flop move up from pll_osc, and nodes that the ilfd decks lack are left out
proc model::ilfd_nodeset {lines} {
    set top {vdd pd_n vcp vctrl zero vref ib_cp ib_vco ib_ilfd ib_buf ib_amp itankp itankn iout
        band3_drive band3 band2_drive band2 band1_drive band1 band0_drive band0
        offset4_drive offset4 offset3_drive offset3 offset2_drive offset2 offset1_drive offset1
        offset0_drive offset0}
    set renamed {xosc.ioutb ioutb xosc.div1 div1 div1 div1b}
    set result {}
    foreach line [split $lines \n] {
        if {[string trim $line] eq ""} {
            continue
        }
        if {![regexp {^\.nodeset v\(([^()\s]+)\)=(\S+)$} $line - node value] || ![finite $value]} {
            error "not an oscillator .nodeset line: $line"
        }
        if {[dict exists $renamed $node]} {
            set node [dict get $renamed $node]
        } elseif {[regexp {^xosc\.((?:xilfd|xcoil_ilfd|xdiv1)\..+)$} $node - inner]} {
            set node $inner
        } elseif {$node ni $top && ![regexp {^(?:xbias|xfilter)\.} $node]} {
            continue
        }
        lappend result ".nodeset v($node)=$value"
    }
    return [join $result \n]
}

proc model::ilfd_deck {title band vctrl source code_changes frequency_changes stop step data} {
    return "[ilfd_circuit $title $band $vctrl $source $code_changes $frequency_changes $stop]
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(iout)
tran [format %.4e $step] [format %.5e $stop] 0 [format %.4e $step]
wrdata $data v(iout)
.endc
.end"
}

# input phase at time t of a frequency plan (time, frequency, time, frequency, ...)
proc model::input_phase {changes t} {
    set phase 0.0
    set previous 0.0
    set frequency [lindex $changes 1]
    foreach {time next} [lrange $changes 2 end] {
        if {$t < $time} {
            break
        }
        set phase [expr {$phase + 2 * acos(-1) * $frequency * ($time - $previous)}]
        set previous $time
        set frequency $next
    }
    return [expr {$phase + 2 * acos(-1) * $frequency * ($t - $previous)}]
}

proc model::phase_source {changes stop} {
    set points [list 0 0]
    foreach time [concat [lmap {time value} [lrange $changes 2 end] {set time}] [list $stop]] {
        lappend points [format %.6e $time] [format %.12e [input_phase $changes [format %.6e $time]]]
    }
    return "pwl([join $points])"
}

# lock state and count of the ilfd output over [from, to] against half the input;
# locked when its mean frequency lies within ratio_limit of half the input's, and the
# count is what the sequencer's window would read at that mean frequency
proc model::ilfd_state {times output changes from to} {
    variable ratio_limit
    variable count_window
    set half [expr {[hokan::need_env SIGNOFF_VDD] / 2.0}]
    set edges [inside [measure::crossings $times $output $half rise] $from $to]
    if {[llength $edges] < 3} {
        error "the ilfd output has [llength $edges] edges between [format %.4g $from] and [format %.4g $to] s"
    }
    set first [lindex $edges 0]
    set last [lindex $edges end]
    set span [expr {$last - $first}]
    set rate [expr {([llength $edges] - 1) / $span}]
    set reference [expr {([input_phase $changes $last] - [input_phase $changes $first]) / (4 * acos(-1) * $span)}]
    set ratio [expr {$rate / $reference}]
    set locked [expr {abs($ratio - 1) < $ratio_limit}]
    set count [expr {$locked ? 2 * $count_window : int(floor(2 * $count_window * $ratio))}]
    return [dict create locked $locked count $count ratio $ratio]
}

# the sequencer's plateau: the longest run of codes whose counts lie within 1 of each
# other and which holds the lock count; of two equal runs the lower stands; returns the
# first and last index into the list, or nothing
proc model::plateau {counts target} {
    if {[llength $counts] == 0} {
        error "no counts"
    }
    foreach count $counts {
        if {![string is integer -strict $count]} {
            error "a count is not an integer: $count"
        }
    }
    set best {}
    set total [llength $counts]
    for {set low 0} {$low < $total} {incr low} {
        set least [lindex $counts $low]
        set most $least
        set high $low
        while {$high + 1 < $total} {
            set next [lindex $counts $high+1]
            if {max($most, $next) - min($least, $next) > 1} {
                break
            }
            set least [expr {min($least, $next)}]
            set most [expr {max($most, $next)}]
            incr high
        }
        if {$target ni [lrange $counts $low $high]} {
            continue
        }
        if {$best eq "" || $high - $low > [lindex $best 1] - [lindex $best 0]} {
            set best [list $low $high]
        }
    }
    return $best
}

# a code joins the plateau when its count lies within 1 of all of the plateau's
proc model::joins {plateau_counts count} {
    set all [concat $plateau_counts [list $count]]
    return [expr {[tcl::mathfunc::max {*}$all] - [tcl::mathfunc::min {*}$all] <= 1}]
}

# one bisection step of a plateau edge between an inside and an outside code;
# returns the code to try next, or nothing when they are adjacent
proc model::bisection_code {inside outside} {
    if {abs($outside - $inside) <= 1} {
        return {}
    }
    return [expr {($inside + $outside) / 2}]
}

# time a code needs after a change: longer where offset bit 3 or 4 turns on
proc model::code_settle {from to} {
    variable code_time
    variable slow_code_time
    foreach bit {3 4} {
        if {(($from >> $bit) & 1) && !(($to >> $bit) & 1)} {
            return $slow_code_time
        }
    }
    return $code_time
}

# one ilfd run stepping through codes at one input frequency; returns each code's state
proc model::code_run {band vctrl source frequency name codes} {
    variable ilfd_start
    variable judge_time
    variable ilfd_step
    set changes {}
    set windows {}
    set time 0.0
    set previous {}
    foreach code $codes {
        set hold [expr {$previous eq "" ? $ilfd_start : [code_settle $previous $code]}]
        lappend changes $time $code
        set time [expr {$time + $hold}]
        lappend windows [list [expr {$time - $judge_time}] $time]
        set previous $code
    }
    set data [file join [hokan::workdir] $name.dat]
    file delete -force $data
    set plan [list 0 $frequency]

    # a fresh transient in the ilfd session, as from a deck of its own
    ilfd_session $band $vctrl $source $frequency
    ilfd_sources $changes $plan $time
    session_command ilfd "delete all"
    session_command ilfd "tran [format %.4e $ilfd_step] [format %.5e $time] 0 [format %.4e $ilfd_step]"
    session_command ilfd "wrdata $data v(iout)"
    set columns [hokan::columns $data]
    set states {}
    foreach code $codes window $windows {
        set state [ilfd_state [dict get $columns time] [dict get $columns v(iout)] $plan {*}$window]
        dict set state code $code
        lappend states $state
    }
    note "ilfd codes: [join [lmap state $states {format {%d %s} [dict get $state code] [expr {[dict get $state locked] ? "locked" : [dict get $state count]}]}] {, }]"
    return $states
}

# the sequencer's offset trim: every fourth code, the plateau of their counts, each of its
# edges bisected, and the centre of the plateau, with the lowest and highest code that
# counted exactly the lock count; run_codes is a command prefix that takes a run name and
# a list of codes and returns their states
proc model::trim {run_codes} {
    variable count_window
    set target [expr {2 * $count_window}]
    set fourth {0 4 8 12 16 20 24 28}
    set counts [dict create]
    foreach state [{*}$run_codes ilfd_sweep $fourth] {
        dict set counts [dict get $state code] [dict get $state count]
    }
    set found [plateau [lmap code $fourth {dict get $counts $code}] $target]
    if {$found eq ""} {
        error "no offset code of every fourth holds the lock count: [dict values $counts]"
    }
    lassign $found first last
    set low [lindex $fourth $first]
    set high [lindex $fourth $last]
    set members [lmap code $fourth {expr {$code >= $low && $code <= $high ? [dict get $counts $code] : [continue]}}]

    # both edges are bisected side by side, one run a step
    set edges [dict create low [list $low [expr {$low - 4}]] high [list $high [expr {$high + 4}]]]
    for {set round 1} {1} {incr round} {
        set tries {}
        dict for {side pair} $edges {
            lassign $pair inside outside
            set code [bisection_code $inside $outside]
            if {$code ne "" && $code >= 0 && $code <= 31} {
                lappend tries $side $code
            } elseif {$code ne ""} {
                dict set edges $side [list $inside $code]
            }
        }
        if {[llength $tries] == 0} {
            break
        }
        set states [{*}$run_codes ilfd_edges_$round [dict values $tries]]
        foreach {side code} $tries state $states {
            lassign [dict get $edges $side] inside outside
            dict set counts $code [dict get $state count]
            if {[joins $members [dict get $state count]]} {
                lappend members [dict get $state count]
                dict set edges $side [list $code $outside]
            } else {
                dict set edges $side [list $inside $code]
            }
        }
    }
    set low [lindex [dict get $edges low] 0]
    set high [lindex [dict get $edges high] 0]

    # the codes that counted exactly the lock count, for the lock-edge search's guess
    set held [lsort -integer [dict keys [dict filter $counts value $target]]]
    return [dict create low $low high $high code [expr {($low + $high + 1) / 2}] \
        held_low [lindex $held 0] held_high [lindex $held end]]
}

# lowest and highest input frequencies that still lock at one code: for each side the
# input holds the trimmed point, which must lock, then jumps to two steps inside the edge
# that the span of codes from low to high suggests and steps outward, and the edge is the
# last step of the locked steps from the first; a side whose first step fails runs again
# four steps further in, and one whose steps all lock runs again from two steps inside
# its last, since a jump close to the edge pulls in slowly; run_edge is a command prefix
# that takes a run name and a dict of the first step of each side, and returns a dict of
# each side's steps and lock states
proc model::lock_edges {run_edge frequency code low high} {
    variable offset_fraction
    variable edge_step
    variable edge_levels
    set first [dict create]
    foreach side {low high} width [list [expr {$high - $code}] [expr {$code - $low}]] {
        set guess [expr {int(round($offset_fraction * ($width + 0.5) / $edge_step))}]
        dict set first $side [expr {max(1, $guess - 2)}]
    }
    set found [dict create]
    for {set attempt 0} {[dict size $first] > 0} {incr attempt} {
        if {$attempt > 5} {
            error "no lock edge found in six runs at code $code"
        }
        dict for {side levels} [{*}$run_edge lock_edges_$attempt $first] {
            set start [dict get $first $side]
            if {![lindex $levels 0 1]} {
                if {$start == 1} {
                    error "the ilfd does not lock [expr {100 * $edge_step}] % from its trimmed input on the $side side"
                }
                dict set first $side [expr {max(1, $start - 4)}]
                continue
            }
            set last {}
            foreach level $levels {
                if {![lindex $level 1]} {
                    break
                }
                set last [lindex $level 0]
            }
            if {$last == [lindex $levels end 0]} {
                dict set first $side [expr {max(1, $last - 2)}]
                continue
            }
            set sign [expr {$side eq "low" ? -1 : 1}]
            dict set found $side [expr {$frequency * (1 + $sign * $last * $edge_step)}]
            dict unset first $side
        }
    }
    return [list [dict get $found low] [dict get $found high]]
}

# one run of lock_edges: for each side in turn, the trimmed input and then the side's
# steps outward
proc model::edge_run {band vctrl source frequency code name first} {
    variable ilfd_start
    variable jump_time
    variable frequency_time
    variable judge_time
    variable edge_step
    variable edge_levels
    variable ilfd_step
    set plan {}
    set time 0.0
    set windows {}
    dict for {side start} $first {
        lappend plan $time $frequency
        set time [expr {$time + $ilfd_start}]
        lappend windows [list centre 0 [expr {$time - $judge_time}] $time]
        set sign [expr {$side eq "low" ? -1 : 1}]
        for {set i 0} {$i < $edge_levels} {incr i} {
            set steps [expr {$start + $i}]
            lappend plan $time [expr {$frequency * (1 + $sign * $steps * $edge_step)}]
            set time [expr {$time + ($i == 0 ? $jump_time : $frequency_time)}]
            lappend windows [list $side $steps [expr {$time - $judge_time}] $time]
        }
    }
    set data [file join [hokan::workdir] $name.dat]
    hokan::run $name [ilfd_deck "model bench: ilfd lock edges at code $code" $band $vctrl $source \
        [list 0 $code] $plan $time $ilfd_step $data]
    set columns [hokan::columns $data]
    set result [dict create]
    foreach window $windows {
        lassign $window side steps from to
        set locked [dict get [ilfd_state [dict get $columns time] [dict get $columns v(iout)] $plan $from $to] locked]
        if {$side eq "centre"} {
            if {!$locked} {
                error "the ilfd does not lock at its trimmed code $code and [format %.6g $frequency] Hz"
            }
            continue
        }
        dict lappend result $side [list $steps $locked]
    }
    dict for {side levels} $result {
        note "ilfd $side side, steps of [expr {100 * $edge_step}] % locked: [join [lmap level $levels {format %d:%d {*}$level}] {, }]"
    }
    return $result
}

# ngspice sessions: ngspice held open on a pipe, so that one transient stops, takes new
# inputs and goes on from where it stopped

proc model::session_open {name text} {
    variable sessions
    lassign [hokan::session_start $name $text] channel log
    dict set sessions $name [dict create channel $channel log $log time 0.0 index 0 running 0]
    session_command $name "set num_threads=1"
    session_command $name "set wr_singlescale"
    session_command $name "set wr_vecnames"
}

# one command and its output, read up to an echoed mark; any error that ngspice reports
# stops the bench
proc model::session_command {name text} {
    variable sessions
    hokan::session_send $name [dict get $sessions $name channel] [dict get $sessions $name log] $text \
        {(?i)error|fatal|timestep too small|aborted|no such|not found|unknown}
}

proc model::session_value {name expression} {
    foreach line [session_command $name "print $expression"] {
        if {[regexp {=\s*(\S+)\s*$} $line - value] && [finite $value]} {
            return $value
        }
    }
    error "ngspice $name printed no value for $expression"
}

# run the transient on to until, then stop
proc model::session_run {name until step horizon} {
    variable sessions
    if {$until >= $horizon} {
        error "session $name would run past [format %.4g $horizon] s"
    }
    session_command $name "delete all"
    session_command $name "stop when time > $until"
    if {[dict get $sessions $name running]} {
        set output [session_command $name resume]
    } else {
        set output [session_command $name "tran [format %.4e $step] [format %.5e $horizon] 0 [format %.4e $step]"]
        dict set sessions $name running 1
    }
    if {[lsearch -glob $output "*condition met*"] < 0} {
        error "ngspice $name did not stop at [format %.4g $until] s"
    }
    set index [expr {int([session_value $name "length(time)"]) - 1}]
    dict set sessions $name index $index
    dict set sessions $name time [session_value $name "time\[$index\]"]
    return [dict get $sessions $name time]
}

# time and the named vectors from point from to the present, under their own names
proc model::session_window {name from vectors} {
    variable sessions
    set to [dict get $sessions $name index]
    if {$to - $from < 2} {
        error "session $name has no window from point $from"
    }
    session_command $name "let wtime = time\[$from,$to\]"
    set written {}
    set index 0
    foreach vector $vectors {
        session_command $name "let w$index = $vector\[$from,$to\]"
        session_command $name "setscale w$index wtime"
        lappend written w$index
        incr index
    }
    set file [file join [hokan::workdir] $name.window.dat]
    file delete -force $file
    session_command $name "wrdata $file [join $written]"
    set data [hokan::columns $file]
    set result [dict create time [dict get $data wtime]]
    set index 0
    foreach vector $vectors {
        if {![dict exists $data w$index]} {
            error "$file has no column for $vector"
        }
        dict set result $vector [dict get $data w$index]
        incr index
    }
    return $result
}

# the session's ngspice is ended and waited for, so that its cpu time counts
proc model::session_close {name} {
    variable sessions
    if {![dict exists $sessions $name]} {
        return
    }
    set channel [dict get $sessions $name channel]
    set log [dict get $sessions $name log]
    catch {puts $channel quit}
    catch {flush $channel}
    catch {
        while {[gets $channel line] >= 0} {
            puts $log $line
        }
    }
    set status [catch {close $channel} message]
    close $log
    dict unset sessions $name
    if {$status} {
        error "ngspice $name ended badly: $message"
    }
}

# the ilfd in one session for the trim and the lock edges; the step keeps 50 a period up to
# ilfd_reach above the injected frequency, and no input above that is taken
proc model::ilfd_open {band vctrl source frequency code} {
    variable ilfd
    variable sessions
    variable ilfd_step
    variable ilfd_reach
    variable ilfd_horizon
    variable steps_per_period
    set highest [expr {$frequency * (1 + $ilfd_reach)}]
    set step [expr {min($ilfd_step, 1.0 / ($steps_per_period * $highest))}]
    set plan [list 0 $frequency]
    set key [list $band $vctrl $source $frequency]
    if {[dict exists $sessions ilfd] && [dict get $ilfd key] eq $key} {
        # the trim's session: the next transient starts afresh from the new inputs
        ilfd_sources [list 0 $code] $plan $ilfd_horizon
        foreach {name value} {running 0 time 0.0 index 0} {
            dict set sessions ilfd $name $value
        }
    } else {
        ilfd_close
        session_open ilfd "[ilfd_circuit "model bench: ilfd trim and lock edges" $band $vctrl $source \
            [list 0 $code] $plan $ilfd_horizon]\n.end"
        session_command ilfd "save v(iout)"
    }
    set ilfd [dict create key $key code $code plan $plan highest $highest step $step centre $frequency]
}

# the ilfd session for the trim's runs, opened by the first and kept for the lock edges,
# which close it, so that the kit's models are read once (0.5 to 0.8 CPU-seconds a deck)
proc model::ilfd_session {band vctrl source frequency} {
    variable ilfd
    variable sessions
    if {![dict exists $sessions ilfd] || [dict get $ilfd key] ne [list $band $vctrl $source $frequency]} {
        ilfd_open $band $vctrl $source $frequency 0
    }
}

# offset code and input phase of the session's next transient, laid out up to stop as in
# a deck of their own
proc model::ilfd_sources {code_changes frequency_changes stop} {
    set vdd [hokan::need_env SIGNOFF_VDD]
    for {set bit 4} {$bit >= 0} {incr bit -1} {
        session_command ilfd "alter @voffset$bit\[pwl\] = \[ [join [code_points $code_changes $bit $vdd]] \]"
    }
    set points [regexp -all -inline {[^ ()]+} [string range [phase_source $frequency_changes $stop] 3 end]]
    session_command ilfd "alter @vphase\[pwl\] = \[ [join $points] \]"
}

proc model::ilfd_close {} {
    session_close ilfd
}

# a new offset code from now, with edges as from a logic driver
proc model::ilfd_code {code} {
    variable ilfd
    variable sessions
    variable code_edge
    set vdd [hokan::need_env SIGNOFF_VDD]
    set old [dict get $ilfd code]
    set start [expr {[dict get $sessions ilfd time] + 1e-12}]
    foreach bit {4 3 2 1 0} before [bits $old 5] after [bits $code 5] {
        if {$before != $after} {
            session_command ilfd "alter @voffset$bit\[pwl\] = \[ 0 [expr {$before * $vdd}] [format %.6e $start] [expr {$before * $vdd}] [format %.6e [expr {$start + $code_edge}]] [expr {$after * $vdd}] \]"
        }
    }
    dict set ilfd code $code
}

# a new injected frequency from now, the input's phase carried on
proc model::ilfd_input {frequency} {
    variable ilfd
    variable sessions
    variable ilfd_horizon
    if {$frequency > [dict get $ilfd highest] * (1 + 1e-9)} {
        error "[format %.6g $frequency] Hz lies above the [format %.6g [dict get $ilfd highest]] Hz that the ilfd session's step allows"
    }
    set plan [dict get $ilfd plan]
    lappend plan [expr {[dict get $sessions ilfd time] + 1e-12}] $frequency
    set points [regexp -all -inline {[^ ()]+} [string range [phase_source $plan $ilfd_horizon] 3 end]]
    session_command ilfd "alter @vphase\[pwl\] = \[ [join $points] \]"
    dict set ilfd plan $plan
}

# hold the present inputs for a time and return the lock state over its last judge_time
proc model::ilfd_hold {duration} {
    variable ilfd
    variable sessions
    variable judge_time
    variable ilfd_horizon
    set step [dict get $ilfd step]
    set now [dict get $sessions ilfd time]
    set from [session_run ilfd [expr {$now + $duration - $judge_time}] $step $ilfd_horizon]
    set mark [dict get $sessions ilfd index]
    set to [session_run ilfd [expr {$now + $duration}] $step $ilfd_horizon]
    set window [session_window ilfd $mark {v(iout)}]
    return [ilfd_state [dict get $window time] [dict get $window v(iout)] [dict get $ilfd plan] $from $to]
}

# the steps of lock_edges in the session, each side from its first step outward up to its
# first step that does not lock; the session's fresh start goes straight to the first
# side's first step, and every later side starts from the trimmed code at the centre
# frequency, which must lock, because a jump from an unlocked edge does not pull in
proc model::session_edges {code name first} {
    variable ilfd
    variable sessions
    variable ilfd_start
    variable jump_time
    variable frequency_time
    variable edge_step
    variable edge_levels
    set centre [dict get $ilfd centre]
    set result [dict create]
    dict for {side start} $first {
        set sign [expr {$side eq "low" ? -1 : 1}]
        set fresh [expr {[dict get $sessions ilfd time] == 0}]
        ilfd_code $code
        if {!$fresh} {
            ilfd_input $centre
            if {![dict get [ilfd_hold $ilfd_start] locked]} {
                error "the ilfd does not lock at its trimmed code $code and [format %.6g $centre] Hz"
            }
        }
        for {set i 0} {$i < $edge_levels} {incr i} {
            set steps [expr {$start + $i}]
            ilfd_input [expr {$centre * (1 + $sign * $steps * $edge_step)}]
            if {$i > 0} {
                set hold $frequency_time
            } elseif {$fresh} {
                set hold $ilfd_start
            } else {
                set hold $jump_time
            }
            set locked [dict get [ilfd_hold $hold] locked]
            dict lappend result $side [list $steps $locked]
            if {!$locked} {
                break
            }
        }
        note "ilfd $side side, steps of [expr {100 * $edge_step}] % locked: [join [lmap level [dict get $result $side] {format %d:%d {*}$level}] {, }]"
    }
    return $result
}

# lock edges at the trimmed code in one session, which is closed whatever happens
proc model::ilfd_edges {band vctrl source frequency code trimmed} {
    ilfd_open $band $vctrl $source $frequency $code
    set status [catch {
        lock_edges [list model::session_edges $code] $frequency $code \
            [dict get $trimmed held_low] [dict get $trimmed held_high]
    } result options]
    if {$status} {
        catch {ilfd_close}
        return -options $options $result
    }
    ilfd_close
    return $result
}

# ripple and pump currents

# peak amplitude of the component at frequency over [from, to] of a waveform less the
# straight line between its ends, so that a slow drift of vctrl does not leak into it
proc model::ripple_fundamental {times values frequency from to} {
    measure::check_series $times $values
    set start [interpolate_waveform $times $values $from]
    set end [interpolate_waveform $times $values $to]
    set first [expr {max(0, [index_at $times $from])}]
    set last [expr {min([llength $times] - 1, [index_at $times $to] + 1)}]
    set window_times [lrange $times $first $last]
    set residue [lmap t $window_times v [lrange $values $first $last] {
        expr {$v - $start - ($end - $start) * ($t - $from) / ($to - $from)}
    }]
    return [span_fundamental $window_times $residue $frequency $from $to]
}

proc model::interpolate_waveform {times values t} {
    if {$t < [lindex $times 0] || $t > [lindex $times end]} {
        error "time $t lies outside the waveform"
    }
    set i [expr {max(0, min([index_at $times $t], [llength $times] - 2))}]
    set t0 [lindex $times $i]
    set t1 [lindex $times $i+1]
    set v0 [lindex $values $i]
    set v1 [lindex $values $i+1]
    return [expr {$t1 == $t0 ? $v0 : $v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
}

# vctrl with the detector held at the zero-charge phase: the fref component over the last cycle
proc model::ripple {code control c3 phase parity delay} {
    variable settle_cycles
    variable ripple_cycles
    variable fref
    set period [expr {1.0 / $fref}]
    set data [lindex [pump_run ripple $code [list $control] $c3 [lrepeat [expr {$settle_cycles + $ripple_cycles}] $phase] \
        $parity $delay "v(ref) v(vctrl)"] 0]
    set columns [hokan::columns $data]
    foreach name {time v(ref) v(vctrl)} {
        if {![dict exists $columns $name]} {
            error "$data has no column $name"
        }
    }
    set times [dict get $columns time]
    set half [expr {[hokan::need_env SIGNOFF_VDD] / 2.0}]
    set refs [measure::crossings $times [dict get $columns v(ref)] $half rise]
    set from [expr {[lindex $refs end] - $period / 5}]
    return [ripple_fundamental $times [dict get $columns v(vctrl)] $fref $from [expr {$from + $period}]]
}

# pump currents as the loop sees them: the pump idles with both currents in its dummy node,
# then takes an up pulse, and a down pulse takes over in the up pulse's reset overlap, as
# a cycle with fb early follows one with fb late; vcp is held through 1 Ohm, and each
# current is read inside its own pulse as pump::held reads it
proc model::current_plan {} {
    variable current_start
    variable current_width
    variable current_overlap
    variable current_window
    set up $current_start
    set down [expr {$up + $current_width - $current_overlap}]
    lassign $current_window from to
    return [dict create \
        up [list $up [expr {$up + $current_width}]] \
        down [list $down [expr {$down + $current_width}]] \
        up_window [list [expr {$up + $from}] [expr {$up + $to}]] \
        down_window [list [expr {$down + $from}] [expr {$down + $to}]] \
        stop [expr {$down + $to + 0.05e-9}]]
}

# switch drive of the current runs: each pulse asserts its own side for its width and the
# other side for the overlap at its end; returns the pwl of up, upb, dn and dnb
proc model::current_switches {plan} {
    variable current_overlap
    variable pump_edge
    lassign [dict get $plan up] up_on up_off
    lassign [dict get $plan down] down_on down_off
    set asserted [dict create \
        up [list [list $up_on $up_off] [list [expr {$down_off - $current_overlap}] $down_off]] \
        dn [list [list [expr {$up_off - $current_overlap}] $up_off] [list $down_on $down_off]]]
    set result [dict create]
    dict for {name spans} $asserted {
        # spans that touch or overlap are one pulse
        set merged {}
        foreach span [lsort -real -index 0 $spans] {
            lassign $span on off
            if {[llength $merged] && $on <= [lindex $merged end 1] + $pump_edge} {
                lset merged end 1 [expr {max([lindex $merged end 1], $off)}]
            } else {
                lappend merged [list $on $off]
            }
        }
        set high {0 0}
        set low [list 0 "{vdd}"]
        foreach span $merged {
            foreach time $span rising {1 0} {
                set a [format %.5e [expr {$time - $pump_edge / 2}]]
                set b [format %.5e [expr {$time + $pump_edge / 2}]]
                lappend high $a [expr {$rising ? 0 : "{vdd}"}] $b [expr {$rising ? "{vdd}" : 0}]
                lappend low $a [expr {$rising ? "{vdd}" : 0}] $b [expr {$rising ? 0 : "{vdd}"}]
            }
        }
        dict set result $name "pwl([join $high])"
        dict set result ${name}b "pwl([join $low])"
    }
    return $result
}

# one operating point for every code and control voltage, because the amplifier that sets
# the up source answers a change of code or of vcp over microseconds; returns the data
# file of each code and control voltage
proc model::current_runs {controls} {
    variable pump_step
    variable current_drive_ohm
    set vdd [hokan::need_env SIGNOFF_VDD]
    set plan [current_plan]
    set switches [current_switches $plan]
    # every operating point here fails its direct Newton iterations and steps gmin, so
    # noopiter goes to gmin stepping at once
    set text "[hokan::head {* model bench: pump currents}]
.option klu noopiter
vdd vdd 0 {vdd}
rpd_n vdd pd_n 1k
rpreset 0 preset 1k
vvref vref 0 dc 0.6
xbias vdd 0 pd_n ib_cp ib_vco ib_ilfd ib_buf ib_amp vref_bias bias_gen
xvco_load ib_vco ib_vco 0 0 sg13_lv_nmos w=2u l=0.5u
xilfd_load ib_ilfd ib_ilfd 0 0 sg13_lv_nmos w=2u l=1u
xbuf_load ib_buf ib_buf 0 0 sg13_lv_nmos w=2u l=0.5u
cw_ib_cp ib_cp 0 22f
cw_ib_amp ib_amp 0 22f
"
    foreach name {up upb dn dnb} {
        append text "v$name ${name}_drive 0 [dict get $switches $name]\nr$name ${name}_drive $name $current_drive_ohm\n"
    }
    foreach name {icp2 icp1 icp0} {
        append text "v$name ${name}_drive 0 dc 0\nr$name ${name}_drive $name 1k\n"
    }
    append text "xcp vdd 0 up upb dn dnb icp2 icp1 icp0 preset vref ib_cp ib_amp cpout hold cp
vsense cpout vcp 0
cw_vcp vcp 0 12f
vhold hold 0 dc 0.6
rhold hold vcp 1
cw_up up 0 4f
cw_upb upb 0 4f
cw_dn dn 0 4f
cw_dnb dnb 0 4f
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(vsense) v(up) v(dn)
"
    set files [dict create]
    for {set code 0} {$code < 8} {incr code} {
        foreach bit {2 1 0} value [bits $code 3] {
            append text "alter vicp$bit dc = [expr {$value * $vdd}]\n"
        }
        foreach control $controls {
            set file [file join [hokan::workdir] [format "current_%d_%.0fmv.dat" $code [expr {$control * 1000}]]]
            file delete -force $file
            append text "alter vhold dc = $control\nalter vvref dc = $control\n"
            append text "tran [format %.4e [expr {$pump_step / 4}]] [format %.4e [dict get $plan stop]] 0 [format %.4e $pump_step]\n"
            append text "wrdata $file i(vsense) v(up) v(dn)\n"
            dict set files $code,$control $file
        }
    }
    append text ".endc\n.end"
    hokan::run currents $text
    return $files
}

# up and down currents of one run, each the mean over its window, which must lie inside
# its own pulse alone
proc model::pulse_currents {path plan half} {
    set data [hokan::columns $path]
    foreach name {time i(vsense) v(up) v(dn)} {
        if {![dict exists $data $name]} {
            error "$path has no column $name"
        }
    }
    set times [dict get $data time]
    set current [dict get $data i(vsense)]
    set result {}
    foreach window {up_window down_window} on {v(up) v(dn)} off {v(dn) v(up)} sign {1 -1} {
        lassign [dict get $plan $window] from to
        if {$to > [lindex $times end]} {
            error "$path ends before its [lindex [split $window _] 0] window"
        }
        foreach name [list $on $off] side {high low} {
            set values [dict get $data $name]
            set crossed [inside [measure::crossings $times $values $half both] $from $to]
            set level [interpolate_waveform $times $values $from]
            if {[llength $crossed] || ($side eq "high") != ($level > $half)} {
                error "$path: $name is not $side from [format %.4g $from] to [format %.4g $to] s"
            }
        }
        lappend result [expr {$sign * [span_mean $times $current $from $to]}]
    }
    return $result
}

# mean of the up and down currents of every code at each control voltage, from the current
# runs' files; returns one row a code
proc model::current_rows {files plan half controls} {
    set rows {}
    for {set code 0} {$code < 8} {incr code} {
        set row {}
        foreach control $controls {
            if {![dict exists $files $code,$control]} {
                error "no current run for code $code at $control V"
            }
            lassign [pulse_currents [dict get $files $code,$control] $plan $half] up down
            if {$up <= 0 || $down <= 0} {
                error "code $code at $control V gives an up current of $up A and a down current of $down A"
            }
            lappend row [expr {0.5 * ($up + $down)}]
        }
        lappend rows $row
    }
    return $rows
}

proc model::pump_currents {} {
    variable controls
    set rows [current_rows [current_runs $controls] [current_plan] [expr {[hokan::need_env SIGNOFF_VDD] / 2.0}] $controls]
    set code 0
    foreach row $rows {
        note "pump currents of code $code: [join [lmap i $row {format %.4f [expr {$i * 1e3}]}] {, }] mA"
        incr code
    }
    return $rows
}

# current into the holding source at each control voltage of a dc sweep, as the former
# held-switch runs wrote it
proc model::held_currents {path controls} {
    set data [hokan::columns $path]
    foreach name {v-sweep i(vhold)} {
        if {![dict exists $data $name]} {
            error "$path has no column $name"
        }
    }
    set sweep [dict get $data v-sweep]
    if {[llength $sweep] != [llength $controls]} {
        error "$path holds [llength $sweep] points, not [llength $controls]"
    }
    foreach value $sweep control $controls {
        if {abs($value - $control) > 1e-6} {
            error "$path was swept at $value V where $control V was expected"
        }
    }
    return [dict get $data i(vhold)]
}

# plant file

# the controller's pump code for each band: "band code" lines, one a band, and comments
proc model::read_icp_table {path} {
    set lines [file_lines $path "icp table"]
    set table [dict create]
    set number 0
    foreach line $lines {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != 2 || ![string is integer -strict [lindex $words 0]] || ![string is integer -strict [lindex $words 1]]} {
            error "$path line $number is not \"band code\": $line"
        }
        lassign $words band code
        if {$band < 0 || $band > 15 || $code < 0 || $code > 7} {
            error "$path line $number holds band $band code $code, outside bands 0 to 15 and codes 0 to 7"
        }
        if {[dict exists $table $band]} {
            error "$path line $number repeats band $band"
        }
        dict set table $band $code
    }
    for {set band 0} {$band < 16} {incr band} {
        if {![dict exists $table $band]} {
            error "$path has no code for band $band"
        }
    }
    return $table
}

# the plant file in the run's folder, from the block runs at the operating band and vctrl;
# frequencies holds a tuning curve over levels for each measured band, search the band
# search's frequency at 0.6 V of each band it ran, and plateau the trim's lowest and
# highest code, both of which the cold start needs
proc model::write_plant {fref divide filter levels frequencies code sweeps currents table band ilfd_code target lock_low lock_high vctrl ripple {search {}} {plateau {}}} {
    variable search_control
    variable controls
    set vco_bands [dict create]
    dict for {measured curve} $frequencies {
        dict set vco_bands $measured [dict create vctrl_v $levels freq_hz $curve]
    }
    set plant [dict create corner [hokan::corner] fref_hz $fref divide $divide filter $filter \
        vco [dict create bands $vco_bands] \
        pump [dict create code $code vcp_v $controls phase_s [dict get $sweeps phase_s] \
            charge_c [dict get $sweeps charge_c] codes {0 1 2 3 4 5 6 7} current_a $currents] \
        icp_table $table \
        ilfd [dict create band $band code $ilfd_code input_hz $target lock_low_hz $lock_low lock_high_hz $lock_high] \
        ripple [dict create vctrl_v $vctrl fundamental_v $ripple] \
        operating_point [dict create band $band vctrl_v $vctrl]]
    if {[dict size $search]} {
        dict set plant search [dict create vctrl_v $search_control freq_hz $search]
    }
    if {[llength $plateau]} {
        lassign $plateau low high
        dict set plant ilfd plateau_low $low
        dict set plant ilfd plateau_high $high
    }
    set path [file join [hokan::workdir] plant.json]
    set fh [open $path w]
    puts $fh [plant_text $plant]
    close $fh
    return $path
}

proc model::json_real {value} {
    if {![finite $value]} {
        error "the plant holds a non-finite number: $value"
    }
    set text [format %.10g $value]
    if {![regexp {[.eE]} $text]} {
        append text .0
    }
    return $text
}

proc model::json_integer {value} {
    if {![string is integer -strict $value]} {
        error "the plant holds $value where an integer belongs"
    }
    return [expr {$value}]
}

proc model::json_list {kind values} {
    return "\[[join [lmap value $values {json_$kind $value}] {, }]\]"
}

proc model::json_string {text} {
    if {![regexp {^[A-Za-z0-9_.+-]*$} $text]} {
        error "the plant holds a string that needs escaping: $text"
    }
    return "\"$text\""
}

# plant.json text from a dict of the measured blocks
proc model::plant_text {plant} {
    foreach key {corner fref_hz divide filter vco pump icp_table ilfd ripple operating_point} {
        if {![dict exists $plant $key]} {
            error "the plant has no $key"
        }
    }
    set filter [dict get $plant filter]
    set pump [dict get $plant pump]
    set ilfd [dict get $plant ilfd]
    set ripple [dict get $plant ripple]
    set operating [dict get $plant operating_point]
    set bands {}
    dict for {band curve} [dict get $plant vco bands] {
        lappend bands "      \"[json_integer $band]\": {\"vctrl_v\": [json_list real [dict get $curve vctrl_v]], \"freq_hz\": [json_list real [dict get $curve freq_hz]]}"
    }
    set plateau ""
    if {[dict exists $ilfd plateau_low]} {
        set plateau ", \"plateau_low\": [json_integer [dict get $ilfd plateau_low]], \"plateau_high\": [json_integer [dict get $ilfd plateau_high]]"
    }
    set search ""
    if {[dict exists $plant search]} {
        set probed {}
        dict for {band frequency} [dict get $plant search freq_hz] {
            lappend probed "\"[json_integer $band]\": [json_real $frequency]"
        }
        set search ",\n  \"search\": \{\"vctrl_v\": [json_real [dict get $plant search vctrl_v]], \"freq_hz\": \{[join $probed {, }]\}\}"
    }
    set codes {}
    dict for {band code} [dict get $plant icp_table] {
        lappend codes "\"[json_integer $band]\": [json_integer $code]"
    }
    set lines [list "\{" \
        "  \"corner\": [json_string [dict get $plant corner]]," \
        "  \"fref_hz\": [json_real [dict get $plant fref_hz]]," \
        "  \"divide\": [json_integer [dict get $plant divide]]," \
        "  \"filter\": \{[join [lmap key {r1_ohm c1_f c2_f r3_ohm c3_f} {string cat "\"$key\": " [json_real [dict get $filter $key]]}] {, }]\}," \
        "  \"vco\": \{" \
        "    \"bands\": \{" \
        [join $bands ",\n"] \
        "    \}" \
        "  \}," \
        "  \"pump\": \{" \
        "    \"code\": [json_integer [dict get $pump code]]," \
        "    \"vcp_v\": [json_list real [dict get $pump vcp_v]]," \
        "    \"phase_s\": [json_list real [dict get $pump phase_s]]," \
        "    \"charge_c\": \[[join [lmap row [dict get $pump charge_c] {json_list real $row}] {, }]\]," \
        "    \"codes\": [json_list integer [dict get $pump codes]]," \
        "    \"current_a\": \[[join [lmap row [dict get $pump current_a] {json_list real $row}] {, }]\]" \
        "  \}," \
        "  \"icp_table\": \{[join $codes {, }]\}," \
        "  \"ilfd\": \{\"band\": [json_integer [dict get $ilfd band]], \"code\": [json_integer [dict get $ilfd code]], [join [lmap key {input_hz lock_low_hz lock_high_hz} {string cat "\"$key\": " [json_real [dict get $ilfd $key]]}] {, }]$plateau\}," \
        "  \"ripple\": \{[join [lmap key {vctrl_v fundamental_v} {string cat "\"$key\": " [json_real [dict get $ripple $key]]}] {, }]\}," \
        "  \"operating_point\": \{\"band\": [json_integer [dict get $operating band]], \"vctrl_v\": [json_real [dict get $operating vctrl_v]]\}$search" \
        "\}"]
    return [join $lines \n]
}

# the model's figures: its corner's name, then "name = number" lines, every one a finite number
proc model::model_figures {output corner} {
    set figures [dict create]
    set echoed {}
    foreach line [split $output \n] {
        if {[string trim $line] eq ""} {
            continue
        }
        if {[regexp {^corner:\s*(\S+)\s*$} $line - name]} {
            set echoed $name
            continue
        }
        if {![regexp {^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$} $line - name value]} {
            error "the model printed a line that is not \"name = number\": $line"
        }
        if {![finite $value]} {
            error "the model printed $name as $value"
        }
        dict set figures $name $value
    }
    if {$echoed ne $corner} {
        error "the model read corner \"$echoed\", not $corner"
    }
    foreach name {pm_deg bandwidth_mhz spur_dbc} {
        if {![dict exists $figures $name]} {
            error "the model printed no $name"
        }
    }
    return $figures
}

proc model::run_model {plant_path} {
    set messages [file join [hokan::workdir] model.err]
    set here [pwd]
    cd $hokan::root
    set status [catch {exec python3 -m model figures $plant_path 2> $messages} output options]
    cd $here
    set fh [open $messages]
    set complaint [string trim [read $fh]]
    close $fh
    if {$status} {
        set errorcode [dict get $options -errorcode]
        set code [expr {[lindex $errorcode 0] eq "CHILDSTATUS" ? [lindex $errorcode end] : $errorcode}]
        error "the model failed on $plant_path (exit status $code): $complaint"
    }
    if {$complaint ne ""} {
        note "the model wrote on stderr: $complaint"
    }
    return [model_figures $output [hokan::corner]]
}

# cold start

# coldstart_us of one run of python3 -m model coldstart, printed exactly once
proc model::coldstart_figure {output} {
    set found [regexp -all -inline -line {^coldstart_us = (\S+)\s*$} $output]
    if {[llength $found] != 2} {
        error "the cold start printed [expr {[llength $found] / 2}] coldstart_us lines, not one"
    }
    set value [lindex $found 1]
    if {![finite $value] || $value <= 0} {
        error "the cold start printed coldstart_us as $value"
    }
    return $value
}

# the longest cold start of a dict of reference and time, and its reference
proc model::worst_coldstart {times} {
    if {[dict size $times] == 0} {
        error "no cold start ran"
    }
    set worst {}
    dict for {fref value} $times {
        require_finite "cold start at $fref Hz" $value
        if {$worst eq "" || $value > [lindex $worst 1]} {
            set worst [list $fref $value]
        }
    }
    return $worst
}

# the controller from power-up at each reference against the plant file; a run that
# does not lock stops the bench
proc model::coldstart {plant_path} {
    variable coldstart_frefs
    set work [file join [hokan::workdir] coldstart]
    set times [dict create]
    set here [pwd]
    cd $hokan::root
    foreach fref $coldstart_frefs {
        set status [catch {exec python3 -m model coldstart $plant_path --fref $fref --work $work 2>@1} output]
        if {$status} {
            cd $here
            error "the cold start at [expr {$fref / 1e6}] MHz failed: [string trim $output]"
        }
        dict set times $fref [coldstart_figure $output]
        note "cold start at [expr {$fref / 1e6}] MHz: [dict get $times $fref] us"
    }
    cd $here
    return $times
}

# figures of the measured blocks

# local gain at the middle of each pair of neighbouring levels, in Hz/V
proc model::local_gains {levels frequencies} {
    if {[llength $levels] != [llength $frequencies] || [llength $levels] < 2} {
        error "local_gains needs two levels or more, each with a frequency"
    }
    require_finite "tuning curve" {*}$levels {*}$frequencies
    set gains {}
    for {set i 1} {$i < [llength $levels]} {incr i} {
        set span [expr {[lindex $levels $i] - [lindex $levels $i-1]}]
        if {$span <= 0} {
            error "levels must rise"
        }
        lappend gains [expr {([lindex $frequencies $i] - [lindex $frequencies $i-1]) / $span}]
    }
    return $gains
}

# smallest and largest local gain over every band, and the largest ratio of largest to
# smallest within one band, with that band
proc model::kvco_figures {levels curves} {
    if {[dict size $curves] == 0} {
        error "no tuning curves"
    }
    set all {}
    set worst {}
    dict for {band frequencies} $curves {
        set gains [local_gains $levels $frequencies]
        set low [measure::worst_low $gains]
        if {$low <= 0} {
            error "band $band does not tune upward everywhere (least local gain [format %.4g $low] Hz/V)"
        }
        set ratio [expr {[measure::worst_high $gains] / $low}]
        if {$worst eq "" || $ratio > [lindex $worst 0]} {
            set worst [list $ratio $band]
        }
        lappend all {*}$gains
    }
    return [dict create kvco_min [measure::worst_low $all] kvco_max [measure::worst_high $all] \
        ratio_max [lindex $worst 0] ratio_band [lindex $worst 1]]
}

# control voltage where a rising tuning curve reaches target, by linear interpolation
proc model::operating_vctrl {levels frequencies target} {
    require_finite "operating point" {*}$levels {*}$frequencies $target
    for {set i 1} {$i < [llength $frequencies]} {incr i} {
        if {[lindex $frequencies $i] <= [lindex $frequencies $i-1]} {
            error "the operating band does not tune upward between [lindex $levels $i-1] and [lindex $levels $i] V"
        }
    }
    if {$target < [lindex $frequencies 0] || $target > [lindex $frequencies end]} {
        error "the operating band does not reach [format %.6g $target] Hz between [lindex $levels 0] and [lindex $levels end] V"
    }
    return [interpolate $frequencies $levels $target]
}

# capacitance at vctrl from the charge that went in between the two windows whose mean
# control voltages bracket v
proc model::bracket_capacitance {windows v} {
    set sorted [lsort -real -index 1 [lmap window $windows {list [dict get $window charge] [dict get $window vctrl]}]]
    for {set i 1} {$i < [llength $sorted]} {incr i} {
        lassign [lindex $sorted $i-1] q0 v0
        lassign [lindex $sorted $i] q1 v1
        if {$v0 <= $v && $v <= $v1} {
            if {$v1 - $v0 < 1e-3} {
                error "the windows around $v V lie too close for a capacitance"
            }
            return [expr {($q1 - $q0) / ($v1 - $v0)}]
        }
    }
    error "no two windows bracket $v V"
}

# slope of the charge against phase between the phases that bracket the zero, in A
proc model::charge_slope {phases charges} {
    set zero [zero_phase $phases $charges]
    for {set i 1} {$i < [llength $phases]} {incr i} {
        if {[lindex $phases $i-1] <= $zero && $zero <= [lindex $phases $i]} {
            return [expr {([lindex $charges $i] - [lindex $charges $i-1]) / ([lindex $phases $i] - [lindex $phases $i-1])}]
        }
    }
    error "no phases bracket the zero at $zero s"
}

# the ilfd's output-referred lock half-range and detuning, in Hz
proc model::ilfd_figures {input low high} {
    require_finite "lock range" $input $low $high
    if {!($low < $input && $input < $high)} {
        error "the injected frequency [format %.6g $input] Hz lies outside its lock range [format %.6g $low] to [format %.6g $high] Hz"
    }
    return [list [expr {($high - $low) / 4.0}] [expr {($input - ($low + $high) / 2.0) / 2.0}]]
}

# a window figure at v, linear between the windows' mean control voltages
proc model::window_value {windows key v} {
    set sorted [lsort -real -index 0 [lmap window $windows {list [dict get $window vctrl] [dict get $window $key]}]]
    return [interpolate [lmap pair $sorted {lindex $pair 0}] [lmap pair $sorted {lindex $pair 1}] $v 0.05]
}

proc model::main {} {
    variable fref
    variable divide
    variable target
    variable levels
    variable controls
    variable cpu
    set cpu {}
    file delete -force [file join [hokan::workdir] progress.log]
    note "corner [hokan::corner]"

    set filter [part filter {measure_filter}]

    # bands and tuning curves
    set search [part band_search {find_bands}]
    set first [dict get $search first]
    set last [dict get $search last]
    set operating [dict get $search operating]
    set bands {}
    for {set band $first} {$band <= $last} {incr band} {
        lappend bands $band
    }
    set curves [part tuning {tuning_curves $bands [dict get $filter r3_ohm]}]
    set frequencies [dict create]
    dict for {band curve} $curves {
        dict set frequencies $band [dict get $curve freq_hz]
    }
    set kvco [kvco_figures $levels $frequencies]
    set vctrl [operating_vctrl $levels [dict get $frequencies $operating] $target]
    set windows [dict get $curves $operating windows]
    set c3 [bracket_capacitance $windows $vctrl]
    set swing [window_value $windows amplitude $vctrl]
    set common [window_value $windows common $vctrl]
    lassign [part tank {tank_impedance $operating $vctrl}] resistance resonance

    # detector and pump at the operating band's code
    set icp_table [read_icp_table [file join $hokan::root model icp_table.txt]]
    set code [dict get $icp_table $operating]
    set sweeps [part pump_sweeps {pump_sweeps $code $c3}]
    set currents [part pump_currents {pump_currents}]
    set zero [interpolate $controls [dict get $sweeps zeros] $vctrl]
    set fundamental [part ripple {ripple $code $vctrl $c3 $zero [dict get $sweeps parity] [dict get $sweeps delay]}]

    # ilfd at the operating point
    set source [list $swing $common $resistance]
    set trimmed [part ilfd_trim {trim [list model::code_run $operating $vctrl $source $target]}]
    set ilfd_code [dict get $trimmed code]
    lassign [part ilfd_edges {ilfd_edges $operating $vctrl $source $target $ilfd_code $trimmed}] lock_low lock_high
    lassign [ilfd_figures $target $lock_low $lock_high] half_range detuning

    # plant and model
    dict set filter c3_f $c3
    set plant_path [write_plant $fref $divide $filter $levels $frequencies $code $sweeps $currents \
        $icp_table $operating $ilfd_code $target $lock_low $lock_high $vctrl $fundamental \
        [dict get $search table] [list [dict get $trimmed low] [dict get $trimmed high]]]
    set figures [part model {run_model $plant_path}]
    set coldstart [part coldstart {coldstart $plant_path}]

    dict for {name value} $figures {
        puts "$name = $value"
    }
    puts [format "kvco_min_mhz_v = %.1f" [expr {[dict get $kvco kvco_min] / 1e6}]]
    puts [format "kvco_max_mhz_v = %.1f" [expr {[dict get $kvco kvco_max] / 1e6}]]
    puts [format "kvco_ratio_max = %.3f" [dict get $kvco ratio_max]]
    puts "kvco_ratio_band = [dict get $kvco ratio_band]"
    foreach control $controls name {low mid high} row [dict get $sweeps charge_c] zero [dict get $sweeps zeros] {
        puts [format "pump_slope_%s_ma = %.4f" $name [expr {[charge_slope [dict get $sweeps phase_s] $row] * 1e3}]]
        puts [format "pump_zero_%s_ps = %.2f" $name [expr {$zero * 1e12}]]
    }
    puts "pump_code = $code"
    puts [format "ilfd_half_range_mhz = %.2f" [expr {$half_range / 1e6}]]
    puts [format "ilfd_detuning_mhz = %.2f" [expr {$detuning / 1e6}]]
    puts [format "ilfd_lock_low_ghz = %.4f" [expr {$lock_low / 1e9}]]
    puts [format "ilfd_lock_high_ghz = %.4f" [expr {$lock_high / 1e9}]]
    puts "ilfd_code = $ilfd_code"
    puts "ilfd_plateau_low = [dict get $trimmed low]"
    puts "ilfd_plateau_high = [dict get $trimmed high]"
    puts [format "ilfd_source_swing_v = %.4f" $swing]
    puts [format "ilfd_source_ohm = %.1f" $resistance]
    puts [format "ripple_uv = %.2f" [expr {$fundamental * 1e6}]]
    puts [format "c3_ff = %.1f" [expr {$c3 * 1e15}]]
    puts [format "r1_kohm = %.3f" [expr {[dict get $filter r1_ohm] / 1e3}]]
    puts [format "c1_pf = %.2f" [expr {[dict get $filter c1_f] * 1e12}]]
    puts [format "c2_pf = %.4f" [expr {[dict get $filter c2_f] * 1e12}]]
    puts [format "r3_kohm = %.4f" [expr {[dict get $filter r3_ohm] / 1e3}]]
    puts "band_first = $first"
    puts "band_last = $last"
    puts "op_band = $operating"
    puts [format "op_vctrl_v = %.4f" $vctrl]
    dict for {fref value} $coldstart {
        puts [format "coldstart_%.0f_us = %.3f" [expr {$fref / 1e6}] $value]
    }
    puts [format "coldstart_us = %.3f" [lindex [worst_coldstart $coldstart] 1]]
    dict for {name seconds} $cpu {
        puts [format "cpu_%s_s = %.1f" $name $seconds]
    }
}
