cell oliro_kick {VDDA inout VSS inout EN in VREF in VGOOD in NBIAS in HOLD out}

# rail-good comparator
dev M1 sky130_fd_pr/nfet_01v8.sym {D SENSE G VGOOD S TAIL B VSS} {W 4 L 0.5 nf 1} {rail-good tap input, 0.5 um for offset}
dev M2 sky130_fd_pr/nfet_01v8.sym {D COMPARE G VREF S TAIL B VSS} {W 4 L 0.5 nf 1} {matches m1}
dev M3 sky130_fd_pr/pfet_01v8_lvt.sym {D SENSE G SENSE S VDDA B VDDA} {W 4 L 1 nf 1} {lvt keeps the pair saturated at 1.62 v cold}
dev M4 sky130_fd_pr/pfet_01v8_lvt.sym {D COMPARE G SENSE S VDDA B VDDA} {W 4 L 1 nf 1} {matches m3}
dev M5 sky130_fd_pr/nfet_01v8.sym {D SOURCE G NBIAS S VSS B VSS} {W 2 L 1 nf 1} {10 ua tail}
dev M6 sky130_fd_pr/nfet_01v8.sym {D TAIL G ARM S SOURCE B VSS} {W 1 L 0.15 nf 1} {tail off once released}

# second stage, full swing
dev M7 sky130_fd_pr/pfet_01v8_lvt.sym {D LOW G COMPARE S VDDA B VDDA} {W 4 L 0.5 nf 1} {about twice m4, balances the sink near the trip point}
dev M8 sky130_fd_pr/nfet_01v8.sym {D SINK G NBIAS S VSS B VSS} {W 2 L 1 nf 1} {10 ua sink}
dev M9 sky130_fd_pr/nfet_01v8.sym {D LOW G ARM S SINK B VSS} {W 1 L 0.15 nf 1} {sink off once released}

# park the comparator so it draws nothing when idle
dev M10 sky130_fd_pr/nfet_01v8.sym {D COMPARE G EN_N S VSS B VSS} {W 0.42 L 0.15 nf 1} {while disabled, turns m7 on so good stays low}
dev M11 sky130_fd_pr/pfet_01v8.sym {D COMPARE G HOLD S VDDA B VDDA} {W 0.84 L 0.15 nf 1} {once released, turns m7 off}
dev M12 sky130_fd_pr/nfet_01v8.sym {D LOW G DONE S VSS B VSS} {W 0.42 L 0.15 nf 1} {once released, keeps good asserted with no current}

# enable inverter
dev M13 sky130_fd_pr/nfet_01v8.sym {D EN_N G EN S VSS B VSS} {W 0.42 L 0.15 nf 1} {minimum logic}
dev M14 sky130_fd_pr/pfet_01v8.sym {D EN_N G EN S VDDA B VDDA} {W 0.84 L 0.15 nf 1} {twice the nfet}

# good
dev M15 sky130_fd_pr/nfet_01v8.sym {D GOOD G LOW S VSS B VSS} {W 0.42 L 0.15 nf 1} {minimum logic}
dev M16 sky130_fd_pr/pfet_01v8.sym {D GOOD G LOW S VDDA B VDDA} {W 0.84 L 0.15 nf 1} {twice the nfet}

# release latch
# good sets it and en low resets it. reset wins, so hold rises as soon as en falls.
dev M17 sky130_fd_pr/nfet_01v8.sym {D DONE G EN_N S VSS B VSS} {W 0.42 L 0.15 nf 1} {minimum logic}
dev M18 sky130_fd_pr/nfet_01v8.sym {D DONE G DONE_N S VSS B VSS} {W 0.42 L 0.15 nf 1} {minimum logic}
dev M19 sky130_fd_pr/pfet_01v8.sym {D STACK1 G EN_N S VDDA B VDDA} {W 1 L 0.15 nf 1} {two in series, wider than the nfets}
dev M20 sky130_fd_pr/pfet_01v8.sym {D DONE G DONE_N S STACK1 B VDDA} {W 1 L 0.15 nf 1} {two in series, wider than the nfets}
dev M21 sky130_fd_pr/nfet_01v8.sym {D DONE_N G GOOD S VSS B VSS} {W 0.42 L 0.15 nf 1} {minimum logic}
dev M22 sky130_fd_pr/nfet_01v8.sym {D DONE_N G DONE S VSS B VSS} {W 0.42 L 0.15 nf 1} {minimum logic}
dev M23 sky130_fd_pr/pfet_01v8.sym {D STACK2 G GOOD S VDDA B VDDA} {W 1 L 0.15 nf 1} {two in series, wider than the nfets}
dev M24 sky130_fd_pr/pfet_01v8.sym {D DONE_N G DONE S STACK2 B VDDA} {W 1 L 0.15 nf 1} {two in series, wider than the nfets}

# arm, high while enabled and not released
dev M25 sky130_fd_pr/nfet_01v8.sym {D ARM G EN_N S VSS B VSS} {W 0.42 L 0.15 nf 1} {minimum logic}
dev M26 sky130_fd_pr/nfet_01v8.sym {D ARM G DONE S VSS B VSS} {W 0.42 L 0.15 nf 1} {minimum logic}
dev M27 sky130_fd_pr/pfet_01v8.sym {D STACK3 G EN_N S VDDA B VDDA} {W 1 L 0.15 nf 1} {two in series, wider than the nfets}
dev M28 sky130_fd_pr/pfet_01v8.sym {D ARM G DONE S STACK3 B VDDA} {W 1 L 0.15 nf 1} {two in series, wider than the nfets}

# hold driver
dev M29 sky130_fd_pr/nfet_01v8.sym {D HOLD G DONE S VSS B VSS} {W 2 L 0.15 nf 1} {drives the ring hold devices and the ldo boost switch}
dev M30 sky130_fd_pr/pfet_01v8.sym {D HOLD G DONE S VDDA B VDDA} {W 4 L 0.15 nf 1} {twice m29}
