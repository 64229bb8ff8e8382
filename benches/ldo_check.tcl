# LDO loop gain on the LDO alone: unity crossing and phase margin from .ac
# and from the transient multi-tone injection, for both loads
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

# first unity crossing of a complex response in the .ac table
proc ac_crossing {table name} {
    if {![dict exists $table $name] || [llength [dict get $table $name]] != 2} {
        error "no complex vector $name in the .ac table"
    }
    lassign [dict get $table $name] reals imaginaries
    set gains [polar $reals $imaginaries]
    if {[lindex $gains 0] < 1} { error "$name is below unity at the start of the sweep" }
    if {[catch {unity [lindex [dict get $table frequency] 0] $gains} result]} {
        error "$name does not cross unity in the .ac sweep"
    }
    return $result
}

post {
    set folder [lindex $argv 0]
    set table [read_table [file join $folder ac.data]]
    set differences {}
    foreach load {60 540} {
        lassign [ac_crossing $table loop$load] frequency margin
        report ugf_ac_${load}_mhz [expr {$frequency / 1e6}]
        report pm_ac_${load}_deg $margin

        set raw [extract::read_raw [file join $folder tran$load.raw]]
        lassign [crossing [loop_gain $raw]] frequency transient
        report ugf_tran_${load}_mhz [expr {$frequency / 1e6}]
        report pm_tran_${load}_deg $transient
        lappend differences [expr {abs($margin - $transient)}]
    }
    report pm_diff_deg [tcl::mathfunc::max {*}$differences]
}
