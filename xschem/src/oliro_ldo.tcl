cell oliro_ldo {VDDA inout VSS inout EN in HOLD in VREF in NBIAS in VRING out SENSE in VGOOD out}

# error amplifier
dev M1 sky130_fd_pr/nfet_01v8.sym {D MIRROR G FB S TAIL B VSS} {W 8 L 0.5 nf 2} {feedback input, near weak inversion for gm}
dev M2 sky130_fd_pr/nfet_01v8.sym {D GATE G VREF S TAIL B VSS} {W 8 L 0.5 nf 2} {matches m1}
dev M3 sky130_fd_pr/pfet_01v8_lvt.sym {D MIRROR G MIRROR S VDDA B VDDA} {W 24 L 1 nf 4} {wide so the pass gate can rise within 0.1 v of vdda at ff_hot}
dev M4 sky130_fd_pr/pfet_01v8_lvt.sym {D GATE G MIRROR S VDDA B VDDA} {W 24 L 1 nf 4} {matches m3}

# tail and start-up boost
dev M5 sky130_fd_pr/nfet_01v8.sym {D SOURCE G NBIAS S VSS B VSS} {W 8 L 1 nf 1} {40 ua tail, four nbias units, for loop gain at 1 mhz}
dev M6 sky130_fd_pr/nfet_01v8.sym {D TAIL G EN S SOURCE B VSS} {W 1 L 0.15 nf 1} {tail switch, small drop}
dev M7 sky130_fd_pr/nfet_01v8.sym {D BOOST G NBIAS S VSS B VSS} {W 12 L 1 nf 2} {60 ua boost, six units, for slew while hold is asserted}
dev M8 sky130_fd_pr/nfet_01v8.sym {D TAIL G HOLD S BOOST B VSS} {W 2 L 0.15 nf 1} {boost switch, 60 ua at small drop}

# pass device and compensation
dev M9 sky130_fd_pr/pfet_01v8_lvt.sym {D VRING G GATE S VDDA B VDDA} {W 200 L 0.5 nf 20} {540 ua with 0.15 v to spare at 1.62 v ss_cold, no larger because of ff_hot leakage}
dev R1 sky130_fd_pr/res_high_po.sym {P GATE M ZERO B VSS} {W 0.69 L 3} {about 1.9 kohm. above the zero the loop gain flattens near gm1 times r1, which must stay well below unity at heavy load}
dev C1 sky130_fd_pr/cap_mim_m3_1.sym {c0 ZERO c1 VRING} {W 30 L 30 MF 1} {miller capacitor, 1.8 pf for 20 mhz and up with a 40 ua tail}

# minimum load
# the ring draws almost nothing at the cold low-range bottom, and once 1/gm
# of the pass device exceeds r1 the nulling zero moves into the right half
# plane and takes the phase margin with it
dev M21 sky130_fd_pr/nfet_01v8.sym {D VRING G NBIAS S VSS B VSS} {W 8 L 1 nf 1} {40 ua, four nbias units}

# feedback divider
# its top is a port, tied to vring at the top level, so that the loop can be
# opened where a low source impedance drives a high load
dev R2 sky130_fd_pr/res_high_po.sym {P SENSE M VGOOD B VSS} {W 0.69 L 4.092} {vgood crosses vref at 95 % of 1.3 v}
dev R3 sky130_fd_pr/res_high_po.sym {P VGOOD M FB B VSS} {W 0.69 L 7.812} {fb crosses vref at 1.3 v}
dev R4 sky130_fd_pr/res_high_po.sym {P FB M DIVIDER1 B VSS} {W 0.69 L 41.29} {20 kohm segment, 87 kohm and 15 ua in all}
dev R5 sky130_fd_pr/res_high_po.sym {P DIVIDER1 M DIVIDER2 B VSS} {W 0.69 L 41.29} {as r4}
dev R6 sky130_fd_pr/res_high_po.sym {P DIVIDER2 M DIVIDER3 B VSS} {W 0.69 L 41.29} {as r4}
dev R7 sky130_fd_pr/res_high_po.sym {P DIVIDER3 M VSS B VSS} {W 0.69 L 41.29} {as r4}

# power down
dev M10 sky130_fd_pr/pfet_01v8_lvt.sym {D GATE G EN S VDDA B VDDA} {W 1 L 0.35 nf 1} {parks the pass gate at vdda, only gate load to move}
dev M11 sky130_fd_pr/nfet_01v8.sym {D VRING G DISCHARGE S VSS B VSS} {W 2 L 0.15 nf 1} {discharges the rail in about 25 ns}
dev M12 sky130_fd_pr/nfet_01v8.sym {D EN_N G EN S VSS B VSS} {W 0.42 L 0.15 nf 1} {minimum logic}
dev M13 sky130_fd_pr/pfet_01v8.sym {D EN_N G EN S VDDA B VDDA} {W 0.84 L 0.15 nf 1} {twice the nfet}

# rail release
# the rail stays clamped after en rises until the pass device conducts,
# because the miller capacitor carries the gate's first fall onto a floating
# rail and takes it below ground. en low resets the latch, and hold low sets
# it too, so an operating point with hold low has a single solution.
dev M14 sky130_fd_pr/pfet_01v8_lvt.sym {D RELEASE G GATE S VDDA B VDDA} {W 1 L 0.5 nf 1} {1/200 of m9, trips near 120 ua of pass current}
dev M15 sky130_fd_pr/nfet_01v8.sym {D RELEASE G NBIAS S VSS B VSS} {W 0.5 L 4 nf 1} {0.6 ua, keeps release low until m14 conducts}
dev M16 sky130_fd_pr/nfet_01v8.sym {D RELEASE G EN_N S VSS B VSS} {W 1 L 0.15 nf 1} {reset, stronger than m14 and m17}
dev M17 sky130_fd_pr/pfet_01v8.sym {D RELEASE G DISCHARGE S VDDA B VDDA} {W 0.42 L 1 nf 1} {weak, holds the release at light load}
dev M18 sky130_fd_pr/nfet_01v8.sym {D DISCHARGE G RELEASE S VSS B VSS} {W 0.42 L 0.15 nf 1} {minimum logic}
dev M19 sky130_fd_pr/pfet_01v8.sym {D DISCHARGE G RELEASE S VDDA B VDDA} {W 0.84 L 0.15 nf 1} {twice the nfet}
dev M20 sky130_fd_pr/pfet_01v8.sym {D RELEASE G HOLD S VDDA B VDDA} {W 0.42 L 0.15 nf 1} {weaker than m16}
