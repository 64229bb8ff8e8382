v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {range inverters} 110 236 0 0 0.25 0.25 {}
T {drives three
small gates} 330 244 0 0 0.2 0.2 {}
T {two gate loads} 690 244 0 0 0.2 0.2 {}
T {one gate load} 890 244 0 0 0.2 0.2 {}
T {as wide as one m7, 1:8
over the ring} 1050 356 0 1 0.2 0.2 {}
T {switch, small
drop at 64 uA} 1070 516 0 1 0.2 0.2 {}
T {vtune mirror, high range} 1340 536 0 0 0.25 0.25 {}
T {switch, small
drop at 64 uA} 1330 664 0 0 0.2 0.2 {}
T {long l keeps the 0.4 V
current well under
the floor} 1270 766 0 1 0.2 0.2 {}
T {about 5 kohm, 44 uA to
64 uA at 1.3 V over corners} 1290 892 0 1 0.2 0.2 {}
T {floor, high range} 1620 536 0 0 0.25 0.25 {}
T {switch and cascode, gate on
the ring rail so the floor
does not follow vdda} 1700 600 0 0 0.2 0.2 {}
T {four nbias units, about
1.25 uA at 1/8 of the diode} 1610 800 0 0 0.2 0.2 {}
T {eight units in all, so the 0.4 V
end runs on a real secondary current} 1810 800 0 0 0.2 0.2 {}
T {weak bias, low range} 2100 536 0 0 0.25 0.25 {}
T {switch and cascode, gate on
the ring rail so the replica
drain does not follow vdda} 2190 600 0 0 0.2 0.2 {}
T {four times the m9 replica,
so the secondary path
grows with the tail} 2190 716 0 0 0.2 0.2 {}
T {sb lift, low range} 1300 16 0 0 0.25 0.25 {}
T {off, so it leaks
as m7 does} 1340 96 0 0 0.2 0.2 {}
T {small, so the lift
settles in 0.1 us} 1220 336 0 0 0.2 0.2 {}
T {3/8 of one m9, takes
the leak unless the
pull-down is weak
against it} 1420 336 0 0 0.2 0.2 {}
T {one to four, since md is four
times one m7 and takes the lift} 1780 36 0 0 0.2 0.2 {}
T {low range only} 1590 336 0 0 0.2 0.2 {}
T {lvt, gate and well on
vring, keeps vdda off sb} 2040 346 0 0 0.2 0.2 {}
T {where the m7 leak outruns
the starved pull-down, sb
rises over vring until md,
conducting back, and mc
take the lift} 1720 456 0 0 0.2 0.2 {}
T {long l keeps its leak small
below vring, about 90 mV over
vring at fs, 105 C} 2260 466 0 0 0.2 0.2 {}
T {passes vring fully} 2310 96 0 1 0.2 0.2 {}
T {pd is gate load only} 2650 96 0 0 0.2 0.2 {}
T {lvt for the same reason,
wells on vring keep vdda off pd} 2290 266 0 1 0.2 0.2 {}
T {lvt, a standard gate is nearly
off near 0.9 V at ss_cold} 2650 266 0 0 0.2 0.2 {}
T {pd follows the m9 replica in the low
range and sits at vring in the high range} 2360 350 0 0 0.3 0.3 {}
T {v-to-i converter, low range} 3300 16 0 0 0.25 0.25 {}
T {cascode bias, long l so
the mirror drains sit a
fixed drop below vdda} 3390 136 0 0 0.2 0.2 {}
T {eight nbias units, always on,
so the cascode gates settle
within 0.1 us of enable} 3390 686 0 0 0.2 0.2 {}
T {one to one, lvt for
headroom at 1.62 V} 3690 136 0 0 0.2 0.2 {}
T {cascode, so neither mirror drain
follows vdda, narrow for a small
drain on pd} 3690 290 0 0 0.2 0.2 {}
T {cascode on vring, holds the converter
drain as vdda moves, narrow because its
drain loads the mirror gate, which must
follow vdda ripple at 1 MHz} 3690 420 0 0 0.2 0.2 {}
T {lvt, so the current rises
from about 0.45 V} 3690 576 0 0 0.2 0.2 {}
T {about 85 kohm, 6 uA
to 8 uA at 1.3 V} 3610 696 0 1 0.2 0.2 {}
T {off in the high range
and while vring is down} 3690 846 0 0 0.2 0.2 {}
T {floor, about 0.3 uA, holds
the bottom near 10 MHz} 3990 566 0 0 0.2 0.2 {}
T {1/16 of one m9} 4290 576 0 0 0.2 0.2 {}
T {lifts pd to the ring rail while
hold is asserted, so the ring
starts at once when hold falls} 4490 366 0 0 0.2 0.2 {}
N 100 0 320 0 {lab=VDDA}
N 320 0 320 50 {lab=VDDA}
N 100 -40 680 -40 {lab=VRING}
N 680 -40 880 -40 {lab=VRING}
N 880 -40 1120 -40 {lab=VRING}
N 1120 -40 1280 -40 {lab=VRING}
N 1280 -40 2360 -40 {lab=VRING}
N 1280 -40 1280 130 {lab=VRING}
N 2360 -40 2600 -40 {lab=VRING}
N 680 -40 680 50 {lab=VRING}
N 880 -40 880 50 {lab=VRING}
N 1120 -40 1120 350 {lab=VRING}
N 2360 -40 2360 50 {lab=VRING}
N 2600 -40 2600 50 {lab=VRING}
N 100 140 240 140 {lab=RANGE}
N 240 80 240 140 {lab=RANGE}
N 240 140 240 200 {lab=RANGE}
N 240 80 280 80 {lab=RANGE}
N 240 200 280 200 {lab=RANGE}
N 320 110 320 140 {lab=rangeb}
N 320 140 320 170 {lab=rangeb}
N 320 140 360 140 {lab=rangeb}
N 600 80 640 80 {lab=RANGE}
N 600 200 640 200 {lab=RANGE}
N 600 80 600 140 {lab=RANGE}
N 600 140 600 200 {lab=RANGE}
N 560 140 600 140 {lab=RANGE}
N 680 110 680 140 {lab=rangeb_ring}
N 680 140 680 170 {lab=rangeb_ring}
N 680 140 780 140 {lab=rangeb_ring}
N 780 140 800 140 {lab=rangeb_ring}
N 800 80 840 80 {lab=rangeb_ring}
N 800 200 840 200 {lab=rangeb_ring}
N 800 80 800 140 {lab=rangeb_ring}
N 800 140 800 200 {lab=rangeb_ring}
N 880 110 880 140 {lab=range_ring}
N 880 140 880 170 {lab=range_ring}
N 880 140 920 140 {lab=range_ring}
N 320 230 320 960 {lab=VSS}
N 680 230 680 960 {lab=VSS}
N 880 230 880 960 {lab=VSS}
N 100 960 320 960 {lab=VSS}
N 320 960 680 960 {lab=VSS}
N 680 960 880 960 {lab=VSS}
N 880 960 1320 960 {lab=VSS}
N 1320 960 1600 960 {lab=VSS}
N 1600 960 1800 960 {lab=VSS}
N 1800 960 2080 960 {lab=VSS}
N 2080 960 2300 960 {lab=VSS}
N 2300 960 2520 960 {lab=VSS}
N 2520 960 2740 960 {lab=VSS}
N 2740 960 2960 960 {lab=VSS}
N 2960 960 3360 960 {lab=VSS}
N 3360 960 3660 960 {lab=VSS}
N 3660 960 3960 960 {lab=VSS}
N 3960 960 4260 960 {lab=VSS}
N 320 80 360 80 {lab=VDDA}
N 320 200 360 200 {lab=VSS}
N 680 80 720 80 {lab=VRING}
N 680 200 720 200 {lab=VSS}
N 880 80 920 80 {lab=VRING}
N 880 200 920 200 {lab=VSS}
N 1080 380 1060 380 {lab=SB}
N 1060 380 1060 440 {lab=SB}
N 1060 440 1120 440 {lab=SB}
N 1120 410 1120 440 {lab=SB}
N 1120 440 1120 470 {lab=SB}
N 1120 440 1980 440 {lab=SB}
N 1980 440 2140 440 {lab=SB}
N 2140 440 3100 440 {lab=SB}
N 1120 380 1160 380 {lab=VRING}
N 1120 500 1160 500 {lab=VSS}
N 980 500 1080 500 {lab=EN}
N 1120 530 1120 570 {lab=sink}
N 1120 570 1220 570 {lab=sink}
N 1220 570 1320 570 {lab=sink}
N 1320 570 1600 570 {lab=sink}
N 1600 570 2080 570 {lab=sink}
N 1320 570 1320 600 {lab=sink}
N 1320 630 1360 630 {lab=VSS}
N 1320 660 1320 690 {lab=high}
N 1320 690 1320 720 {lab=high}
N 980 750 1280 750 {lab=VTUNE}
N 1320 750 1360 750 {lab=VSS}
N 1320 780 1320 810 {lab=degen}
N 1320 810 1320 840 {lab=degen}
N 1320 900 1320 960 {lab=VSS}
N 1300 870 1260 870 {lab=VSS}
N 1600 570 1600 600 {lab=sink}
N 1600 630 1640 630 {lab=VSS}
N 1600 660 1600 690 {lab=floor}
N 1600 690 1690 690 {lab=floor}
N 1690 690 1800 690 {lab=floor}
N 1600 690 1600 720 {lab=floor}
N 1800 690 1800 720 {lab=floor}
N 1600 750 1640 750 {lab=VSS}
N 1800 750 1840 750 {lab=VSS}
N 1600 780 1600 960 {lab=VSS}
N 1800 780 1800 960 {lab=VSS}
N 2080 570 2080 600 {lab=sink}
N 2080 630 2120 630 {lab=VSS}
N 2080 660 2080 690 {lab=low}
N 2080 690 2080 720 {lab=low}
N 2080 750 2120 750 {lab=VSS}
N 2080 780 2080 960 {lab=VSS}
N 1280 190 1280 220 {lab=leak}
N 1280 220 1280 250 {lab=leak}
N 1280 220 1380 220 {lab=leak}
N 1380 220 1480 220 {lab=leak}
N 1480 220 1480 250 {lab=leak}
N 1280 160 1320 160 {lab=VRING}
N 1280 280 1320 280 {lab=VSS}
N 1480 280 1520 280 {lab=VSS}
N 1720 100 1720 130 {lab=VDDA}
N 1980 100 1980 130 {lab=VDDA}
N 1720 190 1720 220 {lab=pgate}
N 1720 220 1720 250 {lab=pgate}
N 1720 160 1760 160 {lab=VDDA}
N 1720 280 1760 280 {lab=VSS}
N 1720 310 1720 330 {lab=lift}
N 1720 330 1720 350 {lab=lift}
N 1720 380 1760 380 {lab=VSS}
N 1980 190 1980 240 {lab=up}
N 1980 240 1980 290 {lab=up}
N 1980 350 1980 440 {lab=SB}
N 1980 320 2020 320 {lab=VRING}
N 1980 160 2020 160 {lab=VDDA}
N 2140 470 2180 470 {lab=VRING}
N 2360 80 2400 80 {lab=VDDA}
N 2600 80 2560 80 {lab=VSS}
N 2360 250 2400 250 {lab=VDDA}
N 2600 250 2560 250 {lab=VSS}
N 2360 110 2360 150 {lab=PD}
N 2360 150 2360 220 {lab=PD}
N 2600 110 2600 150 {lab=PD}
N 2600 150 2600 220 {lab=PD}
N 2360 150 2600 150 {lab=PD}
N 2600 150 3100 150 {lab=PD}
N 2360 280 2360 320 {lab=pdlow}
N 2600 280 2600 320 {lab=pdlow}
N 2360 320 2600 320 {lab=pdlow}
N 2320 320 2360 320 {lab=pdlow}
N 3300 100 3360 100 {lab=VDDA}
N 3360 100 3660 100 {lab=VDDA}
N 3660 100 4260 100 {lab=VDDA}
N 3360 100 3360 130 {lab=VDDA}
N 3660 100 3660 130 {lab=VDDA}
N 4260 100 4260 130 {lab=VDDA}
N 3360 160 3400 160 {lab=VDDA}
N 3660 160 3700 160 {lab=VDDA}
N 4260 160 4300 160 {lab=VDDA}
N 3660 320 3700 320 {lab=VDDA}
N 4260 320 4300 320 {lab=VDDA}
N 3360 190 3360 220 {lab=cas}
N 3360 220 3360 670 {lab=cas}
N 3320 160 3300 160 {lab=cas}
N 3300 160 3300 220 {lab=cas}
N 3300 220 3360 220 {lab=cas}
N 3360 700 3400 700 {lab=VSS}
N 3360 730 3360 960 {lab=VSS}
N 3660 800 3960 800 {lab=foot}
N 3660 190 3660 240 {lab=top_in}
N 3660 240 3660 290 {lab=top_in}
N 3660 350 3660 420 {lab=nin}
N 3660 480 3660 530 {lab=casn}
N 3660 530 3660 570 {lab=casn}
N 3660 530 3960 530 {lab=casn}
N 3960 530 3960 570 {lab=casn}
N 3660 450 3700 450 {lab=VSS}
N 3660 600 3700 600 {lab=VSS}
N 3660 630 3660 660 {lab=source}
N 3660 660 3660 690 {lab=source}
N 3640 720 3600 720 {lab=VSS}
N 3660 750 3660 800 {lab=foot}
N 3660 800 3660 830 {lab=foot}
N 3660 860 3700 860 {lab=VSS}
N 3660 890 3660 960 {lab=VSS}
N 3960 600 4000 600 {lab=VSS}
N 3960 630 3960 800 {lab=foot}
N 4260 190 4260 240 {lab=top_out}
N 4260 240 4260 290 {lab=top_out}
N 4260 350 4260 450 {lab=pdlow}
N 4260 450 4260 570 {lab=pdlow}
N 4180 450 4260 450 {lab=pdlow}
N 4180 450 4180 600 {lab=pdlow}
N 4180 600 4220 600 {lab=pdlow}
N 4260 600 4300 600 {lab=VSS}
N 4260 630 4260 960 {lab=VSS}
C {iopin.sym} 100 0 0 1 {name=p_vdda lab=VDDA}
C {iopin.sym} 100 -40 0 1 {name=p_vring lab=VRING}
C {iopin.sym} 100 960 0 1 {name=p_vss lab=VSS}
C {ipin.sym} 980 500 0 0 {name=p_en lab=EN}
C {ipin.sym} 100 140 0 0 {name=p_range lab=RANGE}
C {ipin.sym} 980 750 0 0 {name=p_vtune lab=VTUNE}
C {ipin.sym} 980 840 0 0 {name=p_nbias lab=NBIAS}
C {ipin.sym} 980 900 0 0 {name=p_hold lab=HOLD}
C {opin.sym} 3100 150 0 0 {name=p_pd lab=PD}
C {opin.sym} 3100 440 0 0 {name=p_sb lab=SB}
C {sky130_fd_pr/pfet_01v8.sym} 300 80 0 0 {name=MI1 W=1 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 300 200 0 0 {name=MI2 W=0.5 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 660 80 0 0 {name=MI3 W=1 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 660 200 0 0 {name=MI4 W=0.5 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 860 80 0 0 {name=MI5 W=1 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 860 200 0 0 {name=MI6 W=0.5 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2620 250 0 1 {name=MP1 W=1 L=0.15 nf=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2340 250 2 1 {name=MP2 W=1 L=0.35 nf=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2620 80 2 0 {name=MP3 W=1 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2340 80 0 0 {name=MP4 W=1 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 380 0 0 {name=MD W=4 L=0.35 nf=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1100 500 0 0 {name=MEN W=8 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1300 630 0 0 {name=MRH W=8 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1300 750 0 0 {name=MT W=8 L=2 nf=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 1320 870 0 0 {name=RT W=1.41 L=22 model=res_high_po spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1580 630 0 0 {name=MRF W=2 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1580 750 0 0 {name=MF1 W=2 L=8 nf=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1780 750 0 0 {name=MF2 W=2 L=8 nf=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2060 630 0 0 {name=MRL W=2 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2060 750 0 0 {name=MW W=2 L=1 nf=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 360 140 0 1 {name=l_rangeb lab=rangeb}
C {lab_pin.sym} 560 140 0 0 {name=l_range lab=RANGE}
C {lab_wire.sym} 780 140 0 0 {name=l_rangeb_ring lab=rangeb_ring}
C {lab_pin.sym} 920 140 0 1 {name=l_range_ring lab=range_ring}
C {lab_wire.sym} 1220 570 0 0 {name=l_sink lab=sink}
C {lab_wire.sym} 1320 690 0 0 {name=l_high lab=high}
C {lab_wire.sym} 1320 810 0 0 {name=l_degen lab=degen}
C {lab_wire.sym} 1690 690 0 0 {name=l_floor lab=floor}
C {lab_wire.sym} 2080 690 0 0 {name=l_low lab=low}
C {lab_pin.sym} 1280 630 0 0 {name=l_mrh_gate lab=RANGE}
C {lab_pin.sym} 1560 630 0 0 {name=l_mrf_gate lab=range_ring}
C {lab_pin.sym} 1560 750 0 0 {name=l_mf1_gate lab=NBIAS}
C {lab_pin.sym} 1760 750 0 0 {name=l_mf2_gate lab=NBIAS}
C {lab_pin.sym} 2040 630 0 0 {name=l_mrl_gate lab=rangeb_ring}
C {lab_pin.sym} 2040 750 0 0 {name=l_mw_gate lab=pdlow}
C {lab_pin.sym} 2320 80 0 0 {name=l_mp4_gate lab=rangeb}
C {lab_pin.sym} 2640 80 0 1 {name=l_mp3_gate lab=RANGE}
C {lab_pin.sym} 2320 250 0 0 {name=l_mp2_gate lab=RANGE}
C {lab_pin.sym} 2640 250 0 1 {name=l_mp1_gate lab=rangeb}
C {lab_pin.sym} 2320 320 0 0 {name=l_pdlow lab=pdlow}
C {lab_pin.sym} 360 80 0 1 {name=l_mi1_body lab=VDDA}
C {lab_pin.sym} 360 200 0 1 {name=l_mi2_body lab=VSS}
C {lab_pin.sym} 720 80 0 1 {name=l_mi3_body lab=VRING}
C {lab_pin.sym} 720 200 0 1 {name=l_mi4_body lab=VSS}
C {lab_pin.sym} 920 80 0 1 {name=l_mi5_body lab=VRING}
C {lab_pin.sym} 920 200 0 1 {name=l_mi6_body lab=VSS}
C {lab_pin.sym} 1160 380 0 1 {name=l_md_body lab=VRING}
C {lab_pin.sym} 1160 500 0 1 {name=l_men_body lab=VSS}
C {lab_pin.sym} 1360 630 0 1 {name=l_mrh_body lab=VSS}
C {lab_pin.sym} 1360 750 0 1 {name=l_mt_body lab=VSS}
C {lab_pin.sym} 1260 870 0 0 {name=l_rt_body lab=VSS}
C {lab_pin.sym} 1640 630 0 1 {name=l_mrf_body lab=VSS}
C {lab_pin.sym} 1640 750 0 1 {name=l_mf1_body lab=VSS}
C {lab_pin.sym} 1840 750 0 1 {name=l_mf2_body lab=VSS}
C {lab_pin.sym} 2120 630 0 1 {name=l_mrl_body lab=VSS}
C {lab_pin.sym} 2120 750 0 1 {name=l_mw_body lab=VSS}
C {lab_pin.sym} 2400 80 0 1 {name=l_mp4_body lab=VRING}
C {lab_pin.sym} 2560 80 0 0 {name=l_mp3_body lab=VSS}
C {lab_pin.sym} 2400 250 0 1 {name=l_mp2_body lab=VRING}
C {lab_pin.sym} 2560 250 0 0 {name=l_mp1_body lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1260 160 0 0 {name=MLR W=1 L=0.35 nf=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1260 280 0 0 {name=MLN1 W=1 L=1 nf=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1460 280 0 0 {name=MLK W=3 L=1 nf=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1700 160 0 0 {name=MLP1 W=1 L=1 nf=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1700 280 0 0 {name=MLN2 W=1 L=1 nf=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1700 380 0 0 {name=MLS W=1 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1960 160 0 0 {name=MLP2 W=4 L=1 nf=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2120 470 0 0 {name=MC W=0.42 L=1 nf=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1240 160 0 0 {name=l_mlr_gate lab=VRING}
C {lab_pin.sym} 1320 160 0 1 {name=l_mlr_body lab=VRING}
C {lab_wire.sym} 1380 220 0 0 {name=l_leak lab=leak}
C {lab_pin.sym} 1240 280 0 0 {name=l_mln1_gate lab=leak}
C {lab_pin.sym} 1280 310 0 0 {name=l_mln1_source lab=VSS}
C {lab_pin.sym} 1320 280 0 1 {name=l_mln1_body lab=VSS}
C {lab_pin.sym} 1440 280 0 0 {name=l_mlk_gate lab=pdlow}
C {lab_pin.sym} 1480 310 0 0 {name=l_mlk_source lab=VSS}
C {lab_pin.sym} 1520 280 0 1 {name=l_mlk_body lab=VSS}
C {lab_pin.sym} 1720 100 0 0 {name=l_mlp1_source lab=VDDA}
C {lab_pin.sym} 1680 160 0 0 {name=l_mlp1_gate lab=pgate}
C {lab_pin.sym} 1760 160 0 1 {name=l_mlp1_body lab=VDDA}
C {lab_wire.sym} 1720 220 0 1 {name=l_pgate lab=pgate}
C {lab_pin.sym} 1680 280 0 0 {name=l_mln2_gate lab=leak}
C {lab_pin.sym} 1760 280 0 1 {name=l_mln2_body lab=VSS}
C {lab_wire.sym} 1720 330 0 1 {name=l_lift lab=lift}
C {lab_pin.sym} 1680 380 0 0 {name=l_mls_gate lab=rangeb_ring}
C {lab_pin.sym} 1720 410 0 0 {name=l_mls_source lab=VSS}
C {lab_pin.sym} 1760 380 0 1 {name=l_mls_body lab=VSS}
C {lab_pin.sym} 1980 100 0 0 {name=l_mlp2_source lab=VDDA}
C {lab_pin.sym} 1940 160 0 0 {name=l_mlp2_gate lab=pgate}
C {lab_pin.sym} 2020 160 0 1 {name=l_mlp2_body lab=VDDA}
C {lab_pin.sym} 2100 470 0 0 {name=l_mc_gate lab=VRING}
C {lab_pin.sym} 2140 500 0 0 {name=l_mc_drain lab=lift}
C {lab_pin.sym} 2180 470 0 1 {name=l_mc_body lab=VRING}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1960 320 0 0 {name=MCAS W=4 L=0.35 nf=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_wire.sym} 1980 240 0 1 {name=l_up lab=up}
C {lab_pin.sym} 1940 320 0 0 {name=l_mcas_gate lab=VRING}
C {lab_pin.sym} 2020 320 0 1 {name=l_mcas_body lab=VRING}
C {lab_pin.sym} 3300 100 0 0 {name=l_conv_vdda lab=VDDA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3340 160 0 0 {name=MCD W=3.36 L=8 nf=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3340 700 0 0 {name=MBU W=4 L=8 nf=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3640 160 0 0 {name=MA W=16 L=1 nf=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3640 320 0 0 {name=MCA W=4 L=1 nf=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3640 600 0 0 {name=MV W=2 L=2 nf=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 3660 720 0 0 {name=RV W=0.35 L=80 model=res_high_po spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3640 860 0 0 {name=MLO W=2 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3940 600 0 0 {name=MFL W=0.63 L=16 nf=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4240 160 0 0 {name=MB W=16 L=1 nf=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4240 320 0 0 {name=MCB W=4 L=1 nf=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4240 600 0 0 {name=MRP W=0.5 L=1 nf=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_wire.sym} 3360 220 0 1 {name=l_cas lab=cas}
C {lab_wire.sym} 3800 800 0 0 {name=l_foot lab=foot}
C {lab_wire.sym} 3660 240 0 1 {name=l_top_in lab=top_in}
C {lab_wire.sym} 3660 390 0 1 {name=l_nin lab=nin}
C {lab_wire.sym} 3800 530 0 0 {name=l_casn lab=casn}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3640 450 0 0 {name=MVC W=8 L=1 nf=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3620 450 0 0 {name=l_mvc_gate lab=VRING}
C {lab_pin.sym} 3700 450 0 1 {name=l_mvc_body lab=VSS}
C {lab_wire.sym} 3660 660 0 1 {name=l_source lab=source}
C {lab_wire.sym} 4260 240 0 1 {name=l_top_out lab=top_out}
C {lab_wire.sym} 4220 450 0 0 {name=l_pdlow lab=pdlow}
C {lab_pin.sym} 3400 160 0 1 {name=l_mcd_body lab=VDDA}
C {lab_pin.sym} 3320 700 0 0 {name=l_mbu_gate lab=NBIAS}
C {lab_pin.sym} 3400 700 0 1 {name=l_mbu_body lab=VSS}
C {lab_pin.sym} 3620 160 0 0 {name=l_ma_gate lab=nin}
C {lab_pin.sym} 3700 160 0 1 {name=l_ma_body lab=VDDA}
C {lab_pin.sym} 3620 320 0 0 {name=l_mca_gate lab=cas}
C {lab_pin.sym} 3700 320 0 1 {name=l_mca_body lab=VDDA}
C {lab_pin.sym} 3620 600 0 0 {name=l_mv_gate lab=VTUNE}
C {lab_pin.sym} 3700 600 0 1 {name=l_mv_body lab=VSS}
C {lab_pin.sym} 3600 720 0 0 {name=l_rv_body lab=VSS}
C {lab_pin.sym} 3620 860 0 0 {name=l_mlo_gate lab=rangeb_ring}
C {lab_pin.sym} 3700 860 0 1 {name=l_mlo_body lab=VSS}
C {lab_pin.sym} 3920 600 0 0 {name=l_mfl_gate lab=NBIAS}
C {lab_pin.sym} 4000 600 0 1 {name=l_mfl_body lab=VSS}
C {lab_pin.sym} 4220 160 0 0 {name=l_mb_gate lab=nin}
C {lab_pin.sym} 4300 160 0 1 {name=l_mb_body lab=VDDA}
C {lab_pin.sym} 4220 320 0 0 {name=l_mcb_gate lab=cas}
C {lab_pin.sym} 4300 320 0 1 {name=l_mcb_body lab=VDDA}
C {lab_pin.sym} 4300 600 0 1 {name=l_mrp_body lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 4440 450 0 0 {name=MPH W=1 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4460 420 0 1 {name=l_mph_drain lab=VRING}
C {lab_pin.sym} 4420 450 0 0 {name=l_mph_gate lab=HOLD}
C {lab_pin.sym} 4460 480 0 1 {name=l_mph_source lab=pdlow}
N 4460 450 4500 450 {lab=VSS}
C {lab_pin.sym} 4500 450 0 1 {name=l_mph_body lab=VSS}
