# LDO loop gain from the multi-tone injection at the two range ends: phase
# margin at every unity crossing, gain margin, and the pass device's headroom
source [file join [file dirname [file normalize [info script]]] post.tcl]
source [file join [file dirname [file normalize [info script]]] loop.tcl]

post {
    set folder [lindex $argv 0]
    set margins {}
    set unity {}
    set gains {}
    foreach end {low high} index {0 1} {
        set raw [extract::read_raw [file join $folder ring$index.raw]]
        set response [loop_gain $raw]
        set crossings [unity_crossings $response]
        set phases [lmap {frequency margin} $crossings { set margin }]
        set gain [gain_margin $response]

        # the cold low-range bottom may run less than a cycle in the window
        set edges [ring_edges $raw [expr {[lindex [extract::vector $raw time] end] - 2e-6}]]
        if {[llength $edges] > 2} {
            report f_ring_${end}_mhz [expr {1e-6 * ([llength $edges] - 1) / ([lindex $edges end] - [lindex $edges 0])}]
        }
        report gain_1mhz_${end}_db [expr {20 * log10([lindex $response 1])}]
        report ugf_${end}_mhz [expr {[lindex $crossings 0] / 1e6}]
        report crossings_${end} [expr {[llength $crossings] / 2}]
        report pm_${end}_deg [tcl::mathfunc::min {*}$phases]
        report gm_${end}_db $gain
        report tones_${end} [expr {[llength $response] / 3}]

        # the pass device stays saturated while its drain sits less than a
        # threshold above its gate
        set window [extract::window $raw [expr {[lindex [extract::vector $raw time] end] - 2e-6}] {}]
        set times [extract::vector $window time]
        set drain [extract::mean [extract::vector $window vring] $times]
        set gate [extract::mean [extract::vector $window gate] $times]
        report pass_vdg_${end}_v [expr {$drain - $gate}]
        report vring_${end}_v $drain
        report idd_${end}_ua [expr {1e6 * [extract::mean [extract::vector $window idd] $times]}]
        lappend margins {*}$phases
        lappend unity [expr {[lindex $crossings 0] / 1e6}]
        lappend gains $gain
    }
    report ugf_mhz [tcl::mathfunc::min {*}$unity]
    report pm_deg [tcl::mathfunc::min {*}$margins]
    report gm_db [tcl::mathfunc::min {*}$gains]
}
