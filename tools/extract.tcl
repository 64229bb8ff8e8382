#!/usr/bin/env tclsh
# Ring period, phase and deviation figures from an ngspice raw file.

namespace eval extract {
    variable outputs {p1 p2 p3 p4 n1 n2 n3 n4}
    variable order {freq clk duty swing phase ripple}
    variable usage "usage: extract.tcl RAW ?-from SECONDS? ?-to SECONDS? ?-cycles N? ?-ripple HZ? FIGURE ...\nfigures: freq clk duty swing phase ripple"
}

# raw file

proc extract::read_raw {path} {
    if {![file isfile $path]} { error "raw file $path not found" }
    set channel [open $path rb]
    set bytes [read $channel]
    close $channel

    if {![regexp -indices {(?:^|\n)(Binary|Values):[ \t]*\n} $bytes marker kind]} {
        error "$path: no Binary: or Values: line, not an ngspice raw file"
    }
    set format [string range $bytes {*}$kind]
    set start [expr {[lindex $marker 1] + 1}]
    set header [string range $bytes 0 [lindex $marker 0]]

    # header
    set fields {}
    set names {}
    set invars 0
    foreach line [split [string trimright $header \n] \n] {
        if {$invars && [regexp {^\s+(\d+)\s+(\S+)\s+(\S+)} $line -> index name type]} {
            if {$index != [llength $names]} { error "$path: variable $name has index $index, expected [llength $names]" }
            set name [string tolower $name]
            regexp {^v\((.*)\)$} $name -> name
            if {$name in $names} { error "$path: vector $name appears twice" }
            lappend names $name
            continue
        }
        if {![regexp {^([A-Za-z][A-Za-z. ]*):\s*(.*?)\s*$} $line -> key value]} {
            error "$path: garbled header line \"[string range $line 0 59]\""
        }
        set invars [expr {$key eq "Variables"}]
        dict set fields $key $value
    }
    foreach key {Flags {No. Variables} {No. Points} Variables} {
        if {![dict exists $fields $key]} { error "$path: header has no \"$key:\" line" }
    }
    set count [dict get $fields {No. Variables}]
    set points [dict get $fields {No. Points}]
    if {![string is digit -strict $count] || ![string is digit -strict $points]} {
        error "$path: garbled variable or point count"
    }
    set count [scan $count %d]
    set points [scan $points %d]
    if {[string match *complex* [dict get $fields Flags]] || ![string match *real* [dict get $fields Flags]]} {
        error "$path: flags \"[dict get $fields Flags]\", only real data is read"
    }
    if {$count != [llength $names]} { error "$path: $count variables announced, [llength $names] listed" }
    if {$count < 2} { error "$path: no vectors besides [lindex $names 0]" }
    if {[lindex $names 0] ne "time"} { error "$path: first variable is [lindex $names 0], not time" }
    if {$points < 2} { error "$path: $points points, a transient needs two or more" }

    # data
    if {$format eq "Binary"} {
        set need [expr {$points * $count * 8}]
        set have [expr {[string length $bytes] - $start}]
        if {$have < $need} { error "$path: truncated, $have data bytes where $points points need $need" }
        set rest [string range $bytes $start+$need end]
        if {[string trim $rest] ne "" && ![string match Title:* $rest]} {
            error "$path: garbled, [string length $rest] bytes follow the data"
        }
        binary scan $bytes @${start}q[expr {$points * $count}] flat
        set columns [Split $flat $count 0]
    } else {
        set text [string range $bytes $start end]
        set next [string first \nTitle: $text]
        if {$next >= 0} { set text [string range $text 0 $next] }
        set flat [regexp -all -inline {\S+} $text]
        set need [expr {$points * ($count + 1)}]
        if {[llength $flat] < $need} { error "$path: truncated, [llength $flat] values where $points points need $need" }
        if {[llength $flat] > $need} { error "$path: garbled, [expr {[llength $flat] - $need}] values follow the data" }
        if {[catch {Split $flat $count 1} columns]} { error "$path: $columns" }
    }

    # every value finite, time strictly increasing
    set data [dict create]
    foreach name $names column $columns {
        if {[catch {set low [tcl::mathfunc::min {*}$column]; set high [tcl::mathfunc::max {*}$column]}]
                || $low < -1e300 || $high > 1e300} {
            error "$path: garbled, vector $name holds a value that is not a finite number"
        }
        dict set data $name $column
    }
    set previous -Inf
    foreach t [dict get $data time] {
        if {$t <= $previous} { error "$path: time is not strictly increasing at $t s" }
        set previous $t
    }
    return [dict create vars $names points $points data $data]
}

# De-interleaves point-major data. A generated foreach is used because it is
# compiled, which matters for files with millions of values.
proc extract::Split {flat count indexed} {
    set vars {}
    set init {}
    set body {}
    set result {}
    if {$indexed} {
        lappend vars index
        append body {
            if {![string is digit -strict $index] || $index != $point} { error "garbled, point $point is labelled $index" }
            incr point
        }
    }
    for {set j 0} {$j < $count} {incr j} {
        lappend vars v$j
        append init "set c$j {}\n"
        append body "lappend c$j \$v$j\n"
        lappend result "\$c$j"
    }
    apply [list flat "set point 0\n$init\nforeach [list $vars] \$flat {$body}\nlist [join $result]"] $flat
}

proc extract::vector {raw name} {
    if {![dict exists $raw data $name]} {
        error "raw file has no vector $name (it has [join [dict get $raw vars] {, }])"
    }
    return [dict get $raw data $name]
}

proc extract::window {raw from to} {
    set times [vector $raw time]
    set first 0
    set last [expr {[llength $times] - 1}]
    if {$from ne ""} {
        set first [lsearch -bisect -real $times $from]
        if {$first < 0 || [lindex $times $first] < $from} { incr first }
    }
    if {$to ne ""} { set last [lsearch -bisect -real $times $to] }
    if {$last - $first < 1} {
        set low [expr {$from eq "" ? "the start" : "$from s"}]
        set high [expr {$to eq "" ? "the end" : "$to s"}]
        error "window from $low to $high holds fewer than two samples"
    }
    set data [dict create]
    dict for {name values} [dict get $raw data] {
        dict set data $name [lrange $values $first $last]
    }
    return [dict create vars [dict get $raw vars] points [expr {$last - $first + 1}] data $data]
}

# crossings and averages

proc extract::rises {times values level} {
    set result {}
    set t0 {}
    foreach t $times v $values {
        if {$t0 ne "" && $v0 < $level && $v >= $level} {
            lappend result [expr {$t0 + double($level - $v0) / ($v - $v0) * ($t - $t0)}]
        }
        set t0 $t
        set v0 $v
    }
    return $result
}

proc extract::falls {times values level} {
    set result {}
    set t0 {}
    foreach t $times v $values {
        if {$t0 ne "" && $v0 > $level && $v <= $level} {
            lappend result [expr {$t0 + double($v0 - $level) / ($v0 - $v) * ($t - $t0)}]
        }
        set t0 $t
        set v0 $v
    }
    return $result
}

# Plain mean of the samples, or the trapezoidal time average when TIMES is given.
proc extract::mean {values {times {}}} {
    if {[llength $values] == 0} { error "mean of no values" }
    if {$times eq ""} {
        return [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
    }
    set span [expr {[lindex $times end] - [lindex $times 0]}]
    if {$span <= 0} { error "mean over an empty time span" }
    set sum 0.0
    foreach t $times v $values {
        if {[info exists t0]} { set sum [expr {$sum + 0.5 * ($v + $v0) * ($t - $t0)}] }
        set t0 $t
        set v0 $v
    }
    return [expr {$sum / $span}]
}

# Complex amplitude {re im} at FREQ, so that the signal holds
# re*cos(2 pi FREQ t) - im*sin(2 pi FREQ t), with t the absolute time.
proc extract::fourier {times values freq} {
    if {[llength $times] < 2 || [llength $times] != [llength $values]} {
        error "fourier needs two or more samples and as many values as times"
    }
    set span [expr {[lindex $times end] - [lindex $times 0]}]
    if {$span <= 0} { error "fourier over an empty time span" }
    set omega [expr {2 * acos(-1) * $freq}]
    set re 0.0
    set im 0.0
    foreach t $times v $values {
        set c [expr {$v * cos($omega * $t)}]
        set s [expr {$v * sin($omega * $t)}]
        if {[info exists t0]} {
            set re [expr {$re + 0.5 * ($c + $c0) * ($t - $t0)}]
            set im [expr {$im - 0.5 * ($s + $s0) * ($t - $t0)}]
        }
        set t0 $t
        set c0 $c
        set s0 $s
    }
    return [list [expr {2 * $re / $span}] [expr {2 * $im / $span}]]
}

# samples inside T0..T1 with interpolated end points
proc extract::Segment {times values t0 t1} {
    set first [expr {[lsearch -bisect -real $times $t0] + 1}]
    set last [lsearch -bisect -real $times $t1]
    set ts [list $t0 {*}[lrange $times $first $last]]
    set vs [list [Interpolate $times $values $t0] {*}[lrange $values $first $last]]
    if {[lindex $ts end] < $t1} {
        lappend ts $t1
        lappend vs [Interpolate $times $values $t1]
    }
    return [list $ts $vs]
}

proc extract::Interpolate {times values t} {
    set i [lsearch -bisect -real $times $t]
    if {$i < 0} { return [lindex $values 0] }
    if {$i >= [llength $times] - 1} { return [lindex $values end] }
    lassign [lrange $times $i $i+1] ta tb
    lassign [lrange $values $i $i+1] va vb
    return [expr {$va + double($vb - $va) * ($t - $ta) / ($tb - $ta)}]
}

proc extract::Between {list low high} {
    lmap x $list { if {$x < $low || $x >= $high} continue; set x }
}

proc extract::Rail {context name} {
    set raw [dict get $context raw]
    lassign [Segment [vector $raw time] [vector $raw $name] [dict get $context start] [dict get $context stop]] ts vs
    set value [mean $vs $ts]
    if {$value <= 0} { error "mean of $name over the window is [format %.4g $value] V" }
    return $value
}

# figures

proc extract::figures {raw options names} {
    variable order
    variable usage
    if {[llength $names] == 0} { error "no figure asked for\n$usage" }
    foreach name $names {
        if {$name ni $order} { error "unknown figure $name\n$usage" }
    }
    set settings [dict create from {} to {} cycles {} ripple {}]
    dict for {key value} $options {
        if {![dict exists $settings $key]} { error "unknown option $key" }
        dict set settings $key $value
    }
    dict with settings {}
    foreach {key value} [list from $from to $to] {
        if {$value ne "" && ![string is double -strict $value]} { error "-$key $value is not a time in seconds" }
    }
    if {$from ne "" && $to ne "" && $from >= $to} { error "-from $from is not before -to $to" }
    if {$cycles ne "" && (![string is digit -strict $cycles] || $cycles < 2)} {
        error "-cycles $cycles is not a whole number of 2 or more"
    }
    if {$ripple ne "" && (![string is double -strict $ripple] || $ripple <= 0)} {
        error "-ripple $ripple is not a frequency in Hz"
    }
    if {"ripple" in $names && $ripple eq ""} { error "figure ripple needs -ripple HZ" }

    # ring cycles: rising zero crossings of p4-n4
    set raw [window $raw $from $to]
    set times [vector $raw time]
    set difference [lmap a [vector $raw p4] b [vector $raw n4] { expr {$a - $b} }]
    set crossings [rises $times $difference 0.0]
    set count [expr {[llength $crossings] - 1}]
    if {$count < 2} {
        error "too few ring cycles: [expr {max($count, 0)}] whole cycles of p4-n4 in the window, 2 or more needed"
    }
    if {$cycles ne ""} {
        if {$count < $cycles} { error "too few ring cycles: $count whole cycles in the window, -cycles $cycles asked" }
        set crossings [lrange $crossings end-$cycles end]
        set count $cycles
    }
    set context [dict create raw $raw crossings $crossings cycles $count ripple $ripple \
        start [lindex $crossings 0] stop [lindex $crossings end] \
        period [expr {([lindex $crossings end] - [lindex $crossings 0]) / $count}]]

    set result [dict create]
    foreach name $order {
        if {$name in $names} { set result [dict merge $result [Figure_$name $context]] }
    }
    return $result
}

proc extract::Figure_freq {context} {
    dict create freq_mhz [expr {1e-6 / [dict get $context period]}] cycles [dict get $context cycles]
}

proc extract::Figure_clk {context} {
    set raw [dict get $context raw]
    set times [vector $raw time]
    set clk [vector $raw clk]
    set vdda [Rail $context vdda]
    set crossings [dict get $context crossings]
    set count [dict get $context cycles]

    set edges [llength [Between [rises $times $clk [expr {$vdda / 2}]] [dict get $context start] [dict get $context stop]]]
    set ratio [expr {double($edges) / $count}]
    if {abs($edges - $count) > 0.5} {
        error "clk: $edges rising edges in $count ring cycles (clk_ratio [format %.4g $ratio]), CLK_OUT drops or adds pulses"
    }

    set smallest Inf
    foreach t0 [lrange $crossings 0 end-1] t1 [lrange $crossings 1 end] {
        set values [lindex [Segment $times $clk $t0 $t1] 1]
        set smallest [expr {min($smallest, [tcl::mathfunc::max {*}$values] - [tcl::mathfunc::min {*}$values])}]
    }
    set swing [expr {100 * $smallest / $vdda}]
    if {$swing < 90} {
        error "clk: smallest swing in a ring cycle is [format %.4g $swing] % of VDDA, below 90 %"
    }
    dict create clk_ratio $ratio clk_swing_pct $swing
}

proc extract::Figure_duty {context} {
    set raw [dict get $context raw]
    set start [dict get $context start]
    set stop [dict get $context stop]
    set level [expr {[Rail $context vdda] / 2}]
    lassign [Segment [vector $raw time] [vector $raw clk] $start $stop] times clk
    if {[llength [rises $times $clk $level]] == 0 || [llength [falls $times $clk $level]] == 0} {
        error "duty: clk does not cross half of VDDA both ways in the window"
    }

    set high 0.0
    foreach t $times v $clk {
        if {[info exists t0]} {
            set a [expr {$v0 - $level}]
            set b [expr {$v - $level}]
            if {$a >= 0 && $b >= 0} {
                set high [expr {$high + $t - $t0}]
            } elseif {$a >= 0} {
                set high [expr {$high + ($t - $t0) * double($a) / ($a - $b)}]
            } elseif {$b >= 0} {
                set high [expr {$high + ($t - $t0) * double($b) / ($b - $a)}]
            }
        }
        set t0 $t
        set v0 $v
    }
    dict create duty_pct [expr {100 * $high / ($stop - $start)}]
}

proc extract::Figure_swing {context} {
    variable outputs
    set raw [dict get $context raw]
    set times [vector $raw time]
    set crossings [dict get $context crossings]
    set vring [Rail $context vring]
    set smallest Inf
    foreach name $outputs {
        set values [vector $raw $name]
        foreach t0 [lrange $crossings 0 end-1] t1 [lrange $crossings 1 end] {
            set segment [lindex [Segment $times $values $t0 $t1] 1]
            set smallest [expr {min($smallest, [tcl::mathfunc::max {*}$segment] - [tcl::mathfunc::min {*}$segment])}]
        }
    }
    dict create swing_pct [expr {100 * $smallest / $vring}]
}

# rising edges of the eight outputs through half of VRING, in the whole cycles
proc extract::Edges {context} {
    variable outputs
    set raw [dict get $context raw]
    set times [vector $raw time]
    set level [expr {[Rail $context vring] / 2}]
    set edges [dict create]
    foreach name $outputs {
        set list [Between [rises $times [vector $raw $name] $level] [dict get $context start] [dict get $context stop]]
        if {[llength $list] == 0} { error "$name does not rise through half of VRING in the window" }
        dict set edges $name $list
    }
    return $edges
}

proc extract::Figure_phase {context} {
    variable outputs
    set edges [Edges $context]
    set period [dict get $context period]
    set reference [dict get $edges p1]
    set pi [expr {acos(-1)}]
    set worst 0.0
    set expected 0
    foreach name $outputs {
        set c 0.0
        set s 0.0
        set n 0
        foreach t [dict get $edges $name] {
            set i [lsearch -bisect -real $reference $t]
            if {$i < 0} continue
            set angle [expr {2 * $pi * ($t - [lindex $reference $i]) / $period}]
            set c [expr {$c + cos($angle)}]
            set s [expr {$s + sin($angle)}]
            incr n
        }
        if {$n == 0} { error "phase: $name has no rising edge after one of p1" }
        if {hypot($c, $s) < 0.5 * $n} { error "phase: $name has no steady phase against p1" }
        set offset [expr {fmod(atan2($s, $c) * 180 / $pi - $expected + 540.0, 360.0) - 180}]
        set worst [expr {max($worst, abs($offset))}]
        incr expected 45
    }
    dict create phase_err_deg $worst
}

# Fits t = t0_j + n*T + A*sin(w t) + B*cos(w t) + c*tau^2 to the edges of
# all eight outputs by least squares. tau is the time from the window centre
# in periods, so the drift term bends every output alike.
proc extract::Figure_ripple {context} {
    variable outputs
    set ripple [dict get $context ripple]
    set period [dict get $context period]
    set start [dict get $context start]
    set stop [dict get $context stop]
    if {$stop - $start < 2.0 / $ripple} {
        error "ripple: the window holds [format %.3g [expr {($stop - $start) * $ripple}]] ripple periods, 2 or more needed"
    }
    if {[dict get $context cycles] < 3} { error "ripple: the window holds fewer than 3 ring cycles" }

    set edges [Edges $context]
    set omega [expr {2 * acos(-1) * $ripple}]
    set centre [expr {0.5 * ($start + $stop)}]
    set span [expr {($stop - $start) / $period}]
    set half [expr {0.5 * $span}]
    set size [expr {[llength $outputs] + 4}]
    set rows {}
    set j 0
    foreach name $outputs {
        set first [lindex [dict get $edges $name] 0]
        set previous $first
        set n 0
        foreach t [dict get $edges $name] {
            # count cycles edge to edge, so that a drift does not slip the count
            set step [expr {round(($t - $previous) / $period)}]
            if {$t > $first && $step < 1} { error "ripple: $name rises twice within one ring cycle near $t s" }
            incr n $step
            set previous $t
            set row [lrepeat $size 0.0]
            lset row $j 1.0
            set tau [expr {($t - $centre) / $period / $half}]
            lset row end-3 [expr {$n / $span}]
            lset row end-2 [expr {sin($omega * $t)}]
            lset row end-1 [expr {cos($omega * $t)}]
            lset row end [expr {$tau * $tau}]
            lappend rows [list $row [expr {($t - $first - $n * $period) * 1e12}]]
        }
        incr j
    }
    if {[llength $rows] < 2 * $size} { error "ripple: [llength $rows] edges are too few for the fit" }

    set solution [Solve $rows $size]
    set dt [expr {hypot([lindex $solution end-2], [lindex $solution end-1])}]
    dict create dev_pct [expr {100 * $omega * $dt * 1e-12}] dt_peak_ps $dt
}

# least squares by normal equations, equilibrated, with partial pivoting;
# a pivot below limit fails with the message given
proc extract::Solve {rows size {limit 1e-9} {message "ripple: the fit is singular, the ring edges do not sample the ripple phase"}} {
    set matrix [lrepeat $size [lrepeat $size 0.0]]
    set vector [lrepeat $size 0.0]
    foreach item $rows {
        lassign $item x y
        for {set i 0} {$i < $size} {incr i} {
            set xi [lindex $x $i]
            if {$xi == 0} continue
            lset vector $i [expr {[lindex $vector $i] + $xi * $y}]
            for {set k 0} {$k < $size} {incr k} {
                lset matrix $i $k [expr {[lindex $matrix $i $k] + $xi * [lindex $x $k]}]
            }
        }
    }

    set scale {}
    for {set i 0} {$i < $size} {incr i} {
        set d [lindex $matrix $i $i]
        if {$d <= 0} { error $message }
        lappend scale [expr {1 / sqrt($d)}]
    }
    for {set i 0} {$i < $size} {incr i} {
        for {set k 0} {$k < $size} {incr k} {
            lset matrix $i $k [expr {[lindex $matrix $i $k] * [lindex $scale $i] * [lindex $scale $k]}]
        }
        lset vector $i [expr {[lindex $vector $i] * [lindex $scale $i]}]
    }

    # The ripple term is lost in the per-output offsets when the carrier is
    # close to a submultiple of the ripple, which shows as a tiny pivot.
    for {set col 0} {$col < $size} {incr col} {
        set pivot $col
        for {set i $col} {$i < $size} {incr i} {
            if {abs([lindex $matrix $i $col]) > abs([lindex $matrix $pivot $col])} { set pivot $i }
        }
        if {abs([lindex $matrix $pivot $col]) < $limit} { error $message }
        if {$pivot != $col} {
            set swap [lindex $matrix $col]
            lset matrix $col [lindex $matrix $pivot]
            lset matrix $pivot $swap
            set swap [lindex $vector $col]
            lset vector $col [lindex $vector $pivot]
            lset vector $pivot $swap
        }
        for {set i [expr {$col + 1}]} {$i < $size} {incr i} {
            set factor [expr {[lindex $matrix $i $col] / [lindex $matrix $col $col]}]
            if {$factor == 0} continue
            for {set k $col} {$k < $size} {incr k} {
                lset matrix $i $k [expr {[lindex $matrix $i $k] - $factor * [lindex $matrix $col $k]}]
            }
            lset vector $i [expr {[lindex $vector $i] - $factor * [lindex $vector $col]}]
        }
    }
    set solution [lrepeat $size 0.0]
    for {set i [expr {$size - 1}]} {$i >= 0} {incr i -1} {
        set sum [lindex $vector $i]
        for {set k [expr {$i + 1}]} {$k < $size} {incr k} {
            set sum [expr {$sum - [lindex $matrix $i $k] * [lindex $solution $k]}]
        }
        lset solution $i [expr {$sum / [lindex $matrix $i $i]}]
    }
    lmap value $solution factor $scale { expr {$value * $factor} }
}

# command line

proc extract::main {arguments} {
    variable usage
    if {[llength $arguments] == 0} { error $usage }
    set path [lindex $arguments 0]
    set options {}
    set names {}
    for {set i 1} {$i < [llength $arguments]} {incr i} {
        set word [lindex $arguments $i]
        if {$word in {-from -to -cycles -ripple}} {
            if {$i + 1 >= [llength $arguments]} { error "$word needs a value" }
            dict set options [string range $word 1 end] [lindex $arguments [incr i]]
        } elseif {[string match -* $word]} {
            error "unknown option $word\n$usage"
        } else {
            lappend names $word
        }
    }
    set result [figures [read_raw $path] $options $names]
    dict for {name value} $result {
        if {![string is entier $value]} { set value [format %.6g $value] }
        puts "$name = $value"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {extract::main $argv} message]} {
        puts stderr "extract: $message"
        exit 1
    }
}
