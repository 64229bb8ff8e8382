# frequency change from VDDA 1.62 V to 1.98 V: ten ring cycles before the
# supply step and ten cycles after the rail has recovered from it
source [file join [file dirname [file normalize [info script]]] post.tcl]

# the recovery time allowed in benches/push.sp
set recover 0.3e-6

post {
    set raw [extract::read_raw [file join [lindex $argv 0] ring0.raw]]
    set times [extract::vector $raw time]
    set steps [extract::rises $times [extract::vector $raw vdda] 1.8]
    if {[llength $steps] != 1} { error "no single VDDA step in the run" }
    set split [lindex $steps 0]

    # the first window ends where the ramp starts, because the rail kicks
    # up during the ramp and cycles there read fast
    set start [lindex [extract::rises $times [extract::vector $raw vdda] 1.63] 0]
    set low [extract::figures $raw [list to $start cycles 10] {freq clk}]
    set high [extract::figures $raw [list from [expr {$split + $recover}] cycles 10] {freq clk}]
    set change [expr {100 * ([dict get $high freq_mhz] - [dict get $low freq_mhz]) / [dict get $low freq_mhz]}]

    report f_low_supply_mhz [dict get $low freq_mhz]
    report f_high_supply_mhz [dict get $high freq_mhz]
    report push_pct $change
    report df_pct [expr {abs($change)}]
}
