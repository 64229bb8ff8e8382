package require tcltest
namespace import ::tcltest::test ::tcltest::cleanupTests

set root [file dirname [file dirname [file normalize [info script]]]]
source $root/tools/extract.tcl
source $root/tests/cases/signals.tcl

set scratch [signals::scratch]

proc extract_run {args} { signals::run {*}$args }

proc raw {name args} {
    global scratch
    set format binary
    if {[dict exists $args format]} {
        set format [dict get $args format]
        dict unset args format
    }
    signals::save $scratch/$name.raw [signals::ring {*}$args] $format
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

# frequency and cycle count

test freq-250mhz-binary {a 250 MHz ring reads within 0.1 %, with 11 whole cycles} -body {
    lassign [extract_run [raw f250 freq 250e6 cycles 12] freq] status figures
    list $status [near [dict get $figures freq_mhz] 250 1e-3] [dict get $figures cycles]
} -result {0 1 11}

test freq-300khz-ascii {a 0.3 MHz sine ring written as text reads within 0.1 %} -body {
    lassign [extract_run [raw f03 freq 0.3e6 cycles 6 steps 400 shape sine format ascii] freq] status figures
    list $status [near [dict get $figures freq_mhz] 0.3 1e-3] [dict get $figures cycles]
} -result {0 1 5}

test freq-half-rate-caught {a ring at half the rate is not read as the full rate} -body {
    lassign [extract_run [raw f125 freq 125e6 cycles 12] freq] status figures
    list $status [near [dict get $figures freq_mhz] 250 0.1] [near [dict get $figures freq_mhz] 125 1e-3]
} -result {0 0 1}

test freq-last-cycles {-cycles takes the last whole cycles of the window} -body {
    set path [raw fstep freq 100e6 step_time 50e-9 step_freq 120e6 cycles 12]
    lassign [extract_run $path -cycles 4 freq] status figures
    list $status [near [dict get $figures freq_mhz] 120 1e-3] [dict get $figures cycles]
} -result {0 1 4}

test freq-window {-from and -to keep the cycles between them} -body {
    lassign [extract_run [raw f250w freq 250e6 cycles 12] -from 10e-9 -to 30e-9 freq] status figures
    list $status [near [dict get $figures freq_mhz] 250 1e-3] [dict get $figures cycles]
} -result {0 1 4}

test freq-step-down-sign {a frequency step down gives a negative change} -body {
    set raw [extract::read_raw [raw fdown freq 100e6 step_time 100e-9 step_freq 99e6 cycles 20]]
    set before [dict get [extract::figures $raw {to 95e-9} freq] freq_mhz]
    set after [dict get [extract::figures $raw {from 105e-9} freq] freq_mhz]
    set change [expr {100 * ($after - $before) / $before}]
    list [expr {$change < 0}] [near $change -1 0.01]
} -result {1 1}

test freq-swapped-p4-n4 {p4 and n4 exchanged keep the frequency} -body {
    lassign [extract_run [raw fswap freq 250e6 cycles 12 names {p4 n4}] freq] status figures
    list $status [near [dict get $figures freq_mhz] 250 1e-3]
} -result {0 1}

# clk and duty

test duty-30 {a 30 % clk reads 30, not 70} -body {
    lassign [extract_run [raw d30 duty 0.3] duty] status figures
    list $status [near [dict get $figures duty_pct] 30 2e-3]
} -result {0 1}

test duty-inverted {an inverted 30 % clk reads 70} -body {
    lassign [extract_run [raw d70 duty 0.3 clk inverted] duty] status figures
    list $status [near [dict get $figures duty_pct] 70 2e-3]
} -result {0 1}

test duty-stuck-fails {a clk that never toggles has no duty} -body {
    lassign [extract_run [raw dlow clk low] duty] status figures message
    list $status [dict size $figures] [string match *clk* $message]
} -result {1 0 1}

test clk-good {one clk edge per ring cycle at full swing} -body {
    lassign [extract_run [raw cgood] clk] status figures
    list $status [dict get $figures clk_ratio] [near [dict get $figures clk_swing_pct] 100 1e-3]
} -result {0 1 1}

test clk-drop-fifth {clk dropping every fifth pulse fails} -body {
    lassign [extract_run [raw cdrop clk drop5] clk] status figures message
    list $status [dict size $figures] [string match *clk_ratio* $message]
} -result {1 0 1}

test clk-stuck-low {clk stuck low fails} -body {
    lassign [extract_run [raw clow clk low] clk] status figures message
    list $status [dict size $figures] [string match *clk* $message]
} -result {1 0 1}

test clk-weak-pulse {a clk pulse at 80 % of VDDA fails} -body {
    lassign [extract_run [raw cweak clk {weak 5 0.8}] clk] status figures message
    list $status [string match *swing* $message]
} -result {1 1}

test clk-swing-worst-early {the smallest clk swing is found in an early cycle} -body {
    lassign [extract_run [raw cearly clk {weak 1 0.95}] clk] status figures
    list $status [near [dict get $figures clk_swing_pct] 95 2e-3]
} -result {0 1}

test clk-swing-worst-late {the smallest clk swing is found in a late cycle} -body {
    lassign [extract_run [raw clate clk {weak 9 0.95}] clk] status figures
    list $status [near [dict get $figures clk_swing_pct] 95 2e-3]
} -result {0 1}

# ring swing, worst of eight outputs and of all cycles

test swing-worst-first {the weakest output is found when it comes first} -body {
    lassign [extract_run [raw sfirst droop {p1 0 99 0.7 n4 0 99 0.9}] swing] status figures
    list $status [near [dict get $figures swing_pct] 70 2e-3]
} -result {0 1}

test swing-worst-last {the weakest output is found when it comes last} -body {
    lassign [extract_run [raw slast droop {p1 0 99 0.9 n4 0 99 0.7}] swing] status figures
    list $status [near [dict get $figures swing_pct] 70 2e-3]
} -result {0 1}

test swing-worst-cycle-early {a weak early cycle is found} -body {
    lassign [extract_run [raw scearly droop {p3 1 2 0.6 n2 6 7 0.8}] swing] status figures
    list $status [near [dict get $figures swing_pct] 60 2e-3]
} -result {0 1}

test swing-worst-cycle-late {a weak late cycle is found} -body {
    lassign [extract_run [raw sclate droop {p3 1 2 0.8 n2 8 9 0.6}] swing] status figures
    list $status [near [dict get $figures swing_pct] 60 2e-3]
} -result {0 1}

# phase spacing

test phase-clean {eight phases at 45 degree spacing} -body {
    lassign [extract_run [raw pclean] phase] status figures
    list $status [expr {[dict get $figures phase_err_deg] < 0.5}]
} -result {0 1}

test phase-pair-swapped {p2 and n2 exchanged give a large error} -body {
    lassign [extract_run [raw pswap names {p2 n2}] phase] status figures
    list $status [near [dict get $figures phase_err_deg] 180 0.01]
} -result {0 1}

test phase-order-reversed {a ring running the other way gives a large error} -body {
    lassign [extract_run [raw prev names {p2 n4 p3 n3 p4 n2}] phase] status figures
    list $status [near [dict get $figures phase_err_deg] 180 0.01]
} -result {0 1}

test phase-worst-first {the worst phase is found when it comes first} -body {
    lassign [extract_run [raw pfirst skew {p2 12 n4 3}] phase] status figures
    list $status [near [dict get $figures phase_err_deg] 12 0.02]
} -result {0 1}

test phase-worst-last {the worst phase is found when it comes last} -body {
    lassign [extract_run [raw plast skew {p2 -3 n4 -12}] phase] status figures
    list $status [near [dict get $figures phase_err_deg] 12 0.02]
} -result {0 1}

# ripple deviation fit

test ripple-250mhz {0.5 % peak deviation at 1 MHz on a 250 MHz carrier} -body {
    set path [raw r250p freq 250e6 cycles 1000 shape sine dev 0.005]
    lassign [extract_run $path -ripple 1e6 ripple] status figures
    set ::positive [dict get $figures dev_pct]
    list $status [near $::positive 0.5 0.05] [near [dict get $figures dt_peak_ps] 795.8 0.05]
} -result {0 1 1}

test ripple-250mhz-negative {a modulation of opposite sign gives the same deviation} -body {
    set path [raw r250n freq 250e6 cycles 1000 shape sine dev -0.005]
    lassign [extract_run $path -ripple 1e6 ripple] status figures
    list $status [near [dict get $figures dev_pct] $::positive 1e-3]
} -result {0 1}

test ripple-300khz {0.5 % peak deviation at 1 MHz on a 0.3 MHz carrier} -body {
    set path [raw r03 freq 0.3e6 cycles 8 steps 2000 shape sine dev 0.005]
    lassign [extract_run $path -ripple 1e6 ripple] status figures
    list $status [near [dict get $figures dev_pct] 0.5 0.05]
} -result {0 1}

test ripple-drift {a slow frequency drift does not spoil the fit} -body {
    set path [raw rdrift freq 250e6 cycles 1000 shape sine dev 0.005 chirp 2.5e3]
    lassign [extract_run $path -ripple 1e6 freq ripple] status figures
    list $status [near [dict get $figures dev_pct] 0.5 0.05]
} -result {0 1}

test ripple-two-periods {two ripple periods are enough for the fit} -body {
    set path [raw rtwo freq 250e6 cycles 520 shape sine dev 0.005 chirp 2.5e3]
    lassign [extract_run $path -ripple 1e6 ripple] status figures
    list $status [near [dict get $figures dev_pct] 0.5 0.05]
} -result {0 1}

test ripple-none {no modulation reads near zero, not 0.5 %} -body {
    lassign [extract_run [raw rnone freq 250e6 cycles 1000 shape sine] -ripple 1e6 ripple] status figures
    list $status [expr {[dict get $figures dev_pct] < 0.005}]
} -result {0 1}

test ripple-short-window {fewer than two ripple periods fail} -body {
    lassign [extract_run [raw rshort freq 250e6 cycles 450 shape sine dev 0.005] -ripple 1e6 ripple] status figures message
    list $status [dict size $figures] [string match *ripple* $message]
} -result {1 0 1}

test ripple-needs-frequency {ripple without -ripple fails} -body {
    lassign [extract_run [raw rnof] ripple] status figures message
    list $status [string match *-ripple* $message]
} -result {1 1}

# printed form

test print-order {figures print in a fixed order, one a line} -body {
    set path [raw order]
    set output [exec [info nameofexecutable] $root/tools/extract.tcl $path phase swing duty clk freq]
    lmap line [split $output \n] { lindex $line 0 }
} -result {freq_mhz cycles clk_ratio clk_swing_pct duty_pct swing_pct phase_err_deg}

file delete -force $scratch
cleanupTests
