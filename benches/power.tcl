# p_mw: VDDA power over the last ten ring cycles at 250 MHz, with the
# 10 uA bias current counted as drawn from VDDA
source [file join [file dirname [file normalize [info script]]] post.tcl]

post {
    set raw [extract::read_raw [lindex $argv 0]]
    set figures [extract::figures $raw {cycles 10} {freq clk}]
    set frequency [dict get $figures freq_mhz]
    if {abs($frequency / 250.0 - 1) > 0.005} {
        error "the ring runs at [format %.2f $frequency] MHz, not 250 MHz within 0.5 %"
    }

    set edges [ring_edges $raw]
    set window [extract::window $raw [lindex $edges end-10] [lindex $edges end]]
    set times [extract::vector $window time]
    set supply [extract::mean [extract::vector $window vdda] $times]
    set power [lmap current [extract::vector $window idd] voltage [extract::vector $window vdda] {
        expr {$current * $voltage}
    }]

    report f_mhz $frequency
    report idd_ua [expr {1e6 * [extract::mean [extract::vector $window idd] $times]}]
    report p_mw [expr {1e3 * ([extract::mean $power $times] + 10e-6 * $supply)}]
}
