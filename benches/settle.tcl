# settle_ns: from the VTUNE step to the time after which PD and SB,
# averaged over one ring period, stay within 2 % of their own step (or
# 1 mV); the worst of the three steps
source [file join [file dirname [file normalize [info script]]] post.tcl]

# moving average over span, at the samples of times
proc smooth {times values span} {
    set result {}
    set first 0
    set area 0.0
    set count [llength $times]
    for {set index 1} {$index < $count} {incr index} {
        set dt [expr {[lindex $times $index] - [lindex $times $index-1]}]
        set area [expr {$area + 0.5 * $dt * ([lindex $values $index] + [lindex $values $index-1])}]
        while {[lindex $times $index] - [lindex $times $first] > $span} {
            set dt [expr {[lindex $times $first+1] - [lindex $times $first]}]
            set area [expr {$area - 0.5 * $dt * ([lindex $values $first+1] + [lindex $values $first])}]
            incr first
        }
        set width [expr {[lindex $times $index] - [lindex $times $first]}]
        lappend result [expr {$width > 0 ? $area / $width : [lindex $values $index]}]
    }
    return [linsert $result 0 [lindex $values 0]]
}

post {
    set folder [lindex $argv 0]
    set worst 0
    foreach index {0 1 2} {
        set raw [extract::read_raw [file join $folder ring$index.raw]]
        running_figures $raw
        set times [extract::vector $raw time]
        set vtune [extract::vector $raw vtune]
        set before [lindex $vtune 0]
        set after [lindex $vtune end]
        set middle [expr {($before + $after) / 2}]
        set edges [expr {$after > $before ? [extract::rises $times $vtune $middle] : [extract::falls $times $vtune $middle]}]
        if {[llength $edges] != 1} { error "point $index: no single VTUNE step" }
        set step [lindex $edges 0]
        set ring [ring_edges $raw $step]
        set period [expr {([lindex $ring end] - [lindex $ring 0]) / ([llength $ring] - 1)}]

        foreach node {xdut.pd xdut.sb} {
            set level [smooth $times [extract::vector $raw $node] $period]
            set final [lindex $level end]
            set initial [lindex $level [lsearch -bisect -real $times $step]]
            set band [expr {max(1e-3, 0.02 * abs($final - $initial))}]
            set settled $step
            foreach time $times value $level {
                if {$time > $step && abs($value - $final) > $band} { set settled $time }
            }
            if {$settled > [lindex $times end] - 2 * $period} { error "point $index: $node still moving at the end" }
            set worst [expr {max($worst, $settled - $step)}]
        }
    }
    report settle_ns [expr {1e9 * $worst}]
}
