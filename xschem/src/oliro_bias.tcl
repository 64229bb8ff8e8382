cell oliro_bias {VDDA inout VSS inout EN in IBIAS inout NBIAS out}

# reference diode
dev M1 sky130_fd_pr/nfet_01v8.sym {D IBIAS G IBIAS S VSS B VSS} {W 2 L 1 nf 1} {nbias unit, 10 ua in 2 um at l 1}

# enable
dev M2 sky130_fd_pr/nfet_01v8.sym {D IBIAS G EN S NBIAS B VSS} {W 1 L 0.15 nf 1} {gate net only, size sets the nbias rise time}
dev M3 sky130_fd_pr/pfet_01v8.sym {D IBIAS G EN_N S NBIAS B VDDA} {W 1 L 0.15 nf 1} {keeps the switch on at ss_cold where m2 has little overdrive}
dev M4 sky130_fd_pr/nfet_01v8.sym {D NBIAS G EN_N S VSS B VSS} {W 1 L 0.15 nf 1} {holds every mirror off while disabled}
dev M5 sky130_fd_pr/nfet_01v8.sym {D EN_N G EN S VSS B VSS} {W 0.42 L 0.15 nf 1} {minimum, drives two gates}
dev M6 sky130_fd_pr/pfet_01v8.sym {D EN_N G EN S VDDA B VDDA} {W 0.84 L 0.15 nf 1} {twice m5 for a balanced edge}
