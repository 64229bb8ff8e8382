v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {error amplifier} 620 -960 0 0 0.3 0.3 {}
T {feedback input,
near weak
inversion for gm} 470 -612 0 0 0.2 0.2 {}
T {matches c1, so m4 copies the
ripple current of the miller
capacitor, and the rail need
not err to carry it} 450 -762 0 0 0.2 0.2 {}
T {matches m1} 1010 -588 0 0 0.2 0.2 {}
T {wide so the pass gate
can rise within 0.1 v of
vdda at ff_hot} 470 -880 0 0 0.2 0.2 {}
T {matches m3} 990 -724 0 0 0.2 0.2 {}
T {tail and start-up boost} 470 -540 0 0 0.3 0.3 {}
T {40 ua tail, four
nbias units, for
loop gain at 1 mhz} 480 -390 0 0 0.2 0.2 {}
T {tail switch,
small drop} 480 -490 0 0 0.2 0.2 {}
T {60 ua boost, six
units, for slew
while hold is
asserted} 1030 -362 0 0 0.2 0.2 {}
T {boost switch, 60
ua at small drop} 1030 -462 0 0 0.2 0.2 {}
T {pass device and compensation} 1150 -960 0 0 0.3 0.3 {}
T {540 ua with 0.15 v to
spare at 1.62 v ss_cold,
no larger because of
ff_hot leakage} 1730 -790 0 0 0.2 0.2 {}
T {about 1.9 kohm. above the zero
the loop gain flattens near
gm1 times r1, which must stay
well below unity at heavy load} 1290 -660 0 0 0.2 0.2 {}
T {miller capacitor, 1.8 pf
for 20 mhz and up with a
40 ua tail} 1290 -560 0 0 0.2 0.2 {}
T {minimum load} 1660 -600 0 0 0.3 0.3 {}
T {the ring draws almost nothing at the cold
low-range bottom, and once 1/gm of the pass device
exceeds r1 the nulling zero moves into the right
half plane and takes the phase margin with it} 1660 -570 0 0 0.2 0.2 {}
T {40 ua, four nbias units} 1710 -364 0 0 0.2 0.2 {}
T {feedback divider} 2120 -990 0 0 0.3 0.3 {}
T {its top is a port, tied to vring at the top level,
so that the loop can be opened where a low source
impedance drives a high load} 2120 -960 0 0 0.2 0.2 {}
T {vgood crosses vref at
95 % of 1.3 v} 2320 -828 0 0 0.2 0.2 {}
T {fb crosses vref at 1.3 v} 2320 -728 0 0 0.2 0.2 {}
T {20 kohm segment, 87
kohm and 15 ua in all} 2320 -628 0 0 0.2 0.2 {}
T {as r4} 2320 -528 0 0 0.2 0.2 {}
T {as r4} 2320 -428 0 0 0.2 0.2 {}
T {as r4} 2320 -328 0 0 0.2 0.2 {}
T {power down} 200 -960 0 0 0.3 0.3 {}
T {parks the pass gate at vdda,
only gate load to move} 1270 -850 0 0 0.2 0.2 {}
T {discharges the rail
in about 25 ns} 1990 -364 0 0 0.2 0.2 {}
T {minimum logic} 330 -604 0 0 0.2 0.2 {}
T {twice the nfet} 330 -724 0 0 0.2 0.2 {}
T {rail release} 700 -280 0 0 0.3 0.3 {}
T {the rail stays clamped after en rises until the pass
device conducts, because the miller capacitor
carries the gate's first fall onto a floating rail
and takes it below ground. en low resets the latch,
and hold low sets it too, so an operating point with
hold low has a single solution.} 700 -250 0 0 0.2 0.2 {}
T {1/200 of m9, trips near 120 ua
of pass current} 1130 -126 0 0 0.2 0.2 {}
T {0.6 ua, keeps release
low until m14 conducts} 1130 36 0 0 0.2 0.2 {}
T {reset, stronger than
m14 and m17} 1330 36 0 0 0.2 0.2 {}
T {weak, holds the release at
light load} 1510 -126 0 0 0.2 0.2 {}
T {minimum logic} 1750 36 0 0 0.2 0.2 {}
T {twice the nfet} 1750 -126 0 0 0.2 0.2 {}
T {weaker than m16} 1330 -126 0 0 0.2 0.2 {}
T {mirror preset} 160 -580 0 0 0.3 0.3 {}
T {switch, as m6} 290 -514 0 0 0.2 0.2 {}
T {30 ua, three
nbias units} 290 -424 0 0 0.2 0.2 {}
T {switch, as m22} 290 -304 0 0 0.2 0.2 {}
T {matches m23} 290 -214 0 0 0.2 0.2 {}
T {while hold is asserted, m23 keeps the
mirror near its working current. c2 would
otherwise sit at vdda, and the pair would
need 30 ns to pull it down after fb passes
vref while the rail overshoots. m25 takes
the same current from the gate, so the
pair sees no offset.} 160 -110 0 0 0.2 0.2 {}
N 720 -790 720 -760 {lab=VDDA}
N 720 -820 720 -790 {lab=VDDA}
N 980 -790 980 -760 {lab=VDDA}
N 980 -820 980 -790 {lab=VDDA}
N 760 -760 850 -760 {lab=MIRROR}
N 850 -760 940 -760 {lab=MIRROR}
N 720 -730 720 -690 {lab=MIRROR}
N 720 -690 720 -650 {lab=MIRROR}
N 720 -690 850 -690 {lab=MIRROR}
N 620 -690 720 -690 {lab=MIRROR}
N 620 -630 620 -600 {lab=VSS}
N 850 -760 850 -690 {lab=MIRROR}
N 980 -730 980 -690 {lab=GATE}
N 980 -690 980 -650 {lab=GATE}
N 720 -620 870 -620 {lab=VSS}
N 870 -620 980 -620 {lab=VSS}
N 720 -590 720 -560 {lab=TAIL}
N 720 -560 720 -510 {lab=TAIL}
N 980 -590 980 -560 {lab=TAIL}
N 980 -560 980 -510 {lab=TAIL}
N 720 -560 850 -560 {lab=TAIL}
N 850 -560 980 -560 {lab=TAIL}
N 660 -620 680 -620 {lab=FB}
N 1020 -620 1040 -620 {lab=VREF}
N 720 -450 720 -410 {lab=SOURCE}
N 980 -450 980 -410 {lab=BOOST}
N 720 -480 870 -480 {lab=VSS}
N 870 -480 980 -480 {lab=VSS}
N 720 -380 720 -350 {lab=VSS}
N 720 -350 720 -320 {lab=VSS}
N 980 -380 980 -350 {lab=VSS}
N 980 -350 980 -320 {lab=VSS}
N 660 -480 680 -480 {lab=EN}
N 1020 -480 1040 -480 {lab=HOLD}
N 660 -380 680 -380 {lab=NBIAS}
N 1020 -380 1040 -380 {lab=NBIAS}
N 980 -690 1100 -690 {lab=GATE}
N 1100 -690 1180 -690 {lab=GATE}
N 1180 -790 1180 -760 {lab=GATE}
N 1180 -760 1180 -690 {lab=GATE}
N 1180 -690 1180 -650 {lab=GATE}
N 1180 -760 1580 -760 {lab=GATE}
N 1180 -850 1180 -820 {lab=VDDA}
N 1180 -880 1180 -850 {lab=VDDA}
N 1120 -820 1140 -820 {lab=EN}
N 1180 -590 1180 -550 {lab=ZERO}
N 1140 -620 1160 -620 {lab=VSS}
N 1620 -790 1620 -760 {lab=VDDA}
N 1620 -820 1620 -790 {lab=VDDA}
N 1620 -730 1620 -460 {lab=VRING}
N 1180 -490 1180 -460 {lab=VRING}
N 1180 -460 1620 -460 {lab=VRING}
N 1620 -460 1700 -460 {lab=VRING}
N 1700 -460 1980 -460 {lab=VRING}
N 1980 -460 2080 -460 {lab=VRING}
N 1700 -460 1700 -430 {lab=VRING}
N 1980 -460 1980 -430 {lab=VRING}
N 1700 -400 1700 -370 {lab=VSS}
N 1700 -370 1700 -340 {lab=VSS}
N 1980 -400 1980 -370 {lab=VSS}
N 1980 -370 1980 -340 {lab=VSS}
N 1640 -400 1660 -400 {lab=NBIAS}
N 1920 -400 1940 -400 {lab=DISCHARGE}
N 2220 -860 2220 -830 {lab=SENSE}
N 2220 -770 2220 -750 {lab=VGOOD}
N 2220 -750 2220 -730 {lab=VGOOD}
N 2220 -750 2440 -750 {lab=VGOOD}
N 2220 -670 2220 -650 {lab=FB}
N 2220 -650 2220 -630 {lab=FB}
N 2220 -650 2280 -650 {lab=FB}
N 2220 -570 2220 -530 {lab=DIVIDER1}
N 2220 -470 2220 -430 {lab=DIVIDER2}
N 2220 -370 2220 -330 {lab=DIVIDER3}
N 2220 -270 2220 -240 {lab=VSS}
N 2220 -240 2220 -220 {lab=VSS}
N 2180 -800 2200 -800 {lab=VSS}
N 2180 -700 2200 -700 {lab=VSS}
N 2180 -600 2200 -600 {lab=VSS}
N 2180 -500 2200 -500 {lab=VSS}
N 2180 -400 2200 -400 {lab=VSS}
N 2180 -300 2200 -300 {lab=VSS}
N 2180 -800 2180 -700 {lab=VSS}
N 2180 -700 2180 -600 {lab=VSS}
N 2180 -600 2180 -500 {lab=VSS}
N 2180 -500 2180 -400 {lab=VSS}
N 2180 -400 2180 -300 {lab=VSS}
N 2180 -300 2180 -240 {lab=VSS}
N 2180 -240 2220 -240 {lab=VSS}
N 60 -700 280 -700 {lab=EN}
N 280 -760 280 -700 {lab=EN}
N 280 -700 280 -640 {lab=EN}
N 320 -730 320 -700 {lab=EN_N}
N 320 -700 320 -670 {lab=EN_N}
N 320 -700 360 -700 {lab=EN_N}
N 320 -790 320 -760 {lab=VDDA}
N 320 -820 320 -790 {lab=VDDA}
N 320 -640 320 -610 {lab=VSS}
N 320 -610 320 -580 {lab=VSS}
N 1120 -190 1120 -160 {lab=VDDA}
N 1120 -220 1120 -190 {lab=VDDA}
N 1320 -190 1320 -160 {lab=VDDA}
N 1320 -220 1320 -190 {lab=VDDA}
N 1500 -190 1500 -160 {lab=VDDA}
N 1500 -220 1500 -190 {lab=VDDA}
N 1740 -190 1740 -160 {lab=VDDA}
N 1740 -220 1740 -190 {lab=VDDA}
N 1120 0 1120 30 {lab=VSS}
N 1120 30 1120 60 {lab=VSS}
N 1320 0 1320 30 {lab=VSS}
N 1320 30 1320 60 {lab=VSS}
N 1740 0 1740 30 {lab=VSS}
N 1740 30 1740 60 {lab=VSS}
N 1060 -160 1080 -160 {lab=GATE}
N 1260 -160 1280 -160 {lab=HOLD}
N 1060 0 1080 0 {lab=NBIAS}
N 1260 0 1280 0 {lab=EN_N}
N 1120 -130 1120 -90 {lab=RELEASE}
N 1120 -90 1120 -30 {lab=RELEASE}
N 1320 -130 1320 -90 {lab=RELEASE}
N 1320 -90 1320 -30 {lab=RELEASE}
N 1500 -130 1500 -90 {lab=RELEASE}
N 1120 -90 1320 -90 {lab=RELEASE}
N 1320 -90 1500 -90 {lab=RELEASE}
N 1500 -90 1700 -90 {lab=RELEASE}
N 1700 -160 1700 -90 {lab=RELEASE}
N 1700 -90 1700 0 {lab=RELEASE}
N 1740 -130 1740 -90 {lab=DISCHARGE}
N 1740 -90 1740 -30 {lab=DISCHARGE}
N 1740 -90 1840 -90 {lab=DISCHARGE}
N 1840 -260 1840 -90 {lab=DISCHARGE}
N 1440 -260 1840 -260 {lab=DISCHARGE}
N 1440 -260 1440 -160 {lab=DISCHARGE}
N 1440 -160 1460 -160 {lab=DISCHARGE}
N 220 -550 220 -530 {lab=MIRROR}
N 220 -470 220 -440 {lab=PRESET1}
N 220 -500 250 -500 {lab=VSS}
N 220 -410 250 -410 {lab=VSS}
N 220 -380 220 -360 {lab=VSS}
N 160 -500 180 -500 {lab=HOLD}
N 160 -410 180 -410 {lab=NBIAS}
N 220 -340 220 -320 {lab=GATE}
N 220 -260 220 -230 {lab=PRESET2}
N 220 -290 250 -290 {lab=VSS}
N 220 -200 250 -200 {lab=VSS}
N 220 -170 220 -150 {lab=VSS}
N 160 -290 180 -290 {lab=HOLD}
N 160 -200 180 -200 {lab=NBIAS}
C {iopin.sym} 40 -900 0 1 {name=p_vdda lab=VDDA}
C {iopin.sym} 40 100 0 1 {name=p_vss lab=VSS}
C {ipin.sym} 60 -700 0 0 {name=p_en lab=EN}
C {ipin.sym} 60 -560 0 0 {name=p_hold lab=HOLD}
C {ipin.sym} 60 -520 0 0 {name=p_vref lab=VREF}
C {ipin.sym} 60 -480 0 0 {name=p_nbias lab=NBIAS}
C {opin.sym} 2080 -460 0 0 {name=p_vring lab=VRING}
C {ipin.sym} 60 -440 0 0 {name=p_sense lab=SENSE}
C {opin.sym} 2440 -750 0 0 {name=p_vgood lab=VGOOD}
C {sky130_fd_pr/nfet_01v8.sym} 700 -620 0 0 {name=M1 W=8 L=0.5 nf=2 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -620 0 1 {name=M2 W=8 L=0.5 nf=2 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 740 -760 0 1 {name=M3 W=24 L=1 nf=4 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 960 -760 0 0 {name=M4 W=24 L=1 nf=4 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 700 -380 0 0 {name=M5 W=8 L=1 nf=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 700 -480 0 0 {name=M6 W=1 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -380 0 1 {name=M7 W=12 L=1 nf=2 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -480 0 1 {name=M8 W=2 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 -760 0 0 {name=M9 W=200 L=0.5 nf=20 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 1180 -620 0 0 {name=R1 W=0.69 L=3 model=res_high_po spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1180 -520 0 0 {name=C1 W=30 L=30 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 620 -660 0 0 {name=C2 W=30 L=30 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1680 -400 0 0 {name=M21 W=8 L=1 nf=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 2220 -800 0 0 {name=R2 W=0.69 L=4.092 model=res_high_po spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 2220 -700 0 0 {name=R3 W=0.69 L=7.812 model=res_high_po spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 2220 -600 0 0 {name=R4 W=0.69 L=41.29 model=res_high_po spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 2220 -500 0 0 {name=R5 W=0.69 L=41.29 model=res_high_po spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 2220 -400 0 0 {name=R6 W=0.69 L=41.29 model=res_high_po spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 2220 -300 0 0 {name=R7 W=0.69 L=41.29 model=res_high_po spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1160 -820 0 0 {name=M10 W=1 L=0.35 nf=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1960 -400 0 0 {name=M11 W=2 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 300 -640 0 0 {name=M12 W=0.42 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 300 -760 0 0 {name=M13 W=0.84 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 -160 0 0 {name=M14 W=1 L=0.5 nf=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1100 0 0 0 {name=M15 W=0.5 L=4 nf=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1300 0 0 0 {name=M16 W=1 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1480 -160 0 0 {name=M17 W=0.42 L=1 nf=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1720 0 0 0 {name=M18 W=0.42 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1720 -160 0 0 {name=M19 W=0.84 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -160 0 0 {name=M20 W=0.42 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -820 0 0 {name=l1 lab=VDDA}
C {lab_pin.sym} 620 -600 0 0 {name=l49 lab=VSS}
C {lab_pin.sym} 980 -820 0 0 {name=l2 lab=VDDA}
C {lab_wire.sym} 870 -620 0 0 {name=l3 lab=VSS}
C {lab_wire.sym} 850 -560 0 0 {name=l4 lab=TAIL}
C {lab_wire.sym} 800 -690 0 0 {name=l5 lab=MIRROR}
C {lab_pin.sym} 660 -620 0 0 {name=l3 lab=FB}
C {lab_pin.sym} 1040 -620 0 1 {name=l4 lab=VREF}
C {lab_wire.sym} 870 -480 0 0 {name=l8 lab=VSS}
C {lab_wire.sym} 720 -430 0 0 {name=l9 lab=SOURCE}
C {lab_wire.sym} 980 -430 0 0 {name=l10 lab=BOOST}
C {lab_pin.sym} 720 -320 0 0 {name=l5 lab=VSS}
C {lab_pin.sym} 980 -320 0 0 {name=l6 lab=VSS}
C {lab_pin.sym} 660 -480 0 0 {name=l7 lab=EN}
C {lab_pin.sym} 1040 -480 0 1 {name=l8 lab=HOLD}
C {lab_pin.sym} 660 -380 0 0 {name=l9 lab=NBIAS}
C {lab_pin.sym} 1040 -380 0 1 {name=l10 lab=NBIAS}
C {lab_wire.sym} 1100 -690 0 0 {name=l17 lab=GATE}
C {lab_pin.sym} 1180 -880 0 0 {name=l11 lab=VDDA}
C {lab_pin.sym} 1120 -820 0 0 {name=l12 lab=EN}
C {lab_wire.sym} 1180 -570 0 0 {name=l20 lab=ZERO}
C {lab_pin.sym} 1140 -620 0 0 {name=l13 lab=VSS}
C {lab_pin.sym} 1620 -820 0 0 {name=l14 lab=VDDA}
C {lab_pin.sym} 1700 -340 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 1980 -340 0 0 {name=l16 lab=VSS}
C {lab_pin.sym} 1640 -400 0 0 {name=l17 lab=NBIAS}
C {lab_pin.sym} 1920 -400 0 0 {name=l18 lab=DISCHARGE}
C {lab_pin.sym} 2220 -860 0 0 {name=l19 lab=SENSE}
C {lab_pin.sym} 2280 -650 0 1 {name=l20 lab=FB}
C {lab_pin.sym} 2220 -220 0 0 {name=l21 lab=VSS}
C {lab_wire.sym} 2220 -540 0 1 {name=l30 lab=DIVIDER1}
C {lab_wire.sym} 2220 -440 0 1 {name=l31 lab=DIVIDER2}
C {lab_wire.sym} 2220 -340 0 1 {name=l32 lab=DIVIDER3}
C {lab_pin.sym} 360 -700 0 1 {name=l22 lab=EN_N}
C {lab_pin.sym} 320 -820 0 0 {name=l23 lab=VDDA}
C {lab_pin.sym} 320 -580 0 0 {name=l24 lab=VSS}
C {lab_pin.sym} 1120 -220 0 0 {name=l25 lab=VDDA}
C {lab_pin.sym} 1320 -220 0 0 {name=l26 lab=VDDA}
C {lab_pin.sym} 1500 -220 0 0 {name=l27 lab=VDDA}
C {lab_pin.sym} 1740 -220 0 0 {name=l28 lab=VDDA}
C {lab_pin.sym} 1120 60 0 0 {name=l29 lab=VSS}
C {lab_pin.sym} 1320 60 0 0 {name=l30 lab=VSS}
C {lab_pin.sym} 1740 60 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 1060 -160 0 0 {name=l32 lab=GATE}
C {lab_pin.sym} 1260 -160 0 0 {name=l33 lab=HOLD}
C {lab_pin.sym} 1060 0 0 0 {name=l34 lab=NBIAS}
C {lab_pin.sym} 1260 0 0 0 {name=l35 lab=EN_N}
C {lab_wire.sym} 1440 -90 0 0 {name=l47 lab=RELEASE}
C {lab_wire.sym} 1760 -260 0 0 {name=l48 lab=DISCHARGE}
C {sky130_fd_pr/nfet_01v8.sym} 200 -500 0 0 {name=M22 W=1 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 200 -410 0 0 {name=M23 W=6 L=1 nf=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 200 -290 0 0 {name=M24 W=1 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 200 -200 0 0 {name=M25 W=6 L=1 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -550 0 0 {name=l50 lab=MIRROR}
C {lab_wire.sym} 220 -455 0 1 {name=l51 lab=PRESET1}
C {lab_pin.sym} 250 -500 0 1 {name=l52 lab=VSS}
C {lab_pin.sym} 250 -410 0 1 {name=l53 lab=VSS}
C {lab_pin.sym} 220 -360 0 0 {name=l54 lab=VSS}
C {lab_pin.sym} 160 -500 0 0 {name=l55 lab=HOLD}
C {lab_pin.sym} 160 -410 0 0 {name=l56 lab=NBIAS}
C {lab_pin.sym} 220 -340 0 0 {name=l57 lab=GATE}
C {lab_wire.sym} 220 -245 0 1 {name=l58 lab=PRESET2}
C {lab_pin.sym} 250 -290 0 1 {name=l59 lab=VSS}
C {lab_pin.sym} 250 -200 0 1 {name=l60 lab=VSS}
C {lab_pin.sym} 220 -150 0 0 {name=l61 lab=VSS}
C {lab_pin.sym} 160 -290 0 0 {name=l62 lab=HOLD}
C {lab_pin.sym} 160 -200 0 0 {name=l63 lab=NBIAS}
