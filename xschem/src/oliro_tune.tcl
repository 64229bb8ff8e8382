cell oliro_tune {VDDA inout VRING inout VSS inout EN in RANGE in VTUNE in NBIAS in PD out SB out}

# range inverter
dev MI1 sky130_fd_pr/pfet_01v8.sym {D rangeb G RANGE S VDDA B VDDA} {W 1 L 0.15 nf 1} {drives three small gates}
dev MI2 sky130_fd_pr/nfet_01v8.sym {D rangeb G RANGE S VSS B VSS} {W 0.5 L 0.15 nf 1} {drives three small gates}

# range inverters on the ring rail, for the cascodes
dev MI3 sky130_fd_pr/pfet_01v8.sym {D rangeb_ring G RANGE S VRING B VRING} {W 1 L 0.15 nf 1} {two gate loads}
dev MI4 sky130_fd_pr/nfet_01v8.sym {D rangeb_ring G RANGE S VSS B VSS} {W 0.5 L 0.15 nf 1} {two gate loads}
dev MI5 sky130_fd_pr/pfet_01v8.sym {D range_ring G rangeb_ring S VRING B VRING} {W 1 L 0.15 nf 1} {one gate load}
dev MI6 sky130_fd_pr/nfet_01v8.sym {D range_ring G rangeb_ring S VSS B VSS} {W 0.5 L 0.15 nf 1} {one gate load}

# pd follows vtune in the low range
dev MP1 sky130_fd_pr/nfet_01v8_lvt.sym {D PD G rangeb S VTUNE B VSS} {W 1 L 0.15 nf 1} {lvt, a standard gate is nearly off near 0.9 V at ss_cold}
dev MP2 sky130_fd_pr/pfet_01v8_lvt.sym {D PD G RANGE S VTUNE B VDDA} {W 1 L 0.35 nf 1} {lvt for the same reason}

# pd parked at vring in the high range
dev MP3 sky130_fd_pr/nfet_01v8.sym {D PD G RANGE S VRING B VSS} {W 1 L 0.15 nf 1} {pd is gate load only}
dev MP4 sky130_fd_pr/pfet_01v8.sym {D PD G rangeb S VRING B VDDA} {W 1 L 0.15 nf 1} {passes vring fully}

# sb diode
dev MD sky130_fd_pr/pfet_01v8_lvt.sym {D SB G SB S VRING B VRING} {W 1 L 0.35 nf 1} {a quarter of m7 in each cell}
dev MEN sky130_fd_pr/nfet_01v8.sym {D SB G EN S sink B VSS} {W 2 L 0.15 nf 1} {switch, small drop at 16 uA}

# vtune mirror, high range
dev MRH sky130_fd_pr/nfet_01v8.sym {D sink G RANGE S high B VSS} {W 2 L 0.15 nf 1} {switch, small drop at 16 uA}
dev MT sky130_fd_pr/nfet_01v8.sym {D high G VTUNE S degen B VSS} {W 2 L 2 nf 1} {long l keeps the 0.4 V current well under the weak bias}
dev RT sky130_fd_pr/res_high_po.sym {P degen M VSS B VSS} {W 0.35 L 22} {about 20 kohm, 11 uA to 16 uA at 1.3 V over corners}

# floor, high range
dev MRF sky130_fd_pr/nfet_01v8.sym {D sink G range_ring S floor B VSS} {W 1 L 0.15 nf 1} {switch and cascode, gate on the ring rail so the floor does not follow vdda}
dev MF1 sky130_fd_pr/nfet_01v8.sym {D floor G NBIAS S VSS B VSS} {W 0.5 L 8 nf 1} {nbias unit, about 0.31 uA at 1/32 of the diode}
dev MF2 sky130_fd_pr/nfet_01v8.sym {D floor G NBIAS S VSS B VSS} {W 0.5 L 8 nf 1} {two units, so the 0.4 V end runs on a real secondary current}

# weak bias, low range
dev MRL sky130_fd_pr/nfet_01v8.sym {D sink G rangeb_ring S low B VSS} {W 1 L 0.15 nf 1} {switch and cascode, gate on the ring rail so the replica drain does not follow vdda}
dev MR sky130_fd_pr/nfet_01v8_lvt.sym {D low G VTUNE S weak B VSS} {W 0.5 L 1 nf 1} {1/16 of one m9, so a secondary branch never outruns the starved pull-down}
dev MW1 sky130_fd_pr/nfet_01v8.sym {D weak G NBIAS S VSS B VSS} {W 0.5 L 8 nf 1}
dev MW2 sky130_fd_pr/nfet_01v8.sym {D weak G NBIAS S VSS B VSS} {W 0.5 L 8 nf 1}
dev MW3 sky130_fd_pr/nfet_01v8.sym {D weak G NBIAS S VSS B VSS} {W 0.5 L 8 nf 1}
dev MW4 sky130_fd_pr/nfet_01v8.sym {D weak G NBIAS S VSS B VSS} {W 0.5 L 8 nf 1}
dev MW5 sky130_fd_pr/nfet_01v8.sym {D weak G NBIAS S VSS B VSS} {W 0.5 L 8 nf 1} {five units against the floor's two, overlap 1.29 at ss_cold}
