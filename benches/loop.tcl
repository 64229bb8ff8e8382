# tones of the series injection at FBIN, as in the decks
set tones {1e6 2e6 3e6 5e6 7e6 11e6 13e6 17e6 23e6 29e6 37e6 47e6}
set pi [expr {acos(-1)}]

# magnitude and unwrapped phase in degrees of T at each tone
proc loop_gain {raw} {
    global tones pi
    set times [extract::vector $raw time]
    set window [extract::window $raw [expr {[lindex $times end] - 2e-6}] [lindex $times end]]
    set times [extract::vector $window time]

    # a Hann window keeps the ring's own lines out of the tone bins
    set start [lindex $times 0]
    set span [expr {[lindex $times end] - $start}]
    set weights [lmap time $times { expr {0.5 * (1 - cos(2 * $pi * ($time - $start) / $span))} }]
    foreach name {fb fbin} {
        set $name [lmap value [extract::vector $window $name] weight $weights { expr {$value * $weight} }]
    }

    set reals {}
    set imaginaries {}
    foreach tone $tones {
        lassign [extract::fourier $times $fb $tone] fbre fbim
        lassign [extract::fourier $times $fbin $tone] inre inim
        set denominator [expr {$inre * $inre + $inim * $inim}]
        if {$denominator == 0} { error "no injection seen at [expr {$tone / 1e6}] MHz" }
        set re [expr {-($fbre * $inre + $fbim * $inim) / $denominator}]
        set im [expr {-($fbim * $inre - $fbre * $inim) / $denominator}]
        lappend reals $re
        lappend imaginaries $im
    }
    return [polar $reals $imaginaries]
}

# magnitude and phase in degrees of a complex response, as one flat list,
# with the phase unwrapped from the first point
proc polar {reals imaginaries} {
    global pi
    set result {}
    set previous {}
    foreach re $reals im $imaginaries {
        set phase [expr {atan2($im, $re) * 180 / $pi}]
        if {$previous ne ""} {
            while {$phase - $previous > 180} { set phase [expr {$phase - 360}] }
            while {$phase - $previous < -180} { set phase [expr {$phase + 360}] }
        }
        set previous $phase
        lappend result [expr {hypot($re, $im)}] $phase
    }
    return $result
}

# first unity crossing and phase margin, by interpolation in log frequency
proc unity {frequencies gains} {
    set index 0
    foreach {magnitude phase} $gains {
        if {$index > 0 && $before >= 1 && $magnitude < 1} {
            set fraction [expr {log($before) / (log($before) - log($magnitude))}]
            set low [lindex $frequencies $index-1]
            set frequency [expr {$low * pow([lindex $frequencies $index] / $low, $fraction)}]
            set margin [expr {180 + $phasebefore + $fraction * ($phase - $phasebefore)}]
            return [list $frequency $margin]
        }
        set before $magnitude
        set phasebefore $phase
        incr index
    }
    error "loop gain does not cross unity between [expr {[lindex $frequencies 0] / 1e6}] MHz and [expr {[lindex $frequencies end] / 1e6}] MHz"
}

proc crossing {gains} {
    global tones
    unity $tones $gains
}
