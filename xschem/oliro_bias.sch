v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {twice m5 for a
balanced edge} 230 96 0 1 0.2 0.2 {}
T {minimum, drives
two gates} 230 216 0 1 0.2 0.2 {}
T {lvt, on with the diode's 0.9 v
at its source at ss_cold} 690 36 0 1 0.2 0.2 {}
T {holds every mirror
off while disabled} 530 286 0 0 0.2 0.2 {}
T {nbias unit, 10 ua
in 2 um at l 1} 790 226 0 0 0.2 0.2 {}
T {the enable switch is an nmos in series with the diode, so the
pin draws nothing while disabled and its drop adds to the pin
voltage only, not to nbias. a pmos would not do, because the
idle pin rises to the source's compliance above vdda and would
forward-bias a pmos drain into its well.} 100 380 0 0 0.2 0.2 {}
N 100 0 320 0 {lab=VDDA}
N 320 0 320 50 {lab=VDDA}
N 100 140 240 140 {lab=EN}
N 240 80 240 140 {lab=EN}
N 240 140 240 200 {lab=EN}
N 240 80 280 80 {lab=EN}
N 240 200 280 200 {lab=EN}
N 320 110 320 140 {lab=EN_N}
N 320 140 320 170 {lab=EN_N}
N 320 140 390 140 {lab=EN_N}
N 390 140 440 140 {lab=EN_N}
N 440 140 440 240 {lab=EN_N}
N 440 240 480 240 {lab=EN_N}
N 640 120 680 120 {lab=EN}
N 720 90 720 40 {lab=IBIAS}
N 720 40 860 40 {lab=IBIAS}
N 720 150 720 180 {lab=NBIAS}
N 720 180 720 210 {lab=NBIAS}
N 520 180 720 180 {lab=NBIAS}
N 520 180 520 210 {lab=NBIAS}
N 720 180 780 180 {lab=NBIAS}
N 780 180 780 240 {lab=NBIAS}
N 780 240 760 240 {lab=NBIAS}
N 780 180 860 180 {lab=NBIAS}
N 320 230 320 340 {lab=VSS}
N 520 270 520 340 {lab=VSS}
N 720 270 720 340 {lab=VSS}
N 100 340 320 340 {lab=VSS}
N 320 340 520 340 {lab=VSS}
N 520 340 720 340 {lab=VSS}
N 320 80 360 80 {lab=VDDA}
N 320 200 360 200 {lab=VSS}
N 720 120 760 120 {lab=VSS}
N 520 240 560 240 {lab=VSS}
N 720 240 680 240 {lab=VSS}
C {iopin.sym} 100 0 0 1 {name=p_vdda lab=VDDA}
C {iopin.sym} 100 340 0 1 {name=p_vss lab=VSS}
C {ipin.sym} 100 140 0 0 {name=p_en lab=EN}
C {iopin.sym} 860 40 0 0 {name=p_ibias lab=IBIAS}
C {opin.sym} 860 180 0 0 {name=p_nbias lab=NBIAS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 120 0 0 {name=M2 W=2 L=0.15 nf=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 500 240 0 0 {name=M4 W=1 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 740 240 0 1 {name=M1 W=2 L=1 nf=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 300 200 0 0 {name=M5 W=0.42 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 300 80 0 0 {name=M6 W=0.84 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_wire.sym} 390 140 0 0 {name=l_en_n lab=EN_N}
C {lab_pin.sym} 640 120 0 0 {name=l_en lab=EN}
C {lab_pin.sym} 360 80 0 1 {name=l_m6_body lab=VDDA}
C {lab_pin.sym} 360 200 0 1 {name=l_m5_body lab=VSS}
C {lab_pin.sym} 760 120 0 1 {name=l_m2_body lab=VSS}
C {lab_pin.sym} 560 240 0 1 {name=l_m4_body lab=VSS}
C {lab_pin.sym} 680 240 0 0 {name=l_m1_body lab=VSS}
