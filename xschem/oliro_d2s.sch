v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {input latch on the ring rail} 120 -940 0 0 0.3 0.3 {}
T {it keeps the amplifier's
vdda-dependent gate charge off the
ring, which otherwise pushes the
frequency by 1.5 %} 120 -900 0 0 0.2 0.2 {}
T {same load as the
ring's dummy
inverters} 310 -690 0 0 0.2 0.2 {}
T {as mb1} 230 -724 0 0 0.2 0.2 {}
T {as mb1} 310 -390 0 0 0.2 0.2 {}
T {as mb1} 230 -424 0 0 0.2 0.2 {}
T {self-biased complementary pair} 600 -940 0 0 0.3 0.3 {}
T {buffer load kept
small} 490 -300 0 0 0.2 0.2 {}
T {matches m1} 870 -304 0 0 0.2 0.2 {}
T {lvt because the
buffered inputs
stop at 1.3 v} 490 -580 0 0 0.2 0.2 {}
T {matches m3} 870 -424 0 0 0.2 0.2 {}
T {twice the pair, so the
tail barely limits the
pull-down} 760 -190 0 0 0.2 0.2 {}
T {bias sits near 1.2 v while amp
is low, so this tail is wide
to match rise to fall at
ss_cold} 760 -700 0 0 0.2 0.2 {}
T {as wide as m5 to add
little drop, cuts all
current while disabled} 760 -70 0 0 0.2 0.2 {}
T {minimum logic} 1010 -4 0 0 0.2 0.2 {}
T {twice the nfet} 1010 -124 0 0 0.2 0.2 {}
T {release gate and driver} 1100 -940 0 0 0.3 0.3 {}
T {hold stays asserted from en until the ring
runs, so the amplifier biases up on en
while clk_out stays low through the kick} 1100 -900 0 0 0.2 0.2 {}
T {small load on amp, trip
point near mid-rail with
m10 and m11} 1050 -650 0 0 0.2 0.2 {}
T {holds gate high
and clk_out low
until release} 1350 -640 0 0 0.2 0.2 {}
T {series pair, equal gate
rise and fall with m8} 1190 -304 0 0 0.2 0.2 {}
T {matches m10} 1190 -184 0 0 0.2 0.2 {}
T {pulls 50 ff down well
inside a 300 mhz half
period} 1550 -304 0 0 0.2 0.2 {}
T {equal output rise and fall at ss_cold} 1550 -424 0 0 0.2 0.2 {}
T {wire load
estimate,
amplifier to
gate run} 990 -300 0 0 0.2 0.2 {}
T {wire load
estimate, tail
gate run} 500 -180 0 0 0.2 0.2 {}
T {wire load
estimate, gate
to driver run} 1370 -300 0 0 0.2 0.2 {}
T {three times the input
device, so each side falls
close behind the other's rise} 310 -620 0 0 0.2 0.2 {}
T {smallest lvt, little
load on the latch} 500 -780 0 0 0.2 0.2 {}
T {as mb5} 310 -320 0 0 0.2 0.2 {}
T {as mb6} 500 -480 0 0 0.2 0.2 {}
T {the nand pair holds while p4 and n4
are both high, for nanoseconds at the
low-range bottom at ff_hot, so clk_out
follows the later edge and does not
widen by that overlap} 40 -230 0 0 0.2 0.2 {}
N 220 -790 220 -760 {lab=VRING}
N 220 -490 220 -460 {lab=VRING}
N 60 -700 180 -700 {lab=INP}
N 60 -400 180 -400 {lab=INN}
N 220 -820 220 -790 {lab=VRING}
N 220 -520 220 -490 {lab=VRING}
N 220 -700 480 -700 {lab=bufn}
N 220 -400 580 -400 {lab=bufp}
N 580 -460 580 -400 {lab=bufp}
N 580 -400 580 -340 {lab=bufp}
N 820 -460 820 -400 {lab=bufn}
N 820 -400 820 -340 {lab=bufn}
N 620 -430 620 -370 {lab=bias}
N 620 -400 660 -400 {lab=bias}
N 860 -430 860 -370 {lab=amp}
N 620 -520 620 -490 {lab=ptail}
N 620 -520 740 -520 {lab=ptail}
N 740 -520 860 -520 {lab=ptail}
N 860 -520 860 -490 {lab=ptail}
N 740 -550 740 -520 {lab=ptail}
N 620 -310 620 -280 {lab=ntail}
N 620 -280 740 -280 {lab=ntail}
N 740 -280 860 -280 {lab=ntail}
N 860 -310 860 -280 {lab=ntail}
N 740 -280 740 -250 {lab=ntail}
N 740 -190 740 -130 {lab=foot}
N 740 -610 740 -580 {lab=VDDA}
N 740 -640 740 -610 {lab=VDDA}
N 660 -580 700 -580 {lab=bias}
N 660 -220 700 -220 {lab=bias}
N 620 -220 660 -220 {lab=bias}
N 660 -160 660 -140 {lab=VSS}
N 740 -100 740 -70 {lab=VSS}
N 740 -70 740 -40 {lab=VSS}
N 60 -130 680 -130 {lab=EN}
N 680 -130 680 -100 {lab=EN}
N 680 -100 700 -100 {lab=EN}
N 620 -460 720 -460 {lab=VDDA}
N 860 -460 960 -460 {lab=VDDA}
N 620 -340 720 -340 {lab=VSS}
N 860 -340 960 -340 {lab=VSS}
N 740 -220 840 -220 {lab=VSS}
N 860 -400 1060 -400 {lab=amp}
N 1060 -400 1140 -400 {lab=amp}
N 1140 -460 1140 -400 {lab=amp}
N 1140 -400 1140 -340 {lab=amp}
N 1060 -340 1060 -320 {lab=VSS}
N 1180 -430 1180 -400 {lab=gate}
N 1180 -400 1180 -370 {lab=gate}
N 1380 -430 1380 -400 {lab=gate}
N 1180 -400 1380 -400 {lab=gate}
N 1380 -400 1440 -400 {lab=gate}
N 1440 -400 1500 -400 {lab=gate}
N 1180 -310 1180 -250 {lab=stack}
N 1440 -340 1440 -320 {lab=VSS}
N 1180 -490 1180 -460 {lab=VDDA}
N 1180 -520 1180 -490 {lab=VDDA}
N 1380 -490 1380 -460 {lab=VDDA}
N 1380 -520 1380 -490 {lab=VDDA}
N 1540 -490 1540 -460 {lab=VDDA}
N 1540 -520 1540 -490 {lab=VDDA}
N 1000 -190 1000 -160 {lab=VDDA}
N 1000 -220 1000 -190 {lab=VDDA}
N 1180 -220 1180 -190 {lab=VSS}
N 1180 -190 1180 -160 {lab=VSS}
N 1540 -340 1540 -310 {lab=VSS}
N 1540 -310 1540 -280 {lab=VSS}
N 1000 -40 1000 -10 {lab=VSS}
N 1000 -10 1000 20 {lab=VSS}
N 1180 -340 1280 -340 {lab=VSS}
N 1320 -460 1340 -460 {lab=run}
N 960 -160 960 -40 {lab=HOLD}
N 60 40 940 40 {lab=HOLD}
N 940 -100 940 40 {lab=HOLD}
N 940 -100 960 -100 {lab=HOLD}
N 1000 -130 1000 -70 {lab=run}
N 1000 -100 1100 -100 {lab=run}
N 1100 -220 1100 -100 {lab=run}
N 1100 -220 1140 -220 {lab=run}
N 1500 -460 1500 -400 {lab=gate}
N 1500 -400 1500 -340 {lab=gate}
N 1540 -430 1540 -400 {lab=CLK_OUT}
N 1540 -400 1540 -370 {lab=CLK_OUT}
N 1540 -400 1700 -400 {lab=CLK_OUT}
N 180 -760 180 -670 {lab=INP}
N 220 -730 220 -700 {lab=bufn}
N 220 -790 400 -790 {lab=VRING}
N 400 -790 400 -760 {lab=VRING}
N 400 -730 400 -700 {lab=bufn}
N 220 -670 260 -670 {lab=VSS}
N 220 -640 220 -630 {lab=seriesn}
N 220 -600 220 -570 {lab=VSS}
N 220 -570 220 -550 {lab=VSS}
N 180 -460 180 -370 {lab=INN}
N 220 -430 220 -400 {lab=bufp}
N 220 -490 400 -490 {lab=VRING}
N 400 -490 400 -460 {lab=VRING}
N 400 -430 400 -400 {lab=bufp}
N 220 -370 260 -370 {lab=VSS}
N 220 -340 220 -330 {lab=seriesp}
N 220 -300 220 -270 {lab=VSS}
N 220 -270 220 -250 {lab=VSS}
C {iopin.sym} 40 -860 0 1 {name=p_vdda lab=VDDA}
C {iopin.sym} 40 -830 0 1 {name=p_vring lab=VRING}
C {iopin.sym} 40 120 0 1 {name=p_vss lab=VSS}
C {ipin.sym} 60 -130 0 0 {name=p_en lab=EN}
C {ipin.sym} 60 40 0 0 {name=p_hold lab=HOLD}
C {ipin.sym} 60 -700 0 0 {name=p_inp lab=INP}
C {ipin.sym} 60 -400 0 0 {name=p_inn lab=INN}
C {opin.sym} 1700 -400 0 0 {name=p_clk_out lab=CLK_OUT}
C {sky130_fd_pr/nfet_01v8.sym} 200 -670 0 0 {name=MB1 W=1 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -760 0 0 {name=MB2 W=1 L=0.35 nf=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 200 -370 0 0 {name=MB3 W=1 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -460 0 0 {name=MB4 W=1 L=0.35 nf=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 -820 0 0 {name=l1 lab=VRING}
C {lab_pin.sym} 220 -550 0 0 {name=l2 lab=VSS}
C {lab_pin.sym} 220 -520 0 0 {name=l3 lab=VRING}
C {lab_pin.sym} 220 -250 0 0 {name=l4 lab=VSS}
C {lab_pin.sym} 480 -700 0 1 {name=l5 lab=bufn}
C {sky130_fd_pr/nfet_01v8.sym} 600 -340 0 0 {name=M1 W=1 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 840 -340 0 0 {name=M2 W=1 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -460 0 0 {name=M3 W=1 L=0.35 nf=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 840 -460 0 0 {name=M4 W=1 L=0.35 nf=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 720 -220 0 0 {name=M5 W=2 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 -580 0 0 {name=M6 W=8 L=0.35 nf=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 720 -100 0 0 {name=M7 W=2 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 980 -40 0 0 {name=M14 W=0.42 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 980 -160 0 0 {name=M15 W=0.84 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1160 -460 0 0 {name=M8 W=1 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1360 -460 0 0 {name=M9 W=1 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1160 -340 0 0 {name=M10 W=1 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1160 -220 0 0 {name=M11 W=1 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1520 -340 0 0 {name=M12 W=1.5 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1520 -460 0 0 {name=M13 W=4 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
C {capa.sym} 1060 -370 0 1 {name=C1 value=1f}
C {capa.sym} 660 -190 0 1 {name=C2 value=1f}
C {capa.sym} 1440 -370 0 1 {name=C3 value=1f}
C {lab_pin.sym} 820 -400 0 0 {name=l6 lab=bufn}
C {lab_pin.sym} 660 -400 0 1 {name=l7 lab=bias}
C {lab_pin.sym} 740 -640 0 0 {name=l8 lab=VDDA}
C {lab_pin.sym} 660 -580 0 0 {name=l9 lab=bias}
C {lab_pin.sym} 620 -220 0 0 {name=l10 lab=bias}
C {lab_pin.sym} 660 -140 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 740 -40 0 0 {name=l12 lab=VSS}
C {lab_pin.sym} 720 -460 0 1 {name=l13 lab=VDDA}
C {lab_pin.sym} 960 -460 0 1 {name=l14 lab=VDDA}
C {lab_pin.sym} 720 -340 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 960 -340 0 1 {name=l16 lab=VSS}
C {lab_pin.sym} 840 -220 0 1 {name=l17 lab=VSS}
C {lab_pin.sym} 1060 -320 0 0 {name=l18 lab=VSS}
C {lab_pin.sym} 1440 -320 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} 1180 -520 0 0 {name=l20 lab=VDDA}
C {lab_pin.sym} 1380 -520 0 0 {name=l21 lab=VDDA}
C {lab_pin.sym} 1540 -520 0 0 {name=l22 lab=VDDA}
C {lab_pin.sym} 1000 -220 0 0 {name=l23 lab=VDDA}
C {lab_pin.sym} 1180 -160 0 0 {name=l24 lab=VSS}
C {lab_pin.sym} 1540 -280 0 0 {name=l25 lab=VSS}
C {lab_pin.sym} 1000 20 0 0 {name=l26 lab=VSS}
C {lab_pin.sym} 1280 -340 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 1320 -460 0 0 {name=l28 lab=run}
C {lab_pin.sym} 1100 -100 0 1 {name=l29 lab=run}
C {lab_wire.sym} 520 -400 0 0 {name=l30 lab=bufp}
C {lab_wire.sym} 840 -520 0 0 {name=l31 lab=ptail}
C {lab_wire.sym} 840 -280 0 0 {name=l32 lab=ntail}
C {lab_wire.sym} 740 -170 0 0 {name=l33 lab=foot}
C {lab_wire.sym} 1020 -400 0 0 {name=l34 lab=amp}
C {lab_wire.sym} 1280 -400 0 0 {name=l35 lab=gate}
C {lab_wire.sym} 1180 -280 0 0 {name=l36 lab=stack}
C {sky130_fd_pr/nfet_01v8.sym} 200 -600 0 0 {name=MB5 W=3 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 380 -760 0 0 {name=MB6 W=0.42 L=0.35 nf=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 200 -300 0 0 {name=MB7 W=3 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 380 -460 0 0 {name=MB8 W=0.42 L=0.35 nf=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 180 -600 0 0 {name=l37 lab=bufp}
C {lab_pin.sym} 360 -760 0 0 {name=l38 lab=bufp}
C {lab_pin.sym} 180 -300 0 0 {name=l39 lab=bufn}
C {lab_pin.sym} 360 -460 0 0 {name=l40 lab=bufn}
C {lab_pin.sym} 260 -670 0 1 {name=l41 lab=VSS}
C {lab_pin.sym} 260 -370 0 1 {name=l42 lab=VSS}
C {lab_wire.sym} 220 -635 0 0 {name=l43 lab=seriesn}
C {lab_wire.sym} 220 -335 0 0 {name=l44 lab=seriesp}
