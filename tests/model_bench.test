# model bench measurements on signals and tables with known answers

source [file join $root bench model.tcl]

set model_cases [file join $here cases]

# the level that the crossings use, put back at the end of the file
set model_saved_vdd [expr {[info exists env(SIGNOFF_VDD)] ? [list $env(SIGNOFF_VDD)] : {}}]
set env(SIGNOFF_VDD) 1.2

proc model_near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# waveforms of the oscillator section: a tank whose frequency and control voltage step
# at the given times, phase continuous, and an ilfd output at half the tank's phase;
# levels is a list of {start frequency vctrl}
proc model_oscillator_data {levels step stop {slip_at ""}} {
    set times {}
    set tankp {}
    set tankn {}
    set vctrl {}
    set vcp {}
    set iout {}
    set phase 0.0
    set index 0
    set count [expr {int(round($stop / $step))}]
    for {set i 0} {$i <= $count} {incr i} {
        set t [expr {$i * $step}]
        while {$index + 1 < [llength $levels] && $t >= [lindex $levels $index+1 0]} {
            incr index
        }
        lassign [lindex $levels $index] start frequency control
        if {$i > 0} {
            set phase [expr {$phase + 2 * acos(-1) * $frequency * $step}]
        }
        set half [expr {$phase / 2}]
        if {$slip_at ne "" && $t > $slip_at} {
            set half [expr {$half + acos(-1) * ($t - $slip_at) / 1e-9}]
        }
        lappend times $t
        lappend tankp [expr {1.2 + 0.4 * sin($phase)}]
        lappend tankn [expr {1.2 - 0.4 * sin($phase)}]
        lappend vctrl [expr {$control + 0.05 * cos(2 * $phase)}]
        lappend vcp $control
        lappend iout [expr {0.6 + 0.6 * sin($half)}]
    }
    return [dict create time $times v(tankp) $tankp v(tankn) $tankn v(vctrl) $vctrl v(vcp) $vcp v(iout) $iout]
}

# finite numbers

test model-finite {numbers pass, words and non-finite values fail} -body {
    list [model::finite 1e-12] [model::finite -3] [model::finite nan] [model::finite Inf] \
        [model::finite 1e400] [model::finite abc] [catch {model::require_finite "x" 1 NaN}]
} -result {1 1 0 0 0 0 1}

# waveform spans

test model-span-mean {mean of a ramp over part of it, read from the inside only} -body {
    set t {0 1 2 3 4}
    set v {0 10 20 30 40}
    list [model::span_mean $t $v 1.5 3.5] [catch {model::span_mean $t $v 3 5}] [catch {model::span_mean $t $v 2 2}]
} -result {25.0 1 1}

test model-span-fundamental {peak amplitude of a sine over whole periods, with an offset} -body {
    set t {}
    set v {}
    for {set i 0} {$i <= 4000} {incr i} {
        set time [expr {$i * 1e-12}]
        lappend t $time
        lappend v [expr {0.7 + 0.25 * sin(2 * acos(-1) * 1e9 * $time + 0.3)}]
    }
    model_near [model::span_fundamental $t $v 1e9 0 4e-9] 0.25 1e-5
} -result 1

test model-running-integral {integral of a constant and of a ramp} -body {
    list [model::running_integral {0 1 2} {2 2 2}] [model::running_integral {0 1 2} {0 1 2}]
} -result {{0.0 2.0 4.0} {0.0 0.5 2.0}}

test model-inside {crossings inside a span, ends included} -body {
    model::inside {1 2 3 4 5} 2 4
} -result {2 3 4}

# loop filter

# one ac point of the filter with known parts: admittance at vcp with vctrl held, the
# current through R3 and the zero node over vcp
proc model_filter_point {frequency r1 c1 c2 r3} {
    set w [expr {2 * acos(-1) * $frequency}]
    # branch R1 + 1/(j w C1): admittance 1 / (R1 - j / (w C1))
    set a $r1
    set b [expr {-1.0 / ($w * $c1)}]
    set magnitude [expr {$a * $a + $b * $b}]
    set branch_re [expr {$a / $magnitude}]
    set branch_im [expr {-$b / $magnitude}]
    # zero node: (1/(j w C1)) / (R1 + 1/(j w C1)) = 1 / (1 + j w R1 C1)
    set x [expr {$w * $r1 * $c1}]
    set zero_re [expr {1.0 / (1 + $x * $x)}]
    set zero_im [expr {-$x / (1 + $x * $x)}]
    return [list $frequency [expr {$branch_re + 1.0 / $r3}] [expr {$branch_im + $w * $c2}] \
        [expr {1.0 / $r3}] 0.0 $zero_re $zero_im]
}

test model-filter-known {R1, C1, C2 and R3 back from an ac point, at two sets of values} -body {
    set result {}
    foreach parts {{5600 120e-12 0.83e-12 1000} {6270 132e-12 0.9e-12 1110}} {
        set values [model::filter_values {*}[model_filter_point 4e6 {*}$parts]]
        foreach key {r1_ohm c1_f c2_f r3_ohm} expected $parts {
            lappend result [model_near [dict get $values $key] $expected [expr {1e-9 * $expected}]]
        }
    }
    set result
} -result {1 1 1 1 1 1 1 1}

test model-filter-bad {a garbled number, no current through R3 or a zero node that leads fail} -body {
    set point [model_filter_point 4e6 5600 120e-12 0.83e-12 1000]
    list [catch {model::filter_values {*}[lreplace $point 1 1 x]}] \
        [catch {model::filter_values {*}[lreplace $point 3 3 0.0]}] \
        [catch {model::filter_values {*}[lreplace $point 6 6 0.1]}]
} -result {1 1 1}

# oscillator section

test model-code-sources {a change from band 7 to band 8 moves every bit once, through 1 kOhm} -body {
    set text [model::code_sources band 4 {0 7 1e-9 8}]
    list [regexp {vband3 band3_drive 0 pwl\(0 0 1.00000e-09 0 1.05000e-09 \{vdd\}\)} $text] \
        [regexp {vband0 band0_drive 0 pwl\(0 \{vdd\} 1.00000e-09 \{vdd\} 1.05000e-09 0\)} $text] \
        [regexp {rband2 band2_drive band2 1k} $text]
} -result {1 1 1}

test model-window-figures {frequency and mean control voltage of each level of a staircase} -body {
    set levels {{0 6.3e9 0.35} {2e-9 6.35e9 0.45} {4e-9 6.41e9 0.55}}
    set data [model_oscillator_data $levels 2e-12 6e-9]
    set figures [model::window_figures $data {{0.5e-9 2e-9} {2.3e-9 4e-9 2} {4.3e-9 6e-9 4}}]
    set result {}
    foreach figure $figures level $levels {
        lappend result [model_near [dict get $figure frequency] [lindex $level 1] 10e3] \
            [model_near [dict get $figure vctrl] [lindex $level 2] 1e-4] \
            [model_near [dict get $figure amplitude] 0.4 1e-3]
    }
    lappend result [dict get [lindex $figures 1] periods] [dict get [lindex $figures 2] periods]
} -result {1 1 1 1 1 1 1 1 1 2 4}

test model-window-charge {charge into vctrl through R3 follows the difference of vcp and vctrl} -body {
    set data [model_oscillator_data {{0 6.4e9 0.6}} 2e-12 2e-9]
    # vcp 10 mV above vctrl's mean through 1 kOhm puts 10 uA in, 1e-14 C a nanosecond,
    # and the windows' mean charges lie as far apart as their starts
    dict set data v(vcp) [lmap v [dict get $data v(vcp)] {expr {$v + 0.01}}]
    lassign [model::window_figures $data {{0.2e-9 0.7e-9 2} {1.2e-9 1.7e-9 2}} 1000.0] a b
    set expected [expr {1e-5 * ([dict get $b from] - [dict get $a from])}]
    list [model_near [expr {[dict get $b charge] - [dict get $a charge]}] $expected 1e-17] \
        [model_near $expected 0.94e-14 0.01e-14]
} -result {1 1}

test model-window-coarse {a time step over a fiftieth of the vco period fails} -body {
    model::window_figures [model_oscillator_data {{0 6.4e9 0.6}} 4e-12 2e-9] {{0.2e-9 1.8e-9}}
} -returnCodes error -match glob -result {*over a fiftieth*}

test model-window-missing {a missing column or too short a window fails} -body {
    set data [model_oscillator_data {{0 6.4e9 0.6}} 2e-12 2e-9]
    list [catch {model::window_figures [dict remove $data v(iout)] {{0.2e-9 1.8e-9}}}] \
        [catch {model::window_figures $data {{0.2e-9 0.4e-9}}}] \
        [catch {model::window_figures $data {{0.2e-9 0.5e-9 6}}}]
} -result {1 1 1}

test model-ilfd-slips {an ilfd at half the tank slips nothing, one that drifts half a cycle a nanosecond slips} -body {
    set locked [model_oscillator_data {{0 6.4e9 0.6}} 2e-12 8e-9]
    set slipping [model_oscillator_data {{0 6.4e9 0.6}} 2e-12 8e-9 1e-9]
    list [model::ilfd_slips $locked 0.5e-9 8e-9] [expr {[model::ilfd_slips $slipping 0.5e-9 8e-9] > 0}]
} -result {0 1}

# band search: 16 bands with the given frequencies, counting the bands asked for
proc model_band_table {frequencies bands} {
    global model_asked
    lappend model_asked {*}$bands
    set result [dict create]
    foreach band $bands {
        dict set result $band [lindex $frequencies $band]
    }
    return $result
}

proc model_rising_bands {} {
    set frequencies {}
    for {set band 0} {$band < 16} {incr band} {
        lappend frequencies [expr {5.9e9 + 60e6 * $band}]
    }
    return $frequencies
}

test model-search-known {binary search, then the nearer of the band found and the next} -body {
    set ::model_asked {}
    set frequencies [model_rising_bands]
    # band 5 is 6.2 GHz and band 6 6.26 GHz: 6.24 is nearer 6; 6.55 lies between 10 and 11
    lassign [model::search_bands [list model_band_table $frequencies] {6.24e9 6.4e9 6.55e9}] bands known
    list $bands [lsort -integer -unique $::model_asked]
} -result {{6 8 11} {4 5 6 8 9 10 11 12}}

test model-search-broken-bank {a bank whose top bit falls misleads the binary search as it would the sequencer} -body {
    set frequencies [model_rising_bands]
    # bands 8 to 15 swapped with 0 to 7: the search climbs to band 15 at 6.32 GHz while
    # band 0 at 6.38 GHz is nearer
    set swapped [concat [lrange $frequencies 8 end] [lrange $frequencies 0 7]]
    lindex [model::search_bands [list model_band_table $swapped] {6.4e9}] 0
} -result 15

test model-search-garbled {a band that the measure leaves out or reads as a word fails} -body {
    set frequencies [lreplace [model_rising_bands] 8 8 fast]
    list [catch {model::search_bands [list model_band_table $frequencies] {6.4e9}}] \
        [catch {model::search_bands {apply {{bands} {return {}}}} {6.4e9}}]
} -result {1 1}

test model-gray-order {bands in Gray order whatever order they come in, a band outside 0 to 15 fails} -body {
    list [model::gray_order {6 7 8 9 10 11}] [model::gray_order {11 10 9 8 7 6}] [model::gray_order {2 3 4 5 6 7 8 9}] \
        [catch {model::gray_order {15 16}}] [catch {model::gray_order {3 x}}]
} -result {{6 7 10 11 9 8} {6 7 10 11 9 8} {3 2 6 7 5 4 9 8} 1 1}

test model-band-hold {the highest bit that changes sets the wait, in either direction} -body {
    list [model::band_hold 6 7] [model::band_hold 7 6] [model::band_hold 11 9] [model::band_hold 2 6] \
        [model::band_hold 7 10] [model::band_hold 10 7] [catch {model::band_hold 8 8}]
} -result {0.6e-9 0.6e-9 1.2e-9 2.5e-9 4.0e-9 4.0e-9 1}

test model-sweep-plan {each band waits, then vcp runs up and back leading vctrl, and the band changes once} -body {
    set plan [model::sweep_plan {6 7} 1000.0]
    set legs [lmap leg [dict get $plan legs] {list [lindex $leg 0] [format %.4g [lindex $leg 1]] [format %.4g [lindex $leg 2]]}]
    # 0.96 V at 0.5 V/ns is 1.92 ns a leg, and the lead is 0.5 V/ns times 1 kOhm times 1.75 pF
    set tokens [regexp -all -inline {[^ ()]+} [string range [dict get $plan source] 3 end]]
    list $legs [lrange $tokens 0 5] [lrange $tokens 8 9] [lmap value [dict get $plan changes] {format %.4g $value}] \
        [format %.4g [dict get $plan stop]] [lindex [regexp -all -inline {[^ ()]+} [dict get [model::sweep_plan {6} 1110.0] source]] 6]
} -result {{{6 3.5e-09 5.42e-09} {6 5.42e-09 7.34e-09} {7 7.95e-09 9.87e-09} {7 9.87e-09 1.179e-08}} {0 0.1 3.5e-09 0.1 3.51e-09 0.975} {5.43e-09 0.185} {0 6 7.35e-09 7} 1.18e-08 1.07125}

test model-sweep-plan-bad {no bands or a garbled R3 fail} -body {
    list [catch {model::sweep_plan {} 1000.0}] [catch {model::sweep_plan {6 7} x}]
} -result {1 1}

# a tank swept in vctrl at a constant rate from low, whose frequency is f0 + slope (v - 0.6)
# + lag, with vcp leading vctrl by rate times tau; returns the columns of an oscillator run
proc model_sweep_data {f0 slope low rate tau step stop {lag 0.0}} {
    set times {}
    set tankp {}
    set tankn {}
    set vctrl {}
    set vcp {}
    set iout {}
    set phase 0.0
    set count [expr {int(round($stop / $step))}]
    for {set i 0} {$i <= $count} {incr i} {
        set t [expr {$i * $step}]
        set v [expr {$low + $rate * $t}]
        if {$i > 0} {
            set middle [expr {$v - 0.5 * $rate * $step}]
            set phase [expr {$phase + 2 * acos(-1) * ($f0 + $slope * ($middle - 0.6) + $lag) * $step}]
        }
        lappend times $t
        lappend tankp [expr {1.2 + 0.4 * sin($phase)}]
        lappend tankn [expr {1.2 - 0.4 * sin($phase)}]
        lappend vctrl $v
        lappend vcp [expr {$v + $rate * $tau}]
        lappend iout [expr {0.6 + 0.6 * sin($phase / 2)}]
    }
    return [dict create time $times v(tankp) $tankp v(tankn) $tankn v(vctrl) $vctrl v(vcp) $vcp v(iout) $iout]
}

test model-nodeset-lines {wrnodev's lines become nodesets, comments skipped; a garbled line, no node or no file fails} -body {
    set good [makeFile "* operating point\n.ic v(vctrl) = 6.000000e-01\n.ic v(xvco.tail)= 1.5e-1\n" model_op_good.txt]
    set garbled [makeFile ".ic v(vctrl) = 6.0e-01\n.ic v(tankp) = high\n" model_op_garbled.txt]
    set empty [makeFile "* nothing\n" model_op_empty.txt]
    list [model::nodeset_lines $good] [catch {model::nodeset_lines $garbled}] [catch {model::nodeset_lines $empty}] \
        [catch {model::nodeset_lines [file join $model_cases model_no_such.txt]}]
} -cleanup {
    removeFile model_op_good.txt
    removeFile model_op_garbled.txt
    removeFile model_op_empty.txt
} -result {{.nodeset v(vctrl)=6.000000e-01
.nodeset v(xvco.tail)=1.5e-1} 1 1 1}

test model-period-records {frequency, mean vctrl, amplitude, common mode and charge of each period of a ramp} -body {
    # 500 MHz/V from 6.4 GHz at 0.6 V, swept up at 0.5 V/ns with 15 uA through R3
    set data [model_sweep_data 6.4e9 5e8 0.5 0.5e9 30e-12 2e-12 1e-9]
    set records [model::period_records $data 2000.0]
    set result {}
    foreach record [lrange $records 1 3] {
        set v [dict get $record vctrl]
        lappend result [model_near [dict get $record frequency] [expr {6.4e9 + 5e8 * ($v - 0.6)}] 30e3] \
            [model_near [dict get $record amplitude] 0.4 1e-3] [model_near [dict get $record common] 1.2 1e-3] \
            [model_near [dict get $record charge] [expr {7.5e-6 * 0.5 * ([dict get $record from] + [dict get $record to])}] 1e-18]
    }
    lappend result [llength $records] [expr {[dict get [lindex $records 1] widest] < 2.001e-12}]
} -result {1 1 1 1 1 1 1 1 1 1 1 1 5 1}

test model-period-records-bad {a missing column or a waveform with one edge fails} -body {
    set data [model_sweep_data 6.4e9 5e8 0.5 0.5e9 30e-12 2e-12 1e-9]
    list [catch {model::period_records [dict remove $data v(vcp)] 1000.0}] \
        [catch {model::period_records [model_sweep_data 6.4e9 5e8 0.5 0.5e9 30e-12 2e-12 0.1e-9] 1000.0}]
} -result {1 1}

test model-leg-records {the records of a leg by their middle, and a time step over a fiftieth of a period failing} -body {
    set fine [model::period_records [model_sweep_data 6.4e9 5e8 0.5 0.5e9 30e-12 2e-12 1e-9] 1000.0]
    set coarse [model::period_records [model_sweep_data 6.4e9 5e8 0.5 0.5e9 30e-12 4e-12 1e-9] 1000.0]
    list [llength [model::leg_records $fine 0.3e-9 0.7e-9]] [catch {model::leg_records $coarse 0 1e-9} message] \
        [string match *fiftieth* $message]
} -result {3 1 1}

test model-parabola {the value at 0 of a parabola through three or more points, exact for a parabola} -body {
    set points {}
    foreach u {-0.1 -0.02 0.05 0.12} {
        lappend points $u [expr {3.0 + 2.0 * $u - 7.0 * $u * $u}]
    }
    list [model_near [measure::parabola $points] 3.0 1e-12] [model_near [measure::parabola [lrange $points 0 5]] 3.0 1e-12] \
        [catch {measure::parabola {0.1 1 0.1 2 0.1 3}}] [catch {measure::parabola {0.1 1 x 2 0.3 3}}]
} -result {1 1 1 1}

test model-leg-value {a leg's figure at a level from the nearest periods, which must lie on both sides} -body {
    set records [model::period_records [model_sweep_data 6.4e9 5e8 0.5 0.5e9 30e-12 2e-12 1e-9] 1000.0]
    list [model_near [model::leg_value $records frequency 0.65] [expr {6.4e9 + 5e8 * 0.05}] 20e3] \
        [catch {model::leg_value $records frequency 0.45} message] [string match *both* $message] \
        [catch {model::leg_value $records nothing 0.65}]
} -result {1 1 1 1}

test model-level-figures {the mean over the legs takes out a lag of opposite sign, and the charge gives C3} -body {
    set levels {0.55 0.65 0.75}
    # the up leg reads 2 MHz high and the down leg, swept the other way, 2 MHz low
    set up [model::period_records [model_sweep_data 6.4e9 5e8 0.4 0.5e9 1.5e-9 2e-12 1e-9 2e6] 1000.0]
    set down [model::period_records [model_sweep_data 6.4e9 5e8 0.9 -0.5e9 1.5e-9 2e-12 1e-9 -2e6] 1000.0]
    set rows [model::level_figures 9 [list $up $down] $levels]
    set result {}
    foreach row $rows level $levels {
        lappend result [model_near [dict get $row frequency] [expr {6.4e9 + 5e8 * ($level - 0.6)}] 30e3]
    }
    # 0.75 uA of charge current per V/ns of rate against 1 kOhm is 1.5 pF
    lappend result [model_near [model::bracket_capacitance $rows 0.7] 1.5e-12 1e-15] [dict get [lindex $rows 1] band] \
        [dict get [lindex $rows 1] vctrl]
} -result {1 1 1 1 9 0.65}

test model-peak-resistance {the largest resistance of a sweep and where it lies} -body {
    set path [makeFile "frequency resistance reactance\n6.3e9 70 10\n6.4e9 89 1\n6.5e9 80 -9" model_tank.dat]
    model::peak_resistance $path
} -cleanup {
    removeFile model_tank.dat
} -result {89 6.4e9}

test model-peak-resistance-bad {a peak at the end of the sweep, a missing column or file fail} -body {
    set edge [makeFile "frequency resistance reactance\n6.3e9 70 10\n6.4e9 80 1\n6.5e9 89 -9" model_tank_edge.dat]
    set columns [makeFile "frequency reactance\n6.3e9 10\n6.4e9 1" model_tank_columns.dat]
    list [catch {model::peak_resistance $edge}] [catch {model::peak_resistance $columns}] \
        [catch {model::peak_resistance [file join $model_cases model_no_such.dat]}]
} -cleanup {
    removeFile model_tank_edge.dat
    removeFile model_tank_columns.dat
} -result {1 1 1}

# figures of the tuning curves

test model-local-gains {secants between neighbouring levels} -body {
    lmap gain [model::local_gains {0.25 0.35 0.45} {6.2e9 6.25e9 6.28e9}] {format %.6g $gain}
} -result {5e+08 3e+08}

test model-kvco-orders {smallest and largest gain and the worst ratio's band, in both orders of the bands} -body {
    set levels {0.25 0.35 0.45}
    set steady {6.2e9 6.24e9 6.28e9}
    set bent {6.3e9 6.36e9 6.38e9}
    set a [model::kvco_figures $levels [dict create 4 $steady 5 $bent]]
    set b [model::kvco_figures $levels [dict create 5 $bent 4 $steady]]
    lmap figures [list $a $b] {
        list [expr {round([dict get $figures kvco_min] / 1e6)}] [expr {round([dict get $figures kvco_max] / 1e6)}] \
            [expr {round([dict get $figures ratio_max] * 10)}] [dict get $figures ratio_band]
    }
} -result {{200 600 30 5} {200 600 30 5}}

test model-kvco-falling {a band whose curve falls somewhere fails} -body {
    model::kvco_figures {0.25 0.35 0.45} [dict create 4 {6.2e9 6.24e9 6.23e9}]
} -returnCodes error -match glob -result {*does not tune upward*}

test model-operating-vctrl {the control voltage for a target by linear interpolation} -body {
    list [model_near [model::operating_vctrl {0.45 0.55 0.65} {6.36e9 6.39e9 6.42e9} 6.4e9] [expr {0.55 + 0.1 / 3}] 1e-12] \
        [catch {model::operating_vctrl {0.45 0.55 0.65} {6.36e9 6.39e9 6.42e9} 6.45e9}] \
        [catch {model::operating_vctrl {0.45 0.55 0.65} {6.36e9 6.35e9 6.42e9} 6.4e9}]
} -result {1 1 1}

test model-bracket-capacitance {charge over voltage between the windows around a voltage, in any order} -body {
    set windows [list [dict create vctrl 0.55 charge 1e-13] [dict create vctrl 0.45 charge 3e-14] \
        [dict create vctrl 0.65 charge 1.6e-13]]
    list [model_near [model::bracket_capacitance $windows 0.5] 7e-13 1e-25] \
        [model_near [model::bracket_capacitance $windows 0.6] 6e-13 1e-25] \
        [catch {model::bracket_capacitance $windows 0.7}]
} -result {1 1 1}

test model-window-value {a window figure at a voltage between windows} -body {
    set windows [list [dict create vctrl 0.45 amplitude 0.40] [dict create vctrl 0.55 amplitude 0.38]]
    model_near [model::window_value $windows amplitude 0.5] 0.39 1e-12
} -result 1

# detector and pump

test model-reference-source {rising edges at their mid-points, 50 ps long, half a period high} -body {
    model::reference_source {1e-9}
} -result "pwl(0 0 9.75000e-10 0 1.02500e-09 {vdd} 3.47500e-09 {vdd} 3.52500e-09 0)"

test model-fb-edge {fb on every second clock edge, from the second or the third} -body {
    list [format %.4g [model::fb_edge 0 0 0]] [format %.4g [model::fb_edge 1 1 100e-12]]
} -result {3e-09 1.06e-08}

test model-timing-known {fb 200 ps behind the even clock edges, which is parity 1} -body {
    # clock edges at 0.5 ns and every 2.5 ns after
    set edges {0.7e-9 5.7e-9 10.7e-9}
    lmap value [model::timing_from_edges $edges] {format %.4g $value}
} -result {1 2e-10}

test model-timing-odd {fb behind the odd clock edges is parity 0} -body {
    lmap value [model::timing_from_edges {3.15e-9 8.15e-9}] {format %.4g $value}
} -result {0 1.5e-10}

test model-timing-bad {mixed parities, one edge or an edge before the clock fail} -body {
    list [catch {model::timing_from_edges {0.7e-9 3.2e-9}}] [catch {model::timing_from_edges {0.7e-9}}] \
        [catch {model::timing_from_edges {0.2e-9 5.2e-9}}]
} -result {1 1 1}

# a run of two reference cycles: ref at 2 and 7 ns, fb 20 ps late and then 30 ps early;
# up and down pulses that overlap for 150 ps and a 1 mA pulse for 20 ps and -1 mA for 30 ps
proc model_pump_file {name {pulses 1}} {
    set lines [list "time v(ref) v(fb) v(up) v(dn) i(vsense)"]
    set points {
        0          0   0   0   0   0
        1.9999e-9  0   0   0   0   0
        2.0000e-9  1.2 0   1.2 0   1e-3
        2.0199e-9  1.2 0   1.2 0   1e-3
        2.0200e-9  1.2 1.2 1.2 1.2 0
        2.17e-9    1.2 1.2 1.2 1.2 0
        2.171e-9   1.2 1.2 0   0   0
        4.5e-9     0   1.2 0   0   0
        4.6e-9     0   0   0   0   0
        6.9699e-9  0   0   0   0   0
        6.9700e-9  0   1.2 0   1.2 -1e-3
        6.9999e-9  0   1.2 0   1.2 -1e-3
        7.0000e-9  1.2 1.2 1.2 1.2 0
        7.15e-9    1.2 1.2 1.2 1.2 0
        7.151e-9   1.2 1.2 0   0   0
        9.5e-9     0   1.2 0   0   0
        9.6e-9     0   0   0   0   0
        12e-9      0   0   0   0   0
    }
    foreach {t ref fb up dn current} $points {
        if {!$pulses && $t > 6.9e-9} {
            set up 0
            set dn 0
        }
        lappend lines "$t $ref $fb $up $dn $current"
    }
    return [makeFile [join $lines \n] $name]
}

test model-cycle-figures {phase and charge of each cycle: 20 ps and 20 fC, then -30 ps and -30 fC} -body {
    set result {}
    foreach pair [model::cycle_figures [model_pump_file model_pump.dat] {0 1} 0.6] expected {{20e-12 2e-14} {-30e-12 -3e-14}} {
        lappend result [model_near [lindex $pair 0] [lindex $expected 0] 0.2e-12] \
            [model_near [lindex $pair 1] [lindex $expected 1] 0.6e-15]
    }
    set result
} -cleanup {
    removeFile model_pump.dat
} -result {1 1 1 1}

test model-cycle-figures-bad {a cycle without its pulses, a missing column or a cycle past the end fail} -body {
    set path [model_pump_file model_pump_nopulse.dat 0]
    set columns [makeFile "time v(ref) v(fb)\n0 0 0\n1e-9 1.2 1.2" model_pump_columns.dat]
    list [catch {model::cycle_figures $path {0 1} 0.6} message] [string match *pulse* $message] \
        [catch {model::cycle_figures $columns {0} 0.6}] \
        [catch {model::cycle_figures [model_pump_file model_pump_short.dat] {0 1 2} 0.6}]
} -cleanup {
    removeFile model_pump_nopulse.dat
    removeFile model_pump_columns.dat
    removeFile model_pump_short.dat
} -result {1 1 1 1}

test model-fb-misses {fb edges less their expected places} -body {
    set path [model_pump_file model_pump_misses.dat]
    # the expected edge of cycle 0 with parity 0 is 3 ns plus the delay
    lmap miss [model::fb_misses $path {0} 0 -1e-9] {format %.4g $miss}
} -cleanup {
    removeFile model_pump_misses.dat
} -result {1.995e-11}

# charge rising through zero at zero_ps with the given slope
proc model_charges {phases zero slope} {
    lmap phase $phases {expr {$slope * ($phase - $zero)}}
}

test model-zero-phase {the zero of a rising charge, on either side of the origin} -body {
    set phases {-60e-12 -20e-12 20e-12 60e-12}
    list [model_near [model::zero_phase $phases [model_charges $phases -14e-12 1e-3]] -14e-12 1e-18] \
        [model_near [model::zero_phase $phases [model_charges $phases 31e-12 0.6e-3]] 31e-12 1e-18]
} -result {1 1}

test model-zero-phase-bad {a falling charge, no zero inside the phases or a word fail} -body {
    set phases {-60e-12 -20e-12 20e-12 60e-12}
    list [catch {model::zero_phase $phases [model_charges $phases 0 -1e-3]} message] [string match *falls* $message] \
        [catch {model::zero_phase $phases [model_charges $phases 80e-12 1e-3]}] \
        [catch {model::zero_phase $phases {1 x 2 3}}]
} -result {1 1 1 1}

test model-charge-slope {the secant across the zero, in A} -body {
    set phases {-60e-12 -20e-12 20e-12 60e-12}
    # 0.8 mA below -20 ps and 1.2 mA above: the zero at -14 ps lies in the upper part
    set charges {-36.8e-15 -4.8e-15 43.2e-15 91.2e-15}
    model_near [model::charge_slope $phases $charges] 1.2e-3 1e-12
} -result 1

test model-interpolate {inside, just beyond the end within reach, and too far} -body {
    list [model::interpolate {0.3 0.6 0.9} {1 2 4} 0.75] [format %.6f [model::interpolate {0.3 0.6 0.9} {1 2 4} 0.95 0.05]] \
        [catch {model::interpolate {0.3 0.6 0.9} {1 2 4} 1.0 0.05}]
} -result {3.0 4.333333 1}

test model-ripple-fundamental {a 100 uV sine at fref comes back from under a ramp of 1 mV a cycle} -body {
    set t {}
    set v {}
    for {set i 0} {$i <= 2000} {incr i} {
        set time [expr {$i * 5e-12}]
        lappend t $time
        lappend v [expr {0.56 + 1e-3 * $time / 5e-9 + 100e-6 * sin(2 * acos(-1) * 200e6 * $time + 1)}]
    }
    list [model_near [model::ripple_fundamental $t $v 200e6 2e-9 7e-9] 100e-6 0.5e-6] \
        [expr {[model::span_fundamental $t $v 200e6 2e-9 7e-9] > 200e-6}]
} -result {1 1}

test model-interpolate-waveform {linear between samples, exact at a sample; a time outside fails} -body {
    list [format %.6g [model::interpolate_waveform {0 1e-9 3e-9} {0.2 0.4 1.0} 2e-9]] [model::interpolate_waveform {0 1e-9 3e-9} {0.2 0.4 1.0} 1e-9] \
        [catch {model::interpolate_waveform {0 1e-9 3e-9} {0.2 0.4 1.0} 4e-9}]
} -result {0.7 0.4 1}

test model-held-currents {currents at each control voltage of a dc sweep} -body {
    model::held_currents [file join $model_cases model_currents_up.dat] {0.3 0.6 0.9}
} -result {9.00000000e-04 1.00000000e-03 1.02000000e-03}

test model-held-currents-bad {too few points, other voltages or a missing file fail} -body {
    list [catch {model::held_currents [file join $model_cases model_currents_short.dat] {0.3 0.6 0.9}}] \
        [catch {model::held_currents [file join $model_cases model_currents_up.dat] {0.3 0.7 0.9}}] \
        [catch {model::held_currents [file join $model_cases model_no_such.dat] {0.3 0.6 0.9}}]
} -result {1 1 1}

test model-current-plan {windows inside their own pulse, each 0.6 to 0.8 ns after its leading edge} -body {
    set plan [model::current_plan]
    lmap key {up down up_window down_window} {lmap value [dict get $plan $key] {format %.3g $value}}
} -result {{2e-10 1.4e-09} {1.2e-09 2.4e-09} {8e-10 1e-09} {1.8e-09 2e-09}}

test model-current-switches {each side asserted for its pulse and for the other's overlap, its complement opposite} -body {
    set switches [model::current_switches [model::current_plan]]
    list [dict get $switches dn] [dict get $switches upb]
} -result {{pwl(0 0 1.17500e-09 0 1.22500e-09 {vdd} 2.37500e-09 {vdd} 2.42500e-09 0)} {pwl(0 {vdd} 1.75000e-10 {vdd} 2.25000e-10 0 1.37500e-09 0 1.42500e-09 {vdd} 2.17500e-09 {vdd} 2.22500e-09 0 2.37500e-09 0 2.42500e-09 {vdd})}}

# a current run with up asserted from 0.2 to 1.4 ns and dn from 1.2 to 2.4 ns, 0.2 mA into
# vcp while up is alone and 0.15 mA out while dn is alone
proc model_current_file {name {up_level 1.2} {columns "time i(vsense) v(up) v(dn)"}} {
    set lines [list $columns]
    foreach {t current up dn} [list 0 0 0 0  0.19e-9 0 0 0  0.21e-9 2e-4 $up_level 0  1.19e-9 2e-4 $up_level 0 \
            1.21e-9 0 $up_level 1.2  1.39e-9 0 $up_level 1.2  1.41e-9 -1.5e-4 0 1.2  2.3e-9 -1.5e-4 0 1.2] {
        lappend lines [join [lrange [list $t $current $up $dn] 0 [expr {[llength $columns] - 1}]]]
    }
    return [makeFile [join $lines \n] $name]
}

test model-pulse-currents {up and down currents, each the mean over its window} -body {
    lmap value [model::pulse_currents [model_current_file model_current.dat] [model::current_plan] 0.6] {format %.4g $value}
} -cleanup {
    removeFile model_current.dat
} -result {0.0002 0.00015}

test model-pulse-currents-bad {a switch not asserted in its window, a missing column, a short run or no file fail} -body {
    set plan [model::current_plan]
    set short [makeFile "time i(vsense) v(up) v(dn)\n0 0 0 0\n1.5e-9 0 0 0" model_current_short.dat]
    list [catch {model::pulse_currents [model_current_file model_current_low.dat 0.3] $plan 0.6} message] \
        [string match {*v(up) is not high*} $message] \
        [catch {model::pulse_currents [model_current_file model_current_columns.dat 1.2 "time i(vsense) v(up)"] $plan 0.6}] \
        [catch {model::pulse_currents $short $plan 0.6}] \
        [catch {model::pulse_currents [file join $model_cases model_no_such.dat] $plan 0.6}]
} -cleanup {
    removeFile model_current_low.dat
    removeFile model_current_columns.dat
    removeFile model_current_short.dat
} -result {1 1 1 1 1}

test model-current-rows {one row a code of the mean current at each control voltage; a run missing or reversed fails} -body {
    set path [model_current_file model_current_rows.dat]
    set files [dict create]
    for {set code 0} {$code < 8} {incr code} {
        foreach control {0.3 0.9} {
            dict set files $code,$control $path
        }
    }
    set rows [model::current_rows $files [model::current_plan] 0.6 {0.3 0.9}]
    set reversed [makeFile [string map {2e-4 -2e-4} [viewFile model_current_rows.dat]] model_current_reversed.dat]
    list [llength $rows] [lmap value [lindex $rows 7] {format %.4g $value}] \
        [catch {model::current_rows [dict remove $files 3,0.9] [model::current_plan] 0.6 {0.3 0.9}}] \
        [catch {model::current_rows [dict replace $files 2,0.3 $reversed] [model::current_plan] 0.6 {0.3 0.9}} message] \
        [string match {code 2 at 0.3 V*} $message]
} -cleanup {
    removeFile model_current_rows.dat
    removeFile model_current_reversed.dat
} -result {8 {0.000175 0.000175} 1 1 1}

# injection-locked divider

test model-input-phase {phase of an input that steps from 6.4 to 6.2 GHz at 1 ns} -body {
    set plan {0 6.4e9 1e-9 6.2e9}
    list [model_near [model::input_phase $plan 0.5e-9] [expr {2 * acos(-1) * 3.2}] 1e-9] \
        [model_near [model::input_phase $plan 2e-9] [expr {2 * acos(-1) * 12.6}] 1e-9]
} -result {1 1}

test model-phase-source {the phase source holds its value across the step} -body {
    model::phase_source {0 1e9 1e-9 2e9} 2e-9
} -result "pwl(0 0 1.000000e-09 6.283185307180e+00 2.000000e-09 1.884955592154e+01)"

# rising edges of an ilfd output at the given rate, phase locked or not
proc model_ilfd_output {rate stop} {
    set times {}
    set values {}
    for {set i 0} {$i <= int($stop / 2e-12)} {incr i} {
        set t [expr {$i * 2e-12}]
        lappend times $t
        lappend values [expr {0.6 + 0.6 * sin(2 * acos(-1) * $rate * $t)}]
    }
    return [list $times $values]
}

test model-ilfd-state {half the input locks, 0.6 % off does not and counts the sequencer's window} -body {
    lassign [model_ilfd_output 3.2e9 3e-9] t v
    set locked [model::ilfd_state $t $v {0 6.4e9} 1e-9 3e-9]
    lassign [model_ilfd_output [expr {3.2e9 * 0.994}] 3e-9] t v
    set slipping [model::ilfd_state $t $v {0 6.4e9} 1e-9 3e-9]
    list [dict get $locked locked] [dict get $locked count] [dict get $slipping locked] [dict get $slipping count]
} -result {1 128 0 127}

test model-ilfd-state-short {a window with fewer than three edges fails} -body {
    lassign [model_ilfd_output 3.2e9 3e-9] t v
    model::ilfd_state $t $v {0 6.4e9} 1e-9 1.4e-9
} -returnCodes error -match glob -result {*edges between*}

test model-plateau {the longest run within 1 that holds the lock count, the lower of two equal runs} -body {
    # 127 128 128 and 128 128 129 are equally long, and 127 128 128 129 spans 2
    list [model::plateau {120 127 128 128 129 135} 128] [model::plateau {128 128 140 128 128} 128] \
        [model::plateau {120 125 135} 128]
} -result {{1 3} {0 1} {}}

test model-plateau-garbled {no counts or a fraction fail} -body {
    list [catch {model::plateau {} 128}] [catch {model::plateau {127 128.5} 128}]
} -result {1 1}

test model-bisection-code {the middle of two codes, nothing when they are adjacent} -body {
    list [model::bisection_code 8 4] [model::bisection_code 24 28] [model::bisection_code 6 4] [model::bisection_code 5 4]
} -result {6 26 5 {}}

test model-code-settle {a turned-on switch of bit 3 or 4 waits longer} -body {
    list [model::code_settle 0 4] [model::code_settle 16 20] [model::code_settle 12 16] [model::code_settle 16 12]
} -result {3e-9 3e-9 4.5e-9 4.5e-9}

# states of an ilfd that locks from code first to code last, counting 126 below and
# 131 above, with the codes that a run asked for
proc model_codes {first last {hole ""}} {
    return [list apply {{first last hole name codes} {
        global model_runs
        lappend model_runs $codes
        lmap code $codes {
            set locked [expr {$code >= $first && $code <= $last && $code != $hole}]
            dict create code $code locked $locked count [expr {$locked ? 128 : ($code < $first ? 126 : 131)}]
        }
    }} $first $last $hole]
}

test model-trim-known {plateau 9 to 24: the fourth codes, two bisection rounds and the centre} -body {
    set ::model_runs {}
    list [model::trim [model_codes 9 24]] $::model_runs
} -result {{low 9 high 24 code 17 held_low 9 held_high 24} {{0 4 8 12 16 20 24 28} {10 26} {9 25}}}

test model-trim-ends {a plateau that reaches code 0 or 31 is bisected only where it can be} -body {
    list [model::trim [model_codes 0 13]] [model::trim [model_codes 19 31]]
} -result {{low 0 high 13 code 7 held_low 0 held_high 13} {low 19 high 31 code 25 held_low 19 held_high 31}}

test model-trim-hole {a code that fails inside the plateau splits it as it splits the sequencer's} -body {
    model::trim [model_codes 10 22 16]
} -result {low 10 high 15 code 13 held_low 10 held_high 20}

test model-trim-near {codes that miss the lock count by one join the plateau but not the span that counted it} -body {
    # locked from 12 to 20, and 21 to 23 one count over
    set run [list apply {{name codes} {
        lmap code $codes {
            set count [expr {$code >= 12 && $code <= 20 ? 128 : ($code >= 21 && $code <= 23 ? 129 : 135)}]
            dict create code $code locked [expr {$count == 128}] count $count
        }
    }}]
    model::trim $run
} -result {low 12 high 23 code 18 held_low 12 held_high 20}

test model-trim-none {no fourth code locked fails} -body {
    model::trim [model_codes 9 11]
} -returnCodes error -match glob -result {no offset code*}

# a divider that locks between edge_low and edge_high, stepped as edge_run steps it
proc model_edges {frequency edge_low edge_high} {
    return [list apply {{frequency edge_low edge_high name first} {
        global model_runs
        lappend model_runs $first
        set result [dict create]
        dict for {side start} $first {
            set sign [expr {$side eq "low" ? -1 : 1}]
            for {set i 0} {$i < $model::edge_levels} {incr i} {
                set steps [expr {$start + $i}]
                set f [expr {$frequency * (1 + $sign * $steps * $model::edge_step)}]
                dict lappend result $side [list $steps [expr {$f >= $edge_low && $f <= $edge_high}]]
            }
        }
        return $result
    }} $frequency $edge_low $edge_high]
}

test model-lock-edges-known {the last locked step on each side of a known boundary, in one run} -body {
    set ::model_runs {}
    set edges [model::lock_edges [model_edges 6.4e9 6.11e9 6.725e9] 6.4e9 17 9 24]
    list [lmap f $edges {format %.4g $f}] $::model_runs
} -result {{6.112e+09 6.72e+09} {{low 6 high 7}}}

test model-lock-edges-far {edges outside the first steps are found by further runs, in and out} -body {
    set ::model_runs {}
    set edges [model::lock_edges [model_edges 6.4e9 6.25e9 6.9e9] 6.4e9 17 9 24]
    list [lmap f $edges {format %.4g $f}] $::model_runs
} -result {{6.272e+09 6.88e+09} {{low 6 high 7} {low 2 high 12}}}

# a divider that misses a step it jumps to near the low edge, but holds it when stepped to
proc model_sticky_edges {frequency} {
    return [list apply {{frequency name first} {
        global model_runs
        lappend model_runs $first
        set result [dict create]
        dict for {side start} $first {
            set sign [expr {$side eq "low" ? -1 : 1}]
            for {set i 0} {$i < $model::edge_levels} {incr i} {
                set steps [expr {$start + $i}]
                set locked [expr {$steps <= 6 && !($i == 0 && $steps >= 5)}]
                dict lappend result $side [list $steps $locked]
            }
        }
        return $result
    }} $frequency]
}

test model-lock-edges-sticky {a side that misses its first step near the edge but holds it when stepped to is run again further in} -body {
    set ::model_runs {}
    set edges [model::lock_edges [model_sticky_edges 6.4e9] 6.4e9 19 13 20]
    list [lmap f $edges {format %.4g $f}] $::model_runs
} -result {{6.208e+09 6.592e+09} {{low 1 high 5} {high 1}}}

# the ilfd session's steps stood in for: a divider that locks from low to high and
# records each input it is given, with the hold it got
proc model_session_stubs {low high {centre_locks 1}} {
    set ::model_session {}
    set ::model_session_input 6.4e9
    set ::model_session_low $low
    set ::model_session_high $high
    set ::model_session_centre $centre_locks
    dict set model::sessions ilfd time 0.0
    dict set model::ilfd centre 6.4e9
    foreach name {ilfd_code ilfd_input ilfd_hold note} {
        rename model::$name model::saved_$name
    }
    proc model::note {text} {}
    proc model::ilfd_code {code} {
        lappend ::model_session code $code
    }
    proc model::ilfd_input {frequency} {
        set ::model_session_input $frequency
    }
    proc model::ilfd_hold {duration} {
        set f $::model_session_input
        lappend ::model_session [format %.4g $f] [format %.3g $duration]
        dict set model::sessions ilfd time [expr {[dict get $model::sessions ilfd time] + $duration}]
        if {$f == 6.4e9} {
            return [dict create locked $::model_session_centre]
        }
        return [dict create locked [expr {$f >= $::model_session_low && $f <= $::model_session_high}]]
    }
}

proc model_session_restore {} {
    foreach name {ilfd_code ilfd_input ilfd_hold note} {
        rename model::$name {}
        rename model::saved_$name model::$name
    }
    set model::sessions [dict create]
    set model::ilfd {}
}

test model-session-edges {fresh start straight to the first step, the next side from the locked centre, each side up to its first miss} -setup {
    model_session_stubs 6.25e9 6.53e9
} -body {
    list [model::session_edges 17 lock_edges_0 {low 2 high 3}] $::model_session
} -cleanup {
    model_session_restore
} -result {{low {{2 1} {3 1} {4 1} {5 0}} high {{3 1} {4 1} {5 0}}} {code 17 6.336e+09 4.5e-09 6.304e+09 2e-09 6.272e+09 2e-09 6.24e+09 2e-09 code 17 6.4e+09 4.5e-09 6.496e+09 3.5e-09 6.528e+09 2e-09 6.56e+09 2e-09}}

test model-session-edges-centre {a centre that does not lock before the second side fails} -setup {
    model_session_stubs 6.25e9 6.53e9 0
} -body {
    model::session_edges 17 lock_edges_0 {low 2 high 3}
} -cleanup {
    model_session_restore
} -returnCodes error -match glob -result {the ilfd does not lock at its trimmed code 17*}

test model-lock-edges-unlocked {a divider that fails one step from its trimmed input fails} -body {
    model::lock_edges [model_edges 6.4e9 6.39e9 6.41e9] 6.4e9 17 9 24
} -returnCodes error -match glob -result {*does not lock*}

test model-ilfd-figures {output-referred half-range and detuning} -body {
    lassign [model::ilfd_figures 6.4e9 6.112e9 6.72e9] half detuning
    list [format %.4g $half] [format %.4g $detuning]
} -result {1.52e+08 -8e+06}

test model-ilfd-figures-outside {an input outside its lock range fails} -body {
    model::ilfd_figures 6.8e9 6.112e9 6.72e9
} -returnCodes error -match glob -result {*outside its lock range*}

# plant file

test model-icp-table {sixteen bands with their codes, comments skipped} -body {
    set table [model::read_icp_table [file join $model_cases model_icp_table.txt]]
    list [dict size $table] [dict get $table 0] [dict get $table 9] [dict get $table 15]
} -result {16 7 2 0}

test model-icp-table-bad {a missing band, a repeated band, a third word, a code out of range or no file fail} -body {
    lmap name {model_icp_table_short.txt model_icp_table_repeated.txt model_icp_table_garbled.txt model_icp_table_range.txt model_no_such.txt} {
        catch {model::read_icp_table [file join $model_cases $name]}
    }
} -result {1 1 1 1 1}

proc model_plant {} {
    set levels {0.25 0.35 0.45}
    return [dict create corner typ fref_hz 2e8 divide 32 \
        filter [dict create r1_ohm 5600.0 c1_f 1.2e-10 c2_f 8.3e-13 r3_ohm 1000.0 c3_f 7e-13] \
        vco [dict create bands [dict create 9 [dict create vctrl_v $levels freq_hz {6.26e9 6.31e9 6.35e9}] \
            10 [dict create vctrl_v $levels freq_hz {6.32e9 6.37e9 6.41e9}]]] \
        pump [dict create code 3 vcp_v {0.3 0.6 0.9} phase_s {-6e-11 2e-11} \
            charge_c {{-5e-14 3e-14} {-6e-14 4e-14} {-5.5e-14 3.5e-14}} codes {0 1} \
            current_a {{6e-4 6.6e-4 6.8e-4} {7e-4 7.6e-4 7.8e-4}}] \
        icp_table [dict create 0 3 1 3] \
        ilfd [dict create band 9 code 14 input_hz 6.4e9 lock_low_hz 6.112e9 lock_high_hz 6.72e9] \
        ripple [dict create vctrl_v 0.564 fundamental_v 1e-4] \
        operating_point [dict create band 9 vctrl_v 0.564]]
}

# cases/model_plant.json was checked field by field against this plant and parses as JSON
test model-plant-text {the plant file of a known plant} -body {
    set fh [open [file join $model_cases model_plant.json]]
    set expected [string trimright [read $fh]]
    close $fh
    expr {[model::plant_text [model_plant]] eq $expected}
} -result 1

test model-plant-bad {a missing part, a non-finite number or a string that needs escaping fail} -body {
    set plant [model_plant]
    list [catch {model::plant_text [dict remove $plant ripple]}] \
        [catch {model::plant_text [dict set plant ripple fundamental_v NaN]}] \
        [catch {model::plant_text [dict set plant corner {ty"p}]}]
} -result {1 1 1}

test model-figures-known {every line of the model after its corner, as numbers} -body {
    model::model_figures "corner: slow\npm_deg = 41.2\nbandwidth_mhz = 7.5\n\nspur_dbc = -61.3\npm_band = 12" slow
} -result {pm_deg 41.2 bandwidth_mhz 7.5 spur_dbc -61.3 pm_band 12}

test model-figures-bad {a stray line, a non-number, a missing locked figure or another corner fail} -body {
    list [catch {model::model_figures "corner: typ\npm_deg = 41.2\nwarning: slow\nbandwidth_mhz = 7.5\nspur_dbc = -61" typ}] \
        [catch {model::model_figures "corner: typ\npm_deg = nan\nbandwidth_mhz = 7.5\nspur_dbc = -61" typ}] \
        [catch {model::model_figures "corner: typ\npm_deg = 41.2\nbandwidth_mhz = 7.5" typ}] \
        [catch {model::model_figures "corner: typ\npm_deg = 41.2\nbandwidth_mhz = 7.5\nspur_dbc = -61" fast}] \
        [catch {model::model_figures "pm_deg = 41.2\nbandwidth_mhz = 7.5\nspur_dbc = -61" fast}]
} -result {1 1 1 1 1}

if {$model_saved_vdd eq ""} {
    unset env(SIGNOFF_VDD)
} else {
    set env(SIGNOFF_VDD) [lindex $model_saved_vdd 0]
}

# cold start

test model-coldstart-figure {the figure of one cold start, printed once and positive} -body {
    list [model::coldstart_figure "corner: typ\nfref_mhz = 195.000\ncoldstart_us = 19.467\n"] \
        [catch {model::coldstart_figure "corner: typ\n"}] \
        [catch {model::coldstart_figure "coldstart_us = 19.4\ncoldstart_us = 19.4"}] \
        [catch {model::coldstart_figure "coldstart_us = nan"}] \
        [catch {model::coldstart_figure "coldstart_us = abc"}] \
        [catch {model::coldstart_figure "coldstart_us = -3"}]
} -result {19.467 1 1 1 1 1}

test model-worst-coldstart {the longest of three, in either order; none or a garbled one fails} -body {
    list [model::worst_coldstart {195e6 19.5 200e6 18.9 205e6 18.5}] \
        [model::worst_coldstart {205e6 18.5 200e6 18.9 195e6 19.5}] \
        [model::worst_coldstart {195e6 18.5 200e6 21.0 205e6 19.5}] \
        [catch {model::worst_coldstart {}}] [catch {model::worst_coldstart {195e6 NaN}}]
} -result {{195e6 19.5} {195e6 19.5} {200e6 21.0} 1 1}

test model-plant-search-plateau {the band search and the plateau go into the plant file as JSON} -body {
    set plant [model_plant]
    dict set plant search [dict create vctrl_v 0.6 freq_hz [dict create 8 6.45e9 4 6.23e9]]
    dict set plant ilfd plateau_low 9
    dict set plant ilfd plateau_high 27
    set path [file join [tcltest::temporaryDirectory] model_plant_search.json]
    set fh [open $path w]
    puts $fh [model::plant_text $plant]
    close $fh
    set here [pwd]
    cd $root
    set out [exec python3 -c "import json; d = json.load(open('$path')); print(d\['search'\]\['freq_hz'\]\['4'\], d\['search'\]\['vctrl_v'\], d\['ilfd'\]\['plateau_low'\], d\['ilfd'\]\['plateau_high'\], d\['ilfd'\]\['code'\])"]
    cd $here
    file delete $path
    set out
} -result {6230000000.0 0.6 9 27 14}
