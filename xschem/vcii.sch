v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -60 -400 0 1 {name=p1 lab=vdd}
C {iopin.sym} -60 260 0 1 {name=p2 lab=vss}
C {iopin.sym} 660 -160 0 0 {name=p3 lab=y}
C {ipin.sym} 0 -160 0 0 {name=p4 lab=ys}
C {opin.sym} 1160 -160 0 0 {name=p5 lab=x}
C {opin.sym} 2840 0 0 0 {name=p6 lab=z}
C {ipin.sym} 1500 -160 0 0 {name=p7 lab=zs}
C {ipin.sym} 340 -160 0 1 {name=p8 lab=vcm}
C {ipin.sym} 0 -320 0 0 {name=p9 lab=vpb}
C {ipin.sym} 180 -110 3 0 {name=p10 lab=vgp}
L 4 -60 -640 3100 -640 {}
L 4 -60 -580 3100 -580 {}
T {vcii.sch  --  bulk-driven second-generation voltage conveyor} -40 -630 0 0 0.4 0.4 {}
T {Y-X current buffer} -60 -510 0 0 0.3 0.3 {}
L 4 -60 -475 1400 -475 {}
T {X-Z voltage follower} 1440 -510 0 0 0.3 0.3 {}
L 4 1440 -475 2340 -475 {}
T {Z boost} 2380 -510 0 0 0.3 0.3 {}
L 4 2380 -475 3100 -475 {}
C {lab_pin.sym} 80 -240 0 0 {name=l1 sig_type=std_logic lab=t1}
C {lab_pin.sym} 80 -40 0 0 {name=l2 sig_type=std_logic lab=n1}
C {lab_pin.sym} 480 -50 0 0 {name=l3 sig_type=std_logic lab=o1}
C {lab_pin.sym} 680 90 0 0 {name=l4 sig_type=std_logic lab=d3}
C {lab_pin.sym} 1100 60 0 1 {name=l5 sig_type=std_logic lab=d4}
C {lab_pin.sym} 1580 -240 0 0 {name=l6 sig_type=std_logic lab=t2}
C {lab_pin.sym} 1580 -40 0 0 {name=l7 sig_type=std_logic lab=n2}
C {lab_pin.sym} 1980 -50 0 0 {name=l8 sig_type=std_logic lab=o2}
C {lab_pin.sym} 2580 -240 0 0 {name=l9 sig_type=std_logic lab=vg}
N -60 -400 180 -400 {lab=vdd}
N 180 -400 600 -400 {lab=vdd}
N 600 -400 1100 -400 {lab=vdd}
N 1100 -400 1680 -400 {lab=vdd}
N 1680 -400 2100 -400 {lab=vdd}
N 2100 -400 2460 -400 {lab=vdd}
N 2460 -400 2760 -400 {lab=vdd}
N -60 260 80 260 {lab=vss}
N 80 260 280 260 {lab=vss}
N 280 260 600 260 {lab=vss}
N 600 260 1100 260 {lab=vss}
N 1100 260 1580 260 {lab=vss}
N 1580 260 1780 260 {lab=vss}
N 1780 260 2100 260 {lab=vss}
N 180 -400 180 -350 {lab=vdd}
N 0 -320 140 -320 {lab=vpb}
N 180 -290 180 -240 {lab=t1}
N 80 -240 180 -240 {lab=t1}
N 180 -240 280 -240 {lab=t1}
N 80 -240 80 -190 {lab=t1}
N 280 -240 280 -190 {lab=t1}
N 0 -160 80 -160 {lab=ys}
N 280 -160 340 -160 {lab=vcm}
N 120 -160 180 -160 {lab=vgp}
N 180 -160 240 -160 {lab=vgp}
N 180 -160 180 -110 {lab=vgp}
N 80 -130 80 -40 {lab=n1}
N 80 -40 80 30 {lab=n1}
N 80 -40 150 -40 {lab=n1}
N 150 -40 150 60 {lab=n1}
N 120 60 150 60 {lab=n1}
N 150 60 240 60 {lab=n1}
N 80 90 80 260 {lab=vss}
N 280 90 280 260 {lab=vss}
N 280 -130 280 -50 {lab=o1}
N 280 -50 280 30 {lab=o1}
N 280 -50 480 -50 {lab=o1}
N 480 -50 560 -50 {lab=o1}
N 480 -50 480 30 {lab=o1}
N 480 30 1000 30 {lab=o1}
N 1000 30 1000 -50 {lab=o1}
N 1000 -50 1060 -50 {lab=o1}
N 600 -400 600 -350 {lab=vdd}
N 600 -290 600 -160 {lab=y}
N 600 -160 600 -80 {lab=y}
N 600 -160 660 -160 {lab=y}
N 600 -20 600 90 {lab=d3}
N 600 90 600 130 {lab=d3}
N 600 90 680 90 {lab=d3}
N 680 90 680 160 {lab=d3}
N 640 160 680 160 {lab=d3}
N 680 160 1060 160 {lab=d3}
N 600 190 600 260 {lab=vss}
N 1100 -400 1100 -350 {lab=vdd}
N 1100 -290 1100 -160 {lab=x}
N 1100 -160 1100 -80 {lab=x}
N 1100 -160 1160 -160 {lab=x}
N 1100 -20 1100 60 {lab=d4}
N 1100 60 1100 130 {lab=d4}
N 1100 190 1100 260 {lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 -320 0 0 {name=MT1 l=4u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 180 -320 180 -350 {lab=vdd}
T {4u/4u  400 nA tail, four vpb units} 250 -345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -160 0 1 {name=M1 l=4u w=48u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {48u/4u  sense input, 12u fingers} -150 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 -160 0 0 {name=M2 l=4u w=48u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {48u/4u  input at vcm, 12u fingers} 300 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 60 0 1 {name=M9 l=20u w=0.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 80 60 80 90 {lab=vss}
T {0.5u/20u  mirror diode, long for low gds} -150 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 60 0 0 {name=M10 l=20u w=0.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 280 60 280 90 {lab=vss}
T {0.5u/20u  mirror output} 370 35 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 580 -320 0 0 {name=M11 l=8u w=5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 560 -320 0 0 {name=l10 sig_type=std_logic lab=vpb}
N 600 -320 600 -350 {lab=vdd}
T {5u/8u  250 nA load of M8, long to match} 680 -345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 -50 0 0 {name=M8 l=2u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 600 -50 660 -50 {lab=vss}
C {lab_pin.sym} 660 -50 0 1 {name=l11 sig_type=std_logic lab=vss}
T {4u/2u  Y driver, small gate, fast o1} 680 -85 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 160 0 1 {name=M3 l=40u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 600 160 600 190 {lab=vss}
T {10u/40u  X mirror diode, large for dI} 700 115 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 -320 0 0 {name=M12 l=8u w=5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 -320 0 0 {name=l12 sig_type=std_logic lab=vpb}
N 1100 -320 1100 -350 {lab=vdd}
T {5u/8u  250 nA load of M16, error reaches Y} 1180 -345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 -50 0 0 {name=M16 l=4u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1100 -50 1160 -50 {lab=vss}
C {lab_pin.sym} 1160 -50 0 1 {name=l13 sig_type=std_logic lab=vss}
T {2u/4u  weaker than M8, room for itself} 1180 -85 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 160 0 0 {name=M4 l=40u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1100 160 1100 190 {lab=vss}
T {10u/40u  copy of M3, X current} 1190 135 0 0 0.2 0.2 {}
N 1680 -400 1680 -350 {lab=vdd}
N 1680 -290 1680 -240 {lab=t2}
N 1580 -240 1680 -240 {lab=t2}
N 1680 -240 1780 -240 {lab=t2}
N 1580 -240 1580 -190 {lab=t2}
N 1780 -240 1780 -190 {lab=t2}
N 1500 -160 1580 -160 {lab=zs}
N 1620 -160 1680 -160 {lab=vss}
N 1680 -160 1740 -160 {lab=vss}
N 1680 -160 1680 -120 {lab=vss}
N 1580 -130 1580 -40 {lab=n2}
N 1580 -40 1580 30 {lab=n2}
N 1580 -40 1650 -40 {lab=n2}
N 1650 -40 1650 60 {lab=n2}
N 1620 60 1650 60 {lab=n2}
N 1650 60 1740 60 {lab=n2}
N 1580 90 1580 260 {lab=vss}
N 1780 90 1780 260 {lab=vss}
N 1780 -130 1780 -50 {lab=o2}
N 1780 -50 1780 30 {lab=o2}
N 1780 -50 1980 -50 {lab=o2}
N 1980 -50 1980 60 {lab=o2}
N 1980 60 2060 60 {lab=o2}
N 2100 -400 2100 -350 {lab=vdd}
N 2100 -290 2100 0 {lab=z}
N 2100 0 2100 30 {lab=z}
N 2100 90 2100 260 {lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1660 -320 0 0 {name=MT2 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1640 -320 0 0 {name=l14 sig_type=std_logic lab=vpb}
N 1680 -320 1680 -350 {lab=vdd}
T {1u/4u  100 nA tail, copy of MP0} 1750 -345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -160 0 1 {name=M5 l=8u w=3u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {3u/8u  bulk-driven feedback input, 33 nA/um keeps t2 low} 1350 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 -160 0 0 {name=M6 l=8u w=3u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1780 -160 1840 -160 {lab=x}
C {lab_pin.sym} 1840 -160 0 1 {name=l15 sig_type=std_logic lab=x}
C {lab_pin.sym} 1680 -120 3 0 {name=l16 sig_type=std_logic lab=vss}
T {3u/8u  bulk-driven input from X} 1800 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 60 0 1 {name=M13 l=4u w=1u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1580 60 1580 90 {lab=vss}
T {1u/4u  mirror diode, n2 low for M5} 1400 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 60 0 0 {name=M14 l=4u w=1u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1780 60 1780 90 {lab=vss}
T {1u/4u  mirror output} 1870 35 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 -320 0 0 {name=M15 l=4u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2060 -320 0 0 {name=l17 sig_type=std_logic lab=vpb}
N 2100 -320 2100 -350 {lab=vdd}
T {8u/4u  800 nA pull-up of Z} 2170 -345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 60 0 0 {name=M7 l=6u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2100 60 2100 90 {lab=vss}
T {16u/6u  Z pull-down, area sets o2 pole} 2190 35 0 0 0.2 0.2 {}
N 2460 -400 2460 -350 {lab=vdd}
N 2760 -400 2760 -190 {lab=vdd}
N 2460 -290 2460 -240 {lab=vg}
N 2460 -240 2460 -190 {lab=vg}
N 2460 -240 2580 -240 {lab=vg}
N 2580 -240 2580 -160 {lab=vg}
N 2500 -160 2580 -160 {lab=vg}
N 2580 -160 2720 -160 {lab=vg}
N 2580 -160 2580 -130 {lab=vg}
N 2460 -130 2460 0 {lab=z}
N 2100 0 2460 0 {lab=z}
N 2460 0 2760 0 {lab=z}
N 2760 -130 2760 0 {lab=z}
N 2760 0 2840 0 {lab=z}
C {sg13g2_pr/sg13_lv_pmos.sym} 2440 -320 0 0 {name=MIR l=40u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 -320 0 0 {name=l18 sig_type=std_logic lab=vpb}
N 2460 -320 2460 -350 {lab=vdd}
T {0.5u/40u  6 nA into MR, long L} 2530 -345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2480 -160 0 1 {name=MR l=4u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2460 -160 2400 -160 {lab=vss}
C {lab_pin.sym} 2400 -160 0 0 {name=l19 sig_type=std_logic lab=vss}
T {0.5u/4u  replica, vg a Vgs above Z} 2200 -215 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2740 -160 0 0 {name=MF l=4u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2760 -160 2820 -160 {lab=vss}
C {lab_pin.sym} 2820 -160 0 1 {name=l20 sig_type=std_logic lab=vss}
T {10u/4u  0.5 uA follower, boosts a falling Z} 2850 -195 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2580 -100 0 0 {name=CG model=cap_cmim w=36e-6 l=36e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2580 -70 3 0 {name=l21 sig_type=std_logic lab=vss}
T {36u x 36u  2 pF holds vg} 2600 -40 0 0 0.2 0.2 {}
