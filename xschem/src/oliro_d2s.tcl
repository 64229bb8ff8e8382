cell oliro_d2s {VDDA inout VRING inout VSS inout EN in HOLD in INP in INN in CLK_OUT out}

# input buffers on the ring rail; they keep the amplifier's vdda-dependent
# gate charge off the ring, which otherwise pushes the frequency by 1.5 %
dev MB1 sky130_fd_pr/nfet_01v8.sym {D bufn G INP S VSS B VSS} {W 1 L 0.15 nf 1} {same load as the ring's dummy inverters}
dev MB2 sky130_fd_pr/pfet_01v8_lvt.sym {D bufn G INP S VRING B VRING} {W 1 L 0.35 nf 1} {as mb1}
dev MB3 sky130_fd_pr/nfet_01v8.sym {D bufp G INN S VSS B VSS} {W 1 L 0.15 nf 1} {as mb1}
dev MB4 sky130_fd_pr/pfet_01v8_lvt.sym {D bufp G INN S VRING B VRING} {W 1 L 0.35 nf 1} {as mb1}

# self-biased complementary pair
dev M1 sky130_fd_pr/nfet_01v8.sym {D bias G bufp S ntail B VSS} {W 1 L 0.15 nf 1} {buffer load kept small}
dev M2 sky130_fd_pr/nfet_01v8.sym {D amp G bufn S ntail B VSS} {W 1 L 0.15 nf 1} {matches m1}
dev M3 sky130_fd_pr/pfet_01v8_lvt.sym {D bias G bufp S ptail B VDDA} {W 1 L 0.35 nf 1} {lvt because the buffered inputs stop at 1.3 v}
dev M4 sky130_fd_pr/pfet_01v8_lvt.sym {D amp G bufn S ptail B VDDA} {W 1 L 0.35 nf 1} {matches m3}
dev M5 sky130_fd_pr/nfet_01v8.sym {D ntail G bias S foot B VSS} {W 2 L 0.15 nf 1} {twice the pair, so the tail barely limits the pull-down}
dev M6 sky130_fd_pr/pfet_01v8_lvt.sym {D ptail G bias S VDDA B VDDA} {W 8 L 0.35 nf 1} {bias sits near 1.2 v while amp is low, so this tail is wide to match rise to fall at ss_cold}
dev M7 sky130_fd_pr/nfet_01v8.sym {D foot G EN S VSS B VSS} {W 2 L 0.15 nf 1} {as wide as m5 to add little drop, cuts all current while disabled}

# release, low while hold is asserted
dev M14 sky130_fd_pr/nfet_01v8.sym {D run G HOLD S VSS B VSS} {W 0.42 L 0.15 nf 1} {minimum logic}
dev M15 sky130_fd_pr/pfet_01v8.sym {D run G HOLD S VDDA B VDDA} {W 0.84 L 0.15 nf 1} {twice the nfet}

# release gate and driver
# hold stays asserted from en until the ring runs, so the amplifier biases
# up on en while clk_out stays low through the kick
dev M8 sky130_fd_pr/pfet_01v8.sym {D gate G amp S VDDA B VDDA} {W 1 L 0.15 nf 1} {small load on amp, trip point near mid-rail with m10 and m11}
dev M9 sky130_fd_pr/pfet_01v8.sym {D gate G run S VDDA B VDDA} {W 1 L 0.15 nf 1} {holds gate high and clk_out low until release}
dev M10 sky130_fd_pr/nfet_01v8.sym {D gate G amp S stack B VSS} {W 1 L 0.15 nf 1} {series pair, equal gate rise and fall with m8}
dev M11 sky130_fd_pr/nfet_01v8.sym {D stack G run S VSS B VSS} {W 1 L 0.15 nf 1} {matches m10}
dev M12 sky130_fd_pr/nfet_01v8.sym {D CLK_OUT G gate S VSS B VSS} {W 1.5 L 0.15 nf 1} {pulls 50 ff down well inside a 300 mhz half period}
dev M13 sky130_fd_pr/pfet_01v8.sym {D CLK_OUT G gate S VDDA B VDDA} {W 4 L 0.15 nf 1} {equal output rise and fall at ss_cold}

# wire load estimates
dev C1 capa.sym {p amp m VSS} {value 1f} {estimate for the amplifier to gate run}
dev C2 capa.sym {p bias m VSS} {value 1f} {estimate for the tail gate run}
dev C3 capa.sym {p gate m VSS} {value 1f} {estimate for the gate to driver run}
