# tone frequencies of the series injection, from the deck's own list
set pi [expr {acos(-1)}]
set tones {}
set channel [open [file join [file dirname [file normalize [info script]]] tones.sp] r]
foreach line [split [read $channel] \n] {
    if {[regexp {sin\(0 \S+ (\d+)meg } $line -> megahertz]} { lappend tones [expr {$megahertz * 1e6}] }
}
close $channel

# loop gain T = -rail/sense at each tone that stands clear of the ring's
# own lines, as a flat list of frequency, magnitude and phase in degrees
# unwrapped from the first tone. A tone is clear when both vectors, 1 MHz to
# either side where no tone lies, carry less than a tenth of their level at
# the tone.
proc loop_gain {raw} {
    global tones pi
    set times [extract::vector $raw time]
    set window [extract::window $raw [expr {[lindex $times end] - 2e-6}] [lindex $times end]]
    set times [extract::vector $window time]

    set start [lindex $times 0]
    set span [expr {[lindex $times end] - $start}]
    set weights [lmap time $times { expr {0.5 * (1 - cos(2 * $pi * ($time - $start) / $span))} }]
    set columns {}
    foreach name {rail sense} {
        lappend columns [lmap value [extract::vector $window $name] weight $weights { expr {$value * $weight} }]
    }

    set frequencies {}
    set reals {}
    set imaginaries {}
    foreach tone $tones {
        lassign [lmap values $columns { extract::fourier $times $values $tone }] rail sense
        set levels [lmap pair [list $rail $sense] { expr {hypot(0.0 + [lindex $pair 0], [lindex $pair 1])} }]
        if {[lindex $levels 1] == 0} { error "no injection seen at [expr {$tone / 1e6}] MHz" }

        set clear 1
        foreach side [list [expr {$tone - 1e6}] [expr {$tone + 1e6}]] {
            if {$side < 1.5e6 || [lsearch -real $tones $side] >= 0} continue
            foreach values $columns level $levels {
                lassign [extract::fourier $times $values $side] re im
                if {hypot($re, $im) > 0.1 * $level} { set clear 0 }
            }
        }
        if {!$clear} continue

        lassign $rail railre railim
        lassign $sense sensere senseim
        set denominator [expr {$sensere * $sensere + $senseim * $senseim}]
        lappend frequencies $tone
        lappend reals [expr {-($railre * $sensere + $railim * $senseim) / $denominator}]
        lappend imaginaries [expr {-($railim * $sensere - $railre * $senseim) / $denominator}]
    }
    if {[llength $frequencies] < 2} { error "fewer than two tones clear of the ring's lines" }
    set response {}
    foreach frequency $frequencies {magnitude phase} [polar $reals $imaginaries] {
        lappend response $frequency $magnitude $phase
    }
    return $response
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

# every unity crossing of a response (frequency, magnitude, phase), with its
# phase margin, by interpolation in log frequency
proc unity_crossings {response} {
    set crossings {}
    set before {}
    foreach {frequency magnitude phase} $response {
        if {$before ne "" && ($gain >= 1) != ($magnitude >= 1)} {
            set fraction [expr {log($gain) / (log($gain) - log($magnitude))}]
            set at [expr {$before * pow($frequency / $before, $fraction)}]
            set lag [expr {$phasebefore + $fraction * ($phase - $phasebefore)}]
            lappend crossings $at [expr {180 + $lag}]
        }
        set before $frequency
        set gain $magnitude
        set phasebefore $phase
    }
    if {[llength $crossings] == 0} {
        error "loop gain does not cross unity between [expr {[lindex $response 0] / 1e6}] MHz and [expr {[lindex $response end-2] / 1e6}] MHz"
    }
    return $crossings
}

# gain margin in dB: the smallest distance below unity where the phase
# passes -180 degrees (or -540), and at the top of the span if the phase has
# not passed it there; an error unless the span ends 10 dB below unity
proc gain_margin {response} {
    set margins {}
    set before {}
    foreach {frequency magnitude phase} $response {
        if {$before ne ""} {
            foreach level {-180 -540} {
                if {($phasebefore > $level) != ($phase > $level)} {
                    set fraction [expr {($phasebefore - $level) / ($phasebefore - $phase)}]
                    set decibels [expr {20 * log10($gain) + $fraction * 20 * log10($magnitude / $gain)}]
                    lappend margins [expr {-$decibels}]
                }
            }
        }
        set before $frequency
        set gain $magnitude
        set phasebefore $phase
    }
    set top [expr {-20 * log10([lindex $response end-1])}]
    if {$top < 10} {
        error "loop gain still within 10 dB of unity at [expr {[lindex $response end-2] / 1e6}] MHz, the top clear tone"
    }
    if {[lindex $response end] > -180} { lappend margins $top }
    return [tcl::mathfunc::min {*}$margins]
}
