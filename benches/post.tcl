# shared by the bench scripts: the extractor, figure output and error exit

source [file join [file dirname [file normalize [info script]]] .. tools extract.tcl]

proc report {name value} {
    if {![string is entier $value]} { set value [format %.6g $value] }
    puts "$name = $value"
}

# any error ends the script with a message and exit status 1, so the bench
# gives no figure
proc post {body} {
    if {[catch {uplevel #0 $body} message]} {
        puts stderr "[file tail $::argv0]: $message"
        exit 1
    }
}

# rising zero crossings of p4-n4 between from and to
proc ring_edges {raw {from {}} {to {}}} {
    set raw [extract::window $raw $from $to]
    set difference [lmap a [extract::vector $raw p4] b [extract::vector $raw n4] { expr {$a - $b} }]
    return [extract::rises [extract::vector $raw time] $difference 0.0]
}

# time at which a logic pin first rises through half of vdda
proc pin_rise {raw name} {
    set level [expr {[extract::mean [extract::vector $raw vdda]] / 2}]
    set edges [extract::rises [extract::vector $raw time] [extract::vector $raw $name] $level]
    if {[llength $edges] == 0} { error "$name never rises" }
    return [lindex $edges 0]
}

# frequency, clock and swing of the last ten cycles; an error unless the
# ring runs full swing with one CLK_OUT pulse a cycle
proc running_figures {raw} {
    set figures [extract::figures $raw {cycles 10} {freq clk swing}]
    if {[dict get $figures swing_pct] < 90} {
        error "swing [format %.1f [dict get $figures swing_pct]] % of VRING"
    }
    return $figures
}
