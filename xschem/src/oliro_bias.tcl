cell oliro_bias {VDDA inout VSS inout EN in IBIAS inout NBIAS out}

# enable switch, in series with the diode so the pin draws nothing while
# disabled. its drop adds to the pin voltage only, not to nbias. no pmos
# here, because the idle pin rises to the source's compliance above vdda
# and would forward-bias a pmos drain into its well.
dev M2 sky130_fd_pr/nfet_01v8_lvt.sym {D IBIAS G EN S NBIAS B VSS} {W 2 L 0.15 nf 1} {lvt, on with the diode's 0.9 v at its source at ss_cold}
dev M4 sky130_fd_pr/nfet_01v8.sym {D NBIAS G EN_N S VSS B VSS} {W 1 L 0.15 nf 1} {holds every mirror off while disabled}

# reference diode
dev M1 sky130_fd_pr/nfet_01v8.sym {D NBIAS G NBIAS S VSS B VSS} {W 2 L 1 nf 1} {nbias unit, 10 ua in 2 um at l 1}
dev M5 sky130_fd_pr/nfet_01v8.sym {D EN_N G EN S VSS B VSS} {W 0.42 L 0.15 nf 1} {minimum, drives two gates}
dev M6 sky130_fd_pr/pfet_01v8.sym {D EN_N G EN S VDDA B VDDA} {W 0.84 L 0.15 nf 1} {twice m5 for a balanced edge}
