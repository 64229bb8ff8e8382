# LDO loop gain on the LDO alone: phase and gain margins from .ac over the
# load sweep, and the transient multi-tone method against .ac at two loads
source [file join [file dirname [file normalize [info script]]] post.tcl]
source [file join [file dirname [file normalize [info script]]] loop.tcl]

# columns of a wrdata table with wr_singlescale and wr_vecnames; a complex
# vector takes two columns under one name, real part first
proc read_table {path} {
    if {![file isfile $path]} { error "table $path not found" }
    set channel [open $path r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    if {[llength $lines] < 3 || [llength $names] < 2} { error "$path: too few lines or columns" }
    set columns [lrepeat [llength $names] {}]
    foreach line [lrange $lines 1 end] {
        set values [regexp -all -inline {\S+} $line]
        if {[llength $values] != [llength $names]} { error "$path: [llength $values] values where [llength $names] names" }
        set index 0
        foreach value $values {
            if {![string is double -strict $value]} { error "$path: \"$value\" is not a number" }
            lset columns $index end+1 $value
            incr index
        }
    }
    set table [dict create]
    foreach name $names column $columns { dict lappend table $name $column }
    return $table
}

# frequency, magnitude and phase of the complex loop gain in an .ac table
proc ac_response {path} {
    set table [read_table $path]
    if {![dict exists $table loop] || [llength [dict get $table loop]] != 2} {
        error "no complex loop gain in $path"
    }
    lassign [dict get $table loop] reals imaginaries
    set response {}
    foreach frequency [lindex [dict get $table frequency] 0] {magnitude phase} [polar $reals $imaginaries] {
        lappend response $frequency $magnitude $phase
    }
    if {[lindex $response 1] < 1} { error "$path: below unity at the start of the sweep" }
    return $response
}

post {
    set folder [lindex $argv 0]

    # load sweep
    set phases {}
    set gains {}
    foreach index {0 1 2 3 4 5 6 7} {
        set response [ac_response [file join $folder ac$index.data]]
        lappend phases {*}[lmap {frequency margin} [unity_crossings $response] { set margin }]
        lappend gains [gain_margin $response]
    }
    report pm_sweep_deg [tcl::mathfunc::min {*}$phases]
    report gm_sweep_db [tcl::mathfunc::min {*}$gains]

    # method check
    set differences {}
    foreach load {60 540} index {8 9} {
        set response [ac_response [file join $folder ac$index.data]]
        lassign [unity_crossings $response] frequency margin
        report ugf_ac_${load}_mhz [expr {$frequency / 1e6}]
        report pm_ac_${load}_deg $margin
        report gm_ac_${load}_db [gain_margin $response]

        set response [loop_gain [extract::read_raw [file join $folder tran$load.raw]]]
        lassign [unity_crossings $response] frequency transient
        report ugf_tran_${load}_mhz [expr {$frequency / 1e6}]
        report pm_tran_${load}_deg $transient
        report gm_tran_${load}_db [gain_margin $response]
        lappend differences [expr {abs($margin - $transient)}]
    }
    report pm_diff_deg [tcl::mathfunc::max {*}$differences]
}
