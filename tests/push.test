package require tcltest
namespace import ::tcltest::test ::tcltest::cleanupTests

set root [file dirname [file dirname [file normalize [info script]]]]
source $root/tests/cases/signals.tcl

set scratch [signals::scratch]

# A push run in a folder: the ring at low before a 10 ns VDDA ramp from
# 1.62 V to 1.98 V at start, at kick during the ramp and at high after it.
proc push_run {folder low kick high {start 100e-9} {rise 0.36}} {
    set pi [expr {acos(-1)}]
    set ramp 10e-9
    set stop [expr {$start + $ramp + 0.35e-6}]
    set h [expr {1 / ($high * 40.0)}]
    set names {time p1 p2 p3 p4 n1 n2 n3 n4 clk vring vdda}
    set columns [dict create]
    foreach name $names { dict set columns $name {} }
    for {set t 0.0} {$t < $stop} {set t [expr {$t + $h}]} {
        if {$t < $start} {
            set theta [expr {$low * $t}]
            set vdda 1.62
        } elseif {$t < $start + $ramp} {
            set theta [expr {$low * $start + $kick * ($t - $start)}]
            set vdda [expr {1.62 + $rise * ($t - $start) / $ramp}]
        } else {
            set theta [expr {$low * $start + $kick * $ramp + $high * ($t - $start - $ramp)}]
            set vdda [expr {1.62 + $rise}]
        }
        dict lappend columns time $t
        foreach {name lag} $signals::lags {
            set s [expr {max(-1.0, min(1.0, 3 * sin(2 * $pi * ($theta - $lag / 360.0))))}]
            dict lappend columns $name [expr {0.65 * (1 + $s)}]
        }
        set y [expr {$theta - 135 / 360.0 - 0.1}]
        set y [expr {$y - floor($y)}]
        dict lappend columns clk [expr {$y < 0.5 ? $vdda : 0.0}]
        dict lappend columns vring 1.3
        dict lappend columns vdda $vdda
    }
    file mkdir $folder
    signals::save $folder/ring0.raw $columns
    return $folder
}

# status and the figures printed by benches/push.tcl
proc push_figures {folder} {
    set status [catch {exec [info nameofexecutable] $::root/benches/push.tcl $folder 2>@1} output]
    set figures [dict create]
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} { dict set figures $name $value }
    }
    list $status $figures
}

test push-ramp-excluded {cycles during the VDDA ramp count in neither window} -body {
    lassign [push_figures [push_run $scratch/kick 600e6 660e6 603e6]] status figures
    list $status [format %.2f [dict get $figures f_low_supply_mhz]] [format %.2f [dict get $figures df_pct]]
} -result {0 600.00 0.50}

test push-sign-down {a frequency that falls with VDDA gives a negative push and a positive df} -body {
    lassign [push_figures [push_run $scratch/down 600e6 600e6 597e6]] status figures
    list $status [format %.2f [dict get $figures push_pct]] [format %.2f [dict get $figures df_pct]]
} -result {0 -0.50 0.50}

test push-no-step-fails {a run whose VDDA never steps gives no figure} -body {
    lassign [push_figures [push_run $scratch/flat 600e6 600e6 600e6 100e-9 0.0]] status figures
    list $status [dict size $figures]
} -result {1 0}

test push-missing-raw-fails {a folder without ring0.raw gives no figure} -body {
    file mkdir $scratch/empty
    lassign [push_figures $scratch/empty] status figures
    list $status [dict size $figures]
} -result {1 0}

file delete -force $scratch
cleanupTests
