package require tcltest
namespace import ::tcltest::test ::tcltest::cleanupTests

set root [file dirname [file dirname [file normalize [info script]]]]
source $root/tests/cases/signals.tcl

set scratch [signals::scratch]

proc slurp {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# netlist of a schematic that places xschem/oliro.sym with each pin on a
# label of its own name. xschem exits with 10 on a top level without pins
# although the netlist is whole, so the test reads the netlist instead.
file mkdir $scratch/symbol
file mkdir [file join $env(HOME) .xschem]
catch {exec xschem -n -s -q -x --rcfile $root/xschem/xschemrc --tcl {set undo_type memory} \
    -o $scratch/symbol $root/tests/cases/place_oliro.sch 2>@1}
set netlist [slurp $scratch/symbol/place_oliro.spice]

test symbol-pin-order {the symbol's pins come in the order of the oliro subcircuit} -body {
    regexp -line {^\.subckt oliro (.*)$} [slurp $root/spice/oliro.spice] -> ports
    regexp -line {^x1 (.*) oliro$} $netlist -> nets
    expr {$nets eq [string trim $ports]}
} -result 1

test symbol-includes {every file that the symbol includes exists} -body {
    set paths {}
    set missing {}
    foreach {line path} [regexp -all -inline -line {^\.include (\S+)$} $netlist] {
        lappend paths $path
        if {![file exists $path]} { lappend missing $path }
    }
    list [llength $paths] $missing
} -result {8 {}}

cleanupTests
