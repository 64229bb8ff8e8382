package require tcltest
namespace import ::tcltest::test ::tcltest::cleanupTests

set root [file dirname [file dirname [file normalize [info script]]]]
source $root/tests/cases/signals.tcl

set scratch [signals::scratch]
set table $root/tests/cases/model_table.mod

# compiled once for every case below
file mkdir $scratch/model
if {[catch {exec openvaf $root/model/oliro.va -o $scratch/model/oliro.osdi 2>@1} output]
        || ![file exists $scratch/model/oliro.osdi]} {
    error "model/oliro.va does not compile: $output"
}

proc slurp {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# The model alone on a quiet or rippled VDDA; returns the exit status and
# the figures that the deck prints. freq comes from CLK_OUT rises 3 and 43,
# dev_pct is the peak frequency deviation over two ripple periods.
proc model_run {name table range vtune {ripple 0}} {
    set folder $::scratch/$name
    file mkdir $folder
    set level [expr {$range ? 1.8 : 0}]
    set deck [open $folder/run.sp w]
    puts $deck "model alone
.include $table
n1 vdda 0 en range vtune vref ibias clk oliro_fit
vvdda vdda 0 sin(1.8 $ripple 1meg)
ven en 0 pwl(0 0 100n 0 101n 1.8)
vrange range 0 $level
vvtune vtune 0 $vtune
vvref vref 0 1.2
ibias 0 ibias 10u
rbias ibias 0 100k
cload clk 0 50f
.control
pre_osdi $::scratch/model/oliro.osdi
tran 1n 3.2u uic
meas tran idle max v(clk) to=95n
meas tran first when v(clk)=0.9 rise=3
meas tran last when v(clk)=0.9 rise=43
let freq = 40/(last - first)
print freq
let rate = deriv(v(n1#phase))
meas tran fast max rate from=1.2u to=3.2u
meas tran slow min rate from=1.2u to=3.2u
let dev_pct = 100*(fast - slow)/(fast + slow)
print dev_pct
.endc
.end"
    close $deck
    set status [catch {exec ngspice -b $folder/run.sp 2>@1} output]
    set figures [dict create]
    foreach line [split $output \n] {
        if {[regexp {^(\w+)\s+=\s+(\S+)} $line -> figure value] && [string is double -strict $value]} {
            dict set figures $figure $value
        }
    }
    list $status $figures
}

# within 0.1 % of the table
proc agrees {measured expected} {
    expr {abs($measured / $expected - 1) < 1e-3}
}

# a table file with one parameter changed
proc edited {name from to} {
    set path $::scratch/$name.mod
    set channel [open $path w]
    puts -nonewline $channel [string map [list $from $to] [slurp $::table]]
    close $channel
    return $path
}

test model-fit-high {high range at a fit point gives the table's 250 MHz} -body {
    lassign [model_run high $table 1 1.043] status figures
    list $status [agrees [dict get $figures freq] 250e6]
} -result {0 1}

test model-fit-low {low range at a fit point gives the table's 16 MHz} -body {
    lassign [model_run low $table 0 0.63] status figures
    list $status [agrees [dict get $figures freq] 16e6]
} -result {0 1}

test model-range-selects {the same VTUNE in the low range is far from the high range's table} -body {
    lassign [model_run select $table 0 1.043] status figures
    list $status [agrees [dict get $figures freq] 250e6]
} -result {0 0}

test model-doubled {a table entry doubled is caught at its fit point} -body {
    lassign [model_run doubled [edited doubled lf1_5=19.336971 lf1_5=20.030118] 1 1.043] status figures
    list $status [agrees [dict get $figures freq] 250e6] [format %.0f [expr {[dict get $figures freq] / 1e6}]]
} -result {0 0 500}

test model-held-low {CLK_OUT stays low while EN is low} -body {
    lassign [model_run held $table 1 1.043] status figures
    expr {[dict get $figures idle] < 0.01}
} -result 1

# kr at 1.043 V is 0.8 + (0.5 - 0.8) (1.043 - 0.4) / 0.9 = 0.5857, |H| at
# 1 MHz is |0.01 + j0.6283| / |0.9605 + j1.2566| = 0.3973, so 15 mV peak on
# VDDA gives 0.5857 * 0.3973 * 0.015 = 0.349 %
test model-ripple {ripple deviation follows the rejection biquad and the pushing coefficient} -body {
    lassign [model_run ripple $table 1 1.043 15m] status figures
    list $status [format %.3f [dict get $figures dev_pct]]
} -result {0 0.349}

test model-missing {a missing table fails the run} -body {
    lassign [model_run missing $scratch/nothere.mod 1 1.043] status figures
    list $status [dict exists $figures freq]
} -result {1 0}

test model-garbled {a table with a word for a number fails the run} -body {
    lassign [model_run garbled [edited garbled lf1_5=19.336971 lf1_5=fast] 1 1.043] status figures
    list $status [dict exists $figures freq]
} -result {1 0}

test model-unordered {VTUNE points out of order fail the run} -body {
    lassign [model_run unordered [edited unordered v1_3=0.786 v1_3=0.6] 1 1.043] status figures
    list $status [dict exists $figures freq]
} -result {1 0}

test model-short {a table without its high range fails the run} -body {
    set lines {}
    foreach line [split [slurp $table] \n] {
        if {![string match {*lf1_*} $line]} { lappend lines $line }
    }
    set path $scratch/short.mod
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    lassign [model_run short $path 1 1.043] status figures
    list $status [dict exists $figures freq]
} -result {1 0}

test model-no-points {a table without its VTUNE points fails the run} -body {
    set lines {}
    foreach line [split [slurp $table] \n] {
        if {![string match {*v0_0=*} $line]} { lappend lines $line }
    }
    set path $scratch/nopoints.mod
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    lassign [model_run nopoints $path 1 1.043] status figures
    list $status [dict exists $figures freq]
} -result {1 0}

cleanupTests
