v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -360 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -400 -320 0 0 {name=p3 lab=y}
C {devices/ipin.sym} -400 -280 0 0 {name=p4 lab=ys}
C {devices/opin.sym} -400 -240 0 0 {name=p5 lab=x}
C {devices/opin.sym} -400 -200 0 0 {name=p6 lab=z}
C {devices/ipin.sym} -400 -160 0 0 {name=p7 lab=zs}
C {devices/ipin.sym} -400 -120 0 0 {name=p8 lab=vcm}
C {devices/ipin.sym} -400 -80 0 0 {name=p9 lab=vpb}
C {devices/ipin.sym} -400 -40 0 0 {name=p10 lab=vgp}
T {Y-X current buffer} 0 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -400 0 0 {name=MT1
l=4u
w=3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -370 0 0 {name=l11 sig_type=std_logic lab=t1}
C {devices/lab_pin.sym} -20 -400 2 0 {name=l12 sig_type=std_logic lab=vpb}
C {devices/lab_pin.sym} 20 -430 0 0 {name=l13 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 -400 0 0 {name=l14 sig_type=std_logic lab=vdd}
T {MT1 3u/4u} 40 -420 0 0 0.2 0.2 {}
T {300 nA tail, bulk gm sets the Y-X crossover near 400 kHz} 40 -395 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=M1
l=4u
w=48u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -170 0 0 {name=l15 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} -20 -200 2 0 {name=l16 sig_type=std_logic lab=vgp}
C {devices/lab_pin.sym} 20 -230 0 0 {name=l17 sig_type=std_logic lab=t1}
C {devices/lab_pin.sym} 20 -200 0 0 {name=l18 sig_type=std_logic lab=ys}
T {M1 48u/4u} 40 -220 0 0 0.2 0.2 {}
T {bulk-driven sense input, wide for weak inversion} 40 -195 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -200 0 0 {name=M2
l=4u
w=48u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -170 0 0 {name=l19 sig_type=std_logic lab=o1}
C {devices/lab_pin.sym} 380 -200 2 0 {name=l20 sig_type=std_logic lab=vgp}
C {devices/lab_pin.sym} 420 -230 0 0 {name=l21 sig_type=std_logic lab=t1}
C {devices/lab_pin.sym} 420 -200 0 0 {name=l22 sig_type=std_logic lab=vcm}
T {M2 48u/4u} 440 -220 0 0 0.2 0.2 {}
T {bulk-driven reference input at vcm} 440 -195 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M9
l=20u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l23 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} -20 0 2 0 {name=l24 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 20 30 0 0 {name=l25 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 0 0 0 {name=l26 sig_type=std_logic lab=vss}
T {M9 0.5u/20u} 40 -20 0 0 0.2 0.2 {}
T {mirror diode, narrow and long for low gds} 40 5 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=M10
l=20u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l27 sig_type=std_logic lab=o1}
C {devices/lab_pin.sym} 380 0 2 0 {name=l28 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 420 30 0 0 {name=l29 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 0 0 0 {name=l30 sig_type=std_logic lab=vss}
T {M10 0.5u/20u} 440 -20 0 0 0.2 0.2 {}
T {mirror output} 440 5 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -200 0 0 {name=M8
l=2u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 820 -230 0 0 {name=l31 sig_type=std_logic lab=y}
C {devices/lab_pin.sym} 780 -200 2 0 {name=l32 sig_type=std_logic lab=o1}
C {devices/lab_pin.sym} 820 -170 0 0 {name=l33 sig_type=std_logic lab=d3}
C {devices/lab_pin.sym} 820 -200 0 0 {name=l34 sig_type=std_logic lab=vss}
T {M8 4u/2u} 840 -220 0 0 0.2 0.2 {}
T {Y driver, small gate keeps o1 fast, its current goes into M3} 840 -195 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=M3
l=40u
w=10u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l35 sig_type=std_logic lab=d3}
C {devices/lab_pin.sym} 780 0 2 0 {name=l36 sig_type=std_logic lab=d3}
C {devices/lab_pin.sym} 820 30 0 0 {name=l37 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 0 0 0 {name=l38 sig_type=std_logic lab=vss}
T {M3 10u/40u} 840 -20 0 0 0.2 0.2 {}
T {diode of the X mirror, large area for dI, outside the Y loop} 840 5 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -200 0 0 {name=M16
l=2u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 -230 0 0 {name=l39 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 1180 -200 2 0 {name=l40 sig_type=std_logic lab=o1}
C {devices/lab_pin.sym} 1220 -170 0 0 {name=l41 sig_type=std_logic lab=d4}
C {devices/lab_pin.sym} 1220 -200 0 0 {name=l42 sig_type=std_logic lab=vss}
T {M16 4u/2u} 1240 -220 0 0 0.2 0.2 {}
T {copy of M8, holds M4 at the drain voltage of M3} 1240 -195 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=M4
l=40u
w=10u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l43 sig_type=std_logic lab=d4}
C {devices/lab_pin.sym} 1180 0 2 0 {name=l44 sig_type=std_logic lab=d3}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l45 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l46 sig_type=std_logic lab=vss}
T {M4 10u/40u} 1240 -20 0 0 0.2 0.2 {}
T {copy of M3 gives the X current} 1240 5 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -400 0 0 {name=M11
l=8u
w=5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 820 -370 0 0 {name=l47 sig_type=std_logic lab=y}
C {devices/lab_pin.sym} 780 -400 2 0 {name=l48 sig_type=std_logic lab=vpb}
C {devices/lab_pin.sym} 820 -430 0 0 {name=l49 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 820 -400 0 0 {name=l50 sig_type=std_logic lab=vdd}
T {M11 5u/8u} 840 -420 0 0 0.2 0.2 {}
T {250 nA load of M8, long for matching and low gds at X} 840 -395 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -400 0 0 {name=M12
l=8u
w=5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 -370 0 0 {name=l51 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 1180 -400 2 0 {name=l52 sig_type=std_logic lab=vpb}
C {devices/lab_pin.sym} 1220 -430 0 0 {name=l53 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1220 -400 0 0 {name=l54 sig_type=std_logic lab=vdd}
T {M12 5u/8u} 1240 -420 0 0 0.2 0.2 {}
T {250 nA load of M16, its current error reaches Y through Rf} 1240 -395 0 0 0.2 0.2 {}
T {X-Z voltage follower} 0 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=MT2
l=4u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 430 0 0 {name=l55 sig_type=std_logic lab=t2}
C {devices/lab_pin.sym} -20 400 2 0 {name=l56 sig_type=std_logic lab=vpb}
C {devices/lab_pin.sym} 20 370 0 0 {name=l57 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 400 0 0 {name=l58 sig_type=std_logic lab=vdd}
T {MT2 0.5u/4u} 40 380 0 0 0.2 0.2 {}
T {50 nA tail, low bulk gm keeps the crossover under the Z pole} 40 405 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=M5
l=8u
w=1.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 630 0 0 {name=l59 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} -20 600 2 0 {name=l60 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 570 0 0 {name=l61 sig_type=std_logic lab=t2}
C {devices/lab_pin.sym} 20 600 0 0 {name=l62 sig_type=std_logic lab=zs}
T {M5 1.5u/8u} 40 580 0 0 0.2 0.2 {}
T {bulk-driven feedback input, long L lifts t2 for headroom when fast} 40 605 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 600 0 0 {name=M6
l=8u
w=1.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 420 630 0 0 {name=l63 sig_type=std_logic lab=o2}
C {devices/lab_pin.sym} 380 600 2 0 {name=l64 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 570 0 0 {name=l65 sig_type=std_logic lab=t2}
C {devices/lab_pin.sym} 420 600 0 0 {name=l66 sig_type=std_logic lab=x}
T {M6 1.5u/8u} 440 580 0 0 0.2 0.2 {}
T {bulk-driven input from X} 440 605 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=M13
l=4u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 770 0 0 {name=l67 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} -20 800 2 0 {name=l68 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 20 830 0 0 {name=l69 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 800 0 0 {name=l70 sig_type=std_logic lab=vss}
T {M13 0.5u/4u} 40 780 0 0 0.2 0.2 {}
T {mirror diode} 40 805 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 800 0 0 {name=M14
l=4u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 420 770 0 0 {name=l71 sig_type=std_logic lab=o2}
C {devices/lab_pin.sym} 380 800 2 0 {name=l72 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 420 830 0 0 {name=l73 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 800 0 0 {name=l74 sig_type=std_logic lab=vss}
T {M14 0.5u/4u} 440 780 0 0 0.2 0.2 {}
T {mirror output} 440 805 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 800 0 0 {name=M7
l=12.5u
w=20u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 820 770 0 0 {name=l75 sig_type=std_logic lab=z}
C {devices/lab_pin.sym} 780 800 2 0 {name=l76 sig_type=std_logic lab=o2}
C {devices/lab_pin.sym} 820 830 0 0 {name=l77 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 800 0 0 {name=l78 sig_type=std_logic lab=vss}
T {M7 20u/12.5u} 840 780 0 0 0.2 0.2 {}
T {Z driver, gate area sets the dominant pole at o2} 840 805 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 400 0 0 {name=M15
l=4u
w=8u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 820 430 0 0 {name=l79 sig_type=std_logic lab=z}
C {devices/lab_pin.sym} 780 400 2 0 {name=l80 sig_type=std_logic lab=vpb}
C {devices/lab_pin.sym} 820 370 0 0 {name=l81 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 820 400 0 0 {name=l82 sig_type=std_logic lab=vdd}
T {M15 8u/4u} 840 380 0 0 0.2 0.2 {}
T {800 nA load of M7, large against the Rf current} 840 405 0 0 0.2 0.2 {}
