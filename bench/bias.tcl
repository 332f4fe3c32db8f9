# bias bench: output currents, start-up, power-down and supply current of bias_gen

namespace eval bias {
    variable outputs {ib_cp ib_vco ib_ilfd ib_buf ib_amp}
    variable ramp 1e-6
    variable off_at 4e-6
    variable on_at 6e-6
    variable stop 9e-6
    variable window 0.4e-6
    variable settle_band 0.05
    variable pins {0.4 0.65 0.9}
    variable hold 1e-6
    variable temperatures {-40 27 125}
    variable room 27
    variable settled 3e-6
    variable steady_band 0.002
    variable tolerance 0.01
    # current steps into vref in the second and third pin holds
    variable vref_step 10e-6
}

# c1 as the preset ties it to vref: sixteen cells of 7.5 pf
proc bias::preset_load {} {
    set lines {}
    for {set i 0} {$i < 16} {incr i} {
        lappend lines "xc1_$i vref 0 cap_cmim w=70.71u l=70.71u m=1"
    }
    return $lines
}

# each output into an sg13_lv_nmos diode through a current probe, and vref into c1
proc bias::loaded {} {
    variable outputs
    set lines [list "xdut vdd 0 pd_n [join [lmap name $outputs {string cat pin_$name}]] vref bias_gen"]
    lappend lines {*}[preset_load]
    set probes {v(vref)}
    foreach name $outputs {
        lappend lines "v$name pin_$name load_$name 0"
        lappend lines "xload_$name load_$name load_$name 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1"
        lappend probes i(v$name)
    }
    return [list $lines $probes]
}

# pd_n and the supply both rise over the ramp, so the first start is a power-up;
# pd_n then falls and rises again through 1 kOhm with 1 ns edges
proc bias::start_deck {data} {
    variable ramp
    variable off_at
    variable on_at
    variable stop
    set edge 1e-9
    set lines [list [hokan::head "* bias_gen start-up and power-down"]]
    lappend lines "vsupply vdd 0 pwl(0 0 $ramp {vdd})"
    lappend lines "vpd pd_source 0 pwl(0 0 $ramp {vdd} $off_at {vdd} [expr {$off_at + $edge}] 0 $on_at 0 [expr {$on_at + $edge}] {vdd})"
    lappend lines "rpd pd_source pd_n 1k"
    lassign [loaded] body probes
    lappend lines {*}$body
    lappend lines ".tran 1n $stop 0 2n" ".control" "set num_threads=1" "run" \
        "set wr_singlescale" "set wr_vecnames" "wrdata $data v(pd_n) i(vsupply) [join $probes]" ".endc" ".end"
    return [join $lines \n]
}

# every output held at each pin voltage in turn, after a start with pd_n high
proc bias::pin_deck {data} {
    variable outputs
    variable pins
    variable ramp
    variable hold
    variable vref_step
    set points [list 0 [lindex $pins 0]]
    set steps [list 0 0]
    set t [expr {2 * $ramp}]
    foreach level $pins current [list 0 $vref_step [expr {-$vref_step}]] {
        lappend points $t $level [expr {$t + $hold}] $level
        lappend steps $t $current [expr {$t + $hold}] $current
        set t [expr {$t + $hold + 1e-9}]
    }
    set lines [list [hokan::head "* bias_gen outputs against pin voltage"]]
    lappend lines "vsupply vdd 0 pwl(0 0 $ramp {vdd})"
    lappend lines "vpd pd_source 0 pwl(0 0 $ramp {vdd})"
    lappend lines "rpd pd_source pd_n 1k"
    lappend lines "vpin pin 0 pwl([join $points])"
    lappend lines "xdut vdd 0 pd_n [join [lmap name $outputs {string cat pin_$name}]] vref bias_gen"
    lappend lines {*}[preset_load]
    # current into vref: none in the first hold, then vref_step in and out
    lappend lines "ivref 0 vref pwl([join $steps])"
    set probes {v(vref)}
    foreach name $outputs {
        lappend lines "v$name pin_$name pin 0"
        lappend probes i(v$name)
    }
    lappend lines ".tran 1n $t 0 2n" ".control" "set num_threads=1" "run" \
        "set wr_singlescale" "set wr_vecnames" "wrdata $data v(pin) [join $probes]" ".endc" ".end"
    return [join $lines \n]
}

# output resistance from the levels with no current, with current step in and with
# current step out; the worse of the two signs
proc bias::output_resistance {rest up down step} {
    foreach value [list $rest $up $down $step] {
        if {![string is double -strict $value]} {
            error "not a number: $value"
        }
    }
    if {$step <= 0} {
        error "the current step must be positive"
    }
    set sourced [expr {($up - $rest) / $step}]
    set sunk [expr {($rest - $down) / $step}]
    if {$sourced <= 0 || $sunk <= 0} {
        error "the output moves against the current ([format %.4g $up], [format %.4g $rest], [format %.4g $down] V)"
    }
    return [measure::worst_high [list $sourced $sunk]]
}

# the loaded outputs at one temperature with pd_n high from the start; ngspice keeps
# the last .temp card, so this one, placed after the corner's header, wins
proc bias::temperature_deck {temperature data} {
    variable ramp
    variable settled
    set lines [list [hokan::head "* bias_gen outputs at $temperature C"]]
    lappend lines ".temp $temperature" "bthermometer thermometer 0 v=temper"
    lappend lines "vsupply vdd 0 pwl(0 0 $ramp {vdd})"
    lappend lines "vpd pd_source 0 pwl(0 0 $ramp {vdd})"
    lappend lines "rpd pd_source pd_n 1k"
    lassign [loaded] body probes
    lappend lines {*}$body
    lappend lines ".tran 1n $settled 0 2n" ".control" "set num_threads=1" "run" \
        "set wr_singlescale" "set wr_vecnames" "wrdata $data v(thermometer) [join $probes]" ".endc" ".end"
    return [join $lines \n]
}

# last time after from at which a waveform lies outside final plus or minus band;
# from itself when it never leaves the band
proc bias::settle_time {times values final band from} {
    measure::check_series $times $values
    if {$band <= 0} {
        error "settling needs a positive band"
    }
    if {$from < [lindex $times 0] || $from > [lindex $times end]} {
        error "settling starts outside the waveform"
    }
    set limit [expr {abs($final) * $band}]
    if {abs([lindex $values end] - $final) > $limit} {
        error "the waveform ends outside its settling band"
    }
    set last $from
    foreach t $times v $values {
        if {$t > $from && abs($v - $final) > $limit} {
            set last $t
        }
    }
    return $last
}

# time from edge until the slowest of several waveforms stays within its band
proc bias::start_time {times waveforms finals band from edge} {
    if {[llength $waveforms] == 0 || [llength $waveforms] != [llength $finals]} {
        error "start time needs one final value for each waveform"
    }
    set settled [lmap values $waveforms final $finals {settle_time $times $values $final $band $from}]
    return [expr {[measure::worst_high $settled] - $edge}]
}

# mean of a column over the window ending at time
proc bias::level {data column time width} {
    if {![dict exists $data $column]} {
        error "no column $column"
    }
    return [measure::average [dict get $data time] [dict get $data $column] [expr {$time - $width}] $time]
}

# the mean over the window ending at time, refused while it still moves by more than
# band against the window before
proc bias::steady_level {data column time width band} {
    set last [level $data $column $time $width]
    set before [level $data $column [expr {$time - $width}] $width]
    if {abs($last - $before) > $band * abs($last)} {
        error "$column still moves from [format %.4g $before] to [format %.4g $last]"
    }
    return $last
}

# every sample of the thermometer must read the temperature asked for
proc bias::check_temperature {data temperature} {
    variable tolerance
    if {![dict exists $data v(thermometer)]} {
        error "the run at $temperature C has no v(thermometer)"
    }
    foreach value [dict get $data v(thermometer)] {
        if {abs($value - $temperature) > $tolerance} {
            error "the run at $temperature C read [format %g $value] C"
        }
    }
}

proc bias::mean {numbers} {
    measure::worst_high $numbers
    return [expr {[tcl::mathop::+ {*}$numbers] / double([llength $numbers])}]
}

# largest deviation of any output at any temperature from the same output at room,
# in percent; levels holds one current an output for each temperature
proc bias::deviation_pct {levels room} {
    if {![dict exists $levels $room]} {
        error "no currents at $room C"
    }
    if {[dict size $levels] < 2} {
        error "no currents at a temperature other than $room C"
    }
    set reference [dict get $levels $room]
    if {[measure::worst_low $reference] <= 0} {
        error "an output carries no current at $room C"
    }
    set deviations {}
    dict for {temperature currents} $levels {
        if {[llength $currents] != [llength $reference]} {
            error "$temperature C holds [llength $currents] currents, not [llength $reference]"
        }
        foreach current $currents base $reference {
            if {![string is double -strict $current]} {
                error "not a current at $temperature C: $current"
            }
            lappend deviations [expr {100 * abs($current / $base - 1)}]
        }
    }
    return [measure::worst_high $deviations]
}

proc bias::main {} {
    variable outputs
    variable ramp
    variable off_at
    variable on_at
    variable stop
    variable window
    variable settle_band
    variable pins
    variable hold
    variable temperatures
    variable room
    variable settled
    variable steady_band
    variable vref_step

    set file [file join [hokan::workdir] start.dat]
    file delete -force $file
    hokan::run start [start_deck $file]
    set data [hokan::columns $file]
    set time [dict get $data time]

    set running {}
    set off {}
    set powerup {}
    set waveforms {}
    foreach name $outputs {
        set column i(v$name)
        set final [level $data $column $stop $window]
        lappend running $final
        lappend off [expr {abs([level $data $column $on_at $window])}]
        set first [level $data $column $off_at $window]
        if {abs($first / $final - 1) > $settle_band} {
            error "$name reads [format %.3g $first] A after power-up and [format %.3g $final] A after restart"
        }
        set head [lmap t $time v [dict get $data $column] {expr {$t <= $off_at ? $v : [continue]}}]
        set head_time [lmap t $time {expr {$t <= $off_at ? $t : [continue]}}]
        lappend powerup [expr {[settle_time $head_time $head $first $settle_band $ramp] - $ramp}]
        lappend waveforms [dict get $data $column]
    }

    set pd_edges [measure::crossings $time [dict get $data v(pd_n)] [expr {0.5 * [hokan::need_env SIGNOFF_VDD]}] rise]
    set pd_rise [lmap t $pd_edges {expr {$t > $on_at - $window ? $t : [continue]}}]
    if {[llength $pd_rise] != 1} {
        error "pd_n rises [llength $pd_rise] times after power-down"
    }
    set start [start_time $time $waveforms $running $settle_band $on_at [lindex $pd_rise 0]]
    set vref [level $data v(vref) $stop $window]
    set vref_start [start_time $time [list [dict get $data v(vref)]] [list $vref] $settle_band $on_at [lindex $pd_rise 0]]
    set supply [expr {abs([level $data i(vsupply) $stop $window])}]
    set supply_off [expr {abs([level $data i(vsupply) $on_at $window])}]

    puts [format "ib_ua = %.3f" [expr {1e6 * [mean $running]}]]
    puts [format "ib_min_ua = %.3f" [expr {1e6 * [measure::worst_low $running]}]]
    puts [format "ib_max_ua = %.3f" [expr {1e6 * [measure::worst_high $running]}]]
    puts [format "start_ns = %.1f" [expr {1e9 * $start}]]
    puts [format "powerup_ns = %.1f" [expr {1e9 * [measure::worst_high $powerup]}]]
    puts [format "off_ua = %.4f" [expr {1e6 * [measure::worst_high $off]}]]
    puts [format "off_supply_ua = %.4f" [expr {1e6 * $supply_off}]]
    puts [format "supply_ma = %.4f" [expr {1e3 * $supply}]]
    puts [format "vref_v = %.4f" $vref]
    puts [format "vref_start_ns = %.1f" [expr {1e9 * $vref_start}]]

    set file [file join [hokan::workdir] pins.dat]
    file delete -force $file
    hokan::run pins [pin_deck $file]
    set data [hokan::columns $file]
    set currents {}
    set vref_levels {}
    set t [expr {2 * $ramp}]
    foreach level $pins {
        set t [expr {$t + $hold}]
        foreach name $outputs {
            lappend currents [bias::level $data i(v$name) $t $window]
        }
        lappend vref_levels [steady_level $data v(vref) $t $window $steady_band]
        set t [expr {$t + 1e-9}]
    }
    puts [format "ib_pin_min_ua = %.3f" [expr {1e6 * [measure::worst_low $currents]}]]
    puts [format "ib_pin_max_ua = %.3f" [expr {1e6 * [measure::worst_high $currents]}]]
    puts [format "vref_rout_ohm = %.1f" [output_resistance {*}$vref_levels $vref_step]]

    set levels [dict create]
    set vref_at [dict create]
    foreach temperature $temperatures {
        set file [file join [hokan::workdir] at$temperature.dat]
        file delete -force $file
        hokan::run at$temperature [temperature_deck $temperature $file]
        set data [hokan::columns $file]
        check_temperature $data $temperature
        dict set levels $temperature [lmap name $outputs {steady_level $data i(v$name) $settled $window $steady_band}]
        dict set vref_at $temperature [steady_level $data v(vref) $settled $window $steady_band]
    }
    foreach temperature $temperatures name {ib_cold_ua ib_room_ua ib_hot_ua} {
        puts [format "%s = %.3f" $name [expr {1e6 * [mean [dict get $levels $temperature]]}]]
    }
    puts [format "ib_tc_pct = %.3f" [deviation_pct $levels $room]]
    foreach temperature $temperatures name {vref_cold_v vref_room_v vref_hot_v} {
        puts [format "%s = %.4f" $name [dict get $vref_at $temperature]]
    }
}
