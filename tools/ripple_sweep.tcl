#!/usr/bin/env tclsh
# Ripple sweep on the model, 30 mVpp on VDDA from 10 kHz to 10 MHz at both
# ends of each range, beside the ripple bench's transistor figure at 1 MHz.
# Writes doc/ripple_sweep.png and doc/ripple_sweep.rst. Outside CI: make
# ripple-sweep.
#
#   tclsh tools/ripple_sweep.tcl ?-j jobs? ?-corners tt,ss_cold,...? ?-report?
#
# -report runs the model again on the fits and transistor figures of the
# last run, and writes the page and plot from them.

source [file join [file dirname [file normalize [info script]]] extract.tcl]
source [file join [file dirname [file normalize [info script]]] fit.tcl]

set jobs 2
set corners {tt ss_cold ss_hot ff_cold ff_hot}
set report_only 0
for {set i 0} {$i < [llength $argv]} {incr i} {
    switch -- [lindex $argv $i] {
        -j {set jobs [lindex $argv [incr i]]}
        -corners {set corners [split [lindex $argv [incr i]] ,]}
        -report {set report_only 1}
        default {error "unknown option [lindex $argv $i]"}
    }
}

set dir build/ripple_sweep
set amplitude 0.015
set ripples [lmap k {0 1 2 3 4 5 6 7 8 9 10 11 12} { format %.4g [expr {1e4 * 10 ** ($k / 4.0)}] }]
# range, VTUNE and the model card's table entry there
set points {0 0.4 lf0_0 0 1.3 lf0_7 1 0.4 lf1_0 1 1.3 lf1_7}
# a model and a transistor figure at 1 MHz further apart than this are flagged
set apart 0.2

proc slurp {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc spit {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# signoff sim judges the rows of the bench too, so its exit status is not
# read here; a run counts by the files and figures it leaves
proc signoff_sim {bench out args} {
    if {$::report_only} return
    file delete -force $out
    set command [list signoff sim signoff/oliro.toml $bench --corner [join $::corners ,] --samples 0 -j $::jobs --out $out {*}$args]
    puts [join $command]
    catch {exec {*}$command > $out.log 2>@1}
}

# model fitted by the model bench at every corner
file mkdir $dir
# the model bench runs two ngspice processes of its own
set sweep_jobs $jobs
set jobs [expr {max(1, $jobs / 2)}]
signoff_sim model $dir/model
set jobs $sweep_jobs
foreach corner $corners {
    set run $dir/model/spec/model/$corner
    foreach file {oliro_fit.mod oliro.osdi} {
        if {![file exists $run/$file]} { error "model bench at $corner left no $file, see $dir/model.log" }
    }
}

# transistor figures of the ripple bench at 1 MHz
signoff_sim ripple $dir/ripple --at range=0,1 --at vtune=0.4,1.3
set transistors [dict create]
foreach line [lrange [split [string trim [slurp $dir/ripple/spec/values.csv]] \n] 1 end] {
    lassign [split $line ,] row where value
    if {$row eq "ripple" && [regexp {^(\S+) range=(\d)\S* vtune=(\S+)$} $where -> corner range vtune]} {
        dict set transistors $corner,$range,[format %.1f $vtune] $value
    }
}

# model runs, one deck a corner and point, in parallel
set queue {}
set moves {}
set used [dict create]
foreach corner $corners {
    set run [file normalize $dir/model/spec/model/$corner]
    set card [slurp $run/oliro_fit.mod]
    if {![regexp {vnom=(\S+)} $card -> vdd] || ![regexp {rb1=(\S+)} $card -> rb1]} { error "$run/oliro_fit.mod: no vnom or rb1" }
    # the rejection's own settling, from a uic start at the corner's supply
    set settle [expr {max(0.2e-6, 10e-6 * $rb1)}]
    foreach {range vtune entry} $points {
        if {![regexp "$entry=(\\S+)" $card -> lf]} { error "$run/oliro_fit.mod: no $entry" }
        set carrier [expr {exp($lf)}]

        # a ripple near a multiple of half the clock is moved by a few
        # percent, because edges that meet one or two of its phases cannot
        # tell its sine from its cosine
        set chosen {}
        foreach ripple $ripples {
            set span [expr {max(1.1 / $ripple + 2 / $carrier, 16 / $carrier)}]
            set edges [lmap n [lsearch -all [lrepeat [expr {int($span * $carrier)}] x] x] { expr {($n + 1) / $carrier} }]
            foreach factor {1 1.03 0.97 1.06 0.94 1.1} {
                set moved [format %.4g [expr {$ripple * $factor}]]
                if {[fit::phase_spread $edges $moved] < 0.5} break
            }
            if {$moved != $ripple} { lappend moves "$corner [expr {$range ? "high" : "low"}] $vtune V: [format %.3g $ripple] Hz run at [format %.3g $moved] Hz" }
            lappend chosen $moved
        }
        dict set used $corner,$range,$vtune $chosen
        set stops [lmap ripple $chosen { expr {$settle + max(1.1 / $ripple + 2 / $carrier, 16 / $carrier)} }]
        set folder [file normalize $dir/runs/${corner}_${range}_$vtune]
        file mkdir $folder
        spit $folder/run.sp "* oliro model under 30 mVpp ripple on VDDA
.include $run/oliro_fit.mod
nmodel vdda 0 en range vtune vref ibias clk oliro_fit
vvdda vdda 0 sin($vdd $amplitude 1meg)
ven en 0 $vdd
vrange range 0 [expr {$range * $vdd}]
vvtune vtune 0 $vtune
vvref vref 0 1.2
ibias 0 ibias 10u
rbias ibias 0 100k
cload clk 0 50f
.control
set num_threads=1
pre_osdi $run/oliro.osdi
compose ripple_frequency values $chosen
compose ripple_stop values $stops
setplot const
let count = length(ripple_frequency)
let k = 0
while k < count
  let fr = ripple_frequency\[k\]
  let tstop = ripple_stop\[k\]
  alter @vvdda\[sin\] = \[ $vdd $amplitude \$&fr \]
  tran 1n \$&tstop 0 uic
  let clk = v(clk)
  let vdda = v(vdda)
  settype notype clk vdda
  set index = \"\$&k\"
  set rawfile = \"ripple\$index\"
  write {\$rawfile}.raw clk vdda
  setplot const
  let k = k + 1
end
.endc
.end
"
        lappend queue [list $corner $range $vtune $folder $vdd $settle]
    }
}

set running {}
set results [dict create]
proc collect {item} {
    lassign $item corner range vtune folder vdd settle channel
    if {[catch {close $channel} message]} { error "model run $folder failed: $message" }
    set values {}
    foreach ripple [dict get $::used $corner,$range,$vtune] index [lsearch -all $::ripples *] {
        set raw [extract::read_raw $folder/ripple$index.raw]

        # CLK_OUT swings with VDDA, so its edges are taken at half of VDDA
        # itself; a fixed level would add the ripple's amplitude modulation
        set difference [lmap c [extract::vector $raw clk] v [extract::vector $raw vdda] { expr {$c - 0.5 * $v} }]
        set edges [extract::rises [extract::vector $raw time] $difference 0.0]
        set edges [lmap t $edges { if {$t < $settle} continue; set t }]
        lappend values [fit::ripple_deviation $edges $ripple]
        file delete $folder/ripple$index.raw
    }
    dict set ::results $corner,$range,$vtune $values
}
foreach item $queue {
    if {[llength $running] >= $jobs} {
        collect [lindex $running 0]
        set running [lrange $running 1 end]
    }
    set folder [lindex $item 3]
    lappend item [open |[list sh -c "cd '$folder' && OMP_NUM_THREADS=1 exec ngspice -b run.sp > run.log 2>&1"] r]
    lappend running $item
}
foreach item $running { collect $item }

# table, plot data and findings
set at1meg [lsearch -exact -real $ripples 1e6]
if {$at1meg < 0} { error "no 1 MHz among the ripple frequencies" }
set rows {}
set findings {}
set data [open $dir/sweep.dat w]
set plots {}
set marks {}
set index 0
foreach corner $corners {
    foreach {range vtune entry} $points {
        set values [dict get $results $corner,$range,$vtune]
        set label "$corner [expr {$range ? "high" : "low"}] $vtune V"
        puts $data "# $label"
        foreach ripple [dict get $used $corner,$range,$vtune] value $values { puts $data "$ripple $value" }
        puts $data "\n"
        set color [expr {[lsearch $corners $corner] + 1}]
        lappend plots "'$dir/sweep.dat' index $index with lines linecolor $color dashtype [expr {$index % 4 + 1}] title '$label'"
        incr index
        set model [lindex $values $at1meg]
        set key $corner,$range,[format %.1f $vtune]
        set transistor [expr {[dict exists $transistors $key] ? [dict get $transistors $key] : ""}]
        set note ""
        if {$transistor eq ""} {
            set note "no transistor figure"
            lappend findings "$label: the ripple bench gave no figure"
        } elseif {abs($model / $transistor - 1) > $apart} {
            set note "model [format %.2f [expr {$model / $transistor}]] times the transistors"
            lappend findings "$label: model [format %.3g $model] % against [format %.3g $transistor] % on the transistors at 1 MHz"
        }
        lappend rows [list $corner [expr {$range ? "high" : "low"}] $vtune $values $transistor $note]
        if {$transistor ne ""} {
            set title [expr {[llength $marks] ? "notitle" : "title 'transistors, 1 MHz'"}]
            lappend marks "'+' using (1e6):($transistor) every ::0::0 with points pointtype 7 pointsize 0.8 linecolor $color $title"
        }
    }
}
close $data

puts [format "%-8s %-5s %-5s %s  %-10s %s" corner range vtune [join [lmap r $ripples { format %9s [format %.3g $r] }]] transistor note]
foreach row $rows {
    lassign $row corner range vtune values transistor note
    puts [format "%-8s %-5s %-5s %s  %-10s %s" $corner $range $vtune [join [lmap v $values { format %9.4f $v }]] $transistor $note]
}
foreach move $moves { puts "near a submultiple of the clock: $move" }
foreach finding $findings { puts "model and transistors differ by more than a fifth: $finding" }

# plot
set script [open |[list gnuplot] w]
puts $script "set terminal pngcairo noenhanced size 720,480 font ',9'"
puts $script "set output 'doc/ripple_sweep.png'"
puts $script "set logscale xy"
puts $script "set xlabel 'ripple frequency (Hz), 30 mVpp on VDDA'"
puts $script "set ylabel 'peak frequency deviation (%)'"
puts $script "set grid"
puts $script "set key outside right font ',8'"
puts $script "set xrange \[1e4:1e7\]"
puts $script "set format y '%g'"
puts $script "plot [join [concat $plots $marks] {, }]"
close $script
file delete $dir/sweep.dat

# page for the datasheet
set page "Ripple sweep\n============\n\n"
append page "This page is generated by tools/ripple_sweep.tcl (make ripple-sweep) and is\n"
append page "not edited by hand. The model is fitted by the model bench at each corner\n"
append page "and run with 30 mVpp on VDDA. The figure is the peak frequency deviation\n"
append page "in %, read from CLK_OUT edges. The last column is the ripple bench on the\n"
append page "transistors at 1 MHz at the same corner and point.\n\n"
append page ".. figure:: ripple_sweep.png\n\n"
append page ".. list-table:: Peak frequency deviation in % against ripple frequency (model)\n   :header-rows: 1\n\n"
append page "   * - Corner\n     - Range\n     - VTUNE (V)\n"
foreach ripple $ripples { append page "     - [format %.3g $ripple] Hz\n" }
append page "     - Transistors, 1 MHz\n"
foreach row $rows {
    lassign $row corner range vtune values transistor note
    append page "   * - $corner\n     - $range\n     - $vtune\n"
    foreach value $values { append page "     - [format %.3g $value]\n" }
    append page "     - [expr {$transistor eq "" ? "none" : [format %.3g $transistor]}]\n"
}
if {[llength $moves]} {
    append page "\nA ripple near a multiple of half the clock frequency was run a few percent\naway from its column, because the clock's edges meet too few of its phases:\n\n"
    foreach move $moves { append page "- $move\n" }
}
if {[llength $findings]} {
    append page "\nAt 1 MHz the model and the transistors differ by more than a fifth at:\n\n"
    foreach finding $findings { append page "- $finding\n" }
}
spit doc/ripple_sweep.rst $page
