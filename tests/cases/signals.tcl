# Synthetic ring waveforms of known frequency, phase and deviation, written
# as ngspice raw files (binary or ascii) for the extractor tests.

namespace eval signals {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    variable lags {p1 0 p2 45 p3 90 p4 135 n1 180 n2 225 n3 270 n4 315}
}

proc signals::write_raw {path names columns {format binary}} {
    set count [llength $names]
    set points [llength [lindex $columns 0]]
    set channel [open $path wb]
    puts -nonewline $channel "Title: synthetic ring\nDate: none\nPlotname: Transient Analysis\nFlags: real\n"
    puts -nonewline $channel "No. Variables: $count\nNo. Points: $points\nVariables:\n"
    set index 0
    foreach name $names {
        puts -nonewline $channel "\t$index\t$name\t[expr {$name eq "time" ? "time" : "voltage"}]\n"
        incr index
    }
    if {$format eq "binary"} {
        puts -nonewline $channel "Binary:\n"
        for {set i 0} {$i < $points} {incr i} {
            puts -nonewline $channel [binary format q* [lmap column $columns { lindex $column $i }]]
        }
    } else {
        puts -nonewline $channel "Values:\n"
        for {set i 0} {$i < $points} {incr i} {
            set values [lmap column $columns { format %.15e [lindex $column $i] }]
            puts -nonewline $channel " $i\t[join $values \n\t]\n\n"
        }
    }
    close $channel
}

# Ring outputs, clk, vring and vdda on a uniform time grid. Deviation is a
# fraction whose sign sets the sign of the modulation, chirp a fractional
# frequency change per second. A droop {name first last scale} scales the
# swing of an output over its own cycles first to last, counted from its
# rising mid-rail crossing so that the waveform stays continuous.
proc signals::ring {args} {
    variable lags
    set settings [dict merge {
        freq 250e6 cycles 12 steps 40 step_time {} step_freq {}
        ripple 1e6 dev 0 chirp 0 shape square skew {} droop {} duty 0.5 delay 0.1
        clk normal vring 1.3 vdda 1.8 names {}
    } $args]
    dict with settings {}
    set pi [expr {acos(-1)}]

    set stop [expr {$cycles / double($freq)}]
    if {$step_time ne ""} { set stop [expr {$step_time + ($cycles - $step_time * $freq) / double($step_freq)}] }
    set points [expr {int(ceil($cycles * $steps)) + 1}]
    set h [expr {$stop / ($points - 1)}]
    set shift [expr {$dev / (2 * $pi * $ripple)}]

    set columns [dict create]
    foreach name {time p1 p2 p3 p4 n1 n2 n3 n4 clk vring vdda} { dict set columns $name {} }
    for {set i 0} {$i < $points} {incr i} {
        set t [expr {$i * $h}]
        set theta [expr {$freq * ($t + 0.5 * $chirp * $t * $t + $shift * sin(2 * $pi * $ripple * $t))}]
        if {$step_time ne "" && $t > $step_time} {
            set theta [expr {$freq * $step_time + $step_freq * ($t - $step_time)}]
        }
        dict lappend columns time $t
        foreach {name lag} $lags {
            if {[dict exists $skew $name]} { set lag [expr {$lag + [dict get $skew $name]}] }
            set x [expr {$theta - $lag / 360.0}]
            set s [expr {sin(2 * $pi * $x)}]
            if {$shape eq "square"} { set s [expr {max(-1.0, min(1.0, 3 * $s))}] }
            set scale 1.0
            foreach {which first last factor} $droop {
                if {$which eq $name && floor($x) >= $first && floor($x) <= $last} { set scale $factor }
            }
            dict lappend columns $name [expr {0.5 * $vring * (1 + $scale * $s)}]
        }

        set y [expr {$theta - 135 / 360.0 - $delay}]
        set cycle [expr {int(floor($y))}]
        set y [expr {$y - $cycle}]
        set edge 0.05
        if {$y < $edge} {
            set level [expr {$y / $edge}]
        } elseif {$y < $duty} {
            set level 1.0
        } elseif {$y < $duty + $edge} {
            set level [expr {1 - ($y - $duty) / $edge}]
        } else {
            set level 0.0
        }
        switch -- [lindex $clk 0] {
            inverted { set level [expr {1 - $level}] }
            drop5 { if {$cycle % 5 == 4} { set level 0.0 } }
            low { set level 0.0 }
            weak { if {$cycle == [lindex $clk 1]} { set level [expr {$level * [lindex $clk 2]}] } }
        }
        dict lappend columns clk [expr {$vdda * $level}]
        dict lappend columns vring $vring
        dict lappend columns vdda $vdda
    }

    # renamed or exchanged vectors
    foreach {from to} $names {
        set swap [dict get $columns $to]
        dict set columns $to [dict get $columns $from]
        dict set columns $from $swap
    }
    return $columns
}

proc signals::save {path columns {format binary}} {
    write_raw $path [dict keys $columns] [dict values $columns] $format
    return $path
}

# a fresh folder for one test file, removed by the caller
proc signals::scratch {} {
    set base [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}]
    set path [file join $base extract-test-[pid]-[clock clicks]]
    file mkdir $path
    return $path
}

# Runs the extractor's command line and returns {status figures stderr},
# with figures a dict of the `name = number` lines.
proc signals::run {args} {
    variable root
    set errors [file tempfile errorfile]
    set status 0
    if {[catch {exec [info nameofexecutable] $root/tools/extract.tcl {*}$args 2>@ $errors} output options]} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : -1}]
        if {$status == -1} { set output "" }
    }
    seek $errors 0
    set message [read -nonewline $errors]
    close $errors
    file delete $errorfile
    set figures [dict create]
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} { dict set figures $name $value }
    }
    return [list $status $figures $message]
}
