# t_ns: from EN to the first ring cycle after which every cycle swings
# 90 % of the settled VRING or more on all eight outputs; clk_edges: CLK_OUT
# edges between EN and the start of that cycle; floor_v: the lowest of VRING
# and the ring outputs after EN; vring_peak_pct: the highest VRING after
# HOLD falls, over the settled VRING
source [file join [file dirname [file normalize [info script]]] post.tcl]

# peak-to-peak of one output in each cycle between consecutive edges
proc cycle_swings {times values edges} {
    set swings {}
    set next 1
    set high {}
    foreach time $times value $values {
        if {$time < [lindex $edges 0]} continue
        if {$next < [llength $edges] && $time >= [lindex $edges $next]} {
            lappend swings [expr {$high - $low}]
            set high {}
            incr next
        }
        if {$next >= [llength $edges]} break
        if {$high eq ""} {
            set high $value
            set low $value
        }
        set high [expr {max($high, $value)}]
        set low [expr {min($low, $value)}]
    }
    return $swings
}

post {
    set raw [extract::read_raw [lindex $argv 0]]
    set enable [pin_rise $raw en]
    set edges [ring_edges $raw]
    set count [expr {[llength $edges] - 1}]
    if {$count < 12} { error "only $count ring cycles in the run" }
    extract::figures $raw {cycles 10} {clk}

    set window [extract::window $raw [lindex $edges end-10] [lindex $edges end]]
    set rail [extract::mean [extract::vector $window vring] [extract::vector $window time]]

    set times [extract::vector $raw time]
    set swings {}
    foreach name {p1 n1 p2 n2 p3 n3 p4 n4} {
        set output [cycle_swings $times [extract::vector $raw $name] $edges]
        if {$swings eq ""} {
            set swings $output
        } else {
            set swings [lmap a $swings b $output { expr {min($a, $b)} }]
        }
    }

    # the last cycle below 90 % ends the start-up
    set first {}
    for {set index [expr {[llength $swings] - 1}]} {$index >= 0} {incr index -1} {
        if {[lindex $swings $index] < 0.9 * $rail} break
        set first $index
    }
    if {$first eq "" || $first > [llength $swings] - 5} { error "the ring does not settle at full swing" }

    set start [lindex $edges $first]
    set clock [extract::window $raw $enable $start]
    set clock_times [extract::vector $clock time]
    set clock_values [extract::vector $clock clk]
    set level [expr {[extract::mean [extract::vector $raw vdda]] / 2}]
    set early [expr {[llength [extract::rises $clock_times $clock_values $level]] + [llength [extract::falls $clock_times $clock_values $level]]}]

    # lowest levels after en
    set after [extract::window $raw $enable {}]
    set vring_min [tcl::mathfunc::min {*}[extract::vector $after vring]]
    set ring_min [tcl::mathfunc::min {*}[lmap name {p1 n1 p2 n2 p3 n3 p4 n4} {
        tcl::mathfunc::min {*}[extract::vector $after $name]
    }]]

    # overshoot once hold and the boost let go
    set releases [extract::falls $times [extract::vector $raw xdut.hold] $level]
    if {[llength $releases] == 0} { error "hold never falls" }
    set released [extract::window $raw [lindex $releases 0] {}]
    set vring_peak [tcl::mathfunc::max {*}[extract::vector $released vring]]

    report vring_v $rail
    report vring_peak_v $vring_peak
    report vring_peak_pct [expr {100 * ($vring_peak - $rail) / $rail}]
    report hold_ns [expr {1e9 * ([lindex $releases 0] - $enable)}]
    report vring_min_v $vring_min
    report ring_min_v $ring_min
    report floor_v [expr {min($vring_min, $ring_min)}]
    report t_ns [expr {1e9 * ($start - $enable)}]
    report clk_edges $early
}
