# vco bench: every band at three control voltages, loaded by the buffer and the ilfd

namespace eval vco {
    variable bands 16
    variable controls {0.3 0.6 0.9}
    variable count 12.5e6
    variable settle 2e-9
    variable stop 6e-9
    variable step 2.7e-12
    variable periods 20
    variable kick 8e-3
}

# band bits, most significant first
proc vco::bits {band} {
    return [lmap shift {3 2 1 0} {expr {($band >> $shift) & 1}}]
}

# one deck a band, one run a control voltage
proc vco::deck {band files} {
    variable controls
    variable stop
    variable step
    variable kick
    set text [hokan::head "* vco band $band" spice/coil.spice spice/coil_vco.spice spice/coil_ilfd.spice]
    append text "
.param control=0.6
vsupply vdd 0 {vdd}
vcore vdd vdd_core 0
vtap vdd tap 0
vbuffer vdd vdd_buffer 0
xbias vdd 0 vdd ib_cp ib_vco ib_ilfd ib_buf ib_amp bias_gen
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
vcontrol control 0 {control}
xr3 control vctrl 0 rppd w=1u l=3.62u m=1 b=0
"

    # static codes through a logic driver's resistance; offset 16 is the ilfd's centre
    set codes {}
    foreach bit {3 2 1 0} value [bits $band] {
        lappend codes band$bit $value
    }
    lappend codes offset4 1 offset3 0 offset2 0 offset1 0 offset0 0
    foreach {pin value} $codes {
        append text "v$pin ${pin}_drive 0 [expr {$value ? "{vdd}" : 0}]\n"
        append text "xr$pin ${pin}_drive $pin 0 rppd w=0.5u l=2u m=1 b=0\n"
    }
    append text "* start-up kick: ngspice has no noise
ikick tankp tankn pulse(0 $kick 10p 10p 10p 50p)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
"
    foreach control $controls file $files {
        append text "alterparam control=$control
reset
tran $step $stop 0 $step
wrdata $file v(tankp) v(tankn) v(lo_p) v(lo_n) i(vtap) i(vcore) i(vbuffer)
"
    }
    append text ".endc\n.end\n"
    return $text
}

# fundamental amplitude at frequency over [from, to], by the trapezoid rule
proc vco::fundamental {times values frequency from to} {
    measure::check_series $times $values
    if {$to <= $from || $frequency <= 0} {
        error "fundamental needs from < to and a positive frequency"
    }
    set w [expr {2 * acos(-1) * $frequency}]
    set in 0.0
    set quadrature 0.0
    set t0 {}
    foreach t $times v $values {
        if {$t < $from || $t > $to} {
            continue
        }
        set c [expr {$v * cos($w * $t)}]
        set s [expr {$v * sin($w * $t)}]
        if {$t0 ne ""} {
            set in [expr {$in + 0.5 * ($c + $c0) * ($t - $t0)}]
            set quadrature [expr {$quadrature + 0.5 * ($s + $s0) * ($t - $t0)}]
        }
        set t0 $t
        set c0 $c
        set s0 $s
    }
    set span [expr {$to - $from}]
    return [expr {2 * hypot($in, $quadrature) / $span}]
}

# common-mode level of a differential pair of waveforms: the mean of (p + n) / 2 over [from, to]
proc vco::common_mode {times p n from to} {
    measure::check_series $times $p
    measure::check_series $times $n
    set half [lmap a $p b $n {expr {0.5 * ($a + $b)}}]
    return [measure::average $times $half $from $to]
}

# frequency, tank amplitude, currents and buffer swing of one run
proc vco::measure_run {path start} {
    variable periods
    set data [hokan::columns $path]
    foreach column {time v(tankp) v(tankn) v(lo_p) v(lo_n) i(vtap) i(vcore) i(vbuffer)} {
        if {![dict exists $data $column]} {
            error "$path has no $column"
        }
    }
    set time [dict get $data time]
    set tankp [dict get $data v(tankp)]
    set tankn [dict get $data v(tankn)]
    set difference [lmap p $tankp n $tankn {expr {$p - $n}}]
    set edges [lmap t [measure::crossings $time $difference 0 rise] {expr {$t >= $start ? $t : [continue]}}]
    if {[llength $edges] < $periods + 1} {
        error "$path has [llength $edges] rising edges after [format %.3g $start] s, fewer than [expr {$periods + 1}]"
    }
    set from [lindex $edges 0]
    set to [lindex $edges end]
    set frequency [expr {([llength $edges] - 1) / ($to - $from)}]

    # the time step must stay under a fiftieth of the period
    set previous [lindex $time 0]
    foreach t [lrange $time 1 end] {
        if {$t > $from && $t - $previous > 0.02 / $frequency * 1.001} {
            error "$path steps [format %.3g [expr {$t - $previous}]] s at [format %.3g $t] s, over a fiftieth of the period"
        }
        set previous $t
    }

    set amplitude {}
    foreach side [list $tankp $tankn] {
        set window [lmap t $time v $side {expr {$t >= $from && $t <= $to ? $v : [continue]}}]
        lappend amplitude [expr {0.5 * ([tcl::mathfunc::max {*}$window] - [tcl::mathfunc::min {*}$window])}]
    }
    set core [expr {[measure::average $time [dict get $data i(vtap)] $from $to] + [measure::average $time [dict get $data i(vcore)] $from $to]}]
    set buffer [measure::average $time [dict get $data i(vbuffer)] $from $to]
    set output [lmap p [dict get $data v(lo_p)] n [dict get $data v(lo_n)] {expr {$p - $n}}]
    set swing [expr {2 * [fundamental $time $output $frequency $from $to]}]
    set common [common_mode $time [dict get $data v(lo_p)] [dict get $data v(lo_n)] $from $to]
    return [dict create frequency $frequency amplitude [measure::worst_low $amplitude] core $core buffer $buffer swing $swing common $common]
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

# every band at every control voltage, each a positive frequency
proc vco::check_table {table} {
    variable bands
    variable controls
    set expected [expr {$bands * [llength $controls]}]
    if {[dict size $table] != $expected} {
        error "the table holds [dict size $table] frequencies, not $expected"
    }
    for {set band 0} {$band < $bands} {incr band} {
        foreach control $controls {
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
    return $band,[format %.1f $control]
}

proc vco::f {table band control} {
    return [dict get $table [key $band $control]]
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

    set first_step [expr {abs([lindex $steps 0])}]
    set last_step [expr {abs([lindex $steps end])}]
    return [dict create \
        fmin_ghz [expr {[f $table 0 0.3] / 1e9}] \
        fmax_ghz [expr {[f $table $last 0.9] / 1e9}] \
        overlap_pct [measure::worst_low $overlaps] \
        reach_margin_mhz [expr {[measure::worst_low $margins] / 1e6}] \
        kvco_mhz_v [expr {([f $table 8 0.9] - [f $table 8 0.3]) / 0.6 / 1e6}] \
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

proc vco::main {} {
    variable bands
    variable controls
    variable settle
    set dir [hokan::workdir]

    set decks [dict create]
    set runs [dict create]
    for {set band 0} {$band < $bands} {incr band} {
        set files {}
        foreach control $controls {
            set file [file join $dir band${band}_$control.dat]
            file delete -force $file
            lappend files $file
            dict set runs $band,$control $file
        }
        dict set decks band$band [deck $band $files]
    }
    set limit [jobs]
    if {$limit > 1} {
        run_parallel $decks $limit
    } else {
        dict for {name text} $decks {
            hokan::run $name $text
        }
    }

    set table [dict create]
    set amplitudes {}
    set swings {}
    set commons {}
    dict for {key file} $runs {
        set result [measure_run $file $settle]
        dict set table $key [dict get $result frequency]
        lappend amplitudes [dict get $result amplitude]
        lappend swings [dict get $result swing]
        lappend commons [dict get $result common]
        if {$key eq "8,0.6"} {
            set middle $result
        }
    }
    write_table [file join $dir vco_table.txt] $table

    dict for {name value} [figures $table] {
        puts [format "%s = %.4f" $name $value]
    }
    puts [format "current = %.3f" [expr {[dict get $middle core] * 1e3}]]
    puts [format "amplitude_v = %.3f" [measure::worst_low $amplitudes]]
    puts [format "buffer_current = %.3f" [expr {[dict get $middle buffer] * 1e3}]]
    puts [format "buffer_swing_vpp = %.3f" [measure::worst_low $swings]]
    puts [format "buffer_cm_low_v = %.3f" [measure::worst_low $commons]]
    puts [format "buffer_cm_high_v = %.3f" [measure::worst_high $commons]]
}
