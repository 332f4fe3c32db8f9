# ilfd bench: offset trim, lock range and tracking, injected at the vco's amplitude

namespace eval ilfd {
    variable window 64
    variable codes 32
    variable coarse_step 4
    variable start_code 16
    variable trim_band 8
    variable trim_control 0.6
    variable targets {6.24e9 6.56e9}
    variable track_controls {0.3 0.9}
    variable source_ohms 160
    variable vco_start 8e-9
    variable vco_observe 3e-9
    variable band_settle 2.5e-9
    variable control_settle 3e-9
    variable vco_sample 1e-9
    variable vco_highest 6.9e9
    variable kick_settle 1e-9
    variable code_settle 3e-9
    variable approach_settle 5e-9
    variable early_settle 2e-9
    variable centre_settle 2e-9
    variable point_settle 3e-9
    variable observe 5e-9
    variable code_edge 50e-12
    variable max_step 3e-12
    variable steps_per_period 50
    variable drift_limit 0.02
    variable frequency_limit 1e-3
    variable span 0.08
    variable lock_grid 0.0025
    variable track_grid 0.005
    variable code_step 0.005
    variable kick 1e-3
    variable ilfd_kick 0.5e-3
    variable horizon 2e-6
    variable session

    # chain run: the first dividers behind the ilfd's buffer, as pll_osc joins them
    variable chain_low 3.12e9
    variable chain_high 3.28e9
    variable chain_top_band 15
    variable chain_top_control 0.9
    variable chain_highest 7.5e9
    variable chain_observe 5e-9
    variable chain_jump_settle 12e-9
    variable chain_control_settle 5e-9

    # settling after one band step, by the highest band bit that changes: the vco's bank
    # plates (vco bench) and 1.5 ns more for the ilfd to pull in again
    variable chain_band_settles {2.1e-9 2.7e-9 4.0e-9 5.5e-9}

    # settling after an offset change; a change of bit 3 or 4 closes a large switch slowly
    variable chain_code_settle 3e-9
    variable chain_carry_settle 8e-9
}

# bits of a code, most significant first
proc ilfd::bits {value width} {
    set result {}
    for {set shift [expr {$width - 1}]} {$shift >= 0} {incr shift -1} {
        lappend result [expr {($value >> $shift) & 1}]
    }
    return $result
}

# pin names and values of a code: band3 1 band2 0 ...
proc ilfd::pins {stem value width} {
    set result {}
    set shift [expr {$width - 1}]
    foreach bit [bits $value $width] {
        lappend result $stem$shift $bit
        incr shift -1
    }
    return $result
}

# time step for at least steps_per_period steps in a period of the highest frequency
proc ilfd::time_step {highest} {
    variable max_step
    variable steps_per_period
    if {![string is double -strict $highest] || $highest <= 0} {
        error "no time step for a highest frequency of $highest"
    }
    return [expr {min($max_step, 1.0 / ($steps_per_period * $highest))}]
}

proc ilfd::bias {} {
    return "xbias vdd 0 vdd ib_cp ib_vco ib_ilfd ib_buf ib_amp vref bias_gen
xib_cp ib_cp ib_cp 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 m=1
xib_amp ib_amp ib_amp 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 m=1"
}

# divider under test, its coil and the first tspc stage, its load in the loop
proc ilfd::divider {} {
    return "vilfd vdd vdd_ilfd 0
xilfd vdd_ilfd 0 itankp itankn inj injb vctrl band3 band2 band1 band0
+ offset4 offset3 offset2 offset1 offset0 ib_ilfd vdd outp outn ilfd_core
xcoil_ilfd itankp itankn vdd_ilfd coil_ilfd
xdiv vdd 0 outp 0 div divb tspc_div2"
}

# a kick starts the ilfd at once instead of after 3 ns of growth from rest
proc ilfd::divider_kick {} {
    variable ilfd_kick
    return "ikick_ilfd itankp itankn pulse(0 $ilfd_kick 10p 10p 10p 100p)"
}

# control voltage and code inputs through rppd, each a source that a session can alter
proc ilfd::input_sources {band code control} {
    return "vcontrol control 0 dc $control
xrcontrol control vctrl 0 rppd w=1u l=3.62u m=1 b=0
[code_sources $band $code]"
}

proc ilfd::code_sources {band code} {
    set vdd [hokan::need_env SIGNOFF_VDD]
    set text ""
    foreach {pin value} [concat [pins band $band 4] [pins offset $code 5]] {
        append text "v$pin ${pin}_drive 0 pwl(0 [expr {$value * $vdd}])\n"
        append text "xr$pin ${pin}_drive $pin 0 rppd w=0.5u l=2u m=1 b=0\n"
    }
    return $text
}

# vco loaded by its buffer and a whole ilfd
proc ilfd::vco_deck {title band control code} {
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
[input_sources $band $code $control]
* start-up kick, since ngspice devices are silent
ikick tankp tankn pulse(0 $kick 10p 10p 10p 50p)
.end
"
    return $text
}

# ilfd under antiphase sines behind the vco tank's impedance at resonance
proc ilfd::ilfd_deck {title frequency amplitude band code control} {
    variable source_ohms
    set vdd [hokan::need_env SIGNOFF_VDD]
    set text [hokan::head "* $title" spice/coil.spice spice/coil_ilfd.spice]
    append text "
vsupply vdd 0 {vdd}
[bias]
xib_vco ib_vco ib_vco 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 m=1
xib_buf ib_buf ib_buf 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 m=1
vtank_p tank_p 0 dc $vdd sin($vdd $amplitude $frequency 0 0 0)
vtank_n tank_n 0 dc $vdd sin($vdd $amplitude $frequency 0 0 180)
rtank_p tank_p inj $source_ohms
rtank_n tank_n injb $source_ohms
[divider]
[divider_kick]
[input_sources $band $code $control]
.end
"
    return $text
}

# the oscillator section as pll_core builds it, the second and third flops of the chain,
# and vctrl held at vref through R3 as in the band search; vcontrol adds to vref
proc ilfd::chain_deck {title band code} {
    variable kick
    variable ilfd_kick
    return "[hokan::head "* $title" spice/coil.spice spice/coil_vco.spice spice/coil_ilfd.spice spice/pll_core.spice]
vsupply vdd 0 {vdd}
[bias]
cw_ib_vco ib_vco 0 17f
cw_ib_ilfd ib_ilfd 0 17f
cw_ib_buf ib_buf 0 17f
cw_vref vref 0 10f
vcontrol control vref dc 0
xrcontrol control vctrl 0 rppd w=1u l=3.62u m=1 b=0
cw_vctrl vctrl 0 15f
[code_sources $band $code]
vdiv_rst div_rst 0 0
xosc vdd 0 vctrl band3 band2 band1 band0 offset4 offset3 offset2 offset1 offset0
+ ib_vco ib_ilfd ib_buf vdd div_rst lo_p lo_n tankp tankn itankp itankn iout div1b pll_osc
xdiv2 vdd 0 div1b div_rst div2 div2b tspc_div2
xdiv3 vdd 0 div2b div_rst div3 div3b tspc_div2
cw_div2b div2b 0 3f
cw_div3 div3 0 3f
* start-up kicks on both tanks
ikick tankp tankn pulse(0 $kick 10p 10p 10p 50p)
ikick_ilfd itankp itankn pulse(0 $ilfd_kick 10p 10p 10p 100p)
.end
"
}

# sessions: ngspice held open on a pipe, so that one transient stops, takes new inputs and
# goes on from where it stopped

proc ilfd::session_open {name text step saved band code} {
    variable session
    lassign [hokan::session_start $name $text] session($name,channel) session($name,log)
    set session($name,step) $step
    set session($name,time) 0.0
    set session($name,index) 0
    set session($name,running) 0
    foreach {pin value} [concat [pins band $band 4] [pins offset $code 5]] {
        set session($name,pin,$pin) $value
    }
    session_command $name "set num_threads=1"
    session_command $name "set wr_singlescale"
    session_command $name "set wr_vecnames"
    session_command $name "save $saved"
}

# one command and its output; any error that ngspice reports stops the bench
proc ilfd::session_command {name text} {
    variable session
    hokan::session_send $name $session($name,channel) $session($name,log) $text \
        {(?i)error|fatal|timestep too small|aborted|too few|no such|not found|unknown}
}

proc ilfd::session_value {name expression} {
    foreach line [session_command $name "print $expression"] {
        if {[regexp {=\s*(\S+)\s*$} $line - value] && [string is double -strict $value]} {
            return $value
        }
    }
    error "ngspice $name printed no value for $expression"
}

# run on for a time, then stop
proc ilfd::session_run {name duration} {
    variable session
    variable horizon
    set until [expr {$session($name,time) + $duration}]
    if {$until >= $horizon} {
        error "session $name would run past [expr {$horizon * 1e9}] ns"
    }
    session_command $name "delete all"
    session_command $name "stop when time > $until"
    if {$session($name,running)} {
        set output [session_command $name resume]
    } else {
        set step $session($name,step)
        set output [session_command $name "tran $step $horizon 0 $step"]
        set session($name,running) 1
    }
    if {[lsearch -glob $output "*condition met*"] < 0} {
        error "ngspice $name did not reach [expr {$until * 1e9}] ns"
    }
    set session($name,index) [expr {int([session_value $name "length(time)"]) - 1}]
    set session($name,time) [session_value $name "time\[$session($name,index)\]"]
}

proc ilfd::session_mark {name} {
    variable session
    return $session($name,index)
}

# vectors from a mark to now, read back under their short names
proc ilfd::session_window {name from vectors} {
    variable session
    set to $session($name,index)
    if {$to - $from < 2} {
        error "session $name has no window from point $from"
    }
    session_command $name "let wtime = time\[$from,$to\]"
    set written {}
    foreach {vector short} $vectors {
        session_command $name "let w$short = $vector\[$from,$to\]"
        session_command $name "setscale w$short wtime"
        lappend written w$short
    }
    set file [file join [hokan::workdir] $name.window.txt]
    file delete $file
    session_command $name "wrdata $file [join $written]"
    return [read_window $file $vectors]
}

# a window file that wrdata wrote, under the vectors' short names
proc ilfd::read_window {file vectors} {
    set data [hokan::columns $file]
    if {![dict exists $data wtime]} {
        error "$file has no wtime column"
    }
    set result [dict create time [dict get $data wtime]]
    foreach {vector short} $vectors {
        if {![dict exists $data w$short]} {
            error "$file has no w$short column for $vector"
        }
        dict set result $short [dict get $data w$short]
    }
    return $result
}

# new code bits with edges of code_edge from now
proc ilfd::session_pins {name stem value width} {
    variable session
    variable code_edge
    set vdd [hokan::need_env SIGNOFF_VDD]
    set start [expr {$session($name,time) + 1e-12}]
    foreach {pin bit} [pins $stem $value $width] {
        set old $session($name,pin,$pin)
        if {$old == $bit} {
            continue
        }
        session_command $name "alter @v$pin\[pwl\] = \[ 0 [expr {$old * $vdd}] $start [expr {$old * $vdd}] [expr {$start + $code_edge}] [expr {$bit * $vdd}] \]"
        set session($name,pin,$pin) $bit
    }
}

proc ilfd::session_control {name value} {
    session_command $name "alter vcontrol = $value"
}

# new injected frequency, with the phase carried on so that the sines stay continuous
proc ilfd::session_frequency {name frequency} {
    variable session
    variable steps_per_period
    if {$frequency * $session($name,step) * $steps_per_period > 1.0 + 1e-9} {
        error "[format %.4f [expr {$frequency / 1e9}]] GHz would have fewer than $steps_per_period steps a period"
    }
    set vdd [hokan::need_env SIGNOFF_VDD]
    set phase [continued_phase $session($name,phase) $session($name,frequency) $frequency $session($name,time)]
    set amplitude $session($name,amplitude)
    session_command $name "alter @vtank_p\[sin\] = \[ $vdd $amplitude [format %.6f $frequency] 0 0 [format %.9f $phase] \]"
    session_command $name "alter @vtank_n\[sin\] = \[ $vdd $amplitude [format %.6f $frequency] 0 0 [format %.9f [expr {$phase + 180.0}]] \]"
    set session($name,frequency) [format %.6f $frequency]
    set session($name,phase) [format %.9f $phase]
}

# sine phase in degrees that keeps sin(2 pi f t + phase) continuous at time when f changes
proc ilfd::continued_phase {phase old new time} {
    return [expr {fmod($phase + 360.0 * ($old - $new) * $time, 360.0)}]
}

proc ilfd::session_close {name} {
    variable session
    if {![info exists session($name,channel)]} {
        return
    }
    set channel $session($name,channel)
    catch {puts $channel quit}
    catch {flush $channel}
    catch {
        while {[gets $channel line] >= 0} {
            puts $session($name,log) $line
        }
    }
    set status [catch {close $channel} message]
    close $session($name,log)
    array unset session $name,*
    if {$status} {
        error "ngspice $name ended badly: $message"
    }
}

# cpu seconds of a session's ngspice so far, or nothing where /proc does not tell
proc ilfd::session_cpu {name} {
    variable session
    set process [lindex [pid $session($name,channel)] 0]
    if {[catch {open /proc/$process/stat} fh]} {
        return ""
    }
    set stat [read $fh]
    close $fh
    set fields [regexp -all -inline {\S+} [string range $stat [string last ")" $stat]+2 end]]
    return [expr {([lindex $fields 11] + [lindex $fields 12]) / 100.0}]
}

proc ilfd::close_logged {name} {
    puts stderr "session $name: [session_cpu $name] CPU seconds, [format %.1f [expr {[session_time $name] * 1e9}]] ns"
    session_close $name
}

proc ilfd::session_time {name} {
    variable session
    return $session($name,time)
}

proc ilfd::close_sessions {} {
    variable session
    set names [lsort -unique [lmap key [array names session *,channel] {lindex [split $key ,] 0}]]
    foreach name $names {
        catch {session_close $name}
    }
}

# vco frequency and tank amplitude over a window
proc ilfd::vco_measure {data} {
    set times [dict get $data time]
    set positive [dict get $data tankp]
    set negative [dict get $data tankn]
    set difference [lmap p $positive n $negative {expr {$p - $n}}]
    set frequency [measure::frequency $times $difference 0.0]
    set amplitude [expr {([measure::worst_high $positive] - [measure::worst_low $positive]) / 2.0}]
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

# lock state of a train of rising output edges
proc ilfd::edge_lock {edges frequency} {
    if {[llength $edges] < 10} {
        error "a lock decision needs ten output edges or more, not [llength $edges]"
    }
    set first [lindex $edges 0]
    set last [lindex $edges end]
    set rate [expr {([llength $edges] - 1) / ($last - $first)}]
    set track [phase_track $edges $frequency]
    return [dict create locked [locked $track $rate $frequency] output $rate drift [drift $track] first $first last $last]
}

# crossings of half the supply from a time to another
proc ilfd::crossings_between {times values edge from to} {
    set level [expr {[hokan::need_env SIGNOFF_VDD] / 2.0}]
    return [lmap t [measure::crossings $times $values $level $edge] {expr {$t >= $from && $t <= $to ? $t : [continue]}}]
}

# lock state in a window; an output with too few edges for the drift rule is not locked
proc ilfd::window_state {times output frequency from to} {
    set edges [crossings_between $times $output rise $from $to]
    if {[llength $edges] >= 10} {
        return [edge_lock $edges $frequency]
    }
    set result [dict create locked 0 output 0.0 drift "" edges [llength $edges]]
    if {[llength $edges] >= 2} {
        set first [lindex $edges 0]
        set last [lindex $edges end]
        dict set result output [expr {([llength $edges] - 1) / ($last - $first)}]
        dict set result first $first
        dict set result last $last
    }
    return $result
}

proc ilfd::drift_text {state} {
    if {[dict get $state drift] eq ""} {
        return "none, [dict get $state edges] output edges"
    }
    return [format %+.3f [dict get $state drift]]
}

# clock rate that the first divider takes from the window, twice its own rate: rising edges
# are interpolated, and the time before the first and after the last counts at most one mean
# period, so a stretch without edges counts as clocks missed
proc ilfd::divided_rate {times values from to} {
    if {$to <= $from} {
        error "the divider window from [expr {$from * 1e9}] to [expr {$to * 1e9}] ns is empty"
    }
    set rises [crossings_between $times $values rise $from $to]
    if {[llength $rises] < 2} {
        # too few periods to interpolate, so each toggle is one clock taken
        return [expr {[llength [crossings_between $times $values both $from $to]] / ($to - $from)}]
    }
    set first [lindex $rises 0]
    set last [lindex $rises end]
    set period [expr {($last - $first) / ([llength $rises] - 1)}]
    set periods [expr {[llength $rises] - 1 + min(1.0, ($first - $from) / $period) + min(1.0, ($to - $last) / $period)}]
    return [expr {2.0 * $periods / ($to - $from)}]
}

# lock state, first divider rate and supply current of a window; the current is averaged
# over whole output periods, since its ripple at the output rate is large
proc ilfd::window_measure {data frequency} {
    set times [dict get $data time]
    set from [lindex $times 0]
    set to [lindex $times end]
    set result [window_state $times [dict get $data outp] $frequency $from $to]
    dict set result divided [divided_rate $times [dict get $data div] $from $to]
    dict set result clocks [llength [crossings_between $times [dict get $data div] both $from $to]]
    dict set result edges [llength [crossings_between $times [dict get $data outp] rise $from $to]]
    if {[dict exists $result first]} {
        dict set result current [measure::average $times [dict get $data current] [dict get $result first] [dict get $result last]]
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

# the count of a window as the controller's counter sees it behind the first divider, so a
# locked output that the divider does not follow counts what the divider takes. The divider
# follows when it toggles once for every rising output edge, give or take the one edge that
# its delay moves across a window boundary; its rate over a few periods is too coarse a test.
proc ilfd::window_count {state trim} {
    set follows [expr {abs([dict get $state clocks] - [dict get $state edges]) <= 1}]
    return [count [expr {[dict get $state locked] && $follows}] [dict get $state divided] $trim]
}

proc ilfd::power_mw {point code} {
    if {![dict exists $point current]} {
        error "the trimmed code $code gives no output at f_trim"
    }
    return [expr {1e3 * [dict get $point current] * [hokan::need_env SIGNOFF_VDD]}]
}

# the plateau rule: the longest run of counts that lie within 1 of each other and hold
# the lock count, as first and last index; on equal length the lower run stands
proc ilfd::plateau_run {counts target} {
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
    return $best
}

# holes as the sequencer sees them: codes whose count lies more than 1 from the lock count
# while codes below and above them count within 1 of it
proc ilfd::holes {visits target} {
    set near {}
    foreach visit $visits {
        if {abs([dict get $visit count] - $target) <= 1} {
            lappend near [dict get $visit code]
        }
    }
    if {[llength $near] < 2} {
        return {}
    }
    set low [tcl::mathfunc::min {*}$near]
    set high [tcl::mathfunc::max {*}$near]
    set result {}
    foreach visit $visits {
        set code [dict get $visit code]
        if {abs([dict get $visit count] - $target) > 1 && $code > $low && $code < $high} {
            lappend result $code
        }
    }
    return [lsort -integer -unique $result]
}

# the sequencer's offset trim: every fourth code, the plateau rule on those, each plateau
# edge bisected, the centre taken and confirmed by one more window; visit is a command
# that runs one window at a code and returns its count and lock state
proc ilfd::calibrate {visit} {
    variable codes
    variable coarse_step
    variable window
    set target [expr {2 * $window}]
    set visits {}

    # coarse sweep
    set coarse {}
    for {set code 0} {$code < $codes} {incr code $coarse_step} {
        lappend coarse $code
    }
    set counts {}
    foreach code $coarse {
        set result [calibration_window $visit $code]
        lappend visits $result
        lappend counts [dict get $result count]
    }
    set run [plateau_run $counts $target]
    if {$run eq ""} {
        return [dict create found 0 fail 1 visits $visits holes [holes $visits $target]]
    }
    lassign $run first last
    set low [lindex $coarse $first]
    set high [lindex $coarse $last]
    set least [tcl::mathfunc::min {*}[lrange $counts $first $last]]
    set most [tcl::mathfunc::max {*}[lrange $counts $first $last]]

    # lower edge
    set outside [expr {$first > 0 ? [lindex $coarse [expr {$first - 1}]] : -1}]
    while {$low - $outside > 1} {
        set middle [expr {($low + $outside) / 2}]
        set result [calibration_window $visit $middle]
        lappend visits $result
        set count [dict get $result count]
        if {max($most, $count) - min($least, $count) <= 1} {
            set low $middle
            set least [expr {min($least, $count)}]
            set most [expr {max($most, $count)}]
        } else {
            set outside $middle
        }
    }

    # upper edge
    set outside [expr {$last + 1 < [llength $coarse] ? [lindex $coarse [expr {$last + 1}]] : $codes}]
    while {$outside - $high > 1} {
        set middle [expr {($high + $outside) / 2}]
        set result [calibration_window $visit $middle]
        lappend visits $result
        set count [dict get $result count]
        if {max($most, $count) - min($least, $count) <= 1} {
            set high $middle
            set least [expr {min($least, $count)}]
            set most [expr {max($most, $count)}]
        } else {
            set outside $middle
        }
    }

    # centre and its confirming window
    set centre [expr {($low + $high + 1) / 2}]
    set confirm [calibration_window $visit $centre]
    lappend visits $confirm
    set fail [expr {$high - $low + 1 < 6 || $low == 0 || $high == $codes - 1 || [dict get $confirm count] != $target}]
    set margin [expr {min($low, $codes - 1 - $high)}]
    return [dict create found 1 fail $fail low $low high $high centre $centre margin $margin \
        confirm $confirm visits $visits holes [holes $visits $target]]
}

proc ilfd::calibration_window {visit code} {
    set result [{*}$visit $code]
    foreach key {count locked} {
        if {![dict exists $result $key] || ![string is integer -strict [dict get $result $key]]} {
            error "the window at code $code gave no $key"
        }
    }
    dict set result code $code
    return $result
}

# the last grid step that locks as the frequency steps out one grid step at a time from start;
# a start that does not lock moves inward until one does. Step 0 counts as locked and an edge
# beyond limit reads as limit.
proc ilfd::edge_staircase {probe start limit} {
    set step [expr {max(0, min($start, $limit))}]
    while {$step > 0 && ![{*}$probe $step]} {
        incr step -1
    }
    while {$step < $limit && [{*}$probe [expr {$step + 1}]]} {
        incr step
    }
    return $step
}

# the least edge over several edges, each probed by {*}$probe EDGE STEP: every edge is tried
# at the running least, and an edge that fails there is walked inward to its own last locking
# step; when every edge holds the guess, the least is raised until some edge fails one step
# further
proc ilfd::least_edge {probe edges guess limit} {
    set least [expr {max(0, min($guess, $limit))}]
    set bounded [expr {$least == $limit}]
    foreach edge $edges {
        if {$least > 0 && ![{*}$probe $edge $least]} {
            set step [expr {$least - 1}]
            while {$step > 0 && ![{*}$probe $edge $step]} {
                incr step -1
            }
            set least $step
            set bounded 1
        }
    }

    # every edge held the guess, so raise it
    while {!$bounded && $least < $limit} {
        foreach edge $edges {
            if {![{*}$probe $edge [expr {$least + 1}]]} {
                set bounded 1
                break
            }
        }
        if {!$bounded} {
            incr least
        }
    }
    return $least
}

# vco session: the trim point from the kick, then one setting after another
proc ilfd::vco_open {} {
    variable trim_band
    variable trim_control
    variable start_code
    variable vco_start
    variable vco_observe
    variable vco_highest
    variable vco_state
    variable vco_cache
    array unset vco_cache
    set text [vco_deck "ilfd bench vco" $trim_band $trim_control $start_code]
    session_open vco $text [time_step $vco_highest] "v(tankp) v(tankn)" $trim_band $start_code
    set vco_state [dict create band $trim_band control $trim_control code $start_code]
    session_run vco [expr {$vco_start - $vco_observe}]
    set from [session_mark vco]
    session_run vco $vco_observe
    set result [vco_checked [session_window vco $from {v(tankp) tankp v(tankn) tankn}]]
    set vco_cache($trim_band,$trim_control) $result
    return $result
}

proc ilfd::vco_checked {data} {
    variable session
    variable steps_per_period
    set result [vco_measure $data]
    if {[dict get $result frequency] * $session(vco,step) * $steps_per_period > 1.0 + 1e-9} {
        error "the vco at [format %.4f [expr {[dict get $result frequency] / 1e9}]] GHz has fewer than $steps_per_period steps a period"
    }
    return $result
}

# vco frequency at a band and control voltage, the ilfd load at code; remembered
proc ilfd::vco_frequency {band control code} {
    variable vco_state
    variable vco_cache
    variable band_settle
    variable control_settle
    variable vco_sample
    if {[info exists vco_cache($band,$control)]} {
        return $vco_cache($band,$control)
    }
    set settle 0.0
    if {$code != [dict get $vco_state code]} {
        session_pins vco offset $code 5
        set settle $band_settle
    }
    if {$band != [dict get $vco_state band]} {
        session_pins vco band $band 4
        set settle $band_settle
    }
    if {$control != [dict get $vco_state control]} {
        session_control vco $control
        set settle [expr {max($settle, $control_settle)}]
    }
    set vco_state [dict create band $band control $control code $code]
    if {$settle > 0} {
        session_run vco $settle
    }
    set from [session_mark vco]
    session_run vco $vco_sample
    set vco_cache($band,$control) [vco_checked [session_window vco $from {v(tankp) tankp v(tankn) tankn}]]
    return $vco_cache($band,$control)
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

# one window of an ilfd session after a settling time
proc ilfd::ilfd_window {name settle frequency} {
    variable observe
    if {$settle > 0} {
        session_run $name $settle
    }
    set from [session_mark $name]
    session_run $name $observe
    return [window_read $name $from $frequency]
}

# lock, divider count and current of the window from a mark to now
proc ilfd::window_read {name from frequency} {
    return [window_measure [session_window $name $from {v(outp) outp v(div) div i(vilfd) current}] $frequency]
}

proc ilfd::ilfd_open {name frequency amplitude band code control highest} {
    variable session
    set text [ilfd_deck "ilfd bench $name" $frequency $amplitude $band $code $control]
    session_open $name $text [time_step $highest] "v(outp) v(div) i(vilfd)" $band $code
    set session($name,frequency) $frequency
    set session($name,phase) 0.0
    set session($name,amplitude) $amplitude
}

# lock after a change of frequency: a window early_settle after the change, and when that one
# is not locked, a second one approach_settle after it; one grid step past an edge the divider
# slips faster than the rule allows in either window
proc ilfd::settled_window {name frequency} {
    variable early_settle
    variable approach_settle
    variable observe
    session_run $name $early_settle
    set early [session_mark $name]
    session_run $name [expr {$approach_settle - $early_settle}]
    set late [session_mark $name]
    session_run $name [expr {$observe - $approach_settle + $early_settle}]
    set state [window_read $name $early $frequency]
    if {![dict get $state locked]} {
        session_run $name [expr {$approach_settle - $early_settle}]
        set state [window_read $name $late $frequency]
    }
    return $state
}

# one sequencer window at a code of the trim session
proc ilfd::trim_window {trim code} {
    variable session
    variable kick_settle
    variable code_settle
    variable window
    set settle $kick_settle
    if {$session(trim,running)} {
        session_pins trim offset $code 5
        set settle $code_settle
    }
    if {[catch {ilfd_window trim $settle $trim} state]} {
        error "offset code $code: $state"
    }
    dict set state count [window_count $state $trim]
    if {[dict get $state locked] && [dict get $state count] != 2 * $window} {
        puts stderr "code $code: locked, but the first divider toggles [dict get $state clocks] times for [dict get $state edges] output edges"
    }
    puts stderr "code $code: count [dict get $state count], locked [dict get $state locked], drift [drift_text $state]"
    return $state
}

# lock at a grid step from a centre frequency; a step is reached straight from the last
# step read when that one locked nearer the centre on the same side, and otherwise by way of
# the centre, so every step is approached from lock
proc ilfd::edge_probe {name centre grid side step} {
    variable probe_state
    variable centre_settle
    set frequency [expr {$centre * (1 + $side * $step * $grid)}]
    set last $probe_state($name)
    set straight [expr {[dict get $last centre] == $centre && [dict get $last locked]
        && ([dict get $last step] == 0 || ([dict get $last side] == $side && [dict get $last step] < $step))}]
    if {!$straight} {
        session_frequency $name $centre
        session_run $name $centre_settle
    }
    session_frequency $name $frequency
    set state [settled_window $name $frequency]
    set locked [dict get $state locked]
    set probe_state($name) [dict create centre $centre side $side step $step locked $locked]
    puts stderr "$name: [format %+.2f [expr {100 * $side * $step * $grid}]] % of [format %.4f [expr {$centre / 1e9}]] GHz, locked $locked, drift [drift_text $state]"
    return $locked
}

# tracking: one edge is a point and a side
proc ilfd::track_probe {points edge step} {
    variable track_point
    variable track_grid
    variable point_settle
    variable probe_state
    lassign $edge index side
    lassign [lindex $points $index] band control frequency
    if {$track_point != $index} {
        session_pins track band $band 4
        session_control track $control
        session_frequency track $frequency
        session_run track $point_settle
        set track_point $index
        array unset probe_state track
        set probe_state(track) [dict create centre $frequency side 0 step 0 locked 1]
    }
    return [edge_probe track $frequency $track_grid $side $step]
}

# distance from an unlocked frequency to the nearest lock, in 1 % steps and then by bisection;
# {*}$test FREQUENCY is 1 where the divider does not lock
proc ilfd::unlock_distance {test frequency} {
    variable span
    variable track_grid
    for {set k 1} {$k <= 100 * $span} {incr k} {
        foreach sign {-1 1} {
            set probe [expr {$frequency * (1 + $sign * 0.01 * $k)}]
            if {![{*}$test $probe]} {
                set inside $frequency
                set outside $probe
                while {abs($outside - $inside) > $track_grid * $frequency * 1.001} {
                    set middle [expr {($inside + $outside) / 2.0}]
                    if {[{*}$test $middle]} {
                        set inside $middle
                    } else {
                        set outside $middle
                    }
                }
                return [expr {abs($inside / $frequency - 1)}]
            }
        }
    }
    error "no lock within [expr {100 * $span}] % of [expr {$frequency / 1e9}] GHz"
}

proc ilfd::unlocked_at {name frequency} {
    session_frequency $name $frequency
    set locked [dict get [settled_window $name $frequency] locked]
    puts stderr "$name: [format %.4f [expr {$frequency / 1e9}]] GHz, locked $locked"
    return [expr {!$locked}]
}

# a lock edge in grid steps from the codes that lock on that side of the centre, at the
# bank's nominal step
proc ilfd::plateau_estimate {codes} {
    variable code_step
    variable lock_grid
    return [expr {int(round($codes * $code_step / $lock_grid))}]
}

# one chain window: the vco's frequency, whether the ilfd is locked at half of it, and
# whether the first flop halves the ilfd output and the second flop halves the first. Edges
# count only from below 20 % to above 80 % of the supply. A window in which the ilfd output
# has too few such edges counts wrong, since the controller would count it so.
proc ilfd::chain_judge {data} {
    set vdd [hokan::need_env SIGNOFF_VDD]
    set low [expr {0.2 * $vdd}]
    set high [expr {0.8 * $vdd}]
    set times [dict get $data time]
    set from [lindex $times 0]
    set difference [lmap p [dict get $data tankp] n [dict get $data tankn] {expr {$p - $n}}]
    set frequency [measure::frequency $times $difference 0.0]
    set clock [measure::rising_edges $times [dict get $data iout] $low $high]
    set first [measure::rising_edges $times [dict get $data div1b] $low $high]
    set second [measure::rising_edges $times [dict get $data div2b] $low $high]
    set result [dict create frequency $frequency output 0.0 locked 0 first 0 second 0 counts 0]
    if {[llength $clock] < 12} {
        return $result
    }
    set lock [edge_lock $clock $frequency]
    dict set result output [dict get $lock output]
    dict set result locked [dict get $lock locked]
    dict set result first [measure::halves $clock $first $from 5]
    if {[dict get $result first] && [llength $first] >= 6} {
        dict set result second [measure::halves $first $second $from 2]
    }
    dict set result counts [expr {[dict get $result locked] && [dict get $result first] && [dict get $result second]}]
    return $result
}

# the bands whose ilfd output brackets low to high: the walk goes up from start until an
# output reaches high, then down from below start until one reaches low; visit BAND returns
# the output of a band. Returns the bands in the order visited; a range that the bands do not
# reach at either end fails.
proc ilfd::chain_walk {visit start low high last} {
    if {$low >= $high} {
        error "a bracket needs low < high"
    }
    set visited [list $start]
    set output [{*}$visit $start]
    set band $start
    while {$output < $high} {
        if {$band == $last} {
            error "band $last gives [format %.4f [expr {$output / 1e9}]] GHz, below [format %.4f [expr {$high / 1e9}]] GHz"
        }
        incr band
        lappend visited $band
        set output [{*}$visit $band]
    }
    set band $start
    set output [{*}$visit $start]
    while {$output > $low} {
        if {$band == 0} {
            error "band 0 gives [format %.4f [expr {$output / 1e9}]] GHz, above [format %.4f [expr {$low / 1e9}]] GHz"
        }
        incr band -1
        lappend visited $band
        set output [{*}$visit $band]
    }
    return $visited
}

# settling time before a chain window, from the last window's band, code and control
proc ilfd::chain_settle {from to} {
    variable chain_jump_settle
    variable chain_control_settle
    variable chain_band_settles
    variable chain_code_settle
    variable chain_carry_settle
    lassign $from band code above
    lassign $to next_band next_code next_above
    set settle 0.0
    set step [expr {abs($next_band - $band)}]
    if {$step > 1} {
        set settle $chain_jump_settle
    } elseif {$step == 1} {
        set highest [expr {int(floor(log($band ^ $next_band) / log(2)))}]
        set settle [lindex $chain_band_settles $highest]
    }
    if {$next_code != $code} {
        set changed [expr {$code ^ $next_code}]
        set settle [expr {max($settle, $changed >= 8 ? $chain_carry_settle : $chain_code_settle)}]
    }
    if {$next_above != $above} {
        set settle [expr {max($settle, $chain_control_settle)}]
    }
    if {$settle == 0.0} {
        error "a chain window repeats band $band, code $code"
    }
    return $settle
}

# one chain window at a band, an offset code and vctrl at vref plus above
proc ilfd::chain_point {band code above} {
    variable chain_state
    variable chain_observe
    variable chain_results
    set key $band,$code,$above
    if {[info exists chain_results($key)]} {
        return $chain_results($key)
    }
    set settle [chain_settle $chain_state [list $band $code $above]]
    lassign $chain_state last_band last_code last_above
    if {$band != $last_band} {
        session_pins chain band $band 4
    }
    if {$code != $last_code} {
        session_pins chain offset $code 5
    }
    if {$above != $last_above} {
        session_command chain "alter vcontrol = $above"
    }
    set chain_state [list $band $code $above]
    session_run chain $settle
    set from [session_mark chain]
    session_run chain $chain_observe
    set result [chain_judge [session_window chain $from {v(tankp) tankp v(tankn) tankn v(iout) iout v(div1b) div1b v(div2b) div2b}]]
    set chain_results($key) $result
    puts stderr "chain: band $band, code $code, vref [format %+.3f $above] V: vco [format %.4f [expr {[dict get $result frequency] / 1e9}]] GHz, ilfd output [format %.4f [expr {[dict get $result output] / 1e9}]] GHz, locked [dict get $result locked], first flop [dict get $result first], second flop [dict get $result second]"
    return $result
}

# half the vco at a band at vref and the trimmed code, which places a band in the bracket
# whether it counts or not
proc ilfd::chain_output {code band} {
    return [expr {[dict get [chain_point $band $code 0.0] frequency] / 2.0}]
}

# The chain at vref over the bands that bracket the ilfd output range, at the trimmed code and
# at the codes on either side of it, since the trim's centre moves by a code with its windows
# and its input; then at the top band at vref and at the top of the control range. The walk
# at the trimmed code ends at the lowest band, so the codes below and above it walk the bracket
# up and then down, one band at a time.
proc ilfd::chain_run {code} {
    variable trim_band
    variable chain_low
    variable chain_high
    variable chain_top_band
    variable chain_top_control
    variable chain_highest
    variable chain_state
    variable chain_results
    variable vco_start
    variable chain_control_settle
    variable codes
    array unset chain_results
    if {$code < 1 || $code > $codes - 2} {
        error "the trimmed code $code has no code on each side"
    }
    set text [chain_deck "ilfd bench chain" $trim_band $code]
    session_open chain $text [time_step $chain_highest] "v(tankp) v(tankn) v(iout) v(div1b) v(div2b) v(vref)" $trim_band $code
    # the first window takes the control's settling time after the start-up
    set chain_state [list $trim_band $code start]
    session_run chain [expr {$vco_start - $chain_control_settle}]

    set bands [lsort -integer [chain_walk [list ilfd::chain_output $code] $trim_band $chain_low $chain_high $chain_top_band]]
    foreach band $bands {
        chain_point $band [expr {$code - 1}] 0.0
    }
    foreach band [lreverse $bands] {
        chain_point $band [expr {$code + 1}] 0.0
    }
    set miscounts 0
    set outputs {}
    foreach band $bands {
        lappend outputs [chain_output $code $band]
        foreach neighbour [list [expr {$code - 1}] $code [expr {$code + 1}]] {
            if {![dict get [chain_point $band $neighbour 0.0] counts]} {
                incr miscounts
            }
        }
    }
    set top [chain_point $chain_top_band $code 0.0]
    set vref [session_value chain "v(vref)\[[session_mark chain]\]"]
    puts "chain_vref_v = [format %.4f $vref]"
    set highest [chain_point $chain_top_band $code [expr {$chain_top_control - $vref}]]
    close_logged chain

    puts "chain_bands = [llength $bands]"
    puts "chain_windows = [expr {3 * [llength $bands]}]"
    puts "chain_miscounts = $miscounts"
    puts "chain_low_ghz = [format %.4f [expr {[measure::worst_low $outputs] / 1e9}]]"
    puts "chain_high_ghz = [format %.4f [expr {[measure::worst_high $outputs] / 1e9}]]"
    puts "chain_top_ghz = [format %.4f [expr {[dict get $highest frequency] / 2e9}]]"
    puts "chain_top_counts = [expr {[dict get $top counts] && [dict get $highest counts]}]"
}

proc ilfd::main {} {
    try {
        measure_all
    } finally {
        close_sessions
    }
}

proc ilfd::measure_all {} {
    variable trim_band
    variable trim_control
    variable targets
    variable track_controls
    variable span
    variable lock_grid
    variable track_grid
    variable track_point
    variable probe_state
    variable point_settle
    variable kick_settle
    variable approach_settle
    array unset probe_state

    # vco at the trim point
    set trim [vco_open]
    set ftrim [dict get $trim frequency]
    set amplitude [dict get $trim amplitude]
    puts "f_trim_ghz = [format %.4f [expr {$ftrim / 1e9}]]"
    puts "amplitude_v = [format %.3f $amplitude]"

    # offset trim as the sequencer runs it
    ilfd_open trim $ftrim $amplitude $trim_band 0 $trim_control [expr {$ftrim * (1 + $span)}]
    set trimmed [calibrate [list ilfd::trim_window $ftrim]]
    set holes [dict get $trimmed holes]
    puts stderr "visited: [lmap visit [dict get $trimmed visits] {list [dict get $visit code] [dict get $visit count] [dict get $visit locked]}]"
    if {![dict get $trimmed found]} {
        puts "plateau_holes = [llength $holes]"
        puts "cal_fail = 1"
        error "no plateau in the offset sweep"
    }
    set centre [dict get $trimmed centre]

    # the confirming window can end inside the pull-in after the sequencer's step to the
    # centre, so an unlocked one is read again after the probes' settling time
    set point [dict get $trimmed confirm]
    if {![dict get $point locked]} {
        set point [ilfd_window trim $approach_settle $ftrim]
        puts stderr "code $centre read again at f_trim: locked [dict get $point locked], drift [drift_text $point]"
    }
    set power [power_mw $point $centre]

    # lock edges at the trimmed code, stepped out from the plateau's estimate
    set limit [expr {int(round($span / $lock_grid)) - 1}]
    if {[dict get $point locked]} {
        set probe_state(trim) [dict create centre $ftrim side 0 step 0 locked 1]
        set below [plateau_estimate [expr {[dict get $trimmed high] - $centre}]]
        set above [plateau_estimate [expr {$centre - [dict get $trimmed low]}]]
        set low [expr {$lock_grid * [edge_staircase [list ilfd::edge_probe trim $ftrim $lock_grid -1] $below $limit]}]
        set high [expr {$lock_grid * [edge_staircase [list ilfd::edge_probe trim $ftrim $lock_grid 1] $above $limit]}]
    } else {
        puts stderr "the trimmed code $centre does not lock at f_trim"
        set low 0.0
        set high 0.0
    }
    close_logged trim

    # tracking over the bands that the search picks for the ends of the range
    set points {}
    set controls $track_controls
    foreach target $targets {
        set band [search_band $target $centre]
        # the second band takes the control voltages in reverse, so the control steps once less
        foreach control $controls {
            set frequency [dict get [vco_frequency $band $control $centre] frequency]
            puts stderr "band $band at $control V: [format %.4f [expr {$frequency / 1e9}]] GHz"
            lappend points [list $band $control $frequency]
        }
        set controls [lreverse $controls]
    }
    close_logged vco
    set highest [tcl::mathfunc::max {*}[lmap point $points {lindex $point 2}]]
    lassign [lindex $points 0] band control frequency
    ilfd_open track $frequency $amplitude $band $centre $control [expr {$highest * (1 + $span)}]
    session_run track [expr {$kick_settle + $point_settle}]
    set track_point 0
    set probe_state(track) [dict create centre $frequency side 0 step 0 locked 1]
    set edges {}
    for {set index 0} {$index < [llength $points]} {incr index} {
        lappend edges [list $index -1] [list $index 1]
    }
    set limit [expr {int(round($span / $track_grid)) - 1}]
    set guess [expr {int(floor(min($low, $high) / $track_grid + 1e-9))}]
    set least [least_edge [list ilfd::track_probe $points] $edges $guess $limit]
    set margin [expr {100 * $least * $track_grid}]
    if {$least == 0} {
        # a point that does not lock at the vco's frequency has a negative margin
        set margins {}
        for {set index 0} {$index < [llength $points]} {incr index} {
            lassign [lindex $points $index] band control frequency
            if {[track_probe $points [list $index 1] 0]} {
                lappend margins 0.0
            } else {
                lappend margins [expr {-100 * [unlock_distance {ilfd::unlocked_at track} $frequency]}]
            }
        }
        set margin [measure::worst_low $margins]
    }
    close_logged track

    # the first dividers behind the buffer at the trimmed code
    chain_run $centre

    puts "lock_pct = [format %.3f [expr {100 * min($low, $high)}]]"
    puts "lock_low_pct = [format %.3f [expr {100 * $low}]]"
    puts "lock_high_pct = [format %.3f [expr {100 * $high}]]"
    puts "plateau_low = [dict get $trimmed low]"
    puts "plateau_high = [dict get $trimmed high]"
    puts "centre_code = $centre"
    puts "plateau_margin = [dict get $trimmed margin]"
    puts "plateau_holes = [llength $holes]"
    puts "track_margin_pct = [format %.3f $margin]"
    puts "power_mw = [format %.3f $power]"
    puts "cal_fail = [dict get $trimmed fail]"
}
