# overlap ratio from one run: the low range at 1.3 V before RANGE rises and
# the high range at 0.4 V from 0.25 us after
source [file join [file dirname [file normalize [info script]]] post.tcl]

post {
    set raw [extract::read_raw [lindex $argv 0]]
    set switch [pin_rise $raw range]
    set low [extract::figures $raw [list to $switch cycles 10] {freq clk swing}]
    set high [extract::figures $raw [list from [expr {$switch + 0.25e-6}] cycles 10] {freq clk swing}]
    set ratio [expr {[dict get $low freq_mhz] / [dict get $high freq_mhz]}]

    report low_top_mhz [dict get $low freq_mhz]
    report high_bottom_mhz [dict get $high freq_mhz]
    report swing_pct [expr {min([dict get $low swing_pct], [dict get $high swing_pct])}]
    report ratio $ratio
}
