cell oliro_cell {VRING inout VSS inout INP in INN in SECP in SECN in PD in SB in OUTP out OUTN out}

# primary pair
dev M1 sky130_fd_pr/nfet_01v8.sym {D OUTN G INP S tail B VSS} {W 1 L 0.15 nf 1} {small, so the latch holds until the secondary helps}
dev M2 sky130_fd_pr/nfet_01v8.sym {D OUTP G INN S tail B VSS} {W 1 L 0.15 nf 1} {matches m1}

# pull-down
dev M9 sky130_fd_pr/nfet_01v8_lvt.sym {D tail G PD S VSS B VSS} {W 8 L 1 nf 1} {long l narrows the corner spread at low vtune}

# latch
dev M5 sky130_fd_pr/pfet_01v8.sym {D OUTN G OUTP S VRING B VRING} {W 4 L 0.15 nf 1} {standard vt, leaks far less than lvt at ff_hot}
dev M6 sky130_fd_pr/pfet_01v8.sym {D OUTP G OUTN S VRING B VRING} {W 4 L 0.15 nf 1} {matches m5}

# secondary path
dev M7 sky130_fd_pr/pfet_01v8_lvt.sym {D stackn G SB S VRING B VRING} {W 4 L 0.35 nf 1} {four times the sb diode in oliro_tune}
dev M8 sky130_fd_pr/pfet_01v8_lvt.sym {D stackp G SB S VRING B VRING} {W 4 L 0.35 nf 1} {matches m7}
dev M3 sky130_fd_pr/pfet_01v8_lvt.sym {D OUTN G SECP S stackn B VRING} {W 3 L 0.5 nf 1} {l 0.5 keeps off leakage below the low-range pull-down}
dev M4 sky130_fd_pr/pfet_01v8_lvt.sym {D OUTP G SECN S stackp B VRING} {W 3 L 0.5 nf 1} {matches m3}
