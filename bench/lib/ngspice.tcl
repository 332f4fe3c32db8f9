# ngspice runs for the command benches

namespace eval hokan {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]
    variable session_marks 0
}

proc hokan::need_env {name} {
    global env
    if {![info exists env($name)] || $env($name) eq ""} {
        error "$name is not set: run the bench under signoff (signoff sim signoff/hokan_lo.toml BENCH --corner typ)"
    }
    return $env($name)
}

proc hokan::workdir {} {
    set dir [need_env SIGNOFF_DIR]
    file mkdir $dir
    return $dir
}

proc hokan::corner {} {
    return [need_env SIGNOFF_CORNER]
}

# deck head: title, corner models, leaves, the levels above
proc hokan::head {title args} {
    variable root
    set lines [list $title]
    lappend lines ".include \"[need_env SIGNOFF_HEADER]\""
    lappend lines ".include \"[need_env SIGNOFF_NETLIST]\""
    foreach file $args {
        lappend lines ".include \"[file join $root $file]\""
    }
    return [join $lines \n]
}

# a deck in the run's folder
proc hokan::write_deck {name text} {
    set deck [file join [workdir] $name.spice]
    set fh [open $deck w]
    puts $fh $text
    close $fh
    return $deck
}

# write and run one deck, return its log
proc hokan::run {name text} {
    set dir [workdir]
    set deck [write_deck $name $text]
    set log [file join $dir $name.log]
    # ngspice writes its data files where it runs
    set here [pwd]
    cd $dir
    set status [catch {exec ngspice -b $deck >& $log} message]
    cd $here
    set fh [open $log]
    set output [read $fh]
    close $fh
    set bad [regexp -all -inline -line {^.*(?:Error|ERROR|Fatal|Timestep too small|simulation\(s\) aborted).*$} $output]
    if {$status || [llength $bad]} {
        set first [expr {[llength $bad] ? [lindex $bad 0] : $message}]
        error "ngspice $name failed ([string trim $first]); see $log"
    }
    return $output
}

# named values that a deck printed as "name = number"; the last one of a name stands
proc hokan::values {output} {
    set found [dict create]
    foreach {- name value} [regexp -all -inline -line {^\s*([A-Za-z_]\w*)\s*=\s*(\S+)(?:\s|$)} $output] {
        dict set found [string tolower $name] $value
    }
    return $found
}

proc hokan::value {output name} {
    set found [values $output]
    if {![dict exists $found $name]} {
        error "the run printed no $name"
    }
    set value [dict get $found $name]
    if {![string is double -strict $value]} {
        error "the run printed $name as $value"
    }
    return $value
}

# columns of a wrdata file written with wr_singlescale and wr_vecnames
proc hokan::columns {path} {
    if {![file exists $path]} {
        error "no data file $path"
    }
    set fh [open $path]
    set header [gets $fh]
    set names [regexp -all -inline {\S+} $header]
    set count [llength $names]
    if {$count < 2} {
        close $fh
        error "$path has no column names"
    }
    set data [lrepeat $count {}]
    set row 0
    while {[gets $fh line] >= 0} {
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 0} continue
        incr row
        if {[llength $words] != $count} {
            close $fh
            error "$path line [expr {$row + 1}] has [llength $words] fields, not $count"
        }
        for {set i 0} {$i < $count} {incr i} {
            set word [lindex $words $i]
            if {![string is double -strict $word]} {
                close $fh
                error "$path line [expr {$row + 1}] holds $word"
            }
            lset data $i end+1 $word
        }
    }
    close $fh
    if {$row == 0} {
        error "$path holds no rows"
    }
    set result [dict create]
    foreach name $names column $data {
        dict set result [string tolower $name] $column
    }
    return $result
}

# cpu time of this process and its finished ngspice runs
proc hokan::cpu_seconds {} {
    set fh [open /proc/self/stat]
    set stat [read $fh]
    close $fh
    set fields [regexp -all -inline {\S+} [string range $stat [string last ")" $stat]+2 end]]
    set ticks 0
    foreach i {11 12 13 14} {
        incr ticks [lindex $fields $i]
    }
    return [format %.1f [expr {$ticks / 100.0}]]
}

# rows of a whitespace table of numbers: fields is a list of name and type (integer or double);
# returns one list a row, its line number first; a blank line is skipped and any other misfit fails
proc hokan::number_rows {path fields} {
    if {![file exists $path]} {
        error "no table $path"
    }
    set fh [open $path]
    set lines [split [read $fh] \n]
    close $fh
    set names [dict keys $fields]
    set rows {}
    set number 0
    foreach line $lines {
        incr number
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 0} {
            continue
        }
        set fits [expr {[llength $words] == [llength $names]}]
        foreach word $words type [dict values $fields] {
            if {$fits && ![string is $type -strict $word]} {
                set fits 0
            }
        }
        if {!$fits} {
            error "$path line $number is not \"[join $names]\": $line"
        }
        lappend rows [list $number {*}$words]
    }
    return $rows
}

# a table whose last field is the value and whose other fields give its key through
# the command prefix key; a key that comes twice fails
proc hokan::keyed_table {path fields key} {
    set names [lrange [dict keys $fields] 0 end-1]
    set table [dict create]
    foreach row [number_rows $path $fields] {
        set number [lindex $row 0]
        set values [lrange $row 1 end-1]
        set entry [{*}$key {*}$values]
        if {[dict exists $table $entry]} {
            error "$path line $number repeats [join [lmap name $names value $values {string cat $name " " $value}] {, }]"
        }
        dict set table $entry [lindex $row end]
    }
    return $table
}

# ngspice held open on a pipe in the run's folder, so that one transient can stop, take new
# inputs and go on; returns the channel and the session's log
proc hokan::session_start {name text} {
    set dir [workdir]
    set deck [write_deck $name $text]
    set here [pwd]
    cd $dir
    set status [catch {open [list |ngspice -p $deck 2>@1] r+} channel]
    cd $here
    if {$status} {
        error "ngspice $name did not start: $channel"
    }
    fconfigure $channel -buffering line
    return [list $channel [open [file join $dir $name.log] w]]
}

# one command and its output, read up to an echoed mark; a line that matches bad (an
# error that ngspice reports) fails the command
proc hokan::session_send {name channel log text bad} {
    variable session_marks
    incr session_marks
    set mark "@@done$session_marks"
    puts $channel $text
    puts $channel "echo $mark"
    set output {}
    while {1} {
        if {[gets $channel line] < 0} {
            flush $log
            error "ngspice $name ended during \"$text\"; see [file join [workdir] $name.log]"
        }
        puts $log $line
        if {$line eq $mark} {
            break
        }
        lappend output $line
    }
    set failed [lsearch -all -inline -regexp $output $bad]
    if {[llength $failed]} {
        flush $log
        error "ngspice $name failed on \"$text\" ([string trim [lindex $failed 0]]); see [file join [workdir] $name.log]"
    }
    return $output
}

# piecewise-linear clock from 0 V, rising at each of rises and falling at the matching fall,
# each edge taking edge seconds
proc hokan::pwl_clock {rises falls edge} {
    set points [list 0 0]
    set last 0.0
    foreach rise $rises fall $falls {
        if {$rise eq "" || $fall eq "" || $rise <= $last || $fall <= $rise + $edge} {
            error "clock edges out of order at [format %.4g $rise] s"
        }
        lappend points [format %.5e $rise] 0 [format %.5e [expr {$rise + $edge}]] "{vdd}" \
            [format %.5e $fall] "{vdd}" [format %.5e [expr {$fall + $edge}]] 0
        set last [expr {$fall + $edge}]
    }
    return "pwl([join $points { }])"
}

# lock_det with the wires that pll_core gives it, on the detector's own nets
proc hokan::lock_det_lines {} {
    return [list \
        "xlock vdd 0 ref fb up dn clk_logic phase_err lock_det" \
        "cw_lock_ref ref 0 3f" \
        "cw_lock_fb fb 0 3f" \
        "cw_lock_up up 0 3f" \
        "cw_lock_dn dn 0 3f" \
        "cw_lock_clk clk_logic 0 3f" \
        "cw_phase_err phase_err 0 12f"]
}

# bias_gen with the bias inputs of the blocks that a bench leaves out loaded as in the loop
proc hokan::bias_lines {} {
    return [list \
        "xbias vdd 0 vdd ib_cp ib_vco ib_ilfd ib_buf ib_amp vref bias_gen" \
        "* the other blocks' bias inputs" \
        "xrvco ib_vco 0 0 rppd w=1u l=38u b=0" \
        "xrilfd ib_ilfd 0 0 rppd w=1u l=38u b=0" \
        "xrbuf ib_buf 0 0 rppd w=1u l=38u b=0" \
        "cw_ib_cp ib_cp 0 22f" \
        "cw_ib_amp ib_amp 0 22f"]
}

