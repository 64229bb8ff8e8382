v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {oliro.sym} 0 0 0 0 {name=x1}
C {lab_pin.sym} 0 -100 0 0 {name=l1 lab=VDDA}
C {lab_pin.sym} 0 100 0 0 {name=l2 lab=VSS}
C {lab_pin.sym} -120 -60 0 0 {name=l3 lab=EN}
C {lab_pin.sym} -120 -30 0 0 {name=l4 lab=RANGE}
C {lab_pin.sym} -120 0 0 0 {name=l5 lab=VTUNE}
C {lab_pin.sym} -120 30 0 0 {name=l6 lab=VREF}
C {lab_pin.sym} -120 60 0 0 {name=l7 lab=IBIAS}
C {lab_pin.sym} 120 0 0 1 {name=l8 lab=CLK_OUT}
