v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {rail-good comparator} 640 -900 0 0 0.3 0.3 {}
T {rail-good tap
input, 0.5 um
for offset} 500 -640 0 0 0.2 0.2 {}
T {matches m1} 1010 -588 0 0 0.2 0.2 {}
T {lvt keeps the pair
saturated at 1.62 v cold} 560 -872 0 0 0.2 0.2 {}
T {matches m3} 990 -724 0 0 0.2 0.2 {}
T {10 ua tail} 860 -346 0 0 0.2 0.2 {}
T {tail off once released} 860 -446 0 0 0.2 0.2 {}
T {second stage, full swing} 1400 -900 0 0 0.3 0.3 {}
T {about twice m4, balances
the sink near the trip
point} 1590 -790 0 0 0.2 0.2 {}
T {10 ua sink} 1510 -486 0 0 0.2 0.2 {}
T {sink off once released} 1510 -586 0 0 0.2 0.2 {}
T {park the comparator so it
draws nothing when idle} 1060 -940 0 0 0.3 0.3 {}
T {while disabled,
turns m7 on so
good stays low} 1270 -586 0 0 0.2 0.2 {}
T {once released,
turns m7 off} 1190 -850 0 0 0.2 0.2 {}
T {once released,
keeps good
asserted with no
current} 1790 -586 0 0 0.2 0.2 {}
T {enable inverter} 240 -900 0 0 0.3 0.3 {}
T {minimum logic} 330 -584 0 0 0.2 0.2 {}
T {twice the nfet} 330 -724 0 0 0.2 0.2 {}
T {good} 1880 -900 0 0 0.3 0.3 {}
T {minimum logic} 1950 -584 0 0 0.2 0.2 {}
T {twice the nfet} 1950 -724 0 0 0.2 0.2 {}
T {release latch} 740 -290 0 0 0.3 0.3 {}
T {good sets it and en low resets it. reset wins, so hold rises as soon as en falls.} 740 -255 0 0 0.2 0.2 {}
T {two in series, wider than the nfets} 1330 -66 0 0 0.2 0.2 {}
T {two in series, wider than the nfets} 1330 34 0 0 0.2 0.2 {}
T {minimum logic} 1330 174 0 0 0.2 0.2 {}
T {minimum logic} 1550 174 0 0 0.2 0.2 {}
T {two in series, wider than the nfets} 830 -66 0 0 0.2 0.2 {}
T {two in series, wider than the nfets} 830 34 0 0 0.2 0.2 {}
T {minimum logic} 830 174 0 0 0.2 0.2 {}
T {minimum logic} 1050 174 0 0 0.2 0.2 {}
T {arm, high while enabled and
not released} 1740 -290 0 0 0.3 0.3 {}
T {two in series, wider than the nfets} 1830 -66 0 0 0.2 0.2 {}
T {two in series, wider than the nfets} 1830 34 0 0 0.2 0.2 {}
T {minimum logic} 1830 174 0 0 0.2 0.2 {}
T {minimum logic} 2050 174 0 0 0.2 0.2 {}
T {hold driver} 2240 -290 0 0 0.3 0.3 {}
T {drives the ring hold
devices and the ldo
boost switch} 2330 134 0 0 0.2 0.2 {}
T {twice m29} 2330 -4 0 0 0.2 0.2 {}
N 720 -790 720 -760 {lab=VDDA}
N 720 -820 720 -790 {lab=VDDA}
N 980 -790 980 -760 {lab=VDDA}
N 980 -820 980 -790 {lab=VDDA}
N 760 -760 850 -760 {lab=SENSE}
N 850 -760 940 -760 {lab=SENSE}
N 720 -730 720 -690 {lab=SENSE}
N 720 -690 720 -650 {lab=SENSE}
N 720 -690 850 -690 {lab=SENSE}
N 850 -760 850 -690 {lab=SENSE}
N 980 -730 980 -690 {lab=COMPARE}
N 980 -690 980 -650 {lab=COMPARE}
N 720 -620 870 -620 {lab=VSS}
N 870 -620 980 -620 {lab=VSS}
N 720 -590 720 -560 {lab=TAIL}
N 980 -590 980 -560 {lab=TAIL}
N 720 -560 850 -560 {lab=TAIL}
N 850 -560 980 -560 {lab=TAIL}
N 850 -560 850 -510 {lab=TAIL}
N 850 -450 850 -410 {lab=SOURCE}
N 850 -480 950 -480 {lab=VSS}
N 850 -380 850 -350 {lab=VSS}
N 850 -350 850 -320 {lab=VSS}
N 660 -620 680 -620 {lab=VGOOD}
N 1020 -620 1040 -620 {lab=VREF}
N 790 -480 810 -480 {lab=ARM}
N 790 -380 810 -380 {lab=NBIAS}
N 980 -690 1180 -690 {lab=COMPARE}
N 1180 -690 1260 -690 {lab=COMPARE}
N 1260 -690 1420 -690 {lab=COMPARE}
N 1420 -760 1420 -690 {lab=COMPARE}
N 1420 -760 1460 -760 {lab=COMPARE}
N 1180 -750 1180 -690 {lab=COMPARE}
N 1260 -690 1260 -650 {lab=COMPARE}
N 1180 -810 1180 -780 {lab=VDDA}
N 1180 -840 1180 -810 {lab=VDDA}
N 1260 -620 1260 -590 {lab=VSS}
N 1260 -590 1260 -560 {lab=VSS}
N 1120 -780 1140 -780 {lab=HOLD}
N 1200 -620 1220 -620 {lab=EN_N}
N 1500 -790 1500 -760 {lab=VDDA}
N 1500 -820 1500 -790 {lab=VDDA}
N 1500 -730 1500 -690 {lab=LOW}
N 1500 -690 1500 -650 {lab=LOW}
N 1500 -590 1500 -550 {lab=SINK}
N 1500 -620 1600 -620 {lab=VSS}
N 1500 -520 1500 -490 {lab=VSS}
N 1500 -490 1500 -460 {lab=VSS}
N 1440 -620 1460 -620 {lab=ARM}
N 1440 -520 1460 -520 {lab=NBIAS}
N 1500 -690 1780 -690 {lab=LOW}
N 1780 -690 1900 -690 {lab=LOW}
N 1780 -690 1780 -650 {lab=LOW}
N 1780 -620 1780 -590 {lab=VSS}
N 1780 -590 1780 -560 {lab=VSS}
N 1720 -620 1740 -620 {lab=DONE}
N 320 -790 320 -760 {lab=VDDA}
N 320 -820 320 -790 {lab=VDDA}
N 320 -620 320 -590 {lab=VSS}
N 320 -590 320 -560 {lab=VSS}
N 280 -760 280 -690 {lab=EN}
N 280 -690 280 -620 {lab=EN}
N 320 -730 320 -690 {lab=EN_N}
N 320 -690 320 -650 {lab=EN_N}
N 320 -690 360 -690 {lab=EN_N}
N 60 -690 280 -690 {lab=EN}
N 1940 -790 1940 -760 {lab=VDDA}
N 1940 -820 1940 -790 {lab=VDDA}
N 1940 -620 1940 -590 {lab=VSS}
N 1940 -590 1940 -560 {lab=VSS}
N 1900 -760 1900 -690 {lab=LOW}
N 1900 -690 1900 -620 {lab=LOW}
N 1940 -730 1940 -690 {lab=GOOD}
N 1940 -690 1940 -650 {lab=GOOD}
N 1940 -690 2000 -690 {lab=GOOD}
N 820 -130 820 -100 {lab=VDDA}
N 820 -160 820 -130 {lab=VDDA}
N 820 -70 820 -30 {lab=STACK2}
N 820 0 920 0 {lab=VDDA}
N 820 30 820 60 {lab=DONE_N}
N 820 60 820 110 {lab=DONE_N}
N 1040 60 1040 110 {lab=DONE_N}
N 820 60 1040 60 {lab=DONE_N}
N 1040 60 1100 60 {lab=DONE_N}
N 820 140 820 170 {lab=VSS}
N 820 170 820 200 {lab=VSS}
N 1040 140 1040 170 {lab=VSS}
N 1040 170 1040 200 {lab=VSS}
N 760 -100 780 -100 {lab=GOOD}
N 760 140 780 140 {lab=GOOD}
N 760 0 780 0 {lab=DONE}
N 980 140 1000 140 {lab=DONE}
N 1320 -130 1320 -100 {lab=VDDA}
N 1320 -160 1320 -130 {lab=VDDA}
N 1320 -70 1320 -30 {lab=STACK1}
N 1320 0 1420 0 {lab=VDDA}
N 1320 30 1320 60 {lab=DONE}
N 1320 60 1320 110 {lab=DONE}
N 1540 60 1540 110 {lab=DONE}
N 1320 60 1540 60 {lab=DONE}
N 1540 60 1600 60 {lab=DONE}
N 1320 140 1320 170 {lab=VSS}
N 1320 170 1320 200 {lab=VSS}
N 1540 140 1540 170 {lab=VSS}
N 1540 170 1540 200 {lab=VSS}
N 1260 -100 1280 -100 {lab=EN_N}
N 1260 140 1280 140 {lab=EN_N}
N 1260 0 1280 0 {lab=DONE_N}
N 1480 140 1500 140 {lab=DONE_N}
N 1820 -130 1820 -100 {lab=VDDA}
N 1820 -160 1820 -130 {lab=VDDA}
N 1820 -70 1820 -30 {lab=STACK3}
N 1820 0 1920 0 {lab=VDDA}
N 1820 30 1820 60 {lab=ARM}
N 1820 60 1820 110 {lab=ARM}
N 2040 60 2040 110 {lab=ARM}
N 1820 60 2040 60 {lab=ARM}
N 2040 60 2100 60 {lab=ARM}
N 1820 140 1820 170 {lab=VSS}
N 1820 170 1820 200 {lab=VSS}
N 2040 140 2040 170 {lab=VSS}
N 2040 170 2040 200 {lab=VSS}
N 1760 -100 1780 -100 {lab=EN_N}
N 1760 140 1780 140 {lab=EN_N}
N 1760 0 1780 0 {lab=DONE}
N 1980 140 2000 140 {lab=DONE}
N 2320 -70 2320 -40 {lab=VDDA}
N 2320 -100 2320 -70 {lab=VDDA}
N 2320 100 2320 130 {lab=VSS}
N 2320 130 2320 160 {lab=VSS}
N 2280 -40 2280 30 {lab=DONE}
N 2280 30 2280 100 {lab=DONE}
N 2320 -10 2320 30 {lab=HOLD}
N 2320 30 2320 70 {lab=HOLD}
N 2320 30 2460 30 {lab=HOLD}
N 2260 30 2280 30 {lab=DONE}
C {iopin.sym} 40 -960 0 1 {name=p_vdda lab=VDDA}
C {iopin.sym} 40 280 0 1 {name=p_vss lab=VSS}
C {ipin.sym} 60 -690 0 0 {name=p_en lab=EN}
C {ipin.sym} 60 -560 0 0 {name=p_vref lab=VREF}
C {ipin.sym} 60 -520 0 0 {name=p_vgood lab=VGOOD}
C {ipin.sym} 60 -480 0 0 {name=p_nbias lab=NBIAS}
C {opin.sym} 2460 30 0 0 {name=p_hold lab=HOLD}
C {sky130_fd_pr/nfet_01v8.sym} 700 -620 0 0 {name=M1 W=4 L=0.5 nf=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -620 0 1 {name=M2 W=4 L=0.5 nf=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 740 -760 0 1 {name=M3 W=4 L=1 nf=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 960 -760 0 0 {name=M4 W=4 L=1 nf=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 830 -380 0 0 {name=M5 W=2 L=1 nf=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 830 -480 0 0 {name=M6 W=1 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1480 -760 0 0 {name=M7 W=4 L=0.5 nf=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1480 -520 0 0 {name=M8 W=2 L=1 nf=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1480 -620 0 0 {name=M9 W=1 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1240 -620 0 0 {name=M10 W=0.42 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1160 -780 0 0 {name=M11 W=0.84 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1760 -620 0 0 {name=M12 W=0.42 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 300 -620 0 0 {name=M13 W=0.42 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 300 -760 0 0 {name=M14 W=0.84 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1920 -620 0 0 {name=M15 W=0.42 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1920 -760 0 0 {name=M16 W=0.84 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1300 140 0 0 {name=M17 W=0.42 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1520 140 0 0 {name=M18 W=0.42 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -100 0 0 {name=M19 W=1 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1300 0 0 0 {name=M20 W=1 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 800 140 0 0 {name=M21 W=0.42 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1020 140 0 0 {name=M22 W=0.42 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 800 -100 0 0 {name=M23 W=1 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=M24 W=1 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1800 140 0 0 {name=M25 W=0.42 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2020 140 0 0 {name=M26 W=0.42 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -100 0 0 {name=M27 W=1 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1800 0 0 0 {name=M28 W=1 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2300 100 0 0 {name=M29 W=2 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2300 -40 0 0 {name=M30 W=4 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -820 0 0 {name=l1 lab=VDDA}
C {lab_pin.sym} 980 -820 0 0 {name=l2 lab=VDDA}
C {lab_wire.sym} 800 -690 0 0 {name=l3 lab=SENSE}
C {lab_wire.sym} 870 -620 0 0 {name=l4 lab=VSS}
C {lab_wire.sym} 940 -560 0 0 {name=l5 lab=TAIL}
C {lab_wire.sym} 850 -430 0 0 {name=l6 lab=SOURCE}
C {lab_pin.sym} 950 -480 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 850 -320 0 0 {name=l4 lab=VSS}
C {lab_pin.sym} 660 -620 0 0 {name=l5 lab=VGOOD}
C {lab_pin.sym} 1040 -620 0 1 {name=l6 lab=VREF}
C {lab_pin.sym} 790 -480 0 0 {name=l7 lab=ARM}
C {lab_pin.sym} 790 -380 0 0 {name=l8 lab=NBIAS}
C {lab_wire.sym} 1080 -690 0 0 {name=l13 lab=COMPARE}
C {lab_pin.sym} 1180 -840 0 0 {name=l9 lab=VDDA}
C {lab_pin.sym} 1260 -560 0 0 {name=l10 lab=VSS}
C {lab_pin.sym} 1120 -780 0 0 {name=l11 lab=HOLD}
C {lab_pin.sym} 1200 -620 0 0 {name=l12 lab=EN_N}
C {lab_pin.sym} 1500 -820 0 0 {name=l13 lab=VDDA}
C {lab_wire.sym} 1500 -570 0 0 {name=l19 lab=SINK}
C {lab_pin.sym} 1600 -620 0 1 {name=l14 lab=VSS}
C {lab_pin.sym} 1500 -460 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 1440 -620 0 0 {name=l16 lab=ARM}
C {lab_pin.sym} 1440 -520 0 0 {name=l17 lab=NBIAS}
C {lab_wire.sym} 1640 -690 0 0 {name=l24 lab=LOW}
C {lab_pin.sym} 1780 -560 0 0 {name=l18 lab=VSS}
C {lab_pin.sym} 1720 -620 0 0 {name=l19 lab=DONE}
C {lab_pin.sym} 320 -820 0 0 {name=l20 lab=VDDA}
C {lab_pin.sym} 320 -560 0 0 {name=l21 lab=VSS}
C {lab_pin.sym} 360 -690 0 1 {name=l22 lab=EN_N}
C {lab_pin.sym} 1940 -820 0 0 {name=l23 lab=VDDA}
C {lab_pin.sym} 1940 -560 0 0 {name=l24 lab=VSS}
C {lab_pin.sym} 2000 -690 0 1 {name=l25 lab=GOOD}
C {lab_pin.sym} 820 -160 0 0 {name=l26 lab=VDDA}
C {lab_wire.sym} 820 -50 0 0 {name=l34 lab=STACK2}
C {lab_pin.sym} 920 0 0 1 {name=l27 lab=VDDA}
C {lab_pin.sym} 1100 60 0 1 {name=l28 lab=DONE_N}
C {lab_pin.sym} 820 200 0 0 {name=l29 lab=VSS}
C {lab_pin.sym} 1040 200 0 0 {name=l30 lab=VSS}
C {lab_pin.sym} 760 -100 0 0 {name=l31 lab=GOOD}
C {lab_pin.sym} 760 140 0 0 {name=l32 lab=GOOD}
C {lab_pin.sym} 760 0 0 0 {name=l33 lab=DONE}
C {lab_pin.sym} 980 140 0 0 {name=l34 lab=DONE}
C {lab_pin.sym} 1320 -160 0 0 {name=l35 lab=VDDA}
C {lab_wire.sym} 1320 -50 0 0 {name=l44 lab=STACK1}
C {lab_pin.sym} 1420 0 0 1 {name=l36 lab=VDDA}
C {lab_pin.sym} 1600 60 0 1 {name=l37 lab=DONE}
C {lab_pin.sym} 1320 200 0 0 {name=l38 lab=VSS}
C {lab_pin.sym} 1540 200 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 1260 -100 0 0 {name=l40 lab=EN_N}
C {lab_pin.sym} 1260 140 0 0 {name=l41 lab=EN_N}
C {lab_pin.sym} 1260 0 0 0 {name=l42 lab=DONE_N}
C {lab_pin.sym} 1480 140 0 0 {name=l43 lab=DONE_N}
C {lab_pin.sym} 1820 -160 0 0 {name=l44 lab=VDDA}
C {lab_wire.sym} 1820 -50 0 0 {name=l54 lab=STACK3}
C {lab_pin.sym} 1920 0 0 1 {name=l45 lab=VDDA}
C {lab_pin.sym} 2100 60 0 1 {name=l46 lab=ARM}
C {lab_pin.sym} 1820 200 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} 2040 200 0 0 {name=l48 lab=VSS}
C {lab_pin.sym} 1760 -100 0 0 {name=l49 lab=EN_N}
C {lab_pin.sym} 1760 140 0 0 {name=l50 lab=EN_N}
C {lab_pin.sym} 1760 0 0 0 {name=l51 lab=DONE}
C {lab_pin.sym} 1980 140 0 0 {name=l52 lab=DONE}
C {lab_pin.sym} 2320 -100 0 0 {name=l53 lab=VDDA}
C {lab_pin.sym} 2320 160 0 0 {name=l54 lab=VSS}
C {lab_pin.sym} 2260 30 0 0 {name=l55 lab=DONE}
