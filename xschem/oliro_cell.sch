v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {four times the sb diode
in oliro_tune} 270 100 0 1 0.2 0.2 {}
T {l 0.5 keeps off leakage below
the low-range pull-down} 290 276 0 0 0.2 0.2 {}
T {standard vt, leaks far
less than lvt at ff_hot} 490 116 0 1 0.2 0.2 {}
T {matches m5} 730 116 0 0 0.2 0.2 {}
T {matches m7} 990 96 0 0 0.2 0.2 {}
T {matches m3} 990 256 0 0 0.2 0.2 {}
T {small, so the latch holds
until the secondary helps} 450 344 0 1 0.2 0.2 {}
T {matches m1} 770 416 0 0 0.2 0.2 {}
T {long l narrows the corner
spread at low vtune} 640 566 0 0 0.2 0.2 {}
N 100 0 280 0 {lab=VRING}
N 280 0 500 0 {lab=VRING}
N 500 0 720 0 {lab=VRING}
N 720 0 940 0 {lab=VRING}
N 280 0 280 50 {lab=VRING}
N 500 0 500 50 {lab=VRING}
N 720 0 720 50 {lab=VRING}
N 940 0 940 50 {lab=VRING}
N 280 110 280 160 {lab=stackn}
N 280 160 280 210 {lab=stackn}
N 940 110 940 160 {lab=stackp}
N 940 160 940 210 {lab=stackp}
N 280 270 280 330 {lab=OUTN}
N 280 330 390 330 {lab=OUTN}
N 390 330 500 330 {lab=OUTN}
N 500 110 500 180 {lab=OUTN}
N 500 180 500 330 {lab=OUTN}
N 500 330 500 370 {lab=OUTN}
N 940 270 940 330 {lab=OUTP}
N 720 330 940 330 {lab=OUTP}
N 940 330 1060 330 {lab=OUTP}
N 720 110 720 160 {lab=OUTP}
N 720 160 720 330 {lab=OUTP}
N 720 330 720 370 {lab=OUTP}
N 540 80 580 80 {lab=OUTP}
N 580 80 580 160 {lab=OUTP}
N 580 160 720 160 {lab=OUTP}
N 680 80 640 80 {lab=OUTN}
N 640 80 640 180 {lab=OUTN}
N 640 180 500 180 {lab=OUTN}
N 500 430 500 460 {lab=tail}
N 720 430 720 460 {lab=tail}
N 500 460 550 460 {lab=tail}
N 550 460 610 460 {lab=tail}
N 610 460 720 460 {lab=tail}
N 610 460 610 500 {lab=tail}
N 610 560 610 620 {lab=VSS}
N 100 620 610 620 {lab=VSS}
N 100 80 240 80 {lab=SB}
N 100 240 240 240 {lab=SECP}
N 100 400 460 400 {lab=INP}
N 100 530 570 530 {lab=PD}
N 980 80 1020 80 {lab=SB}
N 980 240 1020 240 {lab=SECN}
N 760 400 800 400 {lab=INN}
N 280 80 320 80 {lab=VRING}
N 280 240 320 240 {lab=VRING}
N 500 80 460 80 {lab=VRING}
N 720 80 760 80 {lab=VRING}
N 940 80 900 80 {lab=VRING}
N 940 240 900 240 {lab=VRING}
N 500 400 540 400 {lab=VSS}
N 720 400 680 400 {lab=VSS}
N 610 530 650 530 {lab=VSS}
C {iopin.sym} 100 0 0 1 {name=p_vring lab=VRING}
C {iopin.sym} 100 620 0 1 {name=p_vss lab=VSS}
C {ipin.sym} 100 400 0 0 {name=p_inp lab=INP}
C {ipin.sym} 100 440 0 0 {name=p_inn lab=INN}
C {ipin.sym} 100 240 0 0 {name=p_secp lab=SECP}
C {ipin.sym} 100 280 0 0 {name=p_secn lab=SECN}
C {ipin.sym} 100 530 0 0 {name=p_pd lab=PD}
C {ipin.sym} 100 80 0 0 {name=p_sb lab=SB}
C {opin.sym} 1060 330 0 0 {name=p_outp lab=OUTP}
C {opin.sym} 1060 370 0 0 {name=p_outn lab=OUTN}
C {sky130_fd_pr/nfet_01v8.sym} 480 400 0 0 {name=M1 W=1 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 740 400 0 1 {name=M2 W=1 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 590 530 0 0 {name=M9 W=8 L=1 nf=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 520 80 0 1 {name=M5 W=4 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 700 80 0 0 {name=M6 W=4 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 260 80 0 0 {name=M7 W=4 L=0.35 nf=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 960 80 0 1 {name=M8 W=4 L=0.35 nf=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 260 240 0 0 {name=M3 W=3 L=0.5 nf=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 960 240 0 1 {name=M4 W=3 L=0.5 nf=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_wire.sym} 280 160 0 0 {name=l_stackn lab=stackn}
C {lab_wire.sym} 940 160 0 1 {name=l_stackp lab=stackp}
C {lab_wire.sym} 390 330 0 0 {name=l_outn lab=OUTN}
C {lab_wire.sym} 550 460 0 0 {name=l_tail lab=tail}
C {lab_pin.sym} 1020 80 0 1 {name=l_sb lab=SB}
C {lab_pin.sym} 1020 240 0 1 {name=l_secn lab=SECN}
C {lab_pin.sym} 800 400 0 1 {name=l_inn lab=INN}
C {lab_pin.sym} 320 80 0 1 {name=l_m7_body lab=VRING}
C {lab_pin.sym} 320 240 0 1 {name=l_m3_body lab=VRING}
C {lab_pin.sym} 460 80 0 0 {name=l_m5_body lab=VRING}
C {lab_pin.sym} 760 80 0 1 {name=l_m6_body lab=VRING}
C {lab_pin.sym} 900 80 0 0 {name=l_m8_body lab=VRING}
C {lab_pin.sym} 900 240 0 0 {name=l_m4_body lab=VRING}
C {lab_pin.sym} 540 400 0 1 {name=l_m1_body lab=VSS}
C {lab_pin.sym} 680 400 0 0 {name=l_m2_body lab=VSS}
C {lab_pin.sym} 650 530 0 1 {name=l_m9_body lab=VSS}
