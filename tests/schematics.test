package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]

proc slurp {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# each committed schematic and symbol is what tools/schgen.tcl writes from its description
foreach source [lsort [glob -directory $root/xschem/src *.tcl]] {
    set cell [file rootname [file tail $source]]
    test schematic-$cell "xschem/$cell.sch and .sym match xschem/src/$cell.tcl" -setup {
        set folder [file join [tcltest::temporaryDirectory] schgen-$cell]
        file mkdir $folder
    } -body {
        exec tclsh $root/tools/schgen.tcl $source $folder
        list [expr {[slurp $folder/$cell.sch] eq [slurp $root/xschem/$cell.sch]}] \
            [expr {[slurp $folder/$cell.sym] eq [slurp $root/xschem/$cell.sym]}]
    } -cleanup {
        file delete -force $folder
    } -result {1 1}
}

cleanupTests
