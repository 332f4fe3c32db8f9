# ilfd bench: offset trim, lock range and tracking, injected at the vco's amplitude

namespace eval ilfd {
    variable window 64
    variable codes 32
    variable centre_code 16
    variable trim_band 8
    variable trim_control 0.6
    variable targets {6.24e9 6.56e9}
    variable track_controls {0.3 0.9}
    variable source_ohms 160
    variable vco_stop 8e-9
    variable vco_observe 3e-9
    variable stop 11e-9
    variable observe 5e-9
    variable first_code 6e-9
    variable code_time 8e-9
    variable code_observe 5e-9
    variable code_edge 50e-12
    variable step 3e-12
    variable drift_limit 0.02
    variable frequency_limit 1e-3
    variable span 0.08
    variable lock_steps 5
    variable track_steps 4
    variable kick 1e-3
    variable ilfd_kick 0.5e-3
    variable runs 0
}

# bits of a code, most significant first
proc ilfd::bits {value width} {
    set result {}
    for {set shift [expr {$width - 1}]} {$shift >= 0} {incr shift -1} {
        lappend result [expr {($value >> $shift) & 1}]
    }
    return $result
}

# alterparam lines for a band and an offset code
proc ilfd::code_params {band code} {
    set lines {}
    foreach bit {3 2 1 0} value [bits $band 4] {
        lappend lines "alterparam band$bit=$value"
    }
    foreach bit {4 3 2 1 0} value [bits $code 5] {
        lappend lines "alterparam offset$bit=$value"
    }
    return [join $lines \n]
}

# static code inputs through 1 kohm of rppd
proc ilfd::code_sources {} {
    set text ".param band3=1 band2=0 band1=0 band0=0 offset4=1 offset3=0 offset2=0 offset1=0 offset0=0\n"
    foreach name {band3 band2 band1 band0 offset4 offset3 offset2 offset1 offset0} {
        append text "v$name ${name}_drive 0 {vdd*$name}\n"
        append text "xr$name ${name}_drive $name 0 rppd w=0.5u l=2u m=1 b=0\n"
    }
    return $text
}

proc ilfd::bias {} {
    return "xbias vdd 0 vdd ib_cp ib_vco ib_ilfd ib_buf ib_amp bias_gen
xib_cp ib_cp ib_cp 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 m=1
xib_amp ib_amp ib_amp 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 m=1"
}

# divider under test, its coil and the first tspc stage
proc ilfd::divider {} {
    return "vilfd vdd vdd_ilfd 0
xilfd vdd_ilfd 0 itankp itankn inj injb vctrl band3 band2 band1 band0
+ offset4 offset3 offset2 offset1 offset0 ib_ilfd vdd outp outn ilfd_core
xcoil_ilfd itankp itankn vdd_ilfd coil_ilfd
xdiv vdd 0 outp div divb tspc_div2"
}

# a kick starts the ilfd at once instead of after 3 ns of growth from rest
proc ilfd::divider_kick {} {
    variable ilfd_kick
    return "ikick_ilfd itankp itankn pulse(0 $ilfd_kick 10p 10p 10p 100p)"
}

proc ilfd::control_source {} {
    return ".param control=0.6
vcontrol control 0 {control}
xrcontrol control vctrl 0 rppd w=1u l=3.62u m=1 b=0"
}

proc ilfd::data_file {name} {
    return [file join [hokan::workdir] $name.txt]
}

# vco runs with the ilfd as load
proc ilfd::vco_deck {title runs code} {
    variable vco_stop
    variable step
    variable kick
    set text [hokan::head "* $title" spice/coil.spice spice/coil_vco.spice spice/coil_ilfd.spice]
    append text "
vsupply vdd 0 {vdd}
[bias]
xvco vdd 0 tankp tankn vctrl band3 band2 band1 band0 ib_vco vdd vco_core
xcoil_vco tankp tankn vdd coil_vco
xbuffer vdd 0 tankp tankn lo_p lo_n ib_buf vdd cml_buf
xload_p lo_p 0 cap_cmim w=10u l=10u m=1
xload_n lo_n 0 cap_cmim w=10u l=10u m=1
vinj tankp inj 0
vinjb tankn injb 0
[divider]
[control_source]
[code_sources]
* start-up kick, since ngspice devices are silent
ikick tankp tankn pulse(0 $kick 10p 10p 10p 50p)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
"
    foreach run $runs {
        lassign $run name band control
        append text "[code_params $band $code]
alterparam control=$control
reset
tran $step $vco_stop 0 $step
wrdata [data_file $name] v(tankp) v(tankn)
"
    }
    append text ".endc\n.end\n"
    return $text
}

# ilfd runs under sines behind the vco tank's impedance at resonance
proc ilfd::ilfd_deck {title runs} {
    variable stop
    variable step
    variable source_ohms
    set text [hokan::head "* $title" spice/coil.spice spice/coil_ilfd.spice]
    append text "
.param frequency=6.4g amplitude=0.4
vsupply vdd 0 {vdd}
[bias]
xib_vco ib_vco ib_vco 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 m=1
xib_buf ib_buf ib_buf 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 m=1
vtank_p tank_p 0 dc {vdd} sin({vdd} {amplitude} {frequency} 0 0 0)
vtank_n tank_n 0 dc {vdd} sin({vdd} {amplitude} {frequency} 0 0 180)
rtank_p tank_p inj $source_ohms
rtank_n tank_n injb $source_ohms
[divider]
[divider_kick]
[control_source]
[code_sources]
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
"
    foreach run $runs {
        lassign $run name frequency amplitude band code control
        append text "[code_params $band $code]
alterparam control=$control
alterparam frequency=$frequency
alterparam amplitude=$amplitude
reset
tran $step $stop 0 $step
wrdata [data_file $name] v(outp) i(vilfd)
"
    }
    append text ".endc\n.end\n"
    return $text
}

# vco frequency and tank amplitude
proc ilfd::vco_measure {name} {
    variable vco_observe
    set data [hokan::columns [data_file $name]]
    set times [dict get $data time]
    set positive [dict get $data v(tankp)]
    set negative [dict get $data v(tankn)]
    set from [expr {[lindex $times end] - $vco_observe}]
    set difference [lmap p $positive n $negative {expr {$p - $n}}]
    set frequency [measure::frequency $times $difference 0.0 $from]
    set window [lmap t $times v $positive {expr {$t >= $from ? $v : [continue]}}]
    set amplitude [expr {([measure::worst_high $window] - [measure::worst_low $window]) / 2.0}]
    return [dict create frequency $frequency amplitude $amplitude]
}

# unwrapped edge phase against the half-rate input, in cycles
proc ilfd::phase_track {edges frequency} {
    if {[llength $edges] < 2} {
        error "a phase track needs two edges or more"
    }
    set half [expr {$frequency / 2.0}]
    set track {}
    set previous {}
    foreach t $edges {
        set phase [expr {$t * $half - floor($t * $half)}]
        if {$previous ne ""} {
            set phase [expr {$phase + round($previous - $phase)}]
        }
        lappend track $phase
        set previous $phase
    }
    return $track
}

# drift: last five phases less the first five
proc ilfd::drift {track} {
    if {[llength $track] < 10} {
        error "a phase track needs ten points or more, not [llength $track]"
    }
    set first [expr {[tcl::mathop::+ {*}[lrange $track 0 4]] / 5.0}]
    set last [expr {[tcl::mathop::+ {*}[lrange $track end-4 end]] / 5.0}]
    return [expr {$last - $first}]
}

# lock: steady phase at exactly half the input
proc ilfd::locked {track output frequency} {
    variable drift_limit
    variable frequency_limit
    set ratio [expr {2.0 * $output / $frequency}]
    return [expr {abs([drift $track]) < $drift_limit && abs($ratio - 1.0) < $frequency_limit}]
}

# lock state in a window
proc ilfd::window_state {times output frequency from to} {
    set level [expr {[hokan::need_env SIGNOFF_VDD] / 2.0}]
    set edges [lmap t [measure::crossings $times $output $level rise] {expr {$t >= $from && $t <= $to ? $t : [continue]}}]
    if {[llength $edges] < 10} {
        error "the ilfd output has [llength $edges] edges from [expr {$from * 1e9}] to [expr {$to * 1e9}] ns"
    }
    set rate [expr {([llength $edges] - 1) / ([lindex $edges end] - [lindex $edges 0])}]
    set track [phase_track $edges $frequency]
    return [dict create locked [locked $track $rate $frequency] output $rate]
}

# lock state and supply current of a run
proc ilfd::ilfd_measure {name frequency} {
    variable observe
    set data [hokan::columns [data_file $name]]
    set times [dict get $data time]
    set end [lindex $times end]
    set from [expr {$end - $observe}]
    set result [window_state $times [dict get $data v(outp)] $frequency $from $end]
    dict set result current [measure::average $times [dict get $data i(vilfd)] $from $end]
    return $result
}

# code segments of the sweep
proc ilfd::segments {} {
    variable codes
    variable first_code
    variable code_time
    set result [list [list 0.0 $first_code]]
    for {set code 1} {$code < $codes} {incr code} {
        set start [expr {$first_code + ($code - 1) * $code_time}]
        lappend result [list $start [expr {$start + $code_time}]]
    }
    return $result
}

# stepping offset inputs
proc ilfd::sweep_sources {} {
    variable code_edge
    set segments [segments]
    set text ""
    foreach bit {4 3 2 1 0} {
        set points [list 0 [expr {(0 >> $bit) & 1}]]
        for {set code 1} {$code < [llength $segments]} {incr code} {
            set start [lindex $segments $code 0]
            lappend points $start [expr {(($code - 1) >> $bit) & 1}]
            lappend points [expr {$start + $code_edge}] [expr {($code >> $bit) & 1}]
        }
        set pwl {}
        foreach {t v} $points {
            lappend pwl [format %.4e $t] [expr {$v ? "{vdd}" : 0}]
        }
        append text "voffset$bit offset${bit}_drive 0 pwl($pwl)\n"
        append text "xroffset$bit offset${bit}_drive offset$bit 0 rppd w=0.5u l=2u m=1 b=0\n"
    }
    return $text
}

# the offset sweep: the ilfd runs on while the code steps up, as under the sequencer
proc ilfd::sweep_deck {title name frequency amplitude band control} {
    variable step
    variable source_ohms
    set stop [lindex [segments] end 1]
    set text [hokan::head "* $title" spice/coil.spice spice/coil_ilfd.spice]
    append text "
.param frequency=$frequency amplitude=$amplitude control=$control
vsupply vdd 0 {vdd}
[bias]
xib_vco ib_vco ib_vco 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 m=1
xib_buf ib_buf ib_buf 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 m=1
vtank_p tank_p 0 dc {vdd} sin({vdd} {amplitude} {frequency} 0 0 0)
vtank_n tank_n 0 dc {vdd} sin({vdd} {amplitude} {frequency} 0 0 180)
rtank_p tank_p inj $source_ohms
rtank_n tank_n injb $source_ohms
[divider]
[divider_kick]
vcontrol control 0 {control}
xrcontrol control vctrl 0 rppd w=1u l=3.62u m=1 b=0
"
    foreach bit {3 2 1 0} value [bits $band 4] {
        append text "vband$bit band${bit}_drive 0 [expr {$value ? "{vdd}" : 0}]\n"
        append text "xrband$bit band${bit}_drive band$bit 0 rppd w=0.5u l=2u m=1 b=0\n"
    }
    append text [sweep_sources]
    append text ".control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran $step $stop 0 $step
wrdata [data_file $name] v(outp) v(div)
.endc
.end
"
    return $text
}

# clock rate seen by the first divider
proc ilfd::divided_rate {times values from to} {
    set level [expr {[hokan::need_env SIGNOFF_VDD] / 2.0}]
    set edges [lmap t [measure::crossings $times $values $level rise] {expr {$t >= $from && $t <= $to ? $t : [continue]}}]
    if {[llength $edges] < 4} {
        error "the first divider has only [llength $edges] rising edges from [expr {$from * 1e9}] to [expr {$to * 1e9}] ns"
    }
    return [expr {2.0 * ([llength $edges] - 1) / ([lindex $edges end] - [lindex $edges 0])}]
}

# every code of the sweep
proc ilfd::sweep_measure {name frequency} {
    variable code_observe
    set data [hokan::columns [data_file $name]]
    set times [dict get $data time]
    set output [dict get $data v(outp)]
    set divided [dict get $data v(div)]
    set result {}
    foreach segment [segments] {
        set end [lindex $segment 1]
        set from [expr {$end - $code_observe}]
        set state [window_state $times $output $frequency $from $end]
        dict set state divided [divided_rate $times $divided $from $end]
        lappend result $state
    }
    return $result
}

# the count a window of W logic cycles holds: both edges of fb/2, so 2W in lock
proc ilfd::count {locked output trim} {
    variable window
    if {$locked} {
        return [expr {2 * $window}]
    }
    return [expr {int(floor(2 * $window * $output / ($trim / 2.0)))}]
}

# the sequencer's plateau: the longest run of codes whose counts lie within 1 of each
# other and hold the lock count; on equal length the lower run stands
proc ilfd::plateau {counts target} {
    set total [llength $counts]
    if {$total == 0} {
        error "no counts"
    }
    foreach count $counts {
        if {![string is integer -strict $count]} {
            error "a count is not an integer: $count"
        }
    }
    set best {}
    for {set low 0} {$low < $total} {incr low} {
        set least [lindex $counts $low]
        set most $least
        set high $low
        while {$high + 1 < $total} {
            set next [lindex $counts [expr {$high + 1}]]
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
    if {$best eq ""} {
        return [dict create found 0 fail 1]
    }
    lassign $best low high
    set centre [expr {($low + $high + 1) / 2}]
    set fail [expr {$high - $low + 1 < 6 || $low == 0 || $high == $total - 1}]
    set margin [expr {min($low, $total - 1 - $high)}]
    return [dict create found 1 fail $fail low $low high $high centre $centre margin $margin]
}

# bisection between a passing and a failing point, returning the last passing point;
# unchecked, an edge beyond the outside point reads as the last step inside it
proc ilfd::bisect {test inside outside steps {check 1}} {
    if {$check && ![{*}$test $inside]} {
        error "bisection: the inside point $inside fails"
    }
    if {$check && [{*}$test $outside]} {
        error "bisection: the outside point $outside passes"
    }
    for {set i 0} {$i < $steps} {incr i} {
        set middle [expr {($inside + $outside) / 2.0}]
        if {[{*}$test $middle]} {
            set inside $middle
        } else {
            set outside $middle
        }
    }
    return $inside
}

proc ilfd::run_name {stem} {
    variable runs
    incr runs
    return [format "%s_%03d" $stem $runs]
}

# one ilfd run, remembered
proc ilfd::probe {frequency amplitude band code control} {
    variable probe_cache
    set key [list $frequency $amplitude $band $code $control]
    if {![info exists probe_cache($key)]} {
        set name [run_name ilfd]
        hokan::run $name [ilfd_deck "ilfd $name" [list [list $name $frequency $amplitude $band $code $control]]]
        set probe_cache($key) [ilfd_measure $name $frequency]
    }
    return $probe_cache($key)
}

proc ilfd::locks_at {amplitude band code control frequency} {
    return [dict get [probe $frequency $amplitude $band $code $control] locked]
}

# vco frequency, remembered
proc ilfd::vco_frequency {band control code} {
    variable vco_cache
    set key $band,$control
    if {![info exists vco_cache($key)]} {
        set name [run_name vco]
        hokan::run $name [vco_deck "vco $name" [list [list $name $band $control]] $code]
        set vco_cache($key) [vco_measure $name]
    }
    return $vco_cache($key)
}

# the band a search lands on: the highest band at or below target, then the nearer of it and the next
proc ilfd::search_band {target code} {
    variable trim_control
    set low 0
    set high 15
    while {$low < $high} {
        set middle [expr {($low + $high + 1) / 2}]
        if {[dict get [vco_frequency $middle $trim_control $code] frequency] <= $target} {
            set low $middle
        } else {
            set high [expr {$middle - 1}]
        }
    }
    if {$low < 15} {
        set below [dict get [vco_frequency $low $trim_control $code] frequency]
        set above [dict get [vco_frequency [expr {$low + 1}] $trim_control $code] frequency]
        if {abs($above - $target) < abs($below - $target)} {
            return [expr {$low + 1}]
        }
    }
    return $low
}

# lock edges as fractions of the frequency
proc ilfd::lock_edges {amplitude band code control frequency steps} {
    variable span
    set test [list ilfd::locks_at $amplitude $band $code $control]
    set lower [bisect $test $frequency [expr {$frequency * (1 - $span)}] $steps 0]
    set upper [bisect $test $frequency [expr {$frequency * (1 + $span)}] $steps 0]
    return [list [expr {1 - $lower / $frequency}] [expr {$upper / $frequency - 1}]]
}

proc ilfd::main {} {
    variable centre_code
    variable trim_band
    variable trim_control
    variable targets
    variable track_controls
    variable window
    variable lock_steps
    variable track_steps

    # vco at the trim point
    set trim [vco_frequency $trim_band $trim_control $centre_code]
    set ftrim [dict get $trim frequency]
    set amplitude [dict get $trim amplitude]

    # offset sweep in one run
    hokan::run sweep [sweep_deck "ilfd offset sweep" sweep $ftrim $amplitude $trim_band $trim_control]
    # the controller counts behind the tspc chain, so an edge that the first divider
    # misses is missing from its count too
    set counts {}
    set locked {}
    set code 0
    foreach state [sweep_measure sweep $ftrim] {
        set divided [dict get $state divided]
        if {[dict get $state locked] && abs(2 * $divided / $ftrim - 1) > 1e-3} {
            puts stderr "code $code: locked, but the first divider runs at [expr {$divided / 2e9}] GHz"
        }
        lappend counts [count [dict get $state locked] $divided $ftrim]
        lappend locked [dict get $state locked]
        incr code
    }
    puts stderr "counts: $counts"
    puts stderr "locked: $locked"
    set trimmed [plateau $counts [expr {2 * $window}]]
    if {![dict get $trimmed found]} {
        puts "cal_fail = 1"
        error "no plateau in the offset sweep"
    }
    set centre [dict get $trimmed centre]

    # lock edges at the trimmed code
    set point [probe $ftrim $amplitude $trim_band $centre $trim_control]
    set power [expr {1e3 * [dict get $point current] * [hokan::need_env SIGNOFF_VDD]}]
    if {[dict get $point locked]} {
        lassign [lock_edges $amplitude $trim_band $centre $trim_control $ftrim $lock_steps] low high
    } else {
        puts stderr "the trimmed code $centre does not lock at f_trim"
        set low 0.0
        set high 0.0
    }

    # tracking over the bands that the search picks for the ends of the range
    set margins {}
    foreach target $targets {
        set band [search_band $target $centre]
        foreach control $track_controls {
            set frequency [dict get [vco_frequency $band $control $centre] frequency]
            if {[locks_at $amplitude $band $centre $control $frequency]} {
                lassign [lock_edges $amplitude $band $centre $control $frequency $track_steps] below above
                set margin [expr {100 * min($below, $above)}]
            } else {
                set margin [expr {-100 * [unlock_distance $amplitude $band $centre $control $frequency]}]
            }
            puts stderr "band $band at $control V: [format %.4f [expr {$frequency / 1e9}]] GHz, margin [format %.2f $margin] %"
            lappend margins $margin
        }
    }

    puts "lock_pct = [format %.3f [expr {100 * min($low, $high)}]]"
    puts "lock_low_pct = [format %.3f [expr {100 * $low}]]"
    puts "lock_high_pct = [format %.3f [expr {100 * $high}]]"
    puts "plateau_low = [dict get $trimmed low]"
    puts "plateau_high = [dict get $trimmed high]"
    puts "centre_code = $centre"
    puts "plateau_margin = [dict get $trimmed margin]"
    puts "track_margin_pct = [format %.3f [measure::worst_low $margins]]"
    puts "power_mw = [format %.3f $power]"
    puts "f_trim_ghz = [format %.4f [expr {$ftrim / 1e9}]]"
    puts "amplitude_v = [format %.3f $amplitude]"
    puts "cal_fail = [dict get $trimmed fail]"
}

proc ilfd::unlocked_at {amplitude band code control frequency} {
    return [expr {![locks_at $amplitude $band $code $control $frequency]}]
}

# distance from an unlocked frequency to the nearest lock edge, by 1 % steps and bisection
proc ilfd::unlock_distance {amplitude band code control frequency} {
    variable span
    variable track_steps
    set test [list ilfd::unlocked_at $amplitude $band $code $control]
    for {set k 1} {$k <= 100 * $span} {incr k} {
        foreach sign {-1 1} {
            set probe [expr {$frequency * (1 + $sign * 0.01 * $k)}]
            if {![{*}$test $probe]} {
                set edge [bisect $test $frequency $probe $track_steps]
                return [expr {abs($edge / $frequency - 1)}]
            }
        }
    }
    error "no lock within [expr {100 * $span}] % of [expr {$frequency / 1e9}] GHz"
}
