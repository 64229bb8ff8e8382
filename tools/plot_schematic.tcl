#!/usr/bin/env tclsh
# Picture of a drawn schematic, from xschem's SVG export.
#   tclsh tools/plot_schematic.tcl CELL OUT.png [WIDTH]

set root [file dirname [file dirname [file normalize [info script]]]]
lassign $argv cell output width
if {$cell eq "" || $output eq ""} {
    puts stderr "usage: tclsh tools/plot_schematic.tcl CELL OUT.png \[WIDTH\]"
    exit 2
}
if {$width eq ""} { set width 1000 }

# rsvg-convert comes from Debian's librsvg2-bin
if {[auto_execok rsvg-convert] eq ""} {
    puts stderr "rsvg-convert not found (apt-get install librsvg2-bin)"
    exit 1
}

file mkdir [file join $env(HOME) .xschem]
set svg [file rootname $output].svg
exec xschem -n -x -q --rcfile $root/xschem/xschemrc --tcl {set dark_colorscheme 0} \
    --svg --plotfile $svg $root/xschem/$cell.sch 2>@ stderr
if {![file exists $svg]} {
    puts stderr "xschem wrote no $svg"
    exit 1
}
exec rsvg-convert -w $width $svg -o $output
file delete $svg
