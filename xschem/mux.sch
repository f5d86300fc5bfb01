v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -200 0 0 {name=p1 lab=vdd}
C {iopin.sym} -200 -170 0 0 {name=p2 lab=vss}
C {iopin.sym} -200 -140 0 0 {name=p3 lab=vcm}
C {iopin.sym} -200 -110 0 0 {name=p4 lab=snsr}
C {iopin.sym} -200 -80 0 0 {name=p5 lab=rref}
C {ipin.sym} -200 -50 0 0 {name=p6 lab=sel}
C {ipin.sym} -200 -20 0 0 {name=p7 lab=selb}
C {iopin.sym} -200 10 0 0 {name=p8 lab=ym}
C {iopin.sym} -200 40 0 0 {name=p9 lab=y}
T {mux.sch  --  sensor and reference select with Riso} -40 -260 0 0 0.4 0.4 {}
T {Select gates} 0 -220 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -100 0 0 {name=MNREF l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -130 0 0 {name=l1 sig_type=std_logic lab=rref}
C {lab_pin.sym} 80 -100 0 0 {name=l2 sig_type=std_logic lab=sel}
C {lab_pin.sym} 120 -70 0 0 {name=l3 sig_type=std_logic lab=ym}
C {lab_pin.sym} 120 -100 0 0 {name=l4 sig_type=std_logic lab=vss}
T {Same size as a trim gate: Ron under 1.7k at slow from 0.1 to 0.65 V} 190 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -100 0 0 {name=MPREF l=0.13u w=80u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -70 0 0 {name=l5 sig_type=std_logic lab=rref}
C {lab_pin.sym} 380 -100 0 0 {name=l6 sig_type=std_logic lab=selb}
C {lab_pin.sym} 420 -130 0 0 {name=l7 sig_type=std_logic lab=ym}
C {lab_pin.sym} 420 -100 0 0 {name=l8 sig_type=std_logic lab=vdd}
T {PMOS half of the same gate} 490 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 100 0 0 {name=MNSNS l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 70 0 0 {name=l9 sig_type=std_logic lab=snsr}
C {lab_pin.sym} 80 100 0 0 {name=l10 sig_type=std_logic lab=selb}
C {lab_pin.sym} 120 130 0 0 {name=l11 sig_type=std_logic lab=ym}
C {lab_pin.sym} 120 100 0 0 {name=l12 sig_type=std_logic lab=vss}
T {Copy of MNREF/MPREF, so the two Ron match} 190 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 100 0 0 {name=MPSNS l=0.13u w=80u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 130 0 0 {name=l13 sig_type=std_logic lab=snsr}
C {lab_pin.sym} 380 100 0 0 {name=l14 sig_type=std_logic lab=sel}
C {lab_pin.sym} 420 70 0 0 {name=l15 sig_type=std_logic lab=ym}
C {lab_pin.sym} 420 100 0 0 {name=l16 sig_type=std_logic lab=vdd}
T {PMOS half of the same gate} 490 80 0 0 0.2 0.2 {}
T {Idle pin parked at vcm} 0 230 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 350 0 0 {name=MNPREF l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 320 0 0 {name=l17 sig_type=std_logic lab=rref}
C {lab_pin.sym} 80 350 0 0 {name=l18 sig_type=std_logic lab=selb}
C {lab_pin.sym} 120 380 0 0 {name=l19 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 120 350 0 0 {name=l20 sig_type=std_logic lab=vss}
T {Small: only holds the idle pin, Ron of no concern} 190 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 350 0 0 {name=MPPREF l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 380 0 0 {name=l21 sig_type=std_logic lab=rref}
C {lab_pin.sym} 380 350 0 0 {name=l22 sig_type=std_logic lab=sel}
C {lab_pin.sym} 420 320 0 0 {name=l23 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 420 350 0 0 {name=l24 sig_type=std_logic lab=vdd}
T {PMOS half of the same gate} 490 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 550 0 0 {name=MNPSNS l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 520 0 0 {name=l25 sig_type=std_logic lab=snsr}
C {lab_pin.sym} 80 550 0 0 {name=l26 sig_type=std_logic lab=sel}
C {lab_pin.sym} 120 580 0 0 {name=l27 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 120 550 0 0 {name=l28 sig_type=std_logic lab=vss}
T {Small: only holds the idle pin, Ron of no concern} 190 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 550 0 0 {name=MPPSNS l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 580 0 0 {name=l29 sig_type=std_logic lab=snsr}
C {lab_pin.sym} 380 550 0 0 {name=l30 sig_type=std_logic lab=selb}
C {lab_pin.sym} 420 520 0 0 {name=l31 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 420 550 0 0 {name=l32 sig_type=std_logic lab=vdd}
T {PMOS half of the same gate} 490 530 0 0 0.2 0.2 {}
T {Isolation resistor} 800 -220 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 900 -100 0 0 {name=RISO w=0.5e-6 l=58.65e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 -130 0 0 {name=l33 sig_type=std_logic lab=ym}
C {lab_pin.sym} 900 -70 0 0 {name=l34 sig_type=std_logic lab=y}
T {Riso 29.86k rppd, so Riso + Ron is 30k at tt. The Y-X loop margin needs this value, so change it here only} 990 -120 0 0 0.2 0.2 {}
C {capa.sym} 900 150 0 0 {name=CWYM m=1 value=10f footprint=1206 device="wire load"}
C {lab_pin.sym} 900 120 0 0 {name=l35 sig_type=std_logic lab=ym}
C {lab_pin.sym} 900 180 0 0 {name=l36 sig_type=std_logic lab=vss}
T {wire load estimate} 940 140 0 0 0.2 0.2 {}
