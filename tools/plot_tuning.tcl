#!/usr/bin/env tclsh
# Tuning curves from the post logs of func runs, drawn by gnuplot.
#   tclsh tools/plot_tuning.tcl OUT.png CORNER=FUNC_POST_LOG ...

proc figures {path} {
    set channel [open $path]
    set result [dict create]
    foreach line [split [read $channel] \n] {
        if {[regexp {^(\S+) = (\S+)$} $line -> name value]} { dict set result $name $value }
    }
    close $channel
    return $result
}

lassign $argv output
set data [file rootname $output].dat
set channel [open $data w]
set plots {}
set index 0
foreach argument [lrange $argv 1 end] {
    lassign [split $argument =] corner path
    set values [figures $path]
    foreach range {low high} {
        puts $channel "# $corner $range"
        foreach vtune {0.4 0.7 1.0 1.3} label {0p4 0p7 1p0 1p3} {
            set name f_${range}_${label}_mhz
            if {![dict exists $values $name]} { error "$path has no $name" }
            puts $channel "$vtune [dict get $values $name]"
        }
        puts $channel "\n"
        set style [expr {$range eq "low" ? "dashtype 2" : "dashtype 1"}]
        lappend plots "'$data' index $index with linespoints linecolor [expr {$index / 2 + 1}] $style title '$corner $range'"
        incr index
    }
}
close $channel

set script [open |[list gnuplot] w]
puts $script "set terminal pngcairo noenhanced size 640,420 font ',10'"
puts $script "set output '$output'"
puts $script "set logscale y"
puts $script "set xlabel 'VTUNE (V)'"
puts $script "set ylabel 'frequency (MHz)'"
puts $script "set grid"
puts $script "set key right bottom"
puts $script "set arrow from 0.4,20 to 1.3,20 nohead dashtype 3"
puts $script "set arrow from 0.4,250 to 1.3,250 nohead dashtype 3"
puts $script "plot [join $plots {, }]"
close $script
file delete $data
