package require tcltest
namespace import ::tcltest::test ::tcltest::cleanupTests

set root [file dirname [file dirname [file normalize [info script]]]]
source $root/tools/fit.tcl

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

# complex response of known coefficients at 61 points from 10 kHz to 10 MHz
proc sampled {coefficients} {
    set frequencies {}
    set reals {}
    set imaginaries {}
    for {set k 0} {$k <= 60} {incr k} {
        set f [expr {1e4 * 10 ** ($k / 20.0)}]
        lassign [fit::response $coefficients $f] re im
        lappend frequencies $f
        lappend reals $re
        lappend imaginaries $im
    }
    list $frequencies $reals $imaginaries
}

proc coefficients_near {fitted expected} {
    foreach name {ra0 ra1 rb1 rb2} {
        if {![near [dict get $fitted $name] [dict get $expected $name] 1e-4]} { return "$name [dict get $fitted $name]" }
    }
    if {abs([dict get $fitted ra2] - [dict get $expected ra2]) > 1e-8} { return "ra2 [dict get $fitted ra2]" }
    return ok
}

set second {ra0 0.01 ra1 0.1 ra2 0.0 rb1 0.2 rb2 0.001}
set first {ra0 5.6e-4 ra1 0.0065 ra2 0.0 rb1 0.009 rb2 0.0}

# rejection biquad

test biquad-second-order {a zero and two poles are found again, with no magnitude error} -body {
    set fitted [fit::biquad {*}[sampled $second]]
    list [coefficients_near $fitted $second] [dict get $fitted order] [expr {[dict get $fitted worst_db] < 1e-6}]
} -result {ok 2 1}

test biquad-first-order {the LDO's shape, a zero and one pole, falls back to first order} -body {
    set fitted [fit::biquad {*}[sampled $first]]
    list [coefficients_near $fitted $first] [dict get $fitted order] [expr {[dict get $fitted worst_db] < 1e-6}]
} -result {ok 1 1}

test biquad-sign {a zero of the other sign is not fitted as the same response} -body {
    set fitted [fit::biquad {*}[sampled [dict replace $second ra1 -0.1]]]
    list [near [dict get $fitted ra1] -0.1 1e-4] [near [dict get $fitted ra1] 0.1 0.5]
} -result {1 0}

test biquad-doubled {a response twice as large gives twice the numerator} -body {
    set fitted [fit::biquad {*}[sampled [dict replace $first ra0 1.12e-3 ra1 0.013]]]
    list [near [dict get $fitted ra1] 0.013 1e-4] [near [dict get $fitted ra1] 0.0065 0.1]
} -result {1 0}

test biquad-worst-db {a 1 dB bump at one frequency shows in worst_db} -body {
    lassign [sampled $first] frequencies reals imaginaries
    set gain [expr {10 ** (1 / 20.0)}]
    lset reals 30 [expr {[lindex $reals 30] * $gain}]
    lset imaginaries 30 [expr {[lindex $imaginaries 30] * $gain}]
    set worst [dict get [fit::biquad $frequencies $reals $imaginaries] worst_db]
    expr {$worst > 0.5 && $worst < 1.1}
} -result 1

test biquad-unequal-fails {a real part missing at one frequency fails} -body {
    lassign [sampled $first] frequencies reals imaginaries
    fit::biquad $frequencies [lrange $reals 1 end] $imaginaries
} -returnCodes error -match glob -result {biquad: 61 frequencies, 60 real*}

test biquad-garbled-fails {a word in place of a number fails} -body {
    lassign [sampled $first] frequencies reals imaginaries
    fit::biquad $frequencies [lreplace $reals 3 3 nan] $imaginaries
} -returnCodes error -match glob -result {real part holds "nan"*}

test biquad-short-fails {four points are too few} -body {
    lassign [sampled $first] frequencies reals imaginaries
    fit::biquad [lrange $frequencies 0 3] [lrange $reals 0 3] [lrange $imaginaries 0 3]
} -returnCodes error -result {biquad: 4 points, 5 or more needed}

# VCO gain spread

# a staircase from 0.4 V in 0.1 V steps, starting at FIRST MHz and rising by
# each of RISES in MHz; returns VTUNE and frequency in Hz
proc rising {first rises} {
    set vtunes {0.4}
    set frequencies [list [expr {$first * 1e6}]]
    set k 0
    foreach rise $rises {
        incr k
        lappend vtunes [expr {0.4 + 0.1 * $k}]
        lappend frequencies [expr {[lindex $frequencies end] + $rise * 1e6}]
    }
    list $vtunes $frequencies
}

proc spread {vtunes frequencies {low 20e6} {high 250e6}} {
    set gain [fit::vco_gain $vtunes $frequencies $low $high]
    lmap name {peak flat spread} { format %.4f [dict get $gain $name] }
}

test gain-known {gains of 100, 200 and 600 MHz/V about a mean of 300 MHz/V} -body {
    set gain [fit::vco_gain {0.4 0.7 1.0 1.3} {10e6 40e6 100e6 280e6} 20e6 300e6]
    list [format %.1f [expr {[dict get $gain mean] / 1e6}]] {*}[spread {0.4 0.7 1.0 1.3} {10e6 40e6 100e6 280e6} 20e6 300e6] \
        [dict get $gain peak_step] [dict get $gain flat_step]
} -result {300.0 2.0000 3.0000 3.0000 {1.0 1.3} {0.4 0.7}}

test gain-linear {a straight line has a spread of 1} -body {
    spread {*}[rising 30 [lrepeat 9 20]]
} -result {1.0000 1.0000 1.0000}

test gain-spike {one step at twice the mean gain reads as 2} -body {
    spread {*}[rising 30 {17.5 17.5 17.5 17.5 40 17.5 17.5 17.5 17.5}]
} -result {2.0000 1.1429 2.0000}

test gain-worst-flat {a flat step sets the spread where it is worse than the peak} -body {
    spread {0.4 0.7 1.0 1.3} {10e6 40e6 60e6 280e6} 20e6 300e6
} -result {2.4444 4.5000 4.5000}

test gain-flat-inside {a step at a quarter of the others inside the span is caught} -body {
    spread {*}[rising 30 {20 20 20 5 20 20 20 20 20}]
} -result {1.0909 3.6667 3.6667}

test gain-flat-outside {the same step below 20 MHz is left out of flat} -body {
    spread {*}[rising 2 {5 20 20 20 20 20 20 20 20}]
} -result {1.0909 0.9167 1.0909}

test gain-unequal-fails {a frequency missing fails} -body {
    lassign [rising 30 [lrepeat 9 20]] vtunes frequencies
    fit::vco_gain $vtunes [lrange $frequencies 1 end] 20e6 250e6
} -returnCodes error -result {vco gain: 10 VTUNE points and 9 frequencies}

test gain-vtune-order-fails {VTUNE out of order fails} -body {
    lassign [rising 30 [lrepeat 9 20]] vtunes frequencies
    fit::vco_gain [lreplace $vtunes 3 4 0.8 0.7] $frequencies 20e6 250e6
} -returnCodes error -result {vco gain: VTUNE does not rise from 0.8 V to 0.7 V}

test gain-falling-fails {a frequency that falls between two points fails} -body {
    fit::vco_gain {0.4 0.7 1.0 1.3} {10e6 40e6 35e6 280e6} 20e6 300e6
} -returnCodes error -match glob -result {vco gain: the frequency does not rise from 0.7 V to 1.0 V*}

test gain-span-inside-step {a span inside one step takes that step} -body {
    spread {0.4 0.7 1.0 1.3} {10e6 40e6 100e6 280e6} 45e6 90e6
} -result {2.0000 1.5000 2.0000}

test gain-empty-span {a range that alone serves no span is judged on its peak} -body {
    set gain [fit::vco_gain {0.4 0.7 1.0 1.3} {10e6 40e6 100e6 280e6} 260e6 250e6]
    list [format %.4f [dict get $gain spread]] [dict get $gain flat] [dict get $gain flat_step]
} -result {2.0000 {} {}}

test gain-span-beyond-fails {a span that no step reaches fails} -body {
    fit::vco_gain {0.4 0.7 1.0 1.3} {10e6 40e6 100e6 280e6} 300e6 400e6
} -returnCodes error -result {vco gain: no step reaches from 3e+08 Hz to 4e+08 Hz}

test gain-garbled-fails {a word in place of a frequency fails} -body {
    fit::vco_gain {0.4 0.7 1.0 1.3} {10e6 40e6 fast 280e6} 20e6 300e6
} -returnCodes error -match glob -result {frequency holds "fast"*}

# clock frequency from edges

# a clock at FREQ Hz, 0 V to 1.8 V with 5 % edges, 50 samples a cycle
proc clock {freq cycles} {
    set times {}
    set values {}
    for {set i 0} {$i <= $cycles * 50} {incr i} {
        set t [expr {$i / 50.0 / $freq}]
        set phase [expr {fmod($t * $freq + 0.3, 1.0)}]
        set v [expr {$phase < 0.05 ? 1.8 * $phase / 0.05 : ($phase < 0.5 ? 1.8 : ($phase < 0.55 ? 1.8 * (0.55 - $phase) / 0.05 : 0.0))}]
        lappend times $t
        lappend values $v
    }
    list $times $values
}

test clock-100mhz {a 100 MHz clock reads within 1e-6 over 20 cycles} -body {
    near [fit::clock_frequency {*}[clock 100e6 24] 0.9 20] 100e6 1e-6
} -result 1

test clock-half-rate {a clock at half the rate reads at half the rate} -body {
    set f [fit::clock_frequency {*}[clock 50e6 24] 0.9 20]
    list [near $f 50e6 1e-6] [near $f 100e6 0.1]
} -result {1 0}

test clock-fewer-cycles {fewer cycles than asked are all used} -body {
    near [fit::clock_frequency {*}[clock 3e5 6] 0.9 20] 3e5 1e-6
} -result 1

test clock-too-few-fails {a clock with one whole cycle fails} -body {
    fit::clock_frequency {*}[clock 100e6 2.5] 0.9 20
} -returnCodes error -result {clock: 1 whole cycles through 0.9 V, 3 or more needed}

test clock-flat-fails {a clock that never rises through its level fails} -body {
    lassign [clock 100e6 10] times values
    fit::clock_frequency $times [lmap v $values { expr {0.4 * $v} }] 0.9 20
} -returnCodes error -result {clock: 0 whole cycles through 0.9 V, 3 or more needed}

test clock-garbled-fails {a sample that is not a number fails} -body {
    lassign [clock 100e6 10] times values
    fit::clock_frequency $times [lreplace $values 7 7 high] 0.9 20
} -returnCodes error -match glob -result {value holds "high"*}

# phase modulation under ripple

# rising edges of a clock at FREQ whose time is shifted by DEV/(2 pi RIPPLE)
# sin(2 pi RIPPLE t), which gives a peak frequency deviation of DEV
proc modulated {freq ripple dev span} {
    set omega [expr {2 * acos(-1) * $ripple}]
    set shift [expr {$dev / $omega}]
    set edges {}
    for {set n 1} {$n / $freq < $span} {incr n} {
        set target [expr {double($n) / $freq}]
        set t $target
        for {set i 0} {$i < 30} {incr i} {
            set t [expr {$t - ($t + $shift * sin($omega * $t) - $target) / (1 + $shift * $omega * cos($omega * $t))}]
        }
        lappend edges $t
    }
    return $edges
}

test ripple-known {0.5 % at 1 MHz on a 50 MHz clock reads within 1 %} -body {
    near [fit::ripple_deviation [modulated 50e6 1e6 0.005 2e-6] 1e6] 0.5 0.01
} -result 1

test ripple-doubled {1 % reads as 1 %, not 0.5 %} -body {
    set value [fit::ripple_deviation [modulated 50e6 1e6 0.01 2e-6] 1e6]
    list [near $value 1.0 0.01] [near $value 0.5 0.2]
} -result {1 0}

test ripple-aliased {a 10 MHz ripple on a 3 MHz clock is read from the aliased edges} -body {
    near [fit::ripple_deviation [modulated 3e6 10e6 0.002 20e-6] 10e6] 0.2 0.01
} -result 1

test ripple-submultiple-fails {a 1 MHz clock under 5 MHz ripple meets one ripple phase at every edge} -body {
    fit::ripple_deviation [modulated 1e6 5e6 0.002 20e-6] 5e6
} -returnCodes error -match glob -result {ripple: the edges do not sample the ripple phase*}

test ripple-spread {edges of a 3 MHz clock spread over the phase of 10 MHz, those of 2 MHz do not} -body {
    list [expr {[fit::phase_spread [modulated 3e6 10e6 0 20e-6] 10e6] < 0.1}] \
        [expr {[fit::phase_spread [modulated 2e6 10e6 0 20e-6] 10e6] > 0.99}]
} -result {1 1}

test ripple-short-fails {edges over half a ripple period fail} -body {
    fit::ripple_deviation [modulated 50e6 1e6 0.005 0.5e-6] 1e6
} -returnCodes error -match glob -result {ripple: the edges span 0.46 ripple periods*}

test ripple-few-fails {ten edges are too few} -body {
    fit::ripple_deviation [lrange [modulated 50e6 1e6 0.005 2e-6] 0 9] 1e6
} -returnCodes error -result {ripple: 10 edges, 12 or more needed}

test ripple-garbled-fails {a ripple frequency that is a word fails} -body {
    fit::ripple_deviation [modulated 50e6 1e6 0.005 2e-6] fast
} -returnCodes error -result {ripple: fast is not a frequency in Hz}

cleanupTests
