v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -300 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -260 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -220 0 0 {name=p3 lab=ibias}
C {devices/opin.sym} -400 -180 0 0 {name=p4 lab=vpb}
C {devices/opin.sym} -400 -140 0 0 {name=p5 lab=vgp}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MN0
l=4u
w=2.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l6 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} -20 0 2 0 {name=l7 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 20 30 0 0 {name=l8 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 0 0 0 {name=l9 sig_type=std_logic lab=vss}
T {MN0 2.5u/4u} 40 -20 0 0 0.2 0.2 {}
T {250 nA reference diode, long L for the fast corner} 40 5 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MN1
l=4u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l10 sig_type=std_logic lab=vpb}
C {devices/lab_pin.sym} 380 0 2 0 {name=l11 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 420 30 0 0 {name=l12 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 0 0 0 {name=l13 sig_type=std_logic lab=vss}
T {MN1 1u/4u} 440 -20 0 0 0.2 0.2 {}
T {100 nA into the PMOS diode} 440 5 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -300 0 0 {name=MP0
l=4u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -270 0 0 {name=l14 sig_type=std_logic lab=vpb}
C {devices/lab_pin.sym} 380 -300 2 0 {name=l15 sig_type=std_logic lab=vpb}
C {devices/lab_pin.sym} 420 -330 0 0 {name=l16 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 420 -300 0 0 {name=l17 sig_type=std_logic lab=vdd}
T {MP0 1u/4u} 440 -320 0 0 0.2 0.2 {}
T {vpb diode, unit of every PMOS source} 440 -295 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -300 0 0 {name=MP1
l=4u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 820 -270 0 0 {name=l18 sig_type=std_logic lab=vgp}
C {devices/lab_pin.sym} 780 -300 2 0 {name=l19 sig_type=std_logic lab=vpb}
C {devices/lab_pin.sym} 820 -330 0 0 {name=l20 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 820 -300 0 0 {name=l21 sig_type=std_logic lab=vdd}
T {MP1 1u/4u} 840 -320 0 0 0.2 0.2 {}
T {100 nA gate-bias branch} 840 -295 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=MN2
l=4u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l22 sig_type=std_logic lab=vgp}
C {devices/lab_pin.sym} 780 0 2 0 {name=l23 sig_type=std_logic lab=vgp}
C {devices/lab_pin.sym} 820 30 0 0 {name=l24 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 0 0 0 {name=l25 sig_type=std_logic lab=vss}
T {MN2 1u/4u} 840 -20 0 0 0.2 0.2 {}
T {vgp one NMOS Vgs up, so the Y-X tail sits near vcm} 840 5 0 0 0.2 0.2 {}
