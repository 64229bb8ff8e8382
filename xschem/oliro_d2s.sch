v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {input buffers on the ring rail} 120 -940 0 0 0.3 0.3 {}
T {they keep the amplifier's
vdda-dependent gate charge off the
ring, which otherwise pushes the
frequency by 1.5 %} 120 -900 0 0 0.2 0.2 {}
T {same load as the
ring's dummy
inverters} 320 -680 0 0 0.2 0.2 {}
T {as mb1} 230 -724 0 0 0.2 0.2 {}
T {as mb1} 230 -304 0 0 0.2 0.2 {}
T {as mb1} 230 -424 0 0 0.2 0.2 {}
T {self-biased complementary pair} 400 -940 0 0 0.3 0.3 {}
T {buffer load kept
small} 290 -300 0 0 0.2 0.2 {}
T {matches m1} 670 -304 0 0 0.2 0.2 {}
T {lvt because the
buffered inputs
stop at 1.3 v} 290 -580 0 0 0.2 0.2 {}
T {matches m3} 670 -424 0 0 0.2 0.2 {}
T {twice the pair, so the
tail barely limits the
pull-down} 560 -190 0 0 0.2 0.2 {}
T {bias sits near 1.2 v while amp
is low, so this tail is wide
to match rise to fall at
ss_cold} 560 -700 0 0 0.2 0.2 {}
T {as wide as m5 to add
little drop, cuts all
current while disabled} 560 -70 0 0 0.2 0.2 {}
T {minimum logic} 810 -4 0 0 0.2 0.2 {}
T {twice the nfet} 810 -124 0 0 0.2 0.2 {}
T {release gate and driver} 900 -940 0 0 0.3 0.3 {}
T {hold stays asserted from en until the ring
runs, so the amplifier biases up on en
while clk_out stays low through the kick} 900 -900 0 0 0.2 0.2 {}
T {small load on amp, trip
point near mid-rail with
m10 and m11} 850 -650 0 0 0.2 0.2 {}
T {holds gate high
and clk_out low
until release} 1150 -640 0 0 0.2 0.2 {}
T {series pair, equal gate
rise and fall with m8} 990 -304 0 0 0.2 0.2 {}
T {matches m10} 990 -184 0 0 0.2 0.2 {}
T {pulls 50 ff down well
inside a 300 mhz half
period} 1350 -304 0 0 0.2 0.2 {}
T {equal output rise and fall at ss_cold} 1350 -424 0 0 0.2 0.2 {}
T {wire load
estimate,
amplifier to
gate run} 790 -300 0 0 0.2 0.2 {}
T {wire load
estimate, tail
gate run} 300 -180 0 0 0.2 0.2 {}
T {wire load
estimate, gate
to driver run} 1170 -300 0 0 0.2 0.2 {}
N 180 -760 180 -640 {lab=INP}
N 220 -790 220 -760 {lab=VRING}
N 220 -640 220 -610 {lab=VSS}
N 220 -730 220 -670 {lab=bufn}
N 180 -460 180 -340 {lab=INN}
N 220 -490 220 -460 {lab=VRING}
N 220 -340 220 -310 {lab=VSS}
N 220 -430 220 -370 {lab=bufp}
N 60 -700 180 -700 {lab=INP}
N 60 -400 180 -400 {lab=INN}
N 220 -820 220 -790 {lab=VRING}
N 220 -610 220 -580 {lab=VSS}
N 220 -520 220 -490 {lab=VRING}
N 220 -310 220 -280 {lab=VSS}
N 220 -700 280 -700 {lab=bufn}
N 220 -400 380 -400 {lab=bufp}
N 380 -460 380 -400 {lab=bufp}
N 380 -400 380 -340 {lab=bufp}
N 620 -460 620 -400 {lab=bufn}
N 620 -400 620 -340 {lab=bufn}
N 420 -430 420 -370 {lab=bias}
N 420 -400 460 -400 {lab=bias}
N 660 -430 660 -370 {lab=amp}
N 420 -520 420 -490 {lab=ptail}
N 420 -520 540 -520 {lab=ptail}
N 540 -520 660 -520 {lab=ptail}
N 660 -520 660 -490 {lab=ptail}
N 540 -550 540 -520 {lab=ptail}
N 420 -310 420 -280 {lab=ntail}
N 420 -280 540 -280 {lab=ntail}
N 540 -280 660 -280 {lab=ntail}
N 660 -310 660 -280 {lab=ntail}
N 540 -280 540 -250 {lab=ntail}
N 540 -190 540 -130 {lab=foot}
N 540 -610 540 -580 {lab=VDDA}
N 540 -640 540 -610 {lab=VDDA}
N 460 -580 500 -580 {lab=bias}
N 460 -220 500 -220 {lab=bias}
N 420 -220 460 -220 {lab=bias}
N 460 -160 460 -140 {lab=VSS}
N 540 -100 540 -70 {lab=VSS}
N 540 -70 540 -40 {lab=VSS}
N 60 -130 480 -130 {lab=EN}
N 480 -130 480 -100 {lab=EN}
N 480 -100 500 -100 {lab=EN}
N 420 -460 520 -460 {lab=VDDA}
N 660 -460 760 -460 {lab=VDDA}
N 420 -340 520 -340 {lab=VSS}
N 660 -340 760 -340 {lab=VSS}
N 540 -220 640 -220 {lab=VSS}
N 660 -400 860 -400 {lab=amp}
N 860 -400 940 -400 {lab=amp}
N 940 -460 940 -400 {lab=amp}
N 940 -400 940 -340 {lab=amp}
N 860 -340 860 -320 {lab=VSS}
N 980 -430 980 -400 {lab=gate}
N 980 -400 980 -370 {lab=gate}
N 1180 -430 1180 -400 {lab=gate}
N 980 -400 1180 -400 {lab=gate}
N 1180 -400 1240 -400 {lab=gate}
N 1240 -400 1300 -400 {lab=gate}
N 980 -310 980 -250 {lab=stack}
N 1240 -340 1240 -320 {lab=VSS}
N 980 -490 980 -460 {lab=VDDA}
N 980 -520 980 -490 {lab=VDDA}
N 1180 -490 1180 -460 {lab=VDDA}
N 1180 -520 1180 -490 {lab=VDDA}
N 1340 -490 1340 -460 {lab=VDDA}
N 1340 -520 1340 -490 {lab=VDDA}
N 800 -190 800 -160 {lab=VDDA}
N 800 -220 800 -190 {lab=VDDA}
N 980 -220 980 -190 {lab=VSS}
N 980 -190 980 -160 {lab=VSS}
N 1340 -340 1340 -310 {lab=VSS}
N 1340 -310 1340 -280 {lab=VSS}
N 800 -40 800 -10 {lab=VSS}
N 800 -10 800 20 {lab=VSS}
N 980 -340 1080 -340 {lab=VSS}
N 1120 -460 1140 -460 {lab=run}
N 760 -160 760 -40 {lab=HOLD}
N 60 40 740 40 {lab=HOLD}
N 740 -100 740 40 {lab=HOLD}
N 740 -100 760 -100 {lab=HOLD}
N 800 -130 800 -70 {lab=run}
N 800 -100 900 -100 {lab=run}
N 900 -220 900 -100 {lab=run}
N 900 -220 940 -220 {lab=run}
N 1300 -460 1300 -400 {lab=gate}
N 1300 -400 1300 -340 {lab=gate}
N 1340 -430 1340 -400 {lab=CLK_OUT}
N 1340 -400 1340 -370 {lab=CLK_OUT}
N 1340 -400 1500 -400 {lab=CLK_OUT}
C {iopin.sym} 40 -860 0 1 {name=p_vdda lab=VDDA}
C {iopin.sym} 40 -830 0 1 {name=p_vring lab=VRING}
C {iopin.sym} 40 120 0 1 {name=p_vss lab=VSS}
C {ipin.sym} 60 -130 0 0 {name=p_en lab=EN}
C {ipin.sym} 60 40 0 0 {name=p_hold lab=HOLD}
C {ipin.sym} 60 -700 0 0 {name=p_inp lab=INP}
C {ipin.sym} 60 -400 0 0 {name=p_inn lab=INN}
C {opin.sym} 1500 -400 0 0 {name=p_clk_out lab=CLK_OUT}
C {sky130_fd_pr/nfet_01v8.sym} 200 -640 0 0 {name=MB1 W=1 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -760 0 0 {name=MB2 W=1 L=0.35 nf=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 200 -340 0 0 {name=MB3 W=1 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -460 0 0 {name=MB4 W=1 L=0.35 nf=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 -820 0 0 {name=l1 lab=VRING}
C {lab_pin.sym} 220 -580 0 0 {name=l2 lab=VSS}
C {lab_pin.sym} 220 -520 0 0 {name=l3 lab=VRING}
C {lab_pin.sym} 220 -280 0 0 {name=l4 lab=VSS}
C {lab_pin.sym} 280 -700 0 1 {name=l5 lab=bufn}
C {sky130_fd_pr/nfet_01v8.sym} 400 -340 0 0 {name=M1 W=1 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 640 -340 0 0 {name=M2 W=1 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -460 0 0 {name=M3 W=1 L=0.35 nf=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 640 -460 0 0 {name=M4 W=1 L=0.35 nf=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 520 -220 0 0 {name=M5 W=2 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 -580 0 0 {name=M6 W=8 L=0.35 nf=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 520 -100 0 0 {name=M7 W=2 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 780 -40 0 0 {name=M14 W=0.42 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 780 -160 0 0 {name=M15 W=0.84 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 960 -460 0 0 {name=M8 W=1 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1160 -460 0 0 {name=M9 W=1 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 960 -340 0 0 {name=M10 W=1 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 960 -220 0 0 {name=M11 W=1 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1320 -340 0 0 {name=M12 W=1.5 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1320 -460 0 0 {name=M13 W=4 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
C {capa.sym} 860 -370 0 1 {name=C1 value=1f}
C {capa.sym} 460 -190 0 1 {name=C2 value=1f}
C {capa.sym} 1240 -370 0 1 {name=C3 value=1f}
C {lab_pin.sym} 620 -400 0 0 {name=l6 lab=bufn}
C {lab_pin.sym} 460 -400 0 1 {name=l7 lab=bias}
C {lab_pin.sym} 540 -640 0 0 {name=l8 lab=VDDA}
C {lab_pin.sym} 460 -580 0 0 {name=l9 lab=bias}
C {lab_pin.sym} 420 -220 0 0 {name=l10 lab=bias}
C {lab_pin.sym} 460 -140 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 540 -40 0 0 {name=l12 lab=VSS}
C {lab_pin.sym} 520 -460 0 1 {name=l13 lab=VDDA}
C {lab_pin.sym} 760 -460 0 1 {name=l14 lab=VDDA}
C {lab_pin.sym} 520 -340 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 760 -340 0 1 {name=l16 lab=VSS}
C {lab_pin.sym} 640 -220 0 1 {name=l17 lab=VSS}
C {lab_pin.sym} 860 -320 0 0 {name=l18 lab=VSS}
C {lab_pin.sym} 1240 -320 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} 980 -520 0 0 {name=l20 lab=VDDA}
C {lab_pin.sym} 1180 -520 0 0 {name=l21 lab=VDDA}
C {lab_pin.sym} 1340 -520 0 0 {name=l22 lab=VDDA}
C {lab_pin.sym} 800 -220 0 0 {name=l23 lab=VDDA}
C {lab_pin.sym} 980 -160 0 0 {name=l24 lab=VSS}
C {lab_pin.sym} 1340 -280 0 0 {name=l25 lab=VSS}
C {lab_pin.sym} 800 20 0 0 {name=l26 lab=VSS}
C {lab_pin.sym} 1080 -340 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 1120 -460 0 0 {name=l28 lab=run}
C {lab_pin.sym} 900 -100 0 1 {name=l29 lab=run}
C {lab_wire.sym} 320 -400 0 0 {name=l30 lab=bufp}
C {lab_wire.sym} 640 -520 0 0 {name=l31 lab=ptail}
C {lab_wire.sym} 640 -280 0 0 {name=l32 lab=ntail}
C {lab_wire.sym} 540 -170 0 0 {name=l33 lab=foot}
C {lab_wire.sym} 820 -400 0 0 {name=l34 lab=amp}
C {lab_wire.sym} 1080 -400 0 0 {name=l35 lab=gate}
C {lab_wire.sym} 980 -280 0 0 {name=l36 lab=stack}
