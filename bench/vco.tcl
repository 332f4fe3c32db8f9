# vco bench: every band swept over the control range, loaded by the buffer and the ilfd

namespace eval vco {
    variable bands 16
    variable levels {0.25 0.3 0.35 0.4 0.45 0.5 0.55 0.6 0.65 0.7 0.75 0.8 0.85 0.9 0.95}
    variable count 12.5e6
    variable step 2.7e-12
    variable kick 8e-3
    variable kick_ilfd 1e-3
    variable edge 20e-12

    # sweep: every band takes vctrl from low to high and back at rate
    variable low 0.13
    variable high 1.06
    variable rate 0.5e9
    variable trips 2
    variable start 5.5e-9
    variable half 0.3
    variable nearest 3

    # The source leads vctrl by rate times lag, because R3 and the capacitance on vctrl
    # (C5 and the varactors, 1.2 to 2 pF) lag a plain ramp by about 0.9 V. An error in lag
    # bends the sweep a little and moves no figure, since each period is placed at its
    # own mean vctrl.
    variable lag 1.8e-9

    # Hold after a band change, by the highest bit that changes. Either way the bottom
    # plates of that bit move through 5 kOhm (1.3 ns for bit 3), and a switch that closes
    # stays lossy until they fall below its threshold, which takes the tank swing down for
    # a while.
    variable holds {0.6e-9 1.2e-9 2.5e-9 4.0e-9}

    # bands in Gray order, so that each change moves one bit
    variable order {0 1 3 2 6 7 5 4 12 13 15 14 10 11 9 8}
}

# band bits, most significant first
proc vco::bits {band} {
    return [lmap shift {3 2 1 0} {expr {($band >> $shift) & 1}}]
}

# Timing of one sweep: every band runs from low to high and back (trips legs), and the
# bands follow each other at low. Returns a dict with legs (band, from, to: each leg after
# its hold), control (PWL points of the source), band0 to band3 (PWL points of each bit)
# and stop.
proc vco::plan {order low high} {
    variable rate
    variable start
    variable lag
    variable edge
    variable holds
    variable trips
    if {[llength $order] == 0} {
        error "a sweep needs one band or more"
    }
    set ramp [expr {($high - $low) / $rate}]
    set lead [expr {$rate * $lag}]
    set legs {}
    set control [list 0 $low]
    set bits [dict create]
    foreach bit {3 2 1 0} value [bits [lindex $order 0]] {
        dict set bits band$bit [list 0 $value]
    }
    set t 0.0
    set level $low
    set previous {}
    foreach band $order {
        if {$previous eq ""} {
            set hold $start
        } else {
            set changed [expr {$band ^ $previous}]
            if {$changed == 0} {
                error "band $band follows itself in the sweep"
            }
            set hold [lindex $holds [expr {int(floor(log($changed) / log(2)))}]]
            foreach bit {3 2 1 0} old [bits $previous] new [bits $band] {
                if {$old != $new} {
                    dict lappend bits band$bit $t $old [expr {$t + $edge}] $new
                }
            }
        }
        set from [expr {$t + $hold}]
        lappend control $from $level
        for {set k 0} {$k < $trips} {incr k} {
            set to [expr {$from + $ramp}]
            set target [expr {$level == $low ? $high : $low}]
            set sign [expr {$target > $level ? 1 : -1}]
            lappend control [expr {$from + $edge}] [expr {$level + $sign * $lead}] $to [expr {$target + $sign * $lead}]
            lappend legs [list $band $from $to]
            set from $to
            set level $target
        }
        lappend control [expr {$from + $edge}] $level
        set t [expr {$from + $edge}]
        set previous $band
    }
    return [dict create legs $legs control $control bits $bits stop $t]
}

proc vco::pwl {points} {
    set pairs {}
    foreach {t v} $points {
        lappend pairs [format "%.6g %.6g" $t $v]
    }
    return "pwl([join $pairs])"
}

# the circuit and one sweep of the bands in order
proc vco::deck {title order low high file} {
    variable step
    variable kick
    variable kick_ilfd
    set plan [plan $order $low $high]
    set text [hokan::head "* $title" spice/coil.spice spice/coil_vco.spice spice/coil_ilfd.spice]
    append text "
vsupply vdd 0 {vdd}
vcore vdd vdd_core 0
vtap vdd tap 0
vbuffer vdd vdd_buffer 0
xbias vdd 0 vdd ib_cp ib_vco ib_ilfd ib_buf ib_amp vref bias_gen
xib_cp ib_cp ib_cp 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 m=1
xib_amp ib_amp ib_amp 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 m=1
xvco vdd_core 0 tankp tankn vctrl band3 band2 band1 band0 ib_vco vdd vco_core
xcoil tankp tankn tap coil_vco
xbuffer vdd_buffer 0 tankp tankn lo_p lo_n ib_buf vdd cml_buf
xload_p lo_p 0 cap_cmim w=10u l=10u m=1
xload_n lo_n 0 cap_cmim w=10u l=10u m=1
xilfd vdd 0 itankp itankn tankp tankn vctrl band3 band2 band1 band0
+ offset4 offset3 offset2 offset1 offset0 ib_ilfd vdd iout ioutb ilfd_core
xcoil_ilfd itankp itankn vdd coil_ilfd
xiout iout 0 cap_cmim w=2u l=2u m=1
xioutb ioutb 0 cap_cmim w=2u l=2u m=1
vcontrol control 0 [pwl [dict get $plan control]]
xr3 control vctrl 0 rppd w=1u l=3.62u m=1 b=0
"

    # codes through a logic driver's resistance; offset 16 is the ilfd's centre
    foreach bit {3 2 1 0} {
        set points [lmap {t v} [dict get $plan bits band$bit] {list $t [expr {$v ? "{vdd}" : 0}]}]
        append text "vband$bit band${bit}_drive 0 pwl([join [concat {*}$points]])\n"
        append text "xrband$bit band${bit}_drive band$bit 0 rppd w=0.5u l=2u m=1 b=0\n"
    }
    foreach {pin value} {offset4 1 offset3 0 offset2 0 offset1 0 offset0 0} {
        append text "v$pin ${pin}_drive 0 [expr {$value ? "{vdd}" : 0}]\n"
        append text "xr$pin ${pin}_drive $pin 0 rppd w=0.5u l=2u m=1 b=0\n"
    }

    set stop [format %.6g [dict get $plan stop]]
    append text "* start-up kicks on both tanks: ngspice has no noise
ikick tankp tankn pulse(0 $kick 10p 10p 10p 50p)
ikick_ilfd itankp itankn pulse(0 $kick_ilfd 10p 10p 10p 100p)
.option klu
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran $step $stop 0 $step
wrdata $file v(tankp) v(tankn) v(vctrl) v(lo_p) v(lo_n) i(vtap) i(vcore) i(vbuffer)
.endc
.end
"
    return [list $text [dict get $plan legs]]
}

# One record a period of the tank, between rising zero crossings of tankp - tankn:
# from, to, frequency, mean vctrl, least single-ended amplitude, lowest tank voltage,
# core and buffer currents, buffer swing at the fundamental (peak to peak) and buffer
# common mode.
proc vco::periods {data} {
    foreach column {time v(tankp) v(tankn) v(vctrl) v(lo_p) v(lo_n) i(vtap) i(vcore) i(vbuffer)} {
        if {![dict exists $data $column]} {
            error "the run has no $column"
        }
    }
    set time [dict get $data time]
    set tankp [dict get $data v(tankp)]
    set tankn [dict get $data v(tankn)]
    set difference [lmap p $tankp n $tankn {expr {$p - $n}}]
    set edges [measure::crossings $time $difference 0 rise]
    if {[llength $edges] < 2} {
        error "the run has [llength $edges] rising edges, too few for a period"
    }
    set core [lmap a [dict get $data i(vtap)] b [dict get $data i(vcore)] {expr {$a + $b}}]
    set output [lmap p [dict get $data v(lo_p)] n [dict get $data v(lo_n)] {expr {$p - $n}}]
    set common [lmap p [dict get $data v(lo_p)] n [dict get $data v(lo_n)] {expr {0.5 * ($p + $n)}}]
    set columns [list [dict get $data v(vctrl)] $core [dict get $data i(vbuffer)] $common]

    set records {}
    set index 0
    set count [llength $time]
    foreach from [lrange $edges 0 end-1] to [lrange $edges 1 end] {
        set period [expr {$to - $from}]
        set w [expr {2 * acos(-1) / $period}]
        while {$index < $count - 1 && [lindex $time $index+1] <= $from} {
            incr index
        }
        set sums {0.0 0.0 0.0 0.0}
        set in 0.0
        set quadrature 0.0
        set highs {-1e9 -1e9}
        set lows {1e9 1e9}
        set widest 0.0
        set i $index
        while {$i < $count - 1 && [lindex $time $i] < $to} {
            set t0 [lindex $time $i]
            set t1 [lindex $time $i+1]
            set widest [expr {max($widest, $t1 - $t0)}]
            set a [expr {max($t0, $from)}]
            set b [expr {min($t1, $to)}]
            if {$b > $a} {
                set fa [expr {($a - $t0) / ($t1 - $t0)}]
                set fb [expr {($b - $t0) / ($t1 - $t0)}]
                set k 0
                foreach series $columns {
                    set v0 [lindex $series $i]
                    set v1 [lindex $series $i+1]
                    set va [expr {$v0 + ($v1 - $v0) * $fa}]
                    set vb [expr {$v0 + ($v1 - $v0) * $fb}]
                    lset sums $k [expr {[lindex $sums $k] + 0.5 * ($va + $vb) * ($b - $a)}]
                    incr k
                }
                set v0 [lindex $output $i]
                set v1 [lindex $output $i+1]
                set va [expr {$v0 + ($v1 - $v0) * $fa}]
                set vb [expr {$v0 + ($v1 - $v0) * $fb}]
                set pa [expr {$w * ($a - $from)}]
                set pb [expr {$w * ($b - $from)}]
                set in [expr {$in + 0.5 * ($va * cos($pa) + $vb * cos($pb)) * ($b - $a)}]
                set quadrature [expr {$quadrature + 0.5 * ($va * sin($pa) + $vb * sin($pb)) * ($b - $a)}]
            }
            if {$t1 <= $to} {
                foreach k {0 1} series [list $tankp $tankn] {
                    set v [lindex $series $i+1]
                    lset highs $k [expr {max([lindex $highs $k], $v)}]
                    lset lows $k [expr {min([lindex $lows $k], $v)}]
                }
            }
            incr i
        }
        lassign [lmap s $sums {expr {$s / $period}}] vctrl current buffer level
        set amplitude [expr {0.5 * min([lindex $highs 0] - [lindex $lows 0], [lindex $highs 1] - [lindex $lows 1])}]
        set swing [expr {4 * hypot($in, $quadrature) / $period}]
        lappend records [dict create from $from to $to frequency [expr {1.0 / $period}] \
            vctrl $vctrl amplitude $amplitude low [expr {min([lindex $lows 0], [lindex $lows 1])}] \
            core $current buffer $buffer swing $swing common $level widest $widest]
    }
    return $records
}

# the records of one leg, those whose middle lies in it; a time step over a fiftieth of a
# period fails
proc vco::leg {records from to} {
    set kept {}
    foreach record $records {
        set middle [expr {0.5 * ([dict get $record from] + [dict get $record to])}]
        if {$middle >= $from && $middle < $to} {
            if {[dict get $record widest] > 0.02 / [dict get $record frequency] * 1.001} {
                error "a time step of [format %.3g [dict get $record widest]] s at [format %.4g [dict get $record from]] s exceeds a fiftieth of the period"
            }
            lappend kept $record
        }
    }
    return $kept
}

# the legs of every band, each a list of its records
proc vco::by_band {records legs} {
    set found [dict create]
    foreach leg $legs {
        lassign $leg band from to
        dict lappend found $band [leg $records $from $to]
    }
    return $found
}

# Frequency at control level x, the mean over the legs of a band. Each leg gives the value
# at x of a parabola through its nearest periods (nearest of them, with at least one on
# each side of x and none further than half). Rising and falling legs read the ILFD's lag
# with opposite signs, which the mean takes out.
proc vco::at {legs x} {
    variable half
    variable nearest
    if {[llength $legs] == 0} {
        error "no legs at $x V"
    }
    set values {}
    foreach records $legs {
        set close {}
        foreach record $records {
            set u [expr {[dict get $record vctrl] - $x}]
            if {abs($u) <= $half} {
                lappend close [list [expr {abs($u)}] $u [dict get $record frequency]]
            }
        }
        set close [lrange [lsort -real -index 0 $close] 0 $nearest-1]
        set points [concat {*}[lmap item $close {lrange $item 1 2}]]
        set below [llength [lmap item $close {expr {[lindex $item 1] < 0 ? 1 : [continue]}}]]
        set above [llength [lmap item $close {expr {[lindex $item 1] > 0 ? 1 : [continue]}}]]
        if {[llength $close] < $nearest || $below == 0 || $above == 0} {
            error "a leg has [llength $close] periods within $half V of $x V ($below below, $above above), not $nearest on both sides"
        }
        lappend values [measure::parabola $points]
    }
    return [expr {[tcl::mathop::+ {*}$values] / [llength $values]}]
}

# table of f(band, control): one "band control frequency" line each
proc vco::write_table {path table} {
    set fh [open $path w]
    dict for {key frequency} $table {
        lassign [split $key ,] band control
        puts $fh "$band $control $frequency"
    }
    close $fh
}

proc vco::read_table {path} {
    set table [hokan::keyed_table $path {band integer control double frequency double} vco::key]
    check_table $table
    return $table
}

# every band at every control level, each a positive frequency
proc vco::check_table {table} {
    variable bands
    variable levels
    set expected [expr {$bands * [llength $levels]}]
    if {[dict size $table] != $expected} {
        error "the table holds [dict size $table] frequencies, not $expected"
    }
    for {set band 0} {$band < $bands} {incr band} {
        foreach control $levels {
            set key [key $band $control]
            if {![dict exists $table $key]} {
                error "the table has no band $band at $control V"
            }
            set frequency [dict get $table $key]
            if {![string is double -strict $frequency] || $frequency <= 0} {
                error "band $band at $control V holds $frequency"
            }
        }
    }
}

proc vco::key {band control} {
    return $band,[format %.2f $control]
}

proc vco::f {table band control} {
    return [dict get $table [key $band $control]]
}

# local gain at x: the slope from x - 0.05 to x + 0.05 V, in Hz/V
proc vco::local_gain {table band x} {
    return [expr {([f $table $band [expr {$x + 0.05}]] - [f $table $band [expr {$x - 0.05}]]) / 0.1}]
}

# Largest ratio of local gains from 0.3 to 0.9 V inside one band, worst band. A band whose
# local gain falls to zero or below anywhere counts as 1000.
proc vco::gain_ratio {table} {
    variable bands
    set ratios {}
    for {set band 0} {$band < $bands} {incr band} {
        set gains {}
        for {set k 0} {$k <= 12} {incr k} {
            lappend gains [local_gain $table $band [expr {0.3 + 0.05 * $k}]]
        }
        set least [measure::worst_low $gains]
        if {$least <= 0} {
            lappend ratios 1000.0
        } else {
            lappend ratios [expr {[measure::worst_high $gains] / $least}]
        }
    }
    return [measure::worst_high $ratios]
}

# tuning figures from the table, frequencies in Hz
proc vco::figures {table} {
    variable bands
    variable count
    check_table $table
    set last [expr {$bands - 1}]

    # band steps at 0.6 V
    set steps {}
    for {set band 0} {$band < $last} {incr band} {
        lappend steps [expr {[f $table [expr {$band + 1}] 0.6] - [f $table $band 0.6]}]
    }

    # a pair whose upper code is not above the lower one at 0.6 V is a gap of a
    # whole step to the band search, so it counts as -100 %
    set overlaps {}
    for {set band 0} {$band < $last} {incr band} {
        set above [expr {$band + 1}]
        set step [lindex $steps $band]
        if {$step <= 0} {
            lappend overlaps -100.0
        } else {
            lappend overlaps [expr {100.0 * ([f $table $band 0.9] - [f $table $above 0.3]) / $step}]
        }
    }

    set margins {}
    for {set band 0} {$band < $bands} {incr band} {
        set adjacent {}
        if {$band > 0} {
            lappend adjacent [lindex $steps [expr {$band - 1}]]
        }
        if {$band < $last} {
            lappend adjacent [lindex $steps $band]
        }
        set step [tcl::mathfunc::max {*}[lmap x $adjacent {expr {abs($x)}}]]
        set up [expr {[f $table $band 0.9] - [f $table $band 0.6]}]
        set down [expr {[f $table $band 0.6] - [f $table $band 0.3]}]
        lappend margins [expr {min($up, $down) - ($step / 2 + $count)}]
    }

    set middle {}
    for {set band 0} {$band < $bands} {incr band} {
        lappend middle [local_gain $table $band 0.6]
    }

    set first_step [expr {abs([lindex $steps 0])}]
    set last_step [expr {abs([lindex $steps end])}]
    return [dict create \
        fmin_ghz [expr {[f $table 0 0.3] / 1e9}] \
        fmax_ghz [expr {[f $table $last 0.9] / 1e9}] \
        overlap_pct [measure::worst_low $overlaps] \
        reach_margin_mhz [expr {[measure::worst_low $margins] / 1e6}] \
        kvco_mhz_v [expr {([f $table 8 0.9] - [f $table 8 0.3]) / 0.6 / 1e6}] \
        kvco_ratio_max [gain_ratio $table] \
        kvco_min_mhz_v [expr {[measure::worst_low $middle] / 1e6}] \
        kvco_max_mhz_v [expr {[measure::worst_high $middle] / 1e6}] \
        cal_fmin_ghz [expr {([f $table 0 0.6] - ($first_step / 2 - $count)) / 1e9}] \
        cal_fmax_ghz [expr {([f $table $last 0.6] + ($last_step / 2 - $count)) / 1e9}]]
}

# ngspice runs: one at a time, or HOKAN_JOBS at once when that is set above 1
proc vco::jobs {} {
    global env
    if {[info exists env(HOKAN_JOBS)] && [string is integer -strict $env(HOKAN_JOBS)] && $env(HOKAN_JOBS) > 1} {
        return $env(HOKAN_JOBS)
    }
    return 1
}

proc vco::finished {channel} {
    variable running
    variable logs
    variable outcomes
    append logs($channel) [read $channel]
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    set status [catch {close $channel} message]
    set name [dict get $running $channel]
    set fh [open [file join [hokan::workdir] $name.log] w]
    puts -nonewline $fh $logs($channel)
    close $fh
    unset logs($channel)
    dict set outcomes $name [list $status $message]
    dict unset running $channel
}

proc vco::run_parallel {decks limit} {
    variable running [dict create]
    variable outcomes [dict create]
    variable logs
    array unset logs
    set dir [hokan::workdir]
    set queue [dict keys $decks]
    while {[llength $queue] || [dict size $running]} {
        while {[llength $queue] && [dict size $running] < $limit} {
            set queue [lassign $queue name]
            set deck [file join $dir $name.spice]
            set fh [open $deck w]
            puts $fh [dict get $decks $name]
            close $fh
            set here [pwd]
            cd $dir
            set channel [open |[list ngspice -b $deck 2>@1] r]
            cd $here
            fconfigure $channel -blocking 0
            dict set running $channel $name
            fileevent $channel readable [list vco::finished $channel]
        }
        vwait vco::running
    }
    dict for {name outcome} $outcomes {
        lassign $outcome status message
        set log [file join $dir $name.log]
        set fh [open $log]
        set output [read $fh]
        close $fh
        set bad [regexp -all -inline -line {^.*(?:Error|ERROR|Fatal|Timestep too small|simulation\(s\) aborted).*$} $output]
        if {$status || [llength $bad]} {
            set first [expr {[llength $bad] ? [lindex $bad 0] : $message}]
            error "ngspice $name failed ([string trim $first]); see $log"
        }
    }
}

proc vco::run_decks {decks} {
    set limit [jobs]
    if {$limit > 1} {
        run_parallel $decks $limit
    } else {
        dict for {name text} $decks {
            hokan::run $name $text
        }
    }
}

proc vco::main {} {
    variable order
    variable low
    variable high
    variable levels
    set dir [hokan::workdir]
    set file [file join $dir sweep.dat]
    file delete -force $file
    lassign [deck "vco sweep of every band" $order $low $high $file] text legs
    run_decks [dict create sweep $text]

    set records [periods [hokan::columns $file]]
    set table [dict create]
    set amplitudes {}
    set swings {}
    set commons {}
    set depths {}
    dict for {band runs} [by_band $records $legs] {
        foreach control $levels {
            if {[catch {at $runs $control} frequency]} {
                error "band $band: $frequency"
            }
            dict set table [key $band $control] $frequency
        }
        foreach record [concat {*}$runs] {
            set v [dict get $record vctrl]
            if {$v >= 0.3 && $v <= 0.9} {
                lappend amplitudes [dict get $record amplitude]
                lappend swings [dict get $record swing]
                lappend commons [dict get $record common]
                lappend depths [expr {$v - [dict get $record low]}]
            }
            if {$band == 8 && abs($v - 0.6) <= 0.05} {
                lappend core [dict get $record core]
                lappend buffer [dict get $record buffer]
            }
        }
    }
    if {![info exists core]} {
        error "no period of band 8 lies within 50 mV of 0.6 V"
    }
    write_table [file join $dir vco_table.txt] $table

    dict for {name value} [figures $table] {
        puts [format "%s = %.4f" $name $value]
    }
    puts [format "current = %.3f" [expr {[tcl::mathop::+ {*}$core] / [llength $core] * 1e3}]]
    puts [format "amplitude_v = %.3f" [measure::worst_low $amplitudes]]
    puts [format "buffer_current = %.3f" [expr {[tcl::mathop::+ {*}$buffer] / [llength $buffer] * 1e3}]]
    puts [format "buffer_swing_vpp = %.3f" [measure::worst_low $swings]]
    puts [format "buffer_cm_low_v = %.3f" [measure::worst_low $commons]]
    puts [format "buffer_cm_high_v = %.3f" [measure::worst_high $commons]]
    puts [format "varactor_depth_v = %.3f" [measure::worst_high $depths]]
}
