# running: the points whose ring still runs full swing, with a clock at
# CLK_OUT, after RANGE or VTUNE changed (5 of 5 when none stalls)
source [file join [file dirname [file normalize [info script]]] post.tcl]

post {
    set folder [lindex $argv 0]
    set running 0
    foreach index {0 1 2 3 4} {
        if {[catch {
            set figures [running_figures [extract::read_raw [file join $folder ring$index.raw]]]
        } message]} {
            puts stderr "switch: point $index: $message"
            continue
        }
        report f_point${index}_mhz [dict get $figures freq_mhz]
        incr running
    }
    report running $running
}
