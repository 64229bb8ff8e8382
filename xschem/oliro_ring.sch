v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {primary and secondary
wrap-around pairs crossed} 320 236 0 0 0.2 0.2 {}
T {secondary wrap-around
pair crossed} 760 236 0 0 0.2 0.2 {}
T {holds p1 low against
the latch and secondary} 270 606 0 1 0.2 0.2 {}
T {dummies, each matches the hold device} 420 726 0 0 0.2 0.2 {}
T {copies of the converter input buffer on p4 and n4} 1620 726 0 0 0.2 0.2 {}
N 100 180 300 180 {lab=PD}
N 100 200 300 200 {lab=SB}
N 500 140 600 140 {lab=P1}
N 600 140 600 100 {lab=P1}
N 600 100 700 100 {lab=P1}
N 700 100 740 100 {lab=P1}
N 500 160 620 160 {lab=N1}
N 620 160 620 120 {lab=N1}
N 620 120 700 120 {lab=N1}
N 700 120 740 120 {lab=N1}
N 940 140 1040 140 {lab=P2}
N 1040 140 1040 100 {lab=P2}
N 1040 100 1140 100 {lab=P2}
N 1140 100 1180 100 {lab=P2}
N 940 160 1060 160 {lab=N2}
N 1060 160 1060 120 {lab=N2}
N 1060 120 1140 120 {lab=N2}
N 1140 120 1180 120 {lab=N2}
N 1380 140 1480 140 {lab=P3}
N 1480 140 1480 100 {lab=P3}
N 1480 100 1580 100 {lab=P3}
N 1580 100 1620 100 {lab=P3}
N 1380 160 1500 160 {lab=N3}
N 1500 160 1500 120 {lab=N3}
N 1500 120 1580 120 {lab=N3}
N 1580 120 1620 120 {lab=N3}
N 1820 140 1920 140 {lab=P4}
N 1920 140 1920 -20 {lab=P4}
N 1920 -20 1000 -20 {lab=P4}
N 1000 -20 200 -20 {lab=P4}
N 200 -20 200 120 {lab=P4}
N 200 120 300 120 {lab=P4}
N 1820 160 1940 160 {lab=N4}
N 1940 160 1940 -40 {lab=N4}
N 1940 -40 1000 -40 {lab=N4}
N 1000 -40 180 -40 {lab=N4}
N 180 -40 180 100 {lab=N4}
N 180 100 300 100 {lab=N4}
N 320 550 320 500 {lab=P1}
N 100 580 280 580 {lab=HOLD}
N 320 610 320 700 {lab=VSS}
N 320 580 360 580 {lab=VSS}
N 480 550 480 500 {lab=N1}
N 440 580 420 580 {lab=VSS}
N 420 580 420 700 {lab=VSS}
N 480 610 480 700 {lab=VSS}
N 480 580 520 580 {lab=VSS}
N 640 550 640 500 {lab=P2}
N 600 580 580 580 {lab=VSS}
N 580 580 580 700 {lab=VSS}
N 640 610 640 700 {lab=VSS}
N 640 580 680 580 {lab=VSS}
N 800 550 800 500 {lab=N2}
N 760 580 740 580 {lab=VSS}
N 740 580 740 700 {lab=VSS}
N 800 610 800 700 {lab=VSS}
N 800 580 840 580 {lab=VSS}
N 960 550 960 500 {lab=P3}
N 920 580 900 580 {lab=VSS}
N 900 580 900 700 {lab=VSS}
N 960 610 960 700 {lab=VSS}
N 960 580 1000 580 {lab=VSS}
N 1120 550 1120 500 {lab=N3}
N 1080 580 1060 580 {lab=VSS}
N 1060 580 1060 700 {lab=VSS}
N 1120 610 1120 700 {lab=VSS}
N 1120 580 1160 580 {lab=VSS}
N 1280 550 1280 500 {lab=P4}
N 1240 580 1220 580 {lab=VSS}
N 1220 580 1220 700 {lab=VSS}
N 1280 610 1280 700 {lab=VSS}
N 1280 580 1320 580 {lab=VSS}
N 1440 550 1440 500 {lab=N4}
N 1400 580 1380 580 {lab=VSS}
N 1380 580 1380 700 {lab=VSS}
N 1440 610 1440 700 {lab=VSS}
N 1440 580 1480 580 {lab=VSS}
N 1680 490 1680 520 {lab=dummy1}
N 1680 520 1680 550 {lab=dummy1}
N 1640 460 1620 460 {lab=P1}
N 1640 580 1620 580 {lab=P1}
N 1620 460 1620 520 {lab=P1}
N 1620 520 1620 580 {lab=P1}
N 1620 520 1600 520 {lab=P1}
N 1680 400 1680 430 {lab=VRING}
N 1680 610 1680 700 {lab=VSS}
N 1680 460 1720 460 {lab=VRING}
N 1680 580 1720 580 {lab=VSS}
N 1880 490 1880 520 {lab=dummy2}
N 1880 520 1880 550 {lab=dummy2}
N 1840 460 1820 460 {lab=N1}
N 1840 580 1820 580 {lab=N1}
N 1820 460 1820 520 {lab=N1}
N 1820 520 1820 580 {lab=N1}
N 1820 520 1800 520 {lab=N1}
N 1880 400 1880 430 {lab=VRING}
N 1880 610 1880 700 {lab=VSS}
N 1880 460 1920 460 {lab=VRING}
N 1880 580 1920 580 {lab=VSS}
N 2080 490 2080 520 {lab=dummy3}
N 2080 520 2080 550 {lab=dummy3}
N 2040 460 2020 460 {lab=P2}
N 2040 580 2020 580 {lab=P2}
N 2020 460 2020 520 {lab=P2}
N 2020 520 2020 580 {lab=P2}
N 2020 520 2000 520 {lab=P2}
N 2080 400 2080 430 {lab=VRING}
N 2080 610 2080 700 {lab=VSS}
N 2080 460 2120 460 {lab=VRING}
N 2080 580 2120 580 {lab=VSS}
N 2280 490 2280 520 {lab=dummy4}
N 2280 520 2280 550 {lab=dummy4}
N 2240 460 2220 460 {lab=N2}
N 2240 580 2220 580 {lab=N2}
N 2220 460 2220 520 {lab=N2}
N 2220 520 2220 580 {lab=N2}
N 2220 520 2200 520 {lab=N2}
N 2280 400 2280 430 {lab=VRING}
N 2280 610 2280 700 {lab=VSS}
N 2280 460 2320 460 {lab=VRING}
N 2280 580 2320 580 {lab=VSS}
N 2480 490 2480 520 {lab=dummy5}
N 2480 520 2480 550 {lab=dummy5}
N 2440 460 2420 460 {lab=P3}
N 2440 580 2420 580 {lab=P3}
N 2420 460 2420 520 {lab=P3}
N 2420 520 2420 580 {lab=P3}
N 2420 520 2400 520 {lab=P3}
N 2480 400 2480 430 {lab=VRING}
N 2480 610 2480 700 {lab=VSS}
N 2480 460 2520 460 {lab=VRING}
N 2480 580 2520 580 {lab=VSS}
N 2680 490 2680 520 {lab=dummy6}
N 2680 520 2680 550 {lab=dummy6}
N 2640 460 2620 460 {lab=N3}
N 2640 580 2620 580 {lab=N3}
N 2620 460 2620 520 {lab=N3}
N 2620 520 2620 580 {lab=N3}
N 2620 520 2600 520 {lab=N3}
N 2680 400 2680 430 {lab=VRING}
N 2680 610 2680 700 {lab=VSS}
N 2680 460 2720 460 {lab=VRING}
N 2680 580 2720 580 {lab=VSS}
N 100 700 320 700 {lab=VSS}
N 320 700 420 700 {lab=VSS}
N 420 700 480 700 {lab=VSS}
N 480 700 580 700 {lab=VSS}
N 580 700 640 700 {lab=VSS}
N 640 700 740 700 {lab=VSS}
N 740 700 800 700 {lab=VSS}
N 800 700 900 700 {lab=VSS}
N 900 700 960 700 {lab=VSS}
N 960 700 1060 700 {lab=VSS}
N 1060 700 1120 700 {lab=VSS}
N 1120 700 1220 700 {lab=VSS}
N 1220 700 1280 700 {lab=VSS}
N 1280 700 1380 700 {lab=VSS}
N 1380 700 1440 700 {lab=VSS}
N 1440 700 1680 700 {lab=VSS}
N 1680 700 1880 700 {lab=VSS}
N 1880 700 2080 700 {lab=VSS}
N 2080 700 2280 700 {lab=VSS}
N 2280 700 2480 700 {lab=VSS}
N 2480 700 2680 700 {lab=VSS}
N 100 400 1680 400 {lab=VRING}
N 1680 400 1880 400 {lab=VRING}
N 1880 400 2080 400 {lab=VRING}
N 2080 400 2280 400 {lab=VRING}
N 2280 400 2480 400 {lab=VRING}
N 2480 400 2680 400 {lab=VRING}
C {iopin.sym} 100 400 0 1 {name=p_vring lab=VRING}
C {iopin.sym} 100 700 0 1 {name=p_vss lab=VSS}
C {ipin.sym} 100 180 0 0 {name=p_pd lab=PD}
C {ipin.sym} 100 200 0 0 {name=p_sb lab=SB}
C {ipin.sym} 100 580 0 0 {name=p_hold lab=HOLD}
C {opin.sym} 2140 0 0 0 {name=p_p1 lab=P1}
C {opin.sym} 2140 40 0 0 {name=p_n1 lab=N1}
C {opin.sym} 2140 80 0 0 {name=p_p2 lab=P2}
C {opin.sym} 2140 120 0 0 {name=p_n2 lab=N2}
C {opin.sym} 2140 160 0 0 {name=p_p3 lab=P3}
C {opin.sym} 2140 200 0 0 {name=p_n3 lab=N3}
C {opin.sym} 2140 240 0 0 {name=p_p4 lab=P4}
C {opin.sym} 2140 280 0 0 {name=p_n4 lab=N4}
C {oliro_cell.sym} 400 100 0 0 {name=X1}
C {oliro_cell.sym} 840 100 0 0 {name=X2}
C {oliro_cell.sym} 1280 100 0 0 {name=X3}
C {oliro_cell.sym} 1720 100 0 0 {name=X4}
C {sky130_fd_pr/nfet_01v8.sym} 300 580 0 0 {name=MH1 W=1 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 460 580 0 0 {name=MH2 W=1 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 620 580 0 0 {name=MH3 W=1 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 780 580 0 0 {name=MH4 W=1 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 940 580 0 0 {name=MH5 W=1 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1100 580 0 0 {name=MH6 W=1 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1260 580 0 0 {name=MH7 W=1 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1420 580 0 0 {name=MH8 W=1 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1660 580 0 0 {name=MLN1 W=1 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1860 580 0 0 {name=MLN2 W=1 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2060 580 0 0 {name=MLN3 W=1 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2260 580 0 0 {name=MLN4 W=1 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2460 580 0 0 {name=MLN5 W=1 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2660 580 0 0 {name=MLN6 W=1 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1660 460 0 0 {name=MLP1 W=1 L=0.35 nf=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1860 460 0 0 {name=MLP2 W=1 L=0.35 nf=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2060 460 0 0 {name=MLP3 W=1 L=0.35 nf=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2260 460 0 0 {name=MLP4 W=1 L=0.35 nf=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2460 460 0 0 {name=MLP5 W=1 L=0.35 nf=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2660 460 0 0 {name=MLP6 W=1 L=0.35 nf=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 500 100 0 1 {name=l_x1_vring lab=VRING}
C {lab_pin.sym} 500 120 0 1 {name=l_x1_vss lab=VSS}
C {lab_pin.sym} 300 140 0 0 {name=l_x1_secp lab=N3}
C {lab_pin.sym} 300 160 0 0 {name=l_x1_secn lab=P3}
C {lab_wire.sym} 700 100 0 0 {name=l_p1 lab=P1}
C {lab_wire.sym} 700 120 0 0 {name=l_n1 lab=N1}
C {lab_pin.sym} 940 100 0 1 {name=l_x2_vring lab=VRING}
C {lab_pin.sym} 940 120 0 1 {name=l_x2_vss lab=VSS}
C {lab_pin.sym} 740 140 0 0 {name=l_x2_secp lab=N4}
C {lab_pin.sym} 740 160 0 0 {name=l_x2_secn lab=P4}
C {lab_pin.sym} 740 180 0 0 {name=l_x2_pd lab=PD}
C {lab_pin.sym} 740 200 0 0 {name=l_x2_sb lab=SB}
C {lab_wire.sym} 1140 100 0 0 {name=l_p2 lab=P2}
C {lab_wire.sym} 1140 120 0 0 {name=l_n2 lab=N2}
C {lab_pin.sym} 1380 100 0 1 {name=l_x3_vring lab=VRING}
C {lab_pin.sym} 1380 120 0 1 {name=l_x3_vss lab=VSS}
C {lab_pin.sym} 1180 140 0 0 {name=l_x3_secp lab=P1}
C {lab_pin.sym} 1180 160 0 0 {name=l_x3_secn lab=N1}
C {lab_pin.sym} 1180 180 0 0 {name=l_x3_pd lab=PD}
C {lab_pin.sym} 1180 200 0 0 {name=l_x3_sb lab=SB}
C {lab_wire.sym} 1580 100 0 0 {name=l_p3 lab=P3}
C {lab_wire.sym} 1580 120 0 0 {name=l_n3 lab=N3}
C {lab_pin.sym} 1820 100 0 1 {name=l_x4_vring lab=VRING}
C {lab_pin.sym} 1820 120 0 1 {name=l_x4_vss lab=VSS}
C {lab_pin.sym} 1620 140 0 0 {name=l_x4_secp lab=P2}
C {lab_pin.sym} 1620 160 0 0 {name=l_x4_secn lab=N2}
C {lab_pin.sym} 1620 180 0 0 {name=l_x4_pd lab=PD}
C {lab_pin.sym} 1620 200 0 0 {name=l_x4_sb lab=SB}
C {lab_wire.sym} 1000 -20 0 0 {name=l_p4 lab=P4}
C {lab_wire.sym} 1000 -40 0 0 {name=l_n4 lab=N4}
C {lab_pin.sym} 320 500 0 1 {name=l_mh1_drain lab=P1}
C {lab_pin.sym} 360 580 0 1 {name=l_mh1_body lab=VSS}
C {lab_pin.sym} 480 500 0 1 {name=l_mh2_drain lab=N1}
C {lab_pin.sym} 520 580 0 1 {name=l_mh2_body lab=VSS}
C {lab_pin.sym} 640 500 0 1 {name=l_mh3_drain lab=P2}
C {lab_pin.sym} 680 580 0 1 {name=l_mh3_body lab=VSS}
C {lab_pin.sym} 800 500 0 1 {name=l_mh4_drain lab=N2}
C {lab_pin.sym} 840 580 0 1 {name=l_mh4_body lab=VSS}
C {lab_pin.sym} 960 500 0 1 {name=l_mh5_drain lab=P3}
C {lab_pin.sym} 1000 580 0 1 {name=l_mh5_body lab=VSS}
C {lab_pin.sym} 1120 500 0 1 {name=l_mh6_drain lab=N3}
C {lab_pin.sym} 1160 580 0 1 {name=l_mh6_body lab=VSS}
C {lab_pin.sym} 1280 500 0 1 {name=l_mh7_drain lab=P4}
C {lab_pin.sym} 1320 580 0 1 {name=l_mh7_body lab=VSS}
C {lab_pin.sym} 1440 500 0 1 {name=l_mh8_drain lab=N4}
C {lab_pin.sym} 1480 580 0 1 {name=l_mh8_body lab=VSS}
C {lab_wire.sym} 1680 520 0 1 {name=l_dummy1 lab=dummy1}
C {lab_pin.sym} 1600 520 0 0 {name=l_copy1_gate lab=P1}
C {lab_pin.sym} 1720 460 0 1 {name=l_mlp1_body lab=VRING}
C {lab_pin.sym} 1720 580 0 1 {name=l_mln1_body lab=VSS}
C {lab_wire.sym} 1880 520 0 1 {name=l_dummy2 lab=dummy2}
C {lab_pin.sym} 1800 520 0 0 {name=l_copy2_gate lab=N1}
C {lab_pin.sym} 1920 460 0 1 {name=l_mlp2_body lab=VRING}
C {lab_pin.sym} 1920 580 0 1 {name=l_mln2_body lab=VSS}
C {lab_wire.sym} 2080 520 0 1 {name=l_dummy3 lab=dummy3}
C {lab_pin.sym} 2000 520 0 0 {name=l_copy3_gate lab=P2}
C {lab_pin.sym} 2120 460 0 1 {name=l_mlp3_body lab=VRING}
C {lab_pin.sym} 2120 580 0 1 {name=l_mln3_body lab=VSS}
C {lab_wire.sym} 2280 520 0 1 {name=l_dummy4 lab=dummy4}
C {lab_pin.sym} 2200 520 0 0 {name=l_copy4_gate lab=N2}
C {lab_pin.sym} 2320 460 0 1 {name=l_mlp4_body lab=VRING}
C {lab_pin.sym} 2320 580 0 1 {name=l_mln4_body lab=VSS}
C {lab_wire.sym} 2480 520 0 1 {name=l_dummy5 lab=dummy5}
C {lab_pin.sym} 2400 520 0 0 {name=l_copy5_gate lab=P3}
C {lab_pin.sym} 2520 460 0 1 {name=l_mlp5_body lab=VRING}
C {lab_pin.sym} 2520 580 0 1 {name=l_mln5_body lab=VSS}
C {lab_wire.sym} 2680 520 0 1 {name=l_dummy6 lab=dummy6}
C {lab_pin.sym} 2600 520 0 0 {name=l_copy6_gate lab=N3}
C {lab_pin.sym} 2720 460 0 1 {name=l_mlp6_body lab=VRING}
C {lab_pin.sym} 2720 580 0 1 {name=l_mln6_body lab=VSS}
