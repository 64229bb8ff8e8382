# frequency change from VDDA 1.62 V (ring0.raw) to 1.98 V (ring1.raw)
source [file join [file dirname [file normalize [info script]]] post.tcl]

post {
    set folder [lindex $argv 0]
    set frequencies {}
    foreach level {0 1} {
        set raw [extract::read_raw [file join $folder ring$level.raw]]
        set figures [extract::figures $raw {cycles 10} {freq clk}]
        lappend frequencies [dict get $figures freq_mhz]
    }
    lassign $frequencies low high
    set change [expr {100 * ($high - $low) / $low}]

    report f_low_supply_mhz $low
    report f_high_supply_mhz $high
    report push_pct $change
    report df_pct [expr {abs($change)}]
}
