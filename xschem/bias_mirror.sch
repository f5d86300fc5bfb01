v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -60 -200 0 1 {name=p1 lab=vdd}
C {iopin.sym} -60 200 0 1 {name=p2 lab=vss}
C {ipin.sym} 0 30 0 0 {name=p3 lab=ibias}
C {opin.sym} 560 0 0 0 {name=p4 lab=vpb}
C {opin.sym} 780 0 0 0 {name=p5 lab=vgp}
L 4 -60 -340 960 -340 {}
L 4 -60 -280 960 -280 {}
T {bias_mirror.sch  --  vpb and vgp bias from ibias} -40 -330 0 0 0.4 0.4 {}
N -60 -200 400 -200 {lab=vdd}
N 400 -200 700 -200 {lab=vdd}
N -60 200 80 200 {lab=vss}
N 80 200 400 200 {lab=vss}
N 400 200 700 200 {lab=vss}
N 0 30 80 30 {lab=ibias}
N 80 30 80 70 {lab=ibias}
N 80 30 150 30 {lab=ibias}
N 150 30 150 100 {lab=ibias}
N 120 100 150 100 {lab=ibias}
N 150 100 360 100 {lab=ibias}
N 80 100 80 130 {lab=vss}
N 80 130 80 200 {lab=vss}
N 400 100 400 130 {lab=vss}
N 400 130 400 200 {lab=vss}
N 400 -70 400 0 {lab=vpb}
N 400 0 400 70 {lab=vpb}
N 400 0 500 0 {lab=vpb}
N 500 0 500 -100 {lab=vpb}
N 440 -100 500 -100 {lab=vpb}
N 500 -100 660 -100 {lab=vpb}
N 500 0 560 0 {lab=vpb}
N 400 -200 400 -130 {lab=vdd}
N 400 -130 400 -100 {lab=vdd}
N 700 -200 700 -130 {lab=vdd}
N 700 -130 700 -100 {lab=vdd}
N 700 -70 700 0 {lab=vgp}
N 700 0 700 30 {lab=vgp}
N 700 30 700 70 {lab=vgp}
N 700 30 630 30 {lab=vgp}
N 630 30 630 100 {lab=vgp}
N 630 100 660 100 {lab=vgp}
N 700 0 780 0 {lab=vgp}
N 700 100 700 130 {lab=vss}
N 700 130 700 200 {lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 100 0 1 {name=MN0 l=4u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {2.5u/4u  250 nA reference, long L} 170 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 100 0 0 {name=MN1 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {1u/4u  100 nA into MP0} 470 75 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 -100 0 1 {name=MP0 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {1u/4u  vpb diode, PMOS unit} 180 -125 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 -100 0 0 {name=MP1 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {1u/4u  100 nA gate-bias branch} 770 -125 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 100 0 0 {name=MN2 l=40u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {0.5u/40u  weak diode lifts vgp} 770 75 0 0 0.2 0.2 {}
