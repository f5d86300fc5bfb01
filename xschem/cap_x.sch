v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -200 0 0 {name=p1 lab=top}
C {iopin.sym} -300 -170 0 0 {name=p2 lab=bot}
T {cap_x.sch  --  20 pF integrating capacitor of X} -40 -260 0 0 0.4 0.4 {}
T {Sixteen cap_cmim units, 4 by 4} -100 -230 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 0 -100 0 0 {name=C1 model=cap_cmim w=28.82e-6 l=28.82e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -130 0 0 {name=l1 sig_type=std_logic lab=top}
C {lab_pin.sym} 0 -70 0 0 {name=l2 sig_type=std_logic lab=bot}
T {28.82 um square: 1.25 pF each, 20.0 pF in all at tt} 90 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 -100 0 0 {name=C2 model=cap_cmim w=28.82e-6 l=28.82e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 -130 0 0 {name=l3 sig_type=std_logic lab=top}
C {lab_pin.sym} 300 -70 0 0 {name=l4 sig_type=std_logic lab=bot}
C {sg13g2_pr/cap_cmim.sym} 600 -100 0 0 {name=C3 model=cap_cmim w=28.82e-6 l=28.82e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 -130 0 0 {name=l5 sig_type=std_logic lab=top}
C {lab_pin.sym} 600 -70 0 0 {name=l6 sig_type=std_logic lab=bot}
C {sg13g2_pr/cap_cmim.sym} 900 -100 0 0 {name=C4 model=cap_cmim w=28.82e-6 l=28.82e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 900 -130 0 0 {name=l7 sig_type=std_logic lab=top}
C {lab_pin.sym} 900 -70 0 0 {name=l8 sig_type=std_logic lab=bot}
C {sg13g2_pr/cap_cmim.sym} 0 100 0 0 {name=C5 model=cap_cmim w=28.82e-6 l=28.82e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 70 0 0 {name=l9 sig_type=std_logic lab=top}
C {lab_pin.sym} 0 130 0 0 {name=l10 sig_type=std_logic lab=bot}
C {sg13g2_pr/cap_cmim.sym} 300 100 0 0 {name=C6 model=cap_cmim w=28.82e-6 l=28.82e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 70 0 0 {name=l11 sig_type=std_logic lab=top}
C {lab_pin.sym} 300 130 0 0 {name=l12 sig_type=std_logic lab=bot}
C {sg13g2_pr/cap_cmim.sym} 600 100 0 0 {name=C7 model=cap_cmim w=28.82e-6 l=28.82e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 70 0 0 {name=l13 sig_type=std_logic lab=top}
C {lab_pin.sym} 600 130 0 0 {name=l14 sig_type=std_logic lab=bot}
C {sg13g2_pr/cap_cmim.sym} 900 100 0 0 {name=C8 model=cap_cmim w=28.82e-6 l=28.82e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 900 70 0 0 {name=l15 sig_type=std_logic lab=top}
C {lab_pin.sym} 900 130 0 0 {name=l16 sig_type=std_logic lab=bot}
C {sg13g2_pr/cap_cmim.sym} 0 300 0 0 {name=C9 model=cap_cmim w=28.82e-6 l=28.82e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 270 0 0 {name=l17 sig_type=std_logic lab=top}
C {lab_pin.sym} 0 330 0 0 {name=l18 sig_type=std_logic lab=bot}
C {sg13g2_pr/cap_cmim.sym} 300 300 0 0 {name=C10 model=cap_cmim w=28.82e-6 l=28.82e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 270 0 0 {name=l19 sig_type=std_logic lab=top}
C {lab_pin.sym} 300 330 0 0 {name=l20 sig_type=std_logic lab=bot}
C {sg13g2_pr/cap_cmim.sym} 600 300 0 0 {name=C11 model=cap_cmim w=28.82e-6 l=28.82e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 270 0 0 {name=l21 sig_type=std_logic lab=top}
C {lab_pin.sym} 600 330 0 0 {name=l22 sig_type=std_logic lab=bot}
C {sg13g2_pr/cap_cmim.sym} 900 300 0 0 {name=C12 model=cap_cmim w=28.82e-6 l=28.82e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 900 270 0 0 {name=l23 sig_type=std_logic lab=top}
C {lab_pin.sym} 900 330 0 0 {name=l24 sig_type=std_logic lab=bot}
C {sg13g2_pr/cap_cmim.sym} 0 500 0 0 {name=C13 model=cap_cmim w=28.82e-6 l=28.82e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 470 0 0 {name=l25 sig_type=std_logic lab=top}
C {lab_pin.sym} 0 530 0 0 {name=l26 sig_type=std_logic lab=bot}
C {sg13g2_pr/cap_cmim.sym} 300 500 0 0 {name=C14 model=cap_cmim w=28.82e-6 l=28.82e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 470 0 0 {name=l27 sig_type=std_logic lab=top}
C {lab_pin.sym} 300 530 0 0 {name=l28 sig_type=std_logic lab=bot}
C {sg13g2_pr/cap_cmim.sym} 600 500 0 0 {name=C15 model=cap_cmim w=28.82e-6 l=28.82e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 470 0 0 {name=l29 sig_type=std_logic lab=top}
C {lab_pin.sym} 600 530 0 0 {name=l30 sig_type=std_logic lab=bot}
C {sg13g2_pr/cap_cmim.sym} 900 500 0 0 {name=C16 model=cap_cmim w=28.82e-6 l=28.82e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 900 470 0 0 {name=l31 sig_type=std_logic lab=top}
C {lab_pin.sym} 900 530 0 0 {name=l32 sig_type=std_logic lab=bot}
