#!/usr/bin/env tclsh
#   tclsh tests/run.tcl

set here [file dirname [file normalize [info script]]]

# child mode: one test file under tcltest, reporting every case
if {[lindex $argv 0] eq "-file"} {
    package require tcltest
    tcltest::configure -verbose {pass skip error}
    source [lindex $argv 1]
    exit 0
}

# known misses
set misses [dict create]
if {[file exists $here/misses]} {
    set channel [open $here/misses]
    foreach line [split [read $channel] \n] {
        if {[string trim $line] eq ""} continue
        regexp {^\s*(\S+)\s*(.*)$} $line -> name reason
        dict set misses $name $reason
    }
    close $channel
}

set passed {}
set failed {}
set broken {}
set details [dict create]

foreach file [lsort [glob -nocomplain -directory $here *.test]] {
    set tail [file tail $file]
    set status [catch {exec [info nameofexecutable] [file join $here run.tcl] -file $file 2>@1} output]
    set filepassed {}
    set filefailed {}
    set block {}
    set summary {}
    foreach line [split $output \n] {
        if {[regexp {^\+\+\+\+ (\S+) PASSED} $line -> name]} {
            lappend filepassed $name
        } elseif {[regexp {^\+\+\+\+ (\S+) SKIPPED} $line -> name]} {
            # a case that cannot run counts as failed
            lappend filefailed $name
            dict set details $name [list $line]
        } elseif {[regexp {^==== (\S+) FAILED$} $line -> name]} {
            lappend filefailed $name
            dict set details $name [lrange $block 1 end]
            set block {}
        } elseif {[regexp {^==== \S+ .*FAILED$} $line]} {
            set block [list $line]
        } elseif {[llength $block]} {
            lappend block $line
        }
        if {[regexp {^\S+:\s+Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $line -> total p s f]} {
            set summary [list $total $p $s $f]
        }
    }
    lappend passed {*}$filepassed
    lappend failed {*}$filefailed

    # a file that stops early or disagrees with its own count is broken
    set problem {}
    if {$status} {
        set problem "exited with an error"
    } elseif {$summary eq ""} {
        set problem "printed no tcltest summary"
    } elseif {[lindex $summary 0] != [llength $filepassed] + [llength $filefailed]} {
        set problem "ran [lindex $summary 0] cases but reported [expr {[llength $filepassed] + [llength $filefailed]}]"
    }
    if {$problem ne ""} {
        lappend broken $tail
        lappend failed $tail
        puts "BROKEN $tail: $problem"
        foreach line [lrange [split $output \n] end-15 end] { puts "    $line" }
    }
}

# report
set unlisted 0
foreach name $failed {
    if {$name in $broken} continue
    if {[dict exists $misses $name]} {
        puts "listed miss $name: [dict get $misses $name]"
    } else {
        incr unlisted
        puts "FAILED $name"
        foreach line [dict get $details $name] { puts "    $line" }
    }
}
foreach name $passed {
    if {[dict exists $misses $name]} { puts "listed miss now passes, remove its line: $name" }
}
puts "[llength $passed] passed, [llength $failed] failed"
exit [expr {$unlisted > 0 || [llength $broken] > 0}]
