#!/usr/bin/env tclsh
# Model parameter fits: the rejection biquad, the VCO gain spread of a
# staircase, clock frequency from edges and the phase modulation of a clock
# under supply ripple.

source [file join [file dirname [file normalize [info script]]] extract.tcl]

namespace eval fit {}

# least squares, through the extractor's solver
proc fit::Solve {rows size} {
    extract::Solve $rows $size 1e-12 "least squares: the fit is singular"
}

proc fit::Numbers {name values} {
    foreach value $values {
        if {![string is double -strict $value] || [catch {expr {abs($value) <= 1e300}} finite] || !$finite} {
            error "$name holds \"[string range $value 0 19]\", not a finite number"
        }
    }
}

# rejection biquad

# H(s) = (ra0 + ra1 s + ra2 s^2) / (1 + rb1 s + rb2 s^2), s in rad/us, as
# {re im} at FREQUENCY in Hz
proc fit::response {coefficients frequency} {
    foreach name {ra0 ra1 ra2 rb1 rb2} { set $name [dict get $coefficients $name] }
    set w [expr {2 * acos(-1) * $frequency * 1e-6}]
    set nr [expr {$ra0 - $ra2 * $w * $w}]
    set ni [expr {$ra1 * $w}]
    set dr [expr {1 - $rb2 * $w * $w}]
    set di [expr {$rb1 * $w}]
    set d2 [expr {$dr * $dr + $di * $di}]
    list [expr {($nr * $dr + $ni * $di) / $d2}] [expr {($ni * $dr - $nr * $di) / $d2}]
}

# Levy's linear fit N - H D = 0 on the complex data, weighted by 1/|H| so
# that every decade counts alike, then refined by Sanathanan-Koerner steps
# (weights 1/|H D| of the step before). Where the second-order fit is not
# stable the first-order one (ra2 and rb2 zero) is taken. Returns the
# coefficients, order, and worst_db, the largest magnitude error over the
# data in dB.
proc fit::biquad {frequencies reals imaginaries {iterations 6}} {
    Numbers frequency $frequencies
    Numbers "real part" $reals
    Numbers "imaginary part" $imaginaries
    set count [llength $frequencies]
    if {[llength $reals] != $count || [llength $imaginaries] != $count} {
        error "biquad: $count frequencies, [llength $reals] real and [llength $imaginaries] imaginary parts"
    }
    if {$count < 5} { error "biquad: $count points, 5 or more needed" }
    foreach f $frequencies hr $reals hi $imaginaries {
        if {$f <= 0} { error "biquad: frequency $f is not positive" }
        if {hypot($hr, $hi) == 0} { error "biquad: the response is zero at $f Hz" }
    }

    # data of first order leave the second-order fit singular
    foreach order {2 1} {
        if {[catch {Levy $frequencies $reals $imaginaries $order $iterations} coefficients]} {
            if {$order == 1} { error "biquad: $coefficients" }
            continue
        }
        if {[dict get $coefficients rb1] > 0 && [dict get $coefficients rb2] >= 0} break
    }
    if {[dict get $coefficients rb1] <= 0 || [dict get $coefficients rb2] < 0} {
        error "biquad: no stable fit, rb1 [format %.4g [dict get $coefficients rb1]] us at first order"
    }

    set worst 0.0
    foreach f $frequencies hr $reals hi $imaginaries {
        lassign [response $coefficients $f] mr mi
        set worst [expr {max($worst, abs(20 * log10(hypot($mr, $mi) / hypot($hr, $hi))))}]
    }
    dict set coefficients order $order
    dict set coefficients worst_db $worst
    return $coefficients
}

proc fit::Levy {frequencies reals imaginaries order iterations} {
    set pi [expr {acos(-1)}]
    set coefficients [dict create ra0 0.0 ra1 0.0 ra2 0.0 rb1 0.0 rb2 0.0]
    set size [expr {2 * $order + 1}]
    for {set pass 0} {$pass < $iterations} {incr pass} {
        set rows {}
        foreach f $frequencies hr $reals hi $imaginaries {
            set w [expr {2 * $pi * $f * 1e-6}]
            set dr [expr {1 - [dict get $coefficients rb2] * $w * $w}]
            set di [expr {[dict get $coefficients rb1] * $w}]
            set g [expr {1 / (hypot($hr, $hi) * hypot($dr, $di))}]
            # unknowns ra0 ra1 rb1, then ra2 rb2 at second order
            set real [list $g 0.0 [expr {$g * $w * $hi}] [expr {-$g * $w * $w}] [expr {$g * $w * $w * $hr}]]
            set imaginary [list 0.0 [expr {$g * $w}] [expr {-$g * $w * $hr}] 0.0 [expr {$g * $w * $w * $hi}]]
            lappend rows [list [lrange $real 0 $size-1] [expr {$g * $hr}]]
            lappend rows [list [lrange $imaginary 0 $size-1] [expr {$g * $hi}]]
        }
        lassign [concat [Solve $rows $size] 0.0 0.0] ra0 ra1 rb1 ra2 rb2
        set coefficients [dict create ra0 $ra0 ra1 $ra1 ra2 $ra2 rb1 $rb1 rb2 $rb2]
    }
    return $coefficients
}

# VCO gain

# Gain spread of one range's staircase, VTUNES rising with FREQUENCIES in
# Hz. The mean gain is taken between the staircase's ends. peak is the
# largest gain between adjacent points over the mean, and flat is the mean
# over the smallest gain of the steps that reach into the span from LOW to
# HIGH Hz. Where LOW is at or above HIGH the range alone serves no span,
# flat is empty and the spread is peak alone. Returns mean, peak, flat,
# spread (the larger of the two), and the VTUNE pairs of the steps that set
# peak and flat.
proc fit::vco_gain {vtunes frequencies low high} {
    Numbers VTUNE $vtunes
    Numbers frequency $frequencies
    Numbers "span end" [list $low $high]
    set count [llength $vtunes]
    if {[llength $frequencies] != $count} {
        error "vco gain: $count VTUNE points and [llength $frequencies] frequencies"
    }
    if {$count < 2} { error "vco gain: $count points, 2 or more needed" }

    set gains {}
    foreach va [lrange $vtunes 0 end-1] vb [lrange $vtunes 1 end] fa [lrange $frequencies 0 end-1] fb [lrange $frequencies 1 end] {
        if {$vb <= $va} { error "vco gain: VTUNE does not rise from $va V to $vb V" }
        if {$fb <= $fa} {
            error "vco gain: the frequency does not rise from $va V to $vb V ([format %.6g $fa] Hz to [format %.6g $fb] Hz)"
        }
        lappend gains [expr {($fb - $fa) / ($vb - $va)}]
    }
    set mean [expr {([lindex $frequencies end] - [lindex $frequencies 0]) / ([lindex $vtunes end] - [lindex $vtunes 0])}]

    set largest -1
    set smallest -1
    for {set index 0} {$index < [llength $gains]} {incr index} {
        set gain [lindex $gains $index]
        if {$largest < 0 || $gain > [lindex $gains $largest]} { set largest $index }
        if {[lindex $frequencies $index+1] <= $low || [lindex $frequencies $index] >= $high} continue
        if {$smallest < 0 || $gain < [lindex $gains $smallest]} { set smallest $index }
    }
    set peak [expr {[lindex $gains $largest] / $mean}]
    set flat {}
    set flat_step {}
    set spread $peak
    if {$low < $high} {
        if {$smallest < 0} {
            error "vco gain: no step reaches from [format %.6g $low] Hz to [format %.6g $high] Hz"
        }
        set flat [expr {$mean / [lindex $gains $smallest]}]
        set flat_step [lrange $vtunes $smallest $smallest+1]
        set spread [expr {max($peak, $flat)}]
    }
    dict create mean $mean peak $peak flat $flat spread $spread \
        peak_step [lrange $vtunes $largest $largest+1] flat_step $flat_step
}

# clock edges

# Frequency in Hz over the last CYCLES whole cycles of rising edges through
# LEVEL, or over all of them where fewer are seen, at least LEAST.
proc fit::clock_frequency {times values level cycles {least 3}} {
    Numbers time $times
    Numbers value $values
    if {[llength $times] != [llength $values]} { error "clock: [llength $times] times and [llength $values] values" }
    set edges [extract::rises $times $values $level]
    set count [expr {min([llength $edges] - 1, $cycles)}]
    if {$count < $least} {
        error "clock: [expr {max($count, 0)}] whole cycles through $level V, $least or more needed"
    }
    set edges [lrange $edges end-$count end]
    expr {$count / ([lindex $edges end] - [lindex $edges 0])}
}

# Fits t = t0 + n T + A sin(w t) + B cos(w t) + c n^2 to EDGES of one clock
# under ripple at RIPPLE Hz and returns the peak frequency deviation in %,
# 100 w hypot(A, B). The cycle count n runs edge to edge, so a slow drift
# does not slip it.
proc fit::ripple_deviation {edges ripple} {
    Numbers edge $edges
    if {![string is double -strict $ripple] || $ripple <= 0} { error "ripple: $ripple is not a frequency in Hz" }
    if {[llength $edges] < 12} { error "ripple: [llength $edges] edges, 12 or more needed" }
    if {[phase_spread $edges $ripple] > 0.8} {
        error "ripple: the edges do not sample the ripple phase, the clock is near a submultiple of [format %.4g $ripple] Hz"
    }
    set first [lindex $edges 0]
    set span [expr {[lindex $edges end] - $first}]
    if {$span * $ripple < 0.999} {
        error "ripple: the edges span [format %.3g [expr {$span * $ripple}]] ripple periods, 1 or more needed"
    }
    set period [expr {$span / ([llength $edges] - 1)}]
    set omega [expr {2 * acos(-1) * $ripple}]
    set cycles [expr {round($span / $period)}]
    set rows {}
    set n 0
    set previous $first
    foreach t $edges {
        set step [expr {round(($t - $previous) / $period)}]
        if {$t > $first && $step < 1} { error "ripple: two edges within one cycle near $t s" }
        incr n $step
        set previous $t
        set x [expr {double($n) / $cycles}]
        lappend rows [list [list 1.0 $x [expr {sin($omega * $t)}] [expr {cos($omega * $t)}] [expr {$x * $x}]] \
            [expr {($t - $first - $n * $period) / $period}]]
    }
    lassign [Solve $rows 5] - - a b
    expr {100 * $omega * hypot($a, $b) * $period}
}

# How closely EDGES gather in the phase of RIPPLE: the larger resultant of
# exp(j w t) and exp(j 2 w t) over them, 1 where every edge meets the same
# phase or two opposite ones and the ripple terms cannot be told apart
proc fit::phase_spread {edges ripple} {
    set omega [expr {2 * acos(-1) * $ripple}]
    set worst 0.0
    foreach harmonic {1 2} {
        set c 0.0
        set s 0.0
        foreach t $edges {
            set c [expr {$c + cos($harmonic * $omega * $t)}]
            set s [expr {$s + sin($harmonic * $omega * $t)}]
        }
        set worst [expr {max($worst, hypot($c, $s) / [llength $edges])}]
    }
    return $worst
}
