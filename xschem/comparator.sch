v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -200 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 -170 0 0 {name=p2 lab=vss}
C {ipin.sym} -300 -140 0 0 {name=p3 lab=clk}
C {ipin.sym} -300 -110 0 0 {name=p4 lab=inp}
C {ipin.sym} -300 -80 0 0 {name=p5 lab=inn}
C {opin.sym} -300 -50 0 0 {name=p6 lab=cmp}
T {comparator.sch  --  PMOS StrongARM with NOR latch} -40 -260 0 0 0.4 0.4 {}
T {Tail and input pair} -100 -230 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -150 0 0 {name=MTAIL l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -120 0 0 {name=l1 sig_type=std_logic lab=tail}
C {lab_pin.sym} -20 -150 0 0 {name=l2 sig_type=std_logic lab=clk}
C {lab_pin.sym} 20 -180 0 0 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -150 0 0 {name=l4 sig_type=std_logic lab=vdd}
T {Weak and long: keeps the pair in weak inversion, low leakage in reset} 90 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MINP l=1u w=192u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l5 sig_type=std_logic lab=xa}
C {lab_pin.sym} -20 0 0 0 {name=l6 sig_type=std_logic lab=inp}
C {lab_pin.sym} 20 -30 0 0 {name=l7 sig_type=std_logic lab=tail}
C {lab_pin.sym} 20 0 0 0 {name=l8 sig_type=std_logic lab=vdd}
T {192 um2: 0.22 mV threshold sigma of the pair, wide for high gm/Id} 90 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=MINN l=1u w=192u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 30 0 0 {name=l9 sig_type=std_logic lab=xb}
C {lab_pin.sym} 380 0 0 0 {name=l10 sig_type=std_logic lab=inn}
C {lab_pin.sym} 420 -30 0 0 {name=l11 sig_type=std_logic lab=tail}
C {lab_pin.sym} 420 0 0 0 {name=l12 sig_type=std_logic lab=vdd}
T {Matches MINP} 490 -20 0 0 0.2 0.2 {}
T {Regenerative pair} -100 100 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=MCPA l=2u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 0 {name=l13 sig_type=std_logic lab=outa}
C {lab_pin.sym} -20 200 0 0 {name=l14 sig_type=std_logic lab=outb}
C {lab_pin.sym} 20 170 0 0 {name=l15 sig_type=std_logic lab=xa}
C {lab_pin.sym} 20 200 0 0 {name=l16 sig_type=std_logic lab=vdd}
T {32 um2: up to a third of its 0.39 mV sigma reaches the input} 90 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 200 0 0 {name=MCPB l=2u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 230 0 0 {name=l17 sig_type=std_logic lab=outb}
C {lab_pin.sym} 380 200 0 0 {name=l18 sig_type=std_logic lab=outa}
C {lab_pin.sym} 420 170 0 0 {name=l19 sig_type=std_logic lab=xb}
C {lab_pin.sym} 420 200 0 0 {name=l20 sig_type=std_logic lab=vdd}
T {Matches MCPA} 490 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 350 0 0 {name=MCNA l=4u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 320 0 0 {name=l21 sig_type=std_logic lab=outa}
C {lab_pin.sym} -20 350 0 0 {name=l22 sig_type=std_logic lab=outb}
C {lab_pin.sym} 20 380 0 0 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 350 0 0 {name=l24 sig_type=std_logic lab=vss}
T {64 um2: up to a quarter of its 0.49 mV sigma reaches the input} 90 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 350 0 0 {name=MCNB l=4u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 320 0 0 {name=l25 sig_type=std_logic lab=outb}
C {lab_pin.sym} 380 350 0 0 {name=l26 sig_type=std_logic lab=outa}
C {lab_pin.sym} 420 380 0 0 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 350 0 0 {name=l28 sig_type=std_logic lab=vss}
T {Matches MCNA} 490 330 0 0 0.2 0.2 {}
T {Reset to ground} 800 -230 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -150 0 0 {name=MRSTXA l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -180 0 0 {name=l29 sig_type=std_logic lab=xa}
C {lab_pin.sym} 880 -150 0 0 {name=l30 sig_type=std_logic lab=clk}
C {lab_pin.sym} 920 -120 0 0 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 -150 0 0 {name=l32 sig_type=std_logic lab=vss}
T {4 um2: its leakage mismatch at 85 C reaches the input} 990 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -150 0 0 {name=MRSTXB l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 -180 0 0 {name=l33 sig_type=std_logic lab=xb}
C {lab_pin.sym} 1080 -150 0 0 {name=l34 sig_type=std_logic lab=clk}
C {lab_pin.sym} 1120 -120 0 0 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1120 -150 0 0 {name=l36 sig_type=std_logic lab=vss}
T {Matches MRSTXA} 1190 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -150 0 0 {name=MRSTOUTA l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 -180 0 0 {name=l37 sig_type=std_logic lab=outa}
C {lab_pin.sym} 1280 -150 0 0 {name=l38 sig_type=std_logic lab=clk}
C {lab_pin.sym} 1320 -120 0 0 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 -150 0 0 {name=l40 sig_type=std_logic lab=vss}
T {Matches MRSTXA} 1390 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -150 0 0 {name=MRSTOUTB l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -180 0 0 {name=l41 sig_type=std_logic lab=outb}
C {lab_pin.sym} 1480 -150 0 0 {name=l42 sig_type=std_logic lab=clk}
C {lab_pin.sym} 1520 -120 0 0 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 -150 0 0 {name=l44 sig_type=std_logic lab=vss}
T {Matches MRSTXA} 1590 -170 0 0 0.2 0.2 {}
C {capa.sym} 900 50 0 0 {name=CWA m=1 value=5f footprint=1206 device="wire load"}
C {lab_pin.sym} 900 20 0 0 {name=l45 sig_type=std_logic lab=outa}
C {lab_pin.sym} 900 80 0 0 {name=l46 sig_type=std_logic lab=vss}
T {wire load estimate} 940 40 0 0 0.2 0.2 {}
C {capa.sym} 1100 50 0 0 {name=CWB m=1 value=5f footprint=1206 device="wire load"}
C {lab_pin.sym} 1100 20 0 0 {name=l47 sig_type=std_logic lab=outb}
C {lab_pin.sym} 1100 80 0 0 {name=l48 sig_type=std_logic lab=vss}
T {wire load estimate} 1140 40 0 0 0.2 0.2 {}
T {NOR set-reset latch} 800 150 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 250 0 0 {name=MP1Q l=0.25u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 280 0 0 {name=l49 sig_type=std_logic lab=mq}
C {lab_pin.sym} 880 250 0 0 {name=l50 sig_type=std_logic lab=outa}
C {lab_pin.sym} 920 220 0 0 {name=l51 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 250 0 0 {name=l52 sig_type=std_logic lab=vdd}
T {Strong pull-up, weak pull-down: threshold held high} 990 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 400 0 0 {name=MP2Q l=0.25u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 430 0 0 {name=l53 sig_type=std_logic lab=q}
C {lab_pin.sym} 880 400 0 0 {name=l54 sig_type=std_logic lab=qb}
C {lab_pin.sym} 920 370 0 0 {name=l55 sig_type=std_logic lab=mq}
C {lab_pin.sym} 920 400 0 0 {name=l56 sig_type=std_logic lab=vdd}
T {Series pull-up} 990 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 550 0 0 {name=MN1Q l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 520 0 0 {name=l57 sig_type=std_logic lab=q}
C {lab_pin.sym} 880 550 0 0 {name=l58 sig_type=std_logic lab=outa}
C {lab_pin.sym} 920 580 0 0 {name=l59 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 550 0 0 {name=l60 sig_type=std_logic lab=vss}
T {Weak pull-down} 990 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 550 0 0 {name=MN2Q l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 520 0 0 {name=l61 sig_type=std_logic lab=q}
C {lab_pin.sym} 1080 550 0 0 {name=l62 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1120 580 0 0 {name=l63 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1120 550 0 0 {name=l64 sig_type=std_logic lab=vss}
T {Weak pull-down} 1190 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 250 0 0 {name=MP1QB l=0.25u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 280 0 0 {name=l65 sig_type=std_logic lab=mqb}
C {lab_pin.sym} 1380 250 0 0 {name=l66 sig_type=std_logic lab=outb}
C {lab_pin.sym} 1420 220 0 0 {name=l67 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 250 0 0 {name=l68 sig_type=std_logic lab=vdd}
T {Strong pull-up, weak pull-down: threshold held high} 1490 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 400 0 0 {name=MP2QB l=0.25u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 430 0 0 {name=l69 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1380 400 0 0 {name=l70 sig_type=std_logic lab=q}
C {lab_pin.sym} 1420 370 0 0 {name=l71 sig_type=std_logic lab=mqb}
C {lab_pin.sym} 1420 400 0 0 {name=l72 sig_type=std_logic lab=vdd}
T {Series pull-up} 1490 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 550 0 0 {name=MN1QB l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 520 0 0 {name=l73 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1380 550 0 0 {name=l74 sig_type=std_logic lab=outb}
C {lab_pin.sym} 1420 580 0 0 {name=l75 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 550 0 0 {name=l76 sig_type=std_logic lab=vss}
T {Weak pull-down} 1490 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 550 0 0 {name=MN2QB l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 520 0 0 {name=l77 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1580 550 0 0 {name=l78 sig_type=std_logic lab=q}
C {lab_pin.sym} 1620 580 0 0 {name=l79 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 550 0 0 {name=l80 sig_type=std_logic lab=vss}
T {Weak pull-down} 1690 530 0 0 0.2 0.2 {}
T {Output buffer} 800 650 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 750 0 0 {name=MPOUT l=0.25u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 780 0 0 {name=l81 sig_type=std_logic lab=cmp}
C {lab_pin.sym} 880 750 0 0 {name=l82 sig_type=std_logic lab=qb}
C {lab_pin.sym} 920 720 0 0 {name=l83 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 750 0 0 {name=l84 sig_type=std_logic lab=vdd}
T {cmp is high when inp is above inn} 990 730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 900 0 0 {name=MNOUT l=0.25u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 870 0 0 {name=l85 sig_type=std_logic lab=cmp}
C {lab_pin.sym} 880 900 0 0 {name=l86 sig_type=std_logic lab=qb}
C {lab_pin.sym} 920 930 0 0 {name=l87 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 900 0 0 {name=l88 sig_type=std_logic lab=vss}
T {Small logic load only} 990 880 0 0 0.2 0.2 {}
C {capa.sym} 1300 50 0 0 {name=CWXA m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 1300 20 0 0 {name=lw0 sig_type=std_logic lab=xa}
C {lab_pin.sym} 1300 80 0 0 {name=lw1 sig_type=std_logic lab=vss}
C {capa.sym} 1500 50 0 0 {name=CWXB m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 1500 20 0 0 {name=lw2 sig_type=std_logic lab=xb}
C {lab_pin.sym} 1500 80 0 0 {name=lw3 sig_type=std_logic lab=vss}
C {capa.sym} 1700 50 0 0 {name=CWQ m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 1700 20 0 0 {name=lw4 sig_type=std_logic lab=q}
C {lab_pin.sym} 1700 80 0 0 {name=lw5 sig_type=std_logic lab=vss}
C {capa.sym} 1900 50 0 0 {name=CWQB m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 1900 20 0 0 {name=lw6 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1900 80 0 0 {name=lw7 sig_type=std_logic lab=vss}
C {capa.sym} 2100 50 0 0 {name=CWMQ m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 2100 20 0 0 {name=lw8 sig_type=std_logic lab=mq}
C {lab_pin.sym} 2100 80 0 0 {name=lw9 sig_type=std_logic lab=vss}
C {capa.sym} 2300 50 0 0 {name=CWMQB m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 2300 20 0 0 {name=lw10 sig_type=std_logic lab=mqb}
C {lab_pin.sym} 2300 80 0 0 {name=lw11 sig_type=std_logic lab=vss}
C {capa.sym} 2500 50 0 0 {name=CWT m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 2500 20 0 0 {name=lw12 sig_type=std_logic lab=tail}
C {lab_pin.sym} 2500 80 0 0 {name=lw13 sig_type=std_logic lab=vss}
C {capa.sym} 2700 50 0 0 {name=CWO m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 2700 20 0 0 {name=lw14 sig_type=std_logic lab=cmp}
C {lab_pin.sym} 2700 80 0 0 {name=lw15 sig_type=std_logic lab=vss}
T {wire load estimates on every inner node, which also keep the transient from stalling at the comparator edges} 1300 110 0 0 0.2 0.2 {}
