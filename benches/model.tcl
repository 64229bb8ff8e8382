# model bench: transistor staircase of both ranges, rejection of the LDO
# copy, the fitted model card, the model at the midpoints and range ends,
# and the VCO gain spread of each range
source [file join [file dirname [file normalize [info script]]] post.tcl]
source [file join [file dirname [file dirname [file normalize [info script]]]] tools fit.tcl]

set root [pwd]
set folder $env(SIGNOFF_DIR)
set vdd $env(SIGNOFF_VDD)

# staircase settings, see benches/stair.sp. The staircase's steps are small,
# and in its runs at tt, ss_cold and ff_cold the ring was within 0.1 % of
# its final frequency 0.12 us after each of them, the VREF steps included.
set tfirst 0.3e-6
set tsettle 0.12e-6
set ncycles 5
# model runs: cycles counted, and the run's length in expected periods
set model_cycles 20
set model_periods 30

# The low range leaves its floor near 0.45 V to 0.55 V, where the
# converter turns on, and flattens at the top as the ring saturates, so the
# points close in from 0.4 V to 0.88 V (placed once for the five corners on
# 0.025 V transistor scans, doc/failures.rst)
set points(0) {0.400 0.475 0.575 0.625 0.675 0.775 0.875 1.300}
set points(1) [lmap k {0 1 2 3 4 5 6 7} { expr {0.4 + 0.9 * $k / 7} }]

# fit points with the midpoints between them
proc staircase {points} {
    set result {}
    foreach a [lrange $points 0 end-1] b [lrange $points 1 end] {
        lappend result [format %.6g $a] [format %.6g [expr {0.5 * ($a + $b)}]]
    }
    lappend result [format %.6g [lindex $points end]]
}

proc write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc read_file {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# ngspice in its own folder, started in the background; finish waits for it
proc start {name deck} {
    set directory [file join $::folder $name]
    file mkdir $directory
    write_file $directory/run.sp $deck
    set channel [open |[list sh -c "cd '$directory' && exec ngspice -b run.sp > run.log 2>&1"] r]
    return [list $name $channel]
}

proc finish {run} {
    lassign $run name channel
    set log [file join $::folder $name run.log]
    if {[catch {close $channel} message]} {
        error "$name: ngspice failed ($message), see $log"
    }
    set text [read_file $log]

    # a failed probe is expected while a window stretches; any other error
    # or a fallback to a transient operating point voids the run
    foreach line [regexp -all -inline -line {^.*(?:[Tt]ransient op|[Ee]rror).*$} $text] {
        if {![regexp {^Error: measure\s+probe_\w+ } $line]} { error "$name: \"[string trim $line]\" in $log" }
    }
    return $text
}

proc formatted {value} { format %.9g $value }

post {
    # transistor staircases, one transient per range
    set runs {}
    foreach range {0 1} {
        set steps [staircase $points($range)]
        set vtunes [list [lindex $steps 0] {*}$steps [lindex $steps end]]
        set pushes [list 1 {*}[lrepeat [llength $steps] 0] 1]
        lappend runs [start range$range "* model staircase, range $range
.include $env(SIGNOFF_HEADER)
.include $env(SIGNOFF_NETLIST)
.include $root/spice/oliro.spice
.include $root/benches/fixture.sp
xdut vdda 0 en range vtune vref ibias clk_out oliro
vvdda vdda_src 0 $vdd
ven en_src 0 pwl(0 0 20n 0 21n $vdd)
vrange range_src 0 [expr {$range * $vdd}]
vvtune vtune_src 0 pwl(0 0.85)
* VREF steps 10 mV up through its 1 kohm source impedance
ipush 0 vref pwl(0 0)
.control
compose window_vtune values $vtunes
compose window_push values $pushes
let rangec = $range
let tfirst = $tfirst
let tsettle = $tsettle
let ncycles = $ncycles
.endc
.include $root/benches/stair.sp
.end
"]
    }

    set loads {}
    foreach run $runs range {0 1} {
        set log [finish $run]
        set windows [regexp -all -inline -line {^window (\d+) (\S+) (\S+) (\S+) (\S+)$} $log]
        if {[llength $windows] != 6 * 17} {
            error "range $range: [expr {[llength $windows] / 6}] of 17 staircase windows, see [lindex $run 0]/run.log"
        }
        set raw [extract::read_raw [file join $folder range$range stair.raw]]
        set frequencies {}
        set rails {}
        foreach {- index vtune push from to} $windows {
            set figures [extract::figures $raw [list from $from to $to cycles $ncycles] freq]
            set window [extract::window $raw $from $to]
            set times [extract::vector $window time]
            set rail [extract::mean [extract::vector $window vring] $times]
            set current [extract::mean [extract::vector $window idd] $times]
            lappend frequencies [expr {1e6 * [dict get $figures freq_mhz]}]
            lappend rails $rail
            if {!$push} { lappend loads [expr {$rail / $current}] }
        }
        set measured($range) [lrange $frequencies 1 end-1]

        # pushing from the VREF windows at either end
        set kr($range,lo) [expr {([lindex $frequencies 0] / [lindex $frequencies 1] - 1) / ([lindex $rails 0] - [lindex $rails 1])}]
        set kr($range,hi) [expr {([lindex $frequencies end] / [lindex $frequencies end-1] - 1) / ([lindex $rails end] - [lindex $rails end-1])}]
    }

    # rejection of the LDO copy at the median load of the staircase
    set load [lindex [lsort -real $loads] [expr {[llength $loads] / 2}]]
    set log [finish [start reject "* model rejection
.include $env(SIGNOFF_HEADER)
.include $env(SIGNOFF_NETLIST)
.param rload = [formatted $load]
.include $root/benches/reject.sp
.end
"]]
    set lines [split [string trim [read_file [file join $folder reject reject.data]]] \n]
    if {[regexp -all -inline {\S+} [lindex $lines 0]] ne {frequency hr hi}} { error "reject.data: no frequency, hr and hi columns" }
    set frequencies {}
    set reals {}
    set imaginaries {}
    foreach line [lrange $lines 1 end] {
        if {[llength $line] != 3} { error "reject.data: garbled line \"$line\"" }
        lassign $line f hr hi
        lappend frequencies $f
        lappend reals $hr
        lappend imaginaries $hi
    }
    if {[lindex $frequencies 0] > 10e3 * 1.001 || [lindex $frequencies end] < 10e6 * 0.999} {
        error "reject.data: sweep from [lindex $frequencies 0] Hz to [lindex $frequencies end] Hz, not 10 kHz to 10 MHz"
    }
    set biquad [fit::biquad $frequencies $reals $imaginaries]

    # model card
    set card "* OLIRO model at $env(SIGNOFF_CORNER), fitted by the model bench\n.model oliro_fit oliro (vnom=[formatted $vdd]\n"
    foreach range {0 1} {
        set fitted {}
        foreach index {0 2 4 6 8 10 12 14} { lappend fitted [lindex $measured($range) $index] }
        append card "+ [join [lmap v $points($range) k {0 1 2 3 4 5 6 7} { set _ v${range}_$k=[formatted $v] }]]\n"
        append card "+ [join [lmap f $fitted k {0 1 2 3 4 5 6 7} { set _ lf${range}_$k=[formatted [expr {log($f)}]] }]]\n"
    }
    append card "+ kr0_lo=[formatted $kr(0,lo)] kr0_hi=[formatted $kr(0,hi)] kr1_lo=[formatted $kr(1,lo)] kr1_hi=[formatted $kr(1,hi)]\n"
    append card "+ [join [lmap name {ra0 ra1 ra2 rb1 rb2} { set _ $name=[formatted [dict get $biquad $name]] }]])\n"
    write_file [file join $folder oliro_fit.mod] $card

    set osdi [file join $folder oliro.osdi]
    if {[catch {exec openvaf [file join $root model oliro.va] -o $osdi 2>@1} message] || ![file exists $osdi]} {
        error "model/oliro.va does not compile: $message"
    }

    # model at the 14 midpoints, then the range ends
    set cases {}
    foreach range {0 1} {
        foreach vtune [staircase $points($range)] frequency $measured($range) index [lsearch -all [lrepeat 15 x] x] {
            if {$index % 2} { lappend cases [list mid $range $vtune $frequency] }
        }
    }
    lappend cases [list top 1 1.3 [lindex $measured(1) end]] [list bottom 0 0.4 [lindex $measured(0) 0]]
    lappend cases [list low_end 0 1.3 [lindex $measured(0) end]] [list high_start 1 0.4 [lindex $measured(1) 0]]
    set ranges [lmap case $cases { lindex $case 1 }]
    set vtunes [lmap case $cases { lindex $case 2 }]
    set periods [lmap case $cases { expr {1.0 / [lindex $case 3]} }]
    finish [start model "* oliro model at the midpoints and the range ends
.include [file join $folder oliro_fit.mod]
nmodel vdda 0 en range vtune vref ibias clk oliro_fit
vvdda vdda 0 $vdd
ven en 0 $vdd
vrange range 0 0
vvtune vtune 0 0.85
vvref vref 0 1.2
ibias 0 ibias 10u
rbias ibias 0 100k
cload clk 0 50f
.control
pre_osdi $osdi
compose model_range values $ranges
compose model_vtune values $vtunes
compose model_period values $periods
setplot const
let count = length(model_range)
let k = 0
while k < count
  let level = model_range\[k\]*$vdd
  let vnow = model_vtune\[k\]
  let tstop = $model_periods*model_period\[k\]
  let tmax = model_period\[k\]/50
  alter vrange dc = \$&level
  alter vvtune dc = \$&vnow
  tran \$&tmax \$&tstop 0 \$&tmax uic
  let clk = v(clk)
  settype notype clk
  set index = \"\$&k\"
  set rawfile = \"model\$index\"
  write {\$rawfile}.raw clk
  setplot const
  let k = k + 1
end
.endc
.end
"]

    set errors {}
    set index 0
    foreach case $cases {
        lassign $case kind range vtune frequency
        set raw [extract::read_raw [file join $folder model model$index.raw]]
        set model [fit::clock_frequency [extract::vector $raw time] [extract::vector $raw clk] [expr {$vdd / 2}] $model_cycles]
        set error [expr {100 * ($model / $frequency - 1)}]
        puts [format "%-10s range %d  VTUNE %.4f V  transistors %10.5f MHz  model %10.5f MHz  %+.3f %%" \
            $kind $range $vtune [expr {$frequency / 1e6}] [expr {$model / 1e6}] $error]
        if {$kind eq "mid"} { lappend errors [expr {abs($error)}] }
        set result($kind) $model
        incr index
    }

    report err_pct [tcl::mathfunc::max {*}$errors]
    report top_mhz [expr {$result(top) / 1e6}]
    report bottom_mhz [expr {$result(bottom) / 1e6}]
    report overlap [expr {$result(low_end) / $result(high_start)}]
    report fit_db [dict get $biquad worst_db]
    report fit_order [dict get $biquad order]
    report rload_kohm [expr {$load / 1e3}]
    foreach key {0,lo 0,hi 1,lo 1,hi} name {kr0_lo kr0_hi kr1_lo kr1_hi} { report $name $kr($key) }
    report transistor_top_mhz [expr {[lindex $measured(1) end] / 1e6}]
    report transistor_bottom_mhz [expr {[lindex $measured(0) 0] / 1e6}]

    # VCO gain spread on the transistor staircases, each range over the
    # span that it alone serves
    set spans(0) [list 20e6 [lindex $measured(1) 0]]
    set spans(1) [list [lindex $measured(0) end] 250e6]
    foreach range {0 1} name {kvco_low kvco_high} {
        set gain [fit::vco_gain [staircase $points($range)] $measured($range) {*}$spans($range)]
        set mean [dict get $gain mean]
        lassign [dict get $gain peak_step] peak_from peak_to
        set line [format "gain       range %d  mean %.2f MHz/V  largest %.2f MHz/V at %.4f V to %.4f V" \
            $range [expr {$mean / 1e6}] [expr {[dict get $gain peak] * $mean / 1e6}] $peak_from $peak_to]
        lassign [lmap f $spans($range) { expr {$f / 1e6} }] low high
        set flat [dict get $gain flat]
        if {$flat eq ""} {
            append line [format "  no span of its own, %.3f MHz to %.3f MHz" $low $high]
        } else {
            lassign [dict get $gain flat_step] flat_from flat_to
            append line [format "  smallest from %.3f MHz to %.3f MHz %.2f MHz/V at %.4f V to %.4f V" \
                $low $high [expr {$mean / $flat / 1e6}] $flat_from $flat_to]
        }
        puts $line
        report $name [dict get $gain spread]
        report ${name}_peak [dict get $gain peak]
        if {$flat ne ""} { report ${name}_flat $flat }
    }
}
