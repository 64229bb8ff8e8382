package require tcltest
namespace import ::tcltest::test ::tcltest::cleanupTests

# The product netlist: the top level oliro in spice/oliro.spice, read down
# to its leaves (the netlists that make netlists writes from the
# schematics). No ideal source, switch, delay or amplifier may stand in or
# between the IP's blocks, so every element must be a kit device, a
# subcircuit of the project or a plain capacitor (a leaf's estimated wire
# load). The ldo bench's loop-opened copy of the top level must hold the
# same leaves, with the divider's top on a net of its own.

set root [file dirname [file dirname [file normalize [info script]]]]
source $root/tests/cases/signals.tcl
set scratch [signals::scratch]

proc slurp {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# subcircuits of one netlist file: name -> {ports elements}, with
# continuation lines joined, comments dropped and everything in lower case
proc subcircuits {path} {
    set lines {}
    foreach line [split [string tolower [slurp $path]] \n] {
        if {[string match +* $line] && [llength $lines]} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    set result [dict create]
    set name ""
    foreach line $lines {
        set line [string trim [regsub {[;$].*$} $line {}]]
        if {$line eq "" || [string match {\**} $line]} continue
        if {[regexp {^\.subckt\s+(\S+)\s*(.*)$} $line -> name ports]} {
            dict set result $name [list [lmap port $ports { if {[string match *=* $port]} continue; set port }] {}]
        } elseif {[string match .ends* $line]} {
            set name ""
        } elseif {$name ne "" && ![string match .* $line]} {
            set entry [dict get $result $name]
            lset entry 1 [linsert [lindex $entry 1] end $line]
            dict set result $name $entry
        }
    }
    return $result
}

# the subcircuit that an x line names: its last word without an =
proc instance_of {element} {
    set words [lmap word [lrange $element 1 end] { if {[string match *=* $word]} break; set word }]
    return [lindex $words end]
}

# every element below top that is not a kit device, a project subcircuit
# or a plain capacitor, as path: line
proc ideal_elements {library top} {
    set found {}
    set queue [list [list $top $top]]
    while {[llength $queue]} {
        set queue [lassign $queue item]
        lassign $item name path
        foreach element [lindex [dict get $library $name] 1] {
            set here "$path.[lindex $element 0]"
            switch -- [string index $element 0] {
                x {
                    set cell [instance_of $element]
                    if {[dict exists $library $cell]} {
                        lappend queue [list $cell $here]
                    } elseif {![string match sky130_fd_pr__* $cell]} {
                        lappend found "$here: no subcircuit or kit device $cell"
                    }
                }
                c {}
                default { lappend found "$here: $element" }
            }
        }
    }
    return $found
}

# the product's netlists: the top level and the leaves
proc product {top_file} {
    set library [subcircuits $top_file]
    foreach leaf [lsort [glob -nocomplain $::root/build/netlist/*.spice]] {
        set library [dict merge $library [subcircuits $leaf]]
    }
    return $library
}

test netlist-no-ideal {oliro holds no ideal element down to its leaves} -body {
    ideal_elements [product $root/spice/oliro.spice] oliro
} -result {}

# deliberate test bug, planted in a copy: a zero-volt source between the
# rail and the divider's top must be found
test netlist-planted-source {the check finds a zero-volt source planted in a copy of the top level} -body {
    set copy $scratch/netlist
    file delete -force $copy
    file mkdir $copy/spice
    file copy $root/spice/oliro.spice $copy/spice/oliro.spice
    exec patch -s -d $copy -p1 -i $root/tests/cases/top_zero_source.patch 2>@1
    ideal_elements [product $copy/spice/oliro.spice] oliro
} -result {{oliro.vreturn: vreturn vring sense 0}}

# the ldo bench's copy, with the divider's top on SENSE and the tones
# between it and the rail, against the product
test netlist-opened-copy {the ldo bench's opened copy holds the product's leaves, with only the divider's top apart} -body {
    set product [dict get [subcircuits $root/spice/oliro.spice] oliro]
    set opened [dict get [subcircuits $root/benches/ldo.sp] oliro_opened]
    set injection {}
    set leaves {}
    foreach element [lindex $opened 1] {
        if {[instance_of $element] eq "tones"} {
            lappend injection [lrange $element 1 end]
        } else {
            lappend leaves [lmap word $element { expr {$word eq "sense" ? "vring" : $word} }]
        }
    }
    list [expr {[lindex $opened 0] eq [lindex $product 0]}] $injection \
        [expr {[lsort $leaves] eq [lsort [lmap element [lindex $product 1] { list {*}$element }]]}]
} -result {1 {{sense vring tones}} 1}

cleanupTests
