# rises: the VTUNE steps whose frequency is above the step before, in
# each range (ring0 to ring3 low range, ring4 to ring7 high range)
source [file join [file dirname [file normalize [info script]]] post.tcl]

post {
    set folder [lindex $argv 0]
    set labels {low_0p4 low_0p7 low_1p0 low_1p3 high_0p4 high_0p7 high_1p0 high_1p3}
    set frequencies {}
    foreach label $labels index {0 1 2 3 4 5 6 7} {
        # a point that does not run full swing with a clock at CLK_OUT counts as no rise
        if {[catch {
            set frequency [dict get [running_figures [extract::read_raw [file join $folder ring$index.raw]]] freq_mhz]
        } message]} {
            puts stderr "func: $label: $message"
            set frequency {}
        } else {
            report f_${label}_mhz $frequency
        }
        lappend frequencies $frequency
    }

    set rises 0
    foreach index {1 2 3 5 6 7} {
        set before [lindex $frequencies $index-1]
        set after [lindex $frequencies $index]
        if {$before ne "" && $after ne "" && $after > $before} { incr rises }
    }
    report rises $rises
}
