# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/ring_core.tcl
# every coordinate is in um, x along the row and y up from the ground rail

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc device {name generator params} {
    cellname create $name
    load $name -silent
    box values 0 0 0 0
    sky130::${generator}_draw [dict merge [sky130::${generator}_defaults] $params]
    save $name
}

proc place {name orient x y} {
    box values ${x}um ${y}um ${x}um ${y}um
    getcell $name $orient child 0 0
}

proc via1 {x y} {
    box values [expr {$x - 0.13}]um [expr {$y - 0.13}]um [expr {$x + 0.13}]um [expr {$y + 0.13}]um
    sky130::via1_draw
}

proc via2 {x y} {
    box values [expr {$x - 0.14}]um [expr {$y - 0.14}]um [expr {$x + 0.14}]um [expr {$y + 0.14}]um
    sky130::via2_draw
    rect m3 [expr {$x - 0.4}] [expr {$y - 0.17}] [expr {$x + 0.4}] [expr {$y + 0.17}]
    box values [expr {$x - 0.16}]um [expr {$y - 0.16}]um [expr {$x + 0.16}]um [expr {$y + 0.16}]um
    sky130::via3_draw
}

proc stub {x y1 y2} {
    rect m2 [expr {$x - 0.07}] [expr {min($y1, $y2)}] [expr {$x + 0.07}] [expr {max($y1, $y2)}]
}

proc tap {diffusion contact x1 y1 x2 y2} {
    rect $diffusion $x1 $y1 $x2 $y2
    rect li [expr {$x1 + 0.04}] [expr {$y1 + 0.04}] [expr {$x2 - 0.04}] [expr {$y2 - 0.04}]
    rect $contact [expr {$x1 + 0.13}] [expr {$y1 + 0.13}] [expr {$x2 - 0.13}] [expr {$y2 - 0.13}]
}

proc pin {name layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make
}

file mkdir build/layout
cd build/layout

# devices
device ring_nfet_1 sky130_fd_pr__nfet_01v8 {w 1 l 0.15 guard 0 topc 1 botc 0}
device ring_nfet_lvt_8 sky130_fd_pr__nfet_01v8_lvt {w 8 l 1 guard 0 topc 1 botc 1}
device ring_pfet_4 sky130_fd_pr__pfet_01v8 {w 4 l 0.15 guard 0 topc 1 botc 0}
device ring_pfet_lvt_4 sky130_fd_pr__pfet_01v8_lvt {w 4 l 0.35 guard 0 topc 1 botc 0}
device ring_pfet_lvt_3 sky130_fd_pr__pfet_01v8_lvt {w 3 l 0.5 guard 0 topc 1 botc 0}
device ring_pfet_lvt_1 sky130_fd_pr__pfet_01v8_lvt {w 1 l 0.35 guard 0 topc 1 botc 0}

cellname create oliro_ring
load oliro_ring -silent
box values 0 0 0 0

# rows and the phase bus
set pd_y 2.0
set nmos_y 3.6
set bus_bottom 4.4
set track_pitch 0.7
set track_width 0.3
set bus_top [expr {$bus_bottom + 8 * $track_pitch + 0.1}]
set pmos_y [expr {$bus_top + 1.4}]
set stack_y [expr {$bus_top + 3.0}]
set rail_y [expr {$bus_top + 4.3}]
set tier 4.8
set pitch 12.0
set first 13.3
set left 0.0
set phases {P1 N1 P2 N2 P3 N3 P4 N4}
set order {P1 P2 P3 P4 N1 N2 N3 N4}
foreach phase $order {
    set track($phase) [expr {$bus_bottom + 0.5 + $track_pitch * [lsearch $order $phase]}]
}

# every tap crosses the whole bus, so each connection carries the same metal
# whichever track it lands on
proc nmos_stub {x y phase} {
    global track bus_top
    via1 $x $y
    stub $x $y [expr {$bus_top - 0.25}]
    via2 $x $track($phase)
}

proc pmos_stub {x y phase} {
    global track bus_bottom
    via1 $x $y
    stub $x [expr {$bus_bottom + 0.25}] $y
    via2 $x $track($phase)
}

# half a ring cell, mirrored about the cell axis (side -1 draws the outn half)
proc cell_half {axis side input output other secondary hold} {
    global pd_y nmos_y pmos_y stack_y rail_y tier track
    set flip [expr {$side < 0 ? "" : "h"}]
    set outward [expr {$side < 0 ? "h" : ""}]
    proc at {offset} [list expr "$axis + $side * \$offset"]

    # primary device and its share of the pull-down
    place ring_nfet_1 90$flip [at 2.0] $nmos_y
    rect m1 [at 1.265] [expr {$nmos_y - 0.145}] [at 0.72] [expr {$nmos_y + 0.145}]
    rect m1 [at 2.4] [expr {$pd_y + 0.6}] [at 1.9] [expr {$nmos_y - 0.2}]
    nmos_stub [at 0.9] $nmos_y $input
    via1 [at 4.275] $pd_y

    # hold device, or its dummy, on the output
    place ring_nfet_1 90$outward [at 5.1] $nmos_y
    rect m1 [at 2.0] [expr {$nmos_y + 0.08}] [at 4.95] [expr {$nmos_y + 0.36}]
    rect m1 [at 4.6] 0.7 [at 5.3] [expr {$nmos_y - 0.2}]
    if {$hold eq "VSS"} {
        rect m1 [at 5.605] 0.7 [at 5.835] $nmos_y
    } else {
        rect m1 [at 5.605] 1.2 [at 5.835] $nmos_y
        pin $hold m1 [at 5.605] 1.2 [at 5.835] 1.5
    }

    # latch device
    place ring_pfet_4 270$flip [at 2.78] $pmos_y
    rect m1 [at 5.035] [expr {$pmos_y - 0.9}] [at 4.805] $pmos_y
    pmos_stub [at 4.92] [expr {$pmos_y - 0.75}] $other
    rect m1 [at 3.9] [expr {$pmos_y + 0.2}] [at 2.6] $rail_y

    # secondary device and its current source, one tier up
    set sy [expr {$pmos_y + $tier}]
    set ty [expr {$stack_y + $tier}]
    place ring_pfet_lvt_3 270$flip [at 2.78] $sy
    rect m1 [at 4.535] [expr {$sy - 1.0}] [at 4.305] $sy
    pmos_stub [at 4.42] [expr {$sy - 0.85}] $secondary
    place ring_pfet_lvt_4 270$flip [at 3.28] $ty
    rect m1 [at 3.9] [expr {$sy + 0.3}] [at 1.3] [expr {$ty - 0.3}]
    rect m1 [at 5.85] [expr {$ty - 0.155}] [at 5.305] [expr {$ty + 0.155}]
    via1 [at 5.65] $ty
    rect m1 [at 4.4] [expr {$ty + 0.3}] [at 2.0] [expr {$rail_y + $tier}]

    # output spine from the primary drain to the secondary drain
    foreach y [list [expr {$nmos_y + 0.22}] [expr {$pmos_y - 0.22}] [expr {$sy - 0.395}]] {
        via1 [at 2.1] $y
    }
    stub [at 2.1] [expr {$nmos_y + 0.22}] [expr {$sy - 0.395}]
    via2 [at 2.1] $track($output)
}

proc cell {axis inp inn outp outn secp secn {hold VSS}} {
    global pd_y nmos_y
    place ring_nfet_lvt_8 90 $axis $pd_y
    rect m1 [expr {$axis - 3.8}] 0.7 [expr {$axis + 3.8}] [expr {$pd_y - 0.6}]
    cell_half $axis -1 $inp $outn $outp $secp VSS
    cell_half $axis 1 $inn $outp $outn $secn $hold
}

# ring cells, wrap-around pairs crossed at their taps on the bus
set axes {}
foreach i {0 1 2 3} {lappend axes [expr {$first + $i * $pitch}]}
cell [lindex $axes 0] N4 P4 P1 N1 N3 P3 HOLD
cell [lindex $axes 1] P1 N1 P2 N2 N4 P4
cell [lindex $axes 2] P2 N2 P3 N3 P1 N1
cell [lindex $axes 3] P3 N3 P4 N4 P2 N2
set core_end [expr {[lindex $axes 3] + $pitch / 2}]
set bus_left [expr {$first - 5.2}]
set bus_right [expr {$core_end + 9.5}]
set right [expr {$core_end + 11.8}]

# converter input copies at the right end, one gate stub for each pair
set gate_y 2.6
set x [expr {$core_end + 1.0}]
foreach phase [lrange $phases 0 5] {
    place ring_nfet_1 0 $x $gate_y
    rect m1 [expr {$x - 0.335}] 0.7 [expr {$x - 0.105}] [expr {$gate_y - 0.6}]
    rect m1 [expr {$x - 0.145}] [expr {$gate_y + 0.505}] [expr {$x + 0.145}] [expr {$gate_y + 1.0}]
    via1 $x [expr {$gate_y + 0.85}]
    place ring_pfet_lvt_1 180 $x $pmos_y
    rect m1 [expr {$x - 0.435}] [expr {$pmos_y + 0.6}] [expr {$x - 0.205}] $rail_y
    rect m1 [expr {$x - 0.145}] [expr {$pmos_y - 1.0}] [expr {$x + 0.145}] [expr {$pmos_y - 0.525}]
    via1 $x [expr {$pmos_y - 0.85}]
    stub $x [expr {$gate_y + 0.85}] [expr {$pmos_y - 0.85}]
    via2 $x $track($phase)

    via1 [expr {$x + 0.25}] [expr {$gate_y + 0.15}]
    via1 [expr {$x + 0.32}] [expr {$pmos_y + 0.4}]
    rect m2 [expr {$x + 0.12}] [expr {$gate_y + 0.02}] [expr {$x + 0.85}] [expr {$gate_y + 0.28}]
    rect m2 [expr {$x + 0.19}] [expr {$pmos_y + 0.27}] [expr {$x + 0.85}] [expr {$pmos_y + 0.53}]
    stub [expr {$x + 0.75}] [expr {$gate_y + 0.02}] [expr {$pmos_y + 0.53}]
    set x [expr {$x + 1.6}]
}

# shorted dummies at both row ends
proc dummy {name orient x y x1 y1 x2 y2} {
    place $name $orient $x $y
    rect m1 $x1 $y1 $x2 $y2
}

set x 4.0
set sy [expr {$pmos_y + $tier}]
set ty [expr {$stack_y + $tier}]
dummy ring_nfet_1 90 [expr {$x + 1.6}] $nmos_y [expr {$x + 0.75}] 0.7 [expr {$x + 2.45}] [expr {$nmos_y + 0.45}]
dummy ring_pfet_4 270 $x $pmos_y [expr {$x - 2.6}] [expr {$pmos_y - 0.45}] [expr {$x + 2.6}] $rail_y
dummy ring_pfet_lvt_3 270 $x $sy [expr {$x - 2.6}] [expr {$sy - 0.5}] [expr {$x + 2.6}] [expr {$ty + 0.45}]
dummy ring_pfet_lvt_4 270 [expr {$x + 0.5}] $ty [expr {$x - 2.6}] [expr {$sy - 0.5}] [expr {$x + 2.6}] [expr {$rail_y + $tier}]

set x [expr {$core_end + 10.6}]
dummy ring_nfet_1 0 $x $gate_y [expr {$x - 0.45}] 0.7 [expr {$x + 0.45}] [expr {$gate_y + 0.85}]
dummy ring_pfet_lvt_1 180 $x $pmos_y [expr {$x - 0.5}] [expr {$pmos_y - 0.85}] [expr {$x + 0.5}] $rail_y

# phase bus
foreach phase $phases {
    set y1 [expr {$track($phase) - $track_width / 2}]
    set y2 [expr {$track($phase) + $track_width / 2}]
    rect m4 $bus_left $y1 $bus_right $y2
    pin $phase m4 $bus_left $y1 [expr {$bus_left + 0.4}] $y2
}

# pull-down and secondary bias lines
rect m2 [expr {$left + 0.5}] [expr {$pd_y - 0.15}] [expr {$core_end - 0.2}] [expr {$pd_y + 0.15}]
pin PD m2 [expr {$left + 0.5}] [expr {$pd_y - 0.15}] [expr {$left + 0.9}] [expr {$pd_y + 0.15}]
set sb_y [expr {$stack_y + $tier}]
set sb_left [expr {$first - 6.1}]
rect m2 $sb_left [expr {$sb_y - 0.15}] [expr {$core_end - 0.2}] [expr {$sb_y + 0.15}]
pin SB m2 $sb_left [expr {$sb_y - 0.15}] [expr {$sb_left + 0.4}] [expr {$sb_y + 0.15}]

# ring rail on the n-well taps of both tiers
set well_left 0.8
rect nwell $well_left [expr {$bus_top + 0.5}] [expr {$right - 1.0}] [expr {$rail_y + 0.9 + $tier}]
foreach y [list $rail_y [expr {$rail_y + $tier}]] {
    tap nsd nsc [expr {$well_left + 0.5}] [expr {$y - 0.4}] [expr {$right - 1.5}] [expr {$y + 0.4}]
    rect mcon [expr {$well_left + 0.7}] [expr {$y - 0.25}] [expr {$right - 1.7}] [expr {$y + 0.25}]
    rect m1 [expr {$well_left + 0.4}] [expr {$y - 0.45}] [expr {$right - 1.4}] [expr {$y + 0.45}]
}
rect m1 [expr {$well_left + 0.4}] [expr {$rail_y - 0.45}] [expr {$well_left + 1.0}] [expr {$rail_y + $tier + 0.45}]
pin VRING m1 [expr {$well_left + 0.4}] [expr {$rail_y - 0.45}] [expr {$well_left + 1.0}] [expr {$rail_y + 0.45}]

# guard ring, tied to ground along the bottom
set top [expr {$rail_y + 1.4 + $tier}]
tap psd psc [expr {$left - 0.8}] 0.0 [expr {$right + 0.8}] 0.6
tap psd psc [expr {$left - 0.8}] $top [expr {$right + 0.8}] [expr {$top + 0.6}]
tap psd psc [expr {$left - 0.8}] 0.0 [expr {$left - 0.2}] [expr {$top + 0.6}]
tap psd psc [expr {$right + 0.2}] 0.0 [expr {$right + 0.8}] [expr {$top + 0.6}]
rect mcon [expr {$left - 0.6}] 0.15 [expr {$right + 0.6}] 0.45
rect m1 [expr {$left - 0.8}] 0.0 [expr {$right + 0.8}] 0.7
pin VSS m1 [expr {$left - 0.8}] 0.0 [expr {$left}] 0.7

save oliro_ring
gds write oliro_ring.gds
quit -noprompt
