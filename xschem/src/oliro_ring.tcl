cell oliro_ring {VRING inout VSS inout PD in SB in HOLD in P1 out N1 out P2 out N2 out P3 out N3 out P4 out N4 out}

# cells
dev X1 oliro_cell.sym {VRING VRING VSS VSS INP N4 INN P4 SECP N3 SECN P3 PD PD SB SB OUTP P1 OUTN N1} {} {primary and secondary wrap-around pairs crossed}
dev X2 oliro_cell.sym {VRING VRING VSS VSS INP P1 INN N1 SECP N4 SECN P4 PD PD SB SB OUTP P2 OUTN N2} {} {secondary wrap-around pair crossed}
dev X3 oliro_cell.sym {VRING VRING VSS VSS INP P2 INN N2 SECP P1 SECN N1 PD PD SB SB OUTP P3 OUTN N3} {} {}
dev X4 oliro_cell.sym {VRING VRING VSS VSS INP P3 INN N3 SECP P2 SECN N2 PD PD SB SB OUTP P4 OUTN N4} {} {}

# hold and its dummies
dev MH1 sky130_fd_pr/nfet_01v8.sym {D P1 G HOLD S VSS B VSS} {W 1 L 0.15 nf 1} {holds p1 low against the latch and secondary}
dev MH2 sky130_fd_pr/nfet_01v8.sym {D N1 G VSS S VSS B VSS} {W 1 L 0.15 nf 1} {matches the hold device}
dev MH3 sky130_fd_pr/nfet_01v8.sym {D P2 G VSS S VSS B VSS} {W 1 L 0.15 nf 1} {matches the hold device}
dev MH4 sky130_fd_pr/nfet_01v8.sym {D N2 G VSS S VSS B VSS} {W 1 L 0.15 nf 1} {matches the hold device}
dev MH5 sky130_fd_pr/nfet_01v8.sym {D P3 G VSS S VSS B VSS} {W 1 L 0.15 nf 1} {matches the hold device}
dev MH6 sky130_fd_pr/nfet_01v8.sym {D N3 G VSS S VSS B VSS} {W 1 L 0.15 nf 1} {matches the hold device}
dev MH7 sky130_fd_pr/nfet_01v8.sym {D P4 G VSS S VSS B VSS} {W 1 L 0.15 nf 1} {matches the hold device}
dev MH8 sky130_fd_pr/nfet_01v8.sym {D N4 G VSS S VSS B VSS} {W 1 L 0.15 nf 1} {matches the hold device}

# converter input copies
dev MLN1 sky130_fd_pr/nfet_01v8.sym {D dummy1 G P1 S VSS B VSS} {W 1 L 0.15 nf 1} {copy of the converter input buffer on p4 and n4}
dev MLN2 sky130_fd_pr/nfet_01v8.sym {D dummy2 G N1 S VSS B VSS} {W 1 L 0.15 nf 1} {copy of the converter input buffer on p4 and n4}
dev MLN3 sky130_fd_pr/nfet_01v8.sym {D dummy3 G P2 S VSS B VSS} {W 1 L 0.15 nf 1} {copy of the converter input buffer on p4 and n4}
dev MLN4 sky130_fd_pr/nfet_01v8.sym {D dummy4 G N2 S VSS B VSS} {W 1 L 0.15 nf 1} {copy of the converter input buffer on p4 and n4}
dev MLN5 sky130_fd_pr/nfet_01v8.sym {D dummy5 G P3 S VSS B VSS} {W 1 L 0.15 nf 1} {copy of the converter input buffer on p4 and n4}
dev MLN6 sky130_fd_pr/nfet_01v8.sym {D dummy6 G N3 S VSS B VSS} {W 1 L 0.15 nf 1} {copy of the converter input buffer on p4 and n4}
dev MLP1 sky130_fd_pr/pfet_01v8_lvt.sym {D dummy1 G P1 S VRING B VRING} {W 1 L 0.35 nf 1} {copy of the converter input buffer on p4 and n4}
dev MLP2 sky130_fd_pr/pfet_01v8_lvt.sym {D dummy2 G N1 S VRING B VRING} {W 1 L 0.35 nf 1} {copy of the converter input buffer on p4 and n4}
dev MLP3 sky130_fd_pr/pfet_01v8_lvt.sym {D dummy3 G P2 S VRING B VRING} {W 1 L 0.35 nf 1} {copy of the converter input buffer on p4 and n4}
dev MLP4 sky130_fd_pr/pfet_01v8_lvt.sym {D dummy4 G N2 S VRING B VRING} {W 1 L 0.35 nf 1} {copy of the converter input buffer on p4 and n4}
dev MLP5 sky130_fd_pr/pfet_01v8_lvt.sym {D dummy5 G P3 S VRING B VRING} {W 1 L 0.35 nf 1} {copy of the converter input buffer on p4 and n4}
dev MLP6 sky130_fd_pr/pfet_01v8_lvt.sym {D dummy6 G N3 S VRING B VRING} {W 1 L 0.35 nf 1} {copy of the converter input buffer on p4 and n4}
