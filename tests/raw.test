package require tcltest
namespace import ::tcltest::test ::tcltest::cleanupTests

set root [file dirname [file dirname [file normalize [info script]]]]
source $root/tools/extract.tcl
source $root/tests/cases/signals.tcl

set scratch [signals::scratch]
set good [signals::save $scratch/good.raw [signals::ring]]
set goodtext [signals::save $scratch/good.txt.raw [signals::ring] ascii]

proc slurp {path} {
    set channel [open $path rb]
    set bytes [read $channel]
    close $channel
    return $bytes
}

proc spill {path bytes} {
    set channel [open $path wb]
    puts -nonewline $channel $bytes
    close $channel
    return $path
}

# status, whether stdout held any figure, and whether stderr matches PATTERN
proc fails {pattern args} {
    lassign [signals::run {*}$args] status figures message
    list $status [dict size $figures] [string match -nocase $pattern $message]
}

# reading

test read-binary {a binary raw file reads into named columns} -body {
    set raw [extract::read_raw $good]
    list [dict get $raw vars] [expr {[dict get $raw points] == [llength [extract::vector $raw p1]]}]
} -result {{time p1 p2 p3 p4 n1 n2 n3 n4 clk vring vdda} 1}

test read-ascii-agrees {the ascii form reads the same values} -body {
    set binary [extract::read_raw $good]
    set text [extract::read_raw $goodtext]
    set worst 0.0
    foreach name [dict get $binary vars] {
        foreach a [extract::vector $binary $name] b [extract::vector $text $name] {
            set worst [expr {max($worst, abs($a - $b))}]
        }
    }
    list [dict get $text vars] [expr {$worst < 1e-12}]
} -result {{time p1 p2 p3 p4 n1 n2 n3 n4 clk vring vdda} 1}

test read-voltage-names {names written as v(p1) read as p1} -body {
    set columns [signals::ring]
    set names [lmap name [dict keys $columns] { expr {$name eq "time" ? $name : "v($name)"} }]
    signals::write_raw $scratch/wrapped.raw $names [dict values $columns]
    lassign [signals::run $scratch/wrapped.raw freq] status figures
    list [lrange [dict get [extract::read_raw $scratch/wrapped.raw] vars] 0 2] $status [dict get $figures cycles]
} -result {{time p1 p2} 0 11}

test read-ngspice {raw files written by ngspice itself, binary and ascii} -body {
    set deck [open $scratch/names.sp w]
    puts $deck "raw name check
.subckt stage a y
r1 a m 1k
r2 m y 1k
c1 y 0 1p
.ends
v1 in 0 pulse(0 1.3 1n 1n 1n 4n 10n)
x1 in out stage
.control
set num_threads=1
tran 0.05n 40n
let p1 = v(x1.m)
let n1 = v(in)
write $scratch/ngspice.raw p1 n1
set filetype=ascii
write $scratch/ngspice.txt.raw p1 n1
.endc
.end"
    close $deck
    exec ngspice -b $scratch/names.sp > $scratch/names.log 2>@1
    set binary [extract::read_raw $scratch/ngspice.raw]
    set text [extract::read_raw $scratch/ngspice.txt.raw]
    set edges [extract::rises [extract::vector $binary time] [extract::vector $binary n1] 0.65]
    list [dict get $binary vars] [dict get $text vars] [llength $edges] \
        [expr {abs([lindex $edges 1] - [lindex $edges 0] - 10e-9) < 1e-11}]
} -result {{time p1 n1} {time p1 n1} 4 1}

# broken input

test missing-file {a missing raw file fails} -body {
    fails {*not found*} $scratch/none.raw freq
} -result {1 0 1}

test truncated-binary {a binary file short of its data fails} -body {
    set bytes [slurp $good]
    spill $scratch/short.raw [string range $bytes 0 end-100]
    fails {*truncated*} $scratch/short.raw freq
} -result {1 0 1}

test truncated-ascii {a text file short of its values fails} -body {
    set bytes [slurp $goodtext]
    spill $scratch/short.txt.raw [string range $bytes 0 end-300]
    fails {*truncated*} $scratch/short.txt.raw freq
} -result {1 0 1}

test garbled-header {a damaged header line fails} -body {
    set bytes [slurp $good]
    spill $scratch/header.raw [string map {"No. Points:" "No Points"} $bytes]
    fails {*header*} $scratch/header.raw freq
} -result {1 0 1}

test garbled-count {a point count that is not a number fails} -body {
    set bytes [slurp $good]
    regsub {No. Points: \d+} $bytes {No. Points: many} bytes
    spill $scratch/count.raw $bytes
    fails {*garbled*} $scratch/count.raw freq
} -result {1 0 1}

test garbled-no-marker {a file with no data marker fails} -body {
    spill $scratch/text.raw "Title: notes\nsome words\n"
    fails {*not an ngspice raw file*} $scratch/text.raw freq
} -result {1 0 1}

test garbled-extra-bytes {bytes beyond the announced points fail} -body {
    spill $scratch/long.raw "[slurp $good][binary format q* {1 2 3 4 5}]"
    fails {*garbled*} $scratch/long.raw freq
} -result {1 0 1}

test garbled-not-a-number {a NaN among the samples fails} -body {
    set columns [signals::ring]
    set p2 [dict get $columns p2]
    lset p2 20 NaN
    dict set columns p2 $p2
    signals::save $scratch/nan.raw $columns
    fails {*p2*finite*} $scratch/nan.raw freq
} -result {1 0 1}

test garbled-ascii-value {a word among the text values fails} -body {
    set bytes [slurp $goodtext]
    regsub {\t(\S+)\n\n 5\t} $bytes "\tbroken\n\n 5\t" bytes
    spill $scratch/word.txt.raw $bytes
    fails {*garbled*} $scratch/word.txt.raw freq
} -result {1 0 1}

test time-not-increasing {a time column that steps back fails} -body {
    set columns [signals::ring]
    set time [dict get $columns time]
    lset time 30 [lindex $time 28]
    dict set columns time $time
    signals::save $scratch/back.raw $columns
    fails {*time*increasing*} $scratch/back.raw freq
} -result {1 0 1}

test complex-data {an ac raw file is refused} -body {
    set bytes [slurp $good]
    spill $scratch/complex.raw [string map {"Flags: real" "Flags: complex"} $bytes]
    fails {*complex*} $scratch/complex.raw freq
} -result {1 0 1}

test missing-vector {a figure whose vector is absent fails} -body {
    set columns [signals::ring]
    dict unset columns clk
    signals::save $scratch/noclk.raw $columns
    list [fails {*no vector clk*} $scratch/noclk.raw freq clk] [lindex [signals::run $scratch/noclk.raw freq] 0]
} -result {{1 0 1} 0}

test too-few-cycles {one and a half cycles fail} -body {
    signals::save $scratch/few.raw [signals::ring cycles 1.5]
    fails {*too few*} $scratch/few.raw freq
} -result {1 0 1}

test too-few-for-cycles-option {-cycles beyond the window fails} -body {
    fails {*too few*-cycles 20*} $good -cycles 20 freq
} -result {1 0 1}

test empty-window {a window with no samples fails} -body {
    fails {*window from 1 s to 2 s holds fewer than two samples} $good -from 1 -to 2 freq
} -result {1 0 1}

# command line

test unknown-figure {an unknown figure fails} -body {
    fails {*unknown figure*} $good frequency
} -result {1 0 1}

test no-figure {a call with no figure fails} -body {
    fails {*no figure*} $good
} -result {1 0 1}

test unknown-option {an unknown option fails} -body {
    fails {*unknown option*} $good -span 3 freq
} -result {1 0 1}

test bad-option-value {an option value that is not a number fails} -body {
    fails {*-cycles*} $good -cycles two freq
} -result {1 0 1}

test sourced-quietly {a script that sources the file runs no command line} -body {
    spill $scratch/bench.tcl "source [list $root/tools/extract.tcl]\nputs \[info procs ::extract::figures\]\n"
    exec [info nameofexecutable] $scratch/bench.tcl $good freq
} -result {::extract::figures}

# library

test window-bounds {window keeps the samples from FROM to TO inclusive} -body {
    set raw [dict create vars {time x} points 5 data {time {0 1 2 3 4} x {5 6 7 8 9}}]
    set cut [extract::window $raw 1 3]
    list [extract::vector $cut time] [extract::vector $cut x] [dict get $cut points] \
        [extract::vector [extract::window $raw 0.5 {}] time]
} -result {{1 2 3} {6 7 8} 3 {1 2 3 4}}

test rises-and-falls {crossings are interpolated in both directions} -body {
    set times {0 1 2 3 4 5}
    set values {0 2 2 0 -2 2}
    list [extract::rises $times $values 1] [extract::falls $times $values 1]
} -result {{0.5 4.75} 2.5}

test mean-plain-and-timed {mean of samples, and time average when times are given} -body {
    list [extract::mean {1 2 6}] [extract::mean {0 2 2} {0 1 3}]
} -result {3.0 1.6666666666666667}

test fourier-amplitude {fourier returns the amplitude and phase of one tone} -body {
    set f 1e6
    set times {}
    set values {}
    for {set i 0} {$i <= 4000} {incr i} {
        set t [expr {$i * 1e-9}]
        lappend times $t
        lappend values [expr {0.1 + 0.3 * cos(2 * acos(-1) * $f * $t + 0.5) + 0.05 * sin(2 * acos(-1) * 3e6 * $t)}]
    }
    lassign [extract::fourier $times $values $f] re im
    list [expr {abs($re - 0.3 * cos(0.5)) < 1e-5}] [expr {abs($im - 0.3 * sin(0.5)) < 1e-5}]
} -result {1 1}

test figures-signed-change {figures returns values for a signed change} -body {
    set raw [extract::read_raw [signals::save $scratch/up.raw [signals::ring freq 100e6 step_time 100e-9 step_freq 102e6 cycles 20]]]
    set before [dict get [extract::figures $raw {to 95e-9} freq] freq_mhz]
    set after [dict get [extract::figures $raw {from 105e-9} freq] freq_mhz]
    expr {abs(100 * ($after - $before) / $before - 2) < 0.01}
} -result 1

file delete -force $scratch
cleanupTests
