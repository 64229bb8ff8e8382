# LDO loop gain from the multi-tone injection: T = -FB/FBIN at each tone
# over the last 2 us of each run, phase margin at the unity crossing
source [file join [file dirname [file normalize [info script]]] post.tcl]
source [file join [file dirname [file normalize [info script]]] loop.tcl]

post {
    set folder [lindex $argv 0]
    set margins {}
    set unity {}
    foreach load {20 250} index {0 1} {
        set raw [extract::read_raw [file join $folder ring$index.raw]]
        set figures [extract::figures $raw {cycles 10} {freq}]
        set gains [loop_gain $raw]
        lassign [crossing $gains] frequency margin
        report f_ring_${load}_mhz [dict get $figures freq_mhz]
        report gain_1mhz_${load}_db [expr {20 * log10([lindex $gains 0])}]
        report ugf_${load}_mhz [expr {$frequency / 1e6}]
        report pm_${load}_deg $margin

        # the pass device stays saturated while its drain sits less than a
        # threshold above its gate
        set window [extract::window $raw [expr {[lindex [extract::vector $raw time] end] - 2e-6}] {}]
        set times [extract::vector $window time]
        set drain [extract::mean [extract::vector $window vring] $times]
        set gate [extract::mean [extract::vector $window xdut.xcore.xldo.gate] $times]
        report pass_vdg_${load}_v [expr {$drain - $gate}]
        report vring_${load}_v $drain
        lappend margins $margin
        lappend unity [expr {$frequency / 1e6}]
    }
    report ugf_mhz [tcl::mathfunc::min {*}$unity]
    report pm_deg [tcl::mathfunc::min {*}$margins]
}
