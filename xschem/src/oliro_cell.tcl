cell oliro_cell {VRING inout VSS inout INP in INN in SECP in SECN in PD in SB in OUTP out OUTN out}

# primary pair
dev M1 sky130_fd_pr/nfet_01v8.sym {D OUTN G INP S tail B VSS} {W 2 L 0.15 nf 1} {}
dev M2 sky130_fd_pr/nfet_01v8.sym {D OUTP G INN S tail B VSS} {W 2 L 0.15 nf 1} {}

# pull-down
dev M9 sky130_fd_pr/nfet_01v8_lvt.sym {D tail G PD S VSS B VSS} {W 4 L 0.15 nf 1} {}

# latch
dev M5 sky130_fd_pr/pfet_01v8.sym {D OUTN G OUTP S VRING B VRING} {W 1 L 0.15 nf 1} {}
dev M6 sky130_fd_pr/pfet_01v8.sym {D OUTP G OUTN S VRING B VRING} {W 1 L 0.15 nf 1} {}

# secondary path
dev M7 sky130_fd_pr/pfet_01v8_lvt.sym {D secn G SB S VRING B VRING} {W 2 L 0.35 nf 1} {}
dev M8 sky130_fd_pr/pfet_01v8_lvt.sym {D secp G SB S VRING B VRING} {W 2 L 0.35 nf 1} {}
dev M3 sky130_fd_pr/pfet_01v8_lvt.sym {D OUTN G SECP S secn B VRING} {W 2 L 0.35 nf 1} {}
dev M4 sky130_fd_pr/pfet_01v8_lvt.sym {D OUTP G SECN S secp B VRING} {W 2 L 0.35 nf 1} {}
